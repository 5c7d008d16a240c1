quad_gmid: gm/ID of one input-quad device at its first size and top-step current
* XM1 is one quad device at its first size in design/vga_quad.sizes.json.
* 650 uA is one device's share of the top step (I_B of the architecture's hand check).
vd d 0 0.4
vg g 0 0.5
XM1 d g 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
.control
dc vg 0.2 1.0 0.002
let id = -i(vd)
let gm = deriv(id)
meas dc vgs_v find v(g) when id=650u
meas dc gm_s find gm when id=650u
let gm_id = gm_s / 650u
let gm_ms = gm_s * 1000
print gm_id
print gm_ms
.endc
.end
