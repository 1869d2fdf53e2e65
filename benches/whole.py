import csv
import os
import time

import numpy as np

import blocks
import deck as dk
import measure as ms
from model import fit, loop as lp, step

F_REF = dk.F_REF
T_GO = 20e-9
STEP_N, STEP_ERROR, STEP_SPAN = 12, 1e-9, 4e-6
# off the lock point, so that the integral path carries the tail
STEP_VC_OFFSET = -30e-3
# fewer points a ring cycle leave the pfd's pulses unresolved
STEPS_PER_CYCLE = 94


def split_supplies(core_text):
    """The top level with each block of yelring_ana fed through its own ammeter from VDD, and
    the ammeters' names by block."""
    lines, meters, inside = [], {}, False
    for line in core_text.splitlines():
        word = line.split()[:2]
        if line.startswith(".subckt yelring_ana"):
            inside = True
        elif line.startswith(".ends yelring_ana"):
            inside = False
        elif inside and word and word[0].startswith("x") and word[1] == "VDD":
            name = word[0][1:]
            meters[line.split()[-1]] = f"vam{name}"
            lines.append(f"vam{name} VDD VDD_{name} 0")
            line = line.replace(" VDD ", f" VDD_{name} ", 1)
        lines.append(line)
    if inside or sorted(meters) != sorted(dk.BLOCKS):
        raise dk.SimError(f"yelring_ana: blocks {sorted(meters)} found, {sorted(dk.BLOCKS)} expected")
    return "\n".join(lines) + "\n", meters


def static_deck(sim, band, m_div, vc, tstop, ref_delay=None, pumps=True, gate=False,
                by_block=False):
    """yelring_ana with its control pins held, ring and dividers released together at T_GO; with
    by_block, each block's supply current is saved too."""
    vdd = sim.vdd
    tmax = 1.0 / (2 * m_div * F_REF) / STEPS_PER_CYCLE
    hi, lo = "{vdd}", "0"
    pins = {
        "BIAS_EN": hi, "FAST": lo, "PRESET": lo,
        "PROP_EN": hi if pumps else lo, "INT_EN": hi if pumps else lo,
        "WIN_EN": lo, "GATE": hi if gate else lo, "MON_EN": lo,
    }
    for k, b in enumerate(dk.bits(band)):
        pins[f"B{k}"] = hi if b else lo
    for k, b in enumerate(dk.bits(m_div)):
        pins[f"MD{k}"] = hi if b else lo
    lines = ["vdd VDD 0 {vdd}"]
    lines += [f"v{name.lower()} {name} 0 {level}" for name, level in pins.items()]

    # ring and dividers start together, with a full first phase
    go = f"pwl(0 0 {T_GO * 1e9:.4f}n 0 {T_GO * 1e9 + 0.05:.4f}n {{vdd}})"
    lines += [f"vgo OSC_STBY_N 0 {go}", f"vdr DIV_RST_N 0 {go}"]
    if ref_delay is None:
        lines.append("vref REF_SRC 0 0")
    else:
        lines.append(f"vref REF_SRC 0 pulse(0 {{vdd}} {ref_delay * 1e9:.4f}n 50p 50p 9.95n 20n)")
    lines.append(f"rref REF_SRC REF {dk.SOURCE_OHM}")
    core = dk.ROOT / "spice/yelring_core.spice"
    saves = "v(ref) v(fb) v(up) v(dn) v(clkout) v(xana.vc) i(vdd)"
    if by_block:
        text, meters = split_supplies(core.read_text())
        core = sim.work / "yelring_core_by_block.spice"
        core.write_text(text)
        saves += "".join(f" i(v.xana.{m})" for m in meters.values())
    lines += [
        "xana VDD 0 REF BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3",
        "+ PROP_EN INT_EN WIN_EN GATE MON_EN BIAS_OK ABOVE BELOW UP DN UPL DNL FB MON CLKOUT",
        "+ yelring_ana",
        "cload CLKOUT 0 100f",
        f".include {core}",
        f".ic v(xana.vc)={vc:.6g} v(up)=0 v(dn)=0",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {saves}",
        f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
        "write run.raw",
        'echo "ngspice_done = 1"',
        ".endc",
    ]
    return "\n".join(lines)


def run_static(sim, name, band, m_div, vc, tstop, **kw):
    log = sim.run(name, dk.BLOCKS, static_deck(sim, band, m_div, vc, tstop, **kw),
                  timeout=60 * 60)
    dk.figures(log, ["ngspice_done"])
    raw = sim.work / f"{name}.raw"
    (sim.work / "run.raw").replace(raw)
    return ms.read_raw(raw)


def free_run(sim, band, m_div, vc, tstop=130e-9):
    """Ring and dividers alone, pumps off, no reference: FB's first rising edge and periods."""
    w = run_static(sim, "free", band, m_div, vc, tstop, pumps=False)
    fb = ms.crossings(w["time"], w["v(fb)"], sim.vdd / 2, +1)
    if len(fb) < 5:
        raise dk.SimError(f"free run: {len(fb)} FB edges in {tstop * 1e9:.0f} ns")
    return fb[0], np.diff(fb[:5])


def widest_pulse(t, v, level, t0, t1):
    """The widest high pulse of v that rises within [t0, t1] (s); 0 when none rises there. A
    pulse still high at the end of the waveform has no width and fails."""
    rises = ms.crossings(t, v, level, +1)
    falls = ms.crossings(t, v, level, -1)
    widest = 0.0
    for r in rises[(rises >= t0) & (rises <= t1)]:
        after = falls[falls > r]
        if after.size == 0:
            raise ms.MeasureError(f"a pulse rising at {r * 1e9:.3f} ns never falls")
        widest = max(widest, float(after[0] - r))
    return widest


def cpu_s():
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


def run_step(args):
    """The whole deck at N = 12 from the search's band with VC STEP_VC_OFFSET off the point that
    gives 600 MHz, dividers aligned, REF leading FB by STEP_ERROR, for STEP_SPAN; the model from
    the same start through its own fitted ring."""
    cpu0, wall0 = cpu_s(), time.time()
    sim = dk.Sim.from_env(args.out, args.corner, args.vdd, args.temp)
    n, error, span = STEP_N, STEP_ERROR, STEP_SPAN
    p, record = fit.fit(sim, n)
    (sim.work / "model.json").write_text(p.to_json())
    band, vc_lock = lp.search_band(p, n)
    vc = vc_lock + STEP_VC_OFFSET
    print(f"band = {band}")
    print(f"vc_lock_mv = {(vc_lock - p.vref) * 1e3:.4g}")
    print(f"vc_preset_mv = {(vc - p.vref) * 1e3:.4g}")
    print_pulses(p, record)

    t_fb, periods = free_run(sim, band, n // 2, vc)
    print(f"free_run_mhz = {n / np.mean(periods) / 1e6:.5g}")
    print(f"model_free_run_mhz = {p.f_vc(band, vc) / 1e6:.5g}")

    # REF's first edge 1 ns ahead of FB's, and nothing before it
    t_ref0 = t_fb - error
    w = run_static(sim, "step", band, n // 2, vc, t_ref0 + span + 5e-9, ref_delay=t_ref0)
    t_tr, e_tr = transistor_step(w, sim.vdd, error)
    r = compare(p, n, band, vc, error, span, t_tr, e_tr)
    t_mo, e_mo = r["t_model"], r["e_model"]
    with open(sim.work / "step.csv", "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["t_us", "transistor_ns", "model_ns"])
        k = np.abs(t_mo[None, :] - t_tr[:, None]).argmin(axis=1)
        for a, b, c in zip(t_tr - t_tr[0], e_tr, e_mo[k]):
            out.writerow([f"{a * 1e6:.6f}", f"{b * 1e9:.6f}", f"{c * 1e9:.6f}"])

    t_end = t_tr[0] + span
    print(f"settle_us = {r['settle_us']:.4g}")
    print(f"model_settle_us = {r['model_settle_us']:.4g}")
    last = (t_tr >= t_end - 1e-6) & (t_tr <= t_end)
    print(f"final_error_ps = {np.mean(e_tr[last]) * 1e12:.4g}")
    last = (t_mo >= t_end - 1e-6) & (t_mo <= t_end)
    print(f"model_final_error_ps = {np.mean(e_mo[last]) * 1e12:.4g}")
    print(f"error_pct = {r['error_pct']:.4g}")
    print(f"wall_min = {(time.time() - wall0) / 60:.4g}")
    print(f"cpu_min = {(cpu_s() - cpu0) / 60:.4g}")
    return 0


def transistor_step(w, vdd, error):
    """REF edge times and phase errors of a step run's waveforms; the first error must be the
    step's own."""
    t_tr, e_tr, _ = blocks.run_phase_errors(w["time"], w["v(ref)"], w["v(fb)"], vdd / 2, 1 / F_REF)
    if abs(e_tr[0] - error) > 0.1e-9:
        raise dk.SimError(f"the first phase error is {e_tr[0] * 1e9:.3f} ns, not 1 ns")
    return t_tr, e_tr


def compare(p, n, band, vc, error, span, t_tr, e_tr):
    """The model from the transistor step's start, and the step figures of both runs over the
    span after REF's first edge: the share is taken from the second edge on."""
    t_mo, e_mo = step.run_step(p, n, band, vc, error, t_stop=span, t_ref0=t_tr[0])
    t_end = t_tr[0] + span
    return dict(t_model=t_mo, e_model=e_mo,
                settle_us=step.settle_us(t_tr, e_tr, t_end),
                model_settle_us=step.settle_us(t_mo, e_mo, t_end),
                error_pct=step.error_pct(t_tr, e_tr, t_mo, e_mo, t_tr[0] + 1 / F_REF, t_end))


def print_pulses(p, record):
    """The pumps' long-pulse gains, their excess at zero error, and REF's placement in the pulse
    deck."""
    for pump in ("int", "prop"):
        print(f"gain_{pump}_up = {getattr(p, f'gain_{pump}_up'):.4g}")
        print(f"gain_{pump}_dn = {getattr(p, f'gain_{pump}_dn'):.4g}")
        print(f"excess_{pump}_ps = {p.excess(pump, 0.0) * 1e12:.4g}")
    print(f"pulse_place_ps = {record['pulses']['place'] * 1e12:.3g}")


def run_power(args):
    """The whole deck at N = 20, output gate open into 100 fF, from the search's band and VC."""
    cpu0 = cpu_s()
    sim = dk.Sim.from_env(args.out, args.corner, args.vdd, args.temp)
    p, _ = fit.fit(sim)
    n = 20
    band, vc = lp.search_band(p, n)
    print(f"power_band = {band}")
    t_fb, periods = free_run(sim, band, n // 2, vc)
    print(f"start_mhz = {n / np.mean(periods) / 1e6:.5g}")
    t_ref0 = t_fb
    tstop = t_ref0 + 0.5e-6
    w = run_static(sim, "power", band, n // 2, vc, tstop, ref_delay=t_ref0, gate=True,
                   by_block=True)
    t = w["time"]
    t_tr, e_tr, fb_periods = blocks.run_phase_errors(t, w["v(ref)"], w["v(fb)"], sim.vdd / 2,
                                                     1 / F_REF)
    # the deck's stop time is printed to four digits: the window ends where the run did
    t1 = t[-1]
    t0 = t1 - 12 / F_REF
    late = t_tr >= t0
    if late.sum() < 10 or np.max(np.abs(e_tr[late])) > 0.5e-9:
        raise dk.SimError("the loop is not locked over the power window")
    c = ms.clock(t[t > t0], w["v(clkout)"][t > t0], sim.vdd / 2)
    print(f"clkout_mhz = {1e-6 / c['period']:.5g}")
    print(f"phase_error_max_ps = {np.max(np.abs(e_tr[late])) * 1e12:.4g}")
    idd = -ms.average(t, w["i(vdd)"], t0, t1)
    print(f"power_mw = {idd * sim.vdd * 1e3:.4g}")
    _, meters = split_supplies((dk.ROOT / "spice/yelring_core.spice").read_text())
    for cell, meter in meters.items():
        i_block = ms.average(t, w[f"i(v.xana.{meter})"], t0, t1)
        print(f"power_{cell}_uw = {i_block * sim.vdd * 1e6:.4g}")
    print(f"cpu_min = {(cpu_s() - cpu0) / 60:.4g}")
    return 0
