* stand-in for the box TIA whose main loop is an inverting transconductor with Rf back to FB, worked by hand
.subckt box_tia IN FB OUT VDD VSS
Gamplifier X VSS IN VSS 10m
Routput X VSS 1k
Coutput X VSS 100f
Rf X FB 2.5k
Rload OUT VSS 1k
.ends box_tia
