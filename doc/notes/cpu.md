# CPU time of the loop bench and of CI (design review R9)

Measured here, 8-core machine, one ngspice thread a run (figures printed by the loop bench, whose
CPU times count only its ngspice children).

## The loop bench at tt
Run: `signoff sim signoff/pennant.toml loop --corner tt` (schematic; all 17 leaf blocks as
transistors: about 700 devices in the whole loop, 340 of them in the VCO, 154 in the divider).

| part | CPU |
|---|---|
| block measurements: references' operating point, 6 VCO runs of 11 ns (band search, neighbour, Kvco), pump currents | 228 s |
| the 300 ns closed-loop run (plus 14 ns open-loop settling, its snapshot and a 6 ns probe, counted in the line above this one's total) | 1622 s (27.0 min) |

The target was 25 minutes for the loop run. Three runs of the same deck at tt gave 1622 s
(above), 1617 s (first clean-clone CI run) and 1986 s (second clean-clone CI run, same figures
to every printed digit): 27.0 to 33.1 minutes, so the machine's speed moves it by a fifth. It
stands in signoff/pending (`loop_cpu`): over the target, and at or past the specification's
30 minutes a corner, beyond which the two-run form (behavioural oscillator and dividers fitted
at the corner, plus ten transistor reference cycles started in lock) is to take its place; that
form is not built yet.

## How it scales
- Linear in the number of devices (about 14 us a device a time step here) and in the number of
  time steps. The steps are held by the largest step TMAX = 2 ps (the time step control picks
  smaller ones at the divider's and detector's edges): 300 ns needs at least 150 k steps.
- TMAX = 5 ps halved the CPU time of a 30 ns closed-loop piece (160 s to 82 s) but moved the first
  FB edge by 7 ps and the seventh by 36 ps against the 2 ps run from the same snapshot: the ring's
  phase integration error at 20 points a cycle is a frequency error the loop then corrects. It
  was not adopted. reltol 2e-3 on top of it changed nothing measurable (77 s).
- The ss and ff corners run the same number of cycles; their CPU is printed by the same bench
  in CI's log.

## CI
Measured in two runs of .ci/run on clean clones (8 cores): the loop bench's 300 ns run took
1617 and 1986 s of CPU at tt and 1593 and 1873 s at ss, its block measurements about 250-290 s
more; at ff its runs stop within minutes (doc/notes/loop-corners.md); signoff's spec check took
2060 and 2386 s of wall time, the whole CI 37 and 42 minutes. Planned figures, for comparison:
CI runs the loop bench at tt, ss and ff (rows lock_typical, lock_corners, model_agreement,
power), in parallel on this machine: about 3 x 31 = 93 CPU-minutes, pytest under a minute, no
other bench with a row yet. That is under the 200 CPU-minutes that keep a 2-core machine inside
CI's 120 minutes (about 50 minutes of wall time there); on 8 cores the wall time is the slowest
corner, about 32 minutes. The functional benches (`make func`, 10 CPU-minutes at tt) and the
swap study (`make loop-swaps`) are make targets outside CI.
