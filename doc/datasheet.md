# Enscif datasheet

Enscif is a second-order, one-bit, fully differential switched-capacitor delta-sigma modulator for IHP SG13G2 at 1.2 V, with a sinc3 decimator by 64 in logic. It converts a differential input, each side swinging up to ±0.25 V about 0.30 V, into a bit stream at 16 MHz (fast mode) or 2 MHz (slow mode), both at an oversampling ratio of 64, so the signal band is 125 kHz in fast mode and 15.6 kHz in slow mode. The decimator turns the bits into 19-bit words at fs/64. A power-down pin stops the modulator between bursts, and it gives valid bits about 1.5 µs after you release it.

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

The figures come from the sign-off run of commit daceb24 in a fresh clone (`.ci/run`, which runs `signoff run` on signoff/enscif.toml and signoff/int1.toml, 2026-12-24). "Schematic" means transistors with junction areas and estimated wire loads, "extracted" means int1's capacitance-only extraction, and "model" means the behavioural model with its parameters measured on the transistors at the same corner.

### Whole modulator, 0.25 FS DC input

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Bit density error over 256 bits after 32 cycles, fast / slow mode | ≤ 0.02 FS | 0 / 0 | 0 / 0 | 0 / 0 | schematic |
| Worst cycle against the first loop equation, fast mode | ≤ 0.1 FS | 0.0020 | 0.0035 | 0.0025 | schematic |
| Worst cycle against the second loop equation, fast mode | ≤ 0.1 FS | 0.022 | 0.041 | 0.025 | schematic |
| Input offset without mismatch, fast mode | | -0.040 mV | +0.077 mV | -0.033 mV | schematic |

### Dynamic performance at -6 dBFS, fast mode

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| SNDR, worst of seven tones from 10 to 41 kHz, 125 kHz band | ≥ 68 dB | **67.99 dB** | 68.33 dB | **67.07 dB** | model |
| HD3, worst of the same tones | ≤ -80 dBc (stretch) | -78.8 dBc | -78.0 dBc | -78.8 dBc | model |
| Model against transistors, 256-bit density at 0.25 FS DC | ≤ 0.02 FS | 0 | 0 | 0 | model and schematic |

Each tone runs 2^18 output bits after 1,024 settling cycles, with a Hann window. The tone holds its own bin and the two beside it, and the band starts at bin 2. In slow mode (2 MHz, band and tones scaled by eight) the model gives 68.13, 68.50 and 67.64 dB of SNDR and -78.0, -79.3 and -77.2 dBc of HD3 at tt, ss_cold and ff_hot (`make spectrum MODE=slow` at tt and `signoff sim extra/spectrum.toml spectrum --at mode=0` at the other two, 2026-12-24), with the slow-mode parameters measured at each corner. The model's SNDR against level at 19.8 kHz peaks at 68.7 dB at -4 dBFS, and the loop overloads at 0 dBFS.

### Blocks

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| OTA1 phase margin, worst network, fast / slow mode | ≥ 60° | 79.7 / 80.1 | 86.0 / 83.0 | 77.2 / 78.7 | schematic |
| OTA2 phase margin, worst network, fast / slow mode | ≥ 60° | 80.3 / 80.3 | 80.8 / 80.5 | 78.8 / 79.8 | schematic |
| OTA1 gain over ±0.25 V per side, fast mode | plan ≥ 55 dB | 60.1 dB | 62.8 dB | 56.2 dB | schematic |
| OTA2 gain over ±0.25 V per side, fast mode | plan ≥ 40 dB | 46.1 dB | 49.2 dB | 42.6 dB | schematic |
| int1 error 28 ns after a full-scale step, fast mode | ≤ 0.1 % | 0.0023 % | 0.017 % | 0.0024 % | extracted int1, bias cell as schematic |
| Comparator gap minus decision time at 1 mV | ≥ 0 ns | 0.95 ns | 0.90 ns | 0.93 ns | schematic |
| Comparator decision at 1 mV as a share of the gap | ≤ 0.6 | 0.41 | 0.51 | 0.36 | schematic |
| int1 settling window, DP rise to P2E fall, 49 % duty | ≥ 28 ns | 28.97 ns | 28.69 ns | 29.14 ns | schematic |

### Wake-up, fast mode

| Parameter | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| Bias 1.5 µs after PD release | ≤ 2 % | 0.086 % | 0.079 % | 0.075 % | schematic |
| First integrator's output common mode 1.5 µs after PD release | ≤ 10 mV | 2.3 mV | 3.2 mV | 2.6 mV | schematic |
| Second integrator's output common mode 1.5 µs after PD release | ≤ 10 mV | 0.65 mV | 1.6 mV | 0.25 mV | schematic |
| Time for both common modes to stay within 10 mV | | 1.10 µs | 1.23 µs | 1.05 µs | schematic |
| Bias 1.5 µs after a 10 µs supply ramp with PD low | ≤ 2 % | 0.17 % | 0.31 % | 0.17 % | schematic |
| Bias when bias-good rises, every release and the supply ramp | ≤ 2 % | 0.86 % | 0.60 % | 0.95 % | schematic |
| Bias moved by a MODE change while running | ≤ 2 % | 0.20 % | 0.20 % | 0.23 % | schematic |

### Power at tt

| Parameter | Limit or aim | Value | Source |
|---|---|---|---|
| Fast mode, from VDD and the reference ports, decimator excluded | ≤ 2.4 mW | 1.201 mW | schematic |
| Slow mode | aim 0.3 mW | 0.267 mW | schematic |
| Power-down current | aim 2 µA | 0.099 µA | schematic |

About 90 µW of either mode's power is the VOCM divider's 100 µA, which holds the output common modes at VOCM through reset.

### Offset

The untrimmed offset, referred differentially to the input, is the mean error of the first loop equation over the 256-cycle window, switch charge injection included. The six seeded mismatch samples of the sign-off run at tt in fast mode gave -0.22, -1.01, -0.63, +0.86, -0.20 and +0.14 mV (largest 1.01 mV, mean -0.18 mV, standard deviation 0.64 mV), and -0.040 mV without mismatch. An earlier `signoff sim` run of six samples (2026-12-23, with sparser clock-edge time points) gave different figures, up to 4.26 mV. The offset shifts the transfer by a constant and costs no SNDR.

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

int1 measures 61,123 µm² (228 µm by 268 µm), with 2,520 fF of wiring capacitance in its extraction, and bias 14,857 µm² (104 µm by 143 µm), with 558 fF. int2, clkgen, comp and dacgate are not drawn, so the modulator's area is not known yet.

## Main curves

![Model output spectrum](model_spectrum.png)

![Model SNDR against input level](model_levels.png)

![Wake-up after PD release](wake.png)

![int1 settling, extracted](int1_settle.png)

![int1 layout](int1_layout.png)

The plots are made by `make plots` (tools/plots.py) from the runs of a sign-off folder. The wake-up and the model plots come from the schematic and the model at tt, the settling plot from int1's extraction at tt, and the layout picture from layout/picture.py.

## Noise budget

The figures below are estimates at -6 dBFS in the 125 kHz band, relative to the tone. kT/C noise is 4kT/(C·OSR) for C_S1 read from the netlist at the corner. OTA1's in-band noise is its own devices' share of the closed-loop .noise of int1 in P2, from 1 kHz to 125 kHz, from the model bench.

| Source | tt | ss_cold | ff_hot |
|---|---|---|---|
| Quantization, ideal loop, worst of the seven tones (2^18 points) | -69.6 dBc | -69.6 dBc | -69.6 dBc |
| kT/C of C_S1, 4kT/(C·OSR) | -80.8 dBc | -82.3 dBc | -79.6 dBc |
| OTA1's own in-band noise (1/f and white), 24.6 / 19.0 / 33.2 µV rms | -77.1 dBc | -79.4 dBc | -74.5 dBc |
| OTA1's white noise density | 12.4 nV/√Hz | 11.0 nV/√Hz | 13.2 nV/√Hz |
| Model's worst-tone SNDR, all sources with distortion and settling | 67.99 dB | 68.33 dB | 67.07 dB |

The model adds kT/C noise of every sampling capacitor, OTA1's and OTA2's white noise through their closed-loop bandwidth, and their 1/f noise, all from a seeded generator. OTA1's 1/f noise was not in the plan's budget, and it is what makes the SNDR row miss at tt and ff_hot (doc/failures.md).

## Model parameters

The model bench measures these on the transistors at each corner of the sign-off run, in fast mode, and writes them to params.txt in its run folder. OTA gain is the differential gain at zero output in the integrator's own network, and the cubic term c3 gives the input that holds output v as v/a0 + c3·v³ over ±0.5 V differential.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| C_S1 / C_I1 per side | 1.000 / 2.001 pF | 1.100 / 2.199 pF | 0.901 / 1.802 pF |
| C_12 / C_FF / C_I2 per side | 1.000 / 0.500 / 2.499 pF | 1.099 / 0.549 / 2.747 pF | 0.900 / 0.450 / 2.251 pF |
| Parasitic capacitance at OTA1's / OTA2's summing node | 290 / 229 fF | 255 / 203 fF | 316 / 265 fF |
| OTA1 gain, c3 | 62.2 dB, 2.2e-4 /V² | 64.5 dB, 1.5e-4 /V² | 60.5 dB, 4.9e-4 /V² |
| OTA1 unity-gain frequency, slew rate | 195 MHz, 183 V/µs | 175 MHz, 108 V/µs | 232 MHz, 287 V/µs |
| OTA1 white noise, 1/f noise at 1 kHz | 12.4, 349 nV/√Hz | 11.0, 268 nV/√Hz | 13.2, 473 nV/√Hz |
| OTA2 gain, c3 | 47.3 dB, 5.7e-4 /V² | 49.8 dB, 2.7e-4 /V² | 46.2 dB, 1.8e-3 /V² |
| OTA2 unity-gain frequency, slew rate | 111 MHz, 72 V/µs | 91 MHz, 46 V/µs | 142 MHz, 92 V/µs |
| OTA2 white noise, 1/f noise at 1 kHz | 12.0, 279 nV/√Hz | 11.1, 232 nV/√Hz | 12.2, 340 nV/√Hz |
| Comparator offset without mismatch | 0 | 0 | 0 |

The white noise is the lowest input-referred density of the OTA's closed-loop .noise between 0.1 and 100 MHz. The 1/f coefficient is set so that it and the white noise give the in-band power of the OTA's own devices from 1 kHz to the band edge, because the closed network's density also holds its switches' noise. OTA2's slew rate is a lower bound, since it settles linearly after its step.

## Model against transistors

The whole modulator at the transistor level gave 67.26 dB SNDR with a -6 dBFS coherent tone in bin 9 of 4,096 cycles at tt in fast mode (`make sine`, 2026-12-23, schematic, with an earlier and sparser set of clock-edge time points). The model on the tt parameter file of the sign-off run gives 68.36 dB on the same tone with its noise switched off, because ngspice's devices are silent in transient. The model is 1.1 dB better. It leaves out the first integrator's dip while it drives C_12 in P1, switch charge injection and the signal dependence of the switches' resistance, and the comparator's delay and hysteresis, which the transistor run holds. A 4,096-point record also leaves the quantization noise of one tone with a spread of about a decibel, and the ideal loop gives 70.55 dB on that tone. The main comparison of the model with the transistors is the 256-bit density at 0.25 FS DC from the same reset state, which agrees exactly at every corner.

## Unmet rows

| Row | Limit | Best figure | Worst figure | Reason |
|---|---|---|---|---|
| sndr | ≥ 68 dB at every corner | 68.33 dB at ss_cold | 67.07 dB at ff_hot, 67.99 dB at tt | OTA1's 1/f noise (doc/failures.md). Without it the model gives 68.86, 68.92 and 68.14 dB |
| settle_int1 | ≤ 0.1 % extracted | 0.0023 % | 0.017 % at ss_cold | met on the extractions of int1 and bias in signoff/int1.toml, open in signoff/enscif.toml, which holds no layout |
| sndr_stretch | ≥ 72 dB (stretch) | 68.33 dB | 67.07 dB | lies above the ideal loop's SQNR |
| hd3_stretch | ≤ -80 dBc (stretch) | -78.8 dBc | -78.0 dBc | the loop's own third harmonic near 40 kHz; the ideal loop gives -77.9 dBc at 41 kHz |

signoff/pending lists these with the other open items.
