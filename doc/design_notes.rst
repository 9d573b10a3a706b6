Design notes
============

Each note records a design failure met while the blocks were built, its cause and the fix. Figures come from schematic runs at the corner named.

Bias
----

Saturated PTAT device
  The cascode that switched the 8-unit PTAT device had its gate at vdd, so with about 1.0 V of hv gate-source voltage the collector sat at 0.21 V. A level shifter now drives a series switch gated at vcc.

PTAT device overstressed with the bias off
  Without that switch the PMOS diode node floated to 1.56 to 1.86 V from -40 to 125 C, above the 1.6 V collector-emitter limit. The isolating hv switch (xisolate) holds it.

VBE/R loop at the rail
  An hv follower stacked on a VBE needed 1.79 V of gate drive at typical. The VBE/R share is now subtracted in a current mirror with no stack.

Mirror short of current at the slow corner
  A w=4u l=2u mirror unit gave 50.3 uA where 53.2 uA was due at 125 C. The unit is now w=4u l=1u (52.1 uA).

icp_ref spread
  With two units in each half of the ratio pair, icp_ref spread from 41 to 58 uA under mismatch. Sixteen units each bring it to 49 to 52.7 uA.

Slow start-up
  A 0.23 uA start-up pull-up gave 158 ns of vbn settling. A w=1u l=2u pull-up of about 2 uA gives 106 ns.

Unit tail in triode at 0.25 V
  The shared unit tail (sg13_hv_nmos w=2u l=1u, 50 uA) needs 1.30 V of gate at typical and 1.51 V at slow, and at 0.25 V of drain it carries only 33 to 40 uA. Every block sized its tails from the same unit at its own operating point, so the blocks work, but the tails lose 20 to 35% at the minimum headroom and vbn sits only 0.2 V below vcc at the slow corner. The unit is now w=24u l=1.5u ng=4, and every block's tail count was set again from it.

Master drain above the tails' range
  With the wider unit, the bias bench read the unit's current at 0.25 V of drain as 92.9 % of its current at the diode-connected master's drain (vbn, 0.86 V) at typical, 90.0 % at slow and 88.4 % at slow with bcs passives, against the 90 % row (bias_tail_share). The master's drain now sits 0.45 V below vbn, behind a 1.8 kohm rppd, in the middle of the 0.25 to 0.8 V at which the tails run. The share is 95.6 % at typical, 93.9 % at slow and 95.8 % at fast (bias bench, schematic). Because a tail at 0.6 V then carries about 5 % more, the PTAT resistor went from l=7.67u to 8.0u and the icp_ref trim finger from 1.2u to 2.2u, which leaves a tail at 0.6 V at 52.3 uA and icp_ref at 50.0 uA at typical. vbn settles in 218, 272 and 176 ns at typical, slow and fast, with 400 unit tails on vbn.

Bias operating point in the ring deck at ss with bcs passives
  In the slow_bcs crossing one of the pump bench's ring runs stops with "Transient op failed" and NaN in the thermal node of the bias's xq1_1, while the other ring runs of the same case converge. The ring deck belongs to the ring bench. The attempts so far, each at slow_bcs on the pump bench's ring deck:

  1. No starting guess and no shunt (crossings on the schematic ring, a9c56bf): band 31 at vtune = 0.55 V failed.
  2. ``.nodeset v(vbn)=0.8 v(icp_ref)=0.7`` in the ring deck (pump bench in the crossings at d421c5c, extracted core): band 31 at vtune = 0.6 V failed in the same way, after gmin stepping, source stepping and the transient operating point.
  3. The same deck with ``.options rshunt=1e12`` beside the starting guess (hand run of the pump bench with that line added to the ring deck, extracted core): the operating point converged, and band 31 ran at 2.149 GHz at vtune = 0.6 V, with band 0 at 4.207 GHz and the bench's band 16 at 3.104 and 3.184 GHz at 0.55 and 0.65 V.

  The shunt, 1 pA/V on every node, is what the loop, lock and trial decks already set. In the sign-off run that followed (clean clone of ab76a57) the shunt in every ring deck lost the operating point of band 0 with vtune at vdd at the slow corner, in the ring bench's rail run and in the model bench's fit, with the same NaN in xq1_1. That deck converges without the shunt (hand run). A ring deck now runs first without the shunt and, only when its operating point fails, once more with it (benches/ring.py, simulate), as the doubler bench already retries its runs.

Bias-off operating point with the TSPC divider
  The bias-off bench did not converge with the whole divider level at -40 C, because the TSPC nodes float with the bias off. The bench holds the three cml_div2 stages only, since the CMOS stages sit on vdd behind AC coupling.

Ring
----

Weak latch
  With a 0.5 mA latch (loop gain of about 1) the ring ran at 14 to 18 GHz with 25 mV of swing. The latch tail is 2 mA.

Ring stalled at low tuning current
  With 1.0 mA in the pair and 2.25 mA in the latch the ring latched up at zero tuning current, because its frequency goes with the pair current less a critical current. The pair keeps a fixed 2.2 mA, and tuning adds pair current on top of it.

Level shift and cascode clamped the tuning current
  An hv PMOS follower saturated near vcc (its gate-source voltage is about 1.1 V) and clamped the tuning current above 0.5 V of vtune, and an hv cascode with its gate on vdd pushed the converter into triode above 0.75 V at the slow corner, where the gain fell to 10 %/V. The lv converter NMOS is now driven straight from vtune with no cascode.

Converter drain overstressed with vtune at 0 V
  Without the cascode the idle lv drain reached 1.46 V at vcc = 1.89 V. An idle rhigh path of about 5 uA keeps it at 1.22 V or less.

Ring gain over corners and temperature
  With rppd degeneration alone the gain was 10.4, 16.6 and 26 %/V at slow, typical and fast, because the tails are PTAT and the tuning current was flat. Most of the degeneration is now rhigh (about -2300 ppm/K), so the fall from 25 to 125 C is 8 % instead of 25 %. The rest comes from the converter's 1/gm and the ring itself.

Stand-in loads too light
  With the real doubler, buffers and divider as loads, band 0 at typical fell from 4.1 to 2.7 GHz. The pair tail went from 30 to 44 units.

Bank unit
  The unit capacitor went from 5.4 fF to 13.5 fF. At 5.4 fF band 31 stayed at 3.39 GHz at the fast corner, because band 0 spreads by 1.57 across corners, and 11.3 fF still left 2.52 GHz at the fast, 125 C, 1.71 V crossing.

Start-up kick and the operating point
  An initial condition and a kick current both present at t = 0 made the operating point fail at the slow corner, with a NaN thermal node in the bias. The kick current in the ring bench starts at zero and pulses after 10 ps.

Tuning current with the bias off
  tune_vi is referenced to its own resistors and not to vbn, so with en low each stage's tuning tail still carried about 0.2 mA. tune_vi now has an en input. en low opens an lv switch at the foot of the converter's degeneration and pulls vtn to vss through an hv NMOS, whose gate is driven by an inverter on vdd. The ring, tune_vi included, then drew 9.7 to 15.9 uA from vcc at typical and 21.5 uA at the fast corner and 125 C with vcc = 1.89 V, which is the converter's idle current, its mirror copy into the pull-down and leakage. The idle rhigh went from l=60u to 100u (about 3 uA), which brought the fast corner to 13.6 uA, but then the converter's lv drain reached 1.333 V at 125 C in the crossing of fast transistors with wcs passives, over 1.32 V. At l=80u (about 4 uA) the ring draws 10.2 to 16.6 uA at the fast corner over -40 to 125 C, and the drain reaches 1.263 V there and 1.313 V in that crossing (bias_off bench, schematic). At l=100u the typical and slow corners drew at most 9.9 and 7.8 uA, and l=80u lies between the two settings.

Ring too fast with the wide unit tail
  With the unit tail at w=24u l=1.5u the ring carried its full tail current at every corner, and band 16 ran at 4.76 GHz at typical, where 2.4 to 3.2 GHz is wanted. Band 31 at the fast corner ran at 4.56 GHz with vtune at 0.3 V. The floorplan's phase wires, the larger bank unit and the larger tuning tail below bring it back into range.

Phase wires from the floorplan
  The 10 fF phase estimate came from no floorplan. The floorplan of ring_core gives about 1.1 mm of wire a phase and 110 fF, which alone slows band 0 at the slow corner from 4.89 to 4.28 GHz and band 31 at the fast corner from 4.56 to 3.93 GHz (hand runs, schematic).

Bank unit against the corner spread
  The ring's frequency falls faster than 1/C as the bank grows, so the unit was set by runs at the fast corner, band 31, vtune at 0.3 V: 27 fF gave 2.53 GHz, 30 fF gave 2.28 GHz and 32 fF gave 2.07 GHz. The unit is 30 fF (w=l=4.45u), with the switch and the bottom-plate estimate scaled with it. Band 0 at the slow corner then reaches 3.88 GHz with vtune at 0.9 V (7.75 GHz doubled), 1.21 times the 3.2 GHz that range_high asks for.

Bank unit against the search's hold level
  The 30 fF unit was set for band 31 at vtune = 0.3 V, but the band search counts at the hold level (vdd/2) and fails calibration when the best band is more than 3.9 % off. On the extracted core the fast corner's band 31 ran at 2.562 GHz at 0.63 V, 6.75 % above 2.4 GHz (model bench fit, ``signoff sim`` at 8124fd8), so the model's cold start at N = 24 set calibration failed and never locked, while the tuning window still reached 2.4 GHz at about 0.47 V. The extracted core's slow bands run about 8 % faster than the schematic with estimates, which took the fast corner over the line. The unit is now 32 fF (w=l=4.6u in spice/cap_bank.spice and layout/ring_core.py), which the fast corner's band sensitivity (about -9 % for +6.7 % of unit, see above) puts near 2.36 GHz at the hold level. DRC, LVS and core_reach pass with it (``signoff run signoff/ring_core.toml``, band 0 at vtune = 0.9 V doubled to 7.318 GHz at slow, 9.098 at typ and 11.608 at fast), and the planted wrong-size unit moved with it.

Tuning tail for overlap
  With the larger bank ratio the step between bands near the top of the range at the slow corner grows to about 3.5 %, and 18 tuning units gave 12.4 %/V at typical at band 0. The tuning tail is now 30 units, which gives at least 15.9 %/V at the slow corner and an overlap of at least 7.9 %. The ring gain at typical is about 925 MHz/V at band 0, above the 628 MHz/V that the pump-code table was set from, so the table must be set again from the ring bench.

Ring bench time
  Each band run took about a minute, so the 68 runs of the ring bench took about 23 minutes a corner on three cores. The bench now measures eight codes (0, 4, 8, 12, 16, 20, 24, 31) over 6 cycles and reads the others from a quadratic in the period through the three nearest measured codes. The bank is binary with every part scaled by its weight, so the period is a smooth function of the code. Against codes 1 and 2, measured and left out of the fit, the interpolation is within 0.2 % at typical and slow, against band steps of about 2.5 %. The rail runs start first, beside the band runs. The bench took 4 min 51 s at typical, 9 min 35 s at the slow corner and 6 min 16 s at the fast corner on a machine shared with other runs, where the slow corner's long rail runs (24 cycles at about 1 GHz) set the time.

  On the extracted core the bench took 8 min 5 s at the slow corner, 6 min 43 s at typical and 5 min 26 s at the fast corner with three ngspice processes (``signoff sim signoff/gurix.toml ring`` on the code of a05e181, load average 5 to 10 on 8 cores), where a band run took 25 to 70 s and a rail run 60 to 125 s. Against codes 8, 16 and 24 of those runs, the quadratic through codes 0, 4, 12, 20 and 31 was within 0.094 % and gave the overlap within 0.032 % at every corner. Through codes 0, 8, 16, 24 and 31 it was up to 0.163 % off and the overlap 0.154 % low at the fast corner. The bench now measures codes 0, 4, 12, 20 and 31. The divider divided from the first ring cycle after the settling time in all twelve rail runs, so a rail run holds 20 cycles at its slowest expected frequency instead of 28. A corner with recorded end frequencies (ENDS) times every band and rail run from them and starts them all in one pool, and the hold runs are timed about the held band's own frequency instead of 2.56 to 4 GHz. A corner now takes 16 runs (17 at typical, which moves both ways). The bench then took 4 min 46 s at the slow corner, with every row within 0.3 % of the eight-code run (range_high 7.320 against 7.323 GHz, overlap 9.318 against 9.315 %), 3 min 1 s at typical and 3 min 8 s at the fast corner (``signoff sim`` on the code of eb3ed7d at slow and caca442 at typ and fast, three ngspice processes).

Drift of a held band
  The ring bench holds the band that puts 3.2 GHz at vtune = vdd / 2 and moves temperature and supply to their other ends. At the slow corner band 5 runs 4.30 % faster at -40 C with vcc = 1.89 V, against 4.85 % of fine range below the lock point, so 0.55 % is left (hold_drift). The worst move leaves 5.48 % at typical and 5.24 % at the fast corner. The slow corner leaves the least, so a larger drift there would need a wider tuning window or a search that knows the temperature.

Lowest ring frequency and the divider
  The corner spread puts band 31 at 1.26 GHz at the slow corner with vtune at 0.3 V, and at 1.64 GHz at typical. In the rail runs of band 31 the second cml_div2 then gives about one edge per ring period at every corner (ring_division: 2 of 4 runs at typical and slow, 4 of 4 at the fast corner with band 0 included). The ring oscillates in all of them. The divider must divide with the ring down to about 1.2 GHz, or the bank must shrink once the corner spread shrinks.

Divider
-------

Second stage divided wrongly
  The clocked tail gates were first biased at vbn, where an hv overdrive of about 0.5 V against a 0.16 V gate swing left the off tail with a third of its current, so the latch could not hold. A local 8:3 diode now biases the gates just above threshold, so each tail is off for half a cycle.

Gate bias taken from vbn
  An rppd divider on vbn pulled it to 0.3 V, because vbn is a gate line fed by a 50 uA reference and takes no DC load. The divider has its own mirror from one unit tail.

Soft saturation at the slow corner
  With 2.4 kohm loads the outputs swung 0.56 to 0.70 V at the slow corner, which put about 0.65 V forward across base and collector at 125 C. The loads are 1.6 kohm (0.46 V at slow, 0.22 V at fast).

Time step too small on switched HBTs
  ngspice stopped with "Timestep too small" at the breakpoint where the ratio code changed. The bench runs one code a deck with m0 and m1 static, and retries once with a finer step.

Lowest input frequency at the fast corner
  The chain failed at the fast corner with a 1.0 GHz input, and a third stage failed with 0.55 GHz. The second stage was taken never to see less than 1.1 GHz in the chip, so nothing was changed. The next note shows that it does.

Second stage out of step over parts of the band range
  The ring bench now drives the divider from the ring at the lowest and highest ring frequency of each corner (ring_division). In a hand run of the ring bench at the fast corner the second cml_div2 did not divide with 2.3 to 3.0 GHz at its input (band 0 with vtune at 0 V and at vdd, ring at 4.59 and 5.92 GHz), and gave an extra edge in every output period with 1.0 GHz at its input (band 31 with vtune at 0 V, ring at 2.02 GHz, and also at vtune = 0.3 V, 2.07 GHz). The first stage divided in all of these runs. At -40 C with the bcs loads the first stage's outputs swing only 0.22 V and carry a step of about 0.1 V in mid-period, where the slave's off tail still conducts, so the second stage's tail gates see about 75 mV either side of a quiescent overdrive that the off tail never leaves. In a hand run of the ring bench at the slow corner the second stage toggled out of step for the first 14 ring cycles with 0.70 GHz at its input (band 31, vtune at 0 V) and then divided, and a 25 ns hand run at band 31 and vtune = 0.3 V divided cleanly from 5 ns to its end. The first form of the check read the last 10 cycles of every band run, whose runs end about 12 cycles after start-up, so it counted that start-up as a miss in bands 30 and 31 at the slow corner; the check now reads the last 12 cycles of 24-cycle runs at the vtune rails, and a rail run whose ring does not oscillate counts as a miss. The loop's bands at 4.8 to 6.4 GHz divide at every corner (divider_counts, transistor_count), but a band search or an acquisition that takes the ring outside them at the fast corner reads a wrong count, and a divider that miscounts with vtune at a rail could hold the loop there. The fix is in the next two notes.

Tail current that falls at cold
  The tail reference was one PTAT unit, so the latch current fell with temperature while the bcs loads fell too, and at -40 C the first stage's swing was too small for the second stage's tails. The reference diode now takes 5/16 of the unit (the PTAT share) and about 33 uA through a 32 kohm rppd from vcc, whose switch shares the mirror gate so that it stops with the bias. The track tails sit at about 160 uA quiescent at every corner. A first stage with 1.5 times the current divided at the fast corner, but its swing at the slow corner reached the 0.56 V at which the latch saturates at 125 C, and lower quiescent currents made the swing collapse. Clock pairs with a common tail source were also tried and did not divide with the ring's 0.2 V swing, because the hv pair's overdrive needs more gate swing than the coupling capacitors give.

Track tail leaking into a holding latch
  With the new reference, the second stage still failed with 0.5 to 0.7 GHz at its input. During the hold half of the clock the off track tail still carried current, and it pulled the holding latch's output from 0.28 V to about 0.1 V, which the next stage read as an extra edge. The hold tails are now 1.5 times the track tails (w=12u). At 2 times, the first stage stopped dividing at 8.2 GHz. With a ring-like drive of 0.18 V the chain divides from 1.4 to 8.2 GHz at the fast corner, and at the slow corner the second stage's swing is 0.48 V at most, with 0.33 V of drive at 1.0 GHz (hand runs of the first two stages and cml2cmos with ngspice, schematic). The divider bench counts every cml2cmos period right with 1.0 to 6.4 GHz at the ring taps (prescale_errors = 0) and every div_out period right (count_errors = 0) at typical, slow and fast. The four rail runs of the ring bench at the fast corner (bands 0 and 31, vtune at 0 V and 1.26 V, ring at 4.34 to 8.13 GHz) divide by 2 and 4 with no error (the ring bench's own decks and division check, run by hand, schematic).

Drive of the divider bench
  The divider bench drove the ring taps with about 0.6 V from its HBT drivers, three times the ring's swing at the fast corner, so it passed where the ring bench failed. Its driver tails are now 36 units from vbn, which gives 0.18 V at the fast corner and 0.33 V at the slow corner, close to the ring's own 0.17 to 0.22 V and 0.28 to 0.32 V.

cml2cmos at ss, -40 C and 1.14 V
  In the slow and cold crossing the divider bench's cml2cmos output stayed under 0.2 V with 5.0 and 6.4 GHz at the ring taps. Its gain stage had minimum length while the self-biased input inverter had l=0.2u, so the gain stage's trip point sat above the input inverter's bias level and its output swung only 0.46 to 1.14 V. The gain stage now has the input inverter's lengths. In a hand run of the same deck cml2cmos then swings 0.15 to 1.16 V at 5.0 GHz, but it still misses with 6.4 GHz at the ring taps (1.6 GHz at its input), which is above the ring's reach in that crossing (4.84 GHz at band 0 and vtune = 0.6 V).

  In the crossings on the extracted core (divider bench at 5927a98) the prescaler again misses at 5.0 and 6.4 GHz at the ring taps (one cml2cmos period of 3 input cycles where 3 of 4 cycles are due, 6 errors), and divides right at 1.0 to 4.0 GHz. The extracted ring reaches only 4.036 GHz in that case, at band 0 with vtune at vdd (ring_short), and 3.862 GHz with vtune at 0.9 V (core bench). ring_short's run at 4.036 GHz divides by 2 and 4 through cml2cmos with no error. Both misses therefore lie above the ring's reach, and the chip never drives the divider there.

Divider bench time
  The divider bench ran its nine count runs one at a time for 5 periods of 32 ring cycles. It now runs two at a time for 2.5 periods after a settling half period, and adds the six prescaler runs. At 30 steps a ring cycle the drivers' VBIC devices stalled the step control at the fast corner, and the sign-off command reads the retry's message as a failure, so the bench stays at 40 steps. It then takes 2.3 to 4.5 minutes a corner on a shared machine, over the 3 minutes aimed at.

Output edges on input edges
  At typical the chain's delay puts every div_out edge within a few ps of a ring edge, and counting ring edges between div_out edges read one period as 33 cycles. The bench now divides each output period by the mean input period and rounds it.

Doubler and buffers
-------------------

Load of the doubler pairs
  Regenerative (cross-coupled) and dynamic (clocked hv PMOS) loads were compared at 6.4 GHz with ideal quadrature drive at typical. The regenerative load gave 0.29 V differential at the doubler output against 0.20 V, and 1.72 ps of alternation against 2.17 ps for a 3 mV pair offset, so it was chosen.

Emitter followers between CML stages
  Two VBEs (about 1.9 V) do not fit 1.71 V at -40 C. Stage 2 of fwd_buffer takes stage 1 through coupling capacitors with no level shift, and followers stand only at the output.

Ring loading by the output blocks
  The 16-unit doubler pairs cost about 24% of ring frequency at the slow corner, and they cannot shrink without losing mismatch averaging. quad_buffer went from 8 to 4 units a side (+6.6% ring frequency).

Gain of the first forwarded-clock buffer
  The first fwd_buffer had a gain of about 1.5 at 6.4 GHz, so its own mismatch added up to 2.7% duty error at the slow corner. Resized stages and a larger coupling capacitor bring the worst duty to 52.0%.

Bias of the fwd_buffer input
  A 5 kohm bias with 216 fF held the start-up offset for 4 ns, which read as 53.7% duty. The bias is 2 kohm, and the bench measures later in the run.

Alternation under mismatch
  With the ring in the chain, four typical mismatch samples gave 3.0 to 8.2 ps of alternation. The ring's differential duty error of 0.3 to 1.2% is the main term, because the doubler turns it into period alternation of about twice the duty error times the ring period. The ring must hold its differential duty error under about 0.3% under mismatch. The row stays open.

Ring offset rectified by the doubler
  The doubler's tails follow the higher phase of each pair, so a DC offset between ip and in made alternate humps unequal. The ring's phases now reach the doubler pairs through 1.18 pF cap_cmim with one common 1 kohm rppd bias to a reference 0.15 V below vcc, held by 0.94 pF. A 384 fF coupling cap passed only 78 % of the ring swing into the bases, their wire and the 16-unit pairs. The 2f swing at the doubler output was then 60 mV at typical, and 1.18 pF raises it to 78 mV (doubler bench, typ, mismatch samples). The 2f swing is set by the ring's single-ended swing of about 0.1 V, so the doubler's alternation is about 0.7 ps for each mV of offset at its bases.

Tail capacitance on the doubler output
  The 20 wide unit tails add about 100 fF to each doubler output, beside the 30 fF wire estimate and fwd_buffer's coupling cap. The 2f swing at -40 C and vcc = 1.71 V is 45 mV at typical, which leaves fwd_buffer at 0.40 V of swing, on the cold_swing limit.

Bias time constant against a short run
  A 2 kohm bias with the 1.18 pF coupling cap settles in 2.4 ns, and the final run of the doubler bench measures from 2.9 ns. The bias is 1 kohm (1.2 ns). The alternation still moves by up to 0.3 ps over the measured window in a few samples.

Search with a stepped vtune
  A search run with vtune stepped from 0.45 to 0.75 V at 2.3 ns gave the same ring frequency on both sides of the step, because vtn holds about 10 pF of tail gates that tune_vi charges over many nanoseconds. The search uses one short run at each level.

Doubler bench time
  Each sample took about 5 minutes (a band and vtune search of up to six runs of 3 to 3.5 ns, two at a time, and a 9.5 ns final run). The search then became four 2.4 ns runs with 6 ps steps (two bands at vtune = 0.6 V, then the chosen band at 0.45 and 0.75 V), one after the other, and the final run 5.6 ns with 2.4 ps steps, reading 16 periods. That took 99 to 217 s a sample, about 140 s in the median, where a search run took about 18 s and the final run about 63 s.

  The search runs now stop at 1.9 ns and read whole ring cycles from 0.5 ns, at least two of them. The ring frequency read from 0.5 ns agrees with the 2.4 ns runs within 0.02 % near 3.2 GHz and within 0.6 % at band 16 at slow, which only chooses the band (mismatch sample 13, typical and slow). The final run takes 3.125 ps steps, 50 a period at 6.4 GHz. On sample 13 at typical it gave 6.4015 GHz, 2.356 ps of alternation and 54.42 % of duty where 2.4 ps steps gave 6.4020 GHz, 2.355 ps and 54.42 %, and it ran in 54 s instead of 63 s.

  In the mismatch run of the present design a sample took 109 to 269 s, 126 s in the median, while the machine's load average stood at 13 to 26 on 8 cores, so the aim of 90 s is not shown. A search run still took 12 to 19 s and the final run 55 to 60 s. Scaled from the final run's cost per step, about 7 s of each search run is spent before the first time step (estimate), so fewer search runs would now gain more than shorter ones.

  The start points (STARTS) came from schematic runs. On the extracted core the slow corner's start (band 3 at 0.33 V) landed below the tuning window, and the cold run at that corner had none, so it searched in full. They now come from runs of the search deck on the extracted core with the nominal models, 0.1 V either side of the point, at the band that the chip's search keeps (nearest 3.2 GHz at vdd / 2). In the mismatch run at the slow corner (``signoff sim signoff/gurix.toml doubler --corner slow -j 4`` on the code of eb3ed7d) every sample and the cold run took one search run and one final run, 92 to 157 s a sample with four at a time, and the whole command took 9 min 57 s.

  At -40 C and vcc = 1.71 V on slow models, a run with vtune above about 0.6 V reaches its operating point only by ngspice's transient operating point, after gmin and source stepping fail, which adds about 30 s (search deck at band 6: 22 s at 0.55 V, 50 to 57 s at 0.606 to 0.75 V). The cold run at that corner sits at 0.605 V. The starting guess for the bias does not help, even set to the converged values.

Swing of fwd_buffer at -40 C
  The 2f swing at the doubler output falls to about 56 mV at -40 C and vcc = 1.71 V, and fwd_buffer gave 0.36 V at the slow corner against the 0.4 V of cold_swing. Larger loads (290 and 500 ohm) gave only 0.38 V, and a stage-1 tail of 2.25 mA gave less, because its base charge loads the doubler. The output followers were the limit: 0.75 mA could not pull the link input down within half a period. Followers of 1.25 mA and 600 ohm second-stage loads give 0.43 V in a hand run at that condition.

Alternation after AC coupling
  AC coupling removed the ring's DC offset from the doubler's tails, but offsets inside the ring still shift each stage's switching point and so the duty of its phases, which the doubler turns into period alternation. The attempts so far, each with the doubler bench at the corner named and mismatch samples 1 to 4 (schematic):

  1. AC coupling through 1.18 pF with a 1 kohm common bias, ring loads w=4u l=1.6u: 1.79 to 2.56 ps at typical, 1.31 to 3.13 ps at slow and 1.92 to 2.09 ps at fast.
  2. Ring loads of 18 times the area (w=16u l=7.2u, same resistance), because the kit's rppd mismatch falls with the root of the area and a load offset of the first stage is an input offset of the second: 0.71 to 1.61 ps at typical and 0.50 to 1.71 ps at slow (samples 1 to 3). The alternation budget of this design still names the ring loads first, then the ring pairs and latches and the doubler pairs.
  3. Ring loads of 72 times the area (w=32u l=14.7u) and doubler pairs of 32 units a side, the two next groups of the budget: 0.58 and 2.49 ps at typical (samples 1 and 2, which draw other values than before because the device list changed). The heavier doubler inputs cut the 2f swing from 78 to 68 mV, band 16 at the slow corner became too slow for the search runs, and one slow sample stopped with a failed transient operating point. The change was dropped.

  The design of attempt 2, with fwd_buffer raised for cold_swing, was then run with 16 samples at each corner (doubler bench, schematic, 51 runs): the worst alternation is 2.36 ps at typical (sample 13), 2.23 ps at slow (sample 13) and 2.31 ps at fast, with 5 of the 47 samples above 2 ps and 19 above 1 ps. The ring's own offsets set the rest, and a larger ring pair or latch slows the ring that range_high needs. The row stays open.

Alternation still settling at the end of the final run
  slow sample 6 held the worst alternation of the clean-clone run of 982a4fc, 3.51 ps (extracted core). Its final deck, run by hand for 14 ns instead of 5.6 ns, gave 4.17 ps over 16 periods from 2.0 ns, 3.51 ps from 2.9 ns (the bench's window), 2.89 ps from 4 ns, 2.45 ps from 6 ns and 2.26 ps from 8 and from 10 ns, so the figure settles with a time constant of about 1.5 ns after the ring starts. fwd_buffer's input reference fell from 1.465 to 1.445 V over the run and its stage 1 tail from 0.787 to 0.761 V: the base current that the 2f swing draws through the 3 kohm reference load and the 2 kohm bias resistors reaches its mean only as the 337 fF input coupling caps settle. The duty moved by 0.07 % over the same run. The settled figure, 2.26 ps, still misses the 2 ps of alternation, so the row stays open. The bench still reads from 2.9 ns, which holds the doubler's 48 mismatch runs to their present length; in this sample its figure stands 1.25 ps above the settled one. The other samples were not run long. The cold run at the slow corner (-40 C, vcc = 1.71 V), whose fwd_buffer swing is the closest of cold_swing's figures to its limit, was run by hand for 14 ns from the final deck of the clean-clone run of 517b735: the swing read up to 5.6, 8, 10 and 14 ns was 0.4172, 0.4167, 0.4167 and 0.4163 V against 0.4 V, the lowest tail 0.557 V throughout and the duty 50.24 to 50.15 %, so those rows hold once settled.

Duty of mismatch sample 13
  In the same run sample 13 gave 54.4 % of duty at typical and 57.0 % at slow, against 46 to 54 %, with every other sample within 47.2 to 53.4 %. The duty was the same in every period (54.2 to 54.4 % at typical), so it came from an offset and not from the ring-frequency content that sets the alternation.

  The alternation budget of seed 13 at slow (``--corner slow --seeds 13``, schematic, at the sample's band 4 and vtune = 0.3713 V) put every group within 48.7 to 50.2 % when it kept one group's mismatch, because the devices switched off can change the draws of the devices after them. Hand runs of the doubler chain that keep every device's mismatch but one group's, as ``--leave-out`` now does, keep the draws of the ring and the doubler, and they name the first-stage pair of fwd_buffer:

  .. list-table::
     :header-rows: 1

     * - Mismatch switched off
       - Duty at fwd_buffer (%)
       - Stage 1 output offset (mV)
     * - none
       - 56.98
       - 30.1
     * - fwd_buffer stage 1 loads
       - 55.41
       - 25.4
     * - fwd_buffer stage 1 pair
       - 49.69
       - 4.2
     * - all of fwd_buffer
       - 49.48
       - 1.8

  The doubler output and fwd_buffer's bases held their duty within 0.7 % of 50 %, with 92 and 64 mV of 2f. The pair's offset put 30 mV between the stage 1 outputs, against 0.19 V of 2f there, and stage 2 amplified both.

  A larger 2f swing would cut this error only in proportion, and bringing 57 % under 54 % at slow would take about 75 % more swing at fwd_buffer's bases. The doubler's coupling caps pass 90 % of the ring swing into its bases, and the doubler gives about 0.37 of the ring's differential swing as 2f (72 of 194 mV at typical), which the two followers of a pair lose near the crossing where both conduct. The common bias costs nothing at 3.2 GHz. fwd_buffer's own 337 fF input coupling passes 70 % (64 of 92 mV at slow). Together that is far from 75 %, so the offset is removed instead.

  Stage 2 of fwd_buffer now takes stage 1 through 0.6 pF cap_cmim, and its bases are biased through 1 kohm from the mean of both stage 1 outputs, taken by two 4 kohm rppd, where the stage 1 offset cancels. With the same seed, sample 13 gives 49.05 % at typical and 48.57 % at slow, and the offset after stage 2 falls from 93 to 6 mV at slow (hand runs of the doubler chain at the bench's band and vtune, schematic). The alternation of sample 13 reads 2.52 ps at typical and 2.44 ps at slow in these runs, against 2.36 and 2.23 ps before. The devices after fwd_buffer's stage 1 now take other draws, so that part of the sample has changed. At -40 C and vcc = 1.71 V without mismatch, fwd_buffer swings 0.428 V at slow, 0.483 V at typical and 0.537 V at fast, and the lowest tail keeps 0.54 V (doubler bench run by hand with the nominal models, schematic).

Mismatch run with the AC-coupled stage 2
  The doubler bench was run with 16 mismatch samples at typical and slow on the schematic. Samples 1 to 15 at typical and 1, 2 and 4 to 12 at slow come from ``signoff sim``. Typical sample 16 and slow samples 3 and 13 to 16 come from hand runs of the same bench with the kit's mismatch sections and the same seeds, which reproduce the sign-off draws (the earlier design's sample 13 gave 54.42 % and 2.355 ps both ways at typical). Slow sample 3 needed the retry of its final run.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Duty (%)
       - Worst alternation (ps)
       - Samples above 2 ps
       - Lowest fwd_buffer swing (V)
     * - typical
       - 47.78 to 52.48
       - 2.55 (sample 13)
       - 1 of 16
       - 0.595
     * - slow
       - 47.07 to 53.18
       - 2.54 (sample 11)
       - 2 of 16
       - 0.660

  Every sample at these two corners lies within 46 to 54 %. At the fast corner only samples 1 to 10 were run, by hand, for lack of time: 48.65 to 51.90 % and at most 1.46 ps (sample 3). The duty_cycle row stays open until a full run holds it at every corner. The alternation row stays open as well.

Alternation on the extracted core
  With ring_core extracted, the doubler bench's 16 samples gave up to 2.96 ps of alternation at the slow corner, 2.82 ps at typical and 2.31 ps at the fast corner, sample 13 each time, with 4 of 48 samples above 2 ps (doc/layout.rst, Schematic against extracted). The budget by group at the slow corner names the ring loads first (1.47 ps worst, 1.10 ps RMS over seeds 13, 6 and 1), then the doubler pairs (0.92 ps) and the ring pairs and latches (0.60 ps), as on the schematic (the budget of one group's mismatch at a time, by hand on the code of commit ea3f320, extracted core). The sensitivity budget that replaced it ranks the doubler Q pair, the ring latches and the doubler I pair above the ring loads at slow (doc/alternation_budget.rst). No fix was tried on the drawn core, and the row stays open. Attempt 3 of Alternation after AC coupling raised the ring loads only together with the doubler pairs, so the ring loads alone are the next change to try, and a larger load area must then be drawn and extracted again.

Alternation read before the couplings settled
  The doubler bench read alternation from 2.9 to 5.6 ns. Slow sample 6 of the 32 fF bank read 3.60 ps in a window from 2.7 ns, 2.31 ps from 7.7 ns and 2.26 ps from 10 ns (hand run of its deck to 20 ns, extracted core of b0d59e7), because the doubler's 1 kohm and 1.18 pF couplings, its reference and the ring's own common mode settle with a time constant of about 2 ns. Smaller hold capacitance on the doubler's reference and a faster fwd_buffer reference did not shorten it. The bench now runs to 13.6 ns, reads the two windows of 16 periods that end the run and takes its figures from the later one, and it runs once more to 20 ns when the two differ by more than 0.05 ps, failing if they still differ.

Q pair offset turned into more alternation by fwd_buffer
  One mV on the doubler's Q pair gave 1.07 ps of alternation at slow and one mV on the I pair 0.45 ps, while the doubler's own output moved its rising edges by 0.57 and 0.46 ps/mV. An I offset widens a high pulse of the doubler output and a Q offset a low pulse, and a rising edge of a band-limited buffer comes later after a longer low level, so only the Q offset was amplified on rising edges (falling edges showed the reverse). An .ac of fwd_buffer at slow passed 3.2 GHz 1.92 times as strongly as 6.4 GHz, most of it in stage 1, whose 16 units a side and the 8 bases of stage 2 loaded its 290 ohm collectors. Stage 1's offset stops at the coupling to stage 2 (0.003 ps/mV in the budget), so stage 1 now has 4 units a side and stage 2 2 units a side, and the ratio is 1.42 with a near-linear phase. The two pairs then gave 0.52 and 0.51 ps/mV, and the budget's spread fell from 1.69 to 1.08 ps (``make alternation-budget`` at slow on the code of e84c37c with the earlier core, extracted).

Kickback of the divider's unequally loaded latches
  The first cml_div2's slave drove the second stage's clock input while its master carried only its wiring, so ip and in saw different kickback through the clock coupling: -0.16 ps of nominal alternation at slow, and +0.28 ps with the divider's clock inputs swapped. A second dummy divider on the master balanced it (+0.04 ps both ways) but stopped the first stage dividing at 5.0 and 6.4 GHz (divider_prescale at slow), and a passive copy of a clock input on the master left 0.06 ps between the two cases. Each latch of the first stage now drives one follower (npn13G2 Nx=1 with a 100 uA tail), the second stage is the half-size cml_div2_light clocked from the slave's followers, the master's followers carry a passive copy of its clock input, and every output of the first stage and of the Q dummy carries the same 5 fF of wire, because a wire on one latch alone moved the alternation by 0.02 ps. The swap then moves the nominal alternation by 0.002 ps (budget bench at slow on the code of 6587f0d, extracted core), for 0.26 mA more.

Base amplitude not raised by the ring current
  The ring's tails went from 44, 40 and 30 units to 60, 45 and 54 units, to raise the doubler's base amplitude by about 1.4 times. At 3.2 GHz the ring at slow then swung only 0.23 to 0.27 V (ring_swing_v, against 0.28 V before), because with the weaker latch the faster ring reached 3.2 GHz at band 9, with about 0.5 pF of bank on each phase, and the current that would have raised the swing charged that capacitance. The doubler pairs' sensitivity rose to 0.70 ps/mV with 32 units a side, the budget's spread was 1.04 ps at slow, and slow sample 13 gave 2.19 ps (doubler and budget benches on the code of 785e134, extracted core). The ring's speed is set by the latch's share: with 48, 50 and 52 latch units 3.2 GHz at slow moved to band 5, 2 and 0, the swing rose to 0.29, 0.36 and 0.42 V, and the I pair's sensitivity fell to 0.56, 0.48 and 0.42 ps/mV (nominal runs of the budget's deck with the extracted netlist's latch tails scaled). The latch tail is now 52 units, and the spread is 0.61 ps (budget bench on the code of 60e6155, extracted core).

Band 0 and the latch tail
  With the tails at 60, 60 and 54 units and the redrawn core, band 0 with vtune at 0.9 V reached only 6.05 GHz of forwarded clock at slow (core_reach), and the schematic core 8.09 GHz against 10.92 GHz with a 40-unit latch. A 45-unit latch gave 7.25 GHz but too little swing at 3.2 GHz (above), and 52 units give 6.59 GHz, 3 % over the limit. A weaker latch also raised the slowest band, so the bank unit went from 32 to 55.7 fF, which cost band 0 only 0.3 %. The ring bench gives range_high 6.68 GHz, band_overlap 11.8 % and ring_gain 17.1 %/V at slow and range_low 3.47 GHz at fast (on the code of 60e6155, extracted core). Two further attempts at the spread cost range: ring latches of 32 units a side left band 0 at slow under 3.2 GHz at 0.9 V, and doubler pairs of 48 units a side raised the spread from 0.82 to 0.89 ps, because the extra base load lowered the swing (netlist edits of the extracted core of 6587f0d).

Ring bench timed from the earlier core
  The ring bench times its end runs from band 0 and band 31 frequencies recorded for the earlier core. The redrawn core's band 31 runs about 20 % slower, so its runs ended before the ring had settled ("periods still move" at every corner). The record holds the redrawn core's frequencies now, and the spread for unrecorded conditions reaches down to 0.85 GHz.

Low bands faster at the fast corner
  At the fast corner, mismatch sample 1, bands 0, 2 and 4 ran at 5.19, 5.34 and 5.42 GHz at vtune 0.6 V and band 8 at 5.26 GHz, so the lowest bands run faster as the code rises. The doubler bench's check that the frequency falls from band 0 to band 8 failed every fast sample. The band search never reaches these bands at the fast corner for any of the three ratios, and the doubler bench now takes its band from the slowest falling segment of bands 0, 8 and 16, extrapolated past band 16. A fourth search band at 24 gave less than two ring cycles in the short search run at slow. The cause, probably the larger switches' junctions on the open plates, is not found yet, and the ring bench measures only bands 0, 4, 12, 20 and 31.

Pump too strong for the redrawn ring's gain
  The ring's tuning tail of 54 units raised its gain at the tabled bands to 0.98 to 1.17 GHz/V at typical and 1.47 to 1.83 GHz/V at fast, against about 0.87 and 1.23 GHz/V before. With the pump's base group of three units (37.5 uA at code 0) the fast corner's crossover reached 4.99 MHz at N = 24 and 4.66 MHz at N = 32, over 4.4 MHz, and typical lost 55 degrees at its tabled codes (model bench, clean-clone run of 68b69e5). Two units put N = 32 at fast at 3.10 MHz, under the 3.3 MHz floor, and the redrawn ring leaves only 3.3 to about 3.9 MHz with 55 degrees at slow and typical, because tune_vi's pole into the 54 tuning tails sits at 18 to 22 MHz. 17/7 and 18/7 of a unit each left one case short, 3.21 MHz at slow N = 24 and 3.04 MHz at typical N = 28. The base group now has 17 and seven-eighths source fingers, 143/56 of a unit (31.9 uA), with its sink and switches scaled alike, and the table was derived again from the model bench's fits (clean-clone run of 34717a9). The model bench's own fits in the next clean-clone run gave typical N = 28 only 54.95 degrees with Kd at 1.4 Icp, so C1 went from 40 to 48 pF (12 units of 4 pF), which moves the zero from 398 to 332 kHz and gave that case 55.8 degrees in the derivation (the fits of that run with C1 scaled, model).

Loop regressions after the ring redraw
  The clean-clone run of 736cc85 met every alternation row and the model's margins, and missed three rows that the earlier core met. model_agreement reached 46.35 % at slow, where the loop locks at band 2 with vtune 0.70 V and pump code 5 and the transistor run settles at -13.3 ps while the charge fit crosses zero near -4 ps; the cause is not analysed yet. pump_match reached -7.69 % at fast and code_step_phase 11.98 ps, because the base group of 143/56 of a unit (17 source fingers of 8u and one of 7u, sinks of 2 x 7.66u against the unit's 6u) does not scale its source and sink alike. A base group of whole unit fingers that still lands every tabled crossover between 3.3 and 4.4 MHz with 55 degrees, or a finer code step, is the next step. The three rows stand in signoff/pending.

Band search from recorded points
  The doubler bench started from a band and vtune recorded for the earlier core and stepped along a recorded gain, which put the redrawn core's samples at vtune 0.11 to 0.38 V and needed a second final run for many of them. It now searches from its own short runs only. The line of 1/f through bands 0 and 16 put the slow corner's band three codes too fast, because the bank's steps shrink toward band 0, so the band comes from the nearest two of bands 0, 8 and 16, and vtune must lie within 0.3 to 0.9 V. The guess of the bias's levels (.nodeset) that the older core needed stopped the operating point of every search run at vtune 0.75 V in bands 3 to 6 and is gone.

Operating point of a search run
  Mismatch sample 12 at the slow corner stopped in its band 3 search run at vtune = 0.75 V with "Transient op failed, timestep too small", so that sample gave no figure. The same failure was met once with the 32-unit doubler pairs. The message comes from the operating point before the transient, where gmin and source stepping both gave up. The bench now runs such a run once more with rshunt = 1e12 (1 Tohm from every node to ground), half the time step and a smaller, later start-up kick, and it prints the first error and the outcome of the second run on lines that begin with "retry". A second failure still fails the sample. With the present circuit the same run of sample 12 passes at the first attempt.

  In the mismatch run of the present design the final run of slow sample 3 (band 4, vtune = 0.3611 V) met the same failure, with NaN at every node. A first retry with itl1 = 500, 50 gmin and 50 source steps failed again. Operating points of that deck by hand show the cause and the cure: the unchanged deck fails, rshunt = 1e12 alone passes, a vtune 0.5 mV higher passes, and rshunt together with the extra gmin and source steps fails. The retry therefore uses the shunt alone.

  On the extracted core, mismatch sample 1 at the fast corner lost the operating point of its search run at the recorded start (band 23, vtune = 0.61 V) with "Transient op failed, timestep too small", and the retry ran through (doubler bench, ``signoff sim`` on the code of ea3f320). The other 50 runs of the three corners needed no retry.

Ring gain of the dynamic-load variant
  The load comparison bench (benches/doubler_loads.py) first took the dynamic-load variant to 6.4 GHz along the product doubler's ring gain. At the fast corner the variant's ring gains 1.70 GHz/V at band 25, against 1.14 GHz/V with the product doubler, so its two final runs missed by -6.0 % and +2.7 % and the bench failed. The bench now measures the variant's own gain with two short runs in the product's band, and it corrects a final run along the gain that the final runs show. At the slow corner the variant then landed at vtune = 0.15 V, where tune_vi gives the ring less current than the loop's window allows, so both variants are now held to a band whose vtune lies within 0.3 to 0.9 V.

Band search at fast transistors and 125 C
  In the fast_hot_low crossing the doubler bench's search chose band 29 from bands 0 and 16 (4.958 and 3.792 GHz at vtune = 0.6 V), moved to band 28 because band 29 asked more than 1.2 V, and set vtune to 1.158 V. Its two final runs gave 6.052 and 6.060 GHz, the second at vtune = 1.361 V, above that case's vdd of 1.14 V, so the run gave no figure. The search takes 1/f as linear in the code from bands 0 and 16, which overshoots by several bands above band 16 where the period bows below the straight line, and the ring gain measured at 0.45 to 0.75 V has fallen by 1.16 V. The crossing run now chooses the band again between the two measured bands nearest the target when vtune ends outside 0.3 to 0.9 V, and it ran band 22 at vtune = 0.566 V (6.382 GHz). At the sign-off corners the doubler bench starts from its recorded points and searches in full only where a mismatch sample leaves the tuning range, and benches/doubler.py still has the straight-line search.

Detector, pump and filter
-------------------------

Plain mirrors in the pump
  Channel-length modulation moved the pump current by 14 % over vtune = 0.3 to 0.9 V. A replica unit with both switches on and a low-current amplifier now sets the sink gate line so that the replica node sits at vtune, and up and dn match within 0.7 %.

Replica amplifier at vtune = 0.9 V
  The first amplifier shared its output with the input pair's source node and could not pull the sink gates low at 0.9 V, so the mismatch was -8 % at the slow corner. Both halves are now folded through mirrors into the output.

Long reset pulse
  The first detector's reset pulse was 580 ps, because the delay inverters were weak and loaded. The reset was rebuilt.

Late up pulse
  Up was 36 ps late, because the PMOS switches had twice the gate load of the NMOS switches. All four switches are 4u.

Charge stored at the switches
  Pass-gate outputs reached only 0.2 V inside the pulse, the PMOS source node rose by 0.2 V and stored about 20 fC, and the net charge was -10 fC a cycle. Every switch gate is now driven from a large inverter. Two other cures, gates that turned the dummy switches off late and skewed-edge drivers, did not reach the rail inside a 130 ps pulse and were dropped.

Clamps on disabled pump groups
  Clamps that tied the floating nodes of disabled groups to the dummy opened a path from the dummy to vtune, and the DC match read +33 % and -19 %. They were removed, because with full-swing drivers one switch of each pair is always on.

Detector gain near lock
  With a 130 ps pulse the detector gain within 20 ps of lock was 2.2 times Icp, because the reset gate's delay depended on which input came last and the output drivers had not settled before the pulse ended. A mirrored NOR and a 165 ps pulse bring it to 1.5 times Icp. The pulse is 165 ps at typical, 244 ps at slow and 124 ps at fast, longer than the 100 to 150 ps aimed at, and the loop model must use the measured detector gain.

C2 of the filter
  The vtune node measured 0.617 pF with an 18u capacitor, and 18.5u gives 0.644 pF with the pump, tune_vi and the wire estimate.

Detector running during the band search
  The detector had no enable, so during a band search, with the ring off frequency and hold high, it pumped one way for about half of each cycle and vtune ran towards a rail. pump_en now feeds the detector's reset driver, which became a NAND, so pump_en low holds both flip-flops in reset and up and dn low. In one transistor run of a search trial (bias, ref_buffer, detector, pump and filter, hold high, div_out at 92 MHz from 50 ohm, 72 reference cycles) vtune stays within 1.17 mV of its starting level at typical and 0.02 mV at the fast corner with pump_en low (search_hold, pump bench, schematic). The same deck at typical with pump_en high takes vtune from 0.598 V to 1.18 V.

Spur estimate from the DC mismatch
  The first estimate took the up and dn DC mismatch over the reset pulse and gave -75.8 dBc against -43.7 dBc from the bench at the fast corner, because the switches and drivers put charge on vtune each cycle that the DC currents do not show. The bench now reads the pump's output current through a 0 V source, takes the mean charge a reference cycle over the 10 measured cycles, and turns that train of charge packets into a tone of ``|Z(fref)|`` 2 Q fref on vtune. At typical the pump puts -1.30 fC a cycle on vtune, the estimate is -48.7 dBc and the bench gives -46.8 dBc (1.9 dB apart). At the fast corner the net charge is -0.66 fC, the estimate -49.8 dBc and the bench -43.9 dBc, 5.9 dB apart, close to the 6 dB of the row spur_estimate (pump bench, schematic, code 2 from the table at band 31 at both corners). The estimate falls further short where the net charge is smaller still, because the tone then comes from the timing of the up and dn packets (see the crossings).

Lock run started away from its initial vtune
  When the lock deck's operating point fails, ngspice falls back to a transient start and drops the .ic on vtune without an error, so the bench read a spur from a run that began at 0.19 to 0.29 V instead of 0.6 V (pump runs with footer pumps at 6ef2d15 and 80c8f2c, see Up and dn mismatch at ff and 125 C). The bench now fails a lock run whose vtune starts more than 10 mV from its initial condition.

Model bench time-out on a loaded machine
  With the extracted core, the filter-loaded charge run and the pole measurement, the model bench at the fast corner ran past its 30-minute time-out with one worker beside eight other runs (``signoff sim`` at 23d2afe), in the cold starts after its fits. Its time-out is now 40 minutes. In the clean-clone run of 982a4fc it took 13.1 to 19.4 minutes.

Pump code from the table
  The pump bench used code 3 at every corner, while the chip takes the code from its table of ratio and band. The bench now finds the band for 6.4 GHz and asks the pump-code table for ratio code 2 at that band.

Pump bench without the ring
  Where spice/ring.spice was missing, the pump bench took a constant gain of 1.15 GHz/V and still printed a spur. It now fails.

Operating point of the pump's decks
  In the slow and cold crossing the lock run stopped with "Transient op failed" and NaN in a bias HBT's thermal node. Without the 0 V sense source the same deck converged, but with vtune at 18 mV in place of its initial condition, because vtune floats between the tri-state pump and the filter. The lock and trial decks then set ``.options rshunt=1e12`` as the loop decks do. At the fast corner the lock run still failed in the same way, and it converged either without the sense source or with the bias before its master drain resistor, so the operating point was only marginal. Both decks now also give ``.nodeset v(vbn)=0.8 v(icp_ref)=0.7``, with which the operating point converges at typical, at the fast corner and in the slow and cold crossing.

Pump bench time
  The pump bench took 11.4 minutes at typical, about 6 of them in four ring runs and 6 in the lock run with a 3 ps step. The lock run now settles for 6 cycles instead of 10, steps at most 5 ps, and runs beside the search trial. The bench then took 6.0 minutes at typical and 6.8 minutes at the fast corner on a shared machine, still over the 6 minutes aimed at, and the four ring runs are about half of it.

Charge carried from one cycle into the next
  In the model bench's charge run at typical, the net charge for one phase error differed by 5 to 10 % between two cycles in a row at that error, because the dummy node (1 pF behind a 10 uA buffer) and the slow replica loop carry charge from cycle to cycle. The gain near lock read from single cycles scattered between 0.7 and 2 times Icp. The fit holds each phase point for three cycles and reads the last, which gives 1.26 times Icp at typical and 1.19 at slow. The pump itself is unchanged.

Band of the pump bench read from a straight line
  The pump bench chose its band from bands 0 and 31 with the period taken as linear in the code, so at typical it ran band 8, where the ring runs at 3.70 GHz, with the table's code 2 for that band (clean-clone run of a553dba), where the logic's search would keep band 12 or 13 with code 1. The bench now takes the band nearest 3.2 GHz with the period bowed in the code as the ring bench measures it, and ran band 12 (3.25 GHz) at typical, band 4 at slow and band 23 at fast, where the spur was -44.7, -45.2 and -42.6 dBc.

Operating point of the match deck
  In the slow_cold crossing the pump bench's match run (two pumps, each with its own bias, at DC) failed at vtune = 0.3 V with NaN in the thermal node of xbias_up's xq1_1, after it had converged at 0.6 and 0.9 V. The lock and trial decks give the bias a starting guess, and the match deck does not. By hand the same deck converges at all three points with ``.nodeset v(vbn_up)=0.8 v(icp_up)=0.7 v(vbn_dn)=0.8 v(icp_dn)=0.7`` (up 86.93 uA and dn 87.20 uA at 0.3 V), and also with ``.options rshunt=1e12`` alone. In a hand run of the pump bench with that line, the mismatch is -0.31 to +0.22 % and the lock run gives -42.28 dBc of spur, but the search trial then failed at its operating point with NaN in the bias, although its deck has both the shunt and the starting guess. The trial deck with the guess set to the bias bench's own levels in that case (vbn at 0.9 V and icp_ref at 0.53 V) failed as well, at another HBT of the bias. The trial's operating point at ss and -40 C is open, and the match deck's starting guess belongs in benches/pump.py, which this run did not change.

  The trial deck's operating point at ss and -40 C was tried again in hand runs of that deck alone (code 1, the tran stopped after its operating point), on the pump of commit 6ef2d15 unless noted:

  1. The deck as the bench writes it, with the shunt and the bias's starting guess, fails gmin stepping, source stepping and the transient operating point, with NaN in xbias.xq1_1. On the pump of commit 80c8f2c it fails in the same way.
  2. Starting guesses failed in the same way: vtune and the C1 node at the hold level (``v(vtune)=0.58 v(xfilter.zero)=0.58``), every node of the bias core at that case's own levels, and ``.ic v(xfilter.zero)=0.578``.
  3. Two initial conditions converged by dynamic gmin stepping, and neither was put in the bench. ``.ic v(vtune)=0.6 v(xfilter.zero)=0.6``, as in the lock deck, fights the hold divider, which holds the C1 node at 0.578 V, so vtune would settle by about 20 mV during the trial and search_excursion would read that settling. ``.ic v(vbn)=0.8 v(icp_ref)=0.7`` in place of the bias's guess leaves vtune at its hold level (0.567 V), but starts the bias away from its own levels in that case (vbn 0.90 V, icp_ref 0.53 V), so the trial would begin with the bias settling.

  The trial's operating point at ss and -40 C stays open. A run that starts the bias from its own levels, for example an operating point of the bias alone handed to the trial as its initial condition, has not been tried.

Up and dn mismatch at ff and 125 C
  In the fast_hot_low crossing (ff, 125 C, vdd 1.14 V, vcc 1.71 V) the pump bench read -2.56, -3.31 and -3.97 % of up and dn mismatch at vtune = 0.3, 0.6 and 0.9 V with the table's code 0, against the 3 % of pump_match. A hand operating point of the match deck at that crossing on commit 326764a, which reads every device's current, found the path. The sinks of the seven disabled units, with their gates at vss and 0.6 V across them, leak 0.27 uA a unit (1.91 uA in all), and the dn switches, which keep toggling in a disabled group, deliver it to vtune. The disabled sources leak 0.105 uA in all on the up side. The mend tried was to put the sinks on nmos footers (4u by 0.13u a unit) that the code bits turn off, with the same footer held on in the base group and the replica, so that every sink sees the same drop of 7 to 10 mV. Each attempt ran the schematic pump with the extracted ring core:

  1. Footers on every sink. The first netlist named the footer nodes f1 to f3, and f2 is also the replica amplifier's turning mirror, so at code 7 dn read 2.4 to 6.6 mA in hand runs of the match deck. With the footer nodes renamed, hand match runs gave -0.08 to +0.38 % at the crossing at code 0 (each disabled sink now leaks 0.011 uA) and -0.30 to +0.72 % at codes 0, 3 and 7 at the three sign-off corners. ``signoff sim scripts/crossings.toml pump --corner fast --at temp=125 --at vdd=1.14 --at vcc=1.71`` on commit 6ef2d15 gave pump_match +0.376 %, spur -46.11 dBc, spur_estimate_error_db -0.46 dB, net charge -1.02 fC a cycle and search_excursion 0.0001 mV (band 22, code 0), and the typical corner met every row. At the fast corner, however, the spur rose from -42.06 to -29.48 dBc (net charge +0.22 to +5.40 fC a cycle). The lock deck's operating point failed gmin and source stepping there, and the transient operating point that ngspice then takes drops the initial condition on vtune, so the lock run started at 0.286 V instead of 0.6 V. The off footer and the off sink leave the node between them floating, which at -40 C has only the shunt of 1e12 ohm. The same deck at code 7, where no footer is off, converged by dynamic gmin stepping.
  2. Deck options on that lock deck, in hand runs at the fast corner: ``.options gminsteps=50 srcsteps=50`` and ``.options gmin=1e-11`` failed as before, and a starting guess for the pump's sink gate line and dummy node (``v(xpump.vbn_cp)=0.4 v(xpump.dummy)=0.6``) failed as well. ``.ic v(vbn)=0.8 v(icp_ref)=0.7`` in place of the bias's starting guess converged, but it starts the bias 25 mV off its level, so it was not kept.
  3. A small pmos on each disabled group's footer node (0.5u by 0.13u, gate on the code bit) lifts that node to vdd. The node then has a DC level, and the off sink sees its gate 0.3 to 0.9 V below its source. The lock deck at the fast corner converged by dynamic gmin stepping, and the hand match run at the crossing gave +0.06 to +0.53 %. ``signoff sim signoff/gurix.toml pump --corner fast`` on commit 80c8f2c gave pump_match -0.299 % (-0.348 % before), spur -42.83 dBc (-42.06), spur_estimate_error_db -15.15 dB (-15.33), net charge +0.21 fC a cycle (+0.22) and search_excursion 1.084 mV (1.085), in 6 min 15 s. At the crossing on the same commit it gave pump_match +0.53 %, spur -46.83 dBc, spur_estimate_error_db -0.59 dB, net charge -0.93 fC a cycle and search_excursion 0.0001 mV (6 min 19 s). At typical, however, the lock deck's operating point now failed gmin and source stepping, the lock run started with vtune at 0.187 V, and the spur read -33.47 dBc (-45.81 dBc before, net charge +4.97 fC a cycle against -0.80 fC), outside the -35 dBc of reference_spur (5 min 44 s).

  .. list-table:: Pump bench before and with the footers (schematic pump, extracted ring core)
     :header-rows: 1

     * - Run
       - pump_match
       - spur
       - estimate error
       - net charge
       - search excursion
     * - typ, 326764a
       - -0.262 %
       - -45.81 dBc
       - -3.61 dB
       - -0.80 fC
       - 0.0003 mV
     * - typ, 6ef2d15
       - -0.206 %
       - -45.90 dBc
       - -3.71 dB
       - -0.78 fC
       - 0.0009 mV
     * - typ, 80c8f2c
       - -0.205 %
       - -33.47 dBc
       - -0.08 dB
       - +4.97 fC
       - 0.0006 mV
     * - fast, 326764a
       - -0.348 %
       - -42.06 dBc
       - -15.33 dB
       - +0.22 fC
       - 1.085 mV
     * - fast, 6ef2d15
       - -0.300 %
       - -29.48 dBc
       - -0.22 dB
       - +5.40 fC
       - 1.086 mV
     * - fast, 80c8f2c
       - -0.299 %
       - -42.83 dBc
       - -15.15 dB
       - +0.21 fC
       - 1.084 mV
     * - fast_hot_low, d421c5c
       - -3.97 %
       - -36.74 dBc
       - +0.26 dB
       - -3.32 fC
       - 0.0001 mV
     * - fast_hot_low, 6ef2d15
       - +0.376 %
       - -46.11 dBc
       - -0.46 dB
       - -1.02 fC
       - 0.0001 mV
     * - fast_hot_low, 80c8f2c
       - +0.53 %
       - -46.83 dBc
       - -0.59 dB
       - -0.93 fC
       - 0.0001 mV

  The slow corner gave no figure on 6ef2d15, because the bench's first ring run (band 0, vtune 0.6 V), which holds no pump, stopped with "Transient op failed". The crossing before the mend is the crossings' run at d421c5c, and a hand match run on 326764a gave the same -2.56 to -3.97 %.

  The footers were therefore taken out again, and spice/charge_pump.spice is as at commit 326764a. The pump's DC match at the crossing is mended by them in every run, but the lock deck's operating point turns on small changes of the netlist, each time with NaN in the bias, and its transient fallback drops the initial condition on vtune. The case stays open until the lock deck starts from a settled state that does not hang on the operating point. Note also that the disabled sources leak 0.105 uA into vtune at the crossing, which the footers did not address.

Spur estimate where the net charge is small
  The net-charge estimate falls short of the bench where the pump puts little net charge on vtune a cycle, because the tone then comes from the timing of the up and dn packets. The attempts, each against the pump bench's own spur:

  1. The up and dn DC mismatch over the reset pulse: -75.8 dBc against -43.7 dBc at the fast corner (schematic, see above).
  2. The net charge a cycle, which the bench uses: -13.2 dB at ff with wcs passives on the schematic ring (crossings at a9c56bf, -0.24 fC a cycle), -25.2 dB at the fast corner (clean-clone run of a553dba, +0.08 fC), and in the crossings on the extracted core at d421c5c -7.59 dB at ff with wcs passives (+0.48 fC, code 0) and +0.26 dB at ff, 125 C and 1.14 V (-3.32 fC, code 0).
  3. The fundamental of the pump's output current at 100 MHz times ``|Z(fref)|``, from the same lock runs at d421c5c (hand analysis of i(vsense) over the 10 measured cycles): -49.87 dBc against the bench's -45.01 dBc at ff with wcs passives (-4.86 dB), and -37.42 against -36.74 dBc at ff, 125 C and 1.14 V (-0.68 dB). It holds the packets' timing as well as their net charge. The Fourier integral must run on the simulator's own time points, because the 64 points a cycle of the bench's tone measurement are coarser than a 150 ps packet.

  The third form brings both cases within the 6 dB of spur_estimate, and the pump bench's estimate has not been changed to it yet.

Replica amplifier oscillating on its own
  The replica amplifier's loop rang at 55 MHz with no detector edges (7.7 mV peak to peak on vbn_cp at typical and code 0), and in a hand-run kick deck (the idle pump in the search state, as the pump bench's kick runs now hold it) a 1 fC kick on vbn_cp grew to 3.4 times its first swing after 200 ns. The switches cascode the replica's source and sink, so the replica node sits near 2 Mohm and its pole lay near 2 MHz, under the amplifier's crossover, and the two poles left no phase. A resistor from the replica node now brings that pole above the crossover, so vbn_cp's capacitor is the one dominant pole. The first version returned 20 kohm to the dummy with the amplifier comparing the replica node with vtune, and the holder's error under a one-sided DC load (50 to 95 mV at code 0) then set the sink current 5 to 7 % high in the match run at typical. Returned to vtune (50 kohm) it cured the kick, but it loaded the filter above the replica loop's bandwidth, and the model bench's filter fit then failed with 5.3 % of the admittance unfitted at typical. Returned to the dummy (200 kohm) it stays off the filter, and the holder's error under a one-sided DC load (60 to 270 mV) costs 0.5 to 1.8 % of up and dn match through it. With 1 pF on vbn_cp that version grew a kick at the fast corner and code 0, and with 4 pF every kick at codes 0, 3 and 7 at the three corners falls under 3 % of its first swing within 40 ns (hand runs of the kick deck, schematic pump, filter held by the hold switch).

Disabled groups and the dummy's holder
  A disabled group kept toggling its switches with its source and sink off, so its source and sink nodes floated between off devices and switched charge onto a dummy that a 10 uA buffer held. Every group's four switch gates now pass through pass gates that a disabled group turns off, and pull-ups and pull-downs then hold its output switches off and its dummy switches on, so its nodes rest on the dummy. The base group has the same pass gates held on, so that every group switches with the same delay. The holder's two halves each have a tail of 1.25 Icp in groups that follow the code, and 2 pF decouples the dummy.

Amplifier offset through the replica resistor
  With the resistor returned to vtune, the amplifier's systematic offset (2 to 4 mV) drove 0.05 to 0.08 uA through it into vtune, which the lock run read as -0.7 to -1.0 fC a cycle of steady charge (pump bench at the three corners, hand runs). An open-loop lock run shows a steady current as drift and not as a tone, so the bench's spur fell to -60 dBc while its net-charge estimate stayed at -44 to -51 dBc, 10 to 16 dB apart. Returning the resistor to the dummy removes that path.

Charge run into the filter at code 7
  Into the loop filter, a one-sided pulse of 1.2 ns at code 7 (400 uA) puts 480 fC on about 0.8 pF of C2 through R1, which takes vtune past the rails and the pump out of its headroom. The charge at plus and minus 1200 ps then fell 26 to 34 % short of a straight line at code 7 (hand runs of the pump bench at the three corners), which measured the filter's range and not the pump. The charge run now holds vtune at the hold level through the sense source, as the match run does, and the same pump then departs by 9.4 % at code 7 and 6.9 % at code 0 at typical.

Charge curve at the slow corner and code 7
  With vtune held, the charge a cycle at plus and minus 200 ps lies 8 to 11 % of Icp times the phase off the least-squares line through the charge points, and the departure at plus and minus 1200 ps stays under 2 %. The curve is steeper within about 30 ps of lock (1.31 to 1.42 Icp) than beyond it, so the points at 200 ps carry about 20 ps x Icp more than the line, and the lock phase sits a few ps early. The pump bench read 9.69 % at typical and 7.09 % at fast at code 7, and 10.73 % at slow, over the 10 % of pump_linearity (hand runs of the pump bench at the three corners on commit 7a901d3). The attempts, each a hand run of the slow corner's charge deck at codes 0 and 7:

  1. Pass gates of the switch gates twice as wide, so that the switches turn faster: 11.85 % at code 7 (near-lock gain 1.47 Icp), 8.30 % at code 0.
  2. 4 pF in place of 2 pF on the dummy, which cut its largest excursion at code 7 from 123 to 87 mV: 10.56 % at code 7, 8.36 % at code 0.
  3. Pass gates half as wide: 11.10 % at code 7, 8.59 % at code 0.

  The switch edges and the dummy move the figure by about a point either way, and the excess near lock follows the detector's reset pulse rather than the pump, so the row stays open at slow with the pump as drawn.

Time step of the charge run
  The charge a cycle near lock changes by about 0.1 fC for 2 ps of phase error, the difference of two packets of about 10 fC each, and it depended on the time step. Against a run with 5 ps steps and a tenfold tighter tolerance, steps of 20 ps set the gain near lock 30 % low, and steps of 100 or 200 ps 40 % high or with the wrong sign (hand runs of 20 cycles of the charge deck at typical). With ``trtol=1`` the steps stay short at the edges and grow to 200 ps between them, which came within 10 % at a quarter of the points of 20 ps steps. The charge run now uses that, and so does the model bench's charge fit, which at typical then ran in 94 s instead of about 3 minutes and read a detector gain of 1.286 Icp against 1.244 Icp with 20 ps steps (hand run of the model bench's charge deck on the pump of commit 7a901d3). The pump-code table is checked with the gain at 1.2 and 1.4 Icp as well as the measured one.

Pump bench time
  With the kick and charge runs the pump bench took 19 to 20 minutes a corner in a clean-clone run of .ci/run (commit f812ff8), whose chip rows took 37.4 minutes and whose whole run about 47 minutes, over the 40 minutes that CI aims at. The pump bench starts after the doubler's 51 runs, so it ended the rows, and its lock run with 5 ps steps (9 minutes under load) held back one of the three charge runs. The lock run now steps as the charge run does, each code's charge points are split over three decks that run side by side, the bench runs six decks at a time, and the charge runs at codes 0 and the table's highest are made at typical alone, while code 7, whose curve departs most, is run at every corner. Codes 0 and 1 departed by 8.39 and 8.83 % at slow and by 5.51 and 5.46 % at fast in the hand runs on commit 7a901d3.

  With the loop bench making its own fits, its transistor run back at ten cycles and the model bench's charge fit at eight cycles a point, the charge runs at codes 0 and the table's highest at typical (six decks, about 45 run-minutes of the clean-clone run of 301c180) are left out. Code 7 is still run at every corner, and the tabled codes' charge curves are measured into the filter at every corner by the model and loop benches' charge fits, which the pump_linearity row does not judge. Codes 0 and 1 departed by 6.83 and 7.47 % at typical in the clean-clone run of 301c180.

Time step of the lock run
  The lock run stepped at most 5 ps, about 2000 steps a cycle, and took about 5 minutes a corner. With ``trtol=1`` and steps of up to 200 ps, as in the charge run, the same deck at typical gave -0.240 against -0.239 fC a cycle, 0.103 against 0.101 mV of ripple at 100 MHz and -60.79 against -60.93 dBc of spur, in 36 s (hand runs of the lock deck of the pump bench on commit 7a901d3). The lock run now uses those settings.

Edge times of the charge run's sources
  The charge run's PWL sources printed their edge times with seven digits, which at 2 us of run rounds each corner to 1 ps, so a phase step of 2 ps landed 0.3 to 2.3 ps off. The times now carry ten digits, and the bench reads the phase error at the detector's inputs in any case.

Hold level with 40 pF
  With C1 at 40 pF the hold divider (2 x 19 kohm) and its pass gate (about 3 kohm at mid-rail at slow) took 3.8 us to bring the C1 node within 1 mV of the hold level from a rail at the slow corner, against the 72 reference cycles before the first trial counts, and left it 144 mV off there. The divider legs are now 2 kohm and the pass gate 8 and 16 um wide, which settle within 0.54 us at slow (filter alone from each rail, hand runs). The divider draws about 0.3 mA while hold is high. The first loop's 16 pF had missed as well (1.57 us, 26 mV off).

Pump-code table with the new filter and pump
  The table was derived again (model/pump_table.py) from model bench runs at the three corners on the schematic pump with the 40 pF filter and the extracted core. Every ratio keeps code 0 except N = 32 at bands 0 to 8, which the slow corner reaches and where code 1 gives 57.8 degrees at a 3.55 MHz crossover. At the fast corner and N = 32 the crossover is 4.01 MHz with the measured detector gain and 4.47 MHz with 1.4 Icp, 1.6 % over the 4.4 MHz that the table aims at, on the lowest code, and the margin there is 58.0 degrees. The closed-loop bandwidth spans 3.3 to 7.4 MHz over the corners and ratios.

Pump match under mismatch
  The match run held up on in one pump and dn on in a second pump, each with its own bias cell, so under mismatch it also read the difference of the two reference currents. It now alters one pump from up to dn. Under the kit's mismatch models the match spreads far beyond the 3 % that pump_match holds at nominal (doc/pump_mismatch.rst), because every unit source and sink is compared with the replica's own source and sink, each of about 3 to 8 um2.

Pump of 12.5 uA units
  The earlier pump's holder let the dummy sit 35 to 149 mV below vtune at 0.9 V, its sources left saturation at 0.9 V at slow (Icp 8 % down), its parked gate lines rested at the rails so that a code change put about 50 fC on vtune, and its codes stepped by 2 and 1.5 times. A pump of 12.5 uA units was drawn against all four (commit 70bfc08): Icp = 12.5 uA x (4 + code), 56u/3u sources in 7 fingers, every source and sink biased at every code with disabled groups steered to the dummy, a folded-cascode holder with nmos and pmos inputs and 49 to 62 dB of loop gain, and a replica amplifier of L = 2u devices with 50 kohm to the dummy and 5 pF. In its own DC and .ac decks at the three corners and four crossings it held the dummy within 0.25 mV of vtune, Icp within 3.0 % over 0.3 to 0.9 V and the replica loop at 72 to 90 degrees. At each end of the window one input pair of the holder turns off and its tail leaves saturation, which a 1.14 V supply cannot avoid with the inputs at vtune. The kit's pmos model gave a fifth of the expected current to a 48u/3u finger, so every pmos finger of that pump is 10u or less. Its fourth version, below, is the chip's pump.

  1. As drawn, its charge a cycle at code 7 departed from the line by 13.41 % at typical and 15.61 % at slow. While up or dn crosses over, both switches of a unit are part off and the source charges its drain node, and that charge came back through the switch over about 250 ps, near the reset pulse, so the gain within 23 ps of lock was 1.39 Icp. Switch and pass-gate widths moved it between 11.29 and 18.05 %.
  2. A cap of 0.25 pF a unit from each source drain to vdd brought the departure to 7.24, 8.61 and 5.67 % at typical, slow and fast. The lock run then carried -6.9 fC a cycle at slow and code 4 (a lock phase of -54 ps), code steps moved vtune by 5.3 to 6.1 mV, and the loop bench at slow failed on its own charge fit, its charge at 200 ps moving by 6 % between the halves of its cycles, after the whole chip's operating point had failed with four of its options.
  3. The same caps on the sink drains met holder_offset, replica_margin, kick_second_swing, code_step, code_step_phase and icp_window at every corner and held the net charge at 0.6 V to -0.5 to -0.9 fC, but the drains then carried charge for six to seven cycles after each phase step, so the model bench's charge fit failed at slow (-1.58 against -1.36 fC between the halves of a point), and so did half-size sink caps.
  4. Without the drain caps, each gate line of the switches is driven by an inverter that makes before it breaks (pmos lines fall fast and rise slowly, nmos lines the other way), and the base group holds three units, so Icp = 12.5 uA x (3 + code). Driven straight through the pass gates as in version 1, the lock run at slow carried -4.0 fC a cycle at 0.6 V (a lock phase of -30 ps) and a code step put 22.6 ps of phase on vtune; with the drivers -0.44 fC and 2.3 to 3.4 ps. With four base units the fast corner's N = 32 at code 0 crossed over at 4.53 MHz, over 4.4 MHz, and no code held it; three base units keep the adjacent codes within 1.33 times. The pump bench then met every row at every corner but pump_linearity, and the charge that the drains carry from one cycle to the next is the subject of the next note.

Charge memory of the pump of 12.5 uA units
  In the model bench's charge decks, where the pump works into the filter, the charge a cycle of the fourth version at slow and code 4 settled over five to six cycles after each phase step: at 1165 ps it rose from 83.1 to 97.1 fC, and after a step from -35 to -15 ps the first cycle read -1.39 fC against -1.01 fC settled, 15 % of the step, decaying about 0.6 times a cycle. The charge fit's check failed (-1.12 against -1.01 fC between the halves of a point's cycles). The cause is the dummy: each pulse lifts vtune by up to about 150 mV on C2, which decays through R1 in about 6 ns, and the holder, with a crossover of 5 to 20 MHz, lags it, so that over the cycles the dummy came to sit 35 mV above vtune at the next edge, and each unit's drain carries that step into vtune when it is steered. With the dummy tied to vtune by an ideal copy, the same deck rose from 88.6 to 91.5 fC within two cycles. Halving the holder's Miller cap, doubling the dummy's cap, cutting the unit sources' drain junction to a tenth, buffering or freezing icp_ref and vbn_cp, degenerating the holder's input pairs and filtering its vtune input each changed the memory by a few points at most (hand runs of the charge decks at slow). The charge fit now holds each point 13 cycles and averages the last 8, and the fit's decks take about half as long again. By estimate the memory, 15 % of a step in the charge arriving with a time constant of two reference cycles, costs about 3.5 degrees of phase at a 4 MHz crossover, which the model, fitted to the settled charge, does not hold. A holder that follows vtune's pulses, or a dummy that does not take the steered current, is the next step.

Near-lock gain of the detector
  Read at the pump's switch gates at slow, the width of up less the width of dn grew 1.3 to 1.4 times as fast as the phase error within about 20 ps of lock and settled to the phase plus about 22 ps beyond 200 ps: the later output's pulse is about 12 ps longer when the two inputs arrive together than when they arrive far apart. The likely cause is the reset gate: with the inputs far apart one of its pmos stacks has its inner node charged before the later edge arrives, and with the inputs together neither has; no run of the gate alone has confirmed it yet. This sets the charge curve's departure from its line (pump_linearity, 14.0 to 17.2 % with the fourth version of the pump of 12.5 uA units), because the line through every point follows the 21 points near lock. A reset gate whose delay does not depend on how far apart its inputs arrive is the next step.

Operating point of the whole chip with the pump of 12.5 uA units
  At the slow corner the loop bench's transistor run found no operating point with any of its options (the shunt and the bias guess, the guess alone, the shunt alone, and 1 Gohm shunts without the guess), each failing in the bias's xq1_1. The stand-in diodes on icp_ref in the other benches' decks were the earlier pump's 16u/0.5u, so the warm ring run guessed icp_ref at 0.579 V where the new reference mirror sits at 0.693 V; with the diodes drawn as the new mirror (one subcircuit, pump_reference in benches/loads.spice, which every such deck now takes) the guess was right and the run still failed. Hand runs of the operating point alone showed the cause: with the holder's output cut and the dummy tied to vtune it converged, and with the earlier pump it converged; starting guesses on every node of the pump and the bias did not help, and initial conditions on the pump's own nodes did. The transistor run now starts the pump's nodes at the levels of an idle pump's DC run at the same code and vtune (benches/loop.py, pump_levels), as it starts the ring and its loads at the warm ring run's levels.

Pump-code table on the edge of 55 degrees
  The table derived from one set of model bench fits gave N = 32 at the slow corner code 5 with 55.1 degrees at the highest detector gain. A second set of fits, after the model bench's tune_vi deck took the new reference mirror on icp_ref, read 54.68 degrees for the same code at the measured gain (1.43 Icp), and phase_margin_55 missed. The table was derived again from the second set, which gives code 4 there (57.6 degrees), and the clean-clone run of 919a792 held 55.60 degrees at slow. The slow corner's N = 24 and 28 still stand 0.2 to 0.4 degrees over 55 in the derivation, so a small change in any fitted block can move them under it; derive the table again after any change to the pump, the detector, the filter, tune_vi or the ring.

Operating point without the bias guess
  With the pump of 12.5 uA units the bias guess (.nodeset of vbn and icp_ref) made the operating point fail in the bias's HBT, in the lock decks at 0.6 and 0.9 V at fast, the model bench's pump-current deck at 0.57 V at slow and the whole chip's deck at typical, where the same decks without the guess converged. A deck whose operating point fails now runs once more without its .nodeset lines and with every node shunted by 1 Gohm (ngspice.plain_start). With 1 Tohm shunts the deck at 0.9 V at fast still fell back to a transient start. 1 Gohm takes under 1 nA from vtune, 0.01 fC a reference cycle.

Spur estimate where the net charge cancels
  Read at 0.3 V at typical on the earlier pump, the net charge was 0.06 fC a cycle and the estimate from it gave -73.7 dBc against a simulated -64.7 dBc, because the tone then comes from the shape of the up and dn pulses. The estimate is held where the spur is worst, and the bench prints its error at each vtune.

Drift under the ripple in the lock run
  A line fitted to vtune over the measured cycles took part of the 100 MHz ripple as drift, about 0.37 mV/us for a 0.5 mV ripple in sine phase to the window over 16 cycles. The drift now comes from a line through the means of whole reference cycles.

Loop bench
----------

Whole-chip operating point at typical on the extracted core
  In the sign-off run of d69edfd the loop bench's start run at typical stopped with "Transient op failed" and NaN in the bias's xq1_1, with both the 1e12 ohm shunt and the bias guess in the deck, so lock_typical, power and the transistor rows had no figure. Hand runs of the same deck's operating point converged without the shunt and without the guess, each alone, and failed with neither. The start run now tries the deck with both, then without the shunt, then without the guess (benches/loop.py, START_OPTIONS), and the transistor run uses the options that converged, because the TSPC divider's state at the operating point depends on the deck. In the clean-clone run of 982a4fc the start run at typical converged at the second options and the loop bench met every row but model_agreement at every corner.

Singular operating point of the whole chip
  The dynamic nodes of the TSPC divider and detector, together with vtune, which the tri-state pump leaves floating at DC, made the operating point of the whole chip fail after gmin and source stepping. The loop decks set ``.options rshunt=1e12``, a 1 pA/V shunt on every node that is far below the devices' own leakage.

Ring bench lighter than the chip
  The first ring bench loaded the doubler outputs, the serializer buffers and the divider with capacitors. In the first whole transistor run at typical the ring ran at 3.05 GHz at band 8 and vtune = 0.6 V, where the ring bench had measured 3.18 GHz, so the loop had to pull vtune to 0.94 V. The ring bench now loads the ring exactly as the chip does: fwd_buffer with the link input, the serializer inputs, and the whole divider with the detector and counter inputs on div_out. It then read 3.05 GHz at that point, and each run costs about twice the CPU time.

Operating point of the detector
  The detector is idle at DC only when both its inputs sit at one level, and with the reference low and div_out high its dn output is set, so the pump drained vtune to 0 V before the first edge and the initial condition on vtune was lost. The loop decks start the reference at div_out's DC level and hold the filter at the hold level (the loop filter's own hold switch) until 1 ns, so the run starts as the chip does after its band search.

Operating point of the ring bench with the whole divider
  With the whole divider level as its load, one ring run at typical (band 12, vtune = 0.9 V) stopped with "Transient op failed", because the TSPC divider's dynamic nodes leave the operating point singular. A 1e12 ohm shunt cured it at typical but not the bias at other corners, so the ring bench builds the divider as the chip does up to the TSPC divider's clock input and loads that input with two gates. The ring read the same 3.05 GHz at band 8 and 0.6 V either way.

Operating point of the settling run
  At the slow and fast corners the settling run stopped with NaN in the whole matrix. Two causes were found. The excess-phase node of the fitted ring had no DC path, and holding the filter with the hold switch at DC made the operating point fail at the slow corner. The fitted ring's integrator has a 1e12 ohm leak (a time constant of 1000 s), and the run starts with hold low and vtune and the C1 node set to the hold level by initial condition, with both detector inputs high.

Reference placed against the first div_out edge
  At the fast corner the first div_out edge of the transistor run came at 5.99 ns, before the 6 ns that the bench required, and the second came too late because the detector drains vtune while the reference is held. The bench now takes the first edge after the earliest time at which the reference can fall half a period before its first rising edge.

Doubler bench lighter than the ring bench
  The doubler bench had its own copy of the ring's loads, which lacked the divider's 10 fF wire estimates on the four ring phases and the cml2cmos converter after the second divide-by-2, so the ring it tuned to 3.2 GHz was not loaded as in the chip. Both benches now take the loads from one subcircuit, ring_loads in benches/loads.spice, which the doubler bench feeds from one supply a block to read each block's current.

Operating point of the charge run
  The model bench's charge run (bias, ref_buffer, pfd and charge_pump, with vtune held by a source) failed its operating point at typical, with trouble at the bias's enable inverter, and at slow its step control stalled on the source's branch current at a switch edge. The deck now holds vtune through 20 ohm, sets ``.options rshunt=1e12`` as the loop decks do, and drives the bias's en straight from the supply, since with en through 1 kohm the operating point still failed at typical with the pump at code 1. In the first sign-off run with the resized ring (pump code 1 at typical, 0 at fast) the operating point failed again at typical and fast, with trouble in the bias's xq1_1. The deck now gives the bias a starting guess (vbn 0.8 V, icp_ref 0.7 V) and drives en through 1 kohm as the other benches do, and the charge run then converged at all three corners (hand runs of the failed decks). The pump-current deck of the fits then failed at slow in the same sign-off run, and a hand run of it converged with the same guess, so the current and filter decks carry it too.

Transistor run drained before its first reference edge
  The transistor run at typical began its ten cycles with vtune at 0.178 V where the initial condition set 0.579 V. Two causes were found. The model's band fit read the middle bands up to 14 % slow (see Middle bands read from a straight line), so the ring at the kept band ran fast and the loop pulled vtune down. And the start run, which places the reference against the first div_out edge, was a different deck (the hold level and pump_en high), and the TSPC divider's state at the operating point depends on the deck, so in the clean-clone run of a553dba the transistor run's first edge came 1.6 ns after the start run's. The start run is now the transistor run's own deck at the lock vtune with the reference held and pump_en low, and the first edge then came 0.92 ns late at typical as intended. vtune still falls by 0.05 to 0.1 V in the first nanosecond, because the pump is not idle at the operating point, and recovers through R1 from the C1 node. The model starts from the state at the first reference edge, so the comparison includes it.

Middle bands read from a straight line
  The model took the ring's period as linear in the band code between bands 0 and 31. In the clean-clone run of 55bdc5d at the fast corner the search then kept band 19 for N = 32 with the lock at 0.637 V, where the ring bench measured about 3.58 GHz, so the transistor run's ring ran 11 % fast, its phase error fell by about 1 ns a cycle and the loop pulled vtune down to 0.33 V in ten cycles. The ring bench's bands show the period bowed in the code (band 16 at 0.875 of the straight line at 0.3 V and 0.887 at 0.9 V, fast corner), because a larger bank slows the edges as well as loading them. A period quadratic in the code through bands 0, 16 and 31 lies within 0.2 % of the ring bench at bands 12, 20 and 24. The model bench now runs band 16 at the hold level as well, and scales the straight line by that bow at the other vtune points, which keeps the fit to eleven runs.

Calibration failed at the fast corner's N = 24
  With the bowed band fit, the model's cold start at the fast corner never locked at N = 24 (model bench, ``signoff sim``), because the search set calibration failed. Band 31 runs at 2.464 GHz at vdd/2 there, 2.7 % above 2.4 GHz, which is 3.45 counts of 128, and the search counted 4 against a limit of 3. The earlier fit had passed on the same band with a count of 3, so the verdict rested on where the count window fell. The limit is now 4 counts, which still fails every ring more than 3.9 % off, inside the 4.05 % that the lowest ring gain reaches from vdd/2 to the edge of the tuning window. Band 31's own gain at the fast corner is 37.8 %/V, so the loop locks there at about 0.56 V.

A refused model start ended every row of the loop bench
  When the model refused the transistor run's start at typical (a phase of 2.7 ns, outside its fitted span), the bench printed Icarus's own message, whose lines begin with FATAL, and signoff then took the whole run as failed, so lock, power and the transistor rows lost their figures with model_agreement (``signoff sim`` at 1604de3). The bench now reports a refused start in one line of its own, with the assertion's text and without the simulator's severity word, and only model_error_pct stays unprinted.

Start run too short at the fast corner
  With the start run at the lock vtune, the first div_out edge at the fast corner came at 6.31 ns, just before the earliest usable time of 6.40 ns, and the next one after the run's 16 ns end, so the loop bench stopped with no edge (clean-clone run of a553dba). The start run now lasts 18 ns, the earliest time plus a whole div_out period with 15 % to spare.

Start-up period counted after the reference edge
  The count took the div_out periods that end after the first reference edge. With div_out 0.9 ns late, the divider's start-up period from power-up (20 ring cycles at typical) ends just after that edge and was counted as a wrong ratio (clean-clone run of a553dba). The count now takes the periods that start after the first reference edge.

Pole of tune_vi inside the loop
  With the start run fixed, the transistor runs of the clean-clone run of a553dba still left the model far behind: at typical the phase error went 917, 988, 1030, 1041 ps and then fell slowly to 599 ps after ten cycles, where the model from the same start fell to -93 ps (94 %), and at slow 883 ps fell to 202 ps against the model's faster pull-in (58 %). The ring frequency of the typical run follows vtune through a first-order lag of about 40 ns and sits 1.4 % under the model's ring at band 13 (least-squares fit of the run's cycle-by-cycle frequency, 1.4 MHz rms). The lag is tune_vi's vtn node: the 60 tuning tails put about 10 pF on it, and the one-unit diode that drives it, at about 40 uA, gives a pole near 4 MHz, inside the 5 MHz crossover. The model leaves this pole out, so its phase margin (56 to 58 degrees) is too high by about as much as the pole costs at the crossover, and the settling run, whose ring is behavioural, cannot show it. Scaling the converter and the vtn diode by twelve would move the pole near 50 MHz, but with en low the twelvefold mirror either lifts the converter's lv drain over 1.32 V (an idle current of 4 uA) or breaks ring_off (48 uA), and shorter tuning tails would raise their flicker noise ninefold, where tune_vi already sets most of the jitter. The fix needed a converter whose lv device is cascoded, so that the mirror can be switched off with en low. It is made (next note), and the model now carries the remaining pole (Pole of tune_vi in the model).

Cascoded converter against the vtn pole
  The vtn pole is set by the current in the diode that drives the 60 tuning tails, so tune_vi now runs at a higher current. The converter carries five times its old current through 7.6 kohm of degeneration (rppd and rhigh in the old ratio, the lv device five times as wide), the hv PMOS mirror copies it one to six, and vtn is a diode of 30 tail units, so every tail still carries the converter's current. The idle rhigh grows fivefold with it and still holds the tuning tails at their old current with vtune at 0 V. That idle current would reach vtn with en low, so an hv NMOS cascode now sits between the lv drain and the mirror. Its gate is held at vcc by a weak hv PMOS and pulled to vss with en low, which shuts the mirror off, and the idle rhigh then pulls the lv drain to vss.

  ``scripts/vtn_pole.py`` drives tune_vi with its real load (60 tail units, drains held 1 V under vcc) and reads the vtune-to-tail-current response with .ac and .noise at vtune of 0.3, 0.6 and 0.9 V. The table gives the lowest -3 dB frequency of the three points, the lag at the 5 MHz crossover at 0.3 V and the noise referred to vtune at 1 MHz and 0.6 V (schematic, before and after this change). The noise includes the tails' own and is an estimate.

  =====================  ====================  ====================
  Figure                 Before                After
  =====================  ====================  ====================
  -3 dB, slow            2.30 MHz              38.9 MHz
  -3 dB, slow at -40 C   1.77 MHz              33.1 MHz
  -3 dB, typical         2.55 MHz              45.5 MHz
  -3 dB, fast            2.98 MHz              55.0 MHz
  Lag at 5 MHz, slow     70 degrees            11 degrees
  Noise at 1 MHz, slow   147 nV/√Hz            56 nV/√Hz
  tune_vi current, typ   22 uA                 411 uA
  Load on vtune          17 fF                 85 fF
  =====================  ====================  ====================

  With en high and vtune at 0 V the lv drain reaches 1.063 V at most (fast transistors, wcs passives, 125 C, vcc = 1.89 V), where it reached 1.305 V before. The bias_off bench (``signoff sim``, schematic, all three corners at -40, 25 and 125 C) gives ring_off of 0.51 uA at most against 16.6 uA before, 1.26 V on the lv devices (the enable inverter, as before) and 0.354 V of collector-to-emitter voltage. The ring bench (``signoff sim``, schematic) gives a lowest gain of 16.97, 21.6 and 28.9 %/V at slow, typical and fast, an overlap of at least 8.55 % (7.85 % before), range_low of 2.46, 3.19 and 4.36 GHz, range_high of 7.64 GHz at slow and a hold-drift margin of 2.71 % at slow. The tails carry up to 10 % more current at 0.9 V than before, because the shorter mirror's output sits at a lower drain voltage than its input.

  The weak pull-up charges the cascode gate to 1.5 V within 235 ns of en rising at the slow corner (hand transient of the script's deck, 125 and -40 C), well inside the sequencer's bias wait of 64 reference cycles.

  The model now carries the remaining pole, which the model bench measures at every corner (Pole of tune_vi in the model). The converter's gate adds about 70 fF to the filter's C2 of 0.64 pF on the schematic. tune_vi draws about 0.39 mA more from vcc near lock, which adds about 0.7 mW at typical.

Pole of tune_vi in the model
  The model bench now measures the lag from vtune to the tuning tails at its own corner. Its tune deck drives tune_vi into ring_core's vtn port (extracted), with the ring's chip loads and the bias, and reads the core's supply current with .ac at vtune of 0.3 V, vdd/2 and 0.9 V in one ngspice run. The response is not a single pole. The tail current lags vtune by 2.7 degrees at 1 MHz already and falls by about 6 % up to 5 MHz, before two higher poles near 70 MHz take over (typical, 0.6 V). The slow part comes from the cascode's gate, which only the weak hv PMOS holds at vcc. Above a few MHz the gate follows the lv drain through its own capacitance, and it moves by 0.19 V per volt of vtune at 10 MHz (hand .ac of the tune deck at typical). The model takes the single pole with the measured phase at 5 MHz, where the margin is read, and interpolates it in vtune.

  ==================  ==========================  ==========================  ==========================
  Corner              Lag at 5 MHz (degrees)      Model pole (MHz)            -3 dB (MHz)
  ==================  ==========================  ==========================  ==========================
  typical             12.8, 9.66, 8.34            22.0, 29.4, 34.1            36.0, 51.6, 65.1
  slow                14.0, 11.1, 9.63            20.0, 25.6, 29.5            30.5, 41.5, 52.8
  fast                11.1, 8.23, 7.25            25.5, 34.5, 39.3            43.9, 64.9, 79.9
  ==================  ==========================  ==========================  ==========================

  The three figures of each cell are at 0.3 V, vdd/2 and 0.9 V (model bench, ``signoff sim``, extracted core). At 0.3 V the -3 dB frequencies lie about 20 % under those of ``scripts/vtn_pole.py`` on the schematic, which loads vtn with 60 bare tail devices and no core wiring. The Python model multiplies the open-loop gain by 1 / (1 + s / 2 pi fp), and the SystemVerilog ring steps a lagged vtune at each of its edges and reads its frequency there. A capacitor from the cascode's gate to vcc would hold the gate and remove the slow part of the lag. It is not made.

Charge fit history and the lock phase
  With the charge points taken in rising order from -1 ns, the fit at typical put zero charge at about -16 ps, while the settling run settled at -2 ps, so the model settled 16 ps away from the transistors after a 20 ps step (88 % of the step). The history of large dn pulses biased the points near lock through the pump's slow dummy and replica loop. Started with six cycles in lock and taken from zero outwards, the fit puts zero charge at -2.7 ps.

Model loop steps in Verilator
  In the first comparison at typical the Verilator build of the model printed phase errors of exactly 0 and plus or minus 1 ns in loop-step mode, while Icarus, from the same start state and parameters, gave 160, -100 and -174 ps at cycles 1, 5 and 9 against 160, -120 and -188 ps from the settling run. The Verilator cold start agreed with Icarus within 0.4 us. The loop bench runs its steps in Icarus, and the cold start stays in Verilator.

Operating point of the whole chip after the fwd_buffer change
  Once fwd_buffer's second stage was AC-coupled, the transistor run's first deck (the whole chip, finding the first div_out edge) failed its operating point at typical in the sign-off run, with trouble in the bias's xq1_1, while slow and fast converged. A hand run of that deck with a starting guess for the bias (vbn 0.8 V, icp_ref 0.7 V) converged, and the loop decks now carry it.

Start-up period counted and the model's refusal
  In a `signoff sim` of the loop bench at typical after the bias guess, the transistor run counted 21 ring cycles in its first div_out period, which the TSPC divider gives from power-up before the reference starts, and the model refused the transistor run's start (div_out 2.69 ns late, outside its fitted span), which ended the bench with no figure at all. The count now takes the periods that end after the first reference edge (32 in every one of them in that run), and a comparison that the model refuses is printed as missing, so model_error_pct is not printed and its row fails while the other rows keep their figures.

Transient step limit
  ngspice limits the step to the print step when no maximum is given, so a 1 ps print step gave 40,000 points in 40 ns of the settling run. The decks give the maximum step explicitly (20 ps for the settling run, 5 ps for the transistor run).

Model agreement on the extracted core
  The loop bench at typical (``signoff sim``, extracted core, band 13, pump code 0) was run after each change to the model. The figure is the largest gap in any cycle as a share of the step.

  ==========================================  ===========  ===========  ===========  ==========
  Model                                       settle       small step   transistors  lock (ps)
  ==========================================  ===========  ===========  ===========  ==========
  clean-clone run of a553dba, schematic ring  44.3 %       102.1 %      94.2 %       6.07
  tune_vi's pole in the model                 21.8 %       94.1 %       15.0 %       3.81
  and the charge fitted into the filter       5.9 %        51.3 %       23.2 %       3.81
  and six cycles a point, last four averaged  4.0 %        26.3 %                    3.81
  clean-clone run of 9c58bb4                  1.9 %        4.6 %        1.5 %        14.58
  ==========================================  ===========  ===========  ===========  ==========

  The pole took the transistor run from 94 % to 15 %. After the small step the model still settles away from the settling run. It locks at -4.1 ps, where the fitted charge crosses zero, while the settling run holds +3.3 ps. Both lie in a stretch of the charge curve that is nearly flat (0.15 Icp from -4 to +6 ps), where a net charge of 0.05 fC a cycle moves the lock by 7 ps, and that is within the spread of the fit's single cycles (about 0.1 fC). With the charge fitted into the filter, the transistor run pulls in faster than the model from its 917 ps start (50 ps after ten cycles against the model's 220 ps). The filter-loaded fit gives about 72 % of Icp times the phase at 218 and 1218 ps, against 112 and 89 % in the fit against a held vtune. A likely cause, not checked yet, is the up source's headroom, because vtune rises by up to Icp x R1 (0.5 V) during a long pulse and the fit's pulses start from the hold level, while the transistor run starts at 0.571 V.

  The third row is a hand run. The charge deck of the model bench was run at typical with each point held for six cycles and read as the mean of its last four, and the model steps were run from the loop bench's own start states with that table. The fitted zero then lies at +3.4 ps, as in the settling run, Kd rises from 1.18 to 1.29 Icp, and the small step misses by 26.3 %, because the model pulls in faster and undershoots to -2.7 ps near cycle 22, while the transistors stay at +2 to +3 ps. The change is not in the model bench yet, because it moves Kd, so the pump-code table must be derived again from all three corners with it and the model and loop benches run again. The transistor run was not repeated with it.

  The last row has every change of the notes below: the charge fit of eight-cycle means 2 ps apart about lock, the same behavioural divider and time-step grid in the fit and the settling run, the settling run started at the lock vtune, and the transistor run of ten cycles started in lock at the ring's measured frequency. At slow and fast the same run gave 2.8, 3.3 and 4.4 % and 2.3, 6.2 and 4.6 %, so model_agreement is met at every corner.

Ring slows after its operating point
  Started from its operating point, the transistor ring at band 12 and vtune = 0.6 V slowed from 3.2102 GHz at 5 ns to 3.2004 GHz at 95 ns at typical, by 0.3 % with a time constant of about 35 ns, and vbn fell by 1.4 mV with it (hand runs of the ring bench's deck, extracted core). Starting the HBTs' thermal nodes and the bias at their settled levels left the drift as it was. Starting every node of the deck at its mean over the last ring period of a 100 ns run removed it (3.20023 and 3.20011 GHz, 5 ns apart). The transistor run, which started from its operating point, had its ring slowing by about 0.2 % through the run, which the model does not carry. The loop bench now makes one warm ring run of 100 ns at its band and the hold level, and every lock run and the chip deck start from its levels (loop.ring_lock, warm_levels, chip_levels). tune_vi's nodes start from the operating point, because they follow vtune: started at the warm run's levels 40 mV away they moved the ring by 0.04 % in 4 ns.

Initial conditions from the warm run
  With the warm run's levels as initial conditions, a lock run under the KLU solver stopped, because KLU cannot set a condition on a node whose matrix element it has not made, so the runs that start from levels use ngspice's own solver. With the bias's levels among them, the chip deck's operating point failed in the bias's xq1_1 after about 5 minutes at typical. Without them the ring held its frequency within 0.002 % over 5 ns (hand run of the ring deck), so the bias and tune_vi start from their operating point.

Transistor run away from lock
  The transistor run started at the model's lock vtune, where the model's ring table can be off by a sixth of a band step, and with div_out 0.9 ns late, so it never ran in lock. The bench now finds the vtune at which the transistor ring runs within 0.02 % of 3.2 GHz from lock runs of 40 ring cycles that start at the warm levels. The runs close on the target along the secant from 40 mV either side of the hold level, and each is read in two windows of 12 cycles that must agree within 0.01 %. At typical three runs gave 3.199854 GHz at 0.58294 V and 882 MHz/V, where the model's table gives 0.5835 V and 862 MHz/V (``signoff sim`` of the loop bench). The transistor run starts there with div_out about 200 ps late and runs ten reference cycles. The model starts from the ring's frequency measured by the lock runs, through a scale on its ring table, and the comparison fails when the model's start frequency and the transistor ring's own, read before the first reference edge, differ by more than 0.03 %.

vtune drained at the start of the chip deck
  The pump is not idle at the chip's operating point. In the transistor run of the clean-clone run of 301c180 at typical, vtune fell from 0.5835 to 0.5496 V within 1 ns and was still 21 mV low at the first reference edge, so the ring ran 0.56 % slow there. A 1 ohm switch now holds vtune and the C1 node at the lock level until the pump is enabled, in the chip deck and in the settling run.

Settling run read in its tail
  The settling run started with vtune at the hold level, so C1 had to move by 16.5 mV at typical, and with R1 C1 = 400 ns the loop's tail still moved by 0.9 ps a cycle at the 20 ps step and by 0.15 ps a cycle at the run's end (clean-clone run of 301c180). The step and the lock figure were read before the loop had settled. The run now starts with vtune and C1 at the transistor ring's lock level and div_out about 200 ps late, steps 20 ps after 60 cycles and runs 100 cycles more. Its last two windows of ten cycles must agree within 0.5 ps, and the lock figure and the lock phase come from them.

Reference pulse in the settling run
  In the settling run at typical the reference buffer's crossing moved by up to 2.3 ps from one cycle to the next from about 1 us on, while div_out's edge stayed smooth, and the small step's comparison read 15.8 % from it (``signoff sim`` of the loop bench at typical). The reference came from a pulse source. It is now a PWL source of the same corners, which sets every corner as a breakpoint, as in the charge fit.

Fitted ring at the fast corner's start
  At the fast corner the settling run's operating point came from gmin stepping, which left the fitted ring's tails 0.27 V off their initial condition, so div_out arrived 998 ps late at the first reference edge instead of about 200 ps (``signoff sim`` of the loop bench at fast). The tails and the excess phase are now held at the lock level and at zero until the pump is enabled, as vtune is.

Coarse point read twice
  In the clean-clone run of 2078acf the model and loop benches stopped at the slow corner, because the fine pass's grid about the coarse zero ended on the coarse pass's source phase of -20 ps, and the two readings of that phase lay within 0.1 ps of each other. The merged curve now keeps only the coarse points whose source phase lies more than 1 ps beyond the fine grid's ends.

Loop bench time
  In the clean-clone run of 2078acf the chip's rows took 40.3 minutes (2420 s). The loop bench's chain of runs was the longest path, about 35 minutes a corner, because its fit's ten charge decks and ring runs ran at its own niceness beside the warm run, the lock runs, the start run (7.4 minutes under load) and the transistor run (12 minutes). The fit's runs now take the niceness of the benches off the loop's path, the lock runs start three at a time, the start run runs beside the last lock run at the same vtune, and the charge decks start with two cycles at their first point instead of four. In the clean-clone run of 9c58bb4 the loop bench took 26.4 to 30.9 minutes a corner and the model bench 20.8 to 25.2, the rows 37.0 minutes and the whole run 52.7 minutes, over the 40 minutes that CI aims at (signoff/pending, ci_time). At typical the start run's operating point failed with the shunt and the bias guess after about 10 minutes under load and converged with the guess alone, while in the clean-clone run of 2078acf, 0.1 mV of vtune away, it converged with both. The chip deck now sets about 490 nodes by initial condition, among them the divider's latches at the means of their swings, which may be what makes its operating point fragile. That is not checked yet.

Operating point of the chip deck at typical
  In ``signoff sim`` of the loop bench at typical on commit 6fc721e, the start deck's operating point failed again with the shunt and the fixed bias guess of 0.8 and 0.7 V for vbn and icp_ref, after 3.8 minutes, and with the guess alone after four more; it converged with the shunt alone. The warm ring run holds vbn at 0.863 V and icp_ref at 0.638 V at that corner, each about 60 mV from the fixed guess, and the chip deck's guess is now those two levels of the warm run at the same corner (loop.guess_line). That alone did not hold: with the guess at 0.8631 and 0.6383 V the transistor deck failed again, where 0.863 and 0.638 V had converged. Hand runs of that deck (a 0.2 ns run each) showed the cause in its initial conditions. With all 479 of them it failed after 4.5 minutes; without the 114 on the dividers, whose latches sat at the means of their swings, it converged in 2.6 minutes; with only vtune and the C1 node it converged in 19 s. Starting only the nodes that swing by less than 30 mV converged in 2 minutes, but then a lock run's ring drifted by 0.04 % between its windows, so the ring, its bias and buffers keep all their levels. The chip deck now leaves the dividers to its operating point (loop.chip_levels).

Start run and transistor run
  The start run, the chip deck with the reference held for 21.5 ns, found div_out's first edge so that the transistor run could place its reference about 200 ps before it. It cost about 5 minutes a corner, 3.7 of them for the operating point, which the transistor run then found again, and at typical the settling run waited for it. The transistor run now places its reference itself: its control script runs to 5 ns and on to div_out's next rising edge, moves the parked reference, pump_en's rise and the clamps' release with ngspice's alter, and resumes (loop.placement_lines). The reference's first rise comes one div_out period after that edge, at the lock runs' frequency, so the run is about 10 ns longer and needs one operating point. The settling run no longer waits for the whole fit: it starts once the lock point, the reference buffer's delay, tune_vi's poles and the coarse charge pass's lock are known (model.fit's on_settle), and its breakpoint windows lie about the coarse lock, within about 1 ps of the fine one and 250 ps wide.

Lines of two threads in one
  In that run the settling run's first line, printed from its own thread, fell inside the line that printed ring_gain_mhz_per_v, because print writes a line's text and its end in two calls. Each bench's printed lines now pass whole (ngspice.LineWriter).

Runs crowded on the cores
  In the clean-clone run of e7d1a6a, with six fit runs at a time in each of the loop and model benches and six in the pump bench, sign-off ran up to 47 ngspice runs on 8 cores (load average 46). Each charge deck then took 25 to 45 % more CPU time than the same deck on its own, and the whole run 339 CPU-minutes; the loop bench's chain of runs took 21 to 25 minutes a corner, against 13 minutes on its own, the rows 36.9 minutes and .ci/run 49.2 minutes. With four runs at a time (commit 053e642) the fine pass's six decks ran in two rounds, the loop benches took 26 to 30 minutes, the rows 38.9 and the planted faults 13.8, and .ci/run 55.1 minutes, so the fits and the pump bench run six at a time again. Under the full load of the rows a run's CPU time grows by a quarter to a half whatever the count, so the run is bound by its CPU time: about 320 CPU-minutes, of which the loop benches take about 120, the model benches and the filter fault about 95, the doubler 35 to 40 and the pump 25 to 40.

Bias held in the charge fit
  The bias cell's fifty HBT instances took about 30 % of each charge deck's time (a fine deck of six points ran in 70 s instead of 101 s without them), and the fit runs ten such decks at each corner in each of the loop and model benches and in the planted filter fault. Held at its operating point by a source that sinks the bias's own current from icp_ref and one that holds vbn, both from a DC run of the bias into an idle pump, the charge of each point of that deck moved by 0.001 fC or less. The charge decks and the settling run now hold the bias so (model.bias_deck), as the divider bench's unit tail already stands in for it; the pump bench, the chip deck and the transistor run keep the bias cell.

Model
-----

Charge fit read in one cycle a point
  The charge fit held each phase point for three cycles and read the last one, on a 10 ps grid out to 50 ps. At typical the cycle chosen alone put the zero of the charge curve anywhere from -6 to +16 ps, while the mean curve was linear through zero, so after the 20 ps step the model settled at its fitted zero and the transistors at theirs (model_agreement 35 to 77 %). The fit now runs in two passes. A coarse pass out to 1.2 ns each side finds the zero, and a fine pass places points 2 ps apart within 20 ps of it. Each point is held for nine cycles and read as the mean of the last eight, and its two halves of four cycles must agree within 0.05 fC or 5 % (benches/model.py, charge_fit). The detector gain is the slope within 20 ps of the zero. At typical it is 1.296 Icp, against 1.286 Icp from the single cycles (``signoff sim`` of the model bench).

div_out in the charge fit
  The charge fit passed div_out through a copy of the reference buffer, whose edge rises in 27 ps (20 to 80 %), while the TSPC divider's output rises in 74 ps and the settling run's behavioural divider in 60 ps. The fit and the settling run now take div_out from one behavioural divider (model.divider_lines), a tanh of a sine with a slope of 32 through 200 ohm, whose edge rises in 72 ps as the TSPC divider's does.

Crossings read between coarse steps
  With steps of up to 200 ps, the detector's inputs were sampled 100 ps and more apart across their edges, and the crossings read from the record moved by up to 5 ps from one cycle to the next at one phase point, with the charge following them. Breakpoints every 10 ps within 60 ps of the two edges alone still left the slow corner's crossings moving by 2 to 4 ps near lock, and put the same source phase 4 ps away from a run with breakpoints every 10 ps from 100 ps before the reference's source edge to 350 ps after it, whose crossings repeated to 0.01 ps (hand runs of one fine deck of the model bench at slow). Breakpoints every 20 ps over the same span gave the same curve within 0.2 ps and 0.03 fC, with 224 steps a cycle against 309. The charge fit and the settling run now hold a corner every 20 ps from 100 ps before each input's source edge to 250 ps after it (model.edge_grid, loop.settling_windows).

Charge settling after a jump
  At the slow corner the charge took five cycles to settle after a jump of 100 ps and more between points, and the two halves of a point's eight cycles differed by up to 4 %. Each deck of the charge fit now sweeps outwards from its first point in steps of 2 ps (fine) or up to 150 ps (coarse), with 1.2 ns in decks of its own, and the first of each point's nine cycles is left out.

Filter fit above 100 MHz at the slow corner
  With the cascoded tune_vi on vtune, the model bench stopped at the slow corner because the filter fit left 5.5 % of the admittance unfitted (limit 5 %). The converter's wide gate adds a conductance that rises with frequency, from 89 uS at 10 MHz to 293 uS at 1 GHz, which R1, C1 and C2 cannot give, and it adds about 0.2 pF to C2 at slow (0.07 pF at typical). The filter run now ends at 100 MHz, twenty times the crossover, where the worst point is the pump's replica loop near 63 MHz at typical (4.9 %).

Cold start at N = 24 at the fast corner
  With the extracted core the model's cold start at the fast corner never locks at N = 24. Band 31 runs at 2.562 GHz with vtune at the hold level, 6.75 % above 2.4 GHz, so the search's calibration check (a limit of 4 counts, which fails every ring more than 3.9 % off) fails, and the logic sets calibration_failed (status 8) instead of locking. The schematic ring ran at 2.464 GHz there. The loop itself could lock at about 0.47 V in band 31, inside the tuning window, but the search never hands it over. The fix lies in the ring's bank, whose slowest band must reach 2.4 GHz at the hold level at the fast corner with the extracted wiring. The bank unit went from 30 to 32 fF (Ring, Bank unit against the search's hold level), which put band 31 at 2.417 GHz at the hold level (model bench at fast, ``signoff sim`` at 23d2afe), and the cold start then locked at every ratio, in 9.61 us at N = 24 on band 31 (hand run of the bench's cold starts with that run's parameters).

Charge fit against a held vtune
  In the loop bench at typical with tune_vi's pole in the model (``signoff sim``, extracted core, pump code 0), the model settled 11 ps away from the settling run after the 20 ps step, at -7.5 ps where the settling run held +3.4 ps, and it pulled in about twice as fast (94 % of the step). The charge fit held vtune with a source through 20 ohm, and against it the pump's replica loop rang from one cycle into the next, so the charge of one phase point changed by up to 0.7 fC from cycle to cycle (1.1 to 2.8 fC at a fixed 17.9 ps, Icp = 49 uA). The fit's points near lock were then scattered, and the table that the model interpolates was steep where the transistors are flat. A hand run of the same deck with the pump working into loop_filter and tune_vi, the current read through a 0 V source, gave 0.94 fC in every cycle at 17.9 ps and about zero from -4 to +6 ps. The charge fit now drives the filter and tune_vi as the chip does.

Phase margin with tune_vi's pole
  With the tails' pole in the margin and the table derived on the schematic ring, the model bench gave 42.7 to 44.8 degrees at typical (code 1), 38.4 to 44.6 at slow (code 2) and 43.3 to 45.8 at fast (code 0), and the derivation found no code with 50 degrees at the fast corner, where the fit put Kd at 2.15 Icp. That Kd came from the charge fit against a held vtune (see Charge fit against a held vtune). Fitted into the filter, Kd is 1.18, 1.07 and 1.29 Icp at typical, slow and fast, and the table derived again (code 0 at typical and fast, code 1 at slow) holds 50.5 to 53.3 degrees at every corner and ratio that the search can lock, with the crossover at 2.7 to 4.2 MHz. The pole still costs 8 to 14 degrees at 5 MHz, so no code puts the crossover near 5 MHz with 50 degrees. A bypassed cascode gate (see Pole of tune_vi in the model) or a C2 reduced by the converter's own gate load would give some of it back.

Jitter
------

tune_vi sets most of the jitter
  In the budget run at the slow corner (schematic, 2026-12-20, doc/jitter.rst) tune_vi gave 2.23 ps of the 3.01 ps in all, more than the ring (1.70 ps). Referred to vtune, its noise is about 150 nV/√Hz from 1 to 10 MHz, ten times that of R1, because the 38 kohm degeneration, the hv PMOS mirror and the vtn diode all reach the 36 tail units through a 1:18 mirror a stage. The loop suppresses it only below its 5 MHz crossover. Not fixed yet: a lower degeneration resistance at a higher converter current, or a capacitor on vtn that filters the diode's noise above the crossover, would cut it, and either changes the ring gain or the loop's phase, so both must go through the ring and model benches.

Ring frequency at the tabled band
  The budget checks that the kicked ring runs at the loop's frequency. Band 8 at vtune = 0.6 V ran the ring at 4.32 GHz at the slow corner and 5.38 GHz at typical, and hand runs with the ring bench's deck gave 3.53 and 2.84 GHz at bands 20 and 31 at slow, and 4.12 and 3.60 GHz at bands 24 and 31 at typical. At typical no band reaches 3.2 GHz with vtune inside 0.3 to 0.9 V, so the lowest forwarded clock is well above 4.8 GHz. These runs were made after the unit tail went to w=24u l=1.5u, which raised every tail's current, and the ring's bank or tails must be sized again. The slow-corner budget uses band 25, which gave 3.205 GHz.

Pump noise peak near 40 MHz
  With both switches held on and vtune forced, the pump's output noise rises by about 20 dB in a narrow peak near 40 MHz, which is the replica amplifier's loop as .noise sees it. In lock the switches are on for only 2.4 % of the cycle, so the budget scales that noise by the duty, and the peak adds little to the pump's 0.97 ps.

Logic
-----

Watchdog tripped in lock with coincident edges
  The heartbeat that the div_out watchdog samples toggled on the rising edge of ref_in. With the locked div_out edge on that same edge, the watchdog read it old and new in turn and saw it stopped, so lock rose 2.2 us late in the logic bench's coincident-edge case (11.80 us from reset, model, typical case table). The heartbeat now toggles on the falling edge of ref_in, half a period from the locked div_out edge, and the case locks at 9.62 us.

Override ignored by its own control write
  A control write that set the override and start bits together started a band search, because the sequencer saw the request in the same cycle as the old override bit. The request is now registered, so it reaches the sequencer one cycle after the written fields.

Lock back at once after lost lock was cleared
  While lost lock held lock low, the steady-cycle count kept running, so lock rose in the cycle after the write that cleared lost lock. Clearing lost lock (or a new search) now restarts the 256-cycle count.

Divider-domain flops unknown in the testbench
  The div_out Gray counter and watchdog reset asynchronously from rst_n. A testbench whose rst_n starts at 0 with no edge left them unknown until div_out ran, and lock was unknown. The testbenches drive rst_n from unknown to 0, as a chip's reset does at power-up.

Verilator and the real-number model
  Verilator 5.046 rounds ``$realtime`` to whole time units when it is multiplied by a constant, which put every phase error of the model on a 1 ns grid. The model divides ``$realtime`` by 1e9 instead. ``$finish`` ends a Verilator run only at the end of the time step, so a statement after it in the same process still runs, and the model never lets one follow.

Band code zero at the start of the first search
  The cold-start plot of the SV model (typical parameters, N = 32) showed band[4:0] at 0 for one reference cycle 0.675 us after reset, between the register's initial band 16 and the first trial's band 16. The sequencer selects the search's band in the cycle that it raises the start pulse, and the search still held its reset value of 0 then, so every bank bit switched on for 10 ns while vtune was held. The search now resets to band 16, its first trial. The logic bench passed every case after the change (34 cases, no failure, ``signoff sim signoff/gurix.toml logic``).

Pump code on the closing edge
  The logic loaded the tabled pump code on the same edge that released hold and raised pump_en, and took pump writes while the loop ran, so a code step met a running pump. It now loads the code in a pump wait with hold high and pump_en low and closes the loop ten reference cycles later, and refuses a pump write while the loop runs (logic bench cases pump_under_hold and pump_write_tracking). The cold start grew by 0.12 to 0.22 us.

Status bits one cycle late
  Calibrated rose one cycle after busy fell, so the status read 0x00 for one cycle at the end of a search, and lost lock read low for one cycle after lock fell. The status now takes the sequencer's own edges, so busy falls and calibrated rises in the same cycle, and lost lock reads high from the cycle in which lock falls (logic bench cases status_search_end and status_lock_loss).

Ring core layout
----------------

Latch lanes lost in the first drawing
  The layout script kept one lane for each net in a row, but in a latch row every phase is both a collector and a base, so the base lanes were never drawn and the match found 52 groups of npn13G2 against the schematic's 16. Lanes are now kept for each side of the row.

Supply straps not joined
  The vcc straps on the two sides were joined by nothing, so the match reported vcc open. Metal5 straps across the top and bottom edges now join the vcc straps and the vss straps.

Load supply on a phase lane
  The supply end of each ring load was taken up through a via stack that landed on the outer base lane of its own phase, which shorted vcc to ip and qn. The phase end of the load is now the bar next to the row's base lanes, and vcc is taken from the outer bar on Metal3.

Tap strips too near the npn13G2 cells
  The substrate tap under each npn13G2 row lay 0.19 um from the cells' pSD, under the 0.31 um of pSD.b (224 markers). The strips moved down to 0.31 um. Three smaller markers were mended as well: a Metal1 notch at the dummy tail (M1.b), the two emitter vias of each cell 0.21 um apart (V2.b), and the outer base lane's via pad 0.1 um from the tap's Metal1 (M1.b).

Unequal phase wiring
  In the first clean drawing ip and qn carried 190 and 188 fF of extracted capacitance against 203 and 206 fF on in and qp, because one net of each pair always had the inner lane, and the vbn, vtn, bit and tap lanes ran to the left side only, under the ip and qp spines. The two lanes of each row now trade places at the middle of the row, and every lane runs to straps on both sides. The four phases then carried 185.4 to 188.2 fF. The doubler's pair and latch rows got the same twist, which brought the base nets from 45.9 and 50.8 fF to within 1 fF of each other.

Coupling between the phases
  With the lanes 0.7 um apart, ip and in shared 68 fF, which counts twice because the two swing in antiphase. The lanes went to 0.3 um width and further apart, and the bank's two rows of units went 2 um apart, which leaves 36.6 fF between the phases of each pair and 182 to 185 fF on each phase in all.

Children dropped from the library
  With ring_core in signoff/gurix.toml in place of ring_stage, cap_bank and doubler, ``signoff extract signoff/gurix.toml ring_core`` refused to run, because the match reads the core's schematic and that instantiates the three children. They stay in [library] cells for the match, and no bench lists them, so every bench's netlist holds ring_core extracted and no schematic copy of its children.

Doubler outputs end inside the core
  The drawn core labels dbl_p and dbl_n at the middle of the doubler's Metal3 emitter straps, so the extraction ends there and the run out to fwd_buffer is not drawn. spice/ring.spice keeps 10 fF of wire estimate on each output for that run (about 100 um from a strap's end past the side straps to fwd_buffer's input). The estimate goes once the core carries the outputs to its edge.

Tail current along the doubler's reference line
  The 0.6 um Metal3 line that carries the doubler's bias reference to its four 1 kohm bias resistors was fed by the reference tail and load near its right end, so the base current of the left taps ran about 250 um along it, about 0.14 mV between matched taps. The tail is now the middle unit of the doubler's tail row, the hold capacitor is centred over the tails, and a Metal4 feeder meets the line only at its middle, with the bias resistors tapped 140.7 um either side, so the matched taps see equal drops (doc/layout.rst, Bias lines).

Nominal alternation from unequal wiring
  With nominal models the redrawn core gave -0.33 ps of signed alternation at slow, and the schematic core -0.003 ps, because the extracted capacitance was not symmetric under the exchange of each phase with its complement. The outn row of each bank sat nearer the pair row, so its plates coupled 3.5, 1.8 and 0.9 fF to the pair tail, which swings at twice the ring frequency, and the outp plates none; a phase coupled to the other stage's plates on one side only; the phases to the pair tails differed by 1.35 fF and the doubler's bases to vcc by 1.26 fF. Each bank net now fills both capacitor rows on its own side, every unit row runs ABBA on its left half and BAAB on its right, the twisted lane crossings are mirrored in chosen rows so each net takes the Metal3 and the Metal1 step equally often, and the doubler's tail row and risers are centred. No pair of mirrored capacitances now differs by more than 0.1 fF, and the nominal alternation is -0.002 ps (hand run of the budget's nominal deck at slow, extracted core of 785e134).

Operating point lost on the reduced netlist
  With the MOS fingers merged and the shorted dummies dropped (doc/layout.rst, Reduced netlist), the ring bench's run of band 24 with vtune at 0.9 V at the slow corner found no operating point, and ngspice stopped at the bias cell's npn13G2 xq1_1. The same deck converges on Magic's netlist, and every other run agreed with it within 16 ppm. With the loop bench's starting guess for the bias (.nodeset v(vbn)=0.8 v(icp_ref)=0.7) the same deck converged on the reduced netlist by hand. The ring deck does not carry the guess yet, so the benches keep Magic's netlist.

Simulation time
---------------

Unit HBTs simulated one by one at the corners
  The extracted core and the schematic buffers build their pairs from 326 npn13G2 unit instances (the loop bench's netlist), each a VBIC device with its own thermal node. In the clean-clone run of 982a4fc .ci/run took 57.4 minutes, 409 CPU-minutes on 8 cores, over the 45 minutes that CI is given. At a corner without mismatch the 36 sets of units that share their nets are one device repeated, and one instance with m gives the same currents and noise (doc/layout.rst, Unit HBTs at a corner without mismatch). The benches that hold the core now simulate each set of the four cells that carry the clock (ring_core, fwd_buffer, quad_buffer and cml_div2, 276 units in 32 sets) as one instance at the corners, which ran a ring fit deck in 17 s instead of 38 s, and keep every unit in the mismatch samples.

Bias units merged
  With the bias cell's units merged as well, the first sign-off run (commit 4c568f3) failed at two corners. The model bench's charge fit at the fast corner put +4.4 fC a cycle into vtune at 2 ps of phase error, where the run with every unit had -0.5 fC, so the lock phase moved to -71.7 ps and the detector gain found two points near it (the same deck with every unit gave the old curve exactly). The operating points differed by about 10 mV on the nodes of the pump's disabled groups (xpump.rep 0.312 against 0.321 V, xpump.a2 0.875 against 0.866 V), which only the 1e12 ohm shunt and the devices' leakage hold, so a change of the bias at the level of numerical noise moves them. And the loop bench's start run at typical found no operating point with any of its three options, with ngspice stopping at the bias's xq1_1. The bias cell now keeps its units. With it so, the start deck's operating point converged at typical with the shunt alone, and at slow and fast with each of the three options (hand runs of the start decks of that run). The charge fit's dependence on the disabled groups' nodes stands: a pump offset of a few fC a cycle that moves with the operating point would also move the spur estimate's net charge, and spur_estimate misses at the fast corner; that link is not checked.

KLU solver
  ngspice's KLU solver ran the same ring fit deck in 20 s instead of 38 s and the doubler's final deck in 40 s instead of 49.5 s (every unit, hand runs). It lost a time step at 235 ns in the model bench's charge deck at the slow corner, and the operating point of the loop bench's start deck with the shunt, both of which ngspice's own solver runs. Ring and doubler decks now run with KLU first and run again with the own solver, then with the shunt, when the operating point or a time step fails (ring.simulate, doubler.simulate). The chip, pump, charge and settling decks keep the own solver.

The block fit made twice
  The loop bench made the same block fit as the model bench at each corner, 16 runs of the same cells, about 12 of its 33 minutes at the slow corner in the clean-clone run of 982a4fc. The first of the two benches to start at a corner now makes the fit and writes it beside the benches' run folders in the sign-off command's run tree, which each run empties first; the other waits for it and reads it (model.shared_fit), and makes its own if that fit failed. In the clean-clone run of e375848 the model bench made the fits at typ and fast and the loop bench the one at slow. The sharing passed a fit between benches through the run tree, so the loop bench waited behind the model bench and depended on the tree's layout, and it is removed. Each bench makes its own fits in its own folder again.

Transistor run of ten cycles
  The loop bench's transistor run of ten reference cycles took 16.5 to 21.2 minutes in the clean-clone run of 982a4fc, its longest run. It now runs six cycles, which still hold the count of every divider period, the sign of the first correction, the power over the last cycle and the comparison with the model from the same start. In the clean-clone run of e375848, with the changes of this section, the loop bench took 11.9 to 13.5 minutes a corner and .ci/run 29.6 minutes (199 CPU-minutes), against 28.2 to 33.4 and 57.4 minutes (409 CPU-minutes) in the clean-clone run of 982a4fc, The ring and pump figures agreed with that run within 0.2 % and the doubler's within 0.5 %, except alternation figures under 0.6 ps, which moved by up to 0.064 ps (the cold runs found their vtune up to 2.5 mV apart); the worst alternation of each corner stayed the same to 0.001 ps. The transistor run has ten cycles again, because the specification asks for ten, and it now starts in lock with div_out about 200 ps late (Transistor run away from lock).

