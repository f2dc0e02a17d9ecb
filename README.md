# Enscif

Enscif is a second-order, one-bit, fully differential switched-capacitor delta-sigma modulator for IHP SG13G2 at 1.2 V. It is meant as the front of a receiver baseband ADC: OSR 64 at 16 MHz (fast mode) or 2 MHz (slow mode), 125 kHz of signal band in fast mode, and a power-down pin that the host releases between bursts. The loop is a CIFB structure with capacitive input feedforward, so the signal transfer is exactly 1, the noise transfer is (1 - z^-1)^2, and the first integrator carries shaped quantization noise only (Gharbiya and Johns, On the Implementation of Input-Feedforward Delta-Sigma Modulators, section IV). A sinc3 decimator by 64 is to follow it in logic.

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

RESULTS

## Running it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice, xschem, Python 3 with pytest, and `signoff`, the sign-off command installed on this machine. `signoff` judges every figure against the specification's limits, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

To run the whole modulator at the typical corner and print its bit density:

    make typ MODE=fast IN=dc:0.25

To build the netlists from the schematics, run the project's own tests and sign off every configuration in signoff/:

    make test

`make corners MODE=slow` runs the whole modulator at every corner and the seeded mismatch samples at typical. Misses against the specification's 0.02 FS show in its printed figures. `.ci/run` installs what the project uses and calls `make test`.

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
| benches/ | ngspice testbenches, one per bench of signoff/enscif.toml |
| tools/ | the whole-modulator bench's measurement |
| tests/ | tests of that measurement, with their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | pin lists, the design review and the design failures |
