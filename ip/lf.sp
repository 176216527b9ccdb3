* lf: passive second-order loop filter of Pennant-clock: R1 in series with C1 (the zero),
* C2 across VCTRL (the pole). The model reads R1, C1 and C2 from this netlist by name.
* Zero 1/(2 pi R1 C1) = 366 kHz, pole 1/(2 pi R1 C1 C2/(C1+C2)) = 7.7 MHz at tt.
.subckt lf VCTRL VSS
R1 VCTRL nc1 {6.8k*rscale}    $ sets the loop's proportional gain Icp*R1; the V/R pump reference tracks it
C1 nc1 VSS {64p*cscale}       $ integrating capacitor, zero at 366 kHz
C2 VCTRL VSS {3.2p*cscale}    $ ripple capacitor, C1/20: pole 7.7 MHz, phase margin about 60 deg
Cw_nc1 nc1 VSS {(0.15f+0.4f)*wire_scale}   $ 2 um from R1 to C1's plate
.ends lf
