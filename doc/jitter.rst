Jitter budget
=============

The jitter budget (model/jitter.py) estimates the random jitter of the forwarded clock from the device noise of the netlists that the benches simulate, with ring_core extracted and the other blocks as schematic. It measures the ring's impulse sensitivity with small charge kicks in a transient, takes the ring's noise sources and those of the loop from ngspice .noise runs, shapes every source with the closed loop, doubles it and integrates it from 10 kHz to 50 MHz at 6.4 GHz. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure on this page is an estimate from simulated sensitivities and device noise, never a simulated jitter.

The specification's row is at most 6 ps rms at the slow corner (stretch 4 ps). The plan shares 2.0 ps among the sources as shown in the results table below.

Ring
----

The ring runs with its chip loads (benches/loads.spice) at the band and vtune of the loop. Two transients of about 6 ns run side by side, and each gives 12 kicks of 0.6 fC into ip, one a cycle, every kick 1/24 cycle later in its cycle than the last, and the second run half a cycle later than the first. Each zero crossing of the I and Q pairs is fitted as its own offset, a cubic drift and the sum of the shifts of the kicks before it, so the settled phase shift of every kick comes out of one least-squares fit. Crossings within half a cycle after a kick are left out, because the amplitude has not settled there. The phase shift per charge at phase x is

.. math::

   \frac{\Gamma(x)}{q_{max}} = \frac{\Delta\phi}{\Delta q} = -\frac{2\pi\,\Delta t}{T\,\Delta q}

The node capacitance is read from the voltage step that each kick leaves on ip, and q_max is that capacitance times the single-ended amplitude. q_max is needed only to report Γ and to check that a kick is about 1 % of the node charge.

The noise comes from .noise at the 24 kick points. The stage that drives ip (the Q stage, with its bank at the band) is held at the node voltages of the point by DC sources, and the short-circuit noise current into ip is read through a probe. The extracted core has no stage that can be held alone, so this deck and the doubler's edge-noise deck take ring_stage, cap_bank and doubler from their schematics in spice/. The extraction adds only capacitance, and a capacitor puts no noise current into a held node. The doubler's edge noise is read without the core's wiring on its outputs, which widens its noise bandwidth, so that part errs high. The white density is taken at the ring frequency and the flicker part as the excess over the density at 100 MHz. Hajimiri's form, in the sections of A. Hajimiri and T. H. Lee, "A general theory of phase noise in electrical oscillators", that treat white noise, cyclostationary sources and the upconversion of 1/f noise through the DC value of the ISF, then gives the free-running phase noise at the ring frequency:

.. math::

   \mathcal{L}(\Delta f) = \frac{4 \sum_k w_k \left(\frac{\Gamma_k}{q_{max}}\right)^2 S_{w,k}
   + 8 \left(\sum_k w_k \frac{\Gamma_k}{q_{max}} \sqrt{S_{f,k}(\Delta f)}\right)^2}{2\,(2\pi\Delta f)^2}

The weights w_k are the shares of the cycle around each point. The four ring nodes add their white noise in power. The two output nodes of a stage share one tail, so their flicker adds in amplitude before the two stages add in power.

Loop
----

The loop shapes each source with

.. math::

   G(s) = \frac{K_d\,Z(s)\,H(s)\,K_v}{N\,s}\,e^{-s/(2 f_{ref})}, \qquad
   Z(s) = \left(R_1 + \frac{1}{s C_1}\right) \parallel \frac{1}{s C_2}, \qquad
   H(s) = \frac{1}{1 + s / 2\pi f_p}

with Kd in A (charge per cycle per second of timing error, about 1.5 Icp near lock), Kv in Hz/V and fp the pole from vtune to the tuning tails that the model bench measures (doc/model.rst). The tune_vi and r1 sources are taken without H, which makes them err high above fp. Noise at the detector's input reaches the ring's phase through N G / (1 + G), and noise in the ring or on vtune through 1 / (1 + G). The model bench passes the fitted loop values.

.. list-table:: Sources and how each is measured
   :header-rows: 1
   :widths: 14 56 30

   * - Source
     - Measurement
     - Into the loop
   * - ring
     - kicks and .noise at 24 points of the cycle, as above
     - 1 / (1 + G)
   * - tune_vi
     - .noise of the tuning converter driving 36 ring tail units on vtn, less the same tails on a quiet gate, referred to vtune
     - (Kv / f)^2 S_v, then 1 / (1 + G)
   * - r1
     - .noise at vtune of the loop filter with the pump idle and tune_vi on vtune
     - (Kv / f)^2 S_v, then 1 / (1 + G)
   * - pump
     - .noise of the pump's output current with both switches on and vtune held, times the duty of the detector's reset pulse in lock
     - D S_i / (Kd / 2 pi)^2, then N G / (1 + G)
   * - divider
     - edge noise of both cml_div2 and of cml2cmos (output noise over slope at the switching point)
     - white at 100 MHz, then N G / (1 + G)
   * - ref_buffer
     - edge noise of the reference buffer, loaded by the detector
     - white at 100 MHz, then N G / (1 + G)
   * - reference
     - -150 dBc/Hz flat at 100 MHz
     - N G / (1 + G)
   * - doubler
     - edge noise of doubler and fwd_buffer at the balanced point, with the link input as load
     - white at 6.4 GHz, after the loop

The detector's reset pulse (D = pulse width times fref) is timed in a short transient of ref_buffer, pfd and charge_pump at the locked vtune. Edge noise is the integrated output noise (1 kHz to 20 GHz) over the output slope at the crossing in the ring transient. White edge jitter of rms σ on edges at f_edge gives a flat phase noise at the carrier f_c of

.. math::

   S_\phi = (2\pi f_c)^2\,\frac{2\,\sigma^2}{f_{edge}}

The doubler multiplies every loop-shaped spectrum by 4 (6 dB), and the doubler's own edge noise is added at 6.4 GHz. The rms jitter of a spectrum is

.. math::

   \sigma_t = \frac{1}{2\pi f_{fwd}} \sqrt{\int_{10\,\mathrm{kHz}}^{50\,\mathrm{MHz}} 2\,\mathcal{L}(f)\,df}

Running the budget
------------------

The model bench calls ``budget(header, netlist, folder, loop, workers=2)`` with the files that signoff hands it and the fitted loop, and reads the result. The budget runs its decks in ``folder`` with at most ``workers`` ngspice processes, writes ``jitter.json`` there, and raises SimulationError or MeasurementError on any failed run, unreadable output or a ring that runs more than 10 % away from the loop's frequency. If you call it from another bench, give it a folder of its own, because its deck names (kicks_0, stage_0, reset and others) are short and could clash with yours.

You run the budget at one corner with ``make jitter CORNER=slow``, which runs the model bench, and you draw the plot of that run with ``make phase_noise CORNER=slow``. The plot target finds the run's jitter.json under build/signoff, or takes the one that you name in JITTER_JSON.

.. list-table:: Loop values
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Meaning
   * - n, fref
     - division ratio and reference frequency (Hz)
   * - ring_hz, ring_gain_hz_per_v
     - ring frequency in lock and ring gain (Hz/V)
   * - icp_a, detector_gain
     - pump current and detector gain near lock (A)
   * - r1, c1, c2
     - loop filter (ohm, F)
   * - band, vtune, vdd
     - bank code, locked vtune and the CMOS supply (V)

.. list-table:: Result
   :header-rows: 1
   :widths: 25 75

   * - Key
     - Meaning
   * - total_ps
     - rms jitter, 10 kHz to 50 MHz, at the forwarded clock
   * - sources
     - rms jitter of each source (ps)
   * - frequency_hz, spectra
     - offset grid and each source's phase noise at the forwarded clock (dBc/Hz)
   * - total_dbc, isf_phase, isf, charge_max_c, ring_hz, pump_pulse_s, edge_sigma_s, wall_s, run
     - the sum, the measured ISF and node charge, the ring frequency, the reset pulse, the edge jitter of each edge source, the wall time and the files of the run

You can also run ``python3 -m model.jitter`` as a command bench. It runs the budget, with the corner's files in SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR, and prints ``jitter_ps`` and one ``jitter_NAME_ps`` line a source. It uses the loop values of TYPICAL_LOOP, or SLOW_LOOP at the slow corner, where band 25 puts the ring at 3.2 GHz. At typical, band 8 now runs the ring at 5.38 GHz, so the entry point stops there at its ring check (doc/design_notes.rst, Jitter).

The budget takes 3 minutes 21 seconds of wall time at the slow corner with 2 ngspice processes, and 3 minutes 50 seconds on a machine loaded by other runs (1 minute 46 seconds at typical, with the ring at band 8). The two kick transients take about 3 minutes of it, and the 10 noise and short decks about 25 seconds.

Results at the slow corner
--------------------------

The figures below come from the model bench at the slow corner (ss, 1.14 V and 1.71 V, 125 C, wcs passives), with the fitted loop at N = 32. The first column of figures is the clean-clone run of a553dba (2026-12-21) on the schematic netlists with estimated wire loads (band 4, code 2, 577 MHz/V, crossover 5.0 MHz). The second is the clean-clone run of 982a4fc (``.ci/run``), with ring_core extracted with the 32 fF bank unit, the cascoded tune_vi and the tails' pole in the shaping (band 4, code 1, 604 MHz/V, crossover 3.08 MHz). They are estimates.

.. list-table:: Estimated jitter at 6.4 GHz, 10 kHz to 50 MHz, slow corner
   :header-rows: 1
   :widths: 20 16 16 18 30

   * - Source
     - a553dba, schematic (ps)
     - 982a4fc, extracted core (ps)
     - Plan's share (ps)
     - Note
   * - ring
     - 1.55
     - 1.93
     - 1.5
     -
   * - tune_vi
     - 2.70
     - 1.24
     - 1.0 with pump and r1
     - the largest source
   * - pump
     - 0.99
     - 0.95
     -
     - reset pulse 297 ps
   * - r1
     - 0.27
     - 0.38
     -
     -
   * - divider
     - 0.35
     - 0.29
     - 0.5 with ref_buffer
     - 0.72 ps on each div_out edge
   * - ref_buffer
     - 0.02
     - 0.02
     -
     - see the limits below
   * - reference
     - 0.24
     - 0.20
     - 0.2
     -
   * - doubler
     - 0.04
     - 0.04
     - 0.5
     - 0.34 ps on each edge
   * - total
     - 3.30
     - 2.54
     - 2.0
     - limit 6 ps, stretch 4 ps

The ring ran at 3.210 GHz with a node capacitance of 698 fF and q_max = 95 fC, so each kick was 0.63 % of the node charge, and the fit left 17 fs rms on the crossings. The budget took 5.5 minutes of wall time inside the clean-clone run. The note column and the figures in this paragraph belong to the first run. Both totals meet the specification's 6 ps and the 4 ps stretch. In the first run tune_vi alone was over its share of the plan (see doc/design_notes.rst, Jitter), and its loop model still left out the pole of the old tune_vi near 4 MHz, which the shaping now carries as H(s). The cascoded tune_vi brings its share down to 1.24 ps in the second run, where the ring leads.

.. figure:: plots/phase_noise_slow.png

   Estimated phase noise by source at the forwarded clock, from the run above (slow corner, schematic). The peak of the pump near 40 MHz is the pump's replica loop, as .noise sees it with both switches held on.

Limits of the estimate
----------------------

The ring term holds the stage and its bank only. The noise of the chip loads on the ring nodes and of the bias line vbn is left out, and tune_vi is counted as its own source. Adding the flicker of a stage's two nodes in amplitude is the upper bound for noise that comes from the shared tail.

The pump is held with both switches on and its stationary noise is scaled by the reset duty, which ignores the switching transients. The divider term leaves out the TSPC divider's own edge noise, because its dynamic nodes have no DC operating point for .noise. Each cml_div2 is taken at its balanced DC point, and cml2cmos at its first self-biased inverter, whose slope is read in the ring transient.

The reference buffer is a Schmitt trigger, which jumps at its threshold and has no DC point with its output at mid-rail. Its noise is taken 10 mV short of the threshold, where the output still sits at the low rail, so the ref_buffer figure is likely low.

The ring term also moves from one run to the next by more than the circuit does. The clean-clone run of 982a4fc, with every npn13G2 unit, and the sign-off run of 4c568f3, with the units of each set merged into one instance (which leaves every current and noise density as it was, doc/layout.rst), simulated the same circuit at the slow corner and gave an ISF rms of 0.430 and 0.485 and ring shares of 1.93 and 2.22 ps (totals 2.54 and 2.77 ps), and the clean-clone run of e375848, with the bias cell's units kept, 1.92 ps (total 2.53 ps). The two fits left 64 and 61 fs rms on the crossings, against settled kick shifts of at most about 160 fs, so the spread of the ring term between runs whose time steps differ is about 15 %.

A check run of the two kick transients at the slow corner with twice the kick charge (1.2 fC) gave an ISF rms of 0.44 against 0.43 and a DC value of 0.020 against 0.027. The kicks are small enough to be linear, but the DC value, which sets the ring's flicker term, is uncertain by about a quarter, which is about 3 dB on that term.
