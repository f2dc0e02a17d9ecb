# Enscif

Enscif is a second-order, one-bit, fully differential switched-capacitor delta-sigma modulator for IHP SG13G2 at 1.2 V. It is meant as the front of a receiver baseband ADC: OSR 64 at 16 MHz (fast mode) or 2 MHz (slow mode), 125 kHz of signal band in fast mode, and a power-down pin that the host releases between bursts. The loop is a CIFB structure with capacitive input feedforward, so the signal transfer is exactly 1, the noise transfer is (1 - z^-1)^2, and the first integrator carries shaped quantization noise only (Gharbiya and Johns, On the Implementation of Input-Feedforward Delta-Sigma Modulators, section IV). A sinc3 decimator by 64 follows it in logic. The datasheet (doc/datasheet.md) gives the pins, operating conditions and characteristics at every corner.

```
            VREFP VREFN VCM                                   CLK MODE PD
               |     |   |                                      |   |   |
         +-----+-----+---+-----------------------------+   +----+---+---+----+
 VINP -->| int1: C_S1 1 pF, C_I1 2 pF  |  int2: C_12 1 pF  |   |  clkgen          |
 VINN -->| ota1, delaying integrator   |->     C_FF 0.5 pF |   |  P1 P2 P1E P2E    |
         |                             |       C_I2 2.5 pF |   |  STROBE RST MODEQ |
         |  x --------- C_FF feedforward ----> ota2        |   +---------+---------+
         +------------------^----------------------+-------+             |
                            |  DP DN               | OUT2N, OUT2P        |
                      +-----+-----+          +-----v------+       +------v------+
                      |  dacgate  |<---Y-----|    comp    |       |    bias     |
                      +-----+-----+          | StrongARM, |       | IB1 IB2 VOCM|
                            |                |  SR latch  |       | BGOOD       |
                           BIT               +------------+       +-------------+
```

The first integrator samples the input on C_S1 in P1 and integrates it with the DAC charge in P2. The second integrator is non-delaying: in P1 it takes the first integrator's output through C_12 and the input through C_FF, so the input reaches it from the same sampling instant. The comparator decides at the fall of P1E, and its SR latch holds the bit through P2, where dacgate steers the DAC switches of both integrators (DP = P2 and Y, DN = P2 and not Y). Pin lists and the meaning of each signal between the blocks are in doc/blocks.md.

## Results

The table's figures come from the sign-off run of commit 8e4fe20 in a fresh clone (`.ci/run` with the system's python3 first on PATH and an empty HOME, 2026-12-25), in which every row of signoff/enscif.toml was met (32 of 32 items), its three planted faults were caught, and both configurations gave SIGNOFF PASS. "Drawn" figures come from transistor-level ngspice runs in which int1 and the bias cell are their capacitance-only extractions, with each device's fingers merged (tools/reduce_ext.py), and the other cells schematics with junction areas and estimated wire loads; "schematic" figures have no drawn cell; "model" figures come from the behavioural model, whose parameters the model bench measures on the transistors at the same corner. The loop bench runs the drawn bias cell with the OTAs as schematics. Two benches read ota1's schematic rather than int1's extraction: the loop bench and the model's OTA deck (benches/model/ota.sp, through benches/model/network.spice), which measures OTA1's gain, unity-gain frequency, input capacitance and noise for the model. Both carry the wiring of int1's extraction on OTA1 as net totals (benches/ota1_wires.spice), because ota1's schematic is part of int1's LVS netlist and cannot carry it. The datasheet (doc/datasheet.md) gives every corner's figures from the same run. Every row that is not met stands in signoff/pending with its reason.

| Row | Measures | Limit | Worst figure | Status |
|---|---|---|---|---|
| density_typ | whole modulator at tt, fast mode, 0.25 FS DC: 256-bit density error | ≤ 0.02 FS | 0 FS | met, drawn |
| density | the same at every corner, both modes | ≤ 0.02 FS | 0 FS | met, drawn |
| density_mismatch | the same with six seeded mismatch samples at tt | ≤ 0.02 FS | 0.0078 FS (samples 2 and 3, one bit) | met, drawn |
| settle_int1 | int1 settling 28 ns after a full-scale step | ≤ 0.1 % | 0.012 % at ss_cold | met, drawn |
| pm_ota1 | OTA1 phase margin, both networks and modes | ≥ 60° | 71.3° at ff_hot, fast | met, schematic OTAs, drawn bias |
| pm_ota2 | OTA2 phase margin, both networks and modes | ≥ 60° | 78.8° at ff_hot, fast | met, schematic OTAs, drawn bias |
| comp_gap | gap minus decision time at 1 mV, from the fall of P1E | ≥ 0 ns | 0.79 ns at ss_cold | met, schematic |
| wake_bias | bias 1.5 µs after PD release | ≤ 2 % | 0.069 % at tt | met, drawn |
| wake_cm1 | first integrator CM 1.5 µs after PD release | ≤ 10 mV | 1.65 mV at ss_cold | met, drawn |
| wake_cm2 | second integrator CM 1.5 µs after PD release | ≤ 10 mV | 2.13 mV at ss_cold | met, drawn |
| startup_ramp | bias 1.5 µs after a 10 µs supply ramp | ≤ 2 % | 0.41 % at ss_cold | met, drawn |
| power_fast | power in fast mode at tt | ≤ 2.4 mW | 1.203 mW | met, drawn |
| sndr | worst of seven tones at -6 dBFS, 125 kHz band, fast mode | ≥ 68 dB | 68.16 dB at ff_hot (68.61 at tt, 68.59 at ss_cold) | met, model |
| model_density | model against transistors, 256-bit density at 0.25 FS DC | ≤ 0.02 FS | 0 FS | met, model and drawn |
| sndr_stretch | the same as sndr | ≥ 72 dB | 68.16 dB at ff_hot | missed, stretch |
| hd3_stretch | worst HD3 of the same tones | ≤ -80 dBc | -77.0 dBc at ss_cold | missed, stretch |
| logic_bench | decimator words, flags and strobes against a direct sinc3 of the model's bits | 0 | 0 | met, RTL |
| logic_reset | outputs unknown after PD in Icarus | 0 | 0 | met, RTL |
| flow_route | routing violations, ORFS on ihp-sg13g2 | 0 | 0 | met, routed |
| flow_derate | derate applied at both timing corners | ≥ 5 % | 5 % | met, routed |
| flow_setup_slow, flow_hold_slow | slacks at the slow corner, 16 MHz | ≥ 0 ns | 15.33, 0.569 ns | met, routed |
| flow_setup_fast, flow_hold_fast | slacks at the fast corner | ≥ 0 ns | 19.37, 0.093 ns | met, routed |
| loop_eq1 | first loop equation, worst cycle | ≤ 0.1 FS | 0.0029 FS at ff_hot, slow | met, drawn |
| loop_eq2 | second loop equation, worst cycle | ≤ 0.1 FS | 0.037 FS at ss_cold, fast | met, drawn |
| pattern_typ | blocks of eight bits without five ones, tt | 0 | 0 | met, drawn |
| ramp_mode | bias after the ramp against the fast-mode bias | ≤ 2 % | 0.23 % at ss_cold | met, drawn |
| mode_toggle | bias moved by a MODE toggle while running | ≤ 2 % | 0.11 % at tt | met, drawn |
| release_mode | bias at the end of each release against the reference of the mode on the pin | ≤ 2 % | 0.58 % at ss_cold | met, drawn |
| bgood_bias | bias when BGOOD rises, against the reference of the mode on the pin | ≤ 2 % | 1.89 % at tt, supply ramp | met, drawn |
| comp_window | DP rise to P2E fall, 49 % duty clock | ≥ 28 ns | 28.69 ns at ss_cold | met, schematic |
| comp_budget | decision at 1 mV from the fall of P1E, over the gap | ≤ 0.6 | 0.58 at ss_cold | met, schematic |
| comp_sign | comparator decisions of the wrong sign at ±1 mV | 0 | 0 | met, schematic |

The rows from loop_eq1 down are the project's own. The four planted faults are caught: the comparator's tail switch at minimum width (comp_gap), the gates of the comparator's input pair swapped (comp_sign, on the comparator bench), a decimator integrator one bit short (logic_bench) and a C_I1 unit on the wrong summing node in int1's layout (LVS). Each is caught on a short bench, so the faults stage reruns no whole-modulator run.

Slow-mode power is 0.267 mW and power-down current 0.098 µA at tt, against aims of 0.3 mW and 2 µA. About 90 µW of either mode's power is the VOCM divider's 100 µA, which holds the output common modes at VOCM through reset (doc/failures.md).

The untrimmed offset, referred to the input, was +0.74, -0.86, +1.32, +0.39, +1.03 and +0.88 mV in the six seeded mismatch samples of the sign-off run of 8e4fe20 at tt in fast mode (largest 1.32 mV, mean +0.58 mV, standard deviation 0.77 mV), and +0.033 mV without mismatch.

The whole modulator at the transistor level gives an SNDR of 67.26 dB with a -6 dBFS coherent tone in bin 9 of 4,096 cycles after 64 cycles of settling, at tt in fast mode (`make sine`, 2026-12-23, 2 h 20 min with the cores shared, with an earlier, sparser set of clock-edge time points). The model gives 68.36 dB on the same tone with its noise off. The datasheet explains the difference. That run used the clock-edge breakpoints that the benches no longer carry, and `make sine` was not run to its end on this tree. On this tree the same bench at ff_hot with a -3 dBFS tone (amp = 0.7079), where a run had stopped after 1,539 cycles before, ran to its end and gave 68.46 dB (`signoff sim extra/sine.toml sine --corner ff_hot --at mode=1 --at amp=0.7079`, 2026-12-25, int1 and bias drawn). A single 4,096-cycle record also cannot resolve a difference of a decibel, because the starting phase of the tone alone moves its SNDR by more than that.

The drawn area of int1 is 70,269 µm² and that of bias 14,857 µm² (`make layout` at 57d082c, 2026-12-26). The rest of the modulator (int2, clkgen, comp, dacgate) is not drawn, so its area is not known yet.

A whole `.ci/run` of commit 8e4fe20 in a fresh clone (eight cores, empty HOME, the system's python3 first on PATH, 2026-12-25) took 42 minutes (2,521 s). The rows of signoff/enscif.toml took 2,405 s and its planted faults 76 s, with signoff/int1.toml beside them (642 s), and one or two long sine runs shared the cores throughout. The slowest runs were the wake bench (22.6 to 23.5 minutes at the three corners), the mismatch samples and slow-mode mod runs (8.1 to 16.5 minutes), the fast-mode mod runs (11.5 to 11.8 minutes) and the model bench (9.1 to 9.4 minutes, its transistor run included). The clock-edge breakpoints of the earlier runs have given way to step windows held by the truncation-error control, slow mode runs at reltol = 1e-3 again, and every planted fault is caught on a short bench (doc/failures.md, Design review DR-28). The earlier run of d107ed0 (2026-12-24) had taken 57 minutes for the rows and about 25 more for the faults. The 30 minutes that CI aims at, and the plan's 6 minutes for one whole-modulator run on one thread, are not reached yet (signoff/pending, run_time). signoff started the runs in the order of the specification's rows, so the wake runs started 17 minutes in, after the mod runs, and set the run's length.

## Running it

You need the IHP SG13G2 kit under $PDK_ROOT, the tools listed below, and `signoff`, the sign-off command installed on this machine. `signoff` judges every figure against the specification's limits, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

To run the whole modulator at the typical corner and print its bit density:

    make typ MODE=fast IN=dc:0.25

To build the netlists from the schematics, run the project's own tests and sign off every configuration in signoff/:

    make test

`make corners MODE=slow` runs the whole modulator at every corner and the seeded mismatch samples at typical. Misses against the specification's 0.02 FS show in its printed figures.

`.ci/run` installs what the project uses and calls `make test`. It installs the Debian packages make, verilator, iverilog and python3-venv where they are missing (python3-venv only where python3 cannot bootstrap pip into a virtual environment, as with Debian's own python3), then numpy and pytest from PyPI into a virtual environment in build/venv. It puts build/venv/bin first on PATH, so that the Python scripts that signoff starts as `python3` (the model bench, the mod and sine post-processing, the logic bench) find those packages. It works with the system's python3 first on PATH as well as with a user-installed one. To run the make targets by hand outside CI, put a python3 with numpy on PATH, for example with `export PATH=$PWD/build/venv/bin:$PATH` after a CI run.

To measure the model's parameters on the transistors at tt and print the model's SNDR and HD3 (about 3 minutes):

    make spectrum MODE=fast

The model bench of the sign-off does the same at every corner and also runs the whole modulator at 0.25 FS DC, to compare its bit density with the model's (`signoff sim signoff/enscif.toml model --corner tt --at mode=1`, about 12 minutes). Its run folder holds the parameter file params.txt.

`make logic` runs the decimator's testbench in Verilator on the model's bits and its reset test in Icarus, and `make flow` runs the decimator through the kit's OpenROAD flow at the slow and fast corners with a 5 % derate and prints the routing violations and slacks. `make sine` runs the whole modulator with a -6 dBFS tone over 4,096 cycles (about two hours), and `make plots` redraws the datasheet's plots from build/signoff.

Besides ngspice, xschem, Magic, netgen and KLayout, the project uses Verilator, Icarus Verilog, Yosys, OpenROAD with its flow in $FLOW_HOME, Python 3 with numpy and pytest, and matplotlib for `make plots`.

## Layout

int1 is drawn by one Magic script, layout/int1.tcl, which writes build/layout/int1.gds. The devices of ota1 and the switches of int1net stand in rows, one row for each kind and well, with their gates on Metal2 straps above the row and their sources, drains and taps on straps below it. Every strap runs left to a Metal3 spine of its net, and the ports are labelled on the spines. The input pair is an ABBA row in pairs of fingers with two dummies at each end. The sinks, both cascode pairs, the PMOS current sources and the booster pairs are interleaved. Each row has tap columns of its well or of the substrate between its islands, close enough that each part of every diffusion lies within 20 µm of a tap (the kit's latch-up rules LU.a and LU.b); the sinks stand in five islands of 18 fingers for that. A measurement of build/layout/int1.gds in KLayout, the diffusion less the taps grown by 20 µm, left no part over (by hand, 2026-12-26, at 57d082c). The kit's KLayout deck flags only a diffusion shape that no tap grown by 20 µm reaches at all, so the sign-off's DRC does not judge that distance; the script stops with an error on an island too wide for the taps on its two sides to reach its middle. The six 1 pF MIM units of C_S1 and C_I1 form a 2 by 3 array in a ring of dummy units on VSS. The C_I1 units are cross-coupled about its centre and the two C_S1 units take its middle column. The plates are wired on Metal4 lines in the channels between the units, and each line, strap and spine of the summing nodes, of OTA1's CMFB nets and of IB1 has a VSS line on both sides. The int1net switches stand in the rows just above the array.

![int1 layout](doc/int1_layout.png)

The picture is made by `klayout -zz -r layout/picture.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png`.

The bias cell is drawn in the same way by layout/bias.tcl, which writes build/layout/bias.gds. Its three MIM capacitors stand in a row at the bottom (C1 on VOCM, then C3 and C2 of the bias-good ramp), and the rppd resistors stand above C2. R1 is drawn as four straight 40 µm segments in series, and R2 and R3 stand side by side with their VOCM heads joined. The core mirror is a row of 2 µm fingers in which the two fingers of XM1 lie symmetric about the centre of the eight of XM2. The 8:1 MODE legs of IB1 and IB2 are pairs of fingers in common-centroid order with the always-on legs XM13 and XM17 at the centre, and XM3 and XM4 are interleaved in pairs. Each of these rows has a dummy at each end. Magic writes rppd without its EXTBlock layer, so the make rule adds it with layout/extblock.py. Note that the three joints of R1 add three pairs of contact heads, which lower IB1 by 0.7 % at tt against the schematic.

![bias layout](doc/bias_layout.png)

The picture is made by `make doc/bias_layout.png`.

To draw both cells, check them and print int1's settling on the extraction at tt:

    make layout

This runs `signoff run signoff/int1.toml`, which checks DRC in the kit's KLayout deck, LVS in netgen, the extraction with capacitance only and the settle bench on the extractions of int1 and bias at every corner, and then reruns the settle bench at tt. `make layout` at 57d082c (2026-12-26, SIGNOFF PASS) gave the figures below.

| Check | int1 | bias |
|---|---|---|
| DRC, kit deck | no violation | no violation |
| LVS | 80 devices and 25 ports match | 59 devices and 9 ports match |
| Area (CELL.area_um2) | 70,269 µm² (239 µm by 294 µm) | 14,857 µm² (104 µm by 143 µm) |
| Wiring capacitance (CELL.wiring_fF) | 3,357 fF | 558 fF |

settle_int1 gives 0.0046 %, 0.012 % and 0.0020 % at tt, ss_cold and ff_hot on the extractions of both cells (limit 0.1 %). The planted fault, a C_I1 unit on the wrong summing node, is caught by LVS.

`make build/extracted/int1.reduced.spice` (and the same for bias) writes Magic's extraction with each device's fingers merged into one instance by tools/reduce_ext.py. A whole-modulator run on it takes 1.1 times its schematic time, against 2.7 times on the extraction as Magic writes it, because every finger is a PSP instance of its own there. signoff/enscif.toml lists both drawn cells, so every bench of the modulator runs on these merged extractions of int1 and bias, with the other cells as schematics.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | one supply |
| VINP, VINN | input | VCM ± 0.25 V at full scale | signal, through the host's source impedance |
| VREFP, VREFN | input | VCM + 0.25 V, VCM - 0.25 V | DAC reference, FS = 0.5 V differential |
| VCM | input | 0.30 V | input, reference and virtual-ground common mode |
| CLK | input | CMOS, 50 ± 1% duty | sample clock at fs |
| MODE | input | CMOS | 1 for 16 MHz and full bias, 0 for 2 MHz and one eighth of it |
| PD | input | CMOS | 1 powers the modulator down |
| BIT | output | CMOS | the comparator's bit, stable around the rise of CLK |

MODE is latched while PD is high or the bias is not yet good, and held through a run. After a supply ramp with PD low the latch is transparent until bias-good, so the modulator starts in the mode on the pin.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota1, ota2, comp, clkgen, bias, dacgate |
| spice/ | int1, int2 and the top level enscif |
| layout/ | the Magic scripts that draw int1 and bias, the EXTBlock step for the rppd resistors, and the command for the pictures |
| model/ | the real-number SystemVerilog model of the loop, run in Verilator |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's OpenROAD flow script, its settings and constraints |
| benches/ | ngspice testbenches, one per bench of signoff/enscif.toml, the model bench's block decks (benches/model/), the decimator's testbench and reset test, and the bias cell's own bench (bias.sp) |
| tools/ | the benches' measurements, the model bench and runner, the spectrum code, the logic bench and the datasheet plots |
| tests/ | tests of that code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| extra/, crossings/ | configurations kept out of CI: the long sine run, the model at one corner, and the crossing corners |
| doc/ | the datasheet, pin lists, the design review, the design failures and the datasheet's plots |
