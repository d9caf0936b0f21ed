"""Summary of a mismatch run (make mismatch): the code error, whole and before rounding, and the crossing.

For each current it reads every sample's trim figures, and the link's where the run has them, and prints the
counts, mean, standard deviation (n - 1) and worst case. The code error the calibration made splits into the
analog error (the search's code point less the sweep's best point, both unrounded) and the rest, which is the
comparator's offset and the rounding of both points to whole codes.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from almond.eye import EyeError, read_log_figures

SAMPLE = re.compile(r"^(?P<corner>[a-z_]+?)_imod_(?P<imod>[0-9.]+)_sample_(?P<sample>[0-9]+)$")
TRIM_FIGURES = ("code_error_signed_lsb", "analog_error_lsb", "lsb_mv")
LINK_FIGURES = {"post.log": ("crossing_pct", "eye_height_pct"), "run.log": ("off_pct",)}
CROSSING_LOW = 47


class SummaryError(RuntimeError):
    """A run folder that the summary cannot use."""


def samples(bench_folder):
    """Sample folders of one bench, as {current in mA: [folder, ...]}, in sample order."""
    found = defaultdict(list)
    if not bench_folder.is_dir():
        return found
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE.match(folder.name)
        if match:
            found[1000 * float(match["imod"])].append((int(match["sample"]), folder))
    return {current: [folder for _, folder in sorted(runs)] for current, runs in found.items()}


def figures(folder, files):
    values = {}
    for name, keys in files.items():
        try:
            values.update(read_log_figures(folder / name, keys))
        except EyeError as error:
            raise SummaryError(str(error)) from error
    return values


def spread(values):
    values = np.asarray(values, dtype=float)
    return float(values.mean()), float(values.std(ddof=1)) if values.size > 1 else math.nan


def summarise(run):
    """Per current, the trim and link figures of every sample of a signoff sim run folder."""
    spec = Path(run) / "spec"
    trims = samples(spec / "trim")
    links = samples(spec / "link")
    if not trims and not links:
        raise SummaryError(f"{spec}: no sample folders of the trim or link bench")
    summary = {}
    for current in sorted(set(trims) | set(links)):
        rows = {}
        if current in trims:
            trim = [figures(folder, {"command.log": TRIM_FIGURES}) for folder in trims[current]]
            whole = [row["code_error_signed_lsb"] for row in trim]
            analog = [row["analog_error_lsb"] for row in trim]
            rest = [w - a for w, a in zip(whole, analog)]
            rows["samples, trim"] = f"{len(trim)}"
            rows["LSB (mV)"] = f"{np.mean([row['lsb_mv'] for row in trim]):.2f}"
            counts = {code: whole.count(code) for code in range(int(min(whole)), int(max(whole)) + 1)}
            rows["code error, samples at each code"] = " ".join(f"{code:+d}:{n}" for code, n in counts.items())
            rows["code error, mean and sigma (LSB)"] = "{:+.2f}, {:.2f}".format(*spread(whole))
            rows["code error, worst (LSB)"] = f"{max(whole, key=abs):+.0f}"
            rows["analog error, mean and sigma (LSB)"] = "{:+.2f}, {:.2f}".format(*spread(analog))
            rows["analog error, worst (LSB)"] = f"{max(analog, key=abs):+.2f}"
            rows["comparator and rounding, sigma (LSB)"] = f"{spread(rest)[1]:.2f}"
        if current in links:
            link = [figures(folder, LINK_FIGURES) for folder in links[current]]
            crossing = [row["crossing_pct"] for row in link]
            rows["samples, link"] = f"{len(link)}"
            rows["crossing, lowest to highest (%)"] = f"{min(crossing):.2f} to {max(crossing):.2f}"
            rows["crossing, mean and sigma (%)"] = "{:.2f}, {:.2f}".format(*spread(crossing))
            rows[f"crossing, samples below {CROSSING_LOW}%"] = f"{sum(value < CROSSING_LOW for value in crossing)}"
            rows["off-side share, highest (%)"] = f"{max(row['off_pct'] for row in link):.2f}"
            rows["eye height, lowest (%)"] = f"{min(row['eye_height_pct'] for row in link):.1f}"
        summary[current] = rows
    return summary


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="folder of a signoff sim run with --samples")
    options = parser.parse_args(arguments)
    try:
        summary = summarise(options.run)
    except SummaryError as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    for current, rows in summary.items():
        print(f"I_M = {current:g} mA")
        for name, value in rows.items():
            print(f"  {name:<40} {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
