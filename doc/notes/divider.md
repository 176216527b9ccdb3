# Feedback divider: div_tspc23, div23, divext, ip/top/divider.sp

Status: first cut, schematic only. Counts exactly N for every N = 8..31 at 4.0 GHz and
7.5 GHz (tt) and at 9 GHz (ff, -40 C) in the runs listed below; at ss only ndiv = 31 was
run (4.5 and 6 GHz, both exact). Not yet run: a full ss sweep, the wire-load study, mismatch.

## What it is
A Vaucher chain of four 2/3 cells and an extension stage.

- `div_tspc23` (cell 0): TSPC logic on CKIN (the VCO's full-rate clock), rising edge.
  Two TSPC flip-flops with the logic folded into the p-latch first stage:
  `Q1b+ = NAND(Q1b, NAND(MODOUT, P))` (i.e. `Q1+ = not(Q1 + MODOUT.P)`) and
  `MB+ = NAND(Q1, MODIN)`, `MODOUT = not MB`. CKOUT = Q1. 30 transistors.
- `div23` (cells 1..3): static CMOS, master-slave flip-flops of transmission-gate latches
  with weak keepers (1 fin, l = 60 nm), acting on CKIN's falling edge; same equations, with
  an AOI21 for `not(Q1 + MODOUT.P)`. 38 transistors each.
- `divext`: `MOD2IN = MOD3 + not N4` (a NAND of MOD3's complement and N4) and the FB buffer
  (two inverters). 10 transistors.
- Top: `.subckt divider CKIN FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0 .. CNT9 VDD VSS`
  (HOLD2 and the counter fcnt on cell 0's output: doc/notes/fcnt.md). Cell K takes `P = NK`; cell 3's
  MODIN is tied to VDD; cell 2's MODIN comes from divext. Ratio
  `N = 16 N4 + 8 N3 + 4 N2 + 2 N1 + N0` for N4 high (16..31); for N4 low cell 2 sees its
  modulus input always active, the chain ends there and `N = 8 + 4 N2 + 2 N1 + N0`
  (8..15), N3 unused. Ratios below 8 are not provided. Cell 3 keeps toggling in that mode
  (its output is unused).
- FB is cell 1's modulus output, buffered: one rising edge every N CKIN periods, high for
  one period of cell 1's clock, i.e. 2 CKIN periods in every run here (about 500 ps at
  4 GHz, 263 ps at 7.5 GHz, 222 ps at 9 GHz). Cell 1 is clocked by cell 0's output, one
  TSPC stage from CKIN; cell 0's own modulus output is only one CKIN period wide.

Transistor count: 30 + 3 x 38 + 10 = 154 (the target is about 150), plus 6 in cell 0 for
the hold and 168 in fcnt.

Ports of the cells: `CKIN CKOUT MODIN MODOUT P VDD VSS` (div23) and
`CKIN CKOUT MODIN MODOUT P HOLD VDD VSS` (div_tspc23, HOLD high holds it at /2).
Ports of divext: `MOD3 N4 MOD2IN FBIN FB VDD VSS` (MOD3 = cell 3's MODOUT, MOD2IN = cell 2's
MODIN, FBIN = cell 1's MODOUT).

## Timing idea
Each cell after the first acts on the falling edge of the previous cell's Q1. So a cell's
MODOUT changes just after the CKIN edge of the previous cell that ends that cell's Q1 high
phase, and the previous cell samples it (at the end of its next Q1 high phase) a whole
output period later. The only race between cells is hold, covered by one cell's
clock-to-output delay; there is no setup path that shrinks with the input period. Inside
cell 0 the loop `Q1b -> p-latch` and `MB -> MODOUT -> NAND(P) -> p-latch` must settle in one
CKIN period (111 ps at 9 GHz).

## Bench: func_div (benches/func/div.sp)
CKIN from a 12 ps-edge trapezoid source behind a kit inverter (6/4 fins) and 0.55 fF of
route; N4..N0 from `ndiv` through 100 Ohm; FB loaded by 1 fF and a 2-fin kit inverter.
The run starts at power-up (supplies ramp in 100 ps, `uic`): an operating point of the
chain's bistable loops did not converge (see failures). Judging starts at FB rising edge 4
(the chain settled within two periods in the ndiv = 31 run that was looked at); the 3
periods after it are judged: `count` per period = CKIN rising crossings of VDD/2 after one FB rising
crossing up to the next; `func_ok = 1` only when every one equals ndiv, all edges are found
and ndiv is within 8..31. Also `fb_width_ps` (FB high time of the first judged pulse) and
`power_uw` (divider supply only, over the judged periods; the CKIN gate load is charged by
the driving inverter, not counted). The `tfa`, `tfb`, `tw`, `iavg` lines are the measures
behind these figures.

The counting code has no known-answer test of its own yet (a deck with a source-made FB of
known period, and one with a missing FB edge): not built.

## Results (schematic, all 24 ratios in each sweep)
| run | command | result |
|---|---|---|
| 4.0 GHz, tt | `signoff sim signoff/pennant.toml func_div --corner tt --at ndiv=8,...,31 -j 1` | every count = ndiv, func_ok = 1 for all 24 |
| 7.5 GHz, tt | same with `--at fin=7.5e9` | every count = ndiv, func_ok = 1 for all 24; fb_width_ps 262.5..264.2; power_uw 24.0..31.1 |
| 9.0 GHz, ff, -40 C | same with `--corner ff --at fin=9e9` | every count = ndiv, func_ok = 1 for all 24; fb_width_ps 220.1..221.5; power_uw 34.4..44.8 |

`ndiv=8,...,31` stands for the full list 8,9,10,...,31.

ss (0.665 V, 125 C), ndiv = 31 only: `signoff sim signoff/pennant.toml func_div --corner ss
--at fin=4.5e9,6e9 --at ndiv=31 -j 1`: count = 31 in every
judged period at both rates, fb_width_ps 438.9 and 327.7, power_uw 13.9 and 17.6.

Power, 4.0 GHz, N = 16, tt: 15.8 uW (sweep_tt_4g, ndiv = 16); 13.2..17.0 uW over N = 8..31.
Budget 1.5 mW.

The 4.0 GHz sweep was run with the deck before two edits in its error path (a miscounted
period no longer stops the judging of the following ones) and the `fb_width_ps` figure; on
a pass both versions print the same counts and power.
The final deck was rerun at 4.0 GHz tt for ndiv = 8, 12, 16, 18, 31
(`signoff sim signoff/pennant.toml func_div --corner tt --at ndiv=8,12,16,18,31 -j 1`): same counts and the same power to the printed digits,
fb_width_ps 496.1..497.5.

The VCO's top frequency at tt is not yet in doc/notes/vco.md; 7.5 GHz is the stand-in.

## Design failures met
1. Top level wired MODIN and MODOUT the wrong way round (cell K's modulus output went to
   cell K's own input position): FB toggled every 2 CKIN periods. Cause: net names by
   position, not by owner. Fix: nets named `mdK` = cell K's MODOUT, each cell's MODIN is
   `md(K+1)`.
2. Operating point failed at ff (gmin and source stepping both failed; tt converged only by
   source stepping): the chain is a set of bistable loops. Fix: the bench starts at
   power-up with `uic` and a 100 ps supply ramp, and skips the start-up periods.
3. Under `uic`, the parameter probes read at the first sample were 0 (node voltages start
   at zero), so ndiv and the period count read as 0. Fix: probes read at the last sample,
   rounded; ndiv outside 8..31 or no judged period fails the bench.
4. ngspice's control language has no `sum()`: the edge count is `mean()` times `length()`
   of the crossing indicator in the window, rounded.
5. From power-up the chain needed two FB periods to settle at ndiv = 31 (counts 7, 15, then
   31): nskip = 1 miscounted. Fix: nskip = 3.

## Not done / unmet
- ss sweep over all ratios (only ndiv = 31 run), ss at -40 C, tt/ff at 125 C, wire_scale
  study, mismatch seeds: not run. Top rate not searched (no run above 9 GHz).
- Known-answer test of the bench's counting code: not built.
- FB is 2 CKIN periods wide (222 ps at 9 GHz): the PFD's reset path must be shorter than
  that; not checked against the PFD.
- In the 8..15 range cell 3 still toggles (about fin/8); no clock gating.

## Hold at /2 and the counter
HOLD2 gates cell 0's static ratio input (`P and not HOLD`), so the cell divides by 2 and the
counter sees a clean CKIN/2; no clocked node of cell 0 is loaded by it. fcnt takes ck1 through
one 1+1-fin inverter. Both are described in doc/notes/fcnt.md. In func_div HOLD2 and CNTEN are
low and CNTCLR high (a lock run), each through 100 Ohm, and every CNT bit carries a logic
input; the divider's supply now also feeds fcnt's clock tap.

func_div with the hold and fcnt in place (schematic, `signoff sim signoff/pennant.toml func_div`,
run folders build/h_fcnt/): count = N in every judged period for N = 17 at 4.0 and 6.8 GHz (tt,
power 16.4 and 27.3 uW), N = 17 and 31 at 9 GHz (ff, -40 C), and N = 16 at 4 GHz tt (17.1 uW,
was 15.8 uW: fcnt's clock tap). Only these ratios were rerun; the full sweeps above were made
before the change. Each run now takes about 1..2 minutes (328 transistors instead of 154).

Cost in top frequency: at ff, -40 C, N = 17, both the old divider (from the last commit) and
the new one count 17 exactly at 12 GHz (fb_width_ps 164.6 and 164.5). The hold adds no load to
cell 0's clocked nodes and the tap adds 2 gate fins on ck1, so no loss was seen at the highest
rate tried; the top rate itself was not searched.
