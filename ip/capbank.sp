* capbank: band capacitor bank on one ring node (band 0 highest)
.include ip/junction.sp
.subckt capbank NODE B0 B1 B2 VDD VSS
* fixed part: sets band 0 (the ring's own junctions add about 8 fF beside it)
Cfix NODE VSS {19f*cscale}

* switches, about 2 ps of RC each (5.3 kOhm a fin); an open one leaves its plate's
* junctions in series with the capacitor, about 8 % of it
NSa a B0 VSS VSS nmos_lvt l=20n nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj}
NSb b B1 a VSS nmos_lvt l=20n nfin=20 asej={20*aj} adej={20*aj} psej={20*pj} pdej={20*pj}
NSc c B2 b VSS nmos_lvt l=20n nfin=11 asej={11*aj} adej={11*aj} psej={11*pj} pdej={11*pj}
NSd d B1 VSS VSS nmos_lvt l=20n nfin=85 asej={85*aj} adej={85*aj} psej={85*pj} pdej={85*pj}
NSe e B2 d VSS nmos_lvt l=20n nfin=33 asej={33*aj} adej={33*aj} psej={33*pj} pdej={33*pj}
NSf f B2 VSS VSS nmos_lvt l=20n nfin=100 asej={100*aj} adej={100*aj} psej={100*pj} pdej={100*pj}
NSg g B2 a VSS nmos_lvt l=20n nfin=18 asej={18*aj} adej={18*aj} psej={18*pj} pdej={18*pj}

* graded capacitors: c0 c01 c012 c1 c12 c2 c02
Csa NODE a {12.4f*cscale}
Csb NODE b {4.7f*cscale}
Csc NODE c {2.82f*cscale}
Csd NODE d {23.11f*cscale}
Cse NODE e {17.99f*cscale}
Csf NODE f {46.91f*cscale}
Csg NODE g {8.68f*cscale}

* ties of the switched plates
Rta a VSS {200k*rscale}
Rtb b VSS {200k*rscale}
Rtc c VSS {200k*rscale}
Rtd d VSS {200k*rscale}
Rte e VSS {200k*rscale}
Rtf f VSS {200k*rscale}
Rtg g VSS {200k*rscale}

* wire loads: 1 um each
Cw_a a VSS {(0.15f+0.2f)*wire_scale}
Cw_b b VSS {(0.15f+0.2f)*wire_scale}
Cw_c c VSS {(0.15f+0.2f)*wire_scale}
Cw_d d VSS {(0.15f+0.2f)*wire_scale}
Cw_e e VSS {(0.15f+0.2f)*wire_scale}
Cw_f f VSS {(0.15f+0.2f)*wire_scale}
Cw_g g VSS {(0.15f+0.2f)*wire_scale}
.ends capbank
