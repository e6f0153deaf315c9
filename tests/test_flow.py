import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def run_folder(tmp_path, route="route_clean.log", drc="route_clean_drc.rpt"):
    """A run folder laid out as run_flow.sh leaves it, from the hand-written excerpts."""
    logs = tmp_path / "orfs" / "logs" / flow.DESIGN_FOLDER
    reports = tmp_path / "orfs" / "reports" / flow.DESIGN_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.log")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / "finish.rpt", reports / "6_finish.rpt")
    for corner in ("slow", "fast", "typ"):
        shutil.copy(CASES / f"routed_{corner}.rpt", tmp_path / f"routed_{corner}.rpt")
    return tmp_path


# detailed router

def test_last_iteration_counts():
    assert flow.route_violations(case("route_clean.log")) == 0
    assert flow.route_violations(case("route_stubborn.log")) == 2


def test_last_count_wins_over_a_lower_one():
    text = "Number of violations = 0.\nNumber of violations = 3.\n[INFO DRT-0198] Complete detail routing.\n"
    assert flow.route_violations(text) == 3


def test_unfinished_route_fails():
    with pytest.raises(flow.ReportError, match="completed"):
        flow.route_violations(case("route_unfinished.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.ReportError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_report_entries():
    assert flow.drc_report_violations(case("route_stubborn_drc.rpt")) == 2
    assert flow.drc_report_violations(case("route_clean_drc.rpt")) == 0


# routed timing

def test_slacks_of_each_check():
    assert flow.worst_slack(case("routed_slow.rpt"), "setup") == pytest.approx(0.1673)
    assert flow.worst_slack(case("routed_slow.rpt"), "hold") == pytest.approx(0.4210)


def test_negative_slack_keeps_its_sign():
    assert flow.worst_slack(case("routed_fast.rpt"), "hold") == pytest.approx(-0.0312)
    assert flow.worst_slack(case("routed_fast.rpt"), "setup") == pytest.approx(0.5920)


def test_unconstrained_design_fails():
    with pytest.raises(flow.ReportError, match="nothing was timed"):
        flow.worst_slack(case("routed_unconstrained.rpt"), "setup")


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_garbled_slack_fails(check):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("routed_garbled.rpt"), check)


def test_missing_section_fails():
    with pytest.raises(flow.ReportError, match="no section 'hold'"):
        flow.worst_slack("== setup\nworst slack max 1.0\n", "hold")


# leakage

def test_leakage_of_the_total_row():
    assert flow.total_leakage(flow.section(case("routed_typ.rpt"), "power")) == pytest.approx(4.4241e-7)


def test_cut_power_table_fails():
    with pytest.raises(flow.ReportError):
        flow.total_leakage(flow.section(case("routed_garbled.rpt"), "power"))
    with pytest.raises(flow.ReportError, match="no report_power table"):
        flow.total_leakage(flow.section(case("routed_unconstrained.rpt"), "power"))


def test_flow_report_corners_apart():
    text = case("finish.rpt")
    assert flow.corner_leakage(text, "slow") == pytest.approx(1.99e-6)
    assert flow.corner_leakage(text, "fast") == pytest.approx(1.15e-6)
    with pytest.raises(flow.ReportError, match="typ"):
        flow.corner_leakage(text, "typ")


def test_flow_report_without_power_fails():
    text = case("finish.rpt").replace("finish report_power", "finish report_clock_skew")
    with pytest.raises(flow.ReportError, match="no power section"):
        flow.corner_leakage(text, "slow")


# whole run folder

def test_figures_of_a_run_folder(tmp_path):
    values, flow_leakage = flow.figures(run_folder(tmp_path))
    assert values == pytest.approx({
        "route_violations": 0,
        "setup_slack_slow_ns": 0.1673,
        "hold_slack_slow_ns": 0.4210,
        "setup_slack_fast_ns": 0.5920,
        "hold_slack_fast_ns": -0.0312,
        "idle_leakage_nw": 442.41,
    })
    assert flow_leakage == pytest.approx({"slow": 1990.0, "fast": 1150.0})


def test_router_log_and_drc_report_must_agree(tmp_path):
    with pytest.raises(flow.ReportError, match="lists 2"):
        flow.figures(run_folder(tmp_path, drc="route_stubborn_drc.rpt"))


@pytest.mark.parametrize("report", [
    "routed_slow.rpt", "routed_fast.rpt", "routed_typ.rpt",
    "orfs/reports/ihp-sg13g2/beam_state/base/6_finish.rpt",
    "orfs/reports/ihp-sg13g2/beam_state/base/5_route_drc.rpt",
    "orfs/logs/ihp-sg13g2/beam_state/base/5_2_route.log",
])
def test_missing_report_fails(tmp_path, report):
    folder = run_folder(tmp_path)
    (folder / report).unlink()
    with pytest.raises(flow.ReportError, match="missing"):
        flow.figures(folder)


def test_bench_prints_no_figure_when_a_report_is_missing(tmp_path, monkeypatch, capsys):
    folder = run_folder(tmp_path)
    (folder / "routed_fast.rpt").unlink()
    monkeypatch.setattr(sys, "argv", ["flow.py", "--out", str(folder), "--reports-only"])
    assert flow.main() == 1
    assert " = " not in capsys.readouterr().out


def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow.py", "--out", str(run_folder(tmp_path)), "--reports-only"])
    assert flow.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed == {
        "route_violations": "0",
        "setup_slack_slow_ns": "0.1673",
        "hold_slack_slow_ns": "0.4210",
        "setup_slack_fast_ns": "0.5920",
        "hold_slack_fast_ns": "-0.0312",
        "idle_leakage_nw": "442.41",
    }
