* fcnt: 10-bit ripple counter of CKIN's pulses while EN is high, for the loop-gain step
.subckt fcnt CKIN EN CLR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 VDD VSS
* ---- clock tap: one small inverter is all CKIN sees
Npi   ckb  CKIN VDD VDD pmos_lvt l=20n nfin=1   $ 2 gate fins on the divider's first cell output
Nni   ckb  CKIN VSS VSS nmos_lvt l=20n nfin=1
Npi2  ckd  ckb  VDD VDD pmos_lvt l=20n nfin=1   $ late true clock for the latch's PMOS
Nni2  ckd  ckb  VSS VSS nmos_lvt l=20n nfin=1
* ---- enable latch, transparent while CKIN is low
* It opens only after the gate below has closed, so EN can't make a runt pulse;
* an EN edge right at CKIN's rise may count one pulse more or less.
Ntln  l    ckb  EN  VSS nmos_lvt l=20n nfin=1
Ntlp  l    ckd  EN  VDD pmos_lvt l=20n nfin=1
Npl   lb   l    VDD VDD pmos_lvt l=20n nfin=1
Nnl   lb   l    VSS VSS nmos_lvt l=20n nfin=1
Npkl  l    lb   VDD VDD pmos_lvt l=60n nfin=1   $ keeper, holds l while CKIN is high
Nnkl  l    lb   VSS VSS nmos_lvt l=60n nfin=1
* ---- gated clock g = CKIN and l, parked low while disabled; gb its complement
Npg1  x    lb   VDD VDD pmos_lvt l=20n nfin=2   $ static input at the rail side
Npg2  g    ckb  x   VDD pmos_lvt l=20n nfin=2   $ series pair: 2 fins for g's rise
Nng1  g    ckb  VSS VSS nmos_lvt l=20n nfin=1
Nng2  g    lb   VSS VSS nmos_lvt l=20n nfin=1
Npgb  gb   g    VDD VDD pmos_lvt l=20n nfin=1
Nngb  gb   g    VSS VSS nmos_lvt l=20n nfin=1
* ---- clear, active high; it sets every master, so CLR must come while EN is low
Npc   clrb CLR  VDD VDD pmos_lvt l=20n nfin=1
Nnc   clrb CLR  VSS VSS nmos_lvt l=20n nfin=1
* ---- bit 0: toggles on g's fall; master open while g is high, slave while low
Ntmn0 Q0 g m0 VSS nmos_lvt l=20n nfin=2   $ D = Q: toggle
Ntmp0 Q0 gb m0 VDD pmos_lvt l=20n nfin=2
Npm0  mb0 m0 VDD VDD pmos_lvt l=20n nfin=2
Nnm0  mb0 m0 VSS VSS nmos_lvt l=20n nfin=2
Npkm0 m0 mb0 VDD VDD pmos_lvt l=60n nfin=1   $ keeper: 1 fin at 3x length
Nnkm0 m0 mb0 VSS VSS nmos_lvt l=60n nfin=1
Npcl0 m0 clrb VDD VDD pmos_lvt l=20n nfin=1   $ clear: sets m, so Q = 0 through the open slave
Ntsn0 mb0 gb s0 VSS nmos_lvt l=20n nfin=2
Ntsp0 mb0 g s0 VDD pmos_lvt l=20n nfin=2
Nps0  sb0 s0 VDD VDD pmos_lvt l=20n nfin=2
Nns0  sb0 s0 VSS VSS nmos_lvt l=20n nfin=2
Npks0 s0 sb0 VDD VDD pmos_lvt l=60n nfin=1
Nnks0 s0 sb0 VSS VSS nmos_lvt l=60n nfin=1
Npq0  Q0 sb0 VDD VDD pmos_lvt l=20n nfin=2   $ Q drives own master, next bit's clock and the port
Nnq0  Q0 sb0 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 1: toggles on Q0's fall; master open while Q0 is high, slave while low
Ntmn1 Q1 Q0 m1 VSS nmos_lvt l=20n nfin=2   $ 2-fin gates and drivers: about 4x a keeper
Ntmp1 Q1 sb0 m1 VDD pmos_lvt l=20n nfin=2
Npm1  mb1 m1 VDD VDD pmos_lvt l=20n nfin=2
Nnm1  mb1 m1 VSS VSS nmos_lvt l=20n nfin=2
Npkm1 m1 mb1 VDD VDD pmos_lvt l=60n nfin=1
Nnkm1 m1 mb1 VSS VSS nmos_lvt l=60n nfin=1
Npcl1 m1 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn1 mb1 sb0 s1 VSS nmos_lvt l=20n nfin=2
Ntsp1 mb1 Q0 s1 VDD pmos_lvt l=20n nfin=2
Nps1  sb1 s1 VDD VDD pmos_lvt l=20n nfin=1   $ from bit 1 at most 2.3 GHz: 1 fin
Nns1  sb1 s1 VSS VSS nmos_lvt l=20n nfin=1
Npks1 s1 sb1 VDD VDD pmos_lvt l=60n nfin=1
Nnks1 s1 sb1 VSS VSS nmos_lvt l=60n nfin=1
Npq1  Q1 sb1 VDD VDD pmos_lvt l=20n nfin=2
Nnq1  Q1 sb1 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 2
Ntmn2 Q2 Q1 m2 VSS nmos_lvt l=20n nfin=2
Ntmp2 Q2 sb1 m2 VDD pmos_lvt l=20n nfin=2
Npm2  mb2 m2 VDD VDD pmos_lvt l=20n nfin=2
Nnm2  mb2 m2 VSS VSS nmos_lvt l=20n nfin=2
Npkm2 m2 mb2 VDD VDD pmos_lvt l=60n nfin=1
Nnkm2 m2 mb2 VSS VSS nmos_lvt l=60n nfin=1
Npcl2 m2 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn2 mb2 sb1 s2 VSS nmos_lvt l=20n nfin=2
Ntsp2 mb2 Q1 s2 VDD pmos_lvt l=20n nfin=2
Nps2  sb2 s2 VDD VDD pmos_lvt l=20n nfin=1
Nns2  sb2 s2 VSS VSS nmos_lvt l=20n nfin=1
Npks2 s2 sb2 VDD VDD pmos_lvt l=60n nfin=1
Nnks2 s2 sb2 VSS VSS nmos_lvt l=60n nfin=1
Npq2  Q2 sb2 VDD VDD pmos_lvt l=20n nfin=2
Nnq2  Q2 sb2 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 3
Ntmn3 Q3 Q2 m3 VSS nmos_lvt l=20n nfin=2
Ntmp3 Q3 sb2 m3 VDD pmos_lvt l=20n nfin=2
Npm3  mb3 m3 VDD VDD pmos_lvt l=20n nfin=2
Nnm3  mb3 m3 VSS VSS nmos_lvt l=20n nfin=2
Npkm3 m3 mb3 VDD VDD pmos_lvt l=60n nfin=1
Nnkm3 m3 mb3 VSS VSS nmos_lvt l=60n nfin=1
Npcl3 m3 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn3 mb3 sb2 s3 VSS nmos_lvt l=20n nfin=2
Ntsp3 mb3 Q2 s3 VDD pmos_lvt l=20n nfin=2
Nps3  sb3 s3 VDD VDD pmos_lvt l=20n nfin=1
Nns3  sb3 s3 VSS VSS nmos_lvt l=20n nfin=1
Npks3 s3 sb3 VDD VDD pmos_lvt l=60n nfin=1
Nnks3 s3 sb3 VSS VSS nmos_lvt l=60n nfin=1
Npq3  Q3 sb3 VDD VDD pmos_lvt l=20n nfin=2
Nnq3  Q3 sb3 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 4
Ntmn4 Q4 Q3 m4 VSS nmos_lvt l=20n nfin=2
Ntmp4 Q4 sb3 m4 VDD pmos_lvt l=20n nfin=2
Npm4  mb4 m4 VDD VDD pmos_lvt l=20n nfin=2
Nnm4  mb4 m4 VSS VSS nmos_lvt l=20n nfin=2
Npkm4 m4 mb4 VDD VDD pmos_lvt l=60n nfin=1
Nnkm4 m4 mb4 VSS VSS nmos_lvt l=60n nfin=1
Npcl4 m4 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn4 mb4 sb3 s4 VSS nmos_lvt l=20n nfin=2
Ntsp4 mb4 Q3 s4 VDD pmos_lvt l=20n nfin=2
Nps4  sb4 s4 VDD VDD pmos_lvt l=20n nfin=1
Nns4  sb4 s4 VSS VSS nmos_lvt l=20n nfin=1
Npks4 s4 sb4 VDD VDD pmos_lvt l=60n nfin=1
Nnks4 s4 sb4 VSS VSS nmos_lvt l=60n nfin=1
Npq4  Q4 sb4 VDD VDD pmos_lvt l=20n nfin=2
Nnq4  Q4 sb4 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 5
Ntmn5 Q5 Q4 m5 VSS nmos_lvt l=20n nfin=2
Ntmp5 Q5 sb4 m5 VDD pmos_lvt l=20n nfin=2
Npm5  mb5 m5 VDD VDD pmos_lvt l=20n nfin=2
Nnm5  mb5 m5 VSS VSS nmos_lvt l=20n nfin=2
Npkm5 m5 mb5 VDD VDD pmos_lvt l=60n nfin=1
Nnkm5 m5 mb5 VSS VSS nmos_lvt l=60n nfin=1
Npcl5 m5 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn5 mb5 sb4 s5 VSS nmos_lvt l=20n nfin=2
Ntsp5 mb5 Q4 s5 VDD pmos_lvt l=20n nfin=2
Nps5  sb5 s5 VDD VDD pmos_lvt l=20n nfin=1
Nns5  sb5 s5 VSS VSS nmos_lvt l=20n nfin=1
Npks5 s5 sb5 VDD VDD pmos_lvt l=60n nfin=1
Nnks5 s5 sb5 VSS VSS nmos_lvt l=60n nfin=1
Npq5  Q5 sb5 VDD VDD pmos_lvt l=20n nfin=2
Nnq5  Q5 sb5 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 6
Ntmn6 Q6 Q5 m6 VSS nmos_lvt l=20n nfin=2
Ntmp6 Q6 sb5 m6 VDD pmos_lvt l=20n nfin=2
Npm6  mb6 m6 VDD VDD pmos_lvt l=20n nfin=2
Nnm6  mb6 m6 VSS VSS nmos_lvt l=20n nfin=2
Npkm6 m6 mb6 VDD VDD pmos_lvt l=60n nfin=1
Nnkm6 m6 mb6 VSS VSS nmos_lvt l=60n nfin=1
Npcl6 m6 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn6 mb6 sb5 s6 VSS nmos_lvt l=20n nfin=2
Ntsp6 mb6 Q5 s6 VDD pmos_lvt l=20n nfin=2
Nps6  sb6 s6 VDD VDD pmos_lvt l=20n nfin=1
Nns6  sb6 s6 VSS VSS nmos_lvt l=20n nfin=1
Npks6 s6 sb6 VDD VDD pmos_lvt l=60n nfin=1
Nnks6 s6 sb6 VSS VSS nmos_lvt l=60n nfin=1
Npq6  Q6 sb6 VDD VDD pmos_lvt l=20n nfin=2
Nnq6  Q6 sb6 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 7
Ntmn7 Q7 Q6 m7 VSS nmos_lvt l=20n nfin=2
Ntmp7 Q7 sb6 m7 VDD pmos_lvt l=20n nfin=2
Npm7  mb7 m7 VDD VDD pmos_lvt l=20n nfin=2
Nnm7  mb7 m7 VSS VSS nmos_lvt l=20n nfin=2
Npkm7 m7 mb7 VDD VDD pmos_lvt l=60n nfin=1
Nnkm7 m7 mb7 VSS VSS nmos_lvt l=60n nfin=1
Npcl7 m7 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn7 mb7 sb6 s7 VSS nmos_lvt l=20n nfin=2
Ntsp7 mb7 Q6 s7 VDD pmos_lvt l=20n nfin=2
Nps7  sb7 s7 VDD VDD pmos_lvt l=20n nfin=1
Nns7  sb7 s7 VSS VSS nmos_lvt l=20n nfin=1
Npks7 s7 sb7 VDD VDD pmos_lvt l=60n nfin=1
Nnks7 s7 sb7 VSS VSS nmos_lvt l=60n nfin=1
Npq7  Q7 sb7 VDD VDD pmos_lvt l=20n nfin=2
Nnq7  Q7 sb7 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 8
Ntmn8 Q8 Q7 m8 VSS nmos_lvt l=20n nfin=2
Ntmp8 Q8 sb7 m8 VDD pmos_lvt l=20n nfin=2
Npm8  mb8 m8 VDD VDD pmos_lvt l=20n nfin=2
Nnm8  mb8 m8 VSS VSS nmos_lvt l=20n nfin=2
Npkm8 m8 mb8 VDD VDD pmos_lvt l=60n nfin=1
Nnkm8 m8 mb8 VSS VSS nmos_lvt l=60n nfin=1
Npcl8 m8 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn8 mb8 sb7 s8 VSS nmos_lvt l=20n nfin=2
Ntsp8 mb8 Q7 s8 VDD pmos_lvt l=20n nfin=2
Nps8  sb8 s8 VDD VDD pmos_lvt l=20n nfin=1
Nns8  sb8 s8 VSS VSS nmos_lvt l=20n nfin=1
Npks8 s8 sb8 VDD VDD pmos_lvt l=60n nfin=1
Nnks8 s8 sb8 VSS VSS nmos_lvt l=60n nfin=1
Npq8  Q8 sb8 VDD VDD pmos_lvt l=20n nfin=2
Nnq8  Q8 sb8 VSS VSS nmos_lvt l=20n nfin=2
* ---- bit 9
Ntmn9 Q9 Q8 m9 VSS nmos_lvt l=20n nfin=2
Ntmp9 Q9 sb8 m9 VDD pmos_lvt l=20n nfin=2
Npm9  mb9 m9 VDD VDD pmos_lvt l=20n nfin=2
Nnm9  mb9 m9 VSS VSS nmos_lvt l=20n nfin=2
Npkm9 m9 mb9 VDD VDD pmos_lvt l=60n nfin=1
Nnkm9 m9 mb9 VSS VSS nmos_lvt l=60n nfin=1
Npcl9 m9 clrb VDD VDD pmos_lvt l=20n nfin=1
Ntsn9 mb9 sb8 s9 VSS nmos_lvt l=20n nfin=2
Ntsp9 mb9 Q8 s9 VDD pmos_lvt l=20n nfin=2
Nps9  sb9 s9 VDD VDD pmos_lvt l=20n nfin=1
Nns9  sb9 s9 VSS VSS nmos_lvt l=20n nfin=1
Npks9 s9 sb9 VDD VDD pmos_lvt l=60n nfin=1
Nnks9 s9 sb9 VSS VSS nmos_lvt l=60n nfin=1
Npq9  Q9 sb9 VDD VDD pmos_lvt l=20n nfin=2
Nnq9  Q9 sb9 VSS VSS nmos_lvt l=20n nfin=2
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
