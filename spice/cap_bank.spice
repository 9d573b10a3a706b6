* Switched capacitor bank
.subckt cap_bank vss outp outn b0 b1 b2 b3 b4

* outp side
xcap_p0 outp plate_p0 cap_cmim w=6.07u l=6.07u m=1 ; 55.7 fF unit, holds band 31 near 4.1 GHz of forwarded clock at the fast corner with the larger ring current
xswitch_p0 plate_p0 b0 vss vss sg13_lv_nmos w=4.98u l=0.13u ng=1 ad=1.49p as=1.49p pd=10.51u ps=10.51u ; scaled with the unit, so the switch keeps a fifth of the unit reactance
xbleed_p0 plate_p0 vss vss rppd w=0.5u l=20u ; 10 kohm holds an open plate at 0 V
xcap_p1 outp plate_p1 cap_cmim w=6.07u l=6.07u m=2
xswitch_p1 plate_p1 b1 vss vss sg13_lv_nmos w=9.96u l=0.13u ng=1 ad=2.99p as=2.99p pd=20.47u ps=20.47u
xbleed_p1 plate_p1 vss vss rppd w=0.5u l=20u
xcap_p2 outp plate_p2 cap_cmim w=6.07u l=6.07u m=4
xswitch_p2 plate_p2 b2 vss vss sg13_lv_nmos w=19.92u l=0.13u ng=2 ad=5.98p as=5.98p pd=40.94u ps=40.94u
xbleed_p2 plate_p2 vss vss rppd w=0.5u l=20u
xcap_p3 outp plate_p3 cap_cmim w=6.07u l=6.07u m=8
xswitch_p3 plate_p3 b3 vss vss sg13_lv_nmos w=39.84u l=0.13u ng=4 ad=12p as=12p pd=81.88u ps=81.88u
xbleed_p3 plate_p3 vss vss rppd w=0.5u l=20u
xcap_p4 outp plate_p4 cap_cmim w=6.07u l=6.07u m=16
xswitch_p4 plate_p4 b4 vss vss sg13_lv_nmos w=79.68u l=0.13u ng=8 ad=23.9p as=23.9p pd=163.8u ps=163.8u
xbleed_p4 plate_p4 vss vss rppd w=0.5u l=20u

* outn side
xcap_n0 outn plate_n0 cap_cmim w=6.07u l=6.07u m=1
xswitch_n0 plate_n0 b0 vss vss sg13_lv_nmos w=4.98u l=0.13u ng=1 ad=1.49p as=1.49p pd=10.51u ps=10.51u
xbleed_n0 plate_n0 vss vss rppd w=0.5u l=20u
xcap_n1 outn plate_n1 cap_cmim w=6.07u l=6.07u m=2
xswitch_n1 plate_n1 b1 vss vss sg13_lv_nmos w=9.96u l=0.13u ng=1 ad=2.99p as=2.99p pd=20.47u ps=20.47u
xbleed_n1 plate_n1 vss vss rppd w=0.5u l=20u
xcap_n2 outn plate_n2 cap_cmim w=6.07u l=6.07u m=4
xswitch_n2 plate_n2 b2 vss vss sg13_lv_nmos w=19.92u l=0.13u ng=2 ad=5.98p as=5.98p pd=40.94u ps=40.94u
xbleed_n2 plate_n2 vss vss rppd w=0.5u l=20u
xcap_n3 outn plate_n3 cap_cmim w=6.07u l=6.07u m=8
xswitch_n3 plate_n3 b3 vss vss sg13_lv_nmos w=39.84u l=0.13u ng=4 ad=12p as=12p pd=81.88u ps=81.88u
xbleed_n3 plate_n3 vss vss rppd w=0.5u l=20u
xcap_n4 outn plate_n4 cap_cmim w=6.07u l=6.07u m=16
xswitch_n4 plate_n4 b4 vss vss sg13_lv_nmos w=79.68u l=0.13u ng=8 ad=23.9p as=23.9p pd=163.8u ps=163.8u
xbleed_n4 plate_n4 vss vss rppd w=0.5u l=20u
.ends cap_bank
