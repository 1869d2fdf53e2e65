import math

import numpy as np

from model.loop import LoopError, cycle_charge, locked, search_band, static_error

SLOPE_STEP = 5e-12


def small_signal(p, n, band=None, vc=None):
    """The loop's gains at its lock point, per reference period T.

    alpha and beta_alpha are the pumps' charge per second of phase error over I_SUM, at the
    static phase error the integral pump settles to.
    kappa: FB's advance (s) per second of UP, through the proportional path.
    ki: FB's advance per period (s) per second of UP, through the integral path.
    """
    if band is None:
        band, vc = search_band(p, n)
    t_ref = 1 / p.f_ref
    f0 = n * p.f_ref
    i0 = p.i_sum(band, vc)
    k_ico = p.k_ico(band, i0)
    e_s = static_error(p, band, vc)
    alpha, beta_alpha = (
        (cycle_charge(p, pump, band, vc, e_s + SLOPE_STEP)
         - cycle_charge(p, pump, band, vc, e_s - SLOPE_STEP)) / (2 * SLOPE_STEP)
        for pump in ("prop", "int"))
    gm = p.gm(band, vc)
    i_p, i_i = alpha * i0, beta_alpha * i0
    kappa = k_ico * i_p / f0
    ki = k_ico * gm * i_i * t_ref / (p.c_i * f0)
    return dict(band=band, vc=vc, i_sum=i0, k_ico=k_ico, alpha=alpha, beta_alpha=beta_alpha,
                static_error=e_s,
                gm=gm, i_p=i_p, i_i=i_i, kappa=kappa, ki=ki, f0=f0,
                f_c=kappa * p.f_ref / (2 * math.pi), f_z=gm * i_i / (i_p * p.c_i) / (2 * math.pi),
                zeta=0.5 * kappa / math.sqrt(ki) if ki > 0 else math.inf)


def closed_loop(p, n, f, band=None, vc=None):
    """Reference phase to output phase, 1 at low frequency, of the sampled loop at f (Hz).

    Each pulse's proportional charge moves the next FB edge by kappa times its width, and its
    integral charge every later one by ki; the ring's lag holds back the first period's share of
    the integral path by 2 tau_ring / T.
    """
    s = small_signal(p, n, band, vc)
    t_ref = 1 / p.f_ref
    lag = 2 * p.tau_ring[s["band"]] / t_ref
    zi = np.exp(-2j * np.pi * np.asarray(f, float) * t_ref)
    g = zi * (s["kappa"] - s["ki"] * lag + s["ki"] / (1 - zi))
    return g / (1 - zi + g)


def response(p, n, cycles=800, delta=1e-12, settle=200, band=None, vc=None):
    """The edge-by-edge loop's response to a reference phase step of +delta and -delta, averaged:
    FB's rising edges against the unperturbed run, per reference period, as an impulse response
    h (h sums to the final step, 1 when the loop locks)."""
    loop = locked(p, n, band, vc)
    t_ref = 1 / p.f_ref
    loop.advance(settle * t_ref + 0.25 * t_ref)
    if not loop.out["ref"] == 0 or loop.next_ref - loop.t > t_ref:
        raise LoopError("the settled loop is not between reference edges")
    t_step = loop.next_ref
    base = loop.copy()
    runs = []
    for sign in (+1, -1):
        runs.append(loop.copy())
        runs[-1].shift_ref(sign * delta)
    t_end = loop.t + (cycles + 0.5) * t_ref
    steps = []
    base.advance(t_end)
    ref = np.array(base.ref_rises)
    fb0 = np.array(base.fb_rises)
    first = np.searchsorted(fb0, t_step - 0.5 * t_ref)
    for sign, run in zip((+1, -1), runs):
        run.advance(t_end)
        fb = np.array(run.fb_rises)
        k = min(fb.size, fb0.size) - first
        steps.append((fb[first:first + k] - fb0[first:first + k]) / (sign * delta))
    k = min(s.size for s in steps)
    if k < cycles // 2 or ref.size < settle:
        raise LoopError("the loop lost its edges during the step")
    step = 0.5 * (steps[0][:k] + steps[1][:k])
    return np.diff(step, prepend=0.0)


def transfer(h, f, f_ref):
    """The transfer of an impulse response h (one tap a reference period) at f (Hz)."""
    k = np.arange(len(h))
    return np.exp(-2j * np.pi * np.outer(np.asarray(f, float), k) / f_ref) @ np.asarray(h, float)


def bandwidth(f, h):
    """The half-power (-3.01 dB) frequency of |h| over f (increasing) and its peaking in dB
    (0 for none)."""
    f = np.asarray(f, float)
    db = 20 * np.log10(np.abs(np.asarray(h, complex)))
    if f.ndim != 1 or f.size != db.size or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("bandwidth needs an increasing frequency grid and a value at each point")
    if not np.all(np.isfinite(db)):
        raise ValueError("the transfer is not finite")
    half = -10 * math.log10(2)
    if db[0] < half:
        raise ValueError("the transfer is below -3 dB at the grid's first frequency")
    below = np.nonzero(db < half)[0]
    if below.size == 0:
        raise ValueError("the transfer stays above -3 dB over the whole grid")
    k = below[0]
    x = np.interp(half, [db[k], db[k - 1]], [np.log(f[k]), np.log(f[k - 1])])
    return float(np.exp(x)), float(max(db.max(), 0.0))


def grid(f_ref, f_lo=1e4):
    return np.logspace(math.log10(f_lo), math.log10(0.5 * f_ref), 2000)


def reference_loss(p, n=16, settle=400, window=20e-6):
    """The loop locked at n loses its reference, with the logic's detector around it: a Gray
    count of REF's rising edges captured on FB's falling edges tri-states cp_prop at the first
    capture with no change and cp_int at FB's rising edge after the second. Returns the instant
    both are off, the ring's frequency then, and the trace [(t, f, vc)] of the window after it."""
    t_ref = 1 / p.f_ref
    loop = locked(p, n)
    loop.max_step = 20e-9
    t_stop = (settle + 0.75) * t_ref
    loop.stop_ref(t_stop)
    count = capture = previous = 0
    first_miss = hold = 0
    t_hold = None
    while t_hold is None:
        if loop.t > t_stop + 20 * t_ref:
            raise LoopError("the detector never tri-stated cp_int")
        for _, name, level in loop.advance(loop.next_event()):
            if name == "ref" and level:
                count += 1
            elif name == "fb" and not level:
                previous, capture = capture, count
                loop.set(loop.t, prop_en=int(capture != previous and not hold))
            elif name == "fb" and level:
                missed = int(capture == previous)
                hold |= missed & first_miss
                first_miss = missed
                if hold and t_hold is None:
                    loop.set(loop.t, prop_en=0, int_en=0)
                    t_hold = loop.t
    f_hold = loop.frequency()
    loop.trace = [(loop.t, f_hold, loop.vc)]
    loop.advance(t_hold + window)
    return dict(t_stop=t_stop, t_hold=t_hold, f_hold=f_hold, f_lock=n * p.f_ref,
                trace=np.array(loop.trace))
