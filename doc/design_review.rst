Design review
=============

The architecture was reviewed once before any design work, and a second review of the plan followed. This table holds every finding with the case that fails, the fix taken and the test or run that shows the fix. A finding whose part is not built yet names the test that will cover it, and that part stands in signoff/pending under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The characterisation budget assumed 30 to 60 ms per transient, and kit compositions took 0.11 to 0.51 s, so CI would run more than an hour.
     - high
     - 5x5 grids from the kit's index, side states searched at three grid points, ``alter`` on the load and the PWL source, scaled stop time and step held to 1% or 1 ps of a ten times finer run, one thread per ngspice process.
     - Built. char/characterise.tcl follows the fix, tests/characterise.test holds the scaled steps to 1% or 1 ps of a ten times finer step at the four grid corners, and doc/characterisation.rst gives the cost measured on the extracted apsis_famir_1 and the CI budget that follows from it.
   * - 2
     - The Manchester data arcs have no falling edge, because nothing recharges a node while CLK is low.
     - high
     - P, G and CI to CO are combinational_rise from a freshly precharged node, CO falls only through the CLK arc, and cells.tcl marks the single-edge groups.
     - signoff's liberty and arcs checks on apsis_mcc4_1 (``unbuilt:cell:apsis_mcc4_1``). cells.tcl has the ``edges`` key for single-edge groups and char/liberty.tcl writes them as combinational_rise with rise tables only, but no cell uses it yet.
   * - 3
     - adder_kit with sg13g2_dfrbp_1 arrives at 2.11 to 2.62 ns at the slow corner, against a 2.0 ns period.
     - high
     - 3.0 ns period at the slow corner with the slow Liberty in the flow, 2.0 ns reported at the typical corner, noise benches stepped every 6.0 ns.
     - Built for the first six adders (adder_famir, adder_fa28, adder_fatg, adder_fapair, adder_kit and adder_synth). block/constraint.sdc sets the 3.0 ns clock, the flow runs with the slow Liberty, and block/timing.tcl fails ``make block`` when setup or hold at ss is negative. On commit c9ad103 the routed block met setup by 0.036 ns (adder_fa28's path) and hold by 0.324 ns at ss, and adder_kit's own path met setup by 0.433 ns. At tt with 2.0 ns the setup slack was 0.174 ns (doc/block.rst). With adder_fatg added, the CI run of commit 76020b0 met setup by 0.022 ns (adder_fatg's path) and hold by 0.234 ns at ss, and setup by 0.179 ns at tt. With adder_fapair added, the die grew to 190 um and block/io.tcl placed the pins in bit order, and the CI run of commit bf6a32e met setup by 0.031 ns (adder_fatg's path) and hold by 0.281 ns at ss, and setup by 0.197 ns at tt. The ripple comparison stays open (``unbuilt:study:ripple``).
   * - 4
     - The contacted gate pitch is 0.51 um, not the 0.48 um site, so a 28-transistor adder cannot meet a 16-site binding row.
     - high
     - Gates at 0.51 um on the 5 nm grid and cell widths in whole sites. The binding area rows hold each cell to the kit composition it replaces, and the 60% targets are stretch rows.
     - Built. layout/row.tcl places columns at 0.51 um, tests/template.test holds every built cell to a whole number of sites, and ``signoff run signoff/apsis_carry.toml`` (signoff 1.6c, run of 2026-12-22 on commit 20ae109) passes area_apsis_famir_1 (18 sites, 8.64 um by 3.78 um, 32.66 um2 as the lvs figure, 40.04 um2 at the bounding box that the spec check measures, against 50.80 um2). On commit c9ad103 it passes area_apsis_fa28_1 as well (19 sites, 9.12 um by 3.78 um, 34.47 um2, 42.14 um2 at the bounding box). In the CI run of commit 76020b0 it passes area_apsis_fatg_1 (23 sites, 11.04 um by 3.78 um, 41.73 um2, 50.57 um2 at the bounding box). A first drawing at 27 sites measured 59.00 um2 at the bounding box in a signoff run before that commit, and the cell was redrawn to fit. In the CI run of commit bf6a32e it passes area_apsis_faeven_1 (16 sites, 7.68 um by 3.78 um, 29.03 um2, 35.82 um2 at the bounding box) and area_apsis_faodd_1 (18 sites, 8.64 um by 3.78 um, 32.66 um2, 40.04 um2 at the bounding box). The stretch rows dense_apsis_famir_1, dense_apsis_fa28_1, dense_apsis_fatg_1, dense_apsis_faeven_1 and dense_apsis_faodd_1 (30.48 um2) are missed.
   * - 5
     - A set_data_check from CLK falling cannot hold on the upper section's CI, and OpenSTA paired its edges a cycle apart.
     - high
     - No set_data_check. setup_falling on the falling edge of P, G and CI only, the evaluation timed as a half-cycle path through the CLK arcs, and an OpenSTA probe of the same-cycle pairing. If signoff cannot judge it, set_max_delay stands in under a 'tool:' row.
     - bench/mcc_setup.sp at both corners and the probe in the routed block (``unbuilt:bench:mcc_setup``, ``unbuilt:adder:adder_mcc``).
   * - 6
     - With 10 pF of decoupling on the chain side, R I + L di/dt is 5 to 27 times the simulated bounce, the loop rings across 2.0 ns steps and 1 mV sits at the default reltol.
     - medium
     - 1 Ohm and 1 nH per rail, 1 Ohm in series with the decoupling, 6.0 ns step, reltol 1e-4, and the recorded chain current replayed into the bare rail network within 10%.
     - Built for the static chains. bench/chain.tcl writes the rail network, decoupling, step and reltol into every deck, and the post script of chain_famir replays its current at tt. The CI run of commit 31338bf gave 7.649 mV replayed against 7.659 mV (doc/noise_study.rst). chain_mcc is not built (``unbuilt:bench:chain_mcc``).
   * - 7
     - The extracted netlist of sg13g2_xor2_1 holds 0.80 fF on pin A against 5.75 fF in the Liberty, so a charge sum from the netlist comes to about 0.45 of the charge.
     - medium
     - The charge of one ripple step is summed from the Liberty's input capacitance of every rising pin, the wiring and the loads, plus the internal energy of every arc that fires, within 30%.
     - Built. bench/charge_sum.tcl sums the forward ripple step from the Liberty, and every chain's post script holds it to q_ripple_fc at tt within 30%. In the CI run of commit 31338bf the ratios ran from 0.99 (chain_famir) to 1.24 (chain_kit), and tests/noise.test holds the lookup and the arcs that fire (doc/noise_study.rst).
   * - 8
     - chain_mcc's ripple from A0 includes the precharge phase, which STA's data-arc path does not.
     - medium
     - ripple_ps of chain_mcc runs from the falling CLK edge to S7, with setup_margin_ps reported apart. The second review's case 6 adds a ranking delay over the whole addition.
     - The ripple comparison is built for the static adders (doc/ripple.rst). chain_mcc is not (``unbuilt:bench:chain_mcc``).
   * - 9
     - An 8-bit Manchester chain took 1.02 ns from CLK falling to S7 at ss, against 0.81 ns left of a 1.0 ns low phase.
     - medium
     - 3.0 ns period with CLK high for 1.2 ns and low for 1.8 ns, about 1.58 ns for evaluation after setup.
     - Setup of adder_mcc in the routed block at ss (``unbuilt:adder:adder_mcc``).
   * - 10
     - Two Liberty files at the kit's format come to about 1.2 MB.
     - low
     - The budget states about 1 MB with 5x5 tables, still small enough to commit.
     - The committed Liberty holds one cell in 34.6 kB per corner, so eleven cells of this size come to about 0.76 MB for both corners (doc/characterisation.rst).
   * - 11
     - Input drivers fed from sources on global ground return their current through both rail inductors, and both rails ring by about 120 mV at the ripple step.
     - high
     - The drivers sit on the chain's rails behind their own current sense, and the sources are referenced to the chain's VSS.
     - Built for the static chains. Every deck of bench/chain.tcl has the drivers on the chain's rails behind Vdrivers and the sources on the chain's VSS, and the bounce of the CI run of commit 31338bf is 4.7 mV to 9.9 mV (doc/noise_study.rst). chain_mcc is not built (``unbuilt:bench:chain_mcc``).

Second review
-------------

The six cases were found by reading the plan, and each holds for it. Each rule below is the description that the part is built to, and each case is a row of signoff/pending until its part exists and shows it. Case 4 is built with the routed block. The others concern parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - case
     - failing case
     - rule for the part
     - pending row, or what shows the rule
   * - 1
     - With P1 = G1 = 1 in apsis_mcc4_1, G1 discharges node 1 and the P1 pass transistor then discharges node 0, so CO0 rises although G0 | P0 & CI is 0.
     - Each pass transistor is driven by P_k and not G_k inside the cell, so the stated function holds for every input, and a logic case with P1 = G1 = 1 shows CO0 low.
     - ``unbuilt:case:mcc4_backward_conduction``
   * - 2
     - block/ripple.tcl compares STA's path with a sum from the same Liberty tables at the same slews and loads, so a table 20% low would not show.
     - The ripple of each routed adder is measured in ngspice on its extracted cells with the SPEF wiring, and compared with (N-1) t_carry + t_sum at a stated slew and load.
     - Built. ``make ripple`` measures every structural adder in ngspice on the deck of OpenSTA's write_path_spice, with the extracted cells, the block's SPEF and the pattern of Example 7.1, at tt and ss on both edges, and prints the Liberty sum and STA's path beside it with every miss. doc/ripple.rst gives the table of the CI run of commit c2a51cf (2026-12-23, 8 cores), in which the Liberty sum misses the measurement by up to 7.4% (adder_fatg, ss, falling).
   * - 3
     - Only the chain's current sense is measured, so the charge that the bench drivers put into the input gates of apsis_famir_1 is free while apsis_faodd_1 pays for its own input inverters.
     - Current, di/dt, charge and energy are taken from the sum of the chain and driver senses, with the same drivers in every chain, and the bounce replay uses that sum.
     - Built. bench/chain.tcl gives every chain the same sg13g2_inv_1 drivers behind their own sense, and bench/noise_post.tcl takes every figure and the bounce replay from the sum of both senses and fails when either sense draws no net charge over the run (doc/noise_study.rst).
   * - 4
     - The full adders share pins and function, so the flow's repair can swap one topology for another in a structural adder, which still passes DRC, LVS and timing.
     - dont_touch on the cells and carry nets of every structural adder through placement, CTS and routing, and the build fails when a routed adder's cell types differ from its source.
     - Built. block/dont_touch.tcl marks the cells and nets of every structural adder after synthesis, and block/netlist_check.tcl fails ``make block`` when the routed database differs from the source as Yosys reads it, in an adder's cells and inner nets or in the nets that join it to its registers. tests/block.test shows that a full adder swapped for apsis_fa28_1, a buffer on a carry net, a resized kit gate and a bit moved at an adder's input each fail (doc/block.rst).
   * - 5
     - A G3 falling at the setup_falling limit can lift the lower CO3 to about half the supply and discharge the upper section's node 0 for good, although the section's own result is right.
     - The limit is the latest fall for which every CO that should stay low remains below 10% of the supply throughout evaluation, and bench/mcc_setup.sp uses the same criterion.
     - ``unbuilt:case:mcc_setup_glitch``, ``unbuilt:bench:mcc_setup``
   * - 6
     - chain_mcc is ranked by its delay from CLK falling, which leaves out the P and G generation and the precharge wait that the static chains' A0 to S7 includes.
     - The ranking delay of chain_mcc runs from A0 changing through the earliest CLK fall that precharge and P and G setup allow to S7, and CLK to S7 stays a column of its own.
     - ``unbuilt:case:mcc_ranking_delay``
