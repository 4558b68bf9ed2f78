* cerise delay_slew: {CELL}, {PIN} {IN_EDGE} makes {OUT} {OUT_EDGE}; every slew and load in one process
* Input: a straight ramp from t0; its 20-80 % time is the table's slew. The process runs every slew and
* every load of the table: the ramp set with alter of the source's PWL, the load with alter of the
* capacitor, in place (no re-parse), and each transient's plot destroyed after it.
* Printed at each point (cerise_point = slew=SLEWps,load=LOAD): tin, tin20, tin80 (input 50, 20 and 80 %), t50, t20, t80 (output), all in s.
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
