* Reference input buffer
.subckt ref_buffer vdd vss in out

* schmitt trigger
xmp1 sp in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; pull-up stack
xmp2 sx in sp vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; pull-up stack
xmp3 sp sx vss vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; feedback sets falling threshold
xmn1 sn in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; pull-down stack
xmn2 sx in sn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; pull-down stack
xmn3 sn sx vdd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; feedback sets rising threshold

* output inverter
xmp4 out sx vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; drives detector clock
xmn4 out sx vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; drives detector clock

.ends ref_buffer
