import copy
import json
import math
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, field, asdict

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

INF = math.inf
INPUTS = ("bias_en", "fast", "preset", "osc_stby_n", "div_rst_n", "band", "m_div",
          "prop_en", "int_en", "win_en", "mon_en")
OUTPUTS = ("ref", "fb", "up", "dn", "upl", "dnl", "above", "below", "bias_ok", "mon")
TABLES = ("i_int", "alpha_up", "alpha_dn", "ba_up", "ba_dn", "leak")
# the sequencer's search: reference cycles a trial window, and the most FB edges a kept bit counts
SEARCH_WINDOWS = (16, 64)
SEARCH_KEEP = (16, 67)


class LoopError(ValueError):
    pass


@dataclass
class Params:
    """A corner's loop, as its blocks measure it.

    Tables over VC are on the grid `vc` (VC - VREF); tables per band have 16 rows. Currents are
    in amperes, positive into the node named (leak: out of VC).

    The pump tables are DC currents. Driven by the PFD's pulses a side delivers `gain_*` of its
    DC current for each second of pulse, and every PFD reset adds the charge of `excess_*`
    seconds of the mean UP and DN current (positive: UP) to its pump's output, interpolated in
    the cycle's phase error (FB late positive) between the cases at `pulse_error`.
    """
    vref: float
    vc: np.ndarray
    i_int: np.ndarray
    i_dac: np.ndarray
    ring_i: list
    ring_f: list
    alpha_up: np.ndarray
    alpha_dn: np.ndarray
    ba_up: np.ndarray
    ba_dn: np.ndarray
    leak: np.ndarray
    c_i: float
    t_rst: float
    tau_ring: np.ndarray
    tau_nctl: float
    vdd: float = 1.8
    f_ref: float = 50e6
    t_flag: float = None
    vc_below: float = -0.15
    vc_above: float = 0.15
    tau_preset: float = 100e-9
    t_bias: float = 0.5e-6
    tau_dac: float = 0.0
    ring_dead: list = None
    gain_int_up: float = 1.0
    gain_int_dn: float = 1.0
    gain_prop_up: float = 1.0
    gain_prop_dn: float = 1.0
    pulse_error: np.ndarray = None
    excess_int: np.ndarray = None
    excess_prop: np.ndarray = None
    corner: str = ""
    _curves: list = field(default=None, repr=False, compare=False)

    def __post_init__(self):
        for name in ("vc", "i_int", "i_dac", "alpha_up", "alpha_dn", "ba_up", "ba_dn", "leak",
                     "tau_ring"):
            value = np.asarray(getattr(self, name), float)
            if not np.all(np.isfinite(value)):
                raise LoopError(f"parameter {name} is not finite")
            setattr(self, name, value)
        if self.vc.ndim != 1 or self.vc.size < 2 or np.any(np.diff(self.vc) <= 0):
            raise LoopError("the VC grid must increase")
        for name in ("i_int", "alpha_up", "alpha_dn", "ba_up", "ba_dn", "leak"):
            if getattr(self, name).shape != (16, self.vc.size):
                raise LoopError(f"parameter {name} must be 16 bands by {self.vc.size} VC points")
        if (self.i_dac.shape != (16,) or self.tau_ring.shape != (16,) or len(self.ring_i) != 16
                or len(self.ring_f) != 16):
            raise LoopError("the ring needs 16 bands")
        if np.any(self.tau_ring <= 0):
            raise LoopError("the ring's lags must be positive")
        for name in ("c_i", "t_rst", "tau_nctl", "f_ref", "gain_int_up", "gain_int_dn",
                     "gain_prop_up", "gain_prop_dn"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise LoopError(f"parameter {name} must be positive, not {value}")
        for name in ("pulse_error", "excess_int", "excess_prop"):
            value = np.atleast_1d(np.asarray(0.0 if getattr(self, name) is None
                                             else getattr(self, name), float))
            if value.ndim != 1 or not np.all(np.isfinite(value)):
                raise LoopError(f"parameter {name} must be a finite list")
            setattr(self, name, value)
        if not self.pulse_error.size == self.excess_int.size == self.excess_prop.size:
            raise LoopError("each pulse case needs an excess of both pumps")
        if np.any(np.diff(self.pulse_error) <= 0):
            raise LoopError("the pulse cases' errors must increase")
        for name in ("excess_int", "excess_prop"):
            if np.any(np.abs(getattr(self, name)) >= self.t_rst):
                raise LoopError(f"parameter {name} must be shorter than the reset pulse")
        for name in ("t_bias", "tau_preset", "tau_dac"):
            value = getattr(self, name)
            if math.isnan(value) or value < 0 or (name == "tau_preset" and value == 0):
                raise LoopError(f"parameter {name} cannot be {value}")
        if self.t_flag is None:
            self.t_flag = self.t_rst + 0.25e-9
        self.ring_dead = [bool(d) for d in (self.ring_dead or [False] * 16)]
        if len(self.ring_dead) != 16:
            raise LoopError("ring_dead needs 16 bands")
        self._curves = []
        for b in range(16):
            i = np.asarray(self.ring_i[b], float)
            f = np.asarray(self.ring_f[b], float)
            order = np.argsort(i)
            i, f = i[order], f[order]
            self.ring_i[b], self.ring_f[b] = i, f
            if self.ring_dead[b]:
                self._curves.append(None)
                continue
            if i.size < 2 or np.any(np.diff(i) <= 0) or np.any(np.diff(f) <= 0):
                raise LoopError(f"band {b}: the ring's frequency must rise with its current")
            curve = PchipInterpolator(i, f, extrapolate=False)
            self._curves.append((curve.x.tolist(), curve.c.T.tolist()))

        # the tables as plain lists, read a point at a time
        self._pulse = (self.pulse_error.tolist(),
                       {"int": self.excess_int.tolist(), "prop": self.excess_prop.tolist()})
        self._grid = self.vc.tolist()
        self._rows = {name: getattr(self, name).tolist() for name in TABLES}
        self._gm = (np.diff(self.i_int, axis=1) / np.diff(self.vc)).tolist()

    # ring
    def f_ring(self, band, i_sum):
        """The ring's settled frequency at a band and a master current; linear past the table, and
        0 in a band whose ring was measured not to oscillate."""
        if self.ring_dead[band]:
            return 0.0
        i, f = self.ring_i[band], self.ring_f[band]
        if i_sum < i[0]:
            return max(f[0] + (i_sum - i[0]) * (f[1] - f[0]) / (i[1] - i[0]), 0.0)
        if i_sum > i[-1]:
            return f[-1] + (i_sum - i[-1]) * (f[-1] - f[-2]) / (i[-1] - i[-2])
        x, c = self._curves[band]
        k = min(bisect_right(x, i_sum) - 1, len(c) - 1)
        d = i_sum - x[k]
        return ((c[k][0] * d + c[k][1]) * d + c[k][2]) * d + c[k][3]

    def k_ico(self, band, i_sum):
        if self.ring_dead[band]:
            return 0.0
        i, f = self.ring_i[band], self.ring_f[band]
        if i_sum <= i[0]:
            return (f[1] - f[0]) / (i[1] - i[0])
        if i_sum >= i[-1]:
            return (f[-1] - f[-2]) / (i[-1] - i[-2])
        x, c = self._curves[band]
        k = min(bisect_right(x, i_sum) - 1, len(c) - 1)
        d = i_sum - x[k]
        return (3 * c[k][0] * d + 2 * c[k][1]) * d + c[k][2]

    # tables over VC: linear between the grid's points, held past its ends
    def table(self, name, band, vc):
        return _held_linear(self._grid, self._rows[name][band], vc - self.vref)

    def excess(self, pump, error):
        """A pump's charge at a PFD reset beyond its gains, in seconds of its mean current, at the
        cycle's phase error (s); linear between the cases, held past them."""
        return _held_linear(self._pulse[0], self._pulse[1][pump], error)

    def gm(self, band, vc):
        g = self._grid
        x = vc - self.vref
        if not g[0] <= x <= g[-1]:
            return 0.0
        return self._gm[band][min(max(bisect_left(g, x) - 1, 0), len(g) - 2)]

    def i_sum(self, band, vc):
        return float(self.i_dac[band]) + self.table("i_int", band, vc)

    def f_vc(self, band, vc):
        return self.f_ring(band, self.i_sum(band, vc))

    def to_json(self):
        d = {k: v for k, v in asdict(self).items() if not k.startswith("_")}
        return json.dumps({k: (np.asarray(v).tolist() if isinstance(v, (np.ndarray, list)) else v)
                           for k, v in d.items()})

    @classmethod
    def from_json(cls, text):
        d = json.loads(text)
        d["ring_i"] = [np.asarray(x, float) for x in d["ring_i"]]
        d["ring_f"] = [np.asarray(x, float) for x in d["ring_f"]]
        return cls(**d)


def _held_linear(xs, ys, x):
    """ys at x, linear between the points of the increasing list xs and held past its ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = bisect_right(xs, x) - 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


def lock_vc(p, band, n):
    """VC at which the ring at `band` runs at n times the reference."""
    target = n * p.f_ref
    lo, hi = p.vref + p.vc[0], p.vref + p.vc[-1]

    def miss(v):
        return p.f_vc(band, v) - target

    if miss(lo) > 0 or miss(hi) < 0:
        raise LoopError(f"N = {n}: band {band} spans {p.f_vc(band, lo) / 1e6:.1f} to "
                        f"{p.f_vc(band, hi) / 1e6:.1f} MHz over the VC table, "
                        f"not {target / 1e6:.0f} MHz")
    return brentq(miss, lo, hi, xtol=1e-9)


def search_band(p, n, max_steps=4):
    """The band the logic settles on. A binary search from the MSB counts FB's edges over a
    window of SEARCH_WINDOWS[0] reference cycles at each trial band, the last over
    SEARCH_WINDOWS[1], with the ring at VREF, and drops the trial bit when the count passes
    SEARCH_KEEP; the count is taken at the middle of its phase, half an edge above the
    cycles' share. Then one-band steps while the locked VC lies outside the window."""
    target = n * p.f_ref
    band = 0
    for bit in (8, 4, 2, 1):
        last = int(bit == 1)
        cycles, keep = SEARCH_WINDOWS[last], SEARCH_KEEP[last]
        if math.floor(cycles * p.f_vc(band | bit, p.vref) / target + 0.5) <= keep:
            band |= bit
    for _ in range(max_steps + 1):
        lo, hi = p.vref + p.vc_below, p.vref + p.vc_above
        if p.f_vc(band, hi) < target:
            step = +1
        elif p.f_vc(band, lo) > target:
            step = -1
        else:
            return band, lock_vc(p, band, n)
        band += step
        if not 0 <= band <= 15:
            break
    raise LoopError(f"N = {n}: no band locks inside VREF {p.vc_below:+.3f} to {p.vc_above:+.3f} V")


PUMP_TABLES = {"int": ("ba_up", "ba_dn"), "prop": ("alpha_up", "alpha_dn")}


def cycle_charge(p, pump, band, vc, error):
    """A pump's charge over one PFD cycle at a phase error (s, FB late positive), as a share of
    the master's current (s): each side's gain over its pulse, and the reset's excess."""
    up, dn = PUMP_TABLES[pump]
    a_up, a_dn = p.table(up, band, vc), p.table(dn, band, vc)
    g_up, g_dn = getattr(p, f"gain_{pump}_up"), getattr(p, f"gain_{pump}_dn")
    return (a_up * g_up * (p.t_rst + max(error, 0.0)) - a_dn * g_dn * (p.t_rst + max(-error, 0.0))
            + 0.5 * (a_up + a_dn) * p.excess(pump, error))


def static_error(p, band, vc, span=2e-9):
    """The phase error at which the integral pump's charge a cycle carries the leakage off VC."""
    i0 = p.i_sum(band, vc)
    drain = p.table("leak", band, vc) / p.f_ref

    def balance(e):
        return i0 * cycle_charge(p, "int", band, vc, e) - drain

    if balance(-span) * balance(span) > 0:
        raise LoopError(f"the integral pump's charge does not balance VC's leakage within "
                        f"{span * 1e9:g} ns of phase error")
    return brentq(balance, -span, span, xtol=1e-15)


def check_lock_points(used, chosen, what):
    """LoopError unless `used` ({N: band}, where the figures named by `what` were taken) holds
    exactly the bands that `chosen` gives at the same N."""
    if not used:
        raise LoopError(f"{what}: no lock point was used")
    differ = [f"N = {n}: band {band} against {chosen.get(n)}" for n, band in sorted(used.items())
              if chosen.get(n) != band]
    if differ:
        raise LoopError(f"{what} taken away from the cold start's bands ({'; '.join(differ)}): "
                        "not reported")


def _two_lags(x1, x2, u0, s, tau, dt):
    """Two equal first-order lags driven by u0 + s t: their states after dt, and the integral
    of the second over dt."""
    a = x1 - (u0 - s * tau)
    b = x2 - (u0 - 2 * s * tau)
    z = dt / tau
    e = math.exp(-z)
    y1 = u0 + s * (dt - tau) + a * e
    y2 = u0 + s * (dt - 2 * tau) + (b + a * z) * e
    area = (u0 - 2 * s * tau) * dt + 0.5 * s * dt * dt + tau * (b * (1 - e) + a * (1 - e - z * e))
    return y1, y2, area


class Loop:
    """The analog loop around the logic, edge by edge.

    Inputs are the logic's outputs (INPUTS); outputs are the logic's inputs (OUTPUTS). Time is in
    seconds. Between events every rate is held, or ramps with VC, and is integrated exactly:
    I_SUM = I_dac + I_int(VC) +- gain * alpha * I_nctl while cp_prop is on and UP or DN is
    high; the ring's current follows I_SUM through two equal lags tau_ring[band] (its mirrors),
    and its phase is the integral of f_ring(band, that current); C_i dVC/dt = +- gain *
    beta*alpha * I_nctl - I_leak(VC) while cp_int is on; each PFD reset adds each enabled pump's
    width_* charge; I_nctl follows I_SUM with tau_nctl; I_dac follows
    the band code with tau_dac. An outside driver calls set() with the logic's outputs and
    advance() up to next_event(), and applies the changes each returns.

    A bench may disturb the loop through plain attributes, which the product's loop leaves at
    their rest values: the ring runs at ring_scale * f_ring + f_offset, f_offset moving at
    f_drift (Hz/s); extra_leak (A) leaves VC besides I_leak; pump_scale multiplies both pumps'
    currents.
    """

    def __init__(self, params, t=0.0, max_step=20e-9, vc=0.0, **inputs):
        self.p = params
        self.t = t
        self.max_step = max_step
        self.inp = dict(bias_en=0, fast=0, preset=0, osc_stby_n=0, div_rst_n=0, band=0,
                        m_div=8, prop_en=0, int_en=0, win_en=0, mon_en=0)
        self.out = {k: 0 for k in OUTPUTS}
        self.vc = vc
        self.i_dac = 0.0
        self.i_nctl = 0.0
        self.theta = 0.0
        self.i_lag = self.i_ring = 0.0
        self.parked = True
        self.park_at = INF
        self.next_fb = INF
        self.next_mon = INF
        self.t_ref_half = 0.5 / params.f_ref
        self.next_ref = t + self.t_ref_half
        self.ref_stop = INF
        self.ref_stop_level = 0
        self.rst_at = self.upl_at = self.dnl_at = self.bias_ok_at = INF
        self.up_at = self.dn_at = 0.0
        self.ref_rises, self.fb_rises = [], []
        self.trace = None
        self.ring_scale = 1.0
        self.f_offset = 0.0
        self.f_drift = 0.0
        self.extra_leak = 0.0
        self.pump_scale = 1.0
        self._memo = None
        self._reported = dict(self.out)
        self.set(t, **inputs)

    # inputs
    def set(self, t, **inputs):
        """Runs to t, then applies the logic's outputs; returns the output changes."""
        changes = self.advance(t)
        for name, value in inputs.items():
            if name not in INPUTS:
                raise LoopError(f"unknown input {name}")
            value = int(value)
            if self.inp[name] != value:
                self.inp[name] = value
                self._input(name, value)
        for name in OUTPUTS:
            if self.out[name] != self._reported[name]:
                changes.append((self.t, name, self.out[name]))
        changes += self._levels()
        self._reported = dict(self.out)
        return changes

    def _input(self, name, value):
        p = self.p
        self._memo = None
        if name == "bias_en":
            self.bias_ok_at = self.t + p.t_bias if value else INF
            if not value:
                self.out["bias_ok"] = 0
        elif name == "osc_stby_n":
            if value:
                self.parked = False
                self.park_at = INF
            elif not self.parked:
                self.park_at = math.floor(self.theta - 0.5) + 1.5
        elif name in ("div_rst_n", "m_div"):
            if not self.inp["div_rst_n"] or not self._n():
                self.next_fb = INF
                self.out["fb"] = 0
            elif name == "div_rst_n" or self.next_fb == INF:
                self.out["fb"] = 0
                self.next_fb = self.theta + self._n() * (1 - self._duty())
        elif name == "mon_en":
            self.next_mon = self.theta + 8 if value else INF
            self.out["mon"] = 0

    def _n(self):
        m = self.inp["m_div"]
        return 2 * m if 6 <= m <= 10 else 0

    def _duty(self):
        m = self.inp["m_div"]
        return math.ceil(m / 2) / m

    # control from a bench
    def stop_ref(self, at, level=0):
        """From `at` on, REF stays at `level`."""
        self.ref_stop, self.ref_stop_level = at, level
        self._memo = None

    def resume_ref(self, at):
        """REF runs again from `at`, with an edge at `at`."""
        self.ref_stop = INF
        self.next_ref = at
        self._memo = None

    def shift_ref(self, delta):
        """Every REF edge from now on comes `delta` later: a step of the reference's phase."""
        self.next_ref += delta
        self._memo = None

    def jump_fb(self, delay):
        """FB's next rising edge comes `delay` from now at the present frequency: a step of the
        dividers' phase. FB falls at once when its low phase no longer fits before that edge."""
        if self.next_fb == INF or not self.running():
            raise LoopError("FB is not running")
        cycles = delay * self.frequency()
        low = self._n() * (1 - self._duty())
        self._memo = None
        if not self.out["fb"]:
            self.next_fb = self.theta + cycles
        elif cycles >= low:
            self.next_fb = self.theta + cycles - low
        else:
            self.out["fb"] = 0
            self.next_fb = self.theta + cycles

    # state
    def running(self):
        return bool(self.inp["bias_en"] and self.out["bias_ok"] and not self.parked
                    and not self.p.ring_dead[self.inp["band"]])

    def i_prop(self):
        if not self.inp["prop_en"]:
            return 0.0
        b = self.inp["band"]
        return self.pump_scale * self.i_nctl * (
            self.out["up"] * self.p.gain_prop_up * self.p.table("alpha_up", b, self.vc)
            - self.out["dn"] * self.p.gain_prop_dn * self.p.table("alpha_dn", b, self.vc))

    def i_int_pump(self):
        if not self.inp["int_en"] or self.inp["preset"]:
            return 0.0
        b = self.inp["band"]
        return self.pump_scale * self.i_nctl * (
            self.out["up"] * self.p.gain_int_up * self.p.table("ba_up", b, self.vc)
            - self.out["dn"] * self.p.gain_int_dn * self.p.table("ba_dn", b, self.vc))

    def i_sum_now(self):
        if not self.inp["bias_en"]:
            return 0.0
        return self.i_dac + self.p.table("i_int", self.inp["band"], self.vc) + self.i_prop()

    def _tau(self):
        return self.p.tau_ring[self.inp["band"]]

    def _f(self, i_ring, dt=0.0):
        """The ring's frequency at a master current, dt from now."""
        return (self.ring_scale * self.p.f_ring(self.inp["band"], i_ring) + self.f_offset
                + self.f_drift * dt)

    def frequency(self):
        """The ring's present frequency (Hz), 0 while it is stopped."""
        return self._f(self.i_ring) if self.running() else 0.0

    def _dac_target(self):
        return self.p.i_dac[self.inp["band"]] if self.inp["bias_en"] else 0.0

    def _rates(self):
        """VC's slope, and the master's current and its slope, held over the next step."""
        p, b = self.p, self.inp["band"]
        if self.inp["preset"]:
            dvc = (p.vref - self.vc) / p.tau_preset
        else:
            dvc = (self.i_int_pump() - p.table("leak", b, self.vc) - self.extra_leak) / p.c_i
            if (self.vc <= 0 and dvc < 0) or (self.vc >= p.vdd and dvc > 0):
                dvc = 0.0
        if not self.inp["bias_en"]:
            return dvc, 0.0, 0.0
        di = p.gm(b, self.vc) * dvc
        if p.tau_dac > 0:
            di += (self._dac_target() - self.i_dac) / p.tau_dac
        return dvc, self.i_sum_now(), di

    def _step(self, dt, rates):
        """The ring's lagged current and the phase it gains over dt: the frequency is taken
        linear in that current between its values at both ends, so both are exact."""
        _, i_in, di_in = rates
        tau = self._tau()
        i1, i2, charge = _two_lags(self.i_lag, self.i_ring, i_in, di_in, tau, dt)
        if not self.running():
            return i1, i2, 0.0
        band = self.inp["band"]
        f0 = self.p.f_ring(band, self.i_ring)
        di = i2 - self.i_ring
        slope = ((self.p.f_ring(band, i2) - f0) / di if abs(di) > 1e-12
                 else self.p.k_ico(band, self.i_ring))
        cycles = f0 * dt + slope * (charge - self.i_ring * dt)
        return i1, i2, self.ring_scale * cycles + self.f_offset * dt + 0.5 * self.f_drift * dt * dt

    def _integrate(self, dt, rates):
        if dt <= 0:
            return
        p = self.p
        dvc = rates[0]
        i_sum = self.i_sum_now()
        self.i_lag, i_ring, gain = self._step(dt, rates)
        self.i_ring = i_ring
        self.theta += gain
        if self.inp["preset"]:
            self.vc = p.vref + (self.vc - p.vref) * math.exp(-dt / p.tau_preset)
        else:
            self.vc = min(max(self.vc + dvc * dt, 0.0), p.vdd)
        self.i_nctl = i_sum + (self.i_nctl - i_sum) * math.exp(-dt / p.tau_nctl)
        target = self._dac_target()
        if p.tau_dac > 0:
            self.i_dac = target + (self.i_dac - target) * math.exp(-dt / p.tau_dac)
        else:
            self.i_dac = target
        self.f_offset += self.f_drift * dt
        self.t += dt

    def _time_of_theta(self, target, rates, dt_max):
        """The time from now at which the phase reaches `target`, if before dt_max."""
        if not self.running():
            return INF
        need = target - self.theta
        if need <= 0:
            return 0.0
        if self._step(dt_max, rates)[2] < need:
            return INF
        lo, hi = 0.0, dt_max
        f_now = max(self.frequency(), 1.0)
        dt = min(max(need / f_now, 0.0), dt_max)
        for _ in range(80):
            err = self._step(dt, rates)[2] - need
            if abs(err) < 1e-11:
                return dt
            if err > 0:
                hi = dt
            else:
                lo = dt
            f_end = self._f(_two_lags(self.i_lag, self.i_ring, rates[1], rates[2], self._tau(),
                                      dt)[1], dt)
            nxt = dt - err / f_end if f_end > 0 else -1.0
            dt = nxt if lo < nxt < hi else 0.5 * (lo + hi)
        return dt

    def _vc_crossing(self, level, dvc, dt_max):
        if self.inp["preset"] or dvc == 0:
            return INF
        dt = (level - self.vc) / dvc
        return dt if 0 < dt <= dt_max else INF

    def next_event(self):
        """When the model must next be called: its next event, or at most max_step away."""
        return self.t + self._plan()[1]

    def _plan(self):
        """The rates held over the next step, the step and its phase event; kept until the state
        moves, since a driver asks for it again before it steps."""
        key = (self.t, self.theta, self.vc, self.next_fb, self.next_ref, self.ref_stop,
               self.max_step, self.ring_scale, self.f_offset, self.f_drift, self.extra_leak,
               self.pump_scale)
        if self._memo is None or self._memo[0] != key:
            rates = self._rates()
            self._memo = (key, rates, *self._next(rates))
        return self._memo[1:]

    def _next(self, rates):
        p = self.p
        dt = self.max_step
        if p.tau_dac > 0 and abs(self.i_dac - self._dac_target()) > 1e-4 * abs(self._dac_target()):
            dt = min(dt, 0.25 * p.tau_dac)
        ref_at = self.next_ref if self.next_ref < self.ref_stop else self.ref_stop
        for when in (ref_at, self.rst_at, self.upl_at, self.dnl_at, self.bias_ok_at):
            dt = min(dt, when - self.t)
        if self.inp["win_en"] and not self.inp["preset"]:
            for level in (p.vref + p.vc_above, p.vref + p.vc_below):
                dt = min(dt, self._vc_crossing(level, rates[0], dt))
        target = min(self.next_fb, self.next_mon, self.park_at)
        dt_theta = self._time_of_theta(target, rates, dt) if target < INF else INF
        return min(dt, dt_theta), target if dt_theta <= dt else None

    def advance(self, t_end):
        """Runs the loop to t_end; returns the output changes [(time, name, level)]."""
        changes = []
        while True:
            rates, dt, theta_event = self._plan()
            dt = max(dt, 0.0)
            if self.t + dt > t_end:
                self._integrate(t_end - self.t, rates)
                self._reported = dict(self.out)
                return changes
            self._integrate(dt, rates)
            if theta_event is not None:
                self.theta = theta_event
            changes += self._events()
            if self.trace is not None:
                self.trace.append((self.t, self.frequency(), self.vc))

    def run(self, t_end):
        return self.advance(t_end)

    def _events(self):
        p, t = self.p, self.t
        eps = 1e-15
        changes = []
        self._memo = None

        def put(name, level):
            if self.out[name] != level:
                self.out[name] = level
                changes.append((t, name, level))

        if self.bias_ok_at <= t + eps:
            self.bias_ok_at = INF
            put("bias_ok", 1)

        # reference
        if self.ref_stop <= t + eps:
            self.ref_stop = INF
            self.next_ref = INF
            if self.out["ref"] != self.ref_stop_level:
                self._ref_edge(put)
        if self.next_ref <= t + eps:
            self.next_ref += self.t_ref_half
            self._ref_edge(put)

        # ring phase: dividers, monitor, park
        if self.next_fb <= self.theta + 1e-9:
            n, d = self._n(), self._duty()
            if self.out["fb"]:
                put("fb", 0)
                self.next_fb += n * (1 - d)
            else:
                put("fb", 1)
                self.next_fb += n * d
                self.fb_rises.append(t)
                if not self.out["dn"]:
                    put("dn", 1)
                    self.dn_at = t
                    self.dnl_at = t + p.t_flag
                    if self.out["up"]:
                        self.rst_at = t + p.t_rst
        if self.next_mon <= self.theta + 1e-9:
            put("mon", 1 - self.out["mon"])
            self.next_mon += 8
        if self.park_at <= self.theta + 1e-9:
            self.parked = True
            self.park_at = INF

        # pfd reset and pulse-width flags
        if self.rst_at <= t + eps:
            self._reset_charge()
            self.rst_at = self.upl_at = self.dnl_at = INF
            for name in ("up", "dn", "upl", "dnl"):
                put(name, 0)
        if self.upl_at <= t + eps:
            self.upl_at = INF
            put("upl", self.out["up"])
        if self.dnl_at <= t + eps:
            self.dnl_at = INF
            put("dnl", self.out["dn"])
        return changes + self._levels()

    def _reset_charge(self):
        """The charge each pump adds at a PFD reset, beyond its pulses' gain times their width,
        at the cycle's phase error: into VC through C_i, and into ISUM as an impulse through the
        ring's lags and NCTL's."""
        p, b = self.p, self.inp["band"]
        error = self.dn_at - self.up_at
        if self.inp["int_en"] and not self.inp["preset"]:
            mean = 0.5 * (p.table("ba_up", b, self.vc) + p.table("ba_dn", b, self.vc))
            charge = self.pump_scale * self.i_nctl * mean * p.excess("int", error)
            self.vc = min(max(self.vc + charge / p.c_i, 0.0), p.vdd)
        if self.inp["prop_en"] and self.inp["bias_en"]:
            mean = 0.5 * (p.table("alpha_up", b, self.vc) + p.table("alpha_dn", b, self.vc))
            charge = self.pump_scale * self.i_nctl * mean * p.excess("prop", error)
            self.i_lag += charge / self._tau()
            self.i_nctl += charge / p.tau_nctl

    def _ref_edge(self, put):
        level = 1 - self.out["ref"]
        put("ref", level)
        if level:
            self.ref_rises.append(self.t)
            if not self.out["up"]:
                put("up", 1)
                self.up_at = self.t
                self.upl_at = self.t + self.p.t_flag
                if self.out["dn"]:
                    self.rst_at = self.t + self.p.t_rst

    def _levels(self):
        """vcwin's outputs, which follow VC at once."""
        p, changes = self.p, []
        on = self.inp["win_en"]
        for name, level in (("above", int(on and self.vc > p.vref + p.vc_above - 1e-12)),
                            ("below", int(on and self.vc < p.vref + p.vc_below + 1e-12))):
            if self.out[name] != level:
                self.out[name] = level
                changes.append((self.t, name, level))
        return changes

    def copy(self):
        return copy.deepcopy(self)


def locked(p, n, band=None, vc=None, phase_error=0.0):
    """A loop running at band and VC, both pumps on, FB's next rising edge `phase_error` after
    REF's (positive: FB late), every lag and the NCTL filter settled.

    band and VC default to the search's band and the VC at which it runs at n * f_ref.
    """
    if band is None:
        band, vc0 = search_band(p, n)
        vc = vc0 if vc is None else vc
    elif vc is None:
        vc = lock_vc(p, band, n)
    loop = Loop(p, max_step=50e-9, bias_en=1, band=band, m_div=n // 2, win_en=1)
    loop.out["bias_ok"] = 1
    loop.bias_ok_at = INF
    loop.vc = vc
    loop.i_dac = p.i_dac[band]
    loop.i_nctl = p.i_sum(band, vc)
    loop.i_lag = loop.i_ring = loop.i_nctl
    f0 = p.f_vc(band, vc)
    loop.set(0.0, osc_stby_n=1, prop_en=1, int_en=1, div_rst_n=1)
    loop.theta = 0.0
    loop.out["fb"] = 0
    loop.next_fb = f0 * (loop.next_ref + phase_error)
    if loop.next_fb <= 0:
        raise LoopError("the phase error puts FB's edge before the run")
    return loop
