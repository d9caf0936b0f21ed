"""Eye figures of a link run, from its run folder."""

import math
import os
import sys
from pathlib import Path

from almond.eye import EyeError, measure_eye, read_log_figures, read_waveform

LOG_NAMES = ("eye_start_ns", "eye_stop_ns", "ui_ps", "imod_ma")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) > 1:
        print("usage: python3 -m almond.eye_post [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("eye_post: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)

    try:
        figures = read_log_figures(folder / "run.log", LOG_NAMES)
        time, current = read_waveform(folder / "link_wave.txt")
        eye = measure_eye(
            time,
            current,
            start=figures["eye_start_ns"] * 1e-9,
            stop=figures["eye_stop_ns"] * 1e-9,
            unit_interval=figures["ui_ps"] * 1e-12,
            modulation=figures["imod_ma"] * 1e-3,
            cyclic=True,
        )
    except (EyeError, OSError) as error:
        print(f"eye_post: {error}", file=sys.stderr)
        return 1

    results = {
        "crossing_pct": eye.crossing_pct,
        "rise_ps": eye.rise_ps,
        "fall_ps": eye.fall_ps,
        "eye_height_pct": eye.eye_height_pct,
    }
    if not all(math.isfinite(value) for value in results.values()):
        print(f"eye_post: measurement is not finite: {results}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
