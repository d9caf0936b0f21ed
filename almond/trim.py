"""Trim measurements: the balance point of the output pair, the sweep's best code and the code error."""

import math
import re
from collections import namedtuple

import numpy as np

CODES = 32

# Probed devices are found by drain, gate and source, however many instances they are drawn as.
OUTPUT_NETS = ("out_p", "g_p", "tail")
REPLICA_NETS = ("drep", "rail", "trep")

Device = namedtuple("Device", "nodes model width")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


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


# ngspice lines that read a DC sweep of the data drive into the balance table, for the trim and sensitivity benches
BALANCE_READ = """\
let drive = v(srcp) - v(srcn)
let current_p = i(vsensep)
let current_n = i(vsensen)
let sense = v(xdut.xsense.sense)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata {table} drive current_p current_n sense
"""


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


def code_point(values, target):
    """The unrounded code at which a per-code figure that rises with the code reaches the target.

    Linear between the two codes around the target, so that a whole code error can be split into the analog
    error and the rounding. The figure must cross the target once; a target beyond either end is a failure,
    not an extrapolation.
    """
    values = np.asarray(values, dtype=float)
    if values.shape != (CODES,) or not np.all(np.isfinite(values)) or not math.isfinite(target):
        raise TrimError(f"code point: need {CODES} finite figures and a finite target")
    above = values >= target
    steps = np.flatnonzero(above[1:] != above[:-1])
    if len(steps) != 1 or above[0]:
        raise TrimError(f"code point: the figure ({values[0]:.6g} to {values[-1]:.6g}) does not rise through "
                        f"the target {target:.6g} once")
    low = steps[0]
    return float(low + (target - values[low]) / (values[low + 1] - values[low]))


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


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?[a-z]*", text.lower())
    if not found:
        raise TrimError(f"netlist: {text!r} is not a number")
    return float(found.group(1)) * SCALE.get(found.group(2), 1.0)


def subcircuit_devices(text, name):
    """Instances of one subcircuit of a SPICE netlist, as name: Device, names and nodes in lower case."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip().lower())
    devices = None
    for line in lines:
        words = line.split()
        if devices is None:
            if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
                devices = {}
            continue
        if words[0] == ".ends":
            return devices
        if words[0] == ".subckt":
            break
        if words[0].startswith("x"):
            positional = [word for word in words if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words if "=" in word)
            if len(positional) < 3:
                raise TrimError(f"netlist: instance line {line!r} in {name} has no nodes")
            width = spice_number(parameters["w"]) if "w" in parameters else None
            devices[positional[0]] = Device(tuple(positional[1:-1]), positional[-1], width)
    raise TrimError(f"netlist: no complete subcircuit {name}")


def devices_on(devices, drain, gate, source):
    """The MOS instances with that gate and that pair of diffusion nets, in name order."""
    found = []
    for name, device in devices.items():
        if device.model.startswith("sg13_") and "mos" in device.model and len(device.nodes) == 4:
            if device.nodes[1] == gate and {device.nodes[0], device.nodes[2]} == {drain, source}:
                if device.width is None:
                    raise TrimError(f"netlist: {name} has no width")
                found.append(name)
    return sorted(found)


def overdrive(vgs, thresholds, currents):
    """V_GS less the instances' vth weighted by their drain currents, for one device drawn as several."""
    thresholds = np.asarray(thresholds, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if thresholds.ndim != 1 or thresholds.size == 0 or thresholds.shape != currents.shape:
        raise TrimError("overdrive: need one vth and one current for each instance")
    if not (math.isfinite(vgs) and np.all(np.isfinite(thresholds)) and np.all(np.isfinite(currents))):
        raise TrimError("overdrive: a value is not finite")
    if np.any(currents <= 0):
        raise TrimError(f"overdrive: an instance carries no forward current ({currents})")
    return float(vgs - np.sum(currents * thresholds) / np.sum(currents))


def sweep_states(first=16):
    """(code, polarity) of each hold of the sweep transient, one code or one polarity apart.

    From first up to 31 at -1, down to 0 at +1, then up to first - 1 at -1, so that no step jumps
    across the range and sets off the loops' slow settling.
    """
    return ([(code, -1) for code in range(first, CODES)] + [(code, 1) for code in reversed(range(CODES))]
            + [(code, -1) for code in range(first)])


def bit_of(code, bit):
    return (code >> bit) & 1


def hold_ends(count, hold, ramp):
    """End of each hold, where the k-th hold follows a ramp that starts at k * (hold + ramp)."""
    return [(step + 1) * (hold + ramp) for step in range(count)]


def pwl_corners(levels, start, hold, ramp):
    """(time, level) corners of a PWL source that starts at start and ramps to levels[k] before the k-th hold."""
    points = [(0.0, start)]
    previous = start
    for step, level in enumerate(levels):
        if level != previous:
            begin = step * (hold + ramp)
            if begin > 0:
                points.append((begin, previous))
            points.append((begin + ramp, level))
            previous = level
    return points


def held_values(table, ends, settle, columns=("gate", "replica")):
    """The columns at each hold's end, and their largest move over a hold's last settle seconds."""
    time = np.asarray(table["time"], dtype=float)
    ends = np.asarray(ends, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise TrimError("sweep transient: time does not rise from point to point")
    if time[0] > 0:
        raise TrimError(f"sweep transient: starts at {time[0]:.4g} s, not at the operating point")
    if time[-1] < ends[-1] * (1 - 1e-9):
        raise TrimError(f"sweep transient: runs to {time[-1]:.4g} s, the last hold ends at {ends[-1]:.4g} s")
    if settle <= 0 or np.any(np.diff(np.concatenate([[0.0], ends])) <= settle):
        raise TrimError("sweep transient: the settling window must lie inside every hold")
    values, moved = {}, 0.0
    for column in columns:
        column_values = np.asarray(table[column], dtype=float)
        final = np.interp(ends, time, column_values)
        earlier = np.interp(ends - settle, time, column_values)
        values[column] = final
        moved = max(moved, float(np.max(np.abs(final - earlier))))
    return values, moved
