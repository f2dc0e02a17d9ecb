* Enscif power in both modes and in power-down
.include spice/int1.spice
.include spice/int2.spice
.include spice/enscif.spice
.include benches/host.spice

.param vcm0=0.30
.param fs=0.5
.param xin=0.25

* PD high to 1 us, then running; the second run repeats it in slow mode
.csparam vdd_c={vdd}
vdds vdds 0 {vdd}
vinps vinps 0 {vcm0 + xin*fs/2}
vinns vinns 0 {vcm0 - xin*fs/2}
vrefps vrefps 0 {vcm0 + fs/2}
vrefns vrefns 0 {vcm0 - fs/2}
vcms vcms 0 {vcm0}
vclks clks 0 pulse(0 {vdd} 15.625n 200p 200p 31.05n 62.5n)
vmodes modes 0 {vdd}
vpds pds 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)

xhost vdds vinps vinns vrefps vrefns vcms clks modes pds
+ vdd vinp vinn vrefp vrefn vcm clk mode pd bit host
xdut vdd 0 vinp vinn vrefp vrefn vcm clk mode pd bit enscif

* The 1 Tohm shunt gives the plates between open switches a DC path. It
* leaks 0.3 pA at VCM. Trapezoidal integration is used because gear stopped
* this run 4 us in, where the Newton solution turned NaN at a P1 edge.
.options method=trap reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save i(vdds) i(vrefps) i(vrefns) i(vcms) v(vrefps) v(vrefns) v(vcms)

* fast mode, and power-down before it
tran 0.5n 5u 0 1.25n
let p = -(vdd_c*i(vdds) + v(vrefps)*i(vrefps) + v(vrefns)*i(vrefns) + v(vcms)*i(vcms))
meas tran ipd avg i(vdds) from=0.5u to=1u
meas tran pfast avg p from=3u to=5u
let pd_ua = -ipd*1e6
let p_fast_mw = pfast*1e3
echo "pd_ua = $&pd_ua"
echo "p_fast_mw = $&p_fast_mw"

* slow mode: MODE low while PD is high, 2 MHz clock
alter vmodes dc = 0
alter @vclks[pulse] = [ 0 $&vdd_c 125n 200p 200p 249.8n 500n ]
tran 2n 11u 0 5n
let p = -(vdd_c*i(vdds) + v(vrefps)*i(vrefps) + v(vrefns)*i(vrefns) + v(vcms)*i(vcms))
meas tran pslow avg p from=7u to=11u
let p_slow_mw = pslow*1e3
echo "p_slow_mw = $&p_slow_mw"
.endc
.end
