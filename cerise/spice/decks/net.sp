* cerise net: case {CASE} at {CORNER}, port in {IN_EDGE} at a {SLEW} ps slew; the whole SPEF tree at transistor level
* Input: a straight ramp on port in from t0 that lasts ramp (s); its 20-80 % time is the slew.
* Every instance is the kit's cell, tied as the case's Verilog ties it; every SPEF resistor and grounded
* capacitor is an element. Each output port of the design carries cl, the load that the pin capacitances
* are measured with.
* Read time: t0 + 2 ramp + for each net (20 of its total R x C + 5 ns); the charges are read there, and the run
* stops two steps later.
* Printed: tin (input 50 %); t50, t20, t80 of each sink pin; wNN of each driving point at NN % of the swing, all in s.
* Each cell pin on a net meets it through a 0 V source vq_; q_ integrates its current (1 V a pC). Printed: qb_ of
* each, at t0; qh_ of each sink pin, at its own 50 %; qs_ of each sink pin and net driver, at the read time.
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param ramp={RAMP} t0={T0} cl={LOAD} tread={TREAD}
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
