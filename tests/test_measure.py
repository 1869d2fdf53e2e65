"""The Python measurements against synthetic clocks of known period, duty cycle and phase."""
import numpy as np
import pytest

import measure as m


def square(period, duty, delay, tstop, dt=1e-12, edge=20e-12, vdd=1.8):
    """A trapezoidal clock: rising edges at delay + k*period, high for duty*period (50 % points)."""
    t = np.arange(0.0, tstop, dt)
    ph = ((t - delay) % period) / period
    up = np.clip((ph * period + edge / 2) / edge, 0, 1)
    down = np.clip((duty * period - ph * period + edge / 2) / edge, 0, 1)
    v = vdd * np.minimum(up, down)
    v[t < delay - edge / 2] = 0.0
    return t, v


@pytest.mark.parametrize("period,duty,delay", [(1e-9, 0.5, 0.2e-9), (1.25e-9, 0.43, 0.31e-9),
                                               (20e-9, 0.6, 3e-9)])
def test_clock_period_duty_first_edge(period, duty, delay):
    t, v = square(period, duty, delay, 30 * period, dt=period / 500)
    c = m.clock(t, v, 0.9)
    assert c["period"] == pytest.approx(period, rel=1e-6)
    assert c["duty"] == pytest.approx(duty, abs=2e-3)
    assert c["rise0"] == pytest.approx(delay, abs=period / 400)


def test_phase_lag_known_and_antisymmetric():
    period = 20e-9
    t, a = square(period, 0.5, 1e-9, 20 * period, dt=10e-12)
    _, b = square(period, 0.5, 1e-9 + 1.4e-9, 20 * period, dt=10e-12)
    assert m.phase_lag(t, a, b, 0.9, period) == pytest.approx(1.4e-9, abs=20e-12)
    assert m.phase_lag(t, b, a, 0.9, period) == pytest.approx(-1.4e-9, abs=20e-12)


def test_min_phase_picks_the_worst_in_either_order():
    """Two unequal clocks: the worst phase is the same whichever is given first."""
    period = 1e-9
    t, a = square(period, 0.5, 0.1e-9, 20 * period)
    _, b = square(period, 0.42, 0.1e-9, 20 * period)
    worst_ab = min(m.min_phase_pct(t, a, 0.9, period), m.min_phase_pct(t, b, 0.9, period))
    worst_ba = min(m.min_phase_pct(t, b, 0.9, period), m.min_phase_pct(t, a, 0.9, period))
    assert worst_ab == worst_ba == pytest.approx(42.0, abs=0.2)


def test_min_phase_sees_a_runt():
    period = 1e-9
    t, v = square(period, 0.5, 0.1e-9, 10 * period)
    v[(t > 5.0e-9) & (t < 5.3e-9)] = 0.0           # one high phase now 5.3 to 5.6 ns
    assert m.min_phase_pct(t, v, 0.9, period) == pytest.approx(30.0, abs=0.5)


def test_truncated_waveform_is_refused():
    period = 1e-9
    t, v = square(period, 0.5, 0.1e-9, 1.0 * period)   # one rising edge, no whole cycle
    with pytest.raises(m.MeasureError):
        m.clock(t, v, 0.9)
    t, v = square(period, 0.5, 0.1e-9, 10 * period)
    with pytest.raises(m.MeasureError):
        m.clock(t, v, 0.9, cycles=50)
    with pytest.raises(m.MeasureError):
        m.average(t, v, 0, 20 * period)
    with pytest.raises(m.MeasureError):
        m.first_crossing(t, np.zeros_like(t), 0.9, +1)


def test_average_of_a_known_clock():
    period = 1e-9
    t, v = square(period, 0.25, 0.0, 40 * period, dt=1e-12, edge=1e-12)
    assert m.average(t, v, 5 * period, 35 * period) == pytest.approx(0.45, rel=5e-3)


def test_raw_reader_refuses_a_truncated_file(tmp_path):
    names = ["time", "v(a)"]
    pts = np.column_stack([np.linspace(0, 1e-9, 11), np.linspace(0, 1.8, 11)])
    head = ("Title: t\nDate: x\nPlotname: Transient Analysis\nFlags: real\n"
            "No. Variables: 2\nNo. Points: 11\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n").encode()
    good = tmp_path / "good.raw"
    good.write_bytes(head + pts.astype("<f8").tobytes())
    d = m.read_raw(good)
    assert list(d) == names and d["v(a)"][-1] == pytest.approx(1.8)
    bad = tmp_path / "bad.raw"
    bad.write_bytes(head + pts[:7].astype("<f8").tobytes())
    with pytest.raises(m.MeasureError):
        m.read_raw(bad)
