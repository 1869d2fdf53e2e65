"""Usage: python3 benches/duty_post.py PERIOD VECTOR:FIGURE ... [--dir DIR --vdd VDD]

Prints FIGURE = the least high or low phase of VECTOR over every *.raw in the run's folder, as a
percentage of PERIOD (seconds).
"""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("period", type=float)
    parser.add_argument("pairs", nargs="+", metavar="VECTOR:FIGURE")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    if not args.dir or args.vdd != args.vdd:
        parser.error("the run's folder and supply are needed ($SIGNOFF_DIR and $SIGNOFF_VDD, or --dir and --vdd)")
    files = sorted(Path(args.dir).glob("*.raw"))
    if not files:
        raise measure.MeasureError(f"{args.dir}: the deck wrote no waveform")
    runs = [measure.read_raw(f) for f in files]
    for pair in args.pairs:
        vector, figure = pair.split(":")
        name = f"v({vector.lower()})"
        missing = [f.name for f, run in zip(files, runs) if name not in run]
        if missing:
            raise measure.MeasureError(f"{name} is missing from {', '.join(missing)}")
        pct = measure.worst_phase_pct([(run["time"], run[name]) for run in runs], args.vdd, args.period)
        print(f"{figure} = {pct:.4g}")
    print(f"waveforms = {len(files)}")


if __name__ == "__main__":
    main()
