"""Usage: python3 benches/monitor_post.py [--dir DIR] [--phases 16]

Reads MON's period at each N from the deck's log (run.log in the run's folder), runs the monitor's
RTL under Icarus with MON at that period against a 50 MHz REF, started at several phases of MON,
and prints each N's least and greatest count and error_pct, the worst reading's error.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
N_VALUES = (12, 14, 16, 18, 20)
RTL = ["rtl/yelring_monitor.sv", "rtl/yelring_edgecount.sv", "rtl/yelring_sync.sv",
       "rtl/yelring_rstsync.sv"]
TESTBENCH = "tb/monitor_tb.sv"
DECK_FIGURES = ("mon_period_ns", "mon_ratio", "mon_runts", "mon_phase_dev")
# a MON period more than a tenth of a CK period off a whole number is not a clean divide
PHASE_DEV_MAX = 0.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*(mon_[a-z_]+?)_n(\d+)\s*=\s*(\S+)\s*$")
TB_LINE = re.compile(r"^phase (\d+) count (\d+) wrong ([01]) stuck ([01])$")


class PostError(RuntimeError):
    """The run gave no figure that can be trusted."""


def parse_deck(text):
    """{N: {figure: value}} from the deck's log; every figure at every N, or PostError."""
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("mon_"):
            continue
        match = FIGURE_LINE.match(line)
        if not match or not re.fullmatch(NUMBER, match.group(3)):
            raise PostError(f"unparsed line in the deck's log: {line.strip()!r}")
        name, n, value = match.group(1), int(match.group(2)), float(match.group(3))
        if name not in DECK_FIGURES or n not in N_VALUES:
            raise PostError(f"unexpected figure in the deck's log: {line.strip()!r}")
        if name in found.setdefault(n, {}):
            raise PostError(f"{name} at N = {n} printed twice")
        found[n][name] = value
    missing = [f"{name}_n{n}" for n in N_VALUES for name in DECK_FIGURES
               if name not in found.get(n, {})]
    if missing:
        raise PostError(f"the deck's log lacks {', '.join(missing)}")
    return found


def check_divide(deck):
    """MON must be CK/16 with clean edges at every N before its period means anything."""
    for n in N_VALUES:
        figures = deck[n]
        if figures["mon_ratio"] != 16:
            raise PostError(f"N = {n}: MON is CK/{figures['mon_ratio']:g}, not CK/16")
        if figures["mon_runts"] != 0:
            raise PostError(f"N = {n}: MON has {figures['mon_runts']:g} runt edges")
        if figures["mon_phase_dev"] > PHASE_DEV_MAX:
            raise PostError(f"N = {n}: a MON period is {figures['mon_phase_dev']:.3f} CK periods "
                            "off a whole number")
        if not figures["mon_period_ns"] > 0:
            raise PostError(f"N = {n}: MON's period is not positive")


def reading_hz(count):
    """Output frequency the monitor reports: count MON edges over 256 REF periods, times 16."""
    return count * F_REF / 16


def error_pct(n, count):
    target = n * F_REF
    return abs(reading_hz(count) - target) / target * 100


def worst_error_pct(counts):
    """The worst error over {N: [counts]}; every N must have counts."""
    if not counts or any(not values for values in counts.values()):
        raise PostError("no monitor count to judge")
    return max(error_pct(n, count) for n, values in counts.items() for count in values)


def parse_testbench(text, phases):
    """[(count, wrong, stuck)] for every phase, or PostError on any other line."""
    rows, done = [], False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = TB_LINE.match(line)
        if match and not done:
            if int(match.group(1)) != len(rows):
                raise PostError(f"the testbench skipped a phase: {line!r}")
            rows.append((int(match.group(2)), int(match.group(3)), int(match.group(4))))
        elif line == f"done {phases}" and not done:
            done = True
        else:
            raise PostError(f"unparsed line from the testbench: {line!r}")
    if len(rows) != phases or not done:
        raise PostError(f"the testbench reported {len(rows)} of {phases} windows")
    return rows


def compile_testbench(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PostError(f"{tool} (Icarus Verilog) is not on PATH")
    image = Path(work) / "monitor_tb.vvp"
    sources = [str(ROOT / path) for path in [TESTBENCH] + RTL]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise PostError(f"iverilog failed: {result.stderr.strip() or result.stdout.strip()}")
    return image


def run_testbench(image, mon_ns, m, phases):
    result = subprocess.run(["vvp", "-n", str(image), f"+mon_ns={mon_ns:.9f}", f"+m={m}",
                             f"+phases={phases}"], capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or result.stderr.strip():
        raise PostError(f"vvp failed: {result.stderr.strip() or result.returncode}")
    return parse_testbench(result.stdout, phases)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--phases", type=int, default=16)
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("the run's folder is needed ($SIGNOFF_DIR or --dir)")
    log = Path(args.dir) / "run.log"
    try:
        if not log.is_file():
            raise PostError(f"{log}: the deck wrote no log")
        deck = parse_deck(log.read_text(errors="replace"))
        check_divide(deck)
        image = compile_testbench(args.dir)
        counts, flagged = {}, 0
        for n in N_VALUES:
            rows = run_testbench(image, deck[n]["mon_period_ns"], n // 2, args.phases)
            counts[n] = [count for count, _, _ in rows]
            flagged += sum(wrong | stuck for _, wrong, stuck in rows)
        worst = worst_error_pct(counts)
    except (PostError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for n in N_VALUES:
        print(f"count_n{n}_min = {min(counts[n])}")
        print(f"count_n{n}_max = {max(counts[n])}")
        print(f"error_pct_n{n} = {max(error_pct(n, c) for c in counts[n]):.4g}")
    print(f"windows = {sum(len(values) for values in counts.values())}")
    print(f"flagged_windows = {flagged}")
    print(f"error_pct = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
