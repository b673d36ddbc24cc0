import json
import pathlib
import shutil

import pytest

from benches import flow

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


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    def stopped(work):
        raise flow.FlowError("the flow stopped with exit 2")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", stopped)
    assert flow.main() == 1
    assert "=" not in capsys.readouterr().out


def test_flow_without_reports_prints_no_figure(tmp_path, monkeypatch, capsys):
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


def test_known_case_prints_figures(monkeypatch, capsys):
    known = flow.figures(CASE)
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    monkeypatch.setattr(flow, "figures", lambda work: known)
    assert flow.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 5" in lines
    assert "setup_slack_ns = -0.1250" in lines
    assert "hold_slack_ns = 0.0420" in lines


@pytest.mark.parametrize("text", ["", "four\n", "-1\n"])
def test_garbled_klayout_count_fails(work, text):
    (work / "reports" / STAGE / "6_drc_count.rpt").write_text(text)
    with pytest.raises(flow.FlowError, match="not a count"):
        flow.figures(work)
