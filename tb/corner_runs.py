import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import First, RisingEdge, Timer

from bench import DEADREF, DONE, STATUS, STUCK, ST_WRONG_BAND, T_REF_NS, WRONG, Bench, Watch, now_ns
from loop_driver import LoopDriver
from model.loop import Params

PARAMS = Params.from_json(Path(os.environ["YELRING_PARAMS"]).read_text(encoding="utf-8"))
WAIT_US = 40.0


def make_loop(dut, **controls):
    return LoopDriver(dut, PARAMS, **controls)


def report(results):
    Path(os.environ["YELRING_RESULTS"]).write_text(json.dumps(results), encoding="utf-8")


async def lock_or_fail(bench, limit_us):
    """Microseconds from reset release to LOCK, or None when FAIL rises or time runs out first."""
    d = bench.dut
    if not int(d.lock.value) and not int(d.fail.value):
        await First(RisingEdge(d.lock), RisingEdge(d.fail), Timer(limit_us, unit="us"))
    return (now_ns() - bench.t_release) / 1000 if int(d.lock.value) else None


@cocotb.test()
async def test_cold_start(dut):
    """Reset release through the band search to LOCK at each N of $YELRING_N."""
    bench = Bench(dut, make_loop)
    results = {}
    for n in [int(x) for x in os.environ["YELRING_N"].split(",")]:
        if bench.loop is None:
            await bench.start(n=n)
        else:
            await bench.restart(n=n)
        pumps = Watch(dut, ["int_en"])
        t_lock = await lock_or_fail(bench, WAIT_US)
        pumps.stop()
        starts = sum(1 for _, v in pumps.changes("int_en") if v == 1)
        status = await bench.apb.read(STATUS)
        results[n] = dict(lock_us=t_lock, band=int(dut.band.value), steps=max(starts - 1, 0),
                          vc=bench.loop.vc, status=status,
                          mhz=bench.loop.frequency() / 1e6)
        dut._log.info("N = %d: %s, band %d, %d window steps, STATUS %#04x", n,
                      "no LOCK" if t_lock is None else f"LOCK {t_lock:.3f} us", results[n]["band"],
                      results[n]["steps"], status)
    bench.stop()
    report(results)


@cocotb.test()
async def test_selftest(dut):
    """At N = $YELRING_N: reset release, LOCK (or FAIL, or 20 us), then one self-test written
    through the register port, read back once DONE."""
    n = int(os.environ["YELRING_N"])
    bench = Bench(dut, make_loop)
    await bench.start(n=n)
    t_lock = await lock_or_fail(bench, 20.0)
    await Timer(2 * T_REF_NS, unit="ns")
    flags, count, took = await bench.self_test(timeout_us=20.0)
    status = await bench.apb.read(STATUS)
    bench.stop()
    flags = flags or 0
    report(dict(n=n, lock_us=t_lock, status=status, done=int(bool(flags & DONE)), selftest=flags,
                count=count, took_us=took, stuck=int(bool(flags & STUCK)),
                wrong=int(bool(flags & WRONG)), wrong_band=int(bool(flags & ST_WRONG_BAND)),
                deadref=int(bool(flags & DEADREF))))
