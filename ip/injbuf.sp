* injbuf: injection buffer from the N-path filter to the other ring
.include ip/junction.sp
.subckt injbuf INP INN OUTP OUTN VDD VSS
* Pair: 9 fins each, differential gain about 1 into the injection pairs' 50..300 mV.
Nm1 OUTN INP tail VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
Nm2 OUTP INN tail VSS nmos_lvt l=20n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
* Loads: 2.17 kOhm; about 0.16 V of drop puts the output near 0.54 V (tt).
* Output pole with about 8 fF (drain, three 30-fin injection gates, route): 9 GHz.
Rl1 VDD OUTN {2.17k*rscale}
Rl2 VDD OUTP {2.17k*rscale}
* Tail: the source sits near 0.2 V at the ring's common mode; 0.9 kOhm gives about 145 uA (tt).
Rt tail VSS {0.9k*rscale}
* Wire load: tail node 0.5 um.
Cw_tail tail VSS {(0.15f+0.1f)*wire_scale}
.ends injbuf
