#!/usr/bin/env python3
"""Fostile loop on behavioural blocks with the controller RTL in d_cosim."""

import argparse
import pathlib
import sys
import time

import numpy as np

from benches import ctrl_cosim, sim
from benches.behavioural import edge_timing

VDD = 1.2
F_REF = 50e6
PERIOD = 1 / F_REF
FIRST_EDGE = 10e-9
RESET_RELEASE = 25e-9
LOAD_EDGE = FIRST_EDGE + 3 * PERIOD
RING_START = LOAD_EDGE + 3e-9

# oscillator: f = F0 * (I / I0)^kappa, current in fine codes
F0 = 600e6
I0 = 6000.0
KAPPA = 0.8
BAND_STEP = 300.0
BASE = I0 - 15 * BAND_STEP - 500.3
PROP_SEL = 3
ALPHA = 0.15 + 0.05 * PROP_SEL

# The bridges take a digital edge at the first time point past the threshold,
# so the step is held to 10 ps (165 a cycle at 600 MHz) to keep that error
# below the tracking gear's limit cycle.
STEP = 10e-12

LOCK_LIMIT = 50e-12
LOCK_WINDOW = 1e-6


def current(band, code):
    return BASE + BAND_STEP * band + code


def frequency(band, code):
    return F0 * (current(band, code) / I0) ** KAPPA


def code_for(band, target):
    return I0 * (target / F0) ** (1 / KAPPA) - BASE - BAND_STEP * band


def bit_pwl(value, bit, changes):
    """PWL text of one configuration bit: value at start, then (time, value) steps."""
    level = VDD * ((value >> bit) & 1)
    points = ["0 %g" % level]
    for when, new in changes:
        new_level = VDD * ((new >> bit) & 1)
        points.append("%g %g %g %g" % (when, level, when + 100e-12, new_level))
        level = new_level
    return "pwl(%s)" % " ".join(points)


class Case:
    def __init__(self, name, ratio, band, offset, skew, stop, step=None):
        self.name = name
        self.ratio = ratio
        self.band = band
        self.preset = int(round(code_for(band, ratio * F_REF * (1 + offset))))
        self.skew = skew
        self.stop = stop
        self.step = step

    def start_phase(self):
        """Divider phase at ring start that puts the first divider edge skew after a reference edge.

        A late divider sees the pump's UP pulse before its edge, so that stretch runs fast.
        """
        rate = frequency(self.band, self.preset) / self.ratio
        edge = LOAD_EDGE + PERIOD
        travel = rate * (edge + min(self.skew, 0) - RING_START)
        travel += rate * (1 + ALPHA) ** KAPPA * max(self.skew, 0)
        if not 0 < travel < 1:
            raise ValueError("skew %g s cannot be reached from ring start" % self.skew)
        return 1 - travel


CASES = {
    "fast_early": Case("fast_early", 12, 15, +0.001, -2e-9, 3e-6),
    "slow_late": Case("slow_late", 12, 15, -0.001, +2e-9, 3e-6),
    "step_down": Case("step_down", 12, 15, +0.001, -2e-9, 7e-6,
                      step=(3e-6 + 5e-9, 6, 3, +0.003)),
    "step_up": Case("step_up", 6, 3, +0.001, -2e-9, 7e-6,
                    step=(3e-6 + 5e-9, 12, 15, +0.003)),
}


def deck(case, image, folder):
    changes = {"n": [], "band": [], "fine": []}
    if case.step:
        when, ratio, band, offset = case.step
        code = int(round(code_for(band, ratio * F_REF * (1 + offset))))
        changes = {"n": [(when, ratio)], "band": [(when, band)], "fine": [(when, code)]}
    ports = {"vdd": "vdd", "vss": "0", "clk_ref": "ref", "rst_n": "rst_n", "early": "early",
             "up": "up", "dn": "dn", "hold_cfg": "0", "en_cfg": "vdd"}
    sources = []
    for name, width, value in (("n_cfg", 4, case.ratio), ("band_cfg", 4, case.band),
                               ("fine_cfg", 10, case.preset)):
        key = name.split("_")[0]
        for bit in range(width):
            node = "%s%d" % (name, bit)
            ports[node] = node
            sources.append("v%s %s 0 %s" % (node, node, bit_pwl(value, bit, changes[key])))
    for bit in range(3):
        ports["prop_sel_cfg%d" % bit] = "vdd" if (PROP_SEL >> bit) & 1 else "0"
    for name, width in ctrl_cosim.OUTPUTS:
        for bit in range(width):
            node = name if width == 1 else "%s%d" % (name, bit)
            ports[node] = node

    code = " + ".join("%d*v(fine%d)" % (1 << i, i) for i in range(10))
    word = " + ".join("%d*v(word%d)" % (1 << i, i) for i in range(10))
    band = " + ".join("v(band_t%d)" % i for i in range(15))
    ratio = " + ".join("%d*v(nl%d)" % (1 << i, i) for i in range(4))
    select = " + ".join("%d*v(prop_sel%d)" % (1 << i, i) for i in range(3))
    latch = "\n".join("a_nl%d n_d%d div_d null null nl_d%d null ratio_ic%d"
                      % (i, i, i, (case.ratio >> i) & 1) for i in range(4))

    return f"""* behavioural fostile loop, case {case.name}
.param vdd={VDD}
.options method=trap
{ctrl_cosim.subcircuit(image, folder)}
vdd vdd 0 {{vdd}}

* reference with real edges through its source impedance
vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:g} 100p 100p {PERIOD / 2 - 100e-12:g} {PERIOD:g})
rref ref_source ref 50
cref ref 0 20f

vrst rst_n 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + 100e-12:g} {{vdd}})
{chr(10).join(sources)}
{ctrl_cosim.instance("ctrl", ports)}
* decoded words
bcode code 0 v=({code})/{{vdd}}
bword word 0 v=({word})/{{vdd}}
bband band 0 v=({band})/{{vdd}}
bsel sel 0 v=({select})/{{vdd}}
bratio ratio 0 v=({ratio})/{{vdd}}

* current-controlled oscillator, proportional pulses as a fraction of the dac current
vstart start 0 pwl(0 0 {RING_START:g} 0 {RING_START + 10e-12:g} 1)
bfreq freq 0 v=v(start)*(1 - v(hold)/{{vdd}})*{F0:g}*pow(max(({BASE:g} + {BAND_STEP:g}*v(band)
+ + v(code))*(1 + (0.15 + 0.05*v(sel))*(v(up) - v(dn))/{{vdd}}), 1)/{I0:g}, {KAPPA:g})

* divider phase in cycles, ratio taken at each divider edge
bphase 0 phase i=1e-9*v(freq)/max(v(ratio), 1)
cphase phase 0 1n
rphase phase 0 1e15
.ic v(phase)={case.start_phase():.9f}
bdiv div_source 0 v={{vdd}}/2*(1 + tanh(20*sin(2*pi*v(phase))))
rdiv div_source div 1k
cdiv div 0 5f

a_ref [ref] [ref_d] edge_in
a_div [div] [div_d] edge_in
a_n [n0 n1 n2 n3] [n_d0 n_d1 n_d2 n_d3] edge_in
.model edge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
{latch}
a_nl [nl_d0 nl_d1 nl_d2 nl_d3] [nl0 nl1 nl2 nl3] level_out
.model ratio_ic0 d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0
.model ratio_ic1 d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=1

* tristate pfd with delayed reset, bang-bang flop clocked by the divider
a_one one pull_high
.model pull_high d_pullup
a_up one ref_d null pfd_reset up_d null flop
a_dn one div_d null pfd_reset dn_d null flop
a_both [up_d dn_d] both_d reset_and
a_en [pfd_en] [pfd_en_d] edge_in
a_off pfd_en_d off_d gate_not
a_reset [both_d off_d] pfd_reset gate_or
a_bb ref_d div_d null null late_d early_d flop
.model flop d_dff clk_delay=50p set_delay=50p reset_delay=50p rise_delay=1p fall_delay=1p ic=0
.model reset_and d_and rise_delay=100p fall_delay=10p
.model gate_or d_or rise_delay=10p fall_delay=10p
.model gate_not d_inverter rise_delay=10p fall_delay=10p
a_pulses [up_d dn_d early_d] [up dn early] level_out
.model level_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20p t_fall=20p

.control
save phase ref div word code acquire freq ratio
tran {STEP:g} {case.stop:g} 0 {STEP:g}
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(phase) v(ref) v(div) v(word) v(code) v(acquire) v(freq) v(ratio)
.endc
.end
"""


def judge(data, case):
    t = data["time"]
    reference = edge_timing.rising_crossings(t, data["v(ref)"], VDD / 2)
    divider = edge_timing.rising_crossings(t, data["v(div)"], VDD / 2)
    errors = edge_timing.phase_errors(reference, divider, PERIOD)
    start = case.step[0] if case.step else RING_START
    after = reference > start
    window = reference > t[-1] - LOCK_WINDOW
    settled = edge_timing.settling_time(reference[after], errors[after], LOCK_LIMIT)

    # gear change: first tracking sample after the acquisition that the start or step began
    acquire = data["v(acquire)"] > VDD / 2
    began = np.nonzero(acquire & (t > start))[0]
    tracking = np.nonzero(~acquire & (t > t[began[0]]))[0] if len(began) else []

    words = data["v(word)"][t > t[-1] - LOCK_WINDOW]
    locked = (np.all(np.abs(errors[window]) <= LOCK_LIMIT) and not acquire[-1]
              and words.max() - words.min() <= 2)
    figures = {
        "locked": int(bool(locked)),
        "lock_time_us": (settled - start) * 1e6 if settled is not None else float("nan"),
        "tracking_from_us": (t[tracking[0]] - start) * 1e6 if len(tracking) else float("nan"),
        "first_phase_error_ps": errors[after][np.isfinite(errors[after])][0] * 1e12,
        "largest_phase_error_ps": np.nanmax(np.abs(errors[after])) * 1e12,
        "last_phase_error_ps": abs(errors[-1]) * 1e12,
        "window_phase_error_ps": np.nanmax(np.abs(errors[window])) * 1e12,
        "final_word": words[-1],
        "final_frequency_mhz": data["v(freq)"][-1] / 1e6,
    }
    return figures, reference, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=sorted(CASES))
    parser.add_argument("--dir", default="build/behavioural")
    args = parser.parse_args()
    case = CASES[args.case]
    folder = pathlib.Path(args.dir) / case.name
    try:
        image = ctrl_cosim.vvp_image()
        began = time.perf_counter()
        sim.run_deck(deck(case, image, folder), folder, "loop")
        elapsed = time.perf_counter() - began
        data = sim.read_wrdata(folder / "loop.txt")
        figures, reference, errors = judge(data, case)
    except (ctrl_cosim.CosimError, sim.SimError, edge_timing.MeasureError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    np.savetxt(folder / "phase_error.txt", np.column_stack([reference, errors]),
               header="ref_edge_s phase_error_s")
    print("preset_word = %d" % case.preset)
    for name, value in figures.items():
        print("%s = %s" % (name, value if isinstance(value, int) else "%.4g" % value))
    print("run_time_s = %.1f" % elapsed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
