Routed block
============

apsis_adders is the block in which the library's adders are placed and routed side by side. Each adder is 8 bits wide, has its own sg13g2_dfrbp_1 registers on A[7:0], B[7:0] and CI and on S[7:0] and CO, and takes its inputs from the block's shared ports. The block is built by OpenROAD-flow-scripts on the ihp-sg13g2 platform with the apsis LEF, Liberty and Magic GDS, and signoff's routed check runs the kit's DRC and LVS on its final GDS.

Adders
------

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - adder
     - instance
     - cells
   * - adder_famir
     - u_famir
     - eight apsis_famir_1 in a ripple chain
   * - adder_fa28
     - u_fa28
     - eight apsis_fa28_1 in a ripple chain
   * - adder_fatg
     - u_fatg
     - eight apsis_fatg_1 in a ripple chain
   * - adder_fapair
     - u_fapair
     - apsis_faeven_1 and apsis_faodd_1 alternating from an even cell at bit 0; the carry between them is inverted after every even bit (c1_n, c3_n, c5_n, c7_n) and true after every odd bit
   * - adder_kit
     - u_kit
     - per bit two sg13g2_xor2_1 (P = A ^ B, S = P ^ CI) and three sg13g2_nand2_1 (CO = !(!(A & B) & !(P & CI))), written as module kit_fa
   * - adder_synth
     - u_synth
     - ``A + B + CI`` in RTL, mapped by Yosys and ABC to kit cells with every apsis cell marked dont_use

adder_kit and adder_synth are references measured in the same run. adder_synth is what a designer gets from the kit alone.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - port
     - direction
     - function
   * - clk
     - input
     - clock of every register
   * - rst_n
     - input
     - asynchronous reset, active low, of every register
   * - a[7:0], b[7:0], ci
     - input
     - operands and carry, registered once per adder
   * - s_famir[7:0], co_famir
     - output
     - registered sum and carry of adder_famir
   * - s_fa28[7:0], co_fa28
     - output
     - registered sum and carry of adder_fa28
   * - s_fatg[7:0], co_fatg
     - output
     - registered sum and carry of adder_fatg
   * - s_fapair[7:0], co_fapair
     - output
     - registered sum and carry of adder_fapair
   * - s_kit[7:0], co_kit
     - output
     - registered sum and carry of adder_kit
   * - s_synth[7:0], co_synth
     - output
     - registered sum and carry of adder_synth

Flow
----

``make block`` empties build/block and runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk`` with WORK_HOME=build/block. The flow reads the rebuilt views from build/lef, build/liberty and build/gds, so the block always holds the cells as they are now drawn and characterised.

The platform reads the apsis Liberty only through ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS. The library has no fast corner, so the typical apsis file is given as the fast one. The flow reads the fast list only when CORNERS names fast, and this block does not set CORNERS. LIB_FILES is set to the slow files, so synthesis, timing repair and the final report all run at the slow corner.

block/constraint.sdc sets a 3.1 ns clock that is high for the first 1.2 ns, the Manchester sections' precharge phase, and input and output delays of 20% of the period. 3.1 ns is the least period in steps of 0.1 ns at which ``make block`` meets setup and hold at ss with the committed Liberty (design review, finding 3). The die is 190 um square with a 150 um core, as the platform's power ring needs about 20 um between core and die. The die grew from 160 um when adder_fa28 came in, to 180 um, and with adder_fapair to 190 um, each time because the cell area had passed PLACE_DENSITY (0.60) of the core. FILL_CELLS holds sg13g2_fill_1 and sg13g2_fill_2 only. The kit's decap cells were left out when the block was first routed, with apsis_famir_1 alone (commit 167bdc2), for rule M1.b. The runs of block/usage with the platform's fill list found no M1.b marker beside any apsis cell (Using the cells in OpenROAD-flow-scripts, section Fill cells), so that reason is not confirmed, and the list is kept so that the block's figures stay comparable. OR_SEED is fixed.

block/io.tcl places the pins (IO_CONSTRAINTS). CI, A[0], B[0], A[1], B[1] and so on up to B[7] lie in that order on the left edge, and each adder's S[0] to S[7] and CO lie in bit order on the right edge, one group per adder. Before it, the platform spread the pins over all four edges and the placer pulled each bit's registers towards that bit's pins. With adder_fapair added to the 180 um die, the carry nets of adder_fatg carried 4 to 8 fF and its path missed setup at ss by 0.095 ns. On the 190 um die it missed by 0.051 ns, and with PLACE_DENSITY raised to 0.70 by 0.065 ns, with the eight cells of adder_famir spread over 110 um of the core's height. With the pins in bit order, adder_famir's cells span 83 um, the carry nets of adder_fatg carry 3 to 6 fF, and the block meets setup (the figures below). Each of these was a ``make block`` run on the working tree before commit bf6a32e, with the cells of that commit. The three runs that missed setup used a Liberty of the pair written before the characteriser's step was set apart from a cell's own resistance (doc/characterisation.rst), whose delays at the specify point differ from the commit's by 0 to 5 ps. PLACE_DENSITY stays at 0.60.

block/placement.tcl (POST_FLOORPLAN_TCL) places each structural adder as a column before global placement. Bit 0 stands four rows below the middle of the core and each higher bit one row above, every cell of a bit in its row side by side (the five kit cells of a bit of adder_kit in name order), and the five columns stand at even spacing across the core. The cells are FIRM, so placement, repair and routing leave them there, and the placer puts the registers and the rest around them. Each carry net then runs about a row's height, and on the ripple paths of doc/ripple.rst the carry nets of the library's adders carry 3.6 to 6.6 fF at ss, a full adder's CI pin and about 1 fF of wiring. In the block of commit 4781974, placed with the pins in bit order alone, the same nets carried 3.0 to 11.3 fF. That block met setup while the Liberty's tables were optimistic between the loads 0.001 and 0.0234 pF. With the load index of commit 750b9e4 (doc/characterisation.rst) and without the columns, a ``make block`` run on the working tree before that commit missed setup at ss on adder_fatg by 0.120 ns, adder_famir by 0.066 ns and adder_fa28 by 0.030 ns, with the cells of adder_famir spread over 125 um of the core's height.

Structural adders kept as drawn
-------------------------------

The full adders share pins and function, so the flow's repair could swap one topology for another or buffer a carry net, and the block would still pass DRC, LVS and timing. block/dont_touch.tcl runs after synthesis (POST_SYNTH_TCL). It has Yosys describe block/apsis_adders.v (block/structure.tcl) and marks every cell and net under the instance names of the structural adders (u_famir., u_fa28., u_fatg., u_fapair., u_kit.) as dont_touch. A structural adder is an instance of a module named adder_* that holds no Yosys cell of its own at any level, only library cells and modules made of them. The flag is kept in the database through floorplan, placement, clock tree and routing.

global_connect skips dont_touch instances, so the same script connects the VDD and VSS pins of every instance before it sets the flag. Without that, the marked cells had no supply pins in the database and the block's LVS failed on them.

After the flow, block/netlist_check.tcl runs in OpenROAD. Yosys reads block/apsis_adders.v against the kit's and the library's typical Liberty as black boxes and writes it as JSON twice, by module and flattened, so that the leaf cells carry Yosys's names (u_kit.fa3.nc, u_famir_in.flop[3].ff). OpenROAD reads the routed database 6_final.odb. For every structural adder the check fails, naming the adder and the instance or net, when a leaf cell is missing, has another type or has an open pin, when a cell not in the source carries the adder's prefix, when an inner net (every carry, and P, G and T inside kit_fa) does not join exactly the pins that the source joins, or when a boundary net (each bit of A, B, CI, S and CO) does not join the adder's pin to the register pin that the source gives it. A boundary net may pass buffers that the flow inserted, and is then compared at the pins beyond them. In the block of the figures below placement put one buffer (place132) on S[5] of adder_fapair, whose odd cell drives its sum through series devices. RTL adders are named and skipped. Note that Yosys names some boundary nets of adder_kit after kit_fa's ports (u_kit.fa0.A), so they are dont_touch as well, and 55 nets of u_kit are marked against 31 inner nets compared.

tests/block.test runs the check on the routed database, on the final netlist 6_final.v read through OpenROAD's own Verilog reader, and on changed copies of both. Each planted bug fails the check: bit 3 of adder_famir turned into apsis_fa28_1, a buffer on the carry from bit 3 to bit 4 of adder_famir, the carry gate of bit 2 of adder_kit resized to sg13g2_nand2_2 (patches of 6_final.v in tests/cases/block), and pin A of bit 4 of adder_famir moved onto a[3] by an OpenROAD script on a copy of the database. A missing database, a database cut off at half its length, and a missing, empty, truncated or stray-character netlist each fail, as do a source without a structural adder and a missing source. A source whose adder pin takes the concatenation {c5} failed the earlier check, whose own Verilog reader refused it. Yosys reads it as the net c5, so the check now passes it, and the case stands in the suite as a listed miss.

Timing
------

block/timing.tcl loads 6_final.odb, 6_final.sdc and the SPEF that the flow's final stage extracts with the platform's RC rules, with the kit's and the library's Liberty of one corner. ``make block`` runs it once per corner into build/block/timing_ss.txt and timing_tt.txt. At ss it reads the flow's final constraints unchanged. At tt it sets the clock to 2.0 ns, high for 0.8 ns, with port delays of 0.4 ns. The same SPEF is read at both corners, because the platform has RC rules for one corner only. The run fails when setup or hold at ss is negative. The tt figures are reported and not required.

The figures below are from ``make block`` on the tree committed as ddbd7ed (OpenROAD 26Q2, 2026-12-24) on 8 cores, and a run of the same tree on 4 cores gave the same reports. On commit c9ad103, with four adders, the stage held to two cores (``taskset -c 0,1`` and FLOW_CORES=2) took 168 s against 94 s and gave the same figures as on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - value
   * - die
     - 190.00 um by 190.00 um
   * - core
     - 149.76 um by 143.64 um (the rows inside the 150 um core area)
   * - cell area
     - 12802 um2, 60% of the core
   * - instances
     - 2927, of which 2468 are fill cells

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - corner
     - period (ns)
     - setup slack (ns)
     - hold slack (ns)
     - verdict
   * - ss, 1.08 V, 125 C
     - 3.1
     - 0.087
     - 0.310
     - met
   * - tt, 1.20 V, 25 C
     - 2.0
     - 0.176
     - 0.187
     - reported

The worst setup path at ss is adder_fatg's, with adder_fa28's next (0.180 ns), and at tt it is adder_fatg's as well. adder_fatg's bit 0 takes 0.551 ns from A to CO in the side state that STA finds slowest, about twice a carry, so each new adder and each change to the Liberty must be checked against it. On this path the capture register's clock arrives 2 ps after the launch register's, so the slack at ss does not rest on clock skew.

Cells by type
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - cell
     - count
     - placed by
   * - apsis_fa28_1
     - 8
     - adder_fa28
   * - apsis_famir_1
     - 8
     - adder_famir
   * - apsis_fatg_1
     - 8
     - adder_fatg
   * - apsis_faeven_1, apsis_faodd_1
     - 4, 4
     - adder_fapair
   * - sg13g2_dfrbp_1
     - 156
     - the registers, 26 per adder
   * - sg13g2_xor2_1
     - 19
     - adder_kit (16) and adder_synth
   * - sg13g2_nand2_1
     - 34
     - adder_kit (24) and adder_synth
   * - sg13g2_xnor2_1
     - 12
     - adder_synth
   * - other kit logic (a21o, a21oi, a221oi, a22oi, and2, and3, inv, nand2b, nand3, nand3b, nand4, nor2, nor3, nor4, o21ai, or2, or3)
     - 57
     - adder_synth and the flow's repair
   * - sg13g2_buf_1, sg13g2_buf_8, sg13g2_buf_16
     - 101, 33, 16
     - clock tree, reset tree and repair
   * - sg13g2_fill_1, sg13g2_fill_2
     - 135, 2332
     - fill

Paths from bit 0 to bit 7
-------------------------

Each path is the register-to-register path that STA reports through the bit-0 cell's A pin and the bit-7 cell's sum output. For adder_synth, which has no bit cells, it runs from the Q pin of the A[0] register to the D pin of the S[7] register. The delay in the table is the arrival at the bit-7 output less the arrival at the bit-0 input.

.. list-table::
   :header-rows: 1
   :widths: 16 34 12 12 13 13

   * - adder
     - from, to
     - A0 to S7, ss (ns)
     - A0 to S7, tt (ns)
     - path slack, ss (ns)
     - path slack, tt (ns)
   * - adder_famir
     - u_famir.fa0/A, u_famir.fa7/S
     - 2.338
     - 1.446
     - 0.201
     - 0.299
   * - adder_fa28
     - u_fa28.fa0/A, u_fa28.fa7/S
     - 2.401
     - 1.486
     - 0.145
     - 0.263
   * - adder_fatg
     - u_fatg.fa0/A, u_fatg.fa7/S
     - 2.540
     - 1.536
     - 0.035
     - 0.234
   * - adder_fapair
     - u_fapair.fa0/A, u_fapair.fa7/S
     - 1.979
     - 1.224
     - 0.452
     - 0.459
   * - adder_kit
     - u_kit.fa0.xp/A, u_kit.fa7.xs/X
     - 1.957
     - 1.212
     - 0.537
     - 0.480
   * - adder_synth
     - u_synth_in.flop[0].ff/Q, u_synth_out.flop[7].ff/D
     - 1.286
     - 0.812
     - 1.132
     - 0.837

The stages of these paths at ss, in the same run, with the load of each carry net:

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 16 14

   * - adder
     - bit 0, A to carry (ns)
     - bits 1 to 6, carry in to carry out (ns)
     - bit 7, carry in to S (ns)
     - carry loads (fF)
   * - adder_famir
     - 0.285
     - 0.265 to 0.267
     - 0.452
     - 6
   * - adder_fa28
     - 0.338
     - 0.262 to 0.267
     - 0.477
     - 5 to 7
   * - adder_fatg
     - 0.555
     - 0.272 to 0.283
     - 0.318
     - 4 to 5
   * - adder_fapair
     - 0.246
     - 0.217 to 0.220 (odd cells), 0.244 to 0.246 (even cells)
     - 0.342
     - 5 to 6
   * - adder_kit
     - 0.412 (xp, nt, nc)
     - 0.223 to 0.231 (nt, nc)
     - 0.173 (xs)
     - 9 to 11 on nc, 4 on nt

The wire delays between stages are 0 to 1 ps. apsis_fatg_1's carry from CI is as fast as the other topologies', and its CI to S is the shortest of the library's, but its bit 0 is the slow stage: A reaches CO through AN, the P multiplexer, P and the PN inverter before the carry multiplexer switches, and takes about twice a carry. apsis_fa28_1's slowest stages are its first, where the table's slowest side state (B low, CI high) raises CON through three series PMOS, and its last, where with A and B low SN rises through four. The pair crosses a bit pair in 0.46 ns, against 0.53 ns for two bits of apsis_famir_1, because each stage is one inverting gate. Its last stage drives S7 from the odd cell's mirror sum gate through three series devices. The Liberty gives S with the carry pin unloaded, while here the odd cell's CO drives the CO register, so STA's S7 is optimistic by more than the delay that this load adds to the carry, because the sum gate also waits for the carry's slower edge, and STA does not bound it (doc/characterisation.rst). The kit composition's carry takes two sg13g2_nand2_1 per bit. adder_synth is not a ripple chain. ABC maps the sum to a carry network of six gates from the A[0] register to the S[7] register. These paths take the side states that STA finds slowest. The ripple under the pattern of Example 7.1, measured in ngspice and set beside the Liberty stage by stage, is in doc/ripple.rst, where adder_kit runs through the nand of A and B at bit 0.

The whole reports, with every stage of all six paths at both corners, are in build/block/timing_ss.txt and timing_tt.txt after ``make block``. STA's figures are computed from the same Liberty tables that the characteriser wrote, so they are not a measurement of the routed adders. The ripple delay measured in ngspice on the routed adders is a separate study.

Figures held by a second calculation
------------------------------------

tests/block.test holds the report's figures against a second count and a hand calculation on every run:

- the count of every logic cell type equals a count of the final netlist's instances;
- the design area equals the sum of the LEF areas of the logic cells within 1 um2, and the utilisation equals that sum over the core area, rounded to a whole percent;
- the delays of u_kit.fa3.nc (B to Y, rise in, fall out) and of u_famir.fa7 (CI to S, fall in, fall out) at ss equal a bilinear interpolation of the slow Liberty table, at the stage's input slew and load, within 5%. On commit c9ad103 these were 132 ps against 133.9 ps and 435 ps against 433.3 ps. The other edge's table gives 98.2 ps and 267.8 ps, so a swapped edge would fail;
- the slack of adder_famir's path at each corner equals the capture edge (3.100 ns and 2.000 ns), plus the clock latency and pessimism, less setup time and arrival, within 2 ps.
