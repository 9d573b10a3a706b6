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
xdiv1 vcc_divider vss ip in vbn half_p half_n master_p master_n cml_div2
xwmp master_p vss cparasitic c=5f ; wire estimate
xwmn master_n vss cparasitic c=5f ; wire estimate
xwhp half_p vss cparasitic c=5f ; wire estimate
xwhn half_n vss cparasitic c=5f ; wire estimate
* followers on both latches of xdiv1
xfollow_half_p vcc_divider half_p follow_half_p vss npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_half_n vcc_divider half_n follow_half_n vss npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_master_p vcc_divider master_p follow_master_p vss npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_master_n vcc_divider master_n follow_master_n vss npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_tail_half_p follow_half_p vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; two units, 100 uA, pulls xdiv2's clock down within half a 3.2 GHz cycle
xfollow_tail_half_n follow_half_n vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; two units, 100 uA, pulls xdiv2's clock down within half a 3.2 GHz cycle
xfollow_tail_master_p follow_master_p vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; as the slave's follower
xfollow_tail_master_n follow_master_n vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 m=2 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; as the slave's follower
xwfhp follow_half_p vss cparasitic c=5f ; wire estimate
xwfhn follow_half_n vss cparasitic c=5f ; wire estimate
xwfmp follow_master_p vss cparasitic c=5f ; wire estimate
xwfmn follow_master_n vss cparasitic c=5f ; wire estimate
* passive copy of xdiv2's clock input on the master followers
xbalance_coupling_p balance_p follow_master_p cap_cmim w=5.6u l=5.6u ; 48 fF, as xdiv2's coupling
xbalance_coupling_n balance_n follow_master_n cap_cmim w=5.6u l=5.6u ; 48 fF, as xdiv2's coupling
xbalance_gate_p balance_p vss cap_cmim w=3.6u l=3.6u ; about 19 fF, xdiv2's two tail gates
xbalance_gate_n balance_n vss cap_cmim w=3.6u l=3.6u ; about 19 fF, xdiv2's two tail gates
xbalance_wire_p balance_p vss cparasitic c=3f ; wire estimate
xbalance_wire_n balance_n vss cparasitic c=3f ; wire estimate
xbalance_bias_p balance_p vss vss rppd w=0.5u l=76u ; 40 kohm, as xdiv2's gate bias
xbalance_bias_n balance_n vss vss rppd w=0.5u l=76u ; 40 kohm, as xdiv2's gate bias
xdummy vcc_divider vss qp qn vbn dummy_p dummy_n dummy_master_p dummy_master_n cml_div2
xwdp dummy_p vss cparasitic c=5f ; wire estimate
xwdn dummy_n vss cparasitic c=5f ; wire estimate
xwdmp dummy_master_p vss cparasitic c=5f ; wire estimate
xwdmn dummy_master_n vss cparasitic c=5f ; wire estimate
xdiv2 vcc_divider vss follow_half_p follow_half_n vbn quarter_p quarter_n cml_div2_light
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
