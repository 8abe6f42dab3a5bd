Supply-noise study
==================

Each static topology is built as an 8-bit ripple chain and driven through the same pattern set behind the rail impedance of the specification, on the extracted netlists at tt and ss. The chains are chain_kit (the kit composition of adder_kit, two sg13g2_xor2_1 and three sg13g2_nand2_1 per bit), chain_famir, chain_fa28, chain_fatg and chain_fapair (apsis_faeven_1 and apsis_faodd_1 alternating from an even cell at bit 0). chain_mcc comes with apsis_mcc4_1. signoff runs every chain as a [[bench]] at both corners, and the table at the end ranks them by bounce and by bounce times ripple.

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
   * - area_um2
     - sum of the chain's cell areas from the LEF SIZE, drivers left out

The last crossing of S7 is taken so that a glitch through half the supply before S7 settles does not count. In chain_kit the inverse pattern removes the generate of every bit at once, and S7 settles 223 ps (tt) and 359 ps (ss) after A0, so its ripple_ps is that of the forward step.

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

The bounce of chain_famir is replayed: the recorded current of chain and drivers drives the bare rail network as a PWL current source (bench/noise_post.tcl --replay). It must agree within 10%. The CI run of commit 31338bf gave 7.649 mV against 7.659 mV.

The charge of the forward ripple step is worked from the Liberty (bench/charge_sum.tcl). A unit-delay logic simulation of the drivers and the chain from the settled state before the step gives every net that rises and every output edge, with the input pin that fired it. The charge is the Liberty capacitance of the input pins on each rising net, plus the bench's 2 fF wiring and 5 fF loads, times the supply, plus the internal energy of every edge over the supply. The energy comes from the table of the arc whose ``when`` the other inputs meet, at 0.05 ns input slew and the net's load, held to the table's edges. It must agree within 30%. The table holds the figures of the CI run of commit 31338bf. In chain_famir the step fires 28 edges (the eight drivers, the carry of bit 0, the sum of bits 1 to 6 rising and then falling again, the carries of bits 1 to 6 and S7), which tests/noise.test holds.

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
     - 231.7
     - 233.0
     - 0.99
   * - chain_fa28
     - 234.5
     - 235.6
     - 1.00
   * - chain_fatg
     - 325.3
     - 286.3
     - 1.14
   * - chain_fapair
     - 216.3
     - 211.6
     - 1.02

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

bench/noise_table.tcl reads the values that signoff writes (build/signoff/apsis_carry/spec/values.csv) and writes the table below, each figure with its ratio to chain_kit at the same corner in brackets. It fails when chain_kit.errors is missing or not 0, because every ratio is taken to chain_kit. ``make noise`` runs it after the sign-off run into build/noise. The ranks count from the least bounce, or the least product of bounce and ripple, at each corner.

.. include:: noise_study_table.rst

Every chain settles to the right sum in every step at both corners. The kit composition has the largest bounce at both corners (9.87 mV at tt, 6.21 mV at ss) and the shortest ripple, and draws the most charge per addition. apsis_famir_1 has the least bounce at tt and apsis_faeven_1 with apsis_faodd_1 at ss, the two within 3% of each other, and the pair chain is the fastest of the library's chains. By bounce times ripple the kit composition ranks first at both corners, because its ripple is about a third shorter than the fastest of the library's chains.

The table does not hold chain_mcc, because apsis_mcc4_1 is not drawn. It holds one rail impedance and one wiring value, with every chain's drivers on its own rails. The ranking is a result for these, and the specification asserts none of it.
