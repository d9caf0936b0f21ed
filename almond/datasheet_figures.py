"""Pictures of doc/datasheet.rst, from the datasheet runs, the model's curves and a sign-off run."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from almond.eye import EyeError, read_log_figures, read_waveform

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
DRAWN_CELLS = ("almond_preamp2", "almond_replica", "almond_output_stage")
EYE_CURRENTS = (0.004, 0.012)
TRIM_CURRENTS = (0.004, 0.012)
RANGE_BOUNDARIES_MA = (6.5, 8.5, 10.5)
CROSSING_LIMITS = (45, 55)
POINTS_PER_UI = 200
SIZE = (6.4, 3.2)
DPI = 100


class FigureError(RuntimeError):
    """An input that a picture needs is missing or cannot be read."""


# Run folders

def run_folder(spec, bench, where):
    """Folder of one run, named by signoff sim from the corner and the --at settings ('tt imod=0.004')."""
    folder = spec / bench / where.replace(" ", "_").replace("=", "_")
    if not folder.is_dir():
        raise FigureError(f"{folder}: run folder not found")
    return folder


def log_figures(path, names):
    try:
        return read_log_figures(path, names)
    except (EyeError, OSError) as error:
        raise FigureError(str(error)) from error


def deck_setting(folder, pattern, name):
    """One number from a run's deck, such as its .temp line."""
    path = folder / "run.sp"
    if not path.is_file():
        raise FigureError(f"{path}: deck not found")
    found = re.search(pattern, path.read_text(errors="replace"), flags=re.MULTILINE | re.IGNORECASE)
    if not found:
        raise FigureError(f"{path}: no {name} in the deck")
    return float(found.group(1))


def netlist_kind(folders):
    """Netlist of the runs, "extracted core" when all three drawn cells were extracted and "schematic" when none."""
    kinds = set()
    for folder in folders:
        path = folder / "cells.spice"
        if not path.is_file():
            raise FigureError(f"{path}: netlist of the run not found")
        text = path.read_text(errors="replace")
        extracted = [f"* {cell}, extracted" in text for cell in DRAWN_CELLS]
        if any(extracted) and not all(extracted):
            raise FigureError(f"{path}: only some of the drawn cells are extracted")
        kinds.add("extracted core" if all(extracted) else "schematic")
    if len(kinds) != 1:
        raise FigureError(f"runs {', '.join(str(folder) for folder in folders)} mix schematic and extracted netlists")
    return kinds.pop()


def read_values(spec, row):
    """Values of one row of a values.csv, as (corner, settings, value), settings a dict such as {'imod': 0.004}."""
    path = spec / "values.csv"
    if not path.is_file():
        raise FigureError(f"{path}: not found")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise FigureError(f"{path}: no column {', '.join(sorted(missing))}")
        values = []
        for line, record in enumerate(reader, start=2):
            if record["row"] != row:
                continue
            corner, *settings = (record["where"] or "").split()
            try:
                where = {name: float(value) for name, _, value in (setting.partition("=") for setting in settings)}
                value = float(record["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{path}, line {line}: cannot read {record['where']!r} = {record['value']!r}") from None
            if corner not in CORNERS or not math.isfinite(value):
                raise FigureError(f"{path}, line {line}: bad corner or value in {record['where']!r} = {record['value']!r}")
            values.append((corner, where, value, record["where"]))
    if not values:
        raise FigureError(f"{path}: no values of row {row}")
    return values


# Inputs

def load_eyes(runs):
    """Folded eye traces of the tt runs at 4 and 12 mA."""
    spec = runs / "current" / "spec"
    eyes = []
    for imod in EYE_CURRENTS:
        folder = run_folder(spec, "link", f"tt imod={imod:g}")
        window = log_figures(folder / "run.log", ("eye_start_ns", "eye_stop_ns", "ui_ps", "imod_ma"))
        eye = log_figures(folder / "post.log", ("crossing_pct", "rise_ps", "fall_ps"))
        try:
            time, current = read_waveform(folder / "link_wave.txt")
        except EyeError as error:
            raise FigureError(str(error)) from error
        phase, traces = fold(time, current, window["eye_start_ns"] * 1e-9, window["eye_stop_ns"] * 1e-9,
                             window["ui_ps"] * 1e-12, folder)
        eyes.append({"imod_ma": window["imod_ma"], "phase_ps": phase * 1e12, "traces_ma": traces * 1e3,
                     "folder": folder, **eye})
    return eyes, netlist_kind([eye["folder"] for eye in eyes])


def fold(time, current, start, stop, unit, folder):
    """Traces of two unit intervals each, with the bit boundaries at a half and one and a half."""
    count = round((stop - start) / unit)
    if count < 4 or time[0] > start or time[-1] < stop:
        raise FigureError(f"{folder}: the waveform does not cover an eye window of several bits")
    step = unit / POINTS_PER_UI
    trace = np.interp(start + step * np.arange(count * POINTS_PER_UI + 1), time, current)
    low, high = np.percentile(trace, [5, 95])
    if not high > low:
        raise FigureError(f"{folder}: the VCSEL current does not switch in the eye window")

    # boundary phase, as the circular mean of the midpoint crossings
    middle = (low + high) / 2
    above = trace > middle
    index = np.nonzero(above[1:] != above[:-1])[0]
    if index.size < 2:
        raise FigureError(f"{folder}: the VCSEL current crosses its midpoint fewer than twice")
    crossings = index + (middle - trace[index]) / (trace[index + 1] - trace[index])
    angle = 2 * np.pi * crossings / POINTS_PER_UI
    boundary = (math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) / (2 * np.pi)) * POINTS_PER_UI

    first = int(round(boundary - POINTS_PER_UI / 2)) % POINTS_PER_UI
    length = 2 * POINTS_PER_UI
    starts = np.arange(first, trace.size - length, POINTS_PER_UI)
    traces = trace[starts[:, None] + np.arange(length + 1)]
    return step * np.arange(length + 1), traces


def load_crossings(runs):
    """Crossing against I_M at tt, and against temperature at 4 and 12 mA, from the datasheet runs."""
    spec = runs / "current" / "spec"
    by_current = []
    folders = []
    for corner, where, value, label in read_values(spec, "crossing"):
        if corner != "tt" or "imod" not in where or "temp" in where:
            raise FigureError(f"{spec / 'values.csv'}: {label!r} is not a tt run of the I_M sweep")
        folder = run_folder(spec, "link", label)
        folders.append(folder)
        temperature = deck_setting(folder, r"^\.temp\s+(\S+)", ".temp")
        by_current.append((1e3 * where["imod"], temperature, value))
    if len(by_current) < 2:
        raise FigureError(f"{spec / 'values.csv'}: the I_M sweep has fewer than two crossings")

    spec = runs / "temperature" / "spec"
    by_temperature = [(current, temperature, value) for current, temperature, value in by_current
                      if round(current) in (4, 12)]
    for corner, where, value, label in read_values(spec, "crossing"):
        if corner != "tt" or "imod" not in where or "temp" not in where:
            raise FigureError(f"{spec / 'values.csv'}: {label!r} is not a tt run of the temperature sweep")
        folders.append(run_folder(spec, "link", label))
        by_temperature.append((1e3 * where["imod"], where["temp"], value))
    for current in (4, 12):
        temperatures = {round(temperature) for imod, temperature, _ in by_temperature if round(imod) == current}
        if not {-40, 85} <= temperatures or len(temperatures) < 3:
            raise FigureError(f"{runs}: the runs at {current} mA do not reach -40 C, 85 C and the I_M sweep's "
                              f"temperature (found {sorted(temperatures)})")
    return sorted(by_current), sorted(by_temperature), netlist_kind(folders)


def load_model(model):
    """The model's crossing against I_M and temperature at each corner, and against the code at 4 and 12 mA.

    model is the folder of make model-curves, two signoff sim runs of the model bench: current/ sweeps I_M at each
    corner's own temperature, and temperature/ sweeps the temperature at 4 and 12 mA.
    """
    by_current, by_temperature, by_code = {}, {}, {}
    spec = model / "current" / "spec"
    for corner, where, value, label in read_values(spec, "model_crossing"):
        if set(where) != {"imod"}:
            raise FigureError(f"{spec / 'values.csv'}: {label!r} is not a run of the I_M sweep")
        by_current.setdefault(corner, []).append((1e3 * where["imod"], value))
        if round(1e3 * where["imod"]) in (4, 12) and abs(1e3 * where["imod"] - round(1e3 * where["imod"])) < 1e-6:
            folder = run_folder(spec, "model", label)
            text = (folder / "command.log").read_text(errors="replace") if (folder / "command.log").is_file() else ""
            points = [(int(code), float(value)) for code, value in
                      re.findall(r"^crossing_code(\d+)_pct = (\S+)", text, flags=re.MULTILINE)]
            if len(points) < 4:
                raise FigureError(f"{folder / 'command.log'}: fewer than four crossings against the code")
            by_code[(corner, round(1e3 * where["imod"]))] = np.array(sorted(points))
    spec = model / "temperature" / "spec"
    for corner, where, value, label in read_values(spec, "model_crossing"):
        if set(where) != {"imod", "temp"}:
            raise FigureError(f"{spec / 'values.csv'}: {label!r} is not a run of the temperature sweep")
        by_temperature.setdefault(f"{corner}, {1e3 * where['imod']:g} mA", []).append((where["temp"], value))
    # every curve must hold the same points, so that a run that failed shows as a gap and stops the picture
    for name, curves in (("I_M", by_current), ("temperature", by_temperature)):
        grids = {tuple(sorted(x for x, _ in points)) for points in curves.values()}
        if not curves or len(grids) != 1 or len(grids.pop()) < 3:
            raise FigureError(f"{model}: the model's {name} sweep lacks points on some curves, or has fewer than three")
    if not by_code:
        raise FigureError(f"{model}: no model run at 4 or 12 mA to take the code curve from")
    return ({key: np.array(sorted(points)) for key, points in by_current.items()},
            {key: np.array(sorted(points)) for key, points in by_temperature.items()}, by_code)


def load_trim(signoff):
    """Final and best code of the trim runs at the four corners and both currents of a sign-off run."""
    spec = signoff / "spec"
    codes = {}
    folders = []
    for imod in TRIM_CURRENTS:
        for corner in CORNERS:
            folder = run_folder(spec, "trim", f"{corner} imod={imod:g}")
            # trim is a command bench, so its figures are in command.log, not run.log
            figures = log_figures(folder / "command.log", ("final_code", "best_code"))
            if not all(0 <= figures[name] <= 31 and figures[name] == int(figures[name]) for name in figures):
                raise FigureError(f"{folder / 'command.log'}: codes {figures} are not whole numbers from 0 to 31")
            codes[(corner, imod)] = (int(figures["final_code"]), int(figures["best_code"]))
            folders.append(folder)
    return codes, netlist_kind(folders)


# Pictures

def pyplot():
    # matplotlib is imported only to draw, so that the readers and their tests run without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    print(f"wrote {path}")


def draw_eyes(eyes, kind, path):
    plt = pyplot()
    from matplotlib.collections import LineCollection

    figure, panels = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axes, eye in zip(panels, eyes):
        lines = [np.column_stack((eye["phase_ps"], trace)) for trace in eye["traces_ma"]]
        axes.add_collection(LineCollection(lines, colors="tab:blue", linewidths=0.4, alpha=0.25))
        axes.set_xlim(0, eye["phase_ps"][-1])
        axes.set_ylim(0, 1.1 * eye["traces_ma"].max())
        axes.set_title(f"{eye['imod_ma']:g} mA: crossing {eye['crossing_pct']:.1f}%, "
                       f"rise / fall {eye['rise_ps']:.0f} / {eye['fall_ps']:.0f} ps", fontsize=8)
        axes.set_xlabel("time (ps)")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("VCSEL current (mA)")
    figure.suptitle(f"Eye of the VCSEL current, tt, {kind} (make datasheet-runs)", fontsize=9)
    save(figure, path)


def draw_crossings(by_current, by_temperature, kind, model, path):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    colors = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:red", "tab:green")))
    values = [value for *_, value in by_current + by_temperature]

    # against I_M
    if model:
        for corner, points in model["current"].items():
            left.plot(points[:, 0], points[:, 1], color=colors.get(corner), linewidth=1, label=f"model, {corner}")
            values += list(points[:, 1])
    currents, _, crossings = zip(*by_current)
    left.plot(currents, crossings, "ko", markersize=4, label=f"{kind}, tt")
    left.set_xlabel("I_M (mA)")
    left.set_ylabel("crossing (%)")

    # against temperature, 4 mA solid and 12 mA dashed
    if model:
        for key, points in model["temperature"].items():
            corner, current = key.split(", ")
            right.plot(points[:, 0], points[:, 1], color=colors.get(corner), linewidth=1,
                       linestyle="-" if current == "4 mA" else "--")
            values += list(points[:, 1])
    for current, marker in ((4, "o"), (12, "s")):
        points = sorted((temperature, value) for imod, temperature, value in by_temperature
                        if round(imod) == current)
        right.plot(*zip(*points), "k" + marker, markersize=4, fillstyle="none" if current == 4 else "full",
                   label=f"{kind}, tt, {current} mA")
    if model:
        right.plot([], [], "k-", linewidth=1, label="model, 4 mA")
        right.plot([], [], "k--", linewidth=1, label="model, 12 mA")
    right.set_xlabel("temperature (C)")

    for boundary in RANGE_BOUNDARIES_MA:
        left.axvline(boundary, color="0.6", linestyle=":", linewidth=0.8)
    for axes in (left, right):
        for limit in CROSSING_LIMITS:
            axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.6)
        axes.set_ylim(min(CROSSING_LIMITS[0], *values) - 1, max(CROSSING_LIMITS[1], *values) + 1)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=5.5, loc="upper right", ncol=2, framealpha=0.9)
    source = "model curves and " if model else ""
    alone = "" if model else ", model not drawn"
    figure.suptitle(f"Eye crossing, {source}{kind} points (tt, make datasheet-runs){alone}", fontsize=9)
    save(figure, path)


def draw_model_codes(by_code, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, current), points in sorted(by_code.items()):
        axes.plot(points[:, 0], points[:, 1], "-" if current == 4 else "--", linewidth=1, marker=".",
                  label=f"{corner}, {current} mA")
    axes.set_xlabel("trim code")
    axes.set_ylabel("crossing (%)")
    axes.set_xlim(0, 31)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    axes.set_title("Eye crossing against the trim code, model (make model-curves)", fontsize=9)
    save(figure, path)


def draw_trim(codes, kind, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    positions = np.arange(len(CORNERS))
    for offset, imod, color in ((-0.12, 0.004, "tab:blue"), (0.12, 0.012, "tab:orange")):
        finals = [codes[(corner, imod)][0] for corner in CORNERS]
        bests = np.array([codes[(corner, imod)][1] for corner in CORNERS])
        label = f"{imod * 1e3:g} mA"
        axes.errorbar(positions + offset, bests, yerr=2, fmt="_", color=color, markersize=12, capsize=3,
                      label=f"best of the sweep, ±2 LSB, {label}")
        axes.plot(positions + offset, finals, "o", color=color, fillstyle="none", label=f"calibrated, {label}")
    axes.set_xticks(positions, CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_ylabel("trim code")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    lowest = min(min(pair) for pair in codes.values())
    highest = max(max(pair) for pair in codes.values())
    axes.set_ylim(max(-0.5, lowest - 4), min(31.5, highest + 7))
    axes.set_title(f"Trim code, calibrated against the 32-code sweep's best, {kind}", fontsize=9)
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, required=True, help="output folder of make datasheet-runs")
    parser.add_argument("--model", type=Path, help="folder of make model-curves; without it the crossing picture "
                        "has the transistor points alone")
    parser.add_argument("--signoff", type=Path, help="folder of a whole signoff run of signoff/almond.toml; "
                        "without it the trim picture is not drawn")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(arguments)

    # read everything before drawing, so that a bad input leaves no new picture behind
    try:
        eyes, eye_kind = load_eyes(options.runs)
        by_current, by_temperature, crossing_kind = load_crossings(options.runs)
        model = None
        if options.model:
            by_current_model, by_temperature_model, by_code = load_model(options.model)
            model = {"current": by_current_model, "temperature": by_temperature_model}
        trim = load_trim(options.signoff) if options.signoff else None
    except FigureError as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1
    if not options.model:
        print("datasheet_figures: no model curves given, the crossing picture has the transistor points alone",
              file=sys.stderr)
    if not options.signoff:
        print("datasheet_figures: no signoff run given, the trim picture is not drawn", file=sys.stderr)

    options.out.mkdir(parents=True, exist_ok=True)
    draw_eyes(eyes, eye_kind, options.out / "datasheet_eye.png")
    draw_crossings(by_current, by_temperature, crossing_kind, model, options.out / "datasheet_crossing.png")
    if model:
        draw_model_codes(by_code, options.out / "model_code.png")
    if trim:
        draw_trim(*trim, options.out / "datasheet_trim.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
