import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import blocks                                          # noqa: E402
import measure as ms                                   # noqa: E402
from loop_params import synthetic                      # noqa: E402
from model import analysis                             # noqa: E402
from model.loop import LoopError, locked, search_band  # noqa: E402

T_REF = 20e-9


def settled(p, n=16, t_end=8e-6):
    """The locked loop's phase error (FB late positive) and VC, averaged over its last 2 us."""
    loop = locked(p, n)
    loop.advance(t_end)
    t, e = blocks.phase_errors(loop.ref_rises, loop.fb_rises, T_REF)
    return float(np.mean(e[t > t_end - 2e-6])), loop.vc


# the pumps' pulses in the loop

@pytest.mark.parametrize("width", [+30e-12, -30e-12])
def test_reset_width_of_the_integral_pump_sets_the_static_phase(width):
    """Each reset's extra UP charge must be cancelled by DN: FB leads by exactly that width."""
    e, _ = settled(dataclasses.replace(synthetic(), excess_int=[width]))
    assert e == pytest.approx(-width, abs=0.5e-12)


@pytest.mark.parametrize("side, sign", [("gain_int_up", -1), ("gain_int_dn", +1)])
def test_doubled_pulse_gain_offsets_the_phase_by_a_reset_pulse(side, sign):
    """UP twice as strong: DN must be twice as wide as UP's reset pulse, so FB leads by t_rst;
    DN twice as strong: FB lags by t_rst."""
    p = synthetic()
    e, _ = settled(dataclasses.replace(p, **{side: 2.0}))
    assert e == pytest.approx(sign * p.t_rst, abs=1e-12)


@pytest.mark.parametrize("width", [+40e-12, -40e-12])
def test_reset_width_of_the_proportional_pump_moves_vc_not_the_phase(width):
    """A net charge into ISUM each period is taken back by vi: VC moves by that mean current
    over gm, and the phase error stays zero."""
    p = synthetic()
    e0, vc0 = settled(p)
    e, vc = settled(dataclasses.replace(p, excess_prop=[width]))
    band, vc_lock = search_band(p, 16)
    mean = 0.19 * p.i_sum(band, vc_lock) * width / T_REF
    assert abs(e) < 0.5e-12
    assert vc - vc0 == pytest.approx(-mean / 125e-6, rel=0.02)


def test_pulse_gains_scale_the_loop_gains():
    p = synthetic()
    s = analysis.small_signal(p, 16)
    s2 = analysis.small_signal(dataclasses.replace(p, gain_prop_up=2.0, gain_prop_dn=2.0,
                                                   gain_int_up=0.5, gain_int_dn=0.5), 16)
    assert s2["kappa"] == pytest.approx(2 * s["kappa"], rel=1e-9)
    assert s2["ki"] == pytest.approx(0.5 * s["ki"], rel=1e-9)


def test_excess_follows_the_cycles_phase_error():
    """An excess that changes with the phase error moves the lock point to where the integral
    pump's charge a cycle is zero: 30 ps of excess with FB 40 ps early and 10 ps at no error give
    FB 20 ps early."""
    p = dataclasses.replace(synthetic(), pulse_error=[-40e-12, 0.0], excess_int=[30e-12, 10e-12],
                            excess_prop=[0.0, 0.0])
    e, _ = settled(p)
    assert e == pytest.approx(-20e-12, abs=0.5e-12)
    assert analysis.small_signal(p, 16)["static_error"] == pytest.approx(-20e-12, abs=1e-14)


@pytest.mark.parametrize("change", [dict(gain_int_up=0.0), dict(gain_prop_dn=-0.8),
                                    dict(gain_int_dn=float("nan")), dict(excess_int=[0.19e-9]),
                                    dict(excess_prop=[-0.3e-9]), dict(excess_int=[float("inf")]),
                                    dict(pulse_error=[0.0, 0.0], excess_int=[0, 0],
                                         excess_prop=[0, 0]),
                                    dict(pulse_error=[0.0, 1e-9])])
def test_params_refuse_garbled_pulse_figures(change):
    with pytest.raises(LoopError):
        dataclasses.replace(synthetic(), **change)


# the pulse fit

ERRORS = np.array([0.0, 0.1e-9, 0.4e-9, 1e-9, 2e-9, -0.2e-9, -1e-9, -2e-9, 20e-12])


def pump_charge(e, g_up=0.9, g_dn=0.8, width=-20e-12, i_up=10e-6, i_dn=9e-6, t_rst=0.18e-9):
    return (i_up * g_up * (t_rst + np.maximum(e, 0)) - i_dn * g_dn * (t_rst + np.maximum(-e, 0))
            + 0.5 * (i_up + i_dn) * width)


def test_pulse_fit_known_pump():
    g_up, g_dn, e, excess = blocks.pulse_fit(ERRORS, pump_charge(ERRORS), 10e-6, 9e-6, 0.18e-9)
    assert (g_up, g_dn) == (pytest.approx(0.9), pytest.approx(0.8))
    assert list(e) == sorted(ERRORS)
    assert excess == pytest.approx(np.full(ERRORS.size, -20e-12), abs=1e-16)


def test_pulse_fit_keeps_the_excess_of_short_pulses():
    """A pump 1.5 times as strong for its first 50 ps: long pulses give the DC gains, and the
    extra 25 ps of current stands as excess at every case."""
    q = pump_charge(ERRORS) + 10e-6 * 0.5 * 50e-12 - 9e-6 * 0.5 * 50e-12
    g_up, g_dn, _, excess = blocks.pulse_fit(ERRORS, q, 10e-6, 9e-6, 0.18e-9)
    assert (g_up, g_dn) == (pytest.approx(0.9), pytest.approx(0.8))
    assert excess == pytest.approx(np.full(ERRORS.size, -20e-12 + 0.5 * 50e-12 / 9.5), abs=1e-16)


def test_pulse_fit_tells_up_from_dn_in_either_order():
    swapped = pump_charge(ERRORS, g_up=0.8, g_dn=0.9, width=+20e-12)
    order = np.argsort(-ERRORS)
    a = blocks.pulse_fit(ERRORS, swapped, 10e-6, 9e-6, 0.18e-9)
    b = blocks.pulse_fit(ERRORS[order], swapped[order], 10e-6, 9e-6, 0.18e-9)
    assert a[:2] == pytest.approx(b[:2])
    assert a[3] == pytest.approx(b[3])
    assert (a[0], a[1]) == (pytest.approx(0.8), pytest.approx(0.9))


def test_pulse_fit_refuses_one_sided_or_garbled_cases():
    late = np.array([0.0, 0.1e-9, 0.2e-9, 1e-9, 2e-9, -1e-9])
    with pytest.raises(ms.MeasureError):
        blocks.pulse_fit(late, pump_charge(late), 10e-6, 9e-6, 0.18e-9)
    with pytest.raises(ms.MeasureError):
        blocks.pulse_fit(ERRORS, pump_charge(ERRORS)[:-1], 10e-6, 9e-6, 0.18e-9)
    bad = pump_charge(ERRORS)
    bad[2] = np.nan
    with pytest.raises(ms.MeasureError):
        blocks.pulse_fit(ERRORS, bad, 10e-6, 9e-6, 0.18e-9)
    with pytest.raises(ms.MeasureError):
        blocks.pulse_fit(ERRORS, pump_charge(ERRORS), 0.0, 9e-6, 0.18e-9)
    with pytest.raises(ms.MeasureError):
        blocks.pulse_fit(ERRORS, -pump_charge(ERRORS), 10e-6, 9e-6, 0.18e-9)


# charges and widths from waveforms

def pulse_run(cases, period=20e-9, dt=1e-12, t_rst=0.18e-9, i_up=10e-6, i_dn=8e-6, vdd=1.8):
    """REF and FB pulsing once a period (FB late by each case), UP and DN from an ideal PFD,
    and a pump current i_up while UP is high less i_dn while DN is high."""
    t = np.arange(0.0, (len(cases) + 3) * period, dt)
    waves = {name: np.zeros_like(t) for name in ("ref", "fb", "up", "dn")}
    starts = []
    for k, e in enumerate(cases):
        t0 = (k + 2) * period
        starts.append(t0)
        t_fb = t0 + e
        end = max(t0, t_fb) + t_rst
        for name, a, b in (("ref", t0, t0 + period / 2), ("fb", t_fb, t_fb + period / 2),
                           ("up", t0, end), ("dn", t_fb, end)):
            waves[name][(t >= a) & (t < b)] = vdd
    current = (i_up * waves["up"] - i_dn * waves["dn"]) / vdd
    return t, waves, current, starts


def test_pulse_charges_known_widths_and_charges():
    cases = [0.0, 0.3e-9, -0.2e-9]
    t, waves, current, starts = pulse_run(cases)
    r = blocks.pulse_charges(t, waves, current, 2 * current, starts, 20e-9, 1.8)
    assert r["error"] == pytest.approx(cases, abs=2e-12)
    assert r["up"] == pytest.approx([0.18e-9, 0.48e-9, 0.18e-9], abs=2e-12)
    assert r["dn"] == pytest.approx([0.18e-9, 0.18e-9, 0.38e-9], abs=2e-12)
    expected = [10e-6 * u - 8e-6 * d for u, d in zip(r["up"], r["dn"])]
    assert r["q_int"] == pytest.approx(expected, rel=0.01)
    assert r["q_prop"] == pytest.approx(2 * np.array(expected), rel=0.01)


def test_pulse_charges_refuse_a_missing_pulse_or_a_short_run():
    t, waves, current, starts = pulse_run([0.0, 0.2e-9])
    dead = dict(waves, dn=np.zeros_like(t))
    with pytest.raises(ms.MeasureError):
        blocks.pulse_charges(t, dead, current, current, starts, 20e-9, 1.8)
    cut = t < starts[-1] + 5e-9
    with pytest.raises(ms.MeasureError):
        blocks.pulse_charges(t[cut], {k: v[cut] for k, v in waves.items()}, current[cut],
                             current[cut], starts, 20e-9, 1.8)
