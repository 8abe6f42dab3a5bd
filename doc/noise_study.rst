Supply-noise study
==================

Each static topology is built as an 8-bit ripple chain and driven through the same pattern set behind the rail impedance of the specification, on the extracted netlists at tt and ss. The chains are chain_kit (the kit composition of adder_kit, two sg13g2_xor2_1 and three sg13g2_nand2_1 per bit), chain_famir, chain_fa28, chain_fatg and chain_fapair (apsis_faeven_1 and apsis_faodd_1 alternating from an even cell at bit 0). chain_mcc comes with apsis_mcc4_1. signoff runs every chain as a [[bench]] at both corners, and the table at the end ranks them by bounce over the whole run and over the ripple steps, and by each of the two times ripple.

Benches
-------

bench/chain.tcl writes bench/chain_NAME.sp for every chain, and tests/noise.test holds the committed decks to what it writes. Every deck has the same parts.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - value
   * - rails
     - 1 Ohm and 1 nH from the ideal supply to the chain's VDD, and the same from ground to the chain's VSS
   * - decoupling
     - 10 pF with 1 Ohm in series, between the chain's VDD and VSS
   * - drivers
     - one sg13g2_inv_1 on every input (A0 to A7, B0 to B7, CI), on the chain's rails behind their own 0 V sense
   * - stimulus
     - PWL sources at the drivers' inputs with 50 ps edges, referenced to the chain's VSS node
   * - loads
     - 5 fF on every sum and on the carry out, 2 fF of wiring on every carry between two cells
   * - senses
     - Vchain from the rail to the chain's VDD and Vdrivers from the rail to the drivers' VDD
   * - simulation
     - reltol 1e-4, a 20 ps maximum step, one thread
   * - pattern steps
     - 20 steps of 6.0 ns: bit 0 through the eight codes of A, B and CI in Gray order and back with the other bits at 0 (15 steps), the ripple pattern of Example 7.1 from 0 and back, and its inverse from all ones and back

ngspice gives a 0 V source's current as positive when it flows into the source's + node. Both senses have their + node on the rail, so each reports the current that its side draws from VDD. The post script fails when either sense draws no net charge over the run, which is what a reversed or open sense shows, because the rail's ringing then passes for the current.

Figures
-------

bench/noise_post.tcl reads the deck's wrdata output (chain.dat) and prints the figures as name = number. The current is the sum of both senses.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - figure
     - definition
   * - errors
     - sum and carry bits off their rail by more than 10% of the supply 0.1 ns before the end of each step
   * - ripple_ps
     - from the 50% point of A0 to the last 50% crossing of S7 in the step, the larger of the forward steps of the ripple pattern and of its inverse (both also printed)
   * - q_ripple_fc
     - net charge of the forward step of the ripple pattern
   * - i_peak_ma
     - largest current
   * - didt_peak_ma_per_ns
     - largest slope of the current after a 10 ps moving average on a 1 ps grid
   * - q_add_fc, energy_add_fj
     - net charge over a step, mean over the 20 steps, and the same times the supply
   * - bounce_mv
     - largest deviation of the chain's VDD from the supply and of its VSS from ground
   * - bounce_ripple_mv
     - the same, in the forward steps of the ripple pattern and of its inverse only
   * - area_um2
     - placement area of the chain's cells, drivers left out

The last crossing of S7 is taken so that a glitch through half the supply before S7 settles does not count. In chain_kit the inverse pattern removes the generate of every bit at once, and S7 settles 223 ps (tt) and 359 ps (ss) after A0, so its ripple_ps is that of the forward step.

bounce_mv is taken over all 20 steps, and the step into all ones switches every input, driver and cell at once. bounce_ripple_mv is taken over the two steps in which ripple_ps is timed, each from its start to the start of the next step, so it compares the chains on the supply noise of a carry that ripples through all eight bits. A step's edge that falls between two samples takes the value interpolated there.

area_um2 adds up the width times the height of the SIZE in each cell's LEF, the library's own or the kit's, which is the cell's outline in a row. apsis_famir_1 is 8.64 um by 3.78 um there. It is not the area that the specification's rows area_apsis_famir_1 and the like judge. signoff takes CELL.area_um2 for those rows from the bounding box of the cell's drawing, which takes in the NWell beyond both sides and the top of the outline and the half of each rail that lies outside it, so it is larger than the placement area.

Step and cost
-------------

The maximum step was set from one run of chain_famir at ss on one core with the deck's own lines under a header of the kit's models, run directly in ngspice on the working tree after commit c2a51cf (2026-12-23), beside a CI run on the same machine. The decks have not changed since.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 15

   * - figure
     - 20 ps step
     - 2 ps step
     - difference
   * - ripple_ps
     - 2345.08
     - 2343.19
     - 0.08%
   * - q_ripple_fc
     - 207.688
     - 207.804
     - 0.06%
   * - i_peak_ma
     - 1.5780
     - 1.5674
     - 0.7%
   * - didt_peak_ma_per_ns
     - 55.956
     - 57.061
     - 1.9%
   * - q_add_fc
     - 58.829
     - 58.835
     - 0.01%
   * - bounce_mv
     - 4.717
     - 4.738
     - 0.4%
   * - run time
     - 43 s
     - 327 s
     -

Under ``signoff sim`` each chain took 41 s to 59 s at ss with other runs on the machine. The signoff run of the working tree after commit ad4fcf1 took 117 s on 8 cores with the ten bench runs, and the signoff stage of the CI run of commit 31338bf 152 s on 8 cores, the noise table included.

Second calculations
-------------------

Each runs in CI at tt, and a disagreement fails the bench's post script.

The bounce of chain_famir is replayed: the recorded current of chain and drivers drives the bare rail network as a PWL current source (bench/noise_post.tcl --replay). It must agree within 10%. The CI run of commit 31338bf gave 7.649 mV against 7.659 mV. The CI run of commit 750b9e4 gave the same. bounce_ripple_mv reads the same rail columns over two steps, and tests/noise.test holds it to values worked by hand on a stored waveform with a deviation just outside the two steps, one inside each, and a step's edge between two samples.

The charge of the forward ripple step is worked from the Liberty (bench/charge_sum.tcl). A unit-delay logic simulation of the drivers and the chain from the settled state before the step gives every net that rises and every output edge, with the input pin that fired it. The charge is the Liberty capacitance of the input pins on each rising net, plus the bench's 2 fF wiring and 5 fF loads, times the supply, plus the internal energy of every edge over the supply. The energy comes from the table of the arc whose ``when`` the other inputs meet, at 0.05 ns input slew and the net's load, held to the table's edges. It must agree within 30%. The table holds the figures of the CI run of commit 750b9e4, whose Liberty holds the loads 0.004 and 0.01 pF, and the CI run of commit 31338bf gave the same q_ripple_fc and sums 0 to 0.7 fC lower. In chain_famir the step fires 28 edges (the eight drivers, the carry of bit 0, the sum of bits 1 to 6 rising and then falling again, the carries of bits 1 to 6 and S7), which tests/noise.test holds.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 15

   * - chain
     - from the Liberty (fC)
     - q_ripple_fc (fC)
     - ratio
   * - chain_kit
     - 374.8
     - 302.2
     - 1.24
   * - chain_famir
     - 232.2
     - 233.0
     - 1.00
   * - chain_fa28
     - 235.0
     - 235.6
     - 1.00
   * - chain_fatg
     - 325.7
     - 286.3
     - 1.14
   * - chain_fapair
     - 217.0
     - 211.6
     - 1.03

The unit-delay simulation counts every glitch that a real chain may filter, which is where the kit composition's sum lies furthest above the bench. bench/noise_table.tcl holds each chain's ripple_ps at tt within 25% of the same adder's forward ripple in the routed block (Ripple of the routed adders). The chains carry 2 fF on each carry where the routed adders carry their own wiring.

.. list-table::
   :header-rows: 1
   :widths: 20 20 25 15

   * - chain
     - ripple_ps at tt
     - routed adder, forward
     - ratio
   * - chain_kit
     - 921.6
     - 1027.9
     - 0.90
   * - chain_famir
     - 1440.7
     - 1369.6
     - 1.05
   * - chain_fa28
     - 1469.3
     - 1325.1
     - 1.11
   * - chain_fatg
     - 1386.2
     - 1297.0
     - 1.07
   * - chain_fapair
     - 1330.0
     - 1213.8
     - 1.10

Results
-------

bench/noise_table.tcl reads the values that signoff writes (build/signoff/apsis_carry/spec/values.csv) and writes the table below, each figure with its ratio to chain_kit at the same corner in brackets. It fails when chain_kit.errors is missing or not 0, because every ratio is taken to chain_kit. ``make noise`` runs it after the sign-off run into build/noise. Four ranks count from the least at each corner, by bounce, by bounce_ripple, by bounce times ripple and by bounce_ripple times ripple. The table reports them, and no check asserts them.

.. include:: noise_study_table.rst

The table is that of the sign-off run in the CI run of commit 750b9e4. The benches' figures other than bounce_ripple_mv are those of the CI run of commit 31338bf, because neither the benches nor the extracted cells changed. Every chain settles to the right sum in every step at both corners. The kit composition has the largest bounce at both corners (9.87 mV at tt, 6.21 mV at ss) and the shortest ripple, and draws the most charge per addition. apsis_famir_1 has the least bounce at tt and apsis_faeven_1 with apsis_faodd_1 at ss, the two within 3% of each other, and the pair chain is the fastest of the library's chains. By bounce times ripple the kit composition ranks first at both corners, because its ripple is about a third shorter than the fastest of the library's chains.

Over the ripple steps alone the library's chains lie within 1.6% of each other at tt (3.77 to 3.83 mV) and within 6.4% at ss (2.49 to 2.65 mV), and the kit composition's bounce_ripple_mv is 1.4 times the largest of theirs at tt and 1.5 times at ss. Its largest deviation in those steps comes in the step into the inverse pattern (5.38 mV at tt against 4.45 mV in the forward ripple step), and the library's chains see theirs in the forward ripple step. By bounce_ripple times ripple the kit composition still ranks first at tt, and at ss the pair chain ranks first and apsis_fatg_1 second, ahead of the kit composition. The library's chains differ there by 0.2% to 1.0% from one rank to the next, against the 0.4% by which the step study moved the bounce, so their order at tt is not firm.

The table does not hold chain_mcc, because apsis_mcc4_1 is not drawn. It holds one rail impedance and one wiring value, with every chain's drivers on its own rails. The ranking is a result for these, and the specification asserts none of it.
