import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import runner  # noqa: E402


class RtlLoopError(RuntimeError):
    """The RTL could not be built, or its simulation around the model did not finish."""


def run(params, case, work, n, rtl_dir=None):
    """The real RTL under Icarus, its loops closed around model.Loop with `params`, through the
    cocotb case `case` of tb/corner_runs.py at N = n (a number or a list). Returns the case's
    results; RtlLoopError when the RTL cannot be built or the run dies."""
    work = Path(work) / f"rtl_{case}"
    if work.exists():
        shutil.rmtree(work)
    (work / "run").mkdir(parents=True)
    (work / "params.json").write_text(params.to_json(), encoding="utf-8")
    results = work / "results.json"
    try:
        icarus = runner.build(work / "sim", rtl_dir=rtl_dir, log_file=work / "build.log")
    except (SystemExit, Exception) as e:  # noqa: BLE001
        raise RtlLoopError(f"the RTL could not be built for Icarus ({e}); see {work / 'build.log'}")
    env = {"YELRING_PARAMS": str(work / "params.json"), "YELRING_RESULTS": str(results),
           "YELRING_N": ",".join(str(x) for x in (n if isinstance(n, (list, tuple)) else [n]))}
    log = work / "run" / "sim.log"
    try:
        xml = runner.run(icarus, work / "sim", work / "run", testcase=[case], extra_env=env,
                         log_file=log, test_module="corner_runs")
        names, failed = runner.results(xml)
    except (SystemExit, Exception) as e:  # noqa: BLE001
        raise RtlLoopError(f"{case}: the simulation did not finish ({e}); see {log}")
    if case not in [name.split(".")[-1] for name in names] or failed:
        raise RtlLoopError(f"{case}: the simulation failed; see {log}")
    if not results.exists():
        raise RtlLoopError(f"{case}: no results written; see {log}")
    return json.loads(results.read_text(encoding="utf-8"))
