import dataclasses
import math

import numpy as np

import blocks
import measure as ms
from model.loop import LoopError, Params, search_band

OFFSETS = np.round(np.arange(-0.4, 0.4001, 0.1), 3)
SWEEP_BANDS = (0, 8, 15)
K_ICO_STEP = 0.03
VC_CHECKS = (-0.2, 0.2)


def _along_bands(rows):
    """16 rows from rows measured at SWEEP_BANDS, linear in the band code between them."""
    rows = np.asarray(rows, float)
    return np.array([[np.interp(b, SWEEP_BANDS, rows[:, k]) for k in range(rows.shape[1])]
                     for b in range(16)])


def fit(sim, n=16):
    """The loop's parameters at the corner of `sim`, from its own block simulations.

    The pumps' pulse gains and widths are measured at the band and VC where the search locks N
    = n (band 8 at VREF when no band locks it). Returns (Params, record), the record holding
    what was measured, for printing and checks.
    """
    cur = blocks.currents(sim, SWEEP_BANDS, OFFSETS)
    if cur["bias_ok"] < 0.5 * sim.vdd:
        raise blocks.SimError("the bias cell did not start in the operating point (BIAS_OK low)")
    sweeps = [cur["sweeps"][b] for b in SWEEP_BANDS]
    i_sum_sweep = np.array([s["i_sum"] for s in sweeps])
    ratio = {name: _along_bands([s[name] / s["i_sum"] for s in sweeps])
             for name in ("i_prop_up", "i_prop_dn", "i_int_up", "i_int_dn")}
    i_int = _along_bands([s["i_int"] for s in sweeps])
    leak = _along_bands([s["leak"] for s in sweeps])
    mid = list(OFFSETS).index(0.0)

    # ring per band: VREF, a small current step of each sign, the proportional pump's current of
    # each sign. The sweep bands also take two VC points, which check the ring through vi's table.
    i_guess = np.interp(np.arange(16), SWEEP_BANDS, i_sum_sweep[:, mid])
    plan = {}
    for b in range(16):
        i_p = 0.5 * (ratio["i_prop_up"][b, mid] + ratio["i_prop_dn"][b, mid]) * i_guess[b]
        step = K_ICO_STEP * i_guess[b]
        plan[b] = [(0.0, 0.0), (0.0, step), (0.0, -step), (0.0, i_p), (0.0, -i_p)]
        if b in SWEEP_BANDS:
            plan[b][3:3] = [(dv, 0.0) for dv in VC_CHECKS]
    ring = blocks.ring(sim, plan)
    dead = [ring[b]["dead"] for b in range(16)]
    live = [b for b in range(16) if not dead[b]]

    i_dac = np.zeros(16)
    ring_i, ring_f, tau, k_ico = [], [], np.zeros(16), np.zeros(16)
    for b in range(16):
        r = ring[b]
        i_sum = r["i_rep"] * cur["master_units"]
        i_dac[b] = i_sum - i_int[b, mid]
        points = {di: f for (dv, di), f in zip(plan[b], r["f"]) if dv == 0.0}
        ring_i.append(np.array([i_sum + di for di in points]))
        ring_f.append(np.array(list(points.values())))
        if dead[b]:
            continue
        tau[b] = r["tau_i"]
        step = plan[b][1][1]
        k_ico[b] = (points[step] - points[-step]) / (2 * step)
    # a dead band's ring never runs, so its lag is never used: the nearest live band's stands in,
    # and 1 ns when no band runs
    for b in range(16):
        if dead[b]:
            tau[b] = tau[min(live, key=lambda x: abs(x - b))] if live else 1e-9

    timing = blocks.pfd(sim)
    start = blocks.startup(sim)
    below, above = blocks.window(sim)
    # a band DAC that has not settled by the end of its plateau has no lag to fit: the record says
    # so, and the runs that need it refuse to start (a locked loop never steps its band)
    unmeasured = [] if start["tau_dac"] is not None else ["tau_dac"]
    p = Params(vref=cur["vref"], vc=OFFSETS, i_int=i_int, i_dac=i_dac, ring_i=ring_i,
               ring_f=ring_f, alpha_up=ratio["i_prop_up"], alpha_dn=ratio["i_prop_dn"],
               ba_up=ratio["i_int_up"], ba_dn=ratio["i_int_dn"], leak=leak, c_i=cur["c_i"],
               t_rst=timing["t_rst"], t_flag=timing["t_flag"], tau_ring=tau,
               tau_nctl=1 / (2 * math.pi * np.mean(cur["nctl_corner_hz"])),
               t_bias=start["t_bias"], tau_preset=start["tau_preset"],
               tau_dac=start["tau_dac"] or 0.0, vc_below=below, vc_above=above,
               ring_dead=dead, vdd=sim.vdd, corner=sim.corner)

    # both pumps on the PFD's pulses at the lock point
    try:
        band, vc = search_band(p, n)
    except LoopError:
        band, vc = 8, p.vref
    pulses = blocks.pump_pulses(sim, band, vc - p.vref, n)
    i0 = p.i_sum(band, vc)
    gain = {}
    for pump, up, dn, charge in (("int", "ba_up", "ba_dn", "q_int"),
                                 ("prop", "alpha_up", "alpha_dn", "q_prop")):
        g_up, g_dn, errors, excess = blocks.pulse_fit(
            pulses["error"], pulses[charge], i0 * p.table(up, band, vc),
            i0 * p.table(dn, band, vc), p.t_rst)
        gain.update({f"gain_{pump}_up": g_up, f"gain_{pump}_dn": g_dn, f"excess_{pump}": excess,
                     "pulse_error": errors})
    pulses.update(band=band, vc=vc)
    p = dataclasses.replace(p, **gain)

    # the VC points against the model's ring through vi
    checks = []
    for b in SWEEP_BANDS:
        if dead[b]:
            continue
        for k, (dv, di) in enumerate(plan[b]):
            if dv != 0.0:
                model = p.f_vc(b, p.vref + dv)
                checks.append(abs(model - ring[b]["f"][k]) / ring[b]["f"][k])
    record = dict(currents=cur, ring=ring, plan=plan, pfd=timing, startup=start, k_ico=k_ico,
                  pulses=pulses,
                  unmeasured=unmeasured,
                  dead_bands=[b for b in range(16) if dead[b]],
                  vc_check_pct=100 * ms.worst(checks, "max") if checks else None,
                  fit_rms_cycles=(ms.worst([ring[b]["rms_cycles"] for b in live], "max")
                                  if live else None))
    return p, record
