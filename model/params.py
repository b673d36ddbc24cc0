"""Block parameters of the loop model, one JSON file a corner, SI units."""

import json
import math
import pathlib

RAMP_TEMPS = (-40.0, 27.0, 125.0)
PROP_SELECTS = 8
DAC_FIELDS = ("i_base", "i_band", "i_lsb", "gout", "v_at")


class ParamsError(ValueError):
    pass


def _number(value, where, positive=False, nonnegative=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError("%s must be a number, not %r" % (where, value))
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError("%s is not finite" % where)
    if positive and value <= 0:
        raise ParamsError("%s must be positive, not %g" % (where, value))
    if nonnegative and value < 0:
        raise ParamsError("%s must not be negative, not %g" % (where, value))
    return value


def _field(block, key, where):
    if not isinstance(block, dict):
        raise ParamsError("%s must be an object" % where)
    if key not in block:
        raise ParamsError("%s lacks %r" % (where, key))
    return block[key]


def _curves(block, where):
    curves = _field(block, "curves", where)
    if not isinstance(curves, list) or not curves:
        raise ParamsError("%s.curves must be a non-empty list" % where)
    return curves


def _temperatures(curves, where):
    temps = [_number(_field(c, "temp", "%s.curves[%d]" % (where, k)), "%s.curves[%d].temp" % (where, k))
             for k, c in enumerate(curves)]
    if len(set(temps)) != len(temps):
        raise ParamsError("%s has two curves at one temperature" % where)
    missing = [t for t in RAMP_TEMPS if t not in temps]
    if missing:
        raise ParamsError("%s has no curve at %s degC" % (where, ", ".join("%g" % t for t in missing)))
    return temps


def _ring(ring):
    curves = _curves(ring, "ring")
    _temperatures(curves, "ring")
    for k, curve in enumerate(curves):
        where = "ring.curves[%d]" % k
        columns = {}
        for key in ("i", "v", "f"):
            column = _field(curve, key, where)
            if not isinstance(column, list) or len(column) < 2:
                raise ParamsError("%s.%s must list at least two values" % (where, key))
            columns[key] = [_number(x, "%s.%s" % (where, key), positive=True) for x in column]
        if not len(columns["i"]) == len(columns["v"]) == len(columns["f"]):
            raise ParamsError("%s: i, v and f differ in length" % where)
        for key in ("i", "v", "f"):
            if any(b <= a for a, b in zip(columns[key], columns[key][1:])):
                raise ParamsError("%s.%s must rise with current" % (where, key))


def _dac(dac):
    curves = _curves(dac, "dac")
    _temperatures(curves, "dac")
    for k, curve in enumerate(curves):
        where = "dac.curves[%d]" % k
        for key in DAC_FIELDS:
            _number(_field(curve, key, where), "%s.%s" % (where, key),
                    positive=key in ("i_band", "i_lsb", "v_at"), nonnegative=key in ("i_base", "gout"))


def _prop(prop):
    alpha = _field(prop, "alpha", "prop")
    if not isinstance(alpha, list) or len(alpha) != PROP_SELECTS:
        raise ParamsError("prop.alpha must list %d values" % PROP_SELECTS)
    for k, value in enumerate(alpha):
        if _number(value, "prop.alpha[%d]" % k, positive=True) >= 1:
            raise ParamsError("prop.alpha[%d] = %g is not a fraction of the DAC current" % (k, value))


def _detector(detector):
    _number(_field(detector, "offset", "detector"), "detector.offset")
    _number(_field(detector, "overlap", "detector"), "detector.overlap", nonnegative=True)
    _number(_field(detector, "metastable", "detector"), "detector.metastable", nonnegative=True)
    for key in ("offset", "overlap", "metastable"):
        if abs(detector[key]) > 10e-9:
            raise ParamsError("detector.%s = %g s is not a time in seconds" % (key, detector[key]))


def _fine_ramp(ramp):
    """Hz per code of a fine word stepped once a reference period, over codes at one band."""
    _number(_field(ramp, "hz_per_code", "fine_ramp"), "fine_ramp.hz_per_code", positive=True)
    band = _field(ramp, "band", "fine_ramp")
    start = _field(ramp, "code_from", "fine_ramp")
    stop = _field(ramp, "code_to", "fine_ramp")
    for key, value in (("band", band), ("code_from", start), ("code_to", stop)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParamsError("fine_ramp.%s must be an integer, not %r" % (key, value))
    if not 0 <= band <= 15:
        raise ParamsError("fine_ramp.band = %d lies outside 0 to 15" % band)
    if not 0 <= start < stop <= 1023:
        raise ParamsError("fine_ramp codes %d to %d are not a rising span of 0 to 1023"
                          % (start, stop))


def _transfer(transfer):
    """Divider-edge shift per compare (s) against PFD error (s), errors rising, and the
    prop_sel it was measured at."""
    columns = {}
    for key in ("error", "shift"):
        column = _field(transfer, key, "transfer")
        if not isinstance(column, list) or len(column) < 3:
            raise ParamsError("transfer.%s must list at least three values" % key)
        columns[key] = [_number(x, "transfer.%s" % key) for x in column]
        if any(abs(x) > 10e-9 for x in columns[key]):
            raise ParamsError("transfer.%s holds a value that is not a time in seconds" % key)
    error, shift = columns["error"], columns["shift"]
    if len(error) != len(shift):
        raise ParamsError("transfer.error and transfer.shift differ in length")
    if any(b <= a for a, b in zip(error, error[1:])):
        raise ParamsError("transfer.error must rise")
    if not (error[0] < 0 < error[-1] and shift[0] < 0 < shift[-1]):
        raise ParamsError("transfer must span both signs of error, a late divider gaining phase")
    setting = _field(transfer, "prop_sel", "transfer")
    if isinstance(setting, bool) or not isinstance(setting, int) or not 0 <= setting < PROP_SELECTS:
        raise ParamsError("transfer.prop_sel must be the setting it was measured at, 0 to %d"
                          % (PROP_SELECTS - 1))


def validate(params):
    """Raise ParamsError unless params has every field of the schema, each in range."""
    if not isinstance(params, dict):
        raise ParamsError("parameters must be an object")
    for key in ("corner", "process"):
        if not isinstance(_field(params, key, "parameters"), str) or not params[key]:
            raise ParamsError("%s must be a non-empty string" % key)
    _number(_field(params, "vdd", "parameters"), "vdd", positive=True)
    _number(_field(params, "temp", "parameters"), "temp")
    _ring(_field(params, "ring", "parameters"))
    _dac(_field(params, "dac", "parameters"))
    _prop(_field(params, "prop", "parameters"))
    _detector(_field(params, "detector", "parameters"))
    if "fine_ramp" in params:
        _fine_ramp(params["fine_ramp"])
    if "transfer" in params:
        _transfer(params["transfer"])
    if "ring_settle_factor" in params:
        factor = _number(params["ring_settle_factor"], "ring_settle_factor", positive=True)
        if not 0.9 <= factor <= 1.1:
            raise ParamsError("ring_settle_factor = %g is not a small change of frequency" % factor)
    return params


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParamsError("no parameter file %s" % path)
    try:
        params = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParamsError("garbled parameter file %s: %s" % (path, error)) from None
    return validate(params)


def save(params, path):
    validate(params)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return path
