* Ring with banks, doubler and tuning
.subckt ring vcc vdd vss en vtune b0 b1 b2 b3 b4 vbn ip in qp qn dbl_p dbl_n

* drawn core, simulated extracted
xcore vcc vss vbn vtn b0 b1 b2 b3 b4 ip in qp qn dbl_p dbl_n ring_core

* tuning
xtune vcc vdd vss en vtune vbn vtn tune_vi

* doubler outputs to fwd_buffer
* The core labels dbl_p and dbl_n at the middle of the doubler's emitter straps, and the extraction ends there.
* The run from a strap's end past the side straps to fwd_buffer's input is about 100 um at 0.1 fF/um.
xwire_dbl_p dbl_p vss cparasitic c=10f ; wire estimate, outside the drawn core
xwire_dbl_n dbl_n vss cparasitic c=10f ; wire estimate, outside the drawn core
.ends ring
