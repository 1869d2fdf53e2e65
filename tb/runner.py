"""Builds yelring_ctrl for Icarus and runs the cocotb bench (tb/ctrl_tests.py) with cocotb's runner.

Shared by the pytest runner (tb/test_logic.py) and tb/logic_bench.py. The timescale (1 ps) is
given here, not in the product RTL.
"""

import re
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

TB_DIR = Path(__file__).resolve().parent
ROOT = TB_DIR.parent
TOPLEVEL = "yelring_ctrl"
TEST_MODULE = "ctrl_tests"


def sources():
    """The product RTL, less the d_cosim wrapper (not used under Icarus)."""
    srcs = sorted((ROOT / "rtl").glob("yelring_*.sv"))
    srcs = [s for s in srcs if s.name != "yelring_ctrl_cosim.sv"]
    if not any(s.name == "yelring_ctrl.sv" for s in srcs):
        raise FileNotFoundError(f"no rtl/yelring_ctrl.sv under {ROOT}")
    return srcs


def cases():
    """The cocotb test names, read from the test module's source (so that pytest can list them
    without a simulator)."""
    text = (TB_DIR / f"{TEST_MODULE}.py").read_text(encoding="utf-8")
    names = re.findall(r"^@cocotb\.test\(\)\s*\nasync def (test_\w+)\(", text, flags=re.M)
    if not names:
        raise RuntimeError("no cocotb tests found in ctrl_tests.py")
    return names


def build(build_dir):
    runner = get_runner("icarus")
    runner.build(
        sources=sources(),
        hdl_toplevel=TOPLEVEL,
        build_dir=str(build_dir),
        timescale=("1ps", "1ps"),
        always=True,
    )
    return runner


def run(runner, build_dir, test_dir, testcase=None, extra_env=None, results_xml="results.xml"):
    """Runs the bench (all cases, or the named ones); returns the xUnit results file."""
    if str(TB_DIR) not in sys.path:      # the runner passes sys.path on as the simulator's PYTHONPATH
        sys.path.insert(0, str(TB_DIR))
    return runner.test(
        hdl_toplevel=TOPLEVEL,
        test_module=TEST_MODULE,
        testcase=testcase,
        build_dir=str(build_dir),
        test_dir=str(test_dir),
        test_args=[],
        extra_env=dict(extra_env or {}),
        results_xml=str(Path(test_dir) / results_xml),
        timescale=("1ps", "1ps"),
    )
