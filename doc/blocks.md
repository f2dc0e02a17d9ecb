# Enscif blocks and their pins

The modulator is built from six leaf cells drawn in xschem (xschem/CELL.sch) and three hand-written SPICE levels above them (spice/). `make netlist` turns each schematic into a subcircuit in build/netlist/CELL.spice, with its pins in the order given below. Every level runs from one supply, VDD (1.14 to 1.26 V) and VSS.

## Leaf cells

| Cell | Pins, in order |
|---|---|
| ota1, ota2 | VDD VSS INP INN OUTP OUTN IB VOCM P1 P1B P2 P2B RST RSTB |
| comp | VDD VSS INP INN STROBE RST Y YB |
| dacgate | VDD VSS P2 Y YB DP DPB DN DNB BIT |
| clkgen | VDD VSS CLK PD MODE BGOOD P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE RST RSTB MODEQ MODEQB |
| bias | VDD VSS PD MODEQ MODEQB IB1 IB2 VOCM BGOOD |

A name ending in B is the complement of the name without it.

## SPICE levels

| Cell | Pins, in order |
|---|---|
| int1 | VDD VSS VINP VINN VREFP VREFN VCM VOCM IB1 P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RST RSTB OUTP OUTN |
| int2 | VDD VSS VINP VINN VREFP VREFN VCM VOCM IB2 P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RST RSTB IN1P IN1N OUTP OUTN |
| enscif | VDD VSS VINP VINN VREFP VREFN VCM CLK MODE PD BIT |

## Signals between the blocks

| Signal | From | Meaning |
|---|---|---|
| P1, P2 | clkgen | non-overlapping phases. P1 is high while CLK is high, P2 while CLK is low |
| P1E, P2E | clkgen | early phases. They rise with P1 and P2 and fall 0.3 to 0.5 ns before them, so the top-plate switches open first |
| STROBE | clkgen | comparator clock. It rises at the fall of P1E, where the comparator decides, and falls at the next rise of P1E, which resets the comparator |
| RST | clkgen | high while PD is high or BGOOD is low. All phases and STROBE are then low, the integrating capacitors are cleared and the OTA outputs are held at VOCM |
| MODEQ | clkgen | MODE as latched. The latch is transparent while RST is high and holds through a run |
| BGOOD | bias | high once the bias has settled after PD release, low at once when PD rises |
| IB1, IB2 | bias | reference currents drawn out of each OTA: 10 uA with MODEQ high, 1.25 uA with MODEQ low, none in power-down. The pin sits at a diode-connected PMOS inside the OTA, 0.4 to 0.9 V |
| VOCM | bias | output common mode of both OTAs and input common mode of the comparator, 0.50 to 0.62 V, none in power-down |
| Y | comp | 1 when INP was above INN at the rise of STROBE. The SR latch holds it until the next decision, and RST holds it at 0 |
| DP, DN | dacgate | DP = P2 and Y, DN = P2 and not Y. DP connects VREFP to the positive-side bottom plates |
| BIT | dacgate | Y buffered to the pin |

## Loop connections

| Connection | Reason |
|---|---|
| C_S1 positive side: bottom plate to VINP in P1 and to VREFP (DP) or VREFN (DN) in P2; top plate to VCM in P1E and to OTA1 INN in P2E | the first integrator does not invert: OUTP1 - OUTN1 moves by +a1(x - y) |
| C_I1 positive side from OTA1 INN to OUTP | |
| C_FF positive side: bottom plate to VREFP (DP) or VREFN (DN) in P2 and to VINP in P1; top plate to VCM in P2E and to OTA2 INN in P1E | |
| C_12 positive side: bottom plate to VOCM in P2 and to OUTP1 in P1; top plate to VCM in P2E and to OTA2 INN in P1E | |
| C_I2 positive side from OTA2 INN to OUTP | the second integrator inverts: OUTP2 - OUTN2 = -k v2 |
| comp INP from OUTN2, comp INN from OUTP2 | y = 1 when v2 > 0 |

The negative side mirrors the positive one, with VINN, the other reference and the other OTA pins. In reset (RST high) the OTA inputs are connected to VCM and the outputs to VOCM, so each integrating capacitor holds VOCM - VCM on both sides and no differential charge.

Capacitors per side are cap_cmim: C_S1 1.0 pF, C_I1 2.0 pF, C_12 1.0 pF, C_FF 0.5 pF, C_I2 2.5 pF.
