Proportional path
=================

The PFD's UP and DN outputs steer two current sources in ``prop`` (``spice/prop.sp``). The UP source, a PMOS mirror of the DAC's replica current, is switched between ``vring`` and a dump node, and the DN sink, an NMOS mirror of the same current, is switched the same way. A regulator holds the dump node at ``vring``, so a source sees the same drain voltage whichever way it is steered. At ``prop_sel`` = 3 each source carries about 0.3 of the DAC current, 0.45 to 0.6 mA at 600 MHz.

In lock the reference and divider edges arrive together, the PFD gives UP and DN pulses of its minimum width, and the charge that reaches ``vring`` in each compare must then be a straight line through zero against the PFD error. The loop model takes one proportional gain for all errors, and the bang-bang integral path removes whatever net charge is left at zero error by moving the static phase error.

Charge per compare
------------------

The detector bench (``benches/detector.py``, bench ``detector``) measures this transfer at every corner after its PFD and BBPD zeros. It first tunes the ring to 600 MHz by the loop bench's own secant search over the DAC code (``benches/loop.py``), with the bias, DAC, proportional path, ring core and output buffer. The transfer deck (``benches/decks/transfer.sp``) then holds that code through the same 1 kΩ drives as the logic, releases ``hold`` at 2 ns and lets the ring run. The reference enters ``refbuf`` from a 50 Ω source with 200 ps edges, and the divider edge comes from the divider's two-inverter output stage, as in the detector deck. The PFD drives ``prop`` through the top level's estimated wire loads, ``prop`` takes its reference current from the DAC's replica at the tuned code, and the running ring holds ``vring`` at its operating voltage, so both sources see their operating headroom.

From 20 ns on, one compare every 10 ns is made at each of 15 errors from -300 to +350 ps, after one compare at zero error that sets the PFD's state. The error is measured at the PFD's inputs, divider edge less reference edge. A 0 V source in series with the output of ``prop`` gives the current into ``vring``, and the charge of a compare is its integral from 0.5 ns before the earlier edge over 4 ns, less the mean current of the 2 ns before that window.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``prop_linearity_pct``
     - least-squares slope of the charge within ±50 ps of zero error, off the mean of the slopes beyond -150 and +150 ps, in percent (row ``prop_linearity``, at most 20)
   * - ``prop_zero_charge_fc``
     - magnitude of the charge at zero error, interpolated (row ``prop_zero_charge``, at most 10 fC)
   * - ``prop_zero_charge_signed_fc``
     - the same with its sign, positive for net UP charge
   * - ``prop_slope_near_ma``, ``prop_slope_far_ma``
     - the two slopes, in fC/ps (mA)
   * - ``transfer_band``, ``transfer_fine``, ``transfer_mhz``, ``transfer_vring_v``
     - the tuned code, its frequency and the mean ``vring`` of the transfer run
   * - ``transfer_tune_runs``, ``transfer_minutes``
     - tuning runs, and the wall minutes of tuning and transfer together

The bench writes the points to ``transfer.csv`` in its run folder. A nominal run of the bench takes 2.3 to 3.0 minutes in place of 0.7, of which tuning and transfer take 1.6 to 2.3, and a mismatch sample still takes 0.65 to 0.92 minutes. The run at the typical corner with its 16 samples and both temperature ends took 6.3 minutes on three cores. Both rows are read at -40 and 125 °C at every corner. A mismatch sample (a header with the kit's mismatch sections) leaves the transfer out, so the 16 samples of ``static_phase_error_mismatch`` run as before.

Transfer before and after
-------------------------

Every figure below comes from the drawn ring core's extraction and the schematics of the other blocks, with junction areas and estimated wire loads. Each ss and ff figure, and each tt figure before the change, comes from its own ``signoff sim signoff/fostile.toml detector --corner CORNER --at temp=T --samples 0`` run. The tt figures after the change come from one ``signoff sim signoff/fostile.toml detector --corner tt_1v20_27c -j 3`` run, which also ran the 16 mismatch samples. The runs before the change used the bench of commit "Detector bench: charge per compare of PFD and proportional path against PFD error" on the PFD and ``prop`` of its parent commit. The runs after it used the circuits of commit "PFD and proportional path: near-zero charge per compare at every corner". The overlap is the detector bench's own figure, on its deck with lumped switch-gate loads. The slopes are in fC/ps, which is mA, and a positive charge is net UP.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - UP-DN overlap (``pfd_overlap_ps``), before and after
     - Slope near zero and far, before
     - Slope near zero and far, after
     - ``prop_linearity_pct``, before and after
     - Charge at zero error, before and after
     - Code and ``vring``
   * - tt_1v20_27c
     - -40 °C
     - 99 ps, 272 ps
     - 1.226, 0.569 mA
     - 0.589, 0.519 mA
     - 115.5 %, 13.4 %
     - -27.9 fC, 4.4 fC
     - band 9, fine 427, 0.655 V
   * - tt_1v20_27c
     - 125 °C
     - 98 ps, 292 ps
     - 1.369, 0.586 mA
     - 0.600, 0.540 mA
     - 133.6 %, 11.1 %
     - -24.1 fC, 0.6 fC
     - band 8, fine 239, 0.622 V
   * - ss_1v14_125c
     - -40 °C
     - 136 ps, 361 ps
     - 1.422, 0.567 mA
     - 0.606, 0.533 mA
     - 150.9 %, 13.7 %
     - -42.6 fC, -5.3 fC
     - band 12, fine 365, 0.712 V
   * - ss_1v14_125c
     - 125 °C
     - 134 ps, 382 ps
     - 1.566, 0.609 mA
     - 0.633, 0.568 mA
     - 157.1 %, 11.5 %
     - -31.0 fC, -9.3 fC
     - band 10, fine 624, 0.690 V
   * - ff_1v26_m40c
     - -40 °C
     - 73 ps, 208 ps
     - 1.027, 0.536 mA
     - 0.547, 0.479 mA
     - 91.5 %, 14.2 %
     - -15.0 fC, 9.7 fC
     - band 6, fine 854, 0.595 V
   * - ff_1v26_m40c
     - 125 °C
     - 73 ps, 228 ps
     - 1.082, 0.562 mA
     - 0.550, 0.479 mA
     - 92.5 %, 14.8 %
     - -12.8 fC, 5.9 fC
     - band 6, fine 128, 0.552 V

``doc/prop_transfer.png`` shows the transfer at the two corners with the largest charge at zero error after the change, before and after it, written by ``python3 -m benches.plots transfer`` from the runs' ``transfer.csv``.

.. image:: prop_transfer.png

Before the change the PFD's minimum pulses were 73 to 136 ps wide at the PFD outputs, and the UP switch, a PMOS whose source sits about 0.7 V above ground, opens only when its gate falls to within about 0.35 V of ground. Its buffer did not get there within such a pulse, so near zero error the UP source gave almost nothing while the DN switch, which opens near mid-rail, already conducted. In a hand-run deck of the same blocks at tt and 27 °C, both steering pairs also broke before they made. At each switch-over both switches of a pair were off for 50 to 80 ps, and the UP source's current charged its own drain node and was later lost into the dump, while the DN sink discharged its node and then drew the difference from ``vring``. The transfer was 1.9 to 2.6 times as steep within ±50 ps as beyond 150 ps, and each compare left 13 to 43 fC of net DN charge.

The changes are these.

.. list-table::
   :header-rows: 1

   * - Devices
     - Change
     - Reason
   * - ``xmn_rstd1``, ``xmp_rstd1``, ``xmn_rstd2``, ``xmp_rstd2`` in ``pfd``
     - a slow inverter (L = 0.2 µm) and a driver between the reset NAND (now ``rst_early``) and ``rstn``
     - the minimum pulses grow to 210 to 380 ps, so both steering switches open fully at every compare, and the halves stay mirror images because the delay is common
   * - ``xb2n_up``, ``xb2p_up``, ``xb2p_dn``, ``xb2n_dn``, ``xb2p_dnb``, ``xb2n_dnb`` in ``prop``
     - 12 µm NMOS against 4 µm PMOS on the UP dump gate, 24 µm PMOS against 2 µm NMOS on both DN gates
     - each gate turns its switch on fast and off slowly, so each pair makes before it breaks
   * - ``xb1p_upb``, ``xb2n_upb``, ``xb2p_upb``
     - 4 µm, 24 µm and 8 µm
     - the UP switch's gate falls sharply, so the time it needs to reach the switch's threshold near ground does not follow the threshold voltage from corner to corner
   * - ``xupsrc``
     - 57 fingers in place of 62
     - with the switches open fully and 62 fingers, the detector bench gave 6 to 12 % more UP than DN current through the switches at three corners

A longer reset chain of four inverters was tried first. It gave a flat transfer too, but the detector deck's DC point failed to converge at ss and -40 °C, because the reset loop then held seven inversions. With one slow stage and a driver it converges at every corner and temperature and in all 16 mismatch samples at the typical corner.

Costs
-----

The longer overlap lets UP and DN conduct together for 210 to 380 ps every compare in place of 73 to 136 ps. The spur from UP-DN current mismatch and the proportional path's noise grow with it. The loop bench was run once at each corner on the new circuits (``signoff sim signoff/fostile.toml loop --corner CORNER``, extracted ring core, other blocks schematic, 3.1 to 4.3 minutes a corner on a quiet machine). The table gives each figure before the change, from the clean-clone run of the last table of ``doc/loop_bench.rst``, and after it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - ``locked``
     - 1, 1
     - 1, 1
     - 1, 1
   * - ``static_phase_error_ps``
     - 27.7, 61.3 ps
     - 20.0, 42.4 ps
     - 37.3, 76.3 ps
   * - ``spur_run_dbc``
     - -47.8, -43.0 dBc
     - -53.5, -51.0 dBc
     - -43.3, -39.7 dBc
   * - ``spur_mismatch_dbc``
     - -58.9, -54.8 dBc
     - -55.8, -53.3 dBc
     - -59.8, -57.7 dBc
   * - ``power_mw``
     - 5.78, 5.80 mW
     - 5.38, 5.39 mW
     - 6.56, 6.59 mW
   * - ``overlap_ps`` in lock, after
     - 281 ps
     - 379 ps
     - 207 ps
   * - ``step_peak_ps``, transistors
     - 319, 391 ps
     - 328, 481 ps
     - 282, 328 ps
   * - ``model_step_peak_ps``
     - 529, 557 ps
     - 576, 610 ps
     - 495, 528 ps
   * - ``step_error_pct``
     - 92.0, 61.7 %
     - 94.9, 36.7 %
     - 116.9, 91.5 %

Every locked row is met at every corner, and ``spur_dbc`` meets the stretch limit of -35 dBc too, by 4.7 dB at the fast corner. The static phase error about doubled at each corner. The transfer near zero error is now about half as steep as before, so a given net charge per compare asks for about twice the error at the PFD. For the same reason the transistor loop's response to the frequency step rose toward the model's, which takes the far slope, and ``model_agreement`` improved but is still not met. The 16 mismatch samples of ``static_phase_error_mismatch`` gave 0.92 to 17.16 ps (10.1 ps worst before).

The model bench was run once at each corner on the new circuits (``signoff sim signoff/fostile.toml model --corner CORNER``, 6.8 to 7.7 minutes a corner). The figures before the change are those of the table in ``doc/model.rst`` for bandwidth and peaking, and of the clean-clone run of ``doc/jitter.rst`` for the jitter estimate. The ranges run over N = 6 to 12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
   * - ``bandwidth_mhz``, before
     - 1.484 to 1.647
     - 1.458 to 1.604
     - 1.715 to 1.833
   * - ``bandwidth_mhz``, after
     - 1.494 to 1.621
     - 1.440 to 1.671
     - 1.639 to 1.838
   * - ``peaking_db``, before
     - 0.79 to 1.24
     - 0.65 to 1.45
     - 0.72 to 1.13
   * - ``peaking_db``, after
     - 0.75 to 1.23
     - 0.53 to 1.82
     - 1.06 to 1.34
   * - ``rj_prop_ps``, before and after
     - 0.18, 0.29 ps
     - 0.20, 0.32 ps
     - 0.16, 0.26 ps
   * - ``rj_ps``, before and after
     - 3.95, 4.06 ps
     - 4.19, 4.36 ps
     - 3.74, 3.75 ps

The proportional path's line of the jitter estimate grows by about 1.6 times, in line with the longer overlap, and stays small beside the ring and bias lines. Peaking at the slow corner rose to 1.82 dB against the 2 dB row, so its margin is now 0.18 dB. Every model row is met at every corner.

What remains
------------

The charge at zero error follows the ratio of the UP and DN currents through the switches, which moves with ``vring`` and the corner. From the far slopes, UP gives 5 to 7 % more than DN at ff, where ``vring`` is lowest, and 4 % less at ss and 125 °C. This leaves 9.7 fC at ff and -40 °C and -9.3 fC at ss and 125 °C, close to the 10 fC row at both ends, so a slip of either source's headroom would show there first. Cascoded mirrors on both sources would hold the ratio, and were not tried. The loop model still takes one proportional gain from the tuning runs' 0.5 ns pulses, and the transfer measured here is not yet passed to it. The planted fault ``prop_replica_half`` was run once at the typical corner, through ``signoff sim signoff/fostile.toml model`` on a copy of the project with the patch applied, and gave a bandwidth of 1.021 to 1.148 MHz, all seven values under the 1.2 MHz row, so it is still caught there. It was not run at the other corners, and the crossings of ``doc/crossings.rst`` were not run again on these circuits.
