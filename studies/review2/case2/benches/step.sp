step: one device at fixed bias while an unrelated parameter is stepped by alterparam + reset
* X1 keeps its bias at every step and only Vs moves, so its current changes only if the mismatch is drawn again.
.param vstep = 0.1
Vd d 0 {vdd}
Vg g 0 0.45
X1 d g 0 0 one_nmos
Vs s1 0 {vstep}
Rs s1 0 1k
.control
alterparam vstep = 0.1
reset
op
let id_a = -i(Vd)*1e6
let is_a = -i(Vs)*1e3
set ida = "$&id_a"
echo "id_first_ua = $&id_a"
echo "istep_first_ma = $&is_a"
alterparam vstep = 0.2
reset
op
let id_b = -i(Vd)*1e6
echo "id_mid_ua = $&id_b"
alterparam vstep = 0.3
reset
op
let id_c = -i(Vd)*1e6
let is_c = -i(Vs)*1e3
echo "id_last_ua = $&id_c"
echo "istep_last_ma = $&is_c"
let d_ua = id_c - $ida
echo "id_last_minus_first_ua = $&d_ua"
.endc
.end
