# VCO core: vco_cell, capbank, vco_out, injbuf, ip/top/vco.sp

Every figure below is schematic (ngspice transients of the transistor netlists, estimated wire
loads, no extraction) and names the run that made it. Runs through `signoff sim` can be repeated
as written. Runs called "ring scratch" are a one-ring deck (three vco_cell with capbanks and the
taps' loads, as func_vcocell, VCTRL held by a source, DAC from bias and dac7 at a fixed code
unless a current is named) that was used to find causes and sizes and is not kept as a bench.

## How it works

The oscillator is two three-stage differential rings, A and B, of `vco_cell`. Each ring's taps
clock its own three-path N-path filter (nocg, npf), and the filter's output drives the other
ring's injection pairs through `injbuf`. Ring A's third stage feeds `vco_out`, which squares it
into CK/CKB. Every ring node carries a `capbank`.

| instance | ring phase | note |
|---|---|---|
| x1p, x2p, x3p, x1n, x2n, x3n | PH0..PH5, 60 degrees apart | a later phase is a later edge; the third stage returns crossed to the first |
| npf A | filters A1 (0 degrees) | injects into B2, whose own input is B1 (0 degrees) |
| npf B | filters B1 | injects into A2 |

The other four cells' injection pairs take their own cell's inputs, so every cell has the same
input width and every driver the same gate load.

### vco_cell

An NMOS input pair (300 fins, l=40n for flicker) steers the tail current into PMOS loads. Each
output's load is a current source mirrored from the cell's load-bias node G (240:132), a diode
(sets the common mode and clamps the top of the swing) and half of a cross-coupled pair (90
fins against the diode's 150, so the gain stays above 2 without latching). The frequency follows
the load's bias current: the capbank moves only the node capacitance, so Kvco/f is nearly the
same in every band. Every device is three times the first cut's (Noise rework, below).

All the cell's currents come from its own bias node NB and from VCTRL:
- NB (NBN, 24 fins) takes 24/8 of the DAC current (NBP against dac7's 8-fin VLB diode, about
  120 uA at code 64 and flat in temperature) and a CTAT current from NC1/NC2/RCA/RCB. NC1 (slvt,
  24 fins) runs at about 0.6 uA, deep in weak inversion, and NC2 holds its source-gate voltage
  across RCB, so the current is Vsg(NC1)/RCB: with RCB 3.83k about 40 uA at -40 C and 13 uA at
  125 C at tt (from the Vsg of 153 and 48 mV that the second cut's operating point gave).
- NB reaches the mirror gates (node nbf) through Rnb (100 kOhm) with Cnb (20 pF) to VSS, so the
  mirrors copy no noise of NB above about 80 kHz. Nbyp shorts Rnb while FBYP is high.
- The tail is nbf x 330/24 plus a VCTRL part (NTV up, NPV down).
- G is nbf x 87/24 plus the VCTRL pair NGV (slvt, sinks more as VCTRL rises) and NGP (PMOS,
  feeds G less as VCTRL rises), each with a 533 Ohm source resistor so that the resistors
  rather than the thresholds set the slope.
- The injection tail is nbf x 30/24 (about 8 % of the main tail).

VLB reaches the six cells through `vlbf` at the VCO's pin: Rf (320 kOhm) with Cf (20 pF) to VDD,
and an rvt transmission gate across Rf while FBYP is high.

### capbank

A band code B2 B1 B0 (static CMOS levels) gives C(b) = K r^b with b = 4 B2 + 2 B1 + B0, so band
centres step by an equal ratio. This factors as K (1 + (r-1) B0)(1 + (r^2-1) B1)(1 + (r^4-1) B2),
which expands into seven positive capacitors, each switched by an AND of code bits. The ANDs are
NMOS series chains that share their first switches (VSS-B0-a-B1-b-B2-c, VSS-B1-d-B2-e, VSS-B2-f,
a-B2-g), so seven switches decode all seven capacitors. Band 0 is the highest frequency.
Each switched plate has a 66.7 kOhm tie to VSS, and each switch is sized for about 2 ps of RC.

| capacitor | term | fF (3x cut) | fF (first cut on junctions) | fF (bare schematic) | switch path (3x cut) |
|---|---|---|---|---|---|
| Cfix | fixed | 63.5 | 19.0 | 36.5 | none |
| Csa | c0 | 36.46 | 12.4 | 9.94 | NSa (192 fins) |
| Csd | c1 | 69.33 | 23.11 | 19.6 | NSd (255) |
| Csf | c2 | 142.14 | 46.91 | 43.3 | NSf (300) |
| Csb | c01 | 13.82 | 4.7 | 4.33 | NSa, NSb (60) |
| Csg | c02 | 25.78 | 8.68 | 7.6 | NSa, NSg (54) |
| Cse | c12 | 54.51 | 17.99 | 16.2 | NSd, NSe (99) |
| Csc | c012 | 8.38 | 2.82 | 2.5 | NSa, NSb, NSc (33) |

The values were set in two passes on the ring scratch deck at tt/-40 C. The first set r = 1.147
for the wider span the corners need (below). The second scaled each term by the ratio of its
target to its effective share, found from the eight band frequencies by inclusion and exclusion
(c0 x 0.958, c1 x 0.96, c2 x 0.963, c01 x 1.32, c02 x 1.054, c12 x 1.14, c012 x 1.10): the
switches' own capacitance makes the single terms count more and the cross terms less than
their capacitors. Steps went from 13.9..16.2 % to 14.7..15.2 % on that deck. The values on
junctions came from three more passes of the same rule on the vco bench's band centres at
tt/-40 C (section "Junctions and the band plan").

### vco_out and injbuf

`vco_out` AC-couples each side of the tap (10 fF) into an inverter held at its own trip point
by a 200 kOhm feedback resistor, so the duty cycle does not follow the ring's common mode, then
drives CK or CKB through a 4+4-fin inverter; a 1-fin cross-coupled pair holds CK and CKB
complementary. `injbuf` is an NMOS pair with resistor loads and a resistor tail: its output
common mode depends on RL/RT only, so it does not move with rscale, and its gain is about 1
(0.28 V peak into the injection gates for the filter's 0.2 V).

## Noise rework: cells at 3x and the bias filters

The noise bench put the jitter at 12.7 ps at ss against 5 ps, and most of the oscillator's part
was its own bias: NB came from a 4-fin diode and the mirrors copied it up to 27.5x with nothing
in between, and VLB's noise came in through the DAC's large share of NB (doc/notes/noise.md).
Its study on bench copies gave 4.7 ps with the cells at 3x and an RC on VLB. We built that
into the netlists and filtered NB as well.

### Sizes

Every transistor of vco_cell and capbank has three times its fins (and the junction areas
that go with them), every capacitor three times its value and every resistor a third, while the
wire loads stay as they were. nocg, npf and injbuf are at 3x too, nocg and npf reworked since
(doc/notes/npf.md).
In vco_cell the NB branch is six times the first cut's (NBN 24, NBP 24, NC2 48 fins, RCB
3.67k), so the tail copies NB 13.75x instead of 27.5x and the load bias and injection tail in
proportion. The DAC's share of NB (NBP 24:8 of dac7's VLB diode) and the CTAT part keep their
ratio, so the trim and the DAC's law are unchanged in form. The doubled branch costs about
0.5 mA more for the six cells (0.34 mW).

### The filters

| filter | R | C | pole | kT/C (rms) | R's noise below the pole | bypass |
|---|---|---|---|---|---|---|
| NB, in each vco_cell (NB to nbf) | Rnb 100 kOhm | Cnb 20 pF to VSS | 80 kHz | 14 uV (17 uV at 125 C) | 41 nV/rtHz | rvt transmission gate (Nbyp 16, NPbyp 32 fins), own inverter |
| VLB, vlbf at the VCO's pin | Rf 320 kOhm | Cf 20 pF to VDD | 25 kHz | 14 uV | 73 nV/rtHz | rvt transmission gate, 32 + 32 fins, own inverter |

Cf goes to VDD because VLB is a PMOS gate voltage, so supply noise moves both plates together.
Review R38's rule (the filter resistor's part goes as the square root of pole over C) puts Rnb
at about a seventh of the 2.7..3.5 ps that 200 kOhm with 2 pF gave at ss, about 0.4..0.5 ps;
that is an estimate by the rule, not a run, and the noise bench owns the figure.

Both bypasses are closed while FBYP is high (every state of the logic but RUN and MANUAL), so a
DAC step or a restart reaches the mirrors in tens of ns. On-resistance, 1 mV across each switch
at its node's operating voltage (scratch operating points, build/h/vco/scr, schematic; the
vlbf gate at a 0.7 V supply at every corner, the NB bypass at the corner's own):

| switch (fins) | node at | ss -40 C | ss 125 C | tt -40 C | tt 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|---|---|
| vlbf gate (32 + 32) | VLB 0.26..0.34 V | 0.44 | 0.44 | 0.39 | 0.37 | 0.35 | 0.31 kOhm |
| NB bypass (16 + 32) | NB 0.34..0.42 V | 0.80 | 0.83 | 0.73 | 0.58 | 0.50 | 0.40 kOhm |
| NB bypass as first drawn, NMOS alone (16) | the same | 39 (203 at 0.665 V) | 3.3 | 8.0 | 1.6 | 2.6 | 1.0 kOhm |

With the cell's NB at 0.34..0.42 V an NMOS switch has only 0.25..0.4 V of gate drive, so the
bypass is a transmission gate with its own inverter in every cell; the PMOS half (Vsg 0.34..
0.42 V) carries it when cold. With 20 pF the bypassed NB filter settles with a time constant of
8..17 ns plus NB's own 1/gm, well inside the logic's 25-cycle wait after a DAC jump.

Closed, the transmission gate sits inside dac7's reference loop with Cf behind it. func_vlbf
(benches/func/vlbf.sp: bias, dac7 at code 64, vlbf, the six cells with their inputs on their
outputs, FBYP from a logic inverter) steps the code from 64 to 96 at 5 ns and shows the step on
the VCO's side:

| corner, temp | VLB step | overshoot | within 2 % of the step after | run (build/h/vco) |
|---|---|---|---|---|
| ss -40 C (switch 0.44 kOhm) | -8.53 mV | 3.4 % | 48 ns | f7_func_vlbf_ss_-40 |
| tt 25 C | -10.00 mV | 6.9 % | 40 ns | f7_func_vlbf_tt |
| ff 125 C (switch 0.31 kOhm) | -12.20 mV | 12.7 % | 33 ns | f7_func_vlbf_ff_125 |

Read as a second-order loop, 3.4..12.7 % of overshoot is a phase margin of about 55..68
degrees, inside the 41..75 degrees the architecture gives for a 0.3..1 kOhm switch, and the step
is well damped at every end. The lowest resistance (ff/125 C, 0.31 kOhm) gives the most
overshoot, as expected; the bench fails above 20 % or past 100 ns.

### Leakage and charge injection

With FBYP low the filtered nodes sit where the leakage through their resistor puts them. The
same bench holds FBYP low for an operating point and prints the offsets (VLB filter: vlbf
against VLB, NB filter: nbf against NB of one cell). At FBYP's fall the switches' channel
charge lands on the filter capacitors. The bench reads each node 20 ns before the fall and
30..60 ns after it. The frequency follows from the dac bench's f(VLB) at four levels and NB at each
level from its operating point (middle pair of levels): f moves -19.9, -17.5 and -15.7 GHz/V on
VLB and +30.3, +28.3 and +23.7 GHz/V on the six cells' NB together at tt/-40 C, ss/-40 C and
ff/125 C (runs f5_dac_tt_-40, f5_dac_ss_-40, f5_dac_ff_125, 3.86, 3.84 and 4.01 GHz at code
64). The tt figures below take the -40 C slopes for a bench run at 25 C.

| | ss -40 C | tt 25 C | ff 125 C |
|---|---|---|---|
| leakage, vlbf - VLB (FBYP low, DC) | +19.4 uV | +29.1 uV | +45.1 uV |
| leakage, nbf - NB | -2.8 uV | -3.5 uV | -4.4 uV |
| leakage as f | -0.42 MHz (-0.011 %) | -0.68 MHz (-0.018 %) | -0.81 MHz (-0.020 %) |
| FBYP's fall, step on vlbf | -1.5 uV | -1.8 uV | -0.6 uV |
| FBYP's fall, step on nbf | +5.9 uV | +7.6 uV | +9.8 uV |
| FBYP's fall as f | +0.19 MHz (+0.005 %) | +0.27 MHz (+0.007 %) | +0.24 MHz (+0.006 %) |

The leakage offset builds up over the filters' own time constants (6.4 ms on VLB, 2 ms on NB)
once FBYP falls, and the step at the fall is a few uV because 20 pF takes the switches' channel
charge. For the plant: at FBYP's fall f steps by about +0.007 % (tt) and then drifts by about
-0.02 % at most, both slow against the loop.

### Starting the filters in a run

A transient with uic starts every node left out of .ic at zero, and a 20 pF filter then takes
hundreds of ns to charge (tens of ns bypassed). Every bench therefore starts the filters at
their settled voltages: Blocks.filter_ic takes them from an operating point of bias, dac7,
vlbf and one vco_cell (at DC no current flows in either resistor), the vco bench from its own
operating point, the dac bench from one operating point a VLB level, and func_vco and
func_vcocell from fixed values at tt (0.290 V and 0.385 V), so at ss and ff those two decks
start a few tens of mV off and settle with the bypassed time constant. Block measurements
(tables, the vco and dac benches) run with FBYP high, as in calibration: Blocks.levels carries
fbyp = 1 by default. A lock-state run sets fbyp = 0 (Blocks.levels(..., fbyp=0), or the loop
bench's pin_override) and keeps filter_ic, so its filters start settled with the bypass open.

### Bands at 3x

With the wire loads unchanged, the fixed part of each ring node's capacitance fell to about a
third, so band 0 rose by 4 % and band 7 by 1 %, and the steps at ss grew to 14.8..17.8 %.
Passes of the vco bench on the scaled cells (schematic, runs in build/h/vco):

| pass | change | ss/-40 C least overlap % | ss fmax GHz, lower end | ff/125 C fmin GHz |
|---|---|---|---|---|
| s1 | plain 3x, Cfix 57 fF | 31.2 (pair 0-1) | 5.085 (-40 C, the only ss run) | 2.761 |
| s2 | Cfix 66 fF, c0 terms -2 %, c2 terms +1 % | 41.4 | 4.795 (125 C) | 2.705 |
| s3 | Cfix 63.5 fF | 39.5 | 4.870 (125 C) | 2.720 |
| f4 | RCB 3.67k (Drift at fixed codes) | 38.3 | 4.878 (125 C) | 2.727 |
| g1 | the reworked nocg and npf, nothing of the VCO's own | 38.2 | 4.873 (125 C) | 2.741 |

Passes s1..s3 ran on uncommitted plain 3x copies of nocg, npf and injbuf, f4 on the committed
ones (the same values, rounded differently), g1 on the reworked nocg and npf. The rework moved
the margins by less than a point, so the capbank stayed as f4 left it.

The steps at ss now run 14.9..16.7 %, at tt 14.4..15.7 % and at ff 12.6..16.1 %: the c0 steps
are the largest at ss and the smallest at ff, the c2 step the other way round.

### Drift at fixed codes

With NB filtered, the cold figures at VCTRL 0.20 V fell by about 1.3 % at tt (band 3, 3.342
against 3.387 GHz, run vco0 on the first cut with the filters, against run base_tt_-40 on
7bac0ef) while the hot ones moved little, so the drift at 0.20 V rose by 0.55..0.9 points
(s3 runs: tt +1.12 %, ss +0.80 %, ff +1.53 %). The cause was not isolated; a
likely one is that NB, which had only 0.55 fF, carried the ring's ripple through the mirrors'
gate-drain capacitance and that 20 pF now removes it. RCB 3.83k to 3.67k (4 % more CTAT current)
brought it back:

| corner | band | 7bac0ef (1x) 0.20 / 0.50 V | 3x, RCB 3.67k (runs f4_vco_*) | with the bypass's PMOS half (runs f8_vco_*) | on the reworked nocg and npf (runs g1_vco_*) |
|---|---|---|---|---|---|
| tt | 3 | +0.56 % (run base_tt_-40) / -0.18 % (CI run of 6b49582) | +0.54 / -0.33 % | +0.63 / -0.13 % | +0.94 / -0.53 % |
| ss | 1 | -0.13 / +0.21 % (CI run of 6b49582) | +0.28 / -0.35 % | +0.39 / -0.12 % | +0.54 / -0.72 % |
| ff | 5 | +0.98 % (run base_ff_-40) / -0.84 % (CI run of 6b49582) | +0.96 / -1.03 % | +1.00 / -0.92 % | +1.21 / -0.94 % |

Runs f4 and f8 differ only by the NB bypass's PMOS half, which changes nothing at DC, so the
0.1..0.2 points between them are the bench's own accuracy (Accuracy). The reworked N-path
cells widen the spread between the two levels by 0.2..0.7 points; the drift stays within
-0.94..+1.21 %, against -0.84..+0.98 % for the first cut, and was not trimmed again.

### Top rates

vco_out is unchanged, and the ring at 3x drives it as before. On the vco bench's deck at
ff/-40 C (band 0, CK into the divider's first cell held at /2 and into obuf, dcc and the 50 fF
pin; scratch run build/h/vco/top_ff_-40 on the cells of run f4_vco_ff_-40, schematic), CK ran
at 8.705 GHz at VCTRL 0.50 V and DAC 64 and at 9.370 GHz at VCTRL 0.735 V and DAC 127, the
first cell's output at exactly half of each (4.352 and 4.685 GHz) and CLK_OUT with it, every
node rail to rail (-0.005..0.747 V).

### Power

The VCO on its own supply in the vco bench's deck (bias, dac7 at code 64, its loads), tt at
25 C, band 3 at VCTRL 0.40 V, draws 13.04 mW at 3.956 GHz against 4.26 mW at 3.943 GHz for
7bac0ef's first cut at the same point (scratch runs build/h/vco/pw_new and pw_base, 3 ns
windows, schematic): 3.06x. The loop bench gave 4.68 mW for the whole PLL with 4.32 mW of VCO,
so the PLL should come to about 13.6 mW at tt, under 16 mW; the loop bench was not rerun here.
func_vco (band 0, VCTRL 0.35 V, ideal 40 uA into VLB, 5.80 GHz) prints 12.71 mW against 3.94 mW
for the first cut with the filters (runs g1_func_vco_tt and fv1).

## Benches

| bench | what it runs | prints |
|---|---|---|
| vco (`python -m pennant.vcobench`) | one transient of the whole VCO with bias, dac7 at code 64 and its loads (below) through every band at both ends of the control window; one more transient at the other temperature end in the band nearest 4 GHz, at 0.20 V from the run at -40 C and at 0.50 V from the run at 125 C; with `--at dac_range=1` three short runs at codes 64, 0 and 127 | fmin_ghz, fmax_ghz, overlap_pct (one a pair), band steps, Kvco/f a band, fmin_margin_pct, fmax_margin_pct, overlap_margin_pts, drift_band, drift_f020_pct, drift_f050_pct, dac_band, dac0_pct, dac127_pct, retries, resized_runs, cpu_s and its parts |
| func_vco | the VCO top alone at one band, VCTRL and ideal DAC current (`--at band=, vctrl=, idac=, dv=`); VCTRL steps by dv at 12 ns through 1 kOhm | fa_ghz, fb_ghz, fa2_ghz, ab_deg, ab_drift_deg, swing, power, func_ok |
| func_vcocell | one ring with capbanks and vco_out, VCTRL staircase 0..0.7 V | f at every step, kf_per_v, mono, swing, ring and vco_out power, func_ok |
| func_vlbf | bias, dac7 at code 64, vlbf and the six cells (inputs on outputs), FBYP from a logic inverter: leakage offsets with FBYP low (DC), the code 64 to 96 step with the bypass closed, FBYP's fall at 400 ns | vlb_leak_uv, nb_leak_uv, dac_step_mv, overshoot_pct, settle2_ns, fall_vlb_uv, fall_nb_uv, func_ok |

The bench's measurement code (frequency from crossings, band centres, overlap, Kvco/f, drift
and DAC range, window lengths, the run's schedule, windows resized from the measured rate, the
band table's checks, and the margins with the limits file) has its known-answer and failure
cases in tests/test_vcobench.py, and the shared window code (pennant/blocks.py) in
tests/test_blocks.py.

### The vco bench

The rows need each band's lowest and highest frequency over the control window, so the bench
measures every band at VCTRL 0.20 and 0.50 V and nothing else. A band's centre is the middle
of its range, and the overlap of two adjacent bands is the top of the lower band minus the
bottom of the higher one, over the difference of their centres. For example, bands of
4.0..4.8 GHz and 3.7..4.1 GHz overlap by 0.1 GHz on a 0.5 GHz step, which is 20 %.

All sixteen points run in one transient. The band pins, the DAC pins and VCTRL follow PWL
sources (the pins through 10 Ohm, VCTRL through 1 kOhm with 0.3 pF). The bench visits every
band at 0.20 V from band 7 up to band 0, then jumps to band 7 at 0.50 V and climbs to band 0
again, so that every band but one is entered from the band below it. Each window waits for the
oscillator to settle by what changed: 7 ns from power-up, 1 ns after a band change and 6 ns
after the jump. The direction matters because the rate settles in about 2 ns after a step up in
frequency and in about 7 ns after a step down (Accuracy). Each half of a window must hold
three rising edges or more, and the frequency counts only when the two halves agree to 0.2 %.

The transient starts from an operating point of bias, dac7 and one vco_cell with its inputs on
its outputs, under the bench's own loads (the pump's input as the bench's 8-fin diode, VCTRL at
0.20 V). Bias and dac7 start at that point, and the N-path filters' capacitors and outputs at
the cell's balanced level. From zero the filters charge through 45 kOhm into 3 x 18 fF (2.4 ns),
and the rate followed them for about 10 ns, so the bench needed 12 ns from power-up. Starting
from the references' shared operating point, which has the pump in place of the diode, NBIAS
stepped by 3 mV in the first 0.5 ns at ff. What the presets leave is a swing of about 1 % that
dies in 5 ns and a slow wobble of about +-0.2 % with a period of 5..8 ns, which the
references' preset, the filters' level and the duty corrector's trim do not change (runs
n3_ff_m40 and n4_ff_m40, scratch run w2 from n3_ff_m40's deck with the filters at 0.496 V in
place of 0.462 V, and scratch run k6 from f_ss_125's deck with the trim held by a source). The first windows after power-up carry that wobble.

The windows come from the rate the run itself measures. The bench first plans each window as
six periods at a floor for its band, level and process, about 12 % under what the junction
runs gave at either temperature end (band 0 at 0.20 V: ss 3.55 GHz, tt 4.6 GHz, ff 6.05 GHz;
16.5, 15.5 and 14.5 % less for each band below; 0.50 V 20 % above 0.20 V, less than the least
Kvco/f of 0.68 /V gives), which makes the
windows 1.0..4.9 ns. If any window of that run holds too few edges, the bench runs the
transient once more, but only as far as the last short window. Each window of the repeat is
lengthened to at least six periods at 0.8 of the rate measured over its point's whole span
(its settling and its window) in the first run. Every window of the repeat is resized, not only
the short ones, because the repeat moves each later window against the clock's phase. The
points after the last short window keep their first measurement, since a longer window before
them changes nothing in their own settling. The bench prints how many runs it repeated as
resized_runs. A point whose span holds fewer than two rising edges has a stopped clock, so the
bench fails and names it, and a window that is still short in the repeat fails too. The drift
and DAC runs take their windows from the band table and go through the same check.

We do it this way because a fixed assumption about the rate stops the bench whenever the
oscillator moves by a fifth. The first cut's fixed 3 ns windows held too few edges below about
1.9 GHz and stopped the bench at ss, where band 7 runs at 1.42 GHz. The floors' windows then
stopped it at tt and ss at both temperature ends once every device had junction areas, which
slow the oscillator by up to a quarter ("only 2 rising edges after 9.2e-09 s"). When the
oscillator runs at or above its floors the bench still runs once and costs what it did, and a
slower one costs the repeated part on top. At tt/125 C with the junction areas (run bw_tt_125,
`--out build/bw/vco_tt_125`, schematic) band 0 ran at 4.007 GHz at 0.20 V against its 4.3 GHz
floor, and the windows of bands 0 and 1 at 0.20 V were short. The first four points ran again
(24.1 ns against 92.7 ns for the whole transient), and the run took 243 CPU-s on a loaded
machine. It gave fmin 1.912 GHz, fmax 4.976 GHz and a least overlap of 55.4 % (bands 3 and 4).

Besides its figures the bench prints each corner's margins against the locked rows, which it
reads from the project's copy of the limits (signoff/pennant.limits.toml, rows fout_low,
fout_high and band_overlap). A row missing there fails the bench before it simulates.
fmin_margin_pct is how far fmin lies under fout_low's limit and fmax_margin_pct how far fmax
lies over fout_high's, both in % of the limit, and overlap_margin_pts is the least overlap over
band_overlap's limit in points of a step. A negative margin is a miss. Run bw_tt_125 (above)
printed fmin_margin_pct = 36.256, fmax_margin_pct = 10.587 and overlap_margin_pts = 25.405.

The drift at fixed codes comes from one more transient at the other temperature end in the band
nearest 4 GHz, one level a run: the run at -40 C measures 0.20 V at 125 C and prints
drift_f020_pct, the run at 125 C measures 0.50 V at -40 C and prints drift_f050_pct, each as
hot over cold. Each run then pays one power-up more, not the -40 C run two levels. Both runs
print drift_band, and the two figures belong together only when it is the same band.
The DAC's range is not part
of the rows and costs about 120 CPU-s a run, so it runs only when asked for with
`--at dac_range=1`: one run each at codes 64, 0 and 127 in the band nearest 4 GHz at VCTRL
0.35 V, each starting from its own operating point, because dac7 takes 17..35 ns to settle
after a code step (doc/notes/dac7.md).

The largest step is 5 ps at ss, 4 ps at tt and 3 ps at ff, about 40 steps a period of each
process's fastest point (band 0 at 0.50 V: 4.9, 6.5 and 8.6 GHz). No model or loop figure comes
from this bench, and the rows need f to about 0.1 %. The bench keeps chgtol at its default
instead of the 1e-16 of the other benches (blocks.OPTIONS): with 1e-16 a 12 ns scratch at tt
rejected 939 points for 3075 accepted, and without it the transients accept one point a step. The step was set from
one-point scratch runs of the bench's deck at -40 C against 1e-16 at the old steps: band 0 at
0.50 V ran 0.15 % low at tt with 5 ps and 0.002 % low with 4 ps, and 0.14 % low at ff with
3.3 ps, 0.09 % with 3 ps and 0.06 % with 2.8 ps. At ff/-40 C runs had stopped with "timestep
too small" at 5 ps and at 4 ps with chgtol 1e-16 (see Misses). A run that stops anyway is tried
once more at half its step, and the bench prints how many runs it retried.

### What the bench's loads stand for

The VCO sees its loads only through CK and CKB, and CK through vco_out's output inverter. We
keep every device whose gate sits on CK, as it switches in the loop, and cut the chain one
stage further on.

| net | in the PLL (ip/top/pll.sp) | in the vco bench |
|---|---|---|
| CK | route (15 um), the divider's first cell div_tspc23 (20 gate fins), obuf's input stage (12 gate fins) | the same route, div_tspc23 itself held at /2 (MODIN low, P and HOLD high), obuf with dcc and the 50 fF pin |
| ck1, the first cell's output | the second div23 cell's clock pins (12 gate fins), fcnt's tap (2 fins), 3 um route | MOS-gate capacitors of 7 + 7 fins with S and D on the rails, and the same route |
| CKB | its 5 um route | the same |
| VLB, NBIAS, PBIAS, ICPREF | dac7, bias, the pump's reference input | dac7 and bias themselves, an 8-fin PMOS diode for the pump's input, the routes |
| VCTRL | the loop filter and pump | a PWL source through 1 kOhm with 0.3 pF, and the route |

Cells 1..3 of the divider, divext, fcnt and the detector are left out: none of them has a gate
on CK, and the first cell's clock pins are the same devices whether it divides by 2 or 3. The
cut is worth it because fcnt alone has 168 transistors. On the same header (tt, -40 C,
earlier dac7), band 3 at VCTRL 0.20 V ran at 3.44962 GHz with the loop's deck
(`pennant.blocks` `vco_sweep`, the whole divider with its counter and the detector) and at
3.45000 GHz with this bench's loads, 0.011 % apart, for 43.2 and 19.9 CPU-s (scratch runs
from one run folder, not kept).

### CPU

Each run now takes 104..133 CPU-s against a budget of 150. The runs below are this bench as
committed, each `signoff sim signoff/pennant.toml vco --corner C --at temp=T --out
build/vco14/NAME` (schematic), two at a time on a machine that other simulations shared at a
load of 5..10 on 8 cores, so they run high by the 5..25 % such sharing costs.

| corner | -40 C: run, bands + drift = CPU-s | 125 C: run, bands + drift = CPU-s | before (CI run of 6b49582), -40 / 125 C |
|---|---|---|---|
| tt | h_tt_-40, 100.3 + 14.8 = 115.1 | h_tt_125, 96.9 + 15.1 = 111.9 | 304.1 / 229.5 |
| ss | h_ss_-40, 91.4 + 12.6 = 104.0 | h_ss_125, 93.0 + 12.4 = 105.4 | 278.5 / 201.7 |
| ff | h_ff_-40, 113.6 + 19.2 = 132.8 | h_ff_125, 109.6 + 20.2 = 129.8 | 387.7 / 275.8 |

The six add 699 CPU-s, against 1677 s in the CI run of 6b49582 and 1447 s in that of c017a88.
No run was retried or resized. ff is the dearest, 11 % under the budget on this machine rather
than the 20 % we aimed for; the same code at ff took 141..144 s when the machine's load was
8..10 (runs n4_ff_m40 and f_ff_125 below, with the older band order).

Where the time went, before the change (runs base_tt_m40 and base_ff_m40, the bench as it was,
tt and ff at -40 C): at tt the band transient ran 96.2 ns and accepted 23,232 points (4.1 ps
on a 5 ps limit) for 198 CPU-s, and the drift run 32 s. Of the 96 ns, 56.5 were settling (12 ns
from power-up, seven band changes of 3.5 ns and eight VCTRL steps of 2.5 ns) and 34 were
windows. At ff, 87 ns took 36,146 points, every one at the 2.5 ps limit, and 253 s. Device
evaluation is 92 % of the time (a 10 ns scratch of the ff deck: matrix load 39.1 of 42.5 s), so
a solver change buys nothing (KLU 33.1 s against 30.9 s at tt), and the cost follows the points
and the Newton iterations on them. With chgtol 1e-16 that scratch took 17,254 iterations for
4183 points and rejected 409; with the default, 15,519 for 4020 and rejected one. At ff the cost
hardly moves with the step (37..38 CPU-s for 10 ns at 2.0, 2.5 and 3.3 ps with chgtol 1e-16),
because a longer step takes more iterations.

What each change gave, at -40 C (runs in build/vco14):

| run | change | tt CPU-s | ff CPU-s |
|---|---|---|---|
| base_tt_m40, base_ff_m40 | the bench as it was | 230.0 | 297.6 |
| n1 | filters preset, one VCTRL step, settles 7 / 1.5 / 2.5 ns, floors by level | 177.2 | 213.5 |
| n2 | default chgtol, ff at 3.3 ps | 115.4 | 146.8 |
| n3 | tt at 4 ps, ff at 3 ps, band settle 1.2 ns, drift one level a run | 125.0 | 143.9 |
| n4 | bias and dac7 preset from the bench's own operating point | 125.9 | 144.0 |
| h | every band entered from below, 1 ns after a band and 6 ns after the jump (as committed) | 115.1 | 132.8 |

Run n2 put band 0 at 0.50 V 0.23 % low at tt (5 ps) and 0.15 % low at ff (3.3 ps), which set
the smaller steps of n3. Runs n1..n4 stepped down in frequency through the bands at 0.20 V and
up at 0.50 V. The DAC runs, when asked for, still start 12 ns from power-up and were not run
again (98 s at ss/-40 C before, run m1_ss_-40_dac).

### What the faster bench gives

Against the bench as it was at the same points (runs base_tt_m40 and base_ff_m40 at -40 C, the
CI run of 6b49582 for the other four points' summary figures):

| corner, temp | fmin GHz | fmax GHz | least overlap % | drift % |
|---|---|---|---|---|
| tt -40 | 1.95150 (+0.03 %) | 6.46785 (-0.10 %) | 64.8 (+0.4, pair 4-5) | f020 +0.561 (was +0.432) |
| tt 125 | 1.95943 (-0.13 %) | 6.40680 (+0.08 %) | 61.0 (+1.0, pair 4-5) | f050 +0.017 (was -0.178 from the cold run) |
| ss -40 | 1.40904 (-0.21 %) | 4.89224 (-0.12 %) | 38.5 (+1.3, pair 0-1) | f020 +0.437 (was -0.13) |
| ss 125 | 1.41749 (+0.03 %) | 4.89861 (+0.09 %) | 41.0 (-1.1, pair 0-1) | f050 +0.337 (was +0.21 from the cold run) |
| ff -40 | 2.74315 (-0.03 %) | 8.60631 (-0.10 %) | 75.1 (+0.7, pair 3-4) | f020 +0.982 (was +0.916) |
| ff 125 | 2.76072 (-0.12 %) | 8.39674 (-0.09 %) | 64.7 (-0.4, pair 3-4) | f050 -0.897 (was -0.843 from the cold run) |

At tt and ff at -40 C, where both runs printed every band, the sixteen frequencies moved by
-0.19..+0.03 % at tt and -0.15..-0.01 % at ff, and the overlaps by +0.15..+1.5 points. Every
row is met at all six points with the margins the bench printed: fout_low 7.98 % at worst
(ff/125 C), fout_high 8.72 % (ss/-40 C), band_overlap 8.55 points (ss/-40 C).

### Accuracy

The differences above are the bench's accuracy, which is poorer than the 0.1 % its step was
set for, on the old schedule as on the new. Two slow tails set it:
- After a band change the rate settles in about 2 ns when the band steps up in frequency and in
  about 7 ns when it steps down. At ss/-40 C (scratch runs up and dn from run g_ss_-40's deck,
  band 2 at 0.20 V, 30 ns after the step) band 2 entered from band 3 was 0.22 % low at 0.4 ns
  and within 0.03 % from 1.9 ns; entered from band 1 it was 0.32 % high at 0.4 ns, 0.12 % at
  3.9 ns and within 0.01 % from 6.9 ns. After the jump from band 0 at 0.20 V to band 7 at
  0.50 V (scratch run reset) band 7 ran 0.20 % fast in a window 4..7 ns after it, 0.10 % 6..9 ns
  after and 0.02 % 8..11 ns after. The old zigzag stepped down at every band change and waited
  3.5 ns, so its frequencies sat about 0.1 % high; the order of runs n4 and f_*, which
  stepped down at 0.20 V after 1.2 ns, put the 0.20 V frequencies at ss/-40 C 0.13..0.44 % above this bench's
  (runs f_ss_-40 and h_ss_-40) and the overlaps 1.5..2.8 points low.
- After power-up the rate wobbles by about +-0.2 % for 10 ns and more (The vco bench), so the
  first window of each transient (band 7 at 0.20 V, fmin) and the drift run's one point carry
  up to about 0.3 %. The drift figures therefore hold to about 0.3 points; they moved by
  -0.05..+0.57 points here.

Band 7 at 0.50 V, the point after the jump, feeds the overlap of bands 6 and 7 and sits about
0.1 % high (0.15 % at ss/-40 C against run f_ss_-40, which entered it from below), which
raises that overlap by about one point. Waiting 8 ns there would cost about 5 CPU-s at ff.

## Temperature drift at fixed codes

The first cut ran 10 to 13 % faster at 125 C than at -40 C with an ideal DAC current. Ring
scratch, tt, band 3, VCTRL 0.35 V:

| case | -40 C GHz | 125 C GHz | drift |
|---|---|---|---|
| first cut, ideal 40 uA into VLB | 3.964 | 4.414 | +11.4 % |
| first cut, G, tail and injection tail held by ideal currents (212, 668, 69 uA) | 3.799 | 4.235 | +11.5 % |
| first cut, bias and dac7 at code 64 | 3.757 | 4.630 | +23.3 % |
| this cut, bias and dac7 at code 64 | 3.938 | 3.945 | +0.2 % |

Cause: the devices themselves. With every bias current held, the drift is the same, so the fixed
part RG and the load-bias branch add almost nothing (I_G moved +2.6 %, the tail +6 %). At the
balanced point the diode and cross-coupled pair carry only the difference between half the
tail and the load source (4 uA a side at -40 C, 40 uA at 125 C), and the PMOS thresholds fall
as it warms, so the loads get faster. On top of that, the bias's own law reaches the cell
through VLB and NB: the constant-gm reference makes dac7's current at code 64 rise from 33.4 to
49.2 uA at tt (26.4 to 36.2 at ss, 43.9 to 68.2 at ff; operating point of bias and dac7,
scratch), which doubles the drift of the real chain.

Sensitivities (first cut, ideal currents, ring scratch): +10 % on I_G gives +5.1 % of f at
-40 C and +5.8 % at 125 C; +10 % on the tail gives +3.6 % and +1.8 %.

Fix: RB and RG are gone, and the non-DAC part of NB is the CTAT source (Vsg of a weakly
inverted slvt PMOS over RCB). Its current falls by about two thirds over the range (tt 13.9 to
4.4 uA) and cancels both the devices' rise and the DAC's. Because the compensation includes
dac7's present temperature law, a change of the bias's or the DAC's temperature law must be
answered by re-trimming RCA/RCB here. With an ideal, temperature-flat DAC current this cell
would run slower when hot.

Drift at fixed codes from the vco bench's runs at -40 C (band nearest 4 GHz, DAC 64, real bias
and dac7, whole VCO with its loads), at VCTRL 0.20 and 0.50 V:

| corner | band | earlier dac7 (2-fin reference copies, Rref 40k) | dac7 with 4x reference copies (Rref 10k) | RG 1.6 kOhm, bias core 4x |
|---|---|---|---|---|
| tt | 3 | +1.23 / +0.20 % (run tt_m40_b) | +2.57 / +1.22 % (run tt_m40_d) | +1.32 / +0.24 % (run r16_tt_-40) |
| ss | 1 | -3.25 / -2.39 % (run ss_m40_a) | -2.43 / -1.75 % (run ss_m40_d) | -3.32 / -2.29 % (run r16_ss_-40) |
| ff | 5 | no run | +7.83 / +4.22 % (run ff_m40_e) | +5.65 / +2.41 % (run r16_ff_-40) |

The first cut's bench gave +0.47 % at tt and +3.45 % at ff at 0.35 V. The dac7 with 4x
reference copies, changed during this work, raises I_DAC when hot (VLB at code 64, ff/125 C:
0.3012 V against 0.3080 V with the earlier dac7, operating point of the bench's reference
deck), which moves every hot figure up: ff/125 C band 7 at 0.20 V runs at 3.0357 GHz with it
and 2.9619 GHz with the earlier dac7 (one-window scratch runs from run ff_125_a's folder). The
CTAT trim (RCA/RCB) was made against the earlier dac7.

### The trim on junctions, with a flat DAC

dac7 now takes its reference from a resistor ratio of VDD (doc/notes/dac7.md), so I_DAC no longer
rises with temperature, and only the devices' own speed-up (+11.5 % with every current held) is
left to cancel. With NBP still 3:8 and RCB 29k, NB lost a quarter of its current at 25 C. We took
NBP to 4:8 (the DAC part of NB about 20 uA, flat) and set RCB from scratch runs of the whole VCO
at band 3, DAC 64, VCTRL 0.20 / 0.50 V, both ends in one run (schematic, a copy of the tree with
the capbank not yet retrimmed):

| RCB | tt drift | ss drift | ff drift |
|---|---|---|---|
| 29k | +3.05 / +1.53 % | not run | not run |
| 21k | -0.78 / -1.23 % | -1.33 / -0.44 % | -0.56 / -2.35 % |

RCB 23k centres the three corners. The vco bench then gave (band nearest 4 GHz, DAC 64, scratch
runs b3_C_-40 on the final netlist): tt +0.51 / -0.23 % (band 3), ss -0.11 / +0.26 % (band 1),
ff +0.92 / -0.83 % (band 5). Every corner now drifts less than 1 % at fixed codes, where the
second cut drifted up to +5.65 % at ff; that is what lets the DAC's span and step shrink.

The price is a supply path: VREF, and so I_DAC, follows VDD. At tt (band 3, DAC 64, VCTRL held
at 0.35 V) f is 3.75599 / 3.78845 / 3.81932 GHz at 0.693 / 0.700 / 0.707 V, 0.84 % of f for
1 % of VDD (4.5 GHz/V), of which about 0.44 % comes through I_DAC (the DAC's elasticity, dac
bench) and the rest from the ring's own loads (scratch runs of one VCO point, schematic). dac7's
2 pF on its divider tap puts a 3 MHz pole on that path; below it the loop must take supply
ripple out like any other disturbance. Neither the spur nor the noise bench models it yet.

## Runs

Every run below is `signoff sim signoff/pennant.toml vco --corner C --at temp=T --out
build/vco/NAME` on the schematic; runs ss_*_a, ff_*_a, ss_*_c and ff_*_d added `--at
dac_range=1`.

| name | tree | step | windows | notes |
|---|---|---|---|---|
| tt_m40_b, tt_125_b | earlier dac7 | 5 ps | ss floors, 2 ns least | first settle 7 ns |
| ss_m40_a, ss_125_a | earlier dac7 | 5 ps | ss floors, 2 ns least | first settle 7 ns; DAC range |
| ff_m40_a, ff_125_a | dac7 with 4x copies | 5 ps, retry at 4 ps | ss floors, 2 ns least | first settle 7 ns; ff_m40_a's band transient stopped at 5 ps and ran at 4 ps, and its code-0 DAC run then failed the settling check (0.22 % within 7..9 ns) |
| ss_m40_c, ss_125_c | dac7 with 4x copies | 2.5 ps | ss floors, 2 ns least | DAC range |
| ff_m40_d, ff_125_d | dac7 with 4x copies | 2.5 ps | ff floors, 2 ns least | DAC range |
| tt_m40_d, tt_125_d, ss_m40_d, ss_125_d, ff_m40_e, ff_125_e, tt_125_f | dac7 with 4x copies | as the bench | as the bench | RGV/RGP 3.3 kOhm |
| r16_C_T (tt, ss, ff at -40 and 125 C) | dac7 under rework, bias core 4x | as the bench | as the bench | RGV/RGP 1.6 kOhm, the bench as it then stood |
| base_tt_m40, base_ff_m40 | as committed before the bench's CPU work | 5 / 2.5 ps | floors by process | the bench before the change, in build/vco14 |
| n1..n4 at tt and ff, -40 C; f_tt_125, f_ff_125, f_ss_-40, f_ss_125 | the same | see CPU | floors by level | steps of the bench's CPU work; n4 and f_* down through the bands at 0.20 V, up at 0.50 V |
| g_ss_-40, g_ss_125 | the same | 5 ps | floors by level | up through the bands at 0.20 V, down at 0.50 V |
| h_C_T (tt, ss, ff at -40 and 125 C) | the same | 4 / 5 / 3 ps | floors by level | the bench as committed (CPU) |

## Junctions and the band plan

With junction areas on every device (doc/notes/junctions.md) the second cut's band 0 ran at
0.77x and band 7 at 0.95x of the bare schematic (vco bench on junctions, runs j0_ff_* and j1_*:
ff/125 C 2.78 / 6.83 GHz against 2.94 / 8.87, ss/-40 C top 3.73 GHz). Both ends move by the
same fixed capacitance. Each ring node gains about 8.4 fF of drain junctions (270 fins), and in
band 0 every open capbank switch leaves its plate's junctions (18..102 fins) in series with its
capacitor, about 11 fF more. From the band centres (1/f against capacitance, calibrated on the
bare schematic) band 0 held about 65 fF a node before and 85 fF after, band 7 about 169 and
178 fF. A faster ring would move both ends together and leave the ratio at 0.81 of what the
corners need. Growing the steps alone would eat the overlap, because the tuning over the window
stays at Kvco/f 0.70..0.84 /V.

We took the fixed capacitor down instead, so that band 0's total is back where it was, and
re-solved the switched terms for equal steps by the inclusion and exclusion rule above. The
DAC's flat reference and the new CTAT trim also narrowed the spread between corners: ss now
runs as fast hot as cold, and at ff the bottom band runs 0.7 % faster hot than cold (5 % in the
bare second cut). So the
bare schematic's ratio, about 1.15 a step at tt, covers the range again, with no change to the
tuning, the slope resistors or the loop's ICP range. Each pass below is a set of vco bench runs
on a copy of the tree (first settle 14 ns and floors 0.7x, as the bench then stood; schematic):

| pass | Cfix fF | ss fmax GHz | ff fmin GHz | least overlap % | note |
|---|---|---|---|---|---|
| second cut on junctions | 36.5 | 3.73 (ss/-40) | 2.65 (ff/-40) | 45.6 (ss/-40) | runs j0_ff_*, j1_* |
| b1 | 15.3 | 5.26 (ss/-40) | 2.83 (ff/-40) | 25.8 (ss/-40) | steps 13.2..18.7 % at ss: the c0 term too large |
| b2 | 16.5 | 5.14 (ss/125) | 2.79 (ff/-40) | 35.4 (ss/-40) | even steps at tt, 14.9..15.5 % |
| b3 | 19.0 | 4.90 (ss/-40) | 2.75 (ff/-40) | 37.0 (ss/-40) | the top pulled down 4 % and the bottom 1.5 % to balance the margins |

Pass b3 is the netlist as committed. Its margins are +8.8 % on fout_high (ss), 7.8 % on
fout_low (ff/125 C) and 7.0 points on band_overlap (ss/-40 C). The doubled wire loads of the
wire-load study add fixed capacitance, so they will cost some of the top margin and give back
overlap. The steps are 14.4..16.7 % at ss, 14.9..15.5 % at tt and 13.3..14.3 % at ff: the bank's
capacitors follow cscale while the junctions and gates do not.

The VCO's highest rate, which the divider must count, is 9.86 GHz (ff/-40 C, band 0, VCTRL at
the 0.735 V rail, DAC code 127; 9.59 GHz at VCTRL 0.60 V; scratch run of the whole VCO deck,
schematic).

## Corners (vco bench, DAC 64, whole VCO, schematic)

The cells at 3x with the bias filters, the capbank of pass f4, the NB bypass as a transmission
gate and the reworked nocg and npf (doc/notes/npf.md): runs g1_vco_C_T in build/h/vco
(`signoff sim signoff/pennant.toml vco --corner C --at temp=T`), three at a time on a machine
that other simulations shared. The margins are the bench's own prints: fmin under 3.0 GHz and
fmax over 4.5 GHz in % of the limit, the least overlap over 30 % in points. The drift is the
band nearest 4 GHz at fixed codes, hot over cold, at 0.20 V from the run at -40 C and at 0.50 V
from the run at 125 C.

| corner, temp | fmin_ghz | fmax_ghz | least overlap % | margins fmin / fmax / overlap | Kvco/f /V | steps % | drift, band | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt -40 | 1.911 | 6.522 | 59.5 | 36.3 % / 44.9 % / 29.5 | 0.755..0.799 | 14.91..15.74 | +0.94 % (band 3) | 170 |
| tt 125 | 1.938 | 6.382 | 57.9 | 35.4 % / 41.8 % / 27.9 | 0.708..0.778 | 14.21..15.17 | -0.53 % (band 3) | 157 |
| ss -40 | 1.377 | 4.913 | 38.2 | 54.1 % / 9.2 % / 8.2 | 0.704..0.748 | 15.43..16.57 | +0.54 % (band 1) | 150 |
| ss 125 | 1.394 | 4.873 | 41.3 | 53.5 % / 8.3 % / 11.3 | 0.692..0.765 | 14.90..16.35 | -0.72 % (band 1) | 158 |
| ff -40 | 2.709 | 8.710 | 64.9 | 9.7 % / 93.5 % / 34.9 | 0.796..0.842 | 13.02..16.13 | +1.21 % (band 5) | 197 |
| ff 125 | 2.741 | 8.381 | 56.3 | 8.6 % / 86.2 % / 26.3 | 0.711..0.780 | 12.37..15.36 | -0.94 % (band 5) | 198 |

Every row is met at all six points: fout_low 2.741 GHz at worst (ff/125 C, 8.6 % of margin),
fout_high 4.873 GHz (ss/125 C, 8.3 %), band_overlap 38.2 % (ss/-40 C, 8.2 points). No run was
retried, resized or rerun unsettled. The first cut gave 2.764 GHz, 4.894 GHz and 37.2 % (clean-
clone CI run of 6b49582), so every margin is about where it was. On the plain 3x nocg and npf
(runs f8_vco_C_T) the same netlists gave 2.726 GHz, 4.877 GHz and 38.9 %. The bench costs
150..198 CPU-s a run here, against 104..133 s for the first cut's runs h_C_T on a machine
loaded alike; where the time goes was not looked into.

## The band-capacitor fault
With the cells at 3x, tests/faults/capbank_cross.patch writes Cse, the term of bands 6 and 7,
as 154.51 fF for 54.51 fF (a stray leading digit). On a patched copy of the tree (the cells
at 3x with the plain 3x nocg and npf, before their rework; runs fault2_C_T in build/h/vco of
`signoff sim signoff/pennant.toml vco`) the bench opened a gap between bands 5 and 6 and
band_overlap missed at tt/125 C (-21.6 %), ss/-40 C (-33.2 %) and ff/-40 C (-16.0 %), with no
unsettled rerun (175..290 CPU-s). signoff's faults check and the other three points were not
run. A first form with the decimal point one place off (545.1 fF) left band 6 unsettled even
with doubled settles (2.591 then 2.617 GHz, run fault_tt_125), so the row had no value: that
plate's tie and capacitor have a time constant of 36 ns.

Before that it wrote 71.99 fF for 17.99 fF (two digits swapped), and the rest of this section
is about that form. On a patched copy of the tree the vco bench at tt/125 C gave a
least overlap of -34.91 % (a gap between bands 5 and 6) and fout_high 6.388 GHz, so
band_overlap fails; without the patch the same point gives 60.0 %. In the clean-clone CI run of
6b49582 signoff's faults check caught it.

On the bench as it now stands (a copy of the tree with the patch applied, `signoff sim
signoff/pennant.toml vco --corner tt --at temp=125 --out build/fault_h_tt_125` in
build/vco14/fault_tree) the least overlap was -34.42 % (bands 5 and 6) and band_overlap missed,
with fmin 1.544 GHz. Bands 6 and 7 ran under their floors, so the run was resized once and took
134.0 CPU-s. The committed order of runs n4 and f_* did not get that far: it stepped down from
band 5 to band 6 at 0.20 V, and band 6 failed its settling check 1.2 ns later (1.7572 then
1.7527 GHz, run build/fault_tt_125 in the same copy), so the rows were not measured. The faults
check of signoff (six runs) was not run.

## Tuning table (tt, DAC 64, whole VCO, schematic)
Runs g1_vco_tt_-40 and g1_vco_tt_125.

| band | -40 C: f(0.20 / 0.50 V) GHz | Kvco/f /V | 125 C: f(0.20 / 0.50 V) GHz | Kvco/f /V |
|---|---|---|---|---|
| 0 | 5.200 / 6.522 | 0.755 | 5.161 / 6.382 | 0.708 |
| 1 | 4.519 / 5.682 | 0.763 | 4.512 / 5.596 | 0.718 |
| 2 | 3.911 / 4.931 | 0.772 | 3.927 / 4.886 | 0.729 |
| 3 | 3.396 / 4.288 | 0.777 | 3.424 / 4.274 | 0.739 |
| 4 | 2.932 / 3.707 | 0.782 | 2.969 / 3.718 | 0.750 |
| 5 | 2.545 / 3.220 | 0.784 | 2.578 / 3.237 | 0.759 |
| 6 | 2.203 / 2.793 | 0.790 | 2.234 / 2.814 | 0.769 |
| 7 | 1.911 / 2.429 | 0.799 | 1.938 / 2.447 | 0.778 |

Steps between centres: 14.91..15.74 % at -40 C, 14.21..15.17 % at 125 C.

## DAC range (whole VCO, dac7 codes 0 and 127 against 64, band nearest 4 GHz, VCTRL 0.35 V)

With the cells at 3x, the bias filters and the reworked N-path cells, the dac bench (runs
g1_dac_C_T in build/h/vco, schematic) gives every code step and the range at the end codes,
nominal and over its ten seeds:

| corner, temp | band | f at code 64 GHz | step_pct, nominal and 10 seeds | code 0 / 127 against 64 | unsettled reruns | CPU s |
|---|---|---|---|---|---|---|
| tt -40 | 3 | 3.8738 | 0.1080..0.1710 % | -9.24 / +8.33 % | 0 | 156 |
| tt 125 | 3 | 3.8591 | 0.1102..0.1866 % | -9.77 / +8.53 % | 0 | 117 |
| ss -40 | 1 | 3.8663 | 0.0955..0.1550 % | -8.36 / +7.41 % | 0 | 132 |
| ss 125 | 1 | 3.8415 | 0.0992..0.1732 % | -9.02 / +7.72 % | 0 | 90 |
| ff -40 | 5 | 4.0440 | 0.1175..0.1788 % | -9.71 / +8.91 % | 0 | 169 |
| ff 125 | 5 | 4.0308 | 0.1189..0.1965 % | -10.26 / +9.10 % | 0 | 127 |

Row dac_step holds at every corner and both ends, 0.096..0.197 % of f against 0..0.3 %
(0.103..0.194 % for the first cut; 0.097..0.196 % on the plain 3x N-path cells, runs
f8_dac_C_T), and the range at the end codes is -8.36 / +7.41 % at worst (ss/-40 C), where the
first cut gave -8.25 / +7.43 %. The text below is the first cut's.

On junctions, with dac7's flat reference and linear law, the one run made gives -8.25 / +7.43 %
at ss/-40 C (band 1, 3.814 GHz at code 64; run build/vco/m1_ss_-40_dac, schematic), where the
second cut below was shortest. The tracking now needs about +-4 % (drift under 1 % plus the 3 %
spent pulling the lock point inside VL..VH). The table below is the second cut's, on the bare
schematic:

| corner, temp | band | f at code 64 | code 0 | code 127 | run |
|---|---|---|---|---|---|
| ss -40 | 1 | 3.767 GHz | -10.74 % | +9.26 % (short of +10.5) | ss_m40_c |
| ss 125 | 0 | 4.262 GHz | -17.01 % | +13.41 % | ss_125_c |
| ff -40 | 5 | 4.080 GHz | -12.30 % | +10.97 % | ff_m40_d |
| ff 125 | 6 | 3.789 GHz | -13.90 % | +14.65 % | ff_125_d |

With the earlier dac7, ss gave -10.81 / +9.23 % at -40 C and -17.01 / +13.21 % at 125 C (runs
ss_m40_a, ss_125_a). At tt the range was measured only on the cell with an ideal current
(func_vco, band 3, VCTRL 0.35 V, tt, I_DAC 24 / 40 / 56 uA: 3.254 / 3.801 / 4.254 GHz, -14.4 /
+11.9 %). The DAC moves f least when cold, because the CTAT part of NB is largest then (about
14 uA at -40 C against 4.4 uA at 125 C at tt) and the DAC's share of NB smallest. So the upper
range misses at ss/-40 C, and the lower range is widest hot.

## Misses and open points
Items 1 to 4 were the second cut's on the bare schematic and are closed: the overlap by RGV and
RGP at 1.6 kOhm (attempts below), fout_low at ff/125 C by the same and by the band plan on
junctions, the DAC range at ss/-40 C by the flat DAC and the new trim (DAC range above), and
R14's band 0 at ss, which now reaches about 4.59 GHz at VH at code 64 (4.90 GHz at 0.50 V).
5. ff/-40 C stops: with the bench's loads, runs stopped with "timestep too small" at 5 ps (at
   46.1 ns of the band transient, run ff_m40_a, and at 10.2 ns of a two-point scratch) and at
   4 ps (5.7 ns of the scratch). The same scratch ran through at 5 ps with either div_tspc23 or
   obuf and dcc replaced by MOS-gate capacitors, so the stop needs both; its node was not
   found. The last accepted points before the stop held only ordinary edges (nocg's q2, CKB).
   ff ran at 2.5 ps. With chgtol at its default the bench runs ff at 3 ps; no run at 3 ps has
   stopped so far (CPU), and a 10 ns scratch of the band deck ran through at 4 ps.
6. func_vco and func_vcocell pass at tt with the cells at 3x (runs g1_func_vco_tt and
   g1_func_vcocell_tt); they were not run at ss or ff, where their fixed filter starting
   values are a few tens of mV off.
7. The drift run's hot frequencies sat 0.13 % under the same points of the hot run's own table
   on the second cut (tt band 3, runs tt_m40_d and tt_125_d). The cause was not found; it moves
   an overlap by about one point.
8. At ss/125 C on junctions the frequency still drifted about 0.15 % a ns 10 ns after power-up
   (band 0, VCTRL 0.20 V), so the bench's first settle was 12 ns. Part of it was the N-path
   filters charging from zero; the bench now presets them (The vco bench) and settles 7 ns. At
   ss the rate still falls about 0.1 % a ns 7..8 ns after power-up (run f_ss_125), alike with
   the trim held by a source and with the cells' bias nodes preset (scratch runs k6 and s1 from
   that run's deck), while VLB rises 0.4 mV over 4..8 ns. Its cause was not found.

### Attempts on band_overlap

Scratch runs of the bench itself (`pennant.vcobench` on a copy of a run folder's cells.spice
with the change and that run's header: ss_m40_c for ss/-40 C, ss_125_d, tt_*_d and ff_*_e;
not kept). ip/vco_cell.sp is unchanged. Each attempt changes RGV and RGP together, which set
Kvco/f.

| attempt | corner, temp | Kvco/f /V | least overlap % | fmin / fmax GHz | drift 0.20 / 0.50 V | DAC 0 / 127 |
|---|---|---|---|---|---|---|
| 3.3 kOhm (as drawn) | ss -40 | 0.566..0.582 | 14.8 | 1.456 / 4.694 | -2.43 / -1.75 % | -10.74 / +9.26 % |
| 3.3 kOhm (as drawn) | tt 125 | 0.586..0.607 | 28.1 | 2.061 / 6.345 | | |
| 1: 2.4 kOhm | ss -40 | 0.619..0.637 | 25.8 | 1.451 / 4.755 | -2.42 / -1.70 % | |
| 1: 2.4 kOhm | tt 125 | 0.640..0.661 | 39.9 | 2.054 / 6.424 | | |
| 2: 1.6 kOhm | ss -40 | 0.685..0.705 | 39.4 | 1.445 / 4.831 | -2.39 / -1.66 % | -10.65 / +9.16 % |
| 2: 1.6 kOhm | ff -40 | 0.816..0.833 | 74.4 | 2.793 / 8.776 | +8.11 / +4.11 % | |
| 2: 1.6 kOhm | ss 125 | 0.710..0.747 | 45.7 | 1.415 / 4.756 | | |
| 2: 1.6 kOhm | ff 125 | 0.679..0.700 | 52.6 | 3.011 / 9.011 | | |
| 2: 1.6 kOhm | tt -40 | 0.758..0.768 | 64.8 | 1.990 / 6.474 | +2.74 / +1.20 % | |
| 2: 1.6 kOhm | tt 125 | 0.702..0.727 | 54.3 | 2.046 / 6.523 | | |

Attempt 2 meets the overlap at every corner and both ends (39.4 % at worst, ss/-40 C) and
leaves the drift and the DAC's range where they were. It raises Kvco/f by about 20 % at every
corner (0.68..0.83 /V against 0.56..0.70), with the same spread, so the pump's calibration, the
model's tables and the loop move with it, and the top of band 0 at 0.50 V reaches 8.87 GHz at
ff/125 C. The band search never visits band 0 at ff (band 1 runs above 6 GHz there), so the
divider is not asked to count it. Attempt 2 is now in ip/vco_cell.sp, and the runs r16_* of
the bench confirm it (Corners). func_vco and func_vcocell were not re-run with it.

## Design failures met (cause and fix)
1. First cell: VCTRL only on the tail with a symmetric load biased from VLB. f moved 2 % over
   0..0.7 V, because the load's conductance sets the delay. Fix: VCTRL moves G and the tail.
2. A PMOS on VCTRL feeding the tail starved the pair at low VCTRL. Fix: the complementary pair
   moved into G, and a cross-coupled PMOS pair restores the gain.
3. All of G from the DAC gave -31/+24 % over I_DAC 24..56 uA. Fix: part of NB is not from the DAC.
4. Kvco/f 1.19 /V with capbanks (first VCTRL sizing). Fix: smaller VCTRL devices.
5. Drift +11 % (ideal DAC) and +23 % (real bias): devices and the bias law, see above. Fix: the
   CTAT part of NB. A first CTAT source with NC1 at 1 uA on 2 fins fell only 15..20 % and left
   +12 %; at 0.2 uA on 8 fins it falls by two thirds.
6. Kvco/f 0.49..0.91 /V: thresholds of the VCTRL devices. Fix: 3.3 kOhm source resistors (the
   CTAT bias also moves less with process): 0.57..0.70 /V.
7. The corners' spread at fixed temperature is wider once the drift no longer offsets it (slow
   corner hot, fast cold), so the band plan needs a wider span: r 1.113 to 1.147, Cfix 47 to
   36.5 fF, then each term trimmed for equal steps.
8. Bench: `--at band=7,vctrl=0.5` reads as one sweep; use one `--at` per parameter. ngspice's
   parser rejected `cond ? -dv : dv`, written as `dv*(1-2*(cond))`.
9. Bench: the first stand-in for the divider's second stage was an inverter of 7 + 7 fins
   whose output carried only its own drains. The band transient stopped with "timestep too
   small" at tt/-40 C at 5 ps (12.4 ns) and at 4 ps (4.2 ns, run tt_m40_a). With MOS-gate
   capacitors of the same fins in its place the same deck ran through at both steps.
10. Bench: at ss the first cut's 3 ns windows held only two rising edges a half in bands 6 and
    7 (1.4..1.7 GHz), so the bench stopped there. Fix: windows sized from the process's floor,
    six periods at the lowest frequency a band can reach.
11. Design: `band_overlap` missed at ss (Misses, item 1). Fix: RGV/RGP 1.6 kOhm.
12. Design: with junction areas on every device the top band fell to 0.77x and the bottom to
    0.95x (fout_high 3.73 GHz at ss/-40 C), because the junctions are a fixed capacitance on
    every ring node and behind every open capbank switch. Fix: Cfix 36.5 to 19 fF and the
    switched terms re-solved for equal steps (Junctions and the band plan).
13. Bench: on junctions the floors of item 10 stopped the bench at tt and ss ("only 2 rising
    edges"). Fix: a window too short for the rate the run shows is sized from that rate and the
    run repeated up to it (blocks.sized_frequencies); a clock that stops still fails.
14. Bench: at ss/125 C the first window failed its settling check from power-up at 8.5 ns
    (Misses, item 8). Fix: first settle 12 ns.
15. Design: the first trim on a flat DAC (NBP 3:8, RCB 29k) left NB a quarter short at 25 C
    and the drift at +3 %. Fix: NBP 4:8 and RCB 23k.
16. Bench: 202..388 CPU-s a run on junctions against a budget of 150. Cause: 12 ns
    from power-up in two transients of the run at -40 C, 3.5 ns after each band change and
    2.5 ns after each of eight VCTRL steps, and chgtol 1e-16, which rejected a third of the
    points. Fix: the presets and the order above, the default chgtol with a step for each
    process, and the drift one level a run (CPU).
17. Bench: stepping down through the bands with 1.2 ns to settle put the 0.20 V frequencies at
    ss/-40 C 0.13..0.44 % high and the overlaps 1.5..2.8 points low, and with the capbank_cross
    fault band 6 failed its settling check. Cause: the rate settles in about 7 ns after a step
    down in frequency and in about 2 ns after a step up. Fix: every band entered from below,
    with one jump between the levels (Accuracy).

18. Benches: with the bias filters in, every run with uic started their 20 pF at zero, so
    func_vcocell found no four periods at any step and func_vco's measures failed (runs fvc0,
    fv0). Fix: the filters start at their settled voltages (Starting the filters in a run).
19. Bench: the dac bench stepped VLB within one transient, and the bypassed filters lagged the
    steps by tens of ns: f moved 0.04 % over the four levels and step_pct came out
    -0.0017..0.0011 % (row dac_step missed, run dac0 at tt/125 C). Fix: one run a level.
20. Design: the cells at 3x with the same wire loads left 31.2 % of overlap at ss/-40 C (1.2
    points of margin) with steps of 14.8..17.8 %. Fix: Cfix 63.5 fF and the c0 terms 2 % down
    (Bands at 3x).
21. Design: with NB filtered the drift at fixed codes at 0.20 V rose by 0.55..0.9 points
    (tt +1.12 %, ff +1.53 %). Fix: RCB 3.67k (Drift at fixed codes).
22. Design: the NB bypass as an rvt NMOS alone had 0.25..0.4 V of gate drive on NB and ran at
    39 kOhm at ss/-40 C (0.8 us with 20 pF). Fix: an rvt transmission gate with its own
    inverter, 0.40..0.83 kOhm.
23. Bench: func_vco left VDD out of its .ic, so with uic Cf's plate on VDD started at 0 V, VLB
    jumped to 0.98 V and f fell 7 % over the run (func_ok 0, run f5_func_vco_tt). Fix: the
    supplies in the .ic. The same slip in a scratch deck with the VCO on its own supply put
    band 3 8 % low.
24. Bench: run from power-up a level at a time, the dac bench's first level at ss/-40 C had not
    settled in 6..8 ns (0.21 % between the halves, run f4_dac_ss_-40): the N-path filters
    charged from zero and moved f by 0.5 % over 6..12 ns (scratch runs scr_l0..scr_l2 in that
    run's folder). Fix: the N-path filters start at the rings' balanced level, and a level still
    settling runs once more with twice the time.

25. Fault: the capbank_cross patch no longer applied to the 3x capbank. Its first 3x form
    (Cse 545.1 fF) slowed band 6 past the bench's doubled settles, so the row had no value
    (The band-capacitor fault). Fix: Cse 154.51 fF, about the old slip's size against the node.

## capbank_cross undecided at three points
In the clean-clone CI run of e882dc2 the capbank_cross fault was not caught as signoff counts
it: at ff/-40 C, ss/-40 C and ss/125 C the faulty copy's vco bench stopped with "the oscillator
has not settled" (band 7 after power-up at ff, band 5 at ss, 0.2 % between the window's halves)
instead of printing an overlap, so band_overlap had no value there. The swapped capacitor makes
the ring slower to settle than the bench's shortened schedule allows. Fix: a transient whose
window has not settled is run once more with every settle doubled and must settle then; the
bench prints unsettled_reruns. A healthy run never takes the second transient, so its CPU is
unchanged.
With the fix, the faulty copy at the three points (runs /tmp/fv/build/f_ss_-40, f_ff_-40,
f_ss_125 of `signoff sim ... vco`, the patch applied to a copy) took the second transient once
each and missed band_overlap at -47.6, -32.2 and -38.6 % (274..378 CPU-s). The other three
points and signoff's faults check were not rerun after the fix.
