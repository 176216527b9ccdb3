* vco_out: ring tap to full-swing CK/CKB
.include ip/junction.sp
.subckt vco_out INP INN CK CKB VDD VSS
* Cc 10 fF against ~0.4 fF at the gate: 96 % of the tap swing reaches it; the tap sees ~0.4 fF.
* Rf 200 kOhm: input corner 1/(2 pi Rf Cc / gain~4) ~ 300 MHz, far under the 2.4 GHz bottom.
Ccp INP gp {10f*cscale}
Rfp gp ap {200k*rscale}
Ccn INN gn {10f*cscale}
Rfn gn an {200k*rscale}
* first inverters: 2+2 fins, trip point near 0.35 V, gain ~4 at the trip point
NP1p ap gp VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
NN1p ap gp VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
NP1n an gn VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
NN1n an gn VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* output inverters: 4+4 fins drive ~4 fF of load plus ~1 fF of route in ~8 ps
NP2p CK ap VDD VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NN2p CK ap VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NP2n CKB an VDD VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NN2n CKB an VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* weak cross-coupled pair on the outputs: 1 fin, a quarter of the drivers
NPxa CK CKB VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
NNxa CK CKB VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
NPxb CKB CK VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
NNxb CKB CK VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* wire loads: gp/gn 0.5 um (capacitor to gate), ap/an 1 um (to the output inverter)
Cw_gp gp VSS {(0.15f+0.1f)*wire_scale}
Cw_gn gn VSS {(0.15f+0.1f)*wire_scale}
Cw_ap ap VSS {(0.15f+0.2f)*wire_scale}
Cw_an an VSS {(0.15f+0.2f)*wire_scale}
.ends vco_out
