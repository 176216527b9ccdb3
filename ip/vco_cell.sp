* vco_cell: differential delay cell of the VCO rings (three of them make a ring).
* NMOS input pair N1/N2 into PMOS loads; each output's load is a diode (sets the common mode
* and the top of the swing), a current source biased from node G (sets the load conductance and
* so the delay) and half of a cross-coupled pair (restores the gain the diode takes away, so the
* ring starts at every VCTRL and DAC code).
* Tuning is proportional, by current: the load bias current
*   I_G = I_DAC/4 * 20/2  +  VG/RG  +  I_N(VCTRL)  -  I_P(VCTRL)
* sets the load conductance; the ring's frequency is about g_load / C_node, and the capbank
* moves C_node only, so Kvco/f is the same in every band. I_N is a slvt NMOS that grows with
* VCTRL from about 0.25 V, I_P a PMOS that shrinks with it up to about 0.45 V: their sum is
* close to linear over the window 0.20..0.50 V and the frequency RISES with VCTRL.
* RG gives a part of I_G that neither VCTRL nor the DAC moves, so the DAC moves f by a part
* of its +-40 % (aim +-14 % over I_DAC 24..56 uA; measured -11.6/+9.4 % at tt). The tail current follows the same way
* (NB mirror of the DAC plus a VCTRL device) so the swing stays near 0.4 V.
* INJP/INJN: a second NMOS pair with its own tail adds the other ring's filtered signal as a
* current into OUTN/OUTP (INJP acts like INP). Its gates want a common mode 0.40..0.55 V.
* Ring levels (tt): OUTP/OUTN swing about 0.27..0.67 V (doc/notes/vco.md has the measured set).
.subckt vco_cell INP INN OUTP OUTN VCTRL VLB INJP INJN VDD VSS
* ---- input pair: 100 fins at ~4.5 uA/fin steers the ~0.9 mA tail with the ring's 0.4 V swing;
* l=40n (2x min) for flicker, speed is set by the capbank, not by these devices.
NN1 OUTN INP T VSS nmos_lvt l=40n nfin=100
NN2 OUTP INN T VSS nmos_lvt l=40n nfin=100
* ---- tail: NB mirror 110:2 of the ~15 uA bias branch (~0.8 mA), plus the VCTRL part
* (8 slvt fins up, 4 pmos fins down: half the load branch's relative slope, so the swing
* stays near 0.4 V across the window).
NTB T NB VSS VSS nmos_lvt l=40n nfin=110
* slvt so it already conducts near VCTRL = 0.25 V (tail node sits near 0.28 V).
NTV T VCTRL VSS VSS nmos_slvt l=40n nfin=8
* PMOS complement: feeds the tail node when VCTRL is low, so the pair's share falls with VCTRL.
NPV T VCTRL VDD VDD pmos_lvt l=40n nfin=4
* ---- bias branch NB: I_DAC/4 through a 2:8 mirror of the DAC's VLB diode (pmos_lvt l=40n),
* plus ~5 uA from RB that the DAC does not move.
NBP NB VLB VDD VDD pmos_lvt l=40n nfin=2
RB VDD NB {70k*rscale}
NBN NB NB VSS VSS nmos_lvt l=40n nfin=2
* ---- load bias G: a pmos diode (44 fins, ~5 uA/fin) whose current is the sum of
* the DAC part (NB mirror 20:2), RG (fixed part, ~60 uA) and the VCTRL pair below.
NG0 G NB VSS VSS nmos_lvt l=40n nfin=20
RG G VSS {5k*rscale}
* VCTRL to current, complementary: the slvt NMOS adds from ~0.25 V up, the PMOS
* subtracts up to ~0.45 V; 3:2 fins balance the slope over 0.20..0.50 V (Kvco/f 0.68 /V
* measured at tt; 5:4 gave 1.19 /V, doc/notes/vco.md).
NGV G VCTRL VSS VSS nmos_slvt l=40n nfin=3
NGP G VCTRL VDD VDD pmos_lvt l=40n nfin=2
NGD G G VDD VDD pmos_lvt l=40n nfin=44
* ---- loads (same on both sides)
* current source 80:44 of the G diode: ~0.45 mA at the bottom of the swing
NPB1 OUTP G VDD VDD pmos_lvt l=40n nfin=80
NPB2 OUTN G VDD VDD pmos_lvt l=40n nfin=80
* diode: sets the common mode (~0.47 V) and clamps the top of the swing
NPD1 OUTP OUTP VDD VDD pmos_lvt l=40n nfin=50
NPD2 OUTN OUTN VDD VDD pmos_lvt l=40n nfin=50
* cross-coupled pair: 30 fins, less than the diode's 50, so the cell stays a
* linear-ish amplifier (no latch) but has gain > 2 for a three-stage ring
NX1 OUTP OUTN VDD VDD pmos_lvt l=40n nfin=30
NX2 OUTN OUTP VDD VDD pmos_lvt l=40n nfin=30
* ---- injection pair: 10 fins, tail 10:2 of NB (~75 uA, ~8 % of the main tail)
NI1 OUTN INJP TI VSS nmos_lvt l=40n nfin=10
NI2 OUTP INJN TI VSS nmos_lvt l=40n nfin=10
NTI TI NB VSS VSS nmos_lvt l=40n nfin=10
* ---- wire loads (0.15 fF + 0.2 fF/um of estimated route, times wire_scale)
* T: 2 um (pair sources to three tail devices); NB: 1.5 um (to three gates);
* G: 2 um (diode to two load gates); TI: 0.5 um.
Cw_T T VSS {(0.15f+0.4f)*wire_scale}
Cw_NB NB VSS {(0.15f+0.3f)*wire_scale}
Cw_G G VSS {(0.15f+0.4f)*wire_scale}
Cw_TI TI VSS {(0.15f+0.1f)*wire_scale}
.ends vco_cell
