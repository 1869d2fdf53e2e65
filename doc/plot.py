#!/usr/bin/env python3
"""Plots for the datasheet, made from a run's raw file.

    python3 doc/plot.py lock RUN.raw OUT.png     lock transient of the whole loop (loop bench)
    python3 doc/plot.py tuning RUNS OUT.png      ring per band over the pump's window, a panel
                                                 per corner and temperature (the bands
                                                 bench's run folders)
    python3 doc/plot.py phase_noise RUN.json OUT.png
                                                 open-loop phase noise by source (the
                                                 phase_noise.json of python3 -m model.noise)
    python3 doc/plot.py step RUN/step.csv OUT.png
                                                 phase error after the 1 ns step, transistors
                                                 and model (the step bench's step.csv)
"""
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / 'benches'))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure as ms  # noqa: E402
from model import noise as nz  # noqa: E402


def lock_plot(raw, out, title=None):
    w = ms.read_raw(raw)
    t = w["time"]
    us = t * 1e6
    vdd = float(np.max(w["v(rst_n)"]))
    half = vdd / 2
    band = sum((w[f"v(xcore.b{k})"] > half).astype(int) << k for k in range(4))
    t_rel = ms.first_crossing(t, w["v(rst_n)"], half, +1)
    fb_rise = ms.crossings(t, w["v(xcore.fb)"], half, +1)
    fig, ax = plt.subplots(4, 1, figsize=(7.5, 7.0), sharex=True,
                           gridspec_kw=dict(height_ratios=[2, 2, 1.2, 1.2]))
    ax[0].plot(us, w["v(xcore.xana.vc)"], lw=0.8, label="VC")
    ax[0].plot(us, w["v(xcore.xana.vref)"], lw=0.8, label="VREF")
    for s in (-0.15, 0.15):
        ax[0].plot(us, w["v(xcore.xana.vref)"] + s, lw=0.5, ls=":", color="gray")
    ax[0].set_ylabel("V")
    ax[0].legend(loc="upper right", fontsize=8)
    if fb_rise.size > 2:
        fmid = 0.5 * (fb_rise[1:] + fb_rise[:-1])
        ax[1].plot(fmid * 1e6, 1e-6 / np.diff(fb_rise), ".", ms=2)
        ax[1].axhline(50, color="gray", lw=0.5)
    ax[1].set_ylabel("FB (MHz)")
    ax[1].set_ylim(0, 120)
    ax[2].step(us, band, where="post", lw=0.8)
    ax[2].set_ylabel("band")
    ax[3].plot(us, w["v(lock)"], lw=0.8, label="LOCK")
    ax[3].plot(us, w["v(xcore.preset)"] * 0.5, lw=0.8, label="PRESET / 2")
    ax[3].plot(us, w["v(xcore.osc_stby_n)"] * 0.75, lw=0.8, label="ring released x 0.75")
    ax[3].legend(loc="center right", fontsize=7)
    ax[3].set_xlabel("time (us); reset released at %.2f us" % (t_rel * 1e6))
    fig.suptitle(title or f"Lock transient, {Path(raw).parent.name}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=90)


def figures(log):
    """The 'name = number' lines of a bench's log."""
    out = {}
    for line in Path(log).read_text().splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            try:
                out[k.strip()] = float(v.split()[0])
            except (ValueError, IndexError):
                pass
    return out


def tuning_plot(folder, out, title=None):
    """f per band at the window's edges and at VREF, one panel per corner and temperature (the
    bands bench's run folders)."""
    runs = sorted(p for p in Path(folder).iterdir() if (p / "run.log").exists())
    if not runs:
        raise SystemExit(f"{folder}: no bands runs")
    cols = min(5, len(runs))
    rows = (len(runs) + cols - 1) // cols
    fig, axes = plt.subplots(rows, cols, figsize=(2.3 * cols, 2.6 * rows), sharey=True,
                             squeeze=False)
    for ax, run in zip(axes.flat, runs):
        f = figures(run / "run.log")
        for key in ("window_lo_v", "window_hi_v", "vref_v"):
            if key not in f:
                raise SystemExit(f"{run}: {key} is not in the log")
        x = [f["window_lo_v"] - f["vref_v"], 0.0, f["window_hi_v"] - f["vref_v"]]
        for b in range(16):
            keys = [f"f_b{b}_lo_mhz", f"f_b{b}_mhz", f"f_b{b}_hi_mhz"]
            if not all(k in f for k in keys):
                raise SystemExit(f"{run}: band {b} is not in the log")
            ax.plot(x, [f[k] for k in keys], "-", lw=0.7)
        for g in range(600, 1001, 100):
            ax.axhline(g, color="gray", lw=0.4, ls=":")
        ax.set_title(run.name.replace("_temp_", ", ") + " C", fontsize=8)
        ax.tick_params(labelsize=7)
    for ax in axes[-1]:
        ax.set_xlabel("VC - VREF (V)", fontsize=7)
    for ax in axes[:, 0]:
        ax.set_ylabel("MHz", fontsize=7)
    for ax in list(axes.flat)[len(runs):]:
        ax.set_visible(False)
    fig.suptitle(title or "ring per band over the pump's window", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def phase_noise_plot(run, out, title=None):
    """Open-loop phase noise of each source, their sum, and the sum behind the run's stand-in loop."""
    r = json.loads(Path(run).read_text())
    freq = np.asarray(r["freq"])
    sources = {k: np.asarray(v) for k, v in r["sources"].items()}
    if not sources or any(v.shape != freq.shape for v in sources.values()):
        raise SystemExit(f"{run}: no sources, or a source off the frequency grid")
    total = sum(sources.values())
    if "shaping" in r:
        keep = freq <= r["shaping_freq"][-1] * (1 + 1e-9)
        shaped = np.full_like(freq, np.nan)
        shaped[keep] = total[keep] * np.interp(freq[keep], r["shaping_freq"], r["shaping"])
        loop_label = "total, closed loop (the model's loop at N = %d)" % r["n"]
    else:
        h = nz.second_order(r["loop_bandwidth"])
        shaped = total * np.abs(1 - np.array([h(f) for f in freq])) ** 2
        loop_label = "total, %.0f MHz second-order loop" % (r["loop_bandwidth"] / 1e6)
    fig, ax = plt.subplots(figsize=(6.5, 4.5))
    for name, density in sorted(sources.items(), key=lambda kv: -kv[1][np.argmin(abs(freq - 1e6))]):
        ax.semilogx(freq, 10 * np.log10(np.maximum(density, 1e-30)), lw=0.9, label=name)
    ax.semilogx(freq, 10 * np.log10(total), "k", lw=1.6, label="total, open loop")
    ax.semilogx(freq, 10 * np.log10(np.maximum(shaped, 1e-30)), "k--", lw=1.0, label=loop_label)
    ax.axvspan(1e4, 25e6, color="0.93", zorder=0)
    ax.set_ylim(-160, 0)
    ax.set_xlim(freq[0], freq[-1])
    ax.set_xlabel("offset frequency (Hz); shaded: the jitter band")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(title or "Phase noise by source at %s, band %d (%.0f MHz), open loop: an estimate\n"
                 "from the ring's ISF and .noise, schematic (%s)"
                 % (r["corner"], r["band"], r["f0"] / 1e6, r["command"]), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def step_plot(table, out, title=None):
    """FB's phase error at each REF edge after the 1 ns step: the whole transistor deck and the
    model from the same start, in full and around zero."""
    rows = list(csv.DictReader(Path(table).open()))
    if not rows or set(rows[0]) != {"t_us", "transistor_ns", "model_ns"}:
        raise SystemExit(f"{table}: not a step bench's step.csv")
    t, tran, model = (np.array([float(r[k]) for r in rows]) for k in
                      ("t_us", "transistor_ns", "model_ns"))
    fig, ax = plt.subplots(2, 1, figsize=(6.5, 5.5), sharex=True)
    for a in ax:
        a.plot(t, tran * 1e3, ".-", ms=2, lw=0.8, label="transistors")
        a.plot(t, model * 1e3, lw=1.0, label="model")
        a.grid(True, lw=0.3)
    ax[0].set_ylabel("FB late (ps)")
    ax[0].legend(fontsize=8)
    ax[1].set_ylim(-60, 60)
    ax[1].set_ylabel("FB late (ps), detail")
    ax[1].set_xlabel("time after the first REF edge (us)")
    fig.suptitle(title or f"Phase step, {Path(table).parent.name}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main():
    kinds = {"lock": lock_plot, "tuning": tuning_plot, "phase_noise": phase_noise_plot,
             "step": step_plot}
    if len(sys.argv) < 4 or sys.argv[1] not in kinds:
        print(__doc__)
        return 2
    kinds[sys.argv[1]](sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else None)
    return 0


if __name__ == "__main__":
    sys.exit(main())
