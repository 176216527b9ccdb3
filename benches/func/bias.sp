* func_bias: start-up of the bias from a fast and from a slow supply ramp, its currents, and EN
.param tsim=5u
Vsa sa 0 PWL(0 0 5n 0 5.1n {vdd})
Rsa sa VDDA 10
Vsca sca 0 PWL(0 0 5n 0 5.1n {vdd})
Rsca sca VDDCA 10
Vsb sb 0 PWL(0 0 5n 0 2.005u {vdd})
Rsb sb VDDB 10
Vscb scb 0 PWL(0 0 5n 0 2.005u {vdd})
Rscb scb VDDCB 10
Vena ena 0 PWL(0 0 5n 0 5.1n {vdd} 3.6u {vdd} 3.6002u 0)
Rena ena ENA 1k
Renb VDDB ENB 1k
Vh h 0 0.35                              $ consumer drains
Vlow lo 0 0                              $ static logic low (code bit 2, preset, psel)
Rlo lo LO 1k
* ---- copy A: fast ramp
XbA ENA NBA PBA ICA VDDA 0 bias
VmA ICA ICAp 0
XcA LO VDDCA LO VDDCA VCA NCA ICAp VDDCA VDDCA LO LO LO LO VDDCA 0 cp
XlA VCA NCA 0 lf
NmnA dnA NBA 0 0 nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
VnA dnA h 0
NmpA dpA PBA VDDA VDDA pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
VpA dpA h 0
Cw_nba NBA 0 {(0.15f+4f)*wire_scale}     $ 20 um, as at the PLL level
Cw_pba PBA 0 {(0.15f+1f)*wire_scale}     $ 5 um
Cw_ica ICA 0 {(0.15f+2f)*wire_scale}     $ 10 um
* ---- copy B: slow ramp
XbB ENB NBB PBB ICB VDDB 0 bias
VmB ICB ICBp 0
XcB LO VDDCB LO VDDCB VCB NCB ICBp VDDCB VDDCB LO LO LO LO VDDCB 0 cp
XlB VCB NCB 0 lf
NmnB dnB NBB 0 0 nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
VnB dnB h 0
NmpB dpB PBB VDDB VDDB pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
VpB dpB h 0
Cw_nbb NBB 0 {(0.15f+4f)*wire_scale}
Cw_pbb PBB 0 {(0.15f+1f)*wire_scale}
Cw_icb ICB 0 {(0.15f+2f)*wire_scale}
* ---- probes
Vpv pv 0 {vdd}
Vpr pr 0 {rscale}
.options method=trap
.tran 10p {tsim} 0 2n
.control
run
let vd = v(pv)[0]
let rs = v(pr)[0]
let a1 = -1
let a2 = -1
let a3 = -1
let a4 = -1
let b1 = -1
let b2 = -1
let b3 = -1
let o1 = -1
let o2 = -1
let o3 = -1
let o4 = -1
let ts = -1
meas tran a1 avg i(vna) from=2.5u to=3u
meas tran a2 avg i(vpa) from=2.5u to=3u
meas tran a3 avg i(vma) from=2.5u to=3u
meas tran a4 avg i(vsa) from=2.5u to=3u
meas tran b1 avg i(vnb) from=3u to=3.5u
meas tran b2 avg i(vpb) from=3u to=3.5u
meas tran b3 avg i(vmb) from=3u to=3.5u
meas tran o1 avg i(vna) from=4.5u to=5u
meas tran o2 avg i(vpa) from=4.5u to=5u
meas tran o3 avg i(vma) from=4.5u to=5u
meas tran o4 avg i(vsa) from=4.5u to=5u
let inb_a_ua = -a1*1e6
let ipb_a_ua = a2*1e6
let iref_a_ua = -a3*1e6
let inb_b_ua = -b1*1e6
let ipb_b_ua = b2*1e6
let iref_b_ua = -b3*1e6
let iref_norm_a_ua = iref_a_ua*rs*0.7/vd
let iref_norm_b_ua = iref_b_ua*rs*0.7/vd
let bias_power_uw = (-a4 - a2)*vd*1e6
let off_inb_ua = -o1*1e6
let off_ipb_ua = o2*1e6
let off_iref_ua = -o3*1e6
let off_supply_ua = -o4*1e6
let th = 0.9*a1
meas tran ts when i(vna)=$&th fall=1
let t_start_ns = (ts - 5e-9)*1e9
let bad = 0
* a failed measure keeps its sentinel: no figure from it
let measured = 1
if a1 = -1 or a2 = -1 or a3 = -1 or a4 = -1 or b1 = -1 or b2 = -1 or b3 = -1
  let measured = 0
end
if o1 = -1 or o2 = -1 or o3 = -1 or o4 = -1
  let measured = 0
end
if measured = 0
  echo "error: func_bias: a current was not measured"
  let bad = 1
end
if ts < 0
  echo "func_bias: A never reached 90 % of its current"
  let bad = 1
end
if t_start_ns > 500
  echo "func_bias: A took over 500 ns to start"
  let bad = 1
end
if inb_a_ua < 7 or inb_a_ua > 13 or ipb_a_ua < 7 or ipb_a_ua > 13
  echo "func_bias: A's NBIAS/PBIAS current out of 7..13 uA"
  let bad = 1
end
if inb_b_ua < 7 or inb_b_ua > 13 or ipb_b_ua < 7 or ipb_b_ua > 13
  echo "func_bias: B's NBIAS/PBIAS current out of 7..13 uA"
  let bad = 1
end
if iref_norm_a_ua < 10.1 or iref_norm_a_ua > 12.4 or iref_norm_b_ua < 10.1 or iref_norm_b_ua > 12.4
  echo "func_bias: the V/R reference is off"
  let bad = 1
end
if abs(off_inb_ua) > 0.1 or abs(off_ipb_ua) > 0.1 or abs(off_iref_ua) > 0.1 or abs(off_supply_ua) > 0.1
  echo "func_bias: EN low leaves a current"
  let bad = 1
end
if measured = 1
  echo "inb_a_ua = $&inb_a_ua"
  echo "ipb_a_ua = $&ipb_a_ua"
  echo "iref_a_ua = $&iref_a_ua"
  echo "iref_norm_a_ua = $&iref_norm_a_ua"
  echo "inb_b_ua = $&inb_b_ua"
  echo "ipb_b_ua = $&ipb_b_ua"
  echo "iref_b_ua = $&iref_b_ua"
  echo "iref_norm_b_ua = $&iref_norm_b_ua"
  echo "bias_power_uw = $&bias_power_uw"
  if ts > 0
    echo "t_start_ns = $&t_start_ns"
  end
  echo "off_inb_ua = $&off_inb_ua"
  echo "off_ipb_ua = $&off_ipb_ua"
  echo "off_iref_ua = $&off_iref_ua"
  echo "off_supply_ua = $&off_supply_ua"
end
if bad = 0
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
