import math

import numpy as np
import pytest

import blocks
import measure as ms


def lag_wave(steps, tau, t_end, dt=0.2e-9, ring=0.0):
    """I_SUM through first-order lags: steps [(t0, level)] from 10 uA, each with its own tau;
    `ring` adds the trapezoidal rule's point-to-point alternation, as a share of the level."""
    t = np.arange(0.0, t_end, dt)
    x = np.full(t.size, 10e-6)
    for (t0, new), lag in zip(steps, tau):
        after = t >= t0
        x[after] = new + (x[after][0] - new) * np.exp(-(t[after] - t0) / lag)
    x *= 1 + ring * (-1) ** np.arange(t.size)
    return t, x


# settle_time and lag_equivalent

@pytest.mark.parametrize("sign", [+1, -1])
def test_settle_time_of_a_known_lag_either_side(sign):
    t = np.arange(0.0, 2e-6, 0.1e-9)
    x = 0.55 - sign * 0.55 * np.exp(-t / 140e-9)
    t_set = blocks.settle_time(t, x, 0.0, 2e-6, 0.55, 0.01)
    assert t_set == pytest.approx(140e-9 * math.log(55), rel=2e-3)
    assert blocks.lag_equivalent(t_set, 0.55, 0.01) == pytest.approx(140e-9, rel=2e-3)


def test_settle_time_sees_a_late_excursion():
    t = np.arange(0.0, 2e-6, 1e-9)
    x = 0.55 * np.exp(-t / 100e-9)
    x[(t > 1.2e-6) & (t < 1.25e-6)] += 0.02
    assert blocks.settle_time(t, x, 0.0, 2e-6, 0.0, 0.01) == pytest.approx(1.25e-6, abs=2e-9)


def test_settle_time_refuses_garbled_or_short_waves():
    t = np.arange(0.0, 1e-6, 1e-9)
    x = np.exp(-t / 100e-9)
    with pytest.raises(ms.MeasureError):
        blocks.settle_time(t, np.where(t > 0.5e-6, np.nan, x), 0.0, 1e-6, 0.0, 0.01)
    with pytest.raises(ms.MeasureError):
        blocks.settle_time(t[:400], x[:400], 0.0, 1e-6, 0.0, 0.01)
    with pytest.raises(ms.MeasureError):
        blocks.settle_time(t, x + 0.1, 0.0, 1e-6, 0.0, 0.01)
    with pytest.raises(ms.MeasureError):
        blocks.settle_time(t, x[:-1], 0.0, 1e-6, 0.0, 0.01)


def test_lag_equivalent_known_and_refusing():
    assert blocks.lag_equivalent(3e-6, 1.0, math.exp(-3)) == pytest.approx(1e-6)
    assert blocks.lag_equivalent(0.0, 0.004, 0.005) == 0.0
    with pytest.raises(ms.MeasureError):
        blocks.lag_equivalent(float("nan"), 1.0, 0.01)
    with pytest.raises(ms.MeasureError):
        blocks.lag_equivalent(1e-6, 1.0, 0.0)


# band steps

@pytest.mark.parametrize("taus", [(20e-9, 60e-9), (60e-9, 20e-9)])
def test_band_steps_give_each_lag_and_the_worst_either_order(taus):
    starts, plateau = [1e-6, 2e-6], 1e-6
    t, x = lag_wave([(1e-6, 12e-6), (2e-6, 10e-6)], taus, 3e-6, ring=0.01)
    steps = blocks.band_steps(t, x, starts, plateau, 0.005)
    assert [s["tau"] for s in steps] == pytest.approx(list(taus), rel=0.03)
    assert max(s["tau"] for s in steps) == pytest.approx(60e-9, rel=0.03)


def test_band_steps_report_a_step_still_settling_and_refuse_a_short_wave():
    t, x = lag_wave([(1e-6, 12e-6)], [300e-9], 2e-6)
    assert blocks.band_steps(t, x, [1e-6], 1e-6, 0.005) == [dict(t_settle=None, tau=None)]
    t, x = lag_wave([(1e-6, 12e-6)], [20e-9], 1.5e-6)
    with pytest.raises(ms.MeasureError):
        blocks.band_steps(t, x, [1e-6], 1e-6, 0.005)
    t, x = lag_wave([(1e-6, 12e-6)], [20e-9], 2.1e-6)
    with pytest.raises(ms.MeasureError):
        blocks.band_steps(t, np.where(t > 1.5e-6, np.nan, x), [1e-6], 1e-6, 0.005)


def test_smoothing_removes_point_to_point_ringing():
    t = np.arange(0.0, 1e-6, 0.2e-9)
    x = 5e-6 * (1 + 0.05 * (-1) ** np.arange(t.size))
    grid, y = blocks.smoothed(t, x, 0.1e-6, 0.9e-6, 4e-9)
    assert np.max(np.abs(y - 5e-6)) < 5e-6 * 1e-3


# a ring that does not run

def test_oscillates_needs_three_rising_edges():
    assert not blocks.oscillates([])
    assert not blocks.oscillates([1e-9, 2e-9])
    assert blocks.oscillates([1e-9, 2e-9, 3e-9])
