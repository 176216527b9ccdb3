* func_vlbf: the VCO's bias filters with dac7, its bypass step, FBYP's fall and the leakage
.options reltol=1e-5
.param tstep=5n tfall=400n tstop=460n
.csparam tstep_cs={tstep}
.csparam tfall_cs={tfall}
.csparam vdd_cs={vdd}
Vdd vdd 0 {vdd}
Ven ens 0 {vdd}
Ren ens en 10
Xbias en nbias pbias icpref vdd 0 bias
Npr icpref icpref vdd vdd pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
* ---- DAC code 64, to 96 at tstep (D5 rises through 1 kOhm with a 20 ps edge)
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5s 0 PWL(0 0 {tstep} 0 {tstep+20p} {vdd})
Rd5 d5s d5 1k
Vd6 d6s 0 {vdd}
Rd6 d6s d6 1k
Xdac d0 d1 d2 d3 d4 d5 d6 nbias vlb vdd 0 dac7
* ---- FBYP from a logic inverter (2+2 fins): high, falling at tfall; fin's DC part lets the
* control block hold FBYP low for the leakage's operating point
Vfa fa 0 PWL(0 0 {tfall} 0 {tfall+20p} {vdd})
Vfb fin fa 0
Nfp fbyp fin vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nfn fbyp fin 0 0 nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* ---- the VCO's side: vlbf and the six cells, each with its inputs on its outputs
Xvf vlb vlbf fbyp vdd 0 vlbf
Xc1 m1 m1 m1 m1 vc vlbf m1 m1 fbyp vdd 0 vco_cell
Xc2 m2 m2 m2 m2 vc vlbf m2 m2 fbyp vdd 0 vco_cell
Xc3 m3 m3 m3 m3 vc vlbf m3 m3 fbyp vdd 0 vco_cell
Xc4 m4 m4 m4 m4 vc vlbf m4 m4 fbyp vdd 0 vco_cell
Xc5 m5 m5 m5 m5 vc vlbf m5 m5 fbyp vdd 0 vco_cell
Xc6 m6 m6 m6 m6 vc vlbf m6 m6 fbyp vdd 0 vco_cell
Vc vcs 0 0.35
Rc vcs vc 1k
* ---- routes (ip/top/pll.sp, ip/top/vco.sp)
Cw_vlb vlb 0 {(0.15f+4f)*wire_scale}
Cw_vlbf vlbf 0 {(0.15f+6f)*wire_scale}
Cw_fbyp fbyp 0 {(0.15f+10f)*wire_scale}
Cw_nbias nbias 0 {(0.15f+4f)*wire_scale}
.tran 2p {tstop} 0 100p
.control
* leakage: FBYP low at DC, so only the leakage moves the filtered nodes
alter vfb dc = $&vdd_cs
op
let vlb_leak_uv = (v(vlbf) - v(vlb))*1e6
let nb_leak_uv = (v(xc1.nbf) - v(xc1.nb))*1e6
echo "vlb_leak_uv = $&vlb_leak_uv"
echo "nb_leak_uv = $&nb_leak_uv"
alter vfb dc = 0
run
let ts = tstep_cs
let tf = tfall_cs
let t0 = ts - 1e-9
let t1 = tf - 20e-9
let t2 = tf + 30e-9
let t3 = tf + 60e-9
meas tran vlb0 avg v(vlbf) from=$&t0 to=$&ts
meas tran vlb1 avg v(vlbf) from=$&t1 to=$&tf
meas tran vlbmin min v(vlbf) from=$&ts to=$&tf
meas tran vlbmax max v(vlbf) from=$&ts to=$&tf
meas tran nb1 avg v(xc1.nbf) from=$&t1 to=$&tf
meas tran nb2 avg v(xc1.nbf) from=$&t2 to=$&t3
meas tran vlb2 avg v(vlbf) from=$&t2 to=$&t3
* the DAC step: its size, the overshoot past the final value, settling within 2 % of it
let dstep = vlb1 - vlb0
let over = (dstep lt 0)*(vlb1 - vlbmin) + (dstep gt 0)*(vlbmax - vlb1)
let overshoot_pct = 100*over/abs(dstep)
let band = 0.02*abs(dstep)
let hi = vlb1 + band
let lo = vlb1 - band
meas tran tout when v(vlbf)=$&hi cross=last from=$&ts to=$&tf
meas tran tin when v(vlbf)=$&lo cross=last from=$&ts to=$&tf
let settle_ns = (max(tout, tin) - ts)*1e9
let step_mv = dstep*1e3
let fall_vlb_uv = (vlb2 - vlb1)*1e6
let fall_nb_uv = (nb2 - nb1)*1e6
echo "dac_step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot_pct"
echo "settle2_ns = $&settle_ns"
echo "fall_vlb_uv = $&fall_vlb_uv"
echo "fall_nb_uv = $&fall_nb_uv"
if (overshoot_pct lt 20) & (settle_ns lt 100) & (abs(fall_vlb_uv) lt 1000) & (abs(fall_nb_uv) lt 1000)
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
