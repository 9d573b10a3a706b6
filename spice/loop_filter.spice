* Loop filter with hold switch
.subckt loop_filter vdd vss vtune hold

* filter
xr1 vtune zero vss rppd w=1u l=38.6u b=0 ; 10 kohm zero resistor
xc1a zero vss cap_cmim w=51.6u l=51.6u ; 4 x 4 pF make C1
xc1b zero vss cap_cmim w=51.6u l=51.6u ; 4 x 4 pF make C1
xc1c zero vss cap_cmim w=51.6u l=51.6u ; 4 x 4 pF make C1
xc1d zero vss cap_cmim w=51.6u l=51.6u ; 4 x 4 pF make C1
xc2 vtune vss cap_cmim w=18.5u l=18.5u ; 0.52 pF, C2 less pump, wiring and tune_vi gate

* wire estimate
xcw vtune vss cparasitic c=30f

* hold level
xmhi holdb hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.15p as=0.15p pd=1.6u ps=1.6u ; static logic
xmhn holdb hold vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.09p as=0.09p pd=1.2u ps=1.2u ; static logic
xmdp dtop holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; matches bottom switch drop
xrd1 dtop vmid vss rppd w=1u l=72u b=0 ; 19 kohm, divider off when released
xrd2 vmid dbot vss rppd w=1u l=72u b=0 ; 19 kohm, divider off when released
xmdn dbot hold vss vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; matches top switch drop

* hold switch
* The switch holds the C1 node rather than vtune, so the charge it injects at
* release lands on 16 pF and vtune follows through R1 without a step.
xmsn zero hold vmid vss sg13_lv_nmos w=2u l=0.13u ad=0.6p as=0.6p pd=4.6u ps=4.6u ; pass gate, mid-rail level
xmsp zero holdb vmid vdd sg13_lv_pmos w=4u l=0.13u ad=1.2p as=1.2p pd=8.6u ps=8.6u ; pass gate, mid-rail level

.ends loop_filter
