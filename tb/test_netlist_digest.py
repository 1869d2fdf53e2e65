"""The committed fit of the logic bench against the netlists it was made on: a copy of
build/netlist at another path passes, a copy with cp_prop's mirror changed is refused, by the check
and by the logic bench."""

import re
import shutil
import subprocess
import sys

import pytest

import netlist_digest

BENCH = netlist_digest.ROOT / "tb" / "logic_bench.py"


@pytest.fixture
def copy(tmp_path):
    if not netlist_digest.NETLISTS.is_dir():
        pytest.fail(f"no {netlist_digest.NETLISTS}: run make netlists")
    folder = tmp_path / "netlist"
    shutil.copytree(netlist_digest.NETLISTS, folder)
    return folder


def change_mirror(folder):
    """cp_prop's M10, the mirror of the ring's master, one unit stronger."""
    path = folder / "cp_prop.spice"
    lines = path.read_text().splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if line.startswith("XM10 "))
    for i in range(start, len(lines)):
        if i > start and not lines[i].startswith("+"):
            break
        m = re.search(r"\bmult=(\d+) m=(\d+)", lines[i])
        if m:
            units = int(m.group(1)) + 1
            lines[i] = lines[i][:m.start()] + f"mult={units} m={units}" + lines[i][m.end():]
            path.write_text("".join(lines))
            return
    raise AssertionError("cp_prop's XM10 has no mult in its netlist")


def test_fit_matches_the_netlists():
    netlist_digest.check()


def test_copy_elsewhere_passes(copy, tmp_path):
    netlist_digest.check(folder=copy)
    # as another clone writes it: the schematic paths in the first lines differ
    moved = 0
    for path in copy.glob("*.spice"):
        text = path.read_text()
        new = re.sub(r"^\*\* sch_path: \S*/cells/", f"** sch_path: {tmp_path}/clone/cells/", text,
                     flags=re.M)
        moved += new != text
        path.write_text(new)
    assert moved == len(list(copy.glob("*.spice")))
    netlist_digest.check(folder=copy)


def test_changed_mirror_refused(copy):
    change_mirror(copy)
    with pytest.raises(netlist_digest.StaleFit, match=r"in cells cp_prop: "):
        netlist_digest.check(folder=copy)


def test_logic_bench_refuses(copy, tmp_path):
    change_mirror(copy)
    res = subprocess.run([sys.executable, str(BENCH), "--netlists", str(copy)],
                         capture_output=True, text=True, timeout=120, check=False)
    assert res.returncode != 0
    assert "cp_prop" in res.stderr
    assert not res.stdout.strip(), f"figures printed: {res.stdout}"
