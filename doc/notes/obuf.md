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

## Unmet, not run, or open
- Not run: the mismatch run (delvtrand seeds; the specification's duty row covers it), the
  other temperature crossings (only ss at -40 C was run, above), supply steps, jitter of the
  trim stage (its slow X ramps add noise; no estimate made), and the block inside the loop deck.
- Not run in a project bench: the open-loop duty-vs-TRIM sweeps and the pin edge rates
  (tt, TRIM = 0.247 V, 4.0 GHz, 54 fF: 18.4 ps 20-80 % rise, 20.1 ps 80-20 % fall) come from
  local ngspice decks of obuf alone under a scratch folder (schematic; not committed).
- The bench's control-section meas lines print their intermediate values (trx, tfx, trl, try,
  iavg) as `name = number`; signoff shows them in its summary line. No row reads func_obuf, but
  they are noise in that line.
- The duty measuring code is checked inside the bench only (CK's known duty, both orders, and
  missing crossings fail meas_ok); there is no separate pytest case for it here (tests/ is not
  among this block's files).
- A large start error leaves the loop slow where obuf's trim curve is flat (TRIM above about
  0.4 V): 145 ns from a cold start at tt. Inside the 1 us goal, but a clamp on TRIM's top
  would shorten it; not built.
