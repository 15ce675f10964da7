* stand-in for the box TIA whose supply admittance and divider to OUT are worked by hand
.subckt box_tia IN FB OUT VDD VSS
Rload VDD VSS 20
Cbypass VDD VSS 1n
Rtop VDD OUT 1k
Rbottom OUT VSS 1k
Rinput IN VSS 10k
.ends box_tia
