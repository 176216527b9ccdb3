# dac7 and wcomp: load-bias DAC and window comparators

Files: `ip/dac7.sp`, `ip/wcomp.sp`, `benches/func/dac.sp` (bench func_dac),
`benches/func/wcomp.sp` (bench func_wcomp), `pennant/dacbench.py` (bench dac, row dac_step)
with `tests/test_dacbench.py` and the planted fault `tests/faults/dac_segment.patch`. All
figures here are schematic, from those benches through `signoff sim`, at the corners named.
Nothing here is extracted.

## dac7 (D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS), 33 transistors

I_DAC = 24 uA + 0.25 uA x code is drawn from the load-bias diode Nlb (pmos_lvt nfin=8 l=40n,
source VDD, gate = drain = VLB) that the VCO's loads mirror.

How it works: the weights are conductances. A resistor network from node y to VSS (offset R0,
seven thermometer units of 16 LSB, four binary LSBs) is held at y = VREF by a loop: a 5-transistor
OTA drives the sink Ns, which pulls I_DAC through Nlb; a half-size copy Npb (4 fins) feeds y.
VREF = 40 uA (a 4x copy of NBIAS at the diode's current density) x Rref (10 kOhm), so
I_DAC = 2 x 40 uA x Rref x G(code): a ratio of resistors times the reference current, free of
rscale, with the bias's temperature law (which the VCO's drift compensation counts on,
doc/notes/vco.md). Transistor mismatch enters only as a
gain error (NBIAS copy, PMOS copy, OTA offset, Nlb:Npb); the steps are set by resistor ratios
and the switches' resistance (about 1.3 % of each branch, sized in proportion). The
thermometer decode is no logic at all: each unit's switch is a series/parallel NMOS network
gated straight by D6..D4 (17 transistors for the seven units). Each midpoint of a series pair
has a 1 GOhm bleed to VSS (failure 9).

Trim (for the VCO's sensitivity, later):
- full scale and offset together: Rref (I_DAC is proportional to Rref);
- offset alone: R0 (I_OFF = 2 VREF / R0, 24 uA at 31.58 kOhm);
- slope alone: divide Rb0..Rb3 and Ru1..Ru7 together by k to multiply 0.25 uA/code by k.
The unit values (200.0..203.7 kOhm) and R0 were trimmed at tt by simulation so that each
thermometer carry equals the local LSB step (see failure 2).

Results of the first cut (2-fin reference copies, 10 uA into 40 kOhm), `signoff sim
signoff/pennant.toml func_dac --corner C -j 1`, not rerun since (see below for the present cut):

| corner | I_DAC code 0 | 63 | 64 | 127 | step min..max (uA) | step / mean step | VLB at 0 / 64 / 127 (V) | power at 64 |
|---|---|---|---|---|---|---|---|---|
| tt | 24.00 uA | 39.45 | 39.69 | 55.70 | 0.239..0.259 | 0.958..1.038 | 0.335 / 0.291 / 0.255 | 60.8 uW |
| ss | 22.46 uA | 37.57 | 37.82 | 53.89 | 0.228..0.263 | 0.921..1.064 | 0.310 / 0.247 / 0.194 | 54.3 uW |
| ff | 24.80 uA | 40.37 | 40.62 | 56.36 | 0.222..0.265 | 0.892..1.066 | 0.368 / 0.336 / 0.311 | 65.5 uW |

Power is the DAC's own supply (I_DAC itself, 28 uW of it at tt, plus 20 uA into y and 30 uA of
reference and OTA). Every step is positive at every corner (func_ok = 1).

Mismatch (same bench, 10 seeds a corner): every transistor of dac7 and the bench's NBIAS diode
gets delvtrand from sgauss (seeded by signoff's .option seed), sigma 10 mV x sqrt(2/nfin).

| corner | worst step / mean step, min..max | gain error at code 64 |
|---|---|---|
| tt | 0.924 .. 1.072 | -12.5 .. +31.6 % |
| ss | 0.870 .. 1.134 | -10.8 .. +19.2 % |
| ff | 0.860 .. 1.122 | -17.8 .. +44.4 % |

The steps are judged against the seed's own mean step: a gain error scales I_DAC and its step
alike, so to first order the VCO's step in % of f does not move with it. The bound used is
1.36 mean steps (the specification's 0.3 % over the nominal 0.22 %); the worst seed (1.134 at
ss) is inside it, and no step comes near zero (0.860 at ff).

Scratch transient at tt (a copy of the bench's run.sp in a scratch folder, not a bench, not repeated
at ss/ff): code 63 -> 64 settles to 1 % in 28 ns with a +0.7 uA carry glitch; 0 -> 127
overshoots to 60.5 uA and settles in 17 ns; 127 -> 0 in 35 ns.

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

The bias block's constant-gm core is far the largest term: about 53 % of I_DAC a sigma at
-40 C from its 2-fin Nn1, Np3 and Np4 (73 mV across Rs). In the dac bench, whose draw covers
the bias too, I_DAC at code 64 moves -50..+101 % at tt/-40 C and -25..+28 % at tt/125 C over the
10 seeds. That spread, not the DAC's copies, sets the low end of the span (below) and the
largest steps at -40 C. The fix belongs in ip/bias.sp (larger core devices at the same current
density) and is not made here.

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

Results (runs build/dac/g_CORNER_TEMP, `signoff sim signoff/pennant.toml dac --corner C --at
temp=T -j 1`, this cut, five VLB levels; none of these runs retried a sweep):

| corner, temp | worst step % | nominal: code 0..1 / mean / 126..127, % | worst over seeds (seed, code) | least step % | nominal span % | narrowest seed span % | I_DAC at 64, seeds' error % | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt -40 | 0.2994 (met) | 0.219 / 0.174 / 0.139 | 0.2994 (6, 0..1) | 0.116 | -11.63 / +10.17 | -8.65 / +8.15 | 33.39 uA, -50..+101 | 216 |
| tt 125 | 0.396 (missed) | 0.373 / 0.264 / 0.177 | 0.396 (8, 3..4) | 0.151 | -18.12 / +14.46 | -17.24 / +13.34 | 49.24 uA, -25..+28 | 209 |
| ss -40 | 0.268 (met) | 0.200 / 0.157 / 0.125 | 0.268 (6, 0..1) | 0.105 | -10.63 / +9.13 | -8.12 / +7.42 | 26.40 uA, -50..+92 | 244 |
| ss 125 | 0.379 (missed) | 0.352 / 0.244 / 0.163 | 0.379 (6, 1..2) | 0.137 | -16.93 / +13.19 | -15.98 / +12.16 | 36.21 uA, -24..+28 | 223 |
| ff -40 | 0.317 (missed) | 0.231 / 0.185 / 0.149 | 0.317 (6, 0..1) | 0.123 | -12.27 / +10.91 | -9.11 / +8.66 | 43.94 uA, -50..+105 | 283 |
| ff 125 | 0.408 (missed) | 0.359 / 0.270 / 0.187 | 0.408 (1, 15..16) | 0.165 | -18.22 / +15.17 | -17.91 / +14.19 | 68.24 uA, -26..+27 | 224 |

The same six runs with the 16-fin OTA that was taken out again (runs build/dac/f_*) gave
0.307, 0.379, 0.277, 0.369, 0.318 and 0.346 % in the same order: its larger loop gain made
the nominal steps at 125 C more even (0.338 % largest at tt against 0.373 %).

Every step of every run is positive. Two things push steps over 0.3 %:
- At 125 C even the nominal DAC misses (0.373 % tt, 0.352 % ss, 0.359 % ff). The DAC is linear in current,
  so its step in % of f falls from code 0 to 127 (1.6x at -40 C, 1.9..2.2x at 125 C), and the
  VCO's f moves 1.46..1.55x more per LSB at 125 C than at -40 C (the DAC's share of the cell's NB grows as the CTAT part
  falls, doc/notes/vco.md). At -40 C the nominal span is about the +-10.5 % the loop
  needs or less (+10.17 % high side at tt, +9.13 % at ss), so a smaller LSB would cost span there.
- At -40 C only seeds with the bias's current 90..105 % high come near or over 0.3 % (the DAC's share of NB is
  larger there, so its steps grow with its gain).

A law that is uniform in % of f (the thermometer segment choosing VREF taps in a ratio of about
1.12, the binary part as mantissa) would bring the 125 C nominal maximum near the mean
(0.25 %), but its carries then depend on the OTA's offset against VREF (15 x offset / VREF of
an LSB), which needs an input pair of 64 fins or more. Not built: it is a new DAC and was not
attempted here. A DAC current with less temperature slope would narrow the 1.46x as well, but
the VCO's drift trim counts on the present law.

The fault `tests/faults/dac_segment.patch` swaps two digits of unit 5's resistor (220.6k for
202.6k), so the unit carries about 14.7 LSB and the step from code 79 to 80 turns negative.
With the patch applied to a copy of the tree, the bench at ss/-40 C (met without it) printed
negative steps at code 79 to 80 on the nominal DAC (-0.042 %) and every seed (down to
-0.050 %, seed 8), 11 values outside 0..0.3 %, so dac_step missed there (copy's run folder
build/dac/fault2_ss_-40, 212 CPU s). Signoff's own faults check was not run.

CPU: 19..36 s of DC sweeps (11 sweeps of 509 points, from the run folder's file times) and
the rest in the VCO transient; 209..283 s a run with five VLB levels, over the 240 s aimed at
at ss/-40 C and ff/-40 C. The bench now uses four levels (a cubic): at ff/-40 C (run build/dac/h_ff_-40) it took
161 CPU s against 283, every step moved by 0.0019 % of f at most (1.2 % of the step) against
the five-level run, and the worst step read 0.3177 % against 0.3171 %. The other five
corners were not rerun with four levels.
The first band is chosen by process (3 at tt, 0 at ss, 5 at ff); the transient is repeated in
another band only if f at code 64 lies more than one band step from 4 GHz.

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
11. Steps over 0.3 % of f at 125 C in the nominal DAC, and at -40 C on seeds with a high bias
   current (dac bench above). Open.

## Unmet, not run, open

- Row dac_step is met at tt/-40 C (0.2994 %) and ss/-40 C (0.268 %); it misses at tt, ss and
  ff at 125 C on the nominal DAC and at ff/-40 C on a seed with the bias's current far high (see
  the dac bench above). No design change for it was made here.
- The DAC's own gain sigma is 17.0 % (was 27.0 %); the bias block's core adds about 53 % at
  -40 C. At the low end of the bench's spread the span in f is +8.15 % (tt/-40 C) and +7.42 %
  (ss/-40 C) on the high side, against the +-10.5 % the loop needs; even the nominal span at
  ss/-40 C is +9.13 %.
- func_dac on this cut at tt only (run build/dac/func2_tt): I_DAC 24.00 / 39.45 / 39.69 /
  55.70 uA at codes 0 / 63 / 64 / 127 as before, steps 0.239..0.259 uA, power at code 64
  101.2 uW (was 60.8), gain error over its 10 seeds -16.0..+18.9 % (was -12.5..+31.6 %),
  func_ok = 1. Its sigmas for Nm1, Np1 and Np2 now follow their 8 fins. Not rerun at ss or ff.
- I_DAC at code 64 is 39.69 uA at tt, not 40 (the slope's bow, -0.8 %); code 127 is 55.70 uA
  (24 + 0.25 x 127 = 55.75, not 56).
- At ss and ff the bench's nominal sweep shows steps scattered by up to +-11 % of the mean at
  codes 0..15 (0.222 and 0.265 uA for the same D0 toggle at ff), with the same scatter in VLB;
  at tt it is +-4 % and smooth. It is the sweep's tolerance, not the circuit: a scratch rerun of
  the ff nominal sweep with reltol 1e-7 (copy of the bench's run.sp in a scratch folder, seeds left
  out, 26 s) gives steps 0.2437..0.2517 uA (0.981..1.013 mean steps) and the same I_DAC at
  codes 0/63/64/127 to 4 digits. The bench still runs at reltol 1e-5 (1e-7 costs about 6x per
  sweep and was not run over the seeds or at tt/ss), so the ss/ff step figures and the ss/ff
  seed figures above carry this scatter and are pessimistic. Every step stays positive and
  under 1.36 mean steps.
- At ss I_DAC is 6 % low at every code (22.46 uA at code 0). Not analysed; a likely cause is
  that the bench's reference is a fixed 10 uA while VREF = I x Rref rises with rscale (to about
  0.45 V, an estimate), which leaves the copy Npb little drain headroom.
- The code-step transient (glitch, settling) was run once at tt on the first cut as a scratch run, not as a
  bench, and not at ss/ff.
- wcomp offset under mismatch was not simulated. Estimate: sigma about 14 mV input offset for
  the 2-fin pairs; it moves both trip points of a comparator alike (hysteresis kept), so VH
  and VL each move by that.
- wcomp kickback was measured at three VCTRL levels and one period each, not over the ramp.
- Wire loads doubled (`--at wire_scale=2`) not run.
- The pending rows for this block are proposed to the project (signoff/pending is not a file of
  this block).
