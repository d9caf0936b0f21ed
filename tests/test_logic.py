# Calibration logic: lint, and the d_cosim smoke deck over every target code
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cosim_smoke.sp"
CORE = ROOT / "rtl" / "almond_cal.sv"
WRAPPER = ROOT / "rtl" / "almond_cal_cosim.sv"

SYNC_CYCLES = 2
CYCLES_PER_BIT = 6
BITS = 5
LAST_DONE_CYCLE = 33


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def run_smoke(directory, root, target):
    text = DECK.read_text().replace("$ROOT", str(root))
    text, count = re.subn(r"\btarget=[\d.]+", f"target={target}", text, count=1)
    assert count == 1
    deck = directory / f"cosim_smoke_{target}.sp"
    deck.write_text(text)
    return subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built():
    result = subprocess.run(["make", "-C", str(ROOT)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (ROOT / "build" / "almond_cal_cosim.so").is_file()


@pytest.mark.parametrize("top, sources", [
    ("almond_cal", [CORE]),
    ("almond_cal_cosim", [WRAPPER, CORE]),
])
def test_lint_clean(top, sources):
    result = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", top, *map(str, sources)],
        capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "%Warning" not in output and "%Error" not in output, output


# The target is in the units of the final swing, code + 1/2, so its nearest code is the one below it
# for a fraction under 1/2 and above it otherwise. 19.3 ends on 19 only because trials run without the half unit.
@pytest.mark.parametrize("target, nearest", [(code + 0.3, code) for code in range(32)]
                         + [(19.7, 19), (0.8, 0), (31.9, 31), (4.2, 4)])
def test_search_finds_nearest_code(built, tmp_path, target, nearest):
    result = run_smoke(tmp_path, ROOT, target)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["final_code"] == nearest
    assert SYNC_CYCLES + BITS * CYCLES_PER_BIT <= values["done_cycle"] <= LAST_DONE_CYCLE


# Without the library d_cosim only prints a message and holds its outputs low,
# so the deck itself has to turn a missing done into a failed run.
def test_missing_library_fails(tmp_path):
    result = run_smoke(tmp_path, tmp_path / "missing", 0)
    assert result.returncode != 0
    assert "final_code" not in figures(result.stdout)
