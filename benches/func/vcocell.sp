* func_vcocell: one ring of three vco_cell stages with capbanks and vco_out
.param band=3 idac=40u
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Idac vlb 0 {idac}
Ndac vlb vlb vddb vddb pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Vc vcs 0 pwl(0 0 5n 0 5.05n 0.1 7.5n 0.1 7.55n 0.2 10n 0.2 10.05n 0.25 12.5n 0.25 12.55n 0.3
+ 15n 0.3 15.05n 0.35 17.5n 0.35 17.55n 0.4 20n 0.4 20.05n 0.45 22.5n 0.45 22.55n 0.5
+ 25n 0.5 25.05n 0.6 27.5n 0.6 27.55n 0.7)
Rc vcs vctrl 1k
Cc vctrl 0 0.1p
Vb0 b0s 0 {vdd*(band-2*floor(band/2))}
Vb1 b1s 0 {vdd*(floor(band/2)-2*floor(band/4))}
Vb2 b2s 0 {vdd*floor(band/4)}
Rb0 b0s b0 1k
Rb1 b1s b1 1k
Rb2 b2s b2 1k
Vfb fbs 0 {vdd}
Rfb fbs fbyp 1k
X1 p3 n3 p1 n1 vctrl vlb p3 n3 fbyp vdd 0 vco_cell
X2 p1 n1 p2 n2 vctrl vlb p1 n1 fbyp vdd 0 vco_cell
X3 p2 n2 n3 p3 vctrl vlb p2 n2 fbyp vdd 0 vco_cell
XC1 p1 b0 b1 b2 vdd 0 capbank
XC2 n1 b0 b1 b2 vdd 0 capbank
XC3 p2 b0 b1 b2 vdd 0 capbank
XC4 n2 b0 b1 b2 vdd 0 capbank
XC5 p3 b0 b1 b2 vdd 0 capbank
XC6 n3 b0 b1 b2 vdd 0 capbank
* tap loads: 1.5 fF each (squarer gates and 4 um of route), and the filter's 10 kOhm input
* into 80 fF (its held capacitors, seen through the switches) on stage 1
Ct1 p1 0 1.5f
Ct2 n1 0 1.5f
Ct3 p2 0 1.5f
Ct4 n2 0 1.5f
Ct5 p3 0 1.5f
Ct6 n3 0 1.5f
Rf1 p1 fp 10k
Rf2 n1 fn 10k
Cf1 fp 0 80f
Cf2 fn 0 80f
* vco_out on stage 3 (as in ip/top/vco.sp), on its own supply so its power is apart, loaded
* by one 4+4-fin inverter (about 2 fF, bench-only) and 1 fF of route on each output
Vddo vddo 0 {vdd}
XO p3 n3 ck ckb vddo 0 vco_out
NLp1 ld1 ck vddb vddb pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NLn1 ld1 ck 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NLp2 ld2 ckb vddb vddb pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
NLn2 ld2 ckb 0 0 nmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cl1 ld1 0 1f
Cl2 ld2 0 1f
Cr1 ck 0 1f
Cr2 ckb 0 1f
.csparam vdd_cs={vdd}
.ic v(p1)=0.52 v(n1)=0.48
* bias filters at their settled voltages at tt (idac 40u): from zero their 20 pF take
* hundreds of ns to charge
.ic v(vlb)=0.290 v(x1.nb)=0.385 v(x1.nbf)=0.385 v(x2.nb)=0.385 v(x2.nbf)=0.385 v(x3.nb)=0.385 v(x3.nbf)=0.385
.tran 1p 30n uic
.control
run
let d = v(p1) - v(n1)
let tends = vector(11)
compose tends values 5n 7.5n 10n 12.5n 15n 17.5n 20n 22.5n 25n 27.5n 30n
compose vlev values 0 0.1 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.7
let fv = vector(11)
let k = 0
let mono = 1
while k < 11
  let tst = tends[k] - 1.8n
  let tq1 = -1
  let tq5 = -1
  meas tran tq1 when d=0 rise=1 from=$&tst
  meas tran tq5 when d=0 rise=5 from=$&tst
  let mv = vlev[k]*100
  if (tq5 gt tends[k]) | (tq1 lt tst) | (tq5 le tq1)
*   a period past the step's end, or a failed measure (its sentinel): no point
    let mono = 0
    let fv[k] = 0
    let vk = vlev[k]
    echo "error: no four periods in the step to $&vk V"
  else
    let fv[k] = 4/(tq5-tq1)/1e9
    let fk = fv[k]
    echo "f_ghz_v$&mv = $&fk"
  end
  if k gt 0
    if fv[k] le fv[k-1]
      let mono = 0
    end
  end
  let k = k + 1
end
* slopes only from valid points
if (fv[2] gt 0) & (fv[5] gt 0) & (fv[8] gt 0)
  let kf_per_v = ln(fv[8]/fv[2])/0.3
  let kf_lo = ln(fv[5]/fv[2])/0.15
  let kf_hi = ln(fv[8]/fv[5])/0.15
  echo "kf_per_v = $&kf_per_v"
  echo "kf_lo = $&kf_lo"
  echo "kf_hi = $&kf_hi"
end
meas tran sw pp v(p1) from=16n to=17.5n
meas tran iddavg avg i(vdd) from=16n to=17.5n
meas tran iddo avg i(vddo) from=16n to=17.5n
* CK duty over 4 periods at VCTRL = 0.35 V: high time from a rise to the next fall
let vh = vdd_cs/2
meas tran tcr1 when v(ck)=$&vh rise=1 from=15.7n
meas tran tcf1 when v(ck)=$&vh fall=1 from=$&tcr1
meas tran tcr5 when v(ck)=$&vh rise=5 from=15.7n
let ck_duty_pct = 100*(tcf1-tcr1)/((tcr5-tcr1)/4)
meas tran ckmax max v(ck) from=16n to=17.5n
meas tran ckmin min v(ck) from=16n to=17.5n
let out_mw = -iddo*vdd_cs*1e3
let ring_mw = -iddavg*vdd_cs*1e3
let swing_v = sw
let idd_ma = -iddavg*1e3
echo "mono = $&mono"
echo "swing_v = $&swing_v"
echo "idd_ma = $&idd_ma"
echo "ring_mw = $&ring_mw"
echo "out_mw = $&out_mw"
echo "ck_duty_pct = $&ck_duty_pct"
echo "ck_max_v = $&ckmax"
echo "ck_min_v = $&ckmin"
if (mono gt 0) & (swing_v gt 0.2) & (ckmax gt 0.9*vdd_cs) & (ckmin lt 0.1*vdd_cs)
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
