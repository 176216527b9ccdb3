* bias: constant-gm reference with start-up, and the pump's V/R reference
.include ip/junction.sp
.subckt bias EN NBIAS PBIAS ICPREF VDD VSS
* -- enable inverter
Npe  ENB EN  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ static logic, minimum size
Nne  ENB EN  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* -- constant-gm core
Nn1  NBIAS NBIAS VSS VSS nmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}      $ NBIAS diode, 5 uA a fin; 4x for matching
Nn2  PBIAS NBIAS ns VSS nmos_lvt l=40n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}  $ K = 4 wider: its Vgs is smaller by I*Rs
Rs   ns VSS {1825*rscale}                        $ sets I: about 73 mV across it at 40 uA, tt
Np3  PBIAS PBIAS VDD VDD pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}      $ PBIAS diode, 5 uA a fin, drain is Nn2's
Np4  NBIAS PBIAS VDD VDD pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}      $ 1:1 copy into the NBIAS diode
Cw_ns ns VSS {(0.15f+0.2f)*wire_scale}           $ 1 um
* -- start-up
Npsu nsu ENB VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ enables the pull-up
Rst  nsu ST {560k*rscale}                         $ 1.2 uA pull-up: far under Nsd's 10 uA
Nsd  ST NBIAS VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}         $ senses the core: pulls ST low once it runs
Nsx  ST ENB VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}           $ holds ST low when disabled
Nst  PBIAS ST VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}         $ kick: pulls PBIAS low while ST is high
Cw_nsu nsu VSS {(0.15f+0.2f)*wire_scale}         $ 1 um
Cw_st ST VSS {(0.15f+0.4f)*wire_scale}           $ 2 um
* -- disable switches
Npof PBIAS EN VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}         $ EN low: PBIAS to VDD, mirrors off
Nnof NBIAS ENB VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}        $ EN low: NBIAS to VSS
* -- V/R reference for the pump
Npd  nd1 ENB VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ divider switch: about 2 kOhm against 500 kOhm
Rd1  nd1 VR {500k*rscale}                         $ VR = 2/7 VDD = 0.2 V at tt, 1 uA
Rd2  VR VSS {200k*rscale}
Cvr  VR VSS {1p*cscale}                          $ filters the divider's noise: 0.8 MHz pole
Npt  nt PBIAS VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}         $ amplifier tail, 10 uA from PBIAS
Npa  na VR nt VDD pmos_lvt l=80n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}             $ + input: VR is near VSS, so PMOS inputs
Npb  NG VS nt VDD pmos_lvt l=80n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}             $ - input: the top of Rref
Nla  na na VSS VSS nmos_rvt l=80n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}            $ mirror load; rvt lifts na to where NG sits
Nlb  NG na VSS VSS nmos_rvt l=80n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}            $ mirror load, output side
Cc   NG VSS {0.5p*cscale}                        $ dominant pole of the reference loop
Nng  NG ENB VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}           $ EN low: follower off
Nf   ICPREF NG VS VSS nmos_slvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}        $ follower: sinks VS/Rref from the pump's diode
Rref VS VSS {17.4k*rscale}                        $ VS = 0.196 V at tt (amplifier offset 3 mV): 11.25 uA
Cw_nt nt VSS {(0.15f+0.2f)*wire_scale}           $ 1 um
Cw_na na VSS {(0.15f+0.2f)*wire_scale}           $ 1 um
Cw_ng NG VSS {(0.15f+0.2f)*wire_scale}           $ 1 um
Cw_vs VS VSS {(0.15f+0.2f)*wire_scale}           $ 1 um
Cw_vr VR VSS {(0.15f+0.2f)*wire_scale}           $ 1 um
Cw_nd1 nd1 VSS {(0.15f+0.2f)*wire_scale}         $ 1 um
Cw_n2x PBIAS VSS {(0.15f+0.2f)*wire_scale}           $ PBIAS side, 1 um
Cw_enb ENB VSS {(0.15f+0.6f)*wire_scale}         $ 3 um across the block
.ends bias
