"""The behavioural loop (every analog block a stand-in, the real logic in d_cosim) locks at N = 12
and N = 20 from reset release through the band search: the fast check of logic changes."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


@pytest.mark.parametrize("m", [6, 10])
def test_behavioural_loop_locks(m):
    p = subprocess.run([sys.executable, "benches/pll.py", "loop", "--behavioural", "all",
                        "--m", str(m), "--out", f"build/beh/n{2 * m}", "--timeout", "900"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    f = figures(p.stdout)
    assert f.get("locked") == 1, p.stdout
    assert f["lock_time_us"] <= 20
    assert f["clkout_edges_before_lock"] == 0            # R5
    assert abs(f["vc_lock_offset_v"]) <= 0.15            # R3
    assert abs(f["vc_first_window_mv"]) <= 10            # R1
    assert f["clkout_mhz"] == pytest.approx(2 * m * 50, rel=2e-3)
