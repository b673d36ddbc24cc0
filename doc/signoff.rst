Sign-off and CI
===============

The project needs ``signoff``, the sign-off command of this machine (``signoff help``). ``make signoff`` runs ``signoff run`` on every configuration in ``signoff/``, and ``.ci/run`` runs ``make signoff`` with the project's tests beside it. Every limits file is a locked copy. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts not met or not built yet are listed, each with its reason, in ``signoff/pending``, which CI prints. A run that ends SIGNOFF OPEN has failed nothing outside that list.

Configurations
--------------

.. list-table::
   :header-rows: 1

   * - Configuration
     - What it judges
   * - ``signoff/fostile.toml``
     - the whole IP: every bench at the typical, slow and fast corners, each figure against the specification's limits in ``signoff/fostile.limits.toml``, then four planted faults
   * - ``signoff/ring_core.toml``
     - the drawn ring core alone (kind analog, ``signoff/ring_core.limits.toml``): DRC, LVS, extraction, its one row on the core bench (``single_mode_extracted``) and the planted layout fault
   * - ``signoff/div23.toml``, ``signoff/pfd.toml``, ``signoff/bbpd.toml``
     - the locked rows of the 2/3 cell, the PFD and the bang-bang detector alone, which are not drawn yet, so their rows stand in ``signoff/pending``

What CI runs
------------

``.ci/run`` first installs g++, patch, make and python3-venv where the machine lacks them. It then checks for ngspice, Icarus Verilog, Yosys, KLayout, Magic, Netgen, ``signoff``, make, g++ and patch and for the kit under ``$PDK_ROOT``, and builds the virtual environment and the controller's RTL images (``make setup rtl``). Next it starts ``make test`` in the background and ``make signoff`` beside it. The tests run at nice 0, the priority of the sign-off's long chains, so that they are done before its short runs take the cores. When both have ended, CI prints the tests' log and ``signoff/pending``, and it fails if the tests or a sign-off failed.

``make signoff`` builds the ring core's GDS (``make layout``) first. It then runs the block configurations ``signoff/bbpd.toml``, ``signoff/div23.toml``, ``signoff/pfd.toml`` and ``signoff/ring_core.toml`` one after another in the background, at nice 19 with two runs at a time (``BLOCK_JOBS``), and ``signoff run -j 64 signoff/fostile.toml`` beside them.

Cores in CI
-----------

``make signoff`` starts every run of the whole IP's configuration at once (``SIGNOFF_JOBS`` is eight a core, 64 on 8 cores, more than its 52 runs), and the benches' own priorities in ``signoff/fostile.toml`` decide which of them the cores carry first. The loop, model and flow benches, whose runs are the long chains, and the tests beside the sign-off run at nice 0. The ring, detector, start, gate, logic and driver benches and the block configurations (``BLOCK_JOBS``, a quarter of the cores) run at nice 19 in the cores that the long chains leave. With this schedule a short run's wall minutes count its wait for the cores from the start of the spec check, so its time-out, doubled by ``patience``, is at least twice its minutes in the whole run on 8 cores, which a machine with half the cores does not reach. Worker counts follow the cores that ``nproc`` gives (``benches/cores.py``), so a smaller machine runs the same benches with the same figures, only longer.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in the spec check
     - Nice
     - Time-out, minutes before ``patience``
     - Work at one time
   * - loop
     - 3, one a corner
     - 0
     - 55
     - its ramp, transfer and drift runs side by side, then its settling run on the model, then its co-simulated transistor run with its detector mismatch samples beside it, a quarter of the cores at a time (two on 8)
   * - model
     - 3, one a corner
     - 0
     - 45
     - half the cores, four workers on 8 (``--workers auto``): the characterisation, then the corner job, the two temperature ramps and the jitter's ngspice runs
   * - flow
     - 1
     - 0
     - 90
     - three quarters of the cores, six threads on 8
   * - logic
     - 1
     - 19
     - 65
     - three eighths of the cores, one case a simulation (``--workers auto``)
   * - power_up
     - 1, the logic case ``power_up_without_reference`` alone
     - 19
     - 65
     - \-
   * - ring
     - 9, three temperatures at each corner
     - 19
     - 70
     - \-
   * - detector
     - 22, both temperature ends of every corner and 16 mismatch samples at the typical corner
     - 19
     - 75
     - \-
   * - start
     - 4 mismatch samples at the typical corner
     - 19
     - 65
     - \-
   * - start_top
     - 1, the release of ``hold`` at the top code at the typical corner
     - 19
     - 65
     - \-
   * - gate
     - 6, both temperature ends of every corner
     - 19
     - 60
     - \-
   * - driver
     - 1
     - 19
     - 45
     - \-
   * - divider
     - none, because its figures have no row (``signoff/pending``, ``divider_rows``)
     - 19
     - 60
     - \-

Planted faults
--------------

The planted faults run after the spec check, each in a copy with a quarter of the cores. A fault reruns its row at every corner and temperature of that row, so each is aimed at a row of the project's own that holds one short run, and that run is also one of the spec check's own runs or a short one added for it. ``ring_aux_wrong_stage`` rebuilds the ring core's GDS in its copy.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Aimed at
     - Figure under the fault
   * - ``ring_layout_aux_wrong_stage``
     - auxiliary gates of the drawn core tapped from stage k-1
     - ``lvs`` of ``signoff/ring_core.toml``
     - mismatch on four ring nodes (run of commit aa9864d)
   * - ``ring_aux_wrong_stage``
     - the same wiring in the schematic and the drawn core alike, so LVS matches
     - ``start_top_frequency_typical``, the start bench's release at the top code alone (bench ``start_top``), tt
     - 229.3 MHz against 914.4 MHz without it; the whole start bench's four samples gave 225.0 to 231.5 MHz under the fault (``signoff sim`` on patched copies)
   * - ``prop_replica_half``
     - 40 fingers in place of 20 on the proportional path's reference diode, so Ip is about halved
     - ``prop_gain_cold``, the detector bench at tt, -40 °C
     - 0.2916 mA against 0.44 (``signoff run --only faults``); 0.3344 mA at 125 °C in the clean-clone run of commit 4e80d1e
   * - ``clkgate_latch_open``
     - the clock gate's enable latch left open
     - ``gate_pulse_typical``, the gate bench at tt, -40 °C
     - narrowest pulse 8.59 % against 40 (``signoff run --only faults``)
   * - ``ref_lost_cleared_on_reset``
     - the lost-reference flag cleared instead of set by reset and hold
     - ``power_up_reference``, the logic case ``power_up_without_reference`` alone (bench ``power_up``)
     - 1 failed case, "reference not flagged lost at power-up" (``signoff run --only faults``)

Minutes
-------

The clean-clone ``.ci/run`` of commit 843fd71, with every run started at once and ordered by priority (Cores in CI, above), took 83.0 minutes and 639 CPU-minutes of user and system time, 96 % of the 8 cores, so it is bound by the work and not the schedule, and the 75-minute budget is still missed (``signoff/pending``, ``ci_minutes``). The spec check of ``signoff/fostile.toml`` took 71.6 minutes, its four planted faults 11.2, and 958 tests passed in 33.9 minutes beside them. The run of commit 4e80d1e took 84 minutes and 660 CPU-minutes.

The clean-clone ``.ci/run`` of commit 2766e00, with an empty HOME, took 56.7 minutes and 410.8 CPU-minutes of user and system time (``ci_wall_minutes`` and ``ci_cpu_minutes``, which ``.ci/run`` prints at its end): the spec check 50.9 minutes, its four planted faults 5.5, and 1023 tests passed in 23.1 minutes beside them. It failed, because the model bench at ss, 1.14 V, 125 °C stopped in its characterisation when a ring run loaded no models (``doc/failures.rst``, fixed since). That bench alone then took 21.2 CPU-minutes with ``signoff sim`` on a quiet machine and met every row, so a whole run would have taken about 430 CPU-minutes.

The clean-clone ``.ci/run`` of commit 1dd15cb, with an empty HOME, passed in 72.0 minutes and 518.3 CPU-minutes: the spec check 64.5 minutes, its four planted faults 7.4, and 1024 tests passed in 26.1 minutes beside them. Its design is that of 2766e00 with the spice init fix; only documents and a netlist comment differ. Every bench took 10 to 30 % more CPU-minutes than in the 2766e00 run, and the machine's steal time over the run was 34 s, so the rise is not time taken by the host; its cause is not known. In the last two columns below, each bench's CPU-minutes are the sum of ``cpu_minutes`` (``loop_cpu_minutes`` for the loop bench) over its runs in the 2766e00 and 1dd15cb runs. The first column is the count made by reading ``/proc`` every 4 s in the clean-clone run of commit c86862b, which misses processes shorter than that, so it is close to the others but not an equal measure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-minutes, c86862b
     - CPU-minutes, 2766e00
     - CPU-minutes, 1dd15cb
   * - loop
     - 3
     - 125
     - 105.4
     - 129.2
   * - model
     - 3
     - 106
     - 53.6, with the ss run stopped in its characterisation (tt 26.3, ff 27.3)
     - 90.1 (tt 30.9, ss 25.3, ff 33.9)
   * - flow
     - 1
     - 89
     - 56.3
     - 69.9
   * - detector
     - 22
     - 78
     - 61.1
     - 77.2
   * - planted faults
     - 4
     - 61
     - 7.4 in the faulted runs, with the ring core's layout built again once
     - 9.7 in the faulted runs
   * - ring
     - 9
     - 57
     - 50.3
     - 65.0
   * - logic
     - 1
     - 27
     - 8.9
     - 10.6
   * - start
     - 4
     - 16
     - 14.7
     - 18.7
   * - start_top and power_up
     - 2
     - not run
     - 1.0
     - 1.2
   * - core bench of ``signoff/ring_core.toml``
     - 9
     - 14
     - 14.4
     - 18.4
   * - gate
     - 6
     - 11
     - 10.2
     - 11.2
   * - driver
     - 1
     - part of 7
     - 0.3
     - 0.4
   * - the whole ``.ci/run``
     -
     - about 600
     - 410.8
     - 518.3

The table below gives every bench run of the spec check in a clean-clone ``.ci/run``. ``benches/minutes.py`` (``make minutes RUN="..."``) writes it from two figures that each bench prints. The wall minutes are ``minutes``, or the loop, model, detector and gate benches' ``loop_minutes``, ``model_minutes``, ``detector_minutes`` and ``gate_minutes``. The CPU-minutes are the user and system time of the bench and of the simulators it started, ``cpu_minutes``, or the loop bench's ``loop_cpu_minutes``. Cores busy is the CPU-minutes over the wall minutes, so a run that spent most of its wall time waiting for the cores shows far less than one. A bench log without either figure stops the table. Every run starts at once and waits its turn for the cores, so the wall minutes of most runs are close to the whole spec check's.

.. minutes begin

This table is written by benches/minutes.py from the run folders of the clean-clone .ci/run of commit 1dd15cb (8 cores, empty HOME).

=========  =====================  ============  ===========  ==========
Bench      Run                    Wall minutes  CPU-minutes  Cores busy
=========  =====================  ============  ===========  ==========
detector   ff 1v26 m40c temp -40  64.4          9.3          0.14
detector   ff 1v26 m40c temp 125  63.6          8.6          0.13
detector   ss 1v14 125c temp -40  63.1          8.1          0.13
detector   ss 1v14 125c temp 125  62.1          7.3          0.12
detector   tt 1v20 27c sample 1   47.7          1.7          0.03
detector   tt 1v20 27c sample 10  47.7          1.7          0.03
detector   tt 1v20 27c sample 11  47.7          1.7          0.03
detector   tt 1v20 27c sample 12  47.7          1.7          0.04
detector   tt 1v20 27c sample 13  47.8          1.7          0.03
detector   tt 1v20 27c sample 14  47.7          1.7          0.03
detector   tt 1v20 27c sample 15  47.9          1.7          0.03
detector   tt 1v20 27c sample 16  47.8          1.7          0.04
detector   tt 1v20 27c sample 2   47.6          1.7          0.03
detector   tt 1v20 27c sample 3   47.9          1.7          0.03
detector   tt 1v20 27c sample 4   47.9          1.7          0.03
detector   tt 1v20 27c sample 5   47.7          1.7          0.03
detector   tt 1v20 27c sample 6   47.8          1.7          0.04
detector   tt 1v20 27c sample 7   47.9          1.7          0.03
detector   tt 1v20 27c sample 8   47.9          1.7          0.03
detector   tt 1v20 27c sample 9   47.8          1.7          0.03
detector   tt 1v20 27c temp -40   63.5          8.6          0.13
detector   tt 1v20 27c temp 125   63.0          8.1          0.13
driver     tt 1v20 27c            36.4          0.4          0.01
flow       tt 1v20 27c            36.7          69.9         1.90
gate       ff 1v26 m40c temp -40  49.2          1.9          0.04
gate       ff 1v26 m40c temp 125  49.1          1.8          0.04
gate       ss 1v14 125c temp -40  49.2          1.9          0.04
gate       ss 1v14 125c temp 125  49.3          1.9          0.04
gate       tt 1v20 27c temp -40   49.1          1.9          0.04
gate       tt 1v20 27c temp 125   49.1          1.8          0.04
logic      tt 1v20 27c            55.0          10.6         0.19
loop       ff 1v26 m40c           51.2          47.6         0.93
loop       ss 1v14 125c           46.3          40.1         0.87
loop       tt 1v20 27c            47.3          41.5         0.88
model      ff 1v26 m40c           33.5          33.9         1.01
model      ss 1v14 125c           21.3          25.3         1.19
model      tt 1v20 27c            31.6          30.9         0.98
power_up   tt 1v20 27c            38.5          0.7          0.02
ring       ff 1v26 m40c temp -40  62.4          7.4          0.12
ring       ff 1v26 m40c temp 125  61.1          6.7          0.11
ring       ff 1v26 m40c temp 27   62.0          7.3          0.12
ring       ss 1v14 125c temp -40  62.6          7.6          0.12
ring       ss 1v14 125c temp 125  61.6          7.0          0.11
ring       ss 1v14 125c temp 27   62.2          7.4          0.12
ring       tt 1v20 27c temp -40   62.2          7.5          0.12
ring       tt 1v20 27c temp 125   61.4          6.9          0.11
ring       tt 1v20 27c temp 27    61.6          7.2          0.12
start      tt 1v20 27c sample 1   56.6          4.7          0.08
start      tt 1v20 27c sample 2   56.6          4.7          0.08
start      tt 1v20 27c sample 3   56.4          4.6          0.08
start      tt 1v20 27c sample 4   56.6          4.7          0.08
start_top  tt 1v20 27c            36.7          0.5          0.01
=========  =====================  ============  ===========  ==========

.. minutes end

Runs behind the figures
-----------------------

The results tables of the README and of ``doc/datasheet.rst`` and the figures on this page come from the runs they name. Since the last of them, the model bench measures the proportional path's per-compare transfer and the ramped Hz per code itself, the model applies the transfer's zero-error shift to the next cycle (design review RV-10), and the integral's tracking step is 4 N in place of 5.33 N. The clean-clone run of commit 2766e00 ended in 56.7 minutes but failed on one model bench run (Minutes, above), so no clean-clone run of the present design has passed within the budget yet (``signoff/pending``, ``ci_minutes``). Its ``signoff sim`` runs at each corner met every loop and model row and are given in ``doc/model.rst`` ("Comparison with transistors") and ``doc/loop_bench.rst`` ("Results of the two runs").

The ring core is drawn (``layout/ring_core.py``) and every bench that holds it simulates its extracted layout, Magic's capacitance extraction through signoff. The other blocks are schematics with junction areas and estimated wire loads. Model figures come from the loop model with parameters measured on those same netlists at the corner. The results table comes from the clean-clone ``.ci/run`` of commit 843fd71 with an empty HOME and ``TERM`` unset, and so does the minutes table above. Its spec check met 39 of 40 items, with ``flow_power`` open on the pending list. The ring figures are the worst over the three process and supply corners at -40, 27 and 125 °C, the detector's transfer figures the worst over both temperature ends of every corner, and the mismatch figure the worst of 16 fixed-seed samples at the typical corner. The margin is the distance inside the nearer limit.

Since that run, the row ``bandwidth_typical`` has given way to ``prop_gain``, which holds the proportional path's charge per compare per ps of PFD error beyond 150 ps (detector bench, ring core extracted, other blocks schematic) to 0.44 to 0.88 mA at the typical corner. The clean-clone run of commit 4e80d1e, which held it at every corner, gave 0.4817 mA at ff, 125 °C as its lowest, and met every row of ``signoff/fostile.toml`` (37 of 37) and its four planted faults. Its tables were not written, because the core bench of ``signoff/ring_core.toml`` timed out in that run (``doc/failures.rst``).

Loop rows
~~~~~~~~~

The loop rows come from the loop bench's two runs, which stand in for a single closed run on transistors from a 3.3 ns error through the acquisition gear to lock and a frequency step, about 4.3 µs. On this machine that run took 52.6 to 60.8 minutes a corner in the CI of commit 86a9b54 and 54.1 alone at tt, over the specification's 30 minutes a corner (``doc/loop_bench.rst``). The settling run is on the loop model fitted at the corner, with the product's integral path bit for bit, from the tuning preset and a 3 ns error to lock. Then about 1.2 µs on transistors start in lock from the settled word and fraction, hold lock, take the step and are replayed by the model. Run with ``signoff sim signoff/fostile.toml loop --corner NAME`` (tt alone, ss and ff side by side; extracted ring core, other blocks schematic, settling run and ``step_error_pct`` from the model), the two-run bench met every loop row:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v20_27c
     - ss_1v14_125c
     - ff_1v26_m40c
     - Run
   * - gear change, cycles after the first compare
     - 80
     - 85
     - 74
     - settling (model)
   * - initial phase error
     - -0.170 ns
     - -0.086 ns
     - -0.218 ns
     - transistor
   * - locked, acquire_at_step
     - 1, 0
     - 1, 0
     - 1, 0
     - transistor
   * - static phase error
     - 27.66 ps
     - 10.60 ps
     - 18.93 ps
     - transistor
   * - spur_dbc
     - -51.25 dBc
     - -53.19 dBc
     - -57.57 dBc
     - transistor, detector samples
   * - power
     - 6.574 mW
     - 6.122 mW
     - 7.448 mW
     - transistor
   * - step_error_pct
     - 6.41 %
     - 4.75 %
     - 6.83 %
     - replay (model)
   * - minutes, whole bench (transistor run)
     - 20.31 (13.69)
     - 20.09 (12.67)
     - 24.70 (16.15)
     - all

The clean-clone ``.ci/run`` of commits b19ded5 and 07f84ea printed the same loop figures as these runs, to the printed digit, with the loop bench taking 26.3 (tt), 25.1 (ss) and 29.2 (ff) minutes beside the other benches in the 07f84ea run, against 62.3, 58.6 and 67.9 for the single closed run in the clean-clone run of commit 86a9b54 (98.9 minutes in all). The b19ded5 run took 80.1 minutes, with the planted fault on the proportional path running the model bench at every corner (faults 25.2 minutes). Commit 07f84ea aims that fault at the row ``bandwidth_typical``, the locked bandwidth limits at the typical corner alone, and runs the cooler ring curves and the detector of the model bench's characterisation side by side. The model bench at tt alone then gave the same parameter file byte for byte and took 10.4 minutes, characterisation 4.6. Its clean-clone run passed ``signoff/fostile.toml`` (37 of 37 items, four faults caught in 14.0 minutes) and ``signoff/ring_core.toml`` in 69.4 minutes in all, with 876 tests passed in 21.5 minutes beside the sign-off. The flow (32.8 minutes, started about 20 minutes into the spec check) ended the spec check.

The lock transient of a typical loop run, with the 5000 ppm reference step, is ``doc/lock_transient.png``, written by ``benches/plots.py`` from the bench's ``lock_history.csv`` (``make lock`` remakes it). It was not made again for the present circuits and run plan.

Ring core, start and jitter
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn ring core measures 53.08 × 122.70 µm (6513 µm²) and passes the kit's KLayout DRC deck and an LVS match of its 66 devices (``signoff run signoff/ring_core.toml``, in the 1dd15cb run). As signoff simulates them, the extracted ring runs at 1.045 to 1.048 of the bare schematic at the top code (ring bench at ss, -40 to 125 °C, ``signoff sim`` with and without ``--schematic``, ``doc/ring_core_layout.rst``), because extracted devices take the kit's post-layout setting (``pre_layout=0``), which removes part of the gate capacitance that the schematic's devices carry. Magic's capacitance extraction does not carry all of that coupling, so the ring bench also runs the top code with every extracted device on the pre-layout setting (``pre_layout=1``) and the row ``range_high_pre_layout`` holds that figure to 600 MHz. The DAC's cells were widened to 1.8 µm for it, and the ring bench outside CI gave 639.1 MHz at ss, -40 °C as the lowest of nine points (``doc/ring_core_layout.rst``).

Rows of the project's own, on the start bench with the extracted ring core over four fixed-seed mismatch samples at the typical corner: one mode from every start state at the start-up band and at the top code (``start_modes``), the wanted phase order after the release of ``hold`` at both (``start_release_order``), and 903.4 to 929.8 MHz after release at the top code (``start_top_frequency``, at least 600), in the 07f84ea run.

The jitter estimate (``doc/jitter.rst``, model, from sensitivities and device noise simulated on the schematic blocks and extracted ring core at each corner) also meets the 8 ps stretch at every corner in the 07f84ea run: 3.65 to 4.14 ps, and 3.70 to 4.40 ps with the bang-bang gain matched to the estimate's own jitter. The bias line gives 2.00 to 2.51 ps of it, against the plan's budget of 1.5 ps, the ring 2.55 to 2.86 ps, the DAC 1.47 to 1.51 ps and the proportional path 0.26 to 0.32 ps.

Controller, driver and crossing corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The controller ``fostile_logic`` goes through the stock OpenROAD flow for ihp-sg13g2 (``flow/run.sh``, bench ``flow``, ``doc/flow.rst``) with ``CORNERS = slow fast`` and a 5 % derate. In the flow bench run of ``doc/flow.rst`` (routed layout, ``signoff sim`` on four threads) it had no routing, antenna or KLayout DRC violation, a worst setup slack of 0.901 ns and a worst hold slack of 0.052 ns, 880 flip-flops and 10,903 cells in a 253,049 µm² die at 70.1 % utilisation, and 2.016 mW in lock at N = 12 with ``pclk`` stopped, over the project's own row of 1 mW (``signoff/pending``). The run took 21.3 minutes and 64 CPU-minutes. Its placed and routed picture is ``doc/controller_layout.png``. The flow's own ``make lvs`` is left out, because the platform names no LVS deck and the target only prints that LVS is not supported.

The C bring-up driver (``driver/``, ``doc/driver.rst``) runs under cocotb against ``fostile_logic`` closed around the loop model, with its bus accesses reaching the APB block through ctypes callbacks (``tb/test_driver.py``). Its ten cases passed in the tests of the clean-clone run of commit 1dd15cb (RTL and loop model): bring-up at every N from 6 to 12, a DVFS step each way, a lost reference and its return, a calibration that cannot succeed, bad arguments that make no bus access, and a bus error.

Outside CI, every block's shortest bench was run once at the crossing corners that the specification's ranges allow (``doc/crossings.rst``): slow and cold, fast and hot at low supply, passives against transistors both ways, and the start states at sf and fs at both temperature ends. Those runs were made on the circuits of commit 320ee6d, before the PFD's longer minimum pulse, the steering changes in ``prop``, the product's integral path in the loop bench and the loop bench's two runs, and were not repeated since. All met their rows except one of 16 detector mismatch samples at ss, 1.14 V, -40 °C, which the bench read while its latch was still resolving (listed in ``signoff/pending``), and model_agreement, which missed there as it then did at the sign-off corners. The model's temperature ramp with the bands narrowed to 15 % overlap (``make ramp-overlap``, ``doc/model.rst``) raised no loss-of-lock flag at any corner.
