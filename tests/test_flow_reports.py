# Readers of the flow's reports, on excerpts in tests/cases/flow
from pathlib import Path

import pytest

from almond.flow_reports import (
    FlowError,
    check_setup_clean,
    count_markers,
    last_route_count,
    read_figures,
    read_run,
)

CASES = Path(__file__).parent / "cases" / "flow"
MARKERS = (CASES / "drc_markers.rpt").read_text()
ROUTE_LOG = (CASES / "route.log").read_text()
TIMING_LOG = (CASES / "read_routed.log").read_text()


def swap(text, first, second):
    return text.replace(first, "@").replace(second, first).replace("@", second)


# DRC markers
def test_markers_known():
    assert count_markers(MARKERS) == 3


def test_markers_empty_report():
    assert count_markers("") == 0
    assert count_markers("\n\n") == 0


def test_marker_without_box_fails():
    lines = MARKERS.splitlines()
    with pytest.raises(FlowError, match="without a box"):
        count_markers("\n".join(lines[:1] + lines[3:]))
    with pytest.raises(FlowError, match="without a box"):
        count_markers("\n".join(lines[:-1]))


def test_garbled_marker_fails():
    with pytest.raises(FlowError, match="unexpected line"):
        count_markers(MARKERS.replace("bbox = (97.6700", "bbox (97.6700"))
    with pytest.raises(FlowError, match="unexpected line"):
        count_markers("3 violations\n")
    with pytest.raises(FlowError, match="unexpected line"):
        count_markers("\tbbox = (1.0, 2.0) - (3.0, 4.0) on Layer Metal1\n")


# Router log
def test_route_count_is_the_last_iteration():
    assert last_route_count(ROUTE_LOG) == 0
    assert last_route_count(swap(ROUTE_LOG, "violations = 3.", "violations = 0.")) == 3


def test_route_count_missing_fails():
    with pytest.raises(FlowError, match="no violation count"):
        last_route_count(ROUTE_LOG.replace("DRT-0199", "DRT-0198"))


# Slack and counts
def test_figures_known():
    setup, hold, counts = read_figures(TIMING_LOG)
    assert setup == pytest.approx({"slow": 69.38999971, "fast": 69.63716911})
    assert hold == pytest.approx({"slow": 0.37780083, "fast": 0.13037381})
    assert counts == {"max_slew": 1, "max_capacitance": 2, "max_fanout": 4, "antenna_nets": 8}


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_worst_corner_in_both_orders(tmp_path, kind):
    log = TIMING_LOG.replace(f"almond {kind} slow", f"almond {kind} SLOW").replace(
        f"almond {kind} fast", f"almond {kind} slow").replace(f"almond {kind} SLOW", f"almond {kind} fast")
    paths = write_run(tmp_path, timing_log=log)
    swapped = read_run(**paths)
    original = read_run(**write_run(tmp_path / "original"))
    if kind == "setup":
        assert original.setup_slack == pytest.approx(69.38999971)
        assert swapped.setup_slack == pytest.approx(69.38999971)
        assert swapped.setup["fast"] == pytest.approx(69.38999971)
    else:
        assert original.hold_slack == pytest.approx(0.13037381)
        assert swapped.hold_slack == pytest.approx(0.13037381)
        assert swapped.hold["slow"] == pytest.approx(0.13037381)


def test_negative_slack_is_the_worst():
    _, hold, _ = read_figures(TIMING_LOG.replace("hold slow 0.3778", "hold slow -0.3778"))
    assert min(hold.values()) == pytest.approx(-0.37780083)


@pytest.mark.parametrize("line", ["almond setup fast", "almond hold slow", "almond max_fanout", "almond antenna_nets"])
def test_missing_figure_fails(line):
    text = "\n".join(entry for entry in TIMING_LOG.splitlines() if not entry.startswith(line))
    with pytest.raises(FlowError, match="no "):
        read_figures(text)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("setup slow 69.38999971023178", "setup slow 1e+30", "no constrained path"),
        ("hold fast 0.13037381265807493", "hold fast INF", "no constrained path"),
        ("hold fast 0.13037381265807493", "hold fast nan", "no constrained path"),
        ("setup slow 69.38999971023178", "setup slow 69.39ns", "no number"),
        ("max_slew 1", "max_slew -1", "no count"),
        ("max_slew 1", "max_slew", "unreadable"),
        ("max_slew 1", "min_slew 1", "unknown figure"),
        ("almond max_fanout 4", "almond max_fanout 4\nalmond max_fanout 0", "twice"),
        ("almond hold fast", "almond hold typ", "unreadable"),
    ],
)
def test_garbled_figures_fail(old, new, message):
    assert old in TIMING_LOG
    with pytest.raises(FlowError, match=message):
        read_figures(TIMING_LOG.replace(old, new))


def test_check_setup():
    check_setup_clean("\n")
    with pytest.raises(FlowError, match="incomplete"):
        check_setup_clean("Warning: There is 1 unconstrained endpoint.\n  trim[0]\n")


# One run
def write_run(folder, route_report="", route_log=ROUTE_LOG, final_report="", timing_log=TIMING_LOG,
              setup_report=""):
    folder.mkdir(parents=True, exist_ok=True)
    texts = dict(route_report=route_report, route_log=route_log, final_report=final_report, timing_log=timing_log,
                 setup_report=setup_report)
    paths = {}
    for name, text in texts.items():
        paths[name] = folder / name
        paths[name].write_text(text)
    return paths


def test_run_known(tmp_path):
    route_log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 3.\n"
    figures = read_run(**write_run(tmp_path, route_report=MARKERS, route_log=route_log, final_report=MARKERS * 5))
    assert figures.route_markers == 3
    assert figures.final_markers == 15
    assert figures.violations == 3 + 15 + 1 + 2 + 4 + 8
    assert figures.setup_slack == pytest.approx(69.38999971)
    assert figures.hold_slack == pytest.approx(0.13037381)


def test_run_report_against_log(tmp_path):
    with pytest.raises(FlowError, match="log ends on 0"):
        read_run(**write_run(tmp_path, route_report=MARKERS))


@pytest.mark.parametrize("name", ["route_report", "route_log", "final_report", "timing_log", "setup_report"])
def test_run_missing_file_fails(tmp_path, name):
    paths = write_run(tmp_path)
    paths[name].unlink()
    with pytest.raises(FlowError, match="No such file"):
        read_run(**paths)


def test_run_incomplete_timing_fails(tmp_path):
    with pytest.raises(FlowError, match="incomplete"):
        read_run(**write_run(tmp_path, setup_report="Warning: There is 1 unclocked register/latch pin.\n"))
