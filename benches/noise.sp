* box TIA input-referred noise, integrated from 1 MHz to the bandwidth of the same run
.param iavg=0
Xdut in fb out vdd vss box_tia
Vfb fb in 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Cd in 0 300f
Cload out 0 100f
Iin 0 in dc {iavg} ac 1

.control
ac dec 100 1e6 30e9
let tz = vdb(out)
meas ac reference_dbohm find tz at=1e6
let relative = tz - reference_dbohm
meas ac edge_hz when relative=-3 fall=last
set edge = $&edge_hz
noise v(out) Iin dec 100 1e6 $edge
let irn_ua = inoise_total * 1e6
print irn_ua
setplot previous
wrdata spectrum.txt inoise_spectrum
.endc
.end
