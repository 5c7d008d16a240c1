quad_gm_ac: second simulation of the quad probe: gm by small-signal ac at the probe's VGS
* Same device and bias as benches/probes/quad_gmid.sp; VGS is the probe's vgs_v, given by
* the test as .param vgs.  Prints id_ua (operating point) and gm_ms (ac at 1 kHz).
vd d 0 0.4
vg g 0 dc {vgs} ac 1
XM1 d g 0 0 sg13_lv_nmos w=64u l=0.5u ng=8
.control
op
let id_ua = -i(vd) * 1e6
print id_ua
ac lin 1 1k 1k
let gm_ms = mag(i(vd)) * 1000
print gm_ms
.endc
.end
