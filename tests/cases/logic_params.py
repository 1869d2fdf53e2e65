#!/usr/bin/env python3
"""Writes logic_params.json beside this file: the loop around the logic's cocotb bench, fitted at
tt, and the proportional pump's gain fitted at every corner, all from fresh block runs."""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT), str(ROOT / "tb")]
import deck as dk              # noqa: E402
import netlist_digest          # noqa: E402
from model import fit          # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def fit_corner(job):
    out, corner = job
    sim = dk.Sim.from_env(Path(out) / corner, corner)
    p, _ = fit.fit(sim)
    return dict(alpha=dict(alpha_up=p.alpha_up.tolist(), alpha_dn=p.alpha_dn.tolist(),
                           run=f"model.fit.fit at {corner} ({sim.vdd} V, {sim.temp:g} C), the "
                               "model bench's block runs, made outside signoff by this generator"),
                params=json.loads(p.to_json()))


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(ROOT / "build/logic_params"), help="run folder")
    ap.add_argument("--jobs", type=int, default=1, help="corners fitted at once")
    args = ap.parse_args()
    netlists = netlist_digest.digests()

    # one process a corner, each running its own ngspice
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        fits = dict(zip(CORNERS, pool.map(fit_corner, [(args.out, c) for c in CORNERS])))
    alpha = {corner: f["alpha"] for corner, f in fits.items()}
    params = fits["tt"]["params"]
    if netlist_digest.digests() != netlists:
        sys.exit("logic_params: build/netlist changed during the fits; nothing written")
    out = dict(generated_by="python3 tests/cases/logic_params.py (do not edit): the loop fitted at "
                            "tt, and each corner's fitted alpha for the reference-loss cases",
               netlists_sha256=netlists, params=params, alpha=alpha)
    (Path(__file__).resolve().parent / "logic_params.json").write_text(
        json.dumps(out, indent=1) + "\n", encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
