* Behavioural stand-in for the feedback divider (bench only): divide by 16 from four toggle
* flip-flops (XSPICE). It ignores N4..N0 and serves only the loop bench, which runs at N = 16.
.subckt divider_behav CKIN FB N0 N1 N2 N3 N4 HOLD2 CNTEN CNTCLR CNT0 CNT1 CNT2 CNT3 CNT4 CNT5 CNT6
+ CNT7 CNT8 CNT9 VDD VSS tff=5e-12
* tff sets every flip-flop delay (their 1 ns default would be wrong). CK to FB takes about
* 8*tff + 12 ps (measured at a 5 ps step).
.model div_adc adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1e-12 fall_delay=1e-12)
.model div_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model div_tff d_tff(clk_delay={tff} set_delay={tff} reset_delay={tff} rise_delay={tff} fall_delay={tff})
.model div_one d_pullup(load=0)
.model div_zero d_pulldown(load=0)
Aone one div_one
Azero zero div_zero
Ain [CKIN] [dck] div_adc
A1 one dck zero zero q1 q1b div_tff
A2 one q1b zero zero q2 q2b div_tff
A3 one q2b zero zero q3 q3b div_tff
A4 one q3b zero zero q4 q4b div_tff
Aout [q4] [fb0] div_dac
Rout fb0 FB 200
* no counter: its outputs held low
Rcnt0 CNT0 VSS 1k
Rcnt1 CNT1 VSS 1k
Rcnt2 CNT2 VSS 1k
Rcnt3 CNT3 VSS 1k
Rcnt4 CNT4 VSS 1k
Rcnt5 CNT5 VSS 1k
Rcnt6 CNT6 VSS 1k
Rcnt7 CNT7 VSS 1k
Rcnt8 CNT8 VSS 1k
Rcnt9 CNT9 VSS 1k
.ends divider_behav
