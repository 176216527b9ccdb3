# Measurements of the functional benches: known-answer tests

`tests/test_func_measures.py` runs ngspice on small decks of ideal PWL, pulse and B-sources
whose answers are known, through the .control section of each functional bench (div, fcnt,
vco, vcocell, npf, nocg, wcomp, obuf, bias, dac), read from the bench deck itself. Where a bench
measures through lines outside its .control section (npf's Fourier products, the .csparam and
.options lines, vco's `dvc`), those lines are read from the deck too. The dac case forces a
known current through a BSIM-CMG diode named `nlb` (the device the bench reads `ids` from) and
places a harmless device for every name that the mismatch loop alters. Each case checks the
printed figures and the verdict: counts, frequencies, duties, gaps, gains, trips and currents
to well under a factor of 2, swapped signs and orders both ways, and missing or flat inputs.

The whole file takes about 36 CPU-seconds (97 cases, one ngspice run each, two in a few).

## Design failures met
In each of these the bench's verdict was already right (func_ok = 0); what was wrong was a
figure printed from a measurement that had failed. A failed `meas` keeps its old value or the
sentinel set before it, so the figure looked like a real number.

1. func_vcocell: when the ring stopped inside one VCTRL step, `f_ghz_v..` for that step was the
   previous step's frequency (the failed measure kept its value), and the slopes were computed
   from it. Fix: the two crossing times get sentinels before each step; a step without four
   whole periods inside it prints an error and no frequency, and the slopes are printed only
   when their three points are valid.
2. func_npf: a dead filter or buffer (a flat output) passed the rejection case 10 % off the
   clock with gain_db = -inf. Fix: an input tone below 1 mV peak, or an output below -80 dB
   of the input, prints an error and func_ok = 0 without a gain. A real rejection is far above
   -80 dB, so this removes no passing case.
3. func_bias: when a current was not measured (found with a known-answer deck whose run
   stopped on a shorted source), the figures were printed from the sentinels (inb_a_ua = 1E+06, t_start_ns = -1E+09). Fix:
   any sentinel left prints an error and no figures; t_start_ns is printed only when A reached
   90 % of its current.
4. func_wcomp: an output that never tripped printed its trip point as -1 V (the sentinel) and a
   hysteresis from it. Fix: trip and hysteresis figures only when all four trips were found,
   otherwise an error.
5. func_obuf: CLK_OUT at half the clock's rate printed duty_pct = -1.4E+09 (an edge of the
   last cycles not found), and a flat CLK_OUT printed settle_ns = 75. Fix: the duty and settle
   figures are printed only when every edge was found, and CK's last edge is checked as well.

No failure was found in the measurements of div, fcnt, vco, nocg and dac.

## The edited benches on the circuits
Each edited bench was run once at tt after the edits (`signoff sim signoff/pennant.toml
func_NAME --corner tt -j 1`, schematic, run folders under build/, not committed). Every run
below printed func_ok = 1.

| bench | figures | CPU |
|---|---|---|
| func_vcocell | f 3.287..4.522 GHz over VCTRL 0..0.7 V, mono = 1, kf_per_v 0.613 | 53 s |
| func_npf | gain_db -4.19 and gain_inj_db -1.15 at 3 GHz | 25 s |
| func_obuf | duty_pct 49.92, settle_ns 35 (4 GHz, 50 %) | 116 s |
| func_wcomp | trips 0.2750/0.2645 and 0.4352/0.4247 V, hysteresis 10.6 and 10.5 mV | 216 s |

func_bias did not run: its deck instantiates cp with 14 of its 15 ports and lf with 2 of its 3
(NC1 is missing in both), so ngspice stops before the transient. Its edited lines are covered
by the known-answer cases only until the deck's instances are brought up to the ports.
