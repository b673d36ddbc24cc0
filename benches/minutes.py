"""Wall minutes of every bench run of a sign-off, from the figure each bench prints, as a
table for the README."""

import argparse
import pathlib
import re
import sys

from benches.results import ResultsError, replace_between

ROOT = pathlib.Path(__file__).resolve().parent.parent
BEGIN, END = "minutes begin", "minutes end"

# the figure that holds a bench's own wall time, where it is not plain "minutes"
FIGURES = {"loop": "loop_minutes", "model": "model_minutes", "detector": "detector_minutes",
           "gate": "gate_minutes"}


class MinutesError(RuntimeError):
    pass


def bench_minutes(log, bench):
    """The last value of the bench's minutes figure in its command log."""
    name = FIGURES.get(bench, "minutes")
    try:
        text = pathlib.Path(log).read_text()
    except OSError as error:
        raise MinutesError("cannot read %s: %s" % (log, error)) from None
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


def collect(spec_folder):
    """(bench, point, minutes) of every run folder under a configuration's spec folder."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise MinutesError("no run folders at %s: run make signoff first" % spec_folder)
    entries = []
    for log in sorted(spec_folder.glob("*/*/command.log")):
        bench, point = log.parent.parent.name, log.parent.name
        entries.append((bench, point, bench_minutes(log, bench)))
    if not entries:
        raise MinutesError("no bench run under %s" % spec_folder)
    return entries


def markdown(entries):
    lines = ["| Bench | Run | Minutes |", "|---|---|---|"]
    lines += ["| %s | %s | %.1f |" % (bench, point.replace("_", " "), value)
              for bench, point, value in entries]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that took these minutes, in words")
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "fostile" / "spec"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(argv)
    if not args.run.strip():
        print("minutes: say which run took these minutes (--run)", file=sys.stderr)
        return 2
    try:
        entries = collect(args.spec)
        note = "This table is written by benches/minutes.py from the run folders of %s." % args.run
        path = pathlib.Path(args.readme)
        path.write_text(replace_between(path.read_text(), BEGIN, END,
                                        "\n%s\n\n%s\n" % (note, markdown(entries)), path))
    except (MinutesError, ResultsError, OSError) as error:
        print("minutes: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
