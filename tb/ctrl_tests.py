"""cocotb bench of yelring_ctrl under Icarus, with the loop stand-in of loop_standin.py.

Each test states the finding it covers (architecture, Logic; design review R1, R3, R5, R11, R12;
second review, cases 1 to 5). Figures for tb/logic_bench.py are appended as JSON lines to the
file named by $YELRING_FIGURES, when it is set: lor_periods for every reference-loss case and
no_band_flag_us for every no-band case, with null where the case could not measure it.
"""

import json
import os

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer, with_timeout
from cocotb.utils import get_sim_time

try:  # cocotb 2.x
    from cocotb.triggers import SimTimeoutError
except ImportError:  # pragma: no cover
    from cocotb.result import SimTimeoutError

from loop_standin import LoopStandIn

T_REF_NS = 20.0
T_RESET_NS = 100.0          # reset released at 100 ns
LOCK_LIMIT_US = 20.0        # the specification's lock time (model row), used as a time-out here


def now_ns():
    return get_sim_time("ns")


def _append_record(rec):
    path = os.environ.get("YELRING_FIGURES")
    if not path:
        return
    with open(path, "a", encoding="utf-8") as fh:
        fh.write(json.dumps(rec) + "\n")


def plan_figure(name, case):
    """Announce that `case` will measure figure `name`: the bench fails if it then does not."""
    _append_record({"plan": name, "case": case})


def record_figure(name, case, value):
    """Record a measured figure (None: the case could not measure it)."""
    _append_record({"figure": name, "case": case, "value": value})


async def wait_level(sig, level, timeout_ns):
    """Wait until `sig` is at `level`; return the time in ns, or None after timeout_ns."""
    if int(sig.value) == level:
        return now_ns()
    trig = RisingEdge(sig) if level else FallingEdge(sig)
    try:
        await with_timeout(trig, timeout_ns, "ns")
    except SimTimeoutError:
        return None
    return now_ns()


class Watch:
    """Records every change of a set of one-bit signals with its time, from the moment it starts."""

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
        for t, v in self.log[name]:
            if t >= after and v == level:
                return t
        return None

    def changes(self, name, after=0.0):
        return [(t, v) for t, v in self.log[name] if t >= after]

    def stop(self):
        for t in self.tasks:
            t.cancel()


class GateRule:
    """Checks R5 on every change of `gate`: it may rise only with LOCK high, or while the
    reference-loss hold keeps it (allowed_hold), and never while STBY_N or gate_en is low."""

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
            await ReadOnly()                        # the time step settled: LOCK as it stands
            if not (int(d.lock.value) and int(d.gate_en.value) and int(d.stby_n.value)):
                self.violations.append(t)

    def stop(self):
        self.task.cancel()


async def start(dut, n=16, gate_en=1, band_ovr=None, **model_kw):
    """Drive the pins, start the stand-in, release reset 100 ns later."""
    dut.rst_n.value = 0
    await Timer(1, unit="ps")                       # reset first: no other pin moves before it
    dut.stby_n.value = 1
    dut.ref_clk.value = 0
    dut.fb_clk.value = 0
    dut.m_cfg.value = n // 2
    dut.gate_en.value = gate_en
    dut.band_ovr_en.value = 0 if band_ovr is None else 1
    dut.band_ovr.value = 0 if band_ovr is None else band_ovr
    dut.bias_ok.value = 0
    dut.above.value = 0
    dut.below.value = 0
    dut.up.value = 0
    dut.dn.value = 0
    await Timer(1, unit="ns")                       # pins applied before the stand-in reads
    model = LoopStandIn(dut, **model_kw)
    cocotb.start_soon(model.run())
    await Timer(T_RESET_NS - 1, unit="ns")
    dut.rst_n.value = 1
    model.t_release_ns = now_ns()
    return model


async def restart(dut, model, n=16, gate_en=1, **model_kw):
    """Reset the logic again (RST_N low for 100 ns) and start a fresh stand-in."""
    model.stop()
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    return await start(dut, n=n, gate_en=gate_en, **model_kw)


async def lock_up(dut, model, case):
    """Wait for LOCK from reset release; returns the lock time in us (asserts it comes)."""
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t is not None, f"{case}: no LOCK within {LOCK_LIMIT_US} us of reset release"
    t_us = (t - model.t_release_ns) / 1000
    dut._log.info("%s: LOCK %.2f us after reset release, band %d", case, t_us, int(dut.band.value))
    return t_us


def flags_clear(dut):
    return not (int(dut.fail.value) or int(dut.lor.value) or int(dut.no_band.value)
                or int(dut.lock_fail.value) or int(dut.bias_fail.value))


# ---------------------------------------------------------------------------------------------
# Start-up and lock (R1, R5)
# ---------------------------------------------------------------------------------------------

async def _lock_at(dut, n):
    case = f"lock_n{n}"
    gate = GateRule(dut)
    model = await start(dut, n=n)
    await lock_up(dut, model, case)
    assert int(dut.m_div.value) == n // 2
    await Timer(2, unit="us")                      # LOCK, gate and counts hold for 100 cycles
    assert int(dut.lock.value) == 1, f"{case}: LOCK dropped"
    assert int(dut.gate.value) == 1, f"{case}: gate not open in lock"
    assert flags_clear(dut), f"{case}: a flag is set"
    assert not gate.violations, f"{case}: gate rose without LOCK at {gate.violations}"
    vc_err = model.vc - model.vref
    assert abs(vc_err) <= 0.15, f"{case}: locked VC {vc_err:+.3f} V from VREF, outside the window"
    model.stop()
    gate.stop()


@cocotb.test()
async def test_lock_n12(dut):
    """Reset release to LOCK at N = 12, band search included; gate opens with LOCK (R1, R3, R5)."""
    await _lock_at(dut, 12)


@cocotb.test()
async def test_lock_n16(dut):
    """Reset release to LOCK at N = 16."""
    await _lock_at(dut, 16)


@cocotb.test()
async def test_lock_n20(dut):
    """Reset release to LOCK at N = 20."""
    await _lock_at(dut, 20)


@cocotb.test()
async def test_gate_not_before_lock(dut):
    """R5: gate enable set before reset release; no gate before LOCK (the rule is checked on
    every rising edge of gate), and the gate opens once LOCK comes."""
    gate = GateRule(dut)
    model = await start(dut, n=16, gate_en=1)
    t_lock = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t_lock is not None, "no LOCK"
    await Timer(200, unit="ns")
    assert not gate.violations, f"gate rose without LOCK at {gate.violations} ns"
    assert gate.rises and gate.rises[0] >= t_lock, "gate did not open with LOCK"
    model.stop()
    gate.stop()


@cocotb.test()
async def test_standby_relock(dut):
    """R1: standby while locked parks the ring at once and turns the pumps off; releasing it
    relocks through the band search, and the gate reopens only with LOCK."""
    gate = GateRule(dut)
    model = await start(dut, n=16)
    await lock_up(dut, model, "standby")
    await Timer(500, unit="ns")
    dut.stby_n.value = 0
    await Timer(1, unit="ps")
    assert int(dut.gate.value) == 0 and int(dut.osc_stby_n.value) == 0, \
        "gate or ring not stopped by STBY_N at once"
    await Timer(100, unit="ns")
    assert int(dut.prop_en.value) == 0 and int(dut.int_en.value) == 0, "pumps still on in standby"
    assert int(dut.preset.value) == 1, "PRESET not on in standby"
    assert int(dut.lock.value) == 0, "LOCK kept in standby"
    await Timer(2, unit="us")
    bands = []

    async def band_watch():
        while True:
            await dut.band.value_change
            bands.append(int(dut.band.value))

    task = cocotb.start_soon(band_watch())
    t_rel = now_ns()
    dut.stby_n.value = 1
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    task.cancel()
    assert t is not None, "no relock after standby"
    assert bands[:1] == [8], f"no band search after standby (band codes {bands})"
    dut._log.info("standby: relock %.2f us after release, band codes %s", (t - t_rel) / 1000,
                  bands)
    await Timer(200, unit="ns")
    assert int(dut.gate.value) == 1, "gate not reopened after relock"
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    assert flags_clear(dut)
    model.stop()
    gate.stop()


@cocotb.test()
async def test_band_override(dut):
    """Band override: the search is skipped (the first band the ring sees is the override) and
    the loop locks in that band."""
    bands = []

    async def band_watch():
        while True:
            await dut.band.value_change
            bands.append(int(dut.band.value))

    model = await start(dut, n=16, band_ovr=6)
    task = cocotb.start_soon(band_watch())           # from reset release on
    await lock_up(dut, model, "band_override")
    assert bands and bands[0] == 6 and all(b == 6 for b in bands), f"band codes {bands}"
    model.stop()
    task.cancel()


@cocotb.test()
async def test_fast_until_ring_release(dut):
    """R1, R8: FAST (the NBIAS filter's bypass) stays on through the VC preset and falls only
    when the ring is released, so NBIAS has settled before its 11 kHz filter takes over; in the
    transistor loop FAST off at BIAS_OK left NBIAS 15 mV low and the ring 6 % slow."""
    model = await start(dut, n=12)
    t_ok = await wait_level(dut.bias_ok, 1, 5000)
    assert t_ok is not None, "no BIAS_OK"
    t_fast = await wait_level(dut.fast, 0, 5000)
    assert t_fast is not None, "FAST never fell"
    await ReadOnly()
    assert int(dut.osc_stby_n.value) == 1, "FAST fell with the ring still parked"
    assert t_fast - t_ok >= 0.9e3, f"FAST fell {t_fast - t_ok:.0f} ns after BIAS_OK"
    model.stop()


@cocotb.test()
async def test_band_settled_before_pumps(dut):
    """The band changes only with the loop open and VC preset, and the pumps start no sooner than
    160 ns (T_CLOSE) after the last change: in the transistor loop a band applied at the instant
    the pumps started wound VC up by a quarter volt. A wrong band override (4 where 6 fits
    800 MHz) forces two one-band steps after the window check."""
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

    model = await start(dut, n=16, band_ovr=4)
    t1 = cocotb.start_soon(band_watch())
    t2 = cocotb.start_soon(pump_watch())
    await lock_up(dut, model, "band_settled_before_pumps")
    assert int(dut.band.value) == 6, f"locked in band {int(dut.band.value)}, not 6"
    assert not bad, f"band changed with the loop closed or VC not preset at {bad} ns"
    assert len(starts) >= 3, f"pumps started {len(starts)} times; two steps expected"
    for t in starts:
        before = [c for c in changes if c <= t]
        assert not before or t - before[-1] >= 150.0, \
            f"pumps started {t - before[-1]:.0f} ns after a band change (at {t} ns)"
    model.stop()
    t1.cancel()
    t2.cancel()


@cocotb.test()
async def test_n_change(dut):
    """R5: an N change while locked closes the gate before M changes, then relocks at the new N
    and reopens the gate only with LOCK."""
    gate = GateRule(dut)
    m_changes = []

    async def m_watch():
        while True:
            await dut.m_div.value_change
            m_changes.append((now_ns(), int(dut.m_div.value)))

    task = cocotb.start_soon(m_watch())
    model = await start(dut, n=16)
    await lock_up(dut, model, "n_change")
    await Timer(500, unit="ns")
    t_req = now_ns()
    dut.m_cfg.value = 10                            # N = 20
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
    dut._log.info("n_change: gate closed %.0f ns before M changed; relock %.2f us after the request",
                  t_m - t_gate_off, (t_relock - t_req) / 1000)
    assert int(dut.m_div.value) == 10
    model.stop()
    gate.stop()
    task.cancel()


# ---------------------------------------------------------------------------------------------
# Failures end in flags (R1, R3)
# ---------------------------------------------------------------------------------------------

async def _no_band(dut, case, n, f0):
    plan_figure("no_band_flag_us", case)
    model = await start(dut, n=n, f0=f0)
    t = await wait_level(dut.no_band, 1, 40_000)
    flag_us = None if t is None else (t - model.t_release_ns) / 1000
    record_figure("no_band_flag_us", case, flag_us)
    assert t is not None, f"{case}: no NO_BAND flag within 40 us"
    dut._log.info("%s: NO_BAND %.2f us after reset release (band %d)", case, flag_us,
                  int(dut.band.value))
    await Timer(1, unit="ns")
    assert int(dut.fail.value) == 1, f"{case}: FAIL not raised with NO_BAND"
    assert int(dut.lock.value) == 0 and int(dut.gate.value) == 0, f"{case}: LOCK or gate with NO_BAND"
    assert flag_us <= 20.0, f"{case}: NO_BAND after {flag_us:.2f} us, over 20 us"
    model.stop()


@cocotb.test()
async def test_no_band_high(dut):
    """No fitting band, ring too slow: N = 20 (1000 MHz) with band 0 at 200 MHz (band 15 at 875
    MHz, 962 MHz at the top of the compliance window). Ends in NO_BAND and FAIL, not a hang,
    within 20 us of reset release (specification: no_band)."""
    await _no_band(dut, "no_band_high", 20, 200e6)


@cocotb.test()
async def test_no_band_low(dut):
    """No fitting band, ring too fast: N = 12 (600 MHz) with band 0 at 700 MHz (613 MHz at the
    bottom of the compliance window)."""
    await _no_band(dut, "no_band_low", 12, 700e6)


@cocotb.test()
async def test_bias_timeout(dut):
    """R1: BIAS_OK never comes: BIAS_FAIL and FAIL after the time-out, ring never released."""
    model = await start(dut, n=16, bias_delay=None)
    w = Watch(dut, ["osc_stby_n"])                  # from reset release on
    t = await wait_level(dut.bias_fail, 1, 10_000)
    assert t is not None, "no BIAS_FAIL within 10 us"
    await Timer(1, unit="ns")
    assert int(dut.fail.value) == 1
    assert not w.changes("osc_stby_n"), "ring released without BIAS_OK"
    dut._log.info("bias_timeout: BIAS_FAIL %.2f us after reset release", (t - model.t_release_ns) / 1000)
    model.stop()
    w.stop()


@cocotb.test()
async def test_lock_timeout(dut):
    """A lock that never comes ends in LOCK_FAIL and FAIL with the gate closed, not a hang. The
    pumps have no effect (open loop), band 0 sits at 515 MHz, so at N = 16 the search leaves the
    ring 15 MHz (band 6) or 30 MHz (band 7) off 800 MHz: the window counts pass, but the phase
    runs away and UP or DN is high at REF's falling edges."""
    gate = GateRule(dut)
    model = await start(dut, n=16, loop_open=True, f0=515e6, vc0=0.55)
    t = await wait_level(dut.lock_fail, 1, 40_000)
    assert t is not None, "no LOCK_FAIL within 40 us"
    await Timer(1, unit="ns")
    assert int(dut.fail.value) == 1 and int(dut.lock.value) == 0
    assert not gate.rises, "gate opened without lock"
    err = model.ring_freq() - 800e6
    dut._log.info("lock_timeout: LOCK_FAIL %.2f us after reset release (band %d, ring %+.1f MHz "
                  "off)", (t - model.t_release_ns) / 1000, int(dut.band.value), err / 1e6)
    assert abs(err) > 5e6, "the ring ended near its target: the case was not exercised"
    model.stop()
    gate.stop()


# ---------------------------------------------------------------------------------------------
# Reference loss (R11, R12; second review, case 2)
# ---------------------------------------------------------------------------------------------

# REF stop variants, relative to a REF rising edge at t_r (ns): (name, stop time, level).
# stuck_high: REF stays high after its rising edge; stuck_low: stays low after its falling edge;
# cut_high_x: the high phase is cut to x ns; early_rise_y: REF rises y ns after its falling edge
# (an early rising edge, the last one) and stays high.
STOP_VARIANTS = [
    ("stuck_high", 5.0, 1),
    ("stuck_low", 15.0, 0),
    ("cut_high_2", 2.0, 0),
    ("cut_high_7", 7.0, 0),
    ("early_rise_3", 13.0, 1),
    ("early_rise_8", 18.0, 1),
]
ALPHA_R12 = 0.35


async def _ref_loss(dut, n):
    worst = 0.0
    model = None
    fails = []
    cases = [(f"ref_loss_n{n}_{name}", dt_stop, level) for name, dt_stop, level in STOP_VARIANTS]
    for case, _, _ in cases:
        plan_figure("lor_periods", case)
    for case, dt_stop, level in cases:
        if model is None:
            model = await start(dut, n=n, alpha=ALPHA_R12, max_step=200)
        else:
            model = await restart(dut, model, n=n, alpha=ALPHA_R12, max_step=200)
        t_lock0 = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
        if t_lock0 is None:
            record_figure("lor_periods", case, None)
            fails.append(f"{case}: no LOCK before the reference was removed")
            continue
        await Timer(1, unit="us")
        await RisingEdge(dut.ref_clk)
        t_r = now_ns()
        w = Watch(dut, ["prop_en", "int_en", "lor", "lock"])
        model.stop_ref(int((t_r + dt_stop) * 1000), level)
        await Timer(12 * T_REF_NS, unit="ns")
        t_last = model.t_last_ref_edge / 1000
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
        worst = max(worst, periods)
        dut._log.info("%s: last REF edge %.2f ns; cp_prop off +%.2f, cp_int off +%.2f, LOR +%.2f "
                      "periods", case, t_last, (t_prop - t_last) / T_REF_NS,
                      (t_int - t_last) / T_REF_NS, (t_lor - t_last) / T_REF_NS)
        if periods > 4.0:
            fails.append(f"{case}: {periods:.2f} reference periods, over 4")
        if t_lock is None or t_lock != t_lor:
            fails.append(f"{case}: LOCK fell at {t_lock} ns, LOR rose at {t_lor} ns")
        if t_prop > t_int:
            fails.append(f"{case}: cp_prop tri-stated after cp_int")
    model.stop()
    dut._log.info("ref_loss N = %d: worst %.2f reference periods", n, worst)
    assert not fails, "; ".join(fails)


@cocotb.test()
async def test_ref_loss_n12(dut):
    """R12 (specification: reference_loss): removing the reference tri-states both pumps and
    raises LOR within 4 reference periods of its last edge; FB from the stand-in, stretched by
    1/(1 - alpha) at alpha = 0.35 while DN sticks and cp_prop is on; REF stuck high or low at
    several phases. LOCK falls with LOR. N = 12."""
    await _ref_loss(dut, 12)


@cocotb.test()
async def test_ref_loss_n16(dut):
    """As test_ref_loss_n12, N = 16."""
    await _ref_loss(dut, 16)


@cocotb.test()
async def test_ref_loss_n20(dut):
    """As test_ref_loss_n12, N = 20."""
    await _ref_loss(dut, 20)


DELAY_SWEEP_PS = [(0, 0), (1000, 0), (0, 1000), (1000, 1000), (500, 500)]


async def _locked_no_lor(dut, n):
    case = f"locked_no_lor_n{n}"
    model = await start(dut, n=n)
    await lock_up(dut, model, case)
    w = Watch(dut, ["prop_en", "int_en", "lor", "lock"])
    t0 = now_ns()
    for fb_d, dn_d in DELAY_SWEEP_PS:
        model.fb_delay = fb_d
        model.dn_delay = dn_d
        await Timer(100 * T_REF_NS, unit="ns")
    bad = {k: w.changes(k, t0) for k in ("prop_en", "int_en", "lor", "lock")}
    w.stop()
    model.stop()
    assert not any(bad.values()), f"{case}: changes during 500 locked cycles: {bad}"


@cocotb.test()
async def test_locked_no_lor_n12(dut):
    """R11: 500 locked cycles at N = 12, the FB and DN delays seen by the logic swept over
    (0, 0), (1, 0), (0, 1), (1, 1) and (0.5, 0.5) ns, 100 cycles each: no LOR, neither pump
    tri-stated, LOCK held."""
    await _locked_no_lor(dut, 12)


@cocotb.test()
async def test_locked_no_lor_n16(dut):
    """As test_locked_no_lor_n12, N = 16."""
    await _locked_no_lor(dut, 16)


@cocotb.test()
async def test_locked_no_lor_n20(dut):
    """As test_locked_no_lor_n12, N = 20."""
    await _locked_no_lor(dut, 20)


def ref_edges_between_fb_falls(ref_rises, fb_falls):
    """REF rising edges in each interval between consecutive FB falling edges."""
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


CASE2_PHASES_NS = [-4.5, -3.5, -2.5, -1.5, -0.5]
CASE2_PAIRS = 50


@cocotb.test()
async def test_case2_two_then_none(dut):
    """Second review, case 2: while the pumps are on, FB intervals that hold two REF edges
    followed by intervals that hold none (FB fast and leading, DN slowing the ring) read, with
    the first plan's one-bit REF toggle, as two misses in a row: a false LOR. After lock at
    N = 12, FB is scripted to fall alternately 25 ns and 15 ns apart, so that its intervals hold
    two REF edges, then none, 50 times at each of five starting phases (the long interval
    starting 0.5 to 4.5 ns before a REF edge; one interval of 20 ns plus the phase step between
    phases). No LOR may follow and cp_int must stay on; cp_prop may be tri-stated after each
    interval with none."""
    model = await start(dut, n=12, record=True)
    await lock_up(dut, model, "case2")
    await Timer(200, unit="ns")
    await RisingEdge(dut.ref_clk)
    t_r = now_ns()
    edges = []
    spans = []
    f = t_r + 40 + CASE2_PHASES_NS[0]
    for i, off in enumerate(CASE2_PHASES_NS):
        if i:
            step = 20.0 + off - CASE2_PHASES_NS[i - 1]      # one REF edge, moves the phase
            edges.append((int(round(f * 1000)), 0))
            edges.append((int(round((f + step / 2) * 1000)), 1))
            f += step
        t_a = f
        for _ in range(CASE2_PAIRS):
            for width in (25.0, 15.0):
                edges.append((int(round(f * 1000)), 0))
                edges.append((int(round((f + width / 2) * 1000)), 1))
                f += width
        spans.append((off, t_a, f))
    edges.append((int(round(f * 1000)), 0))
    n_r, n_f = len(model.ref_rises), len(model.fb_falls)
    w = Watch(dut, ["lor", "int_en", "prop_en"])
    t0 = now_ns()
    model.script_fb(edges)
    await Timer(f - t0 + 1, unit="ns")
    rises = model.ref_rises[n_r:]
    falls = [x / 1000 for x in model.fb_falls[n_f:]]
    fails = []
    for off, t_a, t_b in spans:
        case = f"case2_phase{off:+.1f}ns"
        ph_falls = [x for x in falls if t_a - 0.01 <= x <= t_b + 0.01]
        counts = ref_edges_between_fb_falls([r / 1000 for r in rises], ph_falls)
        pairs = sum(1 for x, y in zip(counts, counts[1:]) if x == 2 and y == 0)
        lor = [c for c in w.changes("lor", t0) if t_a <= c[0] <= t_b]
        ints = [c for c in w.changes("int_en", t0) if t_a <= c[0] <= t_b]
        props = sum(1 for t, v in w.changes("prop_en", t0) if v == 0 and t_a <= t <= t_b)
        dut._log.info("%s: %d two-then-none pairs among %d FB intervals; cp_prop tri-stated %d "
                      "times; LOR %s, cp_int changes %s", case, pairs, len(counts), props, lor, ints)
        if pairs < CASE2_PAIRS - 1:
            fails.append(f"{case}: only {pairs} two-then-none pairs: pattern not made")
    lor, ints = w.changes("lor", t0), w.changes("int_en", t0)
    if lor or ints:
        fails.append(f"LOR {lor}, cp_int enable {ints}")
    w.stop()
    model.stop()
    assert not fails, "; ".join(fails)


@cocotb.test()
async def test_acquire_stress_no_lor(dut):
    """Acquisition stress at N = 12 with the loop closed: after lock the ring is pushed 20 MHz
    fast (and, separately, FB 20 MHz fast, beyond the pumps' reach) with FB moved to lead REF by
    2, 10 or 18 ns. Intervals with no REF edge come and go (cp_prop may be tri-stated) but no LOR
    may follow and cp_int must stay on."""
    model = None
    fails = []
    for offset_hz, label in ((20e6, "ring+20MHz"), (240e6, "fb+20MHz")):
        for lead_ns in (2.0, 10.0, 18.0):
            case = f"stress_{label}_lead{lead_ns:.0f}"
            if model is None:
                model = await start(dut, n=12, record=True)
            else:
                model = await restart(dut, model, n=12, record=True)
            await lock_up(dut, model, case)
            await Timer(500, unit="ns")
            await RisingEdge(dut.ref_clk)
            t_r = now_ns()
            f_fb = model.ring_freq() / model.n_div
            target_rise = t_r + T_REF_NS - lead_ns
            model.phi = (int(model.phi) + 1) - (target_rise - t_r) * 1e-9 * f_fb
            model.f_offset = offset_hz
            w = Watch(dut, ["lor", "int_en"])
            t0 = now_ns()
            n_r, n_f = len(model.ref_rises), len(model.fb_falls)
            await Timer(3, unit="us")
            lor, ints = w.changes("lor", t0), w.changes("int_en", t0)
            w.stop()
            counts = ref_edges_between_fb_falls(model.ref_rises[n_r:], model.fb_falls[n_f:])
            dut._log.info("%s: FB intervals with 0/1/2+ REF edges: %d/%d/%d", case,
                          counts.count(0), counts.count(1), sum(1 for c in counts if c >= 2))
            if lor or ints:
                fails.append(f"{case}: LOR {lor}, cp_int enable {ints}")
    model.stop()
    assert not fails, "; ".join(fails)


# ---------------------------------------------------------------------------------------------
# Second review, cases 1, 3, 4, 5
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def test_case1_vc_drift_keeps_lock(dut):
    """Second review, case 1: after lock, the ring's band frequencies drift down (temperature)
    by 60 MHz over 15 us; the loop stays phase-locked with VC rising past VREF + 0.15 V. LOCK
    must not drop and the gate must stay open; WRONG_BAND reports VC outside the window."""
    model = await start(dut, n=16)
    await lock_up(dut, model, "case1")
    await Timer(100, unit="ns")
    w = Watch(dut, ["lock", "gate", "lor"])
    t0 = now_ns()
    model.start_drift(-60e6 / 15e-6)
    await Timer(15, unit="us")
    model.start_drift(0.0)
    model.f0 -= 60e6
    await Timer(2, unit="us")
    vc = model.vc - model.vref
    dut._log.info("case 1: VC %+.3f V from VREF after the drift, wrong_band %d", vc,
                  int(dut.wrong_band.value))
    assert vc > 0.15, f"the drift did not take VC past the window ({vc:+.3f} V): test not exercised"
    assert not w.changes("lock", t0), f"LOCK changed: {w.changes('lock', t0)}"
    assert not w.changes("gate", t0), f"gate changed: {w.changes('gate', t0)}"
    assert int(dut.wrong_band.value) == 1, "WRONG_BAND not reported"
    assert int(dut.lor.value) == 0
    model.stop()
    w.stop()


async def _ref_dead_then(dut, pin):
    model = await start(dut, n=16)
    await lock_up(dut, model, f"case3_{pin}")
    await Timer(500, unit="ns")
    await RisingEdge(dut.ref_clk)
    model.stop_ref(int((now_ns() + 15) * 1000), 0)
    await Timer(300, unit="ns")
    assert int(dut.lor.value) == 1, "LOR not raised after the reference stopped"
    assert int(dut.gate.value) == 1, "gate closed in the hold after a loss from lock"
    w = Watch(dut, ["ref_clk", "gate", "osc_stby_n"])
    getattr(dut, pin).value = 0
    await Timer(1, unit="ps")
    assert not w.changes("ref_clk"), "REF moved"
    assert int(dut.gate.value) == 0, f"gate not closed by {pin} low with the reference dead"
    if pin == "stby_n":
        assert int(dut.osc_stby_n.value) == 0, "ring not parked by STBY_N low with the reference dead"
    return model, w


@cocotb.test()
async def test_case3_ref_dead_standby(dut):
    """Second review, case 3: lock, stop REF, then pull STBY_N low: gate and the ring's STBY_N
    fall with no REF edge. STBY_N back high while REF is still dead keeps the ring parked and the
    gate closed; once REF returns, the logic relocks and reopens the gate only with LOCK."""
    gate = GateRule(dut)
    model, w = await _ref_dead_then(dut, "stby_n")
    await Timer(500, unit="ns")
    dut.stby_n.value = 1
    await Timer(500, unit="ns")
    assert int(dut.osc_stby_n.value) == 0 and int(dut.gate.value) == 0, \
        "ring or gate restarted by STBY_N with the reference dead"
    model.resume_ref(int((now_ns() + 3) * 1000))
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t is not None, "no relock after the reference returned"
    await Timer(200, unit="ns")
    assert int(dut.gate.value) == 1
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    model.stop()
    w.stop()
    gate.stop()


@cocotb.test()
async def test_case3_ref_dead_gate_enable(dut):
    """Second review, case 3: lock, stop REF, then pull gate enable low: gate falls with no REF
    edge."""
    model, w = await _ref_dead_then(dut, "gate_en")
    model.stop()
    w.stop()


@cocotb.test()
async def test_case4_ref_returns(dut):
    """Second review, case 4: lock, REF off for 1 us, REF back. The gate stays open through the
    hold, closes after the set number of good REF cycles, the band search reruns, LOCK returns
    and the gate reopens only with it; LOR stays set."""
    gate = GateRule(dut)
    model = await start(dut, n=16)
    await lock_up(dut, model, "case4")
    await Timer(500, unit="ns")
    await RisingEdge(dut.ref_clk)
    w = Watch(dut, ["gate", "lock", "lor", "preset"])
    t_stop = now_ns() + 5
    model.stop_ref(int(t_stop * 1000), 1)
    await Timer(1, unit="us")
    assert int(dut.lor.value) == 1 and int(dut.lock.value) == 0
    assert int(dut.gate.value) == 1, "gate closed during the hold"
    t_back = now_ns()
    model.resume_ref(int(t_back * 1000) + 10_000)
    t = await wait_level(dut.lock, 1, LOCK_LIMIT_US * 1000)
    assert t is not None, "no relock after the reference returned"
    await Timer(200, unit="ns")
    t_close = w.first("gate", 0, t_back)
    t_search = w.first("preset", 1, t_back)
    assert t_close is not None, "gate never closed after the reference returned"
    assert t_search is not None and t_close <= t_search, "restart began before the gate closed"
    assert int(dut.gate.value) == 1, "gate not reopened"
    assert int(dut.lor.value) == 1, "LOR not sticky"
    assert not gate.violations, f"gate rose without LOCK at {gate.violations}"
    dut._log.info("case 4: gate closed %.0f ns after REF returned; relock %.2f us after it",
                  t_close - t_back, (t - t_back) / 1000)
    model.stop()
    w.stop()
    gate.stop()


@cocotb.test()
async def test_case5_reset_while_running(dut):
    """Second review, case 5 (the logic's part): a reset while locked drives gate low and parks
    the ring together, with no clock edge needed. The cgate cell's clear makes the stop clean
    (its own bench)."""
    model = await start(dut, n=16)
    await lock_up(dut, model, "case5")
    await Timer(333, unit="ns")
    w = Watch(dut, ["gate", "osc_stby_n"])
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    assert int(dut.gate.value) == 0 and int(dut.osc_stby_n.value) == 0
    t_g = w.first("gate", 0)
    t_o = w.first("osc_stby_n", 0)
    assert t_g == t_o, f"gate fell at {t_g} ns, ring parked at {t_o} ns"
    model.stop()
    w.stop()
