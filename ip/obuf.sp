* obuf: output buffer of Pennant-clock, CK (vco_out) to CLK_OUT (50 fF sampling pin).
.include ip/junction.sp
.subckt obuf CK TRIM CLK_OUT VDD VSS
* -- trim stage: X = not CK, edges slowed on purpose
Npx   xp CK  VDD VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}          $ switch only: RP sets X's rise
RP    xp X   {11k*rscale}                    $ RP*C near 35 ps (estimate): room for a 10 % early rise at 3 GHz
Nnx   X  CK  ns  VSS nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}          $ input switch of the starved fall: wide, so TRIM and not the switch limits the fastest fall
Nst   ns TRIM VSS VSS nmos_lvt l=20n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}    $ wide: weak inversion over the trim range, delay exponential in TRIM (loop gain spread = delay ratio)
RBL   ns VSS {22k*rscale}                    $ bleeder: bounds the slowest fall, so no TRIM stalls X (no cliff in the trim curve)
Ncx   VSS X  VSS VSS nmos_lvt l=100n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}    $ ramp capacitor, gate on X (N+P about 3 fF); a gate's
Npcx  VDD X  VDD VDD pmos_lvt l=100n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}    $ capacitance falls at ss as RP rises, so RP*C holds its corner
Cw_xp xp VSS {(0.15f+0.1f)*wire_scale}       $ 0.5 um
Cw_x  X  VSS {(0.15f+0.2f)*wire_scale}       $ 1 um route to stage 2
Cw_ns ns VSS {(0.15f+0.1f)*wire_scale}       $ 0.5 um, stack node
* -- stage 2: restores X's slow ramp into a sharp edge
Np2   Y  X   VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}          $ fan-out about 4 into stage 3
Nn2   Y  X   VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Cw_y  Y  VSS {(0.15f+0.2f)*wire_scale}       $ 1 um
* -- stage 3: pre-driver
Np3   Z  Y   VDD VDD pmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}     $ fan-out about 4 into the driver
Nn3   Z  Y   VSS VSS nmos_lvt l=20n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
Cw_z  Z  VSS {(0.15f+0.4f)*wire_scale}       $ 2 um across the driver's fingers
* -- stage 4: driver into the 50 fF pin plus route
Np4   CLK_OUT Z VDD VDD pmos_lvt l=20n nfin=48 asej={48*aj} adej={48*aj} psej={48*pj} pdej={48*pj}  $ sized for 20-80 % edges near 20 ps on 54 fF
Nn4   CLK_OUT Z VSS VSS nmos_lvt l=20n nfin=34 asej={34*aj} adej={34*aj} psej={34*pj} pdej={34*pj}  $ P/N 1.4 from 30 vs 43 uA a fin: equal edges
.ends obuf
