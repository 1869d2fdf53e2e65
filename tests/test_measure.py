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


def test_worst_phase_of_a_known_clock():
    """43 % high: the low phase is 57 %, so only the high phase may set the answer."""
    period = 1e-9
    t, v = square(period, 0.43, 0.1e-9, 20 * period)
    assert m.worst_phase_pct([(t, v)], 1.8, period) == pytest.approx(43.0, abs=0.2)
    assert m.worst_phase_pct([(t, v)], 1.8, 2 * period) == pytest.approx(21.5, abs=0.1)
    t, v = square(period, 0.57, 0.1e-9, 20 * period)
    assert m.worst_phase_pct([(t, v)], 1.8, period) == pytest.approx(43.0, abs=0.2)


def test_worst_phase_in_either_order():
    """Unequal clocks: the product function picks 42 % whichever comes first."""
    period = 1e-9
    t, a = square(period, 0.5, 0.1e-9, 20 * period)
    _, b = square(period, 0.42, 0.1e-9, 20 * period)
    ab = m.worst_phase_pct([(t, a), (t, b)], 1.8, period)
    ba = m.worst_phase_pct([(t, b), (t, a)], 1.8, period)
    assert ab == ba == pytest.approx(42.0, abs=0.2)


def test_worst_phase_sees_a_short_phase_and_a_runt():
    period = 1e-9
    t, v = square(period, 0.5, 0.1e-9, 10 * period)
    short = v.copy()
    short[(t > 5.0e-9) & (t < 5.3e-9)] = 0.0           # one high phase now 5.3 to 5.6 ns
    assert m.worst_phase_pct([(t, v), (t, short)], 1.8, period) == pytest.approx(30.0, abs=0.5)
    runt = v.copy()
    low = (t > 5.65e-9) & (t < 5.95e-9)                 # inside a low phase, up to 0.6 V
    runt[low] = 0.6 * np.sin(np.pi * (t[low] - 5.65e-9) / 0.3e-9)
    assert m.phases(t, runt, 1.8)[1] == 1
    assert m.worst_phase_pct([(t, runt), (t, v)], 1.8, period) == 0.0
    assert m.worst_phase_pct([(t, v), (t, runt)], 1.8, period) == 0.0


def test_worst_phase_refuses_bad_input():
    period = 1e-9
    t, v = square(period, 0.5, 0.1e-9, 10 * period)
    with pytest.raises(m.MeasureError):
        m.worst_phase_pct([], 1.8, period)
    with pytest.raises(m.MeasureError):
        m.worst_phase_pct([(t, np.zeros_like(t))], 1.8, period)          # no edge
    with pytest.raises(m.MeasureError):
        m.worst_phase_pct([(t[t < 0.4e-9], v[t < 0.4e-9])], 1.8, period)  # cut before a phase
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(m.MeasureError):
        m.worst_phase_pct([(t, v), (t, bad)], 1.8, period)
    with pytest.raises(m.MeasureError):
        m.worst_phase_pct([(t[::-1], v)], 1.8, period)
    with pytest.raises(m.MeasureError):
        m.worst_phase_pct([(t, v)], 1.8, 0.0)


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


def write_raw(path, columns, keep=None):
    """A binary ngspice raw file of real vectors; keep cuts the data to that many points."""
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    head = ["Title: t", "Date: x", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(data)}", "Variables:"]
    head += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    body = data if keep is None else data[:keep]
    path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body.astype("<f8").tobytes())


def test_raw_reader_refuses_garbled_files(tmp_path):
    garbage = tmp_path / "garbage.raw"
    garbage.write_bytes(b"\x00\x17 not a raw file at all")
    with pytest.raises(m.MeasureError):
        m.read_raw(garbage)
    bad = tmp_path / "bad_count.raw"
    bad.write_bytes(b"Title: t\nNo. Variables: two\nNo. Points: 3\nVariables:\nBinary:\n")
    with pytest.raises(m.MeasureError):
        m.read_raw(bad)


def post_figure(tmp_path, capsys, *pairs):
    import duty_post
    duty_post.main(["1e-9", *pairs, "--dir", str(tmp_path), "--vdd", "1.8"])
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.mark.parametrize("first,second", [(0.5, 0.42), (0.42, 0.5)])
def test_duty_post_takes_the_worst_file_in_either_order(tmp_path, capsys, first, second):
    period = 1e-9
    t, a = square(period, first, 0.1e-9, 20 * period, dt=2e-12)
    _, b = square(period, second, 0.1e-9, 20 * period, dt=2e-12)
    write_raw(tmp_path / "a.raw", {"time": t, "v(clkout)": a})
    write_raw(tmp_path / "b.raw", {"time": t, "v(clkout)": b})
    figures = post_figure(tmp_path, capsys, "clkout:min_phase_pct")
    assert figures["min_phase_pct"] == pytest.approx(42.0, abs=0.2)
    assert figures["waveforms"] == 2


def test_duty_post_fails_on_missing_or_cut_waveforms(tmp_path, capsys):
    with pytest.raises(m.MeasureError):
        post_figure(tmp_path, capsys, "clkout:min_phase_pct")             # no file
    period = 1e-9
    t, v = square(period, 0.5, 0.1e-9, 20 * period, dt=2e-12)
    write_raw(tmp_path / "a.raw", {"time": t, "v(ck)": v})
    with pytest.raises(m.MeasureError):
        post_figure(tmp_path, capsys, "clkout:min_phase_pct")             # no such vector
    write_raw(tmp_path / "a.raw", {"time": t, "v(clkout)": v}, keep=len(t) // 2)
    with pytest.raises(m.MeasureError):
        post_figure(tmp_path, capsys, "clkout:min_phase_pct")             # truncated


@pytest.mark.parametrize("values", [(1.151, 1.387, 1.2), (1.2, 1.387, 1.151), (1.387, 1.151)])
def test_worst_picks_either_side_in_any_order(values):
    assert m.worst(values, "min") == 1.151
    assert m.worst(values, "max") == 1.387
    assert m.worst(list(reversed(values)), "max") == 1.387


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf"), 2.0], [1.0, None],
                                    ["x"]])
def test_worst_refuses_an_empty_or_non_finite_set(values):
    with pytest.raises(m.MeasureError):
        m.worst(values, "max")
    with pytest.raises(m.MeasureError):
        m.worst(values, "min")


def test_worst_refuses_an_unknown_side():
    with pytest.raises(m.MeasureError):
        m.worst([1.0, 2.0], "mean")
