* OTA gain curve, open-loop gain, input capacitance and noise in their networks

.param mode=1
.csparam band={mode > 0.5 ? 125k : 15.625k}
.include benches/model/network.spice

* Loop break probes between each summing node and its OTA input
vt1p x1p sum1p dc 0 ac 0
vt1n x1n sum1n dc 0 ac 0
vt2p x2p sum2p dc 0 ac 0
vt2n x2n sum2n dc 0 ac 0

* KLU breaks .noise
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* P2: the first OTA integrates, the second holds into the comparator
op
set vsup = $&v(vdd)
let sh = v(vocm) - 0.30
set sh = $&sh
alter vs1p dc = $sh
alter vs1n dc = $sh
alter vs2p dc = $sh
alter vs2n dc = $sh

* Trim the CMFB steady state in two passes
op
let ls1 = v(vocm) - v(xo1.vbn) + v(cm1) - (v(out1p) + v(out1n)) / 2
alter vls1 dc = $&ls1
op
let ls1 = v(vocm) - v(xo1.vbn) + v(cm1) - (v(out1p) + v(out1n)) / 2
alter vls1 dc = $&ls1

* Sweep the first OTA's differential output over +-0.5 V. The sweep reads
* microvolts at the OTA inputs, so the tolerances are tightened for it.
option reltol=1e-5 vntol=1e-9
dc vswing1 -0.5 0.5 0.05
let vo = v(out1p) - v(out1n)
let vi = v(x1p) - v(x1n)
let vcm_out = (v(out1p) + v(out1n)) / 2 - v(vocm)
wrdata ota1_dc.dat vo vi vcm_out
option reltol=1e-3 vntol=1e-6

* Open-loop gain and input current of the first OTA
alter vt1p ac = 1
alter vt1n ac = -1
ac dec 20 1k 10g
let again = (v(out1p) - v(out1n)) / (v(x1p) - v(x1n))
let gain_mag = mag(again)
let gain_ph = 180 / pi * cph(again)
let yin = -i(vt1p) / v(x1p)
let cin = imag(yin) / (2 * pi * real(frequency))
wrdata ota1_ac.dat gain_mag gain_ph cin
alter vt1p ac = 0
alter vt1n ac = 0

* Refer the noise to the first OTA's positive input, loop closed. The
* density then holds the noise of the network's switches as well, which was
* under 1% of the output noise power at 30 MHz at tt in fast mode.
noise v(out1p, out1n) vt1p dec 20 1k 1g
setplot previous
wrdata ota1_noise.dat inoise_spectrum onoise_spectrum

* Split the in-band noise by device, so that the OTA's own share is known
noise v(out1p, out1n) vt1p dec 4 1k $&band 1
set filetype=ascii
write ota1_parts.raw

* P1: the first OTA holds into C_12, the second integrates
alter vp1 dc = $vsup
alter vp1b dc = 0
alter vp1e dc = $vsup
alter vp2 dc = 0
alter vp2b dc = $vsup
alter vp2e dc = 0
alter vdp dc = 0
alter vdpb dc = $vsup
alter vstb dc = 0
op
let ls2 = v(vocm) - v(xo2.cmref) + v(cm2) - (v(out2p) + v(out2n)) / 2
alter vls2 dc = $&ls2
op
let ls2 = v(vocm) - v(xo2.cmref) + v(cm2) - (v(out2p) + v(out2n)) / 2
alter vls2 dc = $&ls2

* Sweep the second OTA's differential output
option reltol=1e-5 vntol=1e-9
dc vswing2 -0.5 0.5 0.05
let vo = v(out2p) - v(out2n)
let vi = v(x2p) - v(x2n)
let vcm_out = (v(out2p) + v(out2n)) / 2 - v(vocm)
wrdata ota2_dc.dat vo vi vcm_out
option reltol=1e-3 vntol=1e-6

* Open-loop gain and input current of the second OTA
alter vt2p ac = 1
alter vt2n ac = -1
ac dec 20 1k 10g
let again = (v(out2p) - v(out2n)) / (v(x2p) - v(x2n))
let gain_mag = mag(again)
let gain_ph = 180 / pi * cph(again)
let yin = -i(vt2p) / v(x2p)
let cin = imag(yin) / (2 * pi * real(frequency))
wrdata ota2_ac.dat gain_mag gain_ph cin
alter vt2p ac = 0
alter vt2n ac = 0

* Refer the noise to the second OTA's positive input
noise v(out2p, out2n) vt2p dec 20 1k 1g
setplot previous
wrdata ota2_noise.dat inoise_spectrum onoise_spectrum

* Split the in-band noise by device
noise v(out2p, out2n) vt2p dec 4 1k $&band 1
write ota2_parts.raw
.endc

.end
