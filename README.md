# quickreceiver_cells

A Python library, built on `klayout.db`, that draws analog layout primitives for SKY130 (sky130A) and writes a matching SPICE netlist for every cell it draws. Each cell has one Python description, and both its GDS and its schematic netlist are written from it. Inside each primitive the shapes and the netlist lines come from separate code, so the two views can still disagree, and LVS in the sign-off is what shows that they match. The library holds multi-finger nfet_01v8 and pfet_01v8 devices with end dummies, interdigitated groups of such devices in one diffusion row, common-centroid current mirrors in two rows inside a ring of dummy fingers, res_high_po strings with dummy ends, cap_mim_m3_1 plates and arrays brought down to met2 pads, rows of cap_mim_m3_1 plates for supply decoupling, substrate and n-well guard rings, and a small Manhattan router on met1 and met2 that joins pins by net name.

The library is proven on the box TIA, the multi-path transimpedance amplifier of "High Bandwidth Transimpedance Amplifier Design Using Active Transmission Lines", redrawn for nfet_01v8 and pfet_01v8 at 1.8 V. The cell holds the main loop (Ma, Mb, a diode-connected load on X and the feedback resistor Rf) and the compensation amplifier (Mc with the active-inductor load M1, Rg and the MIM capacitor Cz) inside their guard rings, with a MIM decoupling array between VDD and VSS over the first two rings. The sizing sizes both parts together and also draws the main loop alone, which it extracts and simulates on its way. A second cell, tia_single, is the plain single-stage TIA that the specification's stretch row compares the box with: an inverter with Rf and nothing else, sized by the same sizing code at the box's supply current and drawn by the box TIA's drawing code under the cell name tia_single. The bench `benches/tzbw.sp` runs the two side by side. `doc/box_tia.rst` describes the design and its results, `doc/primitives.rst` the primitives and their test cells, and `doc/design_review.rst` the review of the plan.

## Set-up on a fresh machine

The main job, which builds every layout and netlist from source and signs them off:

    python3 -m venv .venv && . .venv/bin/activate && pip install -e ".[test]" && make

The tests, which build, run pytest and the guard-ring check, and sign off:

    python3 -m venv .venv && . .venv/bin/activate && pip install -e ".[test]" && make test

`.ci/run` does the second on a fresh clone and then prints `signoff/pending`.

## A small example

A differential pair as one interdigitated row, inside a p+ guard ring on VSS with a port pad for every net, routed and written as GDS and netlist:

```python
from quickreceiver.cells.primitives import ringed
from quickreceiver.mosfet import group

nets = {"A": {"g": "INP", "d": "OUTN", "s": "TAIL"},
        "B": {"g": "INN", "d": "OUTP", "s": "TAIL"}, "b": "VSS"}
pair = group("nfet_01v8", 1.5, 0.15, "ABBA", nets, name="M")
cell = ringed("pair", pair, "p", "VSS", ["INP", "INN", "OUTP", "OUTN", "TAIL", "VSS"])
gds, spice = cell.write("build")   # build/gds/pair.gds and build/spice/pair.spice
```

Each letter of the pattern is one gate finger of the device it names (MA and MB in the netlist). `transistor()` draws a single multi-finger device as a group of one.

A common-centroid mirror, drawn from two such rows:

`mirror()` draws a diode-connected reference A and an output B in two rows with a ring of dummy fingers, and chooses the rows from the ratio. A 1:4 nfet mirror with four fingers of A, each 2.5 um by 3.5 um:

```python
from quickreceiver.cell import Cell
from quickreceiver.mirror import mirror

part = mirror("nfet_01v8", 2.5, 3.5, 4, {"da": "DA", "db": "DB", "s": "VSS", "b": "VSS"})
print(part.facts["patterns"])   # ('BBBBAABBBB', 'BBBBAABBBB')

cell = Cell("mirror_1to4", ["DA", "DB", "VSS"])
cell.place(part)
```

The part's pins are the ends of A's met1 lead and B's met2 lead and the two source buses. `quickreceiver.cells.primitives` shows the mirror inside its guard ring with its ports labelled.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, corners, mismatch and the specification table. The sizing also calls `signoff extract` for the drawn finger pairs and the drawn cell |
| ngspice | sizing runs and the benches |
| Magic, netgen, KLayout | called by `signoff` for extraction, LVS and DRC |
| Python 3.11 with `klayout`, `numpy` and `pytest` from PyPI | the library, its build, the resistance and supply studies and the tests |

The sky130A kit must be under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every unmet row and every part of the brief not built yet.

## Targets

| target | what it does |
|---|---|
| `make build` | sizing (`build/sizes.json`, `build/sizing.txt`), then the GDS (`build/gds/`) and netlist (`build/spice/`) of the box TIA, of tia_single and of every primitive test cell (`prim_*`) |
| `make signoff` | `signoff run signoff/primitives.toml`, then `signoff run signoff/box_tia.toml` even when the first fails, and fails if either did |
| `make test` | build, pytest, `make check-guard`, `make check-pattern`, sign-off, then `make prediction` |
| `make check-guard` | the guard-ring check (`python -m quickreceiver.checks.guard_ring`) on the built box TIA and tia_single and on every `prim_nfet_*`, `prim_pfet_*` and `prim_group_*` test cell named in `signoff/primitives.toml`; fails unless every transistor lies inside a closed tap ring of its kind, tied to its supply |
| `make check-pattern` | the pattern check (`python -m quickreceiver.checks.pattern`) on every `prim_group_*` and `prim_mirror_*` test cell: each row of fingers is read back from the GDS and must equal the pattern that the build declared beside it (`build/gds/CELL.pattern.json`) |
| `make prediction` | the sizing's current, transimpedance and bandwidth against the last box TIA sign-off run at the seven corners with typical passives; fails beyond 10 % |
| `make resistance` | extracts the box TIA with R and C and writes the wiring resistance from each pin to every device terminal (`build/resistance.md`); X and G1, which have no pin, are measured from their drivers |
| `make supply` | the supply ripple at the VDD pin and at OUT, at 100 MHz and 1 GHz, through a package model of 1 nH and 1 ohm at tt, dark and with 100 uA (`benches/supply.sp`), on the box TIA drawn with and without its decoupling array and extracted with R and C. The report (`build/supply.md`) also gives the array's capacitance and the supply current |
| `make photocurrent` | sizes the photocurrent loop on the schematic box TIA at the sign-off's corners and writes `build/photocurrent/` (sizes, report and figures), after rebuilding the box TIA's netlist when it is stale; the loop is not drawn in the cell yet |
| `make` | build, then sign-off |

Both configurations are signed off on netlists extracted with wiring resistance and capacitance (`parasitics = "rc"`). `signoff/primitives.toml` signs off 30 test cells, one primitive each inside its guard ring, in DRC and LVS. Five of them are interdigitated groups (AABB as a mirror row, ABBA, an ABAB differential pair, a pfet AABB and a group of one device with five fingers), and three are common-centroid mirrors (nfet 1:1 and 1:4, pfet 1:1) with the bench `benches/mirror.sp` and rows of their own for the ratio error at three corners and over 20 mismatch samples, all described in `doc/primitives.rst`. The planted fault finger_swap swaps fingers of the 1:1 mirrors, which LVS does not see, and the pattern check must catch it. Six of them hold cap_mim_m3_1 capacitors: a single 6 by 4 um plate, 2 by 2 arrays of 3 and 3.01 um plates, and arrays of 2 by 1, 3 by 1 and 2 by 3 wide plates. LVS compares each plate by its area with the top plate first. A plate's outline must not cross nwell, diff, tap, poly, li1 or met1 (capm.10 in the SKY130 periphery rules), which neither the kit's KLayout deck nor Magic's rules check, so the router keeps met1 off every plate's outline and `python -m quickreceiver.checks.mim` checks every built cell with plates in pytest. One met4 sheet covers every plate of an array, because separate met4 columns wider than 3 um, joined by a narrow bus, break Magic's met4.5a. LVS does not compare resistor bodies, so the bench `benches/res_string.sp` holds the two res_high_po test cells to the values they are drawn for, within 1 % at tt after extraction. With R extracted, Magic adds the head contacts that the kit's model already holds, and the strings read 2567.2 ohm for 2500 and 631.6 ohm for 600 in the run of commit e0de913, so both rows stand in `signoff/pending` with a tool reason. `test_extracted_bodies_hold_the_drawn_value` stands in: the kit model gives 2500.5 and 600.3 ohm for the extracted bodies.

`SIZING_JOBS` (default 2) sets how many ngspice runs the sizing starts at once, each on one thread. The sizing took 422 s on two cores in the CI run of commit f7fe25d, and the whole of `.ci/run` 15 min 54 s, of which the primitives sign-off took under a minute.

The sizing simulates the main loop as it is drawn and extracted, so `make build` redoes it whenever any code that it runs changes, the drawing code included. The studies, the checks, the mirror and the primitive test cells are left out of that.
