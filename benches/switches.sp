* Switch on-resistance over the low passed range
.param mode=1

* Supply and bias cell, powered up, mode from the run
vdd vdd 0 {vdd}
vpd pds 0 0
rpd pds pd 1k
vmq mqs 0 {mode*vdd}
rmq mqs mq 1k
vmqb mqbs 0 {(1-mode)*vdd}
rmqb mqbs mqb 1k
xbias vdd 0 pd mq mqb ib1 ib2 vocm bgood bias
cbg bgood 0 10f

* Gate levels and the host's VCM and VREFP
vlo lo 0 0
vhi hi 0 {vdd}
vcm vcm 0 0.30
vrefp vrefp 0 0.55

* Both OTAs held in reset, inputs at VCM. Their CMFB references (VBN in
* ota1, CMREF in ota2) come from the bias alone, so they read as in a run.
xo1 vdd 0 vcm vcm o1p o1n ib1 vocm lo hi lo hi hi lo ota1
xo2 vdd 0 vcm vcm o2p o2n ib2 vocm lo hi lo hi hi lo ota2

* Replicas, gates fully on, each passing 1 mV at the swept level
vsw sw 0 0.30

* int1 input gate
vmin1 swin1 sw dc -1m
xin1_n sw hi swin1 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xin1_p sw lo swin1 vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1

* int2 C_FF input gate
vmin2 swin2 sw dc -1m
xin2_n sw hi swin2 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xin2_p sw lo swin2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* int1 DAC gates: VREFP with its well at VREFP, and VREFN
vmdp1 swdp1 sw dc -1m
xdp1_n sw hi swdp1 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xdp1_p sw lo swdp1 vrefp sg13_lv_pmos w=20u l=0.13u ng=4 m=1
vmdn1 swdn1 sw dc -1m
xdn1 sw hi swdn1 0 sg13_lv_nmos w=10u l=0.13u ng=2 m=1

* int2 DAC gates: VREFP and VREFN
vmdp2 swdp2 sw dc -1m
xdp2_n sw hi swdp2 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xdp2_p sw lo swdp2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
vmdn2 swdn2 sw dc -1m
xdn2 sw hi swdn2 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* CMFB sense side (XM30, XM33, XM36 and their twins)
vmcs swcs sw dc -1m
xcs_n sw hi swcs 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
xcs_p sw lo swcs vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* CMFB output reset (XM39, XM50)
vmcr swcr sw dc -1m
xcr_n sw hi swcr 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcr_p sw lo swcr vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1

* CMFB control side (XM32, XM35, XM38 and their twins), NMOS alone
vmcc swcc sw dc -1m
xcc sw hi swcc 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* Control-side switch into each OTA's sense capacitor, for the time constant.
* The level source is set to the OTA's reference, and a 10 mV step follows.
vlev1 lev1 0 0.5
vstep1 drv1 lev1 pulse(-10m 0 1n 10p 10p 1 2)
xtc1 drv1 hi cap1 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcap1 cap1 0 cap_cmim w=6.3u l=6.3u m=1
vlev2 lev2 0 0.5
vstep2 drv2 lev2 pulse(-10m 0 1n 10p 10p 1 2)
xtc2 drv2 hi cap2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xcap2 cap2 0 cap_cmim w=7u l=7u m=1

.options method=gear reltol=1e-4

.control
set num_threads=1

* Read the CMFB references
op
let vbn_v = v(xo1.vbn)
let cmref_v = v(xo2.cmref)
echo vbn_v = $&vbn_v
echo cmref_v = $&cmref_v
set vbn = $&vbn_v
set cmref = $&cmref_v

* Sweep the passed level over 0.05 to 0.60 V
dc vsw 0.05 0.60 0.01
let level = v(sw)
let r_in1 = 1e-6 / abs(i(vmin1))
let r_in2 = 1e-6 / abs(i(vmin2))
let r_dp1 = 1e-6 / abs(i(vmdp1))
let r_dn1 = 1e-6 / abs(i(vmdn1))
let r_dp2 = 1e-6 / abs(i(vmdp2))
let r_dn2 = 1e-6 / abs(i(vmdn2))
let r_cs = 1e-6 / abs(i(vmcs))
let r_cr = 1e-6 / abs(i(vmcr))
let r_cc = 1e-6 / abs(i(vmcc))

* Print each family at the ends, at VCM, at 0.50 and 0.55 V, and at its worst
let last = length(level) - 1
if abs(level[25] - 0.30) > 1m | abs(level[45] - 0.50) > 1m | abs(level[50] - 0.55) > 1m
  echo "error: the sweep grid misses 0.30, 0.50 or 0.55 V"
  quit 1
end
foreach name in1 in2 dp1 dn1 dp2 dn2 cs cr cc
  let r = r_{$name}
  let at005 = r[0]
  let at030 = r[25]
  let at050 = r[45]
  let at055 = r[50]
  let at060 = r[last]
  let worst = vecmax(r)
  echo ron_{$name}_005_kohm = $&at005
  echo ron_{$name}_030_kohm = $&at030
  echo ron_{$name}_050_kohm = $&at050
  echo ron_{$name}_055_kohm = $&at055
  echo ron_{$name}_060_kohm = $&at060
  echo ron_{$name}_max_kohm = $&worst
end

* Control-side resistance at each OTA's own reference
alter vsw dc = $vbn
op
let ron_cc_vbn_kohm = 1e-6 / abs(i(vmcc))
echo ron_cc_vbn_kohm = $&ron_cc_vbn_kohm
alter vsw dc = $cmref
op
let ron_cc_cmref_kohm = 1e-6 / abs(i(vmcc))
echo ron_cc_cmref_kohm = $&ron_cc_cmref_kohm

* Step each sense capacitor through its switch at the reference level
alter vlev1 dc = $vbn
alter vlev2 dc = $cmref
tran 10p 300n 0 50p
let err1 = v(cap1) - v(lev1)
let err2 = v(cap2) - v(lev2)
let t1 = 0
let t2 = 0
meas tran t1 when err1 = -3.679m rise=1 td=1n
meas tran t2 when err2 = -3.679m rise=1 td=1n
if t1 < 1n | t2 < 1n
  echo "error: a sense capacitor did not settle to 1/e in 300 ns"
  quit 1
end
let tau_cmfb1_ns = (t1 - 1n) * 1e9
let tau_cmfb2_ns = (t2 - 1n) * 1e9
echo tau_cmfb1_ns = $&tau_cmfb1_ns
echo tau_cmfb2_ns = $&tau_cmfb2_ns
.endc

.end
