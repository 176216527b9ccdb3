Design review
=============

The plan was read before design work, by readers who had only the specification and the plan,
working concrete cases through it (headroom, range, stability and start-up at the worst corner,
the logic's sequences, the CPU time of the longest run). The plan carries every fix below. A
second reading of the plan added cases S1 to S3; nothing in that reading was simulated, and each
case is answered here by a run, a fix, or a pending row.

Status: *exists* means the test or run named is in the project and was run; *pending* means it
stands in ``signoff/pending`` under the key given, because the part it tests is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 24 8

   * - #
     - failing case
     - sev.
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R1
     - The first plan's 5.3 MHz was the unity-gain crossover; its closed-loop -3 dB point was
       7.1 MHz at tt and 9.7 MHz at ff with Kvco/f +20 %, over the 7 MHz bandwidth limit.
     - high
     - Icp 22.5 uA, R1 6.8 kOhm, C1 64 pF, C2 3.2 pF (5.4 MHz at tt with the half-period
       delay); the sequencer calibrates the loop gain at start-up.
     - rows ``bandwidth``, ``peaking`` at N = 12..18 every corner from the ICP code the RTL's
       calibration picks (model bench), with the gain counted on the lock's side of VPRE:
       5.05..6.10 MHz at tt, 5.11..5.40 MHz at ss and 5.14..6.54 MHz at ff with the VCO at 3x
       and the pump at 0.75x (runs build/model/k22_*); peaking at most 1.11 dB (model); logic cases ``gain_cal_slow``,
       ``gain_cal_fast`` and ``gain_cal_lock_side``.
     - exists
   * - R2
     - A 2.6..5.4 GHz band plan leaves no room for a +-20 % corner shift, and binary-weighted
       band capacitors give a 16 % top step that opens a gap between bands.
     - high
     - Span <= 2.45 to >= 5.75 GHz at tt; the band code decoded to seven graded capacitors for
       equal ratio steps; divider and PFD count to the VCO's top frequency.
     - rows ``fout_low``, ``fout_high``, ``band_overlap`` (vco bench, every corner at -40 and
       125 C; with RGV/RGP at 1.6 kOhm all three met at all six points, overlap 39.6 % at worst,
       ss/-40 C, runs build/vco/r16_*); the divider's
       own runs: every N 8..31 counted exactly at 7.5 GHz tt (the VCO's top at tt is 6.79 GHz)
       and at 9 GHz ff/-40 C (the VCO's top there is 8.95 GHz), doc/notes/divider.md; the
       first-cut band span at tt, 2.353..5.933 GHz, doc/notes/vco.md.
     - exists
   * - R3
     - Three one-sided band compares can leave lock a whole band step away, outside the control
       window, so tracking runs out of DAC range during the temperature ramp.
     - high
     - After the search, count the chosen band and its neighbour and keep the nearer.
     - logic bench case ``band_step_sweep`` (model cases, RTL in Icarus): locks across one band
       step with VCTRL at lock 0.286..0.432 V. The model bench's cold starts on each corner's
       measured tables are still to run. The loop bench picks its band by the same search and
       neighbour step.
     - logic case exists; corner tables pending (``review_R3``)
   * - R4
     - At an end band the search can fail without a flag; a lock rule of "equal within +-1"
       accepts a steady 58; a slow slip never raises loss of lock.
     - high
     - End band checked at the far window edge, 1024-cycle time-out to cal_fail; lock against
       the target count; loss of lock on one error of 2 or two of 1 the same way.
     - logic bench cases ``end_band_short_3``, ``_6`` and ``_9`` (short by 3 and 6 counts
       lock, by 9 ends in cal_fail after 548 cycles) and ``lol_pinned_1p2`` (loss of lock 129
       cycles after the VCO is pinned 1.2 % slow).
     - exists
   * - R5
     - Starting the transistor lock run from VPRE adds a frequency step whose slow tail
       (R1 C1 = 435 ns) leaves more than 2 % of Tref at the end though the loop is sound.
     - high
     - Start VCTRL and C1's node at the corner's lock voltage, measured by the bench itself,
       in the band the search picks, then apply the 10 % phase step.
     - ``pennant/loopbench.py`` (rows ``lock_typical``, ``model_agreement``); it prints
       ``vctrl_drift_mv`` over the run.
     - exists
   * - R6
     - The ring nodes sit near 0.55 V, where an NMOS switch driven to 0.7 V barely conducts:
       the N-path capacitors would follow only the lower envelope.
     - med-high
     - Transmission gates (NMOS 3 fins, PMOS 4 fins) on every path, doc/notes/npf.md.
     - bench ``func_npf`` at 3.0 and 4.5 GHz from the ring's common mode: gain -4.2 and -4.9 dB
       at f, -13.8 to -15.9 dB at f +- f/10 at tt (doc/notes/npf.md).
     - exists
   * - R7
     - At lock FB edges sit within tens of ps of REF edges, so a binary FB count sampled in the
       REF domain can read far off and raise loss of lock.
     - medium
     - Gray-coded FB counter read through a two-flop synchroniser.
     - logic bench case ``fb_on_ref_edge``: 10^4 windows with bits sampled old or new at
       random, no false loss of lock.
     - exists
   * - R8
     - A brick-wall VCO noise estimate hid that -82 dBc/Hz at 1 MHz gives 3.6..4.4 ps from the
       VCO alone with the loop's real error transfer.
     - high
     - Budget L(1 MHz) <= -88 dBc/Hz at ss/125 C with the 1/f^3 corner <= 300 kHz; VCO power
       8 mW.
     - row ``jitter`` at ss with each source printed (noise bench, estimate): the first cut gave
       12.73 ps at ss (the clean-clone CI run of ad28a2a), the VCO 8.62 ps at L(1 MHz)
       -75.4 dBc/Hz and 2.89 mW and the noise on VLB 9.29 ps. With the cells at 3x, the bias
       filters and the mended estimate (R30 to R33) the clean-clone CI run of 4ceceb8 gives
       2.56 ps at ss, the VCO 2.01 ps at L(1 MHz) -86.4 dBc/Hz and 8.79 mW, VLB's filter
       resistor 0.22 ps (doc/notes/noise.md).
     - exists
   * - R9
     - A 500-transistor loop at 1 ps steps for 400 ns, after a full VCO table, would take an
       hour or more a corner, and CI several times its 30-minute aim.
     - high
     - About 400 transistors, 300 ns from the lock state, each bench only its own points; the
       loop bench prints its CPU time.
     - the loop bench's printed CPU by part. On junction areas the whole loop at ss took 1844
       CPU-s in the clean-clone CI run of 6b49582, over 30 minutes, so every corner now takes the
       specification's two-run form (stand-in oscillator and divider for the settling, ten
       transistor cycles from lock): 777 / 689 / 948 CPU-s at tt / ss / ff in the run of
       c017a88 (doc/notes/cpu.md); ``make lock`` runs the whole loop at ss (``loop_cpu``).
     - exists
   * - R10
     - A model whose tables stop at the window extrapolates full pump current where the
       transistors have none left (lock at 0.12 or 0.58 V at ss).
     - medium
     - VCO tables and pump I(V) over VCTRL 0..VDD; a model run that leaves them fails.
     - ten transistor cycles from VCTRL 0.56 V at ss against the model (loop bench ``--r10 1``,
       doc/notes/loop-corners.md): the correction has the same sign on both, and the largest
       difference is 8.9 % of the step (schematic against model).
     - exists
   * - S1
     - The loop-gain step measures Kvco from about 3 counts between VPRE and VH in 64 cycles;
       one count of uncertainty moves the chosen Icp enough to push bandwidth out of 4..7 MHz.
     - high
     - Rule for the logic: during the neighbour and gain steps hold the first divider cell at
       divide-by-2 and count its output (about 25 counts of difference in the same windows).
     - logic bench cases ``gain_cal_slow`` and ``gain_cal_fast`` over 16 starting phases (ICP 5
       at every phase for Kvco/f 0.49 /V, ICP 0 for 0.99 /V); row ``bandwidth`` from the
       calibrated Icp.
     - counter fcnt and HOLD2 built (func_fcnt 512 of 512 at tt and ss); logic cases exist;
       bandwidth row pending (``review_R1``)
   * - S2
     - With tracking off or the DAC at an end code, a VCO 0.5 % slow gives windows of
       64, 64, 63, ...: lock is declared and loss of lock never raised while a cycle slips every
       0.8 us.
     - high
     - Rule for the logic: accumulate FB minus REF counts across windows without clearing;
       lock only while the sum stays within one count over four windows; loss of lock when it
       moves two counts from its value at lock.
     - logic bench case ``lol_slow_slip``: loss of lock 257 cycles after a steady 0.5 % slip.
       The planted fault tests/faults/lol_per_window.patch (the sum judged per window again)
       is caught by it.
     - exists
   * - S3
     - With 2-fin LSB cells and fin ratios alone, mismatch at the segment boundaries makes about
       one transition in five exceed the 0.3 % step; a nominal DC sweep would not show it.
     - high
     - The DAC's weights are resistor ratios held by a regulation loop (doc/notes/dac7.md):
       transistor mismatch enters only as a gain error. Its functional bench draws 10 fixed
       seeds a corner: every current step stays within 0.86..1.13 of that seed's mean step.
     - the dac bench's fixed-seed run over all codes in frequency, held to 0..0.3 % (row
       ``dac_step``, every corner at -40 and 125 C): no step is negative, and since the DAC's
       VDD-ratio reference and linear law every step lies within 0.098..0.194 %.
     - exists
   * - R11
     - While PRESET is high the detector and pump still run and pull VCTRL up to 80 mV off the
       tap, so every calibration count is wrong.
     - high
     - pfd has a reset input RST, driven by the logic's PDRST, which is high through the preset
       and every counting step.
     - ``func_preset`` (tt, ss, ff; schematic): with FB 4 % slow and RST high, VCTRL stays
       within 1.70..1.78 mV of the tap (doc/notes/pump.md). Logic bench case
       ``pump_in_preset``: the calibration count's error is 0.72 with PDRST against 3.1 with the
       pump left running.
     - exists
   * - R12
     - The preset reaches C1 only through R1, so VCTRL sits on a divider with C1 for 660..870 ns
       and the search and calibration counts are biased.
     - high
     - lf brings out C1's node; the pump's preset drives VCTRL and C1's node from a 0.5 kOhm
       ladder powered only while presetting, through about 35 Ohm switches to C1's node.
     - ``func_preset`` from C1 at 0 V: within 2 mV of the tap after 52 ns (tt), 71 ns (ss),
       37 ns (ff) (schematic); row ``cold_start``. The ladder draws about 1 mW while PRESET is
       high (``cp_preset_power``).
     - exists
   * - R13
     - The duty corrector's offset under mismatch is 8 to 13 % of duty.
     - high
     - One tail, pair and mirror of 64 fins or more, no attenuation in the sense path.
     - row ``duty_mismatch`` (duty_mc bench): 49.29..50.51 % over 20 seeds at tt, 3.0 and
       4.5 GHz (run build/h/duty/mc2, schematic); the corrector's own offset printed per seed,
       2.28..2.29 mV sigma over the same seeds.
     - exists
   * - R14
     - The end-band check at VH raises cal_fail at N = 18 at ss, although the band reaches
       4.5 GHz inside the control window.
     - med-high
     - The sequencer steps the DAC half-way toward its end, then to the end, before it raises
       cal_fail, at every kept band's far count (rtl/pennant_ctrl.sv, state EDGE).
     - logic bench cases ``slow_n18_dac_low`` (ss tables, N = 18, DAC gain 11 % low, locks with
       the DAC at 96), ``dac_half_step``, ``dac_full_step`` and ``band_gaps_ff_hot`` (ff/125 C
       tables). The slow case's tables are the first-cut VCO's. On junctions band 0 at ss reaches
       about 4.59 GHz at VH at code 64, 4.36 GHz on a seed with the DAC's gain 13 % low and
       4.67 GHz after that seed's +7.1 % span (vco and dac benches); the logic case on this
       VCO's tables is still to run.
     - logic case exists; band plan pending (``review_R14``)
   * - R15
     - A table of one run a point costs 400..770 CPU-minutes over the corners.
     - high
     - One transient per band and temperature that steps VCTRL through its levels.
     - the vco bench (every band at one level and then the other, 104..135 CPU-s a run in the
       clean-clone CI run of 2d2eb91, 149..189 s in that of e882dc2); the model bench (531..670
       CPU-s a corner in that of e882dc2).
     - model bench over its target (``model_cpu``, ``vco_cpu``)

Review after the logic, model and corners (R16 to R29)
------------------------------------------------------

Three readers took the netlists, benches, logic and model as they stood after the corners, and
one more took the plan as changed by their findings. R25 (the corrector's offset under mismatch)
is answered by R13's fix and the duty_mc bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 24 8

   * - #
     - failing case
     - sev.
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R16
     - No device had junction areas, so no source or drain junction loaded any node: with them
       the vco bench at ss/125 C ran the top band at 0.77x and ``fout_high`` missed by 19 %.
     - high
     - Area and perimeter a fin from the design rules (27 x 34 nm, 68 nm; doc/notes/junctions.md)
       on every device of ip/ and the benches as expressions of nfin, series stacks halved;
       the capbank, the VCO's trim and the DAC redesigned on them.
     - tests/test_junctions.py on every device line; rows ``fout_low``, ``fout_high``,
       ``band_overlap`` in the vco bench at every corner and both temperature ends.
     - exists
   * - R17
     - The TSPC first cell never ran below 3.0 GHz, where its Q1b floats for half a CK period at
       the band search's low trials; junctions also slow the cells at the VCO's top rate.
     - medium
     - None needed on junctions: the floating nodes hold by charge sharing (Q1b at 0.519 V or
       more through a 417 ps low phase at ss/125 C), and every ratio counts at both ends.
     - func_div on junctions, N = 8, 12..18 and 31: ss/125 C at 1.2, 1.6, 2.0 and 2.5 GHz and
       ff/-40 C at 9.0, 9.5 and 10 GHz (the VCO's top is 9.86 GHz), every count exact;
       ``make func-div-low`` and ``make func-div-top`` repeat them (doc/notes/divider.md).
     - exists
   * - R26
     - Junctions are a fixed capacitance that compresses the band plan's ratio to 0.81 while the
       corners set the span; steps grown to restore it leave about 12 % overlap.
     - high
     - Less fixed capacitance rather than a faster ring: Cfix 36.5 to 19 fF and the switched
       terms re-solved for equal steps, with the corners' spread narrowed by the flat DAC and
       the new trim, so the tuning over the window and the ICP range stay (doc/notes/vco.md).
     - row ``band_overlap`` at every corner and both ends, and the vco bench's printed margins
       (``fmin_margin_pct``, ``fmax_margin_pct``, ``overlap_margin_pts``).
     - exists
   * - R27
     - The DAC's reference and the VCO's CTAT trim were planned last, after every row they move.
     - high
     - Designed with the range on junctions: VREF a resistor ratio of VDD (I_DAC flat in
       temperature), NB's DAC share 4:8 with RCB 23k (drift under 1 % at fixed codes), and a
       linear 1.53x law (doc/notes/dac7.md).
     - row ``dac_step`` at every corner and both ends, nominal and ten seeds.
     - exists
   * - R18
     - The settling run swapped dac7, wcomp, obuf and dcc for stand-ins besides the oscillator
       and divider, while its label named only those two.
     - medium
     - Only the oscillator and the divider are stand-ins. dac7 drives VLB into the stand-in's
       NB gates, wcomp samples VCTRL, and the stand-in's CK drives obuf and dcc with real edges.
       The form is a fixed rule: two runs at every corner, since the whole loop took 1844 CPU-s
       at ss, the cheapest process (doc/notes/loop-corners.md).
     - the loop bench's printed stand-ins and rows ``lock_typical``, ``lock_corners`` at every
       corner: settled 0.58 / 0.53 / 0.58 % of Tref at tt / ss / ff (the clean-clone CI run of e882dc2).
     - exists
   * - R19
     - Lock after four 64-cycle windows within one FB count resolved 0.39 %: pinned 0.5 % slow
       after lock the flag rose 21 times in 200 windows, and tracking steps the DAC on it.
     - high
     - Lock also needs the last four of seven good windows to pass as one gated count of the first
       divider cell (N/2 pulses a FB period), within (N/2 + 1)/4 counts; loss of lock keeps the
       FB rule (doc/logic.md, doc/notes/logic.md).
     - logic bench cases pinned_0p3_no_relock, pinned_0p5_no_relock and slip_after_calibration:
       they fail on the earlier RTL and pass (build/lg/old_new_tables, build/lead/logic4);
       lol_slow_slip keeps its figure.
     - exists
   * - R29
     - A fast-count rule held within one count asks the phase settled to 2/N of Tref, which
       would push the cold start over 5 us.
     - high
     - The gated sum is held within about a third of Tref, and three leading windows take the
       detector's pull-in after the release and the phase tail after it (R1 C1, 574 ns at ss).
       The first lock moves 0.77 us later at every corner.
     - row ``cold_start`` at every corner with the far start ``far_140mv`` (the oscillator
       scaled at the release so that N = 16 locks 140 mV above VPRE). With two leading windows
       it took 5.51 us at ss (run build/model/k22_ss), the first check falling on the tail; with
       three, 3.97 / 4.74 / 3.97 us at tt / ss / ff and every other start 3.40..4.48 us on the
       same tables (cold starts only; doc/notes/logic.md).
     - exists
   * - R20
     - Window ends compared for equality with lengths read live, and NDIV taken in every state.
     - high
     - Each window's length is latched at its start and the window ends on reaching or passing
       it. NDIV writes are refused from BIAS to the end of ACQUIRE and set STATUS bit 4.
     - logic bench cases lockwin_write_locked, ndiv_write_fast_count and ndiv_write_search,
       each failing on the earlier RTL (build/lg/old_new_tables).
     - exists
   * - R21
     - The one calibration-cannot-succeed case passed on lock or cal_fail and checked PRESET only.
     - medium
     - A case whose target lies beyond every band and the DAC's reach.
     - logic bench case cal_fail_beyond_reach: cal_fail after 644 cycles with EN, PRESET,
       PDRST, PSEL, HOLD2 and STATE checked at their held values (build/lead/logic4).
     - exists
   * - R22
     - ``model_agreement`` compared model.Loop with the transistors, while the rows use the
       tables and Plant.
     - high
     - The loop bench measures nothing of its own. It runs the model bench's table code at its
       corner's temperature, and steps Plant on those tables from the run's own start. model.Loop
       is printed beside it as loop_model_agree_pct.
     - row ``model_agreement`` at every corner: 2.63 / 5.04 / 3.05 % at tt / ss / ff (the clean-clone CI run of e882dc2). In the
       two-run form the stand-in oscillator is fitted to the same tables, so the oscillator
       itself meets the model only in the ten transistor cycles (ten_plant_diff_pct 6.7..17.3 %,
       no row).
     - exists
   * - R23
     - The model bench typed in the preset resistance, the detector reset, the comparators'
       thresholds and hysteresis, and left pfd and wcomp out of its cells.
     - medium
     - Each is measured in the model bench at the corner and both temperature ends and carried
       per temperature in the tables, with pfd and wcomp among its cells. The logic bench's
       cases are written by tests/cases/model_cases.py from the model bench's tables.
     - the model bench's printed constants (runs build/model/k14_*; preset 159..166 Ohm tt,
       195..203 ss, 127..132 ff; detector reset 37..39, 46..47 and 31..32 ps); the logic bench
       on the generated cases (build/lead/logic4).
     - exists
   * - R24
     - The ramp row was met while the DAC never stepped at tt and ss.
     - medium
     - Ramps both ways at the N and band of largest drift at fixed codes, one on the worst
       mismatch seed's DAC, and one from a lock 3 mV inside the window's edge in the end band
       that drifts toward it. The row takes the worst.
     - rows ``ramp_phase_error`` and ``ramp_lol_flags`` with the codes printed. The DAC stepped
       at every corner: 64..74 tt, 58..63 ss (edge ramp), 64..74 and 66..81 ff (seed and edge
       ramps). The largest-drift ramps held their codes, because the oscillator drifts only
       0.5..1 % over the range. Peak error 1.84..1.99 % of Tref, no flag (runs build/model/k14_*).
     - exists
   * - R25
     - The corrector as it stood had 4.5 % sigma of duty at tt (Np1 2.5 %, Np2 2.4 %, Nt2
       1.7 %, Nt1 1.5 %, N1 and N2 1.3 %), and 109 of 200 draws fell outside 47.5..52.5 %.
     - high
     - R13's fix: one 8-fin tail, a 64-fin NMOS pair and 64-fin PMOS mirror, the pin's average
       sensed at full scale against VDD/2, the second stage at 8 uA with RZ in the integrator.
     - one sigma on each device in turn at tt moves the duty 0.25 % for N1 and N2, 0.23 % for
       Np1 and Np2 and 0.011 % or less for the rest: 0.49 % root-sum-square (runs
       build/h/duty/sens); row ``duty_mismatch`` 49.29..50.51 % over 20 seeds (build/h/duty/mc2).
     - exists
   * - R28
     - CPU would reach about 245 CPU-minutes with the benches still to come, against about 220.
     - high
     - The loop bench's block runs replaced by the table code. The vco bench sweeps the bands at
       one level then the other and starts from its own operating point, the dac bench's sweeps
       no longer fall into gmin stepping, the duty bench runs as long as its corrector rings,
       and the loop runs as long as the plant says it needs to settle.
     - doc/notes/cpu.md, from the clean-clone CI run of e882dc2: 178 CPU-minutes in all, faults included.
       The loop, model, dac and vco benches print more than their budgets there (signoff/pending).
     - pending (``loop_cpu``, ``model_cpu``, ``dac_cpu``, ``vco_cpu``, ``ci_cpu``)
   * - R3 starts
     - The model bench's five R3 cold starts printed whether they locked but never failed it.
     - medium
     - A start that does not lock joins the bench's problems, as the far_lock start does.
     - the model bench at every corner: every R3 start locked (runs build/model/k14_*).
     - exists

Review after spur, duty and jitter (R30 to R43)
-----------------------------------------------

Readers took the noise bench's first estimate, the loop and spur benches and the logic as they
stood at 7bac0ef; one more took the plan as changed by R30 to R37 (R38 to R41), and a fresh clone
gave R42 and R43. The oscillator's answer (bias filters, the bypass, the cells at 3x) is told in
doc/notes/vco.md, the estimate's in doc/notes/noise.md.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 28 24 8

   * - #
     - failing case
     - sev.
     - fix (or reason for none)
     - test or run that covers it
     - status
   * - R30
     - The noise bench summed the p and n sides of each ring node as powers, where the phase
       sees the sum of h_p i_p and h_n i_n: +1.4 dB at the crossing, -3.5 dB at balance.
     - high
     - At each instant one ``.noise`` whose output is the sum over the twelve ring nodes of
       h_k(theta) times the current in each held node's source.
     - tests/test_noisebench.py ``test_held_nodes_summed_as_currents`` (correlated and
       anticorrelated sources of known sum, a factor of 2 in h); row ``jitter``: the first
       design rose from 12.73 to 15.50 ps at ss on the mended bench (run build/h/noise/base_ss,
       doc/notes/noise.md, attempt 3).
     - exists
   * - R31
     - The injection gates and CK were held, so the N-path filters' resistors and the injection
       buffers added no noise.
     - medium
     - The injection gates are free in the ``.noise`` decks; the coupling path's share is
       printed.
     - the noise bench's ``coupling`` part: 0.72 ps of 2.51 ps at ss (run build/noise/ss,
       estimate); ``noise_noinj`` at tt: 2.20 ps against 1.88 ps with the coupling
       (run build/h/noise/new_noinj_tt).
     - exists
   * - R32
     - The ring's noise was its own bias: NB from a 4-fin diode mirrored up to 27.5x with 0.55 fF
       on NB; 84 % of the white part at 1 MHz at ss came from the NB branch.
     - high
     - NB filtered in every vco_cell (Rnb 100 kOhm, Cnb 20 pF, 80 kHz), the mirror ratio halved
       (13.75x), every VCO cell at 3x (doc/notes/vco.md).
     - row ``jitter``: 2.51 ps at ss (build/noise/ss) and 1.88 ps at tt (build/h/noise/new_tt),
       oscillator 1.97 and 1.33 ps, estimate; the bench's parts by device.
     - exists
   * - R33
     - VLB's RC settles in 6.4..8.4 us, so calibration would count on an unsettled VLB and the
       plant applied DAC codes at once.
     - high
     - vlbf (320 kOhm, 20 pF, 25 kHz) with an rvt transmission gate across Rf while FBYP is
       high; the plant applies each code through both RCs, read from the netlist, bypassed
       through the measured time constants.
     - tests/test_plant.py on the lagged plant; logic bench cases ``tracking_faster``,
       ``tracking_slower`` (no more than 5 codes past the drift's need, no hunting); func_vlbf
       (leakage offsets at ff/125 C, the dac7 step with the bypass closed, FBYP's fall).
     - exists
   * - R34
     - ``model_agreement`` was judged on the settling run, whose oscillator is fitted to the
       tables the plant steps.
     - high
     - The row's figure from the ten transistor cycles started with a phase error, against the
       plant from the same state at CK's measured rate; a slip fails the run. The settling
       run's figure is printed beside it.
     - row ``model_agreement`` at every corner: 2.71 / 6.36 / 0.96 % at tt / ss / ff on the 3x
       VCO with the pump at 0.75x (clean-clone CI run of 4ceceb8, doc/notes/loop-corners.md).
     - exists
   * - R35
     - LOCKWIN was taken at any value: at 32 a 0.2 % slip showed lock, at 180 or more every cold
       start ended in cal_fail.
     - medium
     - Writes outside 64..96 are refused and set the refused bit (R40 sets the top).
     - logic bench cases ``lockwin_8``, ``lockwin_32``, ``lockwin_255``; the directed reset test.
     - exists
   * - R36
     - The loop bench ran ICP code 3, DAC 64 and its own band, not the logic's codes.
     - medium
     - The loop bench runs the logic's cold start on its own tables and takes its band, DAC and
       ICP codes, printed beside the model bench's.
     - the loop bench's printed codes at every corner: band 3, 1, 5, DAC 64, ICP 3, 4, 2 at
       tt, ss, ff in the clean-clone CI run of 4ceceb8 (doc/notes/loop-corners.md).
     - exists
   * - R37
     - The spur bench held the loop at a static offset of -9.5..-12.8 ps while the settled loop
       ended 22 ps ahead at ff, with 9 dB more ripple.
     - low
     - The loop bench prints the settled loop's offset and its own tone estimate; the spur
       note states the difference.
     - row ``ref_spur`` and the loop bench's ``settled_offset_ps`` and ``settled_spur_k1_dbc``
       (doc/notes/spur.md: -75.7 dBc at the row's point at ff, the settled loop -70.1 dBc; in the
       clean-clone CI run of 4ceceb8 -75.8 and -69.9 dBc).
     - exists
   * - R38
     - The NB filter's own resistor was not budgeted: 200 kOhm with 2 pF alone gives about 3 ps
       at ss.
     - high
     - 20 pF a cell with 100 kOhm (pole 80 kHz); the bench prints the NB resistors' part.
     - row ``jitter`` with ``nb_filter_r``: 0.73 ps at ss, 0.79 ps at tt (estimate, runs as R32).
     - exists
   * - R39
     - FBYP was raised only from reset, so a restart from RUN at DAC 90 stepped f by 2.6..4.9 %
       through the filters' lag into the band search.
     - high
     - FBYP high in every state but RUN and MANUAL.
     - logic bench cases ``restart_from_run_dac90`` and ``reenable_after_idle`` on the plant with
       the RCs and the bypass; the directed reset test checks FBYP in every state.
     - exists
   * - R40
     - LOCKWIN 146..170 still ends in cal_fail from a lock 140 mV from VPRE.
     - medium
     - The accepted range ends at 80, where the acquisition's 375 cycles and windows 2 to 8 (three
       leading windows, R29) fit ACQUIRE's 1024 cycles.
     - logic bench case ``far_start_lockwin_highest`` (LOCKWIN 80, the far start); the model
       bench's ``far_140mv`` cold start.
     - exists
   * - R41
     - A tracking wait of 5 tau would slow tracking below what pulling a lock at 0.49 V inside
       VH needs.
     - medium
     - The 2 us wait is kept and the plant's RC judges the lag.
     - rows ``ramp_phase_error`` and ``ramp_lol_flags`` with the ramp from a lock at 0.49 V
       (``from_490mv``) on the lagged plant (model bench).
     - exists
   * - R42
     - ``make lock`` on a fresh clone of 7bac0ef exited 2: the whole loop at ss stopped with its
       judged cycles 0.1015 % apart against the bench's own 0.1 %.
     - medium
     - The run is planned on the plant started at CK's measured rate, to the bench's own spread.
     - ``make lock`` at ss on the final design.
     - exists: ``make lock`` on 8736c4a's circuits (run build/lock/ss) settled at cycle 127,
       its judged cycles 0.054 % apart and at 0.055 % of Tref, 16.8 % from the plant; it took
       11,662 CPU-s, after two stops at run limits set for the first cut
       (doc/notes/loop-corners.md)
   * - R43
     - ``make func`` exited 2: func_nocg and func_npf missed their own checks at tt, and neither
       miss was in signoff/pending.
     - medium
     - nocg, npf and injbuf reworked with the 3x cells (doc/notes/npf.md).
     - ``make func`` at tt (doc/notes/func.md); func_nocg and func_npf at ss and ff (runs in
       doc/notes/npf.md); the 9 GHz pulses stay in ``nocg_9ghz``.
     - exists
