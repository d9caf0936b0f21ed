"""Trim measurements: the balance point of the output pair, the sweep's best code and the code error."""

import math
import re

import numpy as np

CODES = 32


class TrimError(ValueError):
    """Input that the trim measurement cannot use."""


def read_table(path, columns):
    """Rows of an ngspice wrdata file written with wr_vecnames and wr_singlescale, as named columns."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TrimError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise TrimError(f"{path}: fewer than two rows")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise TrimError(f"{path}: no column {', '.join(missing)} in {' '.join(names)!r}")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError as error:
        raise TrimError(f"{path}: {error}") from error
    if rows.shape[1] != len(names) or not np.all(np.isfinite(rows)):
        raise TrimError(f"{path}: rows do not match the header or hold a value that is not finite")
    return {name: rows[:, names.index(name)] for name in columns}


def balance_point(drive, current_p, current_n):
    """The drive at which both output currents are equal, by linear interpolation between sweep points.

    The sweep must cross balance exactly once, in either direction.
    """
    drive, current_p, current_n = (np.asarray(values, dtype=float) for values in (drive, current_p, current_n))
    if not (drive.shape == current_p.shape == current_n.shape) or drive.ndim != 1 or drive.size < 2:
        raise TrimError("balance sweep: drive and currents must be equal-length vectors of two points or more")
    if not np.all(np.isfinite(drive)) or not np.all(np.isfinite(current_p)) or not np.all(np.isfinite(current_n)):
        raise TrimError("balance sweep: a value is not finite")
    if np.any(np.diff(drive) <= 0):
        raise TrimError("balance sweep: the drive does not rise from point to point")

    difference = current_p - current_n
    sign = np.sign(difference)
    crossings = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    exact = np.flatnonzero(sign == 0)
    if len(crossings) + len(exact) != 1:
        raise TrimError(f"balance sweep: the currents cross {len(crossings) + len(exact)} times, not once")
    if len(exact):
        return float(drive[exact[0]])
    index = crossings[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(drive[index] + share * (drive[index + 1] - drive[index]))


def best_code(swings, target):
    """The code whose swing is closest to the target; the lower code wins a tie."""
    swings = [float(swing) for swing in swings]
    if len(swings) != CODES or not all(math.isfinite(swing) for swing in swings) or not math.isfinite(target):
        raise TrimError(f"best code: need {CODES} finite swings and a finite target")
    return min(range(CODES), key=lambda code: (abs(swings[code] - target), code))


def code_error(final, best):
    """Signed code error in LSB: positive when the search ended above the sweep's best code."""
    if final not in range(CODES) or best not in range(CODES):
        raise TrimError(f"code error: codes must lie in 0 to {CODES - 1}, got {final} and {best}")
    return final - best


def code_swings(table, drive=0.8):
    """Per-code swing of the gate, G_P at +drive less G_P at -drive, and the replica's figure at +drive.

    The table holds one row per code and polarity, with columns code, drive, gate and replica.
    """
    codes = np.asarray(table["code"], dtype=float)
    drives = np.asarray(table["drive"], dtype=float)
    rounded = np.round(codes)
    if np.any(np.abs(codes - rounded) > 1e-6) or np.any(np.abs(np.abs(drives) - drive) > 1e-6):
        raise TrimError(f"sweep table: codes must be whole and drives +-{drive} V")
    swings, replicas = [], []
    for code in range(CODES):
        high = np.flatnonzero((rounded == code) & (drives > 0))
        low = np.flatnonzero((rounded == code) & (drives < 0))
        if len(high) != 1 or len(low) != 1:
            raise TrimError(f"sweep table: code {code} has {len(high)} high and {len(low)} low rows, not one each")
        swings.append(float(table["gate"][high[0]] - table["gate"][low[0]]))
        replicas.append(float(table["replica"][high[0]]))
    if len(codes) != 2 * CODES:
        raise TrimError(f"sweep table: {len(codes)} rows, not {2 * CODES}")
    return swings, replicas


def read_values(log, tag, names):
    """The named figures of one 'TAG name=value ...' line of a log."""
    found = re.search(rf"(?m)^{tag} (.*)$", log)
    if not found:
        raise TrimError(f"log: no line starting with {tag!r}")
    pairs = dict(re.findall(r"(\w+)=(\S+)", found.group(1)))
    missing = [name for name in names if name not in pairs]
    if missing:
        raise TrimError(f"log: {tag} line has no {', '.join(missing)}")
    try:
        values = {name: float(pairs[name]) for name in names}
    except ValueError as error:
        raise TrimError(f"log: {tag} line: {error}") from error
    if not all(math.isfinite(value) for value in values.values()):
        raise TrimError(f"log: {tag} line holds a value that is not finite: {values}")
    return values
