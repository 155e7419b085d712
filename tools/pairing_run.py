#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pairing_run.py           run a deck at a process and passive pairing
# ---------------------------------------------------------------------------
"""Run a plain ngspice deck outside signoff at any pairing of transistor
process and resistor and capacitor corners, for example ff with passives
high, which the locked corners never combine."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import trimmed
from netlist import NetlistError, kit_cells

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "weyro.toml"

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "high", "low")
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes",
               "models_resistors", "models_capacitors")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*"
                    r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|"
                   r"could not find a valid modelname|unknown subckt|"
                   r"no such vector|measure .* failed", re.IGNORECASE)


class PairingError(Exception):
    pass


# ---------------------------------------------------------------------------
# header and netlist
# ---------------------------------------------------------------------------

def header(pdk_root, process, res, cap, vdd, temp, seed=None,
           options="reltol=1e-4", cells="cells.spice"):
    """Model files, seed, temperature and supply of one pairing. A seed (1
    or more) draws one mismatch sample, as signoff's samples do. A bench
    that includes its own netlist takes cells=None."""
    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise PairingError(f"a mismatch seed is a whole number of 1 or more, not {seed!r}")
    if process not in PROCESSES:
        raise PairingError(f"unknown process '{process}'")
    for name, value in (("res", res), ("cap", cap)):
        if value not in PASSIVES:
            raise PairingError(f"unknown {name} corner '{value}'")

    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    continuous = combined / "continuous"
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines = [
        f"* run at {process}, {vdd} V, {temp} C, res {res}, cap {cap}",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res}.spice",
        f".include {continuous}/parameters_cap_{cap}.spice",
    ]
    lines += [f".include {continuous}/{name}.spice" for name in MODEL_FILES]
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
        f".option seed={seed or 1} {options}".rstrip(),
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if cells:
        lines.append(f".include {cells}")
    return "\n".join(lines) + "\n"


def library_cells(config=CONFIG):
    """Listed cells, the schematic pattern, and the cells that are drawn
    with their layouts."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    library = settings.get("library", {})
    drawn = {cell["name"]: cell["layout"] for cell in settings.get("cell", []) if cell.get("layout")}
    return library.get("cells", []), library.get("schematic", "cells/{cell}.spice"), drawn


def bench_cells(name, config=CONFIG):
    """The cells that a command bench of the configuration lists."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    for bench in settings.get("bench", []):
        if bench.get("name") == name:
            if not bench.get("cell"):
                raise PairingError(f"bench {name} lists no cells in {config}")
            return list(bench["cell"])
    raise PairingError(f"{config} has no bench {name}")


def cell_text(cells, pattern, drawn=(), root=ROOT):
    """Netlists of the cells, a drawn cell's from its extraction
    (signoff extract writes build/extracted/CELL.spice). drawn may map a
    cell to its layout, which must then be no newer than the extraction."""
    parts = []
    for cell in cells:
        if cell in drawn:
            path = root / "build" / "extracted" / f"{cell}.spice"
            if not path.is_file():
                raise PairingError(f"cell '{cell}' is drawn but {path} does not exist; "
                                   f"run signoff extract first")
            layout = root / drawn[cell] if isinstance(drawn, dict) else None
            if layout and layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
                raise PairingError(f"{path} is older than {layout}; run signoff extract again")
        else:
            path = root / pattern.format(cell=cell)
            if not path.is_file():
                raise PairingError(f"cell '{cell}' has no netlist at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)


def absolute_include(line, root=ROOT):
    """A deck's .include of a project file, made absolute for a run folder."""
    match = INCLUDE.match(line)
    if not match or Path(match.group(2)).is_absolute():
        return line
    return match.group(1) + str(root / match.group(2))


def included_files(deck_text, root=ROOT):
    """The project files that a deck includes."""
    return [Path(absolute_include(line, root).split()[1])
            for line in deck_text.splitlines() if INCLUDE.match(line)]


def compose(deck_text, head, vdd):
    # Title line first, then the header, and vdd again at the end so that a
    # deck's own default cannot win.
    lines = deck_text.splitlines()
    if not lines:
        raise PairingError("deck is empty")
    body = [absolute_include(line) for line in lines[1:]
            if not line.strip().lower().startswith(".lib")
            and line.strip().lower() != ".end"]
    return "\n".join([lines[0], head.rstrip()] + body
                     + [f".param vdd={vdd}", ".end"]) + "\n"


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------

def figures(log_text):
    found = []
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def errors(log_text):
    return [line.strip() for line in log_text.splitlines() if ERROR.search(line)]


def kit_root():
    """$PDK_ROOT, which must hold sky130A."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "sky130A").is_dir():
        raise PairingError("PDK_ROOT is not set or holds no sky130A")
    return pdk_root


def command_inputs(bench, netlist, folder):
    """The cells' text and the run folder of a command bench, from its
    options or from signoff's $SIGNOFF_NETLIST and $SIGNOFF_DIR."""
    if not netlist or not folder:
        raise PairingError(f"SIGNOFF_NETLIST and SIGNOFF_DIR are not set; run the bench with "
                           f"signoff sim signoff/weyro.toml {bench}, or give --netlist and --folder")
    return Path(netlist).read_text(), Path(folder).resolve()


def run(deck, process, res, cap, vdd, temp, cells=None, timeout=1800,
        netlist=None, folder=None, seed=None):
    """Run deck at one pairing and return its figures. netlist, the text of
    the cells, replaces the listed cells; folder replaces the run folder
    under build/pairings; seed draws one mismatch sample."""
    pdk_root = kit_root()
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise PairingError("ngspice is not on the PATH")
    deck = Path(deck)
    if not deck.is_file():
        raise PairingError(f"deck {deck} does not exist")

    listed, pattern, drawn = library_cells()
    deck_text = deck.read_text()
    text = compose(deck_text, header(pdk_root, process, res, cap, vdd, temp, seed), vdd)
    if folder is None:
        sample = "" if seed is None else f"_seed{seed}"
        folder = (ROOT / "build" / "pairings" / deck.stem
                  / f"{process}_res{res}_cap{cap}_{vdd:g}V_{temp:g}C{sample}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = cell_text(cells or listed, pattern, drawn)
    sources = [netlist, deck_text]
    sources += [path.read_text() for path in included_files(deck_text) if path.is_file()]
    (folder / "cells.spice").write_text(netlist + "\n" + kit_cells(sources))
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    try:
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder,
                                env=dict(os.environ, OMP_NUM_THREADS="1"),
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PairingError(f"ngspice ran longer than {timeout} s in {folder}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    problems = errors(log)
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise PairingError(f"ngspice failed in {folder}: {detail}")
    return figures(log)


# ---------------------------------------------------------------------------
# trimmed bench
# ---------------------------------------------------------------------------

def run_trimmed(process, res, cap, vdd, temp, folder, netlist, jobs=1, timeout=1800, seed=None,
                plates=True):
    """Run tools/trimmed.py at one pairing with the given cells' text, as
    signoff would run it, and return its figures. jobs sets the bench's own
    parallel runs; seed draws one mismatch sample, kept by every run of the
    bench; plates False leaves out the runs from each charge of the off
    plates."""
    pdk_root = kit_root()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(pdk_root, process, res, cap, vdd, temp, seed, cells=None))
    (folder / "cells.spice").write_text(netlist)
    environment = dict(os.environ, OMP_NUM_THREADS="1",
                       SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_CORNER=f"{process}_res{res}_cap{cap}",
                       SIGNOFF_PROCESS=process, SIGNOFF_RES=res, SIGNOFF_CAP=cap,
                       SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp),
                       SIGNOFF_SEED="" if seed is None else str(seed))
    command = [sys.executable, str(ROOT / "tools" / "trimmed.py"), "--jobs", str(jobs),
               "--timeout", str(timeout)] + ([] if plates else ["--no-plates"])

    # three probes, seven bisection steps and six conditions at most
    whole = timeout * 16
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True,
                                text=True, timeout=whole)
    except subprocess.TimeoutExpired:
        raise PairingError(f"the trimmed bench ran longer than {whole} s in {folder}")
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or [f"exit status {result.returncode}"])[-1]
        raise PairingError(f"the trimmed bench failed in {folder}: {last}")
    return figures(result.stdout)


def trimmed_figures(found):
    """The trimmed bench's figures by name, with drift by temperature and
    supply deviation by supply, in the order that the bench runs them."""
    values = {}
    for name, value in found:
        values.setdefault(name, []).append(value)
    counts = {"coarse": 1, "code": 1, "freq_error_pct": 1, "half_step_pct": 1,
              "drift_pct": len(trimmed.TEMPERATURES), "supply_dev_pct": len(trimmed.SUPPLIES)}
    for name, count in counts.items():
        if len(values.get(name, [])) != count:
            raise PairingError(f"the trimmed bench printed {name} {len(values.get(name, []))} "
                               f"times, expected {count}")
    return {"coarse": int(values["coarse"][0]), "code": int(values["code"][0]),
            "freq_error_pct": values["freq_error_pct"][0],
            "half_step_pct": values["half_step_pct"][0],
            "drift_pct": dict(zip(trimmed.TEMPERATURES, values["drift_pct"])),
            "supply_dev_pct": dict(zip(trimmed.SUPPLIES, values["supply_dev_pct"]))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--process", default="tt", choices=PROCESSES)
    parser.add_argument("--res", default="nom", choices=PASSIVES)
    parser.add_argument("--cap", default="nom", choices=PASSIVES)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--cells", nargs="*", help="default: the cells of signoff/weyro.toml")
    args = parser.parse_args(argv)

    try:
        found = run(args.deck, args.process, args.res, args.cap, args.vdd,
                    args.temp, args.cells)
    except (PairingError, NetlistError, OSError) as problem:
        print(f"pairing_run: {problem}", file=sys.stderr)
        return 1
    if not found:
        print("pairing_run: the deck printed no figures", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
