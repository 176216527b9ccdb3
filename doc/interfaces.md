# Block interfaces

The port order and signal levels of every leaf block, so that blocks designed apart fit the
levels above (`ip/top/vco.sp`, `ip/top/divider.sp`, `ip/top/pll.sp`). Supplies are always the
last two ports, `VDD VSS`. Every block is a leaf subcircuit in `ip/NAME.sp` with devices only
(no X of own subcircuits inside a leaf; kit devices and ideal R and C).

## Writing a leaf
- Devices are BSIM-CMG instances whose names start with N: `Nm1 d g s b nmos_lvt l=20n nfin=4`.
  Models: nmos_lvt/rvt/slvt, pmos_lvt/rvt/slvt; bulk of NMOS on VSS, of PMOS on VDD. Sizes by
  nfin and l (20 nm minimum). No m= anywhere: repeat an instance where more are wanted.
- Each internal net carries its wire load: 0.15 fF plus a route estimate (about 0.2 fF per um of
  estimated route), times {wire_scale}, to VSS: `Cw_n1 n1 VSS {(0.15f+0.2f)*wire_scale}`.
  The estimate's length goes in the comment beside it. Ports get their route load at the level
  that joins them.
- Resistors and capacitors are ideal and follow the corner: `R1 a b {6.8k*rscale}`,
  `C1 a b {64p*cscale}`. No ideal source, switch, delay or amplifier inside a block.
- Parameters vdd, rscale, cscale and wire_scale come from the corner (signoff's header).
- Every transistor carries its source and drain junctions as expressions of its fin count with
  the parameters of `ip/junction.sp`, which the leaf includes: `asej={4*aj} adej={4*aj}
  psej={4*pj} pdej={4*pj}`, halved on a node shared by a series stack
  (doc/notes/junctions.md).

## Shared levels
`ip/top/pll.sp` joins the loop: REF into the detector, the pump into the loop filter and VCTRL,
the VCO into the output buffer with its corrector and into the divider, whose FB returns to the
detector. The route loads of the nets between blocks are estimates at 0.2 fF per um over the
floorplan's distances, named beside each, times wire_scale.

- Ring nodes of the VCO: 0.27..0.68 V at tt, common mode about 0.47 V, about 0.40 V peak-to-peak
  (doc/notes/vco.md). Band code 0 is the highest band, 7 the lowest.
- NBIAS: gate of a diode-connected nmos_lvt, nfin=2, l=40n, carrying 10 uA (source at VSS).
  PBIAS: gate of a diode-connected pmos_lvt, nfin=2, l=40n, carrying 10 uA (source at VDD).
  A consumer mirrors with the same model and length.
- VLB: gate of a diode-connected pmos_lvt, nfin=8, l=40n, in dac7, source at VDD, that carries
  the DAC current I_DAC(code); the VCO cells' load devices mirror it (pmos_lvt, l=40n).
- Logic inputs (BAND, DAC, NDIV, ICP, PRESET, PSEL, EN): full-swing CMOS levels, static during
  a lock run.

## Ports
| block | ports |
|---|---|
| bias | EN NBIAS PBIAS ICPREF VDD VSS |
| pfd | REF FB RST UP UPB DN DNB VDD VSS |
| cp | UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD VSS |
| lf | VCTRL NC1 VSS (inside: R1 VCTRL NC1, C1 NC1 VSS, C2 VCTRL VSS) |
| vco_cell | INP INN OUTP OUTN VCTRL VLB INJP INJN VDD VSS |
| capbank | NODE B0 B1 B2 VDD VSS |
| nocg | PH0 PH1 PH2 PH3 PH4 PH5 S0 S1 S2 SB0 SB1 SB2 VDD VSS |
| npf | INP INN OUTP OUTN S0 S1 S2 SB0 SB1 SB2 VDD VSS |
| injbuf | INP INN OUTP OUTN VDD VSS |
| vco_out | INP INN CK CKB VDD VSS |
| dac7 | D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS |
| wcomp | VCTRL CLK VC_HI VC_LO VDD VSS |
| div_tspc23 | CKIN CKOUT MODIN MODOUT P HOLD VDD VSS |
| div23 | CKIN CKOUT MODIN MODOUT P VDD VSS |
| divext | MOD3 N4 MOD2IN FBIN FB VDD VSS |
| obuf | CK TRIM CLK_OUT VDD VSS |
| dcc | CLK_OUT TRIM VDD VSS |
| vco (top) | VCTRL VLB B0 B1 B2 CK CKB VDD VSS |
| fcnt | CKIN EN CLR Q0..Q9 VDD VSS |
| divider (top) | CKIN FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0..CNT9 VDD VSS |
| pll (top) | REF CLK_OUT EN N0..N4 B0 B1 B2 D0..D6 ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 PDRST HOLD2 CNTEN CNTCLR VC_HI VC_LO CNT0..CNT9 VDD VSS |

ICPREF: bias sinks a reference current V/R (VDD over a resistor that follows rscale, like R1)
from the pump's diode-connected PMOS; the pump scales it by ICP[2:0]: 16.8 uA at code 3.
PRESET high ties VCTRL and C1's node (NC1) to VPRE = 0.35 V (PSEL = 00), VL = 0.27 V (01) or
VH = 0.43 V (10), each from a resistor ratio of VDD; RST (the logic's PDRST) holds the detector in
reset meanwhile. HOLD2 holds the divider's first cell at divide-by-2, and fcnt counts that cell's
output while CNTEN is high (CNTCLR clears it); CNT0..CNT9 are static while CNTEN is low.
