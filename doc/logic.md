# pennant_ctrl: the control logic

The control logic (`rtl/pennant_ctrl.sv` with `fb_counter.sv`, `fine_count.sv` and
`lock_detect.sv`) brings the loop up from cold, watches it for lock and keeps it inside the
control window as the temperature drifts. It runs on REF (250 MHz, 4 ns a cycle). FB is counted
in its own clock domain, and the divider's fast counter (fcnt) is read only while it stands
still, so REF is the only clock the sequencer sees.

On enable we settle the bias, hold VCTRL and C1's node at a preset tap, and pick the band by a
binary search on the FB count. A neighbour step on the fast counter settles between the last
two candidate bands, and a second fast count at a higher tap gives the VCO's gain, from which
the pump current is set. Then the preset is released, the loop acquires, and the lock detector
raises the lock flag. Every step has a time limit, so a calibration that can't succeed ends in
cal_fail with the loop held at the preset, never in a hang.

## Ports

| port | dir | width | what |
|---|---|---|---|
| clk | in | 1 | REF, 250 MHz |
| rst_n | in | 1 | reset, active low, asynchronous assert; released through two flops on REF |
| addr, wdata, we | in | 4, 8, 1 | register port, written on the rising edge where we is high |
| rdata | out | 8 | register at addr, registered: it shows the register one cycle after addr |
| en | out | 1 | EN of bias and loop |
| n | out | 5 | N[4:0] of the divider (NDIV) |
| b | out | 3 | band code, 0 is the highest band |
| d | out | 7 | load-bias DAC code, a higher code raises f |
| icp | out | 3 | pump current code, Icp = (5 + k)/8 of nominal |
| preset, psel | out | 1, 2 | preset on, tap select (00 VPRE, 01 VL, 10 VH) |
| pdrst | out | 1 | holds the detector in reset (pfd RST) |
| hold2 | out | 1 | holds the first divider cell at /2 for the fast counts |
| cnten, cntclr | out | 1, 1 | fast counter enable and clear |
| fb | in | 1 | divider output, its own clock |
| vc_hi, vc_lo | in | 1, 1 | window comparators, clocked by REF; synchronised again by two flops |
| cnt | in | 10 | fast counter value, static while cnten is low; read through two flops |

Every output comes straight from a flop, and every flop is reset by rst_n. The REF domain
leaves reset two cycles after rst_n rises, so a write in those two cycles is lost. In a lock
run the outputs stand at PRESET 0, PDRST 0, HOLD2 0, CNTEN 0, CNTCLR 1.

## Registers

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0 | CTRL | r/w | 0x00 | 0 enable, 1 manual, 2 track enable, 3 restart (a pulse, reads 0) |
| 1 | NDIV | r/w | 16 | N[4:0]; a write outside 8..31 is refused, changes nothing and sets STATUS bit 4 |
| 2 | BAND | r/w | 4 | band in use; a write is taken only while CTRL.manual is set |
| 3 | DAC | r/w | 64 | DAC code in use; written as BAND |
| 4 | ICP | r/w | 3 | ICP code in use; written as BAND |
| 5 | STATUS | r, write 1 to clear | 0x00 | 0 lock, 1 loss of lock (sticky), 2 cal_fail, 3 busy, 4 NDIV refused (sticky), 5 DAC at 0 or 127, 6 tracking active |
| 6 | LOCKWIN | r/w | 64 | REF cycles a lock window (values under 8 act as 8) |
| 7 | TRACKDWELL | r/w | 64 | REF cycles a comparator must hold before a DAC step |
| 8 | GAINREF | r/w | 98 | target of the loop-gain calibration, below |
| 9 | STATE | r | 0 | sequencer state, below |

Writing 1s to STATUS clears bits 1 and 4 where written; a new event in the same cycle wins.
Writes to BAND, DAC and ICP outside manual mode are ignored, so that the host can't disturb a
calibration. Busy (bit 3) is high from BIAS until the lock flag or cal_fail. Tracking active
(bit 6) means that tracking is enabled and the loop is locked in RUN.

## States

| code | state | en | preset | psel | pdrst | hold2 | what happens |
|---|---|---|---|---|---|---|---|
| 0 | IDLE | 0 | 0 | 00 | 1 | 0 | disabled |
| 1 | BIAS | 1 | 1 | 00 | 1 | 0 | 50 cycles, DAC 64, band 4, ICP 3 |
| 2 | PRESET | 1 | 1 | 00 | 1 | 0 | 25 cycles more at VPRE |
| 3 | SEARCH | 1 | 1 | 00 | 1 | 0 | three band steps on the FB count |
| 4 | CHOSEN | 1 | 1 | 00 | 1 | 1 | fast count of the search's band |
| 5 | NEIGHBOUR | 1 | 1 | 00 | 1 | 1 | fast count of the next code up |
| 6 | EDGE | 1 | 1 | 10 or 01 | 1 | 1 | end band counted at the far tap |
| 7 | GAIN_LOW | 1 | 1 | 00 | 1 | 1 | fast count at VPRE (only after an end-band DAC step) |
| 8 | GAIN_HIGH | 1 | 1 | 10 | 1 | 1 | fast count at VH |
| 9 | GAIN_PICK | 1 | 1 | 00 | 1 | 1 | ICP search, 25 cycles back at VPRE |
| 10 | ACQUIRE | 1 | 0 | 00 | 0 | 0 | loop closed, 1024-cycle time-out |
| 11 | RUN | 1 | 0 | 00 | 0 | 0 | lock detection and drift tracking |
| 12 | FAIL | 1 | 1 | 00 | 1 | 0 | cal_fail: loop held at VPRE until restart |
| 13 | MANUAL | 1 | 0 | 00 | 0 | 0 | codes from the registers, lock detection runs |

CTRL.enable low sends every state to IDLE; CTRL.manual with enable sends it to MANUAL. From
IDLE or MANUAL, enable without manual starts at BIAS, and so does a restart from any state.

## Start-up, step by step

PRESET rises with EN in BIAS, so VCTRL and C1's node have 75 cycles (300 ns) at VPRE before the
first count, against the pump's 45 ns. PDRST stays high through every counting step so that the
detector can't pull VCTRL off the tap (review R11). The DAC sits at 64 throughout.

**Band search.** Each of three steps sets a trial code, waits 8 cycles and counts FB edges over
32 REF cycles. A count above 32 means the band is too fast, so the trial bit is kept (a higher
code is a slower band); otherwise it is cleared. The search ends on the slowest band that
counted fast, so the target lies between it and the next code up: exactly the last trial band
and its neighbour on the side its count pointed to. When every trial counted slow the search
ends on band 0, and when every trial counted fast on band 7.

**Neighbour step** (review R3, S1). HOLD2 rises and the fast counter counts the first divider
cell (f/2) over W REF cycles, once for the search's band and once for the next code up, 8
cycles of settle each. The band whose count is nearer the target T = N x W/2 is kept (a tie
keeps the faster band). Its count is C, the VPRE count of the loop-gain step. Band 7 has no
slower neighbour and is counted alone.

Each fast count runs: CNTCLR high through the settle, one cycle with CNTCLR low, CNTEN high for
exactly W cycles, then CNTEN low for two cycles while the ripple counter stands still, and two
more cycles through the synchroniser before cnt is taken. W is 64 for N up to 18 and 32 above,
so that cnt never overflows. The largest count is the neighbour band (up to one band step,
13.7 % at tt, above the target) at VH (7.3 % more at ff's Kvco/f of 0.91 /V): at N = 18 that is
576 x 1.22 = 703, and the first overflow with W = 64 would come at N = 27. With W = 32, N = 31
gives 605 at most.

**Loop-gain step** (review R1, S1). The kept band is counted again at VH after a 25-cycle tap
settle, giving C_H, and D = C_H - C. Because VH - VPRE is 0.08 V (a fixed 0.114 of VDD), D/C is
Kvco/f x 0.08 V: 0.048 at Kvco/f 0.6 /V, about 25 counts at N = 16. The loop gain goes with
Icp x Kvco/f, and Icp(k) = (5 + k)/8 of nominal, so we want (5 + k) x D/C to equal its value at
the nominal point, 8 x 0.048 = 0.384. The sequencer picks the ICP code k that minimises

    | (5 + k) x D x 256 - GAINREF x C |,   k = 0..7,

trying one k a cycle (an adder steps (5 + k) x D x 256 by D x 256; GAINREF x C is formed once).
GAINREF = 0.384 x 256 = 98.3, so its reset value is 98, which centres code 3 on Kvco/f
0.598 /V. The rule amounts to k = round(GAINREF x C / (256 D)) - 5, clamped to 0..7:

| Kvco/f (/V) | D/C | GAINREF x C / (256 D) | ICP code |
|---|---|---|---|
| 0.48 | 0.0384 | 9.97 | 5 |
| 0.49 (ss) | 0.0392 | 9.77 | 5 |
| 0.60 | 0.0480 | 7.98 | 3 |
| 0.72 | 0.0576 | 6.65 | 2 |
| 0.91 (ff) | 0.0728 | 5.26 | 0 |

The taps are ratios of VDD and Icp is a fraction of VDD over a resistor of R1's kind, so D/C
moves with VDD exactly as the loop gain does, and the rule holds across supply. Each count is
good to one count, so D is good to about +-1 in 25 (4 %), well inside the 12 % ICP step. If C_H
is not above C the VCO doesn't tune and the sequencer goes to FAIL. The sequencer then returns
the tap to VPRE for 25 cycles (the ICP search runs inside them), so that the loop starts from
VPRE.

**Release and lock.** PRESET, PDRST and HOLD2 fall together and the lock detector starts its
windows. If no lock flag comes within 1024 cycles of the release, the sequencer goes to FAIL
(cal_fail).

## End bands and cal_fail

When the kept band is 0 and C is below T (the top band is slow at VPRE), band 0 is counted at
VH. A count of at least T passes, and that count is the loop-gain step's C_H. A short count
steps the DAC to 127 first (review R14), and band 0 is counted at VH again; a pass then counts
VPRE again for C, and a second short count ends in FAIL. Band 7 with C above T works the same
way at VL, with a pass at a count of at most T and the DAC stepped to 0. With the DAC at its end
the loop locks with no tracking room on that side, and STATUS bit 5 says so.

In FAIL the loop is held at VPRE with PDRST high, the codes stay as the sequencer left them for
the host to read, and STATUS bit 2 is set. Restart (CTRL bit 3) starts over at BIAS.

## Lock and loss of lock

FB edges are counted in the FB domain by a 12-bit Gray counter (one bit changes an edge). Its
value crosses into REF through two flops and is decoded there (review R7). At lock, FB edges sit
on REF edges, so a sample reads the old or the new value, never a mixture: an error of one
count, which does not accumulate because every window is a difference of two samples. For
timing, FB is a clock of its own, as fast as the VCO's top over N = 8 (8.95 GHz at ff and
-40 C gives 1.12 GHz); its one crossing into REF is the Gray code into the synchroniser's
first flop. The FB domain is reset by rst_n and held in reset while EN is low.

Each window of LOCKWIN cycles gives e = FB count - LOCKWIN. We keep the sum of e since a
reference point, without clearing it between windows (review R4, S2). Lock is declared after
four windows in a row with every |e| <= 1 and the sum within one count of the reference; the
reference is then moved to the sum at lock. Locked, one window with |e| >= 2 or a sum two counts
from its value at lock raises loss of lock: STATUS bit 1 (sticky) is set and lock drops. The
detector keeps watching, so lock can return while bit 1 stays set for the host. A steady 0.5 %
slip moves the sum one count every 3.1 windows: it may be flagged locked for a few windows
before it raises loss of lock. Note that with LOCKWIN above about 200, four windows no longer
fit the 1024-cycle acquisition time-out.

## Drift tracking

With CTRL bit 2 set and the loop locked in RUN, a comparator held for TRACKDWELL cycles steps
the DAC by one code: VC_HI (VCTRL above VH, so the VCO wants more frequency from the DAC) steps
it up, VC_LO steps it down. A 500-cycle hold-off (2 us) follows every step, and the comparator
must then hold for a whole dwell again. At 0 or 127 the DAC does not step further and never
wraps, and STATUS bit 5 is high.

## Manual mode

With CTRL = enable + manual the sequencer stands in MANUAL: the loop is closed, BAND, DAC and
ICP come from their registers (starting from the values last in use), and the lock detector
runs. Clearing manual with enable set starts a full calibration from BIAS.

## Cold-start timing

The sequencer's own steps take a fixed 474 cycles from BIAS to the release (BIAS starts one
cycle after the CTRL write). The whole cold start
adds the loop's acquisition and the four lock windows:

| step | REF cycles | us |
|---|---|---|
| bias settle (PRESET already high) | 50 | 0.20 |
| preset at VPRE | 25 | 0.10 |
| band search, 3 x (8 + 32) | 120 | 0.48 |
| neighbour step, 2 x (1 + 8 + 1 + 64 + 4 + 1) | 158 | 0.63 |
| loop gain at VH, 1 + 25 + 1 + 64 + 4 + 1 | 96 | 0.38 |
| ICP search and back at VPRE | 25 | 0.10 |
| acquisition (the loop's; the model measures it) | up to 375 | up to 1.50 |
| lock flag: four windows, plus part of one | 256 to 320 | 1.02 to 1.28 |
| total | up to 1169 | up to 4.68 |

An end band adds one fast count at the far tap (96 cycles), and with the DAC step two more.
With an ideal loop (FB on REF's edge from the release) the directed checks below took 733 REF
cycles from the CTRL write to the lock flag at every N from 12 to 18 (2.93 us: 474 to the
release, the rest the four windows), and one window more in a case where the stand-in's first
FB edges after the release spoiled the first window. These are not cold-start figures: the
model bench measures those with the loop's own acquisition.

## Checks

| command | what it runs |
|---|---|
| `make rtl-lint` | Verilator `--lint-only -Wall` (no waivers), Icarus `-g2012`, Yosys `read_slang; synth -top pennant_ctrl; check -assert` |
| `make reset` | the reset bench (row `logic_reset`): `tests/reset/run_reset.py` with `tests/reset/reset_tb.sv` |
| `build/venv/bin/python -m pytest tests/test_reset.py` | the reset test on the logic, on a module with an undriven output and an unreset flop (8 bits), on a broken source, a wrong top and a missing simulator; and the directed checks |

The reset testbench drives every input to a known value from time 0, holds rst_n low with no
edge for 8 cycles while clk and FB run, and samples all 34 output bits 3 to 10 cycles after
rst_n rises; a bit that is X or Z in any sample counts. The script fails, printing no figure, on
a missing simulator, a failed compile or run, or a missing result line. On the logic it gives
unknown_outputs = 0 (`signoff sim signoff/pennant.toml reset --corner tt`, RTL in Icarus 13).

The directed checks (`tests/reset/directed_tb.sv`) run the logic against a crude stand-in of
the loop (eight bands in 10 % steps, Kvco/f set per case, the DAC +-10 %, FB on REF's edge once
the loop is closed). They cover reset values, refused NDIV writes, manual mode, cold starts at
N = 12..18 (band, DAC 64, ICP 3), ICP codes 5 and 2 at Kvco/f 0.48 and 0.72, a held VC_HI
stepping the DAC once per hold-off, VC_LO, a broken VC_HI that never steps, loss of lock on a
1.2 % and a 0.5 % slip, the acquisition time-out, the top end band reached only with DAC 127
(N = 26), the bottom end band with DAC 0 (N = 10), and cal_fail beyond both ends (N = 31, 8).
They are not the logic bench: that one closes the logic around the sampled model.
