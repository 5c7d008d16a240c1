* w and l are small so that the mismatch is large
.subckt one_nmos d g s b
XM1 d g s b sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends one_nmos
