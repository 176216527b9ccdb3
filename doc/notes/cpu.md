# CPU time of the loop bench

Measured here, one ngspice thread a run; the bench prints cpu_blocks_s (oscillator and pump
measurements), cpu_start_s (open-loop settling, its snapshot and the probe), cpu_loop_s (the
300 ns closed loop) and cpu_total_s.

## The loop bench at tt
Run build/h_loop/loop_tt (schematic, TMAX 5 ps with chgtol 1e-16, all leaf blocks as
transistors):

| part | CPU |
|---|---|
| blocks: references, 3 oscillator runs at VPRE for the band search, one run stepping VCTRL through 0.30/0.35/0.40 V, pump I(V) | 162 s |
| start: 14 ns open loop, snapshot, 6 ns probe | 117 s |
| the 300 ns closed loop | 1022 s |
| total | 1300 s (21.7 min) |

The first loop at TMAX 2 ps took 1622..1986 s for the closed loop alone. The target of 20 CPU
minutes a corner is missed by 1.7 minutes; the loop run itself is 17 minutes. One oscillator
run of three levels (23 ns) costs 51..55 CPU-s at tt and about 82 CPU-s at ff.

## How it scales
Linear in the devices (about 12..14 us a device a time step) and in the steps. At 5 ps the
step is held by TMAX between edges; chgtol 1e-16 adds steps at the edges. ss and ff were not
run with this bench (doc/notes/loop-corners.md).
