# ---------------------------------------------------------------------------
# netlist.py                 kit standard cells for hand-built decks
# ---------------------------------------------------------------------------

import os
import re
from pathlib import Path

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def kit_file(relative):
    """A file of the kit under $PDK_ROOT, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set")
    path = Path(root) / relative
    if not path.is_file():
        raise NetlistError(f"{path}: no such file in the kit")
    return path


def kit_cells(sources):
    """Subcircuits of the kit's standard cells that the sources use and do not
    define, copied from the kit's netlist."""
    text = "\n".join(sources)
    used = {name.lower() for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text, re.IGNORECASE)}
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    wanted = used - defined
    if not wanted:
        return ""

    library = kit_file(KIT_CELLS)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", library.read_text(),
                             flags=re.IGNORECASE | re.MULTILINE | re.DOTALL):
        if match.group(1).lower() in wanted:
            found[match.group(1).lower()] = match.group(0)
    missing = wanted - set(found)
    if missing:
        raise NetlistError(f"kit standard cells not in {library}: {', '.join(sorted(missing))}")
    return "\n\n".join(found[name] for name in sorted(found)) + "\n"
