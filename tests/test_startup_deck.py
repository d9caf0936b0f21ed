"""Cases and windows of the start-up deck."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = (ROOT / "benches" / "startup.sp").read_text()
SCALE = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def case_list(name):
    match = re.search(rf"^set {name} = \( (.*) \)$", DECK, flags=re.MULTILINE)
    assert match, f"no list {name} in the deck"
    return match.group(1).split()


@pytest.fixture(scope="module")
def cases():
    names = case_list("names")
    columns = {key: [number(value) for value in case_list(key)] for key in
               ("ramps", "dvdd_ats", "imset_ats", "readies", "stops", "maxsteps")}
    assert all(len(values) == len(names) for values in columns.values())
    return [dict(name=name, **{key: values[index] for key, values in columns.items()})
            for index, name in enumerate(names)]


def test_case_set(cases):
    assert [case["name"] for case in cases] == ["fast", "slow_100us", "slow_1ms", "dvdd_late", "imset_late"]
    assert [case["ramps"] for case in cases] == pytest.approx([1e-6, 100e-6, 1e-3, 1e-6, 1e-6])
    assert re.search(r"^foreach case 1 2 3 4 5$", DECK, flags=re.MULTILINE)


def test_ready_is_the_last_input_at_90_percent(cases):
    for case in cases:
        supply = 0.9 * case["ramps"]
        logic = case["dvdd_ats"] + 0.9 * case["ramps"]
        # IMSET rises in 1 us from imset_at, and follows the supply when imset_at is negative
        mirror = case["imset_ats"] + 0.9e-6 if case["imset_ats"] > 0 else 0.0
        assert case["readies"] == pytest.approx(max(supply, logic, mirror), rel=1e-9), case["name"]


def test_each_case_runs_on_after_ready(cases):
    for case in cases:
        assert case["stops"] - case["readies"] >= 7e-6, case["name"]
        assert case["stops"] >= (case["ramps"] + case["dvdd_ats"] + 7e-6) * (1 - 1e-9), case["name"]
        assert case["maxsteps"] <= max(case["ramps"] / 200, 20e-9) * (1 + 1e-9), case["name"]


def test_late_inputs_come_after_the_supply(cases):
    late = {case["name"]: case for case in cases}
    assert late["dvdd_late"]["dvdd_ats"] >= 5 * late["dvdd_late"]["ramps"]
    assert late["imset_late"]["imset_ats"] >= 5 * late["imset_late"]["ramps"]
    assert all(case["dvdd_ats"] == 0 for case in cases if case["name"] != "dvdd_late")
    assert all(case["imset_ats"] < 0 for case in cases if case["name"] != "imset_late")


def test_windows_and_settle_figure():
    windows = dict(re.findall(r"^set (\w+_window) = (\S+)$", DECK, flags=re.MULTILINE))
    assert set(windows) == {"vgs_window", "tail_window", "mth_window"}
    assert 0 < float(windows["vgs_window"]) <= 0.05
    assert 0 < float(windows["tail_window"]) <= 15
    assert 0 < float(windows["mth_window"]) <= 30
    assert len(re.findall(r'^echo "settle_us = ', DECK, flags=re.MULTILINE)) == 1
    assert re.search(r"^  let settle = 1000$", DECK, flags=re.MULTILINE)
