* divider: feedback divider N = 8..31, with the first cell's counter for the loop-gain step
.subckt divider CKIN FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0 CNT1 CNT2 CNT3 CNT4
+ CNT5 CNT6 CNT7 CNT8 CNT9 VDD VSS
Xc0   CKIN ck1 md1 md0 N0 HOLD2 VDD VSS div_tspc23
Xc1   ck1  ck2 md2 md1 N1 VDD VSS div23
Xc2   ck2  ck3 mx2 md2 N2 VDD VSS div23
Xc3   ck3  ck4 VDD md3 N3 VDD VSS div23
Xext  md3  N4  mx2 md1 FB VDD VSS divext
Xcnt  ck1  CNTEN CNTCLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9 VDD VSS fcnt
* route loads of the nets between the cells: 0.15 fF plus 0.2 fF/um
* (ckK: clock into cell K; mdK: cell K's modulus output; mx2: cell 2's modulus input)
Cw_ck1 ck1 VSS {(0.15f+0.6f)*wire_scale}   $ 3 um, cell 0 to cell 1 and the counter
Cw_ck2 ck2 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um
Cw_ck3 ck3 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um
Cw_ck4 ck4 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um, last cell's clock output, unloaded
Cw_md0 md0 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um, cell 0's modulus output, unloaded
Cw_md1 md1 VSS {(0.15f+0.6f)*wire_scale}   $ 3 um: to cell 0 and to divext
Cw_md2 md2 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um
Cw_md3 md3 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um, to divext
Cw_mx2 mx2 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um, divext to cell 2
.ends divider
