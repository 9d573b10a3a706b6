* TSPC phase-frequency detector
.subckt pfd vdd vss ref div pump_en up upb dn dnb

* reference side flip-flop
xmp1r n1ra ref vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; precharge
xmp2r n1r rst n1ra vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; series with precharge
xmn1r n1r rst vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; fast reset discharge
xmp3r n2r n1r vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; clears n2 on reset
xmn2r n2r ref n2ra vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; evaluate on clock rise
xmn3r n2ra n1r vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; evaluate while armed

* divider side flip-flop
xmp1d n1da div vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as reference side
xmp2d n1d rst n1da vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as reference side
xmn1d n1d rst vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as reference side
xmp3d n2d n1d vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; same as reference side
xmn2d n2d div n2da vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as reference side
xmn3d n2da n1d vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as reference side

* flip-flop outputs
xmpar upi n2r vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; drives nand and one stage
xmnar upi n2r vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; drives nand and one stage
xmpad dni n2d vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as up side
xmnad dni n2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; same as up side

* output drivers
* Every output leaves a large inverter, so each switch gate reaches its rail
* inside the reset pulse. The true path has a pass gate in its second stage to
* give it the same depth as the complement path.
xmpc2up upc2 upi vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; second stage
xmnc2up upc2 upi vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; second stage
xmpc3up upc3 upc2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; taper towards switch gates
xmnc3up upc3 upc2 vss vss sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; taper towards switch gates
xmpc4up upb upc3 vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; eight switch gates
xmnc4up upb upc3 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; eight switch gates
xmpgup upt2 vss upi vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.42p as=0.42p pd=3.4u ps=3.4u ; sized for equal up and dn charge
xmngup upt2 vdd upi vss sg13_lv_nmos w=0.7u l=0.13u ad=0.21p as=0.21p pd=2u ps=2u ; sized for equal up and dn charge
xmpt3up upt3 upt2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; taper towards switch gates
xmnt3up upt3 upt2 vss vss sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; taper towards switch gates
xmpt4up up upt3 vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; eight switch gates
xmnt4up up upt3 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; eight switch gates
xmpc2dn dnc2 dni vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; same as up side
xmnc2dn dnc2 dni vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; same as up side
xmpc3dn dnc3 dnc2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as up side
xmnc3dn dnc3 dnc2 vss vss sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; same as up side
xmpc4dn dnb dnc3 vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; same as up side
xmnc4dn dnb dnc3 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as up side
xmpgdn dnt2 vss dni vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.42p as=0.42p pd=3.4u ps=3.4u ; same as up side
xmngdn dnt2 vdd dni vss sg13_lv_nmos w=0.7u l=0.13u ad=0.21p as=0.21p pd=2u ps=2u ; same as up side
xmpt3dn dnt3 dnt2 vdd vdd sg13_lv_pmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as up side
xmnt3dn dnt3 dnt2 vss vss sg13_lv_nmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; same as up side
xmpt4dn dn dnt3 vdd vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; same as up side
xmnt4dn dn dnt3 vss vss sg13_lv_nmos w=6u l=0.13u ad=1.8p as=1.8p pd=12.6u ps=12.6u ; same as up side

* reset gate
xmpg1 rna n2r vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; nor of the inverted outputs
xmpg2 rn n2d rna vdd sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; nor of the inverted outputs
xmpg3 rnb n2d vdd vdd sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; mirrored stack for equal delay in either order
xmpg4 rn n2r rnb vdd sg13_lv_pmos w=3u l=0.13u ad=0.9p as=0.9p pd=6.6u ps=6.6u ; mirrored stack for equal delay in either order
xmng1 rn n2r vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; nor of the inverted outputs
xmng2 rn n2d vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; nor of the inverted outputs

* reset delay
* The weak first inverter holds both outputs high for about 165 ps at every
* edge. A pulse of 130 ps also removes the dead zone, but the output drivers
* then do not settle and the gain near lock rises to twice its nominal value.
xmpd1 rd rn vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; delay stage
xmnd1 rd rn vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; delay stage

* reset driver, with pump_en
* A nand in place of the last inverter, so pump_en low holds both flip-flops in reset
* and keeps up and dn low during a band search.
xmpd2 rst rd vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; drives both resets
xmpen rst pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; static hold, small load on rst
xmnd2 rst rd rst_stack vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; twice the inverter, two in series
xmnen rst_stack pump_en vss vss sg13_lv_nmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; twice the inverter, two in series

.ends pfd
