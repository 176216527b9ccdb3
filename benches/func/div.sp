* func_div: the feedback divider counts exactly ndiv CKIN periods between FB rising edges
.param ndiv=16 fin=4e9 nper=3 nskip=3
.param tck={1/fin} tedge=12p
.param tsim={(nper+nskip+1.5)*ndiv*tck+0.5n}
.include ip/top/divider.sp
* supplies ramp up in 100 ps from zero (uic): the run starts at power-up, which avoids an
* operating point of the chain's bistable loops; the first nskip FB periods are the start-up
Vdd VDD 0 PWL(0 0 100p {vdd})
Vddb VDDB 0 PWL(0 0 100p {vdd})
Vss VSS 0 0
* ---- clock: source with real edges, then a kit inverter as the VCO's output stage
Vck ckd 0 PULSE(0 {vdd} 150p {tedge} {tedge} {tck/2-tedge} {tck})
Npd CKIN ckd VDDB VDDB pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nnd CKIN ckd VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cw_ck CKIN 0 {(0.15f+0.4f)*wire_scale}        $ 2 um from the VCO's output stage
* ---- ratio bits, static, through 100 Ohm
Vb0 b0 0 {vdd*(ndiv-2*floor(ndiv/2))}
Vb1 b1 0 {vdd*(floor(ndiv/2)-2*floor(ndiv/4))}
Vb2 b2 0 {vdd*(floor(ndiv/4)-2*floor(ndiv/8))}
Vb3 b3 0 {vdd*(floor(ndiv/8)-2*floor(ndiv/16))}
Vb4 b4 0 {vdd*(floor(ndiv/16)-2*floor(ndiv/32))}
Rb0 b0 N0 100
Rb1 b1 N1 100
Rb2 b2 N2 100
Rb3 b3 N3 100
Rb4 b4 N4 100
* ---- counter controls as in a lock run: hold off, counter cleared
Vhold hold 0 0
Ven cen 0 0
Vclr cclr 0 {vdd}
Rhold hold HOLD2 100
Ren cen CNTEN 100
Rclr cclr CNTCLR 100
Xdiv CKIN FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9
+ VDD VSS divider
* ---- counter outputs: a logic input each
.subckt logic_in A VDD VSS
Np y A VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nn y A VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cw_a A VSS {(0.15f+1f)*wire_scale}
Cw_y y VSS {(0.15f+0.2f)*wire_scale}
.ends logic_in
Xl0 CNT0 VDDB VSS logic_in
Xl1 CNT1 VDDB VSS logic_in
Xl2 CNT2 VDDB VSS logic_in
Xl3 CNT3 VDDB VSS logic_in
Xl4 CNT4 VDDB VSS logic_in
Xl5 CNT5 VDDB VSS logic_in
Xl6 CNT6 VDDB VSS logic_in
Xl7 CNT7 VDDB VSS logic_in
Xl8 CNT8 VDDB VSS logic_in
Xl9 CNT9 VDDB VSS logic_in
* ---- FB load: route and the PFD's input inverter
Cw_fb FB 0 1f
Npl fbl FB VDDB VDDB pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnl fbl FB VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cl fbl 0 0.5f
* ---- parameter probes for the control section
Vpn pn 0 {ndiv}
Vpf pf 0 {fin}
Vpv pv 0 {vdd}
Vpp pp 0 {nper}
Vps ps 0 {nskip}
Vpt pt 0 {tsim}
.options method=trap
.tran 0.5p {tsim} 0 1p uic
.control
run
* probes read at the last sample (the run starts from zero with uic)
let il = length(time) - 1
let nd = floor(v(pn)[il] + 0.5)
let f = v(pf)[il]
let vd = v(pv)[il]
let np = floor(v(pp)[il] + 0.5)
let ns = floor(v(ps)[il] + 0.5)
let tstop = v(pt)[il]
echo "bench: ndiv $&nd fin $&f vdd $&vd judged periods $&np skipped $&ns"
let vh = vd/2
let bad = 0
if nd < 8
  echo "error: ndiv out of 8..31 or probe not read"
  let bad = 1
end
if nd > 31
  echo "error: ndiv out of 8..31"
  let bad = 1
end
if np < 1
  echo "error: no judged period"
  let bad = 1
end
* rising crossings of CKIN: indicator per sample, with the sample's time
let npt = length(time)
let cab = v(ckin) gt vh
let ckr = cab[1,npt-1] * (1 - cab[0,npt-2])
let tr = time[1,npt-1]
* ---- FB rising edges nskip+1 .. nskip+np+1 bound the judged periods
let j = ns + 1
let tfa = -1
meas tran tfa when v(fb)=$&vh rise=$&j
if tfa < 0
  echo "error: FB edge $&j not found"
  let bad = 1
end
let tfirst = tfa
let jp = 0
let lost = bad
while jp < np
  if lost > 0
    break
  end
  let j = j + 1
  let tfb = -1
  meas tran tfb when v(fb)=$&vh rise=$&j
  if tfb <= tfa
    echo "error: FB edge $&j not found"
    let lost = 1
    break
  end
* count CKIN rising edges in (tfa, tfb]: samples k where CKIN is above VDD/2 and k-1 below
  let cnt = -1
  let win = ckr * (tr gt tfa) * (tr le tfb)
  let cnt = floor(mean(win) * length(win) + 0.5)
  echo "count = $&cnt"
  if cnt <> nd
    let bad = 1
  end
  let tfa = tfb
  let jp = jp + 1
end
if jp < np
  let bad = 1
end
* ---- FB pulse width (first judged pulse, VDD/2 to VDD/2) and divider power over the judged periods
if bad = 0
  let tw = -1
  meas tran tw when v(fb)=$&vh fall=1 from=$&tfirst
  if tw > tfirst
    let fbw = (tw - tfirst)*1e12
    echo "fb_width_ps = $&fbw"
  else
    echo "error: FB fall not found"
    let bad = 1
  end
end
if bad = 0
  meas tran iavg avg i(vdd) from=$&tfirst to=$&tfa
  let pw = -iavg*vd*1e6
  echo "power_uw = $&pw"
end
if bad = 0
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
