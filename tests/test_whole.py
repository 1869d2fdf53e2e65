import numpy as np
import pytest

import measure as ms
import whole


def pulses(widths, starts, tstop=40e-9, dt=1e-12, vdd=1.8, edge=20e-12):
    t = np.arange(0.0, tstop, dt)
    v = np.zeros_like(t)
    for w, s in zip(widths, starts):
        up = np.clip((t - s + edge / 2) / edge, 0, 1)
        down = np.clip((s + w - t + edge / 2) / edge, 0, 1)
        v = np.maximum(v, vdd * np.minimum(up, down))
    return t, v


def test_widest_pulse_known_width():
    t, v = pulses([0.2e-9, 1.0e-9], [5e-9, 25e-9])
    assert whole.widest_pulse(t, v, 0.9, 0, 40e-9) == pytest.approx(1.0e-9, abs=2e-12)
    assert whole.widest_pulse(t, v, 0.9, 0, 20e-9) == pytest.approx(0.2e-9, abs=2e-12)


def test_widest_pulse_either_order():
    a = pulses([0.25e-9, 0.6e-9], [5e-9, 25e-9])
    b = pulses([0.6e-9, 0.25e-9], [5e-9, 25e-9])
    for t, v in (a, b):
        assert whole.widest_pulse(t, v, 0.9, 0, 40e-9) == pytest.approx(0.6e-9, abs=2e-12)


def test_widest_pulse_none_in_window():
    t, v = pulses([0.3e-9], [30e-9])
    assert whole.widest_pulse(t, v, 0.9, 0, 20e-9) == 0.0


def test_widest_pulse_cut_off_fails():
    t, v = pulses([10e-9], [35e-9])
    with pytest.raises(ms.MeasureError):
        whole.widest_pulse(t, v, 0.9, 0, 40e-9)


def test_widest_pulse_empty_fails():
    with pytest.raises((ms.MeasureError, ValueError, IndexError)):
        whole.widest_pulse(np.array([]), np.array([]), 0.9, 0, 1e-9)
