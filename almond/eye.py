"""Eye measurements on the VCSEL current of the link bench."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SAMPLES_PER_UI = 400
MIN_ROWS = 16
MIN_POINTS_PER_UI = 8
MIN_BITS = 16
PERIOD_CHECK_UI = 4
PERIOD_TOLERANCE = 0.05


class EyeError(ValueError):
    """Input that the eye measurement cannot use."""


@dataclass(frozen=True)
class Eye:
    crossing_pct: float
    rise_ps: float
    fall_ps: float
    eye_height_pct: float
    level_zero: float
    level_one: float
    rising_edges: int
    falling_edges: int


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path, column="ivcsel"):
    """Return time and one column of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: waveform file not found")
    lines = path.read_text().splitlines()

    # Header
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise EyeError(f"{path}: file is empty")
    names = numbered[0][1].split()
    if any(_is_number(name) for name in names):
        raise EyeError(f"{path}: first line is not a header of vector names")
    names = [name.lower() for name in names]
    if names[0] != "time":
        raise EyeError(f"{path}: first column is {names[0]!r}, not 'time'")
    if column not in names[1:]:
        raise EyeError(f"{path}: header {' '.join(names)!r} has no {column!r} column")
    index = names.index(column)

    # Rows
    numbered = numbered[1:]
    if len(numbered) < MIN_ROWS:
        raise EyeError(f"{path}: {len(numbered)} rows, at least {MIN_ROWS} are needed")
    try:
        data = np.loadtxt([line for _, line in numbered], ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        for number, line in numbered:
            fields = line.split()
            if len(fields) != len(names):
                raise EyeError(f"{path}, line {number}: {len(fields)} fields, header has {len(names)}")
            if not all(_is_number(field) for field in fields):
                raise EyeError(f"{path}, line {number}: not a number: {line.strip()!r}")
        raise EyeError(f"{path}: rows cannot be read as numbers")
    data = data[:, [0, index]]
    if not np.all(np.isfinite(data)):
        bad = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise EyeError(f"{path}, line {numbered[bad][0]}: value is not finite")

    # Time order
    # wrdata prints nine digits, so steps below about 10 fs late in a run repeat a time stamp. We keep the last row
    # of each repeat and reject only a time that goes back.
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        bad = int(np.nonzero(steps < 0)[0][0])
        raise EyeError(f"{path}, line {numbered[bad + 1][0]}: time goes back")
    data = data[np.append(steps > 0, True)]
    if len(data) < MIN_ROWS:
        raise EyeError(f"{path}: {len(data)} distinct times, at least {MIN_ROWS} are needed")
    return data[:, 0], data[:, 1]


def read_log_figures(path, names):
    """Return the last "name = number" value of each name in a run log."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"{path}: log file not found")
    text = path.read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
        if not found:
            raise EyeError(f"{path}: no line '{name} = number'")
        try:
            value = float(found[-1])
        except ValueError:
            raise EyeError(f"{path}: {name} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise EyeError(f"{path}: {name} = {found[-1]} is not finite")
        figures[name] = value
    return figures


def _boundary_phase(trace, threshold):
    """Circular mean of the threshold crossings, in samples within the UI."""
    above = trace > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size == 0:
        raise EyeError("no transitions in the eye window")
    position = index + (threshold - trace[index]) / (trace[index + 1] - trace[index])
    angle = 2 * np.pi * position / SAMPLES_PER_UI
    mean = math.atan2(np.sin(angle).mean(), np.cos(angle).mean())
    return (mean / (2 * np.pi) * SAMPLES_PER_UI) % SAMPLES_PER_UI


def _edge_duration(segment, low, high):
    """Samples from low to high around the first upward crossing of their midpoint, None if either is missed."""
    middle = (low + high) / 2
    upward = np.nonzero((segment[:-1] < middle) & (segment[1:] >= middle))[0]
    if upward.size == 0:
        return None
    centre = upward[0]
    below = np.nonzero(segment[: centre + 1] < low)[0]
    after = np.nonzero(segment[centre + 1 :] >= high)[0]
    if below.size == 0 or after.size == 0:
        return None
    first = below[-1]
    start = first + (low - segment[first]) / (segment[first + 1] - segment[first])
    last = centre + 1 + after[0]
    stop = last - 1 + (high - segment[last - 1]) / (segment[last] - segment[last - 1])
    return stop - start


def _mean_edge(segments, low, high, name):
    """Mean duration in samples; fails when fewer than half of the edges span low to high within their UI."""
    durations = [_edge_duration(segment, low, high) for segment in segments]
    durations = [duration for duration in durations if duration is not None]
    if 2 * len(durations) < len(segments):
        raise EyeError(f"only {len(durations)} of {len(segments)} {name} edges span 20% to 80% within a UI")
    return float(np.mean(durations)), len(durations)


def measure_eye(time, current, start, stop, unit_interval, modulation, cyclic=False):
    """Fold the current over [start, stop] at the UI and measure it (seconds and amperes).

    With cyclic, the window is one period of a repeating pattern that also ran before it. The bit across the
    window's ends is then joined from its two halves, so every bit and every edge of the period is read once.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (unit_interval > 0 and modulation > 0 and stop > start):
        raise EyeError(f"bad window or scale: start {start}, stop {stop}, UI {unit_interval}, I_M {modulation}")

    # Window
    bit_count = round((stop - start) / unit_interval)
    if abs(bit_count * unit_interval - (stop - start)) > 0.01 * unit_interval:
        raise EyeError(f"eye window of {(stop - start) * 1e9:g} ns is not a whole number of UI")
    if bit_count < MIN_BITS:
        raise EyeError(f"eye window holds {bit_count} UI, at least {MIN_BITS} are needed")
    slack = 1e-3 * unit_interval
    earliest = start - PERIOD_CHECK_UI * unit_interval if cyclic else start
    if time[0] > earliest + slack or time[-1] < stop - slack:
        raise EyeError(
            f"waveform covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"eye window is {start * 1e9:g} to {stop * 1e9:g} ns"
            + (f" and needs {PERIOD_CHECK_UI} UI before it" if cyclic else "")
        )
    inside = int(np.count_nonzero((time >= start) & (time <= stop)))
    if inside < MIN_POINTS_PER_UI * bit_count:
        raise EyeError(f"{inside} points in the eye window, at least {MIN_POINTS_PER_UI} a UI are needed")

    # Uniform resampling
    step = unit_interval / SAMPLES_PER_UI
    samples = bit_count * SAMPLES_PER_UI
    trace = np.interp(start + step * np.arange(samples if cyclic else samples + 1), time, current)
    low, high = np.percentile(trace, [5, 95])
    if not high > low:
        raise EyeError("the current does not switch in the eye window")

    # Periodicity
    # A window that is not one period of the pattern would join two unrelated halves of a bit without notice,
    # so the last UIs of the window must repeat the UIs just before it.
    if cyclic:
        span = PERIOD_CHECK_UI * SAMPLES_PER_UI
        before = np.interp(start - step * np.arange(span, 0, -1), time, current)
        mismatch = float(np.abs(trace[-span:] - before).max()) / (high - low)
        if mismatch > PERIOD_TOLERANCE:
            raise EyeError(
                f"the current is not periodic over the eye window: its last {PERIOD_CHECK_UI} UI differ from the "
                f"{PERIOD_CHECK_UI} UI before it by {100 * mismatch:.1f}% of the swing"
            )

    # Fold on the output's own bit boundaries
    # The output lags the source by an unknown delay, so we fold on the mean phase of its midpoint crossings.
    # Without cyclic, we keep only the bits that lie wholly in the window, and one bit is lost when that phase
    # is not zero.
    first = int(round(_boundary_phase(trace, (low + high) / 2))) % SAMPLES_PER_UI
    used = bit_count if cyclic else (trace.size - 1 - first) // SAMPLES_PER_UI
    mode = "wrap" if cyclic else "raise"
    folded = trace.take(first + np.arange(used * SAMPLES_PER_UI), mode=mode).reshape(used, SAMPLES_PER_UI)

    # Decisions and levels
    centre = SAMPLES_PER_UI // 2
    central = folded[:, int(0.4 * SAMPLES_PER_UI) : int(0.6 * SAMPLES_PER_UI) + 1]
    threshold = (low + high) / 2
    for _ in range(2):
        bits = folded[:, centre] > threshold
        if bits.all() or not bits.any():
            raise EyeError("all bits in the eye window are judged equal")
        level_zero = float(central[~bits].mean())
        level_one = float(central[bits].mean())
        threshold = (level_zero + level_one) / 2
    swing = level_one - level_zero
    if not swing > 0:
        raise EyeError("one level is not above zero level")

    # Transitions, each from one bit centre to the next
    following = np.roll(bits, -1) if cyclic else bits[1:]
    leading = bits[: following.size]
    rising = np.nonzero(~leading & following)[0]
    falling = np.nonzero(leading & ~following)[0]
    if rising.size == 0 or falling.size == 0:
        raise EyeError("the eye window needs both rising and falling transitions")
    offsets = first + centre + SAMPLES_PER_UI * np.arange(following.size)
    segments = trace.take(offsets[:, None] + np.arange(SAMPLES_PER_UI + 1), mode=mode)
    rise_segments = segments[rising]
    fall_segments = segments[falling]

    # Crossing of the mean rising and falling edges
    # Ringing can make the mean edges meet more than once, so we take the meeting nearest the bit boundary.
    mean_rise = rise_segments.mean(axis=0)
    mean_fall = fall_segments.mean(axis=0)
    difference = mean_rise - mean_fall
    sign_change = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    if sign_change.size == 0:
        raise EyeError("mean rising and falling edges do not cross")
    index = sign_change[np.argmin(np.abs(sign_change - centre))]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    level = (mean_rise + mean_fall) / 2
    cross = level[index] + fraction * (level[index + 1] - level[index])

    # Edges, falling ones mirrored
    low20 = level_zero + 0.2 * swing
    high80 = level_zero + 0.8 * swing
    rise, rising_edges = _mean_edge(rise_segments, low20, high80, "rising")
    fall, falling_edges = _mean_edge(-fall_segments, -high80, -low20, "falling")

    # Vertical opening at the best phase
    opening = folded[bits].min(axis=0) - folded[~bits].max(axis=0)

    return Eye(
        crossing_pct=100 * (cross - level_zero) / swing,
        rise_ps=rise * step * 1e12,
        fall_ps=fall * step * 1e12,
        eye_height_pct=100 * float(opening.max()) / modulation,
        level_zero=level_zero,
        level_one=level_one,
        rising_edges=rising_edges,
        falling_edges=falling_edges,
    )
