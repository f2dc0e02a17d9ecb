* Comparator offset by an input staircase up and down

.param mode=1
.param tclk={mode > 0.5 ? 62.5n : 500n}
.param t0=100n
.param edge=100p
* 41 levels from -1 mV to +1 mV, then the same down again
.param vlow=-1m
.param vstep=50u
.param levels=41
.csparam t0_c={t0}
.csparam tclk_c={tclk}
.csparam levels_c={levels}
.csparam tstop_c={t0 + 2 * levels * tclk}
.csparam tmax_c={tclk / 500}
.options method=gear reltol=1e-4

* Supply through the host's bond wire and decoupling
vdds vdds 0 {vdd}
rvdd vdds vdd 0.5
cvdd vdd 0 200p

* Bias cell for VOCM, the comparator's input common mode
vpd pds 0 0
rpd pds pd 1k
vmq mqs 0 {mode*vdd}
rmq mqs mq 1k
vmqb mqbs 0 {(1-mode)*vdd}
rmqb mqbs mqb 1k
xbias vdd 0 pd mq mqb ib1 ib2 vocm bgood bias
cbg bgood 0 10f
xib1 ib1 ib1 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

* Staircase: level k in cycle k, changed while the comparator is in reset
bvd vd 0 v = {vlow} + {vstep} * (floor((time - {t0}) / {tclk}) < {levels} ? max(floor((time - {t0}) / {tclk}), 0) : 2 * {levels} - 1 - floor((time - {t0}) / {tclk}))
einp inps vocm vd 0 0.5
einn inns vocm vd 0 -0.5
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 0.3p
cinn inn 0 0.3p

* Strobe high in the second half of each cycle
vstb stbs 0 pulse(0 {vdd} {t0 + tclk/2} {edge} {edge} {tclk/2 - 2*edge} {tclk})
rstb stbs strobe 50
vrst rst 0 0

xcomp vdd 0 inp inn strobe rst y yb comp
cy y 0 10f
cyb yb 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(y) v(yb) v(inp) v(inn) v(strobe)
tran $&tmax_c $&tstop_c 0 $&tmax_c
wrdata comp_vos.dat v(y) v(yb) v(inp) v(inn)
echo t0 = $&t0_c
echo tclk = $&tclk_c
echo levels = $&levels_c
.endc

.end
