* box TIA main loop cut at FB by hand, with FB loaded by a replica of IN, in the dark
Xdut in fb out vdd vss box_tia
Lloop fb in 1k
Cinject drive in 1
Vinject drive 0 dc 0 ac 1
Cd in 0 300f
Cload out 0 100f

* The replica's IN is the load on FB. Its own FB meets its IN through an inductor, so it sits at the
* same trip point and its Rf carries no signal. A second replica on that FB moved the crossover by
* 0.5 % and the margin by 0.04 degrees at tt, so one is enough. The deck holds only in the dark,
* because a photocurrent would split between the two copies' Rf.
Xreplica fb replica_fb replica_out vdd vss box_tia
Lreplica replica_fb fb 1k
Creplica fb 0 300f
Creplica_load replica_out 0 100f

Vdd vdd 0 {vdd}
Vss vss 0 0

.control
ac dec 100 1e6 30e9
let loop = -v(fb) / v(in)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
meas ac loop_gain_db find gain at=1e6
meas ac unity_hz when gain=0
meas ac crossing_deg find phase when gain=0
let phase_margin_deg = 180 + crossing_deg
print phase_margin_deg
.endc
.end
