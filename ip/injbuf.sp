* injbuf: injection buffer from the N-path filter to the other ring
.include ip/junction.sp
.subckt injbuf INP INN OUTP OUTN VDD VSS
* Pair: 3 fins each at about 35 uA: differential gain about 1 (0.28 V peak out for the
* filter's 0.2 V at the ring's full swing, inside the injection pair's 50..300 mV).
Nm1 OUTN INP tail VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nm2 OUTP INN tail VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* Loads: 6.5 kOhm; drop about 0.2 V at 35 uA puts the output near 0.53 V.
* Output pole with about 3 fF (drain, three injection gates, route): 8 GHz.
Rl1 VDD OUTN {6.5k*rscale}
Rl2 VDD OUTP {6.5k*rscale}
* Tail: the source sits near 0.2 V at the ring's common mode; 2.7 kOhm gives about 70 uA.
Rt tail VSS {2.7k*rscale}
* Wire load: tail node 0.5 um.
Cw_tail tail VSS {(0.15f+0.1f)*wire_scale}
.ends injbuf
