import json
import pathlib
import shutil

import pytest

from benches import activity, flow

ROOT = pathlib.Path(__file__).resolve().parent.parent

CASE = ROOT / "tests" / "cases" / "flow"
STAGE = pathlib.Path("ihp-sg13g2", "fostile_logic", "base")


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASE, tmp_path / "flow")
    return tmp_path / "flow"


def slack_report(work):
    return work / "reports" / STAGE / "6_corner_slack.rpt"


def edit_metrics(work, name, **values):
    path = work / "logs" / STAGE / name
    metrics = json.loads(path.read_text())
    metrics.update(values)
    path.write_text(json.dumps(metrics))


def test_known_case():
    result = flow.figures(CASE)
    assert result["violations"] == 5
    assert result["klayout_drc"] == 2
    assert result["max_cap"] == 3
    assert result["setup_slack_ns"] == pytest.approx(-0.125)
    assert result["hold_slack_ns"] == pytest.approx(0.042)
    assert result["setup_slack_fast_ns"] == pytest.approx(1.8)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.31)
    assert result["utilisation_pct"] == pytest.approx(42.389)
    assert result["cells"] == 20000
    assert result["flip_flops"] == 850
    assert result["die_um2"] == pytest.approx(475200)
    assert result["power_mw"] == pytest.approx(1.9526, rel=1e-6)
    assert result["power_groups_mw"]["Clock"] == pytest.approx(0.5001)
    assert result["register_power_mw"] == pytest.approx({"word_table": 0.9303,
                                                         "fostile_logic": 0.3202})
    assert result["registers_annotated"] == 3


def test_worst_corner_in_either_order(work):
    slack_report(work).write_text("corner fast\n"
                                  "worst slack max -0.1250\n"
                                  "worst slack min 0.3100\n"
                                  "corner slow\n"
                                  "worst slack max 1.8000\n"
                                  "worst slack min 0.0420\n")
    result = flow.figures(work)
    assert result["setup_slack_ns"] == pytest.approx(-0.125)
    assert result["setup_slack_fast_ns"] == pytest.approx(-0.125)
    assert result["hold_slack_ns"] == pytest.approx(0.042)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.042)


def test_corner_slack_disagreeing_with_the_flow_fails(work):
    edit_metrics(work, "6_report.json", finish__timing__setup__ws=0.125)
    with pytest.raises(flow.FlowError, match="setup"):
        flow.figures(work)


def test_clean_run_counts_nothing(work):
    edit_metrics(work, "5_2_route.json", detailedroute__route__drc_errors=0,
                 detailedroute__antenna__violating__nets=0)
    (work / "reports" / STAGE / "5_route_drc.rpt").write_text("")
    drc = work / "reports" / STAGE / "6_drc.lyrdb"
    text = drc.read_text()
    for rule in ("M2.b", "M3.b"):
        start = text.index("  <item>\n   <category>'%s'" % rule)
        text = text[:start] + text[text.index("</item>", start) + len("</item>\n"):]
    drc.write_text(text)
    (work / "reports" / STAGE / "6_drc_count.rpt").write_text("2\n")
    assert flow.figures(work)["violations"] == 0


def test_rule_outside_the_chip_list_counts(work):
    drc = work / "reports" / STAGE / "6_drc.lyrdb"
    drc.write_text(drc.read_text().replace("'TM1.c/d'</category>", "'TM1.a'</category>"))
    assert flow.figures(work)["klayout_drc"] == 3


def test_missing_klayout_report_fails(work):
    (work / "reports" / STAGE / "6_drc.lyrdb").unlink()
    with pytest.raises(flow.FlowError, match="no KLayout DRC report"):
        flow.figures(work)


def test_klayout_count_disagreeing_with_its_report_fails(work):
    (work / "reports" / STAGE / "6_drc_count.rpt").write_text("3\n")
    with pytest.raises(flow.FlowError, match="counts 3"):
        flow.figures(work)


@pytest.mark.parametrize("text", ["<report-database><items><item>", "", "four"])
def test_garbled_klayout_report_fails(work, text):
    (work / "reports" / STAGE / "6_drc.lyrdb").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_route_report_disagreeing_with_the_metrics_fails(work):
    edit_metrics(work, "5_2_route.json", detailedroute__route__drc_errors=0)
    with pytest.raises(flow.FlowError, match="5_route_drc"):
        flow.figures(work)


@pytest.mark.parametrize("name", ["5_2_route.json", "6_report.json"])
def test_missing_metrics_fail(work, name):
    (work / "logs" / STAGE / name).unlink()
    with pytest.raises(flow.FlowError, match="no metrics"):
        flow.figures(work)


def test_missing_slack_report_fails(work):
    slack_report(work).unlink()
    with pytest.raises(flow.FlowError, match="no per-corner"):
        flow.figures(work)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_count_fails(work, key):
    path = work / "logs" / STAGE / "5_2_route.json"
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match=key):
        flow.figures(work)


@pytest.mark.parametrize("value", ["3", None, -1, 2.5, float("nan")])
def test_count_that_is_no_count_fails(work, value):
    edit_metrics(work, "6_report.json", finish__timing__drv__max_slew=value)
    with pytest.raises(flow.FlowError, match="max_slew"):
        flow.figures(work)


def test_garbled_metrics_fail(work):
    (work / "logs" / STAGE / "6_report.json").write_text('{"finish__timing__setup__ws": ')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(work)


@pytest.mark.parametrize("text", [
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\ncorner fast\n"
    "worst slack max 1.8000\nworst slack min 0.04 ns\n",
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\ncorner fast\n"
    "worst slack max 1.8000\nworst slack min abc\n",
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\ncorner fast\n"
    "worst slack max 1.8000\nworst slack 0.0420\n",
    "worst slack max -0.1250\ncorner slow\nworst slack min 0.3100\ncorner fast\n"
    "worst slack max 1.8000\nworst slack min 0.0420\n",
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\ncorner fast\n"
    "worst slack max 1.8000\nworst slack min inf\n",
])
def test_garbled_slack_line_fails(work, text):
    slack_report(work).write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("text", [
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\n",
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\ncorner fast\n"
    "worst slack max 1.8000\n",
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\ncorner fast\n"
    "worst slack max 1.8000\nworst slack max 1.7000\nworst slack min 0.0420\n",
    "corner slow\nworst slack max -0.1250\nworst slack min 0.3100\ncorner typ\n"
    "worst slack max 1.8000\nworst slack min 0.0420\n",
])
def test_missing_or_repeated_corner_fails(work, text):
    slack_report(work).write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


RATES = {"clk_ref": (1e8, 0.5), "div": (1e8, 0.5), "pclk": (0.0, 0.0)}
SUMMARY = {"locked": True, "window_cycles": 4096, "n": 12}


def no_simulation(monkeypatch):
    monkeypatch.setattr(flow, "locked_activity", lambda folder: ("activity.txt", SUMMARY, RATES))
    monkeypatch.setattr(flow, "run_power", lambda work, table: None)


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    def stopped(work):
        raise flow.FlowError("the flow stopped with exit 2")

    no_simulation(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", stopped)
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out


def test_flow_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
    no_simulation(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out


def test_time_out_fails(tmp_path, monkeypatch):
    def slow(*args, **kwargs):
        raise flow.subprocess.TimeoutExpired(args[0], kwargs["timeout"])

    monkeypatch.setattr(flow.subprocess, "run", slow)
    with pytest.raises(flow.FlowError, match="ran over"):
        flow.run_flow(tmp_path / "flow")


def test_failed_simulation_prints_no_figure(tmp_path, monkeypatch, capsys):
    def unlocked(folder):
        raise flow.FlowError("the controller was not held in lock")

    no_simulation(monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "locked_activity", unlocked)
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    monkeypatch.setattr(flow, "figures", lambda work: flow.figures(CASE))
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out


def test_known_case_prints_figures(monkeypatch, capsys):
    known = flow.figures(CASE)
    no_simulation(monkeypatch)
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    monkeypatch.setattr(flow, "figures", lambda work: known)
    assert flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 5" in lines
    assert "setup_slack_ns = -0.1250" in lines
    assert "hold_slack_ns = 0.0420" in lines
    assert "cells = 20000" in lines
    assert "flip_flops = 850" in lines
    assert "die_um2 = 475200" in lines
    assert "power_mw = 1.9526" in lines


@pytest.mark.parametrize("text", ["", "four\n", "-1\n"])
def test_garbled_klayout_count_fails(work, text):
    (work / "reports" / STAGE / "6_drc_count.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.figures(work)


def reports(work):
    return work / "reports" / STAGE


@pytest.mark.parametrize("key", ["finish__design__instance__count__class:sequential_cell",
                                 "finish__design__die__area"])
def test_missing_size_fails(work, key):
    path = work / "logs" / STAGE / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match=key.split("__")[-1]):
        flow.figures(work)


def test_empty_die_fails(work):
    edit_metrics(work, "6_report.json", finish__design__die__area=0)
    with pytest.raises(flow.FlowError, match="die"):
        flow.figures(work)


@pytest.mark.parametrize("name", ["power.json", "power_instances.json", "power_registers.txt"])
def test_missing_power_report_fails(work, name):
    (reports(work) / name).unlink()
    with pytest.raises(flow.FlowError, match="no "):
        flow.figures(work)


@pytest.mark.parametrize("text", ["", "{", "[]", '{"Total": {"total": 1e-3}}',
                                  '{"Sequential": 1}'])
def test_garbled_power_report_fails(work, text):
    (reports(work) / "power.json").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_power_not_a_number_fails(work):
    path = reports(work) / "power.json"
    path.write_text(path.read_text().replace('"total": 1.952600e-03', '"total": "-nan"'))
    with pytest.raises(flow.FlowError, match="total"):
        flow.figures(work)


def test_instances_disagreeing_with_the_total_fail(work):
    path = reports(work) / "power.json"
    path.write_text(path.read_text().replace("1.952600e-03", "3.905200e-03"))
    with pytest.raises(flow.FlowError, match="sum to"):
        flow.figures(work)


@pytest.mark.parametrize("text", ["", "[", "[{}]", '[{"name": "a", "total": 1}, {"name": "a", "total": 1}]'])
def test_garbled_instance_report_fails(work, text):
    (reports(work) / "power_instances.json").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


@pytest.mark.parametrize("text", [
    "registers 3\nunannotated 1\nmissing word_table.phase[2]$_DFF_PN0_\n",
    "registers 3\n",
    "registers 3\nunannotated 0\nmissing x\n",
    "registers 0\nunannotated 0\n",
    "registers three\nunannotated 0\n",
])
def test_registers_without_activity_fail(work, text):
    (reports(work) / "power_registers.txt").write_text(text)
    with pytest.raises(flow.FlowError):
        flow.figures(work)


def test_unannotated_register_is_named(work):
    (reports(work) / "power_registers.txt").write_text(
        "registers 3\nunannotated 1\nmissing word_table.phase[2]$_DFF_PN0_\n")
    with pytest.raises(flow.FlowError, match="phase"):
        flow.figures(work)


def test_block_of_instance():
    assert flow.block_of("band_search.goal[3]$_DFFE_PN0P_") == "band_search"
    assert flow.block_of("apb_regs.status_chain[2].stage$_DFF_PN0_") == "apb_regs"
    assert flow.block_of("tick_count[1]$_DFF_PN0_") == "fostile_logic"
    assert flow.block_of("_14378_") is None
    assert flow.block_of("clkbuf_0_clk_ref") is None
    assert flow.block_of("reset_sync.stage$_DFF_PN0__10") is None


# A clock of 10 ns period, a bus whose bit 0 toggles every 20 ns, a bit that goes to x
# once, and a signal outside the controller, over the window from 10 to 90 ns.
VCD = """$date today $end
$version Icarus Verilog $end
$timescale 1ns $end
$scope module locked_activity $end
$var reg 1 ! record $end
$scope module dut $end
$var wire 1 " clk_ref $end
$var reg 2 # count [1:0] $end
$scope module lock_detect $end
$var reg 1 $ streak $end
$var wire 1 " clk $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
#0
$dumpvars
1!
0"
b00 #
0$
$end
#5
1"
#10
0"
b1 #
#15
1"
#20
0"
#25
1"
#30
0"
b10 #
#35
1"
#40
0"
1$
#45
1"
#50
0"
b11 #
x$
#55
1"
#60
0"
#65
1"
#70
0"
b00 #
#75
1"
#80
0"
#85
1"
#90
0"
#95
1"
"""


def write_vcd(tmp_path, text=VCD):
    path = tmp_path / "locked.vcd"
    path.write_text(text)
    return path


def test_vcd_known_answer(tmp_path):
    table = activity.read_vcd(write_vcd(tmp_path), 10, 90)
    # 16 clock edges in 80 ns, high half the time
    assert table["clk_ref"] == pytest.approx((16 / 80e-9, 0.5))
    assert table["lock_detect.clk"] == table["clk_ref"]
    # bit 0 is 1 from 10 to 30 and from 50 to 70, with edges at 30, 50 and 70
    assert table["count[0]"] == pytest.approx((3 / 80e-9, 0.5))
    # bit 1 is 1 from 30 to 70
    assert table["count[1]"] == pytest.approx((2 / 80e-9, 0.5))
    # 0 to 1 at 40, 1 to x at 50
    assert table["lock_detect.streak"] == pytest.approx((1.5 / 80e-9, 10 / 80))
    assert "record" not in table


def test_vcd_window_leaves_out_what_is_outside(tmp_path):
    table = activity.read_vcd(write_vcd(tmp_path), 40, 60)
    assert table["count[0]"] == pytest.approx((1 / 20e-9, 0.5))
    assert table["count[1]"] == pytest.approx((0.0, 1.0))


def test_table_lines(tmp_path):
    table = activity.read_vcd(write_vcd(tmp_path), 10, 90)
    path = tmp_path / "activity.txt"
    activity.write_table(table, path)
    lines = path.read_text().splitlines()
    assert "count[0] 3.750000e+07 0.500000" in lines
    assert len(lines) == 5


@pytest.mark.parametrize("old, new", [
    ("$timescale 1ns $end", "$timescale 3ns $end"),
    ("$enddefinitions $end", ""),
    ("b10 #", "b102 #"),
    ("b10 #", "b110 #"),
    ("#35", "#3x"),
    ("#35", "#5"),
    ("$var reg 2 # count [1:0] $end", "$var reg 2 # count $end"),
    ("$var reg 2 # count [1:0] $end", "$var reg 2 # count [2:0] $end"),
    ("$scope module dut $end", "$scope module top $end"),
    ("#95\n1\"", "#85"),
    ("1\"\n#10", "?\"\n#10"),
])
def test_garbled_vcd_fails(tmp_path, old, new):
    assert old in VCD
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(write_vcd(tmp_path, VCD.replace(old, new, 1)), 10, 90)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(activity.ActivityError, match="no VCD"):
        activity.read_vcd(tmp_path / "locked.vcd", 10, 90)


@pytest.mark.parametrize("text", [
    "", "{", "[]", '{"locked": false}',
    '{"locked": true, "window_start_ps": 10}',
    '{"locked": true, "window_start_ps": 10, "window_end_ps": 10}',
    '{"locked": true, "window_start_ps": 1.5, "window_end_ps": 10}',
])
def test_unlocked_or_garbled_summary_fails(tmp_path, text):
    path = tmp_path / "summary.json"
    path.write_text(text)
    with pytest.raises(activity.ActivityError):
        activity.read_summary(path)


def test_missing_summary_fails(tmp_path):
    with pytest.raises(activity.ActivityError, match="no summary"):
        activity.read_summary(tmp_path / "summary.json")


def test_summary_known_answer(tmp_path):
    path = tmp_path / "summary.json"
    path.write_text('{"locked": true, "n": 12, "window_start_ps": 10, "window_end_ps": 90}')
    assert activity.read_summary(path)["window_end_ps"] == 90
