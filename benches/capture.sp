Capture bench ${cell} at ${corner}
* ------------------------------------------------------------------------
* capture.sp  Latch capture and hold over four clock cycles
* ------------------------------------------------------------------------

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* Supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* Stimulus
vclock clock 0 pwl(${clock})
vdata  data  0 pwl(${data})

* Cell under test
${instance}

.tran ${step} ${stop} 0 ${max_step}

* Q at fixed times
${measures}

.end
