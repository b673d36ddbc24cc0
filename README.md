# Fostile

Fostile is a per-tile clock PLL for IHP SG13G2. It multiplies a 50 MHz reference by N = 6 to 12 and delivers 300 to 600 MHz from 1.2 V ±5 % at -40 to 125 °C. The loop is a hybrid: a NAND tristate PFD drives a current-steering proportional path that injects charge straight into the supply node of a three-stage feed-forward cross-coupled (FF-CC) ring, and a bang-bang detector feeds a digital integral path that sets the segmented PMOS current DAC feeding the same node. The proportional current is a programmable fraction of the DAC current, so the loop bandwidth, α·κ·f_ref/2π, is the same at every N.

```
 ref_in ─► refbuf ─┬──────────────────────────────► clk_ref ─► controller (rtl/)
                   │                                              │ band_t, fine, prop_sel, n, pfd_en, hold
              ┌────┴───┐  up/dn  ┌──────┐  Ip pulses             │
              │  pfd   ├────────►│ prop ├──────────┐             │
              └────┬───┘         └──▲───┘          ▼             │
              ┌────┴───┐  early     │ iprop_ref ┌───────┐ vring ┌─┴─────────┐ ph0..5 ┌────────┐
              │  bbpd  ├────────────┼──────────►│  dac  ├──────►│ ring_core ├───────►│ outbuf ├─► clk_out (200 fF)
              └────▲───┘            └───────────┤ pmos  │       │   FF-CC   │        └───┬────┘
                   │ div                        └───▲───┘       └───────────┘            │ clk_vco
                   └──────────── divider (3 × div23) ◄─┼─────────────────────────────────┘
                                                bias ──┘ vbp (filtered inside dac)
```

## Results

The tables and figures in this section come from the runs they name. Since the last of them, the model bench measures the proportional path's per-compare transfer and the ramped Hz per code itself, the model applies the transfer's zero-error shift to the next cycle (design review RV-10), and the integral's tracking step is 4 N in place of 5.33 N. No clean-clone run of that design has ended within 75 minutes yet (`signoff/pending`, `ci_minutes`); its `signoff sim` runs at each corner met every loop and model row and are given in `doc/model.rst` ("Comparison with transistors") and `doc/loop_bench.rst` ("Results of the two runs").

The ring core is drawn (`layout/ring_core.py`) and every bench that holds it simulates its extracted layout, Magic's capacitance extraction through signoff. The other blocks are schematics with junction areas and estimated wire loads. Model figures come from the loop model with parameters measured on those same netlists at the corner. The results table below comes from the clean-clone `.ci/run` of commit 843fd71 with an empty HOME and `TERM` unset (83.0 minutes in all, the spec check of `signoff/fostile.toml` 71.6 and its four planted faults 11.2, 958 tests passed in 33.9 minutes beside them), and so does the minutes table under Sign-off. Its spec check met 39 of 40 items, with `flow_power` open on the pending list. The ring figures are the worst over the three process and supply corners at -40, 27 and 125 °C, the detector's transfer figures the worst over both temperature ends of every corner, and the mismatch figure the worst of 16 fixed-seed samples at the typical corner. The margin is the distance inside the nearer limit.

The loop rows come from the loop bench's two runs, which stand in for a single closed run on transistors from a 3.3 ns error through the acquisition gear to lock and a frequency step, about 4.3 µs: on this machine that run took 52.6 to 60.8 minutes a corner in the CI of commit 86a9b54 and 54.1 alone at tt, over the specification's 30 minutes a corner (`doc/loop_bench.rst`). The settling run is on the loop model fitted at the corner, with the product's integral path bit for bit, from the tuning preset and a 3 ns error to lock; then about 1.2 µs on transistors start in lock from the settled word and fraction, hold lock, take the step and are replayed by the model. Run with `signoff sim signoff/fostile.toml loop --corner NAME` (tt alone, ss and ff side by side; extracted ring core, other blocks schematic, settling run and `step_error_pct` from the model), the two-run bench met every loop row:

| Figure | tt_1v20_27c | ss_1v14_125c | ff_1v26_m40c | Run |
|---|---|---|---|---|
| gear change, cycles after the first compare | 80 | 85 | 74 | settling (model) |
| initial phase error | -0.170 ns | -0.086 ns | -0.218 ns | transistor |
| locked, acquire_at_step | 1, 0 | 1, 0 | 1, 0 | transistor |
| static phase error | 27.66 ps | 10.60 ps | 18.93 ps | transistor |
| spur_dbc | -51.25 dBc | -53.19 dBc | -57.57 dBc | transistor, detector samples |
| power | 6.574 mW | 6.122 mW | 7.448 mW | transistor |
| step_error_pct | 6.41 % | 4.75 % | 6.83 % | replay (model) |
| minutes, whole bench (transistor run) | 20.31 (13.69) | 20.09 (12.67) | 24.70 (16.15) | all |

The clean-clone `.ci/run` of commits b19ded5 and 07f84ea printed the same loop figures as these runs, to the printed digit, with the loop bench taking 26.3 (tt), 25.1 (ss) and 29.2 (ff) minutes beside the other benches in the 07f84ea run, against 62.3, 58.6 and 67.9 for the single closed run in the clean-clone run of commit 86a9b54 (98.9 minutes in all). The b19ded5 run took 80.1 minutes, with the planted fault on the proportional path running the model bench at every corner (faults 25.2 minutes). Commit 07f84ea aims that fault at the row `bandwidth_typical`, the locked bandwidth limits at the typical corner alone, and runs the cooler ring curves and the detector of the model bench's characterisation side by side (the model bench at tt alone then gave the same parameter file byte for byte and took 10.4 minutes, characterisation 4.6). Its clean-clone run passed `signoff/fostile.toml` (37 of 37 items, four faults caught in 14.0 minutes) and `signoff/ring_core.toml` in 69.4 minutes in all, with 876 tests passed in 21.5 minutes beside the sign-off; the flow (32.8 minutes, started about 20 minutes into the spec check) ended the spec check.

<!-- results begin -->

This table is written by benches/results.py from the figures of the clean-clone .ci/run of commit 843fd71.

| Row | Limit | Worst figure | Margin | Worst at | Source | Status |
|---|---|---|---|---|---|---|
| single_mode_extracted | 1 modes | 1 modes | 0 | tt_1v20_27c temp=-40 | extracted layout | met |
| range_low | ≤ 300 MHz | 257.443 MHz | 42.56 | ff_1v26_m40c temp=125 | ring_core extracted, other blocks schematic | met |
| range_high | ≥ 600 MHz | 783.85 MHz | 183.9 | ss_1v14_125c temp=-40 | ring_core extracted, other blocks schematic | met |
| band_overlap | ≥ 15 % | 23.2667 % | 8.267 | ff_1v26_m40c temp=125 | ring_core extracted, other blocks schematic | met |
| single_mode | 1 | 1 | 0 | tt_1v20_27c temp=-40 | ring_core extracted, other blocks schematic | met |
| lock_typical | ≥ 1 | 1 | 0 | tt_1v20_27c | lock reached in the settling run (model), held on transistors; ring_core extracted, other blocks schematic | met |
| lock_corners | ≥ 1 | 1 | 0 | tt_1v20_27c | lock reached in the settling run (model), held on transistors; ring_core extracted, other blocks schematic | met |
| ref_spur | ≤ -32 dBc | -47.01 dBc | 15.01 | ff_1v26_m40c | settling run (model), then transistors in lock; ring_core extracted, other blocks schematic | met |
| ref_spur_stretch | ≤ -35 dBc | -47.01 dBc | 12.01 | ff_1v26_m40c | settling run (model), then transistors in lock; ring_core extracted, other blocks schematic | met (stretch) |
| static_phase_error | ≤ 400 ps | 12.13 ps | 387.9 | ss_1v14_125c | settling run (model), then transistors in lock; ring_core extracted, other blocks schematic | met |
| static_phase_error_mismatch | ≤ 400 ps | 17.16 ps | 382.8 | tt_1v20_27c sample 9 | ring_core extracted, other blocks schematic | met |
| power | ≤ 14 mW | 6.575 mW | 7.425 | tt_1v20_27c | transistors in lock; ring_core extracted, other blocks schematic | met |
| model_agreement | ≤ 20 % | 6.13 % | 13.87 | ff_1v26_m40c | model replay of the transistor run; ring_core extracted, other blocks schematic | met |
| bandwidth | 1.2 to 3 MHz | 1.475 MHz | 0.275 | ss_1v14_125c | model | met |
| peaking | ≤ 2 dB | 1.386 dB | 0.614 | ff_1v26_m40c | model | met |
| nstep_phase_error | ≤ 1 ns | 0.0255 ns | 0.9745 | tt_1v20_27c | model | met |
| temperature_ramp | ≤ 0 | 0 | 0 | tt_1v20_27c | model | met |
| jitter | ≤ 12 ps | 4.212 ps | 7.788 | ss_1v14_125c | model | met |
| jitter_stretch | ≤ 8 ps | 4.212 ps | 3.788 | ss_1v14_125c | model | met (stretch) |
| logic_bench | ≤ 0 | 0 | 0 | tt_1v20_27c | RTL | met |
| logic_cases | ≥ 6 | 14 | 8 | tt_1v20_27c | RTL | met |
| reset_test | ≤ 0 | 0 | 0 | tt_1v20_27c | RTL | met |
| flow_violations | ≤ 0 | 0 | 0 | tt_1v20_27c | routed layout | met |
| setup_slack | ≥ 0 ns | 0.7281 ns | 0.7281 | tt_1v20_27c | routed layout | met |
| hold_slack | ≥ 0 ns | 0.0501 ns | 0.0501 | tt_1v20_27c | routed layout | met |
| flow_flip_flops | ≤ 900 | 880 | 20 | tt_1v20_27c | routed layout | met |
| flow_die | ≤ 300000 um2 | 280937 um2 | 1.906e+04 | tt_1v20_27c | routed layout | met |
| flow_power | ≤ 1 mW | 2.0329 mW | -1.033 | tt_1v20_27c | routed layout | missed, pending |
| start_modes | 1 | 1 | 0 | tt_1v20_27c sample 1 | ring_core extracted, other blocks schematic | met |
| start_release_order | ≥ 1 | 1 | 0 | tt_1v20_27c sample 1 | ring_core extracted, other blocks schematic | met |
| start_top_frequency | ≥ 600 MHz | 903.358 MHz | 303.4 | tt_1v20_27c sample 3 | ring_core extracted, other blocks schematic | met |
| prop_linearity | ≤ 20 % | 15.03 % | 4.97 | ff_1v26_m40c temp=125 | ring_core extracted, other blocks schematic | met |
| prop_zero_charge | ≤ 10 fC | 9.71 fC | 0.29 | ff_1v26_m40c temp=-40 | ring_core extracted, other blocks schematic | met |
| prop_gain | 0.44 to 0.88 mA | 0.5251 mA | 0.0851 | tt_1v20_27c temp=-40 | ring_core extracted, other blocks schematic | met |
| range_high_pre_layout | ≥ 600 MHz | 639.046 MHz | 39.05 | ss_1v14_125c temp=-40 | ring_core extracted, other blocks schematic | met |
| nstep_short_period | ≤ 5 % | 2.791 % | 2.209 | ff_1v26_m40c | model | met |
| dvfs_latency | ≤ 3 us | 2.4 us | 0.6 | tt_1v20_27c | driver on RTL | met |
| driver_failures | ≤ 0 | 0 | 0 | tt_1v20_27c | driver on RTL | met |
| gate_runts | ≤ 0 | 0 | 0 | tt_1v20_27c temp=-40 | schematic | met |
| gate_period | ≥ 99.5 % | 99.99 % | 0.49 | tt_1v20_27c temp=125 | schematic | met |
| gate_pulse | ≥ 40 % | 46.77 % | 6.77 | ss_1v14_125c temp=125 | schematic | met |
| gate_latency | ≤ 4 | 3 | 1 | tt_1v20_27c temp=-40 | schematic | met |
| gate_low_while_off | ≤ 0 | 0 | 0 | tt_1v20_27c temp=-40 | schematic | met |

<!-- results end -->

Since that run, the row `bandwidth_typical` has given way to `prop_gain`, which holds the proportional path's charge per compare per ps of PFD error beyond 150 ps (detector bench, ring core extracted, other blocks schematic) to 0.44 to 0.88 mA at the typical corner; the clean-clone run of commit 4e80d1e, which held it at every corner, gave 0.4817 mA at ff, 125 °C as its lowest, and met every row of `signoff/fostile.toml` (37 of 37) and its four planted faults. Its tables were not written here, because the core bench of `signoff/ring_core.toml` timed out in that run (`doc/failures.rst`).

The drawn ring core measures 53.08 × 122.70 µm (6513 µm²) and passes the kit's KLayout DRC deck and an LVS match of its 66 devices (`signoff run signoff/ring_core.toml`, same run). As signoff simulates them, the extracted ring runs at 1.045 to 1.048 of the bare schematic at the top code (ring bench at ss, -40 to 125 °C, `signoff sim` with and without `--schematic`, `doc/ring_core_layout.rst`), because extracted devices take the kit's post-layout setting (`pre_layout=0`), which removes part of the gate capacitance that the schematic's devices carry. Magic's capacitance extraction does not carry all of that coupling, so the ring bench also runs the top code with every extracted device on the pre-layout setting (`pre_layout=1`) and the row `range_high_pre_layout` holds that figure to 600 MHz. The DAC's cells were widened to 1.8 µm for it, and the ring bench outside CI gave 639.1 MHz at ss, -40 °C as the lowest of nine points (`doc/ring_core_layout.rst`).

The jitter estimate (`doc/jitter.rst`, model, from sensitivities and device noise simulated on the schematic blocks and extracted ring core at each corner) also meets the 8 ps stretch at every corner in the 07f84ea run: 3.65 to 4.14 ps, and 3.70 to 4.40 ps with the bang-bang gain matched to the estimate's own jitter. The bias line gives 2.00 to 2.51 ps of it, against the plan's budget of 1.5 ps, the ring 2.55 to 2.86 ps, the DAC 1.47 to 1.51 ps and the proportional path 0.26 to 0.32 ps.

Every planted fault was caught in the 07f84ea run, each as a plain miss. The figures under each fault are those of that run, except the layout fault's, which are those of the earlier run of commit aa9864d:

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| `ring_layout_aux_wrong_stage` | auxiliary gates of the drawn core tapped from stage k-1 | `lvs` of `signoff/ring_core.toml` | mismatch on four ring nodes |
| `ring_aux_wrong_stage` | the same wiring in the schematic and the drawn core alike, so LVS matches | `start_top_frequency` | 225.0 to 231.5 MHz at tt (903.4 to 929.8 without it) |
| `prop_replica_half` | 40 fingers in place of 20 on the proportional path's reference diode, so Ip is about halved | `prop_gain` (the row `bandwidth_typical` in the 07f84ea run) | 0.2916 and 0.3344 mA at tt, -40 and 125 °C, against 0.44 (`signoff sim` of the detector bench on a patched copy, and the clean-clone run of commit 4e80d1e); in the 07f84ea run 1.040 to 1.180 MHz of bandwidth at tt, all seven below 1.2 |
| `clkgate_latch_open` | the clock gate's enable latch left open | `gate_pulse` | narrowest pulse 6.29 % |
| `ref_lost_cleared_on_reset` | the lost-reference flag cleared instead of set by reset and hold | `logic_bench` | 2 failed cases |

Rows of the project's own, on the start bench with the extracted ring core over four fixed-seed mismatch samples at the typical corner: one mode from every start state at the start-up band and at the top code (`start_modes`), the wanted phase order after the release of `hold` at both (`start_release_order`), and 903.4 to 929.8 MHz after release at the top code (`start_top_frequency`, at least 600), in the 07f84ea run.

The controller `fostile_logic` goes through the stock OpenROAD flow for ihp-sg13g2 (`flow/run.sh`, bench `flow`, `doc/flow.rst`) with `CORNERS = slow fast` and a 5 % derate. In the flow bench run on the RTL of commit d9d0e72 (routed layout) it had no routing, antenna or KLayout DRC violation, a worst setup slack of 0.728 ns and a worst hold slack of 0.050 ns, 880 flip-flops and 12,195 cells in a 280,937 µm² die at 69.2 % utilisation, and 2.033 mW in lock at N = 12 with `pclk` stopped, over the project's own row of 1 mW (`signoff/pending`). The run took 18.5 minutes on six threads. Its placed and routed picture is `doc/controller_layout.png`. The flow's own `make lvs` is left out, because the platform names no LVS deck and the target only prints that LVS is not supported.

The C bring-up driver (`driver/`, `doc/driver.rst`) runs under cocotb against `fostile_logic` closed around the loop model, with its bus accesses reaching the APB block through ctypes callbacks (`tb/test_driver.py`). Its ten cases passed in the tests of the clean-clone run of commit 843fd71 (RTL and loop model): bring-up at every N from 6 to 12, a DVFS step each way, a lost reference and its return, a calibration that cannot succeed, bad arguments that make no bus access, and a bus error.

Outside CI, every block's shortest bench was run once at the crossing corners that the specification's ranges allow (`doc/crossings.rst`): slow and cold, fast and hot at low supply, passives against transistors both ways, and the start states at sf and fs at both temperature ends. Those runs were made on the circuits of commit 320ee6d, before the PFD's longer minimum pulse, the steering changes in `prop`, the product's integral path in the loop bench and the loop bench's two runs, and were not repeated since. All met their rows except one of 16 detector mismatch samples at ss, 1.14 V, -40 °C, which the bench read while its latch was still resolving (listed in `signoff/pending`), and model_agreement, which missed there as it then did at the sign-off corners. The model's temperature ramp with the bands narrowed to 15 % overlap (`make ramp-overlap`, `doc/model.rst`) raised no loss-of-lock flag at any corner.

The clean-clone `.ci/run` of commit 843fd71, with every run started at once and ordered by priority (Cores in CI, below), took 83.0 minutes and 639 CPU-minutes of user and system time, 96 % of the 8 cores, so it is bound by the work and not the schedule, and the 75-minute budget is still missed (`signoff/pending`, `ci_minutes`). The run of commit 4e80d1e took 84 minutes and 660 CPU-minutes. Every bench run's minutes are in the table under Sign-off. The lock transient of a typical loop run, with the 5000 ppm reference step, is `doc/lock_transient.png`, written by `benches/plots.py` from the bench's `lock_history.csv` (`make lock` remakes it). It was not made again for the present circuits and run plan.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | `spice/bias.sp` | beta multiplier on rppd with start-up |
| dac | `spice/dac.sp` | base of 192 cells, 15 thermometer band units of 96 cells and a 10-bit fine word, all of 1.8 µm cells, into `vring`, `vbp` low-pass with a power-up bypass, replica for the proportional current |
| ring_core | `spice/ring_core.sp`, `layout/ring_core.py` | three-stage pseudo-differential FF-CC ring, six readout buffers, `hold`, drawn in 6513 µm² (53.08 × 122.70 µm) and simulated from its extraction |
| outbuf | `spice/outbuf.sp` | level restorer to full swing, clock to the gate, divider output |
| clkgate | `spice/clkgate.sp` | two-flop synchroniser of `clk_en`, enable latch and NAND, 200 fF driver of `clk_out` |
| div23, divider | `spice/div23.sp`, `spice/divider.sp` | three extended-range TSPC 2/3 cells, N = 6 to 12, ratio retiming |
| pfd | `spice/pfd.sp` | NAND tristate PFD with delayed reset and enable |
| prop | `spice/prop.sp` | current-steering proportional path, α = 0.15 + 0.05 · prop_sel, regulated dump node |
| bbpd | `spice/bbpd.sp` | StrongARM latch with SR latch |
| refbuf | `spice/refbuf.sp` | reference input buffer |
| top | `spice/fostile.sp` | connects the blocks, with estimated wire loads |
| controller | `rtl/fostile_logic.sv` and the modules beside it | integral path with acquisition and tracking gears, ΔΣ on the fine word, band search, search reruns from the live word, word scaling by drift weights (`rtl/drift_pkg.sv`, written by `model/drift_weights.py`), DAC law (`rtl/dac_pkg.sv`), recentring, lock, frequency good and the clock-gate enable, loss of lock, lost reference, start-up sequencer with a hold watchdog, APB register block |
| loop core | `rtl/fostile_ctrl.sv` | the integral path and launch logic alone, with preset inputs, for the closed loop on transistors |
| model | `model/` | edge-by-edge loop model, its cocotb harness around the RTL, block characterisation |
| driver | `driver/fostile.c`, `driver/fostile.h` | C bring-up driver of the register block, built by `make driver` |
| flow | `flow/` | configuration, constraints and script of the controller's stock OpenROAD flow |

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | pins, registers, modes, start-up, every row with its worst figure, margin and source, area and plots |
| `doc/controller.rst` | ports, sequencer, band search, search reruns, word scaling and drift weights, recentring, flags, frequency good and `clk_en`, gains |
| `doc/gate.rst` | the clock gate on `clk_out`, its bench and results |
| `doc/registers.rst` | register map (also `tb/regmap.py`) |
| `doc/driver.rst` | the C bring-up driver (`driver/`, `make driver`), its functions and result codes, and its cocotb bench |
| `doc/model.rst` | the loop model and its bench |
| `doc/jitter.rst` | the random-jitter estimate by source, and `doc/phase_noise.png` |
| `doc/characterisation.rst` | block measurements that feed the model at each corner |
| `doc/prop.rst` | the proportional path, its charge per compare against PFD error before and after the longer reset, and `doc/prop_transfer.png` |
| `doc/loop_bench.rst` | the closed loop on transistors, its timing and the model comparison |
| `doc/design_review.rst` | review findings of the plan, of the ring's change and of the built design, with the test or run that covers each |
| `doc/ring_core_layout.rst` | floorplan, ports and checks of the drawn ring core |
| `doc/flow.rst` | the controller through the stock OpenROAD flow: settings, constraints, figures, and `doc/controller_layout.png` |
| `doc/crossings.rst` | each block's shortest bench at the crossing corners, run outside CI |
| `doc/failures.rst`, `doc/attempts.rst` | design failures met on the way, and attempts at rows not met at first |

## Set-up and use

Two commands do everything on a fresh machine of this kind (ngspice 45, Icarus Verilog, Yosys, Python 3 and the IHP SG13G2 kit under `$PDK_ROOT`). Both first make a virtual environment in `build/venv` that also sees the machine's own Python packages, and install the project into it in editable form together with the packages that `pyproject.toml` names (numpy, matplotlib, pytest and cocotb). Each clone thus imports its own `model`, `benches` and `tb`, and every target, including the bench commands that `signoff` starts, runs in that environment.

To run a script by hand, activate the environment first with `. build/venv/bin/activate`. The benches run as modules from the project's root, for example `python3 -m benches.replay FOLDER`, and the testbench scripts of `tb/` by their path, for example `python3 tb/reset_test.py`. A clone that has been moved needs `make clean` before its next target.

| Command | What it does |
|---|---|
| `make lock` | builds the controller and runs the closed loop on transistors at the typical corner, then writes the lock transient to `doc/lock_transient.png` |
| `make test` | builds the controller and runs every test of the project's own measurements, scripts, model and logic |

Other targets: `make ring CORNER=ss_1v14_125c`, `make loop CORNER=...`, `make model CORNER=...`, `make phase-noise` (the model bench at the typical corner, then `doc/phase_noise.png`), `make divider CORNER=...`, `make core CORNER=...` (one bench at one corner), `make start` (the start bench's mismatch samples), `make logic` (the logic bench), `make loop-op` (the closed deck's DC point at the crossing corners), `make replay RUNS="..."` (the loop bench's model comparison again on finished run folders), `make layout` (the ring core's GDS and `doc/ring_core_layout.png`), `make flow` (the controller through the stock OpenROAD flow, `doc/flow.rst`), `make flow-plot` (`doc/controller_layout.png` from that flow), `make rtl-check`, `make behavioural` (the loop on behavioural blocks around the real controller), `make driver` (the C driver's shared library), `make ramp-overlap` (the model's temperature ramp with the bands narrowed to 15 % overlap, on the parameters of the last `make signoff`), `make tuning-plot` (`doc/tuning_curves.png` from the ring bench's curves of the last `make signoff`), `make results RUN="..."` (the results tables of this README and of `doc/datasheet.rst` from the figures of the last `make signoff`, naming the run in words) and `make signoff`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). `make signoff` runs `signoff run` on every configuration in `signoff/`. `signoff/fostile.toml` simulates every bench at the typical, slow and fast corners and judges each figure against the specification's limits in `signoff/fostile.limits.toml`. `signoff/ring_core.toml` judges the drawn ring core alone (kind analog, `signoff/ring_core.limits.toml`): DRC, LVS, extraction, its one row on the core bench and the planted layout fault. `signoff/div23.toml`, `signoff/pfd.toml` and `signoff/bbpd.toml` hold the locked rows of the 2/3 cell, the PFD and the bang-bang detector alone, which are not drawn yet, so their rows stand in `signoff/pending`. Every limits file is a locked copy. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. A run that ends SIGNOFF OPEN has failed nothing outside that list.

### Cores in CI

`make signoff` starts every run of the whole IP's configuration at once (`SIGNOFF_JOBS` is 64, more than its 50 runs), and the benches' own priorities in `signoff/fostile.toml` decide which of them the 8 cores carry first. The loop, model and flow benches, whose runs are the long chains, and the tests beside the sign-off run at nice 0. The ring, detector, start, gate, logic and driver benches and the block configurations (`BLOCK_JOBS` 2) run at nice 19 in the cores that the long chains leave, and their time-outs (60 minutes, doubled by `patience`) cover the wait. With this schedule a short run's minutes count its wait for the cores from the start of the spec check; the table below is of the 07f84ea run, which ran eight bench runs at a time at nice 10 beside the loop bench at nice 0. The loop bench runs its ramp, transfer and drift runs side by side, then its settling run on the model, then its co-simulated transistor run with its detector mismatch samples beside it, two at a time; the model bench four workers (the characterisation, then the corner job, the two temperature ramps and the jitter's ngspice runs); the logic bench three workers; the flow six threads. The planted faults run after the spec check, each in a copy with a quarter of the cores; the proportional path's fault is caught on the detector bench at the typical corner (row `prop_gain`), so it no longer reruns the model bench. The minutes of every bench run of a clean-clone `.ci/run` are in the table below, written by `benches/minutes.py` (`make minutes RUN="..."`) from the figure each bench prints.

<!-- minutes begin -->

This table is written by benches/minutes.py from the run folders of the clean-clone .ci/run of commit 843fd71.

| Bench | Run | Minutes |
|---|---|---|
| detector | ff 1v26 m40c temp -40 | 71.2 |
| detector | ff 1v26 m40c temp 125 | 70.5 |
| detector | ss 1v14 125c temp -40 | 69.6 |
| detector | ss 1v14 125c temp 125 | 69.2 |
| detector | tt 1v20 27c sample 1 | 54.9 |
| detector | tt 1v20 27c sample 10 | 54.7 |
| detector | tt 1v20 27c sample 11 | 55.0 |
| detector | tt 1v20 27c sample 12 | 54.8 |
| detector | tt 1v20 27c sample 13 | 54.9 |
| detector | tt 1v20 27c sample 14 | 54.6 |
| detector | tt 1v20 27c sample 15 | 54.9 |
| detector | tt 1v20 27c sample 16 | 54.5 |
| detector | tt 1v20 27c sample 2 | 55.0 |
| detector | tt 1v20 27c sample 3 | 54.6 |
| detector | tt 1v20 27c sample 4 | 54.7 |
| detector | tt 1v20 27c sample 5 | 55.0 |
| detector | tt 1v20 27c sample 6 | 54.8 |
| detector | tt 1v20 27c sample 7 | 54.9 |
| detector | tt 1v20 27c sample 8 | 55.0 |
| detector | tt 1v20 27c sample 9 | 54.9 |
| detector | tt 1v20 27c temp -40 | 70.3 |
| detector | tt 1v20 27c temp 125 | 70.0 |
| driver | tt 1v20 27c | 43.1 |
| flow | tt 1v20 27c | 45.3 |
| gate | ff 1v26 m40c temp -40 | 56.4 |
| gate | ff 1v26 m40c temp 125 | 55.9 |
| gate | ss 1v14 125c temp -40 | 56.5 |
| gate | ss 1v14 125c temp 125 | 56.1 |
| gate | tt 1v20 27c temp -40 | 56.2 |
| gate | tt 1v20 27c temp 125 | 56.3 |
| logic | tt 1v20 27c | 63.6 |
| loop | ff 1v26 m40c | 55.0 |
| loop | ss 1v14 125c | 51.0 |
| loop | tt 1v20 27c | 52.1 |
| model | ff 1v26 m40c | 37.8 |
| model | ss 1v14 125c | 27.3 |
| model | tt 1v20 27c | 36.5 |
| ring | ff 1v26 m40c temp -40 | 68.1 |
| ring | ff 1v26 m40c temp 125 | 66.9 |
| ring | ff 1v26 m40c temp 27 | 67.9 |
| ring | ss 1v14 125c temp -40 | 68.2 |
| ring | ss 1v14 125c temp 125 | 67.5 |
| ring | ss 1v14 125c temp 27 | 67.8 |
| ring | tt 1v20 27c temp -40 | 68.1 |
| ring | tt 1v20 27c temp 125 | 67.3 |
| ring | tt 1v20 27c temp 27 | 67.7 |
| start | tt 1v20 27c sample 1 | 62.8 |
| start | tt 1v20 27c sample 2 | 62.6 |
| start | tt 1v20 27c sample 3 | 62.7 |
| start | tt 1v20 27c sample 4 | 62.5 |

<!-- minutes end -->

### Core bench

The core bench (`benches/core.py`, bench `core` of `signoff/ring_core.toml`) simulates the ring core alone, from the netlist that signoff supplies for `ring_core`. That netlist is the extracted layout of the drawn core. It feeds `vring` from a current source in parallel with the DAC's output conductance, at two codes, band 0 fine 0 and band 15 fine 1023. Every phase drives the input of an output buffer (three instances of `spice/outbuf.sp`, each with the loop's 200 fF and 15 fF loads), and the loop's estimated wire loads are placed on `vring` (25 fF) and on each phase (4 fF).

The current and the conductance are taken from a DC sweep of the schematic bias and DAC (`spice/bias.sp`, `spice/dac.sp`) at the code, with `vring` forced from 0.2 V to 0.1 V below the supply in 5 mV steps. They are read at the mean `vring` that the ring settles to after the release of `hold`, the conductance as the slope over ±10 mV. The release runs again when that voltage lies more than 20 mV from the one the source was taken at. The source holds none of the DAC's capacitance and has no compliance limit, so `vring` is not held below the supply.

The start states are those of the ring bench (`benches/start_states.py`): the release of `hold`, the two latches, the static differential state and three fixed-seed random states, and at band 0 also the slow ramp of `vring`. Each runs with trapezoidal integration for 22 cycles at 50 steps a cycle or more, with no step longer than 100 ps. Runs at one current are told apart by their phase order and by frequency within 5 %. A phase order met at both currents is one mode, and a run that does not reach sustained oscillation is a mode of its own.

| Figure | Meaning |
|---|---|
| `bottom_ma`, `top_ma` | DAC current at the code, at the ring's `vring` |
| `bottom_gout_ms`, `top_gout_ms` | DAC output conductance at the same point |
| `bottom_at_v`, `top_at_v` | `vring` at which both are read |
| `bottom_mhz`, `top_mhz` | frequency after the release of `hold` (0 if the ring stops) |
| `bottom_modes`, `top_modes` | modes at one current |
| `modes` | modes over both currents, judged by `single_mode_extracted` (exactly 1) |
| `minutes` | run time |

The figures below come from the extracted ring core, from `signoff run signoff/ring_core.toml` in the clean-clone `.ci/run` named under Results. Every start state at both currents reached the wanted phase order (ph0 to ph5).

| Corner | Temperature | Band 0 fine 0 | Band 15 fine 1023 | `modes` |
|---|---|---|---|---|
| tt, 1.20 V | -40 °C | 403.9 µA, 28.5 µS, 170.3 MHz | 3.159 mA, 313.2 µS, 818.8 MHz | 1 |
| tt, 1.20 V | 27 °C | 424.6 µA, 24.2 µS, 183.9 MHz | 3.326 mA, 294.6 µS, 830.5 MHz | 1 |
| tt, 1.20 V | 125 °C | 467.5 µA, 20.3 µS, 211.0 MHz | 3.667 mA, 293.6 µS, 847.9 MHz | 1 |
| ss, 1.14 V | -40 °C | 346.1 µA, 29.5 µS, 140.3 MHz | 2.708 mA, 340.8 µS, 703.5 MHz | 1 |
| ss, 1.14 V | 27 °C | 367.9 µA, 25.0 µS, 152.5 MHz | 2.882 mA, 329.8 µS, 721.3 MHz | 1 |
| ss, 1.14 V | 125 °C | 408.4 µA, 21.0 µS, 176.2 MHz | 3.201 mA, 351.1 µS, 747.3 MHz | 1 |
| ff, 1.26 V | -40 °C | 474.8 µA, 28.5 µS, 208.6 MHz | 3.699 mA, 307.6 µS, 953.0 MHz | 1 |
| ff, 1.26 V | 27 °C | 495.1 µA, 24.3 µS, 223.9 MHz | 3.866 mA, 289.7 µS, 956.8 MHz | 1 |
| ff, 1.26 V | 125 °C | 542.4 µA, 20.7 µS, 254.3 MHz | 4.245 mA, 281.1 µS, 962.1 MHz | 1 |

One temperature took 1.6 to 3.3 minutes on one core. Before the layout existed the same bench on the schematic, with its estimated wire loads, gave one mode everywhere, with 643.6 to 871.3 MHz at the top code. As a check of the source, the ring bench's deck with the DAC on transistors and one output buffer, run outside signoff on the schematic at ss, 1.14 V and 27 °C at the top code, gave 2.853 mA at a `vring` of 0.755 V and 660.9 MHz, against 2.887 mA, 0.755 V and 659.7 MHz from the core bench on the same schematic.

The bench was also run, outside signoff, at tt, 1.20 V and 27 °C on a copy of the schematic with the auxiliary inverters at the size of the main ones. It printed `modes = 10`, because no start state oscillated at band 0 and the static differential state stayed still at the top code.
