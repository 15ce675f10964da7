Box TIA
=======

The box TIA is the multi-path transimpedance amplifier of "High Bandwidth Transimpedance Amplifier Design Using Active Transmission Lines" (Bae and Shanbhag), redrawn for nfet_01v8 and pfet_01v8 at 1.8 V on sky130A. It takes the current of a photodiode at IN and gives a voltage at OUT. Its main loop is a single-stage shunt-feedback TIA whose output is the internal node X. A common-source compensation amplifier with an active-inductor load follows it outside the loop. It puts a zero near the loop's input pole, so the response reaches past that pole, and it drives OUT.

Unless a figure names another run, sizing figures come from ``build/sizing.txt`` of the CI run of commit 8aa362a, and sign-off figures from the whole run of ``signoff run signoff/box_tia.toml`` in the CI run of commit a6717c8, which gave the same sizes. Both ran on a clean clone (``.ci/run`` with an empty HOME on two cores).

Main loop
---------

Ma (nfet_01v8) and Mb (pfet_01v8) form an inverter with both gates on IN and both drains on X. Rf is a res_high_po string from X back to FB, the IN-side end of the loop, which the level above joins to IN. In the dark Rf carries no DC current, so IN and X sit at the inverter's trip point, 0.82 to 0.92 V over the corners.

A diode-connected inverter, Mdn and Mdp with gates and drains on X, loads the inverter and sets its gain A, loaded by Rf, to 3.0 to 3.5 over the corners. Without it, the inverter runs near weak inversion at ss, -40 C, A reaches 7 to 9, and the loop's two poles turn complex once X carries Mc's gate (DR10 in the design review). A real lower pole is what the zero must cancel, so the sizing refuses any loop whose poles are complex.

The closed loop has its lower pole near

    p = (1 + A) / (Rf (Cin + (1 + A) Cf)),  Cin = Cd + Cgs,Ma + Cgs,Mb,  Cf = Cgd,Ma + Cgd,Mb + C(X to IN)

and a transimpedance close to Rf A / (1 + A). The zero is placed on the two-node model's lower root rather than on this formula, because the root lies closer to what pz finds on the schematic.

Compensation stage
------------------

Mc (pfet_01v8, source on VDD) takes X at its gate and drives OUT from its drain. M1 (nfet_01v8, source on VSS) loads OUT. Rg (res_high_po) runs from OUT to M1's gate G1, and Cz (cap_mim_m3_1) from G1 to VSS. At DC no current flows in Rg, so M1 is diode-connected and OUT sits at M1's Vgs. The load's impedance is (1 + s Rg C1) / (gm1 + s C1) with C1 = Cgs1 + Cz, so the stage's gain from X to OUT is

    Kc (1 + s / z),  Kc = gm,c / (gm,1 + gds,c + gds,1),  z = 1 / (Rg C1)

up to the poles of the output node. Placed on the main loop's input pole, the zero cancels it, and the block's bandwidth moves out to the next poles (the loop's upper pole and the output node's pair). The stage sits outside the loop, so the loop's stability is that of the main loop alone.

A photodiode's current has one sign. With an average of 100 uA into IN, the current flows through Rf, and X falls by about 130 to 250 mV below the trip point. Mc is a pfet so that it gains overdrive when X falls. Its current then rises with light (0.57 mA dark and 1.38 mA lit at tt on the schematic), and because Mc and M1 carry the same current, Kc stays between 0.78 and 1.02 over every corner, dark and lit. The zero does not depend on the current at all.

Mc's saturation sets how much gain the stage can have. Mc and M1 carry one current, so Kc is about Vov,1 / Vov,c, and OUT sits at Vt1 + Vov,1. Mc stays saturated only while VDD - OUT exceeds its Vdsat, and Vov,c is set by X, not by sizing. At ff, 125 C with 100 uA the stage reaches this bound first. The sizing holds Vds - Vdsat of Mc and M1 at 50 mV or more at every corner, dark and lit. The built Mc keeps 54.1 mV at ff, 125 C with 100 uA. Over 20 fixed-seed samples of the kit's device mismatch there its margin ranges from 45.9 to 63.1 mV (the sizing's ``mismatch_margins`` in the CI run of commit a6717c8, printed in ``build/sizing.txt``), so mismatch moves it down by up to 8.2 mV and up by up to 9.0 mV. The samples differ from those of commit 8aa362a (47.9 to 63.6 mV), because the decoupling plates added three devices to the drawn netlist and the kit draws each device's mismatch in netlist order. The lowest sample is under the 50 mV that the sizing holds, so that margin does not cover mismatch at this corner. Mc still has some Vds above Vdsat in every sample. The sign-off's own mismatch samples run at tt only, where Mc has 605 mV of margin in the dark and 301 mV lit. With that margin no stage on the sizing's grid has a Kc above 0.78 at its worst corner, so the compensation stage takes some transimpedance away and Rf must carry it.

Sizing
------

``python -m quickreceiver.sizing`` (run by ``make build``) sizes the main loop and the compensation stage together. It took 471 s on two cores in the CI run of commit a6717c8.

The main loop is sized as before. One finger pair of each device is drawn as in the cell, extracted with R and C by ``signoff extract``, and swept at every corner. The DC sweep gives current, gm and gds, and the kit's device at the same bias gives the capacitances. A two-node model of the loop is then searched over L, the four widths and Rf, and the main loop drawn alone from the chosen sizes is extracted with R and C and run at every corner.

The compensation stage is sized on the schematic. For every Mc of 6 to 26 fingers and every M1 of 2 to 8 fingers (2.5 um each, L = 0.15 um) an operating-point run at every corner, dark and with 100 uA, gives the block's current, the margins of Mc and M1, Kc (OUT over X at 1.5 MHz) and Mc's load on X, its Cgs and Cgb plus its Cgd taken 1 + Kc times. A stage is refused if a margin falls under 50 mV anywhere or the block draws more than 5.5 mA at ff, 125 C, dark or lit. Of the stages left, those within 0.05 of the highest worst-case Kc are kept, and the three with the most load on X are tried, because a larger M1 moves the output's poles up.

The main loop is then searched again with X loaded by that stage's input and with its transimpedance budget raised to 62 dBOhm less the stage's worst-case Kc in dB, plus 0.2 dB. With Kc under 1 no loop holds the 700 MHz input-pole budget of the first part, so that budget is printed but no longer refuses a loop, and the loop with the highest input pole at ss, -40 C with high resistance is taken. The two parts are repeated until the main loop holds its budgets with the stage's own load.

The zero is placed with (24) at a unity-path weight of 0, which for our stage gives z = p on the model's lower root at tt. It is then moved up by a factor z/p of 1.0 to 1.3 in steps of 0.05. Cz is chosen as the square plate that puts Rg near 1500 or 2000 ohm at z/p = 1, and Rg follows from z for each factor. Each factor is run in AC on the schematic at the seven corners and at ss, -40 C and ff, 125 C with high and low passives, dark and lit, and the smallest that holds the budgets below is kept. Of the stages and Rg targets tried, the one with the highest worst-case bandwidth is built.

.. list-table:: Budgets of the sizing
   :header-rows: 1

   * - budget
     - limit
   * - main loop's current at ff, 125 C
     - at most 3.5 mA
   * - main-loop poles with Mc's load on X, every corner and ss, -40 C with low resistance
     - real, with the discriminant at least 20 % above zero
   * - main loop's transimpedance, lowest of the seven corners
     - at least 62 dBOhm less Kc in dB, plus 0.2 dB
   * - Vds - Vdsat of Mc and M1, every corner, dark and lit
     - at least 50 mV
   * - block current at ff, 125 C, dark and lit
     - at most 5.5 mA
   * - block transimpedance on the schematic, seven corners, dark and lit
     - at least 62 dBOhm
   * - block peaking on the schematic, seven corners, dark and lit
     - at most 0.7 dB
   * - block peaking on the schematic, passive corners, dark and lit
     - at most 1.2 dB

.. list-table:: Sizes
   :header-rows: 1

   * - device
     - size
   * - Ma (nfet_01v8)
     - 40 um, L 0.15 um, 16 fingers
   * - Mb (pfet_01v8)
     - 100 um, L 0.15 um, 40 fingers
   * - Mdn (nfet_01v8)
     - 10 um, L 0.15 um, 4 fingers
   * - Mdp (pfet_01v8)
     - 10 um, L 0.15 um, 4 fingers
   * - Rf (res_high_po, 1.41 um wide)
     - 2480 ohm in 2 segments
   * - Mc (pfet_01v8)
     - 45 um, L 0.15 um, 18 fingers
   * - M1 (nfet_01v8)
     - 10 um, L 0.15 um, 4 fingers
   * - Rg (res_high_po, 1.41 um wide)
     - 1150 ohm in 2 segments
   * - Cz (cap_mim_m3_1)
     - 9.4 by 9.4 um, 182.4 fF

The run took two rounds. The first main loop, Ma 30 um and Mb 60 um with Rf 2540 ohm, gave the best stage on the schematic (Mc 65 um and M1 17.5 um, 1638 MHz at the worst corner), but that stage's 96.4 fF on X broke the loop's real-pole budget. The second round settled on the sizes above, whose stage puts 67.4 fF on X and has a worst-case Kc of 0.775.

The model's lower root at tt is 552 MHz, and z/p = 1.3 puts the zero at 718 MHz with C1 = 192.8 fF. Exact cancellation (z/p = 1) peaks by 2.66 dB at the worst corner on the schematic, and z/p = 1.3 by 0.96 dB. The worst cases are lit and at the high passive corner, where the pole has moved up and Cz has grown. The worst-case bandwidth on the schematic falls from 1313 MHz at z/p = 1 to 1070 MHz at z/p = 1.3.

The model's Cf is too large. The device tables take each finger pair's overlap capacitance cgdo as its gate-drain coupling, but at the trip point the pfet's intrinsic cgd (dQg/dVd, which ngspice gives as a signed figure) is positive and takes most of that overlap back. We compare the model with an AC run of the drawn main loop at tt, with IN, FB and X each held by a source at the loop's trip point (0.860 V) and 1 V on X. The current into IN's source gives a Cf of 10.84 fF, of which Ma gives 9.86 fF and Mb only 0.98 fF (0.049 fF a finger pair, against a cgdo of 0.364 fF). The model gives 17.14 fF, 1.58 times as much, and the whole difference is in Mb. FB has a source of its own in this run, so Rf's current never reaches IN's source and nothing has to be subtracted. The string's own capacitance couples -0.23 fF across it (its middle node's capacitance to the body, seen through the two segments), which the model leaves out.

Taking Cf as cgdo - cgd, with cgd signed, gives 10.62 fF at tt. For one finger pair this rule follows the AC coupling within 0.03 fF at every corner from 0.6 to 1.2 V, and at ff it turns the pfet's coupling negative, as the AC run does. With it the model's lower root moves up by 4.4 to 8.0 %, from 552 to 585 MHz at tt, and lies within 0.5 % of pz at every corner, where with the overlap alone it sits 4.1 to 7.8 % under pz. The zero is placed on that root, so the built zero of 718 MHz is 1.23 times the corrected root rather than 1.3 times. The z/p search on the schematic has absorbed the model's 6 % error at tt. The overlap alone also makes the poles look more real than they are. On the built sizes the signed rule lowers the discriminant's share at ss, -40 C from 0.55 to 0.50, and with low resistance from 0.40 to 0.36, which still clears the budget of 0.20.

The compensation stage takes Mc's Cgd as cgdo plus the size of cgd, which adds the same intrinsic part instead of taking it away. For the built Mc at its bias at tt that gives 6.21 fF, against 0.48 fF in an AC run and 0.39 fF with the signed rule, so Mc's load on X reads 60.7 fF where an AC run of the stage alone gives 49.2 fF.

The signed rule is not in the sizing, because the sizing no longer finishes with it. We ran the sizing twice with the rule applied, once to the tables alone and once to both places, and neither time did the rounds that size the main loop and the stage on each other settle. With the rule in both places the second round reached 1660 MHz of worst-case bandwidth on the schematic at z/p = 1.25, but its main loop broke its own budgets with that stage's load, and the loop of the last round missed the raised transimpedance budget on the extracted cell (65.58 against 66.18 dBOhm at ss, -40 C). With the rule in the tables alone the last round found no stage up to z/p = 1.3. The built sizes hold every budget of the model with the signed rule in either place. Four cases hold the figures above as listed misses, and each of them passes with the signed rule. They are ``test_feedback_capacitance_within_25_percent`` and the pfet's ``test_gate_drain_of_a_finger_pair_against_ac`` in ``tests/test_sizing.py``, and ``test_mc_gate_drain_against_ac`` and ``test_mc_load_on_x_against_ac`` in ``tests/test_compensation.py``. The AC figures come from these tests' runs at commit 7dd0db2 on the sizes of commit 11e1d22, and the figures with the signed rule from the same runs and the sizing's model on a copy of commit 7dd0db2 with the rule applied. The sweep of one finger pair over the corners and the two sizing runs with the rule were made on such a copy and are not kept in the project.

The paper's alpha from (34) is 1.12 at B = -Kc = -0.86 (tt) and 1.00 at B = -1. The built split has Cgs,Mb / Cgs,Ma = 2.45 and 110.1 fF of Cgs, well under the 300 fF of (32) and (33). Rf's noise dominates, and the noise cost of the smaller split is small. The model gives 0.086 uA to 700 MHz at tt for the main loop as built and 0.083 uA at the optimum split, where the inverter would draw 3.96 mA.

The whole block has its own small-signal model on four nodes (IN, X, OUT and G1). The main loop's part comes from the device tables, and Mc's and M1's from their operating points. Its noise adds Rg, Mc and M1 to Rf and the inverter's channels. The sizing writes the model's current, transimpedance and bandwidth at every corner into ``build/sizes.json``, and ``make prediction`` holds them to the sign-off within 10 % at the seven corners with typical passives. In the CI run of commit a6717c8 the model reads the current 3.6 to 5.7 % high, the transimpedance 3.2 to 5.7 % low and the bandwidth 8.7 % low to 8.6 % high.

Each kind of figure that the sizing computes and the sign-off does not re-simulate is held to ngspice at one point at tt, in ``tests/test_compensation.py``.

.. list-table:: One-point checks at tt, on the built sizes
   :header-rows: 1

   * - figure
     - sizing
     - ngspice
     - test
   * - Kc
     - 0.862 from gm and gds
     - 0.865, OUT over X in AC
     - ``test_kc_against_the_ac_ratio``, within 5 %
   * - zero
     - 718 MHz from Rg and C1
     - 706 MHz, the stage alone driven at X
     - ``test_zero_against_the_stage_alone``, within 20 %
   * - whole-block current
     - 2.02 mA
     - 2.06 mA, operating point of the schematic
     - ``test_block_current_against_ngspice``, within 10 %
   * - Mc's current with light
     - must rise
     - 0.57 mA dark, 1.38 mA with 100 uA
     - ``test_mc_current_rises_with_light``
   * - input noise to 1 GHz
     - 0.179 uA from the block model
     - 0.171 uA from .noise of the schematic
     - ``test_block_noise_against_ngspice``, within 30 %
   * - Mc's margin at ff, 125 C with 100 uA
     - 54.07 mV, the sizing's bias run
     - 53.16 mV, operating point of the drawn netlist
     - ``test_mc_margin_of_the_drawn_netlist_against_the_bias_run``, within 2 mV
   * - Mc's Cgd
     - 6.21 fF, cgdo plus the size of cgd
     - 0.48 fF, Mc alone with 1 V on its drain
     - ``test_mc_gate_drain_against_ac``, within 5 % of Mc's cgdo, a listed miss
   * - Mc's load on X
     - 60.7 fF with Cgd taken 1 + Kc times
     - 49.2 fF, the stage alone driven at X
     - ``test_mc_load_on_x_against_ac``, within 10 %, a listed miss

Every tolerance in this table is under 50 %, so each comparison fails by itself on a figure at twice or half the ngspice value. The margin's 2 mV is tighter still. On the drawn netlist with one finger less in Mc, one finger less in M1, or Rf 5 % longer, the margin reads 69.78, -33.89 and 42.44 mV, and all three fail it. One finger less in Mdn gives 54.39 mV, which it does not catch. The ngspice figures in this table were printed from the tests' own runs on the sizes of commit 8aa362a, and the margin's from the run of commit 039f3b5 on the same sizes. The rows of Mc's Cgd and load come from the run of commit 7dd0db2 on the sizes of commit 11e1d22.

Layout
------

The cell holds three guard rings side by side. A p+ ring on VSS holds Rf, Mdn and Ma. An n+ ring in n-well on VDD holds Mb, Mdp and Mc. A second p+ ring on VSS holds M1 and Rg, with Cz above Rg on met3 and met4. The decoupling array covers the first two rings on met3 and met4. Each transistor has one dummy gate at each end, tied to its source, and each resistor string has a dummy segment at each end, shorted to VSS. The router joins the pins on met1 and met2. The cell is 1353.4 um² and carries 274.6 fF of extracted wiring capacitance, most of it the decoupling plates' met3 and met4 over the wiring below (181.2 fF before the array, in the run of commit 8aa362a).

The rings are held by our own layout check, ``make check-guard``, which runs ``python -m quickreceiver.checks.guard_ring`` on the box TIA, on tia_single and on every transistor test cell. It reads each GDS with ``klayout.db`` and takes every diffusion under poly as a transistor, dummies included. Each one must lie in a hole of a single merged tap polygon. An nfet needs a p+ ring tied by metal to the VSS label, and a pfet needs an n+ ring tied to VDD in the pfet's own n-well. The check prints one line for each device, named by the part that draws it (for example ``box_tia Ma nfet at (21.515, 2.590): p+ ring on VSS``). A failing device gets one of three causes: guard ring missing, guard ring open, or guard ring of the wrong kind. A ring that holds only part of a device's diffusion is reported as open. A GDS that is missing, unreadable or holds no transistor fails as well.

Ma and Mb face each other across the gap between the first two rings, with their gate bars at the bottom and their drain buses at the top. The IN wiring stays in the bottom band and the X wiring in the top band, which keeps the capacitance across Rf small. Mc's gate bar is at the top, so its gate pad lies next to Mdp's drain bus and X takes one short hop to it. M1's drain bus is level with Mc's, so the stage's current crosses between the rings on one met2 bridge, and OUT leaves the top edge just above it. Rg is turned so that its OUT end faces M1's drain and its G1 end lies near M1's gate bar. Cz is turned so that its VSS pad lies on the ring's top bar and its G1 pad faces M1's gate bar. IN and FB leave the bottom edge side by side, where the level above joins them.

The layout keeps the devices' current off resistive paths:

- Every source and drain region has a contact column at the densest pitch the rules allow (licon 0.17 um at 0.17 um spacing), with an li1 and a met1 strip over it.
- The source and drain buses of Ma, Mb, Mc and M1 are doubled in met2, joined to the met1 bus by a row of via1.
- The inverter's current crosses between its rings on one met2 bridge, 1 um wide, and so does the stage's.
- Supply straps of met2, 1 um wide every 3 um, run from each source strap to the ring. A met2 rail joins Mc's straps to Mb's, and a met1 VSS rail 1.5 um tall under all three rings joins the two p rings.
- Mdn and Mdp close their diodes on metal. Their li1 gate bar is joined to every drain strip that crosses it by an mcon.
- The router never uses a part's li1 or poly as a wire.

Supply decoupling
~~~~~~~~~~~~~~~~~

A row of cap_mim_m3_1 plates lies over each of the first two rings, on met3 and met4, which the router leaves free, so the array costs no area. Over the p ring the plates' met3 is on VSS and their met4 on VDD. Over the n ring it is the other way round. Each row's met3 drops by via2 onto its own ring's supply straps (Ma's on VSS, and Mb's, Mc's and the met2 rail that joins them on VDD), so the array reaches the sources of the devices it serves without the ring bars in between. Each row's met4 reaches across the gap between the rings to the other row's met3 through via3, the VDD sheet in the upper half of the rows and the VSS sheet in the lower half.

A plate must not straddle nwell, diff, tap, poly, li1 or met1 (capm.10 in the SKY130 periphery rules), so every plate edge lies in the clear space between a ring and its contents, or in a channel between two parts. A part wider than the kit's largest plate (30 um) gets no plate over it. The router keeps met1 off every plate's outline, Cz's included, so routes cross a plate's edge on met2. Neither the kit's KLayout deck nor Magic's rules check capm.10, so ``python -m quickreceiver.checks.mim`` reads it back from every built cell with plates in pytest.

The array is three plates, 27.81 um over the p ring and 27.18 and 12.13 um over the n ring, all 10.67 um tall, which gives 1.46 pF in the kit's nominal model.

Resistance study
~~~~~~~~~~~~~~~~

``make resistance`` extracts the cell with R and C (``signoff extract``) and runs ``python -m quickreceiver.studies.resistance``, which solves the wiring network of each net for the resistance from its pin to every device terminal, the others left open. A net without a pin (X and G1) is measured from its diffusions joined, or from its resistor ends joined where it has no diffusion. The study also gives the resistance to all terminals of one kind joined, and between the diffusions or resistor ends of two device groups on one net. Each resistor segment is named by its own instance (Rf_0, Rf_1), so the joint between two segments of a string is one of those paths. The table compares the layout of commit eb3deb0 (the C-only sign-off, with its sizes), extracted with R and C and studied with the code of commit e0de913, with the layout of commit e0de913 by ``make resistance``. Both are the main loop alone, whose output OUT is the node X of the whole cell.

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

The same study of the whole cell, on the sizes of commit 8aa362a, puts 28.4 ohm between the drains of M1 and Mc, 11.0 ohm between the X drains of Ma and Mb, and a median of 100 ohm from the OUT pin to the stage's drain regions (9.4 ohm with all of them joined). Measured from the inverter's drains on X, Rf's end is 17.2 ohm away, and Mc's gates 708 ohm at the median (62.1 ohm all joined), most of it each finger's own poly and contact. Measured from Rg's end on G1, Cz's pad is 17.6 ohm away and M1's gates 745 ohm at the median. Rf's two segments are joined through 22.3 ohm, and so are Rg's. These figures come from ``make resistance`` at commit 23f43d9.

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
     - voltage output of the compensation stage, at M1's Vgs (0.86 to 1.06 V in the dark, up to 1.24 V with 100 uA, on the schematic). The benches load it with 100 fF.
   * - VDD
     - supply
     - 1.8 V. The rows are held at 1.8 V. At 1.71 V the bandwidth at ss, -40 C in the dark fails the 700 MHz row.
   * - VSS
     - ground
     - also the substrate

Results
-------

The sign-off runs on the netlist extracted with R and C (``parasitics = "rc"``), with 300 fF at IN and 100 fF at OUT. Besides the seven corners of the specification it runs ss, -40 C and ff, 125 C with high and with low passives (res and cap together), because Cz does not track Rf and Rg. At ss the peaking is largest near room temperature, and with high res and cap and 100 uA it fails the 1.5 dB row there, which these corners do not show. The lit rows are the project's own and hold the locked limits with 100 uA of average photocurrent into IN. The mismatch rows hold 20 fixed-seed samples at tt. In that run the spec check took 179 s and the faults 60 s, and CI took 15 min 46 s in all.

.. list-table:: Worst corner of each row, whole block
   :header-rows: 1

   * - row
     - limit
     - dark, worst
     - where
     - 100 uA, worst
     - where
   * - transimpedance
     - at least 60 dBOhm
     - 63.09 dBOhm
     - ss_cold_low
     - 63.45 dBOhm
     - ff_hot_low
   * - bandwidth
     - at least 700 MHz
     - 949 MHz
     - ss_cold_low
     - 1325 MHz
     - ff_hot_high
   * - peaking
     - at most 1.5 dB
     - 0.03 dB
     - ss_cold_high
     - 1.30 dB
     - ss_cold_high
   * - input noise
     - at most 1.0 uA
     - 0.269 uA
     - ss_hot
     - 0.295 uA
     - ss_cold_low
   * - supply current
     - at most 6 mA
     - 4.28 mA
     - ff_hot
     - 5.13 mA
     - ff_hot_high

The block's supply current is decoupled on chip by the array's 1.46 pF between VDD and VSS (see Supply decoupling), which is 1.93 mA at tt in the dark and 4.28 mA at its worst corner.

.. list-table:: Each corner, dark and with 100 uA
   :header-rows: 1

   * - corner
     - tz dBOhm
     - bandwidth MHz
     - peaking dB
     - noise uA
     - current mA
   * - tt
     - 64.66, 66.20
     - 1377, 1894
     - 0.00, 0.82
     - 0.254, 0.287
     - 1.93, 2.71
   * - tt_cold
     - 64.14, 65.71
     - 1252, 1935
     - 0.00, 0.94
     - 0.223, 0.279
     - 0.98, 1.74
   * - tt_hot
     - 65.48, 65.85
     - 1310, 1540
     - 0.00, 0.10
     - 0.263, 0.266
     - 3.30, 4.02
   * - ss_cold
     - 64.47, 65.70
     - 957, 1687
     - 0.00, 0.88
     - 0.191, 0.273
     - 0.48, 1.09
   * - ss_hot
     - 66.01, 66.80
     - 1324, 1625
     - 0.00, 0.57
     - 0.269, 0.283
     - 2.45, 3.14
   * - ff_cold
     - 63.48, 65.11
     - 1329, 1986
     - 0.00, 0.53
     - 0.234, 0.274
     - 1.80, 2.67
   * - ff_hot
     - 64.47, 64.54
     - 1198, 1394
     - 0.00, 0.00
     - 0.254, 0.263
     - 4.28, 5.01
   * - ss_cold_high
     - 65.60, 66.90
     - 961, 1645
     - 0.03, 1.30
     - 0.179, 0.257
     - 0.48, 1.22
   * - ss_cold_low
     - 63.09, 64.23
     - 949, 1707
     - 0.00, 0.51
     - 0.203, 0.295
     - 0.48, 0.96
   * - ff_hot_high
     - 65.57, 65.24
     - 1204, 1325
     - 0.00, 0.09
     - 0.248, 0.239
     - 4.28, 5.13
   * - ff_hot_low
     - 63.13, 63.45
     - 1170, 1429
     - 0.00, 0.00
     - 0.263, 0.288
     - 4.28, 4.89

Under mismatch at tt the worst of 20 samples is 64.50 dBOhm (sample 10), 1327 MHz (sample 13), 0 dB of peaking and 1.95 mA (sample 14).

In the dark the worst-case bandwidth is 949 MHz against 839 MHz for the main loop alone in its RC sign-off of commit e0de913, 13 % more, and no corner peaks by more than 0.03 dB. With light both the bandwidth and the peaking rise, to 1325 MHz and 1.30 dB at their worst corners. Against the run of commit 8aa362a, before the decoupling array, the worst cases moved by 0.02 dBOhm, 1 MHz of bandwidth, 0.01 dB of peaking lit and 0.03 mA of current lit.

The same run found the layout clean in the kit's KLayout deck and in Magic's full rules, matched it to its schematic in LVS (94 devices and 5 ports), and caught all three planted faults. rf_halved fails the transimpedance row (56.91 dBOhm at ss_cold_low), and comp_missized, Rg at three times its value, fails the peaking row (6.65 dB at ss_cold_high, and over 1.5 dB at all 11 corners). The third planted fault, guard_ring_absent, draws the cell without its three rings, and ``make check-guard`` exits with 2 on it and prints "guard ring missing". The patch applied to a copy by hand gave that cause for all six transistors of the cell, while the twelve transistor test cells passed. The kit's rules see the missing rings too. A DRC and LVS run on that patched copy (``--only drc,lvs``) failed LU.2, LU.3 and nwell.4 with Magic, failed the via enclosures where the supply straps had lost the rings' met1 under them, and found the substrate and the n-wells untied in LVS.

Loop gain
~~~~~~~~~

``benches/loop.sp`` measures the gain T of the main loop with Tian's probe at the break between FB and IN, on the flat extracted netlist with 300 fF at IN and 100 fF at OUT. The probe is a 0 V source from FB to IN and a current source into IN. The bench runs AC twice, once with 1 V on the source and once with 1 A from the current source. Seen from the break, the block is a two-port with FB as port 1 and IN as port 2, and the bench combines the two runs into

    T = (y12 + y21) / (y11 + y22)

without ever forming the y-parameters. 1 + T is then the admittance of the closed node over that of its two sides apart, so its zeros are the closed loop's poles, and the path back from FB to IN through Rf and the gate-drain capacitance needs no separate treatment. The comment in the bench gives the combination. T is positive at low frequency, and the phase margin is 180 degrees plus the phase of T where the magnitude of T falls through 1. The bench prints the loop gain at 1 MHz (``loop_gain_db``) on every run, but the crossover (``unity_ghz``) and the margin (``phase_margin_deg``) only where T starts above 1 within 90 degrees of zero phase and falls through 1 exactly once between 1 MHz and 30 GHz. On any other curve it prints why and no margin, so the row fails.

The compensation stage takes X at Mc's gate and drives only OUT, which leads back to X through Mc's own Cgd and to IN not at all. It loads X, which the bench sees because it runs the whole cell, but it closes no loop through Rf, so the margin of the main loop is that of the block. The project's rows hold the margin at 45 degrees or more at every corner, dark (loop_phase_margin) and with 100 uA (loop_phase_margin_lit).

.. list-table:: Main loop from the probe, dark and with 100 uA
   :header-rows: 1

   * - corner
     - loop gain at 1 MHz, dB
     - crossover, MHz
     - phase margin, degrees
   * - tt
     - 10.88, 14.85
     - 364, 539
     - 101.8, 91.2
   * - tt_cold
     - 11.00, 14.77
     - 369, 533
     - 100.4, 90.0
   * - tt_hot
     - 10.73, 13.71
     - 345, 468
     - 102.8, 94.9
   * - ss_cold
     - 11.80, 14.42
     - 376, 481
     - 95.4, 87.8
   * - ss_hot
     - 11.43, 14.83
     - 369, 511
     - 100.2, 90.9
   * - ff_cold
     - 10.08, 14.23
     - 343, 529
     - 104.4, 93.5
   * - ff_hot
     - 9.93, 12.56
     - 318, 423
     - 105.4, 98.4
   * - ss_cold_high
     - 11.80, 14.15
     - 339, 426
     - 96.1, 89.7
   * - ss_cold_low
     - 11.80, 14.70
     - 426, 550
     - 94.5, 85.7
   * - ff_hot_high
     - 9.93, 12.97
     - 282, 393
     - 105.7, 97.9
   * - ff_hot_low
     - 9.93, 12.09
     - 367, 464
     - 105.0, 99.0

These figures come from ``signoff run signoff/box_tia.toml --only spec`` at commit afec82c, which met both rows (17 of 17 items, 221 s on two cores). The worst margins are 94.5 degrees dark and 85.7 degrees with 100 uA, both at ss_cold_low. Light raises the loop gain by 2.2 to 4.2 dB and the crossover with it, so the margin falls. At the crossover the phase of T has turned by only 74 to 86 degrees in the dark and 81 to 94 degrees with light, so the loop is close to a single-pole loop there.

``tests/test_loop.py`` runs the bench's own text with stand-ins for the cell whose T is worked by hand (an inverting transconductor into a resistor and 100 fF on X, with Rf back to FB). Two of them give 20.0 dB, 1.278 GHz and 67.4 degrees, and 34.0 dB, 3.80 GHz and 33.3 degrees, and the bench must match within 0.1 dB, 1 % and 1 degree. Either run alone would miss the first stand-in's figures by more than that. Curves without one crossover must print no margin. They are a loop gain of 0.98 (and 1.02, which must print one), a series LC trap on X that makes the magnitude of T cross 1 three times, a non-inverting stand-in, and a stand-in whose phase starts at -91.2 degrees (and -88.9 degrees, which must print one).

On the schematic at tt in the dark the probe is held to a second simulation and to a hand figure. The second simulation (``tests/cases/loop_broken.sp``) cuts Rf's FB end from IN, keeps the DC loop closed through 1 kH from FB to IN, drives IN through 1 F, and reads T = -v(FB)/v(IN). FB is loaded by a second copy of the block whose IN is the load, with its own 300 fF, biased at the same trip point. With 300 fF alone on FB the crossover reads 666 MHz, so the replica matters. The hand figure is (gm,Ma + gm,Mb) over the conductance on X, which is gds of Ma, Mb, Mdn and Mdp plus gm of Mdn and Mdp (19.89 mS over 5.66 mS), with Rf into IN's capacitance at 1 MHz, which moves it by under 0.001 dB.

.. list-table:: One-point checks of the probe at tt, dark, on the schematic
   :header-rows: 1

   * - figure
     - probe
     - other
     - test
   * - loop gain at 1 MHz
     - 10.913 dB
     - 10.913 dB, loop cut by hand
     - ``test_probe_against_the_loop_cut_by_hand``, within 0.5 dB
   * - crossover
     - 405.7 MHz
     - 403.5 MHz, loop cut by hand
     - the same test, within 2 %
   * - phase margin
     - 103.30 degrees
     - 103.43 degrees, loop cut by hand
     - the same test, within 2 degrees
   * - loop gain at 1 MHz
     - 10.913 dB
     - 10.917 dB, by hand from the operating point
     - ``test_loop_gain_against_the_operating_point``, within 0.2 dB

A factor of 2 in T is 6 dB, and a swapped sign or an inverted phase moves the margin by far more than 2 degrees, so each of these comparisons catches them. On copies of the bench with T's sign swapped, T doubled, the margin taken as 180 degrees minus the phase, the current source turned round, the voltage run alone or the factor 2 dropped from the combination, 5 to 11 of the file's cases failed. The extracted wiring lowers the crossover at tt from 406 to 364 MHz and the margin from 103.3 to 101.8 degrees.

Supply ripple
~~~~~~~~~~~~~

``make supply`` feeds VDD through a package model of 1 nH and 1 ohm in series from the 1.8 V source, which also carries 1 V of AC ripple, and reads the ripple at the VDD pin and at OUT at tt (``benches/supply.sp`` on the netlist extracted with R and C, with 300 fF at IN and 100 fF at OUT). It draws the block with and without its array. These are figures, not rows. The table gives them for 1 V at the source, from the run at commit 56dc4de.

.. list-table:: Supply ripple at tt, per 1 V at the source
   :header-rows: 1

   * - array
     - light
     - VDD, 100 MHz
     - VDD, 1 GHz
     - OUT, 100 MHz
     - OUT, 1 GHz
   * - 1.46 pF
     - dark
     - 993.0 mV
     - 1060.7 mV
     - 594.7 mV
     - 422.6 mV
   * - 1.46 pF
     - 100 uA
     - 992.2 mV
     - 1057.3 mV
     - 677.6 mV
     - 404.6 mV
   * - none
     - dark
     - 992.5 mV
     - 997.1 mV
     - 591.1 mV
     - 398.1 mV
   * - none
     - 100 uA
     - 991.7 mV
     - 993.8 mV
     - 671.6 mV
     - 394.1 mV

The array buys nothing against ripple from the supply at these frequencies, and at 1 GHz it makes it 0.5 dB worse at both pins. The block alone loads VDD with 130 to 160 ohm and little reactance, far more than the package's 1 + j6.3 ohm at 1 GHz, so the pin sees nearly all of the ripple with or without the array. The array's 1.46 pF is 109 ohm at 1 GHz, and with the package's 1 nH it forms a series resonance near 4 GHz, below which it raises the pin's ripple. To lower the ripple at 1 GHz at all, the array would need about 50 pF, and for 20 dB about 280 pF, which is 18 to 100 times the block's area in cap_mim_m3_1. Rejection of supply ripple at these frequencies has to come from the package or board, or from the circuit itself. The block passes 0.59 of the ripple to OUT at 100 MHz and 0.40 at 1 GHz in the dark (4.5 and 8.0 dB of rejection), and no row of the specification covers it. What the array does do is hold the block's own current steps on chip and lower the supply's impedance above the resonance.

``tests/test_supply.py`` holds the study's measurement to a hand calculation, the magnitude of 1 / (1 + Zpkg Y), on a stand-in of 20 ohm and 1 nF, within 1 % at both frequencies. It also holds the ripple computed from the admittance under an ideal source to the package run. On the extracted block of commit 1957016, which had no array, the admittance under an ideal source (``tests/cases/supply_admittance.sp``, 7.51 - j0.16 mS at 100 MHz and 6.37 + j0.68 mS at 1 GHz) gives 992.44 and 997.09 mV by hand, within 0.01 % of that block's package run.

Plain single-stage reference
----------------------------

The specification's stretch row compares the box with a plain single-stage TIA at the same supply current. That reference is the cell tia_single. It is an inverter, Ma (nfet_01v8) and Mb (pfet_01v8) with both gates on IN and both drains on OUT, and a res_high_po Rf from OUT back to FB. It has no gain-setting load and no compensation stage, so its loop gain A is that of the inverter alone (about 10 at tt). ``box_tia.build`` draws it from the ``single`` entry of ``build/sizes.json`` as the main loop alone, under the cell name tia_single, with the same fingers, rings and decoupling array as the box. Its ports are those of the box. It is signed off as a cell of ``signoff/box_tia.toml``. In the whole run on the build of commit e49c1d0 it was clean in the kit's KLayout deck and in Magic, matched in LVS (90 devices and 5 ports) and extracted with R and C. The box's rows name box_tia, so they do not judge it.

.. list-table:: Sizes of tia_single
   :header-rows: 1

   * - device
     - size
   * - Ma (nfet_01v8)
     - 70 um, L 0.15 um, 28 fingers
   * - Mb (pfet_01v8)
     - 145 um, L 0.15 um, 58 fingers
   * - Rf (res_high_po, 1.41 um wide)
     - 2000 ohm in 2 segments

The cell is 685.4 um² and carries 196.6 fF of extracted wiring capacitance.

Sizing
~~~~~~

The reference must be the best plain TIA that we can build at the box's current, or the ratio flatters the box. ``quickreceiver/sizing/single.py`` sizes it on the schematic after the box is sized. The box's current at tt comes from an operating point of the box's schematic (2.062 mA), and every candidate must draw at most that and no more than 3 % less at tt, also on the schematic. The search runs over L (0.15, 0.18, 0.2, 0.25 and 0.3 um), the ratio of Mb to Ma (0.75 to 4, in pairs of the box's 2.5 um fingers) and Rf (1000 to 5000 ohm in steps of 100 ohm). At each L and ratio the size is the one whose current falls in that window. Each candidate carries 300 fF at IN and 100 fF at OUT, as the box does, and must keep its peaking within 1.5 dB and its transimpedance at 60 dBOhm or more at the seven corners and at ss, -40 C and ff, 125 C with low and high passives. Of those, the largest transimpedance times bandwidth at tt wins. A plain inverter TIA is fastest near a Butterworth pair of poles, so there is no rule on real poles here.

Every Rf is run at tt first. The other corners take each shape's Rf values in falling order of their product at tt, two at a time, so the first value that holds every rule is that shape's best. The search writes each device as one line with m set to its finger count, because the drawn fingers are all alike and this parses several times faster. The sizing then runs the drawn cell's netlist at tt and stops if its current or bandwidth differs from the search's by more than 0.1 %. ``test_search_netlist_matches_the_drawn_cell`` holds the two forms to each other at ss, -40 C.

The best product at each L in the run of commit e49c1d0 was:

.. list-table:: Best candidate at each L (schematic, tt)
   :header-rows: 1

   * - L
     - best ratio
     - Ma, Mb
     - Rf
     - product
   * - 0.15 um
     - 2
     - 70, 145 um
     - 2000 ohm
     - 2.808 THz Ohm
   * - 0.18 um
     - 3
     - 105, 315 um
     - 2000 ohm
     - 2.329 THz Ohm
   * - 0.2 um
     - 4
     - 120, 480 um
     - 2200 ohm
     - 2.067 THz Ohm
   * - 0.25 um
     - 2.5
     - 240, 600 um
     - 1800 ohm
     - 1.477 THz Ohm
   * - 0.3 um
     - 4
     - 245, 980 um
     - 2100 ohm
     - 1.182 THz Ohm

At L = 0.15 um the product moves little with the ratio (2.69 to 2.81 THz Ohm from 1.5 to 4). A longer channel needs far wider devices for the same current, and their capacitance at IN costs more than the gain they add. ``build/sizing.txt`` lists every L and ratio. A diode-connected load (Mdn and Mdp of one or two finger pairs each) was tried at each length's best ratio. It lowers A and takes current from the inverter, and the best loaded candidate reached 1.746 THz Ohm, so tia_single has no load. No rule binds the winner. Its worst peaking is 0.20 dB and its lowest transimpedance 63.49 dBOhm, both at ss_cold_low, and 2000 ohm is where its product at tt peaks.

The search added 30 to 36 s to the sizing on four cores, and 57 s on two cores in a run of the search alone (``SIZING_JOBS=2``).

The bandwidth of the drawn cell at tt is compared with a two-node model in ``test_bandwidth_against_the_two_node_model``. The model takes gm, gds and the capacitances of one finger of Ma and of Mb from the operating point of the schematic, times their finger counts. ngspice gives the intrinsic capacitances as signed derivatives dQx/dVy, and at the trip point the pfet's dQg/dVd is positive and takes back most of its overlap, so Cgd is cgdo - cgd (18.3 fF, where cgdo + abs(cgd) would give 37.3 fF). With Cin = 529.1 fF, Cout = 157.8 fF, gm = 32.0 mS and gds = 2.71 mS the model gives 1515 MHz and 65.18 dBOhm, against 1548 MHz and 65.17 dBOhm from the schematic. The test allows 15 % and 0.3 dB.

Results against the box
~~~~~~~~~~~~~~~~~~~~~~~

``benches/tzbw.sp`` runs the box and tia_single side by side, each with 300 fF at IN, FB joined to IN by a 0 V source, 100 fF at OUT and the photocurrent parameter of the ac bench. It prints ``ratio``, the box's transimpedance times bandwidth over tia_single's (ohms times hertz, -3 dB from the 1 MHz value as in the ac bench), both supply currents, and each cell's transimpedance, bandwidth and peaking. The stretch row tz_bandwidth_gain holds ratio at 1.3 or more. It is measured at every corner in the whole run and gates nothing.

The box falls short of 1.3 at every corner. The lowest ratio is 0.600 at ss_cold_low, where the box gives 63.09 dBOhm and 949 MHz and tia_single 63.77 dBOhm and 1462 MHz, and the highest is 1.047 at ff_hot_high. On the schematics the box gives 0.933 of the reference's product at tt, 0.628 at ss_cold and 0.908 at ff_hot.

.. list-table:: tia_single extracted with R and C, dark, and the ratio of the box's product to it
   :header-rows: 1

   * - corner
     - tz dBOhm
     - bandwidth MHz
     - peaking dB
     - current mA (box)
     - ratio, extracted
     - ratio, schematic
   * - tt
     - 65.39
     - 1406
     - 0
     - 1.896 (1.930)
     - 0.901
     - 0.933
   * - tt_cold
     - 65.16
     - 1403
     - 0
     - 0.961 (0.978)
     - 0.793
     - 0.796
   * - tt_hot
     - 65.78
     - 1313
     - 0
     - 3.245 (3.297)
     - 0.963
     - 0.997
   * - ss_cold
     - 65.12
     - 1331
     - 0.42
     - 0.474 (0.484)
     - 0.667
     - 0.628
   * - ss_hot
     - 65.83
     - 1461
     - 0
     - 2.401 (2.448)
     - 0.925
     - 0.948
   * - ff_cold
     - 65.11
     - 1256
     - 0
     - 1.778 (1.802)
     - 0.877
     - 0.896
   * - ff_hot
     - 65.70
     - 1142
     - 0
     - 4.223 (4.282)
     - 0.910
     - 0.908
   * - ss_cold_high
     - 66.23
     - 1227
     - 0.32
     - 0.474 (0.484)
     - 0.728
     - 0.704
   * - ss_cold_low
     - 63.77
     - 1462
     - 0.55
     - 0.474 (0.484)
     - 0.600
     - 0.546
   * - ff_hot_high
     - 66.80
     - 999
     - 0
     - 4.223 (4.282)
     - 1.047
     - 1.083
   * - ff_hot_low
     - 64.38
     - 1340
     - 0
     - 4.223 (4.282)
     - 0.756
     - 0.712

The extracted figures are from the whole run of ``signoff run signoff/box_tia.toml`` on the build of commit e49c1d0, and the schematic ratios from ``signoff sim signoff/box_tia.toml tzbw --corner NAME --schematic`` on the same build. On the schematics the currents are 2.062 mA (box) and 2.016 mA (tia_single) at tt, and 4.658 and 4.572 mA at ff_hot.

What costs the box most is its gain-setting load on X. We ran the built schematics at tt, ss_cold and ff_hot with the lines of some devices deleted from the netlists (a run outside the project's code, on the build of commit e49c1d0, with the bandwidth read as the sizing reads it). All figures are dark and against tia_single's product at the same corner.

.. list-table:: The box's schematic with parts removed, product over tia_single's
   :header-rows: 1

   * - netlist
     - tt
     - ss_cold
     - ff_hot
   * - the box as built
     - 0.932
     - 0.628
     - 0.909
   * - the box without Mdn and Mdp
     - 1.976 (3.46 dB of peaking)
     - 1.269 (2.29 dB)
     - 2.385 (2.36 dB)
   * - the main loop alone, X loaded by 100 fF
     - 0.397
     - 0.434
     - 0.437
   * - the main loop alone without Mdn and Mdp
     - 1.263
     - 1.119
     - 1.266

The load holds A near 3.3 where the inverter alone has about 10, and the main loop with it reaches only 0.40 of the reference's product. Without it the same loop beats the reference on less current (1.28 mA against 2.02 mA at tt), because its devices are smaller. The compensation stage multiplies the main loop's product by 2.3 at tt, which is not enough to make up for the load. Without Mdn and Mdp the whole box reaches twice the reference's product at tt, but the zero no longer sits on the loop's pole and the response peaks by 2.3 to 3.5 dB, so that box would need its stage placed again. Kc under 1 costs less. At tt Kc is 0.865 in the dark, which takes 1.26 dB of transimpedance and so 13.5 % of the product. With Kc = 1 and nothing else changed the ratio at tt would be about 1.08, still under 1.3.

Photocurrent loop
-----------------

Without help, the photodiode's average current flows in Rf, so X falls by Iavg Rf with light and every figure of the block moves with the light level. The photocurrent loop takes that average off IN. An nfet sink Ms with source degeneration Rs draws current from IN to VSS. An OTA compares IN with X through low-pass filters and drives Ms's gate, which carries the integrating capacitor Cint. In steady state the loop sets IN and X equal, up to the OTA's offset, so the average no longer flows in Rf and X stays at the dark trip point. A pedestal resistor from VDD to IN gives the sink a standing current to carry in the dark, so that the loop stays closed whatever the sign of the OTA's offset.

The loop is so far sized and run on the schematic only. Its netlist is written by ``quickreceiver/cells/photocurrent.py`` from ``build/photocurrent/sizes.json``, and every device line comes from the library's own primitives (``transistor()``, ``group()``, ``mirror()``, ``resistor_string()`` and ``capacitor()``), so the netlist is the one that the drawn loop will extract to. It has the ports IN, X, VDD and VSS and attaches to the box TIA's IN and X. The box TIA's cell, netlist and sizes are unchanged.

Unless a figure names another run, figures here come from ``build/photocurrent/report.txt`` and ``figures.json`` of ``make photocurrent`` at commit c059785, run on six cores in about six minutes.

Circuit
~~~~~~~

.. list-table:: Devices of the loop
   :header-rows: 1

   * - device
     - kind and size
     - nets
     - role
   * - Ms
     - nfet_01v8, 6 fingers of 2.5 um, L = 0.15 um
     - gate VG, drain IN, source SS
     - the sink
   * - Rs
     - res_high_po 1.41 um, 2700 ohm in 2 segments
     - SS to VSS
     - degeneration; sets the sink's noise and, with the OTA's swing, its capacity
   * - Rped
     - res_high_po 0.35 um, 100 kOhm in 4 segments
     - VDD to IN
     - the pedestal, which feeds the sink's standing current into IN
   * - Rfi1, Rfx1
     - res_high_po 0.35 um, 1500 ohm in 1 segment
     - IN to FI1, X to FX1
     - the short first segment of each filter
   * - Rfi2, Rfx2
     - res_high_po 0.35 um, 38.5 kOhm in 6 segments
     - FI1 to FI, FX1 to FX
     - the rest of each filter
   * - Cfi, Cfx
     - cap_mim_m3_1, 20 by 20 um (0.81 pF)
     - FI and FX to VSS
     - the filters' capacitors
   * - Mp (pair)
     - pfet_01v8 group ABBAABBA, fingers of 8 by 0.25 um, body on VDD
     - A: gate FI, drain DA; B: gate FX, drain DB; source TAIL
     - the OTA's input pair, 4 fingers each on one centroid
   * - Mla, Mlb
     - nfet_01v8 common-centroid mirrors 1:1, fingers of 2 by 4 um
     - diode DA to VG, diode DB to PM
     - the pair's loads; Mla sinks A's current from VG
   * - Mlp
     - pfet_01v8 common-centroid mirror 1:1, fingers of 2 by 4 um
     - diode PM to VG
     - turns B's current and sources it into VG
   * - Mt (tail)
     - pfet_01v8 group of 16 diode fingers A and one output finger B, each 1 by 2 um
     - A: PB; B: TAIL
     - the bias mirror, which gives the tail a sixteenth of the reference
   * - Rb
     - res_high_po 0.35 um, 400 kOhm in 10 segments
     - PB to VSS
     - sets the reference current
   * - Cint
     - cap_mim_m3_1, 2 plates of 25.89 um (2.71 pF)
     - VG to VSS
     - the integrating capacitor

The OTA is a current-mirror OTA. Each half of the pair works into the diode of its own nfet mirror, so the pair's drains sit at a diode's Vgs whatever the sink's gate does. A first form with a simple mirror load put the output on the pair's drain, and there the drain-induced shift of the short pair's threshold held the loop gain near 4 (24 uA of a 100 uA step stayed in Rf at tt). With the pair's drains held, 1 % of the step stays in Rf. The sink's gate can also swing up to about 1.6 V, which is what gives the sink its capacity at 1.71 V.

The signs work as follows. Light raises IN against X, A conducts less, Mla sinks less from VG, and VG rises, so Ms sinks more.

The sink can only take current out of IN. If the OTA's offset asks for current into IN in the dark, the sink turns off and the loop opens (RD4). The pedestal Rped feeds (VDD - V(IN)) / Rped into IN, 9.4 uA at tt, and the sink takes it back out. The loop still holds X at IN plus the OTA's offset, so the pedestal never flows in Rf, and the sink carries the pedestal plus the offset over Rf. The loop opens only where the offset reaches -Rf / Rped of the pedestal's drop, about -23 mV, which is 6 standard deviations of the OTA's random offset.

The first form of the loop kept the sink on with a designed offset instead (5 fingers of B to 4 of A), and that offset drives its standing current through Rf, which raises X as negative light would. On this box every microampere in Rf costs about 21 MHz at ss, -40 C, where the bandwidth is lowest (1080 MHz in the dark without the loop, 971 MHz at -5 uA and 867 MHz at -10 uA, from runs of the bare block outside the sizing at commit 11e1d22). A designed offset also shrinks in weak inversion at -40 C, where it is only (n kT/q) ln(B/A), 13 mV for 5:4 at ss, -40 C in a run at commit 11e1d22, and a run of the first form on seeds that had not chosen it left the sink off in one sample in 20 there. Making it 4 standard deviations of the first form's random offset at -40 C would have needed about 2:1 and 15 uA in Rf. The pedestal keeps the pair balanced, and with it the loop costs the block 58 MHz at ss, -40 C in the dark, against 172 MHz with the 5:4 pair (table below and the run of commit 349604b).

The OTA's random offset comes from its pair and its mirrors. A threshold step in a mirror device moves its current by gm / I times the step, and the pair takes that back with its own I / gm, so each mirror counts at the ratio of the two. By hand from the kit's threshold mismatch per finger (``quickreceiver.studies.mismatch.vth_sigma``) and the operating point at tt, the first form's 4 um pair fingers at L = 0.15 um and 1 by 2 um mirror fingers give 7.7 mV, 5.1 mV of it from the pair and 5.8 mV from the mirrors, whose steps the short pair's I / gm of 66 mV raises by up to 1.6 times (worked at commit 63c7a76 on the first form's sizes). The pair now has 8 um fingers at L = 0.25 um and the mirrors 2 by 4 um fingers, and the same estimate gives 3.4 mV at tt against 3.96 mV over the reporting seeds. That also narrows the spread of X about IN, which moves the bandwidth at ss, -40 C by about 35 MHz a standard deviation (1.77 uA of spread in the sink's current there, times 21 MHz a microampere).

The pair is a pfet pair, because IN falls to 0.77 V at ss, -40 C and 1.71 V and an nfet pair would leave its tail under 100 mV (RD5). At 30 nA a finger the pfet's source-gate drop grows with L, so L is the longest that leaves the tail its margin at every corner. With 8 um fingers that is 0.25 um. The tail carries 122 nA at tt (110 nA at ss, -40 C and 136 nA at ff, 125 C).

Each filter is about 40 kOhm, with its first segment short, because the kit's model puts half of each segment's capacitance at each end (RD1). A filter acts as a resistor to AC ground for the signal, because above its corner the far end sits on its capacitor. On this box a 10 kOhm filter costs about a tenth of the bandwidth at ss, -40 C, so the sizing tries larger ones (see below). The filters' corner, 40 kOhm with 0.81 pF or about 5 MHz, stays two decades above the loop's corner. The pedestal, at 100 kOhm, is a resistor to AC ground on IN as well, and adds 4 kT / Rped to the input noise.

Sizing
~~~~~~

``make photocurrent`` runs ``python -m quickreceiver.sizing.photocurrent --sizes build/sizes.json --out build/photocurrent``. It reads Rf from the box TIA's sizes and the box TIA's schematic netlist (``build/spice/box_tia.spice``), which it rebuilds first when it is older than the sizes or the drawing code, gives that subcircuit X as a sixth port, and runs it with the loop attached in ngspice, one thread a run. The benches are those of the sign-off (300 fF at IN, 100 fF at OUT, FB joined to IN by a 0 V source), with a second 0 V source between IN and the loop. The corners are the eleven of ``signoff/box_tia.toml`` and its locked limits file, and four more at 1.71 V: ss, tt and ff at 125 C with high passives (RD2), and ss at -40 C with low passives (RD5). The standing current is run at 26 corners: these 15, each also at the other supply (1.8 V or 1.71 V). The run writes ``build/photocurrent/sizes.json``, ``report.txt``, ``figures.json`` and ``loop.spice``. It is not part of ``make build`` or of CI's sign-off.

The steps are taken in this order, each with the earlier ones fixed.

1. The pair's L is the longest of 0.5, 0.35, 0.25 and 0.15 um that keeps the tail's Vds - Vdsat at 50 mV or more at every corner, dark and at 200 uA. 0.35 um left 0.7 mV at ss, -40 C and 1.71 V with low passives, so 0.25 um is used, with 54 mV there.
2. Rped is the largest of 100, 80, 60, 50, 40 and 30 kOhm for which, at each of the 26 corners, the dark sink current without mismatch is at least 5 standard deviations of its spread over mismatch seeds 1 to 20, and every one of those samples sinks 1 uA or more. The budget row asks for 4 standard deviations on seeds 21 to 40, which chose nothing. A standard deviation from 20 samples is itself uncertain by about 16 %, so the choice asks for 5. Every choice is drawn in 4 segments, so that one seed gives every device of the loop the same draw whichever is tried. The first, 100 kOhm, holds with 8.14 standard deviations at its worst corner (ff_cold at 1.71 V), so it is used.
3. Rs and Ms are searched from the largest Rs (3000 ohm down in steps to 1600 ohm, for the least noise) and then from the fewest fingers of Ms (2 to 12, for the least capacitance on IN). The first pair that holds a capacity of 220 uA at every corner is kept. Capacity is the highest average photocurrent of a DC sweep (0 to 300 uA in 2 uA steps) up to which the current in Rf stays within 10 uA of its dark value, that is, X within about 25 mV. It counts the OTA's output swing, Ms's body effect and the pedestal because it is measured on the closed loop. 3000 ohm reached at most 218 uA (12 fingers), and 2700 ohm with 6 fingers gives 226 uA.
4. The filters are 10, 20 or 40 kOhm, and the one that costs the block the least bandwidth in the dark at ss, -40 C is kept. The block gave 963.6, 1007.6 and 1027.8 MHz, so 40 kOhm is used.
5. Cint is scaled once from a trial of 2 plates of 30 um, so that the highest low corner over every corner at 100 and 200 uA lands on 70 kHz, and the sized loop is run again. 70 kHz leaves 30 % of the 100 kHz limit for extraction and mismatch.

The sink's current is read as the sum of its fingers' drain currents. Under mismatch every finger draws its own threshold, so one finger's current times the finger count reads the sink wrong by its own threshold step, up to a few microamperes.

Figures on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table:: Budgets, at the corner that sets each
   :header-rows: 1

   * - figure
     - budget
     - worst
     - where
     - review run
   * - low corner at 100 and 200 uA
     - at most 100 kHz
     - 68.9 kHz
     - ff_hot_low, 200 uA
     - 54 kHz at tt with 100 uA, 73.5 kHz at worst
   * - sink capacity
     - at least 200 uA (RD2)
     - 226 uA
     - ss_hot_high_1v71
     - Ms left saturation near 108 uA at ss, 125 C, high passives, 1.71 V
   * - tail Vds - Vdsat
     - at least 50 mV (RD5)
     - 54 mV
     - ss_cold_low_1v71, dark
     - 89 mV against a Vdsat of 91 mV
   * - dark sink current, every sample of seeds 21 to 40
     - at least 1 uA (RD4)
     - 4.18 uA
     - ff_hot_high_1v71, seed 28
     - under 60 nA in 9 of 20 samples
   * - dark sink current over its spread, seeds 21 to 40
     - at least 4 standard deviations (RD4)
     - 5.30
     - ff_cold_1v71
     -
   * - added input noise at 100 uA
     - at most 0.15 uA
     - 0.109 uA
     - tt
     - 0.09 uA
   * - settling of X to 5 mV
     - at most 44.3 us
     - 19.0 us
     - ff_hot, step down
     - 16 to 24 us

The settling limit, the standing-current budgets and the added-noise budget are the sizing's own. The settling limit is set from the design before the step runs: twice the time that the tail takes to slew Cint across the gate's swing from dark to 100 uA, plus ln(100 uA Rf / 5 mV) time constants of the loop's corner at 100 uA, all at tt. The step is a transient of the average photocurrent from 0 to 100 uA at 2 us and back at 102 us, with 100 ns edges, and the settling is the time from each edge until X stays within 5 mV of its value at the end of that half. X must first move by at least half of 100 uA Rf (124 mV) after each edge, or the run fails, because a step that never reaches X would otherwise read as settled at once. It moves by 160 to 200 mV (A / (1 + A) of 100 uA Rf, because the slow loop has not moved yet) and returns without crossing its final value (read from the step runs' waveforms after the run). The step was run at tt, ss_cold and ff_hot.

.. list-table:: Low corner of the transimpedance, capacity and the sink's margin at each corner of the sizing
   :header-rows: 1

   * - corner
     - low corner kHz, 100 and 200 uA
     - capacity uA
     - Ms Vds - Vdsat at 200 uA, mV
   * - tt
     - 51.4, 54.7
     - 284
     - 192
   * - tt_cold
     - 45.8, 48.9
     - 282
     - 193
   * - tt_hot
     - 50.2, 53.9
     - 280
     - 189
   * - ss_cold
     - 45.6, 48.8
     - 274
     - 180
   * - ss_hot
     - 50.6, 54.1
     - 272
     - 176
   * - ff_cold
     - 46.4, 49.1
     - 292
     - 207
   * - ff_hot
     - 49.8, 53.5
     - 288
     - 200
   * - ss_cold_high
     - 37.1, 38.9
     - 246
     - 107
   * - ss_cold_low
     - 57.7, 62.4
     - 300 or more
     - 257
   * - ff_hot_high
     - 40.4, 42.5
     - 258
     - 119
   * - ff_hot_low
     - 63.2, 68.9
     - 300 or more
     - 284
   * - ss_hot_high_1v71
     - 37.2, 38.3
     - 226
     - 58
   * - ff_hot_high_1v71
     - 36.6, 38.1
     - 240
     - 83
   * - tt_hot_high_1v71
     - 36.9, 38.1
     - 234
     - 72
   * - ss_cold_low_1v71
     - 49.6, 53.5
     - 286
     - 217

The sweep stops at 300 uA, so "300 or more" means that the current in Rf never left its band.

.. list-table:: Dark sink current at each corner at 1.8 V and at 1.71 V, over mismatch seeds 21 to 40, which chose nothing
   :header-rows: 1

   * - corner
     - without mismatch, 1.8 V
     - least sample, 1.8 V
     - standard deviations, 1.8 V
     - without mismatch, 1.71 V
     - least sample, 1.71 V
     - standard deviations, 1.71 V
   * - tt
     - 9.97 uA
     - 5.91 uA
     - 6.25
     - 9.27 uA
     - 5.22 uA
     - 5.82
   * - tt_cold
     - 10.19 uA
     - 5.73 uA
     - 5.82
     - 9.43 uA
     - 4.99 uA
     - 5.40
   * - tt_hot
     - 9.37 uA
     - 5.58 uA
     - 6.41
     - 8.72 uA
     - 4.94 uA
     - 5.98
   * - ss_cold
     - 10.48 uA
     - 5.97 uA
     - 5.92
     - 9.72 uA
     - 5.23 uA
     - 5.50
   * - ss_hot
     - 9.64 uA
     - 5.81 uA
     - 6.52
     - 8.99 uA
     - 5.16 uA
     - 6.08
   * - ff_cold
     - 9.88 uA
     - 5.48 uA
     - 5.73
     - 9.12 uA
     - 4.74 uA
     - 5.30
   * - ff_hot
     - 9.12 uA
     - 5.37 uA
     - 6.32
     - 8.48 uA
     - 4.74 uA
     - 5.88
   * - ss_cold_high
     - 9.24 uA
     - 5.29 uA
     - 5.94
     - 8.57 uA
     - 4.63 uA
     - 5.52
   * - ss_cold_low
     - 12.24 uA
     - 6.95 uA
     - 5.91
     - 11.34 uA
     - 6.08 uA
     - 5.48
   * - ff_hot_high
     - 8.04 uA
     - 4.74 uA
     - 6.34
     - 7.48 uA
     - 4.18 uA
     - 5.90
   * - ff_hot_low
     - 10.64 uA
     - 6.26 uA
     - 6.31
     - 9.89 uA
     - 5.52 uA
     - 5.87
   * - ss_hot_high
     - 8.50 uA
     - 5.13 uA
     - 6.53
     - 7.92 uA
     - 4.55 uA
     - 6.10
   * - tt_hot_high
     - 8.26 uA
     - 4.92 uA
     - 6.42
     - 7.69 uA
     - 4.36 uA
     - 5.99

Every reporting sample sinks 4.18 uA or more in the dark, at every corner and at both supplies, so the loop stays closed. At tt the 20 samples run from 5.91 to 13.04 uA (9.97 uA without mismatch). The spread is the OTA's random offset over Rf (3.96 mV at tt), and the pedestal's own mismatch adds little to it. The loop's corner in the dark was not measured.

.. list-table:: Added input noise at 100 uA (integrated from 1 MHz to the bandwidth of the run with the loop)
   :header-rows: 1

   * - corner
     - with the loop
     - block in the dark, same band
     - added in quadrature
   * - tt
     - 0.263 uA
     - 0.240 uA
     - 0.109 uA
   * - ss_cold
     - 0.205 uA
     - 0.187 uA
     - 0.084 uA
   * - ff_hot
     - 0.244 uA
     - 0.220 uA
     - 0.106 uA

Without the loop the light moves X and with it the bandwidth, so the run with the loop at 100 uA is set against the bare block in the dark, where X sits where the loop holds it, over the same band.

.. list-table:: The block with and without the loop (transimpedance at 1 MHz, bandwidth, peaking)
   :header-rows: 1

   * - corner
     - light
     - without the loop
     - with the loop
   * - tt
     - dark
     - 64.28 dBOhm, 1597 MHz, 0.00 dB
     - 64.29 dBOhm, 1517 MHz, 0.00 dB
   * - tt
     - 100 uA
     - 65.99 dBOhm, 2318 MHz, 0.47 dB
     - 64.39 dBOhm, 1499 MHz, 0.00 dB
   * - tt
     - 200 uA
     - 64.23 dBOhm, 1809 MHz, 0.00 dB
     - 64.39 dBOhm, 1510 MHz, 0.00 dB
   * - ss_cold
     - dark
     - 64.09 dBOhm, 1080 MHz, 0.00 dB
     - 64.12 dBOhm, 1022 MHz, 0.00 dB
   * - ss_cold
     - 100 uA
     - 65.30 dBOhm, 2119 MHz, 0.47 dB
     - 64.21 dBOhm, 1036 MHz, 0.00 dB
   * - ss_cold
     - 200 uA
     - 65.46 dBOhm, 1959 MHz, 0.00 dB
     - 64.21 dBOhm, 1060 MHz, 0.00 dB
   * - ff_hot
     - dark
     - 64.20 dBOhm, 1298 MHz, 0.00 dB
     - 64.18 dBOhm, 1218 MHz, 0.00 dB
   * - ff_hot
     - 100 uA
     - 64.61 dBOhm, 1580 MHz, 0.00 dB
     - 64.27 dBOhm, 1183 MHz, 0.00 dB
   * - ff_hot
     - 200 uA
     - 60.49 dBOhm, 1234 MHz, 0.00 dB
     - 64.25 dBOhm, 1189 MHz, 0.00 dB

With the loop the transimpedance stays within 0.2 dB from dark to 200 uA at each of these corners, where without it ff_hot falls to 60.49 dBOhm at 200 uA. Against the bare block in the dark the loop costs 80 MHz at tt (1597 to 1517 MHz), 58 MHz at ss_cold (1080 to 1022 MHz) and 80 MHz at ff_hot (1298 to 1218 MHz). With the first form's designed offset ss_cold lost 172 MHz. The bare block reads more bandwidth with light only because light pulls X down, which the loop now prevents. The sign-off's worst bandwidth today is 949 MHz dark at ss_cold_low on the extracted cell. The drawn loop has not been extracted or run.

Checks against hand figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each kind of figure is compared once at tt with a hand figure or a second simulation, and the tests in ``tests/test_photocurrent.py`` run the same comparisons on the sized loop (``tests/cases/photocurrent_sizes.json``, a copy of the run's sizes). They allow 30 %, which a factor of 2 breaks. The standing current is held to 20 %, because its hand figure leaves out only the OTA's own systematic offset over Rf (6 % at tt).

.. list-table::
   :header-rows: 1

   * - figure
     - hand figure or second simulation
     - simulated
     - hand
   * - low corner at 100 uA
     - Gm Rf Gs / (2 pi Cint), with Gm = 2 gm,A gm,B / (gm,A + gm,B) of the pair and Gs = gm / (1 + (gm + gmb) Rs) of the sink, from the operating point
     - 51.38 kHz
     - 55.95 kHz
   * - added noise at 100 uA
     - 4 kT (1 / Rs + 1 / Rfi + 1 / Rfx + 1 / Rped) over the band, the filters counted because their far ends sit on their capacitors
     - 0.109 uA
     - 0.103 uA (0.096 uA from 4 kT / Rs alone)
   * - dark sink current
     - the pedestal's current (VDD - V(IN)) / Rped
     - 9.97 uA
     - 9.41 uA
   * - spread of the OTA's offset over mismatch seeds 21 to 40
     - the kit's threshold mismatch of each finger of the pair and the mirrors, each mirror at its gm / I over the pair's
     - 3.96 mV
     - 3.39 mV
   * - sink capacity
     - second simulation: Ms and Rs alone, gate at the OTA's highest output (from the loop at 300 uA) and drain at IN's dark level, less the dark sink current, plus the 10 uA slip
     - 284 uA
     - 286 uA
   * - Ms Vds - Vdsat at 200 uA
     - second simulation: Ms alone with gate and source held, drain swept down from its operating point until the current falls 5 % under its saturated trend
     - 192 mV
     - 168 mV
   * - tail Vds - Vdsat, dark
     - second simulation: the bias mirror and Rb alone, the tail's drain swept up from its operating point the same way
     - 205 mV
     - 193 mV
   * - settling of X after the step up
     - the tail slews Cint until X's error falls to the OTA's linear range (tail current over Gm), then ln(that range / 5 mV) time constants of the loop's corner
     - 14.7 us
     - 15.4 us

The saturation sweeps hold the device's source, because Rs's feedback keeps the sink's current up well past the edge of saturation, and they measure the fall from the line through the first two points, because the short devices' output conductance would otherwise read as the edge. Each of these comparisons reads ngspice's own Vds - Vdsat against an edge found in another way, so a factor of 2 in either breaks it.

Not done yet
~~~~~~~~~~~~

- The loop is not drawn. Its layout in the box TIA's cell, in its own guard ring, DRC, LVS and extraction with R and C are to come, and every figure here is from the schematic.
- ``signoff/box_tia.toml`` holds no bench or row of the loop yet. The low corner (``low_corner_khz``), the step bench, the rows at 200 uA and the settling row, and the one-point checks in the sign-off, are to come.
- The box TIA's sizing model does not count the filters' or the pedestal's load on IN and X (RD1). Here they are counted only by running the block with the loop.
- Noise and settling were run at tt, ss_cold and ff_hot only, and the table with and without the loop at those three corners. Start-up from a supply ramp was not run.
- The settling limit, the standing-current budgets and the added-noise budget are the sizing's own, and the capacity's 10 uA band is its own definition.
- The pedestal ties IN to VDD through 100 kOhm, so a supply ripple reaches IN as a current of ripple / 100 kOhm. ``make supply`` does not run the loop yet.

Not met or not run
------------------

The stretch row on the transimpedance-bandwidth product is measured and missed at every corner, from 0.600 at ss_cold_low to 1.047 at ff_hot_high against 1.3 (see Plain single-stage reference). It gates nothing, and the box does not do what the paper claims for it at our current and our load on X.

The crossing study is only partly run. The four passive corners are in the sign-off, but ff, 125 C at 1.71 V and tt with each passive corner are not run. Two cases outside the sign-off's corners fail a row:

- At ss with high res and cap and 100 uA, the peaking fails the 1.5 dB row near 27 C, between the passive corners at -40 C and 125 C.
- The rows are held at 1.8 V. At 1.71 V the bandwidth at ss, -40 C in the dark fails the 700 MHz row.

``signoff/pending`` lists both under unbuilt:study:crossings.

The photocurrent loop is sized and simulated on the schematic only (see Photocurrent loop). It is not drawn in the cell, and its benches and rows are not in the sign-off, so ``signoff/pending`` lists it as unbuilt:block:photocurrent_loop. On the schematic it costs 58 to 80 MHz of the block's bandwidth in the dark at tt, ss_cold and ff_hot, which the drawn loop must be checked against after extraction.

The first part's input-pole budget (700 MHz at ss, -40 C with high resistance, for the main loop alone) is not met. The main loop alone reaches 494 MHz there in the model, because Rf carries the transimpedance that Kc cannot give. That budget stood for the case of a zero that misses its pole, and the peaking rows at the four passive corners now cover that case there in the sign-off. ``test_main_loop_alone_clears_700_mhz_at_ss_cold`` is kept as a listed miss.
