* stand-in for the box TIA as loop_stand_in.spice with five times the transconductance, worked by hand
.subckt box_tia IN FB OUT VDD VSS
Gamplifier X VSS IN VSS 50m
Routput X VSS 1k
Coutput X VSS 100f
Rf X FB 2.5k
Rload OUT VSS 1k
.ends box_tia
