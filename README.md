# sehcells

sehcells is a library of single-event-upset hardened latches and enhanced-scan flip-flops for the IHP SG13G2 PDK (ihp-sg13g2), drawn with the kit's 1.2 V thin-oxide devices. Each cell keeps its bit on three nodes. PDH and NDH hold copies of the data and DH holds the complement. PDH touches only PMOS diffusion and NDH only NMOS diffusion, so a strike can move each copy in one direction only, and the copy that stays correct restores the others. The circuits follow the paper "SEU-tolerant slave latches for enhanced-scan flip-flops". Every cell is two kit rows tall (7.56 um) with VSS rails at the bottom and top edges and VDD in the middle, and it sits on its own site SehSite of 0.48 um by 7.56 um, so a block can mix these cells with sg13g2_stdcell logic. The first cell is sehlat_1, a latch that is transparent while GATE is high.

## 1 Setting up

On a machine with the tools of Section 2, two commands build and check the library:

```
make
make test
```

`make` creates the Python environments when they are missing, writes the schematics, layouts and LEF abstracts into build/, and rebuilds only what has changed. `make test` runs the unit tests and schematic benches with pytest, then runs `signoff run signoff/sehcells.toml`, keeps its output in build/signoff.log and prints signoff/pending.

CI runs .ci/run on a clean clone. It installs any missing Debian package it uses, checks that every tool is on PATH, and runs both commands with an empty HOME. It prints the wall and CPU time of each stage and ends with signoff/pending.

## 2 Tools

The tools below must be on PATH, with the IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).

| Tool | Used for |
|---|---|
| klayout | layouts from the stick files and PCells |
| $PYTHON_EXE (default /opt/eda/bin/python3) | LEF writer, which needs the klayout module |
| python3 (3.11) | the two Python environments |
| ngspice | schematic benches |
| magic, netgen | extraction and LVS inside sign-off |
| iverilog, yosys | reading the Verilog models inside sign-off |
| signoff | the project's sign-off |

The Python packages live in two environments, which `make` creates.

| Environment | Packages | Used for |
|---|---|---|
| .venv | pytest 9.2.0, klayout 0.30.12 | unit tests and benches |
| .venv-hdl21 | ihp-hdl21 7.0.0 | schematics, written by cells/netlist.py |

The Makefile exports PDK_ROOT and KLAYOUT_PATH. It sets PDK=ihp-sg13g2 only for pytest, whose benches run ngspice with the kit's models, and leaves the shell's PDK to sign-off.

## 3 Sign-off

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands on signoff/pending, and `make test` accepts it while the library is being built. SIGNOFF FAIL or SIGNOFF ERROR fails `make test`.

The configuration signoff/sehcells.toml includes signoff/sehcells.limits.toml, an exact copy of the locked specification, which must never be edited. `signoff lock` compares the two. The committed LEF files under lef/ are compared with the ones just built in build/lef/, so after a layout change `make update-lef` copies the new abstracts into lef/ for the commit.

## 4 Make targets

The targets below are available.

| Target | Action |
|---|---|
| all (default) | Python environments, schematics, layouts and LEF abstracts |
| venvs | .venv and .venv-hdl21 |
| schematics | build/schematic/CELL.spice |
| layouts | build/gds/CELL.gds from cells/CELL/CELL.sticks |
| lefs | build/lef/CELL.lef and build/lef/sehsite.lef |
| update-lef | copies build/lef/*.lef into lef/ |
| test | all, pytest, sign-off, then the pending list |
| clean | removes build/ and Python caches |

## 5 Area

The table compares sehlat_1 with the kit's latch of the same function, sg13g2_dlhq_1. The sehlat_1 figure is sign-off's sehlat_1.area_um2 from `signoff run signoff/sehcells.toml` on commit b3d8dd3, the first commit with the layout.

| Cell | Size (um) | Area (um2) | Ratio | Source |
|---|---|---|---|---|
| sehlat_1 | 5.28 by 7.56 (11 sites) | 39.92 | 1.29 | sign-off run on b3d8dd3 |
| sg13g2_dlhq_1 | 8.16 by 3.78 | 30.84 | 1.00 | the kit's LEF |

sehlat_1 holds 20 devices against 18 in sg13g2_dlhq_1. The rest of the difference goes to the five crossing columns under the VDD rail, which carry D, CK, CKB and DH (twice) between the two halves.

## 6 Schematic benches

Before a cell is drawn, its schematic passes the capture and retention benches of benches/bench.py at tt and ss, and `make test` runs both. The retention bench stops the clock at each level for 5 us with 1 nA on each storage node (PDH, NDH and DH) in its strike direction, and fails when a node moves more than 20 % of VDD or Q changes. The table gives the smallest margin of sehlat_1 over all cases, from commit 273c9d8.

| Corner | Limit (mV) | Margin (mV) | Case and node |
|---|---|---|---|
| tt | 240 | 84.09 | hold of 1 written over 1, NDH |
| ss | 216 | 112.32 | transparent 0 written over 1, PDH |

A retention case that fails and is listed on signoff/pending under sehlat_1:retention:CORNER/CASE is printed as a known miss. An unlisted failure, or a listed case that passes, fails the test.

