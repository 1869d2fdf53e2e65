import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

from loop_params import synthetic                               # noqa: E402
from model.loop import Loop, LoopError, Params, locked           # noqa: E402

T_REF = 20e-9


def free_running(p, band=5, vc_offset=0.0, **disturbances):
    """The ring running at `band` with both pumps off, VC held at VREF + vc_offset."""
    loop = locked(p, 16, band=band, vc=p.vref + vc_offset)
    loop.set(0.0, prop_en=0, int_en=0)
    for name, value in disturbances.items():
        setattr(loop, name, value)
    return loop


def fb_rises(loop, t_end):
    loop.advance(t_end)
    return np.array(loop.fb_rises)


# the ring's frequency: ring_scale * f_ring + f_offset, the offset moving at f_drift

@pytest.mark.parametrize("offset", [+20e6, -20e6])
def test_offset_and_scale_move_the_ring_by_their_own_amount(offset):
    p = synthetic()
    f0 = p.f_vc(5, p.vref)
    rises = fb_rises(free_running(p, ring_scale=1.1, f_offset=offset), 2e-6)
    assert np.mean(np.diff(rises[2:])) == pytest.approx(16 / (1.1 * f0 + offset), rel=1e-9)


@pytest.mark.parametrize("rate", [+2e12, -2e12])
def test_drift_integrates_to_the_ring_phase(rate):
    p = synthetic()
    f0 = p.f_vc(5, p.vref)
    loop = free_running(p, f_drift=rate)
    theta0, t0 = loop.theta, loop.t
    loop.advance(3e-6)
    cycles = f0 * (3e-6 - t0) + 0.5 * rate * (3e-6 - t0) ** 2
    assert loop.theta - theta0 == pytest.approx(cycles, rel=1e-9)
    assert loop.frequency() == pytest.approx(f0 + rate * (3e-6 - t0), rel=1e-9)


# VC: the extra leak, and the pumps' scale

@pytest.mark.parametrize("extra", [+50e-9, -50e-9])
def test_extra_leak_leaves_vc_at_its_own_rate(extra):
    p = synthetic()
    loop = free_running(p, extra_leak=extra)
    v0 = loop.vc
    loop.advance(2e-6)
    assert loop.vc - v0 == pytest.approx(-extra * 2e-6 / p.c_i, rel=1e-6)


@pytest.mark.parametrize("scale", [0.0, 0.5, 2.0])
def test_pump_scale_multiplies_both_pumps(scale):
    p = synthetic()
    loop = locked(p, 16)
    base = loop.i_nctl * 0.075
    loop.out["up"] = 1
    loop.pump_scale = scale
    assert loop.i_int_pump() == pytest.approx(scale * base, rel=1e-12)
    assert loop.i_prop() == pytest.approx(scale * loop.i_nctl * 0.19, rel=1e-12)


# the dividers' phase

@pytest.mark.parametrize("delay", [3e-9, 9e-9, 15e-9])
def test_jump_fb_places_the_next_rising_edge(delay):
    p = synthetic()
    loop = free_running(p)
    while loop.out["fb"] == 0:
        loop.advance(loop.next_event())
    loop.advance(loop.t + 2e-9)
    t0 = loop.t
    loop.jump_fb(delay)
    assert loop.out["fb"] == int(delay >= 10e-9)
    loop.advance(t0 + 25e-9)
    rises = [t for t in loop.fb_rises if t > t0]
    assert rises[0] == pytest.approx(t0 + delay, abs=1e-13)


def test_jump_fb_refuses_a_stopped_divider():
    loop = Loop(synthetic())
    with pytest.raises(LoopError):
        loop.jump_fb(5e-9)


# a ring measured dead

def test_dead_band_stops_the_ring_and_its_neighbours_run():
    p = dataclasses.replace(synthetic(), ring_dead=[b == 5 for b in range(16)])
    assert p.f_ring(5, 300e-6) == 0.0 and p.k_ico(5, 300e-6) == 0.0
    assert p.f_ring(6, 300e-6) > 0
    loop = free_running(p, band=6)
    loop.set(0.0, band=5)
    assert fb_rises(loop, 1e-6).size <= 1
    loop.set(1e-6, band=6)
    assert fb_rises(loop, 2e-6).size > 40
    q = Params.from_json(p.to_json())
    assert q.ring_dead == p.ring_dead


def test_dead_bands_need_no_ring_table_and_a_garbled_list_fails():
    p = synthetic()
    fields = {k: getattr(p, k) for k in p.__dataclass_fields__ if not k.startswith("_")}
    ring_f = list(p.ring_f)
    ring_f[3] = np.zeros_like(ring_f[3])
    Params(**{**fields, "ring_f": ring_f, "ring_dead": [b == 3 for b in range(16)]})
    with pytest.raises(LoopError):
        Params(**{**fields, "ring_f": ring_f})
    with pytest.raises(LoopError):
        Params(**{**fields, "ring_dead": [False] * 15})


# start-up: BIAS_OK, the hold's preset, the band DAC

def test_preset_settles_vc_with_its_lag():
    p = dataclasses.replace(synthetic(), tau_preset=140e-9)
    loop = Loop(p, max_step=10e-9)
    loop.set(0.0, bias_en=1, preset=1)
    loop.advance(140e-9)
    assert loop.vc == pytest.approx(p.vref * (1 - math.exp(-1)), rel=1e-9)


@pytest.mark.parametrize("step", [(7, 8), (8, 7)])
def test_dac_follows_a_band_step_with_its_lag(step):
    p = dataclasses.replace(synthetic(), tau_dac=60e-9)
    loop = Loop(p, max_step=10e-9)
    loop.set(0.0, bias_en=1, band=step[0])
    loop.advance(2e-6)
    loop.set(2e-6, band=step[1])
    loop.advance(2e-6 + 60e-9)
    a, b = p.i_dac[step[0]], p.i_dac[step[1]]
    assert loop.i_dac == pytest.approx(b + (a - b) * math.exp(-1), rel=1e-9)


def test_bias_ok_after_t_bias_and_never_when_it_never_starts():
    for t_bias in (0.47e-6, math.inf):
        loop = Loop(dataclasses.replace(synthetic(), t_bias=t_bias), max_step=50e-9)
        loop.set(0.0, bias_en=1)
        seen = [c for c in loop.advance(2e-6) if c[1] == "bias_ok"]
        assert seen == ([(pytest.approx(0.47e-6), "bias_ok", 1)] if t_bias < 1 else [])


def test_start_up_parameters_refuse_garbled_values():
    p = synthetic()
    for name, value in (("t_bias", float("nan")), ("t_bias", -1e-9), ("tau_preset", 0.0),
                        ("tau_dac", -1e-9)):
        with pytest.raises(LoopError):
            dataclasses.replace(p, **{name: value})
