* Time points after each host clock edge, for the whole-modulator benches
*
* The kit's MOS model (PSP103, loaded through OSDI) limits no terminal
* voltage between Newton iterations, and ngspice restarts a rejected step
* from the iterate that failed, not from the last accepted point. A first
* step after a CLK edge that spans clkgen's whole chain (CLK to P2 falling
* to P1 rising, about 2 ns) sent the iterate of clkgen's P2 chain tens of
* volts off the rails, and every smaller step after it failed too
* (doc/failures.md). The corners of these unloaded sources are breakpoints,
* where ngspice cuts the next step to a tenth of the gap, so the step after
* each CLK edge starts at a few picoseconds and grows through the chain.
*
* tdel is the time of the first CLK rise, tper the CLK period. Both edges of
* the clock are covered, since the pulses are half a period wide.
.subckt edgebreaks ref tdel=0 tper=1u
vbpa bpa ref pulse(0 1 {tdel + 20p} 30p 30p {tper/2 - 30p} {tper})
vbpb bpb ref pulse(0 1 {tdel + 100p} 300p 300p {tper/2 - 300p} {tper})
vbpc bpc ref pulse(0 1 {tdel + 800p} 700p 700p {tper/2 - 700p} {tper})
vbpd bpd ref pulse(0 1 {tdel + 2.5n} 1n 1n {tper/2 - 1n} {tper})
rbpa bpa ref 1meg
rbpb bpb ref 1meg
rbpc bpc ref 1meg
rbpd bpd ref 1meg
.ends edgebreaks
