"""Figures read from the controller flow's metrics"""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "flow_metrics"

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow" / "run_flow.py")
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


@pytest.fixture
def log_dir(tmp_path):
    for name in ("6_report.json", "5_2_route.json"):
        shutil.copy(CASE / name, tmp_path / name)
    return tmp_path


def edit(path, changes):
    metrics = json.loads(path.read_text())
    metrics.update(changes)
    path.write_text(json.dumps(metrics))


def test_known_answer(log_dir):
    assert run_flow.figures(log_dir) == {
        "setup_slack_ns": 3.5,
        "hold_slack_ns": 0.125,
        "route_violations": 3,
    }
    assert run_flow.format_figures(run_flow.figures(log_dir)) == [
        "setup_slack_ns = 3.5000",
        "hold_slack_ns = 0.1250",
        "route_violations = 3",
    ]


@pytest.mark.parametrize("slack, printed", [(3.801516, "3.8015"), (0.29, "0.2900"), (-0.00004, "-0.0001")])
def test_slack_rounds_down(slack, printed):
    values = {"setup_slack_ns": slack, "hold_slack_ns": slack, "route_violations": 0}
    assert run_flow.format_figures(values)[0] == f"setup_slack_ns = {printed}"


@pytest.mark.parametrize("slow, fast", [(-0.5, 2.0), (2.0, -0.5)])
def test_worst_corner_either_order(log_dir, slow, fast):
    edit(log_dir / "6_report.json", {
        "finish__timing__setup__ws": -0.5,
        "finish__timing__hold__ws": -0.5,
        "finish__timing__setup__ws__corner:slow": slow,
        "finish__timing__setup__ws__corner:fast": fast,
        "finish__timing__hold__ws__corner:slow": slow,
        "finish__timing__hold__ws__corner:fast": fast,
    })
    values = run_flow.figures(log_dir)
    assert values["setup_slack_ns"] == -0.5
    assert values["hold_slack_ns"] == -0.5


def test_corners_against_flow_worst(log_dir):
    edit(log_dir / "6_report.json", {"finish__timing__setup__ws": 4.25})
    with pytest.raises(run_flow.FlowError, match="worst setup slack"):
        run_flow.figures(log_dir)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_missing_report(log_dir, name):
    (log_dir / name).unlink()
    with pytest.raises(run_flow.FlowError, match="cannot read"):
        run_flow.figures(log_dir)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json"])
def test_garbled_report(log_dir, name):
    path = log_dir / name
    path.write_text(path.read_text()[:-20])
    with pytest.raises(run_flow.FlowError, match="not valid JSON"):
        run_flow.figures(log_dir)


@pytest.mark.parametrize("key, value", [
    ("finish__timing__hold__ws__corner:fast", None),
    ("finish__timing__setup__ws__corner:slow", "3.5"),
    ("finish__timing__setup__ws", float("nan")),
])
def test_unusable_slack(log_dir, key, value):
    edit(log_dir / "6_report.json", {key: value})
    with pytest.raises(run_flow.FlowError, match="no number"):
        run_flow.figures(log_dir)


def test_missing_corner(log_dir):
    path = log_dir / "6_report.json"
    metrics = json.loads(path.read_text())
    del metrics["finish__timing__setup__ws__corner:fast"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(run_flow.FlowError, match="corner:fast"):
        run_flow.figures(log_dir)


@pytest.mark.parametrize("value", [-1, 2.5, True])
def test_bad_violation_count(log_dir, value):
    edit(log_dir / "5_2_route.json", {"detailedroute__route__drc_errors": value})
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(log_dir)


def test_no_table(log_dir):
    (log_dir / "5_2_route.json").write_text("[1, 2]")
    with pytest.raises(run_flow.FlowError, match="no table"):
        run_flow.figures(log_dir)


def test_no_flow_no_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert run_flow.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "FLOW_HOME" in captured.err
