Block characterisation
======================

The loop model takes its block parameters from transistor simulations made at the same corner. ``model/characterise.py`` makes them. ``measure_all(corner, folder)`` returns one parameter set in the schema of ``model/params.py``, and ``detector_offsets(corner, folder, seeds)`` returns the PFD-BBPD zero offset of fixed-seed mismatch samples for the loop bench's spur figure. Both simulate the project's cells from ``$SIGNOFF_NETLIST`` under the corner's ``$SIGNOFF_HEADER``, so they run inside a signoff command bench whose cells include ``bias``, ``dac``, ``ring_core``, ``outbuf``, ``prop``, ``refbuf``, ``pfd`` and ``bbpd``; the ramp and transfer runs take the same cells as the loop bench's tuning and transfer decks. Nothing is kept from one call to the next.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Block
     - Parameter
     - How it is measured
   * - ring
     - current into ``vring``, mean ``vring`` and frequency at eight codes, at -40, 27 and 125 °C and the corner's own temperature
     - one transient a temperature, the DAC stepping from band 15 fine 1023 down to band 0 fine 0
   * - dac
     - ``i_base``, ``i_band``, ``i_lsb``, ``gout`` and ``v_at`` at the same temperatures
     - DC with ``vring`` forced
   * - prop
     - α = Ip / I_dac for ``prop_sel`` 0 to 7 at the corner's temperature
     - DC with ``vring`` forced, the replica fed by the DAC
   * - detector
     - ``offset``, ``overlap`` and ``metastable`` at the corner's temperature
     - the detector bench's own runs (``benches/detector.py``) and one more
   * - fine_ramp
     - Hz per code of a fine word stepped up one code a reference period, 24 codes at the band and fine code that the ring and DAC curves put nearest 600 MHz at the corner's own temperature
     - the loop bench's ramp run (``Loop.ramp`` in ``benches/loop.py``, ``doc/loop_bench.rst``), once the ring and DAC curves at the corner's own temperature are in, beside the other curves
   * - transfer
     - ring-time shift per compare against PFD error, 18 compares from -200 to 850 ps of divider offset, at the same code
     - the loop bench's transfer run (``Loop.transfer``), beside the ramp run

The code comes from the curves at the corner's own temperature alone, which is the code that the full set of curves gives there, so the ramp and transfer runs (about 3 minutes each) start beside the remaining curves and the detector's runs. With the two runs after all the curves, the whole characterisation took 9.6 to 10.5 minutes a corner in ``signoff sim`` runs of the model bench with about 12 simulations sharing the 8 cores, and 20.2 to 24.2 minutes in a clean-clone ``.ci/run``; it took 4.6 minutes at tt alone before the two runs were added.

Ring
~~~~

The ring is characterised as the DAC sees it, a two-terminal load with its readout buffers, the output buffer driving 200 fF and 15 fF of divider input. It is fed by the DAC itself, with the bias, an idle proportional path on ``vring`` and the top level's estimated wire loads on ``vring``, ``iprop_ref``, ``vbp``, ``ph0``, ``ph3`` and ``clk_vco``. A 0 V source in series with the ring gives the current into it, so the DAC's and the pump's own leakage are not counted.

The eight codes are spread evenly in DAC current and run in one transient, highest first, so the ring starts at a code where it oscillates. ``hold`` is released at 1 ns. Each code is applied through the logic's 100 Ω drive with 50 ps edges and settles for 1 ns and three cycles (three more after the release), and then eight cycles of ``clk_vco`` are counted. Current and ``vring`` are time averages over the same whole cycles. The time step is at most 25 ps, which gives at least 50 steps a cycle up to 800 MHz. A code whose window holds fewer than six cycles, or fewer than 50 steps a cycle, runs again on its own with a longer window or a finer step. The temperatures run hottest first, where a code runs fastest, and a finer step found there is kept for the others, which then run side by side with the detector's runs beside them, up to the model bench's three workers. A code that does not oscillate is dropped only at the bottom of the range.

Temperature
~~~~~~~~~~~

The header sets the corner's temperature with a ``.temp`` line. Each deck puts its own ``.temp`` line after the header, which overrides it, and the temperature of every analysis is read back from ngspice's log, so a deck that ran at another temperature fails. An ``.options temp=`` line does not override the header's ``.temp``.

DAC
~~~

The DAC law is

   I(band, fine, v) = i_base + band · i_band + fine · i_lsb - gout · (v - v_at)

``v_at`` is the ring's ``vring`` at the middle of its measured current range at that temperature, and ``vring`` is forced there. ``i_base`` is the current at band 0 fine 0, ``i_band`` the fifteenth part of the step to band 15 fine 0, and ``i_lsb`` the 1023rd part of the step to band 0 fine 1023. ``gout`` is the slope over ±10 mV at band 8 fine 512.

Proportional path
~~~~~~~~~~~~~~~~~

α is measured at band 8 fine 512, with ``vring`` forced at ``v_at`` of the corner's temperature. For each ``prop_sel`` the current from ``prop`` into ``vring`` is read idle, with UP on and with DN on, and α is the mean of the UP and DN steps over the DAC current. The fine bits have no replica, so Ip follows the band alone, and at the typical corner α at a given ``prop_sel`` falls by 11 % from fine 0 to fine 1023 in band 8 and by a third in band 0.

Detector
~~~~~~~~

``offset`` is the BBPD zero minus the PFD zero in net time difference at the detector inputs. The PFD zero comes from the detector bench's coarse and fine sweeps, and the BBPD zero from a six-step bisection over ±40 ps about it after an early and after a late decision, which leaves a bracket of 1.25 ps for each. ``overlap`` is the longest time that UP and DN are both on, over all compared edges of that sweep. ``metastable`` is the half-width of the window in which the sign of the phase error alone does not set the decision. It is the larger of half the hysteresis between the zeros after an early and after a late decision, and the window in which the latch would take longer than half a reference period to resolve. The latter is extrapolated from the resolution times at 1 ps and 16 ps from the zero with an exponential regeneration law, and is far below a femtosecond at every corner, so the hysteresis sets the figure.

Mismatch offsets
~~~~~~~~~~~~~~~~

Signoff draws a mismatch sample by taking the kit's ``_mismatch`` sections of the MOS, resistor, capacitor and HBT libraries in the header and setting ``.option seed=N`` for sample N. ``detector_offsets`` builds the same header from the corner's own for each seed it is given. Seeds 1 and 2 at the typical corner gave 9.55 ps and 7.15 ps against 9.54 ps and 6.65 ps from the detector bench's samples 1 and 2.

Each sample uses a shortened search. The PFD zero and the BBPD zero without mismatch are found once a call, from the bench's coarse PFD sweep and a five-step bisection over ±40 ps. A sample then bisects the BBPD zero in four runs of four cycles over ±16 ps about that place, after an early and after a late decision as in the bench, and ends each history with a bracket of 2 ps, so the offset is resolved to within about 1 ps. The PFD zero comes from a straight line through two extra cycles at ±12 ps and the tested cycles. The PFD's transfer is straight within about 4 % over ±20 ps of its zero. A zero outside the short bracket is searched again over ±160 ps in eight runs, and a PFD zero outside the fitted cycles gets a sweep of its own.

Results
-------

The figures below come from the extracted layout of the ring core (Magic's capacitance extraction of the drawn cell, through signoff) and the schematics of the other blocks, with junction areas and estimated wire loads. Each corner's set was made by ``measure_all`` inside the ``model`` bench of the clean-clone ``.ci/run`` on commit "Pending list: the extracted ring core keeps one mode at every corner and temperature". κ = (I/f) · df/dI is taken from the ring curve at the corner's own temperature, and f_c = α · κ · f_ref / 2π is the bandwidth that these figures predict at the default ``prop_sel`` = 3. The loop model measures its own bandwidth from the same parameters.

The loop was designed again from these figures. The extracted ring's κ at 600 MHz, 0.67 to 0.72, lies inside the range the proportional path was sized for, so α and ``prop_sel`` = 3 are kept, and the predicted f_c of 1.50 to 1.80 MHz stays inside the specification's 1.2 to 3 MHz. The model's measured bandwidth in the same run was 1.502 to 1.847 MHz over N = 6 to 12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.20 V, 27 °C
     - ss, 1.14 V, 125 °C
     - ff, 1.26 V, -40 °C
   * - ring, band 0 fine 0 to band 15 fine 1023
     - 187.3 to 832.2 MHz, 0.43 to 3.29 mA
     - 179.5 to 748.8 MHz, 0.41 to 3.17 mA
     - 212.1 to 954.6 MHz, 0.48 to 3.66 mA
   * - ``vring`` over the same codes
     - 0.486 to 0.719 V
     - 0.477 to 0.755 V
     - 0.473 to 0.686 V
   * - κ at 300 and 600 MHz
     - 0.761, 0.702
     - 0.732, 0.666
     - 0.763, 0.721
   * - ``i_base``, ``i_band``, ``i_lsb``
     - 420.5 µA, 179.3 µA, 0.2334 µA
     - 404.0 µA, 173.0 µA, 0.2253 µA
     - 470.6 µA, 199.0 µA, 0.2590 µA
   * - ``gout``, ``v_at``
     - 125.1 µS, 0.632 V
     - 128.9 µS, 0.652 V
     - 130.6 µS, 0.606 V
   * - α for ``prop_sel`` 0, 3 and 7
     - 0.146, 0.291, 0.482
     - 0.143, 0.284, 0.469
     - 0.150, 0.297, 0.492
   * - f_c at 300 and 600 MHz
     - 1.76, 1.63 MHz
     - 1.65, 1.50 MHz
     - 1.80, 1.70 MHz
   * - ``offset``, ``overlap``, ``metastable``
     - 2.51 ps, 98.2 ps, 1.93 ps
     - 1.28 ps, 133.5 ps, 1.93 ps
     - 0.66 ps, 73.1 ps, 1.23 ps
   * - characterisation time, wall
     - 9.8 min
     - 8.8 min
     - 13.3 min

The DAC current of a fixed code rises with temperature, by 10 % from 27 °C to 125 °C at the typical corner, and the ring's frequency at a fixed code with it. At the fast corner the two fastest codes at 125 °C ran again with a 21 ps step. The full sets are written as ``params.json`` in the bench's run folder.

Three mismatch samples at each corner were run by calling ``detector_offsets`` with the corner's signoff header and the same cells, outside signoff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Seed 1
     - Seed 2
     - Seed 3
     - Time
   * - tt, 1.20 V, 27 °C
     - 9.55 ps
     - 7.15 ps
     - 2.35 ps
     - 111 s
   * - ss, 1.14 V, 125 °C
     - 11.39 ps
     - 7.67 ps
     - 2.03 ps
     - 103 s
   * - ff, 1.26 V, -40 °C
     - 4.80 ps
     - 3.29 ps
     - -0.78 ps
     - 136 s

A call spends 30 to 50 s on the nominal search and 20 to 30 s on each sample, so the loop bench's 16 samples take 6 to 9 minutes.

Fault
-----

``tests/faults/prop_replica_half.patch`` gives the proportional path's reference diode 40 fingers in place of 20. Every mirror of the replica current then copies about half of it, so Ip is about half of what ``prop_sel`` asks. Its ``[[fault]]`` entry in ``signoff/fostile.toml`` expects the detector bench to fail ``prop_gain``, a row of the project's own that holds the proportional path's charge per compare per ps of PFD error beyond 150 ps (``prop_slope_far_ma``) to 0.44 to 0.88 mA at the typical corner, at both temperature ends, so that the fault runs two detector runs; the locked ``bandwidth`` row holds the loop gain at every corner. The row stands for the loop's proportional gain: the bandwidth moves less than that slope (the fault took the typical bandwidth from 1.52 to 1.04 to 1.18 MHz in the 07f84ea run), so a slope inside the window keeps the locked bandwidth row's 1.2 to 3 MHz at the slopes of 0.48 to 0.57 mA and bandwidths of 1.48 to 1.63 MHz measured now. The fault's detector runs take about 8 minutes each, against about 21 for the model bench at one corner on three cores, which it ran before. With the patch, ``signoff sim signoff/fostile.toml detector --corner tt_1v20_27c --samples 0`` gave 0.2916 mA at -40 °C and 0.3344 mA at 125 °C (0.5251 and 0.5448 mA without it). ``measure_all`` was run at each corner on a copy of the project with the patch applied. The fault moved α alone. Ring, DAC and detector figures stayed within 0.1 % of the run without it.

.. list-table::
   :header-rows: 1

   * - Corner
     - α at ``prop_sel`` = 3
     - with the fault
     - f_c at 300 and 600 MHz
     - with the fault
   * - tt, 1.20 V, 27 °C
     - 0.292
     - 0.151
     - 1.72, 1.59 MHz
     - 0.89, 0.82 MHz
   * - ss, 1.14 V, 125 °C
     - 0.286
     - 0.148
     - 1.62, 1.47 MHz
     - 0.84, 0.76 MHz
   * - ff, 1.26 V, -40 °C
     - 0.298
     - 0.155
     - 1.76, 1.67 MHz
     - 0.91, 0.87 MHz

With the fault the predicted bandwidth lies below the specification's 1.2 MHz at every corner and both ends of the range, so the bandwidth row must fail. The fast corner's run with the fault was made before the ring's reruns were narrowed to the codes that fell short, which does not bear on α.
