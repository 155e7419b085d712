# ---------------------------------------------------------------------------
# test_plots.py            datasheet plots fail on missing or garbled runs
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def test_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["plots.py", "--run", str(tmp_path / "none"), "--out", str(tmp_path)])
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.main()


def test_missing_corner_fails(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="0 folders for corner ss_cold"):
        plots.corner_folder(tmp_path, "model", "ss_cold")


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "model.csv"
    table.write_text("coarse,code,freq_mhz\n0,0,five\n")
    row = plots.rows(table)[0]
    assert plots.number(row, "code", table) == 0
    with pytest.raises(plots.PlotError, match="freq_mhz"):
        plots.number(row, "freq_mhz", table)
    with pytest.raises(plots.PlotError, match="core_up_pf"):
        plots.number(row, "core_up_pf", table)
    table.write_text("coarse,code,freq_mhz\n")
    with pytest.raises(plots.PlotError, match="no rows"):
        plots.rows(table)
