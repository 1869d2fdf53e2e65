"""Decks of the whole loop: the top level spice/yelring_core.spice over its leaf cells.

A deck is made of the corner's header (from signoff, or the kit's library for runs outside it),
the leaf cells (their xschem netlists, or the behavioural stand-ins of spice/behavioural/ block by
block), the logic's co-simulation wrapper, the top level, and the pins' stimulus.
"""
import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ["bias", "osc", "vi", "cp_int", "cp_prop", "hold", "vcwin",
          "pfd", "div2", "divm", "div16", "cgate", "obuf"]
F_REF = 50e6
SOURCE_OHM = 200
CORNERS = {"tt": (1.80, 27), "ss": (1.71, 125), "ff": (1.89, -40), "sf": (1.80, 27), "fs": (1.80, 27)}


class SimError(RuntimeError):
    """ngspice failed or did not finish: no figure may be printed from such a run."""


def kit_header(process="tt", vdd=1.8, temp=27):
    """The models for a run outside signoff, laid out as signoff's own corner headers: resistors
    and capacitors high at ss, low at ff, typical elsewhere."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    rc = {"ss": ("high", "high"), "ff": ("low", "low")}.get(process, ("nom", "nom"))
    rescap = {"high": "res_high__cap_high", "low": "res_low__cap_low"}.get(rc[0],
                                                                         "res_typical__cap_typical")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{rc[0]}.spice",
             f".include {kit}/continuous/parameters_cap_{rc[1]}.spice"]
    lines += [f".include {kit}/continuous/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/{rescap}.spice",
              f".include {kit}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def split_cells(netlist_text):
    """{cell name: subckt text} of a netlist of leaf cells."""
    cells = {}
    for m in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n?", netlist_text, re.M | re.S | re.I):
        cells[m.group(1).lower()] = m.group(0)
    return cells


def cells_text(netlist_text, behavioural=()):
    """The thirteen leaf cells: transistors from the netlist, stand-ins for the named blocks."""
    cells = split_cells(netlist_text) if netlist_text else {}
    out = []
    for b in BLOCKS:
        if b in behavioural:
            out.append((ROOT / "spice/behavioural" / f"{b}.spice").read_text())
        elif b in cells:
            out.append(cells[b])
        else:
            raise SimError(f"cell {b}: no transistor netlist given and not behavioural")
    return "\n".join(out)


def mosfet_count(netlist_text, behavioural=()):
    """MOSFET instances of the transistor cells in a deck, and the same counting each m= as so many."""
    inst = mult = 0
    for name, text in split_cells(netlist_text).items():
        if name not in BLOCKS or name in behavioural:
            continue
        text = re.sub(r"\n\+", " ", text)
        for line in text.splitlines():
            if re.match(r"^x\S*\s.*sky130_fd_pr__[np]fet", line, re.I):
                inst += 1
                mm = re.search(r"\bm\s*=\s*([0-9.]+)", line, re.I)
                mult += int(float(mm.group(1))) if mm else 1
    return inst, mult


def bits(value, n=4):
    return [(value >> k) & 1 for k in range(n)]


def stimulus(m_div, t_reset=100e-9, band_override=None, gate_en=True, stby_n=True):
    """Pins of yelring_core: REF at 50 MHz, PCLK at 25 MHz, RST_N released at t_reset, and APB
    writes of BOVR and CTRL (M, gate enable, band override) once the register port is out of
    reset, about 0.25 us later. Every pin is driven through SOURCE_OHM with 50 ps edges."""
    ref_ns, pclk_ns, pclk_first_ns, edge_ns = 20.0, 40.0, 12.5, 0.05
    lines = ["vdd VDD 0 {vdd}"]

    def pin(name, source):
        lines.append(f"v{name.lower()} {name}_SRC 0 {source}")
        lines.append(f"r{name.lower()} {name}_SRC {name} {SOURCE_OHM}")

    pin("REF", f"pulse(0 {{vdd}} 5n {edge_ns}n {edge_ns}n {ref_ns / 2 - edge_ns}n {ref_ns}n)")
    pin("PCLK", f"pulse(0 {{vdd}} {pclk_first_ns}n {edge_ns}n {edge_ns}n "
                f"{pclk_ns / 2 - edge_ns}n {pclk_ns}n)")
    pin("RST_N", f"pwl(0 0 {t_reset * 1e9:.4f}n 0 {t_reset * 1e9 + edge_ns:.4f}n {{vdd}})")
    pin("STBY_N", "{vdd}" if stby_n else "0")

    # register writes on PCLK's falling edges, from the second rising edge after the release
    writes = []
    if band_override is not None:
        writes.append((1, band_override))
    writes.append((0, m_div | (0x10 if gate_en else 0) | (0x20 if band_override is not None else 0)))
    rise = pclk_first_ns + pclk_ns * math.ceil((t_reset * 1e9 - pclk_first_ns) / pclk_ns)
    t = rise + pclk_ns + pclk_ns / 2
    changes = {name: [] for name in ["PSEL", "PENABLE", "PWRITE"] +
               [f"PADDR{k}" for k in range(3)] + [f"PWDATA{k}" for k in range(8)]}
    for addr, data in writes:
        for name, value in [("PSEL", 1), ("PENABLE", 0), ("PWRITE", 1)] + \
                [(f"PADDR{k}", (addr >> k) & 1) for k in range(3)] + \
                [(f"PWDATA{k}", (data >> k) & 1) for k in range(8)]:
            changes[name].append((t, value))
        changes["PENABLE"].append((t + pclk_ns, 1))
        t += 2 * pclk_ns
    for name in ("PSEL", "PENABLE", "PWRITE"):
        changes[name].append((t, 0))
    for name, steps in changes.items():
        points, level = ["0 0"], 0
        for when, value in steps:
            if value != level:
                points.append(f"{when:.4f}n {'{vdd}' if level else '0'} "
                              f"{when + edge_ns:.4f}n {'{vdd}' if value else '0'}")
                level = value
        pin(name, f"pwl({' '.join(points)})" if len(points) > 1 else "0")

    pins = ("REF RST_N STBY_N PCLK PSEL PENABLE PWRITE PADDR0 PADDR1 PADDR2 "
            + " ".join(f"PWDATA{k}" for k in range(8)) + " "
            + " ".join(f"PRDATA{k}" for k in range(8)) + " CLKOUT LOCK LOR FAIL")
    lines.append(f"xcore VDD 0 {pins} yelring_core")
    lines.append("cload CLKOUT 0 100f")
    return "\n".join(lines)


def ctrl_text():
    """The logic's wrapper, included by its absolute path (it finds its library relative to itself)."""
    if not (ROOT / "build/rtl/yelring_ctrl_model.spice").exists():
        raise SimError("build/rtl/yelring_ctrl_model.spice is missing: run 'make rtl' first")
    return f".include {ROOT / 'spice/yelring_ctrl.spice'}"


# the start-up file signoff gives its own runs; runs outside it get the same one
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def run_ngspice(deck_path, log_path, timeout_s):
    """Run one ngspice in batch mode, one thread; SimError on a failure or a time-out."""
    init = Path(deck_path).parent / ".spiceinit"
    if "SIGNOFF_DIR" not in os.environ and not init.exists():
        init.write_text("\n".join(SPICEINIT) + "\n")
    t0 = time.time()
    try:
        with open(log_path, "w") as log:
            p = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=deck_path.parent,
                               stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    except subprocess.TimeoutExpired:
        raise SimError(f"{deck_path.name}: ngspice ran over {timeout_s} s")
    wall = time.time() - t0
    text = Path(log_path).read_text(errors="replace")
    if "SIGNOFF_DIR" not in os.environ and "Compatibility modes selected: hs a" not in text:
        raise SimError(f"{deck_path.name}: ngspice ran without the kit's compatibility mode")
    if p.returncode != 0 or re.search(r"simulation\(s\) aborted|Timestep too small|"
                                      r"no such (vector|function)|Error on line|"
                                      r"could not find a valid modelname|failed to load|Cannot open shared library", text, re.I):
        tail = "\n".join(text.splitlines()[-15:])
        raise SimError(f"{deck_path.name}: ngspice failed (exit {p.returncode}):\n{tail}")
    return wall


# drawn cells are simulated from their extraction, as the sign-off does (make extracted)
DRAWN = ("osc",)


def netlist_path(block):
    if block in DRAWN:
        path = ROOT / "build/extracted" / f"{block}.spice"
        if not path.exists():
            raise SimError(f"no extraction of the drawn cell {block}: run make extracted")
        return path
    return ROOT / "build/netlist" / f"{block}.spice"


class Sim:
    """ngspice runs at one corner, each deck in its own file under `work`.

    Under signoff the corner's header and the leaf cells come from $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST and runs go to $SIGNOFF_DIR; outside it the kit's library for the corner and
    the netlists of build/netlist/.
    """

    def __init__(self, work, header, netlist, vdd, temp, corner):
        self.work = Path(work)
        self.work.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist = header, netlist
        self.vdd, self.temp, self.corner = vdd, temp, corner
        self.wall = 0.0

    @classmethod
    def from_env(cls, out="build/sim", corner="tt", vdd=None, temp=None):
        env = os.environ
        if "SIGNOFF_DIR" in env:
            return cls(env["SIGNOFF_DIR"], Path(env["SIGNOFF_HEADER"]).read_text(),
                       Path(env["SIGNOFF_NETLIST"]).read_text(),
                       float(env.get("SIGNOFF_VDD", "1.8")), float(env.get("SIGNOFF_TEMP", "27")),
                       env.get("SIGNOFF_CORNER", "tt"))
        vdd = CORNERS[corner][0] if vdd is None else vdd
        temp = CORNERS[corner][1] if temp is None else temp
        netlist = "\n".join(netlist_path(b).read_text() for b in BLOCKS if netlist_path(b).exists())
        work = Path(out)
        work = work if work.is_absolute() else ROOT / work
        return cls(work, kit_header(corner, vdd, temp), netlist, vdd, temp, corner)

    def cells(self, names):
        found = split_cells(self.netlist)
        missing = [n for n in names if n not in found]
        if missing:
            raise SimError(f"no netlist for cells {missing}")
        return "\n".join(found[n] for n in names)

    def run(self, name, cells, body, timeout=900):
        """Runs the deck `name` (header, the named cells, body); returns its log's text."""
        deck = self.work / f"{name}.sp"
        deck.write_text(f"* {name}\n{self.header}\n{self.cells(cells)}\n{body}\n.end\n")
        self.wall += run_ngspice(deck, self.work / f"{name}.log", timeout)
        return (self.work / f"{name}.log").read_text(errors="replace")


def figures(log_text, names=None):
    """{name: value} of the 'name = number' lines of a log; SimError if a named one is missing."""
    out = {}
    for line in log_text.splitlines():
        m = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    missing = [n for n in (names or []) if n not in out]
    if missing:
        raise SimError(f"figures missing from the log: {missing}")
    return out


def which(tool):
    if shutil.which(tool) is None:
        raise SimError(f"{tool} is not on PATH")
