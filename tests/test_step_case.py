import dataclasses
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


def replay(case, **scale):
    p = lp.Params.from_json(json.dumps(case["params"]))
    if scale:
        p = dataclasses.replace(p, **{k: getattr(p, k) * v for k, v in scale.items()})
    t_tr, e_tr = np.array(case["t_ref"]), np.array(case["e_ref"])
    return whole.compare(p, case["n"], case["band"], case["vc"], case["error"], case["span"],
                         t_tr, e_tr)


def test_model_replays_the_transistor_step():
    share = replay(json.loads(CASE.read_text()))["error_pct"]
    print(f"model against the recorded transistor step at tt: {share:.2f} %")
    assert share <= row_max("model_agreement"), (
        f"the model departs from the recorded transistor step: {share:.1f} %")


@pytest.mark.parametrize("scale", [0.5, 1.6])
def test_replay_sees_the_integral_gain(scale):
    share = replay(json.loads(CASE.read_text()), gain_int_up=scale, gain_int_dn=scale)["error_pct"]
    assert share > row_max("model_agreement")


def test_replay_refuses_a_cut_transistor_run():
    case = json.loads(CASE.read_text())
    t = np.array(case["t_ref"])
    keep = t < t[0] + 1.2e-6
    case["t_ref"] = t[keep].tolist()
    case["e_ref"] = np.array(case["e_ref"])[keep].tolist()
    with pytest.raises(step.StepError):
        replay(case)
