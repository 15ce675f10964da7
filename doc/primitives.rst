Layout primitives
=================

Every transistor in the library is drawn as a row of vertical poly fingers over one strip of diffusion, with a contact column (licon, li1, mcon and a met1 strip) in each diffusion region between fingers. Source strips fall to an li1 bus and a met1 bus below the row, and drain strips rise to a bus above it. A gate bar joins the fingers in poly at the top, the bottom or both, and reaches met1 at pads beyond the row's ends (top) or as a met1 bar of its own (bottom). Dummy fingers close the row's ends, with gate, source and drain on the source net. The same code draws one multi-finger device (``transistor()``) and an interdigitated group of devices (``group()``), and a single device is simply a group of one.

Rows
----

A row is drawn in five steps, each a function in ``quickreceiver/mosfet.py``.

1. ``orient`` picks, for every finger, which side its source is on.
2. ``row_kinds`` and ``columns`` lay out the regions, gates, dummies and breaks from left to right, with their x spans and contact columns.
3. ``draw_strips`` draws the contact columns and their li1 and met1 strips.
4. ``draw_buses`` draws the source and drain buses and their pins.
5. ``draw_dummies`` and ``draw_gate_bars`` draw the poly, gate contacts and pads.

The diffusion strip between two neighbouring fingers is one net, so two fingers share it only when their nets agree there. ``orient`` chooses, by a short dynamic program over the row, the orientation with the fewest breaks inside the row first and the fewest breaks at its ends second. A tie goes to the source on the left, finger by finger from the left, which is what ``transistor()`` always drew. A dummy shares a strip only where that strip is on the dummy net (the source), because a dummy against a drain would be an extra device in LVS (MP2). A row that ends on a drain therefore gets a break before its end dummy, on an island of its own. Inside the row, a break holds an island of two dummies between two gaps in the diffusion, so the fingers on both sides of the break still see a poly neighbour at the usual pitch. Where two dummies share one region, their contact pads are drawn as one piece of poly, because two pads would be only 160 nm apart (poly.2 asks for 210 nm).

Here are some rows with a common source S, drains DA and DB and dummies on S (``|`` marks a break between fingers):

.. list-table::
   :header-rows: 1

   * - pattern
     - strips
     - breaks, with end dummies
   * - AABB
     - S DA S DB S
     - none
   * - AABBAA
     - S DA S DB S DA S
     - none
   * - ABBA
     - DA S DB S DA
     - one at each end
   * - ABAB
     - DA S DB | DA S DB
     - one in the middle and one at each end
   * - AAAA (one device)
     - S D S D S
     - none
   * - AAA (one device)
     - S D S D
     - one at the right end

Patterns with even runs of each letter start and end on the source and need no break, so the mirror uses only those.

Groups
------

``group(device, finger_w, l, pattern, nets, dummies=True, dummy_net=None, name="M", gate=None, straps=False)`` draws one row of fingers of one model and one finger width. Each letter of ``pattern`` is one gate finger of the device it names, ``nets`` maps each letter to that device's g, d and s nets, and ``nets["b"]`` is the row's body. Each letter becomes a device called ``name`` plus the letter, so a pair drawn with ``name="M"`` holds MA and MB.

The gate bars follow the gate nets. With one gate net, ``gate`` puts its bar on top (the default), at the bottom or on both sides, as for ``transistor()``. With two gate nets (a differential pair), the first letter's net has the top bar and the other net the bottom bar. A bar is never drawn across a finger of another net or a dummy (MP1). The fingers that it does not own stop at their end cap, 130 nm past the diffusion (poly.8), and wherever a top bar spans such a finger or dummy, the bar is raised so that its poly sits at least 210 nm above that cap (poly.2). The bottom bar lies below the source met1 bus, where no other poly reaches.

Drains of different nets each get a bus. The first drain's bus is met1 and the second drain's bus is met2, above the first in y, so that the two nets never share a track over the row. The second drain's met1 strips stop under the first drain's bus and rise on met2 straps. Every drain strip of both devices carries the same column of mcons and the same column of via1 up to a met2 strap, so the drain paths of A and B have the same cuts (MP5). Where a device is diode connected on a top bar, its drain takes the met1 bus whatever its place in the pattern, because the bar meets its drain strips through mcons onto met1. Sources of all devices share the one source bus.

A group reports, in ``part.facts``, each device's number of fingers (``fingers``) and the mean x of its gate centres in nm (``centroids_nm``). ``pattern_centroids(pattern)`` gives each letter's count and mean finger position from the pattern alone, counted from 0 at the left. The two differ where breaks move fingers, which is why the mirror uses patterns without breaks.

The netlist has one line for each finger, with its own device's nets, in the order of the row, in the form that Magic's extraction writes. Dummies are not listed, as before. The kit's netgen setup merges parallel fingers (widths added, lengths compared) and drops nf, so LVS checks each device's total width and length, and never the pattern or the finger count (MP4). A row drawn ABBA and one drawn AABB give the same LVS result, so the pattern check below reads the order back from the GDS.

The group refuses the following, each with the rule in its message.

.. list-table::
   :header-rows: 1

   * - refused
     - reason
   * - a model other than nfet_01v8 or pfet_01v8
     - the models that the library draws
   * - ``finger_w`` under 0.42 um
     - difftap.2
   * - ``l`` under 0.15 um
     - poly.1a
   * - ``finger_w`` or ``l`` off the 5 nm grid
     - x.1b
   * - an empty pattern, or a character other than A to Z
     - every finger is a letter
   * - a letter without g, d and s nets, or a row without a body net
     - the row could not be wired
   * - a device with drain and source on one net
     - the row's buses keep sources and drains apart
   * - more than two gate nets
     - one bar on top and one at the bottom
   * - more than one source net
     - the row has one source bus
   * - more than two drain nets
     - one drain bus on met1 and one on met2
   * - a ``dummy_net`` other than the source net
     - the dummies are tied to the source bus
   * - ``gate`` given with two gate nets
     - the sides are fixed by the pattern
   * - ``straps`` with two drain nets
     - the met2 strap of the first drain's bus would cover the second drain's bus

Here is a differential pair, placed inside a p+ guard ring on VSS with a port pad for every net, routed, and written as GDS and netlist:

.. code-block:: python

   from quickreceiver.cells.primitives import ringed
   from quickreceiver.mosfet import group

   nets = {"A": {"g": "INP", "d": "OUTN", "s": "TAIL"},
           "B": {"g": "INN", "d": "OUTP", "s": "TAIL"}, "b": "VSS"}
   pair = group("nfet_01v8", 1.5, 0.15, "ABBA", nets, name="M")
   cell = ringed("pair", pair, "p", "VSS", ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"])
   gds, spice = cell.write("build")   # build/gds/pair.gds and build/spice/pair.spice

Pattern check
-------------

``python -m quickreceiver.checks.pattern CELL.gds --expect CELL.pattern.json`` reads a written GDS with ``klayout.db`` and traces every gate (poly over diffusion) through diffusion, licon, li1, mcon, met1, via1 and met2 to the labelled pins. That gives each finger's gate net and the nets of the diffusion on its left and right. A finger whose gate and both sides are on one net is a dummy and is skipped. Every other finger must match exactly one declared device by its gate net and its pair of diffusion nets, and becomes that device's letter. Fingers are grouped into rows by their height, bottom row first, and read left to right, and each row must equal the declared pattern. The check prints each row and fails with the row, the position and the two letters wherever they differ, and it also fails on a finger that matches no device (a gate or diffusion that reaches no pin, for instance), a missing or extra row, and a missing or unreadable GDS or declaration. Here is its output for the ABBA test cell:

.. code-block:: text

   prim_group_abba row 1 at y = 0.000 um: ABBA (declared ABBA)
   pattern check passed: build/gds/prim_group_abba.gds

The declarations are written by ``python -m quickreceiver.cells.primitives`` beside each GDS (``build/gds/CELL.pattern.json``), from the pattern and nets that the test cell itself passes to ``group()``, so a fault in the drawing code shows as a difference. ``make check-pattern`` runs the check on every ``prim_group_*`` and ``prim_mirror_*`` cell named in ``signoff/primitives.toml``, and ``make test`` runs it. The box TIA has no matched rows, so it is not checked.

The check reads the order of letters, not the geometry. It does not measure the centroids or the spacing of the fingers, and it does not see which way each finger faces (a finger with source and drain swapped reads as the same letter). It reads only the labelled top cell, as the sign-off does. Two devices on the same three nets cannot be told apart, so such a declaration is refused.

In ``make check-pattern`` at commit ecbc32a, the five group cells read back as declared: AABB (prim_group_aabb), ABBA (prim_group_abba), ABAB (prim_group_abab), AABB (prim_group_pfet) and AAAAA (prim_group_odd). The mirrors, which came after, read back as declared too (rows from the bottom up, dummy rows skipped):

.. code-block:: text

   prim_mirror_nfet_1to1 row 1 at y = 0.000 um: BBAA (declared BBAA)
   prim_mirror_nfet_1to1 row 2 at y = 4.590 um: AABB (declared AABB)
   prim_mirror_nfet_1to4 row 1 at y = 0.000 um: BBBBAABBBB (declared BBBBAABBBB)
   prim_mirror_nfet_1to4 row 2 at y = 4.590 um: BBBBAABBBB (declared BBBBAABBBB)
   prim_mirror_pfet_1to1 row 1 at y = 0.000 um: BBAA (declared BBAA)
   prim_mirror_pfet_1to1 row 2 at y = 6.750 um: AABB (declared AABB)

The planted fault ``finger_swap`` (``tests/faults/finger_swap.patch``) makes the mirror's pattern chooser trade the second A and the first B of every row of an odd ratio, so the 1:1 mirrors are drawn ABAB over BABA. The centroids of A and B still agree, so the mirror draws it, and the cells stay clean in DRC and match in LVS. Only the pattern check sees it, and it prints ``prim_mirror_nfet_1to1 row 1, position 2: drawn A, declared B``, which is the line that the fault's entry in ``signoff/primitives.toml`` names. ``test_a_swap_that_lvs_passes_fails_the_check`` applies the patch to a copy, runs LVS on the 1:1 nfet mirror there and finds it passing, and finds the check failing with four faults. The tests draw rows by hand (``tests/cases/pattern_rows.py``, which writes the GDS into a temporary folder when the tests run) and hold the check to a row that matches, two fingers swapped, a finger with no pin, a row with a break read as one row, a break that hides a wrong order, AABB against BBAA in both orders, two rows, and a missing or unreadable GDS or declaration.

Test cells
----------

Each test cell holds one primitive inside its guard ring, with a port pad for every other net, routed by the library's router. ``signoff/primitives.toml`` signs them off in the kit's KLayout deck and Magic's full rules, in LVS and in extraction with R and C. The group cells and the two diodes added with them are these:

.. list-table::
   :header-rows: 1

   * - cell
     - device, finger, L
     - pattern and nets
     - row, left to right (x a dummy, | a break)
     - area (um2)
     - LVS
   * - prim_group_aabb
     - nfet_01v8, 2 um, 0.5 um
     - AABB, A diode on DA, B gate on DA (a mirror row)
     - VSS x VSS A DA A VSS B DB B VSS x VSS
     - 113.1
     - 4 devices, 3 ports
   * - prim_group_abba
     - nfet_01v8, 1 um, 0.15 um
     - ABBA, one gate G
     - VSS x VSS | DA A VSS B DB B VSS A DA | VSS x VSS
     - 111.2
     - 4 devices, 4 ports
   * - prim_group_abab
     - nfet_01v8, 1.5 um, 0.15 um
     - ABAB, gates INP and INN, source TAIL, body VSS
     - TAIL x TAIL | DA A TAIL B DB | TAIL x TAIL x TAIL | DA A TAIL B DB | TAIL x TAIL
     - 168.9
     - 4 devices, 6 ports
   * - prim_group_pfet
     - pfet_01v8, 2 um, 0.35 um
     - AABB, one gate G, in n-well
     - VDD x VDD A DA A VDD B DB B VDD x VDD
     - 133.5
     - 4 devices, 4 ports
   * - prim_group_odd
     - nfet_01v8, 1 um, 0.15 um
     - AAAAA, one device
     - VSS x VSS A D A VSS A D A VSS A D | VSS x VSS
     - 90.0
     - 5 devices, 3 ports
   * - prim_nfet_diode_odd
     - nfet_01v8, 0.5 um, 0.15 um
     - three fingers, diode connected
     - VSS x VSS M1 D M1 VSS M1 D | VSS x VSS
     - 59.6
     - 3 devices, 2 ports
   * - prim_pfet_diode_wide
     - pfet_01v8, 4 um, 0.15 um
     - two fingers, diode connected
     - VDD x VDD M1 D M1 VDD x VDD
     - 94.6
     - 2 devices, 2 ports

LVS counts fingers before netgen merges them, so the device counts above are finger counts. All seven cells are clean in both DRC decks, match in LVS and extract with R and C in ``signoff run signoff/primitives.toml``. At commit 1bb07c2 that run took 16.5 s of wall time on two cores for 26 cells, and the pfet diode was added after it as the 27th. Only the two resistor rows stay open there, for the tool reason given in ``signoff/pending``. The guard-ring check (``make check-guard``) finds each group inside a p+ ring on VSS, or an n+ ring on VDD for the pfet row.

The two diodes cover faults of the old ``transistor()``, found while splitting it into these steps (L3 in ``doc/design_review.rst``). A diode with an odd number of fingers ends on a drain strip to the right of its last gate, and the old code put the mcon that joins the top gate bar to that strip outside the bar's li1 (ct.4). With fingers of 4 um, the bar's mcons stood at the top edge of the drain bus with no met1 beyond them (m1.4). No signed-off cell used such a diode. The li1 bar now spans every drain strip that it joins, and a diode's strip reaches past its bus where the bus would end within 30 nm of the bar's mcons.

As a score, 48 groups drawn from a seeded draw (both models, two to eight fingers of A and B, finger widths of 0.42 to 4 um, lengths of 0.15 to 2 um, with and without dummies, differential pairs, mirror rows and common gates on every side) were put in rings and run through both DRC decks and LVS. After the fixes above and the router's notch fill (L4) all 48 were clean. The draw is not part of the tests.

The row code was split out of ``transistor()`` without changing what it draws. The box TIA's netlist built from ``tests/cases/sizes_whole.json`` is compared byte for byte with the one committed before the change (``test_box_tia_netlist_is_unchanged_by_the_row_code``). At commit 1bb07c2, the box TIA, tia_single and the 20 older test cells were built from ``build/sizes.json`` with the code of commit b2ab19f and with the new code, and every netlist was the same and every GDS equal in KLayout's LayoutDiff. The shapes, pins and netlist lines of 3600 ``transistor()`` calls (both models, five finger widths, three lengths, one to seven fingers, with and without dummies and straps, each gate side, diode or not) were also compared between the two codes, and the only ones that differed were the 660 odd diodes above. That comparison used the old code from git and is not part of the tests.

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

Magic writes no sa or sb, so the kit's length-of-diffusion effect reaches no bench, and no figure claims the worth of the dummies against it. The kit's Monte Carlo draws every finger on its own with no gradient, so the bench cannot see the pattern either, and LVS merges parallel fingers. The finger order is left to the pattern check above. The bench holds the output at the reference's drain voltage, so the mirror's output resistance is not measured.
