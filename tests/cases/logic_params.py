#!/usr/bin/env python3
"""Writes logic_params.json beside this file: the loop around the logic's cocotb bench, fitted at
tt, and the proportional pump's gain fitted at every corner, all from fresh block runs."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT), str(ROOT / "tb")]
import deck as dk              # noqa: E402
import netlist_digest          # noqa: E402
from model import fit          # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(ROOT / "build/logic_params"), help="run folder")
    args = ap.parse_args()
    netlists = netlist_digest.digests()
    alpha, params = {}, None
    for corner in CORNERS:
        sim = dk.Sim.from_env(Path(args.out) / corner, corner)
        p, _ = fit.fit(sim)
        alpha[corner] = dict(alpha_up=p.alpha_up.tolist(), alpha_dn=p.alpha_dn.tolist(),
                             run=f"model.fit.fit at {corner} ({sim.vdd} V, {sim.temp:g} C), the "
                                 "model bench's block runs, made outside signoff by this generator")
        if corner == "tt":
            params = json.loads(p.to_json())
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
