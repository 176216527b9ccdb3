* divext: range extension and output stage of the feedback divider
.include ip/junction.sp
.subckt divext MOD3 N4 MOD2IN FBIN FB VDD VSS
Npi   m3b MOD3 VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}        $ at most fin/8: minimum devices
Nni   m3b MOD3 VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npn1  MOD2IN m3b VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}      $ MOD2IN = NAND(m3b, N4)
Npn2  MOD2IN N4  VDD VDD pmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}      $ N4 static: minimum
Nnn1  MOD2IN m3b x1  VSS nmos_lvt l=20n nfin=2 asej={2*aj/2} adej={2*aj} psej={2*pj/2} pdej={2*pj}
Nnn2  x1  N4  VSS VSS nmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj/2} psej={2*pj} pdej={2*pj/2}
Npb1  fbb FBIN VDD VDD pmos_lvt l=20n nfin=2 asej={2*aj} adej={2*aj} psej={2*pj} pdej={2*pj}        $ small load on cell 1's MODOUT
Nnb1  fbb FBIN VSS VSS nmos_lvt l=20n nfin=1 asej={1*aj} adej={1*aj} psej={1*pj} pdej={1*pj}
Npb2  FB  fbb VDD VDD pmos_lvt l=20n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}         $ drives the PFD input and route: about 3 fF
Nnb2  FB  fbb VSS VSS nmos_lvt l=20n nfin=3 asej={3*aj} adej={3*aj} psej={3*pj} pdej={3*pj}
Cw_m3b m3b VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
Cw_x1  x1  VSS {(0.15f+0.04f)*wire_scale}   $ 0.2 um, stack node
Cw_fbb fbb VSS {(0.15f+0.1f)*wire_scale}    $ 0.5 um
.ends divext
