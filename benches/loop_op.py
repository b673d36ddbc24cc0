"""DC point of the closed loop deck at the crossings of process, supply and temperature.

Run outside sign-off: python3 -m benches.loop_op [--folder build/loop_op] [--jobs 3]
"""

import argparse
import concurrent.futures
import itertools
import os
import pathlib
import string
import sys
import time

from benches import loop, sim

CELLS = ["bias", "dac", "ring_core", "outbuf", "div23", "pfd", "prop", "bbpd", "refbuf"]
PROCESSES = ["tt", "ss", "ff"]
SUPPLIES = [1.14, 1.26]
TEMPERATURES = [-40, 125]
CODES = [4 * loop.BAND_CODES + 512, 7 * loop.BAND_CODES + 735, 12 * loop.BAND_CODES + 512]
PASSIVES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}
LIBRARIES = [("cornerMOSlv", "mos_{process}"), ("cornerMOShv", "mos_{process}"),
             ("cornerRES", "res_{passive}"), ("cornerCAP", "cap_{passive}"),
             ("cornerHBT", "hbt_{passive}"), ("cornerDIO", "dio_{process}")]


def header(process, vdd, temp):
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = ["* %s %g V %g C" % (process, vdd, temp)]
    for library, section in LIBRARIES:
        lines.append(".lib %s/%s.lib %s" % (models, library, section.format(
            process=process, passive=PASSIVES[process])))
    lines += [".temp %g" % temp, ".param vdd=%g" % vdd]
    return "\n".join(lines) + "\n"


def run_point(folder, process, vdd, temp, code):
    name = "%s_%dmv_%dc_%d" % (process, round(vdd * 1000), temp, code)
    point = folder / name
    point.mkdir(parents=True, exist_ok=True)
    (point / "header.spice").write_text(header(process, vdd, temp))
    corner = sim.Corner(name, process, vdd, temp, point / "header.spice",
                        folder / "cells.spice", point, 1)
    band, fine = loop.split_code(code)
    bench = loop.Loop(corner)
    state = loop.divider_state(vdd) + "\n" + loop.outbuf_state(vdd, "xtop.xout.")
    deck = string.Template((loop.DECKS / "loop.sp").read_text()).substitute(
        header=corner.header, netlist=corner.netlist, root=sim.ROOT,
        ctrl=bench.controller(band, fine), ctrl_instance=loop.ctrl_instance(),
        config=loop.config_sources(band, fine, vdd), preset=loop.preset_ic(band, fine, vdd),
        state=state, rst_pwl=loop.reset_pwl(vdd),
        en_pwl=loop.step_pwl(loop.ENABLE_AT, vdd),
        ref_edges=loop.ref_pwl(vdd, loop.reference_rises(50e-9)),
        step="%.4g" % loop.STEP, stop="2e-12")
    started = time.time()
    try:
        log = sim.run_deck(deck, point, "op")
        verdict = "converged"
        if "source stepping completed" in log.lower():
            verdict += " (source stepping)"
        elif "gmin stepping completed" in log.lower():
            verdict += " (gmin stepping)"
    except sim.SimError as error:
        verdict = "FAILED: %s" % str(error).splitlines()[-1]
    return name, verdict, time.time() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=str(sim.ROOT / "build" / "loop_op"))
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args()
    folder = pathlib.Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("".join(
        (sim.ROOT / "spice" / ("%s.sp" % cell)).read_text() + "\n" for cell in CELLS))

    points = list(itertools.product(PROCESSES, SUPPLIES, TEMPERATURES, CODES))
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name, verdict, seconds in pool.map(lambda point: run_point(folder, *point), points):
            print("%-28s %-40s %5.0f s" % (name, verdict, seconds), flush=True)
            failed += verdict.startswith("FAILED")
    print("%d of %d points without a DC point" % (failed, len(points)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
