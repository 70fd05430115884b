Slave hold probe ${variant} at ${corner}, ${case}
* ------------------------------------------------------------------------
* probe_slave_hold.sp  PDH and NDH of a split slave in hold
* ------------------------------------------------------------------------

.lib ${models} ${section}
.temp ${temp}

* Supplies
vvdd vdd 0 ${vdd}
vvss vss 0 0

* Clock phases, split controls and data
vck   ck   0 pwl(${clock})
vckb  ckb  0 pwl(${clock_bar})
vcnf  cnf  0 ${cnf}
vcnfb cnfb 0 ${cnfb}
vd    d    0 pwl(${data})

* Clocked inverter with P8 and N8
xp5 n56 d    vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xp6 n68 ckb  n56 vdd sg13_lv_pmos w=0.74u l=0.13u
xp8 dh  cnf  n68 vdd sg13_lv_pmos w=0.74u l=0.13u
xn8 dh  cnfb n86 vss sg13_lv_nmos w=0.50u l=0.13u
xn6 n86 ck   n65 vss sg13_lv_nmos w=0.50u l=0.13u
xn5 n65 d    vss vss sg13_lv_nmos w=0.50u l=0.13u

* Pass devices
xp4 pdh ckb  d   vdd sg13_lv_pmos w=0.50u l=0.13u
xn4 ndh ck   d   vss sg13_lv_nmos w=0.50u l=0.13u

* P1 and N1 on their shared drain node, P9 and N9 to DH
xp1 ds pdh  vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xn1 ds ndh  vss vss sg13_lv_nmos w=0.50u l=0.13u
xp9 dh cnf  ds  vdd sg13_lv_pmos w=0.74u l=0.13u
xn9 dh cnfb ds  vss sg13_lv_nmos w=0.50u l=0.13u

* P7 and N7
xp7 qi dh   vdd vdd sg13_lv_pmos w=0.74u l=0.13u
xn7 qi dh   vss vss sg13_lv_nmos w=0.50u l=0.13u

* Hold path of PDH and NDH
${hold_path}

* Leakage stand-ins, ramped on at the start of the window
ipdh 0 pdh pwl(${leak})
indh ndh 0 pwl(${leak})

.tran ${step} ${stop} 0 ${max_step}

* Start, lowest, highest and final value in the window
${measures}

.end
