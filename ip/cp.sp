* cp: current-steering charge pump of Pennant-clock, with the loop-filter preset.
* Reference: the diode Npr carries ICPREF (V/R from bias, 11.25 uA at tt). The code bank copies
* it with 5 + ICP fins against Npr's 8: Icp/2 = (5+code)/8 * ICPREF, into the NMOS diode Nnd; so
* Icp = 22.5 uA at code 3 with steps of 1/(5+code): 20 % at the bottom, 9 % at the top, 12.5 %
* from 3 to 4. Nnd feeds the DN sink (2x) directly and the UP source (2x) through Nnc and the
* PMOS diode Npd, so UP and DN come from one copy of the code.
* Steering: the sources run all the time; UP (DN) steers the source (sink) into VCTRL, else into
* DUM. DUM is held at VCTRL by two unity-gain 5-transistor amplifiers in parallel (NMOS input for
* the upper half of the window, PMOS input for the lower half), so the source and sink see the
* same drain voltage on and off and share no charge with VCTRL when they switch.
* Matching: the DN sinks' gate ng is set by a replica loop (below) that makes a copy of the sink
* carry exactly a copy of the source's current with its drain at VCTRL.
* Preset: PRESET high powers a 14 kOhm ladder of VDD (50 uA, only while presetting; taps VL
* 0.386, VPRE 0.5, VH 0.614 of VDD: 0.27 / 0.35 / 0.43 V at 0.7 V), a two-level TG mux picks
* the tap (PSEL 00 VPRE, 01 VL, 10 and 11 VH), and the TG Ntgn/Ntgp ties VCTRL to it. PRESET
* low leaves the ladder unpowered and ties the mux output to DUM (a T-switch).
.subckt cp UP UPB DN DNB VCTRL ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD VSS
* -- reference and code bank (pmos_lvt l=40n: 1.4 uA a fin, weak inversion, deep saturation)
Npr  ICPREF ICPREF VDD VDD pmos_lvt l=40n nfin=8  $ reference diode, 8 fins
Npb  nb ICPREF VDD VDD pmos_lvt l=40n nfin=5      $ 5 fins always on: code 0 = 5/8
Npc0 nc0 ICPREF VDD VDD pmos_lvt l=40n nfin=1     $ ICP0 weight 1
Nsc0 nc0 ICP0 nb VSS nmos_lvt l=20n nfin=1        $ code switch: nb sits near 0.35 V, so an NMOS passes it
Npc1 nc1 ICPREF VDD VDD pmos_lvt l=40n nfin=2     $ ICP1 weight 2
Nsc1 nc1 ICP1 nb VSS nmos_lvt l=20n nfin=1
Npc2 nc2 ICPREF VDD VDD pmos_lvt l=40n nfin=4     $ ICP2 weight 4
Nsc2 nc2 ICP2 nb VSS nmos_lvt l=20n nfin=2        $ twice the current, twice the switch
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
* -- preset: ladder, tap mux, switch
Nipp PRB PRESET VDD VDD pmos_lvt l=20n nfin=1     $ PRESET inverter, static logic
Nipn PRB PRESET VSS VSS nmos_lvt l=20n nfin=1
Nis0p S0B PSEL0 VDD VDD pmos_lvt l=20n nfin=1     $ PSEL0 inverter
Nis0n S0B PSEL0 VSS VSS nmos_lvt l=20n nfin=1
Nis1p S1B PSEL1 VDD VDD pmos_lvt l=20n nfin=1     $ PSEL1 inverter
Nis1n S1B PSEL1 VSS VSS nmos_lvt l=20n nfin=1
Nlt  lt PRB VDD VDD pmos_lvt l=20n nfin=16        $ ladder top switch, about 0.47 kOhm (counted in Ra)
Ra   lt VH {4.93k*rscale}                           $ with the switch: 5.4k, 0.386 of the 14k ladder
Rb   VH VPRE {1.6k*rscale}                          $ 0.114
Rc   VPRE VL {1.6k*rscale}                          $ 0.114
Rd   VL lb {4.93k*rscale}                           $ with the switch: 5.4k, 0.386
Nlb0 lb PRESET VSS VSS nmos_lvt l=20n nfin=12     $ ladder bottom switch, about 0.46 kOhm (counted in Rd)
Nm0a VPRE S0B m1 VSS nmos_slvt l=20n nfin=4       $ PSEL0 = 0: VPRE; slvt TGs conduct at mid-rail
Npm0a VPRE PSEL0 m1 VDD pmos_slvt l=20n nfin=4
Nm0b VL PSEL0 m1 VSS nmos_slvt l=20n nfin=4       $ PSEL0 = 1: VL
Npm0b VL S0B m1 VDD pmos_slvt l=20n nfin=4
Nm1a m1 S1B m2 VSS nmos_slvt l=20n nfin=4         $ PSEL1 = 0: first stage
Npm1a m1 PSEL1 m2 VDD pmos_slvt l=20n nfin=4
Nm1b VH PSEL1 m2 VSS nmos_slvt l=20n nfin=4       $ PSEL1 = 1: VH
Npm1b VH S1B m2 VDD pmos_slvt l=20n nfin=4
Ntgn m2 PRESET VCTRL VSS nmos_lvt l=20n nfin=4    $ preset switch; lvt, not slvt, to keep off-leakage low
Ntgp m2 PRB VCTRL VDD pmos_lvt l=20n nfin=4
Nthn m2 PRB DUM VSS nmos_lvt l=20n nfin=1        $ PRESET low: m2 (and through the mux and ladder every
Nthp m2 PRESET DUM VDD pmos_lvt l=20n nfin=1     $ ladder node) follows DUM = VCTRL: no floating node, and
*                                                  the open preset switch sees no voltage, so no leakage
* -- wire loads (route estimates)
Cw_nb nb VSS {(0.15f+0.6f)*wire_scale}            $ 3 um: bank to diode, sink and tails
Cw_c0 nc0 VSS {(0.15f+0.1f)*wire_scale}           $ 0.5 um
Cw_c1 nc1 VSS {(0.15f+0.1f)*wire_scale}           $ 0.5 um
Cw_c2 nc2 VSS {(0.15f+0.1f)*wire_scale}           $ 0.5 um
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
Cw_s0b S0B VSS {(0.15f+0.2f)*wire_scale}          $ 1 um
Cw_s1b S1B VSS {(0.15f+0.2f)*wire_scale}          $ 1 um
Cw_lt lt VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_vh VH VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_vpre VPRE VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_vl VL VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_lb lb VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_m1 m1 VSS {(0.15f+0.2f)*wire_scale}            $ 1 um
Cw_m2 m2 VSS {(0.15f+0.4f)*wire_scale}            $ 2 um to the VCTRL node
.ends cp
