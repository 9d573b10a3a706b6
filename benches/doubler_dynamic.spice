* Doubler with clocked PMOS loads and no latch, for the load comparison
.subckt doubler_dynamic vcc vss ip in qp qn vbn outp outn

* input coupling, as the product doubler
xcouple_ip ip base_ip cap_cmim w=28u l=28u
xcouple_in in base_in cap_cmim w=28u l=28u
xcouple_qp qp base_qp cap_cmim w=28u l=28u
xcouple_qn qn base_qn cap_cmim w=28u l=28u

* common input bias, as the product doubler
xbias_ip reference base_ip vss rppd w=0.5u l=1.9u
xbias_in reference base_in vss rppd w=0.5u l=1.9u
xbias_qp reference base_qp vss rppd w=0.5u l=1.9u
xbias_qn reference base_qn vss rppd w=0.5u l=1.9u
xreference_load vcc reference vss rppd w=0.5u l=5.8u
xreference_tail reference vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=1
xreference_hold reference vss cap_cmim w=25u l=25u

* I pair, 2f on outp
xqip_1 collector_ip base_ip outp vss npn13G2 Nx=1 ; unit device, 16 a side as the product doubler
xqip_2 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_3 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_4 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_5 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_6 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_7 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_8 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_9 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_10 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_11 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_12 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_13 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_14 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_15 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_16 collector_ip base_ip outp vss npn13G2 Nx=1
xqin_1 collector_in base_in outp vss npn13G2 Nx=1
xqin_2 collector_in base_in outp vss npn13G2 Nx=1
xqin_3 collector_in base_in outp vss npn13G2 Nx=1
xqin_4 collector_in base_in outp vss npn13G2 Nx=1
xqin_5 collector_in base_in outp vss npn13G2 Nx=1
xqin_6 collector_in base_in outp vss npn13G2 Nx=1
xqin_7 collector_in base_in outp vss npn13G2 Nx=1
xqin_8 collector_in base_in outp vss npn13G2 Nx=1
xqin_9 collector_in base_in outp vss npn13G2 Nx=1
xqin_10 collector_in base_in outp vss npn13G2 Nx=1
xqin_11 collector_in base_in outp vss npn13G2 Nx=1
xqin_12 collector_in base_in outp vss npn13G2 Nx=1
xqin_13 collector_in base_in outp vss npn13G2 Nx=1
xqin_14 collector_in base_in outp vss npn13G2 Nx=1
xqin_15 collector_in base_in outp vss npn13G2 Nx=1
xqin_16 collector_in base_in outp vss npn13G2 Nx=1
xtail_i outp vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=20 ; 1 mA, as the product doubler

* Q pair, 2f on outn
xqqp_1 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_2 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_3 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_4 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_5 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_6 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_7 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_8 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_9 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_10 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_11 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_12 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_13 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_14 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_15 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_16 collector_qp base_qp outn vss npn13G2 Nx=1
xqqn_1 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_2 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_3 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_4 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_5 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_6 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_7 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_8 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_9 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_10 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_11 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_12 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_13 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_14 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_15 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_16 collector_qn base_qn outn vss npn13G2 Nx=1
xtail_q outn vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=20

* gate bias of the loads
* The diode sets each load's gate-source voltage at its 50 uA, so the loads track the hv PMOS corner.
xgate_diode gate_reference gate_reference vcc vcc sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 1.2 V of gate at 50 uA, about 0.4 V over threshold
xgate_tail gate_reference vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=1 ; one unit, 50 uA
xgate_hold gate_reference vss cap_cmim w=25u l=25u ; 0.94 pF, shorts the gates' ring-frequency current

* clocked loads
* Each collector's load is gated by the quadrature phase that is low while that collector rises, so the
* rising side sees the low resistance at every crossing of its pair.
xclock_ip qn gate_ip cap_cmim w=19u l=19u ; 0.55 pF, passes about 70 % of the ring swing past the load's gate
xclock_in qp gate_in cap_cmim w=19u l=19u
xclock_qp ip gate_qp cap_cmim w=19u l=19u
xclock_qn in gate_qn cap_cmim w=19u l=19u
xgate_bias_ip gate_reference gate_ip vss rppd w=0.5u l=1.9u ; 1 kohm, settles with the coupling cap in about 1 ns
xgate_bias_in gate_reference gate_in vss rppd w=0.5u l=1.9u
xgate_bias_qp gate_reference gate_qp vss rppd w=0.5u l=1.9u
xgate_bias_qn gate_reference gate_qn vss rppd w=0.5u l=1.9u
xload_ip collector_ip gate_ip vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 ad=14.5p as=17.4p pd=62u ps=74.4u ; about 200 ohm at the bias point, the product's load resistance
xload_in collector_in gate_in vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 ad=14.5p as=17.4p pd=62u ps=74.4u
xload_qp collector_qp gate_qp vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 ad=14.5p as=17.4p pd=62u ps=74.4u
xload_qn collector_qn gate_qn vcc vcc sg13_hv_pmos w=100u l=0.45u ng=10 ad=14.5p as=17.4p pd=62u ps=74.4u

.ends doubler_dynamic
