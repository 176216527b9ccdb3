* func_cp: charge pump with its bias into the loop filter
.param vctrl=0.35 code=3
.param tedge=20p
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}                        $ the pump's own supply
Vddb VDDB 0 {vdd}                        $ the bias's own supply
* -- pump inputs: PWL in series with a DC term (0 V in the transient, set by the DC sweep)
Vupt upt 0 PWL(0 0 3n 0 {3n+tedge} {vdd} 5n {vdd} {5n+tedge} 0)
Vupd ups upt 0
Rup ups UP 500
Vupbt upbt 0 PWL(0 {vdd} 3n {vdd} {3n+tedge} 0 5n 0 {5n+tedge} {vdd})
Vupbd upbs upbt 0
Rupb upbs UPB 500
Vdnt dnt 0 PWL(0 0 7n 0 {7n+tedge} {vdd} 9n {vdd} {9n+tedge} 0)
Vdnd dns dnt 0
Rdn dns DN 500
Vdnbt dnbt 0 PWL(0 {vdd} 7n {vdd} {7n+tedge} 0 9n 0 {9n+tedge} {vdd})
Vdnbd dnbs dnbt 0
Rdnb dnbs DNB 500
Cw_up UP 0 {(0.15f+1f)*wire_scale}       $ 5 um each, detector to pump
Cw_upb UPB 0 {(0.15f+1f)*wire_scale}
Cw_dn DN 0 {(0.15f+1f)*wire_scale}
Cw_dnb DNB 0 {(0.15f+1f)*wire_scale}
* -- static controls through 1 kOhm
Ven ens 0 {vdd}
Ren ens EN 1k
Vi0 i0s 0 {vdd*(code-2*floor(code/2))}
Ri0 i0s ICP0 1k
Vi1 i1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Ri1 i1s ICP1 1k
Vi2 i2s 0 {vdd*floor(code/4)}
Ri2 i2s ICP2 1k
Vpr prs 0 0
Rpr prs PRESET 1k
Vps0 ps0s 0 0
Rps0 ps0s PSEL0 1k
Vps1 ps1s 0 0
Rps1 ps1s PSEL1 1k
* -- the pump, its bias and the filter
Xb EN NBIAS PBIAS ICPREF VDDB 0 bias
Xcp UP UPB DN DNB VCP NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDDC 0 cp
Vm VCP VCTRL 0                           $ ammeter: current from the pump into the filter
Xlf VCTRL NC1 0 lf
Cw_vctrl VCTRL 0 {(0.15f+8f)*wire_scale} $ 40 um, as at the PLL level
Cw_icpref ICPREF 0 {(0.15f+2f)*wire_scale}
Cw_nc1 NC1 0 {(0.15f+2f)*wire_scale}     $ 10 um, pump to C1
Vforce vf 0 {vctrl}
Rforce vf VCTRL 1e12                     $ open in the transient; 1 Ohm in the DC sweep
.ic v(VCTRL)={vctrl} v(NC1)={vctrl}
* -- parameter probes
Vpv pv 0 {vdd}
Vpc pc 0 {vctrl}
Vpr1 pr1 0 {6.8k*rscale}                 $ R1 of ip/lf.sp
.options method=trap
.tran 1p 10n 0 1p
.control
run
let vd = v(pv)[0]
let vc = v(pc)[0]
let iu = 0
let idm = 0
let vu0 = -9
let vu1 = -9
let vd0 = -9
let vd1 = -9
let icp = 0
let ib = 0
meas tran iu avg i(vm) from=3.2e-9 to=4.9e-9
meas tran idm avg i(vm) from=7.2e-9 to=8.9e-9
meas tran vu0 find v(vctrl) at=3e-9
meas tran vu1 find v(vctrl) at=5e-9
meas tran vd0 find v(vctrl) at=7e-9
meas tran vd1 find v(vctrl) at=9e-9
meas tran icp avg i(vddc) from=1e-9 to=3e-9
meas tran ib avg i(vddb) from=1e-9 to=3e-9
let bad = 0
if vu0 < -1 or vu1 < -1 or vd0 < -1 or vd1 < -1
  echo "func_cp: a VCTRL sample is missing"
  let bad = 1
end
let iup_ua = iu*1e6
let idn_ua = -idm*1e6
let dv_up_mv = (vu1 - vu0)*1e3
let dv_dn_mv = (vd1 - vd0)*1e3
let mismatch_pct = 0
if iup_ua > 0 and idn_ua > 0
  let mismatch_pct = 100*(iup_ua - idn_ua)/((iup_ua + idn_ua)/2)
else
  echo "func_cp: a current has the wrong sign or is missing"
  let bad = 1
end
if dv_up_mv < 2
  echo "func_cp: UP did not charge VCTRL"
  let bad = 1
end
if dv_dn_mv > -2
  echo "func_cp: DN did not discharge VCTRL"
  let bad = 1
end
if vc >= 0.1999 and vc <= 0.5001
  if abs(mismatch_pct) > 10
    echo "func_cp: UP/DN mismatch over 10 % inside the window"
    let bad = 1
  end
end
let cp_power_uw = -icp*vd*1e6
let bias_power_uw = -ib*vd*1e6
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "dv_up_mv = $&dv_up_mv"
echo "dv_dn_mv = $&dv_dn_mv"
echo "cp_power_uw = $&cp_power_uw"
echo "bias_power_uw = $&bias_power_uw"
* ---- static I(V): VCTRL forced through 1 Ohm
* (the DC runs open new plots: carry the scalars as shell variables)
let mvd = -vd
set vds = "$&vd"
set mvds = "$&mvd"
set badt = "$&bad"
alter rforce = 1
alter vupd dc = $vds
alter vupbd dc = $mvds
dc vforce 0 $vds 0.05
let ivu = i(vforce)*1e6
alter vupd dc = 0
alter vupbd dc = 0
alter vdnd dc = $vds
alter vdnbd dc = $mvds
dc vforce 0 $vds 0.05
let ivd = -i(vforce)*1e6
let ivu = dc1.ivu
let bad = $badt
let vsw = v(vf)
let n = length(ivu)
if n < 14 or length(ivd) < 14
  echo "func_cp: the I(V) sweep is incomplete"
  let bad = 1
end
set badt = "$&bad"
let k = 0
while k < n
  let mv = vsw[k]*1000 + 0.5
  let mvi = floor(mv)
  let a = ivu[k]
  let b = ivd[k]
  echo "iv_up_$&mvi = $&a"
  echo "iv_dn_$&mvi = $&b"
  let k = k + 1
end
* ---- preset: DC with PRESET high, pump idle, VCTRL free (forcing source open again)
alter rforce = 1e12
alter vdnd dc = 0
alter vdnbd dc = 0
let vtarg = $vds/0.7
set vtg = "$&vtarg"
alter vpr dc = $vds
op
let vx = v(vctrl)
set s_vpre = "$&vx"
let ipre = -i(vddc)*1e6
set s_ipre = "$&ipre"
alter vps0 dc = $vds
op
let vx = v(vctrl)
set s_vl = "$&vx"
alter vps0 dc = 0
alter vps1 dc = $vds
op
let vx = v(vctrl)
set s_vh = "$&vx"
let vx = abs(v(nc1) - v(vctrl))*1000
set s_dnc = "$&vx"
* PRESET low: the open switches' leakage into C1's node (VCTRL forced, C1 open in DC)
alter vps1 dc = 0
alter vpr dc = 0
alter rforce = 1
op
let vx = (v(nc1) - v(vctrl))/v(pr1)*1e9
set s_leak = "$&vx"
* (each op opens a new plot: gather the shell variables into this one)
let vpre_v = $s_vpre
let vl_v = $s_vl
let vh_v = $s_vh
let preset_power_uw = $s_ipre*$vds
let preset_nc1_mv = $s_dnc
let preset_leak_na = $s_leak
let e0 = abs(vpre_v - 0.35*$vtg)*1000
let e1 = abs(vl_v - 0.27*$vtg)*1000
let e2 = abs(vh_v - 0.43*$vtg)*1000
let bad = $badt
echo "vpre_v = $&vpre_v"
echo "vl_v = $&vl_v"
echo "vh_v = $&vh_v"
echo "preset_power_uw = $&preset_power_uw"
echo "preset_nc1_mv = $&preset_nc1_mv"
echo "preset_leak_na = $&preset_leak_na"
if preset_nc1_mv > 1
  echo "func_cp: C1's node is more than 1 mV off VCTRL while presetting"
  let bad = 1
end
if abs(preset_leak_na) > 1
  echo "func_cp: the open preset switches leak more than 1 nA into C1's node"
  let bad = 1
end
if e0 > 5 or e1 > 5 or e2 > 5
  echo "func_cp: a preset level is more than 5 mV off its ratio of VDD"
  let bad = 1
end
if bad = 0
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
