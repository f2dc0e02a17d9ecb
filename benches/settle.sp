* First integrator settling after a full-scale step

.param mode=1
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

* IB2 into the second OTA's reference diode
xib2 ib2 ib2 vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1

* Host side: input driver, references and common mode with decoupling
vcms vcms 0 0.30
rvcm vcms vcm 20
cvcm vcm 0 100p
vrefps vrefps 0 0.55
rrefp vrefps vrefp 20
crefp vrefp 0 100p
vrefns vrefns 0 0.05
rrefn vrefns vrefn 20
crefn vrefn 0 100p
vinps vinps 0 pwl(0 0.30 769n 0.30 769.1n 0.55)
rinp vinps vinp 500
cinp vinp 0 1p
vinns vinns 0 pwl(0 0.30 769n 0.30 769.1n 0.05)
rinn vinns vinn 500
cinn vinn 0 1p

* Phases with 100 ps edges through 50 ohm drivers. Reset ends at 200 ns and
* the clock starts at 300 ns. Eight cycles with zero input and the DAC
* alternating bring the output back to zero with the CMFB running, then the
* ninth cycle samples +FS in P1 and integrates with the DAC at -FS in a
* 300 ns P2.
* P1 and P1E are held through reset so that every capacitor plate has a DC
* path at the operating point. They open just before reset ends.
vrst rsts 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)
vrstb rstbs 0 pwl(0 0 200n 0 200.1n {vdd})
vp1 p1s 0 pwl(
+ 0n {vdd} 199.5n {vdd} 199.6n 0
+ 300n 0 300.1n {vdd} 330n {vdd} 330.1n 0 362.5n 0
+ 362.6n {vdd} 392.5n {vdd} 392.6n 0 425n 0 425.1n {vdd} 455n {vdd}
+ 455.1n 0 487.5n 0 487.6n {vdd} 517.5n {vdd} 517.6n 0 550n 0
+ 550.1n {vdd} 580n {vdd} 580.1n 0 612.5n 0 612.6n {vdd} 642.5n {vdd}
+ 642.6n 0 675n 0 675.1n {vdd} 705n {vdd} 705.1n 0 737.5n 0
+ 737.6n {vdd} 767.5n {vdd} 767.6n 0 800n 0 800.1n {vdd} 830n {vdd}
+ 830.1n 0)
vp1b p1bs 0 pwl(
+ 0n 0 199.5n 0 199.6n {vdd}
+ 300n {vdd} 300.1n 0 330n 0 330.1n {vdd} 362.5n {vdd}
+ 362.6n 0 392.5n 0 392.6n {vdd} 425n {vdd} 425.1n 0 455n 0
+ 455.1n {vdd} 487.5n {vdd} 487.6n 0 517.5n 0 517.6n {vdd} 550n {vdd}
+ 550.1n 0 580n 0 580.1n {vdd} 612.5n {vdd} 612.6n 0 642.5n 0
+ 642.6n {vdd} 675n {vdd} 675.1n 0 705n 0 705.1n {vdd} 737.5n {vdd}
+ 737.6n 0 767.5n 0 767.6n {vdd} 800n {vdd} 800.1n 0 830n 0
+ 830.1n {vdd})
vp1e p1es 0 pwl(
+ 0n {vdd} 199n {vdd} 199.1n 0
+ 300n 0 300.1n {vdd} 329.5n {vdd} 329.6n 0 362.5n 0
+ 362.6n {vdd} 392n {vdd} 392.1n 0 425n 0 425.1n {vdd} 454.5n {vdd}
+ 454.6n 0 487.5n 0 487.6n {vdd} 517n {vdd} 517.1n 0 550n 0
+ 550.1n {vdd} 579.5n {vdd} 579.6n 0 612.5n 0 612.6n {vdd} 642n {vdd}
+ 642.1n 0 675n 0 675.1n {vdd} 704.5n {vdd} 704.6n 0 737.5n 0
+ 737.6n {vdd} 767n {vdd} 767.1n 0 800n 0 800.1n {vdd} 829.5n {vdd}
+ 829.6n 0)
vp1eb p1ebs 0 pwl(
+ 0n 0 199n 0 199.1n {vdd}
+ 300n {vdd} 300.1n 0 329.5n 0 329.6n {vdd} 362.5n {vdd}
+ 362.6n 0 392n 0 392.1n {vdd} 425n {vdd} 425.1n 0 454.5n 0
+ 454.6n {vdd} 487.5n {vdd} 487.6n 0 517n 0 517.1n {vdd} 550n {vdd}
+ 550.1n 0 579.5n 0 579.6n {vdd} 612.5n {vdd} 612.6n 0 642n 0
+ 642.1n {vdd} 675n {vdd} 675.1n 0 704.5n 0 704.6n {vdd} 737.5n {vdd}
+ 737.6n 0 767n 0 767.1n {vdd} 800n {vdd} 800.1n 0 829.5n 0
+ 829.6n {vdd})
vp2 p2s 0 pwl(
+ 0n 0 331.5n 0 331.6n {vdd} 361.5n {vdd} 361.6n 0 394n 0
+ 394.1n {vdd} 424n {vdd} 424.1n 0 456.5n 0 456.6n {vdd} 486.5n {vdd}
+ 486.6n 0 519n 0 519.1n {vdd} 549n {vdd} 549.1n 0 581.5n 0
+ 581.6n {vdd} 611.5n {vdd} 611.6n 0 644n 0 644.1n {vdd} 674n {vdd}
+ 674.1n 0 706.5n 0 706.6n {vdd} 736.5n {vdd} 736.6n 0 769n 0
+ 769.1n {vdd} 799n {vdd} 799.1n 0 831.5n 0 831.6n {vdd} 1131.5n {vdd}
+ 1131.6n 0)
vp2b p2bs 0 pwl(
+ 0n {vdd} 331.5n {vdd} 331.6n 0 361.5n 0 361.6n {vdd} 394n {vdd}
+ 394.1n 0 424n 0 424.1n {vdd} 456.5n {vdd} 456.6n 0 486.5n 0
+ 486.6n {vdd} 519n {vdd} 519.1n 0 549n 0 549.1n {vdd} 581.5n {vdd}
+ 581.6n 0 611.5n 0 611.6n {vdd} 644n {vdd} 644.1n 0 674n 0
+ 674.1n {vdd} 706.5n {vdd} 706.6n 0 736.5n 0 736.6n {vdd} 769n {vdd}
+ 769.1n 0 799n 0 799.1n {vdd} 831.5n {vdd} 831.6n 0 1131.5n 0
+ 1131.6n {vdd})
vp2e p2es 0 pwl(
+ 0n 0 331.5n 0 331.6n {vdd} 361n {vdd} 361.1n 0 394n 0
+ 394.1n {vdd} 423.5n {vdd} 423.6n 0 456.5n 0 456.6n {vdd} 486n {vdd}
+ 486.1n 0 519n 0 519.1n {vdd} 548.5n {vdd} 548.6n 0 581.5n 0
+ 581.6n {vdd} 611n {vdd} 611.1n 0 644n 0 644.1n {vdd} 673.5n {vdd}
+ 673.6n 0 706.5n 0 706.6n {vdd} 736n {vdd} 736.1n 0 769n 0
+ 769.1n {vdd} 798.5n {vdd} 798.6n 0 831.5n 0 831.6n {vdd} 1131n {vdd}
+ 1131.1n 0)
vp2eb p2ebs 0 pwl(
+ 0n {vdd} 331.5n {vdd} 331.6n 0 361n 0 361.1n {vdd} 394n {vdd}
+ 394.1n 0 423.5n 0 423.6n {vdd} 456.5n {vdd} 456.6n 0 486n 0
+ 486.1n {vdd} 519n {vdd} 519.1n 0 548.5n 0 548.6n {vdd} 581.5n {vdd}
+ 581.6n 0 611n 0 611.1n {vdd} 644n {vdd} 644.1n 0 673.5n 0
+ 673.6n {vdd} 706.5n {vdd} 706.6n 0 736n 0 736.1n {vdd} 769n {vdd}
+ 769.1n 0 798.5n 0 798.6n {vdd} 831.5n {vdd} 831.6n 0 1131n 0
+ 1131.1n {vdd})
vdp dps 0 pwl(
+ 0n 0 332n 0 332.1n {vdd} 361.5n {vdd} 361.6n 0 457n 0
+ 457.1n {vdd} 486.5n {vdd} 486.6n 0 582n 0 582.1n {vdd} 611.5n {vdd}
+ 611.6n 0 707n 0 707.1n {vdd} 736.5n {vdd} 736.6n 0)
vdpb dpbs 0 pwl(
+ 0n {vdd} 332n {vdd} 332.1n 0 361.5n 0 361.6n {vdd} 457n {vdd}
+ 457.1n 0 486.5n 0 486.6n {vdd} 582n {vdd} 582.1n 0 611.5n 0
+ 611.6n {vdd} 707n {vdd} 707.1n 0 736.5n 0 736.6n {vdd})
vdn dns 0 pwl(
+ 0n 0 394.5n 0 394.6n {vdd} 424n {vdd} 424.1n 0 519.5n 0
+ 519.6n {vdd} 549n {vdd} 549.1n 0 644.5n 0 644.6n {vdd} 674n {vdd}
+ 674.1n 0 769.5n 0 769.6n {vdd} 799n {vdd} 799.1n 0 832n 0
+ 832.1n {vdd} 1131.5n {vdd} 1131.6n 0)
vdnb dnbs 0 pwl(
+ 0n {vdd} 394.5n {vdd} 394.6n 0 424n 0 424.1n {vdd} 519.5n {vdd}
+ 519.6n 0 549n 0 549.1n {vdd} 644.5n {vdd} 644.6n 0 674n 0
+ 674.1n {vdd} 769.5n {vdd} 769.6n 0 799n 0 799.1n {vdd} 832n {vdd}
+ 832.1n 0 1131.5n 0 1131.6n {vdd})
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

.include spice/int1.spice
xint1 vdd 0 vinp vinn vrefp vrefn vcm vocm ib1 p1 p1b p1e p1eb p2 p2b p2e p2eb dp dpb dn dnb rst rstb outp outn int1

* Load: C_12 of the second integrator, bottom plate at the output in P1 and
* at VOCM in P2, top plate toward a node held at VCM through 300 ohm
vvg vgs 0 0.30
rvg vgs vg 300
xc12p t12p b12p cap_cmim w=25.77u l=25.77u m=1
xc12n t12n b12n cap_cmim w=25.77u l=25.77u m=1
xs12op_n b12p p1 outp 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12op_p b12p p1b outp vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12on_n b12n p1 outn 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12on_p b12n p1b outn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12vp_n b12p p2 vocm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12vp_p b12p p2b vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12vn_n b12n p2 vocm 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xs12vn_p b12n p2b vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xs12gp t12p p1e vg 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12gn t12n p1e vg 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12cp t12p p2e vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xs12cn t12n p2e vcm 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1

.control
set num_threads=1
save v(outp) v(outn) v(dn)
tran 10p 1131n 0 20p

* Find the DAC switch edge and the output 28 ns later
meas tran tdac when v(dn)=0.6 rise=5
let vout = v(outp) - v(outn)
let t28 = tdac + 28n
meas tran vstart find vout at=829n
meas tran v28 find vout at=$&t28
meas tran vfinal find vout at=1130n


* Write the step for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata settle.dat vout v(dn)

let step = vfinal - vstart
let err_pct = 100 * abs(v28 - vfinal) / abs(step)
echo step_v = $&step
echo err_pct = $&err_pct
.endc

.end
