Ripple of the routed adders
===========================

The ripple delay of every structural adder of the routed block (adder_famir, adder_fa28, adder_fatg, adder_fapair and adder_kit) is measured in ngspice on the extracted cells with the block's SPEF wiring, at tt and ss, and set beside two figures that come from the Liberty: the sum (N-1) t_carry + t_sum of the cells' own delays, and STA's delay of the same path. ``make ripple`` runs it after ``make block`` and writes build/ripple/ripple_tt.txt and ripple_ss.txt. The comparison is a result and gates nothing. A path that STA cannot find, a deck that ngspice cannot run and a measurement that fails each fail the target.

Pattern
-------

The carry ripples through all eight bits under the rule of Example 7.1 (Digital Integrated Circuits, Section 7.3.1): bit 0 generates (A0 = B0 = 1 with CI = 0), bits 1 to 6 propagate, and A7 equals B7, so that S7 rises. bench/patterns.tcl enumerates every pattern on 8 bits that the rule allows, 128 of them, and writes the chosen one with its inverse.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 10

   * - pattern
     - A (msb first)
     - B (msb first)
     - CI
   * - ripple
     - 00000001
     - 01111111
     - 0
   * - ripple_inverse
     - 11111110
     - 10000000
     - 1

The ripple measurement runs the chosen pattern. The pair chain takes the same true pattern at its ports, because the odd cells invert A and B inside. The inverse is written for the supply-noise benches.

Method
------

block/ripple.tcl runs in three steps per corner, each a target of the Makefile.

1. ``prepare`` writes a request for block/ripple_sta.tcl, which OpenROAD runs on 6_final.odb, 6_final.sdc and 6_final.spef with the kit's and the library's Liberty of the corner. It sets the pattern with set_case_analysis on the Q pins of every adder's input registers, A0 alone left free. STA then times only the arcs that the pattern sensitises, and takes each sum arc by its ``when`` state. For each adder and edge it finds the path from the bit-0 A pin to the bit-7 S pin, with A0 rising into the pattern (forward) and falling back (back), S7 following A0 on both. adder_kit's path starts at u_kit.fa0.ng/A and passes u_kit.fa0.nc, because the pattern generates the bit-0 carry in the nand of A and B with CI at 0. The path through u_kit.fa0.xp/A, which block/timing.tcl reports, needs CI at 1, and STA finds no path there under the pattern. The request records the arrival at every pin of the path, the slew at the start pin, and the constant value that STA propagates to every input that the deck holds at a fixed level. From the path's own report (report_checks with the input pins, slews and capacitances) it also records, for every cell on the path, the edges at its input and output pins, the slew at each and the load that its output drives.
2. ``prepare`` then edits the deck that OpenSTA's write_path_spice writes for each path. write_path_spice reads its subcircuit file only for the port order, and refuses the extracted netlists, whose devices are X instances of the kit's model subcircuits (STA-1605). It is given a file of .subckt lines alone, from the kit's CDL for kit cells and from build/extracted for the library's. The edit removes the clock tree and the launching register, drives the start pin with a ramp of STA's slew there (its 20% to 80% time over 0.6), sets every constant input to its value under the pattern, includes the extracted netlists in place of the .subckt lines, sets the corner's temperature (``.temp``, 25 C at tt and 125 C at ss), and measures from the 50% point of the start pin to the 50% point of the bit-7 S pin. It also measures each cell on the path, from the 50% point of its input pin to that of its output pin, and the slew of its output pin between 20% and 80%, on the edges that STA gives them. The kit's cells on the path are extracted by ``signoff extract`` as the library's are, and the check fails when an extracted netlist has other ports than the .subckt line that write_path_spice read. A constant input that follows A0 under the pattern fails the run.
3. ``run`` simulates one deck in a folder of its own, one thread per ngspice process. ``report`` prints one line per adder and edge, then every miss, into build/ripple/ripple_CORNER.txt. ``stages`` prints every cell of every path with STA's load, input slew, arc delay and output slew beside ngspice's delay and output slew and the difference of the two delays, into build/ripple/stages_CORNER.txt. A stage that ngspice cannot measure fails the run, naming it, and so does a deck whose stages differ in number from STA's path.

The Liberty sum adds each cell's own delay on the path, from the input pin to the output pin, as STA takes it from that cell's Liberty at the slew and load of its place on the routed path. STA's path is the arrival at the bit-7 S pin less the arrival at the bit-0 A pin, so it holds the wire delays too. A figure misses when it differs from the measurement by more than 5% and by more than 2 ps, and the miss is printed with its size in ps and percent.

Note that the deck of write_path_spice ends at the endpoint register's D node with the net's wiring and no gate of the register, and that removing the register stage also removes the other loads of the bit-0 A net (in adder_kit the XOR u_kit.fa0.xp).

Step and window
---------------

ngspice's step is fixed at 5 ps (``.tran 5p STOP 0 5p``). The window runs from the ramp through twice STA's path and 0.5 ns more. ``tclsh block/ripple.tcl study CORNER ADDER EDGE STEP_PS`` runs one deck at another step. The runs below are study runs on the working tree after commit 0378fb4 (2026-12-23), in ps.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 12

   * - deck
     - 5 ps step
     - 0.5 ps step
     - difference
   * - tt adder_famir forward
     - 1369.63
     - 1369.35 (1 ps step)
     - 0.28
   * - tt adder_fatg forward
     - 1297.01
     - 1296.59
     - 0.42
   * - tt adder_fapair back
     - 1285.88
     - 1285.86
     - 0.02
   * - tt adder_kit forward
     - 1027.87
     - 1027.49
     - 0.38
   * - ss adder_famir forward
     - 2277.95
     - 2277.74
     - 0.21
   * - ss adder_fa28 back
     - 2535.95
     - 2535.84
     - 0.11
   * - ss adder_kit back
     - 1878.34
     - 1878.11
     - 0.23

Every difference is under 0.5 ps, a quarter of the 2 ps part of a miss, and the 5 ps runs took 1.9 s to 6.5 s. The adder_famir deck at tt gave 1370.43 ps at 10 ps, 1369.39 ps at 2 ps and 1369.32 ps at 0.1 ps, and took 2.4 s, 7.5 s, 14.4 s (1 ps) and 114 s (0.1 ps). The deck that write_path_spice writes, ``.tran 1e-13`` with no maximum step, steps at 0.1 ps. Twice the window gave the same figures to 0.001 ps on ss adder_fatg back and tt adder_kit forward.

The decks of that study had no ``.temp`` line, so ngspice ran them at its default of 27 C (see Results). Four decks of the block of commit 750b9e4, at the corner's temperature, were run again at 5 ps and 0.5 ps on the working tree after that commit (2026-12-23, one ngspice thread each, beside another job).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 12

   * - deck
     - 5 ps step
     - 0.5 ps step
     - difference
   * - ss adder_famir forward
     - 2053.04
     - 2052.82
     - 0.22
   * - ss adder_fapair back
     - 1971.74
     - 1971.72
     - 0.02
   * - tt adder_fatg forward
     - 1276.01
     - 1275.60
     - 0.41
   * - ss adder_fatg back
     - 2437.88
     - 2437.82
     - 0.06

Results
-------

``make ripple`` in the CI run of commit 750b9e4 on a clean clone (2026-12-23, 8 cores), in ps, where the stage took 9 s. The decks run at the corner's temperature, the library's tables hold the loads 0.004 and 0.01 pF beside the kit's five (doc/characterisation.rst, section Load index), and each structural adder is placed as a column (doc/block.rst).

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 12 12 12

   * - corner
     - adder
     - edge
     - ngspice
     - Liberty sum
     - STA
   * - tt
     - adder_famir
     - forward
     - 1247.6
     - 1253.9
     - 1257.1
   * - tt
     - adder_famir
     - back
     - 1435.5
     - 1442.8
     - 1446.0
   * - tt
     - adder_fa28
     - forward
     - 1229.0
     - 1248.6
     - 1250.9
   * - tt
     - adder_fa28
     - back
     - 1434.0
     - 1483.1
     - 1485.4
   * - tt
     - adder_fatg
     - forward
     - 1276.0
     - 1277.2
     - 1279.5
   * - tt
     - adder_fatg
     - back
     - 1471.0
     - 1495.6
     - 1497.8
   * - tt
     - adder_fapair
     - forward
     - 1147.3
     - 1170.4
     - 1171.3
   * - tt
     - adder_fapair
     - back
     - 1219.8
     - 1178.7
     - 1179.5
   * - tt
     - adder_kit
     - forward
     - 944.7
     - 1001.5
     - 1007.5
   * - tt
     - adder_kit
     - back
     - 1028.3
     - 1062.4
     - 1068.4
   * - ss
     - adder_famir
     - forward
     - 2053.0
     - 2065.5
     - 2068.6
   * - ss
     - adder_famir
     - back
     - 2326.9
     - 2335.3
     - 2338.5
   * - ss
     - adder_fa28
     - forward
     - 2023.0
     - 2057.2
     - 2059.4
   * - ss
     - adder_fa28
     - back
     - 2325.0
     - 2398.6
     - 2400.8
   * - ss
     - adder_fatg
     - forward
     - 2130.3
     - 2133.7
     - 2135.9
   * - ss
     - adder_fatg
     - back
     - 2437.9
     - 2472.1
     - 2474.3
   * - ss
     - adder_fapair
     - forward
     - 1859.2
     - 1896.8
     - 1897.7
   * - ss
     - adder_fapair
     - back
     - 1971.7
     - 1913.0
     - 1913.9
   * - ss
     - adder_kit
     - forward
     - 1519.7
     - 1614.7
     - 1620.5
   * - ss
     - adder_kit
     - back
     - 1673.8
     - 1722.7
     - 1728.4

Misses of that run:

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 14 14

   * - corner
     - adder
     - edge
     - Liberty sum
     - STA
   * - tt
     - adder_kit
     - forward
     - +56.8 ps (+6.0%)
     - +62.8 ps (+6.6%)
   * - ss
     - adder_kit
     - forward
     - +95.0 ps (+6.3%)
     - +100.8 ps (+6.6%)

No Liberty sum of the library's adders falls short of its measurement by a miss (more than 5% and more than 2 ps) at either corner. The largest shortfall is adder_fapair's back edge, 41.1 ps (3.4%) at tt and 58.7 ps (3.0%) at ss, which the stage table below explains. Elsewhere the library's sums lie 0.1% to 3.4% above the measurement. The kit's Liberty lies 2.9% to 6.3% above its own measurement, and adder_kit's forward edge gives every miss of the run, of the Liberty sum and of STA at both corners. STA's path exceeds the Liberty sum by the wire delays, 0.8 to 6.0 ps. The three columns rank the adders alike on the forward edge at both corners, adder_kit fastest and adder_fatg slowest. On the back edge all three put adder_fatg last at both corners. They differ in the middle, where ngspice has adder_fa28 and adder_famir within 2 ps of each other and the Liberty puts adder_fa28 40 ps (tt) and 63 ps (ss) behind adder_famir.

The first comparison
~~~~~~~~~~~~~~~~~~~~


``make ripple`` in the CI run of commit c2a51cf on a clean clone (2026-12-23, 8 cores), in ps, where the stage took 18 s, with the kit's five loads in the library's tables and the decks at ngspice's default temperature. The CI run of commit 4781974 gave the same figures. ``make ripple`` on the working tree after commit 0378fb4 gave the same figures and took 14.6 s on 8 cores, and 38.6 s held to two cores (``taskset -c 0,1 make -j2 ripple``) with the block and the extracted cells built.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 12 12 12

   * - corner
     - adder
     - edge
     - ngspice
     - Liberty sum
     - STA
   * - tt
     - adder_famir
     - forward
     - 1369.6
     - 1324.7
     - 1329.5
   * - tt
     - adder_famir
     - back
     - 1536.3
     - 1472.4
     - 1477.2
   * - tt
     - adder_fa28
     - forward
     - 1325.1
     - 1296.6
     - 1301.4
   * - tt
     - adder_fa28
     - back
     - 1512.4
     - 1491.3
     - 1496.0
   * - tt
     - adder_fatg
     - forward
     - 1297.0
     - 1272.3
     - 1275.1
   * - tt
     - adder_fatg
     - back
     - 1490.0
     - 1455.9
     - 1458.7
   * - tt
     - adder_fapair
     - forward
     - 1213.8
     - 1204.0
     - 1206.6
   * - tt
     - adder_fapair
     - back
     - 1285.9
     - 1224.5
     - 1227.2
   * - tt
     - adder_kit
     - forward
     - 1027.9
     - 1087.5
     - 1096.0
   * - tt
     - adder_kit
     - back
     - 1143.3
     - 1182.3
     - 1190.6
   * - ss
     - adder_famir
     - forward
     - 2278.0
     - 2180.0
     - 2184.7
   * - ss
     - adder_famir
     - back
     - 2571.5
     - 2397.5
     - 2402.3
   * - ss
     - adder_fa28
     - forward
     - 2201.0
     - 2134.7
     - 2139.4
   * - ss
     - adder_fa28
     - back
     - 2535.9
     - 2424.5
     - 2429.1
   * - ss
     - adder_fatg
     - forward
     - 2194.6
     - 2125.3
     - 2128.0
   * - ss
     - adder_fatg
     - back
     - 2610.2
     - 2416.4
     - 2419.1
   * - ss
     - adder_fapair
     - forward
     - 2030.0
     - 1957.5
     - 1960.1
   * - ss
     - adder_fapair
     - back
     - 2136.1
     - 1994.6
     - 1997.2
   * - ss
     - adder_kit
     - forward
     - 1679.8
     - 1742.3
     - 1750.5
   * - ss
     - adder_kit
     - back
     - 1878.3
     - 1922.0
     - 1930.0

Misses of that run:

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 14 14

   * - corner
     - adder
     - edge
     - Liberty sum
     - STA
   * - tt
     - adder_kit
     - forward
     - +59.7 ps (+5.8%)
     - +68.1 ps (+6.6%)
   * - ss
     - adder_famir
     - back
     - -174.0 ps (-6.8%)
     - -169.2 ps (-6.6%)
   * - ss
     - adder_fatg
     - back
     - -193.8 ps (-7.4%)
     - -191.1 ps (-7.3%)
   * - ss
     - adder_fapair
     - back
     - -141.4 ps (-6.6%)
     - -138.9 ps (-6.5%)

The largest is adder_fatg's back edge at ss, where the Liberty sum is 193.8 ps short. For the library's four adders the Liberty sum falls short of the measurement by 0.8% to 4.8% at tt and by 3.0% to 7.4% at ss, and at ss the back edge by more than the forward one in each adder. For adder_kit both Liberty figures lie above the measurement, by 2.3% to 6.6%. STA's path exceeds the Liberty sum by the wire delays, 2.6 ps to 8.5 ps. On the forward edge the three columns rank the adders alike at both corners, adder_kit fastest and adder_famir slowest. On the back edge they differ: at tt ngspice puts adder_famir last and the Liberty puts adder_fa28 last, and at ss ngspice ranks adder_fatg, adder_famir, adder_fa28 from the slowest and the Liberty adder_fa28, adder_fatg, adder_famir. The characterisation holds each table to ngspice at table points (signoff's arcs check, 5% or 2 ps), which does not cover a whole path whose slews and loads lie between them. The next section finds the cause.

Where the shortfall lay
~~~~~~~~~~~~~~~~~~~~~~~

The decks of the first comparison had no ``.temp`` line, so ngspice ran the ss decks at its default of 27 C with the ss models and 1.08 V, against 125 C in the characterisation. At 1.08 V the slow devices are faster hot than at 27 C, so the measurement was too slow. With the corner's temperature set, on the block and Liberty of commit e98c02b, which are those of commit 4781974 (a working-tree run after commit 750b9e4), the shortfalls at ss became 3.0% and 3.9% for adder_famir, 1.8% and 1.2% for adder_fa28, 1.7% and 2.1% for adder_fatg and 0.5% and 4.0% for adder_fapair (forward and back), and the tt figures moved by 0.7 ps at most.

The stage tables break the back edge at ss into its cells: STA's load, input slew, arc delay and output slew from the report of the path, and ngspice's delay and output slew from the deck's node voltages, with the difference of the two delays (positive where ngspice is slower). On the block and Liberty of commit 4781974, with the decks at 125 C:

.. csv-table::
   :header: "stage", "edges in, out", "load (fF)", "input slew (ps)", "STA (ps)", "ngspice (ps)", "difference (ps)", "STA output slew (ps)", "ngspice output slew (ps)"
   :widths: 14 18 8 9 9 9 9 10 10

   "u_famir.fa0", "A fall, CO fall", 7.16, 61.5, 284.7, 295.9, +11.2, 100.9, 101.2
   "u_famir.fa1", "CI fall, CO fall", 5.83, 100.9, 259.6, 273.2, +13.6, 88.9, 89.7
   "u_famir.fa2", "CI fall, CO fall", 7.80, 88.9, 271.8, 285.5, +13.7, 106.8, 107.2
   "u_famir.fa3", "CI fall, CO fall", 10.46, 106.8, 300.8, 315.5, +14.7, 132.0, 130.8
   "u_famir.fa4", "CI fall, CO fall", 5.76, 132.0, 271.0, 286.1, +15.1, 88.5, 89.4
   "u_famir.fa5", "CI fall, CO fall", 6.59, 88.5, 261.5, 274.6, +13.2, 95.7, 96.5
   "u_famir.fa6", "CI fall, CO fall", 11.34, 95.7, 304.2, 317.6, +13.4, 140.3, 137.7
   "u_famir.fa7", "CI fall, S fall", 3.38, 140.3, 443.9, 441.7, -2.2, 100.8, 90.9
   "u_fatg.fa0", "A fall, CO fall", 3.67, 35.0, 542.0, 543.6, +1.6, 76.3, 74.6
   "u_fatg.fa1", "CI fall, CO fall", 2.97, 76.3, 257.0, 260.6, +3.6, 72.0, 69.9
   "u_fatg.fa2", "CI fall, CO fall", 6.32, 72.0, 279.6, 290.8, +11.2, 93.2, 94.1
   "u_fatg.fa3", "CI fall, CO fall", 3.01, 93.2, 264.8, 271.8, +6.9, 72.2, 70.3
   "u_fatg.fa4", "CI fall, CO fall", 4.48, 72.2, 266.2, 274.5, +8.3, 81.4, 80.9
   "u_fatg.fa5", "CI fall, CO fall", 5.21, 81.4, 275.8, 286.7, +10.9, 86.1, 86.2
   "u_fatg.fa6", "CI fall, CO fall", 4.89, 86.1, 275.5, 286.4, +10.9, 84.1, 84.0
   "u_fatg.fa7", "CI fall, S fall", 3.11, 84.1, 255.5, 252.4, -3.1, 71.8, 58.2
   "u_fapair.fa0", "A fall, CO_N rise", 5.78, 59.5, 233.6, 229.1, -4.5, 219.7, 215.5
   "u_fapair.fa1", "CI_N rise, CO fall", 6.34, 219.7, 221.2, 244.5, +23.2, 174.7, 193.2
   "u_fapair.fa2", "CI fall, CO_N rise", 7.79, 174.7, 275.2, 289.2, +14.0, 260.2, 271.4
   "u_fapair.fa3", "CI_N rise, CO fall", 6.70, 260.2, 240.5, 266.8, +26.3, 184.4, 206.9
   "u_fapair.fa4", "CI fall, CO_N rise", 5.89, 184.4, 250.7, 263.7, +13.0, 226.3, 235.4
   "u_fapair.fa5", "CI_N rise, CO fall", 6.67, 226.3, 227.1, 251.4, +24.2, 179.4, 198.5
   "u_fapair.fa6", "CI fall, CO_N rise", 8.47, 179.4, 286.8, 300.3, +13.5, 273.1, 284.8
   "u_fapair.fa7", "CI_N rise, S fall", 2.08, 273.1, 259.6, 229.9, -29.7, 177.0, 146.5

Every carry stage of adder_famir took 11 to 15 ps longer in ngspice than its arc, at loads of 5.8 to 11.3 fF, while the output slews agreed within 2%, so each stage handed the next the slew that STA expected and the shortfall grew by the same amount at every bit. The arc is right at its grid points, and its loads all lay between the index points 0.001 and 0.0234 pF, where the delay bends. A transient of the characteriser at u_famir.fa3's slew and load gave 313.2 ps against the table's 300.8 ps. adder_fatg's carry stages, at 3.0 to 6.3 fF behind its 2.4 fF CI pin, fell 2 to 11 ps short, the most at the largest loads. The last stage of each adder ran faster in ngspice, because the deck ends at the register's D node without the register's gate. The pair's carry stages fell short by 13 to 14 ps (even cells) and 23 to 26 ps (odd cells), and the odd cells' output slews by 10% to 12%, although the load index accounts for only 2 to 5 ps of it at these loads.

With the load index of commit 750b9e4 (doc/characterisation.rst, section Load index) and the adders placed as columns, in the CI run of that commit:

.. csv-table::
   :header: "stage", "edges in, out", "load (fF)", "input slew (ps)", "STA (ps)", "ngspice (ps)", "difference (ps)", "STA output slew (ps)", "ngspice output slew (ps)"
   :widths: 14 18 8 9 9 9 9 10 10

   "u_famir.fa0", "A fall, CO fall", 6.07, 55.4, 284.7, 283.6, -1.1, 93.6, 91.4
   "u_famir.fa1", "CI fall, CO fall", 5.75, 93.6, 266.7, 268.1, +1.4, 90.6, 89.1
   "u_famir.fa2", "CI fall, CO fall", 5.93, 90.6, 267.2, 268.5, +1.3, 92.3, 90.7
   "u_famir.fa3", "CI fall, CO fall", 5.66, 92.3, 265.4, 266.7, +1.3, 89.7, 88.2
   "u_famir.fa4", "CI fall, CO fall", 5.96, 89.7, 267.1, 268.4, +1.3, 92.6, 90.9
   "u_famir.fa5", "CI fall, CO fall", 5.63, 92.6, 265.2, 266.5, +1.3, 89.4, 87.9
   "u_famir.fa6", "CI fall, CO fall", 5.92, 89.4, 266.7, 267.8, +1.1, 92.2, 90.3
   "u_famir.fa7", "CI fall, S fall", 4.10, 92.2, 452.4, 434.4, -18.0, 110.4, 98.2
   "u_fatg.fa0", "A fall, CO fall", 4.29, 35.9, 555.2, 549.5, -5.7, 82.0, 79.2
   "u_fatg.fa1", "CI fall, CO fall", 3.60, 82.0, 273.4, 269.6, -3.8, 76.8, 74.6
   "u_fatg.fa2", "CI fall, CO fall", 4.49, 76.8, 279.4, 276.8, -2.6, 83.0, 81.1
   "u_fatg.fa3", "CI fall, CO fall", 4.56, 83.0, 282.8, 280.7, -2.0, 83.4, 81.6
   "u_fatg.fa4", "CI fall, CO fall", 3.93, 83.4, 277.7, 274.9, -2.8, 79.6, 77.0
   "u_fatg.fa5", "CI fall, CO fall", 3.58, 79.6, 272.1, 269.0, -3.2, 76.6, 74.4
   "u_fatg.fa6", "CI fall, CO fall", 4.43, 76.6, 278.8, 276.0, -2.8, 82.7, 80.7
   "u_fatg.fa7", "CI fall, S fall", 2.23, 82.7, 252.7, 239.6, -13.1, 66.1, 51.3
   "u_fapair.fa0", "A fall, CO_N rise", 6.06, 78.2, 245.8, 240.3, -5.5, 225.9, 221.9
   "u_fapair.fa1", "CI_N rise, CO fall", 5.53, 225.9, 219.7, 236.9, +17.2, 163.0, 184.2
   "u_fapair.fa2", "CI fall, CO_N rise", 5.90, 163.0, 244.5, 255.7, +11.2, 222.8, 233.6
   "u_fapair.fa3", "CI_N rise, CO fall", 5.46, 222.8, 217.7, 236.5, +18.7, 162.2, 183.4
   "u_fapair.fa4", "CI fall, CO_N rise", 5.92, 162.2, 244.5, 255.5, +11.0, 223.2, 233.8
   "u_fapair.fa5", "CI_N rise, CO fall", 5.40, 223.2, 217.3, 235.9, +18.6, 161.6, 182.8
   "u_fapair.fa6", "CI fall, CO_N rise", 6.04, 161.6, 246.0, 256.0, +10.0, 225.5, 233.2
   "u_fapair.fa7", "CI_N rise, S fall", 3.30, 225.5, 277.4, 254.3, -23.1, 206.1, 179.2

adder_famir's carry stages now lie within 1.4 ps of their arcs and adder_fatg's 2 to 6 ps under them. The pair's stages still take 10 to 11 ps (even cells) and 17 to 19 ps (odd cells) longer than their arcs, and the odd cells' output slews 13% longer. Each pair cell's carry input is driven by the other cell's carry gate, which drives its pin through series devices with no inverter, so the edge has a long tail. On the back edge of the block of commit 4781974 the even cells' rising CO_N reached 90%, 95% and 98% of the swing 0.93, 1.32 and 1.64 of its 20% to 80% time after its 50% point, the odd cells' falling CO 0.77, 1.06 and 1.46, and an output of apsis_famir_1 0.75, 0.98 and 1.36, where the straight ramp of the characterisation reaches them after 0.67, 0.75 and 0.80. An input with that tail takes a receiving cell longer to answer than a ramp of the same 20% to 80% time. In a deck of one apsis_faeven_1 driving one apsis_faodd_1 at ss, the odd cell took 263.2 ps from its CI_N, as recorded there, and 236.7 ps from a straight ramp of the same 20% to 80% time (0.2368 ns into 6.7 fF), while the even cell's delay into the odd cell's input and into a lumped 6.84 fF differed by 3.5%. The tables hold for a straight ramp, as signoff re-simulates them, so the pair's stages fall short of a path in which one pair cell drives the other. The remaining 3.0% to 3.4% of adder_fapair's back edge is this. Its forward edge, on which every carry edge has the other sense, lies 2.0% above the measurement. The tails of those edges were not measured. The probe decks and the tail readings were run on the working tree before commit 750b9e4.

Tests
-----

tests/ripple.test holds the Liberty sum of a two-cell path of apsis_famir_1 at lumped loads (tests/cases/ripple) to a bilinear lookup worked by hand, a miss just past 5% and 2 ps in both senses, a miss printed with its size, the largest miss picked with the adders in either order, and failures naming the adder or stage for a missing deck, a garbled measurement line, a garbled STA result, an adder that the block does not hold and adder_kit's path through u_kit.fa0.xp/A, which the pattern leaves still. For the stages it holds that an edited deck (tests/cases/ripple/path_deck.sp, in the form that write_path_spice writes) runs at 125 C at ss and 25 C at tt, has its clock and register stages cut and measures each stage on STA's edges, and it fails a stage line without its edges, slews and load or with an edge that is neither rise nor fall, a side input without a value, a stage measurement that is missing or failed (as on an edge that the node never takes) and a stages file shorter than STA's path. As a second simulation, u_famir.fa3 on the back edge at ss in the decks of ``make ripple`` lies within 1% in delay and 6% in slew of a transient of the characteriser at STA's input slew and lumped load in the stage's side state, whose other edge is more than 3% away, and the stage delays of that path add up to its ripple within 1%. tests/patterns.test holds the count of 128, the chosen pattern among them, and refuses a 7-digit pattern and patterns with A3 = B3 = 1, with unequal A7 and B7, with CI at 1 and with a digit that is not binary.
