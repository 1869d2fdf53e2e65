import numpy as np

import deck as dk
import measure as ms

F_REF = dk.F_REF
T_GO = 20e-9


def static_deck(sim, band, m_div, vc, tstop, ref_delay=None, pumps=True, gate=False):
    """yelring_ana with its control pins held, ring and dividers released together at T_GO."""
    vdd = sim.vdd
    tmax = 1.0 / (2 * m_div * F_REF) / 47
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
        lines.append("vref REF 0 0")
    else:
        lines.append(f"vref REF 0 pulse(0 {{vdd}} {ref_delay * 1e9:.4f}n 50p 50p 9.95n 20n)")
    lines += [
        "xana VDD 0 REF BIAS_EN FAST PRESET OSC_STBY_N DIV_RST_N B0 B1 B2 B3 MD0 MD1 MD2 MD3",
        "+ PROP_EN INT_EN WIN_EN GATE MON_EN BIAS_OK ABOVE BELOW UP DN UPL DNL FB MON CLKOUT",
        "+ yelring_ana",
        "cload CLKOUT 0 100f",
        f".include {dk.ROOT / 'spice/yelring_core.spice'}",
        f".ic v(xana.vc)={vc:.6g} v(up)=0 v(dn)=0",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(ref) v(fb) v(up) v(dn) v(clkout) v(xana.vc) i(vdd)",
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


def free_run(sim, band, m_div, vc, tstop=200e-9):
    """Ring and dividers alone, pumps off, no reference: FB's first rising edge and its frequency."""
    w = run_static(sim, "free", band, m_div, vc, tstop, pumps=False)
    fb = ms.crossings(w["time"], w["v(fb)"], sim.vdd / 2, +1)
    if len(fb) < 4:
        raise dk.SimError(f"free run: {len(fb)} FB edges in {tstop * 1e9:.0f} ns")
    return fb[0], 1.0 / float(np.mean(np.diff(fb[:4])))


def phase_error(t, ref, fb, level):
    """FB's rising edge less REF's, edge for edge, from the first REF edge; positive: FB lags."""
    r = ms.crossings(t, ref, level, +1)
    f = ms.crossings(t, fb, level, +1)
    if len(r) < 2 or len(f) < 2:
        raise ms.MeasureError("phase error: too few REF or FB edges")
    f = f[f > r[0] - 0.5 / F_REF]
    n = min(len(r), len(f))
    if n < 2 or abs(len(r) - len(f)) > 1:
        raise ms.MeasureError(f"phase error: {len(r)} REF edges against {len(f)} FB edges")
    return r[:n], f[:n] - r[:n]
