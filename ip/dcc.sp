* dcc: duty-cycle corrector onto obuf's TRIM
.include ip/junction.sp
.subckt dcc CLK_OUT TRIM VDD VSS
* -- sense and replica
RS1   CLK_OUT SP  {100k*rscale}              $ high: loads the pin with 4 uA at most
RS2   SP  VDD     {400k*rscale}              $ SP = 0.8*avg + 0.2*VDD: 0.6*VDD at 50 % duty
CF    SP  VSS     {25f*cscale}               $ 80k*25f = 2 ns: pole 80 MHz, above the loop's crossing
RR1   VDD REF     {200k*rscale}
RR2   REF VSS     {300k*rscale}              $ REF = 0.6*VDD, the value of SP at 50 % duty
CR    REF VSS     {25f*cscale}               $ same corner as SP: supply steps reach both alike
Cw_sp SP  VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
Cw_rf REF VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
* -- bias: about 7 uA from a resistor into a diode
RB    VDD NB  {60k*rscale}
Nb    NB  NB  VSS VSS nmos_lvt l=100n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}  $ long: low gds for the copies
Cw_nb NB  VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
* -- first stage: source-degenerated NMOS pair (RD sets gm near 1/(RD/2), an estimate, while each
* side carries IB, so a large error moves TRIM faster than a bare pair of equal gm), PMOS mirror
Nt1   T1  NB  VSS VSS nmos_lvt l=100n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}  $ tail of side 1, IB
Nt2   T2  NB  VSS VSS nmos_lvt l=100n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}  $ tail of side 2, IB
RD    T1  T2  {60k*rscale}                   $ degeneration: gm = about 1/(RD/2)
N1    D1  SP  T1  VSS nmos_lvt l=100n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
N2    O1  REF T2  VSS nmos_lvt l=100n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Np1   D1  D1  VDD VDD pmos_lvt l=100n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}  $ mirror diode, IB; wide: low Vsg keeps N1 out of triode
Np2   O1  D1  VDD VDD pmos_lvt l=100n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Cw_t1 T1  VSS {(0.15f+0.2f)*wire_scale}      $ 1 um
Cw_t2 T2  VSS {(0.15f+0.2f)*wire_scale}      $ 1 um
Cw_d1 D1  VSS {(0.15f+0.2f)*wire_scale}      $ 1 um
Cw_o1 O1  VSS {(0.15f+0.2f)*wire_scale}      $ 1 um
* -- second stage: PMOS common source at 2*IB, nfin twice the mirror's (equal current density),
* so the balance point of O1 equals D1 (no systematic offset); 2*IB also carries CC's slew
Np3   TRIM O1 VDD VDD pmos_lvt l=100n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}
N3    TRIM NB VSS VSS nmos_lvt l=100n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
CC    TRIM O1 {500f*cscale}                  $ Miller integrator: sized for the steepest trim slope (limit cycle with 1.2 pF + 20k before the bleeder)
Cw_tr TRIM VSS {(0.15f+0.2f)*wire_scale}     $ 1 um inside; the route to obuf is at the level above
.ends dcc
