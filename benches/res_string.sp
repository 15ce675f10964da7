* res_high_po string test cells, resistance from A to B at 100 uA
Xnarrow na 0 0 prim_res_narrow
Xwide wa 0 0 prim_res_wide
Inarrow 0 na 100u
Iwide 0 wa 100u

.control
op
let narrow_ohm = v(na) / 1e-4
let wide_ohm = v(wa) / 1e-4
print narrow_ohm
print wide_ohm
.endc
.end
