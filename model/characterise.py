"""Block parameters of the loop model, measured on transistors at one corner."""

import concurrent.futures
import json
import pathlib
import re
import sys
import time

import numpy as np

from benches import detector, loop, ring, sim

ROOT = pathlib.Path(__file__).resolve().parent.parent

PS = 1e-12
TEMPS = (-40.0, 27.0, 125.0)
BANDS = 16
FINE_TOP = 1023
BAND_STEP = 768
TOP_UNITS = (BANDS - 1) * BAND_STEP + FINE_TOP
CURVE_POINTS = 8
MIN_POINTS = 6
SOURCE_OHMS = 100
CODE_EDGE = 50e-12
CLOCK_LOAD = "200f"
DIVIDER_LOAD = "15f"

RELEASE = 1e-9
SETTLE = 1e-9
SETTLE_CYCLES = 3
RELEASE_CYCLES = 3
COUNT = 8
MIN_COUNT = 6
STEPS = 50
F_TOP = 800e6
STEP_MARGIN = 1.05
F_FLOOR = (150e6, 600e6)
RETRIES = 2

DAC_CODE = (8, 512)
DC_STEP = 0.01
PROP_SELS = 8

NOMINAL_SPAN = 40 * PS
NOMINAL_STEPS = 5
FIGURE_STEPS = 6
SAMPLE_SPAN = 16 * PS
SAMPLE_STEPS = 4
WIDE_SPAN = 160 * PS
WIDE_STEPS = 8
PFD_POINTS = (-12 * PS, 12 * PS)
PFD_REACH = 25 * PS
PFD_SWEEP = tuple(k * 10 * PS for k in range(-8, 9))
PFD_AIM = 20 * PS
PFD_GAIN = (0.5, 3.0)
SLOW_NEAR = 16 * PS

DONE_TEMP = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")
LIB_LINE = re.compile(r"^(\s*\.lib\s+\S+\s+)(mos|res|cap|hbt)_(\w+?)\s*$", re.IGNORECASE)
SEED_LINE = re.compile(r"^\s*\.options?\s+seed\s*=", re.IGNORECASE)


def temperatures(corner_temp):
    """The corner's own temperature and both ends and the middle of the range, ascending."""
    return sorted(set(float(t) for t in TEMPS) | {float(corner_temp)})


def code_of(units):
    """Band and fine word for a current in fine steps above band 0 fine 0."""
    units = int(units)
    if not 0 <= units <= TOP_UNITS:
        raise ValueError("code %d lies outside 0 to %d" % (units, TOP_UNITS))
    band = min(units // BAND_STEP, BANDS - 1)
    return band, units - band * BAND_STEP


def curve_codes(points=CURVE_POINTS):
    """Codes from the top of band 15 down to band 0 fine 0, evenly spread in current."""
    units = np.round(np.linspace(TOP_UNITS, 0, points)).astype(int)
    return [code_of(u) for u in units]


def code_levels(band, fine):
    if not (0 <= band < BANDS and 0 <= fine <= FINE_TOP):
        raise ValueError("no code band %r fine %r" % (band, fine))
    levels = [("band_t%d" % k, k < band) for k in range(BANDS - 1)]
    return levels + [("fine%d" % k, bool((fine >> k) & 1)) for k in range(10)]


def staircase_sources(codes, starts, vdd):
    """Logic drivers stepping through codes, code k from starts[k], through the logic's own drive."""
    if len(codes) != len(starts) or not codes:
        raise ValueError("need one start time for each code")
    if starts[0] != 0 or np.any(np.diff(starts) <= 2 * CODE_EDGE):
        raise ValueError("start times must begin at zero and rise")
    tracks = {}
    for code in codes:
        for name, high in code_levels(*code):
            tracks.setdefault(name, []).append(vdd if high else 0.0)
    lines = []
    for name, levels in tracks.items():
        points = ["0 %g" % levels[0]]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            if before != after:
                points.append("%.6g %g %.6g %g" % (start, before, start + CODE_EDGE, after))
        lines.append("v%s %s_drive 0 pwl(%s)" % (name, name, " ".join(points)))
        lines.append("r%s %s_drive %s %d" % (name, name, name, SOURCE_OHMS))
    return lines


def static_sources(levels, vdd):
    lines = []
    for name, high in levels:
        lines.append("v%s %s_drive 0 %g" % (name, name, vdd if high else 0.0))
        lines.append("r%s %s_drive %s %d" % (name, name, name, SOURCE_OHMS))
    return lines


def prop_levels(prop_sel, up=False, dn=False):
    if not 0 <= prop_sel < PROP_SELS:
        raise ValueError("no prop_sel %r" % prop_sel)
    levels = [("prop_sel%d" % k, bool((prop_sel >> k) & 1)) for k in range(3)]
    return levels + [("up", up), ("upb", not up), ("dn", dn), ("dnb", not dn)]


def checked_temperature(log, temp):
    """Every analysis in a log ran at temp; a log with none, or at another temperature, raises."""
    found = [float(value) for value in DONE_TEMP.findall(log)]
    if not found:
        raise sim.SimError("no analysis temperature in the log")
    wrong = [t for t in found if abs(t - temp) > 1e-6]
    if wrong:
        raise sim.SimError("analysis ran at %g C, not %g C" % (wrong[0], temp))


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed, as signoff's samples."""
    seed = int(seed)
    if seed < 1:
        raise ValueError("seed must be a positive whole number, got %r" % seed)
    lines, swapped = [], set()
    for line in text.splitlines():
        if SEED_LINE.match(line):
            continue
        match = LIB_LINE.match(line)
        if match:
            head, kind, name = match.groups()
            if name.lower().endswith("_mismatch"):
                raise ValueError("header already holds a mismatch section: %s" % line.strip())
            line = "%s%s_%s_mismatch" % (head, kind, name)
            swapped.add(kind.lower())
        lines.append(line)
    if "mos" not in swapped:
        raise ValueError("header has no MOS corner section to sample")
    lines.append(".option seed=%d" % seed)
    return "\n".join(lines) + "\n"


def deck_head(corner, title, temp=None):
    lines = ["* %s" % title, corner.includes().rstrip()]
    if temp is not None:
        lines.append(".temp %g" % temp)
    return lines


def blocks(top):
    """Bias, DAC and an idle proportional path on the ring's top node; the DAC's output is vdac."""
    bands = " ".join("band_t%d" % k for k in range(BANDS - 1))
    fines = " ".join("fine%d" % k for k in range(10))
    return ["vdd vdd 0 {vdd}",
            "xbias vdd 0 vbp vbn bias",
            "xdac vdd 0 vbp %s %s vdac iprop_ref dac" % (bands, fines),
            "vdsense vdac %s 0" % top,
            "xprop vdd 0 up upb dn dnb iprop_ref prop_sel0 prop_sel1 prop_sel2 pout prop",
            "vpsense pout %s 0" % top,
            "* top level's estimated wire loads",
            "cw_vring %s 0 25f" % top,
            "cw_iprop iprop_ref 0 8f",
            "cw_vbp vbp 0 5f"]


# ring

def floor_frequency(band, fine):
    """A frequency below that of any corner at this code, to size the counting window."""
    share = (band * BAND_STEP + fine) / TOP_UNITS
    return F_FLOOR[0] + share * (F_FLOOR[1] - F_FLOOR[0])


def windows(frequencies):
    """Start of each code and its counting window, from a low guess of each code's frequency."""
    starts, spans, t = [], [], 0.0
    for k, f in enumerate(frequencies):
        settle = SETTLE + SETTLE_CYCLES / f
        if k == 0:
            settle += RELEASE + RELEASE_CYCLES / f
        starts.append(t)
        spans.append((t + settle, t + settle + (COUNT + 0.5) / f))
        t = spans[-1][1] + CODE_EDGE
    return starts, spans, t


def ring_deck(corner, temp, codes, starts, step, stop, name):
    lines = deck_head(corner, "characterisation ring curve %s" % name, temp)
    lines += blocks("vtop")
    lines += ["vsense vtop vring 0",
              "xring vring 0 hold holdb ph0 ph1 ph2 ph3 ph4 ph5 ring_core",
              "xout vdd 0 ph0 ph3 clk_out clk_vco outbuf",
              "cout clk_out 0 %s" % CLOCK_LOAD,
              "cvco clk_vco 0 %s" % DIVIDER_LOAD,
              "cw_ph0 ph0 0 4f",
              "cw_ph3 ph3 0 4f",
              "cw_clkvco clk_vco 0 8f"]
    lines += ring.hold_sources(RELEASE)
    lines += staircase_sources(codes, starts, corner.vdd)
    lines += static_sources(prop_levels(3), corner.vdd)
    lines += [".options method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.4g %.6g 0 %.4g" % (step, stop, step),
              "wrdata %s.dat v(vring) i(vsense) v(clk_vco)" % name,
              ".endc", ".end", ""]
    return "\n".join(lines)


def curve_points(data, vdd, spans):
    """Current, mean vring and frequency in each window; None where the ring does not oscillate."""
    points = []
    for start, stop in spans:
        result = ring.segment(data, vdd, start, stop)
        if result is None or result["f"] is None:
            points.append(None)
            continue
        points.append(result)
    return points


def ring_curve(corner, folder, temp, f_top=F_TOP):
    """The ring's I-V and f-I curve at one temperature, fed by the DAC through a code staircase.

    Codes whose windows hold too few cycles, or get too few steps a cycle, run
    again on their own with what they showed. Returns the curve and the top
    frequency that sized the last time step.
    """
    codes = curve_codes()
    guesses = [floor_frequency(*code) for code in codes]
    points = [None] * len(codes)
    todo = list(range(len(codes)))
    for attempt in range(RETRIES + 1):
        starts, spans, stop = windows([guesses[k] for k in todo])
        name = "ring_%s_%d" % (label(temp), attempt)
        text = ring_deck(corner, temp, [codes[k] for k in todo], starts, 1 / (STEPS * f_top),
                         stop, name)
        log = sim.run_deck(text, folder, name)
        checked_temperature(log, temp)
        data = sim.read_wrdata(pathlib.Path(folder) / (name + ".dat"))
        for k, point in zip(todo, curve_points(data, corner.vdd, spans)):
            points[k] = point
        short = [k for k in todo if points[k] is not None and points[k]["cycles"] < MIN_COUNT]
        coarse = [k for k in todo if points[k] is not None and points[k]["steps"] < STEPS]
        if not short and not coarse:
            break
        for k in short:
            guesses[k] = min(guesses[k], 0.9 * points[k]["f"])
        if coarse:
            f_top = STEP_MARGIN * max(points[k]["f"] for k in coarse)
        todo = sorted(set(short) | set(coarse))
    return curve_from_points(temp, points, short), f_top


def curve_from_points(temp, points, short=()):
    """Schema entry from the windows of one run, highest code first; dead codes only at the bottom."""
    if short:
        raise sim.SimError("ring at %g C: too few cycles in window(s) %s" % (temp, list(short)))
    alive = [p is not None for p in points]
    if True not in alive:
        raise sim.SimError("ring at %g C does not oscillate at any code" % temp)
    last = len(alive) - 1 - alive[::-1].index(True)
    if not all(alive[:last + 1]):
        raise sim.SimError("ring at %g C stops between oscillating codes" % temp)
    kept = points[:last + 1]
    if len(kept) < MIN_POINTS:
        raise sim.SimError("ring at %g C oscillates at %d codes only" % (temp, len(kept)))
    for p in kept:
        if p["steps"] < STEPS:
            raise sim.SimError("ring at %g C: %.1f steps a cycle" % (temp, p["steps"]))
    kept = kept[::-1]
    current = [float(p["i"]) for p in kept]
    frequency = [float(p["f"]) for p in kept]
    if np.any(np.diff(current) <= 0) or np.any(np.diff(frequency) <= 0):
        raise sim.SimError("ring at %g C: current and frequency do not both rise with the code"
                           % temp)
    return {"temp": float(temp), "i": current, "v": [float(p["vring"]) for p in kept],
            "f": frequency}


def label(temp):
    return ("m%g" % -temp if temp < 0 else "%g" % temp).replace(".", "p")


def vring_at(curve, current):
    return float(np.interp(current, curve["i"], curve["v"]))


def middle_vring(curve):
    """vring of the ring at the middle of its measured current range."""
    return vring_at(curve, 0.5 * (curve["i"][0] + curve["i"][-1]))


# dac

DAC_CODES = {"base": (0, 0), "band": (BANDS - 1, 0), "fine": (0, FINE_TOP), "middle": DAC_CODE}


def dac_deck(corner, temp, v_at, name):
    lines = deck_head(corner, "characterisation dac %s" % name, temp)
    lines += blocks("vtop")
    lines += ["vforce vtop 0 %.4f" % v_at]
    lines += static_sources(code_levels(0, 0), corner.vdd)
    lines += static_sources(prop_levels(3), corner.vdd)
    lines += [".control"]
    for key, code in DAC_CODES.items():
        for signal, high in code_levels(*code):
            lines.append("alter v%s dc = %g" % (signal, corner.vdd if high else 0.0))
        lines += ["dc vforce %.4f %.4f %.4f" % (v_at - DC_STEP, v_at + DC_STEP, DC_STEP),
                  "let dac_%s_low = i(vdsense)[0]" % key,
                  "let dac_%s_at = i(vdsense)[1]" % key,
                  "let dac_%s_high = i(vdsense)[2]" % key,
                  "print dac_%s_low dac_%s_at dac_%s_high" % (key, key, key)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dac_fit(currents, v_at, step=DC_STEP):
    """Linear DAC law from currents at band 0 fine 0, band 15 fine 0, band 0 fine 1023 and mid code."""
    base, band, fine = currents["base"], currents["band"], currents["fine"]
    for name, value in currents.items():
        if not np.all(np.isfinite(value)) or len(value) != 3:
            raise ValueError("dac current %s is not three finite values" % name)
    i_base = base[1]
    i_band = (band[1] - base[1]) / (BANDS - 1)
    i_lsb = (fine[1] - base[1]) / FINE_TOP
    gout = -(currents["middle"][2] - currents["middle"][0]) / (2 * step)
    if not (i_base > 0 and i_band > 0 and i_lsb > 0):
        raise ValueError("dac currents do not rise with the code: base %g, band %g, lsb %g"
                         % (i_base, i_band, i_lsb))
    if not gout >= 0:
        raise ValueError("dac output conductance is negative: %g S" % gout)
    return {"i_base": float(i_base), "i_band": float(i_band), "i_lsb": float(i_lsb),
            "gout": float(gout), "v_at": float(v_at)}


def dac_curve(corner, folder, temp, v_at):
    name = "dac_%s" % label(temp)
    log = sim.run_deck(dac_deck(corner, temp, v_at, name), folder, name)
    checked_temperature(log, temp)
    names = ["dac_%s_%s" % (key, point) for key in DAC_CODES for point in ("low", "at", "high")]
    found = sim.measures(log, names)
    currents = {key: [found["dac_%s_%s" % (key, point)] for point in ("low", "at", "high")]
                for key in DAC_CODES}
    return dict(temp=float(temp), **dac_fit(currents, v_at))


# prop

PROP_STATES = ("idle", "up", "dn")


def prop_deck(corner, v_at, name):
    lines = deck_head(corner, "characterisation prop %s" % name)
    lines += blocks("vtop")
    lines += ["vforce vtop 0 %.4f" % v_at]
    lines += static_sources(code_levels(*DAC_CODE), corner.vdd)
    lines += static_sources(prop_levels(0), corner.vdd)
    lines += [".control"]
    for prop_sel in range(PROP_SELS):
        for state in PROP_STATES:
            for signal, high in prop_levels(prop_sel, up=state == "up", dn=state == "dn"):
                lines.append("alter v%s dc = %g" % (signal, corner.vdd if high else 0.0))
            lines += ["op",
                      "let prop_%s_%d = i(vpsense)" % (state, prop_sel),
                      "let dac_%s_%d = i(vdsense)" % (state, prop_sel),
                      "print prop_%s_%d dac_%s_%d" % (state, prop_sel, state, prop_sel)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def alphas(prop, dac):
    """Ip / I_dac for each prop_sel, Ip the mean of the UP and DN steps; also their mismatch."""
    result, mismatch = [], []
    for k in range(PROP_SELS):
        up = prop["up"][k] - prop["idle"][k]
        dn = prop["idle"][k] - prop["dn"][k]
        if not (up > 0 and dn > 0):
            raise ValueError("prop_sel %d: UP adds %g A and DN takes %g A" % (k, up, dn))
        if not dac[k] > 0:
            raise ValueError("prop_sel %d: DAC current %g A" % (k, dac[k]))
        result.append(float((up + dn) / 2 / dac[k]))
        mismatch.append(float(abs(up - dn) / ((up + dn) / 2)))
    return result, mismatch


def prop_alpha(corner, folder, v_at):
    name = "prop"
    log = sim.run_deck(prop_deck(corner, v_at, name), folder, name)
    checked_temperature(log, corner.temp)
    names = ["%s_%s_%d" % (kind, state, k) for k in range(PROP_SELS)
             for state in PROP_STATES for kind in ("prop", "dac")]
    found = sim.measures(log, names)
    prop = {state: [found["prop_%s_%d" % (state, k)] for k in range(PROP_SELS)]
            for state in PROP_STATES}
    dac = [found["dac_idle_%d" % k] for k in range(PROP_SELS)]
    return alphas(prop, dac)


# detector

def bench_corner(corner, folder, header=None):
    return sim.Corner(corner.name, corner.process, corner.vdd, corner.temp,
                      header or corner.header, corner.netlist, pathlib.Path(folder), corner.seed)


def slow_window(near, far, time_near, time_far, limit):
    """Half-width of the phase window in which the latch takes longer than limit to resolve.

    The latch regenerates exponentially, so its resolution time falls by one time
    constant for each factor e in the input; near and far are two inputs and the times
    their resolution times.
    """
    if not (0 < near < far) or not all(np.isfinite([time_near, time_far, limit])):
        raise ValueError("need 0 < near < far and finite times")
    if not time_near > time_far:
        raise ValueError("latch resolves a %g s input no slower than a %g s one" % (near, far))
    tau = (time_near - time_far) / np.log(far / near)
    return float(near * np.exp(-(limit - time_near) / tau))


def undecided_window(hysteresis, slow):
    """Half-width of the window in which the sign of the phase error alone does not set the decision."""
    if not (hysteresis >= 0 and slow >= 0):
        raise ValueError("hysteresis %g and slow window %g must not be negative" % (hysteresis, slow))
    return float(max(hysteresis / 2, slow))


def resolution_times(bench, zero, inputs):
    """Resolution times of the BBPD at zero plus and minus each input, worst of the two signs."""
    offsets = []
    for step in inputs:
        offsets += [-detector.PREP, zero + step, detector.PREP, zero - step]
    wave, refs = bench.run("slow", offsets, detector.PERIOD)
    rows = bench.cycles(wave, refs, detector.PERIOD)
    t = wave["time"]
    times = []
    for k in range(len(inputs)):
        pair = [detector.resolution_time(t, wave["v(xbbpd.sense_early)"],
                                         wave["v(xbbpd.sense_late)"], rows[4 * k + j]["div_at"],
                                         bench.vdd) for j in (1, 3)]
        times.append(max(pair))
    return times


def detector_figures(corner, folder):
    bench = detector.Detector(bench_corner(corner, folder))
    bench.pfd_sweep()
    zeros, middle, _, _ = bbpd_search(bench, bench.pfd_zero_offset, NOMINAL_SPAN, FIGURE_STEPS)
    near, far = detector.NEAR, SLOW_NEAR
    time_near, time_far = resolution_times(bench, middle, (near, far))
    slow = slow_window(near, far, time_near, time_far, detector.REF_PERIOD / 2)
    return {"offset": float(0.5 * (zeros[0] + zeros[1]) - bench.pfd_zero),
            "overlap": float(bench.overlap),
            "metastable": undecided_window(abs(zeros[0] - zeros[1]), slow)}


def pfd_line_zero(rows):
    """Net dt at which UP and DN are equally long, from a straight line through cycles near it.

    The PFD is linear within some tens of picoseconds of its zero, so cycles on one
    side serve; a zero found outside the cycles' own span raises.
    """
    dts = np.array([row["dt"] for row in rows], dtype=float)
    diff = np.array([row["widths"][0] - row["widths"][1] for row in rows], dtype=float)
    if dts.size < 3 or np.ptp(dts) <= 0 or not np.all(np.isfinite(diff)):
        raise ValueError("need three or more cycles at different time differences")
    gain, intercept = np.polyfit(dts, diff, 1)
    if not PFD_GAIN[0] <= gain <= PFD_GAIN[1]:
        raise ValueError("pfd gain %.3g near its zero is implausible" % gain)
    zero = -intercept / gain
    if not dts.min() <= zero <= dts.max():
        raise ValueError("pfd zero %.4g s lies outside the cycles fitted" % zero)
    return float(zero)


def guided_bisection(bench, name, centre, span, steps, tail=()):
    """BBPD zero after an early and after a late decision, bisected about centre.

    The first run ends with the tail cycles. Returns whether both searches flipped,
    the two zeros in net dt, the midpoint in source offset, the rows of every tested
    cycle with its offset, and the tail's rows.
    """
    searches = [detector.Bisection(centre - span, centre + span, steps) for _ in range(2)]
    tested, tail_rows = [], []
    for step in range(steps):
        offsets_tried = [search.middle for search in searches]
        extra = list(tail) if step == 0 else []
        offsets = [-detector.PREP, offsets_tried[0], detector.PREP, offsets_tried[1]] + extra
        # each run stops as its last reference edge starts to fall, since no row reads that
        # fall and the latch decides its last cycle nanoseconds before
        wave, refs = bench.run("%s%02d" % (name, step), offsets, detector.PERIOD,
                                 falls=False)
        rows = bench.cycles(wave, refs, detector.PERIOD)
        if extra:
            rows, tail_rows = rows[:4], rows[4:]
        if rows[0]["early"] != 1 or rows[2]["early"] != 0:
            raise ValueError("bbpd gives the wrong sign %.0f ps from its zero"
                             % (detector.PREP / PS))
        for search, row, offset in zip(searches, (rows[1], rows[3]), offsets_tried):
            search.update(row["early"])
            tested.append((offset, row))
    last = tested[-2:]
    zeros = [row["dt"] + (search.middle - offset) for search, (offset, row) in zip(searches, last)]
    flipped = all(search.flipped() for search in searches)
    middle = 0.5 * (searches[0].middle + searches[1].middle)
    return flipped, zeros, middle, tested, tail_rows


def bbpd_search(bench, centre, span, steps, tail=()):
    """guided_bisection, widened once about its own end when the zero lies beyond span."""
    flipped, zeros, middle, tested, tail_rows = guided_bisection(bench, "bisect", centre, span,
                                                                 steps, tail)
    if not flipped:
        flipped, zeros, middle, more, _ = guided_bisection(bench, "wide", middle, WIDE_SPAN,
                                                           WIDE_STEPS)
        tested += more
        if not flipped:
            raise ValueError("bbpd zero lies beyond %.0f ps of its expected place"
                             % ((span + WIDE_SPAN) / PS))
    return zeros, middle, tested, tail_rows


def pfd_aim(pairs):
    """Source offset at which a straight line through (offset, row) pairs puts the PFD zero,
    or None where the pairs do not give a plausible line."""
    offsets = np.array([offset for offset, _ in pairs], dtype=float)
    diff = np.array([row["widths"][0] - row["widths"][1] for _, row in pairs], dtype=float)
    if offsets.size < 2 or np.ptp(offsets) <= 0 or not np.all(np.isfinite(diff)):
        return None
    gain, intercept = np.polyfit(offsets, diff, 1)
    if not PFD_GAIN[0] <= gain <= PFD_GAIN[1]:
        return None
    return float(-intercept / gain)


def pfd_sweep_zero(bench, pfd_guess, pairs):
    """PFD zero from the cycles of PFD_SWEEP about pfd_guess.

    The zero is read between two neighbouring cycles alone, so the cycles within
    PFD_AIM of the line through pairs run first, and the whole sweep only when
    they hold no sign change.
    """
    aim = pfd_aim(pairs)
    near = [] if aim is None else [x for x in PFD_SWEEP if abs(pfd_guess + x - aim) <= PFD_AIM]
    for name, sweep in (("pfd_near", near), ("pfd", PFD_SWEEP)):
        if len(sweep) < 2:
            continue
        offsets = [0.0] + [pfd_guess + x for x in sweep]
        wave, refs = bench.run(name, offsets, detector.PERIOD, falls=False)
        rows = bench.cycles(wave, refs, detector.PERIOD)[1:]
        try:
            return detector.zero_crossing([row["dt"] for row in rows],
                                          [row["widths"][0] - row["widths"][1] for row in rows])
        except ValueError:
            if sweep is PFD_SWEEP:
                raise


def sample_offset(bench, pfd_guess, bbpd_guess):
    """PFD-BBPD zero offset of one sample: a short bisection about the nominal BBPD zero.

    The PFD zero comes from two extra cycles and the tested cycles near it, or, if
    those do not fix it, from a sweep of its own.
    """
    tail = [pfd_guess + x for x in PFD_POINTS]
    zeros, _, tested, tail_rows = bbpd_search(bench, bbpd_guess, SAMPLE_SPAN, SAMPLE_STEPS, tail)
    pairs = list(zip(tail, tail_rows)) + [(offset, row) for offset, row in tested
                                          if abs(offset - pfd_guess) <= PFD_REACH]
    try:
        pfd = pfd_line_zero([row for _, row in pairs])
    except ValueError:
        pfd = pfd_sweep_zero(bench, pfd_guess, pairs)
    return float(0.5 * (zeros[0] + zeros[1]) - pfd)


def nominal_guesses(bench):
    """Source offsets of the PFD zero and of the BBPD zero without mismatch."""
    wave, refs = bench.run("coarse", [0.0] + list(detector.COARSE), detector.PERIOD)
    rows = bench.cycles(wave, refs, detector.PERIOD)[1:]
    diff = [row["widths"][0] - row["widths"][1] for row in rows]
    pfd_guess = detector.zero_crossing(detector.COARSE, diff)
    _, bbpd_guess, _, _ = bbpd_search(bench, pfd_guess, NOMINAL_SPAN, NOMINAL_STEPS)
    return pfd_guess, bbpd_guess


def detector_offsets(corner, folder, seeds, workers=1):
    """PFD-BBPD zero offset (s) of each fixed-seed mismatch sample at the corner, in seed
    order; each sample runs in its own folder, up to `workers` at once."""
    seeds = [int(seed) for seed in seeds]
    if not seeds or len(set(seeds)) != len(seeds):
        raise ValueError("need distinct seeds, got %r" % (seeds,))
    if int(workers) < 1:
        raise ValueError("need at least one worker, got %r" % (workers,))
    folder = pathlib.Path(folder)
    nominal = detector.Detector(bench_corner(corner, folder / "nominal"))
    pfd_guess, bbpd_guess = nominal_guesses(nominal)
    text = pathlib.Path(corner.header).read_text()

    def sample(seed):
        place = folder / ("seed%d" % seed)
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(mismatch_header(text, seed))
        bench = detector.Detector(bench_corner(corner, place, header))
        return sample_offset(bench, pfd_guess, bbpd_guess)

    with concurrent.futures.ThreadPoolExecutor(max_workers=int(workers)) as pool:
        return list(pool.map(sample, seeds))


# proportional transfer and ramped word, at the code nearest the top of the range

F_LOOP = 600e6


def loop_code(params, frequency=F_LOOP):
    """Band and fine word nearest frequency at the parameters' own temperature, from their curves."""
    from model.plant import Oscillator

    return Oscillator(params).code_for(frequency)


# all blocks

def measure_all(corner, folder, workers=1):
    """Every block's figures at the corner, up to `workers` simulations at once.

    The hottest ring curve runs first, where a code runs fastest, so that a finer time
    step found there serves the cooler curves, which then run side by side; the detector
    runs beside them. As soon as the curves at the corner's own temperature are in, the
    ramp and transfer runs start at the code that they put nearest 600 MHz.
    """
    if int(workers) < 1:
        raise ValueError("need at least one worker, got %r" % (workers,))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    temps = temperatures(corner.temp)
    own_temp = float(corner.temp)

    def ring_and_dac(temp, f_top):
        curve, f_top = ring_curve(corner, folder / "ring", temp, f_top)
        return curve, dac_curve(corner, folder / "dac", temp, middle_vring(curve)), f_top

    def header(rings, dacs, alpha):
        return {"corner": corner.name, "process": corner.process, "vdd": float(corner.vdd),
                "temp": own_temp, "ring": {"curves": rings}, "dac": {"curves": dacs},
                "prop": {"alpha": alpha}}

    with concurrent.futures.ThreadPoolExecutor(max_workers=int(workers)) as pool:
        detecting = pool.submit(detector_figures, corner, folder / "detector")
        hottest = ring_and_dac(temps[-1], F_TOP)
        cooler = {temp: pool.submit(ring_and_dac, temp, hottest[2]) for temp in temps[:-1]}
        own = hottest if temps[-1] == own_temp else cooler[own_temp].result()
        # the code from the own temperature's curves alone, which the full set gives there too
        band, fine = loop_code(header([own[0]], [own[1]], [1.0] * 8))
        runs = loop.Loop(corner, folder / "loop")
        ramping = pool.submit(runs.ramp, band, fine)
        comparing = pool.submit(runs.transfer, band, fine)
        results = [cooler[temp].result() for temp in temps[:-1]] + [hottest]
        rings = [curve for curve, _, _ in results]
        dacs = [dac for _, dac, _ in results]
        alpha, _ = prop_alpha(corner, folder / "prop", middle_vring(own[0]))
        params = header(rings, dacs, alpha)
        params["fine_ramp"] = ramping.result()
        params["transfer"] = comparing.result()
        params["detector"] = detecting.result()
    return params


def kappa(curve, current):
    """(I/f) df/dI of a ring curve at one current, from second-order slopes at its points."""
    i = np.asarray(curve["i"], dtype=float)
    f = np.asarray(curve["f"], dtype=float)
    if i.size < 3 or i.size != f.size or np.any(np.diff(i) <= 0):
        raise ValueError("a ring curve needs three or more points on a rising current")
    if not i[0] <= current <= i[-1]:
        raise ValueError("current %g A lies outside the curve" % current)
    slope = np.interp(current, i, np.gradient(f, i))
    return float(current / np.interp(current, i, f) * slope)


def main():
    corner = sim.Corner.from_env()
    started = time.time()
    params = measure_all(corner, corner.folder / "charz")
    (corner.folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    own = [c for c in params["ring"]["curves"] if c["temp"] == float(corner.temp)][0]
    middle = 0.5 * (own["i"][0] + own["i"][-1])
    print("charz_alpha3 = %.4f" % params["prop"]["alpha"][3])
    print("charz_kappa_mid = %.4f" % kappa(own, middle))
    print("charz_offset_ps = %.2f" % (params["detector"]["offset"] / PS))
    print("charz_minutes = %.2f" % ((time.time() - started) / 60))


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("characterisation failed: %s" % error, file=sys.stderr)
        sys.exit(1)
