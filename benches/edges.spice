* Time points after each host clock edge, for the whole-modulator benches
*
* The kit's MOS model (PSP103, loaded through OSDI) limits no terminal
* voltage between Newton iterations, and ngspice restarts a rejected step
* from the iterate that failed, not from the last accepted point. A first
* step after a CLK edge that spans clkgen's whole chain (CLK to P2 falling
* to P1 rising, about 2 ns) sent the iterate of clkgen's P2 chain tens of
* volts off the rails, and every smaller step after it failed too
* (doc/failures.md). The corners of these unloaded sources are breakpoints,
* where ngspice cuts the next step to a tenth of the gap. They fall every
* 0.2 ns from 20 ps to 3.5 ns after each CLK edge, so the step stays at tens
* of picoseconds through the whole chain, whose last phase edge comes about
* 2 ns after CLK. With corners only at 0.8, 1.5 and 2.5 ns a wake run still
* stopped: a 0.2 ns step across the rise of P1 sent req1b to -5.7 V.
*
* tdel is the time of the first CLK rise, tper the CLK period and np the
* number of periods covered (0: all). Both edges of the clock are covered,
* since the pulses are half a period wide.
.subckt edgebreaks ref tdel=0 tper=1u np=0
vbp0 bp0 ref pulse(0 1 {tdel + 20p} 30p 30p {tper/2 - 30p} {tper} {np})
vbp1 bp1 ref pulse(0 1 {tdel + 100p} 200p 200p {tper/2 - 200p} {tper} {np})
vbp2 bp2 ref pulse(0 1 {tdel + 500p} 200p 200p {tper/2 - 200p} {tper} {np})
vbp3 bp3 ref pulse(0 1 {tdel + 900p} 200p 200p {tper/2 - 200p} {tper} {np})
vbp4 bp4 ref pulse(0 1 {tdel + 1300p} 200p 200p {tper/2 - 200p} {tper} {np})
vbp5 bp5 ref pulse(0 1 {tdel + 1700p} 200p 200p {tper/2 - 200p} {tper} {np})
vbp6 bp6 ref pulse(0 1 {tdel + 2100p} 200p 200p {tper/2 - 200p} {tper} {np})
vbp7 bp7 ref pulse(0 1 {tdel + 2500p} 300p 300p {tper/2 - 300p} {tper} {np})
vbp8 bp8 ref pulse(0 1 {tdel + 3100p} 400p 400p {tper/2 - 400p} {tper} {np})
rbp0 bp0 ref 1meg
rbp1 bp1 ref 1meg
rbp2 bp2 ref 1meg
rbp3 bp3 ref 1meg
rbp4 bp4 ref 1meg
rbp5 bp5 ref 1meg
rbp6 bp6 ref 1meg
rbp7 bp7 ref 1meg
rbp8 bp8 ref 1meg
.ends edgebreaks
