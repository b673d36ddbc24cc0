"""Switching activity of fostile_logic in lock, from an Icarus simulation under cocotb."""

import json
import math
import os
import pathlib
import re
import shutil
import sys

from tb import icarus

ROOT = pathlib.Path(__file__).resolve().parent.parent

TOP = "locked_activity"
SCOPE = ("locked_activity", "dut")
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
VALUE_KINDS = ("reg", "wire", "logic", "integer", "bit")


class ActivityError(Exception):
    pass


def simulate(folder):
    """Run the locked simulation in folder; return its summary and the VCD's path."""
    from cocotb_tools.runner import Icarus

    class DumpingIcarus(Icarus):
        # The runner turns vvp's dumping off unless it writes its own FST of the whole run,
        # so the option is taken out again and the testbench's VCD of the window is kept.
        def _test_command(self):
            return [[word for word in command if word != "-none"]
                    for command in super()._test_command()]

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ActivityError("%s not found" % tool)
    folder = pathlib.Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    summary = folder / "summary.json"
    sources = icarus.rtl_sources() + [ROOT / "tb" / (TOP + ".sv")]
    runner = DumpingIcarus()
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                     log_file=folder / "build.log")
        # The runner hands the simulator this process's module path, which holds the
        # project's root, so the test module is named within the tb folder.
        extra = {"FOSTILE_ACTIVITY": str(summary)}
        runner.test(test_module="tb." + TOP, hdl_toplevel=TOP, seed=1, build_dir=folder / "build",
                    test_dir=folder, extra_env=extra, log_file=folder / "sim.log")
    except Exception as error:
        raise ActivityError("the locked simulation did not run: %s; see %s" % (error, folder))
    return read_summary(summary), folder / "locked.vcd"


def read_summary(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ActivityError("the locked simulation wrote no summary %s" % path)
    try:
        summary = json.loads(path.read_text())
    except ValueError as error:
        raise ActivityError("%s is not JSON: %s" % (path, error))
    if not isinstance(summary, dict) or summary.get("locked") is not True:
        raise ActivityError("the controller was not held in lock: %s" % summary)
    for key in ("window_start_ps", "window_end_ps"):
        if not isinstance(summary.get(key), int):
            raise ActivityError("%s gives no %s" % (path, key))
    if summary["window_end_ps"] <= summary["window_start_ps"]:
        raise ActivityError("%s gives an empty window" % path)
    return summary


def bit_names(name, width, selection):
    """Names of a variable's bits, most significant first."""
    if width == 1 and not selection:
        return [name]
    match = re.fullmatch(r"\[(-?\d+):(-?\d+)\]", selection or "")
    if not match:
        raise ActivityError("variable %s of %d bits has no range" % (name, width))
    left, right = int(match.group(1)), int(match.group(2))
    if abs(left - right) + 1 != width:
        raise ActivityError("variable %s has range %s for %d bits" % (name, selection, width))
    step = -1 if left >= right else 1
    return ["%s[%d]" % (name, index) for index in range(left, right + step, step)]


class Counter:
    """Toggles and time high of one bit inside the window."""

    def __init__(self, names):
        self.names = names
        self.value = None
        self.toggles = 0.0
        self.high = 0
        self.since = None

    def change(self, time, value, start, end):
        if time > end:
            return
        if time <= start:
            self.value = value
            return
        self.close(time, start)
        if self.value is not None and value != self.value:
            # a change to or from x or z counts half, as OpenSTA counts it
            self.toggles += 1.0 if self.value in "01" and value in "01" else 0.5
        self.value = value

    def close(self, time, start):
        since = start if self.since is None else self.since
        if self.value == "1":
            self.high += time - since
        self.since = time


def read_vcd(path, start, end, scope=SCOPE):
    """{bit name: (toggles a second, share of time high)} below scope, over start to end."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ActivityError("no VCD %s" % path)
    counters = {}
    names_seen = set()
    unit = None
    stack = []
    time = None
    last = None
    in_header = True
    words = iter(path.read_text().split())
    for word in words:
        if in_header:
            if word == "$timescale":
                text = ""
                for part in words:
                    if part == "$end":
                        break
                    text += part
                match = re.fullmatch(r"(1|10|100)(s|ms|us|ns|ps|fs)", text)
                if not match:
                    raise ActivityError("%s: unread timescale %r" % (path, text))
                unit = int(match.group(1)) * TIME_UNITS[match.group(2)]
            elif word == "$scope":
                next(words)
                stack.append(next(words))
                expect_end(words, path)
            elif word == "$upscope":
                if not stack:
                    raise ActivityError("%s: $upscope outside a scope" % path)
                stack.pop()
                expect_end(words, path)
            elif word == "$var":
                kind, width, code, name = next(words), next(words), next(words), next(words)
                selection = next(words)
                if selection == "$end":
                    selection = ""
                else:
                    expect_end(words, path)
                if not width.isdigit():
                    raise ActivityError("%s: width %r of %s" % (path, width, name))
                if kind not in VALUE_KINDS or tuple(stack[:len(scope)]) != scope:
                    continue
                inner = ".".join(stack[len(scope):] + [name])
                bits = bit_names(inner, int(width), selection)
                counters.setdefault(code, [Counter([]) for _ in bits])
                if len(counters[code]) != len(bits):
                    raise ActivityError("%s: code %s has two widths" % (path, code))
                for counter, bit in zip(counters[code], bits):
                    counter.names.append(bit)
                    names_seen.add(bit)
            elif word == "$enddefinitions":
                expect_end(words, path)
                in_header = False
            elif word.startswith("$"):
                for part in words:
                    if part == "$end":
                        break
            else:
                raise ActivityError("%s: unread header word %r" % (path, word))
            continue
        if word[0] == "#":
            if not word[1:].isdigit():
                raise ActivityError("%s: unread time %r" % (path, word))
            time = int(word[1:])
            if last is not None and time < last:
                raise ActivityError("%s: time goes back to %d" % (path, time))
            last = time
        elif word in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            continue
        elif word == "$comment":
            for part in words:
                if part == "$end":
                    break
        elif word[0] in "bB":
            value = word[1:].lower()
            code = next(words, None)
            if code is None or not value or value.strip("01xz"):
                raise ActivityError("%s: unread vector change %r" % (path, word))
            apply(counters.get(code), value, time, start, end, path)
        elif word[0] in "rR":
            next(words, None)
        elif word[0] in "01xzXZ":
            if len(word) < 2:
                raise ActivityError("%s: unread change %r" % (path, word))
            apply(counters.get(word[1:]), word[0].lower(), time, start, end, path)
        else:
            raise ActivityError("%s: unread word %r" % (path, word))
    if in_header or unit is None:
        raise ActivityError("%s has no complete header" % path)
    if last is None or last < end:
        raise ActivityError("%s ends at %s, before the window's end %d" % (path, last, end))
    if not counters:
        raise ActivityError("%s has no variable below %s" % (path, "/".join(scope)))
    span = (end - start) * unit
    activity = {}
    for bits in counters.values():
        for counter in bits:
            counter.close(end, start)
            if counter.value is None:
                raise ActivityError("%s gives %s no value" % (path, counter.names[0]))
            for name in counter.names:
                activity[name] = (counter.toggles / span, counter.high / (end - start))
    return activity


def expect_end(words, path):
    word = next(words, None)
    if word != "$end":
        raise ActivityError("%s: %r where $end was due" % (path, word))


def apply(bits, value, time, start, end, path):
    if bits is None:
        return
    if time is None:
        raise ActivityError("%s: a change before any time" % path)
    if len(value) < len(bits):
        value = (value[0] if value[0] in "xz" else "0") * (len(bits) - len(value)) + value
    elif len(value) > len(bits):
        raise ActivityError("%s: %d bits for a variable of %d" % (path, len(value), len(bits)))
    for counter, bit in zip(bits, value):
        counter.change(time, bit, start, end)


def write_table(activity, path):
    """One line a bit for the power script: name, toggles a second, share of time high."""
    lines = []
    for name in sorted(activity):
        density, duty = activity[name]
        if not (math.isfinite(density) and density >= 0 and 0 <= duty <= 1):
            raise ActivityError("bit %s has activity %r and duty %r" % (name, density, duty))
        if any(character.isspace() for character in name):
            raise ActivityError("bit name %r holds a space" % name)
        lines.append("%s %.6e %.6f" % (name, density, duty))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
