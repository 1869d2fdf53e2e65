import hashlib
import json
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "netlist"
FIT = ROOT / "tests" / "cases" / "logic_params.json"

# xschem writes the schematic's absolute path as the netlist's first line, so it differs between
# clones of the same cells
PATH_LINE = b"** sch_path:"


class StaleFit(RuntimeError):
    """The committed fit was made on other netlists than those of the folder."""


def digest(path):
    """sha256 of one netlist without its path lines."""
    text = Path(path).read_bytes()
    kept = [line for line in text.splitlines(keepends=True) if not line.startswith(PATH_LINE)]
    return hashlib.sha256(b"".join(kept)).hexdigest()


def digests(folder=NETLISTS):
    """{cell: digest} of every netlist in folder."""
    found = {p.stem: digest(p) for p in sorted(Path(folder).glob("*.spice"))}
    if not found:
        raise StaleFit(f"no netlist in {folder}: run make netlists")
    return found


def differing(committed, folder=NETLISTS):
    """Cells whose netlist in folder differs from the committed digests, is missing or is new."""
    now = digests(folder)
    return sorted(c for c in set(committed) | set(now) if committed.get(c) != now.get(c))


def check(fit=FIT, folder=NETLISTS):
    """The committed fit, refused with the differing cells named when folder's netlists are not
    the ones it was made on."""
    data = json.loads(Path(fit).read_text(encoding="utf-8"))
    committed = data.get("netlists_sha256")
    if not committed:
        raise StaleFit(f"{fit} holds no netlist digests")
    cells = differing(committed, folder)
    if cells:
        raise StaleFit(f"the netlists of {folder} differ from those {Path(fit).name} was fitted "
                       f"on, in cells {', '.join(cells)}: rerun python3 "
                       "tests/cases/logic_params.py")
    return data
