* Comparator step across its regeneration, the NaN stop in small
*
* The comparator's state and inputs are those of the -3 dBFS sine run at
* ff_hot 0.573 ns after the CLK fall at 96.859 us, the last accepted point
* before that run stopped (doc/failures.md). Run it at ff_hot only. The
* supply and inputs are the recorded ones, so {vdd} is not used. SP - SN
* is 0.31 V at the start and grows while the latch regenerates.
*
* Steps of 9 ps and 40 ps keep that decision. A 71 ps step fails Newton,
* and ngspice retries it at 8.9 ps from the failed iterate, not from the
* accepted point, so the retry converges on the opposite decision. A 77 ps
* step, the one that the whole-modulator run took, converges on the opposite
* decision at once. In the whole modulator that step's iterates left the
* rails by kilovolts, the kit's MOS model gave NaN, and every retry failed.

* recorded state
vdds vdd 0 1.25896
vinps inp 0 0.525319
vinns inn 0 0.508169
vstrobes strobe 0 1.25656
vrsts rst 0 6.15431e-07
xdut vdd 0 inp inn strobe rst y yb comp
.ic v(xdut.tail)=0.00947702 v(xdut.xp)=0.177379 v(xdut.xn)=0.110423
+ v(xdut.sn)=0.521163 v(xdut.sp)=0.828994 v(xdut.snb)=0.348188 v(xdut.spb)=0.0472002
+ v(xdut.y_s)=1.25946 v(xdut.yb_s)=1.27291 v(y)=0.00158183 v(yb)=1.26992

* Options as in the sine bench
.options method=gear reltol=1e-3 trtol=40

.control
set num_threads=1

* Set each first step through the step limit, of which it is a tenth
tran 10n 1u 0 88.75p
let latch_9ps_v = v(xdut.sp)[1] - v(xdut.sn)[1]
let step_9ps_ps = 1e12*time[1]
print latch_9ps_v step_9ps_ps

tran 10n 1u 0 0.4n
let latch_40ps_v = v(xdut.sp)[1] - v(xdut.sn)[1]
let step_40ps_ps = 1e12*time[1]
print latch_40ps_v step_40ps_ps

tran 10n 1u 0 0.71n
let latch_71ps_v = v(xdut.sp)[1] - v(xdut.sn)[1]
let step_71ps_ps = 1e12*time[1]
print latch_71ps_v step_71ps_ps

tran 10n 1u 0 0.774n
let latch_77ps_v = v(xdut.sp)[1] - v(xdut.sn)[1]
let step_77ps_ps = 1e12*time[1]
print latch_77ps_v step_77ps_ps
.endc
.end
