Strike probe ${cell} at ${corner}, ${case}
* ------------------------------------------------------------------------
* probe_qi_strike.sp  Double-exponential strike on a latch in hold
* ------------------------------------------------------------------------

.lib ${models} ${section}
.include ${netlist}
.temp ${temp}

* Supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* Write, close the latch, then turn D against the stored value
vclock clock 0 pwl(${clock})
vdata  data  0 pwl(${data})

* Cell under test
${instance}

* Strike
* EXP with both delays at the strike time gives
* I(t) = Q/(200p-50p) * (exp(-t/200p) - exp(-t/50p)), whose integral is Q.
istrike ${strike_from} ${strike_to} exp(0 ${peak} ${strike_time} 50p ${strike_time} 200p)

.tran ${step} ${stop} 0 ${max_step}

* Q and the storage nodes after the strike
${measures}

.end
