* Bench loads of the next stages

* link clock driver input, about 60 fF a side
.subckt link_input vcc vss inp inn
xqp cp inp tail vss npn13G2 Nx=4 ; driver input device
xqn cn inn tail vss npn13G2 Nx=4 ; driver input device
xrp vcc cp vss rppd w=2u l=2u
xrn vcc cn vss rppd w=2u l=2u
xrt tail vss vss rppd w=1u l=4u ; about 1 kohm tail
xcp inp vss cap_cmim w=5.5u l=5.5u ; routing and ESD, about 45 fF
xcn inn vss cap_cmim w=5.5u l=5.5u ; routing and ESD, about 45 fF
.ends link_input

* serializer clock input, about 40 fF a phase
.subckt serial_input vcc vss inp inn
xqp cp inp tail vss npn13G2 Nx=2 ; clock input device
xqn cn inn tail vss npn13G2 Nx=2 ; clock input device
xrp vcc cp vss rppd w=2u l=2u
xrn vcc cn vss rppd w=2u l=2u
xrt tail vss vss rppd w=1u l=8u ; about 2 kohm tail
xcp inp vss cap_cmim w=4.5u l=4.5u ; routing, about 30 fF
xcn inn vss cap_cmim w=4.5u l=4.5u ; routing, about 30 fF
.ends serial_input

* logic counter clock input, about 10 fF
.subckt logic_input vdd vss in
xmp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmn out in vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u
xwire in vss cparasitic c=5f ; wire estimate
.ends logic_input
