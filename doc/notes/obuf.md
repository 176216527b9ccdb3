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
**dcc** (`ip/dcc.sp`, 8 transistors, all lvt at l=100n).
- Sense: SP = avg(CLK_OUT) through RS = 100k into CF = 25 fF (2.5 ns). SP loads only a gate, so
  the pin carries no DC current. Replica: REF = VDD/2 from two 200k resistors with the same
  25 fF, the value of SP at 50 % duty. Both follow rscale and cscale alike.
- Integrator: an NMOS pair of 64 fins on one tail, a PMOS mirror of 64 fins, and a PMOS
  common-source second stage of 256 fins at four times the mirror's current (equal current
  density, so its balance point is the mirror's). CC = 400 fF in series with RZ = 7.5k closes
  it from TRIM to the first stage's output.
- Bias: about 4 uA from RB = 110k into an 8-fin diode. The tail copies it (2 uA a side, weak
  inversion), and the second stage takes 8 uA (design estimates from the kit's curves, not
  measured alone).
- Loop sign: duty high -> SP above REF -> TRIM falls -> obuf's rising edge later -> duty down.

## Figures (schematic, bench func_obuf)
The table below is of the corrector before its rework for mismatch (below). On the current
corrector, `signoff sim signoff/pennant.toml func_obuf --corner tt -j 1` (4.0 GHz, 50 %, run
build/h/duty/fobuf, with CC = 750 fF, the value before the last step of the rework) reads duty
50.00 %, settle_ns = 20, power 153.9 uW, trim_v 0.247 V, func_ok = 1. The other points were not
rerun.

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

## Extra checks run (schematic, func_obuf, the corrector before its rework)
| case | command | duty_pct | settle_ns | power_uw | func_ok |
|---|---|---|---|---|---|
| ff, 3.0 GHz, 40 %, wire_scale 2 | `... --corner ff --at fin=3e9 --at dutyin=0.4 --at wire_scale=2` | 49.91 | 25 | 153.1 | 1 |
| ss at -40 C, 3.0 GHz, 60 % | `... --corner ss --at fin=3e9 --at dutyin=0.6 --at temp=-40` | 49.93 | 20 | 100.4 | 1 |
| tt, 4.0 GHz, 50 %, settled start | `... --corner tt --at trim0=0.247 --at o1_0=0.341` | 49.92 | 15 | 153.4 | 1 |

(`...` is `signoff sim signoff/pennant.toml func_obuf -j 1`.)

## Settled start for the loop run
At tt, 50 % taps, the duty bench's deck settles to V(TRIM) = 0.248 V, V(xdcc.o1) = 0.507 V and
V(xdcc.sp) = 0.350 V at both 3.0 and 4.5 GHz (scratch runs of the bench's deck with the nodes
probed, schematic, not committed). REF is a divider and needs no .ic. Blocks.dcc_ic gives the
loop, vco and model benches this start (TRIM 0.246 V, O1 and CZ 0.507 V, SP at VDD/2), and the
duty and duty_mc benches hold it in their operating point. CZ must be given with O1: those
benches start with uic, where a node left out starts at zero, and CC would start charged 0.5 V
from its settled voltage. The obuf functional deck starts from
TRIM = trim0, O1 = o1_0 (0.72*VDD) and SP at VDD/2.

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
7. The corrector's own offset decided row duty_mismatch (design review R13 and R25). The
   review found that one sigma of delvtrand on each device in turn at tt moved the duty 2.5 %
   for Np1, 2.4 % for Np2, 1.7 % for Nt2, 1.5 % for Nt1 and 1.3 % for N1 and N2, 4.5 % sigma
   in all, with 109 of 200 seeded draws outside 47.5..52.5 %. Cause: the split 2-fin tails put
   their current difference across the 60k degeneration, the mirror's error was referred to the
   input through the degenerated gm, the 4-fin devices carried 7 mV each, and the 0.8 sense
   attenuation left only 5.6 mV at SP for 1 % of duty. Fix: one tail, pair and mirror of 64 fins
   in weak inversion, and SP at full scale (7 mV for 1 %). The corrector alone now moves the
   duty by 0.49 % sigma (Offset under mismatch, below).
8. Limit cycle in the first cut of that rework (1 uA a side, second stage at 2 uA with 128
   fins, bare CC = 500 fF): at tt, 4.5 GHz, 60 % TRIM swung 0.17..0.31 V with a 50 ns period
   (run build/h/duty/v1_tt), and the operating point failed at ff. Cause: the weak second stage
   (gm about 60 uS) put the right-half-plane zero gm/CC near 19 MHz, inside the loop's
   crossing. Fix: RZ in series with CC, above 1/gm of Np3 at every corner.
9. Slow tail with RZ = 30k: the duty reached 0.5 % within 10 ns but crept the last 0.5 % with
   a 13 ns time constant at tt, 3.0 GHz, and doubling the first stage's current did not change
   it (CZ followed O1 at that rate). Cause: above its zero the integrator acts as a proportional
   stage, which takes most of a step at once, and the rest settles with (RZ - 1/gm)*CC plus the
   integral time, and with RZ = 30k the first part alone was 6.5..11 ns. Fix: the second stage
   at 8 uA (1/gm about 4k) and RZ = 7.5k, which leave about 1.3 ns at tt (estimate).
10. The duty bench's operating point failed at ff ('timestep too small' after gmin and source
    stepping) with the corrector's integrator free, at two of three design steps. Cause: the DC
    loop through obuf's inverter chain and the two-stage integrator has a very high gain.
    Fix: the duty bench holds the integrator at Blocks.dcc_ic in the operating point, as the
    loop and vco benches already start them, and duty_mc does the same.
11. With CC = 750 fF, seed 1 of duty_mc at 3.0 GHz had not settled in 40 ns (the halves of
    its window read 50.03 and 50.14 %, run build/h/duty/mc1). Cause: the integral time at tt,
    3.0 GHz was about 5 ns (from the 7 ns tail, estimate), and vco_out's start moves SP by 20..38 mV in the first 2.5 ns.
    Fix: CC = 400 fF, which halves the integral time. The ff points, where the trim curve is
    steepest, overshoot once (51.2 % at 5 ns from 40 % taps, 4.5 GHz) and are within 0.02 % by
    12 ns.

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

The run starts from the operating point with the corrector's integrator held near its settled
state at tt (TRIM, O1, CZ and SP by .ic, Blocks.dcc_ic), where vco_out's self-biased inverters
hold CK near mid-supply. The transient lasts 80 ns at ss, 65 ns at tt and 55 ns at ff with a
4 ps largest step (see Run length and step below). The judged duty_pct is the mean duty of the
pin over the last 30 ns (rising to falling crossing of VDD/2, whole cycles only). It is only
printed when the corrector has settled: settle_ns (the end of the last cycle more than 0.5 %
from that figure) must fall before the last 30 ns, and the two halves of that window must agree
within 0.1 %. Otherwise the bench fails. The source's own duty (duty_in_pct, measured on the source nodes by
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
Run `signoff sim signoff/pennant.toml duty --corner tt,ss,ff -j 1 --out build/h/duty/final`, on
the reworked corrector and the run lengths above, while other simulations shared the machine
(load average about 3 on 8 cores). The columns marked before are run build/duty14/final, the corrector before
its rework with runs of 145, 125 and 100 ns from the free operating point.

| corner | fout | dutyin | duty_pct | before | duty_ck_pct | settle_ns | trim_v | cpu_s | before |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 GHz | 0.4 | 50.006 | 49.893 | 46.829 | 10.2 | 0.2639 | 20.9 | 36.1 |
| tt | 4.5 GHz | 0.4 | 50.022 | 49.909 | 47.045 | 12.1 | 0.2583 | 20.3 | 40.1 |
| tt | 3.0 GHz | 0.6 | 49.981 | 49.882 | 53.578 | 11.9 | 0.2341 | 19.8 | 37.5 |
| tt | 4.5 GHz | 0.6 | 50.029 | 49.882 | 53.076 | 14.4 | 0.2386 | 24.4 | 42.5 |
| ss | 3.0 GHz | 0.4 | 50.163 | 49.870 | 46.353 | 20.2 | 0.2333 | 22.3 | 38.9 |
| ss | 4.5 GHz | 0.4 | 50.265 | 49.959 | 46.744 | 23.9 | 0.2271 | 26.1 | 41.8 |
| ss | 3.0 GHz | 0.6 | 50.167 | 49.910 | 53.246 | 20.6 | 0.1976 | 23.5 | 40.0 |
| ss | 4.5 GHz | 0.6 | 50.250 | 49.972 | 52.267 | 27.3 | 0.2051 | 32.6 | 42.0 |
| ff | 3.0 GHz | 0.4 | 49.902 | 49.898 | 47.190 | 5.5 | 0.2819 | 22.3 | 33.0 |
| ff | 4.5 GHz | 0.4 | 49.910 | 49.872 | 47.197 | 7.2 | 0.2754 | 23.3 | 37.3 |
| ff | 3.0 GHz | 0.6 | 49.907 | 49.902 | 53.765 | 8.8 | 0.2561 | 17.9 | 32.1 |
| ff | 4.5 GHz | 0.6 | 49.903 | 49.883 | 53.608 | 8.6 | 0.2579 | 21.6 | 37.4 |

Every point meets the row (49.902..50.265 % against 47.5..52.5 %). The systematic error is
+0.27 % at worst (ss, 4.5 GHz), inside the 1 % budget. It is positive at ss and slightly
negative at ff, where the corrector before the rework read -0.13 % at worst. The 12 runs take
275 CPU-s (4.6 CPU-minutes) against 459 s before, at most 32.6 s a run against the 60 s budget.

### Run length and step
On the current corrector the 10 ns means of the pin's duty come within 0.02 % of the final
figure by 36..40 ns at ss, 18..22 ns at tt and 8..12 ns at ff (run build/h/duty/v5_all, the
same deck with the earlier run lengths of 145, 125 and 100 ns, schematic). Each corner's run is
the worst of these, 10 ns of margin and the 30 ns window: 80, 65 and 55 ns. The window, the
0.5 % settling tolerance and the 0.1 % drift between the window's halves are unchanged. The
rest of this section is the study of the corrector before its rework, which set the step.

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

## Offset under mismatch (row duty_mismatch)
The kit has no mismatch models, so the duty_mc bench (`python -m pennant.dutymc`, bench
`duty_mc`) draws its own. It copies the cells' netlist into each seed's run folder with a
delvtrand on every transistor of vco_out, obuf and dcc (31 devices), drawn from numpy's
default_rng(seed) with sigma 10 mV x sqrt(2/nfin), and nothing else of the deck drawn. Seeds 1
to 20 run at each fout of the row (tt only), each one transient of the duty bench's deck with
50 % taps. We use 50 % because the corrector's own offset is the question here, and the 40 and
60 % taps are row duty's.

A seed starts with the corrector held near its settled state (Blocks.dcc_ic) in the operating
point, so only the seed's offset and vco_out's start are left to settle. vco_out's inputs are
AC-coupled, and CK runs near 58 % for the first 2.5 ns, which pushes SP 20..38 mV off. The
nominal duty is back within 0.05 % by 25 ns at 3.0 GHz and 20 ns at 4.5 GHz, so the runs last
40 and 35 ns and judge the last 15 ns with the duty bench's code and its settling and drift
checks. The largest step is 6 ps at 3.0 GHz and 5 ps at 4.5 GHz (55 and 44 steps a cycle).
Each seed prints duty_pct, settle_ns and offset_mv, which is the time-weighted mean of SP minus
REF over the judged window, the corrector's input offset once it has settled. signoff judges
every seed's duty_pct.

Run `signoff sim signoff/pennant.toml duty_mc --corner tt -j 2 --out build/h/duty/mc2`
(schematic):

| fout | duty_pct, 20 seeds | worst | sigma | offset_mv | offset sigma | settle_ns | cpu_s |
|---|---|---|---|---|---|---|---|
| 3.0 GHz | 49.288..50.485 % | 49.288 % (seed 7) | 0.330 % | -5.04..3.39 | 2.29 mV | 8.8..13.5 | 228.8 |
| 4.5 GHz | 49.325..50.512 % | 49.325 % (seed 7) | 0.321 % | -4.96..3.49 | 2.28 mV | 10.4..16.2 | 246.5 |

Every seed meets the row, with 2.2 % of margin at the worst. The two runs take 475 CPU-s
against 600. This run and run build/h/duty/final were made before CZ joined Blocks.dcc_ic.
In the operating point CZ equals O1 through RZ anyway, and the duty bench's point at tt,
3.0 GHz, 40 % run again with it (build/h/duty/final_cz) read the same 50.006 % and 10.2 ns.

The sensitivity of the duty to each device of dcc, one sigma of delvtrand (positive) on that
device alone, came from single runs of the bench's seed code at tt with 50 % taps (scratch
runs under build/h/duty/sens, schematic, not committed), against the same run with no draw
(49.984 % and -0.24 mV at 3.0 GHz, 50.003 % and -0.12 mV at 4.5 GHz):

| device | nfin | sigma | duty at 3.0 GHz | offset | duty at 4.5 GHz | offset |
|---|---|---|---|---|---|---|
| N1 (pair) | 64 | 1.77 mV | -0.255 % | -1.73 mV | -0.254 % | -1.77 mV |
| N2 (pair) | 64 | 1.77 mV | +0.249 % | +1.81 mV | +0.253 % | +1.77 mV |
| Np1 (mirror diode) | 64 | 1.77 mV | +0.229 % | +1.67 mV | +0.232 % | +1.63 mV |
| Np2 (mirror) | 64 | 1.77 mV | -0.237 % | -1.62 mV | -0.236 % | -1.65 mV |
| Nt (tail) | 8 | 5 mV | +0.011 % | +0.10 mV | +0.009 % | +0.07 mV |
| Nb (bias) | 8 | 5 mV | -0.002 % | +0.04 mV | -0.002 % | +0.01 mV |
| Np3 (second stage) | 256 | 0.88 mV | +0.002 % | +0.05 mV | +0.003 % | +0.02 mV |
| N3 (second stage) | 16 | 3.5 mV | -0.006 % | -0.01 mV | +0.004 % | -0.02 mV |
| root-sum-square | | | 0.486 % | 3.42 mV | 0.488 % | 3.41 mV |

The corrector before the rework had 4.5 % sigma by the design review's count (failure 7 above).
The pair and the mirror now carry nearly all of it, and 1 % of duty is 7 mV at SP. The 20
seeds' offsets spread less (2.29 mV) than the sensitivities predict (3.42 mV). Each seed's
offset at 3.0 GHz agrees within 0.3 mV with the sum of the sensitivities times its own draws on
dcc, so the lower spread belongs to this set of draws, and everything else (vco_out's and obuf's
draws, second-order terms) moves the offset by 0.3 mV (0.04 % of duty) at most.

## Unmet, not run, or open
- Not run on the duty bench: wire_scale 2 and the temperature crossings. The tap's common mode and swing are fixed at
  the typical ring's values at every corner, not taken from the VCO at that corner.
- The duty bench's run length is fixed at each corner, set from these runs. A corrector that
  settles or rings down more slowly fails the bench (settling inside the window, or halves
  apart by more than 0.1 %) rather than passing. A run that sets its own length is not built.
- Not run on the current corrector: func_obuf except at tt, 4.0 GHz, 50 % (above), the
  temperature crossings, supply steps, jitter of the trim stage (its slow X ramps add noise; no
  estimate made) and the cold start. The mismatch run is at tt only (the row's corner), at 50 %
  taps. Inside the loop deck the reworked corrector ran in the loop bench at tt and ff (runs
  build/h/check/loop_tt and loop_ff, schematic): settled 0.587 and 0.577 % of Tref, model
  agreement 2.71 and 3.09 %, power 4.684 mW at tt (4.690 mW with the old corrector), 1144 and
  1589 CPU-s.
- Not run in a project bench: the open-loop duty-vs-TRIM sweeps and the pin edge rates
  (tt, TRIM = 0.247 V, 4.0 GHz, 54 fF: 18.4 ps 20-80 % rise, 20.1 ps 80-20 % fall) come from
  local ngspice decks of obuf alone under a scratch folder (schematic; not committed).
- The bench's control-section meas lines print their intermediate values (trx, tfx, trl, try,
  iavg) as `name = number`; signoff shows them in its summary line. No row reads func_obuf, but
  they are noise in that line.
- func_obuf's own duty measuring code (in the deck's control section) is checked inside that
  bench only (CK's known duty, both orders, and missing crossings fail meas_ok). The duty bench's
  measurement is Python with pytest cases (tests/test_dutybench.py).
- On the corrector before its rework, a large start error left the loop slow where obuf's
  trim curve is flat (TRIM above about 0.4 V): 145 ns from a cold start at tt. A clamp on
  TRIM's top would shorten it; not built, and the cold start was not rerun.

## How dcc works (ip/dcc.sp)
The corrector compares the pin's mean with half the supply and integrates the difference onto
TRIM, which obuf's trim stage reads. SP is the pin through 100k into 25 fF, so at 50 % duty its
mean is VDD/2 and 1 % of duty moves it 7 mV. REF is VDD/2 from two equal resistors with the same
capacitor, so a supply step reaches both alike.

The pair sits at VDD/2 on one tail. At 2 uA a side its 64-fin lvt devices are in weak
inversion, with about 0.2 V of Vgs at tt (the kit's curves), which leaves the tail about 0.15 V
at tt, 0.14 V at ff (-40 C, where the threshold is highest) and more at ss (0.665 V, 125 C,
where it is lowest). The mirror is in weak inversion too, so the pair
and the mirror add about equal parts of the offset, 1.8 mV each at one sigma. The tail and the
bias carry common-mode current only, and the second stage's own offset is divided by the first
stage's gain, so they add almost nothing (Offset under mismatch, below).

The second stage is a PMOS common source at 8 uA. CC from TRIM back to O1 makes the two stages
an integrator, and RZ in series with CC moves the right-half-plane zero of the Miller loop into
the left half plane, where it adds phase near the crossing. The loop's gain follows obuf's trim
slope, which is steepest at ff and 4.5 GHz and flattest at ss and 3.0 GHz. CC = 400 fF keeps the
ff points to one overshoot and lets ss settle in about 40 ns.

Duty high -> SP above REF -> TRIM falls -> obuf's rising edge later -> duty down.

## How the buffer works (ip/obuf.sp)
Stage 1 is the edge-trim stage: node X falls (CLK_OUT rises) through an NMOS starved by TRIM
and rises (CLK_OUT falls) through a PMOS switch and RP, both into a MOS-gate ramp capacitance,
so that the rising edge can move to either side of the fixed falling edge by more than 10 % of
the period at 3.0 GHz. Three tapered inverters follow (four inversions: CLK_OUT is in phase
with CK).
TRIM higher -> more current on X's fall -> CLK_OUT rises earlier -> duty up.
