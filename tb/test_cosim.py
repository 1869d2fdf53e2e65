"""The logic in ngspice through d_cosim and Verilator: tb/cosim_demo.sp runs in a folder of its own
under build/tb/, so the library is found from anywhere, and walks from reset and a register write
through bias, ring release and the band search to LOCK, then reads STATUS back."""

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
                 "fail_end", "lor_end", "status_read"):
        assert name in meas, f"measure {name} missing from the ngspice log in {work}"
    # bias two REF cycles after the release at 100 ns, the ring after BIAS_OK (1 us) and the
    # NBIAS wait, the pumps after the search, LOCK last and the gate with it
    assert 0.1e-6 < meas["t_bias_en"] < 0.2e-6
    assert meas["t_bias_en"] < 1.8e-6 < meas["t_ring"] < meas["t_pumps"] < meas["t_lock"] < 8.4e-6
    assert abs(meas["t_gate"] - meas["t_lock"]) < 1e-9
    assert meas["band_end"] == 2 and meas["m_end"] == 6
    assert meas["fail_end"] < 0.1 and meas["lor_end"] < 0.1
    assert meas["status_read"] == 1, f"STATUS read {meas['status_read']}, LOCK alone expected"

    data = np.loadtxt(work / "cosim_demo.txt", skiprows=1)
    codes = []
    for b in np.rint(data[:, 1]).astype(int):
        if not codes or codes[-1] != b:
            codes.append(int(b))
    assert codes == [0, 8, 4, 2, 3, 2], f"band codes {codes}, expected 0 8 4 2 3 2"
    # the waveform is kept only when a check fails
    (work / "cosim_demo.txt").unlink()
