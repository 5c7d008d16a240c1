ctrl: vga_ctrl output currents over the gain steps and at both ends of V_ctrl
* benches/ctrl_probe.py fills in the lines "* port voltages" and "* transistor voltages"
.param ibias = 22u
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vctrl vctrl 0 {vctrl_lo}
Xctrl vdd 0 vctrl ibias iexp1 iexp2 vga_ctrl

* port 1's current is the core's, so it returns to ground through vport1 and is taken off the supply
Vport1 iexp1 0 0.5
Vport2 iexp2 0 0.5

Vlo vlo 0 {vctrl_lo}
Vhi vhi 0 {vctrl_hi}
Vsteps vsteps 0 {vctrl_n}

.control
set num_threads=1
* port voltages
let lo = @vlo[dc]
let hi = @vhi[dc]
let steps = @vsteps[dc]
let supply = @vdd[dc]

* points: the gain steps, then V_ctrl at 0 and at VDD, then the first step again
let vctrl_v = vector(steps + 3)
let vctrl_v = lo + vctrl_v * (hi - lo) / (steps - 1)
let vctrl_v[steps] = 0
let vctrl_v[steps + 1] = supply
let vctrl_v[steps + 2] = lo
let points = length(vctrl_v)

* alter with no reset keeps the sample's mismatch draw, and the last point shows whether it held
set k = 1
repeat $&points
  let vc = vctrl_v[$k - 1]
  let p1 = port1_v[$k - 1]
  let p2 = port2_v[$k - 1]
  set vc = "$&vc"
  set p1 = "$&p1"
  set p2 = "$&p2"
  alter vctrl dc = $vc
  alter vport1 dc = $p1
  alter vport2 dc = $p2
  op
  let iexp1_ua = i(vport1) * 1e6
  let iexp2_ua = -i(vport2) * 1e6
  let idd_ua = (-i(vdd) - i(vport1)) * 1e6
  echo "point $k vctrl $vc iexp1_ua $&iexp1_ua iexp2_ua $&iexp2_ua idd_ua $&idd_ua"
* transistor voltages
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
