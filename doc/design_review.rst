Design review
=============

The architecture was reviewed once before any design work, and four more reviews of the plan followed. This table holds every finding with the case that fails, the fix taken and the test or run that shows the fix. A finding whose part is not built yet names the test that will cover it, and that part stands in signoff/pending under the key given.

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
     - Built. char/characterise.tcl follows the fix, tests/characterise.test holds the scaled steps to 1% or 1 ps of a ten times finer step at the four grid corners and at the slowest slew into every load, a point whose shorter output edge spans fewer than ten steps runs again at a tenth of that edge, and doc/characterisation.rst gives the cost measured on the extracted apsis_famir_1 and the CI budget that follows from it. Commit 750b9e4 added the loads 0.004 and 0.01 pF to the kit's five, because the routed carry nets lie between 0.001 and 0.0234 pF (doc/characterisation.rst, section Load index), so the tables are 5x7 and the five cells took 6356 transients in its CI run, against 4576 in the CI run of commit bf6a32e.
   * - 2
     - The Manchester data arcs have no falling edge, because nothing recharges a node while CLK is low.
     - high
     - P, G and CI to CO are combinational_rise from a freshly precharged node, CO falls only through the CLK arc, and cells.tcl marks the single-edge groups.
     - Built. char/characterise.tcl measures each data arc of apsis_mcc4_1 as one rising edge after CLK fell and the side state evaluated, and char/liberty.tcl writes it as combinational_rise with rise tables only. signoff's liberty check passes the section at both corners, and its arcs check re-simulates every data arc within 5% or 2 ps (doc/characterisation.rst, section Results for apsis_mcc4_1).
   * - 3
     - adder_kit with sg13g2_dfrbp_1 arrives at 2.11 to 2.62 ns at the slow corner, against a 2.0 ns period.
     - high
     - 3.1 ns period at the slow corner with the slow Liberty in the flow, 2.0 ns reported at the typical corner, noise benches stepped every 6.0 ns.
     - Built for the first six adders (adder_famir, adder_fa28, adder_fatg, adder_fapair, adder_kit and adder_synth). block/constraint.sdc sets the 3.1 ns clock, the least period in steps of 0.1 ns at which the routed block meets setup and hold at ss with the committed Liberty. The flow runs with the slow Liberty, block/placement.tcl places each structural adder as a column, and block/timing.tcl fails ``make block`` when setup or hold at ss is negative. On commit ddbd7ed the routed block met setup by 0.087 ns (adder_fatg's path) and hold by 0.310 ns at ss, and setup by 0.176 ns at tt with 2.0 ns (doc/block.rst). The ripple comparison is built (doc/ripple.rst).
   * - 4
     - The contacted gate pitch is 0.51 um, not the 0.48 um site, so a 28-transistor adder cannot meet a 16-site binding row.
     - high
     - Gates at 0.51 um on the 5 nm grid and cell widths in whole sites. The binding area rows hold each cell to the kit composition it replaces, and the 60% targets are stretch rows.
     - Built. layout/row.tcl places columns at 0.51 um, tests/template.test holds every built cell to a whole number of sites, and ``signoff run signoff/apsis_carry.toml`` (signoff 1.6c, run of 2026-12-22 on commit 20ae109) passes area_apsis_famir_1 (18 sites, 8.64 um by 3.78 um, 32.66 um2 as the lvs figure, 40.04 um2 at the bounding box that the spec check measures, against 50.80 um2). On commit c9ad103 it passes area_apsis_fa28_1 as well (19 sites, 9.12 um by 3.78 um, 34.47 um2, 42.14 um2 at the bounding box). In the CI run of commit 76020b0 it passes area_apsis_fatg_1 (23 sites, 11.04 um by 3.78 um, 41.73 um2, 50.57 um2 at the bounding box). A first drawing at 27 sites measured 59.00 um2 at the bounding box in a signoff run before that commit, and the cell was redrawn to fit. In the CI run of commit bf6a32e it passes area_apsis_faeven_1 (16 sites, 7.68 um by 3.78 um, 29.03 um2, 35.82 um2 at the bounding box) and area_apsis_faodd_1 (18 sites, 8.64 um by 3.78 um, 32.66 um2, 40.04 um2 at the bounding box). The stretch rows dense_apsis_famir_1, dense_apsis_fa28_1, dense_apsis_fatg_1, dense_apsis_faeven_1 and dense_apsis_faodd_1 (30.48 um2) are missed. In the sign-off run of 2026-12-23 on the tree of commit e7df7e5 it passes area_apsis_ha_1 (11 sites, 5.28 um by 3.78 um, 19.96 um2, 25.29 um2 at the bounding box, against 27.22 um2), which set the half adder's static form (doc/characterisation.rst). The stretch rows dense_apsis_ha_1 (16.33 um2) and dense_apsis_xor2tg_1 (14.52 um2, 9 sites, 21.07 um2 at the bounding box) are missed.
   * - 5
     - A set_data_check from CLK falling cannot hold on the upper section's CI, and OpenSTA paired its edges a cycle apart.
     - high
     - No set_data_check. setup_falling on the falling edge of P, G and CI only, the evaluation timed as a half-cycle path through the CLK arcs, and an OpenSTA probe of the same-cycle pairing. If signoff cannot judge it, set_max_delay stands in under a 'tool:' row.
     - Built for the cell. The Liberty carries setup_falling fall_constraint tables on the nine pins, signoff notes them as not simulated, and the bench mcc_setup checks each at both corners with mcc_setup_misses at 0 (doc/manchester.rst). The OpenSTA probe comes with the routed block (``unbuilt:adder:adder_mcc``).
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
     - 3.1 ns period at ss with CLK high for 1.2 ns and low for 1.9 ns. The section is characterised and checked for 1.8 ns of evaluation, about 1.58 ns after setup.
     - Setup of adder_mcc in the routed block at ss (``unbuilt:adder:adder_mcc``).
   * - 10
     - Two Liberty files at the kit's format come to about 1.2 MB.
     - low
     - The budget states about 1 MB with 5x5 tables, still small enough to commit.
     - In commit 750b9e4 the committed Liberty holds five cells in 197 kB per corner on 5x7 tables, about 39.5 kB a cell, so eleven cells come to about 0.87 MB for both corners.
   * - 11
     - Input drivers fed from sources on global ground return their current through both rail inductors, and both rails ring by about 120 mV at the ripple step.
     - high
     - The drivers sit on the chain's rails behind their own current sense, and the sources are referenced to the chain's VSS.
     - Built for the static chains. Every deck of bench/chain.tcl has the drivers on the chain's rails behind Vdrivers and the sources on the chain's VSS, and the bounce of the CI run of commit 31338bf is 4.7 mV to 9.9 mV (doc/noise_study.rst). chain_mcc is not built (``unbuilt:bench:chain_mcc``).

Second review
-------------

The six cases were found by reading the plan, and each holds for it. Each rule below is the description that the part is built to, and each case is a row of signoff/pending until its part exists and shows it. Cases 1 to 5 are built, and case 6 waits for chain_mcc.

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
     - Built on the schematic. cdl/apsis_mcc4_1.cdl drives each pass transistor with T_k = P_k & !G_k, and the schematic bench (``tclsh bench/manchester.tcl schematic``) checks every CO against the function in a cycle with P1 = G1 = 1 and CO0 low and in every P and G code of each bit, at tt and ss. tests/manchester.test runs it and shows that a copy whose pass transistors are driven by P_k itself fails in that cycle (doc/manchester.rst). signoff's logic check passes the extracted cell at both corners but runs on a sample of the input vectors, so tests/manchester.test also runs the same bench on the extracted netlist at tt and ss (``-netlist``), with no wrong output in cycle p1g1 or any other.
   * - 2
     - block/ripple.tcl compares STA's path with a sum from the same Liberty tables at the same slews and loads, so a table 20% low would not show.
     - The ripple of each routed adder is measured in ngspice on its extracted cells with the SPEF wiring, and compared with (N-1) t_carry + t_sum at a stated slew and load.
     - Built. ``make ripple`` measures every structural adder in ngspice on the deck of OpenSTA's write_path_spice, with the extracted cells, the block's SPEF and the pattern of Example 7.1, at tt and ss on both edges, and prints the Liberty sum and STA's path beside it with every miss. doc/ripple.rst gives the table of the CI run of commit c2a51cf (2026-12-23, 8 cores), in which the Liberty sum misses the measurement by up to 7.4% (adder_fatg, ss, falling). The stage table of commit 750b9e4 traced that to the decks' temperature (27 C at ss) and to the load index, and in the CI run of that commit no library adder's sum falls short by more than 3.4% (adder_fapair, tt, falling), which the pair's input edges explain (doc/ripple.rst, section Where the shortfall lay).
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
     - Built. The characteriser's search and the bench mcc_setup judge a constraint by the same criterion, the bench at and 30% past each constraint at both corners, and mcc_setup_misses is 0 (doc/manchester.rst, section Setup bench).
   * - 6
     - chain_mcc is ranked by its delay from CLK falling, which leaves out the P and G generation and the precharge wait that the static chains' A0 to S7 includes.
     - The ranking delay of chain_mcc runs from A0 changing through the earliest CLK fall that precharge and P and G setup allow to S7, and CLK to S7 stays a column of its own.
     - ``unbuilt:case:mcc_ranking_delay``

Third review
------------

The third review read the plan of the ripple measurement and the noise benches, and the repairs of the earlier findings. It graded none of its findings, and each is built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 12
     - The path through u_kit.fa0.xp/A, which block/timing.tcl reports for adder_kit, is sensitised only with CI at 1. Under the pattern of Example 7.1 (A0 = B0 = 1, CI = 0) the A0 edge stops in the XOR, and the deck holds the nand of A and B, where the pattern generates the carry, at a constant level, so S7 never switches.
     - not graded
     - adder_kit's measured path, STA's path and the Liberty sum run through the bit-0 nand of A and B. A path that the pattern leaves still fails the run with the adder and the path named. The pair chain takes the true pattern at its ports.
     - Built. block/ripple.tcl measures adder_kit from u_kit.fa0.ng/A through u_kit.fa0.nc/Y to u_kit.fa7.xs/X, and tests/ripple.test shows that the first three stages of this path are u_kit.fa0.ng, u_kit.fa0.nc and u_kit.fa1.nt, and that the path through u_kit.fa0.xp/A fails, naming the adder and the path. A deck input held at a constant level that follows A0 under the pattern also fails the run. The input registers of adder_fapair take the same pattern as those of every other adder, and the CI run of commit c2a51cf measured all five structural adders on both edges at tt and ss (doc/ripple.rst).
   * - 13
     - chain_kit_errors is a binding row (max 0), and signoff refuses a binding row on a bench that holds kit cells only, so the row can never pass and the noise table's reference figures never reach spec/values.csv.
     - not graded
     - chain_kit_errors is a stretch row, and bench/noise_table.tcl fails when chain_kit.errors is missing or not 0. No library cell is put into the kit bench.
     - Built. signoff/apsis_carry.limits.toml holds chain_kit_errors as a stretch row with max 0 since commit db4494a, and tests/noise.test shows that the noise table fails with a chain_kit.errors of 1 and with a values file that lacks it. bench/chain_kit.sp holds kit cells only, and the CI run of commit 31338bf gave no error in chain_kit at either corner (doc/noise_study.rst).
   * - 14
     - A chain bench takes 3 to 5 minutes a run on one core at reltol 1e-4 and a 2 ps step, so five chains at two corners take 15 to 25 minutes on two cores of a 25-minute stage that also holds the checks of eleven cells. A bounce replay written as a bench of its own cannot read another run's current, because signoff runs benches side by side and empties its folder.
     - not graded
     - One chain run at ss must take about 90 s on one core, with its step held to a run at a ten times finer step outside CI. The replay runs in the post script of the run whose current it replays, and the ripple decks get a budget line of their own (3 minutes).
     - Built for the static chains. At the 20 ps maximum step chain_famir at ss took 43 s on one core, against 327 s at 2 ps with every figure within 1.9%, and each chain took 41 s to 59 s at ss under ``signoff sim`` (doc/noise_study.rst). signoff/apsis_carry.toml runs the replay in the post script of chain_famir (bench/noise_post.tcl with --replay). .ci/run times the ripple decks as a stage of their own, and ``make ripple`` took 38.6 s held to two cores (doc/ripple.rst).
   * - 15
     - ripple_ps taken on the step back from the ripple pattern, where every bit kills its own carry, reads about two stages (about 0.4 ns against 1.48 ns at tt for adder_famir), and nothing compares it. The charge sum covers one ripple step while q_add_fc is the mean over about twenty steps, most of which switch one bit-0 input, so a 30% check fails on every run.
     - not graded
     - ripple_ps is measured on the forward steps only and held within 25% of the routed adder's ripple. The bench prints q_ripple_fc, the net charge of the forward ripple step, and the charge sum is held to it.
     - Built. bench/noise_post.tcl takes ripple_ps as the larger of the forward steps of the ripple pattern and of its inverse and prints q_ripple_fc. Every chain's post script holds the sum of bench/charge_sum.tcl to q_ripple_fc within 30% at tt, and bench/noise_table.tcl holds each chain's ripple_ps at tt within 25% of the forward ripple that ``make ripple`` measures on the routed adder. tests/noise.test holds the choice of the forward step, the limits of the second calculations and the 25% limit. In the CI run of commit 31338bf the ripple ratios ran from 0.90 (chain_kit) to 1.11 (chain_fa28) (doc/noise_study.rst).
   * - 16
     - The ripple target measures adder_fatg and adder_fapair and fails on a missing adder, so taken before those cells are in the block it can neither pass nor skip them.
     - not graded
     - The ripple measurement and the noise benches are taken after apsis_fatg_1 and the pair have landed.
     - Built in that order. apsis_fatg_1 came with commit 76020b0 and the pair with commit bf6a32e, before the ripple measurement (commit c2a51cf) and the noise benches (commit 31338bf). tests/ripple.test shows that an adder that the block does not hold fails, naming it.

The third review also noted that block/dont_touch.tcl used the Verilog reader of block/netlist_check.tcl. Both moved to the Yosys description of block/structure.tcl in commit 0378fb4, and tests/block.test checks the marks that dont_touch.tcl sets.

Fourth review
-------------

The fourth review worked the Manchester section, the Elmore model and its bench, adder_mcc and chain_mcc through cases at ss. Rows 17, 19, 20 and 21 are built with the section, and row 18 waits for chain_mcc.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 17
     - With the precharge PMOS of node 2 removed, a discharged node 2 is recharged through the pass transistor of node 3 when P3 = 1 and then pulled to VDD by the keeper, or from node 1 when P2 = 1, so CO2 stays correct. Only P2 = P3 = G2 = 0 after a discharge shows the fault (64 of 512 code pairs), and from a DC start with CLK high node 2 sits at VDD.
     - high
     - mcc4_cut_precharge cuts carry node 2 in two, with its pass transistors and G pull-down on one side and its precharge PMOS, keeper and inverter on the other, so every code that should raise CO2 fails. If signoff's logic check still does not catch it, the fault stays in as a listed miss, and the smallest check of the project's own stands in.
     - Built. tests/faults/mcc4_cut_precharge.patch splits N2 into N2 and N2X in the schematic and the layout alike, the faulty cell passes LVS, and signoff's faults check reports the logic check catching it (doc/manchester.rst, section Faults).
   * - 18
     - The inverse pattern (A = 11111110, B = 10000000, CI = 1) gives P0 = G0 = 0, so no carry node below bit 7 discharges. S7 falls in precharge about 1 ns before CLK falls, and a measurement from CLK falling to S7 finds no edge or the edge of a later step.
     - medium
     - chain_mcc runs a carry-in ripple (CI = 1, A = 01111111, B = 00000000) in place of the inverse pattern. Its ripple_ps still runs from CLK falling to S7 (row 8), and ranking_ps, from A0 through the earliest allowed CLK fall to S7, is a stretch row of its own by which chain_mcc is ranked.
     - chain_mcc in signoff (``unbuilt:bench:chain_mcc``, ``apsis_carry:spec:chain_mcc_errors``) and the ranking delay (``unbuilt:case:mcc_ranking_delay``). signoff/apsis_carry.limits.toml already holds chain_mcc_ripple and chain_mcc_ranking as stretch rows.
   * - 19
     - The capacitors of the extracted netlist hold the wiring only (row 7), well under 1 fF on a carry node, while the devices of a probe section put 4.6 fF on node 1 at ss. The model's delay then comes out several times short, and mcc_ratio measures the missing device charge.
     - medium
     - Each C_i is the charge over the swing on that carry node of the extracted netlist in ngspice, devices and wiring together, and the ngspice delay is taken to the 50% point of carry node 3, without the CO3 inverter.
     - Built. The bench elmore measures each node's capacitance as charge over swing on the extracted cell and the delay to N3's 50% point, at both corners, and prints mcc_elmore_ratio as a stretch row (doc/manchester.rst, section Elmore bench).
   * - 20
     - With CLK low and every data input low, the DC operating point at ss puts node 0 at 0.46 V and CO0 at 1.06 V, a wrong output, and draws 1.70 uA against 24.5 nA in the same state reached through a precharge. Half of the section's 1,024 states have CLK low.
     - low
     - The leakage of a dynamic cell is read in each state at the end of a precharge and an evaluation, and a reading whose outputs disagree with the function is refused.
     - Built. char/characterise.tcl reads each listed state of apsis_mcc4_1 as the mean over the last 0.5 ns of a 1.2 ns precharge and of a 4.0 ns evaluation, and refuses a reading whose outputs disagree with the function (tests/characterise.test, leakage-refused). A first reading at the end of a 1.8 ns evaluation was still falling at ss, because CLK's fall lifts the precharged nodes over the supply and the keepers return that charge slowly, and signoff's arcs check failed it; at 4.0 ns every leakage item passes (doc/characterisation.rst).
   * - 21
     - Nine setup_falling tables on a 4 by 4 grid at about ten bisection steps a point add 1,440 transients a corner to the section's 800. That takes 8 to 25 minutes on two cores against the 10-minute line, and at the upper end CI runs about 68 minutes.
     - low
     - The constraint runs are counted, their grid and the bisection's start (the neighbouring point's result) are chosen to fit the stage, and the first characterisation of the section times them.
     - Built. The constraints take a 3 by 3 grid (0.0186, 0.3294 and 2.5074 ns on both pins), walked so that each search starts from its neighbour's result, at a 10 ps step and 1 ps resolution. doc/characterisation.rst (section Cost and CI budget) gives their transient count and time beside the stage's line.

The fourth review also noted two points. A setup_falling constraint can be negative (P0 may fall 0.12 to 0.15 ns after CLK falls at ss in its probe), so bench/mcc_setup.sp moves the edge later by 30% of the constraint's magnitude and never multiplies it. Every constraint of the extracted section is negative at the bench's point (doc/manchester.rst). OpenSTA marks the CO pins, the upper CI, the sum XOR outputs and the sum registers' D pins of adder_mcc as clock network, so block/timing.tcl must report those paths with -format full_clock_expanded (``unbuilt:adder:adder_mcc``).

Fifth review
------------

The fifth review worked adder_mcc, chain_mcc, the drive-2 chains, the datasheets and the budget against the project as built at commit 3c4ca50. Row 22 is built with apsis_mcc4_1, and rows 23 to 25 wait for chain_mcc and adder_mcc.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 32 30

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 22
     - Enumerating every sensitising state of apsis_mcc4_1's 28 groups gives 2,674 states, 8,022 search transients a corner before the grid, and the CI run would take about 84 minutes.
     - high
     - cells.tcl lists each group's side states, with the pins outside the output's logic low and the discharge paths that bound each arc, and pin capacitance and leakage take the same lists.
     - Built. cells.tcl lists 83 states over the 28 groups, and char/characterise.tcl refuses a dynamic group without a list and a listed state that does not sensitise its arc (tests/characterise.test, listed-*). Each state of an arc to CO0 to CO2 is also listed with the propagates above the output high, because a probe of the schematic showed CLK to CO0 15% slower at ss with P1 to P3 high, which the review's list alone would have left out of the tables. The stage's time on two cores is in doc/characterisation.rst.
   * - 23
     - chain_mcc drops the step into all ones, which sets the largest bounce of every static chain and discharges every node of the section.
     - high
     - chain_mcc runs every input state of the static chains and adds the carry-in ripple and its step back.
     - ``unbuilt:bench:chain_mcc``
   * - 24
     - chain_mcc's charge check adds the precharge of the forward step's discharged nodes to the forward step, where it is drawn in the step back.
     - medium
     - The check compares the forward step and the step back together, with both steps' Liberty charge, the clock pins' charge for both and the node term once.
     - ``unbuilt:bench:chain_mcc``
   * - 25
     - chain_mcc's ranking delay and adder_mcc's disagree, and neither bounds the adder.
     - medium
     - One definition for both, from A0 to the later of the precharge of a fully discharged section to 90% and the last P or G to settle plus its setup_falling constraint, plus the ripple from CLK falling to S7.
     - ``unbuilt:case:mcc_ranking_delay``, ``unbuilt:adder:adder_mcc``
