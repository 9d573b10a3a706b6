# Gurix

Gurix is a clock multiplier IP for the transmit side of a die-to-die link on IHP SG13G2. From a 100 MHz reference it forwards a 4.8, 5.6 or 6.4 GHz clock and hands quadrature half-rate clocks to a 12.8 Gb/s serializer. It is an inductor-less integer-N synthesizer built around a two-stage differential npn13G2 ring at 2.4 to 3.2 GHz and a dynamic-loading regenerative frequency doubler. HBT blocks run from vcc = 1.8 V and CMOS blocks from vdd = 1.2 V, each within 5%, from -40 to 125 C.

```
             vdd = 1.2 V                                          |   vcc = 1.8 V
 ref_in --> ref_buffer --> pfd --> charge_pump --> loop_filter ---+--> tune_vi --> ring_core (drawn): ring_stage x2 + cap_bank x2
                            ^  pump_en    ^ icp[2:0]   ^ hold     |                 | I0 I180    Q90 Q270
                            |                                     |                 +--> doubler (in ring_core) --> fwd_buffer --> fwd_p, fwd_n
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

The figures below come from one run of `.ci/run` on a clean clone of commit 736cc85 (2026-12-23, 8 cores, empty HOME, `SIGNOFF PASS` for the drawn core), called the clean-clone run of 736cc85 below. That run ended in `SIGNOFF FAIL` for the chip, because three rows regressed and the met alternation row still stood in `signoff/pending`; the next commit lists the three rows and drops the alternation row, and its own clean-clone run is named in the CI section below with the same figures. Every bench that holds the ring simulates the drawn ring_core extracted, with the other blocks as schematics, and the model is fitted to that netlist. signoff's own table labels these rows "on the schematic", although the netlist that it hands the benches holds ring_core extracted. A figure with several samples or conditions gives the worst one. The corners are typ (tt, 1.2 V and 1.8 V, 25 C), slow (ss with wcs passives, 1.14 V and 1.71 V, 125 C) and fast (ff with bcs passives, 1.26 V and 1.89 V, -40 C). Four rows are missed and stand in `signoff/pending` with their figures and reasons: model_agreement, pump_match and code_step_phase, which the core before the redraw met and which regressed with the loop's retuning, and pump_linearity. The jitter is an estimate.

| Row | Limit | typ | slow | fast | View | Status |
|---|---|---|---|---|---|---|
| lock_typical | at most 25 ps | 1.196 | - | - | loop bench, extracted core | met |
| lock | at most 25 ps | 1.196 | 13.46 | 1.936 | loop bench, extracted core | met |
| model_agreement | at most 20 % | 7.781 | 46.35 | 14.88 | loop bench, extracted core | missed, pending |
| power | at most 60 mW | 51.54 | - | - | loop bench, extracted core | met |
| jitter | at most 6 ps rms | - | 3.057 | - | model bench, model fitted to the extracted core | met |
| jitter_stretch | at most 4 ps rms | - | 3.057 | - | model bench, model fitted to the extracted core | stretch, printed |
| phase_margin | at least 50 deg | 56.7 | 56.38 | 58.45 | model bench, model fitted to the extracted core | met |
| cold_start | at most 20 us | 9.755 | 9.815 | 9.755 | model bench, model fitted to the extracted core | met |
| range_low | at most 4.8 GHz | 2.497 | 1.947 | 3.476 | ring bench, extracted core | met |
| range_high | at least 6.4 GHz | 8.311 | 6.682 | 10.76 | ring bench, extracted core | met |
| band_overlap | at least 5 % | 19.27 | 11.87 | 30.02 | ring bench, extracted core | met |
| alternation | at most 2 ps | 1.301 (sample 14) | 1.086 (sample 2) | 1.714 (sample 14) | doubler bench, extracted core | met |
| alternation_stretch | at most 1 ps | 1.301 (sample 14) | 1.086 (sample 2) | 1.714 (sample 14) | doubler bench, extracted core | stretch, printed |
| duty_cycle | at least 46 and at most 54 % | 48.62 to 51.89 | 48.64 to 52.28 | 48.63 to 51.72 | doubler bench, extracted core | met |
| reference_spur | at most -35 dBc | -42.97 | -45.66 | -40.38 | pump bench (worst of vtune 0.3, 0.6 and 0.9 V), extracted core | met |
| logic_failures | at most 0 | 0 | - | - | logic bench, RTL in the model | met |
| logic_cases | at least 6 | 42 | - | - | logic bench, RTL in the model | met |
| reset_unknowns | at most 0 | 0 | - | - | logic bench, RTL in the model | met |
| setup_slack | at least 0 ns | 1.821 | - | - | flow bench, routed logic | met |
| hold_slack | at least 0 ns | 0.0632 | - | - | flow bench, routed logic | met |
| route_violations | at most 0 | 0 | - | - | flow bench, routed logic | met |
| ring_gain | at least 13.5 %/V | 22.62 | 17.14 | 29.02 | ring bench, extracted core | met |
| ring_stall | at most 0 | 0 | 0 | 0 | ring bench, extracted core | met |
| ring_division | at most 0 | 0 | 0 | 0 | ring bench, extracted core | met |
| hold_drift | at least 0 % | 9.082 | 2.794 | 16.73 | ring bench, extracted core | met |
| cold_tail | at least 0.25 V | 0.5463 (temp=-40 vcc=1.71) | 0.5496 (temp=-40 vcc=1.71) | 0.5266 (temp=-40 vcc=1.71) | doubler bench, extracted core | met |
| cold_swing | at least 0.4 V | 0.4659 (temp=-40 vcc=1.71) | 0.4257 (temp=-40 vcc=1.71) | 0.5082 (temp=-40 vcc=1.71) | doubler bench, extracted core | met |
| divider_counts | at most 0 | 0 | 0 | 0 | divider bench, schematic | met |
| divider_prescale | at most 0 | 0 | 0 | 0 | divider bench, schematic | met |
| bias_start | at least 1 | 1 | 1 | 1 | bias bench, schematic | met |
| bias_settle | at most 500 ns | 218.3 | 272.2 | 175.1 | bias bench, schematic | met |
| bias_tail_share | at least 90 % | 95.62 | 93.92 | 95.84 | bias bench, schematic | met |
| ring_off | at most 20 uA | 0.452 (temp=-40 vcc=1.89 vdd=1.26) | 0.397 (temp=-40 vcc=1.89 vdd=1.26) | 0.509 (temp=-40 vcc=1.89 vdd=1.26) | bias_off bench, extracted core | met |
| bias_off_lv | at most 1.32 V | 1.26 (temp=-40 vcc=1.89 vdd=1.26) | 1.26 (temp=-40 vcc=1.89 vdd=1.26) | 1.26 (temp=-40 vcc=1.89 vdd=1.26) | bias_off bench, extracted core | met |
| bias_off_vce | at most 1.6 V | 0.0161 (temp=-40 vcc=1.89 vdd=1.26) | 0.0146 (temp=-40 vcc=1.89 vdd=1.26) | 0.1325 (temp=-40 vcc=1.89 vdd=1.26) | bias_off bench, extracted core | met |
| pump_match | at least -3 and at most 3 % | -5.052 | -2.022 | -7.691 | pump bench, extracted core | missed, pending |
| spur_estimate | at least -6 and at most 6 dB | 1.95 | 2.09 | 1.52 | pump bench, extracted core | met |
| pump_kick | at most 5 % | 0.0159 | 1.822 | 0.0022 | pump bench, extracted core | met |
| pump_linearity | at most 10 % | 14.4 | 15.84 | 13.23 | pump bench, extracted core | missed, pending |
| search_hold | at most 10 mV | 0 | 0 | 0 | pump bench, extracted core | met |
| transistor_count | at most 0 | 0 | 0 | 0 | loop bench, extracted core | met |
| transistor_sign | at least 1 | 1 | 1 | 1 | loop bench, extracted core | met |
| phase_margin_55 | at least 55 deg | 55.8 | 56.38 | 56.58 | model bench, model fitted to the extracted core | met |
| filter_zero | at least -30 and at most 30 % | -1.311 | -18.87 | 22.32 | filter bench, schematic | met |
| filter_c2 | at least 0.39 pF | 0.7996 | 0.8794 | 0.7444 | filter bench, schematic | met |
| replica_margin | at least 45 deg | 77.21 | 82.51 | 71.1 | pump bench, schematic | met |
| kick_second_swing | at most 20 % | 6.355 | 6.256 | 6.6 | pump bench, schematic | met |
| holder_offset | at most 5 mV | 0.058 | 0.152 | 0.025 | pump bench, schematic | met |
| code_step | at most 5 mV | 3.358 | 3.333 | 3.526 | pump bench, schematic | met |
| code_step_phase | at most 10 ps | 7.42 | 1.371 | 11.98 | pump bench, schematic | missed, pending |
| icp_window | at most 3 % | 1.784 | 2.277 | 1.801 | pump bench, schematic | met |
| crossover_low | at least 3.3 MHz | 3.324 | 3.345 | 3.456 | model bench, model fitted to the extracted core | met |
| crossover_high | at most 4.4 MHz | 3.995 | 3.643 | 4.079 | model bench, model fitted to the extracted core | met |
| alternation_spread | at most 0.68 ps | - | 0.6087 | - | budget bench, extracted core | met |

The doubler bench finds each mismatch sample's band and vtune from its own short runs, with vtune inside 0.3 to 0.9 V, runs the chain for 13.6 ns at 6.4 GHz and reads two windows of 16 periods that end the run. Its figures come from the later window when the two agree within 0.05 ps, and from a 20 ns run when they do not. It also prints the signed alternation and the quadrature error of the serializer clocks (ser_q against ser_i, in degrees and in ps at 3.2 GHz), for which there is no row yet: the worst sample is -3.53 degrees at fast (sample 7), -3.26 degrees at typ and -2.19 degrees at slow, so the serializer's quadrature needs the trim that the specification names as coming later. The budget bench measures at slow, with nominal models, each device group's sensitivity of the signed alternation to a fixed offset and multiplies it by the kit's one-sigma spread. The root-sum-square is the alternation_spread row, whose 0.68 ps keeps the worst of 16 samples under 2 ps nineteen times in twenty, and the bench prints the nominal alternation and the divider's swap term beside it (doc/alternation_budget.rst).

tune_vi drives the ring's tuning tails through a cascoded converter, and the model bench measures the pole from vtune to the tails (an .ac of tune_vi into the extracted core's vtn port) and carries it in the loop model, about 8 to 14 degrees at 5 MHz. The loop filter is R1 = 10 kohm in series with C1 = 48 pF, with about 0.8 pF of C2 in all. The pump-code table (model/pump_table.py, rtl/pump_table.svh) is derived from the model bench's fits at the three corners so that every ratio keeps 55 degrees with the detector gain anywhere from 1.2 to 1.4 Icp, with the crossover at or under 4.4 MHz where a code allows it. The specification's 5 MHz is the closed-loop bandwidth, which the model bench prints beside the crossover for each ratio. The charge pump steers each unit current of 12.5 uA either to vtune or to a dummy that a rail-to-rail holder keeps at vtune, with Icp = 12.5 uA x (143/56 + code): the base group of 17 and seven-eighths source fingers, 7 to a unit, keeps every tabled crossover between 3.3 and 4.4 MHz with 55 degrees at the redrawn ring's tuning gain of up to 1.8 GHz/V. A replica amplifier sets the sinks so that up and dn match, and its loop is compensated to one dominant pole. A disabled pump group keeps its source and sink biased and steers them into the dummy, and each pair of switches makes before it breaks. The pump bench locks the detector, pump and filter at vtune 0.3, 0.6 and 0.9 V and reads the spur where it is worst, breaks the replica loop at one gate for an .ac at 0.3, 0.57 and 0.9 V, sweeps the idle holder over the window, steps the code in lock, kicks the idle pump at codes 0, 3 and 7 and measures the charge a cycle against phase error at code 7, and the model and loop benches measure the charge at the tabled code. The loop bench's whole-chip run starts the pump's own nodes at the levels of an idle pump's DC run, without which its operating point failed at the slow corner. The dummy lags vtune's pulses, so about 15 % of a step in the charge arrives over the next five cycles at the slow corner (hand runs of the model bench's charge decks at slow with four base units, schematic pump and filter); the charge fits hold each point 13 cycles and average the last 8 (doc/design_notes.rst, Charge memory of the pump of 12.5 uA units). The logic loads a new pump code with hold high and closes the loop ten reference cycles later, and refuses a pump write while the loop runs. The filter bench fits R1, C1 and C2 to an .ac of the filter and holds its zero to the values for which the table was derived. doc/model.rst gives the derivation, the jitter estimate's sources, its method and its plot are in doc/jitter.rst, the alternation budget by device group in doc/alternation_budget.rst, and the floorplan that set the wire estimates before the layout in doc/floorplan.rst.

`make plots` (scripts/plots.py) draws the band tuning curves and the settling run at typical from a sign-off run into doc/plots/, `make phase_noise` the phase noise by source from a jitter budget, and `make cold-start-plot` the model's cold start. The committed plots come from the clean-clone run of 982a4fc, which simulated the same circuits with every HBT unit as its own instance (the phase noise is an estimate).

![Tuning curves at typical](doc/plots/tuning_typ.png) ![Settling run at typical](doc/plots/lock_typ.png)

![Phase noise by source at slow, estimate](doc/plots/phase_noise_slow.png) ![Cold start at N = 32 in the model](doc/plots/cold_start.png)

The logic is placed and routed by the PDK's stock OpenROAD flow (flow/run.sh, `make flow`), timed at the slow and fast corners with a 5 % derate. The flow bench reads the routed block's worst setup and hold slack and its router and antenna violations, and doc/flow.rst gives the constraints and the figures of its run.

## Layout of the ring core

The two ring stages, their banks and the doubler are drawn as one cell, ring_core, by layout/ring_core.py (klayout.db, `make layout`), with the I and Q halves mirrored about the doubler and every phase wire of the same length and neighbours. Each phase's extracted capacitance to every other net matches that of its complement within 0.1 fF, so the drawn core adds no nominal alternation. signoff/ring_core.toml signs it off on its own: DRC in the PDK's deck, LVS against spice/ring_core.spice, the extracted capacitance, the core bench (the doubled frequency at band 0 and vtune = 0.9 V, core_reach) and a planted bank unit of the wrong size that LVS must catch. `make extracted` extracts it with Magic and merges the parallel MOS fingers of that netlist (scripts/reduce_extracted.py), and every bench of signoff/gurix.toml simulates that extracted netlist with the other blocks as schematics. doc/layout.rst describes the cell and compares the extracted figures with the schematic ones.

![Ring core layout](doc/plots/ring_core_layout.png)

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 and Verilator 5, Python 3 with NumPy and matplotlib, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not contain. It runs the benches at the corners of the specification and holds every figure to its limit. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which is printed by CI.

Two commands do the set-up and the main job:

```
make signoff   # the whole sign-off at every corner, as CI runs it
make test      # the unit tests of the measurement code
```

Both first run `make setup`, which installs the Python packages that the benches, the model and the tests import (NumPy, pytest and matplotlib).

`make loop`, `make model`, `make ring`, `make pump`, `make filter`, `make doubler`, `make divider`, `make bias` and `make logic` run one bench at one corner (`CORNER=slow` or `CORNER=fast` picks another). `make layout`, `make extracted` and `make layout_plot` draw, extract and plot the ring core. `make alternation-budget` runs the budget bench's script outside the sign-off at any corner (doc/alternation_budget.rst). Longer runs are kept out of CI and their results are recorded in doc/: `make crossings` (each block's shortest bench at the crossings of the ranges, doc/crossings.rst), `make jitter` with `make phase_noise` (the jitter budget and its plot, doc/jitter.rst), `make doubler-loads` (the doubler with regenerative and with dynamic loads, doc/datasheet.rst), `make pump-mismatch` (the pump's up and dn match over 8 mismatch samples at typical, doc/pump_mismatch.rst) and `make cold-start-plot` (the model's cold start, doc/datasheet.rst).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the levels ring, divider and gurix that instantiate them |
| rtl/ | the logic in SystemVerilog, one module a file, and the generated pump-code table |
| model/ | the real-number SystemVerilog loop model, the Python loop model, the pump-code table and the jitter budget |
| benches/ | the benches that signoff runs, their measurement library (benches/lib) and the behavioural loop (benches/behavioural) |
| signoff/ | the sign-off configurations of the chip (gurix.toml) and of the drawn core (ring_core.toml), the locked limits of the specification and the list of open items |
| doc/ | the datasheet, the design review, the design notes, the floorplan, the logic, its flow, the model, the jitter budget, the alternation budget and the crossings |
| layout/ | the klayout.db script that draws ring_core |
| flow/ | the logic's OpenROAD flow script, its configuration and its constraints |
| tests/ | unit tests of the measurement code, test inputs (tests/cases) and planted faults (tests/faults) |
| scripts/ | the plot scripts, the reduction of the extracted netlist, the crossings configuration and design scripts |

## Continuous integration

.ci/run installs what it uses, runs the unit tests and then `make signoff`, which runs `signoff run signoff/ring_core.toml` (the drawn core) beside `signoff run signoff/gurix.toml` (the chip), and fails unless the last line of each is `SIGNOFF PASS` or `SIGNOFF OPEN`. The benches off the loop bench's path run their simulators at a raised niceness, so that the loop bench's chain of whole-chip runs keeps whole cores while signoff runs eight benches at once.

The clean-clone run of 736cc85 took 34.4 minutes of wall time and 246.6 CPU-minutes (user 14695 s plus system 104 s, /usr/bin/time) on 8 cores, against the budget of 60 minutes and 250 CPU-minutes. Its benches took, in CPU-minutes at typ, slow and fast: loop 23.9, 23.9, 25.8; model 9.7, 11.2, 10.2; pump 13.1, 11.1, 12.8; doubler 19.9, 20.1, 26.2 (16 samples and a cold run a corner); budget 12.8 at slow; divider 3.0, 3.1, 3.6; ring 1.8, 1.9, 2.3; bias, bias_off and filter under 1.5 in all. The table below is from the earlier clean-clone run of 919a792. The clean-clone run of 919a792 took 24.3 minutes of wall time and 169 CPU-minutes (user 10078 s plus system 81 s, /usr/bin/time) on 8 cores, against the budget of 60 minutes and 250 CPU-minutes. The chip's rows took 20.5 minutes (1232 s) and its planted faults 2.5 minutes (148 s). Each bench prints its own CPU time, that of its simulator runs included, as `cpu_minutes` on its last line. A clean clone of fe5f0e4, which changes the loop bench's start of the pump and the documents, gave the same figures for every row in 24.6 minutes and 171 CPU-minutes. The clean-clone run of abd9d62 took 52.2 minutes and about 320 CPU-minutes on another machine, so these figures hold for the machine that ran them.

| Bench | Runs | CPU-minutes at typ, slow and fast in the clean-clone run of 919a792 |
|---|---|---|
| loop | 3 corners | 18.3, 20.1, 20.8 (59.1 in all) |
| model | 3 corners, jitter budget at slow | 7.5, 10.3, 7.9 (25.6) |
| pump | 3 corners | 12.4, 9.8, 10.9 (33.2) |
| doubler | 51 (16 mismatch samples and one cold run a corner) | 0.22 to 0.52 a run, 19.8 in all |
| divider | 3 corners | 2.6, 2.8, 3.3 (8.8) |
| ring | 3 corners | 1.4, 1.5, 1.6 (4.5) |
| bias, bias_off, filter | 3 corners, 9 conditions, 3 corners | 0.3, 0.9, 0.1 |
| faults | filter_c1_quarter (filter bench), ratio_bits_swapped (divider), search_comparison_reversed (logic) | 0.2, 7.1, not printed |
| flow, logic, set-up, unit tests and the drawn core | 1 each | the rest, about 10 |

## Release run

`signoff run --release` holds the release bars, where nothing may stay open. `make release` runs it on both configurations (not part of CI). It was last run on a clean clone of commit a80f9fe, before the pump, the filter and the pump-code table of the clean-clone run of 301c180, in 26.3 minutes on 8 cores, and it has not been run on 301c180:

- signoff/ring_core.toml ended `SIGNOFF PASS ring_core: 6 passed; not applicable: lef, rebuilt, goals`.
- signoff/gurix.toml ended `SIGNOFF FAIL gurix (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. lock and faults passed (3 of 3 planted faults caught), and spec passed 35 of its 38 items. The three that failed are the open rows of signoff/pending, with the same figures as the clean-clone run: model_agreement (77.1 % at slow), alternation (3.507 ps at slow sample 6) and spur_estimate (-15.33 dB at fast). The release bars let an unmet row stand only with the records of its attempts in the row itself (out_of_reach), and these rows are in the locked limits, so the chip is not signed off for release.
