* Enscif wake-up after PD release, a long power-down and a supply ramp
.include spice/int1.spice
.include spice/int2.spice
.include spice/enscif.spice
.include benches/host.spice
.include benches/edges.spice

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 500n}
.param vcm0=0.30
.param fs=0.5
.param xin=0.25
.csparam tclk_c={tclk}

* Limit the step to 1.25 ns in fast mode and 5 ns in slow mode, since PD,
* MODE and the supply change at times of their own here.
* benches/edges.spice holds it shorter at the clock edges.
.param tmax={mode > 0.5 ? tclk/50 : tclk/100}
.csparam tmax_c={tmax}
.csparam vdd_c={vdd}
.csparam mode_c={mode}

* First run, three releases. PD is released at 0.2 us into the run's mode,
* MODE is toggled at 3 us while running, and PD is high from 4.5 us to
* 54.5 us with CLK stopped, so the second release goes into the other mode.
* MODE returns during a short power-down from 62.5 us to 63.5 us, and the
* third release goes back into the run's mode. The host's CLK follows the
* MODE pin, 62.5 ns high and 500 ns low, and changes over while both are low.
.param tfast=62.5n
.param tslow=500n
.csparam tfast_c={tfast}
.csparam tslow_c={tslow}
vdds vdds 0 pwl(0 {vdd} 1 {vdd})
vinps vinps 0 {vcm0 + xin*fs/2}
vinns vinns 0 {vcm0 - xin*fs/2}
vrefps vrefps 0 {vcm0 + fs/2}
vrefns vrefns 0 {vcm0 - fs/2}
vcms vcms 0 {vcm0}
vckfast ckfast 0 pulse(0 {vdd} {tfast/4} 200p 200p {tfast/2 - 200p} {tfast})
vckslow ckslow 0 pulse(0 {vdd} {tslow/4} 200p 200p {tslow/2 - 200p} {tslow})
* Short steps after the edges of the clock that runs: the run's mode up to
* 13.3 us (the supply-ramp run starts its clocks 10 us late, a whole number
* of periods) and from 62.9 us, the other mode from 2.9 to 5.1 us and from
* 54.3 to 63.1 us. Short steps on a stopped clock only cost time.
.param trun={mode > 0.5 ? tfast : tslow}
.param toth={mode > 0.5 ? tslow : tfast}
xedgea 0 edgesteps tdel={trun/4} tper={trun} np={ceil(13.3u/trun)} hmax={tmax} reltol=1e-4
xedgeb 0 edgesteps tdel={floor(62.9u/trun)*trun + trun/4} tper={trun} np={ceil(3.5u/trun) + 1} hmax={tmax} reltol=1e-4
xedgec 0 edgesteps tdel={floor(2.9u/toth)*toth + toth/4} tper={toth} np={ceil(2.2u/toth) + 1} hmax={tmax} reltol=1e-4
xedged 0 edgesteps tdel={floor(54.3u/toth)*toth + toth/4} tper={toth} np={ceil(8.8u/toth) + 1} hmax={tmax} reltol=1e-4
vclkon clkon 0 pwl(0 1 5u 1 5.0002u 0 54.4u 0 54.4002u 1)
bclks clks 0 v = v(clkon)*(v(modes) > {vdd/2} ? v(ckfast) : v(ckslow))
vmodes modes 0 pwl(0 {mode*vdd} 3u {mode*vdd} 3.0002u {(1 - mode)*vdd}
+ 62.95u {(1 - mode)*vdd} 62.9502u {mode*vdd})
vpds pds 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 4.5u 0 4.5002u {vdd} 54.5u {vdd}
+ 54.5002u 0 62.5u 0 62.5002u {vdd} 63.5u {vdd} 63.5002u 0)

xhost vdds vinps vinns vrefps vrefns vcms clks modes pds
+ vdd vinp vinn vrefp vrefn vcm clk mode pd bit host
xdut vdd 0 vinp vinn vrefp vrefn vcm clk mode pd bit enscif

* Reference bias cells with the mode wired, one for each mode, loaded as the
* OTAs load IB1 and IB2. A release is judged against the one of the mode on
* the pin, so a mode latch that ignores MODE in power-down fails the bench.
vpdref pdref 0 pwl(0 {vdd} 0.05u {vdd} 0.0502u 0)
xrefm vdd 0 pdref refmq refmqb refm1 refm2 refmcm refmbg bias
xrefo vdd 0 pdref refoq refoqb refo1 refo2 refocm refobg bias
vrefmq refmq 0 {mode*vdd}
vrefmqb refmqb 0 {(1 - mode)*vdd}
vrefoq refoq 0 {(1 - mode)*vdd}
vrefoqb refoqb 0 {mode*vdd}
xrefm1 refm1d refm1d vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
vrefm1 refm1d refm1 0
xrefm2 refm2 refm2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
xrefo1 refo1d refo1d vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
vrefo1 refo1d refo1 0
xrefo2 refo2 refo2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

* Copy of OTA1's input mirror diode on IB1, its drain held at IB1's voltage,
* so that it carries the mirror's current. The drawn int1 renumbers its
* devices, so the diode's own current cannot be probed.
eibcopy ibcopyd 0 xdut.ib1 0 1
vibcopy ibcopy ibcopyd 0
xibcopy ibcopy xdut.ib1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

* The 1 Gohm shunt gives the plates between open switches and the nearly
* floating nodes of the static logic a DC path. It leaks 0.3 nA at VCM,
* alike on both sides.
* trtol=40 lets the step grow between edges, where only the OTAs settle
* slowly; with second-order gear it left the loop figures within 2%.
* The stops at clock edges came from steps that ran into clkgen's chain,
* and benches/edges.spice keeps the step short there. Its reltol and trtol
* follow these.
* With the drawn int1 the run at tt stopped the same way at 7.82 us, in
* power-down with the clock stopped, at reltol=1e-3, so this bench runs at
* reltol=1e-4.
.options method=gear reltol=1e-4 trtol=40 rshunt=1e9

.control
set num_threads=1
let tstep = tclk_c/64
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) v(xdut.bgood)
+ i(vibcopy) i(vrefm1) i(vrefo1)

* first run
let tstop = 66.3u
tran $&tstep $&tstop 0 $&tmax_c
let ib = i(vibcopy)
let ibm = i(vrefm1)
let ibo = i(vrefo1)
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2
let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2

* Write the first run's waveforms for the datasheet's plots
let wake_ib = ib
let wake_bgood = v(xdut.bgood)
set wr_singlescale
set wr_vecnames
wrdata wake.dat wake_ib cm1 cm2 wake_bgood
let bias_err_pct = 0
let mode_bias_err_pct = 0
let bgood_bias_err_pct = 0
let cm1_err_mv = 0
let cm2_err_mv = 0
let cm1_t10_us = 0
let cm2_t10_us = 0
let half = vdd_c/2

* Each release is sampled at the end of P1, 2 ns before a CLK fall of the
* mode on the pin. A release into the run's mode is judged 1.5 us after it:
* the bias against the reference of its mode, the common modes against their
* own sample 2.7 us after it, and the time to 10 mV is the last sampled cycle
* outside the band. Every release's bias is judged against the reference of
* the mode on the pin at the end of its window, and at the rise of BGOOD.
let releases = vector(3)
let releases[0] = 0.2e-6
let releases[1] = 54.5e-6
let releases[2] = 63.5e-6
let windows = vector(3)
let windows[0] = 2.7e-6
let windows[1] = 7.9e-6
let windows[2] = 2.7e-6
let ownmode = vector(3)
let ownmode[0] = 1
let ownmode[1] = 0
let ownmode[2] = 1
let r = 0
while r < 3
  let release = releases[r]
  let own = ownmode[r]
  let pinfast = own*(mode_c gt 0.5) + (1 - own)*(mode_c lt 0.5)
  let period = pinfast*tfast_c + (1 - pinfast)*tslow_c
  let fall0 = 3*period/4
  let final = floor((release + windows[r] - fall0)/period)
  let tfin = fall0 + final*period - 2n
  meas tran ib_fin find ib at=$&tfin
  meas tran ibm_fin find ibm at=$&tfin
  meas tran ibo_fin find ibo at=$&tfin
  let ibref = own*ibm_fin + (1 - own)*ibo_fin
  let err = 100*abs(ib_fin/ibref - 1)
  echo "release $&r at $&release s: bias $&err % from the reference of the mode on the pin"
  let mode_bias_err_pct = max(mode_bias_err_pct, err)

  meas tran tbg when v(xdut.bgood)=$&half rise=1 td=$&release
  meas tran ib_bg find ib at=tbg
  meas tran ibm_bg find ibm at=tbg
  meas tran ibo_bg find ibo at=tbg
  let ibref = own*ibm_bg + (1 - own)*ibo_bg
  let bgood_bias_err_pct = max(bgood_bias_err_pct, 100*abs(ib_bg/ibref - 1))

  if own > 0.5
    let first = floor((release + 1.5u - fall0)/period)
    let t15 = fall0 + first*period - 2n
    meas tran ib_at find ib at=$&t15
    meas tran ibm_at find ibm at=$&t15
    let bias_err_pct = max(bias_err_pct, 100*abs(ib_at/ibm_at - 1))
    meas tran cm1_at find cm1 at=$&t15
    meas tran cm1_fin find cm1 at=$&tfin
    meas tran cm2_at find cm2 at=$&t15
    meas tran cm2_fin find cm2 at=$&tfin
    let cm1_err_mv = max(cm1_err_mv, 1000*abs(cm1_at - cm1_fin))
    let cm2_err_mv = max(cm2_err_mv, 1000*abs(cm2_at - cm2_fin))

    let k = ceil((release - fall0)/period)
    while k <= final
      let tk = fall0 + k*period - 2n
      meas tran cm1_k find cm1 at=$&tk
      meas tran cm2_k find cm2 at=$&tk
      if abs(cm1_k - cm1_fin) > 10m
        let cm1_t10_us = max(cm1_t10_us, (tk + 2n - release)*1e6)
      end
      if abs(cm2_k - cm2_fin) > 10m
        let cm2_t10_us = max(cm2_t10_us, (tk + 2n - release)*1e6)
      end
      let k = k + 1
    end
  end
  let r = r + 1
end

* MODE toggled while running must leave the bias where it was
meas tran ib_run find ib at=2.9u
meas tran ib_toggled find ib at=4.4u
let ib_ua = ib_run*1e6
let toggle_bias_pct = 100*abs(ib_toggled/ib_run - 1)

echo "ib_ua = $&ib_ua"
echo "bias_err_pct = $&bias_err_pct"
echo "mode_bias_err_pct = $&mode_bias_err_pct"
echo "cm1_err_mv = $&cm1_err_mv"
echo "cm2_err_mv = $&cm2_err_mv"
echo "cm1_t10_us = $&cm1_t10_us"
echo "cm2_t10_us = $&cm2_t10_us"
echo "toggle_bias_pct = $&toggle_bias_pct"

* second run: a 10 us supply ramp with PD low and MODE on the pin. The host
* starts CLK once the supply is up.
alter @vdds[pwl] = [ 0 0 10u $&vdd_c 1 $&vdd_c ]
alter @vpds[pwl] = [ 0 0 1 0 ]
alter @vpdref[pwl] = [ 0 0 1 0 ]
let vmode = mode_c*vdd_c
alter @vmodes[pwl] = [ 0 0 10u $&vmode 1 $&vmode ]
let clkdelay = 10u + tfast_c/4
let clkwidth = tfast_c/2 - 200p
alter @vckfast[pulse] = [ 0 $&vdd_c $&clkdelay 200p 200p $&clkwidth $&tfast_c ]
let clkdelay = 10u + tslow_c/4
let clkwidth = tslow_c/2 - 200p
alter @vckslow[pulse] = [ 0 $&vdd_c $&clkdelay 200p 200p $&clkwidth $&tslow_c ]
alter @vclkon[pwl] = [ 0 1 1 1 ]
let tstop = 13.2u
tran $&tstep $&tstop 0 $&tmax_c
let ib = i(vibcopy)
let ibm = i(vrefm1)
meas tran ib_ramp find ib at=11.5u
meas tran ib_end find ib at=13.1u
let half = vdd_c/2
meas tran tbg when v(xdut.bgood)=$&half rise=1
meas tran ib_bg find ib at=tbg
meas tran ibm_bg find ibm at=tbg
let bgood_bias_err_pct = max(tran1.bgood_bias_err_pct, 100*abs(ib_bg/ibm_bg - 1))
let ramp_bias_err_pct = 100*abs(ib_ramp/ib_end - 1)
let ramp_mode_err_pct = 100*abs(ib_end/tran1.ib_run - 1)
echo "ramp_bias_err_pct = $&ramp_bias_err_pct"
echo "ramp_mode_err_pct = $&ramp_mode_err_pct"
echo "bgood_bias_err_pct = $&bgood_bias_err_pct"
.endc
.end
