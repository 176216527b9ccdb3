# Feedback divider: div_tspc23, div23, divext, ip/top/divider.sp

Status: first cut, schematic only. The first sweeps below (every N = 8..31 at 4.0 and
7.5 GHz tt at 25 C, 9 GHz ff at -40 C) were made before the fix of failure 6. With the fixed
cell 0 the divider counts exactly N in every judged period of the runs listed under
"Runs after the p-latch fix": tt, ss and ff at -40 and 125 C, at 4.5 GHz and at each corner's
top VCO frequency, N = 8, 12..18 and 31 spread over them. With junctions on every device,
every N of 8, 12..18 and 31 counts exactly from 1.2 GHz at ss, 125 C up to 29 GHz at ff, -40 C
("Both ends of the rate, on junctions"). Not yet run: every N at every point, the middle of
the rate on junctions, the wire-load study, mismatch.

## What it is
A Vaucher chain of four 2/3 cells and an extension stage.

- `div_tspc23` (cell 0): TSPC logic on CKIN (the VCO's full-rate clock), rising edge.
  Two TSPC flip-flops with the logic folded into the p-latch first stage:
  `Q1b+ = NAND(Q1b, NAND(MODOUT, P))` (i.e. `Q1+ = not(Q1 + MODOUT.P)`) and
  `MB+ = NAND(Q1, MODIN)`, `MODOUT = not MB`. CKOUT = Q1. 30 transistors.
  In each p-latch the clock PMOS is next to the output node and the data PMOS at the
  rail (failure 6).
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

The counting code's known-answer tests (FB from a source with known periods, a long, a short
and a missed period, missing edges, a ratio out of range, a flat clock) are in
tests/test_func_measures.py.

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
6. At 125 C (tt) cell 0's output followed CKIN, so the divider counted half of N: 6 at
   N = 12 and 9 at N = 18 at 4.5 GHz (model bench, build/model/tt2; func_div
   build/divider/r1). In a copy of the bench deck with cell 0's nodes saved, run at
   4.0 GHz (build/divider/dbg1, N = 12), ck1 followed CKIN in every cycle from 2.0 to
   2.9 ns. Cause: charge sharing in the p-latch. The clock PMOS sat at the rail and the
   two data PMOS between it and X1. When CKIN rose and Q1b fell (the new state), the data
   PMOS turned on and node a1, still at VDD, spilled its charge onto the floating low X1,
   which rose to 0.22 V. At 125 C that is enough for the evaluate pair to drain Y1 within
   one high phase (0.7 to 0.29 V), so Q1b climbed back to about 0.5 V and the next cycle
   read it as high. At 25 C the evaluate device leaks far less, which is why the first
   sweeps passed. Fix: the clock PMOS moved next to X1 (and X2 in the modulus flip-flop),
   with the data PMOS at the rail; no size changed. With CKIN high the clock device now
   cuts a1 off from X1. In the same copy of the deck at 4.5 GHz (build/divider/dbg2,
   N = 12) X1's low stays within 30 mV of ground, Y1 holds 0.59 V or more where it must
   stay high, Q1b's floating high stays at 0.57 V or more, and the divider counts 12.

## Not done / unmet
- Every N at every corner, temperature and rate: only the spread listed under "Runs after
  the p-latch fix" was run, without junctions. On junctions only the two ends were run
  (ss, 125 C at 1.2..2.5 GHz and ff, -40 C at 9..10 and 29 GHz, N = 8, 12..18, 31).
  Wire_scale study and mismatch seeds: not run.
- FB is 2 CKIN periods wide (222 ps at 9 GHz): the PFD's reset path must be shorter than
  that; not checked against the PFD.
- In the 8..15 range cell 3 still toggles (about fin/8); no clock gating.

## Runs after the p-latch fix
Every run below is func_div on the schematic, one ngspice thread, started as
`signoff sim signoff/pennant.toml func_div --corner C --at temp=T --at fin=F --at ndiv=A,B -j 1
--out build/divider/NAME`. Each gave count = N in all three judged periods and func_ok = 1.
The top rate of a corner is the VCO's highest at 125 C (doc/notes/vco.md), used at -40 C too.
Ratios are spread so that every point has an even and an odd N (cell 0 at /2 and at /3)
and N = 8, 12..18 and 31 each appear at least once.

| NAME | corner | temp | fin | N | fb_width_ps | power_uw | CPU s |
|---|---|---|---|---|---|---|---|
| tt125_45 | tt | 125 C | 4.5 GHz | 12, 17 | 440.0, 439.8 | 19.8, 20.1 | 252 |
| tt125_top | tt | 125 C | 6.35 GHz | 18, 31 | 312.0, 311.8 | 27.1, 24.7 | 343 |
| ttm40_45 | tt | -40 C | 4.5 GHz | 14, 15 | 442.2, 442.0 | 16.2, 15.6 | 232 |
| ttm40_top | tt | -40 C | 6.35 GHz | 8, 13 | 311.5, 311.2 | 28.1, 23.5 | 117 |
| ss125_45 | ss | 125 C | 4.5 GHz | 16, 13 | 437.4, 437.1 | 17.2, 15.6 | 237 |
| ss125_top | ss | 125 C | 4.7 GHz | 18, 31 | 420.1, 419.8 | 17.0, 15.4 | 356 |
| ssm40_45 | ss | -40 C | 4.5 GHz | 12, 15 | 438.5, 439.7 | 14.8, 13.1 | 187 |
| ssm40_top | ss | -40 C | 4.7 GHz | 8, 17 | 419.7, 419.4 | 17.6, 15.7 | 175 |
| ff125_45 | ff | 125 C | 4.5 GHz | 14, 8 | 443.1, 441.7 | 22.7, 27.5 | 145 |
| ff125_top | ff | 125 C | 8.8 GHz | 12, 15 | 224.5, 225.8 | 45.3, 40.5 | 163 |
| ffm40_45 | ff | -40 C | 4.5 GHz | 16, 17 | 442.4, 442.2 | 22.4, 21.6 | 276 |
| ffm40_top | ff | -40 C | 8.8 GHz | 18, 13 | 226.4, 225.0 | 41.1, 39.3 | 181 |

The failing case itself (tt, 125 C, 4.5 GHz, N = 12) now counts 12 (tt125_45); before the
fix it counted 6 (build/divider/r1, 111 CPU s).

Three more runs with the fixed cell, each with count = N in every judged period:

- ff, 125 C, 3.0 GHz, N = 13 (ff125_3g, 152 CPU s): the longest low phase with the most
  leakage, where a TSPC node must hold longest. fb_width_ps 663.7, power_uw 16.3.
- ff, -40 C, 12 GHz, N = 17 (ffm40_12g, 81 CPU s): fb_width_ps 164.4, power_uw 57.3. The
  cell before the fix also counted 17 there (fb_width_ps 164.5, build/h_fcnt).
- func_fcnt at tt, 125 C, 4 GHz, N = 17, HOLD2 high (`signoff sim signoff/pennant.toml
  func_fcnt --corner tt --at temp=125 --at ndiv=17 --at hold=1 -j 1`, fcnt_tt125,
  590 CPU s): count = 512 = expected, count_late 512, FB period 16 CKIN periods as the
  hold at /2 makes it, func_ok = 1. The hold still works with the new cell.

Top rate, old against new cell: copies of the ffm40_top bench deck at ff, -40 C, N = 17,
one with the cell from before the fix swapped in, run by hand on one thread
(build/divider/top_old_14g and so on). Both count 17 in every judged period at 14 GHz
(fb_width_ps 141.0 old, 140.6 new; 80 and 96 CPU s) and at 16 GHz (123.1 and 122.8; 62 and
67 CPU s). The move of the clock device costs no top rate that these runs could see;
neither cell's limit was searched above 16 GHz.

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

## Both ends of the rate, on junctions
With every device carrying its junctions (doc/notes/junctions.md) we ran func_div at the two
ends of the rate that the loop can ask for. At ss, 125 C the band search's first trial runs
band 4 at VPRE (about 2.5 GHz) and lower bands go down to about 1.3 GHz, so cell 0 sees CK low
phases of up to 417 ps, where its Q1b floats (review R17). At ff, -40 C the VCO's highest rate
is about 9 to 10 GHz (review R2). The bench ran unchanged at 1.2 GHz (194 ns at N = 31). Each
rate is one command with N = 8, 12..18 and 31:

    signoff sim signoff/pennant.toml func_div --corner ss --at temp=125 --at fin=F
        --at ndiv=8,12,13,14,15,16,17,18,31 -j 2 --out build/div13/NAME

and `--corner ff --at temp=-40` for the top. `make func-div-low` and `make func-div-top` repeat
the two sets in one command each. Every run below is schematic, on one ngspice thread; its CPU
is the time from deck to last log line, given in the order of N. Each run printed count = N in
all three judged periods and func_ok = 1.

| NAME | corner | fin | fb_width_ps | power_uw | CPU s for N = 8, 12..18, 31 |
|---|---|---|---|---|---|
| ss125_1g2 | ss, 125 C | 1.2 GHz | 1657.7..1659.4 | 5.8..7.1 | 195, 280, 288, 322, 379, 394, 427, 435, 766 |
| ss125_1g6 | ss, 125 C | 1.6 GHz | 1241.0..1242.7 | 7.3..9.0 | 164, 237, 258, 279, 309, 387, 401, 388, 695 |
| ss125_2g0 | ss, 125 C | 2.0 GHz | 991.0..992.7 | 8.8..11.0 | 163, 237, 233, 239, 255, 273, 283, 317, 545 |
| ss125_2g5 | ss, 125 C | 2.5 GHz | 791.0..792.7 | 10.7..13.4 | 100, 153, 186, 195, 212, 240, 272, 257, 431 |
| ffm40_9g0 | ff, -40 C | 9.0 GHz | 219.6..220.8 | 46.0..59.3 | 38, 54, 58, 64, 72, 77, 81, 89, 137 |
| ffm40_9g5 | ff, -40 C | 9.5 GHz | 207.9..209.1 | 48.6..62.6 | 35, 53, 60, 64, 66, 70, 71, 75, 133 |
| ffm40_10g | ff, -40 C | 10 GHz | 197.4..198.6 | 51.1..65.9 | 37, 55, 56, 57, 60, 64, 70, 81, 135 |
| ffm40_29g | ff, -40 C | 29 GHz | 66.3..67.7 | 146.5..189.9 | 17, 23, 29, 30, 31, 30, 38, 36, 60 |

The ss set took 11199 CPU s (187 minutes) and the ff set at 9..10 GHz 1926 s. A run's cost
follows the number of edges more than its length, so 1.2 GHz costs only 1.7 times 2.5 GHz.
`make func-div-top` (build/div13/make/div-top, 1945 CPU s) printed the same counts, widths and
power as the three ff runs above, to the last digit, and `make func-div-low`
(build/div13/make/div-low, 9406 CPU s) the same as the four ss runs. Both ended with
func_ok = 1 in every run log.

Nothing failed in either set, so no cell was changed. Every N of the set counted exactly from
1.2 GHz (ss, 125 C, the lowest rate run) up to 29 GHz (ff, -40 C, the highest). Not run: the
ratios 9..11 and 19..30 at these ends, rates below 1.2 GHz, and the top at ss or tt.

Cell 0's floating nodes at the low end were read in copies of the bench deck that write its
nodes (build/div13/dbg/ss12_13, N = 13 at 1.2 GHz, ss, 125 C, 0.665 V). Q1b's floating high
holds at 0.519 V or more through the whole low phase, MB's at 0.484 V, and Y1 keeps 0.593 V
where it must stay high. These levels are set by charge sharing, not by leakage. As CK falls
and Y1 precharges, Nn3a turns on and Q1b shares its charge with the stack node d1, which was at
ground: Q1b drops about 0.145 V within 100 ps and then stays flat within 3 mV, so a longer
phase costs nothing at this corner. The same copy at ff, 125 C (build/div13/dbg/ff125_12_13,
0.735 V), the leakiest corner, gives 0.593 V for Q1b and 0.633 V for Y1, and func_div counts
13 there (xtra_ff125_1g2, 317 CPU s) and at tt, 125 C (xtra_tt125_1g2, 317 CPU s). Note
that X1 can be left at 0.30 V for a whole CK high phase in the cycle where Q2b falls just
after CK rises. That is harmless, because Y1 has already evaluated low by then.

The divider's own top was searched at ff, -40 C with N = 13 and 17 (20, 22, 24, 26, 27, 28, 29
GHz: all exact; 26..42 CPU s a run), then with the whole set at 29 GHz (above). At 30 GHz
N = 13 counted 15 and N = 17 counted 19 in every judged period (ffm40_up2), and at 34 and 38 GHz
FB gave fewer than four edges. In a copy of the 30 GHz deck (build/div13/dbg/ff30_13) cell 0
still divides correctly but cell 1 takes three ck1 periods once per divider cycle although
N1 = 0. In that period its state flip-flop's slave, open for only about 26 ps of ck1 low and
switching together with the modulus flip-flop, has not passed the new state when ck1 rises, so
the cell misses a toggle. So the top is set by cell 1's static flip-flop at about 3 times the
VCO's highest rate. The bench's CKIN still swings rail to rail at 30 GHz.

## How div23 works (ip/div23.sp)
acting on CKIN's falling edge (the previous cell's CKOUT = its Q1 falling).
Two master-slave flip-flops of transmission-gate latches with weak keepers:
  state  : Q1+ = AOI21(MODOUT, P, Q1) = not(Q1 + MODOUT.P)
  modulus: MB+ = NAND(Q1, MODIN),       MODOUT = not MB   i.e. MODOUT+ = Q1.MODIN
Q1 (= CKOUT) is high for one CKIN period per output period; with MODOUT.P high the next
edge keeps Q1 low once more (divide by 3 once per divider cycle), else the cell divides by 2.
MODOUT is high for one CKIN period per divider cycle; it changes just after the CKIN edge
that ends the previous cell's Q1 high phase, so the previous cell samples it a whole period
later (hold is the only race). Static: it holds state at any input rate down to DC.
Latch: master transparent while CKIN is high, slave while CKIN is low.

## How divext works (ip/divext.sp)
Ports: MOD3 (cell 3's MODOUT), N4 (ratio bit 4), MOD2IN (to cell 2's MODIN),
       FBIN (cell 1's MODOUT), FB (to the PFD).
MOD2IN = MOD3 + not N4: with N4 low, cell 2 sees its modulus input always active and the
chain ends at cell 2, so the ratio is 8 + 4 N2 + 2 N1 + N0 (8..15; cell 3 still toggles,
its output unused); with N4 high the four cells give 16 + 8 N3 + 4 N2 + 2 N1 + N0.
FB = FBIN through two inverters: cell 1's modulus output, one pulse per divider cycle,
2 or 3 CKIN periods wide, retimed by cell 0's output; the buffer isolates the PFD's input
and route from the chain.
