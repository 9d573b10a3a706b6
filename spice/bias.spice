* Gurix bias
.subckt bias vcc vdd vss en vbn icp_ref

* enable inverter
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; vdd domain only, drives switch gates
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; half the pmos for a mid-rail trip

* level shifter to vcc
xshift_n1 enb_hv en vss vss sg13_hv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; overpowers the pmos at vdd 1.14 V
xshift_n2 en_hv enb vss vss sg13_hv_nmos w=2u l=0.5u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; overpowers the pmos at vdd 1.14 V
xshift_p1 enb_hv en_hv vcc vcc sg13_hv_pmos w=0.5u l=1u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak latch load
xshift_p2 en_hv enb_hv vcc vcc sg13_hv_pmos w=0.5u l=1u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; weak latch load

* ptat core
* The 1:8 pair is written out as 2 and 16 unit instances because the kit's
* HBT mismatch is one spread per instance whatever its size.
xq1_1 base base vss vss npn13G2 Nx=1 ; unit device, 25 uA each
xq1_2 base base vss vss npn13G2 Nx=1 ; unit device, 25 uA each
xq2_1 collector base emitter vss npn13G2 Nx=1 ; eight times the area of q1
xq2_2 collector base emitter vss npn13G2 Nx=1
xq2_3 collector base emitter vss npn13G2 Nx=1
xq2_4 collector base emitter vss npn13G2 Nx=1
xq2_5 collector base emitter vss npn13G2 Nx=1
xq2_6 collector base emitter vss npn13G2 Nx=1
xq2_7 collector base emitter vss npn13G2 Nx=1
xq2_8 collector base emitter vss npn13G2 Nx=1
xq2_9 collector base emitter vss npn13G2 Nx=1
xq2_10 collector base emitter vss npn13G2 Nx=1
xq2_11 collector base emitter vss npn13G2 Nx=1
xq2_12 collector base emitter vss npn13G2 Nx=1
xq2_13 collector base emitter vss npn13G2 Nx=1
xq2_14 collector base emitter vss npn13G2 Nx=1
xq2_15 collector base emitter vss npn13G2 Nx=1
xq2_16 collector base emitter vss npn13G2 Nx=1
xptat emitter vss vss rppd w=2u l=8.0u ; VT ln 8 over about 1 kohm, trimmed for 50 uA in the unit tail at 25 C
xmirror_p2 gate gate vcc vcc sg13_hv_pmos w=4u l=1u m=16 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 3.1 uA a unit, low overdrive for vbn headroom at 125 C
xmirror_p1 base gate vcc vcc sg13_hv_pmos w=4u l=1u m=16 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 50 uA, equal to p2

* Keep q2's collector off the pmos diode while the bias is off, because that
* node floats near vcc then and would put more than 1.6 V across q2.
xisolate gate en_hv collector vss sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; switch in triode when on, gate at vcc

* vbn master
xmirror_p3 vbn gate vcc vcc sg13_hv_pmos w=4u l=1u m=64 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 200 uA, 0.2 V across it at the slow corner
xmaster master_drain vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=4 ; four unit tails, same geometry as every tail on vbn

* Drop the master's drain about 0.45 V below its gate, into the middle of the 0.25 to 0.8 V
* at which the tails on vbn sit, so the unit keeps 90 % of the master's current at 0.25 V.
xlevel vbn master_drain vss rppd w=1u l=7u ; 1.8 kohm
xdecouple vbn vss cap_cmim w=57u l=57u ; 4.9 pF, holds vbn against tail kickback

* vbe over r
xmirror_p9 vbe gate vcc vcc sg13_hv_pmos w=4u l=1u m=24 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; 75 uA, keeps q3 on at -40 C
xq3_1 vbe vbe vss vss npn13G2 Nx=1 ; diode of 16 units, the q3 to q4 ratio sets icp_ref
xq3_2 vbe vbe vss vss npn13G2 Nx=1
xq3_3 vbe vbe vss vss npn13G2 Nx=1
xq3_4 vbe vbe vss vss npn13G2 Nx=1
xq3_5 vbe vbe vss vss npn13G2 Nx=1
xq3_6 vbe vbe vss vss npn13G2 Nx=1
xq3_7 vbe vbe vss vss npn13G2 Nx=1
xq3_8 vbe vbe vss vss npn13G2 Nx=1
xq3_9 vbe vbe vss vss npn13G2 Nx=1
xq3_10 vbe vbe vss vss npn13G2 Nx=1
xq3_11 vbe vbe vss vss npn13G2 Nx=1
xq3_12 vbe vbe vss vss npn13G2 Nx=1
xq3_13 vbe vbe vss vss npn13G2 Nx=1
xq3_14 vbe vbe vss vss npn13G2 Nx=1
xq3_15 vbe vbe vss vss npn13G2 Nx=1
xq3_16 vbe vbe vss vss npn13G2 Nx=1
xctat vbe vss vss rppd w=0.5u l=41u ; vbe over 21 kohm, 33 uA at 25 C
xq4_1 sum vbe vss vss npn13G2 Nx=1 ; copies q3, takes 75 uA less vbe over r
xq4_2 sum vbe vss vss npn13G2 Nx=1
xq4_3 sum vbe vss vss npn13G2 Nx=1
xq4_4 sum vbe vss vss npn13G2 Nx=1
xq4_5 sum vbe vss vss npn13G2 Nx=1
xq4_6 sum vbe vss vss npn13G2 Nx=1
xq4_7 sum vbe vss vss npn13G2 Nx=1
xq4_8 sum vbe vss vss npn13G2 Nx=1
xq4_9 sum vbe vss vss npn13G2 Nx=1
xq4_10 sum vbe vss vss npn13G2 Nx=1
xq4_11 sum vbe vss vss npn13G2 Nx=1
xq4_12 sum vbe vss vss npn13G2 Nx=1
xq4_13 sum vbe vss vss npn13G2 Nx=1
xq4_14 sum vbe vss vss npn13G2 Nx=1
xq4_15 sum vbe vss vss npn13G2 Nx=1
xq4_16 sum vbe vss vss npn13G2 Nx=1

* pump reference
xmirror_p4 sum gate vcc vcc sg13_hv_pmos w=4u l=1u m=29 ad=1.2p as=1.2p pd=8.6u ps=8.6u ; five units above p9 leave a 16 uA ptat share
xmirror_p5 sum gate vcc vcc sg13_hv_pmos w=2.2u l=1u ad=0.66p as=0.66p pd=5u ps=5u ; trim finger, flattens icp_ref over temperature
xsum sum sum vss vss sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u ; long for output resistance, keeps q4 near 1 V
xreference icp_ref sum vss vss sg13_hv_nmos w=10u l=2u ad=3p as=3p pd=20.6u ps=20.6u ; 1:1 copy into the pump diode

* start-up
xstart_pull start enb vdd vdd sg13_hv_pmos w=1u l=2u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; 2 uA, a unit tail on vbn overrides it
xstart_sense start vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; unit tail, wins once vbn is up
xstart_kick gate start vss vss sg13_hv_nmos w=2u l=1u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; tens of uA into the mirror

* off switches
xoff_base base enb vss vss sg13_hv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; holds the core at zero current
xoff_vbn vbn enb vss vss sg13_hv_nmos w=4u l=0.5u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; empties the 10 pF of vbn in tens of ns
xoff_sum sum enb vss vss sg13_hv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; leakage only, icp_ref to zero
xoff_start start enb vss vss sg13_hv_nmos w=1u l=0.5u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; keeps the kick off while disabled
.ends bias
