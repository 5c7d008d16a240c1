refine: vga_core rows 1 to 5 on the schematic with the last extraction's wiring, one corner a run
* run by katis refine and katis check, which put the corner's libraries, vdd, temp, cl, the steps,
* ibias, I_L's target and the wiring capacitances (c_fold_wiring, c_out_wiring) in as .params, and
* the candidate's netlists ahead of this deck. The stand-in for vga_ctrl is the ac bench's.
.param vcm = 0.9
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
Vcm vcm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep vinp vcm vd 0 0.5
En vinn vcm vd 0 -0.5
Ibias vdd ibias {ibias}
X1 vdd 0 vinp vinn voutp voutn ibias iexp1 iexp2 vga_core
Cp voutp 0 {cl}
Cn voutn 0 {cl}

* wiring of the last extraction, on the schematic's nets
Cwfp x1.fp 0 {c_fold_wiring}
Cwfn x1.fn 0 {c_fold_wiring}
Cwop voutp 0 {c_out_wiring}
Cwon voutn 0 {c_out_wiring}
* the loads' gates: with R_LS in series, their wiring sets where the load turns inductive
Cwg9 x1.g9 0 {c_load_gate_wiring}
Cwg10 x1.g10 0 {c_load_gate_wiring}
Vlo vlo 0 {vctrl_lo}
Vhi vhi 0 {vctrl_hi}
Vsteps vsteps 0 {vctrl_n}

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

* every step: supply, headroom, gain, bandwidth and peaking
set k = 1
repeat $steps
  let vc = $lo + ($k - 1) * ($hi - $lo) / ($steps - 1)
  set vc = "$&vc"
  alter vctrl dc = $vc
  op
  let idd_ma = -i(vdd) * 1e3
  let m7 = @n.x1.xm7.nsg13_lv_pmos[vsat]
  let m8 = @n.x1.xm8.nsg13_lv_pmos[vsat]
  let cascode_mv = 1e3 * (m7 * (m7 le m8) + m8 * (m7 gt m8))
  let t1 = @n.x1.xmt1.nsg13_lv_nmos[vsat]
  let t2 = @n.x1.xmt2.nsg13_lv_nmos[vsat]
  let tail_mv = 1e3 * (t1 * (t1 le t2) + t2 * (t1 gt t2))
  let t1_ua = @n.x1.xmt1.nsg13_lv_nmos[ids] * 1e6
  let t2_ua = @n.x1.xmt2.nsg13_lv_nmos[ids] * 1e6
  let m9 = @n.x1.xm9.nsg13_lv_nmos[vsat]
  let m10 = @n.x1.xm10.nsg13_lv_nmos[vsat]
  let load_mv = 1e3 * (m9 * (m9 le m10) + m10 * (m9 gt m10))
  echo "headroom $k idd_ma $&idd_ma cascode_mv $&cascode_mv tail_mv $&tail_mv t1_ua $&t1_ua t2_ua $&t2_ua load_mv $&load_mv"
  ac dec 25 1meg 3g
  let gain = v(voutp) - v(voutn)
  let gain_mag_db = db(gain)
  let gain_real = real(gain)
  meas ac m_gain_db find gain_mag_db at=1e6
  meas ac m_gain_re find gain_real at=1e6
  let m_edge = m_gain_db - 3
  meas ac m_bw when gain_mag_db=m_edge fall=1
  let m_bw_mhz = m_bw / 1e6
  echo "step $k vctrl $vc gain_db $&m_gain_db gain_re $&m_gain_re bw_mhz $&m_bw_mhz"
  meas ac m_peak_db max gain_mag_db
  let peaking_db = m_peak_db - m_gain_db
  echo "peak $k peaking_db $&peaking_db"
  let next = $k + 1
  set k = "$&next"
end

* top step: eta of the fold node fp, I_L and the lever
op
let gm7 = @n.x1.xm7.nsg13_lv_pmos[gm] + @n.x1.xm7.nsg13_lv_pmos[gmb]
let g_fold = @n.x1.xq.xm1.nsg13_lv_nmos[gds] + @n.x1.xq.xm3.nsg13_lv_nmos[gds]
+ + @n.x1.xm5b.nsg13_lv_pmos[gds] + @n.x1.xm5l.nsg13_lv_pmos[gds]
let eta_top = gm7 / (gm7 + g_fold)
* I_L is what the cascode carries: the load also takes the level shift's current
let il_top_ua = @n.x1.xm7.nsg13_lv_pmos[ids] * 1e6
let i_b_top_ua = (@n.x1.xmt1.nsg13_lv_nmos[ids] + @n.x1.xmt2.nsg13_lv_nmos[ids]) * 1e6 / 2
let lever_top = (i_b_top_ua + il_top_ua) / il_top_ua
echo "eta_top = $&eta_top"
echo "il_top_ua = $&il_top_ua"
echo "lever_top = $&lever_top"

* I_L on both sides with I_EXP2 at 0.98 and at 1.02 of I_EXP1
alter vexp2_share dc = 0.98
op
let il_p_ua = @n.x1.xm7.nsg13_lv_pmos[ids] * 1e6
let il_n_ua = @n.x1.xm8.nsg13_lv_pmos[ids] * 1e6
echo "load share 0.98 il_p_ua $&il_p_ua il_n_ua $&il_n_ua"
alter vexp2_share dc = 1.02
op
let il_p_ua = @n.x1.xm7.nsg13_lv_pmos[ids] * 1e6
let il_n_ua = @n.x1.xm8.nsg13_lv_pmos[ids] * 1e6
echo "load share 1.02 il_p_ua $&il_p_ua il_n_ua $&il_n_ua"
alter vexp2_share dc = 1

* row 4 at the top step
noise v(voutp, voutn) Vd dec 10 1meg 100meg
* the spectrum is the plot before the integrated one
setplot previous
let f_at = frequency[10]
let f_err = abs(f_at / 1e7 - 1)
if f_err < 1e-6
  let vn_nv = inoise_spectrum[10] * 1e9
  echo "vn_in_nv = $&vn_nv"
else
  echo "noise: frequency point 10 is $&f_at Hz, not 10 MHz"
end
.endc
.end
