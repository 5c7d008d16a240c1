ac: vga_core gain and -3 dB bandwidth at every gain step, with a stand-in for vga_ctrl
* the stand-in for vga_ctrl lives in the bench only: the small side of an ideal pair driven from
* node vctrl, 0.3 of its tail at vctrl_hi and 30 dB lower at vctrl_lo, clamped at its top of
* 1.625 ibias as vga_ctrl's clamp is, the same at every corner, and vga_ctrl's greatest supply
* current over the corners, 0.329 mA, drawn from vdd so that row 5 counts it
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

* the default solver, not KLU: under KLU, Newton from the node sets below failed in some mismatch
* samples of the extracted core. Every operating point starts from these node voltages, taken between
* the solutions at ss_lv_cold
* and ff_hv_cold and relative to vdd on the PMOS side; from zero, gmin and source stepping fail on the tail reference
* loops and ngspice falls back to a transient operating point that takes minutes on the extracted core
.nodeset v(x1.gt1)=0.47 v(x1.gt2)=0.47 v(iexp1)=0.5 v(iexp2)=0.5 v(x1.t1)=0.5 v(x1.t2)=0.5
+ v(x1.zc1)=0.5 v(x1.zc2)=0.5 v(x1.fp)={vdd-0.29} v(x1.fn)={vdd-0.29} v(voutp)=0.42 v(voutn)=0.42
+ v(x1.vbp1)={vdd-0.52} v(x1.vbp2)={vdd-0.78} v(ibias)=0.42 v(x1.vbl)={vdd-0.53} v(x1.sa1)=0.9 v(x1.sa2)=0.9
+ v(x1.na1)=0.3 v(x1.na2)=0.3 v(x1.xt1)={vdd-0.29} v(x1.xt2)={vdd-0.29} v(x1.x11)={vdd-0.29} v(x1.x11l)={vdd-0.29}
+ v(x1.g9)=0.55 v(x1.g10)=0.55

.control
* the steps move the vctrl source by alter: no reset, so the netlist is set up once and the
* mismatch draw stays; ac solves its own operating point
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
  if $k = 1
    op
    let chip = v(ibias)
    set chip = "$&chip"
    echo "chip first $chip"
  end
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

* The first step once more: the input reference diode's bias must come back exactly unless the
* mismatch draw changed. The last step itself would not do, because the rails' IR drop moves with
* the steps on an extracted netlist.
alter vctrl dc = $lo
op
let chip = v(ibias)
set chip = "$&chip"
echo "chip last $chip"
.endc
.end
