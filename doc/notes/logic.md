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

## First write after the harness's start lost
The cases waited three REF cycles after `Harness.start` before their first write, because start
returned on the edge where rst_n rose while the REF domain leaves reset through two flops; a
caller that wrote at once would lose its write. Fix: start returns two edges after the release,
and tests/logic/harness_checks.py writes NDIV and LOCKWIN at once and reads them back
(tests/test_cosim.py).

## A failed case looked like a crash under pytest
cocotb's runner calls sys.exit when a test fails, but only when PYTEST_CURRENT_TEST is set, so
a failed case became a CosimError in pytest and a counted failure everywhere else. Fix: cosim.run
hides that variable from the runner for the run; the harness checks hold one test that fails on
purpose and must come back as a failure.

## The caller's sys.path kept the test module's folder
The runner hands the simulator this process's sys.path as PYTHONPATH, so cosim.run put the test
module's folder and the project's root on it, and left them there for the rest of the caller's
run (a module called model or plant in that folder would shadow others). Fix: restored after the
run, and a test compares sys.path before and after.

## The ramp cost 185 CPU-s a corner
The first harness wrote VC_HI, VC_LO and CNT every cycle and built cocotb's LogicArray for each
of the eleven outputs, about 370 us a REF cycle, so 2 x 250000 ramp cycles would take about
185 CPU-s at every corner and again under the model fault. Fix: inputs are written only when
they change, the outputs are read as the simulator's bit strings, the plant checks the table
range once a cycle, and the ramp reads STATUS every 64 cycles: about 150 us a cycle, 77 CPU-s
for the ramp (build/logic/ramp_full).

## Bandwidth 7.32 MHz at ff: the loop gain counted on the wrong side of VPRE
The model bench at ff (build/model/ff2, model on schematic tables) gave 7.31..7.32 MHz at N = 14,
16 and 18 against the 4.0..7.0 MHz of the bandwidth row. Those N lock near VCTRL 0.32 V, below
VPRE, with ICP code 2. The tuning curve at ff and -40 C bends: Kvco/f is 0.78 /V from VL to VPRE,
0.69 /V from VPRE to VH and 0.84 /V at 0.32 V. The calibration always counted from VPRE to VH,
so below VPRE it saw the smaller slope and kept a code too high. Fix: the far count is taken on
the side of VPRE where the loop will lock, at VH when the kept band's VPRE count is at most the
target and at VL when it is above. An end band's check at its far tap is that same count, and
after an end band's DAC step the side is decided again from the new VPRE count. The rule and its
reasons are in doc/logic.md.

The new logic case gain_cal_lock_side bends the nominal curves 0.25 /V steeper below VPRE. On the
earlier RTL it fails (ICP 2, 7.42 MHz with the lock at 0.31 V, build/gaincal/cases_old), and on
the new one it passes (ICP 0, 5.52 MHz). end_band_over_2 and _6 cover the end band counted at VL
and the side changed by the DAC step. The logic bench gave failures = 0 (build/gaincal/logic1).

Model bench figures, bandwidth and peaking over N = 12..18 at the corner's temperature:

| corner | run | bandwidth | peaking | ICP codes |
|---|---|---|---|---|
| ff, -40 C | build/gaincal/ff1 | 5.35..6.31 MHz | 1.00..1.09 dB | 1 (N = 12, 13, 14, 16, 18), 2 (15, 17) |
| tt, 25 C | build/gaincal/tt1 | 4.74..5.89 MHz | 0.92..0.96 dB | 2, and 3 at N = 12 |
| ss, 125 C | build/gaincal/rows_ss (see below) | 4.56..5.44 MHz | 0.90..1.11 dB | 2 (N = 13, 18), 3 |

The model bench at ss stopped twice in its DAC sweep (build/gaincal/ss1 and ss2, dac_vlb_t-40:
timestep too small at node en, with the dac7 netlist then in the tree), so the ss figures are
the RTL run around the tables of the earlier run build/model/ss3 with the bench's own cold starts
and loop_figures (build/gaincal/rows_ss, no simulation of the blocks). There the DAC step of N =
18 moves the lock below VPRE (0.236 V with DAC 127), and the gain is counted again at VL. The
model bench's runs took 515 CPU-s at ff and 481 at tt.

## The DAC's end step overshoots at ff and 125 C
On the tables of build/gaincal/ff1 at 125 C, N = 12 keeps band 7, which counts over the target
even at VL, so the DAC steps to 0. The DAC's span at code 0 is now 0.823 of code 64 (0.867 in
build/model/ff2), so the loop locks at VCTRL 0.568 V, beyond VH, with 2.38 MHz and 1.81 dB of
peaking (model). The earlier RTL gives the same lock point, so the gain rule is not the cause.
The bandwidth row is taken at the corner's own temperature (-40 C at ff) and is met, but this
loop is outside the window it was calibrated in until tracking moves the DAC. The fix is in the
next section.

## Half step first, and the window check on every band
The same tables showed a second miss at 125 C: N = 14, 16 and 18 locked at 0.466, 0.474 and
0.460 V, beyond VH (0.452 V), with 4.17..5.01 MHz and up to 1.26 dB. There the bands leave gaps
inside VL..VH at DAC 64 (band 7 ends at 3.47 GHz at VH, band 6 starts at 3.56 GHz at VL), and only
the end bands' far counts were checked. Fix: the far count of every kept band is the window
check, and a miss steps the DAC half-way toward the end on that side (32 or 96), then to the end
(0 or 127), each followed by a new count at the same tap, before cal_fail. The half step moves f
by 8 % at ff and 125 C and the rest by 10 %, both under the window's 11 %, so neither carries a
lock across the window.

Cold starts at N = 12..18 at 125 C around build/gaincal/ff1's tables (`pennant.closedloop`,
model on schematic block tables), before (build/gaincal/ends_ff1_125) and after
(build/endstep/ff1_125):

| N | before: DAC, VCTRL, bandwidth, peaking | after: DAC, VCTRL, bandwidth, peaking |
|---|---|---|
| 12 | 0, 0.568 V, 2.38 MHz, 1.81 dB | 32, 0.354 V, 5.49 MHz, 1.07 dB |
| 13 | 64, 0.342 V, 5.66 MHz, 1.06 dB | the same |
| 14 | 64, 0.466 V, 5.01 MHz, 1.13 dB | 96, 0.340 V, 5.68 MHz, 1.06 dB |
| 15 | 64, 0.363 V, 5.32 MHz, 1.09 dB | the same |
| 16 | 64, 0.474 V, 4.17 MHz, 1.26 dB | 96, 0.347 V, 5.60 MHz, 1.06 dB |
| 17 | 64, 0.362 V, 5.34 MHz, 1.09 dB | the same |
| 18 | 64, 0.460 V, 4.37 MHz, 1.22 dB | 96, 0.335 V, 5.72 MHz, 1.05 dB |

At ff and -40 C the codes and figures did not change (build/endstep/ff1_m40). On build/model/ss3's
tables at 125 C the check also moved N = 12, 16 and 18, which had locked at 0.245, 0.254 and
0.236 V, below VL (0.257 V), to 0.369, 0.378 and 0.322 V with the DAC at 32, 32 and 96, and
4.56..5.43 MHz with 0.90..1.10 dB over N = 12..18 (build/endstep/rows_ss). The logic bench has
three new cases on `model_ff_hot`, these tables typed in at 125 C: dac_half_step, dac_full_step
and band_gaps_ff_hot. All three fail on the earlier RTL (build/endstep/cases_old) and pass on the
new one, and the bench gave failures = 0 (build/endstep/logic1). end_band_over_6 now locks with
the DAC at 32 instead of 0, so its expected codes were changed to match.

## Lock declared on a loop that slips 0.5 %
The lock rule took four windows with every |e| <= 1 and the sum within one count. Over four
windows of 64 a slip of 0.2 % moves FB by 0.51 Tref, which one FB count can't resolve, so a
loop slipping 0.5 % passed now and then: pinned 0.5 % slow after lock at N = 16, the flag rose
21 times in 200 windows, and pinned 0.3 % fast 19 times (review R19, R29). Drift tracking and
the move to RUN both act on that flag. Fix: lock now also needs the last four of six good
windows to pass as one gated count of the first divider cell (N/2 pulses a FB period), within
(N/2 + 1)/4 counts, about a third of Tref; doc/logic.md has the rule and its resolution. Four
separate counts would not do: the counter is read only while it stands still, and each gap can
lose a pulse, at every gap on a slow slip. The cases pinned_0p3_no_relock, pinned_0p5_no_relock
and slip_after_calibration fail on main's RTL (build/lg/old_new_tables) and pass on the new one
(build/lg/logic3). Loss of lock still runs on the FB rule alone, so lol_slow_slip keeps its
figure: 449 cycles on both RTLs on the generated tables (build/lg/old_slip, build/lg/logic3),
257 on both on the earlier typed-in ones (build/lg/try3). The price is two windows: the logic
bench's cold starts went from 2.93 to 3.44 us, and the model bench's cold_start row at tt from
2.948 to 3.46 us (build/lg/model_tt, R3 starts up to 4.23 us where the DAC takes its half step),
at ss from 3.716 to 4.228 us (build/lg/model_ss) and at ff from 3.204 to 3.716 us
(build/lg/model_ff). The model bench took 396, 325 and 442 CPU-s.

## The first check failed on the pull-in at the release
The first version started the gated count with the first window after the release. At N = 16
and 18 it read 943 against 936 (seven pulses, 0.9 Tref): the detector pulls in up to one Tref
of phase in the first few tens of cycles after the release, which the FB windows don't see. Lock
then came a check later, at 3.96 us, and dac_full_step (4.15 us before) ran past 5 us, as did
N = 16 in band_gaps_ff_hot through the acquisition's time-out (build/lg/try2, on the earlier
typed-in tables). Fix: two good windows lead each check. Every cold start of the logic bench then
locked on its first check, 861 cycles (3.44 us) after the CTRL write (build/lg/try3).

## Register writes while the logic ran
Window ends were compared for equality with LOCKWIN read live, and NDIV was taken in every
state. LOCKWIN written from 64 to 32 at window timer 40 ran the timer past 32 to 255 and raised
loss of lock on a locked loop, and NDIV written during the first fast count or the band search
changed the count's target halfway. Fix: the lock detector latches each window's length at its
start and ends it on reaching or passing it, and NDIV writes are refused (STATUS bit 4) from
BIAS until the loop has locked or timed out. lockwin_write_locked, ndiv_write_fast_count and
ndiv_write_search fail on main's RTL (184 reads of loss of lock, both NDIV writes taken;
build/lg/old_new_tables) and pass on the new one (build/lg/logic3).

## The plant's first cell counted 8 pulses a FB period
`Plant.cell_rate` gave 8 first-cell pulses a FB period for N of 16 and up and 4 below, where a
2/3 chain's first cell gives N/2 rounded down (func_fcnt judges the same). Nothing counted with
HOLD2 low before the lock checks, so no figure moved. Fix: (N // 2) / N pulses a VCO cycle, with
tests/test_plant.py's known answer at N = 18 changed from 8 to 9 pulses a period.

## pump_in_preset on the measured preset
With the preset's measured 160 Ohm x rscale the arm without PDRST moved the counts by only
1.58 at most (k1_tt's tables), where the case asked for 2. The pump's current through the
preset's resistance pulls VCTRL off the tap by I x R, about 3.7 mV at 23 uA, which a count
shows only as about 1.5 counts. Fix: the case judges VCTRL's mean over each count against the
tap: within 0.5 mV with PDRST (0.001 mV), at least 1 mV without (3.27 mV, build/lg/logic3).
The counts with PDRST are still judged within 1.5 (0.56).

## Tracking cases on the generated tables
On k1_tt's tables both tracking cases failed, on this RTL and on main's (build/lg/logic3). The
8 % drift was chosen for Kvco/f 0.65 /V: at 0.80 /V the drift up left VCTRL inside the window
(0.400 to 0.308 V) so the DAC never stepped, and the drift down ended with VCTRL 1.5 mV over VH
while the DAC was still stepping (64 to 110, one code 0.14 % of f, one step each 564 cycles).
Fix: each case takes its drift from the tables at its own lock point, enough to carry VCTRL
past the window's edge (VL when faster, VH when slower, half the hysteresis beyond) and then
16 DAC codes more. On the k1 tables that is +12.2 % and -4.9 %. Both pass, with the DAC at
64 to 57 and 64 to 88 and VCTRL ending at 0.275 V and 0.424 V (build/lead/logic2).

## No DAC step crosses VPRE on the generated tables
The DAC cases were scaled for build/gaincal/ff1's tables, on which band 7 at N = 12 missed at
VL. On k1_ff's tables at 125 C it passes at DAC 64, so both cases now take their scale from the
tables (the target placed between band 7's f at VL with the two DAC codes). k1_ff's DAC steps
from 32 to 0 by 5.2 % of f, less than VL to VPRE (7.3 %), so no step moves the lock across VPRE
and the count at the other tap after a DAC step (GAIN_FAR) lost its case. Fix: dac_full_step
widens the DAC to the first cut's span at ff and 125 C (code 0 at 0.823 of code 64) and keeps
its four far counts (VL, VL, VL, VH); it locked at 0.381 V with the DAC at 0 in 1166 cycles
(4.66 us, build/lg/logic3).

## FBYP raised only from reset
With the bias filters in the plant (VLB's RC and NB's in every cell, 6.4 and 2 us at tt), a
logic that raises FBYP only from reset leaves the filters in for every later calibration.
Checked on a copy of the RTL whose FBYP stays low once RUN is reached, around the plant on the
k22 cases (cases run by `pennant.cosim`, build/h/logic/old_fbyp_k22): a restart from RUN after
tracking had left the DAC at 90 (the oscillator then saw code 85.8) ran the band search and the
fast counts with f 3.2 % off the DAC's code, and VCTRL then moved 22.1 mV between 2 and 20 us
after the lock flag; a re-enable after 50 us in IDLE raised EN with VLB still at VDD behind the
filters, which the plant refuses. Fix: FBYP is high in every state but RUN and MANUAL. On the new
RTL the same cases see f within 0.0001 % in every count and 0.07 mV of VCTRL after the flag
(restart_from_run_dac90, reenable_after_idle, build/h/logic/bench).

## LOCKWIN taken at any value
LOCKWIN was taken from 0 to 255 (values under 8 acted as 8). Below 64 the gated count is short
enough for a 0.2 % slip to pass, and above about 146 a lock 140 mV from VPRE cannot raise its
flag inside the acquisition's 1024 cycles, since the first window is lost and lock needs
windows 2 to 7. Fix: writes outside 64..96 are refused with STATUS bit 4, which NDIV already
used. On the plant, LOCKWIN 96 from a lock at 0.4905 V raised the flag 673 cycles after the
release (seven windows), 350 cycles inside the time-out (far_start_lockwin_highest,
build/h/logic/bench). Three cases that wrote out-of-range values changed with it:
fb_on_ref_edge runs its 10^4 windows at 64 cycles in place of 8 (76 CPU-s of the bench's 133),
lockwin_write_locked goes from 96 to 64 with the timer at 80 in place of 64 to 32 at 40, and
registers writes 80.

## Tracking's over-step with the filters' lag
On the plant with the filters, tracking with its 2 us hold-off ended 3 codes past the codes that
bring the settled lock inside the comparator's release level in both tracking cases (8 and 23
codes needed, 11 and 26 taken) and never stepped back (build/h/logic/bench, k22 cases). That is
the review's estimate of 3..4 codes.

## The filters lag even bypassed
The interface's first cells put NB's 20 pF on the cell's 4-fin diode. Bypassed, NB then followed
a VLB step from DAC 64's level to code 32's in 200 ns to 1/e and 856 ns to 1 % at tt (85 ns to
1/e with Rnb shorted outright: the diode's own impedance), so the band search after a restart
from DAC 90 still saw a sixth of the step, and the 25-cycle settle after a DAC step in EDGE more
than half (build/h/logic/byp_tau). On the earlier k14 cases with those time constants added for
the run, restart_from_run_dac90 saw 0.59 % of f in the search and dac_half_step picked ICP 2 for
7.34 MHz (build/h/logic/bench2). The
cells at 3x (24-fin diode, 16-fin switch) settle in 39 ns to 1/e and 133 ns to 1 % at tt, 58 and
201 ns at ss (bypass_t* in build/model/k22_tt, k22_ss), and the cases pass on them. The model
bench measures these time constants at every corner and the plant applies them while FBYP is
high, so a slower bypass shows in the cases again.

## MANUAL from IDLE
MANUAL lowers FBYP, so MANUAL entered straight from IDLE starts the oscillator with VLB coming
from VDD through the filters (about 30 us to settle). The plant can't run from there and stops,
so the registers case, which enters MANUAL from IDLE, runs on the tables without the filters.
The loop still locks in MANUAL once the bias has settled; the host that wants the codes at once
should calibrate first and enter MANUAL from RUN.

## The far start at ss checked on the phase tail
The model bench's far start (the oscillator scaled at the release so that N = 16 locks 140 mV
above VPRE) took 5.508 us at ss against the cold_start row's 5 us, in the clean-clone CI run of
4ceceb8 and in run build/model/k22_ss. A trace of the same start on k22_ss's tables showed why:
the pull-in ends with a last slip that leaves 1.9 ns (about half a Tref) of phase error, which
then decays with R1 C1 (574 ns at ss). The two leading windows were already good during the
tail, since the FB count moves only where the phase crosses zero, so the first check began on
it, read 947 against 944 with a tolerance of 2, and the flag came one check (256 cycles) later.
A smaller C1 shortens the tail but its peaking reaches 1.47 dB at ff for 0.75 x C1, against 1.5;
leading windows that start over on a window that moved the count did not help, since the tail moves no
count. Fix: three leading windows. On the k22 tables (closedloop, cold starts only) every start
now locks on its first check: the far start at 3.97 / 4.74 / 3.97 us at tt / ss / ff, every
other start 3.40..4.48 us; at ss, locks 105..170 mV from VPRE take 4.48..4.99 us, where the
first cut took up to 5.76 us. Every start takes one window (0.256 us) more, and LOCKWIN's top
falls from 96 to 80, where the acquisition's 375 cycles and eight windows still fit the
time-out (make logic, run build/logic/bench: every case passes, dac_full_step 4.92 us,
far_start_lockwin_highest 641 cycles from the release at LOCKWIN 80).
