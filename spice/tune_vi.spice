* Tuning converter
.subckt tune_vi vcc vdd vss vtune vbn vtn

* vtune to current
xconvert mirror_in vtune convert_source vss sg13_lv_nmos w=20u l=0.26u ng=4 ad=6p as=6p pd=42.4u ps=42.4u ; twice minimum length, wide to start low in the window
xdegenerate convert_source degenerate_middle vss rppd w=0.5u l=10u ; rppd share of the 38 kohm
xtrack degenerate_middle vss vss rhigh w=0.5u l=11u ; falls with temperature as the PTAT tails rise

* Keep a few uA in the mirror with vtune at 0 V, because the idle mirror would pull the lv drain
* above 1.32 V at 1.89 V.
xidle mirror_in vss vss rhigh w=0.5u l=60u ; about 5 uA

* mirror into the ring
xmirror_in mirror_in mirror_in vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=42.4u ps=42.4u ; wide for headroom at 1.71 V
xmirror_out vtn mirror_in vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=42.4u ps=42.4u ; one to one
xvtn vtn vtn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=1 ; the ring copies this unit
.ends tune_vi
