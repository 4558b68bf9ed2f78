* cerise net: case {CASE} at {CORNER}, port in {IN_EDGE} at a {SLEW} ps slew; the whole SPEF tree at transistor level
* Input: a straight ramp on port in from t0 that lasts ramp (s); its 20-80 % time is the slew.
* Every instance is the kit's cell, tied as the case's Verilog ties it; every SPEF resistor and grounded
* capacitor is an element. Each output port of the design carries cl, the load that the pin capacitances
* are measured with.
* Stop time: t0 + 2 ramp + for each net (20 of its total R x C + 5 ns); autostop ends the run at its last measure.
* Printed: tin (input 50 %); t50, t20, t80 of each sink pin; wNN of each driving point at NN % of the swing, all in s.
* Each cell pin on a net meets it through a 0 V source vq_; q_ integrates its current (1 V a pC). Printed: qb_ of
* each, at t0; for each sink pin, qh_ at its own 50 %, and qs_ and its driver's qd_ a window after it, when dl_,
* its voltage through a delay line of that length, crosses 50 %.
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param ramp={RAMP} t0={T0} cl={LOAD} window={WINDOW}
.option autostop method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
vin {IN_NODE} 0 pwl(0 {V0} {t0} {V0} {t0+ramp} {V1})
* Instances
{INSTANCES}
* Wires
{WIRES}
* Charge senses
{SENSES}
* Output ports
{LOADS}
.meas tran tin when v({IN_NODE})={vdd/2} {IN_EDGE}=1
{MEASURES}
.control
set num_threads=1
tran {TSTEP} {TSTOP} 0 {TMAX}
quit
.endc
.end
