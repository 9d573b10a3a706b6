* Forwarded-clock buffer
.subckt fwd_buffer vcc vss inp inn vbn outp outn

* input coupling
xcouple_p base_p inp cap_cmim w=15u l=15u ; 337 fF, five times the base load
xcouple_n base_n inn cap_cmim w=15u l=15u ; matches xcouple_p
xplate_p inp vss cparasitic c=15f ; bottom-plate estimate
xplate_n inn vss cparasitic c=15f ; bottom-plate estimate

* input bias
xbias_p reference base_p vss rppd w=0.5u l=3.8u ; 2 kohm, under 1 ns recovery from start-up
xbias_n reference base_n vss rppd w=0.5u l=3.8u ; matches xbias_p
xreference_load vcc reference vss rppd w=0.5u l=5.8u ; 3 kohm, bases 0.15 V below vcc
xreference_tail reference vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=1 ; one unit, 50 uA

* stage 1
* Keep both stages' collectors light, so the gain at 6.4 GHz stays near the gain at 3.2 GHz. With 16 and 8 units
* a side the buffer passed the 3.2 GHz part of the doubler output 1.9 times as strongly as the 6.4 GHz carrier,
* which turned an offset of the doubler's Q pair into 2.4 times the alternation of the same offset on the I pair.
xq1p_1 stage1_n base_p tail1 vss npn13G2 Nx=1 ; 4 units a side keep stage 1 fast, its offset stops at the coupling
xq1p_2 stage1_n base_p tail1 vss npn13G2 Nx=1
xq1p_3 stage1_n base_p tail1 vss npn13G2 Nx=1
xq1p_4 stage1_n base_p tail1 vss npn13G2 Nx=1
xq1n_1 stage1_p base_n tail1 vss npn13G2 Nx=1 ; 4 units a side
xq1n_2 stage1_p base_n tail1 vss npn13G2 Nx=1
xq1n_3 stage1_p base_n tail1 vss npn13G2 Nx=1
xq1n_4 stage1_p base_n tail1 vss npn13G2 Nx=1
xtail1 tail1 vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=30 ; 1.5 mA, more current loads the doubler with base charge
xload1_p vcc stage1_p vss rppd w=2u l=2.0u ; about 290 ohm, gain for 0.4 V out of 58 mV of 2f at -40 C
xload1_n vcc stage1_n vss rppd w=2u l=2.0u ; matches xload1_p

* coupling to stage 2
* Stage 1 drives stage 2 through capacitors because its own offset, up to 30 mV at its output against a 2f swing of
* 0.19 V, moved the duty by 7 %. The bases take the mean of both stage 1 outputs, where that offset cancels.
xcouple2_p stage1_p base2_p cap_cmim w=20u l=20u ; 0.6 pF, many times the two bases
xcouple2_n stage1_n base2_n cap_cmim w=20u l=20u ; matches xcouple2_p
xplate2_p stage1_p vss cparasitic c=27f ; bottom-plate estimate, 4.5 % of the cap
xplate2_n stage1_n vss cparasitic c=27f ; bottom-plate estimate
xmean_p stage1_p mean1 vss rppd w=0.5u l=7.6u ; 4 kohm, 14 times the stage 1 load, costs 7 % of its gain
xmean_n stage1_n mean1 vss rppd w=0.5u l=7.6u ; matches xmean_p
xbias2_p mean1 base2_p vss rppd w=0.5u l=1.9u ; 1 kohm, 0.7 ns with the coupling cap for a differential offset
xbias2_n mean1 base2_n vss rppd w=0.5u l=1.9u ; matches xbias2_p

* stage 2
xq2p_1 stage2_n base2_p tail2 vss npn13G2 Nx=1 ; 2 units a side, least collector load
xq2p_2 stage2_n base2_p tail2 vss npn13G2 Nx=1
xq2n_1 stage2_p base2_n tail2 vss npn13G2 Nx=1 ; unit device
xq2n_2 stage2_p base2_n tail2 vss npn13G2 Nx=1
xtail2 tail2 vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=15 ; 0.75 mA
xload2_p vcc stage2_p vss rppd w=2u l=4.35u ; about 600 ohm, gain for 0.4 V of swing at -40 C
xload2_n vcc stage2_n vss rppd w=2u l=4.35u ; matches xload2_p

* output followers
xqfollow_p_1 vcc stage2_p outp vss npn13G2 Nx=1 ; two units, light load on stage 2
xqfollow_p_2 vcc stage2_p outp vss npn13G2 Nx=1
xqfollow_n_1 vcc stage2_n outn vss npn13G2 Nx=1 ; matches qfollow_p
xqfollow_n_2 vcc stage2_n outn vss npn13G2 Nx=1
xtail_follow_p outp vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=25 ; 1.25 mA, the falling edge into the link input is slew-limited at 0.75 mA
xtail_follow_n outn vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=25 ; matches xtail_follow_p
.ends fwd_buffer
