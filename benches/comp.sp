Comparator decision inside the non-overlap gap
.param mode=1
.param period={mode > 0.5 ? 62.5n : 500n}
.param thigh={0.51*period}

* supply and probes for the control block
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vperiod per 0 {period}

* host pins
vclk clk_host 0 pulse(0 {vdd} 40n 200p 200p {thigh-200p} {period})
rclk clk_host clk 100
cclk clk 0 20f
vpd pd_host 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pd_host pd 1k
vmode mode_host 0 {vdd*mode}
rmode mode_host mode 1k
vbgood bgood_host 0 {vdd}
rbgood bgood_host bgood 1k

xclk vdd 0 clk pd mode bgood p1 p1b p1e p1eb p2 p2b p2e p2eb strobe rst rstb modeq modeqb clkgen

* switch-gate load estimate on every phase line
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

* OTA2 outputs: 1 kOhm and its load estimate. The first decision takes
* 10 mV to set the latch, then 1 mV alternates in sign each cycle at a
* common mode of 0.50 V (cycles 2 to 5) and 0.62 V (cycles 6 to 9). The
* inputs move 10 ns after CLK rises, while the comparator is reset.
vinp inp_src 0 pwl(0 0.5050 112.6n 0.5050 112.8n 0.4995 175.1n 0.4995 175.3n 0.5005 237.6n 0.5005 237.8n 0.4995
+ 300.1n 0.4995 300.3n 0.5005 362.6n 0.5005 362.8n 0.6195 425.1n 0.6195 425.3n 0.6205 487.6n 0.6205 487.8n 0.6195
+ 550.1n 0.6195 550.3n 0.6205)
vinn inn_src 0 pwl(0 0.4950 112.6n 0.4950 112.8n 0.5005 175.1n 0.5005 175.3n 0.4995 237.6n 0.4995 237.8n 0.5005
+ 300.1n 0.5005 300.3n 0.4995 362.6n 0.4995 362.8n 0.6205 425.1n 0.6205 425.3n 0.6195 487.6n 0.6195 487.8n 0.6205
+ 550.1n 0.6205 550.3n 0.6195)
rinp inp_src inp 1k
rinn inn_src inn 1k
cinp inp 0 0.3p
cinn inn 0 0.3p

xcomp vdd 0 inp inn strobe y yb comp
cy y 0 10f
cyb yb 0 10f

xdac vdd 0 p2 y yb dp dpb dn dnb bit dacgate

* DAC switch-gate load estimate, BIT pin and its wire
cdp dp 0 0.15p
cdpb dpb 0 0.15p
cdn dn 0 0.15p
cdnb dnb 0 0.15p
cbit bit 0 70f

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(clk) v(p1) v(p1e) v(p2) v(p2e) v(strobe) v(y) v(yb) v(dp) v(dn) v(half) v(per)
tran 10p 605n

let vh = v(half)[0]
let tp = v(per)[0]
let tfirst = 40.1e-9
let thi = 0.51 * tp

* every decision from the second on, each expected to flip the latch
let worst_margin = 1
let worst_gap = 1
let worst_decide = 0
let worst_window = 1
let worst_lead = 1
let failed = 0
let k = 2
while k <= 9
  let tfall = tfirst + (k - 1) * tp + thi
  let trise = tfirst + k * tp
  let tend = trise + 5e-9
  let ty = -1
  let tyb = -1
  let gap = -1
  let dac = -1
  let lead1 = -1
  let p2efall = -1
  let p2fall = -1
  if k % 2 = 1
    meas tran ty trig v(strobe) val=$&vh rise=1 targ v(y) val=$&vh rise=1 from=$&tfall to=$&trise
    meas tran tyb trig v(strobe) val=$&vh rise=1 targ v(yb) val=$&vh fall=1 from=$&tfall to=$&trise
    meas tran dac when v(dp)=$&vh rise=1 from=$&tfall to=$&trise
  else
    meas tran ty trig v(strobe) val=$&vh rise=1 targ v(y) val=$&vh fall=1 from=$&tfall to=$&trise
    meas tran tyb trig v(strobe) val=$&vh rise=1 targ v(yb) val=$&vh rise=1 from=$&tfall to=$&trise
    meas tran dac when v(dn)=$&vh rise=1 from=$&tfall to=$&trise
  end
  meas tran gap trig v(p1e) val=$&vh fall=1 targ v(p2) val=$&vh rise=1 from=$&tfall to=$&trise
  meas tran lead1 trig v(p1e) val=$&vh fall=1 targ v(p1) val=$&vh fall=1 from=$&tfall to=$&trise
  meas tran p2efall when v(p2e)=$&vh fall=1 from=$&trise to=$&tend
  meas tran p2fall when v(p2)=$&vh fall=1 from=$&trise to=$&tend

  * a wrong decision leaves ty or tyb at -1, and so does any failed measure
  if ty < 0 | tyb < 0 | gap < 0 | dac < 0 | lead1 < 0 | p2efall < 0 | p2fall < 0
    echo "error: cycle $&k decided wrongly or a measure failed"
    let failed = failed + 1
  end
  let decide = ty
  if tyb > ty
    let decide = tyb
  end
  let window = p2efall - dac
  let lead2 = p2fall - p2efall
  echo "cycle $&k: gap $&gap decide $&decide window $&window"
  if gap - decide < worst_margin
    let worst_margin = gap - decide
  end
  if gap < worst_gap
    let worst_gap = gap
  end
  if decide > worst_decide
    let worst_decide = decide
  end
  if window < worst_window
    let worst_window = window
  end
  if lead1 < worst_lead
    let worst_lead = lead1
  end
  if lead2 < worst_lead
    let worst_lead = lead2
  end
  let k = k + 1
end

if failed > 0
  echo "error: $&failed cycles failed, no figures printed"
  quit 1
end
let gap_margin_ns = worst_margin * 1e9
let gap_ns = worst_gap * 1e9
let decide_ns = worst_decide * 1e9
let decide_frac = worst_decide / worst_gap
let lead_ns = worst_lead * 1e9
let window_ns = worst_window * 1e9
echo "gap_margin_ns = $&gap_margin_ns"
echo "gap_ns = $&gap_ns"
echo "decide_ns = $&decide_ns"
echo "decide_frac = $&decide_frac"
echo "lead_ns = $&lead_ns"
echo "window_ns = $&window_ns"
.endc
.end
