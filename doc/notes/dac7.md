# dac7 and wcomp: load-bias DAC and window comparators

Files: `ip/dac7.sp`, `ip/wcomp.sp`, `benches/func/dac.sp` (bench func_dac),
`benches/func/wcomp.sp` (bench func_wcomp), `pennant/dacbench.py` (bench dac, row dac_step)
with `tests/test_dacbench.py` and the planted fault `tests/faults/dac_segment.patch`. All
figures here are schematic, from those benches through `signoff sim`, at the corners named.
Nothing here is extracted.

## dac7 (D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS), 48 transistors

dac7 draws I_DAC from the load-bias diode Nlb (pmos_lvt nfin=8 l=40n, source VDD, gate = drain =
VLB) that the VCO's loads mirror. Its law is nearly uniform in % of I_DAC: 24.4 uA at code 0,
40.5 uA at code 64 and 65.1 uA at code 127 in the dac bench's deck at tt, 25 C, each code about
0.8 % above the one before (about 0.3 % of f at 125 C and 0.2 % at -40 C, dac bench below).

How it works: the weights are conductances. A resistor network from node y to VSS is held at
y = VREF by a loop: a 5-transistor OTA drives the sink Ns, which pulls I_DAC through Nlb; a
half-size copy Npb (4 fins) feeds y. VREF = 40 uA (a 4x copy of NBIAS at the diode's current
density) x Rref (10 kOhm), so I_DAC = 2 x 40 uA x Rref x G(code): a ratio of resistors times the
reference current, free of rscale, with the bias's temperature law (which the VCO's drift
compensation counts on, doc/notes/vco.md). Transistor mismatch enters only as a gain error
(NBIAS copy, PMOS copy, OTA offset, Nlb:Npb); the steps are set by resistor ratios and the
switches' resistance.

The network has 16 segments of 8 codes (s = code >> 3). Within segment s every code adds
L m(s), where L is the weight of D0 (0.097 uA of I(y)) and m(s) = 1 + 0.0845 D3 + 0.1567 D4 +
0.3245 D5 + 0.7198 D6 grows from 1 to 2.28. We get m(s) with resistors only:

| branch | switch | weight |
|---|---|---|
| R0 | Ns0, always on | 125.2 L (code 0) |
| Rb0..Rb2 | D0..D2 | L, 2 L, 4 L |
| Rg03..Rg26 (twelve) | D3..D6, in series with the switch of D0..D2 | 2^i L a_j |
| Rb3, Rg34..Rg36 | D3, and D4..D6 in series with it | 8 L m(s) of the even segment below, plus the carry |
| Ru1..Ru7 | thermometer of D6..D4 | the 16 codes below each unit, 1.6 uA (Ru1) to 3.0 uA (Ru7) of I(y) |

Each growth resistor has its own switch gated by its segment bit and shares the switch of its
binary bit, so bit i of segment s weighs 2^i L m(s) with no decoding logic. The carries follow
the law's own rule: the step into segment s is L (m(s-1) + 0.8467 (m(s) - m(s-1))), between the
steps on either side. The thermometer decode of the units is the first cut's series/parallel
NMOS networks gated straight by D6..D4, with a 1 GOhm bleed on each stack midpoint (failure 9).
Every switch of the network is rvt (failure 12). The law is coded as `model.dac_law_ua`, which
the model uses for a DAC gain error.

Why not linear: with the first cut's linear law (24 + 0.25 x code uA) the step in % of f fell
about 2x from code 0 to 127, and the VCO moves 1.46..1.55x more per LSB at 125 C than at -40 C,
so the low codes missed 0.3 % at 125 C (0.372 % nominal at tt, run e3_base_tt_125) while
-40 C already used the whole span.

Trim (tt, 25 C, nominal, scratch sweeps of the dac bench's own deck with each trial's
resistors written into a copy of dac7): the branch weights were fitted to the sweep by least
squares over all 128 codes, every resistor was scaled by target over fitted weight, and then
each unit and the four D3 branches were set so that every carry equals its target step times
the measured steps either side. I_DAC at code 64 was held at 40.52 uA, what the first cut gave in that deck with the bias
block (func_dac's ideal 10 uA reference gives about 2 % less, see below), so f at code 64 and its
temperature law stay: 33.39 / 49.11 uA at tt, -40 / 125 C against 33.39 / 49.24 with the first
cut. The trim left every step within 0.988..1.025 of its target; the largest errors are a slow
bow of the copy Npb against Nlb (failure 2), +2 % in the first segments.

To move the law: R0 alone sets code 0; all of Rb, Rg and Ru divided by k multiply the slope by k;
Rref scales everything.

Results of func_dac at tt with this law (`signoff sim signoff/pennant.toml func_dac --corner tt`,
run build/dac/f4_func_tt, its ideal 10 uA reference in place of the bias block): I_DAC 23.90 /
39.68 / 63.70 uA at codes 0 / 64 / 127, VLB 0.335 / 0.291 / 0.239 V, steps 0.195..0.440 uA,
each 0.90..1.07 of the mean step in % of I_DAC (the law's own 0.89..1.07), power at code 64
101.1 uW, gain error over its ten seeds -19.4..+22.5 %, every seed's steps 0.89..1.08 of the
mean, func_ok = 1. The deck judges each step in % of I_DAC against the mean step of a law
uniform in % (bound 0..1.36, as before), takes the bits through the dac bench's ramp between
codes in quarter-code steps, and draws every one of dac7's 48 devices in its seeds. Its first
run on this law (e3_func_tt) printed func_ok = 0: the deck still held the linear law's bound
in uA (1.40 mean uA steps), the old device list, and whole-code sweeps, one of which stopped at
code 55. Not run at ss or ff. The first cut's func_dac tables (tt, ss, ff, step 0.239..0.259
uA) and its scratch transient (code 63 -> 64 settled to 1 % in 28 ns, 0 -> 127 in 17 ns, 127 ->
0 in 35 ns, tt) are superseded and were not repeated on this law.

## Reference copies and the gain spread

Review item dac_gain_mismatch: the first cut's full scale moved -18..+44 % over 10 seeds. We
measured each device's share with a scratch operating point of bias and dac7 at code 64 (tt,
-40 C, reltol 1e-4), one device at a time shifted by its own sigma (10 mV x sqrt(2/nfin)):

| device | first cut: fins, % of I_DAC a sigma | this cut: fins, % a sigma |
|---|---|---|
| Nm1 (NBIAS copy) | 2, +15.8 | 8, +7.8 |
| Np2 (PMOS copy into Rref) | 2, +13.7 | 8, +6.7 |
| Np1 (PMOS diode) | 2, -12.2 | 8, -6.2 |
| Npb (copy into y) | 4, -9.1 | 4, -9.1 |
| Nlb (load-bias diode, interface) | 8, +6.5 | 8, +6.5 |
| Nin1, Nin2 (OTA pair) | 4, +-2.4 | 4, +-2.4 |
| Npl1, Npl2 (OTA load) | 2, +-2.1 | 2, +-2.1 |
| dac7 alone, root sum of squares | 27.0 % | 17.0 % (14.4 -> 9.8 % at 125 C) |
| bias block: Nn1, Np4, Np3, Nn2 | 2/2/2/8: -35.1, +28.3, -27.5, +10.6 | unchanged |

The copies now run at the NBIAS diode's own current density (5 uA a fin, 4x the fins and the
current), so the nominal I_DAC and its temperature law stay: 33.391 uA at code 64 at -40 C and
49.239 uA at 125 C in the same scratch operating point, before and after. It costs 60 uA more
from the supply (about 42 uW). Npb and Nlb now dominate the DAC's own share; Nlb is the
interface that the VCO's NBP mirrors, so it was left. A 16-fin OTA pair with 8-fin loads was
tried as well: it took the sigma only to 16.6 % and raised I_DAC at code 64 by 0.3 % at -40 C
and 3.2 % at 125 C (a systematic offset that grows when hot), which would move the VCO's drift
trim, so it was taken out again. The tables of the dac bench below were run without it.

The bias block's constant-gm core was the largest term: about 53 % of I_DAC a sigma at -40 C
from its 2-fin Nn1, Np3 and Np4, when the dac bench's seeds moved I_DAC at code 64 by
-50..+101 % at tt/-40 C. With the core 4x wider in ip/bias.sp, the same seeds move it by
-35..+62 % at tt/-40 C and -21..+20 % at tt/125 C (runs e3_d_tt_-40, e3_d_tt_125, this dac7).
That spread, not the DAC's copies, still sets the low end of the span and the largest steps at
-40 C (dac bench below).

## dac bench (row dac_step)

`python -m pennant.dacbench` through signoff (bench dac). One DC sweep of the code for the
nominal circuit and for each of 10 fixed seeds gives VLB and I_DAC at all 128 codes: bias,
dac7 and, as VLB's load, the gates on VLB of the six vco_cells with the route of ip/top/pll.sp.
Every transistor of that deck gets delvtrand from numpy's default_rng(seed), seeds 1..10,
sigma 10 mV x sqrt(2/nfin). Then one transient of the VCO deck of pennant.blocks (band nearest
4 GHz, VCTRL 0.35 V, divider, detector input, buffer and corrector as loads, TMAX 5 ps) with
VLB driven through 100 Ohm to four levels that span every sweep's VLB gives f(VLB); a
cubic through the four points gives f at every code's VLB, and each code transition is
printed as step_pct = 100 (f(k+1) - f(k)) / f(k). The VCO of that transient is nominal. Each
seed also prints its span (f at codes 0 and 127 against its own code 64) and its gain error.
The first band is chosen by process (3 at tt, 0 at ss, 5 at ff); the transient is repeated in
another band only if f at code 64 lies more than one band step from 4 GHz.

Results of this cut (schematic, runs build/dac/e3_d_CORNER_TEMP, `signoff sim
signoff/pennant.toml dac --corner C --at temp=T -j 1`, with the bias core and the VCO cell as
they stand in the tree):

| corner, temp | worst step % | nominal: largest (code) / mean / code 0..1 / 126..127 % | worst seed (seed, code) | least step % | nominal span % | narrowest seed span % | I_DAC(64), seeds' error % | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt -40 | 0.2629 (met) | 0.2246 (71) / 0.2049 / 0.1745 / 0.2100 | 0.2629 (6, 71..72) | 0.1451 | -11.59 / +14.65 | -10.17 / +12.99 | 33.39 uA, -35..+62 | 215.2 |
| tt 125 | 0.3461 (missed) | 0.3288 (64) / 0.3016 / 0.3073 / 0.2510 | 0.3461 (1, 64..65) | 0.2068 | -17.93 / +20.31 | -17.17 / +18.89 | 49.11 uA, -21..+20 | 100.3 |
| ss -40 | 0.2402 (met) | 0.2008 (71) / 0.1845 / 0.1587 / 0.1894 | 0.2402 (8, 63..64) | 0.1345 | -10.52 / +13.08 | -9.34 / +11.64 | 26.38 uA, -35..+57 | 155.1 |
| ss 125 | 0.3172 (missed) | 0.3018 (64) / 0.2773 / 0.2865 / 0.2277 | 0.3172 (1, 64..65) | 0.1816 | -16.69 / +18.42 | -15.83 / +17.01 | 36.11 uA, -20..+19 | 84.4 |
| ff -40 | 0.2831 (met) | 0.2396 (87) / 0.2188 / 0.1849 / 0.2263 | 0.2831 (6, 71..72) | 0.1529 | -12.28 / +15.78 | -10.74 / +13.95 | 43.95 uA, -35..+64 | 281.4 |
| ff 125 | 0.3615 (missed) | 0.3422 (64) / 0.3112 / 0.2970 / 0.2695 | 0.3615 (1, 64..65) | 0.2287 | -18.09 / +21.55 | -17.76 / +20.27 | 68.07 uA, -21..+20 | 165.8 |

Every step of every run is positive. One sweep was run again with rshunt (ss -40 C, seed 8); no
other sweep was retried.

At 125 C the nominal DAC still misses, by 0.6 % (ss) to 14 % (ff). The cause is a conflict between the two ends
of the temperature range, not the shape of the law. With I_DAC(64) fixed (the band plan) the
low half of the range must span about -10.5 % of f at ss/-40 C, where the VCO moves only about
0.2 x the relative change of I_DAC at the low codes (the CTAT part of NB is largest there), so
I_DAC(0) can't rise above about 24.4 uA (tt, 25 C units). At 125 C the same ratio 40.5/24.4,
spread over 64 codes, is already about 0.31 % a code on the mean at tt (f moves 0.36..0.41 x
the relative change of I_DAC there), so no law with these end points meets 0.3 % nominal at 125 C.
Measured from the runs above and e3_base_*, e3_a_*, e3_b_*, the elasticity d(ln f)/d(ln I_DAC)
is a function of I_DAC alone at each corner and temperature (0.36..0.39 at tt/125 C, 0.38..0.41
at ff/125 C, 0.21 rising to 0.28 at ss/-40 C), to within 0.0006 rms, whatever the law. The
high half of the range has room to spare (+13.1 % at ss/-40 C against +10.5 %), but it only
sets the steps above code 64.

Seeds add about 5 % at 125 C, at the same codes, so the worst seed lies 0.015..0.019 % above
the nominal maximum. At -40 C the worst seeds are those with a high bias current (seed 6 at tt
and ff, I_DAC(64) +45 %, seed 8 at ss, +57 %).

Figures of the earlier laws of this rework, same bench (schematic):

| law | runs | tt/125 C nominal / worst % | ff/125 C nominal / worst % | ss/-40 C span % | CPU s |
|---|---|---|---|---|---|
| first cut, linear | e3_base_tt_125, e3_base_ss_-40 | 0.3717 / 0.3925 | not run | -10.48 / +9.07 | 108.5, 126.2 |
| 8 segments, m = 1 + 0.16 s, lvt switches | e3_a_tt_125, e3_a_ss_-40 | 0.3093 / 0.3306 | not run | -9.40 / +11.68 | 127.7, 213.9 |
| 8 segments, fitted m, rvt switches, stacked pairs | e3_b_tt_125, e3_b_ss_-40, e3_b_ff_125 | 0.3235 / 0.3370 | 0.3286 / 0.3459 | -10.39 / +10.98 | 198.1, 293.4, 261.2 |
| 16 segments (this law's form, its span not met) | e3_c1_tt_125 | 0.3188 / 0.3332 | not run | not run | 110.1 |

The first rework (the first direction worked out for it: 8 segments, m(s) = 1 + 0.16 s,
offset 140.2 L, I_DAC(64) 39.69 uA in the bench's deck) cut the largest step at tt/125 C from
0.372 to 0.309 %, but its span at ss/-40 C fell to -9.40 % and its I_DAC sat 2 % under the
first cut's in that deck (failure 14).

The fault `tests/faults/dac_segment.patch` writes unit 6's resistor 193.8k for 139.8k (two
digits swapped), so the unit carries about 72 % of its current and the step from code 95 to 96
turns negative. With the patch applied to a copy of the tree (never the work tree), the bench at
tt/-40 C (met without it) printed -0.706 % at code 95 to 96 on the nominal DAC and -0.630 ..
-0.811 % on the seeds (worst seed 6), 11 values outside 0..0.3 %, so dac_step missed there
(copy's run folder build/dac/e3_fault_tt_-40, 219.2 CPU s). Signoff's own faults check was not
run.

CPU: the transient takes about 60..130 s. The sweeps take 2 s each at 125 C but 10..14 s each at -40 C,
where about 100 points of every sweep go through gmin stepping (failure 13), so the runs at -40
C take 155..281 CPU s against 100..166 s at 125 C.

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
   the dac bench (table of earlier laws above): (a) 8 segments with m(s) = 1 + 0.16 s: largest
   step 0.309 % at tt/125 C, but the span at ss/-40 C fell to -9.40 %; (b) a law fitted to both
   temperature ends with rvt switches: 0.3235 % at tt/125 C and -10.39 % at ss/-40 C; (c) 16
   segments of 8 codes with I_DAC(0) lowered for the span (this cut): -10.52 % at ss/-40 C, and
   0.329 / 0.302 / 0.342 % nominal at tt / ss / ff, 125 C. Cause of what is left: the span
   needed at ss/-40 C and the step allowed at 125 C fix the same ratio I_DAC(64)/I_DAC(0) from
   both sides and don't meet (dac bench above). Open: it needs I_DAC larger against the VCO's
   CTAT part of NB (about 1.35x, with the VCO retuned to keep f at code 64), or a DAC current
   with less temperature slope and a drift trim made with it.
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
   leakage of failure 12, so it stays open.
14. The first rework's I_DAC sat 2 % under the first cut's in the dac bench (49.1 against
   49.3 uA at code 64, tt/125 C): it had been trimmed to 39.69 uA at code 64 in the bench's deck
   with the bias block, where the first cut gives 40.52 uA (39.69 is func_dac's figure, with an
   ideal 10 uA reference). Fix: trim to 40.52 uA in that deck; I_DAC(64) is now 33.39 / 49.11 uA
   at tt, -40 / 125 C against 33.39 / 49.24 for the first cut.

## Unmet, not run, open

- Row dac_step is met at -40 C at every corner (0.263 tt, 0.240 ss, 0.283 % ff, worst seed) and
  missed at 125 C (0.346 tt, 0.317 ss, 0.362 % ff, worst seed; 0.329, 0.302, 0.342 % nominal),
  runs e3_d_*. See failure 11.
- The span at ss/-40 C is -10.52 / +13.08 % in the dac bench (nominal); the whole-VCO figure of
  the vco bench (`--at dac_range=1`) was not rerun with this law. The narrowest seed spans are
  -9.34 / +11.64 % at ss/-40 C and -10.17 / +12.99 % at tt/-40 C (the bias's spread).
- func_dac was run at tt only (func_ok = 1, run f4_func_tt).
- CPU of the dac bench at -40 C is 155..281 s (failure 13), over the 110..175 s aimed at.
- The trim and every figure here are from the schematic. Nothing was extracted.
- The code-step transient (glitch, settling) was not run on this law.
- wcomp offset under mismatch was not simulated. Estimate: sigma about 14 mV input offset for
  the 2-fin pairs; it moves both trip points of a comparator alike (hysteresis kept), so VH
  and VL each move by that.
- wcomp kickback was measured at three VCTRL levels and one period each, not over the ramp.
- Wire loads doubled (`--at wire_scale=2`) not run.
- The pending rows for this block are proposed to the project (signoff/pending is not a file of
  this block).
