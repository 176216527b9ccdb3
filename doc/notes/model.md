# Model bench: block tables, loop figures and the logic around the model

Status: the bench `model` (pennant/modelbench.py) runs through at tt, ss and ff and meets its
rows there; it takes 400..560 CPU-s a run against 300 (see CPU below). The figures below name
their runs (build/model/ and build/m14/, schematic blocks, the sampled model, the RTL through
cocotb).

## What it measures
Every figure of the model comes from the blocks at the corner, measured at -40 and 125 C
through signoff's header and netlist. The model is linear in temperature between the two.

| table | run | points |
|---|---|---|
| VCO, every band at VPRE, DAC 64 | `bands_t-40`, `vco_t125` | 8 a temperature |
| VCO over VCTRL (0, 0.2 V, VL, VPRE, VH, 0.5 V, VDD) in the band nearest 4 GHz at -40 C | `vco_t*` | 7 |
| DAC: VLB of every code | `dac_vlb_t*` (DC sweep of dac7) | 128 |
| DAC: f at the VLB of codes 0, 64, 127 in the same band | `vco_t*` | 3 |
| pump I(VCTRL), UP and DN, ICP code 3 | `pump_t*` (DC sweep) | 0..VDD in 25 mV |
| pump current of every ICP code at VPRE | `pump_t*` | 8 |
| divider count at N = 12 and 18, 4.5 GHz, the corner's temperature | `divider_count` | 2 |
| preset: the taps, and C1's node and VCTRL from 0 V with PRESET high | `preset_t*` (transient, 150 ns) | 1 |
| detector reset: pfd into cp, REF 50 ps ahead, then FB 50 ps ahead | `pfd_t*` (transient, 7.4 ns) | 2 |
| window comparators: VCTRL ramped 0.5 mV a REF cycle across VH and VL, up and down | `wcomp_t*` (transient, 354 ns) | 4 trips |
| the dac bench's seeds: VLB at code 64, then every code of the one that moves most | `seed_vlb_t*`, `dac_seedK_t*` | 11, 128 |

At -40 C a first transient steps through the bands at VPRE, and the band nearest 4 GHz is then
measured over VCTRL and at the DAC's ends; at 125 C one transient does both. VCTRL is driven
through 100 Ohm, and a window waits 0.8 ns after a VCTRL step and 1.3 ns after a band or VLB
step. With the 1 kOhm drive of the first version the frequency needed 2.5 ns, which was the
source's RC (about 0.3 ns), not the VCO. A window holds 4.5 periods (the first temperature's
frequency sets the second's windows), and a window whose first and last periods differ by more
than 0.4 % fails the run. The first transient knows no frequency yet, so it plans 1.5 ns for
bands 0..2 and 2.65 ns for bands 3..7 (4.5 periods down to 3 and 1.7 GHz). Neither plan can stop
the bench when the oscillator is slower than expected. If a window holds fewer than the four
rising edges the measurement needs, the transient runs once more as far as the last short
window, each window of the repeat lengthened to at least 4.5 periods at 0.8 of the rate
measured over its point's settling and window (the vco bench's rule, doc/notes/vco.md). A point
with fewer than two edges over that span fails the run, and so does a window still short in the
repeat. The bench prints resized_runs.

Two slow effects of the coupled rings set the order of the points. From the kick the
frequency rings for about 8 ns at ss (band 1 at 0 V: 3.17, 3.08, 3.14 GHz at 2, 4 and 6 ns,
within 0.03 % of its final 3.122 GHz by 10 ns), so each transient waits 7 ns and starts with
points only the band search reads. A large step of VCTRL (0.7 to 0.27 V) leaves a tail of
0.3..0.4 % that lasts nanoseconds, while steps of 0.07..0.2 V settle within 0.5 ns, so VCTRL
rises from 0 to VDD in order. In the earlier order, with VL measured right after VDD, the check
of band 5's step from VPRE to VH was 5.9 % off in run tt6 and 2.2 % in tt7, and the bandwidth at
tt moved by up to 0.6 MHz between the two runs; in order it is 0.5 % off (tt9).

Every other band's tuning curve is its VPRE frequency times the measured band's curve, and the
DAC's ratio f(code)/f(64) is taken for every band and VCTRL. The bench checks both at the hot
end against the tables (`sep_*` figures): the step from VPRE to VH of the band of N = 12 was
0.5 % (tt9), 1.5 % (ss3) and 1.4 % (ff2) smaller in the tables than measured, and DAC code 0 at
VH 1.2..1.6 % low.

## Measured constants
Nothing of the model is typed in any more: the preset, the detector's reset and the window
comparators are measured at the corner at both temperature ends, and the tables carry one value
a temperature (`model.Tables.at`, linear in between), which the plant takes at its own
temperature.

The preset run holds UP and DN off and raises PRESET with PSEL 00, from VCTRL and C1's node at
0 V, with the comparators and the VCTRL devices of the six oscillator cells on VCTRL. The taps
are read at the end. The model's one resistance from the tap to each filter node is the one for
which `model.Filter` comes within 2 % of the step as late as the slower of the two nodes did
(`fit_preset_ohm`). The detector run applies one comparison each way into the pump, checks
that the leading input's pulse is the longer by the 50 ps skew, and takes the shorter pulse
(the reset). The model takes the mean of the two ways. The comparator run starts each ramp 1 mV
short of the ideal threshold on the side the output holds, so a trip before it fails the run.
Each trip is the mean of VCTRL at the REF edges before and after the output changed (good to
0.25 mV). The centre and hysteresis of each comparator follow, and the model takes the mean of
the two hysteresis values.

| corner, temp | preset | settle to 2 % | taps VPRE / VL / VH | reset, REF / FB leading | VH / VL centre | hysteresis HI / LO |
|---|---|---|---|---|---|---|
| tt -40 | 159.4 Ohm | 39.0 ns | 0.3507 / 0.2704 / 0.4311 V | 38.3 / 38.9 ps | 0.4303 / 0.2695 V | 9.0 / 9.5 mV |
| tt 125 | 165.6 Ohm | 40.5 ns | 0.3501 / 0.2707 / 0.4295 V | 37.3 / 37.9 ps | 0.4303 / 0.2695 V | 9.0 / 9.5 mV |
| ss -40 | 195.4 Ohm | 52.6 ns | 0.3329 / 0.2568 / 0.4090 V | 46.9 / 47.3 ps | 0.4088 / 0.2560 V | 9.0 / 8.5 mV |
| ss 125 | 202.9 Ohm | 54.6 ns | 0.3319 / 0.2569 / 0.4069 V | 46.3 / 47.2 ps | 0.4088 / 0.2560 V | 9.0 / 8.5 mV |
| ff -40 | 126.7 Ohm | 27.9 ns | 0.3686 / 0.2842 / 0.4530 V | 31.6 / 32.1 ps | 0.4518 / 0.2830 V | 10.0 / 10.5 mV |
| ff 125 | 131.6 Ohm | 29.0 ns | 0.3683 / 0.2849 / 0.4518 V | 30.6 / 31.0 ps | 0.4518 / 0.2830 V | 10.0 / 10.5 mV |

Runs build/m14/tt2, build/m14/ss2 and build/m14/ff2 (`signoff sim signoff/pennant.toml model --corner C`,
schematic). The typed-in values they replace were 160 Ohm x rscale, 32.3 / 38.0 / 27.4 ps
(func_pfd before the junction areas), the ideal ladder ratios and 10 mV. The detector's reset
is 5..9 ps longer than that func_pfd figure at every corner.

## Rows
Bandwidth and peaking come from python-control (`model.linear_view`, the third-order loop with
the half-period sampling delay as a sixth-order Pade approximant). They are taken at every
N = 12..18 from the band, DAC, ICP code and VCTRL that the RTL's calibration left 500 REF cycles
after its lock flag, with that ICP code's measured current. Cold start and the ramp are
pennant_ctrl in Icarus around the plant on the same tables (pennant/closedloop.py): cold start
at N = 12, 16, 18 at both ends, and at N = 18 with band 0 scaled so that the lock lies as far
from VPRE as the window check lets it (`far_lock`). A start that does not lock joins the bench's
problems, the five R3 starts across one band step too.

Each ramp locks at one end with tracking on, holds 10 us and moves the temperature to the
other end in 1 ms. There are four of them. Two go both ways at the N (12..18) whose band, at
the VCTRL where N locks, drifts most at fixed codes (`ramp_choice`). One goes up on the tables
of the dac bench's seed whose VLB at code 64 moves most over temperature against the nominal
DAC (the dac bench's own sweep deck and seeds, at both ends; the VCO's f(VLB) points widened
to hold that seed's codes). The compensated oscillator drifts too little for any of these to
leave the window at tt and ss, so the fourth starts from a lock 3 mV inside the preset's tap at
the edge toward which an end band drifts (`edge_choice`: band 0 near VH or band 7 near VL, the
oscillator scaled for N = 16). The row's figures are the worst of the four. Each ramp prints the
DAC's codes and the VCTRL range:

| corner | N, band (drift) | up | down | seed | edge |
|---|---|---|---|---|---|
| tt | 13, 4 (0.60 %) | DAC 64..64, 0.306..0.314 V | 64..64, 0.306..0.314 V | seed1: 64..64, 0.348..0.354 V | band 0 up (1.20 %): 64..74, 0.424..0.435 V |
| ss | 12, 3 (0.51 %) | 96..96, 0.364..0.374 V | 96..96, 0.364..0.374 V | seed1: 64..64, 0.272..0.277 V | band 7 up (0.81 %): 58..63, 0.252..0.261 V |
| ff | 17, 5 (0.97 %) | 64..64, 0.406..0.418 V | 64..64, 0.406..0.418 V | seed1: 64..74, 0.446..0.457 V | band 0 up (2.38 %): 66..81, 0.446..0.457 V |

The DAC steps in the edge ramp at every corner and in the seed's ramp at ff. At ss the edge ramp
holds band 7 scaled by 2.71 (the end band that drifts toward its edge there), at tt and ff band 0
scaled by 0.64 and 0.48. Each step of the DAC moves the phase: the ramp's peak error is 2.0 % of
Tref at tt and ff in the edge ramp
against 0.02..0.09 % where the DAC holds still; at ss the edge ramp gives 1.84 %.

| corner | bandwidth | peaking | cold start | ramp error | LOL flags | run |
|---|---|---|---|---|---|---|
| tt | 5.10..6.11 MHz | 0.94 dB | 2.95 us | 2.00 % | 0 | build/m14/tt2 |
| ss | 4.63..5.40 MHz | 1.09 dB | 3.72 us | 1.84 % | 0 | build/m14/ss2 |
| ff | 5.05..6.30 MHz | 1.12 dB | 2.95 us | 1.97 % | 0 | build/m14/ff2 |

The far-lock start locked 78 mV (tt), 75 mV (ss) and 81 mV (ff) above VPRE and took 2.95 us. The
specification's case asks for a lock 140 mV from the preset, which this calibration never
leaves: its window check counts at the preset's VL and VH taps (80 mV either side of VPRE at
tt) and steps the DAC whenever the lock lies beyond one of them, so every lock it accepts lies
within 80 mV (84 mV at ff) of VPRE. A start from 140 mV needs a case that bypasses the
calibration, which this bench does not have.

In the clean-clone CI run of commit 547bb2e (before the constants were measured, one ramp up
and back at N = 16) the figures were 5.27..6.02, 4.66..5.42 and 5.75..6.47 MHz, 0.93..1.10 dB,
2.95..4.10 us and 0.05..3.54 % at tt, ss and ff.

The first runs of this bench (tt9, ss3, ff2, before the loop-gain count moved to the lock's
side) gave 4.85..6.43, 4.56..5.43 and 5.82..7.32 MHz.

The ICP code the calibration picks moves between 2 and 3 from one N to the next at tt, which
spreads the bandwidth over 4.85..6.43 MHz there.

The planted pump slip (tests/faults/cp_mirror.patch, Icp x1.9) moves the bandwidth at tt to
8.97..10.40 MHz and the peaking to 2.60 dB (run build/m14/fault_tt, a copy of this tree with the
patch applied, `signoff sim ... model --corner tt`; not run at ss or ff): the calibration
measures Kvco, not Icp, so nothing takes the slip up.

## The VCO at 3x with its bias filters (runs build/model/k22_*)
The bench reads the bias filters from the simulated netlist (vlbf's Rf and Cf, vco_cell's Rnb
and Cnb at the corner's rscale and cscale) and measures two things about them, each on vlbf and
one vco_cell with its signal ports tied (the cell that filter_state uses), VLB driven through
dac7's output stand-in. Bypassed, VLB steps from DAC 64's level to code 32's with FBYP high
(`bypass_t*`): the time each filter node takes to 1/e, NB's to 1 %, and each node's DC level at
both codes. At FBYP's fall (`fbyp_t*`, from the bypassed operating point, FBYP falling in 20 ps
at 4 ns) each filter node steps by the switches' charge: its mean over 2 ns from 1 ns after the
fall less its mean over 2 ns before it. Each step goes to f through that node's own DC change
and f's between DAC 64 and code 32 (the band nearest 4 GHz at VPRE, from the oscillator tables),
and the larger of the two is FBYP's step. All of it goes into tables.json, from where the plant
applies each DAC code through the two RCs in series (bypassed, through the measured time
constants) and adds FBYP's step to both nodes at its fall. The cold starts gain `far_140mv` (the
oscillator scaled at the release so that N = 16 locks 140 mV above VPRE), and the ramps one from
that lock (`from_490mv_*`, the way in which the band slows at fixed codes, so the drift pushes
VCTRL further out).

| corner | filters (us) | bypassed, vlbf / NB to 1/e / NB to 1 % (ns) | steps of vlbf / NB at FBYP's fall | FBYP's step in f | run |
|---|---|---|---|---|---|
| tt | 6.4, 2.0 | 12.3 / 39.4 / 133 | -1.61 / +6.89 uV | +0.0048 % (NB's; VLB's +0.0007 %) | build/model/k22_tt |
| ss | 8.45, 2.64 | 16.4 / 58.1 / 201 | -0.75 / +6.32 uV | +0.0036 % (VLB's +0.0002 %) | build/model/k22_ss |
| ff | 4.61, 1.44 | 9.0 / 26.2 / 85.8 | -2.47 / +7.78 uV | +0.0061 % (VLB's +0.0013 %) | build/model/k22_ff |

The first form of FBYP's step ran the whole oscillator twice, with FBYP held and with it
falling, and compared f over 12..16 ns windows after the fall. It gave -0.0064 % at tt and
-0.0011 % at ss (falls at 60 and 20 ns), against a resolution of about 3e-5 of f (the
period-to-period numerical noise of the edges), and one pair took 665 and 1027 CPU-s at tt and
ff, which put the ff run past the bench's 30 minutes before its closed loop. The nodes' steps on
the small circuit take about 12 CPU-s with the bypass run, and they agree with func_vlbf's
figures from the six cells and dac7 (+0.005..+0.007 %, doc/notes/vco.md) in sign and size; the
pair's figures had the other sign at twice its resolution. What the small circuit leaves out is
the rings' switching coupled onto NB's node once the bypass opens.

| corner | bandwidth | peaking | cold start | far start at 140 mV | ramp error | LOL flags | CPU-s | run |
|---|---|---|---|---|---|---|---|---|
| tt | 5.05..6.10 MHz, ICP 3 | 0.93 dB | 3.46..3.72 us | 3.72 us | 0.42 % | 0 | 1338 | build/model/k22_tt |
| ss | 5.11..5.40 MHz, ICP 4 | 1.09 dB | 3.46..5.51 us | 5.51 us (missed) | 0.53 % | 0 | 1195 | build/model/k22_ss |
| ff | 5.14..6.54 MHz, ICP 2..3 | 1.11 dB | 3.14..3.72 us | 3.72 us | 0.33 % | 0 | 1631 | build/model/k22_ff |

The three ran side by side with func_div, noise_noinj and the whole loop at ss on 8 cores. Of
each run's CPU the oscillator tables took 665 / 558 / 863 s and the closed loop (cold starts and
five 1 ms ramps through the cocotb harness) 525 / 505 / 512 s. The ICP codes now sit inside 2..6
at every corner, where ff picked 0..1 before the pump went to 0.75x (doc/notes/pump.md). The far
start at ss misses the cold_start row: the loop pulls VCTRL 140 mV in about 0.4 us, but the phase
error then decays with R1 C1 (574 ns at ss against 435 at tt), and the flag comes 512 cycles
(two four-window fast counts) after that of a start near VPRE. The lock detector now leads each
check with three good windows instead of two (doc/notes/logic.md): on the same tables every start
locks on its first check, the far start in 3.97 / 4.74 / 3.97 us at tt / ss / ff and every other
start in 3.40..4.48 us (cold starts only, closedloop on the k22 tables).
The ramp from the lock at 0.49 V brought VCTRL back inside VH 70.7, 97.3 and 45.6 us after the
flag at tt, ss and ff (DAC 69..98, 69..110 and 69..95, VCTRL at most 0.486 V), with no
loss-of-lock flag.

## Failures met

### The -40 C tables at ss took their filters' start from 125 C
The first k22_ss run ended in cal_fail at N = 18, -40 C: band 0 seemed to reach only 4.195 GHz
at VH with DAC 64, well short of the vco bench's figures there. dacbench.filter_points, which
gives each table run's bias filters and N-path filters their start, ran at the corner's own
temperature (125 C at ss) for both tables, so the -40 C runs started 10 % away from their
state and measured inside the settling. It now runs at the table's temperature (its runs are
named filter_points_t-40 and _t125), and the rerun locks N = 18 at -40 C with DAC 64.

### The ramps left the DAC at its code
Runs tt1 and ss1 (build/m14/): the ramps both ways at the N of the largest drift (0.60 % at tt,
0.51 % at ss over 165 C) and the ramp on the worst seed moved VCTRL by 5..10 mV and never
stepped the DAC. Cause: the oscillator is compensated, and a lock near VPRE sits 35 mV or more
inside the window, while the seeds add at most 5 mV of VLB over temperature. Fix: the fourth
ramp from a lock at the window's edge in the end band that drifts toward it (tt2, ss2, ff2), which
steps the DAC 5..15 codes at every corner.

### The comparators' ramp stopped at ff
Run ff1: `wcomp_t-40` stopped at 302 ns with 'timestep too small' on REF, at the 20 ps step, with
VCTRL near the LO trip. Cause: a near-balanced latch decision with the step that coarse. Fix:
1 fF on every node (cshunt, as func_wcomp has it); at ff/-40 C the trips are then the same to
1 uV as at 10 ps without it, and a run that still stops is repeated once at the corner's step.

### Bandwidth 7.32 MHz at ff
Runs ff1 and ff2: N = 14, 16 and 18 lock at VCTRL 0.32 V with ICP code 2 and give 7.31..7.32
MHz. At ff/-40 C the tuning curve bends: the chords give Kvco/f 0.78 /V from VL to VPRE and
0.69 /V from VPRE to VH (over f at VPRE), and the table's local slope at 0.32 V is 0.84 /V. The
calibration counts between VPRE and VH, so it sees the smaller slope and keeps code 2; code 1
(13.5 % less current) would give about 6.3 MHz there. Fix: not in this bench. Either the calibration counts across the window
where the loop will lock (VL to VH), or the VCO's curve is straightened at ff. The row stays
pending.

### The feedback divider passes CKIN through at 125 C (tt, 4.5 GHz)
Run tt2 (`divider_count` at tt and 125 C, TMAX 5 ps) counted 6 CKIN periods between FB edges at
N = 12 and 9 at N = 18. The first cell (div_tspc23) does not divide: its output ck1 follows
CKIN, one rising edge for every CKIN edge. The same deck at 125 C with a 1 ps step fails the
same way, and at 25 C with 5 ps it divides by 2, so the time step is not the cause. At ss and
125 C the bench's own run (ss3) counts 12 and 18, and at tt/25 C and ff/-40 C too. Cause: not
found; the cell is not this bench's. The bench counts at the corner's own temperature, so this
case is outside its runs and stands in signoff/pending.

### CPU over the 360 s a corner
The first run through (tt1, TMAX 5 ps) spent 434 CPU-s on the tables alone: two transients a
temperature with 2.5..3.5 ns of settling and 2..3.5 ns windows, and the pump as one operating
point a level. Shorter settling and windows, DC sweeps for the pump and the checks at one
temperature brought the tables to 293 CPU-s (tt4). The shared TMAX then went from 5 to 2.5 ps
(pennant/blocks.py, for the stops at ff) and the start wait from 4 to 7 ns for ss. The whole
bench took 444 CPU-s at tt (tt9), 408 at ss (ss3) and 460 at ff (ff2), two runs at a time on a
loaded machine: the VCO tables 248..291, the closed loop 92..107 (77 of them the 1 ms ramp),
the divider's count 36..45, pump and DAC 16..21.

### CPU over the 300 s a run
The budget is at most 300 CPU-s a run at every corner. The measured constants and the ramps
made it longer, and it is still over. CPU-s as the bench prints them (runs build/m14/tt2, ss2,
ff2, two runs at a time on the shared machine):

| part | tt | ss | ff |
|---|---|---|---|
| VCO tables (three transients) | 216 | 180 | 282 |
| closed loop (17 starts, four 1 ms ramps) | 180 | 183 | 179 |
| divider count | 27 | 23 | 37 |
| comparators, both ends | 25 | 24 | 26 |
| the dac bench's seeds | 15 | 5 | 5 |
| pump, DAC, preset, detector | 30 | 22 | 26 |
| whole bench (cpu_s) | 496 | 440 | 557 |

The comparators' ramps started as 122 REF cycles at the corner's 5 ps step (55 CPU-s a
temperature). Each ramp now starts 1 mV short of its threshold, so 88 cycles do, and they run at
20 ps with 1 fF on every node (12 s). The ramp at 50 ps stopped on REF's edge at tt, and at 20 ps
without the 1 fF it stopped at ff/-40 C near a trip. The plant's lookups of the DAC's
equivalent code are cached (34 us a REF cycle, from 79). The closed loop spends about 190 us a
REF cycle, of which the plant takes 34, so the rest is the cocotb harness around the RTL. The
oscillator transients take about 2.5 CPU-s a simulated nanosecond, and their 110 ns are three
starts of 7 ns, 33 points with 0.8..1.3 ns of settling and windows of 4.5 periods. Per-period
analysis of tt2's runs shows VCTRL steps settling to 0.1 % in 0.8..1 ns and band steps in
1.3..2.5 ns, so the settles have no slack to give. What remains is to start the second and third
transients from a state of the first (the start's 7 ns, three times) and a cheaper harness
loop for the ramps; neither is done, and the bench stands over budget.

The oscillator table's transients at different VLB (vco_t*, vco_t*_vlb*) share nothing, so they
now run side by side, four at a time, and the cold starts and each ramp take a co-simulation of
their own, three at a time (pennant/closedloop.py). This moves wall time, not CPU. The model
bench at tt on 40af131 (run build/m1 in a worktree, beside the loop bench and another model
bench) printed every figure as the clean-clone CI run of d6f51ee did, ramps and cold starts
included, in 1323 s of wall time and 2205 CPU-s. The same bench on ec5d7c3, one run at a time,
printed 1573 CPU-s (run build/c1, the machine nearly to itself): side by side on this machine
each run costs more CPU (cpu_vco_s 1229 s against 833 s for the same decks).

### The DAC's points inside one run with the bias filters
The first run on the bias filters' interface (build/h/logic/model_if_tt, tt, the cells before
their 3x scaling) measured the DAC's f at codes 0, 64 and 127 as 3.8875, 3.8838 and 3.8865 GHz
at -40 C, flat and not monotone, where the earlier tables had 3.507..4.167 GHz. Its ramp from a
lock at 0.49 V then walked the DAC from 69 to 127 and VCTRL stayed at 0.487..0.490 V. Cause: the
table transient stepped VLB between points, but NB's 20 pF follows a VLB step over hundreds of
ns even with the bypass on (1/e in 200 ns at tt, 1 % in 856 ns, bypass_t25 in build/h/logic/byp_tau),
so every DAC point was measured at DAC 64's bias. Fix: each VLB level other than DAC 64's
takes a transient of its own, its filters started at that level (`table_run`, NB from
`dacbench.filter_points`), as the dac bench already does.

## The DAC sweep stopped at ss, -40 C
In the clean-clone CI run the model bench stopped at ss in its DAC table (`dac_vlb_t-40`):
the DC sweep of the code failed at code 21 ("timestep too small", node en), so no row at ss
was measured. The deck switched every bit at once between integer codes. It now takes the dac
bench's own sweep (`dacbench.code_bits`: each bit ramps between codes, steps of a quarter code,
reltol 1e-5, and one retry with rshunt if it still stops) and keeps the integer codes. With it
the bench ran through at ss (`signoff sim signoff/pennant.toml model --corner ss`,
build/bench/model_ss, schematic tables, model rows): bandwidth 4.29..5.26 MHz, peaking at most
1.05 dB, cold start 3.72 us, ramp 0.068 % of Tref with no loss-of-lock flag, 342 CPU-s.
