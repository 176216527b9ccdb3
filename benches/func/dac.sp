* func_dac: load-bias DAC dac7, I_DAC and VLB at all 128 codes (DC sweep of the code)
.options reltol=1e-5
Vdd   vdd  0 {vdd}
Vddd  vddd 0 {vdd}
Iref  vdd  nbias 10u
Nref  nbias nbias 0 0 nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cnb   nbias 0 50f
Vc    vc 0 0
* between codes each bit ramps to its next value, so every point starts from its neighbour
Bd0 s0 0 V = {vdd}*((1-(v(vc)-floor(v(vc))))*(floor(floor(v(vc))/1) - 2*floor(floor(v(vc))/2)) + (v(vc)-floor(v(vc)))*(floor((floor(v(vc))+1)/1) - 2*floor((floor(v(vc))+1)/2)))
Bd1 s1 0 V = {vdd}*((1-(v(vc)-floor(v(vc))))*(floor(floor(v(vc))/2) - 2*floor(floor(v(vc))/4)) + (v(vc)-floor(v(vc)))*(floor((floor(v(vc))+1)/2) - 2*floor((floor(v(vc))+1)/4)))
Bd2 s2 0 V = {vdd}*((1-(v(vc)-floor(v(vc))))*(floor(floor(v(vc))/4) - 2*floor(floor(v(vc))/8)) + (v(vc)-floor(v(vc)))*(floor((floor(v(vc))+1)/4) - 2*floor((floor(v(vc))+1)/8)))
Bd3 s3 0 V = {vdd}*((1-(v(vc)-floor(v(vc))))*(floor(floor(v(vc))/8) - 2*floor(floor(v(vc))/16)) + (v(vc)-floor(v(vc)))*(floor((floor(v(vc))+1)/8) - 2*floor((floor(v(vc))+1)/16)))
Bd4 s4 0 V = {vdd}*((1-(v(vc)-floor(v(vc))))*(floor(floor(v(vc))/16) - 2*floor(floor(v(vc))/32)) + (v(vc)-floor(v(vc)))*(floor((floor(v(vc))+1)/16) - 2*floor((floor(v(vc))+1)/32)))
Bd5 s5 0 V = {vdd}*((1-(v(vc)-floor(v(vc))))*(floor(floor(v(vc))/32) - 2*floor(floor(v(vc))/64)) + (v(vc)-floor(v(vc)))*(floor((floor(v(vc))+1)/32) - 2*floor((floor(v(vc))+1)/64)))
Bd6 s6 0 V = {vdd}*((1-(v(vc)-floor(v(vc))))*(floor(floor(v(vc))/64) - 2*floor(floor(v(vc))/128)) + (v(vc)-floor(v(vc)))*(floor((floor(v(vc))+1)/64) - 2*floor((floor(v(vc))+1)/128)))
Rd0 s0 d0 1k
Rd1 s1 d1 1k
Rd2 s2 d2 1k
Rd3 s3 d3 1k
Rd4 s4 d4 1k
Rd5 s5 d5 1k
Rd6 s6 d6 1k
xdac d0 d1 d2 d3 d4 d5 d6 nbias vlb vddd 0 dac7
* the VCO's side of VLB: the route to its pin, vlbf (bypassed, FBYP high as in calibration) and
* the NB branch of each of the six cells (ip/vco_cell.sp, NBP 24 fins against its NBN diode)
Cw_vlb vlb 0 {(0.15f+4f)*wire_scale}
Vfb fbs 0 {vdd}
Rfb fbs fbyp 1k
Cw_fbyp fbyp 0 {(0.15f+10f)*wire_scale}
Xvf vlb vlbf fbyp vdd 0 vlbf
Cw_vlbf vlbf 0 {(0.15f+6f)*wire_scale}
Xl1 vlbf vdd 0 vco_vlb_load
Xl2 vlbf vdd 0 vco_vlb_load
Xl3 vlbf vdd 0 vco_vlb_load
Xl4 vlbf vdd 0 vco_vlb_load
Xl5 vlbf vdd 0 vco_vlb_load
Xl6 vlbf vdd 0 vco_vlb_load
.subckt vco_vlb_load VLB VDD VSS
NBP NB VLB VDD VDD pmos_lvt l=40n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
NBN NB NB VSS VSS nmos_lvt l=40n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
Cw_NB NB VSS {(0.15f+0.4f)*wire_scale}
.ends vco_vlb_load
* the supply as a control-language vector (a bare vdd there is the node's voltage)
.csparam vddc = {vdd}
.control
save all @n.xdac.nlb[ids]
set nbad = 0
* ---- nominal
dc vc 0 127 0.25
let iall = -@n.xdac.nlb[ids]*1e6
let vall = v(vlb)
let pall = -i(vddd)*vddc*1e6
* a sweep that stopped short fails (the sentinel stays 0 if the vector is missing)
let npts = 0
let npts = length(iall)
if npts ne 509
  let tmp = $nbad + 1
  set nbad = "$&tmp"
end
let idac = vector(128)
let vlbv = vector(128)
let pdac = vector(128)
let k = 0
while k < 128
  if npts eq 509
    let idac[k] = iall[4*k]
    let vlbv[k] = vall[4*k]
    let pdac[k] = pall[4*k]
  end
  let k = k + 1
end
* steps judged against the mean step of the linear law
let mean = (idac[127] - idac[0])/127
set nsteps = 0
let k = 1
while k < 128
  let st = idac[k] - idac[k-1]
  let rel = st/mean
  echo "dac_step_ua = $&st"
  echo "dac_step_rel = $&rel"
  if rel le 0 or rel gt 1.36
    let tmp = $nbad + 1
    set nbad = "$&tmp"
  end
  let tmp = $nsteps + 1
  set nsteps = "$&tmp"
  let k = k + 1
end
let i0 = idac[0]
let i63 = idac[63]
let i64 = idac[64]
let i127 = idac[127]
let v0 = vlbv[0]
let v64 = vlbv[64]
let v127 = vlbv[127]
let p64 = pdac[64]
set i64n = "$&i64"
echo "idac0_ua = $&i0"
echo "idac63_ua = $&i63"
echo "idac64_ua = $&i64"
echo "idac127_ua = $&i127"
echo "vlb0_v = $&v0"
echo "vlb64_v = $&v64"
echo "vlb127_v = $&v127"
echo "pdac64_uw = $&p64"
print idac vlbv > dac_codes.txt
* ---- mismatch seeds
set nseed = 0
while $nseed < 10
  alter @n.xdac.nt[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nin1[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nin2[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.npl1[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.npl2[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.ns[delvtrand] = 0.00500*sgauss(0)
  alter @n.xdac.nlb[delvtrand] = 0.00500*sgauss(0)
  alter @n.xdac.npb[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.ns0[delvtrand] = 0.00408*sgauss(0)
  alter @n.xdac.nb0[delvtrand] = 0.01414*sgauss(0)
  alter @n.xdac.nb1[delvtrand] = 0.01414*sgauss(0)
  alter @n.xdac.nb2[delvtrand] = 0.01414*sgauss(0)
  alter @n.xdac.nb3[delvtrand] = 0.01414*sgauss(0)
  alter @n.xdac.nu1a[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nu1b[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nu1c[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nu2a[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nu2b[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nu3a[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nu3b[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nu3c[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nu4a[delvtrand] = 0.01000*sgauss(0)
  alter @n.xdac.nu5a[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nu5b[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nu5c[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nu6a[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nu6b[delvtrand] = 0.00707*sgauss(0)
  alter @n.xdac.nu7a[delvtrand] = 0.00577*sgauss(0)
  alter @n.xdac.nu7b[delvtrand] = 0.00577*sgauss(0)
  alter @n.xdac.nu7c[delvtrand] = 0.00577*sgauss(0)
  alter @nref[delvtrand] = 0.01000*sgauss(0)
  dc vc 0 127 0.25
  let iall = -@n.xdac.nlb[ids]*1e6
  let npts = 0
  let npts = length(iall)
  if npts ne 509
    let tmp = $nbad + 1
    set nbad = "$&tmp"
  end
  let idac = vector(128)
  let k = 0
  while k < 128
    if npts eq 509
      let idac[k] = iall[4*k]
    end
    let k = k + 1
  end
  let mean = (idac[127] - idac[0])/127
  let rmin = 1e9
  let rmax = -1e9
  let k = 1
  while k < 128
    let rel = (idac[k] - idac[k-1])/mean
    if rel lt rmin
      let rmin = rel
    end
    if rel gt rmax
      let rmax = rel
    end
    let k = k + 1
  end
  if rmin le 0 or rmax gt 1.36
    let tmp = $nbad + 1
    set nbad = "$&tmp"
  end
  let gain = 100*(idac[64]/$i64n - 1)
  echo "mc_rel_min = $&rmin"
  echo "mc_rel_max = $&rmax"
  echo "mc_gain_pct = $&gain"
  let tmp = $nsteps + 1
  set nsteps = "$&tmp"
  let tmp = $nseed + 1
  set nseed = "$&tmp"
end
if $nsteps = 137 and $nbad = 0
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
