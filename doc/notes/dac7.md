# dac7 and wcomp: load-bias DAC and window comparators

Files: `ip/dac7.sp`, `ip/wcomp.sp`, `benches/func/dac.sp` (bench func_dac),
`benches/func/wcomp.sp` (bench func_wcomp), `pennant/dacbench.py` (bench dac, row dac_step)
with `tests/test_dacbench.py` and the planted fault `tests/faults/dac_segment.patch`. All
figures here are schematic, from those benches through `signoff sim`, at the corners named.
Nothing here is extracted.

## dac7 (D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS), 30 transistors

dac7 draws I_DAC from the load-bias diode Nlb (pmos_lvt nfin=8 l=40n, source VDD, gate = drain =
VLB) that the VCO's loads mirror. Its law is linear: 31.8 uA at code 0, 40.2 uA at code 64 and
48.6 uA at code 127 in the dac bench's deck at tt (I_DAC(127) = 1.53 I_DAC(0)), the same at
every temperature, and each code moves f by 0.10..0.19 % (dac bench below).

How it works: the weights are conductances. A resistor network from node y to VSS is held at
y = VREF by a loop: a 5-transistor OTA drives the sink Ns, which pulls I_DAC through Nlb, and a
half-size copy Npb (4 fins) feeds y. VREF is a resistor ratio of the supply, 0.537 VDD from a
100 kOhm divider (7 uA) with 2 pF on its tap, so I_DAC = 2 x 0.537 VDD x G(code). Ideal
resistors have no temperature law, so I_DAC is flat from -40 to 125 C; it follows VDD/rscale
over the corners (31.7 uA at ss, 52.2 uA at ff at code 64). The OTA's tail is still a copy of
NBIAS, which only sets its bias. Transistor mismatch enters only as a gain error (Npb against
Nlb, the OTA's offset); the steps are set by resistor ratios and the switches' resistance.

| branch | switch | weight |
|---|---|---|
| R0 | Ns0, always on | 254 L (code 0) |
| Rb0..Rb3 | D0..D3 | L, 2 L, 4 L, 8 L |
| Ru1..Ru7 | thermometer of D6..D4 | 16 L each |

L is 0.063 uA of I(y), 0.125 uA of I_DAC. The thermometer decode of the units is the first cut's
series/parallel NMOS networks gated straight by D6..D4, with a 1 GOhm bleed on each stack
midpoint (failure 9). Every switch of the network is rvt (failure 12). The law is coded as
`model.dac_law_ua`, which the model uses for a DAC gain error.

Why linear again: the segmented law of the second cut (nearly uniform in % of I_DAC, 2.67x
from code 0 to 127) was needed while I_DAC followed the constant-gm reference up with
temperature and the VCO's sensitivity to it fell at the low codes. With a flat reference and
the VCO's CTAT trim redone (doc/notes/vco.md), f moves 0.39..0.46 % for 1 % of I_DAC at every
code, corner and temperature end, and the drift the DAC must follow at fixed codes is under
1 % (vco bench). The span now needs about +-4 % of f (drift plus the 3 % spent pulling the lock
point inside VL..VH), so a 1.53x linear law gives -8.4..-10.2 / +7.6..+9.1 % with steps of
0.10..0.19 %, far from 0.3 %. The sixteen growth branches and their switches are gone.

Trim (tt, nominal, scratch runs of the dac bench on a copy of the tree): the resistors were
scaled from the second cut's weights to L = 0.063 uA of I(y), then the units and Rb3 were set
from the carries of the first sweep (units 386k to 389k, +0.8 %; Rb3 778.5k to 776k). The
largest nominal step at tt/125 C fell from 0.192 to 0.180 %. To move the law: R0 alone sets
code 0; all of Rb and Ru divided by k multiply the slope by k; the divider's ratio scales
everything.

func_dac at tt (`signoff sim signoff/pennant.toml func_dac --corner tt`, run build/dac/j_func_tt,
schematic, its ideal 10 uA NBIAS reference): I_DAC 31.75 / 39.95 / 48.20 uA at codes 0 / 64 /
127, VLB 0.312 / 0.290 / 0.271 V, steps 0.112..0.139 uA (0.87..1.07 of the mean step; the copy
Npb's bow against Nlb, failure 2), power at code 64 52.5 uW (the second cut drew 101 uW), gain
error over its ten seeds -12.3..+16.2 %, every seed's steps 0.86..1.09 of its mean, func_ok = 1.
The deck now judges each step against the mean step of the linear law in uA (bound 0..1.36)
and draws all 30 devices of dac7 in its seeds. Not run at ss or ff.

## The gain spread

With the constant-gm reference, the bias block's core set the DAC's gain spread: the dac
bench's seeds moved I_DAC(64) by -35..+62 % at tt/-40 C. The VDD-ratio reference takes the bias
out of it. In the same bench the seeds now move I_DAC(64) by -13.1..+24.8 % at -40 C and
-9.8..+14.9 % at 125 C (runs i_*, below). What is left is mainly Npb against Nlb and the
OTA's offset, both in moderate inversion, and larger when cold. The narrowest seed span is
-8.0 / +7.2 % (ss/-40 C), which still holds the +-4 % the tracking needs.

## dac bench (row dac_step)

`python -m pennant.dacbench` through signoff (bench dac). One DC sweep of the code for the
nominal circuit and for each of 10 fixed seeds gives VLB and I_DAC at all 128 codes: bias,
dac7 and, as VLB's load, the gates on VLB of the six vco_cells with the route of ip/top/pll.sp,
all on a supply that comes through 0.1 Ohm of grid. Every transistor of that deck gets
delvtrand from numpy's default_rng(seed), seeds 1..10, sigma 10 mV x sqrt(2/nfin). Then four
transients of the VCO deck of pennant.blocks (band nearest 4 GHz, VCTRL 0.35 V, the divider's
first cell, buffer and corrector as loads), one a level, with VLB held through 100 Ohm at four
levels that span every sweep's VLB, give f(VLB). Each starts the VCO's bias filters (vlbf and
the cells' NB filters, bypassed) and the N-path filters at that level's operating point, since
the 20 pF filters would lag a step within one run by tens of ns (doc/notes/vco.md). A cubic
through the four points gives f at every code's
VLB, and each code transition is printed as step_pct = 100 (f(k+1) - f(k)) / f(k). The VCO of
that transient is nominal. Each seed also prints its span (f at codes 0 and 127 against its own
code 64) and its gain error. The first band is chosen by process (3 at tt, 1 at ss, 5 at ff);
the transient is repeated in another band only if f at code 64 lies more than one band step
from 4 GHz.

The sweep moves the bits from one code to the next over its points between whole codes, so each
point starts from its neighbour. It takes 16 points a code below 0 C, 8 up to 60 C and 4 above
(failure 15), and ngspice runs it at pivrel 0.01. A sweep whose supply misbehaves (the source
off VDD by more than 1 uV, current taken into the source, or the supply current jumping more
than 50 uA between two points) is not trusted and runs again at pivrel 0.1, then 0.5, then with
rshunt (failure 16). The bench prints the sweep points a code, how many sweeps ran again
(sweeps_retried) and how many points ngspice solved through gmin stepping (the first point of
each sweep, an operating point from nothing, among them). Each transient lets the rings run for
6 ns, then measures its level over 2 ns; a level still settling runs once more with 12 ns
(unsettled_reruns).

Results (schematic, runs i_CORNER_TEMP of the bench in this worktree,
`signoff sim signoff/pennant.toml dac --corner C --at temp=T`, two at a time on a machine
shared with other simulations, load average about 10 on 8 cores):

| corner, temp | worst step % (seed, code) | nominal: largest (code) / mean % | least step % (seed, code) | nominal span % | narrowest seed span % | I_DAC(64), seeds' error % | band | gmin points | CPU s (sweeps / run) |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 | 0.1692 (seed10, 0) | 0.1642 (0) / 0.1371 | 0.1094 (seed2, 123) | -9.06 / +8.22 | -8.55 / +7.71 | 39.87 uA, -13.0..+24.2 | 3 | 17 | 22.0 / 57.8 |
| tt 125 | 0.1857 (seed10, 1) | 0.1801 (1) / 0.1469 | 0.1131 (seed2, 125) | -9.81 / +8.67 | -9.34 / +8.18 | 40.12 uA, -9.6..+14.4 | 3 | 18 | 8.2 / 39.7 |
| ss -40 | 0.1554 (seed10, 0) | 0.1520 (0) / 0.1282 | 0.1030 (seed2, 123) | -8.46 / +7.70 | -8.01 / +7.24 | 31.66 uA, -12.9..+23.4 | 1 | 18 | 20.4 / 49.9 |
| ss 125 | 0.1760 (seed10, 1) | 0.1704 (0) / 0.1380 | 0.1056 (seed2, 125) | -9.27 / +8.10 | -8.79 / +7.62 | 31.86 uA, -9.8..+13.7 | 1 | 16 | 7.3 / 32.5 |
| ff -40 | 0.1758 (seed10, 0) | 0.1731 (0) / 0.1456 | 0.1145 (seed2, 126) | -9.59 / +8.76 | -9.08 / +8.16 | 52.16 uA, -13.1..+24.8 | 5 | 14 | 20.9 / 64.6 |
| ff 125 | 0.1942 (seed10, 1) | 0.1879 (1) / 0.1534 | 0.1184 (seed2, 125) | -10.22 / +9.08 | -9.75 / +8.58 | 52.50 uA, -9.7..+14.9 | 5 | 19 | 8.5 / 47.2 |

No sweep of these runs ran again. Every step of every run is positive, and the worst lies at
0.194 % (ff/125 C), so row dac_step is met at every corner and both ends. The largest steps sit
at the lowest codes, as a linear law in current puts them. Away from the carries into each
16-code unit, the second difference of the steps (s(k-1) - 2 s(k) + s(k+1)) stays under 0.009 %
of f in every seed and run, against 0.07 % in run base_tt_-40 and 0.18..0.21 % in runs g_tt_-40
and h_ss_-40 (failures 15 and 16).

Against the runs before this bench's sweep was mended (run base_tt_-40 at tt/-40 C, the same
tree with quarter-code sweeps, and the scratch runs d2_* at the other points), the nominal
curves agree: largest and mean step 0.1642 / 0.1371 % against 0.1641 / 0.1372 % at tt/-40 C,
and the mean step within -0.1..+1.1 % of the d2_* runs' elsewhere (0.1469 against 0.1458 % at
tt/125 C). That is about what the slow drift the oscillator still shows in its windows allows
(f falls 0.03..0.06 % a ns at every level, tt/-40 C): each window now runs 1..3 ns after its
step (6..8 ns after the start for the first) where it ran 2..5 ns (8..11 ns).

The seeds' extremes moved more, because the old ones were the sweep's: 0.1818 % (seed5, code 12)
and 0.1000 % (seed1, code 93) at tt/-40 C and 0.1653 % (seed5, code 6) at ss/-40 C were pairs
of steps around one code off the curve, summing to two ordinary steps, at points solved through
gmin stepping. The mended sweep reads those steps 0.158, 0.122 and 0.150 %.

The fault `tests/faults/dac_segment.patch` writes unit 6's resistor 839k for 389k (two digits
swapped), so the unit carries about 46 % of its current and the step from code 95 to 96 turns
negative (about -7.6 LSB). On a copy of this tree with the patch applied, the bench at ss/125 C
(run fault_ss_125) missed row dac_step at -0.971 % of f, 11 values outside.

CPU: 32.5..64.6 s a run (runs i_*), against 155 s at tt/-40 C before (run base_tt_-40, 100
gmin points in some sweeps, one sweep stopped and ran again) and 102..252 s in the d2_* runs.
The sweeps take 7..9 s a run at 125 C and 20..22 s at -40 C, the transient the rest (about
36 s at tt and 44 s at ff, -40 C, where the step is 2.5 ps). ff/-40 C is over the 60 s of
the budget on this machine, and tt/-40 C under it by 2 s.

## wcomp (VCTRL CLK VC_HI VC_LO VDD VSS), 54 transistors

Two StrongARM latches (nmos_slvt 2-fin input pair, clocked tail, PMOS reset while CLK is low),
each followed by two inverters and a NOR set-reset latch that holds the decision through the
reset phase. The thresholds are taps of one 700 kOhm string from VDD (1 uA at 0.7 V):
VH +- 5 mV and VL +- 5 mV as fractions of VDD. Each comparator's reference is a
transmission-gate pick of its two taps steered by its own output, so the hysteresis is a
resistor ratio (10 kOhm of 700 kOhm, 10 mV at 0.7 V). 0.2 pF on each tap and 0.1 pF on each
picked reference hold them against the kick of the evaluation. VCTRL sees one 2-fin gate per
comparator.

Results, `signoff sim signoff/pennant.toml func_wcomp --corner C -j 1`
(trip = VCTRL when the output crosses VDD/2; ramp 0.5 mV a clock, so +-0.5 mV resolution;
thresholds are ratios of VDD, so VH = 0.43 x VDD/0.7):

| corner | VH design | VC_HI up / down (V) | hyst HI | VL design | VC_LO off (up) / on (down) (V) | hyst LO | power |
|---|---|---|---|---|---|---|---|
| tt | 0.430 (0.435 / 0.425) | 0.4352 / 0.4247 | 10.5 mV | 0.270 (0.275 / 0.265) | 0.2750 / 0.2645 | 10.6 mV | 2.43 uW |
| ss | 0.4085 (0.4132 / 0.4037) | 0.4135 / 0.4035 | 10.0 mV | 0.2565 (0.2613 / 0.2518) | 0.2613 / 0.2512 | 10.1 mV | 2.18 uW |
| ff | 0.4515 (0.4567 / 0.4462) | 0.4570 / 0.4460 | 11.0 mV | 0.2835 (0.2888 / 0.2783) | 0.2888 / 0.2777 | 11.1 mV | 2.87 uW |

The design column gives the string's taps in brackets; the string sets 10 mV x VDD/0.7 V of
hysteresis (9.5 mV at ss, 10.5 mV at ff). Power is the block's own supply averaged over the run
(string 0.7 uW of it at tt). func_ok = 1 at all three corners.

Kickback (charge through the 100 Ohm route into the pin in one half period; the two halves
cancel to within a few aC, so the net charge a period is about zero and the pulse charge is the
figure for the reference spur):

| corner | VCTRL (V) | evaluation half (fC) | reset half (fC) |
|---|---|---|---|
| tt | 0.248 / 0.439 / 0.485 | 0.058 / 0.113 / 0.131 | -0.056 / -0.110 / -0.125 |
| ss | 0.236 / 0.417 / 0.461 | 0.054 / 0.092 / 0.105 | -0.052 / -0.090 / -0.101 |
| ff | 0.261 / 0.461 / 0.509 | 0.065 / 0.147 / 0.174 | -0.063 / -0.144 / -0.167 |

On C2 = 3.2 pF, 0.17 fC is 0.05 mV, against the 0.6 mV ripple budget at fref.

## Design failures met, cause and fix

1. dac7 drew 131 uA at every odd code: resistors written `3.2M` are 3.2 milliohm in SPICE.
   Fix: kOhm values throughout.
2. dac7 carries came out 0.17..0.37 uA after trimming every unit to 4 uA: the copy Npb sits at
   a fixed drain (VREF) while Nlb's drain is VLB, which falls with code, so the DAC's slope rises
   about 4 % from code 0 to 127 and every carry absorbed the difference of 15 local steps.
   Fix: each unit trimmed to 16 local LSB steps; steps 0.239..0.259 uA at tt.
3. A one-code glitch of -0.04/+0.04 uA in a mismatch seed, as large as the effects measured:
   the DC sweep's default reltol (1e-3, 0.04 uA at 40 uA). Fix: reltol 1e-5 in the bench
   (1e-6 with tighter vntol put every point into gmin stepping, 5 minutes a sweep).
4. wcomp bench stopped with "time step too small": (a) the cross-coupled latches started from
   their metastable operating point (fix: .ic on the latch outputs); (b) the bench's load
   inverters had output nodes with no capacitance (fix: 1 fF on each); (c) some latch decisions
   still stopped it at a 20 ps maximum step, for a cause not found (fix: cshunt 1 fF on every
   node and a 5 ps maximum step in the bench; both are numerical aids in the bench only).
5. The evaluation kick pulled the picked reference 12 mV low for a few tens of ps (the picks are
   about 10 kOhm from the 0.2 pF taps). Fix: 0.1 pF on each picked node.
6. wcomp hysteresis 13..16 mV where the string sets 10..10.5 mV: the NAND set-reset latch loaded
   the StrongARM's two outputs differently depending on the state it held (a series NMOS whose
   source is grounded or floating), a state-dependent offset of 3..6 mV; equal NAND sizes made
   it worse (16.3 mV at ff). Fix: two inverters between the StrongARM and a NOR set-reset
   latch: 11.0/11.1 mV at ff, 10.5/10.6 mV at tt.
7. The wcomp bench's first cut compared the trip centres with 0.43/0.27 V absolute and ramped
   through fixed windows; at ss and ff the thresholds (ratios of VDD) moved out of them. Fix:
   checks and ramp scale with VDD/0.7 V.
8. Both benches first printed func_ok = 1 when a measure or a sweep had failed (an ngspice `if`
   on a missing vector is false). Fix: sentinels before each measure and a point count after
   each sweep, so a missing result fails.
9. At -40 C a DC operating point at reltol 1e-5 did not converge at any code with the
   thermometer off (tt, bias and dac7): the midpoints of the series switch pairs (m3, m5, m6,
   m7a, m7b) are then held only by two off devices, a few fA at -40 C. Fix: a 1 GOhm bleed from
   each midpoint to VSS (0.3 nA into y at most, under 0.3 % of an LSB). The pending row pll_op
   (a node held only through off devices) may share this cause.
10. The dac bench, written but never run, failed in turn: (a) the sweep above; (b) the six
   whole vco_cells as VLB's DC load cost 11 s a sweep, so only their gates on VLB are kept (the
   gate current does not move VLB); (c) at reltol 1e-4, code 100 landed 0.6 uA off the curve
   at tt/125 C (a step of +0.96 uA, then -0.26 uA); (d) whole-code steps of the bits sent 30..40
   points a sweep into gmin stepping, and some sweeps stopped (ss/-40 C, code 60). Fixes:
   reltol 1e-5, and the bits ramp from one code to the next over the sweep's quarter-code
   points, so every point starts from its neighbour; (e) some seeds' sweeps still stopped on a
   singular matrix at an inner device node (bias, VLB loads). rshunt of 1 nS on every node runs
   them, but on every sweep it moved VLB by 0.3 mV at one code (ss/-40 C, seed 3, a false step
   of 0.19 then 0.07 %); 1 pS and 0.1 nS did not run them. Fix: a sweep that stops is run once
   more with rshunt 1 nS, and the bench prints how many were (sweeps_retried).
11. Steps over 0.3 % of f at 125 C (0.372 % nominal at tt with the first cut): a DAC linear in
   current moves f about 2x more per code at code 0 than at 127. Three attempts, each run in
   the dac bench of the second cut: (a) 8 segments with m(s) = 1 + 0.16 s: largest
   step 0.309 % at tt/125 C, but the span at ss/-40 C fell to -9.40 %; (b) a law fitted to both
   temperature ends with rvt switches: 0.3235 % at tt/125 C and -10.39 % at ss/-40 C; (c) 16
   segments of 8 codes with I_DAC(0) lowered for the span: -10.52 % at ss/-40 C, and
   0.329 / 0.302 / 0.342 % nominal at tt / ss / ff, 125 C. Cause: the span
   needed at ss/-40 C and the step allowed at 125 C fix the same ratio I_DAC(64)/I_DAC(0) from
   both sides and didn't meet. Fourth attempt, with the devices on junctions: VREF from a
   resistor ratio of VDD, so I_DAC is flat in temperature, the VCO's CTAT part of NB cut to
   6.7 uA at -40 C (RCB 23k) with NBP 4:8, and a linear law of 1.53x. The drift at fixed codes
   fell under 1 %, the span needed fell with it, and the worst step is 0.194 % (ff/125 C, runs
   d2_*): met at every corner and both ends.
12. With lvt switches, steps of the segmented law at 125 C rose by up to 10 % at the codes where
   several bits switch at once (3 -> 4, 7 -> 8), and the carry into segment 1 fell by 8 %
   (run e3_a_tt_125): a 1-fin lvt leaks about 3 nA at 125 C with VREF across it (0.15 nA at
   25 C, when the trim is made), against weights of 7..15 nA for the smallest branches, and
   the three parallel 2-fin switches of unit 1 leak 18 nA. Fix: rvt switches (0.43 nA a fin at
   125 C, scratch operating point); the pattern was gone in run e3_b_tt_125.
13. With a series pair of switches of its own on every growth branch, each DC sweep of the code
   took 15..20 s with about 100 points in gmin stepping (ss/-40 C, run e3_b_ss_-40, 293 CPU s).
   Fix: each growth resistor shares its bit's switch, which leaves no stack midpoint (sweeps
   about 2 s at 125 C, runs e3_c1_tt_125 and e3_d_tt_125, 110 and 100 CPU s). At -40 C the sweeps still take 10..14 s
   with about 100 points in gmin stepping. Scratch sweeps at ff/-40 C show it comes from the
   rvt switches of D0 and D1 (lvt there: 15 such points, 2.2 s), but lvt (l=40n) on D0 alone stopped
   the nominal sweep at ss/-40 C and brought nothing at tt/-40 C, and lvt brings back the
   leakage of failure 12, so it stayed open. The cause was the sweep, not the switches
   (failure 15).
14. The first rework's I_DAC sat 2 % under the first cut's in the dac bench (49.1 against
   49.3 uA at code 64, tt/125 C): it had been trimmed to 39.69 uA at code 64 in the bench's deck
   with the bias block, where the first cut gives 40.52 uA (39.69 is func_dac's figure, with an
   ideal 10 uA reference). Fix: trim to 40.52 uA in that deck; I_DAC(64) is now 33.39 / 49.11 uA
   at tt, -40 / 125 C against 33.39 / 49.24 for the first cut.
15. At -40 C about one point a code of every DC sweep of the dac bench went through gmin
   stepping (100 in a sweep at tt, seed 1, 13 s a sweep; the bench took 155 CPU s, run
   base_tt_-40), and some points solved that way landed off the curve. Cause: a bit whose switch
   turns on within one sweep point. Holding D0 and D1 at 0 left 4 such points, the first point's
   among them (1.1 s), so it is their 1-fin rvt switches, behind 6.2 and 3.1 MOhm. A lone D0
   branch (6.23 MOhm and Nb0 from a 0.38 V source) shows it at -40 C: a sweep of its gate needs
   gmin stepping at 0.175 V steps and not at 0.07 V, nor without the drain junction, and its
   operating point with the switch on needs it at -40 C and not at 27 C. Newton's first step
   from the off state takes the drain far below VSS, where the drain junction conducts, and it
   does not come back; raising itl2 to 200 changed nothing. Fix, in the bench: a finer ramp where the turn-on is
   sharper. At -40 C there were still 68 such points a sweep at 8 points a code and none at 16
   (1.8 s a sweep), at 25 C 19 at 4 and none at 8, at 60 and 125 C none at 4 (tt, seed 1, scratch
   sweeps, the first point's operating point aside). The sweep takes 16 points a code below 0 C, 8 up to 60 C and 4 above. One point a
   sweep still needs it in some sweeps, where D5 rises as D0..D4 fall (code 31.6).
16. With the finer sweep single codes still landed off the curve: VLB of seed 7 at codes 2, 17,
   20 and 28 sat 110 uV above its neighbours' line at tt/-40 C (steps of 0.22 and 0.09 %, run
   g_tt_-40), and seed 9 at ss/-40 C did the same (run h_ss_-40). Cause: ngspice's Newton
   solves for the node voltages themselves, so the error of the linear solve stays in the
   solution, and the pivots ngspice kept were weak. Straight from an ideal source VDD itself
   came out 49 uV low for a whole sweep started at code 36 (default pivrel); through 0.1 Ohm
   the grid node came out 60..120 uV off at single points, once above the source, and VLB
   followed through VREF. Which pivrel does it changes from sweep to sweep (tt/-40 C seed 7 at
   the default 1e-3, ss/-40 C seed 9 at 0.1), while 0.01, 0.1 and 0.3 gave the same VLB within
   2 nV where they all solved well (tt/-40 C, seed 7, through 0.1 Ohm). An ideal supply also stopped one sweep on a singular
   matrix at the source's branch (ff/-40 C, seed 3, code 31.6, pivrel 0.1). Fix: the supply
   through 0.1 Ohm, pivrel 0.01, and a check on the supply of every sweep. Through 0.1 Ohm a
   bad solve moves the supply current by 0.6 mA or more, where two good points of seed 9's sweep
   at ss/-40 C differ by 13 uA at most, so a sweep whose current jumps by over 50 uA, or flows into the source, or whose
   source is off VDD, runs again at pivrel 0.1, then 0.5, then with rshunt. In the six runs
   i_* none had to.

## Unmet, not run, open

- Row dac_step is met at every corner and both ends (0.155..0.194 % worst over nominal and ten
  seeds, runs i_*); CI's run of record is in the README.
- The dac bench takes 64.6 CPU s at ff/-40 C (run i_ff_-40, on a shared machine), over the 60 s
  of its budget; the other five points take 32.5..57.8 s. The oscillator's transient is most of
  it at -40 C. dac_cpu stays on the pending list until CI's own run shows every point under 60 s.
- The supply check of the sweep sees a bad solve at VDD's nodes only. A bad solve elsewhere
  would show as a pair of steps off the curve, as in failure 16, and is not checked.
- The supply reaches I_DAC directly: f moves 0.84 % for 1 % of VDD at tt (band 3, VCTRL 0.35 V,
  code 64; scratch runs of one VCO point at 0.693, 0.700 and 0.707 V), of which about 0.44 %
  comes through VREF (the DAC's own elasticity). Cref's 3 MHz pole filters supply ripple above
  it; below it the loop has to take it out. Neither the spur nor the noise bench models a supply
  path yet.
- The whole-VCO span of the vco bench (`--at dac_range=1`) was run at ss/-40 C only, where the
  second cut was shortest: codes 0 and 127 move f by -8.25 / +7.43 % from code 64 (band 1,
  3.814 GHz at VCTRL 0.35 V; run build/vco/m1_ss_-40_dac, schematic), against the +-4 % the
  tracking needs.
- func_dac was run at tt only (func_ok = 1, run j_func_tt).
- The trim and every figure here are from the schematic. Nothing was extracted.
- The code-step transient (glitch, settling) was not run on this law.
- wcomp offset under mismatch was not simulated. Estimate: sigma about 14 mV input offset for
  the 2-fin pairs; it moves both trip points of a comparator alike (hysteresis kept), so VH
  and VL each move by that.
- wcomp kickback was measured at three VCTRL levels and one period each, not over the ramp.
- Wire loads doubled (`--at wire_scale=2`) not run.

## How the window comparators work (ip/wcomp.sp)
VC_HI high while VCTRL > VH = 0.43 V, VC_LO high while VCTRL < VL = 0.27 V, each with about
10 mV hysteresis, updated once a CLK period (CLK = the 250 MHz reference).

Thresholds: one resistor string from VDD (1 uA at 0.7 V) with four taps, fractions of VDD:
  th1 = 0.6214 (VH + 5 mV), th2 = 0.6071 (VH - 5 mV), tl1 = 0.3929 (VL + 5 mV),
  tl2 = 0.3786 (VL - 5 mV). Each comparator's reference is a transmission-gate pick of its
  two taps, steered by its own latched output: the hysteresis is a resistor ratio (10k of
  700k: 10 mV at 0.7 V), not a device imbalance.
Comparator: StrongARM latch (NMOS slvt input pair, clocked tail, reset to VDD while CLK is
  low), two inverters, then a NOR set-reset latch that holds the decision through the reset.
  HI compares VCTRL (+) against refh (-); LO compares refl (+) against VCTRL (-).
Kickback: VCTRL sees only the gate of one 2-fin input device per comparator; its drain node
  swings once a period and returns at reset, so the net charge per period is near zero.
Transistors: 54.
