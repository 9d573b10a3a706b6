* Switched capacitor bank
.subckt cap_bank vss outp outn b0 b1 b2 b3 b4

* outp side
xcap_p0 outp plate_p0 cap_cmim w=4.6u l=4.6u m=1 ; 32 fF unit, sets band 31 at the hold level near 2.4 GHz at the fast corner, extracted
xswitch_p0 plate_p0 b0 vss vss sg13_lv_nmos w=2.86u l=0.13u ng=1 ad=0.858p as=0.858p pd=6.27u ps=6.27u ; about 340 ohm at slow, a fifth of the unit reactance at 3.2 GHz
xbleed_p0 plate_p0 vss vss rppd w=0.5u l=20u ; 10 kohm holds an open plate at 0 V
xcap_p1 outp plate_p1 cap_cmim w=4.6u l=4.6u m=2
xswitch_p1 plate_p1 b1 vss vss sg13_lv_nmos w=5.72u l=0.13u ng=1 ad=1.72p as=1.72p pd=12u ps=12u
xbleed_p1 plate_p1 vss vss rppd w=0.5u l=20u
xcap_p2 outp plate_p2 cap_cmim w=4.6u l=4.6u m=4
xswitch_p2 plate_p2 b2 vss vss sg13_lv_nmos w=11.4u l=0.13u ng=2 ad=3.43p as=3.43p pd=24u ps=24u
xbleed_p2 plate_p2 vss vss rppd w=0.5u l=20u
xcap_p3 outp plate_p3 cap_cmim w=4.6u l=4.6u m=8
xswitch_p3 plate_p3 b3 vss vss sg13_lv_nmos w=22.9u l=0.13u ng=4 ad=6.86p as=6.86p pd=48u ps=48u
xbleed_p3 plate_p3 vss vss rppd w=0.5u l=20u
xcap_p4 outp plate_p4 cap_cmim w=4.6u l=4.6u m=16
xswitch_p4 plate_p4 b4 vss vss sg13_lv_nmos w=45.8u l=0.13u ng=8 ad=13.8p as=13.8p pd=96.3u ps=96.3u
xbleed_p4 plate_p4 vss vss rppd w=0.5u l=20u

* outn side
xcap_n0 outn plate_n0 cap_cmim w=4.6u l=4.6u m=1
xswitch_n0 plate_n0 b0 vss vss sg13_lv_nmos w=2.86u l=0.13u ng=1 ad=0.858p as=0.858p pd=6.27u ps=6.27u
xbleed_n0 plate_n0 vss vss rppd w=0.5u l=20u
xcap_n1 outn plate_n1 cap_cmim w=4.6u l=4.6u m=2
xswitch_n1 plate_n1 b1 vss vss sg13_lv_nmos w=5.72u l=0.13u ng=1 ad=1.72p as=1.72p pd=12u ps=12u
xbleed_n1 plate_n1 vss vss rppd w=0.5u l=20u
xcap_n2 outn plate_n2 cap_cmim w=4.6u l=4.6u m=4
xswitch_n2 plate_n2 b2 vss vss sg13_lv_nmos w=11.4u l=0.13u ng=2 ad=3.43p as=3.43p pd=24u ps=24u
xbleed_n2 plate_n2 vss vss rppd w=0.5u l=20u
xcap_n3 outn plate_n3 cap_cmim w=4.6u l=4.6u m=8
xswitch_n3 plate_n3 b3 vss vss sg13_lv_nmos w=22.9u l=0.13u ng=4 ad=6.86p as=6.86p pd=48u ps=48u
xbleed_n3 plate_n3 vss vss rppd w=0.5u l=20u
xcap_n4 outn plate_n4 cap_cmim w=4.6u l=4.6u m=16
xswitch_n4 plate_n4 b4 vss vss sg13_lv_nmos w=45.8u l=0.13u ng=8 ad=13.8p as=13.8p pd=96.3u ps=96.3u
xbleed_n4 plate_n4 vss vss rppd w=0.5u l=20u
.ends cap_bank
