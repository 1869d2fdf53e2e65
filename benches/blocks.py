import math
import re

import numpy as np
from scipy.optimize import least_squares

import measure as ms
from deck import SimError, bits

OFFSETS = np.round(np.arange(-0.3, 0.3001, 0.1), 3)
F_REF = 50e6
EDGE = 50e-12
SOURCE_OHMS = 200

# the fit's decks carry only the gates that CK reaches in its loads: div2, div16 and cgate with
# divm, obuf and 100 fF behind them cost about 2.8 times the fit's CPU and moved the ring by
# under 0.1 % in every band at tt
CK_LOADS = ("div2", "div16", "cgate")
RING_EDGES = 6


class StepError(ms.MeasureError):
    pass


def _raw(sim, name):
    path = sim.work / name
    if not path.exists():
        raise SimError(f"{name} was not written")
    return ms.read_raw(path)


def _band_sources(band):
    return "\n".join(f"vb{k} B{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits(band)))


def _band_alters(band, vdd):
    return "\n".join(f"alter vb{k} dc = {vdd * b}" for k, b in enumerate(bits(band)))


def _tokens(line):
    return re.findall(r"\S+='[^']*'|\S+", line)


def port_list(sim, cell):
    """The ports of a leaf cell, as its netlist names them."""
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(?!\+)", sim.cells([cell]), re.I | re.M | re.S)
    if not m:
        raise SimError(f"no .subckt line for {cell}")
    return m.group(1).replace("\n+", " ").split()


def input_gates(sim, node="CK", cells=CK_LOADS):
    """Deck lines for the gates that `node` reaches in each of `cells`: every MOSFET whose gate is
    on the cell's CK pin, copied with its model and sizes, its channel and body on the rail of its
    body."""
    rails = {"VDD": "VDD", "VSS": "0"}
    lines = []
    for cell in cells:
        ports = [p.upper() for p in port_list(sim, cell)]
        text = re.sub(r"\n\+", " ", sim.cells([cell]))
        found = 0
        for line in text.splitlines():
            tok = _tokens(line)
            if len(tok) < 6 or tok[0][0] not in "xX" or not re.search(r"__[np]fet", tok[5]):
                continue
            if tok[2].upper() != "CK":
                continue
            if tok[4].upper() not in rails or tok[4].upper() not in ports:
                raise SimError(f"{cell} {tok[0]}: body on {tok[4]}, not a supply pin")
            rail = rails[tok[4].upper()]
            lines.append(" ".join([f"xin_{cell}_{tok[0].lower()}", rail, node, rail, rail] + tok[5:]))
            found += 1
        if not found:
            raise SimError(f"{cell}: no MOSFET gate on CK")
    return "\n".join(lines)


def master_unit(sim):
    """One unit of the ring's master, the diode-connected nfet on ISUM, as its netlist draws it:
    the instance line's model and W, L and nf, for a replica on NCTL."""
    text = re.sub(r"\n\+", " ", sim.cells(["osc"]))
    for line in text.splitlines():
        tok = line.split()
        diode = len(tok) > 5 and [t.upper() for t in tok[1:3]] == ["ISUM", "ISUM"]
        if diode and tok[0][0] in "xX" and "nfet" in tok[5].lower():
            size = {k.lower(): v for k, v in (t.split("=", 1) for t in tok[6:] if "=" in t)}
            if not {"w", "l"} <= size.keys():
                raise SimError(f"osc master {tok[0]}: no W or L")
            return f"{tok[5]} W={size['w']} L={size['l']} nf={size.get('nf', '1')}"
    raise SimError("osc: no diode-connected nfet on ISUM (the master) in the netlist")


def currents(sim, sweep_bands=(0, 8, 15), offsets=OFFSETS):
    """Currents at the ring's master, from the pumps and into VC, with the ring parked, at each
    band of sweep_bands over VC - VREF = offsets.

    A replica master unit on NCTL, its drain held at V(ISUM), reads the master's current; its
    ratio to the master is taken from the change of vi's current over the sweeps, so the unit
    count is not assumed. The pumps and the tri-stated VC loads sit on copies of ISUM and VC, so
    they disturb neither. Also NCTL's corner at each band and the VC node's capacitance.
    """
    offsets = np.asarray(offsets, float)
    step = float(np.round(offsets[1] - offsets[0], 6))
    vectors = ("v(vc) v(vref) v(isum) v(bias_ok) i(vrep) i(vvi) i(vpu) i(vpd) i(viu) i(vid)"
               " i(vlh) i(vlc) i(vlw) i(vgate)")
    body = f"""
vdd VDD 0 {{vdd}}
xbias VDD 0 VDD 0 NBIAS VREF BIAS_OK bias
{_band_sources(0)}
xosc VDD 0 ISUM B0 B1 B2 B3 0 NBIAS NCTL CK osc
{input_gates(sim)}
iac 0 ISUM dc 0 ac 1

* vi from VC into ISUM
evc VC D VREF 0 1
vd D 0 0
vgate VC VCG 0
vvi VIO ISUM 0
xvi VDD 0 VCG VREF NBIAS VIO vi

* replica master unit and the pumps, on copies of ISUM and VC
eis ISC 0 ISUM 0 1
vrep ISC RD 0
xrep RD NCTL 0 0 {master_unit(sim)}
vpu PU ISC 0
xcpu VDD 0 VDD 0 VDD NCTL PU cp_prop
vpd PD ISC 0
xcpd VDD 0 0 VDD VDD NCTL PD cp_prop
ecv VCC 0 VC 0 1
viu IU VCC 0
xciu VDD 0 VDD 0 VDD NCTL IU cp_int
vid ID VCC 0
xcid VDD 0 0 VDD VDD NCTL ID cp_int

* VC's loads as in hold: PRESET low, cp_int tri-stated with DN stuck high
vlh VCC LH 0
xlh VDD 0 LH 0 VREF hold
vlc VCC LC 0
xlc VDD 0 0 VDD 0 NCTL LC cp_int
vlw VCC LW 0
xlw VDD 0 LW VREF NBIAS VDD AB BE vcwin

* the same loads on one node, for its capacitance
eci CI0 0 VREF 0 1
vci CI CI0 dc 0 ac 0
xch VDD 0 CI 0 VREF hold
xcc VDD 0 0 VDD 0 NCTL CI cp_int
xcv VDD 0 CI VREF NBIAS ISC vi
xcw VDD 0 CI VREF NBIAS VDD AC BC vcwin
.control
set num_threads=1
"""
    for b in sweep_bands:
        body += f"""
{_band_alters(b, sim.vdd)}
dc vd {offsets[0]} {offsets[-1]} {step}
write dc_b{b}.raw {vectors}
ac dec 10 1e4 1e8
let hn = mag(v(nctl)/v(isum))
meas ac nctl_corner_b{b} when hn=0.7071067811865476 fall=1
"""
    body += """
alter iac acmag = 0
alter vci acmag = 1
ac lin 1 1e6 1e6
let c_vc = abs(imag(i(vci)))/(2*pi*1e6)
print c_vc
.endc
"""
    log = sim.run("currents", ["bias", "osc", "vi", "cp_int", "cp_prop", "hold", "vcwin"], body)
    figs = _figures(log)
    missing = [k for k in [f"nctl_corner_b{b}" for b in sweep_bands] + ["c_vc"] if k not in figs]
    if missing:
        raise SimError(f"currents: {missing} not measured")

    sweeps = {}
    for b in sweep_bands:
        w = _raw(sim, f"dc_b{b}.raw")
        if w["v(vc)"].size != offsets.size:
            raise SimError(f"currents: band {b} swept {w['v(vc)'].size} of {offsets.size} points")
        sweeps[b] = dict(vc=w["v(vc)"], vref=w["v(vref)"], bias_ok=w["v(bias_ok)"],
                         i_rep=w["i(vrep)"], i_int=w["i(vvi)"], i_prop_up=w["i(vpu)"],
                         i_prop_dn=-w["i(vpd)"], i_int_up=w["i(viu)"], i_int_dn=-w["i(vid)"],
                         leak=w["i(vlh)"] + w["i(vlc)"] + w["i(vlw)"] + w["i(vgate)"])

    units = master_ratio([s["i_rep"] for s in sweeps.values()],
                         [s["i_int"] for s in sweeps.values()])
    for s in sweeps.values():
        s["i_sum"] = units * s["i_rep"]
    return dict(vref=float(np.mean([s["vref"].mean() for s in sweeps.values()])),
                bias_ok=ms.worst(np.concatenate([s["bias_ok"] for s in sweeps.values()]), "min"),
                master_units=units, offsets=offsets, sweeps=sweeps,
                nctl_corner_hz=np.array([figs[f"nctl_corner_b{b}"] for b in sweep_bands]),
                c_i=figs["c_vc"])


def window(sim, inner=0.05, outer=0.25, step=1e-3):
    """vcwin's thresholds at the corner, as offsets of VC from the bias cell's VREF (V): where
    ABOVE rises with VC swept up from VREF + inner to VREF + outer, and where BELOW rises with VC
    swept down from VREF - inner to VREF - outer. Returns (below, above)."""
    body = f"""
vdd VDD 0 {{vdd}}
xbias VDD 0 VDD 0 NBIAS VREF BIAS_OK bias
evc VC D VREF 0 1
vd D 0 0
xwin VDD 0 VC VREF NBIAS VDD ABOVE BELOW vcwin
.control
set num_threads=1
dc vd {inner} {outer} {step}
write window_up.raw v(vc) v(vref) v(above) v(below)
dc vd {-inner} {-outer} {-step}
write window_dn.raw v(vc) v(vref) v(above) v(below)
.endc
"""
    sim.run("window", ["bias", "vcwin"], body)
    half = 0.5 * sim.vdd
    edges = []
    for name, output, direction in (("window_dn.raw", "v(below)", -1),
                                    ("window_up.raw", "v(above)", +1)):
        w = _raw(sim, name)
        x = direction * (w["v(vc)"] - w["v(vref)"])
        c = ms.crossings(x, w[output], half, +1)
        if c.size != 1 or w[output][0] > half:
            raise SimError(f"window: {output[2:-1].upper()} does not rise once between "
                           f"{inner * 1e3:g} and {outer * 1e3:g} mV from VREF")
        edges.append(float(direction * c[0]))
    return edges[0], edges[1]


def master_ratio(i_rep, i_ext):
    """The master's current over its replica's: the slope of the current fed into ISUM against
    the replica's current, over sweeps that change only that current (a least-squares fit with
    each sweep's own offset)."""
    d_rep, d_ext = [], []
    for rep, ext in zip(i_rep, i_ext):
        rep, ext = np.asarray(rep, float), np.asarray(ext, float)
        if rep.size != ext.size or rep.size < 2:
            raise ms.MeasureError("each sweep needs two or more points of both currents")
        d_rep.append(rep - rep.mean())
        d_ext.append(ext - ext.mean())
    d_rep, d_ext = np.concatenate(d_rep), np.concatenate(d_ext)
    spread = float(np.dot(d_rep, d_rep))
    if not (np.isfinite(spread) and np.all(np.isfinite(d_ext))) or spread <= 0:
        raise ms.MeasureError("the replica's current did not change over the sweeps")
    ratio = float(np.dot(d_rep, d_ext) / spread)
    if ratio <= 0:
        raise ms.MeasureError("the replica's current fell as the master's rose")
    return ratio


def _figures(log):
    out = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def _ring_deck(sim, count, bounds):
    """The ring's deck up to its control block: VC - VREF and the current into ISUM from the
    parameters dv0.. and di0.., stepped at bounds[1:count], and the ring released at 1 ns."""

    def pwl(name):
        pts = [f"0 {{{name}0}}"]
        for k in range(1, count):
            pts.append(f"{bounds[k] * 1e9:.4f}n {{{name}{k - 1}}}")
            pts.append(f"{(bounds[k] + EDGE) * 1e9:.4f}n {{{name}{k}}}")
        return "pwl(" + " ".join(pts) + ")"

    params = " ".join([f"bb{k}=0" for k in range(4)] + [f"dv{k}=0" for k in range(count)]
                      + [f"di{k}=0" for k in range(count)])
    return f"""
.param {params}
vdd VDD 0 {{vdd}}
xbias VDD 0 VDD 0 NBIAS VREF BIAS_OK bias
""" + "\n".join(f"vb{k} B{k} 0 {{vdd*bb{k}}}" for k in range(4)) + f"""
vst STS 0 pwl(0 0 1n 0 1.05n {{vdd}})
rst STS STBY_N {SOURCE_OHMS}
xosc VDD 0 ISUM B0 B1 B2 B3 STBY_N NBIAS NCTL CK osc
{input_gates(sim)}
xvi VDD 0 VC VREF NBIAS ISUM vi
evc VC D VREF 0 1
vd D 0 {pwl("dv")}
iinj 0 ISUM {pwl("di")}
eis ISC 0 ISUM 0 1
vrep ISC RD 0
xrep RD NCTL 0 0 {master_unit(sim)}
.options method=trap
.control
set num_threads=1
"""


def _ring_run(band, plateaus, stop, step, name):
    sets = [f"bb{k} = {b}" for k, b in enumerate(bits(band))]
    sets += [f"dv{k} = {dv:.6g}" for k, (dv, di) in enumerate(plateaus)]
    sets += [f"di{k} = {di:.6g}" for k, (dv, di) in enumerate(plateaus)]
    return "\n".join(f"alterparam {s}" for s in sets) + f"""
reset
* half a step past the end: a stop on a whole number of steps can fail on a vanishing last step
tran {step:.3g} {stop + step / 2:.6g} 0 {step:.3g}
write {name}.raw v(ck) i(vrep)
destroy all
"""


def ring_lags(sim, band, di, dv, plateau=16e-9, step=20e-12, tries=3):
    """The ring's lags behind a step of current and a step of VC, at one band: VREF, then di
    into ISUM, then dv on VC as well, each held `plateau` after the release from park at 1 ns.
    A plateau shorter than six of the fitted lags is run again at that length. Returns the fit
    (ring_fit) with the plateau used, or None when the band's ring does not oscillate."""
    plan = [(0.0, 0.0), (0.0, di), (dv, di)]
    for _ in range(tries):
        bounds = [0.0] + [1e-9 + plateau * (k + 1) for k in range(len(plan))]
        body = _ring_deck(sim, len(plan), bounds)
        body += _ring_run(band, plan, bounds[-1], step, "ring_lags") + ".endc\n"
        sim.run("ring_lags", ["bias", "osc", "vi"], body)
        w = _raw(sim, "ring_lags.raw")
        rise = ms.crossings(w["time"], w["v(ck)"], 0.5 * sim.vdd, +1)
        if not oscillates(rise):
            return None
        steps = [b + EDGE / 2 for b in bounds[1:-1]]
        fit = ring_fit(rise, steps, ["i", "v"], t_fit=2.5e-9, t_end=bounds[-1])
        wait = 6 * max(fit["tau_i"], fit["tau_v"])
        if wait <= plateau:
            fit["plateau"] = plateau
            return fit
        plateau = 1e-9 * math.ceil(wait / 1e-9)
    raise ms.MeasureError(f"ring: lags of {wait / 6 * 1e9:.3g} ns outrun plateaus of "
                          f"{plateau * 1e9:.3g} ns")


def ring(sim, plan, hold=10e-9, step=20e-12, lag_band=8):
    """The ring's settled frequency on plateaus of VC - VREF and of a current stepped into ISUM,
    and its lags behind a step of each.

    plan maps each band to its plateaus [(dv, di), ...]. Every plateau is a run of its own, its
    input held from the operating point and the ring released from park at 1 ns, so no plateau
    waits on the lags. Its frequency is fitted to the edges from the end of the first period
    after the release to the end of the run, with the ring's start as a lag of half a period: a
    longer lag, such as I_SUM's, reads the start's short transient as a slow one. VREF runs
    `hold`, the other plateaus RING_EDGES + 2 of VREF's periods, and a run with fewer edges runs
    again. The lags are fitted once (ring_lags) at lag_band, or the nearest band that runs, to the first
    current step and the first VC step of that band's plan. A replica master unit reads I_SUM
    at each band's first plateau. Returns {band: dict(f, tau_i, tau_v, rms_cycles, i_rep,
    dead)}, tau_i and tau_v the corner's own at every band. A band whose ring does not oscillate
    at its first plateau is returned dead, with no frequency or lag.
    """
    own = {band: list(dict.fromkeys(plateaus)) for band, plateaus in plan.items()}
    stops, rises, i_rep = {}, {}, {}

    def stop(rise):
        if rise.size < 2:
            return 1e-9 + 4 * hold
        period = (rise[-1] - rise[0]) / (rise.size - 1)
        return 1e-9 + 1e-9 * math.ceil((RING_EDGES + 2) * period / 1e-9)

    # VREF of every band first, then the other plateaus sized from its period; a plateau that
    # still holds fewer than RING_EDGES edges runs again from its own period
    runs = [(band, 0) for band in own]
    stops.update(dict.fromkeys(runs, 1e-9 + hold))
    for attempt in range(3):
        body = _ring_deck(sim, 1, [0.0])
        for band, k in runs:
            body += _ring_run(band, [own[band][k]], stops[band, k], step, f"ring_b{band}_p{k}")
        sim.run(f"ring{attempt or ''}", ["bias", "osc", "vi"], body + ".endc\n")
        for band, k in runs:
            w = _raw(sim, f"ring_b{band}_p{k}.raw")
            rise = ms.crossings(w["time"], w["v(ck)"], 0.5 * sim.vdd, +1)
            rises[band, k] = rise[rise > 1e-9]
            if k == 0:
                i_rep[band] = float(w["i(vrep)"][0])
        short = [r for r in runs if rises[r].size < RING_EDGES]
        stops.update({r: stop(rises[r]) for r in short})
        if attempt == 0:
            rest = [(band, k) for band in own for k in range(1, len(own[band]))]
            stops.update({(band, k): stop(rises[band, 0]) for band, k in rest})
            short += rest
        runs = short
        if not runs:
            break
    live = [b for b in own if oscillates(rises[b, 0])]

    lags = None
    for band in sorted(live, key=lambda b: abs(b - lag_band)):
        di = next((di for dv, di in plan[band] if dv == 0.0 and di != 0.0), None)
        dv = next((dv for dv, di in plan[band] if dv != 0.0), None)
        if di is None or dv is None:
            continue
        lags = ring_lags(sim, band, di, dv, step=step)
        if lags is not None:
            break
    if live and lags is None:
        raise ms.MeasureError("ring: no running band has a current and a VC step to fit lags to")

    out = {}
    for band, plateaus in plan.items():
        points = own[band]
        if band not in live:
            out[band] = dict(f=np.zeros(len(plateaus)), tau_i=None, tau_v=None, rms_cycles=None,
                             i_rep=i_rep[band], dead=True)
            continue
        f, rms = {}, []
        for k, point in enumerate(points):
            rise = rises[band, k]
            if not oscillates(rise):
                raise ms.MeasureError(f"ring: band {band} stopped at plateau {point}")
            half = 0.5 * (rise[-1] - rise[1]) / (rise.size - 2)
            fit = ring_fit(rise, [], [], t_fit=rise[1] - 1e-12, t_end=stops[band, k],
                           lags=(half, half))
            f[point] = fit["f"][0]
            rms.append(fit["rms_cycles"])
        out[band] = dict(f=np.array([f[p] for p in plateaus]), tau_i=lags["tau_i"],
                         tau_v=lags["tau_v"], rms_cycles=max(rms + [lags["rms_cycles"]]),
                         i_rep=i_rep[band], dead=False)
    return out


def oscillates(rise):
    """Whether a ring released from park made at least three rising edges in its run: a ring that
    does not is a measured fact of the circuit, not a failed measurement."""
    return np.asarray(rise).size >= 3


def ring_fit(rise, steps, kinds, t_fit, t_end, same=None, lags=None):
    """Settled frequencies and lags from a ring's rising edges across steps of its input.

    Between steps the frequency follows that plateau's own value through two equal first-order
    lags (the ring's current mirrors), tau_i after a step of current and tau_v after a step of
    VC; the phase is its integral. The edges after t_fit are fitted by least squares, the first
    plateau starting from a free frequency and slope. same[k] names the plateau whose input
    plateau k repeats, so that both share one frequency. lags = (tau_i, tau_v) holds the lags
    at those values instead of fitting them.
    """
    t = np.asarray(rise, float)
    t = t[(t > t_fit) & (t <= t_end)]
    bounds = np.array([t_fit] + list(steps) + [t_end])
    count = len(steps) + 1
    if t.size < 3 * count:
        raise ms.MeasureError(f"ring: {t.size} edges for {count} plateaus")
    index = np.arange(t.size, dtype=float)
    kinds = ["i"] + list(kinds)
    same = list(range(count)) if same is None else list(same)
    free = sorted(set(same))

    def phase(x):
        x1, x2, theta0 = x[:3]
        tau_i, tau_v = lags if lags is not None else x[3:5]
        own = dict(zip(free, x[len(x) - len(free):]))
        f_set = [own[same[k]] for k in range(count)]
        theta = np.empty_like(t)
        th = theta0
        for k in range(count):
            tau = tau_i if kinds[k] == "i" else tau_v
            u = f_set[k]
            a, b = x1 - u, x2 - u
            lo, hi = bounds[k], bounds[k + 1]
            sel = (t > lo) & (t <= hi)
            z = (t[sel] - lo) / tau
            e = np.exp(-z)
            theta[sel] = th + u * (t[sel] - lo) + tau * (b * (1 - e) + a * (1 - e - z * e))
            z = (hi - lo) / tau
            e = np.exp(-z)
            th += u * (hi - lo) + tau * (b * (1 - e) + a * (1 - e - z * e))
            x1, x2 = u + a * e, u + (b + a * z) * e
        return theta

    f_guess = []
    for k in range(count):
        sel = t[(t > bounds[k]) & (t <= bounds[k + 1])]
        f_guess.append((sel.size - 1) / (sel[-1] - sel[0]) if sel.size > 1 else 1e9)
    head = [f_guess[0], f_guess[0], -t[0] * f_guess[0]]
    x0 = np.array(head + ([0.7e-9, 0.7e-9] if lags is None else []) + [f_guess[k] for k in free])
    scale = np.array([1e9, 1e9, 1.0] + ([1e-9, 1e-9] if lags is None else []) + [1e9] * len(free))
    lower = [0, 0, -np.inf] + ([0.01, 0.01] if lags is None else []) + [0] * len(free)
    r = least_squares(lambda x: phase(x * scale) - index, x0 / scale,
                      bounds=(lower, [np.inf] * len(x0)), x_scale="jac")
    if not r.success:
        raise ms.MeasureError(f"ring: fit did not converge ({r.message})")
    x = r.x * scale
    own = dict(zip(free, x[len(x) - len(free):]))
    tau_i, tau_v = lags if lags is not None else x[3:5]
    rms = float(np.sqrt(np.mean(r.fun ** 2)))
    return dict(f=np.array([own[same[k]] for k in range(count)]), tau_i=tau_i, tau_v=tau_v,
                rms_cycles=rms)


def pfd(sim, errors=None, spacing=5e-9, step=10e-12):
    """The transistor PFD's reset delay, and where it has UPL and DNL, the width that raises them
    (to 25 ps, the step of `errors`).

    REF and FB (50 ps edges, 200 ohm source) pulse once every `spacing`, together once to clear
    the power-up state, then REF leading by each of `errors` and FB leading by each; UP and DN
    drive both pumps' inputs and 5 fF of logic. FB comes from a source, not from divm: the
    dividers cannot pulse FB every 5 ns, and at one pulse a reference period the run would be
    four times as long.
    Returns t_rst (UP and DN width at zero error, their mean), the UP and DN widths of every case,
    and t_flag (the UP or DN width between the widest that left its flag low and the narrowest
    that raised it), None when the cell has no flag outputs.
    """
    ports = port_list(sim, "pfd")
    if ports[:6] != ["VDD", "VSS", "REF", "FB", "UP", "DN"] or len(ports) not in (6, 8):
        raise SimError(f"pfd ports {ports}: VDD VSS REF FB UP DN [UPL DNL] expected")
    flags = len(ports) == 8
    if errors is None:
        errors = np.arange(0, 0.61e-9, 0.05e-9) if flags else (0.0, 0.3e-9)
    cases = [(e, 0.0) for e in errors] + [(0.0, e) for e in errors if e > 0]
    edge = EDGE
    ref_pts, fb_pts = ["0 0"], ["0 0"]
    for k, (lead_ref, lead_fb) in enumerate([(0.0, 0.0)] + cases):
        t0 = (k + 1) * spacing
        for pts, t in ((ref_pts, t0 - lead_ref), (fb_pts, t0 - lead_fb)):
            pts.append(f"{t * 1e9:.4f}n 0 {(t + edge) * 1e9:.4f}n {{vdd}} "
                       f"{(t + 2e-9) * 1e9:.4f}n {{vdd}} {(t + 2e-9 + edge) * 1e9:.4f}n 0")
    t_end = (len(cases) + 2) * spacing
    body = f"""
vdd VDD 0 {{vdd}}
vr RS 0 pwl({' '.join(ref_pts)})
rr RS REF {SOURCE_OHMS}
vf FS 0 pwl({' '.join(fb_pts)})
rf FS FB {SOURCE_OHMS}
xpfd VDD 0 REF FB UP DN{' UPL DNL' if flags else ''} pfd
cup UP 0 5f
cdn DN 0 5f
{'cupl UPL 0 5f' + chr(10) + 'cdnl DNL 0 5f' if flags else ''}
vvc VC 0 {{0.3*vdd}}
vis IS 0 {{0.4*vdd}}
xcpi VDD 0 UP DN VDD 0 VC cp_int
xcpp VDD 0 UP DN VDD 0 IS cp_prop
.options method=trap
.control
set num_threads=1
tran {step:.3g} {t_end:.4g} 0 {step:.3g}
write pfd.raw v(ref) v(fb) v(up) v(dn){' v(upl) v(dnl)' if flags else ''}
.endc
"""
    sim.run("pfd", ["pfd", "cp_int", "cp_prop"], body)
    w = _raw(sim, "pfd.raw")
    waves = {name: w[f"v({name})"] for name in ("up", "dn", "upl", "dnl") if f"v({name})" in w}
    return pfd_widths(w["time"], waves, cases, 2 * spacing, spacing, sim.vdd, flags)


def pfd_widths(t, waves, cases, first, spacing, vdd, flags):
    """UP and DN widths of each case of the pfd bench (the first at `first`), the reset delay,
    and the flag threshold."""
    half = 0.5 * vdd
    widths = {"up": [], "dn": []}
    fired = {"up": [], "dn": []}
    for k in range(len(cases)):
        lo, hi = first + k * spacing - 1.5e-9, first + (k + 1) * spacing - 1.5e-9
        for name in ("up", "dn"):
            r = ms.crossings(t, waves[name], half, +1)
            f = ms.crossings(t, waves[name], half, -1)
            r, f = r[(r > lo) & (r < hi)], f[(f > lo) & (f < hi)]
            if r.size != 1 or f.size != 1 or f[0] <= r[0]:
                raise ms.MeasureError(f"pfd case {k}: {name} did not pulse once")
            widths[name].append(float(f[0] - r[0]))
            if flags:
                v = waves[name + "l"][(t > lo) & (t < hi)]
                fired[name].append(bool(v.max() > half))
    t_rst = 0.5 * (widths["up"][0] + widths["dn"][0])
    t_flag = None
    if flags:
        below = [wd for name in ("up", "dn") for wd, on in zip(widths[name], fired[name]) if not on]
        above = [wd for name in ("up", "dn") for wd, on in zip(widths[name], fired[name]) if on]
        if not below or not above or max(below) >= min(above):
            raise ms.MeasureError("pfd: UPL and DNL do not separate the widths tried")
        t_flag = 0.5 * (max(below) + min(above))
    return dict(t_rst=t_rst, widths=widths, t_flag=t_flag, cases=cases)


# the widths a phase step drives, and closer cases near zero, where the charge is steepest
PULSE_ERRORS = tuple(x * 1e-12 for x in (-2000, -1000, -400, -150, -60, -20, 0, 20, 60, 150, 400,
                                         1000, 2000))
PLACE_TOL = 10e-12


def pump_pulses(sim, band, dv, n=16, errors=PULSE_ERRORS, fine=10e-12):
    """Each pump's charge per reference period against the phase error, the PFD driving both as
    in the loop: bias, osc parked at `band` (its master on ISUM and NCTL's filter), vi with VC
    held at VREF + dv, cp_int into VC and cp_prop into ISUM through ammeters.

    div2 and divm (M = n / 2) drive FB in the same deck, from a clock at n times the reference.
    REF pulses against each FB rising edge, placed from FB's first edge in a run of the dividers
    alone (fb_edges) and the reference period: with the first to settle the pumps' internal
    nodes, then with FB late by each of `errors` (negative: early). Each case's error is measured,
    and one more than PLACE_TOL from its place raises MeasureError. Breakpoints every `fine`
    seconds from REF's and FB's edges to 0.6 ns after each hold the step short while the PFD
    and the pumps switch.
    Returns the measured error, UP and DN widths and both charges (C, positive: UP) of each case.
    """
    period = 1 / F_REF
    edge = EDGE
    cases = [0.0] + list(errors)
    first = fb_edges(sim, n)[0]
    starts = [first + k * period for k in range(len(cases))]

    ref_pts, fine_pts = ["0 0"], ["0 0"]
    level = 0
    for t0, e in zip(starts, cases):
        a = t0 - e - edge / 2
        ref_pts.append(f"{a * 1e9:.4f}n 0 {(a + edge) * 1e9:.4f}n {{vdd}} "
                       f"{(a + period / 2) * 1e9:.4f}n {{vdd}} "
                       f"{(a + period / 2 + edge) * 1e9:.4f}n 0")
        first, last = sorted((t0 - e, t0))
        spans = [(first, last)] if last - first < 0.7e-9 else [(first, first), (last, last)]
        switching = np.concatenate([np.arange(x - 0.1e-9, y + 0.6e-9, fine) for x, y in spans])
        for t in switching:
            level ^= 1
            fine_pts.append(f"{t * 1e9:.4f}n {level}")
    t_end = starts[-1] + period
    body = f"""
vdd VDD 0 {{vdd}}
xbias VDD 0 VDD 0 NBIAS VREF BIAS_OK bias
{_band_sources(band)}
xosc VDD 0 ISUM B0 B1 B2 B3 0 NBIAS NCTL CK osc
{input_gates(sim)}
evc VC VR VREF 0 1
vdv VR 0 {dv:.6g}
xvi VDD 0 VC VREF NBIAS ISUM vi

* the pfd on REF and on FB from the dividers
{_dividers(n)}
vr RS 0 pwl({' '.join(ref_pts)})
rr RS REF {SOURCE_OHMS}
xpfd VDD 0 REF FB UP DN UPL DNL pfd

* both pumps on, each through an ammeter
xcpi VDD 0 UP DN VDD NCTL IC cp_int
vqi IC VC 0
xcpp VDD 0 UP DN VDD NCTL IP cp_prop
vqp IP ISUM 0

* breakpoints only: nothing is connected to this source's node but its load
vfine FINE 0 pwl({' '.join(fine_pts)})
rfine FINE 0 1meg
.options method=trap
.control
set num_threads=1
tran 100p {t_end:.4g} 0 100p
write pulses.raw v(ref) v(fb) v(up) v(dn) i(vqi) i(vqp)
.endc
"""
    sim.run("pulses", ["bias", "osc", "vi", "pfd", "cp_int", "cp_prop", "div2", "divm"], body)
    w = _raw(sim, "pulses.raw")
    waves = {name: w[f"v({name})"] for name in ("ref", "fb", "up", "dn")}
    out = pulse_charges(w["time"], waves, w["i(vqi)"], w["i(vqp)"], starts[1:], period, sim.vdd)
    off = np.abs(out["error"] - np.asarray(errors, float))
    out["place"] = float(off.max())
    if np.any(off > PLACE_TOL):
        raise ms.MeasureError(f"REF missed its place against FB by up to {off.max() * 1e12:.3g} ps")
    return out


def _dividers(n):
    """div2 and divm (M = n / 2) driving FB from a clock at n times the reference from 2 ns, their
    reset released at 1 ns, both through the source resistance with 50 ps edges; FB also carries
    the logic's 5 fF."""
    half = 0.5 / (n * F_REF)
    return f"""vrst RSTS 0 pwl(0 0 1n 0 {(1e-9 + EDGE) * 1e9:.4f}n {{vdd}})
rrst RSTS RST_N {SOURCE_OHMS}
vck CKS 0 pulse(0 {{vdd}} 2n {EDGE:.3g} {EDGE:.3g} {half - EDGE:.12g} {2 * half:.12g})
rck CKS CKD {SOURCE_OHMS}
xdiv2 VDD 0 CKD RST_N CK2 div2
""" + "\n".join(f"vm{k} MD{k} 0 {{vdd*{b}}}" for k, b in enumerate(bits(n // 2))) + """
xdivm VDD 0 CK2 RST_N MD0 MD1 MD2 MD3 FB divm
cfb FB 0 5f"""


def fb_edges(sim, n):
    """FB's rising edges (s) at mid-supply over its first reference period, as div2 and divm (M =
    n / 2) drive the PFD in the dividers' own deck (_dividers)."""
    body = f"""
vdd VDD 0 {{vdd}}
{_dividers(n)}
xpfd VDD 0 0 FB UP DN UPL DNL pfd
.options method=trap
.control
set num_threads=1
tran 10p {2e-9 + 1.1 / F_REF:.4g} 0 10p
write dividers.raw v(fb)
.endc
"""
    sim.run("dividers", ["div2", "divm", "pfd"], body)
    w = _raw(sim, "dividers.raw")
    rises = ms.crossings(w["time"], w["v(fb)"], 0.5 * sim.vdd, +1)
    if rises.size < 1:
        raise ms.MeasureError("FB did not rise in its first reference period")
    return rises


def pulse_charges(t, waves, i_int, i_prop, starts, period, vdd):
    """FB's delay after REF, the UP and DN widths and the charge of each pump over the period
    from 2 ns before each of `starts` (currents positive out of the pump)."""
    half = 0.5 * vdd
    t = np.asarray(t, float)
    edges = {name: (ms.crossings(t, v, half, +1), ms.crossings(t, v, half, -1))
             for name, v in waves.items()}
    out = dict(error=[], up=[], dn=[], q_int=[], q_prop=[])
    for k, t0 in enumerate(starts):
        lo, hi = t0 - 2e-9, t0 - 2e-9 + period
        if t[0] > lo or t[-1] < hi:
            raise ms.MeasureError(f"pulses case {k}: the waveform does not cover its period")
        times = {}
        for name, (rise, fall) in edges.items():
            r, f = rise[(rise > lo) & (rise < hi)], fall[(fall > lo) & (fall < hi)]
            if r.size != 1 or f.size != 1 or f[0] <= r[0]:
                raise ms.MeasureError(f"pulses case {k}: {name} did not pulse once")
            times[name] = (r[0], f[0])
        out["error"].append(float(times["fb"][0] - times["ref"][0]))
        for name in ("up", "dn"):
            out[name].append(float(times[name][1] - times[name][0]))
        sel = (t >= lo) & (t <= hi)
        out["q_int"].append(float(np.trapezoid(np.asarray(i_int, float)[sel], t[sel])))
        out["q_prop"].append(float(np.trapezoid(np.asarray(i_prop, float)[sel], t[sel])))
    return {k: np.array(v) for k, v in out.items()}


LONG_PULSE = 0.9e-9


def pulse_fit(error, charge, i_up, i_dn, t_rst):
    """A pump driven by the model's PFD, from its charge per period at each phase error (s, FB
    late positive): UP is high t_rst + max(e, 0) and DN t_rst + max(-e, 0). Each side's gain is
    the slope of the charge over the cases at least LONG_PULSE wide on its side, over that
    side's DC current (i_up, i_dn in A), which is what a long or stuck pulse delivers; the
    charge that the gains leave at each case is its excess, in seconds of the mean current.
    Returns (gain_up, gain_dn, errors, excesses), the cases in increasing error."""
    e = np.asarray(error, float)
    q = np.asarray(charge, float)
    if e.size != q.size or not (np.all(np.isfinite(e)) and np.all(np.isfinite(q))):
        raise ms.MeasureError("each phase error needs one finite charge")
    late, early = e >= LONG_PULSE, e <= -LONG_PULSE
    if late.sum() < 2 or early.sum() < 2 or np.unique(e).size != e.size:
        raise ms.MeasureError(f"the pulse fit needs distinct cases, two or more of each sign at "
                              f"least {LONG_PULSE * 1e9:g} ns wide")
    if not (i_up > 0 and i_dn > 0 and t_rst > 0):
        raise ms.MeasureError("the pump's DC currents and the reset pulse must be positive")
    g_up = np.polyfit(e[late], q[late], 1)[0] / i_up
    g_dn = np.polyfit(e[early], q[early], 1)[0] / i_dn
    if not (g_up > 0 and g_dn > 0):
        raise ms.MeasureError("a long pulse's charge falls as it widens")
    carried = i_up * g_up * (t_rst + np.maximum(e, 0)) - i_dn * g_dn * (t_rst + np.maximum(-e, 0))
    order = np.argsort(e)
    excess = (q - carried) / (0.5 * (i_up + i_dn))
    return float(g_up), float(g_dn), e[order], excess[order]


def phase_errors(ref_rises, fb_rises, period):
    """FB's rising edge less REF's nearest rising edge, at each REF rising edge that has an FB edge
    within half a period (s). Returns (REF edge times, errors)."""
    ref = np.asarray(ref_rises, float)
    fb = np.asarray(fb_rises, float)
    if ref.size < 2 or fb.size < 2:
        raise StepError("fewer than two REF or FB edges")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise StepError("an edge time is not finite")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise StepError("edge times must increase")
    k = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    nearest = np.where(np.abs(fb[k - 1] - ref) <= np.abs(fb[k] - ref), fb[k - 1], fb[k])
    err = nearest - ref
    keep = np.abs(err) < 0.5 * period
    if keep.sum() < 2:
        raise StepError("no REF edge has an FB edge within half a period")
    return ref[keep], err[keep]


def run_phase_errors(t, ref, fb, level, period):
    """The phase error at each REF rising edge of a transistor run, from its REF and FB waveforms
    crossing `level`; also FB's periods, rising edge to rising edge."""
    ref_rises = ms.crossings(t, ref, level, +1)
    fb_rises = ms.crossings(t, fb, level, +1)
    times, err = phase_errors(ref_rises, fb_rises, period)
    return times, err, np.diff(fb_rises)


def raw_phase_errors(path, level, period, ref="v(ref)", fb="v(fb)"):
    """run_phase_errors on the REF and FB vectors of an ngspice raw file."""
    w = ms.read_raw(path)
    for name in (ref, fb):
        if name not in w:
            raise ms.MeasureError(f"{path}: no vector {name}")
    return run_phase_errors(w["time"], w[ref], w[fb], level, period)


def startup(sim, steps=((7, 8), (8, 7), (0, 15), (15, 0)), plateau=1e-6, t_fast=1.5e-6,
            t_steps=2e-6, tol_v=0.01, tol_i=0.005, step=1e-9):
    """The start-up delays the sequencer waits on, from one run of bias, osc (parked), vi, hold,
    both pumps (tri-stated) and vcwin (off), with VC at 0 V.

    EN, FAST and PRESET rise together at 10 ns; FAST falls at t_fast; from t_steps the band code
    takes each step (a, b) of `steps` for `plateau`. Returns t_bias (EN to BIAS_OK), t_preset
    (EN until VC stays within tol_v of VREF) and tau_preset, the first-order lag from 0 V that
    takes as long; each step's settling (until I_SUM stays within tol_i of its final value) and
    tau_dac, the longest first-order lag that settles as late, or None when a step has not
    settled by the end of its plateau.
    """
    codes = [steps[0][0]]
    marks = []
    for a, b in steps:
        if codes[-1] != a:
            codes.append(a)
        codes.append(b)
        marks.append(len(codes) - 1)
    bounds = [t_steps + plateau * k for k in range(len(codes))]
    t_end = bounds[-1] + plateau
    edge = EDGE

    def pwl(points):
        text = []
        for t, v in points:
            text.append(f"{t * 1e9:.4f}n {v}")
        return "pwl(" + " ".join(text) + ")"

    on = [(0, 0), (10e-9, 0), (10e-9 + edge, "{vdd}")]
    fast = on + [(t_fast, "{vdd}"), (t_fast + edge, 0)]
    bit_sources = []
    for k in range(4):
        level = (codes[0] >> k) & 1
        points = [(0, "{vdd}" if level else 0)]
        for when, code in zip(bounds[1:], codes[1:]):
            new = (code >> k) & 1
            if new != level:
                points += [(when, "{vdd}" if level else 0), (when + edge, "{vdd}" if new else 0)]
                level = new
        bit_sources.append(f"vb{k} BS{k} 0 {pwl(points)}\nrb{k} BS{k} B{k} {SOURCE_OHMS}")
    body = f"""
vdd VDD 0 {{vdd}}
ven ENS 0 {pwl(on)}
ren ENS EN {SOURCE_OHMS}
vfast FASTS 0 {pwl(fast)}
rfast FASTS FAST {SOURCE_OHMS}
vpre PRES 0 {pwl(on)}
rpre PRES PRESET {SOURCE_OHMS}
xbias VDD 0 EN FAST NBIAS VREF BIAS_OK bias
cok BIAS_OK 0 5f
""" + "\n".join(bit_sources) + f"""
xosc VDD 0 ISUM B0 B1 B2 B3 0 NBIAS NCTL CK osc
{input_gates(sim)}
xvi VDD 0 VC VREF NBIAS ISUM vi
xhold VDD 0 VC PRESET VREF hold
xcpi VDD 0 0 0 0 NCTL VC cp_int
xcpp VDD 0 0 0 0 NCTL ISUM cp_prop
xwin VDD 0 VC VREF NBIAS 0 AB BE vcwin

* I_SUM: a replica master unit on a copy of ISUM
eis ISC 0 ISUM 0 1
vrep ISC RD 0
xrep RD ISC 0 0 {master_unit(sim)}
.ic v(VC)=0
.options method=trap
.control
set num_threads=1
tran {step:.3g} {t_end:.4g} 0 {step:.3g}
write startup.raw v(en) v(bias_ok) v(vc) v(vref) i(vrep)
.endc
"""
    sim.run("startup", ["bias", "osc", "vi", "hold", "cp_int", "cp_prop", "vcwin"], body)
    w = _raw(sim, "startup.raw")
    t = w["time"]
    half = 0.5 * sim.vdd
    t_en = ms.first_crossing(t, w["v(en)"], half, +1)
    t_bias = ms.first_crossing(t, w["v(bias_ok)"], half, +1, after=t_en) - t_en
    vref = ms.value_at(t, w["v(vref)"], t_fast)
    t_preset = settle_time(t, w["v(vc)"] - w["v(vref)"], t_en, t_fast, 0.0, tol_v)
    settling = band_steps(t, np.abs(w["i(vrep)"]), [bounds[k] for k in marks], plateau, tol_i)
    for s, k in zip(settling, marks):
        s["step"] = (codes[k - 1], codes[k])
    settled = all(s["tau"] is not None for s in settling)
    return dict(t_bias=t_bias, t_preset=t_preset, vref=vref, plateau=plateau,
                tau_preset=lag_equivalent(t_preset, abs(vref), tol_v), steps=settling,
                tau_dac=ms.worst([s["tau"] for s in settling], "max") if settled else None)


def band_steps(t, i_sum, starts, plateau, tol):
    """The settling of I_SUM after each band step at `starts`, each held `plateau`: the time until
    it stays within tol (a share) of its value at the plateau's end, and the first-order lag that
    settles as late from the value before the step; both None for a step still moving by more
    than tol over the plateau's last quarter."""
    out = []
    for t0 in starts:
        t1 = t0 + plateau - 5e-9
        before = ms.average(t, i_sum, t0 - 50e-9, t0)
        final = ms.average(t, i_sum, t1 - 50e-9, t1)
        late = ms.average(t, i_sum, t0 + 0.75 * plateau - 50e-9, t0 + 0.75 * plateau)
        limit = tol * abs(final)
        grid, smooth = smoothed(t, i_sum, t0, t1, 4e-9)
        t_set = settle_time(grid, smooth, t0, t1, final, limit)
        if t_set > 0.9 * plateau or abs(late - final) > limit:
            out.append(dict(t_settle=None, tau=None))
            continue
        out.append(dict(t_settle=t_set, tau=lag_equivalent(t_set, abs(final - before), limit)))
    return out


def smoothed(t, x, t0, t1, window):
    """x averaged over `window` about each point of a 1 ns grid from t0 to t1, which removes the
    trapezoidal rule's point-to-point ringing from a branch current."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.size != x.size or t.size < 2 or not np.all(np.isfinite(x)) or np.any(np.diff(t) < 0):
        raise ms.MeasureError("a waveform needs increasing times and finite values")
    if t0 - window < t[0] or t1 + window > t[-1]:
        raise ms.MeasureError(f"the waveform does not cover {t0:.4g} to {t1:.4g} s")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (x[1:] + x[:-1]) * np.diff(t))))
    grid = np.arange(t0, t1 + 0.5e-9, 1e-9)
    return grid, (np.interp(grid + 0.5 * window, t, area)
                  - np.interp(grid - 0.5 * window, t, area)) / window


def settle_time(t, x, t0, t1, final, tol):
    """Time from t0 after which x stays within tol of final up to t1 (0 if it always did)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if t.size != x.size or not np.all(np.isfinite(x)) or not np.isfinite(final):
        raise ms.MeasureError("settle_time needs finite values, one at each time")
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < 2 or t[inside][-1] < t1 - 0.01 * (t1 - t0):
        raise ms.MeasureError(f"the waveform does not reach {t1:.4g} s")
    off = np.nonzero(np.abs(x[inside] - final) > tol)[0]
    if off.size == 0:
        return 0.0
    k = off[-1]
    times = t[inside]
    if k == times.size - 1:
        raise ms.MeasureError(f"not within {tol:.3g} of its final value by {t1:.4g} s")
    return float(times[k + 1] - t0)


def lag_equivalent(t_settle, start, tol):
    """The time constant of a first-order lag that takes t_settle to bring an error of `start`
    within tol; 0 when the error starts within tol."""
    if not (np.isfinite(t_settle) and np.isfinite(start)) or t_settle < 0 or tol <= 0:
        raise ms.MeasureError("a lag needs a finite settling time and error, and a tolerance")
    if abs(start) <= tol:
        return 0.0
    return float(t_settle / math.log(abs(start) / tol))
