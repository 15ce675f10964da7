Box TIA
=======

The box TIA is the multi-path transimpedance amplifier of "High Bandwidth Transimpedance Amplifier Design Using Active Transmission Lines" (Bae and Shanbhag), redrawn for nfet_01v8 and pfet_01v8 at 1.8 V on sky130A. It takes the current of a photodiode at IN and gives a voltage at OUT. Its main loop is a single-stage shunt-feedback TIA. A common-source compensation amplifier with an active-inductor load follows it outside the loop and places a zero on the loop's input pole.

This first form of the cell holds the main loop only, and OUT is the main loop's output node (the paper's X). The compensation amplifier and the MIM decoupling join in the next step.

Main loop
---------

Ma (nfet_01v8) and Mb (pfet_01v8) form an inverter with both gates on IN and both drains on OUT. Rf is a res_high_po string from OUT back to FB, the IN-side end of the loop, which the level above joins to IN. Rf carries no DC current in the dark, so IN and OUT sit at the inverter's trip point, 0.795 to 0.858 V over the corners in the schematic runs of the sizing. These runs, and every sizing figure below, come from ``build/sizing.txt`` as ``make build`` wrote it at commit 0699b6b.

A diode-connected inverter, Mdn and Mdp with gates and drains on OUT, loads the output. It sets the amplifier's gain A, loaded by Rf, to 3.02 to 3.63 over the corners in the schematic runs (the drawn cell with Rf's FB end held at AC ground). Without it, the inverter runs near weak inversion at ss, -40 C, where A reached 7 to 9 in ngspice runs made while the change was designed, and the loop's two poles turn complex once X carries the compensation stage's input. Those runs are not kept in the project. A real lower pole is what the compensation zero will cancel, so the sizing refuses any loop whose poles are complex. Because the load is an inverter of its own, it sits at the same DC level and draws no DC current through Rf.

The closed loop then has its lower pole at about

    p = (1 + A) / (Rf (Cin + (1 + A) Cf)),  Cin = Cd + Cgs,Ma + Cgs,Mb,  Cf = Cgd,Ma + Cgd,Mb + C(OUT to IN)

and its transimpedance is close to Rf A / (1 + A). In the sizing run this formula reads 10 to 18 % under the lower pole that pz gives, while the two-node model's lower root lies within 5 % of pz at every corner, so the zero will be placed on the model's root.

Sizing
------

``python -m quickreceiver.sizing`` (run by ``make build``) sweeps one finger pair of each device in ngspice at every corner, models the loop on two nodes, and searches L, the widths of all four devices and Rf. It keeps the largest Cgs,Ma + Cgs,Mb that holds every budget below, then runs the netlist of the cell drawn from those sizes at every corner and refuses it if a run breaks a budget. Where only the transimpedance falls a few hundredths of a dB short there, Rf grows by 10 ohm steps, at most three, each of which must still hold every budget in the model. It writes ``build/sizes.json``, which the cell reads, and ``build/sizing.txt``, which puts the recomputed figures beside the paper's by section and equation.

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
   * - input noise to the bandwidth, schematic run
     - at most 0.7 uA

The 40 fF stands for the compensation stage's input and its routing. It is a budget that Mc must meet.

.. list-table:: Sizes from the sizing run of ``make build`` at commit 0699b6b (the same as at 3d87d9f)
   :header-rows: 1

   * - device
     - W
     - L
     - fingers
   * - Ma (nfet_01v8)
     - 50 um
     - 0.15 um
     - 20
   * - Mb (pfet_01v8)
     - 50 um
     - 0.15 um
     - 20
   * - Mdn (nfet_01v8)
     - 5 um
     - 0.15 um
     - 2
   * - Mdp (pfet_01v8)
     - 15 um
     - 0.15 um
     - 6
   * - Rf (res_high_po, 1.41 um wide)
     - 1770 ohm
     - 2 segments of 2.635 um
     -

The split holds 78.6 fF of Cgs, well under the 300 fF that (32) and (33) ask for. The sizing records every budget that refused a candidate, and of the candidates with more Cgs than the built one it refused 1930 for complex poles and 1812 for the input pole at high resistance, the smallest of both at 78.7 fF, 9 for the first form's bandwidth (the smallest at 78.9 fF) and 458 for the inverter current (the smallest at 86.6 fF). A candidate can break more than one. The real-pole and input-pole budgets therefore bound the split, and the current budget would bound it about 8 fF higher.

The noise cost is small, because Rf's noise dominates. The model gives 0.099 uA to 700 MHz at tt as built and 0.092 uA at the optimum split, where the inverter would draw 4.29 mA at tt. An ngspice run of the main loop with every device scaled to the optimum split gives 0.090 uA and 4.28 mA at tt (``test_noise_at_the_optimum_split_against_ngspice`` holds the model to it within 25 %).

Layout
------

Rf, Ma and Mdn sit in one p+ guard ring on VSS, and Mb and Mdp in an n+ ring in n-well on VDD. Each transistor has one dummy gate at each end, tied to its source. Each resistor string has a dummy segment at each end, shorted to VSS. Rf, Ma and Mdn sit side by side in the p+ ring, and Mb and Mdp in the n+ ring to their right. Ma and Mb have their gate bars at the bottom and their drain buses at the top, so the IN wiring stays in the bottom band and the OUT wiring in the top band, which keeps the capacitance across Rf small. Mdn and Mdp have their gate bars at the top, next to the OUT band. IN and FB leave the cell side by side on the bottom edge, where the level above joins them, and OUT leaves on the top edge. The router joins the pins on met1 and met2. The cell is 616 um² in the sign-off run below.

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

The figures below come from the whole sign-off run, ``signoff run signoff/box_tia.toml`` by ``make signoff``, of commit 70e147d. They are the same as those of the run of commit 3d87d9f on a clean clone by ``.ci/run``. They are measured on the extracted netlist (82.6 fF of wiring) at the seven corners, with 300 fF at IN and 100 fF at OUT. The mismatch rows hold 20 fixed-seed samples at tt. The last four rows are the project's own and hold the locked limits with 100 uA of average photocurrent into IN.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
   * - transimpedance
     - at least 60 dBOhm
     - 62.03 dBOhm
     - ss_cold
   * - bandwidth
     - at least 700 MHz
     - 856 MHz
     - ff_hot
   * - peaking
     - at most 1.5 dB
     - 0 dB
     - every corner
   * - input noise
     - at most 1.0 uA
     - 0.140 uA
     - ss_hot
   * - supply current
     - at most 6 mA
     - 2.51 mA
     - ff_hot
   * - transimpedance, mismatch
     - at least 60 dBOhm
     - 62.42 dBOhm
     - tt, sample 19
   * - bandwidth, mismatch
     - at least 700 MHz
     - 910 MHz
     - tt, sample 7
   * - peaking, mismatch
     - at most 1.5 dB
     - 0 dB
     - every sample
   * - supply current, mismatch
     - at most 6 mA
     - 1.14 mA
     - tt, sample 8
   * - transimpedance, 100 uA
     - at least 60 dBOhm
     - 62.19 dBOhm
     - ss_cold
   * - bandwidth, 100 uA
     - at least 700 MHz
     - 943 MHz
     - ff_hot
   * - peaking, 100 uA
     - at most 1.5 dB
     - 0 dB
     - every corner
   * - input noise, 100 uA
     - at most 1.0 uA
     - 0.149 uA
     - ss_hot

The same run found the layout clean in the kit's KLayout deck and in Magic's full rules, matched it to its schematic in LVS (50 devices and 5 ports), and caught the planted fault rf_halved in the transimpedance row (55.3 dBOhm at ss_cold).

Not met or not run
------------------

The loop's phase margin (the project's row loop_phase_margin, at least 45 degrees) has no bench yet, so it stands in ``signoff/pending``. The stretch row on the transimpedance-bandwidth product is not measured, because tia_single and its bench are not built. Every passive corner was typical in the run above, and the crossing study at low and high passives has not been run. Without the compensation stage the bandwidth is the main loop's own, 856 to 943 MHz over the corners in the dark and 943 to 1041 MHz with 100 uA in the run above.
