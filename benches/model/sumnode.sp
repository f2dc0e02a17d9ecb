* Summing-node capacitance of both integrators without their OTAs

.param mode=1

* Supply and bias cell for VOCM
vdd vdd 0 {vdd}
vpd pds 0 0
rpd pds pd 1k
vmq mqs 0 {mode*vdd}
rmq mqs mq 1k
vmqb mqbs 0 {(1-mode)*vdd}
rmqb mqbs mqb 1k
xbias vdd 0 pd mq mqb ib1 ib2 vocm bgood bias
cbg bgood 0 10f
xib1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

* Host side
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

* First integrator in P2 with the DAC on VREFP
vlo lo 0 0
vhi hi 0 {vdd}
.include spice/int1.spice
.include spice/int2.spice
xnet1 vdd 0 vinp vinn vrefp vrefn vcm lo hi lo hi hi lo lo hi lo sum1p sum1n out1p out1n int1net

* Second integrator in P1
xnet2 vdd 0 vinp vinn vrefp vrefn vcm vocm hi lo hi lo hi lo lo hi lo hi lo hi out1p out1n sum2p sum2n out2p out2n int2net

* Outputs held at VOCM, summing nodes driven at VCM
eo1p out1p 0 vocm 0 1
eo1n out1n 0 vocm 0 1
eo2p out2p 0 vocm 0 1
eo2n out2n 0 vocm 0 1
vsum1p sum1p vcm dc 0 ac 1
vsum1n sum1n vcm dc 0 ac -1
vsum2p sum2p vcm dc 0 ac 1
vsum2n sum2n vcm dc 0 ac -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let ctot1 = -imag(i(vsum1p)) / (2 * pi * real(frequency))
let ctot2 = -imag(i(vsum2p)) / (2 * pi * real(frequency))
wrdata sumnode.dat ctot1 ctot2
.endc

.end
