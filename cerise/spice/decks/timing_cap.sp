* cerise timing_cap: {CELL} pin {PIN} in its sink state; the charge of each edge up to the pin's own 50 %, every slew in one process
* Two copies of the cell share the side sources: the pin of the first rises from 0 V, of the second falls from
* vdd, both from t0 over ramp (s). Each slew's ramp is set with alterparam, and reset builds the circuit again
* from the deck, so that each transient starts from the state that a process of its own starts from: `alter`
* of the sources keeps the last run's state as the next operating point's first guess, which moved the
* currents at rest in their seventh digit. Each transient ends with its ramp.
* Printed at each point (cerise_point = slew=SLEWps): qhalfrise, qhalffall (C, into each pin from its source, from
* t0 / 2 to the middle of the ramp, the pin's own 50 % crossing); irise0, ifall0 (A): each source's current at
* rest, low and high, which Cerise takes off the charges as the static current.
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param ramp={RAMP} t0={T0}
.option method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
{SIDES}
vrise {PIN_NODE}_rise 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd})
vfall {PIN_NODE}_fall 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)
xrise {PORTS_RISE} {CELL}
xfall {PORTS_FALL} {CELL}
{LOAD_LINES}
.meas tran qhalfrise integ i(vrise) from={t0/2} to={t0+ramp/2}
.meas tran qhalffall integ i(vfall) from={t0/2} to={t0+ramp/2}
.meas tran irise0 find i(vrise) at={t0/2}
.meas tran ifall0 find i(vfall) at={t0/2}
.control
set num_threads=1
{RUNS}
quit
.endc
.end
