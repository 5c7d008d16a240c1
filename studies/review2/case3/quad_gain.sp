quad_gain: vga_quad with ideal tails I_B + I_EXP and I_B - I_EXP, net transconductance at 1 MHz, tt, 85 C
* x = I_EXP / I_B from the npn13G2 pair with c1 and c4 met at 1.32 V and 85 C.
* Copy the x list again from steps_vdd1p32.dat when case3.py or hbt_pair.sp changes, because run.sh stops when they differ.
.lib cornerMOSlv.lib mos_tt
.include vga_quad.spice
.temp 85
Vfp fp 0 0.8
Vfn fn 0 0.8
Vip vinp 0 dc 0.75 ac 0.5
Vin vinn 0 dc 0.75 ac -0.5
X1 vinp vinn fp fn t1 t2 0 vga_quad
I1 t1 0 650u
I2 t2 0 650u
.control
set num_threads=1
let k = 0
foreach x 0.0600721 0.116492 0.213064 0.355921 0.529112 0.695727 0.823816 0.905828 0.952078 
  let i1v = 650e-6*(1 + $x)
  let i2v = 650e-6*(1 - $x)
  alter I1 dc = $&i1v
  alter I2 dc = $&i2v
  op
  let vtail1 = v(t1)
  let vtail2 = v(t2)
  set vt1s = "$&vtail1"
  set vt2s = "$&vtail2"
  ac lin 1 1e6 1e6
  let gm = real(i(Vfn) - i(Vfp))
  let gm_ms = gm*1e3
  echo "step = $&k x = $x gm_net_ms = $&gm_ms vt1 = $vt1s vt2 = $vt2s"
  let k = k + 1
end
.endc
.end
