"""Wall and CPU minutes of every bench run of a sign-off, from the figures each bench prints, as
a table for doc/signoff.rst."""

import argparse
import pathlib
import re
import sys

from benches.results import ResultsError, replace_between

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN, END = ".. minutes begin", ".. minutes end"

# the figure that holds a bench's own wall time, where it is not plain "minutes"
FIGURES = {"loop": "loop_minutes", "model": "model_minutes", "detector": "detector_minutes",
           "gate": "gate_minutes"}

# the figure that holds its user and system time, where it is not plain "cpu_minutes"
CPU_FIGURES = {"loop": "loop_cpu_minutes"}

HEADER = ("Bench", "Run", "Wall minutes", "CPU-minutes", "Cores busy")


class MinutesError(RuntimeError):
    pass


def last_value(text, log, name):
    found = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), text, re.M)
    if not found:
        raise MinutesError("%s prints no %s" % (log, name))
    try:
        value = float(found[-1])
    except ValueError:
        raise MinutesError("%s: %s = %r is not a number" % (log, name, found[-1])) from None
    if not 0 <= value < 1e4:
        raise MinutesError("%s: %s = %g" % (log, name, value))
    return value


def bench_minutes(log, bench):
    """Wall and CPU minutes, the last value of each of the bench's two figures in its log."""
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise MinutesError("cannot read %s: %s" % (log, error)) from None
    wall = last_value(text, log, FIGURES.get(bench, "minutes"))
    cpu = last_value(text, log, CPU_FIGURES.get(bench, "cpu_minutes"))
    if wall == 0:
        raise MinutesError("%s: %s = 0, so the cores it kept busy are unknown"
                           % (log, FIGURES.get(bench, "minutes")))
    return wall, cpu


def collect(spec_folder):
    """(bench, point, wall, cpu) of every run folder under a configuration's spec folder."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise MinutesError("no run folders at %s: run make signoff first" % spec_folder)
    entries = []
    for log in sorted(spec_folder.glob("*/*/command.log")):
        bench, point = log.parent.parent.name, log.parent.name
        entries.append((bench, point) + bench_minutes(log, bench))
    if not entries:
        raise MinutesError("no bench run under %s" % spec_folder)
    return entries


def simple_table(header, rows):
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def rst(entries):
    rows = [(bench, point.replace("_", " "), "%.1f" % wall, "%.1f" % cpu, "%.2f" % (cpu / wall))
            for bench, point, wall, cpu in entries]
    return simple_table(HEADER, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=" ".join(__doc__.split()))
    parser.add_argument("--run", required=True, help="the run that took these minutes, in words")
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "fostile" / "spec"))
    parser.add_argument("--page", default=str(ROOT / "doc" / "signoff.rst"))
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("minutes: say which run took these minutes (--run)", file=sys.stderr)
        return 2
    try:
        entries = collect(args.spec)
        note = "This table is written by benches/minutes.py from the run folders of %s." % args.run
        path = pathlib.Path(args.page)
        path.write_text(replace_between(path.read_text(), BEGIN, END,
                                        "\n%s\n\n%s\n" % (note, rst(entries)), path))
    except (MinutesError, ResultsError, OSError) as error:
        print("minutes: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
