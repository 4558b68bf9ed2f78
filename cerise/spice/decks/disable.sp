* cerise disable: {CELL}, {PIN} {IN_EDGE} disables {OUT} ({OUT_EDGE}: from driven level {DRIVEN} to Z); the driver's release, every slew in one process
* Input: a straight ramp from t0; its 20-80 % time is the table's slew, set for each slew with alter of the
* source's PWL, each transient's plot destroyed after its measures.
* The output is held at {HOLD} of vdd by an ideal source, so that its level cannot move and no load or
* resistor sets the figure. The driver sources or sinks i0 into the source before the edge; the release
* time trel is where that current has fallen to half of i0. The delay is trel less the input's 50 %
* crossing, the same at every load: once the driver lets go, the load does not reach back into it.
* No autostop: the input's measures are met before the release at fast slews.
* Printed at each point (cerise_point = slew=SLEWps): tin, tin20, tin80 (input 50, 20 and 80 %, s); i0 (A),
* the current into the hold source at t0 / 2; trel (s).
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.option method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
{SIDES}
vin {PIN_NODE} 0 pwl({PWL})
xdut {PORTS} {CELL}
vhold {OUT_NODE} 0 {{HOLD}*vdd}
.meas tran tin when v({PIN_NODE})={vdd/2} {IN_EDGE}=1
.meas tran tin20 when v({PIN_NODE})={0.2*vdd} {IN_EDGE}=1
.meas tran tin80 when v({PIN_NODE})={0.8*vdd} {IN_EDGE}=1
.control
set num_threads=1
{RUNS}
quit
.endc
.end
