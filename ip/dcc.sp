* dcc: duty-cycle corrector onto obuf's TRIM
.include ip/junction.sp
.subckt dcc CLK_OUT TRIM VDD VSS
* -- sense and replica, both at VDD/2 for 50 % duty
RS    CLK_OUT SP  {100k*rscale}              $ into a gate only: no DC load on the pin
CF    SP  VSS     {25f*cscale}               $ 2.5 ns: ripple near 25 mV pk-pk at 3 GHz
RR1   VDD REF     {200k*rscale}
RR2   REF VSS     {200k*rscale}              $ REF = VDD/2, the value of SP at 50 % duty
CR    REF VSS     {25f*cscale}               $ same corner as SP: supply steps reach both alike
Cw_sp SP  VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
Cw_rf REF VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
* -- bias: about 4 uA from a resistor into a diode
RB    VDD NB  {110k*rscale}
Nb    NB  NB  VSS VSS nmos_lvt l=100n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}  $ long: low gds for the copies
Cw_nb NB  VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
* -- first stage: one tail, a wide pair in weak inversion, a wide PMOS mirror. The pair and the
* mirror set the corrector's offset: 64 fins give 1.8 mV a device (10 mV at 2 fins), about
* 3.5 mV at SP for the four, 0.5 % of duty
Nt    T   NB  VSS VSS nmos_lvt l=100n nfin=8 asej={8*aj} adej={8*aj} psej={8*pj} pdej={8*pj}  $ tail, 4 uA; common to both sides, so its own offset moves no duty
N1    D1  SP  T   VSS nmos_lvt l=100n nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj}  $ 2 uA a side: weak inversion, gm near 60 uS
N2    O1  REF T   VSS nmos_lvt l=100n nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj}
Np1   D1  D1  VDD VDD pmos_lvt l=100n nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj}  $ mirror diode; weak inversion leaves N1 about 0.35 V of drain
Np2   O1  D1  VDD VDD pmos_lvt l=100n nfin=64 asej={64*aj} adej={64*aj} psej={64*pj} pdej={64*pj}
Cw_t  T   VSS {(0.15f+0.4f)*wire_scale}      $ 2 um across the pair
Cw_d1 D1  VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
Cw_o1 O1  VSS {(0.15f+0.4f)*wire_scale}      $ 2 um
* -- second stage: PMOS common source at 8 uA, nfin four times the mirror's (equal current
* density), so the balance point of O1 equals D1 (no systematic offset)
Np3   TRIM O1 VDD VDD pmos_lvt l=100n nfin=256 asej={256*aj} adej={256*aj} psej={256*pj} pdej={256*pj}  $ gm near 240 uS: 1/gm small against RZ
N3    TRIM NB VSS VSS nmos_lvt l=100n nfin=16 asej={16*aj} adej={16*aj} psej={16*pj} pdej={16*pj}  $ 8 uA
CC    TRIM CZ {400f*cscale}                  $ Miller integrator: integral time near 3 ns at tt, 3 GHz
RZ    CZ  O1  {7.5k*rscale}                  $ nulling: 1/gm of Np3 is 3..7k over corners; (RZ - 1/gm)*CC near 1.3 ns sets the settling tail
Cw_cz CZ  VSS {(0.15f+0.1f)*wire_scale}      $ 0.5 um
Cw_tr TRIM VSS {(0.15f+0.2f)*wire_scale}     $ 1 um inside; the route to obuf is at the level above
.ends dcc
