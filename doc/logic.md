# pennant_ctrl: the logic (description; not built yet)

The control logic runs in the REF domain (250 MHz) and is not built yet: it stands in
signoff/pending (`rtl_logic`, `bench_logic`, `bench_reset`, `bench_flow`). This page holds the
rules it must keep, so that the design review's cases are in its description before its code.

## Blocks
- Registers on a synchronous port (addr[3:0], wdata[7:0], we, rdata[7:0]): CTRL (enable,
  auto/manual, track enable, restart), NDIV[4:0], BAND, DAC, ICP[2:0], STATUS (lock, sticky
  loss of lock, cal_fail, busy), LOCKWIN, TRACKDWELL.
- Sequencer: bias settle (50 cycles), preset VCTRL to VPRE with DAC = 64, binary band search
  (3 steps, each: settle 8 cycles, count FB over 32 REF cycles against 32), neighbour step (count
  the chosen band and its neighbour over 64 cycles, keep the nearer to 64), loop-gain step (count
  at VH, set ICP[2:0]), release the preset, acquire, lock.
- FB is counted in its own domain by a Gray-coded counter read through a two-flop synchroniser.
- Drift tracking: VC_HI or VC_LO held for 64 REF cycles steps the DAC one code toward the window's
  middle, then waits at least 500 cycles; an end code raises a status bit and never wraps.

## Rules from the design review
- **Calibration that can't succeed** (R4): at an end band the count at the far window edge must
  reach the target, else cal_fail; an acquisition not locked after 1024 cycles raises cal_fail;
  cal_fail holds the loop preset and the status readable.
- **Loop-gain count resolution** (S1): between VPRE and VH the frequency moves about 4.8 %, only
  about 3 counts of FB in a 64-cycle window, and one count of uncertainty from the start phase
  moves the chosen Icp enough to leave the 4..7 MHz bandwidth. In the neighbour and loop-gain
  steps the first divider cell is held at divide-by-2 and its output counted by a small ripple
  counter: about 25 counts of difference in the same windows.
- **Lock and loss of lock against a slow slip** (R4, S2): per-window rules (|count - 64| <= 1 four
  times) can't see a steady error under about 0.78 %: windows read 64, 64, 63, ... while the loop
  slips a reference cycle every 0.8 us. The FB-minus-REF count is accumulated across windows
  without clearing: lock is declared only while the sum stays within one count over four windows,
  and loss of lock is raised when it moves two counts from its value at lock (as well as on one
  window off by 2 or more).
- **Preset and C1** (found in the pump's first cut): the preset reaches C1 only through R1
  (R1 C1 = 435 ns at tt), so the preset step must last several R1 C1 or the lock voltage must be
  reached by the loop itself; the cold-start budget is to be re-cut in the model.
