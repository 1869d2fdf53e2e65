#!/usr/bin/env python3
"""Runs the whole cocotb bench of yelring_ctrl in one Icarus run and prints

    failures = N           cases that failed (named on stderr)
    lor_periods = X        worst time from the last REF edge to both pumps tri-stated and LOR
                           raised, in reference periods, over every reference-loss case
    no_band_flag_us = Y    worst time from reset release to FAIL with NO_BAND, over the no-band cases
    cold_start_us = Z      worst time from reset release to LOCK in the lock cases
    planted_caught = K     planted bugs of tb/faults whose case failed on them, of planted_bugs

The loop around the logic is model.Loop with the parameters of tests/cases/logic_params.json,
which the bench refuses when the netlists (build/netlist, or --netlists) are not the ones it was
fitted on. A figure that a case planned and could not measure is left out, with the cases named on
stderr, so its row has no value and fails while the others are still printed; a bench that could
not run ends with a non-zero exit and no figure. Runs go to build/tb/bench-<pid>/.
"""

import argparse
import json
import math
import os
import shutil
import sys
import traceback
from pathlib import Path

TB_DIR = Path(__file__).resolve().parent
sys.path[:0] = [str(TB_DIR), str(TB_DIR.parent / "benches")]

import netlist_digest  # noqa: E402
import runner  # noqa: E402
from measure import MeasureError, worst  # noqa: E402


def fail(msg):
    print(f"logic_bench: {msg}", file=sys.stderr)
    sys.exit(2)


def main():
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--netlists", default=str(netlist_digest.NETLISTS),
                    help="the netlists the committed fit must match (default build/netlist)")
    args = ap.parse_args()
    try:
        netlist_digest.check(folder=args.netlists)
    except (netlist_digest.StaleFit, OSError, ValueError) as e:
        fail(f"refused: {e}")
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("Icarus Verilog (iverilog, vvp) not on PATH")
    work = runner.ROOT / "build" / "tb" / f"bench-{os.getpid()}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    figures = work / "figures.jsonl"
    figures.touch()

    expected = runner.cases()
    try:
        icarus = runner.build(work / "sim", log_file=work / "build.log")
        (work / "run").mkdir()
        xml = runner.run(icarus, work / "sim", work / "run",
                         extra_env={"YELRING_FIGURES": str(figures),
                                    "YELRING_NETLISTS": str(Path(args.netlists).resolve())},
                         log_file=work / "run" / "sim.log")
        names, failed = runner.results(xml)
    except SystemExit as e:
        fail(f"the simulator failed (exit {e.code}); see {work / 'run' / 'sim.log'}")
    except Exception:  # noqa: BLE001
        traceback.print_exc()
        fail(f"the bench could not run; see {work}")

    ran = [n.split(".")[-1] for n in names]
    missing = [c for c in expected if c not in ran]
    if missing:
        fail(f"cases that did not run: {missing}")

    records = [json.loads(line) for line in figures.read_text(encoding="utf-8").splitlines()
               if line.strip()]

    def worst_of(name, cases_from):
        planned = [r["case"] for r in records if r.get("plan") == name]
        recs = {r["case"]: r["value"] for r in records if r.get("figure") == name}
        if not planned:
            fail(f"no case planned to measure {name} (expected from {cases_from})")
        unmeasured = [c for c in planned if recs.get(c) is None]
        if unmeasured:
            print(f"logic_bench: {name} could not be measured in {unmeasured}", file=sys.stderr)
            return None, len(planned)
        try:
            return worst([recs[c] for c in planned], "max"), len(planned)
        except MeasureError as e:
            bad = [c for c in planned if not isinstance(recs[c], (int, float))
                   or not math.isfinite(recs[c])]
            print(f"logic_bench: {name} could not be measured in {bad or planned} ({e})",
                  file=sys.stderr)
            return None, len(planned)

    lor, n_lor = worst_of("lor_periods", "test_ref_loss_*")
    nb, n_nb = worst_of("no_band_flag_us", "test_no_band_*")
    cold, _ = worst_of("cold_start_us", "test_lock_n*")

    caught = 0
    for patch, case in runner.PLANTED.items():
        where = work / f"planted-{Path(patch).stem}"
        try:
            rtl = runner.planted_copy(patch, where)
            icarus = runner.build(where / "sim", rtl_dir=rtl, log_file=where / "build.log")
            (where / "run").mkdir()
            _, missed = runner.results(runner.run(icarus, where / "sim", where / "run",
                                                  testcase=[case],
                                                  log_file=where / "run" / "sim.log"))
        except SystemExit as e:
            fail(f"{patch}: the simulator failed (exit {e.code}); see {where}")
        except Exception:  # noqa: BLE001
            # counted not caught; on a copy already carrying the patch it does not apply
            traceback.print_exc()
            print(f"logic_bench: {patch}: the planted run could not run, counted as not caught; "
                  f"see {where}", file=sys.stderr)
            continue
        caught += bool(missed)
        if not missed:
            print(f"logic_bench: {case} passed on the planted bug {patch}", file=sys.stderr)

    for name in failed:
        print(f"logic_bench: failed: {name.split('.')[-1]}", file=sys.stderr)
    print(f"logic_bench: {len(ran)} cases, {n_lor} reference-loss and {n_nb} no-band "
          f"measurements; simulator log {work / 'run' / 'sim.log'}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    for name, value in (("lor_periods", lor), ("no_band_flag_us", nb), ("cold_start_us", cold)):
        if value is not None:
            print(f"{name} = {value:.3f}")
    print(f"planted_bugs = {len(runner.PLANTED)}")
    print(f"planted_caught = {caught}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
