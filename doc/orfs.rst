Using the cells in OpenROAD-flow-scripts
========================================

A design on the ihp-sg13g2 platform of OpenROAD-flow-scripts takes the library as additional views beside sg13g2_stdcell. The statements below rest on the probe in block/usage, a 30-bit carry-save adder (carry_save_adder.v) in which thirty apsis_fa28_1 reduce three registered operand words to a sum word and a carry word that leave on the ports. Its constraint.sdc sets a 0.5 ns clock and a load of 20 fF on every output, so that every path from an operand register through its adder to a port fails setup and repair_timing acts on the adder cells. At that load the typical Liberty gives apsis_famir_1 22 to 34 ps less than apsis_fa28_1 for a falling S or CO from A or B, at an input slew of 0.0966 ns, and 2 ps more from CI to CO, so the resizer has a reason to swap them. Nothing in the design is marked.

One call runs one variant of the probe into a run folder of its own, and writes the folder's report.txt.

.. code-block:: sh

   make -C block/usage VARIANT=footprint WORK_HOME=/tmp/usage/footprint

VARIANT is nofootprint, footprint, dont_touch, dontuse, decap or nofast (the results below). FLOW_TARGET stops the flow at a stage and CORNERS is handed to the flow. ``make -C block/usage drc`` runs the kit's DRC deck on a variant's final GDS, and ``make -C block/usage abutment`` builds a GDS in which each apsis cell stands between two fill or decap cells and runs the deck's Metal1 rules on it. The Makefile copies the LEF, GDS and Liberty from build/ into the run folder first, and for nofootprint it drops the cell_footprint lines. That Liberty is the one committed before the footprints came in, line for line.

Every run named below is a run of block/usage on the working tree after commit c1af431, with the footprints in the Liberty, 2026-12-23, 2 cores. Each was held to two cores with taskset (NUM_CORES=2) while a second run used two others.

Views
-----

.. code-block:: make

   export ADDITIONAL_LEFS = $(foreach cell,$(CELLS),build/lef/$(cell).lef)
   export ADDITIONAL_GDS  = $(foreach cell,$(CELLS),build/gds/$(cell).gds)
   export ADDITIONAL_TYP_LIBS  = build/liberty/apsis_carry_typ_1p20V_25C.lib
   export ADDITIONAL_SLOW_LIBS = build/liberty/apsis_carry_slow_1p08V_125C.lib
   export ADDITIONAL_FAST_LIBS = build/liberty/apsis_carry_typ_1p20V_25C.lib

The platform appends each ADDITIONAL_*_LIBS list to the kit's Liberty of that corner and sets LIB_FILES to the typical list. Without CORNERS the flow reads LIB_FILES alone. In the footprint run every stage read sg13g2_stdcell_typ_1p20V_25C.lib and apsis_carry_typ_1p20V_25C.lib and no other Liberty. The project's block sets LIB_FILES to the slow list, so that synthesis, repair and the final report run at ss (Routed block, section Flow).

The library has no fast corner, so the typical file stands in for it. The flow reads the fast list only when CORNERS names fast. The nofast run, which gives no ADDITIONAL_FAST_LIBS, finished with the same cells, resizer lines and slack as the footprint run. With CORNERS set to ``typ fast`` and FLOW_TARGET to floorplan, the nofast run stopped in 1_synth after 5 s on ``[ERROR STA-1112] Liberty cell apsis_carry_typ_1p20V_25C/apsis_fa28_1 for corner fast/min not found``, and the footprint run, with the typical file as the fast one, finished floorplan in 12 s. OpenSTA then warns STA-1140 that the library apsis_carry_typ_1p20V_25C already exists, once per stage, because the same file is read for both corners.

Fill cells
----------

.. code-block:: make

   export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

This is the project block's list. The platform's own list adds sg13g2_decap_4 and sg13g2_decap_8, and block/config.mk leaves them out because they would break rule M1.b of the kit's DRC deck. The runs here do not show that. The decap run keeps the platform's list and placed 143 sg13g2_decap_8 and 22 sg13g2_decap_4, with 7 abutments between a decap cell and an apsis_fa28_1. The kit's deck, every table but density and antenna (``make -C block/usage drc``), found no marker of any rule in its final GDS, nor in that of the dont_touch run, which differs from it only in the fill list. The abutment GDS, with each of the five apsis cells between two sg13g2_fill_1, sg13g2_fill_2, sg13g2_decap_4 or sg13g2_decap_8 and each of these four beside itself, gave no M1.b marker either. The same command, run by hand on a copy of that GDS with two Metal1 boxes drawn 0.1 um apart, gave one M1.b marker. The fill list is kept as the block has it until a run shows the marker. tests/usage.test holds both counters to small report databases that tests/cases/usage/report.py writes, with markers in known rows, and a report without rule M1.b, a missing one and a cut one each fail.

Keeping the topology a design instantiates
------------------------------------------

apsis_fa28_1, apsis_famir_1 and apsis_fatg_1 have the same pins and function, so OpenROAD's resizer takes them for sizes of one cell. Each topology carries its own cell_footprint, and the platform sets MATCH_CELL_FOOTPRINT to 1, so repair in floorplan, placement and clock tree sizes a cell only within its footprint. In the global-route stage the flow unsets MATCH_CELL_FOOTPRINT before it loads the design, because the flow's list of variables gives it to the stages floorplan, place, cts and route and not to grt. The logs of the footprint run show repair_timing with ``-match_cell_footprint`` in 2_1_floorplan and 4_1_cts and without it in 5_1_grt. Footprints therefore do not keep a topology, and a design keeps the topology it instantiated in one of two ways.

* set_dont_touch on its apsis instances after synthesis (POST_SYNTH_TCL), as the project's block does (Routed block, section Structural adders kept as drawn). block/usage/dont_touch.tcl marks every instance whose cell is named apsis_*. global_connect skips dont_touch instances, so the script joins the VDD and VSS pins first with add_global_connection and global_connect. In the dont_touch run no supply pin of an apsis cell was left open.
* The rival topologies in DONT_USE_CELLS, which the dontuse run sets to every apsis cell but apsis_fa28_1.

The resizer also swaps the inputs A, B and CI of an apsis cell, which are symmetric in its function. Footprints and DONT_USE_CELLS do not stop this, and set_dont_touch does. The dontuse run kept all thirty apsis_fa28_1, but 17 of them ended with their inputs on other pins than the source gives (RSZ-0043 in 4_1_cts and 5_1_grt). A design whose pin order matters needs set_dont_touch, for instance a ripple chain that feeds its carry to CI, which has the fastest arc to CO in the Liberty.

Results
-------

Counts are of the final netlist 6_final.v. The stage is the one after which the apsis cells of its database first differ from those of synthesis. RSZ-0051 lines count every resized instance, kit cells included. Slack is the final setup slack at tt, which the 0.5 ns clock cannot meet in any variant.

.. list-table::
   :header-rows: 1
   :widths: 12 20 9 11 10 24 8 6 8

   * - variant
     - setting
     - apsis_fa28_1
     - other apsis
     - changed in
     - RSZ-0051 lines (instances resized)
     - inputs swapped
     - slack (ns)
     - wall time (s)
   * - nofootprint
     - Liberty without footprints
     - 0
     - 30 apsis_famir_1
     - 2_1_floorplan
     - 2_1_floorplan 30, 4_1_cts 61, 5_1_grt 14
     - 15
     - -0.54
     - 395
   * - footprint
     - footprints
     - 0
     - 30 apsis_famir_1
     - 5_1_grt
     - 4_1_cts 60, 5_1_grt 48
     - 18
     - -0.53
     - 685
   * - dont_touch
     - footprints, set_dont_touch
     - 30
     - 0
     - none
     - 4_1_cts 1, 5_1_grt 11
     - 0
     - -0.55
     - 418
   * - dontuse
     - footprints, rivals in DONT_USE_CELLS
     - 30
     - 0
     - none
     - 4_1_cts 60, 5_1_grt 15
     - 17
     - -0.54
     - 483
   * - decap
     - as dont_touch, platform's fill list
     - 30
     - 0
     - none
     - 4_1_cts 1, 5_1_grt 11
     - 0
     - -0.55
     - 363
   * - nofast
     - as footprint, no ADDITIONAL_FAST_LIBS
     - 0
     - 30 apsis_famir_1
     - 5_1_grt
     - 4_1_cts 60, 5_1_grt 48
     - 18
     - -0.53
     - 645

Every flow finished. The floorplan's line in the nofootprint run reads ``Resized 30 instances: 30 up, 0 up match, 0 down, 0 VT``, and no apsis_fatg_1 appeared in any run.

Not run
-------

The probe was not run with LIB_FILES set to the slow list, as the block has it, nor with CORNERS through a whole flow. No run set SKIP_PIN_SWAP or KEEP_VARS, which might stop the pin swaps or keep MATCH_CELL_FOOTPRINT in global route. No design instantiated more than one topology with the rivals in DONT_USE_CELLS. The probe's GDS went through DRC only, not LVS.
