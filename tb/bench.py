import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import (FallingEdge, Lock, ReadOnly, RisingEdge, SimTimeoutError, Timer,
                             with_timeout)
from cocotb.utils import get_sim_time

from loop_driver import start

T_REF_NS = 20.0
T_RESET_NS = 100.0
T_PCLK_NS = 40.0
LOCK_LIMIT_US = 20.0

# register map
CTRL, BOVR, STATUS, SELFTEST, BAND, MONCNT_LO, MONCNT_HI = range(7)
GATE_EN, BOVR_EN, ST_START = 0x10, 0x20, 0x40
LOCK_BIT, LOR, REF_DEAD, NO_BAND, LOCK_FAIL, BIAS_FAIL, WRONG_BAND, M_ERR = (1 << k for k in range(8))
DONE, STUCK, WRONG, ST_WRONG_BAND, DEADREF, BUSY = (1 << k for k in range(6))
ST_FLAGS = STUCK | WRONG | ST_WRONG_BAND | DEADREF

OUTPUTS = ["bias_en", "fast", "preset", "osc_stby_n", "div_rst_n", "band", "m_div", "prop_en",
           "int_en", "win_en", "gate", "mon_en", "lock", "lor", "fail", "prdata"]


def now_ns():
    return get_sim_time("ns")


def _append_record(rec):
    path = os.environ.get("YELRING_FIGURES")
    if path:
        with open(path, "a", encoding="utf-8") as fh:
            fh.write(json.dumps(rec) + "\n")


def plan_figure(name, case):
    _append_record({"plan": name, "case": case})


def record_figure(name, case, value):
    _append_record({"figure": name, "case": case, "value": value})


async def wait_level(sig, level, timeout_ns):
    """Time in ns when `sig` is at `level`, or None after timeout_ns."""
    if int(sig.value) == level:
        return now_ns()
    edge = RisingEdge(sig) if level else FallingEdge(sig)
    try:
        await with_timeout(edge, timeout_ns, "ns")
    except SimTimeoutError:
        return None
    return now_ns()


class Watch:
    """Every change of some one-bit signals, with its time."""

    def __init__(self, dut, names):
        self.dut = dut
        self.log = {n: [] for n in names}
        self.tasks = [cocotb.start_soon(self._watch(n)) for n in names]

    async def _watch(self, name):
        sig = getattr(self.dut, name)
        while True:
            await sig.value_change
            self.log[name].append((now_ns(), int(sig.value)))

    def first(self, name, level, after=0.0):
        return next((t for t, v in self.log[name] if t >= after and v == level), None)

    def changes(self, name, after=0.0):
        return [(t, v) for t, v in self.log[name] if t >= after]

    def stop(self):
        for t in self.tasks:
            t.cancel()


class GateRule:
    """The gate may rise only with LOCK, gate enable and STBY_N high."""

    def __init__(self, dut):
        self.dut = dut
        self.violations = []
        self.rises = []
        self.task = cocotb.start_soon(self._watch())

    async def _watch(self):
        d = self.dut
        while True:
            await RisingEdge(d.gate)
            t = now_ns()
            self.rises.append(t)
            await ReadOnly()
            if not (int(d.lock.value) and int(d.u_regs.gate_en.value) and int(d.stby_n.value)):
                self.violations.append(t)

    def stop(self):
        self.task.cancel()


class Apb:
    """APB3 master on PCLK: signals change on PCLK's falling edge."""

    def __init__(self, dut):
        self.dut = dut
        self.lock = Lock()

    async def write(self, addr, data):
        d = self.dut
        async with self.lock:
            await FallingEdge(d.pclk)
            d.psel.value = 1
            d.pwrite.value = 1
            d.paddr.value = addr
            d.pwdata.value = data
            d.penable.value = 0
            await FallingEdge(d.pclk)
            d.penable.value = 1
            await FallingEdge(d.pclk)
            d.psel.value = 0
            d.penable.value = 0
            d.pwrite.value = 0

    async def read(self, addr):
        d = self.dut
        async with self.lock:
            await FallingEdge(d.pclk)
            d.psel.value = 1
            d.pwrite.value = 0
            d.paddr.value = addr
            d.penable.value = 0
            await FallingEdge(d.pclk)
            d.penable.value = 1
            await ReadOnly()
            value = int(d.prdata.value)
            await FallingEdge(d.pclk)
            d.psel.value = 0
            d.penable.value = 0
            return value


class Bench:
    """The logic with its loop from make_loop(dut, **settings), its register port and its pins."""

    def __init__(self, dut, make_loop):
        self.dut = dut
        self.make_loop = make_loop
        self.apb = Apb(dut)
        self.loop = None
        self.clock = None
        self.ctrl = 0
        self.t_release = None

    async def start(self, n=16, gate_en=1, band_ovr=None, configure=True, **loop_kw):
        """Reset, drive the pins, start the loop, release reset at 100 ns, write the registers."""
        d = self.dut
        d.rst_n.value = 0
        await Timer(1, unit="ps")
        d.stby_n.value = 1
        for name in ("ref_clk", "fb_clk", "mon_clk", "psel", "penable", "pwrite", "paddr",
                     "pwdata", "bias_ok", "above", "below", "up", "dn", "upl", "dnl"):
            getattr(d, name).value = 0
        if self.clock is None:
            d.pclk.value = 0
            await Timer(2500, unit="ps")
            self.clock = Clock(d.pclk, T_PCLK_NS, unit="ns").start(start_high=False)
        await Timer(1, unit="ns")
        self.loop = self.make_loop(d, **loop_kw)
        start(self.loop)
        period = int(T_RESET_NS * 1000)
        await Timer(period - int(get_sim_time("ps")) % period, unit="ps")
        d.rst_n.value = 1
        self.t_release = now_ns()
        if configure:
            await self.configure(n, gate_en, band_ovr)
        return self.loop

    async def configure(self, n=16, gate_en=1, band_ovr=None):
        for _ in range(3):
            await RisingEdge(self.dut.pclk)
        if band_ovr is not None:
            await self.apb.write(BOVR, band_ovr)
        self.ctrl = (n // 2) | (GATE_EN if gate_en else 0) | (BOVR_EN if band_ovr is not None else 0)
        await self.apb.write(CTRL, self.ctrl)

    async def restart(self, **kw):
        self.loop.stop()
        self.dut.rst_n.value = 0
        await Timer(100, unit="ns")
        return await self.start(**kw)

    async def lock_up(self, case, limit_us=LOCK_LIMIT_US):
        t = await wait_level(self.dut.lock, 1, limit_us * 1000)
        assert t is not None, f"{case}: no LOCK within {limit_us} us of reset release"
        t_us = (t - self.t_release) / 1000
        self.dut._log.info("%s: LOCK %.2f us after reset release, band %d", case, t_us,
                           int(self.dut.band.value))
        return t_us

    async def set_ctrl(self, value):
        self.ctrl = value
        await self.apb.write(CTRL, value)

    async def self_test(self, timeout_us=20.0):
        """Starts the self-test and polls SELFTEST; (flags, count, microseconds taken)."""
        t0 = now_ns()
        await self.apb.write(CTRL, self.ctrl | ST_START)
        while now_ns() - t0 < timeout_us * 1000:
            flags = await self.apb.read(SELFTEST)
            if flags & DONE:
                lo = await self.apb.read(MONCNT_LO)
                hi = await self.apb.read(MONCNT_HI)
                return flags, lo | (hi << 8), (now_ns() - t0) / 1000
            await Timer(200, unit="ns")
        return None, None, timeout_us

    def stop(self):
        if self.loop:
            self.loop.stop()
