"""The eye model on block results made from its own equations, with answers worked by hand."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from almond import model  # noqa: E402
from almond.model import BlockResults, ModelError, fit, fit_pair_law, predict  # noqa: E402

IMOD = 8e-3
VTH = 0.75
V_OV = 0.34
K = IMOD / 2 / V_OV**2
RAIL = 2.0


def square_law_block(swing=math.sqrt(2) * V_OV, tail_capacitance=1e-15, tau_pre2=100e-12, k_p=K, replica=V_OV,
                     reading=1.0):
    """A square-law pair at V_OV, driven by a limiting PRE2 whose gates reach RAIL and RAIL - swing.

    TAIL is solved from the square law at each point of the sweep, so the block results are what the equations give.
    """
    drive = np.linspace(-0.4, 0.4, 81)
    pre1 = 1.5 * drive
    share = np.clip(pre1 / 0.05, -1, 1)
    gate_p = RAIL - swing * (1 - share) / 2
    gate_n = RAIL - swing * (1 + share) / 2
    tail, current_p, current_n = [], [], []
    for high_p, high_n in zip(gate_p, gate_n):
        low, high = 0.0, RAIL
        for _ in range(100):
            middle = (low + high) / 2
            i_p = k_p * max(high_p - middle - VTH, 0) ** 2
            i_n = K * max(high_n - middle - VTH, 0) ** 2
            low, high = (middle, high) if i_p + i_n > IMOD else (low, middle)
        tail.append(middle)
        current_p.append(i_p)
        current_n.append(i_n)
    step = 0.15 / 31
    return BlockResults(
        imod=IMOD, vdd=3.3, temp=27.0, drive=drive, pre1=pre1, gate_p=gate_p, gate_n=gate_n, tail=np.array(tail),
        current_p=np.array(current_p), current_n=np.array(current_n), swing_code0=swing - 16 * step,
        swing_code31=swing + 15 * step, reading_code0=reading * (swing - 16 * step),
        reading_code31=reading * (swing + 15 * step), replica_v_ov=replica, vth=VTH, tau_pre1=1e-12, tau_pre2=tau_pre2,
        tail_capacitance=tail_capacitance, output_capacitance=1e-15, noise_v=100e-6,
    )


def without_load(monkeypatch):
    """The bench load with its capacitors made negligible, so the VCSEL current is the drain current plus bias."""
    monkeypatch.setattr(model, "PAD", 1e-16)
    monkeypatch.setattr(model, "VCSEL_JUNCTION", 1e-16)
    monkeypatch.setattr(model, "SOURCE_EDGE", 1e-12)


# Parts

def test_pair_law_recovers_its_exponent_and_scale():
    v_gs = np.linspace(0.8, 1.3, 30)
    current = 0.02 * (v_gs - 0.7) ** 1.7
    k, alpha = fit_pair_law(v_gs, current, 0.7, 0.012)
    assert k == pytest.approx(0.02, rel=1e-6)
    assert alpha == pytest.approx(1.7, rel=1e-6)


def test_vcsel_voltage_inverts_its_current():
    currents = np.array([1e-3, 2e-3, 8e-3, 14e-3])
    assert model.vcsel_current(model.vcsel_voltage(currents)) == pytest.approx(currents, rel=1e-9)
    # 25 mV ln 2 at the knee, and 1 S far above it
    assert model.vcsel_current(1.6) == pytest.approx(0.025 * math.log(2), rel=1e-12)
    assert model.vcsel_current(2.6) - model.vcsel_current(2.5) == pytest.approx(0.1, rel=1e-9)


def test_source_edges_sit_on_the_bit_boundaries():
    times, values = model.source_points([0, 1, 1, 0], 0.4)
    assert list(values[:3]) == [-0.4, -0.4, 0.4]
    assert times[1] == pytest.approx(model.UNIT_INTERVAL)
    assert times[2] - times[1] == pytest.approx(model.SOURCE_EDGE)
    assert times[3] == pytest.approx(3 * model.UNIT_INTERVAL)


def test_prbs7_is_the_link_pattern():
    bits = model.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    assert "1" * 7 in "".join(map(str, bits)) and "0" * 6 in "".join(map(str, bits))
    assert "0" * 7 not in "".join(map(str, bits))


# Fit

def test_fit_reads_overdrive_tail_and_code():
    parameters = fit(square_law_block())
    assert parameters.v_ov == pytest.approx(V_OV, abs=2e-3)
    assert parameters.tail_current == pytest.approx(IMOD, rel=1e-3)
    assert parameters.alpha_p == pytest.approx(2.0, abs=0.02)
    assert parameters.k_p == pytest.approx(K, rel=0.03)
    # code 16 sits exactly at sqrt2 V_OV, and a replica 2% high moves the target by two steps of 0.48%
    assert parameters.calibrated_code() == 16
    high = fit(square_law_block(replica=1.02 * V_OV))
    assert high.calibrated_code() == 16 + round(0.02 * math.sqrt(2) * V_OV / (0.15 / 31))


def test_swing_replica_that_reads_low_ends_the_search_high():
    # reading 3% low: the search stops where 0.97 swing(c) = sqrt2 V_OV, about 3.1 steps of 1% above 16
    parameters = fit(square_law_block(reading=0.97))
    assert parameters.calibrated_code() == 19
    assert parameters.swing(19) > parameters.swing(16)


def test_wider_trim_code_gives_a_larger_swing():
    parameters = fit(square_law_block())
    swings = [parameters.swing(code) for code in range(32)]
    assert all(later > earlier for earlier, later in zip(swings, swings[1:]))
    assert swings[31] - swings[0] == pytest.approx(0.15, rel=1e-9)


@pytest.mark.parametrize("column", ["tail", "current_p", "gate_p", "drive"])
def test_garbled_transfer_fails(column):
    block = square_law_block()
    values = np.array(getattr(block, column), dtype=float)
    values[10] = np.nan
    with pytest.raises(ModelError):
        fit(dataclasses.replace(block, **{column: values}))


def test_short_transfer_fails():
    block = square_law_block()
    with pytest.raises(ModelError, match="differ in length"):
        fit(dataclasses.replace(block, tail=block.tail[:-3]))


@pytest.mark.parametrize("name", ["tail_capacitance", "tau_pre2", "output_capacitance", "noise_v"])
def test_missing_block_figure_fails(name):
    with pytest.raises(ModelError):
        fit(dataclasses.replace(square_law_block(), **{name: float("nan")}))


def test_dac_line_that_misses_code_16_fails():
    block = square_law_block()
    with pytest.raises(ModelError, match="off the DAC"):
        fit(dataclasses.replace(block, swing_code0=block.swing_code0 + 0.05, swing_code31=block.swing_code31 + 0.05))


def test_currents_that_never_balance_fail():
    block = square_law_block()
    with pytest.raises(ModelError, match="cross 0 times"):
        fit(dataclasses.replace(block, current_n=block.current_n * 0 + 1.0))


# Eye

def test_symmetric_pair_without_tail_capacitance_crosses_at_half(monkeypatch):
    without_load(monkeypatch)
    prediction = predict(fit(square_law_block()), code=16)
    assert prediction.crossing_pct == pytest.approx(50, abs=0.5)


def test_edges_follow_the_gate_pole(monkeypatch):
    """With PRE2 a hard limiter into one pole, the gates move as swing (1 - 2 exp(-t / tau)).

    A square-law pair at the optimum swing, with u = v_d / (sqrt2 V_OV), gives I_p / I = (1 + u sqrt(2 - u^2)) / 2
    for |u| <= 1. The 20% and 80% points lie at u = -0.425 and +0.425, each reached at t = -tau ln((1 - u) / 2).
    """
    without_load(monkeypatch)
    tau = 100e-12

    def share(u):
        return (1 + u * math.sqrt(2 - u * u)) / 2

    low = next(u for u in np.linspace(-1, 1, 200001) if share(u) >= 0.2)
    high = next(u for u in np.linspace(-1, 1, 200001) if share(u) >= 0.8)
    expected = -tau * math.log((1 - high) / 2) + tau * math.log((1 - low) / 2)
    prediction = predict(fit(square_law_block(tau_pre2=tau)), code=16)
    assert prediction.rise_ps == pytest.approx(expected * 1e12, rel=0.05)
    assert prediction.fall_ps == pytest.approx(expected * 1e12, rel=0.05)


def test_larger_tail_capacitance_lowers_the_crossing(monkeypatch):
    without_load(monkeypatch)
    small = predict(fit(square_law_block(tail_capacitance=0.2e-12)), code=16).crossing_pct
    large = predict(fit(square_law_block(tail_capacitance=1.0e-12)), code=16).crossing_pct
    assert large < small - 1


def test_larger_code_lowers_the_crossing_through_the_tail():
    parameters = fit(square_law_block(tail_capacitance=0.8e-12))
    assert predict(parameters, code=31).crossing_pct < predict(parameters, code=0).crossing_pct


def test_jitter_is_the_noise_over_the_slope():
    parameters = fit(square_law_block(tail_capacitance=0.5e-12))
    once = predict(parameters, code=16).jitter_ps
    twice = predict(dataclasses.replace(parameters, noise_v=2 * parameters.noise_v), code=16).jitter_ps
    assert twice == pytest.approx(2 * once, rel=1e-9)
    assert 0 < once < 5


def test_code_outside_the_dac_fails():
    with pytest.raises(ModelError):
        predict(fit(square_law_block()), code=32)
