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

1. ``prepare`` writes a request for block/ripple_sta.tcl, which OpenROAD runs on 6_final.odb, 6_final.sdc and 6_final.spef with the kit's and the library's Liberty of the corner. It sets the pattern with set_case_analysis on the Q pins of every adder's input registers, A0 alone left free. STA then times only the arcs that the pattern sensitises, and takes each sum arc by its ``when`` state. For each adder and edge it finds the path from the bit-0 A pin to the bit-7 S pin, with A0 rising into the pattern (forward) and falling back (back), S7 following A0 on both. adder_kit's path starts at u_kit.fa0.ng/A and passes u_kit.fa0.nc, because the pattern generates the bit-0 carry in the nand of A and B with CI at 0. The path through u_kit.fa0.xp/A, which block/timing.tcl reports, needs CI at 1, and STA finds no path there under the pattern. The request records the arrival at every pin of the path, the slew at the start pin, and the constant value that STA propagates to every input that the deck holds at a fixed level.
2. ``prepare`` then edits the deck that OpenSTA's write_path_spice writes for each path. write_path_spice reads its subcircuit file only for the port order, and refuses the extracted netlists, whose devices are X instances of the kit's model subcircuits (STA-1605). It is given a file of .subckt lines alone, from the kit's CDL for kit cells and from build/extracted for the library's. The edit removes the clock tree and the launching register, drives the start pin with a ramp of STA's slew there (its 20% to 80% time over 0.6), sets every constant input to its value under the pattern, includes the extracted netlists in place of the .subckt lines, and measures from the 50% point of the start pin to the 50% point of the bit-7 S pin. The kit's cells on the path are extracted by ``signoff extract`` as the library's are, and the check fails when an extracted netlist has other ports than the .subckt line that write_path_spice read. A constant input that follows A0 under the pattern fails the run.
3. ``run`` simulates one deck in a folder of its own, one thread per ngspice process. ``report`` prints one line per adder and edge, then every miss.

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

Results
-------

``make ripple`` in the CI run of commit c2a51cf on a clean clone (2026-12-23, 8 cores), in ps, where the stage took 18 s. ``make ripple`` on the working tree after commit 0378fb4 gave the same figures and took 14.6 s on 8 cores, and 38.6 s held to two cores (``taskset -c 0,1 make -j2 ripple``) with the block and the extracted cells built.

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

The largest is adder_fatg's back edge at ss, where the Liberty sum is 193.8 ps short. For the library's four adders the Liberty sum falls short of the measurement by 0.8% to 4.8% at tt and by 3.0% to 7.4% at ss, and at ss the back edge by more than the forward one in each adder. For adder_kit both Liberty figures lie above the measurement, by 2.3% to 6.6%. STA's path exceeds the Liberty sum by the wire delays, 2.6 ps to 8.5 ps. On the forward edge the three columns rank the adders alike at both corners, adder_kit fastest and adder_famir slowest. On the back edge they differ: at tt ngspice puts adder_famir last and the Liberty puts adder_fa28 last, and at ss ngspice ranks adder_fatg, adder_famir, adder_fa28 from the slowest and the Liberty adder_fa28, adder_fatg, adder_famir. The runs did not look for the cause of the misses. The characterisation holds each table to ngspice at table points (signoff's arcs check, 5% or 2 ps), which does not cover a whole path whose slews and loads lie between them.

Tests
-----

tests/ripple.test holds the Liberty sum of a two-cell path of apsis_famir_1 at lumped loads (tests/cases/ripple) to a bilinear lookup worked by hand, a miss just past 5% and 2 ps in both senses, a miss printed with its size, the largest miss picked with the adders in either order, and failures naming the adder or stage for a missing deck, a garbled measurement line, a garbled STA result, an adder that the block does not hold and adder_kit's path through u_kit.fa0.xp/A, which the pattern leaves still. tests/patterns.test holds the count of 128, the chosen pattern among them, and refuses a 7-digit pattern and patterns with A3 = B3 = 1, with unequal A7 and B7, with CI at 1 and with a digit that is not binary.
