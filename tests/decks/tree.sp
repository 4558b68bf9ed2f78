* cerise tree: a linear RC tree (pure R and C, no cells) driven at its root by a step
* The step is a ramp of 0-100 % time {TRISE} s at {T0} s; printed: tin (its 50 %) and t50 of every sink, in s.
.param v=1
vin {ROOT} 0 pwl(0 0 {T0} 0 {T1} {v})
{ELEMENTS}
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.meas tran tin when v({ROOT})={v/2} rise=1
{MEASURES}
.control
set num_threads=1
tran {TSTEP} {TSTOP} 0 {TMAX}
quit
.endc
.end
