Restore gate probe ${variant} at ${corner}, ${case}
* ------------------------------------------------------------------------
* probe_restore_gate.sp  Proposed-II slave in hold with a copy struck
* ------------------------------------------------------------------------

.lib ${models} ${section}
.temp ${temp}

* Supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* Hold levels, data against the stored bit
vck   ck   0 0
vckb  ckb  0 ${vdd}
vcnf  cnf  0 0
vcnfb cnfb 0 ${vdd}
vd    d    0 ${data}

* Clocked inverter with P8 and N8
xp5 n56 d    vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xp6 n68 ckb  n56 vdd sg13_lv_pmos w=0.74u l=0.13u
xp8 dh  cnf  n68 vdd sg13_lv_pmos w=0.74u l=0.13u
xn8 dh  cnfb n86 vss sg13_lv_nmos w=0.50u l=0.13u
xn6 n86 ck   n65 vss sg13_lv_nmos w=0.50u l=0.13u
xn5 n65 d    vss vss sg13_lv_nmos w=0.50u l=0.13u

* Write pass devices
xp4 pdh ckb  d   vdd sg13_lv_pmos w=0.50u l=0.13u
xn4 ndh ck   d   vss sg13_lv_nmos w=0.50u l=0.13u

* P1 and N1 on DS, P9 and N9 to DH
xp1 ds  pdh  vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xn1 ds  ndh  vss vss sg13_lv_nmos w=0.50u l=0.13u
xp9 dh  cnf  ds  vdd sg13_lv_pmos w=0.74u l=0.13u
xn9 dh  cnfb ds  vss sg13_lv_nmos w=0.50u l=0.13u

* QS inverter
xps qs  ds   vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xns qs  ds   vss vss sg13_lv_nmos w=0.50u l=0.13u

* Hold stacks from QS
xp2 n23 ndh  qs  vdd sg13_lv_pmos w=0.50u l=0.13u
xp3 pdh ck   n23 vdd sg13_lv_pmos w=0.50u l=0.13u
xn2 n32 pdh  qs  vss sg13_lv_nmos w=0.50u l=0.13u
xn3 ndh ckb  n32 vss sg13_lv_nmos w=0.50u l=0.13u

* Output stage
xpq q   dh   vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xnq q   dh   vss vss sg13_lv_nmos w=0.50u l=0.13u

* Restore pairs on DS
${pairs}

* Strike
* EXP with both delays at the strike time gives
* I(t) = Q/(200p-50p) * (exp(-t/200p) - exp(-t/50p)), whose integral is Q.
istrike ${strike_from} ${strike_to} exp(0 ${peak} ${strike_time} 50p ${strike_time} 200p)

* Held state, DS and DH pinned only while the operating point is found
.ic v(ds)=${held} v(dh)=${held}

.tran ${step} ${stop} 0 ${max_step}

* Stored state before and after the strike, extremes in between
${measures}

.end
