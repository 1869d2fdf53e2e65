import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

import whole
from model import loop as lp, step

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/step_tt.json"


def row_max(name):
    limits = tomllib.loads((ROOT / "signoff/yelring.limits.toml").read_text())
    return next(r["max"] for r in limits["spec"] if r["name"] == name)


def replay(case):
    p = lp.Params.from_json(json.dumps(case["params"]))
    t_tr, e_tr = np.array(case["t_ref"]), np.array(case["e_ref"])
    return whole.model_step(p, case["n"], case["band"], case["vc"], case["error"], case["span"],
                            t_tr, e_tr, case["fb_periods"])


def test_model_replays_the_transistor_step():
    case = json.loads(CASE.read_text())
    t_tr, e_tr, t_mo, e_mo, _ = replay(case)
    share = step.error_pct(t_tr, e_tr, t_mo, e_mo)
    print(f"model against the recorded transistor step at tt: {share:.2f} %")
    assert share <= row_max("model_agreement"), (
        f"the model departs from the recorded transistor step: {share:.1f} %")


def test_replay_refuses_a_garbled_start():
    case = json.loads(CASE.read_text())
    case["fb_periods"] = [0.0, 0.0, 0.0]
    with pytest.raises(step.StepError):
        replay(case)
