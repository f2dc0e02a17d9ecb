* Loop gain of both OTAs in their two networks

.param mode=1

* Supplies, one for each OTA so that its current can be read
vdd vdd 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}

* Bias cell powered up, mode from the run
vpd pds 0 0
rpd pds pd 1k
vmq mqs 0 {mode*vdd}
rmq mqs mq 1k
vmqb mqbs 0 {(1-mode)*vdd}
rmqb mqbs mqb 1k
xbias vdd 0 pd mq mqb ib1 ib2 vocm bgood bias
cbg bgood 0 10f

* Host side: VCM, references and a mid-scale input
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

* Phase lines held at DC, starting in P2 with the DAC on VREFP.
* The control block moves them to P1 for the second half of the run.
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp2e p2e 0 {vdd}
vdp dp 0 {vdd}
vdpb dpb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vstb strobe 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}

.include spice/int1.spice
.include spice/int2.spice

* First integrator, its outputs on the second integrator's C_12
xo1 vdd1 0 x1p x1n out1p out1n ib1 vocm p1 p1b p2 p2b lo hi ota1
xnet1 vdd 0 vinp vinn vrefp vrefn vcm p1 p1b p1e p2e dp dpb dn dnb lo sum1p sum1n out1p out1n int1net

* add int1's drawn wiring on OTA1
.include benches/ota1_wires.spice

* Second integrator into the comparator (INP from OUTN). With equal inputs
* and STROBE high the comparator rests at its balance point, where its input
* pair is in triode as when latched, so it loads OTA2 as in P2.
xo2 vdd2 0 x2p x2n out2p out2n ib2 vocm p1 p1b p2 p2b lo hi ota2
xnet2 vdd 0 vinp vinn vrefp vrefn vcm vocm p1 p1b p1e p2 p2b p2e dp dpb dn dnb lo hi out1p out1n sum2p sum2n out2p out2n int2net
xcomp vdd 0 out2n out2p strobe lo y yb comp

* Dacgate inputs on the comparator outputs, estimated
cy y 0 10f
cyb yb 0 10f

* Loop break probes between each summing node and its OTA input
vt1p x1p sum1p dc 0 ac 0
vt1n x1n sum1n dc 0 ac 0
it1p 0 x1p dc 0 ac 0
it1n 0 x1n dc 0 ac 0
vt2p x2p sum2p dc 0 ac 0
vt2n x2n sum2n dc 0 ac 0
it2p 0 x2p dc 0 ac 0
it2n 0 x2n dc 0 ac 0

* DC paths, open in AC. Each summing node follows the opposite output less
* a shift, which sets the differential output and keeps the inputs at VCM.
lf1p out1p f1p 1e9
vs1p f1p sum1n dc 0.25
lf1n out1n f1n 1e9
vs1n f1n sum1p dc 0.25
lf2p out2p f2p 1e9
vs2p f2p sum2n dc 0.25
lf2n out2n f2n 1e9
vs2n f2n sum2p dc 0.25

* The switched CMFB holds no DC state in a small-signal analysis, so its
* steady state (control node minus reference equals output CM minus VOCM)
* is imposed at DC through an inductor on the control node. Leakage into the
* control node flows in the sense resistors, and the control block takes
* their drop out of the shift. This path resonates with the control node below
* 100 Hz, so gains are read at 1 kHz.
rcm1p out1p cm1 100meg
rcm1n out1n cm1 100meg
vls1 cm1 cm1s dc 0.15
lcm1 cm1s xo1.cmc 1e9
rcm2p out2p cm2 100meg
rcm2n out2n cm2 100meg
vls2 cm2 cm2s dc 0.15
lcm2 cm2s xo2.cmc 1e9

* Output switch replicas, gates fully on, each passing 1 mV at the swept
* level: CMFB of both OTAs, C_12 of the second integrator, OTA reset
vsw sw 0 0.30
vmcm swcm sw dc -1m
xswcm_n sw hi swcm 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xswcm_p sw lo swcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vm12 sw12 sw dc -1m
xsw12_n sw hi sw12 0 sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xsw12_p sw lo sw12 vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vmrs swrs sw dc -1m
xswrs_n sw hi swrs 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xswrs_p sw lo swrs vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* The 1 Gohm shunt gives every node a DC path for the operating points,
* each of which ngspice starts afresh, and the tighter reltol keeps its
* homotopies on track. With a 1 Tohm shunt alone, the swing operating points
* at ss_cold failed every homotopy once the bias cell had its supply
* detector; with 1 Gohm alone one of the two modes still failed.
.options rshunt=1e9 reltol=1e-4

.control
set num_threads=1

* P2: the first OTA integrates, the second holds into the comparator
op
set vsup = $&v(vdd)
let sh = v(vocm) - 0.30
let shp = sh + 0.25
let shn = sh - 0.25
set sh = $&sh
set shp = $&shp
set shn = $&shn
alter vs1p dc = $sh
alter vs1n dc = $sh
alter vs2p dc = $sh
alter vs2n dc = $sh

* Set the CMFB steady state in two passes
op
let ls1 = v(vocm) - v(xo1.vbn) + v(cm1) - (v(out1p) + v(out1n)) / 2
let ls2 = v(vocm) - v(xo2.cmref) + v(cm2) - (v(out2p) + v(out2n)) / 2
alter vls1 dc = $&ls1
alter vls2 dc = $&ls2
op
let ls1 = v(vocm) - v(xo1.vbn) + v(cm1) - (v(out1p) + v(out1n)) / 2
let ls2 = v(vocm) - v(xo2.cmref) + v(cm2) - (v(out2p) + v(out2n)) / 2
alter vls1 dc = $&ls1
alter vls2 dc = $&ls2
op
let idd1_ua = -i(vdd1) * 1e6
let cm1_offset_mv = 1000 * ((v(out1p) + v(out1n)) / 2 - v(vocm))
echo idd1_ua = $&idd1_ua
echo cm1_offset_mv = $&cm1_offset_mv

* Inject at the first OTA: voltage, then current
alter vt1p ac = 1
alter vt1n ac = -1
ac dec 40 1k 10g
set v1p2 = $curplot
let av = (v(x1p) - v(x1n)) / 2
let ai = (i(vt1p) - i(vt1n)) / 2
let again = (v(out1p) - v(out1n)) / (v(x1p) - v(x1n))
meas ac gain1_db find vdb(again) at=1k
alter vt1p ac = 0
alter vt1n ac = 0
alter it1p ac = 1
alter it1n ac = -1
ac dec 40 1k 10g
set c1p2 = $curplot
let av = (v(x1p) - v(x1n)) / 2
let ai = (i(vt1p) - i(vt1n)) / 2
alter it1p ac = 0
alter it1n ac = 0

* Inject at the second OTA
alter vt2p ac = 1
alter vt2n ac = -1
ac dec 40 1k 10g
set v2p2 = $curplot
let av = (v(x2p) - v(x2n)) / 2
let ai = (i(vt2p) - i(vt2n)) / 2
alter vt2p ac = 0
alter vt2n ac = 0
alter it2p ac = 1
alter it2n ac = -1
ac dec 40 1k 10g
set c2p2 = $curplot
let av = (v(x2p) - v(x2n)) / 2
let ai = (i(vt2p) - i(vt2n)) / 2
alter it2p ac = 0
alter it2n ac = 0

* First OTA gain with its outputs 0.25 V above and below VOCM per side
alter vt1p ac = 1
alter vt1n ac = -1
alter vs1p dc = $shp
alter vs1n dc = $shn
op
let out1_hi_v = v(out1p) - v(out1n)
echo out1_hi_v = $&out1_hi_v
ac lin 1 1k 1k
let again = (v(out1p) - v(out1n)) / (v(x1p) - v(x1n))
let gain1_hi_db = vdb(again)
echo gain1_hi_db = $&gain1_hi_db
set gain1_hi = $&gain1_hi_db
alter vs1p dc = $shn
alter vs1n dc = $shp
op
let out1_lo_v = v(out1p) - v(out1n)
echo out1_lo_v = $&out1_lo_v
ac lin 1 1k 1k
let again = (v(out1p) - v(out1n)) / (v(x1p) - v(x1n))
let gain1_lo_db = vdb(again)
echo gain1_lo_db = $&gain1_lo_db
let gain1_swing_db = min(gain1_lo_db, $gain1_hi)
echo gain1_swing_db = $&gain1_swing_db
alter vt1p ac = 0
alter vt1n ac = 0
alter vs1p dc = $sh
alter vs1n dc = $sh

* P1: the first OTA holds into C_12, the second integrates, comparator reset
alter vp1 dc = $vsup
alter vp1b dc = 0
alter vp1e dc = $vsup
alter vp2 dc = 0
alter vp2b dc = $vsup
alter vp2e dc = 0
alter vdp dc = 0
alter vdpb dc = $vsup
alter vstb dc = 0
op
let ls1 = v(vocm) - v(xo1.vbn) + v(cm1) - (v(out1p) + v(out1n)) / 2
let ls2 = v(vocm) - v(xo2.cmref) + v(cm2) - (v(out2p) + v(out2n)) / 2
alter vls1 dc = $&ls1
alter vls2 dc = $&ls2
* With the drawn bias cell the operating points of P1 at ss_cold in slow
* mode, this one and those of the AC runs below, failed every homotopy at
* reltol = 1e-4; at 1e-5 they converge, to the solution that 1e-3 also
* gives for this one (2026-12-24)
option reltol=1e-5
op
let idd2_ua = -i(vdd2) * 1e6
let cm2_offset_mv = 1000 * ((v(out2p) + v(out2n)) / 2 - v(vocm))
echo idd2_ua = $&idd2_ua
echo cm2_offset_mv = $&cm2_offset_mv

* Inject at each OTA again
alter vt1p ac = 1
alter vt1n ac = -1
ac dec 40 1k 10g
set v1p1 = $curplot
let av = (v(x1p) - v(x1n)) / 2
let ai = (i(vt1p) - i(vt1n)) / 2
alter vt1p ac = 0
alter vt1n ac = 0
alter it1p ac = 1
alter it1n ac = -1
ac dec 40 1k 10g
set c1p1 = $curplot
let av = (v(x1p) - v(x1n)) / 2
let ai = (i(vt1p) - i(vt1n)) / 2
alter it1p ac = 0
alter it1n ac = 0

alter vt2p ac = 1
alter vt2n ac = -1
ac dec 40 1k 10g
set v2p1 = $curplot
let av = (v(x2p) - v(x2n)) / 2
let ai = (i(vt2p) - i(vt2n)) / 2
let again = (v(out2p) - v(out2n)) / (v(x2p) - v(x2n))
meas ac gain2_db find vdb(again) at=1k
alter vt2p ac = 0
alter vt2n ac = 0
alter it2p ac = 1
alter it2n ac = -1
ac dec 40 1k 10g
set c2p1 = $curplot
let av = (v(x2p) - v(x2n)) / 2
let ai = (i(vt2p) - i(vt2n)) / 2
alter it2p ac = 0
alter it2n ac = 0

* Second OTA gain over its swing
alter vt2p ac = 1
alter vt2n ac = -1
alter vs2p dc = $shp
alter vs2n dc = $shn
op
let out2_hi_v = v(out2p) - v(out2n)
echo out2_hi_v = $&out2_hi_v
ac lin 1 1k 1k
let again = (v(out2p) - v(out2n)) / (v(x2p) - v(x2n))
let gain2_hi_db = vdb(again)
echo gain2_hi_db = $&gain2_hi_db
set gain2_hi = $&gain2_hi_db
alter vs2p dc = $shn
alter vs2n dc = $shp
op
let out2_lo_v = v(out2p) - v(out2n)
echo out2_lo_v = $&out2_lo_v
ac lin 1 1k 1k
let again = (v(out2p) - v(out2n)) / (v(x2p) - v(x2n))
let gain2_lo_db = vdb(again)
echo gain2_lo_db = $&gain2_lo_db
let gain2_swing_db = min(gain2_lo_db, $gain2_hi)
echo gain2_swing_db = $&gain2_swing_db

* Loop gain by Tian's method, and the phase margin at each crossover. The
* unwrapped phase takes its branch from 1 kHz, where it lies within 15
* degrees of zero (leakage of the off switches gives lead there at ff_hot).
setplot $c1p2
let t = -1 / (1 - 1 / (2 * ({$v1p2}.ai * av - {$v1p2}.av * ai) + {$v1p2}.av + ai))
let tdb = vdb(t)
let tph = 180 / pi * cph(t)
meas ac ugf1i when tdb = 0 fall=1
meas ac ph1i_1k find tph at=1k
meas ac ph1i_u find tph at=$&ugf1i
let pm1_int_deg = 180 + ph1i_u - 360 * floor((ph1i_1k + 180) / 360)
let ugf1_int_mhz = ugf1i / 1e6
echo pm1_int_deg = $&pm1_int_deg
echo ugf1_int_mhz = $&ugf1_int_mhz
set pm1i = $&pm1_int_deg

setplot $c1p1
let t = -1 / (1 - 1 / (2 * ({$v1p1}.ai * av - {$v1p1}.av * ai) + {$v1p1}.av + ai))
let tdb = vdb(t)
let tph = 180 / pi * cph(t)
meas ac ugf1h when tdb = 0 fall=1
meas ac ph1h_1k find tph at=1k
meas ac ph1h_u find tph at=$&ugf1h
let pm1_hold_deg = 180 + ph1h_u - 360 * floor((ph1h_1k + 180) / 360)
let ugf1_hold_mhz = ugf1h / 1e6
echo pm1_hold_deg = $&pm1_hold_deg
echo ugf1_hold_mhz = $&ugf1_hold_mhz
let pm1_deg = min(pm1_hold_deg, $pm1i)
echo pm1_deg = $&pm1_deg

setplot $c2p1
let t = -1 / (1 - 1 / (2 * ({$v2p1}.ai * av - {$v2p1}.av * ai) + {$v2p1}.av + ai))
let tdb = vdb(t)
let tph = 180 / pi * cph(t)
meas ac ugf2i when tdb = 0 fall=1
meas ac ph2i_1k find tph at=1k
meas ac ph2i_u find tph at=$&ugf2i
let pm2_int_deg = 180 + ph2i_u - 360 * floor((ph2i_1k + 180) / 360)
let ugf2_int_mhz = ugf2i / 1e6
echo pm2_int_deg = $&pm2_int_deg
echo ugf2_int_mhz = $&ugf2_int_mhz
set pm2i = $&pm2_int_deg

setplot $c2p2
let t = -1 / (1 - 1 / (2 * ({$v2p2}.ai * av - {$v2p2}.av * ai) + {$v2p2}.av + ai))
let tdb = vdb(t)
let tph = 180 / pi * cph(t)
meas ac ugf2h when tdb = 0 fall=1
meas ac ph2h_1k find tph at=1k
meas ac ph2h_u find tph at=$&ugf2h
let pm2_hold_deg = 180 + ph2h_u - 360 * floor((ph2h_1k + 180) / 360)
let ugf2_hold_mhz = ugf2h / 1e6
echo pm2_hold_deg = $&pm2_hold_deg
echo ugf2_hold_mhz = $&ugf2_hold_mhz
let pm2_deg = min(pm2_hold_deg, $pm2i)
echo pm2_deg = $&pm2_deg

* Output switch on-resistance over 0.30 to 0.85 V
dc vsw 0.30 0.85 0.01
let rcm = 1e-6 / abs(i(vmcm))
let r12 = 1e-6 / abs(i(vm12))
let rrs = 1e-6 / abs(i(vmrs))
let ron_cmfb_kohm = vecmax(rcm)
let ron_c12_kohm = vecmax(r12)
let ron_rst_kohm = vecmax(rrs)
echo ron_cmfb_kohm = $&ron_cmfb_kohm
echo ron_c12_kohm = $&ron_c12_kohm
echo ron_rst_kohm = $&ron_rst_kohm

* Worst of the three and the level where it occurs
let worst = rcm
set worst_name = cmfb
if ron_c12_kohm > vecmax(worst)
  let worst = r12
  set worst_name = c12
end
if ron_rst_kohm > vecmax(worst)
  let worst = rrs
  set worst_name = reset
end
let ron_out_max_kohm = vecmax(worst)
let level = v(sw)
let k = 0
let ron_out_max_level_v = 0
while k < length(worst)
  if worst[k] >= ron_out_max_kohm
    let ron_out_max_level_v = level[k]
  end
  let k = k + 1
end
echo ron_out_max_kohm = $&ron_out_max_kohm
echo ron_out_max_level_v = $&ron_out_max_level_v
echo "Highest output switch resistance in the $worst_name switch"
.endc

.end
