* npf: differential three-path band-pass N-path filter, clocked by nocg.
.include ip/junction.sp
* Each side: a series resistor R from the input into the switched node (the output), and three
* paths of transmission gate + capacitor to VSS; path k is on while Sk is high (SBk low).
* The ring's common mode (0.45..0.55 V) is where an NMOS switch driven to VDD barely conducts,
* so every switch is a transmission gate: the PMOS conducts at the crest, the NMOS at the trough.
* Each capacitor is charged through R for 1/3 of a period, so the baseband pole is
*   f_bb = 1/(2 pi * 3 * R * C) = 1/(2 pi * 3 * 45k * 18f) = 65 MHz,
* and the band-pass centred on the clock is 2 f_bb = 130 MHz wide (-3 dB); f +- f/10 (300 MHz
* at 3 GHz) lies 4.5 f_bb from the centre. The centre is the clock's frequency, so it tracks the
* ring. The common mode passes through R unchanged (the capacitors hold it), so OUTP/OUTN sit at
* the ring's common mode and the injection buffer after it needs no level shift.
* R = 45 kOhm: the switch's on-resistance Ron feeds the input straight through by about
* Ron/(R+Ron), which floors the rejection; with Ron about 2.5 kOhm that is -26 dB (a first
* cut with 10 kOhm rejected f - f/10 only to -9.8 dB: doc/notes/npf.md). In the clock's gaps
* the output follows the input only through R into its own 1..2 fF (45..90 ps), which a larger
* R also slows. Off band the ring tap sees R, a light load; in band the held capacitors draw
* little. A larger R costs in-band gain (the output node's charge is shared with each capacitor
* in turn): -4.2 dB at 45 kOhm against -3.5 dB at 36 kOhm.
.subckt npf INP INN OUTP OUTN S0 S1 S2 SB0 SB1 SB2 VDD VSS
Rp INP OUTP {45k*rscale}
Rn INN OUTN {45k*rscale}
* Transmission gates: NMOS 3 fins, PMOS 4 fins. On-resistance about 2.6 kOhm at 0.5 V (PMOS
* 10.6 kOhm a fin there, the NMOS has 0.2 V of drive), 2.3 kOhm at 0.3 V, 1.8 kOhm at 0.7 V.
Nmnp0 OUTP S0 cp0 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpp0 OUTP SB0 cp0 VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nmnp1 OUTP S1 cp1 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpp1 OUTP SB1 cp1 VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nmnp2 OUTP S2 cp2 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpp2 OUTP SB2 cp2 VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nmnn0 OUTN S0 cn0 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpn0 OUTN SB0 cn0 VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nmnn1 OUTN S1 cn1 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpn1 OUTN SB1 cn1 VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nmnn2 OUTN S2 cn2 VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmpn2 OUTN SB2 cn2 VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* Path capacitors: 18 fF sets f_bb above; far above the switches' channel charge (about 0.3 fF,
* partly cancelled between the NMOS and the PMOS) and the output node's own 1..2 fF.
Cp0 cp0 VSS {18f*cscale}
Cp1 cp1 VSS {18f*cscale}
Cp2 cp2 VSS {18f*cscale}
Cn0 cn0 VSS {18f*cscale}
Cn1 cn1 VSS {18f*cscale}
Cn2 cn2 VSS {18f*cscale}
* Wire loads: switch-to-capacitor 1 um each.
Cw_cp0 cp0 VSS {(0.15f+0.2f)*wire_scale}
Cw_cp1 cp1 VSS {(0.15f+0.2f)*wire_scale}
Cw_cp2 cp2 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn0 cn0 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn1 cn1 VSS {(0.15f+0.2f)*wire_scale}
Cw_cn2 cn2 VSS {(0.15f+0.2f)*wire_scale}
.ends npf
