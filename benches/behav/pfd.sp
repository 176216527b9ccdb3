* Behavioural stand-in for the tristate PFD (bench only): two XSPICE D flip-flops with D = 1,
* clocked by REF and FB, reset together through an AND with 30 ps delay (no dead zone), or held
* in reset while RST is high.
.subckt pfd_behav REF FB RST UP UPB DN DNB VDD VSS
.model pfd_adc adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model pfd_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
.model pfd_and d_and(rise_delay=29e-12 fall_delay=9e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_one d_pullup(load=0)
.model pfd_zero d_pulldown(load=0)
Aone one pfd_one
Azero zero pfd_zero
Ain [REF FB RST] [dref dfb drst] pfd_adc
* digital nets get names of their own (ngspice's node names ignore case: qup is not UP, clr not RST)
Aup one dref zero clr qup qupb pfd_dff
Adn one dfb zero clr qdn qdnb pfd_dff
Aboth [qup qdn] both pfd_and
Aclr [both drst] clr pfd_or
Aout [qup qupb qdn qdnb] [up0 upb0 dn0 dnb0] pfd_dac
Rup up0 UP 200
Rupb upb0 UPB 200
Rdn dn0 DN 200
Rdnb dnb0 DNB 200
.ends pfd_behav
