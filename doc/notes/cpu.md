# CPU time of the loop bench

Measured here, one ngspice thread a run. The bench prints cpu_blocks_s (the band search, the
three-level oscillator run and the pump's I(V)), cpu_start_s (open-loop settling, its snapshot
and the probe), cpu_loop_s (the 300 ns closed loop) and cpu_total_s, all from the simulator runs
it started.

## The loop bench at each corner
Runs of `signoff sim signoff/pennant.toml loop --corner C -j 1` (schematic, every leaf block as
transistors, TMAX 2.5 ps unless named):

| corner | run | TMAX | blocks | start | loop | total |
|---|---|---|---|---|---|---|
| tt | build/loop/tt2 | 2.5 ps | 308 s | 219 s | 2121 s | 2648 s (44.1 min) |
| ss | build/loop/ss2 | 2.5 ps | 393 s | 220 s | 2265 s | 2878 s (48.0 min) |
| ff | build/loop/ff2 | 2.5 ps | 352 s | 245 s | 2365 s | 2962 s (49.4 min) |
| ss | build/loop/ss1 | 5 ps | 204 s | 117 s | 1311 s | 1632 s (27.2 min) |
| tt | build/lead/loop_tt (the lead's last run) | 5 ps | | | 1428 s | 1813 s (30.2 min) |

The target of 20 CPU-minutes a corner is missed at every corner. At TMAX 5 ps tt took 30 and ss
27 minutes, and ff stopped (doc/notes/loop-corners.md); at 2.5 ps, the step that runs at ff,
the bench takes 44 to 49 minutes a corner, 8488 CPU-s (2.4 hours) for the three corners. The
one-off R10 run at ss (doc/notes/loop-corners.md) took 946 s.

## How it scales
Linear in the devices (926 in the loop deck, 168 of them the first-cell counter) and in the
steps, at about 12 to 14 us a device a step. Halving TMAX costs 1.3x on an oscillator deck at
tt (57 s at 5 ps, 73 s at 2.5 ps for 11 ns) and nothing at ff (69 s and 67 s): there the 5 ps
run accepts 3164 points against 4516 at 2.5 ps for the same CPU, so it spends its time in
Newton iterations and retries at the edges. The closed loop at tt took 2121 s at 2.5 ps against
1428 s in the lead's last run at 5 ps (1.49x). chgtol 1e-16 is cheaper than the default there (67 s against 80 s at ff, 73 s
against 80 s at tt), because it cuts the steps at an edge before Newton fails on them.

## Where the time could come from
Only a shorter closed loop or fewer devices would bring a corner near 20 minutes. The error has
settled about 180 ns after the step at tt (doc/img/lock_tt.png), so a 240 ns run would still
judge 20 settled cycles and save about a fifth; the plan fixes 300 ns, so this was not changed.
Dropping the probe run (the first FB edge can be read from the open-loop run) would save about
40 s a corner. Where a corner stays over 30 minutes, the specification's two-run form
(behavioural oscillator and dividers fitted at that corner, plus ten transistor cycles started
in lock) is the way to hold CI's budget; it is not built.
