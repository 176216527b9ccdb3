* dac7: 7-bit segmented load-bias DAC of the Pennant-clock VCO (doc/notes/dac7.md).
.include ip/junction.sp
.subckt dac7 D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS
* ---- reference: VREF = 0.537 VDD, flat in temperature
Rr1  VDD  vr    {46.3k*rscale}                  $ 7 uA; 25 kOhm seen from vr
Rr2  vr   VSS   {53.7k*rscale}
Cref vr   VSS   {2p*cscale}                     $ 3 MHz pole on the supply's and the divider's noise
* ---- OTA: holds y at VREF (tail 10 uA)
Nt   tl   NBIAS VSS VSS nmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ tail, copy of NBIAS: 10 uA
Nin1 o1   vr    tl  VSS nmos_slvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}         $ slvt pair: low VGS leaves the tail room at the lowest VREF (ff)
Nin2 o2   y     tl  VSS nmos_slvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}         $ 4 fins: offset sigma 10 mV (a gain error only)
Npl1 o1   o1    VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ mirror load
Npl2 o2   o1    VDD VDD pmos_lvt l=40n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ output o2 drives the sink
Cc   o2   VSS   {0.3p*cscale}                   $ dominant pole of the loop
* ---- output: sink, load-bias diode, half-size copy into y
Ns   VLB  o2    VSS VSS nmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}          $ sinks I_DAC; 70 mV over VDSAT at code 127 (ss, -40 C)
Nlb  VLB  VLB   VDD VDD pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}          $ the load-bias diode (interface)
Npb  y    VLB   VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}          $ I(y) = I_DAC/2 into the network
Clb  VLB  VDD   {1p*cscale}                     $ quiet VLB (the VCO loads add about 20 fF)
* ---- network at y (= VREF), I(y) = I_DAC/2: linear, I_DAC(127) = 1.5 I_DAC(0)
* Every switch is rvt: at 125 C a 1-fin lvt leaks 3 nA, 5 % of the LSB.
R0   y    s0    {23.78k*rscale}
Ns0  s0   VDD   VSS VSS nmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}     $ always on: tracks the switches' resistance
* binary bits: L = 0.063 uA of I(y) at D0
Rb0  y    b0    {6230k*rscale}
Nb0  b0   D0    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rb1  y    b1    {3115k*rscale}
Nb1  b1   D1    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rb2  y    b2    {1557k*rscale}
Nb2  b2   D2    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rb3  y    b3    {776k*rscale}                  $ carry into odd eighths trimmed at tt
Nb3  b3   D3    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* thermometer units, 16 L each with its switch (trimmed at tt); single-device paths 2 fins
Ru1  y    a1    {389k*rscale}
Nu1a a1   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t1 = D6 | D5 | D4
Nu1b a1   D5    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nu1c a1   D4    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ru2  y    a2    {389k*rscale}
Nu2a a2   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t2 = D6 | D5
Nu2b a2   D5    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ru3  y    a3    {389k*rscale}
Nu3a a3   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t3 = D6 | D5 & D4
Nu3b a3   D5    m3  VSS nmos_rvt l=20n nfin=4 asej={4*aj/2} adej={4*aj} psej={4*pj/2} pdej={4*pj}      $ series pair: 4 fins each
Nu3c m3   D4    VSS VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj/2} psej={4*pj} pdej={4*pj/2}
Ru4  y    a4    {389k*rscale}
Nu4a a4   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t4 = D6
Ru5  y    a5    {389k*rscale}
Nu5a a5   D5    m5  VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}          $ t5 = D6 & (D5 | D4)
Nu5b a5   D4    m5  VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nu5c m5   D6    VSS VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Ru6  y    a6    {389k*rscale}
Nu6a a6   D5    m6  VSS nmos_rvt l=20n nfin=4 asej={4*aj/2} adej={4*aj} psej={4*pj/2} pdej={4*pj}      $ t6 = D6 & D5
Nu6b m6   D6    VSS VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj/2} psej={4*pj} pdej={4*pj/2}
Ru7  y    a7    {389k*rscale}
Nu7a a7   D4    m7a VSS nmos_rvt l=20n nfin=6 asej={6*aj/2} adej={6*aj} psej={6*pj/2} pdej={6*pj}      $ t7 = D6 & D5 & D4: 6 fins each
Nu7b m7a  D5    m7b VSS nmos_rvt l=20n nfin=6 asej={6*aj/2} adej={6*aj/2} psej={6*pj/2} pdej={6*pj/2}
Nu7c m7b  D6    VSS VSS nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj/2} psej={6*pj} pdej={6*pj/2}
* ---- bleeds: series-stack midpoints
* Each midpoint is otherwise held only by two off devices when its unit is off, and .op at
* reltol 1e-5 does not converge there at -40 C. 0.4 nA at y is under 1 % of an LSB.
Rl3  m3   VSS   {1e9*rscale}
Rl5  m5   VSS   {1e9*rscale}
Rl6  m6   VSS   {1e9*rscale}
Rl7a m7a  VSS   {1e9*rscale}
Rl7b m7b  VSS   {1e9*rscale}
* ---- wire loads: 0.15 fF + 0.2 fF/um of estimated route
Cw_vr  vr  VSS {(0.15f+0.8f)*wire_scale}        $ 4 um
Cw_tl  tl  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_o1  o1  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_o2  o2  VSS {(0.15f+0.6f)*wire_scale}        $ 3 um
Cw_y   y   VSS {(0.15f+3.0f)*wire_scale}        $ 15 um: runs past all 13 branches
Cw_s0  s0  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b0  b0  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b1  b1  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b2  b2  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b3  b3  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_a1  a1  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um
Cw_a2  a2  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_a3  a3  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um
Cw_m3  m3  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_a4  a4  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_a5  a5  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um
Cw_m5  m5  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_a6  a6  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_m6  m6  VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_a7  a7  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_m7a m7a VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
Cw_m7b m7b VSS {(0.15f+0.1f)*wire_scale}        $ 0.5 um
.ends dac7
