"""PNG plots of the lock transient, the tuning curves, the phase noise by source and the
proportional path's charge per compare."""

import csv
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.0, 4.0)
DPI = 100


def _column(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("%s is not numeric" % name) from None
    if array.ndim != 1 or array.size < 2:
        raise ValueError("%s needs at least two values in one dimension" % name)
    return array


def _save(figure, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, format="png")
    plt.close(figure)
    return path


def plot_lock(t_cycles, phase_error_ps, f_mhz, path):
    """Phase error at the detector and output frequency per reference cycle.

    NaN shows as a gap (a reference edge without a divider edge, or a cycle
    without output edges).
    """
    cycles = _column("t_cycles", t_cycles)
    error = _column("phase_error_ps", phase_error_ps)
    frequency = _column("f_mhz", f_mhz)
    if not (cycles.size == error.size == frequency.size):
        raise ValueError("t_cycles, phase_error_ps and f_mhz differ in length")
    if not np.all(np.isfinite(cycles)):
        raise ValueError("t_cycles must be finite")
    if not np.any(np.isfinite(error)) or not np.any(np.isfinite(frequency)):
        raise ValueError("phase_error_ps and f_mhz each need a finite value")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(cycles, error, color="tab:blue", linewidth=1.0)
    top.axhline(0.0, color="grey", linewidth=0.5)
    top.set_ylabel("phase error (ps)")
    top.grid(True, linewidth=0.3)
    bottom.plot(cycles, frequency, color="tab:red", linewidth=1.0)
    bottom.set_ylabel("f out (MHz)")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, linewidth=0.3)
    bottom.ticklabel_format(axis="y", useOffset=False)
    figure.tight_layout()
    return _save(figure, path)


def plot_tuning(curves_by_corner, path):
    """Frequency at fine 0 (solid) and fine 1023 (dashed) against band, per corner.

    curves_by_corner maps a corner name to its list of (f_fine0, f_fine1023)
    pairs in MHz, band 0 first.
    """
    if not isinstance(curves_by_corner, dict) or not curves_by_corner:
        raise ValueError("curves_by_corner must be a non-empty mapping of corner to curves")

    figure, axes = plt.subplots(figsize=SIZE)
    for number, (corner, curves) in enumerate(curves_by_corner.items()):
        try:
            table = np.asarray(curves, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("curves of %s are not numeric" % corner) from None
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 1:
            raise ValueError("curves of %s must be (f_fine0, f_fine1023) pairs" % corner)
        if not np.all(np.isfinite(table)):
            raise ValueError("curves of %s contain NaN or infinite values" % corner)
        band = np.arange(table.shape[0])
        color = "C%d" % number
        axes.plot(band, table[:, 0], color=color, marker="o", markersize=3, label=str(corner))
        axes.plot(band, table[:, 1], color=color, marker="o", markersize=3, linestyle="--")
        axes.fill_between(band, table[:, 0], table[:, 1], color=color, alpha=0.15)

    axes.plot([], [], color="black", label="fine 0")
    axes.plot([], [], color="black", linestyle="--", label="fine 1023")
    for limit in (300.0, 600.0):
        axes.axhline(limit, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (MHz)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    return _save(figure, path)


def read_tuning(path, bands=16, top=1023):
    """(f at fine 0, f at fine top) in MHz of each band, from a ring bench's ring_tuning.csv."""
    found = {}
    try:
        with open(path, newline="") as handle:
            for entry in csv.DictReader(handle):
                if entry["note"].startswith("lowest oscillating"):
                    continue
                band, fine = int(entry["band"]), int(entry["fine"])
                if fine in (0, top):
                    found[(band, fine)] = float(entry["f_mhz"])
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ValueError("cannot read tuning curves from %s: %s" % (path, error)) from None
    missing = [(band, fine) for band in range(bands) for fine in (0, top) if (band, fine) not in found]
    if missing:
        raise ValueError("%s has no frequency at band %d fine %d" % ((path,) + missing[0]))
    return [(found[(band, 0)], found[(band, top)]) for band in range(bands)]


def plot_transfer(curves, path):
    """Charge per compare (fC) against PFD error (ps), one line per label.

    curves maps a label to its list of (error_ps, charge_fc) pairs; a label
    ending in "before" is drawn dashed.
    """
    if not isinstance(curves, dict) or not curves:
        raise ValueError("curves must be a non-empty mapping of label to points")

    figure, axes = plt.subplots(figsize=SIZE)
    for number, (label, points) in enumerate(curves.items()):
        try:
            table = np.asarray(points, dtype=float)
        except (TypeError, ValueError):
            raise ValueError("points of %s are not numeric" % label) from None
        if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
            raise ValueError("points of %s must be (error_ps, charge_fc) pairs" % label)
        if not np.all(np.isfinite(table)):
            raise ValueError("points of %s contain NaN or infinite values" % label)
        style = "--" if str(label).endswith("before") else "-"
        axes.plot(table[:, 0], table[:, 1], color="C%d" % (number // 2), linestyle=style,
                  marker="o", markersize=3, label=str(label))
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.axvline(0.0, color="grey", linewidth=0.5)
    axes.set_xlabel("PFD error, div after ref (ps)")
    axes.set_ylabel("charge into vring per compare (fC)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    return _save(figure, path)


def read_transfer(path):
    """(error_ps, charge_fc) pairs from a detector bench's transfer.csv."""
    try:
        with open(path, newline="") as handle:
            points = [(float(entry["error_ps"]), float(entry["charge_fc"]))
                      for entry in csv.DictReader(handle)]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise ValueError("cannot read a transfer from %s: %s" % (path, error)) from None
    if len(points) < 2:
        raise ValueError("%s holds fewer than two points" % path)
    return points


LABELS = {"ring": "ring", "dac": "DAC", "bias": "bias and vbp line", "prop": "proportional path",
          "dsm": "delta-sigma", "bb": "bang-bang"}


def plot_phase_noise(frequency, sources, path, title=""):
    """Closed-loop single-sideband phase noise, 10 log(S_phi / 2), of each source and their sum."""
    f = _column("frequency", frequency)
    if not isinstance(sources, dict) or not sources:
        raise ValueError("sources must be a non-empty mapping of name to S_phi")
    total = np.zeros_like(f)
    figure, axes = plt.subplots(figsize=SIZE)
    for name, values in sources.items():
        psd = _column(name, values)
        if psd.size != f.size or np.any(psd < 0) or not np.all(np.isfinite(psd)):
            raise ValueError("S_phi of %s must be finite, non-negative and match the frequencies" % name)
        total += psd
        axes.semilogx(f, 10 * np.log10(np.maximum(psd, 1e-30) / 2), linewidth=1.0,
                      label=LABELS.get(name, name))
    axes.semilogx(f, 10 * np.log10(total / 2), color="black", linewidth=1.6, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(10 * np.log10(total.max() / 2) - 80, -200), 10 * np.log10(total.max() / 2) + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize="small")
    if title:
        axes.set_title(title, fontsize="small")
    figure.tight_layout()
    return _save(figure, path)


def main(argv):
    if len(argv) == 4 and argv[1] == "phase-noise":
        try:
            spectra = json.loads(pathlib.Path(argv[2]).read_text())
            frequency, sources = spectra["frequency"], spectra["sources"]
        except (OSError, ValueError, KeyError) as error:
            print("cannot read %s: %s" % (argv[2], error), file=sys.stderr)
            return 1
        plot_phase_noise(frequency, sources, argv[3],
                         "%s, extracted ring core, 600 MHz, N = 12: estimate %.2f ps rms"
                         % (spectra.get("corner", "corner not given"), spectra["figures_ps"]["total"]))
        return 0
    if len(argv) >= 4 and argv[1] == "tuning":
        curves = {}
        try:
            for item in argv[3:]:
                label, _, path = item.partition("=")
                if not path:
                    raise ValueError("%s is not LABEL=RING_TUNING_CSV" % item)
                curves[label] = read_tuning(path)
        except ValueError as error:
            print(error, file=sys.stderr)
            return 1
        plot_tuning(curves, argv[2])
        return 0
    if len(argv) >= 4 and argv[1] == "transfer":
        curves = {}
        try:
            for item in argv[3:]:
                label, _, path = item.partition("=")
                if not path:
                    raise ValueError("%s is not LABEL=TRANSFER_CSV" % item)
                curves[label] = read_transfer(path)
        except ValueError as error:
            print(error, file=sys.stderr)
            return 1
        plot_transfer(curves, argv[2])
        return 0
    if len(argv) != 4 or argv[1] != "lock":
        print("usage: plots.py lock HISTORY_CSV PNG | plots.py phase-noise SPECTRA_JSON PNG"
              " | plots.py tuning PNG LABEL=RING_TUNING_CSV ..."
              " | plots.py transfer PNG LABEL=TRANSFER_CSV ...", file=sys.stderr)
        return 2
    try:
        history = np.loadtxt(argv[2], delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        print("cannot read %s: %s" % (argv[2], error), file=sys.stderr)
        return 1
    if history.shape[1] != 3:
        print("%s is not a lock history" % argv[2], file=sys.stderr)
        return 1
    plot_lock(history[:, 0], history[:, 1], history[:, 2], argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
