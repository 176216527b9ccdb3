* vco: two coupled rings with N-path filters, capbanks and the output stage
.subckt vco VCTRL VLB FBYP B0 B1 B2 CK CKB VDD VSS
* ---- load-bias filter at the pin
Xvf VLB vlbf FBYP VDD VSS vlbf
* ---- ring A
XA1 a3n a3p a1p a1n VCTRL vlbf a3n a3p FBYP VDD VSS vco_cell
XA2 a1p a1n a2p a2n VCTRL vlbf ibp ibn FBYP VDD VSS vco_cell
XA3 a2p a2n a3p a3n VCTRL vlbf a2p a2n FBYP VDD VSS vco_cell
* ---- ring B
XB1 b3n b3p b1p b1n VCTRL vlbf b3n b3p FBYP VDD VSS vco_cell
XB2 b1p b1n b2p b2n VCTRL vlbf iap ian FBYP VDD VSS vco_cell
XB3 b2p b2n b3p b3n VCTRL vlbf b2p b2n FBYP VDD VSS vco_cell
* ---- band capacitors, one bank per ring node (repeated, no multiplier)
XCa1p a1p B0 B1 B2 VDD VSS capbank
XCa1n a1n B0 B1 B2 VDD VSS capbank
XCa2p a2p B0 B1 B2 VDD VSS capbank
XCa2n a2n B0 B1 B2 VDD VSS capbank
XCa3p a3p B0 B1 B2 VDD VSS capbank
XCa3n a3n B0 B1 B2 VDD VSS capbank
XCb1p b1p B0 B1 B2 VDD VSS capbank
XCb1n b1n B0 B1 B2 VDD VSS capbank
XCb2p b2p B0 B1 B2 VDD VSS capbank
XCb2n b2n B0 B1 B2 VDD VSS capbank
XCb3p b3p B0 B1 B2 VDD VSS capbank
XCb3n b3n B0 B1 B2 VDD VSS capbank
* ---- N-path coupling A -> B
XGA a1p a2p a3p a1n a2n a3n sa0 sa1 sa2 sab0 sab1 sab2 VDD VSS nocg
XFA a1p a1n fap fan sa0 sa1 sa2 sab0 sab1 sab2 VDD VSS npf
XIA fap fan iap ian VDD VSS injbuf
* ---- N-path coupling B -> A
XGB b1p b2p b3p b1n b2n b3n sb0 sb1 sb2 sbb0 sbb1 sbb2 VDD VSS nocg
XFB b1p b1n fbp fbn sb0 sb1 sb2 sbb0 sbb1 sbb2 VDD VSS npf
XIB fbp fbn ibp ibn VDD VSS injbuf
* ---- output stage on ring A's third stage
XO a3p a3n CK CKB VDD VSS vco_out
* ---- route loads (0.15 fF + 0.2 fF/um of estimated route, times wire_scale)
* filtered VLB and FBYP: 30 um each, over the six cells
Cw_vlbf vlbf VSS {(0.15f+6f)*wire_scale}
Cw_fbyp FBYP VSS {(0.15f+6f)*wire_scale}
* ring nodes: 4 um each (cell out, next cell in, capbank, taps to nocg/npf/vco_out)
Cw_a1p a1p VSS {(0.15f+0.8f)*wire_scale}
Cw_a1n a1n VSS {(0.15f+0.8f)*wire_scale}
Cw_a2p a2p VSS {(0.15f+0.8f)*wire_scale}
Cw_a2n a2n VSS {(0.15f+0.8f)*wire_scale}
Cw_a3p a3p VSS {(0.15f+0.8f)*wire_scale}
Cw_a3n a3n VSS {(0.15f+0.8f)*wire_scale}
Cw_b1p b1p VSS {(0.15f+0.8f)*wire_scale}
Cw_b1n b1n VSS {(0.15f+0.8f)*wire_scale}
Cw_b2p b2p VSS {(0.15f+0.8f)*wire_scale}
Cw_b2n b2n VSS {(0.15f+0.8f)*wire_scale}
Cw_b3p b3p VSS {(0.15f+0.8f)*wire_scale}
Cw_b3n b3n VSS {(0.15f+0.8f)*wire_scale}
* N-path clocks: 3 um (nocg to the six transmission gates of npf)
Cw_sa0 sa0 VSS {(0.15f+0.6f)*wire_scale}
Cw_sa1 sa1 VSS {(0.15f+0.6f)*wire_scale}
Cw_sa2 sa2 VSS {(0.15f+0.6f)*wire_scale}
Cw_sab0 sab0 VSS {(0.15f+0.6f)*wire_scale}
Cw_sab1 sab1 VSS {(0.15f+0.6f)*wire_scale}
Cw_sab2 sab2 VSS {(0.15f+0.6f)*wire_scale}
Cw_sb0 sb0 VSS {(0.15f+0.6f)*wire_scale}
Cw_sb1 sb1 VSS {(0.15f+0.6f)*wire_scale}
Cw_sb2 sb2 VSS {(0.15f+0.6f)*wire_scale}
Cw_sbb0 sbb0 VSS {(0.15f+0.6f)*wire_scale}
Cw_sbb1 sbb1 VSS {(0.15f+0.6f)*wire_scale}
Cw_sbb2 sbb2 VSS {(0.15f+0.6f)*wire_scale}
* filter outputs to injbuf: 2 um; injbuf to the other ring's cell: 6 um (across the rings)
Cw_fap fap VSS {(0.15f+0.4f)*wire_scale}
Cw_fan fan VSS {(0.15f+0.4f)*wire_scale}
Cw_fbp fbp VSS {(0.15f+0.4f)*wire_scale}
Cw_fbn fbn VSS {(0.15f+0.4f)*wire_scale}
Cw_iap iap VSS {(0.15f+1.2f)*wire_scale}
Cw_ian ian VSS {(0.15f+1.2f)*wire_scale}
Cw_ibp ibp VSS {(0.15f+1.2f)*wire_scale}
Cw_ibn ibn VSS {(0.15f+1.2f)*wire_scale}
.ends vco
