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

An NMOS input pair (100 fins, l=40n for flicker) steers the tail current into PMOS loads. Each
output's load is a current source mirrored from the cell's load-bias node G (80:44), a diode
(sets the common mode and clamps the top of the swing) and half of a cross-coupled pair (30
fins against the diode's 50, so the gain stays above 2 without latching). The frequency follows
the load's bias current: the capbank moves only the node capacitance, so Kvco/f is nearly the
same in every band.

All the cell's currents come from its own bias node NB and from VCTRL:
- NB (NBN, 4 fins) takes 3/8 of the DAC current (NBP against dac7's 8-fin VLB diode) and a
  CTAT current from NC1/NC2/RCA/RCB. NC1 (slvt, 8 fins) runs at about 0.2 uA, deep in weak
  inversion, and NC2 holds its source-gate voltage across RCB, so the current is Vsg(NC1)/RCB:
  about 14 uA at -40 C and 4.4 uA at 125 C at tt (ring scratch operating point).
- The tail is NB x 110/4 plus a VCTRL part (NTV up, NPV down).
- G is NB x 29/4 plus the VCTRL pair NGV (slvt, sinks more as VCTRL rises) and NGP (PMOS,
  feeds G less as VCTRL rises), each with a 3.3 kOhm source resistor so that the resistors
  rather than the thresholds set the slope.
- The injection tail is NB x 10/4 (about 8 % of the main tail).

### capbank

A band code B2 B1 B0 (static CMOS levels) gives C(b) = K r^b with b = 4 B2 + 2 B1 + B0, so band
centres step by an equal ratio. This factors as K (1 + (r-1) B0)(1 + (r^2-1) B1)(1 + (r^4-1) B2),
which expands into seven positive capacitors, each switched by an AND of code bits. The ANDs are
NMOS series chains that share their first switches (VSS-B0-a-B1-b-B2-c, VSS-B1-d-B2-e, VSS-B2-f,
a-B2-g), so seven switches decode all seven capacitors. Band 0 is the highest frequency.
Each switched plate has a 200 kOhm tie to VSS, and each switch is sized for about 2 ps of RC.

| capacitor | term | fF (this cut) | switch path |
|---|---|---|---|
| Cfix | fixed | 36.5 | none |
| Csa | c0 | 9.94 | NSa (64 fins) |
| Csd | c1 | 19.6 | NSd (85) |
| Csf | c2 | 43.3 | NSf (100) |
| Csb | c01 | 4.33 | NSa, NSb (20) |
| Csg | c02 | 7.6 | NSa, NSg (18) |
| Cse | c12 | 16.2 | NSd, NSe (33) |
| Csc | c012 | 2.5 | NSa, NSb, NSc (11) |

The values were set in two passes on the ring scratch deck at tt/-40 C. The first set r = 1.147
for the wider span the corners need (below). The second scaled each term by the ratio of its
target to its effective share, found from the eight band frequencies by inclusion and exclusion
(c0 x 0.958, c1 x 0.96, c2 x 0.963, c01 x 1.32, c02 x 1.054, c12 x 1.14, c012 x 1.10): the
switches' own capacitance makes the single terms count more and the cross terms less than
their capacitors. Steps went from 13.9..16.2 % to 14.7..15.2 % on that deck.

### vco_out and injbuf

`vco_out` AC-couples each side of the tap (10 fF) into an inverter held at its own trip point
by a 200 kOhm feedback resistor, so the duty cycle does not follow the ring's common mode, then
drives CK or CKB through a 4+4-fin inverter; a 1-fin cross-coupled pair holds CK and CKB
complementary. `injbuf` is an NMOS pair with resistor loads and a resistor tail: its output
common mode depends on RL/RT only, so it does not move with rscale, and its gain is about 1
(0.28 V peak into the injection gates for the filter's 0.2 V).

## Benches

| bench | what it runs | prints |
|---|---|---|
| vco (`python -m pennant.vcobench`) | per band one transient of the whole VCO with its real loads (bias, dac7 at code 64, divider, detector input, output buffer and corrector), VCTRL stepped 0.20, 0.35, 0.50 V (pennant.blocks `vco_sweep`, TMAX 5 ps); in the run at -40 C one more transient at 125 C in the band nearest 4 GHz at 0.35 V | fmin_ghz, fmax_ghz, overlap_pct (one a pair), band steps, Kvco/f a band, drift_band, drift_pct, retries_tmax4ps, cpu_s |
| func_vco | the VCO top alone at one band, VCTRL and ideal DAC current (`--at band=, vctrl=, idac=, dv=`); VCTRL steps by dv at 12 ns through 1 kOhm | fa_ghz, fb_ghz, fa2_ghz, ab_deg, ab_drift_deg, swing, power, func_ok |
| func_vcocell | one ring with capbanks and vco_out, VCTRL staircase 0..0.7 V | f at every step, kf_per_v, mono, swing, ring and vco_out power, func_ok |

The bench's measurement code (frequency from crossings, overlap, Kvco/f, drift and the band
table's checks) has its known-answer and failure cases in tests/test_vcobench.py.

The vco bench's oscillator runs use trap at TMAX 5 ps. One of them (band 1 at tt/-40 C) stopped
with "timestep too small" at 21.7 ns; the same deck ran through with the first cut's cell or the
first cut's capbank, and with TMAX 4 ps, so it is a numerical stop and not a circuit fault. The
bench retries such a run once at 4 ps and prints how many runs it retried.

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

Drift at fixed codes (band nearest 4 GHz, VCTRL 0.35 V, DAC 64, real bias and dac7, whole VCO
with its loads):

| corner | drift -40..125 C | run |
|---|---|---|
| tt | +0.47 % (band 3) | vco bench, tt, temp=-40 (drift_pct) |
| ss | -2.8 % (band 3, 2.8144 to 2.7366 GHz) | the two ss vco bench runs' band-3 waveforms, read with the bench's own windows (the runs stopped at band 6/7, see Misses) |
| ff | +3.45 % (band 5) | vco bench, ff, temp=-40 (drift_pct) |

## Tuning table (tt, DAC 64, whole VCO, schematic)
Runs: `signoff sim signoff/pennant.toml vco --corner tt --at temp=-40` and `--at temp=125`.

| band | -40 C: f(0.20/0.35/0.50) GHz | Kvco/f /V | 125 C: f(0.20/0.35/0.50) GHz | Kvco/f /V |
|---|---|---|---|---|
| 0 | 5.191 / 5.777 / 6.292 | 0.64 | 5.244 / 5.783 / 6.285 | 0.60 |
| 1 | 4.536 / 5.043 / 5.494 | 0.64 | 4.586 / 5.055 / 5.496 | 0.60 |
| 2 | 3.963 / 4.403 / 4.799 | 0.64 | 4.013 / 4.425 / 4.813 | 0.61 |
| 3 | 3.449 / 3.834 / 4.178 | 0.64 | 3.494 / 3.853 / 4.192 | 0.61 |
| 4 | 3.018 / 3.353 / 3.653 | 0.64 | 3.071 / 3.387 / 3.686 | 0.61 |
| 5 | 2.637 / 2.931 / 3.193 | 0.64 | 2.678 / 2.955 / 3.218 | 0.61 |
| 6 | 2.302 / 2.560 / 2.788 | 0.64 | 2.338 / 2.580 / 2.812 | 0.61 |
| 7 | 2.006 / 2.232 / 2.440 | 0.65 | 2.030 / 2.242 / 2.431 | 0.61 |

Steps between centres: 14.3..14.9 % at -40 C, 13.8..15.1 % at 125 C (first cut 9.6..13.7 %).
Least overlap 37.8 % of a step at -40 C, 31.2 % at 125 C.

## Corners (vco bench, DAC 64, whole VCO)

| corner, temp | fmin_ghz | fmax_ghz | least overlap % | Kvco/f /V | steps % | CPU s |
|---|---|---|---|---|---|---|
| tt -40 | 2.006 | 6.292 | 37.8 | 0.64..0.65 | 14.3..14.9 | 854 |
| tt 125 | 2.030 | 6.285 | 31.2 | 0.60..0.61 | 13.8..15.1 | 659 |
| ss -40 | not reached (run stopped) | 4.693 | not reached | 0.57 (band 0) | | 1481 to the stop |
| ss 125 | not reached (run stopped) | 4.587 | not reached | 0.60 (band 0) | | 827 to the stop |
| ff -40 | 2.821 | 8.527 | 48.6 | 0.69..0.70 | 13.2..15.0 | 1484 (5 retries) |
| ff 125 | 2.962 | 8.618 | 32.8 | 0.58..0.61 | 13.0..14.3 | 827 |

The ss values are read from the runs' waveforms of bands 0..5 (the bench stopped before
printing). Kvco/f over corners and ends: 0.57..0.70 /V (first cut 0.49..0.91).

DAC range (func_vco, band 3, VCTRL 0.35 V, tt, ideal I_DAC, `signoff sim
signoff/pennant.toml func_vco --corner tt -j 1 --at band=3 --at vctrl=0.35 --at
idac=24e-6,40e-6,56e-6`): 3.254 / 3.801 / 4.254 GHz, -14.4 / +11.9 % (first cut -11.6/+9.4 %).
Not run at ss and ff. Ring scratch at 25 C with dac7 codes 0/127 gave -13.5/+11.2 % at ss
process and -15.1/+13.0 % at ff (an earlier sizing with 4 kOhm source resistors).

## Misses and open points
1. ss rows not measured: the vco bench stopped in band 6 (125 C) and band 7 (-40 C) with "only
   2 rising edges" because `pennant.blocks` judges each 3 ns window by halves of 1.5 ns with at
   least 3 edges, which fails below about 1.9 GHz. The slow bands at ss run 1.4..1.7 GHz. The
   window (or the edge count) in pennant/blocks.py must grow to about 5 ns for the vco bench.
2. fout_high margin at ss: 4.587 GHz at 125 C (2 %), and the loads of the bench make the whole
   VCO about 3.6 % slower than the ring scratch. fout_low margin at ff/125 C: 2.962 GHz (1.3 %).
3. Review R14 (N = 18 in band 0 at ss inside VL..VH with the DAC toward its end) was not run.
   Band 0 at ss gives 4.22 GHz at 0.35 V and 4.59 GHz at 0.50 V (125 C), so at VH (0.4085 V at
   0.665 V) it is about 4.35 GHz at code 64: N = 18 needs the DAC's upper range (+11 % at tt) and
   is at risk on a seed with -18 % DAC gain.
4. CPU: 659..1484 CPU-s a run against 300 s. Each of the nine transients is 23 ns of the whole
   VCO with bias, dac7, divider with its counter, detector input, buffer and corrector at TMAX
   5 ps; the divider's counter (fcnt) joined during this work and raised the cost by about 70 %.
5. func_vco and func_vcocell passed at tt with this cell and the first-pass capbank (func_ok = 1
   in both); they were not re-run after the capbank's second pass.
6. The bench adapts blocks' divider instance to the divider's new ports (HOLD2, CNTEN, CNTCLR,
   CNT0..9) until pennant/blocks.py carries them.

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
