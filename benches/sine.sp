* Enscif whole modulator, -6 dBFS coherent sine
.include spice/int1.spice
.include spice/int2.spice
.include spice/enscif.spice
.include benches/host.spice
.include benches/edges.spice

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 500n}
.param vcm0=0.30
.param fs=0.5
.param tpd=0.3u

* Tone in bin 9 of 4096 cycles (35.16 kHz in fast mode) at half of full
* scale, after 64 cycles to settle
.param cycles=4096
.param settle=64
.param ftone={9/(cycles*tclk)}
.param amp=0.5
.param twake={mode > 0.5 ? 1u : 8u}
.param tstop={tpd + twake + (settle + cycles + 4)*tclk}
.csparam tclk_c={tclk}
* Step limits as in the mod bench
.param tmax={tclk/25}
.csparam tmax_c={tmax}
.csparam tstop_c={tstop}

* host sources
vdds vdds 0 {vdd}
vinps vinps 0 sin({vcm0} {amp*fs/2} {ftone})
vinns vinns 0 sin({vcm0} {-amp*fs/2} {ftone})
vrefps vrefps 0 {vcm0 + fs/2}
vrefns vrefns 0 {vcm0 - fs/2}
vcms vcms 0 {vcm0}
vclks clks 0 pulse(0 {vdd} {tclk/4} 200p 200p {tclk/2 - 200p} {tclk})
xedges 0 edgesteps tdel={tclk/4} tper={tclk} hmax={tmax}
xwake 0 stepwindow start={tpd} length={twake} step={mode > 0.5 ? 1n : 0.25n} hmax={tmax}
vmodes modes 0 {mode*vdd}
vpds pds 0 pwl(0 {vdd} {tpd} {vdd} {tpd + 200p} 0)
vxin xin 0 sin(0 {amp} {ftone})

xhost vdds vinps vinns vrefps vrefns vcms clks modes pds
+ vdd vinp vinn vrefp vrefn vcm clk mode pd bit host
xdut vdd 0 vinp vinn vrefp vrefn vcm clk mode pd bit enscif

* Options as in the mod bench
.options method=gear reltol=1e-3 trtol=40 rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.p1) v(bit) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
let tstep = tclk_c/64

* Write the table every 512 cycles and once more at the end, so that a run
* that stops or is killed keeps the cycles it has. sine_post.py counts them
* and fails a record that is short.
let tpart = 512*tclk_c
let tnext = tpart
stop when time > $&tnext
tran $&tstep $&tstop_c 0 $&tmax_c
let tlast = time[length(time) - 1]
while tlast >= tnext
  wrdata sine.dat v(clk) v(xdut.p1) v(bit) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
  echo "sine: table written to $&tlast s"
  delete all
  let tnext = tnext + tpart
  stop when time > $&tnext
  resume
  let tlast = time[length(time) - 1]
end
wrdata sine.dat v(clk) v(xdut.p1) v(bit) v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n)
echo "sine: the transient reached $&tlast s of $&tstop_c s"
.endc
.end
