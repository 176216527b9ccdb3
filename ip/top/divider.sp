* divider: Pennant-clock's feedback divider, ratio N = 16 N4 + 8 N3 + 4 N2 + 2 N1 + N0 for
* N = 8..31 (with N4 low the ratio is 8 + 4 N2 + 2 N1 + N0 and N3 is not used).
* A Vaucher chain of 2/3 cells: cell 0 in TSPC logic on the VCO's clock (CKIN, rising edge),
* cells 1..3 static CMOS (each on its input's falling edge), and divext for the range
* extension and the FB buffer. FB: one rising edge every N CKIN periods, a pulse 2 or 3
* CKIN periods wide (cell 1's modulus output).
.subckt divider CKIN FB N0 N1 N2 N3 N4 VDD VSS
Xc0   CKIN ck1 md1 md0 N0 VDD VSS div_tspc23
Xc1   ck1  ck2 md2 md1 N1 VDD VSS div23
Xc2   ck2  ck3 mx2 md2 N2 VDD VSS div23
Xc3   ck3  ck4 VDD md3 N3 VDD VSS div23
Xext  md3  N4  mx2 md1 FB VDD VSS divext
* route loads of the nets between the cells: 0.15 fF plus 0.2 fF/um
* (ckK: clock into cell K; mdK: cell K's modulus output; mx2: cell 2's modulus input)
Cw_ck1 ck1 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um, cell 0 to cell 1
Cw_ck2 ck2 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um
Cw_ck3 ck3 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um
Cw_ck4 ck4 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um, last cell's clock output, unloaded
Cw_md0 md0 VSS {(0.15f+0.1f)*wire_scale}   $ 0.5 um, cell 0's modulus output, unloaded
Cw_md1 md1 VSS {(0.15f+0.6f)*wire_scale}   $ 3 um: to cell 0 and to divext
Cw_md2 md2 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um
Cw_md3 md3 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um, to divext
Cw_mx2 mx2 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um, divext to cell 2
.ends divider
