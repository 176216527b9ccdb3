* nocg: non-overlapping three-phase clock for the N-path filter
.include ip/junction.sp
.subckt nocg PH0 PH1 PH2 PH3 PH4 PH5 S0 S1 S2 SB0 SB1 SB2 VDD VSS

* ---- three tap squarers (identical) ------------------------------------------------------
* Cc 24 fF against the inverter's gate and wire, so nearly all of the tap swing reaches the
* gate. Rf 66.7 kOhm biases the gate at the inverter's own trip point; for a stage gain of
* about 4 the input corner is near 1/(2 pi Rf Cc/5) = 500 MHz, well below the 3 GHz bottom.
* First inverter 3+3 fins: light load on the tap; second 15+15 fins drives one NOR input.
Cc0 PH0 g0 {24f*cscale}
Rf0 g0 a0 {66.7k*rscale}
Nmp10 a0 g0 VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmn10 a0 g0 VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmp20 q0 a0 VDD VDD pmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
Nmn20 q0 a0 VSS VSS nmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
Cc2 PH2 g2 {24f*cscale}
Rf2 g2 a2 {66.7k*rscale}
Nmp12 a2 g2 VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmn12 a2 g2 VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmp22 q2 a2 VDD VDD pmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
Nmn22 q2 a2 VSS VSS nmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
Cc4 PH4 g4 {24f*cscale}
Rf4 g4 a4 {66.7k*rscale}
Nmp14 a4 g4 VDD VDD pmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmn14 a4 g4 VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Nmp24 q4 a4 VDD VDD pmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
Nmn24 q4 a4 VSS VSS nmos_lvt l=20n nfin=15 asej={15*aj} adej={15*aj} psej={15*pj} pdej={15*pj}
* dummy tap loads on PH1, PH3, PH5: Cc in series with 0.54 fF, which presents about what a
* squarer does at the tap (3x the 0.18 fF measured at 4 GHz, tt: doc/notes/npf.md). Rd gives
* the inner node a DC path, as Rf does in a squarer (without it .op is singular).
Cd1 PH1 d1 {24f*cscale}
Cd1g d1 VSS 0.54f
Rd1 d1 VSS {66.7k*rscale}
Cd3 PH3 d3 {24f*cscale}
Cd3g d3 VSS 0.54f
Rd3 d3 VSS {66.7k*rscale}
Cd5 PH5 d5 {24f*cscale}
Cd5g d5 VSS 0.54f
Rd5 d5 VSS {66.7k*rscale}

* ---- NOR loop ----------------------------------------------------------------------------
* Each S drives the NMOS gates of two transmission gates (2 x 3 fins), the next NOR, one
* inverter and 0.75 fF of route. Series PMOS 24 fins: the ring-side device (Qk, on VDD) is
* already on, so only the predecessor's device (next to the output; pmos_rvt, which turns on
* later than lvt) switches, and its rise sets the gap. Parallel NMOS 12 fins: the fall must
* reach 20 % of VDD before the next pulse's rise does. The gap spreads 1.8:1 from ff to ss,
* so these sizes put it in the middle of 5..10 ps on that ratio.
Nmps0a ns0 q2 VDD VDD pmos_lvt l=20n nfin=24 asej={24*aj} adej={24*aj/2} psej={24*pj} pdej={24*pj/2}
Nmps0b S0 S2 ns0 VDD pmos_rvt l=20n nfin=24 asej={24*aj/2} adej={24*aj} psej={24*pj/2} pdej={24*pj}
Nmns0a S0 S2 VSS VSS nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmns0b S0 q2 VSS VSS nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmps1a ns1 q4 VDD VDD pmos_lvt l=20n nfin=24 asej={24*aj} adej={24*aj/2} psej={24*pj} pdej={24*pj/2}
Nmps1b S1 S0 ns1 VDD pmos_rvt l=20n nfin=24 asej={24*aj/2} adej={24*aj} psej={24*pj/2} pdej={24*pj}
Nmns1a S1 S0 VSS VSS nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmns1b S1 q4 VSS VSS nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmps2a ns2 q0 VDD VDD pmos_lvt l=20n nfin=24 asej={24*aj} adej={24*aj/2} psej={24*pj} pdej={24*pj/2}
Nmps2b S2 S1 ns2 VDD pmos_rvt l=20n nfin=24 asej={24*aj/2} adej={24*aj} psej={24*pj/2} pdej={24*pj}
Nmns2a S2 S1 VSS VSS nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
Nmns2b S2 q0 VSS VSS nmos_lvt l=20n nfin=12 asej={12*aj} adej={12*aj} psej={12*pj} pdej={12*pj}
* ---- complements: SB drives the PMOS gates of two transmission gates (2 x 14 fins) and route;
* a strong pull-up (30 fins) so that gate k's PMOS turns off soon after its NMOS.
Nmpb0 SB0 S0 VDD VDD pmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}
Nmnb0 SB0 S0 VSS VSS nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nmpb1 SB1 S1 VDD VDD pmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}
Nmnb1 SB1 S1 VSS VSS nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}
Nmpb2 SB2 S2 VDD VDD pmos_lvt l=20n nfin=30 asej={30*aj} adej={30*aj} psej={30*pj} pdej={30*pj}
Nmnb2 SB2 S2 VSS VSS nmos_lvt l=20n nfin=6 asej={6*aj} adej={6*aj} psej={6*pj} pdej={6*pj}

* ---- wire loads (0.15 fF + 0.2 fF/um of estimated route, times wire_scale) ---------------
* gk, ak: 0.5 um; qk: 1.5 um (to one NOR); nsk: stack midpoint, 0.2 um.
Cw_g0 g0 VSS {(0.15f+0.1f)*wire_scale}
Cw_a0 a0 VSS {(0.15f+0.1f)*wire_scale}
Cw_q0 q0 VSS {(0.15f+0.3f)*wire_scale}
Cw_g2 g2 VSS {(0.15f+0.1f)*wire_scale}
Cw_a2 a2 VSS {(0.15f+0.1f)*wire_scale}
Cw_q2 q2 VSS {(0.15f+0.3f)*wire_scale}
Cw_g4 g4 VSS {(0.15f+0.1f)*wire_scale}
Cw_a4 a4 VSS {(0.15f+0.1f)*wire_scale}
Cw_q4 q4 VSS {(0.15f+0.3f)*wire_scale}
Cw_ns0 ns0 VSS {(0.15f+0.04f)*wire_scale}
Cw_ns1 ns1 VSS {(0.15f+0.04f)*wire_scale}
Cw_ns2 ns2 VSS {(0.15f+0.04f)*wire_scale}
.ends nocg
