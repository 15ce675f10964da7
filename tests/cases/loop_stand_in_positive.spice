* stand-in for the box TIA as loop_stand_in.spice with a non-inverting transconductor, so the loop is positive feedback
.subckt box_tia IN FB OUT VDD VSS
Gamplifier VSS X IN VSS 10m
Routput X VSS 1k
Coutput X VSS 100f
Rf X FB 2.5k
Rload OUT VSS 1k
.ends box_tia
