* stand-in supply admittance, from the current in an ideal supply with 1 V of AC ripple
Xdut in fb out vdd vss box_tia
Vfb fb in 0
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Cd in 0 300f
Cload out 0 100f
Iin 0 in dc 0

.control
ac lin 1 100e6 100e6
let admittance = -i(vdd)
let real_100mhz = real(admittance)
let imag_100mhz = imag(admittance)
print real_100mhz
print imag_100mhz
ac lin 1 1e9 1e9
let admittance = -i(vdd)
let real_1ghz = real(admittance)
let imag_1ghz = imag(admittance)
print real_1ghz
print imag_1ghz
.endc
.end
