* pfd: tristate phase-frequency detector with a reset input
.include ip/junction.sp
.subckt pfd REF FB RST UP UPB DN DNB VDD VSS
* ---- UP flip-flop, clocked by REF
* X's precharge (Nup1/Nup2) is weak on purpose: X must stay low until the clock has fallen
* below Nun5's threshold, or Y glitches low on the falling clock edge
Nup1 ua rs VDD VDD pmos_lvt l=40n nfin=1 asej={1*aj} adej={1*aj/2} psej={1*pj} pdej={1*pj/2}   $ precharge of X, in series with the clock device
Nup2 XU REF ua VDD pmos_lvt l=40n nfin=1 asej={1*aj/2} adej={1*aj} psej={1*pj/2} pdej={1*pj}
Nun3 XU rs xu3 VSS nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}      $ reset pull-down of X
Nus3 xu3 nb VSS VSS nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}     $ starved from the local bias: sets the reset width
Nup4 YU XU VDD VDD pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}      $ X low -> Y high (output low)
Nun5 YU REF ub VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}   $ clock edge with X high pulls Y low
Nun6 ub XU VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Nukp YU u1 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ weak keeper: holds Y high through the idle half cycle
Nukn YU u1 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ weak keeper: holds Y low after REF falls (no floating node)
Nuip u1 YU VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ Ni1: u1 = UP before the output stage
Nuin u1 YU VSS VSS nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}      $ u1's fall ends the pulse: fast
Nuop UPB u1 VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}      $ UPB driver: pump switch gate plus 5 um route
Nuon UPB u1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nutn u1 VDD UP VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ always-on TG: UP delayed as much as UPB's inverter
Nutp u1 VSS UP VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* ---- DN flip-flop, clocked by FB (same sizes)
Ndp1 da rs VDD VDD pmos_lvt l=40n nfin=1 asej={1*aj} adej={1*aj/2} psej={1*pj} pdej={1*pj/2}
Ndp2 XD FB da VDD pmos_lvt l=40n nfin=1 asej={1*aj/2} adej={1*aj} psej={1*pj/2} pdej={1*pj}
Ndn3 XD rs xd3 VSS nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nds3 xd3 nb VSS VSS nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ndp4 YD XD VDD VDD pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Ndn5 YD FB db VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Ndn6 db XD VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Ndkp YD d1 VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ndkn YD d1 VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ndip d1 YD VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ndin d1 YD VSS VSS nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Ndop DNB d1 VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Ndon DNB d1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ndtn d1 VDD DN VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ndtp d1 VSS DN VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* ---- reset: rs = AND(u1, d1) OR RST
Nrp1 r1 u1 rq VDD pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ AOI21: r1 = NOT(AND(u1, d1) OR RST)
Nrp2 r1 d1 rq VDD pmos_slvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nrq  rq RST VDD VDD pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}     $ in series, off its own node: r1 falls as fast as before
Nrn1 r1 u1 rn VSS nmos_slvt l=20n nfin=4 asej={4*aj/2} adej={4*aj} psej={4*pj/2} pdej={4*pj}
Nrn2 rn d1 VSS VSS nmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj/2} psej={4*pj} pdej={4*pj/2}
Nrr  r1 RST VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}      $ RST high: static, so one fin
Nr4p rs r1 VDD VDD pmos_slvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}      $ inverter: drives four reset gates
Nr4n rs r1 VSS VSS nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
* ---- local constant-gm bias for the reset step (a copy of ip/bias.sp's core, about 10 uA)
* Its current moves about 1.15x from ss to ff where gate delays move 1.7x. It rises about 2x
* from -40 to 125 C, so the starving mirrors are slvt against the lvt diode, which flattens
* that slope.
Nbn1 nb nb VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ diode
Nbn2 pb nb ns VSS nmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}        $ K = 4
Rbs  ns VSS {7.3k*rscale}
Nbp3 pb pb VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ PMOS diode
Nbp4 nb pb VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ 1:1 copy into the NMOS diode
Rbst VDD st {560k*rscale}                     $ start-up: 1.2 uA pull-up
Nbsd st nb VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ senses the core running
Nbst pb st VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ kicks the mirror on while st is high
* ---- wire loads
Cw_ua ua VSS {(0.15f+0.1f)*wire_scale}      $ 0.5 um stack node
Cw_xu XU VSS {(0.15f+0.2f)*wire_scale}      $ 1 um
Cw_yu YU VSS {(0.15f+0.2f)*wire_scale}      $ 1 um
Cw_ub ub VSS {(0.15f+0.1f)*wire_scale}      $ 0.5 um
Cw_u1 u1 VSS {(0.15f+0.4f)*wire_scale}      $ 2 um to the output stage and the NAND
Cw_da da VSS {(0.15f+0.1f)*wire_scale}
Cw_xd XD VSS {(0.15f+0.2f)*wire_scale}
Cw_yd YD VSS {(0.15f+0.2f)*wire_scale}
Cw_db db VSS {(0.15f+0.1f)*wire_scale}
Cw_d1 d1 VSS {(0.15f+0.4f)*wire_scale}
Cw_r1 r1 VSS {(0.15f+0.2f)*wire_scale}      $ 1 um
Cw_rs rs VSS {(0.15f+0.8f)*wire_scale}    $ 4 um to both flip-flops
Cw_rn rn VSS {(0.15f+0.1f)*wire_scale}      $ 0.5 um
Cw_rq rq VSS {(0.15f+0.1f)*wire_scale}      $ 0.5 um
Cw_xu3 xu3 VSS {(0.15f+0.1f)*wire_scale}
Cw_xd3 xd3 VSS {(0.15f+0.1f)*wire_scale}
Cw_nb nb VSS {(0.15f+0.4f)*wire_scale}      $ 2 um to both flip-flops
Cw_pb pb VSS {(0.15f+0.2f)*wire_scale}
Cw_ns ns VSS {(0.15f+0.2f)*wire_scale}
Cw_st st VSS {(0.15f+0.2f)*wire_scale}
.ends pfd
