noise: vga_core input-referred noise density at 10 MHz at vctrl_hi, with the stand-in for vga_ctrl
* the stand-in's sources are ideal and noiseless, so the generator's own noise is not counted here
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
Vcm vcm 0 {vcm}
Vd vd 0 dc 0 ac 1
Ep vinp vcm vd 0 0.5
En vinn vcm vd 0 -0.5
Ibias vdd ibias {ibias}
X1 vdd 0 vinp vinn voutp voutn ibias iexp1 iexp2 vga_core
Cp voutp 0 {cl}
Cn voutn 0 {cl}

* every operating point starts from these node voltages, taken between the solutions at ss_lv_cold
* and ff_hv_cold and relative to vdd on the PMOS side; from zero, gmin and source stepping fail on the tail reference
* loops and ngspice falls back to a transient operating point that takes minutes on the extracted core
.nodeset v(x1.gt1)=0.47 v(x1.gt2)=0.47 v(iexp1)=0.5 v(iexp2)=0.5 v(x1.t1)=0.5 v(x1.t2)=0.5
+ v(x1.zc1)=0.5 v(x1.zc2)=0.5 v(x1.fp)={vdd-0.29} v(x1.fn)={vdd-0.29} v(voutp)=0.42 v(voutn)=0.42
+ v(x1.vbp1)={vdd-0.52} v(x1.vbp2)={vdd-0.78} v(ibias)=0.42 v(x1.vbl)={vdd-0.53} v(x1.sa1)=0.9 v(x1.sa2)=0.9
+ v(x1.na1)=0.3 v(x1.na2)=0.3 v(x1.xt1)={vdd-0.29} v(x1.xt2)={vdd-0.29} v(x1.x11)={vdd-0.29} v(x1.x11l)={vdd-0.29}
+ v(x1.g9)=0.55 v(x1.g10)=0.55

.control
noise v(voutp, voutn) Vd dec 10 1meg 100meg
setplot noise1
* index 10 of a 10-per-decade sweep from 1 MHz is 10 MHz; nothing is printed if it is not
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
