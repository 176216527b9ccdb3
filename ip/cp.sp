* cp: current-steering charge pump with the loop-filter preset
.subckt cp UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD VSS
* -- reference and code bank (pmos_lvt l=40n: 1.4 uA a fin, weak inversion, deep saturation)
Npr  ICPREF ICPREF VDD VDD pmos_lvt l=40n nfin=8  $ reference diode, 8 fins
Npb  nb ICPREF VDD VDD pmos_lvt l=40n nfin=5      $ 5 fins always on: code 0 = 5/8
Npc0 cb0 ICPREF VDD VDD pmos_lvt l=40n nfin=1     $ ICP0 weight 1
Nsc0 cb0 ICP0 nb VSS nmos_lvt l=20n nfin=1        $ code switch: nb sits near 0.35 V, so an NMOS passes it
Npc1 cb1 ICPREF VDD VDD pmos_lvt l=40n nfin=2     $ ICP1 weight 2
Nsc1 cb1 ICP1 nb VSS nmos_lvt l=20n nfin=1
Npc2 cb2 ICPREF VDD VDD pmos_lvt l=40n nfin=4     $ ICP2 weight 4
Nsc2 cb2 ICP2 nb VSS nmos_lvt l=20n nfin=2        $ twice the current, twice the switch
* -- current mirrors (l=60n for output resistance over the window)
Nnd  nb nb VSS VSS nmos_lvt l=60n nfin=8          $ diode, Icp/2
Nnc  npd nb VSS VSS nmos_lvt l=60n nfin=8         $ Icp/2 into the PMOS diode
Npd  npd npd VDD VDD pmos_lvt l=60n nfin=8        $ diode, Icp/2
Nsnk pd ng VSS VSS nmos_lvt l=60n nfin=16         $ DN sink, Icp: 1.4 uA a fin; gate from the replica loop
Nsrc pu npd VDD VDD pmos_lvt l=60n nfin=16        $ UP source, Icp: 1.4 uA a fin
* -- replica loop: a half-size copy of the UP source and both on-switches in series with a copy
*    of the DN sink; the amplifier (two 5-transistor halves, NMOS and PMOS input, outputs
*    summed on ng) moves the sinks' gate ng until the replica node X sits at VCTRL, where the
*    copy of the sink then carries exactly the source's current. So DN equals UP at whatever
*    VCTRL is, and both fall together where the source runs out of headroom.
Nrsrc rs npd VDD VDD pmos_lvt l=60n nfin=8        $ half of Nsrc
Nrsu rs VSS X VDD pmos_slvt l=20n nfin=4          $ half of Nsu1, always on
Nrsd X VDD rd VSS nmos_slvt l=20n nfin=3          $ half of Nsd1, always on
Nrsnk rd ng VSS VSS nmos_lvt l=60n nfin=8         $ half of Nsnk
Nqtn qn nb VSS VSS nmos_lvt l=60n nfin=1          $ amplifier tail, NMOS half: 1.4 uA (low gm keeps the loop stable)
Nqa  qa X qn VSS nmos_lvt l=40n nfin=2            $ X high -> ng up (sink harder) -> X down
Nqb  ng VCTRL qn VSS nmos_lvt l=40n nfin=2
Nqla qa qa VDD VDD pmos_lvt l=40n nfin=2          $ mirror load
Nqlb ng qa VDD VDD pmos_lvt l=40n nfin=2
Nqtp qp npd VDD VDD pmos_lvt l=60n nfin=1         $ amplifier tail, PMOS half: 1.4 uA
Nqc  qc X qp VDD pmos_lvt l=40n nfin=2            $ X high -> less into qc -> mirror pulls less from ng
Nqd  ng VCTRL qp VDD pmos_lvt l=40n nfin=2        $ so X high -> ng up, as in the NMOS half
Nqlc qc qc VSS VSS nmos_lvt l=40n nfin=2          $ mirror load
Nqld ng qc VSS VSS nmos_lvt l=40n nfin=2
Cng  ng VSS {2p*cscale}                            $ dominant pole: loop crossover near 100 MHz, X's pole near 300 MHz
* -- steering switches: slvt for low on-resistance at 0.2 V of headroom; the off switch sees
*    DUM = VCTRL across it, so its leakage is nil
Nsu1 VCTRL UPB pu VDD pmos_slvt l=20n nfin=8      $ UP high: source into VCTRL
Nsu2 DUM UP pu VDD pmos_slvt l=20n nfin=8         $ UP low: source into DUM
Nsd1 VCTRL DN pd VSS nmos_slvt l=20n nfin=6       $ DN high: sink from VCTRL
Nsd2 DUM DNB pd VSS nmos_slvt l=20n nfin=6        $ DN low: sink from DUM
* -- DUM follower, NMOS-input half (works for VCTRL above about 0.33 V)
Nbt  tn nb VSS VSS nmos_lvt l=60n nfin=4          $ tail 5.6 uA at code 3: covers UP/DN imbalance
Nia  ya VCTRL tn VSS nmos_lvt l=40n nfin=2        $ + input
Nib  DUM DUM tn VSS nmos_lvt l=40n nfin=2         $ - input tied to the output: unity gain
Npla  ya ya VDD VDD pmos_lvt l=40n nfin=2          $ mirror load
Nplb  DUM ya VDD VDD pmos_lvt l=40n nfin=2
* -- DUM follower, PMOS-input half (works for VCTRL below about 0.37 V)
Npbt  tp npd VDD VDD pmos_lvt l=60n nfin=4         $ tail 5.6 uA at code 3
Npia  yb VCTRL tp VDD pmos_lvt l=40n nfin=2        $ + input
Npib  DUM DUM tp VDD pmos_lvt l=40n nfin=2         $ - input tied to the output
Nnla yb yb VSS VSS nmos_lvt l=40n nfin=2          $ mirror load
Nnlb DUM yb VSS VSS nmos_lvt l=40n nfin=2
* -- preset: decode (static logic)
Nipp PRB PRESET VDD VDD pmos_lvt l=20n nfin=2     $ PRESET inverter: T-switch and the drivers below
Nipn PRB PRESET VSS VSS nmos_lvt l=20n nfin=2
Nlbp lbg PRB VDD VDD pmos_lvt l=20n nfin=6        $ ladder switch drivers: 540 and 720 fins of gate
Nlbn lbg PRB VSS VSS nmos_lvt l=20n nfin=4
Nltp ltg lbg VDD VDD pmos_lvt l=20n nfin=4
Nltn ltg lbg VSS VSS nmos_lvt l=20n nfin=6
Nis0p S0B PSEL0 VDD VDD pmos_lvt l=20n nfin=1     $ PSEL0 inverter
Nis0n S0B PSEL0 VSS VSS nmos_lvt l=20n nfin=1
Nis1p S1B PSEL1 VDD VDD pmos_lvt l=20n nfin=1     $ PSEL1 inverter
Nis1n S1B PSEL1 VSS VSS nmos_lvt l=20n nfin=1
Nap1 gpb PRESET VDD VDD pmos_lvt l=20n nfin=1     $ gpb = NAND3(PRESET, S0B, S1B): VPRE
Nap2 gpb S0B VDD VDD pmos_lvt l=20n nfin=1
Nap3 gpb S1B VDD VDD pmos_lvt l=20n nfin=1
Nan1 gpb PRESET ap1 VSS nmos_lvt l=20n nfin=3
Nan2 ap1 S0B ap2 VSS nmos_lvt l=20n nfin=3
Nan3 ap2 S1B VSS VSS nmos_lvt l=20n nfin=3
Nbp1 glb PRESET VDD VDD pmos_lvt l=20n nfin=1     $ glb = NAND3(PRESET, PSEL0, S1B): VL
Nbp2 glb PSEL0 VDD VDD pmos_lvt l=20n nfin=1
Nbp3 glb S1B VDD VDD pmos_lvt l=20n nfin=1
Nbn1 glb PRESET bp1 VSS nmos_lvt l=20n nfin=3
Nbn2 bp1 PSEL0 bp2 VSS nmos_lvt l=20n nfin=3
Nbn3 bp2 S1B VSS VSS nmos_lvt l=20n nfin=3
Ncp1 ghb PRESET VDD VDD pmos_lvt l=20n nfin=1     $ ghb = NAND2(PRESET, PSEL1): VH
Ncp2 ghb PSEL1 VDD VDD pmos_lvt l=20n nfin=1
Ncn1 ghb PRESET cp1 VSS nmos_lvt l=20n nfin=2
Ncn2 cp1 PSEL1 VSS VSS nmos_lvt l=20n nfin=2
Ngpp gp gpb VDD VDD pmos_lvt l=20n nfin=6         $ switch gate drivers: each drives 224 fins
Ngpn gp gpb VSS VSS nmos_lvt l=20n nfin=4
Ngqp gq gp VDD VDD pmos_lvt l=20n nfin=6
Ngqn gq gp VSS VSS nmos_lvt l=20n nfin=4
Nglp gl glb VDD VDD pmos_lvt l=20n nfin=6
Ngln gl glb VSS VSS nmos_lvt l=20n nfin=4
Ngmp gm gl VDD VDD pmos_lvt l=20n nfin=6
Ngmn gm gl VSS VSS nmos_lvt l=20n nfin=4
Nghp gh ghb VDD VDD pmos_lvt l=20n nfin=6
Nghn gh ghb VSS VSS nmos_lvt l=20n nfin=4
Ngip gi gh VDD VDD pmos_lvt l=20n nfin=6
Ngin gi gh VSS VSS nmos_lvt l=20n nfin=4
* -- preset: 0.5 kOhm ladder, 1.4 mA while PRESET is high (switches counted in Ra and Rd).
*    Its 125 Ohm at VPRE and the 35 Ohm switch charge C1 with about 10 ns at tt.
Nlt  lt ltg VDD VDD pmos_rvt l=20n nfin=720       $ ladder top switch, about 12 Ohm (rvt: leaks into DUM when off)
Ra   lt VH {181*rscale}                             $ with the switch: 193, 0.386 of 500
Rb   VH VPRE {57*rscale}                            $ 0.114
Rc   VPRE VL {57*rscale}                            $ 0.114
Rd   VL lb {182*rscale}                             $ with the switch: 193, 0.386
Nlb  lb lbg VSS VSS nmos_rvt l=20n nfin=540       $ ladder bottom switch, about 12 Ohm
* -- preset: one switch from each tap to C1's node, one to VCTRL (slvt TGs conduct at mid-rail)
Nw1n VPRE gp NC1 VSS nmos_slvt l=20n nfin=192     $ C1 charges through these: about 35 Ohm
Nw1p VPRE gq NC1 VDD pmos_slvt l=20n nfin=192
Nw2n VL gl NC1 VSS nmos_slvt l=20n nfin=192
Nw2p VL gm NC1 VDD pmos_slvt l=20n nfin=192
Nw3n VH gh NC1 VSS nmos_slvt l=20n nfin=192
Nw3p VH gi NC1 VDD pmos_slvt l=20n nfin=192
Nv1n VPRE gp VCTRL VSS nmos_slvt l=20n nfin=32    $ VCTRL: about 0.2 kOhm
Nv1p VPRE gq VCTRL VDD pmos_slvt l=20n nfin=32
Nv2n VL gl VCTRL VSS nmos_slvt l=20n nfin=32
Nv2p VL gm VCTRL VDD pmos_slvt l=20n nfin=32
Nv3n VH gh VCTRL VSS nmos_slvt l=20n nfin=32
Nv3p VH gi VCTRL VDD pmos_slvt l=20n nfin=32
* PRESET low: the unpowered ladder follows DUM (= VCTRL), so no node floats and the open
* switches see only the follower's offset
Ntn  VPRE PRB DUM VSS nmos_lvt l=20n nfin=4      $ T-switch: carries the open ladder switches' leakage
Ntp  VPRE PRESET DUM VDD pmos_lvt l=20n nfin=4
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
Cdum DUM VSS {200f*cscale}                         $ holds DUM while one side runs alone: 22.5 uA x 100 ps = 11 mV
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
