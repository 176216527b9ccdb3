* cp: current-steering charge pump with the loop-filter preset
.include ip/junction.sp
.subckt cp UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD VSS
* -- reference and code bank (pmos_lvt l=40n: 1.4 uA a fin, weak inversion, deep saturation)
Npr  ICPREF ICPREF VDD VDD pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}       $ reference diode, 8 fins
Npb  nb ICPREF VDD VDD pmos_lvt l=40n nfin=5 asej={5*aj} adej={5*aj} psej={5*pj} pdej={5*pj}           $ 5 fins always on: code 0 = 5/8
Npc0 cb0 ICPREF VDD VDD pmos_lvt l=40n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ ICP0 weight 1
Nsc0 cb0 ICP0 nb VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}             $ code switch: nb sits near 0.35 V, so an NMOS passes it
Npc1 cb1 ICPREF VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ ICP1 weight 2
Nsc1 cb1 ICP1 nb VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npc2 cb2 ICPREF VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}          $ ICP2 weight 4
Nsc2 cb2 ICP2 nb VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}             $ twice the current, twice the switch
* -- current mirrors (l=60n for output resistance over the window)
Nnd  nb nb VSS VSS nmos_lvt l=60n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}               $ diode, 2/3 Icp
Nnc  npd nb VSS VSS nmos_lvt l=60n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}              $ 2/3 Icp into the PMOS diode
Npd  npd npd VDD VDD pmos_lvt l=60n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}             $ diode, 2/3 Icp
Nsnk pd ng VSS VSS nmos_lvt l=60n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}          $ DN sink, Icp 16.8 uA at code 3 (1.4 uA a fin, the 3x VCO's Kvco); gate from the replica loop
Nsrc pu npd VDD VDD pmos_lvt l=60n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}         $ UP source, Icp: 1.4 uA a fin
* -- replica loop: a half-size copy of the UP source and both on-switches in series with a copy
*    of the DN sink; the amplifier (two 5-transistor halves, NMOS and PMOS input, outputs
*    summed on ng) moves the sinks' gate ng until the replica node X sits at VCTRL, where the
*    copy of the sink then carries exactly the source's current. So DN equals UP at whatever
*    VCTRL is, and both fall together where the source runs out of headroom.
Nrsrc rs npd VDD VDD pmos_lvt l=60n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}             $ half of Nsrc
Nrsu rs VSS X VDD pmos_slvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}               $ half of Nsu1, always on
Nrsd X VDD rd VSS nmos_slvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}               $ half of Nsd1, always on
Nrsnk rd ng VSS VSS nmos_lvt l=60n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}              $ half of Nsnk
Nqtn qn nb VSS VSS nmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}               $ amplifier tail, NMOS half: 1.4 uA (low gm keeps the loop stable)
Nqa  qa X qn VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}                 $ X high -> ng up (sink harder) -> X down
Nqb  ng VCTRL qn VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nqla qa qa VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}               $ mirror load
Nqlb ng qa VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nqtp qp npd VDD VDD pmos_lvt l=60n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}              $ amplifier tail, PMOS half: 1.4 uA
Nqc  qc X qp VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}                 $ X high -> less into qc -> mirror pulls less from ng
Nqd  ng VCTRL qp VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}             $ so X high -> ng up, as in the NMOS half
Nqlc qc qc VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}               $ mirror load
Nqld ng qc VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cng  ng VSS {2p*cscale}                            $ dominant pole: loop crossover near 100 MHz, X's pole near 300 MHz
* -- steering switches: slvt for low on-resistance at 0.2 V of headroom; the off switch sees
*    DUM = VCTRL across it, so its leakage is nil
Nsu1 VCTRL UPB pu VDD pmos_slvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}           $ UP high: source into VCTRL
Nsu2 DUM UP pu VDD pmos_slvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}              $ UP low: source into DUM
Nsd1 VCTRL DN pd VSS nmos_slvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}            $ DN high: sink from VCTRL
Nsd2 DUM DNB pd VSS nmos_slvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}             $ DN low: sink from DUM
* -- DUM follower, NMOS-input half (works for VCTRL above about 0.33 V)
Nbt  tn nb VSS VSS nmos_lvt l=60n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}               $ tail 5.6 uA at code 3: covers UP/DN imbalance
Nia  ya VCTRL tn VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}             $ + input
Nib  DUM DUM tn VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}              $ - input tied to the output: unity gain
Npla  ya ya VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}              $ mirror load
Nplb  DUM ya VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* -- DUM follower, PMOS-input half (works for VCTRL below about 0.37 V)
Npbt  tp npd VDD VDD pmos_lvt l=60n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}             $ tail 5.6 uA at code 3
Npia  yb VCTRL tp VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}            $ + input
Npib  DUM DUM tp VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}             $ - input tied to the output
Nnla yb yb VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}               $ mirror load
Nnlb DUM yb VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* -- preset: decode (static logic)
Nipp PRB PRESET VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ PRESET inverter: T-switch and the drivers below
Nipn PRB PRESET VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nlbp lbg PRB VDD VDD pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}             $ ladder switch drivers: 540 and 720 fins of gate
Nlbn lbg PRB VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nltp ltg lbg VDD VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nltn ltg lbg VSS VSS nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nis0p S0B PSEL0 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ PSEL0 inverter
Nis0n S0B PSEL0 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nis1p S1B PSEL1 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ PSEL1 inverter
Nis1n S1B PSEL1 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nap1 gpb PRESET VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ gpb = NAND3(PRESET, S0B, S1B): VPRE
Nap2 gpb S0B VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nap3 gpb S1B VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nan1 gpb PRESET ap1 VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj} psej={3*pj/2} pdej={3*pj}
Nan2 ap1 S0B ap2 VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj/2} psej={3*pj/2} pdej={3*pj/2}
Nan3 ap2 S1B VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj/2} psej={3*pj} pdej={3*pj/2}
Nbp1 glb PRESET VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ glb = NAND3(PRESET, PSEL0, S1B): VL
Nbp2 glb PSEL0 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nbp3 glb S1B VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nbn1 glb PRESET bp1 VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj} psej={3*pj/2} pdej={3*pj}
Nbn2 bp1 PSEL0 bp2 VSS nmos_lvt l=20n nfin=3 asej={3*aj/2} adej={3*aj/2} psej={3*pj/2} pdej={3*pj/2}
Nbn3 bp2 S1B VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj/2} psej={3*pj} pdej={3*pj/2}
Ncp1 ghb PRESET VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}          $ ghb = NAND2(PRESET, PSEL1): VH
Ncp2 ghb PSEL1 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Ncn1 ghb PRESET cp1 VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Ncn2 cp1 PSEL1 VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Ngpp gp gpb VDD VDD pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}              $ switch gate drivers: each drives 224 fins
Ngpn gp gpb VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Ngqp gq gp VDD VDD pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Ngqn gq gp VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nglp gl glb VDD VDD pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Ngln gl glb VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Ngmp gm gl VDD VDD pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Ngmn gm gl VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nghp gh ghb VDD VDD pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nghn gh ghb VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Ngip gi gh VDD VDD pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Ngin gi gh VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* -- preset: 0.5 kOhm ladder, 1.4 mA while PRESET is high (switches counted in Ra and Rd).
*    Its 125 Ohm at VPRE and the 35 Ohm switch charge C1 with about 10 ns at tt.
Nlt  lt ltg VDD VDD pmos_rvt l=20n nfin=720 asej={720*aj} adej={720*aj} psej={720*pj} pdej={720*pj}    $ ladder top switch, about 12 Ohm (rvt: leaks into DUM when off)
Ra   lt VH {181*rscale}                             $ with the switch: 193, 0.386 of 500
Rb   VH VPRE {57*rscale}                            $ 0.114
Rc   VPRE VL {57*rscale}                            $ 0.114
Rd   VL lb {182*rscale}                             $ with the switch: 193, 0.386
Nlb  lb lbg VSS VSS nmos_rvt l=20n nfin=540 asej={540*aj} adej={540*aj} psej={540*pj} pdej={540*pj}    $ ladder bottom switch, about 12 Ohm
* -- preset: one switch from each tap to C1's node, one to VCTRL (slvt TGs conduct at mid-rail)
Nw1n VPRE gp NC1 VSS nmos_slvt l=20n nfin=192 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj}  $ C1 charges through these: about 35 Ohm
Nw1p VPRE gq NC1 VDD pmos_slvt l=20n nfin=192 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj}
Nw2n VL gl NC1 VSS nmos_slvt l=20n nfin=192 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj}
Nw2p VL gm NC1 VDD pmos_slvt l=20n nfin=192 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj}
Nw3n VH gh NC1 VSS nmos_slvt l=20n nfin=192 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj}
Nw3p VH gi NC1 VDD pmos_slvt l=20n nfin=192 asej={192*aj} adej={192*aj} psej={192*pj} pdej={192*pj}
Nv1n VPRE gp VCTRL VSS nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}     $ VCTRL: about 0.2 kOhm
Nv1p VPRE gq VCTRL VDD pmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Nv2n VL gl VCTRL VSS nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Nv2p VL gm VCTRL VDD pmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Nv3n VH gh VCTRL VSS nmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
Nv3p VH gi VCTRL VDD pmos_slvt l=20n nfin=32 asej={32*aj} adej={32*aj} psej={32*pj} pdej={32*pj}
* PRESET low: the unpowered ladder follows DUM (= VCTRL), so no node floats and the open
* switches see only the follower's offset
Ntn  VPRE PRB DUM VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}            $ T-switch: carries the open ladder switches' leakage
Ntp  VPRE PRESET DUM VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
* -- wire loads (route estimates)
Cw_nb nb VSS {(0.15f+0.6f)*wire_scale}            $ 3 um: bank to diode, sink and tails
Cw_c0 cb0 VSS {(0.15f+0.1f)*wire_scale}           $ 0.5 um
Cw_c1 cb1 VSS {(0.15f+0.1f)*wire_scale}           $ 0.5 um
Cw_c2 cb2 VSS {(0.15f+0.1f)*wire_scale}           $ 0.5 um
Cw_npd npd VSS {(0.15f+0.4f)*wire_scale}          $ 2 um: diode to source and tail
Cw_pu pu VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_pd pd VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_rs rs VSS {(0.15f+0.1f)*wire_scale}            $ 0.5 um
Cw_x X VSS {(0.15f+0.2f)*wire_scale}              $ 1 um
Cw_rd rd VSS {(0.15f+0.1f)*wire_scale}            $ 0.5 um
Cw_qn qn VSS {(0.15f+0.1f)*wire_scale}            $ 0.5 um
Cw_qa qa VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_qp qp VSS {(0.15f+0.1f)*wire_scale}            $ 0.5 um
Cw_qc qc VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_ng ng VSS {(0.15f+0.4f)*wire_scale}            $ 2 um to both sinks
Cw_dum DUM VSS {(0.15f+0.6f)*wire_scale}          $ 3 um: switches to both followers
Cdum DUM VSS {200f*cscale}                         $ holds DUM while one side runs alone: 16.8 uA x 100 ps = 8 mV
Cw_tn tn VSS {(0.15f+0.1f)*wire_scale}            $ 0.5 um
Cw_ya ya VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_tp tp VSS {(0.15f+0.1f)*wire_scale}            $ 0.5 um
Cw_yb yb VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_prb PRB VSS {(0.15f+0.4f)*wire_scale}          $ 2 um
Cw_ltg ltg VSS {(0.15f+0.4f)*wire_scale}          $ 2 um
Cw_lbg lbg VSS {(0.15f+0.4f)*wire_scale}          $ 2 um
Cw_s0b S0B VSS {(0.15f+0.2f)*wire_scale}          $ 1 um
Cw_s1b S1B VSS {(0.15f+0.2f)*wire_scale}          $ 1 um
Cw_gpb gpb VSS {(0.15f+0.1f)*wire_scale}          $ 0.5 um: NAND to its driver
Cw_gp gp VSS {(0.15f+0.4f)*wire_scale}            $ 2 um to the switch gates, each of six
Cw_gq gq VSS {(0.15f+0.4f)*wire_scale}
Cw_glb glb VSS {(0.15f+0.1f)*wire_scale}
Cw_gl gl VSS {(0.15f+0.4f)*wire_scale}
Cw_gm gm VSS {(0.15f+0.4f)*wire_scale}
Cw_ghb ghb VSS {(0.15f+0.1f)*wire_scale}
Cw_gh gh VSS {(0.15f+0.4f)*wire_scale}
Cw_gi gi VSS {(0.15f+0.4f)*wire_scale}
Cw_ap1 ap1 VSS {(0.15f+0.1f)*wire_scale}          $ 0.5 um stack nodes
Cw_ap2 ap2 VSS {(0.15f+0.1f)*wire_scale}
Cw_bp1 bp1 VSS {(0.15f+0.1f)*wire_scale}
Cw_bp2 bp2 VSS {(0.15f+0.1f)*wire_scale}
Cw_cp1 cp1 VSS {(0.15f+0.1f)*wire_scale}
Cw_lt lt VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_vh VH VSS {(0.15f+0.6f)*wire_scale}            $ 3 um: taps to both switch rows
Cw_vpre VPRE VSS {(0.15f+0.6f)*wire_scale}
Cw_vl VL VSS {(0.15f+0.6f)*wire_scale}
Cw_lb lb VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
.ends cp
