* Enscif whole modulator, 0.25 FS DC input
.include spice/int1.spice
.include spice/int2.spice
.include spice/enscif.spice
.include benches/host.spice
.include benches/edges.spice

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 500n}
.param xin=0.25
.param vcm0=0.30
.param fs=0.5
.param tpd=0.3u
* Bias-good comes up to 0.7 us after PD release in fast mode and eight
* times later in slow mode, where the ramp carries eight capacitor units.
.param twake={mode > 0.5 ? 1u : 8u}
.param tstop={tpd + twake + 292*tclk}
.csparam tclk_c={tclk}

* Limit the step to 2.5 ns in fast mode and 20 ns in slow mode, where only
* the OTAs settle. benches/edges.spice holds it short at the clock edges and
* through the wake-up, to about 1.2 ns in fast mode and 0.3 ns in slow mode.
.param tmax={tclk/25}
.csparam tmax_c={tmax}
.csparam tstop_c={tstop}

* host sources
vdds vdds 0 {vdd}
vinps vinps 0 {vcm0 + xin*fs/2}
vinns vinns 0 {vcm0 - xin*fs/2}
vrefps vrefps 0 {vcm0 + fs/2}
vrefns vrefns 0 {vcm0 - fs/2}
vcms vcms 0 {vcm0}
vclks clks 0 pulse(0 {vdd} {tclk/4} 200p 200p {tclk/2 - 200p} {tclk})
xedges 0 edgesteps tdel={tclk/4} tper={tclk} hmax={tmax}
xwake 0 stepwindow start={tpd} length={twake} step={mode > 0.5 ? 1n : 0.25n} hmax={tmax}
vmodes modes 0 {mode*vdd}
vpds pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 200p} 0)

* input level for the measurement
vxin xin 0 {xin}

xhost vdds vinps vinns vrefps vrefns vcms clks modes pds
+ vdd vinp vinn vrefp vrefn vcm clk mode pd bit host
xdut vdd 0 vinp vinn vrefp vrefn vcm clk mode pd bit enscif

* The 1 Gohm shunt gives the plates between open switches and the nearly
* floating nodes of the static logic a DC path. It leaks 0.3 nA at VCM,
* alike on both sides.
* trtol=40 lets the step grow between edges, where only the OTAs settle
* slowly; with second-order gear it left the loop figures within 2%.
* The stops at clock edges came from steps that ran into clkgen's chain,
* and benches/edges.spice keeps the step short there. Its reltol and trtol
* follow these.
.options method=gear reltol=1e-3 trtol=40 rshunt=1e9

.control
set num_threads=1
save v(xin) v(clk) v(xdut.p1) v(bit) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
let tstep = tclk_c/64
tran $&tstep $&tstop_c 0 $&tmax_c
set wr_singlescale
set wr_vecnames
wrdata mod.dat v(xin) v(clk) v(xdut.p1) v(bit) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
.endc
.end
