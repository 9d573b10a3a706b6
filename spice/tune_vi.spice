* Tuning converter
.subckt tune_vi vcc vdd vss en vtune vbn vtn

* vtune to current
xconvert mirror_in vtune convert_source vss sg13_lv_nmos w=20u l=0.26u ng=4 ad=6p as=6p pd=42.4u ps=42.4u ; twice minimum length, wide to start low in the window
xdegenerate convert_source degenerate_middle vss rppd w=0.5u l=10u ; rppd share of the 38 kohm
xtrack degenerate_middle degenerate_foot vss rhigh w=0.5u l=11u ; falls with temperature as the PTAT tails rise
xenable degenerate_foot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; under 1 % of the 38 kohm

* Keep a few uA in the mirror with vtune at 0 V, because the idle mirror would pull the lv drain
* above 1.32 V at 1.89 V.
xidle mirror_in vss vss rhigh w=0.5u l=60u ; about 5 uA

* mirror into the ring
xmirror_in mirror_in mirror_in vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=42.4u ps=42.4u ; wide for headroom at 1.71 V
xmirror_out vtn mirror_in vcc vcc sg13_hv_pmos w=20u l=1u ng=4 ad=6p as=6p pd=42.4u ps=42.4u ; one to one
xvtn vtn vtn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=1 ; the ring copies this unit

* off with en low
* en low opens the converter's foot and pulls vtn to vss, so the ring's tuning tails carry
* no current. The idle 5 uA then flows into the pull-down.
xen_inv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static control, minimum size
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; static control, minimum size
xpull vtn en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; vtn on a vcc node, hv
.ends tune_vi
