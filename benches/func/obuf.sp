* func_obuf: obuf + dcc closed duty loop driving the 50 fF sampling pin
.param fin=4e9 dutyin=0.5 tsim=400n ncyc=20 trim0=0.3 o1_0={0.72*vdd}
.param tck={1/fin} tedge=20p
Vdd VDD 0 {vdd}
Vss VSS 0 0
* CK source: 50 % crossings dutyin*tck apart; pw is taken between the ramps' ends
Vck ckd 0 PULSE(0 {vdd} 50p {tedge} {tedge} {dutyin*tck-tedge} {tck})
Rck ckd CK 1k
Cw_ck CK 0 {(0.15f+0.4f)*wire_scale}          $ 2 um from vco_out
Xbuf CK TRIM CLK_OUT VDD VSS obuf
Xdcc CLK_OUT TRIM VDD VSS dcc
Cpin CLK_OUT 0 50f                             $ the converter's sampling pin
Cw_out CLK_OUT 0 {(0.15f+4f)*wire_scale}       $ 20 um route to the pin
Cw_trim TRIM 0 {(0.15f+1f)*wire_scale}         $ 5 um between dcc and obuf
* parameter probes for the control section
Vpf pf 0 {fin}
Vpd pd 0 {dutyin}
Vpv pv 0 {vdd}
Vpt pt 0 {tsim}
Vpn pn 0 {ncyc}
.ic v(TRIM)={trim0} v(xdcc.o1)={o1_0} v(xdcc.sp)={0.5*vdd}
.options method=trap
.tran 1p {tsim} 0 1p
.control
run
let f = v(pf)[0]
let din = v(pd)[0]
let vd = v(pv)[0]
let tstop = v(pt)[0]
let nc = v(pn)[0]
let per = 1/f
let vh = vd/2
let bad = 0
* ---- mean duty of CLK_OUT and of CK over the last nc cycles, rising to falling at VDD/2
let t0 = tstop - (nc + 1.5)*per
let tp = t0
let hs = 0
let k = 0
let tfirst = -1
while k < nc
  let trx = -1
  let tfx = -1
  meas tran trx when v(clk_out)=$&vh rise=1 from=$&tp
  meas tran tfx when v(clk_out)=$&vh fall=1 from=$&trx
  if trx < 0
    let bad = 1
  end
  if tfx < trx
    let bad = 1
  end
  if k = 0
    let tfirst = trx
  end
  let hs = hs + (tfx - trx)
  let tp = tfx
  let k = k + 1
end
let trl = -1
meas tran trl when v(clk_out)=$&vh rise=1 from=$&tp
if trl < 0
  let bad = 1
end
let duty_pct = 100*hs/(trl - tfirst)
let nper = (trl - tfirst)/per
* same code on CK (the known answer)
let tp = t0
let hs = 0
let k = 0
while k < nc
  let trx = -1
  let tfx = -1
  meas tran trx when v(ck)=$&vh rise=1 from=$&tp
  meas tran tfx when v(ck)=$&vh fall=1 from=$&trx
  if trx < 0
    let bad = 1
  end
  if tfx < trx
    let bad = 1
  end
  if k = 0
    let tfirst = trx
  end
  let hs = hs + (tfx - trx)
  let tp = tfx
  let k = k + 1
end
let trl = -1
meas tran trl when v(ck)=$&vh rise=1 from=$&tp
if trl < 0
  let bad = 1
end
let duty_ck_pct = 100*hs/(trl - tfirst)
* ---- settle: one-cycle duty in 5 ns windows
let tw = 10n
let tset = 0
while tw < t0
  let trx = -1
  let tfx = -1
  let try = -1
  meas tran trx when v(clk_out)=$&vh rise=1 from=$&tw
  meas tran tfx when v(clk_out)=$&vh fall=1 from=$&trx
  meas tran try when v(clk_out)=$&vh rise=1 from=$&tfx
  if try < 0
    let tset = tw
  else
    if abs(100*(tfx - trx)/(try - trx) - duty_pct) > 0.5
      let tset = tw
    end
  end
  let tw = tw + 5n
end
let settle_ns = tset*1e9 + 5
* ---- power and TRIM over the last cycles
let tend = tstop - 0.5*per
meas tran iavg avg i(Vdd) from=$&t0 to=$&tend
meas tran trim_v avg v(trim) from=$&t0 to=$&tend
let power_uw = -iavg*vd*1e6
* ---- report
* no duty or settling figure from edges that were not found
if bad = 0
  echo "duty_pct = $&duty_pct"
  echo "duty_ck_pct = $&duty_ck_pct"
  echo "settle_ns = $&settle_ns"
else
  echo "error: an edge of CLK_OUT or CK was not found in the last cycles"
end
echo "power_uw = $&power_uw"
echo "trim_v = $&trim_v"
let meas_ok = 1
if abs(duty_ck_pct - 100*din) > 0.2
  let meas_ok = 0
end
if abs(nper - nc) > 0.01
  let meas_ok = 0
end
if bad > 0
  let meas_ok = 0
end
echo "meas_ok = $&meas_ok"
let ok = 0
if meas_ok > 0
  if duty_pct >= 47.5
    if duty_pct <= 52.5
      let ok = 1
    end
  end
end
echo "func_ok = $&ok"
.endc
.end
