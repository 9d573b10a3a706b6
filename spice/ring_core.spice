* Ring core, the drawn ring and doubler
.subckt ring_core vcc vss vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n

* stages, crossed at the return
xstage_i vcc vss ip in qp qn vbn vtn ring_stage
xstage_q vcc vss qp qn in ip vbn vtn ring_stage

* banks
xbank_i vss qp qn b0 b1 b2 b3 b4 cap_bank
xbank_q vss in ip b0 b1 b2 b3 b4 cap_bank

* doubler on the four phases
xdoubler vcc vss ip in qp qn vbn dbl_p dbl_n doubler
.ends ring_core
