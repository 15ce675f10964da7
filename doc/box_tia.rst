Box TIA
=======

The box TIA is the multi-path transimpedance amplifier of "High Bandwidth Transimpedance Amplifier Design Using Active Transmission Lines" (Bae and Shanbhag), redrawn for nfet_01v8 and pfet_01v8 at 1.8 V on sky130A. It takes the current of a photodiode at IN and gives a voltage at OUT. Its main loop is a single-stage shunt-feedback TIA. A common-source compensation amplifier with an active-inductor load follows it outside the loop and places a zero on the loop's input pole.

The same code draws the cell in two forms. When the sizes hold no compensation stage, as the sizing's own sizes do, the cell is the main loop alone and OUT is the main loop's output node (the paper's X). This first form is what the sizing simulates and what ``make build`` draws. When the sizes also hold Mc, M1, Rg and Cz, the main loop's output becomes the internal net X, and OUT moves to the output of the compensation stage. The sizing does not size that stage yet, so the whole cell is drawn only from sizes written by hand (see Compensation stage below).

Main loop
---------

Ma (nfet_01v8) and Mb (pfet_01v8) form an inverter with both gates on IN and both drains on OUT. Rf is a res_high_po string from OUT back to FB, the IN-side end of the loop, which the level above joins to IN. Rf carries no DC current in the dark, so IN and OUT sit at the inverter's trip point, 0.784 to 0.827 V over the corners in the sizing's runs of the drawn cell, extracted with R and C. These runs, and every sizing figure below, come from ``build/sizing.txt`` as ``make build`` wrote it at commit e0de913 on a clean clone.

A diode-connected inverter, Mdn and Mdp with gates and drains on OUT, loads the output. It sets the amplifier's gain A, loaded by Rf, to 2.96 to 3.67 over the corners in the extracted runs (the drawn cell with Rf's FB end held at AC ground). Without it, the inverter runs near weak inversion at ss, -40 C, where A reached 7 to 9 in ngspice runs made while the change was designed, and the loop's two poles turn complex once X carries the compensation stage's input. Those runs are not kept in the project. A real lower pole is what the compensation zero will cancel, so the sizing refuses any loop whose poles are complex. Because the load is an inverter of its own, it sits at the same DC level and draws no DC current through Rf.

The closed loop then has its lower pole at about

    p = (1 + A) / (Rf (Cin + (1 + A) Cf)),  Cin = Cd + Cgs,Ma + Cgs,Mb,  Cf = Cgd,Ma + Cgd,Mb + C(OUT to IN)

and its transimpedance is close to Rf A / (1 + A). In the sizing run this formula reads 9 to 18 % under the lower pole that pz gives on the schematic, while the two-node model's lower root lies within 4 % of it at every corner, so the zero will be placed on the model's root.

Sizing
------

``python -m quickreceiver.sizing`` (run by ``make build``) characterises one finger pair of each device at every corner, models the loop on two nodes, and searches L, the widths of all four devices and Rf. The finger pair is drawn as in the cell (dummies, gate bar below, met2 straps on both buses) and extracted with R and C by ``signoff extract``. Its current, gm and gds come from a DC sweep of that netlist, with the slopes taken from runs 5 mV either side, so contact, strip and bus resistance are in them. Its capacitances come from the kit's device at the same bias. At 0.8 V on gate and drain at tt, the drawn pair keeps 97 % of the bare pair's gm and 98 % of its current for the nfet, and 95 % and 97 % for the pfet.

The search keeps the largest Cgs,Ma + Cgs,Mb that holds every budget below. The cell drawn from those sizes is then extracted with R and C and run at every corner, and it is refused if a run breaks a budget. ngspice's pole-zero search gives up on the extracted netlist, so the poles come from the schematic netlist of the same drawing. Where only the transimpedance falls a few hundredths of a dB short, Rf grows by 10 ohm steps, at most three, each of which must still hold every budget in the model. The sizing writes ``build/sizes.json``, which the cell reads and which also holds the model's current, transimpedance and bandwidth at every corner, and ``build/sizing.txt``, which puts the recomputed figures beside the paper's by section and equation.

.. list-table:: Budgets of the main loop
   :header-rows: 1

   * - budget
     - limit
   * - inverter current at ff, 125 C (all four devices)
     - at most 3.5 mA
   * - transimpedance at the lowest of the seven corners, typical passives
     - at least 62 dBOhm
   * - main-loop poles with 40 fF on X, at every corner and at ss, -40 C with low resistance
     - real, with the discriminant at least 20 % above zero
   * - input pole at ss, -40 C with high resistance
     - at least 700 MHz
   * - first form (100 fF on OUT), bandwidth at every corner
     - at least 840 MHz
   * - first form, peaking at every corner
     - at most 0.7 dB
   * - input noise to the bandwidth, extracted run
     - at most 0.7 uA

The 40 fF stands for the compensation stage's input and its routing. It is a budget that Mc must meet.

.. list-table:: Sizes from the sizing run of ``make build`` at commit e0de913
   :header-rows: 1

   * - device
     - W
     - L
     - fingers
   * - Ma (nfet_01v8)
     - 60 um
     - 0.15 um
     - 24
   * - Mb (pfet_01v8)
     - 40 um
     - 0.15 um
     - 16
   * - Mdn (nfet_01v8)
     - 5 um
     - 0.15 um
     - 2
   * - Mdp (pfet_01v8)
     - 15 um
     - 0.15 um
     - 6
   * - Rf (res_high_po, 1.41 um wide)
     - 1780 ohm
     - 2 segments of 2.66 um
     -

The split holds 77.9 fF of Cgs, well under the 300 fF that (32) and (33) ask for. The sizing records every budget that refused a candidate, and of the candidates with more Cgs than the built one it refused 3766 for the input pole at high resistance (the smallest at 77.9 fF), 3686 for complex poles (from 78.1 fF), 14 for the first form's bandwidth (from 78.3 fF) and 494 for the inverter current (from 86.7 fF). A candidate can break more than one. The input-pole and real-pole budgets therefore bound the split, and the current budget would bound it about 9 fF higher.

Mb has fewer fingers than Ma. With the drawn pair's figures, no candidate of the earlier search (Mb at 1 to 3 times Ma) held every budget in the model. The previous sizes came closest and missed the real-pole margin by a hair (0.196 against 0.2), in model runs made while the change was designed, which are not kept. The search therefore also takes Mb at 0.5 to 0.9 times Ma.

The noise cost is small, because Rf's noise dominates. The model gives 0.100 uA to 700 MHz at tt as built and 0.093 uA at the optimum split, where the inverter would draw 3.99 mA at tt. An ngspice run of the main loop with every device scaled to the optimum split gives 0.090 uA and 4.11 mA at tt (``test_noise_at_the_optimum_split_against_ngspice`` holds the model to it within 25 %).

The model lands within 10 % of the sign-off run at every corner. ``make prediction`` compares the current, the transimpedance (as a ratio of ohms) and the bandwidth in ``build/sizes.json`` with the sign-off's ``values.csv``, and ``make test`` runs it. ``test_sizing_within_10_percent_of_the_extracted_cell_at_tt`` does the same at tt with its own ``signoff sim`` run. In the sign-off run of commit e0de913 the model reads the current 1.6 to 4.1 % high, the bandwidth 2.4 to 3.8 % high and the transimpedance 2.8 to 3.3 % low. Most of the transimpedance's share is Rf itself, which the extraction reads about 3 % high (see the resistance study below).

Layout
------

Rf, Mdn and Ma sit side by side in one p+ guard ring on VSS, and Mb and Mdp in an n+ ring in n-well on VDD to their right, so Ma and Mb face each other across the gap between the rings. Each transistor has one dummy gate at each end, tied to its source. Each resistor string has a dummy segment at each end, shorted to VSS. Ma and Mb have their gate bars at the bottom and their drain buses at the top, so the IN wiring stays in the bottom band and the OUT wiring in the top band, which keeps the capacitance across Rf small. Mdn and Mdp have their gate bars at the top, next to the OUT band. IN and FB leave the cell side by side on the bottom edge, where the level above joins them, and OUT leaves on the top edge. The router joins the pins on met1 and met2. The cell is 583 um² in the sign-off run below.

The layout keeps the devices' current off resistive paths:

- Every source and drain region has a contact column at the densest pitch the rules allow (licon 0.17 um at 0.17 um spacing), with an li1 and a met1 strip over it.
- The source and drain buses of Ma and Mb are doubled in met2, joined to the met1 bus by a row of via1.
- The inverter's current crosses between the rings on one met2 bridge, 1 um wide, from Ma's drain strap to Mb's.
- VSS and VDD enter on the ring under Ma and Mb, and met2 straps, 1 um wide every 3 um, run from each source strap across the gate bar to the ring.
- Mdn and Mdp close their diodes on metal. Their li1 gate bar is joined to every drain strip that crosses it by an mcon, and it has no pads.
- The router never uses a part's li1 or poly as a wire. Pins joined only through li1 (the pads of a top gate bar) are reached one at a time, and groups that drawn metal already joins are merged before routing.

Compensation stage
~~~~~~~~~~~~~~~~~~

Mc (pfet_01v8) takes X at its gate and drives OUT from its drain. M1 (nfet_01v8) loads OUT, and Rg from OUT to G1 with Cz from G1 to VSS makes it an active inductor. X and G1 are internal and have no pins.

Mc sits in the n ring to the right of Mdp. Its gate bar is at the top, so its left gate pad lies next to Mdp's drain bus and X takes one short hop to it. M1 and Rg sit in a third p+ ring on VSS to the right of the n ring. M1's drain bus is placed level with Mc's, so the stage's current crosses between the rings on one met2 bridge, and OUT leaves on the top edge just above it. Rg is turned so that its OUT end faces M1's drain and its G1 end lies lower, near M1's gate bar. Its dummies and body are on VSS, as Rf's are. Cz sits over Rg on met3 and met4. It is turned so that its VSS pad lies on the ring's top bar and its G1 pad faces M1's gate bar, and both pads land where no other net has drawn met2. A Cz taller than the ring makes all three rings taller.

Mc and M1 carry up to 2.5 mA, so they are strapped as Ma and Mb are. A met2 rail along the n ring's bottom bar joins Mc's supply straps to Mb's and so to the VDD pad. M1's ring is apart from Ma's, so a met1 VSS rail 1.5 um tall runs under all three rings. It joins the bottom bars of both p rings and keeps 0.14 um from the n ring's bar. The IN, FB, VDD and VSS pads sit on the rail's lower edge, and the VDD pad crosses it on met2.

.. list-table:: The whole cell from hand sizes, with the main loop of commit e0de913
   :header-rows: 1

   * - device
     - size
   * - Mc (pfet_01v8)
     - 40 um, L 0.15 um, 16 fingers
   * - M1 (nfet_01v8)
     - 15 um, L 0.15 um, 6 fingers
   * - Rg (res_high_po, 1.41 um wide)
     - 2800 ohm, 2 segments of 4.87 um
   * - Cz (cap_mim_m3_1)
     - 5 by 5 um

Drawn from these sizes, the cell is 87.1 by 13.2 um (1149.7 um²). It is clean in DRC and matches its schematic in LVS (75 devices and 5 ports) with ``signoff run signoff/box_tia.toml --only drc,lvs``. Magic's extraction with R and C (``signoff extract``) puts 35.9 fF of wiring capacitance on X, of which 16.4 fF is to VDD, 16.0 fF to VSS, 1.8 fF to IN and 1.4 fF to OUT. That is 3.9 fF more than on the same node of the main loop alone, which also carries the output pad and its wire. At 0.8 V on the gate and 0.9 V on the drain at tt, the kit's model gives Mc at 40 um a Cgg of 38.7 fF, so Mc's input and its routing come to at least 42.6 fF, over the 40 fF budget. Mc must be sized at about 37 um or less to hold it. ``test_whole_box_tia_routes_across_the_compensation_range`` draws Mc from 20 to 80 um, M1 from 5 to 30 um, Rg from 1500 to 6000 ohm and Cz from 3 to 10 um square.

Resistance study
~~~~~~~~~~~~~~~~

``make resistance`` extracts the cell with R and C (``signoff extract``) and runs ``python -m quickreceiver.studies.resistance``, which solves the wiring network of each net for the resistance from its pin to every device terminal, the others left open. It also gives the resistance to all terminals of one kind joined, and between the diffusions of two device groups on one net. The table compares the layout of commit eb3deb0 (the C-only sign-off, with its sizes), extracted with R and C and studied with the code of commit e0de913, with the layout of commit e0de913 by ``make resistance``.

.. list-table::
   :header-rows: 1

   * - net, terminals
     - eb3deb0: median, largest, all joined (ohm)
     - e0de913: median, largest, all joined (ohm)
   * - OUT, diffusions
     - 109.1, 301.3 (Ma), 14.65
     - 41.3, 102.8 (Mdp), 5.37
   * - OUT, Ma diffusions to Mb diffusions
     - 285.1
     - 16.3
   * - OUT, gates of Mdn and Mdp
     - 665.1, 734.7 (Mdp), 162.4
     - 534.6, 557.0 (Mdn), 84.7
   * - IN, gates
     - 738.5, 767.6 (Mb), 30.2
     - 714.7, 765.0 (Mb), 28.7
   * - VDD, diffusions
     - 102.5, 104.2 (Mb), 8.19
     - 97.5, 101.7 (dummy), 6.25
   * - VSS, diffusions
     - 39.2, 41.9 (dummy), 4.43
     - 36.0, 38.9 (dummy), 2.27

The old layout ran the inverter's own current through Mdn's li1 gate bar, because the router had reached Mdn's two gate pads as one pin group and went on from the far pad. About 285 ohm sat between the drains of Ma and Mb, the OUT pin sat 450 mV above Rf's end at ff, 125 C, and the inverter drew 1.70 mA there against 2.51 mA in the C-only run. What is left is mostly inside the fingers. Magic gives each licon 185 ohm on n+ and 585 ohm on p+, so a 2.5 um finger's seven contacts come to about 26 and 84 ohm a region, and a gate finger's poly and contact to about 700 ohm. The gate figures are of no concern at these currents, because 40 gates in parallel put under 30 ohm in series with about 80 fF.

Magic also adds the contact resistance of the res_high_po heads to a kit model that already holds it. Rf's ends read 19.1 ohm (FB) and 19.9 ohm (OUT), and the join between its segments 22.3 ohm, so the extracted Rf is about 3 % above the kit's value. The res_high_po test cells show the same (see ``signoff/pending``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - IN
     - input
     - photodiode current, which flows into IN and averages at most 100 uA. The DC level is the inverter's trip point.
   * - FB
     - input
     - the IN-side end of Rf. The level above joins it to IN with a short wire next to the pins, which sit side by side on the bottom edge.
   * - OUT
     - output
     - voltage output, at the trip point less Rf times the average photocurrent. The benches load it with 100 fF.
   * - VDD
     - supply
     - 1.8 V
   * - VSS
     - ground
     - also the substrate

With 100 uA into IN, OUT falls by about 180 mV. Mc's gate will sit on this node, so the compensation stage must be biased to hold its figures over that range.

Results
-------

The figures below come from the whole sign-off run, ``signoff run signoff/box_tia.toml`` by ``.ci/run``, of commit e0de913 on a clean clone. They are measured on the netlist extracted with R and C (``parasitics = "rc"``, 81.0 fF of wiring) at the seven corners, with 300 fF at IN and 100 fF at OUT. The mismatch rows hold 20 fixed-seed samples at tt. The last four rows are the project's own and hold the locked limits with 100 uA of average photocurrent into IN. The column before them gives the C-only run of commit 70e147d (the layout of eb3deb0) and, in parentheses, that layout extracted with R and C in the same way.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - eb3deb0, C only (R and C)
   * - transimpedance
     - at least 60 dBOhm
     - 62.31 dBOhm
     - ss_cold
     - 62.03 dBOhm
   * - bandwidth
     - at least 700 MHz
     - 839 MHz
     - ff_hot
     - 856 MHz (752 MHz)
   * - peaking
     - at most 1.5 dB
     - 0 dB
     - every corner
     - 0 dB
   * - input noise
     - at most 1.0 uA
     - 0.142 uA
     - ss_hot
     - 0.140 uA
   * - supply current
     - at most 6 mA
     - 2.18 mA
     - ff_hot
     - 2.51 mA (1.70 mA)
   * - transimpedance, mismatch
     - at least 60 dBOhm
     - 62.80 dBOhm
     - tt, sample 9
     - 62.42 dBOhm
   * - bandwidth, mismatch
     - at least 700 MHz
     - 883 MHz
     - tt, sample 8
     - 910 MHz (829 MHz)
   * - peaking, mismatch
     - at most 1.5 dB
     - 0 dB
     - every sample
     - 0 dB
   * - supply current, mismatch
     - at most 6 mA
     - 1.03 mA
     - tt, sample 16
     - 1.14 mA
   * - transimpedance, 100 uA
     - at least 60 dBOhm
     - 62.57 dBOhm
     - ss_cold
     - 62.19 dBOhm (61.23 dBOhm)
   * - bandwidth, 100 uA
     - at least 700 MHz
     - 918 MHz
     - ss_cold
     - 943 MHz
   * - peaking, 100 uA
     - at most 1.5 dB
     - 0 dB
     - every corner
     - 0 dB
   * - input noise, 100 uA
     - at most 1.0 uA
     - 0.154 uA
     - ss_hot
     - 0.149 uA (0.162 uA)

The same run found the layout clean in the kit's KLayout deck and in Magic's full rules, matched it to its schematic in LVS (50 devices and 5 ports), and caught the planted fault rf_halved in the transimpedance row (55.8 dBOhm at ss_cold).

Not met or not run
------------------

The loop's phase margin (the project's row loop_phase_margin, at least 45 degrees) has no bench yet, so it stands in ``signoff/pending``. The stretch row on the transimpedance-bandwidth product is not measured, because tia_single and its bench are not built. Every passive corner was typical in the run above, and the crossing study at low and high passives has not been run. Without the compensation stage the bandwidth is the main loop's own, 839 to 912 MHz over the corners in the dark and 918 to 1027 MHz with 100 uA in the run above.
