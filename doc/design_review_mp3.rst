   * - MP3
     - The kit's nfet_01v8 mismatch was planned from its vth0, voff and toxe slopes. For four fingers of 2.5 um by 2.3 um a device (23 um2) at 50 uA, the vth0 term alone gives a 3-sigma ratio error of 1.83 %, while 300 fixed-seed samples of the bare pair gave sigma 0.785 % (3-sigma 2.35 %), and at 2 to 80 um2 the samples read 1.19 to 1.29 times the vth0 estimate.
     - medium
     - The estimate reads the kit's mismatch from the model library that the sign-off simulates, and is checked against a schematic Monte Carlo of the bare pair. That library varies only the threshold of nfet_01v8 and pfet_01v8 (delvto, with a geometry factor of 1.080 on the nfet at 2.5 um by 3.5 um), so there the estimate at the finger's gm/Id is the whole figure, and 200 bare pairs of each mirror cell's size read 0.997 to 0.999 times it (commit b91723f). The three slopes belong to the older per-bin models under libs.tech/ngspice, where 200 bare pairs of the 1:1 nfet read 1.32 times that estimate (``python -m quickreceiver.studies.mismatch nfet_01v8 2.5 3.5 4 4 --samples 200 --per-bin`` at commit b91723f, which no test runs). The 1:1 nfet mirror has 35 um2 of gate a device, 3-sigma 1.25 % in the sign-off's library and 1.65 % in the older one, and its 20-sample row is held to 2 %.
     - ``test_estimate_of_the_1to1_nfet_mirror_against_60_bare_pairs`` and ``test_finger_threshold_sigma_is_the_kit_slope_with_its_geometry_factor`` in ``tests/test_mirror.py``, and the rows mirror_nfet_1to1_mismatch, mirror_nfet_1to4_mismatch and mirror_pfet_1to1_mismatch in the whole primitives run (3-sigma 1.46, 1.06 and 2.06 % over 20 samples at tt in the run of commit 245177a).
