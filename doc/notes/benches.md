# What the benches measure

The functional decks and the VCO stand-in, as each is set up. Every deck opens with its one-line
title; its sources, loads, figures and pass rule are described here.

## benches/behav/vco.sp

Its frequency is f = fnom + kvco*(V(VCTRL) - v0), with the phase kept as its deviation from fnom*time so that the
integrator node holds a small number (cycles) at full precision. Band and VLB are ignored: fnom, v0
and kvco are fitted to the transistor VCO at the lock band by the loop bench.

## Oscillator windows in the command benches

The dac bench's f(VLB) transient and the loop bench's oscillator runs (the band search, the lock
point and the two-run form's fit) measure the VCO through `pennant.blocks` with 8 ns from
power-up, a settling time after each step (2 ns after a VLB step, 3 ns after a VCTRL step) and a
3 ns window a level. The 3 ns is only a plan. If a window holds fewer than three rising edges in
either half, the transient runs once more as far as the last short window, each window of the
repeat lengthened to at least six periods at 0.8 of the rate measured over its point's settling
and window, as in the vco bench (doc/notes/vco.md). A point whose clock has stopped fails the
bench with its name. Both benches print resized_runs. When no window is short, the deck is the
one the fixed windows gave, and so are its figures.

## benches/func/bias.sp

Two copies, each with its own supply behind 10 Ohm: A ramps 0 -> VDD in 100 ps at 5 ns, B over 2 us
from 5 ns. EN follows each supply through 1 kOhm (enabled at power-on); A's EN falls at 3.6 us (200
ps edge). Each copy's ICPREF is loaded by the pump (its next stage, code 3) into the loop filter;
NBIAS and PBIAS by a consumer mirror of the interface's size (nfin=2, l=40n), drain held at 0.35 V
through a 0 V ammeter. (ammeter currents are read with the sign that makes a flowing reference
positive) Figures: inb_*_ua, ipb_*_ua (the mirrored NBIAS and PBIAS currents), iref_*_ua (ICPREF),
iref_norm_*_ua = iref * rscale * 0.7 V / VDD (the V/R reference's R-free part: 11.25 at every corner
if Icp*R1 holds), bias_power_uw (A's own supply, the PMOS consumer's current taken off), t_start_ns
(A: from the ramp's start until NBIAS's mirror reaches 90 % of its settled value), and the same
currents for A after EN fell (off_*). func_ok = 1 when both copies settle with inb and ipb within
7..13 uA and iref_norm within 10.1..12.4 uA, A starts within 500 ns, and with EN low every current
of A is under 0.1 uA.

## benches/func/dac.sp

NBIAS comes from a bench-only diode (nmos_lvt nfin=2 l=40n) fed by a 10 uA source. The code is a
swept bench voltage vc, split into bits by bench-only B-sources that drive the D pins through 1
kOhm. VLB is loaded as in the VCO: 12 PMOS loads (pmos_lvt nfin=4 l=40n) on 20 fF. I_DAC is read
from the load-bias diode itself (xdac.nlb). Printed: each step (dac_step_ua), each step over the
mean step of the sweep (dac_step_rel), I_DAC and VLB at codes 0/63/64/127, the DAC's own supply
power at code 64. Then 10 mismatch seeds: every transistor of dac7 and the NBIAS diode gets
delvtrand drawn from sgauss (seeded by signoff's .option seed), sigma 10 mV * sqrt(2/nfin); each
seed prints its worst steps over its own mean step (mc_rel_min, mc_rel_max) and its gain error at
code 64 (mc_gain_pct). A DAC gain error scales every step and I_DAC alike, so the VCO's step in % of
f is unchanged by it to first order: the step criterion is relative to the mean step. func_ok:
nominal and every seed monotonic (every step > 0) and no step above 1.36 mean steps (the
specification's 0.3 % step bound over the nominal 0.22 %).

## benches/func/nocg.sp

Six-phase source at fclk, PHk at k*60 degrees, at the ring's common mode and swing
(doc/notes/vco.md: 0.5 V, 0.3 V peak-to-peak single-ended), each phase behind 2 kOhm (about a ring
cell's output) with 1 fF at the tap. The nocg drives its own npf (fed from taps PH0/PH3, as in the
VCO), whose output drives an injbuf loaded like three injection pairs. Measured over one clock
period after 4 ns (the squarers' bias has settled), for each k: duty_sk: width of Sk at VDD/2 over
the period. gap_k: the gap between transmission gate k turning off and gate k+1 turning on, at
VDD/2: max(Sk fall, SBk rise) to min(S(k+1) rise, SB(k+1) fall). nov_k: the same at 20 % of the
drive from the off rail (S at 0.2 VDD, SB at 0.8 VDD), below either device's threshold: must be > 0
(no overlap). fs_ghz: the pulse rate of S0 (one pulse a clock period). func_ok: every duty within
0.25..0.345 (1/3 less the gap), every gap within 5..10 ps, every nov > 0, fs within 1 % of fclk.

## benches/func/npf.sp

Six-phase clock source at fclk and the tone at ftone, both at the ring's common mode and swing
(doc/notes/vco.md: 0.5 V common mode, 0.3 V peak-to-peak single-ended), each behind 2 kOhm of source
impedance (about a ring cell's output) with 1 fF at the tap. The filter's output drives the
injection buffer, loaded like three injection pairs (0.3 fF a gate) and 2 um of route. Printed:
gain_db, the filter's differential gain at ftone from its input pins to its output pins (a single-
bin Fourier sum over a whole number of periods of both fclk and ftone after the filter has settled);
gain_inj_db, the same to the buffer's output; vin_pk_mv and vinj_pk_mv, the differential peak at the
filter's input and the buffer's output; npf_cm_v and inj_cm_v, the mean of OUTP at the filter and at
the buffer; power of each block. func_ok: a tone at the clock (|ftone/fclk - 1| < 1 %) must pass,
gain_db >= -6 dB; a tone at 10 % or more off the clock must be rejected, gain_db <= -12 dB. Any
other ftone: func_ok = 0.

## benches/func/obuf.sp

CK comes from a trapezoid source with 20 ps edges behind 1 kOhm (the vco_out stage's output
resistance order); its duty at VDD/2 is dutyin. The loop starts from a fixed mid state, the same for
every case (.ic below: TRIM = trim0 = 0.3 V, the first stage's output o1_0 at 0.72*VDD, the sense node
at its 50 % value), not from the case's answer (TRIM settles between about 0.17 and 0.35 V over the
cases), so settle_ns is a real settle from a common start. Figures: duty_pct of CLK_OUT (rising to
falling crossing of VDD/2, mean of the last ncyc cycles), duty_ck_pct of CK by the same code (known
answer 100*dutyin), settle_ns (last 5 ns window whose one-cycle duty is off the final figure by more
than 0.5 %), power_uw (VDD supply over the last ncyc cycles), trim_v (TRIM's mean there: the settled
start). Defaults: 4.0 GHz, 50 %; the four duty cases are --at fin=3e9 (or 4.5e9) --at dutyin=0.4 (or
0.6). trim0 and o1_0 set the start; --at trim0=0.247 --at o1_0=0.507 is near the settled state at tt, 4.0
GHz.

## func_wcomp (benches/func/wcomp.sp)
VCTRL: a bench PWL source through 10 kOhm onto 3.2 pF (the loop filter's C2), then through a
100 Ohm route resistor (Rkick) into the pin. It ramps slowly (0.5 mV a clock) through +-20 mV
around each threshold and fast in between: 0.20 -> 0.50 -> 0.20 V. CLK: a 250 MHz bench
pulse with 40 ps edges through 100 Ohm. Each output drives a logic input (a 2-fin inverter)
and 2 fF. Trip points are VCTRL when the output crosses VDD/2; resolution 0.5 mV. All VCTRL
levels scale with VDD/0.7 V, as the thresholds do.
Kickback: charge through Rkick (its voltage over 100 Ohm, integrated) in the evaluation half
(CLK high) and in the reset half of one period, at three VCTRL levels (about 0.25, 0.43 and
0.49 V); the net charge of a period is the sum of the two.
func_ok: the four trips measured, VC_LO high and VC_HI low at 0.20 V, both low at 0.35 V,
VC_HI high and VC_LO low at 0.50 V, each hysteresis 5..15 mV, each threshold centre within
10 mV of VH and VL (0.43 V and 0.27 V at 0.7 V; ratios of VDD, so 0.95 of that at ss).
cshunt: 1 fF from every node (numerical aid, about one wire load); with none or 0.1 fF ngspice
stops with a time step too small at some latch decisions
