* Both integrators after their full-scale steps

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 500n}
.param gap=2n
.param lead=0.5n
.param edge=100p
.param t0=300n
* The input steps to +FS in cycle 4. With the DAC alternating from +FS in
* cycle 0, the second integrator takes x - y = 2 FS through C_FF in P1 of
* cycle 4 and the first takes 2 FS in P2 of cycle 5.
.param kstep=4
.param tstep={t0 + (kstep - 1) * tclk + 0.75 * tclk}
.csparam step2_start={t0 + kstep * tclk}
.csparam step2_stop={t0 + kstep * tclk + tclk / 2 - gap - lead - edge}
.csparam step1_start={t0 + (kstep + 1.5) * tclk}
.csparam step1_stop={t0 + (kstep + 2) * tclk - gap - lead - edge}
.csparam tstop_c={t0 + (kstep + 2) * tclk}
.csparam tmax_c={tclk / 2000}
.options method=gear reltol=1e-4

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

* Host side: input step, references and common mode
vcms vcms 0 0.30
rvcm vcms vcm 20
cvcm vcm 0 100p
vrefps vrefps 0 0.55
rrefp vrefps vrefp 20
crefp vrefp 0 100p
vrefns vrefns 0 0.05
rrefn vrefns vrefn 20
crefn vrefn 0 100p
vinps vinps 0 pwl(0 0.30 {tstep} 0.30 {tstep + edge} 0.55)
rinp vinps vinp 500
cinp vinp 0 1p
vinns vinns 0 pwl(0 0.30 {tstep} 0.30 {tstep + edge} 0.05)
rinn vinns vinn 500
cinn vinn 0 1p

* Reset until 200 ns, then P1 from t0 with early phases and a gap
vrst rsts 0 pwl(0 {vdd} 200n {vdd} {200n + edge} 0)
vrstb rstbs 0 pwl(0 0 200n 0 {200n + edge} {vdd})
vp1 p1s 0 pulse(0 {vdd} {t0} {edge} {edge} {tclk/2 - gap - edge} {tclk})
vp1b p1bs 0 pulse({vdd} 0 {t0} {edge} {edge} {tclk/2 - gap - edge} {tclk})
vp1e p1es 0 pulse(0 {vdd} {t0} {edge} {edge} {tclk/2 - gap - lead - edge} {tclk})
vp1eb p1ebs 0 pulse({vdd} 0 {t0} {edge} {edge} {tclk/2 - gap - lead - edge} {tclk})
vp2 p2s 0 pulse(0 {vdd} {t0 + tclk/2} {edge} {edge} {tclk/2 - gap - edge} {tclk})
vp2b p2bs 0 pulse({vdd} 0 {t0 + tclk/2} {edge} {edge} {tclk/2 - gap - edge} {tclk})
vp2e p2es 0 pulse(0 {vdd} {t0 + tclk/2} {edge} {edge} {tclk/2 - gap - lead - edge} {tclk})
vp2eb p2ebs 0 pulse({vdd} 0 {t0 + tclk/2} {edge} {edge} {tclk/2 - gap - lead - edge} {tclk})
vdp dps 0 pulse(0 {vdd} {t0 + tclk/2} {edge} {edge} {tclk/2 - gap - edge} {2*tclk})
vdpb dpbs 0 pulse({vdd} 0 {t0 + tclk/2} {edge} {edge} {tclk/2 - gap - edge} {2*tclk})
vdn dns 0 pulse(0 {vdd} {t0 + 1.5*tclk} {edge} {edge} {tclk/2 - gap - edge} {2*tclk})
vdnb dnbs 0 pulse({vdd} 0 {t0 + 1.5*tclk} {edge} {edge} {tclk/2 - gap - edge} {2*tclk})
vstb stbs 0 pulse({vdd} 0 {t0} {edge} {edge} {tclk/2 - gap - lead - edge} {tclk})
rrst rsts rst 50
rrstb rstbs rstb 50
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1e p1es p1e 50
rp1eb p1ebs p1eb 50
rp2 p2s p2 50
rp2b p2bs p2b 50
rp2e p2es p2e 50
rp2eb p2ebs p2eb 50
rdp dps dp 50
rdpb dpbs dpb 50
rdn dns dn 50
rdnb dnbs dnb 50
rstb stbs strobe 50

* Both integrators and the comparator as OTA2's load
.include spice/int1.spice
.include spice/int2.spice
xint1 vdd 0 vinp vinn vrefp vrefn vcm vocm ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb
+ out1p out1n int1
xint2 vdd 0 vinp vinn vrefp vrefn vcm vocm ib2 p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb
+ out1p out1n out2p out2n int2
xcomp vdd 0 out2n out2p strobe rst y yb comp
cy y 0 10f
cyb yb 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1p) v(out1n) v(out2p) v(out2n)
tran $&tmax_c $&tstop_c 0 $&tmax_c
wrdata slew.dat v(out1p) v(out1n) v(out2p) v(out2n)
echo step1_start = $&step1_start
echo step1_stop = $&step1_stop
echo step2_start = $&step2_start
echo step2_stop = $&step2_stop
.endc

.end
