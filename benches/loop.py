"""Closed loop on transistors at N = 12: preset from the corner's own tuning, then lock."""

import pathlib
import string
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ctrl_cosim  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402

DECKS = sim.ROOT / "benches" / "decks"

N = 12
F_REF = 50e6
PERIOD = 1 / F_REF
F_TARGET = N * F_REF
PROP_SEL = 3
STEP = 1 / F_TARGET / 50
EDGE = 200e-12
LOGIC_EDGE = 80e-12

TUNE_RELEASE = 2e-9
TUNE_FROM = 32e-9
TUNE_STOP = 82e-9
TUNE_RUNS = 8

REF_START = 5e-9
RST_RELEASE = 12e-9
HOLD_OFF = 55e-9
RELEASE_EDGE = 65e-9
SETTLE = 10e-9
PREFIX_STOP = 100e-9
REF_SHIFT_AT = 90e-9
ENABLE_AT = 120e-9

PHASE_OFFSET = 5e-9
MIN_INITIAL_ERROR = 2e-9
RUN_CYCLES = 60
LOCK_CYCLES = 20
LOCK_BOUND = 150e-12
LOCK_TOL = 5e-4


def ref_pwl(vdd, stop, shift=0.0):
    """Reference from a 50 ohm source with 200 ps edges; edges after REF_SHIFT_AT move by shift."""
    points = [(0.0, 0.0)]
    start = REF_START
    while start < stop:
        rise = start + (shift if start > REF_SHIFT_AT else 0.0)
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd),
                   (rise + PERIOD / 2 + EDGE, 0.0)]
        start += PERIOD
    return " ".join("%.6g %.6g" % point for point in points)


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


def code_sources(band, fine, vdd):
    """The logic's outputs at a fixed code, through the same 1 kohm as its drivers."""
    levels = [("band_t%d" % k, k < band) for k in range(15)]
    levels += [("fine%d" % k, (fine >> k) & 1) for k in range(10)]
    levels += [("n%d" % k, (N >> k) & 1) for k in range(4)]
    levels += [("prop_sel%d" % k, (PROP_SEL >> k) & 1) for k in range(3)]
    return "\n".join("v%s %s_drive 0 %g\nr%s %s_drive %s 1k" % (name, name, vdd if on else 0.0,
                                                                 name, name, name)
                     for name, on in levels)


def preset_ic(band, fine, vdd):
    """The controller's reset outputs at the DC point, where its bridges still read zero."""
    levels = [("band_t%d" % k, k < band) for k in range(15)]
    levels += [("fine%d" % k, (fine >> k) & 1) for k in range(10)]
    levels += [("n%d" % k, (N >> k) & 1) for k in range(4)]
    levels += [("prop_sel%d" % k, (PROP_SEL >> k) & 1) for k in range(3)]
    levels += [("hold", 1), ("holdb", 0), ("pfd_en", 0)]
    return "\n".join(".ic v(%s)=%g" % (name, vdd if on else 0.0) for name, on in levels)


def ctrl_instance():
    nodes = {port: port for port in
             ["vdd", "vss"] + ctrl_cosim.bits(ctrl_cosim.INPUTS, "lsb")
             + ctrl_cosim.bits(ctrl_cosim.OUTPUTS, "lsb")}
    return ctrl_cosim.instance("ctrl", nodes)


class Loop:
    def __init__(self, corner):
        self.corner = corner
        self.runs = 0

    def controller(self, band, fine):
        """The controller with the preset as its reset state, so the DC point has the preset."""
        image = self.corner.folder / "ctrl.vvp"
        sources = sorted(str(path) for path in (sim.ROOT / "rtl").glob("*.sv"))
        if not sources:
            raise sim.SimError("no RTL found")
        command = ["iverilog", "-g2012", "-s", "fostile_ctrl", "-o", str(image),
                   "-P", "fostile_ctrl.BAND_RESET=%d" % band,
                   "-P", "fostile_ctrl.FINE_RESET=%d" % fine] + sources
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise sim.SimError("controller build failed: %s" % done.stderr.strip())
        include = self.corner.folder / "ctrl.inc"
        include.write_text(ctrl_cosim.subcircuit(image))
        return include

    def open_loop(self, band, fine):
        """Frequency at a fixed code after release of hold."""
        if self.runs >= TUNE_RUNS:
            raise sim.SimError("tuning search needed more than %d runs" % TUNE_RUNS)
        self.runs += 1
        name = "tune%02d" % self.runs
        vdd = self.corner.vdd
        deck = string.Template((DECKS / "loop_tune.sp").read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, vdd="%g" % vdd,
            codes=code_sources(band, fine, vdd),
            release="%.6g" % TUNE_RELEASE, release_end="%.6g" % (TUNE_RELEASE + LOGIC_EDGE),
            step="%.4g" % STEP, stop="%.6g" % TUNE_STOP)
        folder = self.corner.folder / name
        sim.run_deck(deck, folder, name)
        wave = sim.read_wrdata(folder / "tune.txt")
        t = wave["time"]
        half = vdd / 2
        out = measure.crossings(t, wave["v(clk_out)"], half, "rise")
        out = out[out >= TUNE_FROM]
        if len(out) < 10:
            raise sim.SimError("ring did not run at band %d fine %d" % (band, fine))
        return measure.frequency(out)

    def prefix(self, band, fine):
        """The closed deck up to before the reference shift: the divider's own phase after release."""
        wave, _ = self.closed(band, fine, PREFIX_STOP, 0.0, "prefix")
        t = wave["time"]
        half = self.corner.vdd / 2
        div = measure.crossings(t, wave["v(xtop.div)"], half, "rise")
        out = measure.crossings(t, wave["v(clk_out)"], half, "rise")
        out = out[out >= RELEASE_EDGE + SETTLE]
        if len(out) < 5:
            raise sim.SimError("ring did not run after release in the closed deck")
        return div, measure.frequency(out)

    def preset(self):
        """Band and fine word nearest 600 MHz, by secant steps over the whole code."""
        def split(code):
            band = min(15, max(0, int(round((code - 512) / 768))))
            return band, min(1023, max(0, code - 768 * band))

        points = []
        for code in (7 * 768 + 512, 10 * 768 + 512):
            points.append((code, self.open_loop(*split(code))))
        while True:
            (c0, f0), (c1, f1) = points[-2], points[-1]
            if f1 == f0:
                raise sim.SimError("frequency does not move with the code near %d" % c1)
            code = int(round(c1 + (F_TARGET - f1) * (c1 - c0) / (f1 - f0)))
            code = min(15 * 768 + 1023, max(0, code))
            if code == c1 or abs(f1 - F_TARGET) < 0.5 * abs((f1 - f0) / (c1 - c0)):
                break
            if self.runs >= TUNE_RUNS:
                raise sim.SimError("no code within half a step of 600 MHz in %d runs"
                                   % self.runs)
            points.append((code, self.open_loop(*split(code))))
        band, fine = split(points[-1][0])
        return band, fine, points[-1][1]

    def closed(self, band, fine, stop, shift, name="closed"):
        vdd = self.corner.vdd
        deck = string.Template((DECKS / "loop.sp").read_text()).substitute(
            header=self.corner.header, netlist=self.corner.netlist, root=sim.ROOT,
            ctrl=self.controller(band, fine), ctrl_instance=ctrl_instance(),
            config=config_sources(band, fine, vdd), preset=preset_ic(band, fine, vdd),
            rst_pwl=step_pwl(RST_RELEASE, vdd),
            en_pwl=step_pwl(ENABLE_AT, vdd), ref_edges=ref_pwl(vdd, stop, shift),
            step="%.4g" % STEP, stop="%.6g" % stop)
        folder = self.corner.folder / name
        started = time.time()
        sim.run_deck(deck, folder, name)
        return sim.read_wrdata(folder / "waves.txt"), time.time() - started


def reference_shift(div, f):
    """Delay of the reference that puts a div edge PHASE_OFFSET ahead of each compared ref edge."""
    settled = div[(div >= RELEASE_EDGE + SETTLE) & (div <= PREFIX_STOP)]
    if len(settled) < 1:
        raise sim.SimError("no divider edge after the ring settled")
    period = N / f
    wanted = ENABLE_AT + PERIOD
    predicted = settled[-1] + np.round((wanted - settled[-1]) / period) * period
    return (predicted + PHASE_OFFSET - REF_START) % PERIOD


def judge(wave, stop, vdd):
    t = wave["time"]
    half = vdd / 2
    ref = measure.crossings(t, wave["v(clk_ref)"], half, "rise")
    div = measure.crossings(t, wave["v(xtop.div)"], half, "rise")
    out = measure.crossings(t, wave["v(clk_out)"], half, "rise")
    end = stop - PERIOD
    window = (end - (LOCK_CYCLES + 0.5) * PERIOD, end)
    verdict = measure.lock_verdict(ref, div, out, F_TARGET, window, LOCK_BOUND, LOCK_CYCLES,
                                   LOCK_TOL)
    falls = measure.crossings(t, wave["v(clk_ref)"], half, "fall")
    enabled = falls[falls > ENABLE_AT]
    if len(enabled) < 1:
        raise sim.SimError("no reference edge after the detector was enabled")
    compared = ref[ref > enabled[0]]
    errors = measure.phase_errors(compared, div)
    keep = (out >= window[0]) & (out <= window[1])
    figures = dict(verdict)
    figures["initial_error"] = errors[0]
    figures["spur"] = measure.spur_dbc(out[keep], F_REF)
    figures["power"] = measure.supply_power(t, -wave["i(vdd)"], vdd, window)
    return figures, (ref, div, out)


def main():
    corner = sim.Corner.from_env()
    loop = Loop(corner)
    band, fine, f_preset = loop.preset()
    print("preset_band = %d" % band)
    print("preset_fine = %d" % fine)
    print("preset_mhz = %.3f" % (f_preset / 1e6))
    print("tune_runs = %d" % loop.runs)

    div, f_start = loop.prefix(band, fine)
    shift = reference_shift(div, f_start)
    stop = ENABLE_AT + (RUN_CYCLES + 2) * PERIOD
    wave, elapsed = loop.closed(band, fine, stop, shift)
    figures, edges = judge(wave, stop, corner.vdd)
    if not abs(figures["initial_error"]) >= MIN_INITIAL_ERROR:
        raise sim.SimError("initial phase error %.3g s is under %.3g s"
                           % (figures["initial_error"], MIN_INITIAL_ERROR))

    print("initial_phase_error_ns = %.3f" % (figures["initial_error"] * 1e9))
    print("locked = %d" % figures["locked"])
    print("static_phase_error_ps = %.2f" % (abs(figures["static_phase_error"]) * 1e12))
    print("max_phase_error_ps = %.2f" % (figures["max_abs_error"] * 1e12))
    print("f_locked_mhz = %.4f" % (figures["f_mean"] / 1e6))
    print("spur_dbc = %.2f" % figures["spur"])
    print("power_mw = %.3f" % (figures["power"] * 1e3))
    print("closed_loop_minutes = %.2f" % (elapsed / 60))

    history = measure.cycle_history(*edges)
    np.savetxt(corner.folder / "lock_history.csv", np.column_stack(history), delimiter=",",
               header="cycle,phase_error_ps,f_mhz", comments="")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ctrl_cosim.CosimError, ValueError) as error:
        print("loop bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
