"""The cocotb bench of yelring_ctrl under pytest: each cocotb test in a simulator run of its own,
and the planted bugs of tb/faults, each of which a named test must catch. Runs go to build/tb/."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

import runner

FAULTS = Path(__file__).resolve().parent / "faults"

# planted bug -> the cocotb test that must fail on it
PLANTED = {
    "refloss_one_bit_toggle.patch": "test_refloss_two_then_none",
    "gate_without_lock.patch": "test_gate_not_before_lock",
}


def _work_dir(name):
    d = runner.ROOT / "build" / "tb" / f"pytest-{os.getpid()}" / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def _run(monkeypatch, icarus, build_dir, case, test_dir):
    # the cocotb runner exits the process on a failure when it sees pytest, so the results file
    # is read instead
    monkeypatch.delenv("PYTEST_CURRENT_TEST", raising=False)
    xml = runner.run(icarus, build_dir, test_dir, testcase=case)
    names, failed = runner.results(xml)
    assert case in [n.split(".")[-1] for n in names], f"{case} did not run ({names})"
    return failed


@pytest.fixture(scope="session")
def product_build():
    build_dir = _work_dir("sim")
    return runner.build(build_dir), build_dir


@pytest.mark.parametrize("case", runner.cases())
def test_cocotb(product_build, case, monkeypatch):
    icarus, build_dir = product_build
    test_dir = _work_dir(case)
    failed = _run(monkeypatch, icarus, build_dir, case, test_dir)
    assert not failed, f"{case} failed; its log is in {test_dir} and the simulator's output above"


@pytest.mark.parametrize("patch", sorted(PLANTED))
def test_planted_bug_is_caught(patch, monkeypatch):
    case = PLANTED[patch]
    work = _work_dir(f"planted-{Path(patch).stem}")
    copy = work / "tree"
    shutil.copytree(runner.ROOT / "rtl", copy / "rtl")
    with open(FAULTS / patch, "rb") as fh:
        res = subprocess.run(["patch", "-p1", "-d", str(copy)], stdin=fh, capture_output=True,
                             text=False, check=False)
    assert res.returncode == 0, f"{patch} does not apply: {res.stdout!r} {res.stderr!r}"
    icarus = runner.build(work / "sim", rtl_dir=copy / "rtl")
    failed = _run(monkeypatch, icarus, work / "sim", case, work / "run")
    assert failed, f"{case} passed on the planted bug {patch}: the test does not catch it"
