* box TIA beside tia_single: transimpedance-bandwidth product of the box over the plain reference, at one photocurrent
.param iavg=0
Xbox inb fbb outb vddb vss box_tia
Vfbb fbb inb 0
Vddb vddb 0 {vdd}
Cdb inb 0 300f
Cloadb outb 0 100f
Ibox 0 inb dc {iavg} ac 1

Xsingle ins fbs outs vdds vss tia_single
Vfbs fbs ins 0
Vdds vdds 0 {vdd}
Cds ins 0 300f
Cloads outs 0 100f
Isingle 0 ins dc {iavg} ac 1

Vss vss 0 0

.control
op
let idd_box_ma = -i(vddb) * 1e3
let idd_single_ma = -i(vdds) * 1e3
print idd_box_ma
print idd_single_ma

ac dec 100 1e6 30e9
let tz_box = vdb(outb)
meas ac tz_box_dbohm find tz_box at=1e6
let relative_box = tz_box - tz_box_dbohm
meas ac edge_box_hz when relative_box=-3 fall=last
meas ac top_box_dbohm max tz_box
let tz_single = vdb(outs)
meas ac tz_single_dbohm find tz_single at=1e6
let relative_single = tz_single - tz_single_dbohm
meas ac edge_single_hz when relative_single=-3 fall=last
meas ac top_single_dbohm max tz_single

let bw_box_mhz = edge_box_hz / 1e6
let bw_single_mhz = edge_single_hz / 1e6
let peaking_box_db = top_box_dbohm - tz_box_dbohm
let peaking_single_db = top_single_dbohm - tz_single_dbohm
let ratio = 10^((tz_box_dbohm - tz_single_dbohm) / 20) * edge_box_hz / edge_single_hz
print bw_box_mhz
print bw_single_mhz
print peaking_box_db
print peaking_single_db
print ratio
.endc
.end
