"""Drift weights of the controller's N-step word scaling, fitted on the model's measured curves.

The fit writes rtl/drift_pkg.sv. Run it again whenever the ring or the DAC's LSB changes:

    python3 -m model.drift_weights --write tests/cases/drift_params/params_*.json
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from model import params as schema
from model.dac import Dac, operating_point
from model.reference import F_REF
from model.ring import Ring

ROOT = pathlib.Path(__file__).resolve().parent.parent

PACKAGE = ROOT / "rtl" / "drift_pkg.sv"
DAC_PACKAGE = ROOT / "rtl" / "dac_pkg.sv"
RATIOS = tuple(range(6, 13))
REFERENCE = 12
SEARCH_TEMPS = (-40.0, 27.0, 125.0)
STEP_TEMPS = (-40.0, 0.0, 27.0, 60.0, 90.0, 125.0)

# widths of drift_weight and the scaling datapath in rtl/word_table.sv
ONE = 1024
SLOPE_SHIFT = 16
WEIGHT_BITS = 12
SLOPE_BITS = 13
SLOW_BITS = 16
PRODUCT_BITS = 29
RESULT_BITS = 11
MAGNITUDE_BITS = 15
QUOTIENT_TOP = 4095
FINE_TOP = 1023
MIDDLE = 512
MARGIN = 32
BANDS = 16
CENTRE_GRAIN = 100

# integer search around the least-squares line
WEIGHT_REACH = 4
SLOPE_COARSE = (256, 16)
SLOPE_FINE = (16, 1)


class DriftError(ValueError):
    pass


def wrap(value, bits):
    """A signed value kept to a two's-complement width, as a cast in the RTL does."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def fits(value, bits):
    return -(1 << (bits - 1)) <= value < (1 << (bits - 1))


def rtl_weight(weight, slope, slow):
    """drift_weight of the RTL: weight + slope * slow / 65536, in its widths."""
    product = wrap(wrap(slope, SLOPE_BITS) * wrap(slow, SLOW_BITS), PRODUCT_BITS)
    total = wrap(wrap(weight, WEIGHT_BITS) + wrap(product >> SLOPE_SHIFT, WEIGHT_BITS), WEIGHT_BITS)
    return total & ((1 << RESULT_BITS) - 1)


def dac_law(path=DAC_PACKAGE):
    """BASE and BAND_UNIT of the controller's current count, from rtl/dac_pkg.sv."""
    text = pathlib.Path(path).read_text()
    found = {}
    for name in ("BASE", "BAND_UNIT"):
        match = re.search(r"localparam int %s\s*=\s*(\d+);" % name, text)
        if match is None:
            raise DriftError("no %s in %s" % (name, path))
        found[name] = int(match.group(1))
    return found["BASE"], found["BAND_UNIT"]


class Corner:
    """One parameter file's ring and DAC, with the words the controller holds at its temperatures."""

    def __init__(self, params, law):
        self.name = params["corner"]
        self.ring = Ring(params["ring"])
        self.dac = Dac(params["dac"])
        self.base, self.band_unit = law
        self._rings = {}

    def at(self, temp):
        if temp not in self._rings:
            self._rings[temp] = (self.ring.at(temp), self.dac.at(temp))
        return self._rings[temp]

    def fine(self, temp, band, frequency):
        """The real fine code of a band that runs the ring at a frequency."""
        ring, dac = self.at(temp)
        current = ring.current_for(frequency)
        ideal = current + dac.gout * (ring.voltage(current) - dac.v_at)
        return (ideal - dac.i_base - band * dac.i_band) / dac.i_lsb

    def frequency(self, temp, band, fine):
        ring, dac = self.at(temp)
        return operating_point(dac, ring, band, fine)[2]

    def step(self, temp):
        """The band step S that band search measures, in fine codes."""
        _, dac = self.at(temp)
        return int(round(dac.i_band / dac.i_lsb))

    def stored(self, temp, ratio):
        """Band search's word: the band whose fine code lies nearest code 512."""
        target = ratio * F_REF
        best = None
        for band in range(BANDS):
            fine = self.fine(temp, band, target)
            if 0 <= fine <= FINE_TOP and (best is None or abs(fine - MIDDLE) < abs(best[1] - MIDDLE)):
                best = (band, fine)
        if best is None:
            raise DriftError("%s: no word reaches N = %d at %g degC" % (self.name, ratio, temp))
        return best[0], int(round(best[1]))

    def live(self, temp, band, ratio, step):
        """The locked word at another temperature, recentred from the stored band."""
        target = ratio * F_REF
        for _ in range(BANDS):
            fine = self.fine(temp, band, target)
            if band != BANDS - 1 and fine > MIDDLE + (step >> 1) + MARGIN:
                band += 1
            elif band != 0 and fine < MIDDLE - (step >> 1) - MARGIN:
                band -= 1
            else:
                return band, int(round(fine))
        raise DriftError("%s: the live word of N = %d does not settle" % (self.name, ratio))

    def current(self, band, fine):
        return self.base + band * self.band_unit + fine


class Search:
    """The words of every N found at one temperature of one corner."""

    def __init__(self, corner, temp):
        self.corner = corner
        self.temp = temp
        self.step = corner.step(temp)
        self.words = {ratio: corner.stored(temp, ratio) for ratio in RATIOS}
        self.current_12 = corner.current(*self.words[REFERENCE])

    def slow(self, centre):
        return self.current_12 - centre

    def drift(self, ratio, temp):
        """How far the word of N has moved, in fine codes of its stored band."""
        band, fine = self.words[ratio]
        return self.corner.fine(temp, band, ratio * F_REF) - self.corner.fine(self.temp, band, ratio * F_REF)

    def load(self, temp, ratio_from, ratio_to, weight_from, weight_to):
        """The word that an N step loads at another temperature, as the RTL computes it."""
        corner, step = self.corner, self.step
        band_from, fine_from = self.words[ratio_from]
        band, word = corner.live(temp, band_from, ratio_from, step)
        delta = word + (band - band_from) * step - fine_from
        magnitude = abs(delta)
        if not fits(delta, SLOW_BITS) or magnitude >> MAGNITUDE_BITS:
            raise DriftError("%s: a drift of %d codes overflows the scaling" % (corner.name, delta))
        if weight_from == 0:
            raise DriftError("a drift weight of zero divides the scaling")
        quotient = min(magnitude * weight_to // weight_from, QUOTIENT_TOP)
        band, fitted = self.words[ratio_to]
        fitted = fitted - quotient if delta < 0 else fitted + quotient
        while True:
            if band != BANDS - 1 and fitted > MIDDLE + (step >> 1) + MARGIN:
                fitted -= step
                band += 1
            elif band != 0 and fitted < MIDDLE - (step >> 1) - MARGIN:
                fitted += step
                band -= 1
            else:
                break
        return band, min(max(fitted, 0), FINE_TOP)

    def error(self, temp, ratio_from, ratio_to, table, centre):
        """The loaded word's frequency error against the new target, a fraction."""
        slow = self.slow(centre)
        weights = {ratio: rtl_weight(*table[ratio], slow) for ratio in (ratio_from, ratio_to)}
        band, fine = self.load(temp, ratio_from, ratio_to, weights[ratio_from], weights[ratio_to])
        return self.corner.frequency(temp, band, fine) / (ratio_to * F_REF) - 1


def load_corners(paths, law=None):
    if not paths:
        raise DriftError("no parameter files given")
    law = law or dac_law()
    corners = [Corner(schema.load(path), law) for path in paths]
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise DriftError("two parameter files hold the corner %s"
                         % [n for n in names if names.count(n) > 1][0])
    return corners


def searches(corners, search_temps=SEARCH_TEMPS):
    return [Search(corner, temp) for corner in corners for temp in search_temps]


def worst(cases):
    """The case of largest magnitude of error; the first such case on a tie."""
    cases = list(cases)
    if not cases:
        raise DriftError("no step to judge")
    for case in cases:
        if not math.isfinite(case["error"]):
            raise DriftError("no frequency for the step %r" % (case,))
    return max(cases, key=lambda case: abs(case["error"]))


def steps(runs, table, centre, pairs, step_temps=STEP_TEMPS):
    """Every step of every pair, searched and stepped at every temperature."""
    for run in runs:
        for temp in step_temps:
            for ratio_from, ratio_to in pairs:
                yield {"corner": run.corner.name, "search": run.temp, "step": temp,
                       "from": ratio_from, "to": ratio_to,
                       "error": run.error(temp, ratio_from, ratio_to, table, centre)}


def every_pair():
    return [(a, b) for a in RATIOS for b in RATIOS if a != b]


def choose_centre(runs):
    low = min(run.current_12 for run in runs)
    high = max(run.current_12 for run in runs)
    return int(round((low + high) / 2 / CENTRE_GRAIN)) * CENTRE_GRAIN


def least_squares(runs, ratio, centre, step_temps):
    """W and s of drift_N * 1024 = (W + s * slow / 65536) * drift_12, over every run and temperature."""
    rows, goals = [], []
    for run in runs:
        scale = run.slow(centre) / (1 << SLOPE_SHIFT)
        for temp in step_temps:
            if temp == run.temp:
                continue
            drift_12 = run.drift(REFERENCE, temp)
            rows.append([drift_12, drift_12 * scale])
            goals.append(run.drift(ratio, temp) * ONE)
    if not rows:
        raise DriftError("no temperature to fit the drift over")
    solution = np.linalg.lstsq(np.array(rows), np.array(goals), rcond=None)[0]
    return int(round(solution[0])), int(round(solution[1]))


def score(runs, ratio, table, centre, step_temps):
    cases = list(steps(runs, table, centre, [(ratio, REFERENCE), (REFERENCE, ratio)], step_temps))
    return abs(worst(cases)["error"]), sum(case["error"] ** 2 for case in cases)


def refine(runs, ratio, start, table, centre, step_temps):
    """The integer W and s near a start whose steps to and from N = 12 miss least."""
    best = None
    weight_0, slope_0 = start
    for reach, grain in (SLOPE_COARSE, SLOPE_FINE):
        for weight in range(weight_0 - WEIGHT_REACH, weight_0 + WEIGHT_REACH + 1):
            for slope in range(slope_0 - reach, slope_0 + reach + 1, grain):
                if not (fits(weight, WEIGHT_BITS) and fits(slope, SLOPE_BITS)):
                    continue
                trial = dict(table)
                trial[ratio] = (weight, slope)
                key = score(runs, ratio, trial, centre, step_temps) + (abs(weight - start[0]),
                                                                      abs(slope - start[1]))
                if best is None or key < best[0]:
                    best = (key, (weight, slope))
        weight_0, slope_0 = best[1]
    return best[1]


def fit(corners, search_temps=SEARCH_TEMPS, step_temps=STEP_TEMPS):
    """Centre and table {N: (W, s)} of the weight lines."""
    runs = searches(corners, search_temps)
    centre = choose_centre(runs)
    table = {REFERENCE: (ONE, 0)}
    for ratio in RATIOS[:-1]:
        table[ratio] = least_squares(runs, ratio, centre, step_temps)
    for ratio in RATIOS[:-1]:
        table[ratio] = refine(runs, ratio, table[ratio], table, centre, step_temps)
    check_widths(runs, table, centre)
    return centre, dict(sorted(table.items()))


def check_widths(runs, table, centre):
    for ratio, (weight, slope) in table.items():
        if not (fits(weight, WEIGHT_BITS) and fits(slope, SLOPE_BITS)):
            raise DriftError("N = %d: weight %d or slope %d overflows the RTL's widths"
                             % (ratio, weight, slope))
        for run in runs:
            slow = run.slow(centre)
            exact = weight + (slope * slow >> SLOPE_SHIFT)
            if not fits(slow, SLOW_BITS) or not 0 < exact < (1 << RESULT_BITS):
                raise DriftError("N = %d: weight %d at I12 = %d overflows the RTL's widths"
                                 % (ratio, exact, run.current_12))


def render(centre, table, sources):
    """The package's text; sources name the parameter files."""
    names = []
    for source in sources:
        source = pathlib.Path(source).resolve()
        names.append(source.relative_to(ROOT).as_posix() if source.is_relative_to(ROOT) else source.name)
    lines = ["// generated by model/drift_weights.py from %s" % ", ".join(sorted(names)),
             "`timescale 1ps / 1ps",
             "",
             "package drift_pkg;",
             "",
             "  // weight of N in 1/1024 of N = 12: WEIGHT + SLOPE * (I12 - CENTRE) / 65536",
             "  localparam int CENTRE = %d;" % centre,
             ""]
    for name, bits, column in (("weight", WEIGHT_BITS, 0), ("slope", SLOPE_BITS, 1)):
        lines.append("  function automatic logic signed [%d:0] %s(logic [3:0] ratio);" % (bits - 1, name))
        lines.append("    case (ratio)")
        for ratio in RATIOS:
            value = table[ratio][column]
            label = "default:" if ratio == REFERENCE else "4'd%d:" % ratio
            sign = "-" if value < 0 else ""
            lines.append("      %-8s %s = %s%d'sd%d;" % (label, name, sign, bits, abs(value)))
        lines.append("    endcase")
        lines.append("  endfunction")
        lines.append("")
    lines.append("endpackage")
    return "\n".join(lines) + "\n"


def read_package(path=PACKAGE):
    """Centre and table {N: (W, s)} of a generated package."""
    text = pathlib.Path(path).read_text()
    centre = re.search(r"localparam int CENTRE = (\d+);", text)
    table = {}
    for name, bits, column in (("weight", WEIGHT_BITS, 0), ("slope", SLOPE_BITS, 1)):
        body = re.search(r"function automatic logic signed \[%d:0\] %s\(logic \[3:0\] ratio\);"
                         r"\s*case \(ratio\)(.*?)endcase" % (bits - 1, name), text, re.S)
        if body is None:
            raise DriftError("no %s table in %s" % (name, path))
        for row in body.group(1).strip().splitlines():
            match = re.fullmatch(r"\s*(?:4'd(\d+):|default:)\s+%s = (-?)%d'sd(\d+);" % (name, bits), row)
            if match is None:
                raise DriftError("unread line in %s: %r" % (path, row.strip()))
            ratio = int(match.group(1)) if match.group(1) else REFERENCE
            table.setdefault(ratio, [None, None])[column] = int(match.group(2) + match.group(3))
    if centre is None or sorted(table) != list(RATIOS) or any(None in v for v in table.values()):
        raise DriftError("no complete drift weight table in %s" % path)
    return int(centre.group(1)), {ratio: tuple(value) for ratio, value in sorted(table.items())}


def weights_at(current_12, path=PACKAGE):
    """The controller's weight of each N at a stored N = 12 current."""
    centre, table = read_package(path)
    slow = int(round(current_12)) - centre
    return {ratio: rtl_weight(weight, slope, slow) for ratio, (weight, slope) in table.items()}


def report(corners, centre, table, out=sys.stdout):
    runs = searches(corners)
    cases = list(steps(runs, table, centre, every_pair()))
    for corner in corners:
        own = worst(c for c in cases if c["corner"] == corner.name)
        print("drift_error_%s_pct = %.3f" % (corner.name, own["error"] * 100), file=out)
        for search, step in ((-40.0, 125.0), (125.0, -40.0)):
            for pair in ((12, 6), (6, 12)):
                case = [c for c in cases if c["corner"] == corner.name and c["search"] == search
                        and c["step"] == step and (c["from"], c["to"]) == pair][0]
                print("drift_error_%s_%g_to_%g_%d_to_%d_pct = %.3f"
                      % (corner.name, search, step, pair[0], pair[1], case["error"] * 100), file=out)
    last = worst(cases)
    print("drift_error_worst = %s searched at %g degC, %d to %d at %g degC"
          % (last["corner"], last["search"], last["from"], last["to"], last["step"]), file=out)
    print("drift_error_pct = %.3f" % (abs(last["error"]) * 100), file=out)
    return last


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", nargs="+", help="parameter files of the model bench, one a corner")
    parser.add_argument("--write", action="store_true", help="write rtl/drift_pkg.sv")
    parser.add_argument("--check", action="store_true",
                        help="fail unless rtl/drift_pkg.sv holds the fit exactly")
    parser.add_argument("--package", default=str(PACKAGE))
    args = parser.parse_args(argv)

    corners = load_corners(args.params)
    centre, table = fit(corners)
    text = render(centre, table, args.params)
    package = pathlib.Path(args.package)
    if args.check and (not package.is_file() or package.read_text() != text):
        raise DriftError("%s does not hold the fit of these files" % package)
    if args.write:
        package.write_text(text)
    print("drift_centre = %d" % centre)
    for ratio, (weight, slope) in table.items():
        print("drift_weight_%d = %d %+d" % (ratio, weight, slope))
    report(corners, centre, table)


if __name__ == "__main__":
    try:
        main()
    except (DriftError, schema.ParamsError, OSError) as error:
        print("drift_weights: %s" % error, file=sys.stderr)
        sys.exit(1)
