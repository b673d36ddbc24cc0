#!/usr/bin/env python3
"""The flow bench: fostile_logic through the stock OpenROAD flow, with its violations, slack, size and power."""

import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

from benches import activity, cost

ROOT = pathlib.Path(__file__).resolve().parent.parent

STAGE = ("ihp-sg13g2", "fostile_logic", "base")
CORNERS = ("slow", "fast")
TIME_OUT_S = 100 * 60
POWER_TIME_OUT_S = 15 * 60
POWER_LIBERTY = ("platforms", "ihp-sg13g2", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
POWER_PARTS = ("internal", "switching", "leakage", "total")
CLOCK_PORTS = ("clk_ref", "div", "pclk")

# the per-instance sum and the flow's total are each rounded to six digits
POWER_AGREEMENT = 1e-4

# the flow's worst slack and the per-corner report are rounded apart
AGREEMENT_NS = 0.002

ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
ELECTRICAL_COUNTS = ("max_slew", "max_cap", "max_fanout")

# The kit's density and fill-coverage rules hold for a whole chip, whose fill is
# drawn at assembly, so they are left out for the block.
CHIP_RULES = re.compile(r"(AFil\.g/g1|GFil\.[a-z/0-9]+|M[1-5]\.j/k|M[1-5]Fil\.h/k|TM[12]\.c/d)")


class FlowError(Exception):
    pass


def folders(work):
    work = pathlib.Path(work)
    return {name: work.joinpath(name, *STAGE) for name in ("logs", "reports", "results")}


def load_metrics(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError("no metrics file %s" % path)
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise FlowError("%s is not JSON: %s" % (path, error))
    if not isinstance(metrics, dict):
        raise FlowError("%s holds no table of metrics" % path)
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise FlowError("%s has no %s" % (source, key))
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError("%s gives %s as %r, not a number" % (source, key, value))
    return value


def count(metrics, key, source):
    value = number(metrics, key, source)
    if value != int(value) or value < 0:
        raise FlowError("%s gives %s as %r, not a count" % (source, key, value))
    return int(value)


SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")


def corner_slack(path):
    """{corner: {"setup": ns, "hold": ns}} from the flow's per-corner report."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError("no per-corner slack report %s" % path)
    found = {}
    corner = None
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        words = line.split()
        if len(words) == 2 and words[0] == "corner":
            corner = words[1]
            if corner in found:
                raise FlowError("%s:%d: corner %s given twice" % (path, number_, corner))
            found[corner] = {}
            continue
        match = SLACK_LINE.fullmatch(line)
        if not match or corner is None:
            raise FlowError("%s:%d: unread line %r" % (path, number_, line))
        check = "setup" if match.group(1) == "max" else "hold"
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError("%s:%d: slack %r is not a number" % (path, number_, match.group(2)))
        if not math.isfinite(value):
            raise FlowError("%s:%d: slack %r is not finite" % (path, number_, match.group(2)))
        if check in found[corner]:
            raise FlowError("%s:%d: %s slack of %s given twice" % (path, number_, check, corner))
        found[corner][check] = value
    if sorted(found) != sorted(CORNERS):
        raise FlowError("%s has corners %s, not %s" % (path, sorted(found), sorted(CORNERS)))
    for corner, slack in found.items():
        for check in ("setup", "hold"):
            if check not in slack:
                raise FlowError("%s has no %s slack at %s" % (path, check, corner))
    return found


def route_report_count(path):
    """Violations listed in the detailed router's last DRC report; an absent report lists none."""
    path = pathlib.Path(path)
    if not path.exists():
        return 0
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type:"))


def klayout_drc(path, count_path):
    """{rule: count} of the kit's KLayout deck; the total must match the flow's own count."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError("no KLayout DRC report %s" % path)
    try:
        items = ElementTree.parse(path).getroot().find("items")
    except ElementTree.ParseError as error:
        raise FlowError("%s is not a report database: %s" % (path, error))
    if items is None:
        raise FlowError("%s has no items" % path)
    found = {}
    for item in items:
        rule = (item.findtext("category") or "").strip().strip("'")
        if not rule:
            raise FlowError("%s has an item without a rule" % path)
        found[rule] = found.get(rule, 0) + 1
    count_path = pathlib.Path(count_path)
    if not count_path.is_file():
        raise FlowError("no KLayout DRC count %s" % count_path)
    text = count_path.read_text().strip()
    if not text.isdigit():
        raise FlowError("%s holds %r, not a count" % (count_path, text))
    if int(text) != sum(found.values()):
        raise FlowError("%s counts %s violations, %s lists %d" % (count_path, text, path.name,
                                                                  sum(found.values())))
    return found


def power_groups(path):
    """{group: {part: W}} of report_power's JSON table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError("no power report %s" % path)
    try:
        table = json.loads(path.read_text())
    except ValueError as error:
        raise FlowError("%s is not JSON: %s" % (path, error))
    if not isinstance(table, dict):
        raise FlowError("%s holds no power table" % path)
    groups = {}
    for group in POWER_GROUPS:
        row = table.get(group)
        if not isinstance(row, dict):
            raise FlowError("%s has no %s row" % (path, group))
        groups[group] = {part: number(row, part, "%s %s" % (path.name, group)) for part in POWER_PARTS}
        if any(value < 0 for value in groups[group].values()):
            raise FlowError("%s gives %s a negative power" % (path, group))
    return groups


def instance_power(path):
    """{instance: W} of report_power -instances in JSON."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError("no instance power report %s" % path)
    # OpenSTA escapes the brackets of flattened names, which JSON does not allow
    text = re.sub(r"\\([\[\]])", r"\1", path.read_text())
    try:
        rows = json.loads(text)
    except ValueError as error:
        raise FlowError("%s is not JSON: %s" % (path, error))
    if not isinstance(rows, list) or not rows:
        raise FlowError("%s lists no instance" % path)
    powers = {}
    for row in rows:
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise FlowError("%s has a row without a name" % path)
        if row["name"] in powers:
            raise FlowError("%s lists %s twice" % (path, row["name"]))
        powers[row["name"]] = number(row, "total", "%s %s" % (path.name, row["name"]))
    return powers


def register_annotation(path):
    """Registers of the routed design and how many took no simulated activity."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError("no register annotation %s" % path)
    found = {}
    missing = []
    for number_, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) == 2 and words[0] == "missing":
            missing.append(words[1])
        elif len(words) == 2 and words[0] in ("registers", "unannotated") and words[1].isdigit():
            if words[0] in found:
                raise FlowError("%s:%d: %s given twice" % (path, number_, words[0]))
            found[words[0]] = int(words[1])
        else:
            raise FlowError("%s:%d: unread line %r" % (path, number_, line))
    if sorted(found) != ["registers", "unannotated"] or found["unannotated"] != len(missing):
        raise FlowError("%s does not count its registers" % path)
    if missing:
        raise FlowError("%d of %d registers have no simulated activity, %s"
                        % (len(missing), found["registers"], " ".join(missing[:5])))
    if found["registers"] == 0:
        raise FlowError("%s counts no register" % path)
    return found["registers"]


REGISTER_NAME = re.compile(r"(.+)\$_[A-Z]+_[A-Z0-9]+_")


def block_of(name):
    """The RTL block of a register; other cells, and buffers named after a register, have none."""
    match = REGISTER_NAME.fullmatch(name)
    if not match:
        return None
    head = match.group(1)
    return head.split(".")[0] if "." in head else "fostile_logic"


def power_figures(reports):
    reports = pathlib.Path(reports)
    groups = power_groups(reports / "power.json")
    instances = instance_power(reports / "power_instances.json")
    total = groups["Total"]["total"]
    if abs(sum(instances.values()) - total) > POWER_AGREEMENT * max(total, 1e-12):
        raise FlowError("instances sum to %.6e W, the power report gives %.6e W"
                        % (sum(instances.values()), total))
    blocks = {}
    for name, watts in instances.items():
        block = block_of(name)
        if block is not None:
            blocks[block] = blocks.get(block, 0.0) + watts
    return {"power_mw": 1e3 * total,
            "power_groups_mw": {group: 1e3 * groups[group]["total"]
                                for group in ("Sequential", "Combinational", "Clock")},
            "register_power_mw": {block: 1e3 * watts for block, watts in blocks.items()},
            "registers_annotated": register_annotation(reports / "power_registers.txt")}


def figures(work):
    """The bench's figures from a finished flow under work."""
    paths = folders(work)
    route = load_metrics(paths["logs"] / "5_2_route.json")
    finish = load_metrics(paths["logs"] / "6_report.json")

    parts = {key: count(route, key, "5_2_route.json") for key in ROUTE_COUNTS}
    drc = klayout_drc(paths["reports"] / "6_drc.lyrdb", paths["reports"] / "6_drc_count.rpt")
    parts["klayout_drc"] = sum(number for rule, number in drc.items() if not CHIP_RULES.fullmatch(rule))
    listed = route_report_count(paths["reports"] / "5_route_drc.rpt")
    if listed != parts["detailedroute__route__drc_errors"]:
        raise FlowError("5_route_drc.rpt lists %d violations, the metrics %d"
                        % (listed, parts["detailedroute__route__drc_errors"]))

    slack = corner_slack(paths["reports"] / "6_corner_slack.rpt")
    result = {"violations": sum(parts.values()), "route_drc": parts["detailedroute__route__drc_errors"],
              "antenna_nets": parts["detailedroute__antenna__violating__nets"],
              "klayout_drc": parts["klayout_drc"],
              "klayout_rules": {rule: number for rule, number in drc.items()
                                if not CHIP_RULES.fullmatch(rule)}}
    for name in ELECTRICAL_COUNTS:
        result[name] = count(finish, "finish__timing__drv__%s" % name, "6_report.json")
    for check in ("setup", "hold"):
        worst = min(slack[corner][check] for corner in CORNERS)
        flow_worst = number(finish, "finish__timing__%s__ws" % check, "6_report.json")
        if abs(worst - flow_worst) > AGREEMENT_NS:
            raise FlowError("worst %s slack %.4f ns at the corners, %.4f ns in the flow's metrics"
                            % (check, worst, flow_worst))
        result["%s_slack_ns" % check] = worst
        for corner in CORNERS:
            result["%s_slack_%s_ns" % (check, corner)] = slack[corner][check]
    result["cells"] = count(finish, "finish__design__instance__count__stdcell", "6_report.json")
    result["flip_flops"] = count(finish, "finish__design__instance__count__class:sequential_cell",
                                 "6_report.json")
    result["area_um2"] = number(finish, "finish__design__instance__area__stdcell", "6_report.json")
    result["die_um2"] = number(finish, "finish__design__die__area", "6_report.json")
    if result["die_um2"] <= 0:
        raise FlowError("6_report.json gives a die of %r um2" % result["die_um2"])
    result["utilisation_pct"] = 100 * number(finish, "finish__design__instance__utilization__stdcell",
                                             "6_report.json")
    result.update(power_figures(paths["reports"]))
    return result


def run_flow(work):
    environment = dict(os.environ, FLOW_WORK=str(work))
    log = pathlib.Path(work).parent / "flow.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as stream:
        try:
            done = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=TIME_OUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError("the flow ran over %d minutes; see %s" % (TIME_OUT_S // 60, log))
    if done.returncode != 0:
        raise FlowError("the flow stopped with exit %d; see %s" % (done.returncode, log))
    if not (folders(work)["results"] / "6_final.gds").is_file():
        raise FlowError("the flow wrote no 6_final.gds; see %s" % log)


def run_power(work, table):
    """report_power on the routed design with the locked simulation's activity."""
    paths = folders(work)
    home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    liberty = home.joinpath(*POWER_LIBERTY)
    if not liberty.is_file():
        raise FlowError("no typical Liberty %s" % liberty)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (paths["results"] / name).is_file():
            raise FlowError("the flow wrote no %s" % name)
    for name in ("power.json", "power_instances.json", "power_registers.txt"):
        (paths["reports"] / name).unlink(missing_ok=True)
    environment = dict(os.environ, POWER_DESIGN=str(paths["results"]), POWER_LIBERTY=str(liberty),
                       POWER_ACTIVITY=str(table), POWER_REPORTS=str(paths["reports"]))
    log = paths["logs"] / "power.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["openroad", "-no_splash", "-exit", str(ROOT / "flow" / "power.tcl")],
                                  cwd=paths["reports"], env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=POWER_TIME_OUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError("report_power ran over %d minutes; see %s" % (POWER_TIME_OUT_S // 60, log))
    if done.returncode != 0:
        raise FlowError("report_power stopped with exit %d; see %s" % (done.returncode, log))


def locked_activity(folder):
    """The activity table of the locked simulation, and the simulation's summary."""
    try:
        summary, vcd = activity.simulate(folder)
        table = activity.read_vcd(vcd, summary["window_start_ps"], summary["window_end_ps"])
        path = pathlib.Path(folder) / "activity.txt"
        activity.write_table(table, path)
    except activity.ActivityError as error:
        raise FlowError(str(error))
    missing = [port for port in CLOCK_PORTS if port not in table]
    if missing:
        raise FlowError("the locked simulation gives no activity for %s" % ", ".join(missing))
    return path, summary, {port: table[port] for port in CLOCK_PORTS}


def main():
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work = base / "flow"
    start = time.monotonic()
    try:
        # the simulation is short and runs beside the flow
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            locked = pool.submit(locked_activity, base / "activity")
            run_flow(work)
            table, summary, rates = locked.result()
        run_power(work, table)
        result = figures(work)
    except FlowError as error:
        print("flow: %s" % error, file=sys.stderr)
        return 1
    minutes = (time.monotonic() - start) / 60
    print("flow: %d cells, %d flip-flops, %.0f um2 of cells in a %.0f um2 die, %.1f %% utilisation, "
          "%.1f minutes" % (result["cells"], result["flip_flops"], result["area_um2"], result["die_um2"],
                            result["utilisation_pct"], minutes))
    clocks = ", ".join("%s stopped" % port if rates[port][0] == 0 else "%s %.2f MHz" % (port, rates[port][0] / 2e6)
                       for port in CLOCK_PORTS)
    print("flow: power %.3f mW at the typical corner, %s; activity of %d cycles in lock at N = %d, "
          "%s, all %d registers annotated"
          % (result["power_mw"], ", ".join("%s %.3f" % (group.lower(), value)
                                          for group, value in result["power_groups_mw"].items()),
             summary["window_cycles"], summary["n"], clocks, result["registers_annotated"]))
    print("flow: register power by block, mW, %s"
          % ", ".join("%s %.3f" % item for item in sorted(result["register_power_mw"].items(),
                                                          key=lambda item: -item[1])))
    for corner in CORNERS:
        print("flow: %s corner, setup slack %.3f ns, hold slack %.3f ns"
              % (corner, result["setup_slack_%s_ns" % corner], result["hold_slack_%s_ns" % corner]))
    print("flow: %d routing, %d antenna and %d KLayout DRC violations %s"
          % (result["route_drc"], result["antenna_nets"], result["klayout_drc"],
             " ".join("%s:%d" % item for item in sorted(result["klayout_rules"].items()))))
    print("flow: %d max slew, %d max capacitance and %d max fanout pins"
          % tuple(result[name] for name in ELECTRICAL_COUNTS))
    print("violations = %d" % result["violations"])
    print("setup_slack_ns = %.4f" % result["setup_slack_ns"])
    print("hold_slack_ns = %.4f" % result["hold_slack_ns"])
    print("cells = %d" % result["cells"])
    print("flip_flops = %d" % result["flip_flops"])
    print("die_um2 = %.0f" % result["die_um2"])
    print("power_mw = %.4f" % result["power_mw"])
    print("minutes = %.2f" % minutes)
    cost.report()
    return 0


if __name__ == "__main__":
    sys.exit(main())
