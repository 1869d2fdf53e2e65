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
    names, npoints, nvars, binary, pos = [], None, None, None, 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "flags" and "complex" in line.lower():
            raise MeasureError(f"{path}: complex plots are not read here")
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                names.append(data[pos:end].decode("latin-1").split()[1].lower())
                pos = end + 1
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if nvars is None or npoints is None or len(names) != nvars:
        raise MeasureError(f"{path}: not an ngspice raw file")
    if binary:
        arr = np.frombuffer(data, dtype="<f8", offset=pos)
        points = arr.size // nvars
        arr = arr[: points * nvars].reshape(points, nvars)
    else:
        tokens = data[pos:].split()
        rows = []
        i = 0
        while i < len(tokens):
            row = [float(tokens[i + 1])]
            row += [float(x) for x in tokens[i + 2: i + 1 + nvars]]
            rows.append(row)
            i += 1 + nvars
        arr = np.array(rows)
        points = len(rows)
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


def min_phase_pct(t, v, level, nominal_period):
    """The shortest complete high or low phase, as a percentage of a nominal period.

    Only phases bounded by two edges count; the waveform must hold at least one whole cycle.
    """
    edges = np.sort(np.concatenate([crossings(t, v, level, +1), crossings(t, v, level, -1)]))
    if edges.size < 3:
        raise MeasureError("fewer than three edges: no whole phase of each kind")
    return 100.0 * float(np.min(np.diff(edges))) / nominal_period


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
