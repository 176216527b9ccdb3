# CPU time of the loop bench

Measured here, one ngspice thread a run, from the simulator runs that the bench started. In the
whole-loop form the bench prints cpu_blocks_s (the band search, the three-level oscillator run
and the pump's I(V)), cpu_start_s (open-loop settling, its snapshot and the probe), cpu_loop_s
(the 300 ns closed loop) and cpu_total_s. In the two-run form it prints cpu_blocks_s,
cpu_settle_s (the settling run with its operating point and probe), cpu_ten_s (the ten
transistor cycles with their snapshot) and cpu_total_s.


## CPU budgets by bench
Each bench's CPU a run as it printed it, in two clean-clone CI runs (`bash .ci/run` on a fresh
clone with an empty HOME, 8 cores). The run of 2d2eb91 finished its spec check except the model
bench at ff, which stopped on a failed operating point of the DAC's seeds at -40 C, and was then
stopped before its faults. The run of e882dc2 has that point mended and is the run of record.
During the first 9 minutes of its spec check one more model bench ran beside it. Its benches
printed 20 to 45 % more CPU than the same benches in the run before, on the same code (vco
149..189 s against 104..135 s), so the machine's load moves these figures by that much.

| bench | runs | budget a run | run of 2d2eb91 | run of e882dc2 |
|---|---|---|---|---|
| loop (two runs each) | tt, ss, ff | 800 s | 960, 842, 1358 s | 1224, 1070, 1606 s |
| vco | six | 150 s | 104..135 s | 149..189 s |
| dac | six | 60 s | 32..69 s | 41..87 s |
| model | tt, ss, ff | 300 s | 480, 438 s (ff stopped) | 568, 531, 670 s |
| duty | twelve | 60 s | 31..43 s | 41..52 s |
| logic | one | - | 46 s | 61 s |

The loop's parts in the run of e882dc2 (tables, ten cycles, settling run): tt 218, 403, 599 s;
ss 177, 320, 569 s; ff 302, 545, 756 s. The settling run now has 263 transistors instead of 159
(dac7, wcomp, obuf and dcc are no longer stand-ins) and runs 84..95 reference cycles, as long as
the plant says the error needs to settle, where 75 were run before. The tables are the model
bench's own code at the corner's temperature and replace the bench's own block runs.

The model bench takes its oscillator tables (164..255 s in runs k14_*) and the closed loop's
cold starts and four 1 ms ramps (about 174 s, most of it the cocotb harness at about 190 us a
REF cycle). The vco bench sweeps every band at one control level and then the other, starting
from its own operating point (doc/notes/vco.md). The dac bench's sweeps no longer fall into gmin
stepping (doc/notes/dac7.md), and the duty bench runs as long as its corrector rings
(doc/notes/obuf.md).

The clean-clone CI run of e882dc2 took 47 minutes of wall time and 10,708 CPU-s (178 CPU-minutes: 10,669 s user, 40 s system), faults' reruns included, and exited 2. That is over the 150 CPU-minutes set for it in the plan. Its spec check met every row it measured, but its faults check failed: capbank_cross stopped unsettled at three points instead of missing band_overlap (doc/notes/vco.md has the cause and the fix, made after that run).

## The spur, duty_mc and noise benches
Each was first run alone, with other benches' runs sharing the machine, as `signoff sim` at one
point at a time. The reworked corrector settles in 12..40 ns, so the duty bench's runs are
shorter too.

| bench | runs in CI | budget a run | CPU-s a run | runs |
|---|---|---|---|---|
| spur | tt, ss, ff at 3.0 and 4.5 GHz | 60 s | 35.6..48.4 s, 244 s in all | build/h/spur/s_* |
| duty_mc | tt at 3.0 and 4.5 GHz, 20 seeds each | 300 s | 228.8, 246.5 s | build/h/duty/mc2 |
| noise | tt, ss | 900 s | 535, 579 s (the ISF transient 436..441 s) | build/h/noise/t4, s4 |
| duty | twelve | 60 s | 17.9..32.6 s, 275 s in all (459 s before the rework) | build/h/duty/final |

Together they add about 1530 CPU-s (26 CPU-minutes) to CI, and the duty bench gives back about
180 s, against the 40 CPU-minutes planned for them.

## The clean-clone CI run of 1b495e0: the machine to itself
The same benches (the commits after ad28a2a add a study option to the noise bench and docs),
`bash .ci/run` on a fresh clone with an empty HOME, 8 cores, nothing else running: 46 min 39 s
of wall time and 12,802 CPU-s (213 CPU-minutes: 12,761 s user, 41 s system), exit 0, SIGNOFF
OPEN, faults 4 of 4 caught, every figure the same as in the run of ad28a2a. The spec check took
1559 s, set by the loop bench at ff, and the faults 1137 s.

| bench | runs | budget a run | CPU-s a run |
|---|---|---|---|
| loop | tt, ss, ff | 800 s | 1137, 997, 1557 |
| vco | six | 150 s | 124..156 |
| dac | six | 60 s | 33..73 |
| model | tt, ss, ff | 300 s | 563, 523, 671 |
| duty | twelve | 60 s | 22..26 |
| duty_mc | two | 300 s | 235, 251 |
| spur | six | 60 s | 36..59 |
| noise | tt, ss | 900 s | 546, 563 |
| logic | one | | 49 |

This is the run of record. It is 23 CPU-minutes over the 190 and 1.7 minutes over the 45 minutes
of wall time. The loop and model benches carry most of the excess (loop_cpu, model_cpu), and
the wall time is the loop bench at ff plus the faults' reruns of the model bench.

## The clean-clone CI run of ad28a2a: spur, duty_mc and noise in CI
`bash .ci/run` on a fresh clone with an empty HOME, 8 cores, timed by /usr/bin/time: 60 min 54 s
of wall time and 14,579 CPU-s (243 CPU-minutes: 14,529 s user, 49 s system), exit 0, SIGNOFF
OPEN, faults 4 of 4 caught. A study's noise runs (doc/notes/noise.md) shared the machine on
three cores for its first 45 minutes, and one more noise run for its last 14, so eleven
simulations ran on eight cores through most of the spec check. The spec check took 2203 s of
wall time, set by the loop bench at ff (about 2200 s from its start), and the faults 1328 s.

| bench | runs | budget a run | CPU-s a run |
|---|---|---|---|
| loop | tt, ss, ff | 800 s | 1277, 1151, 1713 |
| vco | six | 150 s | 140..191 |
| dac | six | 60 s | 48..99 |
| model | tt, ss, ff | 300 s | 645, 565, 749 |
| duty | twelve | 60 s | 24..36 |
| duty_mc | two | 300 s | 257, 279 |
| spur | six | 60 s | 36..60 |
| noise | tt, ss | 900 s | 586, 626 |
| logic | one | | 61 |

The spec check's benches add up to about 9,950 CPU-s, and the faults' reruns (the model bench at
three corners for cp_mirror, the vco and dac benches at six points each, the logic bench) to
about 3,300 s. Against the 190 CPU-minutes and 45 minutes of wall time this part of the plan
sets, the run is over on both (signoff/pending, ci_cpu). The new benches met their own budgets,
spur at ss and 3.0 GHz by 0.3 s.

## The whole loop at each corner
The largest step is 5 ps at tt and ss and 2.5 ps at ff (pennant/blocks.py, `tmax`), the same
for every run that feeds the model and the loop at that corner. Figures of the last clean-clone
CI run (`bash .ci/run` on a fresh clone, 8 cores, schematic, every leaf block as transistors),
before the two-run form existed:

| corner | TMAX | blocks | start | loop | total |
|---|---|---|---|---|---|
| tt | 5 ps | 274 s | 191 s | 1789 s | 2253 s (37.6 min) |
| ss | 5 ps | 252 s | 144 s | 1364 s | 1760 s (29.3 min) |
| ff | 2.5 ps | 369 s | 273 s | 2291 s | 2933 s (48.9 min) |

These are the figures of the bench's table `WHOLE_LOOP_CPU_S`: tt and ff pass 30 minutes and
take the two-run form, ss keeps the whole loop.

## The two-run form
Runs build/loop/l2_tt2, l2_ff2 and l2_ss2 (doc/notes/loop-corners.md), with the VCO cell's
RGV/RGP at 1.6k and the bias core 4x wider, three runs side by side on 8 cores:

| corner | form | blocks | settling run | ten cycles | total |
|---|---|---|---|---|---|
| tt | two runs | 209 s | 238 s | 261 s | 708 s (11.8 min) |
| ff | two runs | 292 s | 263 s | 365 s | 919 s (15.3 min) |
| ss | whole loop | 182 s | 132 s start | 1067 s loop | 1381 s (23.0 min) |

The first runs of the same kind (l2_tt, l2_ff, l2_ss, with an earlier dac7) took 746 s, 955 s
and 1516 s. The settling run is 159 transistors (detector, pump, bias) around the stand-ins and
accepts about 110,000 points in 300 ns at tt, about 2.2 ms a point. The ten cycles cost about
55 ns of the whole loop: 13 ns of open-loop settling, taken as the snapshot in the same run, and
about 42 ns of closed loop up to REF's eleventh edge. The three loop runs together take about
3000 CPU-s against 6946 s in the CI run. The 20-minute target is met at tt and ff and missed at
ss (1381 s, whole loop).

## The whole of CI
The clean-clone CI run of commit 547bb2e (`bash .ci/run` on a fresh clone with an empty HOME,
8 cores, timed by /usr/bin/time) took 42 min 9 s of wall time and 11,117 CPU-s (185
CPU-minutes: 11,075 s user, 42 s system), faults' reruns included. The sign-off's spec check
took 1683 s of wall time, set by the whole loop at ss, and the faults 758 s after it. CPU by
bench, as each printed it in that run:

| bench | runs | CPU-s |
|---|---|---|
| loop | tt two runs 847 (blocks 299, settling 269, ten cycles 279), ss whole loop 1679 (blocks 271, start 176, loop 1231), ff two runs 1076 (398, 280, 398) | 3602 |
| vco | six, 190..354 | 1540 |
| dac | six, 105..310 | 1203 |
| model | tt 371, ss 310, ff 428 | 1109 |
| logic, reset | one each | about 40 |
| pytest | | 69 s of wall |

The faults' reruns (cp_mirror's model bench at three corners, capbank_cross's vco bench and
dac_segment's dac bench at six points each, the logic fault's bench) make up most of the rest.
Side by side on 8 cores each run took 5..25 % more CPU than alone (the l2 runs above). A 2-core
machine would need about 95 minutes of the 120.

The next clean-clone CI run, of commit 4de08a4 with the duty bench added, took 45 min 16 s of
wall time and 11,890 CPU-s (198 CPU-minutes). Another worker's simulations shared the machine
on up to three cores for about its first half, which stretched its spec check to 1893 s. The
duty bench added 1284 CPU-s (twelve runs of 92..128 s); the loop took 845 / 1586 / 1054 s at
tt / ss / ff.

The clean-clone CI run of commit 5b25841 (the same benches, the machine to itself) took 38 min
58 s of wall time and 11,466 CPU-s (191 CPU-minutes); its spec check took 1466 s and the faults
767 s.

## How it scales
Linear in the devices (926 in the loop deck, 168 of them the first-cell counter) and in the
steps, at about 12 to 14 us a device a step. Halving TMAX costs 1.3x on an oscillator deck at
tt (57 s at 5 ps, 73 s at 2.5 ps for 11 ns) and nothing at ff (69 s and 67 s): there the 5 ps
run accepts 3164 points against 4516 at 2.5 ps for the same CPU, so it spends its time in
Newton iterations and retries at the edges. The closed loop at tt took 2121 s at 2.5 ps against
1428 s in an earlier run at 5 ps (1.49x). chgtol 1e-16 is cheaper than the default there (67 s against 80 s at ff, 73 s
against 80 s at tt), because it cuts the steps at an edge before Newton fails on them.

## Where the time could come from
At ss only a shorter closed loop or fewer devices would bring the whole loop near 20 minutes.
The error has settled about 200 ns after the step at ss (doc/img/lock_ss.png), so a 240 ns run
would still judge 20 settled cycles and save about a fifth; the plan fixes 300 ns, so this was
not changed.

## On junction areas: the clean-clone CI run of 6b49582
`bash .ci/run` on a fresh clone with an empty HOME, 8 cores, timed by /usr/bin/time, with the
divider's own runs sharing the machine on two cores throughout: 48 min 36 s of wall time and
12,257 CPU-s (204 CPU-minutes: 12,218 s user, 40 s system), exit 0, SIGNOFF OPEN. The spec check
took 2041 s of wall time, set by the whole loop at ss, and the faults 786 s (all four caught).
CPU by bench, as each printed it:

| bench | runs | CPU-s |
|---|---|---|
| loop | tt two runs 946 (blocks 223, settling 342, ten cycles 381), ss whole loop 1844 (blocks 139, start 188, loop 1516), ff two runs 1139 (303, 333, 504) | 3929 |
| vco | tt 304 / 230, ss 279 / 202, ff 388 / 276 (-40 / 125 C) | 1677 |
| dac | tt 199 / 63, ss 102 / 56, ff 115 / 81 | 615 |
| model | tt 454, ss 400, ff 530 (VCO tables 230..350 of them) | 1383 |
| duty | twelve, 103..139 | 1438 |

Against the run of 5b25841 (191 CPU-minutes, 39 min) the dac bench fell by about half (no
growth branches, the oscillator on the first divider cell's loads), and the loop, model and duty
benches rose by 10..30 %: every transistor now evaluates its junctions, and the whole loop at ss
took 1516 CPU-s for its 300 ns against 1231 s. That run passed 30 minutes, so by the
specification's rule ss now takes the two-run form too (pennant/loopbench.py's table carries
its 1844 s), and `make lock` runs the whole loop there on purpose (bench loop_whole). The run
of record for the whole transistor loop at ss is this one: settled 0.150 % of Tref, model
agreement 16.2 %, 3.19 mW (doc/img/lock_ss.png is drawn from its loop_cycles.csv).

## The clean-clone CI run of c017a88: every corner in two runs
The same benches with ss in the two-run form, `bash .ci/run` on a fresh clone with an empty
HOME, 8 cores, the divider's runs on two cores for most of it: 35 min 45 s of wall time and
10,109 CPU-s (168 CPU-minutes: 10,072 s user, 37 s system), exit 0, SIGNOFF OPEN. The spec
check took 1269 s and the faults 791 s (all four caught). Both stay under the 191 CPU-minutes
and 39 minutes of the run of 5b25841.

| bench | runs | CPU-s |
|---|---|---|
| loop | tt 777 (blocks 185, settling 291, ten cycles 301), ss 689 (168, 280, 242), ff 948 (246, 288, 414) | 2414 |
| vco | six | 1447 |
| dac | six | 514 |
| model | three | 1160 |
| duty | twelve | 1313 |

The rest, about 3200 CPU-s, is the faults' reruns, pytest and the logic benches.


## The loop bench at the logic's codes, with the row on the ten cycles
The bench now runs at the band, DAC and ICP code that the logic's cold start leaves on its
tables, starts every transistor run from a 20 ns snapshot of the open loop and holds the
detector for 4.5 ns or more before REF, and prints cpu_tables_s, cpu_calibration_s (the cold
start in Icarus), cpu_ten_s (snapshot and ten cycles) and cpu_settle_s. Run build/h/loop/t1_tt
(alone on one core of a shared machine; doc/notes/loop-corners.md) against run
build/h/loop/base_tt of the bench before (the same machine, 7bac0ef):

| part | base_tt | t1_tt | why |
|---|---|---|---|
| tables | 206 s | 264 s | the bias filters' operating point and the 3x N-path blocks |
| calibration | - | 9 s | one cold start at N = 16 |
| ten cycles | 372 s | 557 s | 20 ns of snapshot in place of 13 ns, 7.2 ns with the detector held in place of 2.3 ns before REF, about 17 % more a nanosecond |
| settling run | 584 s (84 cycles, ICP code 3) | 737 s (116 cycles, ICP code 1) | the logic's ICP code: lower loop gain, a longer tail |
| total | 1164 s | 1570 s | |

The budget is 800 s a corner. The settling run's length follows the ICP code that the logic
picks, since its tail decays with the loop gain; the ten cycles' start is what the snapshot's
settling and the start rate's measurement need.

With the 3x VCO (runs build/h/loop/v_tt, v_ss, v_ff on 77b8b40, three side by side with other
helpers' runs on the machine):

| corner | codes (ICP) | tables | calibration | ten cycles | settling run (cycles) | total |
|---|---|---|---|---|---|---|
| tt | 1 | 278 s | 10 s | 648 s | 773 s (120) | 1712 s |
| ss | 2 | 204 s | 11 s | 504 s | 610 s (107) | 1331 s |
| ff | 0 | 393 s | 9 s | 761 s | 1304 s (132, 2.5 ps step) | 2469 s |

Against the 800 s budget, 5512 CPU-s for the three corners against 3691 s in the clean-clone CI
run of 1b495e0. The settling run at ff costs most: ICP code 0 gives the longest tail, and ff
runs at half the step.

## The clean-clone CI run of 4ceceb8: the VCO at 3x
`bash .ci/run` on a fresh clone of 4ceceb8 with an empty HOME, 8 cores, timed by /usr/bin/time:
2 h 9 min 55 s of wall time and 32,654 CPU-s (544 CPU-minutes: 32,563 s user, 91 s system),
exit 0, SIGNOFF OPEN, faults 4 of 4 caught. `make lock` (the whole loop at ss, one ngspice run)
shared the machine for the whole run, so nine simulations ran on eight cores through the spec
check; the benches' CPU is inflated by that, as in the run of ad28a2a. The spec check took
4092 s of wall time, set by the loop bench at ff (74 minutes from its start), and the faults
3494 s, set by cp_mirror's three model benches, two at a time (the patch applied at 08:55, its
verdict at 09:53).

| bench | runs | budget a run | CPU-s a run |
|---|---|---|---|
| loop | tt, ss, ff | 800 s | 3174, 2680, 4000 |
| vco | six | 150 s | 314..416 |
| dac | six | 60 s | 222..383 |
| model | tt, ss, ff | 300 s | 1602, 1425, 1802 |
| duty | twelve | 60 s | 32..53 |
| duty_mc | two | 300 s | 393, 483 |
| spur | six | 60 s | 88..131 |
| noise | tt, ss | 900 s | 1035, 1122 |
| logic | one | | 274 |
| faults: model (cp_mirror) | tt, ss, ff | | 1911, 1675, 1808 |
| faults: vco (capbank_cross) | six | | 251..412 |
| faults: dac (dac_segment) | six | | 168..420 |
| faults: logic (logic_lol_per_window) | one | | 267 |

Against the 213 CPU-minutes and 47 minutes of the run of 1b495e0 this run is 2.6 times over on
CPU and 2.8 times on wall time, and past the 120 minutes at which CI stops. What grew: the VCO's
cells at 3x cost two to three times the simulation time a nanosecond of the first cut in every
bench that runs the oscillator (vco, dac, model tables, loop, noise: the same device count; why a
nanosecond costs more was not measured), and the model bench gained the bias
filters' runs, the far starts and a fifth 1 ms ramp, whose closed loop (cocotb harness) now
takes about 500 s. The figures stand in signoff/pending (ci_cpu and each bench's row).

## The clean-clone CI run of d6f51ee: three leading windows
`bash .ci/run` on a fresh clone of d6f51ee (the lock detector's third leading window; no circuit
changed since 4ceceb8) with an empty HOME, 8 cores, timed by /usr/bin/time: 2 h 16 min 56 s of
wall time and 32,362 CPU-s (539 CPU-minutes: 32,267 s user, 95 s system), exit 0, SIGNOFF OPEN,
faults 4 of 4 caught. `make lock` shared the machine again, for all but the last few minutes.
The spec check took 4465 s of wall time (the loop bench at ff, 4165 CPU-s), the faults 3562 s,
set again by cp_mirror's three model benches (patches applied at 16:27, its verdict at 17:26).

| bench | runs | budget a run | CPU-s a run |
|---|---|---|---|
| loop | tt, ss, ff | 800 s | 3128, 2557, 4165 |
| vco | six | 150 s | 254..340 |
| dac | six | 60 s | 183..330 |
| model | tt, ss, ff | 300 s | 1625, 1495, 1875 |
| duty | twelve | 60 s | 32..52 |
| duty_mc | two | 300 s | 361, 382 |
| spur | six | 60 s | 64..101 |
| noise | tt, ss | 900 s | 1110, 1215 |
| logic | one | | 264 |
| faults: model (cp_mirror) | tt, ss, ff | | 1691, 1490, 2061 |
| faults: vco (capbank_cross) | six | | 306..446 |
| faults: dac (dac_segment) | six | | 226..369 |
| faults: logic (logic_lol_per_window) | one | | 348 |

The figures are those of 4ceceb8's run within the spread of a shared machine: the RTL change
adds one 64-cycle window to each cold start of the cocotb harness and nothing to any simulation.
CI stays 2.7 times over its 200 CPU-minutes and 3 times over its 45 minutes (signoff/pending,
ci_cpu and each bench's row).

`make lock` (the whole loop at ss, bench loop_whole) beside that run took 11,662 CPU-s: tables
448 s, the logic's cold start 19 s and the 912 ns closed loop 11,190 s in one ngspice run, 3 h
25 min of wall time, 12 minutes inside the run's 200-minute limit (doc/notes/loop-corners.md).

## Kept runs and runs side by side
The clean-clone CI run of d6f51ee ran past the 120 minutes at which CI stops when it ran again
elsewhere. Three changes went in, none to a circuit or a limit:

- A run whose inputs are the same as a finished run's takes that run's log and output files
  (pennant/spice.py, build/spicecache). The key is a hash of the deck with every included file's
  lines, only the subcircuits that its instances reach, ngspice's start-up file with the
  compiled models it loads, ngspice's version and the run's name; paths count only through
  what they hold, and a run that failed is not kept. The references' operating points are kept
  to 1 uV, since the solver's last digits moved with a change elsewhere in the netlist
  (v(nbias) 0.362876742 against 0.362876743 V with cp_mirror planted) and would have changed
  every deck started from them. The faults' copies of the project carry the spec check's
  build folder, so a planted slip reruns only the runs that it reaches: the model bench at tt
  with cp_mirror planted (run build/c4 on 9339aa0, after the clean run build/c3) took every
  oscillator table, comparator and filter run from build/c3, reran the pump, preset, detector
  and the closed loop, and failed bandwidth at 8.79..10.26 MHz, in 321 s of wall time and
  699 CPU-s against 1272 s and 2042 CPU-s clean (both beside the loop bench's runs).
- The loop bench's settling run and ten cycles run side by side (doc/notes/loop-corners.md);
  the stand-in divider's delay now comes from the divider's own run in the tables, which the
  ten cycles' had set before. The model bench's oscillator transients at different VLB, and
  its cold starts and ramps, run side by side too (doc/notes/model.md).
- Each ngspice run's own CPU is read from its exit (wait4), so that the loop bench still prints
  cpu_ten_s and cpu_settle_s apart.

Why the benches grew with the 3x VCO: the same oscillator deck (the model bench's vco_t125 at
tt from the clean-clone CI run of d6f51ee, 41.5 ns) run alone took 220 CPU-s on the 3x cells
(12,020 points, 57,449 iterations) and 199 CPU-s on the first cut's cells of c01c42c (12,229
points, 59,119 iterations), so a nanosecond costs about 10 % more, not two to three times. The
growth is in what the benches run: longer and more oscillator runs (the bias filters' start,
the DAC's f at each VLB level in a run of its own), the fifth ramp and the loop's longer
settling run at the logic's ICP codes. Side by side on this machine each run also costs more
CPU: the model bench's oscillator tables took 833 CPU-s with the machine nearly to itself (run
build/c1) and 1229 s for the same decks beside nine other runs (build/m1).

The clean-clone CI run of 9339aa0 (`bash .ci/run` on a fresh clone with an empty HOME, 8 cores,
nothing else on the machine) took 1 h 18 min 56 s of wall time and 31,268 CPU-s (521
CPU-minutes: 31,157 s user, 112 s system) and exited 2: the loop bench at ff stopped its
settling run at the run's 40-minute limit (doc/notes/loop-corners.md), so lock_corners and
model_agreement had no value at ff. Every other row gave the figures of d6f51ee's run, moved
only by the settling run's new stand-in and the references' start kept to 1 uV (lock at tt 0.626 % of Tref against 0.634, at ss 0.501 %;
model_agreement 3.31 % at tt against 2.71, and 6.35 % at ss), and the faults check caught 4 of 4. The
spec check took 3526 s, the faults 927 s against 3562 s.

| bench | runs | CPU-s a run, run of 9339aa0 | run of d6f51ee |
|---|---|---|---|
| loop | tt, ss, ff | 3886, 3246, stopped | 3128, 2557, 4165 |
| vco | six | 383..497 | 254..340 |
| dac | six | 259..470 | 183..330 |
| model | tt, ss, ff | 1699, 1597, 1388 | 1625, 1495, 1875 |
| duty | twelve | 42..65 | 32..52 |
| duty_mc | two | 430, 435 | 361, 382 |
| spur | six | 96..157 | 64..101 |
| noise | tt, ss | 938, 1015 | 1110, 1215 |
| logic | one | 280 | 264 |
| faults: model (cp_mirror) | tt, ss, ff | 742, 674, 658 | 1691, 1490, 2061 |
| faults: vco (capbank_cross) | six | 253..302 | 306..446 |
| faults: dac (dac_segment) | six | 128..287 | 226..369 |
| faults: logic (logic_lol_per_window) | one | 289 | 348 |

The faults fell from about 9,600 CPU-s to 5,250 and from 59 to 15 minutes of wall time. The
dac bench's planted segment moves the VLB levels at which its oscillator runs, so those ran
again. The spec check's benches rose by 10..50 % a run: more runs now share the machine at
once, and each costs more CPU beside others (above). CI stays 2.6 times over its 200
CPU-minutes, and 1.7 times over its 45 minutes of wall time (signoff/pending, ci_cpu).

The clean-clone CI run of 78b10bd, with the loop bench's limits raised and nothing else
changed, ran through: 1 h 16 min 7 s of wall time and 28,237 CPU-s (471 CPU-minutes: 28,138 s
user, 99 s system), exit 0, SIGNOFF OPEN, every row met but the five flow rows of
signoff/pending, faults 4 of 4 caught. The spec check took 3361 s (the loop bench at ff, 4272
CPU-s; tt 3279, ss 2692) and the faults 975 s. Lock at ff 0.589 % of Tref, model_agreement
0.92 % at ff. This is the run of record for CI's CPU: 2.4 times the 200 CPU-minutes and 1.7
times the 45 minutes of wall time.

