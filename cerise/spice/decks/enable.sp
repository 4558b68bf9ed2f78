* cerise enable: {CELL}, {PIN} {IN_EDGE} enables {OUT} {OUT_EDGE}; every slew and load in one process
* Input: a straight ramp from t0; its 20-80 % time is the table's slew. The process runs every slew and
* every load of the table: the ramp set with alter of the source's PWL, the load with alter of the
* capacitor, in place (no re-parse), and each transient's plot destroyed after it.
* Before the edge the output floats; a switch holds it at {HOLD}, the rail opposite its final
* value, and opens at topen, before the ramp starts, so that the delay starts from a rail.
* Printed at each point (cerise_point = slew=SLEWps,load=LOAD): vstart (the output where the input has gone a fifth of its way, V), tin, tin20, tin80, t50, t20, t80 (s).
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param cl={LOAD0} topen={TOPEN}
.option autostop method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
{SIDES}
vin {PIN_NODE} 0 pwl({PWL})
xdut {PORTS} {CELL}
cload {OUT_NODE} 0 {cl}
* Hold switch: on (1 ohm) until topen, then open (1e12 ohm) within 1 ps.
vhold hold 0 pwl(0 {vdd} {topen} {vdd} {topen+1e-12} 0)
shold {OUT_NODE} {HOLD} hold 0 holdswitch
.model holdswitch sw vt={vdd/2} vh=0 ron=1 roff=1e12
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
