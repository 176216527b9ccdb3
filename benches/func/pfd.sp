* func_pfd: phase-frequency detector driving the charge pump into the loop filter
.param skew=50e-12 rst=0
.param tref=4n tedge=20p t0=1.5n
Vdd VDD 0 {vdd}
Vddp VDDP 0 {vdd}                       $ the detector's own supply, for its power
* -- inputs
Vref refs 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refs REF 500
Vfb fbs 0 PULSE(0 {vdd} {t0+skew} {tedge} {tedge} {tref/2-tedge} {tref})
Rfb fbs FB 500
Cw_ref REF 0 {(0.15f+4f)*wire_scale}    $ 20 um, as at the PLL level
Cw_fb FB 0 {(0.15f+4f)*wire_scale}      $ 20 um
* -- static controls through 1 kOhm: code 3, preset off, enabled
Ven ens 0 {vdd}
Ren ens EN 1k
Vi0 i0s 0 {vdd}
Ri0 i0s ICP0 1k
Vi1 i1s 0 {vdd}
Ri1 i1s ICP1 1k
Vi2 i2s 0 0
Ri2 i2s ICP2 1k
Vpr prs 0 0
Rpr prs PRESET 1k
Vps0 ps0s 0 0
Rps0 ps0s PSEL0 1k
Vps1 ps1s 0 0
Rps1 ps1s PSEL1 1k
Vrst rsts 0 {vdd*rst}
Rrst rsts RST 1k
* -- the detector and its next stages
Xpfd REF FB RST UP UPB DN DNB VDDP 0 pfd
Xb EN NBIAS PBIAS ICPREF VDD 0 bias
Xcp UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD 0 cp
Xlf VCTRL NC1 0 lf
Cw_up UP 0 {(0.15f+1f)*wire_scale}      $ 5 um each, detector to pump
Cw_upb UPB 0 {(0.15f+1f)*wire_scale}
Cw_dn DN 0 {(0.15f+1f)*wire_scale}
Cw_dnb DNB 0 {(0.15f+1f)*wire_scale}
Cw_vctrl VCTRL 0 {(0.15f+8f)*wire_scale} $ 40 um, as at the PLL level
Cw_icpref ICPREF 0 {(0.15f+2f)*wire_scale}
Cw_nc1 NC1 0 {(0.15f+2f)*wire_scale}     $ 10 um, pump to C1
Cw_rst RST 0 {(0.15f+4f)*wire_scale}     $ 20 um from the logic
.ic v(VCTRL)=0.35 v(NC1)=0.35
* -- parameter probes for the control section
Vpv pv 0 {vdd}
Vpk pk 0 {skew}
Vprst prst 0 {rst}
.options method=trap
.tran 0.5p 13.5n 0 0.5p
.control
run
let vd = v(pv)[0]
let sk = v(pk)[0]
let vh = vd/2
let rh = v(prst)[0]
if rh > 0.5
* RST held high: neither output may move from 0 in any cycle (from the first input edge on)
  let um = 9
  let dm = 9
  meas tran um max v(up) from=1.4e-9 to=13.5e-9
  meas tran dm max v(dn) from=1.4e-9 to=13.5e-9
  let up_max_mv = um*1000
  let dn_max_mv = dm*1000
  echo "up_max_mv = $&up_max_mv"
  echo "dn_max_mv = $&dn_max_mv"
  if um < 0.1*vd and dm < 0.1*vd
    echo "func_ok = 1"
  else
    echo "func_pfd: an output pulsed while RST was high"
    echo "func_ok = 0"
  end
else
let tw = 8.3e-9
let tend = 13.5e-9
let ur = -1
let uf = -1
let dr = -1
let df = -1
meas tran ur when v(up)=$&vh rise=1 from=$&tw
meas tran uf when v(up)=$&vh fall=1 from=$&tw
meas tran dr when v(dn)=$&vh rise=1 from=$&tw
meas tran df when v(dn)=$&vh fall=1 from=$&tw
* after its pulse, neither output may rise past VDD/2 again before its input's next edge
let ug = 9
let dg = 9
let tu = uf + 20e-12
let td = df + 20e-12
let tgu = 13.4e-9
let tgd = 13.4e-9
if sk < 0
  let tgd = 13.4e-9 + sk
end
meas tran ug max v(up) from=$&tu to=$&tgu
meas tran dg max v(dn) from=$&td to=$&tgd
let ipfd = 0
let tp1 = 9.3e-9
let tp2 = 13.3e-9
meas tran ipfd avg i(vddp) from=$&tp1 to=$&tp2
let bad = 0
if ur < 0 or uf < 0 or dr < 0 or df < 0
  echo "func_pfd: a pulse edge was not found"
  let bad = 1
end
if ug > vh or dg > vh
  echo "func_pfd: an output rose again after its pulse"
  let bad = 1
end
if uf < ur or df < dr
  echo "func_pfd: a pulse falls before it rises in the window"
  let bad = 1
end
let upw = uf - ur
let dnw = df - dr
let diff = upw - dnw
let rstw = dnw
if upw < dnw
  let rstw = upw
end
if sk > 0
  if diff <= 0
    echo "func_pfd: REF leads but UP is not the longer pulse"
    let bad = 1
  end
else
  if diff >= 0
    echo "func_pfd: FB leads but DN is not the longer pulse"
    let bad = 1
  end
end
if abs(diff - sk) > 0.25*abs(sk) + 5e-12
  echo "func_pfd: pulse difference is off the skew"
  let bad = 1
end
if rstw < 25e-12 or rstw > 40e-12
  echo "func_pfd: reset width outside 25..40 ps"
  let bad = 1
end
let up_w_ps = upw*1e12
let dn_w_ps = dnw*1e12
let diff_ps = diff*1e12
let reset_w_ps = rstw*1e12
let pfd_power_uw = -ipfd*vd*1e6
echo "up_w_ps = $&up_w_ps"
echo "dn_w_ps = $&dn_w_ps"
echo "diff_ps = $&diff_ps"
echo "reset_w_ps = $&reset_w_ps"
echo "pfd_power_uw = $&pfd_power_uw"
if bad = 0
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
end
.endc
.end
