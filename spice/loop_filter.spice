* Loop filter with hold switch
.subckt loop_filter vdd vss vtune hold

* filter
xr1 vtune zero vss rppd w=1u l=38.6u b=0 ; 10 kohm zero resistor
xc1a zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1b zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1c zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1d zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1e zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1f zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1g zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1h zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1i zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1j zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc1k zero vss cap_cmim w=51.6u l=51.6u ; 40 pF left typical N = 28 at 54.95 degrees with the redrawn ring
xc1l zero vss cap_cmim w=51.6u l=51.6u ; 12 x 4 pF make C1, for 55 degrees at 4.4 MHz
xc2 vtune vss cap_cmim w=18.5u l=18.5u ; 0.52 pF, C2 less pump, wiring and tune_vi gate

* wire estimate
xcw vtune vss cparasitic c=30f

* hold level
* The divider and the pass gate are sized to bring 48 pF from either rail to within 1 mV of
* the hold level in about 0.65 us at the slow corner, inside the 72 reference cycles before the first
* trial counts. The divider draws about 0.3 mA, but only while hold is high.
xmhi holdb hold vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; drives both pmos switches
xmhn holdb hold vss vss sg13_lv_nmos w=1u l=0.13u ad=0.3p as=0.3p pd=2.6u ps=2.6u ; drives both pmos switches
xmdp dtop holdb vdd vdd sg13_lv_pmos w=36u l=0.13u ad=10.8p as=10.8p pd=72.6u ps=72.6u ; matches bottom switch drop within 2 mV
xrd1 dtop vmid vss rppd w=2u l=15.2u b=0 ; 2 kohm, divider off when released
xrd2 vmid dbot vss rppd w=2u l=15.2u b=0 ; 2 kohm, divider off when released
xmdn dbot hold vss vss sg13_lv_nmos w=7u l=0.13u ad=2.1p as=2.1p pd=14.6u ps=14.6u ; matches top switch drop within 2 mV

* hold switch
* The switch holds the C1 node rather than vtune, so the charge it injects at
* release lands on 48 pF and vtune follows through R1 without a step.
xmsn zero hold vmid vss sg13_lv_nmos w=8u l=0.13u ad=2.4p as=2.4p pd=16.6u ps=16.6u ; pass gate, wide for the hold settling
xmsp zero holdb vmid vdd sg13_lv_pmos w=16u l=0.13u ad=4.8p as=4.8p pd=32.6u ps=32.6u ; pass gate, wide for the hold settling

.ends loop_filter
