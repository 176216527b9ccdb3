* fcnt: 10-bit ripple counter of CKIN's pulses while EN is high, for the loop-gain step
.include ip/junction.sp
.subckt fcnt CKIN EN CLR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 VDD VSS
* ---- clock tap: one small inverter is all CKIN sees
Npi   ckb  CKIN VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}      $ 2 gate fins on the divider's first cell output
Nni   ckb  CKIN VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npi2  ckd  ckb  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}      $ late true clock for the latch's PMOS
Nni2  ckd  ckb  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- enable latch, transparent while CKIN is low
* It opens only after the gate below has closed, so EN can't make a runt pulse;
* an EN edge right at CKIN's rise may count one pulse more or less.
Ntln  l    ckb  EN  VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntlp  l    ckd  EN  VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npl   lb   l    VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnl   lb   l    VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npkl  l    lb   VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}      $ keeper, holds l while CKIN is high
Nnkl  l    lb   VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- gated clock g = CKIN and l, parked low while disabled; gb its complement
Npg1  x    lb   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}  $ static input at the rail side
Npg2  g    ckb  x   VDD pmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}  $ series pair: 2 fins for g's rise
Nng1  g    ckb  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nng2  g    lb   VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npgb  gb   g    VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nngb  gb   g    VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- clear, active high; it sets every master, so CLR must come while EN is low
Npc   clrb CLR  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnc   clrb CLR  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- bit 0: toggles on g's fall; master open while g is high, slave while low
Ntmn0 Q0 g m0 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}            $ D = Q: toggle
Ntmp0 Q0 gb m0 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm0  mb0 m0 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm0  mb0 m0 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm0 m0 mb0 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}         $ keeper: 1 fin at 3x length
Nnkm0 m0 mb0 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl0 m0 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}        $ clear: sets m, so Q = 0 through the open slave
Ntsn0 mb0 gb s0 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp0 mb0 g s0 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps0  sb0 s0 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nns0  sb0 s0 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npks0 s0 sb0 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks0 s0 sb0 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq0  Q0 sb0 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}         $ Q drives own master, next bit's clock and the port
Nnq0  Q0 sb0 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 1: toggles on Q0's fall; master open while Q0 is high, slave while low
Ntmn1 Q1 Q0 m1 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}           $ 2-fin gates and drivers: about 4x a keeper
Ntmp1 Q1 sb0 m1 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm1  mb1 m1 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm1  mb1 m1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm1 m1 mb1 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm1 m1 mb1 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl1 m1 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn1 mb1 sb0 s1 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp1 mb1 Q0 s1 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps1  sb1 s1 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}         $ from bit 1 at most 2.3 GHz: 1 fin
Nns1  sb1 s1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks1 s1 sb1 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks1 s1 sb1 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq1  Q1 sb1 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq1  Q1 sb1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 2
Ntmn2 Q2 Q1 m2 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp2 Q2 sb1 m2 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm2  mb2 m2 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm2  mb2 m2 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm2 m2 mb2 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm2 m2 mb2 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl2 m2 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn2 mb2 sb1 s2 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp2 mb2 Q1 s2 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps2  sb2 s2 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns2  sb2 s2 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks2 s2 sb2 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks2 s2 sb2 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq2  Q2 sb2 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq2  Q2 sb2 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 3
Ntmn3 Q3 Q2 m3 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp3 Q3 sb2 m3 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm3  mb3 m3 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm3  mb3 m3 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm3 m3 mb3 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm3 m3 mb3 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl3 m3 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn3 mb3 sb2 s3 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp3 mb3 Q2 s3 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps3  sb3 s3 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns3  sb3 s3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks3 s3 sb3 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks3 s3 sb3 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq3  Q3 sb3 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq3  Q3 sb3 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 4
Ntmn4 Q4 Q3 m4 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp4 Q4 sb3 m4 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm4  mb4 m4 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm4  mb4 m4 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm4 m4 mb4 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm4 m4 mb4 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl4 m4 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn4 mb4 sb3 s4 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp4 mb4 Q3 s4 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps4  sb4 s4 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns4  sb4 s4 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks4 s4 sb4 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks4 s4 sb4 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq4  Q4 sb4 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq4  Q4 sb4 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 5
Ntmn5 Q5 Q4 m5 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp5 Q5 sb4 m5 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm5  mb5 m5 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm5  mb5 m5 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm5 m5 mb5 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm5 m5 mb5 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl5 m5 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn5 mb5 sb4 s5 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp5 mb5 Q4 s5 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps5  sb5 s5 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns5  sb5 s5 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks5 s5 sb5 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks5 s5 sb5 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq5  Q5 sb5 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq5  Q5 sb5 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 6
Ntmn6 Q6 Q5 m6 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp6 Q6 sb5 m6 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm6  mb6 m6 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm6  mb6 m6 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm6 m6 mb6 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm6 m6 mb6 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl6 m6 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn6 mb6 sb5 s6 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp6 mb6 Q5 s6 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps6  sb6 s6 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns6  sb6 s6 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks6 s6 sb6 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks6 s6 sb6 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq6  Q6 sb6 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq6  Q6 sb6 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 7
Ntmn7 Q7 Q6 m7 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp7 Q7 sb6 m7 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm7  mb7 m7 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm7  mb7 m7 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm7 m7 mb7 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm7 m7 mb7 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl7 m7 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn7 mb7 sb6 s7 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp7 mb7 Q6 s7 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps7  sb7 s7 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns7  sb7 s7 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks7 s7 sb7 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks7 s7 sb7 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq7  Q7 sb7 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq7  Q7 sb7 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 8
Ntmn8 Q8 Q7 m8 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp8 Q8 sb7 m8 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm8  mb8 m8 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm8  mb8 m8 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm8 m8 mb8 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm8 m8 mb8 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl8 m8 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn8 mb8 sb7 s8 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp8 mb8 Q7 s8 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps8  sb8 s8 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns8  sb8 s8 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks8 s8 sb8 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks8 s8 sb8 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq8  Q8 sb8 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq8  Q8 sb8 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- bit 9
Ntmn9 Q9 Q8 m9 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntmp9 Q9 sb8 m9 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm9  mb9 m9 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm9  mb9 m9 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npkm9 m9 mb9 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnkm9 m9 mb9 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npcl9 m9 clrb VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ntsn9 mb9 sb8 s9 VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntsp9 mb9 Q8 s9 VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps9  sb9 s9 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nns9  sb9 s9 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npks9 s9 sb9 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnks9 s9 sb9 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npq9  Q9 sb9 VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnq9  Q9 sb9 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- wire loads: 0.15 fF plus 0.2 fF/um of estimated route
Cw_ckb ckb VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to latch and gate
Cw_ckd ckd VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_l l VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_lb lb VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_x x VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_g g VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to bit 0
Cw_gb gb VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to bit 0
Cw_clrb clrb VSS {(0.15f+1.2f)*wire_scale}   $ 6 um, along the ten bits
Cw_m0 m0 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb0 mb0 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s0 s0 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb0 sb0 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m1 m1 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb1 mb1 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s1 s1 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb1 sb1 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m2 m2 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb2 mb2 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s2 s2 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb2 sb2 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m3 m3 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb3 mb3 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s3 s3 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb3 sb3 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m4 m4 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb4 mb4 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s4 s4 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb4 sb4 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m5 m5 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb5 mb5 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s5 s5 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb5 sb5 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m6 m6 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb6 mb6 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s6 s6 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb6 sb6 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m7 m7 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb7 mb7 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s7 s7 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb7 sb7 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m8 m8 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb8 mb8 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s8 s8 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb8 sb8 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um, to the next bit
Cw_m9 m9 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_mb9 mb9 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_s9 s9 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um
Cw_sb9 sb9 VSS {(0.15f+0.2f)*wire_scale}   $ 1 um
.ends fcnt
