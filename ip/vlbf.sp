* vlbf: RC filter on the VCO's load bias, bypassed while FBYP is high
.include ip/junction.sp
.subckt vlbf IN OUT FBYP VDD VSS
* filter: pole about 25 kHz
Rf IN OUT {320k*rscale}
Cf OUT VDD {20p*cscale}

* bypass: 0.32 kOhm (ff/125 C) to 0.88 kOhm (ss/-40 C) on; dac7's reference loop
* sees it, and below 0.3 kOhm its phase margin falls
Nbn IN FBYP OUT VSS nmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Nbp IN fbypb OUT VDD pmos_rvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}

* FBYP's complement
Nip fbypb FBYP VDD VDD pmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nin fbypb FBYP VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}

* wire loads: fbypb 1 um
Cw_fbypb fbypb VSS {(0.15f+0.2f)*wire_scale}
.ends vlbf
