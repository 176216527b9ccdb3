# First-cell counter: fcnt, and the divider's hold at /2

Status: first cut, schematic only. The loop-gain step counts the first divider cell's output
(about f/2) instead of FB, which gives about 512 counts in a 64-cycle window at N = 16 and
about 25..31 counts of difference between VPRE and VH (review S1, architecture's Loop section).

## How it works
While HOLD2 is high the first 2/3 cell (`div_tspc23`) divides by 2 whatever its modulus
input, so its output ck1 is a clean CKIN/2. The hold gates only the cell's static ratio input:
`Pg = P and not HOLD` (an inverter and a NOR, 6 transistors) feeds the NAND that used to take P.
No clocked node of the TSPC cell gets any load, so the hold costs nothing in top frequency.
While HOLD2 is high, FB divides by N with N0 forced to 0 (N - N0 CKIN periods). With HOLD2 low
the divider is unchanged.

`fcnt` counts ck1's pulses while EN is high. It has three parts:

- Clock tap: one 1+1-fin inverter is all ck1 sees (2 gate fins, against the 16 fins of cell 1
  and of cell 0's own modulus flip-flop already on ck1). A second inverter gives a late true
  clock for the enable latch.
- Enable: EN goes through a latch that is transparent while ck1 is low, and the gated clock
  is `g = ck1 and latched EN`, parked low while disabled. The latch opens only after the gate
  has closed, so an EN edge can't make a runt pulse. An EN edge right at ck1's rise may count
  one pulse more or less (metastability of the latch), so a count is exact to +-1.
- Ten falling-edge toggle flip-flops in a ripple chain. Each bit is a master-slave pair of
  transmission-gate latches with weak keepers (1 fin, l = 60 nm) and an output inverter
  (`D = Q`), 15 transistors. Bit k+1 is clocked by Q(k) and its complement sb(k), so no bit
  needs a local clock inverter. The flip-flops are static: Q0..Q9 hold while EN is low for
  as long as needed, at any temperature. A dynamic (TSPC) counter was rejected because its
  nodes would have to hold for the two REF cycles of the read.
- Clear: CLR high sets every master through one PMOS per bit; the slaves are transparent then
  (every bit's clock is low after a clear), so every Q goes to 0. CLR must come while EN is low.

| port | dir | meaning |
|---|---|---|
| CKIN | in | ck1, the first cell's output |
| EN | in | count while high (CNTEN) |
| CLR | in | clear while high (CNTCLR) |
| Q0..Q9 | out | count, static while EN is low (CNT0..CNT9) |

Transistors: 18 in the tap, enable latch, gate and clear inverter, plus 10 x 15 = 168 in all
(target about 120). The output inverter of each bit also gives the next bit its clock pair, so
a 12-transistor bit would need its two transistors back for the complement; the rest is what
a static bit with clear costs. In the whole transistor loop fcnt adds 168 + 6 devices, about
2 ms a time step at 12 us a device. The divider top now has 154 + 6 + 168 = 328 transistors.

Divider top ports: `CKIN FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0..CNT9 VDD VSS`. In a lock
run HOLD2 = 0, CNTEN = 0, CNTCLR = 1.

## Bench: func_fcnt (benches/func/fcnt.sp)
The divider top with fcnt. CKIN from a 12 ps-edge source behind a kit inverter (as in
func_div); N4..N0 through 100 Ohm; HOLD2, CNTCLR and CNTEN from 20 ps-edge sources through
200 Ohm with 1.15 fF of route each; FB loaded as in func_div and every CNT bit by a logic
input (2+2-fin inverter and 1 fF). The run starts at power-up; CNTCLR is high until 2 ns, CNTEN
is high from 5.0137 ns (an arbitrary phase of CKIN) for `twin`. The bits are read 2 ns and
8 ns (two REF cycles) after CNTEN falls; both reads must agree and every bit must be within
10 % of a rail. `count` is the first read; `expected` is `twin fin / 2` with HOLD2 high
(judged to +-1) and `twin fin floor(N/2) / N` without (judged to +-2, the window holds a
part of a divider cycle). `fb_period` counts CKIN edges in three FB periods inside the
window; it must be N - N0 with the hold and N without. `func_ok = 1` only when all of these hold.
The counting code has no known-answer test of its own yet.

## Results (schematic)
Each line is one `signoff sim signoff/pennant.toml func_fcnt ...` run (build/h_fcnt/ folders,
not committed); CPU is the run's wall time on one thread.

| corner | fin | N | HOLD2 | window | count | expected | FB period | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 4 GHz | 17 | 1 | 256 ns | 512 | 512 | 16 | 5.4 min |
| tt | 4 GHz | 17 | 0 | 256 ns | 482 | 482 | 17 | 5.4 min |
| ss | 4 GHz | 17 | 1 | 256 ns | 512 | 512 | 16 | 5.8 min |
| ss | 4 GHz | 17 | 0 | 256 ns | 482 | 482 | 17 | 5.8 min |
| ff (-40 C) | 4 GHz | 17 | 1 | 64 ns | 128 | 128 | 16 | 2.8 min |
| ff (-40 C) | 4 GHz | 17 | 0 | 64 ns | 121 | 120 | 17 | 2.8 min |
| ff (-40 C) | 9 GHz | 16 | 1 | 64 ns | 288 | 288 | 16 | 5.8 min |

Every run printed `func_ok = 1`, and the late read equalled the first. The tt and ss runs used
a time-step limit of tck/50, the ff runs tck/100 (failure 2); the tt and ss runs have not been
repeated with the final deck. The ff runs used a 64 ns window to save CPU, so bit 9 was
exercised only at tt and ss. The 256 ns window costs about 11 minutes a run with the final
deck's step limit. Not run: ss or tt at the top frequency, 125 C at tt or ff, wire_scale = 2,
mismatch, an EN edge placed on ck1's rising edge (the +-1 case).

## Design failures met
1. The first 256 ns run read bit 0 at the last time point and ngspice's `meas ... at=` failed
   with 'out of interval'. Fix: the run stops 50 ps after the late read.
2. At ff (-40 C) both runs stopped at a few ns with 'timestep too small' (node ckin named) with
   the time step limited to tck/50 = 5 ps. With 2.5 ps and 1 ps the same deck ran (16 ns
   window, count 32 of 32). Fix: the limit is tck/100. The tt and ss runs above were made with
   tck/50.

## The divider's 8..31 sweep with fcnt in place
With the hold and fcnt in the divider top, func_div was run once over every ratio at tt
(schematic, the deck as committed: HOLD2 and CNTEN low, CNTCLR high, every CNT bit loaded):
`signoff sim signoff/pennant.toml func_div --corner tt -j 1 --at ndiv=8,...,31 --at fin=4e9` (every ratio listed),
and the same with `--at fin=6.8e9` (the VCO's top at tt, as in the Makefile's AT_div).

| fin | ratios | count | fb_width_ps | power_uw | CPU |
|---|---|---|---|---|---|
| 4.0 GHz | 8..31 | N in all 3 judged periods of every ratio | 495.6..497.2 | 14.5..18.4 | 3989 s (24 runs) |
| 6.8 GHz | 8..31 | N in all 3 judged periods of every ratio | 289.7..291.3 | 23.9..30.5 | 2759 s (24 runs) |

All 48 runs printed func_ok = 1 and no error. The ss and ff sweeps were not rerun with fcnt.
