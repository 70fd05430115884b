Flip-flop ${bench} bench ${cell} at ${corner}, ${case}
* ------------------------------------------------------------------------
* flipflop.sp  Flip-flop benches on one cell or a scan chain
* ------------------------------------------------------------------------

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* Supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* Stimulus
${sources}

* Cells under test
${instances}

* Leakage stand-ins
${injections}

* Fine steps
${fine}

.tran ${step} ${stop} 0 ${max_step}

* Measurements
${measures}

.end
