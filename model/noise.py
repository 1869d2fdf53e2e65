import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import blocks           # noqa: E402
import deck as dk       # noqa: E402
import measure as ms    # noqa: E402

FREQ = np.logspace(3, 8, 26)
SWEEP = "dec 5 1e3 1e8"     # the same grid in ngspice's terms
SOURCES = ("ring", "bias", "dac", "master", "vi", "cp_prop", "cp_int")

KICKS = 10                 # per ring node
KICK_SPACING = 7           # cycles between kicks on one node, plus 1/KICKS so the phase walks
KICK_CHARGE = 2e-15        # about 2 % of the node's charge swing
SETTLE = 15                # cycles from release to the first kick
SEGMENT = 11               # cycles a step holds
SETTLE_STEP = 5            # of which the first settle
STEP = {"isum": 4e-6, "bias": 1e-6, "ring": 10e-6}
FROZEN = 12                # bias points over one cycle
POINTS = 100               # time steps a cycle
PUMP_ON = 200e-12          # the PFD's reset pulse, both pumps on


class NoiseError(RuntimeError):
    pass


def _joined(text):
    return re.sub(r"\n\+", " ", text)


def cell_devices(subckt):
    """Ports and devices of one subcircuit: fets as (name, kind, d, g, s), others as (name, nodes)."""
    lines = [x for x in _joined(subckt).splitlines() if x.strip() and not x.startswith("*")]
    head = lines[0].split() if lines else [""]
    if head[0].lower() != ".subckt":
        raise NoiseError("not a subcircuit")
    fets, others = [], []
    for line in lines[1:]:
        tok = line.split()
        if not tok or tok[0][0] in "*." or tok[0].lower() == ".ends":
            continue
        plain = [x.lower() for x in tok[1:] if "=" not in x]
        name = tok[0].lower()
        model = next((x for x in plain if "fet" in x), None)
        if model:
            d, g, s = plain[:3]
            fets.append((name, "p" if "pfet" in model else "n", d, g, s))
        else:
            others.append((name, plain[:-1]))
    return [p.lower() for p in head[2:]], fets, others


def ring_topology(subckt):
    """The ring of an osc cell read from its netlist.

    The ring is the shortest odd cycle of gate-to-channel edges; each ring node's stage is every
    fet reached from it through channels, stopping at supplies, ports and the other ring nodes.
    """
    ports, fets, others = cell_devices(subckt)
    supplies = set(ports[:2])
    edges = {}
    for name, kind, d, g, s in fets:
        for x in (d, s):
            if x != g and x not in supplies and g not in supplies:
                edges.setdefault(g, set()).add(x)

    cycles = set()

    def walk(path):
        for nxt in edges.get(path[-1], ()):
            if nxt == path[0] and len(path) % 2 == 1 and len(path) >= 3:
                cycles.add(tuple(path))
            elif nxt > path[0] and nxt not in path and len(path) < 7:
                walk(path + [nxt])

    for start in sorted(edges):
        walk([start])
    if not cycles:
        raise NoiseError("no ring (odd cycle of gate-to-channel edges) in the osc netlist")
    shortest = min(len(c) for c in cycles)
    rings = {frozenset(c) for c in cycles if len(c) == shortest}
    if len(rings) != 1:
        raise NoiseError(f"more than one ring of {shortest} nodes in the osc netlist")
    ring = list(next(c for c in cycles if len(c) == shortest))

    stop = supplies | set(ports) | set(ring)
    owner = {}
    for r in ring:
        seen, todo = {r}, [r]
        while todo:
            x = todo.pop()
            for name, kind, d, g, s in fets:
                if x not in (d, s):
                    continue
                if owner.get(name, r) != r:
                    raise NoiseError(f"{name} belongs to two stages; a shared stage node is not handled")
                owner[name] = r
                other = s if d == x else d
                if other not in stop and other not in seen:
                    seen.add(other)
                    todo.append(other)
    polarity = {}
    for name, kind, d, g, s in fets:
        if name in owner:
            polarity.setdefault(g, set()).add(kind)
    candidates = sorted(g for g, kinds in polarity.items()
                        if g not in ring and g not in supplies and g != "isum" and len(kinds) == 1)
    inner = [n for n in ring + candidates if n not in ports]
    text = [x for x in _joined(subckt).splitlines() if x.strip() and not x.startswith("*")]
    text[0] = ".subckt osc_probe " + " ".join(ports + inner)
    return dict(ports=ports, ring=ring, stage=owner, candidates=candidates, inner=inner,
                fets={f[0]: f for f in fets}, others={o[0]: o[1] for o in others},
                probe="\n".join(text))


def _instance(name, topo, nets):
    return f"{name} " + " ".join(nets[n] for n in topo["ports"] + topo["inner"]) + " osc_probe"


def _port_nets(topo, prefix, **given):
    nets = {p: p.upper() for p in topo["ports"]}
    nets[topo["ports"][1]] = "0"
    nets.update({n: f"{prefix}_{n}" for n in topo["inner"]})
    nets.update({k.lower(): v for k, v in given.items()})
    return nets


def _bits(band):
    return {f"b{k}": ("VDD" if b else "0") for k, b in enumerate(dk.bits(band))}


# one transient: the ring alone, then with charge kicks and current steps
def isf_deck(topo, band, vdd, dv, ck_load):
    nets = _port_nets(topo, "o", **_bits(band))
    half = vdd / 2
    ring = [nets[r] for r in topo["ring"]]
    steps = [("isum", nets["isum"], STEP["isum"])]
    steps += [(b, nets[b], STEP["bias"]) for b in topo["candidates"]]
    steps += [("ring", ring[0], STEP["ring"])]
    segments = 2 * len(steps)
    kicks = [f"ik{k} 0 {n} pulse(0 {{kq/12e-12}} {{tk0+{k}*tkp/3}} 8p 8p 4p {{tkp}} {KICKS})"
             for k, n in enumerate(ring)]
    sources = []
    for j, (_, n, a) in enumerate(steps):
        sources.append(f"ip{j} 0 {n} pulse(0 {a:.4g} {{tst+{2 * j}*tsg}} 20p 20p {{tsg-40p}} 1 1)")
        sources.append(f"im{j} 0 {n} pulse(0 {-a:.4g} {{tst+{2 * j + 1}*tsg}} 20p 20p {{tsg-40p}} 1 1)")
    saved = sorted({nets[n] for n in topo["ring"] + topo["candidates"]} | {"ISUM", "NBIAS", "VREF"})
    body = f"""{topo['probe']}
vdd VDD 0 {{vdd}}
xbias VDD 0 VDD 0 NBIAS VREF BIAS_OK bias
{_instance('xosc', topo, nets)}
xvi VDD 0 VC VREF NBIAS ISUM vi
evc VC VCO VREF 0 1
voff VCO 0 {dv:.6g}
{ck_load}
vstby STBY_N 0 pwl(0 0 1n 0 1.05n {{vdd}})
.param kq=0 tk0=1 tkp=1n tst=1 tsg=1n
{chr(10).join(kicks)}
{chr(10).join(sources)}
.save {' '.join(f'v({n})' for n in saved)}
.options method=trap
.control
set num_threads=1
set filetype=binary
let per = 0
let tk0 = 0
let tkp = 0
let tst = 0
let tsg = 0
let tmx = 0
let tref = 0
let tend = 0
tran 20p 30n 0 20p
meas tran ta when v({ring[0]})={half:.4g} rise=5
meas tran tb when v({ring[0]})={half:.4g} rise=13
let per = (tb - ta)/8
let tk0 = 1e-9 + {SETTLE}*per
let tkp = ({KICK_SPACING} + 1/{KICKS})*per
let tst = tk0 + {KICKS}*tkp + 3*per
let tsg = {SEGMENT}*per
let tmx = per/{POINTS}
let tref = tst
let tend = tst + {segments}*tsg + per
echo "isf_period = $&per"
echo "isf_tk0 = $&tk0"
echo "isf_tkp = $&tkp"
echo "isf_tst = $&tst"
echo "isf_tsg = $&tsg"
alterparam tk0 = $&tk0
alterparam tkp = $&tkp
alterparam tst = $&tst
alterparam tsg = $&tsg
reset
tran $&tmx $&tref 0 $&tmx
write noise_isf_ref.raw
alterparam kq = {KICK_CHARGE:.4g}
reset
tran $&tmx $&tend 0 $&tmx
write noise_isf_kick.raw
echo "isf_done = 1"
.endc
"""
    return body, nets, steps


def kick_response(ref_edges, kick_edges, kicks, period):
    """Phase and phase step of each charge kick, from one node's rising edges in two runs.

    kicks: (time, node, charge) in time order. The offset of each kicked edge from the same edge of
    the unkicked run is read at the last edge before a kick and at the last edge before the next
    one, so the ring has at least one whole cycle to recover. Returns phase (cycles from the rising
    edge), dphi (rad, a delay is negative), node and charge arrays.
    """
    ref = np.asarray(ref_edges, float)
    kicked = np.asarray(kick_edges, float)
    kicks = sorted(kicks)
    if len(kicks) == 0:
        raise ms.MeasureError("no kicks given")
    n = min(ref.size, kicked.size)
    offset = kicked[:n] - ref[:n]
    if np.any(np.abs(offset) > period / 4):
        raise ms.MeasureError("the runs' edges are not the same cycles (offset over a quarter period)")
    phase, dphi = [], []
    for i, (t, node, q) in enumerate(kicks):
        before = np.nonzero(kicked[:n] < t)[0]
        if before.size == 0:
            raise ms.MeasureError(f"kick at {t:.4g} s comes before the first edge")
        n0 = before[-1]
        if i + 1 < len(kicks):
            n1 = np.nonzero(kicked[:n] < kicks[i + 1][0])[0][-1]
        else:
            n1 = n0 + 3
        if n1 < n0 + 2 or n1 >= n:
            raise ms.MeasureError(f"kick at {t:.4g} s: under two whole cycles follow it in both runs")
        phase.append(((t - kicked[n0]) / period) % 1.0)
        dphi.append(-2 * np.pi * (offset[n1] - offset[n0]) / period)
    return dict(phase=np.array(phase), dphi=np.array(dphi),
                node=np.array([k[1] for k in kicks]), charge=np.array([k[2] for k in kicks]))


def periodic_interp(x, xp, fp):
    """Linear interpolation of a function of phase (cycles), periodic over one cycle."""
    order = np.argsort(xp)
    xp = np.asarray(xp, float)[order]
    fp = np.asarray(fp, float)[order]
    return np.interp(np.asarray(x, float) % 1.0, np.concatenate([xp - 1, xp, xp + 1]),
                     np.concatenate([fp, fp, fp]))


def segment_frequency(edges, t0, t1):
    e = edges[(edges > t0) & (edges < t1)]
    if e.size < 4:
        raise ms.MeasureError(f"fewer than four edges in {t0:.4g}..{t1:.4g} s")
    return (e.size - 1) / (e[-1] - e[0])


def ring_phase_noise(freq, gamma, white, flicker):
    """One device's phase noise through the ISF (rad/C at the frozen phases of its node).

    white (A^2/Hz) at each frozen phase; flicker (A^2/Hz) at each frozen phase and frequency. The
    white part goes with the mean of (gamma^2 white), the flicker with the square of the mean of
    gamma * sqrt(flicker), so only its dc part up-converts.
    """
    freq = np.asarray(freq, float)
    gamma = np.asarray(gamma, float)
    w = np.mean(gamma ** 2 * np.asarray(white, float))
    fl = np.mean(gamma[:, None] * np.sqrt(np.asarray(flicker, float)), axis=0) ** 2
    return (w + fl) / (2 * (2 * np.pi * freq) ** 2)


def fm_phase_noise(freq, s_f):
    """Phase noise (1/Hz) of a frequency noise density s_f (Hz^2/Hz)."""
    freq = np.asarray(freq, float)
    return np.asarray(s_f, float) / (2 * freq ** 2)


def noise_densities(raw, expect):
    """{(instance, device): (total, flicker)} power densities from a noise1 plot with summaries."""
    w = ms.read_raw(raw)
    if w.get("frequency") is None or w["frequency"].size != expect:
        raise NoiseError(f"{raw}: not a {expect}-point noise spectrum")
    keys = {k for k in w if k.startswith("onoise") and k != "onoise_spectrum"}
    parent = {}
    for k in keys:
        for p in (k.rsplit(".", 1)[0], k.rsplit("_", 1)[0]):
            if p != k and p in keys:
                parent[k] = p
    total, flick = {}, {}
    for k in keys:
        top = parent.get(k, k)
        path = re.sub(r"^onoise[._][a-z]+\.", "", top).split(".")
        dev = (path[0], path[1]) if len(path) > 1 else (path[0], path[0])
        p = np.abs(w[k]) ** 2
        if k not in parent:
            total[dev] = total.get(dev, 0) + p
        elif k.endswith("1overf"):
            flick[dev] = flick.get(dev, 0) + p
    return {d: (total[d], flick.get(d, np.zeros(expect))) for d in total}, w


def _noise_run(ctl, plot, output, raw):
    """Noise of one output with every device's share; the k-th run's spectra are plot noise(2k-1)."""
    ctl += [f"noise v({output}) vdum {SWEEP} 1", f"setplot noise{2 * plot + 1}", f"write {raw}"]
    return plot + 1


# the ring frozen at each bias point, every node held, its stage devices' noise into the nodes
def ring_deck(topo, band, frozen, hold, ck_load):
    nets = _port_nets(topo, "f", **_bits(band), stby_n="VDD")
    held = ["isum"] + topo["ring"] + hold["analog"]
    lines = [topo["probe"], "vdd VDD 0 {vdd}", _instance("xosc", topo, nets), ck_load,
             "vdum NDUM 0 dc 0 ac 1", "rdum NDUM 0 1k"]
    if "nbias" not in held:
        lines.append(f"vf_nbias NBIAS 0 {hold['nbias']:.6g}")
    lines += [f"vf_{n} {nets[n]} 0 dc {frozen[0][n]:.6g} ac 0" for n in held]
    ring = topo["ring"]
    lines.append(f"hring PRING 0 poly({len(ring)}) " + " ".join(f"vf_{r}" for r in ring)
                 + " 0 " + " ".join("1" for _ in ring))
    ctl = [".control", "set num_threads=1", "set filetype=binary"]
    plot = 0
    for j, point in enumerate(frozen):
        ctl += [f"alter vf_{n} dc = {point[n]:.6g}" for n in held]
        plot = _noise_run(ctl, plot, "PRING", f"noise_frozen_{j}.raw")

    # node capacitance, for q_max
    for j, point in enumerate(frozen):
        ctl += [f"alter vf_{n} dc = {point[n]:.6g}" for n in held]
        for k, r in enumerate(topo["ring"]):
            ctl += [f"alter @vf_{r}[acmag] = 1", "ac lin 1 1e8 1e8",
                    f"let c = abs(imag(i(vf_{r})))/(2*pi*1e8)", f'echo "cnode_{j}_{k} = $&c"',
                    f"alter @vf_{r}[acmag] = 0", "destroy"]
    ctl += ['echo "ring_done = 1"', ".endc"]
    return "\n".join(lines + [".options method=trap"] + ctl) + "\n"


# every other device's noise as currents into the held ring bias nodes and VC, ring parked
def sources_deck(topo, band, hold, sens, dv, ck_load):
    nets = _port_nets(topo, "n", **_bits(band), stby_n="0", isum="NISUM")
    analog = hold["analog"]
    norton = ["isum"] + analog
    lines = [topo["probe"], "vdd VDD 0 {vdd}", "vdum NDUM 0 dc 0 ac 1", "rdum NDUM 0 1k",
             "xbias VDD 0 VDD 0 NBIAS VREF BIAS_OK bias", _instance("xosc", topo, nets), ck_load,
             "xvi VDD 0 NVC VREF NBIAS NISUM vi",
             "xcpp VDD 0 VDD VDD VDD NCTL NISUM cp_prop",
             "xcpi VDD 0 VDD VDD VDD NCTL NVC cp_int",
             "xhold VDD 0 HVC 0 VREF hold",
             "evc NVCO 0 VREF 0 1", "vn_vc NVC NVCX dc 0 ac 0", f"voff NVCX NVCO {dv:.6g}",
             "evh HVCO 0 VREF 0 1", "vh HVC HVCO dc 0 ac 0"]
    lines += [f"vn_{b} {nets[b]} 0 dc {hold[b]:.6g} ac 0" for b in norton]
    lines.append(f"hnorton PNORTON 0 poly({len(norton)}) " + " ".join(f"vn_{b}" for b in norton)
                 + " 0 " + " ".join(f"{sens[b]:.6g}" for b in norton))
    lines.append("hvc PVC 0 vn_vc 1")
    ctl = [".control", "set num_threads=1", "set filetype=binary"]
    plot = _noise_run(ctl, 0, "PNORTON", "noise_norton.raw")
    _noise_run(ctl, plot, "PVC", "noise_vc.raw")
    ctl += ["alter @vn_vc[acmag] = 1", "alter @vh[acmag] = 1", "ac lin 1 1e6 1e6",
            "let gm = abs(real(i(vn_isum)))", "let ch = abs(imag(i(vh)))/(2*pi*1e6)",
            'echo "vi_gm = $&gm"', 'echo "hold_c = $&ch"', 'echo "sources_done = 1"', ".endc"]
    return "\n".join(lines + [".options method=trap"] + ctl) + "\n"


def _cpu():
    t = os.times()
    return t.children_user + t.children_system + t.user + t.system


def measure(sim, band, vc=None, pump_on=PUMP_ON):
    """Open-loop phase noise of the ring at `band` by source, at the corner of `sim`.

    vc is VC - VREF in volts (0 when None). An estimate: ngspice has no periodic noise analysis,
    so the ring's devices are weighted by the impulse sensitivity from charge kicks, and the other
    devices' held-node noise currents by the ring's measured sensitivity to those currents.
    """
    cpu0 = _cpu()
    dv = 0.0 if vc is None else float(vc)
    topo = ring_topology(sim.cells(["osc"]))
    ck_load = blocks.input_gates(sim)
    body, nets, steps = isf_deck(topo, band, sim.vdd, dv, ck_load)
    log = sim.run("noise_isf", ["bias", "vi"], body)
    names = ["isf_period", "isf_tk0", "isf_tkp", "isf_tst", "isf_tsg"]
    fig = dk.figures(log, names + ["isf_done"])
    period, tk0, tkp, tst, tsg = (fig[k] for k in names)
    ref = ms.read_raw(sim.work / "noise_isf_ref.raw")
    kick = ms.read_raw(sim.work / "noise_isf_kick.raw")
    half = sim.vdd / 2
    r0 = nets[topo["ring"][0]].lower()
    ref_edges = ms.crossings(ref["time"], ref[f"v({r0})"], half, +1)
    kick_edges = ms.crossings(kick["time"], kick[f"v({r0})"], half, +1)

    # isf
    kicks = [(tk0 + k * tkp / 3 + i * tkp + 10e-12, k, KICK_CHARGE)
             for k in range(len(topo["ring"])) for i in range(KICKS)]
    resp = kick_response(ref_edges, kick_edges, kicks, period)
    gq = resp["dphi"] / resp["charge"]

    # bias points: one steady cycle of the unkicked run before the first kick
    steady = ref_edges[ref_edges < tk0]
    if steady.size < 8:
        raise ms.MeasureError("fewer than seven steady cycles before the first kick")
    f0 = 6 / (steady[-1] - steady[-7])
    c0, c1 = steady[-2], steady[-1]
    hold = {}
    for n in ["isum", "nbias"] + topo["candidates"]:
        v = ref[f"v({nets[n].lower()})"]
        hold[n] = ms.average(ref["time"], v, c0, c1)
        hold[n + "_pp"] = float(np.ptp(v[(ref["time"] >= c0) & (ref["time"] <= c1)]))
    hold["analog"] = [b for b in topo["candidates"]
                      if 0.1 < hold[b] < sim.vdd - 0.1 and hold[b + "_pp"] < 0.3]
    phases = np.arange(FROZEN) / FROZEN
    frozen = [{n: float(np.interp(c0 + ph * (c1 - c0), ref["time"], ref[f"v({nets[n].lower()})"]))
               for n in ["isum"] + topo["ring"] + hold["analog"]} for ph in phases]

    # sensitivities to dc currents, central differences
    seg = [segment_frequency(kick_edges, tst + j * tsg + SETTLE_STEP * period, tst + (j + 1) * tsg)
           for j in range(2 * len(steps))]
    sens, curvature = {}, {}
    for j, (name, _, a) in enumerate(steps):
        up, down = seg[2 * j], seg[2 * j + 1]
        sens[name] = (up - down) / (2 * a)
        curvature[name] = (up + down - 2 * f0) / (up - down) if up != down else float("inf")

    # ring devices through the isf
    log = sim.run("noise_ring", [], ring_deck(topo, band, frozen, hold, ck_load))
    fig2 = dk.figures(log, ["ring_done"] + [f"cnode_{j}_{k}" for j in range(FROZEN)
                                            for k in range(len(topo["ring"]))])
    stage = topo["stage"]
    gamma = {k: periodic_interp(phases, resp["phase"][resp["node"] == k], gq[resp["node"] == k])
             for k in range(len(topo["ring"]))}
    per_dev = {}
    for j in range(FROZEN):
        dens, _ = noise_densities(sim.work / f"noise_frozen_{j}.raw", FREQ.size)
        for (inst, dev), (tot, fl) in dens.items():
            if inst == "xosc" and dev in stage:
                per_dev.setdefault(dev, []).append((np.maximum(tot - fl, 0), fl))
    if not per_dev or any(len(v) != FROZEN for v in per_dev.values()):
        raise NoiseError("frozen ring runs hold no stage device noise")
    mid = FREQ <= 1e7
    ring_white = np.zeros(FREQ.size)
    ring_flicker = np.zeros(FREQ.size)
    for dev, rows in per_dev.items():
        k = topo["ring"].index(stage[dev])
        white = np.array([np.mean(w[mid]) for w, _ in rows])
        flicker = np.array([fl for _, fl in rows])
        ring_white += ring_phase_noise(FREQ, gamma[k], white, np.zeros_like(flicker))
        ring_flicker += ring_phase_noise(FREQ, gamma[k], np.zeros(FROZEN), flicker)

    # held-node currents through the ring's sensitivities
    log = sim.run("noise_sources", ["bias", "vi", "cp_int", "cp_prop", "hold"],
                  sources_deck(topo, band, hold, sens, dv, ck_load))
    fig3 = dk.figures(log, ["vi_gm", "hold_c", "sources_done"])
    duty = pump_on * dk.F_REF
    dens, _ = noise_densities(sim.work / "noise_norton.raw", FREQ.size)
    fets, others = topo["fets"], topo["others"]

    owners = {"xbias": "bias", "xvi": "vi", "xcpp": "cp_prop"}
    mirror = set(hold["analog"])

    def group(inst, dev):
        if inst != "xosc":
            return owners.get(inst)
        if dev in stage:
            return None
        if dev in fets:
            _, _, d, g, s = fets[dev]
            return "master" if g in mirror | {"isum"} or {d, s} & mirror else "dac"
        return "master" if set(others.get(dev, ())) & (mirror | {"isum"}) else "dac"

    s_f = {name: np.zeros(FREQ.size) for name in SOURCES}
    by_device = {}
    stray = np.zeros(FREQ.size)
    for (inst, dev), (tot, _) in dens.items():
        g = group(inst, dev)
        if g:
            share = tot * (duty if g == "cp_prop" else 1.0)
            s_f[g] += share
            by_device[(g, inst, dev)] = fm_phase_noise(FREQ, share)
        elif not (inst == "xosc" and dev in stage):
            stray += tot
    if np.any(stray > 0.01 * sum(s_f.values())):
        raise NoiseError("held-node noise from devices of no source: the sources deck is miswired")
    dens_vc, _ = noise_densities(sim.work / "noise_vc.raw", FREQ.size)
    i_vc = sum((tot for (inst, _), (tot, _) in dens_vc.items() if inst == "xcpi"), np.zeros(FREQ.size))
    gm, c_hold = fig3["vi_gm"], fig3["hold_c"]
    s_f["cp_int"] = i_vc * duty * (gm / (2 * np.pi * FREQ * c_hold)) ** 2 * sens["isum"] ** 2

    sources = {name: ring_white + ring_flicker if name == "ring" else fm_phase_noise(FREQ, s_f[name])
               for name in SOURCES}

    cnode = np.array([[fig2[f"cnode_{j}_{k}"] for k in range(len(topo["ring"]))] for j in range(FROZEN)])
    q_max = cnode.mean(axis=0) * sim.vdd
    gamma_rms = [float(np.sqrt(np.mean((gq[resp["node"] == k] * q_max[k]) ** 2))) for k in gamma]
    gamma_dc = [float(np.mean(gamma[k]) * q_max[k]) for k in gamma]
    return dict(
        freq=FREQ.copy(), sources=sources, f0=f0, kico=sens["isum"], corner=sim.corner, band=band,
        vc=dv, estimate=True,
        values=dict(
            period=period, sensitivity=sens, curvature=curvature,
            isf_phase=resp["phase"], isf_node=resp["node"], isf_dphi=resp["dphi"],
            kick_charge=KICK_CHARGE, gamma_per_coulomb=gq, q_max=q_max, gamma_rms=gamma_rms,
            gamma_dc=gamma_dc, isf_dc_hz_per_a=float(np.mean(gamma[0]) / (2 * np.pi)),
            ring_thermal=ring_white, ring_flicker=ring_flicker, hold=hold, frozen=frozen,
            ring_nodes=topo["ring"], bias_nodes=hold["analog"], vi_gm=gm, hold_c=c_hold,
            by_device=by_device, fets=fets,
            pump_duty=duty, cpu_s=_cpu() - cpu0, wall_s=sim.wall))


def jitter(noise, h, f_out, n, f_lo=1e4, f_hi=25e6):
    """RMS jitter (s) at f_out of the open-loop phase noise shaped by |1 - h(f)|^2, and each share.

    h is the closed loop's transfer, normalised to 1 at low frequency; a sampled loop's h holds only
    below half the reference, f_out / (2 n), so the band must end there.
    """
    if n <= 0 or f_out <= 0 or not 0 < f_lo < f_hi:
        raise ValueError("f_out and n must be positive and f_lo < f_hi")
    if f_hi > f_out / (2 * n) * (1 + 1e-9):
        raise ValueError(f"f_hi {f_hi:.4g} Hz is above half the reference ({f_out / (2 * n):.4g} Hz)")
    freq = np.asarray(noise["freq"], float)
    sources = noise["sources"]
    if not sources:
        raise ValueError("no noise sources given")
    if freq.ndim != 1 or freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise ValueError("the frequency grid must increase")
    if f_lo < freq[0] * (1 - 1e-9) or f_hi > freq[-1] * (1 + 1e-9):
        raise ValueError(f"the noise covers {freq[0]:.4g} to {freq[-1]:.4g} Hz, "
                         f"not {f_lo:.4g} to {f_hi:.4g} Hz")
    grid = np.logspace(np.log10(f_lo), np.log10(f_hi), int(400 * np.log10(f_hi / f_lo)) + 2)
    shape = np.abs(1 - np.asarray([h(f) for f in grid], complex)) ** 2
    var = {}
    for name, density in sources.items():
        density = np.asarray(density, float)
        if density.shape != freq.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"source {name}: density missing, truncated or negative")
        logd = np.log(np.maximum(density, 1e-300))
        d = np.exp(np.interp(np.log(grid), np.log(freq), logd))
        var[name] = float(np.trapezoid(2 * d * shape * grid, np.log(grid)))
    total = sum(var.values())
    scale = 1 / (2 * np.pi * f_out)
    return dict(jitter=np.sqrt(total) * scale,
                sources={k: np.sqrt(v) * scale for k, v in var.items()},
                share={k: (v / total if total > 0 else 0.0) for k, v in var.items()})


def second_order(bandwidth, zeta=1.1):
    """A type-II second-order closed loop with its -3 dB point at bandwidth (Hz)."""
    a = 1 + 2 * zeta ** 2
    wn = 2 * np.pi * bandwidth / np.sqrt(a + np.sqrt(a * a + 1))

    def h(f):
        s = 2j * np.pi * f
        return (2 * zeta * wn * s + wn ** 2) / (s * s + 2 * zeta * wn * s + wn ** 2)
    return h


def at(freq, density, f):
    """A density at f, interpolated as a power law between grid points."""
    return float(np.exp(np.interp(np.log(f), np.log(freq), np.log(np.maximum(density, 1e-300)))))


def _db(x):
    return 10 * np.log10(x)


def print_by_device(noise, h, f_out, n):
    """Each held-node device's jitter alone, largest first within its source.

    The extraction splits a device into fingers: fingers with the same gate and channel nodes are
    also given together (jitter_par, named by the first finger). cp_int is left out, since its
    noise reaches the ring through VC and not through a held node.
    """
    devices = noise["values"]["by_device"]
    fets = noise["values"]["fets"]
    jit = jitter(dict(freq=noise["freq"], sources=devices), h, f_out, n)
    share = {k: jit["sources"][k] ** 2 for k in devices}

    def terminals(inst, dev):
        if inst != "xosc" or dev not in fets:
            return (inst, dev)
        _, kind, d, g, s = fets[dev]
        return (inst, kind, g) + tuple(sorted((d, s)))

    for name in SOURCES:
        sets = {}
        for k in devices:
            if k[0] == name:
                sets.setdefault(terminals(k[1], k[2]), []).append(k)
        if not sets:
            continue
        print(f"# {name}")
        for term, keys in sorted(sets.items(), key=lambda x: -sum(share[k] for k in x[1])):
            keys.sort(key=lambda k: int(re.sub(r"\D", "", k[2]) or 0))
            inst, first = keys[0][1], keys[0][2]
            if len(term) == 5:
                print(f"# {inst}: {' '.join(k[2] for k in keys)}, {term[1]}fet g={term[2]} "
                      f"channel {term[3]} {term[4]}")
            for k in keys:
                print(f"jitter_dev_{inst}_{k[2]}_ps = {np.sqrt(share[k]) * 1e12:.4g}")
            if len(keys) > 1:
                total = np.sqrt(sum(share[k] for k in keys))
                print(f"jitter_par_{inst}_{first}_ps = {total * 1e12:.4g}")


def main():
    ap = argparse.ArgumentParser(prog="python3 -m model.noise")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--band", type=int, required=True)
    ap.add_argument("--vc", type=float, default=0.0, help="VC - VREF (V)")
    ap.add_argument("--vdd", type=float, default=None)
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--f-out", type=float, default=800e6)
    ap.add_argument("--n", type=int, default=16)
    ap.add_argument("--bandwidth", type=float, default=2e6, help="stand-in loop's bandwidth (Hz)")
    ap.add_argument("--out", default=None)
    ap.add_argument("--header", default=None,
                    help="a corner's model header in place of the kit's library section for the process")
    ap.add_argument("--by-device", action="store_true",
                    help="each held-node device's jitter share, by source")
    args = ap.parse_args()
    corners = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40), "sf": (1.8, 27), "fs": (1.8, 27)}
    vdd, temp = corners.get(args.corner, (1.8, 27))
    vdd = args.vdd if args.vdd is not None else vdd
    temp = args.temp if args.temp is not None else temp
    out = args.out or f"build/noise/{args.corner}_b{args.band}"
    try:
        sim = dk.Sim.from_env(out=out, corner=args.corner, vdd=vdd, temp=temp)
        if args.header and "SIGNOFF_DIR" not in os.environ:
            sim.header = Path(args.header).read_text()
        noise = measure(sim, args.band, args.vc)
        jit = jitter(noise, second_order(args.bandwidth), args.f_out, args.n)
    except (dk.SimError, ms.MeasureError, NoiseError, ValueError) as e:
        print(f"model.noise: {e}", file=sys.stderr)
        return 1
    v = noise["values"]
    print("# estimate from the ring's impulse sensitivity and .noise, open loop unless named")
    print(f"f0_mhz = {noise['f0'] / 1e6:.5g}")
    print(f"kico_mhz_per_ua = {noise['kico'] / 1e12:.4g}")
    for name in v["sensitivity"]:
        print(f"sens_{name}_mhz_per_ua = {v['sensitivity'][name] / 1e12:.4g}")
    print(f"isf_dc_mhz_per_ua = {v['isf_dc_hz_per_a'] / 1e12:.4g}")
    for k, r in enumerate(v["ring_nodes"]):
        print(f"gamma_rms_{r} = {v['gamma_rms'][k]:.4g}")
        print(f"gamma_dc_{r} = {v['gamma_dc'][k]:.4g}")
        print(f"qmax_{r}_fc = {v['q_max'][k] * 1e15:.4g}")
    shown = dict(noise["sources"], ring_thermal=v["ring_thermal"], ring_flicker=v["ring_flicker"],
                 total=sum(noise["sources"].values()))
    for name, density in shown.items():
        print(f"l_1mhz_{name}_dbc = {_db(at(noise['freq'], density, 1e6)):.4g}")
    print(f"jitter_ps = {jit['jitter'] * 1e12:.4g}")
    for name in SOURCES:
        print(f"jitter_{name}_ps = {jit['sources'][name] * 1e12:.4g}")
    if args.by_device:
        print_by_device(noise, second_order(args.bandwidth), args.f_out, args.n)
    print(f"cpu_s = {v['cpu_s']:.4g}")
    record = dict(corner=noise["corner"], band=noise["band"], vc=noise["vc"], f0=noise["f0"],
                  kico=noise["kico"], freq=noise["freq"].tolist(),
                  sources={k: np.asarray(x).tolist() for k, x in noise["sources"].items()},
                  loop_bandwidth=args.bandwidth, f_out=args.f_out, n=args.n,
                  jitter=jit["jitter"], jitter_sources=jit["sources"],
                  command="python3 -m model.noise " + " ".join(sys.argv[1:]))
    Path(sim.work / "phase_noise.json").write_text(json.dumps(record, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
