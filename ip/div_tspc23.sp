* div_tspc23: first 2/3 cell of the feedback divider, TSPC on CKIN's rising edge
.include ip/junction.sp
.subckt div_tspc23 CKIN CKOUT MODIN MODOUT P HOLD VDD VSS
* ---- flip-flop 1: Q1b = registered NAND(Q1b, Q2b)
* The clock device sits next to X1: with it at the rail, a1's charge spilled onto a low X1
* when Q1b fell, and Y1 leaked away through X1's 0.2 V at 125 C (cell divided by 1).
Np1a  a1  Q1b  VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}        $ NAND pull-up, parallel pair
Np1b  a1  Q2b  VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np1c  X1  CKIN a1  VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}        $ clock of the p-latch: X1 must charge in half a 9 GHz period
Nn1a  X1  Q1b  b1  VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}    $ NAND pull-down, 2 in series
Nn1b  b1  Q2b  VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Np2   Y1  CKIN VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}        $ precharge of Y1 while CKIN is low
Nn2a  Y1  X1   c1  VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj} psej={3*pj/2} pdej={3*pj}    $ evaluate: strong so Y1 falls before stage 3 can glitch
Nn2b  c1  CKIN VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj/2} psej={3*pj} pdej={3*pj/2}
Np3   Q1b Y1   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}        $ output stage, drives 3 gates
Nn3a  Q1b Y1   d1  VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}    $ kept at 2 fins: a weaker stack limits the glitch
Nn3b  d1  CKIN VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}    $ while Y1 is still falling
* Q1 = CKOUT: drives the next cell's clock and this cell's modulus gate
Np4   CKOUT Q1b VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}       $ P/N 3/2 for equal edges into about 1.5 fF
Nn4   CKOUT Q1b VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- flip-flop 2: MB = registered NAND(Q1, MODIN)
Np5a  a2  CKOUT VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ same p-latch as flip-flop 1
Np5b  a2  MODIN VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np5c  X2  CKIN a2  VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nn5a  X2  CKOUT b2 VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nn5b  b2  MODIN VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Np6   Y2  CKIN VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nn6a  Y2  X2   c2  VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj} psej={3*pj/2} pdej={3*pj}
Nn6b  c2  CKIN VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj/2} psej={3*pj} pdej={3*pj/2}
Np7   MB  Y2   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nn7a  MB  Y2   d2  VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nn7b  d2  CKIN VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
* MODOUT = not MB: static level for the NAND below and the port
Np8   MODOUT MB VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nn8   MODOUT MB VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* Q2b = NAND(MODOUT, Pg): Pg is static, so only MODOUT switches it
Np9a  Q2b MODOUT VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Np9b  Q2b Pg     VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}      $ Pg static: minimum
Nn9a  Q2b MODOUT e9  VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nn9b  e9  Pg     VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
* ---- hold at /2: Pg = P and not HOLD, static gates off the clocked path
Nph   Pb  P      VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nnh   Pb  P      VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npg1  r9  HOLD   VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj/2} psej={1*pj} pdej={1*pj/2}
Npg2  Pg  Pb     r9  VDD pmos_lvt l=20n nfin=1 asej={1*aj/2} adej={1*aj} psej={1*pj/2} pdej={1*pj}
Nng1  Pg  HOLD   VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nng2  Pg  Pb     VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- wire loads: 0.15 fF plus 0.2 fF/um of estimated route
Cw_a1  a1  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_b1  b1  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_X1  X1  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_c1  c1  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_Y1  Y1  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_d1  d1  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_Q1b Q1b VSS {(0.15f+0.2f)*wire_scale}    $ 1 um: back to both p-latch inputs and the output inverter
Cw_a2  a2  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um
Cw_b2  b2  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um
Cw_X2  X2  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_c2  c2  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um
Cw_Y2  Y2  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_d2  d2  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um
Cw_MB  MB  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_Q2b Q2b VSS {(0.15f+0.2f)*wire_scale}    $ 1 um, across to flip-flop 1
Cw_e9  e9  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um
Cw_Pb  Pb  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um
Cw_r9  r9  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_Pg  Pg  VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
.ends div_tspc23
