* vco_cell: differential delay cell of the VCO rings
.include ip/junction.sp
.subckt vco_cell INP INN OUTP OUTN VCTRL VLB INJP INJN FBYP VDD VSS
* input pair (l=40n for flicker); every device 3x the first cut's for noise
NN1 OUTN INP T VSS nmos_lvt l=40n nfin=300 asej={300*aj} adej={300*aj} psej={300*pj} pdej={300*pj}
NN2 OUTP INN T VSS nmos_lvt l=40n nfin=300 asej={300*aj} adej={300*aj} psej={300*pj} pdej={300*pj}

* tail: NB mirror (through the filter) plus the VCTRL part
NTB T nbf VSS VSS nmos_lvt l=40n nfin=330 asej={330*aj} adej={330*aj} psej={330*pj} pdej={330*pj}
NTV T VCTRL VSS VSS nmos_slvt l=40n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
NPV T VCTRL VDD VDD pmos_lvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}

* bias NB: DAC part, 24:8 of the VLB diode (about 120 uA, flat in temperature)
NBP NB VLB VDD VDD pmos_lvt l=40n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
* CTAT part, Vsg(NC1)/RCB: NC1 runs deep in subthreshold (about 0.6 uA on 24 slvt fins), so
* the current falls by two thirds from -40 to 125 C and cancels the devices' own speed-up
NC1 ca cb VDD VDD pmos_slvt l=40n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
RCA ca VSS {333k*rscale}
NC2 NB ca cb VDD pmos_lvt l=40n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj}
RCB VDD cb {3.67k*rscale}           $ 42 uA at -40 C: drift about 1 % at ff
NBN NB NB VSS VSS nmos_lvt l=40n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}    $ twice 3x: the tail copies NB 13.75x, not 27.5x

* NB filter to the mirror gates; bypassed while FBYP is high so the bias settles fast
Rnb NB nbf {100k*rscale}
Cnb nbf VSS {20p*cscale}
* bypass: rvt transmission gate, 0.4..0.8 kOhm. The NMOS alone, with NB at 0.34..0.42 V, ran
* at 1 kOhm at ff/125 C but 39 kOhm at ss/-40 C; the PMOS carries it there.
Nbyp NB FBYP nbf VSS nmos_rvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}
NPbyp NB fbypb nbf VDD pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
NIbn fbypb FBYP VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
NIbp fbypb FBYP VDD VDD pmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}

* load bias G
NG0 G nbf VSS VSS nmos_lvt l=40n nfin=87 asej={87*aj} adej={87*aj} psej={87*pj} pdej={87*pj}
* VCTRL to current; the source resistors set the slope
NGV G VCTRL gv VSS nmos_slvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
RGV gv VSS {0.533k*rscale}           $ Kvco/f 0.68..0.83 /V, band overlap at ss
NGP G VCTRL gp VDD pmos_lvt l=40n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
RGP VDD gp {0.533k*rscale}
NGD G G VDD VDD pmos_lvt l=40n nfin=132 asej={132*aj} adej={132*aj} psej={132*pj} pdej={132*pj}

* loads: current source 80:44 of G, diode, cross-coupled pair
NPB1 OUTP G VDD VDD pmos_lvt l=40n nfin=240 asej={240*aj} adej={240*aj} psej={240*pj} pdej={240*pj}
NPB2 OUTN G VDD VDD pmos_lvt l=40n nfin=240 asej={240*aj} adej={240*aj} psej={240*pj} pdej={240*pj}
NPD1 OUTP OUTP VDD VDD pmos_lvt l=40n nfin=150 asej={150*aj} adej={150*aj} psej={150*pj} pdej={150*pj}
NPD2 OUTN OUTN VDD VDD pmos_lvt l=40n nfin=150 asej={150*aj} adej={150*aj} psej={150*pj} pdej={150*pj}
* 90 fins against the diode's 150: gain above 2, no latch
NX1 OUTP OUTN VDD VDD pmos_lvt l=40n nfin=90 asej={90*aj} adej={90*aj} psej={90*pj} pdej={90*pj}
NX2 OUTN OUTP VDD VDD pmos_lvt l=40n nfin=90 asej={90*aj} adej={90*aj} psej={90*pj} pdej={90*pj}

* injection pair, tail 30:24 of NB
NI1 OUTN INJP TI VSS nmos_lvt l=40n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}
NI2 OUTP INJN TI VSS nmos_lvt l=40n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}
NTI TI nbf VSS VSS nmos_lvt l=40n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}

* wire loads: T 2 um, NB 2 um, nbf 2 um, G 2 um, TI 0.5 um, ca/cb 1 um, gv/gp 0.5 um, fbypb 0.5 um
Cw_T T VSS {(0.15f+0.4f)*wire_scale}
Cw_NB NB VSS {(0.15f+0.4f)*wire_scale}
Cw_nbf nbf VSS {(0.15f+0.4f)*wire_scale}
Cw_G G VSS {(0.15f+0.4f)*wire_scale}
Cw_TI TI VSS {(0.15f+0.1f)*wire_scale}
Cw_ca ca VSS {(0.15f+0.2f)*wire_scale}
Cw_cb cb VSS {(0.15f+0.2f)*wire_scale}
Cw_gv gv VSS {(0.15f+0.1f)*wire_scale}
Cw_gp gp VSS {(0.15f+0.1f)*wire_scale}
Cw_fbypb fbypb VSS {(0.15f+0.1f)*wire_scale}
.ends vco_cell
