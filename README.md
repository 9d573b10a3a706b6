# Gurix

Gurix is a clock multiplier IP for the transmit side of a die-to-die link on IHP SG13G2. From a 100 MHz reference it forwards a 4.8, 5.6 or 6.4 GHz clock and hands quadrature half-rate clocks to a 12.8 Gb/s serializer. It is an inductor-less integer-N synthesizer built around a two-stage differential npn13G2 ring at 2.4 to 3.2 GHz and a dynamic-loading regenerative frequency doubler. HBT blocks run from vcc = 1.8 V and CMOS blocks from vdd = 1.2 V, each within 5%, from -40 to 125 C.

```
             vdd = 1.2 V                                         |   vcc = 1.8 V
 ref_in --> ref_buffer --> pfd --> charge_pump --> loop_filter --+--> tune_vi --> ring_stage x2 + cap_bank x2
                            ^                                    |                 | I0 I180    Q90 Q270
                            |                                    |                 +--> doubler --> fwd_buffer --> fwd_p, fwd_n
                            |                                    |                 +--> quad_buffer x2 --> ser_i*, ser_q*
 div_out <-- tspc_div <-- cml2cmos <---------------------- cml_div2 x2 <-----------+ I phases (dummy cml_div2 on Q)
            (6, 7, 8)
 bias (PTAT core with start-up) feeds every block
```

## Frequency plan

| Ratio code | TSPC modulus | N | Ring and quadrature clocks | Forwarded clock |
|---|---|---|---|---|
| 0 | 6 | 24 | 2.4 GHz | 4.8 GHz |
| 1 | 7 | 28 | 2.8 GHz | 5.6 GHz |
| 2 | 8 | 32 | 3.2 GHz | 6.4 GHz |

## Results

RESULTS_TABLE

## Getting started

You need the tools of this machine: ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with NumPy, and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not contain. It runs the benches at the corners of the specification and holds every figure to its limit. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items, `signoff/pending`, which is printed by CI.

Two commands do the set-up and the main job:

```
make loop      # the closed loop at the typical corner (about 20 minutes)
make test      # the unit tests of the measurement code
```

`make ring`, `make pump`, `make doubler`, `make divider` and `make bias` run one bench at one corner (`CORNER=slow` or `CORNER=fast` picks another). `signoff run signoff/gurix.toml` runs the whole sign-off, as CI does with `.ci/run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and the levels ring, divider and gurix that instantiate them |
| benches/ | the benches that signoff runs, their measurement library (benches/lib) and the behavioural loop (benches/behavioural) |
| signoff/ | the sign-off configuration, the locked limits of the specification and the list of open items |
| doc/ | the design review and the design notes |
| tests/ | unit tests of the measurement code, test inputs (tests/cases) and planted faults (tests/faults) |
