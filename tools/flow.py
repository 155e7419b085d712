#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py                  weyro_ctrl through the flow, timed
# ---------------------------------------------------------------------------

import math
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "flow" / "config.mk"
SDC     = ROOT / "flow" / "constraint.sdc"
TIMING  = ROOT / "flow" / "timing.tcl"
TOOLS   = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")

FLOW_LIMIT_S   = 900
TOOL_LIMIT_S   = 300

CHECKS    = {"max": "setup", "min": "hold"}
SLACK     = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"violation type: \S.*")
SOURCES   = re.compile(r"\s+srcs:.*")
BOX       = re.compile(r"\s+bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+")


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

def environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")

    # Yosys's abc hangs under a long TMPDIR.
    return dict(os.environ, TMPDIR="/tmp")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / name, ignore_errors=True)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, limit, **options):
    """Run a command with its output in log, failing on an error or time-out.

    The command gets its own process group, so a time-out also ends the tools
    that make has started.
    """
    with open(log, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   start_new_session=True, **options)
        try:
            status = process.wait(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran past its limit of {limit} s, see {log}") from None
    if status != 0:
        raise FlowError(f"{command[0]} failed with exit code {status}, see {log}")


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def make_command(folder, *targets):
    return ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}", *targets]


def flow_variables(folder, env):
    names = ("RESULTS_DIR", "REPORTS_DIR") + tuple(f"{corner.upper()}_LIB_FILES" for corner in CORNERS)
    command = make_command(folder, "-s", *(f"print-{name}" for name in names))
    try:
        result = subprocess.run(command, cwd=folder, env=env, capture_output=True, text=True,
                                timeout=TOOL_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"make print ran past its limit of {TOOL_LIMIT_S} s") from None
    if result.returncode != 0:
        raise FlowError(f"make cannot read {CONFIG}: {result.stderr.strip()}")

    values = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise FlowError(f"{CONFIG} gives no {', '.join(missing)}")
    return {name: values[name].strip() for name in names}


def run_flow(folder, env):
    run(make_command(folder), folder / "flow.log", FLOW_LIMIT_S, cwd=folder, env=env)


# ---------------------------------------------------------------------------
# Route violations
# ---------------------------------------------------------------------------

def route_violations(report):
    """Count the violations in the detailed router's DRC report.

    A clean route leaves the report empty, so only a missing report fails.
    """
    report = Path(report)
    if not report.is_file():
        raise FlowError(f"{report}: no DRC report from detailed routing")

    count = 0
    expected = VIOLATION
    for number, line in enumerate(report.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if not expected.fullmatch(line):
            raise FlowError(f"{report}:{number}: unexpected line {line.strip()!r}")
        if expected is VIOLATION:
            count += 1
        expected = {VIOLATION: SOURCES, SOURCES: BOX, BOX: VIOLATION}[expected]
    if expected is not VIOLATION:
        raise FlowError(f"{report}: the last violation is cut short")
    return count


# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

def worst_slacks(text, source):
    """Read the worst setup and hold slack (ns) from a timing log."""
    found = {}
    for kind, value in SLACK.findall(text):
        check = CHECKS[kind]
        if check in found:
            raise FlowError(f"{source}: worst {check} slack is reported twice")
        try:
            found[check] = float(value)
        except ValueError:
            raise FlowError(f"{source}: worst {check} slack {value!r} is not a number") from None
        if not math.isfinite(found[check]):
            raise FlowError(f"{source}: worst {check} slack is {value}, so no path was timed")
    for check in CHECKS.values():
        if check not in found:
            raise FlowError(f"{source}: no worst {check} slack")
    return found["setup"], found["hold"]


def time_corner(folder, env, variables, corner):
    results = Path(variables["RESULTS_DIR"])
    libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
    if len(libraries) != 1:
        raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, expected 1")

    design, parasitics = results / "6_final.odb", results / "6_final.spef"
    for path in (design, parasitics, Path(libraries[0])):
        if not path.is_file():
            raise FlowError(f"{path}: no such file")

    corner_env = dict(env, FLOW_ODB=str(design), FLOW_SPEF=str(parasitics),
                      FLOW_SDC=str(SDC), FLOW_LIB=libraries[0])
    log = folder / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
        log, TOOL_LIMIT_S, cwd=folder, env=corner_env)
    return worst_slacks(log.read_text(), log)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    try:
        env = environment()
        folder = work_folder()
        variables = flow_variables(folder, env)
        run_flow(folder, env)
        violations = route_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt")
        slacks = {corner: time_corner(folder, env, variables, corner) for corner in CORNERS}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
