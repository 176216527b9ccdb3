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

The target was 25 minutes for the loop run: it is 27.0 minutes, 8 % over, so it stands in
signoff/pending (`loop_cpu`). It is under the specification's 30 minutes a corner, beyond which
the two-run form (behavioural oscillator and dividers fitted at the corner, plus ten transistor
reference cycles started in lock) would take its place.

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
Measured in the run of .ci/run on a clean clone (8 cores): the loop bench took 250 s + 1617 s of
CPU at tt and 289 s + 1593 s at ss (blocks + loop run); at ff its runs stop within minutes
(doc/notes/loop-corners.md); signoff's spec check took 2060 s of wall time, the whole CI about
37 minutes. Planned figures, for comparison:
CI runs the loop bench at tt, ss and ff (rows lock_typical, lock_corners, model_agreement,
power), in parallel on this machine: about 3 x 31 = 93 CPU-minutes, pytest under a minute, no
other bench with a row yet. That is under the 200 CPU-minutes that keep a 2-core machine inside
CI's 120 minutes (about 50 minutes of wall time there); on 8 cores the wall time is the slowest
corner, about 32 minutes. The functional benches (`make func`, 10 CPU-minutes at tt) and the
swap study (`make loop-swaps`) are make targets outside CI.
