"""Logic bench: almond_cal's self-checking Verilator bench and its Icarus reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "almond_cal.sv"
BENCH = ROOT / "benches" / "logic" / "almond_cal_tb.sv"
RESET_TEST = ROOT / "benches" / "logic" / "almond_cal_reset_tb.sv"

# Both runs take seconds. The limit only turns a hung tool into a failed run.
TIMEOUT_S = 600

BENCH_SUMMARY = re.compile(r"summary searches (?P<searches>\d+) checks (?P<checks>\d+) failures (?P<failures>\d+)")
RESET_SUMMARY = re.compile(r"summary checks (?P<checks>\d+) failures (?P<failures>\d+) unknowns (?P<unknowns>\d+)")

# what the simulators print themselves at $finish
VERILATOR_LINES = [
    re.compile(r"- \S+:\d+: Verilog \$finish"),
    re.compile(r"- S i m u l a t i o n   R e p o r t: Verilator .*"),
    re.compile(r"- Verilator: .*"),
]
ICARUS_LINES = [re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")]


class LogicError(Exception):
    pass


def read_log(text, summary, tool_lines):
    """Figures of a bench's summary line, after checking every other line of its output."""
    listed = 0
    figures = None
    for line in text.splitlines():
        if any(pattern.fullmatch(line) for pattern in tool_lines):
            continue
        match = summary.fullmatch(line)
        if match and figures is None:
            figures = {name: int(value) for name, value in match.groupdict().items()}
        elif line.startswith("failed: ") and figures is None:
            listed += 1
        else:
            raise LogicError(f"unexpected line in the bench output: {line!r}")

    if figures is None:
        raise LogicError("the bench output has no summary line")
    if figures["checks"] == 0 or figures["failures"] > figures["checks"]:
        raise LogicError(f"the summary counts {figures['failures']} failures in {figures['checks']} checks")
    if figures["failures"] != listed:
        raise LogicError(f"the summary counts {figures['failures']} failures, the output lists {listed}")
    return figures


def read_bench(text):
    figures = read_log(text, BENCH_SUMMARY, VERILATOR_LINES)
    if figures["searches"] == 0:
        raise LogicError("the bench ran no search")
    return figures


def read_reset_test(text):
    figures = read_log(text, RESET_SUMMARY, ICARUS_LINES)
    if figures["unknowns"] > 7:
        raise LogicError(f"{figures['unknowns']} unknown outputs, but almond_cal has 7 output bits")
    return figures


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run(command, directory, log_name, simulation=False):
    try:
        result = subprocess.run(command, cwd=directory, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} ran out of its {TIMEOUT_S} s") from None
    log = directory / log_name
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode} (see {log})")

    # A simulation speaks only through its output, so a warning there is an unread line too.
    if simulation and result.stderr.strip():
        raise LogicError(f"{Path(command[0]).name} wrote to stderr (see {log})")
    return result.stdout


def run_bench(directory):
    build = directory / "verilator"
    shutil.rmtree(build, ignore_errors=True)
    run([tool("verilator"), "--binary", "--timing", "--timescale", "1ns/1ps", "--no-sched-zero-delay",
         "--top-module", "almond_cal_tb", "--Mdir", str(build), "--build-jobs", "2", "-o", "almond_cal_tb",
         str(RTL), str(BENCH)], directory, "verilator_build.log")
    output = run([str(build / "almond_cal_tb")], directory, "verilator_bench.log", simulation=True)
    return read_bench(output)


def run_reset_test(directory):
    image = directory / "almond_cal_reset_tb.vvp"
    image.unlink(missing_ok=True)
    run([tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(RTL), str(RESET_TEST)],
        directory, "icarus_build.log")
    output = run([tool("vvp"), "-n", str(image)], directory, "icarus_reset.log", simulation=True)
    return read_reset_test(output)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve()
    directory.mkdir(parents=True, exist_ok=True)

    try:
        bench = run_bench(directory)
        reset = run_reset_test(directory)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures'] + reset['failures']}")
    print(f"unknowns = {reset['unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
