* Gurix feedback divider
.subckt divider vcc vdd vss ip in qp qn vbn m0 m1 div_out win

* ring taps
xwip ip vss cparasitic c=10f ; wire estimate
xwin in vss cparasitic c=10f ; wire estimate
xwqp qp vss cparasitic c=10f ; wire estimate
xwqn qn vss cparasitic c=10f ; wire estimate

* first divide-by-2 on I
xdiv1 vcc vss ip in vbn half_p half_n cml_div2

* Q dummy
* A whole cml_div2 loads the Q phases, so its input matches the first stage in every state,
* including the tail gates' nonlinear capacitance. Its outputs are left open.
xdummy vcc vss qp qn vbn dummy_p dummy_n cml_div2
xwdp dummy_p vss cparasitic c=5f ; wire estimate
xwdn dummy_n vss cparasitic c=5f ; wire estimate

* second divide-by-2
xwhp half_p vss cparasitic c=5f ; wire estimate
xwhn half_n vss cparasitic c=5f ; wire estimate
xdiv2 vcc vss half_p half_n vbn quarter_p quarter_n cml_div2

* conversion to CMOS levels
xwqtp quarter_p vss cparasitic c=5f ; wire estimate
xwqtn quarter_n vss cparasitic c=5f ; wire estimate
xconv vdd vss quarter_p quarter_n clk cml2cmos

* divide by 6, 7 or 8
xwclk clk vss cparasitic c=5f ; wire estimate
xtspc vdd vss clk m0 m1 div_out win tspc_div
.ends divider
