* Current-steering charge pump
.subckt charge_pump vdd vss up upb dn dnb c0 c1 c2 icp_ref vtune

* reference mirror
xmref icp_ref icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; same unit as sources
xmbp vbt icp_ref vdd vdd sg13_lv_pmos w=3.2u l=0.5u ad=0.96p as=0.96p pd=7u ps=7u ; 10 uA for amplifier tails
xmbn vbt vbt vss vss sg13_lv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; tail reference diode
xmhp vbh icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; one unit for holder tails
xmhn vbh vbh vss vss sg13_lv_nmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; holder tail reference diode

* code inverters
xmpc0 c0b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc0 c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic
xmpc1 c1b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc1 c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic
xmpc2 c2b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc2 c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic

* bias line gates
* A disabled group has its source and holder gates pulled to vdd and its sink
* and holder tail gates to vss.
xmgp1n gp1 c0 icp_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp1p gp1 c0b icp_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp1o gp1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-up
xmgn1n gn1 c0 vbn_cp vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn1p gn1 c0b vbn_cp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn1o gn1 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down
xmhn1n hn1 c0 vbh vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmhn1p hn1 c0b vbh vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmhn1o hn1 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down
xmgp2n gp2 c1 icp_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp2p gp2 c1b icp_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp2o gp2 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-up
xmgn2n gn2 c1 vbn_cp vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn2p gn2 c1b vbn_cp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn2o gn2 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down
xmhn2n hn2 c1 vbh vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmhn2p hn2 c1b vbh vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmhn2o hn2 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down
xmgp3n gp3 c2 icp_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp3p gp3 c2b icp_ref vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgp3o gp3 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-up
xmgn3n gn3 c2 vbn_cp vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn3p gn3 c2b vbn_cp vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmgn3o gn3 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down
xmhn3n hn3 c2 vbh vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmhn3p hn3 c2b vbh vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; gate line pass
xmhn3o hn3 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off pull-down

* switch gates of the base group
* The base group passes its gates through the same pass gates as the code
* groups, held on, so that every group switches with the same delay.
xmua0n ug0 vdd upb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit's pass gate
xmua0p ug0 vss upb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; one unit's pass gate
xmua0o ug0 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off, matches pull-up load
xmub0n ud0 vdd up vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit's pass gate
xmub0p ud0 vss up vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; one unit's pass gate
xmub0o ud0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off, matches pull-down load
xmda0n dg0 vdd dn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit's pass gate
xmda0p dg0 vss dn vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; one unit's pass gate
xmda0o dg0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off, matches pull-down load
xmdb0n dd0 vdd dnb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit's pass gate
xmdb0p dd0 vss dnb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; one unit's pass gate
xmdb0o dd0 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; off, matches pull-up load

* switch gates of the code groups
* A disabled group holds its output switches off and its dummy switches on,
* so its source and sink nodes rest on the dummy and never float.
xmua1n ug1 c0 upb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=1 ; one unit
xmua1p ug1 c0b upb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=1 ; one unit
xmua1o ug1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmub1n ud1 c0 up vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=1 ; one unit
xmub1p ud1 c0b up vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=1 ; one unit
xmub1o ud1 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmda1n dg1 c0 dn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=1 ; one unit
xmda1p dg1 c0b dn vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=1 ; one unit
xmda1o dg1 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmdb1n dd1 c0 dnb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=1 ; one unit
xmdb1p dd1 c0b dnb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=1 ; one unit
xmdb1o dd1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmua2n ug2 c1 upb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmua2p ug2 c1b upb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=2 ; two units
xmua2o ug2 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmub2n ud2 c1 up vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmub2p ud2 c1b up vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=2 ; two units
xmub2o ud2 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmda2n dg2 c1 dn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmda2p dg2 c1b dn vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=2 ; two units
xmda2o dg2 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmdb2n dd2 c1 dnb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmdb2p dd2 c1b dnb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=2 ; two units
xmdb2o dd2 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmua3n ug3 c2 upb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmua3p ug3 c2b upb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=4 ; four units
xmua3o ug3 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmub3n ud3 c2 up vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmub3p ud3 c2b up vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=4 ; four units
xmub3o ud3 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmda3n dg3 c2 dn vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmda3p dg3 c2b dn vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=4 ; four units
xmda3o dg3 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmdb3n dd3 c2 dnb vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmdb3p dd3 c2b dnb vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u m=4 ; four units
xmdb3o dd3 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on

* base group, 50 uA
xmsp0 p0 icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; low overdrive for headroom at 0.9 V
xmup0 vtune ug0 p0 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; small drop at 0.9 V
xmud0 dummy ud0 p0 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as output switch
xmdn0 vtune dg0 n0 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same gate area as pmos switch
xmdd0 dummy dd0 n0 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as output switch
xmsn0 n0 vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; low overdrive for headroom at 0.3 V

* code group c0, 50 uA
xmsp1 p1 gp1 vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u m=1 ; one unit
xmup1 vtune ug1 p1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmud1 dummy ud1 p1 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmdn1 vtune dg1 n1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmdd1 dummy dd1 n1 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=1 ; one unit
xmsn1 n1 gn1 vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=1 ; one unit

* code group c1, 100 uA
xmsp2 p2 gp2 vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u m=2 ; two units
xmup2 vtune ug2 p2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmud2 dummy ud2 p2 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmdn2 vtune dg2 n2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmdd2 dummy dd2 n2 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=2 ; two units
xmsn2 n2 gn2 vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=2 ; two units

* code group c2, 200 uA
xmsp3 p3 gp3 vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u m=4 ; four units
xmup3 vtune ug3 p3 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmud3 dummy ud3 p3 vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmdn3 vtune dg3 n3 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmdd3 dummy dd3 n3 vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u m=4 ; four units
xmsn3 n3 gn3 vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=4 ; four units

* replica unit
* The replica carries one unit with both switches on, and its amplifier sets
* the sink gate line so that the replica node sits at vtune. The switches
* cascode the replica's source and sink, which put the node near 2 Mohm and
* its pole under the amplifier's crossover, and the loop oscillated at 55 MHz.
* A resistor to the dummy brings the node's pole above the crossover, so the
* loop has one dominant pole at vbn_cp. It carries no current at balance, and
* returning it to the dummy keeps it off the filter.
xmrsp rp icp_ref vdd vdd sg13_lv_pmos w=16u l=0.5u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; same as unit source
xmrup rep vss rp vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as unit switch, on
xmrdn rep vdd rn vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as unit switch, on
xmrsn rn vbn_cp vss vss sg13_lv_nmos w=6u l=0.5u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as unit sink
xrrep rep dummy vss rhigh w=0.5u l=70u ; about 200 kohm, the holder error costs 0.5 % of Icp

* dummy holder, nmos half
* The holder sources and sinks 1.25 Icp at every code, because a one-sided
* pulse puts the whole of Icp through the dummy.
xmt1n0 t1n vbh vss vss sg13_lv_nmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u ; 62.5 uA, base group
xmt1n1 t1n hn1 vss vss sg13_lv_nmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u m=1 ; 62.5 uA, code group c0
xmt1n2 t1n hn2 vss vss sg13_lv_nmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u m=2 ; 125 uA, code group c1
xmt1n3 t1n hn3 vss vss sg13_lv_nmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u m=4 ; 250 uA, code group c2
xm1a a1 vtune t1n vss sg13_lv_nmos w=20u l=0.25u ad=6p as=6p pd=40.6u ps=40.6u ; input pair, low overdrive at code 7
xm1b dummy dummy t1n vss sg13_lv_nmos w=20u l=0.25u ad=6p as=6p pd=40.6u ps=40.6u ; input pair, low overdrive at code 7
xm1c a1 a1 vdd vdd sg13_lv_pmos w=40u l=0.25u ad=12p as=12p pd=80.6u ps=80.6u ; mirror load
xm1d dummy a1 vdd vdd sg13_lv_pmos w=40u l=0.25u ad=12p as=12p pd=80.6u ps=80.6u ; mirror load

* dummy holder, pmos half
xmt1p0 t1p icp_ref vdd vdd sg13_lv_pmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u ; 62.5 uA, base group
xmt1p1 t1p gp1 vdd vdd sg13_lv_pmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u m=1 ; 62.5 uA, code group c0
xmt1p2 t1p gp2 vdd vdd sg13_lv_pmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u m=2 ; 125 uA, code group c1
xmt1p3 t1p gp3 vdd vdd sg13_lv_pmos w=20u l=0.5u ad=6p as=6p pd=40.6u ps=40.6u m=4 ; 250 uA, code group c2
xm1e b1 vtune t1p vdd sg13_lv_pmos w=40u l=0.25u ad=12p as=12p pd=80.6u ps=80.6u ; input pair, low overdrive at code 7
xm1f dummy dummy t1p vdd sg13_lv_pmos w=40u l=0.25u ad=12p as=12p pd=80.6u ps=80.6u ; input pair, low overdrive at code 7
xm1g b1 b1 vss vss sg13_lv_nmos w=10u l=0.25u ad=3p as=3p pd=20.6u ps=20.6u ; mirror load
xm1h dummy b1 vss vss sg13_lv_nmos w=10u l=0.25u ad=3p as=3p pd=20.6u ps=20.6u ; mirror load
xcd dummy vss cap_cmim w=36.5u l=36.5u ; 2 pF holds the dummy through a pulse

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
xcc vbn_cp vss cap_cmim w=52u l=52u ; 4 pF dominant pole, over twenty times the gate load of group c2

.ends charge_pump
