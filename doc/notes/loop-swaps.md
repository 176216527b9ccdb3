# The first loop: stand-ins swapped for transistors, one block at a time

Bench-only stand-ins (benches/behav/: XSPICE flip-flops for the PFD and divider, a
B-source pump, a phase-integrating B-source VCO with f = 4.0 GHz + 2.4 GHz/V x (VCTRL - 0.35 V),
plain levels for bias, DAC, comparators and buffer) closed the loop first; then each block was
swapped for its transistors. Each line is one run of `signoff sim signoff/pennant.toml
loop_swapN --corner tt` (make loop-swaps), the whole loop bench at tt: 10 % phase step at
N = 16, 300 ns, figures as the loop bench prints them. Schematic where transistors, stand-in
otherwise; the loop filter is the real lf cell in every run.

| run | transistors | locked? | settled_err_pct | agree_err_pct | Icp up/dn (uA) | loop CPU (s) | note |
|---|---|---|---|---|---|---|---|
| loop_swap0 | lf only | yes | 0.915 | 0.706 | 22.5/22.5 (stand-in) | 2.5 | the stand-ins and the model agree: the model's equations and the bench's pairing of edges hold |
| loop_swap1 | + bias, cp | yes | 0.915 | 0.769 | 23.03/23.04 | 102 | pump within 2.4 % of 22.5 uA, UP/DN matched to 0.05 %; the bench's time step, not the pump's size, sets the CPU time |
| loop_swap2 | + pfd | yes | 0.864 | 3.97 | 23.03/23.04 | 148 | the transistor PFD's reset overlap and edge delay are not in the model: agreement moves from 0.8 to 4 % |
| loop_swap3 | + divider (TSPC first cell, three 2/3 cells, extension) | yes | 1.001 | 4.91 | 23.03/23.04 | 520 | counts 16 at 4 GHz in the loop; the divider's 154 transistors cost more CPU than every block before it |
