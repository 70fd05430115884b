=====================
sehcells routed block
=====================

The block sehblock proves that the library's double-height cells place and route beside sg13g2_stdcell in OpenROAD. It is an eight-stage scrambler built from pairs of sehlat_1, a master open while CK is low and a slave open while CK is high, with kit XOR gates on the feedback and a kit XOR tree that gives the parity of the stages. Eight sedff_t1_1 capture the stages and form a scan chain from SCAN_IN to SCAN_OUT, each cell's SCO_PDH and SCO_NDH driving the next cell's SCI_PDH and SCI_NDH. A kit inverter makes SEB from SE, and a second XOR tree gives the parity of their Q. Every row cell of the library appears at least eight times, and tests/test_block.py fails when a cell of the sign-off configuration's library.cells is missing from block/sehblock.v or appears fewer than eight times.

1 Flow
======

``make block`` runs OpenROAD-flow-scripts on the ihp-sg13g2 platform with block/config.mk and copies 6_final.odb and 6_final.gds to build/block/, where sign-off's routed check reads them. The flow takes the library's views just built in build/: the LEF abstracts, the typical and slow Liberty files, and the GDS of each cell.

The settings below differ from the platform's defaults.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Value and reason
   * - ADDITIONAL_SITES
     - SehSite, so that ``initialize_floorplan`` adds double rows of 7.56 um beside the CoreSite rows. PLACE_SITE stays CoreSite.
   * - DIE_AREA, CORE_AREA
     - 160 by 160 um with the core from 20.16 um, because the platform's power ring needs a core of 100 um or more
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells break rule M1.b in its DRC
   * - OR_SEED
     - 1

The floorplan has 30 rows of CoreSite and 15 double rows of SehSite, each double row on a pair of kit rows whose lower rail is VSS. The platform's followpins cover the VSS and VDD rails of the sehlat_1 instances as they do for kit cells.

2 Results
=========

The first routing run stopped in pin access with DRT-0073 on GATE of 12 of the 16 sehlat_1 instances. GATE was a Metal1 bar 0.16 um tall, 0.18 um above DH, which left no room for the 0.21 um Metal1 landing of a Via1. GATE now ends in a pad of 0.36 by 0.70 um beside the PK2 column, and every instance is reached.

The figures below come from the block stage of .ci/run on a clean clone of commit 2b6e423, on 8 cores, read by ``python3 block/report.py --work build/block/flow --design sehblock --platform ihp-sg13g2``. Utilisation is low because the core is sized for the power ring.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - instances, fill cells aside
     - 66
   * - sequential cells, 16 sehlat_1 and 8 sedff_t1_1
     - 24
   * - fill cells
     - 3056
   * - cell area
     - 2551.1 um2
   * - core area
     - 13553.6 um2
   * - utilisation
     - 18.8 %
   * - routed wirelength
     - 2128 um
   * - worst setup slack at 100 MHz, typical corner
     - 3.002 ns
   * - worst hold slack, typical corner
     - 0.230 ns
   * - flow wall time
     - 90 s

Sign-off's routed check passed on this block in the same run: every instance of sehlat_1 and sedff_t1_1 is the cell as now drawn, the kit's KLayout DRC finds no violation, and LVS matches 1026 devices. It leaves out the block's timing, antennas and density. Wirelength and wall time are not fixed from run to run. With sehlat_1 alone, a run on 4 cores gave 725 um of wire and the CI run on f11d3ca gave 777 um.
