"""Time-domain stand-in of the analog loop around yelring_ctrl, for the cocotb bench.

    ring   f = f0 + band * f_step + kv * (VC - VREF) + f_offset, times (1 + alpha (UP - DN))
           while cp_prop is enabled
    FB     f / (2 M), high for ceil(M / 2) / M of its period (divm), low while the dividers
           are in reset
    MON    f / 16 while MON_EN is high
    PFD    tri-state on rising edges, reset t_pfd_rst after both are high; UPL and DNL rise
           when UP or DN has been high for t_wide and fall with it
    VC     dVC/dt = beta * alpha * f / (kico * ci) * (UP - DN) while cp_int is enabled, plus
           vc_leak / ci; PRESET pulls it to VREF with preset_tau; clamped to VREF +- vc_span
    vcwin  ABOVE and BELOW at VREF +- 0.15 V while WIN_EN is high
    bias   BIAS_OK bias_delay after bias EN (0.6 us, the bias cell at ss; never, when None)

Time is kept in integer picoseconds. The stand-in wakes at its own next edge, at once when a pump
enable changes, and at least every max_step for the logic's other outputs.
"""

import heapq
import math

from cocotb.triggers import First, Timer
from cocotb.utils import get_sim_time

INF = 1 << 62


class LoopStandIn:
    def __init__(self, dut, **kw):
        self.dut = dut
        self.f0 = kw.pop("f0", 520e6)
        self.f_step = kw.pop("f_step", 45e6)
        self.kv = kw.pop("kv", 250e6)
        self.alpha = kw.pop("alpha", 0.2)
        self.beta = kw.pop("beta", 0.4)
        self.kico = kw.pop("kico", 2e12)
        self.ci = kw.pop("ci", 40e-12)
        self.vref = kw.pop("vref", 0.55)
        self.win = kw.pop("win", 0.15)
        self.vc_span = kw.pop("vc_span", 0.35)
        self.vc = kw.pop("vc0", 0.0)
        self.vc_leak = kw.pop("vc_leak", 0.0)
        self.preset_tau = kw.pop("preset_tau", 100e-9)
        self.t_pfd_rst = kw.pop("t_pfd_rst", 200)
        self.t_wide = kw.pop("t_wide", 450)
        self.bias_delay = kw.pop("bias_delay", 600_000)
        self.fb_duty = kw.pop("fb_duty", None)
        self.fb_delay = kw.pop("fb_delay", 0)
        self.dn_delay = kw.pop("dn_delay", 0)
        self.max_step = kw.pop("max_step", 10_000)
        self.t_ref_half = kw.pop("t_ref_half", 10_000)
        self.f_offset = kw.pop("f_offset", 0.0)
        self.f0_drift = kw.pop("f0_drift", 0.0)
        self.loop_open = kw.pop("loop_open", False)
        self.ring_stuck = kw.pop("ring_stuck", False)
        self.record = kw.pop("record", False)
        if kw:
            raise TypeError(f"unknown stand-in settings: {sorted(kw)}")

        self.t = 0
        self.drift_from = INF
        self.ref = 0
        self.ref_next = self.t_ref_half
        self.ref_stop_at = INF
        self.ref_stop_level = 0
        self.ref_resume_at = INF
        self.t_last_ref_edge = None
        self.phi = 0.5
        self.fb = 0
        self.psi = 0.5
        self.mon = 0
        self.up = self.dn = 0
        self.upl = self.dnl = 0
        self.up_since = self.dn_since = INF
        self.rst_at = INF
        self.bias_ok = 0
        self.bias_ok_at = INF
        self.above = self.below = 0
        self.pending = []
        self.seq = 0
        self.running = False
        self.ref_rises = []
        self.fb_falls = []
        self.widest_up = 0
        self.widest_dn = 0
        self.fb_script = []
        self.n_div = 0
        self.mon_edges = 0

    # test controls
    def stop_ref(self, at_ps, level):
        """From at_ps on REF stays at `level` (with one edge at at_ps if it was at the other)."""
        self.ref_stop_at = at_ps
        self.ref_stop_level = level

    def resume_ref(self, at_ps):
        """REF toggles again from at_ps on, starting with an edge at at_ps."""
        self.ref_resume_at = at_ps

    def script_fb(self, edges):
        """FB follows the edges [(time_ps, level)] instead of the ring until they run out."""
        self.fb_script = sorted(edges)

    def start_drift(self, rate_hz_per_s):
        self.f0 += self.f0_drift * max(0, self.t - self.drift_from) * 1e-12
        self.f0_drift = rate_hz_per_s
        self.drift_from = self.t

    def ring_freq(self):
        if self.ring_stuck:
            return 0.0
        f0 = self.f0 + self.f0_drift * max(0, self.t - self.drift_from) * 1e-12
        return f0 + self.band * self.f_step + self.kv * (self.vc - self.vref) + self.f_offset

    def stop(self):
        self.running = False

    # pins
    def _write(self, handle, value, delay=0):
        if delay <= 0:
            handle.value = value
        else:
            self.seq += 1
            heapq.heappush(self.pending, (self.t + delay, self.seq, handle, value))

    def _read_outputs(self):
        d = self.dut
        self.bias_en = int(d.bias_en.value)
        self.preset = int(d.preset.value)
        self.osc_on = int(d.osc_stby_n.value)
        self.div_on = int(d.div_rst_n.value)
        self.band = int(d.band.value)
        m = int(d.m_div.value)
        self.n_div = 2 * m if 6 <= m <= 10 else 0
        self.duty = self.fb_duty if self.fb_duty is not None else \
            (math.ceil(m / 2) / m if m else 0.5)
        self.prop_en = int(d.prop_en.value)
        self.int_en = int(d.int_en.value)
        self.win_en = int(d.win_en.value)
        self.mon_en = int(d.mon_en.value)

    def _watch(self):
        d = self.dut
        return [d.prop_en.value_change, d.int_en.value_change]

    @staticmethod
    def _next_boundary(phase, duty, rate, t):
        if rate <= 0.0:
            return INF
        k = math.floor(phase)
        boundary = k + duty if phase - k < duty else k + 1
        return t + max(1, math.ceil((boundary - phase) / rate * 1e12))

    async def run(self):
        d = self.dut
        self.running = True
        self.t = int(get_sim_time("ps"))
        self.ref_next += self.t
        watch = self._watch()
        while self.running:
            self._read_outputs()

            if not self.bias_en:
                self.bias_ok_at = INF
                if self.bias_ok:
                    self.bias_ok = 0
                    d.bias_ok.value = 0
            elif not self.bias_ok and self.bias_ok_at == INF and self.bias_delay is not None:
                self.bias_ok_at = self.t + self.bias_delay

            # rates
            f_nom = max(self.ring_freq(), 0.0) if (self.osc_on and self.bias_en) else 0.0
            f = f_nom
            if self.prop_en and not self.loop_open:
                f *= 1.0 + self.alpha * (self.up - self.dn)
            if not self.div_on or self.n_div == 0:
                if self.fb:
                    self.fb = 0
                    self._write(d.fb_clk, 0, self.fb_delay)
                self.phi = self.duty
                f_fb = 0.0
            else:
                f_fb = f / self.n_div
            if self.mon_en:
                f_mon = f / 16
            else:
                if self.mon:
                    self.mon = 0
                    d.mon_clk.value = 0
                self.psi = 0.5
                f_mon = 0.0
            slope = 0.0
            if not self.preset:
                slope = self.vc_leak / self.ci
                if self.int_en and not self.loop_open:
                    slope += (self.beta * self.alpha * f_nom / (self.kico * self.ci)
                              * (self.up - self.dn))

            # next edge
            if self.fb_script:
                t_fb = self.fb_script[0][0]
                f_fb = 0.0
            else:
                t_fb = self._next_boundary(self.phi, self.duty, f_fb, self.t)
            t_mon = self._next_boundary(self.psi, 0.5, f_mon, self.t)
            t_ref = self.ref_next if self.ref_next < self.ref_stop_at else INF
            t_wide = min(self.up_since + self.t_wide if self.up and not self.upl else INF,
                         self.dn_since + self.t_wide if self.dn and not self.dnl else INF)
            t_pend = self.pending[0][0] if self.pending else INF
            t1 = min(t_fb, t_mon, t_ref, self.ref_stop_at, self.ref_resume_at, self.rst_at,
                     t_wide, t_pend, self.bias_ok_at, self.t + self.max_step)
            await First(Timer(t1 - self.t, unit="ps"), *watch)
            if not self.running:
                break
            now = int(get_sim_time("ps"))
            dts = (now - self.t) * 1e-12

            # integrate
            self.phi += f_fb * dts
            self.psi += f_mon * dts
            if self.preset:
                self.vc = self.vref + (self.vc - self.vref) * math.exp(-dts / self.preset_tau)
            elif slope:
                self.vc += slope * dts
            self.vc = min(max(self.vc, self.vref - self.vc_span), self.vref + self.vc_span)
            self.t = now
            self._events()

    def _events(self):
        d = self.dut
        t = self.t
        while self.pending and self.pending[0][0] <= t:
            _, _, handle, value = heapq.heappop(self.pending)
            handle.value = value

        if self.bias_ok_at <= t:
            self.bias_ok_at = INF
            self.bias_ok = 1
            d.bias_ok.value = 1

        # REF
        if self.ref_stop_at <= t:
            self.ref_stop_at = INF
            self.ref_next = INF
            if self.ref != self.ref_stop_level:
                self._ref_edge()
        if self.ref_resume_at <= t:
            self.ref_resume_at = INF
            self.ref_next = t
        if self.ref_next <= t:
            self._ref_edge()
            self.ref_next = t + self.t_ref_half

        # FB
        level = self.fb
        if self.fb_script:
            if self.fb_script[0][0] <= t:
                level = self.fb_script.pop(0)[1]
        elif self.n_div and self.div_on:
            level = 1 if self.phi - math.floor(self.phi) < self.duty else 0
        if level != self.fb:
            self.fb = level
            self._write(d.fb_clk, level, self.fb_delay)
            if level:
                if not self.dn:
                    self._pulse_start("dn")
            elif self.record:
                self.fb_falls.append(t + self.fb_delay)

        # MON
        if self.mon_en:
            level = 1 if self.psi - math.floor(self.psi) < 0.5 else 0
            if level != self.mon:
                self.mon = level
                d.mon_clk.value = level
                self.mon_edges += level

        # PFD reset, then the wide-pulse outputs
        if self.rst_at <= t:
            self.rst_at = INF
            self._pulse_end("up")
            self._pulse_end("dn")
        if self.up and not self.upl and t - self.up_since >= self.t_wide:
            self.upl = 1
            d.upl.value = 1
        if self.dn and not self.dnl and t - self.dn_since >= self.t_wide:
            self.dnl = 1
            self._write(d.dnl, 1, self.dn_delay)

        # window comparator
        above = int(bool(self.win_en) and self.vc > self.vref + self.win)
        below = int(bool(self.win_en) and self.vc < self.vref - self.win)
        if above != self.above:
            self.above = above
            d.above.value = above
        if below != self.below:
            self.below = below
            d.below.value = below

    def _pulse_start(self, which):
        d = self.dut
        if which == "up":
            self.up = 1
            self.up_since = self.t
            d.up.value = 1
        else:
            self.dn = 1
            self.dn_since = self.t
            self._write(d.dn, 1, self.dn_delay)
        if self.up and self.dn:
            self.rst_at = self.t + self.t_pfd_rst

    def _pulse_end(self, which):
        d = self.dut
        if which == "up" and self.up:
            self.widest_up = max(self.widest_up, self.t - self.up_since)
            self.up = 0
            self.up_since = INF
            d.up.value = 0
            if self.upl:
                self.upl = 0
                d.upl.value = 0
        elif which == "dn" and self.dn:
            self.widest_dn = max(self.widest_dn, self.t - self.dn_since)
            self.dn = 0
            self.dn_since = INF
            self._write(d.dn, 0, self.dn_delay)
            if self.dnl:
                self.dnl = 0
                self._write(d.dnl, 0, self.dn_delay)

    def _ref_edge(self):
        self.ref ^= 1
        self.dut.ref_clk.value = self.ref
        self.t_last_ref_edge = self.t
        if self.ref:
            if self.record:
                self.ref_rises.append(self.t)
            if not self.up:
                self._pulse_start("up")
