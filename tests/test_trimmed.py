# ---------------------------------------------------------------------------
# test_trimmed.py          trimmed bench against the trim search logic
# ---------------------------------------------------------------------------
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import trimmed  # noqa: E402


def test_probe_code_matches_the_logic():
    text = (ROOT / "rtl" / "trim_search.sv").read_text()
    match = re.search(r"parameter\s+logic\s*\[5:0\]\s*PROBE\s*=\s*6'd(\d+)", text)
    assert match, "PROBE parameter not found in trim_search"
    assert int(match.group(1)) == trimmed.PROBE


def test_deck_sets_range_and_code(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / name
        path.write_text("* empty\n") if name != "SIGNOFF_DIR" else path.mkdir()
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.chdir(ROOT)
    options = type("Options", (), dict(top="cells/weyro.spice", harness="benches/harness.inc",
                                       clock="clk", start=4e-6, stop=10e-6, step=1e-9))()
    monkeypatch.setattr(trimmed, "kit_cells", lambda sources: "")
    deck = trimmed.Bench(options).deck(1, 37, 27, 1.8)
    assert ".param code=37" in deck
    assert ".param coarse=1" in deck
    assert deck.index(".param coarse=1") < deck.index("harness.inc")
