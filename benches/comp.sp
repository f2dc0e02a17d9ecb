Comparator decision inside the non-overlap gap
.param mode=1
.param period={mode > 0.5 ? 62.5n : 500n}
.param thigh={0.51*period}
.param tfirst=40.1n
.param tin={tfirst + 10n}
.param vcl=0.50
.param vch=0.62
.param vod=0.5m
.param vset=5m
.csparam period_c={period}
.csparam thigh_c={thigh}
.csparam tfirst_c={tfirst}
.csparam tstop_c={tfirst + 9*period + 6n}
.csparam tmax_c={period/2000}

* An ideal supply stopped the run with 'timestep too small' at a CLK edge,
* so the supply comes through the bond wire and decoupling of host.spice.
vdds vdds 0 {vdd}
rvdd vdds vdd 0.5
cvdd vdd 0 200p

* mark the logic threshold
vhalf half 0 {vdd/2}

* drive the host pins, CLK low for 49% of the period
vclk clk_host 0 pulse(0 {vdd} 40n 200p 200p {thigh-200p} {period})
rclk clk_host clk 50
cclk clk 0 0.3p
vpd pd_host 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pd_host pd 50
cpd pd 0 0.3p
vmode mode_host 0 {vdd*mode}
rmode mode_host mode 50
cmode mode 0 0.3p
vbgood bgood_host 0 {vdd}
rbgood bgood_host bgood 1k

xclk vdd 0 clk pd mode bgood p1 p1b p1e p1eb p2 p2b p2e p2eb strobe rst rstb modeq modeqb clkgen

* load every phase line with its switch gates
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp1e p1e 0 0.3p
cp1eb p1eb 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p
cp2e p2e 0 0.3p
cp2eb p2eb 0 0.3p
crst rst 0 0.3p
crstb rstb 0 0.3p
cmodeq modeq 0 20f
cmodeqb modeqb 0 20f
cstrobe strobe 0 10f

* Drive the inputs as OTA2 does, through 1 kOhm into its load estimate.
* The first decision gets 10 mV to set the latch. After it, 1 mV alternates
* in sign every cycle, so the latch flips at each decision, at a common mode
* of 0.50 V in cycles 2 to 5 and 0.62 V in cycles 6 to 9. The inputs move
* 10 ns after CLK rises, while the comparator is in reset.
vinp inp_src 0 pwl(0 {vcl+vset} {tin+period} {vcl+vset} {tin+period+0.2n} {vcl-vod}
+ {tin+2*period} {vcl-vod} {tin+2*period+0.2n} {vcl+vod}
+ {tin+3*period} {vcl+vod} {tin+3*period+0.2n} {vcl-vod}
+ {tin+4*period} {vcl-vod} {tin+4*period+0.2n} {vcl+vod}
+ {tin+5*period} {vcl+vod} {tin+5*period+0.2n} {vch-vod}
+ {tin+6*period} {vch-vod} {tin+6*period+0.2n} {vch+vod}
+ {tin+7*period} {vch+vod} {tin+7*period+0.2n} {vch-vod}
+ {tin+8*period} {vch-vod} {tin+8*period+0.2n} {vch+vod})
vinn inn_src 0 pwl(0 {vcl-vset} {tin+period} {vcl-vset} {tin+period+0.2n} {vcl+vod}
+ {tin+2*period} {vcl+vod} {tin+2*period+0.2n} {vcl-vod}
+ {tin+3*period} {vcl-vod} {tin+3*period+0.2n} {vcl+vod}
+ {tin+4*period} {vcl+vod} {tin+4*period+0.2n} {vcl-vod}
+ {tin+5*period} {vcl-vod} {tin+5*period+0.2n} {vch+vod}
+ {tin+6*period} {vch+vod} {tin+6*period+0.2n} {vch-vod}
+ {tin+7*period} {vch-vod} {tin+7*period+0.2n} {vch+vod}
+ {tin+8*period} {vch+vod} {tin+8*period+0.2n} {vch-vod})
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 0.3p
cinn inn 0 0.3p

* compare, then gate the DAC switches
xcomp vdd 0 inp inn strobe rst y yb comp
cy y 0 10f
cyb yb 0 10f

xdac vdd 0 p2 y yb dp dpb dn dnb bit dacgate

* load the DAC switch gates and the BIT pin
cdp dp 0 0.15p
cdpb dpb 0 0.15p
cdn dn 0 0.15p
cdnb dnb 0 0.15p
cbit bit 0 70f

.options method=gear reltol=1e-4

.control
set num_threads=1

* check the power-down operating point, PD being high at time zero
op
let vrail = 2 * v(half)
let pd_supply_ua = -i(vdds) * 1e6
let pd_rail = 0
foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb strobe rst rstb modeq modeqb y yb dp dpb dn dnb bit xcomp.sp xcomp.sn xcomp.spb xcomp.snb xdac.bit_b
  let off = v($node)
  if vrail - v($node) < off
    let off = vrail - v($node)
  end
  if off > pd_rail
    let pd_rail = off
  end
  if off > 0.05
    echo "error: $node is off the rails in power-down"
  end
end
if pd_rail > 0.05
  echo "error: a digital node is off the rails in power-down"
  quit 1
end
let pd_rail_mv = pd_rail * 1e3
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_rail_mv = $&pd_rail_mv"

save v(clk) v(p1) v(p1e) v(p2) v(p2e) v(strobe) v(y) v(yb) v(dp) v(dn) v(half)
* run nine cycles with the step held to period/2000
let tstep = tmax_c
echo "period $&period_c s, run to $&tstop_c s, step limit $&tmax_c s"
tran $&tstep $&tstop_c 0 $&tmax_c

* take thresholds at a half and a tenth of VDD
let vh = v(half)[0]
let vlow = 0.2 * vh
let tp = period_c
let thi = thigh_c

* measure each decision from the second on
let worst_margin = 1
let worst_gap = 1
let worst_decide = 0
let worst_lo = 0
let worst_hi = 0
let worst_window = 1
let worst_lead = 1
let most_lead = 0
let worst_apart = 1
let worst_strobe = 0
let failed = 0
let sign_errors = 0
let timed = 0
let windowed = 0
let k = 2
while k <= 9
  let tfall = tfirst_c + (k - 1) * tp + thi
  let trise = tfirst_c + k * tp
  let tend = trise + 5e-9
  let ty = -1
  let tyb = -1
  let gap = -1
  let strobe_delay = -1
  let dac = -1
  let lead1 = -1
  let p2efall = -1
  let p2fall = -1
  let apart12 = -1
  let apart12e = -1
  let apart21 = -1
  let apart21e = -1
  let y0 = -9
  let yb0 = -9
  let y1 = -9
  let yb1 = -9

  * Read the latch before the decision and at the end of the cycle, as 1
  * for Y high and YB low, -1 for the reverse and 0 for anything else. Y
  * must be high after odd cycles and low after even ones. A wrong state is
  * counted and not failed, so the run still prints its figures.
  meas tran y0 find v(y) at=$&tfall
  meas tran yb0 find v(yb) at=$&tfall
  meas tran y1 find v(y) at=$&trise
  meas tran yb1 find v(yb) at=$&trise
  let before = 0
  if y0 > vh
    if yb0 < vh
      let before = 1
    end
  else
    if yb0 > vh
      let before = -1
    end
  end
  let after = 0
  if y1 > vh
    if yb1 < vh
      let after = 1
    end
  else
    if yb1 > vh
      let after = -1
    end
  end
  let expected = -1
  if k % 2 = 1
    let expected = 1
  end
  let wrong = 0
  if after <> expected
    let wrong = 1
  end
  let sign_errors = sign_errors + wrong

  meas tran gap trig v(p1e) val=$&vh fall=1 targ v(p2) val=$&vh rise=1 from=$&tfall to=$&trise
  meas tran strobe_delay trig v(p1e) val=$&vh fall=1 targ v(strobe) val=$&vh rise=1 from=$&tfall to=$&trise
  meas tran lead1 trig v(p1e) val=$&vh fall=1 targ v(p1) val=$&vh fall=1 from=$&tfall to=$&trise
  meas tran p2efall when v(p2e)=$&vh fall=1 from=$&trise to=$&tend
  meas tran p2fall when v(p2)=$&vh fall=1 from=$&trise to=$&tend

  * Time the decision from the fall of P1E, where the gap starts, so that
  * the delay from P1E to STROBE through clkgen counts against the gap.
  * Only a latch that flipped has an edge to time.
  let flipped = 0
  if before * after < 0
    let flipped = 1
    meas tran ty trig v(p1e) val=$&vh fall=1 targ v(y) val=$&vh cross=1 from=$&tfall to=$&trise
    meas tran tyb trig v(p1e) val=$&vh fall=1 targ v(yb) val=$&vh cross=1 from=$&tfall to=$&trise
  end

  * time the DAC switch that the held bit closes
  if after > 0
    meas tran dac when v(dp)=$&vh rise=1 from=$&tfall to=$&trise
  end
  if after < 0
    meas tran dac when v(dn)=$&vh rise=1 from=$&tfall to=$&trise
  end

  * check the non-overlap near the rails, where the switches start to conduct
  meas tran apart12 trig v(p1) val=$&vlow fall=1 targ v(p2) val=$&vlow rise=1 from=$&tfall to=$&trise
  meas tran apart12e trig v(p1) val=$&vlow fall=1 targ v(p2e) val=$&vlow rise=1 from=$&tfall to=$&trise
  meas tran apart21 trig v(p2) val=$&vlow fall=1 targ v(p1) val=$&vlow rise=1 from=$&trise to=$&tend
  meas tran apart21e trig v(p2) val=$&vlow fall=1 targ v(p1e) val=$&vlow rise=1 from=$&trise to=$&tend

  * A failed measure leaves its value at -1, or at -9 for the latch.
  if y0 < -1 | yb0 < -1 | y1 < -1 | yb1 < -1
    echo "error: cycle $&k has a failed measure of the latch"
    let failed = failed + 1
  end
  if gap < 0 | strobe_delay < 0 | lead1 < 0 | p2efall < 0 | p2fall < 0
    echo "error: cycle $&k has a failed measure"
    let failed = failed + 1
  end
  if flipped > 0
    if ty < 0 | tyb < 0
      echo "error: cycle $&k flipped the latch but its decision was not timed"
      let failed = failed + 1
    end
  end
  if after <> 0
    if dac < 0
      echo "error: cycle $&k holds a bit but its DAC switch was not timed"
      let failed = failed + 1
    end
  end
  if apart12 < 0 | apart12e < 0 | apart21 < 0 | apart21e < 0
    echo "error: cycle $&k has overlapping phases or a failed measure"
    let failed = failed + 1
  end

  let lead2 = p2fall - p2efall
  let apart = apart12
  if apart12e < apart
    let apart = apart12e
  end
  if apart21 < apart
    let apart = apart21
  end
  if apart21e < apart
    let apart = apart21e
  end

  let gap_ps = gap * 1e12
  let strobe_ps = strobe_delay * 1e12
  let lead1_ps = lead1 * 1e12
  let lead2_ps = lead2 * 1e12
  let apart_ps = apart * 1e12
  echo "cycle $&k: gap $&gap_ps ps, STROBE $&strobe_ps ps after P1E, leads $&lead1_ps and $&lead2_ps ps, apart $&apart_ps ps"
  if wrong > 0
    echo "cycle $&k: wrong state at the end of the cycle, $&after against $&expected"
  end

  if flipped > 0
    let decide = ty
    if tyb > ty
      let decide = tyb
    end
    let decide_ps = decide * 1e12
    echo "cycle $&k: decision $&decide_ps ps after P1E"
    let timed = timed + 1
    if gap - decide < worst_margin
      let worst_margin = gap - decide
    end
    if decide > worst_decide
      let worst_decide = decide
    end
    if k <= 5
      if decide > worst_lo
        let worst_lo = decide
      end
    else
      if decide > worst_hi
        let worst_hi = decide
      end
    end
  else
    echo "cycle $&k: latch did not flip"
  end

  if after <> 0
    let window = p2efall - dac
    let window_ps = window * 1e12
    echo "cycle $&k: window $&window_ps ps"
    let windowed = windowed + 1
    if window < worst_window
      let worst_window = window
    end
  end

  if gap < worst_gap
    let worst_gap = gap
  end
  if strobe_delay > worst_strobe
    let worst_strobe = strobe_delay
  end
  if lead1 < worst_lead
    let worst_lead = lead1
  end
  if lead2 < worst_lead
    let worst_lead = lead2
  end
  if lead1 > most_lead
    let most_lead = lead1
  end
  if lead2 > most_lead
    let most_lead = lead2
  end
  if apart < worst_apart
    let worst_apart = apart
  end
  let k = k + 1
end

if failed > 0
  echo "error: $&failed checks failed, no figures printed"
  quit 1
end

* print the sign count and the timing that does not need a decision
echo "sign_errors = $&sign_errors"
let gap_ns = worst_gap * 1e9
let strobe_delay_ns = worst_strobe * 1e9
let lead_ns = worst_lead * 1e9
let lead_max_ns = most_lead * 1e9
let nonoverlap_ns = worst_apart * 1e9
echo "gap_ns = $&gap_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "lead_ns = $&lead_ns"
echo "lead_max_ns = $&lead_max_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"

* A latch that never held a bit has no DAC switch to time, and one that
* never flipped has no decision time, so their rows read as not measured.
if windowed = 0
  echo "no cycle held a bit, window not printed"
else
  let window_ns = worst_window * 1e9
  echo "window_ns = $&window_ns"
end
if timed = 0
  echo "no decision flipped the latch, decision figures not printed"
else
  let gap_margin_ns = worst_margin * 1e9
  let decide_ns = worst_decide * 1e9
  let decide_lo_ns = worst_lo * 1e9
  let decide_hi_ns = worst_hi * 1e9
  let decide_frac = worst_decide / worst_gap
  echo "gap_margin_ns = $&gap_margin_ns"
  echo "decide_ns = $&decide_ns"
  echo "decide_lo_ns = $&decide_lo_ns"
  echo "decide_hi_ns = $&decide_hi_ns"
  echo "decide_frac = $&decide_frac"
end
.endc
.end
