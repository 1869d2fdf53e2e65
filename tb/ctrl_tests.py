import dataclasses
import json
import math
import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from bench import (BAND, BIAS_FAIL, BOVR, CTRL, DEADREF, DONE, GATE_EN, LOCK_BIT, LOCK_FAIL,
                   LOCK_LIMIT_US, LOR, M_ERR, MONCNT_HI, MONCNT_LO, NO_BAND, OUTPUTS, REF_DEAD,
                   SELFTEST, ST_WRONG_BAND, STATUS, STUCK, T_REF_NS, WRONG, WRONG_BAND, Bench,
                   GateRule, Watch, now_ns, plan_figure, record_figure, wait_level)
import netlist_digest
from loop_driver import LoopDriver
from model.loop import Params, cycle_charge, search_band

# the bench's loop: one parameter set, and each corner's proportional gain for the reference-loss
# cases (tests/cases/logic_params.json and its generator), refused when fitted on other netlists
CASES = netlist_digest.check(folder=os.environ.get("YELRING_NETLISTS", netlist_digest.NETLISTS))
PARAMS = Params.from_json(json.dumps(CASES["params"]))
CORNER_ALPHA = {corner: (np.asarray(a["alpha_up"]), np.asarray(a["alpha_dn"]))
                for corner, a in CASES["alpha"].items()}


def variant(**changes):
    return dataclasses.replace(PARAMS, **changes)


def make_loop(dut, params=PARAMS, **controls):
    """The analog loop around the logic; the one place that chooses it."""
    return LoopDriver(dut, params, **controls)


def band_for(n):
    return search_band(PARAMS, n)[0]


def f_vc(band, dv):
    return PARAMS.f_vc(band, PARAMS.vref + dv)


def window_walk(n, band):
    """The bands that the window check visits from `band` at N = n, one step at a time."""
    target, path = n * PARAMS.f_ref, [band]
    while 0 <= band <= 15:
        if f_vc(band, PARAMS.vc_above) < target:
            band += 1
        elif f_vc(band, PARAMS.vc_below) > target:
            band -= 1
        else:
            return path
        path.append(band)
    raise ValueError(f"N = {n}: no band from {path[0]} locks inside the window")


def open_loop(n=16, miss=20e6):
    """Both pumps without effect, and the bands moved so that the one the search keeps runs
    `miss` below the target at VREF."""
    band = max(b for b in range(16) if f_vc(b, 0.0) <= n * PARAMS.f_ref)
    return dict(pump_scale=0.0, f_offset=n * PARAMS.f_ref - miss - f_vc(band, 0.0))


NO_BIAS = variant(t_bias=math.inf)


# start-up and lock

async def _lock_at(dut, n):
    case = f"lock_n{n}"
    plan_figure("cold_start_us", case)
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    loop = await bench.start(n=n)
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    t_us = None if t is None else (t - bench.t_release) / 1000
    record_figure("cold_start_us", case, t_us)
    assert t is not None, f"{case}: no LOCK within {LOCK_LIMIT_US} us of reset release"
    dut._log.info("%s: LOCK %.2f us after reset release, band %d", case, t_us, int(dut.band.value))
    assert int(dut.m_div.value) == n // 2
    await Timer(2, unit="us")
    assert int(dut.lock.value) == 1, f"{case}: LOCK dropped"
    assert int(dut.gate.value) == 1, f"{case}: gate not open in lock"
    assert int(dut.fail.value) == 0 and int(dut.lor.value) == 0, f"{case}: a flag pin is set"
    assert not gate.violations, f"{case}: gate rose without LOCK at {gate.violations}"
    vc = loop.vc
    assert PARAMS.vc_below <= vc <= PARAMS.vc_above, (
        f"{case}: locked VC {vc:+.3f} V from VREF, outside the window")
    status = await bench.apb.read(STATUS)
    assert status == LOCK_BIT, f"{case}: STATUS {status:#04x}, only LOCK expected"
    assert await bench.apb.read(BAND) == int(dut.band.value)
    bench.stop()
    gate.stop()


@cocotb.test()
async def test_lock_n12(dut):
    """Reset release through the band search to LOCK at N = 12; the gate opens with LOCK."""
    await _lock_at(dut, 12)


@cocotb.test()
async def test_lock_n16(dut):
    """As test_lock_n12 at N = 16."""
    await _lock_at(dut, 16)


@cocotb.test()
async def test_lock_n20(dut):
    """As test_lock_n12 at N = 20."""
    await _lock_at(dut, 20)


@cocotb.test()
async def test_gate_not_before_lock(dut):
    """Gate enable written right after reset release: no gate before LOCK, and it opens with
    LOCK."""
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    await bench.start(n=16, gate_en=1)
    t_lock = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t_lock is not None, "no LOCK"
    await Timer(200, unit="ns")
    assert not gate.violations, f"gate rose without LOCK at {gate.violations} ns"
    assert gate.rises and gate.rises[0] >= t_lock, "gate did not open with LOCK"
    bench.stop()
    gate.stop()


@cocotb.test()
async def test_search_lands_in_window(dut):
    """Targets swept across one band step at N = 12 and 20 (every band moved up by a sixth of the
    step at a time): every start locks with VC inside the window, and a one-band step after the
    search stays rare (at most one, in few starts)."""
    bench = Bench(dut, make_loop)
    results = []
    for n in (12, 20):
        b = band_for(n)
        step = f_vc(b + 1, 0.0) - f_vc(b, 0.0)
        for k in range(6):
            offset = k * step / 6
            case = f"search_n{n}_offset_{offset / 1e6:.1f}MHz"
            if bench.loop is None:
                await bench.start(n=n, f_offset=offset)
            else:
                await bench.restart(n=n, f_offset=offset)
            pumps = Watch(dut, ["int_en"])
            t_us = await bench.lock_up(case)
            starts = sum(1 for _, v in pumps.changes("int_en") if v == 1)
            pumps.stop()
            vc = bench.loop.vc
            results.append((case, t_us, starts - 1, vc))
            dut._log.info("%s: lock %.2f us, band %d, %d band steps, VC %+.3f V", case, t_us,
                          int(dut.band.value), starts - 1, vc)
    bench.stop()
    steps = [r[2] for r in results]
    assert all(PARAMS.vc_below <= r[3] <= PARAMS.vc_above for r in results), (
        f"VC outside the window: {results}")
    assert max(steps) <= 1 and sum(steps) <= 2, f"band steps after the search: {steps}"


@cocotb.test()
async def test_standby_while_locked(dut):
    """Standby while locked: LOCK and both pump enables fall at once (within two reference
    cycles) with no REF edge needed, the ring parks, the restart runs from the VC preset, and
    the gate reopens only with a new LOCK."""
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    loop = await bench.start(n=16)
    await bench.lock_up("standby")
    await Timer(500, unit="ns")
    w = Watch(dut, ["lock", "prop_en", "int_en", "gate", "osc_stby_n", "preset"])
    loop.stop_ref(int((now_ns() + 3) * 1000), int(dut.ref_clk.value))
    await Timer(5, unit="ns")
    t0 = now_ns()
    dut.stby_n.value = 0
    await Timer(2 * T_REF_NS, unit="ns")
    for name in ("lock", "prop_en", "int_en", "gate", "osc_stby_n"):
        t = w.first(name, 0, t0)
        assert t is not None and t - t0 <= 2 * T_REF_NS, f"{name} did not fall with STBY_N ({t})"
    loop.resume_ref(int((now_ns() + 5) * 1000))
    await Timer(1, unit="us")
    assert int(dut.preset.value) == 1, "PRESET not on in standby"
    dut.stby_n.value = 1
    t_rel = now_ns()
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t is not None, "no LOCK after standby"
    pumps_on = w.first("int_en", 1, t_rel)
    preset_off = w.first("preset", 0, t_rel)
    assert preset_off is not None and pumps_on is not None and preset_off <= pumps_on, \
        "pumps restarted before the VC preset ended"
    assert not [c for c in w.changes("gate", t0) if c[1] == 1 and c[0] < t], "gate before LOCK"
    await Timer(200, unit="ns")
    assert int(dut.gate.value) == 1, "gate not reopened"
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    dut._log.info("standby: relock %.2f us after STBY_N rose", (t - t_rel) / 1000)
    bench.stop()
    gate.stop()
    w.stop()


@cocotb.test()
async def test_band_override(dut):
    """Band override: the search is skipped and the loop locks in the override band."""
    bench = Bench(dut, make_loop)
    bands = []

    async def band_watch():
        while True:
            await dut.band.value_change
            bands.append(int(dut.band.value))

    override = band_for(16)
    await bench.start(n=16, band_ovr=override)
    task = cocotb.start_soon(band_watch())
    await bench.lock_up("band_override")
    assert bands and all(b == override for b in bands), f"band codes {bands}"
    assert await bench.apb.read(BOVR) == override
    assert await bench.apb.read(BAND) == override
    bench.stop()
    task.cancel()


@cocotb.test()
async def test_fast_until_ring_release(dut):
    """FAST, the NBIAS filter's bypass, stays on after BIAS_OK for the NBIAS settling wait and
    falls only when the ring is released."""
    bench = Bench(dut, make_loop)
    await bench.start(n=12)
    t_ok = await wait_level(dut.bias_ok, 1, 5000)
    assert t_ok is not None, "no BIAS_OK"
    t_fast = await wait_level(dut.fast, 0, 5000)
    assert t_fast is not None, "FAST never fell"
    await ReadOnly()
    assert int(dut.osc_stby_n.value) == 1, "FAST fell with the ring still parked"
    assert t_fast - t_ok >= 0.82e3, f"FAST fell {t_fast - t_ok:.0f} ns after BIAS_OK"
    bench.stop()


@cocotb.test()
async def test_band_settled_before_pumps(dut):
    """The band changes only with the loop open and VC preset, and the pumps start no sooner than
    160 ns after the last change. A wrong override, two bands below the one that fits 800 MHz,
    forces two one-band steps."""
    override = max(b for b in range(band_for(16)) if len(window_walk(16, b)) == 3)
    final = window_walk(16, override)[-1]
    bench = Bench(dut, make_loop)
    changes, starts, bad = [], [], []

    async def band_watch():
        while True:
            await dut.band.value_change
            await ReadOnly()
            t = now_ns()
            changes.append(t)
            if int(dut.int_en.value) or int(dut.prop_en.value) or not int(dut.preset.value):
                bad.append(t)

    async def pump_watch():
        while True:
            await RisingEdge(dut.int_en)
            starts.append(now_ns())

    await bench.start(n=16, band_ovr=override)
    t1 = cocotb.start_soon(band_watch())
    t2 = cocotb.start_soon(pump_watch())
    await bench.lock_up("band_settled_before_pumps")
    assert int(dut.band.value) == final, f"locked in band {int(dut.band.value)}, not {final}"
    assert not bad, f"band changed with the loop closed or VC not preset at {bad} ns"
    assert len(starts) >= 3, f"pumps started {len(starts)} times; two steps expected"
    for t in starts:
        before = [c for c in changes if c <= t]
        assert not before or t - before[-1] >= 150.0, \
            f"pumps started {t - before[-1]:.0f} ns after a band change (at {t} ns)"
    bench.stop()
    t1.cancel()
    t2.cancel()


@cocotb.test()
async def test_n_change(dut):
    """An N change written while locked closes the gate before M changes, then the loop relocks
    at the new N and the gate reopens only with LOCK."""
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    m_changes = []

    async def m_watch():
        while True:
            await dut.m_div.value_change
            m_changes.append((now_ns(), int(dut.m_div.value)))

    task = cocotb.start_soon(m_watch())
    await bench.start(n=16)
    await bench.lock_up("n_change")
    await Timer(500, unit="ns")
    t_req = now_ns()
    await bench.set_ctrl(10 | GATE_EN)
    t_gate_off = await wait_level(dut.gate, 0, 1000)
    assert t_gate_off is not None, "gate never closed"
    await wait_level(dut.lock, 0, 1000)
    t_relock = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    t_m = next((tm for tm, m in m_changes if tm >= t_req and m == 10), None)
    assert t_m is not None, "M never changed"
    assert t_gate_off < t_m, f"gate closed at {t_gate_off} ns, after M changed at {t_m} ns"
    assert t_relock is not None, "no relock at N = 20"
    await Timer(200, unit="ns")
    assert int(dut.gate.value) == 1, "gate not reopened"
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    assert (await bench.apb.read(CTRL)) & 0x0F == 10
    bench.stop()
    gate.stop()
    task.cancel()


# registers

@cocotb.test()
async def test_register_reset_values(dut):
    """Every register reads its reset value after reset release (BIAS_OK held off, so the
    sequence waits)."""
    bench = Bench(dut, make_loop)
    await bench.start(configure=False, params=NO_BIAS)
    for _ in range(3):
        await RisingEdge(dut.pclk)
    expected = {CTRL: 0x06, BOVR: 0, STATUS: 0, SELFTEST: 0, BAND: 0, MONCNT_LO: 0,
                MONCNT_HI: 0, 7: 0}
    got = {a: await bench.apb.read(a) for a in expected}
    assert got == expected, f"reset values {got}, expected {expected}"
    bench.stop()


@cocotb.test()
async def test_register_bad_writes(dut):
    """Writes of M = 5, 11 and 15 are refused (M keeps its value, M_ERR is set, the other CTRL
    bits are taken); M_ERR clears on a write of 1; writes to the read-only and unused
    addresses change nothing; unused addresses read 0."""
    bench = Bench(dut, make_loop)
    await bench.start(n=16, gate_en=0, params=NO_BIAS)
    apb = bench.apb
    for bad in (5, 11, 15):
        await apb.write(CTRL, bad | GATE_EN)
        ctrl = await apb.read(CTRL)
        status = await apb.read(STATUS)
        assert ctrl == 8 | GATE_EN, f"M = {bad}: CTRL reads {ctrl:#04x}"
        assert status & M_ERR, f"M = {bad}: M_ERR not set ({status:#04x})"
        await apb.write(STATUS, M_ERR)
        status = await apb.read(STATUS)
        assert not status & M_ERR, f"M_ERR not cleared ({status:#04x})"
    await apb.write(CTRL, 9)
    assert await apb.read(CTRL) == 9
    before = {a: await apb.read(a) for a in range(8)}
    for addr in (BAND, MONCNT_LO, MONCNT_HI, 7):
        await apb.write(addr, 0xFF)
    after = {a: await apb.read(a) for a in range(8)}
    assert after[7] == 0, f"address 7 reads {after[7]:#04x}"
    for a in (CTRL, BOVR, BAND, MONCNT_LO, MONCNT_HI):
        assert after[a] == before[a], f"address {a} changed from {before[a]:#04x} to {after[a]:#04x}"
    await Timer(200, unit="ns")
    assert int(dut.m_div.value) == 9, "M = 9 not taken while the dividers were in reset"
    bench.stop()


# failures end in flags

async def _no_band(dut, case, n, scale):
    plan_figure("no_band_flag_us", case)
    bench = Bench(dut, make_loop)
    await bench.start(n=n, ring_scale=scale)
    t = await wait_level(dut.fail, 1, 40_000)
    flag_us = None if t is None else (t - bench.t_release) / 1000
    record_figure("no_band_flag_us", case, flag_us)
    assert t is not None, f"{case}: no FAIL within 40 us"
    status = await bench.apb.read(STATUS)
    dut._log.info("%s: FAIL %.2f us after reset release (band %d), STATUS %#04x", case, flag_us,
                  int(dut.band.value), status)
    assert status & NO_BAND, f"{case}: STATUS {status:#04x} has no NO_BAND"
    assert not status & (LOCK_FAIL | BIAS_FAIL), f"{case}: STATUS {status:#04x}"
    assert int(dut.lock.value) == 0 and int(dut.gate.value) == 0, f"{case}: LOCK or gate"
    assert flag_us <= 20.0, f"{case}: NO_BAND after {flag_us:.2f} us, over 20 us"
    bench.stop()


@cocotb.test()
async def test_no_band_high(dut):
    """No fitting band, ring too slow (N = 20 with band 15 at 70 % of 1000 MHz at the window's top
    edge): NO_BAND and FAIL within 20 us of reset release, not a hang."""
    await _no_band(dut, "no_band_high", 20, 0.7 * 1000e6 / f_vc(15, PARAMS.vc_above))


@cocotb.test()
async def test_no_band_low(dut):
    """No fitting band, ring too fast (N = 12 with band 0 at 130 % of 600 MHz at the window's
    bottom edge)."""
    await _no_band(dut, "no_band_low", 12, 1.3 * 600e6 / f_vc(0, PARAMS.vc_below))


@cocotb.test()
async def test_fast_ring_ends_flagged(dut):
    """A ring so fast at band 0 that FB runs near three times REF once the pumps start: each
    restart reads as a reference loss, and the second without a lock between ends in LOCK_FAIL
    and FAIL instead of restarting for ever."""
    bench = Bench(dut, make_loop)
    await bench.start(n=12, ring_scale=2.9 * 600e6 / f_vc(0, PARAMS.vc_below))
    t = await wait_level(dut.fail, 1, 40_000)
    assert t is not None, "no FAIL within 40 us"
    status = await bench.apb.read(STATUS)
    dut._log.info("fast_ring: FAIL %.2f us after reset release, STATUS %#04x",
                  (t - bench.t_release) / 1000, status)
    assert status & LOCK_FAIL, f"STATUS {status:#04x} has no LOCK_FAIL"
    assert int(dut.lock.value) == 0 and int(dut.gate.value) == 0, "LOCK or gate"
    w = Watch(dut, ["div_rst_n"])
    await Timer(5, unit="us")
    assert not w.changes("div_rst_n"), "the sequence restarted after LOCK_FAIL"
    bench.stop()
    w.stop()


@cocotb.test()
async def test_bias_timeout(dut):
    """BIAS_OK never comes: BIAS_FAIL and FAIL after the time-out, the ring never released; the
    flag clears on a write of 1 and stays clear."""
    bench = Bench(dut, make_loop)
    await bench.start(n=16, params=NO_BIAS)
    w = Watch(dut, ["osc_stby_n"])
    t = await wait_level(dut.fail, 1, 10_000)
    assert t is not None, "no FAIL within 10 us"
    status = await bench.apb.read(STATUS)
    assert status & BIAS_FAIL, f"STATUS {status:#04x}"
    assert not w.changes("osc_stby_n"), "ring released without BIAS_OK"
    dut._log.info("bias_timeout: FAIL %.2f us after reset release", (t - bench.t_release) / 1000)
    dut.stby_n.value = 0
    await Timer(200, unit="ns")
    await bench.apb.write(STATUS, BIAS_FAIL)
    await Timer(200, unit="ns")
    status = await bench.apb.read(STATUS)
    assert not status & BIAS_FAIL and int(dut.fail.value) == 0, f"not cleared: {status:#04x}"
    bench.stop()
    w.stop()


@cocotb.test()
async def test_lock_timeout(dut):
    """A lock that never comes (pumps without effect, ring 15 to 30 MHz off) ends in LOCK_FAIL
    and FAIL with the gate closed."""
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    loop = await bench.start(n=16, **open_loop())
    t = await wait_level(dut.fail, 1, 40_000)
    assert t is not None, "no FAIL within 40 us"
    status = await bench.apb.read(STATUS)
    assert status & LOCK_FAIL, f"STATUS {status:#04x}"
    assert int(dut.lock.value) == 0 and not gate.rises, "LOCK or gate without lock"
    err = loop.frequency() - 800e6
    dut._log.info("lock_timeout: FAIL %.2f us after reset release (band %d, ring %+.1f MHz)",
                  (t - bench.t_release) / 1000, int(dut.band.value), err / 1e6)
    assert abs(err) > 5e6, "the ring ended near its target: case not exercised"
    bench.stop()
    gate.stop()


# phase error held by a current on VC: I_int * error / T_ref = current

def held_error(error_ns, n, sign):
    """The extra leak (out of VC) that holds FB leading (sign +1) or lagging by error_ns: the
    integral pump's charge a cycle at that error, less VC's own leakage."""
    band, vc = search_band(PARAMS, n)
    error = -sign * error_ns * 1e-9
    charge = PARAMS.i_sum(band, vc) * cycle_charge(PARAMS, "int", band, vc, error)
    return charge * PARAMS.f_ref - PARAMS.table("leak", band, vc)


async def _phase_no_lock(dut, sign):
    case = "fb_leading" if sign > 0 else "fb_lagging"
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=16, extra_leak=held_error(1.0, 16, sign))
    t = await wait_level(dut.lock, 1, 10_000)
    assert t is None, f"{case}: LOCK at {t} ns with a 1 ns phase error held"
    loop.widest = {"up": 0, "dn": 0}
    t = await wait_level(dut.lock, 1, 1000)
    held, other = (loop.widest["dn"], loop.widest["up"]) if sign > 0 else \
        (loop.widest["up"], loop.widest["dn"])
    dut._log.info("%s: widest pulses over 1 us from 10 us: %.2f ns held, %.2f ns other, VC %+.3f V",
                  case, held / 1000, other / 1000, loop.vc)
    assert t is None, f"{case}: LOCK at {t} ns with a 1 ns phase error held"
    assert 1000 <= held <= 1600 and other <= 300, f"{case}: error not held near 1 ns"
    t = await wait_level(dut.fail, 1, 4000)
    assert t is not None and int(dut.lock.value) == 0, f"{case}: no FAIL"
    status = await bench.apb.read(STATUS)
    assert status & LOCK_FAIL, f"{case}: STATUS {status:#04x}, LOCK_FAIL expected"
    bench.stop()


async def _phase_drops_lock(dut, sign):
    case = "fb_leading" if sign > 0 else "fb_lagging"
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=16)
    await bench.lock_up(case)
    await Timer(300, unit="ns")
    t0 = now_ns()
    loop.control(extra_leak=held_error(1.0, 16, sign))
    t = await wait_level(dut.lock, 0, 8000)
    assert t is not None, f"{case}: LOCK held 8 us with a 1 ns phase error growing"
    assert int(dut.gate.value) == 0, f"{case}: gate open without LOCK"
    dut._log.info("%s: LOCK dropped %.2f us after the leak started", case, (t - t0) / 1000)
    bench.stop()


@cocotb.test()
async def test_phase_error_fb_leading_no_lock(dut):
    """A held 1 ns phase error with FB leading (DN wide every cycle, the count exact) gives no
    LOCK, and the sequence ends in LOCK_FAIL."""
    await _phase_no_lock(dut, +1)


@cocotb.test()
async def test_phase_error_fb_lagging_no_lock(dut):
    """As test_phase_error_fb_leading_no_lock with FB lagging (UP wide)."""
    await _phase_no_lock(dut, -1)


@cocotb.test()
async def test_phase_error_fb_leading_drops_lock(dut):
    """A 1 ns error with FB leading that appears in lock drops LOCK and closes the gate."""
    await _phase_drops_lock(dut, +1)


@cocotb.test()
async def test_phase_error_fb_lagging_drops_lock(dut):
    """As test_phase_error_fb_leading_drops_lock with FB lagging."""
    await _phase_drops_lock(dut, -1)


# reference

@cocotb.test()
async def test_ref_dead_from_reset(dut):
    """REF never toggles: REF_DEAD and FAIL come from PCLK alone, the self-test ends with
    DEADREF and DONE (no hang); once REF starts the sequence runs and locks."""
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=16, configure=False)
    loop.stop_ref(0, 0)
    await bench.configure(n=16)
    t = await wait_level(dut.fail, 1, 10_000)
    assert t is not None, "no FAIL within 10 us with REF dead"
    status = await bench.apb.read(STATUS)
    assert status & REF_DEAD, f"STATUS {status:#04x}"
    assert int(dut.bias_en.value) == 0 and int(dut.osc_stby_n.value) == 0
    flags, _, took = await bench.self_test()
    assert flags is not None, "self-test did not end with REF dead"
    assert flags & DEADREF and flags & DONE, f"SELFTEST {flags:#04x}"
    dut._log.info("ref_dead_from_reset: FAIL %.2f us after release, self-test DEADREF in %.2f us",
                  (t - bench.t_release) / 1000, took)
    loop.resume_ref(int((now_ns() + 7) * 1000))
    await bench.lock_up("ref_dead_from_reset")
    status = await bench.apb.read(STATUS)
    assert status & REF_DEAD, "REF_DEAD not sticky"
    await bench.apb.write(STATUS, REF_DEAD)
    status = await bench.apb.read(STATUS)
    assert not status & REF_DEAD and int(dut.fail.value) == 0, f"not cleared: {status:#04x}"
    bench.stop()


@cocotb.test()
async def test_ref_stops_and_returns(dut):
    """REF off for 1 us from lock, then back: the gate stays open through the hold and closes
    after the good reference cycles, the band search reruns, the gate reopens only with LOCK,
    and LOR stays set (pin and STATUS) until a write of 1 clears it."""
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    loop = await bench.start(n=16)
    await bench.lock_up("ref_returns")
    await Timer(500, unit="ns")
    await RisingEdge(dut.ref_clk)
    w = Watch(dut, ["gate", "lock", "lor", "preset"])
    loop.stop_ref(int((now_ns() + 5) * 1000), 1)
    await Timer(1, unit="us")
    assert int(dut.lor.value) == 1 and int(dut.lock.value) == 0
    assert int(dut.gate.value) == 1, "gate closed during the hold"
    t_back = now_ns()
    loop.resume_ref(int(t_back * 1000) + 10_000)
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t is not None, "no relock after the reference returned"
    await Timer(200, unit="ns")
    t_close = w.first("gate", 0, t_back)
    t_preset = w.first("preset", 1, t_back)
    assert t_close is not None, "gate never closed after the reference returned"
    assert t_preset is not None and t_close <= t_preset, "restart began before the gate closed"
    assert int(dut.gate.value) == 1, "gate not reopened"
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    status = await bench.apb.read(STATUS)
    assert status & LOR and int(dut.lor.value) == 1, f"LOR not sticky ({status:#04x})"
    await bench.apb.write(STATUS, LOR)
    status = await bench.apb.read(STATUS)
    assert not status & LOR and int(dut.lor.value) == 0, f"LOR not cleared ({status:#04x})"
    dut._log.info("ref_returns: gate closed %.0f ns after REF returned; relock %.2f us after it",
                  t_close - t_back, (t - t_back) / 1000)
    bench.stop()
    w.stop()
    gate.stop()


@cocotb.test()
async def test_ref_gap_in_search(dut):
    """REF paused for 1 us in the first search trial (bit 3, band 8) at N = 20, with the ring
    moved so that band 12 fits 1000 MHz at VREF: read as a fast band, the gap would leave the
    search more than the four window steps below it. The gap reads as a reference loss instead,
    the search restarts from the VC preset, and the loop locks within 20 us of REF's return with
    LOR set and NO_BAND clear."""
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    loop = await bench.start(n=20, ring_scale=1000e6 / f_vc(12, 0.0))
    t_run = await wait_level(dut.osc_stby_n, 1, 10_000)
    assert t_run is not None, "ring never released"
    for _ in range(10):
        await RisingEdge(dut.ref_clk)
    assert int(dut.band.value) == 8 and int(dut.win_en.value) == 0, \
        f"not in the bit-3 trial (band {int(dut.band.value)})"
    t_stop = int(round(now_ns() * 1000)) + 5000
    loop.stop_ref(t_stop, 1)
    await Timer(t_stop + 1_000_000 - int(round(now_ns() * 1000)), unit="ps")
    assert int(dut.band.value) == 8, "the trial moved on with REF stopped"
    t_back = now_ns()
    loop.resume_ref(int(round(t_back * 1000)))
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    status = await bench.apb.read(STATUS)
    assert t is not None, \
        f"no LOCK within {LOCK_LIMIT_US} us of REF's return (STATUS {status:#04x})"
    await Timer(200, unit="ns")
    status = await bench.apb.read(STATUS)
    dut._log.info("ref_gap_in_search: LOCK %.2f us after REF returned, band %d, STATUS %#04x",
                  (t - t_back) / 1000, int(dut.band.value), status)
    assert status == LOCK_BIT | LOR, f"STATUS {status:#04x}, LOCK and LOR expected"
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    assert abs(loop.vc) <= 0.15, f"locked VC {loop.vc:+.3f} V from VREF, outside the window"
    bench.stop()
    gate.stop()


# (gap in ns, REF edges from the ring's release to the gap): gaps of five to seven cycles, at the
# end of the ring's start and inside the first trial
SHORT_GAPS = [(100, 3), (140, 3), (100, 10), (140, 10)]


@cocotb.test()
async def test_short_ref_gaps_in_search(dut):
    """Short REF gaps early in the search at N = 20, with band 12 fitting 1000 MHz at VREF as in
    test_ref_gap_in_search: with band 8 slower than REF, each gap either restarts the search as
    a reference loss or leaves it unharmed, and the loop locks within 20 us of REF's return with
    NO_BAND clear."""
    bench = Bench(dut, make_loop)
    fails = []
    for gap_ns, edges in SHORT_GAPS:
        case = f"short_gap_{gap_ns}ns_after_{edges}"
        kw = dict(n=20, ring_scale=1000e6 / f_vc(12, 0.0))
        if bench.loop is None:
            await bench.start(**kw)
        else:
            await bench.restart(**kw)
        loop = bench.loop
        if await wait_level(dut.osc_stby_n, 1, 10_000) is None:
            fails.append(f"{case}: ring never released")
            continue
        for _ in range(edges):
            await RisingEdge(dut.ref_clk)
        t_stop = int(round(now_ns() * 1000)) + 5000
        loop.stop_ref(t_stop, 1)
        await Timer(t_stop + gap_ns * 1000 - int(round(now_ns() * 1000)), unit="ps")
        t_back = now_ns()
        loop.resume_ref(int(round(t_back * 1000)))
        t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
        await Timer(200, unit="ns")
        status = await bench.apb.read(STATUS)
        dut._log.info("%s: %s, band %d, STATUS %#04x", case,
                      "no LOCK" if t is None else f"LOCK {(t - t_back) / 1000:.2f} us after REF "
                      "returned", int(dut.band.value), status)
        if t is None or status & (NO_BAND | LOCK_FAIL) or not status & LOCK_BIT:
            fails.append(f"{case}: LOCK at {t} ns, STATUS {status:#04x}")
    bench.stop()
    assert not fails, "; ".join(fails)


# REF stop variants after a rising edge at t_r: (name, stop time in ns, level held)
STOP_VARIANTS = [
    ("stuck_high", 5.0, 1),
    ("stuck_low", 15.0, 0),
    ("cut_high_2", 2.0, 0),
    ("cut_high_7", 7.0, 0),
    ("early_rise_3", 13.0, 1),
    ("early_rise_8", 18.0, 1),
]


async def _ref_loss(dut, n):
    bench = Bench(dut, make_loop)
    worst = (0.0, None)
    fails = []
    cases = [(f"ref_loss_n{n}_{corner}_{name}", corner, stop, level)
             for corner in CORNER_ALPHA for name, stop, level in STOP_VARIANTS]
    for case, *_ in cases:
        plan_figure("lor_periods", case)
    for case, corner, stop, level in cases:
        alpha_up, alpha_dn = CORNER_ALPHA[corner]
        kw = dict(n=n, band_ovr=band_for(n),
                  params=variant(alpha_up=alpha_up, alpha_dn=alpha_dn))
        if bench.loop is None:
            await bench.start(**kw)
        else:
            await bench.restart(**kw)
        loop = bench.loop
        if await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000) is None:
            record_figure("lor_periods", case, None)
            fails.append(f"{case}: no LOCK before the reference was removed")
            continue
        await Timer(500, unit="ns")
        await RisingEdge(dut.ref_clk)
        t_r = now_ns()
        w = Watch(dut, ["prop_en", "int_en", "lor", "lock"])
        loop.stop_ref(int((t_r + stop) * 1000), level)
        await Timer(12 * T_REF_NS, unit="ns")
        t_last = loop.t_last_ref / 1000
        t_prop = w.first("prop_en", 0, t_r)
        t_int = w.first("int_en", 0, t_r)
        t_lor = w.first("lor", 1, t_r)
        t_lock = w.first("lock", 0, t_r)
        w.stop()
        if None in (t_prop, t_int, t_lor):
            record_figure("lor_periods", case, None)
            fails.append(f"{case}: prop_en off {t_prop}, int_en off {t_int}, LOR {t_lor} (ns)")
            continue
        periods = (max(t_prop, t_int, t_lor) - t_last) / T_REF_NS
        record_figure("lor_periods", case, periods)
        if periods > worst[0]:
            worst = (periods, case)
        dut._log.info("%s: cp_prop off +%.2f, cp_int off +%.2f, LOR +%.2f periods", case,
                      (t_prop - t_last) / T_REF_NS, (t_int - t_last) / T_REF_NS,
                      (t_lor - t_last) / T_REF_NS)
        if periods > 4.0:
            fails.append(f"{case}: {periods:.2f} reference periods, over 4")
        if t_lock is None or t_lock != t_lor:
            fails.append(f"{case}: LOCK fell at {t_lock} ns, LOR rose at {t_lor} ns")
        if t_prop > t_int:
            fails.append(f"{case}: cp_prop tri-stated after cp_int")
    bench.stop()
    dut._log.info("ref_loss N = %d: worst %.3f reference periods (%s)", n, *worst)
    assert not fails, "; ".join(fails)


@cocotb.test()
async def test_ref_loss_n12(dut):
    """Removing the reference tri-states both pumps and raises LOR within 4 reference periods of
    its last edge, LOCK falling with LOR: six stop phases, the ring slowed by each corner's
    fitted alpha while cp_prop is on, FB high for ceil(M/2)/M of its period. N = 12."""
    await _ref_loss(dut, 12)


@cocotb.test()
async def test_ref_loss_n14(dut):
    """As test_ref_loss_n12 at N = 14 (FB high 57.1 %)."""
    await _ref_loss(dut, 14)


@cocotb.test()
async def test_ref_loss_n16(dut):
    """As test_ref_loss_n12 at N = 16."""
    await _ref_loss(dut, 16)


@cocotb.test()
async def test_ref_loss_n18(dut):
    """As test_ref_loss_n12 at N = 18 (FB high 55.6 %)."""
    await _ref_loss(dut, 18)


@cocotb.test()
async def test_ref_loss_n20(dut):
    """As test_ref_loss_n12 at N = 20."""
    await _ref_loss(dut, 20)


DELAY_SWEEP_PS = [(0, 0), (1000, 0), (0, 1000), (1000, 1000), (500, 500)]


async def _locked_no_lor(dut, n):
    case = f"locked_no_lor_n{n}"
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=n, band_ovr=band_for(n))
    await bench.lock_up(case)
    w = Watch(dut, ["prop_en", "int_en", "lor", "lock"])
    t0 = now_ns()
    for fb_delay, dn_delay in DELAY_SWEEP_PS:
        loop.fb_delay = fb_delay
        loop.dn_delay = dn_delay
        await Timer(100 * T_REF_NS, unit="ns")
    bad = {k: w.changes(k, t0) for k in ("prop_en", "int_en", "lor", "lock")}
    w.stop()
    bench.stop()
    assert not any(bad.values()), f"{case}: changes during 500 locked cycles: {bad}"


@cocotb.test()
async def test_locked_no_lor_n12(dut):
    """500 locked cycles at N = 12 with the FB and DN delays seen by the logic swept from 0 to
    1 ns: no LOR, neither pump tri-stated, LOCK held."""
    await _locked_no_lor(dut, 12)


@cocotb.test()
async def test_locked_no_lor_n16(dut):
    """As test_locked_no_lor_n12 at N = 16."""
    await _locked_no_lor(dut, 16)


@cocotb.test()
async def test_locked_no_lor_n20(dut):
    """As test_locked_no_lor_n12 at N = 20."""
    await _locked_no_lor(dut, 20)


def ref_edges_between_fb_falls(ref_rises, fb_falls):
    counts = []
    j = 0
    for a, b in zip(fb_falls, fb_falls[1:]):
        c = 0
        while j < len(ref_rises) and ref_rises[j] <= b:
            if ref_rises[j] > a:
                c += 1
            j += 1
        counts.append(c)
    return counts


TWO_NONE_PHASES_NS = [-4.5, -3.5, -2.5, -1.5, -0.5]
TWO_NONE_PAIRS = 50


@cocotb.test()
async def test_refloss_two_then_none(dut):
    """FB intervals holding two REF edges followed by intervals holding none (a fast FB leading)
    must not read as two misses in a row. After lock at N = 12, FB falls alternately 25 ns and
    15 ns apart, 50 pairs at each of five phases. No LOR, cp_int stays on; cp_prop may be
    tri-stated after an interval with none."""
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=12)
    await bench.lock_up("two_then_none")
    await Timer(200, unit="ns")
    await RisingEdge(dut.ref_clk)
    t_r = now_ns()
    edges, spans = [], []
    f = t_r + 40 + TWO_NONE_PHASES_NS[0]
    for i, off in enumerate(TWO_NONE_PHASES_NS):
        if i:
            step = 20.0 + off - TWO_NONE_PHASES_NS[i - 1]
            edges.append((int(round(f * 1000)), 0))
            edges.append((int(round((f + step / 2) * 1000)), 1))
            f += step
        t_a = f
        for _ in range(TWO_NONE_PAIRS):
            for width in (25.0, 15.0):
                edges.append((int(round(f * 1000)), 0))
                edges.append((int(round((f + width / 2) * 1000)), 1))
                f += width
        spans.append((off, t_a, f))
    edges.append((int(round(f * 1000)), 0))
    n_r, n_f = len(loop.ref_rises), len(loop.fb_falls)
    w = Watch(dut, ["lor", "int_en", "prop_en"])
    t0 = now_ns()
    loop.script_fb(edges)
    await Timer(f - t0 + 1, unit="ns")
    rises = [r / 1000 for r in loop.ref_rises[n_r:]]
    falls = [x / 1000 for x in loop.fb_falls[n_f:]]
    fails = []
    for off, t_a, t_b in spans:
        counts = ref_edges_between_fb_falls(rises, [x for x in falls if t_a - 0.01 <= x <= t_b + 0.01])
        pairs = sum(1 for x, y in zip(counts, counts[1:]) if x == 2 and y == 0)
        if pairs < TWO_NONE_PAIRS - 1:
            fails.append(f"phase {off:+.1f} ns: only {pairs} two-then-none pairs made")
    lor, ints = w.changes("lor", t0), w.changes("int_en", t0)
    if lor or ints:
        fails.append(f"LOR {lor}, cp_int enable {ints}")
    w.stop()
    bench.stop()
    assert not fails, "; ".join(fails)


@cocotb.test()
async def test_acquire_stress_no_lor(dut):
    """After lock at N = 12 the ring is pushed 20 MHz fast (and, separately, FB 20 MHz fast,
    beyond the pumps' reach) with FB moved to lead REF by 2, 10 or 18 ns: intervals with no REF
    edge come and go but no LOR follows and cp_int stays on."""
    bench = Bench(dut, make_loop)
    fails = []
    for offset_hz, label in ((20e6, "ring+20MHz"), (240e6, "fb+20MHz")):
        for lead_ns in (2.0, 10.0, 18.0):
            case = f"stress_{label}_lead{lead_ns:.0f}"
            if bench.loop is None:
                await bench.start(n=12, band_ovr=band_for(12))
            else:
                await bench.restart(n=12, band_ovr=band_for(12))
            loop = bench.loop
            await bench.lock_up(case)
            await Timer(500, unit="ns")
            await RisingEdge(dut.ref_clk)
            loop.jump_fb(int((T_REF_NS - lead_ns) * 1000))
            loop.control(f_offset=offset_hz)
            w = Watch(dut, ["lor", "int_en"])
            t0 = now_ns()
            n_r, n_f = len(loop.ref_rises), len(loop.fb_falls)
            await Timer(3, unit="us")
            lor, ints = w.changes("lor", t0), w.changes("int_en", t0)
            w.stop()
            counts = ref_edges_between_fb_falls(loop.ref_rises[n_r:], loop.fb_falls[n_f:])
            dut._log.info("%s: FB intervals with 0/1/2+ REF edges: %d/%d/%d", case,
                          counts.count(0), counts.count(1), sum(1 for c in counts if c >= 2))
            if lor or ints:
                fails.append(f"{case}: LOR {lor}, cp_int enable {ints}")
    bench.stop()
    assert not fails, "; ".join(fails)


# the search's band at N = 16, moved so that it locks with VC at +0.12 V, near the window's edge
NEAR_EDGE = dict(band_ovr=band_for(16), f_offset=800e6 - f_vc(band_for(16), 0.12))


async def drift(loop, delta_hz, over_us):
    """The ring's bands drift by delta_hz over over_us, slowly enough (about 1 MHz/us) that the
    phase error stays under the pulse-width threshold, then hold for 2 us."""
    loop.control(f_drift=delta_hz / (over_us * 1e-6))
    await Timer(over_us, unit="us")
    loop.control(f_drift=0.0)
    await Timer(2, unit="us")


@cocotb.test()
async def test_vc_drift_keeps_lock(dut):
    """Locked with VC at +0.12 V, the ring's bands drift down by 20 MHz over 16 us and the loop
    follows with VC past VREF + 0.15 V: LOCK and the gate stay, and only WRONG_BAND reports it."""
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=16, **NEAR_EDGE)
    await bench.lock_up("vc_drift")
    await Timer(100, unit="ns")
    w = Watch(dut, ["lock", "gate", "lor", "fail"])
    t0 = now_ns()
    await drift(loop, -20e6, 16)
    vc = loop.vc
    status = await bench.apb.read(STATUS)
    dut._log.info("vc_drift: VC %+.3f V from VREF, STATUS %#04x", vc, status)
    assert vc > 0.15, f"VC {vc:+.3f} V: the drift did not leave the window, case not exercised"
    assert not w.changes("lock", t0), f"LOCK changed: {w.changes('lock', t0)}"
    assert not w.changes("gate", t0), f"gate changed: {w.changes('gate', t0)}"
    assert not w.changes("lor", t0) and not w.changes("fail", t0), "LOR or FAIL moved"
    assert status == LOCK_BIT | WRONG_BAND, f"STATUS {status:#04x}"
    bench.stop()
    w.stop()


async def _ref_dead_then(dut, bench, what):
    loop = await bench.start(n=16)
    await bench.lock_up(f"ref_dead_{what}")
    await Timer(500, unit="ns")
    await RisingEdge(dut.ref_clk)
    loop.stop_ref(int((now_ns() + 15) * 1000), 0)
    await Timer(300, unit="ns")
    assert int(dut.lor.value) == 1, "LOR not raised after the reference stopped"
    assert int(dut.gate.value) == 1, "gate closed in the hold after a loss from lock"
    w = Watch(dut, ["ref_clk", "gate", "osc_stby_n"])
    if what == "standby":
        dut.stby_n.value = 0
        await Timer(1, unit="ps")
    else:
        await bench.set_ctrl(bench.ctrl & ~GATE_EN)
        await Timer(1, unit="ns")
    assert not w.changes("ref_clk"), "REF moved"
    assert int(dut.gate.value) == 0, f"gate not closed by {what} with the reference dead"
    if what == "standby":
        assert int(dut.osc_stby_n.value) == 0, "ring not parked by STBY_N with the reference dead"
    return loop, w


@cocotb.test()
async def test_ref_dead_standby(dut):
    """Lock, stop REF, pull STBY_N low: the gate closes and the ring parks with no REF edge.
    STBY_N back high with REF still dead keeps both stopped; once REF returns the logic relocks
    and reopens the gate only with LOCK."""
    bench = Bench(dut, make_loop)
    gate = GateRule(dut)
    loop, w = await _ref_dead_then(dut, bench, "standby")
    await Timer(500, unit="ns")
    dut.stby_n.value = 1
    await Timer(500, unit="ns")
    assert int(dut.osc_stby_n.value) == 0 and int(dut.gate.value) == 0, \
        "ring or gate restarted by STBY_N with the reference dead"
    loop.resume_ref(int((now_ns() + 3) * 1000))
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t is not None, "no relock after the reference returned"
    await Timer(200, unit="ns")
    assert int(dut.gate.value) == 1
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    bench.stop()
    w.stop()
    gate.stop()


@cocotb.test()
async def test_ref_dead_gate_enable(dut):
    """Lock, stop REF, write gate enable low: the gate closes with no REF edge."""
    bench = Bench(dut, make_loop)
    _, w = await _ref_dead_then(dut, bench, "gate_enable")
    bench.stop()
    w.stop()


@cocotb.test()
async def test_reset_while_running(dut):
    """A reset while locked drives the gate low and parks the ring together, with no clock edge."""
    bench = Bench(dut, make_loop)
    await bench.start(n=16)
    await bench.lock_up("reset_while_running")
    await Timer(333, unit="ns")
    w = Watch(dut, ["gate", "osc_stby_n"])
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert int(dut.gate.value) == 0 and int(dut.osc_stby_n.value) == 0
    assert w.first("gate", 0) == w.first("osc_stby_n", 0), "gate and ring stopped apart"
    bench.stop()
    w.stop()


# self-test

@cocotb.test()
async def test_selftest_healthy(dut):
    """Self-test on a locked loop at N = 16: DONE and no flag, the count 16 N within one, and
    MON_EN high only while the monitor counts."""
    bench = Bench(dut, make_loop)
    await bench.start(n=16)
    await bench.lock_up("selftest_healthy")
    w = Watch(dut, ["mon_en"])
    t0 = now_ns()
    flags, count, took = await bench.self_test()
    await Timer(200, unit="ns")
    assert flags == DONE, f"SELFTEST {flags}"
    assert abs(count - 256) <= 1, f"monitor count {count}, expected 256"
    rises = [t for t, v in w.changes("mon_en", t0) if v]
    falls = [t for t, v in w.changes("mon_en", t0) if not v]
    assert len(rises) == 1 and len(falls) == 1, f"MON_EN changes {w.changes('mon_en', t0)}"
    assert (falls[0] - rises[0]) / 1000 < 5.12 + 0.5, "MON_EN on longer than the count needs"
    assert int(dut.lock.value) == 1
    dut._log.info("selftest_healthy: count %d, MON_EN on %.2f us, done in %.2f us", count,
                  (falls[0] - rises[0]) / 1000, took)
    bench.stop()
    w.stop()


@cocotb.test()
async def test_selftest_stuck_ring(dut):
    """Ring stuck from reset: the loop never locks, and the self-test still ends, with STUCK and
    DONE."""
    bench = Bench(dut, make_loop)
    await bench.start(n=16, params=variant(ring_dead=[True] * 16))
    await Timer(2, unit="us")
    flags, count, took = await bench.self_test()
    assert flags is not None, "self-test did not end"
    assert flags & STUCK and flags & DONE and count == 0, f"SELFTEST {flags:#04x}, count {count}"
    assert not flags & DEADREF
    dut._log.info("selftest_stuck: SELFTEST %#04x in %.2f us", flags, took)
    bench.stop()


@cocotb.test()
async def test_selftest_dead_reference(dut):
    """Reference stopped after lock: the self-test ends with DEADREF and DONE, with no REF edge."""
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=16)
    await bench.lock_up("selftest_dead_reference")
    loop.stop_ref(int((now_ns() + 3) * 1000), 0)
    await Timer(500, unit="ns")
    flags, _, took = await bench.self_test()
    assert flags is not None, "self-test did not end"
    assert flags & DEADREF and flags & DONE, f"SELFTEST {flags:#04x}"
    dut._log.info("selftest_dead_reference: SELFTEST %#04x in %.2f us", flags, took)
    bench.stop()


@cocotb.test()
async def test_selftest_wrong_band(dut):
    """A loop locked in a band where VC sits outside the window counts exactly 16 N; the
    self-test reports WRONG_BAND (and not WRONG)."""
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=16, **NEAR_EDGE)
    await bench.lock_up("selftest_wrong_band")
    await drift(loop, -20e6, 16)
    assert int(dut.lock.value) == 1, "lock lost in the drift"
    flags, count, _ = await bench.self_test()
    assert flags == DONE | ST_WRONG_BAND, f"SELFTEST {flags}, VC {loop.vc:+.3f} V"
    assert abs(count - 256) <= 1, f"count {count}"
    bench.stop()


@cocotb.test()
async def test_selftest_wrong_frequency(dut):
    """Ring off frequency (pumps without effect, ring 15 to 30 MHz off 800 MHz): WRONG and DONE,
    the loop not locked."""
    bench = Bench(dut, make_loop)
    loop = await bench.start(n=16, **open_loop())
    await Timer(6, unit="us")
    flags, count, _ = await bench.self_test()
    err = (count - 256) / 256 * 100
    dut._log.info("selftest_wrong_frequency: SELFTEST %#04x, count %d (%+.2f %%), ring %.1f MHz",
                  flags, count, err, loop.frequency() / 1e6)
    assert flags is not None and flags & WRONG and flags & DONE, f"SELFTEST {flags}"
    assert not flags & STUCK
    bench.stop()


# reset

@cocotb.test()
async def test_reset_no_unknown_outputs(dut):
    """After reset is asserted, no output of the logic is ever X or Z: checked at reset and on
    every output change through a lock, register reads and a self-test."""
    unknown = []

    async def watch(name):
        sig = getattr(dut, name)
        while True:
            await sig.value_change
            if not sig.value.is_resolvable:
                unknown.append((now_ns(), name, str(sig.value)))

    bench = Bench(dut, make_loop)
    dut.rst_n.value = 0
    for name in ("stby_n", "ref_clk", "fb_clk", "mon_clk", "pclk", "psel", "penable", "pwrite",
                 "paddr", "pwdata", "bias_ok", "above", "below", "up", "dn", "upl", "dnl"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ps")
    for name in OUTPUTS:
        if not getattr(dut, name).value.is_resolvable:
            unknown.append((now_ns(), name, str(getattr(dut, name).value)))
    tasks = [cocotb.start_soon(watch(n)) for n in OUTPUTS]
    await bench.start(n=16)
    await bench.lock_up("reset_no_unknown")
    for addr in range(8):
        await bench.apb.read(addr)
    flags, _, _ = await bench.self_test()
    assert flags == DONE, f"SELFTEST {flags}"
    for t in tasks:
        t.cancel()
    bench.stop()
    assert not unknown, f"unknown outputs: {unknown[:10]}"
