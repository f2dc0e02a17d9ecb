bias cell start-up, wake-up and supply current
.param mode=1

* supplies, one per instance so that each current can be read
vdda vdda 0 {vdd}
vddr vddr 0 pwl(0 0 0.1u 0 10.1u {vdd})
vddf vddf 0 {vdd}
vdds vdds 0 {vdd}

* power-down held 1 us, released with a 150 ps edge, and asserted again at 16 us
vpd pd_src 0 pwl(0 {vdd} 1u {vdd} 1.00015u 0 16u 0 16.00015u {vdd})
rpd pd_src pda 1k
rpdr pdr 0 1k
rpdf pdf 0 1k
rpds pds 0 1k

* mode inputs from the corner's mode
vmq mq_src 0 {mode*vdd}
vmqb mqb_src 0 {(1-mode)*vdd}
rmq mq_src mqa 1k
rmqb mqb_src mqba 1k
rmqr1 mqr vddr {1k + (1-mode)*1e12}
rmqr0 mqr 0 {1k + mode*1e12}
rmqbr1 mqbr vddr {1k + mode*1e12}
rmqbr0 mqbr 0 {1k + (1-mode)*1e12}
rmqf vddf mqf 1k
rmqbf mqbf 0 1k
rmqs mqs 0 1k
rmqbs vdds mqbs 1k

* instances: wake from power-down, supply ramp, fast and slow idle
xa vdda 0 pda mqa mqba iba1 iba2 vocma bgooda bias
xr vddr 0 pdr mqr mqbr ibr1 ibr2 vocmr bgoodr bias
xf vddf 0 pdf mqf mqbf ibf1 ibf2 vocmf bgoodf bias
xs vdds 0 pds mqs mqbs ibs1 ibs2 vocms bgoods bias

* loads: the OTAs' IB diodes, VOCM wiring and switched capacitors
.subckt ibload vdd ib
xm d d vdd vdd sg13_lv_pmos w=4u l=1u ng=2 m=1
vam d ib 0
.ends
.subckt vocmload vocm
xc vocm 0 cap_cmim w=45u l=45u m=1
.ends
.subckt bgoodload bg
xc bg 0 cap_cmim w=7u l=7u m=1
.ends
xla1 vdda iba1 ibload
xla2 vdda iba2 ibload
xlr1 vddr ibr1 ibload
xlr2 vddr ibr2 ibload
xlf1 vddf ibf1 ibload
xlf2 vddf ibf2 ibload
xls1 vdds ibs1 ibload
xls2 vdds ibs2 ibload
xlva vocma vocmload
xlvr vocmr vocmload
xlvf vocmf vocmload
xlvs vocms vocmload
xlba bgooda bgoodload
xlbr bgoodr bgoodload
xlbf bgoodf bgoodload
xlbs bgoods bgoodload

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 16.1u 0 2n

* final values of the woken instance
meas tran ia1_end avg i(v.xla1.vam) from=15u to=16u
meas tran ia2_end avg i(v.xla2.vam) from=15u to=16u
meas tran vocm_end avg v(vocma) from=15u to=16u
meas tran ia1_05 find i(v.xla1.vam) at=1.5u
meas tran ia2_05 find i(v.xla2.vam) at=1.5u
meas tran ia1_15 find i(v.xla1.vam) at=2.5u
meas tran ia2_15 find i(v.xla2.vam) at=2.5u
meas tran vocm_05 find v(vocma) at=1.5u
meas tran vocm_15 find v(vocma) at=2.5u
meas tran vdd_a find v(vdda) at=16u
meas tran t_bgood when v(bgooda)=0.5*vdd_a rise=1 td=1.001u
meas tran t_bgood_off when v(bgooda)=0.5*vdd_a fall=1 td=16u

* error at the moment bias-good rises
meas tran ia1_bg find i(v.xla1.vam) at=t_bgood
meas tran ia2_bg find i(v.xla2.vam) at=t_bgood

* ramped instance
meas tran ir1_15 find i(v.xlr1.vam) at=11.6u
meas tran ir2_15 find i(v.xlr2.vam) at=11.6u

* supply currents
meas tran ipd avg i(vdda) from=0.5u to=0.95u
meas tran ifast avg i(vddf) from=15u to=16u
meas tran islow avg i(vdds) from=15u to=16u

let err05 = 100*max(abs(ia1_05/ia1_end - 1), abs(ia2_05/ia2_end - 1))
let err15 = 100*max(abs(ia1_15/ia1_end - 1), abs(ia2_15/ia2_end - 1))
let errbg = 100*max(abs(ia1_bg/ia1_end - 1), abs(ia2_bg/ia2_end - 1))
* The ramped instance is judged against the woken one, so a core that never
* started reads 100 % rather than 0/0.
let errramp = 100*max(abs(ir1_15/ia1_end - 1), abs(ir2_15/ia2_end - 1))
let ib1 = 1e6*ia1_end
let ib2 = 1e6*ia2_end
let vocm_err05 = 1e3*abs(vocm_05 - vocm_end)
let vocm_err15 = 1e3*abs(vocm_15 - vocm_end)
let bgood = 1e9*(t_bgood - 1u)
let bgood_off = 1e9*(t_bgood_off - 16u)
let ipd = -1e6*ipd
let ifast = -1e6*ifast
let islow = -1e6*islow
echo "ib1_ua = $&ib1"
echo "ib2_ua = $&ib2"
echo "vocm_v = $&vocm_end"
echo "vocm_err_05_mv = $&vocm_err05"
echo "vocm_err_15_mv = $&vocm_err15"
echo "bias_err_05_pct = $&err05"
echo "bias_err_15_pct = $&err15"
echo "bias_err_bgood_pct = $&errbg"
echo "bgood_ns = $&bgood"
echo "bgood_fall_ns = $&bgood_off"
echo "ramp_bias_err_pct = $&errramp"
echo "i_pd_ua = $&ipd"
echo "i_fast_ua = $&ifast"
echo "i_slow_ua = $&islow"
.endc
.end
