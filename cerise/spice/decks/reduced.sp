* cerise reduced: {NAME}
* A Thevenin ramp behind its resistor into a pi (near, R, far); each sink a unit-gain buffer from the
* driving point into one pole of its wire Elmore; a measured waveform, if any, into the same poles.
* All linear: no device models. The driver input's 50 % lies at tref; every printed time is absolute (s).
* Printed: near_t50, near_t20, near_t80 (driving point); sinkN_t50, _t20, _t80; partN_t50 (waveform poles).
.param vdd={VDD}
.option autostop method=gear reltol={RELTOL}
{ELEMENTS}
{MEASURES}
* Step bound: the fastest of the ramp, the pi's time constants and the sink poles (10 ps at least) over 20;
* at most tstop / 100.
.control
set num_threads=1
tran {TSTEP} {TSTOP} 0 {TMAX}
quit
.endc
.end
