* Ring stage
.subckt ring_stage vcc vss inp inn outp outn vbn vtn

* loads
xload_p_1 vcc outp vss rppd w=8u l=14.4u ; four segments of w=8u l=14.4u in parallel, about 120 ohm, four times the area of one w=16u l=7.2u to halve its mismatch
xload_p_2 vcc outp vss rppd w=8u l=14.4u
xload_p_3 vcc outp vss rppd w=8u l=14.4u
xload_p_4 vcc outp vss rppd w=8u l=14.4u
xload_n_1 vcc outn vss rppd w=8u l=14.4u ; matches xload_p, interleaved with it in one row
xload_n_2 vcc outn vss rppd w=8u l=14.4u
xload_n_3 vcc outn vss rppd w=8u l=14.4u
xload_n_4 vcc outn vss rppd w=8u l=14.4u

* input pair
xpair_p_1 outn inp pair_tail vss npn13G2 Nx=1 ; unit device, 16 a side cut the area mismatch by 4
xpair_p_2 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_3 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_4 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_5 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_6 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_7 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_8 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_9 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_10 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_11 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_12 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_13 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_14 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_15 outn inp pair_tail vss npn13G2 Nx=1
xpair_p_16 outn inp pair_tail vss npn13G2 Nx=1
xpair_n_1 outp inn pair_tail vss npn13G2 Nx=1 ; unit device
xpair_n_2 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_3 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_4 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_5 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_6 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_7 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_8 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_9 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_10 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_11 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_12 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_13 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_14 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_15 outp inn pair_tail vss npn13G2 Nx=1
xpair_n_16 outp inn pair_tail vss npn13G2 Nx=1

* latch
xlatch_p_1 outn outp latch_tail vss npn13G2 Nx=1 ; unit device, 16 a side like the pair
xlatch_p_2 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_3 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_4 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_5 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_6 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_7 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_8 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_9 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_10 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_11 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_12 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_13 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_14 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_15 outn outp latch_tail vss npn13G2 Nx=1
xlatch_p_16 outn outp latch_tail vss npn13G2 Nx=1
xlatch_n_1 outp outn latch_tail vss npn13G2 Nx=1 ; unit device
xlatch_n_2 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_3 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_4 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_5 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_6 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_7 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_8 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_9 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_10 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_11 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_12 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_13 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_14 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_15 outp outn latch_tail vss npn13G2 Nx=1
xlatch_n_16 outp outn latch_tail vss npn13G2 Nx=1

* tails
xtail_pair pair_tail vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=60 ; 3 mA, with the other two tails up to 7.95 mA a stage, for the doubler's base amplitude
xtail_latch latch_tail vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=52 ; 2.6 mA, the fixed latch share; 45 units left the swing at 3.2 GHz at 0.23 V at slow, 60 held band 0 under 6.4 GHz
xtail_tune pair_tail vtn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u m=54 ; 2.7 mA at vtune = 0.9 V, keeps the tuning gain with the larger fixed tails
.ends ring_stage
