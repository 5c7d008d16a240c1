ctrl_alone: vga_ctrl with its ports held at the core's voltages
.include corner.inc
.include sizes.inc
.include ports.inc
.include ../../cells/vga_ctrl.spice
.csparam supply_v = {vdd}
.csparam vctrl_lo = {vctrl_lo}
.csparam vctrl_hi = {vctrl_hi}
.csparam vctrl_n = {vctrl_n}

Vdd vdd 0 {vdd}
Ibias vdd ibias {ctrl_ibias}
Vctrl vctrl 0 {vctrl_hi}
Xctrl vdd 0 vctrl ibias iexp1 iexp2 vga_ctrl

* port 1's current returns to ground through vport1, so it is taken off the supply
Vport1 iexp1 0 0.5
Vport2 iexp2 0 0.5

.control
set num_threads=1

* points 1 to 9 are the gain steps, 10 V_ctrl = 0, 11 V_ctrl = VDD, 12 and 13 straddle vctrl_hi by 0.1 V
let points = vctrl_n + 4
let vctrl_v = vector(points)
let vctrl_v = vctrl_lo + vctrl_v * (vctrl_hi - vctrl_lo) / (vctrl_n - 1)
let vctrl_v[vctrl_n] = 0
let vctrl_v[vctrl_n + 1] = supply_v
let vctrl_v[vctrl_n + 2] = vctrl_hi - 0.1
let vctrl_v[vctrl_n + 3] = vctrl_hi + 0.1
let port_step = vector(points) + 1
let port_step[vctrl_n] = 1
let port_step[vctrl_n + 1] = vctrl_n
let port_step[vctrl_n + 2] = vctrl_n
let port_step[vctrl_n + 3] = vctrl_n

set k = 1
repeat $&points
  let vc = vctrl_v[$k - 1]
  let s = port_step[$k - 1]
  set s = "$&s"
  let p1 = port1_v_$s
  let p2 = port2_v_$s
  alter vctrl dc = $&vc
  alter vport1 dc = $&p1
  alter vport2 dc = $&p2
  echo "point = $k"
  op
  let iexp1_ua = i(vport1) * 1e6
  let iexp2_ua = -i(vport2) * 1e6
  let idd_ua = (-i(vdd) - i(vport1)) * 1e6
  let free_ua = @n.xctrl.xmkb.nsg13_lv_pmos[ids] * 1e6
  let clamp_ua = 4 * @n.xctrl.xmc.nsg13_lv_nmos[ids] * 1e6
  let base_mv = (v(xctrl.b1) - v(xctrl.b2)) * 1e3
  let vce_q1_v = v(xctrl.a)
  let vce_q2_v = v(xctrl.c)
  let vce_qs_v = v(xctrl.cx) - v(xctrl.e)
  let vce_qb_v = v(xctrl.cy) - v(xctrl.e)
  echo "vctrl_v_$k = $&vc"
  echo "iexp1_ua_$k = $&iexp1_ua"
  echo "iexp2_ua_$k = $&iexp2_ua"
  echo "idd_ua_$k = $&idd_ua"
  echo "free_ua_$k = $&free_ua"
  echo "clamp_ua_$k = $&clamp_ua"
  echo "base_mv_$k = $&base_mv"
  echo "vce_q1_v_$k = $&vce_q1_v"
  echo "vce_q2_v_$k = $&vce_q2_v"
  echo "vce_qs_v_$k = $&vce_qs_v"
  echo "vce_qb_v_$k = $&vce_qb_v"
  if $k = 1 | $k = $&vctrl_n + 2
    echo "seed_point = $k"
    print all
  end
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
