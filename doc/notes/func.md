# Functional benches on the 3x VCO

Every block's standalone bench (`make func`, benches/func/*.sp) was run at tt once the VCO's
cells went to 3x and gained their bias filters (doc/notes/vco.md). Each figure below is
schematic, from make's func targets at tt with signoff sim at two runs at a time
(`make -k func-NAME CORNER=tt SIM="signoff sim signoff/pennant.toml -j 2"`, every target of
`make func`, the longest last), and names its run folder. The benches' logs print no CPU
time, so the CPU column is the user and system time of each `signoff sim` call (its ngspice
runs included), measured with /usr/bin/time around it.

## Results at tt

| bench | runs | run folder | func_ok | key figure | CPU-s |
|---|---|---|---|---|---|
| func_bias | 1 | build/func/bias-tt | 1 | reference 11.20 uA in both copies, 90 % of its current 0.37 ns after the fast ramp, 65 uW | 7 |
| func_pfd | 8 | build/func/pfd-tt | 1 in all | REF 50 ps ahead: UP 90.8 ps, DN 38.1 ps (+52.7 ps); FB ahead: -54.3 ps; 1 ns either way: +1003 / -1005 ps; RST high: UP and DN under 0.17 mV | 373 |
| func_cp | 1 | build/func/cp-tt | 1 | UP 17.24 uA, DN 17.21 uA (0.15 % apart) at 0.35 V, after the pump went to 0.75x (22.91 and 22.87 uA before) | 29 |
| func_preset | 1 | build/func/preset-tt | 1 | VCTRL and C1's node within 2 mV of the 0.3505 V tap after 52.4 ns, 1.74 mV at most after that | 302 |
| func_vco | 1 | build/func/vco-tt | 1 | band 0, DAC 40 uA: 5.800 GHz (rings A and B 0.02 % apart) at 0.35 V, 6.028 GHz at 0.40 V (f rises with VCTRL), 12.7 mW | 115 |
| func_vcocell | 1 | build/func/vcocell-tt | 1 | band 3: 3.122 to 4.667 GHz over VCTRL 0 to 0.7 V, monotonic, 0.764 /V of f, CK duty 49.8 % | 72 |
| func_vlbf | 1 | build/func/vlbf-tt | 1 | a DAC step of -10.0 mV through the bypassed filter is within 2 % in 40.1 ns (6.9 % overshoot); FBYP's fall moves VLB by 1.8 uV and nbf by 7.6 uV | 12 |
| func_npf | 6 | build/func/npf-tt | 1 in all | in band -4.35 dB at 3 GHz and -5.08 dB at 4.5 GHz; 10 % off: -14.8 to -16.7 dB | 161 |
| func_nocg | 2 | build/func/nocg-tt | 1 in all | gap 6.98 to 7.00 ps, duty 0.283 to 0.304, non-overlap 1.12 to 1.14 ps at 3 and 4.5 GHz | 23 |
| func_dac | 1 | build/func/dac-tt | 1 | steps 0.866 to 1.074 of the mean (1.36 allowed), 31.75 / 39.95 / 48.20 uA at codes 0 / 64 / 127; ten seeds 0.862 to 1.088 | 25 |
| func_wcomp | 1 | build/func/wcomp-tt | 1 | trips 0.2750 / 0.2645 V (low) and 0.4352 / 0.4247 V (high), hysteresis 10.6 and 10.5 mV | 207 |
| func_obuf | 1 | build/func/obuf-tt | 1 | CLK_OUT duty 50.00 % (CK 50.04 %) 20 ns after start, 154 uW | 118 |
| func_div | 28 | build/func/div-tt | 1 in all | N = 12..18 at 4.0 and 6.8 GHz, -40 and 125 C: every count exact (28 of 28), 17.3 to 37.9 uW | not timed (28 runs two at a time in 49 minutes of wall time beside six other simulations) |
| func_fcnt | 2 | build/func/fcnt-tt | 1 in both | N = 17: 482 counts of the expected 482 (FB every 17 periods); with the hold 512 of 512 (FB every 16) | 1407 |

## What was changed in the benches

Three benches carried a copy of the VCO's loads from before the 3x cells, and the make target
list lacked one bench:
- func_preset loads VCTRL with the VCTRL devices of the six cells. Its stub had the first cut's
  fins (NTV 8, NPV 4, NGV 3, NGP 2, NGD 44) and RG in place of NG0. It now has the 3x cell's
  devices (NTV 24, NPV 12, NGV 12 and NGP 9 with their 533 Ohm source resistors, NGD 132 and
  NG0 87 fins from nbf). T and nbf are held at 0.14 V and 0.385 V, the levels of one 3x cell with
  its inputs on its outputs at tt and VCTRL 0.35 V (a scratch operating point, build/h/func/scr,
  not kept). The stub held T at 0.28 V before, which was the first cut's level.
- func_dac loaded VLB with twelve 4-fin PMOS gates on 8 fF. VLB now reaches the VCO through
  vlbf, so the bench has the 20 um route to the pin, vlbf itself with FBYP high (bypassed, as in
  calibration) and the NB branch of each of the six cells (NBP 24 fins into its NBN diode) on
  the filtered node with its 30 um route. The sweep is DC, so the load changes no figure; the
  bench now draws what the VCO has.
- func_vcocell loads stage 1 with the filter's input. It had 10 kOhm into 80 fF, and npf is now
  11 kOhm into 87 fF, both following rscale and cscale. The 1.5 fF on every tap still matches
  nocg's coupling (24 fF into about 0.54 fF at its inverter's gate) and 4 um of route.
- The Makefile's FUNC list gained vlbf, whose bench func_vlbf was already in the configuration.

The other decks were read for a copy of the VCO's cells or ports: func_vco and func_vlbf
instantiate the netlists themselves, func_nocg and func_npf were reworked with the N-path
cells, and bias, pfd, cp, div, fcnt, wcomp and obuf have no load from the VCO's cells (div and
fcnt drive CKIN through their own inverter, which stands for vco_out and is unchanged). No check
of any bench was changed.
