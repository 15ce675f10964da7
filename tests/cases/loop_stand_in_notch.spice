* stand-in for the box TIA as loop_stand_in.spice with a series LC trap on X, so |T| falls through 1, rises and falls again
.subckt box_tia IN FB OUT VDD VSS
Gamplifier X VSS IN VSS 10m
Routput X VSS 1k
Coutput X VSS 100f
Rtrap X trap_l 10
Ltrap trap_l trap_c 100n
Ctrap trap_c VSS 2.8p
Rf X FB 2.5k
Rload OUT VSS 1k
.ends box_tia
