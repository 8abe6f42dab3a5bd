Manchester carry-chain section
==============================

apsis_mcc4_1 is the four-bit section of the dynamic Manchester carry chain (Digital Integrated Circuits, Section 7.3.2, Fig. 7.11). Its schematic, cdl/apsis_mcc4_1.cdl, is written by hand and sized with the Elmore model of Eq. 7.7, which model/elmore.tcl evaluates. The cell is not drawn yet, so it has no layout, extraction or Liberty, and it stays out of cells.mk and out of signoff's cell list. Every figure below comes from the schematic with the kit's PSP models.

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

``tclsh bench/manchester.tcl schematic`` runs bench/mcc_schematic.sp on the schematic at tt and ss with 5 fF on each CO, the block's clock (3.0 ns period, CLK high for the first 1.2 ns) and 0.1 ns edges. Inputs change 0.2 ns after CLK rises, as a register's outputs would, and a late input rises 0.3 ns after CLK falls. The run is 49 cycles long, in this order:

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
