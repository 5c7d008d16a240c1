mc: vga_core tail currents and load current at vctrl_lo, and tail 2's reference at V_ctrl = VDD, one mismatch sample a run
* run by benches/mc_probe.py, which finds the fingers of MT1, MT2, M7 to M10 and MTD2 in the netlist by their nets
* and writes the currents i_t1, i_t2 and i_l in place of the line "* finger currents", MTD2's, i_r2,
* in place of "* reference currents", the least V_DS less V_DSAT of M7's and M8's fingers in place of
* "* cascode margins", that of M9's and M10's in place of "* load margins", and I_B and the tail ratio
* of design/vga_core.sizes.json in place of "* tail conditions"
.param vcm = 0.9
.param ibias = 22u
Vctrl vctrl 0 {vctrl_lo}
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
* tail conditions
Vib vib 0 {i_b}
Vn vn 0 {tail_ratio}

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
op
let i_b = v(vib)
let ratio = v(vn)
let iexp_port = @bexp1[i]
* finger currents
let tail_net_pct = 100 * (i_t1 - i_t2) / i_b
let tail_mismatch_pct = 100 * (i_t1 - i_t2 - 2 * ratio * iexp_port) / i_b
let il_ua = i_l * 1e6
echo "tail_net_pct = $&tail_net_pct"
echo "tail_mismatch_pct = $&tail_mismatch_pct"
echo "il_ua = $&il_ua"
* cascode margins
let cascode_lo_mv = cascode_margin * 1e3
echo "cascode_lo_mv = $&cascode_lo_mv"
* load margins
let load_lo_mv = load_margin * 1e3
echo "load_lo_mv = $&load_lo_mv"

* tail 2 at V_ctrl = VDD, after the figures above and by alter, so that the sample's draw stays
let top = @vdd[dc]
set top = "$&top"
alter vctrl dc = $top
op
* reference currents
let tail2_vdd_ua = i_r2 * 1e6
let port2_vdd_v = v(iexp2)
echo "tail2_vdd_ua = $&tail2_vdd_ua"
echo "port2_vdd_v = $&port2_vdd_v"
* cascode margins
let cascode_vdd_mv = cascode_margin * 1e3
echo "cascode_vdd_mv = $&cascode_vdd_mv"
* load margins
let load_vdd_mv = load_margin * 1e3
echo "load_vdd_mv = $&load_vdd_mv"
.endc
.end
