"""Readers of the OpenROAD flow's reports on almond_cal: routing markers, slack and electrical counts."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("slow", "fast")
COUNTS = ("antenna_nets", "max_slew", "max_capacitance", "max_fanout")

BBOX = re.compile(r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FIGURE = re.compile(r"^almond (\S+)(?: (slow|fast))? (\S+)$")

# STA gives 1e30 for a slack with no path behind it
NO_PATH = 1e29


class FlowError(ValueError):
    """A flow report that is missing or can't be read."""


@dataclass
class FlowFigures:
    route_markers: int
    final_markers: int
    counts: dict
    setup: dict
    hold: dict

    @property
    def violations(self):
        return self.route_markers + self.final_markers + sum(self.counts.values())

    @property
    def setup_slack(self):
        return min(self.setup.values())

    @property
    def hold_slack(self):
        return min(self.hold.values())


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error


def count_markers(text, name="report"):
    """Markers of a detailed-route DRC report: a type, its sources and one box each."""
    markers = 0
    open_marker = False
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if entry.startswith("violation type:"):
            if open_marker:
                raise FlowError(f"{name}:{number}: marker without a box")
            markers += 1
            open_marker = True
        elif entry.startswith("srcs:") and open_marker:
            continue
        elif BBOX.match(entry) and open_marker:
            open_marker = False
        else:
            raise FlowError(f"{name}:{number}: unexpected line {entry!r}")
    if open_marker:
        raise FlowError(f"{name}: last marker without a box")
    return markers


def last_route_count(text, name="log"):
    """The violation count of the router's last iteration."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError(f"{name}: no violation count from the detailed router")
    return int(counts[-1])


def read_figures(text, name="log"):
    """Slack at each corner and the electrical and antenna counts that read_routed.tcl prints."""
    setup, hold, counts = {}, {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("almond "):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise FlowError(f"{name}:{number}: unreadable line {line!r}")
        key, corner, value = match.groups()
        if key in ("setup", "hold") and corner:
            table = setup if key == "setup" else hold
            try:
                slack = float(value)
            except ValueError:
                raise FlowError(f"{name}:{number}: {key} slack {value!r} is no number") from None
            if not math.isfinite(slack) or abs(slack) >= NO_PATH:
                raise FlowError(f"{name}:{number}: {key} slack at {corner} has no constrained path")
            if corner in table:
                raise FlowError(f"{name}:{number}: {key} slack at {corner} given twice")
            table[corner] = slack
        elif key in COUNTS and not corner:
            if not value.isdigit():
                raise FlowError(f"{name}:{number}: {key} count {value!r} is no count")
            if key in counts:
                raise FlowError(f"{name}:{number}: {key} given twice")
            counts[key] = int(value)
        else:
            raise FlowError(f"{name}:{number}: unknown figure {line!r}")

    missing = [f"setup {corner}" for corner in CORNERS if corner not in setup]
    missing += [f"hold {corner}" for corner in CORNERS if corner not in hold]
    missing += [key for key in COUNTS if key not in counts]
    if missing:
        raise FlowError(f"{name}: no {', '.join(missing)}")
    return setup, hold, counts


def check_setup_clean(text, name="check_setup"):
    """check_setup prints nothing when every endpoint is constrained."""
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"{name}: timing is incomplete: {lines[0].strip()}")


def read_run(route_report, route_log, final_report, timing_log, setup_report):
    """All figures of one flow run, from its reports."""
    route_markers = count_markers(read_text(route_report), str(route_report))
    logged = last_route_count(read_text(route_log), str(route_log))
    if logged != route_markers:
        raise FlowError(f"{route_report}: {route_markers} markers, but the router's log ends on {logged}")
    final_markers = count_markers(read_text(final_report), str(final_report))
    check_setup_clean(read_text(setup_report), str(setup_report))
    setup, hold, counts = read_figures(read_text(timing_log), str(timing_log))
    return FlowFigures(route_markers, final_markers, counts, setup, hold)
