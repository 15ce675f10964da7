* Common-centroid mirrors, output current against ratio times 50 uA with the output held at the reference's drain voltage
Vsupply vdd 0 {vdd}

* nfet 1:1
Xn1 n1a n1b 0 prim_mirror_nfet_1to1
Irn1 vdd n1a 50u
Ehn1 n1h 0 n1a 0 1
Vsn1 n1h n1b 0

* nfet 1:4
Xn4 n4a n4b 0 prim_mirror_nfet_1to4
Irn4 vdd n4a 50u
Ehn4 n4h 0 n4a 0 1
Vsn4 n4h n4b 0

* pfet 1:1, whose output current flows out of DB
Xp1 p1a p1b vdd prim_mirror_pfet_1to1
Irp1 p1a 0 50u
Ehp1 p1h 0 p1a 0 1
Vsp1 p1b p1h 0

.control
op
let ratio_error_pct_nfet_1to1 = 100 * (i(vsn1) / 50e-6 - 1)
let ratio_error_pct_nfet_1to4 = 100 * (i(vsn4) / (4 * 50e-6) - 1)
let ratio_error_pct_pfet_1to1 = 100 * (i(vsp1) / 50e-6 - 1)
print ratio_error_pct_nfet_1to1
print ratio_error_pct_nfet_1to4
print ratio_error_pct_pfet_1to1
.endc
.end
