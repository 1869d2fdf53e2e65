import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import rtl_loop                      # noqa: E402
from loop_params import synthetic    # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def test_cold_start_of_the_real_rtl_locks_the_synthetic_loop(tmp_path):
    r = rtl_loop.run(synthetic(), "test_cold_start", tmp_path, [12])
    assert r["12"]["lock_us"] is not None and 4.0 < r["12"]["lock_us"] < 20.0
    assert abs(r["12"]["vc"]) <= 0.15
    assert r["12"]["mhz"] == pytest.approx(600.0, rel=0.01)


def test_a_broken_rtl_fails_the_run(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    seq = rtl / "yelring_seq.sv"
    seq.write_text(seq.read_text().replace("endmodule", "endmodul"))
    with pytest.raises(rtl_loop.RtlLoopError):
        rtl_loop.run(synthetic(), "test_cold_start", tmp_path, [12], rtl_dir=rtl)


def test_a_run_that_dies_fails(tmp_path):
    garbled = SimpleNamespace(to_json=lambda: '{"vref": 0.55}')
    with pytest.raises(rtl_loop.RtlLoopError):
        rtl_loop.run(garbled, "test_selftest", tmp_path, 16)
