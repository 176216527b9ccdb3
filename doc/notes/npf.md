# N-path filter path: nocg, npf, injbuf

Status: first working version of all three cells, simulated together on their standalone
benches at tt, ss and ff (schematic, ngspice with the kit's BSIM-CMG models). Nothing here is
extracted; inside the VCO (ip/top/vco.sp) one run of the VCO's bench at tt is recorded below.
Every figure below names the bench, the corner and the command. The tables were run with a
0.4 fF dummy tap load in the nocg; after it was cut to 0.18 fF (see the nocg below) the six tt
rows of func_npf and func_nocg at tt 3/4.5/6, ss 3/4.5 and ff 3/4.5 GHz were run again: the
gains came out the same to the printed digits, duties within 0.001, gaps within 0.01 ps. The
other rows and the func_vco run are from the 0.4 fF dummy.

## Cells and ports (as in doc/interfaces.md)
- `ip/nocg.sp`: `nocg PH0 PH1 PH2 PH3 PH4 PH5 S0 S1 S2 SB0 SB1 SB2 VDD VSS` (30 transistors)
- `ip/npf.sp`: `npf INP INN OUTP OUTN S0 S1 S2 SB0 SB1 SB2 VDD VSS` (12 transistors)
- `ip/injbuf.sp`: `injbuf INP INN OUTP OUTN VDD VSS` (2 transistors)

One coupling path is 44 transistors; the VCO has two: 88.

Wiring (as ip/top/vco.sp has it): nocg A takes ring A's six taps, PHk at k*60 degrees (PH3 the
complement of PH0); S0..S2/SB0..SB2 go to npf A only; npf A's INP/INN take one differential tap
pair of ring A (PH0/PH3 in the benches); OUTP/OUTN go to injbuf A only; injbuf A drives ring B's
INJP/INJN. injbuf is non-inverting (INP high gives OUTP high).

## What each cell is
- nocg. Three tap squarers on PH0, PH2, PH4: an 8 fF coupling capacitor into a self-biased
  inverter (200 kOhm feedback), then an inverter, so the ring's common mode does not matter.
  A loop of three NOR2, S0 = NOR(S2, Q2), S1 = NOR(S0, Q4), S2 = NOR(S1, Q0): a pulse ends on a
  ring edge (parallel NMOS, fast) and the next starts only after it has ended (series PMOS; the
  predecessor's device is pmos_rvt, which turns on later and sets the gap). SBk = NOT Sk, from a
  strong pull-up inverter. The pulse width comes from rising ring edges 120 degrees apart, so it
  does not depend on the squarers' duty. PH1, PH3, PH5 carry a passive dummy (8 fF in series
  with 0.18 fF) so that all six taps are loaded alike. Tap load: 0.178 fF on PH0 (a squarer) and
  0.176 fF on PH1 (a dummy), the capacitive part of the tap current at 4 GHz, tt, with the taps
  driven by ideal 0.3 V peak-to-peak sines (a scratch deck around the nocg alone, correlating
  each source's current with the cosine of its phase over 5..7 ns). The first dummy (0.4 fF)
  presented 0.38 fF, twice a squarer; it is now 0.18 fF. The npf's input load on its tap pair
  (R = 45 kOhm into the held capacitors) was not measured.
- npf. Per side R = 45 kOhm {rscale} from the input into the output node and three
  transmission gates (NMOS 3 fins, PMOS 4 fins) to 18 fF {cscale} each:
  f_bb = 1/(2 pi 3 R C) = 65 MHz, so the -3 dB band is about 130 MHz wide and f +- f/10 lies
  4.6 f_bb or more from the centre. The output sits at the input's common mode.
- injbuf. NMOS pair (3 fins each) with 6.5 kOhm loads and a 2.7 kOhm tail, about 70 uA; its
  output common mode depends on the resistors only through RL/RT, so not on rscale.

## Design review R6: func_npf, the six runs at tt, and at ss and ff (schematic)
The npf clocked by the nocg from a six-phase source, and a differential tone, both at 0.5 V
common mode and 0.3 V peak-to-peak single-ended behind 2 kOhm; the filter drives the injbuf,
loaded like three injection pairs. gain_db is the filter's differential gain at ftone, from its
input pins to its output pins. func_ok: gain_db >= -6 dB at ftone = fclk, <= -12 dB at
ftone = fclk +- 10 %.

Command (one per row; this signoff takes one `--at` per parameter: `--at fclk=3e9,ftone=2.7e9`
is read as a sweep of fclk and does not set ftone):
`signoff sim signoff/pennant.toml func_npf --corner tt -j 1 --at fclk=F --at ftone=T`

| corner | fclk GHz | ftone GHz | gain_db | gain_inj_db | vinj_pk_mv | inj_cm_v | func_ok | --at |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 3 | -4.19 | -1.15 | 257 | 0.538 | 1 | `--at fclk=3e9 --at ftone=3e9` |
| tt | 3 | 2.7 | -14.20 | -10.36 | 88 | 0.546 | 1 | `--at fclk=3e9 --at ftone=2.7e9` |
| tt | 3 | 3.3 | -15.31 | -11.48 | 77 | 0.546 | 1 | `--at fclk=3e9 --at ftone=3.3e9` |
| tt | 4.5 | 4.5 | -4.89 | -1.80 | 238 | 0.544 | 1 | `--at fclk=4.5e9 --at ftone=4.5e9` |
| tt | 4.5 | 4.05 | -13.83 | -10.09 | 91 | 0.546 | 1 | `--at fclk=4.5e9 --at ftone=4.05e9` |
| tt | 4.5 | 4.95 | -15.89 | -12.19 | 71 | 0.547 | 1 | `--at fclk=4.5e9 --at ftone=4.95e9` |
| ss | 3 | 3 | -4.03 | -2.42 | 223 | 0.510 | 1 | `--at fclk=3e9 --at ftone=3e9` |
| ss | 3 | 2.7 | -13.37 | -11.13 | 81 | 0.513 | 1 | `--at fclk=3e9 --at ftone=2.7e9` |
| ss | 3 | 3.3 | -15.02 | -12.79 | 67 | 0.513 | 1 | `--at fclk=3e9 --at ftone=3.3e9` |
| ss | 4.5 | 4.5 | -4.82 | -3.23 | 202 | 0.512 | 1 | `--at fclk=4.5e9 --at ftone=4.5e9` |
| ss | 4.5 | 4.05 | -12.22 | -10.14 | 91 | 0.514 | 1 | `--at fclk=4.5e9 --at ftone=4.05e9` |
| ss | 4.5 | 4.95 | -13.89 | -11.89 | 74 | 0.514 | 1 | `--at fclk=4.5e9 --at ftone=4.95e9` |
| ff | 3 | 3 | -4.19 | -0.26 | 284 | 0.568 | 1 | `--at fclk=3e9 --at ftone=3e9` |
| ff | 3 | 2.7 | -13.67 | -8.78 | 104 | 0.580 | 1 | `--at fclk=3e9 --at ftone=2.7e9` |
| ff | 3 | 3.3 | -13.73 | -8.84 | 103 | 0.580 | 1 | `--at fclk=3e9 --at ftone=3.3e9` |
| ff | 4.5 | 4.5 | -4.83 | -0.77 | 266 | 0.573 | 1 | `--at fclk=4.5e9 --at ftone=4.5e9` |
| ff | 4.5 | 4.05 | -14.36 | -9.49 | 96 | 0.580 | 1 | `--at fclk=4.5e9 --at ftone=4.05e9` |
| ff | 4.5 | 4.95 | -15.99 | -11.15 | 79 | 0.580 | 1 | `--at fclk=4.5e9 --at ftone=4.95e9` |

All 18 runs give func_ok = 1. The six R6 runs at tt: 3.0 GHz: -4.19 dB at f, -14.20 dB at
f - f/10, -15.31 dB at f + f/10 (10.0 and 11.1 dB below the passband); 4.5 GHz: -4.89 dB at f,
-13.83 dB at f - f/10, -15.89 dB at f + f/10 (8.9 and 11.0 dB below). gain_inj_db is the same
gain to the injbuf's output, vinj_pk_mv its differential peak, inj_cm_v its common mode. At
ff the buffer's common mode is 0.57..0.58 V, above the 0.40..0.55 V asked for in
doc/notes/vco.md (which tolerates a higher one up to VDD).

## func_nocg (schematic)
`signoff sim signoff/pennant.toml func_nocg --corner C -j 1 --at fclk=F`

duty_s is Sk's own width at VDD/2 over the period (the transmission gate conducts for about
4 ps longer, until SBk rises); gap is from the later of Sk/SBk turning gate k off to the earlier
of S(k+1)/SB(k+1) turning gate k+1 on, at VDD/2; nov is the same at 20 % of the drive from the
off rail (S at 0.14 V, SB at 0.56 V, well short of where either device conducts with its
channel at ring levels), which must be > 0. One line per pulse is printed; the table gives the range of the
three.

| corner | fclk GHz | fs GHz | duty_s | gap ps | nov ps | sb_lag ps | p_nocg uW | func_ok |
|---|---|---|---|---|---|---|---|---|
| tt | 2.4 | 2.399 | 0.300..0.303 | 9.3..9.3 | 1.33..1.33 | 4.1 | 24 | 1 |
| tt | 3 | 2.999 | 0.292..0.295 | 9.3..9.3 | 1.34..1.34 | 4.0 | 29 | 1 |
| tt | 4.5 | 4.500 | 0.272..0.275 | 9.3..9.3 | 1.35..1.35 | 4.0 | 41 | 1 |
| tt | 6 | 5.999 | 0.252..0.254 | 9.3..9.4 | 1.36..1.36 | 4.0 | 52 | 1 |
| tt | 9 | 8.999 | 0.213..0.219 | 9.1..9.2 | 1.40..1.40 | 3.8 | 72 | 0 |
| ss | 2.4 | 2.399 | 0.290..0.292 | 12.7..12.7 | 1.06..1.06 | 5.0 | 22 | 0 |
| ss | 3 | 2.999 | 0.279..0.282 | 12.7..12.7 | 1.08..1.08 | 5.0 | 26 | 0 |
| ss | 4.5 | 4.498 | 0.254..0.254 | 12.7..12.8 | 1.11..1.11 | 4.9 | 36 | 0 |
| ss | 6 | 5.998 | 0.230..0.230 | 12.4..12.5 | 1.12..1.13 | 4.8 | 45 | 0 |
| ss | 9 | (edge measure failed) | | | | | | 0 |
| ff | 2.4 | 2.400 | 0.307..0.310 | 7.2..7.2 | 0.95..0.95 | 3.1 | 30 | 1 |
| ff | 3 | 3.000 | 0.301..0.304 | 7.2..7.2 | 0.95..0.96 | 3.1 | 35 | 1 |
| ff | 4.5 | 4.500 | 0.285..0.290 | 7.2..7.2 | 0.96..0.96 | 3.1 | 49 | 1 |
| ff | 6 | 6.000 | 0.269..0.274 | 7.2..7.2 | 0.97..0.97 | 3.1 | 63 | 1 |
| ff | 9 | 9.000 | 0.238..0.243 | 7.3..7.3 | 0.99..0.99 | 3.0 | 89 | 0 |

func_ok needs every duty_s within 0.25..0.345, every gap within 5..10 ps, every nov > 0 and
the pulse rate within 1 % of fclk. It holds at tt and ff from 2.4 to 6 GHz. At 9 GHz the pulses
are right (rate, gap, no overlap) but duty_s is 0.21..0.24, under 0.25. At ss the gap is 12.4
to 12.8 ps at every frequency, over 10 ps, and at ss 9 GHz the SB0 edge measures find no crossing
of VDD/2 (func_ok = 0, exit 1). With the ring at its lowest swing (`--at vamp=0.075`, 0.15 V
peak-to-peak) at tt, 4.5 GHz: duty_s 0.272..0.275, gap 9.4 ps, nov 1.31 ps, func_ok = 1.

## Power at tt (schematic, func_npf)
`signoff sim signoff/pennant.toml func_npf --corner tt -j 1 --at fclk=4e9 --at ftone=4e9`:
nocg 37.0 uW, npf 0 (passive; its supply only biases the switches' bodies), injbuf 33.9 uW:
71 uW a path, about 0.14 mW for the VCO's two paths, against 3.5 mW budgeted. The filter's input
current comes from the ring's taps and is counted in the ring's supply. Same run:
gain_db -4.65, func_ok = 1. At the lowest ring swing (`--at vamp=0.075`, tt): 3.0 GHz in band
-4.20 dB and f - f/10 -14.19 dB, 4.5 GHz in band -4.90 dB, all func_ok = 1; the buffer then gives
139 and 126 mV peak.

## Inside the VCO (schematic, one run)
`signoff sim signoff/pennant.toml func_vco --corner tt -j 1` (the
VCO's bench at its defaults: band 0, VCTRL 0.35 V, 40 uA DAC current) with these cells: func_ok = 1,
fa_ghz 5.370, fb_ghz 5.369, ab_deg -1.0, ab_drift_deg 0.32 (the rings locked to each other
through the filters). The same deck, rerun with ngspice with ring A's path written out, gave
over 8..12 ns: ring node a1p 0.270..0.679 V (mean 0.472 V, 0.41 V peak-to-peak, more than the
0.3 V the benches assume); filter output 0.204 V differential peak; injbuf output 0.263 V
differential peak at 0.567 V common mode; nocg gaps 9.2 ps, duty_s 0.269 at 5.37 GHz.

## Design failures met, cause and fix
- All nodes NaN at the operating point (func_npf, first run). Cause: the operating point of the
  nocg's self-biased squarers with everything else does not converge from a cold guess (it did
  for the nocg alone with DC inputs). Fix: the benches start at power-up, supplies ramped from 0
  in 100 ps and `uic`; at ff the ramp alone still failed, `uic` fixed it. A level above that
  computes an operating point with these cells in it may meet the same.
- First nocg (six squarers; S = NOR of two squared taps, SB = NAND, the gap from the series
  stack being slower than the parallel one): gap 4 ps at VDD/2 and overlap at 20 % of the drive
  (-1.4 ps) at 3 GHz, tt. Cause: the ending and the starting edge come from the same ring edge,
  so the slow edge starts as early as the fast one. Fix: the NOR loop, where a pulse starts
  only after its predecessor has ended.
- First npf (R 10 kOhm, 80 fF, gates 2+3 fins): f - f/10 rejected only to -9.8 dB at 3 GHz, tt.
  Cause: the switch's on-resistance (about 3.4 kOhm at 0.5 V) feeds the input straight through
  by Ron/(R+Ron), a floor near -12 dB; a sampled-data model of the filter with that Ron (a
  scratch script, not kept) gave -10.3 dB. Fix: R 30 kOhm, then 36 and 45 kOhm (capacitors
  scaled to keep f_bb), gates 3+4 fins.
- SB from a 3-fin inverter lagged S by 8.5 ps, so gate k's PMOS stayed on into the gap (gap 4 ps,
  overlap at 20 %). Fix: 10-fin pull-up on SB, 3-fin NOR pull-down, the predecessor's PMOS in
  the NOR next to the output (its internal node precharged) and of rvt.
- Duty of the three pulses unequal at 4 ns (0.287/0.308) with Rf = 400 kOhm. Cause: the squarers'
  bias still settling. Fix: Rf 200 kOhm (the same duties at 4 and 10 ns). A spread of about
  0.003 remains (tt 3 GHz: 0.292..0.295); the filter's load on PH0/PH3 is a likely cause, not
  checked.
- Two-loop nocg (a NAND loop for SB from squarers on all six taps, 48 transistors): the skew
  between the S loop and the SB loop changed sign between ss (SB 3.4 ps ahead) and ff (2.4 ps
  behind), overlap at 20 % at ff. Reverted to the single NOR loop.
- injbuf first cut (4-fin pair, 3.3 kOhm tail): 309 mV peak at its output, above the injection
  pair's 300 mV. Fix: 3-fin pair, 2.7 kOhm tail: 284 mV at tt with the 30 kOhm
  filter, 257 mV with the final one.
- With R = 36 kOhm, func_npf at ss rejected fclk - 10 % at 4.5 GHz only to -11.1 dB (limit
  -12 dB); at 30 kOhm, ss 3 GHz gave -11.7 dB. Cause: weaker switches and a wider gap at ss.
  Fix: R 45 kOhm, 18 fF.

## Unmet, and what was not run
- nocg gap at ss: 12.4..12.8 ps against 5..10 ps (func_nocg ss, every frequency). Three
  recorded attempts: upsized single loop with the rvt predecessor device (ss 12.4 ps, no
  overlap: kept); the same with an lvt predecessor device (ss gap 9.3 ps, but overlap at 20 % of
  the drive at every corner, nov -0.6..-1.6 ps); a second, NAND loop for SB (ss gap 13.5 ps and
  overlap at ff). In this loop the gap is a gate delay, which spreads 1.8:1 from ff to ss, and
  nov stays about 8 ps (tt) below the gap at VDD/2, so a gap of 10 ps or less at ss leaves
  overlap elsewhere. Best figure: 12.4 ps, with no overlap at any corner. The wider gap costs
  some rejection at ss; func_npf at ss still passes (worst -12.22 dB at f - f/10, 4.5 GHz).
- nocg at 9 GHz: duty_s 0.21 (tt), 0.24 (ff) under 0.25; at ss SB does not switch fully. The
  VCO's range asks for 2.4 to at least 6 GHz, 9 GHz at best; 6 GHz holds at tt and ff, not at
  ss (gap).
- The filter rejects f +- f/10 by 8.9..11.1 dB relative to its own passband (tt); the bench's
  limit is absolute (-12 dB at f +- f/10, >= -6 dB at f). The floor is the switch's
  on-resistance against R and the clock's gaps.
- injbuf output common mode at ff 0.57..0.58 V, above 0.40..0.55 V (tolerated by vco_cell per
  doc/notes/vco.md).
- Not run: the cells inside the VCO beyond the one func_vco run above, wire_scale = 2, the temperature
  crossings (`--at temp=`), supply +-5 % apart from the corners, mismatch. Not measured: the npf's
  load on its tap pair; the filter's noise.
- The measurement code in benches/func/npf.sp and benches/func/nocg.sp (single-bin Fourier
  gain; duty, gap and overlap from edge times) has no known-answer test yet (a test would feed
  it pulses and tones of known duty, gap and amplitude). A failed measure does end the run with
  func_ok = 0 and exit code 1.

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
