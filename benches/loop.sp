* box TIA main-loop gain by Tian's probe between FB and IN, with the photodiode-plus-pad model at IN
.param iavg=0
Xdut in fb out vdd vss box_tia
Vprobe fb in dc 0 ac 1
Iprobe 0 in dc 0 ac 0
Vdd vdd 0 {vdd}
Vss vss 0 0
Cd in 0 300f
Cload out 0 100f
Iin 0 in dc {iavg}

* Seen from the break, the block is a two-port with FB as port 1 and IN as port 2. We take
* T = (y12 + y21) / (y11 + y22), so 1 + T is the admittance of the closed node over that of its two
* sides apart, and its zeros are the loop's poles. The first run drives Vprobe with 1 V (v(fb) - v(in)),
* the second drives Iprobe with 1 A into IN. Let v1, i1 and v2, i2 be v(in) and i(vprobe), the current
* from FB through Vprobe into IN, in the two runs. Eliminating the y-parameters gives
* T = -N / (1 + N) with N = 2 (i2 v1 - i1 v2) + v1 + i2.
* With negative feedback T is positive at low frequency, so the phase margin is 180 degrees plus the
* phase of T where |T| falls through 1.

.control
* voltage injection
ac dec 100 1e6 30e9
let v1 = v(in)
let i1 = i(vprobe)

* current injection
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1e6 30e9
let n = 2 * (i(vprobe) * ac1.v1 - ac1.i1 * v(in)) + ac1.v1 + i(vprobe)
let loop = -n / (1 + n)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
meas ac loop_gain_db find gain at=1e6

* A margin is read only where the loop starts as negative feedback above 1 and falls through 1 once,
* because any other curve has no single crossover to read it at.
let points = length(gain)
let above = gain gt 0
let crossings = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
let start_gain = gain[0]
let start_phase = phase[0]
if crossings > 0.5 and crossings < 1.5 and start_gain > 0 and start_phase > -90 and start_phase < 90
  meas ac unity_hz when gain=0
  meas ac crossing_deg find phase when gain=0
  let unity_ghz = unity_hz / 1e9
  let phase_margin_deg = 180 + crossing_deg
  print unity_ghz
  print phase_margin_deg
else
  echo "no phase margin: |T| crosses 1 $&crossings times, from $&start_gain dB at $&start_phase degrees"
end
.endc
.end
