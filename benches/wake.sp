* Enscif wake-up after PD release, a long power-down and a supply ramp
.include spice/int1.spice
.include spice/int2.spice
.include spice/enscif.spice
.include benches/host.spice

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 500n}
.param vcm0=0.30
.param fs=0.5
.param xin=0.25
.csparam tclk_c={tclk}

* Limit the step to 1.25 ns in fast mode and 5 ns in slow mode. With longer
* steps into the switching edges the Newton solution often turns NaN.
.csparam tmax_c={mode > 0.5 ? tclk/50 : tclk/100}
.csparam vdd_c={vdd}
.csparam mode_c={mode}

* First run: PD released at 0.2 us from the operating point. MODE is toggled
* at 3 us while running, PD is high from 4.5 us to 54.5 us while MODE returns
* to its first level at 30 us, and the second release is at 54.5 us.
vdds vdds 0 pwl(0 {vdd} 1 {vdd})
vinps vinps 0 {vcm0 + xin*fs/2}
vinns vinns 0 {vcm0 - xin*fs/2}
vrefps vrefps 0 {vcm0 + fs/2}
vrefns vrefns 0 {vcm0 - fs/2}
vcms vcms 0 {vcm0}
* The host stops CLK through the long power-down, while CLK is low
vclks clkraw 0 pulse(0 {vdd} {tclk/4} 200p 200p {tclk/2 - 200p} {tclk})
vclkon clkon 0 pwl(0 1 5u 1 5.0002u 0 54.3u 0 54.3002u 1)
bclks clks 0 v = v(clkraw)*v(clkon)
vmodes modes 0 pwl(0 {mode*vdd} 3u {mode*vdd} 3.0002u {(1 - mode)*vdd}
+ 30u {(1 - mode)*vdd} 30.0002u {mode*vdd})
vpds pds 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 4.5u 0 4.5002u {vdd} 54.5u {vdd} 54.5002u 0)

xhost vdds vinps vinns vrefps vrefns vcms clks modes pds
+ vdd vinp vinn vrefp vrefn vcm clk mode pd bit host
xdut vdd 0 vinp vinn vrefp vrefn vcm clk mode pd bit enscif

* The 1 Tohm shunt gives the plates between open switches a DC path. It
* leaks 0.3 pA at VCM.
.options method=gear reltol=1e-3 rshunt=1e12 interp

.control
set num_threads=1
let tstep = tclk_c/64
save v(xdut.out1p) v(xdut.out1n) v(xdut.out2p) v(xdut.out2n) @n.xdut.xint1.xota.xm1.nsg13_lv_pmos[ids]

* first run
let tstop = 57.3u
tran $&tstep $&tstop 0 $&tmax_c
let ib = @n.xdut.xint1.xota.xm1.nsg13_lv_pmos[ids]
let cm1 = (v(xdut.out1p) + v(xdut.out1n))/2
let cm2 = (v(xdut.out2p) + v(xdut.out2n))/2
let fall0 = tclk_c/4 + tclk_c/2
let bias_err_pct = 0
let cm1_err_mv = 0
let cm2_err_mv = 0
let cm1_t10_us = 0
let cm2_t10_us = 0

* Judge each release at the end of P1, 2 ns before a CLK fall, 1.5 us after
* it, against the last such sample 2.7 us after it. The time to 10 mV is the
* last sampled cycle outside the band.
foreach release 0.2e-6 54.5e-6
  let first = floor(($release + 1.5u - fall0)/tclk_c)
  let final = floor(($release + 2.7u - fall0)/tclk_c)
  let at = floor((fall0 + first*tclk_c - 2n)/tstep)
  let atf = floor((fall0 + final*tclk_c - 2n)/tstep)
  let bias_err_pct = max(bias_err_pct, 100*abs(ib[at]/ib[atf] - 1))
  let cm1_err_mv = max(cm1_err_mv, 1000*abs(cm1[at] - cm1[atf]))
  let cm2_err_mv = max(cm2_err_mv, 1000*abs(cm2[at] - cm2[atf]))
  let k = ceil(($release - fall0)/tclk_c)
  while k <= final
    let i = floor((fall0 + k*tclk_c - 2n)/tstep)
    if abs(cm1[i] - cm1[atf]) > 10m
      let cm1_t10_us = max(cm1_t10_us, (fall0 + k*tclk_c - $release)*1e6)
    end
    if abs(cm2[i] - cm2[atf]) > 10m
      let cm2_t10_us = max(cm2_t10_us, (fall0 + k*tclk_c - $release)*1e6)
    end
    let k = k + 1
  end
end

* MODE toggled while running must leave the bias where it was
let ib_ua = ib[floor(2.9u/tstep)]*1e6
let toggle_bias_pct = 100*abs(ib[floor(4.4u/tstep)]/ib[floor(2.9u/tstep)] - 1)

echo "ib_ua = $&ib_ua"
echo "bias_err_pct = $&bias_err_pct"
echo "cm1_err_mv = $&cm1_err_mv"
echo "cm2_err_mv = $&cm2_err_mv"
echo "cm1_t10_us = $&cm1_t10_us"
echo "cm2_t10_us = $&cm2_t10_us"
echo "toggle_bias_pct = $&toggle_bias_pct"

* second run: a 10 us supply ramp with PD low and MODE on the pin. The host
* starts CLK once the supply is up.
alter @vdds[pwl] = [ 0 0 10u $&vdd_c 1 $&vdd_c ]
alter @vpds[pwl] = [ 0 0 1 0 ]
let vmode = mode_c*vdd_c
alter @vmodes[pwl] = [ 0 0 10u $&vmode 1 $&vmode ]
let clkdelay = 10u + tclk_c/4
let clkwidth = tclk_c/2 - 200p
alter @vclks[pulse] = [ 0 $&vdd_c $&clkdelay 200p 200p $&clkwidth $&tclk_c ]
alter @vclkon[pwl] = [ 0 1 1 1 ]
let tstop = 13.2u
tran $&tstep $&tstop 0 $&tmax_c
let ib = @n.xdut.xint1.xota.xm1.nsg13_lv_pmos[ids]
let ramp_bias_err_pct = 100*abs(ib[floor(11.5u/tstep)]/ib[floor(13.1u/tstep)] - 1)
let ramp_mode_err_pct = 100*abs(ib[floor(13.1u/tstep)]*1e6/tran1.ib_ua - 1)
echo "ramp_bias_err_pct = $&ramp_bias_err_pct"
echo "ramp_mode_err_pct = $&ramp_mode_err_pct"
.endc
.end
