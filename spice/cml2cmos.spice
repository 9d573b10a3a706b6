* CML to CMOS converter
.subckt cml2cmos vdd vss inp inn out

* input coupling
xcp gp inp cap_cmim w=8u l=8u ; 96 fF, passes nearly all of the CML swing
xcn gn inn cap_cmim w=8u l=8u ; 96 fF, passes nearly all of the CML swing
xcbp gp vss cparasitic c=3f ; wire estimate
xcbn gn vss cparasitic c=3f ; wire estimate

* self-biased input inverters
* The inn side copies the inp side so the last divider sees equal loads, although only inp drives out.
xrp ap gp vss rppd w=0.5u l=96u ; 50 kohm, corner well below 550 MHz after Miller
xrn an gn vss rppd w=0.5u l=96u ; 50 kohm, corner well below 550 MHz after Miller
xn1p ap gp vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; longer than minimum for gain, limits crowbar current
xp1p ap gp vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; twice the NMOS, trip near mid-rail
xn1n an gn vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; twin of the used side
xp1n an gn vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; twin of the used side

* gain stage
* Copy the input inverters' lengths, so the trip point sits at their self-bias level. With
* minimum length it sat above that level at ss, -40 C and 1.14 V, and the output stayed low.
xn2p bp ap vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; same as the input inverter
xp2p bp ap vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as the input inverter
xn2n bn an vss vss sg13_lv_nmos w=1u l=0.2u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u ; equal load on the unused side
xp2n bn an vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; equal load on the unused side

* output driver
xn3 out bp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; drives four TSPC clock inputs, about 40 fF
xp3 out bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; drives four TSPC clock inputs, about 40 fF
xn3d spare bn vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u ; twin of the driver, equal load on bn
xp3d spare bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; twin of the driver, equal load on bn
xcwo out vss cparasitic c=5f ; wire estimate
.ends cml2cmos
