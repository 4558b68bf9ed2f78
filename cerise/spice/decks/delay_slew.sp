* cerise delay_slew: {CELL}, {PIN} {IN_EDGE} makes {OUT} {OUT_EDGE}; one input slew, the loads looped in one process
* Input: a straight ramp from t0 that lasts ramp (s); its 20-80 % time is the table's slew.
* Printed at each load: tin, tin20, tin80 (input 50, 20 and 80 %), t50, t20, t80 (output), all in s.
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param ramp={RAMP} t0={T0} cl={LOAD0}
.option autostop method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
{SIDES}
vin {PIN_NODE} 0 pwl(0 {V0} {t0} {V0} {t0+ramp} {V1})
xdut {PORTS} {CELL}
cload {OUT_NODE} 0 {cl}
.meas tran tin when v({PIN_NODE})={vdd/2} {IN_EDGE}=1
.meas tran tin20 when v({PIN_NODE})={0.2*vdd} {IN_EDGE}=1
.meas tran tin80 when v({PIN_NODE})={0.8*vdd} {IN_EDGE}=1
.meas tran t50 when v({OUT_NODE})={0.5*vdd} {OUT_EDGE}=1
.meas tran t20 when v({OUT_NODE})={0.2*vdd} {OUT_EDGE}=1
.meas tran t80 when v({OUT_NODE})={0.8*vdd} {OUT_EDGE}=1
* The loop sets each load with alter, in place: no re-parse, and the figures of alterparam and reset.
.control
set num_threads=1
foreach load {LOADS}
  alter cload $load
  echo "cerise_point = $load"
  tran {TSTEP} {TSTOP} 0 {TMAX}
end
quit
.endc
.end
