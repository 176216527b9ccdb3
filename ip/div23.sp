* div23: static CMOS 2/3 cell of the feedback divider
.include ip/junction.sp
.subckt div23 CKIN CKOUT MODIN MODOUT P VDD VSS
* ---- local clock complement
Npk   ckb CKIN VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ drives 8 transmission-gate fins
Nnk   ckb CKIN VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- D1 = AOI21: not(CKOUT + MODOUT.P)
Npa1  f1  CKOUT VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}      $ PMOS pair in series: 3 fins for the rise
Npa2  D1  MODOUT f1 VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Npa3  D1  P      f1 VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nna1  D1  CKOUT VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nna2  D1  MODOUT g1 VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj} psej={3*pj/2} pdej={3*pj}  $ series pair: 3 fins to beat the keeper
Nna3  g1  P     VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj/2} psej={3*pj} pdej={3*pj/2}
* ---- flip-flop 1, master
Ntm1n D1  CKIN m1  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ transmission gate, open while CKIN is high
Ntm1p D1  ckb  m1  VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm1  mo1 m1   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ forward inverter
Nnm1  mo1 m1   VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npk1  m1  mo1  VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ keeper: 1 fin at 3x length, about 1/5 of the gate's drive
Nnk1  m1  mo1  VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- flip-flop 1, slave: output Q1 = CKOUT
Nts1n mo1 ckb  s1  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ open while CKIN is low
Nts1p mo1 CKIN s1  VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps1  CKOUT s1 VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}       $ drives the next cell's clock and this cell's gates
Nns1  CKOUT s1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npk2  s1  CKOUT VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}      $ keeper
Nnk2  s1  CKOUT VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- D2 = NAND(CKOUT, MODIN)
Npn1  D2  CKOUT VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npn2  D2  MODIN VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnn1  D2  CKOUT h2  VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj} psej={3*pj/2} pdej={3*pj}  $ series pair: 3 fins to beat the keeper
Nnn2  h2  MODIN VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj/2} psej={3*pj} pdej={3*pj/2}
* ---- flip-flop 2, master
Ntm2n D2  CKIN m2  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ntm2p D2  ckb  m2  VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npm2  mo2 m2   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnm2  mo2 m2   VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npk3  m2  mo2  VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ keeper
Nnk3  m2  mo2  VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- flip-flop 2, slave: output MB
Nts2n mo2 ckb  s2  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nts2p mo2 CKIN s2  VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nps2  MB  s2   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nns2  MB  s2   VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Npk4  s2  MB   VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ keeper
Nnk4  s2  MB   VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- MODOUT = not MB: static drive of the port (route to the previous cell)
Npo   MODOUT MB VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nno   MODOUT MB VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- wire loads: 0.15 fF plus 0.2 fF/um of estimated route
Cw_ckb ckb VSS {(0.15f+0.3f)*wire_scale}    $ 1.5 um to the 8 clocked gates
Cw_f1  f1  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_g1  g1  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_D1  D1  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_m1  m1  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_mo1 mo1 VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_s1  s1  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_D2  D2  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_h2  h2  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_m2  m2  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_mo2 mo2 VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_s2  s2  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_MB  MB  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
.ends div23
