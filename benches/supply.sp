* box TIA supply ripple at the VDD pin and at OUT, with 1 V of AC ripple on the supply behind a package model
.param iavg=0
.param lpackage=1n
.param rpackage=1
Xdut in fb out vdd vss box_tia
Vfb fb in 0
Vsupply supply 0 dc {vdd} ac 1
Lpackage supply package {lpackage}
Rpackage package vdd {rpackage}
Vss vss 0 0
Cd in 0 300f
Cload out 0 100f
Iin 0 in dc {iavg}

.control
ac dec 50 1e6 10e9
meas ac vdd_100mhz find vm(vdd) at=100e6
meas ac vdd_1ghz find vm(vdd) at=1e9
meas ac out_100mhz find vm(out) at=100e6
meas ac out_1ghz find vm(out) at=1e9
let vdd_100mhz_mv = vdd_100mhz * 1e3
let vdd_1ghz_mv = vdd_1ghz * 1e3
let out_100mhz_mv = out_100mhz * 1e3
let out_1ghz_mv = out_1ghz * 1e3
print vdd_100mhz_mv
print vdd_1ghz_mv
print out_100mhz_mv
print out_1ghz_mv
.endc
.end
