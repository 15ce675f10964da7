* stand-in for the box TIA as loop_stand_in_slow_pole.spice with a negative load on X, so T starts at -91.2 degrees and the loop latches
.subckt box_tia IN FB OUT VDD VSS
Gamplifier X VSS IN VSS 1m
Routput X VSS -20Meg
Coutput X VSS 100f
Rf X FB 2.5k
Rload OUT VSS 1k
.ends box_tia
