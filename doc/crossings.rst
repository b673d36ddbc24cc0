Crossing corners
================

The sign-off corners pair slow devices with low supply and heat (``ss_1v14_125c``) and fast devices with high supply and cold (``ff_1v26_m40c``), each with the passives of the same side. The supply and temperature ranges of the specification (1.14 to 1.26 V, -40 to 125 °C) also allow the crossings below, where a bias or a margin can fail that neither sign-off corner shows. Each block's shortest bench was run once at them, outside CI, with the circuits, benches and limits used for sign-off. Every figure with the ring comes from the extracted ring core (``build/layout/ring_core.gds`` from ``make layout``), and every other block is its schematic.

Corners
-------

``benches/crossings.toml`` includes ``signoff/fostile.toml`` and adds the crossing corners, and ``benches/crossings_core.toml`` adds the same corners to ``signoff/ring_core.toml``. Both files lie outside ``signoff/``, so CI never runs them, and neither changes a row or a corner of the locked limits. The kit's worst-case passives raise the sheet resistance of rppd by 10 % (234, 260 and 286 Ω for bcs, typical and wcs) and of rhigh by 25 %, and the MIM capacitance by 10 %. The bias current falls with rppd, and the DAC and ring currents follow it.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 8 8 8 42

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - res
     - cap
     - Reason
   * - ``ss_1v14_m40c``
     - ss
     - 1.14
     - -40
     - wcs
     - wcs
     - slow and cold: slowest divider, detector latch and controller clock path, lowest top of the ring's range
   * - ``ff_1v14_125c``
     - ff
     - 1.14
     - 125
     - bcs
     - bcs
     - fast and hot at low supply: most leakage on the divider's dynamic nodes and the hold devices, with the least gate drive
   * - ``ff_1v14_m40c_wcs``
     - ff
     - 1.14
     - -40
     - wcs
     - wcs
     - passives against fast devices, see below
   * - ``ss_1v26_125c_bcs``
     - ss
     - 1.26
     - 125
     - bcs
     - bcs
     - passives against slow devices, see below
   * - ``sf_1v14_m40c``, ``sf_1v14_125c``
     - sf
     - 1.14
     - -40, 125
     - typical
     - typical
     - start states with skewed devices
   * - ``fs_1v14_m40c``, ``fs_1v14_125c``
     - fs
     - 1.14
     - -40, 125
     - typical
     - typical
     - start states with skewed devices

HBT corners follow res and cap. The design holds no HBT.

With fast devices and worst-case passives the bias current is lowest for devices that give the most frequency per current, so the ring's range moves down. The bottom of the range keeps its margin there, and the top of the range and the loop's 600 MHz code are the harder case. Both are hardest at 1.14 V, where the DAC has the least headroom, and at -40 °C, where the bias current is lowest, so ``ff_1v14_m40c_wcs`` is placed there. With slow devices and best-case passives the bias current is highest, so the bottom of the range moves up towards range_low, and the ring's gain per code and the loop's proportional current are largest. The bottom of the range is highest at 1.26 V and 125 °C (the sign-off ring runs give their highest ``fmin_mhz`` at 125 °C), so ``ss_1v26_125c_bcs`` is placed there.

The start states are run at 1.14 V. There the hold devices have the least gate drive against the ring's PMOS, and the frequency after the release of ``hold`` at the top code is lowest, which is the row nearest its limit (start_top_frequency). The skewed corners keep typical passives, because the start depends on the balance of NMOS and PMOS.

Note that the ring and core rows of the sign-off configurations already run at -40, 27 and 125 °C at every sign-off corner, so CI covers ss at 1.14 V and -40 °C with worst-case passives for those two benches.

Running
-------

Each figure below comes from ``signoff sim``, one bench at one corner::

   signoff sim -j 1 benches/crossings.toml BENCH --corner NAME --out build/signoff/crossings/LABEL

The ring bench takes ``--at temp=T`` with the corner's own temperature, because its rows sweep -40, 27 and 125 °C at every corner, and so does the core bench with ``benches/crossings_core.toml``. The start bench takes ``--samples 0``, which leaves out its rows (they hold four mismatch samples) and runs the bench once without mismatch, so its figures are compared with the limits in the table and no row verdict was printed. The detector bench ran with its row's 16 fixed-seed mismatch samples at ``ss_1v14_m40c`` and ``ff_1v14_125c``, and with two (``--samples 2``) at the passives crossings. The loop bench starts two threads of detector mismatch samples beside its closed run, so no other run was started beside it until those had ended.

Every run used the circuits, benches and model of commit 320ee6d, and the commit given with each run is the one checked out when it started. The commits after 320ee6d add only the two crossing configurations, this page and a note in ``doc/failures.rst``. The one exception is the rerun of the detector bench at ``ss_1v14_m40c``, which used the circuits, benches and model of commit 2cb996b.

Results
-------

Every block met its rows at every crossing that was run, with one exception. The first run of the detector bench stopped on one of its 16 mismatch samples at ``ss_1v14_m40c`` (see below), and a rerun after the bench's read point was moved met static_phase_error_mismatch there. The loop missed model_agreement at every crossing, as it does at the sign-off corners, where the row is pending. The loop locked from a 3.2 to 3.3 ns phase error at every crossing it was run at.

A run's minutes are its wall time on one core, or on the cores that the bench takes itself (two for the divider bench, three for the loop bench while its detector samples run). The limits are the specification's, from ``signoff/fostile.limits.toml`` and ``signoff/ring_core.limits.toml``. The divider has no row, so its figures are held to the bench's own checks (no wrong period at 285, 600 and 630 MHz at every ratio, no missed ratio change) and to the top of the ring's range at the corner.

.. list-table::
   :header-rows: 1
   :widths: 10 16 44 20 10

   * - Bench
     - Corner
     - Figures
     - Against the limit
     - Minutes
   * - divider
     - ``ss_1v14_m40c``
     - ``ratio_errors`` 0, ``step_errors`` 0 of 38 switches, ``div_delay_ps`` 348.4, ``max_toggle_mhz`` 1251, ``power_uw`` 78.0
     - no row; no error, toggles above the ring's top
     - 7.0
   * - divider
     - ``ff_1v14_m40c_wcs``
     - ``ratio_errors`` 0, ``step_errors`` 0 of 38 switches, ``div_delay_ps`` 231.8, ``max_toggle_mhz`` 2082, ``power_uw`` 83.5
     - no row; no error, toggles above the ring's top
     - 5.5
   * - divider
     - ``ss_1v26_125c_bcs``
     - ``ratio_errors`` 0, ``step_errors`` 0 of 38 switches, ``div_delay_ps`` 301.9, ``max_toggle_mhz`` 1528, ``power_uw`` 97.1
     - no row; no error, toggles above the ring's top
     - 5.7
   * - divider
     - ``ff_1v14_125c``
     - ``ratio_errors`` 0, ``step_errors`` 0 of 38 switches, ``div_delay_ps`` 244.8, ``max_toggle_mhz`` 2084, ``power_uw`` 87.0
     - no row; no error, toggles above the ring's top
     - 7.6
   * - detector
     - ``ss_1v14_m40c``
     - first run: ``static_phase_error_ps`` 1.00 to 13.53 in 15 of 16 samples, ``bbpd_resolve_ps`` 675 to 779; sample 4 stopped with "bbpd undecided: early 0.533 V, late 1.114 V". Rerun with the later read point and newer circuits (see below): ``static_phase_error_ps`` 1.45 to 26.38 over 16 samples, ``bbpd_resolve_ps`` 684 to 788; without mismatch ``prop_linearity_pct`` 13.71 and ``prop_zero_charge_fc`` 5.35 at -40 °C, 11.49 and 9.28 at 125 °C
     - first run: static_phase_error_mismatch (≤ 400 ps) not measured, so missed. Rerun: static_phase_error_mismatch, prop_linearity and prop_zero_charge met
     - first run 2.1 to 2.4 a sample; rerun 1.5 to 2.0 a sample, 6.8 and 7.8 for the two runs without mismatch
   * - detector
     - ``ff_1v14_125c``
     - ``static_phase_error_ps`` 0.29 to 11.74 over 16 samples, ``bbpd_resolve_ps`` 380 to 523, ``pfd_min_swing`` 0.616
     - static_phase_error_mismatch (≤ 400 ps) met
     - 2.3 to 3.0 a sample
   * - detector
     - ``ff_1v14_m40c_wcs``
     - ``static_phase_error_ps`` 1.75 to 5.11 over 2 samples, ``bbpd_resolve_ps`` 408 to 444
     - static_phase_error_mismatch met on 2 samples
     - 4.0 for both
   * - detector
     - ``ss_1v26_125c_bcs``
     - ``static_phase_error_ps`` 7.54 to 9.26 over 2 samples, ``bbpd_resolve_ps`` 674 to 863
     - static_phase_error_mismatch met on 2 samples
     - 3.8 for both
   * - ring
     - ``ss_1v14_m40c``
     - ``fmin_mhz`` 142.51, ``fmax_mhz`` 706.68, ``band_overlap_pct`` 24.47, ``modes`` 1, ``dac_headroom_v`` 0.397
     - range_low, range_high, band_overlap, single_mode met
     - 6.8
   * - ring
     - ``ff_1v14_125c``
     - ``fmin_mhz`` 248.44, ``fmax_mhz`` 932.84, ``band_overlap_pct`` 23.39, ``modes`` 1, ``dac_headroom_v`` 0.455
     - range_low, range_high, band_overlap, single_mode met
     - 10.2
   * - ring
     - ``ff_1v14_m40c_wcs``
     - ``fmin_mhz`` 167.25, ``fmax_mhz`` 780.47, ``band_overlap_pct`` 24.31, ``modes`` 1, ``dac_headroom_v`` 0.498
     - range_low, range_high, band_overlap, single_mode met
     - 5.0
   * - ring
     - ``ss_1v26_125c_bcs``
     - ``fmin_mhz`` 227.86, ``fmax_mhz`` 919.92, ``band_overlap_pct`` 23.61, ``modes`` 1, ``dac_headroom_v`` 0.434
     - range_low, range_high, band_overlap, single_mode met
     - 4.8
   * - start
     - ``ss_1v14_m40c``
     - ``start_mhz`` 142.51, ``top_mhz`` 705.19, ``modes`` 1, ``release_order`` 1
     - start_modes, start_release_order, start_top_frequency met
     - 4.1
   * - start
     - ``ff_1v14_125c``
     - ``start_mhz`` 248.32, ``top_mhz`` 932.88, ``modes`` 1, ``release_order`` 1
     - start_modes, start_release_order, start_top_frequency met
     - 3.5
   * - start
     - ``sf_1v14_m40c``
     - ``start_mhz`` 175.12 (band 0 fine 0), ``top_mhz`` 815.57, ``modes`` 1, ``release_order`` 1
     - start_modes, start_release_order, start_top_frequency (≥ 600 MHz) met
     - 7.3
   * - start
     - ``sf_1v14_125c``
     - ``start_mhz`` 216.95, ``top_mhz`` 852.33, ``modes`` 1, ``release_order`` 1
     - start_modes, start_release_order, start_top_frequency met
     - 3.4
   * - start
     - ``fs_1v14_m40c``
     - ``start_mhz`` 159.04, ``top_mhz`` 782.22, ``modes`` 1, ``release_order`` 1
     - start_modes, start_release_order, start_top_frequency met
     - 3.9
   * - start
     - ``fs_1v14_125c``
     - ``start_mhz`` 200.22, ``top_mhz`` 812.32, ``modes`` 1, ``release_order`` 1
     - start_modes, start_release_order, start_top_frequency met
     - 4.0
   * - core
     - ``ss_1v14_m40c``
     - band 0 fine 0: 346.1 µA, 140.29 MHz; band 15 fine 1023: 2.708 mA, 703.53 MHz; ``modes`` 1
     - single_mode_extracted met
     - 2.5
   * - core
     - ``ff_1v14_125c``
     - band 0 fine 0: 516.4 µA, 245.67 MHz; band 15 fine 1023: 4.024 mA, 932.06 MHz; ``modes`` 1
     - single_mode_extracted met
     - 2.3
   * - core
     - ``ff_1v14_m40c_wcs``
     - band 0 fine 0: 354.4 µA, 164.75 MHz; band 15 fine 1023: 2.753 mA, 777.53 MHz; ``modes`` 1
     - single_mode_extracted met
     - 2.2
   * - core
     - ``ss_1v26_125c_bcs``
     - band 0 fine 0: 566.2 µA, 225.00 MHz; band 15 fine 1023: 4.439 mA, 919.37 MHz; ``modes`` 1
     - single_mode_extracted met
     - 2.1
   * - loop
     - ``ss_1v14_m40c``
     - ``locked`` 1 from -3.22 ns, ``static_phase_error_ps`` 22.28, ``spur_dbc`` -53.89 (from mismatch; -68.65 from the run), ``power_mw`` 4.686, ``step_error_pct`` 69.75; preset band 12 fine 365
     - lock_corners, ref_spur, static_phase_error met; model_agreement (≤ 20 %) missed, as at the sign-off corners
     - 32.1
   * - loop
     - ``ff_1v14_125c``
     - ``locked`` 1 from -3.31 ns, ``static_phase_error_ps`` 44.20, ``spur_dbc`` -41.55 (from the run; -58.12 from mismatch), ``power_mw`` 6.375, ``step_error_pct`` 116.48; preset band 6 fine 474
     - lock_corners, ref_spur, static_phase_error met; model_agreement missed
     - 17.4
   * - loop
     - ``ff_1v14_m40c_wcs``
     - ``locked`` 1 from -3.30 ns, ``static_phase_error_ps`` 19.84, ``spur_dbc`` -50.48 (from the run; -56.38 from mismatch), ``power_mw`` 4.682, ``step_error_pct`` 80.28; preset band 10 fine 317
     - lock_corners, ref_spur, static_phase_error met; model_agreement missed
     - 21.2
   * - loop
     - ``ss_1v26_125c_bcs``
     - ``locked`` 1 from -3.24 ns, ``static_phase_error_ps`` 36.20, ``spur_dbc`` -43.14 (from the run; -58.96 from mismatch), ``power_mw`` 7.761, ``step_error_pct`` 126.35; preset band 6 fine 836
     - lock_corners, ref_spur, static_phase_error met; model_agreement missed
     - 22.8

The ring bench at ``ss_1v14_m40c`` repeats a point that CI already runs (ss, 1.14 V, -40 °C with worst-case passives, through the ring rows' temperatures at ``ss_1v14_125c``), and gives the same 706.7 MHz at the top as the README's sign-off run.

Not run
-------

The following were not run at the crossings:

* the ring and core benches at the other two temperatures of their rows at each crossing corner, because a crossing is defined by its temperature;
* the start bench's four mismatch samples, because one run without mismatch was taken at each of its corners;
* the start bench at the two passives crossings, which the ring bench covers there with the same start states (``modes`` 1);
* the model bench, which is no block's shortest bench;
* the detector bench's other 14 mismatch samples at the two passives crossings, for lack of time. The detectors hold no kit resistor or capacitor, so only their supply and temperature change there.

Detector at slow and cold
-------------------------

Sample 4 of the detector bench at ``ss_1v14_m40c`` stopped in the last step of its search for the BBPD zero, so the row has no value there and counts as missed. The search brackets the zero in ten runs over ±150 ps, which puts the last tested offsets within 0.3 ps of it. The bench reads ``early`` and ``late`` a quarter of its 5 ns period after each ``div`` edge (1.25 ns). In that run the StrongARM's sense nodes in both cycles near the zero were still at 0.44 to 0.68 V from 0.5 to 1 ns after the edge, and the SR latch's outputs were crossing at the read point (0.533 V and 1.114 V). Both had settled to full levels 1.5 ns after the edge. The latch resolves in 675 to 779 ps at 1 ps from its zero at this corner, against 380 to 523 ps at ``ff_1v14_125c``, so this is the slow latch's regeneration near the zero and not a wrong decision. In the loop the controller takes ``early`` through a two-flop synchroniser on ``clk_ref`` (``rtl/bit_sync.sv``), where a decision 1.25 ns late does no harm. The other 15 samples gave 1.00 to 13.53 ps against the 400 ps limit.

The bench now reads the decision where the controller takes it, 100 ps before the next rising edge of ``clk_ref`` at the detector's input, or before the next ``div`` edge or the end of the run if one of these comes first. With the bench's 5 ns compare period that is about 4.9 ns after the compare in place of 1.25 ns, and about 19.9 ns in its 20 ns resolution run, as in the loop.

The detector bench was then run again at ``ss_1v14_m40c`` with its 16 mismatch samples, one sample at a time, at commit 2cb996b, whose PFD, proportional path and loop bench are newer than those of the other crossing runs. Every sample finished. ``static_phase_error_ps`` was 1.45 to 26.38 ps against the 400 ps limit, and sample 4 gave 25.80 ps. The first run (1.00 to 13.53 ps) used the older circuits, so the two spreads are not compared here. The same bench gave 0.92 to 17.16 ps over the 16 samples at the typical corner. The two runs without mismatch at -40 and 125 °C also met prop_linearity and prop_zero_charge at this corner.

Commands
--------

Every run below is ``signoff sim`` from the project's root. Each took one bench at one corner with ``-j 1 --out build/signoff/crossings/NAME``, where NAME is the bench and the corner (for example ``ring_ff_1v14_125c``), except the detector runs. Those ran in one call, ``signoff sim -j 3 benches/crossings.toml divider detector --corner ss_1v14_m40c,ff_1v14_125c``, at commit ec28f71, which wrote to ``build/signoff/crossings.sim.divider+detector``. Its two divider runs were stopped as they started, to keep the call within three simulations at a time, and the divider was run again on its own.

.. list-table::
   :header-rows: 1
   :widths: 14 66 20

   * - Bench
     - Arguments after ``signoff sim -j 1``
     - Commit
   * - divider
     - ``benches/crossings.toml divider --corner ss_1v14_m40c``, then ``--corner ff_1v14_125c``
     - 38fcd64
   * - divider
     - ``benches/crossings.toml divider --corner ff_1v14_m40c_wcs``
     - d33f217
   * - divider
     - ``benches/crossings.toml divider --corner ss_1v26_125c_bcs``
     - 05a7b0e
   * - detector
     - ``benches/crossings.toml detector --corner ff_1v14_m40c_wcs --samples 2``, the same with ``ss_1v26_125c_bcs``
     - e0a6bb4
   * - detector
     - ``benches/crossings.toml detector --corner ss_1v14_m40c --out build/signoff/crossings/detector_ss_1v14_m40c`` (rerun)
     - 2cb996b
   * - ring
     - ``benches/crossings.toml ring --corner ff_1v14_125c --at temp=125``
     - 38fcd64
   * - ring
     - ``benches/crossings.toml ring --corner ss_1v14_m40c --at temp=-40``
     - 3f152cb
   * - ring
     - ``benches/crossings.toml ring --corner ff_1v14_m40c_wcs --at temp=-40`` and ``--corner ss_1v26_125c_bcs --at temp=125``
     - 984a448
   * - start
     - ``benches/crossings.toml start --corner sf_1v14_m40c --samples 0``
     - 38fcd64
   * - start
     - ``benches/crossings.toml start --corner ss_1v14_m40c --samples 0``, then ``--corner ff_1v14_125c``
     - 3f152cb
   * - start
     - ``benches/crossings.toml start --corner fs_1v14_m40c --samples 0``, the same with ``sf_1v14_125c`` and ``fs_1v14_125c``
     - 984a448
   * - core
     - ``benches/crossings_core.toml core --corner ff_1v14_125c --at temp=125``
     - 1316f64
   * - core
     - ``benches/crossings_core.toml core --corner ff_1v14_m40c_wcs --at temp=-40``, ``--corner ss_1v26_125c_bcs --at temp=125`` and ``--corner ss_1v14_m40c --at temp=-40``
     - cc25eb6
   * - loop
     - ``benches/crossings.toml loop --corner ss_1v14_m40c``, then ``--corner ff_1v14_125c``
     - 38fcd64
   * - loop
     - ``benches/crossings.toml loop --corner ff_1v14_m40c_wcs``
     - cc25eb6
   * - loop
     - ``benches/crossings.toml loop --corner ss_1v26_125c_bcs``
     - 60f5816
