Design review of the box TIA
============================

Findings DR1 to DR9 came from the review of the plan before design work, which worked concrete cases through it. Simulating the sizing then showed that the plan's main loop could not hold the real-pole rule of DR2 (DR10). The change made for DR10 was put through the same kind of review, which gave R1 to R3. A second reading of the plan and the specification gave the photocurrent case (P1). Signing off with the wiring's resistance extracted gave X1. Findings CS1 to CS4 come from the design review of the compensation stage's plan, which worked cases by simulation on the extracted main loop with feasibility sizes. L1 and L2 came up while the supply decoupling and the guard-ring check were built, L3 and L4 while the row code was split out of ``transistor()`` and groups were drawn, and L5 in a seeded draw of primitives. C1 came from runs between the sign-off's corners, which are not kept in the project. MP1 to MP5 come from the review of the plan for interdigitated groups and common-centroid mirrors, which worked the rules of the row code, the kit's netgen setup and the kit's mismatch model. RD1 to RD5 come from the review of the plan for the redesign and the photocurrent loop, which ran the loop on feasibility schematics. The loop is so far sized and simulated on the schematic only, so their coverage is partial. Each row gives the failing case, its severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - item
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - DR1
     - The Cgs split of (32) and (33), Cgs,Ma + Cgs,Mb = Cd = 300 fF, needs Ma of about 155 um and Mb of about 167 um at L = 0.15 um, which draw 7.0 mA at ff, 125 C against a 3.5 mA share.
     - high
     - W and L of Ma and Mb are searched together against all seven corners, and the inverter's current at ff, 125 C is held to 3.5 mA. The main loop alone was built at the largest Cgs that held every budget, 77.9 fF at commit e0de913, where the input-pole and real-pole budgets bound the split. Sized with the compensation stage, the loop with the highest input pole that holds its budgets is built instead, 110.1 fF in the run of commit 8aa362a. The report prints the noise cost against the optimum, and ngspice checks the model at the optimum split. It also prints the refusals of the joint search, by budget. In the CI run of commit ccc6e65, of the splits larger than the built one, 454 broke the inverter current and 3021 the real-pole budget from 110.1 fF up, and 5 the transimpedance from 110.7 fF up. The joint search drops the input-pole budgets and takes the passing loop with the highest input pole rather than the largest Cgs, so passing loops of larger Cgs are not counted there.
     - ``test_ff_hot_current_under_its_budget`` (operating point of the extracted cell), ``test_search_records_the_current_with_its_split``, ``test_noise_at_the_optimum_split_against_ngspice``, the sizing's own runs of the extracted cell, and the supply_current row at ff_hot in the whole sign-off run.
   * - DR2
     - The input pole (1 + A)/(Rf Cin) leaves out about 47 fF of Cgd across Rf, so it reads 1.4 to 1.7 times too high and a zero placed on it misses.
     - medium
     - p = (1 + A)/(Rf (Cin + (1 + A) Cf)), with Cf from the device runs. A sizing whose main-loop poles are complex is refused. The fallback is held at ss, -40 C with high resistance.
     - ``test_input_pole_within_25_percent``, ``test_complex_poles_are_refused``, and the budget tests of the sizing.
   * - DR3
     - (28) and (34) take the paper's B close to -1, and the plan fed them a positive stage gain. Rg's noise is left out of the budget.
     - medium
     - The paper's functions, (24) among them, keep its sign and refuse B >= 0. Our stage's zero takes its positive Kc through a function of its own. The built circuit has its own noise model, on four nodes for the whole block, which holds Rf, the channel noise of every device on X, and Rg, Mc and M1.
     - ``tests/test_paper.py``, ``test_noise_within_30_percent``, ``test_flat_channel_and_resistor_noise_against_hand``, and ``test_block_noise_against_ngspice`` (0.179 uA in the model against 0.171 uA from .noise of the schematic, to 1 GHz at tt).
   * - DR4
     - The res_high_po low corner takes about 1.35 dB off a transimpedance that was budgeted at 61 dBOhm.
     - medium
     - The whole block is held at 62 dBOhm on the schematic at the lowest of the seven corners with typical passives, dark and lit. The sign-off also runs ss, -40 C and ff, 125 C with low and high passives.
     - The sizing's transimpedance budgets and their tests, and the transimpedance rows at ss_cold_low and ff_hot_low in the whole sign-off run (63.09 dBOhm dark at ss_cold_low and 63.13 dBOhm at ff_hot_low in the CI run of commit a6717c8). ff, 125 C at 1.71 V and tt with each passive corner are not run yet.
   * - DR5
     - A CI script that looks only for FAIL or ERROR passes when pytest fails, an install fails, or ``signoff`` is missing.
     - high
     - ``.ci/run`` runs with errexit and pipefail, and any non-zero exit fails it. ``make signoff`` fails when ``signoff`` is not on PATH.
     - ``tests/test_make.py`` and ``.ci/run`` itself.
   * - DR6
     - A fault built with ``make`` runs the whole sign-off again inside its copy, about 103 minutes in all.
     - medium
     - ``make build`` builds sizes, GDS and netlists only, and it is every fault's build.
     - The faults check of the whole sign-off run.
   * - DR7
     - A loop bench on separately extracted subcells leaves out the X and IN routes.
     - medium
     - The IN-side end of Rf is its own pin, FB. The ac, noise and op benches join FB to IN with a 0 V source, and the loop bench puts Tian's probe there.
     - LVS of box_tia, which keeps FB and IN apart. ``benches/loop.sp`` on the flat extracted box_tia, with the rows loop_phase_margin and loop_phase_margin_lit at every corner (94.5 and 85.7 degrees at worst, ss_cold_low, in the ``--only spec`` run of commit afec82c). ``tests/test_loop.py``, which holds the probe to stand-ins worked by hand, to the loop cut by hand on the schematic and to a hand figure from the operating point.
   * - DR8
     - The single-stage reference draws 13 to 67 % less current than the box.
     - low
     - The sizing solves tia_single (L, the Mb to Ma ratio, the size and Rf) for the box's current at tt on the schematic, at most that and no more than 3 % under it. The tzbw bench prints both currents at every corner.
     - The sizing's current window and its tests (``test_current_just_inside_and_just_past_the_window``, ``test_drawn_cell_draws_the_box_current_at_tt``), and the tzbw bench in the whole sign-off run on the build of commit e49c1d0, which printed 1.930 mA for the box and 1.896 mA for tia_single at tt and 4.282 and 4.223 mA at ff_hot, extracted with R and C.
   * - DR9
     - Ma 60 um and Mb 120 um at L = 0.3 um draw only 0.1 mA at ss, -40 C, where the main loop gives 59.2 dBOhm and 0.92 GHz.
     - high
     - Every candidate is checked at all seven corners in the model and then in runs of the drawn cell, extracted with R and C. The search keeps L = 0.15 um.
     - ``test_main_loop_transimpedance_at_ss_cold``, ``test_whole_block_holds_at_ss_cold_and_ff_hot`` (the sizing's transimpedance and peaking budgets on the schematic), and the spec rows at ss_cold, bandwidth among them, in the whole sign-off run. The main loop alone no longer clears 700 MHz at ss, -40 C (see CS2), and ``test_main_loop_alone_clears_700_mhz_at_ss_cold`` is a listed miss.
   * - DR10
     - With the plan's main loop (Ma, Mb and Rf only), every sizing inside 3.5 mA at ff, 125 C has complex poles at ss, -40 C once X carries more than about 15 fF (Q of 0.52 to 0.72 for 15 to 40 fF). The inverter runs near weak inversion there, with A of 7 to 9, so the refusal of DR2 refuses every sizing. These figures come from ngspice runs made while the change was designed, which are not kept in the project.
     - high
     - A diode-connected inverter (Mdn and Mdp, gate and drain on X) keeps the poles real. It sets A, loaded by Rf, to 2.96 to 3.67 over the corners in the extracted runs of the sizing at commit e0de913. X stays at the input level at DC. The change costs about half of the first form's bandwidth. The design-time runs gave 2.1 GHz without the pair and 1.07 GHz with it at tt for the sizing of that time, and the built loop gives 904 MHz at tt in the sizing's extracted run.
     - The sizing's pz runs at every corner (on the schematic netlist, because pz gives up on the extracted one), and ``test_input_pole_within_25_percent``, which also asks for real poles at tt.
   * - R1
     - The 20 % margin on the discriminant held only at typical passives. At ss, -40 C with low resistance it was 0.12 with 40 fF on X, and the poles went complex at 58 fF, in model runs of the sizing of that time, which are not kept.
     - medium
     - The margin is held at ss, -40 C with low resistance as well. The main loop is checked with Mc's own load on X, taken from the stage's operating points (67.4 fF for the built Mc of 45 um), and sized again where it breaks a budget with it.
     - The sizing's budget check, and its joint rounds, which in the run of commit 8aa362a refused the first round's Mc of 65 um (96.4 fF) on the real-pole budget.
   * - R2
     - The one-pole formula for the input pole sat 17 to 29 % under the loop's lower pole, and the model's root 7 to 12 % under it, partly because the model's Cf took the pfet's intrinsic cgd as a coupling. A zero placed on the formula would spend about 1 dB of peaking.
     - medium
     - The model's Cf now counts the overlap capacitance only, which brings its lower root within 4 % of pz at every corner in the sizing run at commit e0de913. The zero is placed on the lower root, not on the formula. The overlap alone still reads Cf 1.58 times an AC run of the built main loop, because the pfet's intrinsic cgd takes most of its overlap back, and in the build of commit 11e1d22 the root sits 4.1 to 7.8 % under pz. The signed rule cgdo - cgd brings it within 0.5 %, but the sizing does not finish with it, so it is a listed miss (see the section Sizing of Box TIA).
     - ``test_model_lower_root_within_10_percent_of_pz``, ``test_zero_lands_on_the_ratio_times_the_pole``, ``test_zero_against_the_stage_alone``, and ``test_feedback_capacitance_within_25_percent``, a listed miss.
   * - R3
     - The layout read only Ma, Mb and Rf, so the cell would be drawn without Mdn and Mdp and still match its own netlist.
     - medium
     - The cell draws Mdn and Mdp, and the build refuses a sizes file that names a device it does not draw.
     - The build's tests of the sizes file.
   * - P1
     - A photodiode's current has one sign, so a received signal has an average. With 100 uA into IN, X falls by about 180 mV, and every bench ran in the dark.
     - medium
     - The ports table gives the sign (into IN) and the largest average (100 uA). Own rows hold the ac and noise figures at that current against the same limits. Mc's gate sits on X, so its bias under that current is part of the compensation stage's design.
     - The rows transimpedance_lit, bandwidth_lit, peaking_lit, input_noise_lit and supply_current_lit of the whole sign-off run, with Mc built (see CS1).
   * - X1
     - The sign-off extracted capacitance only. With R and C extracted, the main loop of commit eb3deb0 lost 104 MHz at ff, 125 C (752 against 856 MHz) and a third of its current there (1.70 against 2.51 mA). The router had reached the two gate pads of the diode load Mdn as one pin group and gone on from the far pad, so the inverter's current ran through the pads' li1 bar, about 285 ohm between the drains of Ma and Mb. The sizing, which used the bare kit device, did not see the contacts either.
     - high
     - Both configurations sign off with ``parasitics = "rc"``. The router reaches pins joined only through li1 or poly one at a time, and the diode loads join gate to drain on metal at every finger. Ma and Mb face each other, with met2 straps on their buses, a met2 bridge between their drains and met2 straps from their sources to the supply rings. The path between the drains of Ma and Mb is 16.3 ohm in ``make resistance`` at commit e0de913. The sizing characterises the drawn finger pair extracted with R and C, and runs the drawn cell extracted the same way. Its current, transimpedance and bandwidth land within 4.1 % of the sign-off at every corner in the run of commit e0de913. The RC extraction adds the res_high_po head contacts, which the kit model already holds, so the two resistor test rows stand in ``signoff/pending`` with a tool reason.
     - ``tests/test_resistance.py`` (networks solved by hand), the router's tests of pins joined through li1 and of groups joined by drawn metal, the diode's test in ``tests/test_mosfet.py``, ``test_swept_gm_against_an_ac_run``, ``test_sizing_within_10_percent_of_the_extracted_cell_at_tt``, ``make prediction`` at the seven corners with typical passives in ``make test``, ``test_extracted_bodies_hold_the_drawn_value``, and the whole sign-off run with R and C.
   * - CS1
     - An nfet Mc with its gate on X falls into weak inversion when 100 uA of photocurrent pulls X down. In the review's run at ss, -40 C its current fell from 52 to 3.3 uA and the bandwidth from 926 to 87 MHz.
     - high
     - Mc is a pfet with its source on VDD, and M1 an nfet to VSS, so Mc gains overdrive with light. Mc and M1 carry one current, so Kc stays close to constant and the zero does not move with the current.
     - ``test_mc_current_rises_with_light`` (0.57 mA dark and 1.38 mA lit at tt on the schematic), and the lit rows at every corner of the whole sign-off run.
   * - CS2
     - Mc and M1 carry one current, so Kc is about Vov,1 / Vov,c and Mc stays saturated only while (1 + Kc) Vov,c < VDD - Vt1. Vov,c is set by X and the light, so at ff, 125 C with 100 uA Mc runs out of Vds first. The review's sizes kept 5 mV of margin there.
     - high
     - The sizing holds Vds - Vdsat of Mc and M1 at 50 mV or more at every corner, dark and lit, and refuses any stage that breaks it. With that margin no stage on the grid keeps a worst-case Kc above 0.78, so Rf carries the transimpedance (2480 ohm), the zero follows the lower pole, and the main loop alone misses the 700 MHz input-pole budget (494 MHz at ss, -40 C with high resistance). That budget was the fallback for a zero that misses its pole, and the passive-corner rows of CS4 now cover that case.
     - ``test_mc_margin_of_the_drawn_netlist_against_the_bias_run`` (Mc's margin at ff, 125 C with 100 uA on the drawn netlist, 53.16 mV, within 2 mV of the sizing's 54.07 mV), the sizing's mismatch samples of Mc's margin there (47.9 to 63.6 mV over 20 seeds, so the lowest sample is under the 50 mV held and the margin does not cover mismatch at that corner), ``test_each_bias_rule_just_inside_and_just_past``, the transimpedance_lit row at ff_hot in the whole sign-off run, and the listed miss ``test_main_loop_alone_clears_700_mhz_at_ss_cold``.
   * - CS3
     - With the review's sizes the block draws 4.42 mA dark and 5.35 mA lit at ff, 125 C, and the op bench ran only in the dark.
     - medium
     - The op bench takes the photocurrent as a parameter, and the project's row supply_current_lit holds 6 mA at 100 uA. The sizing holds the block to 5.5 mA at ff, 125 C, dark and lit.
     - The supply_current_lit row of the whole sign-off run (5.13 mA at ff_hot_high in the CI run of commit a6717c8), and ``test_each_bias_rule_just_inside_and_just_past``.
   * - CS4
     - Rf and Rg are res_high_po and track each other, but Cz is MIM and does not track Cd or the devices. In the review's run the MIM high corner alone added about 0.5 dB of peaking.
     - medium
     - The z/p search runs at ss, -40 C and ff, 125 C with high and low passives as well, and holds the peaking there to 1.2 dB. The same four corners are in ``signoff/box_tia.toml`` for every row.
     - ``test_each_ac_budget_just_inside_and_just_past``, and the rows at the four passive corners of the whole sign-off run (peaking 1.30 dB lit at ss_cold_high in the CI run of commit a6717c8).
   * - L1
     - A cap_mim_m3_1 plate must not straddle nwell, diff, tap, poly, li1 or met1 (capm.10 in the SKY130 periphery rules), and neither the kit's KLayout deck nor Magic's rules check it. Cz's outline crossed three pieces of the met1 wiring between Rg and M1, and the port routes of every capacitor test cell ran 0.165 um under a plate's left edge.
     - medium
     - The router keeps met1 off every plate's outline, so routes cross an edge on met2. The decoupling plates end in the clear space inside a ring or in a channel between two parts, and a part wider than the largest plate gets none.
     - ``python -m quickreceiver.checks.mim`` on the box TIA and every capacitor test cell in ``tests/test_checks_mim.py``, with its own cases of a plate across each lower layer, and ``test_route_keeps_off_blocked_ground_on_that_layer``.
   * - L2
     - Nothing in the sign-off checks that each transistor sits in a closed tap ring of its kind, tied to its supply. Drawn without its rings, the box TIA does fail Magic's LU.2, LU.3 and nwell.4, and LVS finds its wells untied (a run on a patched copy at commit 2055a47), but a ring that is open, of the wrong kind or on the wrong net is not a rule of either deck.
     - medium
     - ``make check-guard`` runs ``python -m quickreceiver.checks.guard_ring`` on the box TIA and every transistor test cell, and ``make test`` runs it. A via3 on a MIM plate joins met4 to the plate only, so the decoupling array does not join VDD to VSS in the check.
     - ``tests/test_checks_guard_ring.py`` (a missing, open, partial, wrong-kind and wrong-net ring, and a missing, unreadable or transistor-free GDS, each failing), and the planted fault guard_ring_absent, which must make ``make check-guard`` print "guard ring missing" in the faults check of the whole run.
   * - L3
     - Two faults of the old ``transistor()`` in diode-connected devices, found while its row code was split into steps. With an odd number of fingers the row ends on a drain strip beyond the last gate, and the top bar's li1 stopped at the last gate contact, so the mcon that joins the bar to that strip had no li1 under it (ct.4). With fingers of 4 um the top bar's mcons stood at the top edge of the drain bus with no met1 beyond them (m1.4 in the kit's KLayout deck and met1.4 in Magic's rules, for a pfet of two 4 um fingers). Both were seen in DRC on cells drawn with the code of commit b2ab19f. No signed-off cell drew such a diode.
     - low
     - The li1 bar spans every drain strip that it joins, and a diode's drain strip reaches 60 nm past the bar's mcons where the bus ends within 30 nm of them.
     - The test cells prim_nfet_diode_odd (three fingers) and prim_pfet_diode_wide (two 4 um fingers) in the whole primitives run, and ``test_odd_diode_joins_its_end_strip_on_li1``.
   * - L4
     - The router's fillers close a gap between a wire and a shape of another piece of metal, but two fillers of one net could leave a notch of 60 by 70 nm against a bus corner, which is a spacing error (m1.2) within one net. It was seen in DRC on one of 48 groups drawn with a seeded draw of patterns, sizes and gate sides (drawn with the code of commit fed227f, pattern BBBA, 2.5 um fingers at L = 2 um, no dummies).
     - low
     - After routing, every gap under the spacing between two pieces of one net on met1 or met2 is filled.
     - ``test_a_notch_between_a_wire_and_a_bus_corner_is_filled`` and the two tests beside it. The seeded draw of 48 groups was clean in both DRC decks and in LVS after the fix. It is a score, not a gate, and is not part of the tests.
   * - L5
     - The router could not reach the drain of ``transistor("pfet_01v8", 33.9, 0.24, 1, nets, gate="both", dummies=False, straps=False)`` in a ring ("net D: no routing track can land on pin group M1.d"), found by a seeded draw of primitives. The drain bus is 750 nm wide between the two gate pads, and only one grid column fits over it. That column's upper node overlaps the end of the drain strip by 115 by 100 nm, under the 140 nm minimum, and the grid closed any node that overlapped a shape by less than the minimum, of whatever net. Of 2,688 devices swept around it (widths 33.5 to 34.5 um, both models, four lengths, one and two fingers), 80 failed the same way.
     - low
     - A wire may overlap a shape of its own net by less than the minimum where that overlap lies inside another shape of the net that the wire joins, as a strip's end lies inside its bus. Every other narrow overlap still closes the node. No existing cell changed: the netlists of the 30 test cells, the box TIA and tia_single are byte for byte the same and their GDS equal in LayoutDiff.
     - ``test_drain_bus_between_the_gate_pads_routes`` (the device with gate "both" and "top", and 33.25 um with two fingers), ``test_a_strip_end_inside_the_bus_leaves_the_track_open`` and ``test_a_corner_overlap_outside_the_bus_closes_the_track``. The 80 devices that had failed were clean in both DRC decks and in LVS after the fix, in a run outside the project's configurations.
   * - C1
     - Between the passive corners, ss with high res and cap and 100 uA fails the peaking row near 27 C. At 1.71 V, ss, -40 C dark fails the bandwidth row.
     - medium
     - None yet. Both are listed.
     - ``signoff/pending``
   * - MP1
     - In an ABAB differential pair at L = 0.15 um, a top bar in poly from A's first finger to its second crosses B's finger and the dummies at the break. A finger without a top bar ends 130 nm past the diffusion, where the bar's poly would start, so INP, INN and the tail would be one net. In pfet_01v8 the gap would be 45 nm, under poly.2 (210 nm).
     - high
     - A bar never crosses a finger of another net or a dummy. Fingers that it does not own stop at their end cap, and wherever a top bar spans one of them, the bar is raised to stand poly.2 above the cap. The bottom bar lies below the source met1 bus, where only its own fingers reach.
     - The test cells prim_group_abab (two gate nets with breaks) and prim_group_abba, clean in DRC and matched in LVS in the whole primitives run, and ``test_two_gate_nets_put_one_bar_on_top_and_one_at_the_bottom``.
   * - MP2
     - ABBA is forced to DA S DB S DA and BAAB to DB S DA S DB, so all four row ends of the planned 1:1 mirror are drains. A dummy against a drain strip with its gate and other side on the source is an extra device in LVS, so a break is needed at every such end, and the plan's "no breaks" was wrong. An odd run inside a row (BBABB) forces a break that moves fingers and B's centroid by about 270 nm.
     - medium
     - The row draws a break before an end dummy wherever the end strip is not on the dummy net, and an island of two dummies at a break inside the row. The mirror's patterns have even runs only, which start and end on the source.
     - ``test_fingers_share_strips_where_their_nets_allow`` (the plan's table and five more rows worked by hand), ``test_a_break_inside_the_row_gets_a_dummy_on_each_side``, and the test cells prim_group_abba, prim_group_abab and prim_group_odd in the whole primitives run. The mirror comes with its own cells.
   * - MP3
     - The kit's nfet_01v8 mismatch was planned from its vth0, voff and toxe slopes. For four fingers of 2.5 um by 2.3 um a device (23 um2) at 50 uA, the vth0 term alone gives a 3-sigma ratio error of 1.83 %, while 300 fixed-seed samples of the bare pair gave sigma 0.785 % (3-sigma 2.35 %), and at 2 to 80 um2 the samples read 1.19 to 1.29 times the vth0 estimate.
     - medium
     - The estimate reads the kit's mismatch from the model library that the sign-off simulates, and is checked against a schematic Monte Carlo of the bare pair. That library varies only the threshold of nfet_01v8 and pfet_01v8 (delvto, with a geometry factor of 1.080 on the nfet at 2.5 um by 3.5 um), so there the estimate at the finger's gm/Id is the whole figure, and 200 bare pairs of each mirror cell's size read 0.997 to 0.999 times it (commit b91723f). The three slopes belong to the older per-bin models under libs.tech/ngspice, where 200 bare pairs of the 1:1 nfet read 1.32 times that estimate (``python -m quickreceiver.studies.mismatch nfet_01v8 2.5 3.5 4 4 --samples 200 --per-bin`` at commit b91723f, which no test runs). The 1:1 nfet mirror has 35 um2 of gate a device, 3-sigma 1.25 % in the sign-off's library and 1.65 % in the older one, and its 20-sample row is held to 2 %.
     - ``test_estimate_of_the_1to1_nfet_mirror_against_60_bare_pairs`` and ``test_finger_threshold_sigma_is_the_kit_slope_with_its_geometry_factor`` in ``tests/test_mirror.py``, and the rows mirror_nfet_1to1_mismatch, mirror_nfet_1to4_mismatch and mirror_pfet_1to1_mismatch in the whole primitives run (3-sigma 1.46, 1.06 and 2.06 % over 20 samples at tt in the run of commit 245177a).
   * - MP4
     - The kit's netgen setup merges parallel fingers (widths added, lengths compared) and drops nf, as, ad, sa and sb. ABBA drawn as AABB passes LVS, and so does a device drawn as two fingers of 5 um against four of 2.5 um. The kit's Monte Carlo varies each finger on its own with no gradient, so no bench sees the pattern either, and a centroid computed from the generator's own gate list only compares the code with itself.
     - medium
     - A check of our own reads each written GDS back, learns each gate's drain and gate net from the connectivity to the labelled pins, and compares the finger order with the declared pattern. The documents no longer claim that LVS checks nf.
     - ``make check-pattern`` on every group test cell (``python -m quickreceiver.checks.pattern``, against the patterns that the build declares beside each GDS), and ``tests/test_checks_pattern.py`` on hand-drawn rows (two fingers swapped, a finger on no pin, a break that hides a wrong order, AABB against BBAA in both orders, each failing). The planted fault finger_swap draws the 1:1 mirrors ABAB over BABA, which stays clean in DRC and matches in LVS, and must make ``make check-pattern`` print "prim_mirror_nfet_1to1 row 1, position 2: drawn A, declared B" in the faults check of the whole primitives run. ``test_a_swap_that_lvs_passes_fails_the_check`` shows LVS passing under it.
   * - MP5
     - If only one device's drain reached met2, its path would carry a via1 (4.5 ohm a cut in Magic's tech) that the other's lacks. A 2.5 um n+ strip with seven licons and seven mcons is about 27.7 ohm, so one via1 adds 16 % to one path and the extracted drain paths could not match within 10 %.
     - low
     - In a row of two drains, every drain strip of both devices carries the same mcon column and the same via1 column under a met2 strap, and the strips that carry via1 are widened to 0.26 um for via.4a.
     - ``test_both_drains_reach_met2_through_the_same_cuts`` on AABB, ABAB and ABBA, and the resistance study on the mirror cells of commit 738c0a9. The drain paths of A and B read 17.03 and 17.40 ohm on the 1:1 nfet mirror and 23.98 and 24.19 ohm on the 1:1 pfet mirror. On the 1:4 mirror single strips agree within 5 %, but B's path is 5.59 ohm against A's 17.94 ohm because B's bus carries sixteen fingers, and at the bench's currents B's drain drop is 25 % above A's (1.12 against 0.90 mV, under 0.01 % of ratio). The 10 % aim is missed there by design of the ratio, and no row holds it.
   * - RD1
     - The kit's model puts half of each segment's capacitance at each end, so a 100 kOhm filter in two 216 um segments puts about 16 fF on IN and 16 fF on X, and peaking at ss, -40 C dark reads 0.92 dB. The strings hold about 4900 um2 of 1.41 um poly, and the bias string measures 414 kOhm, not 200 kOhm.
     - medium
     - The filters are res_high_po 0.35 um wide with a short first segment of 1500 ohm. Their total is chosen from 10, 20 and 40 kOhm by the block's bandwidth at ss, -40 C dark, because on this box a filter acts as a resistor to AC ground on IN and X. 40 kOhm gave 1027.8 MHz against 963.6 MHz for 10 kOhm. The bias resistor Rb is res_high_po 0.35 um wide, 400 kOhm in 10 segments.
     - Now: the photocurrent sizing's runs of the schematic block with the loop (``make photocurrent`` at commit c059785), which count the filters' load in every figure, and ``test_loop_netlist_holds_kit_devices_only``. The box TIA's sizing model does not count the filters yet. To come: the loop's layout, and the peaking rows at the passive corners in the whole run with the loop drawn.
   * - RD2
     - At ss, 125 C with high passives, 1.71 V and 100 uA, Ms keeps 46 mV of Vds above Vdsat and leaves saturation near 108 uA (ff, 125 C: near 113 uA). Above capacity the excess flows in Rf and X falls.
     - medium
     - Ms (6 fingers of 2.5 um) and Rs (2700 ohm) are sized for a capacity of 220 uA at every corner of the sign-off and at 1.71 V with high passives at 125 C. Capacity is measured on the closed loop, so the OTA's swing and Ms's body effect are in it. The OTA is a current-mirror OTA, so the sink's gate can reach about 1.6 V. It also carries the pedestal's standing current. The worst is 226 uA at ss, 125 C, 1.71 V, high passives, where Ms keeps 58 mV of Vds above Vdsat at 200 uA.
     - Now: the capacity budget of the photocurrent sizing at 15 corners, ``test_each_budget_holds_inside_and_fails_past`` and the capacity tests in ``tests/test_photocurrent.py``. To come: the block's rows at 200 uA in the whole run, and the crossing study at 125 C and 1.71 V with high passives.
   * - RD3
     - 0.92 dB of peaking at ss, -40 C dark with typical passives against the 0.7 dB budget, and 1.28 dB with high passives against 1.2 dB (1.28 dB at ss, 125 C with high passives at 1.71 V).
     - low
     - The z/p search runs the high passive corners at ss, -40 C and 125 C and at 1.71 V.
     - Not yet: the box TIA's sizing was left unchanged in this step. On the schematic with the loop the block peaks by 0.00 dB at tt, ss_cold and ff_hot, dark, with 100 uA and with 200 uA. To come: the z/p search's added corners, and the peaking rows at the passive corners in the whole run with the loop drawn.
   * - RD4
     - In 9 of 20 mismatch samples at tt the sink gate sits at 0.28 to 0.46 V in the dark, the sink carries under 60 nA and the loop is open. A first fix, a designed offset of 5 fingers of B to 4 of A chosen on seeds 1 to 20 at tt, is only (n kT/q) ln(5/4) in weak inversion at -40 C (13 mV at ss, -40 C), and on other seeds it left the sink off in one sample in 20 there. Its standing current flows in Rf and costs the block about 21 MHz a microampere at ss, -40 C.
     - low
     - A pedestal resistor Rped from VDD into IN gives the sink a standing current that does not flow in Rf, and the pair has one centroid and no designed offset. Rped is the largest of 100 to 30 kOhm that keeps the dark sink current 5 standard deviations of its spread above zero, and every sample at 1 uA or more, at 26 corners (the sizing's 15, each at 1.8 V and at 1.71 V), on seeds 1 to 20. Larger mirror fingers (2 by 4 um) and pair fingers (8 um) bring the OTA's random offset from 7.7 to 3.4 mV by the kit's estimate at tt. 100 kOhm holds. On seeds 21 to 40, which chose nothing, the least sample sinks 4.18 uA and the least margin is 5.30 standard deviations, both at 1.71 V.
     - Now: the budgets ``standing`` (1 uA in every sample of seeds 21 to 40 at every corner and both supplies) and ``standing_sigmas`` (4 standard deviations) of ``make photocurrent`` at commit c059785, ``test_standing_current_against_the_pedestal``, ``test_offset_spread_against_the_kit_mismatch``, ``test_standing_samples_of_a_deck_without_the_mismatch_switch_fail`` and the choice's tests on stand-in runs. To come: the settling bench and a mismatch row in the whole run.
   * - RD5
     - With low passives at ss, -40 C and 1.71 V the tail has Vds of 89 mV against a Vdsat of 91 mV, because IN sits at 0.777 V and leaves under 100 mV below the nfet pair.
     - low
     - The pair is a pfet pair of 8 um fingers at L = 0.25 um, the longest L that keeps the tail's Vds - Vdsat at 50 mV or more at every corner. The worst is 54 mV, dark at ss, -40 C and 1.71 V with low passives, and ``test_tail_margin_against_its_own_drain_sweep`` holds the margin at tt to a sweep of the tail alone.
     - Now: the tail-margin budget of the photocurrent sizing at 15 corners, dark, at 100 uA and at 200 uA, and its tests. To come: the same margin on the extracted loop.
