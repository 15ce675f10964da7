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

In ``make check-pattern`` at commit ecbc32a, the five group cells read back as declared: AABB (prim_group_aabb), ABBA (prim_group_abba), ABAB (prim_group_abab), AABB (prim_group_pfet) and AAAAA (prim_group_odd). The tests draw rows by hand (``tests/cases/pattern_rows.py``, which writes the GDS into a temporary folder when the tests run) and hold the check to a row that matches, two fingers swapped, a finger with no pin, a row with a break read as one row, a break that hides a wrong order, AABB against BBAA in both orders, two rows, and a missing or unreadable GDS or declaration.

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
