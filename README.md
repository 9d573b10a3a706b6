# Gurix

Gurix is a clock multiplier IP for the transmit side of a die-to-die link on IHP SG13G2. From a 100 MHz reference it forwards a 4.8, 5.6 or 6.4 GHz clock and hands quadrature half-rate clocks to a 12.8 Gb/s serializer. It is an inductor-less integer-N synthesizer built around a two-stage differential npn13G2 ring at 2.4 to 3.2 GHz and a dynamic-loading regenerative frequency doubler. HBT blocks run from vcc = 1.8 V and CMOS blocks from vdd = 1.2 V, each within 5%, from -40 to 125 C.

```
             vdd = 1.2 V                                          |   vcc = 1.8 V
 ref_in --> ref_buffer --> pfd --> charge_pump --> loop_filter ---+--> tune_vi --> ring_stage x2 + cap_bank x2
                            ^  pump_en    ^ icp[2:0]   ^ hold     |                 | I0 I180    Q90 Q270
                            |                                     |                 +--> doubler --> fwd_buffer --> fwd_p, fwd_n
                            |                                     |                 +--> quad_buffer x2 --> ser_i*, ser_q*
 div_out, win <-- tspc_div <-- cml2cmos <----------------------- cml_div2 x2 <------+ I phases (dummy cml_div2 on Q)
   |              (6, 7, 8)                                       |
   +--> logic (ref_in clock): sequencer, band search, lock detect, registers --> en band[4:0] ratio[1:0] icp[2:0] hold pump_en
 bias (PTAT core with start-up) feeds every block
```

The logic (rtl/, SystemVerilog) brings the chip up, searches the band for the chosen ratio with the pump held off, sets the pump current from a table of ratio and band, and reports lock. doc/logic.rst gives its ports, registers and sequences.

## Frequency plan

| Ratio code | TSPC modulus | N | Ring and quadrature clocks | Forwarded clock |
|---|---|---|---|---|
| 0 | 6 | 24 | 2.4 GHz | 4.8 GHz |
| 1 | 7 | 28 | 2.8 GHz | 5.6 GHz |
| 2 | 8 | 32 | 3.2 GHz | 6.4 GHz |

## Results

The figures below come from the schematic netlists with estimated wire loads and no layout. The main source is one run of `.ci/run` on a clean clone of commit 55bdc5d (2026-12-21, 54 minutes to the end of the rows on 8 cores), called the clean-clone run below. In that run several benches ran out of their time-outs (ring at typ and slow, model at typ, slow and fast, one doubler sample and one cold doubler run), and two loop decks failed their operating point (the transistor run at typ and the pump-current fit at slow). The time-outs were then raised and the operating points given a starting guess for the bias, and where a row has no figure from the clean-clone run the table gives the `signoff sim` run of the same bench that made it. The corners are typ (tt, 1.2 V and 1.8 V, 25 C), slow (ss with wcs passives, 1.14 V and 1.71 V, 125 C) and fast (ff with bcs passives, 1.26 V and 1.89 V, -40 C). A row that is not met stands in `signoff/pending` with its reason. Every bench of signoff/gurix.toml now simulates the drawn ring_core extracted, and doc/layout.rst (Schematic against extracted) sets the ring bench on it beside these figures.

| Row | Limit | Worst figure | Run | Status |
|---|---|---|---|---|
| lock_typical, phase error over the last ten cycles | at most 25 ps | 5.45 ps (typ) | loop bench, settling run, schematic; `signoff sim` at typ after the bias guess | met |
| lock, at every corner | at most 25 ps | 5.45 ps (typ), 4.27 ps (fast) | loop bench, settling run, schematic; fast from the clean-clone run | met at typ and fast; slow not yet shown after the operating-point fix |
| model_agreement | at most 20 % | 485.8 % (fast) | loop bench, model against schematic | missed, pending |
| power, locked at 6.4 GHz | at most 60 mW | 43.4 mW (typ, `signoff sim` of the loop bench) | loop bench, transistor run, schematic | met |
| jitter, 10 kHz to 50 MHz at 6.4 GHz | at most 6 ps rms | 3.26 ps (slow, estimate; tune_vi 2.61, ring and the rest below 1 ps each) | model bench, `signoff sim` at slow | met |
| phase_margin | at least 50 degrees | 56.4 degrees (fast), 56.9 (slow, `signoff sim`), 57.7 (typ) | model bench | met |
| cold_start | at most 20 us | 9.79 us (fast), 9.62 us (slow, `signoff sim`), 9.63 us (typ) | model bench (SystemVerilog model under Verilator) | met |
| range_low | at most 4.8 GHz | 4.34 GHz (fast) | ring bench; fast from the clean-clone run, typ 3.20 and slow 2.47 GHz from `signoff sim` | met |
| range_high | at least 6.4 GHz | 7.63 GHz (slow, `signoff sim`) | ring bench | met |
| band_overlap | at least 5 % | 7.82 % (slow, `signoff sim`) | ring bench | met |
| alternation at 6.4 GHz, 16 mismatch samples a corner | at most 2 ps | 2.56 ps (slow, sample 8) | doubler bench, clean-clone run | missed, pending |
| duty_cycle at fwd_buffer, 16 mismatch samples a corner | 46 to 54 % | 47.05 % (slow, sample 9) | doubler bench, clean-clone run (47 of 48 samples; slow sample 16 ran out of time) | met |
| reference_spur at 100 MHz on the forwarded clock | at most -35 dBc | -41.7 dBc (fast) | pump bench, clean-clone run | met |
| logic_failures, logic_cases, reset_unknowns | 0, at least 6, 0 | 0, 34, 0 | logic bench (model, Icarus and Verilator), clean-clone run | met |
| setup_slack, hold_slack, route_violations | at least 0 ns, at least 0 ns, none | 1.837 ns (slow), 0.054 ns (fast), none | flow bench, routed layout with OpenRCX parasitics, `signoff sim` | met |
| ring_gain (own row) | at least 13.5 %/V | 16.0 %/V (slow, `signoff sim`) | ring bench | met |
| ring_stall (own row) | none | none | ring bench | met |
| ring_division (own row) | none | none at typ, slow (`signoff sim`) and fast (clean-clone run) | ring bench | met |
| hold_drift (own row) | at least 0 % | 2.83 % (slow, `signoff sim`) | ring bench | met |
| cold_tail (own row) | at least 0.25 V | 0.546 V (fast) | doubler bench at -40 C and vcc = 1.71 V, clean-clone run | met |
| cold_swing (own row) | at least 0.4 V | 0.428 V (slow, hand run of the doubler bench), 0.474 V (typ) | doubler bench at -40 C and vcc = 1.71 V | met |
| divider_counts, divider_prescale (own rows) | none | none | divider bench, clean-clone run | met |
| bias_start, bias_settle, bias_tail_share (own rows) | 1, at most 500 ns, at least 90 % | 1, 272 ns (slow), 93.9 % (slow) | bias bench, clean-clone run | met |
| ring_off, bias_off_lv, bias_off_vce (own rows) | at most 20 uA, 1.32 V, 1.6 V | 16.6 uA, 1.263 V, 0.354 V | bias_off bench, clean-clone run | met |
| pump_match, search_hold (own rows) | within 3 %, at most 10 mV | 0.51 %, 1.20 mV | pump bench, clean-clone run | met |
| spur_estimate (own row) | within 6 dB | -25.2 dB (fast) | pump bench, clean-clone run | missed, pending |
| transistor_count, transistor_sign (own rows) | none, 1 | none, 1 (typ, `signoff sim`, periods from the first reference edge; fast, clean-clone run) | loop bench, transistor run | met at typ and fast |

The crossover at the tabled pump code is 5.0 to 5.5 MHz at typ and 6.0 to 6.3 MHz at fast (model bench, clean-clone run), against the 5 MHz aim. The jitter estimate's sources, its method and its plot are in doc/jitter.rst, the alternation budget by device group in doc/alternation_budget.rst, and the floorplan that sets the phase-wire estimates (110 fF a phase) in doc/floorplan.rst.

`make plots` (scripts/plots.py) draws the band tuning curves and the settling run at typical from a sign-off run into doc/plots/. The committed tuning and lock plots were drawn before the ring was resized and the doubler AC-coupled, and they will be drawn again from the next full run. doc/plots/phase_noise_slow.png comes from the jitter budget run named in doc/jitter.rst.

![Tuning curves at typical](doc/plots/tuning_typ.png) ![Settling run at typical](doc/plots/lock_typ.png)

The logic is placed and routed by the PDK's stock OpenROAD flow (flow/run.sh, `make flow`), timed at the slow and fast corners with a 5 % derate. The flow bench reads the routed block's worst setup and hold slack and its router and antenna violations, and doc/flow.rst gives the constraints and the figures of its run. The layout of the ring core is not built yet, and its rows are on the pending list.

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 and Verilator 5, Python 3 with NumPy and matplotlib, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not contain. It runs the benches at the corners of the specification and holds every figure to its limit. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which is printed by CI.

Two commands do the set-up and the main job:

```
make signoff   # the whole sign-off at every corner, as CI runs it (about an hour on 8 cores)
make test      # the unit tests of the measurement code
```

`make loop`, `make model`, `make ring`, `make pump`, `make doubler`, `make divider`, `make bias` and `make logic` run one bench at one corner (`CORNER=slow` or `CORNER=fast` picks another). Three longer runs are kept out of CI and their results are recorded in doc/: `make alternation-budget` (alternation by device group, doc/alternation_budget.rst), `make crossings` (each block's shortest bench at the crossings of the ranges, doc/crossings.rst) and `make jitter` with `make phase_noise` (the jitter budget and its plot, doc/jitter.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the levels ring, divider and gurix that instantiate them |
| rtl/ | the logic in SystemVerilog, one module a file, and the generated pump-code table |
| model/ | the real-number SystemVerilog loop model, the Python loop model, the pump-code table and the jitter budget |
| benches/ | the benches that signoff runs, their measurement library (benches/lib) and the behavioural loop (benches/behavioural) |
| signoff/ | the sign-off configuration, the locked limits of the specification and the list of open items |
| doc/ | the design review, the design notes, the floorplan, the logic, the model, the jitter budget, the alternation budget and the crossings |
| tests/ | unit tests of the measurement code, test inputs (tests/cases) and planted faults (tests/faults) |
| scripts/ | the plot scripts and the crossings configuration |
