* Quadrature clock buffer
.subckt quad_buffer vcc vss inp inn vbn outp outn

* input pair
xqp_1 outn inp tail vss npn13G2 Nx=1 ; unit device, 4 a side give 0.3 ps skew and a light ring load
xqp_2 outn inp tail vss npn13G2 Nx=1
xqp_3 outn inp tail vss npn13G2 Nx=1
xqp_4 outn inp tail vss npn13G2 Nx=1
xqn_1 outp inn tail vss npn13G2 Nx=1 ; unit device
xqn_2 outp inn tail vss npn13G2 Nx=1
xqn_3 outp inn tail vss npn13G2 Nx=1
xqn_4 outp inn tail vss npn13G2 Nx=1

* loads and tail
xload_p vcc outp vss rppd w=2u l=1.4u ; about 200 ohm, 0.3 V swing into 40 fF
xload_n vcc outn vss rppd w=2u l=1.4u ; matches xload_p
xtail tail vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=30 ; 1.5 mA
.ends quad_buffer
