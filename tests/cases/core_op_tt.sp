core_op_tt: vga_core operating point at vctrl_hi, the figures behind the hand checks of the ac, noise and idd benches
* stand-in for vga_ctrl exactly as in benches/ac.sp, held at the top step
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

.control
set num_threads=1
op

* currents drawn from vdd
let ibias_ua = @ibias[current] * 1e6
let ctrl_ua = @ictrl[current] * 1e6
let iexp1_ua = @bexp1[i] * 1e6
let ids_m11_ua = abs(@n.x1.xm11.nsg13_lv_pmos[ids]) * 1e6
let ids_m11l_ua = abs(@n.x1.xm11l.nsg13_lv_pmos[ids]) * 1e6
let ids_mpt1_ua = abs(@n.x1.xmpt1.nsg13_lv_pmos[ids]) * 1e6
let ids_mpt2_ua = abs(@n.x1.xmpt2.nsg13_lv_pmos[ids]) * 1e6
let ids_m5b_ua = abs(@n.x1.xm5b.nsg13_lv_pmos[ids]) * 1e6
let ids_m5l_ua = abs(@n.x1.xm5l.nsg13_lv_pmos[ids]) * 1e6
let ids_m6b_ua = abs(@n.x1.xm6b.nsg13_lv_pmos[ids]) * 1e6
let ids_m6l_ua = abs(@n.x1.xm6l.nsg13_lv_pmos[ids]) * 1e6
let ids_mat1_ua = abs(@n.x1.xmat1.nsg13_lv_pmos[ids]) * 1e6
let ids_mat2_ua = abs(@n.x1.xmat2.nsg13_lv_pmos[ids]) * 1e6
print ibias_ua ctrl_ua iexp1_ua ids_m11_ua ids_m11l_ua ids_mpt1_ua ids_mpt2_ua ids_m5b_ua ids_m5l_ua ids_m6b_ua ids_m6l_ua ids_mat1_ua ids_mat2_ua

* currents at fn
let ids_m2_ua = abs(@n.x1.xq.xm2.nsg13_lv_nmos[ids]) * 1e6
let ids_m4_ua = abs(@n.x1.xq.xm4.nsg13_lv_nmos[ids]) * 1e6
let ids_m10_ua = abs(@n.x1.xm10.nsg13_lv_nmos[ids]) * 1e6
let ids_m8_ua = abs(@n.x1.xm8.nsg13_lv_pmos[ids]) * 1e6
let ids_mls1_ua = abs(@n.x1.xmls1.nsg13_lv_pmos[ids]) * 1e6
let ids_mls2_ua = abs(@n.x1.xmls2.nsg13_lv_pmos[ids]) * 1e6
let v_ls1_mv = (v(x1.g9) - v(voutn)) * 1e3
let v_ls2_mv = (v(x1.g10) - v(voutp)) * 1e3
print ids_m2_ua ids_m4_ua ids_m10_ua ids_m8_ua ids_mls1_ua ids_mls2_ua v_ls1_mv v_ls2_mv

* transconductances
let gm_m1_us = @n.x1.xq.xm1.nsg13_lv_nmos[gm] * 1e6
let gm_m2_us = @n.x1.xq.xm2.nsg13_lv_nmos[gm] * 1e6
let gm_m3_us = @n.x1.xq.xm3.nsg13_lv_nmos[gm] * 1e6
let gm_m4_us = @n.x1.xq.xm4.nsg13_lv_nmos[gm] * 1e6
let gm_m5b_us = @n.x1.xm5b.nsg13_lv_pmos[gm] * 1e6
let gm_m5l_us = @n.x1.xm5l.nsg13_lv_pmos[gm] * 1e6
let gm_m6b_us = @n.x1.xm6b.nsg13_lv_pmos[gm] * 1e6
let gm_m6l_us = @n.x1.xm6l.nsg13_lv_pmos[gm] * 1e6
let gm_m7_us = @n.x1.xm7.nsg13_lv_pmos[gm] * 1e6
let gm_m8_us = @n.x1.xm8.nsg13_lv_pmos[gm] * 1e6
let gm_m9_us = @n.x1.xm9.nsg13_lv_nmos[gm] * 1e6
let gm_m10_us = @n.x1.xm10.nsg13_lv_nmos[gm] * 1e6
let gmb_m7_us = @n.x1.xm7.nsg13_lv_pmos[gmb] * 1e6
let gm_mas2_us = @n.x1.xmas2.nsg13_lv_pmos[gm] * 1e6
let gm_mls1_us = @n.x1.xmls1.nsg13_lv_pmos[gm] * 1e6
let gm_mls2_us = @n.x1.xmls2.nsg13_lv_pmos[gm] * 1e6
print gm_m1_us gm_m2_us gm_m3_us gm_m4_us gm_m5b_us gm_m5l_us gm_m6b_us gm_m6l_us gm_m7_us gm_m8_us gm_m9_us gm_m10_us gmb_m7_us gm_mas2_us gm_mls1_us gm_mls2_us

* conductances at fp and voutn
let gds_m1_us = @n.x1.xq.xm1.nsg13_lv_nmos[gds] * 1e6
let gds_m3_us = @n.x1.xq.xm3.nsg13_lv_nmos[gds] * 1e6
let gds_m5b_us = @n.x1.xm5b.nsg13_lv_pmos[gds] * 1e6
let gds_m5l_us = @n.x1.xm5l.nsg13_lv_pmos[gds] * 1e6
let gds_m7_us = @n.x1.xm7.nsg13_lv_pmos[gds] * 1e6
let gds_m9_us = @n.x1.xm9.nsg13_lv_nmos[gds] * 1e6
print gds_m1_us gds_m3_us gds_m5b_us gds_m5l_us gds_m7_us gds_m9_us

* device capacitance at voutn
let cgg_m9_ff = @n.x1.xm9.nsg13_lv_nmos[cgg] * 1e15
let cgsol_m9_ff = @n.x1.xm9.nsg13_lv_nmos[cgsol] * 1e15
let cjd_m9_ff = @n.x1.xm9.nsg13_lv_nmos[cjd] * 1e15
let cjd_m7_ff = @n.x1.xm7.nsg13_lv_pmos[cjd] * 1e15
let cgdol_m7_ff = @n.x1.xm7.nsg13_lv_pmos[cgdol] * 1e15
print cgg_m9_ff cgsol_m9_ff cjd_m9_ff cjd_m7_ff cgdol_m7_ff

* thermal noise factor of each model card, and flicker density at 10 MHz
let fnt_nmos = @n.x1.xm9.nsg13_lv_nmos[lp_fnt]
let fnt_pmos = @n.x1.xm7.nsg13_lv_pmos[lp_fnt]
let flicker_m1_pa2hz = @n.x1.xq.xm1.nsg13_lv_nmos[sfl] * 1e17
let flicker_m2_pa2hz = @n.x1.xq.xm2.nsg13_lv_nmos[sfl] * 1e17
let flicker_m3_pa2hz = @n.x1.xq.xm3.nsg13_lv_nmos[sfl] * 1e17
let flicker_m4_pa2hz = @n.x1.xq.xm4.nsg13_lv_nmos[sfl] * 1e17
let flicker_m5b_pa2hz = @n.x1.xm5b.nsg13_lv_pmos[sfl] * 1e17
let flicker_m5l_pa2hz = @n.x1.xm5l.nsg13_lv_pmos[sfl] * 1e17
let flicker_m6b_pa2hz = @n.x1.xm6b.nsg13_lv_pmos[sfl] * 1e17
let flicker_m6l_pa2hz = @n.x1.xm6l.nsg13_lv_pmos[sfl] * 1e17
let flicker_m7_pa2hz = @n.x1.xm7.nsg13_lv_pmos[sfl] * 1e17
let flicker_m8_pa2hz = @n.x1.xm8.nsg13_lv_pmos[sfl] * 1e17
let flicker_m9_pa2hz = @n.x1.xm9.nsg13_lv_nmos[sfl] * 1e17
let flicker_m10_pa2hz = @n.x1.xm10.nsg13_lv_nmos[sfl] * 1e17
let flicker_mls1_pa2hz = @n.x1.xmls1.nsg13_lv_pmos[sfl] * 1e17
let flicker_mls2_pa2hz = @n.x1.xmls2.nsg13_lv_pmos[sfl] * 1e17
print fnt_nmos fnt_pmos flicker_m1_pa2hz flicker_m2_pa2hz flicker_m3_pa2hz flicker_m4_pa2hz flicker_m5b_pa2hz flicker_m5l_pa2hz flicker_m6b_pa2hz flicker_m6l_pa2hz flicker_m7_pa2hz flicker_m8_pa2hz flicker_m9_pa2hz flicker_m10_pa2hz flicker_mls1_pa2hz flicker_mls2_pa2hz
.endc
.end
