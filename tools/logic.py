#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py                   trim search and spread benches on Icarus
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
DESIGN = (Path("rtl/trim_search.sv"), Path("rtl/spread.sv"), Path("rtl/weyro_ctrl.sv"))


class LogicError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    top:    str
    source: Path
    figure: str
    phases: tuple = ()

    @property
    def marker(self):
        return f"{self.top}: end"


PHASES = tuple(f"{run} {phase}"
               for run in ("reduced", "production")
               for phase in ("reset_seen", "done_first",
                             "reset_in_fastest_search", "done_after_fastest_restart",
                             "reset_in_middle_search", "done_after_middle_restart",
                             "reset_in_slowest_search", "done_after_slowest_restart",
                             "done_after_second_start", "spread_running",
                             "reset_in_sweep", "spread_after_reset"))

# Each entry's figure is the sum over its benches, and every bench's log
# must parse on its own.
BENCHES = {
    "bench": (Bench("tb_trim_search", Path("tests/rtl/tb_trim_search.sv"), "failures"),
              Bench("tb_spread", Path("tests/rtl/tb_spread.sv"), "failures")),
    "reset": (Bench("tb_trim_reset", Path("tests/rtl/tb_trim_reset.sv"), "unknown_outputs", PHASES),),
}


def arguments():
    parser = argparse.ArgumentParser(description="weyro logic benches or reset test on Icarus")
    parser.add_argument("bench", choices=sorted(BENCHES))
    return parser.parse_args()


# ---------------------------------------------------------------------------
# Log
# ---------------------------------------------------------------------------

def parse_log(text, bench):
    """Return the bench's figure from a simulation log.

    The log must hold the end marker once, the figure line once and every
    phase marker. A reset test with a failed check returns no figure, since
    its count of unknowns no longer covers the run it was meant to.
    """
    lines = [line.strip() for line in text.splitlines()]

    markers = lines.count(bench.marker)
    if markers != 1:
        raise LogicError(f"{bench.top} log holds its end marker {markers} times, expected 1")

    candidates = [line for line in lines if re.match(rf"{bench.figure}\b", line)]
    if len(candidates) != 1:
        raise LogicError(f"{bench.top} log holds {len(candidates)} '{bench.figure}' lines, expected 1")
    match = re.fullmatch(rf"{bench.figure} = (\d+)", candidates[0])
    if not match:
        raise LogicError(f"{bench.top} figure line is garbled: {candidates[0]!r}")

    missing = [phase for phase in bench.phases if f"phase {phase}" not in lines]
    if missing:
        raise LogicError(f"{bench.top} never reached {', '.join(missing)}")

    if bench.phases:
        failed = [line for line in lines if line.startswith("FAIL")]
        if failed:
            raise LogicError(f"{bench.top} failed {len(failed)} checks: " + "; ".join(failed))

    return int(match.group(1))


def total(benches, logs):
    """Sum one figure over several benches, from each bench's own log."""
    figures = {bench.figure for bench in benches}
    if len(figures) != 1:
        raise LogicError(f"benches give different figures: {', '.join(sorted(figures))}")
    missing = [bench.top for bench in benches if bench.top not in logs]
    if missing:
        raise LogicError(f"no log from {', '.join(missing)}")
    return sum(parse_log(logs[bench.top], bench) for bench in benches)


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} not found on PATH; the benches need Icarus Verilog (iverilog and vvp)")
    return path


def last_lines(text, count=5):
    return " | ".join(line.strip() for line in text.strip().splitlines()[-count:])


def run(bench, folder):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{bench.top}.vvp"
    image.unlink(missing_ok=True)

    sources = [ROOT / bench.source] + [ROOT / path for path in DESIGN]
    for path in sources:
        if not path.is_file():
            raise LogicError(f"{path}: no such file")

    compiled = subprocess.run([iverilog, "-g2012", "-Wall", "-s", bench.top, "-o", str(image)]
                              + [str(path) for path in sources],
                              capture_output=True, text=True)
    (folder / f"{bench.top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed on {bench.source} (exit code {compiled.returncode}): "
                         f"{last_lines(compiled.stderr or compiled.stdout)}")

    result = subprocess.run([vvp, "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log = folder / f"{bench.top}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        how = (f"killed by signal {-result.returncode}" if result.returncode < 0
               else f"exit code {result.returncode}")
        raise LogicError(f"vvp {bench.top} stopped ({how}): {last_lines(result.stdout + result.stderr)}, "
                         f"see {log}")

    try:
        figure = parse_log(result.stdout, bench)
    except LogicError as error:
        raise LogicError(f"{error}, see {log}") from None
    return figure, result.stdout, log


def main():
    options = arguments()
    benches = BENCHES[options.bench]
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()

    logs = {}
    for bench in benches:
        figure, text, log = run(bench, folder)
        for line in text.splitlines():
            if "FAIL" in line:
                print(line, file=sys.stderr)
        print(f"{bench.top}: {bench.figure} = {figure}, log in {log}", file=sys.stderr)
        logs[bench.top] = text
    print(f"{benches[0].figure} = {total(benches, logs)}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
