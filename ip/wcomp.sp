* wcomp: clocked window comparators on VCTRL for drift tracking.
.include ip/junction.sp
.subckt wcomp VCTRL CLK VC_HI VC_LO VDD VSS
* ---- threshold string (ratios of VDD; rscale moves all alike)
Ra   VDD th1 {265k*rscale}                      $ 1 - 0.6214 of 700k
Rb   th1 th2 {10k*rscale}                       $ 10 mV at 0.7 V: the HI hysteresis
Rc   th2 tl1 {150k*rscale}                      $ VH - VL - 10 mV
Rd   tl1 tl2 {10k*rscale}                       $ 10 mV: the LO hysteresis
Re   tl2 VSS {265k*rscale}                      $ 0.3786 of 700k
Ct1  th1 VSS {0.2p*cscale}                      $ holds the taps against kickback
Ct2  th2 VSS {0.2p*cscale}
Ct3  tl1 VSS {0.2p*cscale}
Ct4  tl2 VSS {0.2p*cscale}
Crh  refh VSS {0.1p*cscale}                     $ holds the picked reference through the evaluation kick (the
Crl  refl VSS {0.1p*cscale}                     $ picks are about 10 kOhm); charge-shares 1/3 of a step on a pick
* ---- reference picks: refh = VC_HI ? th2 : th1, refl = VC_LO ? tl1 : tl2
Nh1  th1 hb  refh VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}         $ on while VC_HI low
Nph1  th1 VC_HI refh VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nh2  th2 VC_HI refh VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ on while VC_HI high
Nph2  th2 hb  refh VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nl1  tl2 lb  refl VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}         $ on while VC_LO low
Npl1  tl2 VC_LO refl VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nl2  tl1 VC_LO refl VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}       $ on while VC_LO high
Npl2  tl1 lb  refl VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- HI StrongARM: + VCTRL, - refh; xh falls first when VCTRL > refh
Nht  ht   CLK  VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}        $ tail, on while CLK high
Nhi1 hp   VCTRL ht VSS nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}       $ slvt: fast at 0.27..0.43 V inputs; 2 fins keep kickback small
Nhi2 hq   refh ht  VSS nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhn1 xh   yh   hp  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}        $ cross-coupled NMOS
Nhn2 yh   xh   hq  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhp1 xh   yh   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}        $ cross-coupled PMOS
Nhp2 yh   xh   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhr1 xh   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}        $ reset to VDD while CLK low
Nhr2 yh   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhr3 hp   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhr4 hq   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* HI latch inputs: inverters give xh and yh equal loads whatever the latch holds (a NAND
* latch on xh/yh loaded them by its state and added about 5 mV of hysteresis, see the note)
Nhv1 sh   xh   VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhv2 sh   xh   VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhv3 rh   yh   VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhv4 rh   yh   VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* HI set-reset latch (NOR): VC_HI = NOR(rh, hb), hb = NOR(sh, VC_HI); holds while sh = rh = 0
Nhs1 hs1   rh  VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}    $ series PMOS 2 fins
Nhs2 VC_HI hb  hs1 VDD pmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nhs3 VC_HI rh  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhs4 VC_HI hb  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhs5 hs2   sh  VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Nhs6 hb    VC_HI hs2 VDD pmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nhs7 hb    sh  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nhs8 hb    VC_HI VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- LO StrongARM: + refl, - VCTRL; xl falls first when VCTRL < refl
Nlt  lt   CLK  VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nli1 lp   refl  lt VSS nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nli2 lq   VCTRL lt VSS nmos_slvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nln1 xl   yl   lp  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nln2 yl   xl   lq  VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nlp1 xl   yl   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nlp2 yl   xl   VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nlr1 xl   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nlr2 yl   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nlr3 lp   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nlr4 lq   CLK  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* LO latch inputs
Nlv1 sl   xl   VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nlv2 sl   xl   VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nlv3 rl   yl   VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nlv4 rl   yl   VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* LO set-reset latch (NOR): VC_LO = NOR(rl, lb), lb = NOR(sl, VC_LO)
Nls1 ls1   rl  VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Nls2 VC_LO lb  ls1 VDD pmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nls3 VC_LO rl  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nls4 VC_LO lb  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nls5 ls2   sl  VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Nls6 lb    VC_LO ls2 VDD pmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nls7 lb    sl  VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Nls8 lb    VC_LO VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* ---- wire loads: 0.15 fF + 0.2 fF/um of estimated route
Cw_th1 th1 VSS {(0.15f+1.0f)*wire_scale}        $ 5 um: string to the picks
Cw_th2 th2 VSS {(0.15f+1.0f)*wire_scale}        $ 5 um
Cw_tl1 tl1 VSS {(0.15f+1.0f)*wire_scale}        $ 5 um
Cw_tl2 tl2 VSS {(0.15f+1.0f)*wire_scale}        $ 5 um
Cw_refh refh VSS {(0.15f+0.4f)*wire_scale}       $ 2 um
Cw_refl refl VSS {(0.15f+0.4f)*wire_scale}       $ 2 um
Cw_ht  ht  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_hp  hp  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_hq  hq  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_xh  xh  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um: latch to SR
Cw_yh  yh  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um
Cw_hb  hb  VSS {(0.15f+0.6f)*wire_scale}        $ 3 um: also to the picks
Cw_hs1 hs1 VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_sh  sh  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_rh  rh  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_hs2 hs2 VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_lt  lt  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_lp  lp  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_lq  lq  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_xl  xl  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um
Cw_yl  yl  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um
Cw_lb  lb  VSS {(0.15f+0.6f)*wire_scale}        $ 3 um
Cw_ls1 ls1 VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_sl  sl  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_rl  rl  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_ls2 ls2 VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
.ends wcomp
