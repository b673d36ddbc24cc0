"""Running ngspice decks for the command benches."""

import os
import pathlib
import subprocess
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimError(RuntimeError):
    pass


class Corner:
    def __init__(self, name, process, vdd, temp, header, netlist, folder, seed):
        self.name = name
        self.process = process
        self.vdd = vdd
        self.temp = temp
        self.header = header
        self.netlist = netlist
        self.folder = folder
        self.seed = seed

    @classmethod
    def from_env(cls):
        need = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise SimError("not run by signoff: %s unset" % ", ".join(missing))
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimError("missing file %s" % path)
        return cls(os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_PROCESS", ""),
                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   header, netlist, pathlib.Path(os.environ["SIGNOFF_DIR"]),
                   int(os.environ.get("SIGNOFF_SEED") or 1))

    def includes(self):
        return ".include %s\n.include %s\n" % (self.header, self.netlist)


def write_spiceinit(folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    for name in OSDI:
        if not (pdk / name).is_file():
            raise SimError("kit model %s not found under %s" % (name, pdk))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += ["osdi %s" % (pdk / name) for name in OSDI]
    # Runs side by side in one folder each write the file as another ngspice starts, which
    # could read it empty and load no models, so the new file replaces the old one whole.
    final = pathlib.Path(folder) / ".spiceinit"
    scratch = final.with_name(".spiceinit.%d.%d" % (os.getpid(), threading.get_ident()))
    scratch.write_text("\n".join(lines) + "\n")
    os.replace(scratch, final)


def run_deck(text, folder, name, step_limit=None):
    """Run one deck in batch mode in its own folder; raise on any ngspice error."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / (name + ".sp")
    deck.write_text(text)
    log = folder / (name + ".log")
    with open(log, "w") as out:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    body = log.read_text(errors="replace")
    bad = [line for line in body.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line
           or "timestep too small" in line.lower()
           or "unable to open input file" in line.lower()
           or "mismatched xspice/co-simulator" in line.lower()]
    if proc.returncode != 0 or bad:
        tail = "\n".join((bad or body.splitlines())[-12:])
        raise SimError("ngspice failed on %s (exit %d):\n%s" % (deck, proc.returncode, tail))
    return body


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimError("no waveform file %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise SimError("empty waveform file %s" % path)
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimError("garbled waveform file %s" % path)
    return {name: data[:, i] for i, name in enumerate(names)}


def measures(log, names):
    """Values of named .meas results in a log; a missing or failed one raises."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) >= 2:
            key = parts[0].strip().lower()
            if key in names and key not in found:
                try:
                    found[key] = float(parts[1].split()[0])
                except (ValueError, IndexError):
                    pass
    missing = [n for n in names if n not in found]
    if missing:
        raise SimError("measure(s) failed: %s" % ", ".join(missing))
    return found
