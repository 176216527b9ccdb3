# VCO core: vco_cell, capbank, vco_out, ip/top/vco.sp

First cut, schematic only (no extraction), tt/25 C unless a line says otherwise. Every figure
below names the bench run that made it; all are from ngspice transients of the transistor
netlists under `signoff sim` (schematic).

## What is built
- `ip/vco_cell.sp` (`vco_cell INP INN OUTP OUTN VCTRL VLB INJP INJN VDD VSS`, 20 transistors):
  NMOS input pair (nmos_lvt l=40n) into PMOS loads. Each output's load is a diode (common mode,
  top of the swing), a current source from the cell's bias node G (load conductance, so the
  delay) and half of a cross-coupled pair (gain > 2 at every bias). The load bias current is
  I_G = (DAC part, NB mirror of VLB) + (fixed part, VG/RG) + (slvt NMOS on VCTRL) - (PMOS on
  VCTRL); the two VCTRL devices grow and shrink in opposite halves of the window, so the sum is
  near linear over 0.20..0.50 V and the frequency rises with VCTRL. The tail is an NB mirror
  plus the same kind of VCTRL pair. An injection pair with its own NB-mirror tail (about 8 % of
  the main tail) adds INJP/INJN into OUTN/OUTP (INJP acts like INP).
- `ip/capbank.sp` (`capbank NODE B0 B1 B2 VDD VSS`, 7 transistors): C(b) = K r^b factors as
  K (1+(r-1)B0)(1+(r^2-1)B1)(1+(r^4-1)B2), i.e. seven positive caps each behind an AND of code
  bits; the ANDs are NMOS series chains that share their first switches, so seven switches
  decode all seven caps (no decoder gates). Every switched plate has a 200 kOhm tie to VSS.
  **Band 0 is the highest frequency, band 7 the lowest** (a set bit adds capacitance).
- `ip/vco_out.sp` (`vco_out INP INN CK CKB VDD VSS`, 12 transistors): per side AC coupling
  (10 fF) into a self-biased inverter (200 kOhm feedback), then a 4+4-fin inverter; a 1-fin
  cross-coupled inverter pair on CK/CKB. CK follows INP.
- `ip/top/vco.sp` (`vco VCTRL VLB B0 B1 B2 CK CKB VDD VSS`): rings A and B (three vco_cell
  each), 12 capbanks, nocg A -> npf A (filters stage A1) -> injbuf A -> injection pair of B2,
  and B -> A2 likewise; the other four cells' injection pairs take their own inputs. vco_out on
  A3. Route loads on every net between blocks. No m=.
- Benches: `benches/func/vco.sp` (func_vco, the whole top) and `benches/func/vcocell.sp`
  (func_vcocell, one ring of three cells with capbanks and vco_out).

Transistor count of `ip/top/vco.sp`: 6 x 20 (vco_cell) + 12 x 7 (capbank) + 12 (vco_out)
= 216 of this block's own, plus the N-path path 2 x 48 (nocg) + 2 x 12 (npf) + 2 x 2 (injbuf)
= 124: 340 in all, over the 300 aimed at (the nocg's 48 are the largest share; see Misses).

## Levels (measured, tt, func_vco band 0 vctrl 0.35 unless noted)
- Ring nodes: about 0.27..0.67 V single-ended (0.40..0.42 V peak-to-peak, swing_v of every
  func_vco run at tt), common mode about 0.47 V. Taps 60 degrees apart; PHk = k x 60 degrees
  with a later phase a later edge: PH0..PH5 = x1p, x2p, x3p, x1n, x2n, x3n (x = a, b).
- Injection inputs INJP/INJN: NMOS gates (10 fins, l=40n) with their own tail; common mode
  0.40..0.55 V wanted (injbuf's output, about 0.5 V, fits), 50..300 mV peak.
- Rings A and B settle in phase: ab_deg (B1 after A1) within 1.5 degrees and ab_drift_deg
  under 1 degree over 8 cycles in every func_vco run at tt, from unequal starting kicks (A at
  stage 1, B at stage 2); at ss band 7 less firmly (corner table, Misses 5).
- CK/CKB: full swing (ck_pp_v 0.70 V at tt).

## Tuning table (tt/25 C, DAC 40 uA, schematic)
Run: `signoff sim signoff/pennant.toml func_vco --corner tt -j 1 --at band=0,1,2,3,4,5,6,7
--at vctrl=0.2,0.35 --at dv=0.15` (each run measures at vctrl and, after the step, at
vctrl + 0.15 V; the 0.35 V point is measured twice and agrees to 0.1 %).

| band | f(0.20) GHz | f(0.35) GHz (second run) | f(0.50) GHz | tuning % | Kvco/f /V | fb/fa-1 % | ab_deg | drift deg | power mW | func_ok |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 4.851 | 5.379 (5.381) | 5.933 | 22.3 | 0.67 | 0.016 | 1.4 | 0.45 | 4.24/4.52 | 1/1 |
| 1 | 4.398 | 4.876 (4.879) | 5.379 | 22.3 | 0.67 | 0.015 | 1.1 | 0.42 | 4.23/4.52 | 1/1 |
| 2 | 3.937 | 4.365 (4.369) | 4.817 | 22.4 | 0.67 | 0.010 | 0.7 | 0.30 | 4.22/4.51 | 1/1 |
| 3 | 3.584 | 3.975 (3.979) | 4.388 | 22.4 | 0.67 | 0.005 | 0.3 | 0.15 | 4.22/4.50 | 1/1 |
| 4 | 3.151 | 3.496 (3.500) | 3.862 | 22.5 | 0.68 | 0.009 | 0.6 | 0.27 | 4.21/4.49 | 1/1 |
| 5 | 2.864 | 3.177 (3.181) | 3.509 | 22.5 | 0.68 | 0.014 | 0.8 | 0.39 | 4.20/4.48 | 1/1 |
| 6 | 2.580 | 2.862 (2.864) | 3.160 | 22.5 | 0.68 | 0.017 | 1.0 | 0.49 | 4.19/4.47 | 1/1 |
| 7 | 2.353 | 2.610 (2.612) | 2.882 | 22.5 | 0.68 | 0.021 | 1.2 | 0.61 | 4.19/4.47 | 1/1 |

| bands | step between centres (0.35 V) % | overlap % of step |
|---|---|---|
| 0/1 | 10.3 | 105 |
| 1/2 | 11.7 | 82 |
| 2/3 | 9.8 | 116 |
| 3/4 | 13.7 | 58 |
| 4/5 | 10.0 | 112 |
| 5/6 | 11.0 | 94 |
| 6/7 | 9.6 | 120 |

f is ring A's (fa_ghz, fa2_ghz); fb/fa-1 is |fa - fb|/fa (ring B against A); ab_deg and
drift: the larger of the two runs; power is the whole top's supply (rings, N-path path,
vco_out) at 0.2 / 0.35 V (first run) and 0.35 / 0.5 V (second). Overlap = (top of the lower
band at 0.5 V - bottom of the higher band at 0.2 V) / (difference of their 0.35 V centres).
Against the first-cut targets: lowest band at 0.20 V 2.353 GHz (<= 2.45), highest band at 0.50 V
5.933 GHz (>= 5.75), least tuning 22.3 % (>= 15.5), least overlap 58 % of a step (>= 42),
Kvco/f 0.67..0.68 /V in every band (0.48..0.72). The band steps are not equal: 9.6..13.7 %
(the 3/4 step, where B2 switches the largest cap and its 86-fin switch's own capacitance, is
the widest); see Misses.

## DAC (load bias) sensitivity, band 3, VCTRL 0.35 V, tt
Run: `signoff sim signoff/pennant.toml func_vco --corner tt -j 1 --at band=3 --at vctrl=0.35
--at idac=24e-6,32e-6,40e-6,48e-6,56e-6` (schematic).

| I_DAC (uA) | 24 | 32 | 40 | 48 | 56 |
|---|---|---|---|---|---|
| f ring A (GHz) | 3.504 | 3.746 | 3.965 | 4.163 | 4.339 |
| vs 40 uA (%) | -11.6 | -5.5 | 0 | +5.0 | +9.4 |
| whole-top power (mW) | 3.74 | 4.14 | 4.50 | 4.82 | 5.10 |

The aim was about +-14 %: the first cut gives -11.6 / +9.4 % (see Misses). Ring nodes at
24 uA: 0.31..0.68 V; at 56 uA: 0.25..0.68 V (ring_min_v, ring_max_v).

## Highest frequency (for the divider's top-frequency run)
Band 0, VCTRL = VDD, I_DAC = 56 uA (the DAC's end):
- tt/25 C: 6.79 GHz (`signoff sim signoff/pennant.toml func_vco --corner tt -j 1 --at band=0
  --at vctrl=0.7 --at idac=56e-6`; the bench's step goes down to 0.65 V there: 6.72 GHz).
- ff/-40 C (0.735 V): 8.95 GHz (`... --corner ff ...` with the same --at; 8.84 GHz at 0.685 V).
func_vco with these --at settings is the run to reuse for the divider (CK/CKB loaded by a
2 fF inverter and 1 fF of route each).

## Cell ring alone (func_vcocell, band 3, tt)
Run: `signoff sim signoff/pennant.toml func_vcocell --corner tt -j 1` (schematic; one ring of
three cells with capbanks, the taps' loads approximated, vco_out on stage 3).

| VCTRL (V) | 0 | 0.1 | 0.2 | 0.25 | 0.3 | 0.35 | 0.4 | 0.45 | 0.5 | 0.6 | 0.7 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| f (GHz) | 3.424 | 3.556 | 3.716 | 3.829 | 3.970 | 4.126 | 4.282 | 4.427 | 4.554 | 4.756 | 4.898 |

Monotonic over 0..VDD (mono = 1); Kvco/f 0.68 /V over 0.2..0.5 V (0.70 in the lower half,
0.66 in the upper). Outside the window Kvco/f falls: 0.38 /V over 0..0.1 V and
0.29 /V over 0.6..0.7 V, so the loop's tables there are flatter but never reverse.
Power of one ring (three cells): 2.17 mW (both rings: 4.34 mW against about 4.5).
vco_out alone: 0.016 mW (budget 0.5 mW), CK 0.00..0.70 V, duty 49.9 % at 4.1 GHz (the duty
figure is a bench print from two .meas crossings, without a known-answer test of its own: not
a sign-off figure).

## Power and CPU (tt)
- Whole `vco` top from its VDD pin (rings, both N-path paths, vco_out): 4.19..4.52 mW over
  the table above (DAC 40 uA), 5.85 mW at VCTRL = VDD, DAC 56 uA, band 0 (8.03 mW at
  ff/-40 C there).
- Rings alone 4.34 mW (from func_vcocell, x 2); vco_out 0.016 mW; so the N-path path
  (2 x nocg, npf, injbuf) is about 0.15 mW of the top's 4.50 mW at band 3 (a difference of
  two benches at slightly different frequencies, not a separate measurement).
- CPU: one func_vco run (20 ns transient, 1 ps maximum step, the 340-transistor top plus 5
  bench transistors) took 94 s of user CPU (`time signoff sim signoff/pennant.toml func_vco
  --corner tt -j 1`, band 0, VCTRL 0.35 V; one thread). That run, with the 6-period windows,
  gave 5.378 GHz against 5.379/5.381 from the two 8-period runs of the table.

## Corner ends (schematic)
Runs: `signoff sim signoff/pennant.toml func_vco --corner ss -j 1 --at band=0,7
--at vctrl=0.2,0.35 --at dv=0.15` and the same with `--corner ff` (8-period windows); the ss
band 7 0.2 V point again with the 6-period windows (`--corner ss --at band=7 --at vctrl=0.2
--at dv=0.15`).

| corner | band | f(0.20) GHz | f(0.35) GHz | f(0.50) GHz | Kvco/f /V | power mW | ring node V |
|---|---|---|---|---|---|---|---|
| ss 0.665 V 125 C | 0 | 4.107 | 4.424 / 4.433 | 4.762 | 0.49 | 3.27..3.44 | 0.27..0.63 |
| ss 0.665 V 125 C | 7 | 1.941 | 2.096 / 2.099 | 2.260 | 0.51 | 3.24..3.40 | 0.27..0.63 |
| ff 0.735 V -40 C | 0 | 5.841 | 6.752 / 6.750 | 7.699 | 0.92 | 5.43..5.89 | 0.30..0.72 |
| ff 0.735 V -40 C | 7 | 2.927 | 3.372 / 3.372 | 3.837 | 0.90 | 5.37..5.81 | 0.31..0.72 |

Rings A and B: in phase within 1 degree, drift under 0.2 degree, in the ff runs and ss band 0.
At ss band 7 they differ by 0.15 % (fab_err_pct) with |ab_deg| 4.6 and a drift of 3.2 degrees
over 6 cycles (0.2 V run; 3.4 degrees in the 0.35 V run). A 40 ns run of the same deck with
VCTRL held at 0.2 V (a scratch copy of the run, not a bench) measured both rings at 1.93817 GHz
over 30..37 ns, phase 0.67 degrees, no drift to the last digit: they lock, but at ss band 7 the
pull-in takes longer than the bench's 8 ns start.
Lowest band at 0.2 V: 1.94 GHz at ss, 2.93 GHz at ff (the specification's
fout_low is at most 3.0 GHz: met at both ends, with 2 % to spare at ff); highest band at 0.5 V:
4.76 GHz at ss, 7.70 GHz at ff (fout_high at least 4.5 GHz: met at ss with 6 % to spare).
These are corner ends of the process and supply with their own temperature, not the
specification's temperature crossings. Kvco/f spreads 0.49 (ss) .. 0.68 (tt) .. 0.91 (ff) /V,
beyond the +-20 % the loop plan assumes (see Misses).

## Misses and open points
1. Transistor count 340 against about 300 (216 of this block, 124 of the N-path path, of
   which the two nocg take 96). Fix to try: fewer squarers in nocg (three taps instead of six)
   is that block's choice; on this side a capbank of 5 switches (drop the two smallest cross
   terms c012 and c01, about 1 % of C) would save 24.
2. Band steps unequal: 9.6..13.7 % against about 10.5 % equal (B0 steps about 10 %, B1 about
   11.3 %, the B2 step 13.7 %). Cause: the capacitor values were set from an estimate of the
   fixed part K, and the switches' own capacitance adds to the large caps' side. Fix (not yet
   run): c0 x 1.09 and c2 x 0.95 with the cross terms to match (c01 x 1.09, c02 x 1.036,
   c12 x 0.95, c012 x 1.036), from the measured step ratios. The overlap still holds (least
   58 % of a step).
3. DAC sensitivity -11.6 / +9.4 % over I_DAC 24..56 uA against about +-14 %. Cause: RG and RB
   carry more of the bias than planned. Fix (not yet run): RG 5 -> 6 kOhm and NG0 20 -> 24
   fins, then re-trim the bands' fixed capacitor. The DAC's range target (>= +-10.5 % at the
   corner of least DAC gain) is not met on the upper side at tt with this cut.
4. Corners: only the ends (band 0 and band 7 at 0.2/0.35/0.5 V) were run at ss/125 C and
   ff/-40 C (corner table above); the full 8 x 3 table at those corners was not run. No temperature
   crossing (tt at -40/125 C) was run.
5. Rings A and B are nominally identical, so equal frequency alone would not show that the
   coupling works; what the bench shows is that from unequal starting kicks they settle in
   phase (ab_deg within a few degrees, drift under 1 degree over the window at tt). A run with
   one ring detuned, to measure the lock range, was not made. At ss band 7 the rings still
   differ by 0.15 % at 8..12 ns and lock only later (40 ns scratch run: equal to 6 digits at
   30..37 ns): the coupling is slow there. Fix to try: a stronger injection pair (10 -> 16 fins)
   and a start window in func_vco that covers the slowest pull-in.
6. The bench's frequency windows: the runs of the tt table, the DAC table and the top-frequency
   runs used 8-period windows (8..12 ns and 16..20 ns); at ss band 7 (1.95 GHz) the second window
   ran past the end of the run, the measure failed and that run printed func_ok = 0. The bench
   now uses 6-period windows (down to 1.5 GHz) and fails (func_ok = 0) when a window runs past
   its end; the ss band 7 0.2 V point was re-run with it (corner table). The tt table was not re-run
   with the 6-period windows.
7. Phase noise, ISF and the FoM were not run for this cut. No plot (PNG) was made.
8. Kvco/f over corners: 0.49 /V at ss/125 C, 0.91 /V at ff/-40 C (tt 0.68): the loop plan
   assumes +-20 % around 0.6. Cause: the VCTRL-to-current pair (slvt NMOS and lvt PMOS on
   VCTRL) follows the devices' threshold and mobility. Fix to try: source resistors (rscale)
   on NGV and NGP so the slope is set by a resistor, and re-balance.
9. In the ss band 7 run at 0.35 V the first window's last crossing fell at 12.16 ns, just after
   the step at 12 ns (8-period window at 2.1 GHz): that f(0.35) is slightly pulled toward the
   next point. The 6-period windows end before the step down to 1.5 GHz.
10. ck_duty_pct in func_vcocell has no known-answer test; it is a bench print, not a figure
   any row uses.

## Design failures met (cause and fix)
1. First cell: VCTRL only on the tail, symmetric load biased straight from VLB. The frequency
   barely moved with VCTRL (2 % over 0..0.7 V): with a symmetric load the delay is set by the
   load's conductance, and the tail current only changes the swing. Fix: VCTRL moves the load
   bias current (node G) and the tail together.
2. A PMOS on VCTRL feeding the tail node (to linearise) starved the pair at low VCTRL: the
   common mode rose to 0.64 V and the ring stopped below 0.35 V. Fix: the complementary pair
   moved into the small bias branch (G), a fixed tail mirror carries most of the current, and a
   cross-coupled PMOS pair restores the gain.
3. With all of G from the DAC the frequency moved -31/+24 % over I_DAC 24..56 uA (the DAC would
   step too coarsely). Fix: RG gives a fixed share of I_G, and RB a fixed share of the tail
   bias, so only about half of the current follows the DAC.
4. Kvco/f measured 1.19 /V in a ring with capbanks (func_vcocell, first sizing 5:4 and 16:8
   VCTRL fins), twice the 0.64 /V that a scratch ring probe with ideal node capacitors (not
   kept) had shown. Fix: VCTRL
   devices halved (3:2 in G, 8:4 in the tail) and RG 6 -> 5 kOhm to keep the mid-window
   current: 0.68 /V.
5. Bench: `--at band=7,vctrl=0.5` is read by signoff as a sweep of band over {7, "vctrl=0.5"};
   one `--at` per parameter is the form that works (`--at band=7 --at vctrl=0.5`).
6. Bench: ngspice's parameter parser rejected `cond ? -dv : dv` ("wrongly determined
   negation"); written as `dv*(1-2*(cond))`.
