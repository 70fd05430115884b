Restore probe ${variant} at ${corner}, ${case}
* ------------------------------------------------------------------------
* probe_proposed_restore.sp  DH drive while one storage copy is struck
* ------------------------------------------------------------------------

.lib ${models} ${section}
.temp ${temp}
.param supply=${vdd}

* Supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* Storage copies, one forced to its struck value
vpdh pdh 0 pwl(${pdh})
vndh ndh 0 pwl(${ndh})

* P1 and N1
xp1 dh pdh vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xn1 dh ndh vss vss sg13_lv_nmos w=0.50u l=0.13u

* P7 and N7 as the DH load
xp7 qi dh vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xn7 qi dh vss vss sg13_lv_nmos w=0.50u l=0.13u

* Restore stacks
* vup and vdown read positive when their stack drives DH towards the
* held level, into DH through the upper stack, out through the lower one.
${stacks}

* Leakage or strike on DH against the held level
${disturbance}

.tran ${step} ${stop} 0 ${max_step}

* DH and the restoring current in the forced window
${measures}

.end
