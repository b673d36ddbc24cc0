"""The model's part of the loop bench again, on a finished run folder's saved records."""

import argparse
import pathlib
import sys

import numpy as np

from benches import loop, measure, sim


def scaled(params, drop=(), gain=1.0):
    """Parameters without the fields in drop, and with the proportional path's gain
    (the measured transfer, or alpha without one) scaled by gain."""
    params = {key: value for key, value in params.items() if key not in drop}
    if "transfer" in params:
        params["transfer"] = dict(params["transfer"],
                                  shift=[gain * value for value in params["transfer"]["shift"]])
    else:
        params["prop"] = dict(params["prop"],
                              alpha=[gain * value for value in params["prop"]["alpha"]])
    return params


def settled(params, factor):
    """Parameters with every ring frequency scaled by factor."""
    params = dict(params)
    params["ring"] = {"curves": [dict(curve, f=[factor * f for f in curve["f"]])
                                 for curve in params["ring"]["curves"]]}
    return params


def settle_run(folder, band, fine, vdd):
    """The loop bench's drift run on the run folder's own header and netlist, unless the
    folder holds it already."""
    target = folder / "settle"
    if (target / "tune.txt").is_file():
        return target / "tune.txt"
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise sim.SimError("no %s in %s for the settling run" % (name, folder))
    sim.run_deck(loop.settle_deck(folder.resolve() / "header.spice",
                                  folder.resolve() / "cells.spice", vdd, band, fine),
                 target, "settle")
    return target / "tune.txt"


def settle_factor(folder, band, fine, start, stop):
    """The ring's drift at a fixed code over reference edges start to stop, from the drift
    run in the run folder."""
    vdd = float(loop.optional("model.params").load(folder / "model_params.json")["vdd"])
    wave = sim.read_wrdata(settle_run(pathlib.Path(folder), band, fine, vdd))
    edges = measure.crossings(wave["time"], wave["v(clk_out)"], vdd / 2, "rise")
    return loop.settle_factor(edges, start, stop)


def rerun(folder, drop=(), gain=1.0, settle=False):
    """step_error_pct, both peaks and the replay's start state of one run folder."""
    folder = pathlib.Path(folder)
    compare = loop.optional("model.compare")
    schema = loop.optional("model.params")
    params = scaled(schema.load(folder / "model_params.json"), drop, gain)
    replay = loop.load_replay(folder / "replay.json")
    factor = params.get("ring_settle_factor")
    if settle and factor is not None:
        raise sim.SimError("the parameters of %s hold the settling already" % folder)
    if settle:
        factor = settle_factor(folder, replay["band"], replay["fine"],
                               replay["step_edge"] - loop.LOCK_CYCLES - loop.REPLAY_LEAD,
                               replay["step_edge"] + loop.STEP_CYCLES)
        params = settled(params, factor)
    params = schema.validate(params)
    response_file = folder / "step_response.csv"
    if not response_file.is_file():
        raise sim.SimError("no step response %s" % response_file)
    response = np.loadtxt(response_file, skiprows=1, ndmin=1) * 1e-12
    if response.shape != (loop.STEP_CYCLES,) or not np.all(np.isfinite(response)):
        raise sim.SimError("garbled step response %s" % response_file)
    first = int(np.flatnonzero(replay["run"])[0])
    model, _, state = loop.model_step(compare, params, replay["band"], replay["fine"],
                                      {"first": first}, replay)
    return {"step_error_pct": measure.step_error_pct(response, model),
            "step_peak_ps": measure.peak_magnitude(response) * 1e12,
            "model_step_peak_ps": measure.peak_magnitude(model) * 1e12, "state": state,
            "settle_factor": factor}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="corner folders of loop bench runs")
    parser.add_argument("--drop", action="append", default=[], choices=["fine_ramp", "transfer"],
                        help="leave out a measured field of the parameters")
    parser.add_argument("--gain", type=float, default=1.0,
                        help="scale of the proportional path's measured gain")
    parser.add_argument("--settle", action="store_true",
                        help="scale the ring's frequencies by its drift at a fixed code, "
                             "from a %g us run at the preset code in the folder's settle/"
                             % (loop.SETTLE_STOP * 1e6))
    arguments = parser.parse_args()
    if not 0.5 <= arguments.gain <= 2.0:
        parser.error("--gain %g lies outside 0.5 to 2" % arguments.gain)
    for folder in arguments.folders:
        result = rerun(folder, arguments.drop, arguments.gain, arguments.settle)
        print(folder)
        if result["settle_factor"] is not None:
            print("  settle_factor = %.6f" % result["settle_factor"])
        for key in ("step_peak_ps", "model_step_peak_ps", "step_error_pct"):
            print("  %s = %.2f" % (key, result[key]))
        print("  replay start: %s" % result["state"])


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("replay failed: %s" % error, file=sys.stderr)
        sys.exit(1)
