* func_fcnt: the first-cell counter counts CKIN/2 over a window of known length
.param ndiv=16 fin=4e9 hold=1 twin=256n
.param tck={1/fin} tedge=12p tmax={tck/100}
.param tclr=2n ton=5.0137n toff={ton+twin} tread={toff+2n} tend={toff+8n}
.include ip/top/divider.sp

* supplies from zero (uic), as in func_div
Vdd VDD 0 PWL(0 0 100p {vdd})
Vddb VDDB 0 PWL(0 0 100p {vdd})
Vss VSS 0 0

* ---- clock: source with real edges, then a kit inverter as the VCO's output stage
Vck ckd 0 PULSE(0 {vdd} 150p {tedge} {tedge} {tck/2-tedge} {tck})
Npd CKIN ckd VDDB VDDB pmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nnd CKIN ckd VSS VSS nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cw_ck CKIN 0 {(0.15f+0.4f)*wire_scale}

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

* ---- counter controls: logic outputs with 20 ps edges through 200 Ohm
* EN's edges sit at an arbitrary phase of CKIN.
Vhold hs 0 {vdd*hold}
Vclr cs 0 PWL(0 {vdd} {tclr} {vdd} {tclr+20p} 0)
Ven es 0 PWL(0 0 {ton} 0 {ton+20p} {vdd} {toff} {vdd} {toff+20p} 0)
Rhold hs HOLD2 200
Rclr cs CNTCLR 200
Ren es CNTEN 200
Cw_hold HOLD2 0 {(0.15f+1f)*wire_scale}
Cw_clr CNTCLR 0 {(0.15f+1f)*wire_scale}
Cw_en CNTEN 0 {(0.15f+1f)*wire_scale}

Xdiv CKIN FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6 CNT7 CNT8 CNT9
+ VDD VSS divider

* ---- loads: the PFD's input on FB, a logic input on every count bit
Cw_fb FB 0 1f
Npl fbl FB VDDB VDDB pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nnl fbl FB VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cl fbl 0 0.5f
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

* ---- parameter probes for the control section
Vpn pn 0 {ndiv}
Vpf pf 0 {fin}
Vpv pv 0 {vdd}
Vph ph 0 {hold}
Vpw pw 0 {twin}
Vpa pa 0 {tread}
Vpe pe 0 {tend}
Vpo po 0 {ton}

.options method=trap
.tran {tmax} {tend+50p} 0 {tmax} uic
.control
run
* probes read at the last sample (the run starts from zero with uic)
let il = length(time) - 1
let nd = floor(v(pn)[il] + 0.5)
let f = v(pf)[il]
let vd = v(pv)[il]
let hd = floor(v(ph)[il] + 0.5)
let tw = v(pw)[il]
let tra = v(pa)[il]
let tre = v(pe)[il]
let tstart = v(po)[il]
echo "bench: ndiv $&nd fin $&f vdd $&vd hold $&hd window $&tw"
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

* ---- count bits at the first read and two REF cycles later: full levels, unchanged
let cnt = 0
let cntlate = 0
let weight = 1
let levels = 1
foreach k 0 1 2 3 4 5 6 7 8 9
  let qa = -1
  let qe = -1
  meas tran qa find v(cnt$k) at=$&tra
  meas tran qe find v(cnt$k) at=$&tre
  if qa < -0.5
    echo "error: bit $k not read"
    let bad = 1
    break
  end
  if qe < -0.5
    echo "error: bit $k not read late"
    let bad = 1
    break
  end
  if qa > vh
    let cnt = cnt + weight
  end
  if qe > vh
    let cntlate = cntlate + weight
  end
  if abs(qa - vd*(qa gt vh)) > 0.1*vd
    let levels = 0
  end
  if abs(qe - vd*(qe gt vh)) > 0.1*vd
    let levels = 0
  end
  let weight = 2*weight
end
echo "count = $&cnt"
echo "count_late = $&cntlate"
if cnt <> cntlate
  echo "error: the count moved while CNTEN was low"
  let bad = 1
end
if levels = 0
  echo "error: a count bit is not at a full level"
  let bad = 1
end

* ---- expected count: CKIN/2 pulses in the window with the hold, the first cell's mean rate without
let n0 = nd - 2*floor(nd/2)
if hd = 1
  let exp = tw*f/2
  let tol = 1
else
  let exp = tw*f*floor(nd/2)/nd
  let tol = 2
end
let expr = floor(exp + 0.5)
echo "expected = $&expr"
if abs(cnt - exp) > tol
  let bad = 1
end

* ---- FB period in CKIN periods over 3 periods inside the window
let nfb = nd - hd*n0
let npt = length(time)
let cab = v(ckin) gt vh
let ckr = cab[1,npt-1] * (1 - cab[0,npt-2])
let tr = time[1,npt-1]
let tfa = -1
meas tran tfa when v(fb)=$&vh rise=1 from=$&tstart
if tfa < tstart
  echo "error: no FB edge in the window"
  let bad = 1
end
let jp = 0
while jp < 3
  if bad > 0
    break
  end
  let tfb = -1
  meas tran tfb when v(fb)=$&vh rise=1 from=$&tfa+1p
  if tfb <= tfa
    echo "error: FB edge not found"
    let bad = 1
    break
  end
  let win = ckr * (tr gt tfa) * (tr le tfb)
  let per = floor(mean(win) * length(win) + 0.5)
  echo "fb_period = $&per"
  if per <> nfb
    let bad = 1
  end
  let tfa = tfb
  let jp = jp + 1
end
echo "fb_expected = $&nfb"
if bad = 0
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
