Retention bench ${cell} at ${corner}, ${case}
* ------------------------------------------------------------------------
* retention.sp  Stopped clock with 1 nA on every storage node
* ------------------------------------------------------------------------

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* Supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* Previous bit, stored bit, then stop the clock
vclock clock 0 pwl(${clock})
vdata  data  0 pwl(${data})

* Cell under test
${instance}

* Leakage stand-ins
* The sources ramp on at the start of the window, so the start value is
* taken before any current flows and a node cut from its restoring path
* collects exactly 5 fC in the window.
${injections}

.tran ${step} ${stop} 0 ${max_step}

* Start, lowest and highest value of each node
${measures}

.end
