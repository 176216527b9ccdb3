# The loop bench at the corners

Runs of `signoff sim signoff/pennant.toml loop --corner C` (schematic). Since the shared block
module (pennant/blocks.py) every run that feeds the loop and the model uses a largest step of
5 ps, and the oscillator deck has every output loaded by its next stage: FB by its route and the
real detector (REF held low), CKB by its route, CLK_OUT by the buffer, corrector and 50 fF, the
bias's ICPREF by the pump's reference diode. In the loop deck VC_HI and VC_LO (and CNT0..9 once
the pll brings them out) each drive a logic input (an inverter of 2 + 2 fins with 5 um of route).

## tt (0.7 V, 25 C): locks
Run build/h_loop/loop_tt, tree of 08:25 (the VCO owner's edits in progress, pfd, cp, lf and
the divider still with their old ports): band 3 chosen (3.811 GHz at VPRE), lock at VCTRL
0.424 V, Kvco 2.49 GHz/V (0.62 /V), pump 22.50 / 22.52 uA, model bandwidth 5.57 MHz;
settled_err_pct 0.520 % of Tref (limit 2), agree_err_pct 11.26 % (limit 20), power 4.64 mW.
A final run with the new ports of pfd, cp, lf and the divider was not made.

## ff (0.735 V, -40 C): the runs stop
With FB loaded the oscillator decks still stop at ff with 'Timestep too small' (node named: a
static pin, n0 or en, which is only the first node of the deck). What was found:

| deck, change | result |
|---|---|
| band 4, 3 levels, TMAX 5 ps | stops at 9.38 ns |
| same, KLU, itl4=60, abstol 1e-9, vntol 1e-5, gear | stops at 9.38..9.43 ns (the same moment) |
| same, TMAX 4 ps | stops at 5.67 ns |
| same, TMAX 3 ps and 2 ps | run through 12 ns |
| band 6, one level, TMAX 2.5 ps | runs through 40 ns (136 CPU-s) |
| band 4, TMAX 5 ps, chgtol 1e-16 | runs through 23 ns |
| band 6, TMAX 5 ps, chgtol 1e-16 (loop bench ff) | stops at 6.93 ns |
| a short case (reltol 2e-4) stopping at 0.16 ns, cshunt 1e-18..1e-16 | runs through 3 ns |
| band 6 / band 4, TMAX 5 ps, chgtol 1e-16 and cshunt 1e-18 | runs through / stops at 6.33 ns |
| band 4, divider swapped for its stand-in | stops at 6.65 ns |

Every stop falls on a logic edge (a divider cell's output or a stack node of its NAND, a
detector or N-path clock edge) and the last accepted point is sane: no node outside the rails.
Tighter tolerances move nothing, so the simulator does not recover once Newton fails at one
step; a smaller largest step avoids that first failure. The tested cure is TMAX 2.5 ps at ff
for the oscillator runs and the loop alike (both then use the same step), at about twice the
CPU time of 5 ps; it is not built in yet, and no ff loop has run.

A plain `.op` of the whole pll: the dummy tap loads of nocg (d1, d3, d5, held only by
capacitors) had no DC path; Rd1, Rd3, Rd5 (200 kOhm, as the squarers' Rf) now give them one, and
a structural check finds no other node without a DC path. `.op` then solves at ss, and still
fails at tt and ff: gmin and source stepping fail inside the divider and the VCO (each 2/3
cell alone converges), and with rshunt 1e8 it converges, so some node is held only through
devices that are off. Not found yet.

## ss (0.665 V, 125 C)
Not run with the shared module. The first loop's figures (TMAX 2 ps): band 1, lock at 0.385 V,
settled 0.344 %, agreement 7.36 %, 3.66 mW.
