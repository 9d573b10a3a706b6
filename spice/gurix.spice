* Gurix top level
.subckt gurix vcc vdd vss ref_in en hold pump_en b0 b1 b2 b3 b4 m0 m1 c0 c1 c2 fwd_p fwd_n ser_ip ser_in ser_qp ser_qn div_out win

* bias
xbias vcc vdd vss en vbn icp_ref bias

* reference path and detector
xref vdd vss ref_in ref_buf ref_buffer
xpfd vdd vss ref_buf div_out pump_en up upb dn dnb pfd
xpump vdd vss up upb dn dnb c0 c1 c2 icp_ref vtune charge_pump
xfilter vdd vss vtune hold loop_filter

* oscillator and doubler
xring vcc vdd vss en vtune b0 b1 b2 b3 b4 vbn ip in qp qn dbl_p dbl_n ring

* forwarded clock
xfwd vcc vss dbl_p dbl_n vbn fwd_p fwd_n fwd_buffer

* serializer clocks
xquad_i vcc vss ip in vbn ser_ip ser_in quad_buffer
xquad_q vcc vss qp qn vbn ser_qp ser_qn quad_buffer

* feedback divider
xdivider vcc vdd vss ip in qp qn vbn m0 m1 div_out win divider
.ends gurix
