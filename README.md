# Pennant-clock

Pennant-clock is a 3.0 to 4.5 GHz sampling-clock PLL for the pipelined ADC of a mixed-signal
receiver: an integer-N charge-pump loop from a 250 MHz reference (N = 12..18), on the ASAP7
predictive FinFET models at 0.7 V +-5 % from -40 to 125 C, pre-layout. Its oscillator sets it
apart: two three-stage differential rings cross-coupled through self-clocked three-path N-path
band-pass filters, each filter switched from its own ring's taps through a non-overlapping clock
generator and injected into the other ring, so the coupling carries a narrowed spectrum.

```
 REF 250 MHz ─► PFD ─UP/DN─► CP ──► LF (R1+C1 ‖ C2) ──VCTRL──┬─► NPF ring VCO ──► OBUF+DCC ─► CLK_OUT (50 fF)
      ▲          ▲            ▲ Icp (V/R)          ▲ preset  │      ▲ band[2:0]  │
      │          └──FB── ÷N (TSPC 2/3 + 3×2/3 + ext, 8..31) ◄──────┼────────────┘
      │                                                      │      ▲ dac[6:0] (load bias)
 BIAS (constant-gm + start-up; V/R reference for the CP)      └─► WCOMP (VL, VH) ─► logic
 LOGIC pennant_ctrl (rtl/, REF domain): registers, sequencer, band search, lock/LOL, drift tracking

 VCO:  ring A (3 x vco_cell) ─taps─► NOCG A ─► NPF A ─► INJBUF A ─► ring B's injection pairs
       ring B (3 x vco_cell) ─taps─► NOCG B ─► NPF B ─► INJBUF B ─► ring A's injection pairs
       capbank on every ring node (band code decoded to seven graded capacitors); VCO_OUT to CMOS
```

## Results

<!-- results:begin (tools/readme_table.py) -->
Figures from `the clean-clone CI run of .ci/run on commit 78b10bd (signoff run signoff/pennant.toml)` (its spec/table.md); 'not measured' rows stand in signoff/pending.

| Row | Figure (bench) | Limit | Worst | Where | Status | Kind |
|---|---|---|---|---|---|---|
| lock_typical | loop.settled_err_pct | at most 2 | 0.6256 % of Tref | tt | met on the schematic | schematic |
| lock_corners | loop.settled_err_pct | at most 2 | 0.6256 % of Tref | tt | met on the schematic | schematic |
| model_agreement | loop.agree_err_pct | at most 20 | 6.3458 % | ss | met on the schematic | model |
| power | loop.power_mw | at most 20 | 13.568 mW | tt | met on the schematic | schematic |
| fout_low | vco.fmin_ghz | at most 3 | 2.7415 GHz | ff temp=125 | met on the schematic | schematic |
| fout_high | vco.fmax_ghz | at least 4.5 | 4.8735 GHz | ss temp=125 | met on the schematic | schematic |
| band_overlap | vco.overlap_pct | at least 30 | 38.178 % of a step | ss temp=-40 | met on the schematic | schematic |
| dac_step | dac.step_pct | at least 0, at most 0.3 | 0.095546 % of f | ss temp=-40 | met on the schematic | schematic |
| ref_spur | spur.ref_spur_dbc | at most -33 | -75.815 dBc | ff fout=4500000000.0 | met on the schematic | schematic |
| duty | duty.duty_pct | at least 47.5, at most 52.5 | 50.265 % | ss dutyin=0.4 fout=4500000000.0 | met on the schematic | schematic |
| duty_mismatch | duty_mc.duty_pct | at least 47.5, at most 52.5 | 49.288 % | tt fout=3000000000.0 | met on the schematic | schematic |
| bandwidth | model.bw_mhz | at least 4, at most 7 | 6.5393 MHz | ff | met on the schematic | model |
| peaking | model.peaking_db | at most 1.5 | 1.1137 dB | ff | met on the schematic | model |
| cold_start | model.coldstart_us | at most 5 | 4.74 us | ss | met on the schematic | model |
| ramp_phase_error | model.ramp_peak_err_pct | at most 10 | 0.5284 % of Tref | ss | met on the schematic | model |
| ramp_lol_flags | model.ramp_lol_flags | at most 0 | 0 flags | tt | met on the schematic | model |
| jitter | noise.jitter_ps | at most 5 | 2.5385 ps | ss | met on the schematic | model |
| jitter_stretch | noise.jitter_ps | at most 3.5 | 2.5385 ps | ss | met on the schematic (stretch) | model |
| vco_fom | noise.vco_fom_db | at most -150 | -148.9 dB | tt | missed on the schematic (stretch) | schematic |
| logic_bench | logic.failures | at most 0 | 0 cases | tt | met | logic |
| logic_reset | reset.unknown_outputs | at most 0 | 0 outputs | tt | met | logic |
| flow_routed | flow.route_violations | at most 0 | - | - | not measured | logic |
| flow_setup_slow | flow.setup_slack_slow_ns | at least 0 | - | - | not measured | logic |
| flow_hold_slow | flow.hold_slack_slow_ns | at least 0 | - | - | not measured | logic |
| flow_setup_fast | flow.setup_slack_fast_ns | at least 0 | - | - | not measured | logic |
| flow_hold_fast | flow.hold_slack_fast_ns | at least 0 | - | - | not measured | logic |
<!-- results:end -->

That run met every row it measured except the vco_fom stretch row, on devices that carry their
junction areas; its faults check is in doc/notes/cpu.md with its CPU. The far start of review
R29 (the lock 140 mV above VPRE) takes 4.74 us at ss, where it took 5.51 us before the lock
detector's leading windows went from two to three (doc/notes/logic.md); every other start takes
3.40..4.48 us. The jitter
estimate is 2.56 ps at ss against 5 (and the 3.5 ps stretch row), the oscillator's part 2.01 ps
(below). The oscillator covers 2.74 to 4.87 GHz at the worst corners, with 38.2 % of band
overlap at worst over VCTRL 0.20..0.50 V with the DAC at code 64 (the control window); over the
comparators' window VL..VH at that code adjacent bands leave gaps at most corners, which the
band search's DAC steps cover (doc/logic.md; doc/notes/vco.md). Every DAC step lies within
0.096..0.197 % of f, nominal and ten seeds at every corner and both ends (doc/notes/dac7.md).
The duty row holds 49.90..50.27 % at the pin, and 49.29..50.51 % over 20 mismatch seeds at tt
(doc/notes/obuf.md). The reference spur is -75.8 dBc at worst (ff, 4.5 GHz, doc/notes/spur.md).
The loop rows come from the specification's two-run form at every corner, at the codes the
logic picks on each corner's tables: a settling run with the oscillator and divider as stand-ins (settled 0.63 / 0.50 / 0.59 %
of Tref at tt / ss / ff), and ten reference cycles of the whole transistor loop started with a
phase error against the model's plant from the same state (agreement 2.7 / 6.4 / 1.0 %). Power
(13.57 mW at tt) comes from the ten transistor cycles. The model rows (bandwidth 5.05..6.54 MHz,
peaking at most 1.11 dB, ramps at most 0.53 % of Tref with no flag) come from the model bench's
tables at every corner (doc/notes/model.md). doc/notes/loop-corners.md and doc/notes/cpu.md have
each run's figures.

The whole transistor loop at ss (`make lock`, the main job, run build/lock/ss on the circuits of
8736c4a, unchanged since; schematic) starts 9.8 % of Tref off at 4.0 GHz on the logic's codes (band 1, DAC 64,
ICP code 4) and settles at cycle 127: its last 20 cycles lie within 0.054 % of Tref of each
other and at most 0.055 % of Tref off, with 9.09 mW from the supply. The sampled model from the run's own
start settles more slowly (cycle 202) and differs from the transistors by 16.8 % of the step at
worst, against the 20 % of row model_agreement. The 912 ns run took 11,190 CPU-s of one core
(about 3 h 7 min; doc/notes/loop-corners.md). tools/plot_lock.py drew the plot from that run's
loop_cycles.csv:

![lock transient at ss](doc/img/lock_ss.png)

## Status

Every transistor carries its source and drain junctions (doc/notes/junctions.md). The
oscillator was redesigned for its noise (doc/notes/vco.md, doc/notes/noise.md): every VCO cell
at three times the first cut's fins and capacitors, the NB mirror in each cell fed through its
own RC, VLB through an RC at the VCO's pin (vlbf), both bypassed by rvt switches while the
logic's FBYP is high (every state but RUN and MANUAL), the bands re-centred, and the N-path
clock generators, filters and injection buffers reworked with the cells. The pump went to
0.75x with the logic's GAINREF at 135, so the loop-gain calibration picks ICP codes 2..4 at
every corner (doc/notes/pump.md). The noise bench's estimate was mended first: one `.noise` a
held instant whose output is the ISF-weighted sum of the ring nodes' currents, with the
injection gates free so that the N-path path adds its noise.

The loop reaches and holds lock on transistors at every corner in the specification's two-run
form (rows `lock_typical` and `lock_corners`, loop bench, schematic), at the band, DAC and ICP
codes the logic picks on the loop bench's own tables; `model_agreement` is judged on ten
transistor cycles started with a phase error against the plant from the same state, and `make
lock` runs the whole transistor loop at ss (not finished on the 3x VCO, see above). The control logic calibrates and tracks the loop
around the sampled model, whose plant applies every DAC code and FBYP's fall through the two
bias filters' RCs as the model bench measures them (logic bench, every case passing, on cases
generated from the model bench's tables by tests/cases/model_cases.py). LOCKWIN is held to
64..80 and a write outside is refused (doc/logic.md). Every block's standalone bench passes at
tt (`make func`, doc/notes/func.md). All four planted faults are caught by their benches (the
logic's loss-of-lock rule, a pump mirror ratio, a band capacitor, a DAC segment weight).

What is not met or not built yet stands in `signoff/pending`, each row with its reason and best
figure, and CI prints it: the vco_fom stretch row, the CPU of CI and of several benches against their budgets (the 3x
VCO costs two to three times the simulation time of the first cut), and the logic's flow. The
design review and what covers each finding are in doc/design_review.rst, and the logic's rules
are in doc/logic.md.

## Phase noise and what the N-path coupling buys

Phase noise by source at ss and 4.0 GHz, an estimate from the noise bench in the clean-clone CI
run of 4ceceb8 (schematic; drawn by tools/plot_noise.py from that run's noise_spectra.csv, as
`make noise` does). The jitter is 2.56 ps at ss, of which the oscillator gives 2.01 ps, R1
1.10 ps, the NB filters' resistors 0.76 ps, the N-path coupling path 0.73 ps and VLB's filter
resistor 0.22 ps (doc/notes/noise.md):

![phase noise by source](doc/img/phase_noise_ss.png)

The same estimate on a bench copy of the VCO whose injection buffers are cut off from the other
ring (bench `noise_noinj`, `make noise-noinj`; nothing in ip/ changes), both tuned to 4.0 GHz at
tt (the coupled rings from the same CI run, the copy from `make noise-noinj` on adbe737, whose
circuits and noise bench are this commit's; schematic, estimates):

| at tt, 4.0 GHz | coupled rings | coupling off |
|---|---|---|
| L(1 MHz), free-running | -87.95 dBc/Hz | -86.21 dBc/Hz |
| VCO power | 13.16 mW | 12.96 mW |
| figure of merit at 1 MHz | -148.82 dB | -147.15 dB |
| jitter, 10 kHz..100 MHz | 1.90 ps | 2.21 ps |

The N-path coupling buys 1.7 dB of phase noise at 1 MHz, 1.7 dB of figure of merit and 0.31 ps
of jitter at about the same power. With the injection cut its path still adds noise (0.63 ps at
tt): the filters' resistors load the first stage of one ring directly, and the buffers carry
common-mode noise into the injection pair.

## Running it

Tools the project needs on the machine: `signoff`, the project's sign-off command (only
`SIGNOFF PASS` on its last line is signed off; `SIGNOFF OPEN` means every miss stands in
signoff/pending), ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with venv,
GNU make, Icarus Verilog (iverilog, vvp). Python packages (requirements.txt) go into build/venv.

On a fresh machine, from the project's root:

- the main job, the whole transistor loop locking at ss and its plot: `make lock`
- the tests, as CI runs them (pytest, then the whole sign-off run): `bash .ci/run`

Other targets: `make func` (every block's standalone functional bench at tt, each must print
`func_ok = 1`; `make func-pfd CORNER=ss` for one), `make func-div-low` and `make func-div-top` (the divider at ss/125 C from 1.2 GHz and at ff/-40 C up to 10 GHz), `make loop-swaps` (the first loop's swap
study), `make rtl-lint` (the logic through Verilator, Icarus and Yosys), `make reset` (the logic's
reset test), `make logic` (the logic bench around the model), `make model-cases` (the logic bench's cases from the model bench's tables at tt, ss and ff, run first where MODEL_RUNS holds none), `make noise` (the noise bench at ss and its plot of phase noise by source, an estimate), `make noise-noinj` (the same estimate at tt with the VCO's N-path coupling off), `make readme` (this table from the last sign-off run).

## Where things are

| path | what |
|---|---|
| ip/*.sp | one leaf block a file (hand-written subcircuits, reasons for sizes beside the devices) |
| ip/top/ | the levels above: vco.sp (rings, N-path filters), divider.sp, pll.sp (the whole loop) |
| benches/func/ | standalone functional decks, one per block, run in both directions |
| benches/behav/ | bench-only behavioural stand-ins used to close the first loop |
| rtl/ | the control logic pennant_ctrl (SystemVerilog), doc/logic.md |
| pennant/ | loop, vco, dac, duty, duty_mc, spur, noise and model benches, shared block measurements (blocks.py), sampled loop model (model.py, plant.py), the logic's cocotb harness (cosim.py) and closed-loop cases (closedloop.py), measurement code, netlist reading |
| tests/ | pytest cases for the measurement code, the model and the netlist reading; the logic bench's cases (tests/logic/); the Icarus reset test (tests/reset/); model cases (tests/cases/); planted faults (tests/faults/) |
| signoff/ | sign-off configuration, the locked limits' copy, and the pending list |
| doc/ | interfaces, design review, design notes (doc/notes/), plots |
