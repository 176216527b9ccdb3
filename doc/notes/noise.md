# Phase noise and jitter (noise bench)

ngspice has no periodic noise analysis and its devices are silent in a transient, so every
figure here is an estimate. The bench (`python -m pennant.noisebench`, bench `noise`) builds it
from three measured parts: the oscillator's impulse sensitivity function (ISF) from charge kicks
in one transient, the device noise into the ring nodes from `.noise` at bias points of the
cycle, and the loop's transfer from the linear model with the corner's own gains. The VCO's
bias filters (the RC on NB in every cell and the cell vlbf's RC on VLB) are active, as in the
locked state (FBYP low), and their capacitors start at their settled voltages. The other
sources (pump, R1, bias and DAC, divider and detector, reference, output buffer) are added
through the same loop. Rows `jitter` and `jitter_stretch` read it at ss, `vco_fom` at tt.

## Tuning to 4.0 GHz

The bench runs the whole VCO as the vco bench does (bias, dac7 at code 64, CK into the
divider's first cell and the output buffer with its corrector), one transient at VL, VPRE and
VH. It starts from a band guessed for the process (tt 3, ss 0, ff 5) and moves one band while
f(VPRE) lies more than 7.5 % from 4.0 GHz, then keeps the band nearest by ratio. VCTRL for
4.0 GHz and Kvco come from a parabola through the three points. The ICP code follows the
logic's loop-gain rule (GAIN_PICK in rtl/pennant_ctrl.sv, doc/logic.md): the fast counts
floor(f/2 x 64 x Tref) at VPRE and at the tap on the lock's side give C and D, and k minimises
|(5 + k) D 256 - 98 C|. The pump's current at that code and VCTRL comes from Blocks.pump_iv,
and R1, C1 and C2 are ip/lf.sp's values with the corner's rscale and cscale.

## The ISF

One transient at the tuned VCTRL, trap, a largest step of a 200th of a period (1.25 ps),
carries 28 current pulses of 3 fC (2 ps edges, 6 ps flat) every 8 periods: eight phases on each
of a1p, a2p and a3p, and four of them kicked again at 6 fC right after for linearity. The
charge follows the ring nodes' capacitance: the first cut's cells took 1 fC, and the cells at
three times their size take 3 fC. The
phase is read on the differential a3p - a3n. For each kick, the rising and falling zero
crossings from 3 periods before to 5..7.5 periods after are fitted together: one line for each
edge direction with a common slope and curvature (the oscillator's slow drift) and one shift of
every edge after the kick. The shift gives dphi and so h(theta) = dphi/dq, with theta counted
from a rising crossing. After a kick the two rings' relative phase settles with a time constant
of about 1.4 periods: in the first run at tt the edges read 2..4 periods after a kick gave steps up to 20 % larger
than those read 5.5..7.5 periods after, and the window from 5 periods leaves about 2 % of it.
A straight line (no curvature) was not enough: a drift of 0.2 % in 3 ns moves an edge 6
periods on by about 0.9 ps, against 0.1..0.5 ps from a kick (the pytest case
`test_phase_step_under_drift` holds this).

The bench prints each class's h rms and mean (rad/fC), the rms of its common part
(h(theta) + h(theta + 1/2)) / 2 against its difference part (isf_common_pct_of_difference), the worst difference of a double kick's h
from the class's curve at the same phase in % of the class's rms h (isf_linearity_pct_of_rms),
and a step read where no kick was, after the last slot (isf_null_step_mrad),
beside the rms step of the kicks (isf_kick_step_rms_mrad). The normalised ISF (h times qmax) is
not formed, because qmax cancels in the estimate.

Node classes and symmetry. a1 taps the N-path filter and the clock generator, a2 takes the
other ring's injection, a3 drives vco_out. Ring B's cells carry the same loads and injection as
ring A's, so b1, b2 and b3 take a1, a2 and a3's ISF at ring B's own lag (b3 lacks only
vco_out's input, two 10 fF coupling capacitors). Every n node is its p node half a cycle later.

## Device noise at the cycle's bias points

At eight instants of one steady cycle before the first kick, the twelve ring nodes and CK and
CKB are held by voltage sources at their values in the transient, VCTRL and VLB by sources at
their operating values. The four injection gates (iap, ian, ibp, ibn) reach their instant's
voltage through 1 kH, so they sit at the right bias but are free at every frequency of the
grid, and the N-path filters' resistors, the clock generators and the injection buffers add
their noise through the injection pairs.

The phase moves as dphi/dt = sum_k h_k(theta) i_k(t) over the ring nodes, where i_k is the
current the circuit pushes into node k. Sources that reach several nodes (the tail into both
outputs, the cross-coupled pair into one and out of the other) must therefore be summed as
currents, not as powers. At each instant one `.noise` (SPARSE, never KLU, ten points a decade
from 10 kHz to 1 GHz) takes as its output the sum of h_k(theta) times the current in each
holding source: a CCVS on every holding source and a chain of twelve linear E sources an
instant, whose gains are the ISF at that instant. A p node takes its stage's curve, an n node
the same curve half a cycle later, and ring B's nodes take ring A's at B's own lag, measured
stage by stage on the steady cycles (within 0.005 cycles of zero in every run: the two rings
run in phase).
With the coupling off ring B never reaches CK and its gains are zero.

Every `.noise` keeps each device's part (ngspice's points-per-summary set to 1), so the bench
splits the output by device and by kind. For each device d with white part W_d(theta) and
flicker part F_d(theta) at the output, in (rad/s)^2/Hz:

    white    S_phi(f) = sum_d mean_theta[W_d] / (2 pi f)^2
    flicker  S_phi(f) = sum_d (mean_theta[sqrt(F_d)])^2 / (2 pi f)^2

and L = S_phi / 2. White noise is cyclostationary and its power averages over the cycle.
Flicker is slow: a device's flicker sees the cycle's mean of its own signed transfer, which
`.noise` does not give, so the bench takes the mean of its magnitude. That is an upper bound
on each device's flicker part, exact when the transfer keeps its sign over the cycle. The bench
also prints the jitter and L(1 MHz) with the ring's flicker at its lower bound (none), so the
flicker's weight can be read off directly. Devices inside the vco's nocg, npf and injbuf
instances make the coupling path's part, every other device the oscillator's.

Note that the blocks behind AC coupling (the clock generators' squarers, vco_out) and the
N-path filters' capacitors take their DC operating point there, not their state at the instant.
The filters' switches are therefore static, so the filters' resistors reach the injection gates
as white noise at every instant, which is not what a switched filter does to its resistors'
noise near DC. The coupling path's part is an estimate of its order. Every node has 1 GOhm to
ground in this deck (rshunt), which adds no noise in ngspice (10 kOhm of it left a small test
deck's .noise output unchanged).

## Slow nodes: VLB and the filters' capacitors

A node whose noise is slow against the carrier moves the frequency, so its part is taken as
(2 pi K)^2 S_v / (2 pi f)^2, with S_v from `.noise` of that node and K the oscillator's measured
gain from it. Before the filters (the baseline runs below), the slow node was VLB: held in
the ring's decks, freed for its own `.noise` at the first instant, with K the VLB gain from a
2 uA step into VLB at the end of the ISF run. Everything on VLB (dac7 and the bias behind it)
was the part "DAC and bias".

With the filters in the design (an RC on NB in every cell into the mirror gates' node nbf, and
the cell vlbf's RC on VLB), VLB reaches the rings only through NB and nbf. The six nbf nodes
are then held in the ring's decks as well, so none of their noise is counted there, and the
slow node is the sum of the six nbf voltages, freed for its own `.noise` with VLB free too. K
is one cell's nbf gain: 20 uA into every nbf at the end of the ISF run ramps them together
(about 1 mV/ns), and a sixth of the rate's change against nbf's mean change is one cell's share.
The cells' filter resistors are independent, and VLB's noise is common to all six, which the
summed output keeps. Taking every cell's gain as the mean is exact for VLB's common part and,
for the independent parts, low only by the cells' spread in gain (a spread of 20 % would take
4 % off their power). The per-device split of that one `.noise` gives the NB resistors' part
(Rnb), the VLB filter resistor's part (vlbf's Rf), the cells' own bias branch (NBN, NBP and
the CTAT branch, counted with the oscillator) and VLB's source (dac7, bias), so the parts add
up to the whole without counting a resistor twice.

## The other sources

| source | how | shaped by |
|---|---|---|
| DAC and bias (VLB) | the slow node's `.noise`, dac7's and the bias's devices (above) | (2 pi K)^2 S_v / (2 pi f)^2, then 1/(1 + G) |
| pump | `.noise` of the current into VCTRL held at the lock point, UP and DN both on, times the reset pulse over Tref (the detector's reset from the model bench's pfd_run) | 2 pi Kvco Z(s)/s / (1 + G) |
| R1 | 4kTR1 in series with C1, through C2 to VCTRL | 2 pi Kvco/s / (1 + G) |
| reference | assumed flat -150 dBc/Hz at 250 MHz, times N^2 (not simulated) | G / (1 + G) |
| divider and detector | estimated: 12 gates, each sqrt(kT/C) over its slew with C = 1 fF and VDD in 15 ps, white at Tref | G / (1 + G) |
| output buffer | estimated: 6 gates (vco_out, obuf, dcc) as above, white at the carrier | added after the loop |

G(s) is model.open_loop with that Icp, Kvco, R1, C1, C2, N = 16 and Tref = 4 ns. The spectra
by source go to noise_spectra.csv in the run folder, and `make noise` draws doc/img/phase_noise_ss.png
from it with tools/plot_noise.py. Jitter is sqrt(2 int L df)/(2 pi f0) over 10 kHz..100 MHz,
exact for a power law between the grid points. vco_fom_db is L(1 MHz) of the free-running
oscillator - 20 log10(f0/1 MHz) + 10 log10(P_vco/1 mW), where P_vco is the vco subcircuit's own
supply: rings, capbanks, the N-path filters with their clock generators and injection buffers,
and vco_out.

## Attempt 1: the first estimate

This estimate summed each ring node's p and n sides as powers, h^2 (S_p + S_n) a class of four
nodes, and held the injection gates, so the coupling path added no noise. Both were wrong (the
mended estimate below), and its figures are kept here as the first attempt's record.

Runs build/h/noise/t4 (tt), s4 (ss) and n4 (tt, coupling off), `signoff sim signoff/pennant.toml
noise` (and `noise_noinj`) at the corner, schematic with junctions, every figure an estimate.
The runs t3, s3 and n3 of the same deck gave the same figures to the last digit.

| figure | tt | ss | tt, coupling off |
|---|---|---|---|
| band, VCTRL for 4.0 GHz | 3, 0.420 V | 1, 0.414 V | 3, 0.385 V |
| f0 in the ISF run | 4.0081 GHz | 4.0055 GHz | 4.0093 GHz |
| Kvco, Kvlb | 2.98, -14.5 GHz/V | 2.97, -12.2 GHz/V | 3.12, -16.8 GHz/V |
| ICP code, Icp, detector reset | 1, 17.1 uA, 38.7 ps | 1, 12.2 uA, 46.7 ps | 1, 17.3 uA, 38.7 ps |
| jitter, 10 kHz..100 MHz | 8.54 ps | 13.44 ps | 9.73 ps |
| oscillator | 5.83 ps (47 %) | 9.06 ps (45 %) | 6.68 ps (47 %) |
| DAC and bias (VLB) | 6.17 ps (52 %) | 9.85 ps (54 %) | 7.01 ps (52 %) |
| R1 | 0.86 ps (1.0 %) | 1.17 ps (0.8 %) | 0.88 ps |
| pump | 0.27 ps | 0.37 ps | 0.28 ps |
| reference, divider and detector, buffer | 0.07, 0.03, 0.02 ps | 0.07, 0.04, 0.03 ps | 0.07, 0.03, 0.02 ps |
| L(1 MHz), free-running | -78.3 dBc/Hz | -75.3 dBc/Hz | -77.0 dBc/Hz |
| P_vco | 4.32 mW | 2.89 mW | 4.21 mW |
| vco_fom_db | -144.0 dB | -142.8 dB | -142.8 dB |
| flicker's share of L(1 MHz) | 2.2 % | 0.7 % | 1.2 % |
| h rms a1, a2, a3 (rad/fC) | 0.0133, 0.0141, 0.0120 | 0.0203, 0.0273, 0.0214 | 0.0204, 0.0197, 0.0196 |
| worst h(2q) - h(q), of the class's rms | 9.5 % | 9.3 % | 4.4 % |
| null step against the kicks' rms step | 0.84 against 13.2 mrad | 0.67 against 23.2 mrad | 0.05 against 19.9 mrad |
| CPU (tuning, ISF, .noise, pump) | 535 s (70, 436, 24, 5) | 579 s (107, 441, 26, 5) | 544 s |

Row `jitter` (at most 5 ps at ss) is missed by 2.7x and `jitter_stretch` (3.5 ps) by 3.8x;
`vco_fom` (at most -150 dB at tt) is missed by 6 dB. The oscillator and the noise on VLB share
the jitter about evenly, and everything else stays under 1.2 ps. Inside the loop's bandwidth
(5.1 MHz at tt and 4.3 MHz at ss with these gains, from model.linear_view) the oscillator's
own noise is suppressed, so the total peaks at -79.7 dBc/Hz near 1.6 MHz at ss (run s4; the
plot drawn from it then has since been redrawn from the new VCO's run). The coupling buys 1.3 dB
of L(1 MHz) at tt and 1.2 dB of FoM, 1.2 ps of jitter.

The DAC's share comes through the oscillator's large VLB gain (3.6 times f a volt, against
0.74 for VCTRL) and VLB's noise from the DAC and the bias behind it, 14 nV/rtHz at 1 MHz at
tt and 24 nV/rtHz at ss. Meeting 5 ps at ss needs both halves down by about 9 dB: a
filter on VLB (a series resistance before dac7's 1 pF, or a larger capacitor) for the DAC's
half, and more oscillator power (the plan's 8 mW against 2.9 mW at ss, out of the 20 mW budget)
for the other. Neither is designed here.

### In CI
The runs above were made before the duty corrector's rework. The clean-clone CI run of ad28a2a
(`bash .ci/run`, the same bench on the reworked corrector, schematic, estimates) gives the
figures of record:

| figure | tt | ss |
|---|---|---|
| band, ICP code | 3, 1 | 1, 2 |
| jitter, 10 kHz..100 MHz | 8.61 ps | 12.73 ps |
| oscillator, DAC and bias (VLB) | 5.93, 6.18 ps | 8.62, 9.29 ps |
| R1, pump | 0.86, 0.27 ps | 1.09, 0.36 ps |
| L(1 MHz), free-running | -78.15 dBc/Hz | -75.37 dBc/Hz |
| P_vco, vco_fom_db | 4.32 mW, -143.86 dB | 2.89 mW, -142.82 dB |
| cpu_s | 586 | 626 |

At ss the loop-gain rule picks code 2 there, where run s4 picked 1 on nearly the same counts, so
the loop is a little wider and the oscillator's part a little smaller.

## Attempt 2: a study of oscillator power and a filter on VLB (bench copies)

This is an attempt at row `jitter` on bench copies only: nothing in ip/ changed. It was run
with the first estimate's bench (7bac0ef and before), whose study options were removed once
ip/ carried the filters and the scaled cells. The noise bench took two study options.
`--vco-scale K` wrote a copy of the VCO whose own cells (vco_cell,
capbank, nocg, npf, injbuf) have every transistor's nfin and junctions times K, every capacitor
times K and every resistor over K, renamed CELL_kK. The wire loads (Cw_), vco_out, the DAC and
everything else stayed, so the rings ran at about the same frequency with K times the current. The
ISF kicks were K fC, to keep the same share of a ring node's charge. `--vlb-filter R,C` put R
(times rscale) from dac7's VLB output to the VCO's VLB pin and C (times cscale) from that pin to
VDD in the bench deck, with 0.55 fF of route on the new node. R carries no DC current (the
VCO's VLB pins are gates), so the tuning runs, which use the plain vco_deck, see the same DC
state without it. The ISF run started the filter's node at dac7's settled output (.ic). Its VLB
gain was read at the VCO's side: the step (20 uA instead of 2 uA) went into the filter's
capacitor, which ramps, and each window's rate was paired with that window's mean VLB. In the
.noise deck the VLB holding source sat on the VCO's side of R, and VLB's own noise was read
there with the hold released, so R's thermal noise came in through .noise. A small deck of
160 kOhm and 10 pF gave sqrt(4kTR) = 51.5 nV/rtHz at 27 C flat to the pole, so ngspice's .noise
does count it. The bench also printed R's own part (4kTR through the RC, dac7's output resistance
left out) as jitter_ps_vlb_filter_r, which is inside jitter_ps_dac_bias.

The runs were `signoff sim signoff/pennant.toml noise_study -D study_scale=K -D
study_filter=R,C --corner ss --out build/h/study/RUN -j 1` (RUN as in the table below), with K
of 1, 2 and 4 at 160 kOhm and 10 pF and K of 3, 4 and 6 at 320 kOhm and 20 pF (first as six
bench entries of these fixed settings, later the one bench noise_study with two variables). At ss (rscale 1.2, cscale 1.1) the poles are 75 kHz and 19 kHz.
Every figure is a schematic estimate of the noise bench, with junctions.

| run | K, filter | jitter | oscillator | VLB (R's part) | R1 | L(1 MHz) | P_vco | vco_fom_db |
|---|---|---|---|---|---|---|---|---|
| s4 (above) | 1, none | 13.44 ps | 9.06 ps | 9.85 ps | 1.17 ps | -75.3 dBc/Hz | 2.89 mW | -142.8 dB |
| k1 | 1, 160k 10p | 8.67 ps | 8.41 ps | 1.74 (1.58) ps | 1.09 ps | -75.6 dBc/Hz | 2.88 mW | -143.0 dB |
| k2b | 2, 160k 10p | 5.94 ps | 5.46 ps | 1.98 (1.80) ps | 1.17 ps | -79.6 dBc/Hz | 5.62 mW | -144.2 dB |
| k4b | 4, 160k 10p | 4.32 ps | 3.62 ps | 2.00 (1.82) ps | 1.17 ps | -83.2 dBc/Hz | 11.09 mW | -144.8 dB |
| k4cb | 4, 320k 20p | 4.14 ps | 3.89 ps | 0.73 (0.69) ps | 1.17 ps | -82.5 dBc/Hz | 11.09 mW | -144.2 dB |
| k3c | 3, 320k 20p | 4.68 ps | 4.45 ps | 0.73 (0.68) ps | 1.17 ps | -81.4 dBc/Hz | 8.36 mW | -144.2 dB |
| k6c | 6, 320k 20p | 3.39 ps | 3.07 ps | 0.73 (0.69) ps | 1.17 ps | -84.6 dBc/Hz | 16.55 mW | -144.4 dB |
| k4ct (tt) | 4, 320k 20p | 2.70 ps | 2.42 ps | 0.74 (0.72) ps | 0.87 ps | -85.8 dBc/Hz | 16.71 mW | -145.6 dB |

Run k4ct is the study at K = 4, 320 kOhm and 20 pF at tt (band 3, pole 25 kHz), for the figure of merit and the
power at the corner where rows `vco_fom` and `power` are judged.

Every run at ss tuned to band 1, as the unscaled VCO does. VCTRL for 4.0 GHz falls with K (0.414,
0.386, 0.375, 0.369 and 0.364 V at K = 1, 2, 3, 4 and 6) because the fixed loads (wires, vco_out)
weigh less, Kvco stays at 2.97..3.05 GHz/V and the VLB gain at -12.0..-12.5 GHz/V. The ICP code is 1 except in
k1, where the logic's rule picked 2 (14.2 uA) against 1 in s4 from nearly the same counts, which
is why k1's oscillator part (8.41 ps) lies below s4's (9.06 ps). The pump, reference, divider and
buffer parts stay under 0.4 ps in every run. CPU per run: k1 554 s, k2b 630 s, k4b 655 s, k4cb
663 s, k3c 647 s, k6c 667 s, k4ct 589 s.

What it says. The filter takes the VLB part from 9.85 ps to 1.7..2.0 ps, and then R's own noise
is nearly all of what is left. Above the pole R's noise falls as sqrt(4kT/R)/(2 pi f C), so a
larger capacitor (with R raised to keep the pole) is what lowers it, and 320 kOhm with 20 pF
leaves 0.7 ps. The oscillator's power buys a little more than 10 log10(K) in L(1 MHz) (4.1 dB at
K = 2 and 7.6 dB at K = 4 in the 10 pF runs), because the wire loads and vco_out stay fixed, but
the figure of merit moves by only 1..2 dB.

For row `jitter` (5 ps at ss) the design needs both changes. A filter of about 320 kOhm and 20 pF
on VLB, placed at the VCO's VLB pin, and an oscillator of three times today's cells (8.4 mW at
ss, the plan's 8 mW) give 4.68 ps in k3c. That margin of 0.3 ps is about what the extraction's
spread (below) moves the oscillator's part by, so four times (4.14 ps, 11.1 mW at ss) is the
safer choice. At tt that oscillator draws 16.7 mW (k4ct). The whole loop drew 4.69 mW at tt
against 4.32 mW of P_vco in run t4, so the rest is about 0.4 mW and the total would stay under
row `power`'s 20 mW. The loop itself was not run with a scaled VCO, whose gates load VCTRL and
VLB K times more. Row `jitter_stretch` (3.5 ps) needs six times the cells (3.39 ps in
k6c, 16.6 mW at ss), which would draw about 25 mW at tt by the k4ct ratio, so it is out of
reach by scaling inside the power budget. Row `vco_fom` (-150 dB at tt) is missed by 4.4 dB even
at four times (-145.6 dB), so it needs a better oscillator, not more current.

Note that k4b and k4cb carry the same oscillator and differ only in the filter, yet give
L(1 MHz) 0.6 dB apart (and the first K = 4 run with 1 fC kicks gave -83.5 dBc/Hz). We take about
0.5 dB as the ISF extraction's spread on the scaled copies. Their null steps were 4..6 % of the
kicks' rms step and the 2q pairs differed from the curve by 8..15 % of the rms h, against 2.3 %
and 3.6 % in k1.

## Attempt 3: the mended estimate

The bench as described above (ring nodes summed as currents with their ISF, injection gates
free, parts by device, flicker bounded) was first run on the design before the bias filters
(the last commit before them, 7bac0ef, with the slow node VLB as that section says). Runs
build/h/noise/base_tt and base_ss, `signoff sim signoff/pennant.toml noise --corner tt` (and
ss), schematic with junctions, every figure an estimate. The first estimate's figures of record
(the CI run of ad28a2a) stand beside them.

| figure | tt, mended | tt, first | ss, mended | ss, first |
|---|---|---|---|---|
| band, ICP code | 3, 1 | 3, 1 | 1, 2 | 1, 2 |
| jitter, 10 kHz..100 MHz | 10.50 ps | 8.61 ps | 15.50 ps | 12.73 ps |
| oscillator | 8.38 ps | 5.93 ps | 12.20 ps | 8.62 ps |
| coupling path | 1.00 ps | (held) | 1.93 ps | (held) |
| DAC and bias (VLB) | 6.18 ps | 6.18 ps | 9.29 ps | 9.29 ps |
| R1, pump | 0.86, 0.27 ps | 0.86, 0.27 ps | 1.09, 0.36 ps | 1.09, 0.36 ps |
| reference, divider and detector, buffer | 0.07, 0.03, 0.02 ps | the same | 0.07, 0.04, 0.03 ps | the same |
| L(1 MHz), free-running | -74.48 dBc/Hz | -78.15 dBc/Hz | -71.75 dBc/Hz | -75.37 dBc/Hz |
| L(1 MHz) with the ring's flicker at none | -75.70 dBc/Hz | | -72.72 dBc/Hz | |
| jitter with the ring's flicker at none | 10.08 ps | | 14.99 ps | |
| flicker (bound) of L(1 MHz) | 24.6 % | 2.2 % (t4) | 20.1 % | 0.7 % (s4) |
| coupling path of L(1 MHz) | 1.3 % | | 2.3 % | |
| P_vco, vco_fom_db | 4.32 mW, -140.18 dB | 4.32 mW, -143.86 dB | 2.89 mW, -139.20 dB | 2.89 mW, -142.82 dB |
| CPU (tuning, ISF, .noise, pump) | 478 s (60, 403, 11, 4) | 586 s | 527 s (109, 399, 13, 6) | 626 s |

The mended estimate is worse by 3.6..3.7 dB of L(1 MHz), of which 1.0..1.2 dB is the flicker's
bound and 2.5..2.7 dB the white part. The white part rose because the largest sources reach
both sides of a node with the same sign at the instants where they are strongest. At ss the NB
branch (NBN, NBP, NC1, RCB and RCA) gives 84 % of the white part at 1 MHz, as the review's
frozen-state run found. Its noise is mirrored into the tail, the loads and the injection tail,
which pushes current into p and n together, and at those instants h_p and h_n have the same
sign. For cell a1's NBN at tt, the sum over all twelve nodes gave 1.85 to 1.99 times the sum of
its a1p-alone and a1n-alone parts at six of the eight instants (1.10 at the other two), where
powers would give 1.00. The review's frozen-state figure took h_n = -h_p, which cancels all such
noise. The measured ISF is not that antisymmetric: its common part (h(theta) + h(theta + 1/2)) / 2
has 21 to 22 % of the difference part's rms at ss (isf_parts on run base_ss's kicks), and it
is largest at those instants. The single-node check holds the method: with h on a1p alone the
new deck gave the first estimate's h^2 S at every instant to 1e-4.

The coupling path (both N-path filters with their clock generators and the injection buffers)
gives 1.3 % of L(1 MHz) at tt and 2.3 % at ss. Its noise reaches the rings through static
switches here (above), so this share is an estimate of its order. It is below the review's hand
estimate of 0.5..1 dB on the oscillator's part (12..26 %).

### With the bias filters, before the scaled cells

Main's first step of the new VCO (e0bfe27) carried the bias filters (Rnb 100 kOhm and Cnb
20 pF in every cell, vlbf's 320 kOhm and 20 pF) with the first-cut cells and the N-path cells at
three times their size. Runs build/h/noise/m2_tt and m2_ss of this bench on it (schematic,
estimates; m1_tt before them had vlbf's capacitor started wrong, see below):

| figure | tt (m2_tt) | ss (m2_ss) |
|---|---|---|
| band, VCTRL, ICP code | 3, 0.403 V, 1 | 1, 0.394 V, 1 |
| Kvco, nbf gain (six cells) | 3.05, 26.2 GHz/V | 2.97, 21.5 GHz/V |
| jitter, 10 kHz..100 MHz | 2.76 ps | 4.46 ps |
| oscillator, coupling path | 2.40, 0.59 ps | 4.05, 1.09 ps |
| NB filters' resistors, VLB filter's resistor | 0.77, 0.26 ps | 0.82, 0.25 ps |
| DAC and bias (VLB), R1, pump | 0.10, 0.87, 0.28 ps | 0.14, 1.17, 0.37 ps |
| L(1 MHz), free-running | -84.36 dBc/Hz | -81.38 dBc/Hz |
| P_vco, vco_fom_db | 4.50 mW, -149.89 dB | 3.04 mW, -148.61 dB |
| flicker (bound), coupling path of L(1 MHz) | 20.8 %, 4.3 % | 18.2 %, 6.1 % |
| cpu_s | 508 | 565 |

The filters alone take the jitter at ss from 15.50 to 4.46 ps: the DAC's part falls from 9.29 to
0.14 ps, and the oscillator's from 12.20 to 4.05 ps, because the NB branch no longer reaches
the mirrors above 80 kHz. The NB filters' own resistors give 0.8 ps, as the review's budget
expected for 20 pF a cell.

### The new VCO

Main 1678ede carries the new VCO: every VCO cell at three times the first cut (fins and
repeated capacitors x3, resistors /3, wire loads unchanged), the NB mirror ratio halved, the
bias filters with their bypass, and the bands re-centred on the final N-path cells. Runs
build/noise/ss (`make noise`, which drew doc/img/phase_noise_ss.png from it) and
build/h/noise/new_tt (`signoff sim signoff/pennant.toml noise --corner tt`), the bench as of
02cf1b2 (3 fC kicks), schematic with junctions, every figure an estimate.

| figure | tt (new_tt) | ss (build/noise/ss) |
|---|---|---|
| band, VCTRL, ICP code | 3, 0.409 V, 1 (17.2 uA) | 1, 0.409 V, 2 (14.2 uA) |
| f0 in the ISF run | 4.0099 GHz | 4.0116 GHz |
| Kvco, nbf gain (six cells) | 3.02, 26.0 GHz/V | 2.94, 21.1 GHz/V |
| jitter, 10 kHz..100 MHz | 1.88 ps | 2.51 ps |
| oscillator | 1.33 ps (50 %) | 1.97 ps (62 %) |
| coupling path | 0.48 ps (6.4 %) | 0.72 ps (8.2 %) |
| NB filters' resistors | 0.79 ps (18 %) | 0.73 ps (8.5 %) |
| VLB filter's resistor | 0.26 ps (1.9 %) | 0.22 ps (0.7 %) |
| DAC and bias (VLB) | 0.10 ps | 0.12 ps |
| R1, pump | 0.87, 0.27 ps | 1.08, 0.35 ps |
| reference, divider and detector, buffer | 0.07, 0.03, 0.02 ps | 0.07, 0.04, 0.03 ps |
| jitter with the ring's flicker at none | 1.82 ps | 2.43 ps |
| L(1 MHz), free-running (the vco's own, filters' resistors in) | -87.99 dBc/Hz | -86.44 dBc/Hz |
| flicker (bound), coupling path of L(1 MHz) | 15.3 %, 6.5 % | 16.4 %, 9.4 % |
| P_vco | 13.16 mW | 8.79 mW |
| vco_fom_db | -148.86 dB | -149.07 dB |
| ISF's common part against its difference part, a1, a2, a3 | 22, 31, 39 % | 19, 20, 29 % |
| worst double kick off the curve, null step against the kicks' rms | 9.6 %, 0.05 against 10.7 mrad | 17.5 %, 0.36 against 16.6 mrad |
| CPU (tuning, ISF, .noise, pump) | 574 s (89, 459, 18, 7) | 622 s (157, 441, 19, 5) |

![phase noise by source at ss](../img/phase_noise_ss.png)

Rows `jitter` (5 ps at ss) and `jitter_stretch` (3.5 ps at ss) are met by this estimate, with
2.5 ps and 1.0 ps of margin. Row `vco_fom` (-150 dB at tt) is missed by 1.1 dB. In the ring's
own part the load bias (NG0, NGD), the loads (NPB1, NPB2) and the tail (NTB) now lead: at ss
they give 13 + 13 + 12 + 11 + 8 % of its white part at 1 MHz, the input pair 16 %, the N-path
filters' resistors about 8 %. The NB filters' resistors are the largest single part after the
oscillator at tt, and R1 (1.08 ps at ss) is now as large as either of them.

What the coupling buys. The same estimate with the injection cut (`noise_noinj`, run
build/h/noise/new_noinj_tt, tt, 549 CPU-s) gives 2.20 ps against 1.88 ps, L(1 MHz) -86.21 against
-87.99 dBc/Hz and vco_fom_db -147.15 against -148.86 dB (P_vco 12.96 against 13.16 mW), so the
coupling buys 1.8 dB of L(1 MHz), 1.7 dB of FoM and 0.32 ps of jitter at tt. With the injection
cut, its path still adds 0.63 ps: the filters' resistors load ring A's first stage directly,
and the buffers' outputs carry common-mode noise into ring A's injection pair.

### With the pump at 0.75x (clean-clone CI run of 4ceceb8)
The pump's recentring (doc/notes/pump.md) moves the loop's ICP codes to 3 at tt and 4 at ss.
The noise bench in the clean-clone CI run of 4ceceb8 (estimate, schematic) gives 2.56 ps at ss
(oscillator 2.01, R1 1.10, NB filters' resistors 0.76, coupling path 0.73, pump 0.34, VLB
filter's resistor 0.22, DAC and bias 0.12 ps), L(1 MHz) -86.41 dBc/Hz at 8.79 mW, and 1.90 ps
at tt with L(1 MHz) -87.95 dBc/Hz at 13.16 mW and vco_fom_db -148.82 dB. CPU 1122 s at ss and
1035 s at tt, beside the rest of the sign-off run. noise_noinj at tt (`make noise-noinj`, run
build/noise/noinj_tt on adbe737, 1085 CPU-s) gives 2.21 ps, -86.21 dBc/Hz at 12.96 mW and
-147.15 dB, as before the pump's change to within 0.01 ps.

## Problems met

- `.noise` at held bias points: ngspice's gmin and source stepping found no operating point
  from the second instant on. Its messages named the MOS capacitors on CK's loads (obuf's and
  the divider cell's clock pins, singular in DC), and its transient op then stopped with a step
  too small on the clock generator's squarer input (xvco.xga.g0). Holding CK, CKB and the injection gates as
  well, with rshunt 1 GOhm, solves every instant in about 3 CPU-s. The injection gates now
  reach their held voltage through 1 kH, which solves as well and leaves them free in `.noise`.
- Band 1 at ss moved 0.22 % within 8..11 ns of power-up, so the sweep's first level failed its
  settling check; the sweep now settles 12 ns before its first window.
- Kicks of 0.2 fC (the first runs, among them t2, s2 and n2) gave steps of about 0.6 mrad rms
  at tt against 0.16 mrad read where no kick was (numerical edge noise at a 1.25 ps step, and the last kick's tail), and the
  pairs' h(2q)/h(q) ranged 0.43..1.29. The kicks became 1 fC (3 fC on the 3x cells), and each pair is compared with
  the class's curve at the pair's own phase, because a pair lands about 0.015 cycles apart.
- The first runs of the scaled copies (k2 and k4, 1 fC kicks on rings of twice and four times the
  capacitance) had null steps of 7 % and 4 % of the kicks' rms step and pairs 17 % and 13 % off
  the curve. The kicks now scale with K (runs k2b and k4b). L(1 MHz) moved by 0.0 and 0.3 dB.
- The first run on the filtered design (m1_tt) drifted 1.8 % in frequency over its 70 ns, which
  bunched the kicks between 0.6 and 0.8 of the cycle and put a 2q pair 221 % of the rms h off
  the curve. The VCO runs on its own supply node (vddv, behind a 0 V source that measures
  P_vco), which the deck's initial conditions left at zero: vlbf's capacitor to VDD therefore
  started charged to 0.29 V, vlbf jumped to 0.99 V with the supply, NBP turned off and NB fell
  to 0.30 V, dragging nbf through its 2 us filter. vddv now starts at VDD, and the bench fails
  when a class's kicks leave more than a quarter cycle unsampled.
- ngspice lists some BSIM-CMG noise parts twice under one name (id, igd and igs), and the raw
  reader keeps each copy, so the parts still add up to the total (checked to 0.1 % for every
  plot, or the bench fails).
