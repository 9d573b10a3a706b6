* small_core, extracted by Magic
.subckt small_core vcc vss vbn op on
X0 tail vbn vss vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u pre_layout=0
X1 vss vbn tail vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u pre_layout=0
X2 tail vbn vss vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u pre_layout=0 m=3
X3 tail vbn vss vss sg13_hv_nmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=1.5u pre_layout=0
X4 vss vbn tail vss sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=1.5u pre_layout=0
X5 tail vcc vss vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=1.5u pre_layout=0
X6 vss vss vss vss sg13_hv_nmos ad=1.14p pd=6.38u as=0 ps=0 w=6u l=1.5u pre_layout=0
X7 on op tail vss npn13g2 nx=1
X8 on op tail vss npn13g2 nx=1
X9 vss vss vss vss npn13g2 nx=1
X10 op xplate cap_cmim l=4.45u w=4.45u
X11 op xplate cap_cmim l=4.45u w=4.45u
X12 xplate vbn vss vss sg13_lv_nmos ad=0.9724p pd=6.4u as=0.9724p ps=6.4u w=2.86u l=0.13u pre_layout=0
Cw0 op on 3.5e-14
Cw1 op vss 9.5e-14
Rfloat0 net_1 0 1e15
.ends small_core
