quad_sign: vga_quad with ideal tails I_B1 + I_EXP and I_B2 - I_EXP, signed net transconductance at 1 MHz, ss, 0 C
* x = I_EXP / I_B at 0 C for a pair sized at 85 C, and d = (I_B1 - I_B2) / I_B.
* Copy the x list again from x_steps_0c.dat when case1.py changes, because run.sh stops when they differ.
.lib cornerMOSlv.lib mos_ss
.include vga_quad.spice
.temp 0
Vfp fp 0 0.7
Vfn fn 0 0.7
Vip vinp 0 dc 0.7 ac 0.5
Vin vinn 0 dc 0.7 ac -0.5
X1 vinp vinn fp fn t1 t2 0 vga_quad
I1 t1 0 650u
I2 t2 0 650u
.control
set num_threads=1
foreach d 0 -0.0841 0.0841
  let k = 0
  foreach x 0.0264484 0.0651314 0.151583 0.314216 0.540232 0.750828 0.88542 0.951963 0.980703 
    let i1v = 650e-6*(1 + $d/2 + $x)
    let i2v = 650e-6*(1 - $d/2 - $x)
    alter I1 dc = $&i1v
    alter I2 dc = $&i2v
    op
    let vtail1 = v(t1)
    let vtail2 = v(t2)
    set vt1s = "$&vtail1"
    set vt2s = "$&vtail2"
    ac lin 1 1e6 1e6
    let gm_us = real(i(Vfn) - i(Vfp))*1e6
    let ph = 180/pi*cph(i(Vfn) - i(Vfp))
    echo "d = $d step = $&k x = $x gm_net_signed_us = $&gm_us phase_deg = $&ph vt1 = $vt1s vt2 = $vt2s"
    let k = k + 1
  end
end
.endc
.end
