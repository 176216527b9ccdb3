* pll: the whole Pennant-clock loop
.subckt pll REF CLK_OUT EN N0 N1 N2 N3 N4 B0 B1 B2 D0 D1 D2 D3 D4 D5 D6 ICP0 ICP1 ICP2
+ PRESET PSEL0 PSEL1 FBYP PDRST HOLD2 CNTEN CNTCLR VC_HI VC_LO CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8
+ CNT9 VDD VSS
* bias: constant-gm references and the pump's V/R reference current
Xbias EN NBIAS PBIAS ICPREF VDD VSS bias
* phase-frequency detector and charge pump into the loop filter
Xpfd REF FB PDRST UP UPB DN DNB VDD VSS pfd
Xcp UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD VSS cp
Xlf VCTRL NC1 VSS lf
* load-bias DAC for drift tracking, and the window comparators on VCTRL (clocked by REF)
Xdac D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS dac7
Xwc VCTRL REF VC_HI VC_LO VDD VSS wcomp
* oscillator, feedback divider, output buffer with its duty-cycle corrector
Xvco VCTRL VLB FBYP B0 B1 B2 CK CKB VDD VSS vco
Xdiv CK FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9 VDD VSS divider
Xobuf CK TRIM CLK_OUT VDD VSS obuf
Xdcc CLK_OUT TRIM VDD VSS dcc
* route loads between blocks
Cw_ref REF VSS {(0.15f+4f)*wire_scale}
* REF pin to PFD and comparators, 20 um
Cw_fb FB VSS {(0.15f+4f)*wire_scale}
* divider output to PFD, 20 um
Cw_up UP VSS {(0.15f+1f)*wire_scale}
Cw_upb UPB VSS {(0.15f+1f)*wire_scale}
Cw_dn DN VSS {(0.15f+1f)*wire_scale}
Cw_dnb DNB VSS {(0.15f+1f)*wire_scale}
* PFD to pump, 5 um each
Cw_vctrl VCTRL VSS {(0.15f+8f)*wire_scale}
* pump, filter, comparators and the VCO's twelve cells, 40 um
Cw_icpref ICPREF VSS {(0.15f+2f)*wire_scale}
Cw_nc1 NC1 VSS {(0.15f+2f)*wire_scale}
* pump to C1, 10 um
Cw_pdrst PDRST VSS {(0.15f+4f)*wire_scale}
* logic to the PFD reset, 20 um
Cw_fbyp FBYP VSS {(0.15f+4f)*wire_scale}
* logic to the VCO's filter bypass, 20 um
Cw_nbias NBIAS VSS {(0.15f+4f)*wire_scale}
Cw_pbias PBIAS VSS {(0.15f+1f)*wire_scale}
* bias to pump 10 um, to DAC 20 um, PBIAS kept local 5 um
Cw_vlb VLB VSS {(0.15f+4f)*wire_scale}
* DAC to the VCO, 20 um
Cw_ck CK VSS {(0.15f+3f)*wire_scale}
Cw_ckb CKB VSS {(0.15f+1f)*wire_scale}
* VCO output stage to divider and output buffer, 15 um; CKB 5 um
Cw_trim TRIM VSS {(0.15f+1f)*wire_scale}
* corrector to buffer, 5 um
Cw_hold2 HOLD2 VSS {(0.15f+4f)*wire_scale}
Cw_cnten CNTEN VSS {(0.15f+4f)*wire_scale}
Cw_cntclr CNTCLR VSS {(0.15f+4f)*wire_scale}
Cw_cnt0 CNT0 VSS {(0.15f+4f)*wire_scale}
Cw_cnt1 CNT1 VSS {(0.15f+4f)*wire_scale}
Cw_cnt2 CNT2 VSS {(0.15f+4f)*wire_scale}
Cw_cnt3 CNT3 VSS {(0.15f+4f)*wire_scale}
Cw_cnt4 CNT4 VSS {(0.15f+4f)*wire_scale}
Cw_cnt5 CNT5 VSS {(0.15f+4f)*wire_scale}
Cw_cnt6 CNT6 VSS {(0.15f+4f)*wire_scale}
Cw_cnt7 CNT7 VSS {(0.15f+4f)*wire_scale}
Cw_cnt8 CNT8 VSS {(0.15f+4f)*wire_scale}
Cw_cnt9 CNT9 VSS {(0.15f+4f)*wire_scale}
* divider to and from the logic, 20 um each
.ends pll
