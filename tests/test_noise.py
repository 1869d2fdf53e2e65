import numpy as np
import pytest

import measure as ms
from model import noise as nz

F_OUT, N = 800e6, 16


def power_law(a, exponent=-2.0, freq=nz.FREQ):
    return dict(freq=freq, sources={"only": a * freq ** exponent})


def no_loop(f):
    return 0.0


def test_one_over_f2_integral_known():
    """L = A/f^2 with no loop integrates to 2 A (1/f_lo - 1/f_hi) rad^2."""
    a = 1e-2
    sigma = np.sqrt(2 * a * (1 / 1e4 - 1 / 25e6)) / (2 * np.pi * F_OUT)
    got = nz.jitter(power_law(a), no_loop, F_OUT, N)["jitter"]
    assert got == pytest.approx(sigma, rel=1e-4)


def test_factor_of_two_in_density_or_carrier_shows():
    base = nz.jitter(power_law(1e-2), no_loop, F_OUT, N)["jitter"]
    double = nz.jitter(power_law(2e-2), no_loop, F_OUT, N)["jitter"]
    faster = nz.jitter(power_law(1e-2), no_loop, 2 * F_OUT, N)["jitter"]
    assert double / base == pytest.approx(np.sqrt(2), rel=1e-4)
    assert faster / base == pytest.approx(0.5, rel=1e-4)


def test_first_order_loop_known():
    """With h = 1/(1 + j f/fc), |1 - h|^2 = f^2/(f^2 + fc^2): 2A/fc (atan(f_hi/fc) - atan(f_lo/fc))."""
    a, fc = 1e-2, 2e6
    sigma_phi2 = 2 * a / fc * (np.arctan(25e6 / fc) - np.arctan(1e4 / fc))
    got = nz.jitter(power_law(a), lambda f: 1 / (1 + 1j * f / fc), F_OUT, N)["jitter"]
    assert got == pytest.approx(np.sqrt(sigma_phi2) / (2 * np.pi * F_OUT), rel=1e-3)


def test_white_phase_noise_known():
    l0 = 1e-14
    got = nz.jitter(power_law(l0, 0.0), no_loop, F_OUT, N)["jitter"]
    assert got == pytest.approx(np.sqrt(2 * l0 * (25e6 - 1e4)) / (2 * np.pi * F_OUT), rel=1e-4)


def test_shares_and_sources_add_in_power():
    noise = dict(freq=nz.FREQ, sources={"a": 1e-2 * nz.FREQ ** -2.0, "b": 3e-2 * nz.FREQ ** -2.0})
    j = nz.jitter(noise, no_loop, F_OUT, N)
    assert j["share"]["a"] == pytest.approx(0.25, rel=1e-6)
    assert j["share"]["b"] == pytest.approx(0.75, rel=1e-6)
    assert j["jitter"] == pytest.approx(np.hypot(j["sources"]["a"], j["sources"]["b"]), rel=1e-9)


def test_second_order_stand_in_has_its_bandwidth():
    for bw in (1e6, 2e6, 5e6):
        h = nz.second_order(bw)
        assert abs(h(bw)) == pytest.approx(1 / np.sqrt(2), rel=1e-9)
        assert abs(h(bw / 1e3)) == pytest.approx(1.0, abs=1e-3)
        assert abs(h(bw * 1e3)) < 1e-2


def test_loop_suppresses_in_band_noise():
    flicker = power_law(1e-2, -3.0)
    open_loop = nz.jitter(flicker, no_loop, F_OUT, N)["jitter"]
    closed = nz.jitter(flicker, nz.second_order(2e6), F_OUT, N)["jitter"]
    assert closed < open_loop / 10


@pytest.mark.parametrize("noise", [
    dict(freq=nz.FREQ, sources={}),
    dict(freq=nz.FREQ, sources={"a": (1e-2 * nz.FREQ ** -2.0)[:-3]}),
    dict(freq=nz.FREQ[:-8], sources={"a": (1e-2 * nz.FREQ ** -2.0)[:-8]}),
    dict(freq=nz.FREQ, sources={"a": np.where(nz.FREQ > 1e6, np.nan, 1e-2 * nz.FREQ ** -2.0)}),
    dict(freq=nz.FREQ, sources={"a": -1e-2 * nz.FREQ ** -2.0}),
])
def test_missing_truncated_or_garbled_noise_fails(noise):
    with pytest.raises(ValueError):
        nz.jitter(noise, no_loop, F_OUT, N)


def test_band_above_half_the_reference_fails():
    with pytest.raises(ValueError):
        nz.jitter(power_law(1e-2), no_loop, F_OUT, N, f_hi=30e6)


def edge_train(period, n, kicks, recovery=0.5):
    """Rising edges of a ring that each kick (time, node, charge, delay) shifts by `delay`.

    The first edge after a kick carries only `recovery` of its shift, as an amplitude transient would.
    """
    edges = np.arange(n) * period + 0.3 * period
    shifted = edges.copy()
    for t, _, _, delay in kicks:
        after = np.nonzero(edges > t)[0]
        shifted[after] += delay
        shifted[after[0]] -= (1 - recovery) * delay
    return edges, shifted


def test_kick_response_recovers_known_shifts_and_phases():
    period = 1.2e-9
    spec = [(10.1, 0, 2e-15, 3e-12), (12.55, 1, 2e-15, -1.5e-12), (15.9, 2, 1e-15, 0.7e-12),
            (18.6, 0, 2e-15, -2.2e-12)]
    kicks = [(c * period, node, q, d) for c, node, q, d in spec]
    ref, kicked = edge_train(period, 30, kicks)
    r = nz.kick_response(ref, kicked, [k[:3] for k in kicks], period)
    earlier = np.cumsum([0] + [d for *_, d in spec[:-1]])
    assert r["phase"] == pytest.approx([(c - 0.3) % 1 - e / period for (c, *_), e in zip(spec, earlier)],
                                       abs=1e-9)
    assert r["dphi"] == pytest.approx([-2 * np.pi * d / period for *_, d in spec], rel=1e-9)
    assert list(r["node"]) == [0, 1, 2, 0]
    assert r["dphi"][0] < 0 < r["dphi"][1]


def test_kick_response_refuses_a_truncated_run():
    period = 1.2e-9
    kicks = [(10.1 * period, 0, 2e-15, 1e-12), (12.5 * period, 1, 2e-15, 1e-12)]
    ref, kicked = edge_train(period, 30, kicks)
    with pytest.raises(ms.MeasureError):
        nz.kick_response(ref, kicked[:14], [k[:3] for k in kicks], period)
    with pytest.raises(ms.MeasureError):
        nz.kick_response(ref[:12], kicked, [k[:3] for k in kicks], period)


def test_kick_response_refuses_unrelated_runs_and_close_kicks():
    period = 1.2e-9
    kicks = [(10.1 * period, 0, 2e-15, 1e-12), (12.5 * period, 1, 2e-15, 1e-12)]
    ref, kicked = edge_train(period, 30, kicks)
    with pytest.raises(ms.MeasureError):
        nz.kick_response(ref, kicked + period / 2, [k[:3] for k in kicks], period)
    with pytest.raises(ms.MeasureError):
        nz.kick_response(ref, kicked, [(10.1 * period, 0, 2e-15), (10.9 * period, 1, 2e-15)], period)
    with pytest.raises(ms.MeasureError):
        nz.kick_response(ref, kicked, [], period)


def test_ring_phase_noise_white_and_flicker_known():
    freq = np.array([1e5, 1e6])
    phases = np.arange(16) / 16
    w = 2 * np.pi * freq
    flat = np.full(16, 3e11)
    white = np.full(16, 4e-23)
    flicker = np.outer(np.full(16, 1.0), 1e-17 / freq)
    assert nz.ring_phase_noise(freq, flat, white, 0 * flicker) == pytest.approx(
        3e11 ** 2 * 4e-23 / (2 * w ** 2), rel=1e-9)
    assert nz.ring_phase_noise(freq, flat, 0 * white, flicker) == pytest.approx(
        3e11 ** 2 * 1e-17 / freq / (2 * w ** 2), rel=1e-9)
    odd = 3e11 * np.sin(2 * np.pi * phases)
    assert np.all(nz.ring_phase_noise(freq, odd, 0 * white, flicker) < 1e-12 * nz.ring_phase_noise(
        freq, flat, 0 * white, flicker))
    assert nz.ring_phase_noise(freq, odd, white, 0 * flicker) == pytest.approx(
        0.5 * 3e11 ** 2 * 4e-23 / (2 * w ** 2), rel=1e-9)


def test_fm_noise_of_a_white_frequency_noise():
    assert nz.fm_phase_noise(1e6, 2e4) == pytest.approx(1e-8)


RING = """.subckt osc VDD VSS ISUM STBY_N CK
m0 ISUM ISUM VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4
m1 PB ISUM VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4
m2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
m3 NB PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4
m4 NB NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=4
xp1 P1 PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2
xa1 A C P1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
xn1 A C N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
xq1 N1 NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1
xp2 P2 PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2
xa2 B A P2 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
xn2 B A N2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
xq2 N2 NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1
xk2 B PARK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
xpk PARK STBY_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
xnk PARK STBY_N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
xp3 P3 PB VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2
xa3 C B P3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
xn3 C B N3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
xq3 N3 NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=1
xb1 CKB B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
xb2 CKB B VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
xb3 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1
xb4 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2
c1 A VSS 20f
xr1 NCTL ISUM VSS sky130_fd_pr__res_xhigh_po_0p35 L=50
.ends
"""


def test_ring_topology_finds_the_ring_its_stages_and_bias_nodes():
    topo = nz.ring_topology(RING)
    assert topo["ring"] in (["a", "b", "c"], ["b", "c", "a"], ["c", "a", "b"])
    assert topo["stage"]["xq1"] == "a" and topo["stage"]["xk2"] == "b" and topo["stage"]["xp3"] == "c"
    assert "m1" not in topo["stage"] and "xb1" not in topo["stage"]
    assert topo["candidates"] == ["nb", "park", "pb"]
    assert topo["probe"].splitlines()[0] == ".subckt osc_probe vdd vss isum stby_n ck a b c nb park pb"


def test_ring_topology_refuses_a_cell_without_a_ring():
    no_ring = RING.replace("xa3 C B P3", "xa3 C VDD P3").replace("xn3 C B N3", "xn3 C VDD N3")
    with pytest.raises(nz.NoiseError):
        nz.ring_topology(no_ring)
    with pytest.raises(nz.NoiseError):
        nz.ring_topology("")


def write_noise_raw(path, freq, columns):
    lines = ["Title: test", "Date: none", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(columns) + 1}", f"No. Points: {len(freq)}",
             "Variables:", "\t0\tfrequency\tfrequency grid=3"]
    lines += [f"\t{k + 1}\t{name}\tvoltage-density" for k, name in enumerate(columns)]
    lines.append("Values:")
    for i, f in enumerate(freq):
        lines.append(f" {i}\t{f:.8e}")
        lines += [f"\t{columns[name][i]:.8e}" for name in columns]
    path.write_text("\n".join(lines) + "\n")


def test_noise_densities_group_by_device_and_split_flicker(tmp_path):
    freq = np.array([1e3, 1e4, 1e5])
    dev = "onoise.m.xosc.xm6.msky130_fd_pr__pfet_01v8"
    res = "onoise_r.xosc.xr1.x0.rend1"
    cols = {"onoise_spectrum": np.ones(3), dev: np.hypot(3e-12, 4e-12 / np.sqrt(freq / 1e3)),
            dev + ".1overf": 4e-12 / np.sqrt(freq / 1e3), dev + ".id": np.full(3, 3e-12),
            res: np.full(3, 2e-12), res + "_thermal": np.full(3, 2e-12)}
    write_noise_raw(tmp_path / "n.raw", freq, cols)
    dens, _ = nz.noise_densities(tmp_path / "n.raw", 3)
    assert set(dens) == {("xosc", "xm6"), ("xosc", "xr1")}
    total, flicker = dens[("xosc", "xm6")]
    assert total == pytest.approx(9e-24 + 16e-24 * 1e3 / freq, rel=1e-6)
    assert flicker == pytest.approx(16e-24 * 1e3 / freq, rel=1e-6)
    assert dens[("xosc", "xr1")][1] == pytest.approx(np.zeros(3))


def test_noise_densities_refuse_a_short_or_missing_spectrum(tmp_path):
    freq = np.array([1e3, 1e4])
    write_noise_raw(tmp_path / "n.raw", freq, {"onoise_spectrum": np.ones(2)})
    with pytest.raises(nz.NoiseError):
        nz.noise_densities(tmp_path / "n.raw", 3)
    with pytest.raises(FileNotFoundError):
        nz.noise_densities(tmp_path / "missing.raw", 3)


def test_by_device_groups_fingers_and_adds_to_the_source(capsys):
    """Fingers of one device print alone and together; together they give their source's share."""
    a = 1e-4 * nz.FREQ ** -2.0
    devices = {("master", "xosc", "x1"): a, ("master", "xosc", "x2"): 3 * a,
               ("dac", "xosc", "x3"): a}
    fets = {"x1": ("x1", "n", "isum", "isum", "vss"), "x2": ("x2", "n", "vss", "isum", "isum"),
            "x3": ("x3", "p", "pd", "pd", "vdd")}
    noise = dict(freq=nz.FREQ, values=dict(by_device=devices, fets=fets))
    nz.print_by_device(noise, nz.second_order(2e6), F_OUT, N)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
               if not line.startswith("#"))
    whole = nz.jitter(dict(freq=nz.FREQ, sources={"master": 4 * a}), nz.second_order(2e6), F_OUT, N)
    assert float(out["jitter_par_xosc_x1_ps"]) == pytest.approx(whole["jitter"] * 1e12, rel=1e-3)
    assert float(out["jitter_dev_xosc_x2_ps"]) == pytest.approx(np.sqrt(3) * float(out["jitter_dev_xosc_x1_ps"]), rel=1e-3)
    assert "jitter_dev_xosc_x3_ps" in out and "jitter_par_xosc_x3_ps" not in out
