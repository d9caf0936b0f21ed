"""Model of the VCSEL-current eye, with its parameters fitted from block simulations of the driver."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from almond.eye import EyeError, measure_eye
from almond.prbs7 import prbs7
from almond.trim import CODES, TrimError, balance_point

UNIT_INTERVAL = 800e-12
PRBS_BITS = 127
PRE_ROLL_BITS = 24
SAMPLE_STEP = 1e-12

# bench load, as the specification gives it
VCSEL_KNEE = 1.6
VCSEL_SCALE = 0.025
VCSEL_SERIES = 40.0
VCSEL_JUNCTION = 0.4e-12
VCSEL_BIAS = 2e-3
PAD = 0.3e-12
SOURCE_EDGE = 60e-12

# The pair law is fitted from 5% of the tail current up. Below that the device runs in weak inversion,
# where we round the overdrive off over n U_T with n = 1.5.
FIT_SHARE = 0.05
THERMAL_VOLTAGE_27C = 0.02585


class ModelError(ValueError):
    """A block result that the model cannot use."""


@dataclass(frozen=True)
class BlockResults:
    """What the block simulations of one current and corner give the model.

    Transfer arrays come from a DC sweep of the data source's EMF at code 16 with the VCSEL-side drain level held
    at its balanced value: PRE1's differential output, both gates, TAIL and both output drain currents.
    """

    imod: float
    vdd: float
    temp: float
    drive: np.ndarray
    pre1: np.ndarray
    gate_p: np.ndarray
    gate_n: np.ndarray
    tail: np.ndarray
    current_p: np.ndarray
    current_n: np.ndarray
    swing_code0: float
    swing_code31: float
    reading_code0: float
    reading_code31: float
    replica_v_ov: float
    vth: float
    tau_pre1: float
    tau_pre2: float
    tail_capacitance: float
    output_capacitance: float
    noise_v: float


@dataclass(frozen=True)
class Parameters:
    """The model's parameters for one current and corner."""

    imod: float
    vdd: float
    temp: float
    tail_current: float
    vth: float
    v_ov: float
    replica_v_ov: float
    k_p: float
    alpha_p: float
    k_n: float
    alpha_n: float
    rail: float
    swing_code0: float
    swing_code31: float
    reading_code0: float
    reading_code31: float
    drive: np.ndarray
    pre1: np.ndarray
    pre1_sorted: np.ndarray
    gate_p: np.ndarray
    gate_n: np.ndarray
    tau_pre1: float
    tau_pre2: float
    tail_capacitance: float
    output_capacitance: float
    noise_v: float

    def swing(self, code):
        """PRE2's swing at a trim code; the DAC steps it linearly over its 32 codes."""
        return self.swing_code0 + (self.swing_code31 - self.swing_code0) * code / (CODES - 1)

    def reading(self, code):
        """The swing replica's figure of PRE2's swing, sqrt2 (RAIL - SWREP), at a trim code."""
        return self.reading_code0 + (self.reading_code31 - self.reading_code0) * code / (CODES - 1)

    def calibrated_code(self):
        """The code that the search ends on: the one whose swing replica reads nearest sqrt2 times V_OV."""
        target = math.sqrt(2) * self.replica_v_ov
        return min(range(CODES), key=lambda code: (abs(self.reading(code) - target), code))


@dataclass(frozen=True)
class Waveforms:
    time: np.ndarray
    current: np.ndarray
    drain: np.ndarray


@dataclass(frozen=True)
class Prediction:
    code: int
    swing: float
    crossing_pct: float
    rise_ps: float
    fall_ps: float
    eye_height_pct: float
    jitter_ps: float


def _finite(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, got {value:g}")
    return value


def fit_pair_law(v_gs, current, vth, tail_current):
    """I = k (V_GS - vth)^alpha by least squares in log-log over the points above FIT_SHARE of the tail."""
    v_gs = np.asarray(v_gs, dtype=float)
    current = np.asarray(current, dtype=float)
    used = (current > FIT_SHARE * tail_current) & (v_gs > vth)
    if np.count_nonzero(used) < 4:
        raise ModelError(f"pair law: only {np.count_nonzero(used)} sweep points lie above {FIT_SHARE:.0%} of the tail")
    slope, intercept = np.polyfit(np.log(v_gs[used] - vth), np.log(current[used]), 1)
    if not 1.0 <= slope <= 2.5:
        raise ModelError(f"pair law: exponent {slope:.2f} lies outside 1 to 2.5")
    return math.exp(intercept), float(slope)


def fit(block):
    """The model's parameters from one current's block results."""
    arrays = {}
    for name in ("drive", "pre1", "gate_p", "gate_n", "tail", "current_p", "current_n"):
        values = np.asarray(getattr(block, name), dtype=float)
        if values.ndim != 1 or values.size < 8 or not np.all(np.isfinite(values)):
            raise ModelError(f"transfer: {name} must hold eight or more finite points")
        arrays[name] = values
    if len({values.size for values in arrays.values()}) != 1:
        raise ModelError("transfer: the columns differ in length")
    if np.any(np.diff(arrays["drive"]) <= 0):
        raise ModelError("transfer: the drive does not rise from point to point")
    for name in ("imod", "vdd", "tau_pre1", "tau_pre2", "tail_capacitance", "output_capacitance", "noise_v"):
        _positive(name, getattr(block, name))
    for name in ("temp", "swing_code0", "swing_code31", "reading_code0", "reading_code31", "replica_v_ov", "vth"):
        _finite(name, getattr(block, name))

    # PRE1 must be monotonic in the drive so that its output can index PRE2's transfer
    pre1 = arrays["pre1"]
    if not (np.all(np.diff(pre1) > 0) or np.all(np.diff(pre1) < 0)):
        raise ModelError("transfer: PRE1's output is not monotonic in the drive")
    order = np.argsort(pre1)

    # balance: equal drain currents
    try:
        balance = balance_point(arrays["drive"], arrays["current_p"], arrays["current_n"])
    except TrimError as error:
        raise ModelError(f"transfer: {error}") from error

    def at_balance(values):
        return float(np.interp(balance, arrays["drive"], values))

    tail_current = at_balance(arrays["current_p"] + arrays["current_n"])

    v_gs = at_balance(arrays["gate_p"] - arrays["tail"])
    v_ov = v_gs - block.vth
    if not 0.05 < v_ov < 1.0:
        raise ModelError(f"balance: V_OV of {v_ov:.3f} V is not a strong-inversion overdrive")
    if abs(tail_current / block.imod - 1) > 0.1:
        raise ModelError(f"balance: the tail carries {tail_current * 1e3:.3f} mA against I_M of {block.imod * 1e3:.3f} mA")

    k_p, alpha_p = fit_pair_law(arrays["gate_p"] - arrays["tail"], arrays["current_p"], block.vth, tail_current)
    k_n, alpha_n = fit_pair_law(arrays["gate_n"] - arrays["tail"], arrays["current_n"], block.vth, tail_current)
    rail = float(max(arrays["gate_p"].max(), arrays["gate_n"].max()))

    # the transfer ran at code 16, which must sit on the line through codes 0 and 31
    dac = (block.swing_code31 - block.swing_code0) / (CODES - 1)
    if not dac > 0:
        raise ModelError("codes: the swing does not rise with the code")
    swing16 = float(arrays["gate_p"].max() - arrays["gate_p"].min())
    if abs(block.swing_code0 + 16 * dac - swing16) > 0.05 * swing16:
        raise ModelError(f"codes: the swing at code 16 ({swing16 * 1e3:.1f} mV) is off the DAC's line")

    return Parameters(
        imod=block.imod, vdd=block.vdd, temp=block.temp, tail_current=tail_current, vth=block.vth, v_ov=v_ov,
        replica_v_ov=block.replica_v_ov, k_p=k_p, alpha_p=alpha_p, k_n=k_n, alpha_n=alpha_n, rail=rail,
        swing_code0=block.swing_code0, swing_code31=block.swing_code31, reading_code0=block.reading_code0,
        reading_code31=block.reading_code31,
        drive=arrays["drive"], pre1=pre1, pre1_sorted=pre1[order],
        gate_p=arrays["gate_p"][order], gate_n=arrays["gate_n"][order],
        tau_pre1=block.tau_pre1, tau_pre2=block.tau_pre2, tail_capacitance=block.tail_capacitance,
        output_capacitance=block.output_capacitance, noise_v=block.noise_v,
    )


# Data source

def source_points(bits, amplitude):
    """Breakpoints of the data source's EMF: +-amplitude with SOURCE_EDGE ramps at the bit boundaries."""
    levels = [amplitude if bit else -amplitude for bit in bits]
    times, values = [0.0], [levels[0]]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            boundary = index * UNIT_INTERVAL
            times += [boundary, boundary + SOURCE_EDGE]
            values += [levels[index - 1], levels[index]]
    times.append(len(levels) * UNIT_INTERVAL)
    values.append(levels[-1])
    return np.array(times), np.array(values)


# Devices and load

def softplus(x, scale):
    """x for x well above zero, rounded off to zero over scale."""
    x = np.asarray(x, dtype=float) / scale
    return scale * np.where(x > 30, x, np.log1p(np.exp(np.minimum(x, 30))))


def overdrive(v_gs, vth, thermal):
    """V_GS - vth, rounded off below threshold over n U_T."""
    return softplus(v_gs - vth, 1.5 * thermal)


def vcsel_current(v_junction):
    """The bench VCSEL's junction: a knee at VCSEL_KNEE rounded over VCSEL_SCALE, 1 S above it."""
    return softplus(v_junction - VCSEL_KNEE, VCSEL_SCALE)


def vcsel_voltage(current):
    """Inverse of vcsel_current."""
    return VCSEL_KNEE + VCSEL_SCALE * np.log(np.expm1(current / VCSEL_SCALE))


# Eye

def simulate(parameters, code, amplitude):
    """The waveforms over one cyclic PRBS7 period after a pre-roll.

    State: PRE1's differential output x1, the gates g_p and g_n, TAIL v_t, the VCSEL junction voltage v_j and
    OUT_P v_o. Each pre-amplifier is its DC transfer followed by its load's pole. TAIL's capacitance carries the
    difference between the pair's current and the tail's. The VCSEL-side drain current flows through the pad and
    the drain capacitance into the bench VCSEL.
    """
    p = parameters
    thermal = THERMAL_VOLTAGE_27C * (p.temp + 273.15) / 300.15
    scale = p.swing(code) / p.swing(16)
    pattern = prbs7()
    bits = pattern[-PRE_ROLL_BITS:] + pattern + pattern[:2]
    source_time, source_value = source_points(bits, amplitude)

    def gates(x1):
        high = p.rail
        gate_p = high - (high - np.interp(x1, p.pre1_sorted, p.gate_p)) * scale
        gate_n = high - (high - np.interp(x1, p.pre1_sorted, p.gate_n)) * scale
        return gate_p, gate_n

    def pair(gate_p, gate_n, v_t):
        current_p = p.k_p * overdrive(gate_p - v_t, p.vth, thermal) ** p.alpha_p
        current_n = p.k_n * overdrive(gate_n - v_t, p.vth, thermal) ** p.alpha_n
        return current_p, current_n

    def derivatives(time, state):
        x1, gate_p, gate_n, v_t, v_j, v_o = state
        drive = np.interp(time, source_time, source_value)
        target_p, target_n = gates(x1)
        current_p, current_n = pair(gate_p, gate_n, v_t)
        series = (p.vdd - v_j - v_o) / VCSEL_SERIES
        return [
            (np.interp(drive, p.drive, p.pre1) - x1) / p.tau_pre1,
            (target_p - gate_p) / p.tau_pre2,
            (target_n - gate_n) / p.tau_pre2,
            (current_p + current_n - p.tail_current) / p.tail_capacitance,
            (series - vcsel_current(v_j)) / VCSEL_JUNCTION,
            (series - current_p - VCSEL_BIAS) / (p.output_capacitance + PAD),
        ]

    # DC start at the first bit
    x1 = float(np.interp(source_value[0], p.drive, p.pre1))
    gate_p, gate_n = gates(x1)
    low, high = min(gate_p, gate_n) - p.vth - 2.0, max(gate_p, gate_n) - p.vth
    for _ in range(200):
        v_t = (low + high) / 2
        if sum(pair(gate_p, gate_n, v_t)) > p.tail_current:
            low = v_t
        else:
            high = v_t
    current_p, _ = pair(gate_p, gate_n, v_t)
    series = float(current_p) + VCSEL_BIAS
    v_j = float(vcsel_voltage(series))
    v_o = p.vdd - v_j - VCSEL_SERIES * series
    start = [x1, float(gate_p), float(gate_n), v_t, v_j, v_o]

    stop = len(bits) * UNIT_INTERVAL
    time = np.arange(0.0, stop, SAMPLE_STEP)
    solution = solve_ivp(derivatives, (0.0, stop), start, method="LSODA", t_eval=time, max_step=UNIT_INTERVAL / 40,
                         rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise ModelError(f"the eye simulation failed: {solution.message}")
    return Waveforms(time=solution.t, current=vcsel_current(solution.y[4]), drain=solution.y[5])


def predict(parameters, code=None, amplitude=0.4):
    """Crossing, edges, eye height and jitter at a trim code, by default the calibrated one.

    amplitude is the data source's EMF each way, 0.4 V as the link bench drives it.
    """
    code = parameters.calibrated_code() if code is None else int(code)
    if code not in range(CODES):
        raise ModelError(f"code {code} lies outside 0 to {CODES - 1}")
    waves = simulate(parameters, code, amplitude)
    time, current, drain = waves.time, waves.current, waves.drain
    start = PRE_ROLL_BITS * UNIT_INTERVAL
    try:
        eye = measure_eye(time, current, start, start + PRBS_BITS * UNIT_INTERVAL, UNIT_INTERVAL, parameters.imod)
    except EyeError as error:
        raise ModelError(f"the model's eye: {error}") from error

    # jitter: the drain's noise over its slope where the current crosses its middle
    window = time >= start
    middle = (eye.level_zero + eye.level_one) / 2
    above = current[window] > middle
    edges = np.flatnonzero(above[1:] != above[:-1])
    slope = np.abs(np.gradient(drain[window], time[window]))[edges]
    if edges.size == 0 or not np.all(slope > 0):
        raise ModelError("the model's eye has no edges to time the jitter on")
    jitter = parameters.noise_v / float(np.mean(slope))

    return Prediction(code=code, swing=parameters.swing(code), crossing_pct=eye.crossing_pct, rise_ps=eye.rise_ps,
                      fall_ps=eye.fall_ps, eye_height_pct=eye.eye_height_pct, jitter_ps=jitter * 1e12)
