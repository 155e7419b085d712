# ---------------------------------------------------------------------------
# test_plates.py           the off plates' charge runs of the trimmed bench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plates  # noqa: E402


def test_values_read_each_name_once():
    log = "noise\nplates: b0 = -0.0825\nplates: bc0 = 1.5E-03\nplates: vl = 0.6\n"
    assert plates.values(log, "plates:", ["b0", "bc0"]) == {"b0": -0.0825, "bc0": 1.5e-3}


@pytest.mark.parametrize("log", [
    "plates: b0 = -0.08\n",
    "plates: b0 = -0.08\nplates: bc0 = -0.08\nplates: b0 = -0.07\n",
    "plates: b0 = -0.08\nplates: bc0 = n/a\n",
    "",
])
def test_values_refuse_a_missing_twice_printed_or_garbled_line(log):
    with pytest.raises(plates.PlateError):
        plates.values(log, "plates:", ["b0", "bc0"])


def test_pins_set_code_range_and_spread():
    lines = plates.pins(1.8, 1, 0b100101, spread=16)
    assert "alter vtinc0 dc = 0" in lines and "alter vtinc1 dc = 1.8" in lines
    assert [f"alter vtin{bit} dc = {level}" for bit, level in enumerate(("0", "1.8", "0", "1.8", "1.8", "0"))] \
        == [line for line in lines if line.startswith("alter vtin") and not line.startswith("alter vtinc")]
    assert "alter vtsp4 dc = 0" in lines and "alter vtsp0 dc = 1.8" in lines


def test_every_plate_of_the_core_is_listed():
    core = (ROOT / "cells" / "core.spice").read_text()
    header = next(line for line in core.splitlines() if line.startswith(".subckt core"))
    assert tuple(name.lower() for name in header.split()[4:]) == plates.PLATES
