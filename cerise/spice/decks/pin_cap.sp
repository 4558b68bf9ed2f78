* cerise pin_cap: {CELL} pin {PIN} in its sink state; charge over swing of each edge from its own operating point
* Two copies of the cell share the side sources: the pin of the first rises from 0 V, of the second falls from
* vdd, both from t0 over ramp (s). Each edge starts from rest, as a net's first edge after an idle time does,
* and as the transistor-level reference runs do: a fall that follows a rise draws another charge
* (sg13g2_ebufn_2 Z at tt_27: 4.47 fF after a rise, 4.86 fF from rest).
* Printed: qrise, qfall (C, into each pin from its source, from t0 / 2 to tend, 3 ns after the pin's own 50 %);
* qhalfrise, qhalffall: the same up to the pin's own 50 % crossing, the middle of the ramp; irise0, ifall0 (A):
* each source's current at rest, low and high, which Cerise takes off the charges as the static current.
{MODELS}
.include {NETLIST}
.temp {TEMP}
.param vdd={VDD}
.param ramp={RAMP} t0={T0} tend={TEND}
.option method=gear reltol={RELTOL}
vvdd vdd 0 {vdd}
vvss vss 0 0
{SIDES}
vrise {PIN_NODE}_rise 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd})
vfall {PIN_NODE}_fall 0 pwl(0 {vdd} {t0} {vdd} {t0+ramp} 0)
xrise {PORTS_RISE} {CELL}
xfall {PORTS_FALL} {CELL}
{LOAD_LINES}
.meas tran qrise integ i(vrise) from={t0/2} to={tend}
.meas tran qfall integ i(vfall) from={t0/2} to={tend}
.meas tran qhalfrise integ i(vrise) from={t0/2} to={t0+ramp/2}
.meas tran qhalffall integ i(vfall) from={t0/2} to={t0+ramp/2}
.meas tran irise0 find i(vrise) at={t0/2}
.meas tran ifall0 find i(vfall) at={t0/2}
.control
set num_threads=1
tran {TSTEP} {TSTOP} 0 {TMAX}
quit
.endc
.end
