* Second OTA loop gain in its integrating and hold networks

.param mode=1

* Supplies: one per OTA so that each current can be read
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddi vddi 0 {vdd}
vddh vddh 0 {vdd}

* Bias cell feeds both OTAs and VOCM, PD low, MODEQ from the mode
vpd pds 0 0
rpd pds pd 1k
vmq mqs 0 {mode*vdd}
rmq mqs mq 1k
vmqb mqbs 0 {(1-mode)*vdd}
rmqb mqbs mqb 1k
xbias vddb 0 pd mq mqb ibh ibi vocm bgood bias
cbg bgood 0 10f

* Host side: VCM, references and input at mid-scale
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

* Switch gates held at DC
vhi hi 0 {vdd}
vlo lo 0 0

.include spice/int2.spice

* Integrating network: P1 and P1E high, C_12 on the first integrator's outputs.
* Those outputs are closed-loop, so VOCM and its decoupling stand in as their AC ground.
xoi vddi 0 xip xin outip outin ibi vocm hi lo lo hi lo hi ota2
xneti vdd 0 vinp vinn vrefp vrefn vcm vocm hi lo hi lo hi lo lo hi lo hi lo hi vocm vocm sumip sumin outip outin int2net

* Hold network: P2 and P2E high, DAC on VREFP
xoh vddh 0 xhp xhn outhp outhn ibh vocm lo hi hi lo lo hi ota2
xneth vdd 0 vinp vinn vrefp vrefn vcm vocm lo hi lo hi lo hi hi lo lo hi lo hi vocm vocm sumhp sumhn outhp outhn int2net

* Comparator inputs, about 20 fF each
ccip outip 0 20f
ccin outin 0 20f
cchp outhp 0 20f
cchn outhn 0 20f

* Loop break probes between each summing node and its OTA input
vtip xip sumip dc 0 ac 1
vtin xin sumin dc 0 ac -1
itip 0 xip dc 0 ac 0
itin 0 xin dc 0 ac 0
vthp xhp sumhp dc 0 ac 1
vthn xhn sumhn dc 0 ac -1
ithp 0 xhp dc 0 ac 0
ithn 0 xhn dc 0 ac 0

* DC paths, open in AC. Each summing node follows its output less a shift,
* which sets the output offset and keeps the inputs near VCM.
lfip outip fip 1e9
vsip fip sumin dc 0.25
lfin outin fin 1e9
vsin fin sumip dc 0.25
lfhp outhp fhp 1e9
vshp fhp sumhn dc 0.25
lfhn outhn fhn 1e9
vshn fhn sumhp dc 0.25

* The switched CMFB holds no DC state in a small-signal analysis. Its
* steady state (control node minus CMREF equals output CM minus VOCM) is
* imposed at DC through an inductor on the control node. The sense
* resistors carry no DC current, so their value only sets the AC load.
rcmip outip cmi 100meg
rcmin outin cmi 100meg
vlsi cmi cmi2 dc 0.15
lcmi cmi2 xoi.cmc 1e9
rcmhp outhp cmh 100meg
rcmhn outhn cmh 100meg
vlsh cmh cmh2 dc 0.15
lcmh cmh2 xoh.cmc 1e9

.control
set num_threads=1

* Set the CMFB steady state and the input shift, then solve at zero offset
op
let lsi = v(vocm) - v(xoi.cmref)
let lsh = v(vocm) - v(xoh.cmref)
alter vlsi dc = $&lsi
alter vlsh dc = $&lsh
let sh = v(vocm) - 0.30
alter vsip dc = $&sh
alter vsin dc = $&sh
alter vshp dc = $&sh
alter vshn dc = $&sh
let shp = sh + 0.25
let shn = sh - 0.25
set shiftp = $&shp
set shiftn = $&shn
op
let iota_ua = -i(vddi) * 1e6
let cm_mv = 1000 * ((v(outip) + v(outin)) / 2 - v(vocm))
let vin_v = (v(xip) + v(xin)) / 2
echo ota2_idd_ua = $&iota_ua
echo ota2_cm_offset_mv = $&cm_mv
echo ota2_vin_cm_v = $&vin_v

* Voltage injection
ac dec 40 10 10g
set vinject = $curplot
let av1i = (v(xip) - v(xin)) / 2
let ai1i = (i(vtip) - i(vtin)) / 2
let av1h = (v(xhp) - v(xhn)) / 2
let ai1h = (i(vthp) - i(vthn)) / 2
let again = (v(outip) - v(outin)) / (v(xip) - v(xin))
let tvi = -(v(sumip) - v(sumin)) / (v(xip) - v(xin))
let tvh = -(v(sumhp) - v(sumhn)) / (v(xhp) - v(xhn))
let tvdbi = vdb(tvi)
let tvdbh = vdb(tvh)
meas ac gain2_db find vdb(again) at=10
meas ac ugfvi when tvdbi = 0 fall=1
meas ac ugfvh when tvdbh = 0 fall=1

* Current injection
alter vtip ac = 0
alter vtin ac = 0
alter vthp ac = 0
alter vthn ac = 0
alter itip ac = 1
alter itin ac = -1
alter ithp ac = 1
alter ithn ac = -1
ac dec 40 10 10g
let av2i = (v(xip) - v(xin)) / 2
let ai2i = (i(vtip) - i(vtin)) / 2
let av2h = (v(xhp) - v(xhn)) / 2
let ai2h = (i(vthp) - i(vthn)) / 2

* Loop gain by Tian's method from the two injections
let ti = -1 / (1 - 1 / (2 * ({$vinject}.ai1i * av2i - {$vinject}.av1i * ai2i) + {$vinject}.av1i + ai2i))
let th = -1 / (1 - 1 / (2 * ({$vinject}.ai1h * av2h - {$vinject}.av1h * ai2h) + {$vinject}.av1h + ai2h))
let tdbi = vdb(ti)
let tdbh = vdb(th)
let phi = 180 / pi * cph(ti)
let phh = 180 / pi * cph(th)

* Phase margin at each crossover, from the phase at 1 kHz. Gate and switch
* leakage turn the phase below about 100 Hz, so 1 kHz is the reference.
meas ac ugfi when tdbi = 0 fall=1
meas ac ugfh when tdbh = 0 fall=1
meas ac phi0 find phi at=1k
meas ac phh0 find phh at=1k
meas ac phiu find phi at=ugfi
meas ac phhu find phh at=ugfh
let pm2_int_deg = 180 - (phi0 - phiu)
let pm2_hold_deg = 180 - (phh0 - phhu)
let pm2_deg = pm2_int_deg
if pm2_hold_deg < pm2_deg
  let pm2_deg = pm2_hold_deg
end
let ugf2_mhz = ugfi / 1e6
let ugf2_hold_mhz = ugfh / 1e6
let ugfv_ratio_int = {$vinject}.ugfvi / ugfi
let ugfv_ratio_hold = {$vinject}.ugfvh / ugfh
echo pm2_int_deg = $&pm2_int_deg
echo pm2_hold_deg = $&pm2_hold_deg
echo pm2_deg = $&pm2_deg
echo ugf2_mhz = $&ugf2_mhz
echo ugf2_hold_mhz = $&ugf2_hold_mhz
echo ugf_voltage_over_tian_int = $&ugfv_ratio_int
echo ugf_voltage_over_tian_hold = $&ugfv_ratio_hold

* Gain with the outputs offset by +0.25 V and -0.25 V per side
alter itip ac = 0
alter itin ac = 0
alter ithp ac = 0
alter ithn ac = 0
alter vtip ac = 1
alter vtin ac = -1
alter vsip dc = $shiftp
alter vsin dc = $shiftn
op
let outhi = v(outip) - v(outin)
echo out_hi_v = $&outhi
ac lin 1 10 10
let again = (v(outip) - v(outin)) / (v(xip) - v(xin))
let gain2_hi_db = vdb(again)
echo gain2_hi_db = $&gain2_hi_db
alter vsip dc = $shiftn
alter vsin dc = $shiftp
op
let outlo = v(outip) - v(outin)
echo out_lo_v = $&outlo
ac lin 1 10 10
let again = (v(outip) - v(outin)) / (v(xip) - v(xin))
let gain2_lo_db = vdb(again)
echo gain2_lo_db = $&gain2_lo_db
.endc

.end
