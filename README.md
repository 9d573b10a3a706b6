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

Every figure below comes from the schematic netlists, with estimated wire loads and no layout, in one run of `signoff run signoff/gurix.toml` by `.ci/run` on a clean clone of this version (2026-12-20). The corners are typ (tt, 1.2 V and 1.8 V, 25 C), slow (ss with wcs passives, 1.14 V and 1.71 V, 125 C) and fast (ff with bcs passives, 1.26 V and 1.89 V, -40 C). A row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | Worst figure | Run | Status |
|---|---|---|---|---|
| range_low, lowest forwarded clock of any band | at most 4.8 GHz | 4.13 GHz (fast) | ring bench, schematic | met |
| range_high, highest forwarded clock of any band | at least 6.4 GHz | 6.73 GHz (slow) | ring bench, schematic | met |
| band_overlap, worst overlap of adjacent bands | at least 5 % | 6.54 % (slow) | ring bench, schematic | met |
| reference_spur at 100 MHz on the forwarded clock | at most -35 dBc | -43.7 dBc (fast), hand estimate -75.8 dBc | pump bench, schematic | met |
| alternation at 6.4 GHz, 16 mismatch samples a corner | at most 2 ps | 8.02 ps (slow, sample 4); 0.05 ps at best | doubler bench, schematic | missed, pending |
| duty_cycle at fwd_buffer, 16 mismatch samples a corner | 46 to 54 % | 47.6 % (slow, sample 4) | doubler bench, schematic | met |
| jitter, 10 kHz to 50 MHz at 6.4 GHz | at most 6 ps rms | not built | model | pending |
| phase_margin | at least 50 degrees | not built | model | pending |
| cold_start | at most 20 us | not built | model | pending |
| lock_typical, phase error over the last ten cycles | at most 25 ps | 5.16 ps (typ) | loop bench, settling run, schematic | met |
| lock, at every corner | at most 25 ps | 5.16 ps (typ), 0.70 ps (slow), 3.84 ps (fast) | loop bench, settling run, schematic | met |
| model_agreement | at most 20 % | not built | model and loop bench | pending |
| power, locked at 6.4 GHz | at most 60 mW | 40.3 mW (typ) | loop bench, transistor run, schematic | met |
| logic, reset and flow rows | | not built | logic bench and flow | pending |
| ring_division, runs at the vtune rails in which the ring-driven divider misses 2 and 4 | none | 3 of 4 (fast), none at typ and slow | ring bench, schematic | missed, pending |
| cold_tail, lowest tail voltage of ring, doubler and buffers at -40 C and vcc = 1.71 V | at least 0.25 V | 0.543 V (fast) | doubler bench, schematic | met |
| cold_swing, fwd_buffer differential swing at 6.4 GHz, -40 C and vcc = 1.71 V | at least 0.4 V | 0.539 V (slow) | doubler bench, schematic | met |

The project's own rows hold the design's rules. The ring gain is at least 15.7 %/V at the slow corner (limit 13.5 %/V), the ring oscillates at bands 0 and 31 with vtune at 0 V and at vdd at every corner, the divider that the ring drives divides there at typical and slow but not at the fast corner (in 3 of its 4 runs; a hand run of the ring bench at the fast corner on the schematic, with the same decks, shows the second stage missing with 2.3 to 3.0 GHz and with 1.0 GHz at its input, see doc/design_notes.rst), the tails of the ring, doubler and buffers keep at least 0.54 V and fwd_buffer swings at least 0.54 V at -40 C and vcc = 1.71 V, the divider counts exactly N at 2.2, 2.8 and 3.5 GHz for the three ratios, the bias starts and settles within 138 ns, no lv device sees more than 1.26 V and no npn13G2 more than 0.81 V with the bias off at vcc = 1.89 V, up and dn match within 0.56 %, and the transistor run counts 32 ring cycles in every div_out period and raises vtune for a late div_out at every corner.

The crossover follows from the measured ring gain, the tabled pump current and R1 = 10 kohm: 4.68 MHz at typical (628 MHz/V, 150 uA), 5.10 MHz at slow (512 MHz/V, 200 uA) and 4.05 MHz at fast (815 MHz/V, 100 uA), against the 5 MHz aim.

The closed loop on transistors takes longer than 30 minutes a corner (about 10 s of CPU time for each nanosecond of the whole chip), so the loop bench uses the two runs that the specification allows in its place. The settling run (lock_typical, lock) has the bias, ref_buffer, pfd, charge_pump and loop_filter on transistors, and a ring and dividers that are fitted at the same corner to the ring bench's measurement of the chosen band. It starts from vtune at the hold level and a phase error of about 250 ps, and runs 100 reference cycles. The transistor run (transistor_count, transistor_sign, power) is the whole chip on transistors for ten reference cycles, started with vtune at the hold level and div_out 100 ps late, and shows that every div_out period holds 32 ring cycles and that the pump raises vtune.

`make plots` (scripts/plots.py) draws the band tuning curves and the settling run at typical from a sign-off run into doc/plots/. The committed plots were drawn from the same run as the table.

![Tuning curves at typical](doc/plots/tuning_typ.png) ![Settling run at typical](doc/plots/lock_typ.png)

The loop model, the jitter budget, the logic, its flow and the layout are not built yet. Their rows are on the pending list.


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
