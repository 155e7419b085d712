#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# whatif_heads.py          drift with res_high_po heads given the body's tc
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
from netlist import kit_file

ROOT = pairing_run.ROOT

KIT_RESISTORS = "sky130A/libs.tech/combined/continuous/models_resistors.spice"
HIGH_PO       = "sky130_fd_pr__res_high_po"
GENERIC_PO    = "sky130_fd_pr__res_generic_po"
WARM_HIGH_PO  = "res_high_po_warm_heads"
LEGS          = (("rh", "VH"), ("rl", "VL"))
LEG_CURRENT   = 5e-6


class WhatIfError(Exception):
    pass


# ---------------------------------------------------------------------------
# Kit model copy with warm heads
# ---------------------------------------------------------------------------

def kit_subckt(kit_text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\s*$", kit_text)
    if not match:
        raise WhatIfError(f"the kit's resistor models hold no subcircuit {name}")
    return match.group(0)


def model_card(text, name):
    """A .model card with its continuation lines, as (start, end) in text."""
    match = re.search(rf"(?im)^\.model\s+{re.escape(name)}\s.*$(\n\+.*$)*", text)
    if not match:
        raise WhatIfError(f"no .model {name} in the copied subcircuit")
    return match.start(), match.end()


def head_and_body(subckt):
    """The model names of the head and body elements, and the head's inner
    node, from the element lines rhead and rbody."""
    found = {}
    for element in ("rhead", "rbody"):
        match = re.search(rf"(?im)^{element}\s+(\S+)\s+(\S+)\s+(\S+)", subckt)
        if not match:
            raise WhatIfError(f"no element {element} in the kit's {HIGH_PO}")
        found[element] = match.groups()
    first_port = re.match(r"(?i)\.subckt\s+\S+\s+(\S+)", subckt).group(1)
    if found["rhead"][0].lower() != first_port.lower():
        raise WhatIfError(f"the head of {HIGH_PO} does not start at its first port {first_port}")
    return found["rhead"][2], found["rbody"][2], found["rhead"][1]


def warm_heads_subckt(kit_text):
    """The kit's res_high_po under a new name, its head model given the
    body model's tc1, tc2 and tnom."""
    subckt = kit_subckt(kit_text, HIGH_PO)
    head_model, body_model, _ = head_and_body(subckt)

    start, end = model_card(subckt, body_model)
    body_card = subckt[start:end]
    coefficient = []
    for key in ("tc1", "tc2", "tnom"):
        match = re.search(rf"(?i)\b{key}\s*=\s*(\{{[^}}]*\}}|\S+)", body_card)
        if not match:
            raise WhatIfError(f"the body model {body_model} has no {key}")
        coefficient.append(f"{key} = {match.group(1)}")

    start, end = model_card(subckt, head_model)
    if re.search(r"(?i)\btc1\s*=", subckt[start:end]):
        raise WhatIfError(f"the head model {head_model} already has a temperature coefficient")
    subckt = subckt[:end] + "\n+ " + " ".join(coefficient) + subckt[end:]

    subckt = re.sub(rf"(?im)^(\.subckt|\.ends)(\s+){re.escape(HIGH_PO)}\b", rf"\1\2{WARM_HIGH_PO}", subckt)
    return f"* {HIGH_PO} of the kit with the body's coefficient on its head\n{subckt}\n"


def warm_netlist(netlist, subckt):
    """The netlist with every res_high_po instance taken to the copy."""
    pattern = re.compile(rf"(?im)^(x\S*\s.*\s){re.escape(HIGH_PO)}(?=\s|$)")
    text, count = pattern.subn(rf"\g<1>{WARM_HIGH_PO}", netlist)
    if count == 0:
        raise WhatIfError(f"the netlist holds no {HIGH_PO}")
    return text.rstrip() + "\n\n" + subckt, count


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
            raise WhatIfError(f"node {node} of the leg from {start} touches {len(touching)} "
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
        heads = 0.0
        for instance, first, _, model, _ in leg(cell_text, start):
            if model == HIGH_PO:
                heads += voltages[first.lower()] - voltages[f"{instance}.{inner}".lower()]
        total = voltages[start.lower()]
        if not total > 0:
            raise WhatIfError(f"leg {name} reads {total} V")
        shares[name] = (100 * heads / total, total / LEG_CURRENT)
    return shares


def run_share(pdk_root, folder, cell_text, inner, process="tt", passives="nom"):
    folder.mkdir(parents=True, exist_ok=True)
    head = pairing_run.header(pdk_root, process, passives, passives, 1.8, trimmed.TRIM_TEMP, cells=None)
    (folder / "share.sp").write_text(share_deck(head, cell_text, inner))
    result = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "share.sp"], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True,
                            timeout=600)
    log = result.stdout + result.stderr
    (folder / "share.log").write_text(log)
    if result.returncode != 0 or pairing_run.errors(log):
        raise WhatIfError(f"the share run failed, see {folder / 'share.log'}")
    voltages = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            voltages[match.group(1).lower()] = float(match.group(2))
    try:
        return head_share(voltages, cell_text, inner)
    except KeyError as missing:
        raise WhatIfError(f"the share run printed no {missing}, see {folder / 'share.log'}") from None


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trimmed drift at tt with the heads of every "
                                                 "res_high_po given the body's coefficient.")
    parser.add_argument("--folder", default=str(ROOT / "build" / "whatif_heads"))
    parser.add_argument("--jobs", type=int, default=2, help="trimmed benches at a time")
    options = parser.parse_args(argv)

    kit_text = kit_file(KIT_RESISTORS).read_text()
    pdk_root = os.environ["PDK_ROOT"]
    folder = Path(options.folder).resolve()

    _, pattern, drawn = pairing_run.library_cells()
    thresholds = (ROOT / pattern.format(cell="thresholds")).read_text()
    _, _, inner = head_and_body(kit_subckt(kit_text, HIGH_PO))
    shares = run_share(pdk_root, folder / "share", thresholds, inner)
    for name, (share, ohms) in shares.items():
        print(f"{name}_kohm = {ohms / 1e3:.2f}")
        print(f"{name}_head_share_pct = {share:.2f}")

    product = pairing_run.cell_text(pairing_run.bench_cells("trimmed"), pattern, drawn)
    warm, count = warm_netlist(product, warm_heads_subckt(kit_text))
    print(f"{count} res_high_po instances given warm heads", file=sys.stderr)
    netlists = {"product": product, "warm_heads": warm}
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {name: pool.submit(pairing_run.run_trimmed, "tt", "nom", "nom", trimmed.TRIM_VDD,
                                     trimmed.TRIM_TEMP, folder / name, text)
                   for name, text in netlists.items()}
    results = {name: pairing_run.trimmed_figures(future.result()) for name, future in futures.items()}

    for name, figures in results.items():
        print(f"{name}: range {figures['coarse']} code {figures['code']}, "
              f"freq_error_pct {figures['freq_error_pct']:+.4f}", file=sys.stderr)
    print(f"{'temp_c':>8}  {'product_drift_pct':>18}  {'warm_heads_drift_pct':>21}", file=sys.stderr)
    for temp in trimmed.TEMPERATURES:
        print(f"{temp:>8g}  {results['product']['drift_pct'][temp]:>+18.3f}  "
              f"{results['warm_heads']['drift_pct'][temp]:>+21.3f}", file=sys.stderr)
    for name, figures in results.items():
        for temp, value in figures["drift_pct"].items():
            print(f"{name}_drift_pct_{'m' if temp < 0 else ''}{abs(temp):g}c = {value:.4f}")
        print(f"{name}_drift_pct = {max(figures['drift_pct'].values(), key=abs):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WhatIfError, pairing_run.PairingError, pairing_run.NetlistError, OSError) as error:
        print(f"whatif_heads: {error}", file=sys.stderr)
        sys.exit(1)
