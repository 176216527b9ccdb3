* func_preset: loop-filter preset from 0 V with the detector in reset and its inputs running
.param psel0=0 psel1=0 ferr=0.04 tstop=500n
.param tref=4n tedge=20p t0=1.5n
Vdd VDD 0 {vdd}
* -- REF 250 MHz, FB slow by ferr
Vref refs 0 PULSE(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refs REF 500
Vfb fbs 0 PULSE(0 {vdd} {t0+0.3n} {tedge} {tedge} {tref/(1-ferr)/2-tedge} {tref/(1-ferr)})
Rfb fbs FB 500
Cw_ref REF 0 {(0.15f+4f)*wire_scale}    $ 20 um, as at the PLL level
Cw_fb FB 0 {(0.15f+4f)*wire_scale}      $ 20 um
* -- static controls through 1 kOhm: code 3, PRESET and the detector's reset high
Ven ens 0 {vdd}
Ren ens EN 1k
Vi0 i0s 0 {vdd}
Ri0 i0s ICP0 1k
Vi1 i1s 0 {vdd}
Ri1 i1s ICP1 1k
Vi2 i2s 0 0
Ri2 i2s ICP2 1k
Vpr prs 0 {vdd}
Rpr prs PRESET 1k
Vps0 ps0s 0 {vdd*psel0}
Rps0 ps0s PSEL0 1k
Vps1 ps1s 0 {vdd*psel1}
Rps1 ps1s PSEL1 1k
Vrst rsts 0 {vdd}
Rrst rsts RST 1k
Cw_pr PRESET 0 {(0.15f+4f)*wire_scale}  $ 20 um from the logic
Cw_rst RST 0 {(0.15f+4f)*wire_scale}
* -- detector, pump with its bias, filter
Xb EN NBIAS PBIAS ICPREF VDD 0 bias
Xpfd REF FB RST UP UPB DN DNB VDD 0 pfd
Xcp UP UPB DN DNB VCTRL NC1 ICPREF ICP0 ICP1 ICP2 PRESET PSEL0 PSEL1 VDD 0 cp
Xlf VCTRL NC1 0 lf
Cw_up UP 0 {(0.15f+1f)*wire_scale}      $ 5 um each, detector to pump
Cw_upb UPB 0 {(0.15f+1f)*wire_scale}
Cw_dn DN 0 {(0.15f+1f)*wire_scale}
Cw_dnb DNB 0 {(0.15f+1f)*wire_scale}
Cw_vctrl VCTRL 0 {(0.15f+8f)*wire_scale} $ 40 um, as at the PLL level
Cw_nc1 NC1 0 {(0.15f+2f)*wire_scale}     $ 10 um, pump to C1
Cw_icpref ICPREF 0 {(0.15f+2f)*wire_scale}
Cw_nbias NBIAS 0 {(0.15f+4f)*wire_scale}
Cw_pbias PBIAS 0 {(0.15f+1f)*wire_scale}
* -- VCTRL's other loads: the window comparators, clocked by REF, into logic inputs
Xwc VCTRL REF VC_HI VC_LO VDD 0 wcomp
Xhi VC_HI VDD 0 logic_input
Xlo VC_LO VDD 0 logic_input
* and the VCTRL devices of the VCO's six cells
Xv1 VCTRL VDD 0 vco_vctrl_load
Xv2 VCTRL VDD 0 vco_vctrl_load
Xv3 VCTRL VDD 0 vco_vctrl_load
Xv4 VCTRL VDD 0 vco_vctrl_load
Xv5 VCTRL VDD 0 vco_vctrl_load
Xv6 VCTRL VDD 0 vco_vctrl_load
.subckt logic_input A VDD VSS
Np y A VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nn y A VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cw_a A VSS {(0.15f+1f)*wire_scale}
Cw_y y VSS {(0.15f+0.2f)*wire_scale}
.ends logic_input
* The VCTRL devices of ip/vco_cell.sp (3x) with their drains at the cell's operating nodes: the
* tail T (low impedance, about 0.14 V) and the load bias G (its diode and NG0, mirrored from
* nbf). The gates are what VCTRL sees; the oscillating rings would cost a hundred times the CPU.
.subckt vco_vctrl_load VCTRL VDD VSS
NTV T VCTRL VSS VSS nmos_slvt l=40n nfin=24 asej={24*aj} adej={24*aj} psej={24*pj} pdej={24*pj}
NPV T VCTRL VDD VDD pmos_lvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
NGV G VCTRL gv VSS nmos_slvt l=40n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
RGV gv VSS {0.533k*rscale}
NGP G VCTRL gp VDD pmos_lvt l=40n nfin=9 asej={9*aj} adej={9*aj} psej={9*pj} pdej={9*pj}
RGP VDD gp {0.533k*rscale}
NGD G G VDD VDD pmos_lvt l=40n nfin=132 asej={132*aj} adej={132*aj} psej={132*pj} pdej={132*pj}
NG0 G nbf VSS VSS nmos_lvt l=40n nfin=87 asej={87*aj} adej={87*aj} psej={87*pj} pdej={87*pj}
* T and nbf held at the cell's tt levels
Vt ts VSS 0.14
Rt ts T 100
Vnb nbs VSS 0.385
Rnb nbs nbf 100
Cw_T T VSS {(0.15f+0.4f)*wire_scale}
Cw_G G VSS {(0.15f+0.4f)*wire_scale}
Cw_gv gv VSS {(0.15f+0.1f)*wire_scale}
Cw_gp gp VSS {(0.15f+0.1f)*wire_scale}
Cw_nbf nbf VSS {(0.15f+0.4f)*wire_scale}
.ends vco_vctrl_load
* C1's node and VCTRL start at 0 V; the comparators' latches in the state that VCTRL at 0 V gives
* (from their metastable point the first decision stopped ngspice at ff)
.ic v(VCTRL)=0 v(NC1)=0 v(VC_LO)={vdd} v(xwc.lb)=0 v(VC_HI)=0 v(xwc.hb)={vdd}
* -- parameter probes
Vpv pv 0 {vdd}
Vpp0 pp0 0 {psel0}
Vpp1 pp1 0 {psel1}
Vpts pts 0 {tstop}
.options method=trap
.tran 1p {tstop} 0 5p
.control
run
let vd = v(pv)[0]
let te = v(pts)[0]
let n = length(v(vctrl))
* the selected tap, settled at the end of the window
let tapf = v(xcp.vpre)[n-1]
if v(pp1)[0] > 0.5
  let tapf = v(xcp.vh)[n-1]
else
  if v(pp0)[0] > 0.5
    let tapf = v(xcp.vl)[n-1]
  end
end
let ev = abs(v(vctrl) - tapf)
let ec = abs(v(nc1) - tapf)
let tv = -1
let tc = -1
meas tran tv when ev=0.002 fall=last
meas tran tc when ec=0.002 fall=last
let bad = 0
if tv < 0 or tc < 0
  echo "func_preset: VCTRL or C1's node never came within 2 mV of the tap"
  let bad = 1
  let ts = te
else
  let ts = tv
  if tc > tv
    let ts = tc
  end
end
let em = 9
let um = 9
let dm = 9
meas tran em max ev from=$&ts to=$&te
meas tran um max v(up) from=1e-9 to=$&te
* VCTRL's own disturbance once settled: peak to peak over the last 100 ns
let tl = te - 100e-9
let vmax = 9
let vmin = -9
meas tran vmax max v(vctrl) from=$&tl to=$&te
meas tran vmin min v(vctrl) from=$&tl to=$&te
meas tran dm max v(dn) from=1e-9 to=$&te
if ts > te - 100e-9
  echo "func_preset: less than 100 ns of the window left after settling"
  let bad = 1
end
if em > 0.002
  echo "func_preset: VCTRL left the tap by more than 2 mV after settling"
  let bad = 1
end
if um > 0.1*vd or dm > 0.1*vd
  echo "func_preset: the detector pulsed while its reset was high"
  let bad = 1
end
let preset_tap_v = tapf
let preset_settle_ns = ts*1e9
let preset_err_mv = em*1000
let preset_ripple_mv = (vmax - vmin)*1000
echo "preset_tap_v = $&preset_tap_v"
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_err_mv = $&preset_err_mv"
echo "preset_ripple_mv = $&preset_ripple_mv"
if bad = 0
  echo "func_ok = 1"
else
  echo "func_ok = 0"
end
.endc
.end
