plain ngspice: alterparam + reset with mismatch models, seed option: seed
.lib cornerMOSlv.lib mos_tt_mismatch
.option seed=7
.param vstep = 0.1
Vd d 0 1.2
Vg g 0 0.45
XM1 d g 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
Vs s1 0 {vstep}
Rs s1 0 1k
.control
foreach v 0.1 0.2 0.3
  alterparam vstep = $v
  reset
  op
  let id = -i(Vd)*1e6
  let is = -i(Vs)*1e3
  echo "vstep = $v id_ua = $&id istep_ma = $&is"
end
.endc
.end
