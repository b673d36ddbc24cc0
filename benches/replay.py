"""The model's part of the loop bench again, on a finished run folder's saved records."""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import sim  # noqa: E402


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


def rerun(folder, drop=(), gain=1.0):
    """step_error_pct, both peaks and the replay's start state of one run folder."""
    folder = pathlib.Path(folder)
    compare = loop.optional("model.compare")
    schema = loop.optional("model.params")
    params = schema.validate(scaled(schema.load(folder / "model_params.json"), drop, gain))
    replay = loop.load_replay(folder / "replay.json")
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
            "model_step_peak_ps": measure.peak_magnitude(model) * 1e12, "state": state}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="corner folders of loop bench runs")
    parser.add_argument("--drop", action="append", default=[], choices=["fine_ramp", "transfer"],
                        help="leave out a measured field of the parameters")
    parser.add_argument("--gain", type=float, default=1.0,
                        help="scale of the proportional path's measured gain")
    arguments = parser.parse_args()
    if not 0.5 <= arguments.gain <= 2.0:
        parser.error("--gain %g lies outside 0.5 to 2" % arguments.gain)
    for folder in arguments.folders:
        result = rerun(folder, arguments.drop, arguments.gain)
        print(folder)
        for key in ("step_peak_ps", "model_step_peak_ps", "step_error_pct"):
            print("  %s = %.2f" % (key, result[key]))
        print("  replay start: %s" % result["state"])


if __name__ == "__main__":
    try:
        main()
    except (sim.SimError, ValueError) as error:
        print("replay failed: %s" % error, file=sys.stderr)
        sys.exit(1)
