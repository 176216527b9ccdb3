* npf: differential three-path band-pass N-path filter, clocked by nocg.
.include ip/junction.sp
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
