* npf: differential three-path band-pass N-path filter, clocked by nocg.
.include ip/junction.sp
* Each side: a series resistor R from the input into the switched node (the output), and three
* paths of transmission gate + capacitor to VSS; path k is on while Sk is high (SBk low).
* The ring's common mode (0.45..0.55 V) is where an NMOS switch driven to VDD barely conducts,
* so every switch is a transmission gate: the PMOS conducts at the crest, the NMOS at the trough.
* Each capacitor is charged through R for 1/3 of a period, so the baseband pole is
*   f_bb = 1/(2 pi * 3 * R * C) = 1/(2 pi * 3 * 15k * 54f) = 65 MHz,
* and the band-pass centred on the clock is 2 f_bb = 130 MHz wide (-3 dB). The common mode
* passes through R unchanged (the capacitors hold it), so OUTP/OUTN sit at the ring's common
* mode and the injection buffer after it needs no level shift.
* R against the switch's on-resistance Ron sets the floor of the rejection (the input feeds
* straight through by about Ron/(R+Ron)); R and C are the 3x cell's (15 kOhm, 54 fF) with
* switches of 3x the fins, so Ron/R is as before.
.subckt npf INP INN OUTP OUTN S0 S1 S2 SB0 SB1 SB2 VDD VSS
Rp INP OUTP {15k*rscale}
Rn INN OUTN {15k*rscale}
* Transmission gates: NMOS 9 fins, PMOS 12 fins. On-resistance about 0.9 kOhm at 0.5 V.
Nmnp0 OUTP S0 cp0 VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
Nmpp0 OUTP SB0 cp0 VDD pmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmnp1 OUTP S1 cp1 VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
Nmpp1 OUTP SB1 cp1 VDD pmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmnp2 OUTP S2 cp2 VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
Nmpp2 OUTP SB2 cp2 VDD pmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmnn0 OUTN S0 cn0 VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
Nmpn0 OUTN SB0 cn0 VDD pmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmnn1 OUTN S1 cn1 VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
Nmpn1 OUTN SB1 cn1 VDD pmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmnn2 OUTN S2 cn2 VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
Nmpn2 OUTN SB2 cn2 VDD pmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
* Path capacitors: 54 fF sets f_bb above, far above the switches' channel charge.
Cp0 cp0 VSS {54f*cscale}
Cp1 cp1 VSS {54f*cscale}
Cp2 cp2 VSS {54f*cscale}
Cn0 cn0 VSS {54f*cscale}
Cn1 cn1 VSS {54f*cscale}
Cn2 cn2 VSS {54f*cscale}
* Wire loads: switch-to-capacitor 1 um each.
Cw_cp0 cp0 VSS {(0.15f+0.2f)*wire_scale}
Cw_cp1 cp1 VSS {(0.15f+0.2f)*wire_scale}
Cw_cp2 cp2 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn0 cn0 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn1 cn1 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn2 cn2 VSS {(0.15f+0.2f)*wire_scale}
.ends npf
