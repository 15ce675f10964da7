   * - RD1
     - The kit's model puts half of each segment's capacitance at each end, so a 100 kOhm filter in two 216 um segments puts about 16 fF on IN and 16 fF on X, and peaking at ss, -40 C dark reads 0.92 dB. The strings hold about 4900 um2 of 1.41 um poly, and the bias string measures 414 kOhm, not 200 kOhm.
     - medium
     - The filters are res_high_po 0.35 um wide with a short first segment of 1500 ohm. Their total is chosen from 10, 20 and 40 kOhm by the block's bandwidth at ss, -40 C dark, because on this box a filter acts as a resistor to AC ground on IN and X. 40 kOhm gave 914 MHz against 853 MHz for 10 kOhm. The bias resistor Rb is res_high_po 0.35 um wide, 400 kOhm in 10 segments.
     - Now: the photocurrent sizing's runs of the schematic block with the loop (``make photocurrent`` at commit 349604b), which count the filters' load in every figure, and ``test_loop_netlist_holds_kit_devices_only``. The box TIA's sizing model does not count the filters yet. To come: the loop's layout, and the peaking rows at the passive corners in the whole run with the loop drawn.
   * - RD2
     - At ss, 125 C with high passives, 1.71 V and 100 uA, Ms keeps 46 mV of Vds above Vdsat and leaves saturation near 108 uA (ff, 125 C: near 113 uA). Above capacity the excess flows in Rf and X falls.
     - medium
     - Ms (6 fingers of 2.5 um) and Rs (2700 ohm) are sized for a capacity of 220 uA at every corner of the sign-off and at 1.71 V with high passives at 125 C. Capacity is measured on the closed loop, so the OTA's swing and Ms's body effect are in it. The OTA is a current-mirror OTA, so the sink's gate can reach about 1.6 V. The worst is 224 uA at ss, 125 C, 1.71 V, high passives, where Ms keeps 68 mV of Vds above Vdsat at 200 uA.
     - Now: the capacity budget of the photocurrent sizing at 15 corners, ``test_each_budget_holds_inside_and_fails_past`` and the capacity tests in ``tests/test_photocurrent.py``. To come: the block's rows at 200 uA in the whole run, and the crossing study at 125 C and 1.71 V with high passives.
   * - RD3
     - 0.92 dB of peaking at ss, -40 C dark with typical passives against the 0.7 dB budget, and 1.28 dB with high passives against 1.2 dB (1.28 dB at ss, 125 C with high passives at 1.71 V).
     - low
     - The z/p search runs the high passive corners at ss, -40 C and 125 C and at 1.71 V.
     - Not yet: the box TIA's sizing was left unchanged in this step. On the schematic with the loop the block peaks by 0.00 dB at tt, ss_cold and ff_hot, dark, with 100 uA and with 200 uA. To come: the z/p search's added corners, and the peaking rows at the passive corners in the whole run with the loop drawn.
   * - RD4
     - In 9 of 20 mismatch samples at tt the sink gate sits at 0.28 to 0.46 V in the dark, the sink carries under 60 nA and the loop is open.
     - low
     - The pair has 5 fingers of B (on X) to 4 of A (on IN), a designed offset that the sizing chose as the smallest of 5:4, 3:2 and 2:1 that keeps the sink at 1 uA or more in the dark. X sits 18.8 mV above IN at tt. The dark sink current is 3.30 to 13.66 uA over 20 fixed-seed samples at tt and 4.80 to 10.95 uA at the 15 corners without mismatch. The pattern was chosen on the same 20 samples.
     - Now: the photocurrent sizing's mismatch run, which prints the dark sink current of every sample, and ``test_standing_current_against_designed_offset``. To come: the settling bench and a mismatch row in the whole run.
   * - RD5
     - With low passives at ss, -40 C and 1.71 V the tail has Vds of 89 mV against a Vdsat of 91 mV, because IN sits at 0.777 V and leaves under 100 mV below the nfet pair.
     - low
     - The pair is a pfet pair at L = 0.15 um, the longest L that keeps the tail's Vds - Vdsat at 50 mV or more at every corner. The worst is 175 mV, dark at ss, -40 C and 1.71 V with low passives.
     - Now: the tail-margin budget of the photocurrent sizing at 15 corners, dark, at 100 uA and at 200 uA, and its tests. To come: the same margin on the extracted loop.
