Random jitter
=============

Random jitter is estimated at N = 12 and 600 MHz, at each corner, by the ``model`` bench. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure is an estimate built from simulated sensitivities and from ``.noise`` at operating points of the netlists that signoff supplies, the extracted ring core and the schematics of the other blocks. Each source is turned into open-loop phase noise of the output, shaped by the loop's error transfer |1 - H|², and integrated from 10 kHz to 25 MHz. Every source acts on the ring's frequency, so the same transfer shapes all of them. The sources are independent and add as an rms sum.

Operating point
---------------

The bench takes the ring's current at 600 MHz from the ring curve at the corner's own temperature, interpolating log f in current, and ``vring`` at that current. K_I = df/dI and g_ring = dI/dV are the slopes of the same curves there, and κ = (I/f) · K_I. The DAC code is the band and fine word that gives that current by the DAC law of ``doc/characterisation.rst``. ``prop_sel`` is 3.

Ring
----

The ring's phase noise comes from its impulse sensitivity function (ISF) and the noise current of the devices on each ring node. Two transients of the bias, DAC, idle proportional path, ring core and output buffer, fed at the 600 MHz code, each inject 12 charge kicks of 4 fC into ring node ``a0``. The 24 kicks are split over two transients so that they run on two cores. A kick is a 20 ps triangle of current. The kicks come every 6 cycles at phases spread by the golden ratio, so that no two of the 24 fall close together in the cycle. The time step is 1/200 of a cycle with trap integration. The rising crossings of all six ring nodes at half the mean ``vring`` are aligned to those of ``a0`` by their offsets before the first kick. Straight lines in cycle count are fitted through up to four cycles of edges before each kick and four after it, leaving out two cycles after the kick while the swing settles, and the step between the lines at the kick is its phase shift. The ISF in rad/C is that shift over the kick's charge, and its phase is taken from the ``a0`` crossing before the kick.

The device noise comes from ``.noise`` of the ring core alone at the 24 kick phases. The six ring nodes and ``vring`` are held by sources at their voltages in a cycle shortly before the first kick, and the output is the current in the source on ``a0``. It holds the drain noise of the main, auxiliary and cross-coupled inverters that drive ``a0``, and the hold device, each at that bias. The white part of each spectrum is its least value over 1 kHz to 1 GHz, and the rest is flicker. With the ISF Γ_k and the node's noise S_k at bias point k, and weights w_k for a mean over the cycle,

   S_φ(f) = 6 · [Σ w_k Γ_k² S_k,white + (Σ w_k Γ_k (S_k,flicker(f))^½)²] / (2πf)²

The factor 6 counts the ring nodes, which have the same ISF and noise shifted in phase in the symmetric schematic. The drawn core's six nodes carry the same wiring capacitance within 1.2 fF (``doc/ring_core_layout.rst``), so the factor is kept for the extracted ring. The ring nodes are named in the ``.noise`` and kick decks (``xring.a0`` to ``xring.b2``), so a netlist without them fails.

As a cross-check, the ring is also treated as a two-terminal load whose noise is referred to its input. With the nodes held as above, the noise of the current drawn from ``vring``, averaged over the cycle in the same way, is S_i, and S_y = κ² S_i / I² gives S_φ = K_I² S_i / f². Referred to the ring's input as a voltage, the same noise is S_i / g_ring² and acts through K_V = K_I · g_ring, so g_ring drops out, and it is printed only as part of the operating point. This route sees only the noise that moves the ring's supply current and none that moves a node's timing directly. The bench prints it as ``rj_ring_supply_ps``.

DAC, bias and proportional path
-------------------------------

One ``.noise`` deck holds the bias, the DAC and the proportional path together, with ``vring`` held at the operating point and the 600 MHz code applied, so that the bias branch's noise reaches ``vring`` through the DAC's mirrors and the ``vbp`` low-pass. The output is the current into the held ``vring``. Each device's contribution is grouped as follows.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
   * - bias
     - the ``bias`` cell, and the ``vbp`` filter resistor and capacitor in the DAC
   * - dac
     - the rest of the DAC, and the 100 Ω drive of its code inputs
   * - prop
     - the proportional path and the drive of its inputs

The proportional path is run idle and with UP and DN both on. In lock both are on together for about the detector's ``overlap`` once a reference cycle, so the extra noise of the pulse counts with the duty ``overlap`` · f_ref. This weighting treats the pulse's flicker as white and so overstates it. A current noise S_i into ``vring`` gives S_φ = K_I² S_i / f².

Quantisation
------------

The delta-sigma and bang-bang quantisation come from the loop model. After its bandwidth sweep at N = 12 the ``corner`` job records 32768 reference cycles in lock without modulation: the bang-bang decision, the phase error that the detector saw, the integral accumulator and the dithered fine word. The delta-sigma error is the fine word minus the accumulator's value in fine steps, and its spectrum (Welch, 8192-cycle segments) times i_lsb² is a current noise. For the bang-bang detector, the decisions (±1) are regressed on the detector's input. The slope is the detector's gain and the rest is its quantisation noise. Each cycle's quantisation moves the accumulator by ``k_track`` / 4096 fine steps, which gives a random walk of current.

The model adds 3.5 ps rms of white noise to the reference edge that the detectors see. That setting is a stimulus that sets the bang-bang detector's gain, as in ``doc/model.rst``, and not a noise of any device. Its effect on the divider's phase is not counted here.

Loop
----

The error transfer comes from the model's measured jitter transfer at N = 12 at the corner, the 15 tones of the ``corner`` job's sweep, to which a type-2 loop H = (ω_p s + ω_i) / (s² + ω_p s + ω_i) is fitted. The bench prints the largest error of the fit over the tones (``jitter_loop_fit_db``). The fit, not the tones, is used from 10 kHz to 25 MHz.

The detector's gain in the model is set by the detector's input of about 3 ps rms. A detector that saw the estimate's own jitter would have a gain, and so an integral gain, lower by the ratio of the two, which lets more of the slow sources through. The bench prints the estimate with ω_i scaled to match (``jitter_rj_matched_ps``), found by repeating the scaling until the total moves by less than 0.1 %. The row is judged on ``rj_ps``.

Bench figures
-------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``rj_ps``
     - rms sum of the sources below, the ``jitter`` row
   * - ``rj_ring_ps``, ``rj_dac_ps``, ``rj_bias_ps``, ``rj_prop_ps``, ``rj_dsm_ps``, ``rj_bb_ps``
     - each source alone through the loop
   * - ``rj_ring_supply_ps``
     - the ring by its input-referred supply current noise, the cross-check
   * - ``jitter_rj_matched_ps``
     - ``rj_ps`` with the integral gain matched to the estimate's own jitter
   * - ``jitter_isf_rms``, ``jitter_isf_dc``
     - rms and mean of the ISF over the cycle (rad/C)
   * - ``jitter_ring_share_*``
     - share of the ``a0`` node's noise at 1 MHz from the main, auxiliary and cross-coupled inverters, averaged over the bias points
   * - ``jitter_kappa``, ``jitter_k_i_hz_per_ua``, ``jitter_g_ring_ms``
     - the operating point
   * - ``jitter_loop_fc_mhz``, ``jitter_loop_fit_db``
     - ω_p / 2π of the fitted loop and its largest error
   * - ``jitter_bb_gain_per_ps``, ``jitter_bb_rest``, ``jitter_detector_input_ps``
     - the bang-bang detector's linear gain, its quantisation variance and the rms of its input in the model
   * - ``jitter_ngspice_minutes``, ``jitter_after_jobs_minutes``
     - the time that the transistor runs took in all, and the time that the bench waited for them after the model's jobs ended

``benches/plots.py phase-noise`` draws ``doc/phase_noise.png`` from the ``jitter_spectra.json`` that the bench writes in its run folder.

The transistor runs take the third core while the model's two jobs run, and the cores of the jobs as they end. The two kick transients take about 3 minutes each and the ``.noise`` decks a few seconds.

Results
-------

The figures below are estimates from the extracted layout of the ring core (Magic's capacitance extraction, through signoff) and the schematics of the bias, DAC and proportional path, with the present ``vbp`` filter. They come from the ``model`` bench at each corner in the clean-clone ``.ci/run`` on commit "Pending list: the extracted ring core keeps one mode at every corner and temperature", with the loop model's parameters measured in the same run. ``doc/phase_noise.png`` shows the typical corner's closed-loop phase noise by source from that run.

.. list-table::
   :header-rows: 1

   * - Source
     - Typical
     - Slow
     - Fast
   * - ``rj_ps``, all sources
     - 3.95 ps
     - 4.19 ps
     - 3.74 ps
   * - ring, by its ISF (``rj_ring_ps``)
     - 2.66 ps
     - 2.81 ps
     - 2.55 ps
   * - DAC (``rj_dac_ps``)
     - 1.47 ps
     - 1.45 ps
     - 1.46 ps
   * - bias and ``vbp`` line (``rj_bias_ps``)
     - 2.45 ps
     - 2.70 ps
     - 2.22 ps
   * - proportional path (``rj_prop_ps``)
     - 0.18 ps
     - 0.20 ps
     - 0.16 ps
   * - delta-sigma (``rj_dsm_ps``)
     - 0.33 ps
     - 0.24 ps
     - 0.47 ps
   * - bang-bang (``rj_bb_ps``)
     - 0.45 ps
     - 0.43 ps
     - 0.42 ps
   * - ring, by its supply current noise (``rj_ring_supply_ps``)
     - 2.85 ps
     - 2.95 ps
     - 2.66 ps
   * - all sources, integral gain matched (``jitter_rj_matched_ps``)
     - 4.20 ps
     - 4.57 ps
     - 3.83 ps
   * - ISF rms and mean (rad/C)
     - 1.41 · 10¹², 0.69 · 10¹²
     - 1.27 · 10¹², 0.59 · 10¹²
     - 1.52 · 10¹², 0.79 · 10¹²
   * - κ, K_I, g_ring
     - 0.703, 206 MHz/mA, 14.7 mS
     - 0.667, 177 MHz/mA, 12.9 mS
     - 0.721, 230 MHz/mA, 16.1 mS
   * - fitted loop bandwidth, largest misfit
     - 1.53 MHz, 0.52 dB
     - 1.51 MHz, 0.47 dB
     - 1.75 MHz, 0.66 dB
   * - bang-bang gain, quantisation variance
     - 0.200 /ps, 0.570
     - 0.200 /ps, 0.558
     - 0.217 /ps, 0.453
   * - ngspice runs of the estimate, minutes
     - 9.91
     - 9.87
     - 8.09
   * - whole bench, minutes
     - 20.48
     - 19.60
     - 22.28

The two routes for the ring agree within 8 % at every corner, the supply current route giving 4 to 7 % more than the ISF (8 to 14 % on the schematic with estimated wire loads, before the layout). Both are set mostly by flicker, which the ISF passes through its mean over the cycle, about half its rms. At 1 MHz the main inverters give 41 to 44 % of a ring node's noise, the auxiliary inverters 43 to 47 % and the cross-coupled pairs 12 to 14 % (schematic runs before the layout; these shares were not printed again).

With the earlier filter the bias and its ``vbp`` line were the largest source at every corner, 4.7 to 5.5 ps, and 5.53 ps at the typical corner with 9.27 ps in all when the integral gain was matched. Nine tenths of that share lay between 40 kHz and 500 kHz, where the flicker of the bias cell's mirrors (``xmp1``, ``xmp2``, ``xmcd``, ``xmcm`` and ``xmo``) and the thermal noise of the filter resistor were only partly removed by a pole near 58 kHz and the loop's gain was still low. With the present filter this source gives 2.22 to 2.70 ps, and 3.83 to 4.57 ps in all with the matched gain. The plan's budget of 1.5 ps is still exceeded, for the reason given below.

In that run the whole bench took 19.6 to 22.3 minutes a corner on the fully loaded machine, with characterisation taking 8.8 to 13.3 of them. The estimate's ngspice runs took 8.1 to 9.9 minutes in all, on the third core and on the corner job's core once it ended, and the bench waited 0.31 to 0.34 minutes for them after the model's jobs ended.

Bias line filter
----------------

The DAC takes ``vbp`` through a 150 kΩ rhigh resistor (``xrf``) into the 150 by 150 µm MIM capacitor to ``vdd`` and the gates of its mirrors, about 55 pF in all, so the pole lies near 19 kHz. In a ``.noise`` deck of the bias, DAC and proportional path at the model bench's typical operating point (run outside the bench), the resistor's own thermal noise gives 58 % of this source after the loop's shaping and ``xmp1``, ``xmp2``, ``xmcd`` and ``xmcm`` 7 % each. Above the pole the resistor's noise falls with its value, but its drop grows with it, because the gate leakage of the DAC's mirrors (1 to 10 nA) flows through it. 300 kΩ would give about 1.6 ps and twice the current errors in the table below. Bias mirrors of twice the width and length gave 0.2 ps less at 150 kΩ and moved the DAC current by up to 2 % at the temperature ends, so the bias cell was left as it was.

A transmission gate (``xbn``, ``xbp``) shorts the resistor at power-up, so that ``vbpf`` follows ``vbp`` while the bias starts. A long PMOS on ``vbp`` (``xtc``), which passes a few tens of nA once the bias runs, charges a 40 by 40 µm capacitor, and the gate opens when that node passes about half of ``vdd``. The DAC current is then higher than its final value by the leakage drop, and it settles to it with the filter's time constant of about 10 µs. A supply that is removed and restored faster than the timer's node discharges (through junction leakage) gets no bypass, and the filter then settles alone.

The figures below are from operating-point and transient decks of the bias and DAC alone, run once outside CI with the kit's corner libraries for MOS, resistors and capacitors, at the 600 MHz code of the typical corner (band 10, fine 553) with ``vring`` held at 0.67 V. The earlier design is the 50 kΩ rppd filter without a bypass. The bias cell is unchanged, and in every ramp below ``vbp`` was within 1 mV of its final value 2 to 5 µs after the start of a 1 µs ramp.

.. list-table:: DAC current at the operating point
   :header-rows: 1

   * - MOS, resistor corner, supply, temperature
     - earlier filter
     - present filter
     - change
   * - tt, typical, 1.20 V, 27 °C
     - 2.437 mA
     - 2.427 mA
     - -0.42 %
   * - ss, wcs, 1.14 V, -40 °C
     - 1.988 mA
     - 1.983 mA
     - -0.28 %
   * - ss, bcs, 1.14 V, -40 °C
     - 2.489 mA
     - 2.485 mA
     - -0.16 %
   * - ss, wcs, 1.14 V, 125 °C
     - 2.350 mA
     - 2.343 mA
     - -0.29 %
   * - ff, bcs, 1.26 V, -40 °C
     - 2.709 mA
     - 2.693 mA
     - -0.61 %
   * - ff, bcs, 1.26 V, 125 °C
     - 3.108 mA
     - 3.090 mA
     - -0.57 %
   * - ff, wcs, 1.26 V, 125 °C
     - 2.357 mA
     - 2.333 mA
     - -1.00 %

The change scales every code alike. By the ring's κ of about 0.7 the top code's 644.2 MHz at ss, -40 °C falls by about 0.2 %, and the bottom code at ff, 125 °C moves down, away from its limit. The ring bench was not rerun. The start bench (``signoff sim``, typical corner, four samples, 3.9 minutes) starts from the operating point, where the bypass is open, and gave one mode, the wanted phase order and 744.6 to 764.8 MHz after release at the top code.

The sequencer releases ``hold`` 10.2 µs after reset. The table gives the DAC current's error from its final value 10.2 µs after the end of a supply ramp from 0 V, taken as the earliest release, and the time from the start of a 1 µs ramp until the current stays within 1 %.

.. list-table:: DAC current after power-up
   :header-rows: 1

   * - Corner
     - 1 µs ramp, earlier filter
     - 1 µs ramp, present filter
     - 100 µs ramp, earlier filter
     - 100 µs ramp, present filter
   * - tt, typical, 1.20 V, 27 °C
     - -9.9 %, 18.1 µs
     - +0.60 %, 1.7 µs
     - -0.03 %
     - +0.60 %
   * - ss, wcs, 1.14 V, -40 °C
     - -20.3 %, 21.7 µs
     - +0.36 %, 3.1 µs
     - -0.16 %
     - +0.36 %
   * - ff, bcs, 1.26 V, -40 °C
     - -5.4 %, 15.6 µs
     - +0.89 %, 1.4 µs
     - -0.01 %
     - +0.32 %
   * - ss, wcs, 1.14 V, 125 °C
     - -14.8 %, 20.7 µs
     - +0.37 %, 2.1 µs
     -
     -
   * - ff, wcs, 1.26 V, 125 °C
     - -12.4 %, 20.2 µs
     - +1.48 %, 134 µs
     - -0.05 %
     - +1.47 %

At ff, 125 °C the current stays 1.5 % above its final value until the bypass opens, and it is within 0.1 % about 55 µs later. At the other corners of the table it is within 1 % at the release of ``hold``, where the earlier filter left it 5 to 20 % low after a fast ramp. These runs did not read the bypass time and did not cover the sf corner or ff at -40 °C with wcs passives (``doc/controller.rst``, start-up, gives what the current does there).

Not included
------------

The PFD, the divider, the reference buffer, the output buffer and the bang-bang detector's own device noise are not estimated. The noise of ``vring``'s own node, the ring's readout buffers and mismatch are left out, and the ring nodes are taken as alike.
