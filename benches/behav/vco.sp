* Behavioural stand-in for the VCO top (bench only, never in ip/)
.subckt vco_behav VCTRL VLB FBYP B0 B1 B2 CK CKB VDD VSS fnom=4e9 v0=0.35 kvco=2.4e9 kcurve=0
* dphase/dt = kvco*(V(VCTRL)-v0) + kcurve*(V(VCTRL)-v0)^2 cycles/s into 1 F: V(dph) is the
* phase deviation in cycles
* (an integrator has no DC solution: the bench holds dph at 0 for the operating point by .ic)
Bdph VSS dph I = {kvco}*(V(VCTRL) - {v0}) + {kcurve}*(V(VCTRL) - {v0})^2
Cdph dph VSS 1
Rdph dph VSS 1e15
* square-ish clock with about 5 ps edges, through a 100 ohm output impedance
Bck ck0 VSS V = V(VDD)/2*(1 + tanh(8*sin(2*pi*({fnom}*time + V(dph)))))
Bckb ckb0 VSS V = V(VDD)/2*(1 - tanh(8*sin(2*pi*({fnom}*time + V(dph)))))
Rck ck0 CK 100
Rckb ckb0 CKB 100
* VLB's load: the six cells' NB sources (4 fins, l 40 nm), here as MOS capacitors to VDD
Nlb1 VDD VLB VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlb2 VDD VLB VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlb3 VDD VLB VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlb4 VDD VLB VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlb5 VDD VLB VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
Nlb6 VDD VLB VDD VDD pmos_lvt l=40n nfin=4 asej={4*aj} adej={4*aj} psej={4*pj} pdej={4*pj}
.ends vco_behav
