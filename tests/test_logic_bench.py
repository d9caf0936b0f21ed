# Logic bench: reading the Verilator and Icarus output, failing runs, and one run end to end
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

VERILATOR_TAIL = """\
- /project/benches/logic/almond_cal_tb.sv:197: Verilog $finish
- S i m u l a t i o n   R e p o r t: Verilator 5.046 2026-02-28
- Verilator: $finish at 788us; walltime 0.011 s; speed 74.632 ms/s
- Verilator: cpu 0.011 s on 1 threads; allocated 6 MB
"""

BENCH_CLEAN = "summary searches 196 checks 882 failures 0\n" + VERILATOR_TAIL

BENCH_FAILING = """\
failed: strobe cycles, target 0.50, 5 strobes, cmp_clk 1 after edge 6
failed: final code, target 19.90, code 20, nearest 19
summary searches 196 checks 882 failures 2
""" + VERILATOR_TAIL

RESET_OUTPUT = """\
failed: reset with clk and cmp unknown, known at 201 ns, trim 10000 cmp_clk x done x
failed: reset with clk and cmp unknown, reset value at 201 ns, trim 10000 cmp_clk x done x
summary checks 45 failures 2 unknowns 2
/project/benches/logic/almond_cal_reset_tb.sv:94: $finish called at 4600000 (1ps)
"""


def test_bench_known_answers():
    assert logic.read_bench(BENCH_CLEAN) == {"searches": 196, "checks": 882, "failures": 0}
    assert logic.read_bench(BENCH_FAILING)["failures"] == 2


def test_reset_test_known_answer():
    assert logic.read_reset_test(RESET_OUTPUT) == {"checks": 45, "failures": 2, "unknowns": 2}


@pytest.mark.parametrize("text", [
    "",
    VERILATOR_TAIL,
    "summary searches 196 checks 882\n" + VERILATOR_TAIL,
    "summary searches 196 checks 882 failures x\n" + VERILATOR_TAIL,
    "summary searches 196 checks 882 failures 0 extra\n" + VERILATOR_TAIL,
    BENCH_CLEAN + "summary searches 196 checks 882 failures 0\n",
    "Summary searches 196 checks 882 failures 0\n",
    "%Error: almond_cal_tb.sv:12: something broke\n" + BENCH_CLEAN,
    BENCH_CLEAN + "failed: strobe cycles, target 0.50, listed after the summary\n",
    BENCH_FAILING.replace("failures 2", "failures 1"),
    BENCH_FAILING.replace("failures 2", "failures 3"),
    "summary searches 0 checks 882 failures 0\n",
    "summary searches 196 checks 0 failures 0\n",
    "failed: a\nfailed: b\nsummary searches 196 checks 1 failures 2\n",
], ids=["empty", "no summary", "short summary", "garbled count", "trailing word", "second summary",
        "capital", "tool error", "failure after summary", "fewer counted", "more counted", "no searches",
        "no checks", "more failures than checks"])
def test_bench_output_that_cannot_be_read_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_bench(text)


@pytest.mark.parametrize("text", [
    RESET_OUTPUT.replace("unknowns 2", "unknowns 8"),
    RESET_OUTPUT.replace(" unknowns 2", ""),
    BENCH_CLEAN,
    RESET_OUTPUT.replace("$finish called at", "$stop called at"),
])
def test_reset_output_that_cannot_be_read_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_reset_test(text)


def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="verilator is not installed"):
        logic.run_bench(tmp_path)


def test_crashed_run_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="exited with 3"):
        logic.run([sys.executable, "-c", "import sys; sys.exit(3)"], tmp_path, "crash.log")


def test_simulation_warning_fails(tmp_path):
    command = [sys.executable, "-c", "import sys; sys.stderr.write('%Warning: late\\n')"]
    assert logic.run(command, tmp_path, "quiet.log") == ""
    with pytest.raises(logic.LogicError, match="stderr"):
        logic.run(command, tmp_path, "warning.log", simulation=True)


def test_hung_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "TIMEOUT_S", 0.5)
    with pytest.raises(logic.LogicError, match="ran out"):
        logic.run([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, "hang.log")


def run_script(environment):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_without_tools_no_figures(tmp_path):
    result = run_script({"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert result.stdout == ""


def test_without_run_folder_no_figures():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = run_script(environment)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_end_to_end(tmp_path):
    result = run_script({**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknowns = 0\n"
    assert (tmp_path / "verilator" / "almond_cal_tb").is_file()
    assert (tmp_path / "almond_cal_reset_tb.vvp").is_file()
    assert "summary searches 196 checks 882 failures 0" in (tmp_path / "verilator_bench.log").read_text()
