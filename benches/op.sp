* box TIA supply current, with the photocurrent's average as a parameter
.param iavg=0
Xdut in fb out vdd vss box_tia
Vfb fb in 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Cd in 0 300f
Cload out 0 100f
Iin 0 in dc {iavg}

.control
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
print v(in)
print v(out)
.endc
.end
