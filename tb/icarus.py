"""Compiling and running the controller's Icarus testbenches."""

import pathlib
import re
import shutil
import subprocess
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"


class TestbenchError(RuntimeError):
    pass


def rtl_sources(folder=RTL):
    # Icarus needs a package ahead of the modules that import it
    sources = sorted(pathlib.Path(folder).glob("*.sv"),
                     key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not any(path.name == "fostile_ctrl.sv" for path in sources):
        raise TestbenchError("no fostile_ctrl.sv in %s" % folder)
    return sources


def run_testbench(top, rtl_folder=RTL, timeout_cycles=None):
    """Compile tb/TOP.sv with the RTL, run it and return its RESULT fields."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TestbenchError("%s not found" % tool)
    bench = TB / (top + ".sv")
    if not bench.is_file():
        raise TestbenchError("missing testbench %s" % bench)
    with tempfile.TemporaryDirectory(prefix=top + "_") as work:
        image = pathlib.Path(work) / (top + ".vvp")
        command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
        command += [str(path) for path in rtl_sources(rtl_folder)] + [str(bench)]
        compiled = subprocess.run(command, capture_output=True, text=True)
        if compiled.returncode != 0 or not image.is_file():
            raise TestbenchError("iverilog failed:\n" + compiled.stderr + compiled.stdout)
        ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             cwd=work)
    if ran.returncode != 0:
        raise TestbenchError("vvp failed (exit %d):\n%s" % (ran.returncode, ran.stderr))
    return parse_result(ran.stdout)


def parse_result(text):
    """Fields of the single 'RESULT name value ...' line of a testbench log."""
    lines = [line for line in text.splitlines() if line.startswith("RESULT")]
    if len(lines) != 1:
        raise TestbenchError("expected one RESULT line, found %d" % len(lines))
    words = lines[0].split()[1:]
    if not words or len(words) % 2:
        raise TestbenchError("garbled RESULT line: %r" % lines[0])
    fields = {}
    for name, value in zip(words[0::2], words[1::2]):
        if not re.fullmatch(r"\d+", value):
            raise TestbenchError("garbled RESULT value %r for %s" % (value, name))
        fields[name] = int(value)
    return fields


def require(fields, wanted):
    missing = [name for name in wanted if name not in fields]
    if missing:
        raise TestbenchError("RESULT lacks %s" % ", ".join(missing))


def checked_results(top, minimum, rtl_folder=RTL):
    """Checks and failures of a self-checking testbench that must make at least minimum checks."""
    fields = run_testbench(top, rtl_folder)
    require(fields, ["checks", "failures"])
    if fields["checks"] < minimum:
        raise TestbenchError("%s made only %d checks" % (top, fields["checks"]))
    return fields["checks"], fields["failures"]


def main(results, prefix):
    """Command line of a testbench script: prints PREFIX_checks and PREFIX_failures."""
    import argparse
    import sys

    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=str(RTL))
    args = parser.parse_args()
    try:
        checks, failures = results(args.rtl)
    except TestbenchError as error:
        print(error, file=sys.stderr)
        return 1
    print("%s_checks = %d" % (prefix, checks))
    print("%s_failures = %d" % (prefix, failures))
    return 0
