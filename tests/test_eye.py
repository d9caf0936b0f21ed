"""Eye measurement, its post script and the PRBS7 source on synthetic waveforms."""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from almond.eye import EyeError, measure_eye, read_waveform  # noqa: E402

_spec = importlib.util.spec_from_file_location("prbs7", ROOT / "benches" / "prbs7.py")
prbs7 = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(prbs7)

UI = 800e-12
BASE = 2e-3
START = 200e-9
STOP = START + 127 * UI
RAISED_COSINE_20_80 = (math.acos(-0.6) - math.acos(0.6)) / math.pi
EXPONENTIAL_20_80 = math.log(4)
POST_NAMES = ("crossing_pct", "rise_ps", "fall_ps", "eye_height_pct")


# Synthetic VCSEL current

def raised_cosine(x):
    return (1 - np.cos(np.pi * np.clip(x + 0.5, 0, 1))) / 2


def time_grid(rng, begin=START - 10e-9, end=STOP + 10e-9):
    """Non-uniform steps of 1 to 12 ps, as a transient run gives them."""
    steps = rng.uniform(1e-12, 12e-12, int((end - begin) / 6e-12) + 100)
    time = begin + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= end]


def bit_levels(imod, postcursor):
    """Three periods of PRBS7 levels; a one or zero after a one is raised by postcursor x I_M."""
    bits = np.tile(prbs7.prbs7(), 3)
    previous = np.roll(bits, 1)
    return BASE + imod * bits + postcursor * imod * previous


def boundaries(delay, count):
    """Output bit boundaries, with the middle period starting at START + delay."""
    return START + delay + (np.arange(count) - 127) * UI


def raised_cosine_eye(rng, imod, rise, fall, pwd, delay, postcursor=0.0):
    """Edges centred on the boundaries, rising ones pwd/2 early and falling ones pwd/2 late."""
    time = time_grid(rng)
    levels = bit_levels(imod, postcursor)
    edges = boundaries(delay, levels.size)
    current = np.full(time.size, levels[0])
    for index in range(1, levels.size):
        step = levels[index] - levels[index - 1]
        if step == 0:
            continue
        duration = (rise if step > 0 else fall) / RAISED_COSINE_20_80
        centre = edges[index] + (-pwd / 2 if step > 0 else pwd / 2)
        low = np.searchsorted(time, centre - duration / 2)
        high = np.searchsorted(time, centre + duration / 2)
        current[low:high] += step * raised_cosine((time[low:high] - centre) / duration)
        current[high:] += step
    return time, current


def exponential_eye(rng, imod, rise, fall, pwd, delay):
    """First-order edges starting at the boundaries, rising ones pwd/2 early and falling ones pwd/2 late."""
    time = time_grid(rng)
    levels = bit_levels(imod, 0.0)
    edges = boundaries(delay, levels.size)
    changes = [index for index in range(1, levels.size) if levels[index] != levels[index - 1]]
    starts = [edges[index] + (-pwd / 2 if levels[index] > levels[index - 1] else pwd / 2) for index in changes]
    current = np.full(time.size, levels[0])
    value = levels[0]
    for number, index in enumerate(changes):
        begin = starts[number]
        end = starts[number + 1] if number + 1 < len(changes) else np.inf
        target = levels[index]
        tau = (rise if target > value else fall) / EXPONENTIAL_20_80
        inside = (time >= begin) & (time < end)
        current[inside] = target + (value - target) * np.exp(-(time[inside] - begin) / tau)
        if np.isfinite(end):
            value = target + (value - target) * math.exp(-(end - begin) / tau)
    return time, current


def intersection(rising, falling):
    """Level where an increasing and a decreasing edge meet, by bisection over one UI."""
    low, high = -UI / 2, UI / 2
    for _ in range(100):
        middle = (low + high) / 2
        if rising(middle) < falling(middle):
            low = middle
        else:
            high = middle
    return float(rising(low))


def raised_cosine_crossing(rise, fall, pwd):
    return 100 * intersection(
        lambda t: raised_cosine((t + pwd / 2) * RAISED_COSINE_20_80 / rise),
        lambda t: 1 - raised_cosine((t - pwd / 2) * RAISED_COSINE_20_80 / fall),
    )


def exponential_crossing(rise, fall, pwd):
    return 100 * intersection(
        lambda t: 1 - math.exp(-max(t + pwd / 2, 0) * EXPONENTIAL_20_80 / rise),
        lambda t: math.exp(-max(t - pwd / 2, 0) * EXPONENTIAL_20_80 / fall),
    )


def random_delay(rng):
    return (rng.integers(0, 4) + rng.uniform(0, 1)) * UI


# The two edges with the most ISI
# Bit 6 of the pattern is the rise after six zeros and bit 0 the fall after seven ones. In the synthetic eye
# below only these two are slow, and the rise is also late, as a device turning on from deep cut-off would be.
FAST = 80e-12
SLOW = 360e-12
LATE = 200e-12
ISI_DELAY = 0.35 * UI
PRE_ROLL = prbs7.PRE_ROLL_BITS * UI
NEW_WINDOW = (START + PRE_ROLL, START + PRE_ROLL + 127 * UI)
OLD_WINDOW = (START + 8 * UI, START + 127 * UI)


def slow_isi_eye(rng, imod):
    """Raised-cosine edges of FAST, but the rise after six zeros and the fall after seven ones take SLOW."""
    time = time_grid(rng, START - 10e-9, NEW_WINDOW[1] + 10e-9)
    levels = bit_levels(imod, 0.0)
    edges = boundaries(ISI_DELAY, levels.size)
    current = np.full(time.size, levels[0])
    for index in range(1, levels.size):
        step = levels[index] - levels[index - 1]
        if step == 0:
            continue
        slow_rise = index % 127 == 6 and step > 0
        slow_fall = index % 127 == 0 and step < 0
        duration = (SLOW if slow_rise or slow_fall else FAST) / RAISED_COSINE_20_80
        centre = edges[index] + (LATE if slow_rise else 0.0)
        low = np.searchsorted(time, centre - duration / 2)
        high = np.searchsorted(time, centre + duration / 2)
        current[low:high] += step * raised_cosine((time[low:high] - centre) / duration)
        current[high:] += step
    return time, current


def mean_edge(fast, slow):
    """Mean of 31 fast edges and one slow one, as functions of time from the boundary."""
    return lambda t: (31 * fast(t) + slow(t)) / 32


# Measurement

@pytest.mark.parametrize(
    "seed, imod, pwd",
    [(1, 4e-3, -60e-12), (2, 12e-3, 0.0), (3, 8e-3, 45e-12), (4, 12e-3, 110e-12)],
)
def test_crossing_raised_cosine(seed, imod, pwd):
    rng = np.random.default_rng(seed)
    time, current = raised_cosine_eye(rng, imod, 150e-12, 150e-12, pwd, random_delay(rng))
    eye = measure_eye(time, current, START, STOP, UI, imod)
    assert eye.crossing_pct == pytest.approx(raised_cosine_crossing(150e-12, 150e-12, pwd), abs=0.5)
    assert eye.level_zero == pytest.approx(BASE, abs=0.002 * imod)
    assert eye.level_one == pytest.approx(BASE + imod, abs=0.002 * imod)


@pytest.mark.parametrize("seed, pwd", [(5, 0.0), (6, 40e-12), (7, -70e-12)])
def test_crossing_exponential(seed, pwd):
    rng = np.random.default_rng(seed)
    time, current = exponential_eye(rng, 8e-3, 60e-12, 90e-12, pwd, random_delay(rng))
    eye = measure_eye(time, current, START, STOP, UI, 8e-3)
    assert eye.crossing_pct == pytest.approx(exponential_crossing(60e-12, 90e-12, pwd), abs=0.5)


@pytest.mark.parametrize("rise, fall", [(100e-12, 180e-12), (180e-12, 100e-12)])
@pytest.mark.parametrize("shape", ["raised_cosine", "exponential"])
def test_rise_and_fall(shape, rise, fall):
    rng = np.random.default_rng(11)
    build = raised_cosine_eye if shape == "raised_cosine" else exponential_eye
    time, current = build(rng, 12e-3, rise, fall, 30e-12, random_delay(rng))
    eye = measure_eye(time, current, START, STOP, UI, 12e-3)
    assert eye.rise_ps == pytest.approx(rise * 1e12, rel=0.05)
    assert eye.fall_ps == pytest.approx(fall * 1e12, rel=0.05)
    if shape == "raised_cosine":
        assert eye.crossing_pct == pytest.approx(raised_cosine_crossing(rise, fall, 30e-12), abs=0.5)


@pytest.mark.parametrize("seed, postcursor", [(21, 0.0), (22, 0.12), (23, 0.3)])
def test_eye_height(seed, postcursor):
    rng = np.random.default_rng(seed)
    time, current = raised_cosine_eye(rng, 4e-3, 200e-12, 140e-12, 50e-12, random_delay(rng), postcursor)
    eye = measure_eye(time, current, START, STOP, UI, 4e-3)
    assert eye.eye_height_pct == pytest.approx(100 * (1 - postcursor), abs=0.5)


def test_window_outside_data():
    rng = np.random.default_rng(31)
    time, current = raised_cosine_eye(rng, 4e-3, 150e-12, 150e-12, 0.0, random_delay(rng))
    with pytest.raises(EyeError, match="covers"):
        measure_eye(time, current, START, STOP + 20e-9, UI, 4e-3)


def test_prbs7_edges_in_the_new_window():
    pattern = prbs7.prbs7()
    text = "".join(map(str, pattern))
    assert text.startswith("0000001") and text.endswith("0" + "1" * 7)
    steps, period = prbs7.schedule(3600000)
    assert period == (3600000 + prbs7.PRE_ROLL_BITS * 800, 3600000 + (prbs7.PRE_ROLL_BITS + 127) * 800)
    # the fall after seven ones and the rise after six zeros lie at least 8 bits from either end of the period
    for boundary in (3600000 + 127 * 800, 3600000 + 133 * 800):
        assert period[0] + 8 * 800 <= boundary <= period[1] - 8 * 800


def test_slow_edges_read_in_the_new_window():
    rng = np.random.default_rng(51)
    time, current = slow_isi_eye(rng, 8e-3)
    eye = measure_eye(time, current, *NEW_WINDOW, UI, 8e-3, cyclic=True)
    assert (eye.rising_edges, eye.falling_edges) == (32, 32)
    assert eye.rise_ps == pytest.approx((31 * FAST + SLOW) / 32 * 1e12, rel=0.015)
    assert eye.fall_ps == pytest.approx((31 * FAST + SLOW) / 32 * 1e12, rel=0.015)
    fast = lambda t: raised_cosine(t * RAISED_COSINE_20_80 / FAST)  # noqa: E731
    rising = mean_edge(fast, lambda t: raised_cosine((t - LATE) * RAISED_COSINE_20_80 / SLOW))
    falling = mean_edge(fast, lambda t: raised_cosine(t * RAISED_COSINE_20_80 / SLOW))
    # The late rise also lowers the one level, which is the mean over the centres of every one bit.
    assert eye.level_zero == pytest.approx(BASE, abs=0.001 * 8e-3)
    assert eye.level_one == pytest.approx(BASE + 8e-3, abs=0.004 * 8e-3)
    crossing = BASE + 8e-3 * intersection(rising, lambda t: 1 - falling(t))
    expected = 100 * (crossing - eye.level_zero) / (eye.level_one - eye.level_zero)
    assert expected < 49.7
    assert eye.crossing_pct == pytest.approx(expected, abs=0.1)
    assert eye.eye_height_pct < 95


def test_slow_edges_missed_in_the_old_window():
    rng = np.random.default_rng(51)
    time, current = slow_isi_eye(rng, 8e-3)
    eye = measure_eye(time, current, *OLD_WINDOW, UI, 8e-3)
    assert eye.rising_edges + eye.falling_edges < 64
    assert eye.rise_ps == pytest.approx(FAST * 1e12, rel=0.015)
    assert eye.fall_ps == pytest.approx(FAST * 1e12, rel=0.015)
    assert eye.crossing_pct == pytest.approx(50, abs=0.1)
    assert eye.eye_height_pct == pytest.approx(100, abs=0.5)


def test_cyclic_window_reads_each_edge_once():
    rng = np.random.default_rng(52)
    time, current = raised_cosine_eye(rng, 4e-3, 150e-12, 120e-12, 30e-12, random_delay(rng))
    cyclic = measure_eye(time, current, START, STOP, UI, 4e-3, cyclic=True)
    assert (cyclic.rising_edges, cyclic.falling_edges) == (32, 32)
    assert cyclic.crossing_pct == pytest.approx(raised_cosine_crossing(150e-12, 120e-12, 30e-12), abs=0.5)
    assert cyclic.rise_ps == pytest.approx(150, rel=0.05)
    assert cyclic.fall_ps == pytest.approx(120, rel=0.05)


def test_cyclic_window_not_one_period():
    rng = np.random.default_rng(53)
    time, current = slow_isi_eye(rng, 8e-3)
    with pytest.raises(EyeError, match="not periodic"):
        measure_eye(time, current, *OLD_WINDOW, UI, 8e-3, cyclic=True)


def test_cyclic_window_without_data_before_it():
    rng = np.random.default_rng(54)
    time, current = slow_isi_eye(rng, 8e-3)
    kept = time >= NEW_WINDOW[0] - UI
    with pytest.raises(EyeError, match="UI before it"):
        measure_eye(time[kept], current[kept], *NEW_WINDOW, UI, 8e-3, cyclic=True)


# Post script on a run folder

def write_run(folder, time, current, start=START, stop=STOP, imod=4e-3, header=" time            ivcsel"):
    folder.mkdir(parents=True, exist_ok=True)
    rows = "\n".join(f" {t:.8e} {i: .8e} " for t, i in zip(time, current))
    (folder / "link_wave.txt").write_text(f"{header}\n{rows}\n")
    (folder / "run.log").write_text(
        "\nCircuit: * link\n\nNo. of Data Rows : 1\n"
        f"eye_start_ns = {start * 1e9:.6e}\neye_stop_ns = {stop * 1e9:.6e}\n"
        f"ui_ps = {UI * 1e12:.6e}\nimod_ma = {imod * 1e3:.6e}\n"
        "Total analysis time (seconds) = 1.5\n"
    )


def run_post(*arguments, environment=None):
    return subprocess.run(
        [sys.executable, "-m", "almond.eye_post", *map(str, arguments)],
        cwd=ROOT,
        env={**os.environ, **(environment or {})},
        capture_output=True,
        text=True,
        timeout=120,
    )


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    rng = np.random.default_rng(41)
    time, current = raised_cosine_eye(rng, 4e-3, 120e-12, 160e-12, 40e-12, random_delay(rng))
    folder = tmp_path_factory.mktemp("link")
    write_run(folder, time, current)
    return folder, time, current


def parse_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, flags=re.MULTILINE)}


def test_post_prints_figures(good_run):
    folder, _, _ = good_run
    result = run_post(environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == list(POST_NAMES)
    assert figures["crossing_pct"] == pytest.approx(raised_cosine_crossing(120e-12, 160e-12, 40e-12), abs=0.5)
    assert figures["rise_ps"] == pytest.approx(120, rel=0.05)
    assert figures["fall_ps"] == pytest.approx(160, rel=0.05)
    assert figures["eye_height_pct"] == pytest.approx(100, abs=0.5)
    assert run_post(folder).stdout == result.stdout



# A listed miss: with a 10% postcursor the one and zero levels that bound the 20-80% points are
# averages over every bit, so a settled edge reads about 128 ps where the synthetic edge is 120 ps.
@pytest.mark.xfail(reason="20-80% edges read against averaged levels move with a postcursor (128 ps for 120 ps)")
def test_post_edges_with_postcursor(tmp_path):
    rng = np.random.default_rng(41)
    time, current = raised_cosine_eye(rng, 4e-3, 120e-12, 160e-12, 40e-12, random_delay(rng), 0.1)
    write_run(tmp_path, time, current)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert figures["rise_ps"] == pytest.approx(120, rel=0.05)
    assert figures["fall_ps"] == pytest.approx(160, rel=0.05)

def break_missing_file(folder):
    (folder / "link_wave.txt").unlink()


def break_garbled_row(folder):
    lines = (folder / "link_wave.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0] + " 1.2e-03x"
    (folder / "link_wave.txt").write_text("\n".join(lines) + "\n")


def break_header(folder):
    text = (folder / "link_wave.txt").read_text()
    (folder / "link_wave.txt").write_text(text.replace("ivcsel", "v(out)", 1))


def break_no_header(folder):
    text = (folder / "link_wave.txt").read_text()
    (folder / "link_wave.txt").write_text(text.split("\n", 1)[1])


def break_window(folder):
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text(re.sub(r"eye_stop_ns = \S+", f"eye_stop_ns = {(STOP + 20e-9) * 1e9:.6e}", text))


def break_log_name(folder):
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text(re.sub(r"imod_ma = \S+\n", "", text))


def break_time_order(folder):
    lines = (folder / "link_wave.txt").read_text().splitlines()
    middle = len(lines) // 2
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    (folder / "link_wave.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "damage, message",
    [
        (break_missing_file, "not found"),
        (break_garbled_row, "not a number"),
        (break_header, "no 'ivcsel'"),
        (break_no_header, "not a header"),
        (break_window, "covers"),
        (break_log_name, "imod_ma"),
        (break_time_order, "time goes back"),
    ],
)
def test_post_fails_on_bad_input(good_run, tmp_path, damage, message):
    folder, time, current = good_run
    write_run(tmp_path, time, current)
    damage(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert message in result.stderr


def test_post_fails_without_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "almond.eye_post"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert result.returncode != 0
    assert result.stdout == ""


def test_reader_reads_named_column_and_merges_repeated_times(tmp_path):
    path = tmp_path / "wave.txt"
    rows = [f"{k * 1e-12:.8e} {k:.1f} {2 * k:.1f}" for k in range(20)]
    rows.insert(5, f"{4e-12:.8e} 9.0 99.0")
    path.write_text(" time v(a) ivcsel\n" + "\n".join(rows) + "\n")
    time, current = read_waveform(path)
    assert time.size == 20 and current[-1] == 38.0 and current[4] == 99.0


# PRBS7 source

def test_prbs7_sequence():
    bits = prbs7.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(127))
    windows = {tuple(bits[(n + k) % 127] for k in range(7)) for n in range(127)}
    assert len(windows) == 127


def test_prbs7_include():
    committed = (ROOT / "benches" / "prbs7.inc").read_text()
    generated = subprocess.run(
        [sys.executable, "benches/prbs7.py"], cwd=ROOT, capture_output=True, text=True, check=True
    ).stdout
    assert committed == generated
    assert committed.startswith("* Generated by benches/prbs7.py")

    sources = {}
    for name, body in re.findall(r"^(VPRBS[PN]) PRBS_[PN] 0 PWL\(([^)]*)\)", committed, flags=re.MULTILINE):
        values = body.replace("+", " ").replace("p", "").split()
        sources[name] = np.array(values, dtype=float).reshape(-1, 2)
    positive, negative = sources["VPRBSP"], sources["VPRBSN"]
    times = positive[:, 0] * 1e-12
    assert np.array_equal(positive[:, 0], negative[:, 0])
    assert np.array_equal(positive[:, 1], -negative[:, 1])
    assert np.all(np.diff(times) > 0)
    assert np.allclose(np.diff(times[1:])[::2], 60e-12)

    start = 3600e-9
    pattern = prbs7.prbs7()
    played = np.array(pattern + pattern[: prbs7.PRE_ROLL_BITS])
    end = start + played.size * UI
    centres = start + (np.arange(played.size) + 0.5) * UI
    assert np.array_equal(np.interp(centres, times, positive[:, 1]), np.where(played == 1, 0.1, -0.1))
    assert np.interp([start - 1e-9, end + 10e-9, end + 30e-9, end + 50e-9], times, positive[:, 1]).tolist() == [
        0.0,
        0.1,
        -0.1,
        0.0,
    ]
    transitions = 1 + np.count_nonzero(np.diff(played)) + (played[-1] == 0) + 2
    assert positive.shape[0] == 1 + 2 * transitions


def deck_windows(name):
    """Eye window, measure windows and stop time of a link deck, in ps."""
    text = (ROOT / "benches" / name).read_text()
    eye = [round(float(re.search(rf'echo "eye_{edge}_ns = (\S+)"', text).group(1)) * 1000) for edge in ("start", "stop")]
    windows = {
        match[0]: (round(float(match[1]) * 1e6), round(float(match[2]) * 1e6))
        for match in re.findall(r"^meas tran (\w+) \w+ \S+ from=(\S+)u to=(\S+)u", text, flags=re.MULTILINE)
    }
    stop = round(float(re.search(r"^tran \S+ (\S+)u", text, flags=re.MULTILINE).group(1)) * 1e6)
    return tuple(eye), windows, stop


@pytest.mark.parametrize("name", ["link.sp", "link_code.sp"])
def test_link_deck_windows(name):
    eye, windows, stop = deck_windows(name)
    _, period = prbs7.schedule(3600000)
    hold = prbs7.HOLD_PS
    assert eye == period
    assert windows["idd"] == period and windows["tail_min"] == period
    assert period[1] + 5000 <= windows["off_dummy_charge"][0] < windows["off_dummy_charge"][1] <= period[1] + hold
    assert period[1] + hold + 5000 <= windows["off_vcsel_charge"][0]
    assert windows["off_vcsel_charge"][1] <= period[1] + 2 * hold < stop
