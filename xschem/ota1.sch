v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -440 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -400 0 0 {name=p6 lab=OUTN}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=IB}
C {ipin.sym} -400 -320 0 0 {name=p8 lab=VOCM}
C {ipin.sym} -400 -280 0 0 {name=p9 lab=P1}
C {ipin.sym} -400 -240 0 0 {name=p10 lab=P1B}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=P2}
C {ipin.sym} -400 -160 0 0 {name=p12 lab=P2B}
C {ipin.sym} -400 -120 0 0 {name=p13 lab=RST}
C {ipin.sym} -400 -80 0 0 {name=p14 lab=RSTB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {IB diode, 10 uA, unit 5u/1u per 5 uA} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=1u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {3 units, 15 uA into the sink reference} 180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=1u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VSS}
T {sink density at 15 uA, gives VBN, the CMFB reference} 380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=VFR}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=VSS}
T {wide follower: VFR is the Vgs step between two sink densities} 580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M5 l=1u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VFR}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
T {4.5 uA load: VFR sits at the sink saturation voltage} 780 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=M6 l=1u w=15u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=VCP}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=VSS}
T {sink density, 15 uA for the PMOS cascode bias} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M7 l=0.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l25 lab=VCP}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l27 lab=VCP}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDD}
T {weak diode: VCP leaves about 0.2 V across the sources} 1180 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=M10 l=1u w=210u ng=42 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 1420 -30 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDD}
T {tail 210 uA, 42 units, below the sink current so the cascodes never cut off} 1380 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M11 l=0.3u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l33 lab=FOLDN}
C {lab_pin.sym} 20 170 0 0 {name=l34 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l35 lab=INP}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=TAIL}
T {input, 120 uA, moderate inversion, bulk at source for headroom at 0.30 V CM; 150 um for 1/f, wider adds gate-current noise and C_in} -20 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M12 l=0.3u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l37 lab=FOLDP}
C {lab_pin.sym} 220 170 0 0 {name=l38 lab=TAIL}
C {lab_pin.sym} 180 200 0 0 {name=l39 lab=INN}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=TAIL}
T {input, matches M11} 180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M13 l=1u w=225u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 lab=FOLDP}
C {lab_pin.sym} 420 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 380 200 0 0 {name=l43 lab=CMC}
C {lab_pin.sym} 420 200 0 0 {name=l44 lab=VSS}
T {sink 230 uA, 0.06 V overdrive; 1 um keeps the CMFB node light} 380 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M14 l=1u w=225u ng=45 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l45 lab=FOLDN}
C {lab_pin.sym} 620 230 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 580 200 0 0 {name=l47 lab=CMC}
C {lab_pin.sym} 620 200 0 0 {name=l48 lab=VSS}
T {sink, matches M13} 580 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M15 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 820 230 0 0 {name=l50 lab=FOLDP}
C {lab_pin.sym} 780 200 0 0 {name=l51 lab=GCP}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=VSS}
T {NMOS cascode 120 uA, wide for the bottom of the swing at ff_hot} 780 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M16 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l53 lab=OUTN}
C {lab_pin.sym} 1020 230 0 0 {name=l54 lab=FOLDN}
C {lab_pin.sym} 980 200 0 0 {name=l55 lab=GCN}
C {lab_pin.sym} 1020 200 0 0 {name=l56 lab=VSS}
T {NMOS cascode, matches M15} 980 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M17 l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l57 lab=OUTP}
C {lab_pin.sym} 1220 170 0 0 {name=l58 lab=SP}
C {lab_pin.sym} 1180 200 0 0 {name=l59 lab=VCP}
C {lab_pin.sym} 1220 200 0 0 {name=l60 lab=VDD}
T {PMOS cascode 120 uA, wide for the top of the swing at ff_hot} 1180 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=M18 l=0.5u w=200u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 1420 170 0 0 {name=l62 lab=SN}
C {lab_pin.sym} 1380 200 0 0 {name=l63 lab=VCP}
C {lab_pin.sym} 1420 200 0 0 {name=l64 lab=VDD}
T {PMOS cascode, matches M17} 1380 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M19 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l65 lab=SP}
C {lab_pin.sym} 20 370 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l67 lab=IB}
C {lab_pin.sym} 20 400 0 0 {name=l68 lab=VDD}
T {top source 120 uA, 24 units; at 160u/1.4u for 1/f the gate load on IB1 held the bias 4.7 % low when bias-good rose at ff_hot} -20 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M20 l=1u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l69 lab=SN}
C {lab_pin.sym} 220 370 0 0 {name=l70 lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l71 lab=IB}
C {lab_pin.sym} 220 400 0 0 {name=l72 lab=VDD}
T {top source, matches M19} 180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M60 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l73 lab=BTP}
C {lab_pin.sym} 420 370 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l75 lab=IB}
C {lab_pin.sym} 420 400 0 0 {name=l76 lab=VDD}
T {booster tail} 380 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M61 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l77 lab=BMP}
C {lab_pin.sym} 620 370 0 0 {name=l78 lab=BTP}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=VFR}
C {lab_pin.sym} 620 400 0 0 {name=l80 lab=VDD}
T {booster input at the reference, well at VDD to lift the tail} 580 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=M62 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l81 lab=GCP}
C {lab_pin.sym} 820 370 0 0 {name=l82 lab=BTP}
C {lab_pin.sym} 780 400 0 0 {name=l83 lab=FOLDP}
C {lab_pin.sym} 820 400 0 0 {name=l84 lab=VDD}
T {booster input at the fold node, 12 um for 1/f, wider costs phase margin} 780 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M63 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 lab=BMP}
C {lab_pin.sym} 1020 430 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 980 400 0 0 {name=l87 lab=BMP}
C {lab_pin.sym} 1020 400 0 0 {name=l88 lab=VSS}
T {booster mirror, 2 um long for 1/f at the same VGS} 980 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M64 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l89 lab=GCP}
C {lab_pin.sym} 1220 430 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l91 lab=BMP}
C {lab_pin.sym} 1220 400 0 0 {name=l92 lab=VSS}
T {booster mirror output} 1180 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=M65 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l93 lab=BTN}
C {lab_pin.sym} 1420 370 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 1380 400 0 0 {name=l95 lab=IB}
C {lab_pin.sym} 1420 400 0 0 {name=l96 lab=VDD}
T {booster tail} 1380 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M66 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l97 lab=BMN}
C {lab_pin.sym} 20 570 0 0 {name=l98 lab=BTN}
C {lab_pin.sym} -20 600 0 0 {name=l99 lab=VFR}
C {lab_pin.sym} 20 600 0 0 {name=l100 lab=VDD}
T {booster input at the reference, well at VDD to lift the tail} -20 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M67 l=1u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 630 0 0 {name=l101 lab=GCN}
C {lab_pin.sym} 220 570 0 0 {name=l102 lab=BTN}
C {lab_pin.sym} 180 600 0 0 {name=l103 lab=FOLDN}
C {lab_pin.sym} 220 600 0 0 {name=l104 lab=VDD}
T {booster input at the fold node} 180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M68 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l105 lab=BMN}
C {lab_pin.sym} 420 630 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 380 600 0 0 {name=l107 lab=BMN}
C {lab_pin.sym} 420 600 0 0 {name=l108 lab=VSS}
T {booster mirror} 380 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M69 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l109 lab=GCN}
C {lab_pin.sym} 620 630 0 0 {name=l110 lab=VSS}
C {lab_pin.sym} 580 600 0 0 {name=l111 lab=BMN}
C {lab_pin.sym} 620 600 0 0 {name=l112 lab=VSS}
T {booster mirror output} 580 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 0 {name=l113 lab=OUTP}
C {lab_pin.sym} 800 630 0 0 {name=l114 lab=CMC}
T {C_C, 0.2 pF sense} 780 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 600 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l115 lab=OUTN}
C {lab_pin.sym} 1000 630 0 0 {name=l116 lab=CMC}
T {C_C, 0.2 pF sense} 980 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=C3 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l117 lab=CSP}
C {lab_pin.sym} 1200 630 0 0 {name=l118 lab=CSCP}
T {C_S, 0.12 pF, C_S/C_C = 0.6: at 60 fF the drawn wiring on these nodes (0.1 pF each) slowed the CM settling} 1180 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=C4 model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 0 {name=l119 lab=CSN}
C {lab_pin.sym} 1400 630 0 0 {name=l120 lab=CSCN}
T {C_S, 0.12 pF} 1380 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M30 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l121 lab=OUTP}
C {lab_pin.sym} 20 830 0 0 {name=l122 lab=CSP}
C {lab_pin.sym} -20 800 0 0 {name=l123 lab=P1}
C {lab_pin.sym} 20 800 0 0 {name=l124 lab=VSS}
T {output switch, long NMOS conducts to 0.65 V at ss_cold} -20 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=M31 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 0 {name=l125 lab=OUTP}
C {lab_pin.sym} 220 770 0 0 {name=l126 lab=CSP}
C {lab_pin.sym} 180 800 0 0 {name=l127 lab=P1B}
C {lab_pin.sym} 220 800 0 0 {name=l128 lab=VDD}
T {PMOS half for the top of the swing} 180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l129 lab=CMC}
C {lab_pin.sym} 420 830 0 0 {name=l130 lab=CSCP}
C {lab_pin.sym} 380 800 0 0 {name=l131 lab=P1}
C {lab_pin.sym} 420 800 0 0 {name=l132 lab=VSS}
T {control node side, near 0.4 V, short to keep channel charge off C_S} 380 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M33 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l133 lab=VOCM}
C {lab_pin.sym} 620 830 0 0 {name=l134 lab=CSP}
C {lab_pin.sym} 580 800 0 0 {name=l135 lab=P2}
C {lab_pin.sym} 620 800 0 0 {name=l136 lab=VSS}
T {refresh C_S from VOCM} 580 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l137 lab=VOCM}
C {lab_pin.sym} 820 770 0 0 {name=l138 lab=CSP}
C {lab_pin.sym} 780 800 0 0 {name=l139 lab=P2B}
C {lab_pin.sym} 820 800 0 0 {name=l140 lab=VDD}
T {PMOS half of the VOCM switch} 780 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l141 lab=VBN}
C {lab_pin.sym} 1020 830 0 0 {name=l142 lab=CSCP}
C {lab_pin.sym} 980 800 0 0 {name=l143 lab=P2}
C {lab_pin.sym} 1020 800 0 0 {name=l144 lab=VSS}
T {refresh C_S from the reference, short to keep channel charge off C_S} 980 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l145 lab=VOCM}
C {lab_pin.sym} 1220 830 0 0 {name=l146 lab=CSP}
C {lab_pin.sym} 1180 800 0 0 {name=l147 lab=RST}
C {lab_pin.sym} 1220 800 0 0 {name=l148 lab=VSS}
T {preset C_S in reset} 1180 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 0 {name=l149 lab=VOCM}
C {lab_pin.sym} 1420 770 0 0 {name=l150 lab=CSP}
C {lab_pin.sym} 1380 800 0 0 {name=l151 lab=RSTB}
C {lab_pin.sym} 1420 800 0 0 {name=l152 lab=VDD}
T {preset C_S in reset} 1380 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l153 lab=VBN}
C {lab_pin.sym} 20 1030 0 0 {name=l154 lab=CSCP}
C {lab_pin.sym} -20 1000 0 0 {name=l155 lab=RST}
C {lab_pin.sym} 20 1000 0 0 {name=l156 lab=VSS}
T {preset C_S in reset, short to keep channel charge off C_S} -20 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1000 0 0 {name=M39 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l157 lab=OUTP}
C {lab_pin.sym} 220 1030 0 0 {name=l158 lab=VOCM}
C {lab_pin.sym} 180 1000 0 0 {name=l159 lab=RST}
C {lab_pin.sym} 220 1000 0 0 {name=l160 lab=VSS}
T {hold output at VOCM in reset} 180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1000 0 0 {name=M40 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l161 lab=OUTP}
C {lab_pin.sym} 420 970 0 0 {name=l162 lab=VOCM}
C {lab_pin.sym} 380 1000 0 0 {name=l163 lab=RSTB}
C {lab_pin.sym} 420 1000 0 0 {name=l164 lab=VDD}
T {PMOS half of the reset switch} 380 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=M41 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l165 lab=OUTN}
C {lab_pin.sym} 620 1030 0 0 {name=l166 lab=CSN}
C {lab_pin.sym} 580 1000 0 0 {name=l167 lab=P1}
C {lab_pin.sym} 620 1000 0 0 {name=l168 lab=VSS}
T {output switch, long NMOS conducts to 0.65 V at ss_cold} 580 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1000 0 0 {name=M42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l169 lab=OUTN}
C {lab_pin.sym} 820 970 0 0 {name=l170 lab=CSN}
C {lab_pin.sym} 780 1000 0 0 {name=l171 lab=P1B}
C {lab_pin.sym} 820 1000 0 0 {name=l172 lab=VDD}
T {PMOS half for the top of the swing} 780 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l173 lab=CMC}
C {lab_pin.sym} 1020 1030 0 0 {name=l174 lab=CSCN}
C {lab_pin.sym} 980 1000 0 0 {name=l175 lab=P1}
C {lab_pin.sym} 1020 1000 0 0 {name=l176 lab=VSS}
T {control node side, near 0.4 V, short to keep channel charge off C_S} 980 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=M44 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l177 lab=VOCM}
C {lab_pin.sym} 1220 1030 0 0 {name=l178 lab=CSN}
C {lab_pin.sym} 1180 1000 0 0 {name=l179 lab=P2}
C {lab_pin.sym} 1220 1000 0 0 {name=l180 lab=VSS}
T {refresh C_S from VOCM} 1180 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=M45 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 0 {name=l181 lab=VOCM}
C {lab_pin.sym} 1420 970 0 0 {name=l182 lab=CSN}
C {lab_pin.sym} 1380 1000 0 0 {name=l183 lab=P2B}
C {lab_pin.sym} 1420 1000 0 0 {name=l184 lab=VDD}
T {PMOS half of the VOCM switch} 1380 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l185 lab=VBN}
C {lab_pin.sym} 20 1230 0 0 {name=l186 lab=CSCN}
C {lab_pin.sym} -20 1200 0 0 {name=l187 lab=P2}
C {lab_pin.sym} 20 1200 0 0 {name=l188 lab=VSS}
T {refresh C_S from the reference, short to keep channel charge off C_S} -20 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M47 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l189 lab=VOCM}
C {lab_pin.sym} 220 1230 0 0 {name=l190 lab=CSN}
C {lab_pin.sym} 180 1200 0 0 {name=l191 lab=RST}
C {lab_pin.sym} 220 1200 0 0 {name=l192 lab=VSS}
T {preset C_S in reset} 180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l193 lab=VOCM}
C {lab_pin.sym} 420 1170 0 0 {name=l194 lab=CSN}
C {lab_pin.sym} 380 1200 0 0 {name=l195 lab=RSTB}
C {lab_pin.sym} 420 1200 0 0 {name=l196 lab=VDD}
T {preset C_S in reset} 380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l197 lab=VBN}
C {lab_pin.sym} 620 1230 0 0 {name=l198 lab=CSCN}
C {lab_pin.sym} 580 1200 0 0 {name=l199 lab=RST}
C {lab_pin.sym} 620 1200 0 0 {name=l200 lab=VSS}
T {preset C_S in reset, short to keep channel charge off C_S} 580 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M50 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l201 lab=OUTN}
C {lab_pin.sym} 820 1230 0 0 {name=l202 lab=VOCM}
C {lab_pin.sym} 780 1200 0 0 {name=l203 lab=RST}
C {lab_pin.sym} 820 1200 0 0 {name=l204 lab=VSS}
T {hold output at VOCM in reset} 780 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=M51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 0 {name=l205 lab=OUTN}
C {lab_pin.sym} 1020 1170 0 0 {name=l206 lab=VOCM}
C {lab_pin.sym} 980 1200 0 0 {name=l207 lab=RSTB}
C {lab_pin.sym} 1020 1200 0 0 {name=l208 lab=VDD}
T {PMOS half of the reset switch} 980 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l209 lab=CMC}
C {lab_pin.sym} 1220 1230 0 0 {name=l210 lab=VBN}
C {lab_pin.sym} 1180 1200 0 0 {name=l211 lab=RST}
C {lab_pin.sym} 1220 1200 0 0 {name=l212 lab=VSS}
T {hold the control node at the reference in reset, short for little charge on it} 1180 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l213 lab=GCP}
C {lab_pin.sym} 1420 1230 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l215 lab=RST}
C {lab_pin.sym} 1420 1200 0 0 {name=l216 lab=VSS}
T {NMOS cascode off in reset, so that the OTA does not pull VOCM} 1380 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l217 lab=GCN}
C {lab_pin.sym} 20 1430 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} -20 1400 0 0 {name=l219 lab=RST}
C {lab_pin.sym} 20 1400 0 0 {name=l220 lab=VSS}
T {NMOS cascode off in reset, so that the OTA does not pull VOCM} -20 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1400 0 0 {name=M55 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1430 0 0 {name=l221 lab=VCP}
C {lab_pin.sym} 220 1370 0 0 {name=l222 lab=VDD}
C {lab_pin.sym} 180 1400 0 0 {name=l223 lab=RSTB}
C {lab_pin.sym} 220 1400 0 0 {name=l224 lab=VDD}
T {PMOS cascodes off in reset, so that the OTA does not pull VOCM} 180 1445 0 0 0.2 0.2 {}
