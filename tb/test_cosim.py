"""The logic co-simulated in ngspice (d_cosim under Verilator): builds the library with
`make -f rtl/rtl.mk rtl`, runs tb/cosim_demo.sp with plain ngspice in a folder of its own under
build/tb/ (not the project's root, to show the library is found from anywhere), and checks that
the controller walks from reset through bias, ring release and the band search to LOCK."""

import os
import re
import shutil
import subprocess

import numpy as np

import runner

ROOT = runner.ROOT
DECK = ROOT / "tb" / "cosim_demo.sp"


def _measures(log):
    out = {}
    for m in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)", log, flags=re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def test_cosim_demo():
    for tool in ("make", "ngspice", "verilator"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = subprocess.run(["make", "-f", "rtl/rtl.mk", "rtl"], cwd=ROOT, capture_output=True,
                           text=True, check=False)
    assert build.returncode == 0, f"make rtl failed:\n{build.stdout}\n{build.stderr}"

    work = ROOT / "build" / "tb" / f"cosim-{os.getpid()}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    res = subprocess.run(["ngspice", "-b", str(DECK)], cwd=work, capture_output=True, text=True,
                         timeout=600, check=False)
    log = res.stdout + res.stderr
    (work / "ngspice.log").write_text(log, encoding="utf-8")
    assert res.returncode == 0, f"ngspice failed ({res.returncode}); log in {work}"
    assert "failed to load" not in log and "Cannot open" not in log, \
        f"d_cosim did not load the library; log in {work}"
    meas = _measures(log)
    for name in ("t_bias_en", "t_ring", "t_pumps", "t_lock", "t_gate", "band_end", "m_end",
                 "fail_end", "lor_end"):
        assert name in meas, f"measure {name} missing from the ngspice log in {work}"
    # Order: bias first (2 REF cycles after reset release at 100 ns), ring after BIAS_OK and the
    # VC preset, pumps after the search, LOCK last; gate with LOCK.
    assert 0.1e-6 < meas["t_bias_en"] < 0.2e-6
    assert meas["t_bias_en"] < 1.0e-6 < meas["t_ring"] < meas["t_pumps"] < meas["t_lock"]
    assert abs(meas["t_gate"] - meas["t_lock"]) < 1e-9
    assert meas["band_end"] == 2 and meas["m_end"] == 6
    assert meas["fail_end"] < 0.1 and meas["lor_end"] < 0.1

    data = np.loadtxt(work / "cosim_demo.txt", skiprows=1)
    codes = []
    for b in np.rint(data[:, 1]).astype(int):
        if not codes or codes[-1] != b:
            codes.append(int(b))
    assert codes == [0, 8, 4, 2, 3, 2], f"band codes {codes}, expected 0 8 4 2 3 2"
    (work / "cosim_demo.txt").unlink()   # 7 MB of waveform; kept only when a check fails
