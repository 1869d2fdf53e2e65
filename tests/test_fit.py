from types import SimpleNamespace

import numpy as np
import pytest

import blocks
from model import fit
from model.loop import Loop, search_band


def f_linear(i):
    return 520e6 + 2e12 * (i - 135e-6)


def fake_blocks(monkeypatch, dead=(), ring_error=None):
    """fit's block runs replaced by a linear loop: vi 50 uA + 125 uA/V, 20.7 uA a band, 25
    master units, the ring at 2 MHz/uA; the bands in `dead` do not oscillate."""
    offsets = fit.OFFSETS
    i_int = 50e-6 + 125e-6 * offsets

    def currents(sim, bands, offs):
        sweeps = {}
        for b in bands:
            i_sum = 85e-6 + 20.7e-6 * b + i_int
            sweeps[b] = dict(i_sum=i_sum, i_int=i_int, i_prop_up=0.19 * i_sum,
                             i_prop_dn=0.19 * i_sum, i_int_up=0.075 * i_sum,
                             i_int_dn=0.075 * i_sum, leak=np.zeros(offsets.size))
        return dict(vref=0.55, bias_ok=1.8, master_units=25.0, offsets=offsets, sweeps=sweeps,
                    nctl_corner_hz=np.full(len(bands), 0.35e6), c_i=40e-12)

    def ring(sim, plan):
        if ring_error:
            raise ring_error
        out = {}
        for b, plateaus in plan.items():
            i0 = 85e-6 + 20.7e-6 * b + 50e-6
            if b in dead:
                out[b] = dict(f=np.zeros(len(plateaus)), tau_i=None, tau_v=None,
                              rms_cycles=None, i_rep=i0 / 25, dead=True)
                continue
            f = [f_linear(i0 + 125e-6 * dv + di) for dv, di in plateaus]
            out[b] = dict(f=np.array(f), tau_i=1e-9 + 0.01e-9 * b, tau_v=1e-9, rms_cycles=0.01,
                          i_rep=i0 / 25, dead=False)
        return out

    def pump_pulses(sim, band, dv, n):
        """Pumps whose pulses deliver 0.9 of the DC current on UP and 0.8 on DN, and 20 ps
        more of DN at every reset, on a PFD with a 0.19 ns reset."""
        i_sum = 85e-6 + 20.7e-6 * band + 50e-6 + 125e-6 * dv
        e = np.array(blocks.PULSE_ERRORS)
        up, dn = 0.19e-9 + np.maximum(e, 0), 0.19e-9 + np.maximum(-e, 0)
        charge = {name: i_sum * ratio * (0.9 * up - 0.8 * dn - 20e-12)
                  for name, ratio in (("q_int", 0.075), ("q_prop", 0.19))}
        return dict(error=e, up=up, dn=dn, **charge)

    monkeypatch.setattr(blocks, "currents", currents)
    monkeypatch.setattr(blocks, "pump_pulses", pump_pulses)
    monkeypatch.setattr(blocks, "ring", ring)
    monkeypatch.setattr(blocks, "pfd", lambda sim: dict(t_rst=0.19e-9, t_flag=0.44e-9))
    monkeypatch.setattr(blocks, "startup", lambda sim: dict(t_bias=0.47e-6, tau_preset=140e-9,
                                                           tau_dac=60e-9, steps=[]))
    monkeypatch.setattr(blocks, "window", lambda sim: (-0.153, 0.150))


SIM = SimpleNamespace(vdd=1.8, corner="tt")


def test_fit_takes_the_start_up_figures_and_the_ring(monkeypatch):
    fake_blocks(monkeypatch)
    p, record = fit.fit(SIM)
    assert (p.t_bias, p.tau_preset, p.tau_dac) == (0.47e-6, 140e-9, 60e-9)
    assert (p.vc_below, p.vc_above) == (-0.153, 0.150)
    assert p.f_vc(5, 0.55) == pytest.approx(f_linear(85e-6 + 20.7e-6 * 5 + 50e-6), rel=1e-6)
    assert not any(p.ring_dead) and record["dead_bands"] == []


def test_fit_records_dead_bands_as_measured(monkeypatch):
    fake_blocks(monkeypatch, dead=(3, 15))
    p, record = fit.fit(SIM)
    assert record["dead_bands"] == [3, 15]
    assert p.ring_dead[3] and p.ring_dead[15] and not p.ring_dead[4]
    assert p.tau_ring[3] in (p.tau_ring[2], p.tau_ring[4]) and p.tau_ring[15] == p.tau_ring[14]
    assert p.f_vc(15, 0.55) == 0.0


def test_fit_of_a_ring_that_never_runs_gives_a_stopped_loop(monkeypatch):
    fake_blocks(monkeypatch, dead=range(16))
    p, record = fit.fit(SIM)
    assert all(p.ring_dead) and record["vc_check_pct"] is None
    loop = Loop(p, max_step=50e-9)
    loop.set(0.0, bias_en=1, band=8, m_div=8)
    loop.advance(1e-6)
    changes = loop.set(1e-6, osc_stby_n=1, div_rst_n=1, mon_en=1) + loop.advance(3e-6)
    assert not [c for c in changes if c[1] in ("fb", "mon")]


def test_fit_records_a_band_dac_that_did_not_settle(monkeypatch):
    fake_blocks(monkeypatch)
    monkeypatch.setattr(blocks, "startup", lambda sim: dict(t_bias=0.47e-6, tau_preset=140e-9,
                                                           tau_dac=None, steps=[]))
    p, record = fit.fit(SIM)
    assert record["unmeasured"] == ["tau_dac"]
    fake_blocks(monkeypatch)
    assert fit.fit(SIM)[1]["unmeasured"] == []


def test_fit_fails_when_a_ring_run_fails(monkeypatch):
    fake_blocks(monkeypatch, ring_error=blocks.SimError("ngspice failed"))
    with pytest.raises(blocks.SimError):
        fit.fit(SIM)


def test_fit_takes_the_pumps_pulse_gains_and_widths(monkeypatch):
    fake_blocks(monkeypatch)
    p, record = fit.fit(SIM)
    for pump in ("int", "prop"):
        assert getattr(p, f"gain_{pump}_up") == pytest.approx(0.9, rel=1e-6)
        assert getattr(p, f"gain_{pump}_dn") == pytest.approx(0.8, rel=1e-6)
        assert getattr(p, f"excess_{pump}") == pytest.approx(-20e-12, abs=1e-16)
    assert list(p.pulse_error) == sorted(blocks.PULSE_ERRORS)
    band, vc = search_band(p, 16)
    assert (record["pulses"]["band"], record["pulses"]["vc"]) == (band, pytest.approx(vc))
