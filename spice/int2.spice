* Second integrator

* The capacitors and switches sit in int2net so that the loop bench can
* break the loop between the summing nodes and the OTA inputs.
.subckt int2 VDD VSS VINP VINN VREFP VREFN VCM VOCM IB2 P1 P1B P1E P1EB P2 P2B P2E P2EB DP DPB DN DNB RST RSTB IN1P IN1N OUTP OUTN
xota VDD VSS SUMP SUMN OUTP OUTN IB2 VOCM P1 P1B P2 P2B RST RSTB ota2
xnet VDD VSS VINP VINN VREFP VREFN VCM VOCM P1 P1B P1E P2 P2B P2E DP DPB DN DNB RST RSTB IN1P IN1N SUMP SUMN OUTP OUTN int2net
.ends int2

.subckt int2net VDD VSS VINP VINN VREFP VREFN VCM VOCM P1 P1B P1E P2 P2B P2E DP DPB DN DNB RST RSTB IN1P IN1N SUMP SUMN OUTP OUTN

* Unit capacitor 0.5 pF: C_FF one unit, C_12 two, C_I2 five per side
xcffp TOPP BFFP cap_cmim w=18.2u l=18.2u m=1
xcffn TOPN BFFN cap_cmim w=18.2u l=18.2u m=1
xc12p1 TOPP B12P cap_cmim w=18.2u l=18.2u m=1
xc12p2 TOPP B12P cap_cmim w=18.2u l=18.2u m=1
xc12n1 TOPN B12N cap_cmim w=18.2u l=18.2u m=1
xc12n2 TOPN B12N cap_cmim w=18.2u l=18.2u m=1
xci2p1 SUMN OUTP cap_cmim w=18.2u l=18.2u m=1
xci2p2 SUMN OUTP cap_cmim w=18.2u l=18.2u m=1
xci2p3 SUMN OUTP cap_cmim w=18.2u l=18.2u m=1
xci2p4 SUMN OUTP cap_cmim w=18.2u l=18.2u m=1
xci2p5 SUMN OUTP cap_cmim w=18.2u l=18.2u m=1
xci2n1 SUMP OUTN cap_cmim w=18.2u l=18.2u m=1
xci2n2 SUMP OUTN cap_cmim w=18.2u l=18.2u m=1
xci2n3 SUMP OUTN cap_cmim w=18.2u l=18.2u m=1
xci2n4 SUMP OUTN cap_cmim w=18.2u l=18.2u m=1
xci2n5 SUMP OUTN cap_cmim w=18.2u l=18.2u m=1

* C_FF bottom plates to the input in P1
* A 0.5 um NMOS still conducts at 0.55 V in ss_cold, where a 0.13 um one is off.
xsinp_n BFFP P1 VINP VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xsinp_p BFFP P1B VINP VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsinn_n BFFN P1 VINN VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xsinn_p BFFN P1B VINN VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* DAC in P2, positive side: VREFP by DP, VREFN by DN
xsrpp_n BFFP DP VREFP VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xsrpp_p BFFP DPB VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xsrnp BFFP DN VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* DAC in P2, negative side: VREFN by DP, VREFP by DN
xsrnn BFFN DP VREFN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xsrpn_n BFFN DN VREFP VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xsrpn_p BFFN DNB VREFP VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* C_12 bottom plates to the first integrator's outputs in P1, which swing
* 0.27 to 0.85 V, so both halves of the gate are needed
xs1p_n B12P P1 IN1P VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xs1p_p B12P P1B IN1P VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xs1n_n B12N P1 IN1N VSS sg13_lv_nmos w=8u l=0.5u ng=2 m=1
xs1n_p B12N P1B IN1N VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1

* C_12 bottom plates to VOCM in P2
xsop_n B12P P2 VOCM VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xsop_p B12P P2B VOCM VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xson_n B12N P2 VOCM VSS sg13_lv_nmos w=4u l=0.5u ng=1 m=1
xson_p B12N P2B VOCM VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* Top plates to the summing nodes in P1E, in the settling path
xstsp TOPP P1E SUMN VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xstsn TOPN P1E SUMP VSS sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* Top plates to VCM in P2E
xstcp TOPP P2E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xstcn TOPN P2E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* Reset: summing nodes and top plates to VCM, C_12 to VOCM, C_FF to VCM.
* The plates are preset so that the first P1 after reset starts from a known charge.
xsrst_p SUMN RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsrst_n SUMP RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsrtp TOPP RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsrtn TOPN RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsrfp BFFP RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsrfn BFFN RST VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xsr1p_n B12P RST VOCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xsr1p_p B12P RSTB VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xsr1n_n B12N RST VOCM VSS sg13_lv_nmos w=1u l=0.5u ng=1 m=1
xsr1n_p B12N RSTB VOCM VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* Wire estimates
cwfp BFFP VSS 10f
cwfn BFFN VSS 10f
cw1p B12P VSS 15f
cw1n B12N VSS 15f
cwtp TOPP VSS 10f
cwtn TOPN VSS 10f
cwsp SUMP VSS 10f
cwsn SUMN VSS 10f
cwop OUTP VSS 20f
cwon OUTN VSS 20f

.ends int2net
