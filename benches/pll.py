#!/usr/bin/env python3
"""The whole loop at one corner: transistor decks, and the model fitted to the blocks."""
import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import deck as dk      # noqa: E402
import measure as ms   # noqa: E402
import rtl_loop        # noqa: E402
from model import analysis, fit, loop as lp   # noqa: E402
import whole                                  # noqa: E402

T_RESET = 100e-9


def setup(args):
    env = os.environ
    if "SIGNOFF_DIR" in env:
        work = Path(env["SIGNOFF_DIR"])
        header = Path(env["SIGNOFF_HEADER"]).read_text()
        netlist = Path(env["SIGNOFF_NETLIST"]).read_text()
        vdd = float(env.get("SIGNOFF_VDD", "1.8"))
        corner = env.get("SIGNOFF_CORNER", "tt")
    else:
        work = Path(args.out).resolve()
        work.mkdir(parents=True, exist_ok=True)
        vdd = args.vdd
        corner = args.corner
        header = dk.kit_header(args.corner, args.vdd, args.temp)
        netlist = None
    beh = set(dk.BLOCKS) if args.behavioural == "all" else \
        {b for b in (args.behavioural or "").split(",") if b}
    if args.transistor:
        beh = set(dk.BLOCKS) - {b for b in args.transistor.split(",") if b}
    unknown = beh - set(dk.BLOCKS)
    if unknown:
        raise dk.SimError(f"unknown blocks: {sorted(unknown)}")
    if netlist is None:
        netlist = "\n".join(dk.netlist_path(b).read_text() for b in dk.BLOCKS
                             if b not in beh and dk.netlist_path(b).exists())
    return work, header, netlist, vdd, corner, beh


def loop_deck(header, cells, m_div, tstop, tmax, vdd, band_override=None, after_lock=360e-9,
              parked=True):
    """The whole deck from reset; stops 'after_lock' past LOCK, or at tstop."""
    # with the ring unpowered the park latch holds either state, and from the running one
    # ngspice's first step fails: the operating point starts parked, as STBY_N low leaves it;
    # vcwin's tail source floats while EN is low, and the first step can fail unless it starts
    # at VSS
    parked_op = (f".ic v(xcore.xana.xosc.e)=0 v(xcore.xana.xosc.pr)={vdd:.4g} "
                 "v(xcore.xana.xosc.x2)=0\n"
                 f".nodeset v(xcore.xana.xosc.enb)={vdd:.4g} v(xcore.xana.xwin.nsrc)=0"
                 ) if parked else ""
    return f"""* yelring whole loop, M = {m_div} (N = {2 * m_div})
{header}
{cells}
{dk.ctrl_text()}
.include {dk.ROOT / 'spice/yelring_core.spice'}
{dk.stimulus(m_div, T_RESET, band_override)}
{parked_op}
* the bridges would cut trtol to 1 for the whole deck: 29 % more cpu
.options method=trap klu xtrtol=7
.control
set num_threads=1
set filetype=binary
save v(ref) v(rst_n) v(lock) v(lor) v(fail) v(clkout) i(vdd) v(xcore.xana.vc) v(xcore.xana.vref)
+ v(xcore.osc_stby_n) v(xcore.fb) v(xcore.xana.ck) v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3)
+ v(xcore.preset) v(xcore.bias_ok) v(xcore.up) v(xcore.dn) v(xcore.xana.isum) v(xcore.xana.nbias)
stop when v(lock) > {vdd / 2:.4g}
tran {tmax:.3g} {tstop:.4g} 0 {tmax:.3g}
let tlock = time[length(time) - 1]
let tend = tlock + {after_lock:.4g}
if tend < {tstop:.4g}
  delete all
  stop when time > $&tend
  resume
end
write run.raw
echo "ngspice_done = 1"
.endc
.end
"""


def run_loop(args):
    cpu0 = whole.cpu_s()
    work, header, netlist, vdd, corner, beh = setup(args)
    cells = dk.cells_text(netlist, beh)
    inst, mult = dk.mosfet_count(netlist, beh)
    tstop = args.tstop
    deck = work / "loop.sp"
    deck.write_text(loop_deck(header, cells, args.m, tstop, args.tmax, vdd, parked="osc" not in beh))
    wall = dk.run_ngspice(deck, work / "loop.log", args.timeout)
    if "ngspice_done = 1" not in (work / "loop.log").read_text():
        raise dk.SimError("loop deck did not reach its end")
    w = ms.read_raw(work / "run.raw")
    t = w["time"]
    print(f"mosfets = {inst}")
    print(f"mosfets_with_m = {mult}")
    print(f"sim_us = {t[-1] * 1e6:.4g}")
    print(f"wall_min = {wall / 60:.4g}")
    print(f"cpu_min = {(whole.cpu_s() - cpu0) / 60:.4g}")
    print(f"min_per_sim_us = {wall / 60 / (t[-1] * 1e6):.4g}")
    half = vdd / 2
    t_rel = ms.first_crossing(t, w["v(rst_n)"], half, +1)
    try:
        t_lock = ms.first_crossing(t, w["v(lock)"], half, +1, after=t_rel)
    except ms.MeasureError:
        t_lock = None
        print("locked = 0")

    # VC at the first search window
    t_ring = ms.first_crossing(t, w["v(xcore.osc_stby_n)"], half, +1, after=t_rel)
    vc_err = ms.value_at(t, w["v(xcore.xana.vc)"] - w["v(xcore.xana.vref)"], t_ring)
    print(f"vc_first_window_mv = {vc_err * 1e3:.4g}")
    print(f"ring_release_us = {(t_ring - t_rel) * 1e6:.4g}")
    band = [ms.value_at(t, w[f"v(xcore.b{k})"], t[-1]) > half for k in range(4)]
    print(f"band = {sum(b << k for k, b in enumerate(band))}")
    if t_lock is None:
        return 0
    print("locked = 1")
    print(f"lock_time_us = {(t_lock - t_rel) * 1e6:.4g}")
    vc_off = ms.value_at(t, w["v(xcore.xana.vc)"] - w["v(xcore.xana.vref)"], t_lock)
    print(f"vc_lock_offset_v = {vc_off:.4g}")
    edges = ms.crossings(t, w["v(clkout)"], half, +1)
    print(f"clkout_edges_before_lock = {int((edges < t_lock).sum())}")

    # pulses over the last window before LOCK
    window = 16 / dk.F_REF
    for name in ("up", "dn"):
        widest = whole.widest_pulse(t, w[f"v(xcore.{name})"], half, t_lock - window, t_lock)
        print(f"widest_{name}_ps = {widest * 1e12:.4g}")

    # one more window: LOCK held, CLKOUT at N times the reference
    ref = ms.crossings(t, w["v(ref)"], half, +1)
    ref = ref[ref > t_lock]
    if len(ref) < 17:
        raise ms.MeasureError("the run ends before a whole window after LOCK")
    after = (t > t_lock) & (t < ref[16])
    print(f"lock_held = {int(np.min(w['v(lock)'][after]) > half)}")
    cycles = int(((edges >= ref[0]) & (edges < ref[16])).sum())
    print(f"clkout_cycles_per_window = {cycles}")
    print(f"clkout_mhz = {cycles / (ref[16] - ref[0]) / 1e6:.6g}")
    return 0

def cpu_s():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def print_params(p, record):
    cur = record["currents"]
    print(f"vref_v = {p.vref:.5g}")
    print(f"c_i_pf = {p.c_i * 1e12:.5g}")
    print(f"t_rst_ps = {p.t_rst * 1e12:.4g}")
    print(f"t_flag_ps = {p.t_flag * 1e12:.4g}")
    print(f"window_below_mv = {p.vc_below * 1e3:.4g}")
    print(f"window_above_mv = {p.vc_above * 1e3:.4g}")
    print(f"nctl_corner_mhz = {1e-6 / (2 * math.pi * p.tau_nctl):.4g}")
    print(f"master_units = {cur['master_units']:.4g}")
    print(f"ring_fit_rms_cycles = {record['fit_rms_cycles']:.3g}")
    print(f"ring_vc_check_pct = {record['vc_check_pct']:.3g}")
    mid = list(p.vc).index(0.0)
    for b in range(16):
        print(f"f_vref_b{b}_mhz = {p.f_vc(b, p.vref) / 1e6:.5g}")
    for b in range(16):
        print(f"kico_b{b}_mhz_per_ua = {record['k_ico'][b] / 1e12:.4g}")
    for b in range(16):
        print(f"tau_ring_b{b}_ps = {p.tau_ring[b] * 1e12:.4g}")
    live = [r for r in record["ring"].values() if not r["dead"]]
    if live:
        print(f"tau_ring_vc_ps = {live[0]['tau_v'] * 1e12:.4g}")
    for b in fit.SWEEP_BANDS:
        print(f"isum_b{b}_ua = {p.i_sum(b, p.vref) * 1e6:.4g}")
        print(f"alpha_up_b{b} = {p.alpha_up[b, mid]:.4g}")
        print(f"alpha_dn_b{b} = {p.alpha_dn[b, mid]:.4g}")
        print(f"beta_alpha_up_b{b} = {p.ba_up[b, mid]:.4g}")
        print(f"beta_alpha_dn_b{b} = {p.ba_dn[b, mid]:.4g}")
        print(f"gm_b{b}_ua_per_v = {p.gm(b, p.vref) * 1e6:.4g}")
    print(f"leak_vref_na = {p.leak[8, mid] * 1e9:.4g}")


def run_model(args):
    cpu0 = cpu_s()
    sim = dk.Sim.from_env(args.out, args.corner, args.vdd, args.temp)
    p, record = fit.fit(sim)
    print_params(p, record)
    print_startup(record)
    if record["unmeasured"]:
        raise dk.SimError(f"{', '.join(record['unmeasured'])} not measured: the cold start "
                          "cannot run, so no lock point is known")

    # lock points: the real RTL under Icarus around this model, reset release to LOCK at each N
    cold = rtl_loop.run(p, "test_cold_start", sim.work, list(ALL_N))
    points, times, failed = {}, [], []
    for n in ALL_N:
        r = cold[str(n)]
        print(f"cold_locked_n{n} = {int(r['lock_us'] is not None)}")
        print(f"cold_band_n{n} = {r['band']}")
        print(f"cold_window_steps_n{n} = {r['steps']}")
        if r["lock_us"] is None:
            failed.append(f"no LOCK at N = {n} within {WAIT_US:g} us of reset release "
                          f"(STATUS {r['status']:#04x})")
            continue
        print(f"cold_lock_n{n}_us = {r['lock_us']:.4g}")
        times.append(r["lock_us"])
        points[n] = (r["band"], lp.lock_vc(p, r["band"], n))
    if failed:
        raise lp.LoopError("; ".join(failed) + ": no lock point, so bandwidth, peaking, lock "
                           "time and jitter are not judged")
    print(f"lock_time_us = {ms.worst(times, 'max'):.4g}")

    # the model's own search, which the hold, step and power benches use: printed beside it
    for n in ALL_N:
        try:
            print(f"search_band_n{n} = {lp.search_band(p, n)[0]}")
        except lp.LoopError as e:
            print(f"pll.py model: {e}", file=sys.stderr)

    try:
        from model import noise
    except ImportError:
        noise = None
    if noise is None or not hasattr(noise, "measure") or not hasattr(noise, "jitter"):
        raise dk.SimError("model/noise.py (measure, jitter) is missing: jitter_ps cannot be estimated")

    # small signal at every N, and the noise at the lock point the cold start chose for N = 16
    f = analysis.grid(p.f_ref)
    loops = {}
    for n in ALL_N:
        band, vc = points[n]
        h = analysis.response(p, n, band=band, vc=vc)
        loops[n] = (analysis.small_signal(p, n, band, vc),
                    analysis.bandwidth(f, analysis.transfer(h, f, p.f_ref)))
    n = 16
    band, vc = points[n]
    densities = noise.measure(sim, band, vc - p.vref)
    lp.check_lock_points({k: s["band"] for k, (s, _) in loops.items()},
                         {k: v[0] for k, v in points.items()}, "bandwidth and peaking")
    lp.check_lock_points({n: densities["band"]}, {n: band}, "the noise")

    for k, (s, (bw, peak)) in loops.items():
        print(f"band_n{k} = {s['band']}")
        print(f"vc_n{k}_mv = {(s['vc'] - p.vref) * 1e3:.4g}")
        print(f"kico_n{k}_mhz_per_ua = {s['k_ico'] / 1e12:.4g}")
        print(f"zeta_n{k} = {s['zeta']:.4g}")
        print(f"f_z_n{k}_mhz = {s['f_z'] / 1e6:.4g}")
        print(f"bandwidth_n{k}_mhz = {bw / 1e6:.4g}")
        print(f"peaking_n{k}_db = {peak:.4g}")
    bandwidths = [bw for _, (bw, _) in loops.values()]
    print(f"bandwidth_min_mhz = {ms.worst(bandwidths, 'min') / 1e6:.4g}")
    print(f"bandwidth_max_mhz = {ms.worst(bandwidths, 'max') / 1e6:.4g}")
    print(f"peaking_db = {ms.worst([pk for _, (_, pk) in loops.values()], 'max'):.4g}")
    j = noise.jitter(densities, lambda x: analysis.closed_loop(p, n, x, band, vc), n * p.f_ref, n)
    print(f"jitter_ps = {j['jitter'] * 1e12:.4g}")
    for name, value in j["sources"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.4g}")
    # for the phase-noise plot: each source open loop, and the loop's |1 - H|^2 up to 25 MHz
    freq = np.asarray(densities["freq"], float)
    inband = freq[freq <= 25e6]
    shaping = [abs(1 - analysis.closed_loop(p, n, f, band, vc)) ** 2 for f in inband]
    record = dict(corner=sim.corner, band=int(band), vc=float(vc - p.vref), f0=n * p.f_ref, n=n,
                  freq=freq.tolist(),
                  sources={k: np.asarray(x, float).tolist() for k, x in densities["sources"].items()},
                  shaping_freq=inband.tolist(), shaping=[float(x) for x in shaping],
                  jitter=j["jitter"], jitter_sources=j["sources"],
                  command=f"python3 benches/pll.py model, {sim.corner}")
    (sim.work / "phase_noise.json").write_text(json.dumps(record, indent=1))
    print(f"cpu_min = {(cpu_s() - cpu0) / 60:.4g}")
    return 0


ALL_N = (12, 14, 16, 18, 20)
WAIT_US = 40.0


def print_startup(record):
    start = record["startup"]
    print(f"t_bias_us = {start['t_bias'] * 1e6:.4g}")
    print(f"t_preset_us = {start['t_preset'] * 1e6:.4g}")
    print(f"tau_preset_ns = {start['tau_preset'] * 1e9:.4g}")
    for s in start["steps"]:
        a, b = s["step"]
        if s["t_settle"] is None:
            print(f"pll.py: band step {a} to {b} still settling at the end of its "
                  f"{start['plateau'] * 1e6:.3g} us: the band DAC's lag is not measured",
                  file=sys.stderr)
            continue
        print(f"band_step_{a}_{b}_settle_ns = {s['t_settle'] * 1e9:.4g}")
    if start["tau_dac"] is not None:
        print(f"tau_dac_ns = {start['tau_dac'] * 1e9:.4g}")
    print(f"ring_dead_bands = {len(record['dead_bands'])}")


def run_selftest(args):
    cpu0 = cpu_s()
    sim = dk.Sim.from_env(args.out, args.corner, args.vdd, args.temp)
    p, record = fit.fit(sim)
    print_startup(record)
    if record["unmeasured"]:
        raise rtl_loop.RtlLoopError(f"{', '.join(record['unmeasured'])} not measured: the model "
                                    "around the self-test is incomplete")
    n = 16
    r = rtl_loop.run(p, "test_selftest", sim.work, n)
    print(f"locked = {int(r['lock_us'] is not None)}")
    if r["lock_us"] is not None:
        print(f"lock_time_us = {r['lock_us']:.4g}")
    print(f"status = {r['status']}")
    print(f"done = {r['done']}")
    if not r["done"]:
        raise rtl_loop.RtlLoopError("the self-test never read DONE: its flags are not judged")
    for name in ("stuck", "wrong", "wrong_band", "deadref"):
        print(f"{name} = {r[name]}")
    print(f"flags = {r['stuck'] + r['wrong'] + r['wrong_band'] + r['deadref']}")
    print(f"count = {r['count']}")
    print(f"expected = {16 * n}")
    print(f"cpu_min = {(cpu_s() - cpu0) / 60:.4g}")
    return 0


def run_hold(args):
    cpu0 = cpu_s()
    sim = dk.Sim.from_env(args.out, args.corner, args.vdd, args.temp)
    p, record = fit.fit(sim)
    n = 16
    band, vc = lp.search_band(p, n)
    print(f"c_i_pf = {p.c_i * 1e12:.5g}")
    print(f"band_n{n} = {band}")
    print(f"vc_n{n}_mv = {(vc - p.vref) * 1e3:.4g}")
    print(f"leak_lock_na = {p.table('leak', band, vc) * 1e9:.4g}")
    window = p.vref + np.linspace(p.vc_below, p.vc_above, 31)
    leak = ms.worst([abs(p.table("leak", band, v)) for v in window], "max")
    print(f"leak_max_na = {leak * 1e9:.4g}")
    loss = analysis.reference_loss(p, n)
    f_hold, f_lock = loss["f_hold"], loss["f_lock"]
    trace = loss["trace"]
    drift = ms.worst(np.abs(trace[:, 1] - f_hold), 'max') / f_hold
    print(f"hold_after_periods = {(loss['t_hold'] - loss['t_stop']) * p.f_ref:.4g}")
    print(f"step_pct = {100 * (f_hold - f_lock) / f_lock:.4g}")
    print(f"drift_pct = {100 * drift:.4g}")
    print(f"vc_drift_mv = {(trace[-1, 2] - trace[0, 2]) * 1e3:.4g}")
    print(f"cpu_min = {(cpu_s() - cpu0) / 60:.4g}")
    return 0


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("bench", choices=["loop", "power", "step", "model", "hold", "selftest"],
                    help="loop: cold start on transistors with the logic; power: locked at N = 20; "
                         "step: 1 ns phase step on transistors and in the model; model: fit, "
                         "bandwidth, peaking, jitter and cold start; hold: reference loss; "
                         "selftest: the monitor around the model")
    ap.add_argument("--behavioural", default="", help="blocks to run as stand-ins, or 'all'")
    ap.add_argument("--transistor", default="",
                    help="blocks to run as transistors, all others as stand-ins")
    ap.add_argument("--m", type=int, default=None, help="divm's M (default 6 for loop, 10 for power)")
    ap.add_argument("--tstop", type=float, default=None)
    ap.add_argument("--tmax", type=float, default=None, help="largest time step")
    ap.add_argument("--timeout", type=float, default=None, help="seconds a simulation may take")
    ap.add_argument("--out", default="build/pll", help="run folder outside signoff")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--vdd", type=float, default=None, help="default: 1.8 V, or the corner's for "
                    "model and hold")
    ap.add_argument("--temp", type=float, default=None, help="default: 27 C, or the corner's for "
                    "model and hold")
    args = ap.parse_args()
    if args.bench == "loop":
        args.vdd = 1.8 if args.vdd is None else args.vdd
        args.temp = 27 if args.temp is None else args.temp
    if args.m is None:
        args.m = 6 if args.bench == "loop" else 10
    if args.tstop is None:
        args.tstop = 15e-6 if args.bench == "loop" else 8e-6
    if args.tmax is None:
        # about 50 steps a ring cycle, printed to three digits so that whole steps miss the
        # reference's 5 ns edges: a step landing on a breakpoint collapsed ngspice's step
        args.tmax = 1.0 / (2 * args.m * dk.F_REF) / 47
    if args.timeout is None:
        args.timeout = 110 * 60
    run = dict(loop=run_loop, power=whole.run_power, step=whole.run_step, model=run_model,
               hold=run_hold, selftest=run_selftest)[args.bench]
    try:
        return run(args)
    except (dk.SimError, ms.MeasureError, lp.LoopError, ValueError, RuntimeError) as e:
        print(f"pll.py {args.bench}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
