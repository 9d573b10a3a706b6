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

* The ring's loads as in the chip: fwd_buffer on the doubler outputs and the link input;
* quadrature buffers and serializer inputs; the feedback divider up to the TSPC divider's
* clock input. The doubler lies inside ring_core. The TSPC divider's dynamic nodes leave
* the operating point singular and do not load the ring, so two gate loads stand in for
* its clock input. Each block has its own supply pin, so a bench can read its current.
.subckt ring_loads vcc_fwd vcc_quad vcc_divider vcc_load vdd vss ip in qp qn vbn dbl_p dbl_n fwd_p fwd_n
* forwarded clock and its link driver
xfwd vcc_fwd vss dbl_p dbl_n vbn fwd_p fwd_n fwd_buffer
xlink vcc_load vss fwd_p fwd_n link_input
* serializer clock buffers and their inputs
xquad_i vcc_quad vss ip in vbn ser_ip ser_in quad_buffer
xquad_q vcc_quad vss qp qn vbn ser_qp ser_qn quad_buffer
xserial_i vcc_load vss ser_ip ser_in serial_input
xserial_q vcc_load vss ser_qp ser_qn serial_input
* feedback divider as in spice/divider.spice, up to the TSPC divider's clock input
xwip ip vss cparasitic c=10f ; wire estimate
xwin in vss cparasitic c=10f ; wire estimate
xwqp qp vss cparasitic c=10f ; wire estimate
xwqn qn vss cparasitic c=10f ; wire estimate
xdiv1 vcc_divider vss ip in vbn half_p half_n cml_div2
xdummy vcc_divider vss qp qn vbn dummy_p dummy_n cml_div2
xwdp dummy_p vss cparasitic c=5f ; wire estimate
xwdn dummy_n vss cparasitic c=5f ; wire estimate
xwhp half_p vss cparasitic c=5f ; wire estimate
xwhn half_n vss cparasitic c=5f ; wire estimate
xdiv2 vcc_divider vss half_p half_n vbn quarter_p quarter_n cml_div2
xwqtp quarter_p vss cparasitic c=5f ; wire estimate
xwqtn quarter_n vss cparasitic c=5f ; wire estimate
xconv vdd vss quarter_p quarter_n clk cml2cmos
xwclk clk vss cparasitic c=5f ; wire estimate
xclock_load_1 vdd vss clk logic_input
xclock_load_2 vdd vss clk logic_input
.ends ring_loads

* the pump's reference mirror as the bias sees it, drawn as charge_pump's xmref,
* for the decks that hold the bias without the pump; a diode of another size
* moved icp_ref by 0.11 V and misled the whole chip's starting guess
.subckt pump_reference icp_ref vdd
xmref icp_ref icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=28 ; as charge_pump's xmref
.ends pump_reference
