Design review
=============

The plan of the modulator was reviewed against the specification before the circuit was built. Each finding below names the case that breaks the plan, how serious it is, the fix that went into the plan or the circuit, and the bench or run that covers it in this project. Findings DR-1 to DR-11 come from the review of the plan; DR-12 and DR-13 come from a second reading of the plan and the specification, DR-14 to DR-20 from the review of the first circuit, and DR-23, DR-27 and DR-28 from the review of the built specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The non-delaying second integrator inverts, so OTA2's output is -k·v2. A comparator wired as y = sign(OUTP2 - OUTN2) drives v1 to 2.5 FS by the second cycle at a 0.25 FS input, and the bits stick at -1.
     - serious
     - The comparator's positive input takes OUTN2, and DP connects VREFP to the positive-side bottom plates of C_S1 and C_FF (doc/blocks.md, loop connections).
     - mod: rows density_typ and pattern_typ (five ones in every block of eight bits after 32 cycles)
   * - DR-2
     - OTA2 also works in feedback while it holds in P2 (feedback factor near 1, the comparator as load), where its crossover is several times higher than in its integrating network. Sized for its integrating network alone, it rings at the strobe.
     - serious
     - The loop bench breaks each OTA's loop in both networks, with the next stage as load, and prints the lower margin.
     - loop: rows pm_ota1 and pm_ota2, both modes, every corner
   * - DR-3
     - The first integrator settles from the DAC switch closing to the fall of P2E. With a 3 ns gap and a 49% duty clock this window is shorter than the 28 ns that the settling row assumes.
     - minor
     - CLK duty is 50 ± 1% in the port table, and the gap, early lead and dacgate delay are kept to about 2.6 ns at ss_cold.
     - comp: row comp_window (DP or DN rise to P2E fall with a 49% duty clock, every corner)
   * - DR-4
     - The comparator's input common mode is VOCM (0.50 to 0.62 V). A minimum-length pair at ss_cold starts each decision in subthreshold and takes about 3 ns at 1 mV against a 2 to 3 ns gap.
     - serious
     - The input pair keeps at least 0.15 V of overdrive at the lowest VOCM at ss_cold.
     - comp: rows comp_gap and comp_budget (decision at 1 mV against the gap and against 60% of it, at 0.50 and 0.62 V, every corner)
   * - DR-5
     - A constant-gm bias raises every overdrive at ff_hot, so an output stack sized at 0.13 V per device at typical leaves too little swing there, and a clipped v1 costs most of the SQNR. The 0.25 FS density bench would not show it.
     - serious
     - Output stacks at about 0.09 V of overdrive at typical; gain is checked over ±0.25 V per side at ss_cold and ff_hot.
     - loop: gain at zero and at ±0.25 V per side, every corner
   * - DR-6
     - At ss_cold the bias takes about 1 µs to settle, and the CMFB charge cannot be held through PD, so both common modes are tens of millivolts off 1.5 µs after PD release.
     - serious
     - Bias-good within 0.5 µs; the CMFB capacitors are preset from VOCM and the CMFB reference and the OTA outputs are held at VOCM until bias-good; nothing is assumed held through PD.
     - wake: rows wake_bias, wake_cm1, wake_cm2 and startup_ramp, from the operating point with PD high, after PD held 50 µs and after a supply ramp, every corner
   * - DR-7
     - At ff_hot cap_bcs shrinks a 0.5 pF C_S1, and the worst tones near 40 kHz leave the SNDR row with no margin.
     - serious
     - C_S1 = 1.0 pF and C_I1 = 2.0 pF; C_FF keeps 0.5 pF because its noise is first-order shaped.
     - model: row sndr, the worst of seven tones from 10 to 41 kHz at -6 dBFS, every corner. Missed at tt (67.99 dB) and ff_hot (67.07 dB) once OTA1's measured 1/f noise is counted (doc/failures.md, signoff/pending)
   * - DR-8
     - A MODE change while running re-biases the OTAs with the CMFB charge of the old mode, and v1 clips for tens of cycles with nothing flagged.
     - serious
     - MODE is taken only while PD is high or the bias is not yet good, and held through the run.
     - wake: row mode_toggle (MODE toggled while running leaves the bias unmoved); the second PD release of the wake bench follows a MODE change during PD
   * - DR-9
     - Whole-modulator runs with a 0.1 ns step take close to half an hour each, and the sign-off runs do not fit CI's 30 minutes.
     - serious
     - Step limits relaxed per mode, only the nodes that the measurement needs are saved, each whole-modulator run stays within 8 minutes on one thread.
     - one fast and one slow mod run at tt, timed below
   * - DR-10
     - The switches at the OTA outputs (C_12, CMFB) pass 0.33 to 0.85 V, where at ss_cold only a long NMOS conducts, and their gates add to the switching power.
     - minor
     - Long-channel gates at the OTA outputs, with their gate charge in the power budget and in OTA1's load.
     - loop: on-resistance of the output switches over 0.30 to 0.85 V at ss_cold; power bench
   * - DR-11
     - A 256-bit mean carries (v1 at the start - v1 at the end)/256 of error, so runs that place the window differently can differ by 0.016 FS.
     - minor
     - Every run starts from the same reset state (first full P1 after PD release), and the mod bench prints v1 at both edges of the window.
     - mod: v1_start_fs and v1_end_fs
   * - DR-12
     - After a supply ramp with PD low the MODE latch, open only while PD is high, keeps whatever state it powered up in. In slow mode the OTAs then run at one eighth of their bias at 16 MHz, and the bits stay wrong until the next PD pulse. The start-up ramp row does not see it, because it compares the bias with its own final value.
     - serious
     - The latch is transparent while PD is high or bias-good is low, so it takes the pin during every start-up.
     - wake: row ramp_mode (the bias after the ramp against the fast-mode bias after a PD release)
   * - DR-13
     - A missing or misrouted input feedforward path (C_FF's bottom plate on VCM in P1) leaves every 0.25 FS density row passing, while v1 carries the signal and clips at -6 dBFS.
     - serious
     - The mod bench checks both loop equations on every cycle of the window from BIT, v1 and v2; the missing path gives an error of 0.25 FS.
     - mod: rows loop_eq1 and loop_eq2 (at most 0.1 FS), both modes, every corner
   * - DR-14
     - The wake run stopped 0.57 µs in at ss_cold, where BGOOD, the output of a slow ramp inverter, crossed clkgen's reset gate half-way, so the wake rows were not measured there.
     - serious
     - A Schmitt trigger reads the bias-good ramp, so reset ends on one sub-nanosecond edge. Each non-overlap delay is a chain of five 0.5 µm stages with sub-nanosecond edges in place of one long-channel inverter.
     - wake: rows wake_bias, wake_cm1, wake_cm2, startup_ramp, ramp_mode and mode_toggle at every corner
   * - DR-15
     - Both output common modes rose during reset (0.74 V at ss_cold, 0.86 V at tt, 1.07 V at ff_hot before the first P1, VOCM 0.55 V), and bias-good could rise before OTA1's mirror had settled.
     - serious
     - OTA2 holds its cascodes off in reset as OTA1 does, the VOCM divider carries 100 µA so that it settles within reset, and the bias-good ramp current is a 2 µm mirror of the core, with eight times the ramp capacitance in slow mode. A supply detector holds the bias-good ramp until VDD exceeds one PMOS and one NMOS gate voltage of the bias core, so bias-good does not rise part-way up a supply ramp.
     - wake: rows wake_cm1, wake_cm2 and bgood_bias (bias within 2% when BGOOD rises, every release and the supply ramp)
   * - DR-16
     - With the cores shared, the whole-modulator runs took 17 to 19 minutes, and the slow-mode run at ss_cold passed the mod bench's 20-minute time-out.
     - serious
     - trtol = 40 in the whole-modulator benches, the long benches at 30 minutes.
     - the run times of each corner in the recorded runs below
   * - DR-17
     - ``.options interp`` made v(clk) in the mod table read +20 V and -13 V at its edges.
     - minor
     - No interp. The mod measurement takes the simulator's own points, and the wake bench measures with ``meas ... find ... at=``.
     - mod: rows loop_eq1 and loop_eq2
   * - DR-18
     - The settle bench's operating point converged only through ngspice's transient fallback.
     - minor
     - P1 and P1E are held high through reset, so every plate has a DC path.
     - settle: no fallback in the run log
   * - DR-19
     - Long whole-modulator runs stopped with 'timestep too small, trouble with node vdd' just after a CLK edge.
     - serious
     - The first step after a CLK edge crossed clkgen's whole P2 chain at once. The kit's MOS model, loaded through OSDI, limits no terminal voltage between Newton iterations, and ngspice restarts a rejected step from the failed iterate, so the iterate ran tens of volts off the rails and every smaller step failed (doc/failures.md). The whole-modulator benches put breakpoints every 0.2 ns from 20 ps to 3.5 ns after every CLK edge, and the delay nodes, kicked 0.9 V past the rails by their own input edge, were replaced by short stages.
     - make sine: 4,096 cycles after settling at tt ran to its end, SNDR 67.26 dB at -6 dBFS (2026-12-23, earlier sparser time points)
   * - DR-20
     - The wake bench judged each release against its own later value, so a mode latch that ignored MODE during PD read 0%.
     - serious
     - Two reference bias cells with the mode wired stand beside the modulator, and each release is judged against the one of the mode on the pin. The bench releases into the other mode after a long power-down and back after a short one.
     - wake: row release_mode (bias at the end of each release, at most 2%)
   * - DR-23
     - The model's OTA1 parameters came from the schematic in int1's network, while the sign-off simulates int1's extraction. The summing nodes carry about 540 fF in the extraction against 388 fF of cp1 in the network, so the model and the loop bench judged an OTA1 with lighter loads than the drawn one.
     - serious
     - The loop bench and the model's OTA deck carry the wiring of int1's extraction on OTA1 as net totals (summing nodes, fold nodes and their coupling, gain-boost gates, outputs). ota1's schematic stays without them, because it is part of int1's LVS netlist.
     - loop: pm_ota1 71.3° at ff_hot in fast mode (65.9° before); model: cp1 526 fF at tt and sndr 68.61, 68.59 and 68.16 dB at tt, ss_cold and ff_hot (``signoff sim extra/spectrum.toml spectrum``, 2026-12-25)
   * - DR-27
     - The comparator bench timed the decision at 1 mV from the rise of STROBE, while the gap opens at the fall of P1E. STROBE follows P1E by 62 ps at ff_hot, 82 ps at tt and 111 ps at ss_cold, so comp_gap and comp_budget left that delay out, and the decision timed from P1E takes 0.577 of the gap at ss_cold against 0.517 as recorded. The bench also stopped without figures on a decision of the wrong sign, so swapped comparator inputs were caught only by the model bench's whole-modulator run.
     - minor
     - The bench times the decision and the gap from the fall of P1E and prints the delay to STROBE. It reads the latch at the end of every cycle, counts the decisions of the wrong sign and still prints every figure. Row comp_sign holds that count at zero, and the planted fault comp_inputs_swapped swaps the gates of the comparator's input pair.
     - comp: rows comp_gap, comp_budget and comp_sign at every corner in both modes (0.787 ns, 0.577 and no wrong sign at ss_cold in slow mode); the fault comp_inputs_swapped reads 8 wrong signs at tt
   * - DR-28
     - The NaN stop of DR-19 survived in long runs. A 4,164-cycle sine run at ff_hot with a -3 dBFS tone stopped at 96.86 µs, 1,539 cycles in and 0.65 ns after a CLK fall, with 'timestep too small, trouble with node vdd', and wrote nothing. A 77 ps step crossed the comparator's regeneration, Newton sent the latch nodes kilovolts off the rails, the kit's MOS model gave NaN in OTA1, and ngspice retried from the failed iterate.
     - serious
     - The simulator's part (retry from the failed iterate, no voltage limiting in the OSDI model) stands in signoff/pending as a tool row, with benches/nan_case.sp as its smallest case. The whole-modulator benches hold the step after each CLK edge with truncation-error windows in place of breakpoints (benches/edges.spice). The sine bench writes its table every 512 cycles, and tools/sine_post.py fails a record that is too short.
     - nan_case at ff_hot (steps of 9 and 40 ps keep the decision, a 71 ps step retried from the failed iterate reverses it); sine at ff_hot with -3 dBFS on the step windows ran its 4,096 cycles to the end, 68.46 dB (``signoff sim extra/sine.toml sine --corner ff_hot --at mode=1 --at amp=0.7079``, 2026-12-25, 97 minutes with the cores shared); make sine at tt not rerun; tests/test_sine.py

Recorded runs
-------------

The figures below come from ``signoff run signoff/enscif.toml`` on the schematics (run of 2026-12-23), unless a line names another command. Each one is the worst over the runs named. They were not rerun with int1 and the bias cell drawn; the datasheet gives the figures of the fresh-clone sign-off run of d107ed0, in which every bench of the modulator runs on their extractions.

Phase margin and gain (DR-2, DR-5)
    The loop bench breaks each OTA's loop in its integrating and its hold network, with the real next stage as load. The lower of the two margins is the row's figure.

    .. list-table::
       :header-rows: 1

       * - Corner, mode
         - OTA1 PM, integrating / hold (deg)
         - OTA2 PM, integrating / hold (deg)
         - OTA1 gain at ±0.25 V per side (dB)
         - OTA2 gain at ±0.25 V per side (dB)
       * - tt, fast
         - 79.5 / 84.1
         - 101.4 / 80.3
         - 60.1
         - 46.1
       * - tt, slow
         - 80.2 / 83.4
         - 94.1 / 80.3
         - 66.9
         - 46.4
       * - ss_cold, fast
         - 86.9 / 85.4
         - 103.7 / 80.8
         - 62.8
         - 49.2
       * - ss_cold, slow
         - 83.0 / 84.4
         - 94.7 / 80.5
         - 69.6
         - 50.6
       * - ff_hot, fast
         - 77.0 / 82.1
         - 100.3 / 78.8
         - 56.2
         - 42.4
       * - ff_hot, slow
         - 78.8 / 82.2
         - 93.7 / 79.8
         - 64.9
         - 44.2

    The plan's gain budgets (55 dB for OTA1, 40 dB for OTA2) hold at every corner. The smallest margin is OTA1 at ff_hot in fast mode, 1.2 dB.

    Since then OTA1 carries the wiring of int1's extraction in this bench (DR-23), and the drawn bias cell runs in it. ``signoff sim signoff/enscif.toml loop --corner tt,ss_cold,ff_hot --at mode=0,1`` (2026-12-25) gives these figures, the phase margin being the lower of both networks:

    .. list-table::
       :header-rows: 1

       * - Corner, mode
         - OTA1 PM (deg)
         - OTA1 unity-gain frequency, integrating (MHz)
         - OTA2 PM (deg)
         - OTA1 / OTA2 gain at ±0.25 V per side (dB)
       * - tt, fast
         - 73.4
         - 106.3
         - 80.4
         - 63.2 / 46.2
       * - tt, slow
         - 75.6
         - 23.8
         - 80.3
         - 69.7 / 46.4
       * - ss_cold, fast
         - 78.9
         - 97.5
         - 80.8
         - 65.5 / 49.2
       * - ss_cold, slow
         - 77.8
         - 19.9
         - 80.5
         - 71.4 / 50.5
       * - ff_hot, fast
         - 71.3
         - 123.1
         - 78.8
         - 59.1 / 42.6
       * - ff_hot, slow
         - 74.4
         - 29.3
         - 79.8
         - 68.2 / 44.2

    Without the wiring the same tree gave 65.9° for OTA1 at ff_hot in fast mode, at 157.6 MHz. The wiring lowers OTA1's unity-gain frequency by about a fifth, which raises its phase margin at every corner in fast mode.

Settling window (DR-3) and comparator (DR-4, DR-27)
    The comparator bench runs clkgen, comp and dacgate with a 49% duty clock (CLK low for 49% of the period) and decides 1 mV at a common mode of 0.50 V and 0.62 V, in alternating signs. The decision and the gap are both timed from the fall of P1E, where the gap opens, so the delay from P1E to STROBE through clkgen's NOR counts against the comparator. The bench also reads the latch at the end of every cycle and counts the decisions of the wrong sign (row comp_sign). Figures from ``signoff sim signoff/enscif.toml comp --corner tt,ss_cold,ff_hot --at mode=0,1`` (2026-12-25), fast mode, with the slow-mode figure in parentheses where it differs:

    .. list-table::
       :header-rows: 1

       * - Corner
         - Window, DP or DN rise to P2E fall (ns)
         - Gap (ns)
         - P1E fall to STROBE rise (ps)
         - Decision from P1E fall (ns)
         - Decision over gap
         - Gap margin (ns)
         - Wrong signs
       * - tt
         - 28.97 (243.34)
         - 1.603
         - 82
         - 0.734 (0.737)
         - 0.458 (0.460)
         - 0.869 (0.866)
         - 0
       * - ss_cold
         - 28.69 (243.06)
         - 1.858
         - 111
         - 1.069 (1.072)
         - 0.575 (0.577)
         - 0.791 (0.787)
         - 0
       * - ff_hot
         - 29.14 (243.52)
         - 1.452
         - 62
         - 0.579 (0.580)
         - 0.399 (0.400)
         - 0.872 (0.871)
         - 0

    Timed from the rise of STROBE, as the bench did before, the decision took 0.515 of the gap at ss_cold. The delay to STROBE takes 0.06 of the gap there, which leaves comp_budget 0.023 under its 0.6.

Wake-up and mode (DR-6, DR-8, DR-12, DR-14, DR-15, DR-20)
    The wake bench starts the whole modulator from its operating point with PD high, releases PD at 0.2 µs into the run's mode, toggles MODE while running at 3 µs, holds PD high for 50 µs with CLK stopped while MODE stays at the other level, releases into the other mode at 54.5 µs, and after a short power-down with MODE back releases into the run's mode at 63.5 µs. The host's CLK follows the MODE pin. Two reference bias cells with the mode wired stand beside the modulator. A second run ramps the supply over 10 µs with PD low and MODE on the pin. From ``signoff sim signoff/enscif.toml wake --corner tt``, ``--corner ss_cold`` and ``--corner ff_hot`` with the supply detector in the bias cell (2026-12-24, second-order gear, trtol = 40, 1 GΩ shunt, the clock-edge time points of benches/edges.spice), all three runs finishing:

    .. list-table::
       :header-rows: 1

       * - Figure
         - tt
         - ss_cold
         - ff_hot
       * - bias 1.5 µs after release, against the mode's reference (wake_bias)
         - 0.086 %
         - 0.079 %
         - 0.075 %
       * - first and second integrator CM 1.5 µs after release (wake_cm1, wake_cm2)
         - 2.3 / 0.65 mV
         - 3.2 / 1.6 mV
         - 2.6 / 0.25 mV
       * - time to 10 mV, first and second integrator
         - 1.10 / 1.05 µs
         - 1.11 / 1.23 µs
         - 1.05 / 0.97 µs
       * - bias at the end of each release against the mode on the pin (release_mode)
         - 0.45 %
         - 0.52 %
         - 0.34 %
       * - bias when BGOOD rises, worst of the three releases and the supply ramp (bgood_bias)
         - 0.86 %
         - 0.60 %
         - 0.95 %
       * - bias moved by the MODE toggle (mode_toggle)
         - 0.20 %
         - 0.20 %
         - 0.23 %
       * - bias 1.5 µs after the supply ramp (startup_ramp), and against the fast-mode bias (ramp_mode)
         - 0.17 / 0.021 %
         - 0.31 / 0.036 %
         - 0.17 / 0.056 %
       * - BGOOD in the supply-ramp run, and the bias there against the reference cell
         - 7.4 µs, 0.29 %
         - 8.7 µs, 0.28 %
         - 6.4 µs, 0.15 %

    BGOOD rises 0.40, 0.67 and 0.26 µs after the first release (tt, ss_cold, ff_hot). In the supply-ramp run it rises once VDD has passed the bias cell's supply detector, 7.4, 8.7 and 6.4 µs into the 10 µs ramp, with the bias within 0.3 % of the reference cell on the same supply. Before the detector BGOOD rose 5.0 µs into the ramp, with VDD near 0.6 V, and the bias was 3.6 % from the reference at tt (doc/failures.md). The worst bgood_bias figures now come from the PD releases.

Run time (DR-9, DR-16, DR-28)
    The whole-modulator benches (mod, the model bench's transistor run, sine) now hold the step after each CLK edge with truncation-error windows rather than breakpoints. benches/edges.spice drives three unloaded capacitors with a sine whose phase advances by about a radian in the step wanted, which holds the step to about 50 ps for the first 2.5 ns after each edge and about 100 ps out to 3.3 ns, and one breakpoint 0.15 ns before each edge makes the step start short there. Outside the windows the step limit is 2.5 ns in fast mode and 20 ns in slow mode, and from PD release to the end of the wake-up it is held to about 1.2 ns and 0.3 ns. Slow mode runs at reltol = 1e-3 again. The table gives ngspice's CPU time for one mod run, with four such runs and other jobs sharing the eight cores, so an idle machine gives somewhat less (``signoff sim signoff/enscif.toml mod`` and its decks rerun by hand, 2026-12-25). No run was timed on an otherwise idle machine.

    .. list-table::
       :header-rows: 1

       * - Corner, mode
         - Breakpoints every 0.2 ns (CPU min, table rows)
         - Step windows (CPU min, table rows)
       * - tt, fast
         - 11.44, 84,702
         - 7.51, 55,735
       * - ss_cold, fast
         - 12.50, 84,952
         - 7.74, 55,666
       * - ff_hot, fast
         - not rerun
         - 7.58, 56,199
       * - tt, slow
         - not rerun
         - 8.30, 84,199
       * - ss_cold, slow
         - not rerun
         - 8.37, 84,091
       * - ff_hot, slow
         - about 22 at reltol = 1e-4, 153,895; stopped at 99.876 µs at 1e-3
         - 8.31, 84,656 at 1e-3
       * - tt, fast, nominal and six mismatch samples
         - not rerun
         - about 7.0 each
       * - wake at tt, ss_cold, ff_hot, ss_cold_fastrc
         - about 20 to 24 (earlier runs below)
         - 22.0, 20.9, 21.7, 22.7

    Every density error stayed 0 at the corners, and the loop figures moved by at most 0.005 FS (loop2_err_fs 0.041 to 0.037 at ss_cold, fast mode). Idle on one thread the fast-mode run at tt had taken 8.4 minutes with the breakpoints. Scaled by the ratio above, the step windows would give about 5.5 minutes, but that figure is an estimate. The wake runs are not faster, because more than half of their time points fall in the 49 µs with the clock stopped, at their own 1.25 ns step limit and reltol = 1e-4. The plan's 6 minutes stays a listed miss (run_time in signoff/pending).

    The slowest run of each bench in the fresh-clone sign-off run of 8e4fe20 (``.ci/run``, 2026-12-25, eight cores, one or two long sine runs beside it, wall time from each run's deck to its log) was: wake 23.5 minutes, mod 16.5 minutes (a mismatch sample at tt; 13.8 minutes in slow mode and 11.8 minutes in fast mode at the corners), model 9.4 minutes with its transistor run, power 2.9 minutes, settle 2.1 minutes, comp 0.9 minutes and loop 0.5 minutes. The whole ``.ci/run`` took 2,521 s, of which the rows of signoff/enscif.toml took 2,405 s and its planted faults 76 s. Before these changes a fresh-clone run of 6aa73d6 had taken 65.5 minutes, 2,797 s for the rows and 1,093 s for the faults, when the fault on the comparator's inputs reran the whole model bench at every corner. No per-bench log of that run was kept, and the baseline run started for it here was stopped unfinished, so the earlier per-bench figures are those below. The wake runs started 17 minutes into the run of 8e4fe20, after the mod runs, because signoff starts the runs in the order of the specification's rows, and they set its length. Listing the wake and model benches first in the configuration did not change that order (a second fresh-clone run, 2026-12-25).

    The earlier records follow. Timed alone on one thread before the repairs: 8 min 35 s for the fast-mode mod run at tt and 9 min 21 s for the slow-mode one. On the repaired circuit, with second-order gear, trtol = 40 and the earlier, sparser clock-edge time points (up to four per edge), the mod run at tt took 7 min 48 s in fast mode and 9 min 54 s in slow mode, each on one thread with four or five other runs on the eight cores (``signoff sim signoff/enscif.toml mod --corner tt``, 2026-12-23); with thirteen mod runs sharing the eight cores (three corners in both modes, and the nominal and six mismatch samples at tt) each took 8 to 14 minutes. With the present time points, every 0.2 ns through 3.5 ns after each edge, the six corner and mode runs took 18.5 to 20.7 minutes each with twelve runs on the eight cores. The wake run at tt took 19 min 36 s beside four other runs. With the present time points the mod run at tt in fast mode took 10 min 11 s with up to four other runs on the eight cores (``signoff sim signoff/enscif.toml mod --corner tt``, 2026-12-24), and the model bench's whole-modulator run took 8.7 to 8.8 minutes at tt, ss_cold and ff_hot with two others beside it. The runs miss the plan's 8 minutes (row run_time in signoff/pending); none was timed on an otherwise idle machine. The whole sign-off run in a fresh clone took 66 minutes on the eight cores (commit daceb24, 2026-12-24), 23 of them for the planted faults. Backward Euler, which the benches used for a while, took about three times as long. With int1's extraction in place of its schematic, the first 3 µs at tt took 209 s against 77 s, because every finger of Magic's extraction is a PSP instance of its own; with the fingers merged by tools/reduce_ext.py they took 86 s, on the same number of time points (ngspice's rusage, three runs side by side, 2026-12-24), and a whole mod run at tt in fast mode on the merged extractions of int1 and bias took 10 min 50 s beside five other runs. Every bench of the modulator now runs on the merged extractions of int1 and bias, and slow mode runs at reltol = 1e-4 after a stop at ff_hot (doc/failures.md). The wake bench now runs at reltol = 1e-4 (doc/failures.md) and took 23 to 24 minutes at tt, ss_cold and ff_hot with three other runs on the eight cores. Every time-out is doubled (patience = 2), so a mod or wake run may take 60 minutes. `make signoff` runs signoff/int1.toml beside signoff/enscif.toml rather than after it.

Output switches (DR-10)
    The loop bench sweeps replicas of the OTA-output switches over a passed level of 0.30 to 0.85 V. At ss_cold the CMFB switch (1 µm/1 µm NMOS with a 2 µm/0.13 µm PMOS) is worst, at 13.1 kΩ near 0.59 V; the C_12 switch reaches 1.65 kΩ and the reset switch 7.50 kΩ. At tt the same switches give 6.34, 0.59 and 3.42 kΩ. The power bench gives 1.199 mW in fast mode and 0.265 mW in slow mode at tt, switching included, against the 2.4 mW limit (``signoff sim signoff/enscif.toml power --corner tt``, 2026-12-23, with the 100 µA VOCM divider).

Window edges (DR-11)
    The mod bench prints v1 at the first and the last cycle of the 256-bit window. At tt they are 0.0021 FS and 0.0189 FS in fast mode and 0.0022 FS and 0.0225 FS in slow mode, so the window placement moves the density by less than 0.0001 FS. At ss_cold and ff_hot in fast mode they are 0.0037 and 0.0320 FS, and -0.0009 and -0.0096 FS. In the six mismatch samples of the tree before the repairs v1 drifted by up to 0.67 FS across the window (sample 4, -0.092 to -0.763 FS), which moves a density by up to 0.0026 FS, and every sample gave exactly 0.25. On the repaired circuit v1 ends the window between -1.24 and +0.26 FS over the six samples, and sample 2 gives a density 0.0078 FS (two bits) off.

Corner crossings and switch sweep (DR-4, DR-5, DR-6, DR-10)
    Before the corners count as closed, each block's shortest bench runs once at the crossings that the specification's ranges allow. ``make crossings`` runs them from crossings/crossings.toml, which CI does not read, together with the switch sweep at ss_cold. The figures below come from one such run on the repaired circuit (``make crossings``, 2026-12-23, 20:47 to 21:48 UTC, wake runs included), except where the text after the table says otherwise. The crossing corners are:

    - ss_cold_typ: ss transistors at 1.14 V and -40 °C with typical resistors and capacitors
    - ff_hot_low: ff transistors at 1.14 V and 85 °C with fast passives (res and cap bcs)
    - ss_cold_fastrc: ss_cold with fast passives (res and cap bcs)
    - ff_hot_slowrc: ff_hot with slow passives (res and cap wcs)

    A phase margin is the lower of both networks and both modes, the comparator figures are the worst of both modes, and the other figures are for fast mode unless the line says otherwise. The switch sweep passes 1 mV through a replica of each switch with its gates fully on, at levels from 0.05 to 0.60 V, and reads VBN (ota1) and CMREF (ota2) from the bias cell with both OTAs in reset.

    .. list-table::
       :header-rows: 1

       * - Figure
         - Limit or budget
         - ss_cold_typ
         - ff_hot_low
         - ss_cold_fastrc
         - ff_hot_slowrc
         - ss_cold
       * - Gap margin at 1 mV, from P1E fall (ns)
         - ≥ 0
         - 0.787
         - 1.000
         - 0.787
         - 0.871
         -
       * - Decision from P1E fall over gap
         - ≤ 0.6
         - 0.577
         - 0.394
         - 0.577
         - 0.400
         -
       * - Window, DP or DN rise to P2E fall (ns)
         - ≥ 28
         - 28.69
         - 28.93
         - 28.69
         - 29.14
         -
       * - Decisions of the wrong sign
         - 0
         - 0
         - 0
         - 0
         - 0
         -
       * - OTA1 / OTA2 phase margin (deg)
         - ≥ 60
         - 76.8 / 80.0
         - 72.4 / 79.0
         - 75.6 / 79.2
         - 72.8 / 80.2
         -
       * - OTA1 gain at ±0.25 V per side, fast / slow (dB)
         - 55 (plan)
         - 64.9 / 71.4
         - **51.1** / 66.3
         - 64.1 / 71.3
         - 61.8 / 68.3
         -
       * - OTA2 gain at ±0.25 V per side, fast / slow (dB)
         - 40 (plan)
         - 48.9 / 50.6
         - **36.4** / 42.9
         - 48.6 / 50.7
         - 44.3 / 43.9
         -
       * - int1 error 28 ns after a full-scale step, schematic (%)
         - ≤ 0.1
         - 0.00026
         - 0.0024
         - 0.00072
         - 0.00038
         -
       * - Bias cell: IB1 (µA) and VOCM (V)
         -
         - 7.34, 0.523
         - 14.59, 0.523
         - 8.45, 0.522
         - 11.80, 0.580
         -
       * - Bias cell: error 0.5 µs after PD release, worst mode (%)
         - 2 (plan)
         - 0.075
         - 0.121
         - 0.082
         - 0.069
         -
       * - Bias cell: bias-good after PD release, fast / slow mode (ns)
         - 500 (plan)
         - **543** / 3652
         - 245 / 1564
         - 438 / 2844
         - 387 / 2718
         -
       * - Wake: bias 1.5 µs after PD release (%)
         - ≤ 2
         - 0.075
         - 0.067
         - 0.078
         - 0.087
         -
       * - Wake: first / second integrator CM 1.5 µs after PD release (mV)
         - ≤ 10
         - 2.25 / 0.97
         - 1.51 / 0.08
         - 1.57 / 0.60
         - 3.15 / 0.27
         -
       * - Wake: bias after the supply ramp, against its own final value / the fast-mode bias (%)
         - ≤ 2
         - 0.25 / 0.021
         - 0.15 / 0.043
         - 0.21 / 0.055
         - 0.19 / 0.029
         -
       * - Wake: bias moved by a MODE toggle while running (%)
         - ≤ 2
         - 0.15
         - 0.21
         - 0.29
         - 0.24
         -
       * - Wake: bias at each release against the reference of the mode on the pin (%)
         - ≤ 2
         - 0.51
         - 0.31
         - 0.44
         - 0.44
         -
       * - Wake: bias when BGOOD rises, worst of the releases and the supply ramp (%)
         - ≤ 2
         - 1.18
         - 1.13
         - 0.46
         - 1.05
         -
       * - Switch sweep: VBN / CMREF, fast mode (slow mode) (V)
         -
         -
         -
         -
         -
         - 0.353 / 0.343 (0.289 / 0.276)
       * - Switch sweep: CMFB control-side NMOS (0.5 µm/0.13 µm) at 0.30 / 0.50 / 0.55 / 0.60 V (kΩ)
         -
         -
         -
         -
         -
         - 5.20 / 42.7 / 144 / 856
       * - Switch sweep: the same at VBN / CMREF, fast mode (kΩ), and its time constant into the sense capacitor of ota1 / ota2 (ns)
         -
         -
         -
         -
         -
         - 7.47 / 6.94, 0.50 / 0.57
       * - Switch sweep: CMFB sense-side gate (1 µm/1 µm NMOS, 2 µm/0.13 µm PMOS) and output reset gate, worst (kΩ)
         -
         -
         -
         -
         -
         - 13.1 and 7.06
       * - Switch sweep: int1 input gate at 0.05 / 0.30 / 0.55 V, worst (kΩ)
         -
         -
         -
         -
         -
         - 0.071 / 0.171 / 2.27, 4.57 at 0.60 V
       * - Switch sweep: int2 C_FF input gate at 0.05 / 0.30 / 0.55 V, worst (kΩ)
         -
         -
         -
         -
         -
         - 0.350 / 0.565 / 1.77, 2.55 at 0.60 V
       * - Switch sweep: DAC gates, int1 VREFP at 0.55 V / VREFN at 0.05 V, int2 the same (kΩ)
         -
         -
         -
         -
         -
         - 0.805 / 0.071, 1.77 / 0.391

    Every row of the specification that these benches judge holds at every crossing, the wake rows and the project's own row bgood_bias included. The wake figures of the four crossings come from ``signoff sim crossings/crossings.toml wake`` with the supply detector in the bias cell (2026-12-24). Before the detector, bgood_bias was missed at ss_cold_typ (6.37 %), ff_hot_low (2.91 %) and ss_cold_fastrc (11.5 %), where BGOOD rose before the supply ramp was over (doc/failures.md). The settle row stays not measured, because it judges the drawn int1, so the run ends with exit status 1 and the schematic figures stand in the table. The comparator rows come from ``signoff sim crossings/crossings.toml comp --at mode=0,1`` (2026-12-25), which times the decision from the fall of P1E and counts decisions of the wrong sign, and each figure is the worst of both modes. The comparator bench holds no resistor or capacitor of the kit, so its figures at ss_cold_typ and ss_cold_fastrc equal those at ss_cold. The loop rows come from ``signoff sim crossings/crossings.toml loop --at mode=0,1`` (2026-12-25), with the drawn bias cell and int1's wiring on OTA1 (DR-23), in which every operating point of all eight runs converged. The run of 2026-12-24, before the wiring, had failed every homotopy at ss_cold_typ in fast mode and at ss_cold_fastrc in slow mode (doc/failures.md). The bias cell's bias-good times come from its own bench at the four crossings with the detector (``signoff sim crossings/crossings.toml bias``, 2026-12-24). In fast mode at ss_cold_typ BGOOD rises 543 ns after release, over the plan's 500 ns (bold above), which costs nothing while the wake rows hold. The other figures come from ``make crossings`` on the repaired circuit (2026-12-23, 20:47 to 21:48 UTC), whose wake runs had the earlier, sparser clock-edge time points. There the wake run at ss_cold_fastrc stopped 1.9 ns after a CLK rise (doc/failures.md). int1 is a schematic in all of them.

    The one miss is the plan's gain budget at ff_hot_low in fast mode (bold above), where OTA1 loses 8.0 dB and OTA2 6.2 dB against ff_hot on the 1.26 V supply (doc/failures.md). It stands open, because the fix lies in the OTA cells.

    The CMFB control-side NMOS reads 42.7 kΩ at 0.50 V and 856 kΩ at 0.60 V at ss_cold. Against the 60 fF sense capacitor that would be 2.6 ns and 51 ns, and a fast-mode phase lasts about 29 ns (half of the 62.5 ns period less the gap), so the switch would not settle within a phase at 0.60 V. The switch only passes the CMFB reference, though, and VBN and CMREF read 0.35 V at ss_cold in fast mode. There the switch reads 7.5 kΩ, and the measured time constant into the sense capacitor is 0.50 ns in ota1 and 0.57 ns in ota2, about a sixtieth of the phase. Over the seven corners of both configurations in both modes (``signoff sim crossings/crossings.toml switches --corner tt,ss_cold,ff_hot,ss_cold_typ,ff_hot_low,ss_cold_fastrc,ff_hot_slowrc --at mode=0,1 --samples 0 -j 2``, run of 2026-12-23), the references are highest at ss_cold_fastrc in fast mode (VBN 0.364 V), where the time constant is 0.44 ns in ota1 and 0.51 ns in ota2.

Offset (specification, untrimmed offset)
    The mod bench prints offset_mv, the mean of the first loop equation's error over the 256-cycle window, referred differentially to the input, switch charge injection included. ``signoff sim signoff/enscif.toml mod --corner tt --at mode=1 --samples 6 -j 6`` on the circuit of this tree (2026-12-23, second-order gear, trtol 40, with an earlier, sparser set of the clock-edge time points of benches/edges.spice, at 20, 50, 100 and 400 ps and 0.8, 1.5, 2.5 and 3.5 ns after each edge) gave +0.025 mV without mismatch and -1.579, +1.316, +0.444, -4.263, -1.253 and +2.273 mV for samples 1 to 6: the largest magnitude is 4.26 mV, the mean -0.51 mV and the standard deviation 2.36 mV. The densities of the samples lay within 0.0078 FS of 0.25 (sample 2). The same run on the tree before the reset and delay repairs had given -0.371, -0.442, -0.554, -1.309, -1.225 and +0.799 mV; the samples draw the same seeds, but the repaired bias cell and clock generator change the operating points that the mismatch acts on, so the two sets are not alike sample by sample.
