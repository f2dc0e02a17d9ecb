# Design failures

Each entry is a failure met while the circuit was built, with its cause and the fix that went in.

## Measurement

### The ideal loop at 0.25 FS does not repeat every eight cycles

The first bit-pattern check of the whole-modulator bench compared each bit with the one eight cycles earlier and failed on the ideal loop itself. At x = 0.25 every state is a multiple of 0.25 FS, so v2 lands exactly on zero and the comparator's tie decides. The ideal loop then runs a 16-cycle pattern with ten ones. Both ways of breaking the tie give five ones in every block of eight bits counted from the start of the window, so the bench now counts the blocks that do not (blocks_off).

### A mod run's table had one time point twice

In the fresh-clone sign-off run of 392500d (2026-12-24) the mod run at tt in slow mode ran to its end, but tools/mod_post.py refused its table: at 120.8759 µs ngspice had taken two time points that print alike, and the table reader took any time that does not rise as a garbled file. The reader now keeps the last of rows with one time, which is the solution that the run went on from, and still fails on a time that goes back (tests/test_modloop.py holds both cases). Run by hand on that table the post gives density error 0 and the loop equations 0.0007 and 0.020 FS.

## Clocks and comparator

### The comparator bench stopped at a CLK fall

The first comparator bench fed clkgen, comp and dacgate from an ideal supply and stopped with 'timestep too small' at 509 ns, at a fall of CLK. The supply now comes through the host's 0.5 Ω and 200 pF, as in the whole-modulator benches, and the step is limited to a two-thousandth of the period.

### The first integrator's window was shorter than 28 ns

With a 49% duty clock the window from the DAC switch closing to the fall of P2E was 27.97 ns at tt and 27.73 ns at ss_cold, because the non-overlap gap was 2.4 to 2.6 ns. The gap-delay inverters were shortened from L = 1.3 µm to 0.9 µm and the dacgate drivers widened, which gives a 1.98 ns gap and a 28.48 ns window at ss_cold.

### The comparator latch sat metastable in power-down

In the whole modulator's operating point with PD high, the comparator's SR latch settled at Y = YB = 0.63 V, and the BIT buffer conducted about 100 µA. A transient started from that point never resolves it, because ngspice's devices are silent in transient. The comparator now takes RST, which holds Y at 0 in reset, and the comparator bench fails when any digital node of the power-down operating point is more than 50 mV from a rail. The operating point with PD high now draws 0.11 µA at tt.

### Reset release fired a P2 before the first P1

With int1's extraction in the whole-modulator bench, the first phase after reset at tt was a P2 with DN set, before any P1 had sampled the input. C_S1's plates still sat near 0.05 V from reset, so that P2 put about 0.2 V differential on OTA1's output, and the loop entered its window on a different pattern from the same 0.25 FS input (12 blocks of eight without five ones, against none on the schematic). The cause was in clkgen: RSTB's NMOS sat at the top of the arm pull-down stack, so when RSTB rose it shared arm_b's charge with the node below, and the dip set the arm and STROBE latch, which requested P2. int1's drawn load on RSTB changed the edge enough to flip it. The RSTB transistor now sits at the foot of the stack, where its rise discharges only the inner node, and arm_b stays at VDD through the release at tt on both the schematic and the extracted int1 (a 0.72 us run of the mod deck, 2026-12-24).

## OTAs

### OTA2 lost its swing gain with the real comparator as load

Loaded by its real next stage, OTA2 had 34.5 dB of gain at ±0.25 V per side at tt and 31.4 dB at ff_hot, against the 40 dB that the plan asks for, and OTA1 had 49.4 dB at ff_hot against 55 dB. The earlier figure of 41 dB had been read at 10 Hz, next to a resonance of the bench's CMFB forcing inductor. The sinks and NMOS cascodes of both OTAs were widened and moved to shorter channels, which gives 42.4 dB and 56.2 dB at ff_hot, and the bench now reads gain at 1 kHz.

### Reset release kicked the output common mode to 0.85 V

When RST fell after PD release, the first integrator's output common mode rose from VOCM to 0.85 V within 20 ns and took about 0.3 µs to return, and the CMFB sense capacitors went to -0.3 V. The 1 µm switches on the control-node side of the CMFB dumped their channel charge onto the 60 fF sense capacitors. Those switches sit near 0.4 V, so they were shortened to 0.5 µm/0.13 µm.

### Letting the OTA run during reset pulled VOCM to 0.75 V

OTA1 holds its cascodes off during reset. With that forcing removed, to soften the release, both OTAs ran into their reset switches and pulled the VOCM divider from 0.55 V to 0.75 V, and the first integrator's common mode then took 1.3 µs to settle at tt instead of 1.05 µs. The forcing was put back.

### Both OTAs lose their swing gain when fast and hot on the low supply

At the crossing of ff transistors, 85 °C, fast passives and a 1.14 V supply (corner ff_hot_low of `make crossings`), the loop bench gives 48.7 dB of gain for OTA1 and 36.1 dB for OTA2 at ±0.25 V per side in fast mode, against the plan's 55 dB and 40 dB. Phase margin, settling and the comparator still pass there. The same transistors on the 1.26 V supply (ff_hot) give 56.2 dB and 42.4 dB in the sign-off run, so the loss comes from the supply alone. VOCM is 0.46 VDD, so both stacks lose headroom. An operating point of the loop bench's circuit at ff_hot_low, with each output 0.25 V from VOCM, puts both cascodes out of saturation: the NMOS cascode on the low output (M16) sits 49 mV (OTA1) and 68 mV (OTA2) below its saturation voltage, and the PMOS cascode on the high output (M17) 42 mV and 44 mV. At ff_hot the same devices are within 7 mV of the edge, except OTA2's M16 at 23 mV below it. No fix is in the circuit yet. It needs about 70 mV more room in both output stacks at 1.14 V, from lower overdrive in the sinks, sources or cascodes. The case is listed with the crossing runs in the Design review.

## Simulation

### The whole-modulator run took longer than 8 minutes

The first whole-modulator run at tt, with reltol = 1e-4 and the step limited to a four-hundredth of the period, had not finished after 7.5 minutes of CPU. Relaxing reltol to 1e-3 and the step limit to a fiftieth of the period, with the leaner clkgen below, brings the fast-mode run at tt to 8 to 9 minutes with the eight cores shared by the other sign-off runs, still just over the 8-minute budget. A trtol of 20 made it faster still, but its longer steps stopped more runs on a NaN solution (see the last entry).

### The slow-mode loop equations read 0.47 FS off

The first slow-mode run gave a correct bit density but loop errors of 0.47 FS on every cycle where the bit changed. The measurement interpolated the integrator outputs 1 ns before the CLK fall on a table with a 7.8 ns grid, so the sample mixed in the next phase's edge. It now takes the last table point before that instant, and a test with a slow-mode grid holds it.

### The clock generator took most of the run time

The whole-modulator run spends almost all of its time evaluating devices, and clkgen held 150 of its 380 transistors. clkgen was redrawn with 86: CLK drives the gates that start each phase directly, each non-overlap delay is one long-channel inverter, and the complementary outputs drive each other (94 with the edge buffers of the last entry). With trtol = 20 the fast-mode run at tt fell to under 5 minutes.

### Whole-modulator runs stopped with a NaN Newton solution

Many whole-modulator runs stopped with 'timestep too small, trouble with node vdd': the slow-mode runs at ss_cold and ff_hot, five of the six mismatch samples and two of the wake runs. With `set ngdebug` ngspice reports that the solution at vdd is NaN, and once it is NaN every smaller step fails too. A 1 TΩ shunt on every node, pivot limits, the KLU solver, a 1 fF shunt capacitor on every node, extra capacitance on clkgen's inner nodes, tighter abstol or vntol, trapezoidal integration and a longer or shorter step limit each moved the stop but did not remove it, and the kit's MOS models gave no NaN for one transistor driven to ±1000 V on every terminal. Almost every stop fell where the slow output of one of clkgen's long-channel delay inverters (P2 to p2_done, P1B to p1_busy) was half-way through its edge at the input of a three-input gate. Two short inverters now follow each delay inverter, so that the gates see a sharp edge, and every mod run at every corner and every mismatch sample finishes. With reltol = 1e-4 the runs had also got past their stops, at about twice the run time.

The wake run at ss_cold still stopped, 0.57 µs in, where BGOOD rose slowly into clkgen's reset gate. That edge now comes from a Schmitt trigger (next entry).

### Whole-modulator runs stopped at phase edges

With the edges of the entries above and below cleaned up, the stops came back more often: four of six mod runs of one set stopped (ss_cold and ff_hot, both modes), most of them 1.6 to 1.9 ns after a CLK edge, where one delay node crossed the threshold of the gate it feeds and the next phase rose. The long-channel delay inverters were kicked 0.9 V past both rails by their own input edge (p1_slow read 2.13 V and -0.93 V in the comparator bench), because the channel charge of a 2.8 µm device dumps onto a node of a few femtofarads. A 55 fF load capacitor held the kick to 0.1 V, and a chain of five 0.5 µm inverter stages in place of each delay inverter keeps every node to a sub-nanosecond edge (in the circuit now), but neither removed the stops. The stops did not move when reltol was 1e-4 with trtol = 40, itl4 was 100, gmin was 1e-10, the integration was trapezoidal, the supply resistor was 1 mΩ or every MIM capacitor was ideal. A save-all run of one stop (ff_hot, fast mode, 7.486 µs) showed the last accepted step growing to 0.215 ns across the rise of P2, during which P2 went from 0 to 0.76 V, and every later step failing. Two pulse sources that put breakpoints from 0.3 ns to 2.6 ns after every CLK edge, so that the step restarts small where the phases switch, let the three runs that had stopped finish (ss_cold and ff_hot fast to 12 µs, ss_cold slow to 30 µs), but a later run of the same deck with int1 extracted stopped 0.06 ns after a CLK fall. Backward Euler (maxord = 1) passed every run that had stopped, at 9 to 22 minutes of CPU for 12 µs, and the whole-modulator benches used it for a while with trtol = 40 and a 1 GΩ shunt in place of the 1 TΩ one, until more runs stopped (next entry).

### Whole-modulator runs stopped where a step crossed the clock chain

The cause of the stops of the two entries above was found on a deck that stopped at the same instant each time (ss_cold, slow mode, 18.125 µs, exactly at a CLK rise). With floating-point traps armed in a diagnostic run, the first NaN of the transient came from the kit's MOS model (PSP103, loaded through OSDI), a square root of -3.9e-9 in the junction part of one DAC switch of int2. Watching the node voltages that the OSDI models are handed showed what came before it: the first step after the CLK edge was 0.5 ns long, a tenth of the 5 ns step limit, so Newton had to flip clkgen's whole P2 chain (req2, late2b, late2, P2B, P2, p2em, P2E) in one step. By its fifth iteration P2E stood at -5 V, and soon late2 at -62 V and p1em_s at hundreds of volts. The OSDI models limit no terminal voltage between iterations, as the simulator's own MOS models do, and ngspice restarts a rejected step from the iterate that failed rather than from the last accepted point, so every smaller step started from that iterate and failed too, down to 6e-21 s. Neither the circuit's edges nor the integration method was the cause: second-order gear with the default trtol stopped on the same circuit, and backward Euler stopped four of six runs. The whole-modulator benches now carry unloaded pulse sources (benches/edges.spice) whose corners are breakpoints from 20 ps to 3.5 ns after every CLK edge, so the step after each edge starts at a few picoseconds. The deck that stopped ran to its end. With the breakpoints, six mod runs with backward Euler (three corners, both modes) finished, and so did thirteen with second-order gear and trtol = 40 (the six, and the nominal and six mismatch samples at tt), 8 to 14 minutes each with the thirteen sharing the eight cores (`signoff sim`, 2026-12-23). The benches are back on second-order gear, which takes about a third of backward Euler's time. Those first time points lay at 20, 50, 100 and 400 ps and 0.8, 1.5, 2.5 and 3.5 ns after each edge, and a wake run at ss_cold_fastrc (one of the crossings) still stopped 1.9 ns after a CLK rise: the step had grown to 0.2 ns across the rise of P1, and req1b stood at -5.7 V after the second iteration. The time points now fall every 0.2 ns from 20 ps to 3.5 ns after each edge.

### With int1 and bias drawn, a slow-mode run and a loop operating point failed

In the fresh-clone sign-off run of 0f336a1 (2026-12-24), the first with both extractions in every bench, the mod run at ff_hot in slow mode stopped at 99.9 µs with 'timestep too small, trouble with node vdd', the NaN of the notes above, and the loop bench at ss_cold in slow mode failed every homotopy at the operating point of P1 after the CMFB step, and then at the operating points of the AC runs in P1. Both ran on the schematics before. The loop deck of that run, rerun by hand with only that operating point's reltol changed, converged at 1e-3 and at 1e-5 to the same solution (23.4 µA in OTA2, 0.84 mV of common-mode offset), and failed at 1e-4. With a 0.1 GΩ shunt it converged to a wrong one (OTA2's output common mode 0.59 V off). P1 of the loop bench now runs at reltol = 1e-5, and `signoff sim signoff/enscif.toml loop` at the three corners in both modes gives every figure (pm_ota1 65.9° at ff_hot in fast mode, pm_ota2 78.8°). The mod bench runs slow mode at reltol = 1e-4, which passed such stops before at about twice the run time; fast mode stays at 1e-3.

### Slow mode stopped at ff_hot at reltol = 1e-3, and the clock-edge breakpoints cost most of the run time

The deck of the mod run at ff_hot in slow mode, rerun at reltol = 1e-3 with the breakpoints every 0.2 ns after each CLK edge, stopped at 99.876 µs, 0.6 ns after a CLK fall, with 'timestep too small, trouble with node vdd' (rerun by hand from `signoff sim signoff/enscif.toml mod --corner ff_hot --at mode=0`, 2026-12-25). After the corner at 0.5 ns the step had doubled from 4.8 ps to 39 ps, and the next step, of up to 77 ps, ran into the fall of P1, the rise of P1B and the comparator's SR latch, which all switch between 0.50 and 0.72 ns after a CLK fall at ff_hot. At reltol = 1e-4 the same deck had run to its end, with twice the time points (153,895 table rows). The breakpoints were also most of the time points: each corner cut the step to a tenth and reset the integration order, so the steps after each edge started at a few picoseconds and never settled.

benches/edges.spice now holds the step through a window after each edge with the truncation-error control instead. Three unloaded capacitors are driven by a sine whose phase advances by about a radian in the step wanted, so their charge alone limits the step, to about 50 ps for the first 2.5 ns after each edge and about 100 ps to 3.3 ns. The step across each P1 edge was at most 53 ps at all three corners in fast mode, against up to 46 ps for P1 and 70 ps for P2E with the breakpoints at tt. Two things had to be added after trial runs. The controller cannot see a window coming: with the sine alone, a run at tt stepped 0.44 ns across the fall of P2E, and a slow-mode run at ff_hot stopped at 19.125 µs, exactly at a CLK rise, after steps of 10 ns and 9.4 ns. In the first, ngspice had not renewed the CLK source's breakpoint at the end of the rise. In both, the sine had not shortened the step, because a step of several radians of the sine shows no large derivative. A breakpoint 0.15 ns before each edge now makes the step start short at the window. And slow-mode runs stopped in the wake-up, where clkgen's reset ends when bias-good rises, at a time that no window covers: at tt at 3.08 µs with steps of 2 to 7 ns, and at ss_cold at 5.88 µs with the step held to about 1.2 ns. From PD release to the end of the wake-up time the step is now held to about 1.2 ns in fast mode, as the 1.25 ns step limit had done before, and to about 0.3 ns in slow mode. Running the slow-mode wake-up alone at reltol = 1e-4 did not work: after `stop when` and `option reltol=1e-3` the resumed transient kept the time points of 1e-4 (565 a cycle, against 188 in a run at 1e-3 throughout), so ngspice does not seem to take a new reltol on resume.

Outside the windows the step limit is now 2.5 ns in fast mode and 20 ns in slow mode, where only the OTAs settle. With 5 ns in fast mode the loop figures at tt doubled (loop2_err_fs 0.043 against 0.022), because the loop equations are read from the last table point before their instant, so fast mode keeps 2.5 ns. Slow mode runs at reltol = 1e-3 again.

With these settings every run of the following went to its end (`signoff sim`, 2026-12-25, int1 and bias drawn): the mod bench at tt, ss_cold and ff_hot in both modes, the slow-mode runs at ff_hot and ss_cold among them, the nominal and six mismatch samples at tt in fast mode, and the wake bench at tt, ss_cold, ff_hot and the crossing ss_cold_fastrc. Every density error of the corner runs stayed 0 and every blocks_off of them 0, and the loop figures moved by at most 0.005 FS against the limit of 0.1 FS (loop2_err_fs from 0.041 to 0.037 at ss_cold and from 0.020 to 0.024 at ff_hot, both in fast mode). The samples' offsets stayed within 0.05 mV of the sign-off run's, and samples 2 and 3 read one bit of density off (0.0078 FS) where the sign-off run had read none. Any change of the time points moves the phase of the 0.25 FS bit pattern, so single samples of v1 and such counts move with it. With four runs on the eight cores a mod run took 7.5 to 7.7 minutes of CPU in fast mode and 8.3 to 8.4 minutes in slow mode, against 11.4 minutes for the fast-mode run at tt with the breakpoints under a similar load. The wake runs still took 21 to 23 minutes, because more than half of their time points fall in the 49 µs with the clock stopped, at the wake bench's own 1.25 ns step limit and reltol = 1e-4.

### A long sine run stopped where a step crossed the comparator's decision

A sine run at ff_hot with a -3 dBFS tone (`signoff sim extra/sine.toml sine --corner ff_hot --samples 0 --at mode=1 --at amp=0.7079 -j 1`, 2026-12-25, with the clock-edge breakpoints every 0.2 ns) stopped at 96.860 µs, 0.65 ns after a CLK fall and 1,539 cycles after the first P1, with 'timestep too small, trouble with node vdd'. The deck was rerun by hand under gdb with floating-point traps armed from 96.80 µs, and the solution handed to the OSDI models was logged at every Newton iteration. The comparator was deciding late on about 17 mV, and SP - SN had tripled over the last accepted step of 39 ps, a regeneration time constant of about 35 ps. ngspice doubled the step to 77 ps. In the first Newton iteration of that step the latch nodes left the rails by kilovolts (SNB -2.3 kV, SP -1.2 kV, SN +0.9 kV), while P1 did not move. The supply and the integrators followed, and in the 21st iteration the kit's MOS model took the square root of a negative number in OTA1, the first NaN. Every retry started from that iterate and failed.

Two faults combine. ngspice retries a rejected step from the failed iterate, and the OSDI model limits no terminal voltage, so a Newton run that fails is never recovered. benches/nan_case.sp shows this on the comparator alone, started from its recorded state (`signoff sim extra/nan_case.toml nan_case --corner ff_hot --samples 0 -j 1`). Steps of 9 ps and 40 ps keep the decision (SP - SN = +0.39 V and +0.74 V). A 71 ps step fails and is retried at 8.9 ps, which gives -0.55 V, against +0.39 V for the same step taken from the accepted point. The 77 ps step of the modulator run gives -0.62 V directly. The benches' step control lets such steps happen. ngspice judges each device charge's truncation error against reltol times the larger of the charge and chgtol (1e-14 C by default), and every charge in the comparator is a few femtocoulombs. With trtol = 40 the step grows across a decision to twice its regeneration time constant.

Over 139 cycles of the same deck, the longest step taken while the latch regenerated was 70 ps, and 143 steps let |SN - SP| grow more than threefold. With chgtol = 1e-17 these were 40 ps and 69 steps, at 1.7 times the time points. With the default trtol as well they were 16.7 ps and 37 steps, at 3.1 times (10 µs runs, 2026-12-25). Neither removes the hazard, and the cure belongs in ngspice, so the stop stands in signoff/pending (nan_stop). The sine bench now writes its table every 512 cycles, and tools/sine_post.py fails a record of fewer than 4,160 cycles. On the stopped run it reports 1,539 cycles. On the step windows that benches/edges.spice now holds after each clock edge (about 50 ps through 2.5 ns), the same -3 dBFS run at ff_hot ran its 4,096 cycles to the end and gave 68.46 dB (`signoff sim extra/sine.toml sine --corner ff_hot --samples 0 --at mode=1 --at amp=0.7079 -j 1`, 2026-12-25). That step is still longer than the 40 ps that nan_case shows safe, so the hazard is rarer, not gone.

### The loop bench's operating point failed at ss_cold in slow mode

In a fresh-clone CI run of the repaired circuit, the third operating point of the loop bench at ss_cold in slow mode (after the level shifts of the CMFB loops are trimmed from the second) failed dynamic and true gmin stepping, source stepping and the transient fallback, with NaN at every node, and the rows pm_ota1 and pm_ota2 had no value. The level shifts were sane (0.168 V and 0.178 V). A 1 TΩ shunt on every node, a gmin of 1e-11 or a reltol of 1e-4 each let it converge, to the same point within 0.003 µA of supply current, so the fault lies in the homotopy's path, not in the circuit. The bench then carried the 1 TΩ shunt. Once the bias cell had its supply detector, the next fresh-clone CI run failed the same way at the operating point with OTA1's output driven to +0.25 V per side, at ss_cold in slow mode again, and a .nodeset on the bias core, larger iteration limits or stepping the output in four parts did not help, because ngspice starts every operating point afresh. A 1 GΩ shunt converged that run but then the same operating point failed in fast mode. The bench now carries the 1 GΩ shunt and reltol = 1e-4, which converge both ss_cold runs, and all six loop runs at tt, ss_cold and ff_hot in both modes give their figures (``signoff sim signoff/enscif.toml loop``, 2026-12-24). The shunt moves OTA1's swing gain at ss_cold in slow mode by 0.4 dB and its phase margin by 0.003 degrees. The fix is not complete: at the crossings the same kind of operating point still fails at ss_cold_typ in fast mode and at ss_cold_fastrc in slow mode (``signoff sim crossings/crossings.toml loop``, 2026-12-24), while the other six crossing runs converge with phase margins of at least 78.7 degrees. A cure at the source needs an operating point that does not start from nothing, which ngspice's op command does not offer, or a bias cell whose DC solution the homotopies find more easily. Once the loop bench carried the wiring of int1's extraction on OTA1, every operating point of the eight crossing runs converged (``signoff sim crossings/crossings.toml loop --at mode=0,1``, 2026-12-25). That shows the fragility of the homotopy path rather than a cure. In the fresh-clone sign-off run of 8e4fe20 (2026-12-25) the first operating point of the loop bench at ss_cold in slow mode failed gmin and source stepping and converged only through ngspice's transient fallback, which signoff notes as a node that may float or be unsettled. The trimmed operating points that follow it converged, and the run gave pm_ota1 77.8° and pm_ota2 80.5°, as ``signoff sim`` of the same bench gave, so the figures stand, but the fallback is not mended.

### Bias-good rose on a slow edge

BGOOD came from a plain inverter on a 0.2 µs ramp, so it crossed the reset NAND in clkgen slowly, and the wake run stopped there at ss_cold. A Schmitt trigger now reads the ramp (trip near 0.7 V, 0.3 to 0.4 ns edge), and the wake runs finish at every corner.

### Bias-good rose before OTA1's mirror had settled

The wake bench read IB 11% from its final value at the moment BGOOD rose at ff_hot, 0.15 µs after release. The bias cell's own bench did not show it, because its load is one small diode, while IB1 charges about 4 pF of OTA1 mirror gates. The ramp current source was 0.5 µm long against the 2 µm core, so its share of the core current changed over corners. At 2 µm and 1/10 of the core current, BGOOD rises 0.25, 0.39 and 0.65 µs after release (ff_hot, tt, ss_cold), against 0.16, 0.26 and 0.30 µs for IB1 to come within 2%. In slow mode the mirrors charge with 1/8 of the current, so seven more ramp units are switched in with the mode.

### Bias-good rose half-way up the supply ramp

Judged for the first time in the supply-ramp run of the wake bench (PD low, a 10 µs ramp from 0 V), BGOOD rose 5.0 µs into the ramp at tt, with VDD near 0.6 V. IB was then 5.98 µA against 6.20 µA in the reference cell (3.6 %, row bgood_bias) and 10.45 µA at the end of the run. The bias-good ramp charges in 0.4 µs once the core runs, and the Schmitt trigger's thresholds scale with VDD, so nothing holds BGOOD low until the supply is up. The three PD releases with the supply up stay within 1.5 % (1.43 % at ff_hot, release into slow mode). A DC sweep of the bias cell showed why no fixed level would do: IB moves about 5 % for every 100 mV of VDD at all three corners, and the level that the core needs follows its own gate voltages. The fix is a supply detector in the bias cell that holds the bias-good ramp at VSS until VDD exceeds one PMOS and one NMOS gate voltage of the core, each device mirrored from the core at its own current density. In a DC sweep it trips at 0.84 V at tt, 0.92 V at ss_cold and 0.79 V at ff_hot. In the supply-ramp run BGOOD now rises 7.4 µs into the ramp at tt (8.7 µs at ss_cold, 6.4 µs at ff_hot), with IB within 0.3 % of the reference cell, and bgood_bias is met at every corner and crossing (worst 1.18 % at ss_cold_typ, on a PD release). Note that bias-good says the bias has settled for the supply present. While VDD is still ramping IB follows it, so IB is about 18 % below its final value when BGOOD rises 7.4 µs into the 10 µs ramp at tt.

### Both output common modes rose during reset

Before the first P1 the output common modes reached 0.86 V at tt and 1.07 V at ff_hot (VOCM 0.55 V). OTA2 ran during reset and pushed about 10 µA through its reset switches into VOCM, whose divider has about 12 kΩ of source resistance. OTA2 now holds its cascodes off in reset, as OTA1 does, through switches in their gate lines. VOCM then rose with a 0.17 µs time constant, because in reset it charges the integrating capacitors through the reset switches, and reset ended before it had settled. The divider now carries 100 µA instead of 25 µA, and the outputs follow VOCM within a few millivolts through reset.

### A planted schematic fault was not simulated

Planted without a build step, the comparator tail fault (comp_tail_min_width) patched xschem/comp.sch in signoff's copy of the project, and comp_gap still passed. The copy carries the built netlists, and signoff simulates build/netlist/comp.spice, which nothing had remade from the patched schematic. The [[fault]] entry now rebuilds it (`make -B build/netlist/comp.spice`), and the fault is caught.

### The settle bench had floating capacitor plates at its operating point

With P1, P1E, P2, P2E and the DAC phases all low at t = 0, the plates of C_S1 and the load capacitor C_12 had no DC path, and the operating point converged only through ngspice's transient fallback at tt and ss_cold. P1 and P1E are now held high through reset and open just before it ends, so that every plate is tied to the input, VCM or the output. The operating point then converges by Newton at tt and by gmin stepping at ss_cold and ff_hot.

### The model's SNDR misses 68 dB once OTA1's 1/f noise is counted

With the parameters that the block benches measure, the model's worst tone at -6 dBFS gave 68.86, 68.92 and 68.14 dB at tt, ss_cold and ff_hot while it carried the OTAs' white noise alone. The closed-loop .noise of OTA1 shows that its in-band noise is mostly 1/f noise (85 % at tt, 62 % at ff_hot, where the input pair's gate-current noise takes much of the rest): 24.6 µV from 1 kHz to 125 kHz at tt and 33.2 µV at ff_hot from OTA1's own devices (the input pair 44 % at tt and 58 % at ff_hot, the gain-boost amplifiers most of the rest), against 4.4 µV of white noise. That noise reaches the modulator's input one to one and was not in the plan's budget. With it the worst tone gives 67.99, 68.33 and 67.07 dB (``signoff sim extra/spectrum.toml spectrum --corner tt,ss_cold,ff_hot --at mode=1``, 2026-12-24), so the row sndr is missed at tt and ff_hot and stands in signoff/pending. Without any 1/f noise ff_hot would keep only 0.14 dB of margin, because kT/C, the loop's own third harmonic near 40 kHz and the finite gain already take the rest. Not mended yet. On the ff_hot parameter file of the sign-off run, the model gives 68.17 dB with OTA1's 1/f noise cut to a quarter, 68.43 dB with a tenth, 68.33 dB with none, and 68.71 dB with a tenth and C_S1 and C_I1 doubled (`tools/model_run.py` on edited copies of params.txt, 2026-12-24, one noise seed each, so about 0.1 dB apart is within the seed's spread). A quarter of the 1/f noise asks for about four times the gate area in OTA1's input pair and gain-boost amplifiers, or correlated double sampling. Either changes ota1 and the drawn int1.

The switches of int1net also show in OTA1's closed-loop .noise (36 % of the in-band power at ff_hot, mostly their gate-current noise). A static analysis holds them closed, which they are not, so the model leaves them out and takes OTA1's own share alone.

A second attempt resized OTA1 at unchanged currents. The input pair went from 100 µm to 150 µm (0.3 µm long), the boost amplifiers' PMOS pairs from 4/1 µm to 12/1 µm, their NMOS mirrors from 2/1 µm to 4/2 µm and the PMOS current sources from 120/1 µm to 160/1.4 µm. OTA1's own in-band noise fell from 24.6 to 18.4 µV at tt, from 19.0 to 13.6 µV at ss_cold and from 33.2 to 28.6 µV at ff_hot, and the worst tone gives 68.35, 68.28 and 67.64 dB (``signoff sim extra/spectrum.toml spectrum --at mode=1`` at each corner, 2026-12-24). The row is now met at tt and ss_cold and still missed at ff_hot.

Sizing stops there for two reasons. The boost amplifiers' input devices load the fold nodes and move the gain-boost doublet, so OTA1's phase margin at ff_hot falls from 77° to 66° with these sizes, and below 10° with 16/4 µm pairs and 8/4 µm mirrors, which would give about a tenth of their noise power. At ff_hot, 23.0 µV of the 28.6 µV is the shot noise of the input pair's gate tunnelling current (about 180 pA a device), which .noise integrates on the summing node's capacitance into a 1/f² density. It grows with the pair's gate area, so a wider pair raises the figure at ff_hot (29.9 µV with 200 µm) while it lowers the 1/f noise. In the switched-capacitor loop that current is integrated once a cycle and fed back like the input charge, which makes it a white input error well under 1 µV in band, as with the switches above. With that share left out of OTA1's own noise, the model gives 68.68, 68.81 and 68.30 dB (`tools/model_run.py` on edited copies of params.txt, one noise seed). Further cuts need a change of method or circuit: leaving the gate-current share out of the noise that the model takes, C_S1 and C_I1 doubled, or correlated double sampling.

With a 160 µm pair in 32 fingers, the loop bench's operating point at ss_cold in fast mode failed every homotopy in OTA2's swing sweep, while 150 µm in 30 fingers converges at all six corner and mode runs. It is the fragility that the crossing runs show, and the 150 µm pair was kept.

The model bench now leaves the gate-current shot noise of OTA1's and OTA2's devices out of the noise it gives the model, and prints it apart (ota1_inband_gate_current_uv). With the resized OTA1 and int1's and the bias cell's extractions in the whole-modulator runs, the worst tone gives 68.65, 68.77 and 68.18 dB at tt, ss_cold and ff_hot (``signoff sim signoff/enscif.toml model --at mode=1`` at each corner, 2026-12-24), so the row sndr is met. The margin at ff_hot is small: moving one parameter by less than 1 % (OTA1's unity-gain frequency from 194.6 to 195.4 MHz) moved the worst tone by 0.24 dB on the same noise seed, because the worst of seven tones over 2^18 points carries about 0.1 dB of spread of its own.

### OTA1's output common mode followed the signal on the drawn int1

With int1's extraction in the wake bench, the first integrator's output common mode 1.5 µs after release was 17 mV from its final value at tt (wake_cm1, limit 10 mV), against 6.7 mV with int1's schematic in the same tree, and it moved by about 15 mV within a cycle with the differential signal. The CMFB's refresh capacitors were 60 fF, and the extraction put about 0.1 pF of wiring on each of their plates, with 32 fF between the positive refresh plate and OUTN alone, so the differential output leaked into the common-mode correction. The refresh capacitors are now 0.12 pF, and the four CMFB nets have a VSS line on each side wherever they run beside another net in int1, which cut that coupling to 19 fF. With the refresh capacitors alone the figure fell to 11.4 mV, and with both to 5.7 mV at tt. At ss_cold both common modes still move with the signal, by up to 37 mV peak to peak in the first integrator, and wake_cm2 reads 23.4 mV (wake_cm1 9.9 mV), so the extractions of int1 and bias were left out of the whole-modulator benches for a while. The wake runs at tt and ss_cold above are ``signoff sim signoff/enscif.toml wake`` with both extractions listed, 2026-12-24.

Two slips in layout/int1.tcl kept the coupling. Each band and the strap rows above the capacitor array keep one strap position a net, so of the VSS tracks that stand on both sides of a shielded net only the last was drawn, and the others were empty tracks. And in the wiring channel left of the CMFB capacitors the Metal4 line of CSP ran beside the line of OUTN for about 76 µm, with no line of OUTP beside CSN. Every VSS track is now drawn as a strap over its band's width, the lines of CSP and CSN in the channel run between VSS lines, and CMC is shielded too, because its strap ran beside BOTP's alone above the array (14.7 fF). In the extraction CSP now has 0.8 fF to OUTN and CSN under 0.5 fF to OUTP, and CMC no coupling to BOTP above 0.5 fF. With this layout the wake run at ss_cold gave wake_cm1 4.6 mV, but wake_cm2 still 23.3 mV: that part had another cause (next note).

### Bias-good rose 0.35 µs later on the drawn bias cell

The second integrator's common mode starts about 0.3 V below VOCM at the first P1 after reset, because OTA2's cascodes come on from the rails, and it needs about six cycles to come within 10 mV. With the schematic bias cell bias-good rose 0.67 µs after PD release at ss_cold, and with the drawn cell 1.01 µs, so at 1.5 µs after release the drawn modulator had run five fewer cycles, and wake_cm2 read 23.3 mV. The extraction put 87 fF of wiring on the bias-good ramp node (18 fF to rampslow, which is at VSS in fast mode, 16 fF to VSS, 12 fF to start, 9 fF to divtop and the rest to the Schmitt trigger and the supply detector) beside its 0.12 pF capacitor, which slowed the ramp by 70 %. The ramp capacitor is now 5 µm by 5 µm (38 fF), so that with its wiring the drawn ramp has the 0.12 pF of the design. With both extractions in the wake bench (``signoff sim`` wake at tt, ss_cold and ff_hot, 2026-12-24) every wake row is met: wake_cm2 0.68, 2.17 and 0.58 mV and wake_cm1 0.68, 1.66 and 0.44 mV. bgood_bias reads 1.90 % at tt, against 2 %: it is the supply-ramp case, where bias-good rises 7.6 µs into the 10 µs ramp while IB still follows VDD, and the drawn cell's IB trails the schematic reference cell's. In the schematic alone the ramp is now 38 fF, and bias-good comes earlier there than in the drawn cell.

### The clock moved the bias on the drawn int1

With both extractions in the wake bench, a MODE toggle while running moved the bias by 1.82 % at ss_cold (mode_toggle, limit 2 %) against 0.22 % on the schematics, and the supply-ramp row read 0.97 % against 0.17 %. IB1's spine ran beside P1's, with 3.8 fF between them, and beside VOCM's. IB1 is the gate line of OTA1's PMOS sources behind a diode of about 10 kΩ, so each P1 edge kicked it by about a millivolt, and every row that reads the bias at one instant saw the kick. IB1 now has a VSS line on each side too. On that layout the wake runs at tt and ss_cold (``signoff sim`` with both extractions, 2026-12-24) gave mode_toggle 0.11 % and 0.04 %, wake_bias 0.070 % and 0.007 %, startup_ramp 0.18 % and 0.41 %. bgood_bias stays at 1.87 % at tt, the supply-ramp case of the note above.

### The wake run stopped in power-down on the drawn int1

With the resized OTA1 drawn and extracted, the wake run at tt stopped at 7.82 µs with 'timestep too small, trouble with node vdd', in power-down with the clock stopped, at the same instant on every rerun of the deck. The same run with int1's schematic passed. The bench now runs at reltol = 1e-4, which the runs of DR-19 had also seen pass such stops.

### Bias-good rose before IB1 had settled with the resized OTA1

In the fresh-clone sign-off run of ec21dc8 (2026-12-24), bgood_bias read 4.72 % at ff_hot, where bias-good rises 0.26 µs after PD release, against 0.95 % before the resize: OTA1's PMOS current sources at 160 µm by 1.4 µm put about 40 % more gate capacitance on IB1, so IB1 settled more slowly behind the bias cell. The sources are back at 120 µm by 1 µm, as before the resize, and int1's layout follows.

## Layout

### Dummy transistors showed up as extra devices in LVS

The first drawing of int1 put the dummies inside the diffusion of the matched devices, with their gates on the rail and their source and drain on the strip beside them, for example FOLDP beside the sinks. LVS counted them as real transistors (48 NMOS in the layout against 41 in the schematic) and they loaded FOLDP with their gate capacitance. Every dummy is now either its own diffusion island with gate, source, drain and body on the rail, or, in the input pair, sits beside a TAIL strip with all three terminals on TAIL. LVS drops both kinds as shorted.

### A capacitor landing crowded its neighbour's top plate

The TopMetal1 landing of a dummy capacitor unit was placed over the first VSS line of its channel, which lies next to the neighbouring unit, and came 0.48 µm from that unit's TopMetal1 and 0.28 µm from its MIM, against the 1.64 µm of TM1.b and the 0.6 µm of MIM.e. Top-plate landings now take a line from the third slot of the channel on. In the same run the Metal3 pads of the stacked vias under the array straps were 0.09 µm², below the 0.144 µm² of M3.d, and were made 0.4 µm square.

### The middle of the sink row was 65 µm from a substrate tap

The sinks of OTA1 stood in one island of 90 fingers, 130 µm long, with substrate taps only at its ends, so the middle of its N+ diffusion lay about 65 µm from a tap against the 20 µm of the kit's latch-up rule LU.b. The sign-off's DRC passed it, because the kit's KLayout deck flags only a diffusion shape that no grown tap reaches at all. The sinks now stand in five islands of 18 fingers with tap columns between them, and layout/int1.tcl stops on an island too wide for the taps on its sides to reach its middle.
