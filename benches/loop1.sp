* First OTA loop gain in its integrating and hold networks

.param mode=1

* Supplies, one for each OTA so that its current can be read
vddi vddi 0 {vdd}
vddh vddh 0 {vdd}
vdd vdd 0 {vdd}

* Bias cell, powered up, mode from the run. IB1 feeds the OTA in the
* integrating network and IB2 the one in the hold network.
vpd pds 0 0
rpd pds pd 1k
vmq mqs 0 {mode*vdd}
rmq mqs mq 1k
vmqb mqbs 0 {(1-mode)*vdd}
rmqb mqbs mqb 1k
xbias vdd 0 pd mq mqb ibi ibh vocm bgood bias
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

* Switch gates held at DC: high and low rails
vhi hi 0 {vdd}
vlo lo 0 0

.include spice/int1.spice

* Integrating network (P2, DAC at VREFP on the positive side)
xoi vddi 0 xip xin outip outin ibi vocm lo hi hi lo lo hi ota1
xneti vdd 0 vinp vinn vrefp vrefn vcm lo hi lo hi hi lo lo hi lo sumip sumin outip outin int1net

* Hold network (P1, C_S1 back on VCM, C_12 on the output)
xoh vddh 0 xhp xhn outhp outhn ibh vocm hi lo lo hi lo hi ota1
xneth vdd 0 vinp vinn vrefp vrefn vcm hi lo hi lo lo hi lo hi lo sumhp sumhn outhp outhn int1net

* C_12 of the second integrator on each network, in the state of its phase:
* in P2 the bottom plate sits on VOCM, in P1 it follows the output and the top
* plate sits on the second virtual ground (VCM through 300 ohm)
vvg vgs 0 0.30
rvg vgs vg 300
xc12ip t12ip b12ip cap_cmim w=25.77u l=25.77u m=1
xc12in t12in b12in cap_cmim w=25.77u l=25.77u m=1
xs12oip b12ip lo outip 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12oipp b12ip hi outip vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12oin b12in lo outin 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12oinp b12in hi outin vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12vip b12ip hi vocm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12vipp b12ip lo vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12vin b12in hi vocm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12vinp b12in lo vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12gip t12ip lo vg 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12gin t12in lo vg 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12cip t12ip hi vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12cin t12in hi vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xc12hp t12hp b12hp cap_cmim w=25.77u l=25.77u m=1
xc12hn t12hn b12hn cap_cmim w=25.77u l=25.77u m=1
xs12ohp b12hp hi outhp 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12ohpp b12hp lo outhp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12ohn b12hn hi outhn 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12ohnp b12hn lo outhn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12vhp b12hp lo vocm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12vhpp b12hp hi vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12vhn b12hn lo vocm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12vhnp b12hn hi vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12ghp t12hp hi vg 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12ghn t12hn hi vg 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12chp t12hp lo vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12chn t12hn lo vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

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
* which sets the differential output offset and keeps the inputs at VCM.
lfip outip fip 1e9
vsip fip sumin dc 0.25
lfin outin fin 1e9
vsin fin sumip dc 0.25
lfhp outhp fhp 1e9
vshp fhp sumhn dc 0.25
lfhn outhn fhn 1e9
vshn fhn sumhp dc 0.25

* The switched CMFB holds no DC state in a small-signal analysis. Its
* steady state (control node minus reference equals output CM minus VOCM)
* is imposed at DC through an inductor on the control node.
rcmip outip cmi 10meg
rcmin outin cmi 10meg
vlsi cmi cmi2 dc 0.15
lcmi cmi2 xoi.cmc 1e9
rcmhp outhp cmh 10meg
rcmhn outhn cmh 10meg
vlsh cmh cmh2 dc 0.15
lcmh cmh2 xoh.cmc 1e9

* Output switch replicas for on-resistance: CMFB (1u/1u and 2u/0.13u) and
* reset (2u/1u and 2u/0.13u), conducting 1 mV at the swept level
vsw sw 0 0.3
vmc swc sw dc -1m
xswcn sw hi swc 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xswcp sw lo swc vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vmr swr sw dc -1m
xswrn sw hi swr 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xswrp sw lo swr vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

.control
set num_threads=1

* Set the CMFB steady state from the reference, then solve at zero offset
op
let lsi = v(vocm) - v(xoi.vbn)
let lsh = v(vocm) - v(xoh.vbn)
alter vlsi dc = $&lsi
alter vlsh dc = $&lsh
let shi = v(vocm) - 0.30
let shh = v(vocm) - 0.30
alter vsip dc = $&shi
alter vsin dc = $&shi
alter vshp dc = $&shh
alter vshn dc = $&shh
let shp = shi + 0.25
let shn = shi - 0.25
set shiftp = $&shp
set shiftn = $&shn
op
let idd_ua = -i(vddi) * 1e6
let cm_mv = 1000 * ((v(outip) + v(outin)) / 2 - v(vocm))
echo idd_ua = $&idd_ua
echo cm1_offset_mv = $&cm_mv

* Voltage then current injection
ac dec 40 1k 10g
set vinject = $curplot
let av1i = (v(xip) - v(xin)) / 2
let ai1i = (i(vtip) - i(vtin)) / 2
let av1h = (v(xhp) - v(xhn)) / 2
let ai1h = (i(vthp) - i(vthn)) / 2
let again = (v(outip) - v(outin)) / (v(xip) - v(xin))
meas ac gain1_db find vdb(again) at=1k
echo gain1_db = $&gain1_db
alter vtip ac = 0
alter vtin ac = 0
alter vthp ac = 0
alter vthn ac = 0
alter itip ac = 1
alter itin ac = -1
alter ithp ac = 1
alter ithn ac = -1
ac dec 40 1k 10g
let av2i = (v(xip) - v(xin)) / 2
let ai2i = (i(vtip) - i(vtin)) / 2
let av2h = (v(xhp) - v(xhn)) / 2
let ai2h = (i(vthp) - i(vthn)) / 2
let ti = -1 / (1 - 1 / (2 * ({$vinject}.ai1i * av2i - {$vinject}.av1i * ai2i) + {$vinject}.av1i + ai2i))
let th = -1 / (1 - 1 / (2 * ({$vinject}.ai1h * av2h - {$vinject}.av1h * ai2h) + {$vinject}.av1h + ai2h))
let tdbi = vdb(ti)
let tdbh = vdb(th)
let phi = 180 / pi * cph(ti)
let phh = 180 / pi * cph(th)

* Phase margin at each crossover. The phase is unwrapped from 1 kHz, where
* it must lie near zero for negative feedback; leakage of the off switches
* at the summing nodes adds a few degrees of lead there at ff_hot.
meas ac ugfi when tdbi = 0 fall=1
meas ac ugfh when tdbh = 0 fall=1
meas ac phi0 find phi at=1k
meas ac phh0 find phh at=1k
meas ac phiu find phi at=$&ugfi
meas ac phhu find phh at=$&ugfh
let pm1_int_deg = 180 + phiu - 360 * floor((phi0 + 180) / 360)
let pm1_hold_deg = 180 + phhu - 360 * floor((phh0 + 180) / 360)
let pm1_deg = pm1_int_deg
if pm1_hold_deg < pm1_deg
  let pm1_deg = pm1_hold_deg
end
let ugf1_mhz = ugfi / 1e6
let ugf1_hold_mhz = ugfh / 1e6
echo phase_1k_int_deg = $&phi0
echo phase_1k_hold_deg = $&phh0
echo pm1_int_deg = $&pm1_int_deg
echo pm1_hold_deg = $&pm1_hold_deg
echo pm1_deg = $&pm1_deg
echo ugf1_mhz = $&ugf1_mhz
echo ugf1_hold_mhz = $&ugf1_hold_mhz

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
ac lin 1 1k 1k
let again = (v(outip) - v(outin)) / (v(xip) - v(xin))
let gain1_hi_db = vdb(again)
echo gain1_hi_db = $&gain1_hi_db
alter vsip dc = $shiftn
alter vsin dc = $shiftp
op
let outlo = v(outip) - v(outin)
echo out_lo_v = $&outlo
ac lin 1 1k 1k
let again = (v(outip) - v(outin)) / (v(xip) - v(xin))
let gain1_lo_db = vdb(again)
echo gain1_lo_db = $&gain1_lo_db

* Output switch on-resistance over 0.30 to 0.85 V
dc vsw 0.30 0.85 0.05
let rc = 1e-6 / abs(i(vmc))
let rr = 1e-6 / abs(i(vmr))
let ron_cmfb_kohm = vecmax(rc)
let ron_rst_kohm = vecmax(rr)
echo ron_cmfb_kohm = $&ron_cmfb_kohm
echo ron_rst_kohm = $&ron_rst_kohm
.endc

.end
