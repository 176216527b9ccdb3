* capbank: band capacitor bank on one ring node (one per node, 12 in all).
* Band code B2 B1 B0 (full-swing CMOS, static). Band 0 is the HIGHEST frequency, band 7 the
* lowest: a set bit switches capacitance in. The node's total capacitance is to follow
*   C(b) = K * r^b,  b = 4*B2 + 2*B1 + B0,  r ~ 1.11 (equal frequency ratio between bands),
* which factors exactly as K * (1 + (r-1) B0) * (1 + (r^2-1) B1) * (1 + (r^4-1) B2):
* expanded, seven positive capacitors each switched by an AND of code bits,
*   c0 = K(r-1)  c1 = K(r^2-1)  c2 = K(r^4-1)  c01 = K(r-1)(r^2-1)
*   c02 = K(r-1)(r^4-1)  c12 = K(r^2-1)(r^4-1)  c012 = K(r-1)(r^2-1)(r^4-1).
* An AND is a series chain of NMOS switches, and the chains share their first switches:
*   VSS -B0- a -B1- b -B2- c,   VSS -B1- d -B2- e,   VSS -B2- f,   a -B2- g
* so seven switches decode all seven (no decoder gates). Each capacitor's switched plate has a
* 200 kOhm tie to VSS (never floating when its chain is open; no DC current when it is closed).
* The capacitors follow K = 72 fF, r = 1.113 (c0 = 8.17 fF ... c012 = 1.04 fF): first sized
* from a ring sweep of node capacitance (1/f = 0.044 ns + 3.5 ps/fF x C at VCTRL 0.35 V), then
* scaled by 1.35 to the measured band-0/band-7 ratio; Cfix (47 fF) sets band 0, and with the
* ring's own ~12.5 fF, the taps' loads and the switches' off capacitance it makes the fixed
* part. Measured steps 9.6..13.7 % (doc/notes/vco.md: func_vco at tt, schematic).
* Switch sizes: on-resistance (about 5.3 kOhm per fin, nmos_lvt l=20n) times the capacitance it
* carries is held near 2 ps, far below a quarter period (40 ps at 6 GHz).
.subckt capbank NODE B0 B1 B2 VDD VSS
* fixed part of K: sets band 0 (the highest)
Cfix NODE VSS {47f*cscale}
* ---- switches
* a carries c0 + c01 + c012 + c02 = 15.5 fF: 43 fins (123 Ohm)
NSa a B0 VSS VSS nmos_lvt l=20n nfin=43
* b carries c01 + c012 = 3.0 fF: 11 fins
NSb b B1 a VSS nmos_lvt l=20n nfin=11
* c carries c012 = 1.0 fF: 5 fins
NSc c B2 b VSS nmos_lvt l=20n nfin=5
* d carries c1 + c12 = 26.5 fF: 65 fins (82 Ohm)
NSd d B1 VSS VSS nmos_lvt l=20n nfin=65
* e carries c12 = 9.2 fF: 22 fins
NSe e B2 d VSS nmos_lvt l=20n nfin=22
* f carries c2 = 38.6 fF: 86 fins (62 Ohm)
NSf f B2 VSS VSS nmos_lvt l=20n nfin=86
* g carries c02 = 4.4 fF: 11 fins
NSg g B2 a VSS nmos_lvt l=20n nfin=11
* ---- graded capacitors
Csa NODE a {8.17f*cscale}
Csb NODE b {1.96f*cscale}
Csc NODE c {1.04f*cscale}
Csd NODE d {17.3f*cscale}
Cse NODE e {9.23f*cscale}
Csf NODE f {38.6f*cscale}
Csg NODE g {4.36f*cscale}
* ---- ties of the switched plates
Rta a VSS {200k*rscale}
Rtb b VSS {200k*rscale}
Rtc c VSS {200k*rscale}
Rtd d VSS {200k*rscale}
Rte e VSS {200k*rscale}
Rtf f VSS {200k*rscale}
Rtg g VSS {200k*rscale}
* ---- wire loads: each switched plate 1 um from its capacitor to its switch
Cw_a a VSS {(0.15f+0.2f)*wire_scale}
Cw_b b VSS {(0.15f+0.2f)*wire_scale}
Cw_c c VSS {(0.15f+0.2f)*wire_scale}
Cw_d d VSS {(0.15f+0.2f)*wire_scale}
Cw_e e VSS {(0.15f+0.2f)*wire_scale}
Cw_f f VSS {(0.15f+0.2f)*wire_scale}
Cw_g g VSS {(0.15f+0.2f)*wire_scale}
.ends capbank
