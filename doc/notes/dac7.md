# dac7 and wcomp: load-bias DAC and window comparators

Files: `ip/dac7.sp`, `ip/wcomp.sp`, `benches/func/dac.sp` (bench func_dac),
`benches/func/wcomp.sp` (bench func_wcomp). All figures here are schematic, from those benches
through `signoff sim`, at the corners named. Nothing here is extracted.

## dac7 (D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS), 33 transistors

I_DAC = 24 uA + 0.25 uA x code is drawn from the load-bias diode Nlb (pmos_lvt nfin=8 l=40n,
source VDD, gate = drain = VLB) that the VCO's loads mirror.

How it works: the weights are conductances. A resistor network from node y to VSS (offset R0,
seven thermometer units of 16 LSB, four binary LSBs) is held at y = VREF by a loop: a 5-transistor
OTA drives the sink Ns, which pulls I_DAC through Nlb; a half-size copy Npb (4 fins) feeds y.
VREF = 10 uA (copied from NBIAS) x Rref, so I_DAC = 2 x 10 uA x Rref x G(code): a ratio of
resistors times the reference current, free of rscale. Transistor mismatch enters only as a
gain error (NBIAS copy, PMOS copy, OTA offset, Nlb:Npb); the steps are set by resistor ratios
and the switches' resistance (about 1.3 % of each branch, sized in proportion). The
thermometer decode is no logic at all: each unit's switch is a series/parallel NMOS network
gated straight by D6..D4 (17 transistors for the seven units).

Trim (for the VCO's sensitivity, later):
- full scale and offset together: Rref (I_DAC is proportional to Rref);
- offset alone: R0 (I_OFF = 2 VREF / R0, 24 uA at 31.58 kOhm);
- slope alone: divide Rb0..Rb3 and Ru1..Ru7 together by k to multiply 0.25 uA/code by k.
The unit values (200.0..203.7 kOhm) and R0 were trimmed at tt by simulation so that each
thermometer carry equals the local LSB step (see failure 2).

Results, `signoff sim signoff/pennant.toml func_dac --corner C -j 1`:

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

## Unmet, not run, open

- DAC gain under mismatch: -12.5..+31.6 % at code 64 over 10 seeds at tt (sigma about 15 %),
  from the NBIAS copy (the bias block's 2-fin diode and Nm1 at 5 uA a fin, gm/I about 18 /V)
  and the PMOS copy. It scales I_DAC and its step alike; the VCO's band plan has to absorb it
  as a shift of the centre frequency. Not reduced here: a stronger reference (more fins or a
  resistor-defined VREF from the bias block) would be the fix.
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
- The code-step transient (glitch, settling) was run once at tt as a scratch run, not as a
  bench, and not at ss/ff.
- wcomp offset under mismatch was not simulated. Estimate: sigma about 14 mV input offset for
  the 2-fin pairs; it moves both trip points of a comparator alike (hysteresis kept), so VH
  and VL each move by that.
- wcomp kickback was measured at three VCTRL levels and one period each, not over the ramp.
- Wire loads doubled (`--at wire_scale=2`) not run.
- No entry was made in signoff/pending (not a file of this block).
