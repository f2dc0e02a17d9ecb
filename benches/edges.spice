* Time steps after each host clock edge, for the whole-modulator benches
*
* The kit's MOS model (PSP103, loaded through OSDI) limits no terminal
* voltage between Newton iterations, and ngspice restarts a rejected step
* from the iterate that failed, not from the last accepted point. A step that
* runs into one of clkgen's phase edges from a quiet stretch (0.5 ns into the
* P2 chain, 0.2 ns into the rise of P1, up to 77 ps into the fall of P1 and
* the comparator's latch at ff_hot in slow mode) sent the iterate tens of
* volts off the rails, and every smaller step after it failed too
* (doc/failures.md).
*
* Through a window after each edge the step is held by the truncation-error
* control rather than by breakpoints, which cut the step to a tenth and
* reset the integration order at every corner. Each capacitor below is
* driven by a sine whose phase advances by about one radian in the step
* wanted, so its charge alone limits the step to about 1.2 times hfine early
* in the window and 1.2 times hcoarse late in it. Three phases of the sine
* keep the limit steady. Outside the windows the phase advances by a radian
* in hmax, which is the deck's own step limit. The nodes load nothing.
*
* The controller cannot see a window coming, so a step of hmax could land
* deep inside one. The corners of vguard, 0.15 ns before and at each CLK
* edge, are breakpoints that make the step restart short at the window. They
* back up the host clock's own corners, which ngspice sometimes fails to
* renew (a run at tt stepped from a CLK rise straight to 0.22 ns after it).
*
* After the CLK rise, P2 falls and P1 rises within 2.4 ns at ss_cold, and the
* comparator resets and the long delay chain ends by 3.2 ns. After the fall,
* P1E falls, the comparator decides, P1 falls and P2 and the DAC phases rise
* within 2.3 ns, and the delay chain ends by 3.0 ns.
*
* tdel is the time of the first CLK rise, tper the CLK period, np the number
* of periods covered (0: all) and hmax the deck's step limit. reltol and
* trtol must be the deck's, since they set the step that a given sine allows.
.subckt edgesteps ref tdel=0 tper=1u np=0 hmax=1n reltol=1e-3 trtol=40
.param hfine=42p hcoarse=84p
.param rise_fine=2.62n rise_coarse=0.85n fall_fine=2.5n fall_coarse=0.8n
.param periods={np > 0 ? np : 1e12}
.param gain={sqrt(27*trtol*reltol)}

* phase over that of a steady hmax step, x into one window
.func window(x, lf, lc) {min(x, lf)*(1/hfine - 1/hmax)
+ + min(max(x - lf, 0), lc)*(1/hcoarse - 1/hmax)}

* the same summed over the windows, y after the first one opens
.func windows(y, lf, lc) {min(floor(y/tper), periods)*window(lf + lc, lf, lc)
+ + u(periods - floor(y/tper) - 0.5)*window(y - tper*floor(y/tper), lf, lc)}

.func phase(t) {gain*(t/hmax
+ + windows(max(t - tdel + 0.17n, 0), rise_fine, rise_coarse)
+ + windows(max(t - tdel - tper/2 + 0.17n, 0), fall_fine, fall_coarse))}

* step-limiting charges
bq0 q0 ref v = sin(phase(time))
bq1 q1 ref v = sin(phase(time) + 1.0471975512)
bq2 q2 ref v = sin(phase(time) + 2.0943951024)
cq0 q0 ref 1p
cq1 q1 ref 1p
cq2 q2 ref 1p

* window entry
vguard guard ref pulse(0 1 {tdel - 0.15n} 150p 150p {tper/2 - 150p} {tper} {np})
rguard guard ref 1meg
.ends edgesteps

* The same limit through one stretch of time, for the wake-up after PD
* release, where clkgen's reset ends whenever bias-good rises. Slow-mode runs
* stopped there with steps of 1.2 ns and longer (doc/failures.md).
.subckt stepwindow ref start=0 length=1u step=1n hmax=1n reltol=1e-3 trtol=40
.param gain={sqrt(27*trtol*reltol)}
.func wphase(t) {gain*(t/hmax + min(max(t - start, 0), length)*(1/step - 1/hmax))}

* step-limiting charges
bq0 q0 ref v = sin(wphase(time))
bq1 q1 ref v = sin(wphase(time) + 1.0471975512)
bq2 q2 ref v = sin(wphase(time) + 2.0943951024)
cq0 q0 ref 1p
cq1 q1 ref 1p
cq2 q2 ref 1p

* window entry
vguard guard ref pwl(0 0 {start} 0 {start + 1n} 1)
rguard guard ref 1meg
.ends stepwindow
