### A common-centroid mirror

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
