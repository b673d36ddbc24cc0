"""Python copy of the controller's integral path, bit for bit as rtl/phase_decision.sv,
rtl/integral_path.sv and rtl/delta_sigma.sv."""

import pathlib
import re

PACKAGE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "integral_pkg.sv"
NAMES = ("FRACTION", "GEAR_SHIFT", "REVERSALS", "RUN_LIMIT")
RATIOS = range(6, 13)


def read_package(path=PACKAGE):
    """The integral path's parameters and per-ratio tracking step from the RTL package."""
    text = re.sub(r"//[^\n]*", "", pathlib.Path(path).read_text())
    values = {}
    for name, value in re.findall(r"localparam\s+int\s+(\w+)\s*=\s*([^;]*);", text):
        if name in values:
            raise ValueError("%s: %s defined twice" % (path, name))
        if not re.fullmatch(r"\s*\d+\s*", value):
            raise ValueError("%s: %s = %r is not a decimal number" % (path, name, value))
        values[name] = int(value)
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError("%s lacks %s" % (path, ", ".join(missing)))

    function = re.search(r"function\b[^;]*\bk_track\s*\((.*?)\bendfunction", text, re.S)
    if function is None:
        raise ValueError("%s has no function k_track" % path)
    body = function.group(1)
    entries = re.findall(r"\b4'd(\d+)\s*:\s*return\s+7'd(\d+)\s*;", body)
    default = re.findall(r"\bdefault\s*:\s*return\s+7'd(\d+)\s*;", body)
    if len(entries) + len(default) != body.count("return") or len(default) > 1:
        raise ValueError("%s: k_track has a case that is not 4'dN: return 7'dK" % path)
    table = {}
    for ratio, step in entries:
        if int(ratio) in table:
            raise ValueError("%s: k_track lists N = %s twice" % (path, ratio))
        table[int(ratio)] = int(step)
    for ratio in RATIOS:
        if ratio not in table:
            if not default:
                raise ValueError("%s: k_track has no step for N = %d" % (path, ratio))
            table[ratio] = int(default[0])
    values["K_TRACK"] = {ratio: table[ratio] for ratio in RATIOS}
    return values


PARAMETERS = read_package()
INTEGER = 10
FRACTION = PARAMETERS["FRACTION"]
GEAR_SHIFT = PARAMETERS["GEAR_SHIFT"]
RUN_LIMIT = PARAMETERS["RUN_LIMIT"]
REVERSALS = PARAMETERS["REVERSALS"]
K_TRACK = PARAMETERS["K_TRACK"]
WIDTH = INTEGER + FRACTION
FULL = (1 << WIDTH) - 1
FRACTION_MASK = (1 << FRACTION) - 1
TOP_CODE = (1 << INTEGER) - 1


class IntegralPath:
    """Accumulator, gears, dither and the phase decision, one call a rising edge.

    early is the detector output that the synchroniser's first flop takes at the edge, and
    pulse the PFD's state (1 UP, -1 DN, 0 idle) at the falling edge before it.

    reversals, run_limit and midpoint are the gear rule, the product's by default; the
    reference-cycle study of the rule (benches/behavioural/gear_model.py) varies them.
    """

    def __init__(self, ratio, code, acquire=False, fraction=0, start_tracking=False,
                 reversals=REVERSALS, run_limit=RUN_LIMIT, midpoint=True):
        if not 1 <= reversals <= 7 or run_limit < 1:
            raise ValueError("gear rule of %r reversals and runs of %r" % (reversals, run_limit))
        self.k_track = K_TRACK[ratio]
        self.start_tracking = start_tracking
        self.reversals_needed = reversals
        self.run_limit = run_limit
        self.midpoint = midpoint
        self.accumulator = (code << FRACTION) | fraction
        self.acquire = acquire
        self.previous = 0
        self.primed = False
        self.streak = 0
        self.reversals = 0
        self.turn = 0
        self.residue = 0
        self.code = code
        self.stage = 0
        self.synced = 0
        self.held = 0
        self.pulse = 0

    def prime(self, early):
        """Fill the synchroniser as if early had been steady."""
        self.stage = self.synced = self.previous = early
        self.held = self.pulse = 0
        self.primed = True

    def clock(self, early, run=True, pulse=0):
        if pulse not in (-1, 0, 1):
            raise ValueError("PFD state %r is not 1, 0 or -1" % (pulse,))
        long_pulse = self.pulse != 0
        decision = int(self.pulse < 0) if long_pulse else self.synced
        self.synced = self.stage
        self.stage = early
        self.pulse = self.held
        self.held = pulse

        step = self.k_track << GEAR_SHIFT if self.acquire or long_pulse else self.k_track
        if decision:
            stepped = self.accumulator - step if self.accumulator >= step else 0
        else:
            stepped = min(self.accumulator + step, FULL)
        reversal = run and self.primed and not long_pulse and decision != self.previous
        settle = self.acquire and reversal and self.reversals == self.reversals_needed - 1
        if not run:
            following = self.accumulator
        elif settle and self.midpoint:
            following = (self.accumulator + self.turn) >> 1
        else:
            following = stepped

        if not run:
            self.acquire = not self.start_tracking
            self.primed = False
            self.streak = 0
            self.reversals = 0
        elif long_pulse:
            self.acquire = True
            self.primed = False
            self.streak = 0
            self.reversals = 0
        else:
            self.previous = decision
            self.primed = True
            if settle:
                self.acquire = False
            if reversal:
                self.streak = 0
                self.turn = self.accumulator
                self.reversals = min(self.reversals + 1, 7)
            elif self.streak == self.run_limit - 1:
                self.reversals = 0
            else:
                self.streak += 1
        self.accumulator = following

        total = self.residue + (following & FRACTION_MASK)
        carry = total >> FRACTION
        self.residue = total & FRACTION_MASK
        whole = following >> FRACTION
        self.code = whole + 1 if carry and whole != TOP_CODE else whole
        return self.code

    @property
    def word(self):
        return self.accumulator >> FRACTION
