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

The figures below come from the schematic netlists with estimated wire loads and no layout, all from one run of `.ci/run` on a clean clone of commit a8f8a00 (2026-12-21, 50 minutes on 8 cores, `SIGNOFF OPEN`), called the clean-clone run below. The pages in doc/ name their own runs.

| Row | Limit | Worst figure | Run | Status |
|---|---|---|---|---|
| lock_typical, phase error over the last ten cycles | at most 25 ps | 6.07 ps (typ) | loop bench, settling run, clean-clone run | met |
| lock, at every corner | at most 25 ps | 10.45 ps (fast), 6.07 (typ), 2.99 (slow) | loop bench, settling run | met |
| model_agreement | at most 20 % | 102.1 % (typ, small step) | loop bench, model against schematic | missed, pending |
| power, locked at 6.4 GHz | at most 60 mW | 44.1 mW (typ) | loop bench, transistor run, clean-clone run | met |
| jitter, 10 kHz to 50 MHz at 6.4 GHz | at most 6 ps rms | 3.30 ps (slow, estimate; tune_vi 2.70, ring 1.55, pump 0.99, the rest below 0.4 ps each) | model bench, clean-clone run | met |
| phase_margin | at least 50 degrees | 56.1 degrees (slow), 56.9 (typ), 56.2 (fast) | model bench ; the model leaves out tune_vi's pole (loop_pole on the pending list) | met in the model |
| cold_start | at most 20 us | 9.82 us (fast), 9.81 (typ), 9.65 (slow) | model bench (SystemVerilog model under Verilator), clean-clone run | met |
| range_low | at most 4.8 GHz | 4.35 GHz (fast), 3.20 (typ), 2.48 (slow) | ring bench, clean-clone run | met |
| range_high | at least 6.4 GHz | 7.63 GHz (slow) | ring bench, clean-clone run | met |
| band_overlap | at least 5 % | 7.85 % (slow) | ring bench, clean-clone run | met |
| alternation at 6.4 GHz, 16 mismatch samples a corner | at most 2 ps | 2.54 ps (slow, sample 8; 8 of 48 samples above 2 ps) | doubler bench, clean-clone run | missed, pending |
| duty_cycle at fwd_buffer, 16 mismatch samples a corner | 46 to 54 % | 47.06 % (slow, sample 9), up to 52.14 % | doubler bench, clean-clone run | met |
| reference_spur at 100 MHz on the forwarded clock | at most -35 dBc | -42.6 dBc (fast), -44.7 (typ), -45.2 (slow) | pump bench, clean-clone run | met |
| logic_failures, logic_cases, reset_unknowns | 0, at least 6, 0 | 0, 34, 0 | logic bench (model, Icarus and Verilator), clean-clone run | met |
| setup_slack, hold_slack, route_violations | at least 0 ns, at least 0 ns, none | 1.816 ns, 0.055 ns, none | flow bench, routed block with the flow's own parasitics, clean-clone run | met |
| ring_gain (own row) | at least 13.5 %/V | 16.0 %/V (slow) | ring bench, clean-clone run | met |
| ring_stall, ring_division (own rows) | none | none | ring bench, clean-clone run | met |
| hold_drift (own row) | at least 0 % | 2.83 % (slow) | ring bench, clean-clone run | met |
| cold_tail (own row) | at least 0.25 V | 0.546 V (fast) | doubler bench at -40 C and vcc = 1.71 V, clean-clone run | met |
| cold_swing (own row) | at least 0.4 V | 0.419 V (slow) | doubler bench at -40 C and vcc = 1.71 V, clean-clone run | met |
| divider_counts, divider_prescale (own rows) | none | none | divider bench, clean-clone run | met |
| bias_start, bias_settle, bias_tail_share (own rows) | 1, at most 500 ns, at least 90 % | 1, 272 ns (slow), 93.9 % (slow) | bias bench, clean-clone run | met |
| ring_off, bias_off_lv, bias_off_vce (own rows) | at most 20 uA, 1.32 V, 1.6 V | 16.6 uA, 1.263 V, 0.354 V | bias_off bench, clean-clone run | met |
| pump_match, search_hold (own rows) | within 3 %, at most 10 mV | 0.51 %, 1.20 mV | pump bench, clean-clone run | met |
| spur_estimate (own row) | within 6 dB | -25.2 dB (fast), -2.3 (typ), 0.0 (slow) | pump bench, clean-clone run | missed at fast, pending |
| transistor_count, transistor_sign (own rows) | none, 1 | none, 1 | loop bench, transistor run | met |

The crossover at the tabled pump code is 5.0 to 6.3 MHz over the corners and ratios (model bench), against the 5 MHz aim. The transistor runs show that tune_vi's vtn node, with about 10 pF of tuning-tail gates on a one-unit diode, puts a pole near 4 MHz inside that crossover. The model leaves it out, so its margin is higher than the transistors would give, and model_agreement misses at every corner. doc/design_notes.rst (Loop bench) gives the analysis and the fix that is planned. The jitter estimate's sources, its method and its plot are in doc/jitter.rst, the alternation budget by device group in doc/alternation_budget.rst, and the floorplan that sets the phase-wire estimates in doc/floorplan.rst.

`make plots` (scripts/plots.py) draws the band tuning curves and the settling run at typical from a sign-off run into doc/plots/. The committed plots come from the clean-clone run of a553dba, whose loop, ring and model benches gave the same figures, and doc/plots/phase_noise_slow.png from its jitter budget at the slow corner (an estimate).

![Tuning curves at typical](doc/plots/tuning_typ.png) ![Settling run at typical](doc/plots/lock_typ.png)

![Phase noise by source at slow, estimate](doc/plots/phase_noise_slow.png)

The logic is placed and routed by the PDK's stock OpenROAD flow (flow/run.sh, `make flow`), timed at the slow and fast corners with a 5 % derate. The flow bench reads the routed block's worst setup and hold slack and its router and antenna violations, and doc/flow.rst gives the constraints and the figures of its run.

## Layout of the ring core

The two ring stages, their banks and the doubler are drawn as one cell, ring_core, by layout/ring_core.py (klayout.db, `make layout`), with the I and Q halves mirrored about the doubler and every phase wire of the same length and neighbours. signoff/ring_core.toml signs it off on its own: DRC in the PDK's deck, LVS against spice/ring_core.spice, the extracted capacitance, the core bench (the doubled frequency at band 0 and vtune = 0.9 V, core_reach) and a planted bank unit of the wrong size that LVS must catch. `make extracted` extracts it with Magic and merges the parallel MOS fingers of that netlist (scripts/reduce_extracted.py), and every bench of signoff/gurix.toml simulates that extracted netlist with the other blocks as schematics. doc/layout.rst describes the cell and compares the extracted figures with the schematic ones.

![Ring core layout](doc/plots/ring_core_layout.png)

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 and Verilator 5, Python 3 with NumPy and matplotlib, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not contain. It runs the benches at the corners of the specification and holds every figure to its limit. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which is printed by CI.

Two commands do the set-up and the main job:

```
make signoff   # the whole sign-off at every corner, as CI runs it
make test      # the unit tests of the measurement code
```

Both first run `make setup`, which installs the Python packages that the benches, the model and the tests import (NumPy, pytest and matplotlib).

`make loop`, `make model`, `make ring`, `make pump`, `make doubler`, `make divider`, `make bias` and `make logic` run one bench at one corner (`CORNER=slow` or `CORNER=fast` picks another). `make layout`, `make extracted` and `make layout_plot` draw, extract and plot the ring core. Longer runs are kept out of CI and their results are recorded in doc/: `make alternation-budget` (alternation by device group, doc/alternation_budget.rst), `make crossings` (each block's shortest bench at the crossings of the ranges, doc/crossings.rst), `make jitter` with `make phase_noise` (the jitter budget and its plot, doc/jitter.rst), `make doubler-loads` (the doubler with regenerative and with dynamic loads, doc/datasheet.rst) and `make cold-start-plot` (the model's cold start, doc/datasheet.rst).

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

.ci/run installs what it uses, runs the unit tests and then `signoff run signoff/gurix.toml`, and passes when the last line is `SIGNOFF PASS` or `SIGNOFF OPEN`. The benches off the loop bench's path run their simulators at a raised niceness, so that the loop bench's chain of whole-chip runs, the longest in the run, keeps whole cores while signoff runs eight benches at once.

The clean-clone run took 50 minutes on 8 cores: 0.5 minutes of set-up and unit tests, 41 minutes of rows and 8.5 minutes of planted faults, with 374 CPU-minutes in all (93 % of the cores). This is over the 45 minutes that the specification's CI plan gives at this stage. The rows are bound by CPU time rather than by order, and the loop bench's chain of whole-chip runs (25 to 31 minutes a corner) is the longest path.

| Bench | Runs | Wall time of each run in the clean-clone run |
|---|---|---|
| loop | 3 corners | 24.4 (typ), 29.0 (slow), 30.7 (fast) minutes |
| model | 3 corners | 11.8, 17.3 (with the jitter budget), 12.9 minutes |
| ring | 3 corners | 18.5, 21.7, 12.9 minutes |
| doubler | 51 (16 mismatch samples and one cold run a corner) | 1.0 to 4.6 minutes, 88 run-minutes in all |
| pump | 3 corners | 8.8, 9.1, 8.8 minutes |
| divider | 3 corners | 5.6, 5.3, 5.7 minutes |
| flow | 1 | 7.7 minutes |
| logic | 1 | 1.6 minutes |
| bias, bias_off | 3 corners, and 9 conditions | under 1 minute each |
| faults | filter_c1_quarter (model, 3 corners), ratio_bits_swapped (divider, 3 corners), search_comparison_reversed (logic) | 8.5 minutes together |
