"""Waveform measurements for yelring's benches.

Every function works on a time vector t (seconds, increasing) and a signal v sampled at those
times, as ngspice writes them (non-uniform steps). A measurement that needs more of the waveform
than it was given raises MeasureError rather than returning a guess: a truncated waveform is a
failed measurement, never a figure.
"""
import numpy as np


class MeasureError(ValueError):
    """A figure that could not be measured from the waveform given."""


def read_raw(path):
    """Read an ngspice raw file (binary or ascii, one real plot) into {name: array}."""
    with open(path, "rb") as f:
        data = f.read()

    def count(line):
        try:
            return int(line.split(":", 1)[1])
        except ValueError:
            raise MeasureError(f"{path}: a garbled line: {line}") from None

    names, npoints, nvars, binary, pos = [], None, None, None, 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise MeasureError(f"{path}: no data section (not an ngspice raw file)")
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = count(line)
        elif key == "no. points":
            npoints = count(line)
        elif key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex plots are not read here")
        elif key == "variables":
            for _ in range(nvars or 0):
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                if end < 0 or len(fields) < 2:
                    raise MeasureError(f"{path}: a garbled variable list")
                names.append(fields[1].lower())
                pos = end + 1
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if not nvars or npoints is None or len(names) != nvars:
        raise MeasureError(f"{path}: not an ngspice raw file")
    if binary:
        arr = np.frombuffer(data, dtype="<f8", offset=pos)
        points = arr.size // nvars
        arr = arr[: points * nvars].reshape(points, nvars)
    else:
        tokens = data[pos:].split()
        points = len(tokens) // (1 + nvars)
        try:
            arr = np.array([[float(x) for x in tokens[i * (1 + nvars) + 1: (i + 1) * (1 + nvars)]]
                            for i in range(points)]).reshape(points, nvars)
        except ValueError:
            raise MeasureError(f"{path}: a garbled value") from None
    if points < npoints:
        raise MeasureError(f"{path}: {points} of {npoints} points (truncated)")
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def crossings(t, v, level, direction=0):
    """Times where v crosses level, linearly interpolated; direction +1 rising, -1 falling, 0 both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.size != v.size or t.size < 2:
        raise MeasureError("a waveform needs at least two points and equal lengths")
    s = np.signbit(v)
    idx = np.nonzero(s[:-1] != s[1:])[0]
    if direction > 0:
        idx = idx[s[idx] & ~s[idx + 1]]
    elif direction < 0:
        idx = idx[~s[idx] & s[idx + 1]]
    v0, v1 = v[idx], v[idx + 1]
    frac = np.where(v1 != v0, -v0 / (v1 - v0), 0.0)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def first_crossing(t, v, level, direction, after=None):
    """The first crossing after a time; MeasureError if there is none."""
    c = crossings(t, v, level, direction)
    if after is not None:
        c = c[c > after]
    if c.size == 0:
        raise MeasureError("no crossing of %g V found" % level)
    return float(c[0])


def clock(t, v, level, cycles=None):
    """Period, duty cycle and first rising edge of a clock.

    Uses whole cycles only (rising edge to rising edge); with cycles given, exactly that many
    from the first rising edge, else all. Returns dict(period, duty, rise0, high, low).
    """
    rise = crossings(t, v, level, +1)
    fall = crossings(t, v, level, -1)
    if rise.size < 2:
        raise MeasureError("fewer than two rising edges: no whole cycle")
    n = rise.size - 1 if cycles is None else cycles
    if n < 1 or rise.size < n + 1:
        raise MeasureError("%d whole cycles asked, %d in the waveform" % (n, rise.size - 1))
    r = rise[: n + 1]
    falls = np.array([fall[(fall > a) & (fall < b)][0] if np.any((fall > a) & (fall < b))
                      else np.nan for a, b in zip(r[:-1], r[1:])])
    if np.any(np.isnan(falls)):
        raise MeasureError("a cycle without a falling edge")
    period = (r[-1] - r[0]) / n
    high = falls - r[:-1]
    low = r[1:] - falls
    return dict(period=period, duty=float(np.mean(high)) / period, rise0=float(r[0]),
                high=high, low=low)


def phases(t, v, vdd, runt_low=0.25, runt_high=0.75):
    """Complete high and low phases of a clock at VDD/2, and its runts.

    A runt is an excursion past runt_low * VDD from below (or past runt_high * VDD from above)
    that returns without crossing VDD/2. Returns (durations, runts); MeasureError if the waveform
    holds no complete phase.
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("a waveform needs finite samples at increasing times")
    edges = np.sort(np.concatenate([crossings(t, v, vdd / 2, +1), crossings(t, v, vdd / 2, -1)]))
    if edges.size < 2:
        raise MeasureError("fewer than two edges at VDD/2: no complete phase")
    runts = 0
    for level, into in ((runt_low * vdd, +1), (runt_high * vdd, -1)):
        start = crossings(t, v, level, into)
        end = crossings(t, v, level, -into)
        for a in start:
            later = end[end > a]
            if later.size and not np.any((edges > a) & (edges < later[0])):
                runts += 1
    return np.diff(edges), runts


def worst_phase_pct(waveforms, vdd, nominal_period):
    """The least high or low phase over several clocks, as a percentage of a nominal period.

    waveforms: (t, v) pairs, e.g. one per case of a run or per sample. A runt counts as a phase
    of zero. Every waveform must hold a complete phase.
    """
    if nominal_period <= 0:
        raise MeasureError("the nominal period must be positive")
    worst = None
    for t, v in waveforms:
        durations, runts = phases(t, v, vdd)
        least = 0.0 if runts else float(np.min(durations))
        worst = least if worst is None else min(worst, least)
    if worst is None:
        raise MeasureError("no waveform given")
    return 100.0 * worst / nominal_period


def phase_lag(t, a, b, level, period):
    """Mean time by which b's rising edges follow a's nearest ones, folded into (-period/2, period/2]."""
    ra = crossings(t, a, level, +1)
    rb = crossings(t, b, level, +1)
    if ra.size == 0 or rb.size == 0:
        raise MeasureError("a clock without a rising edge")
    d = []
    for e in rb:
        k = np.argmin(np.abs(ra - e))
        x = (e - ra[k] + period / 2) % period - period / 2
        d.append(x if x != -period / 2 else period / 2)
    return float(np.mean(d))


def average(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule on the simulator's own points."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("window %.4g..%.4g s outside the waveform %.4g..%.4g s"
                           % (t0, t1, t[0], t[-1]))
    grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    yy = np.interp(grid, t, y)
    return float(np.trapezoid(yy, grid) / (t1 - t0))


def value_at(t, y, when):
    """y at a time inside the waveform, linearly interpolated."""
    t = np.asarray(t, float)
    if when < t[0] or when > t[-1]:
        raise MeasureError("time %.4g s outside the waveform" % when)
    return float(np.interp(when, t, y))


def worst(values, side):
    """The worst of a set of figures: the largest for side "max", the smallest for "min".

    Every figure is judged, whichever order they arrive in; an empty set, a value that is not a
    finite number, or an unknown side raises MeasureError rather than picking from what is left.
    """
    if side not in ("max", "min"):
        raise MeasureError(f"worst: side must be 'max' or 'min', not {side!r}")
    try:
        x = np.array([float(v) for v in values], float)
    except (TypeError, ValueError):
        raise MeasureError("worst: a figure is not a number") from None
    if x.size == 0:
        raise MeasureError("worst: no figure given")
    if not np.all(np.isfinite(x)):
        raise MeasureError("worst: a figure is not finite")
    return float(x.max() if side == "max" else x.min())
