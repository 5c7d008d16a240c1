gm/ID tables, second simulation: one device at one bias by op, ac and noise
.lib MODELS/cornerMOSlv.lib mos_PROCESS
.temp TEMP
.options num_threads=1
vd d 0 dc VD ac 0
vg g 0 dc VG ac 1
vb b 0 VB
XM1 d g 0 b DEVICE w=WIDTHu l=LENGTHu ng=1
hout out 0 vd 1
.control
op
let id_op = abs(i(vd))
print id_op
print @n.xm1.nDEVICE[gm] @n.xm1.nDEVICE[vth] @n.xm1.nDEVICE[vdss] @n.xm1.nDEVICE[sid] @n.xm1.nDEVICE[sfl]

* gate drive: gm and cgg
ac lin 1 1e6 1e6
let gm_ac = abs(real(i(vd)))
let cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
print gm_ac cgg_ac

* drain drive: gds, cgd and cdd
alter vg ac = 0
alter vd ac = 1
ac lin 1 1e6 1e6
let gds_ac = abs(real(i(vd)))
let cgd_ac = abs(imag(i(vg))) / (2 * pi * 1e6)
let cdd_ac = abs(imag(i(vd))) / (2 * pi * 1e6)
print gds_ac cgd_ac cdd_ac

* bulk drive: gmb
alter vd ac = 0
alter vb ac = 1
ac lin 1 1e6 1e6
let gmb_ac = abs(real(i(vd)))
print gmb_ac

* drain current noise through a 1 ohm transresistance, at 100 MHz
alter vb ac = 0
alter vg ac = 1
noise v(out) vg lin 2 1e8 2e8
setplot previous
let noise_100mhz = onoise_spectrum[0] * onoise_spectrum[0]
print noise_100mhz
.endc
.end
