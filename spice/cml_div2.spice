* CML divide-by-2
.subckt cml_div2 vcc vss clkp clkn vbn outp outn

* tail bias from vbn
xmu bp vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; unit tail, 50 uA
xmp1 bp bp vcc vcc sg13_hv_pmos w=16u l=0.6u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u ; wide, keeps the unit drain above 0.5 V
xmp2 bn bp vcc vcc sg13_hv_pmos w=16u l=0.6u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u ; 1:1 mirror
xmd bn bn vss vss sg13_hv_nmos w=3u l=0.45u ng=1 ad=0.9p as=0.9p pd=6.6u ps=6.6u ; 8:3 to the tails, 130 uA quiescent

* clock coupling
* Bias the tail gates just above threshold, so each tail is off for half a cycle. Gates held
* at vbn itself leave the off tail with a third of its current and the latch does not hold.
* The tails are sg13_hv because their drains rise to about 1.45 V while the bias is off.
xcp gp clkp cap_cmim w=8u l=8u ; 96 fF, three times the two tail gates
xcn gn clkn cap_cmim w=8u l=8u ; 96 fF, three times the two tail gates
xcbp gp vss cparasitic c=3f ; wire estimate
xcbn gn vss cparasitic c=3f ; wire estimate
xrp bn gp vss rppd w=0.5u l=38u ; 20 kohm, corner 60 MHz
xrn bn gn vss rppd w=0.5u l=38u ; 20 kohm, corner 60 MHz

* master latch, tracks while clkp is high
xrm1 vcc mp vss rppd w=1u l=6u ; 1.6 kohm, 0.3 V swing at typical
xrm2 vcc mn vss rppd w=1u l=6u ; 1.6 kohm, 0.3 V swing at typical
xqm1 mn outn em_track vss npn13G2 Nx=1 ; smallest device, least load
xqm2 mp outp em_track vss npn13G2 Nx=1 ; smallest device, least load
xqm3 mn mp em_hold vss npn13G2 Nx=1 ; smallest device, least load
xqm4 mp mn em_hold vss npn13G2 Nx=1 ; smallest device, least load
xmm1 em_track gp vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 0.25 mA peak, 14 fF gate
xmm2 em_hold gn vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 0.25 mA peak, 14 fF gate

* slave latch, tracks while clkn is high
xrs1 vcc outp vss rppd w=1u l=6u ; 1.6 kohm, 0.3 V swing at typical
xrs2 vcc outn vss rppd w=1u l=6u ; 1.6 kohm, 0.3 V swing at typical
xqs1 outn mp es_track vss npn13G2 Nx=1 ; smallest device, least load
xqs2 outp mn es_track vss npn13G2 Nx=1 ; smallest device, least load
xqs3 outn outp es_hold vss npn13G2 Nx=1 ; smallest device, least load
xqs4 outp outn es_hold vss npn13G2 Nx=1 ; smallest device, least load
xms1 es_track gn vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 0.25 mA peak, 14 fF gate
xms2 es_hold gp vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 0.25 mA peak, 14 fF gate

* latch wiring
xcw1 mp vss cparasitic c=4f ; wire estimate
xcw2 mn vss cparasitic c=4f ; wire estimate
xcw3 outp vss cparasitic c=4f ; wire estimate
xcw4 outn vss cparasitic c=4f ; wire estimate
.ends cml_div2
