Manchester carry-chain section
==============================

apsis_mcc4_1 is the four-bit section of the dynamic Manchester carry chain (Digital Integrated Circuits, Section 7.3.2, Fig. 7.11). Its schematic, cdl/apsis_mcc4_1.cdl, is written by hand and sized with the Elmore model of Eq. 7.7, which model/elmore.tcl evaluates. layout/apsis_mcc4_1.tcl draws it in 45 sites, and it is characterised at tt and ss like the static cells (doc/characterisation.rst, section Results for apsis_mcc4_1). The sections Circuit to Sizes chosen by probes give the schematic's figures with the kit's PSP models, and the sections from Layout on give those of the extracted cell.

Circuit
-------

Each of the four carry nodes N0 to N3 is precharged to VDD while CLK is high and is discharged during evaluation when its G is high, or when its P is high and the node below is low. The chain's input node NI is discharged by CI. CLK drives one inverter inside the cell, whose output CLKN drives the five precharge PMOS and the evaluation foot, so the section precharges while CLK is high and has a single clock pin. An inverter on each carry node gives the true carry, and a weak PMOS keeper fed back from that inverter holds the node high.

.. list-table::
   :header-rows: 1
   :widths: 12 10 50

   * - pin
     - direction
     - function
   * - CLK
     - input
     - precharge while high, evaluate while low
   * - CI
     - input
     - carry into bit 0
   * - P0 to P3
     - input
     - propagate of each bit
   * - G0 to G3
     - input
     - generate of each bit
   * - CO0 to CO3
     - output
     - CO_k = !CLK & (G_k | P_k & C_k-1), with C_-1 = CI

Each pass transistor is driven by T_k = P_k & !G_k, formed by an inverter and a NOR2 per bit. A pass transistor driven by P_k itself would let G_k, with P_k = G_k = 1, discharge the node below through it, and CO_k-1 would rise although its function is 0 (second review, case 1). Every input pin drives gates only.

.. list-table::
   :header-rows: 1
   :widths: 24 34 24

   * - group
     - devices
     - width (um)
   * - clock inverter
     - CLK to CLKN
     - 0.42 / 0.62
   * - evaluation foot
     - FOOT to VSS, gate CLKN
     - 2 x 0.81
   * - carry-in pull-down
     - NI to FOOT, gate CI
     - 2 x 0.58
   * - pass transistors
     - bit 0 to 3, gate T_k
     - 0.82, 0.59, 0.42, 0.30
   * - generate pull-downs
     - bit 0 to 3 to FOOT, gate G_k
     - 0.82, 0.59, 0.42, 0.30
   * - precharge
     - NI, N0 to N3, gate CLKN
     - 0.30 each
   * - keepers
     - N0 to N3, gate CO_k, length 0.50 um
     - 0.15 each
   * - propagate gating
     - inverter P_k to PN_k, NOR2 of PN_k and G_k
     - 0.30 / 0.42
   * - output inverters
     - N_k to CO_k
     - 0.30 / 0.62

The chain's input node is precharged as well. Without that PMOS, NI stays low after an evaluation with CI high, and a P0 that rises during the next evaluation shares node 0's charge with it. In a probe at ss (2026-12-23, the committed schematic without that PMOS) node 0 fell to 1.016 V in that sequence, against 1.079 V with it, and NI sat between 0.04 V and -0.08 V when CLK fell.

Elmore model
------------

model/elmore.tcl evaluates Eq. 7.7, t_p = 0.69 sum C_i (R_1 + ... + R_i), for a chain of N nodes given R_i and C_i, with node 1 next to the discharging device. For progressive sizing from a minimum device at the output (C_i = k C_i+1, R_i = R_i+1 / k) it gives each node's R and C in units of the minimum device and the chain's area in minimum devices. ``tclsh model/elmore.tcl`` prints Example 7.4 from its own arithmetic. The table below is its output at commit 5cb5769, with R = 20 kOhm and C = 20 fF at the output.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 14 18 12

   * - case
     - sum (RC)
     - gain
     - gain stated in the text
     - area (minimum devices)
     - t_p (ns)
   * - equal sizing
     - 21.00
     -
     -
     - 6.00
     - 5.80
   * - k = 1.2
     - 16.05
     - 23.6%
     - 20%
     - 9.93 (1.65 times)
     - 4.43
   * - k = 1.5
     - 12.53
     - 40.3%
     - 40%
     - 20.78 (3.46 times)
     - 3.46

The text states 20% for k = 1.2, where its own expression gives 23.6%. tests/elmore.test holds these sums within 0.005 RC, a chain of one node, two chains whose R and C are reversed against hand sums, and fails a negative R, a missing C, a k that is not a number and lists of unequal length, each naming the node.

Device figures
--------------

``tclsh bench/manchester.tcl devices`` runs bench/mcc_devices.sp at each corner on one micron of sg13_lv_nmos and sg13_lv_pmos at the minimum length. The on-resistance is the mean of V_DS / I_D of an NMOS with its gate at VDD and its source at ground, over V_DS from VDD to VDD/2, which is the swing of a node's discharge to its 50% point. Each capacitance is the charge that a node draws as a source ramps it from VDD to ground, over VDD: an NMOS drain with the gate low (a G pull-down in evaluation), an NMOS with the gate high and both terminals on the node, halved for one side (a pass transistor), a PMOS drain with the gate at VDD (a precharge device in evaluation), and an inverter's input per micron of its two gates, the output free to switch.

Two second calculations run in the same deck and fail the bench when they disagree. A 0.3 pF capacitor discharged from VDD through the NMOS must reach VDD/2 within 10% of 0.69 R C, and an off NMOS drain discharged by 1 uA must reach 0.05 V within 5% of the time its charge predicts. The figures below are from commit 5cb5769.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - figure
     - tt (1.20 V, 25 C)
     - ss (1.08 V, 125 C)
   * - NMOS on-resistance, sweep (kOhm um)
     - 2.352
     - 3.916
   * - NMOS on-resistance, RC discharge (kOhm um)
     - 2.286
     - 3.806
   * - NMOS drain, gate low (fF/um)
     - 0.911
     - 0.951
   * - NMOS drain, constant-current discharge (fF/um)
     - 0.907
     - 0.946
   * - NMOS one side, gate high (fF/um)
     - 1.165
     - 1.161
   * - PMOS drain, gate at VDD (fF/um)
     - 0.750
     - 0.789
   * - inverter input, per um of gate (fF/um)
     - 2.053
     - 1.948

Choice of k
-----------

The model of the section runs from CI to carry node 3 while CLK is low and every P is high. Node 1 of Eq. 7.7 is NI, reached through the foot and the CI pull-down in series, and nodes 2 to 5 are N0 to N3, each reached through its pass transistor. Each node's C sums one side of every on NMOS on it, every off NMOS and PMOS drain and every gate it drives, from the figures above. The sizing rule follows Example 7.4 from a 0.30 um device at carry node 3: the pass transistor and the G pull-down of bit b are 0.30 k^(3-b) um, the CI pull-down 0.30 k^4 and the foot 0.30 k^5. The precharge devices, keepers, output inverters, propagate gating and clock inverter keep their widths.

``tclsh bench/manchester.tcl model`` sweeps k and sets the model's delay beside the chain's area in minimum devices and the width of every device of the section. The table is its output at ss at commit 5cb5769. Each step column gives the cut in delay and the width added against the row above.

.. list-table::
   :header-rows: 1
   :widths: 8 12 12 12 14 18

   * - k
     - t_p tt (ps)
     - t_p ss (ps)
     - chain (minimum devices)
     - section width (um)
     - step at ss (delay cut : width added)
   * - 1.0
     - 310.1
     - 505.4
     - 10.00
     - 18.46
     -
   * - 1.1
     - 240.3
     - 392.0
     - 12.36
     - 19.17
     - 22.4% : 3.8%
   * - 1.2
     - 194.1
     - 317.0
     - 15.30
     - 20.05
     - 19.1% : 4.6%
   * - 1.3
     - 162.2
     - 265.1
     - 18.94
     - 21.14
     - 16.4% : 5.5%
   * - 1.4
     - 139.2
     - 227.7
     - 23.43
     - 22.49
     - 14.1% : 6.4%
   * - 1.5
     - 122.1
     - 199.9
     - 28.91
     - 24.13
     - 12.2% : 7.3%
   * - 1.6
     - 109.1
     - 178.7
     - 35.55
     - 26.13
     - 10.6% : 8.3%
   * - 1.8
     - 90.7
     - 148.8
     - 53.14
     - 31.40
     - 8.2% : 10.1%
   * - 2.0
     - 78.7
     - 129.1
     - 78.00
     - 38.86
     - 6.5% : 11.6%

k = 1.4 is chosen. It is the largest factor whose steps of 0.1 each cut the model's delay by at least twice the share of device width they add, at both corners. The chain is only part of the section's delay, because the clock inverter, the foot, the keeper and the output inverter do not scale, so a step that traded delay for width one for one in the model would widen the cell more than it speeds it. The rule is bench/manchester.tcl's ``choose``, and tests/manchester.test holds it at steps just above and just below the ratio. The gain over equal sizing is larger than in Example 7.4 (55% at k = 1.4), because the fixed devices, chiefly the output inverter's gates at 1.9 fF a node, do not grow with k. The two widest devices are drawn as two equal halves. The committed CI pull-down is 2 x 0.58 um for 1.15 um.

Schematic bench
---------------

``tclsh bench/manchester.tcl schematic`` runs bench/mcc_schematic.sp on the schematic at tt and ss with 5 fF on each CO, a 3.0 ns clock high for the first 1.2 ns and 0.1 ns edges. The high phase is the block's precharge phase, and the low phase the 1.8 ns of evaluation that the characteriser's constraints take, 0.1 ns less than the block's at ss (doc/block.rst). Inputs change 0.2 ns after CLK rises, as a register's outputs would, and a late input rises 0.3 ns after CLK falls. The run is 49 cycles long, in this order:

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - cycles
     - inputs
   * - reset, discharge, recharge
     - all low, then every G and CI high, then all low again, so that every node is precharged from a discharge
   * - bit0 to bit3
     - every P and G code of each bit at both levels of CI, the other bits propagating (32 cycles)
   * - p1g1
     - P1 = G1 = 1 with P0 = G0 = CI = 0, so CO0 must stay low (second review, case 1)
   * - g0_chain
     - G0 high and P1 to P3 high, for CLK to CO3 through the chain
   * - ripple
     - every P high, CI rising late, for CI to CO3
   * - discharge_2, share_p0 to share_p3
     - every node discharged, then P_k rising late onto the precharged nodes below it, P0 onto NI right after the discharge
   * - share_g1 to share_g3
     - every P high and G_k rising late, so node k-1 must stay high while T_k turns off one NOR delay after G_k turns its pull-down on
   * - share_pg1 to share_pg3
     - P_k and G_k rising late together with the bits below propagating

Every node of the chain is precharged, so no node is left low at the start of an evaluation. The only sequences that join a node that must stay high to a falling one are the rising inputs of the charge-sharing cycles, all of which the domino rule allows.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - check
     - criterion
   * - logic
     - every CO at the end of evaluation above 90% of the supply where its function is 1 and below 10% where it is 0, and below 10% at the end of precharge
   * - keeper
     - every carry node whose CO must stay low above 90% of the supply through the 1.8 ns evaluation, in every cycle but the charge-sharing ones
   * - charge sharing
     - the same nodes in the charge-sharing cycles above the switching point of the output inverter, which a copy of that inverter with its input tied to its output gives in the same deck
   * - precharge
     - every node (NI and N0 to N3) above 90% of the supply when CLK falls in every cycle, and every node back to 90% of the supply within the 1.2 ns high phase after the discharge cycle

Any failure makes the command exit with 1 and print the cycle, the node or pin and its level. tests/manchester.test runs the bench at both corners and requires no failure, and it runs a copy of the schematic whose pass transistors are driven by P_k itself (tests/cases/manchester/backward_conduction.patch, a deliberate test bug), which must fail in cycle p1g1 with CO0 at the supply. That case stands in for the logic check on the extracted cell, which comes with the layout. Results at commit 5cb5769:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - figure
     - tt
     - ss
   * - wrong outputs
     - 0
     - 0
   * - CLK falling to CO3, chain discharged from G0 (ps)
     - 380.4
     - 595.8
   * - CLK falling to CO_k, node discharged by its own G (ps)
     - 179.4 to 199.0
     - 269.1 to 302.9
   * - CI to CO3, every P high (ps)
     - 382.1
     - 607.9
   * - CI to carry node 3 at 50% (ps)
     - 286.8
     - 453.5
   * - lowest level of a node held high, keeper cycles (V)
     - 1.199
     - 1.079
   * - keeper margin over 90% of the supply (V)
     - 0.119
     - 0.107
   * - lowest level in charge sharing, N0 in share_g1 (V)
     - 1.114
     - 1.008
   * - switching point of the output inverter (V)
     - 0.620
     - 0.563
   * - charge-sharing margin (V)
     - 0.493
     - 0.445
   * - precharge, slowest node N0 to 90% from CLK rising (ps)
     - 205.0
     - 294.4
   * - precharge margin to the 1.2 ns high phase (ps)
     - 995.0
     - 905.6

The steps of the run are held to 10 ps. At ss a run at 2 ps gave every figure within 0.1 ps or 0.1 mV of the 10 ps run (2026-12-23, on the schematic of the committed sizes with a CI pull-down of 2 x 0.57 um).

Model against the schematic
---------------------------

The model's delay from CI to carry node 3 is 139.0 ps at tt and 227.4 ps at ss on the committed schematic, against 286.8 ps and 453.5 ps from ngspice, a ratio of 2.06 and 1.99. The model takes each pass transistor's resistance with its source at ground and its gate at VDD, while the upper devices of the chain conduct with their sources risen, at a lower gate drive and a higher threshold. It also leaves out the keeper, which fights each node until its inverter switches, and the CI edge. Probes on copies of the schematic resized by the same rule (2026-12-23, CI pull-down of 2 x 0.57 um at k = 1.4) show that the ratio stays near 2 over k, so the model ranks the factors as ngspice does:

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 18 18

   * - k
     - ngspice tt (ps)
     - model tt (ps)
     - ngspice ss (ps)
     - model ss (ps)
   * - 1.0
     - 735.2
     - 310.1
     - 1205
     - 505.4
   * - 1.2
     - 405.6
     - 194.1
     - 646.0
     - 317.0
   * - 1.4
     - 286.8
     - 139.2
     - 453.5
     - 227.7
   * - 1.6
     - 233.1
     - 109.1
     - 366.0
     - 178.7

The text warns that the model is first order and that the sizes must be tuned by simulation of the extracted layout. The bench elmore does that on the extracted cell when it is drawn, and prints the ratio as mcc_ratio.

Sizes chosen by probes
----------------------

The fixed devices were chosen by probes of the schematic bench at ss on 2026-12-23, each a copy of the schematic with one group changed. A keeper of two stacked 0.15/0.13 um PMOS slowed CI to CO3 from 486 ps without any keeper to 719 ps, and one 0.15/0.50 um PMOS to 609 ps. A 0.15/1.0 um PMOS gave 599 ps, too little gain for its length. Without any keeper no node fell measurably in the 1.8 ns evaluation at 125 C, so the keeper holds against coupling and longer evaluations rather than against the leakage of one cycle. Output inverters with 0.84 um and 1.12 um PMOS slowed CI to CO3 to 625 ps and 657 ps into 5 fF, because their gates load the carry nodes, so the inverter stays at 0.30/0.62 um. A 0.90 um clock-inverter PMOS took 21 ps off CLK to CO3 (4%) and was not taken, because it adds to the clock pin's capacitance.

Layout
------

layout/apsis_mcc4_1.tcl draws the section with the procedures of layout/row.tcl in 45 sites, 21.60 um by 3.78 um (81.65 um2 by its LEF SIZE and 96.93 um2 at the bounding box that signoff measures), against 50.80 um2 for four sg13g2_a21o_1, which the stretch row dense_apsis_mcc4_1 names. A clock group stands at the left: the clock inverter, the two foot devices, the CI pull-down pair around NI and NI's precharge device. Four bit slices follow, each with its P inverter and NOR, its pass transistor and G pull-down under the precharge device and the keeper, and its output inverter. The NMOS row holds 29 devices in 13 diffusion runs and sets the width. The rows sit at 1.30 um (NMOS top) and 2.68 um (PMOS bottom), where pSD.j and pSD.i of the kit put them for the 0.82 um and 0.62 um gates. Four procedures were added to layout/row.tcl for the section: a gate over one row alone (``row::n_half``, ``row::p_half``, the latter also for the keeper's 0.50 um length), and a neck of diffusion narrower than a contact for the keeper's 0.15 um channel (``row::neck``, ``row::neck_reach``). tests/layout.test builds a case just past and at each of their limits.

Each carry node (NI and N0 to N3) runs on Metal2 of its own, and no other net's Metal2 crosses one. FOOT runs on Metal2 below the carry contacts and CLKN above the PMOS contacts. The extracted netlist still couples about 1.1 fF of FOOT onto each of NI and N0 to N2, where the carry links cross FOOT's Metal1 straps. FOOT is charged to near the supply during a precharge with CI or a G high and falls when CLK falls, and this coupling takes N0 down to 1.00 V at ss in the keeper cycles of the schematic bench, 27 mV above its 90% limit (section Schematic bench on the extracted cell). CLKN couples about 0.3 fF onto each carry node.

signoff passes the section's drc, abutment (232 junctions with every drawn cell and the kit's), lvs (55 devices and 16 ports), pex (28.87 fF of wiring), lef and original items.

Schematic bench on the extracted cell
-------------------------------------

``tclsh bench/manchester.tcl schematic -netlist build/extracted/apsis_mcc4_1.spice`` runs bench/mcc_schematic.sp (section Schematic bench) on the extracted cell in place of the schematic, and tests/manchester.test runs it at both corners. signoff's logic check passes the extracted cell at both corners on a sample of the input vectors, so this run holds case 1 of the second review (P1 = G1 = 1 with CO0 low) and every P and G code of each bit on the extracted cell. Its figures, from the run of 2026-12-23 on the tree committed as e5a4a56:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - figure
     - tt
     - ss
   * - wrong outputs
     - 0
     - 0
   * - CLK falling to CO3, chain discharged from G0 (ps)
     - 469.4
     - 750.5
   * - CLK falling to CO_k, node discharged by its own G (ps)
     - 226.1 to 247.6
     - 347.6 to 385.3
   * - CI to CO3, every P high (ps)
     - 456.7
     - 739.1
   * - CI to carry node 3 at 50% (ps)
     - 351.1
     - 566.3
   * - lowest level of a node held high, keeper cycles (V)
     - 1.103
     - 0.999
   * - keeper margin over 90% of the supply (V)
     - 0.023
     - 0.027
   * - lowest level in charge sharing (V)
     - 1.141
     - 1.047
   * - charge-sharing margin (V)
     - 0.521
     - 0.484
   * - precharge, slowest node N0 to 90% from CLK rising (ps)
     - 264.4
     - 394.3
   * - precharge margin to the 1.2 ns high phase (ps)
     - 935.6
     - 805.7

The delays are 23% to 29% longer than on the schematic, because the extraction adds the junctions and the wiring. The keeper margin falls from 0.107 V to 0.027 V at ss through the FOOT coupling above. The lowest level is N0's in cycle bit0_p0g0_ci1, where CI discharges NI with P0 low.

Elmore bench
------------

The bench elmore sets the Elmore model beside ngspice on the extracted section that signoff simulates. Its deck, bench/elmore.sp, holds two instances of apsis_mcc4_1 and the device figures of one micron of sg13_lv_nmos and sg13_lv_pmos. signoff supplies the models, the corner and the cell, and runs the post script bench/elmore_post.tcl on the deck's output in $SIGNOFF_DIR.

The first instance ripples. Every P is high and every G low, CLK falls at 1.0 ns from a DC start in precharge, and CI rises 0.3 ns later, with 0.1 ns edges and 5 fF on each CO as in the schematic bench. The deck measures CI at 50% to carry node 3 (N3) at 50%, which is the network that the model describes, and CI to CO3. Every node must be above 90% of the supply when CLK falls.

The second instance is held in the state of the ripple (CLK low, CI and every P high, every G low) while NI, N0 to N3 and FOOT are ramped together from ground to the supply in 0.1 ns by a source on each. Because the nodes move together, the pass transistors and the CI pull-down carry no current, and each leaves one side of its channel on each node, as the model's device figures assume. Each node's capacitance is the charge that its source delivers over the swing, which holds every device on the node and, in the extracted cell, its wiring. The ramp rises because on a falling ramp the keeper conducts into its node until CO rises, which added 0.25 fC to N0 at ss at a 20 ps ramp and 1.45 fC at 0.5 ns. The rising charge moved by 0.3% over the same ramps.

The resistance of the foot, the CI pull-down and each pass transistor is the NMOS on-resistance per micron of the section Device figures, measured in the same deck by the same DC sweep, over the device's width in cdl/apsis_mcc4_1.cdl. Node 1 of Eq. 7.7 is NI, behind the foot and the CI pull-down in series, and nodes 2 to 5 are N0 to N3.

The post script prints, as name = number:

.. list-table::
   :header-rows: 1
   :widths: 26 60

   * - figure
     - definition
   * - equal_rc, k12_rc, k15_rc
     - the sums of Example 7.4 from model/elmore.tcl, in RC
   * - r_kohm_um
     - the NMOS on-resistance per micron at the corner
   * - r_ni_kohm to r_n3_kohm
     - the resistance that joins each node to the one below
   * - c_ni_ff to c_n3_ff
     - each node's measured capacitance
   * - c_sum_ni_ff to c_sum_n3_ff
     - the same node summed from the device figures by bench/manchester.tcl's model
   * - model_ps
     - Eq. 7.7 with the measured capacitances
   * - model_sum_ps
     - Eq. 7.7 with the device sums, the model of the section Choice of k
   * - ci_n3_ps, ci_co3_ps
     - ngspice, CI to N3 and CI to CO3
   * - mcc_ratio
     - ci_n3_ps over model_ps

The device sum is the second calculation of each capacitance. The post script fails when a node's measured capacitance lies outside 0.8 to 1.6 times its sum or a node is below 90% of the supply when CLK falls, and it fails, naming the measurement, when one is missing or is not a number. The upper bound is the wider because the measurement also holds the wiring and the charge of the keeper's 0.50 um gate, which the sum takes as a drain of minimum length. tests/elmore.test runs the post script on a hand-made output against a hand calculation of the model's delay and the ratio, at and just past each bound, with a measurement missing and garbled, and on a stored output of the schematic at tt with the charge of N1 doubled and halved, both of which must fail.

The figures below are from signoff's run of the bench on the extracted cell (signoff 1.6c, 2026-12-23, on the tree committed as e5a4a56). One run takes about 5 s.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 14 14 14

   * - node
     - R tt (kOhm)
     - C tt (fF)
     - sum tt (fF)
     - R ss (kOhm)
     - C ss (fF)
     - sum ss (fF)
   * - NI
     - 3.479
     - 2.622
     - 2.532
     - 5.794
     - 2.636
     - 2.535
   * - N0
     - 2.868
     - 5.203
     - 4.617
     - 4.776
     - 5.150
     - 4.565
   * - N1
     - 3.986
     - 4.700
     - 3.941
     - 6.638
     - 4.644
     - 3.882
   * - N2
     - 5.599
     - 4.341
     - 3.448
     - 9.325
     - 4.282
     - 3.383
   * - N3
     - 7.839
     - 3.505
     - 2.850
     - 13.055
     - 3.439
     - 2.782

.. list-table::
   :header-rows: 1
   :widths: 40 14 14

   * - figure
     - tt (1.20 V, 25 C)
     - ss (1.08 V, 125 C)
   * - equal_rc, k12_rc, k15_rc (RC)
     - 21.00, 16.05, 12.53
     - 21.00, 16.05, 12.53
   * - NMOS on-resistance (kOhm um)
     - 2.352
     - 3.916
   * - measured C over the device sum
     - 1.04 to 1.26
     - 1.04 to 1.27
   * - model, measured C (ps)
     - 167.8
     - 275.6
   * - model, device sums (ps)
     - 139.0
     - 227.4
   * - ngspice, CI to N3 (ps)
     - 355.9
     - 573.7
   * - ngspice, CI to CO3 (ps)
     - 461.6
     - 746.6
   * - mcc_ratio
     - 2.121
     - 2.082

On the schematic the measured capacitances lay 1% to 10% above the device sums, and on the extracted cell the carry nodes lie 13% to 27% above them, which is the wiring and the junctions of the drawn contacts. The model's delay rises by 21% over the device sums and ngspice's by 24% at tt and 26% at ss over the schematic (286.6 ps and 453.6 ps), so the ratio stays near 2 (2.12 and 2.08, against 1.91 and 1.86 on the schematic). The rest of the gap is what the section Model against the schematic names: the pass transistors conduct with their sources risen, and the model leaves out the keeper and the CI edge. The row elmore_equal_sizing (21 RC within 0.005) passes at both corners, and mcc_elmore_ratio is printed as a stretch row. The locked row's description names CI to CO3, while its figure is the delay to N3, as the architecture defines it; CI to CO3 over the model would read 2.75 at tt and 2.71 at ss.

Setup bench
-----------

The Liberty gives every P, G and CI pin a setup_falling constraint against CLK, the latest fall before CLK falls that still leaves the evaluation correct. A constraint holds when every CO whose function is 0 stays below 10% of the supply from CLK's 50% point through the 1.8 ns of evaluation. The characteriser's search uses the same criterion (doc/characterisation.rst, section Setup constraints). The limit is set at 10% and not at the output's switching point, because a lower CO3 that glitches to about half the supply can discharge node 0 of the upper section for good while the lower section's own result is still right (second review, case 5). The bench mcc_setup checks every constraint at the middle grid point (0.3294 ns on both pins) at tt and ss. With the input falling at its constraint the section must evaluate correctly, and with the input falling 30% of the constraint's magnitude later it must evaluate wrongly. A constraint can be negative, so the late end moves the edge later in time by 0.3 |c| and never scales the constraint. A constraint of 0.2 ns is run again at 0.14 ns, and one of -0.15 ns at -0.195 ns.

bench/mcc_setup.sp holds 18 copies of apsis_mcc4_1, one for each constraint and end, in a single transient. CLK is high from the start, so every node is precharged, and its 50% point falls at 1.2 ns, the end of the block's precharge phase. The constrained pin is high from the start as well and falls with its 50% point the setup before CLK's. Both edges are straight ramps of 0.549 ns (0.3294 ns from 20% to 80%). The side inputs of each constraint are tied high and the others low, as cells.tcl lists them. The outputs carry no load beyond the cell's own pins, as in the characteriser's constraint runs. The transient runs to 3.0 ns with a 2 ps step.

.. list-table::
   :header-rows: 1
   :widths: 14 18 30

   * - constraint
     - side inputs high
     - outputs that must stay low
   * - CI
     - P0
     - CO0 to CO3
   * - P0
     - CI
     - CO0 to CO3
   * - P1
     - G0
     - CO1 to CO3
   * - P2
     - G1
     - CO0, CO2 and CO3
   * - P3
     - G2
     - CO0, CO1 and CO3
   * - G0 to G3
     - none
     - CO0 to CO3

signoff tells a deck its corner only through the supply (.param vdd), so the deck chooses each corner's constraints by the nominal voltage of that corner's Liberty (1.2 V for tt, 1.08 V for ss) and prints the voltage it matched as liberty_vdd. A supply that matches neither gives 0. The post script compares liberty_vdd with SIGNOFF_CORNER and SIGNOFF_VDD and fails on any disagreement.

The deck is generated by ``tclsh bench/mcc_setup.tcl FOLDER bench/mcc_setup.sp`` from the two Liberty files in FOLDER, and its first line names them. ``make build/bench/mcc_setup.sp`` writes the same deck from the committed Liberty. The generator fails, naming the corner, the file and the pin, when a corner's Liberty is missing, when its nom_voltage is not the corner's supply, when a pin has no setup_falling fall_constraint table against CLK or more than one, and when a table has no entry at 0.3294 ns or holds an entry that is not a number.

bench/mcc_setup_post.tcl reads run.log in the run's folder and prints:

.. list-table::
   :header-rows: 1
   :widths: 22 50

   * - figure
     - meaning
   * - misses
     - constraints that do not hold at both ends, each counted once. The row mcc_setup_misses holds it to 0
   * - PIN_setup_ns
     - the constraint of PIN (ns)
   * - PIN_early_pct
     - highest level of a CO that must stay low, input falling at the constraint (% of the supply)
   * - PIN_late_pct
     - the same with the input falling 30% of the constraint's magnitude later

A line that starts with ``miss:`` names each constraint that does not hold, its end and the output. The script exits with 1, naming the measurement, when one is missing or is not a number, when the deck's late end is not 30% of the constraint's magnitude later, or when the deck took the constraints of another corner.

Every constraint of the extracted section is negative at the bench's point: each input may fall after CLK falls, because the foot opens one clock-inverter delay after CLK falls and a node then takes some time to discharge. The table is signoff's run of the bench on the extracted cell with the committed Liberty (signoff 1.6c, 2026-12-23, on the tree committed as e5a4a56).

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12 12 12

   * - pin
     - tt (ns)
     - tt early (%)
     - tt late (%)
     - ss (ns)
     - ss early (%)
     - ss late (%)
   * - CI
     - -0.3440
     - 8.23
     - 100.0
     - -0.4634
     - 8.25
     - 100.0
   * - P0
     - -0.1384
     - 7.63
     - 100.0
     - -0.1852
     - 8.25
     - 100.0
   * - P1
     - -0.1640
     - 8.31
     - 100.0
     - -0.2240
     - 8.70
     - 100.0
   * - P2
     - -0.1790
     - 8.95
     - 100.0
     - -0.2490
     - 9.32
     - 100.0
   * - P3
     - -0.1946
     - 9.23
     - 100.0
     - -0.2752
     - 9.20
     - 100.0
   * - G0
     - -0.3334
     - 8.35
     - 100.0
     - -0.4452
     - 8.52
     - 100.0
   * - G1
     - -0.3521
     - 8.83
     - 100.0
     - -0.4659
     - 8.45
     - 100.0
   * - G2
     - -0.3721
     - 8.50
     - 100.0
     - -0.4896
     - 8.76
     - 100.0
   * - G3
     - -0.3852
     - 8.17
     - 100.0
     - -0.5052
     - 8.64
     - 100.0

misses is 0 at both corners. At the constraint the highest CO that must stay low reaches 7.6% to 9.3% of the supply, because the Liberty takes the least passing setup of the characteriser's search plus 1 ps. At the late end every watched CO switches fully. One run of the deck takes about 18 s of ngspice analysis a corner.

On the schematic, a bisection at the bench's 2 ps step that is not part of the project put the boundaries within 0.3 ps of the characteriser's search on a netlist of the schematic (CI at tt, -0.2840 ns against -0.2838 ns). A deck built from boundaries found at a 5 ps step missed P2 at tt with CO2 at 10.016% of the supply, which is why the Liberty carries the 1 ps margin.

Faults
------

The three faults of the section are [[fault]] entries of signoff/apsis_carry.toml. Each patch in tests/faults edits cdl/apsis_mcc4_1.cdl and layout/apsis_mcc4_1.tcl alike, so that the faulty cell still passes LVS and only the logic check can see the wrong circuit, and each starts with a line saying that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 22 46 20

   * - fault
     - patch
     - result
   * - mcc4_p_against_g
     - P0 and G0 exchanged: the two pin names are exchanged in the script and in the schematic's devices
     - caught by logic
   * - mcc4_ci_against_g
     - CI and G0 exchanged, the same way
     - caught by logic
   * - mcc4_cut_precharge
     - carry node 2 cut in two: N2 keeps the pass transistors and the G pull-down, and N2X the precharge device, the keeper and the CO2 inverter, with a gap in N2's Metal2 in the layout
     - caught by logic

In the sign-off run of 2026-12-23 on the tree committed as e5a4a56, signoff's faults check passed all four entries of the library (these three and faodd_s_against_co), each turning a passing logic item into a failing one. Exchanging the pin labels moves each pin onto the other's shape, so in the P0 and G0 fault P0 takes G0's long track and G0 P0's standing pin; the faulty cell's LEF is not rebuilt by the fault's build and is not what is judged.
