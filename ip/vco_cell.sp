* vco_cell: differential delay cell of the VCO rings
.include ip/junction.sp
.subckt vco_cell INP INN OUTP OUTN VCTRL VLB INJP INJN FBYP VDD VSS
* input pair (l=40n for flicker)
NN1 OUTN INP T VSS nmos_lvt l=40n nfin=100 asej={100*aj} adej={100*aj} psej={100*pj} pdej={100*pj}
NN2 OUTP INN T VSS nmos_lvt l=40n nfin=100 asej={100*aj} adej={100*aj} psej={100*pj} pdej={100*pj}

* tail: NB mirror (through the filter) plus the VCTRL part
NTB T nbf VSS VSS nmos_lvt l=40n nfin=110 asej={110*aj} adej={110*aj} psej={110*pj} pdej={110*pj}
NTV T VCTRL VSS VSS nmos_slvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
NPV T VCTRL VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}

* bias NB: DAC part, 4:8 of the VLB diode (about 20 uA, flat in temperature)
NBP NB VLB VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* CTAT part, Vsg(NC1)/RCB: NC1 runs deep in subthreshold (about 0.2 uA on 8 slvt fins), so
* the current falls by two thirds from -40 to 125 C and cancels the devices' own speed-up
NC1 ca cb VDD VDD pmos_slvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
RCA ca VSS {1000k*rscale}
NC2 NB ca cb VDD pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
RCB VDD cb {23k*rscale}             $ 6.7 uA at -40 C: drift within 1 % at tt
NBN NB NB VSS VSS nmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}

* NB filter to the mirror gates; bypassed while FBYP is high so the bias settles fast
Rnb NB nbf {100k*rscale}
Cnb nbf VSS {20p*cscale}
Nbyp NB FBYP nbf VSS nmos_rvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}

* load bias G
NG0 G nbf VSS VSS nmos_lvt l=40n nfin=29 asej={29*aj} adej={29*aj} psej={29*pj} pdej={29*pj}
* VCTRL to current; the source resistors set the slope
NGV G VCTRL gv VSS nmos_slvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
RGV gv VSS {1.6k*rscale}             $ 1.6k: Kvco/f 0.68..0.83 /V, band overlap at ss
NGP G VCTRL gp VDD pmos_lvt l=40n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
RGP VDD gp {1.6k*rscale}
NGD G G VDD VDD pmos_lvt l=40n nfin=44 asej={44*aj} adej={44*aj} psej={44*pj} pdej={44*pj}

* loads: current source 80:44 of G, diode, cross-coupled pair
NPB1 OUTP G VDD VDD pmos_lvt l=40n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj}
NPB2 OUTN G VDD VDD pmos_lvt l=40n nfin=80 asej={80*aj} adej={80*aj} psej={80*pj} pdej={80*pj}
NPD1 OUTP OUTP VDD VDD pmos_lvt l=40n nfin=50 asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj}
NPD2 OUTN OUTN VDD VDD pmos_lvt l=40n nfin=50 asej={50*aj} adej={50*aj} psej={50*pj} pdej={50*pj}
* 30 fins against the diode's 50: gain above 2, no latch
NX1 OUTP OUTN VDD VDD pmos_lvt l=40n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}
NX2 OUTN OUTP VDD VDD pmos_lvt l=40n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}

* injection pair, tail 10:4 of NB
NI1 OUTN INJP TI VSS nmos_lvt l=40n nfin=10 asej={10*aj} adej={10*aj} psej={10*pj} pdej={10*pj}
NI2 OUTP INJN TI VSS nmos_lvt l=40n nfin=10 asej={10*aj} adej={10*aj} psej={10*pj} pdej={10*pj}
NTI TI nbf VSS VSS nmos_lvt l=40n nfin=10 asej={10*aj} adej={10*aj} psej={10*pj} pdej={10*pj}

* wire loads: T 2 um, NB 2 um, nbf 2 um, G 2 um, TI 0.5 um, ca/cb 1 um, gv/gp 0.5 um
Cw_T T VSS {(0.15f+0.4f)*wire_scale}
Cw_NB NB VSS {(0.15f+0.4f)*wire_scale}
Cw_nbf nbf VSS {(0.15f+0.4f)*wire_scale}
Cw_G G VSS {(0.15f+0.4f)*wire_scale}
Cw_TI TI VSS {(0.15f+0.1f)*wire_scale}
Cw_ca ca VSS {(0.15f+0.2f)*wire_scale}
Cw_cb cb VSS {(0.15f+0.2f)*wire_scale}
Cw_gv gv VSS {(0.15f+0.1f)*wire_scale}
Cw_gp gp VSS {(0.15f+0.1f)*wire_scale}
.ends vco_cell
