* Enscif modulator top level

.subckt enscif VDD VSS VINP VINN VREFP VREFN VCM CLK MODE PD BIT

* clocks, mode latch and reset
xclk VDD VSS CLK PD MODE BGOOD P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE RST RSTB
+ MODEQ MODEQB clkgen

* bias, VOCM and bias-good
xbias VDD VSS PD MODEQ MODEQB IB1 IB2 VOCM BGOOD bias

* first integrator, delaying
xint1 VDD VSS VINP VINN VREFP VREFN VCM VOCM IB1 P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB OUT1P OUT1N int1

* second integrator, non-delaying with input feedforward
xint2 VDD VSS VINP VINN VREFP VREFN VCM VOCM IB2 P1 P1B P1E P1EB P2 P2B P2E P2EB
+ DP DPB DN DNB RST RSTB OUT1P OUT1N OUT2P OUT2N int2

* comparator: OTA2 inverts, so its negative output is +v2
xcomp VDD VSS OUT2N OUT2P STROBE RST Y YB comp

* DAC gating and output buffer
xdac VDD VSS P2 Y YB DP DPB DN DNB BIT dacgate

* wire estimates: phase lines run the length of both integrators (about 300 um,
* 0.1 fF/um on Metal2), the rest are local
cwp1 P1 VSS 30f
cwp1b P1B VSS 30f
cwp1e P1E VSS 30f
cwp1eb P1EB VSS 30f
cwp2 P2 VSS 30f
cwp2b P2B VSS 30f
cwp2e P2E VSS 30f
cwp2eb P2EB VSS 30f
cwdp DP VSS 20f
cwdpb DPB VSS 20f
cwdn DN VSS 20f
cwdnb DNB VSS 20f
cwrst RST VSS 20f
cwrstb RSTB VSS 20f
cwstr STROBE VSS 10f
cwy Y VSS 5f
cwyb YB VSS 5f
cwvocm VOCM VSS 30f
cwib1 IB1 VSS 10f
cwib2 IB2 VSS 10f
cwo1p OUT1P VSS 15f
cwo1n OUT1N VSS 15f
cwo2p OUT2P VSS 10f
cwo2n OUT2N VSS 10f
cwbg BGOOD VSS 5f
cwmq MODEQ VSS 10f
cwmqb MODEQB VSS 10f
.ends enscif
