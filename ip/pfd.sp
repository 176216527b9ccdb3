* pfd: tristate phase-frequency detector with a reset input
.subckt pfd REF FB RST UP UPB DN DNB VDD VSS
* ---- UP flip-flop, clocked by REF
* X's precharge (Nup1/Nup2) is weak on purpose: X must stay low until the clock has fallen
* below Nun5's threshold, or Y glitches low on the falling clock edge
Nup1 ua rs VDD VDD pmos_lvt l=40n nfin=1   $ precharge of X, in series with the clock device
Nup2 XU REF ua VDD pmos_lvt l=40n nfin=1
Nun3 XU rs xu3 VSS nmos_slvt l=20n nfin=3   $ reset pull-down of X
Nus3 xu3 nb VSS VSS nmos_slvt l=40n nfin=2  $ starved from the local bias: sets the reset width
Nup4 YU XU VDD VDD pmos_slvt l=20n nfin=4    $ X low -> Y high (output low)
Nun5 YU REF ub VSS nmos_lvt l=20n nfin=2    $ clock edge with X high pulls Y low
Nun6 ub XU VSS VSS nmos_lvt l=20n nfin=2
Nukp YU u1 VDD VDD pmos_lvt l=60n nfin=1    $ weak keeper: holds Y high through the idle half cycle
Nukn YU u1 VSS VSS nmos_lvt l=60n nfin=1    $ weak keeper: holds Y low after REF falls (no floating node)
Nuip u1 YU VDD VDD pmos_lvt l=20n nfin=2    $ Ni1: u1 = UP before the output stage
Nuin u1 YU VSS VSS nmos_slvt l=20n nfin=3   $ u1's fall ends the pulse: fast
Nuop UPB u1 VDD VDD pmos_lvt l=20n nfin=3   $ UPB driver: pump switch gate plus 5 um route
Nuon UPB u1 VSS VSS nmos_lvt l=20n nfin=2
Nutn u1 VDD UP VSS nmos_lvt l=20n nfin=2    $ always-on TG: UP delayed as much as UPB's inverter
Nutp u1 VSS UP VDD pmos_lvt l=20n nfin=3
* ---- DN flip-flop, clocked by FB (same sizes)
Ndp1 da rs VDD VDD pmos_lvt l=40n nfin=1
Ndp2 XD FB da VDD pmos_lvt l=40n nfin=1
Ndn3 XD rs xd3 VSS nmos_slvt l=20n nfin=3
Nds3 xd3 nb VSS VSS nmos_slvt l=40n nfin=2
Ndp4 YD XD VDD VDD pmos_slvt l=20n nfin=4
Ndn5 YD FB db VSS nmos_lvt l=20n nfin=2
Ndn6 db XD VSS VSS nmos_lvt l=20n nfin=2
Ndkp YD d1 VDD VDD pmos_lvt l=60n nfin=1
Ndkn YD d1 VSS VSS nmos_lvt l=60n nfin=1
Ndip d1 YD VDD VDD pmos_lvt l=20n nfin=2
Ndin d1 YD VSS VSS nmos_slvt l=20n nfin=3
Ndop DNB d1 VDD VDD pmos_lvt l=20n nfin=3
Ndon DNB d1 VSS VSS nmos_lvt l=20n nfin=2
Ndtn d1 VDD DN VSS nmos_lvt l=20n nfin=2
Ndtp d1 VSS DN VDD pmos_lvt l=20n nfin=3
* ---- reset: rs = AND(u1, d1) OR RST
Nrp1 r1 u1 rq VDD pmos_slvt l=20n nfin=2     $ AOI21: r1 = NOT(AND(u1, d1) OR RST)
Nrp2 r1 d1 rq VDD pmos_slvt l=20n nfin=2
Nrq  rq RST VDD VDD pmos_slvt l=20n nfin=4    $ in series, off its own node: r1 falls as fast as before
Nrn1 r1 u1 rn VSS nmos_slvt l=20n nfin=4
Nrn2 rn d1 VSS VSS nmos_slvt l=20n nfin=4
Nrr  r1 RST VSS VSS nmos_lvt l=20n nfin=1     $ RST high: static, so one fin
Nr4p rs r1 VDD VDD pmos_slvt l=20n nfin=6   $ inverter: drives four reset gates
Nr4n rs r1 VSS VSS nmos_slvt l=20n nfin=3
* ---- local constant-gm bias for the reset step (a copy of ip/bias.sp's core, about 10 uA)
* Its current moves about 1.15x from ss to ff where gate delays move 1.7x. It rises about 2x
* from -40 to 125 C, so the starving mirrors are slvt against the lvt diode, which flattens
* that slope.
Nbn1 nb nb VSS VSS nmos_lvt l=40n nfin=2    $ diode
Nbn2 pb nb ns VSS nmos_lvt l=40n nfin=8     $ K = 4
Rbs  ns VSS {7.3k*rscale}
Nbp3 pb pb VDD VDD pmos_lvt l=40n nfin=2    $ PMOS diode
Nbp4 nb pb VDD VDD pmos_lvt l=40n nfin=2    $ 1:1 copy into the NMOS diode
Rbst VDD st {560k*rscale}                     $ start-up: 1.2 uA pull-up
Nbsd st nb VSS VSS nmos_lvt l=40n nfin=2    $ senses the core running
Nbst pb st VSS VSS nmos_lvt l=20n nfin=1    $ kicks the mirror on while st is high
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
