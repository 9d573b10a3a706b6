* Gurix feedback divider
.subckt divider vcc vdd vss ip in qp qn vbn m0 m1 div_out win

* ring taps
xwip ip vss cparasitic c=10f ; wire estimate
xwin in vss cparasitic c=10f ; wire estimate
xwqp qp vss cparasitic c=10f ; wire estimate
xwqn qn vss cparasitic c=10f ; wire estimate

* first divide-by-2 on I
xdiv1 vcc vss ip in vbn half_p half_n master_p master_n cml_div2
xwmp master_p vss cparasitic c=5f ; wire estimate
xwmn master_n vss cparasitic c=5f ; wire estimate
xwhp half_p vss cparasitic c=5f ; wire estimate
xwhn half_n vss cparasitic c=5f ; wire estimate

* followers on both latches of xdiv1
* Buffer the master as well as the slave, so both latches carry one follower base and ip and in
* see the same kickback. The slave alone driving the next clock input put 0.2 ps of period
* alternation on the forwarded clock at the slow corner.
xfollow_half_p vcc half_p follow_half_p vss npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_half_n vcc half_n follow_half_n vss npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_master_p vcc master_p follow_master_p vss npn13G2 Nx=1 ; smallest device, least load on the latch
xfollow_master_n vcc master_n follow_master_n vss npn13G2 Nx=1 ; smallest device, least load on the latch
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

* Q dummy
* A whole cml_div2 loads the Q phases, so its input matches the first stage in every state,
* including the tail gates' nonlinear capacitance. Its outputs carry only the wires that xdiv1's
* outputs carry. A wire on one latch alone moved the alternation by 0.02 ps.
xdummy vcc vss qp qn vbn dummy_p dummy_n dummy_master_p dummy_master_n cml_div2
xwdp dummy_p vss cparasitic c=5f ; wire estimate
xwdn dummy_n vss cparasitic c=5f ; wire estimate
xwdmp dummy_master_p vss cparasitic c=5f ; wire estimate
xwdmn dummy_master_n vss cparasitic c=5f ; wire estimate

* second divide-by-2
xdiv2 vcc vss follow_half_p follow_half_n vbn quarter_p quarter_n cml_div2_light

* conversion to CMOS levels
xwqtp quarter_p vss cparasitic c=5f ; wire estimate
xwqtn quarter_n vss cparasitic c=5f ; wire estimate
xconv vdd vss quarter_p quarter_n clk cml2cmos

* divide by 6, 7 or 8
xwclk clk vss cparasitic c=5f ; wire estimate
xtspc vdd vss clk m0 m1 div_out win tspc_div
.ends divider
