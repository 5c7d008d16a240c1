drive_core: vga_ctrl driving the vga_core schematic over the gain steps
.include corner.inc
.include sizes.inc
.include ../../cells/vga_quad.spice
.include ../../cells/vga_core.spice
.include ../../cells/vga_ctrl.spice
.csparam supply_v = {vdd}
.csparam vctrl_lo = {vctrl_lo}
.csparam vctrl_hi = {vctrl_hi}
.csparam vctrl_n = {vctrl_n}
.csparam ibias_ua = {ibias * 1e6}
.csparam ctrl_ibias_ua = {ctrl_ibias * 1e6}
.csparam tail_ratio = {tail_ratio}
.csparam i_b_ua = {i_b * 1e6}
.csparam i_l_ua = {i_l * 1e6}

* core
Vdd vdd 0 {vdd}
Vip vinp 0 dc {vcm} ac 0.5
Vin vinn 0 dc {vcm} ac -0.5
Ibias vdd ibias {ibias}
X1 vdd 0 vinp vinn voutp voutn ibias iexp1 iexp2 vga_core
Cp voutp 0 {cl}
Cn voutn 0 {cl}

* generator, its supply and ports read through 0 V sources
Vctrl vctrl 0 {vctrl_hi}
Ictrl_bias vdd ctrl_bias {ctrl_ibias}
Vctrl_supply vdd ctrl_vdd 0
Xctrl ctrl_vdd 0 vctrl ctrl_bias ctrl_exp1 ctrl_exp2 vga_ctrl
Vexp1 ctrl_exp1 iexp1 0
Vexp2 iexp2 ctrl_exp2 0

* the node sets of benches/refine.sp, the level shifts' gates g9 and g10 included
.nodeset v(x1.gt1)=0.47 v(x1.gt2)=0.47 v(iexp1)=0.5 v(iexp2)=0.5 v(x1.t1)=0.5 v(x1.t2)=0.5
+ v(x1.zc1)=0.5 v(x1.zc2)=0.5 v(x1.fp)={vdd-0.29} v(x1.fn)={vdd-0.29} v(voutp)=0.42 v(voutn)=0.42
+ v(x1.vbp1)={vdd-0.52} v(x1.vbp2)={vdd-0.78} v(ibias)=0.42 v(x1.vbl)={vdd-0.53} v(x1.sa1)=0.9 v(x1.sa2)=0.9
+ v(x1.na1)=0.3 v(x1.na2)=0.3 v(x1.xt1)={vdd-0.29} v(x1.xt2)={vdd-0.29} v(x1.x11)={vdd-0.29} v(x1.x11l)={vdd-0.29}
+ v(x1.g9)=0.55 v(x1.g10)=0.55

* Newton fails from these alone at ss_lv_cold and fs_lv_cold, and the transient operating point that
* ngspice falls back on leaves up to 1 uA of KCL residue on the port nodes and moves the bottom gain
* by 2 dB. So the generator starts from its own solution, the HBTs' thermal nodes included, which
* runs.py takes from clamp_finding at the same corner: at the bottom step for the lower steps, at
* V_ctrl = VDD for the top and VDD.
.include seed.inc

.control
set num_threads=1
echo "ibias_ua = $&ibias_ua"
echo "ctrl_ibias_ua = $&ctrl_ibias_ua"
echo "tail_ratio = $&tail_ratio"
echo "i_b_ua = $&i_b_ua"
echo "i_l_ua = $&i_l_ua"

* gain steps, then point 10 at V_ctrl = VDD; seed.inc names the points of this run
let vctrl_v = vector(vctrl_n + 1)
let vctrl_v = vctrl_lo + vctrl_v * (vctrl_hi - vctrl_lo) / (vctrl_n - 1)
let vctrl_v[vctrl_n] = supply_v
let points = last_point - first_point + 1

set k = $&first_point
repeat $&points
  let vc = vctrl_v[$k - 1]
  alter vctrl dc = $&vc
  echo "point = $k"
  op
  let iexp1_ua = i(vexp1) * 1e6
  let iexp2_ua = i(vexp2) * 1e6
  let iexp1_drain_ua = @n.xctrl.xmp1c.nsg13_lv_pmos[ids] * 1e6
  let iexp2_drain_ua = @n.xctrl.xmn2c.nsg13_lv_nmos[ids] * 1e6
  let ctrl_idd_ua = i(vctrl_supply) * 1e6 + ctrl_ibias_ua
  echo "vctrl_v_$k = $&vc"
  echo "iexp1_ua_$k = $&iexp1_ua"
  echo "iexp2_ua_$k = $&iexp2_ua"
  echo "iexp1_drain_ua_$k = $&iexp1_drain_ua"
  echo "iexp2_drain_ua_$k = $&iexp2_drain_ua"
  echo "port1_v_$k = $&v(iexp1)"
  echo "port2_v_$k = $&v(iexp2)"
  echo "ctrl_idd_ua_$k = $&ctrl_idd_ua"
  if $k <= $&vctrl_n
    ac lin 1 1meg 1meg
    let gain = v(voutp) - v(voutn)
    let gain_db = db(gain)
    let gain_re = real(gain)
    echo "gain_db_$k = $&gain_db"
    echo "gain_re_$k = $&gain_re"
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
