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

The table below comes from the clean-clone `.ci/run` of commit 1dd15cb. Its Source column says what each figure comes from: the loop model, the RTL, schematics, the ring core's extracted layout with the other blocks as schematics, or the controller's routed layout. The margin is the distance inside the nearer limit. That run passed in 72.0 minutes and 518.3 CPU-minutes, over the 60 minutes and 400 CPU-minutes of the project's row `ci_minutes` (`signoff/pending`). [`doc/signoff.rst`](doc/signoff.rst) names the run behind every other figure and gives the minutes of CI.

<!-- results begin -->

This table is written by benches/results.py from the figures of the clean-clone .ci/run of commit 1dd15cb (8 cores, empty HOME).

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
| bandwidth | 1.2 to 3 MHz | 1.464 MHz | 0.264 | ss_1v14_125c | model | met |
| peaking | ≤ 2 dB | 1.411 dB | 0.589 | ff_1v26_m40c | model | met |
| nstep_phase_error | ≤ 1 ns | 0.0416 ns | 0.9584 | tt_1v20_27c | model | met |
| temperature_ramp | ≤ 0 | 0 | 0 | tt_1v20_27c | model | met |
| jitter | ≤ 12 ps | 4.278 ps | 7.722 | ss_1v14_125c | model | met |
| jitter_stretch | ≤ 8 ps | 4.278 ps | 3.722 | ss_1v14_125c | model | met (stretch) |
| logic_bench | ≤ 0 | 0 | 0 | tt_1v20_27c | RTL | met |
| logic_cases | ≥ 6 | 14 | 8 | tt_1v20_27c | RTL | met |
| reset_test | ≤ 0 | 0 | 0 | tt_1v20_27c | RTL | met |
| flow_violations | ≤ 0 | 0 | 0 | tt_1v20_27c | routed layout | met |
| setup_slack | ≥ 0 ns | 0.9009 ns | 0.9009 | tt_1v20_27c | routed layout | met |
| hold_slack | ≥ 0 ns | 0.0525 ns | 0.0525 | tt_1v20_27c | routed layout | met |
| power_up_reference | ≤ 0 | 0 | 0 | tt_1v20_27c | schematic | met |
| flow_flip_flops | ≤ 900 | 880 | 20 | tt_1v20_27c | routed layout | met |
| flow_die | ≤ 300000 um2 | 253049 um2 | 4.695e+04 | tt_1v20_27c | routed layout | met |
| flow_power | ≤ 1 mW | 2.0161 mW | -1.016 | tt_1v20_27c | routed layout | missed, pending |
| start_modes | 1 | 1 | 0 | tt_1v20_27c sample 1 | ring_core extracted, other blocks schematic | met |
| start_release_order | ≥ 1 | 1 | 0 | tt_1v20_27c sample 1 | ring_core extracted, other blocks schematic | met |
| start_top_frequency | ≥ 600 MHz | 903.358 MHz | 303.4 | tt_1v20_27c sample 3 | ring_core extracted, other blocks schematic | met |
| start_top_frequency_typical | ≥ 600 MHz | 914.415 MHz | 314.4 | tt_1v20_27c | ring_core extracted, other blocks schematic | met |
| prop_linearity | ≤ 20 % | 15.03 % | 4.97 | ff_1v26_m40c temp=125 | ring_core extracted, other blocks schematic | met |
| prop_zero_charge | ≤ 10 fC | 9.71 fC | 0.29 | ff_1v26_m40c temp=-40 | ring_core extracted, other blocks schematic | met |
| prop_gain | 0.44 to 0.88 mA | 0.5251 mA | 0.0851 | tt_1v20_27c temp=-40 | ring_core extracted, other blocks schematic | met |
| prop_gain_cold | 0.44 to 0.88 mA | 0.5251 mA | 0.0851 | tt_1v20_27c temp=-40 | ring_core extracted, other blocks schematic | met |
| range_high_pre_layout | ≥ 600 MHz | 639.046 MHz | 39.05 | ss_1v14_125c temp=-40 | ring_core extracted, other blocks schematic | met |
| nstep_short_period | ≤ 5 % | 2.747 % | 2.253 | ff_1v26_m40c | model | met |
| dvfs_latency | ≤ 3 us | 2.55 us | 0.45 | tt_1v20_27c | driver on RTL | met |
| driver_failures | ≤ 0 | 0 | 0 | tt_1v20_27c | driver on RTL | met |
| gate_runts | ≤ 0 | 0 | 0 | tt_1v20_27c temp=-40 | schematic | met |
| gate_period | ≥ 99.5 % | 99.99 % | 0.49 | tt_1v20_27c temp=125 | schematic | met |
| gate_pulse | ≥ 40 % | 46.77 % | 6.77 | ss_1v14_125c temp=125 | schematic | met |
| gate_pulse_typical | ≥ 40 % | 47.86 % | 7.86 | tt_1v20_27c temp=-40 | schematic | met |
| gate_latency | ≤ 4 | 3 | 1 | tt_1v20_27c temp=-40 | schematic | met |
| gate_low_while_off | ≤ 0 | 0 | 0 | tt_1v20_27c temp=-40 | schematic | met |

<!-- results end -->

## Set-up and use

Two commands do everything on a fresh machine of this kind (ngspice 45, Icarus Verilog, Yosys, Python 3, `signoff` and the IHP SG13G2 kit under `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make lock` | builds the controller and runs the closed loop on transistors at the typical corner, then writes the lock transient to `doc/lock_transient.png` |
| `make test` | builds the controller and runs every test of the project's own measurements, scripts, model and logic |

Both first make a virtual environment in `build/venv` that also sees the machine's own Python packages, and install the project into it in editable form together with the packages that `pyproject.toml` names (numpy, matplotlib, pytest and cocotb). Each clone thus imports its own `model`, `benches` and `tb`, and every target, including the bench commands that `signoff` starts, runs in that environment.

To run a script by hand, activate the environment first with `. build/venv/bin/activate`. The benches run as modules from the project's root, for example `python3 -m benches.replay FOLDER`, and the testbench scripts of `tb/` by their path, for example `python3 tb/reset_test.py`. A clone that has been moved needs `make clean` before its next target.

Other targets: `make ring CORNER=ss_1v14_125c`, `make loop CORNER=...`, `make model CORNER=...`, `make phase-noise` (the model bench at the typical corner, then `doc/phase_noise.png`), `make divider CORNER=...`, `make core CORNER=...` (one bench at one corner), `make start` (the start bench's mismatch samples), `make logic` (the logic bench), `make loop-op` (the closed deck's DC point at the crossing corners), `make replay RUNS="..."` (the loop bench's model comparison again on finished run folders), `make layout` (the ring core's GDS and `doc/ring_core_layout.png`), `make flow` (the controller through the stock OpenROAD flow, `doc/flow.rst`), `make flow-plot` (`doc/controller_layout.png` from that flow), `make rtl-check`, `make behavioural` (the loop on behavioural blocks around the real controller), `make driver` (the C driver's shared library), `make ramp-overlap` (the model's temperature ramp with the bands narrowed to 15 % overlap, on the parameters of the last `make signoff`), `make tuning-plot` (`doc/tuning_curves.png` from the ring bench's curves of the last `make signoff`), `make results RUN="..."` (the results tables of this README and of `doc/datasheet.rst` from the figures of the last `make signoff`, naming the run in words), `make minutes RUN="..."` (the minutes table of [`doc/signoff.rst`](doc/signoff.rst) from the run folders of the last `make signoff`) and `make signoff`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). `make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run` runs it with the tests beside it. [`doc/signoff.rst`](doc/signoff.rst) gives the configurations, the order and priority of their runs, the planted faults and the minutes. Only a run whose last line is SIGNOFF PASS is signed off. Rows and parts not met or not built yet are listed, each with its reason, in `signoff/pending`, which CI prints. A run that ends SIGNOFF OPEN has failed nothing outside that list.

## Documents

| Document | Contents |
|---|---|
| [`doc/datasheet.rst`](doc/datasheet.rst) | pins, registers, modes, start-up, every row with its worst figure, margin and source, area and plots |
| [`doc/signoff.rst`](doc/signoff.rst) | what `make signoff` and `.ci/run` run, in what order and at what priority, the planted faults and their rows, the minutes of every bench run, and the run behind every figure |
| [`doc/controller.rst`](doc/controller.rst) | ports, sequencer, band search, search reruns, word scaling and drift weights, recentring, flags, frequency good and `clk_en`, gains |
| [`doc/gate.rst`](doc/gate.rst) | the clock gate on `clk_out`, its bench and results |
| [`doc/registers.rst`](doc/registers.rst) | register map (also `tb/regmap.py`) |
| [`doc/driver.rst`](doc/driver.rst) | the C bring-up driver (`driver/`, `make driver`), its functions and result codes, and its cocotb bench |
| [`doc/model.rst`](doc/model.rst) | the loop model and its bench |
| [`doc/jitter.rst`](doc/jitter.rst) | the random-jitter estimate by source, and `doc/phase_noise.png` |
| [`doc/characterisation.rst`](doc/characterisation.rst) | block measurements that feed the model at each corner |
| [`doc/prop.rst`](doc/prop.rst) | the proportional path, its charge per compare against PFD error before and after the longer reset, and `doc/prop_transfer.png` |
| [`doc/loop_bench.rst`](doc/loop_bench.rst) | the closed loop on transistors, its timing and the model comparison |
| [`doc/design_review.rst`](doc/design_review.rst) | review findings of the plan, of the ring's change and of the built design, with the test or run that covers each |
| [`doc/ring_core_layout.rst`](doc/ring_core_layout.rst) | floorplan, ports and checks of the drawn ring core |
| [`doc/flow.rst`](doc/flow.rst) | the controller through the stock OpenROAD flow: settings, constraints, figures, and `doc/controller_layout.png` |
| [`doc/crossings.rst`](doc/crossings.rst) | each block's shortest bench at the crossing corners, run outside CI |
| [`doc/failures.rst`](doc/failures.rst), [`doc/attempts.rst`](doc/attempts.rst) | design failures met on the way, and attempts at rows not met at first |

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

## Core bench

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
