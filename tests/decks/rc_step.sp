* cerise rc_step: a resistor R into a capacitor C, driven by a ramp of 0-100 % time trise
* Printed: tin (input 50 %), t50, t20, t80 (capacitor node), all in s.
.param r={R} c={C} t0={T0} trise={TRISE} v=1
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
vin in 0 pwl(0 0 {t0} 0 {t0+trise} {v})
r1 in out {r}
c1 out 0 {c}
.meas tran tin when v(in)={v/2} rise=1
.meas tran t50 when v(out)={0.5*v} rise=1
.meas tran t20 when v(out)={0.2*v} rise=1
.meas tran t80 when v(out)={0.8*v} rise=1
.control
set num_threads=1
tran {TSTEP} {TSTOP} 0 {TMAX}
quit
.endc
.end
