tailref_step: vga_core tail reference loops, the tails' currents over a step of V_ctrl to the top step
* run by benches/tailref_probe.py, which saves one finger of each tail in place of the line
* "* device saves" and names it in place of "* device probes", on a copy of the netlist with the
* extraction's wire resistors shorted and its capacitances kept: with them the timestep fell to a
* few ps and 4 us took over 5 minutes a corner
.param vcm = 0.9
.param ibias = 22u
.param vctrl_from = {vctrl_lo + (vctrl_n - 2) * (vctrl_hi - vctrl_lo) / (vctrl_n - 1)}
Vctrl vctrl 0 pwl(0 {vctrl_from} 0.5u {vctrl_from} 0.52u {vctrl_hi})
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
* device saves
tran 20n 4u
* device probes
foreach tail 1 2
  if $tail eq 1
    let tail_current = finger1
  else
    let tail_current = finger2
  end
  meas tran before avg tail_current from=0.3u to=0.5u
  meas tran after avg tail_current from=3.5u to=4u
  meas tran least min tail_current from=0.5u to=4u
  meas tran most max tail_current from=0.5u to=4u
  echo "tran tail $tail before $&before after $&after least $&least most $&most"
end
.endc
.end
