# The loop bench at the corners

Runs of `signoff sim signoff/pennant.toml loop --corner C` (schematic). Every run that feeds the
loop and the model at a corner uses the same largest step, 5 ps at tt and ss and 2.5 ps at ff
(pennant/blocks.py, `tmax`), and the oscillator deck has every output loaded by its next stage:
FB by its route and the real detector (REF held low), CKB by its route, CLK_OUT by the buffer,
corrector and 50 fF, the bias's ICPREF by the pump's reference diode. In the loop deck VC_HI,
VC_LO and CNT0..9 each drive a logic input (an inverter of 2 + 2 fins with 5 um of route).

## How the bench runs
Every corner takes two runs, by a fixed rule: the whole transistor loop on junction areas took
1844 CPU-s at ss in the clean-clone CI run of 6b49582, and ss is the cheapest process, so the
whole loop passes the 30 minutes a corner past which the specification lets two runs serve. The
rule is a constant in pennant/loopbench.py, not a table of earlier CPU times. `--whole` (bench
loop_whole, make lock) still runs the whole loop, on the same tables, codes, plant and run length.

### Tables, codes, lock point and plant
The bench measures no block of its own. It runs the model bench's table code at the corner's
own temperature (`modelbench.Bench().tables(temps=(T,))`), which gives a model.Tables at that one
temperature: the bands at VPRE and one band's curve over VCTRL, the DAC's ratio, the pump's
I(VCTRL) and ICP ratios, the detector's reset, the comparators, the preset, and R1, C1, C2 from
the netlist.

The codes are the logic's. pennant_ctrl runs a cold start at N = 16 in Icarus around the plant
on these tables at the corner's temperature (`closedloop.run`, the model bench's own harness),
and the band, DAC and ICP code it leaves in lock are the ones the loop bench runs at. The bench
prints them as `band`, `dac` and `icp_code`, with the cold start's VCTRL (`cal_vctrl`) and, for
comparison, the band that the sequencer's search alone picks at DAC 64 (`first_band_at_dac64`).
The model bench prints its codes for N = 16 (`icp_code_n16` and the line before it) from its
tables at both temperature ends, blended to the corner's temperature where that lies between
them (tt), so the two benches' codes come from the same rule on tables made by the same code.

From the tables and the codes we take the lock voltage at 4.0 GHz, Kvco there, the pump's UP and
DN currents at the ICP code, and the stand-in oscillator's quadratic (a least-squares fit over the
lock voltage +-50 mV: benches/behav/vco.sp's fnom, v0, kvco, kcurve).

Plant (pennant/plant.py) is stepped on the same tables from a run's own start: VCTRL and C1's
node at the lock voltage, the run's codes, PRESET, PDRST and HOLD2 low as the run holds them, and
the first FB edge at the run's measured first error (`Plant.start(v1, v2, phase)`; the bench
searches the phase so that the plant's first FB edge lands on the measured one to 0.1 fs). The
agreement is the largest difference between a run's phase errors and the plant's, as a share of
the first error. model.Loop at the lock point (constant Kvco and pump currents, instant reset) is
printed beside the settling run's as loop_model_agree_pct.

### The start state
Every transistor run starts from one snapshot of the settled open loop. The loop runs from
power-up for 20 ns with VCTRL held at the lock voltage by a bench source, REF held low, PDRST high
(so the detector is idle at any moment) and FBYP low with the VCO's bias filters started at their
settled voltages (`Blocks.filter_ic`), and every node's voltage at 20 ns is the start state.
20 ns, because the rings' rate still swings after power-up: at tt it read +0.22 % against the
tables at 4 ns, -0.14 % at 8 ns, -0.01 % at 11 ns and -0.12 % at 16 ns, and stays within 0.01 %
of its end (-0.08 %) from 19 ns on (a 30 ns copy of the old 13 ns snapshot deck of run
build/h/loop/base_tt, the tree of 7bac0ef before the bias filters, in build/h/loop/x2; 1 ns windows).

A run from the snapshot starts from an operating point with every snapshot node held at its
value, not with `uic`. The devices' inner nodes (BSIM-CMG's `#di` and `#t`, 1860 of the deck's
2448 nodes) can't be given an .ic, and with `uic` they start at zero: the kick swung the rings'
rate between +0.26 % and -0.21 % of the tables over the first 10 ns at tt (build/h/loop/x3),
where the same snapshot started from the operating point followed the uninterrupted open loop
(-0.04, -0.07, -0.14, -0.12, -0.11 % against -0.04, -0.08, -0.11, -0.12, -0.11 % in x2, 1 ns
windows; build/h/loop/x4). Both copies left REF off with PDRST low, so DN pulled VCTRL down
45 mV over the 10 ns, and each window's rate is compared with the tables at its own VCTRL. The
operating point cost nothing measurable (56 CPU-s against 53 s).

From the snapshot the detector is held in reset for at least 4.5 ns more, and CK's rate over the
last 16 periods before PDRST falls (one divider period, since CK's periods alternate by about
0.1 % and the divider's load repeats every 16) is the start state's rate. The plant that a
transistor run is judged against takes the tables scaled to that rate: both then start with the
same oscillator, lock voltage, filter and phase. The bench prints the rate against the tables
(`ten_rate_over_tables_pct`, `rate_over_tables_pct`), the drift between its halves, and the
agreement against the unscaled tables beside the row's (`ten_agree_tables_pct`,
`agree_tables_pct`). PDRST falls 0.5 ns before REF's first edge, which comes 10 % of Tref ahead
of an FB edge.

### The two runs
The two runs share no simulation and run side by side, each in its own ngspice process. The ten
cycles are the whole transistor loop from the snapshot for ten reference cycles after REF's
first edge. The bench prints:

- agree_err_pct (row model_agreement): the plant from the same start against these ten cycles;
- ten_slips: FB edges that fail to pair one to one with REF edges, each REF edge owning half a
  period either side (0 when right, 1 for a slip of one cycle); a slip fails the bench;
- ten_wrong_sign: how many of the two corrections go the wrong way (0 when right). The error's
  trend must fall by at least 0.2 % of Tref and VCTRL, sampled half a period after each REF
  edge, must rise by at least 0.2 mV. A smaller trend counts as wrong;
- power_mw over the last five cycles, locked at 4.0 GHz (row power);
- ten_div_delay_ps, the transistor divider's CK-to-FB delay in the loop.

The settling run swaps the oscillator and the divider alone for stand-ins (benches/behav/vco.sp
and divider.sp). Bias, detector, pump, filter, dac7, wcomp, obuf and dcc are transistors. It
starts from power-up at the logic's codes with VCTRL and C1's node at the lock voltage and REF
10 % of Tref ahead of FB, and gives settled_err_pct (rows lock_typical, lock_corners). Its
agreement with the plant is printed as settle_agree_err_pct, which no row reads: the stand-in is
fitted to the same tables that the plant steps, so it checks only the pump, detector and filter.
It also prints the settled loop's static offset (`settled_offset_ps`, FB less REF over the judged
cycles) and VCTRL's tones at k fref over its last eight whole periods with their sidebands at
the lock point's Kvco (`settled_spur_k1_dbc` and so on), as the spur bench reads its own
(doc/notes/spur.md).

| stand-in | fitted at the corner | assumed |
|---|---|---|
| oscillator | f(VCTRL) as a quadratic about the lock voltage, from the model bench's tables | the phase follows VCTRL at once; band and DAC fixed |
| divider | flip-flop delay from the divider's own run (divider_count of the tables, CK from a kit inverter at 4.5 GHz) | divide by 16 exactly; edges on the simulator's time points |

The divider's own run gave CK-to-FB delays of 95.8, 132.2 and 70.7 ps at tt, ss and ff in the
clean-clone CI run of d6f51ee, against 93.2, 128.4 and 68.9 ps in the ten cycles of the same
run, whose delay set the stand-in before the two runs went side by side; the flip-flop delay
moves by 0.3..0.5 ps.

In the clean-clone CI run of 9339aa0, the first with the two runs side by side, the settling
run at ff was stopped at its 40-minute limit: it started at 22:47 beside the ten cycles (22:47
to 23:20, 22 minutes for the snapshot and the cycles), the noise bench's ISF runs and the rest
of the spec check, and a wall-time limit counts the other runs' share of the machine. Cause: the
limits were set for runs one after the other on a quieter machine. Fix: the settling run may
take 90 minutes, the ten cycles 60, and the bench 110; tt and ss finished in that run with
settled errors of 0.626 and 0.501 % of Tref.

The settling run takes chgtol 1e-15 where every other run takes 1e-16. The stand-in's phase
is the integral of VCTRL, which the step at the transistors' edges does not reach. On a 40 ns
copy of the tt settling deck (build/l14/probe, pA and pE) 1e-15 took 54 CPU-s against 92 s and
moved the ten errors by at most 0.02 % of Tref. On the whole transistor loop the same change
moved the ten cycles' errors by up to 0.34 % of Tref (tenE against a_tt's ten), so the ten
cycles keep 1e-16. Raising TMAX to 10 ps instead saved nothing (96 s), because the edges and not
TMAX set the step there.

### Run length
No length is fixed. Before the settling run the plant runs 250 cycles from the nominal step (FB
10 % of Tref behind) at the run's codes, and its settling cycle is the first from which every
window of 20 cycles spreads (largest less smallest error) by at most 0.1 % of Tref, a twentieth
of the row's limit. The run lasts that many cycles, then the 20 judged cycles, then 6 more. The
judged cycles must spread by at most the same 0.1 %, otherwise the bench fails after printing its
figures: a run cut short of settling is never a pass. The whole loop is planned the same way on
the plant that starts at the snapshot's rate, so a lock voltage that the transistors hold a few
millivolts off the tables' is part of the plan (review R42: the run that planned on the tables
alone stopped at 0.1015 %). The bench prints plant_settling_cycle, run_cycles,
judged_spread_pct and the run's own settling_cycle.

What settles slowly is the tail. After its overshoot (-1.4 to -1.7 % of Tref near cycles 28..35
at ICP code 3) the error creeps back toward zero with the filter's zero (R1 C1 = 435 ns at tt).
The length depends on the ICP code strongly: on the synthetic tables of tests/test_loopbench.py
the plant settles in 122, 93, 52 and 43 cycles at codes 0, 1, 3 and 5.

A slip, a wrong sign, a start without FB lagging, VCTRL moving more than 1 mV while the detector
is held, or unsettled judged cycles exit non-zero after the figures are printed. The output names
the run of every figure on plain lines ("ten cycles (...)", "settling run (...)"), which signoff
does not read.

The swap study (loop_swap0..4, make loop-swaps) runs the whole-loop path with its stand-ins,
and its lock point and codes come from the tables too, so every one of those benches lists every
cell. It has not been run since.

## The 3x VCO at every corner (runs v_tt, v_ss, v_ff)
`signoff sim signoff/pennant.toml loop --corner C --out build/h/loop/v_C` on 77b8b40 (main
1678ede: the VCO's cells at 3x with the NB and VLB filters, FBYP low in the lock runs;
schematic). The three ran side by side with other helpers' runs on the machine, so their CPU is
high by the load.

| | tt | ss | ff |
|---|---|---|---|
| codes (band, DAC, ICP) | 3, 64, 1 | 1, 64, 2 | 5, 64, 0 |
| lock voltage, Kvco | 0.4063 V, 3.025 GHz/V | 0.4043 V, 2.710 GHz/V | 0.3363 V, 3.930 GHz/V |
| pump UP / DN at the code | 17.17 / 17.13 uA | 14.90 / 13.64 uA | 19.50 / 19.52 uA |
| CK's rate at the start against the tables, drift | -0.090 %, 0.005 % | -0.307 %, 0.018 % | +0.105 %, 0.001 % |
| ten cycles: start error, change (% of Tref), VCTRL change | 10.01, -3.80, +6.38 mV | 10.30, -1.83, +8.38 mV | 9.67, -6.20, +3.49 mV |
| ten_slips, ten_wrong_sign | 0, 0 | 0, 0 | 0, 0 |
| agree_err_pct (row, limit 20) | 3.67 % | 8.22 % | 0.87 % |
| the same against the tables as listed | 3.24 % | 15.67 % | 8.62 % |
| power_mw (ten cycles; row at tt, limit 20) | 13.56 mW | 9.12 mW | 19.22 mW |
| settling run: plant's settling cycle, run, judged spread | 94, 120, 0.055 % | 81, 107, 0.012 % | 106, 132, 0.071 % |
| settled_err_pct (limit 2) | 0.629 % | 0.508 % | 0.584 % |
| settle_agree_err_pct | 3.28 % | 5.17 % | 3.83 % |
| settled offset, plant's mean over the same cycles | -24.1, -19.3 ps | -20.1, -27.6 ps | -21.9, -12.5 ps |
| settled_spur_k1_dbc | -72.0 dBc | -74.9 dBc | -70.1 dBc |
| CPU: tables, calibration, ten cycles, settling run, total | 278, 10, 648, 773, 1712 s | 204, 11, 504, 610, 1331 s | 393, 9, 761, 1304, 2469 s |

Every loop row is met at every corner. The codes are those of the logic's cold start on each
corner's tables; at ff the loop-gain step picks ICP code 0, at the end of its range
(icp_range_ff). The lower codes make the tail longer: 107..132 cycles where 84..95 were run at
code 3.

At ss the tables read the rings 0.31 % faster than they run with the filters in (FBYP low), and
the rate still creeps by about 0.02 % over the start's 4 ns and by 0.025 % over the ten cycles
(the rate against the tables at each divider period goes from -0.273 to -0.248 %). The plant
started at the measured rate agrees to 8.2 %, the tables as listed to 15.7 %. The creep
suggests the filters' start voltages (`Blocks.filter_ic`, an operating point of one cell) are
not quite where the running rings hold them at ss, so they settle with their 2..6 us time
constants during the run; that was not checked further.

### make lock on the 3x VCO
`make lock` stopped in this worktree before any simulation: its setup step would rebuild
build/venv (requirements.txt is newer than the shared venv's stamp here), which is not ours to
touch, so its two commands were run by hand (`signoff sim ... loop_whole --corner ss --out
build/lock/ss`, then tools/plot_lock.py). The run got through the tables, the codes (band 1,
DAC 64, ICP 2), the snapshot and the probe, which read CK 0.307 % under the tables (drift
0.018 %). Planned on the plant started at that rate, the closed loop needs 202 cycles to settle
(919 ns, about 6600 CPU-s at the 7.2 s a nanosecond of run w1_ss) where the tables as listed
would need 81. It was stopped at the closed loop's start because it could not end inside the
session; doc/img/lock_ss.png is still the plot of the earlier run described in doc/notes/cpu.md.
The ss offset of the tables is what makes the whole loop long here.

## The row's agreement on the ten transistor cycles
Until now `model_agreement` read the settling run, whose oscillator is a stand-in fitted to the
same tables the plant steps, and the ten transistor cycles' difference from the plant was
printed and read by no row (review R34). The row now reads the ten cycles. What the plant had
missed there was not in the pump, the detector or the ring's response to VCTRL but in the start:
the oscillator's rate when the loop closed.

Run build/h/loop/base_tt (the bench before this change, on 7bac0ef, schematic) shows it. Its ten
cycles, started 4.59 % of Tref off after a 13 ns snapshot restarted with `uic`, stalled for
three cycles (4.59, 4.48, 4.56, 4.42 %) while the plant fell at once (4.59, 4.50, 4.35, 4.14 %);
the difference grew to 0.69 % of Tref at cycle 9, 15.0 % of the start error. CK's period
against the tables at each period's own VCTRL gives the reason: the rings ran 0.30 % slow, then
0.35 % fast, then 0.37 % slow over the first 9 ns of the run, and matched the tables within
0.03 % only from 13 ns on (single periods of the same parity, every eighth). Two effects add: the rings' start-up tail after power-up (build/h/loop/x2)
and the kick of the `uic` restart (x3 against x4), described under "The start state" above.
Once the rate is steady the rings follow the tables' f(VCTRL) closely: from 13 ns to the run's
end at 42 ns the ratio stayed within +-0.03 % while VCTRL rose from 420.0 to 422.6 mV.

With the settled snapshot, the restart from an operating point and the plant started at CK's
own rate, run build/h/loop/t1_tt (main with the VCO's bias filters and the 3x N-path blocks,
the VCO cells not yet scaled; schematic) gives:

| figure | t1_tt |
|---|---|
| codes (band, DAC, ICP) | 3, 64, 1 (the sequencer alone: band 3) |
| lock voltage, Kvco | 0.4008 V, 3.085 GHz/V |
| CK's rate at the start against the tables | -0.080 % (drift between halves 0.002 %) |
| ten cycles: start error, change, VCTRL change | 10.15 %, -3.97 % of Tref, +6.40 mV |
| agree_err_pct (ten cycles, plant at CK's rate; row) | 3.17 % |
| the same against the tables as listed | 2.92 % |
| settling run: settled_err_pct, settle_agree_err_pct | 0.660 %, 3.19 % |
| run length: plant's settling cycle, run, judged spread | 90, 116 cycles, 0.063 % |
| power_mw (ten cycles) | 4.87 mW |
| CPU: tables, calibration, ten cycles, settling run, total | 264, 9, 557, 737, 1570 s |

The remaining difference is a correction about 5 % faster on transistors than in the plant
(6.33 against 6.65 % of Tref at cycle 9), with VCTRL rising more per cycle. The pump's
pulses deliver more charge than its DC current over the pulse width (on-times 10..15 ps past the
reset pulse in the spur bench's runs) and the ring's Kvco may differ from the tables' slope; which
of the two it is was not separated. At 3.2 % it is far inside the 20 % limit.

The ICP code that the logic picks at tt is 1, not the 3 the bench ran before (review R36), so
the loop gain is lower and the plant needs 90 cycles to settle where it needed 58 at code 3. The
settling run grew from 84 to 116 cycles and from 584 to 737 CPU-s. The ten cycles grew from 372
to 557 CPU-s: 20 ns of snapshot in place of 13, 4.5 ns or more with the detector held, and about
17 % more CPU a nanosecond in the deck with the bias filters and the 3x N-path blocks (8.0..8.4
against 6.9..7.0 s a nanosecond of wall time on the same machine).

## The whole loop at ss after the change (run w1_ss)
`signoff sim signoff/pennant.toml loop_whole --corner ss --out build/h/loop/w1_ss` on 425e14e
(main e0bfe27 with the VCO's bias filters, the VCO cells not yet scaled; schematic, alone on one
core). It is the path that `make lock` takes, with the settled snapshot, the probe and the plan
on the plant at CK's rate.

| figure | w1_ss |
|---|---|
| codes (band, DAC, ICP) | 1, 64, 2 (the sequencer alone: band 1) |
| lock voltage, Kvco, pump UP / DN | 0.3917 V, 2.900 GHz/V, 14.99 / 13.81 uA |
| CK's rate in the probe against the tables | -0.113 % (drift between halves 0.010 %) |
| plant's settling cycle, run, run's own settling cycle | 63, 89, 59 |
| judged_spread_pct (the bench's own limit 0.1) | 0.086 % |
| settled_err_pct | 0.537 % |
| agree_err_pct (plant at the probe's rate) | 17.29 % |
| the same against the tables as listed | 5.11 % |
| mean error over the judged cycles: run, plant | -19.8 ps, +8.5 ps |
| power_mw (last 20 cycles) | 3.35 mW |
| CPU: tables, calibration, loop, total | 187, 10, 2693, 2891 s |

The judged cycles settled, where the run of review R42 (planned on the tables alone) stopped at
0.1015 %. The agreement did not improve. CK's period over each divider period of the closed run,
against the tables at that period's VCTRL, stayed between -0.068 and -0.080 % from the first
cycle to the last, where the probe had read -0.113 % with the detector held and REF off; at tt
(run t1_tt's ten cycles) the same two read -0.065..-0.073 % and -0.080 %. So the rings run
0.01 to 0.04 % faster while the loop is active than while it is held, and the plant started at
the held rate carries that difference as a frequency step for the whole run: over ten cycles
it costs little (3.17 % against 2.92 % at tt), over 89 cycles at ss it is the larger part of the
17.3 %. What couples the loop's activity into the rings' rate was not found in the time.

## The two-run form before the bench took the model's tables
Until then the bench measured its own blocks (the band search, f(VCTRL) at three levels and
the pump's I(V) on transistors), chose the form from a table of earlier CI runs' CPU, swapped
the DAC, the comparators, the buffer and its corrector for stand-ins in the settling run besides
the oscillator and divider, and ran it 300 ns. The runs below were made that way.

### Runs with RGV/RGP at 1.6k in the VCO cell and the bias core 4x wider
Runs of `signoff sim signoff/pennant.toml loop --corner C --out build/loop/l2_C2`, three side
by side on 8 cores, with the other cells as they stood at 22:05 (dac7 was being edited
meanwhile). The ss run is the whole loop (schematic throughout). tt and ff are the two-run form,
the settling run partly stand-in (oscillator, divider, DAC, buffer, comparators) and the ten
cycles schematic.

| | tt | ff | ss (whole loop) |
|---|---|---|---|
| run | build/loop/l2_tt2 | build/loop/l2_ff2 | build/loop/l2_ss2 |
| band, VCTRL at lock | 3, 0.395 V | 5, 0.322 V | 0, 0.268 V |
| Kvco, Kvco/f | 3.107 GHz/V, 0.777 /V | 3.863 GHz/V, 0.966 /V | 3.049 GHz/V, 0.762 /V |
| pump UP / DN | 22.59 / 22.55 uA | 30.52 / 30.53 uA | 17.44 / 17.09 uA |
| stand-in: f, slope at 0.35 V, curvature | 3.858 GHz, 3.179 GHz/V, -0.797 GHz/V^2 | 4.108 GHz, 3.788 GHz/V, -1.340 GHz/V^2 | |
| divider delay: transistors, stand-in | 81.4 ps, 80.0 ps | 60.8 ps, 59.4 ps | |
| settled_err_pct (limit 2) | 0.535 % (settling run) | 0.558 % (settling run) | 0.526 % |
| agree_err_pct (limit 20) | 2.22 % (settling run) | 1.92 % (settling run) | 14.14 % |
| ten cycles: start error, change | 5.21 %, -3.10 % of Tref | 5.34 %, -4.39 % of Tref | |
| ten cycles: VCTRL change | +3.28 mV | +1.78 mV | |
| ten_slips, ten_wrong_sign | 0, 0 | 0, 0 | |
| power_mw (limit 20 at tt) | 4.73 mW (ten cycles) | 6.48 mW (ten cycles) | 2.91 mW |
| CPU: blocks, settling, ten cycles | 209, 238, 261 s | 292, 263, 365 s | 182 s blocks, 132 s start, 1067 s loop |
| CPU total | 708 s (11.8 min) | 919 s (15.3 min) | 1381 s (23.0 min) |

The earlier runs (build/loop/l2_tt and l2_ff from 21:45, l2_ss from 21:20, dac7 before its
last edit) gave the same figures at tt and ff to within 0.01 % of Tref in settled_err_pct,
0.08 % in agree_err_pct and 0.01 mW, in 746 s (tt) and 955 s (ff). ss, with its open-loop run
still 6 ns past SETTLE, gave 0.160 %, 9.25 % and 2.91 mW in 1516 s. Between the two ss runs
both the DAC's edit and the longer open-loop run changed. Kvco at the same band moved from 3.136
to 3.049 GHz/V, which the open-loop run can't do, so the DAC's edit moved at least the
oscillator; which change moved the agreement from 9.25 to 14.14 % was not separated.

In both ten-cycle runs the error falls every cycle (tt from 5.21 to 2.17 % of Tref, ff from
5.34 to 1.15 %) while VCTRL first rises by 3.7 mV (tt) and 3.6 mV (ff) and then eases back as
the error shrinks, so the fitted trend of VCTRL stays positive. The settling runs agree closely
with the model because the stand-in oscillator has no delay and the model's linear Kvco is
taken at the lock point of the same quadratic. The whole loop at tt and ff gave 7.52 % and
2.21 % in the last CI run (below), with the VCO cell and bias before that change.

### The clean-clone CI run of commit 547bb2e
The same cells with the finished dac7, in `signoff run` (schematic; tt and ff in the two-run
form, ss the whole loop; the runs' CPU grew 5..25 % side by side with the other benches):

| | tt | ff | ss (whole loop) |
|---|---|---|---|
| band, VCTRL at lock, Kvco/f | 3, 0.395 V, 0.777 /V | 5, 0.322 V, 0.966 /V | 0, 0.268 V, 0.762 /V |
| settled_err_pct | 0.535 % (settling run) | 0.558 % (settling run) | 0.526 % |
| agree_err_pct | 2.22 % (settling run) | 1.92 % (settling run) | 14.14 % |
| ten_slips, ten_wrong_sign | 0, 0 | 0, 0 | |
| power_mw | 4.73 mW (ten cycles) | 6.48 mW (ten cycles) | 2.91 mW |
| CPU total | 847 s | 1076 s | 1679 s |

### No REF and FB pair in the open loop's window
The first two-run attempts at tt and ff (the new VCO cell and bias, dac7 as it stood then)
stopped before the ten cycles with "the open loop gave no REF and FB edge within half a period
of each other from 8 to 14 ns (1 REF, 1 FB)". The open-loop run that precedes the snapshot has REF's edges at 2 ns + k Tref, and FB's
phase against them is whatever the rings' start-up leaves. In the later runs FB came at 3.34,
7.33 and 11.33 ns (tt) and 3.36, 7.35 and 11.36 ns (ss), 1.33 ns after REF's edge at 10 ns, so
a start-up some 0.7 ns later puts the first pair past 14 ns. The failed runs' folders were
overwritten, so the FB edges of that cell set are not recorded. Fix: the ten cycles' start now
holds the detector in reset and needs no pair at all, and the whole loop's open-loop run (ss)
runs 10 ns past SETTLE instead of 6 ns. Where a pair lies inside the old window, the longer run
picks the same pair.

## The first runs at every corner (TMAX 2.5 ps)
These runs are behind the two notes that follow; the tables above supersede their figures.
Tree of 16:09 for tt and ff, 16:59 for ss (other blocks' owners were editing cells in the same
tree; each run took the cells as they stood when it started, so the edits of dac7, div_tspc23,
cp and pfd made between 17:13 and 17:36 are in none of these runs):

| | tt (0.7 V, 25 C) | ss (0.665 V, 125 C) | ff (0.735 V, -40 C) |
|---|---|---|---|
| run | build/loop/tt2 | build/loop/ss2 | build/loop/ff2 |
| band (f at VPRE = 0.35 V) | 3 (3.834 GHz) | 0 (4.260 GHz) | 5 (4.080 GHz) |
| VCTRL at lock | 0.414 V | 0.250 V | 0.325 V |
| Kvco, Kvco/f | 2.510 GHz/V, 0.627 /V | 2.457 GHz/V, 0.614 /V | 3.276 GHz/V, 0.819 /V |
| pump UP / DN (ICP code 3) | 22.45 / 22.39 uA | 17.43 / 17.22 uA | 30.50 / 30.52 uA |
| model bandwidth | 5.60 MHz | 4.95 MHz | 8.07 MHz |
| settled_err_pct (limit 2) | 0.746 % | 1.289 % | 0.560 % |
| agree_err_pct (limit 20) | 5.51 % | 23.98 % (missed) | 1.49 % |
| power_mw | 4.67 mW | 2.86 mW | 6.38 mW |
| CPU | 2648 s | 2878 s | 2962 s |

## ss: the model disagrees by 24 %
At ss the loop locks (1.29 % of Tref over the last 20 cycles) but agree_err_pct is 23.98 %,
over its 20 % limit. The likely cause: band 0 reaches 4.0 GHz only at 0.250 V, below the three levels the
bench measures (0.30, 0.35, 0.40 V), so the lock voltage and Kvco come from extrapolating the
quadratic through them. The transistors show it: VCTRL settles at 0.255 V, not 0.250 V, so the
run starts with the oscillator slightly slow and the error first grows (9.80 % of Tref to 10.19 %
at cycle 2) while the model's falls at once (9.47 %); the model then leads by 2.0 to 2.35 %
of Tref from cycle 10 on (2.35 % is the 24 %). The fix is in the bench, not the circuit: when
the lock voltage falls outside the measured levels, measure again at three levels around it (one more 23 ns run, about 200 s at
ss), as review R10 asks of the model. Not made yet: the rerun takes 48 minutes at ss. At tt the
lock voltage (0.414 V) lies 14 mV outside the levels too, and the agreement there is 5.5 %.

The ff bandwidth is the uncalibrated one at ICP code 3; the loop-gain calibration picks the
code (row bandwidth, model bench). An earlier ss run at TMAX 5 ps (build/loop/ss1, tree of
15:38, the pump before its last edit) chose band 0, locked at 0.269 V and gave settled 0.153 %,
agreement 9.67 %, 2.82 mW in 1632 CPU-s.

## Why ff stopped at TMAX 5 ps
Run build/loop/ff1 (TMAX 5 ps): the band search's deck for band 5 stopped at 6.091 ns with
'Timestep too small ... trouble with node "pdrst"'. Its copy with `save all` (build/loop/dbg1)
showed what happens:

- The last accepted steps are 5 ps long and each carries a logic edge through half its swing
  (divider cell 2: MD2 0.05 to 0.39 V and MB 0.31 to 0.06 V in one step). Over the run the
  N-path clocks cross 0.52 V and the divider cells' inner nodes 0.4 V in one step. Every node is
  inside the rails.
- ngspice then cut the step eightfold ten times, to 6e-24 s, and failed at every one. The
  2.5 ps runs converge at every such edge, so a 0.6 ps step from the last accepted point should
  too: the retries evidently start from the failed Newton iterate, not from that point.
- The named node is only the first in node order: with the divider's instance moved to the top
  of the deck the name became xdiv.xc0.a1 (its first node) and the stop moved to 10.02 ns. Every
  node fails at the end, and the moment depends on rounding.
- The kit's BSIM-CMG source ($PDK_ROOT/asap7/bsimcmg) holds no $limit, so Newton's steps on
  its devices are not limited.

So the cause is the step, not a node: at ff/-40 C the logic edges last about 4 to 8 ps, a 5 ps
step spans a whole edge, Newton fails on one of them sooner or later, and the simulator does not
recover. The FB load cured the one truly open output; no other node lacks its real load (every
node of every cell carries a wire estimate or a gate). The same deck over 11 ns:

| change | ff | tt |
|---|---|---|
| TMAX 5 ps (as before) | stops at 6.09 ns (36 s) | runs through, 57 s |
| TMAX 3 ps | runs through, 70 s | |
| TMAX 2.5 ps | runs through, 67 s | runs through, 73 s |
| TMAX 2.5 ps without chgtol 1e-16 | runs through, 80 s | runs through, 80 s |
| TMAX 5 ps, trtol 1 / trtol 3 | runs through, 148 s / 114 s | |
| TMAX 5 ps, cshunt 10 aF on every node | runs through, 69 s | |

Fix: TMAX 2.5 ps for every run that feeds the loop and the model, at every corner (one step, so
the oscillator's measured frequency and the loop's agree). It costs nothing at ff and 1.3x at
tt on an oscillator deck (doc/notes/cpu.md). cshunt would be cheaper but is no real load, and
one passing deck proves little for a stop that moves with rounding. With 2.5 ps the whole ff
bench ran through: every band search deck, the open loop and the 300 ns closed loop.

## A plain .op of the whole pll
Not solved at tt. The deck is the bench's closed-loop deck with `op` (build/loop/op):

- At tt it fails (gmin stepping, source stepping and the transient op) in 190 CPU-s; with
  rshunt 1e11 or 1e8 it converges in 8 s. Nodes that move between those two shunts are held
  only through off devices: VCTRL and C1's node (pump idle), the preset ladder (off), the
  N-path filter capacitors (through open switches) and the window comparator's sampled nodes.
- A 100 GOhm resistor to VSS on every node of every cell, of ip/top/vco.sp and divider.sp, on
  the pll's nets and on VCTRL did not make it solve, nor did linear capacitors in place of
  obuf's MOS capacitors (which the singular-matrix warnings name). So the missing path is not
  on a netlist node.
- At the solved point (rshunt 1e11) CK sits at 0.337 V, the rings' balanced point, so the
  divider's first cell is half open: Q1B, X1 and Y1 at 0.32..0.38 V. div_tspc23 alone with
  CKIN held low does not solve either (its dynamic nodes Q1B and MB and its stack nodes are
  held only through off devices); it solves with CKIN high, or with a 100 GOhm path on every
  one of its nodes, but not with paths on Q1B and MB alone.

The pending row pll_op keeps this; the next step is to find which model-internal node rshunt
reaches that the resistors don't, or to hold the VCO off its balanced point in DC.

## Review R10 at ss
A one-off run of the loop bench with `--r10 1` (build/loop/r10/run.sh: signoff's ss header and
the leaf netlists of 16:09, run by hand, not in CI; 946 CPU-s, schematic against the model).
Band 1 with the DAC at code 48 puts the oscillator 1 % slow at 0.56 V (3.957 GHz), so UP does
the correcting where its source has least headroom. There the oscillator's gain has fallen to
1.31 GHz/V and the pump gives 11.37 uA UP and 13.57 uA DN (against 18.06 / 16.72 uA at 0.27 V
in run ss1). VCTRL and C1's node start at 0.56 V, REF 10 % of Tref ahead of FB; the model is
fed with the gain and the currents measured at 0.56 V.

| cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|---|
| error, transistors (% of Tref) | 9.80 | 10.71 | 11.59 | 12.52 | 13.37 | 14.16 | 14.94 | 15.69 | 16.41 | 17.11 |
| error, model | 9.80 | 10.86 | 11.87 | 12.85 | 13.79 | 14.70 | 15.57 | 16.41 | 17.21 | 17.98 |
| VCTRL at REF, transistors (mV) | 560.0 | 561.1 | 562.2 | 563.2 | 564.2 | 565.2 | 566.1 | 567.0 | 567.8 | 568.6 |

Both correct the same way: VCTRL rises, and the error's growth a cycle slows (transistors
0.91 to 0.69 % of Tref, model 1.06 to 0.77 %). The largest difference is 0.87 % of Tref at
cycle 9, 8.9 % of the start error, and most of it is the first cycle's growth (model 1.06,
transistors 0.91 % of Tref): the model's oscillator is the open-loop measurement, 1.1 % slow.
A model with a linear pump at the lock voltage's currents would have pushed UP with about
18 uA here, 1.6 times the transistors' 11.4 uA.

## The whole loop at every corner in the clean-clone CI run of ffa1f57
These are the last whole-loop figures at tt and ff, with the VCO cell and bias before the
change above. The step went back to 5 ps at tt and ss and stays 2.5 ps at ff only (pennant/blocks.py,
`tmax`), because 2.5 ps cost 1.5x at tt and ss and the ff stop is the only reason for it. In the
clean-clone CI run of `.ci/run` (schematic, with the new pump ladder, the detector's reset
pulse, the DAC's reference copies and the divider's latch fix) the loop locked at every corner:

| corner | settled_err_pct | agree_err_pct | power |
|---|---|---|---|
| tt | 0.737 % | 7.52 % | 4.68 mW |
| ss | 0.324 % | 12.84 % | 2.86 mW |
| ff | 0.665 % | 2.21 % | 6.40 mW |

The ss run at 5 ps locks inside the bench's measured levels, so the extrapolation that gave
23.98 % at 2.5 ps (build/loop/ss2) does not arise there; the bench still does not measure again
around a lock voltage outside its levels.

## On junction areas (runs k1_tt, k1_ss, k1_ff)
`signoff sim signoff/pennant.toml loop --corner C --out build/loop/k1_C` on the tree with junction
areas, the capbank retrimmed, dac7 on its VDD-ratio reference and the VCO's trim redone (schematic;
the three runs side by side with the model bench and the divider's runs, 8 to 10 simulations on 8
cores). The loop itself is unchanged: the oscillator's gain at the lock point is 0.77 /V at tt,
0.80 at ss and 0.95 at ff (Kvco/f over the 0.20..0.50 V window 0.70..0.84 /V, as before), and the
ICP codes the model bench's calibration picks lie at 1..2 (ss) to 4 (ff) of 0..7.

| corner | form | band, lock voltage | settled_err_pct | agree_err_pct | power | CPU |
|---|---|---|---|---|---|---|
| tt | two runs | 3, 0.418 V | 0.598 % | 2.54 % | 4.69 mW | 1018 s |
| ss | whole loop | 1, 0.413 V | 0.193 % | 14.70 % | 3.19 mW | 2079 s |
| ff | two runs | 5, 0.337 V | 0.667 % | 2.26 % | 6.53 mW | 1245 s |

Every loop row is met. The whole loop at ss took 1645 CPU-s for its 300 ns against 1231 s in the
clean-clone CI run of 547bb2e, partly the junctions' own evaluation and partly the shared machine.
At tt and ss the band that the search keeps puts the lock point 10..20 mV under VH; tracking would
step the DAC from there. The ten transistor cycles at tt and ff show no slipped cycle and a
correction toward lock, as before.

In the clean-clone CI run of 6b49582 the three corners gave the figures above to the last digit
at tt and ff, and the whole loop at ss settled to 0.150 % with 16.2 % agreement and 3.19 mW
(1844 CPU-s). Because that passed 30 minutes, ss now takes the two-run form; in the clean-clone
CI run of c017a88 it gave settled 0.428 %, agreement 4.52 %, 3.20 mW, and its ten transistor
cycles no slip and a correction toward lock (error 4.68 to 3.57 % of Tref, VCTRL up 4.7 mV;
689 CPU-s).


## The 3x VCO and the pump at 0.75x in the clean-clone CI run of 4ceceb8
The loop bench in `bash .ci/run` on a fresh clone of 4ceceb8 (schematic, the two-run form, the
codes from pennant_ctrl's cold start on the bench's own tables at N = 16), with the whole loop
at ss from `make lock` running beside it:

| corner | band, DAC, ICP | Kvco/f | settled | agreement (ten cycles / settling run) | power | cycles | CPU-s (tables, ten, settling) |
|---|---|---|---|---|---|---|---|
| tt | 3, 64, 3 | 0.749 /V | 0.634 % | 2.71 / 3.16 % | 13.57 mW | 125 | 3174 (663, 1092, 1395) |
| ss | 1, 64, 4 | 0.677 /V | 0.499 % | 6.36 / 5.01 % | 9.12 mW | 110 | 2680 (520, 860, 1277) |
| ff | 5, 64, 2 | 0.984 /V | 0.587 % | 0.96 / 3.69 % | 19.23 mW | 128 | 4000 (963, 1400, 1611) |

The settled loop's tone at REF is -72.2, -75.1 and -69.9 dBc and its static offset -23.6, -19.8
and -22.0 ps (the spur bench's row: -75.8 dBc at worst, ff at 4.5 GHz). The bench's CPU is
about twice that of runs v_* on a quieter machine: nine simulations shared the eight cores for
most of the run.

## make lock did not finish on the 3x VCO
`make lock` (loop_whole at ss, 919 ns of the whole transistor loop at TMAX 5 ps from the logic's
codes) ran twice here on 92086bd's predecessor circuits, each beside other simulations, and
neither finished. The first (dbb2f5d) stopped at the bench's own 80 minutes with its closed loop
running for 67 of them (build/lock_timeout80 in the lock worktree); with the bench's time-out at
240 minutes, the second (92086bd) stopped at the loop bench's 70-minute limit on that one
ngspice run, about 43 CPU-minutes into it at the 44th minute. The closed loop needs about
6,800 CPU-s (two hours of one core) where the first cut's took 1,067..1,364 s, so both limits
were set for the first cut. The run's limit is now 200 minutes (pennant/loopbench.py).

### make lock with the 200-minute run limit
`make lock` on 8736c4a's circuits, which d6f51ee left unchanged (run build/lock/ss, 14:29 to 17:54, beside the clean-clone CI
run of d6f51ee for most of it) finished: codes band 1, DAC 64, ICP code 4 from the logic's cold
start; CK at 3.9878 GHz at the start (0.30 % under the tables); started 9.80 % of Tref off, the
loop settled at cycle 127 of 228, its judged 20 cycles 0.0541 % apart and at 0.0550 % of Tref
(-1.13 ps), with VCTRL 4.0 mV from its start and 9.09 mW. The plant from the run's own start
settles at cycle 202 and differs by 16.84 % of the step at worst (25.65 % against the tables
unscaled); its static offset is 21.4 ps against the transistors' -1.1 ps. The closed loop took
11,190 CPU-s (3 h 7 min of one core, against the 6,800 s estimated from the earlier stops), the
whole bench 11,662 s; the run limit of 200 minutes left 12 minutes. The README's lock plot is
drawn from this run.
