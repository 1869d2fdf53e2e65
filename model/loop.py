import copy
import json
import math
from dataclasses import dataclass, field, asdict

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

INF = math.inf
INPUTS = ("bias_en", "fast", "preset", "osc_stby_n", "div_rst_n", "band", "m_div",
          "prop_en", "int_en", "win_en", "mon_en")
OUTPUTS = ("ref", "fb", "up", "dn", "upl", "dnl", "above", "below", "bias_ok", "mon")


class LoopError(ValueError):
    pass


@dataclass
class Params:
    """A corner's loop, as its blocks measure it.

    Tables over VC are on the grid `vc` (VC - VREF); tables per band have 16 rows. Currents are
    in amperes, positive into the node named (leak: out of VC).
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
    vc_window: float = 0.15
    tau_preset: float = 100e-9
    t_bias: float = 0.5e-6
    tau_dac: float = 0.0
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
        for name in ("c_i", "t_rst", "tau_nctl", "f_ref"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise LoopError(f"parameter {name} must be positive, not {value}")
        if self.t_flag is None:
            self.t_flag = self.t_rst + 0.25e-9
        self._curves = []
        for b in range(16):
            i = np.asarray(self.ring_i[b], float)
            f = np.asarray(self.ring_f[b], float)
            order = np.argsort(i)
            i, f = i[order], f[order]
            if i.size < 2 or np.any(np.diff(i) <= 0) or np.any(np.diff(f) <= 0):
                raise LoopError(f"band {b}: the ring's frequency must rise with its current")
            self._curves.append(PchipInterpolator(i, f, extrapolate=False))
            self.ring_i[b], self.ring_f[b] = i, f

    # ring
    def f_ring(self, band, i_sum):
        """The ring's settled frequency at a band and a master current; linear past the table."""
        i, f = self.ring_i[band], self.ring_f[band]
        if i_sum < i[0]:
            return max(f[0] + (i_sum - i[0]) * (f[1] - f[0]) / (i[1] - i[0]), 0.0)
        if i_sum > i[-1]:
            return f[-1] + (i_sum - i[-1]) * (f[-1] - f[-2]) / (i[-1] - i[-2])
        return float(self._curves[band](i_sum))

    def k_ico(self, band, i_sum):
        i, f = self.ring_i[band], self.ring_f[band]
        if i_sum <= i[0]:
            return (f[1] - f[0]) / (i[1] - i[0])
        if i_sum >= i[-1]:
            return (f[-1] - f[-2]) / (i[-1] - i[-2])
        return float(self._curves[band](i_sum, 1))

    # tables over VC
    def table(self, name, band, vc):
        return float(np.interp(vc - self.vref, self.vc, getattr(self, name)[band]))

    def gm(self, band, vc):
        x = vc - self.vref
        g = np.diff(self.i_int[band]) / np.diff(self.vc)
        k = int(np.clip(np.searchsorted(self.vc, x) - 1, 0, g.size - 1))
        return float(g[k]) if self.vc[0] <= x <= self.vc[-1] else 0.0

    def i_sum(self, band, vc):
        return float(self.i_dac[band] + self.table("i_int", band, vc))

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
    """The band the logic settles on: a binary search for the fastest band not above the
    target at VREF, then one-band steps while the locked VC is outside VREF +- vc_window."""
    target = n * p.f_ref
    band = 0
    for bit in (8, 4, 2, 1):
        if p.f_vc(band | bit, p.vref) <= target:
            band |= bit
    for _ in range(max_steps + 1):
        lo, hi = p.vref - p.vc_window, p.vref + p.vc_window
        if p.f_vc(band, hi) < target:
            step = +1
        elif p.f_vc(band, lo) > target:
            step = -1
        else:
            return band, lock_vc(p, band, n)
        band += step
        if not 0 <= band <= 15:
            break
    raise LoopError(f"N = {n}: no band locks inside VREF +- {p.vc_window} V")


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
    I_SUM = I_dac + I_int(VC) +- alpha * I_nctl while cp_prop is on and UP or DN is high;
    the ring's current follows I_SUM through two equal lags tau_ring[band] (its mirrors), and
    its phase is the integral of f_ring(band, that current); C_i dVC/dt = +- beta*alpha *
    I_nctl - I_leak(VC) while cp_int is on; I_nctl follows I_SUM with tau_nctl. An outside
    driver calls set() with the logic's outputs and advance() up to next_event(), and applies the
    changes each returns.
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
        self.ref_rises, self.fb_rises = [], []
        self.trace = None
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

    def resume_ref(self, at):
        """REF runs again from `at`, with an edge at `at`."""
        self.ref_stop = INF
        self.next_ref = at

    def shift_ref(self, delta):
        """Every REF edge from now on comes `delta` later: a step of the reference's phase."""
        self.next_ref += delta

    # state
    def running(self):
        return bool(self.inp["bias_en"] and self.out["bias_ok"] and not self.parked)

    def i_prop(self):
        if not self.inp["prop_en"]:
            return 0.0
        b = self.inp["band"]
        return self.i_nctl * (self.out["up"] * self.p.table("alpha_up", b, self.vc)
                              - self.out["dn"] * self.p.table("alpha_dn", b, self.vc))

    def i_int_pump(self):
        if not self.inp["int_en"] or self.inp["preset"]:
            return 0.0
        b = self.inp["band"]
        return self.i_nctl * (self.out["up"] * self.p.table("ba_up", b, self.vc)
                              - self.out["dn"] * self.p.table("ba_dn", b, self.vc))

    def i_sum_now(self):
        if not self.inp["bias_en"]:
            return 0.0
        return self.i_dac + self.p.table("i_int", self.inp["band"], self.vc) + self.i_prop()

    def _tau(self):
        return self.p.tau_ring[self.inp["band"]]

    def frequency(self):
        """The ring's present frequency (Hz), 0 while it is stopped."""
        return self.p.f_ring(self.inp["band"], self.i_ring) if self.running() else 0.0

    def _rates(self):
        """VC's slope, and the master's current and its slope, held over the next step."""
        p, b = self.p, self.inp["band"]
        if self.inp["preset"]:
            dvc = (p.vref - self.vc) / p.tau_preset
        else:
            dvc = (self.i_int_pump() - p.table("leak", b, self.vc)) / p.c_i
            if (self.vc <= 0 and dvc < 0) or (self.vc >= p.vdd and dvc > 0):
                dvc = 0.0
        if not self.inp["bias_en"]:
            return dvc, 0.0, 0.0
        return dvc, self.i_sum_now(), p.gm(b, self.vc) * dvc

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
        return i1, i2, f0 * dt + slope * (charge - self.i_ring * dt)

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
        target = p.i_dac[self.inp["band"]] if self.inp["bias_en"] else 0.0
        if p.tau_dac > 0:
            self.i_dac = target + (self.i_dac - target) * math.exp(-dt / p.tau_dac)
        else:
            self.i_dac = target
        self.t += dt

    def _time_of_theta(self, target, rates, dt_max):
        """The time from now at which the phase reaches `target`, if before dt_max."""
        if not self.running():
            return INF
        need = target - self.theta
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
            f_end = self.p.f_ring(self.inp["band"], _two_lags(self.i_lag, self.i_ring, rates[1],
                                                             rates[2], self._tau(), dt)[1])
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
        rates = self._rates()
        return self.t + self._next(rates)[0]

    def _next(self, rates):
        p = self.p
        dt = self.max_step
        ref_at = self.next_ref if self.next_ref < self.ref_stop else self.ref_stop
        for when in (ref_at, self.rst_at, self.upl_at, self.dnl_at, self.bias_ok_at):
            dt = min(dt, when - self.t)
        if self.inp["win_en"] and not self.inp["preset"]:
            for level in (p.vref + p.vc_window, p.vref - p.vc_window):
                dt = min(dt, self._vc_crossing(level, rates[0], dt))
        target = min(self.next_fb, self.next_mon, self.park_at)
        dt_theta = self._time_of_theta(target, rates, dt) if target < INF else INF
        return min(dt, dt_theta), target if dt_theta <= dt else None

    def advance(self, t_end):
        """Runs the loop to t_end; returns the output changes [(time, name, level)]."""
        changes = []
        while True:
            rates = self._rates()
            dt, theta_event = self._next(rates)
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

    def _ref_edge(self, put):
        level = 1 - self.out["ref"]
        put("ref", level)
        if level:
            self.ref_rises.append(self.t)
            if not self.out["up"]:
                put("up", 1)
                self.upl_at = self.t + self.p.t_flag
                if self.out["dn"]:
                    self.rst_at = self.t + self.p.t_rst

    def _levels(self):
        """vcwin's outputs, which follow VC at once."""
        p, changes = self.p, []
        on = self.inp["win_en"]
        for name, level in (("above", int(on and self.vc > p.vref + p.vc_window - 1e-12)),
                            ("below", int(on and self.vc < p.vref - p.vc_window + 1e-12))):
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
