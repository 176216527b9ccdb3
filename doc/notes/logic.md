# Logic: failures met

## FB counter unknown after reset in simulation
The first directed run picked band X and never locked. The FB-domain flops (reset release and
Gray counter) have an asynchronous reset, but the testbench held rst_n low from time 0 with no
edge while FB stood still, so those flops never saw a reset event; the counter stayed X and X + 1
is X. In silicon the reset is level-sensitive and this would not happen, but a bench that starts
the same way (the logic bench, for one) would. Fix: the FB domain is reset by rst_n & en, so it
is held in reset whenever the loop is off and starts clean at every enable; EN's own reset gives
the event. The reset test now holds rst_n low from time 0 with no edge, the stricter case, and
the directed checks pass (tests/reset/directed_tb.sv, Icarus).

## Loop-gain product cut to 10 bits
GAINREF x C was first written inside a concatenation, where SystemVerilog sizes the product by
its widest operand (10 bits), so products above 1023 would have wrapped. Found on reading before
the first run; the operands are now cast to 22 bits.
