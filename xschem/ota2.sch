v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=INN}
C {opin.sym} -300 -240 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 -200 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=IB}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=VOCM}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=P1}
C {ipin.sym} -300 -40 0 0 {name=p10 lab=P1B}
C {ipin.sym} -300 0 0 0 {name=p11 lab=P2}
C {ipin.sym} -300 40 0 0 {name=p12 lab=P2B}
C {ipin.sym} -300 80 0 0 {name=p13 lab=RST}
C {ipin.sym} -300 120 0 0 {name=p14 lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IB diode, 10 uA, unit 5u/1u} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 340 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 380 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=VDD}
T {10 uA into the sink reference} 400 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=M3 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {sink unit, 10 uA} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 0 0 0 {name=M4 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 30 0 0 {name=l13 lab=VCN}
C {lab_pin.sym} 1060 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1100 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 1100 0 0 0 {name=l16 lab=VDD}
T {5 uA for the NMOS cascode bias} 1120 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=M5 l=0.6u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 -30 0 0 {name=l17 lab=VCN}
C {lab_pin.sym} 1420 0 0 0 {name=l18 lab=VCN}
C {lab_pin.sym} 1460 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l20 lab=VSS}
T {diode near the cascode length: VCN holds the fold nodes just above the sink saturation voltage} 1480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M6 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VSS}
T {10 uA for the PMOS cascode bias} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=M7 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=VCP}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 20 260 0 0 {name=l28 lab=VDD}
T {weak diode: VCP leaves about 0.19 V across the sources} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 260 0 0 {name=M60 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 290 0 0 {name=l29 lab=RTOP}
C {lab_pin.sym} 340 260 0 0 {name=l30 lab=IB}
C {lab_pin.sym} 380 230 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 380 260 0 0 {name=l32 lab=VDD}
T {top source unit, 5 uA} 400 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 260 0 0 {name=M61 l=0.5u w=4.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 290 0 0 {name=l33 lab=CMREF}
C {lab_pin.sym} 700 260 0 0 {name=l34 lab=VCP}
C {lab_pin.sym} 740 230 0 0 {name=l35 lab=RTOP}
C {lab_pin.sym} 740 260 0 0 {name=l36 lab=VDD}
T {1/12 of M17} 760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 260 0 0 {name=M62 l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 290 0 0 {name=l37 lab=RTAIL}
C {lab_pin.sym} 1060 260 0 0 {name=l38 lab=IB}
C {lab_pin.sym} 1100 230 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1100 260 0 0 {name=l40 lab=VDD}
T {tail share, 5 uA} 1120 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 260 0 0 {name=M63 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 290 0 0 {name=l41 lab=RFOLD}
C {lab_pin.sym} 1420 260 0 0 {name=l42 lab=RFOLD}
C {lab_pin.sym} 1460 230 0 0 {name=l43 lab=RTAIL}
C {lab_pin.sym} 1460 260 0 0 {name=l44 lab=RTAIL}
T {short, so that M62 sees the tail voltage} 1480 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 260 0 0 {name=M64 l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l45 lab=CMREF}
C {lab_pin.sym} 1780 260 0 0 {name=l46 lab=VCN}
C {lab_pin.sym} 1820 290 0 0 {name=l47 lab=RFOLD}
C {lab_pin.sym} 1820 260 0 0 {name=l48 lab=VSS}
T {1/12 of M15, same finger width} 1840 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=M65 l=2u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=RFOLD}
C {lab_pin.sym} -20 520 0 0 {name=l50 lab=CMREF}
C {lab_pin.sym} 20 550 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 520 0 0 {name=l52 lab=VSS}
T {1/12 of M13, diode through M64} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 520 0 0 {name=M10 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l53 lab=TAIL}
C {lab_pin.sym} 340 520 0 0 {name=l54 lab=IB}
C {lab_pin.sym} 380 490 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 380 520 0 0 {name=l56 lab=VDD}
T {tail 120 uA, 24 units} 400 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 520 0 0 {name=M11 l=0.3u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l57 lab=FOLDN}
C {lab_pin.sym} 700 520 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 740 490 0 0 {name=l59 lab=TAIL}
C {lab_pin.sym} 740 520 0 0 {name=l60 lab=TAIL}
T {input 60 uA near weak inversion, bulk at source for headroom} 760 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 520 0 0 {name=M12 l=0.3u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 550 0 0 {name=l61 lab=FOLDP}
C {lab_pin.sym} 1060 520 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 1100 490 0 0 {name=l63 lab=TAIL}
C {lab_pin.sym} 1100 520 0 0 {name=l64 lab=TAIL}
T {matches M11} 1120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 520 0 0 {name=M13 l=2u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l65 lab=FOLDP}
C {lab_pin.sym} 1420 520 0 0 {name=l66 lab=CMC}
C {lab_pin.sym} 1460 550 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1460 520 0 0 {name=l68 lab=VSS}
T {sink 120 uA, 0.08 V overdrive, CMFB gate} 1480 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 520 0 0 {name=M14 l=2u w=180u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l69 lab=FOLDN}
C {lab_pin.sym} 1780 520 0 0 {name=l70 lab=CMC}
C {lab_pin.sym} 1820 550 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1820 520 0 0 {name=l72 lab=VSS}
T {matches M13} 1840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=M15 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l73 lab=OUTP}
C {lab_pin.sym} -20 780 0 0 {name=l74 lab=VCNM}
C {lab_pin.sym} 20 810 0 0 {name=l75 lab=FOLDP}
C {lab_pin.sym} 20 780 0 0 {name=l76 lab=VSS}
T {NMOS cascode 60 uA, short for a high folding pole, wide for the bottom of the swing} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 780 0 0 {name=M16 l=0.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 750 0 0 {name=l77 lab=OUTN}
C {lab_pin.sym} 340 780 0 0 {name=l78 lab=VCNM}
C {lab_pin.sym} 380 810 0 0 {name=l79 lab=FOLDN}
C {lab_pin.sym} 380 780 0 0 {name=l80 lab=VSS}
T {matches M15} 400 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 780 0 0 {name=M17 l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 810 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 700 780 0 0 {name=l82 lab=VCPM}
C {lab_pin.sym} 740 750 0 0 {name=l83 lab=SP}
C {lab_pin.sym} 740 780 0 0 {name=l84 lab=VDD}
T {PMOS cascode 60 uA} 760 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 780 0 0 {name=M18 l=0.5u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 810 0 0 {name=l85 lab=OUTN}
C {lab_pin.sym} 1060 780 0 0 {name=l86 lab=VCPM}
C {lab_pin.sym} 1100 750 0 0 {name=l87 lab=SN}
C {lab_pin.sym} 1100 780 0 0 {name=l88 lab=VDD}
T {matches M17} 1120 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 780 0 0 {name=M19 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 810 0 0 {name=l89 lab=SP}
C {lab_pin.sym} 1420 780 0 0 {name=l90 lab=IB}
C {lab_pin.sym} 1460 750 0 0 {name=l91 lab=VDD}
C {lab_pin.sym} 1460 780 0 0 {name=l92 lab=VDD}
T {top source 60 uA, 12 units} 1480 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 780 0 0 {name=M20 l=1u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 810 0 0 {name=l93 lab=SN}
C {lab_pin.sym} 1780 780 0 0 {name=l94 lab=IB}
C {lab_pin.sym} 1820 750 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1820 780 0 0 {name=l96 lab=VDD}
T {matches M19} 1840 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1040 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1010 0 0 {name=l97 lab=OUTP}
C {lab_pin.sym} 0 1070 0 0 {name=l98 lab=VSS}
T {output load for phase margin in the hold network} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 1040 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 360 1010 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 360 1070 0 0 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 720 1040 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 720 1010 0 0 {name=l101 lab=OUTP}
C {lab_pin.sym} 720 1070 0 0 {name=l102 lab=CMC}
T {C_C, 0.15 pF} 760 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 1040 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 1010 0 0 {name=l103 lab=OUTN}
C {lab_pin.sym} 1080 1070 0 0 {name=l104 lab=CMC}
T {C_C, 0.15 pF} 1120 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 1040 0 0 {name=C5 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 1010 0 0 {name=l105 lab=CSP}
C {lab_pin.sym} 1440 1070 0 0 {name=l106 lab=CSCP}
T {C_S, 74 fF, C_S/C_C = 0.49} 1480 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 1040 0 0 {name=C6 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 1010 0 0 {name=l107 lab=CSN}
C {lab_pin.sym} 1800 1070 0 0 {name=l108 lab=CSCN}
T {C_S, 74 fF} 1840 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} -20 1300 0 0 {name=l110 lab=P2}
C {lab_pin.sym} 20 1330 0 0 {name=l111 lab=CSP}
C {lab_pin.sym} 20 1300 0 0 {name=l112 lab=VSS}
T {long NMOS passes mid-rail at ss_cold} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1330 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} 340 1300 0 0 {name=l114 lab=P2B}
C {lab_pin.sym} 380 1270 0 0 {name=l115 lab=CSP}
C {lab_pin.sym} 380 1300 0 0 {name=l116 lab=VDD}
T {PMOS half for the top of the swing} 400 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1300 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1270 0 0 {name=l117 lab=CMC}
C {lab_pin.sym} 700 1300 0 0 {name=l118 lab=P2}
C {lab_pin.sym} 740 1330 0 0 {name=l119 lab=CSCP}
C {lab_pin.sym} 740 1300 0 0 {name=l120 lab=VSS}
T {control node near 0.4 V, short to keep channel charge off C_S} 760 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1300 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1270 0 0 {name=l121 lab=VOCM}
C {lab_pin.sym} 1060 1300 0 0 {name=l122 lab=P1}
C {lab_pin.sym} 1100 1330 0 0 {name=l123 lab=CSP}
C {lab_pin.sym} 1100 1300 0 0 {name=l124 lab=VSS}
T {refresh C_S from VOCM} 1120 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1300 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1330 0 0 {name=l125 lab=VOCM}
C {lab_pin.sym} 1420 1300 0 0 {name=l126 lab=P1B}
C {lab_pin.sym} 1460 1270 0 0 {name=l127 lab=CSP}
C {lab_pin.sym} 1460 1300 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1300 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 0 {name=l129 lab=CMREF}
C {lab_pin.sym} 1780 1300 0 0 {name=l130 lab=P1}
C {lab_pin.sym} 1820 1330 0 0 {name=l131 lab=CSCP}
C {lab_pin.sym} 1820 1300 0 0 {name=l132 lab=VSS}
T {refresh C_S from the reference, short to keep channel charge off C_S} 1840 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l133 lab=VOCM}
C {lab_pin.sym} -20 1560 0 0 {name=l134 lab=RST}
C {lab_pin.sym} 20 1590 0 0 {name=l135 lab=CSP}
C {lab_pin.sym} 20 1560 0 0 {name=l136 lab=VSS}
T {preset C_S in reset} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1560 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1590 0 0 {name=l137 lab=VOCM}
C {lab_pin.sym} 340 1560 0 0 {name=l138 lab=RSTB}
C {lab_pin.sym} 380 1530 0 0 {name=l139 lab=CSP}
C {lab_pin.sym} 380 1560 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1560 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1530 0 0 {name=l141 lab=CMREF}
C {lab_pin.sym} 700 1560 0 0 {name=l142 lab=RST}
C {lab_pin.sym} 740 1590 0 0 {name=l143 lab=CSCP}
C {lab_pin.sym} 740 1560 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1560 0 0 {name=M39 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1530 0 0 {name=l145 lab=OUTP}
C {lab_pin.sym} 1060 1560 0 0 {name=l146 lab=RST}
C {lab_pin.sym} 1100 1590 0 0 {name=l147 lab=VOCM}
C {lab_pin.sym} 1100 1560 0 0 {name=l148 lab=VSS}
T {hold output at VOCM in reset} 1120 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1560 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 1590 0 0 {name=l149 lab=OUTP}
C {lab_pin.sym} 1420 1560 0 0 {name=l150 lab=RSTB}
C {lab_pin.sym} 1460 1530 0 0 {name=l151 lab=VOCM}
C {lab_pin.sym} 1460 1560 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1560 0 0 {name=M41 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 0 {name=l153 lab=OUTN}
C {lab_pin.sym} 1780 1560 0 0 {name=l154 lab=P2}
C {lab_pin.sym} 1820 1590 0 0 {name=l155 lab=CSN}
C {lab_pin.sym} 1820 1560 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l157 lab=OUTN}
C {lab_pin.sym} -20 1820 0 0 {name=l158 lab=P2B}
C {lab_pin.sym} 20 1790 0 0 {name=l159 lab=CSN}
C {lab_pin.sym} 20 1820 0 0 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1820 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1790 0 0 {name=l161 lab=CMC}
C {lab_pin.sym} 340 1820 0 0 {name=l162 lab=P2}
C {lab_pin.sym} 380 1850 0 0 {name=l163 lab=CSCN}
C {lab_pin.sym} 380 1820 0 0 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1820 0 0 {name=M44 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1790 0 0 {name=l165 lab=VOCM}
C {lab_pin.sym} 700 1820 0 0 {name=l166 lab=P1}
C {lab_pin.sym} 740 1850 0 0 {name=l167 lab=CSN}
C {lab_pin.sym} 740 1820 0 0 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1820 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1850 0 0 {name=l169 lab=VOCM}
C {lab_pin.sym} 1060 1820 0 0 {name=l170 lab=P1B}
C {lab_pin.sym} 1100 1790 0 0 {name=l171 lab=CSN}
C {lab_pin.sym} 1100 1820 0 0 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1820 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 0 {name=l173 lab=CMREF}
C {lab_pin.sym} 1420 1820 0 0 {name=l174 lab=P1}
C {lab_pin.sym} 1460 1850 0 0 {name=l175 lab=CSCN}
C {lab_pin.sym} 1460 1820 0 0 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1820 0 0 {name=M47 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1790 0 0 {name=l177 lab=VOCM}
C {lab_pin.sym} 1780 1820 0 0 {name=l178 lab=RST}
C {lab_pin.sym} 1820 1850 0 0 {name=l179 lab=CSN}
C {lab_pin.sym} 1820 1820 0 0 {name=l180 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l181 lab=VOCM}
C {lab_pin.sym} -20 2080 0 0 {name=l182 lab=RSTB}
C {lab_pin.sym} 20 2050 0 0 {name=l183 lab=CSN}
C {lab_pin.sym} 20 2080 0 0 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2080 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2050 0 0 {name=l185 lab=CMREF}
C {lab_pin.sym} 340 2080 0 0 {name=l186 lab=RST}
C {lab_pin.sym} 380 2110 0 0 {name=l187 lab=CSCN}
C {lab_pin.sym} 380 2080 0 0 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2080 0 0 {name=M50 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2050 0 0 {name=l189 lab=OUTN}
C {lab_pin.sym} 700 2080 0 0 {name=l190 lab=RST}
C {lab_pin.sym} 740 2110 0 0 {name=l191 lab=VOCM}
C {lab_pin.sym} 740 2080 0 0 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 2080 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2110 0 0 {name=l193 lab=OUTN}
C {lab_pin.sym} 1060 2080 0 0 {name=l194 lab=RSTB}
C {lab_pin.sym} 1100 2050 0 0 {name=l195 lab=VOCM}
C {lab_pin.sym} 1100 2080 0 0 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2080 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2050 0 0 {name=l197 lab=CMC}
C {lab_pin.sym} 1420 2080 0 0 {name=l198 lab=RST}
C {lab_pin.sym} 1460 2110 0 0 {name=l199 lab=CMREF}
C {lab_pin.sym} 1460 2080 0 0 {name=l200 lab=VSS}
T {hold the control node at the reference, short for little charge on it} 1480 2120 0 0 0.2 0.2 {}
C {capa.sym} 1800 2080 0 0 {name=C10 value=10f m=1}
C {lab_pin.sym} 1800 2050 0 0 {name=l201 lab=FOLDP}
C {lab_pin.sym} 1800 2110 0 0 {name=l202 lab=VSS}
T {wire estimate} 1840 2120 0 0 0.2 0.2 {}
C {capa.sym} 0 2340 0 0 {name=C11 value=10f m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l203 lab=FOLDN}
C {lab_pin.sym} 0 2370 0 0 {name=l204 lab=VSS}
T {wire estimate} 40 2380 0 0 0.2 0.2 {}
C {capa.sym} 360 2340 0 0 {name=C12 value=20f m=1}
C {lab_pin.sym} 360 2310 0 0 {name=l205 lab=OUTP}
C {lab_pin.sym} 360 2370 0 0 {name=l206 lab=VSS}
T {wire estimate} 400 2380 0 0 0.2 0.2 {}
C {capa.sym} 720 2340 0 0 {name=C13 value=20f m=1}
C {lab_pin.sym} 720 2310 0 0 {name=l207 lab=OUTN}
C {lab_pin.sym} 720 2370 0 0 {name=l208 lab=VSS}
T {wire estimate} 760 2380 0 0 0.2 0.2 {}
C {capa.sym} 1080 2340 0 0 {name=C14 value=10f m=1}
C {lab_pin.sym} 1080 2310 0 0 {name=l209 lab=CMC}
C {lab_pin.sym} 1080 2370 0 0 {name=l210 lab=VSS}
T {wire estimate} 1120 2380 0 0 0.2 0.2 {}
T {Cascodes off in reset: the outputs then draw no current from VOCM through the reset switches} 0 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=M56 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l211 lab=VCP}
C {lab_pin.sym} -20 2600 0 0 {name=l212 lab=RSTB}
C {lab_pin.sym} 20 2630 0 0 {name=l213 lab=VCPM}
C {lab_pin.sym} 20 2600 0 0 {name=l214 lab=VSS}
T {static gate line, no current} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 2600 0 0 {name=M57 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2570 0 0 {name=l215 lab=VDD}
C {lab_pin.sym} 340 2600 0 0 {name=l216 lab=RSTB}
C {lab_pin.sym} 380 2630 0 0 {name=l217 lab=VCPM}
C {lab_pin.sym} 380 2600 0 0 {name=l218 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 2600 0 0 {name=M58 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2570 0 0 {name=l219 lab=VCN}
C {lab_pin.sym} 700 2600 0 0 {name=l220 lab=RSTB}
C {lab_pin.sym} 740 2630 0 0 {name=l221 lab=VCNM}
C {lab_pin.sym} 740 2600 0 0 {name=l222 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 2600 0 0 {name=M59 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 0 {name=l223 lab=VCNM}
C {lab_pin.sym} 1060 2600 0 0 {name=l224 lab=RST}
C {lab_pin.sym} 1100 2630 0 0 {name=l225 lab=VSS}
C {lab_pin.sym} 1100 2600 0 0 {name=l226 lab=VSS}
