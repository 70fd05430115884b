=============================
sehcells design review record
=============================

The library's plan was reviewed before any cell was drawn, and the ten findings of that review are kept here with the fix that the plan adopted and the test or run that guards each one. A second review of the plan raised three more cases, which are tracked in Section 2. The source is the document "Design review of the sehcells architecture", Section 1.

1 Findings of the design review
===============================

Findings R1, R2, R3, R4 and R10 are of high severity and the others of medium severity. The table below gives each finding with its failing case, the fix, and the test or run that covers it. A part named "later issue" does not exist yet, and its row stays on signoff/pending until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The slave fed P2-P3 and N2-N3 from QI, which follows the isolated DH. In a Type-I model at tt with L = 0, CNF high and a 1 shifted in, NDH fell within 0.5 ns of the falling CK edge and SCO_PDH reached 0 by 3 ns, so the next cell captured L instead of S.
     - high
     - A slave takes its PDH and NDH hold path from the S side. CNF release must work at either CK level, or the enable becomes "CK & !CNF" with its constraints stated.
     - scan-shift and release schematic benches of sedff_t1_1 and sedff_p2_1, and the planted fault slave_feedback_from_qi (later issue, with sedff_t1_1)
   * - R2
     - Current was pulled out of any node holding 1, PDH included. PDH holding 1 then upset at 2 to 5 fC, against 200 to 500 fC for a physical PDH strike and 10 to 20 fC for DH, so the worst charge and the Type-I against Proposed-II ordering were wrong.
     - high
     - The strike direction follows the diffusion of the node. The harmless direction is reported as above 1000 fC after one run.
     - unit test of the polarity table with PDH holding 1, and the critical-charge report of sehlat_1 (critical-charge bench, later issue)
   * - R3
     - At 1 s per run the plan needed about 420 CPU-minutes against the 100 budgeted, about 280 minutes of wall time on 2 cores. ngspice also ran two threads with OMP_NUM_THREADS=1.
     - high
     - The budget is counted in runs. Searches run inside one ngspice session started from .ic, the bisection is logarithmic and ceiling-first in 10 steps, the master is struck only in the study run, Monte Carlo uses 20 samples, and every run folder sets ``num_threads=1``.
     - unit test of the planned runs per stage (with the critical-charge and Monte Carlo benches, later issue), and the stage times that .ci/run prints
   * - R4
     - Sign-off re-simulates a scalar constraint with its own edge of about 50 ps. On sg13g2_sdfbbp_1 the SCE hold is -0.208 ns at 0.641 ns but -0.104 ns at 50 ps, so a scalar taken at mid slew is too short.
     - high
     - Constraints are tables, 2 by 2 for the SE pair, the SCI pair and CNF, and 3 by 3 for D.
     - the sign-off arcs check, and a unit test that every constraint group has both slew axes (characteriser, next issue)
   * - R5
     - Interpolating 25 points of sg13g2_dfrbp_1 gives 256.0 ps for CLK to Q_N fall at 0.0966 ns and 0.0234 pF, where the kit's tables give 275.7 ps (7.2 % fast). Sign-off compares only at grid points.
     - medium
     - The kit's 7 by 7 index, and one mid-point check per arc family.
     - mid-point check on sedff_p2_1 (characteriser, later issue)
   * - R6
     - The ntap strip and VDD rail cross the whole cell at mid height, so only the supplies joined the two halves. A flip-flop in one half would need about 174 um2, 2.5 times sg13g2_sdfrbp_1.
     - medium
     - Crossing columns, each with a 0.48 um gap in the ntap Activ and a poly stick under the VDD rail.
     - stick-compiler unit test with poly across an uncut tap, and the drc and lvs checks of sehlat_1, which is drawn with a crossing
   * - R7
     - Only 32 of 128 input vectors have SE unlike SEB and equal SCI inputs. On the others Verilog gives X and Liberty a level, and the transistors differ from both (SE = SEB = 1, D = 0, SCI = 1 stores 0 where Liberty says 1).
     - medium
     - ``legal = "(SE ^ SEB) & !(SCI_PDH ^ SCI_NDH)"`` in the sign-off configuration.
     - sign-off logic check of sedff_t1_1 at tt and ss (later issue)
   * - R8
     - At ss every node but DH survived 1000 fC. Pair curves had no end point, the bracket passed trivially, and a wrong-node fault between two such nodes changed nothing.
     - medium
     - "above 1000 fC" and "below 0.1 fC" are carried as censored results, pair curves are drawn only from a finite first node, and the wrong-node patch moves the source from DH to PDH.
     - unit tests with a fake simulator that fails at the floor and one that passes at the ceiling, and the fault wrong_injection_node (critical-charge bench, later issue)
   * - R9
     - With CNF high at ss and 125 C, leakage moved DH until Q crossed 50 % after about 19 us (3.6 us with 1 nA injected). A 1000-cell chain at 50 MHz keeps CNF high for 20 us.
     - medium
     - Retention runs with CNF low on every cell and with CNF high on sedff_t2_1 and sedff_ref_1. The scan-hold bench reports the longest CNF-high time for the datasheet.
     - scan-hold bench at ss on sedff_t1_1, sedff_p1_1, sedff_p2_1 and sedff_p2_2 (later issue)
   * - R10
     - The critical-charge bench took 58 to 103 minutes per corner against sign-off's 30-minute bench limit. A reused seed makes every sample identical, which sign-off reports as an error, so that fault could never count as caught.
     - high
     - wrong_injection_node and reused_seed are command faults on the project's bracket and spread checks, cut_pdh_feedback rebuilds only its cell, and the critical-charge bench runs its cells in a pool.
     - faults stage timed on 2 cores with every fault reported as caught (planted faults, later issues)

2 Cases of the second review
============================

A second reading of the plan raised the cases below, which were found without simulation. Each was then run as the shortest simulation that shows it, on a small block at tt, and each held. The architecture took all three, together with four faults that a review of that change found, as cases S1 to S7 of Section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 18 40 26 10

   * - Case
     - Part
     - Failing case
     - Suggested fix
     - State
   * - 1
     - Proposed-I and Proposed-II slaves
     - With a stored 0 and CNF low, a strike lifts PDH. N11, an NMOS with its gate on DH, can only source current into DH with Vgs at or below zero, and P11 fails in the same way for a stored 1. DH then floats as in Type-I, and no binding row sees it because qcrit_order is only reported.
     - Pull DH up through two series PMOS gated by the complements of PDH and DH, and down through two series NMOS gated by the complements of NDH and DH. Bench DH with PDH or NDH forced wrong.
     - holds, taken into the architecture as S1 (Section 4)
   * - 2
     - struck-node table of the critical-charge bench
     - In sehlat_1 holding 0, a strike lifting QI turns on the P2-P3 path, PDH and then NDH rise, DH falls, and P7 keeps QI high. One node flips the bit, yet QI is never struck, so the reported smallest charge can be too high.
     - Strike QI, or the slave's equivalent feedback node, in both directions, in the bisection and in the sweep.
     - holds, taken into the architecture as S2 (Section 4)
   * - 3
     - slave hold path option with CNF-gated stacks
     - With CNF high and CK low, the gated devices, P4 and N4 are all off, so PDH and NDH float. A paused shift can lose S, and CNF falling then loads the wrong bit into Q. sedff_t2_1 would also fail retention_scan_sedff_t2_1, since 1 nA for 5 us puts 5 fC on a floating node.
     - Drop that option and take the hold path from an inverter on the P1 and N1 drain node in every slave. Make the scan-hold bench watch PDH and NDH as well.
     - holds, taken into the architecture as S3 (Section 4)

The runs that decided each state are listed below, all at tt on the schematic-level blocks that the probes build.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Command
     - Result
   * - 1
     - ``.venv/bin/python benches/probe_proposed_restore.py``
     - With PDH forced to 1 and a 2 fC strike out of DH, the Proposed-I pair leaves DH at 0.80 V (Type-I 0.65 V) and passes 32 pA through N11 at the end of the window. The complement-gated stacks bring DH back to 1.20 V. For a stored 1 the pair leaves DH at 0.42 V.
   * - 2
     - ``.venv/bin/python benches/probe_qi_strike.py build/schematic/sehlat_1.spice``
     - A strike on QI upsets sehlat_1 in hold at 100 fC with a stored 0 (90 fC holds) and at 80 fC with a stored 1 (70 fC holds). PDH with a stored 0 survives 1000 fC.
   * - 3
     - ``.venv/bin/python benches/probe_slave_hold.py``
     - With the CNF-gated stacks, CK low, CNF high and 1 nA for 5 us, PDH moves 0.78 V (stored 0) and NDH 0.85 V (stored 1) against the 0.24 V limit. With the inverter on the P1 and N1 drain node, neither moves more than 0.07 V.

3 Findings during the first cell
================================

3.1 Retention bench nodes
-------------------------

The first retention bench put 1 nA on QI and on the stack nodes n23 and n32 as well as on the three storage nodes that hold the bit (PDH, NDH and DH). It failed at tt on the schematic of sehlat_1. After the latch closed, the CKB edge left n32 at 1.16 V with a stored 1, above the 0.87 V that N2 restores from QI, and the 1 nA carried it 283 mV back down against the 240 mV limit (margin -42.65 mV). Written over a previous bit of each value, the same netlist gave -216.41 mV at tt and -4.24 mV at ss. In every case the node moved toward its restore level and Q held.

A change that added gate-only MOS capacitors on n23 (PMOS, 0.50 um) and n32 (NMOS, 1.00 um) passed that wider bench at +92.73 mV (tt) and +11.36 mV (ss). It was built in commit 1f16ef4 and sent to review. It also lowered the margin of NDH at ss under the three-node bench from 117.43 mV to 21.18 mV (bench of commit 79fb886 on both netlists), so it was reverted in commit 7d4bfd3.

The bench now follows the architecture's definition of the storage nodes, the three nodes that keep the bit. It injects and judges PDH, NDH and DH, and prints the movement of QI, n23 and n32 for each case. Each bit is written over a previous 0 and a previous 1 in the same transient, because a node driven through a single pass device keeps part of its history through one write. The test test_retention_catches_cut_restoring_path removes P3 or N3 and expects a margin below -200 mV. Removing P3, P2, N3 or N2 gave -598.59 to -980.05 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Netlist and bench
     - tt margin (mV)
     - ss margin (mV)
     - Worst case
   * - sehlat_1, three-node bench (commit 79fb886)
     - 84.63
     - 117.43
     - NDH, hold of 1 over 1 (tt)
   * - with PC3 and NC3, three-node bench
     - 100.67
     - 21.18
     - NDH, hold of 1 over 1
   * - sehlat_1, six-node bench with previous bits
     - -216.41
     - -4.24
     - n32, hold of 1 over 0 (tt)
   * - with PC3 and NC3, six-node bench with previous bits
     - 92.73
     - 11.36
     - NDH, hold of 1 over 1

Later runs of the bench take steps of at most 10 ps through each write, which moved PDH at the start of one window by 36 mV against a run at 10 ps throughout. With that step (bench of commit 273c9d8) the margins are 84.09 mV at tt (NDH, hold of 1 over 1) and 112.32 mV at ss (PDH, transparent 0 over 1).

The review of the capacitor change is summarised in Section 3.2.

3.2 Review of the mid-node capacitors
-------------------------------------

The capacitor change was reviewed from the requirement and the change alone, on benches written for the review. The review ran while the change was built and finished after it had been reverted for the margin reason above. The table lists the faults it found. Its figures come from its own benches, whose windows and drivers differ from the project's bench, so they compare the two netlists with each other and not with Section 3.1.

.. list-table::
   :header-rows: 1
   :widths: 6 10 44 40

   * - Fault
     - Severity
     - Failing case
     - Fix or state
   * - F1
     - high
     - Writing 1 over a stored 0 with D settled 0.3 ns before GATE falls (ss) or with a 1 ns GATE pulse (tt). n23, held near its old 0 by PC3, shares charge onto PDH through P3 at the close, PDH falls to 0.72 V, and the 1 nA then moves it 367 mV back toward VDD (margin -151 mV). The present netlist fails the same cases by -44 mV (ss) and -32 mV (tt), and a write right after power-up by -134 mV (tt) and -95 mV (ss).
     - The change was not adopted. The short-setup, short-pulse and power-up writes became cases of the project's retention bench, where a failing case stays on signoff/pending as a known miss. On that bench (commit 273c9d8) all six pass at both corners, the tightest by 126.57 mV (ss, 0 over 1 with 0.3 ns setup), so the review's failures of the present netlist were not reproduced. The two benches differ in edge rates and loads, and which difference decides it was not found.
   * - F2
     - low
     - A single 1.0 um NMOS does not fit the lower NMOS row, whose diffusion may rise to 0.96 um under rule NW.d, so NC3 would need two fingers and another poly column.
     - Moot, since the change was not adopted.
   * - F3
     - medium
     - No simpler change passed every case at ss. Moving the clocked device of each stack to the QI end with P3 and N3 narrowed to 0.22 um gave +46.5 mV at tt and -16 mV at ss.
     - Open. The stack order is the candidate for a later circuit change, which needs its own review.

The review found no fault in single-node strikes of 200 fC on PDH, NDH, n23 or n32 at ss, in the restore time after a strike (PDH 752 ps against 550 ps, DH disturbed by the same amount), in the shortest GATE pulse that writes at ss (110 to 120 ps), or in the cut restoring paths, which still move PDH or NDH by 797 mV or more.

4 Cases S1 to S7 of the slave change
====================================

The architecture's slave change answers the three cases of Section 2 and four faults found by a review of the change, as listed in "Design review of the sehcells architecture", Section 3. The table gives each case with its severity, the fix as built or the reason it is not built, and the test or run that covers it. S3 and S6 are built with sedff_t1_1. A case whose part is not built stands on signoff/pending under its brief:review key, with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix as built, or state
     - Covered by
   * - S1
     - high
     - The paper's N10-N11 and P10-P11 cannot drive DH towards its held level, so DH floats as in Type-I when PDH or NDH is struck (0.80 V after a 2 fC strike with PDH forced to 1).
     - Not built. The pairs are turned round with QR gates in sedff_p2_1 and sedff_p1_1, which are not drawn yet.
     - pending row brief:review:s1_turned_pairs, to be covered by the forced-copy bench of sedff_p2_1 at tt and ss
   * - S2
     - high
     - QI is never struck, though a QI strike alone upsets sehlat_1 at 80 to 100 fC at tt.
     - Not built. The critical-charge bench does not exist yet.
     - pending row brief:review:s2_struck_nodes
   * - S3
     - high
     - A CNF-gated hold path leaves PDH and NDH floating with CNF high and CK low (0.78 V and 0.85 V in 5 us at 1 nA).
     - Built in sedff_t1_1. Its slave feeds P2-P3 and N2-N3 from QS, an inverter on DS, and has no inverter on DH (doc/circuits.rst, Section 2.4).
     - the scan-shift, release and retention benches of sedff_t1_1 at tt and ss in tests/test_flipflop_benches.py, the test that the schematic's stacks are fed from QS, and the fault slave_feedback_from_qi, which the scan-shift bench catches as a command
   * - S4
     - high
     - A restore pair gated by QS drives DS up after a strike on NDH with a stored 1. The review put the NDH critical charge at 64.6 fC (tt) and 48.5 fC (ss), and 218 fC and above 1000 fC with QR gates.
     - Not built in a cell. The probe below confirms the QS case at both corners and contradicts the QR case at tt.
     - probe ``benches/probe_restore_gate.py`` and tests/test_probe_restore_gate.py, and pending row brief:review:s4_restore_gate for the forced-copy bench of sedff_p2_1
   * - S5
     - medium
     - A glitch rule on the outputs would set every worst charge near 3.4 fC, because 4 fC on PDH or NDH swings SCO through its buffer.
     - Not built. The critical-charge bench does not exist yet.
     - pending row brief:review:s5_upset_rule
   * - S6
     - medium
     - An unsigned scan-hold limit counts PDH and NDH settling toward their rails after a single pass device as loss (about 0.5 us at ss).
     - Built in benches/scan_hold.py, which counts movement toward the opposite level only. On sedff_t1_1 at ss PDH and NDH hold for longer than the 40 us window, and DH sets the time at 1.278 us.
     - test_scan_hold_reported_at_ss and the unit tests of the loss time (movement toward the node's own level is ignored, a case just past the limit, garbled input) in tests/test_flipflop_benches.py
   * - S7
     - low
     - DS and QS in five flip-flops and QI in two latches add about 550 runs to the critical-charge line.
     - Not built. The line of architecture Section 9 is 1,950 runs and 24 CPU-minutes, and the run-count test waits for the critical-charge bench.
     - pending row brief:review:s7_budget

4.1 Restore gate probe
----------------------

The probe benches/probe_restore_gate.py builds a Proposed-II slave in hold (CK and CNF low) at schematic level, with the device widths of the first cell and 0.15 um pairs on DS, and strikes NDH with a stored 1 and PDH with a stored 0 at 100 fC. In one variant the pairs take their gate from QS, in the other from QR, an inverter of their own on DS. An upset is DH or Q on the wrong side of half the supply 5 ns after the strike. The table gives the outcome of ``.venv/bin/python benches/probe_restore_gate.py --corner tt`` and ``--corner ss`` on commit a4902f5 with the probe added.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Case
     - QS gates, tt
     - QR gates, tt
     - QS gates, ss
     - QR gates, ss
   * - NDH, stored 1, 100 fC
     - upset
     - upset
     - upset
     - held
   * - PDH, stored 0, 100 fC
     - held
     - held
     - held
     - held

The QS case agrees with the review. The QR case at tt does not. Bracketing runs of the same deck at other charges, made outside the project's tree while the probe was written, put the NDH critical charge at 55 to 60 fC with QS gates, 80 to 85 fC with QR gates and 60 to 80 fC with no pairs at tt, and at 45 to 50 fC, 275 to 300 fC and 100 to 150 fC at ss. The review gave 64.6 fC, 218 fC and 112 fC at tt. At tt NDH falls to -0.82 V, N2-N3 pull QS to -0.40 V, P2-P3 pull PDH from 1.20 V to about 0.55 V, and P1 lifts DS against the 0.15 um N10-N11 pair while QR is still high. The upset therefore runs through the QS hold path and P1 rather than through the pair's gate, and the QR pair adds about 20 fC over no pairs. With QR gates the pairs also lower the PDH critical charge at tt from above 1000 fC to 500 to 700 fC.

The case stays in the table as shown wrong at tt on this model. Its test stays in and is listed on signoff/pending as probe_restore_gate:tt/qr_gated_stored1_ndh_100fc, so it runs in CI without failing it and fails once it passes while still listed. The probe still tells the two gates apart at ss. sedff_p2_1 must be sized against this case before it is drawn, and its forced-copy bench will show whether the drawn cell passes the 100 fC NDH strike at tt.


5 Review of the circuit choices of sedff_t1_1
=============================================

The architecture leaves the selector, the clock and CNF inverters, the master's output into the slave and the scan output buffers of sedff_t1_1 open. The netlist chosen for them is given in doc/circuits.rst. A review took the flip-flop's requirement and that netlist alone and worked cases on it in ngspice at tt and ss, with CK at 10 ns, 50 ps edges and 2 fF on Q and on each SCO. It found no fault in capture, in a two-cell scan shift with CK edges of 50 ps, 0.3 ns and 1 ns, in CNF release at both CK levels for every L and S and with CNF falling 0 to 1 ns after either CK edge (32 runs), in SE toggling 20 times while the master holds, in the falling-edge race into the slave, or in the SCO buffers at the degraded PDH and NDH levels. The race from SCO into the next cell passed with the second cell's clock up to 500 ps late at tt and 900 ps at ss. The table lists what it found.

.. list-table::
   :header-rows: 1
   :widths: 6 10 44 40

   * - Fault
     - Severity
     - Failing case
     - Fix or state
   * - T1
     - medium
     - Q is lost in a long scan shift. With L = 1 captured, CNF high and the clock running with S toggling every cycle, DH rose 0.50 V in 1 us and Q flipped after 1245 ns at ss (2081 ns at tt). With the clock stopped, DH moved 0.19 V in 3 us, so clocking the slave's clocked inverter against the floating DH drives most of the loss. The scan-hold bench stops the clock and so overstates the shift time.
     - Open. Type-I holds Q on DH's own capacitance by design, and a static hold is Type-II's. The scan-hold bench of architecture Section 7.4 stops the clock, so the datasheet's figure is longer than a clocked shift allows. The clocked figure stands on signoff/pending as brief:review:t1_clocked_scanhold until a bench measures it.
   * - T2
     - low
     - SEB alone drives the PMOS of the SCI pass gates, so a 1 on SCI depends on SEB's edge. With SE rising 300 ps before CK and SEB 300 ps after it, the cell captured D at tt and ss.
     - SE and SEB are a legal pair that switches together, and their setup and hold are characterised together. A skew between them is outside the cell's conditions, which the datasheet states.
   * - T3
     - low
     - The SCO outputs are slow and their rails far apart. At ss, CK to SCO_PDH falling took 1035 ps and to SCO_NDH rising 755 ps, against 255 ps and 335 ps the other way, because PDH falls through P4 only to near the threshold of the first buffer inverter.
     - Characterised as it is. The scan setup of the next cell is taken on the slower output.
   * - T4
     - low
     - With 1 nA on all seven storage nodes at once, M_NDH and NDH moved 0.199 V and 0.200 V at ss with CK low, against the 0.216 V limit.
     - None needed for the bench, which strikes one node at a time. The margin is thin at ss, and mismatch may take it.

6 Review of the master stack order
==================================

On the first netlist of sedff_t1_1 the retention bench failed at ss with CK stopped high and a 1 held. While the master stood open, M_NDH crept to 1.024 V through M_N4, and after the close 1 nA carried it 245 mV down toward the level that M_N2 and M_N3 restore (margin -28.92 mV). Turning the master's two stacks round, with the clocked device at the M_QI end and the data-gated device at the copy, passed every retention case. That change departs from the SEH latch of the architecture, so it was reviewed from the requirement and the change alone, with both netlists run side by side at tt and ss.

.. list-table::
   :header-rows: 1
   :widths: 6 10 44 40

   * - Fault
     - Severity
     - Failing case
     - Fix or state
   * - M1
     - medium
     - The critical charge falls on M_QI, M_DH and the stack nodes. With strikes 5 ns after CK rises at ss, M_QI holding 1 upset at 53.3 to 56.4 fC against 84.2 to 89.2 fC, M_DH high at 14.9 to 15.3 fC against 16.7 to 17.7 fC, and M_n32 at 48.7 to 60.4 fC against 60.4 to 75 fC. In hold the stack node hangs on M_QI through the clocked device, so a hit on M_QI reaches the copy as soon as the data-gated device turns on. M_NDH improved from 80.2 to 84.2 fC to 107 to 112 fC.
     - The change was not adopted. The master keeps the architecture's order.
   * - M2
     - medium
     - The retention pass came from a lower starting value and not from a stronger restore. Under 1 nA M_NDH ends at 0.771 V in both orders at ss. It starts at 1.023 V in the architecture's order and at 0.918 V turned round, because the clocked device next to the copy no longer cancels the closing-edge feedthrough of M_N4.
     - Not adopted. The failing case stays in the bench and on signoff/pending as a known miss, as the same case of sehlat_1 does.
   * - M3
     - medium
     - With the clock stopped low after normal clocking and the window 1 ns after CK falls, M_NDH moved 221.2 mV at ss in the architecture's order and 241.5 mV turned round, against the 216 mV limit. The project's bench starts its CK-low window later and passes that case in both orders.
     - Open. The window start of the flip-flop retention bench differs from the review's, and a case with the window right after the falling edge is not in the bench yet.
   * - M4
     - low
     - Turned round, a strike on M_PDH holding 0 upset the master at 524 to 650 fC (tt and ss) and at 422 to 524 fC 1 ns after the edge at ss, where the architecture's order held at 1000 fC.
     - Not adopted, as M1.

The review found no fault in write setup (the two orders pass and fail within 10 ps of each other), in capture and scan shift at both corners, or in the stack nodes at their other stored value up to 1000 fC.

7 Characterisation and the history of the stored bit
====================================================

PDH and NDH are written through one pass device and keep moving for microseconds after a write, and the delays, constraints and energies of both cells move with them. The characteriser took each table from one history of the stored bit. The flip-flop's CK tables wrote the old bit one edge window before the measured edge, from a state set by .ic out of a short settle run, and the latch's constraint tables started from the open latch's DC point. Sign-off's arcs check and the mid-point check reproduce the characteriser's own history, so both passed. The energies took off a supply current read in the run as leakage, which near a write is the settling current of PDH and NDH, and the pulse-width search ended after 8 trials, bracket steps included, and reported the passing end of a wide bracket.

The bench command benches/history.py simulates the extracted netlists after histories that the characteriser did not set up, with decks of its own, and compares each figure with the built Liberty within 5 % or 2 ps. Against the Liberty of commit 2081f40 all four cases failed, in a run on that commit's extracted netlists.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - Simulated
     - Liberty of 2081f40
     - Error
   * - sedff_t1_1 at ss, CK to Q fall after Q held 1 for 10 us with CK at 100 MHz
     - 557.8 ps
     - 490.0 ps
     - -67.8 ps
   * - sehlat_1 at tt, hold of a rising D with GATE slew 2.5074 ns, GATE opened 5 ns before the close
     - 267.6 ps
     - 226.7 ps
     - -40.9 ps
   * - sedff_t1_1 at ss, CK to Q rise energy at 0.6408 ns and 108 fF, less the Liberty leakage
     - 40.6 fJ
     - 35.5 fJ
     - -5.2 fJ
   * - sedff_t1_1 at ss, shortest CK high pulse writing both bits
     - 1093.0 ps
     - 1190.0 ps
     - +97.0 ps

Every table is now taken at both ends of the history, a bit written a few ns before the edge (fresh) and a bit at its DC point, where PDH and NDH have stopped moving (rested), and keeps the slower delay and transition and the larger constraint and energy. A rested state is the DC point with the holding latch pinned at its rails by sources, DS and DH with CK low and M_DH with CK high, and .nodeset elsewhere. The delay tables run two sessions from rested states in opposite orders of edges, so that each edge is taken once over a rested bit and once over a bit written one window before. A constraint or pulse point is searched from the fresh start, tried once from the rested start at that answer, and searched upwards from it only where it fails there. An energy takes off the cell's Liberty leakage over the window. The search steps outwards at most 5 times and then bisects down to 2 ps, so the answer lies within 2 ps of the margin however far it walked.

Two further faults were found while this was built. The flip-flop's settle run wrote with 1 ns CK pulses, shorter than the 1.09 ns that a write needs at ss, so its states never held a bit other than the power-up one, and a settle that wrote L and S apart failed at ss. Its pulses are now 2 ns. The reference delay of the CK pulse search came from a pulse of 1 ns plus two ramps, which at ss is itself too short to write cleanly and made the search lenient (951 ps at ss against 1093 ps from the bench). The reference pulse is now 3 ns plus two ramps.

Sign-off's arcs check simulates one history, a write shortly before the edge. With the tables bounded, it found the CK to Q fall of sedff_t1_1 at ss 6 to 11 % above its own runs and the CK to SCO_PDH rise 5.1 % above, in the CI run of .ci/run on commit acae375. A fifth case of the bench, CK to SCO_PDH rise at 23.4 fF after a 0 held for 10 us with CK running, gave 468.4 ps against 462.2 ps in the table, where the arcs check gave 439.8 ps. Those items stand on signoff/pending with a 'tool:' reason, and the two held cases of the bench stand in for them. The five cases of the bench run in `make test` through tests/test_history.py, and a case that fails stands on signoff/pending under CELL:history:CORNER/CASE. Against the Liberty that the mended characteriser wrote, all of them pass (README Section 7). The first mended run, before the reference pulse was lengthened, still failed the pulse case at 951.2 ps against 1093.0 ps, which is how that fault was found.

8 Scan outputs at slow devices and 25 C
=======================================

The library's slow corner is ss devices at 1.08 V and 125 C. At ss devices, 1.08 V and 25 C, which lie inside the library's conditions, the scan outputs of sedff_t1_1 are about twice as slow as the slow Liberty, while Q is within a few per cent. benches/cold.py shows it on the extracted netlist with CK at 100 MHz, CK slew 0.0966 ns and 23.4 fF on every output, against the slow Liberty of commit abb1ddd. Both cases stand on signoff/pending under sedff_t1_1:cold:ss25.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - ss, 1.08 V, 25 C
     - Slow Liberty
     - Ratio
   * - CK to SCO_PDH fall, writing 0 over a 1 held 100 ns
     - 3448.8 ps
     - 1559.2 ps
     - 2.21
   * - CK to SCO_NDH rise, writing 1 over a 0 held 100 ns
     - 2382.0 ps
     - 1287.6 ps
     - 1.85

PDH holding 0 comes down through a PMOS pass device and NDH holding 1 goes up through an NMOS, so each creeps toward its degraded level, and the first buffer stage switches on that slow tail. The device that then drives the stage is the PMOS on PDH, with VDD minus PDH on its gate, or the NMOS on NDH, with NDH on its gate, both near their thresholds. At ss, 0.13 um devices near threshold carry 3 to 20 times more current at 125 C than at 25 C, so the first stage is slow when cold. Two studies on copies of the extracted netlist and on the schematic, with the same stimulus and a 50 ns history, looked for a first stage that bounds the scan outputs while each output stays a buffered copy of one node. The table gives the ratio of the delay at 25 C to that at 125 C, ss, 1.08 V and 23.4 fF.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Buffer
     - SCO_PDH fall
     - SCO_NDH rise
     - Other SCO edges
   * - as drawn (PO1 0.74, NO1 0.30, PO3 0.30, NO3 0.74)
     - 2.26
     - 1.86
     - bounded
   * - resized (PO1 1.50, NO1 0.15, PO3 0.15, NO3 1.00 with L = 0.50 um)
     - 2.16
     - 1.22
     - bounded
   * - four stages with series and bypass devices in the buffer, 12 devices more
     - 1.96
     - 1.22
     - bounded, 165 to 195 ps slower
   * - ideal first stage switching at PDH = 0.80 V or NDH = 0.28 V, no delay of its own
     - 1.00
     - 1.04
     - not run

An ideal first stage bounds the SCO_PDH fall only if it switches with PDH still above 0.8 V, a quarter of the way into the swing, where a PMOS gated by PDH carries 5 nA per um at 25 C. No static stage gated by PDH alone can switch there, and a pull-up that does not depend on PDH draws static current while PDH is high. Even the ideal stage leaves the SCO_NDH rise 4 % slower at 25 C, and Q's fall is 6 % slower at 25 C on the same copy (790 against 748 ps), so the CK to slave write path itself is slower when cold. The resized stages kept every schematic bench passing at tt and ss, with the listed retention miss unchanged, but PDH and NDH margins fell by up to 32 mV in 18 of 112 readings. A mend at the first stages alone therefore cannot meet the bound, and none is built. The scan outputs need either a slave that writes PDH and NDH nearer their rails, which the architecture fixes, or a slow corner that covers 25 C, which the specification fixes.

9 Scan hold with the clock running
==================================

The scan-hold bench measures how long CNF can stay high with the clock stopped, and the datasheet calls that time the longest for which CNF may stay high. A run made for this note on the schematic of sedff_t1_1 wrote L with CNF low, raised CNF, turned D to the other bit and clocked CK at 10 MHz for 10 us, with 2 fF on each output. The table gives the time after CNF rose at which Q crossed half VDD. The same deck with CK stopped low after its first shift left Q on its side of half VDD for the whole 10 us in all four cases.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - L, S
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
   * - 1, 0
     - 6.97 us
     - 3.26 us
   * - 0, 1
     - held to 10 us, Q at 0.19 V
     - 5.96 us

Q is therefore lost sooner with CK running than with it stopped. The row brief:review:t1_clocked_scanhold on signoff/pending stands for the bench that will measure the running-clock time, and the documents give no figure for it until then.

10 Release after a late D edge, writes over the complement and the clocked start
==================================================================================

A report on the Liberty of commit 432d09d named three faults of sedff_t1_1, with one energy of sehlat_1. The history bench gained a case for each fault, and every run below is on the extracted netlists with the kit's models.

**CNF to Q after a late D edge.** With CK low the master is open, so a D edge flips it, and on the extracted netlist its swing reaches the slave's nodes through the wiring. The release tables took D turning halfway between the CK fall and the release, several ns before it. Case cnf_q_rise_late_d, CNF to Q rise at ss, 0.0186 ns and 23.4 fF with D turned 0.5 ns before the CNF ramp, gave 433.3 ps against 400.7 ps in that Liberty, and its transition 275.0 ps against 245.7 ps, in a run with the default solver tolerances that the bench then used; against the mended Liberty, with the charge tolerance of 1e-16 C, they give 435.5 ps against 436.4 ps and 275.1 ps against 276.8 ps. A sweep made for this note with the bench's release deck and the default tolerances at ss (slews 0.0186 to 2.5074 ns, 1 fF to 300 fF, D from the CNF 50 % point to 4 ns before the ramp) found the slowest release with D turning 0.45 to 0.6 ns before a fast ramp and inside a slow one, between 0 and 1.05 ns before the 50 % point; at 0.0186 ns and 23.4 fF, D turning at the 50 % point gave 342.3 ps. On the schematic at tt, 0.0966 ns and 23.4 fF, D turning 1 ns before the ramp and at the 50 % point both gave 250.7 ps, against 268.7 ps and 236.9 ps on the extracted netlist, so the coupling is in the layout. The CNF to Q tables now take, besides both starts with D steady, the release after a shift with D turning against S at each of 0, 0.2, 0.35, 0.5, 0.7 and 1 ns before the 50 % point of CNF (char/settings.toml, data_turns), each a session of its own. Delays and transitions are the slowest of all the sessions; the energy comes from the sessions with D steady, since a D edge inside the window would add the master's write. A first mended run also turned D from the rested start at the same six times; none of those sessions came more than 0.1 % above the slowest fresh one at any point at tt or ss, and their twelve sessions took 1502 s of the pool's time, so they are not run. Dropping any two of the six fresh times instead would have lowered some point by 0.5 to 5.6 %. A second sweep at tt against the mended Liberty, with the characteriser's solver options and D at 17 times from the 50 % point to 0.7 ns before the ramp at 0.0186, 0.174, 0.6408 and 1.263 ns and 1 fF and 64.8 fF, found the tables within 0.7 % of the slowest delay and 1.8 % of the slowest transition. Sign-off's arcs check simulates the release with D steady, and in the `make test` run of this change it found the mended CNF to Q tables 5.8 to 12.0 % and their transitions 5.8 to 10.2 % above its runs at tt and ss; those items stand on signoff/pending with a 'tool:' reason. Covered by the bench cases cnf_q_rise_late_d and cnf_q_rise_transition_late_d, which stand in for those items, the plain-deck release test with D turning at the 50 % point, and the unit tests of release_table.

**Fresh starts that did not flip the bit.** The settle run that gives the fresh start held the selected input at L from the start, so where the operating point had chosen the same bit the two writes left PDH and NDH where they were, and the scan states wrote through D while SE was low. The fresh start of the SCI setup therefore settled CK to Q at 343.4 ps at tt, as the rested start did (343.7 ps), against 327.0 ps for the D setup whose power-up bit differed. Case setup_sci_fall_clocked, with the 1 stored by a CK edge 6 ns before, gave 148.6 ps against 133.8 ps in that Liberty, in a run with the default solver tolerances. The settle run now writes the complement of L first, then L over it, then with CNF high S over L, each through the input that SE selects (settle_schedule). The fresh SCI setup at tt is now 141.3 ps and its settled CK to Q 326.3 ps, and the clocked case gives 144.5 ps. PDH written to 0 over 1 through its PMOS now starts the fresh sessions at 0.43 V on the schematic at tt, where the old fresh start held 0.20 V, below the 0.23 V of the DC point. Covered by the bench case setup_sci_fall_clocked and the unit test that every bit is written over its complement.

**Settled delay at another time.** A setup moved CK by the margin and took its settled delay with CK about 9 ns later, and a low CK pulse took the delay from its closing edge, which moved with the width, so a trial was judged against a settled delay from a different point in the history. CK now sits at one time in every run of a start, and the pins move instead; a low pulse keeps its rising edge at one time. In a characterisation with this change alone the tables moved by at most 13.6 ps, the CNF setup at ss with both slews 2.5074 ns, and by 6.3 ps at the fastest slews. Covered by the plain-deck setup test, whose CK edge sits at 12.293 ns in every run.

**Tables above both starts.** The report gave six figures 7 to 15 % above a bit written by a CK edge 6 ns before and above a bit at its DC point. None of them was reproduced here. The bench runs each from a bit written over its complement by a CK edge 6 ns before (clocked) and from the DC point that .nodeset reaches from that run's levels, with nothing pinned, and sets the charge tolerance to 1e-16 C as the characteriser does. With the default tolerance a latch held 10 us gave the D to Q fall energy as 15.2 fJ, near the report's 15.5 fJ; with 1e-16 C it gave 16.7 fJ, and a plain deck from the DC point 17.2 fJ, which is the table. The table below gives the bench's run against the mended Liberty, the one that README Section 7 reports.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Clocked
     - Rested
     - Mended Liberty
   * - sedff_t1_1 setup of D fall, ss, 0.0186/0.0186 ns
     - 254.7 ps
     - 215.4 ps
     - 248.8 ps
   * - sedff_t1_1 setup of CNF rise, ss, 0.0186/0.0186 ns
     - -365.2 ps
     - -434.6 ps
     - -380.0 ps
   * - sedff_t1_1 hold of CNF rise, tt, 0.0186/0.0186 ns
     - 297.2 ps
     - 323.8 ps
     - 326.2 ps
   * - sedff_t1_1 CK low pulse, ss, 0.0186 ns, both writes
     - 499.7 ps
     - 469.8 ps
     - 497.5 ps
   * - sehlat_1 D to Q fall energy, ss, 0.6408 ns, 108 fF (D rose 4 ns and 10 us before)
     - 15.6 fJ
     - 16.7 fJ
     - 17.2 fJ

Each of these tables lies within 5 % or 2 ps of the larger of its two starts, so none was lowered; lowering one by the report's 7 to 15 % would put it below that start. Covered by the bench cases setup_d_fall, cnf_setup_rise, cnf_hold_rise, ck_low_pulse and d_q_fall_energy, each within 5 % or 2 ps of the Liberty, and `make test` runs them.
