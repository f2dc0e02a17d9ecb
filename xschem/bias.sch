v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=PD}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=MODEQ}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=MODEQB}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=IB1}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=IB2}
C {opin.sym} -300 -120 0 0 {name=p8 lab=VOCM}
C {opin.sym} -300 -80 0 0 {name=p9 lab=BGOOD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=gatep}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gatep}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {core PMOS diode, long for low supply pull} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M4 l=2u w=10u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=gaten}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=gatep}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {matches M3} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M1 l=2u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=gaten}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=gaten}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {two units of 1.25 uA} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 0 0 0 {name=M2 l=2u w=4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l13 lab=gatep}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=gaten}
C {lab_pin.sym} 1100 30 0 0 {name=l15 lab=degen}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VSS}
T {K = 4} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=1u l=160u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l17 lab=degen}
C {lab_pin.sym} 1440 30 0 0 {name=l18 lab=VSS}
T {sets 2.5 uA core current} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l19 lab=gatep}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=start}
C {lab_pin.sym} 1820 30 0 0 {name=l21 lab=gaten}
C {lab_pin.sym} 1820 0 0 0 {name=l22 lab=VSS}
T {start-up, pulls NB toward NA} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M6 l=20u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l23 lab=start}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=PD}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=VDD}
T {weak pull-up, about 0.2 uA} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 260 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 230 0 0 {name=l27 lab=start}
C {lab_pin.sym} 340 260 0 0 {name=l28 lab=gaten}
C {lab_pin.sym} 380 290 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 380 260 0 0 {name=l30 lab=VSS}
T {senses core current} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l31 lab=gatep}
C {lab_pin.sym} 700 260 0 0 {name=l32 lab=pdb}
C {lab_pin.sym} 740 230 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 740 260 0 0 {name=l34 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 260 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 230 0 0 {name=l35 lab=gaten}
C {lab_pin.sym} 1060 260 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 1100 290 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 1100 260 0 0 {name=l38 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 260 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 230 0 0 {name=l39 lab=start}
C {lab_pin.sym} 1420 260 0 0 {name=l40 lab=PD}
C {lab_pin.sym} 1460 290 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} 1460 260 0 0 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 260 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 290 0 0 {name=l43 lab=pdb}
C {lab_pin.sym} 1780 260 0 0 {name=l44 lab=PD}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1820 260 0 0 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l47 lab=pdb}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=PD}
C {lab_pin.sym} 20 550 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 520 0 0 {name=M13 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l51 lab=IB1}
C {lab_pin.sym} 340 520 0 0 {name=l52 lab=gaten}
C {lab_pin.sym} 380 550 0 0 {name=l53 lab=leg1}
C {lab_pin.sym} 380 520 0 0 {name=l54 lab=VSS}
T {one unit, always on} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 520 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l55 lab=leg1}
C {lab_pin.sym} 700 520 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 740 550 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 740 520 0 0 {name=l58 lab=VSS}
T {always-on switch, same density as M16} 760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 520 0 0 {name=M15a l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l59 lab=IB1}
C {lab_pin.sym} 1060 520 0 0 {name=l60 lab=gaten}
C {lab_pin.sym} 1100 550 0 0 {name=l61 lab=fast1}
C {lab_pin.sym} 1100 520 0 0 {name=l62 lab=VSS}
T {fast-mode units, one instance each} 1120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=M15b l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l63 lab=IB1}
C {lab_pin.sym} 1420 520 0 0 {name=l64 lab=gaten}
C {lab_pin.sym} 1460 550 0 0 {name=l65 lab=fast1}
C {lab_pin.sym} 1460 520 0 0 {name=l66 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M15c l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l67 lab=IB1}
C {lab_pin.sym} 1780 520 0 0 {name=l68 lab=gaten}
C {lab_pin.sym} 1820 550 0 0 {name=l69 lab=fast1}
C {lab_pin.sym} 1820 520 0 0 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M15d l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l71 lab=IB1}
C {lab_pin.sym} -20 780 0 0 {name=l72 lab=gaten}
C {lab_pin.sym} 20 810 0 0 {name=l73 lab=fast1}
C {lab_pin.sym} 20 780 0 0 {name=l74 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=M15e l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l75 lab=IB1}
C {lab_pin.sym} 340 780 0 0 {name=l76 lab=gaten}
C {lab_pin.sym} 380 810 0 0 {name=l77 lab=fast1}
C {lab_pin.sym} 380 780 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 780 0 0 {name=M15f l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 750 0 0 {name=l79 lab=IB1}
C {lab_pin.sym} 700 780 0 0 {name=l80 lab=gaten}
C {lab_pin.sym} 740 810 0 0 {name=l81 lab=fast1}
C {lab_pin.sym} 740 780 0 0 {name=l82 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 780 0 0 {name=M15g l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 750 0 0 {name=l83 lab=IB1}
C {lab_pin.sym} 1060 780 0 0 {name=l84 lab=gaten}
C {lab_pin.sym} 1100 810 0 0 {name=l85 lab=fast1}
C {lab_pin.sym} 1100 780 0 0 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 780 0 0 {name=M16 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 750 0 0 {name=l87 lab=fast1}
C {lab_pin.sym} 1420 780 0 0 {name=l88 lab=MODEQ}
C {lab_pin.sym} 1460 810 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 1460 780 0 0 {name=l90 lab=VSS}
T {7 x M14} 1480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 780 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l91 lab=IB2}
C {lab_pin.sym} 1780 780 0 0 {name=l92 lab=gaten}
C {lab_pin.sym} 1820 810 0 0 {name=l93 lab=leg2}
C {lab_pin.sym} 1820 780 0 0 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l95 lab=leg2}
C {lab_pin.sym} -20 1040 0 0 {name=l96 lab=VDD}
C {lab_pin.sym} 20 1070 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 20 1040 0 0 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1040 0 0 {name=M19a l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1010 0 0 {name=l99 lab=IB2}
C {lab_pin.sym} 340 1040 0 0 {name=l100 lab=gaten}
C {lab_pin.sym} 380 1070 0 0 {name=l101 lab=fast2}
C {lab_pin.sym} 380 1040 0 0 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1040 0 0 {name=M19b l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1010 0 0 {name=l103 lab=IB2}
C {lab_pin.sym} 700 1040 0 0 {name=l104 lab=gaten}
C {lab_pin.sym} 740 1070 0 0 {name=l105 lab=fast2}
C {lab_pin.sym} 740 1040 0 0 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1040 0 0 {name=M19c l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1010 0 0 {name=l107 lab=IB2}
C {lab_pin.sym} 1060 1040 0 0 {name=l108 lab=gaten}
C {lab_pin.sym} 1100 1070 0 0 {name=l109 lab=fast2}
C {lab_pin.sym} 1100 1040 0 0 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1040 0 0 {name=M19d l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1010 0 0 {name=l111 lab=IB2}
C {lab_pin.sym} 1420 1040 0 0 {name=l112 lab=gaten}
C {lab_pin.sym} 1460 1070 0 0 {name=l113 lab=fast2}
C {lab_pin.sym} 1460 1040 0 0 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1040 0 0 {name=M19e l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l115 lab=IB2}
C {lab_pin.sym} 1780 1040 0 0 {name=l116 lab=gaten}
C {lab_pin.sym} 1820 1070 0 0 {name=l117 lab=fast2}
C {lab_pin.sym} 1820 1040 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M19f l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l119 lab=IB2}
C {lab_pin.sym} -20 1300 0 0 {name=l120 lab=gaten}
C {lab_pin.sym} 20 1330 0 0 {name=l121 lab=fast2}
C {lab_pin.sym} 20 1300 0 0 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1300 0 0 {name=M19g l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1270 0 0 {name=l123 lab=IB2}
C {lab_pin.sym} 340 1300 0 0 {name=l124 lab=gaten}
C {lab_pin.sym} 380 1330 0 0 {name=l125 lab=fast2}
C {lab_pin.sym} 380 1300 0 0 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=M20 l=0.13u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l127 lab=fast2}
C {lab_pin.sym} 700 1300 0 0 {name=l128 lab=MODEQ}
C {lab_pin.sym} 740 1330 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 740 1300 0 0 {name=l130 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1300 0 0 {name=M21 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1330 0 0 {name=l131 lab=divtop}
C {lab_pin.sym} 1060 1300 0 0 {name=l132 lab=PD}
C {lab_pin.sym} 1100 1270 0 0 {name=l133 lab=VDD}
C {lab_pin.sym} 1100 1300 0 0 {name=l134 lab=VDD}
T {cuts the divider in power-down} 1120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 1300 0 0 {name=R2 w=1u l=25u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 1270 0 0 {name=l135 lab=divtop}
C {lab_pin.sym} 1440 1330 0 0 {name=l136 lab=VOCM}
T {divider 0.46 VDD, about 100 uA: with the integrating capacitors on VOCM in reset it settles in 0.2 us} 1480 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 1300 0 0 {name=R3 w=1u l=21.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1270 0 0 {name=l137 lab=VOCM}
C {lab_pin.sym} 1800 1330 0 0 {name=l138 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 1560 0 0 {name=C1 model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1530 0 0 {name=l139 lab=VOCM}
C {lab_pin.sym} 0 1590 0 0 {name=l140 lab=VSS}
T {4 pF decoupling against switch kicks} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1560 0 0 {name=M22 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1590 0 0 {name=l141 lab=ramp}
C {lab_pin.sym} 340 1560 0 0 {name=l142 lab=gatep}
C {lab_pin.sym} 380 1530 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 380 1560 0 0 {name=l144 lab=VDD}
T {1/10 of the core current, long like the core so the ramp tracks it over corners} 400 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l145 lab=ramp}
C {lab_pin.sym} 700 1560 0 0 {name=l146 lab=PD}
C {lab_pin.sym} 740 1590 0 0 {name=l147 lab=VSS}
C {lab_pin.sym} 740 1560 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1080 1560 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1530 0 0 {name=l149 lab=ramp}
C {lab_pin.sym} 1080 1590 0 0 {name=l150 lab=VSS}
T {5 by 5 um, 38 fF: with the 87 fF of wiring on ramp in the drawn cell, the 0.12 pF whose trip comes once bias and VOCM have settled} 1120 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=M24 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 0 {name=l151 lab=sp}
C {lab_pin.sym} 1420 1560 0 0 {name=l152 lab=ramp}
C {lab_pin.sym} 1460 1530 0 0 {name=l153 lab=VDD}
C {lab_pin.sym} 1460 1560 0 0 {name=l154 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=M25 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l155 lab=sn}
C {lab_pin.sym} 1780 1560 0 0 {name=l156 lab=ramp}
C {lab_pin.sym} 1820 1590 0 0 {name=l157 lab=VSS}
C {lab_pin.sym} 1820 1560 0 0 {name=l158 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l159 lab=normid}
C {lab_pin.sym} -20 1820 0 0 {name=l160 lab=rampb}
C {lab_pin.sym} 20 1790 0 0 {name=l161 lab=VDD}
C {lab_pin.sym} 20 1820 0 0 {name=l162 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1820 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1850 0 0 {name=l163 lab=BGOOD}
C {lab_pin.sym} 340 1820 0 0 {name=l164 lab=PD}
C {lab_pin.sym} 380 1790 0 0 {name=l165 lab=normid}
C {lab_pin.sym} 380 1820 0 0 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l167 lab=BGOOD}
C {lab_pin.sym} 700 1820 0 0 {name=l168 lab=rampb}
C {lab_pin.sym} 740 1850 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 740 1820 0 0 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1820 0 0 {name=M29 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1790 0 0 {name=l171 lab=BGOOD}
C {lab_pin.sym} 1060 1820 0 0 {name=l172 lab=PD}
C {lab_pin.sym} 1100 1850 0 0 {name=l173 lab=VSS}
C {lab_pin.sym} 1100 1820 0 0 {name=l174 lab=VSS}
T {Schmitt trigger on the ramp: BGOOD rises on one sub-ns edge near 0.7 V, never half-way} 1440 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M24b l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l175 lab=rampb}
C {lab_pin.sym} -20 2080 0 0 {name=l176 lab=ramp}
C {lab_pin.sym} 20 2050 0 0 {name=l177 lab=sp}
C {lab_pin.sym} 20 2080 0 0 {name=l178 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=M25b l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l179 lab=rampb}
C {lab_pin.sym} 340 2080 0 0 {name=l180 lab=ramp}
C {lab_pin.sym} 380 2110 0 0 {name=l181 lab=sn}
C {lab_pin.sym} 380 2080 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2080 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2110 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 700 2080 0 0 {name=l184 lab=rampb}
C {lab_pin.sym} 740 2050 0 0 {name=l185 lab=sp}
C {lab_pin.sym} 740 2080 0 0 {name=l186 lab=VDD}
T {feedback, sets the falling threshold} 760 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2080 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2050 0 0 {name=l187 lab=VDD}
C {lab_pin.sym} 1060 2080 0 0 {name=l188 lab=rampb}
C {lab_pin.sym} 1100 2110 0 0 {name=l189 lab=sn}
C {lab_pin.sym} 1100 2080 0 0 {name=l190 lab=VSS}
T {feedback, lifts the rising threshold to about 0.7 V} 1120 2120 0 0 0.2 0.2 {}
T {Slow mode: seven more ramp units, so bias-good waits for the mirrors that 1/8 of the current charges} 1440 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 2400 0 0 {name=C3 model=cap_cmim w=9u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 2370 0 0 {name=l191 lab=rampslow}
C {lab_pin.sym} 1440 2430 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=l193 lab=ramp}
C {lab_pin.sym} 1780 2400 0 0 {name=l194 lab=MODEQB}
C {lab_pin.sym} 1820 2430 0 0 {name=l195 lab=rampslow}
C {lab_pin.sym} 1820 2400 0 0 {name=l196 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 2400 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 2370 0 0 {name=l197 lab=ramp}
C {lab_pin.sym} 2140 2400 0 0 {name=l198 lab=MODEQ}
C {lab_pin.sym} 2180 2430 0 0 {name=l199 lab=rampslow}
C {lab_pin.sym} 2180 2400 0 0 {name=l200 lab=VDD}
T {passes the whole ramp} 2200 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 2400 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 2370 0 0 {name=l201 lab=rampslow}
C {lab_pin.sym} 2500 2400 0 0 {name=l202 lab=MODEQ}
C {lab_pin.sym} 2540 2430 0 0 {name=l203 lab=VSS}
C {lab_pin.sym} 2540 2400 0 0 {name=l204 lab=VSS}
T {holds the unused units at VSS in fast mode rather than floating} 2560 2440 0 0 0.2 0.2 {}
T {Supply detector: holds the ramp at VSS until VDD exceeds one PMOS and one NMOS gate voltage of the core, so bias-good never rises on a supply still too low for the bias} 0 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M35 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l301 lab=dsa}
C {lab_pin.sym} -20 2700 0 0 {name=l302 lab=gaten}
C {lab_pin.sym} 20 2730 0 0 {name=l303 lab=VSS}
C {lab_pin.sym} 20 2700 0 0 {name=l304 lab=VSS}
T {one unit, 1.25 uA} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2700 0 0 {name=M36 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2730 0 0 {name=l305 lab=dsa}
C {lab_pin.sym} 340 2700 0 0 {name=l306 lab=dsa}
C {lab_pin.sym} 380 2670 0 0 {name=l307 lab=VDD}
C {lab_pin.sym} 380 2700 0 0 {name=l308 lab=VDD}
T {core PMOS density: VDD less its VSG} 400 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2700 0 0 {name=M37 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2670 0 0 {name=l309 lab=nok}
C {lab_pin.sym} 700 2700 0 0 {name=l310 lab=dsa}
C {lab_pin.sym} 740 2730 0 0 {name=l311 lab=VSS}
C {lab_pin.sym} 740 2700 0 0 {name=l312 lab=VSS}
T {core NMOS density, ten times the pull-up} 760 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2700 0 0 {name=M38 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2730 0 0 {name=l313 lab=nok}
C {lab_pin.sym} 1060 2700 0 0 {name=l314 lab=gatep}
C {lab_pin.sym} 1100 2670 0 0 {name=l315 lab=VDD}
C {lab_pin.sym} 1100 2700 0 0 {name=l316 lab=VDD}
T {0.25 uA pull-up} 1120 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2700 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2670 0 0 {name=l317 lab=ramp}
C {lab_pin.sym} 1420 2700 0 0 {name=l318 lab=nok}
C {lab_pin.sym} 1460 2730 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1460 2700 0 0 {name=l320 lab=VSS}
T {holds the ramp while nok is high} 1480 2740 0 0 0.2 0.2 {}
