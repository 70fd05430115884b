=================
sehcells circuits
=================

Every cell keeps its bit on three nodes. PDH and NDH hold copies of the data and DH holds its complement. PDH touches only PMOS diffusion and NDH only NMOS diffusion, so a strike can move PDH only from 0 to 1 and NDH only from 1 to 0. That does not make every copy strike harmless. With sehlat_1 holding 1, a strike that drives NDH below ground turns on N2 and N3 from QI into NDH, QI falls, P2 and P3 pull PDH down and the latch flips. The charge at which this happens waits for the critical-charge bench. The latch and the master follow the SEH latch of "SEU-tolerant slave latches for enhanced-scan flip-flops", Section II. The paper's figures are not in the project's text copy, so each netlist below is derived from its prose and from the architecture, and was checked by the schematic benches before it was drawn. All devices are sg13_lv_nmos or sg13_lv_pmos with L = 0.13 um and their bulk on VSS or VDD. Widths are in um.

1 SEH latch
===========

sehlat_1 is transparent while GATE is high. Its netlist is the SEH latch with a two-inverter clock stage (GATE to CKB to CK) and an output inverter on DH, so that the Q load never sits on a storage node.

The table gives the latch core. The flip-flop master uses the same table with the prefix M_ on every net and device.

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 16 16 16 26

   * - Device
     - Type
     - W
     - Drain
     - Gate
     - Source
     - Role
   * - P5, P6
     - PMOS
     - 0.74
     - n56, DH
     - D, CKB
     - VDD, n56
     - clocked inverter, pull-up
   * - N6, N5
     - NMOS
     - 0.50
     - DH, n65
     - CK, D
     - n65, VSS
     - clocked inverter, pull-down
   * - P4
     - PMOS
     - 0.50
     - PDH
     - CKB
     - D
     - writes PDH while open
   * - N4
     - NMOS
     - 0.50
     - NDH
     - CK
     - D
     - writes NDH while open
   * - P1
     - PMOS
     - 0.74
     - DH
     - PDH
     - VDD
     - DH from the PDH copy
   * - N1
     - NMOS
     - 0.50
     - DH
     - NDH
     - VSS
     - DH from the NDH copy
   * - P2, P3
     - PMOS
     - 0.50
     - n23, PDH
     - NDH, CK
     - QI, n23
     - restores PDH from QI in hold
   * - N2, N3
     - NMOS
     - 0.50
     - n32, NDH
     - PDH, CKB
     - QI, n32
     - restores NDH from QI in hold
   * - P7, N7
     - inverter
     - 0.74, 0.50
     - QI
     - DH
     - VDD, VSS
     - feedback node
   * - PQ, NQ
     - inverter
     - 1.12, 0.74
     - Q
     - DH
     - VDD, VSS
     - output
   * - PK1, NK1, PK2, NK2
     - inverters
     - 0.74, 0.50
     - CKB, CK
     - GATE, CKB
     - VDD, VSS
     - clock stage

2 sedff_t1_1
============

sedff_t1_1 is an enhanced-scan flip-flop on the rising edge of CK. A selector feeds an SEH master that is open while CK is low, and the master drives a Type-I slave that is open while CK is high ("SEU-tolerant slave latches for enhanced-scan flip-flops", Section II). With CNF high the slave splits, so that DH holds L and drives Q while PDH, NDH and DS keep shifting S. The cell has 58 devices.

2.1 Clocks and CNF
------------------

One two-inverter stage gives CKN (the inverted CK) and CKP (CK again), and both latches take these two phases. The master is open while CKN is high and the slave while CKP is high. CNFB comes from an inverter on CNF and drives only N8 and N9, while P8 and P9 take the CNF pin itself.

.. list-table::
   :header-rows: 1
   :widths: 20 14 22 22 22

   * - Devices
     - W (P, N)
     - Output
     - Input
     - Drives
   * - PK1, NK1
     - 0.74, 0.50
     - CKN
     - CK
     - master open, slave hold
   * - PK2, NK2
     - 0.74, 0.50
     - CKP
     - CKN
     - master hold, slave open
   * - PF, NF
     - 0.50, 0.36
     - CNFB
     - CNF
     - N8, N9

2.2 Selector
------------

The selector is two transmission-gate multiplexers, one for each side of the master. M_DP feeds the gate of M_P5 and the source of M_P4, and M_DN feeds the gate of M_N5 and the source of M_N4, so each scan input writes its own copy through devices of one type. SE and SEB are both pins and must be complements, so the selector needs no inverter. A mux with a restoring stage would cost 12 more devices. Every selector device is 0.50 um.

.. list-table::
   :header-rows: 1
   :widths: 24 24 26 26

   * - Output
     - SE low (SEB high)
     - SE high (SEB low)
     - Devices
   * - M_DP
     - D
     - SCI_PDH
     - PDP, NDP, PSP, NSP
   * - M_DN
     - D
     - SCI_NDH
     - PDN, NDN, PSN, NSN

2.3 Master
----------

The master is the latch core of Section 1 with the prefix M_, with M_DP on the PMOS side (M_P5, M_P4) and M_DN on the NMOS side (M_N5, M_N4), CKN in place of CK and CKP in place of CKB. An inverter of its own on M_DH (M_PQ, M_NQ, 0.74 and 0.50) drives M_Q into the slave, so that the slave's input never loads M_QI, which restores the copies.

2.4 Type-I slave
----------------

The slave is an SEH latch on M_Q with three changes. P8 and N8 sit in series with its clocked inverter. P1 and N1 drive DS, and P9 and N9 join DS to DH while CNF is low. The hold stacks are fed from QS, an inverter on DS, and not from an inverter on DH. With CNF high DH holds L while PDH and NDH carry S, and stacks fed from DH would copy L into S on each falling CK (design review, finding R1). A CNF-gated device in series with the stacks was not used, because it leaves PDH and NDH floating while CK is low (design review, case S3).

.. list-table::
   :header-rows: 1
   :widths: 10 8 8 16 16 16 26

   * - Device
     - Type
     - W
     - Drain
     - Gate
     - Source
     - Role
   * - P5, P6, P8
     - PMOS
     - 0.74
     - n56, n68, DH
     - M_Q, CKN, CNF
     - VDD, n56, n68
     - clocked inverter, pull-up
   * - N8, N6, N5
     - NMOS
     - 0.50
     - DH, n86, n65
     - CNFB, CKP, M_Q
     - n86, n65, VSS
     - clocked inverter, pull-down
   * - P4
     - PMOS
     - 0.50
     - PDH
     - CKN
     - M_Q
     - writes PDH while open
   * - N4
     - NMOS
     - 0.50
     - NDH
     - CKP
     - M_Q
     - writes NDH while open
   * - P1
     - PMOS
     - 0.74
     - DS
     - PDH
     - VDD
     - DS from the PDH copy
   * - N1
     - NMOS
     - 0.50
     - DS
     - NDH
     - VSS
     - DS from the NDH copy
   * - P9, N9
     - transmission gate
     - 0.74, 0.50
     - DH
     - CNF, CNFB
     - DS
     - joins DS to DH while CNF is low
   * - PS, NS
     - inverter
     - 0.74, 0.50
     - QS
     - DS
     - VDD, VSS
     - source of the hold path
   * - P2, P3
     - PMOS
     - 0.50
     - n23, PDH
     - NDH, CKP
     - QS, n23
     - restores PDH from QS in hold
   * - N2, N3
     - NMOS
     - 0.50
     - n32, NDH
     - PDH, CKN
     - QS, n32
     - restores NDH from QS in hold

2.5 Outputs
-----------

Q comes from DH through PQ and NQ (1.12 and 0.74). SCO_PDH and SCO_NDH are two inverters each from PDH and NDH. A written PDH rests near |Vtp| and NDH a threshold below VDD, so the first inverter of each is skewed away from that level (0.74 and 0.30 on PDH, 0.30 and 0.74 on NDH), and the second is 0.74 and 0.50.

3 Schematic benches of sedff_t1_1
=================================

The benches of benches/ run on build/schematic/sedff_t1_1.spice at tt and ss. The table gives their results from the commands ``benches/capture.py``, ``scan_shift.py``, ``release.py``, ``retention.py`` and ``scan_hold.py`` on the netlist above, run on the schematic that commit 2b6e423 writes, with no load on Q. Each delay is the slowest of its bench.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench
     - tt
     - ss
   * - capture of D and of SCI, CK to Q rise and fall
     - pass, 256.2 and 260.2 ps
     - pass, 403.3 and 404.3 ps
   * - scan shift of 1, 0, 1, 1 through two cells
     - pass
     - pass
   * - CNF release with CK high and low, CNF to Q
     - pass, 85.8 and 132.6 ps
     - pass, 141.8 and 245.5 ps
   * - retention with CNF low, worst margin
     - pass, 45.37 mV at M_NDH
     - -28.92 mV at M_NDH, a known miss
   * - scan-hold time, the longest time for which CNF may stay high
     -
     - 1.278 us, DH

CNF release works with CK at either level, so the Liberty enable of L is "!CNF". The retention case that fails at ss holds a 1 with CK stopped high. While the master stood open, M_NDH crept to 1.024 V through M_N4, and after the close 1 nA carried it 245 mV down toward the level that M_N2 and M_N3 restore. Q and the scan outputs did not move. sehlat_1 fails the same way after a long open phase (13 mV past the limit at ss). Turning the master's stacks round, with the clocked device at the M_QI end, passed the case but lowered the critical charge of M_QI, M_DH and the stack nodes and let a strike upset M_PDH. That change was not adopted (design review, Section 5), and the case stands on signoff/pending.

The scan-hold time is a limit of use. While CNF is high, Q sits on DH alone and is lost once DH leaks past the trip point of its inverter, so CNF may stay high for at most that time. It was measured with the clock stopped on slow devices at 125 C. With CK running Q is lost sooner, and it was seen failing at tt and at ss within 10 us with CK at 10 MHz (design review, Section 9). Fast devices, which leak more, hold it for less. The running-clock figure waits for the row brief:review:t1_clocked_scanhold on signoff/pending. The scan-hold time counts movement toward the opposite level only. DH starts past its rail (1.17 V or -0.12 V) after the CNF edge couples onto it, and its return counts as movement, which sets the figure.
