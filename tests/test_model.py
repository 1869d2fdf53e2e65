import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import blocks                                                    # noqa: E402
import measure as ms                                             # noqa: E402
from loop_params import synthetic                                # noqa: E402
from model import analysis, step                                 # noqa: E402
from model.loop import Loop, LoopError, Params, locked, lock_vc, search_band   # noqa: E402

T_REF = 20e-9
F = analysis.grid(50e6)


def td_bandwidth(p, n):
    h = analysis.response(p, n, cycles=500, settle=100)
    return analysis.bandwidth(F, analysis.transfer(h, F, p.f_ref))


def continuous_bandwidth(p, n):
    """The linear type-II loop: 2 zeta wn = kappa / T, wn^2 = ki / T^2."""
    s = analysis.small_signal(p, n)
    wn = math.sqrt(s["ki"]) / T_REF
    two_zeta_wn = s["kappa"] / T_REF
    w = 2j * np.pi * F
    return analysis.bandwidth(F, (two_zeta_wn * w + wn ** 2) / (w * w + two_zeta_wn * w + wn ** 2))


# the loop's small-signal response

def test_edge_by_edge_matches_its_z_domain_linearisation():
    p = synthetic()
    for n in (12, 20):
        bw, peak = td_bandwidth(p, n)
        bw_z, peak_z = analysis.bandwidth(F, analysis.closed_loop(p, n, F))
        assert bw == pytest.approx(bw_z, rel=0.01)
        assert peak == pytest.approx(peak_z, abs=0.05)


def test_bandwidth_against_the_linear_loop_formula():
    p = synthetic()
    bw, peak = td_bandwidth(p, 16)
    bw_c, peak_c = continuous_bandwidth(p, 16)
    assert bw == pytest.approx(bw_c, rel=0.12)
    assert peak == pytest.approx(peak_c, abs=0.3)
    s = analysis.small_signal(p, 16)
    assert s["kappa"] == pytest.approx(2e12 * 0.19 * p.i_sum(s["band"], s["vc"]) / 800e6, rel=1e-3)
    assert s["f_z"] == pytest.approx(125e-6 * (0.075 / 0.19) / 40e-12 / (2 * math.pi), rel=0.01)


def test_alpha_doubled_moves_the_bandwidth():
    bw, _ = td_bandwidth(synthetic(), 16)
    bw2, _ = td_bandwidth(synthetic(alpha=0.38), 16)
    assert 1.6 < bw2 / bw < 2.4


def test_first_correction_is_kappa_and_has_the_right_sign():
    """REF 1 ps late: FB follows, the first edge after the step by kappa of it."""
    p = synthetic()
    h = analysis.response(p, 16, cycles=300, settle=100)
    s = analysis.small_signal(p, 16)
    assert h[0] == pytest.approx(0.0, abs=1e-3)
    assert h[1] == pytest.approx(s["kappa"] + s["ki"] * (1 - 2 * 1e-9 / T_REF), rel=0.02)
    assert np.sum(h) == pytest.approx(1.0, abs=0.01)


def test_closed_loop_is_one_at_low_frequency():
    h = analysis.closed_loop(synthetic(), 16, np.array([1e3, 1e4]))
    assert np.abs(h) == pytest.approx([1.0, 1.0], abs=2e-3)


def test_bandwidth_reads_a_known_first_order_transfer():
    f0 = 2e6
    h = 1 / (1 + 1j * F / f0)
    bw, peak = analysis.bandwidth(F, h)
    assert bw == pytest.approx(f0, rel=1e-3)
    assert peak == pytest.approx(0.0, abs=1e-9)


def test_bandwidth_and_peaking_of_a_known_second_order_transfer():
    """wn^2 / (s^2 + 2 zeta wn s + wn^2) at zeta = 0.3: peaking 1 / (2 zeta sqrt(1 - zeta^2)),
    4.85 dB, and the half-power frequency of its closed form."""
    zeta, fn = 0.3, 2e6
    w = 2j * np.pi * F
    wn = 2 * np.pi * fn
    h = wn ** 2 / (w * w + 2 * zeta * wn * w + wn ** 2)
    bw, peak = analysis.bandwidth(F, h)
    x = 1 - 2 * zeta ** 2
    assert bw == pytest.approx(fn * math.sqrt(x + math.sqrt(x * x + 1)), rel=2e-3)
    assert peak == pytest.approx(4.85, abs=0.05)
    assert peak == pytest.approx(-20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2)), abs=0.01)


def test_bandwidth_refuses_garbled_input():
    with pytest.raises(ValueError):
        analysis.bandwidth(F, np.full(F.size, np.nan))
    with pytest.raises(ValueError):
        analysis.bandwidth(F[:-1], 1 / (1 + 1j * F / 2e6))
    with pytest.raises(ValueError):
        analysis.bandwidth(F, np.ones(F.size))


# the loop in time

def test_locked_loop_holds_its_frequency_and_phase():
    p = synthetic()
    loop = locked(p, 16)
    loop.advance(4e-6)
    t, e = blocks.phase_errors(loop.ref_rises, loop.fb_rises, T_REF)
    assert np.max(np.abs(e)) < 1e-15
    assert loop.frequency() == pytest.approx(800e6, rel=1e-9)


def test_phase_step_settles_with_the_right_sign():
    """FB 1 ns late at the start: UP pulses pull it in, the first a little already (the ring's
    lags are shorter than the pulse), and the loop ends where it started."""
    p = synthetic()
    band, vc = search_band(p, 16)
    t, e = step.run_step(p, 16, band, vc, 1e-9, t_stop=4e-6)
    assert 0.97e-9 < e[0] < 1e-9
    assert e[1] < e[0]
    assert abs(e[-1]) < 2e-12
    assert 0.05 < step.settle_us(t, e, t[0] + 4e-6) < 1.5


def test_step_from_a_slow_start_pulls_in_and_settles():
    """VC 10 mV low: the ring starts slow, FB falls further behind before the loop pulls it in,
    and the integral path carries the tail back to the lock point."""
    p = synthetic()
    band, vc = search_band(p, 12)
    t, e = step.run_step(p, 12, band, vc - 0.01, 1e-9, t_stop=4e-6)
    t0, e0 = step.run_step(p, 12, band, vc, 1e-9, t_stop=4e-6)
    assert np.all(e[1:10] > e0[1:10])
    assert abs(e[-1]) < 5e-12
    assert step.settle_us(t, e, t[0] + 4e-6) > step.settle_us(t0, e0, t0[0] + 4e-6)


@pytest.mark.parametrize("fast,band", [(1.04, 7), (1.06, 6)])
def test_search_band_keeps_the_last_trial_as_its_long_count_does(fast, band):
    """Band 7 runs at 809.8 MHz at VREF: 4 % fast it counts 67 of 64 cycles and is kept, 6 %
    fast it counts 68 and band 6 is left."""
    p = synthetic()
    p.f_ref = 809.8e6 / fast / 16
    chosen, vc = search_band(p, 16)
    assert chosen == band
    assert p.f_vc(chosen, vc) == pytest.approx(16 * p.f_ref, rel=1e-6)


def test_search_band_drops_a_short_trial_one_edge_fast():
    """Band 8 at 851.2 MHz against 800 MHz counts 17 of 16 cycles and is dropped."""
    band, vc = search_band(synthetic(), 16)
    assert band == 7
    assert vc < synthetic().vref


def test_search_band_steps_when_the_target_lies_outside_the_window():
    p = synthetic()
    p.vc_below, p.vc_above = -0.05, 0.05
    band, vc = search_band(p, 16)
    assert abs(vc - p.vref) <= 0.05
    assert band == 7


def test_lock_points_refused_away_from_the_cold_start():
    from model.loop import check_lock_points
    check_lock_points({12: 1, 16: 3}, {12: 1, 16: 3, 20: 5}, "bandwidth")
    with pytest.raises(LoopError, match="N = 16: band 2 against 3"):
        check_lock_points({12: 1, 16: 2}, {12: 1, 16: 3}, "bandwidth")
    with pytest.raises(LoopError):
        check_lock_points({18: 4}, {16: 3}, "the noise")
    with pytest.raises(LoopError):
        check_lock_points({}, {16: 3}, "the noise")


def test_lock_vc_out_of_reach_fails():
    with pytest.raises(LoopError):
        lock_vc(synthetic(), 0, 20)


def test_reference_loss_tri_states_in_order_and_drifts_with_the_leak():
    """10 nA out of 40 pF for 20 us is 5 mV; through gm and K_ico the ring slows by that."""
    p = synthetic(leak=10e-9)
    loss = analysis.reference_loss(p, 16, settle=200)
    trace = loss["trace"]
    assert 2 <= (loss["t_hold"] - loss["t_stop"]) * p.f_ref <= 4
    assert loss["f_hold"] < loss["f_lock"]
    dv = trace[-1, 2] - trace[0, 2]
    assert dv == pytest.approx(-10e-9 * 20e-6 / 40e-12, rel=0.01)
    t1 = loss["t_hold"] + 1e-6
    f1, v1 = np.interp(t1, trace[:, 0], trace[:, 1]), np.interp(t1, trace[:, 0], trace[:, 2])
    assert trace[-1, 1] - f1 == pytest.approx(2e12 * 125e-6 * (trace[-1, 2] - v1), rel=0.01)


def test_reference_loss_drift_follows_the_sign_of_the_leak():
    up = analysis.reference_loss(synthetic(leak=-10e-9), 16, settle=200)
    assert up["trace"][-1, 1] > up["f_hold"]


def test_event_interface_as_a_driver_sees_it():
    p = synthetic()
    p.t_bias = 200e-9
    loop = Loop(p, max_step=10e-9)
    seen = []
    seen += loop.set(0.0, bias_en=1, fast=1, preset=1, band=6, m_div=8, win_en=1)
    t = 0.0
    while t < 1e-6:
        t = loop.next_event()
        seen += loop.advance(t)
    bias_ok = [c for c in seen if c[1] == "bias_ok"]
    assert bias_ok and bias_ok[0][0] == pytest.approx(200e-9) and bias_ok[0][2] == 1
    assert abs(loop.vc - p.vref) < 1e-4
    assert not [c for c in seen if c[1] == "fb"]
    seen = loop.set(t, osc_stby_n=1, div_rst_n=1, preset=0, mon_en=1)
    while t < 2e-6:
        t = loop.next_event()
        seen += loop.advance(t)
    fb = [c[0] for c in seen if c[1] == "fb" and c[2] == 1]
    mon = [c[0] for c in seen if c[1] == "mon" and c[2] == 1]
    f = p.f_vc(6, p.vref)
    assert np.mean(np.diff(fb)) == pytest.approx(16 / f, rel=1e-6)
    assert np.mean(np.diff(mon)) == pytest.approx(16 / f, rel=1e-6)
    assert [c for c in seen if c[1] in ("up", "dn")]


def test_event_interface_flags_wide_pulses_and_vc_outside_its_window():
    p = synthetic()
    loop = locked(p, 16, phase_error=1e-9)
    changes = loop.advance(12e-9)
    upl = [c for c in changes if c[1] == "upl" and c[2] == 1]
    assert upl and upl[0][0] == pytest.approx(10e-9 + p.t_flag, abs=1e-15)
    loop = locked(p, 16, phase_error=0.0)
    assert not [c for c in loop.advance(1e-6) if c[1] in ("upl", "dnl")]
    loop = locked(p, 16)
    loop.set(1e-6, int_en=1, prop_en=0)
    loop.stop_ref(1e-6)
    changes = loop.advance(4e-6)
    below = [c for c in changes if c[1] == "below"]
    assert below and below[0][2] == 1
    assert loop.vc < p.vref + p.vc_below


def test_parked_ring_stops_fb_and_restarts():
    p = synthetic()
    loop = locked(p, 16)
    loop.advance(1e-6)
    loop.set(1e-6, osc_stby_n=0, prop_en=0, int_en=0)
    changes = loop.advance(2e-6)
    assert all(c[0] < 1.03e-6 for c in changes if c[1] == "fb")
    changes = loop.set(2e-6, osc_stby_n=1) + loop.advance(2.2e-6)
    assert [c for c in changes if c[1] == "fb"]


# the parameters

def test_params_refuse_garbled_tables():
    p = synthetic()
    with pytest.raises(LoopError):
        Params.from_json(p.to_json().replace('"c_i": 4e-11', '"c_i": -4e-11'))
    bad = synthetic()
    bad.ring_f[3] = bad.ring_f[3][::-1]
    with pytest.raises(LoopError):
        Params(**{k: getattr(bad, k) for k in p.__dataclass_fields__ if not k.startswith("_")})
    with pytest.raises(LoopError):
        Params(**{**{k: getattr(p, k) for k in p.__dataclass_fields__ if not k.startswith("_")},
                  "i_int": p.i_int[:, :-1]})


def test_params_round_trip():
    p = synthetic()
    q = Params.from_json(p.to_json())
    assert q.f_vc(7, 0.6) == pytest.approx(p.f_vc(7, 0.6))


# step comparison

def decay(tau=0.2e-6, amplitude=1e-9, offset=5e-12, stop=4e-6):
    t = np.arange(10e-9, stop, T_REF)
    return t, offset + amplitude * np.exp(-t / tau)


END = 10e-9 + 4e-6


def test_settle_us_known_decay():
    t, e = decay()
    expected = 0.2 * math.log(1e-9 / 0.1e-9) + 0.01
    assert step.settle_us(t, e, END) == pytest.approx(expected, abs=0.021)


def test_settle_us_sees_a_late_excursion_in_either_order():
    t, e = decay()
    late = e.copy()
    late[(t > 2.0e-6) & (t < 2.05e-6)] += 0.3e-9
    assert step.settle_us(t, late, END) == pytest.approx(2.04, abs=0.021)
    early = e.copy()
    early[(t > 0.1e-6) & (t < 0.15e-6)] -= 2e-9
    assert step.settle_us(t, early, END) == pytest.approx(step.settle_us(t, e, END), abs=1e-9)


def test_settle_us_refuses_truncated_or_unsettled_runs():
    t, e = decay()
    with pytest.raises(ms.MeasureError):
        step.settle_us(t[:30], e[:30], END)
    cut = t < 1.2e-6
    with pytest.raises(ms.MeasureError):
        step.settle_us(t[cut], e[cut], END)
    bad = e.copy()
    bad[-1] += 1e-9
    with pytest.raises(ms.MeasureError):
        step.settle_us(t, bad, END)
    with pytest.raises(ms.MeasureError):
        step.settle_us(t, np.where(t > 1e-6, np.nan, e), END)


def test_error_pct_known_cases():
    t, e = decay()
    span = (t[1], END)
    assert step.error_pct(t, e, t, e, *span) == pytest.approx(0.0)
    assert step.error_pct(t, e, t, 0 * e, *span) == pytest.approx(100.0)
    assert step.error_pct(t, e, t, 2 * e, *span) == pytest.approx(100.0)
    assert step.error_pct(t, e, t, -e, *span) == pytest.approx(200.0)
    assert step.error_pct(t, e, t + 1e-12, 0.9 * e, *span) == pytest.approx(10.0, rel=1e-6)


def test_error_pct_starts_at_the_span_given():
    t, e = decay()
    model = e.copy()
    model[0] += 1e-9
    assert step.error_pct(t, e, t, model, t[1], END) == pytest.approx(0.0)
    assert step.error_pct(t, e, t, model, t[0], END) > 10


@pytest.mark.parametrize("side", ["transistor", "model"])
def test_error_pct_refuses_a_cut_run_on_either_side(side):
    t, e = decay()
    cut = t < 1.2e-6
    runs = [(t, e), (t[cut], e[cut])]
    if side == "transistor":
        runs.reverse()
    with pytest.raises(ms.MeasureError, match=side):
        step.error_pct(*runs[0], *runs[1], t[1], END)


@pytest.mark.parametrize("side", ["transistor", "model"])
def test_error_pct_refuses_an_unpaired_edge_on_either_side(side):
    t, e = decay()
    gap = np.ones(t.size, bool)
    gap[100] = False
    runs = [(t, e), (t[gap], e[gap])]
    if side == "model":
        runs.reverse()
    with pytest.raises(ms.MeasureError, match=f"{side} edge"):
        step.error_pct(*runs[0], *runs[1], t[1], END)


def test_error_pct_refuses_garbled_input():
    t, e = decay()
    with pytest.raises(ms.MeasureError):
        step.error_pct(t, e[:-1], t, e, t[1], END)
    with pytest.raises(ms.MeasureError):
        step.error_pct(t, 0 * e, t, e, t[1], END)
    with pytest.raises(ms.MeasureError):
        step.error_pct(t, np.where(t > 1e-6, np.nan, e), t, e, t[1], END)


# phase error of a transistor run

def square(period, delay, tstop, dt=5e-12, vdd=1.8):
    t = np.arange(0.0, tstop, dt)
    ph = ((t - delay) % period) / period
    return t, vdd * ((ph < 0.5) & (t >= delay))


@pytest.mark.parametrize("lag", [1.3e-9, -0.7e-9])
def test_run_phase_errors_known_lag_either_sign(lag):
    t, ref = square(T_REF, 5e-9, 400e-9)
    _, fb = square(T_REF, 5e-9 + lag, 400e-9)
    times, err, periods = blocks.run_phase_errors(t, ref, fb, 0.9, T_REF)
    assert err == pytest.approx(np.full(err.size, lag), abs=6e-12)
    assert periods == pytest.approx(np.full(periods.size, T_REF), abs=1e-11)
    assert times[0] == pytest.approx(5e-9, abs=6e-12)


def test_run_phase_errors_refuses_a_dead_fb():
    t, ref = square(T_REF, 5e-9, 400e-9)
    with pytest.raises(ms.MeasureError):
        blocks.run_phase_errors(t, ref, np.zeros_like(ref), 0.9, T_REF)


# the ring's fit from its edges

def two_lag_edges(f_set, steps, tau, t_end, f_start):
    """Rising edges of a ring whose frequency follows plateaus through two equal lags."""
    dt = 1e-12
    t = np.arange(0, t_end, dt)
    u = np.full(t.size, f_set[0])
    for k, s in enumerate(steps):
        u[t >= s] = f_set[k + 1]
    x1 = x2 = f_start
    f = np.empty(t.size)
    for i in range(t.size):
        x1 += (u[i] - x1) * dt / tau
        x2 += (x1 - x2) * dt / tau
        f[i] = x2
    theta = np.cumsum(f) * dt
    k = np.arange(1, int(theta[-1]))
    return np.interp(k, theta, t)


def test_ring_fit_recovers_plateaus_and_lag():
    f_set = [900e6, 920e6, 1020e6, 800e6]
    steps = [9e-9, 17e-9, 25e-9]
    edges = two_lag_edges(f_set, steps, 1e-9, 41e-9, 950e6)
    fit = blocks.ring_fit(edges, steps, ["i"] * 3, 2.5e-9, 41e-9)
    assert fit["f"] == pytest.approx(f_set, rel=5e-4)
    assert fit["tau_i"] == pytest.approx(1e-9, rel=0.05)


def test_ring_fit_with_given_lags_reads_a_plateau_from_its_release():
    edges = two_lag_edges([950e6], [], 1e-9, 13e-9, 1100e6)
    edges = edges[edges > 1e-9]
    fit = blocks.ring_fit(edges, [], [], edges[1] - 1e-12, 13e-9, lags=(1e-9, 2e-9))
    assert fit["f"][0] == pytest.approx(950e6, rel=2e-4)
    assert (fit["tau_i"], fit["tau_v"]) == (1e-9, 2e-9)


def test_ring_fit_refuses_too_few_edges():
    with pytest.raises(ms.MeasureError):
        blocks.ring_fit(np.array([3e-9, 4e-9, 5e-9]), [9e-9], ["i"], 2.5e-9, 17e-9)


# the PFD's widths

def pulses(cases, t_rst, t_flag, spacing=5e-9, dt=1e-12, vdd=1.8):
    t = np.arange(0, (len(cases) + 1) * spacing, dt)
    waves = {k: np.zeros(t.size) for k in ("up", "dn", "upl", "dnl")}
    for k, (lead_ref, lead_fb) in enumerate(cases):
        t0 = (k + 1) * spacing
        end = t0 + t_rst
        for name, lead in (("up", lead_ref), ("dn", lead_fb)):
            start = t0 - lead
            on = (t >= start) & (t < end)
            waves[name][on] = vdd
            if end - start > t_flag:
                waves[name + "l"][(t >= start + t_flag) & (t < end)] = vdd
    return t, waves


@pytest.mark.parametrize("flags", [True, False])
def test_pfd_widths_known_reset_and_flag(flags):
    cases = [(0.0, 0.0), (0.3e-9, 0.0), (0.45e-9, 0.0), (0.6e-9, 0.0), (0.0, 0.3e-9),
             (0.0, 0.45e-9), (0.0, 0.6e-9)]
    t, w = pulses(cases, 0.19e-9, 0.5e-9)
    r = blocks.pfd_widths(t, w, cases, 5e-9, 5e-9, 1.8, flags)
    assert r["t_rst"] == pytest.approx(0.19e-9, abs=2e-12)
    assert r["widths"]["up"][3] == pytest.approx(0.79e-9, abs=2e-12)
    assert r["widths"]["dn"][6] == pytest.approx(0.79e-9, abs=2e-12)
    if flags:
        assert 0.49e-9 < r["t_flag"] < 0.64e-9
    else:
        assert r["t_flag"] is None


def test_pfd_widths_refuse_a_missing_pulse():
    cases = [(0.0, 0.0), (0.3e-9, 0.0)]
    t, w = pulses(cases, 0.19e-9, 0.5e-9)
    w["dn"][:] = 0
    with pytest.raises(ms.MeasureError):
        blocks.pfd_widths(t, w, cases, 5e-9, 5e-9, 1.8, False)


# the blocks' small helpers

def test_master_ratio_known_and_refusing_a_flat_sweep():
    rep = [np.linspace(4e-6, 6e-6, 7), np.linspace(14e-6, 16e-6, 7)]
    ext = [25 * r - 80e-6 for r in rep]
    assert blocks.master_ratio(rep, ext) == pytest.approx(25.0)
    with pytest.raises(ms.MeasureError):
        blocks.master_ratio([np.full(7, 5e-6)], [np.linspace(0, 1e-6, 7)])
    with pytest.raises(ms.MeasureError):
        blocks.master_ratio(rep, [25 * rep[0], 25 * rep[1][:-1]])
    with pytest.raises(ms.MeasureError):
        blocks.master_ratio(rep, [-x for x in ext])


class Netlist:
    def __init__(self, text):
        self.text = text

    def cells(self, names):
        return self.text


@pytest.mark.parametrize("ports", ["VDD VSS REF FB UP DN", "VDD VSS REF FB UP DN\n+ UPL DNL"])
def test_port_list_reads_the_subckt_line(ports):
    sim = Netlist(f".subckt pfd {ports}\nXM1 A B C D sky130_fd_pr__nfet_01v8\n.ends\n")
    assert blocks.port_list(sim, "pfd") == ports.replace("\n+", "").split()


def test_port_list_refuses_a_missing_cell():
    with pytest.raises(blocks.SimError):
        blocks.port_list(Netlist(".subckt osc VDD VSS\n.ends\n"), "pfd")


def test_tables_along_bands_are_linear_between_the_sweeps():
    from model import fit
    rows = fit._along_bands([[0.0, 1.0], [8.0, 2.0], [15.0, 3.0]])
    assert rows.shape == (16, 2)
    assert rows[4] == pytest.approx([4.0, 1.5])
    assert rows[12] == pytest.approx([12.0, 1.0 + 1 + 4 / 7])


def test_divider_reset_and_bias_loss_are_reported():
    p = synthetic()
    loop = locked(p, 16)
    changes = loop.advance(1e-6)
    while loop.out["fb"] == 0:
        changes = loop.advance(loop.next_event())
    changes = loop.set(loop.t, div_rst_n=0)
    assert (loop.t, "fb", 0) in changes
    changes = loop.set(loop.t + 1e-9, bias_en=0) + loop.advance(loop.t + 1e-6)
    assert ("bias_ok", 0) in [(c[1], c[2]) for c in changes]
    assert not [c for c in changes if c[1] == "fb"]


def test_master_unit_is_read_from_the_osc_netlist():
    sim = Netlist(".subckt osc VDD VSS ISUM NCTL\nXM7 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2\n"
                  "XM0 ISUM ISUM VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1\n+ mult=25 m=25\n"
                  ".ends\n")
    assert blocks.master_unit(sim) == "sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1"
    with pytest.raises(blocks.SimError):
        blocks.master_unit(Netlist(".subckt osc VDD VSS ISUM\nXM7 NB NB VSS VSS x L=1 W=2\n.ends\n"))


def write_ascii_raw(path, t, vectors, points=None):
    names = ["time"] + list(vectors)
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or t.size}", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'time' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    lines.append("Values:")
    for i in range(t.size):
        lines.append(f" {i}\t{t[i]:.12e}")
        lines += [f"\t{vectors[n][i]:.6e}" for n in vectors]
    path.write_text("\n".join(lines) + "\n")


def test_raw_phase_errors_reads_a_run_and_refuses_a_truncated_one(tmp_path):
    t, ref = square(T_REF, 5e-9, 200e-9, dt=20e-12)
    _, fb = square(T_REF, 5.5e-9, 200e-9, dt=20e-12)
    write_ascii_raw(tmp_path / "run.raw", t, {"v(ref)": ref, "v(fb)": fb})
    _, err, _ = blocks.raw_phase_errors(tmp_path / "run.raw", 0.9, T_REF)
    assert err == pytest.approx(np.full(err.size, 0.5e-9), abs=21e-12)
    write_ascii_raw(tmp_path / "cut.raw", t, {"v(ref)": ref, "v(fb)": fb}, points=t.size + 10)
    with pytest.raises(ms.MeasureError):
        blocks.raw_phase_errors(tmp_path / "cut.raw", 0.9, T_REF)
    with pytest.raises(ms.MeasureError):
        blocks.raw_phase_errors(tmp_path / "run.raw", 0.9, T_REF, fb="v(xana.fb)")
