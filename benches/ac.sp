* box TIA transimpedance, bandwidth and peaking with the photodiode-plus-pad model at IN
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
meas ac tz_dbohm find tz at=1e6
let relative = tz - tz_dbohm
meas ac edge_hz when relative=-3 fall=last
meas ac top_dbohm max tz
let bw_mhz = edge_hz / 1e6
let peaking_db = top_dbohm - tz_dbohm
print bw_mhz
print peaking_db
.endc
.end
