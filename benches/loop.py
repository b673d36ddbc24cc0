"""Closed loop at N = 12 in two runs: the settling run on the loop model fitted at the corner,
from the corner's own tuning preset and a phase error until lock, then the transistor run,
started in lock from the settling run's integral state, held in lock and given a reference
frequency step that the loop model replays."""

import concurrent.futures
import importlib
import json
import os
import pathlib
import string
import subprocess
import sys
import time

import numpy as np

from benches import cores, ctrl_cosim, measure, sim

DECKS = sim.ROOT / "benches" / "decks"
DIVIDER_STATE = DECKS / "divider_state.txt"

N = 12
F_REF = 50e6
PERIOD = 1 / F_REF
F_TARGET = N * F_REF
PROP_SEL = 3
STEP = 1 / F_TARGET / 50
EDGE = 200e-12
LOGIC_EDGE = 80e-12
BAND_CODES = 768
TOP_CODE = 15 * BAND_CODES + 1023

# tuning runs: idle, then UP pulses as in lock, then UP held on
TUNE_RELEASE = 2e-9
TUNE_FROM = 16e-9
TUNE_UNTIL = 44e-9
PULSES = (46e-9, 56e-9)
PULSE_WIDTH = 0.5e-9
PULSE_SETTLE = 6e-9
UP_ON = 68e-9
UP_FROM = 74e-9
TUNE_STOP = 88e-9
TUNE_RUNS = 6
TUNE_CODES = 2.0
TUNE_START = (7 * BAND_CODES + 512, 10 * BAND_CODES + 512)

# ramp run: the fine word stepped up one code a reference period, as the integral moves it
RAMP_FROM = 16e-9
RAMP_CODES = 24
RAMP_SKIP = 2

# transfer run: compares at set offsets of the divider edge from the reference source's,
# one a reference period, after the idle window of the tuning runs
TRANSFER_FROM = 50e-9
TRANSFER_OFFSETS = (-200e-12, -100e-12, -50e-12, 0.0, 50e-12, 100e-12, 130e-12, 160e-12,
                    190e-12, 220e-12, 250e-12, 280e-12, 320e-12, 370e-12, 450e-12, 550e-12,
                    700e-12, 850e-12)
TRANSFER_HIGH = 10e-9

# drift run: the preset code held with UP off past the transistor run's last cycle, because
# the ring at a fixed code keeps speeding up for microseconds after release
SETTLE_STOP = 1.3e-6

# closed run
REF_START = 2e-9
RST_FALL = 1e-12
RST_RELEASE = 1e-9
HOLD_OFF = 10e-9
RELEASE_EDGE = REF_START + 2 * PERIOD
REF_SHIFT_AT = RELEASE_EDGE + 2e-9
ENABLE_AT = RELEASE_EDGE + 17e-9
WORD_BITS = 10

# Settling run, on the loop model: from the tuning preset with the divider edge PHASE_OFFSET
# ahead of the reference, the integral path must leave its acquisition gear within
# ACQUIRE_CYCLES compared cycles. The reference-cycle model of the integral path
# (benches/behavioural/gear_model.py) leaves it 44 to 111 cycles after a 3.3 ns start at
# N = 12, and at most 136 cycles over its whole sweep, and is then within 150 ps in 8
# cycles. Lock is judged over the LOCK_CYCLES that follow SETTLE_CYCLES more.
PHASE_OFFSET = 3e-9
ACQUIRE_CYCLES = 150
SETTLE_CYCLES = 16
LOCK_CYCLES = 20

# Transistor run: started in lock from the settling run's word, fraction and tracking gear,
# with the reference source's crossing aimed at the predicted divider edge. The prediction
# from the tuning run lands within START_BOUND, and TRACK_CYCLES compared cycles, about two
# of the loop's time constants, pass before the lock window.
TRACK_CYCLES = 12
START_BOUND = 0.5e-9
LOCK_BOUND = 150e-12
LOCK_TOL = 5e-4

# the controller's hold reaches mid-swing this long after the reference source's edge starts
HOLD_DELAY = 0.40e-9

# the transistor run's release of hold lies this long after the tuning, ramp and drift runs'
RELEASE_LAG = RELEASE_EDGE + HOLD_DELAY - (TUNE_RELEASE + LOGIC_EDGE / 2)

# the divider state at the dc point is the one just after a div edge, with the clock low,
# so its next rising edge comes on the twelfth clock edge, about this long after it
FIRST_COUNT = 12
DIVIDER_DELAY = 0.25e-9

# frequency step
STEP_PPM = 5000.0
STEP_CYCLES = 25

# the model replays the closed run from this many cycles ahead of the lock window
REPLAY_LEAD = 10

MISMATCH_SEEDS = tuple(range(1, 17))
# side runs and mismatch samples at once, three and two on 8 cores
SIDE_SHARE = 0.375
MISMATCH_SHARE = 0.25
METASTABLE = 1e-12
RING_SPACING = 1e-3


class Stopwatch:
    """Wall and processor minutes of one part, the processor time including ngspice."""

    def __init__(self):
        self.wall, self.cpu = time.time(), self.processor()

    @staticmethod
    def processor():
        times = os.times()
        return times.user + times.system + times.children_user + times.children_system

    def minutes(self):
        return (time.time() - self.wall) / 60, (self.processor() - self.cpu) / 60


def split_code(code):
    band = min(15, max(0, int(round((code - 512) / BAND_CODES))))
    return band, min(1023, max(0, code - BAND_CODES * band))


def reference_rises(stop, shift=0.0, step_edge=None, step_ppm=0.0):
    """Rising edges of the reference source: edges after REF_SHIFT_AT move by shift, and
    from edge step_edge on each period is shorter by the factor 1 + step_ppm / 1e6."""
    rises = []
    at = REF_START
    index = 0
    while at < stop:
        rises.append(at)
        period = PERIOD
        if step_edge is not None and index + 1 >= step_edge:
            period = PERIOD / (1 + step_ppm * 1e-6)
        following = at + period
        if at <= REF_SHIFT_AT < following:
            following += shift
        at = following
        index += 1
    return np.array(rises)


def ref_pwl(vdd, rises):
    """Reference from a 50 ohm source with 200 ps edges and half-period high time."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd),
                   (rise + PERIOD / 2 + EDGE, 0.0)]
    return " ".join("%.6g %.6g" % point for point in points)


def reset_pwl(vdd):
    """Reset high at the DC point and pulsed low at once.

    The controller's bridges read zero at the DC point and its outputs follow its
    flops only after an event, so an early falling edge of rst_n puts the reset
    values on the code nodes within a fraction of a nanosecond.
    """
    return "0 %g %.6g %g %.6g 0 %.6g 0 %.6g %g" % (vdd, RST_FALL, vdd, RST_FALL + 10e-12,
                                                  RST_RELEASE, RST_RELEASE + 100e-12, vdd)


def up_pwl(vdd, inverted=False):
    """UP pulses of PULSE_WIDTH at PULSES, then UP on from UP_ON, with the logic's edges."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    points = [(0.0, low)]
    for start in PULSES:
        points += [(start, low), (start + LOGIC_EDGE, high), (start + PULSE_WIDTH, high),
                   (start + PULSE_WIDTH + LOGIC_EDGE, low)]
    points += [(UP_ON, low), (UP_ON + LOGIC_EDGE, high)]
    return " ".join("%.6g %g" % point for point in points)


def step_pwl(at, vdd, falling=False):
    low, high = (vdd, 0.0) if falling else (0.0, vdd)
    return "0 %g %.6g %g %.6g %g" % (low, at, low, at + 100e-12, high)


def config_sources(band, fine, vdd):
    values = {"band_cfg": (band, 4), "fine_cfg": (fine, 10), "n_cfg": (N, 4),
              "prop_sel_cfg": (PROP_SEL, 3)}
    lines = []
    for name, (value, width) in values.items():
        for bit in range(width):
            level = vdd if (value >> bit) & 1 else 0.0
            lines.append("v%s%d %s%d 0 %g" % (name, bit, name, bit, level))
    lines.append("vhold_cfg hold_cfg 0 pwl(%s)" % step_pwl(HOLD_OFF, vdd, falling=True))
    return "\n".join(lines)


def code_levels(band, fine):
    levels = [("band_t%d" % k, k < band) for k in range(15)]
    levels += [("fine%d" % k, (fine >> k) & 1) for k in range(10)]
    levels += [("n%d" % k, (N >> k) & 1) for k in range(4)]
    levels += [("prop_sel%d" % k, (PROP_SEL >> k) & 1) for k in range(3)]
    return levels


def code_sources(band, fine, vdd):
    """The logic's outputs at a fixed code, through the same 1 kohm as its drivers."""
    return "\n".join("v%s %s_drive 0 %g\nr%s %s_drive %s 1k" % (name, name, vdd if on else 0.0,
                                                                 name, name, name)
                     for name, on in code_levels(band, fine))


def ramp_sources(band, start, vdd):
    """The logic's outputs at band and fine word start, the word raised by one code each
    reference period from RAMP_FROM for RAMP_CODES periods, through 1 kohm."""
    lines = []
    for name, on in code_levels(band, start):
        if not name.startswith("fine"):
            lines.append("v%s %s_drive 0 %g\nr%s %s_drive %s 1k" % (name, name, vdd if on else 0.0,
                                                                    name, name, name))
    for bit in range(WORD_BITS):
        level = vdd * ((start >> bit) & 1)
        points = [(0.0, level)]
        for k in range(1, RAMP_CODES + 1):
            following = vdd * (((start + k) >> bit) & 1)
            if following != level:
                at = RAMP_FROM + (k - 1) * PERIOD
                points += [(at, level), (at + LOGIC_EDGE, following)]
                level = following
        wave = " ".join("%.6g %g" % point for point in points)
        lines.append("vfine%d fine%d_drive 0 pwl(%s)\nrfine%d fine%d_drive fine%d 1k"
                     % (bit, bit, wave, bit, bit, bit))
    return "\n".join(lines)


def ramp_start(fine):
    """First code of the ramp, centred on fine and kept inside the fine range."""
    return min(max(fine - RAMP_CODES // 2, 0), 1023 - RAMP_CODES)


def ramp_rate(edges, start):
    """Hz per code of the ring while the fine word steps up a code a reference period.

    The frequency of each period is taken over the clock edges inside it, and a line
    through the periods after the first RAMP_SKIP gives the slope against the code.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) \
            or np.any(np.diff(edges) <= 0):
        raise sim.SimError("the ramp run's clock edges are missing or garbled")
    codes, rates = [], []
    for k in range(RAMP_SKIP, RAMP_CODES):
        begin = RAMP_FROM + k * PERIOD
        inside = edges[(edges >= begin) & (edges < begin + PERIOD)]
        if inside.size < 3:
            raise sim.SimError("ring stopped in period %d of the ramp" % k)
        codes.append(start + k + 1)
        rates.append((inside.size - 1) / (inside[-1] - inside[0]))
    if len(codes) < 2:
        raise sim.SimError("the ramp holds fewer than two periods")
    slope = float(np.polyfit(codes, rates, 1)[0])
    if not slope > 0:
        raise sim.SimError("frequency does not rise along the ramp")
    return slope


def transfer_times():
    """Reference source rises of the transfer run and the divider rises that follow them."""
    rises = TRANSFER_FROM + PERIOD * np.arange(len(TRANSFER_OFFSETS))
    return rises, rises + np.array(TRANSFER_OFFSETS)


def pulse_pwl(rises, edge, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + TRANSFER_HIGH, vdd),
                   (rise + TRANSFER_HIGH + edge, 0.0)]
    return " ".join("%.6g %g" % point for point in points)


def transfer_points(wave, vdd):
    """Shift of the divider edge that each compare gives against the PFD error it saw.

    The error is the divider's crossing less the buffered reference's, as the closed run
    measures it. The shift is the ring's phase gained over the compare, read against the
    idle edges between PULSE_SETTLE after it and the next compare, in seconds of ring
    time, positive when the ring gained (the next divider edge earlier).
    """
    t = wave["time"]
    half = vdd / 2
    out = measure.crossings(t, wave["v(clk_out)"], half, "rise")
    ref = measure.crossings(t, wave["v(clk_ref)"], half, "rise")
    div = measure.crossings(t, wave["v(div)"], half, "rise")
    count = len(TRANSFER_OFFSETS)
    if ref.size != count or div.size != count:
        raise sim.SimError("transfer run has %d reference and %d divider edges for %d compares"
                           % (ref.size, div.size, count))
    idle = out[(out >= TUNE_FROM) & (out <= TUNE_UNTIL)]
    if idle.size < 10:
        raise sim.SimError("ring did not run before the first compare")
    period, offset = np.polyfit(np.arange(idle.size), idle, 1)
    rises, _ = transfer_times()
    ends = list(rises[1:]) + [rises[-1] + PERIOD]
    phases = [0.0]
    for start, end in zip(rises, ends):
        after = out[(out >= start + PULSE_SETTLE) & (out < end)]
        if after.size < 3:
            raise sim.SimError("too few clock edges after the compare at %.4g s" % start)
        lag = (after - offset) / period
        phases.append(float(np.angle(np.mean(np.exp(-2j * np.pi * lag)))) / (2 * np.pi))
    gained = (np.diff(phases) + 0.5) % 1.0 - 0.5
    errors = div - ref
    order = np.argsort(errors)
    return {"error": [float(errors[k]) for k in order],
            "shift": [float(gained[k] * period) for k in order]}


def print_tuning(ramp, transfer):
    """The ramp run's Hz per code and the transfer run's shift at zero and far from it."""
    print("ramp_khz_per_code = %.2f" % (ramp["hz_per_code"] / 1e3))
    print("transfer_zero_ps = %.2f" % (np.interp(0.0, transfer["error"], transfer["shift"]) * 1e12))
    print("transfer_far_gain = %.3f" % (transfer["shift"][-1] / transfer["error"][-1]))


def preset_ic(band, fine, vdd):
    """The controller's reset outputs at the DC point, where its bridges still read zero."""
    levels = code_levels(band, fine) + [("hold", 1), ("holdb", 0), ("pfd_en", 0)]
    return "\n".join(".ic v(%s)=%g" % (name, vdd if on else 0.0) for name, on in levels)


def outbuf_state(vdd, prefix):
    """Output buffer with its clock low, the state in which the divider state was taken."""
    levels = [("y0", 1), ("y3", 0), ("z0", 0), ("z3", 1)]
    lines = [".ic v(%s%s)=%g" % (prefix, name, vdd * level) for name, level in levels]
    lines += [".ic v(clk_out)=0", ".ic v(%sclk_vco)=0" % ("xtop." if prefix else "")]
    return "\n".join(lines)


def divider_state(vdd, path=DIVIDER_STATE):
    """Initial conditions of every divider node, stored as fractions of the supply."""
    lines = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        parts = line.split()
        try:
            node, fraction = parts
            fraction = float(fraction)
        except ValueError:
            raise sim.SimError("%s line %d is not 'node fraction'" % (path, number)) from None
        if not 0.0 <= fraction <= 1.0:
            raise sim.SimError("%s line %d: fraction %g outside 0 to 1" % (path, number, fraction))
        lines.append(".ic v(xtop.xdiv.%s)=%.4g" % (node, fraction * vdd))
    if not lines:
        raise sim.SimError("%s is empty" % path)
    return "\n".join(lines)


def ctrl_instance():
    nodes = {port: port for port in
             ["vdd", "vss"] + ctrl_cosim.bits(ctrl_cosim.INPUTS, "lsb")
             + ctrl_cosim.bits(ctrl_cosim.OUTPUTS, "lsb")}
    return ctrl_cosim.instance("ctrl", nodes)


def window_mean(t, values, start, stop):
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise sim.SimError("no samples between %.3g and %.3g s" % (start, stop))
    return float(np.trapezoid(values[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


class Loop:
    def __init__(self, corner, folder=None):
        self.corner = corner
        self.folder = pathlib.Path(folder) if folder is not None else corner.folder
        self.runs = 0
        self.points = []

    def controller(self, band, fine, fraction):
        """The controller with the settled state as its reset state, in its tracking gear,
        so the DC point has the settled word."""
        bits = required("model.integral").FRACTION
        if not (isinstance(fraction, (int, np.integer)) and 0 <= fraction < 1 << bits):
            raise sim.SimError("fraction %r is not a whole number of 2^-%d codes"
                               % (fraction, bits))
        image = self.folder / "ctrl.vvp"
        sources = [str(path) for path in ctrl_cosim.rtl_sources()]
        if not sources:
            raise sim.SimError("no RTL found")
        command = ["iverilog", "-g2012", "-s", "fostile_ctrl", "-o", str(image),
                   "-P", "fostile_ctrl.BAND_RESET=%d" % band,
                   "-P", "fostile_ctrl.FINE_RESET=%d" % fine,
                   "-P", "fostile_ctrl.FRACTION_RESET=%d" % fraction,
                   "-P", "fostile_ctrl.START_TRACKING=1"] + sources
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise sim.SimError("controller build failed: %s" % done.stderr.strip())
        include = self.folder / "ctrl.inc"
        include.write_text(ctrl_cosim.subcircuit(image, self.folder / "closed"))
        return include

    def open_loop(self, code, idle_only=False):
        """Ring at a fixed code after release of hold, then with UP held on; with idle_only the
        run stops at the first UP pulse and gives the idle frequency alone."""
        if self.runs >= TUNE_RUNS:
            raise sim.SimError("tuning search needed more than %d runs" % TUNE_RUNS)
        self.runs += 1
        band, fine = split_code(code)
        name = "tune%02d" % self.runs
        vdd = self.corner.vdd
        deck = string.Template((DECKS / "loop_tune.sp").read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, vdd="%g" % vdd,
            codes=code_sources(band, fine, vdd), state=outbuf_state(vdd, "xout."),
            release="%.6g" % TUNE_RELEASE, release_end="%.6g" % (TUNE_RELEASE + LOGIC_EDGE),
            up_wave=up_pwl(vdd), upb_wave=up_pwl(vdd, inverted=True),
            step="%.4g" % STEP, stop="%.6g" % (PULSES[0] if idle_only else TUNE_STOP))
        folder = self.folder / name
        sim.run_deck(deck, folder, name)
        wave = sim.read_wrdata(folder / "tune.txt")
        point = idle_point(wave, vdd) if idle_only else tuning_point(wave, vdd)
        point.update(code=code, band=band, fine=fine)
        self.points.append(point)
        return point

    def ramp(self, band, fine):
        """Hz per code with the fine word ramped through fine at the preset band."""
        start = ramp_start(fine)
        vdd = self.corner.vdd
        stop = RAMP_FROM + RAMP_CODES * PERIOD
        deck = string.Template((DECKS / "loop_tune.sp").read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, vdd="%g" % vdd,
            codes=ramp_sources(band, start, vdd), state=outbuf_state(vdd, "xout."),
            release="%.6g" % TUNE_RELEASE, release_end="%.6g" % (TUNE_RELEASE + LOGIC_EDGE),
            up_wave="0 0 %.6g 0" % stop,
            upb_wave="0 %g %.6g %g" % (vdd, stop, vdd), step="%.4g" % STEP, stop="%.6g" % stop)
        folder = self.folder / "ramp"
        sim.run_deck(deck, folder, "ramp")
        wave = sim.read_wrdata(folder / "tune.txt")
        edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
        return {"band": band, "code_from": start, "code_to": start + RAMP_CODES,
                "hz_per_code": ramp_rate(edges, start)}

    def transfer(self, band, fine):
        """Divider-edge shift per compare against PFD error at the preset code."""
        vdd = self.corner.vdd
        rises, divs = transfer_times()
        stop = rises[-1] + PERIOD
        deck = string.Template((DECKS / "loop_transfer.sp").read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, vdd="%g" % vdd,
            codes=code_sources(band, fine, vdd), state=outbuf_state(vdd, "xout."),
            release="%.6g" % TUNE_RELEASE, release_end="%.6g" % (TUNE_RELEASE + LOGIC_EDGE),
            ref_wave=pulse_pwl(rises, EDGE, vdd), div_wave=pulse_pwl(divs, LOGIC_EDGE, vdd),
            step="%.4g" % STEP, stop="%.6g" % stop)
        folder = self.folder / "transfer"
        sim.run_deck(deck, folder, "transfer")
        return dict(transfer_points(sim.read_wrdata(folder / "transfer.txt"), vdd),
                    prop_sel=PROP_SEL)

    def settle(self, band, fine):
        """Clock edges of the ring at the preset code for SETTLE_STOP: the drift run."""
        folder = self.folder / "settle"
        sim.run_deck(settle_deck(self.corner.header, self.corner.netlist, self.corner.vdd,
                                 band, fine), folder, "settle")
        wave = sim.read_wrdata(folder / "tune.txt")
        return measure.crossings(wave["time"], wave["v(clk_out)"], self.corner.vdd / 2, "rise")

    def preset(self, idle_only=False):
        """Code nearest 600 MHz, by secant steps over the whole code."""
        for code in TUNE_START:
            self.open_loop(code, idle_only)
        while True:
            first, last = self.points[-2], self.points[-1]
            if last["f"] == first["f"]:
                raise sim.SimError("frequency does not move with the code near %d"
                                   % last["code"])
            per_code = (last["f"] - first["f"]) / (last["code"] - first["code"])
            if abs(F_TARGET - last["f"]) <= TUNE_CODES * abs(per_code):
                return last
            code = int(round(last["code"] + (F_TARGET - last["f"]) / per_code))
            code = min(TOP_CODE, max(0, code))
            if code == last["code"]:
                return last
            self.open_loop(code, idle_only)

    def closed(self, band, fine, fraction, rises, stop):
        vdd = self.corner.vdd
        state = divider_state(vdd) + "\n" + outbuf_state(vdd, "xtop.xout.")
        deck = string.Template((DECKS / "loop.sp").read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, root=sim.ROOT,
            ctrl=self.controller(band, fine, fraction), ctrl_instance=ctrl_instance(),
            config=config_sources(band, fine, vdd), preset=preset_ic(band, fine, vdd),
            state=state, rst_pwl=reset_pwl(vdd),
            en_pwl=step_pwl(ENABLE_AT, vdd), ref_edges=ref_pwl(vdd, rises),
            step="%.4g" % STEP, stop="%.6g" % stop)
        folder = self.folder / "closed"
        sim.run_deck(deck, folder, "closed")
        return sim.read_wrdata(folder / "waves.txt")


def idle_edges(wave, vdd):
    out = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
    return out, out[(out >= TUNE_FROM) & (out <= TUNE_UNTIL)]


def idle_point(wave, vdd):
    """Frequency of a tuning run that stops before the UP pulses."""
    _, settled = idle_edges(wave, vdd)
    if len(settled) < 10:
        raise sim.SimError("ring did not run through the tuning run")
    return {"f": measure.frequency(settled)}


def tuning_point(wave, vdd):
    """Frequency, ring current and voltage of one tuning run, and the step that UP gives."""
    t = wave["time"]
    out, settled = idle_edges(wave, vdd)
    lifted = out[(out >= UP_FROM) & (out <= TUNE_STOP)]
    if len(settled) < 10 or len(lifted) < 5:
        raise sim.SimError("ring did not run through the tuning run")
    f = measure.frequency(settled)
    i_dac = window_mean(t, wave["i(vidac)"], settled[0], settled[-1])
    i_idle = window_mean(t, wave["i(viprop)"], settled[0], settled[-1])
    i_up = window_mean(t, wave["i(viprop)"], lifted[0], lifted[-1])
    # phase gained from each UP pulse against the idle edges, in cycles per second of pulse
    index = np.arange(settled.size)
    slope, offset = np.polyfit(index, settled, 1)
    gains = []
    for start, end in zip(PULSES, PULSES[1:] + (UP_ON,)):
        after = out[(out >= start + PULSE_SETTLE) & (out < end)]
        if after.size < 2:
            raise sim.SimError("too few clock edges after the UP pulse at %.3g s" % start)
        count = np.round((after - offset) / slope)
        gains.append(float(np.mean(count - (after - offset) / slope)))
    steps = np.diff([0.0] + gains)
    return {"f": f, "i_dac": i_dac, "i_ring": i_dac + i_idle,
            "ki_ip_pulsed": float(np.mean(steps)) / PULSE_WIDTH,
            "v_ring": window_mean(t, wave["v(vring)"], settled[0], settled[-1]),
            "v_up": window_mean(t, wave["v(vring)"], lifted[0], lifted[-1]),
            "f_up": measure.frequency(lifted), "i_prop": i_up - i_idle,
            "release_edges": out[out > TUNE_RELEASE]}


def predicted_div(point, count):
    """Divider edges in the closed run, from the tuning run at the preset code.

    The closed run releases hold HOLD_DELAY after the reference edge at RELEASE_EDGE,
    the tuning run at TUNE_RELEASE. Edges past the tuning run are extended at its
    frequency.
    """
    edges = np.asarray(point["release_edges"], dtype=float)
    if edges.size < FIRST_COUNT:
        raise sim.SimError("tuning run has %d clock edges after release" % edges.size)
    offset = RELEASE_LAG
    first = edges[FIRST_COUNT - 1] + offset + DIVIDER_DELAY
    return first + np.arange(count) * N / point["f"]


def reference_shift(div, wanted):
    """Delay of the reference edges after REF_SHIFT_AT that puts the reference source's
    crossing, EDGE / 2 after its edge starts, on the predicted divider edge nearest
    `wanted`."""
    after = div[div > REF_SHIFT_AT]
    if after.size < 1:
        raise sim.SimError("no predicted divider edge after the shift point")
    nearest = after[np.argmin(np.abs(after - wanted))]
    return (nearest - EDGE / 2 - REF_START) % PERIOD


def run_plan(div, f):
    """Shift, reference edges, step edge and stop time of the transistor run."""
    first_fall = ENABLE_AT + PERIOD / 2
    shift = reference_shift(div, first_fall + PERIOD / 2)
    probe = reference_rises(ENABLE_AT + 3 * PERIOD, shift)
    falls = probe + PERIOD / 2
    enabled = falls[falls > ENABLE_AT][0]
    first = int(np.flatnonzero(probe > enabled)[0])
    before_step = TRACK_CYCLES + LOCK_CYCLES
    step_edge = first + before_step
    horizon = probe[first] + (before_step + STEP_CYCLES + 2) * PERIOD
    rises = reference_rises(horizon, shift, step_edge, STEP_PPM)
    stop = rises[step_edge + STEP_CYCLES - 1] + PERIOD / 2
    return shift, rises[rises < stop], step_edge, stop


def gears(t, acquire, ref, vdd):
    """1 for each reference cycle in the acquisition gear, 0 in the tracking gear.

    The gear is read a quarter period after each rising reference edge, clear of the
    controller's output edge that follows the rising edge by its logic delay.
    """
    t = np.asarray(t, dtype=float)
    acquire = np.asarray(acquire, dtype=float)
    ref = np.asarray(ref, dtype=float)
    if t.size < 2 or acquire.shape != t.shape or not np.all(np.isfinite(acquire)):
        raise sim.SimError("the acquire wave is missing or garbled")
    at = ref + PERIOD / 4
    if at.size == 0 or at[0] < t[0] or at[-1] > t[-1]:
        raise sim.SimError("the acquire wave does not cover the reference edges")
    return (np.interp(at, t, acquire) > vdd / 2).astype(int)


def gear_change(cycles, first, stop):
    """Cycle, counted from first, from which the gear stays tracking up to stop, or None
    when the controller is in its acquisition gear at stop - 1."""
    cycles = np.asarray(cycles)
    if not 0 <= first < stop <= cycles.size:
        raise sim.SimError("gear read over cycles %d to %d of %d" % (first, stop, cycles.size))
    span = cycles[first:stop]
    if not np.all((span == 0) | (span == 1)):
        raise sim.SimError("gear values other than 0 and 1")
    if span[-1]:
        return None
    acquiring = np.flatnonzero(span)
    return int(acquiring[-1] + 1) if acquiring.size else 0


def word_at(t, wave, at, vdd):
    """The controller's integral word at time at, from its bits."""
    word = 0
    for bit in range(WORD_BITS):
        level = np.interp(at, t, wave["v(word%d)" % bit])
        if not np.isfinite(level):
            raise sim.SimError("word bit %d is not a number at %.3g s" % (bit, at))
        word |= int(level > vdd / 2) << bit
    return word


def replay_inputs(wave, ref, first, stop, vdd):
    """Detector output at each rising reference edge up to stop, whether the integral runs
    there, and the controller's word a quarter period after it."""
    t = wave["time"]
    early = np.asarray(wave["v(early)"], dtype=float)
    if early.shape != t.shape or not np.all(np.isfinite(early)):
        raise sim.SimError("the early wave is missing or garbled")
    ref = np.asarray(ref, dtype=float)
    if not 0 <= first < stop <= ref.size or ref[stop - 1] + PERIOD / 4 > t[-1]:
        raise sim.SimError("replay over edges %d to %d of %d" % (first, stop, ref.size))
    decisions = (np.interp(ref[:stop], t, early) > vdd / 2).astype(int)
    running = np.arange(stop) >= first
    words = [word_at(t, wave, at + PERIOD / 4, vdd) for at in ref[:stop]]
    return decisions, running, words


def model_step(compare, params, band, fine, figures, replay):
    """The model's response to the step, replayed from REPLAY_LEAD cycles before the lock
    window with the integral state that the controller's own decisions give there."""
    lead = LOCK_CYCLES + REPLAY_LEAD
    start = replay["step_edge"] - lead
    decisions, running, words = replay["early"], replay["run"], replay["words"]
    if not figures["first"] < start <= len(decisions) - lead:
        raise sim.SimError("the replay would start at edge %d, before the first compared edge"
                           % start)
    path = compare.replay_integral(N, fine, decisions[:start], running[:start], words[:start],
                                   fraction=replay.get("fraction", 0),
                                   tracking=bool(replay.get("tracking", 0)))
    state = {"edge": start, "error": float(replay["errors"][start]), "word": path.word,
             "fraction": path.accumulator & compare.FRACTION_MASK,
             "acquire": int(path.acquire), "code": path.code, "early": int(decisions[start])}
    errors = compare.replay_step(params, band, path, state["code"], state["early"],
                                 state["error"], n=N, prop_sel=PROP_SEL, step_ppm=STEP_PPM,
                                 lead=lead, cycles=STEP_CYCLES)
    response = compare.replayed_response(errors, lead, LOCK_CYCLES, STEP_CYCLES)
    return response, errors, state


def settle_deck(header, netlist, vdd, band, fine):
    return string.Template((DECKS / "loop_tune.sp").read_text()).substitute(
        header=header, netlist=netlist, vdd="%g" % vdd, codes=code_sources(band, fine, vdd),
        state=outbuf_state(vdd, "xout."), release="%.6g" % TUNE_RELEASE,
        release_end="%.6g" % (TUNE_RELEASE + LOGIC_EDGE),
        up_wave="0 0 %.6g 0" % SETTLE_STOP, upb_wave="0 %g %.6g %g" % (vdd, SETTLE_STOP, vdd),
        step="%.4g" % STEP, stop="%.6g" % SETTLE_STOP)


def settle_factor(edges, start, stop):
    """Ring frequency at a fixed code over the transistor run's reference edges start to
    stop, over the one in the tuning runs' window, from the drift run, which is released
    as the tuning runs are.

    The transistor run releases hold at RELEASE_EDGE + HOLD_DELAY, so its edges lie this
    long after release; the reference shift of up to a period is left out.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)) \
            or np.any(np.diff(edges) <= 0):
        raise sim.SimError("the drift run's clock edges are missing or garbled")
    if not 0 <= start < stop:
        raise sim.SimError("drift read over reference edges %r to %r" % (start, stop))
    lag = REF_START - RELEASE_LAG
    begin, end = lag + start * PERIOD, lag + stop * PERIOD
    if end > edges[-1]:
        raise sim.SimError("the drift run ends at %.3g s, before edge %d at %.3g s"
                           % (edges[-1], stop, end))
    late = edges[(edges >= begin) & (edges <= end)]
    early = edges[(edges >= TUNE_FROM) & (edges <= TUNE_UNTIL)]
    if late.size < 10 or early.size < 10:
        raise sim.SimError("ring did not run through the drift run")
    return measure.frequency(late) / measure.frequency(early)


def save_replay(path, band, fine, replay):
    """What the model needs to replay the transistor run, for reruns of the model alone:
    the controller's reset word fine, its fraction and gear, and the run's edges."""
    record = {"band": band, "fine": fine, "step_edge": int(replay["step_edge"]),
              "fraction": int(replay.get("fraction", 0)),
              "tracking": int(replay.get("tracking", 0)),
              "early": [int(value) for value in replay["early"]],
              "run": [int(value) for value in replay["run"]],
              "words": [int(value) for value in replay["words"]],
              "errors": [None if not np.isfinite(value) else float(value)
                         for value in replay["errors"]]}
    pathlib.Path(path).write_text(json.dumps(record) + "\n")


def load_replay(path):
    """The record of save_replay, checked."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise sim.SimError("no replay record %s" % path)
    try:
        record = json.loads(path.read_text())
        replay = {"band": int(record["band"]), "fine": int(record["fine"]),
                  "step_edge": int(record["step_edge"]),
                  "fraction": int(record.get("fraction", 0)),
                  "tracking": int(record.get("tracking", 0))}
        if replay["tracking"] not in (0, 1) \
                or not 0 <= replay["fraction"] < 1 << required("model.integral").FRACTION:
            raise ValueError("tracking %r, fraction %r" % (replay["tracking"],
                                                           replay["fraction"]))
        for key in ("early", "run", "words"):
            replay[key] = [int(value) for value in record[key]]
        replay["errors"] = np.array([np.nan if value is None else float(value)
                                     for value in record["errors"]])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise sim.SimError("garbled replay record %s: %s" % (path, error)) from None
    if not len(replay["early"]) == len(replay["run"]) == len(replay["words"]) \
            == replay["step_edge"] or replay["errors"].size < replay["step_edge"] + STEP_CYCLES:
        raise sim.SimError("replay record %s has sequences of unequal length" % path)
    return replay


def settling(compare, params, band, fine):
    """The settling run on the loop model, from the tuning preset in the acquisition gear
    with the divider edge PHASE_OFFSET ahead of the reference, for ACQUIRE_CYCLES +
    SETTLE_CYCLES + LOCK_CYCLES compared cycles. Lock needs the last LOCK_CYCLES within
    LOCK_BOUND and in the tracking gear. Returns its figures and the integral path at its
    end."""
    cycles = ACQUIRE_CYCLES + SETTLE_CYCLES + LOCK_CYCLES
    errors, words, gear, path = compare.settling_run(params, band, fine, -PHASE_OFFSET, cycles,
                                                     n=N, prop_sel=PROP_SEL)
    if errors.shape != (cycles,) or not np.all(np.isfinite(errors)):
        raise sim.SimError("the settling run's phase errors are missing or garbled")
    change = gear_change(gear, 0, cycles)
    window = errors[-LOCK_CYCLES:]
    locked = (change is not None and change <= ACQUIRE_CYCLES
              and not np.any(gear[-LOCK_CYCLES:]) and np.all(np.abs(window) <= LOCK_BOUND))
    figures = {"gear_change": change, "locked": int(locked),
               "static_phase_error": float(np.mean(window)),
               "max_abs_error": float(np.max(np.abs(window))),
               "word": int(path.word), "fraction": int(path.accumulator & compare.FRACTION_MASK),
               "errors": errors, "words": words, "gears": gear}
    return figures, path


def require_settled(figures):
    """Refuse to start the transistor run from a settling run that did not lock."""
    if figures["gear_change"] is None or figures["gear_change"] > ACQUIRE_CYCLES:
        raise sim.SimError("the settling run's integral path had not left its acquisition "
                           "gear within %d cycles" % ACQUIRE_CYCLES)
    if not figures["locked"]:
        raise sim.SimError("the settling run did not lock: largest phase error %.3g s in its "
                           "last %d cycles" % (figures["max_abs_error"], LOCK_CYCLES))


def require_start(figures):
    """Refuse a transistor run that did not start near lock."""
    if not abs(figures["initial_error"]) <= START_BOUND:
        raise sim.SimError("the transistor run started %.3g s from lock, over %.3g s"
                           % (figures["initial_error"], START_BOUND))


def require_tracking(figures, step_edge):
    """Refuse a run whose controller is still in its acquisition gear at the step."""
    if figures["acquire_at_step"] != 0:
        raise sim.SimError("the controller is still in its acquisition gear at the step, %d "
                           "cycles after the first compared edge, so lock, static phase error, "
                           "spur and power were read before the tracking gear"
                           % (step_edge - figures["first"]))


def judge(wave, rises, step_edge, vdd):
    """Lock, static phase error, spur, power and overlap over the LOCK_CYCLES before the
    step, then the phase error of each of STEP_CYCLES cycles from the step on.

    Lock needs the whole window in the tracking gear.
    """
    t = wave["time"]
    half = vdd / 2
    ref = measure.crossings(t, wave["v(clk_ref)"], half, "rise")
    div = measure.crossings(t, wave["v(xtop.div)"], half, "rise")
    out = measure.crossings(t, wave["v(clk_out)"], half, "rise")
    if ref.size != rises.size:
        raise sim.SimError("%d reference edges in the run, %d in the source"
                           % (ref.size, rises.size))

    falls = measure.crossings(t, wave["v(clk_ref)"], half, "fall")
    enabled = falls[falls > ENABLE_AT]
    if len(enabled) < 1:
        raise sim.SimError("no reference edge after the detector was enabled")
    first = int(np.flatnonzero(ref > enabled[0])[0])
    errors = measure.phase_errors(ref, div)
    gear = gears(t, wave["v(acquire)"], ref, vdd)

    # lock window before the step
    window = (ref[step_edge - LOCK_CYCLES] - PERIOD / 2, ref[step_edge - 1] + PERIOD / 4)
    verdict = measure.lock_verdict(ref[:step_edge], div, out, F_TARGET, window, LOCK_BOUND,
                                   LOCK_CYCLES, LOCK_TOL)
    keep = (out >= window[0]) & (out <= window[1])
    figures = dict(verdict)
    tracking = not np.any(gear[step_edge - LOCK_CYCLES:step_edge])
    figures["locked"] = int(verdict["locked"] and tracking)
    figures["gear_change"] = gear_change(gear, first, step_edge + 1)
    figures["first"] = first
    figures["initial_error"] = errors[first]
    figures["spur"] = measure.spur_dbc(out[keep], F_REF)
    figures["power"] = measure.supply_power(t, -wave["i(vdd)"], vdd, window)
    figures["overlap"] = measure.overlap_per_cycle(t, wave["v(up)"], wave["v(dn)"],
                                                   half, window, LOCK_CYCLES)
    figures["acquire_at_step"] = int(gear[step_edge])
    figures["word_at_step"] = word_at(t, wave, ref[step_edge] - PERIOD / 4, vdd)

    # step response
    response = errors[step_edge:step_edge + STEP_CYCLES]
    if response.size != STEP_CYCLES or not np.all(np.isfinite(response)):
        raise sim.SimError("step response has unpaired or missing cycles")
    figures["response"] = response - verdict["static_phase_error"]
    return figures, (ref, div, out)


def ring_curve(points):
    """Ring points of the tuning runs, idle and with UP on, rising in current.

    A point within RING_SPACING of a lower one in current is dropped, because the
    model needs voltage and frequency to rise strictly between neighbours.
    """
    pairs = [(point["i_ring"], point["v_ring"], point["f"]) for point in points]
    pairs += [(point["i_ring"] + point["i_prop"], point["v_up"], point["f_up"]) for point in points]
    curve = []
    for i, v, f in sorted(pairs):
        if curve and (i < curve[-1][0] * (1 + RING_SPACING) or v <= curve[-1][1]
                      or f <= curve[-1][2]):
            continue
        curve.append((i, v, f))
    if len(curve) < 2:
        raise sim.SimError("tuning runs give fewer than two distinct ring points")
    return {"i": [c[0] for c in curve], "v": [c[1] for c in curve], "f": [c[2] for c in curve]}


def model_params(corner, points, preset, overlap, offset, ramp=None, transfer=None, settle=None):
    """Parameters of interface 2 from the tuning runs and the closed run.

    The ring curve holds the tuning points, the DAC line is fitted through their
    currents with a band worth BAND_CODES fine codes, and alpha at PROP_SEL is
    the measured UP current over the DAC current, scaled by the phase that UP
    pulses gain against the static step, the other settings scaled to it.
    The ramp run's Hz per code and the transfer run's shift per compare, where given, go in
    as fine_ramp and transfer, and the settling run's factor, where given, scales every
    ring frequency and is kept as ring_settle_factor.
    Only the corner's own temperature is measured. The schema asks for curves at
    -40, 27 and 125 C, so the others repeat it and are listed under copied_temps.
    """
    codes = np.array([BAND_CODES * point["band"] + point["fine"] for point in points], float)
    currents = np.array([point["i_dac"] for point in points])
    if np.unique(codes).size < 2:
        raise sim.SimError("tuning runs at fewer than two codes")
    i_lsb, i_base = np.polyfit(codes, currents, 1)
    if i_lsb <= 0:
        raise sim.SimError("DAC current does not rise with the code")
    static = preset["f_up"] - preset["f"]
    if static <= 0 or preset["ki_ip_pulsed"] <= 0:
        raise sim.SimError("UP does not raise the frequency")
    alpha = preset["i_prop"] / preset["i_dac"] * preset["ki_ip_pulsed"] / static
    nominal = [0.15 + 0.05 * k for k in range(8)]
    ring = ring_curve(points)
    if settle is not None:
        ring["f"] = [settle * f for f in ring["f"]]
    dac = {"i_base": float(max(i_base, 0.0)), "i_band": float(BAND_CODES * i_lsb),
           "i_lsb": float(i_lsb), "gout": 0.0, "v_at": preset["v_ring"]}
    temps = sorted({float(corner.temp), -40.0, 27.0, 125.0})
    params = {
        "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
        "temp": corner.temp,
        "copied_temps": [temp for temp in temps if temp != corner.temp],
        "ring": {"curves": [dict(ring, temp=temp) for temp in temps]},
        "dac": {"curves": [dict(dac, temp=temp) for temp in temps]},
        "prop": {"alpha": [alpha * value / nominal[PROP_SEL] for value in nominal]},
        "detector": {"offset": offset, "overlap": overlap, "metastable": METASTABLE},
    }
    if ramp is not None:
        params["fine_ramp"] = dict(ramp)
    if transfer is not None:
        params["transfer"] = {key: list(transfer[key]) for key in ("error", "shift")}
        params["transfer"]["prop_sel"] = int(transfer["prop_sel"])
    if settle is not None:
        params["ring_settle_factor"] = float(settle)
    return params


def optional(name):
    """A module of the model package, or None when the package lacks it."""
    try:
        return importlib.import_module(name)
    except ModuleNotFoundError as error:
        if error.name and (name == error.name or name.startswith(error.name + ".")):
            return None
        raise


def required(name):
    """A module of the model package that the bench cannot run without."""
    module = optional(name)
    if module is None:
        raise sim.SimError("the model package has no %s" % name)
    return module


def timed(function, *args):
    """Result of a call and its wall minutes; processor time of a thread is not kept apart."""
    began = time.time()
    result = function(*args)
    return result, ((time.time() - began) / 60, None)


def main():
    began, began_cpu = time.time(), Stopwatch.processor()
    corner = sim.Corner.from_env()
    loop = Loop(corner)
    minutes = {}
    watch = Stopwatch()
    preset = loop.preset()
    band, fine = preset["band"], preset["fine"]
    minutes["tune"] = watch.minutes()
    print("preset_band = %d" % band)
    print("preset_fine = %d" % fine)
    print("preset_mhz = %.3f" % (preset["f"] / 1e6))
    print("tune_runs = %d" % loop.runs)
    print("ki_ip_static_mhz = %.2f" % ((preset["f_up"] - preset["f"]) / 1e6))
    print("ki_ip_pulsed_mhz = %.2f" % (preset["ki_ip_pulsed"] / 1e6))

    # the ramp, transfer and drift runs side by side, one simulation each
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(3, cores.share(SIDE_SHARE))) as side:
        jobs = {"ramp": side.submit(timed, loop.ramp, band, fine),
                "transfer": side.submit(timed, loop.transfer, band, fine),
                "settle": side.submit(timed, loop.settle, band, fine)}
        results = {}
        for part, job in jobs.items():
            results[part], minutes[part] = job.result()
    ramp, transfer = results["ramp"], results["transfer"]
    print_tuning(ramp, transfer)

    # ring drift over the span that the model replays
    div = predicted_div(preset, 12)
    shift, rises, step_edge, stop = run_plan(div, preset["f"])
    settle = settle_factor(results["settle"], step_edge - LOCK_CYCLES - REPLAY_LEAD,
                           step_edge + STEP_CYCLES)
    print("settle_factor = %.6f" % settle)

    # settling run on the loop model fitted at the corner
    watch = Stopwatch()
    compare = required("model.compare")
    params_module = required("model.params")
    path = corner.folder / "settling_params.json"
    params_module.save(model_params(corner, loop.points, preset, 0.0, 0.0, ramp, transfer,
                                    settle), path)
    settled, start = settling(compare, params_module.load(path), band, fine)
    minutes["settling"] = watch.minutes()
    print("settling_gear_change_cycle = %s" % settled["gear_change"])
    print("settling_locked = %d" % settled["locked"])
    print("settling_static_phase_error_ps = %.2f" % (abs(settled["static_phase_error"]) * 1e12))
    print("settling_max_phase_error_ps = %.2f" % (settled["max_abs_error"] * 1e12))
    print("settling_word = %d" % settled["word"])
    print("settling_fraction = %d" % settled["fraction"])
    np.savetxt(corner.folder / "settling_run.csv",
               np.column_stack([settled["errors"] * 1e12, settled["words"], settled["gears"]]),
               delimiter=",", header="phase_error_ps,word,acquire", comments="")
    require_settled(settled)

    # mismatch samples of the detectors beside the transistor run, which does not need them
    characterise = optional("model.characterise")
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    samples = None
    missing = []
    if characterise is None or not hasattr(characterise, "detector_offsets"):
        missing.append("model.characterise.detector_offsets, so spur_dbc is not printed")
    else:
        samples = pool.submit(timed, characterise.detector_offsets, corner,
                              corner.folder / "mismatch", list(MISMATCH_SEEDS),
                              cores.share(MISMATCH_SHARE))

    # transistor run, started in lock
    word, fraction = settled["word"], settled["fraction"]
    watch = Stopwatch()
    wave = loop.closed(band, word, fraction, rises, stop)
    minutes["closed"] = watch.minutes()
    figures, edges = judge(wave, rises, step_edge, corner.vdd)
    response = figures["response"]

    print("start_word = %d" % word)
    print("start_fraction = %d" % fraction)
    print("initial_phase_error_ns = %.3f" % (figures["initial_error"] * 1e9))
    print("locked = %d" % figures["locked"])
    print("static_phase_error_ps = %.2f" % (abs(figures["static_phase_error"]) * 1e12))
    print("max_phase_error_ps = %.2f" % (figures["max_abs_error"] * 1e12))
    print("f_locked_mhz = %.4f" % (figures["f_mean"] / 1e6))
    print("spur_run_dbc = %.2f" % figures["spur"])
    print("power_mw = %.3f" % (figures["power"] * 1e3))
    print("overlap_ps = %.1f" % (figures["overlap"] * 1e12))
    print("acquire_at_step = %d" % figures["acquire_at_step"])
    print("word_at_step = %d" % figures["word_at_step"])
    print("step_ppm = %.0f" % STEP_PPM)
    print("step_peak_ps = %.1f" % (measure.peak_magnitude(response) * 1e12))

    history = measure.cycle_history(*edges)
    np.savetxt(corner.folder / "lock_history.csv", np.column_stack(history), delimiter=",",
               header="cycle,phase_error_ps,f_mhz", comments="")
    np.savetxt(corner.folder / "step_response.csv", response * 1e12, header="phase_error_ps",
               comments="")

    # spur from the detectors' mismatch
    offsets = None
    if samples is not None:
        watch = Stopwatch()
        offsets, minutes["mismatch"] = samples.result()
        minutes["mismatch_wait"] = watch.minutes()
        spur_mismatch = measure.offset_spur_dbc(preset["ki_ip_pulsed"], offsets)
        print("spur_mismatch_dbc = %.2f" % spur_mismatch)
        print("spur_dbc = %.2f" % max(figures["spur"], spur_mismatch))
    pool.shutdown()

    # model on the same step
    watch = Stopwatch()
    if not hasattr(compare, "replay_step"):
        missing.append("model.compare.replay_step, so step_error_pct is not printed")
    else:
        offset = float(np.median(offsets)) if offsets is not None else 0.0
        params = model_params(corner, loop.points, preset, figures["overlap"], offset, ramp,
                              transfer, settle)
        path = corner.folder / "model_params.json"
        params_module.save(params, path)
        replay = dict(zip(("early", "run", "words"),
                          replay_inputs(wave, edges[0], figures["first"], step_edge, corner.vdd)))
        replay.update(step_edge=step_edge, errors=measure.phase_errors(edges[0], edges[1]),
                      fraction=fraction, tracking=1)
        save_replay(corner.folder / "replay.json", band, word, replay)
        model, trajectory, state = model_step(compare, params_module.load(path), band, word,
                                              figures, replay)
        print("replay_edge = %d" % state["edge"])
        print("replay_error_ps = %.1f" % (state["error"] * 1e12))
        print("replay_word = %d" % state["word"])
        print("replay_fraction = %d" % state["fraction"])
        print("replay_acquire = %d" % state["acquire"])
        np.savetxt(corner.folder / "step_model.csv", model * 1e12, header="phase_error_ps",
                   comments="")
        np.savetxt(corner.folder / "replay_model.csv", trajectory * 1e12,
                   header="phase_error_ps", comments="")
        print("model_step_peak_ps = %.1f" % (measure.peak_magnitude(model) * 1e12))
        print("step_error_pct = %.2f" % measure.step_error_pct(response, model))
    minutes["model"] = watch.minutes()

    for part, (wall, cpu) in minutes.items():
        print("%s_minutes = %.2f" % (part, wall))
        if cpu is not None:
            print("%s_cpu_minutes = %.2f" % (part, cpu))
    print("loop_minutes = %.2f" % ((time.time() - began) / 60))
    print("loop_cpu_minutes = %.2f" % ((Stopwatch.processor() - began_cpu) / 60))
    (corner.folder / "minutes.json").write_text(json.dumps(minutes))

    for reason in missing:
        print("loop bench: missing %s" % reason, file=sys.stderr)
    require_start(figures)
    require_tracking(figures, step_edge)


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ctrl_cosim.CosimError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
