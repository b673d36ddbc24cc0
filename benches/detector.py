"""Detector bench: PFD and BBPD zeros on the shared ref and div nets, and their offset."""

import pathlib
import re
import string
import sys
import time

import numpy as np

from benches import cost, loop, measure, sim

DECK = sim.ROOT / "benches" / "decks" / "detector.sp"
TRANSFER_DECK = sim.ROOT / "benches" / "decks" / "transfer.sp"

PS = 1e-12
START = 2e-9
PERIOD = 5e-9
REF_PERIOD = 20e-9
REF_EDGE = 200e-12
DIV_EDGE = 50e-12
DIV_HIGH = 0.3
MAX_STEP = 10e-12

COARSE = tuple(x * PS for x in (-2000, -1000, -500, -200, 0, 100, 300, 500, 1000, 2000))
DISABLED = tuple(x * PS for x in (-500, 500, 0))
FINE_SPAN = 80 * PS
FINE_STEP = 10 * PS
FAR = 200 * PS
PREP = 500 * PS
BISECT_SPAN = 150 * PS
BISECT_RUNS = 10
NEAR = 1 * PS
RESOLVED = 0.8
READ_MARGIN = 100 * PS

TRANSFER_ERRORS = tuple(x * PS for x in (-300, -250, -200, -150, -100, -50, -25, 0, 25, 50,
                                         100, 150, 200, 250, 350))
TRANSFER_START = 20e-9
TRANSFER_SPACING = 10e-9
RING_RELEASE = 2e-9
CHARGE_LEAD = 0.5e-9
CHARGE_SPAN = 4e-9
IDLE_SPAN = 2e-9
NEAR_SPAN = 50 * PS
FAR_FROM = 150 * PS
MISMATCH_LIB = re.compile(r"^\s*\.lib\s+\S+\s+\S+_mismatch\s*$", re.IGNORECASE | re.MULTILINE)


def pulse_width(t, v, level, begin, end):
    """Width of the first pulse above level that starts in [begin, end), or 0 if none starts.

    A pulse that starts in the window but never falls back below level raises.
    """
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    started = rises[(rises >= begin) & (rises < end)]
    if started.size == 0:
        return 0.0
    ends = falls[falls > started[0]]
    if ends.size == 0:
        raise ValueError("pulse starting at %.4g s never ends" % started[0])
    return float(ends[0] - started[0])


def edge_in(edges, begin, end, name):
    """The one edge in [begin, end); none or several raise."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= begin) & (edges < end)]
    if inside.size != 1:
        raise ValueError("%d %s edges between %.4g and %.4g s, expected one"
                         % (inside.size, name, begin, end))
    return float(inside[0])


def read_time(ref_at, div_at, ref_edges, div_edges, end):
    """When the controller takes the decision made at div_at: READ_MARGIN before the next
    clk_ref edge, or before the next div edge or the end of the run if one comes first."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    values = np.concatenate([[ref_at, div_at, end], ref_edges, div_edges])
    if not np.all(np.isfinite(values)):
        raise ValueError("edge times or run end are not finite")
    read = min([end] + list(ref_edges[ref_edges > ref_at]) + list(div_edges[div_edges > div_at]))
    read -= READ_MARGIN
    if read <= div_at:
        raise ValueError("no time to read the decision made at %.4g s" % div_at)
    return float(read)


def decision(early, late, vdd):
    """1 for early (div before ref), 0 for late; anything else raises."""
    high, low = 0.8 * vdd, 0.2 * vdd
    if early > high and late < low:
        return 1
    if late > high and early < low:
        return 0
    raise ValueError("bbpd undecided: early %.3f V, late %.3f V" % (early, late))


def zero_crossing(x, y):
    """Where y changes sign, by linear interpolation, for x increasing and exactly one change.

    A value of exactly zero counts as positive.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.size != y.size or x.size < 2:
        raise ValueError("need matching x and y with at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y is not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must be strictly increasing")
    positive = y >= 0
    change = np.flatnonzero(positive[1:] != positive[:-1])
    if change.size != 1:
        raise ValueError("y changes sign %d times, expected once" % change.size)
    k = change[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2 or np.ptp(x) == 0:
        raise ValueError("need at least two distinct x values")
    return float(np.polyfit(x, y, 1)[0])


def resolution_time(t, a, b, start, vdd):
    """Time after start until the latch outputs a and b differ by most of the supply."""
    t = np.asarray(t, dtype=float)
    gap = np.abs(np.asarray(a, dtype=float) - np.asarray(b, dtype=float))
    done = np.flatnonzero((t >= start) & (gap >= RESOLVED * vdd))
    if done.size == 0:
        raise ValueError("latch has not resolved after %.4g s" % start)
    return float(t[done[0]] - start)


def overlap(rows):
    """Longest losing pulse, on up and dn or on upb and dnb, over all cycles."""
    if not rows:
        raise ValueError("no cycles")
    return max(min(row["widths"][pair:pair + 2]) for row in rows for pair in (0, 2))


class Bisection:
    """Search for the source offset at which the decision flips, in a fixed number of steps."""

    def __init__(self, low, high, count):
        if not high > low:
            raise ValueError("bracket [%g, %g] is empty" % (low, high))
        self.low, self.high, self.left = low, high, count
        self.seen = set()

    @property
    def middle(self):
        return 0.5 * (self.low + self.high)

    def flipped(self):
        """True once both decisions have been seen, so the flip lies inside the bracket."""
        return len(self.seen) == 2

    def update(self, early):
        if self.left <= 0:
            raise ValueError("bisection already used all its steps")
        self.left -= 1
        self.seen.add(bool(early))
        if early:
            self.low = self.middle
        else:
            self.high = self.middle


def compare_charges(t, current, starts, span, idle):
    """Charge from each start over span, less the mean current of the idle time just before it."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if t.ndim != 1 or t.size != current.size or t.size < 2 or starts.size < 1:
        raise ValueError("need matching time and current and at least one start")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current)) and np.all(np.isfinite(starts))):
        raise ValueError("time, current or starts is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    if not (span > 0 and idle > 0):
        raise ValueError("span and idle time must be positive")
    if np.any(np.diff(starts) < span + idle):
        raise ValueError("compares closer than their window and idle time")
    charges = []
    for start in starts:
        window = (t >= start) & (t <= start + span)
        before = (t >= start - idle) & (t <= start)
        if np.count_nonzero(window) < 2 or np.count_nonzero(before) < 2:
            raise ValueError("no samples around the compare at %.4g s" % start)
        quiet = np.trapezoid(current[before], t[before]) / (t[before][-1] - t[before][0])
        span_taken = t[window][-1] - t[window][0]
        charges.append(float(np.trapezoid(current[window], t[window]) - quiet * span_taken))
    return np.array(charges)


def transfer_figures(errors, charges):
    """Slope within NEAR_SPAN of zero error, mean of the slopes beyond FAR_FROM on either side,
    the near slope's deviation from the far one in percent, and the charge at zero error."""
    x = np.asarray(errors, dtype=float)
    y = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.size != y.size:
        raise ValueError("need matching errors and charges")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("errors or charges are not finite")
    if np.any(np.diff(x) <= 0):
        raise ValueError("errors must be strictly increasing")
    if not x[0] < 0 < x[-1]:
        raise ValueError("errors do not span zero")
    near = np.abs(x) <= NEAR_SPAN * (1 + 1e-6)
    low = x <= -FAR_FROM
    high = x >= FAR_FROM
    if np.count_nonzero(near) < 3 or np.count_nonzero(low) < 2 or np.count_nonzero(high) < 2:
        raise ValueError("too few errors near zero or far from it")
    near_slope = slope(x[near], y[near])
    far_slope = 0.5 * (slope(x[low], y[low]) + slope(x[high], y[high]))
    if not far_slope > 0:
        raise ValueError("charge falls as the error grows (far slope %.3g A)" % far_slope)
    return {"near": near_slope, "far": far_slope,
            "deviation_pct": abs(near_slope / far_slope - 1) * 100,
            "zero": float(np.interp(0.0, x, y))}


def mismatch_header(path):
    """True for a header that selects the kit's mismatch sections, as a sample's does."""
    return bool(MISMATCH_LIB.search(pathlib.Path(path).read_text()))


def stop_time(refs, period, falls):
    """The end of a run, a period after the last ref edge when its falling edges are read,
    else where the last ref starts to fall, long after the bbpd has latched its decision."""
    if falls:
        return refs[-1] + period
    return refs[-1] + period / 2 - REF_EDGE / 2


def pwl(rises, width, edge, vdd):
    points = ["0 0"]
    for rise in rises:
        for time_point, level in ((rise - edge / 2, 0), (rise + edge / 2, vdd),
                                  (rise + width - edge / 2, vdd), (rise + width + edge / 2, 0)):
            points.append("%.6e %.4g" % (time_point, level))
    return " ".join(points)


class Detector:
    def __init__(self, corner):
        self.corner = corner
        self.vdd = corner.vdd
        self.runs = 0

    def run(self, name, offsets, period, disable_from=None, falls=True):
        refs = [START + k * period for k in range(len(offsets))]
        divs = [r + s for r, s in zip(refs, offsets)]
        stop = stop_time(refs, period, falls)
        if disable_from is None:
            enable = "{vdd}"
        else:
            off = START + disable_from * period - period / 2
            enable = "pwl(0 {vdd} %.6e {vdd} %.6e 0)" % (off, off + 50 * PS)
        deck = string.Template(DECK.read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, enable=enable,
            ref_wave=pwl(refs, period / 2, REF_EDGE, self.vdd),
            div_wave=pwl(divs, DIV_HIGH * period, DIV_EDGE, self.vdd),
            step="%.3g" % MAX_STEP, stop="%.6e" % stop)
        folder = self.corner.folder / name
        sim.run_deck(deck, folder, name)
        self.runs += 1
        return sim.read_wrdata(folder / "detector.txt"), refs

    def cycles(self, wave, refs, period):
        t = wave["time"]
        half = self.vdd / 2
        ref_edges = measure.crossings(t, wave["v(ref)"], half, "rise")
        div_edges = measure.crossings(t, wave["v(div)"], half, "rise")
        rows = []
        for r in refs:
            begin, end = r - period / 2, r + period / 2
            ref_at = edge_in(ref_edges, begin, end, "ref")
            div_at = edge_in(div_edges, begin, end, "div")
            low = min(ref_at, div_at) - period / 4
            high = max(ref_at, div_at) + period / 4
            widths = [pulse_width(t, wave["v(up)"], half, low, high),
                      pulse_width(t, wave["v(dn)"], half, low, high),
                      pulse_width(t, -wave["v(upb)"], -half, low, high),
                      pulse_width(t, -wave["v(dnb)"], -half, low, high)]
            keep = (t >= low) & (t < high)
            peaks = [wave["v(up)"][keep].max(), wave["v(dn)"][keep].max(),
                     self.vdd - wave["v(upb)"][keep].min(), self.vdd - wave["v(dnb)"][keep].min()]
            # the controller's first synchroniser flop takes early at the next clk_ref edge
            k = np.searchsorted(t, read_time(ref_at, div_at, ref_edges, div_edges, t[-1]))
            early = decision(wave["v(early)"][k], wave["v(late)"][k], self.vdd)
            rows.append(dict(dt=div_at - ref_at, widths=widths, peaks=peaks, early=early,
                             div_at=div_at))
        return rows

    def pfd_sweep(self):
        offsets = [0.0] + list(COARSE) + list(DISABLED)
        wave, refs = self.run("coarse", offsets, PERIOD, disable_from=1 + len(COARSE))
        rows = self.cycles(wave, refs, PERIOD)
        enabled, disabled = rows[1:1 + len(COARSE)], rows[1 + len(COARSE):]
        self.disabled_pulses = sum(1 for row in disabled for peak in row["peaks"]
                                   if peak > self.vdd / 2)
        self.edges(wave, refs)

        diff = [row["widths"][0] - row["widths"][1] for row in enabled]
        guess = zero_crossing(COARSE, diff)
        fine = [guess + k * FINE_STEP for k in range(-int(FINE_SPAN / FINE_STEP),
                                                       int(FINE_SPAN / FINE_STEP) + 1)]
        wave, refs = self.run("fine", [0.0] + fine, PERIOD, falls=False)
        rows = self.cycles(wave, refs, PERIOD)[1:]
        dts = [row["dt"] for row in rows]
        diff = [row["widths"][0] - row["widths"][1] for row in rows]
        self.pfd_zero = zero_crossing(dts, diff)
        self.pfd_zero_offset = float(np.interp(self.pfd_zero, dts, fine))
        k = int(np.searchsorted(dts, self.pfd_zero))
        self.gain_near = slope(dts[k - 1:k + 1], diff[k - 1:k + 1])

        far = [row for row in enabled if abs(row["dt"]) >= FAR]
        if len(far) < 4:
            raise ValueError("too few cycles far from the zero")
        self.gain_far = slope([row["dt"] for row in far],
                              [row["widths"][0] - row["widths"][1] for row in far])
        self.overlap = overlap(enabled + rows)
        self.swing = min(min(row["peaks"]) for row in enabled + rows) / self.vdd

    def edges(self, wave, refs):
        t = wave["time"]
        half = self.vdd / 2
        delays, ramps = [], []
        for direction in ("rise", "fall"):
            source = measure.crossings(t, wave["v(ref_in)"], half, direction)
            out = measure.crossings(t, wave["v(ref)"], half, direction)
            if source.size < 3 or source.size != out.size:
                raise ValueError("ref_in and ref edges do not pair up")
            delays.append(float(np.max(out - source)))
            low = measure.crossings(t, wave["v(ref)"], 0.1 * self.vdd, direction)
            high = measure.crossings(t, wave["v(ref)"], 0.9 * self.vdd, direction)
            ramps.append(float(np.max(np.abs(high - low))))
        self.refbuf_delay = max(delays)
        self.refbuf_edge = max(ramps)
        low = measure.crossings(t, wave["v(div)"], 0.1 * self.vdd, "rise")
        high = measure.crossings(t, wave["v(div)"], 0.9 * self.vdd, "rise")
        self.div_edge = float(np.max(high - low))

    def bbpd_zero(self):
        # one run tests both histories: after an early and after a late decision
        searches = [Bisection(self.pfd_zero_offset - BISECT_SPAN,
                              self.pfd_zero_offset + BISECT_SPAN, BISECT_RUNS) for _ in range(2)]
        for step in range(BISECT_RUNS):
            tested = [search.middle for search in searches]
            offsets = [-PREP, tested[0], PREP, tested[1]]
            wave, refs = self.run("bisect%02d" % step, offsets, PERIOD, falls=False)
            rows = self.cycles(wave, refs, PERIOD)
            if rows[0]["early"] != 1 or rows[2]["early"] != 0:
                raise ValueError("bbpd gives the wrong sign %.0f ps from its zero" % (PREP / PS))
            for search, row in zip(searches, (rows[1], rows[3])):
                search.update(row["early"])
        if not all(search.flipped() for search in searches):
            raise ValueError("bbpd zero lies outside %.0f ps of the pfd zero" % (BISECT_SPAN / PS))
        # measured net dt at the last tested offsets, moved to the final midpoints
        zeros = [row["dt"] + (search.middle - offset)
                 for search, row, offset in zip(searches, (rows[1], rows[3]), tested)]
        self.bbpd_zero_value = 0.5 * (zeros[0] + zeros[1])
        self.hysteresis = abs(zeros[0] - zeros[1])
        self.bbpd_zero_offset = 0.5 * (searches[0].middle + searches[1].middle)

    def resolution(self):
        offsets = [-PREP, self.bbpd_zero_offset + NEAR, PREP, self.bbpd_zero_offset - NEAR]
        wave, refs = self.run("resolve", offsets, REF_PERIOD)
        rows = self.cycles(wave, refs, REF_PERIOD)
        t = wave["time"]
        times = [resolution_time(t, wave["v(xbbpd.sense_early)"], wave["v(xbbpd.sense_late)"],
                                 rows[k]["div_at"], self.vdd) for k in (1, 3)]
        self.resolve = max(times)
        if self.resolve > REF_PERIOD / 2:
            raise ValueError("bbpd takes %.3g s to resolve" % self.resolve)
        first = refs[0] - START / 2
        keep = (t >= first) & (t <= first + len(refs) * REF_PERIOD)
        span = t[keep][-1] - t[keep][0]
        self.currents = {name: -float(np.trapezoid(wave["i(vdd_%s)" % name][keep], t[keep])) / span
                         for name in ("refbuf", "pfd", "bbpd")}

    def transfer(self):
        """Charge into vring per compare against the error at the PFD inputs, with prop fed by
        the DAC's replica at the code nearest 600 MHz and the ring running at that code."""
        tuning = loop.Loop(self.corner)
        # only the code and its idle frequency are read, so the tuning runs stop before UP
        point = tuning.preset(idle_only=True)
        self.operating = point
        self.tune_runs = tuning.runs
        base = self.pfd_zero_offset - self.pfd_zero
        offsets = [base] + [base + error for error in TRANSFER_ERRORS]
        refs = [TRANSFER_START + k * TRANSFER_SPACING for k in range(len(offsets))]
        divs = [r + s for r, s in zip(refs, offsets)]
        stop = refs[-1] + TRANSFER_SPACING
        vdd = self.vdd
        deck = string.Template(TRANSFER_DECK.read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, vdd="%g" % vdd,
            codes=loop.code_sources(point["band"], point["fine"], vdd),
            release="%.6g" % RING_RELEASE, release_end="%.6g" % (RING_RELEASE + loop.LOGIC_EDGE),
            state=loop.outbuf_state(vdd, "xout."),
            ref_wave=pwl(refs, TRANSFER_SPACING / 2, REF_EDGE, vdd),
            div_wave=pwl(divs, DIV_HIGH * TRANSFER_SPACING, DIV_EDGE, vdd),
            step="%.3g" % MAX_STEP, stop="%.6e" % stop)
        folder = self.corner.folder / "transfer"
        sim.run_deck(deck, folder, "transfer")
        self.runs += 1
        wave = sim.read_wrdata(folder / "transfer.txt")

        t = wave["time"]
        ref_edges = measure.crossings(t, wave["v(ref)"], vdd / 2, "rise")
        div_edges = measure.crossings(t, wave["v(div)"], vdd / 2, "rise")
        errors, starts = [], []
        for r in refs[1:]:
            begin, end = r - TRANSFER_SPACING / 2, r + TRANSFER_SPACING / 2
            ref_at = edge_in(ref_edges, begin, end, "ref")
            div_at = edge_in(div_edges, begin, end, "div")
            errors.append(div_at - ref_at)
            starts.append(min(ref_at, div_at) - CHARGE_LEAD)
        charges = compare_charges(t, wave["i(viprop)"], starts, CHARGE_SPAN, IDLE_SPAN)
        self.transfer_points = list(zip(errors, charges))
        self.transfer_result = transfer_figures(errors, charges)
        self.transfer_vring = loop.window_mean(t, wave["v(vring)"], refs[0] - IDLE_SPAN, stop)
        with open(self.corner.folder / "transfer.csv", "w") as out:
            out.write("error_ps,charge_fc\n")
            for error, charge in self.transfer_points:
                out.write("%.2f,%.3f\n" % (error / PS, charge / 1e-15))


def main():
    corner = sim.Corner.from_env()
    started = time.time()
    bench = Detector(corner)
    bench.pfd_sweep()
    bench.bbpd_zero()
    bench.resolution()
    offset = bench.bbpd_zero_value - bench.pfd_zero

    print("static_phase_error_ps = %.2f" % abs(offset / PS))
    print("zero_offset_ps = %.2f" % (offset / PS))
    print("pfd_zero_ps = %.2f" % (bench.pfd_zero / PS))
    print("bbpd_zero_ps = %.2f" % (bench.bbpd_zero_value / PS))
    print("bbpd_hysteresis_ps = %.2f" % (bench.hysteresis / PS))
    print("bbpd_resolve_ps = %.1f" % (bench.resolve / PS))
    print("pfd_overlap_ps = %.1f" % (bench.overlap / PS))
    print("pfd_min_swing = %.3f" % bench.swing)
    print("pfd_gain_near_zero = %.3f" % bench.gain_near)
    print("pfd_gain_far = %.3f" % bench.gain_far)
    print("pfd_disabled_pulses = %d" % bench.disabled_pulses)
    print("refbuf_delay_ps = %.1f" % (bench.refbuf_delay / PS))
    print("refbuf_edge_ps = %.1f" % (bench.refbuf_edge / PS))
    print("div_edge_ps = %.1f" % (bench.div_edge / PS))
    for name, current in bench.currents.items():
        print("%s_current_ua = %.2f" % (name, current * 1e6))

    # a mismatch sample leaves the transfer out, which the rows read at nominal only
    if not mismatch_header(corner.header):
        watch = time.time()
        bench.transfer()
        result = bench.transfer_result
        print("prop_linearity_pct = %.2f" % result["deviation_pct"])
        print("prop_zero_charge_fc = %.2f" % abs(result["zero"] / 1e-15))
        print("prop_zero_charge_signed_fc = %.2f" % (result["zero"] / 1e-15))
        print("prop_slope_near_ma = %.4f" % (result["near"] * 1e3))
        print("prop_slope_far_ma = %.4f" % (result["far"] * 1e3))
        print("transfer_tune_runs = %d" % bench.tune_runs)
        print("transfer_band = %d" % bench.operating["band"])
        print("transfer_fine = %d" % bench.operating["fine"])
        print("transfer_mhz = %.2f" % (bench.operating["f"] / 1e6))
        print("transfer_vring_v = %.3f" % bench.transfer_vring)
        print("transfer_minutes = %.2f" % ((time.time() - watch) / 60))
    print("detector_runs = %d" % bench.runs)
    print("detector_minutes = %.2f" % ((time.time() - started) / 60))
    cost.report()


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("detector bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
