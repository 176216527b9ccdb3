* capbank: band capacitor bank on one ring node (band 0 highest)
.include ip/junction.sp
.subckt capbank NODE B0 B1 B2 VDD VSS
* fixed part: sets band 0 (the ring's own junctions add about 25 fF beside it)
Cfix NODE VSS {63.5f*cscale}

* switches, about 2 ps of RC each (5.3 kOhm a fin); an open one leaves its plate's
* junctions in series with the capacitor, about 8 % of it
NSa a B0 VSS VSS nmos_lvt l=20n nfin=192 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj}
NSb b B1 a VSS nmos_lvt l=20n nfin=60 asej={60*aj} adej={60*aj} psej={60*pj} pdej={60*pj}
NSc c B2 b VSS nmos_lvt l=20n nfin=33 asej={33*aj} adej={33*aj} psej={33*pj} pdej={33*pj}
NSd d B1 VSS VSS nmos_lvt l=20n nfin=255 asej={255*aj} adej={255*aj} psej={255*pj} pdej={255*pj}
NSe e B2 d VSS nmos_lvt l=20n nfin=99 asej={99*aj} adej={99*aj} psej={99*pj} pdej={99*pj}
NSf f B2 VSS VSS nmos_lvt l=20n nfin=300 asej={300*aj} adej={300*aj} psej={300*pj} pdej={300*pj}
NSg g B2 a VSS nmos_lvt l=20n nfin=54 asej={54*aj} adej={54*aj} psej={54*pj} pdej={54*pj}

* graded capacitors: c0 c01 c012 c1 c12 c2 c02
Csa NODE a {36.46f*cscale}
Csb NODE b {13.82f*cscale}
Csc NODE c {8.38f*cscale}
Csd NODE d {69.33f*cscale}
Cse NODE e {54.51f*cscale}
Csf NODE f {142.14f*cscale}
Csg NODE g {25.78f*cscale}

* ties of the switched plates
Rta a VSS {66.7k*rscale}
Rtb b VSS {66.7k*rscale}
Rtc c VSS {66.7k*rscale}
Rtd d VSS {66.7k*rscale}
Rte e VSS {66.7k*rscale}
Rtf f VSS {66.7k*rscale}
Rtg g VSS {66.7k*rscale}

* wire loads: 1 um each
Cw_a a VSS {(0.15f+0.2f)*wire_scale}
Cw_b b VSS {(0.15f+0.2f)*wire_scale}
Cw_c c VSS {(0.15f+0.2f)*wire_scale}
Cw_d d VSS {(0.15f+0.2f)*wire_scale}
Cw_e e VSS {(0.15f+0.2f)*wire_scale}
Cw_f f VSS {(0.15f+0.2f)*wire_scale}
Cw_g g VSS {(0.15f+0.2f)*wire_scale}
.ends capbank
