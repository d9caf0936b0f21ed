"""Datasheet pictures from small synthetic run folders."""

import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from almond.datasheet_figures import (  # noqa: E402
    CORNERS,
    DRAWN_CELLS,
    POINTS_PER_UI,
    FigureError,
    fold,
    main,
    netlist_kind,
)

UI_PS = 800
STEP_PS = 10
EDGE_PS = 100
EYE_START_NS = 8.0
EYE_STOP_NS = 32.0
BIAS_MA = 2.0


# Synthetic run folders

def waveform(imod_ma, delay_ps=130):
    """Random bits with 100 ps linear edges centred on boundaries delay_ps after each multiple of the UI."""
    time_ps = np.arange(0, 40_000 + STEP_PS, STEP_PS)
    bits = np.random.default_rng(7).integers(0, 2, 52)
    bits[:3] = (0, 1, 0)
    boundaries = delay_ps + UI_PS * np.arange(len(bits) - 1)
    knots = np.column_stack((boundaries - EDGE_PS / 2, boundaries + EDGE_PS / 2)).ravel()
    levels = np.column_stack((bits[:-1], bits[1:])).ravel()
    return time_ps * 1e-12, (BIAS_MA + imod_ma * np.interp(time_ps, knots, levels)) * 1e-3


def cells_text(extracted):
    lines = ["* The cells of bench link"]
    for cell in DRAWN_CELLS:
        lines += [f"* {cell}, extracted by the project" if extracted else f"* {cell}", f".subckt {cell} A B", ".ends"]
    return "\n".join(lines) + "\n"


def write_link_run(folder, imod_ma, temperature=27, crossing=50.0):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"link\n.temp {temperature}\n.param imod={imod_ma / 1e3}\n")
    (folder / "cells.spice").write_text(cells_text(extracted=True))
    (folder / "run.log").write_text(
        f"eye_start_ns = {EYE_START_NS}\neye_stop_ns = {EYE_STOP_NS}\nui_ps = {UI_PS}\nimod_ma = {imod_ma:g}\n"
    )
    (folder / "post.log").write_text(f"crossing_pct = {crossing}\nrise_ps = 80.0\nfall_ps = 80.0\n")
    time, current = waveform(imod_ma)
    rows = "\n".join(f"{t:.9e} {i:.9e}" for t, i in zip(time, current))
    (folder / "link_wave.txt").write_text(f" time ivcsel\n{rows}\n")


def write_values(spec, rows):
    spec.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"crossing,{where},{value},%,schematic" for where, value in rows]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")


def write_runs(root):
    spec = root / "current" / "spec"
    sweep = [(4, 50.0), (8, 49.4), (12, 47.9)]
    for imod_ma, crossing in sweep:
        write_link_run(spec / "link" / f"tt_imod_{imod_ma / 1e3:g}", imod_ma, crossing=crossing)
    write_values(spec, [(f"tt imod={imod_ma / 1e3:g}", crossing) for imod_ma, crossing in sweep])

    spec = root / "temperature" / "spec"
    points = [(imod_ma, temperature) for imod_ma in (4, 12) for temperature in (-40, 85)]
    for imod_ma, temperature in points:
        write_link_run(spec / "link" / f"tt_imod_{imod_ma / 1e3:g}_temp_{temperature:.1f}", imod_ma, temperature)
    write_values(spec, [(f"tt imod={imod_ma / 1e3:g} temp={temperature:.1f}", 49.0) for imod_ma, temperature in points])
    return root


def write_trim(root):
    for imod in ("0.004", "0.012"):
        for number, corner in enumerate(CORNERS):
            folder = root / "spec" / "trim" / f"{corner}_imod_{imod}"
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text(cells_text(extracted=True))
            (folder / "command.log").write_text(f"best_code = {15 + number}\nfinal_code = {16 + number}\n")
    return root


def write_model(root):
    """The two signoff sim folders of make model-curves, with the code curve in the 4 and 12 mA runs' logs."""
    header = "row,where,value,unit,netlist\n"
    spec = root / "current" / "spec"
    rows = []
    for corner in CORNERS:
        for imod in (0.004, 0.008, 0.012):
            rows.append(f"model_crossing,{corner} imod={imod:g},{49 + 100 * imod},%,schematic")
            if imod != 0.008:
                folder = spec / "model" / f"{corner}_imod_{imod:g}"
                folder.mkdir(parents=True)
                (folder / "command.log").write_text(
                    "".join(f"crossing_code{code}_pct = {50 - 0.1 * code}\n" for code in (0, 8, 16, 24, 31)))
    (spec / "values.csv").write_text(header + "\n".join(rows) + "\n")
    spec = root / "temperature" / "spec"
    spec.mkdir(parents=True)
    rows = [f"model_crossing,{corner} imod={imod:g} temp={temp},{49 - 0.01 * temp},%,schematic"
            for corner in CORNERS for imod in (0.004, 0.012) for temp in (-40, 27, 85)]
    (spec / "values.csv").write_text(header + "\n".join(rows) + "\n")
    return root


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


@pytest.fixture
def runs(tmp_path):
    return write_runs(tmp_path / "datasheet")


# Missing or garbled input

def test_missing_run_folder_fails(tmp_path, capsys):
    out = tmp_path / "doc"
    assert main(["--runs", str(tmp_path / "nothing"), "--out", str(out)]) == 1
    assert "nothing/current/spec/link/tt_imod_0.004: run folder not found" in capsys.readouterr().err
    assert not out.exists()


def test_missing_eye_run_fails(runs, tmp_path, capsys):
    shutil.rmtree(runs / "current" / "spec" / "link" / "tt_imod_0.012")
    assert main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "tt_imod_0.012: run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("line", [
    "crossing,tt imod=0.004,fifty,%,schematic",
    "crossing,tt imod=four,50.0,%,schematic",
    "crossing,nowhere imod=0.004,50.0,%,schematic",
    "crossing,tt imod=0.004,nan,%,schematic",
])
def test_garbled_values_csv_fails(runs, tmp_path, capsys, line):
    values = runs / "current" / "spec" / "values.csv"
    values.write_text(values.read_text() + line + "\n")
    assert main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "values.csv, line 5" in capsys.readouterr().err


def test_values_csv_without_columns_fails(runs, tmp_path, capsys):
    (runs / "temperature" / "spec" / "values.csv").write_text("crossing;tt;50\n")
    assert main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "no column" in capsys.readouterr().err


def test_temperature_sweep_missing_a_point_fails(runs, tmp_path, capsys):
    write_values(runs / "temperature" / "spec", [("tt imod=0.004 temp=-40.0", 49.0), ("tt imod=0.012 temp=-40.0", 49.0),
                                                 ("tt imod=0.012 temp=85.0", 49.0)])
    assert main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "at 4 mA do not reach" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["eye_start_ns = abc\neye_stop_ns = 32\nui_ps = 800\nimod_ma = 4\n",
                                  "eye_stop_ns = 32\nui_ps = 800\nimod_ma = 4\n",
                                  ""])
def test_garbled_run_log_fails(runs, tmp_path, capsys, text):
    (runs / "current" / "spec" / "link" / "tt_imod_0.004" / "run.log").write_text(text)
    assert main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "eye_start_ns" in capsys.readouterr().err


def test_waveform_without_current_column_fails(runs, tmp_path, capsys):
    path = runs / "current" / "spec" / "link" / "tt_imod_0.012" / "link_wave.txt"
    path.write_text(path.read_text().replace("ivcsel", "iout", 1))
    assert main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "no 'ivcsel' column" in capsys.readouterr().err


def test_flat_waveform_fails(runs, tmp_path, capsys):
    path = runs / "current" / "spec" / "link" / "tt_imod_0.004" / "link_wave.txt"
    rows = "\n".join(f"{t:.9e} 2.0e-3" for t in np.arange(0, 40e-9, 10e-12))
    path.write_text(f" time ivcsel\n{rows}\n")
    assert main(["--runs", str(runs), "--out", str(tmp_path / "doc")]) == 1
    assert "does not switch" in capsys.readouterr().err


def test_trim_asked_for_but_missing_fails(runs, tmp_path, capsys):
    assert main(["--runs", str(runs), "--signoff", str(tmp_path / "signoff"), "--out", str(tmp_path / "doc")]) == 1
    assert "signoff/spec/trim/tt_imod_0.004: run folder not found" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("text, message", [
    ("best_code = 40\nfinal_code = 17\n", "not whole numbers from 0 to 31"),
    ("best_code = 17\nfinal_code = 16.5\n", "not whole numbers from 0 to 31"),
    ("best_code = 17\nfinal_code = many\n", "final_code = 'many' is not a number"),
    ("best_code = 17\n", "no line 'final_code = number'"),
])
def test_garbled_trim_log_fails(runs, tmp_path, capsys, text, message):
    signoff = write_trim(tmp_path / "signoff")
    (signoff / "spec" / "trim" / "ss_hot_imod_0.012" / "command.log").write_text(text)
    assert main(["--runs", str(runs), "--signoff", str(signoff), "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert "ss_hot_imod_0.012/command.log" in error and message in error


@pytest.mark.parametrize("text", ["row,where,value\nmodel_crossing,tt imod=0.004 temp=-40,fifty\n",
                                  "row,where,value\nmodel_crossing,tt temp=-40,50\n",
                                  "row,where,value\n"])
def test_garbled_model_curve_fails(runs, tmp_path, capsys, text):
    model = write_model(tmp_path / "model")
    (model / "temperature" / "spec" / "values.csv").write_text(text)
    assert main(["--runs", str(runs), "--model", str(model), "--out", str(tmp_path / "doc")]) == 1
    assert "values.csv" in capsys.readouterr().err


def test_model_sweep_with_a_missing_point_fails(runs, tmp_path, capsys):
    model = write_model(tmp_path / "model")
    path = model / "current" / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True) if "ss_hot imod=0.008" not in line))
    assert main(["--runs", str(runs), "--model", str(model), "--out", str(tmp_path / "doc")]) == 1
    assert "lacks points" in capsys.readouterr().err


def test_model_code_curve_missing_fails(runs, tmp_path, capsys):
    model = write_model(tmp_path / "model")
    (model / "current" / "spec" / "model" / "tt_imod_0.004" / "command.log").write_text("crossing_code0_pct = 50\n")
    assert main(["--runs", str(runs), "--model", str(model), "--out", str(tmp_path / "doc")]) == 1
    assert "fewer than four crossings against the code" in capsys.readouterr().err


# Netlist label

def test_netlist_kind(tmp_path):
    folders = []
    for name, extracted in (("a", True), ("b", True), ("c", False)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "cells.spice").write_text(cells_text(extracted))
        folders.append(folder)
    assert netlist_kind(folders[:2]) == "extracted core"
    assert netlist_kind(folders[2:]) == "schematic"
    with pytest.raises(FigureError, match="mix schematic and extracted"):
        netlist_kind(folders)
    (folders[0] / "cells.spice").write_text(cells_text(True).replace("almond_replica, extracted", "almond_replica"))
    with pytest.raises(FigureError, match="only some of the drawn cells"):
        netlist_kind(folders[:1])


# Fold

@pytest.mark.parametrize("delay_ps", [130, 530])
def test_fold_puts_boundaries_at_half_and_one_and_a_half_ui(delay_ps):
    time, current = waveform(4, delay_ps)
    phase, traces = fold(time, current, EYE_START_NS * 1e-9, EYE_STOP_NS * 1e-9, UI_PS * 1e-12, "synthetic")
    assert phase[-1] == pytest.approx(2 * UI_PS * 1e-12)
    assert len(traces) >= 25
    low, high, middle = BIAS_MA * 1e-3, (BIAS_MA + 4) * 1e-3, (BIAS_MA + 2) * 1e-3

    # settled at the bit centres, on a level or at the middle on the boundaries (one grid step off at most)
    for index in (0, POINTS_PER_UI, 2 * POINTS_PER_UI):
        column = traces[:, index]
        assert np.all(np.minimum(abs(column - low), abs(column - high)) < 1e-6)
    for index in (POINTS_PER_UI // 2, 3 * POINTS_PER_UI // 2):
        column = traces[:, index]
        distance = np.minimum.reduce([abs(column - low), abs(column - high), abs(column - middle)])
        assert np.all(distance < 0.2e-3)
        assert np.sum(abs(column - middle) < 0.2e-3) >= 5


# Pictures

def test_pictures_drawn(runs, tmp_path, capsys):
    out = tmp_path / "doc"
    assert main(["--runs", str(runs), "--out", str(out)]) == 0
    error = capsys.readouterr().err
    assert "transistor points alone" in error and "trim picture is not drawn" in error
    assert sorted(path.name for path in out.glob("*.png")) == ["datasheet_crossing.png", "datasheet_eye.png"]
    for path in out.glob("*.png"):
        width, height = png_size(path)
        assert (width, height) == (640, 320)
        assert path.stat().st_size < 60_000

    model = write_model(tmp_path / "model")
    signoff = write_trim(tmp_path / "signoff")
    assert main(["--runs", str(runs), "--model", str(model), "--signoff", str(signoff), "--out", str(out)]) == 0
    assert capsys.readouterr().err == ""
    assert png_size(out / "datasheet_trim.png") == (640, 320)
    assert png_size(out / "model_code.png") == (640, 320)
