* vga_core as an extraction gives it: flat, renumbered, one instance per finger, dummies, rc pieces
.subckt vga_core vdd vss vinp vinn voutp voutn ibias iexp1 iexp2
X0 T2 GT2 VSS__LABEL0XT75 VSS SG13_LV_NMOS AD=1.52P PD=8.38U AS=1.52P PS=8.38U W=4U L=2U PRE_LAYOUT=0
X1 t1__label0xt36 gt1__label0xt36 vss__38 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=0 pd=0 as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X3 vss__label2xt59 gt2 t2 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X4 fn vinp t2 vss sg13_lv_nmos w=64u l=0.5u ng=8
X5 t1__label1xt16 gt1__label1xt16
+ vss__18 vss sg13_lv_nmos
+ ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X6 xt2 vbp1 vdd vdd sg13_lv_pmos w=32u l=1u ng=4
X7 t1 gt1 vss__label2xt35 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X8 t1__22 gt1__22 vss__label0xt24 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X9 fp vinp t1 vss sg13_lv_nmos w=64u l=0.5u ng=8
X10 t1__label1xt28 gt1__label1xt28 vss__30 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X11 vss__label2xt71 gt2 t2 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X12 t1__30 gt1__30 vss__label2xt32 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X13 t1 gt1 vss__label0xt39 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X14 t2 gt2 vss__label1xt55 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X15 voutp vbp2 fn vdd sg13_lv_pmos w=16u l=0.5u ng=2
X16 fn vbp2__label0xt5 voutp__5 vdd sg13_lv_pmos w=16u l=0.5u ng=2
X17 fn vbl vdd vdd sg13_lv_pmos w=32u l=1u ng=4
X18 vss__label2xt68 gt2__26 t2__26 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X19 t1__label1xt19 gt1__label1xt19 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X20 vss__label1xt31 gt1 t1 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X21 t1 gt1 vss__label0xt15 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X22 t1 gt1 vss__label2xt11 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X23 t2__label1xt7 gt2__label1xt7 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X24 vss__label1xt40 gt1__38 t1__38 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X25 fp vinn t2 vss sg13_lv_nmos w=64u l=0.5u ng=8
X26 t1__6 gt1__6 vss__label2xt8 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X27 fn vinn t1 vss sg13_lv_nmos w=64u l=0.5u ng=8
X28 vss__34 gt1__label2xt32 t1__label2xt32 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X29 t2__label0xt39 gt2__label0xt39 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X30 vss gt1__label2xt23 t1__label2xt23 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X31 t2__label1xt40 gt2__label1xt40 vss__82 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X32 vss gt1__label2xt11 t1__label2xt11 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X33 vbl vbp2 x11l vdd sg13_lv_pmos w=16u l=0.5u ng=2
X34 iexp1 gt1 vss vss sg13_lv_nmos w=8u l=2u ng=2
X35 t1__label0xt3 gt1__label0xt3 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X36 t1__34 gt1__34 vss__label0xt36 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X37 t2__label1xt31 gt2__label1xt31 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X38 vss vss vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=4u l=2u pre_layout=0
X39 t2__10 gt2__10 vss__label1xt52 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X40 iexp1 vbp2 xt1 vdd sg13_lv_pmos w=64u l=0.5u ng=8
X41 t1__label1xt31 gt1__label1xt31 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X42 t1__label1xt4 gt1__label1xt4 vss__6 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X43 t2__label0xt12 gt2__label0xt12 vss__54 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X44 t1__label1xt7 gt1__label1xt7 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X45 T2 GT2 VSS__LABEL0XT51 VSS SG13_LV_NMOS AD=1.52P PD=8.38U AS=1.52P PS=8.38U W=4U L=2U PRE_LAYOUT=0
X46 t1__label0xt27 gt1__label0xt27 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X47 t1__label0xt15 gt1__label0xt15 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X48 t2 gt2 vss__label1xt67 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X49 vss__50 gt2__label2xt8 t2__label2xt8 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X50 vss vss vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=4u l=2u pre_layout=0
X51 t2 gt2 vss__label0xt63 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X52 vss gt2__label2xt23 t2__label2xt23 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X53 t2__6 gt2__6 vss__label0xt48 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X54 iexp2 gt2 vss vss sg13_lv_nmos w=8u l=2u ng=2
X55 xt1 vbp1 vdd vdd sg13_lv_pmos w=32u l=1u ng=4
X56 vss__22 gt1__label2xt20 t1__label2xt20 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X57 vss__74 gt2__label2xt32 t2__label2xt32 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X58 vss__label1xt7 gt1 t1 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X59 vss__label1xt16 gt1__14 t1__14 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X60 vss__label1xt4 gt1__2 t1__2 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X61 vss__label2xt80 gt2__38 t2__38 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X62 t2__label0xt24 gt2__label0xt24 vss__66 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X63 t2__label0xt15 gt2__label0xt15 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X64 t2__label0xt27 gt2__label0xt27 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X65 T2 GT2 VSS__LABEL1XT79 VSS SG13_LV_NMOS AD=1.52P PD=8.38U AS=1.52P PS=8.38U W=4U L=2U PRE_LAYOUT=0
X66 t1__18 gt1__18 vss__label2xt20 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X68 fn vbp1 vdd vdd sg13_lv_pmos w=640u l=1u ng=80
X69 iexp2 vbp2 xt2 vdd sg13_lv_pmos w=64u l=0.5u ng=8
X70 t1__10 gt1__10 vss__label0xt12 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X71 vss__62 gt2__label2xt20 t2__label2xt20 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X72 t1__label1xt40 gt1__label1xt40 vss__42 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X73 voutp g10__2 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=0.5u pre_layout=0
X74 t2__label1xt28 gt2__label1xt28 vss__70 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X75 vss__10 gt1__label2xt8 t1__label2xt8 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X76 voutn g9 vss vss sg13_lv_nmos w=8u l=0.5u ng=2
X77 vss__label2xt44 gt2__2 t2__2 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X78 vbp2 ibias vss vss sg13_lv_nmos w=8u l=1u ng=2
X79 t2__label1xt19 gt2__label1xt19 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X80 vbp1 vbp2 vss rppd w=0.5u l=25u b=0
X81 vss vss vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=0 ps=0 w=4u l=2u pre_layout=0
X82 t2__label1xt16 gt2__label1xt16 vss__58 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X83 t2__label1xt4 gt2__label1xt4 vss__46 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X84 t2__22 gt2__22 vss__label1xt64 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X85 VSS GT2__LABEL2XT35 T2__LABEL2XT35 VSS SG13_LV_NMOS AD=1.52P PD=8.38U AS=1.52P PS=8.38U W=4U L=2U PRE_LAYOUT=0
X86 t2__18 gt2__18 vss__label0xt60 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X87 vss gt2__label2xt11 t2__label2xt11 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X89 voutn vbp2 fp vdd sg13_lv_pmos w=64u l=0.5u ng=8
X90 T2__LABEL0XT3 GT2__LABEL0XT3 VSS VSS SG13_LV_NMOS AD=1.52P PD=8.38U AS=1.52P PS=8.38U W=4U L=2U PRE_LAYOUT=0
X91 t2__34 gt2__34 vss__label1xt76 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X92 t1 gt1 vss__label0xt27 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X93 t2 gt2 vss__label1xt43 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X94 t2__30 gt2__30 vss__label0xt72 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X95 t1 gt1 vss__label0xt3 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X96 vbp1 vbp2 x11 vdd sg13_lv_pmos w=32u l=0.5u ng=4
X97 t1__label0xt24 gt1__label0xt24 vss__26 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X98 vss__label1xt28 gt1__26 t1__26 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X99 fp vbp1 vdd vdd sg13_lv_pmos w=640u l=1u ng=80
X100 ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2
X102 vss gt1__label2xt35 t1__label2xt35 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X103 x11 vbp1 vdd vdd sg13_lv_pmos w=16u l=1u ng=2
X104 vss__label2xt47 gt2 t2 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X105 vss__label1xt19 gt1 t1 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X106 fp vbl vdd vdd sg13_lv_pmos w=32u l=1u ng=4
X107 t1__label0xt39 gt1__label0xt39 vss vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X108 t2__label0xt36 gt2__label0xt36 vss__78 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X109 x11l vbl vdd vdd sg13_lv_pmos w=8u l=1u ng=1
X110 vbl ibias vss vss sg13_lv_nmos w=4u l=1u ng=1
X111 vss__label2xt56 gt2__14 t2__14 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X112 t1 gt1 vss__label2xt23 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X113 vss__2 g10__label0xt3 voutp__label1xt4 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=0.5u pre_layout=0
X114 t1__label0xt12 gt1__label0xt12 vss__14 vss sg13_lv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=4u l=2u pre_layout=0
X115 VOUTP VBP2
+ FN VDD SG13_LV_PMOS
+ W=32U L=0.5U NG=4
X116 g9 vbp1 vdd vdd sg13_lv_pmos w=5u l=1u ng=2
X117 g9 voutn vss rppd w=0.5u l=35.5u b=0
X118 g10 vbp1 vdd vdd sg13_lv_pmos w=5u l=1u ng=2
X119 g10 voutp vss rppd w=0.5u l=35.5u b=0
Rw0 gt1 gt1__2 0.2
Rw1 gt1 gt1__label0xt3 0.2
Rw2 gt1 gt1__label1xt4 0.2
Rw3 gt1 gt1__6 0.2
Rw4 gt1 gt1__label1xt7 0.2
Rw5 gt1 gt1__label2xt8 0.2
Rw6 gt1 gt1__10 0.2
Rw7 gt1 gt1__label2xt11 0.2
Rw8 gt1 gt1__label0xt12 0.2
Rw9 gt1 gt1__14 0.2
Rw10 gt1 gt1__label0xt15 0.2
Rw11 gt1 gt1__label1xt16 0.2
Rw12 gt1 gt1__18 0.2
Rw13 gt1 gt1__label1xt19 0.2
Rw14 gt1 gt1__label2xt20 0.2
Rw15 gt1 gt1__22 0.2
Rw16 gt1 gt1__label2xt23 0.2
Rw17 gt1 gt1__label0xt24 0.2
Rw18 gt1 gt1__26 0.2
Rw19 gt1 gt1__label0xt27 0.2
Rw20 gt1 gt1__label1xt28 0.2
Rw21 gt1 gt1__30 0.2
Rw22 gt1 gt1__label1xt31 0.2
Rw23 gt1 gt1__label2xt32 0.2
Rw24 gt1 gt1__34 0.2
Rw25 gt1 gt1__label2xt35 0.2
Rw26 gt1 gt1__label0xt36 0.2
Rw27 gt1 gt1__38 0.2
Rw28 gt1 gt1__label0xt39 0.2
Rw29 gt1 gt1__label1xt40 0.2
C30 gt1__label1xt40 vss 1f
Rw31 gt2 gt2__2 0.2
Rw32 gt2 gt2__label0xt3 0.2
Rw33 gt2 gt2__label1xt4 0.2
Rw34 gt2 gt2__6 0.2
Rw35 gt2 gt2__label1xt7 0.2
Rw36 gt2 gt2__label2xt8 0.2
Rw37 gt2 gt2__10 0.2
Rw38 gt2 gt2__label2xt11 0.2
Rw39 gt2 gt2__label0xt12 0.2
Rw40 gt2 gt2__14 0.2
Rw41 gt2 gt2__label0xt15 0.2
Rw42 gt2 gt2__label1xt16 0.2
Rw43 gt2 gt2__18 0.2
Rw44 gt2 gt2__label1xt19 0.2
Rw45 gt2 gt2__label2xt20 0.2
Rw46 gt2 gt2__22 0.2
Rw47 gt2 gt2__label2xt23 0.2
Rw48 gt2 gt2__label0xt24 0.2
Rw49 gt2 gt2__26 0.2
Rw50 gt2 gt2__label0xt27 0.2
Rw51 gt2 gt2__label1xt28 0.2
Rw52 gt2 gt2__30 0.2
Rw53 gt2 gt2__label1xt31 0.2
Rw54 gt2 gt2__label2xt32 0.2
Rw55 gt2 gt2__34 0.2
Rw56 gt2 gt2__label2xt35 0.2
Rw57 gt2 gt2__label0xt36 0.2
Rw58 gt2 gt2__38 0.2
Rw59 gt2 gt2__label0xt39 0.2
Rw60 gt2 gt2__label1xt40 0.2
C61 gt2__label1xt40 vss 1f
Rw62 t1 t1__2 0.2
Rw63 t1 t1__label0xt3 0.2
Rw64 t1 t1__label1xt4 0.2
Rw65 t1 t1__6 0.2
Rw66 t1 t1__label1xt7 0.2
Rw67 t1 t1__label2xt8 0.2
Rw68 t1 t1__10 0.2
Rw69 t1 t1__label2xt11 0.2
Rw70 t1 t1__label0xt12 0.2
Rw71 t1 t1__14 0.2
Rw72 t1 t1__label0xt15 0.2
Rw73 t1 t1__label1xt16 0.2
Rw74 t1 t1__18 0.2
Rw75 t1 t1__label1xt19 0.2
Rw76 t1 t1__label2xt20 0.2
Rw77 t1 t1__22 0.2
Rw78 t1 t1__label2xt23 0.2
Rw79 t1 t1__label0xt24 0.2
Rw80 t1 t1__26 0.2
Rw81 t1 t1__label0xt27 0.2
Rw82 t1 t1__label1xt28 0.2
Rw83 t1 t1__30 0.2
Rw84 t1 t1__label1xt31 0.2
Rw85 t1 t1__label2xt32 0.2
Rw86 t1 t1__34 0.2
Rw87 t1 t1__label2xt35 0.2
Rw88 t1 t1__label0xt36 0.2
Rw89 t1 t1__38 0.2
Rw90 t1 t1__label0xt39 0.2
Rw91 t1 t1__label1xt40 0.2
C92 t1__label1xt40 vss 1f
Rw93 t2 t2__2 0.2
Rw94 t2 t2__label0xt3 0.2
Rw95 t2 t2__label1xt4 0.2
Rw96 t2 t2__6 0.2
Rw97 t2 t2__label1xt7 0.2
Rw98 t2 t2__label2xt8 0.2
Rw99 t2 t2__10 0.2
Rw100 t2 t2__label2xt11 0.2
Rw101 t2 t2__label0xt12 0.2
Rw102 t2 t2__14 0.2
Rw103 t2 t2__label0xt15 0.2
Rw104 t2 t2__label1xt16 0.2
Rw105 t2 t2__18 0.2
Rw106 t2 t2__label1xt19 0.2
Rw107 t2 t2__label2xt20 0.2
Rw108 t2 t2__22 0.2
Rw109 t2 t2__label2xt23 0.2
Rw110 t2 t2__label0xt24 0.2
Rw111 t2 t2__26 0.2
Rw112 t2 t2__label0xt27 0.2
Rw113 t2 t2__label1xt28 0.2
Rw114 t2 t2__30 0.2
Rw115 t2 t2__label1xt31 0.2
Rw116 t2 t2__label2xt32 0.2
Rw117 t2 t2__34 0.2
Rw118 t2 t2__label2xt35 0.2
Rw119 t2 t2__label0xt36 0.2
Rw120 t2 t2__38 0.2
Rw121 t2 t2__label0xt39 0.2
Rw122 t2 t2__label1xt40 0.2
C123 t2__label1xt40 vss 1f
Rw124 g10 g10__2 0.2
Rw125 g10 g10__label0xt3 0.2
Rw126 voutp voutp__label1xt4 0.2
C127 voutp__label1xt4 vss 1f
Rw128 vss vss__2 0.2
Rw129 vss vss__label0xt3 0.2
Rw130 vss vss__label1xt4 0.2
Rw131 vss vss__6 0.2
Rw132 vss vss__label1xt7 0.2
Rw133 vss vss__label2xt8 0.2
Rw134 vss vss__10 0.2
Rw135 vss vss__label2xt11 0.2
Rw136 vss vss__label0xt12 0.2
Rw137 vss vss__14 0.2
Rw138 vss vss__label0xt15 0.2
Rw139 vss vss__label1xt16 0.2
Rw140 vss vss__18 0.2
Rw141 vss vss__label1xt19 0.2
Rw142 vss vss__label2xt20 0.2
Rw143 vss vss__22 0.2
Rw144 vss vss__label2xt23 0.2
Rw145 vss vss__label0xt24 0.2
Rw146 vss vss__26 0.2
Rw147 vss vss__label0xt27 0.2
Rw148 vss vss__label1xt28 0.2
Rw149 vss vss__30 0.2
Rw150 vss vss__label1xt31 0.2
Rw151 vss vss__label2xt32 0.2
Rw152 vss vss__34 0.2
Rw153 vss vss__label2xt35 0.2
Rw154 vss vss__label0xt36 0.2
Rw155 vss vss__38 0.2
Rw156 vss vss__label0xt39 0.2
Rw157 vss vss__label1xt40 0.2
Rw158 vss vss__42 0.2
Rw159 vss vss__label1xt43 0.2
Rw160 vss vss__label2xt44 0.2
Rw161 vss vss__46 0.2
Rw162 vss vss__label2xt47 0.2
Rw163 vss vss__label0xt48 0.2
Rw164 vss vss__50 0.2
Rw165 vss vss__label0xt51 0.2
Rw166 vss vss__label1xt52 0.2
Rw167 vss vss__54 0.2
Rw168 vss vss__label1xt55 0.2
Rw169 vss vss__label2xt56 0.2
Rw170 vss vss__58 0.2
Rw171 vss vss__label2xt59 0.2
Rw172 vss vss__label0xt60 0.2
Rw173 vss vss__62 0.2
Rw174 vss vss__label0xt63 0.2
Rw175 vss vss__label1xt64 0.2
Rw176 vss vss__66 0.2
Rw177 vss vss__label1xt67 0.2
Rw178 vss vss__label2xt68 0.2
Rw179 vss vss__70 0.2
Rw180 vss vss__label2xt71 0.2
Rw181 vss vss__label0xt72 0.2
Rw182 vss vss__74 0.2
Rw183 vss vss__label0xt75 0.2
Rw184 vss vss__label1xt76 0.2
Rw185 vss vss__78 0.2
Rw186 vss vss__label1xt79 0.2
Rw187 vss vss__label2xt80 0.2
Rw188 vss vss__82 0.2
C189 vss__82 vss 1f
Rw190 vbp2 vbp2__label0xt5 0.2
Rw191 voutp voutp__5 0.2
XMAT1 sa1 vbp1 vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1
XMAS1 na1 iexp1 sa1 vdd sg13_lv_pmos w=8u l=2u ng=2
XMAR1 gt1 t1 sa1 vdd sg13_lv_pmos w=8u l=2u ng=2
XMAD1 na1 na1 vss vss sg13_lv_nmos w=1u l=4u ng=2
XMAO1 gt1 na1 vss vss sg13_lv_nmos w=1u l=4u ng=2
XRZ1 zc1 iexp1 vss rppd w=0.5u l=57u b=0
XCC1 zc1 gt1 cap_cmim w=30u l=30u
XMAT2 sa2 vbp1 vdd vdd sg13_lv_pmos w=0.4u l=1u ng=1
XMAS2 na2 iexp2 sa2 vdd sg13_lv_pmos w=8u l=2u ng=2
XMAR2 gt2 t2 sa2 vdd sg13_lv_pmos w=8u l=2u ng=2
XMAD2 na2 na2 vss vss sg13_lv_nmos w=1u l=4u ng=2
XMAO2 gt2 na2 vss vss sg13_lv_nmos w=1u l=4u ng=2
XRZ2 zc2 iexp2 vss rppd w=0.5u l=57u b=0
XCC2 zc2 gt2 cap_cmim w=30u l=30u
.ends vga_core
