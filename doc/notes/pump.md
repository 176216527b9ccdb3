# Pump path: bias, pfd, cp, lf

The reference currents, the phase-frequency detector, the charge pump with its preset, and the
loop filter. Every figure below is from a schematic simulation (transistor netlists with
estimated wire loads, ngspice 45 with the kit's BSIM-CMG models) of the standalone benches in
`benches/func/`, run with `signoff sim` as given beside each table. Corners: tt (0.70 V, 25 C,
rscale 1, cscale 1), ss (0.665 V, 125 C, rscale 1.2, cscale 1.1), ff (0.735 V, -40 C, rscale
0.8, cscale 0.9), wire_scale 1.

## Ports
| block | ports |
|---|---|
| bias | EN NBIAS PBIAS ICPREF VDD VSS |
| pfd | REF FB RST UP UPB DN DNB VDD VSS |
| cp | UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD VSS |
| lf | VCTRL NC1 VSS (R1 VCTRL NC1, C1 NC1 VSS, C2 VCTRL VSS) |

## How the blocks work
The detector has one dynamic true-single-phase flip-flop per input, with D tied to VDD. X
precharges high through a weak PMOS stack while the clock and the internal reset rs are low;
the clock's rising edge with X high pulls Y low, so UP (not Y) rises. rs pulls X low, which
pulls Y high and ends the pulse; UP stays low until the clock has fallen and X has precharged
again. Weak keepers on Y leave no floating node. The reset is an AOI21 and an inverter:
rs = AND(u1, d1) OR RST. The external RST enters only through a PMOS in series with the AOI's
pull-up and a one-fin NMOS on r1, so it adds nothing to the normal reset loop
u1 -> r1 -> rs -> X -> Y -> u1. That loop sets both pulses' width at zero skew (about 32 ps at
tt), so the pump turns fully on before the reset removes it. RST high holds both flip-flops in
reset: UP = DN = 0 for as long as it is high (review R11). UP comes from u1 through an
always-on transmission gate and UPB through an inverter, so the pair crosses together.

Gate delays alone spread 1.7x from ss (hot) to ff (cold), more than the 25-40 ps window
allows, so one step of the loop is held to a current instead. rs pulls X low through a
two-fin slvt device whose gate is the diode of a small constant-gm core inside the detector
(a copy of the bias block's core, about 10 uA). That current moves only about 1.15x from ss
to ff, as the bias block's NBIAS does, so this step spreads far less than a gate delay. At one
process the core's current rises about 2x from -40 to 125 C; the mirror is slvt against the
lvt diode, which takes out most of that slope, so the crossings (ss cold, ff hot) stay inside
too. The other steps of the loop were made faster to leave room for the starved one. The width
then stays within 26..39 ps at all four ends of process and temperature.

The pump's reference diode carries ICPREF; a code bank copies it with 5 + ICP fins against the
diode's 8 into an NMOS diode, so Icp = (5+code)/8 x 1.5 x ICPREF (16.8 uA at code 3; 2 x ICPREF,
22.5 uA, until the VCO went to 3x, see below). That diode feeds the DN sink and, through a PMOS diode, the UP source, so UP and DN come from one copy of
the code. The source and sink run all the time and are steered into VCTRL or into a dummy node
DUM, which two unity-gain followers (NMOS and PMOS input) hold at VCTRL. A replica loop (half
copies of source, both switches and sink, with a two-half amplifier) sets the sinks' gate so
that DN equals UP at the present VCTRL.

The preset (review R12) drives both VCTRL and C1's node NC1. PRESET high powers a 0.5 kOhm
ladder of VDD (1.4 mA at tt, only while presetting; taps VL 0.386, VPRE 0.5 and VH 0.614 of
VDD). Its Thevenin resistance (125 Ohm at VPRE) and the switch to NC1 (about 35 Ohm) charge C1
with a time constant of about 10 ns at tt, so both nodes are within 2 mV of the tap about
50 ns after PRESET rises. The ladder switches (720 and 540 fins of rvt, about 12 Ohm each) are
counted in the end resistors; they are rvt because their leakage flows into DUM while PRESET
is low. Static gates decode PRESET and PSEL (00 VPRE, 01 VL, 10 and 11 VH) into one-hot gate
pairs, buffered, and each tap has its own slvt transmission gate to NC1 (192 + 192 fins) and
to VCTRL (32 + 32 fins, about 0.2 kOhm). With PRESET low the ladder is unpowered and a small
T-switch ties it to DUM, so no node floats and the open switches see only the follower's
offset. The loop filter is R1 6.8 kOhm in series with
C1 64 pF (zero 366 kHz) and C2 3.2 pF across VCTRL (pole 7.7 MHz); the model reads R1, C1 and
C2 by name.

## What was built
- `ip/bias.sp` (20 transistors): beta-multiplier constant-gm core (K = 4, Rs = 7.3 kOhm x
  rscale); NBIAS and PBIAS are the core's own diodes (nmos_lvt / pmos_lvt, nfin=2, l=40n, about
  10 uA). Start-up: a 560 kOhm pull-up against a 10 uA mirror of NBIAS senses the core and pulls
  PBIAS low while the core is off. ICPREF: a PMOS-input amplifier and an slvt follower hold the
  top of Rref (17.4 kOhm x rscale) at VR = 2/7 VDD (divider of the same resistor kind), so the
  reference is a fraction of VDD over a resistor of R1's kind: Icp*R1 does not move with rscale.
  EN low pulls PBIAS to VDD, NBIAS and the follower's gate to VSS, and opens the divider.
- `ip/pfd.sp` (44 transistors): two dynamic true-single-phase flip-flops (D = VDD) with weak
  keepers, AOI21 + inverter reset with the RST input, X's reset pull-down starved from a local
  constant-gm core (6 transistors, 7.3 kOhm, 560 kOhm start-up); UP/UPB and DN/DNB from one
  node each.
- `ip/cp.sp` (95 transistors): reference diode (8 fins) and a code bank of 5 + ICP fins
  (Icp = (5+code)/8 x 2 x ICPREF); UP source and DN sink steered by slvt switches into VCTRL or
  a dummy node DUM held at VCTRL by two parallel unity-gain 5-transistor amplifiers (NMOS and
  PMOS input); a replica loop (half-size copy of source, both switches and sink, plus a
  two-half amplifier) sets the sinks' gate so that DN equals UP at the present VCTRL. Preset:
  0.5 kOhm ladder powered only while PRESET is high, one-hot decode with buffered gates, a TG
  from each tap to NC1 and one to VCTRL; with PRESET low a T-switch ties the ladder to DUM.
- `ip/lf.sp`: R1 6.8 kOhm, C1 64 pF, C2 3.2 pF (rscale/cscale), names as the model reads them.
- Transistor count of the path: 20 + 44 + 95 = 159.

## Figures

### Bias: `signoff sim signoff/pennant.toml func_bias --corner C -j 1`
Copy A from a 100 ps supply ramp, copy B from a 2 us ramp; each ICPREF loaded by the pump.
Runs build/pump/bias4x_C, with the core four times wider (Nn1 8, Nn2 32, Np3 and Np4 8 fins,
Rs 1825 Ohm, 40 uA at tt). The 2-fin core's figures follow in brackets where they differ.

| figure | tt | ss | ff |
|---|---|---|---|
| NBIAS mirror, A / B (uA) | 10.15 / 10.15 (10.16) | 9.36 / 9.36 (9.37) | 10.82 / 10.82 |
| PBIAS mirror, A / B (uA) | 10.31 / 10.31 (10.32) | 9.67 / 9.67 (9.68) | 10.88 / 10.88 |
| ICPREF (uA) | 11.20 (11.21) | 8.97 (8.98) | 14.71 (14.72) |
| ICPREF x rscale x 0.7 V/VDD (uA) | 11.20 | 11.33 | 11.20 |
| start-up after the fast ramp (ns, to 90 %) | 0.48 (0.69) | 0.41 (1.03) | 0.43 (0.62) |
| bias power, own supply (uW) | 64.9 (21.3) | 57.7 (18.2) | 72.8 (24.8) |
| with EN low: supply current (uA) | 0.0030 (0.0015) | 0.080 (0.044) | 0.0004 (0.0001) |
| func_ok | 1 | 1 | 1 |

The core is four of the interface's 2-fin, 10 uA diodes in parallel, so every consumer sees
the same NBIAS and PBIAS, and the mismatch of Nn1, Nn2, Np3 and Np4 moves the current half as
much (about 53 % a sigma at -40 C with 2 fins, doc/notes/dac7.md). Eight times wider was tried
first: the disabled supply current at ss reached 0.128 uA, past the deck's 0.1 uA, from the
leakage of Nn2 and Np4.

ICPREF's R-free part moves 1.1 % over the corners, so Icp*R1 moves with VDD only (+-5 %).

### Detector: `signoff sim signoff/pennant.toml func_pfd -j 1 --corner C --at skew=50e-12,-50e-12,1e-9,-1e-9 --at rst=0,1`
The make target's sweep (AT_pfd), runs build/pump/pfd_C_final; the crossings with `--corner ss
--at temp=-40` and `--corner ff --at temp=125` at +-50 ps (build/pump/pfd_ss_cold,
pfd_ff_hot). Schematic, func_ok = 1 in all 28 runs. UP / DN widths in ps:

| skew | tt | ss | ff | ss at -40 C | ff at 125 C |
|---|---|---|---|---|---|
| +50 ps | 84.9 / 32.0 | 92.0 / 37.7 | 79.0 / 27.2 | 91.4 / 38.3 | 78.7 / 26.0 |
| -50 ps | 32.4 / 86.3 | 38.3 / 94.8 | 27.6 / 80.1 | 38.6 / 92.4 | 26.4 / 80.8 |
| +1 ns | 1035.3 / 32.5 | 1041.4 / 38.4 | 1029.3 / 27.4 | not run | not run |
| -1 ns | 32.0 / 1036.5 | 37.6 / 1043.3 | 27.4 / 1030.5 | not run | not run |
| reset width (shorter pulse) | 32.0-32.5 | 37.6-38.4 | 27.2-27.6 | 38.3-38.6 | 26.0-26.4 |
| detector power (uW) | 17.6 | 15.9-16.0 | 19.8-19.9 | 11.5-11.6 | 30.0 |
| CPU (s, one thread, all runs) | 342 | 317 | 324 | 89 | 99 |

With RST high neither output leaves 0 (largest 0.13 mV tt, 0.19 mV ss, 0.16 mV ff). The local
bias adds about 15 uW to the detector's 2 to 2.5 uW. The first-cut widths are in the table
further down; a NAND2 in place of the reset inverter (first cut of the RST input) loaded rs and
put ss at 40.2-41.1 ps, and the AOI21 on r1 keeps rs's load.

### Preset: `signoff sim signoff/pennant.toml func_preset --corner C` (schematic)
Bias, detector (RST high), pump (PRESET high, PSEL 00), filter, the window comparators and the
VCTRL devices of the VCO's six cells; REF 250 MHz and FB 4 % slow behind 500 Ohm with 20 ps
edges; VCTRL and C1's node start at 0 V; 500 ns window. Runs build/pump/pre_C_2 (0.5 kOhm
ladder, first-cut detector in the deck).

| figure | tt | ss | ff |
|---|---|---|---|
| tap (V) | 0.35045 | 0.33193 | 0.36859 |
| preset_settle_ns (both within 2 mV) | 52.4 | 71.4 | 37.1 |
| preset_err_mv (after settling) | 1.74 | 1.70 | 1.78 |
| VCTRL peak to peak, last 100 ns (mV) | 0.044 | 0.032 | 0.061 |
| CPU (s, one thread) | 270 | 251 | 238 |
| func_ok | 1 | 1 | 1 |

With the final detector at tt (build/pump/pre_tt_3, 274 CPU-s) every figure is the same to
0.01 ns and 0.01 mV. The 1.4 kOhm ladder before it settled in 148 ns (tt), 202 ns (ss) and 105 ns (ff)
(build/h_pump/rec_pre_C). The VCO's gate load (about 10 fF) is the four VCTRL devices of each
cell with their drains at the cell's operating nodes, because the oscillating rings would cost
a hundred times the CPU.

### Pump with the 0.5 kOhm preset: `func_cp --corner C` (runs build/pump/cp_C_2), VCTRL 0.35 V

| figure | tt | ss | ff |
|---|---|---|---|
| UP / DN (uA) | 22.96 / 22.91 | 18.58 / 18.60 | 30.30 / 30.23 |
| VPRE / VL / VH (V) | 0.3504 / 0.2705 / 0.4304 | 0.3319 / 0.2569 / 0.4069 | 0.3686 / 0.2842 / 0.4530 |
| pump power, PRESET low (uW) | 55.4 | 43.2 | 76.8 |
| power while presetting (uW) | 1037 | 772 | 1437 |
| leakage into C1's node, PRESET low (nA) | -0.19 | 0.24 | -0.25 |
| func_ok | 1 | 1 | 1 |

Every level is within 1 mV of its ratio of VDD. With PRESET low the pump draws what it drew
with the 1.4 kOhm ladder (55.4, 42.9 and 76.8 uW). The tables below are from the first cut (the
pump core is unchanged; not rerun at 0.2/0.5 V or per code).

### Fault tests/faults/cp_mirror.patch
Nnc drawn with 16 fins against Nnd's 8: func_cp at tt gives UP 43.69 / DN 43.51 uA against
22.97 / 22.91 uA without it (1.90x), mismatch 0.43 % (build/h_pump/fault_tt, scratch copy).

### First-cut detector: `signoff sim signoff/pennant.toml func_pfd --corner C --at skew=K -j 1`
Inputs 250 MHz, 20 ps edges behind 500 Ohm; outputs load the pump (code 3) into the filter.
UP / DN widths at VDD/2 in ps, third cycle.

| skew | tt UP / DN | ss UP / DN | ff UP / DN |
|---|---|---|---|
| +50 ps | 84.8 / 29.7 | 96.1 / 39.0 | 76.9 / 23.1 |
| -50 ps | 30.1 / 86.4 | 39.9 / 98.9 | 23.6 / 78.2 |
| +1 ns | 1035.4 / 30.2 | 1046.9 / 39.7 | 1027.1 / 23.4 |
| -1 ns | 29.7 / 1036.9 | 39.2 / 1049.1 | 23.3 / 1028.7 |

func_ok = 1 in all twelve runs (the leading input's output is the longer pulse, the difference
equals the skew within 25 % + 5 ps, no second rise in the cycle). Reset width (the shorter
pulse): tt 29.7-30.4 ps, ss 39.0-39.9 ps, ff 23.1-23.6 ps. Detector power at 250 MHz:
tt 2.06 uW, ss 1.93-2.01 uW, ff 2.44-2.48 uW.

### Pump: `signoff sim signoff/pennant.toml func_cp --corner C --at vctrl=V -j 1`
UP alone, then DN alone, 2 ns each, into the filter, from VCTRL = V; mean currents in uA and
mismatch 100 (UP-DN)/mean.

| VCTRL | tt UP / DN / mism. | ss UP / DN / mism. | ff UP / DN / mism. |
|---|---|---|---|
| 0.20 V | 23.54 / 23.46 / +0.35 % | 19.36 / 19.31 / +0.27 % | 30.85 / 30.68 / +0.54 % |
| 0.35 V | 22.98 / 22.93 / +0.23 % | 18.59 / 18.61 / -0.07 % | 30.32 / 30.25 / +0.22 % |
| 0.50 V | 21.36 / 21.52 / -0.74 % | 15.88 / 16.87 / -6.1 % | 29.00 / 28.99 / +0.06 % |

func_ok = 1 at all nine points. Icp tracks VDD/R: 22.98 uA at tt against the 22.5 uA target
(+2.1 %, mirror drain-voltage error, not trimmed).

Icp per code, tt, VCTRL 0.35 V (`--corner tt --at code=K`):

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| UP (uA) | 14.82 | 17.60 | 20.30 | 22.98 | 25.59 | 28.18 | 30.70 | 33.20 |
| step | | +18.8 % | +15.3 % | +13.2 % | +11.4 % | +10.1 % | +8.9 % | +8.1 % |
| mismatch | +0.13 % | +0.17 % | +0.20 % | +0.23 % | +0.25 % | +0.28 % | +0.31 % | +0.34 % |

Steps are linear in fins (1/(5+code)), 12.5 % nominal at code 3 -> 4.

Static I(V) (DC, VCTRL forced through 1 Ohm, the other side steered into DUM), from the
vctrl=0.35 run of each corner, uA, UP / DN:

| VCTRL (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.65 | 0.7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 23.68 / 0.0 | 23.65 / 22.33 | 23.56 / 23.54 | 23.27 / 23.28 | 22.70 / 22.72 | 21.50 / 21.64 | 17.17 / 20.61 | 10.81 / 20.47 | 0.0 / 20.42 |
| ss | 19.64 / -0.12 | 19.53 / 16.66 | 19.35 / 19.26 | 18.95 / 18.92 | 18.14 / 18.14 | 16.04 / 16.82 | 9.08 / 16.22 | 2.26 / 16.23 | - |
| ff | 30.94 / 0.0 | 30.92 / 30.35 | 30.87 / 30.84 | 30.62 / 30.63 | 30.09 / 30.10 | 29.15 / 29.21 | 26.58 / 27.96 | 22.36 / 27.77 | 12.02 / 27.69 |

In DC the replica loop makes DN follow UP inside the window; outside it the sink's gate is
limited and DN stays near its last value while UP falls at the top rail.

Preset levels (DC, PRESET high; same runs), V: tt 0.3498 / 0.2695 / 0.4301 (VPRE / VL / VH);
ss 0.3309 / 0.2558 / 0.4060 (targets x 0.665/0.7: 0.3325 / 0.2565 / 0.4085); ff 0.3681 /
0.2834 / 0.4529 (targets 0.3675 / 0.2835 / 0.4515). All within 3 mV of their ratio of VDD.

Pump power, own supply, idle, code 3 (includes the ICPREF reference current drawn through the
pump's diode): tt 55.4 uW, ss 42.9 uW, ff 76.8 uW (VCTRL 0.35 V); while presetting, with the
ladder on: tt 90.5 uW, ss 69.0 uW, ff 125.3 uW (the ff figure is over the 0.1 mW budget, but
only while PRESET is high).

### Stand-ins with the RST and NC1 ports
benches/behav/pfd.sp takes RST into its reset through an OR after the 29 ps AND (30 ps in
all), and benches/behav/cp.sp has the NC1 port, unused. `signoff sim signoff/pennant.toml
loop_swap0 -j 1 --corner tt` (both stand-ins, build/pump/swap0_tt): locked, settled_err_pct
0.887, agree_err_pct 0.248, 52 CPU-s in all. A scratch deck of pfd_behav alone at +50 ps
(build/pump/behav_rst) gives UP 90 ps and DN 40 ps with RST low, and both at 0 V with RST high.

### Power at tt
bias 21.3 uW + pump 55.4 uW (idle, code 3) + detector 17.6 uW (250 MHz, with its local bias)
= 94.3 uW, against budgets of 150, 100 and 100 uW. The preset ladder adds about 0.98 mW only
while PRESET is high.

## Design failures, causes and fixes
- RST port against the internal reset node RST, and NC1 against the code bank's nc1: ngspice
  names ignore case. Fix: internal nodes renamed rs and cb0..cb2.
- Ladder taps at ss with 74/54-fin power switches: VH 5.4 mV low (the PMOS switch's resistance
  grows 1.55x to ss, the resistors 1.2x). Fix: 240/180 fins, within 1.5 mV at every corner.
- func_preset at ff stopped with 'timestep too small' at REF's first edge: the comparators'
  latches decided from their metastable start. Fix: .ic on the latches, 5 ps maximum step.
- Pump with plain mirrors: UP/DN differed by 17 % at VCTRL 0.5 V (tt) and 18 % (ss). Cause: the
  UP source runs out of headroom near the top of the window and the mirrors' output resistance
  is finite. Widening the source, sink and switches (16 fins, slvt switches) brought tt to 9 %
  but left ss at 18 %. Fix: a replica loop that sets the sinks' gate so that a copy of the
  sink carries a copy of the source's current with its drain at VCTRL; mismatch is now within
  +-0.8 % except ss at 0.5 V (-6.0 %).
- The replica loop's PMOS half was wired with the wrong polarity (positive feedback): DN read
  hundreds of uA. Fix: X on the diode side of both halves.
- Pump devices named P...: the kit's models need instance names starting with N. Renamed.
- Dummy node: in a UP-only or DN-only interval the other side's full current flows into DUM,
  which the 5.6 uA followers cannot supply. Fix: 200 fF on DUM (11 mV per 100 ps at Icp).
- Bias reference amplifier: VS sat 47 mV under VR. Cause: the follower's gate needed 0.47 V,
  which left the input pair with no headroom at l=40n. Fix: rvt mirror load (lifts the
  balanced output), slvt follower with 8 fins, l=80n pair and load: offset 1-4 mV.
- Detector operating point did not converge (every bench with the detector). Cause: Y of the
  flip-flops had no DC path in some states (dynamic node). Fix: weak PMOS and NMOS keepers.
  Then with slvt output inverters the operating point did not converge at ff (NaN); those
  inverters are lvt.
- Detector at ff, FB leading by 1 ns: UP rose falsely on REF's falling edge. Cause: X
  precharged while REF was still above the clocked NMOS's threshold, so Y discharged. Fix: weak
  precharge devices (1 fin, l=40n); the bench now also fails on any second rise of an output.
- Reset width: NAND + three inverters gave 63 ps (tt); NAND + one inverter 47 ps; upsized 35
  ps tt / 48 ps ss; slvt reset loop 29.9 ps tt / 39.0-39.9 ps ss / 23.1-23.6 ps ff. Weaker
  keepers (l=120n) moved ff by 0.6 ps.
- Reset width 23.1-23.6 ps at ff against 25-40 ps. Cause: every step of the reset loop was a
  gate delay, and gate delays spread 1.70x from ss (125 C) to ff (-40 C) where the window
  allows 1.60x. Attempts, each func_pfd at +50 ps on a scratch copy (build/pump/try):
  1. A step starved from a resistor divider (rvt or lvt NMOS with its gate at 0.40..0.47 of
     VDD, in the AOI's pull-down, above it, or under X's reset pull-down). Near threshold its
     current grows with temperature, so ff and ss came in at 26.9 and 38.0 ps (rvt, 40 fins,
     0.44 VDD under X), but the crossings broke: 82.7 ps at ss/-40 C, 23.6 ps at ff/125 C
     (the first cut gives 34.2 and 25.9 there). Rejected, since it fails inside the range.
  2. X's reset pull-down starved from the bias block's NBIAS (a port that pfd doesn't have;
     the deck's instance was edited in the scratch copy): 26.3 ps ff, 39.3 ps ss, 38.0 ps
     ss/-40 C, 26.3 ps ff/125 C with 6 lvt fins. It works but changes the interface.
  3. The same starved step from a constant-gm core inside pfd (the bias block's core copied,
     10 uA): with an lvt mirror 27.8 ps ff and 37.1 ps ss, but 24.9 ps at ff/125 C and 39.6
     ps at ss/-40 C, since the core's current rises about 2x from -40 to 125 C. Fix: the
     mirror device is slvt (2 fins, l=40n) against the lvt diode, which takes out most of that
     slope, and the AOI, rs's pull-up and the u1/d1 inverters were made faster to leave room
     for the starved step. Figures in the detector table above.
- Preset ladder first cut (7 kOhm, 8/6-fin switches): VL read 0.286 V and VH 0.412 V. Cause:
  each ladder switch dropped 75 mV (about 0.95 kOhm). Fix: 14 kOhm ladder, 16/12-fin switches,
  their resistance counted in the end resistors: within 3 mV at every corner.
- The unpowered ladder and the mux nodes floated with PRESET low: the bias bench (which loads
  ICPREF with the pump) stopped with 'timestep too small' on the fast supply ramp at ff
  (it had only run with a 1 GOhm node shunt option, since removed from the benches). Fix: a
  T-switch ties the mux output to DUM while PRESET is low, so no node floats and the open
  preset switch has no voltage across it.
- Preset settling 148 ns (tt), 202 ns (ss), 105 ns (ff) against the 0.1 us preset step. Cause:
  the 1.4 kOhm ladder's Thevenin resistance (350 Ohm at VPRE) and the 0.1 kOhm switch with C1,
  about 29 ns at tt, 5.2 time constants to 2 mV. Fix: a 0.5 kOhm ladder (1.4 mA while
  presetting) and 192-fin switches to NC1: 52 ns (tt), 71 ns (ss), 37 ns (ff).
- With that ladder's lvt power switches (640/480 fins) C1's node leaked 2.6 nA at ss with
  PRESET low (func_cp at ss, build/pump/cp_ss_1; the bench allows 1 nA). Cause: the top
  switch's leakage at 125 C flows through the T-switch into DUM, which the followers then held
  27 mV off VCTRL, and the wide NC1 switches leak with that across them. Fix: rvt switches
  (720/540 fins), 5x less leakage for 16 % more resistance: 0.24 nA, DUM 5.5 mV off VCTRL.

## Unmet, skipped and open
- Reset width: inside 25-40 ps at tt, ss and ff and at the two crossings, with about 1 ps to
  spare at ff/125 C (26.0 ps) and ss/-40 C (38.6 ps). tt at -40 and 125 C, wire_scale 2 and
  mismatch were not run; the starved step rests on one 2-fin mirror, so mismatch will spread
  the width. The dead zone itself (net charge against skew near zero) was not run.
- Icp at code 3 is 22.98 uA at tt, 2.1 % above 22.5 uA; not trimmed.
- Code steps are linear in fins: 18.8 % at 0 -> 1, 8.1 % at 6 -> 7 (about 12 % in the middle).
- While presetting the pump draws 1.04 mW (tt), 0.77 mW (ss) and 1.44 mW (ff), ten times its
  0.1 mW budget, for the 0.1 us preset step and the counts that follow it with PRESET high.
  With PRESET low it draws what it did before.
- func_pfd's func_ok now also requires the reset width inside 25..40 ps (it was 15..60 ps when
  the runs above were made; every width above is inside the new bound).
- The measurements of func_pfd, func_cp and func_preset (their .control sections) run in
  tests/test_funcmeas.py on B-source and PWL circuits of known answer, with wrong, swapped and
  missing inputs that must print func_ok = 0.
- Not run: Icp per code at ss and ff, mismatch (delvtrand) runs, the detector at tt's
  temperature ends and at +-1 ns at the crossings, wire_scale 2, a pump noise estimate, the detector and pump locked
  (spur), func_preset at VL/VH and at the other temperature ends, func_preset at ss and ff
  with the final detector (only tt was rerun; its reset holds both outputs at 0 either way).
- The detector's DC operating point can be a midpoint of its reset loop (both outputs near
  mid-supply at t = 0, seen in a scratch operating point at ff). The detector bench measures
  the third cycle, where every run above is normal; decks that include the detector should not
  measure its first cycle.

## How bias works (ip/bias.sp)
charge pump's V/R reference current.
Core: Nn1 (8 fins) and Nn2 (32 fins, K = 4) carry equal currents set by the PMOS mirror
Np3/Np4; Rs takes up their gate-source difference, so gm1 ~ 1/Rs and the current is about
40 uA at tt. NBIAS and PBIAS sit where a 2-fin diode at 10 uA would put them, as the
interface defines them: the core is four such diodes in parallel, for matching.
Start-up: with the core off NBIAS sits at VSS, so Nsd does not pull ST down, Rst holds ST
high and Nst pulls PBIAS low, which turns the mirror on; once NBIAS carries current Nsd
(a 10 uA mirror) overpowers Rst's 1.2 uA and Nst is off.
ICPREF: a PMOS-input amplifier (Npa/Npb, mirror load Nla/Nlb, tail Npt from PBIAS) holds the
top of Rref at VR = VDD*Rd2/(Rd1+Rd2) through the follower Nf, so the follower's drain sinks
VR/Rref = 0.196/17.4k = 11.25 uA from the pump's diode at tt. Rref, Rd1 and Rd2 follow rscale as
R1 does, so Icp*R1 does not move with rscale; Icp follows VDD.
EN low: ENB high; PBIAS is pulled to VDD, NBIAS and NG to VSS, ST to VSS, the divider's
top switch opens: every branch carries only leakage.

## The pump at 0.75x for the 3x VCO
The 3x VCO's Kvco/f on the lock's side is 0.68..0.98 /V (loop bench runs v_tt, v_ss, v_ff in
doc/notes/loop-corners.md: 0.756, 0.678 and 0.983 /V at N = 16), against 0.49..0.91 /V of the
first cut, so the loop-gain calibration picked ICP codes 1, 2 and 0 and ff sat at the bottom of
the range (icp_range_ff). The source and sink went from 16 to 12 fins (their replica halves from 8
to 6), which scales every code by 0.75, and the logic's GAINREF from 98 to 135 (doc/logic.md):
code 3 now serves Kvco/f 0.82 /V at about the first cut's loop gain (3 % above it), and codes 2..6
span 0.57..1.01 /V. func_cp at tt (build/func/cp-tt): UP 17.24 uA, DN 17.21 uA at 0.35 V,
schematic. The other tables of this note are from the 16-fin pump.

On the model bench's tables with this pump (runs build/model/k22_*, model) the calibration picks
ICP 3 at tt, 4 at ss and 2..3 at ff over N = 12..18, with bandwidth 5.05..6.10, 5.11..5.40 and
5.14..6.54 MHz and peaking at most 0.93, 1.09 and 1.11 dB.
