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

The figures come from `signoff sim` runs of the benches of this tree on the repaired circuit (2026-12-23), not from one sign-off run: the mod rows from the six corner and mode runs with the clock-edge time points of benches/edges.spice (every 0.2 ns after each edge), and density_mismatch from the nominal and six mismatch samples at tt with an earlier, sparser set of those time points (20 ps to 3.5 ns); the wake rows from `signoff sim signoff/enscif.toml wake` at tt, ss_cold and ff_hot with the present clock-edge time points; the comparator rows from the comp bench at tt, ss_cold and ff_hot after the delay chains were redrawn; power from the power bench at tt. The phase-margin and settling rows come from the sign-off run of the tree before the reset and delay repairs, which did not touch the OTAs' signal paths or int1. Every figure comes from a transistor-level ngspice run of the schematics with junction areas. The whole-modulator runs do not simulate int1's extraction yet, and int1 carries no estimated wire loads of its own, since its layout gives the real ones (see the layout section). A row that is not measured had at least one run that gave no value. Its reason stands in signoff/pending.

| Row | Measures | Limit | Worst figure | Status | Note |
|---|---|---|---|---|---|
| density_typ | whole modulator at tt, fast mode, 0.25 FS DC: 256-bit density error | ≤ 0.02 FS | 0 FS | met, schematic |  |
| density | the same at every corner, both modes | ≤ 0.02 FS | 0 FS | met, schematic |  |
| density_mismatch | the same with six seeded mismatch samples at tt | ≤ 0.02 FS | 0.0078 FS, sample 2 | met, schematic |  |
| settle_int1 | int1 settling 28 ns after a full-scale step, extracted | ≤ 0.1 % | 0.017 % at ss_cold, int1 extracted | not measured | the bias cell in the bench is not drawn |
| pm_ota1 | OTA1 phase margin, both networks and modes | ≥ 60 deg | 77.0 deg at ff_hot, fast | met, schematic |  |
| pm_ota2 | OTA2 phase margin, both networks and modes | ≥ 60 deg | 78.8 deg at ff_hot, fast | met, schematic |  |
| comp_gap | gap minus decision time at 1 mV | ≥ 0 ns | 0.90 ns at ss_cold | met, schematic |  |
| wake_bias | bias 1.5 µs after PD release | ≤ 2 % | 0.086 % at tt | met, schematic | against a reference bias cell of the mode on the pin |
| wake_cm1 | first integrator CM 1.5 µs after PD release | ≤ 10 mV | 3.18 mV at ss_cold | met, schematic |  |
| wake_cm2 | second integrator CM 1.5 µs after PD release | ≤ 10 mV | 1.64 mV at ss_cold | met, schematic |  |
| startup_ramp | bias 1.5 µs after a 10 µs supply ramp | ≤ 2 % | 0.20 % at ss_cold | met, schematic |  |
| power_fast | power in fast mode at tt | ≤ 2.4 mW | 1.199 mW | met, schematic |  |
| sndr, model_density, sndr_stretch, hd3_stretch | behavioural model rows |  |  | not measured | model not built |
| logic_bench, logic_reset, flow_* | decimator rows |  |  | not measured | decimator not built |
| loop_eq1 | first loop equation, worst cycle | ≤ 0.1 FS | 0.0035 FS at ss_cold, fast | met, schematic |  |
| loop_eq2 | second loop equation, worst cycle | ≤ 0.1 FS | 0.041 FS at ss_cold, fast | met, schematic |  |
| pattern_typ | blocks of eight bits without five ones, tt | ≤ 0 | 0 | met, schematic |  |
| ramp_mode | bias after the ramp against the fast-mode bias | ≤ 2 % | 0.064 % at ff_hot | met, schematic |  |
| mode_toggle | bias moved by a MODE toggle while running | ≤ 2 % | 0.23 % at ff_hot | met, schematic |  |
| release_mode | bias at the end of each release against the reference of the mode on the pin, one release into each mode | ≤ 2 % | 0.52 % at ss_cold | met, schematic | row of the project's own |
| bgood_bias | bias when BGOOD rises, against the reference of the mode on the pin | ≤ 2 % | 3.84 % at ss_cold, supply ramp | missed | row of the project's own; BGOOD rises half-way up the supply ramp; the three PD releases give at most 1.43 % (ff_hot, release into slow mode) |
| comp_window | DP rise to P2E fall, 49 % duty clock | ≥ 28 ns | 28.69 ns at ss_cold | met, schematic |  |
| comp_budget | decision at 1 mV over the gap | ≤ 0.6 | 0.51 at ss_cold | met, schematic |  |

Slow-mode power is 0.265 mW and power-down current 0.098 µA at tt, against aims of 0.3 mW and 2 µA (`signoff sim signoff/enscif.toml power --corner tt`, 2026-12-23). The VOCM divider carries 100 µA, which holds the output common modes at VOCM through reset (doc/failures.md) and about 90 µW of either figure is the divider's.

The untrimmed offset, referred to the input, was -1.58, +1.32, +0.44, -4.26, -1.25 and +2.27 mV in the six seeded mismatch samples at tt in fast mode (largest 4.26 mV, mean -0.51 mV, standard deviation 2.36 mV), and +0.025 mV without mismatch, from `signoff sim signoff/enscif.toml mod --corner tt --at mode=1 --samples 6 -j 6` on the circuit of this tree with second-order gear (2026-12-23; the deck carried an earlier, sparser set of the clock-edge time points of benches/edges.spice, at 20, 50, 100 and 400 ps and 0.8, 1.5, 2.5 and 3.5 ns after each edge). The six corner and mode runs with the present time points give -0.045 to +0.077 mV without mismatch.

The whole modulator at the transistor level gives an SNDR of 67.26 dB with a -6 dBFS coherent tone in bin 9 of 4,096 cycles after 64 cycles of settling, at tt in fast mode (`make sine`, 2026-12-23, 2 h 20 min with the cores shared; the deck carried the earlier, sparser clock-edge time points, at 20, 50, 100 and 400 ps and 0.8, 1.5, 2.5 and 3.5 ns after each edge). The window is Hann and the band holds bins 2 to 32 (OSR 64).

The drawn area of int1 is 61,123 µm² (int1.area_um2 of `signoff run signoff/int1.toml`, 2026-12-23). The rest of the modulator (int2, clkgen, comp, dacgate, bias) is not drawn, so its area is not known yet.

## Running it

You need the IHP SG13G2 kit under $PDK_ROOT, the tools listed below, and `signoff`, the sign-off command installed on this machine. `signoff` judges every figure against the specification's limits, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

To run the whole modulator at the typical corner and print its bit density:

    make typ MODE=fast IN=dc:0.25

To build the netlists from the schematics, run the project's own tests and sign off every configuration in signoff/:

    make test

`make corners MODE=slow` runs the whole modulator at every corner and the seeded mismatch samples at typical. Misses against the specification's 0.02 FS show in its printed figures. `.ci/run` installs what the project uses and calls `make test`.

To measure the model's parameters on the transistors at tt and print the model's SNDR and HD3 (about 3 minutes):

    make spectrum MODE=fast

The model bench of the sign-off does the same at every corner and also runs the whole modulator at 0.25 FS DC, to compare its bit density with the model's (`signoff sim signoff/enscif.toml model --corner tt --at mode=1`, about 12 minutes). Its run folder holds the parameter file params.txt.

`make logic` runs the decimator's testbench in Verilator on the model's bits and its reset test in Icarus, and `make flow` runs the decimator through the kit's OpenROAD flow at the slow and fast corners with a 5 % derate and prints the routing violations and slacks. `make sine` runs the whole modulator with a -6 dBFS tone over 4,096 cycles (about two hours), and `make plots` redraws the datasheet's plots from build/signoff.

Besides ngspice, xschem, Magic, netgen and KLayout, the project uses Verilator, Icarus Verilog, Yosys, OpenROAD with its flow in $FLOW_HOME, Python 3 with numpy and pytest, and matplotlib for `make plots`.

## Layout of the first integrator

int1 is drawn by one Magic script, layout/int1.tcl, which writes build/layout/int1.gds. The devices of ota1 and the switches of int1net stand in rows, one row for each kind and well, with their gates on Metal2 straps above the row and their sources, drains and taps on straps below it. Every strap runs left to a Metal3 spine of its net, and the ports are labelled on the spines. The input pair is an ABBA row in pairs of fingers with two dummies at each end. The sinks, both cascode pairs, the PMOS current sources and the booster pairs are interleaved. The six 1 pF MIM units of C_S1 and C_I1 form a 2 by 3 array in a ring of dummy units on VSS. The C_I1 units are cross-coupled about its centre and the two C_S1 units take its middle column. The plates are wired on Metal4 lines in the channels between the units, and each summing-node line, strap and spine has a VSS line on both sides. The int1net switches stand in the rows just above the array.

![int1 layout](doc/int1_layout.png)

The picture is made by `klayout -zz -r layout/int1_png.py -rd gds=build/layout/int1.gds -rd png=doc/int1_layout.png`.

To draw int1, check it and print its settling on the extraction at tt:

    make layout

This runs `signoff run signoff/int1.toml`, which checks DRC in the kit's KLayout deck, LVS in netgen, the extraction with capacitance only and the settle bench on that extraction at every corner, and then reruns the settle bench at tt. The run of this tree on 2026-12-23 gave the figures below. The settle bench still takes the bias cell as a schematic, because bias is not drawn yet, so the settle_int1 row stands in signoff/pending.

| Check | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 80 devices and 25 ports match |
| Area (int1.area_um2) | 61,123 µm² (228 µm by 268 µm) |
| Wiring capacitance (int1.wiring_fF) | 2,520 fF |
| settle_int1 at tt, ss_cold, ff_hot | 0.0029 %, 0.017 %, 0.0035 % (limit 0.1 %) |
| Planted fault (a C_I1 unit on the wrong summing node) | caught by LVS |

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
| layout/ | the Magic script that draws int1, and the command for its picture |
| model/ | the real-number SystemVerilog model of the loop, run in Verilator |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's OpenROAD flow script, its settings and constraints |
| benches/ | ngspice testbenches, one per bench of signoff/enscif.toml, the model bench's block decks (benches/model/), the decimator's testbench and reset test, and the bias cell's own bench (bias.sp) |
| tools/ | the benches' measurements, the model bench and runner, the spectrum code, the logic bench and the datasheet plots |
| tests/ | tests of that code, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| extra/, crossings/ | configurations kept out of CI: the long sine run, the model at one corner, and the crossing corners |
| doc/ | the datasheet, pin lists, the design review, the design failures and the datasheet's plots |
