* npf: differential three-path band-pass N-path filter, clocked by nocg.
.include ip/junction.sp
* Each side: a series resistor R from the input into the switched node (the output), and three
* paths of transmission gate + capacitor to VSS; path k is on while Sk is high (SBk low).
* The ring's common mode (0.45..0.55 V) is where an NMOS switch driven to VDD barely conducts,
* so every switch is a transmission gate: the PMOS conducts at the crest, the NMOS at the trough.
* Each capacitor is charged through R for 1/3 of a period, so the baseband pole is
*   f_bb = 1/(2 pi * 3 * R * C) = 1/(2 pi * 3 * 11k * 87f) = 55 MHz,
* and the band-pass centred on the clock is about 110 MHz wide (-3 dB). The common mode
* passes through R unchanged (the capacitors hold it), so OUTP/OUTN sit at the ring's common
* mode and the injection buffer after it needs no level shift.
* The output node's own capacitance Co (switch drains, buffer gate) carries one capacitor's
* voltage to the next at every commutation: a leak of about f*Co against the 1/(3R) that
* charges them, so the in-band loss grows with f and with R. Co also low-passes what leaks
* through R in the clock's gaps, so it helps the rejection. R = 11 kOhm (15 kOhm in the plain
* 3x cell) puts the in-band and the f +- f/10 margins about level at ss, 4.5 GHz.
.subckt npf INP INN OUTP OUTN S0 S1 S2 SB0 SB1 SB2 VDD VSS
Rp INP OUTP {11k*rscale}
Rn INN OUTN {11k*rscale}
* Transmission gates: NMOS 3 fins, PMOS 14 fins. Around the ring's 0.5 V common mode the NMOS
* has little drive and adds mostly junction to the output, so the PMOS carries the signal.
Nmnp0 OUTP S0 cp0 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpp0 OUTP SB0 cp0 VDD pmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj}
Nmnp1 OUTP S1 cp1 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpp1 OUTP SB1 cp1 VDD pmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj}
Nmnp2 OUTP S2 cp2 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpp2 OUTP SB2 cp2 VDD pmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj}
Nmnn0 OUTN S0 cn0 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpn0 OUTN SB0 cn0 VDD pmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj}
Nmnn1 OUTN S1 cn1 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpn1 OUTN SB1 cn1 VDD pmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj}
Nmnn2 OUTN S2 cn2 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpn2 OUTN SB2 cn2 VDD pmos_lvt l=20n nfin=14 asej={14*aj} adej={14*aj} psej={14*pj} pdej={14*pj}
* Path capacitors: 87 fF sets f_bb above.
Cp0 cp0 VSS {87f*cscale}
Cp1 cp1 VSS {87f*cscale}
Cp2 cp2 VSS {87f*cscale}
Cn0 cn0 VSS {87f*cscale}
Cn1 cn1 VSS {87f*cscale}
Cn2 cn2 VSS {87f*cscale}
* Wire loads: switch-to-capacitor 1 um each.
Cw_cp0 cp0 VSS {(0.15f+0.2f)*wire_scale}
Cw_cp1 cp1 VSS {(0.15f+0.2f)*wire_scale}
Cw_cp2 cp2 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn0 cn0 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn1 cn1 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn2 cn2 VSS {(0.15f+0.2f)*wire_scale}
.ends npf
