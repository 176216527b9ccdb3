* func_nocg: the non-overlapping clock generator from a six-phase ring-level source.
.param fclk=3e9
* ring tap of the 3x vco_cell: 667 Ohm behind 3 fF
.param vcm=0.5 vamp=0.15 rsrc=667
.param tm=4n
.csparam fclk={fclk}
.csparam tm={tm}

* supplies, one per block for its power; they ramp up in 100 ps from 0 and the transient starts
* from all nodes at 0 (uic): a power-up. The operating point of the nocg's self-biased squarers
* does not converge reliably from a cold guess (doc/notes/npf.md).
Vdd_cg vdd_cg 0 PWL(0 0 100p {vdd})
Vdd_f vdd_f 0 PWL(0 0 100p {vdd})
Vdd_b vdd_b 0 PWL(0 0 100p {vdd})
Vref vref 0 {vdd}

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

Xcg ph0 ph1 ph2 ph3 ph4 ph5 sc0 sc1 sc2 sb0 sb1 sb2 vdd_cg 0 nocg
* route from nocg to filter, 3 um each
Cws0 sc0 0 0.75f
Cws1 sc1 0 0.75f
Cws2 sc2 0 0.75f
Cwb0 sb0 0 0.75f
Cwb1 sb1 0 0.75f
Cwb2 sb2 0 0.75f
Xf ph0 ph3 outp outn sc0 sc1 sc2 sb0 sb1 sb2 vdd_f 0 npf
Cwo1 outp 0 0.35f
Cwo2 outn 0 0.35f
Xb outp outn injp injn vdd_b 0 injbuf
Cinjp injp 0 3.1f
Cinjn injn 0 3.1f

.tran 0.25p {tm+2/fclk} uic
.options method=trap

.control
set noaskquit
run
let vd = v(vref)[0]
let half = vd/2
let lo = 0.2*vd
let hi = 0.8*vd
let tper = 1/fclk
let tlate = tm + tper
* pulse edges in one period after tm
let sr0 = -1
let sr1 = -1
let sr2 = -1
meas tran sr0 when v(sc0)=$&half rise=1 td=$&tm
meas tran sr1 when v(sc1)=$&half rise=1 td=$&sr0
meas tran sr2 when v(sc2)=$&half rise=1 td=$&sr1
let ok_m = 1
if sr2 < 0
  let ok_m = 0
end
if ok_m = 0
  echo "edge measure failed"
  echo "func_ok = 0"
  quit 1
end
let sf0 = -1
let sf1 = -1
let sf2 = -1
let br0 = -1
let br1 = -1
let br2 = -1
meas tran sf0 when v(sc0)=$&half fall=1 td=$&sr0
meas tran sf1 when v(sc1)=$&half fall=1 td=$&sr1
meas tran sf2 when v(sc2)=$&half fall=1 td=$&sr2
meas tran br0 when v(sb0)=$&half rise=1 td=$&sr0
meas tran br1 when v(sb1)=$&half rise=1 td=$&sr1
meas tran br2 when v(sb2)=$&half rise=1 td=$&sr2
* next gate's turn-on, searched from a sixth of a period before this gate's turn-off
let w0 = sf0 - tper/6
let w1 = sf1 - tper/6
let w2 = sf2 - tper/6
let nr1 = -1
let nr2 = -1
let nr0 = -1
let nf1 = -1
let nf2 = -1
let nf0 = -1
meas tran nr1 when v(sc1)=$&half rise=1 td=$&w0
meas tran nr2 when v(sc2)=$&half rise=1 td=$&w1
meas tran nr0 when v(sc0)=$&half rise=1 td=$&w2
meas tran nf1 when v(sb1)=$&half fall=1 td=$&w0
meas tran nf2 when v(sb2)=$&half fall=1 td=$&w1
meas tran nf0 when v(sb0)=$&half fall=1 td=$&w2
* the same at 20 % of the drive
let lf0 = -1
let lf1 = -1
let lf2 = -1
let lb0 = -1
let lb1 = -1
let lb2 = -1
let lr1 = -1
let lr2 = -1
let lr0 = -1
let ln1 = -1
let ln2 = -1
let ln0 = -1
meas tran lf0 when v(sc0)=$&lo fall=1 td=$&sr0
meas tran lf1 when v(sc1)=$&lo fall=1 td=$&sr1
meas tran lf2 when v(sc2)=$&lo fall=1 td=$&sr2
meas tran lb0 when v(sb0)=$&hi rise=1 td=$&sr0
meas tran lb1 when v(sb1)=$&hi rise=1 td=$&sr1
meas tran lb2 when v(sb2)=$&hi rise=1 td=$&sr2
meas tran lr1 when v(sc1)=$&lo rise=1 td=$&w0
meas tran lr2 when v(sc2)=$&lo rise=1 td=$&w1
meas tran lr0 when v(sc0)=$&lo rise=1 td=$&w2
meas tran ln1 when v(sb1)=$&hi fall=1 td=$&w0
meas tran ln2 when v(sb2)=$&hi fall=1 td=$&w1
meas tran ln0 when v(sb0)=$&hi fall=1 td=$&w2
let sr0b = -1
meas tran sr0b when v(sc0)=$&half rise=1 td=$&sf0
let icg = 1e30
meas tran icg avg i(vdd_cg) from=$&tm to=$&tlate
let ok_m = 1
if sf0 < 0
  let ok_m = 0
end
if sf1 < 0
  let ok_m = 0
end
if sf2 < 0
  let ok_m = 0
end
if br0 < 0
  let ok_m = 0
end
if br1 < 0
  let ok_m = 0
end
if br2 < 0
  let ok_m = 0
end
if nr0 < 0
  let ok_m = 0
end
if nr1 < 0
  let ok_m = 0
end
if nr2 < 0
  let ok_m = 0
end
if nf0 < 0
  let ok_m = 0
end
if nf1 < 0
  let ok_m = 0
end
if nf2 < 0
  let ok_m = 0
end
if lf0 < 0
  let ok_m = 0
end
if lf1 < 0
  let ok_m = 0
end
if lf2 < 0
  let ok_m = 0
end
if lb0 < 0
  let ok_m = 0
end
if lb1 < 0
  let ok_m = 0
end
if lb2 < 0
  let ok_m = 0
end
if lr0 < 0
  let ok_m = 0
end
if lr1 < 0
  let ok_m = 0
end
if lr2 < 0
  let ok_m = 0
end
if ln0 < 0
  let ok_m = 0
end
if ln1 < 0
  let ok_m = 0
end
if ln2 < 0
  let ok_m = 0
end
if sr0b < 0
  let ok_m = 0
end
if icg > 1e29
  let ok_m = 0
end
if ok_m = 0
  echo "edge measure failed"
  echo "func_ok = 0"
  quit 1
end
let duty_s0 = (sf0 - sr0)*fclk
let duty_s1 = (sf1 - sr1)*fclk
let duty_s2 = (sf2 - sr2)*fclk
* turn-off of gate k: the later of its two drives; turn-on of gate k+1: the earlier
let off0 = sf0
if br0 > sf0
  let off0 = br0
end
let off1 = sf1
if br1 > sf1
  let off1 = br1
end
let off2 = sf2
if br2 > sf2
  let off2 = br2
end
let on1 = nr1
if nf1 < nr1
  let on1 = nf1
end
let on2 = nr2
if nf2 < nr2
  let on2 = nf2
end
let on0 = nr0
if nf0 < nr0
  let on0 = nf0
end
let gap_0 = 1e12*(on1 - off0)
let gap_1 = 1e12*(on2 - off1)
let gap_2 = 1e12*(on0 - off2)
let loff0 = lf0
if lb0 > lf0
  let loff0 = lb0
end
let loff1 = lf1
if lb1 > lf1
  let loff1 = lb1
end
let loff2 = lf2
if lb2 > lf2
  let loff2 = lb2
end
let lon1 = lr1
if ln1 < lr1
  let lon1 = ln1
end
let lon2 = lr2
if ln2 < lr2
  let lon2 = ln2
end
let lon0 = lr0
if ln0 < lr0
  let lon0 = ln0
end
let nov_0 = 1e12*(lon1 - loff0)
let nov_1 = 1e12*(lon2 - loff1)
let nov_2 = 1e12*(lon0 - loff2)
let sb_lag_ps = 1e12*(br0 - sf0)
let fs_ghz = 1e-9/(sr0b - sr0)
let fclk_ghz = fclk/1e9
let p_nocg_uw = -1e6*icg*vd
echo "fclk_ghz = $&fclk_ghz"
echo "fs_ghz = $&fs_ghz"
echo "duty_s0 = $&duty_s0"
echo "duty_s1 = $&duty_s1"
echo "duty_s2 = $&duty_s2"
echo "gap_0 = $&gap_0"
echo "gap_1 = $&gap_1"
echo "gap_2 = $&gap_2"
echo "nov_0 = $&nov_0"
echo "nov_1 = $&nov_1"
echo "nov_2 = $&nov_2"
echo "sb_lag_ps = $&sb_lag_ps"
echo "p_nocg_uw = $&p_nocg_uw"
let ok = 1
if duty_s0 < 0.25
  let ok = 0
end
if duty_s0 > 0.345
  let ok = 0
end
if duty_s1 < 0.25
  let ok = 0
end
if duty_s1 > 0.345
  let ok = 0
end
if duty_s2 < 0.25
  let ok = 0
end
if duty_s2 > 0.345
  let ok = 0
end
if gap_0 < 5
  let ok = 0
end
if gap_0 > 10
  let ok = 0
end
if gap_1 < 5
  let ok = 0
end
if gap_1 > 10
  let ok = 0
end
if gap_2 < 5
  let ok = 0
end
if gap_2 > 10
  let ok = 0
end
if nov_0 <= 0
  let ok = 0
end
if nov_1 <= 0
  let ok = 0
end
if nov_2 <= 0
  let ok = 0
end
if abs(fs_ghz/fclk_ghz - 1) > 0.01
  let ok = 0
end
echo "func_ok = $&ok"
.endc
.end
