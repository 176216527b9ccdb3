* dac7: 7-bit segmented load-bias DAC of the Pennant-clock VCO (doc/notes/dac7.md).
.include ip/junction.sp
.subckt dac7 D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS
* ---- reference: VREF = 40 uA * Rref
* The copies are 4x the NBIAS diode at its current density, so I_DAC keeps the bias's
* temperature law while their mismatch halves (the DAC's own gain sigma 27.0 -> 17.0 % at
* tt, -40 C).
Nm1  pd   NBIAS VSS VSS nmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}          $ 4x the NBIAS diode: 40 uA
Np1  pd   pd    VDD VDD pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}          $ PMOS diode, 5 uA a fin
Np2  vr   pd    VDD VDD pmos_lvt l=40n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}          $ 40 uA into Rref
Rref vr   VSS   {10k*rscale}                    $ VREF = Np2's copy (about 37.6 uA at tt) x 10k
Cref vr   VSS   {1p*cscale}                     $ keeps VREF quiet: 10 ns with Rref
* ---- OTA: holds y at VREF (tail 10 uA)
* A 16-fin pair with 8-fin loads cut the gain sigma only from 17.0 to 16.6 % and raised I_DAC
* by 3.2 % at 125 C (0.3 % at -40 C), a change of the temperature law the VCO is trimmed to.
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
* ---- network at y (= VREF), I(y) = I_DAC/2: nearly uniform steps in % of I_DAC
* Every switch is rvt: at 125 C a 1-fin lvt leaks 3 nA, a third of the smallest weight (Rg03).
R0   y    s0    {31.65k*rscale}
Ns0  s0   VDD   VSS VSS nmos_rvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}     $ always on: tracks the switches' resistance
* binary bits: L = 0.097 uA of I(y) at D0
Rb0  y    b0    {4027k*rscale}
Nb0  b0   D0    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rb1  y    b1    {2010k*rscale}
Nb1  b1   D1    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rb2  y    b2    {1002k*rscale}
Nb2  b2   D2    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rb3  y    b3    {494.6k*rscale}                 $ 8 L plus a part of the carry into odd segments
Nb3  b3   D3    VSS VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* LSB growth by segment (code >> 3): while D3, D4, D5, D6 is set, bits 0..2 weigh 8.5, 16, 32
* and 72 % more, and D3 grows with D4..D6 alike. Each growth resistor shares its bit's switch:
* stacked pairs of their own put about 100 gmin steps into every DC sweep of the code.
Rg03 y    g03   {57191k*rscale}
Ng03 g03  D3    b0  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg04 y    g04   {31314k*rscale}
Ng04 g04  D4    b0  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg05 y    g05   {15018k*rscale}
Ng05 g05  D5    b0  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg06 y    g06   {6661k*rscale}
Ng06 g06  D6    b0  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg13 y    g13   {28529k*rscale}
Ng13 g13  D3    b1  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg14 y    g14   {15573k*rscale}
Ng14 g14  D4    b1  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg15 y    g15   {7477k*rscale}
Ng15 g15  D5    b1  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg16 y    g16   {3314k*rscale}
Ng16 g16  D6    b1  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg23 y    g23   {14134k*rscale}
Ng23 g23  D3    b2  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg24 y    g24   {7716k*rscale}
Ng24 g24  D4    b2  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg25 y    g25   {3702k*rscale}
Ng25 g25  D5    b2  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg26 y    g26   {1639k*rscale}
Ng26 g26  D6    b2  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg34 y    g34   {3789k*rscale}
Ng34 g34  D4    b3  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg35 y    g35   {1816k*rscale}
Ng35 g35  D5    b3  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Rg36 y    g36   {802.3k*rscale}
Ng36 g36  D6    b3  VSS nmos_rvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
* thermometer units, 1.6 uA (Ru1) growing to 3.0 uA (Ru7), each trimmed at tt so that its carry
* equals the steps either side; single-device paths 2 fins
Ru1  y    a1    {239k*rscale}
Nu1a a1   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t1 = D6 | D5 | D4
Nu1b a1   D5    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Nu1c a1   D4    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ru2  y    a2    {212.2k*rscale}
Nu2a a2   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t2 = D6 | D5
Nu2b a2   D5    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}
Ru3  y    a3    {190.3k*rscale}
Nu3a a3   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t3 = D6 | D5 & D4
Nu3b a3   D5    m3  VSS nmos_rvt l=20n nfin=4 asej={4*aj/2} adej={4*aj} psej={4*pj/2} pdej={4*pj}      $ series pair: 4 fins each
Nu3c m3   D4    VSS VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj/2} psej={4*pj} pdej={4*pj/2}
Ru4  y    a4    {170.8k*rscale}
Nu4a a4   D6    VSS VSS nmos_rvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}          $ t4 = D6
Ru5  y    a5    {150.8k*rscale}
Nu5a a5   D5    m5  VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}          $ t5 = D6 & (D5 | D4)
Nu5b a5   D4    m5  VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nu5c m5   D6    VSS VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Ru6  y    a6    {139.8k*rscale}
Nu6a a6   D5    m6  VSS nmos_rvt l=20n nfin=4 asej={4*aj/2} adej={4*aj} psej={4*pj/2} pdej={4*pj}      $ t6 = D6 & D5
Nu6b m6   D6    VSS VSS nmos_rvt l=20n nfin=4 asej={4*aj} adej={4*aj/2} psej={4*pj} pdej={4*pj/2}
Ru7  y    a7    {130.3k*rscale}
Nu7a a7   D4    m7a VSS nmos_rvt l=20n nfin=6 asej={6*aj/2} adej={6*aj} psej={6*pj/2} pdej={6*pj}      $ t7 = D6 & D5 & D4: 6 fins each
Nu7b m7a  D5    m7b VSS nmos_rvt l=20n nfin=6 asej={6*aj/2} adej={6*aj/2} psej={6*pj/2} pdej={6*pj/2}
Nu7c m7b  D6    VSS VSS nmos_rvt l=20n nfin=6 asej={6*aj} adej={6*aj/2} psej={6*pj} pdej={6*pj/2}
* ---- bleeds: series-stack midpoints
* Each midpoint is otherwise held only by two off devices when its unit is off, and .op at
* reltol 1e-5 does not converge there at -40 C. 0.3 nA at y is under 0.3 % of an LSB.
Rl3  m3   VSS   {1e9*rscale}
Rl5  m5   VSS   {1e9*rscale}
Rl6  m6   VSS   {1e9*rscale}
Rl7a m7a  VSS   {1e9*rscale}
Rl7b m7b  VSS   {1e9*rscale}
* ---- wire loads: 0.15 fF + 0.2 fF/um of estimated route
Cw_pd  pd  VSS {(0.15f+0.4f)*wire_scale}        $ 2 um
Cw_vr  vr  VSS {(0.15f+0.8f)*wire_scale}        $ 4 um
Cw_tl  tl  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_o1  o1  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_o2  o2  VSS {(0.15f+0.6f)*wire_scale}        $ 3 um
Cw_y   y   VSS {(0.15f+4.4f)*wire_scale}        $ 22 um: runs past all 27 branches
Cw_s0  s0  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b0  b0  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b1  b1  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b2  b2  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_b3  b3  VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g03 g03 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g04 g04 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g05 g05 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g06 g06 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g13 g13 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g14 g14 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g15 g15 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g16 g16 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g23 g23 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g24 g24 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g25 g25 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g26 g26 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g34 g34 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g35 g35 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
Cw_g36 g36 VSS {(0.15f+0.2f)*wire_scale}        $ 1 um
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
