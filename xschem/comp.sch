v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -560 -160 0 0 0.5 0.5 {}
C {iopin.sym} -480 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 60 0 0 {name=p3 lab=INP}
C {ipin.sym} -480 90 0 0 {name=p4 lab=INN}
C {ipin.sym} -480 120 0 0 {name=p5 lab=STROBE}
C {ipin.sym} -480 150 0 0 {name=p6 lab=RST}
C {opin.sym} -480 180 0 0 {name=p7 lab=Y}
C {opin.sym} -480 210 0 0 {name=p8 lab=YB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1.0u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {long channel keeps 0.17 V overdrive at 0.5 V, ss_cold} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=1.0u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSS}
T {long channel keeps 0.17 V overdrive at 0.5 V, ss_cold} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=STROBE}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {wide tail integrates fast, drops under 20 mV} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=sn}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=sp}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {0.2 um lowers Vt, regenerates faster at ss_cold} 860 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 lab=sp}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=sn}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VSS}
T {0.2 um lowers Vt, regenerates faster at ss_cold} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l21 lab=sn}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=sp}
C {lab_pin.sym} 1520 -30 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VDD}
T {latch gain, small cap} 1460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=sp}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=sn}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
T {latch gain, small cap} 1760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=sn}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=STROBE}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
T {precharge in 0.5 ns, light load} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l33 lab=sp}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 20 190 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VDD}
T {precharge in 0.5 ns, light load} -40 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 220 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 250 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=STROBE}
C {lab_pin.sym} 320 190 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 320 220 0 1 {name=l40 lab=VDD}
T {precharge, stops memory} 260 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l41 lab=xn}
C {lab_pin.sym} 580 220 0 0 {name=l42 lab=STROBE}
C {lab_pin.sym} 620 190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 220 0 1 {name=l44 lab=VDD}
T {precharge, stops memory} 560 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=M12 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 250 0 1 {name=l45 lab=snb}
C {lab_pin.sym} 880 220 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 920 190 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 920 220 0 1 {name=l48 lab=VDD}
T {equal load on both sides} 860 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l49 lab=snb}
C {lab_pin.sym} 1180 220 0 0 {name=l50 lab=sn}
C {lab_pin.sym} 1220 250 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 220 0 1 {name=l52 lab=VSS}
T {equal load on both sides} 1160 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=M14 l=0.13u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 250 0 1 {name=l53 lab=spb}
C {lab_pin.sym} 1480 220 0 0 {name=l54 lab=sp}
C {lab_pin.sym} 1520 190 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 1520 220 0 1 {name=l56 lab=VDD}
T {equal load on both sides} 1460 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 1 {name=l57 lab=spb}
C {lab_pin.sym} 1780 220 0 0 {name=l58 lab=sp}
C {lab_pin.sym} 1820 250 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 220 0 1 {name=l60 lab=VSS}
T {equal load on both sides} 1760 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=M16 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 1 {name=l61 lab=Y_s}
C {lab_pin.sym} 2080 220 0 0 {name=l62 lab=spb}
C {lab_pin.sym} 2120 190 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2120 220 0 1 {name=l64 lab=VDD}
T {SR latch, drives dacgate} 2060 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=M17 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l65 lab=Y}
C {lab_pin.sym} -20 440 0 0 {name=l66 lab=YB}
C {lab_pin.sym} 20 410 0 1 {name=l67 lab=Y_s}
C {lab_pin.sym} 20 440 0 1 {name=l68 lab=VDD}
T {SR latch, drives dacgate} -40 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=M18 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 1 {name=l69 lab=Y}
C {lab_pin.sym} 280 440 0 0 {name=l70 lab=spb}
C {lab_pin.sym} 320 470 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 320 440 0 1 {name=l72 lab=VSS}
T {SR latch, drives dacgate} 260 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=M19 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 1 {name=l73 lab=Y}
C {lab_pin.sym} 580 440 0 0 {name=l74 lab=YB}
C {lab_pin.sym} 620 470 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 620 440 0 1 {name=l76 lab=VSS}
T {SR latch, drives dacgate} 560 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 440 0 0 {name=M20 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l77 lab=YB_s}
C {lab_pin.sym} 880 440 0 0 {name=l78 lab=snb}
C {lab_pin.sym} 920 410 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 920 440 0 1 {name=l80 lab=VDD}
T {SR latch, drives dacgate} 860 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=M21 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l81 lab=YB}
C {lab_pin.sym} 1180 440 0 0 {name=l82 lab=Y}
C {lab_pin.sym} 1220 410 0 1 {name=l83 lab=YB_s}
C {lab_pin.sym} 1220 440 0 1 {name=l84 lab=VDD}
T {SR latch, drives dacgate} 1160 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=M22 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 1 {name=l85 lab=YB}
C {lab_pin.sym} 1480 440 0 0 {name=l86 lab=snb}
C {lab_pin.sym} 1520 470 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 440 0 1 {name=l88 lab=VSS}
T {SR latch, drives dacgate} 1460 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 440 0 0 {name=M23 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 1 {name=l89 lab=YB}
C {lab_pin.sym} 1780 440 0 0 {name=l90 lab=Y}
C {lab_pin.sym} 1820 470 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1820 440 0 1 {name=l92 lab=VSS}
T {SR latch, drives dacgate} 1760 490 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l93 lab=Y}
C {lab_pin.sym} 2080 440 0 0 {name=l94 lab=RST}
C {lab_pin.sym} 2120 470 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2120 440 0 1 {name=l96 lab=VSS}
T {clears Y in reset, outdrives the latch} 2060 490 0 0 0.15 0.15 {}
