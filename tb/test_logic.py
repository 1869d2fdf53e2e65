"""The cocotb bench of yelring_ctrl under pytest: each cocotb test in a simulator run of its own,
and the planted bugs of tb/faults, each of which a named test must catch. Runs go to build/tb/."""

import os
import shutil
from pathlib import Path

import pytest

import runner

PLANTED = runner.PLANTED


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
    rtl = runner.planted_copy(patch, work)
    icarus = runner.build(work / "sim", rtl_dir=rtl)
    failed = _run(monkeypatch, icarus, work / "sim", case, work / "run")
    assert failed, f"{case} passed on the planted bug {patch}: the test does not catch it"
