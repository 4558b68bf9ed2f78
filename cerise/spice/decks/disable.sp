* cerise disable: {CELL}, {PIN} {IN_EDGE} disables {OUT} ({OUT_EDGE}: from driven level {DRIVEN} to Z); every slew and load in one process
* Input: a straight ramp from t0; its 20-80 % time is the table's slew. The process runs every slew and
* every load of the table: the ramp set with alter of the source's PWL, the load with alter of the
* capacitor, in place (no re-parse), and each transient's plot destroyed after it.
* The output drives its load and a pull resistor of {RPULL} ohm to {PULL}, the rail opposite its
* driven level. When the driver lets go, the resistor moves the output; the delay is taken where it
* crosses the Liberty header's output threshold, 50 % of vdd, and the transition at the header's
* slew thresholds, 20 and 80 %. The resistor holds the driven level a little off its rail.
* Printed at each point (cerise_point = slew=SLEWps,load=LOAD): vstart (the output where the input has gone a fifth of its way, V), tin, tin20, tin80, t50, t20, t80 (s).
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param cl={LOAD0}
.option autostop method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
{SIDES}
vin {PIN_NODE} 0 pwl({PWL})
xdut {PORTS} {CELL}
cload {OUT_NODE} 0 {cl}
rpull {OUT_NODE} {PULL} {RPULL}
.meas tran vstart find v({OUT_NODE}) when v({PIN_NODE})={START} {IN_EDGE}=1
.meas tran tin when v({PIN_NODE})={vdd/2} {IN_EDGE}=1
.meas tran tin20 when v({PIN_NODE})={0.2*vdd} {IN_EDGE}=1
.meas tran tin80 when v({PIN_NODE})={0.8*vdd} {IN_EDGE}=1
.meas tran t50 when v({OUT_NODE})={0.5*vdd} {OUT_EDGE}=1
.meas tran t20 when v({OUT_NODE})={0.2*vdd} {OUT_EDGE}=1
.meas tran t80 when v({OUT_NODE})={0.8*vdd} {OUT_EDGE}=1
.control
set num_threads=1
{RUNS}
quit
.endc
.end
