# N-path filter path: nocg, npf, injbuf

Status: the three cells at the VCO's 3x scale, reworked so that both standalone benches pass
at tt, ss and ff from 3.0 to 4.5 GHz (schematic, ngspice with the kit's BSIM-CMG models, every
device with its junctions). Nothing here is extracted, and the cells have not been run inside
the VCO at this scale. Every figure below names its run folder; the corners are the
specification's (tt 0.7 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C).

## Cells and ports (as in doc/interfaces.md)
- `ip/nocg.sp`: `nocg PH0 PH1 PH2 PH3 PH4 PH5 S0 S1 S2 SB0 SB1 SB2 VDD VSS` (30 transistors)
- `ip/npf.sp`: `npf INP INN OUTP OUTN S0 S1 S2 SB0 SB1 SB2 VDD VSS` (12 transistors)
- `ip/injbuf.sp`: `injbuf INP INN OUTP OUTN VDD VSS` (2 transistors)

One coupling path is 44 transistors; the VCO has two: 88.

Wiring (as ip/top/vco.sp has it): nocg A takes ring A's six taps, PHk at k*60 degrees (PH3 the
complement of PH0); S0..S2/SB0..SB2 go to npf A only; npf A's INP/INN take one differential tap
pair of ring A (PH0/PH3 in the benches); OUTP/OUTN go to injbuf A only; injbuf A drives ring B's
INJP/INJN. injbuf is non-inverting (INP high gives OUTP high).

## Sizes and why
We first scaled all three cells by 3 with the ring (fins x3, capacitors x3, resistors /3, wire
loads kept), then reworked the parts that do not face the ring. The benches stand in for the
3x ring with a 667 Ohm, 3 fF tap and for three 30-fin injection gates with 3.1 fF.

| cell | part | plain 3x | now | why |
|---|---|---|---|---|
| nocg | tap coupling, bias, first inverter | 24 fF, 66.7 kOhm, 3+3 fins | same | ring-facing load kept at plain 3x |
| nocg | dummy tap load (PH1, PH3, PH5) | 24 fF + 0.54 fF, 66.7 kOhm | same | loads every tap alike |
| nocg | second inverter | 9+9 fins | 15+15 | sharper Q edges into the NOR |
| nocg | NOR series PMOS / parallel NMOS | 18 / 9 fins | 24 / 12 | faster loop: gap inside 5..10 ps at every corner |
| nocg | SB inverter | 30 / 6 fins | same | |
| npf | series R | 15 kOhm | 11 kOhm (-27 %) | in-band gain at 4.5 GHz |
| npf | switch NMOS / PMOS | 9 / 12 fins | 3 / 14 (17 fins, -19 %) | less output capacitance, the PMOS carries |
| npf | path capacitor | 54 fF | 87 fF | f_bb 55 MHz with the lower R |
| injbuf | pair, loads, tail | 9 fins, 2.17 kOhm, 0.9 kOhm | same | |

The filter's output node capacitance Co (the three switches' drains and the buffer's gate)
carries one path capacitor's voltage to the next at every commutation. That is a leak of about
f Co against the 1/(3R) that charges the capacitors, so the in-band loss grows with f and with
R: the plain 3x filter lost 7.1 dB at 4.5 GHz (tt). Co also filters what reaches the output
through R during the clock's gaps, so a smaller Co costs rejection. Around the ring's 0.5 V
common mode the NMOS switch has little drive and adds mostly junction, so we moved its fins to
the PMOS. R = 11 kOhm and 3+14 fins leave about 1 dB of margin on both checks at ss, 4.5 GHz.

In the nocg the gap is one gate delay (S(k) falling to S(k+1) rising, through the series PMOS),
and it spreads 1.8:1 from ff to ss. The plain 3x loop gave 12.2 ps at ss. A faster loop (more
fins against the fixed loads of the filter's gates and the route) brings all corners down
together, and the series PMOS width places the gap in the 5..10 ps window on that ratio. A
wider NMOS pull-down keeps the falling edge ahead of the next rising one at 20 % of VDD.

Ring-facing load against plain 3x: the nocg's taps are unchanged; the npf's R is 27 % lower
(its conductance 36 % higher) and its switches have 19 % fewer fins.

## func_npf (design review R6, schematic)
The npf clocked by the nocg from a six-phase source, and a differential tone, both at 0.5 V
common mode and 0.3 V peak-to-peak single-ended behind the 3x ring's tap; the filter drives the
injbuf, loaded like three injection pairs. gain_db is the filter's differential gain at ftone
from its input pins to its output pins; func_ok needs gain_db >= -6 dB at ftone = fclk and
<= -12 dB at ftone = fclk +- 10 %. gain_inj_db is the same gain to the injbuf's output,
vinj_pk_mv its differential peak, inj_cm_v its common mode. The tone is set as a fraction of
the clock (`dtone`), so one command covers both ends and both sides:
`make func-npf CORNER=C` (`--at fclk=3e9,4.5e9 --at dtone=-0.1,0,0.1`), runs in
build/func/npf-C.

| corner | fclk GHz | ftone GHz | gain_db | gain_inj_db | vinj_pk_mv | inj_cm_v | func_ok |
|---|---|---|---|---|---|---|---|
| tt | 3 | 2.7 | -15.10 | -11.22 | 78 | 0.547 | 1 |
| tt | 3 | 3 | -4.35 | -1.27 | 252 | 0.539 | 1 |
| tt | 3 | 3.3 | -16.15 | -12.28 | 69 | 0.548 | 1 |
| tt | 4.5 | 4.05 | -14.80 | -11.02 | 80 | 0.548 | 1 |
| tt | 4.5 | 4.5 | -5.08 | -1.92 | 232 | 0.545 | 1 |
| tt | 4.5 | 4.95 | -16.68 | -12.94 | 64 | 0.549 | 1 |
| ss | 3 | 2.7 | -14.17 | -11.91 | 73 | 0.517 | 1 |
| ss | 3 | 3 | -4.27 | -2.63 | 216 | 0.513 | 1 |
| ss | 3 | 3.3 | -15.72 | -13.47 | 61 | 0.517 | 1 |
| ss | 4.5 | 4.05 | -13.09 | -10.98 | 81 | 0.519 | 1 |
| ss | 4.5 | 4.5 | -5.07 | -3.45 | 195 | 0.518 | 1 |
| ss | 4.5 | 4.95 | -14.66 | -12.62 | 67 | 0.520 | 1 |
| ff | 3 | 2.7 | -14.63 | -9.68 | 92 | 0.580 | 1 |
| ff | 3 | 3 | -4.26 | -0.28 | 281 | 0.568 | 1 |
| ff | 3 | 3.3 | -14.69 | -9.74 | 91 | 0.580 | 1 |
| ff | 4.5 | 4.05 | -15.32 | -10.40 | 85 | 0.580 | 1 |
| ff | 4.5 | 4.5 | -4.93 | -0.80 | 263 | 0.573 | 1 |
| ff | 4.5 | 4.95 | -16.80 | -11.90 | 71 | 0.581 | 1 |

Every run gives func_ok = 1. The least margin in band is -5.08 dB (tt, 4.5 GHz) and off band
-13.09 dB (ss, 4.05 GHz). CPU per corner (six runs): 153 s tt, 144 s ss, 166 s ff.

## func_nocg (schematic)
duty_s is Sk's own width at VDD/2 over the period; gap is from the later of Sk/SBk turning gate
k off to the earlier of S(k+1)/SB(k+1) turning gate k+1 on, at VDD/2; nov is the same at 20 %
of the drive from the off rail. func_ok needs every duty_s within 0.25..0.345, every gap within
5..10 ps, every nov > 0 and the pulse rate within 1 % of fclk. The table gives the range of the
three pulses. `make func-nocg CORNER=C` (`--at fclk=3e9,4.5e9`), runs in build/func/nocg-C.

| corner | fclk GHz | fs GHz | duty_s | gap ps | nov ps | sb_lag ps | p_nocg uW | func_ok |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 2.999 | 0.300..0.304 | 6.98..6.99 | 1.12..1.12 | 3.6 | 97 | 1 |
| tt | 4.5 | 4.500 | 0.283..0.289 | 6.99..7.00 | 1.13..1.14 | 3.5 | 136 | 1 |
| ss | 3 | 2.999 | 0.289..0.294 | 9.59..9.60 | 0.83..0.84 | 4.4 | 89 | 1 |
| ss | 4.5 | 4.499 | 0.268..0.272 | 9.62..9.63 | 0.88..0.88 | 4.4 | 123 | 1 |
| ff | 3 | 2.999 | 0.307..0.311 | 5.37..5.38 | 0.80..0.80 | 2.7 | 118 | 1 |
| ff | 4.5 | 4.500 | 0.293..0.300 | 5.39..5.39 | 0.80..0.81 | 2.7 | 163 | 1 |

Every run gives func_ok = 1 (CPU for both runs: 19 s tt, 22 s ss, 21 s ff).

## Power (schematic, func_npf runs above)
At tt the nocg draws 98 uW at 3 GHz and 137 uW at 4.5 GHz, the injbuf 98..101 uW, the npf
nothing (passive; its supply only biases the switches' bodies): about 0.24 mW a path at 4.5 GHz
and 0.47 mW for the VCO's two. The filter's input current comes from the ring's taps and is
counted in the ring's supply. At ff the nocg takes 164 uW and the injbuf 135 uW at 4.5 GHz.

## Design failures met, cause and fix
- Plain 3x of the first cells (fins x3, capacitors x3, resistors /3): func_nocg gap 12.19 ps at
  ss, 3 GHz (8.94 tt, 6.94 ff; build/h/npath/nocg3x_C); func_npf in band -7.13 dB at 4.5 GHz,
  tt (-7.35 ss, -6.73 ff; build/h/npath/npf3x_sweep_tt, s_npf_ss, s_npf_ff). Cause: the gap is a
  gate delay of the NOR loop, which spreads 1.8:1 over the corners, and the filter loses gain
  through its output capacitance (see Sizes). Fix: the faster loop and the npf's R and switch
  mix above.
- A first rework halved the junctions of drains shared by parallel devices on one node (the
  npf's output, the NOR's output): 0.9 dB more in-band gain. tests/test_junctions.py halves a
  junction only at a series midpoint, so we took it out and moved the npf's NMOS fins to the
  PMOS instead (3+14 fins).
- All nodes NaN at the operating point (func_npf, first run). Cause: the operating point of the
  nocg's self-biased squarers with everything else does not converge from a cold guess. Fix:
  the benches start at power-up, supplies ramped from 0 in 100 ps and `uic`. A level above that
  computes an operating point with these cells in it may meet the same.
- First nocg (six squarers; S = NOR of two squared taps, SB = NAND): gap 4 ps and overlap at
  20 % of the drive. Cause: the ending and the starting edge came from the same ring edge. Fix:
  the NOR loop, where a pulse starts only after its predecessor has ended.
- First npf (R 10 kOhm, 80 fF, gates 2+3 fins, 1x scale): f - f/10 rejected only to -9.8 dB.
  Cause: the switch's on-resistance feeds the input straight through by Ron/(R+Ron). Fix: a
  larger R against stronger switches.
- SB from a weak inverter lagged S by 8.5 ps, so gate k's PMOS stayed on into the gap. Fix: a
  strong pull-up on SB and the predecessor's PMOS of rvt next to the NOR's output.
- Duty of the three pulses unequal at 4 ns with the squarers' bias still settling. Fix: a
  smaller Rf (the same duties at 4 and 10 ns).
- Two-loop nocg (a NAND loop for SB): the skew between the loops changed sign between ss and
  ff, overlap at 20 % at ff. Reverted to the single NOR loop.

## Unmet, and what was not run
- nocg at 9 GHz (`signoff sim signoff/pennant.toml func_nocg --corner C -j 1 --at fclk=9e9`,
  build/h/npath/f9_C): duty_s 0.236..0.242 at tt, under 0.25; ff passes (0.256..0.264, gap
  5.44..5.45 ps); ss 0.209..0.215 with gaps up to 10.01 ps. A pulse is a third of the period
  less the SB lag and the gap, and the gap must stay at 5 ps or more at ff, so at tt the SB lag
  would have to drop from 3.5 ps to about 2.3 ps. A faster SB inverter loads S and slows the
  loop: on a variant with the (since removed) halved drains, a 45/8-fin SB inverter gave 0.228
  at tt (build/h/npath/b1_tt), and slvt in the SB pull-up and the NOR pull-down gave 0.250 at
  tt but a gap of 5.08 ps at ff, 3 GHz (build/h/npath/b4_C). Not carried over to these sizes.
- injbuf output common mode at ff 0.57..0.58 V, above the 0.40..0.55 V asked for in
  doc/notes/vco.md (which tolerates a higher one up to VDD).
- The margins are thin: gap 9.63 ps at ss against 10 and 5.37 ps at ff against 5; in band
  -5.08 dB at tt, 4.5 GHz against -6 and -13.09 dB at ss, 4.05 GHz against -12.
- Not run: the cells inside the VCO at this scale, wire_scale = 2, the temperature crossings
  (`--at temp=`), supply +-5 % apart from the corners, mismatch. Not measured: the npf's load on
  its tap pair; the filter's noise. The lowest ring swing (`--at vamp=0.075`) was run for the
  nocg at 4.5 GHz only: gaps 7.05..7.07 ps at tt, 9.77..9.78 ps at ss, 5.42..5.43 ps at ff,
  func_ok = 1 at all three (build/h/npath/lowswing_C).

## How nocg works (ip/nocg.sp)
From the ring's taps (PHk at k*60 degrees, low-swing differential ring levels) it makes three
1/3-duty full-swing pulses S0, S1, S2 (high 0..120, 120..240, 240..360 degrees) and their
complements SB0..SB2 for the filter's transmission gates.
  Qk = tap k squared (k = 0, 2, 4): AC coupling (the ring's common mode is not the inverter's
       trip point) into a self-biased inverter, then one more inverter; Qk rises with PHk.
  S0 = NOR(S2, Q2)   S1 = NOR(S0, Q4)   S2 = NOR(S1, Q0)   SBk = NOT Sk
Each pulse ends on a ring edge (S0 when Q2 rises at 120 degrees, through the NOR's parallel
NMOS: fast) and the next starts only after its predecessor has fallen through the threshold
of a higher-threshold PMOS (series pull-up: one gate delay later). So the pulses never
overlap by construction, the gap is a gate delay (ps, not a share of the period), and every
pulse is 120 degrees less one gap: its width comes from rising ring edges 120 degrees apart,
whatever the squarers' duty. SBk lags Sk by one inverter, which the NOR's delay covers: the
gap is counted from the later of Sk/SBk turning gate k off to the earlier turning gate k+1 on.
The NOR loop can't run on its own: Q0, Q2, Q4 (50 % duty, 120 degrees apart) are never all
low, so one NOR is always held low.
PH1, PH3, PH5 are not needed; each carries a passive dummy equal to a squarer's input so all
six ring taps are loaded alike.

## How the filter works (ip/npf.sp)
Each side: a series resistor R from the input into the switched node (the output), and three
paths of transmission gate + capacitor to VSS; path k is on while Sk is high (SBk low).
The ring's common mode (0.45..0.55 V) is where an NMOS switch driven to VDD barely conducts,
so every switch is a transmission gate: the PMOS conducts at the crest, the NMOS at the trough.
Each capacitor is charged through R for 1/3 of a period, so the baseband pole is
  f_bb = 1/(2 pi * 3 * R * C) = 1/(2 pi * 3 * 11k * 87f) = 55 MHz,
and the band-pass centred on the clock is about 110 MHz wide (-3 dB). The common mode
passes through R unchanged (the capacitors hold it), so OUTP/OUTN sit at the ring's common
mode and the injection buffer after it needs no level shift.
The output node's own capacitance Co (switch drains, buffer gate) carries one capacitor's
voltage to the next at every commutation: a leak of about f*Co against the 1/(3R) that
charges them, so the in-band loss grows with f and with R. Co also low-passes what leaks
through R in the clock's gaps, so it helps the rejection. R = 11 kOhm (15 kOhm in the plain
3x cell) puts the in-band and the f +- f/10 margins about level at ss, 4.5 GHz.
