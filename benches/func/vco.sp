* func_vco: the whole VCO top at one band, VCTRL and DAC current
.param band=0 vctrl=0.35 idac=40u dv=0.05
.param dvc={dv*(1-2*(vctrl+dv > vdd))}
* the step and the supply, visible to the control block
.csparam dvc_cs={dvc}
.csparam vctrl_cs={vctrl}
.csparam vdd_cs={vdd}
.include ip/top/vco.sp
Vdd vdd 0 {vdd}
* ---- bench-only supply for the DAC stand-in, so Idd is the VCO's alone
Vddb vddb 0 {vdd}
* VLB: a diode pmos_lvt nfin=8 l=40n fed by the DAC current, as in dac7
Idac vlb 0 {idac}
Ndac vlb vlb vddb vddb pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
* ---- VCTRL: real source through 1 kOhm, 0.3 pF at the pin, 100 ps edge at 12 ns
Vc vcs 0 pwl(0 {vctrl} 12n {vctrl} 12.1n {vctrl+dvc})
Rc vcs vctrl {1k}
Cc vctrl 0 0.3p
* ---- band bits: full-swing levels through 1 kOhm
Vb0 b0s 0 {vdd*(band-2*floor(band/2))}
Vb1 b1s 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2s 0 {vdd*floor(band/4)}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
* ---- FBYP high: the bias filters bypassed, as in calibration
Vfb fbs 0 {vdd}
Rfb fbs fbyp 1k
* ---- the VCO
XV vctrl vlb fbyp b0 b1 b2 ck ckb vdd 0 vco
* ---- loads on CK/CKB: the divider's first cell and the output buffer, each an input of
* about 2 fF: one 4+4-fin inverter (bench-only) and 1 fF of route each
NLp1 ld1 ck vddb vddb pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NLn1 ld1 ck 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NLp2 ld2 ckb vddb vddb pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NLn2 ld2 ckb 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cl1 ld1 0 1f
Cl2 ld2 0 1f
Cr1 ck 0 1f
Cr2 ckb 0 1f
* ---- start: small kicks, different in the two rings (ring B kicked at its second stage)
.ic v(xv.a1p)=0.52 v(xv.a1n)=0.48 v(xv.b2p)=0.48 v(xv.b2n)=0.52
* bias filters at their settled voltages at tt (idac 40u): from zero their 20 pF take
* hundreds of ns to charge. The supplies too: Cf sits on VDD, and from VDD at zero it would
* start 0.7 V high.
.ic v(vdd)={vdd} v(vddb)={vdd} v(vlb)=0.290 v(xv.vlbf)=0.290
.ic v(xv.xa1.nb)=0.385 v(xv.xa2.nb)=0.385 v(xv.xa3.nb)=0.385 v(xv.xb1.nb)=0.385 v(xv.xb2.nb)=0.385 v(xv.xb3.nb)=0.385
.ic v(xv.xa1.nbf)=0.385 v(xv.xa2.nbf)=0.385 v(xv.xa3.nbf)=0.385 v(xv.xb1.nbf)=0.385 v(xv.xb2.nbf)=0.385 v(xv.xb3.nbf)=0.385
.tran 1p 20n uic
.control
run
let da = v(xv.a1p) - v(xv.a1n)
let db = v(xv.b1p) - v(xv.b1n)
meas tran ta1 when da=0 rise=1 from=8n
meas tran ta7 when da=0 rise=7 from=8n
meas tran tb1 when db=0 rise=1 from=8n
meas tran tb7 when db=0 rise=7 from=8n
meas tran tc1 when da=0 rise=1 from=16n
meas tran tc7 when da=0 rise=7 from=16n
meas tran sw pp v(xv.a1p) from=8n to=12n
meas tran rmax max v(xv.a1p) from=8n to=12n
meas tran rmin min v(xv.a1p) from=8n to=12n
meas tran ckpp pp v(ck) from=8n to=12n
meas tran iddavg avg i(vdd) from=8n to=12n
let fa_ghz = 6/(ta7-ta1)/1e9
let fb_ghz = 6/(tb7-tb1)/1e9
let fa2_ghz = 6/(tc7-tc1)/1e9
let ta = (ta7-ta1)/6
let ab1 = 360*(tb1-ta1)/ta
let ab_deg = ab1 - 360*floor(ab1/360 + 0.5)
let ab7 = 360*(tb7-ta7)/ta
let ab7w = ab7 - 360*floor(ab7/360 + 0.5)
let ab_drift_deg = ab7w - ab_deg
let dfs = (fa2_ghz - fa_ghz)*dvc_cs
let vctrl2 = vctrl_cs + dvc_cs
echo "vctrl2_v = $&vctrl2"
let dfdv_sign = (dfs gt 0) - (dfs lt 0)
let swing_v = sw
let ck_pp_v = ckpp
let idd_ma = -iddavg*1e3
let power_mw = idd_ma*vdd_cs
let fab_err_pct = 100*abs(fa_ghz-fb_ghz)/fa_ghz
echo "fa_ghz = $&fa_ghz"
echo "fb_ghz = $&fb_ghz"
echo "fa2_ghz = $&fa2_ghz"
echo "fab_err_pct = $&fab_err_pct"
echo "ab_deg = $&ab_deg"
echo "ab_drift_deg = $&ab_drift_deg"
echo "dfdv_sign = $&dfdv_sign"
echo "swing_v = $&swing_v"
echo "ring_max_v = $&rmax"
echo "ring_min_v = $&rmin"
echo "ck_pp_v = $&ck_pp_v"
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
let inwin = (ta7 lt 12e-9) & (tb7 lt 12e-9) & (tc7 lt 20e-9) & (tc1 gt 16e-9)
let ok = inwin & (dfdv_sign gt 0) & (fab_err_pct lt 0.2) & (abs(ab_drift_deg) lt 5) & (swing_v gt 0.2) & (ck_pp_v gt 0.6*vdd_cs)
if ok
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
