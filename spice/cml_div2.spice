* CML divide-by-2
.subckt cml_div2 vcc vss clkp clkn vbn outp outn mp mn

* tail bias from vbn
xmu bp vbn vss vss sg13_hv_nmos w=24u l=1.5u ng=4 ad=3.6p as=5.4p pd=14.4u ps=26.4u ; unit tail, 50 uA
xmp1 bp bp vcc vcc sg13_hv_pmos w=16u l=0.6u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u ; wide, keeps the unit drain above 0.5 V
xmp2 bn bp vcc vcc sg13_hv_pmos w=5u l=0.6u ng=1 ad=1.5p as=1.5p pd=11u ps=11u ; 5/16 of the unit, the PTAT share

* Add a share that does not rise with temperature, so the swing at -40 C with bcs loads still
* switches the next stage's tails and the swing at 125 C with wcs loads stays out of saturation.
* The switch shares the mirror gate, so the share stops with the bias.
xmsw bsw bp vcc vcc sg13_hv_pmos w=16u l=0.6u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u ; triode switch, off with the bias
xrb bsw bn vss rppd w=0.5u l=60u ; 32 kohm, about 33 uA at typical
xmd bn bn vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1 ad=0.75p as=0.75p pd=5.6u ps=5.6u ; 8:2.5 to the track tails, 160 uA quiescent

* clock coupling
* Bias the tail gates just above threshold, so each tail is off for half a cycle. Gates held
* at vbn itself leave the off tail with a third of its current and the latch does not hold.
* The tails are sg13_hv because their drains rise to about 1.45 V while the bias is off.
xcp gp clkp cap_cmim w=8u l=8u ; 96 fF, about three times the two tail gates
xcn gn clkn cap_cmim w=8u l=8u ; 96 fF, about three times the two tail gates
xcbp gp vss cparasitic c=3f ; wire estimate
xcbn gn vss cparasitic c=3f ; wire estimate
xrp bn gp vss rppd w=0.5u l=38u ; 20 kohm, corner 60 MHz
xrn bn gn vss rppd w=0.5u l=38u ; 20 kohm, corner 60 MHz

* The hold tails are 1.5 times the track tails. With a slow or small clock the off track
* tail still conducts and pulled a holding latch's output to about 0.1 V, which the next
* stage read as an extra edge. Much stronger holds stop the track side switching at 8 GHz.

* master latch, tracks while clkp is high
xrm1 vcc mp vss rppd w=1u l=6u ; 1.6 kohm, about 0.4 V swing at typical
xrm2 vcc mn vss rppd w=1u l=6u ; 1.6 kohm, about 0.4 V swing at typical
xqm1 mn outn em_track vss npn13G2 Nx=1 ; smallest device, least load
xqm2 mp outp em_track vss npn13G2 Nx=1 ; smallest device, least load
xqm3 mn mp em_hold vss npn13G2 Nx=1 ; smallest device, least load
xqm4 mp mn em_hold vss npn13G2 Nx=1 ; smallest device, least load
xmm1 em_track gp vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 0.25 mA peak, 14 fF gate
xmm2 em_hold gn vss vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=3.6p as=3.6p pd=24.6u ps=24.6u ; 1.5 times the track tail, see above

* slave latch, tracks while clkn is high
xrs1 vcc outp vss rppd w=1u l=6u ; 1.6 kohm, about 0.4 V swing at typical
xrs2 vcc outn vss rppd w=1u l=6u ; 1.6 kohm, about 0.4 V swing at typical
xqs1 outn mp es_track vss npn13G2 Nx=1 ; smallest device, least load
xqs2 outp mn es_track vss npn13G2 Nx=1 ; smallest device, least load
xqs3 outn outp es_hold vss npn13G2 Nx=1 ; smallest device, least load
xqs4 outp outn es_hold vss npn13G2 Nx=1 ; smallest device, least load
xms1 es_track gn vss vss sg13_hv_nmos w=8u l=0.45u ng=1 ad=2.4p as=2.4p pd=16.6u ps=16.6u ; 0.25 mA peak, 14 fF gate
xms2 es_hold gp vss vss sg13_hv_nmos w=12u l=0.45u ng=1 ad=3.6p as=3.6p pd=24.6u ps=24.6u ; 1.5 times the track tail, see above

* latch wiring
xcw1 mp vss cparasitic c=4f ; wire estimate
xcw2 mn vss cparasitic c=4f ; wire estimate
xcw3 outp vss cparasitic c=4f ; wire estimate
xcw4 outn vss cparasitic c=4f ; wire estimate
.ends cml_div2
