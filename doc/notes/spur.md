# Reference spur: the spur bench

The spur bench (`pennant/spurbench.py`, bench `spur`, row `ref_spur`) holds the loop in lock
with the detector, pump, bias, filter and window comparators as transistors, and turns VCTRL's
ripple at the reference and its harmonics into the sideband at the output. Signoff runs it once
for each fout of the row (3.0 and 4.5 GHz, N = 12 and 18) at every corner. Every figure here is
schematic: transistor netlists with estimated wire loads, no extraction, around a bench-only
stand-in for the oscillator and divider.

## How the bench works

### The oscillator's gain and the lock voltage

The bench first measures the transistor VCO at the corner, with the vco bench's own deck (bias,
dac7 at code 64, the whole VCO, CK into the divider's first cell and the output buffer with its
corrector into the pin). One transient visits four VCTRL levels in one band: VPRE and VPRE
+-0.05 and +-0.15 V (scaled with VDD/0.7 V). A cubic through the four frequencies gives the
lock voltage at fout and Kvco there.

The band is picked cheaply. A band plan names the first band to try: the vco bench's floors
(band 0 at 0.20 V, a fixed ratio a band) over a share of 0.86 at tt, 0.88 at ss and 0.84 at ff,
which is what runs a4, a5, b_ss45 and b_ff45 below measured at VPRE. If the frequency measured
at VPRE, stepped by the floors' ratio, says a neighbour lies nearer fout, that band is measured
too, and of the bands measured we keep the one whose lock voltage lies nearest VPRE. So most
points cost one oscillator run, and a point that falls between two bands costs two (ss at
3.0 GHz, where band 2 locks near 0.23 V and band 3 near 0.43 V).

Some settings differ from the vco bench, because the spur needs Kvco to a few percent and not f
to 0.1 %. The step is twice the vco bench's (10, 8 and 6 ps at ss, tt and ff), which moved Kvco
by 1.6 % and f by 0.35 % at tt (runs a2 and a5) for half the CPU. The two halves of a window
must agree within 1 % instead of 0.2 %, because the rate still wobbles by about 0.2 % 7 ns
after power-up at ss, and 1 % of f moves the lock voltage by about 10 mV. The first window
starts 6 ns after power-up and each later one 1 ns after its VCTRL step (three time constants
of the 1 kOhm and 0.3 pF that drive VCTRL), where the vco bench waits 7 and 2.5 ns.

### The locked loop

| block | in the loop run |
|---|---|
| bias, pfd, cp (ICP code 3), lf, wcomp | transistors, as instanced in ip/top/pll.sp, with pll.sp's routes on their nets |
| REF | 250 MHz, 15 ps edges, through 100 Ohm and its route |
| VCTRL's load | six copies of the VCO cell's VCTRL devices at their operating nodes (`VCTRL_LOAD` of the model bench), the comparators' inputs, the route |
| VC_HI, VC_LO | a logic input each |
| NBIAS | the gate of dac7's 2-fin tail copy |
| oscillator and divider | FB's phase: V(dph) integrates Kvco (VCTRL - Vlock) / N (a B-source into 1 F), and FB = VDD/2 (1 + tanh(100 sin(2 pi (fref t + dph)))), which gives 14 ps edges, through 200 Ohm into FB's route and the detector's input |

No 4 GHz waveform sets the time step, so the largest step is 200 ps. FB has no breakpoints of
its own, and a 100 ps step across its edge moved single phase errors by up to 7 ps (run a3) and
stopped a run at ff with "timestep too small" on a falling edge (run k_ff_3.0e9). So a marker
source on its own node puts a breakpoint every 10 ps from 40 ps before to 20 ps after each REF
edge, rising and falling, and the bench fails if any FB edge falls less than 10 ps inside that
span.

The run starts from an operating point with VCTRL and C1's node held at the lock voltage, the
bias block's nodes at `Blocks.reference_state`, FB's phase at zero and the detector's and
comparators' latches held idle. FB's first edge comes 12 ps before REF's, near where the loop
settles. We first started with `uic` instead. Every node without a linear capacitor then
started wrong, and the devices' charges took 0.62 mV off VCTRL in the first step. The
comparators' threshold taps also started at zero, and they charge through 265 kOhm onto 0.2 pF
(about 50 ns). Which of the two moved the figures was not separated. Those runs settled at -7.3..-9.3 ps with 4..9 uV at fref, half of what the same points give
from the operating point (runs a4, a5, b_ss45, b_ff45, i_ss_4.5e9 and i_ff_3.0e9 against
j_ss_4.5e9 and k_tt_4.5e9).

The loop runs 16 reference cycles to settle and 8 more that are judged. The judged window is
split into halves of four cycles, and the loop counts as settled only when the static phase
offset (FB less REF, mean over the half) agrees within 0.5 ps and VCTRL's mean within 0.1 mV
between the halves. Otherwise the bench fails.

### From ripple to sideband

VCTRL's tone at k fref (k = 1, 2, 3) is a Fourier sum over the eight whole periods, with VCTRL
taken as straight between the simulator's points, so that a constant gives exactly nothing over
whole periods. Before the sum, the line through each period's mean is taken off, since a ramp
left in would read as a tone of its rise a period over pi k. A tone of A_k peak volts gives
beta = Kvco A_k / (k fref) and a sideband of 20 log10(beta / 2) dBc at k fref offset. The bench
prints `ref_spur_dbc` once for each k and signoff judges the worst. For example, 1 mV at
250 MHz with 3 GHz/V is beta = 0.012 and -44.4 dBc.

The measurement code has its known answers and failures in tests/test_spurbench.py: tones of
known level at each harmonic, a tone at the wrong harmonic, a pulse train, a drift, the FM
conversion and its factors of two, truncated windows, windows that are not whole periods,
garbled samples, the settledness check with unequal halves in both orders, the step marks, the
lock point and the rate check.

### The pump inside the reset pulse

The bench saves the channel current of the UP switch (Nsu1) and the DN switch (Nsd1) and finds
the reset pulses in the window (UP and DN both above VDD/2). It prints the weakest pulse's peak
current against the pump's DC current at the lock voltage (`Blocks.pump_iv`), and the charge
through each switch from 60 ps before to 60 ps after the pulse as a width at the DC current
(up_on_ps, dn_on_ps). No row judges them.

## Figures

Runs s_C_F, each `signoff sim signoff/pennant.toml spur --corner C --at fout=F --out
build/h/spur/s_C_F` on commit f0a6481 (schematic, two runs side by side). Runs r_C_F on
dc6dd36, which left the bench's own Python CPU out of cpu_s, printed the same figures to the
last digit. Every row point is met, the worst at ff and 4.5 GHz, about 43 dB inside the limit
of -33 dBc.

| corner | fout | band (runs) | lock voltage | Kvco | static offset | ripple p-p | tone k = 1, 2, 3 | sideband k = 1, 2, 3 |
|---|---|---|---|---|---|---|---|---|
| tt | 3.0 GHz | 5 (1) | 0.4057 V | 2.276 GHz/V | -11.38 ps | 0.122 mV | 19.6, 1.13, 6.81 uV | -81.0, -111.8, -99.7 dBc |
| tt | 4.5 GHz | 2 (1) | 0.3963 V | 3.529 GHz/V | -11.64 ps | 0.125 mV | 19.2, 1.14, 6.68 uV | -77.4, -107.9, -96.1 dBc |
| ss | 3.0 GHz | 3 (2) | 0.4315 V | 2.017 GHz/V | -9.51 ps | 0.111 mV | 17.1, 0.98, 6.01 uV | -83.2, -114.1, -101.8 dBc |
| ss | 4.5 GHz | 0 (1) | 0.3781 V | 3.355 GHz/V | -11.80 ps | 0.092 mV | 14.8, 1.10, 5.29 uV | -80.0, -108.7, -98.5 dBc |
| ff | 3.0 GHz | 7 (1) | 0.3056 V | 2.798 GHz/V | -12.79 ps | 0.165 mV | 16.9, 0.67, 5.70 uV | -80.5, -114.6, -99.5 dBc |
| ff | 4.5 GHz | 4 (1) | 0.3338 V | 4.225 GHz/V | -12.57 ps | 0.169 mV | 19.4, 0.87, 6.61 uV | -75.7, -108.7, -94.6 dBc |

The static offset is FB less REF. FB leads by 9.5 to 12.8 ps at every point, so DN runs that
much longer than UP each cycle, which balances the charge that the rest of the loop puts into
VCTRL in a period (the pump's mismatch, leakage, the comparators' kickback). Which of them
dominates was not traced. The fundamental sets the worst sideband at every point.

The pump inside the reset pulse (same runs; DC at the lock voltage, peak and on-time in the
weakest pulse of the window):

| corner | fout | reset pulse | UP DC, peak | UP on-time | DN DC, peak | DN on-time |
|---|---|---|---|---|---|---|
| tt | 3.0 GHz | 32.8 ps | 22.5, 51.2 uA | 43.7 ps | 22.5, 33.9 uA | 43.7 ps |
| tt | 4.5 GHz | 32.6 ps | 22.6, 52.3 uA | 44.0 ps | 22.5, 33.5 uA | 44.0 ps |
| ss | 3.0 GHz | 40.7 ps | 16.7, 23.7 uA | 50.3 ps | 15.1, 26.2 uA | 55.4 ps |
| ss | 4.5 GHz | 39.7 ps | 17.2, 31.1 uA | 54.0 ps | 15.9, 25.8 uA | 58.1 ps |
| ff | 3.0 GHz | 28.4 ps | 30.6, 81.3 uA | 39.3 ps | 30.6, 40.2 uA | 39.1 ps |
| ff | 4.5 GHz | 28.8 ps | 30.5, 75.1 uA | 38.6 ps | 30.5, 42.7 uA | 38.5 ps |

In every pulse both switches reach and pass their DC current, and each passes the charge of
its DC current over more than the pulse's width, so the pump is fully on inside the reset
pulse at every corner. The peaks above DC come in the first picoseconds of the pulse, as the
switch turns on. At ss UP and DN differ by 8 to 10 % at these lock voltages (0.38 and 0.43 V).

Two scratch runs at the worst point (ff, 4.5 GHz, commit dc6dd36 with one constant changed, not
kept as benches) show what the run's length and step do to the figure: with a 20 ps largest
step the fundamental reads -75.685 dBc against -75.686 (run x_tmax20_ff_4.5e9), and with 48
settling cycles in place of 16 it reads -75.631 dBc (run x_settle48_ff_4.5e9).

## CPU

Each run's cpu_s is every simulator run it started (one thread each) and the bench's own
Python, with two runs side by side on a machine that the other benches' runs shared (runs
s_C_F):

| corner | 3.0 GHz: oscillator + loop + Python = total | 4.5 GHz: oscillator + loop + Python = total |
|---|---|---|
| tt | 20.2 + 14.9 + 1.5 = 36.6 s | 17.4 + 18.4 + 1.5 = 37.3 s |
| ss | 33.7 + 13.0 + 1.7 = 48.4 s (two bands) | 18.0 + 15.1 + 2.4 = 35.6 s |
| ff | 26.8 + 16.5 + 1.6 = 44.9 s | 23.1 + 16.9 + 1.6 = 41.6 s |

The six add 244 CPU-s, all under 60 s a run. The loop's part holds the pump's I(V), the
references' operating point and the loop run (24 reference cycles, 3300 to 3600 points, about
4 ms a point). The oscillator run is one transient of the whole VCO, 15.7 ns at 4.5 GHz and
19 ns at 3.0 GHz. With 36 settling cycles at a 100 ps step and oscillator settles of 7 and
1.5 ns the bench took 75.1 and 67.3 CPU-s at ff (runs l_ff_3.0e9 and l_ff_4.5e9).

## The settled loop against the spur bench
The spur bench holds the loop at the static offset where its own loop settles within 16 cycles
(FB 9.5 to 12.8 ps ahead of REF in the runs above). A reading of the loop bench's settling runs
found that loop ending 22 ps ahead at ff, and the ripple over its last cycles gave -66.6 dBc at
ff and -69.2 dBc at tt against this bench's -75.7 and -77.3 dBc, 9 dB more (both far inside
-33 dBc). The loop bench now prints the same figures from its settling run: the mean error over
its 20 judged cycles (`settled_offset_ps`), VCTRL's tones over its last eight whole periods with
their sidebands at the lock point's Kvco (`settled_spur_k1_dbc` and so on, by this bench's own
code), and the plant's mean error over the same cycles (`plant_offset_ps`). Benches share no
results, so this bench can't print the loop bench's figures beside its own. They stand side by
side here instead.

The difference is the step's tail, not a different static offset. The settling run starts 10 %
of Tref off, and after its overshoot the error creeps back with the filter's zero (R1 C1 =
435 ns at tt, about 110 reference periods). Over 20 cycles it spreads by under 0.1 % of Tref,
which the loop bench counts as settled, while its mean still sits tens of ps from the static
offset. In run build/h/loop/t1_tt (tt, 4.0 GHz, ICP code 1, schematic) the judged cycles'
mean is -25.1 ps, and the plant, which has no leakage and a reset overlap that nets
0.04 uA x 39 ps, has -19.5 ps over the same cycles, still moving 0.2 ps a cycle. The loop's own
static part is the difference, about -5.6 ps. Its ripple gives -71.6 dBc at k = 1 (42.4 uV),
where a loop at its static offset puts only that part's charge into VCTRL each period.

| run | corner, fout | ICP code | mean error over the window | of it the step's tail (plant) | sideband k = 1 |
|---|---|---|---|---|---|
| loop bench, build/h/loop/t1_tt | tt, 4.0 GHz | 1 | -25.1 ps | -19.5 ps | -71.6 dBc |
| loop bench, build/h/loop/v_tt (3x VCO) | tt, 4.0 GHz | 1 | -24.1 ps | -19.3 ps | -72.0 dBc |
| loop bench, build/h/loop/v_ss (3x VCO) | ss, 4.0 GHz | 2 | -20.1 ps | -27.6 ps | -74.9 dBc |
| loop bench, build/h/loop/v_ff (3x VCO) | ff, 4.0 GHz | 0 | -21.9 ps | -12.5 ps | -70.1 dBc |
| spur bench, build/h/spur/v_ff_4.0e9 (3x VCO) | ff, 4.0 GHz | 3 | -12.50 ps (its static offset) | none | -76.4 dBc |
| spur bench, build/h/spur/v_ff_4.5e9 (3x VCO, row point) | ff, 4.5 GHz | 3 | -12.57 ps (its static offset) | none | -75.7 dBc |

The spur bench's runs v_ff_* are `signoff sim signoff/pennant.toml spur --corner ff --at
fout=F` on 77b8b40; 4.0 GHz is no row point and was run only to stand beside the loop bench's
4.0 GHz. At ss the plant's tail is the larger, so the difference there is of the other sign.
The spur bench runs at ICP code 3 and the loop bench at the logic's code, which this table does
not separate from the tail.

So this bench's figure is the settled loop's, and the loop bench's is an upper bound reached
only while a step's tail lasts, which is part of normal tracking but not of the locked state
that the row describes.

## What it leaves out

- The oscillator is linear about the lock voltage in the loop run (VCTRL's ripple is under
  0.2 mV peak to peak), and the divider has no delay or jitter of its own.
- VLB and the supply are quiet: dac7's ripple and the VCO's supply path (0.84 % of f for 1 % of
  VDD, doc/notes/vco.md) are not modelled.
- The pump's DC current comes from a separate operating point at the lock voltage, so the
  pulse figures compare a transient with a DC value at the same VCTRL.
- Not run: the temperature ends at each corner (each corner runs at its own temperature),
  doubled wire loads, mismatch seeds, and ICP codes other than 3.
