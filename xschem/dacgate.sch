v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC switch gates} -560 -160 0 0 0.5 0.5 {}
C {iopin.sym} -480 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -480 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -480 60 0 0 {name=p3 lab=P2}
C {ipin.sym} -480 90 0 0 {name=p4 lab=Y}
C {ipin.sym} -480 120 0 0 {name=p5 lab=YB}
C {opin.sym} -480 150 0 0 {name=p6 lab=DP}
C {opin.sym} -480 180 0 0 {name=p7 lab=DPB}
C {opin.sym} -480 210 0 0 {name=p8 lab=DN}
C {opin.sym} -480 240 0 0 {name=p9 lab=DNB}
C {opin.sym} -480 270 0 0 {name=p10 lab=BIT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=DPB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P2}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {0.15 pF of switch gates} -40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l5 lab=DPB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
T {0.15 pF of switch gates} 260 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=DPB}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=P2}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=DPB_s}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=VSS}
T {falls in 0.12 ns at ss_cold} 560 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=DPB_s}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=VSS}
T {falls in 0.12 ns at ss_cold} 860 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M5 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=DP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=DPB}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=VDD}
T {rises in 0.12 ns into 0.15 pF, ss_cold} 1160 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 lab=DP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=DPB}
C {lab_pin.sym} 1520 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 lab=VSS}
T {0.15 pF of switch gates} 1460 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M7 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l25 lab=DNB}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=P2}
C {lab_pin.sym} 1820 -30 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l28 lab=VDD}
T {0.15 pF of switch gates} 1760 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M8 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l29 lab=DNB}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=YB}
C {lab_pin.sym} 2120 -30 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 2120 0 0 1 {name=l32 lab=VDD}
T {0.15 pF of switch gates} 2060 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M9 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l33 lab=DNB}
C {lab_pin.sym} -20 220 0 0 {name=l34 lab=P2}
C {lab_pin.sym} 20 250 0 1 {name=l35 lab=DNB_s}
C {lab_pin.sym} 20 220 0 1 {name=l36 lab=VSS}
T {falls in 0.12 ns at ss_cold} -40 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=M10 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 1 {name=l37 lab=DNB_s}
C {lab_pin.sym} 280 220 0 0 {name=l38 lab=YB}
C {lab_pin.sym} 320 250 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 320 220 0 1 {name=l40 lab=VSS}
T {falls in 0.12 ns at ss_cold} 260 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=M11 l=0.13u w=14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 1 {name=l41 lab=DN}
C {lab_pin.sym} 580 220 0 0 {name=l42 lab=DNB}
C {lab_pin.sym} 620 190 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 620 220 0 1 {name=l44 lab=VDD}
T {rises in 0.12 ns into 0.15 pF, ss_cold} 560 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 1 {name=l45 lab=DN}
C {lab_pin.sym} 880 220 0 0 {name=l46 lab=DNB}
C {lab_pin.sym} 920 250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 920 220 0 1 {name=l48 lab=VSS}
T {0.15 pF of switch gates} 860 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l49 lab=bit_b}
C {lab_pin.sym} 1180 220 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 1220 190 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1220 220 0 1 {name=l52 lab=VDD}
T {light load on Y} 1160 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 1 {name=l53 lab=bit_b}
C {lab_pin.sym} 1480 220 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 1520 250 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1520 220 0 1 {name=l56 lab=VSS}
T {light load on Y} 1460 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 220 0 0 {name=M15 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 250 0 1 {name=l57 lab=BIT}
C {lab_pin.sym} 1780 220 0 0 {name=l58 lab=bit_b}
C {lab_pin.sym} 1820 190 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1820 220 0 1 {name=l60 lab=VDD}
T {50 fF pin load and wire} 1760 270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 1 {name=l61 lab=BIT}
C {lab_pin.sym} 2080 220 0 0 {name=l62 lab=bit_b}
C {lab_pin.sym} 2120 250 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 220 0 1 {name=l64 lab=VSS}
T {50 fF pin load and wire} 2060 270 0 0 0.15 0.15 {}
