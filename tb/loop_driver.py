import heapq
import math

import cocotb
from cocotb.triggers import Event, First, Timer
from cocotb.utils import get_sim_time

from model.loop import INPUTS, Loop

PINS = {"ref": "ref_clk", "fb": "fb_clk", "mon": "mon_clk", "up": "up", "dn": "dn",
        "upl": "upl", "dnl": "dnl", "above": "above", "below": "below", "bias_ok": "bias_ok"}
CONTROLS = ("ring_scale", "f_offset", "f_drift", "extra_leak", "pump_scale")


def ps(t):
    """The first whole picosecond not before t (s), forgiving float error."""
    return math.ceil(t * 1e12 - 1e-3)


def level(handle):
    value = handle.value
    return int(value) if value.is_resolvable else 0


class LoopDriver:
    """model.Loop around the logic under cocotb: the logic's outputs go to the model as they
    change, and the model's output edges go to the logic's pins at their times (to the
    picosecond). FB, DN and DNL can reach the logic late by fb_delay and dn_delay (ps), as wires
    and bridges would delay them, while the model's own PFD sees them at once."""

    def __init__(self, dut, params, max_step=20e-9, **controls):
        self.dut = dut
        self.p = params
        self.fb_delay = 0
        self.dn_delay = 0
        self.ref_rises, self.fb_falls = [], []
        self.t_last_ref = None
        self.widest = {"up": 0, "dn": 0}
        self._since = {"up": None, "dn": None}
        self._pending = []
        self._seq = 0
        self._script = []
        self._kick = Event()
        self._moved = False
        self._watchers = []
        self._t_next = math.inf
        self.running = False
        self.model = Loop(params, t=self._now() * 1e-12, max_step=max_step, **self._inputs())
        self.control(**controls)
        for name, pin in PINS.items():
            getattr(dut, pin).value = self.model.out[name]

    # bench controls
    def control(self, **attrs):
        """Sets the model's disturbances (CONTROLS) from now on."""
        for name, value in attrs.items():
            if name not in CONTROLS:
                raise TypeError(f"unknown loop control {name}")
        self._catch_up()
        for name, value in attrs.items():
            setattr(self.model, name, value)
        self._kick.set()

    def stop_ref(self, at_ps, level_held):
        self._catch_up()
        self.model.stop_ref(at_ps * 1e-12, level_held)
        self._kick.set()

    def resume_ref(self, at_ps):
        self._catch_up()
        self.model.resume_ref(at_ps * 1e-12)
        self._kick.set()

    def jump_fb(self, delay_ps):
        self._catch_up()
        self.model.jump_fb(delay_ps * 1e-12)
        self._write(self.model.set(self.model.t))
        self._kick.set()

    def script_fb(self, edges):
        """FB reaches the logic as the edges [(time_ps, level)] instead of from the divider,
        until they run out."""
        self._script = sorted(edges)
        self._kick.set()

    def stop(self):
        self.running = False
        self._kick.set()
        for task in self._watchers:
            task.cancel()

    # state
    @property
    def vc(self):
        """VC less VREF (V)."""
        return self.model.vc - self.p.vref

    def frequency(self):
        return self.model.frequency()

    # the loop
    def _now(self):
        return int(get_sim_time("ps"))

    def _inputs(self):
        return {name: level(getattr(self.dut, name)) for name in INPUTS}

    def _catch_up(self):
        now = self._now()
        if now * 1e-12 > self.model.t:
            self._write(self.model.set(now * 1e-12))

    def _due(self):
        due = ps(self._t_next)
        if self._pending:
            due = min(due, self._pending[0][0])
        if self._script:
            due = min(due, self._script[0][0])
        return due

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            self._moved = True
            self._kick.set()

    async def run(self):
        self.running = True
        self._watchers = [cocotb.start_soon(self._watch(name)) for name in INPUTS]
        while self.running:
            self._t_next = self.model.next_event()
            now = self._now()
            await First(Timer(max(1, self._due() - now), unit="ps"), self._kick.wait())
            if not self.running:
                break
            self._kick.clear()
            now = self._now()
            t = self._t_next if ps(self._t_next) == now else now * 1e-12
            inputs = self._inputs() if self._moved else {}
            self._moved = False
            self._write(self.model.set(max(t, self.model.t), **inputs))
            self._flush(now)

    def _flush(self, now):
        while self._pending and self._pending[0][0] <= now:
            _, _, pin, value = heapq.heappop(self._pending)
            self._pin(pin, value, now)
        while self._script and self._script[0][0] <= now:
            self._pin("fb_clk", self._script.pop(0)[1], now)

    def _write(self, changes):
        now = self._now()
        for t, name, value in changes:
            if name == "ref":
                self.t_last_ref = t * 1e12
                if value:
                    self.ref_rises.append(t * 1e12)
            elif name in ("up", "dn"):
                if value:
                    self._since[name] = t
                elif self._since[name] is not None:
                    self.widest[name] = max(self.widest[name], (t - self._since[name]) * 1e12)
                    self._since[name] = None
            pin = PINS[name]
            delay = self.fb_delay if name == "fb" else self.dn_delay if name in ("dn", "dnl") else 0
            if name == "fb" and self._script:
                continue
            if delay > 0:
                self._seq += 1
                heapq.heappush(self._pending, (now + delay, self._seq, pin, value))
            else:
                self._pin(pin, value, now)

    def _pin(self, pin, value, now):
        if pin == "fb_clk" and not value:
            self.fb_falls.append(now)
        getattr(self.dut, pin).value = value


def start(driver):
    """Starts a driver's loop as a cocotb task."""
    return cocotb.start_soon(driver.run())
