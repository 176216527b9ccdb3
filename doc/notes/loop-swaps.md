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
| loop_swap4 | + VCO (rings, band capacitors, N-path path, output stage), DAC | yes | 0.854 | 9.60 | 22.99/23.00 | 1648 | band 3, lock at 0.356 V, Kvco 3.00 GHz/V (0.75 /V); comparators and buffer still stand-ins |
| loop (the row's bench) | every block: + comparators, output buffer and corrector | yes | 0.855 | 9.63 | 22.99/23.00 | 1622 | band 3 at the search's choice, lock at 0.356 V, Kvco 3.00 GHz/V (0.75 /V); 4.84 mW for the whole loop |

Notes on the runs:
- The stand-in divider and PFD are XSPICE flip-flops: their edges move in steps of the analog
  time step (up to 2 ps), visible as a 2 ps staircase in the settled phase error of swaps 0-2.
  XSPICE state can't be carried by a snapshot, so those runs start from power-up (the stand-in
  VCO needs no settling); the runs with the transistor divider and PFD start from the settled
  open-loop snapshot.
- What the first transistor runs taught the bench (each mended in pennant/loopbench.py):
  the DAC's regulation loop started from zero settles into its off state (VLB at VDD), so every
  run takes bias, DAC and pump from their operating point; a run with uic that leaves the supply
  out of its initial conditions starts every capacitor to VDD charged wrong, which made the
  oscillator ring for 15 ns; the coupled rings need about 8 ns from a kick to run steadily, and
  the bench checks that two halves of each measuring window agree within 0.2 %; the divider's
  first FB edge comes during that settling, so the loop starts from a snapshot of the settled
  open loop taken when the PFD is idle.
- The agreement moves from 0.8 % (stand-ins) to 4-5 % with the transistor PFD and divider and to
  9.6 % with the whole loop: the model has no PFD reset overlap, no static phase offset (the
  transistor loop settles at -0.86 % of Tref) and takes Kvco as linear over the transient.
