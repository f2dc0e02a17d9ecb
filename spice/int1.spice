* First integrator

* The capacitors and switches sit in int1net so that the loop bench can
* break the loop between the summing nodes and the OTA inputs.
.subckt int1 VDD VSS VINP VINN VREFP VREFN VCM VOCM IB1 P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RST RSTB OUTP OUTN
xota VDD VSS SUMP SUMN OUTP OUTN IB1 VOCM P1 P1B P2 P2B RST RSTB ota1
xnet VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P1E P2E DP DPB DN DNB RST SUMP SUMN OUTP OUTN int1net
.ends int1

.subckt int1net VDD VSS VINP VINN VREFP VREFN VCM P1 P1B P1E P2E DP DPB DN DNB RST SUMP SUMN OUTP OUTN

* C_S1, 1.0 pF per side, top plate toward the summing node
xcsp TOPP BOTP cap_cmim w=25.77u l=25.77u m=1
xcsn TOPN BOTN cap_cmim w=25.77u l=25.77u m=1

* C_I1, 2.0 pF per side as two C_S1 units for ratio matching
xcip1 SUMN OUTP cap_cmim w=25.77u l=25.77u m=1
xcip2 SUMN OUTP cap_cmim w=25.77u l=25.77u m=1
xcin1 SUMP OUTN cap_cmim w=25.77u l=25.77u m=1
xcin2 SUMP OUTN cap_cmim w=25.77u l=25.77u m=1

* Input sampling in P1, transmission gates over 0.05 to 0.55 V
* 10u NMOS keeps the P1 time constant near 3 ns at ss_cold
xsinp_n BOTP P1 VINP VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xsinp_p BOTP P1B VINP VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1
xsinn_n BOTN P1 VINN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xsinn_p BOTN P1B VINN VDD sg13_lv_pmos w=10u l=0.13u ng=2 m=1

* DAC in P2, positive side: VREFP by DP, VREFN by DN
* The PMOS well sits at VREFP, which drops its threshold enough to conduct
* at 0.55 V in ss_cold. Bottom plates never rise above VREFP in normal range.
xsrpp_n BOTP DP VREFP VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xsrpp_p BOTP DPB VREFP VREFP sg13_lv_pmos w=20u l=0.13u ng=4 m=1
xsrnp BOTP DN VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1

* DAC in P2, negative side: VREFN by DP, VREFP by DN
xsrnn BOTN DP VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xsrpn_n BOTN DN VREFP VSS sg13_lv_nmos w=20u l=0.13u ng=4 m=1
xsrpn_p BOTN DNB VREFP VREFP sg13_lv_pmos w=20u l=0.13u ng=4 m=1

* Top plates to VCM in P1E
xstcp TOPP P1E VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xstcn TOPN P1E VCM VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1

* Top plates to the summing nodes in P2E, in the settling path
xstsp TOPP P2E SUMN VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1
xstsn TOPN P2E SUMP VSS sg13_lv_nmos w=10u l=0.13u ng=2 m=1

* Summing nodes to VCM in reset
xsrst_p SUMN RST VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsrst_n SUMP RST VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.ends int1net
