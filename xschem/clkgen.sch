v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock generator} -560 -160 0 0 0.5 0.5 {}
T {en is set only while CLK is low, so after reset the first P1 starts at a CLK rise and is full width.} 0 -200 0 0 0.2 0.2 {}
T {P1 sets the STROBE latch and STROBE then holds it, so STROBE must be up before P1 falls. The 0.3 ns lead allows it.} 0 -160 0 0 0.2 0.2 {}
T {RSTB is at the foot of the arm pull-down, so its rise at reset release discharges only the node below P1 and STROBE. At the top it shared arm_b's charge with that node, and with int1's drawn load on RSTB the dip flipped the arm and STROBE latch into a P2 before the first P1.} 0 -80 0 0 0.2 0.2 {}
T {CLK drives the request gates directly. In reset en and arm_b hold both requests off, so a running CLK moves no internal node.} 0 -120 0 0 0.2 0.2 {}
C {iopin.sym} -480 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 60 0 0 {name=p3 lab=CLK}
C {ipin.sym} -480 90 0 0 {name=p4 lab=PD}
C {ipin.sym} -480 120 0 0 {name=p5 lab=MODE}
C {ipin.sym} -480 150 0 0 {name=p6 lab=BGOOD}
C {opin.sym} -480 180 0 0 {name=p7 lab=P1}
C {opin.sym} -480 210 0 0 {name=p8 lab=P1B}
C {opin.sym} -480 240 0 0 {name=p9 lab=P1E}
C {opin.sym} -480 270 0 0 {name=p10 lab=P1EB}
C {opin.sym} -480 300 0 0 {name=p11 lab=P2}
C {opin.sym} -480 330 0 0 {name=p12 lab=P2B}
C {opin.sym} -480 360 0 0 {name=p13 lab=P2E}
C {opin.sym} -480 390 0 0 {name=p14 lab=P2EB}
C {opin.sym} -480 420 0 0 {name=p15 lab=STROBE}
C {opin.sym} -480 450 0 0 {name=p16 lab=RST}
C {opin.sym} -480 480 0 0 {name=p17 lab=RSTB}
C {opin.sym} -480 510 0 0 {name=p18 lab=MODEQ}
C {opin.sym} -480 540 0 0 {name=p19 lab=MODEQB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=pdb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PD}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {PD is slow, minimum} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=pdb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PD}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {PD is slow, minimum} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=reset}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pdb}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VDD}
T {drives the RSTB driver} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l13 lab=reset}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=BGOOD}
C {lab_pin.sym} 920 -30 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VDD}
T {drives the RSTB driver} 860 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=reset}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=pdb}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=reset_s}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {drives the RSTB driver, stacked} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=reset_s}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=BGOOD}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {drives the RSTB driver, stacked} 1460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=RSTB}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=reset}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
T {switch gates and RST driver} 1760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l29 lab=RSTB}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=reset}
C {lab_pin.sym} 2120 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VSS}
T {switch gates and RST driver} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M9 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=RST}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=RSTB}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VDD}
T {switch gates, 0.5 pF} -40 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M10 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l37 lab=RST}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=RSTB}
C {lab_pin.sym} 320 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l40 lab=VSS}
T {switch gates, 0.5 pF} 260 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 1 {name=l41 lab=mode_in}
C {lab_pin.sym} 580 220 0 0 {name=l42 lab=reset}
C {lab_pin.sym} 620 250 0 1 {name=l43 lab=MODE}
C {lab_pin.sym} 620 220 0 1 {name=l44 lab=VSS}
T {latch input} 560 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l45 lab=mode_in}
C {lab_pin.sym} 880 220 0 0 {name=l46 lab=RSTB}
C {lab_pin.sym} 920 190 0 1 {name=l47 lab=MODE}
C {lab_pin.sym} 920 220 0 1 {name=l48 lab=VDD}
T {latch input} 860 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l49 lab=MODEQB}
C {lab_pin.sym} 1180 220 0 0 {name=l50 lab=mode_in}
C {lab_pin.sym} 1220 190 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l52 lab=VDD}
T {drives bias mirror switches} 1160 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l53 lab=MODEQB}
C {lab_pin.sym} 1480 220 0 0 {name=l54 lab=mode_in}
C {lab_pin.sym} 1520 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l56 lab=VSS}
T {drives bias mirror switches} 1460 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l57 lab=MODEQ}
C {lab_pin.sym} 1780 220 0 0 {name=l58 lab=MODEQB}
C {lab_pin.sym} 1820 190 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1820 220 0 1 {name=l60 lab=VDD}
T {drives bias mirror switches} 1760 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l61 lab=MODEQ}
C {lab_pin.sym} 2080 220 0 0 {name=l62 lab=MODEQB}
C {lab_pin.sym} 2120 250 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l64 lab=VSS}
T {drives bias mirror switches} 2060 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l65 lab=mode_in}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=RSTB}
C {lab_pin.sym} 20 470 0 1 {name=l67 lab=MODEQ}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=VSS}
T {weak keeper path} -40 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l69 lab=mode_in}
C {lab_pin.sym} 280 440 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 320 410 0 1 {name=l71 lab=MODEQ}
C {lab_pin.sym} 320 440 0 1 {name=l72 lab=VDD}
T {weak keeper path} 260 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l73 lab=en_p}
C {lab_pin.sym} 580 440 0 0 {name=l74 lab=CLK}
C {lab_pin.sym} 620 410 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 620 440 0 1 {name=l76 lab=VDD}
T {logic} 560 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l77 lab=en_p}
C {lab_pin.sym} 880 440 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 920 410 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 920 440 0 1 {name=l80 lab=VDD}
T {keeper} 860 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=en}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=reset}
C {lab_pin.sym} 1220 410 0 1 {name=l83 lab=en_p}
C {lab_pin.sym} 1220 440 0 1 {name=l84 lab=VDD}
T {logic, stacked} 1160 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l85 lab=en}
C {lab_pin.sym} 1480 440 0 0 {name=l86 lab=reset}
C {lab_pin.sym} 1520 470 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 440 0 1 {name=l88 lab=VSS}
T {logic} 1460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l89 lab=en}
C {lab_pin.sym} 1780 440 0 0 {name=l90 lab=CLK}
C {lab_pin.sym} 1820 470 0 1 {name=l91 lab=en_s}
C {lab_pin.sym} 1820 440 0 1 {name=l92 lab=VSS}
T {logic, stacked} 1760 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l93 lab=en_s}
C {lab_pin.sym} 2080 440 0 0 {name=l94 lab=enb}
C {lab_pin.sym} 2120 470 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 440 0 1 {name=l96 lab=VSS}
T {keeper} 2060 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l97 lab=enb}
C {lab_pin.sym} -20 660 0 0 {name=l98 lab=en}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 20 660 0 1 {name=l100 lab=VDD}
T {keeper} -40 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l101 lab=enb}
C {lab_pin.sym} 280 660 0 0 {name=l102 lab=en}
C {lab_pin.sym} 320 690 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 320 660 0 1 {name=l104 lab=VSS}
T {keeper} 260 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 660 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 690 0 1 {name=l105 lab=arm_b}
C {lab_pin.sym} 580 660 0 0 {name=l106 lab=RSTB}
C {lab_pin.sym} 620 630 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 620 660 0 1 {name=l108 lab=VDD}
T {logic} 560 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 690 0 1 {name=l109 lab=arm_p}
C {lab_pin.sym} 880 660 0 0 {name=l110 lab=P1}
C {lab_pin.sym} 920 630 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 920 660 0 1 {name=l112 lab=VDD}
T {logic, stacked} 860 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 690 0 1 {name=l113 lab=arm_b}
C {lab_pin.sym} 1180 660 0 0 {name=l114 lab=STROBE}
C {lab_pin.sym} 1220 630 0 1 {name=l115 lab=arm_p}
C {lab_pin.sym} 1220 660 0 1 {name=l116 lab=VDD}
T {keeper, stacked} 1160 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l117 lab=arm_s}
C {lab_pin.sym} 1480 660 0 0 {name=l118 lab=RSTB}
C {lab_pin.sym} 1520 690 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1520 660 0 1 {name=l120 lab=VSS}
T {logic, foot of the stack} 1460 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 660 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 630 0 1 {name=l121 lab=arm_b}
C {lab_pin.sym} 1780 660 0 0 {name=l122 lab=P1}
C {lab_pin.sym} 1820 690 0 1 {name=l123 lab=arm_s}
C {lab_pin.sym} 1820 660 0 1 {name=l124 lab=VSS}
T {logic, stacked} 1760 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 630 0 1 {name=l125 lab=arm_b}
C {lab_pin.sym} 2080 660 0 0 {name=l126 lab=STROBE}
C {lab_pin.sym} 2120 690 0 1 {name=l127 lab=arm_s}
C {lab_pin.sym} 2120 660 0 1 {name=l128 lab=VSS}
T {keeper, stacked} 2060 710 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=M33 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l129 lab=strobe_p}
C {lab_pin.sym} -20 880 0 0 {name=l130 lab=P1E}
C {lab_pin.sym} 20 850 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 20 880 0 1 {name=l132 lab=VDD}
T {comparator clock, 40 fF} -40 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=M34 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 910 0 1 {name=l133 lab=STROBE}
C {lab_pin.sym} 280 880 0 0 {name=l134 lab=arm_b}
C {lab_pin.sym} 320 850 0 1 {name=l135 lab=strobe_p}
C {lab_pin.sym} 320 880 0 1 {name=l136 lab=VDD}
T {comparator clock, 40 fF} 260 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 880 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 1 {name=l137 lab=STROBE}
C {lab_pin.sym} 580 880 0 0 {name=l138 lab=P1E}
C {lab_pin.sym} 620 910 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 620 880 0 1 {name=l140 lab=VSS}
T {comparator clock, 40 fF} 560 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=M36 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 1 {name=l141 lab=STROBE}
C {lab_pin.sym} 880 880 0 0 {name=l142 lab=arm_b}
C {lab_pin.sym} 920 910 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 920 880 0 1 {name=l144 lab=VSS}
T {comparator clock, 40 fF} 860 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=M37 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 910 0 1 {name=l145 lab=p2_slow}
C {lab_pin.sym} 1180 880 0 0 {name=l146 lab=P2}
C {lab_pin.sym} 1220 850 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 1220 880 0 1 {name=l148 lab=VDD}
T {first of five 0.5 um stages: the P2 to P1 gap} 1160 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=M38 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 1 {name=l149 lab=p2_slow}
C {lab_pin.sym} 1480 880 0 0 {name=l150 lab=P2}
C {lab_pin.sym} 1520 910 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 1520 880 0 1 {name=l152 lab=VSS}
T {first of five 0.5 um stages: the P2 to P1 gap} 1460 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 880 0 0 {name=M39 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 910 0 1 {name=l153 lab=req1b}
C {lab_pin.sym} 1780 880 0 0 {name=l154 lab=CLK}
C {lab_pin.sym} 1820 850 0 1 {name=l155 lab=VDD}
C {lab_pin.sym} 1820 880 0 1 {name=l156 lab=VDD}
T {ends P1 at the CLK fall} 1760 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 1 {name=l157 lab=req1b}
C {lab_pin.sym} 2080 880 0 0 {name=l158 lab=en}
C {lab_pin.sym} 2120 850 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 2120 880 0 1 {name=l160 lab=VDD}
T {logic} 2060 930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M41 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l161 lab=req1b}
C {lab_pin.sym} -20 1100 0 0 {name=l162 lab=p2_done}
C {lab_pin.sym} 20 1070 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 1100 0 1 {name=l164 lab=VDD}
T {logic} -40 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M42 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 1 {name=l165 lab=req1b}
C {lab_pin.sym} 280 1100 0 0 {name=l166 lab=CLK}
C {lab_pin.sym} 320 1130 0 1 {name=l167 lab=req1_s1}
C {lab_pin.sym} 320 1100 0 1 {name=l168 lab=VSS}
T {logic, stacked} 260 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M43 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 1 {name=l169 lab=req1_s1}
C {lab_pin.sym} 580 1100 0 0 {name=l170 lab=p2_done}
C {lab_pin.sym} 620 1130 0 1 {name=l171 lab=req1_s2}
C {lab_pin.sym} 620 1100 0 1 {name=l172 lab=VSS}
T {logic, stacked} 560 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l173 lab=req1_s2}
C {lab_pin.sym} 880 1100 0 0 {name=l174 lab=en}
C {lab_pin.sym} 920 1130 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l176 lab=VSS}
T {logic, stacked} 860 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1130 0 1 {name=l177 lab=late1}
C {lab_pin.sym} 1180 1100 0 0 {name=l178 lab=req1b}
C {lab_pin.sym} 1220 1070 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 1220 1100 0 1 {name=l180 lab=VDD}
T {fast rise, P1 starts with P1E} 1160 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=M46 l=0.45u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=l181 lab=late1}
C {lab_pin.sym} 1480 1100 0 0 {name=l182 lab=req1b}
C {lab_pin.sym} 1520 1130 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1520 1100 0 1 {name=l184 lab=VSS}
T {0.45 um sets the 0.4 ns lead} 1460 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=M47 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 1 {name=l185 lab=late1b}
C {lab_pin.sym} 1780 1100 0 0 {name=l186 lab=late1}
C {lab_pin.sym} 1820 1070 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1820 1100 0 1 {name=l188 lab=VDD}
T {predriver} 1760 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=M48 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 1 {name=l189 lab=late1b}
C {lab_pin.sym} 2080 1100 0 0 {name=l190 lab=late1}
C {lab_pin.sym} 2120 1130 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 2120 1100 0 1 {name=l192 lab=VSS}
T {predriver} 2060 1150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=M49 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 1 {name=l193 lab=P1}
C {lab_pin.sym} -20 1320 0 0 {name=l194 lab=late1b}
C {lab_pin.sym} 20 1290 0 1 {name=l195 lab=VDD}
C {lab_pin.sym} 20 1320 0 1 {name=l196 lab=VDD}
T {switch gates and P1B driver} -40 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1320 0 0 {name=M50 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1290 0 1 {name=l197 lab=P1}
C {lab_pin.sym} 280 1320 0 0 {name=l198 lab=late1b}
C {lab_pin.sym} 320 1350 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 320 1320 0 1 {name=l200 lab=VSS}
T {switch gates and P1B driver} 260 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1320 0 0 {name=M51 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1350 0 1 {name=l201 lab=P1B}
C {lab_pin.sym} 580 1320 0 0 {name=l202 lab=P1}
C {lab_pin.sym} 620 1290 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 620 1320 0 1 {name=l204 lab=VDD}
T {switch gates, 0.5 pF} 560 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1320 0 0 {name=M52 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1290 0 1 {name=l205 lab=P1B}
C {lab_pin.sym} 880 1320 0 0 {name=l206 lab=P1}
C {lab_pin.sym} 920 1350 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 920 1320 0 1 {name=l208 lab=VSS}
T {switch gates, 0.5 pF} 860 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1320 0 0 {name=M53 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1350 0 1 {name=l209 lab=req1}
C {lab_pin.sym} 1180 1320 0 0 {name=l210 lab=req1b}
C {lab_pin.sym} 1220 1290 0 1 {name=l211 lab=VDD}
C {lab_pin.sym} 1220 1320 0 1 {name=l212 lab=VDD}
T {early tap} 1160 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1320 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 1 {name=l213 lab=req1}
C {lab_pin.sym} 1480 1320 0 0 {name=l214 lab=req1b}
C {lab_pin.sym} 1520 1350 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1520 1320 0 1 {name=l216 lab=VSS}
T {early tap} 1460 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1320 0 0 {name=M55 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1350 0 1 {name=l217 lab=p1em}
C {lab_pin.sym} 1780 1320 0 0 {name=l218 lab=req1}
C {lab_pin.sym} 1820 1290 0 1 {name=l219 lab=VDD}
C {lab_pin.sym} 1820 1320 0 1 {name=l220 lab=VDD}
T {predriver} 1760 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=M56 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 1 {name=l221 lab=p1em}
C {lab_pin.sym} 2080 1320 0 0 {name=l222 lab=late1}
C {lab_pin.sym} 2120 1290 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 2120 1320 0 1 {name=l224 lab=VDD}
T {predriver} 2060 1370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=M57 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l225 lab=p1em}
C {lab_pin.sym} -20 1540 0 0 {name=l226 lab=late1}
C {lab_pin.sym} 20 1570 0 1 {name=l227 lab=p1em_s}
C {lab_pin.sym} 20 1540 0 1 {name=l228 lab=VSS}
T {predriver, stacked} -40 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=M58 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 1 {name=l229 lab=p1em_s}
C {lab_pin.sym} 280 1540 0 0 {name=l230 lab=req1}
C {lab_pin.sym} 320 1570 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 320 1540 0 1 {name=l232 lab=VSS}
T {predriver, stacked} 260 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=M59 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 1 {name=l233 lab=P1E}
C {lab_pin.sym} 580 1540 0 0 {name=l234 lab=p1em}
C {lab_pin.sym} 620 1510 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 620 1540 0 1 {name=l236 lab=VDD}
T {switch gates and P1EB driver} 560 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=M60 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 1 {name=l237 lab=P1E}
C {lab_pin.sym} 880 1540 0 0 {name=l238 lab=p1em}
C {lab_pin.sym} 920 1570 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 920 1540 0 1 {name=l240 lab=VSS}
T {switch gates and P1EB driver} 860 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=M61 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 1 {name=l241 lab=P1EB}
C {lab_pin.sym} 1180 1540 0 0 {name=l242 lab=P1E}
C {lab_pin.sym} 1220 1510 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 1220 1540 0 1 {name=l244 lab=VDD}
T {switch gates, 0.5 pF} 1160 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1540 0 0 {name=M62 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 1 {name=l245 lab=P1EB}
C {lab_pin.sym} 1480 1540 0 0 {name=l246 lab=P1E}
C {lab_pin.sym} 1520 1570 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 1520 1540 0 1 {name=l248 lab=VSS}
T {switch gates, 0.5 pF} 1460 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1540 0 0 {name=M63 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1570 0 1 {name=l249 lab=p1_slow}
C {lab_pin.sym} 1780 1540 0 0 {name=l250 lab=P1B}
C {lab_pin.sym} 1820 1510 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 1820 1540 0 1 {name=l252 lab=VDD}
T {first of five 0.5 um stages: the P1 to P2 gap} 1760 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1540 0 0 {name=M64 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 1 {name=l253 lab=p1_slow}
C {lab_pin.sym} 2080 1540 0 0 {name=l254 lab=P1B}
C {lab_pin.sym} 2120 1570 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2120 1540 0 1 {name=l256 lab=VSS}
T {first of five 0.5 um stages: the P1 to P2 gap} 2060 1590 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=M65 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l257 lab=req2_s1}
C {lab_pin.sym} -20 1760 0 0 {name=l258 lab=CLK}
C {lab_pin.sym} 20 1730 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 20 1760 0 1 {name=l260 lab=VDD}
T {logic, stacked} -40 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=M66 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1790 0 1 {name=l261 lab=req2_s2}
C {lab_pin.sym} 280 1760 0 0 {name=l262 lab=arm_b}
C {lab_pin.sym} 320 1730 0 1 {name=l263 lab=req2_s1}
C {lab_pin.sym} 320 1760 0 1 {name=l264 lab=VDD}
T {logic, stacked} 260 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=M67 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l265 lab=req2}
C {lab_pin.sym} 580 1760 0 0 {name=l266 lab=p1_busy}
C {lab_pin.sym} 620 1730 0 1 {name=l267 lab=req2_s2}
C {lab_pin.sym} 620 1760 0 1 {name=l268 lab=VDD}
T {logic, stacked} 560 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=M68 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 1 {name=l269 lab=req2}
C {lab_pin.sym} 880 1760 0 0 {name=l270 lab=CLK}
C {lab_pin.sym} 920 1790 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 920 1760 0 1 {name=l272 lab=VSS}
T {narrow, widens the int1 window} 860 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1760 0 0 {name=M69 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 1 {name=l273 lab=req2}
C {lab_pin.sym} 1180 1760 0 0 {name=l274 lab=arm_b}
C {lab_pin.sym} 1220 1790 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1220 1760 0 1 {name=l276 lab=VSS}
T {logic} 1160 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1760 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 1 {name=l277 lab=req2}
C {lab_pin.sym} 1480 1760 0 0 {name=l278 lab=p1_busy}
C {lab_pin.sym} 1520 1790 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 1520 1760 0 1 {name=l280 lab=VSS}
T {logic} 1460 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1760 0 0 {name=M71 l=0.32u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 1 {name=l281 lab=late2b}
C {lab_pin.sym} 1780 1760 0 0 {name=l282 lab=req2}
C {lab_pin.sym} 1820 1730 0 1 {name=l283 lab=VDD}
C {lab_pin.sym} 1820 1760 0 1 {name=l284 lab=VDD}
T {0.32 um sets the 0.4 ns lead} 1760 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1760 0 0 {name=M72 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 1 {name=l285 lab=late2b}
C {lab_pin.sym} 2080 1760 0 0 {name=l286 lab=req2}
C {lab_pin.sym} 2120 1790 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2120 1760 0 1 {name=l288 lab=VSS}
T {fast fall, P2 starts with P2E} 2060 1810 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=M73 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l289 lab=late2}
C {lab_pin.sym} -20 1980 0 0 {name=l290 lab=late2b}
C {lab_pin.sym} 20 1950 0 1 {name=l291 lab=VDD}
C {lab_pin.sym} 20 1980 0 1 {name=l292 lab=VDD}
T {predriver} -40 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1980 0 0 {name=M74 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 1 {name=l293 lab=late2}
C {lab_pin.sym} 280 1980 0 0 {name=l294 lab=late2b}
C {lab_pin.sym} 320 2010 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 320 1980 0 1 {name=l296 lab=VSS}
T {predriver} 260 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1980 0 0 {name=M75 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2010 0 1 {name=l297 lab=P2B}
C {lab_pin.sym} 580 1980 0 0 {name=l298 lab=late2}
C {lab_pin.sym} 620 1950 0 1 {name=l299 lab=VDD}
C {lab_pin.sym} 620 1980 0 1 {name=l300 lab=VDD}
T {switch gates and P2 driver} 560 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1980 0 0 {name=M76 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 1 {name=l301 lab=P2B}
C {lab_pin.sym} 880 1980 0 0 {name=l302 lab=late2}
C {lab_pin.sym} 920 2010 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 920 1980 0 1 {name=l304 lab=VSS}
T {switch gates and P2 driver} 860 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1980 0 0 {name=M77 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2010 0 1 {name=l305 lab=P2}
C {lab_pin.sym} 1180 1980 0 0 {name=l306 lab=P2B}
C {lab_pin.sym} 1220 1950 0 1 {name=l307 lab=VDD}
C {lab_pin.sym} 1220 1980 0 1 {name=l308 lab=VDD}
T {switch gates, 0.5 pF} 1160 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1980 0 0 {name=M78 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 1 {name=l309 lab=P2}
C {lab_pin.sym} 1480 1980 0 0 {name=l310 lab=P2B}
C {lab_pin.sym} 1520 2010 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 1520 1980 0 1 {name=l312 lab=VSS}
T {switch gates, 0.5 pF} 1460 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1980 0 0 {name=M79 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2010 0 1 {name=l313 lab=p2em}
C {lab_pin.sym} 1780 1980 0 0 {name=l314 lab=req2}
C {lab_pin.sym} 1820 1950 0 1 {name=l315 lab=VDD}
C {lab_pin.sym} 1820 1980 0 1 {name=l316 lab=VDD}
T {predriver} 1760 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1980 0 0 {name=M80 l=0.13u w=9u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2010 0 1 {name=l317 lab=p2em}
C {lab_pin.sym} 2080 1980 0 0 {name=l318 lab=late2}
C {lab_pin.sym} 2120 1950 0 1 {name=l319 lab=VDD}
C {lab_pin.sym} 2120 1980 0 1 {name=l320 lab=VDD}
T {predriver} 2060 2030 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=M81 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l321 lab=p2em}
C {lab_pin.sym} -20 2200 0 0 {name=l322 lab=late2}
C {lab_pin.sym} 20 2230 0 1 {name=l323 lab=p2em_s}
C {lab_pin.sym} 20 2200 0 1 {name=l324 lab=VSS}
T {predriver, stacked} -40 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2200 0 0 {name=M82 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2170 0 1 {name=l325 lab=p2em_s}
C {lab_pin.sym} 280 2200 0 0 {name=l326 lab=req2}
C {lab_pin.sym} 320 2230 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 320 2200 0 1 {name=l328 lab=VSS}
T {predriver, stacked} 260 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=M83 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2230 0 1 {name=l329 lab=P2E}
C {lab_pin.sym} 580 2200 0 0 {name=l330 lab=p2em}
C {lab_pin.sym} 620 2170 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 620 2200 0 1 {name=l332 lab=VDD}
T {switch gates and P2EB driver} 560 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2200 0 0 {name=M84 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2170 0 1 {name=l333 lab=P2E}
C {lab_pin.sym} 880 2200 0 0 {name=l334 lab=p2em}
C {lab_pin.sym} 920 2230 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 920 2200 0 1 {name=l336 lab=VSS}
T {switch gates and P2EB driver} 860 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=M85 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2230 0 1 {name=l337 lab=P2EB}
C {lab_pin.sym} 1180 2200 0 0 {name=l338 lab=P2E}
C {lab_pin.sym} 1220 2170 0 1 {name=l339 lab=VDD}
C {lab_pin.sym} 1220 2200 0 1 {name=l340 lab=VDD}
T {switch gates, 0.5 pF} 1160 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2200 0 0 {name=M86 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2170 0 1 {name=l341 lab=P2EB}
C {lab_pin.sym} 1480 2200 0 0 {name=l342 lab=P2E}
C {lab_pin.sym} 1520 2230 0 1 {name=l343 lab=VSS}
C {lab_pin.sym} 1520 2200 0 1 {name=l344 lab=VSS}
T {switch gates, 0.5 pF} 1460 2250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l345 lab=p2_mid}
C {lab_pin.sym} -20 2500 0 0 {name=l346 lab=p2_d4}
C {lab_pin.sym} 20 2470 0 1 {name=l347 lab=VDD}
C {lab_pin.sym} 20 2500 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2500 0 0 {name=M88 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2470 0 1 {name=l349 lab=p2_mid}
C {lab_pin.sym} 280 2500 0 0 {name=l350 lab=p2_d4}
C {lab_pin.sym} 320 2530 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 320 2500 0 1 {name=l352 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2500 0 0 {name=M89 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2530 0 1 {name=l353 lab=p2_done}
C {lab_pin.sym} 580 2500 0 0 {name=l354 lab=p2_mid}
C {lab_pin.sym} 620 2470 0 1 {name=l355 lab=VDD}
C {lab_pin.sym} 620 2500 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2500 0 0 {name=M90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2470 0 1 {name=l357 lab=p2_done}
C {lab_pin.sym} 880 2500 0 0 {name=l358 lab=p2_mid}
C {lab_pin.sym} 920 2530 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 920 2500 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2500 0 0 {name=M91 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2530 0 1 {name=l361 lab=p1_mid}
C {lab_pin.sym} 1180 2500 0 0 {name=l362 lab=p1_d4}
C {lab_pin.sym} 1220 2470 0 1 {name=l363 lab=VDD}
C {lab_pin.sym} 1220 2500 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2500 0 0 {name=M92 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2470 0 1 {name=l365 lab=p1_mid}
C {lab_pin.sym} 1480 2500 0 0 {name=l366 lab=p1_d4}
C {lab_pin.sym} 1520 2530 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 1520 2500 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2500 0 0 {name=M93 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 1 {name=l369 lab=p1_busy}
C {lab_pin.sym} 1780 2500 0 0 {name=l370 lab=p1_mid}
C {lab_pin.sym} 1820 2470 0 1 {name=l371 lab=VDD}
C {lab_pin.sym} 1820 2500 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2500 0 0 {name=M94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2470 0 1 {name=l373 lab=p1_busy}
C {lab_pin.sym} 2080 2500 0 0 {name=l374 lab=p1_mid}
C {lab_pin.sym} 2120 2530 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 2120 2500 0 1 {name=l376 lab=VSS}
T {buffer the last delay stage into the gates} -20 2550 0 0 0.15 0.15 {}
T {Delay chains: each non-overlap delay is five short 0.5 um inverter stages, so every node keeps a sub-ns edge. One long-channel stage gave 1.5 ns edges, and whole-modulator runs stopped with timestep too small as such a node crossed the threshold of the gate it fed} 0 2700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=M95 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l381 lab=p2_d1}
C {lab_pin.sym} -20 2800 0 0 {name=l382 lab=p2_slow}
C {lab_pin.sym} 20 2770 0 1 {name=l383 lab=VDD}
C {lab_pin.sym} 20 2800 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=M96 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2770 0 1 {name=l385 lab=p2_d1}
C {lab_pin.sym} 280 2800 0 0 {name=l386 lab=p2_slow}
C {lab_pin.sym} 320 2830 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 320 2800 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2800 0 0 {name=M97 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l389 lab=p2_d2}
C {lab_pin.sym} 580 2800 0 0 {name=l390 lab=p2_d1}
C {lab_pin.sym} 620 2770 0 1 {name=l391 lab=VDD}
C {lab_pin.sym} 620 2800 0 1 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2800 0 0 {name=M98 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 1 {name=l393 lab=p2_d2}
C {lab_pin.sym} 880 2800 0 0 {name=l394 lab=p2_d1}
C {lab_pin.sym} 920 2830 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 920 2800 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=M99 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2830 0 1 {name=l397 lab=p2_d3}
C {lab_pin.sym} 1180 2800 0 0 {name=l398 lab=p2_d2}
C {lab_pin.sym} 1220 2770 0 1 {name=l399 lab=VDD}
C {lab_pin.sym} 1220 2800 0 1 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2800 0 0 {name=M100 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2770 0 1 {name=l401 lab=p2_d3}
C {lab_pin.sym} 1480 2800 0 0 {name=l402 lab=p2_d2}
C {lab_pin.sym} 1520 2830 0 1 {name=l403 lab=VSS}
C {lab_pin.sym} 1520 2800 0 1 {name=l404 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2800 0 0 {name=M101 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2830 0 1 {name=l405 lab=p2_d4}
C {lab_pin.sym} 1780 2800 0 0 {name=l406 lab=p2_d3}
C {lab_pin.sym} 1820 2770 0 1 {name=l407 lab=VDD}
C {lab_pin.sym} 1820 2800 0 1 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2800 0 0 {name=M102 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2770 0 1 {name=l409 lab=p2_d4}
C {lab_pin.sym} 2080 2800 0 0 {name=l410 lab=p2_d3}
C {lab_pin.sym} 2120 2830 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 2120 2800 0 1 {name=l412 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M103 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l413 lab=p1_d1}
C {lab_pin.sym} -20 3000 0 0 {name=l414 lab=p1_slow}
C {lab_pin.sym} 20 2970 0 1 {name=l415 lab=VDD}
C {lab_pin.sym} 20 3000 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3000 0 0 {name=M104 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l417 lab=p1_d1}
C {lab_pin.sym} 280 3000 0 0 {name=l418 lab=p1_slow}
C {lab_pin.sym} 320 3030 0 1 {name=l419 lab=VSS}
C {lab_pin.sym} 320 3000 0 1 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3000 0 0 {name=M105 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3030 0 1 {name=l421 lab=p1_d2}
C {lab_pin.sym} 580 3000 0 0 {name=l422 lab=p1_d1}
C {lab_pin.sym} 620 2970 0 1 {name=l423 lab=VDD}
C {lab_pin.sym} 620 3000 0 1 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3000 0 0 {name=M106 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l425 lab=p1_d2}
C {lab_pin.sym} 880 3000 0 0 {name=l426 lab=p1_d1}
C {lab_pin.sym} 920 3030 0 1 {name=l427 lab=VSS}
C {lab_pin.sym} 920 3000 0 1 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=M107 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3030 0 1 {name=l429 lab=p1_d3}
C {lab_pin.sym} 1180 3000 0 0 {name=l430 lab=p1_d2}
C {lab_pin.sym} 1220 2970 0 1 {name=l431 lab=VDD}
C {lab_pin.sym} 1220 3000 0 1 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3000 0 0 {name=M108 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2970 0 1 {name=l433 lab=p1_d3}
C {lab_pin.sym} 1480 3000 0 0 {name=l434 lab=p1_d2}
C {lab_pin.sym} 1520 3030 0 1 {name=l435 lab=VSS}
C {lab_pin.sym} 1520 3000 0 1 {name=l436 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3000 0 0 {name=M109 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3030 0 1 {name=l437 lab=p1_d4}
C {lab_pin.sym} 1780 3000 0 0 {name=l438 lab=p1_d3}
C {lab_pin.sym} 1820 2970 0 1 {name=l439 lab=VDD}
C {lab_pin.sym} 1820 3000 0 1 {name=l440 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3000 0 0 {name=M110 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l441 lab=p1_d4}
C {lab_pin.sym} 2080 3000 0 0 {name=l442 lab=p1_d3}
C {lab_pin.sym} 2120 3030 0 1 {name=l443 lab=VSS}
C {lab_pin.sym} 2120 3000 0 1 {name=l444 lab=VSS}
