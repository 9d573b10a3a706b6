* Current-steering charge pump, Icp = 12.5 uA x (143/56 + code)
* Every unit source and sink stays biased at every code: a disabled group only
* steers its current into the dummy, which the holder keeps at vtune, so a code
* change moves no charge onto a bias line.
.subckt charge_pump vdd vss up upb dn dnb c0 c1 c2 icp_ref vtune

* reference mirror
* Every pmos on icp_ref is drawn from 8u/3u fingers. The kit's pmos model loses
* most of its current above about 16u a finger, so no finger is wider than 10u.
xmref icp_ref icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=28 ; four units, sinks the bias's 50 uA

* code inverters
xmpc0 c0b c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc0 c0b c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic
xmpc1 c1b c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc1 c1b c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic
xmpc2 c2b c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmnc2 c2b c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic

* switch gate drivers
* Each pair of switches makes before it breaks: the pmos lines fall fast and
* rise slowly, the nmos lines rise fast and fall slowly, so the switch that
* turns on conducts before its partner turns off. Driven straight through the
* pass gates, the lock run at the slow corner carried -4.0 fC a cycle at 0.6 V
* and a code step put 22.6 ps of phase on vtune; with these drivers -0.44 fC and
* 2.3 ps (hand runs of the pump bench with four base units).
xmpua upa up vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; slow rise
xmnua upa up vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; fast fall, output switches on
xmpud upd upb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; slow rise
xmnud upd upb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; fast fall, dummy switches on
xmpda dna dnb vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; fast rise, output switches on
xmnda dna dnb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; slow fall
xmpdd dnd dn vdd vdd sg13_lv_pmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; fast rise, dummy switches on
xmndd dnd dn vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; slow fall

* switch gates of the base group
* The base group passes its gates through the same pass gates as the code
* groups, held on, so that every group switches with the same delay.
xmua0n ug0 vdd upa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units' pass gate
xmua0p ug0 vss upa vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units' pass gate
xmua0o ug0 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; held off, matches the code groups' load
xmub0n ud0 vdd upd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units' pass gate
xmub0p ud0 vss upd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units' pass gate
xmub0o ud0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; held off, matches the code groups' load
xmda0n dg0 vdd dna vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units' pass gate
xmda0p dg0 vss dna vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units' pass gate
xmda0o dg0 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; held off, matches the code groups' load
xmdb0n dd0 vdd dnd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units' pass gate
xmdb0p dd0 vss dnd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units' pass gate
xmdb0o dd0 vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; held off, matches the code groups' load

* switch gates of the code groups
* A disabled group keeps its source and sink biased and steers their current
* through its dummy switches, so a code change moves no charge onto icp_ref or
* vbn_cp and no node floats. Only these gates follow the code bits.
xmua1n ug1 c0 upa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; one unit
xmua1p ug1 c0b upa vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit
xmua1o ug1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmub1n ud1 c0 upd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; one unit
xmub1p ud1 c0b upd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit
xmub1o ud1 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmda1n dg1 c0 dna vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; one unit
xmda1p dg1 c0b dna vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit
xmda1o dg1 c0b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmdb1n dd1 c0 dnd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; one unit
xmdb1p dd1 c0b dnd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; one unit
xmdb1o dd1 c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on

xmua2n ug2 c1 upa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units
xmua2p ug2 c1b upa vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmua2o ug2 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmub2n ud2 c1 upd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units
xmub2p ud2 c1b upd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmub2o ud2 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmda2n dg2 c1 dna vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units
xmda2p dg2 c1b dna vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmda2o dg2 c1b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmdb2n dd2 c1 dnd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=2 ; two units
xmdb2p dd2 c1b dnd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=2 ; two units
xmdb2o dd2 c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on

xmua3n ug3 c2 upa vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=4 ; four units
xmua3p ug3 c2b upa vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmua3o ug3 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmub3n ud3 c2 upd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=4 ; four units
xmub3p ud3 c2b upd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmub3o ud3 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on
xmda3n dg3 c2 dna vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=4 ; four units
xmda3p dg3 c2b dna vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmda3o dg3 c2b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; output switch off
xmdb3n dd3 c2 dnd vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u m=4 ; four units
xmdb3p dd3 c2b dnd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u m=4 ; four units
xmdb3o dd3 c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; dummy switch on

* base group, 31.9 uA
* 17 source fingers and a seven-eighths one, 143/56 of a unit, so that every
* tabled crossover lies between 3.3 and 4.4 MHz with 55 degrees with the ring's
* tuning gain of up to 1.8 GHz/V. Two units left the fast corner at 3.1 MHz at
* N = 32, three at 4.7 MHz, and 17/7 or 18/7 of a unit left one case each short.
* While up or dn crosses over, the source charges its drain node, and that
* charge comes back through the switch over a few hundred ps. A cap on each
* drain spread it over nanoseconds and cut the charge curve's departure, but
* held charge for six to seven cycles (design notes, Pump of 12.5 uA units),
* so the drains carry only their devices.
xmsp0 p0 icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=17 ; seven fingers a unit; its drain sits at 0.65 V with vtune at 0.3 V and 0.93 V at 0.9 V (slow, code 7), 0.21 V under 1.14 V and still saturated, so Icp stays within 3 %
xmsp0b p0 icp_ref vdd vdd sg13_lv_pmos w=7u l=3u ad=2.1p as=2.1p pd=14.6u ps=14.6u ; the seven-eighths finger
xmup0 vtune ug0 p0 vdd sg13_lv_pmos w=1.915u l=0.13u ad=0.57p as=0.57p pd=4.43u ps=4.43u m=2 ; 1.5u a unit, switch charge small against Icp; on, it follows with 0.35 V across it at vtune 0.3 V and is a 30 mV switch at 0.9 V
xmud0 dummy ud0 p0 vdd sg13_lv_pmos w=1.915u l=0.13u ad=0.57p as=0.57p pd=4.43u ps=4.43u m=2 ; same as output switch
xmdn0 vtune dg0 n0 vss sg13_lv_nmos w=1.915u l=0.13u ad=0.57p as=0.57p pd=4.43u ps=4.43u m=2 ; same width as pmos switch; on, a 15 mV switch at vtune 0.3 V, a follower with 0.36 V across it at 0.9 V
xmdd0 dummy dd0 n0 vss sg13_lv_nmos w=1.915u l=0.13u ad=0.57p as=0.57p pd=4.43u ps=4.43u m=2 ; same as output switch
xmsn0 n0 vbn_cp vss vss sg13_lv_nmos w=7.66u l=3u ad=2.3p as=2.3p pd=16u ps=16u m=2 ; 143/56 of a unit's w=6u; long, loads the dummy less; its drain sits at 0.28 V with vtune at 0.3 V and 0.54 V at 0.9 V (slow, code 7), saturated at both

* code group c0, 12.5 uA
xmsp1 p1 icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=7 ; one unit
xmup1 vtune ug1 p1 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u ; one unit
xmud1 dummy ud1 p1 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u ; one unit
xmdn1 vtune dg1 n1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u ; one unit
xmdd1 dummy dd1 n1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u ; one unit
xmsn1 n1 vbn_cp vss vss sg13_lv_nmos w=6u l=3u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; one unit

* code group c1, 25 uA
xmsp2 p2 icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=14 ; two units
xmup2 vtune ug2 p2 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=2 ; two units
xmud2 dummy ud2 p2 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=2 ; two units
xmdn2 vtune dg2 n2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=2 ; two units
xmdd2 dummy dd2 n2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=2 ; two units
xmsn2 n2 vbn_cp vss vss sg13_lv_nmos w=6u l=3u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=2 ; two units

* code group c2, 50 uA
xmsp3 p3 icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=28 ; four units
xmup3 vtune ug3 p3 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=4 ; four units
xmud3 dummy ud3 p3 vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=4 ; four units
xmdn3 vtune dg3 n3 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=4 ; four units
xmdd3 dummy dd3 n3 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u m=4 ; four units
xmsn3 n3 vbn_cp vss vss sg13_lv_nmos w=6u l=3u ad=1.8p as=1.8p pd=12.6u ps=12.6u m=4 ; four units

* replica unit
* The replica carries one unit with both switches on, and its amplifier sets
* vbn_cp so that rep sits at vtune. The resistor to the dummy sets rep near
* 50 kohm, which keeps the rep pole far above the loop's crossover. It carries
* the amplifier's offset over 50 kohm, about 0.2 % of a unit per mV.
xmrsp rp icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=7 ; same as unit source
xmrup rep vss rp vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u ; same as unit switch, on
xmrdn rep vdd rn vss sg13_lv_nmos w=1.5u l=0.13u ad=0.45p as=0.45p pd=3.6u ps=3.6u ; same as unit switch, on
xmrsn rn vbn_cp vss vss sg13_lv_nmos w=6u l=3u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as unit sink
xrrep rep dummy vss rppd w=0.5u l=96u ; 50 kohm, rppd for a flat crossover over temperature

* holder and cascode bias
xmbp vbh icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=7 ; 12.5 uA
xmbn vbh vbh vss vss sg13_lv_nmos w=6u l=3u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as unit sink
xmcpn vcp vbh vss vss sg13_lv_nmos w=6u l=3u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; 12.5 uA
xmcpd vcp vcp vdd vdd sg13_lv_pmos w=8u l=2u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; top sources keep about 0.2 V
xmcnp vcn icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=7 ; 12.5 uA
xmcnd vcn vcn vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; mirror vds near 0.2 V

* dummy holder, input pairs
* Each tail keeps 100 mV of saturation margin only at its own end of the
* window, the nmos tail near 0.9 V and the pmos tail near 0.3 V. At the other
* end that tail leaves saturation and its pair turns off.
xmhtn htn vbh vss vss sg13_lv_nmos w=6u l=3u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; 12.5 uA; its drain sits at 0.59 V with vtune at 0.9 V, and at 0.1 V with vtune at 0.3 V, where its pair is off
xmhna fa vtune htn vss sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; moderate inversion for tail headroom
xmhnb fb dummy htn vss sg13_lv_nmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; same as xmhna
xmhtp htp icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=6 ; about 11 uA; 0.37 V across it with vtune at 0.3 V, and none at 0.9 V, where its pair is off
xmhpa ga vtune htp vdd sg13_lv_pmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=2 ; moderate inversion for tail headroom
xmhpb gb dummy htp vdd sg13_lv_pmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=2 ; same as xmhpa

* dummy holder, folded cascode
xmhsa fa icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=9 ; about 16 uA, more than the nmos pair's whole tail
xmhsb fb icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=9 ; same as xmhsa
xmhca hx vcp fa vdd sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=4 ; short, cascode only
xmhcb hm vcp fb vdd sg13_lv_pmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=4 ; same as xmhca
xmhda hx vcn ga vss sg13_lv_nmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=2 ; short, cascode only
xmhdb hm vcn gb vss sg13_lv_nmos w=8u l=0.5u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=2 ; same as xmhda
xmhma ga hm vss vss sg13_lv_nmos w=3u l=6u ad=0.9p as=0.9p pd=6.6u ps=6.6u m=4 ; long, little DIBL between unequal drains
xmhmb gb hm vss vss sg13_lv_nmos w=3u l=6u ad=0.9p as=0.9p pd=6.6u ps=6.6u m=4 ; same as xmhma

* dummy holder, output
* A class A source with an nmos sink. The output sources the source's whole
* current, more than 1.25 Icp at code 7, and sinks as much as its gate asks.
xmhos dummy icp_ref vdd vdd sg13_lv_pmos w=8u l=1u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=40 ; L of 1u, about 200 uA at typical, 165 uA at the least
xmhon dummy hx vss vss sg13_lv_nmos w=10u l=0.5u ad=3p as=3p pd=20.6u ps=20.6u m=2 ; gate near 0.4 V keeps the nmos cascodes saturated
xhrz hx hz vss rppd w=1u l=6u ; 1.5 kohm, puts the Miller zero in the left half plane
xhcc hz dummy cap_cmim w=36.5u l=36.5u ; 2 pF Miller, holder crossover 5 to 20 MHz
xcd dummy vss cap_cmim w=36.5u l=36.5u ; 2 pF holds the dummy through a pulse

* replica amplifier, nmos half
* Both halves fold their currents through mirrors into vbn_cp, because a
* plain five-transistor output cannot pull the sink gates low with vtune at
* 0.9 V. The nmos half works alone near 0.9 V and the pmos half near 0.3 V.
xmt2n t2n vbh vss vss sg13_lv_nmos w=4u l=3u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; about 4 uA; 0.33 V on its drain with vtune at 0.9 V, 20 mV at 0.3 V, where its half is off
xm2a a2 rep t2n vss sg13_lv_nmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; input pair
xm2b a2b vtune t2n vss sg13_lv_nmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; input pair
xm2c a2 a2 vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; diode load
xm2d a2b a2b vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; diode load
xm2e vbn_cp a2 vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; sources rep side current
xm2f e2 a2b vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; turns vtune side current
xm2g e2 e2 vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; turning mirror
xm2h vbn_cp e2 vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; sinks vtune side current

* replica amplifier, pmos half
xmt2p t2p icp_ref vdd vdd sg13_lv_pmos w=8u l=3u ad=2.4p as=2.4p pd=16.6u ps=16.6u m=2 ; about 4 uA; 0.25 V across it with vtune at 0.3 V, none at 0.9 V, where its half is off
xm2i b2 rep t2p vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; input pair
xm2j b2b vtune t2p vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; input pair
xm2k b2 b2 vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; diode load
xm2l b2b b2b vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; diode load
xm2m vbn_cp b2 vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; sinks rep side current
xm2n f2 b2b vss vss sg13_lv_nmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; turns vtune side current
xm2o f2 f2 vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; turning mirror
xm2p vbn_cp f2 vdd vdd sg13_lv_pmos w=2u l=2u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; sources vtune side current
xcc vbn_cp vss cap_cmim w=58u l=58u ; 5 pF dominant pole, crossover a quarter of the mirror poles or less

.ends charge_pump
