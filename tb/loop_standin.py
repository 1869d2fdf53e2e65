"""A small time-domain stand-in of the analog loop around yelring_ctrl, for the cocotb bench.

It drives the logic's inputs (REF, FB, UP, DN, BIAS_OK, ABOVE, BELOW) from its outputs (bias EN,
PRESET, ring STBY_N, dividers' RST_N, band, M, pump enables, vcwin EN), edge by edge:

    ring      f = f0 + band * f_step + K_v * (VC - VREF) + f_offset
              times (1 + alpha) while UP, (1 - alpha) while DN, when cp_prop is enabled
              (the proportional pump injects alpha * I_SUM into the starving node)
    FB        f / (2 M), duty `fb_duty`; held low while the dividers are in reset, frozen
              while the ring is parked; reaches the logic after `fb_delay`
    PFD       tri-state on REF's and FB's rising edges, both outputs reset `t_pfd_rst` after
              both are high; DN reaches the logic after `dn_delay`
    VC        dVC/dt = +-beta * alpha * f / (K_ico * C_i) while UP or DN and cp_int is enabled
              (I_int = beta * I_prop, I_SUM = f / K_ico); PRESET pulls VC to VREF with
              `preset_tau`; VC stays within VREF +- `vc_span` (the pump's compliance)
    vcwin     ABOVE = VC > VREF + 0.15 V, BELOW = VC < VREF - 0.15 V, while its EN is high
    bias      BIAS_OK rises `bias_delay` after bias EN, falls with it (never, if None)

The values are the architecture's targets (Loop design): band 0 at 520 MHz, 45 MHz a band,
K_v = 250 MHz/V, K_ico = 2 MHz/uA, alpha = 0.2, beta = 0.4, C_i = 40 pF, so the integral zero is
about 0.2 MHz and the loop bandwidth about 2 MHz. Once DN sticks after the reference stops, the
ring runs at (1 - alpha) f until cp_prop is tri-stated: FB is stretched by 1 / (1 - alpha) (R12).

Time is kept in integer picoseconds (the runner sets the simulator's time step to 1 ps). Between
events the rates are held; a step is at most `max_step`, so the model answers a change of the
logic's outputs within that time.
"""

import heapq
import math

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

INF = 1 << 62


def _bit(handle):
    return int(handle.value)


class LoopStandIn:
    """The loop's analog blocks around the logic, advanced in small steps between edges."""

    def __init__(self, dut, **kw):
        self.dut = dut
        self.f0 = kw.pop("f0", 520e6)
        self.f_step = kw.pop("f_step", 45e6)
        self.kv = kw.pop("kv", 250e6)
        self.alpha = kw.pop("alpha", 0.2)
        self.beta = kw.pop("beta", 0.4)
        self.kico = kw.pop("kico", 2e12)          # Hz/A
        self.ci = kw.pop("ci", 40e-12)
        self.vref = kw.pop("vref", 0.55)
        self.win = kw.pop("win", 0.15)
        self.vc_span = kw.pop("vc_span", 0.35)
        self.vc = kw.pop("vc0", 0.0)              # hold capacitor starts discharged
        self.preset_tau = kw.pop("preset_tau", 100e-9)
        self.t_pfd_rst = kw.pop("t_pfd_rst", 200)  # ps
        self.bias_delay = kw.pop("bias_delay", 1_000_000)  # ps, None: never
        self.fb_duty = kw.pop("fb_duty", 0.5)
        self.fb_delay = kw.pop("fb_delay", 0)      # ps, FB as the logic sees it
        self.dn_delay = kw.pop("dn_delay", 0)      # ps, DN as the logic sees it
        self.max_step = kw.pop("max_step", 1000)   # ps
        self.t_ref_half = kw.pop("t_ref_half", 10_000)  # ps: 50 MHz
        self.f_offset = kw.pop("f_offset", 0.0)    # Hz added to the ring
        self.f0_drift = kw.pop("f0_drift", 0.0)    # Hz/s applied to f0 from drift_from
        self.drift_from = INF
        self.loop_open = kw.pop("loop_open", False)  # pumps have no effect
        self.record = kw.pop("record", False)      # keep REF rising and FB falling times
        if kw:
            raise TypeError(f"unknown stand-in settings: {sorted(kw)}")

        self.t = 0
        self.ref = 0
        self.ref_next = self.t_ref_half            # first REF edge: rising at 10 ns
        self.ref_stop_at = INF
        self.ref_stop_level = 0
        self.ref_resume_at = INF
        self.t_last_ref_edge = None
        self.phi = self.fb_duty                    # FB phase in cycles; FB high while frac < duty
        self.fb = 0
        self.up = 0
        self.dn = 0
        self.rst_at = INF
        self.bias_ok = 0
        self.bias_ok_at = INF
        self.above = 0
        self.below = 0
        self.pending = []                          # (time, seq, handle, value)
        self.seq = 0
        self.running = False
        self.ref_rises = []
        self.fb_falls = []
        self.fb_rises_model = 0
        self.fb_script = []                        # scripted FB edges: [(time, level)], in order

    # ---- control from the tests ----
    def stop_ref(self, at_ps, level):
        """From at_ps on, REF stays at `level` (an edge at at_ps if it was at the other level)."""
        self.ref_stop_at = at_ps
        self.ref_stop_level = level

    def resume_ref(self, at_ps):
        """REF toggles again from at_ps on, starting with an edge at at_ps."""
        self.ref_resume_at = at_ps

    def script_fb(self, edges):
        """From now on FB follows the given edges [(time_ps, level)] instead of the ring."""
        self.fb_script = sorted(edges)

    def start_drift(self, rate_hz_per_s):
        self.f0_drift = rate_hz_per_s
        self.drift_from = self.t

    def ring_freq(self):
        f0 = self.f0
        if self.t > self.drift_from:
            f0 += self.f0_drift * (self.t - self.drift_from) * 1e-12
        return f0 + self.band * self.f_step + self.kv * (self.vc - self.vref) + self.f_offset

    # ---- pins ----
    def _write(self, handle, value, delay=0):
        if delay <= 0:
            handle.value = value
        else:
            self.seq += 1
            heapq.heappush(self.pending, (self.t + delay, self.seq, handle, value))

    def _read_outputs(self):
        d = self.dut
        self.bias_en = _bit(d.bias_en)
        self.preset = _bit(d.preset)
        self.osc_on = _bit(d.osc_stby_n)
        self.div_on = _bit(d.div_rst_n)
        self.band = int(d.band.value)
        m = int(d.m_div.value)
        self.n_div = 2 * m if 6 <= m <= 10 else 0
        self.prop_en = _bit(d.prop_en)
        self.int_en = _bit(d.int_en)
        self.win_en = _bit(d.win_en)

    async def run(self):
        d = self.dut
        self.running = True
        self.t = int(get_sim_time("ps"))
        self.ref_next += self.t
        while self.running:
            self._read_outputs()

            # Bias: BIAS_OK follows bias EN after bias_delay.
            if not self.bias_en:
                self.bias_ok_at = INF
                if self.bias_ok:
                    self.bias_ok = 0
                    d.bias_ok.value = 0
            elif not self.bias_ok and self.bias_ok_at == INF and self.bias_delay is not None:
                self.bias_ok_at = self.t + self.bias_delay

            # Ring and FB rates.
            f_nom = self.ring_freq() if (self.osc_on and self.bias_en) else 0.0
            f_nom = max(f_nom, 0.0)
            f = f_nom
            if self.prop_en and not self.loop_open:
                f *= 1.0 + self.alpha * (self.up - self.dn)
            if not self.div_on or self.n_div == 0:
                if self.fb:
                    self.fb = 0
                    self._write(d.fb_clk, 0, self.fb_delay)
                self.phi = self.fb_duty
                f_fb = 0.0
            else:
                f_fb = f / self.n_div
            slope = 0.0
            if self.int_en and not self.loop_open and not self.preset:
                slope = self.beta * self.alpha * f_nom / (self.kico * self.ci) * (self.up - self.dn)

            # Next event.
            t_fb = INF
            if self.fb_script:
                t_fb = self.fb_script[0][0]
                f_fb = 0.0
            elif f_fb > 0.0:
                k = math.floor(self.phi)
                frac = self.phi - k
                boundary = k + self.fb_duty if frac < self.fb_duty else k + 1
                t_fb = self.t + max(1, math.ceil((boundary - self.phi) / f_fb * 1e12))
            t_ref = self.ref_next if self.ref_stop_at == INF or self.ref_next < self.ref_stop_at else INF
            t_pend = self.pending[0][0] if self.pending else INF
            t1 = min(t_fb, t_ref, self.ref_stop_at, self.ref_resume_at, self.rst_at, t_pend,
                     self.bias_ok_at, self.t + self.max_step)
            dt = t1 - self.t
            await Timer(dt, unit="ps")
            if not self.running:
                break
            dts = dt * 1e-12

            # Integrate.
            self.phi += f_fb * dts
            if self.preset:
                self.vc = self.vref + (self.vc - self.vref) * math.exp(-dts / self.preset_tau)
            elif slope:
                self.vc += slope * dts
            self.vc = min(max(self.vc, self.vref - self.vc_span), self.vref + self.vc_span)
            self.t = t1

            # Delayed pin writes due now.
            while self.pending and self.pending[0][0] <= self.t:
                _, _, handle, value = heapq.heappop(self.pending)
                handle.value = value

            if self.bias_ok_at <= self.t:
                self.bias_ok_at = INF
                self.bias_ok = 1
                d.bias_ok.value = 1

            # REF.
            if self.ref_stop_at <= self.t:
                self.ref_stop_at = INF
                self.ref_next = INF
                if self.ref != self.ref_stop_level:
                    self._ref_edge()
            if self.ref_resume_at <= self.t:
                self.ref_resume_at = INF
                self.ref_next = self.t
            if self.ref_next <= self.t:
                self._ref_edge()
                self.ref_next = self.t + self.t_ref_half

            # FB.
            level = self.fb
            if self.fb_script:
                if self.fb_script[0][0] <= self.t:
                    level = self.fb_script.pop(0)[1]
            elif f_fb > 0.0:
                frac = self.phi - math.floor(self.phi)
                level = 1 if frac < self.fb_duty else 0
            if level != self.fb:
                self.fb = level
                self._write(d.fb_clk, level, self.fb_delay)
                if level:
                    self.fb_rises_model += 1
                    if not self.dn:
                        self.dn = 1
                        self._write(d.dn, 1, self.dn_delay)
                        if self.up:
                            self.rst_at = self.t + self.t_pfd_rst
                elif self.record:
                    self.fb_falls.append(self.t + self.fb_delay)

            # PFD reset.
            if self.rst_at <= self.t:
                self.rst_at = INF
                self.up = 0
                self.dn = 0
                d.up.value = 0
                self._write(d.dn, 0, self.dn_delay)

            # Window comparator.
            above = int(self.win_en and self.vc > self.vref + self.win)
            below = int(self.win_en and self.vc < self.vref - self.win)
            if above != self.above:
                self.above = above
                d.above.value = above
            if below != self.below:
                self.below = below
                d.below.value = below

    def _ref_edge(self):
        d = self.dut
        self.ref ^= 1
        d.ref_clk.value = self.ref
        self.t_last_ref_edge = self.t
        if self.ref:
            if self.record:
                self.ref_rises.append(self.t)
            if not self.up:
                self.up = 1
                d.up.value = 1
                if self.dn:
                    self.rst_at = self.t + self.t_pfd_rst

    def stop(self):
        self.running = False
