# Enscif datasheet

Enscif is a second-order, one-bit, fully differential switched-capacitor delta-sigma modulator for IHP SG13G2 at 1.2 V, with a sinc3 decimator by 64 in logic. It converts a differential input, each side swinging up to ±0.25 V about 0.30 V, into a bit stream at 16 MHz (fast mode) or 2 MHz (slow mode), both at an oversampling ratio of 64, so the signal band is 125 kHz in fast mode and 15.6 kHz in slow mode. The decimator turns the bits into 19-bit words at fs/64. A power-down pin stops the modulator between bursts. In fast mode it gives valid bits about 1.5 µs after you release it. In slow mode the bits are not yet valid 1.5 µs after the release, because the bias settles more slowly there and bias-good rises later: 1.6 to 3.7 µs after the release in the bias cell's own bench at the four corner crossings of the design review (`signoff sim crossings/crossings.toml bias`, 2026-12-24), and the loop starts at the first P1 after bias-good.

The loop is a CIFB structure with capacitive input feedforward. The first integrator is delaying and the second non-delaying, so the signal transfer is exactly 1 and the noise transfer is (1 - z^-1)^2, and the first integrator carries shaped quantization noise only (Gharbiya and Johns, On the Implementation of Input-Feedforward Delta-Sigma Modulators, section IV).

Every figure below names the run that made it and says whether it comes from the behavioural model, the schematic (transistors with junction areas and estimated wire loads) or the extracted layout. ngspice devices are silent in transient, so every noise figure is an estimate from .noise and capacitor values.

## Block diagram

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
                            |
                  +---------v---------+
                  | sinc3 decimator   |---> WORD[18:0], VALID, SETTLING
                  | by 64 (logic)     |
                  +-------------------+
```

In P1 the first integrator samples the input on C_S1 while the second integrates the first integrator's output through C_12 and the input through C_FF. The comparator decides at the fall of P1E. In P2 the first integrator integrates the input charge with the DAC charge of the new bit, and the second holds its output for the next decision. The blocks and their pins are listed in doc/blocks.md.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | one supply for the whole modulator |
| VINP, VINN | input | VCM ± 0.25 V at full scale | differential input, through the host's source impedance |
| VREFP, VREFN | input | VCM + 0.25 V, VCM - 0.25 V | DAC reference, full scale (FS) is 0.5 V differential |
| VCM | input | 0.30 V | input, reference and virtual-ground common mode |
| CLK | input | CMOS, 50 ± 1 % duty | sample clock at fs |
| MODE | input | CMOS | 1 for 16 MHz and full bias, 0 for 2 MHz and one eighth of the bias |
| PD | input | CMOS | 1 powers the modulator down |
| BIT | output | CMOS | the comparator's bit, stable around the rise of CLK |

The decimator's pins:

| Pin | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | CLK. BIT is sampled at its rise |
| pd | input | 1 | PD. High clears the filter at once; the release is synchronised, and the first bit taken is the one at the third CLK rise after PD falls |
| bit_in | input | 1 | BIT |
| word | output | 19 | sinc3 of the last 190 bits, offset binary: 0 for all zeros, 2^18 for all ones. Held between strobes, 0 in reset |
| valid | output | 1 | one-cycle strobe every 64 CLK cycles |
| settling | output | 1 | high in reset and with the first three words after a release, which the filter has not yet flushed |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply VDD | 1.14 to 1.26 V |
| Temperature | -40 to 85 °C |
| Sample clock | 16 MHz (MODE = 1) or 2 MHz (MODE = 0), duty 49 to 51 % |
| Input common mode and VCM | 0.30 V |
| Input range | ±0.25 V per side about VCM, ±0.5 V differential at 0 dBFS |
| Process corners signed off | tt (1.2 V, 27 °C), ss_cold (ss, 1.14 V, -40 °C, res, cap and hbt wcs), ff_hot (ff, 1.26 V, 85 °C, bcs) |

MODE is taken only while PD is high or the bias is not yet good, and it is held through a run. To change mode, assert PD, set MODE and release PD.

## Operation

### Start-up and power-down

While PD is high the bias, the VOCM divider and the clocks are off, both integrating capacitors are shorted and the comparator is held in reset. After you release PD the bias settles and, once it has, the bias cell raises bias-good (BGOOD). Until then the OTA outputs are held at VOCM. The first P1 after bias-good is full width. Bias-good also waits for the supply: a detector in the bias cell holds it low until VDD exceeds one PMOS and one NMOS gate voltage of the bias core (0.84 V at tt, 0.92 V at ss_cold, 0.79 V at ff_hot in a DC sweep), so after a supply ramp with PD low the modulator starts once the supply can carry the bias.

Note that the bias current follows VDD by about 5 % per 100 mV (DC sweep of the bias cell at all three corners). Bias-good says that the bias has settled for the supply present, so during a slow supply ramp the bias keeps moving with VDD after bias-good.

### Output words

Each word is the sinc3 of the 190 bits before its strobe, with a gain of 64^3, so the input x in FS maps to word = 2^17 · (1 + x). A BIT stuck high gives 2^18 and a BIT stuck low gives 0, never a wrapped code. The first three words after a release carry the settling flag.

## Electrical characteristics

The figures come from the sign-off run of commit d107ed0 in a fresh clone (`.ci/run`, which runs `signoff run` on signoff/enscif.toml and signoff/int1.toml, 2026-12-24), unless a line names another run. "Schematic" means transistors with junction areas and estimated wire loads. "Drawn" means that int1 and the bias cell are their capacitance-only extractions, with each device's fingers merged, and the other cells schematics: the whole-modulator, wake, power and settle benches run so. The loop bench runs the drawn bias cell with ota1 and int1's switches as schematics. "Model" means the behavioural model with its parameters measured on the transistors at the same corner.

### Whole modulator, 0.25 FS DC input

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Bit density error over 256 bits after 32 cycles, fast / slow mode | ≤ 0.02 FS | 0 / 0 | 0 / 0 | 0 / 0 | drawn |
| Worst cycle against the first loop equation, fast / slow mode | ≤ 0.1 FS | 0.0023 / 0.0025 | 0.0010 / 0.0025 | 0.0023 / 0.0029 | drawn |
| Worst cycle against the second loop equation, fast / slow mode | ≤ 0.1 FS | 0.022 / 0.020 | 0.041 / 0.011 | 0.020 / 0.025 | drawn |
| Input offset without mismatch, fast mode | | +0.015 mV | +0.010 mV | +0.003 mV | drawn |

### Dynamic performance at -6 dBFS, fast mode

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR, worst of seven tones from 10 to 41 kHz, 125 kHz band | ≥ 68 dB | 68.61 dB | 68.59 dB | 68.16 dB | model |
| HD3, worst of the same tones | ≤ -80 dBc (stretch) | -78.6 dBc | -77.0 dBc | -77.9 dBc | model |
| Model against transistors, 256-bit density at 0.25 FS DC | ≤ 0.02 FS | 0 | 0 | 0 | model and drawn |

Each tone runs 2^18 output bits after 1,024 settling cycles, with a Hann window. The tone holds its own bin and the two beside it, and the band starts at bin 2. In slow mode (2 MHz, band and tones scaled by eight) the model gives 68.65, 68.71 and 68.19 dB of SNDR and -78.8, -77.6 and -77.8 dBc of HD3 at tt, ss_cold and ff_hot (`make spectrum MODE=slow` at tt and `signoff sim extra/spectrum.toml spectrum --at mode=0` at the other two, on the tree of 0f336a1 with int1 and bias drawn, 2026-12-24), with the slow-mode parameters measured at each corner. The model's SNDR against level at 19.8 kHz peaks at 70.3 dB at -4 dBFS, and the loop overloads at 0 dBFS (tools/plots.py on the model bench's tt parameters of the same run).

### Blocks

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| OTA1 phase margin, worst network, fast / slow mode | ≥ 60° | 73.4 / 75.6 | 78.9 / 77.8 | 71.3 / 74.4 | schematic OTAs on the drawn bias cell |
| OTA2 phase margin, worst network, fast / slow mode | ≥ 60° | 80.4 / 80.3 | 80.8 / 80.5 | 78.8 / 79.8 | schematic OTAs on the drawn bias cell |
| OTA1 gain over ±0.25 V per side, fast mode | plan ≥ 55 dB | 63.2 dB | 65.5 dB | 59.1 dB | schematic OTAs on the drawn bias cell |
| OTA2 gain over ±0.25 V per side, fast mode | plan ≥ 40 dB | 46.2 dB | 49.2 dB | 42.6 dB | schematic OTAs on the drawn bias cell |
| int1 error 28 ns after a full-scale step, fast mode | ≤ 0.1 % | 0.0047 % | 0.012 % | 0.0020 % | drawn |
| Comparator gap minus decision time at 1 mV, from the fall of P1E | ≥ 0 ns | 0.87 ns | 0.79 ns | 0.87 ns | schematic |
| Comparator decision at 1 mV from the fall of P1E, as a share of the gap | ≤ 0.6 | 0.46 | 0.58 | 0.40 | schematic |
| Comparator decisions of the wrong sign at ±1 mV | 0 | 0 | 0 | 0 | schematic |
| int1 settling window, DP rise to P2E fall, 49 % duty | ≥ 28 ns | 28.97 ns | 28.69 ns | 29.14 ns | schematic |

The phase margins, the SNDR and HD3 rows and the comparator rows above come from the fresh-clone sign-off run of 8e4fe20 (2026-12-25), in which the loop bench and the model's OTA deck carry the wiring of int1's extraction on OTA1 and the comparator is timed from the fall of P1E. OTA1's phase margin fell from 77° to 66° at ff_hot in fast mode when OTA1 was resized for 1/f noise (doc/failures.md), and the drawn wiring on its nodes brought it back to 71°. The loop bench runs P1 at reltol = 1e-5, because with the drawn bias cell its operating points at ss_cold in slow mode failed at 1e-4.

### Wake-up, fast mode

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Bias 1.5 µs after PD release | ≤ 2 % | 0.070 % | 0.0067 % | 0.045 % | drawn |
| First integrator's output common mode 1.5 µs after PD release | ≤ 10 mV | 0.69 mV | 1.6 mV | 0.43 mV | drawn |
| Second integrator's output common mode 1.5 µs after PD release | ≤ 10 mV | 0.70 mV | 2.2 mV | 0.57 mV | drawn |
| Time for both common modes to stay within 10 mV | | 1.05 µs | 1.17 µs | 0.98 µs | drawn |
| Bias 1.5 µs after a 10 µs supply ramp with PD low | ≤ 2 % | 0.18 % | 0.41 % | 0.12 % | drawn |
| Bias when bias-good rises, every release and the supply ramp | ≤ 2 % | 1.87 % | 1.14 % | 1.21 % | drawn |
| Bias moved by a MODE change while running | ≤ 2 % | 0.11 % | 0.041 % | 0.098 % | drawn |

Bias-good rises 0.40, 0.61 and 0.28 µs after the first release at tt, ss_cold and ff_hot, and 7.6, 9.0 and 6.6 µs into the supply ramp. The bias-good figure at tt, 1.87 %, is the supply-ramp case, where IB still follows VDD when bias-good rises and the drawn cell's IB trails the bench's schematic reference cell.

### Power at tt

| Parameter | Limit or aim | Value | Source |
|---|---|---|---|
| Fast mode, from VDD and the reference ports, decimator excluded | ≤ 2.4 mW | 1.203 mW | drawn |
| Slow mode | aim 0.3 mW | 0.267 mW | drawn |
| Power-down current | aim 2 µA | 0.098 µA | drawn |

About 90 µW of either mode's power is the VOCM divider's 100 µA, which holds the output common modes at VOCM through reset.

### Offset

The untrimmed offset, referred differentially to the input, is the mean error of the first loop equation over the 256-cycle window, switch charge injection included. The six seeded mismatch samples of the sign-off run at tt in fast mode gave +0.71, -0.90, +1.31, +0.37, +1.00 and +0.87 mV (largest 1.31 mV, mean +0.56 mV, standard deviation 0.78 mV), and +0.015 mV without mismatch. The runs load the kit's mismatch libraries for every device, the extracted ones of int1 and the bias cell included, where each device's merged fingers are one instance. Earlier runs of six samples on other trees gave different figures (up to 4.26 mV on 2026-12-23, with sparser clock-edge time points). The offset shifts the transfer by a constant and costs no SNDR.

### Decimator

| Parameter | Limit | Value | Source |
|---|---|---|---|
| Wrong words, flags and strobes against a direct sinc3 convolution of the model's bits, eight cases | 0 | 0 | RTL, Verilator |
| Outputs unknown after reset | 0 | 0 | RTL, Icarus |
| Routing violations, ORFS on ihp-sg13g2 | 0 | 0 | routed |
| Setup / hold slack at the slow corner, 16 MHz, 5 % derate | ≥ 0 ns | 15.33 / 0.569 ns | routed |
| Setup / hold slack at the fast corner, 16 MHz, 5 % derate | ≥ 0 ns | 19.37 / 0.093 ns | routed |

After global routing the decimator has 1,691 cells with 25,498 µm² of cell area (the flow's metrics in the same sign-off run) in a 51,819 µm² core at 49 % utilisation. The slacks are read with one corner's Liberty loaded at a time, on the flow's own parasitics.

### Area

int1 measures 70,269 µm² (239 µm by 294 µm), with 3,357 fF of wiring capacitance in its extraction, and bias 14,857 µm² (104 µm by 143 µm), with 558 fF (signoff/int1.toml in `make layout` at 57d082c, 2026-12-26). int2, clkgen, comp and dacgate are not drawn, so the modulator's area is not known yet.

## Main curves

![Model output spectrum](model_spectrum.png)

![Model SNDR against input level](model_levels.png)

![Wake-up after PD release](wake.png)

![int1 settling, extracted](int1_settle.png)

![int1 layout](int1_layout.png)

The plots are made by `make plots` (tools/plots.py) from the runs of a sign-off folder. The plots of this tree come from the sign-off run of d107ed0: the wake-up from the drawn modulator at tt, the model plots from the model at tt, the settling plot from int1's extraction at tt, and the layout picture from layout/picture.py.

## Noise budget

The figures below are estimates at -6 dBFS in the 125 kHz band, relative to the tone. kT/C noise is 4kT/(C·OSR) for C_S1 read from the netlist at the corner. OTA1's in-band noise is its own devices' share of the closed-loop .noise of int1 in P2, from 1 kHz to 125 kHz, from the model bench.

| Source | tt | ss_cold | ff_hot |
|---|---|---|---|
| Quantization, ideal loop, worst of the seven tones (2^18 points) | -69.6 dBc | -69.6 dBc | -69.6 dBc |
| kT/C of C_S1, 4kT/(C·OSR) | -80.8 dBc | -82.3 dBc | -79.6 dBc |
| OTA1's own in-band noise (1/f and white, gate-current shot noise left out), 15.7 / 13.1 / 17.5 µV rms | -81.1 dBc | -82.6 dBc | -80.1 dBc |
| OTA1's white noise density | 10.4 nV/√Hz | 9.3 nV/√Hz | 11.0 nV/√Hz |
| Model's worst-tone SNDR, all sources with distortion and settling, run of d107ed0 (run of 8e4fe20 with OTA1's drawn wiring) | 68.37 dB (68.61) | 68.76 dB (68.59) | 68.18 dB (68.16) |

The model adds kT/C noise of every sampling capacitor, OTA1's and OTA2's white noise through their closed-loop bandwidth, and their 1/f noise, all from a seeded generator. OTA1's 1/f noise was not in the plan's budget; OTA1 was resized for it (doc/failures.md). The input pair's gate tunnelling current, which .noise turns into a 1/f² voltage on the summing node (23.0 µV in band at ff_hot, 10.1 µV at tt), is integrated charge in the switched-capacitor loop, well under 1 µV in band, and the model bench prints it apart (ota1_inband_gate_current_uv) and leaves it out.

## Model parameters

The model bench measures these on the transistors at each corner of the sign-off run, in fast mode, and writes them to params.txt in its run folder. OTA gain is the differential gain at zero output in the integrator's own network, and the cubic term c3 gives the input that holds output v as v/a0 + c3·v³ over ±0.5 V differential.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_S1 / C_I1 per side | 1.000 / 2.001 pF | 1.100 / 2.199 pF | 0.901 / 1.802 pF |
| C_12 / C_FF / C_I2 per side | 1.000 / 0.500 / 2.499 pF | 1.099 / 0.549 / 2.747 pF | 0.900 / 0.450 / 2.251 pF |
| Parasitic capacitance at OTA1's / OTA2's summing node | 388 / 228 fF | 338 / 202 fF | 423 / 265 fF |
| OTA1 gain, c3 | 65.7 dB, 1.8e-4 /V² | 67.6 dB, 1.3e-4 /V² | 64.1 dB, 4.0e-4 /V² |
| OTA1 unity-gain frequency, slew rate | 201 MHz, 141 V/µs | 182 MHz, 82 V/µs | 234 MHz, 212 V/µs |
| OTA1 white noise, 1/f noise at 1 kHz | 10.4, 219 nV/√Hz | 9.3, 183 nV/√Hz | 11.0, 246 nV/√Hz |
| OTA2 gain, c3 | 47.3 dB, 5.6e-4 /V² | 49.8 dB, 2.7e-4 /V² | 46.2 dB, 1.8e-3 /V² |
| OTA2 unity-gain frequency, slew rate | 109 MHz, 65 V/µs | 89 MHz, 42 V/µs | 139 MHz, 81 V/µs |
| OTA2 white noise, 1/f noise at 1 kHz | 11.8, 268 nV/√Hz | 11.0, 229 nV/√Hz | 12.1, 297 nV/√Hz |
| Comparator offset without mismatch | 0 | 0 | 0 |

The white noise is the lowest input-referred density of the OTA's closed-loop .noise between 0.1 and 100 MHz. The 1/f coefficient is set so that it and the white noise give the in-band power of the OTA's own devices from 1 kHz to the band edge, because the closed network's density also holds its switches' noise. OTA2's slew rate is a lower bound, since it settles linearly after its step.

## Model against transistors

The whole modulator at the transistor level gave 67.26 dB SNDR with a -6 dBFS coherent tone in bin 9 of 4,096 cycles at tt in fast mode (`make sine`, 2026-12-23, schematic, with an earlier and sparser set of clock-edge time points). The model on the tt parameter file of the sign-off run of daceb24 (before OTA1's resize and with int1 as a schematic) gave 68.36 dB on the same tone with its noise switched off; neither run was repeated on this tree, because ngspice's devices are silent in transient. The model is 1.1 dB better. It leaves out the first integrator's dip while it drives C_12 in P1, switch charge injection and the signal dependence of the switches' resistance, and the comparator's delay and hysteresis, which the transistor run holds. A 4,096-point record also leaves the quantization noise of one tone with a spread of about a decibel, and the ideal loop gives 70.55 dB on that tone. The main comparison of the model with the transistors is the 256-bit density at 0.25 FS DC from the same reset state, which agrees exactly at every corner.

On this tree, with int1 and the bias cell drawn and the step windows after each clock edge, the same bench at ff_hot with a -3 dBFS tone (amp = 0.7079, bin 9 of 4,096 cycles after 64 cycles of settling) ran to its end and gave 68.46 dB (`signoff sim extra/sine.toml sine --corner ff_hot --samples 0 --at mode=1 --at amp=0.7079 -j 1`, 2026-12-25). One record of 4,096 cycles cannot resolve a decibel, because the starting phase of the tone alone moves the SNDR of the ideal loop by a few decibels on such a record, so the figure shows that the long run completes rather than a margin.

## Unmet rows

| Row | Limit | Best figure | Worst figure | Reason |
|---|---|---|---|---|
| sndr_stretch | ≥ 72 dB (stretch) | 68.61 dB | 68.16 dB | lies above the ideal loop's SQNR |
| hd3_stretch | ≤ -80 dBc (stretch) | -78.6 dBc | -77.0 dBc | the loop's own third harmonic near 40 kHz; the ideal loop gives -77.9 dBc at 41 kHz |

Every row of the specification is met in the sign-off run of 8e4fe20 (2026-12-25) except these two stretch rows. The sndr row is met with 0.16 dB to spare at ff_hot, where the worst of seven tones moves by about 0.2 dB with sub-percent changes of the model's parameters on one noise seed.

signoff/pending lists these with the other open items.
