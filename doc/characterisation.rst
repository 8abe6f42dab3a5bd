Characterisation
================

The timing and power views of every cell come from the library's own ngspice 45 runs on the netlist that ``signoff extract`` writes (build/extracted/CELL.spice), with the kit's PSP models from cornerMOSlv.lib. char/characterise.tcl reads the cell table cells.tcl and runs one ngspice process per cell, corner and timing group, plus one for the pin capacitance and leakage of each cell and corner. char/liberty.tcl collects the results into build/liberty, and char/verilog.tcl writes build/verilog/CELL.v from cells.tcl and the typical Liberty. ``make views`` copies both into liberty/ and verilog/, and signoff's rebuilt check compares the committed files with a fresh build.

Corners and tables
------------------

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
     - Liberty
   * - tt
     - mos_tt
     - 1.20 V
     - 25 C
     - apsis_carry_typ_1p20V_25C.lib
   * - ss
     - mos_ss
     - 1.08 V
     - 125 C
     - apsis_carry_slow_1p08V_125C.lib

Every table is 5x7, input slew 0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns by load 0.001, 0.004, 0.01, 0.0234, 0.0648, 0.18 and 0.3 pF. The slews and five of the loads are the kit's index values. 0.004 and 0.01 pF are the library's own, because every carry net of the routed block lies between 0.001 and 0.0234 pF, where a drive-1 cell's delay bends (Load index, below). Delays are taken at 50% of the supply on input and output, and slews between 20% and 80%, as in the kit's Liberty. The driver is an ideal straight ramp whose 20% to 80% time is the index slew, so the full ramp lasts the slew over 0.6.

The area of each cell in the Liberty is the width times the height of its LEF SIZE, the placement area in a row (32.66 um2 for apsis_famir_1). The specification's area rows judge signoff's CELL.area_um2, which is the bounding box of the cell's GDS. That box takes in the NWell's 0.24 um beyond each side and 0.39 um beyond the top of the outline, and the VSS rail's 0.22 um below it, so it is 0.48 um wider and 0.61 um taller than the outline.

.. list-table:: Cell areas in the sign-off run of the CI run of commit 750b9e4
   :header-rows: 1

   * - cell
     - LEF SIZE (um)
     - Liberty area (um2)
     - bounding box (um2)
   * - apsis_fa28_1
     - 9.12 by 3.78
     - 34.47
     - 42.14
   * - apsis_famir_1
     - 8.64 by 3.78
     - 32.66
     - 40.04
   * - apsis_fatg_1
     - 11.04 by 3.78
     - 41.73
     - 50.57
   * - apsis_faeven_1
     - 7.68 by 3.78
     - 29.03
     - 35.82
   * - apsis_faodd_1
     - 8.64 by 3.78
     - 32.66
     - 40.04

Timing groups
-------------

Each group of cells.tcl names its related pin, output, sense and ``when``. The side states of a group are the states of the other inputs that its ``when`` allows and in which the output follows the pin with the group's sense. One ngspice process runs each state at the smallest, middle and largest grid points (0.0186 ns and 0.001 pF, 0.3294 ns and 0.0234 pF, 2.5074 ns and 0.3 pF). A state that is slowest in either output edge at any of these three points is then run over the whole grid, and each table entry is the slowest of those states, with the slew and energy of the same state. Each transient moves the input up and then down, so it measures both output edges. A group marked ``edges {rise}`` keeps its rise tables only and is written as combinational_rise in a cell with a precharge pin.

A group may list its side states in cells.tcl (``states``, each the inputs held high), and then they are run as listed and not enumerated. A listed state that the ``when`` refuses or that does not make the output follow the pin with the group's sense fails the run, and so does a state listed twice. A cell with a precharge pin must list the states of every group, because enumerating the sensitising states of apsis_mcc4_1 gives 2,674 of them (fifth review, row 22). Its 28 groups list 83: the discharge paths that bound each arc, each also with the propagates above the output high, because a node then discharges the nodes above it through their pass transistors.

A transient of a cell with a precharge pin starts from a DC point with CLK high, where every node is precharged, so no node starts from the floating DC point of a state with CLK low. A clock arc's CLK falls at the first edge (evaluation, the output rises) and rises at the second (precharge, the output falls). A data arc's CLK falls with a 0.0186 ns edge the cell's margin before the data pin rises (1.0 ns at tt and 1.6 ns at ss for apsis_mcc4_1, set in cells.tcl with ``margin_ns``), so the side state has evaluated and the node under test is still precharged and held by its keeper. A first run with CLK falling 0.2 ns before the pin measured P3 to CO3 with the chain below still evaluating, 38% above signoff's re-simulation at ss.

The load and the input waveform are changed between transients with ``alter``, so the models are loaded once per process. Each edge has a window of the ramp, a margin (0.5 ns at tt, 0.8 ns at ss) and the load times 25 kOhm at tt or 40 kOhm at ss. The output must lie within 2% of its rail at the end of each window, or the run fails. A cell whose pins are driven through series devices rather than by an inverter gives its own resistance in cells.tcl (``settle_kohm``): 60 and 100 kOhm for apsis_faeven_1, whose CO_N comes from the mirror carry gate, and 200 and 320 kOhm for apsis_faodd_1, whose S comes from the mirror sum gate through three series devices. The own resistance lengthens the windows only. The step stays that of the default resistance.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - energy of an arc
     - charge from the VDD source over the edge's window times the supply, less the static power before the first edge over the window, and less the load's C V\ :sup:`2` on a rising output
   * - pin capacitance
     - charge from the pin's source over a ramp of 0.0966 ns, over the swing, in every state of the other inputs with no output load; the mean of all is ``capacitance``, and the rise and fall means and ranges are given apart
   * - leakage
     - static power from every source, the inputs' gate leakage included, in each input state; ``cell_leakage_power`` is the mean of the states
   * - pin capacitance of a dynamic cell
     - as above, in the states that the groups of the pin list, a data pin driven after CLK fell
   * - leakage of a dynamic cell
     - in every state that a group lists and with every input low, the mean over the last 0.5 ns of a 1.2 ns precharge and of the 4.0 ns evaluation that follows, each read with CLK at its level; a reading whose outputs lie on the wrong side of 10% or 90% of the supply is refused

A missing netlist, an ngspice error or warning line, a measurement that fails, a line that cannot be read, a run that ends before its last line and a flag that disagrees with the search results each fail the run, naming the cell, corner, group and grid point. A result file is written only when its run is whole, and the Liberty writer refuses a result whose grid differs from the template.

Time step
---------

ngspice's largest step is the window over 100, taken at the default resistance and margin for a cell with its own. Each grid point runs at that step first and measures both output edges from 20% to 80%. Where the shorter edge spans fewer than 10 such steps, the point runs again in the same ngspice process at a largest step of that edge over 10, and the table takes the second run's measurements. At 2.5074 ns into 0.01 pF at tt the window is 4.929 ns and its step 49.3 ps, so an output edge of 77 ps runs again at 7.7 ps. char/step_study.tcl compares candidate settings, steps per window and per edge, with a run in which every step is ten times finer, on the delays and slews of both edges. It runs at the four corners of the grid and at the slowest slew into every load, where the output edge is shortest against its window. The bound is 1% or 1 ps, whichever is larger, and the table gives the largest difference as a share of it.

.. list-table:: Step study on build/extracted/apsis_famir_1.spice, commit ddbd7ed, 2026-12-24 (char/step_study.tcl, groups A_S_pos and CI_CO)
   :header-rows: 1

   * - steps per window, per edge
     - A_S_pos tt
     - A_S_pos ss
     - CI_CO tt
     - CI_CO ss
   * - 25, 3
     - 11.64
     - 20.10
     - 18.03
     - 13.61
   * - 50, 5
     - 2.51
     - 2.80
     - 2.37
     - 2.35
   * - 75, 8
     - 0.92
     - 0.83
     - 0.77
     - 0.76
   * - 100, 10 (used)
     - 0.49
     - 0.57
     - 0.57
     - 0.49
   * - 200, 20
     - 0.13
     - 0.14
     - 0.11
     - 0.11

The worst point of every setting lies at the slowest slew (2.5074 ns), on the slew of an output edge, into 1 to 23.4 fF. 75 and 8 is the coarsest setting within the bound at both corners, at up to 0.92 of it. 100 and 10 is used, at up to 0.57 of the bound. tests/characterise.test holds it there at the study's points of A_S_pos and CI_CO at tt and ss, and holds the typical fall_transition of apsis_fatg_1 A to CO at 2.5074 ns and 0.01 pF within 5% or 2 ps of a ten times finer step (transition-slow-slew; 77.4 ps against 76.9 ps on commit ddbd7ed).

Load index
----------

The first tables held the kit's five loads. In the CI run of commit 4781974 the ripple comparison on the routed adders (doc/ripple.rst) found every library adder's Liberty sum short of ngspice at ss, by up to 7.4%. Part of it was the ripple decks' temperature, and the rest was the load index. With the decks at 125 C, every carry stage of adder_famir's back edge took 11 to 15 ps longer in ngspice than STA's arc, while the slews that STA handed from stage to stage agreed with ngspice's within 2% and the pattern's side state (A low, B high) was within 1.2 ps of the slowest state that the table takes. The carry nets carried 5.8 to 11.3 fF, and each lookup fell between the loads 0.001 and 0.0234 pF. A transient of the characteriser at u_famir.fa3's place (CI falling at 0.1068 ns into a lumped 10.4 fF at ss) gave 313.2 ps for CO, where the table gave 300.8 ps.

Below 0.0234 pF a drive-1 output's delay rises faster at light load than a straight line between the index points. For CI to CO falling of apsis_famir_1 at ss with a 0.1 ns input, ngspice gave the delays below, and the straight line from 1 to 23.4 fF falls 12 ps short at 10 fF. These sweeps were run with the characteriser's own transients on the working tree before commit 750b9e4. ``tclsh char/characterise.tcl probe ss apsis_famir_1 CI_CO 0.1068 0.0104`` runs one such transient in every side state of a group at any slew and load, and gives 312.0 and 313.2 ps for the falling CO in the two states.

.. list-table::
   :header-rows: 1

   * - load (fF)
     - 1
     - 2
     - 4
     - 6
     - 10
     - 15
     - 23.4
     - 39
   * - delay (ps)
     - 218.4
     - 231.5
     - 253.5
     - 272.5
     - 307.3
     - 347.0
     - 409.1
     - 517.7
   * - straight line from 1 to 23.4 fF (ps)
     - 218.4
     - 226.9
     - 243.9
     - 261.0
     - 295.0
     - 337.6
     - 409.1
     -

The same sweep of six arcs (CI to CO or CO_N of the five cells and CI to S of apsis_famir_1, both edges, at 0.1 ns) gave the largest shortfall of a lookup between 3 and 23.4 fF as 22.7 ps (4.6%) on the kit's loads, 6.8 ps with 0.006 pF added, 3.7 ps with 0.005 and 0.012 pF, and 3.2 ps (0.6%) with 0.004 and 0.01 pF, which the library now uses. Between 0.0234 and 0.0648 pF the delay is close to a straight line (1.8 ps at 0.039 pF on the arc above), so the kit's 0.039 pF was not added. Along the slew index the same arc's lookups at 0.13 and 0.17 ns into 8 fF lay 0.3 and 0.4 ps above ngspice. tests/characterise.test holds the committed slow table of CI to CO falling of apsis_famir_1 at 0.1068 ns and 0.0104 pF within 1% of ngspice, and the same table with 0.004 and 0.01 pF taken out more than 3% short.

The Liberty sums of the routed adders against ngspice, in the CI run of commit 4781974 (decks at 27 C at ss, the kit's loads) and in the CI run of commit 750b9e4 (decks at the corner's temperature, the new load index, the adders placed as columns in the block), as the sum's difference from the measurement:

.. list-table::
   :header-rows: 1

   * - adder
     - tt forward, before
     - tt back, before
     - ss forward, before
     - ss back, before
     - tt forward, after
     - tt back, after
     - ss forward, after
     - ss back, after
   * - adder_famir
     - -3.3%
     - -4.2%
     - -4.3%
     - -6.8%
     - +0.5%
     - +0.5%
     - +0.6%
     - +0.4%
   * - adder_fa28
     - -2.2%
     - -1.4%
     - -3.0%
     - -4.4%
     - +1.6%
     - +3.4%
     - +1.7%
     - +3.2%
   * - adder_fatg
     - -1.9%
     - -2.3%
     - -3.2%
     - -7.4%
     - +0.1%
     - +1.7%
     - +0.2%
     - +1.4%
   * - adder_fapair
     - -0.8%
     - -4.8%
     - -3.6%
     - -6.6%
     - +2.0%
     - -3.4%
     - +2.0%
     - -3.0%
   * - adder_kit (the kit's Liberty)
     - +5.8%
     - +3.4%
     - +3.7%
     - +2.3%
     - +6.0%
     - +3.3%
     - +6.3%
     - +2.9%

No adder's sum falls short by more than 5% at either corner now, for adder_fapair with its last CO unloaded, as the decks leave it. adder_fapair's back edge remains 3.4% short at tt and 3.0% at ss. Each of its cells takes its input from the other cell's carry gate, which drives the pin through series devices with no inverter, so the edge has a longer tail above 80% of the swing than the straight ramp of the characterisation, and the cell takes longer to answer it (doc/ripple.rst, section Where the shortfall lay). The Liberty lies 0.1% to 3.4% above the measurement elsewhere. signoff's arcs check passed every item of the five drawn cells at both corners on the new tables (580 items) in the CI run of commit 750b9e4.

Setup constraints
-----------------

A cell table entry may hold constraints of an input against the precharge pin. apsis_mcc4_1 has a setup_falling constraint on each of CI, P0 to P3 and G0 to G3, in one listed state each: the state in which the pin, still high, discharges a node fastest (P0 in CI's, CI in P0's, G_k-1 in P_k's, and none in a G's). One ngspice process runs each constraint at a corner. In each transient CLK and the pin start high, so the section precharges, and the pin falls with its 50% point the setup before CLK's. The setup passes when every CO whose function is 0 with the pin low stays below 10% of the supply from CLK's 50% point through 1.8 ns of evaluation, the criterion of the bench mcc_setup and of the second review's case 5.

The grid is 3 by 3, the pin's slew by CLK's slew, 0.0186, 0.3294 and 2.5074 ns on both (``CONSTRAINT_3x3``), which keeps the index's end points. The search walks the grid row by row and back, so that each point starts from its neighbour's result (the first from 0). From there it steps away by 10 ps, doubling, until the verdict changes, and then halves the bracket down to 1 ps, all in ngspice's control language, at most 30 transients a point. The table takes the least passing setup plus 1 ps. A point whose search finds no boundary, ends wider than 1 ps, or gives a result that its own transients do not bear out fails the run, naming the point.

The time step is 10 ps. ``tclsh char/step_study.tcl apsis_mcc4_1 P1_setup`` runs a constraint's searches at this step and at a ten times finer one. On a netlist written from the schematic (2026-12-23) P1 at ss and G2 at tt moved by 0.6 ps at most at any grid point, in either direction, and a 5 ps step agreed with 1 ps within 0.1 ps. On the extracted cell of commit e5a4a56, G3's searches differed by 1.25 ps at both corners at the fastest grid point, where the 10 ps step gave the larger setup (-142.5 ps against -143.75 ps at tt), and agreed exactly at the middle point. The 1 ps added to each entry covers a difference in the other direction of the size the schematic showed, because the bench mcc_setup runs at a 2 ps step and checks each constraint exactly at its value.

Cost and CI budget
------------------

The cost run was made with char/step_study.tcl on commit ddbd7ed on 2026-12-24, on this machine with each group's study held to one core (``taskset``), beside the other group's study and a CI run held to two cores, and one thread per ngspice process. Each transient below is one two-edge transient of A_S_pos, repeated five times in one process at each point, with its run again where the point takes one, and the figure is ngspice's analysis time.

.. list-table:: Cost of one two-edge transient (median of five)
   :header-rows: 1

   * - grid point
     - tt
     - ss
   * - 0.0186 ns, 0.001 pF
     - 0.202 s
     - 0.410 s
   * - 0.3294 ns, 0.0648 pF
     - 0.072 s
     - 0.165 s
   * - 2.5074 ns, 0.3 pF
     - 0.071 s
     - 0.170 s

At the fastest point the window's step is 5.6 ps at tt and 8.7 ps at ss, and the output edges into 1 fF span fewer than ten of them, so the point runs again at a tenth of the shorter edge and costs two to three times as much. Elsewhere the step follows the window, and the cost changes little across the grid.

.. list-table:: Transients of the characterisation of commit ddbd7ed, by cell and corner
   :header-rows: 1

   * - cell
     - tt
     - ss
   * - apsis_fa28_1
     - 981
     - 935
   * - apsis_famir_1
     - 981
     - 937
   * - apsis_fatg_1
     - 969
     - 949
   * - apsis_faeven_1
     - 914
     - 873
   * - apsis_faodd_1
     - 807
     - 769
   * - apsis_xor2tg_1
     - 220
     - 212
   * - apsis_ha_1
     - 334
     - 320
   * - apsis_mcc4_1 (28 groups of 83 listed states, 87 pin transients, nine constraints)
     - 2,953
     - 2,955
   * - total
     - 8,159
     - 7,950

Each full adder has nine timing groups of two side states and 12 pin transients, the XOR2 four groups of one state and the half adder six, each with four pin transients. A group runs 3 search points per state and 32 more grid points per flagged state, and each point whose output edge is short against its window takes one transient more. apsis_mcc4_1's nine constraints take 1,066 transients at tt and 1,120 at ss, at their own 10 ps step, about 13.5 a grid point. The search starts each constraint point from its neighbour's result, which saves little: neighbouring points of the grid lie 78 to 529 ps apart, and the search doubles from 10 ps before it halves.

In the CI run of commit ddbd7ed on a clean clone held to two cores (``taskset -c 0,1``, 2026-12-24), the stage took 1572 s of wall time, 26.2 minutes, and 3118.7 s of ngspice processes for the 16,109 transients. That is over the architecture's line of 22 minutes for eleven cells, with eight of them drawn. apsis_xnor2tg_1 and the two drive-2 cells would add about 3,900 transients by the counts above (one XOR2, one apsis_famir_1 and one apsis_faodd_1), about 6 minutes more on two cores at this run's cost per cell. The whole of .ci/run took 49.4 minutes in that run (characterisation 1572 s, block 236 s, ripple 31 s, tests 301 s, signoff 816 s), within its 60 minutes.

The Liberty takes 324 kB at tt and 323 kB at ss for the eight cells on 5x7 tables, about 40 kB a cell and corner, so eleven cells of this size come to about 0.89 MB for both corners.

Results for apsis_famir_1
-------------------------

The table gives the Liberty delays at the point that the Verilog specify block uses (0.0966 ns, 0.0234 pF), in ps, for the committed Liberty of commit 3d870b5.

.. list-table::
   :header-rows: 1

   * - arc
     - when
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - A to S, positive
     - (!B&!CI)|(B&CI)
     - 286
     - 395
     - 451
     - 635
   * - A to S, negative
     - (B&!CI)|(!B&CI)
     - 365
     - 404
     - 572
     - 651
   * - B to S, positive
     - (!A&!CI)|(A&CI)
     - 286
     - 393
     - 453
     - 633
   * - B to S, negative
     - (A&!CI)|(!A&CI)
     - 356
     - 384
     - 552
     - 616
   * - CI to S, positive
     - (!A&!B)|(A&B)
     - 281
     - 391
     - 442
     - 627
   * - CI to S, negative
     - (A&!B)|(!A&B)
     - 345
     - 388
     - 535
     - 621
   * - A to CO
     -
     - 275
     - 276
     - 430
     - 434
   * - B to CO
     -
     - 268
     - 269
     - 414
     - 416
   * - CI to CO
     -
     - 260
     - 263
     - 399
     - 408

``signoff run signoff/apsis_carry.toml`` (signoff 1.6c, in the CI run of commit db18299 on a clean clone, 2026-12-22) passed the logic, liberty, arcs and rebuilt items of apsis_famir_1 at both corners. Of its 96 delay and slew comparisons, the largest difference was on B to S, negative, rising, at 1.263 ns and 64.8 fF at tt, where the table gives 815.3 ps and the slowest state in ngspice 797.7 ps (2.2%). The largest differences of the other figures were 9.3% on the energy of S at tt (10.61 fJ against 9.70 fJ), 3.8% on the capacitance of A at tt (7.495 fF against 7.794 fF), and none on leakage.

Results for apsis_fa28_1
------------------------

The same point of the committed Liberty of commit c9ad103, in ps. At tt its carry is as fast as apsis_famir_1's (CI to CO 258 and 261 ps against 260 and 263 ps), and its sums are up to 31 ps slower on the falling edge, which its four series PMOS in the sum gate set.

.. list-table::
   :header-rows: 1

   * - arc
     - when
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - A to S, positive
     - (!B&!CI)|(B&CI)
     - 299
     - 426
     - 473
     - 687
   * - A to S, negative
     - (B&!CI)|(!B&CI)
     - 395
     - 404
     - 620
     - 650
   * - B to S, positive
     - (!A&!CI)|(A&CI)
     - 301
     - 424
     - 480
     - 684
   * - B to S, negative
     - (A&!CI)|(!A&CI)
     - 386
     - 388
     - 602
     - 623
   * - CI to S, positive
     - (!A&!B)|(A&B)
     - 294
     - 422
     - 464
     - 679
   * - CI to S, negative
     - (A&!B)|(!A&B)
     - 344
     - 387
     - 532
     - 619
   * - A to CO
     -
     - 280
     - 310
     - 438
     - 487
   * - B to CO
     -
     - 272
     - 300
     - 420
     - 468
   * - CI to CO
     -
     - 258
     - 261
     - 396
     - 405

In the CI run of commit c9ad103 on a clean clone (signoff 1.6c, 2026-12-22), ``signoff run signoff/apsis_carry.toml`` passed the logic, liberty, arcs and rebuilt items of apsis_fa28_1 at both corners. Of its 45 delay comparisons, the largest difference was on B to S, negative, falling, at 1.263 ns and 23.4 fF at tt, where the table gives 680 ps and the slowest state in ngspice 665.4 ps (2.2%). The largest differences of the other figures were 3.6% on the energy of S at tt (22.15 fJ against 21.38 fJ), 2.4% on the capacitance of CI at tt (4.859 fF against 4.73 to 4.746 fF), and none on leakage.

Results for apsis_fatg_1
------------------------

The same point of the committed Liberty of commit 76020b0, in ps. Its carry is as fast as the other two cells' (CI to CO 259 and 268 ps at tt), because each bit passes the carry inverter, one transmission gate and the output inverter. Its sums from A and B are the slowest of the three, up to 151 ps over apsis_fa28_1's at tt, because A reaches S through AN, the P multiplexer, P, the PN inverter and the sum multiplexer. Its CI to S is the fastest.

.. list-table::
   :header-rows: 1

   * - arc
     - when
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - A to S, positive
     - (!B&!CI)|(B&CI)
     - 450
     - 484
     - 717
     - 772
   * - A to S, negative
     - (B&!CI)|(!B&CI)
     - 434
     - 497
     - 686
     - 799
   * - B to S, positive
     - (!A&!CI)|(A&CI)
     - 393
     - 435
     - 622
     - 694
   * - B to S, negative
     - (A&!CI)|(!A&CI)
     - 393
     - 446
     - 619
     - 715
   * - CI to S, positive
     - (!A&!B)|(A&B)
     - 249
     - 261
     - 381
     - 406
   * - CI to S, negative
     - (A&!B)|(!A&B)
     - 321
     - 309
     - 498
     - 487
   * - A to CO
     -
     - 411
     - 440
     - 652
     - 706
   * - B to CO
     -
     - 382
     - 430
     - 605
     - 687
   * - CI to CO
     -
     - 259
     - 268
     - 399
     - 418

The carry multiplexer turns its NMOS on with P and its PMOS with PN, and PN follows P by one inverter. While the two differ, the multiplexer passes CON through one device only, and CON can stop short of the rail until PN arrives. In a trial of this layout before commit 76020b0, with 0.42 um gates in the sum and P multiplexers and 0.50 um in the carry multiplexer, the PN inverter drove more gate and the fall of CO from A became two-step at a light load: 235 ps of slew at 1 fF at ss, more than at 23.4 fF. STA carried that slew into every later carry of the routed adder, and ``make block`` reported its path 0.429 ns short of setup at ss. The committed sizing keeps every transmission gate at 0.30 um, so that PN follows P closely, and its A to CO fall slew at 1 fF at ss is 58 ps.

In the CI run of commit 76020b0 on a clean clone (signoff 1.6c, 2026-12-22), ``signoff run signoff/apsis_carry.toml`` passed the logic, liberty, arcs and rebuilt items of apsis_fatg_1 at both corners. Of its 39 delay comparisons, the largest difference was on A to S, negative, rising, at 18.6 ps and 180 fF at tt, where the table gives 1147 ps and the slowest state in ngspice 1138 ps (0.8%). The largest differences of the other figures were 8.2% on the energy of S from B at tt (37.83 fJ against 34.96 fJ), 9.2% on the capacitance of B at ss (4.367 fF against 4.811 fF), and none on leakage. B drives the gates of the P multiplexer, so its capacitance changes with the state of A, from 4.041 to 4.927 fF at tt.

Results for the inverted-carry pair
-----------------------------------

apsis_faeven_1 and apsis_faodd_1 at the same point of the committed Liberty of commit bf6a32e, in ps. A true carry passes a bit pair as a fall of the even cell's CO_N and a rise of the odd cell's CO, and the reverse. A pair therefore takes 220 + 319 = 539 ps for a rising carry and 314 + 224 = 538 ps for a falling one at tt, and 828 and 827 ps at ss, against 520 and 526 ps (798 and 816 ps at ss) for two bits of apsis_famir_1. At this load of 23.4 fF on each carry the pair is 1% to 3.5% slower, because the mirror carry gate drives the next cell through two series devices where apsis_famir_1 has an inverter. On the routed block's carry nets of 6 to 8 fF it is the faster chain (doc/block.rst).

The odd cell's S comes from the mirror sum gate with no inverter, through three series devices of 0.30 um NMOS or 0.42 um PMOS, so its sums are the slowest arcs of the library, up to 744 ps at tt and 1174 ps at ss. The sizing bench loads each sum with 5 fF, and at that load a wider sum gate slowed the ripple more through the carry inputs it loads than it sped S7. A design that loads S7 of an odd cell heavily should buffer it.

apsis_faeven_1:

.. list-table::
   :header-rows: 1

   * - arc
     - when
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - A to S, positive
     - (!B&!CI)|(B&CI)
     - 286
     - 395
     - 451
     - 636
   * - A to S, negative
     - (B&!CI)|(!B&CI)
     - 344
     - 368
     - 540
     - 591
   * - B to S, positive
     - (!A&!CI)|(A&CI)
     - 286
     - 394
     - 453
     - 636
   * - B to S, negative
     - (A&!CI)|(!A&CI)
     - 335
     - 350
     - 521
     - 560
   * - CI to S, positive
     - (!A&!B)|(A&B)
     - 281
     - 392
     - 442
     - 628
   * - CI to S, negative
     - (A&!B)|(!A&B)
     - 323
     - 353
     - 500
     - 563
   * - A to CO_N
     - 
     - 332
     - 234
     - 510
     - 370
   * - B to CO_N
     - 
     - 324
     - 226
     - 491
     - 354
   * - CI to CO_N
     - 
     - 314
     - 220
     - 477
     - 343

apsis_faodd_1:

.. list-table::
   :header-rows: 1

   * - arc
     - when
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - A to S, positive
     - (!B&CI_N)|(B&!CI_N)
     - 744
     - 544
     - 1174
     - 899
   * - A to S, negative
     - (B&CI_N)|(!B&!CI_N)
     - 595
     - 504
     - 935
     - 820
   * - B to S, positive
     - (!A&CI_N)|(A&!CI_N)
     - 744
     - 544
     - 1173
     - 900
   * - B to S, negative
     - (A&CI_N)|(!A&!CI_N)
     - 588
     - 489
     - 919
     - 794
   * - CI_N to S, positive
     - (A&!B)|(!A&B)
     - 494
     - 398
     - 776
     - 647
   * - CI_N to S, negative
     - (!A&!B)|(A&B)
     - 664
     - 457
     - 1046
     - 765
   * - A to CO
     - 
     - 417
     - 328
     - 642
     - 516
   * - B to CO
     - 
     - 404
     - 322
     - 619
     - 502
   * - CI_N to CO
     - 
     - 319
     - 224
     - 485
     - 350

Its own windows make apsis_faodd_1 the costliest full adder to characterise. char/step_study.tcl on its A_S_pos group, with the windows of 200 and 320 kOhm and the step of the default resistance, held the used setting (100 and 10) to 0.48 of the bound at tt and at ss on commit ddbd7ed (2026-12-24), at its worst points (2.5074 ns into 10 fF at tt, 2.5074 ns into 1 fF at ss). One two-edge transient cost 0.16 s at tt and 0.22 s at ss at the fastest grid point, and 0.36 to 0.51 s at tt and 0.53 to 0.74 s at ss at the two larger ones, held to one core while other runs shared the machine. A step taken from the cell's own resistance came to 2.46 and 3.29 of the bound in a study of the working tree before commit bf6a32e (2026-12-23), on the slew at 2.5074 ns into 1 fF, so the step keeps the default resistance.

In the CI run of commit bf6a32e on a clean clone (signoff 1.6c, 2026-12-23), ``signoff run signoff/apsis_carry.toml`` passed the logic, liberty, arcs and rebuilt items of both cells at both corners. Of the 66 delay comparisons of apsis_faeven_1, the largest difference was on A to CO_N, rising, at the second bend (96.6 ps into 1 fF at tt), where the table gives 118.8 ps and ngspice 120.3 ps (1.25%). Of the 60 of apsis_faodd_1, it was on A to CO, falling, at 18.6 ps and 23.4 fF at ss, where the table gives 479.6 ps and ngspice 482 ps (0.5%). The largest differences of the other figures were 19% on the energy of CO from CI_N of apsis_faodd_1 at tt (16.83 fJ against 14.13 fJ), 3.5% on the capacitance of A of apsis_faeven_1 at ss (7.743 fF against 7.444 to 7.479 fF), and none on leakage.

Each cell's sum gate takes its own carry pin as an input, so the sum waits for that pin, and a load on the carry pin delays the sum. A Liberty arc cannot depend on another pin's load, and char/characterise.tcl loads only the measured output, so the S tables hold for an unloaded carry pin. signoff's arcs check loads the other output from 0 to 300 fF in its own runs and reports the spread. On CI to S, rising, of apsis_faeven_1 at 18.6 ps and 180 fF at ss, the table gives 1693 ps and ngspice 1692 to 4957 ps over that spread. In a chain the carry pin drives one carry input of the other cell (5.4 fF for CI_N of apsis_faodd_1 at tt) and its wiring, so STA's sum delays of the pair are optimistic by more than the delay that this load adds to the carry, because the sum gate also waits for the carry's slower edge. A sum arc in which the carry switches fails its table by that much in such a chain, so STA does not bound the sum paths of a pair chain. On the routed adder_fapair the ripple decks of doc/ripple.rst leave the last cell's CO unloaded, as the table does, so they do not show it. apsis_famir_1 and apsis_fa28_1 do not have this dependence, because their carry pin is driven by an inverter from the node that the sum gate reads.

Results for apsis_xor2tg_1 and apsis_ha_1
-----------------------------------------

apsis_xor2tg_1 passes AN or AA to XN through two transmission gates under B and BN and drives X from XN with an inverter, so A and B drive gates only. apsis_ha_1 is static: a NAND gate gives N, an inverter gives CO from N, an OAI gate gives XN = !((A + B) N) and an inverter gives S from XN. The transmission-gate XOR with a carry gate beside it would need 16 devices and, by the pitches of layout/row.tcl, 12 sites, whose bounding box would miss the half adder's area bound of 27.22 um2. The static form needs 14 devices in 11 sites. Each cell was sized by bench/sizing.tcl on its schematic (sizing_xor.sp and sizing_ha.sp, 5 fF on each output, the slowest of the eight pin edges), and the schematic's comment lines give the chosen point and its run.

.. list-table:: Size against the kit (LEF SIZE, and the bounding box that signoff measures)
   :header-rows: 1

   * - cell
     - sites
     - LEF area (um2)
     - bounding box (um2)
     - kit reference (um2)
   * - apsis_xor2tg_1
     - 9
     - 16.33
     - 21.07
     - sg13g2_xor2_1, 14.52
   * - apsis_ha_1
     - 11
     - 19.96
     - 25.29
     - sg13g2_xor2_1, sg13g2_nand2_1 and sg13g2_inv_1, 27.22

The table below gives the Liberty delays at the point that the Verilog specify block uses (0.0966 ns, 0.0234 pF), in ps, for the committed Liberty of commit e7df7e5, with the kit's sg13g2_xor2_1 at the same point of its own Liberty. The half adder's kit composition takes A to S through sg13g2_xor2_1 and A to CO through sg13g2_nand2_1 and sg13g2_inv_1. Its CO figures are the nand2 table at the inverter's input capacitance followed by the inverter table at the nand2's output slew, interpolated in the kit's Liberty.

.. list-table::
   :header-rows: 1

   * - arc
     - when
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - apsis_xor2tg_1, A to X
     - !B
     - 249
     - 270
     - 380
     - 422
   * - apsis_xor2tg_1, A to X
     - B
     - 282
     - 285
     - 435
     - 451
   * - apsis_xor2tg_1, B to X
     - !A
     - 217
     - 232
     - 328
     - 361
   * - apsis_xor2tg_1, B to X
     - A
     - 261
     - 265
     - 397
     - 416
   * - sg13g2_xor2_1, A to X
     - !B
     - 242
     - 179
     - 362
     - 268
   * - sg13g2_xor2_1, A to X
     - B
     - 224
     - 176
     - 331
     - 264
   * - apsis_ha_1, A to S
     - !B
     - 248
     - 258
     - 385
     - 406
   * - apsis_ha_1, A to S
     - B
     - 302
     - 257
     - 463
     - 407
   * - apsis_ha_1, A to CO
     -
     - 231
     - 217
     - 352
     - 331
   * - kit composition, A to CO
     -
     - 161
     - 135
     - 238
     - 200

.. list-table:: Input capacitance in fF
   :header-rows: 1

   * - pin
     - tt
     - ss
   * - apsis_xor2tg_1, A
     - 2.42
     - 2.33
   * - apsis_xor2tg_1, B
     - 4.31
     - 4.19
   * - sg13g2_xor2_1, A
     - 5.75
     - 5.31
   * - apsis_ha_1, A
     - 3.38
     - 3.26
   * - apsis_ha_1, B
     - 3.12
     - 3.03
   * - kit composition, A (xor2 and nand2)
     - 8.64
     - 8.03

Both cells are slower than the kit's cells into 23.4 fF, by up to 109 ps at tt and 187 ps at ss on the fall of X, because their output inverters (0.42/0.62 um) are smaller than the kit's output stage. Their inputs load a driver less: 2.42 and 4.31 fF for the XOR2 against 5.14 to 5.75 fF, and 3.38 fF for A of the half adder against 8.64 fF for the composition, at tt. In the Manchester adder the half adder's S and CO drive the P and G pins of apsis_mcc4_1 and the XOR drives a sum register, loads near 5 fF, where the sizing benches found 160 ps from A to X and 177 ps from A to S at tt on the schematics.

In the sign-off run of 2026-12-23 on the tree committed as e7df7e5 (signoff 1.6c), ``signoff run signoff/apsis_carry.toml`` passed the drc, abutment, lvs, pex, lef, original, logic, liberty and arcs items of both cells at both corners, and area_apsis_ha_1 at 25.29 um2. Its largest delay difference was 3.0% for apsis_ha_1 (B to S when A, rising, at 1263 ps and 64.8 fF at tt: table 751.4 ps, ngspice 729.3 ps) and 0.5% for apsis_xor2tg_1 (A to X when B, falling, at 18.6 ps and 180 fF at ss: table 1470 ps, ngspice 1477 ps). B of apsis_xor2tg_1 drives the gate of one NMOS and one PMOS of the transmission gates, whose channel charge depends on what the gates pass, and its capacitance differs most: the table gives 4.31 fF at tt and signoff's charge over swing 3.74 fF (15%). Neither cell is in the routed block yet, because the block uses them only in adder_mcc, which waits for apsis_mcc4_1.

Results for apsis_mcc4_1
------------------------

apsis_mcc4_1 is the dynamic four-bit Manchester section (doc/manchester.rst). It is 45 sites wide, 81.65 um2 by its LEF SIZE and 96.93 um2 at the bounding box, against 50.80 um2 for four sg13g2_a21o_1. The table gives the committed Liberty of commit e5a4a56 at the specify point (0.0966 ns, 0.0234 pF), in ps. A data arc rises only, and CO falls only through CLK.

.. list-table::
   :header-rows: 1

   * - arc
     - tt rise
     - tt fall
     - ss rise
     - ss fall
   * - CLK to CO0
     - 399.9
     - 469.6
     - 616.7
     - 754.2
   * - CLK to CO1
     - 493.7
     - 456.1
     - 769.2
     - 731.5
   * - CLK to CO2
     - 606.0
     - 443.5
     - 955.2
     - 709.9
   * - CLK to CO3
     - 671.9
     - 420.1
     - 1065.3
     - 669.4
   * - CI to CO3
     - 579.6
     -
     - 925.4
     -
   * - P0 to CO3
     - 672.0
     -
     - 1072.3
     -
   * - G0 to CO3
     - 501.6
     -
     - 790.8
     -
   * - P3 to CO3
     - 384.0
     -
     - 601.4
     -
   * - G3 to CO3
     - 223.6
     -
     - 332.3
     -

CLK to CO_k rises after CLK falls with the slowest listed discharge path, which for CO3 is CI through P0 to P3, and falls after CLK rises, when the node precharges together with FOOT through the on G device. Each CO is driven by a 0.30/0.62 um inverter, against 0.74/1.12 um in sg13g2_inv_1, because a larger inverter loads its carry node (doc/manchester.rst, section Sizes chosen by probes). Each CO's delay also grows with the loads on the other COs, because each carry node's keeper is gated by its own CO. The tables hold with the other COs unloaded, as the characteriser loads only the measured CO, so STA is optimistic when they carry large loads.

.. list-table:: setup_falling at 0.3294 ns on both pins, and pin capacitance
   :header-rows: 1

   * - pin
     - setup tt (ns)
     - setup ss (ns)
     - capacitance tt (fF)
     - capacitance ss (fF)
   * - CLK
     -
     -
     - 2.32
     - 2.25
   * - CI
     - -0.344
     - -0.463
     - 2.25
     - 2.16
   * - P0
     - -0.138
     - -0.185
     - 1.86
     - 1.81
   * - P1
     - -0.164
     - -0.224
     - 1.87
     - 1.82
   * - P2
     - -0.179
     - -0.249
     - 1.87
     - 1.81
   * - P3
     - -0.195
     - -0.275
     - 1.87
     - 1.81
   * - G0
     - -0.333
     - -0.445
     - 3.29
     - 3.18
   * - G1
     - -0.352
     - -0.466
     - 3.00
     - 2.91
   * - G2
     - -0.372
     - -0.490
     - 2.74
     - 2.65
   * - G3
     - -0.385
     - -0.505
     - 2.56
     - 2.47

Every setup at the middle point is negative, so each input may fall that long after CLK falls. The tables grow positive only for a slow data edge against a fast CLK (P0 at ss: 0.188 ns at 2.5074 ns of the pin and 0.0186 ns of CLK). The mean leakage is 475.9 pW at tt and 2447 pW at ss.

In the sign-off run of 2026-12-23 on the tree committed as e5a4a56 (signoff 1.6c), signoff passed the section's drc, abutment, lvs, pex, lef, original, logic and liberty items at both corners. Its logic check ran with the precharge pin and on a sample of the input vectors. Its arcs check passed every data arc, every leakage state and every pin capacitance and energy, and noted the nine setup_falling constraints as not simulated. It failed ten items of the CLK arcs, each with the table 7% to 24% above its ngspice run. In each, the state that signoff took as the slowest is faster than a state that cells.tcl lists. For CLK to CO0 falling at tt (0.0186 ns, 23.4 fF), signoff's state G0 = G3 = 1 gives 392.5 ps and the listed state G0 = 1 alone gives 434.4 ps, the table's value, because with G3 high FOOT is charged from N3 as well. tests/characterise.test (``sampled-*``) re-simulates each of the ten items: the table lies within 5% or 2 ps of the slowest listed state, signoff's state gives signoff's figure, and the listed state is slower by more than 5%. The ten items stand in signoff/pending as 'tool:' rows.
