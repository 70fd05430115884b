Retention bench ${cell} at ${corner}, ${case}
* ------------------------------------------------------------------------
* retention.sp  Stopped clock with 1 nA on every storage node
* ------------------------------------------------------------------------

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* Supplies
* Power-up cases ramp VDD from 0 V and skip the operating point (uic).
vvdd vdd 0 ${supply}
vvss vss 0 0

* Writes, then the clock stops
vclock clock 0 pwl(${clock})
vdata  data  0 pwl(${data})

* Cell under test
${instance}

* Leakage stand-ins
* The sources ramp on at the start of the window, so the start value is
* taken before any current flows and a node cut from its restoring path
* collects exactly 5 fC in the window.
${injections}

* Fine steps
* Breakpoints every 10 ps hold ngspice to a fine step through the writes
* and the first 10 ns of the window. With a 2 ns step across the close,
* PDH started the window about 40 mV off after a 0.3 ns setup write.
${fine}

.tran ${step} ${stop} 0 ${max_step} ${initial}

* Start, lowest and highest value of each node
${measures}

.end
