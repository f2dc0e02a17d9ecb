* Both integrators in their networks, loop open at the OTA inputs

* Each deck that includes this joins X1P, X1N to SUM1P, SUM1N and X2P, X2N
* to SUM2P, SUM2N in its own way. The circuit is the loop bench's.

* Supplies, one for each OTA
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* Bias cell powered up, mode from the run
vpd pds 0 0
rpd pds pd 1k
vmq mqs 0 {mode*vdd}
rmq mqs mq 1k
vmqb mqbs 0 {(1-mode)*vdd}
rmqb mqbs mqb 1k
xbias vdd 0 pd mq mqb ib1 ib2 vocm bgood bias
cbg bgood 0 10f

* Host side: VCM, references and a mid-scale input
vcms vcms 0 0.30
rvcm vcms vcm 20
cvcm vcm 0 100p
vrefps vrefps 0 0.55
rrefp vrefps vrefp 20
crefp vrefp 0 100p
vrefns vrefns 0 0.05
rrefn vrefns vrefn 20
crefn vrefn 0 100p
vins vins 0 0.30
rinp vins vinp 500
cinp vinp 0 1p
rinn vins vinn 500
cinn vinn 0 1p

* Phase lines held at DC, starting in P2 with the DAC on VREFP
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vdp dp 0 {vdd}
vdpb dpb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vstb strobe 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

.include spice/int1.spice
.include spice/int2.spice

* First integrator, its outputs on the second integrator's C_12
xo1 vdd1 0 x1p x1n out1p out1n ib1 vocm p1 p1b p2 p2b lo hi ota1
xnet1 vdd 0 vinp vinn vrefp vrefn vcm p1 p1b p1e p2e dp dpb dn dnb lo sum1p sum1n out1p out1n int1net

* add int1's drawn wiring on OTA1
.include benches/ota1_wires.spice

* Second integrator into the comparator, which rests at its balance point
xo2 vdd2 0 x2p x2n out2p out2n ib2 vocm p1 p1b p2 p2b lo hi ota2
xnet2 vdd 0 vinp vinn vrefp vrefn vcm vocm p1 p1b p1e p2 p2b p2e dp dpb dn dnb lo hi out1p out1n sum2p sum2n out2p out2n int2net
xcomp vdd 0 out2n out2p strobe lo y yb comp
cy y 0 10f
cyb yb 0 10f

* DC paths, open in AC. Each summing node follows the opposite output less
* a shift, which keeps the inputs at VCM, and plus or minus half of SWING1 or
* SWING2, which sets the differential output.
lf1p out1p f1p 1e9
vs1p f1p g1p dc 0.25
es1p g1p sum1n swing1 0 0.5
lf1n out1n f1n 1e9
vs1n f1n g1n dc 0.25
es1n g1n sum1p swing1 0 -0.5
lf2p out2p f2p 1e9
vs2p f2p g2p dc 0.25
es2p g2p sum2n swing2 0 0.5
lf2n out2n f2n 1e9
vs2n f2n g2n dc 0.25
es2n g2n sum2p swing2 0 -0.5
vswing1 swing1 0 0
vswing2 swing2 0 0

* CMFB steady state imposed at DC on the control node, as in the loop bench
rcm1p out1p cm1 100meg
rcm1n out1n cm1 100meg
vls1 cm1 cm1s dc 0.15
lcm1 cm1s xo1.cmc 1e9
rcm2p out2p cm2 100meg
rcm2n out2n cm2 100meg
vls2 cm2 cm2s dc 0.15
lcm2 cm2s xo2.cmc 1e9

* The 1 Tohm shunt keeps the operating points of the slow mode at ss_cold
* out of a homotopy failure, as in the loop bench.
.options rshunt=1e12
