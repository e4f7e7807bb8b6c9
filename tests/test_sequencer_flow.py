import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "sequencer_flow.py"
CASES = ROOT / "tests" / "cases" / "sequencer_flow"

sys.path.insert(0, str(SCRIPT.parent))
import sequencer_flow  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402

FIGURES = ["setup_slack_ns", "hold_slack_ns", "route_violations", "power_uw", "cells"]


def report(name):
    return (CASES / name).read_text()


def run_folder(folder, corner_report="corner_report.log", route="5_2_route.json", final="6_report.json"):
    logs = folder / "logs" / "ihp-sg13g2" / "wincyc_seq" / "base"
    logs.mkdir(parents=True)
    for case, name in ((corner_report, "corner_report.log"), (route, "5_2_route.json"),
                       (final, "6_report.json")):
        if case:
            shutil.copy(CASES / case, logs / name)
    return folder


def run_script(*arguments, **options):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, **options)


# corner report

def test_known_answer():
    corners = sequencer_flow.parse_corner_report(report("corner_report.log"))
    assert corners["slow"] == {"setup": 4.5428, "hold": 0.2919, "power": 2.1867e-05}
    assert corners["fast"] == {"setup": 4.8071, "hold": 0.1235, "power": 3.3732e-05}


@pytest.mark.parametrize("name", ["corner_report.log", "corner_report_reversed.log"])
def test_worst_of_both_corners(name):
    results = sequencer_flow.figures(report(name), CASES / "5_2_route.json", CASES / "6_report.json")
    assert results["setup_slack_ns"] == 4.5428
    assert results["hold_slack_ns"] == 0.1235
    assert results["power_uw"] == pytest.approx(33.732)
    assert results["route_violations"] == 0
    assert results["cells"] == 256


def test_negative_slack_keeps_its_sign():
    results = sequencer_flow.figures(report("corner_report_negative.log"),
                                     CASES / "5_2_route.json", CASES / "6_report.json")
    assert results["setup_slack_ns"] == -0.75
    assert results["hold_slack_ns"] == -0.03
    assert results["power_uw"] == pytest.approx(10.0)


@pytest.mark.parametrize("name, message", [
    ("corner_report_garbled.log", "unreadable hold line at corner fast"),
    ("corner_report_no_paths.log", "unreadable hold line at corner fast"),
    ("corner_report_one_corner.log", "no setup figure for corner fast"),
])
def test_bad_corner_report(name, message):
    with pytest.raises(FlowError, match=message):
        sequencer_flow.parse_corner_report(report(name))


def test_empty_corner_report():
    with pytest.raises(FlowError, match="no setup figure for corner slow"):
        sequencer_flow.parse_corner_report("")


# metrics

def test_metrics():
    assert sequencer_flow.read_metric(CASES / "5_2_route.json", "detailedroute__route__drc_errors", int) == 0
    assert sequencer_flow.read_metric(CASES / "6_report.json", "finish__design__instance__count", int) == 256


@pytest.mark.parametrize("name, key, message", [
    ("5_2_route_missing.json", "detailedroute__route__drc_errors", "missing or not a number"),
    ("6_report_garbled.json", "finish__design__instance__count", "missing or not a number"),
    ("6_report_truncated.json", "finish__design__instance__count", "not valid JSON"),
    ("nothing.json", "finish__design__instance__count", "is missing"),
])
def test_bad_metrics(name, key, message):
    with pytest.raises(FlowError, match=message):
        sequencer_flow.read_metric(CASES / name, key, int)


# script

def test_script_prints_every_figure(tmp_path):
    result = run_script(run_folder(tmp_path), "--reports-only")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES
    assert "hold_slack_ns = 0.1235" in lines
    assert "route_violations = 0" in lines


@pytest.mark.parametrize("files", [
    {"corner_report": "corner_report_garbled.log"},
    {"corner_report": None},
    {"route": "5_2_route_missing.json"},
    {"final": "6_report_truncated.json"},
    {"final": None},
])
def test_script_fails_without_a_figure(tmp_path, files):
    result = run_script(run_folder(tmp_path, **files), "--reports-only")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_script_fails_with_the_flow(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\texit 2\n")
    result = run_script(tmp_path / "run", env={**os.environ, "FLOW_HOME": str(flow_home)})
    assert result.returncode != 0
    assert result.stdout == ""
    assert "finish stopped with status 2" in result.stderr
