# apsis-carry

apsis-carry is a cell library for IHP SG13G2 that sets rival full-adder and carry-chain cells side by side, after extraction, on delay and supply noise. Every cell is drawn by a Magic Tcl script on the kit's own Magic technology, abuts sg13g2_stdcell in its 3.78 um row, and is judged by the sign-off command `signoff`. The design is described in the project's architecture document, and the review of it in doc/design_review.rst.

## Commands

| command | does |
|---|---|
| `make` | builds every cell from source (Magic layout, GDS, LEF), extracts it, characterises it at tt and ss, places and routes the block apsis_adders, measures its adders' ripple in ngspice, runs `signoff run signoff/apsis_carry.toml` and writes the noise table |
| `make test` | builds the cells, the block and its ripple decks and runs the project's tests (tests/*.test in tclsh, and tests/adders_tb.v in Icarus through tests/adders.test) |

`make template` regenerates template/sg13g2_row.tcl from the kit. `make liberty` runs the characteriser alone, one ngspice process per cell, corner and timing group, so `make -j N liberty` spreads it over N cores. `make block` empties build/block, runs OpenROAD-flow-scripts on block/config.mk, checks in OpenROAD that every structural adder of the routed database, and every net that joins it to its registers, is as Yosys reads it from the source (block/netlist_check.tcl) and reports the slack and the bit-0 to bit-7 paths at ss and tt (block/timing.tcl, doc/block.rst). `make ripple` measures the ripple of every structural adder of the routed block in ngspice at tt and ss and sets it beside (N-1) t_carry + t_sum from the Liberty and STA's path, and writes each cell's delay and slew on the path beside STA's arc (build/ripple/stages_tt.txt and stages_ss.txt; block/ripple.tcl, doc/ripple.rst). `make noise` runs the sign-off, whose benches include the supply-noise chains, and writes the noise table into build/noise (doc/noise_study.rst). `make views` copies the rebuilt LEF, Liberty and Verilog into lef/, liberty/ and verilog/. CI runs `.ci/run`, which checks the tools, builds the cells, the Liberty, the block and the ripple table, runs `make test` and then `make`, prints the time of each stage and the transient count of the characterisation, and then prints signoff/pending.

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. The library is not released while that list holds a row.

## Tools

The flow needs `signoff` (the sign-off command installed on this machine, which judges DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, the specification's rows, rebuilt views and faults) and the tools below, at the versions found on this machine. The kit is ihp-sg13g2 under $PDK_ROOT (default /opt/pdk).

| tool | version |
|---|---|
| signoff | 1.6c |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| ngspice | 45 |
| KLayout | 0.30.8 (and its Python module in $PYTHON_EXE, Python 3.11.7) |
| OpenROAD | 26Q2, whose Tcl has tcllib's json |
| OpenSTA | 3.1.0 |
| Yosys | 0.69 |
| Icarus Verilog | 13.0 |
| OpenROAD-flow-scripts | the one in $FLOW_HOME (default /opt/orfs/flow), with its ihp-sg13g2 platform |
| tclsh | 8.6.16 with tcllib's json |
| GNU Make | 4.4.1 |
| GNU patch | applies the deliberate test bugs of tests/cases and tests/faults to copies |

## Using the cells in OpenROAD-flow-scripts

A design on the ihp-sg13g2 platform takes the library's LEF, GDS and Liberty through ADDITIONAL_LEFS, ADDITIONAL_GDS, ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, with the typical Liberty as ADDITIONAL_FAST_LIBS when CORNERS names fast, and FILL_CELLS set to sg13g2_fill_1 and sg13g2_fill_2 as in block/config.mk. Every drive of a topology shares one cell_footprint (apsis_famir, apsis_fa28 and so on), which keeps the topology through repair in floorplan, placement and clock tree. The flow's global-route stage repairs without footprints, so a design that must keep the topology it instantiated sets set_dont_touch on those instances after synthesis, as block/dont_touch.tcl does, or puts the rival topologies in DONT_USE_CELLS. Only set_dont_touch also keeps the resizer from swapping the A, B and CI pins. doc/orfs.rst gives the probe and the run behind each of these statements.

## Layout

| folder | holds |
|---|---|
| template/ | read_kit.py, which reads the kit's row into sg13g2_row.tcl, and check_cell.py, which holds a built GDS to it |
| layout/ | row.tcl (Magic procedures), mirror.tcl (the mirror core that apsis_famir_1, apsis_faeven_1 and apsis_faodd_1 draw), build.tcl (writes build/mag, build/gds and build/lef) and one script per cell |
| cdl/ | hand-written schematics |
| model/ | elmore.tcl, the Elmore delay of an RC chain (Eq. 7.7, Digital Integrated Circuits, Section 7.3.2) with the table of Example 7.4 (`tclsh model/elmore.tcl`) |
| cells.mk | the list of drawn cells, read by the Makefile and by block/config.mk |
| cells.tcl | the cell table: pins, Liberty functions and timing groups of every cell, and for apsis_mcc4_1 the listed side states of each group and its setup_falling constraints |
| char/ | the characteriser (characterise.tcl, whose `probe` command runs one transient of every side state of a group at any slew and load), the Liberty and Verilog writers (liberty.tcl, verilog.tcl) and the step study (step_study.tcl, which also holds a setup constraint's search to a ten times finer time step) |
| lef/ | committed LEF, written by Magic's `lef write` |
| liberty/ | committed Liberty at tt (1.20 V, 25 C) and ss (1.08 V, 125 C), written by char/liberty.tcl |
| verilog/ | models with specify delays, written by char/verilog.tcl |
| bench/ | ngspice benches: the sizing sweep of a full adder on its schematic (`tclsh bench/sizing.tcl CELL`, sizing.sp) or of the inverted-carry pair on an 8-bit chain (`tclsh bench/sizing.tcl apsis_fapair`, sizing_pair.sp), of the transmission-gate XOR2 (`tclsh bench/sizing.tcl apsis_xor2tg_1`, sizing_xor.sp) and of the half adder (`tclsh bench/sizing.tcl apsis_ha_1`, sizing_ha.sp), the truth table of the mirror adder, and patterns.tcl, which enumerates the 128 ripple patterns of Example 7.1 (Digital Integrated Circuits, Section 7.3.1) and writes the chosen one and its inverse (`tclsh bench/patterns.tcl [OUT]`), and the supply-noise study: chain.tcl, which writes the chain decks chain_*.sp that signoff runs, noise_post.tcl (their figures, and the bounce replay), charge_sum.tcl (the ripple step's charge from the Liberty) and noise_table.tcl (doc/noise_study_table.rst), and the Manchester section's benches: manchester.tcl with mcc_devices.sp (the device figures of the Elmore model), the model of the section over the sizing factor, and mcc_schematic.sp (logic, delays, keeper, charge sharing and precharge on the schematic; `tclsh bench/manchester.tcl devices|model|schematic`), and the two benches that signoff runs on the extracted section: elmore.sp with elmore_post.tcl (the Elmore model beside ngspice) and mcc_setup.sp with mcc_setup_post.tcl (each setup_falling constraint at and 30% past its value), whose deck mcc_setup.tcl writes from the committed Liberty (`tclsh bench/mcc_setup.tcl liberty bench/mcc_setup.sp`) |
| block/ | the routed block: apsis_adders.v, the flow's config.mk and constraint.sdc, dont_touch.tcl, placement.tcl (each structural adder as a column of rows), structure.tcl (the source's structural adders as Yosys reads them), netlist_check.tcl, timing.tcl, slack.tcl, and ripple.tcl with ripple_sta.tcl (the ripple in ngspice from OpenSTA's write_path_spice) |
| block/usage/ | the probe of doc/orfs.rst: thirty apsis_fa28_1 in a plain design, run through OpenROAD-flow-scripts in six variants (`make -C block/usage VARIANT=footprint WORK_HOME=DIR`) |
| signoff/ | the sign-off configuration, the specification's locked limits and the pending list |
| doc/ | the review table of the architecture, the characterisation manual, the routed block, the ripple of its adders, the supply-noise study, the Manchester section and its Elmore model (manchester.rst) and the use of the cells in OpenROAD-flow-scripts (orfs.rst) |
| tests/ | tcltest suites (template.test, layout.test, sizing.test, characterise.test, adders.test, block.test, usage.test, patterns.test, ripple.test, noise.test, elmore.test, manchester.test, mcc_setup.test) listed.tcl (the listed misses, which run and are printed but never fail a suite), and the Icarus testbench adders_tb.v, with the project's own inputs in tests/cases, the faults that signoff plants in tests/faults, and files taken from elsewhere in tests/fixtures |

GDS, .mag files, extraction output, waveforms and the routed block are build products under build/ and are never committed.
