* TSPC divide by 6, 7 or 8
.subckt tspc_div vdd vss clk m0 m1 div_out win

* Positive-edge TSPC flop. Its output is the complement of d, so each flop is fed the
* complement of its next state. Stage 2 pulls down harder than stage 3, which keeps the
* dip on a high q at the clock edge well under the inverter threshold.
.subckt flop vdd vss clk d q
xp1 x d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series, twice the NMOS
xp2 a clk x vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series, twice the NMOS
xn1 a d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; small input load
xp3 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; precharge within half a clock
xn2 b a y vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; fast fall of b limits the q dip
xn3 y clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; fast fall of b limits the q dip
xp4 q b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; drives three gates and an inverter
xn4 q b z vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.21p as=0.21p pd=2u ps=2u ; weaker than stage 2
xn5 z clk vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.21p as=0.21p pd=2u ps=2u ; weaker than stage 2
.ends flop

* Static inverter
.subckt inverter vdd vss a y
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; light fan-out
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; twice the NMOS, equal edges
.ends inverter

* preset decode
xm0 vdd vss m0 m0b inverter
xnp0a p0 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static control, minimum size
xnp0b p0 m0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static control, minimum size
xpp0a p0a m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series, static control
xpp0b p0 m0b p0a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series, static control
xnp1a p1 m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static control, minimum size
xnp1b p1 m0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static control, minimum size
xpp1a p1a m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series, static control
xpp1b p1 m0 p1a vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series, static control

* bit 0 next state, complemented
* Count up from any state and load 2, 1 or 0 after 7, so every state leads into the cycle.
xn0a d0 q0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u ; single device
xn0b d0 q1 n0x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; three in series
xn0c n0x q2 n0y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; three in series
xn0d n0y p0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; three in series
xp0a n0z q0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series
xp0b d0 q1 n0z vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series
xp0c d0 q2 n0z vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series
xp0d d0 p0 n0z vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series

* bit 1 next state, complemented
xn1a d1 q1 n1x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xn1b n1x q0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xn1c d1 q1b n1y vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xn1d n1y q0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xn1e d1 q0 n1u vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; four in series
xn1f n1u q1 n1v vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; four in series
xn1g n1v q2 n1w vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; four in series
xn1h n1w p1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; four in series
xp1a n1s q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series
xp1b n1s q0b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series
xp1c n1t q1b n1s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series
xp1d n1t q0 n1s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series
xp1e d1 q0 n1t vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series
xp1f d1 q1 n1t vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series
xp1g d1 q2 n1t vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series
xp1h d1 p1 n1t vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; three in series

* bit 2 next state, complemented
xn2a d2 q2 n2x vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xn2b n2x q1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xn2c n2x q0b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xn2d d2 q2b n2y vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; three in series
xn2e n2y q1 n2z vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; three in series
xn2f n2z q0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u ; three in series
xp2a n2s q2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series
xp2b n2r q1b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u ; three in series
xp2c n2s q0b n2r vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u ; three in series
xp2d d2 q2b n2s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series
xp2e d2 q1 n2s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series
xp2f d2 q0 n2s vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; two in series

* state flops
xf0 vdd vss clk d0 q0 flop
xf1 vdd vss clk d1 q1 flop
xf2 vdd vss clk d2 q2 flop
xi0 vdd vss q0 q0b inverter
xi1 vdd vss q1 q1b inverter
xi2 vdd vss q2 q2b inverter

* output driver
xno div_out q2b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 30 ps into 10 fF and wiring
xpo div_out q2b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; 30 ps into 10 fF and wiring
xcwo div_out vss cparasitic c=5f ; wire estimate

* lock window
* win is its own flop, loaded with the next state of "count is 3 or 4", so it is high for
* states 3 and 4 at every modulus and never glitches at the div_out edge, where the logic
* samples it. States 2 and 3 are always followed by 3 and 4.
xnwa dwin q2b nwx vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xnwb nwx q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; two in series
xpwa dwin q2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; either one pulls up
xpwb dwin q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; either one pulls up
xfw vdd vss clk dwin qwin flop
xiw vdd vss qwin qwinb inverter
xnw win qwinb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; same driver as div_out
xpw win qwinb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same driver as div_out
xcww win vss cparasitic c=5f ; wire estimate
.ends tspc_div
