* Behavioural stand-ins (bench only) for the blocks that only load the loop: bias, load-bias
* DAC, window comparators, output buffer and duty-cycle corrector. Each holds its outputs at a
* plain level through a source impedance and loads its inputs with a small capacitor.
.subckt bias_behav EN NBIAS PBIAS ICPREF VDD VSS
Vn nb0 VSS 0.32
Rn nb0 NBIAS 10k
Vp pb0 VSS {vdd-0.32}
Rp pb0 PBIAS 10k
Ri ICPREF VSS 100k
.ends bias_behav
.subckt dac7_behav D0 D1 D2 D3 D4 D5 D6 NBIAS VLB VDD VSS
Vl vl0 VSS {vdd-0.33}
Rl vl0 VLB 10k
.ends dac7_behav
.subckt wcomp_behav VCTRL CLK VC_HI VC_LO VDD VSS
Cin VCTRL VSS 1f
Rhi VC_HI VSS 10k
Rlo VC_LO VSS 10k
.ends wcomp_behav
.subckt obuf_behav CK TRIM CLK_OUT VDD VSS
Cin CK VSS 2f
Bo o0 VSS V = V(CK)
Ro o0 CLK_OUT 100
.ends obuf_behav
.subckt dcc_behav CLK_OUT TRIM VDD VSS
Vt t0 VSS {vdd/2}
Rt t0 TRIM 10k
.ends dcc_behav
