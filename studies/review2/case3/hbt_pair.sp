hbt_pair: npn13G2 differential pair, ideal tail, collectors held at 0.9 V, 85 C, differential drive swept
.lib cornerHBT.lib hbt_typ
.temp 85
.param it = 65u
Vc1 c1 0 0.9
Vc2 c2 0 0.9
Vd vd 0 0
Eb1 b1 0 vol = '0.9 + v(vd)/2'
Eb2 b2 0 vol = '0.9 - v(vd)/2'
XQ1 c1 b1 e 0 npn13G2 Nx=1
XQ2 c2 b2 e 0 npn13G2 Nx=1
It e 0 {it}
.control
set num_threads=1
dc Vd -0.4 0.4 2m
let ic1 = -i(Vc1)
let ic2 = -i(Vc2)
let ve = v(e)
wrdata hbt_pair_85c.dat ic1 ic2 ve
let vt = 1.380649e-23*(273.15+85)/1.602176634e-19
let vt_mv = vt*1e3
echo "vt_mv = $&vt_mv"
.endc
.end
