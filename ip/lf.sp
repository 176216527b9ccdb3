* lf: passive second-order loop filter
.subckt lf VCTRL NC1 VSS
R1 VCTRL NC1 {6.8k*rscale}    $ proportional gain Icp*R1; the V/R pump reference tracks it
C1 NC1 VSS {64p*cscale}       $ integrating capacitor: zero at 366 kHz
C2 VCTRL VSS {3.2p*cscale}    $ C1/20: pole 7.7 MHz, phase margin about 60 deg
Cw_nc1 NC1 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um from R1 to C1's plate
.ends lf
