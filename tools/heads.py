#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# heads.py                 trimmed drift with three res_high_po head models
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pairing_run
import trimmed
from netlist import NetlistError, kit_file

KIT_RESISTORS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
HIGH_PO       = "sky130_fd_pr__res_high_po"
GENERIC_PO    = "sky130_fd_pr__res_generic_po"
VARIANTS      = ("kit", "body", "commented")
COPIES        = {"body": "res_high_po_body_heads", "commented": "res_high_po_commented_heads"}
COEFFICIENT   = ("tc1", "tc2", "tnom")
LEGS          = (("rh", "VH"), ("rl", "VL"))
LEG_CURRENT   = 5e-6
NUMBER        = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HeadsError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit model and its copies
# ---------------------------------------------------------------------------

def subckt(text, name, where="the kit's resistor models"):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}[ \t]*$", text)
    if not match:
        raise HeadsError(f"{where} hold no subcircuit {name}")
    return match.group(0)


def model_card(text, name):
    """A .model card with its continuation lines, as (start, end) in text."""
    match = re.search(rf"(?im)^\.model\s+{re.escape(name)}\s.*$(\n\+.*$)*", text)
    if not match:
        raise HeadsError(f"no .model {name} in the copied subcircuit")
    return match.start(), match.end()


def head_and_body(copy):
    """The model names of the head and body elements, and the head's inner
    node, from the element lines rhead and rbody."""
    found = {}
    for element in ("rhead", "rbody"):
        match = re.search(rf"(?im)^{element}\s+(\S+)\s+(\S+)\s+(\S+)", copy)
        if not match:
            raise HeadsError(f"no element {element} in the kit's {HIGH_PO}")
        found[element] = match.groups()
    first_port = re.match(r"(?i)\.subckt\s+\S+\s+(\S+)", copy).group(1)
    if found["rhead"][0].lower() != first_port.lower():
        raise HeadsError(f"the head of {HIGH_PO} does not start at its first port {first_port}")
    return found["rhead"][2], found["rbody"][2], found["rhead"][1]


def body_coefficient(copy, body_model):
    start, end = model_card(copy, body_model)
    card = copy[start:end]
    values = {}
    for key in COEFFICIENT:
        match = re.search(rf"(?i)\b{key}\s*=\s*(\{{[^}}]*\}}|\S+)", card)
        if not match:
            raise HeadsError(f"the body model {body_model} has no {key}")
        values[key] = match.group(1)
    return values


def commented_coefficient(copy, head_model):
    """tc1, tc2 and tnom from the kit's commented-out card of the head model
    (a line '* model NAME ...' and its '* + ...' continuation lines)."""
    match = re.search(rf"(?im)^\*\s*model\s+{re.escape(head_model)}\s.*$((?:\n\*\s*\+.*$)*)", copy)
    if not match:
        raise HeadsError(f"the kit's {HIGH_PO} holds no commented card of {head_model}")
    values = {}
    for key in COEFFICIENT:
        found = re.findall(rf"(?i)\b{key}\s*=\s*({NUMBER})(?=\s|$)", match.group(0))
        if len(found) != 1:
            raise HeadsError(f"the commented card of {head_model} gives {key} {len(found)} times, "
                             f"expected once")
        values[key] = found[0]
    return values


def head_copy(kit_text, variant):
    """The kit's res_high_po renamed for the variant, its head model given
    the body's coefficient or the kit's commented head coefficient, and the
    coefficient as written."""
    if variant not in COPIES:
        raise HeadsError(f"variant {variant} takes no copy of {HIGH_PO}")
    copy = subckt(kit_text, HIGH_PO)
    head_model, body_model, _ = head_and_body(copy)
    if variant == "body":
        values = body_coefficient(copy, body_model)
    else:
        values = commented_coefficient(copy, head_model)

    start, end = model_card(copy, head_model)
    if re.search(r"(?i)\btc[12]\s*=", copy[start:end]):
        raise HeadsError(f"the head model {head_model} already has a temperature coefficient")
    added = " ".join(f"{key} = {values[key]}" for key in COEFFICIENT)
    copy = copy[:end] + "\n+ " + added + copy[end:]

    copy = re.sub(rf"(?im)^(\.subckt|\.ends)(\s+){re.escape(HIGH_PO)}\b", rf"\1\2{COPIES[variant]}", copy)
    return f"* {HIGH_PO} of the kit with {added} on its head\n{copy}\n", values


def variant_netlist(netlist, variant, kit_text):
    """The netlist for one variant, the number of res_high_po instances and
    the coefficient given to their heads. The kit variant is the netlist as
    given."""
    pattern = re.compile(rf"(?im)^(x\S*\s.*\s){re.escape(HIGH_PO)}(?=\s|$)")
    if variant == "kit":
        count = len(pattern.findall(netlist))
        if count == 0:
            raise HeadsError(f"the netlist holds no {HIGH_PO}")
        return netlist, count, {}
    copy, values = head_copy(kit_text, variant)
    text, count = pattern.subn(rf"\g<1>{COPIES[variant]}", netlist)
    if count == 0:
        raise HeadsError(f"the netlist holds no {HIGH_PO}")
    return text.rstrip() + "\n\n" + copy, count, values


# ---------------------------------------------------------------------------
# Head share of the threshold legs
# ---------------------------------------------------------------------------

def resistors(cell_text):
    """Poly resistors of a cell: name, its two ends, model and the line."""
    found = []
    for line in cell_text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        models = [index for index, word in enumerate(words) if word in (HIGH_PO, GENERIC_PO)]
        if models:
            found.append((words[0], words[1], words[2], words[models[0]], line))
    return found


def leg(cell_text, start, end="VSS"):
    """The resistors in series from start to end, in order."""
    left = resistors(cell_text)
    chain, node = [], start
    while node != end:
        touching = [one for one in left if node in one[1:3]]
        if len(touching) != 1:
            raise HeadsError(f"node {node} of the leg from {start} touches {len(touching)} "
                             f"unvisited resistors, expected 1")
        one = touching[0]
        left.remove(one)
        chain.append(one)
        node = one[2] if one[1] == node else one[1]
    return chain


def share_deck(head, cell_text, inner):
    lines = ["* head share of the threshold legs", head.rstrip()]
    probes = []
    for name, start in LEGS:
        lines.append(f"i{name} 0 {start} {LEG_CURRENT:g}")
        for instance, first, _, model, line in leg(cell_text, start):
            lines.append(re.sub(r"(?<=\s)VSS(?=\s|$)", "0", line))
            probes.append(f"v({first})")
            if model == HIGH_PO:
                probes.append(f"v({instance}.{inner})")
    lines += [".control", "op", *(f"print {probe}" for probe in dict.fromkeys(probes)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def head_share(voltages, cell_text, inner):
    """Share of each leg's resistance that lies in res_high_po heads, from
    the op voltages keyed by lower-case node name."""
    shares = {}
    for name, start in LEGS:
        total_heads = 0.0
        for instance, first, _, model, _ in leg(cell_text, start):
            if model == HIGH_PO:
                total_heads += voltages[first.lower()] - voltages[f"{instance}.{inner}".lower()]
        total = voltages[start.lower()]
        if not total > 0:
            raise HeadsError(f"leg {name} reads {total} V")
        shares[name] = (100 * total_heads / total, total / LEG_CURRENT)
    return shares


def run_share(folder, cell_text, inner, process, passives):
    folder.mkdir(parents=True, exist_ok=True)
    head = pairing_run.header(pairing_run.kit_root(), process, passives, passives, trimmed.TRIM_VDD,
                              trimmed.TRIM_TEMP, cells=None)
    (folder / "share.sp").write_text(share_deck(head, cell_text, inner))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise HeadsError("ngspice is not on the PATH")
    result = subprocess.run([ngspice, "-b", "share.sp"], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "share.log").write_text(log)
    if result.returncode != 0 or pairing_run.errors(log):
        raise HeadsError(f"the share run failed, see {folder / 'share.log'}")
    voltages = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            voltages[match.group(1).lower()] = float(match.group(2))
    try:
        return head_share(voltages, cell_text, inner)
    except KeyError as missing:
        raise HeadsError(f"the share run printed no {missing}, see {folder / 'share.log'}") from None


# ---------------------------------------------------------------------------
# Drift figures
# ---------------------------------------------------------------------------

def worst_drift(drift):
    """The drift of largest magnitude, with its sign."""
    if not drift:
        raise HeadsError("no drift to judge")
    return max(drift.values(), key=abs)


def temperature_label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}c"


def drift_figures(variant, drift):
    found = [(f"{variant}_drift_pct_{temperature_label(temp)}", value) for temp, value in drift.items()]
    found.append((f"{variant}_drift_pct", worst_drift(drift)))
    return found


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(description="Trimmed drift with the kit's res_high_po (kit), with "
                                                 "its heads given the body's coefficient (body), and "
                                                 "with the kit's commented head coefficient (commented).")
    parser.add_argument("--process", default="tt", choices=pairing_run.PROCESSES)
    parser.add_argument("--passives", default="nom", choices=pairing_run.PASSIVES,
                        help="resistor and capacitor corner, moved together")
    parser.add_argument("--jobs", type=int, default=3, help="trimmed benches at a time")
    parser.add_argument("--netlist", help="the cells with the drawn core extracted "
                                          "(default: $SIGNOFF_NETLIST, or with --folder alone "
                                          "the project's cells and build/extracted)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(argv)
    if options.jobs < 1:
        parser.error("--jobs takes 1 or more")
    return options


def product_netlist(options):
    if options.netlist:
        return Path(options.netlist).read_text()
    if os.environ.get("SIGNOFF_NETLIST"):
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if options.folder:
        _, pattern, drawn = pairing_run.library_cells()
        return pairing_run.cell_text(pairing_run.bench_cells("trimmed"), pattern, drawn)
    raise HeadsError("SIGNOFF_NETLIST and SIGNOFF_DIR are not set; run the bench with "
                     "signoff sim signoff/weyro.toml heads, or give --folder")


def main(argv=None):
    options = arguments(argv)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise HeadsError("SIGNOFF_DIR is not set; run the bench with signoff sim "
                         "signoff/weyro.toml heads, or give --folder")
    folder = Path(folder).resolve()
    product = product_netlist(options)
    kit_text = kit_file(KIT_RESISTORS).read_text()

    # every copy is built before the first run, so a kit without the comment fails at once
    netlists = {}
    for variant in VARIANTS:
        netlists[variant], count, values = variant_netlist(product, variant, kit_text)
        written = ", ".join(f"{key} {value}" for key, value in values.items()) or "the kit's models"
        print(f"{variant}: {count} res_high_po instances, {written}", file=sys.stderr)

    # head share of each leg
    _, _, inner = head_and_body(subckt(kit_text, HIGH_PO))
    thresholds = subckt(product, "thresholds", "the netlist")
    shares = run_share(folder / "share", thresholds, inner, options.process, options.passives)
    for name, (share, ohms) in shares.items():
        print(f"{name}_kohm = {ohms / 1e3:.2f}")
        print(f"{name}_head_share_pct = {share:.2f}")

    # trimmed bench of each variant, without the off plates' charge runs:
    # the heads rows judge drift, and the trimmed bench makes those runs
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {variant: pool.submit(pairing_run.run_trimmed, options.process, options.passives,
                                        options.passives, trimmed.TRIM_VDD, trimmed.TRIM_TEMP,
                                        folder / variant, text, plates=False)
                   for variant, text in netlists.items()}
    results, failures = {}, []
    for variant, future in futures.items():
        try:
            results[variant] = pairing_run.trimmed_figures(future.result())
        except pairing_run.PairingError as problem:
            failures.append(f"{variant}: {problem}")
    if failures:
        raise HeadsError("; ".join(failures))

    # table
    print(f"{options.process} with passives {options.passives}", file=sys.stderr)
    for variant, figures in results.items():
        print(f"{variant:>9}: range {figures['coarse']} code {figures['code']}, "
              f"freq_error_pct {figures['freq_error_pct']:+.4f}", file=sys.stderr)
    print(f"{'temp_c':>8}" + "".join(f"  {variant + '_drift_pct':>21}" for variant in VARIANTS),
          file=sys.stderr)
    for temp in trimmed.TEMPERATURES:
        print(f"{temp:>8g}" + "".join(f"  {results[variant]['drift_pct'][temp]:>+21.3f}"
                                      for variant in VARIANTS), file=sys.stderr)

    for variant in VARIANTS:
        for name, value in drift_figures(variant, results[variant]["drift_pct"]):
            print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadsError, pairing_run.PairingError, NetlistError, OSError) as error:
        print(f"heads: {error}", file=sys.stderr)
        sys.exit(1)
