tailref: vga_core tail references, operating point at every gain step
* run by benches/tailref_probe.py, which writes the sums over the fingers of the tails, their
* references and the load, the operating points of single devices and the least V_DS less V_DSAT
* over M9's and over M10's fingers in place of the line "* device probes", the load's current alone
* in place of "* load saves" and "* load probes", and tail 2's reference alone in place of "* reference probes"
.param vcm = 0.9
.param ibias = 22u
Vctrl vctrl 0 {vctrl_hi}
.param iexp_top = {1.625 * ibias}
.param share_top = 0.3
.param span_db = 30
.param ctrl_budget = 0.329m
.param x_hi = {ln(share_top / (1 - share_top))}
.param share_lo = {share_top * pwr(10, -span_db / 20)}
.param x_lo = {ln(share_lo / (1 - share_lo))}
.param vx = {(vctrl_hi - vctrl_lo) / (x_hi - x_lo)}
.param v0 = {vctrl_hi - x_hi * vx}
* each output stops within 0.1 V of its rail, as a cascoded mirror would, and exp2_share scales I_EXP2
Vexp2_share exp2_share 0 1
Bexp1 vdd iexp1 I = min(iexp_top / share_top / (1 + exp(-(v(vctrl) - v0) / vx)), iexp_top)
+ * 0.5 * (1 + tanh((v(vdd) - v(iexp1) - 0.1) / 0.02))
Bexp2 iexp2 0 I = min(iexp_top / share_top / (1 + exp(-(v(vctrl) - v0) / vx)), iexp_top)
+ * v(exp2_share) * 0.5 * (1 + tanh((v(iexp2) - 0.1) / 0.02))
Ictrl vdd 0 {ctrl_budget}

Vdd vdd 0 {vdd}
Vip vinp 0 dc {vcm} ac 0.5
Vin vinn 0 dc {vcm} ac -0.5
Ibias vdd ibias {ibias}
X1 vdd 0 vinp vinn voutp voutn ibias iexp1 iexp2 vga_core
Cp voutp 0 {cl}
Cn voutn 0 {cl}
Vlo vlo 0 {vctrl_lo}
Vhi vhi 0 {vctrl_hi}
Vsteps vsteps 0 {vctrl_n}
* tail conditions
.param il_target = {i_l}
Vn vn 0 {tail_ratio}
Vilt vilt 0 {il_target}

* the default solver: under KLU, Newton from the node sets failed at some steps of the extracted
* core that it solves here
* every operating point starts from these node voltages, taken between the solutions at ss_lv_cold
* and ff_hv_cold and relative to vdd on the PMOS side; from zero, gmin and source stepping fail on the tail reference
* loops and ngspice falls back to a transient operating point that takes minutes on the extracted core
.nodeset v(x1.gt1)=0.47 v(x1.gt2)=0.47 v(iexp1)=0.5 v(iexp2)=0.5 v(x1.t1)=0.5 v(x1.t2)=0.5
+ v(x1.zc1)=0.5 v(x1.zc2)=0.5 v(x1.fp)={vdd-0.29} v(x1.fn)={vdd-0.29} v(voutp)=0.42 v(voutn)=0.42
+ v(x1.vbp1)={vdd-0.52} v(x1.vbp2)={vdd-0.78} v(ibias)=0.42 v(x1.vbl)={vdd-0.53} v(x1.sa1)=0.9 v(x1.sa2)=0.9
+ v(x1.na1)=0.3 v(x1.na2)=0.3 v(x1.xt1)={vdd-0.29} v(x1.xt2)={vdd-0.29} v(x1.x11)={vdd-0.29} v(x1.x11l)={vdd-0.29}
+ v(x1.g9)=0.55 v(x1.g10)=0.55

.control
set num_threads=1
let lo = @vlo[dc]
let hi = @vhi[dc]
let steps = @vsteps[dc]
set lo = "$&lo"
set hi = "$&hi"
set steps = "$&steps"
set k = 1
repeat $steps
  let vc = $lo + ($k - 1) * ($hi - $lo) / ($steps - 1)
  set vc = "$&vc"
  alter vctrl dc = $vc
  op
* device probes
  let ratio = v(vn)
  let fold_share_pct = 100 * ((i_t1 - ratio * i_r1) + (i_t2 - ratio * i_r2)) / 2 / v(vilt)
  let tail1_err_pct = 100 * (i_t1 / (ratio * i_r1) - 1)
  let tail2_err_pct = 100 * (i_t2 / (ratio * i_r2) - 1)
  let il_ua = i_l * 1e6
  let ref1_ua = i_r1 * 1e6
  let ref2_ua = i_r2 * 1e6
  let port1_v = v(iexp1)
  let port2_v = v(iexp2)
  let node1_v = v(x1.t1)
  let node2_v = v(x1.t2)
  echo "step $k vctrl $vc il_ua $&il_ua fold_share_pct $&fold_share_pct tail1_err_pct $&tail1_err_pct tail2_err_pct $&tail2_err_pct ref1_ua $&ref1_ua ref2_ua $&ref2_ua port1_v $&port1_v port2_v $&port2_v node1_v $&node1_v node2_v $&node2_v mat1_sat_v $&mat1_sat mat2_sat_v $&mat2_sat mptc1_sat_v $&mptc1_sat mptc2_sat_v $&mptc2_sat mt1_sat_v $&mt1_sat mt2_sat_v $&mt2_sat m9_sat_v $&m9_sat m10_sat_v $&m10_sat"
  let sources_ua = (i_6b + i_6l) * 1e6
  let feeders_ua = -ratio / 2 * (i_f1 + i_f2) * 1e6
  let ports_ua = -ratio / 2 * (@bexp1[i] - @bexp2[i]) * 1e6
  let tails_ua = -((i_t1 - ratio * i_r1) + (i_t2 - ratio * i_r2)) / 2 * 1e6
  echo "budget $k sources_ua $&sources_ua feeders_ua $&feeders_ua ports_ua $&ports_ua tails_ua $&tails_ua il_ua $&il_ua"
  let next = $k + 1
  set k = "$&next"
end

* I_L against a mismatch of I_EXP2 at the top step, swept from its own value so that each point
* starts from the last: alone, the point at 1.02 starves tail 2's reference at the slow corners and
* its operating point falls back to a transient one that takes minutes on the extracted core
let iexp2_ua = @bexp2[i] * 1e6
echo "top iexp2_ua $&iexp2_ua"
* load saves
dc vexp2_share 1 0.98 -0.005
* load probes
let il_ua = i_l[4] * 1e6
echo "share 0.98 il_ua $&il_ua"
dc vexp2_share 1 1.02 0.005
* load probes
let il_ua = i_l[4] * 1e6
echo "share 1.02 il_ua $&il_ua"

* tail 2 at V_ctrl = VDD, where the generator's clamp holds I_EXP2
let top = @vdd[dc]
set top = "$&top"
alter vctrl dc = $top
* the load saves keep the load's fingers alone, and without save all v(iexp2) is not kept
save all
op
* reference probes
let tail2_ua = i_r2 * 1e6
let port2_v = v(iexp2)
echo "vdd tail2_ua $&tail2_ua port2_v $&port2_v"
.endc
.end
