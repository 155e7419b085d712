# ---------------------------------------------------------------------------
# test_pairing_run.py      header and failure checks of pairing_run
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import pairing_run  # noqa: E402


def test_header_ss_passives_high():
    text = pairing_run.header("/pdk", "ss", "high", "high", 1.62, -40)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text
    assert "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert "corners/ss.spice" in text
    assert ".temp -40" in text
    assert ".param vdd=1.62" in text
    assert "parameters_fet_tt" not in text and "res_nom" not in text


def test_header_ff_crossing_names_low_and_nominal_files():
    text = pairing_run.header("/pdk", "ff", "low", "nom", 1.8, 27)
    assert "parameters_res_low.spice" in text
    assert "parameters_cap_nom.spice" in text
    assert "rescap/res_low__cap_typical.spice" in text


def test_header_without_seed_draws_no_mismatch():
    text = pairing_run.header("/pdk", "fs", "high", "high", 1.8, 27)
    assert ".param MC_MM_SWITCH=0" in text
    assert ".option seed=1 " in text


def test_header_with_seed_draws_that_sample():
    text = pairing_run.header("/pdk", "fs", "high", "high", 1.8, 27, seed=7)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=7 " in text


@pytest.mark.parametrize("seed", [0, -3, 2.5, "4"])
def test_bad_seed_is_refused(seed):
    with pytest.raises(pairing_run.PairingError):
        pairing_run.header("/pdk", "tt", "nom", "nom", 1.8, 27, seed=seed)


def test_unknown_corner_is_refused():
    with pytest.raises(pairing_run.PairingError):
        pairing_run.header("/pdk", "xx", "nom", "nom", 1.8, 27)


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setattr(pairing_run.shutil, "which", lambda name: "/bin/true")
    status = pairing_run.main([str(tmp_path / "absent.sp")])
    assert status != 0
    assert "does not exist" in capsys.readouterr().err


def test_missing_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status = pairing_run.main(["benches/bias_op.sp"])
    assert status != 0
    assert "PDK_ROOT" in capsys.readouterr().err


def test_ngspice_error_is_caught():
    log = "Circuit: x\nError: no such vector vl\nvl = 0.4\n"
    assert pairing_run.errors(log)
    assert pairing_run.figures(log) == [("vl", 0.4)]


def test_deck_keeps_subcircuit_ends():
    deck = "title\n.subckt a 1 2\nr1 1 2 1k\n.ends a\n.control\n.endc\n.end\n"
    text = pairing_run.compose(deck, "* header\n", 1.8)
    assert ".ends a" in text and ".endc" in text
    assert text.splitlines()[0] == "title"
    assert text.rstrip().endswith(".end")
    assert text.count("\n.end\n") == 1


def test_drawn_cell_takes_its_extraction(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text("* schematic core\n")
    (tmp_path / "cells" / "latch.spice").write_text("* schematic latch\n")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "core.spice").write_text("* extracted core\n")
    text = pairing_run.cell_text(["core", "latch"], "cells/{cell}.spice", {"core"}, root=tmp_path)
    assert "extracted core" in text and "schematic core" not in text
    assert "schematic latch" in text


def test_drawn_cell_without_extraction_fails(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "core.spice").write_text("* schematic core\n")
    with pytest.raises(pairing_run.PairingError, match="signoff extract"):
        pairing_run.cell_text(["core"], "cells/{cell}.spice", {"core"}, root=tmp_path)


def test_configuration_names_the_drawn_core():
    _, _, drawn = pairing_run.library_cells()
    assert drawn == {"core": "build/gds/core.gds"}


def test_included_files_are_made_absolute(tmp_path):
    deck = "title\n.include cells/weyro.spice\n.include /abs/x.inc\n* .include not/this\n"
    assert pairing_run.included_files(deck, root=tmp_path) == [tmp_path / "cells" / "weyro.spice",
                                                              Path("/abs/x.inc")]


TRIMMED_OUT = (ROOT / "tests" / "cases" / "trimmed" / "bench_output.txt").read_text()


def test_trimmed_figures_by_temperature_and_supply():
    found = pairing_run.trimmed_figures(pairing_run.figures(TRIMMED_OUT))
    assert (found["coarse"], found["code"]) == (1, 12)
    assert found["half_step_pct"] == 0.1612
    assert found["drift_pct"] == {-40: -0.4120, 0: -0.2051, 85: 0.3377, 125: -1.2102}
    assert found["supply_dev_pct"] == {1.62: -0.3140, 1.98: 0.1875}


@pytest.mark.parametrize("cut", ["drift_pct = -1.2102\n", "half_step_pct = 0.1612\n",
                                 "supply_dev_pct = 0.1875\n"])
def test_trimmed_figures_missing_one_fails(cut):
    with pytest.raises(pairing_run.PairingError, match="expected"):
        pairing_run.trimmed_figures(pairing_run.figures(TRIMMED_OUT.replace(cut, "")))


def test_bench_cells_of_the_trimmed_bench():
    assert "core" in pairing_run.bench_cells("trimmed")
    with pytest.raises(pairing_run.PairingError):
        pairing_run.bench_cells("no_such_bench")


def test_header_without_cells_for_a_command_bench():
    text = pairing_run.header("/pdk", "ss", "low", "low", 1.8, 27, cells=None)
    assert ".include cells.spice" not in text
    assert text.count(".temp ") == 1 and text.count(".param vdd=") == 1


def test_extraction_older_than_its_layout_fails(tmp_path):
    import os
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "gds").mkdir(parents=True)
    extracted = tmp_path / "build" / "extracted" / "core.spice"
    layout = tmp_path / "build" / "gds" / "core.gds"
    extracted.write_text("* extracted core\n")
    layout.write_text("gds")
    os.utime(extracted, (1000, 1000))
    os.utime(layout, (2000, 2000))
    with pytest.raises(pairing_run.PairingError, match="older"):
        pairing_run.cell_text(["core"], "cells/{cell}.spice", {"core": "build/gds/core.gds"}, root=tmp_path)
    os.utime(extracted, (3000, 3000))
    assert "extracted core" in pairing_run.cell_text(["core"], "cells/{cell}.spice",
                                                     {"core": "build/gds/core.gds"}, root=tmp_path)


def test_command_inputs_need_both_places():
    with pytest.raises(pairing_run.PairingError):
        pairing_run.command_inputs("delay", None, "/tmp")
    with pytest.raises(pairing_run.PairingError):
        pairing_run.command_inputs("delay", "cells.spice", "")


def test_command_inputs_read_the_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt core a b\n.ends core\n")
    netlist, folder = pairing_run.command_inputs("pairing", tmp_path / "cells.spice", tmp_path / "run")
    assert netlist.startswith(".subckt core") and folder == (tmp_path / "run").resolve()
    with pytest.raises(OSError):
        pairing_run.command_inputs("pairing", tmp_path / "missing.spice", tmp_path)
