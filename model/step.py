import numpy as np

from blocks import StepError, phase_errors
from model.loop import locked


def run_step(p, n, band, vc, phase_error, t_stop=4e-6, t_ref0=None):
    """The model from the step bench's start: the ring at `band` and `vc` through its own fitted
    tables, FB's first rising edge `phase_error` after REF's (positive: FB late), the dividers
    aligned, both pumps on.

    t_stop counts from the first REF rising edge, which is placed at t_ref0 when it is given.
    Returns (REF edge times, phase errors).
    """
    t_ref = 1 / p.f_ref
    loop = locked(p, n, band, vc, phase_error)
    loop.advance(t_stop + 1.5 * t_ref)
    t, e = phase_errors(loop.ref_rises, loop.fb_rises, t_ref)
    if t_ref0 is not None:
        t = t - loop.ref_rises[0] + t_ref0
    return t, e


def span_edges(t, e, t_first, t_end, period, name):
    """The edges of one run from t_first to t_end (s). The run must cover the span: an edge
    within a quarter period of t_first, and edges on to within a period of t_end."""
    t, e = np.asarray(t, float), np.asarray(e, float)
    if t.size != e.size or t.size < 2:
        raise StepError(f"the {name} run needs equal numbers of edge times and errors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(e))) or np.any(np.diff(t) <= 0):
        raise StepError(f"the {name} run's edge times must be finite and increasing, its "
                        "errors finite")
    if t_end <= t_first:
        raise StepError("the span ends before it starts")
    if t[0] > t_first + 0.25 * period:
        raise StepError(f"the {name} run starts at {t[0] * 1e6:.4g} us, after the span's first "
                        f"edge at {t_first * 1e6:.4g} us")
    if t[-1] < t_end - period:
        raise StepError(f"the {name} run ends at {t[-1] * 1e6:.4g} us, before the span's end at "
                        f"{t_end * 1e6:.4g} us")
    keep = (t > t_first - 0.25 * period) & (t < t_end + 0.25 * period)
    return t[keep], e[keep]


def settle_us(t, e, t_end, period=20e-9, tolerance=0.1e-9, window=1e-6):
    """Time (us, from the run's first edge) after which the phase error stays within `tolerance`
    of its final value, the mean over the last `window` before t_end, up to t_end. The run must
    reach t_end."""
    t, e = np.asarray(t, float), np.asarray(e, float)
    if t.size < 3:
        raise StepError("settle_us needs a phase error at three or more edges")
    t, e = span_edges(t, e, t[0], t_end, period, "settling")
    if t_end - t[0] < window:
        raise StepError("the run is shorter than the window for the final value")
    final = float(np.mean(e[t >= t_end - window]))
    outside = np.nonzero(np.abs(e - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise StepError("the phase error is outside the tolerance at the run's last edge")
    return float((t[k + 1] - t[0]) * 1e6)


def error_pct(t_tran, e_tran, t_model, e_model, t_first, t_end, period=20e-9):
    """RMS difference of the model's phase error from the transistors' over the REF edges from
    t_first to t_end, as a share (%) of the transistor trajectory's own RMS over the same edges.
    Both runs must cover the span, and every edge of either run in it must have a partner in the
    other within a quarter period."""
    t_tran, e_tran = span_edges(t_tran, e_tran, t_first, t_end, period, "transistor")
    t_model, e_model = span_edges(t_model, e_model, t_first, t_end, period, "model")
    for a, b, name in ((t_tran, t_model, "transistor"), (t_model, t_tran, "model")):
        k = np.clip(np.searchsorted(b, a), 1, max(b.size - 1, 1))
        gap = np.minimum(np.abs(b[k - 1] - a), np.abs(b[k] - a))
        if np.any(gap > 0.25 * period):
            raise StepError(f"a {name} edge at {a[np.argmax(gap)] * 1e6:.4g} us has no partner "
                            "within a quarter period")
    if t_tran.size != t_model.size:
        raise StepError("the two runs pair unequal numbers of edges")
    own = float(np.sqrt(np.mean(e_tran ** 2)))
    if own == 0:
        raise StepError("the transistor trajectory is zero: no share can be taken of it")
    diff = float(np.sqrt(np.mean((e_model - e_tran) ** 2)))
    return 100 * diff / own
