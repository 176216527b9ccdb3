* func_wcomp: window comparators, trips, hysteresis, kickback, power
* 1 fF on every node: without it some latch decisions stop ngspice
.options cshunt=1e-15
Vdd   vdd  0 {vdd}
Vddw  vddw 0 {vdd}
.param k = {vdd/0.7}
Vsrc  vsrc 0 PWL(0 {0.20*k} 100n {0.20*k} 150n {0.25*k} 470n {0.29*k} 540n {0.41*k} 860n {0.45*k}
+ 900n {0.50*k} 940n {0.50*k} 980n {0.45*k} 1300n {0.41*k} 1370n {0.29*k} 1690n {0.25*k}
+ 1730n {0.20*k} 1800n {0.20*k})
Rsrc  vsrc vctrl 10k
C2    vctrl 0 3.2p
Rkick vctrl vpin 100
Vclk  ck 0 PULSE(0 {vdd} 2n 40p 40p 1.96n 4n)
Rclk  ck clk 100
xw vpin clk vc_hi vc_lo vddw 0 wcomp
* loads: the logic's input and route
Chi   vc_hi 0 2f
Chil  hil 0 1f
Cpin  vpin 0 1f
Clo   vc_lo 0 2f
Clol  lol 0 1f
Nhl1  hil vc_hi vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nhl2  hil vc_hi 0 0 nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nll1  lol vc_lo vdd vdd pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nll2  lol vc_lo 0 0 nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
* the set-reset latches start decided (a cross-coupled pair has a metastable operating point)
.ic v(vc_hi)=0 v(xw.hb)={vdd} v(vc_lo)=0 v(xw.lb)={vdd}
* the supply as a control-language vector (a bare vdd there is the node's voltage)
.csparam vddc = {vdd}
.control
set hcopydevtype=none
tran 2p 1800n 0 5p
let half = vddc/2
* sentinels: a measure that fails keeps these, and the checks below then fail
let lo_trip_up = -1
let hi_trip_up = -1
let hi_trip_dn = -1
let lo_trip_dn = -1
let hi_a = -1
let lo_a = -1
let hi_m = -1
let lo_m = -1
let hi_c = -1
let lo_c = -1
let ikick = (v(vctrl) - v(vpin))/100
meas tran lo_trip_up find v(vctrl) when v(vc_lo)=half fall=1 td=150n
meas tran hi_trip_up find v(vctrl) when v(vc_hi)=half rise=1 td=540n
meas tran hi_trip_dn find v(vctrl) when v(vc_hi)=half fall=1 td=980n
meas tran lo_trip_dn find v(vctrl) when v(vc_lo)=half rise=1 td=1370n
meas tran hi_a find v(vc_hi) at=95n
meas tran lo_a find v(vc_lo) at=95n
meas tran hi_m find v(vc_hi) at=505n
meas tran lo_m find v(vc_lo) at=505n
meas tran hi_c find v(vc_hi) at=930n
meas tran lo_c find v(vc_lo) at=930n
meas tran q1e integ ikick from=202n to=204n
meas tran q1r integ ikick from=204n to=206n
meas tran q2e integ ikick from=802n to=804n
meas tran q2r integ ikick from=804n to=806n
meas tran q3e integ ikick from=922n to=924n
meas tran q3r integ ikick from=924n to=926n
meas tran v1 find v(vctrl) at=202n
meas tran v2 find v(vctrl) at=802n
meas tran v3 find v(vctrl) at=922n
meas tran iavg avg i(vddw) from=100n to=1790n
let hyst_hi = (hi_trip_up - hi_trip_dn)*1000
let hyst_lo = (lo_trip_up - lo_trip_dn)*1000
let ctr_hi = (hi_trip_up + hi_trip_dn)/2
let ctr_lo = (lo_trip_up + lo_trip_dn)/2
let pwr = -iavg*vddc*1e6
* no figure from a trip that was not found (its sentinel)
if lo_trip_up lt 0 or hi_trip_up lt 0 or hi_trip_dn lt 0 or lo_trip_dn lt 0
  echo "error: a trip point was not found"
else
  echo "hi_trip_up_v = $&hi_trip_up"
  echo "hi_trip_dn_v = $&hi_trip_dn"
  echo "lo_trip_up_v = $&lo_trip_up"
  echo "lo_trip_dn_v = $&lo_trip_dn"
  echo "hyst_hi_mv = $&hyst_hi"
  echo "hyst_lo_mv = $&hyst_lo"
end
let k1e = q1e*1e15
let k1r = q1r*1e15
let k2e = q2e*1e15
let k2r = q2r*1e15
let k3e = q3e*1e15
let k3r = q3r*1e15
echo "kick_eval_fc = $&k1e"
echo "kick_reset_fc = $&k1r"
echo "kick_eval_fc = $&k2e"
echo "kick_reset_fc = $&k2r"
echo "kick_eval_fc = $&k3e"
echo "kick_reset_fc = $&k3r"
echo "kick_vctrl_v = $&v1"
echo "kick_vctrl_v = $&v2"
echo "kick_vctrl_v = $&v3"
echo "power_uw = $&pwr"
let ok = 1
if lo_trip_up lt 0 or hi_trip_up lt 0 or hi_trip_dn lt 0 or lo_trip_dn lt 0
  let ok = 0
end
if hi_a lt 0 or lo_a lt 0 or hi_m lt 0 or lo_m lt 0 or hi_c lt 0 or lo_c lt 0
  let ok = 0
end
if hi_a gt half or lo_a lt half or hi_m gt half or lo_m gt half or hi_c lt half or lo_c gt half
  let ok = 0
end
if hyst_hi lt 5 or hyst_hi gt 15 or hyst_lo lt 5 or hyst_lo gt 15
  let ok = 0
end
let vhn = 0.43*vddc/0.7
let vln = 0.27*vddc/0.7
if abs(ctr_hi - vhn) gt 0.01 or abs(ctr_lo - vln) gt 0.01
  let ok = 0
end
if ok = 1
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
