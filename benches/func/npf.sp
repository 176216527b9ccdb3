* func_npf: design review R6. The N-path filter clocked by the nocg, fed a tone at ring levels.
* tone offset from the clock, as a fraction of it (dtone = 0.1: ftone = 1.1 fclk)
.param fclk=3e9 dtone=0 ftone={fclk*(1+dtone)}
* ring tap of the 3x vco_cell: 667 Ohm behind 3 fF
.param vcm=0.5 vamp=0.15 rsrc=667
* settle: the filter's envelope time constant is 3 R C = 2.9 ns; 15 ns is 5 of them (the run
* starts from all nodes at 0, so the capacitors' common mode settles too).
.param tsettle=15n tw={20/fclk}
.csparam fclk={fclk}
.csparam ftone={ftone}
.csparam tsettle={tsettle}
.csparam tw={tw}

* supplies, one per block for its power; they ramp up in 100 ps from 0 and the transient starts
* from all nodes at 0 (uic): a power-up. The operating point of the nocg's self-biased squarers
* does not converge reliably from a cold guess (doc/notes/npf.md).
Vdd_cg vdd_cg 0 PWL(0 0 100p {vdd})
Vdd_f vdd_f 0 PWL(0 0 100p {vdd})
Vdd_b vdd_b 0 PWL(0 0 100p {vdd})
Vref vref 0 {vdd}

* six-phase clock source, PHk at k*60 degrees
V0 s0 0 SIN({vcm} {vamp} {fclk} 0 0 0)
V1 s1 0 SIN({vcm} {vamp} {fclk} 0 0 -60)
V2 s2 0 SIN({vcm} {vamp} {fclk} 0 0 -120)
V3 s3 0 SIN({vcm} {vamp} {fclk} 0 0 -180)
V4 s4 0 SIN({vcm} {vamp} {fclk} 0 0 -240)
V5 s5 0 SIN({vcm} {vamp} {fclk} 0 0 -300)
R0 s0 ph0 {rsrc}
R1 s1 ph1 {rsrc}
R2 s2 ph2 {rsrc}
R3 s3 ph3 {rsrc}
R4 s4 ph4 {rsrc}
R5 s5 ph5 {rsrc}
C0 ph0 0 3f
C1 ph1 0 3f
C2 ph2 0 3f
C3 ph3 0 3f
C4 ph4 0 3f
C5 ph5 0 3f

* tone source, differential
Vtp tp 0 SIN({vcm} {vamp} {ftone} 0 0 0)
Vtn tn 0 SIN({vcm} {vamp} {ftone} 0 0 180)
Rtp tp inp {rsrc}
Rtn tn inn {rsrc}
Ctp inp 0 3f
Ctn inn 0 3f

Xcg ph0 ph1 ph2 ph3 ph4 ph5 sc0 sc1 sc2 sb0 sb1 sb2 vdd_cg 0 nocg
* route from nocg to filter, 3 um each
Cws0 sc0 0 0.75f
Cws1 sc1 0 0.75f
Cws2 sc2 0 0.75f
Cwb0 sb0 0 0.75f
Cwb1 sb1 0 0.75f
Cwb2 sb2 0 0.75f
Xf inp inn outp outn sc0 sc1 sc2 sb0 sb1 sb2 vdd_f 0 npf
Cwo1 outp 0 0.35f
Cwo2 outn 0 0.35f
Xb outp outn injp injn vdd_b 0 injbuf
* three injection gates (0.9 fF each, 30 fins) and 2 um of route
Cinjp injp 0 3.1f
Cinjn injn 0 3.1f

* single-bin Fourier products (measurement only, outside the blocks)
Bic ic 0 V = v(inp,inn)*cos(2*3.141592653589793*ftone*time)
Bis is 0 V = v(inp,inn)*sin(2*3.141592653589793*ftone*time)
Boc oc 0 V = v(outp,outn)*cos(2*3.141592653589793*ftone*time)
Bos os 0 V = v(outp,outn)*sin(2*3.141592653589793*ftone*time)
Bjc jc 0 V = v(injp,injn)*cos(2*3.141592653589793*ftone*time)
Bjs js 0 V = v(injp,injn)*sin(2*3.141592653589793*ftone*time)

.tran 0.5p {tsettle+tw} uic
.options method=trap

.control
set noaskquit
run
let t1 = tsettle + tw
let ic_ = -1e30
let is_ = -1e30
let oc_ = -1e30
let os_ = -1e30
let jc_ = -1e30
let js_ = -1e30
let icm_ = -1
let jcm_ = -1
let icg = 1e30
let if_ = 1e30
let ib = 1e30
meas tran ic_ integ v(ic) from=$&tsettle to=$&t1
meas tran is_ integ v(is) from=$&tsettle to=$&t1
meas tran oc_ integ v(oc) from=$&tsettle to=$&t1
meas tran os_ integ v(os) from=$&tsettle to=$&t1
meas tran jc_ integ v(jc) from=$&tsettle to=$&t1
meas tran js_ integ v(js) from=$&tsettle to=$&t1
meas tran icm_ avg v(outp) from=$&tsettle to=$&t1
meas tran jcm_ avg v(injp) from=$&tsettle to=$&t1
meas tran icg avg i(vdd_cg) from=$&tsettle to=$&t1
meas tran if_ avg i(vdd_f) from=$&tsettle to=$&t1
meas tran ib avg i(vdd_b) from=$&tsettle to=$&t1
let okm = 1
if ic_ < -1e29
  let okm = 0
end
if os_ < -1e29
  let okm = 0
end
if js_ < -1e29
  let okm = 0
end
if ib > 1e29
  let okm = 0
end
if jcm_ < 0
  let okm = 0
end
if okm = 0
  echo "measure failed"
  echo "func_ok = 0"
  quit 1
end
let ain = sqrt(ic_^2 + is_^2)
let aout = sqrt(oc_^2 + os_^2)
let ainj = sqrt(jc_^2 + js_^2)
* a flat input, or an output below -80 dB (a dead filter or buffer, not a rejection): no gain
if 2*ain/tw < 1e-3
  echo "error: no tone at the filter's input"
  echo "func_ok = 0"
  quit 1
end
if aout < 1e-4*ain
  echo "error: no tone at the filter's output"
  echo "func_ok = 0"
  quit 1
end
if ainj < 1e-4*ain
  echo "error: no tone at the buffer's output"
  echo "func_ok = 0"
  quit 1
end
let gain_db = 20*log10(aout/ain)
let gain_inj_db = 20*log10(ainj/ain)
let vin_pk_mv = 1000*2*ain/tw
let vinj_pk_mv = 1000*2*ainj/tw
let vd = v(vref)[0]
let p_nocg_uw = -1e6*icg*vd
let p_npf_uw = -1e6*if_*vd
let p_injbuf_uw = -1e6*ib*vd
let fclk_ghz = fclk/1e9
let ftone_ghz = ftone/1e9
echo "fclk_ghz = $&fclk_ghz"
echo "ftone_ghz = $&ftone_ghz"
echo "vin_pk_mv = $&vin_pk_mv"
echo "vinj_pk_mv = $&vinj_pk_mv"
echo "gain_db = $&gain_db"
echo "gain_inj_db = $&gain_inj_db"
echo "npf_cm_v = $&icm_"
echo "inj_cm_v = $&jcm_"
echo "p_nocg_uw = $&p_nocg_uw"
echo "p_npf_uw = $&p_npf_uw"
echo "p_injbuf_uw = $&p_injbuf_uw"
let off = abs(ftone/fclk - 1)
let ok = 0
if off < 0.01
  if gain_db >= -6
    let ok = 1
  end
end
if off >= 0.099
  if gain_db <= -12
    let ok = 1
  end
end
echo "func_ok = $&ok"
.endc
.end
