# CPU time of the loop bench

Measured here, one ngspice thread a run. The bench prints cpu_blocks_s (the band search, the
three-level oscillator run and the pump's I(V)), cpu_start_s (open-loop settling, its snapshot
and the probe), cpu_loop_s (the 300 ns closed loop) and cpu_total_s, all from the simulator runs
it started.

## The loop bench at each corner
The largest step is 5 ps at tt and ss and 2.5 ps at ff (pennant/blocks.py, `tmax`), the same
for every run that feeds the model and the loop at that corner. Figures of the clean-clone CI
run (`bash .ci/run` on a fresh clone, 8 cores, schematic, every leaf block as transistors):

| corner | TMAX | blocks | start | loop | total |
|---|---|---|---|---|---|
| tt | 5 ps | 274 s | 191 s | 1789 s | 2253 s (37.6 min) |
| ss | 5 ps | 252 s | 144 s | 1364 s | 1760 s (29.3 min) |
| ff | 2.5 ps | 369 s | 273 s | 2291 s | 2933 s (48.9 min) |

Earlier runs of `signoff sim signoff/pennant.toml loop -j 1` at 2.5 ps everywhere took 2648 s at
tt (build/loop/tt2) and 2878 s at ss (build/loop/ss2), and ss there missed model_agreement
(23.98 %, its lock voltage below the measured levels); at 5 ps ss gives 12.84 % in the CI run.
The target of 20 CPU-minutes a corner is missed at every corner. The one-off R10 run at ss
(doc/notes/loop-corners.md) took 946 s.

## The whole of CI
The same CI run took 3422 s of wall time (57 min, over the 45-minute aim) on 8 cores, set by
the loop at ff. CPU by bench, as each printed it: pytest 60 s, loop 6946 s, vco 1408 s (six
runs), dac 819 s (six runs), model 863 s (tt and ff; ss stopped, 342 s in the fixed bench's
run), logic 33 s, and the faults' reruns 1475 s (dac_segment six runs 732 s, cp_mirror tt and
ff 706 s, logic 37 s). That is about 11,600 CPU-s (194 CPU-minutes), and about 205 with the
model bench at ss and cp_mirror's ss rerun, inside the 220 CPU-minute budget: a 2-core machine
would need about 105 minutes of the 120.

## How it scales
Linear in the devices (926 in the loop deck, 168 of them the first-cell counter) and in the
steps, at about 12 to 14 us a device a step. Halving TMAX costs 1.3x on an oscillator deck at
tt (57 s at 5 ps, 73 s at 2.5 ps for 11 ns) and nothing at ff (69 s and 67 s): there the 5 ps
run accepts 3164 points against 4516 at 2.5 ps for the same CPU, so it spends its time in
Newton iterations and retries at the edges. The closed loop at tt took 2121 s at 2.5 ps against
1428 s in an earlier run at 5 ps (1.49x). chgtol 1e-16 is cheaper than the default there (67 s against 80 s at ff, 73 s
against 80 s at tt), because it cuts the steps at an edge before Newton fails on them.

## Where the time could come from
Only a shorter closed loop or fewer devices would bring a corner near 20 minutes. The error has
settled about 180 ns after the step at tt (doc/img/lock_tt.png), so a 240 ns run would still
judge 20 settled cycles and save about a fifth; the plan fixes 300 ns, so this was not changed.
Dropping the probe run (the first FB edge can be read from the open-loop run) would save about
40 s a corner. Where a corner stays over 30 minutes, the specification's two-run form
(behavioural oscillator and dividers fitted at that corner, plus ten transistor cycles started
in lock) is the way to hold CI's budget; it is not built.
