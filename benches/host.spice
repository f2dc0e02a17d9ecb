* Host side of the Enscif pins

* Source impedances and decoupling that the host presents to the IP. The
* ideal sources stay in the deck and connect at the *S pins.
.subckt host VDDS VINPS VINNS VREFPS VREFNS VCMS CLKS MODES PDS
+ VDD VINP VINN VREFP VREFN VCM CLK MODE PD BIT

* supply: bond wire and package resistance, on-chip decoupling
rvdd VDDS VDD 0.5
cvdd VDD 0 200p

* input driver, 500 ohm per side, pad and trace capacitance
rinp VINPS VINP 500
rinn VINNS VINN 500
cinp VINP 0 1p
cinn VINN 0 1p

* reference and common-mode buffers with their decoupling
rrefp VREFPS VREFP 20
rrefn VREFNS VREFN 20
rvcm VCMS VCM 20
crefp VREFP 0 100p
crefn VREFN 0 100p
cvcm VCM 0 100p

* digital inputs: 50 ohm drivers, pad capacitance
rclk CLKS CLK 50
rmode MODES MODE 50
rpd PDS PD 50
cclk CLK 0 0.3p
cmode MODE 0 0.3p
cpd PD 0 0.3p

* BIT load: decimator input and wiring
cbit BIT 0 50f
.ends host
