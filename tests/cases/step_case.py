#!/usr/bin/env python3
"""Writes step_tt.json beside this file from a step bench run folder at tt: the fitted loop, the
start both runs were given, and the transistor trajectory, for the model's replay test."""
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT)]
import measure as ms     # noqa: E402
import whole             # noqa: E402
from model import loop as lp   # noqa: E402

N, ERROR, SPAN, OFFSET = whole.STEP_N, whole.STEP_ERROR, whole.STEP_SPAN, whole.STEP_VC_OFFSET


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("run", help="the step bench's run folder (model.json, step.raw)")
    ap.add_argument("--name", required=True, help="the run's name, as the datasheet gives it")
    args = ap.parse_args()
    run = Path(args.run)
    p = lp.Params.from_json((run / "model.json").read_text())
    if p.corner != "tt":
        raise SystemExit(f"step_case.py: the run is at {p.corner}, not tt")
    w = ms.read_raw(run / "step.raw")
    t_tr, e_tr = whole.transistor_step(w, p.vdd, ERROR)
    band, vc = lp.search_band(p, N)
    vc += OFFSET
    out = dict(generated_by="python3 tests/cases/step_case.py RUN --name NAME (do not edit): "
                            f"the step bench's tt run of {args.name}",
               n=N, error=ERROR, span=SPAN, band=band, vc=vc,
               t_ref=list(map(float, t_tr)), e_ref=list(map(float, e_tr)),
               params=json.loads(p.to_json()))
    (Path(__file__).resolve().parent / "step_tt.json").write_text(
        json.dumps(out, indent=1) + "\n", encoding="utf-8")
    return 0


if __name__ == "__main__":
    sys.exit(main())
