* Current-steering charge pump
.subckt charge_pump vdd vss up upb dn dnb c0 c1 c2 icp_ref vtune

* reference mirror
xmref icp_ref icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; same unit as sources
xmbp vbt icp_ref vdd vdd sg13_lv_pmos w=3.2u l=0.5u ad=0.96p as=0.96p pd=7u ps=7u ; 10 uA for amplifier tails
xmbn vbt vbt vss vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; tail reference diode

* code inverters
xmpc0 c0b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc0 c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic
xmpc1 c1b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc1 c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic
xmpc2 c2b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc2 c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic

* group gates
* A disabled group has its source gates pulled to vdd and its sink gates to
* vss, and its switches keep toggling with no current.
xmgp1n gp1 c0 icp_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp1p gp1 c0b icp_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp1o gp1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-up
xmgn1n gn1 c0 vbn_cp vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn1p gn1 c0b vbn_cp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn1o gn1 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down
xmgp2n gp2 c1 icp_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp2p gp2 c1b icp_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp2o gp2 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-up
xmgn2n gn2 c1 vbn_cp vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn2p gn2 c1b vbn_cp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn2o gn2 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down
xmgp3n gp3 c2 icp_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp3p gp3 c2b icp_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp3o gp3 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-up
xmgn3n gn3 c2 vbn_cp vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn3p gn3 c2b vbn_cp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn3o gn3 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down

* base group, 50 uA
xmsp0 p0 icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; low overdrive for headroom at 0.9 V
xmup0 vtune upb p0 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; small drop at 0.9 V
xmud0 dummy up p0 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as output switch
xmdn0 vtune dn n0 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same gate area as pmos switch
xmdd0 dummy dnb n0 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as output switch
xmsn0 n0 vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; low overdrive for headroom at 0.3 V

* code group c0, 50 uA
xmsp1 p1 gp1 vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u m=1 ; one unit
xmup1 vtune upb p1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmud1 dummy up p1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmdn1 vtune dn n1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmdd1 dummy dnb n1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmsn1 n1 gn1 vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=1 ; one unit

* code group c1, 100 uA
xmsp2 p2 gp2 vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u m=2 ; two units
xmup2 vtune upb p2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmud2 dummy up p2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmdn2 vtune dn n2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmdd2 dummy dnb n2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmsn2 n2 gn2 vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=2 ; two units

* code group c2, 200 uA
xmsp3 p3 gp3 vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u m=4 ; four units
xmup3 vtune upb p3 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmud3 dummy up p3 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmdn3 vtune dn n3 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmdd3 dummy dnb n3 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmsn3 n3 gn3 vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=4 ; four units

* replica unit
* The replica carries one unit with both switches on. Its amplifier sets the
* sink gate line so that the replica node sits at vtune, which makes the sink
* current equal the source current at the output voltage of the moment.
xmrsp rp icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; same as unit source
xmrup rep vss rp vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as unit switch, on
xmrdn rep vdd rn vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as unit switch, on
xmrsn rn vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as unit sink

* dummy buffer, nmos half
xmt1n t1n vbt vss vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 10 uA tail
xm1a a1 vtune t1n vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; input pair
xm1b dummy dummy t1n vss sg13_lv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; input pair
xm1c a1 a1 vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; mirror load
xm1d dummy a1 vdd vdd sg13_lv_pmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; mirror load

* dummy buffer, pmos half
xmt1p t1p icp_ref vdd vdd sg13_lv_pmos w=3.2u l=0.5u ad=0.96p as=0.96p pd=7u ps=7u ; 10 uA tail
xm1e b1 vtune t1p vdd sg13_lv_pmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; input pair
xm1f dummy dummy t1p vdd sg13_lv_pmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; input pair
xm1g b1 b1 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; mirror load
xm1h dummy b1 vss vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; mirror load
xcd dummy vss cap_cmim w=26u l=26u ; 1 pF holds dummy through pulses

* replica amplifier, nmos half
* Both halves fold their currents through mirrors into vbn_cp, because a
* plain five-transistor output cannot pull the sink gates low with vtune at
* 0.9 V.
xmt2n t2n vbt vss vss sg13_lv_nmos w=0.5u l=5u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; about 0.5 uA, slow loop
xm2a a2 rep t2n vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; input pair
xm2b a2b vtune t2n vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; input pair
xm2c a2 a2 vdd vdd sg13_lv_pmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; diode load
xm2d a2b a2b vdd vdd sg13_lv_pmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; diode load
xm2e vbn_cp a2 vdd vdd sg13_lv_pmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; sources rep side current
xm2f e2 a2b vdd vdd sg13_lv_pmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; turns vtune side current
xm2g e2 e2 vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; turning mirror
xm2h vbn_cp e2 vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; sinks vtune side current

* replica amplifier, pmos half
xmt2p t2p icp_ref vdd vdd sg13_lv_pmos w=0.5u l=1.6u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; about 0.5 uA, slow loop
xm2i b2 rep t2p vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; input pair
xm2j b2b vtune t2p vdd sg13_lv_pmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; input pair
xm2k b2 b2 vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; diode load
xm2l b2b b2b vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; diode load
xm2m vbn_cp b2 vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; sinks rep side current
xm2n f2 b2b vss vss sg13_lv_nmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; turns vtune side current
xm2o f2 f2 vdd vdd sg13_lv_pmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; turning mirror
xm2p vbn_cp f2 vdd vdd sg13_lv_pmos w=1u l=1u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; sources vtune side current
xcc vbn_cp vss cap_cmim w=26u l=26u ; 1 pF dominant pole of replica loop

.ends charge_pump
