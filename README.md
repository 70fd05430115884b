# sehcells

sehcells is a library of single-event-upset hardened latches and enhanced-scan flip-flops for the IHP SG13G2 PDK (ihp-sg13g2), drawn with the kit's 1.2 V thin-oxide devices. Each cell keeps its bit on three nodes. PDH and NDH hold copies of the data and DH holds the complement. PDH touches only PMOS diffusion and NDH only NMOS diffusion, so a strike can move each copy in one direction only. A strike that drives NDH of sehlat_1 below ground can still upset it through N2 and N3 (doc/circuits.rst), and the charge at which it does waits for the critical-charge bench. The circuits follow the paper "SEU-tolerant slave latches for enhanced-scan flip-flops". Every cell is two kit rows tall (7.56 um) with VSS rails at the bottom and top edges and VDD in the middle, and it sits on its own site SehSite of 0.48 um by 7.56 um, so a block can mix these cells with sg13g2_stdcell logic. The first cell is sehlat_1, a latch that is transparent while GATE is high.

## 1 Setting up

On a machine with the tools of Section 2, two commands build and check the library:

```
make
make test
```

`make` creates the Python environments when they are missing, writes the schematics, layouts and LEF abstracts into build/, extracts each layout with `signoff extract`, characterises the extracted netlists, writes the Liberty files, Verilog models and datasheets, and routes the block of Section 8. It rebuilds only what has changed. `make test` runs the unit tests and schematic benches with pytest, then runs `signoff run signoff/sehcells.toml`, keeps its output in build/signoff.log and prints signoff/pending.

CI runs .ci/run on a clean clone, which took 1816 s on 8 cores on commit 8cb6036, 773 s of it in the characterisation and 931 s in the tests and sign-off. It installs any missing Debian package it uses, checks that every tool is on PATH, and runs both commands with an empty HOME, with the characterisation and the block as stages of their own. It prints the wall and CPU time of each stage and ends with signoff/pending.

## 2 Tools

The tools below must be on PATH, with the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).

| Tool | Used for |
|---|---|
| klayout | layouts from the stick files and PCells |
| $PYTHON_EXE (default /opt/eda/bin/python3) | LEF writer, which needs the klayout module |
| python3 (3.11) | the two Python environments |
| ngspice | schematic benches and characterisation |
| magic, netgen | extraction and LVS inside sign-off |
| OpenROAD-flow-scripts in $FLOW_HOME (default /opt/orfs/flow), with openroad, yosys and klayout | the routed block |
| iverilog, yosys | reading the Verilog models inside sign-off |
| signoff | the project's sign-off, and the extraction that the characteriser simulates |

The Python packages live in two environments, which `make` creates.

| Environment | Packages | Used for |
|---|---|---|
| .venv | pytest 9.2.0, klayout 0.30.12, docutils 0.23.2 | unit tests and benches, and the datasheet rendering test |
| .venv-hdl21 | ihp-hdl21 7.0.0 | schematics, written by cells/netlist.py |

The Makefile exports PDK_ROOT and KLAYOUT_PATH. It sets PDK=ihp-sg13g2 only for pytest, whose benches run ngspice with the kit's models, and leaves the shell's PDK to sign-off.

## 3 Sign-off

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, and `make test` accepts it while the library is being built. SIGNOFF FAIL or SIGNOFF ERROR fails `make test`.

The configuration signoff/sehcells.toml includes signoff/sehcells.limits.toml, an exact copy of the locked specification, which must never be edited. `signoff lock` compares the two. The committed views are compared with the ones just built: LEF under lef/, Liberty under lib/, Verilog under verilog/ and datasheets under doc/datasheets/. After a layout change `make update-lef` copies the new abstracts into lef/, and after a change that moves a characterised figure `make update-views` copies the Liberty files, Verilog models and datasheets, for the commit.

## 4 Make targets

The targets below are available.

| Target | Action |
|---|---|
| all (default) | Python environments, schematics, layouts, LEF abstracts, Liberty, Verilog, datasheets and the routed block |
| venvs | .venv and .venv-hdl21 |
| schematics | build/schematic/CELL.spice |
| layouts | build/gds/CELL.gds from cells/CELL/CELL.sticks |
| lefs | build/lef/CELL.lef and build/lef/sehsite.lef |
| extracted | build/extracted/CELL.spice from `signoff extract` |
| liberty | build/lib/sehcells_typ_1p20V_25C.lib and build/lib/sehcells_slow_1p08V_125C.lib |
| verilog | build/verilog/CELL.v with delays from the Liberty files |
| datasheets | build/datasheets/CELL.rst |
| block | build/block/6_final.odb and 6_final.gds, the routed block of doc/block.rst |
| block-report | the block's figures from its last build |
| update-lef | copies build/lef/*.lef into lef/ |
| update-views | copies the Liberty files, Verilog models and datasheets into lib/, verilog/ and doc/datasheets/ |
| test | all, pytest, sign-off, then the pending list |
| clean | removes build/ and Python caches |

## 5 Area

The table compares each cell with the kit's cells of the nearest function. The sehlat_1 figure is sign-off's sehlat_1.area_um2 from `signoff run signoff/sehcells.toml` on commit b3d8dd3, the first commit with the layout, and the sedff_t1_1 figure is sedff_t1_1.area_um2 from a `signoff run --only drc,lvs,lef,abutment,original,pex` on the layout as first committed.

| Cell | Size (um) | Area (um2) | Ratio | Source |
|---|---|---|---|---|
| sehlat_1 | 5.28 by 7.56 (11 sites) | 39.92 | 1.29 | sign-off run on b3d8dd3 |
| sg13g2_dlhq_1 | 8.16 by 3.78 | 30.84 | 1.00 | the kit's LEF |
| sedff_t1_1 | 24.00 by 7.56 (50 sites) | 181.44 | 2.63 | sign-off run on the first layout |
| sg13g2_sdfrbp_1 | 18.24 by 3.78 | 68.95 | 1.00 | the kit's LEF |
| sg13g2_dfrbp_1 | 13.92 by 3.78 | 52.62 | 0.76 | the kit's LEF |

sehlat_1 holds 20 devices against 18 in sg13g2_dlhq_1. The rest of the difference goes to the five crossing columns under the VDD rail, which carry D, CK, CKB and DH (twice) between the two halves. sedff_t1_1 holds 58 devices and uses 24 crossing columns. Its layout leaves much of the lower half empty between 9.5 and 14 um and the upper half above the selector, so a floorplan that packs both halves would come nearer the 27 sites that the architecture estimates for the larger sedff_p2_1.

## 6 Schematic benches

Before a cell is drawn, its schematic passes the capture and retention benches of benches/bench.py at tt and ss, and `make test` runs both. The retention bench stops the clock at each level for 5 us with 1 nA on each storage node (PDH, NDH and DH) in its strike direction, and fails when a node moves more than 20 % of VDD or Q changes. Each bit is written over a previous 0 and 1, with a short setup, with a short pulse, at power-up, and after the latch has stood open since the operating point. The table gives the smallest margin of sehlat_1 over all cases, from `benches/bench.py retention build/schematic/sehlat_1.spice` on commit f7eb95b, which added the long-open cases.

| Corner | Limit (mV) | Margin (mV) | Case and node |
|---|---|---|---|
| tt | 240 | 48.45 | hold of 0 after a long open phase, PDH |
| ss | 216 | -12.93 | hold of 1 after a long open phase, NDH, a known miss |

While the latch stands open, the copy written through a single pass device creeps toward the rail (NDH to 1.008 V at ss), and after the close 1 nA carries it back toward the level that the hold stack restores. The other cases keep at least 84.09 mV at tt and 112.32 mV at ss (commit 273c9d8).

A retention case that fails and is listed on signoff/pending under sehlat_1:retention:CORNER/CASE is printed as a known miss. An unlisted failure, or a listed case that passes, fails the test.

The flip-flop benches have one command each in benches/ (capture.py, scan_shift.py, release.py, retention.py and scan_hold.py), which exits 0 on a pass, 1 on a failure and 2 on an error. They run on build/schematic/sedff_t1_1.spice at tt and ss in `make test`, and doc/circuits.rst gives their results. The retention command passes a failing case that signoff/pending lists under CELL:retention:CORNER/CASE, as the latch test does. The scan-hold time at ss is the longest time for which CNF may stay high, measured with the clock stopped, and gates nothing in CI. With CK running Q is lost sooner (doc/circuits.rst, Section 3).

## 7 Characterisation

The characteriser char/characterise.py simulates the netlist that `signoff extract` writes to build/extracted/, which is the netlist that sign-off's arcs check simulates, with the kit's models at tt and ss. Every table and every search runs in one ngspice session. ngspice starts once on a deck whose sources are set by parameters, and the characteriser steps it through its pipe with alterparam, reset and tran, so the start-up is paid once. Each session has its own folder under build/char/CELL/CORNER/ with the kit's .spiceinit and `set num_threads=1`, and a pool runs as many sessions as the machine has cores. A held state is set by .ic, either at the node levels that a real write leaves a few ns later (fresh), taken from one short batch run per state that writes through the input that SE selects, or at the DC point of the state, where PDH and NDH have stopped moving (rested), with the holding latch pinned at its rails by sources. PDH and NDH are written through one pass device and keep moving for microseconds after a write, and every table is taken at both ends of that history. A delay, transition or energy is the larger of a session whose first edge writes over a rested bit and one whose second edge writes over a bit written one window before, and a constraint or pulse width is the larger of the fresh and the rested start. Inputs are straight ramps, delays are taken at 50 % of VDD and slews from 20 % to 80 %, and the solver options are those of sign-off's decks, with a time step of 1/200 of the edge window.

The figures are defined as follows.

| Figure | Definition |
|---|---|
| D to Q delay, transition and energy | latch open from its DC point, D rises then falls and, in a second session, falls then rises, kit's 7 by 7 index |
| GATE to Q delay, transition and energy | latch holds the bit opposite to D at its DC point, GATE opens, closes, D turns round and GATE opens again, in both orders of bits, kit's 7 by 7 index |
| internal energy | energy from VDD over the edge window, less the cell's leakage (its Liberty figure) over the window and, for a rising output, the load's CV2 |
| setup of D | smallest margin from D to the falling GATE at which Q takes the new level with a D to Q delay at most 10 % above its settled value, 3 by 3 |
| hold of D | smallest margin from the falling GATE to D at which Q keeps the old level and moves less than 10 % of VDD towards the new one, 3 by 3 |
| pulse width of GATE | shortest high pulse, 50 % to 50 %, that writes D over the opposite bit with a GATE to Q delay at most 10 % above that of a long pulse, the larger of the two bits |
| pin capacitance | charge from the pin's source over the swing, averaged over the held states at every slew and, for D, the open state at the lightest load, with the extremes as the range |
| hidden energy | D toggling while the latch holds, and GATE closing and opening with D equal to Q |
| leakage | power from every source at the DC point of each of the six states, the settled figure of a state held long enough for PDH and NDH to stop moving. For some microseconds after a write the cell draws more than that, which neither the leakage nor the internal energy includes |

A pulse narrower than its ramp is drawn as a triangle at the slope of the slew, so the pulse width at slow slews is the cell's own and not the ramp's. In a held state the DC point is pinned by a source on DH at its rail, whose power is counted, because .nodeset alone let two held states fall to the other bit.

Each grid point of a constraint table starts from the result of the grid point before it, a neighbour in a serpentine order, and a setup also moves by the change in the settled D to Q delay between the two D slews. The search tries the guess less and plus a width that grows with the slew step, steps outwards by doubling widths until a pass and a fail are bracketed, then bisects down to 2 ps and reports the passing end. A search that has not bracketed its margin after 5 outward steps stops the characterisation. char/settings.toml holds the grids and search settings. Counted with every outward step and a full bisection from the width of each point, a latch plans at most 1854 steps at one corner, against 562 on the line of architecture Section 9 (9,000 steps for 8 cells at 2 corners), so `make` runs the characteriser with --over-budget and signoff/pending lists the excess.

A flip-flop is characterised the same way, with the figures below in place of the latch's.

| Figure | Definition |
|---|---|
| CK to Q, SCO_PDH and SCO_NDH delay, transition and energy | CK rises with CNF low and D opposite to the stored bit, kit's 7 by 7 index |
| CNF to Q delay, transition and energy | L opposite to S, CK low, CNF falls one settle time after CK fell, and from the DC point with S shifted in; each start with D steady, and the release after a shift once more with D and SCI turning against S at each of 0, 0.2, 0.35, 0.5, 0.7 and 1 ns before the 50 % point of CNF; the slowest delay and transition of all, and the energy of the two with D steady |
| setup and hold of D, of SE with SEB, of SCI_PDH with SCI_NDH | smallest margin to the rising CK at which every output ends at the right bit, each switching output within 10 % of its settled delay and every other output moving less than 10 % of VDD, 3 by 3 for D and 2 by 2 for the pairs, each pair switched together. The settled delay comes from a run with the pins moved far from CK, and the CK edge sits at one time in every run of a start |
| setup and hold of CNF | rising CNF only, against the rising CK: setup keeps L while S is written, hold lets Q take the new S within 10 % of its settled delay |
| pulse width of CK | shortest high and low pulse after which every output takes the new bit within 10 % of the delay after a 3 ns pulse, with the rising CK edge at one time in every run of a start |
| leakage | eight states with CNF low, since DH has no DC point while CNF is high, settled as for the latch |

The settle time is four delays plus five transitions of the slowest CK arc at that load, and at least 2 ns. A release of CNF sooner after a shift is slower than the table says, because DS has not settled. The tables bound a D edge up to the 50 % point of CNF; a D edge later than that is not simulated. SE must store either level, so a constraint step on SE runs two copies of the cell. A flip-flop plans at most 3778 session steps a corner, and each step costs 1.2 to 4 s of CPU against 0.35 s for the latch.

The table below gives the figures of the `make liberty` run that wrote the committed Liberty files, on 8 cores with no other simulation running.

| Figure | sehlat_1 tt | sehlat_1 ss | sedff_t1_1 tt | sedff_t1_1 ss |
|---|---|---|---|---|
| steps | 882 | 915 | 1928 | 1983 |
| mid-point check at 0.0576 ns and 0.0122 pF, table against ngspice | -4.66 % to +0.20 % | -4.44 % to -0.05 % | -10.05 % to +2.32 % | -10.69 % to +2.24 % |

Both cells at both corners took 1513.6 s of wall time and 10031.3 s of ngspice CPU time. At the mid-point the interpolated delays lie up to 4.7 % below ngspice for the latch, which is the error of the kit's index between its points (design review, finding R5) and is reported, not corrected. The largest errors of the flip-flop are the CK to Q transitions, about -10 %, and CNF to Q lies 6 to 9 % below, both from the same cause. Sign-off's arcs check compares one grid point of every table, the constraints, capacitances, energies and leakage with its own ngspice runs. It simulates one history of the stored bit, a write shortly before the edge, so at ss it finds the CK to Q fall of sedff_t1_1 6 to 11 % and its CK to SCO_PDH rise 5.1 % above its own runs, where the table holds the slower rested bit. It simulates the release with D steady, so it finds CNF to Q 6 to 12 % and its transition 6 to 10 % above its runs at both corners, where the table holds the slower release after a late D edge. Those items stand on signoff/pending with a 'tool:' reason, and the history bench below stands in for them.

benches/history.py checks thirteen figures against the built Liberty after histories that the characteriser does not set up, each within 5 % or 2 ps (5 % for an energy), and `make test` runs it. Its decks set the charge tolerance of the characteriser, 1e-16 C. The table gives its run on the extracted netlists and the Liberty of the characterisation above. A clocked start is a bit written over its complement by a CK edge 6 ns before the measured one, and a rested start the DC point that .nodeset reaches from the levels of that run, with no node pinned.

| Case | Simulated | Liberty |
|---|---|---|
| sedff_t1_1 at ss, CK to Q fall at 0.0186 ns and 1 fF, after Q held 1 for 10 us with CK at 100 MHz and D steady | 559.8 ps | 568.9 ps |
| sedff_t1_1 at ss, CK to SCO_PDH rise at 0.0186 ns and 23.4 fF, after a 0 held for 10 us in the same way | 460.2 ps | 462.2 ps |
| sehlat_1 at tt, hold of a rising D at 0.0186 ns against GATE at 2.5074 ns, GATE opened 5 ns before the close | 262.7 ps | 260.0 ps |
| sedff_t1_1 at ss, CK to Q rise energy at 0.6408 ns and 108 fF, the larger of a write 4 ns and 10 us before | 41.1 fJ | 41.7 fJ |
| sedff_t1_1 at ss, shortest CK high pulse at 0.0186 ns writing both bits, the larger of a write 4 ns and 2 us before | 1112.3 ps | 1116.2 ps |
| sedff_t1_1 at ss, CNF to Q rise at 0.0186 ns and 23.4 fF after a shift, D turned against S 0.5 ns before the CNF ramp | 435.5 ps | 436.4 ps |
| the same, Q rise transition | 275.1 ps | 276.8 ps |
| sedff_t1_1 at tt, setup of SCI_PDH and SCI_NDH falling at 0.0186 ns, clocked start | 144.5 ps | 141.2 ps |
| sedff_t1_1 at ss, setup of D falling at 0.0186 ns, the larger of a clocked (254.7 ps) and a rested (215.4 ps) start | 254.7 ps | 248.8 ps |
| sehlat_1 at ss, D to Q fall energy at 0.6408 ns and 108 fF, the larger of a D rise 4 ns and 10 us before | 16.7 fJ | 17.2 fJ |
| sedff_t1_1 at ss, setup of a rising CNF at 0.0186 ns, the larger of a clocked (-365.2 ps) and a rested (-434.6 ps) start | -365.2 ps | -380.0 ps |
| sedff_t1_1 at tt, hold of a rising CNF at 0.0186 ns, the larger of a clocked (297.2 ps) and a rested (323.8 ps) start | 323.8 ps | 326.2 ps |
| sedff_t1_1 at ss, shortest CK low pulse at 0.0186 ns writing both bits, the larger of a clocked (499.7 ps) and a rested (469.8 ps) start | 499.7 ps | 497.5 ps |

benches/cold.py compares the slow Liberty with the extracted sedff_t1_1 at ss devices, 1.08 V and 25 C, inside the library's conditions, and `make test` runs it. CK to SCO_PDH fall takes 3448.8 ps there against 1559.2 ps in the slow Liberty, and CK to SCO_NDH rise 2382.0 ps against 1287.6 ps, in its run against the Liberty above. Both cases are listed on signoff/pending, and design review Section 8 gives the cause and why the scan buffers alone cannot mend it.

## 8 Routed block

block/ holds a structural Verilog block, its constraints and an OpenROAD-flow-scripts configuration on the ihp-sg13g2 platform, which `make block` builds into build/block/. The block uses every cell of the sign-off configuration's library.cells at least eight times together with kit cells, and the double rows come from `ADDITIONAL_SITES = SehSite`. Sign-off's routed check reads its odb and GDS. doc/block.rst gives its figures and the run that made them.

