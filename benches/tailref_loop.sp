tailref_loop: vga_core tail reference loops, loop gain at the end steps
* run by benches/tailref_probe.py on a copy of the netlist in which the gates of MAS1 and MAS2 leave
* vga_core as ports brks1 and brks2; a source of 0 V dc in series with each injects the ac, so the
* operating point is the closed loop's; the loop gain is Middlebrook's voltage-injection ratio taken
* across the amplifier's inputs (port, or MAS's gate, less the tail node), because the tail's own path
* from gt through MT and the tail node back to MAR is a positive loop of gain well above 1 on its own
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
X1 vdd 0 vinp vinn voutp voutn ibias iexp1 iexp2 brks1 brks2 vga_core
Cp voutp 0 {cl}
Cn voutn 0 {cl}
Vinj1 brks1 iexp1 dc 0 ac 1
Vinj2 brks2 iexp2 dc 0 ac 0
Vlo vlo 0 {vctrl_lo}
Vhi vhi 0 {vctrl_hi}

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
set lo = "$&lo"
set hi = "$&hi"
set end = bottom
foreach vc $lo $hi
  alter vctrl dc = $vc
  foreach tail 1 2
    if $tail eq 1
      alter @vinj1[acmag] = 1
      alter @vinj2[acmag] = 0
    else
      alter @vinj1[acmag] = 0
      alter @vinj2[acmag] = 1
    end
    ac dec 20 1 1g
    let loop_gain = -(v(iexp$tail) - v(x1.t$tail)) / (v(brks$tail) - v(x1.t$tail))
    let loop_mag = mag(loop_gain)
    let loop_phase = 180 / pi * cph(loop_gain)
    let dc_db = db(loop_gain[0])
    let dc_re = real(loop_gain[0])
    meas ac f_unity when loop_mag=1 fall=1
    meas ac phase_unity find loop_phase at=f_unity
    let f_unity_mhz = f_unity / 1e6
    echo "loop $end tail $tail dc_db $&dc_db dc_re $&dc_re unity_mhz $&f_unity_mhz phase_deg $&phase_unity"
  end
  set end = top
end
.endc
.end
