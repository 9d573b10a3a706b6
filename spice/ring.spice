* Ring with banks and tuning
.subckt ring vcc vdd vss en vtune b0 b1 b2 b3 b4 vbn ip in qp qn

* stages, crossed at the return
xstage_i vcc vss ip in qp qn vbn vtn ring_stage
xstage_q vcc vss qp qn in ip vbn vtn ring_stage

* banks
xbank_i vss qp qn b0 b1 b2 b3 b4 cap_bank
xbank_q vss in ip b0 b1 b2 b3 b4 cap_bank

* tuning
xtune vcc vdd vss en vtune vbn vtn tune_vi

* phase wires, equal on I and Q
* Each phase runs about 1.1 mm inside ring_core (two collector rows, a bank strip, a base row,
* the crossing and the spurs) at about 0.1 fF/um.
xwire_ip ip vss cparasitic c=110f ; wire estimate from the floorplan
xwire_in in vss cparasitic c=110f ; wire estimate from the floorplan
xwire_qp qp vss cparasitic c=110f ; wire estimate from the floorplan
xwire_qn qn vss cparasitic c=110f ; wire estimate from the floorplan
.ends ring
