Common-centroid current mirror
------------------------------

``mirror.mirror(device, finger_w, l, ratio, nets)`` draws a current mirror of a diode-connected reference A and an output B, with ``ratio`` fingers of B to one of A, all of one finger size. It is built from two interdigitated rows of ``mosfet.group``, so every finger, strip, bus and gate bar is drawn by the same code as the groups. ``nets`` names ``da`` and ``db`` (the drains of A and B), ``s`` (the common source) and ``b`` (the body).

For example, a 1:4 nfet mirror with 2.5 um by 3.5 um fingers:

.. code-block:: python

   from quickreceiver.mirror import mirror

   part = mirror("nfet_01v8", 2.5, 3.5, 4, {"da": "DA", "db": "DB", "s": "VSS", "b": "VSS"})
   part.facts["patterns"]      # ('BBBBAABBBB', 'BBBBAABBBB')
   part.facts["fingers"]       # {'A': 4, 'B': 16}

Patterns
~~~~~~~~

The two rows are chosen from the ratio. Every run of a letter is even, so each row starts and ends on a source strip and needs no break (MP2). Each row holds two fingers of A.

.. list-table::
   :header-rows: 1

   * - ratio
     - upper row
     - lower row
   * - 1
     - AABB
     - BBAA
   * - 2
     - BBAABB
     - BBAABB
   * - 3
     - BBAABBBB
     - BBBBAABB
   * - 4
     - BBBBAABBBB
     - BBBBAABBBB

An odd ratio puts one more pair of B on one side of A and swaps the sides on the lower row. An even ratio puts half of B on each side. Other rows can be given with ``patterns=(upper, lower)``. They must be two strings of A and B of one length holding ``ratio`` fingers of B to one of A. The mirror measures the centroids of A and B from the drawn gates (x along the rows, y at the middle of each row's diffusion) and refuses rows whose centroids differ by more than one 5 nm grid step in x or in y. Moving one finger of B on the 1:1 mirror (AABB over BBAA becomes ABAB over BBAA) is refused, because the centroids of A and B then lie 1.89 um apart in x at 2.5 um by 3.5 um, half a finger pitch.

Rows, dummies and buses
~~~~~~~~~~~~~~~~~~~~~~~

The upper row is drawn flipped, so that both rows bring their drain buses to the middle of the mirror. There the met2 buses of B fall on one another, and a met1 block joins the two met1 buses of A underneath. B's met2 bus is widened to the height of A's block, except beside the met2 straps that A's drain strips carry (MP5), so that the current of both devices runs sideways through metal of the same sheet resistance and width. A leaves through a met1 lead to the left and B through a met2 lead to the right, both 2 um long and 0.5 um wide. The gates of both rows are on A's drain net and are joined on met1 through that block.

Each row is closed by a dummy finger at each end, and a full row of dummy fingers lies above and below, with the same finger positions as its neighbour. All dummies have gate, source and drain on the source net. Each dummy row turns its source bus against the source bus of its active neighbour, so the sources of the mirror are fed from its top and bottom edges. In a pfet mirror one n-well covers every row.

The test cells put the mirror inside its guard ring and label the drain ports on the ends of the two leads, so that the router adds nothing to either path. The source is routed from the ring.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - fingers of A and B
     - finger (um)
     - gate area of A (um2)
     - cell area (um2)
   * - ``prim_mirror_nfet_1to1``
     - nfet_01v8
     - 4 and 4
     - 2.5 by 3.5
     - 35
     - 622.6
   * - ``prim_mirror_nfet_1to4``
     - nfet_01v8
     - 4 and 16
     - 2.5 by 3.5
     - 35
     - 1043.1
   * - ``prim_mirror_pfet_1to1``
     - pfet_01v8
     - 4 and 4
     - 5.0 by 2.0
     - 40
     - 705.9

The cell area is that of the test cell, ring and ports included, as the LVS check of the whole run of commit 738c0a9 reports it. All three cells are clean in the kit's KLayout deck and in Magic's full rules, and match their schematics in LVS with every device's total width and length, in that run.

The pfet fingers are wider and shorter than the nfet ones because pfet_01v8 at 2.5 um by 3.5 um needs 1.75 V of Vsg for 12.5 uA a finger at tt, which leaves no room below the diode. At 5 um by 2 um the diode sits at 1.40 V at tt and 1.48 V at ss, -40 C. The nfet diode sits at 0.94 V at tt. These are the diode voltages that ``python -m quickreceiver.studies.mismatch DEVICE FINGER_W L 4 4 --corner CORNER`` prints, at commit 3e5dcee.

Resistance of the paths
~~~~~~~~~~~~~~~~~~~~~~~

The resistance study was run on each mirror cell of commit 738c0a9 after ``signoff extract signoff/primitives.toml CELL``, with ``python -m quickreceiver.studies.resistance build/extracted/CELL.spice --schematic build/spice/CELL.spice``. Its table of paths from each pin gives the resistance from the pin to the diffusions of each device, joined. On the 1:1 cells the drain and source paths of A and B agree within 3 %.

.. list-table::
   :header-rows: 1

   * - cell
     - DA to A (ohm)
     - DB to B (ohm)
     - source pin to A (ohm)
     - source pin to B (ohm)
     - between the sources of A and B (ohm)
   * - ``prim_mirror_nfet_1to1``
     - 17.03
     - 17.40
     - 15.55
     - 15.61
     - 5.46
   * - ``prim_mirror_nfet_1to4``
     - 17.94
     - 5.59
     - 20.93
     - 14.19
     - 3.14
   * - ``prim_mirror_pfet_1to1``
     - 23.98
     - 24.19
     - 18.57
     - 18.59
     - 4.92

In the 1:4 mirror B carries four times A's current, so the fair comparison is the drop at the bench's currents rather than the resistance. A's drain path drops 0.90 mV at 50 uA and B's 1.12 mV at 200 uA, 25 % more, because the sideways run of B's bus carries all of B's current. The single drain strips agree within 5 % (37.2 ohm for A's and 36.9 to 39.0 ohm for B's). The 0.22 mV of Vds that this leaves between the devices is worth under 0.01 % of ratio at L = 3.5 um.

Estimates
~~~~~~~~~

The estimates below were written before the mirror bench was first run, and the limits of the rows were set from them.

*Random error.* The model library that the sign-off simulates (the kit's continuous models) varies only the threshold of nfet_01v8 and pfet_01v8, through ``delvto``. The kit's slope is 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, and the nfet's draw is scaled by a geometry factor, 1.080 at 2.5 um by 3.5 um. In that library the voff and toxe terms are zero (the ``deltox`` line is commented out and voff has no draw), so the threshold term is the whole estimate. Every finger draws on its own, so a device of N fingers varies by sigma / sqrt(N), and the output moves by gm/Id times the difference of the two thresholds. gm/Id is that of one finger at the bias, 12.5 uA, from an ngspice operating point at tt.

.. list-table::
   :header-rows: 1

   * - cell
     - finger sigma (mV)
     - gm/Id (1/V)
     - estimate, sigma (%)
     - estimate, 3-sigma (%)
     - 200 bare pairs, sigma (%)
   * - ``prim_mirror_nfet_1to1``
     - 1.225
     - 4.818
     - 0.417
     - 1.252
     - 0.416
   * - ``prim_mirror_nfet_1to4``
     - 1.225
     - 4.818
     - 0.330
     - 0.990
     - 0.330
   * - ``prim_mirror_pfet_1to1``
     - 1.852
     - 5.045
     - 0.661
     - 1.982
     - 0.659

The last column is a schematic Monte Carlo of bare pairs (separate finger instances, 50 uA into A, B held at A's drain voltage), 20 pairs a run with seeds 1 to 10, run with ``python -m quickreceiver.studies.mismatch DEVICE FINGER_W L 4 FINGERS_B --samples 200`` at commit b91723f. Its sigma is 0.997 to 0.999 times the estimate.

The vth0, voff and toxe slopes of the architecture (3.356 mV um, 7 mV um and 0.34 % um for nfet_01v8) belong to the older per-bin models under ``libs.tech/ngspice``, which the sign-off does not load. On those models ``python -m quickreceiver.studies.mismatch nfet_01v8 2.5 3.5 4 4 --samples 200 --per-bin`` at commit b91723f gives sigma 0.549 % for the same 200 bare pairs of the 1:1 nfet, 1.32 times our estimate, as MP3 found. No test runs it. The 1:1 nfet mirror is sized so that both stay under the 2 % target at 3-sigma (1.25 % and 1.65 %).

*Systematic error.* A and B have the same finger size and the bench holds their drains at one voltage, so what remains is the wiring. We take the source paths from the table above, with the resistance shared by both paths found from the three figures of each cell (R_shared = (R_A + R_B - R_AB) / 2). The source of A then sits above that of B by I_A (R_A - R_shared) + I_B (R_shared - R_B), and B's current rises by gm/Id times that voltage. The drain paths move Vds by under 0.3 mV, which we neglect.

.. list-table::
   :header-rows: 1

   * - cell
     - source of A over B (mV)
     - estimate at tt, ss_cold, ff_hot (%)
   * - ``prim_mirror_nfet_1to1``
     - -0.003
     - -0.002, -0.002, -0.001
   * - ``prim_mirror_nfet_1to4``
     - 0.607
     - 0.29, 0.35, 0.24
   * - ``prim_mirror_pfet_1to1``
     - -0.001
     - -0.001, -0.001, 0.000

gm/Id at ss_cold and ff_hot is 5.82 and 3.88 for the nfet finger and 5.73 and 4.35 for the pfet finger, from the same command with ``--corner``. In the 1:4 mirror B's sixteen fingers spread to both ends of the rows while A sits in the middle, and B's current is four times A's, so the voltage along the source bus is not linear and the centroid does not cancel it.

Rows
~~~~

Each mirror has two rows of its own in ``signoff/primitives.toml``. The systematic row holds the bench's ratio error after RC extraction at tt, ss_cold and ff_hot. The mismatch row holds the ratio error over 20 fixed-seed samples at tt, where the sign-off judges the mean plus and minus 3-sigma, so both ends are bounded.

.. list-table::
   :header-rows: 1

   * - cell
     - systematic limit (%)
     - 3-sigma limit over 20 samples (%)
   * - ``prim_mirror_nfet_1to1``
     - -0.5 to 0.5
     - -2.0 to 2.0
   * - ``prim_mirror_nfet_1to4``
     - -1.0 to 1.0
     - -1.6 to 1.6
   * - ``prim_mirror_pfet_1to1``
     - -0.5 to 0.5
     - -3.2 to 3.2

The systematic limits leave at least twice the largest estimate. The 3-sigma limits are 1.6 times the estimate, which covers the spread of a sigma measured on 20 samples (1.32 times the true sigma at its 97.5 % point) with room to spare. The 2 % of the 1:1 nfet is its sizing target.

Bench
~~~~~

``benches/mirror.sp`` holds all three mirror cells. Each reference takes 50 uA from an ideal source, and a VCVS copies the reference's drain voltage onto the output through a 0 V source that senses the output current. It prints ``ratio_error_pct_nfet_1to1``, ``ratio_error_pct_nfet_1to4`` and ``ratio_error_pct_pfet_1to1``, each 100 (Iout / (ratio x 50 uA) - 1). The sign-off runs it on the netlists extracted with R and C. In a mismatch sample every finger of the three cells draws its own threshold.

The figures below are from the whole run ``signoff run signoff/primitives.toml`` of commit 245177a, read from its ``report.json``. The whole run of commit 738c0a9 gave the same figures.

.. list-table::
   :header-rows: 1

   * - cell
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
     - estimate at tt (%)
   * - ``prim_mirror_nfet_1to1``
     - -0.00013
     - -0.00015
     - -0.00011
     - -0.002
   * - ``prim_mirror_nfet_1to4``
     - 0.083
     - 0.100
     - 0.067
     - 0.29
   * - ``prim_mirror_pfet_1to1``
     - 0.00029
     - 0.00033
     - 0.00025
     - -0.001

The estimate of the 1:4 mirror is 3.5 times the bench, because it joins all the sources of each device into one node. After the bench had run we took a second calculation on the same extracted network, with every finger drawing its own 12.5 uA at its own source node: ``python -m quickreceiver.studies.resistance build/extracted/prim_mirror_nfet_1to4.spice --schematic build/spice/prim_mirror_nfet_1to4.spice --finger-current 12.5e-6`` puts A's sources 0.140 mV above B's on average, which is 0.068 % at tt, within 20 % of the bench.

Over the 20 mismatch samples at tt:

.. list-table::
   :header-rows: 1

   * - cell
     - mean (%)
     - 3-sigma (%)
     - mean - 3-sigma to mean + 3-sigma (%)
     - estimate, 3-sigma (%)
   * - ``prim_mirror_nfet_1to1``
     - -0.10
     - 1.46
     - -1.56 to 1.36
     - 1.25
   * - ``prim_mirror_nfet_1to4``
     - 0.12
     - 1.06
     - -0.94 to 1.18
     - 0.99
   * - ``prim_mirror_pfet_1to1``
     - 0.26
     - 2.06
     - -1.80 to 2.32
     - 1.98

The sigma of 20 samples is 1.17, 1.07 and 1.04 times the estimate, inside the spread that 20 samples allow. The schematic Monte Carlo of 200 bare pairs, in the table of estimates, is the tighter check. ``test_estimate_of_the_1to1_nfet_mirror_against_60_bare_pairs`` holds the estimate of the 1:1 nfet to 60 bare pairs within 25 % in every test run.

What is not covered
~~~~~~~~~~~~~~~~~~~

Magic writes no sa or sb, so the kit's length-of-diffusion effect reaches no bench, and no figure claims the worth of the dummies against it. The kit's Monte Carlo draws every finger on its own with no gradient, so the bench cannot see the pattern either, and LVS merges parallel fingers. The finger order is left to the pattern check, which is not built yet. The bench holds the output at the reference's drain voltage, so the mirror's output resistance is not measured.
