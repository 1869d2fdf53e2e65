import numpy as np
from scipy.optimize import brentq

from blocks import StepError, phase_errors
from model.loop import LoopError, locked


def run_step(p, n, band, vc, phase_error, t_stop=4e-6, fb_periods=None, t_ref0=None):
    """The model from the step bench's start: the ring at `band` and `vc`, FB's first rising edge
    `phase_error` after REF's (positive: FB late), the dividers aligned, both pumps on.

    With fb_periods (the transistor run's first FB periods, s), VC is moved so that the model's
    own first periods match theirs on average, which gives it the transistor ring's start
    frequency. t_stop counts from the first REF rising edge, which is placed at t_ref0 when it is
    given. Returns (REF edge times, phase errors, VC used).
    """
    t_ref = 1 / p.f_ref

    def run(v, t_end):
        loop = locked(p, n, band, v, phase_error)
        loop.advance(t_end)
        return loop

    if fb_periods is not None:
        periods = np.asarray(fb_periods, float)
        if periods.size < 1 or not np.all(np.isfinite(periods)) or np.any(periods <= 0):
            raise StepError("the start's FB periods are missing or not positive")
        count = periods.size

        def mismatch(v):
            fb = np.array(run(v, (count + 2) * t_ref).fb_rises)
            if fb.size < count + 1:
                raise LoopError("the model gave too few FB edges")
            return float(np.mean(np.diff(fb[:count + 1]) - periods))

        lo, hi = vc - 0.05, vc + 0.05
        if mismatch(lo) * mismatch(hi) > 0:
            raise StepError("no VC within 50 mV of the preset gives the run's first FB periods")
        vc = brentq(mismatch, lo, hi, xtol=1e-7)
    loop = run(vc, t_stop + t_ref)
    t, e = phase_errors(loop.ref_rises, loop.fb_rises, t_ref)
    if t_ref0 is not None:
        t = t - loop.ref_rises[0] + t_ref0
    return t, e, vc


def settle_us(t, e, t_end=None, tolerance=0.1e-9, window=1e-6):
    """Time (us) after which the phase error stays within `tolerance` of its final value, the
    mean over the last `window` of the run, to the run's end (t_end, or the last edge)."""
    t = np.asarray(t, float)
    e = np.asarray(e, float)
    if t.size != e.size or t.size < 3:
        raise StepError("settle_us needs a phase error at three or more edges")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))) or np.any(np.diff(t) <= 0):
        raise StepError("edge times must be finite and increasing, errors finite")
    end = t[-1] if t_end is None else t_end
    if end - t[0] < window:
        raise StepError("the run is shorter than the window for the final value")
    last = t >= end - window
    final = float(np.mean(e[last]))
    outside = np.nonzero(np.abs(e - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise StepError("the phase error is outside the tolerance at the run's last edge")
    return float(t[k + 1] * 1e6)


def error_pct(t_tran, e_tran, t_model, e_model, period=20e-9):
    """RMS difference of the model's phase error from the transistors' over the transistor run's
    edges, as a share (%) of the transistor trajectory's own RMS. Edges are paired by time; an
    edge of either run without a partner within a quarter period fails."""
    t_tran, e_tran = np.asarray(t_tran, float), np.asarray(e_tran, float)
    t_model, e_model = np.asarray(t_model, float), np.asarray(e_model, float)
    if t_tran.size != e_tran.size or t_model.size != e_model.size or t_tran.size < 2:
        raise StepError("each run needs equal numbers of edge times and errors")
    for x in (t_tran, e_tran, t_model, e_model):
        if not np.all(np.isfinite(x)):
            raise StepError("an edge time or error is not finite")
    k = np.clip(np.searchsorted(t_model, t_tran), 1, max(t_model.size - 1, 1))
    pick = np.where(np.abs(t_model[k - 1] - t_tran) <= np.abs(t_model[k] - t_tran), k - 1, k)
    if np.any(np.abs(t_model[pick] - t_tran) > 0.25 * period):
        raise StepError("a transistor edge has no model edge within a quarter period")
    own = float(np.sqrt(np.mean(e_tran ** 2)))
    if own == 0:
        raise StepError("the transistor trajectory is zero: no share can be taken of it")
    diff = float(np.sqrt(np.mean((e_model[pick] - e_tran) ** 2)))
    return 100 * diff / own
