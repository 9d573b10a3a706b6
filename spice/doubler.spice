* Regenerative frequency doubler
.subckt doubler vcc vss ip in qp qn vbn outp outn

* input coupling
xcouple_ip ip base_ip cap_cmim w=28u l=28u ; 1.18 pF, passes 90 % of the ring swing into the bases and their wire
xcouple_in in base_in cap_cmim w=28u l=28u ; matches xcouple_ip
xcouple_qp qp base_qp cap_cmim w=28u l=28u ; matches xcouple_ip
xcouple_qn qn base_qn cap_cmim w=28u l=28u ; matches xcouple_ip


* common input bias
* One reference feeds all four bases, so the ring's output offsets never reach the tails.
xbias_ip reference base_ip vss rppd w=0.5u l=1.9u ; 1 kohm, 1.2 ns with the coupling cap, settled early in a short run
xbias_in reference base_in vss rppd w=0.5u l=1.9u ; matches xbias_ip
xbias_qp reference base_qp vss rppd w=0.5u l=1.9u ; matches xbias_ip
xbias_qn reference base_qn vss rppd w=0.5u l=1.9u ; matches xbias_ip
xreference_load vcc reference vss rppd w=0.5u l=5.8u ; 3 kohm, bases 0.15 V below vcc
xreference_tail reference vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=1 ; one unit, 50 uA
xreference_hold reference vss cap_cmim w=25u l=25u ; 0.94 pF, shorts the bases' 2f current

* I pair, 2f on outp
xqip_1 collector_ip base_ip outp vss npn13G2 Nx=1 ; 32 units a side in two common-centroid rows, twice the area of 16, so the offset falls by the square root of 2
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
xqip_17 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_18 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_19 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_20 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_21 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_22 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_23 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_24 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_25 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_26 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_27 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_28 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_29 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_30 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_31 collector_ip base_ip outp vss npn13G2 Nx=1
xqip_32 collector_ip base_ip outp vss npn13G2 Nx=1
xqin_1 collector_in base_in outp vss npn13G2 Nx=1 ; 32 units a side, matches xqip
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
xqin_17 collector_in base_in outp vss npn13G2 Nx=1
xqin_18 collector_in base_in outp vss npn13G2 Nx=1
xqin_19 collector_in base_in outp vss npn13G2 Nx=1
xqin_20 collector_in base_in outp vss npn13G2 Nx=1
xqin_21 collector_in base_in outp vss npn13G2 Nx=1
xqin_22 collector_in base_in outp vss npn13G2 Nx=1
xqin_23 collector_in base_in outp vss npn13G2 Nx=1
xqin_24 collector_in base_in outp vss npn13G2 Nx=1
xqin_25 collector_in base_in outp vss npn13G2 Nx=1
xqin_26 collector_in base_in outp vss npn13G2 Nx=1
xqin_27 collector_in base_in outp vss npn13G2 Nx=1
xqin_28 collector_in base_in outp vss npn13G2 Nx=1
xqin_29 collector_in base_in outp vss npn13G2 Nx=1
xqin_30 collector_in base_in outp vss npn13G2 Nx=1
xqin_31 collector_in base_in outp vss npn13G2 Nx=1
xqin_32 collector_in base_in outp vss npn13G2 Nx=1
xtail_i outp vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=20 ; 1 mA, tail slews faster than the ring phase falls

* I loads and latch
xload_ip vcc collector_ip vss rppd w=2u l=1.4u ; about 200 ohm, keeps the pair out of saturation
xload_in vcc collector_in vss rppd w=2u l=1.4u ; matches xload_ip
xlatch_ip_1 collector_ip collector_in latch_i vss npn13G2 Nx=1 ; 8 units a side, a quarter of the pair, regenerates without overriding it
xlatch_ip_2 collector_ip collector_in latch_i vss npn13G2 Nx=1
xlatch_ip_3 collector_ip collector_in latch_i vss npn13G2 Nx=1
xlatch_ip_4 collector_ip collector_in latch_i vss npn13G2 Nx=1
xlatch_ip_5 collector_ip collector_in latch_i vss npn13G2 Nx=1
xlatch_ip_6 collector_ip collector_in latch_i vss npn13G2 Nx=1
xlatch_ip_7 collector_ip collector_in latch_i vss npn13G2 Nx=1
xlatch_ip_8 collector_ip collector_in latch_i vss npn13G2 Nx=1
xlatch_in_1 collector_in collector_ip latch_i vss npn13G2 Nx=1 ; matches the other side
xlatch_in_2 collector_in collector_ip latch_i vss npn13G2 Nx=1
xlatch_in_3 collector_in collector_ip latch_i vss npn13G2 Nx=1
xlatch_in_4 collector_in collector_ip latch_i vss npn13G2 Nx=1
xlatch_in_5 collector_in collector_ip latch_i vss npn13G2 Nx=1
xlatch_in_6 collector_in collector_ip latch_i vss npn13G2 Nx=1
xlatch_in_7 collector_in collector_ip latch_i vss npn13G2 Nx=1
xlatch_in_8 collector_in collector_ip latch_i vss npn13G2 Nx=1
xtail_latch_i latch_i vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=5 ; 0.25 mA, a quarter of the pair current

* Q pair, 2f on outn
xqqp_1 collector_qp base_qp outn vss npn13G2 Nx=1 ; 32 units a side in two common-centroid rows, twice the area of 16, so the offset falls by the square root of 2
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
xqqp_17 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_18 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_19 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_20 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_21 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_22 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_23 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_24 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_25 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_26 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_27 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_28 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_29 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_30 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_31 collector_qp base_qp outn vss npn13G2 Nx=1
xqqp_32 collector_qp base_qp outn vss npn13G2 Nx=1
xqqn_1 collector_qn base_qn outn vss npn13G2 Nx=1 ; 32 units a side, matches xqqp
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
xqqn_17 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_18 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_19 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_20 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_21 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_22 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_23 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_24 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_25 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_26 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_27 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_28 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_29 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_30 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_31 collector_qn base_qn outn vss npn13G2 Nx=1
xqqn_32 collector_qn base_qn outn vss npn13G2 Nx=1
xtail_q outn vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=20 ; 1 mA, tail slews faster than the ring phase falls

* Q loads and latch
xload_qp vcc collector_qp vss rppd w=2u l=1.4u ; about 200 ohm, keeps the pair out of saturation
xload_qn vcc collector_qn vss rppd w=2u l=1.4u ; matches xload_qp
xlatch_qp_1 collector_qp collector_qn latch_q vss npn13G2 Nx=1 ; 8 units a side, a quarter of the pair, regenerates without overriding it
xlatch_qp_2 collector_qp collector_qn latch_q vss npn13G2 Nx=1
xlatch_qp_3 collector_qp collector_qn latch_q vss npn13G2 Nx=1
xlatch_qp_4 collector_qp collector_qn latch_q vss npn13G2 Nx=1
xlatch_qp_5 collector_qp collector_qn latch_q vss npn13G2 Nx=1
xlatch_qp_6 collector_qp collector_qn latch_q vss npn13G2 Nx=1
xlatch_qp_7 collector_qp collector_qn latch_q vss npn13G2 Nx=1
xlatch_qp_8 collector_qp collector_qn latch_q vss npn13G2 Nx=1
xlatch_qn_1 collector_qn collector_qp latch_q vss npn13G2 Nx=1 ; matches the other side
xlatch_qn_2 collector_qn collector_qp latch_q vss npn13G2 Nx=1
xlatch_qn_3 collector_qn collector_qp latch_q vss npn13G2 Nx=1
xlatch_qn_4 collector_qn collector_qp latch_q vss npn13G2 Nx=1
xlatch_qn_5 collector_qn collector_qp latch_q vss npn13G2 Nx=1
xlatch_qn_6 collector_qn collector_qp latch_q vss npn13G2 Nx=1
xlatch_qn_7 collector_qn collector_qp latch_q vss npn13G2 Nx=1
xlatch_qn_8 collector_qn collector_qp latch_q vss npn13G2 Nx=1
xtail_latch_q latch_q vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=5 ; 0.25 mA, a quarter of the pair current

.ends doubler
