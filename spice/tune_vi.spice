* Tuning converter
.subckt tune_vi vcc vdd vss en vtune vbn vtn

* vtune to current
xconvert convert_drain vtune convert_source vss sg13_lv_nmos w=100u l=0.26u ng=20 ad=30p as=30p pd=212u ps=212u ; five times the current at the same density, so vtune sees the same window
xdegenerate convert_source degenerate_middle vss rppd w=2.5u l=10u ; rppd share of the 7.6 kohm
xtrack degenerate_middle degenerate_foot vss rhigh w=2.5u l=11u ; falls with temperature as the PTAT tails rise
xenable degenerate_foot en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=6p as=6p pd=43u ps=43u ; under 1 % of the 7.6 kohm

* Keep 20 uA in the mirror with vtune at 0 V, so the tails keep their floor current and the lv
* drain stays near 1.06 V at 1.89 V. With en low it pulls the lv drain to vss.
xidle convert_drain vss vss rhigh w=2.5u l=80u ; about 20 uA, five times the one-unit converter's

* Cascode the lv drain so that en low can shut the mirror off. It runs in triode with its gate
* at vcc and only isolates the lv drain when its gate is pulled to vss.
xcascode mirror_in cascode_gate convert_drain vss sg13_hv_nmos w=20u l=0.5u ng=4 ad=3p as=4.5p pd=13.5u ps=24u ; under 0.2 V at the top of the window
xcascode_up cascode_gate vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u ; weak, under 2 uA with en low

* mirror into the ring
xmirror_in mirror_in mirror_in vcc vcc sg13_hv_pmos w=25u l=0.5u ng=5 ad=3.75p as=4.5p pd=32.5u ps=39u ; narrow for a fast mirror node, headroom at 1.71 V
xmirror_out vtn mirror_in vcc vcc sg13_hv_pmos w=150u l=0.5u ng=30 ad=22.5p as=24p pd=195u ps=208u ; one to six
xvtn vtn vtn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=30 ; as large as one stage's tuning tail, which with the mirror node gives a pole near 40 MHz at slow

* off with en low
* en low opens the converter's foot, pulls the cascode gate and vtn to vss, so the mirror and
* the ring's tuning tails carry no current.
xen_inv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static control, minimum size
xen_inv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; static control, minimum size
xcascode_off cascode_gate en_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; outruns the weak pull-up
xpull vtn en_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; vtn on a vcc node, hv
.ends tune_vi
