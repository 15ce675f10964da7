* stand-in for the box TIA whose X pole lies under 1 MHz, so T starts at -88.9 degrees
.subckt box_tia IN FB OUT VDD VSS
Gamplifier X VSS IN VSS 1m
Routput X VSS 20Meg
Coutput X VSS 100f
Rf X FB 2.5k
Rload OUT VSS 1k
.ends box_tia
