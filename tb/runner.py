"""Builds yelring_ctrl for Icarus and runs its cocotb cases with cocotb's runner. The timescale
(1 ps) is given here, not in the RTL."""

import re
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

TB_DIR = Path(__file__).resolve().parent
ROOT = TB_DIR.parent
TOPLEVEL = "yelring_ctrl"
TEST_MODULE = "ctrl_tests"

# planted bug in tb/faults -> the cocotb case that must fail on it
PLANTED = {
    "refloss_one_bit_toggle.patch": "test_refloss_two_then_none",
    "gate_without_lock.patch": "test_gate_not_before_lock",
}


def sources(rtl_dir=None):
    """The RTL of rtl_dir (the product's, or a patched copy's) less the d_cosim wrapper."""
    rtl_dir = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    srcs = sorted(rtl_dir.glob("yelring_*.sv"))
    srcs = [s for s in srcs if s.name != "yelring_ctrl_cosim.sv"]
    if not any(s.name == "yelring_ctrl.sv" for s in srcs):
        raise FileNotFoundError(f"no yelring_ctrl.sv in {rtl_dir}")
    return srcs


def cases():
    """The cocotb test names, read from the source so that pytest can list them without a
    simulator."""
    text = (TB_DIR / f"{TEST_MODULE}.py").read_text(encoding="utf-8")
    names = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (test_\w+)\(", text, flags=re.M)
    if not names:
        raise RuntimeError("no cocotb tests found in ctrl_tests.py")
    return names


def build(build_dir, rtl_dir=None, log_file=None):
    runner = get_runner("icarus")
    Path(build_dir).mkdir(parents=True, exist_ok=True)
    runner.build(
        log_file=str(log_file) if log_file else None,
        sources=sources(rtl_dir),
        hdl_toplevel=TOPLEVEL,
        build_dir=str(build_dir),
        timescale=("1ps", "1ps"),
        always=True,
    )
    return runner


def run(runner, build_dir, test_dir, testcase=None, extra_env=None, results_xml="results.xml",
        log_file=None, test_module=TEST_MODULE):
    """Runs all cases of test_module or the named ones; returns the xUnit results file."""
    # the runner hands sys.path on as the simulator's PYTHONPATH
    for path in (ROOT, TB_DIR):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    return runner.test(
        hdl_toplevel=TOPLEVEL,
        test_module=test_module,
        testcase=testcase,
        build_dir=str(build_dir),
        test_dir=str(test_dir),
        test_args=[],
        extra_env=dict(extra_env or {}),
        results_xml=str(Path(test_dir) / results_xml),
        timescale=("1ps", "1ps"),
        log_file=str(log_file) if log_file else None,
    )


def results(xml_path):
    """(cases, failed cases) from a cocotb xUnit results file; raises if it holds no case."""
    import xml.etree.ElementTree as ET

    root = ET.parse(xml_path).getroot()
    names, failed = [], []
    for tc in root.iter("testcase"):
        name = tc.get("name")
        names.append(name)
        if tc.find("failure") is not None or tc.find("error") is not None:
            failed.append(name)
    if not names:
        raise RuntimeError(f"{xml_path} holds no test case")
    return names, failed


def planted_copy(patch, work):
    """A copy of rtl/ under work with the planted bug `patch` of tb/faults applied."""
    import shutil
    import subprocess

    copy = Path(work) / "tree"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    with open(TB_DIR / "faults" / patch, "rb") as fh:
        res = subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=fh, capture_output=True,
                             check=False)
    if res.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {res.stdout!r} {res.stderr!r}")
    return copy / "rtl"
