# obuf and dcc: output buffer and duty-cycle corrector

## Ports
| block | ports |
|---|---|
| obuf | CK TRIM CLK_OUT VDD VSS |
| dcc | CLK_OUT TRIM VDD VSS |

- CK: full-swing CMOS clock from vco_out (duty 40..60 %), 3.0..4.5 GHz. Load on CK: the gates
  of one nmos_lvt nfin=8 and one pmos_lvt nfin=4 (l=20n).
- TRIM: analog trim voltage, driven by dcc, read by obuf (one transistor gate). Higher TRIM makes
  the rising edge of CLK_OUT earlier (duty up). It settles between 0.145 and 0.33 V over the
  cases below.
- CLK_OUT: the clock at the converter's 50 fF sampling pin; dcc senses it at the pin (100 kOhm).
- The level that joins them connects obuf.CLK_OUT and dcc.CLK_OUT to the pin and obuf.TRIM to
  dcc.TRIM; route loads go at that level (the bench uses 20 um to the pin, 5 um for TRIM).
- No bias or enable port: dcc biases itself from a resistor.

## What is built
**obuf** (`ip/obuf.sp`, 11 transistors, two of them MOS capacitors). A trim stage makes node X
= not CK with both edges slowed on purpose; three tapered inverters (3/2, 12/8, 48/34 fins P/N)
follow, so CLK_OUT is in phase with CK.
- X rises (CLK_OUT falls) through a PMOS switch and RP = 11 kOhm into the ramp capacitance: a
  fixed delay, so the other edge can move to either side of it.
- X falls (CLK_OUT rises) through a switch and a wide NMOS whose gate is TRIM (weak inversion:
  delay exponential in TRIM) in parallel with a bleeder resistor RBL that bounds the slowest
  fall, so no TRIM value stalls X and the trim curve has no cliff.
- The ramp capacitance is the gates of an NMOS/PMOS pair (l=100n, nfin=12 each), not an ideal C:
  on this kit's corners a gate's capacitance falls at ss (about 0.8x) and rises at ff (about
  1.3x) while R follows rscale (1.2x, 0.8x), so RP*C holds within a few percent over corners.
**dcc** (`ip/dcc.sp`, 9 transistors).
- Sense: SP = 0.8*avg(CLK_OUT) + 0.2*VDD (100k:400k, 25 fF, 2 ns). Replica: REF = 0.6*VDD
  (200k:300k), the value of SP at 50 % duty; both ratios follow rscale alike.
- Integrator: source-degenerated NMOS pair (RD = 60k, l=100n), PMOS mirror, PMOS
  common-source second stage at twice the mirror's current with twice its fins (its balance
  point is the mirror's), Miller capacitor CC = 500 fF from TRIM to the first stage's output.
  Bias: about 7 uA from RB = 60k into an nmos_lvt diode (a design estimate, not measured alone).
- Loop sign: duty high -> SP above REF -> TRIM falls -> obuf's rising edge later -> duty down.

## Figures (schematic, bench func_obuf)
Each line is one run of
`signoff sim signoff/pennant.toml func_obuf --corner C -j 1 --at fin=F --at dutyin=D`
(400 ns transient at 1 ps; duty is the mean of the last 20 cycles, rising to falling crossing of
VDD/2 at the pin; the loop starts from the bench's fixed mid state, TRIM = 0.3 V).

| corner | fin | dutyin | duty_pct | duty_ck_pct | settle_ns | power_uw | trim_v | func_ok |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 GHz | 0.4 | 49.88 | 40.06 | 40 | 120.5 | 0.312 | 1 |
| tt | 3.0 GHz | 0.6 | 49.91 | 60.05 | 35 | 120.0 | 0.199 | 1 |
| tt | 4.5 GHz | 0.4 | 49.90 | 40.08 | 20 | 170.4 | 0.281 | 1 |
| tt | 4.5 GHz | 0.6 | 49.91 | 60.03 | 35 | 168.8 | 0.209 | 1 |
| tt | 4.0 GHz | 0.5 | 49.92 | 50.04 | 35 | 153.4 | 0.247 | 1 |
| ss | 3.0 GHz | 0.4 | 49.83 | 40.05 | 85 | 103.7 | 0.278 | 1 |
| ss | 3.0 GHz | 0.6 | 50.01 | 60.04 | 110 | 103.3 | 0.145 | 1 |
| ss | 4.5 GHz | 0.4 | 49.94 | 40.05 | 55 | 147.7 | 0.250 | 1 |
| ss | 4.5 GHz | 0.6 | 50.05 | 60.02 | 45 | 146.6 | 0.159 | 1 |
| ff | 3.0 GHz | 0.4 | 49.91 | 40.07 | 30 | 144.0 | 0.330 | 1 |
| ff | 3.0 GHz | 0.6 | 49.93 | 60.07 | 15 | 143.2 | 0.229 | 1 |
| ff | 4.5 GHz | 0.4 | 49.90 | 40.11 | 5 | 200.8 | 0.298 | 1 |
| ff | 4.5 GHz | 0.6 | 49.90 | 60.05 | 30 | 198.6 | 0.236 | 1 |

These 13 runs were made before two lines were added to the deck: defaults for fin and dutyin
(4e9, 0.5) and the start parameter o1_0 (default 0.5*vdd, the value the runs used). Every run
above gave fin and dutyin with --at, so the added lines do not change them; the obuf and dcc
netlists of the runs are the current ones (compared line by line, comments aside).

- duty_ck_pct is the same measuring code applied to CK, whose duty is known (dutyin): it reads
  within 0.12 % of 40 and 60 in both orders, and the bench's meas_ok (gating func_ok) fails if it
  is off by more than 0.2 % or if any crossing is missing.
- Systematic error: all 13 runs read 49.83..50.05 % (worst -0.17 %); the budget is 1 %.
- Power at 4.0 GHz tt, dutyin 0.5: 153 uW (obuf + dcc from the VDD source, 50 fF pin
  included), against the 1.5 mW budget.
- Transistors: 20 (obuf 11, dcc 9).
- Settle: windows start every 5 ns from t = 10 ns; settle_ns is the end of the last window whose
  one-cycle duty is more than 0.5 % off the final figure (5 means none was off: settled within
  10 ns), from the bench's mid start. Worst 110 ns (ss, 3.0 GHz, 60 %).
  From a cold start (the operating point with CK low: CLK_OUT low, TRIM at the top rail, the
  first stage's output at the bottom) at tt, 4.0 GHz, 50 %: 145 ns, duty 49.92 %; run from a
  local copy of the bench with its .ic line removed and a 600 ns transient
  (a scratch folder, plain ngspice, not committed; not a signoff run). Most of it is TRIM leaving
  the flat top of the trim curve, where the error signal is small.

## Extra checks run (schematic, func_obuf, current deck)
| case | command | duty_pct | settle_ns | power_uw | func_ok |
|---|---|---|---|---|---|
| ff, 3.0 GHz, 40 %, wire_scale 2 | `... --corner ff --at fin=3e9 --at dutyin=0.4 --at wire_scale=2` | 49.91 | 25 | 153.1 | 1 |
| ss at -40 C, 3.0 GHz, 60 % | `... --corner ss --at fin=3e9 --at dutyin=0.6 --at temp=-40` | 49.93 | 20 | 100.4 | 1 |
| tt, 4.0 GHz, 50 %, settled start | `... --corner tt --at trim0=0.247 --at o1_0=0.341` | 49.92 | 15 | 153.4 | 1 |

(`...` is `signoff sim signoff/pennant.toml func_obuf -j 1`.)

## Settled start for the loop run
At tt, 4.0 GHz, CK duty 50 % the settled state is V(TRIM) = 0.247 V, V(xdcc.O1) = 0.341 V,
V(xdcc.SP) = 0.42 V (0.6*VDD; measured 0.4193 V in the cold run above; REF is a divider and
needs no .ic). With
`signoff sim signoff/pennant.toml func_obuf --corner tt -j 1 --at trim0=0.247 --at o1_0=0.341`
(defaults fin = 4e9, dutyin = 0.5) the bench reads duty 49.92 %, settle_ns = 15 (the first
windows after t = 0), func_ok = 1. So the loop run should set
`.ic v(TRIM)=0.247 v(xdcc.o1)=0.341 v(xdcc.sp)=0.42` (with the loop's own instance names);
for another frequency, corner or CK duty, take trim_v from func_obuf at that case (0.15..0.33 V
over the table above).

## Design failures met (cause and fix)
1. Fixed edge from a weak PMOS (nfin=1, l=40n) into an ideal 3 fF: the spare range of the
   fixed edge over the trimmed one was 18 ps at ff and 83 ps at ss, so ff 3.0 GHz could not
   reach 50 % from 40 % and X never finished its rise at ss 4.5 GHz (output stuck). Cause: the
   delay followed the weak device's corner. Fix: strong switch plus resistor RP.
2. RP with the ideal capacitor still spread the fixed edge by 1.32/0.72 (rscale*cscale) between
   ss and ff. Fix: MOS gate capacitors, whose corner runs against the resistor's; the maximum
   duty at 50 % input then stayed within 64..66 % at 3.0 GHz over tt, ss, ff (open-loop sweeps,
   TRIM held by a source in a local copy of obuf alone; design sweeps, not a project bench).
3. Sense at 0.75*VDD: the NMOS pair's drain (the mirror diode) sat too low at ss (0.665 V,
   125 C), the input device went into triode and the loop hung with the output stuck high for
   the whole 250 ns run. Fix: sense and replica at 0.6*VDD, mirror 4 fins.
4. Limit cycle at the steep end of the trim curve, input 60 % at 4.5 GHz: TRIM swung
   0.14..0.27 V (60 ns period, ss, CC = 1 pF) and 0.21..0.30 V (35 ns period, tt, CC = 1.2 pF),
   with and without a 20k resistor in series with CC. Cause: the starved fall in weak inversion
   had a cliff where X stops crossing VDD/2 within the half period, so the duty jumped between
   stuck states. Fix: bleeder RBL; at 22k the curve ends at 33 % (ss 3.0 GHz) and 15 % (ff
   4.5 GHz) at TRIM = 0.1 V instead of stalling; no series resistor; CC = 500 fF for the
   steepest remaining slope (about 0.6 % duty per mV of TRIM, ff 4.5 GHz, open-loop sweep).
5. Slow large-signal response with a bare pair at about 2 uA: TRIM moved at 1..3 mV/ns, and
   from a stuck-high start at ss 4.5 GHz it had not reached the operating point in 250 ns.
   Fix: degenerated pair at about 7 uA a side (about the same small-signal gm, wider linear
   range).
6. `--at fin=4e9,dutyin=0.5` (one option) is read by signoff as a sweep of fin over the values
   4e9 and "dutyin=0.5"; the second run failed. Fix: one --at per parameter
   (`--at fin=3e9 --at dutyin=0.4`).

## Duty bench (row duty)

The duty bench (`python -m pennant.dutybench`, bench `duty` in signoff/pennant.toml) runs
vco_out, obuf and dcc together into the 50 fF pin, so the row sees the whole output path from
the ring's tap. Ring A's third stage is replaced by two trapezoid sources at the tap's common
mode and swing (0.5 V, 0.3 V peak-to-peak, as the nocg and npf benches use), each behind 2 kOhm
(about a ring cell's output) with the ring node's 4 um route. INN is the complement of INP, so
the differential input crosses zero exactly dutyin of a period apart. Each ramp takes a fifth of
the period, since a ring tap is nearly a sine. Every output carries its next stage. CK drives
the divider's first cell held at /2 with the second cell's clock pins on its output (the vco
bench's loads, doc/notes/vco.md), obuf's input and its 15 um route. CKB has its 5 um route,
TRIM its 5 um route, and CLK_OUT the 50 fF pin and a 20 um route (as in func_obuf).

The run starts from the operating point, where vco_out's self-biased inverters hold CK near
mid-supply and the integrator sits between its rails, as in the whole PLL before the rings
start. The transient lasts 145 ns at ss, 125 ns at tt and 100 ns at ff with a 4 ps largest step
(see Run length and step below). The judged duty_pct is the mean duty of the pin over the last
30 ns (rising to falling crossing of VDD/2, whole cycles only). It is only printed when the
corrector has settled: settle_ns (the end of the last cycle more than 0.5 % from that figure)
must fall before the last 30 ns, and the two halves of that window must agree within 0.1 %.
Otherwise the bench fails. The source's own duty (duty_in_pct, measured on the source nodes by
the same code) must read dutyin within 0.2 % and its rate fout within 0.1 %, or the bench
fails. duty_tap_pct is the duty at vco_out's input pins behind the source impedance, and
duty_ck_pct is CK's duty, which is the duty before correction that obuf receives.

signoff runs the command once for every fout and dutyin of the row, four runs a corner, each in
its own folder with $SIGNOFF_FOUT and $SIGNOFF_DUTYIN set (the header carries them as .params
too). `signoff sim signoff/pennant.toml duty --corner tt` runs all four, and `--at fout=3e9 --at
dutyin=0.4` runs one. The measurement code has its own tests (tests/test_dutybench.py): known
duty at 40 and 60 %, a known skew between the edges in both signs, an inverted clock (swapped
edges reads 60 for 40), a truncated waveform, a stuck clock, a missing or extra edge, the
settling time from either side, and a duty that rings about its final figure (1 %, 40 ns
period and decay, either sign), which settles at about 23 ns in a 200 ns run and fails when it
is cut at 100 ns, where the window's halves differ by about 0.12 %.

### Figures (schematic, bench duty)
Run `signoff sim signoff/pennant.toml duty --corner ss,tt,ff -j 2 --out build/duty14/final`,
two runs side by side on 8 cores that other workers' simulations kept loaded (load average
8..10). The column before is run build/duty14/base, the same command with `-j 1` on the bench
as it was before the run length and step below were changed (200 ns, 250 ns at ss, 2 ps), on
the current cells. Its CPU figures were taken on a machine that was idle at its start and
loaded by its end.

| corner | fout | dutyin | duty_pct | before | change | duty_ck_pct | settle_ns | trim_v | cpu_s | before |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 GHz | 0.4 | 49.893 | 49.887 | +0.006 | 46.820 | 6.1 | 0.2603 | 36.1 | 98.9 |
| tt | 4.5 GHz | 0.4 | 49.909 | 49.901 | +0.008 | 47.049 | 38.6 | 0.2556 | 40.1 | 97.2 |
| tt | 3.0 GHz | 0.6 | 49.882 | 49.894 | -0.012 | 53.573 | 16.2 | 0.2317 | 37.5 | 96.3 |
| tt | 4.5 GHz | 0.6 | 49.882 | 49.903 | -0.021 | 53.078 | 42.6 | 0.2359 | 42.5 | 98.4 |
| ss | 3.0 GHz | 0.4 | 49.870 | 49.876 | -0.006 | 46.344 | 21.2 | 0.2281 | 38.9 | 114.6 |
| ss | 4.5 GHz | 0.4 | 49.959 | 49.963 | -0.004 | 46.749 | 44.2 | 0.2236 | 41.8 | 121.9 |
| ss | 3.0 GHz | 0.6 | 49.910 | 49.911 | -0.001 | 53.244 | 34.9 | 0.1936 | 40.0 | 117.8 |
| ss | 4.5 GHz | 0.6 | 49.972 | 49.981 | -0.009 | 52.270 | 50.6 | 0.2014 | 42.0 | 117.8 |
| ff | 3.0 GHz | 0.4 | 49.898 | 49.911 | -0.013 | 47.185 | 10.5 | 0.2791 | 33.0 | 110.4 |
| ff | 4.5 GHz | 0.4 | 49.872 | 49.889 | -0.017 | 47.221 | 24.8 | 0.2743 | 37.3 | 113.9 |
| ff | 3.0 GHz | 0.6 | 49.902 | 49.912 | -0.010 | 53.765 | 16.5 | 0.2545 | 32.1 | 107.8 |
| ff | 4.5 GHz | 0.6 | 49.883 | 49.895 | -0.012 | 53.603 | 32.6 | 0.2567 | 37.4 | 105.2 |

Every point meets the row (49.870..49.972 % against 47.5..52.5 %). The systematic error is
-0.13 % at worst, inside the 1 % budget. The 12 runs take 459 CPU-s (7.6 CPU-minutes) against
1300 s before, at most 42.5 s a run against the 60 s budget. duty_in_pct read 40.000 and 60.000
in every run. The figures moved by -0.021..+0.008 %, nearly all of it the longer step (below).

### Run length and step
Profile of run build/duty14/base: 89 % of the accepted steps at ss 3.0 GHz (84 % at 4.5 GHz)
were the 2 ps largest step, so the CPU follows the run's length over the step almost exactly,
and the source's breakpoints and the output's edges add only 7 to 10 % more points. The fixed
part (operating point and start) is about 1 s, from runs of 145 and 250 ns at the same point
and step (ss, 4.5 GHz, 60 %, below).

The corrector reaches 0.5 % of its final duty in 6..51 ns from the operating point (settle_ns),
but it rings after that: at ss, 4.5 GHz, 40 % the 10 ns means swing 51.2, 50.3, 49.6, 49.9,
50.06 % over 30..80 ns before they hold at 49.96 %. A 30 ns window ending at 100 ns there reads
0.027 % off the 250 ns figure. We therefore place the window after the ringing rather than
after settle_ns. The 10 ns means come within 0.02 % of the final figure by 103 ns at ss, 83 ns
at tt and 55 ns (run base) or 59 ns (run final) at ff, at the worst point of each corner. Each
corner's run is that time, 10 ns of margin and the 30 ns window: 145, 125 and 100 ns. The
window, the 0.5 % settling tolerance and the 0.1 % drift between the window's halves are
unchanged.

The step was compared at single points outside signoff, from a copy of a point's header and
cells with the bench's step and run length changed in the running module (scratch folders
under build/duty14, schematic, not committed):

| case | largest step | run | duty_pct | cpu_s |
|---|---|---|---|---|
| tt, 4.5 GHz, 0.6 | 1 ps | 200 ns | 49.906 | 176.8 |
| tt, 4.5 GHz, 0.6 | 2 ps (run base) | 200 ns | 49.903 | 98.4 |
| tt, 4.5 GHz, 0.6 | 4 ps | 200 ns | 49.881 | 65.7 |
| ss, 4.5 GHz, 0.6 | 2 ps (run base) | 250 ns | 49.981 | 117.8 |
| ss, 4.5 GHz, 0.6 | 4 ps | 250 ns | 49.971 | 71.4 |

So the 4 ps step reads up to 0.025 % low against 1 ps, and 2 ps costs 1.5 to 1.65x more. The
4 ps step still gives 55 steps a cycle at 4.5 GHz. The two 4 ps runs at full length agree with
the short runs of build/duty14/final within 0.002 %, so the shorter run adds no error of its own.

Earlier runs on the deck before the junction areas (scratch folders under build/duty, schematic,
not committed) gave 49.889 % at 1 ps against 49.886 % at 2 ps (tt, 3.0 GHz, 0.4), and from the
integrator at its rail (TRIM at VDD and the first stage's output at 0 V by .ic, ss, 4.5 GHz,
0.6, 500 ns) the corrector took 187 ns against 50 ns from the operating point and ended at the
same duty.

Note that vco_out already pulls a 40 % tap to about 47 % at CK and a 60 % tap to about 53 %.
Its inverters are AC-coupled and biased at their own trip point through Rf, so the mean of each
gate settles where the output's mean equals it, and a slow tap edge then crosses the trip point
off its middle. The corrector therefore trims only about 3 to 4 % here. func_obuf still shows
that obuf and dcc alone correct CK at 40 and 60 % (table above).

## Unmet, not run, or open
- Not run on the duty bench: wire_scale 2, the temperature crossings, and the mismatch run
  (bench duty_mc, row duty_mismatch, not built). The tap's common mode and swing are fixed at
  the typical ring's values at every corner, not taken from the VCO at that corner.
- The duty bench's run length is fixed at each corner, set from these runs. A corrector that
  settles or rings down more slowly fails the bench (settling inside the window, or halves
  apart by more than 0.1 %) rather than passing. A run that sets its own length is not built.
- Not run: the mismatch run (delvtrand seeds; the specification's duty row covers it), the
  other temperature crossings (only ss at -40 C was run, above), supply steps, jitter of the
  trim stage (its slow X ramps add noise; no estimate made), and the block inside the loop deck.
- Not run in a project bench: the open-loop duty-vs-TRIM sweeps and the pin edge rates
  (tt, TRIM = 0.247 V, 4.0 GHz, 54 fF: 18.4 ps 20-80 % rise, 20.1 ps 80-20 % fall) come from
  local ngspice decks of obuf alone under a scratch folder (schematic; not committed).
- The bench's control-section meas lines print their intermediate values (trx, tfx, trl, try,
  iavg) as `name = number`; signoff shows them in its summary line. No row reads func_obuf, but
  they are noise in that line.
- func_obuf's own duty measuring code (in the deck's control section) is checked inside that
  bench only (CK's known duty, both orders, and missing crossings fail meas_ok). The duty bench's
  measurement is Python with pytest cases (tests/test_dutybench.py).
- A large start error leaves the loop slow where obuf's trim curve is flat (TRIM above about
  0.4 V): 145 ns from a cold start at tt. Inside the 1 us goal, but a clamp on TRIM's top
  would shorten it; not built.

## How dcc works (ip/dcc.sp)
mid-supply replica and integrates the difference onto TRIM (read by obuf's trim stage).
Sense: SP = 0.8*avg(CLK_OUT) + 0.2*VDD through a 1:4 ratio and CF (2 ns). Replica:
REF = 0.6*VDD from a 2:3 ratio, i.e. the value SP has at 50 % duty; both ratios follow
rscale alike. The common mode 0.6*VDD leaves the NMOS pair above triode at 0.665 V, 125 C.
Integrator: 5-transistor OTA into a PMOS common-source stage with CC as a Miller capacitor
(two stages, so the duty error left by the finite gain is small; measured systematic error in
doc/notes/obuf.md).
Duty high -> SP above REF -> TRIM falls -> obuf's rising edge later -> duty down.
