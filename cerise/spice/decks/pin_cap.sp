* cerise pin_cap: {CELL} pin {PIN} in its sink state; charge over swing, rise then fall
* The pin is driven by a straight ramp that lasts ramp (s), up at t0 and down at t1.
* Printed: qrise, qfall (C, into the pin from its source, over each edge's window), in full tstop;
* qhalfrise, qhalffall: the same up to the pin's own 50 % crossing, the middle of each ramp.
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param ramp={RAMP} t0={T0} t1={T1} tend={TEND}
.option method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
{SIDES}
vin {PIN_NODE} 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t1} {vdd} {t1+ramp} 0)
xdut {PORTS} {CELL}
{LOAD_LINE}
.meas tran qrise integ i(vin) from={t0/2} to={(t0+ramp+t1)/2}
.meas tran qfall integ i(vin) from={(t0+ramp+t1)/2} to={tend}
.meas tran qhalfrise integ i(vin) from={t0/2} to={t0+ramp/2}
.meas tran qhalffall integ i(vin) from={(t0+ramp+t1)/2} to={t1+ramp/2}
.control
set num_threads=1
tran {TSTEP} {TEND} 0 {TMAX}
quit
.endc
.end
