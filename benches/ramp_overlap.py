"""The model bench's temperature ramp with adjacent bands overlapping by 15 % of a band.

The corner's own parameters are copied with a smaller fine LSB, so that the band
currents stay where they were measured and only the fine range shrinks, until the
smallest overlap of the bands that touch 300 to 600 MHz, over the measured
temperatures, is the target. The ramp job of benches/model.py then runs on the copy.
"""

import argparse
import copy
import pathlib
import subprocess
import sys

from benches import measure
from model import dac as dac_model
from model import params as schema
from model import ring as ring_model

ROOT = pathlib.Path(__file__).resolve().parent.parent
BANDS = 16
FINE_TOP = 1023
TARGET_PCT = 15.0
TOLERANCE_PCT = 0.05
SEARCH_STEPS = 40


def overlap_pct(params, temp=None):
    """Smallest overlap as the model sees the bands, at temp or else over every measured
    temperature."""
    if temp is None:
        temps = sorted({float(curve["temp"]) for curve in params["ring"]["curves"]})
        return min(overlap_pct(params, value) for value in temps)
    ring = ring_model.Ring(params["ring"]).at(float(temp))
    dac = dac_model.Dac(params["dac"]).at(float(temp))
    pairs = [tuple(dac_model.operating_point(dac, ring, band, fine)[2] / 1e6
                   for fine in (0, FINE_TOP)) for band in range(BANDS)]
    return measure.band_overlap_pct(pairs)


def scaled(params, factor):
    result = copy.deepcopy(params)
    for curve in result["dac"]["curves"]:
        curve["i_lsb"] = curve["i_lsb"] * factor
    return result


def narrowed(params, target=TARGET_PCT):
    """Copy with every fine LSB scaled by one factor, found by bisection, for the target overlap."""
    now = overlap_pct(params)
    if now < target:
        raise ValueError("the bands overlap by %.2f %%, already under %.2f %%" % (now, target))
    low, high = 0.0, 1.0
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if overlap_pct(scaled(params, middle)) < target:
            low = middle
        else:
            high = middle
        if high - low < 1e-6:
            break
    result = scaled(params, high)
    reached = overlap_pct(result)
    if abs(reached - target) > TOLERANCE_PCT:
        raise ValueError("overlap %.3f %% after the search, target %.2f %%" % (reached, target))
    return result, high, reached


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", help="parameter file that the model bench measured at a corner")
    parser.add_argument("--folder", required=True)
    parser.add_argument("--target", type=float, default=TARGET_PCT)
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params = schema.load(args.params)
        before = overlap_pct(params)
        result, factor, reached = narrowed(params, args.target)
        path = schema.save(result, folder / "params_overlap.json")
    except (OSError, ValueError, KeyError, schema.ParamsError) as error:
        print("ramp_overlap: %s" % error, file=sys.stderr)
        return 1
    print("overlap_measured_pct = %.3f" % before)
    print("overlap_pct = %.3f" % reached)
    print("fine_lsb_factor = %.5f" % factor)
    done = subprocess.run([sys.executable, "-m", "benches.model", "--params", str(path),
                           "--only", "ramp", "--folder", str(folder)], cwd=ROOT)
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
