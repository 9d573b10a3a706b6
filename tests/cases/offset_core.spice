* offset_core, a cut of the extracted ring core
.subckt ring_core vcc vss vbn ip in qp qn dbl_p dbl_n
X1 xdoubler_base_ip xdoubler_reference vss rppd l=1.9u w=0.5u b=0
X2 xdoubler_collector_ip xdoubler_base_ip dbl_p vss npn13g2 nx=1
X3 xdoubler_collector_ip xdoubler_base_ip dbl_p vss npn13g2 nx=1
X4 xdoubler_collector_in xdoubler_base_in dbl_p vss npn13g2 nx=1
X5 xdoubler_collector_qp xdoubler_base_qp dbl_n vss npn13g2 nx=1
X6 xdoubler_collector_ip xdoubler_collector_in xdoubler_latch_i vss npn13g2 nx=1
X7 xdoubler_collector_ip vcc vss rppd l=1.4u w=2u b=0
X8 vcc xdoubler_collector_in vss rppd l=1.4u w=2u b=0
X9 ip vcc vss rppd l=7.2u w=16u b=0
X10 vcc in vss rppd l=7.2u w=16u b=0
X11 qn ip xstage_i_pair_tail vss npn13g2 nx=1
X12 qp in xstage_i_pair_tail vss npn13g2 nx=1
X13 ip xdoubler_base_ip cap_cmim l=28u w=28u
Cw0 xdoubler_base_ip vss 2.1e-15
Cw1 vcc ip 4.0e-17
.ends ring_core

* fwd_buffer, schematic
.subckt fwd_buffer vcc vss inp inn vbn outp outn
xq1p_1 stage1_n base_p tail1 vss npn13G2 Nx=1 ; unit device
xq1p_2 stage1_n base_p tail1 vss npn13G2 Nx=1
xq1n_1 stage1_p base_n tail1 vss npn13G2 Nx=1 ; unit device
xbias_p reference base_p vss rppd w=0.5u l=3.8u
.ends fwd_buffer
