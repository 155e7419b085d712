# ---------------------------------------------------------------------------
# test_plots.py            datasheet plots from known and garbled runs
# ---------------------------------------------------------------------------
import random
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "tools"))
import plots  # noqa: E402


def unit_freq(coarse, code):
    """A bank of 183 units on one line, 0.5% of the fastest period each."""
    return 6.0 / (1 + 0.005 * (code + 60 * coarse))


def model_table(ranges=3, skip=None, order=("coarse", "code", "core_up_pf", "core_down_pf", "freq_mhz")):
    lines = []
    for coarse in range(ranges):
        for code in range(64):
            if (coarse, code) == skip:
                continue
            values = {"coarse": coarse, "code": code, "core_up_pf": 1.5, "core_down_pf": 1.5,
                      "freq_mhz": f"{unit_freq(coarse, code):.6f}"}
            lines.append(",".join(str(values[column]) for column in order))
    random.Random(7).shuffle(lines)
    return ",".join(order) + "\n" + "\n".join(lines) + "\n"


def square_wave(path, freq=4.0e6, step=5e-9, stop=3e-6):
    """wrdata of a supply held at 1.8 V and a clock at freq from t = 0."""
    time = np.arange(0, stop, step)
    clock = np.where((time * freq) % 1 < 0.5, 1.8, 0.0)
    supply = np.full_like(time, 1.8)
    rows = np.column_stack([time, supply, time, clock])
    np.savetxt(path, rows, fmt="%.9e")


# ---------------------------------------------------------------------------
# Frequency against code
# ---------------------------------------------------------------------------

def test_model_holds_three_ranges(tmp_path):
    table = tmp_path / "model.csv"
    table.write_text(model_table())
    curves = plots.model_ranges(table)
    assert sorted(curves) == [0, 1, 2]
    codes, freqs = curves[2]
    assert list(codes) == list(range(64))
    assert freqs[0] == pytest.approx(6.0 / 1.6, abs=1e-5)
    assert freqs[63] == pytest.approx(6.0 / 1.915, abs=1e-5)
    assert np.all(np.diff(curves[0][1]) < 0)


def test_model_columns_read_from_the_header(tmp_path):
    table = tmp_path / "model.csv"
    table.write_text(model_table(order=("freq_mhz", "core_down_pf", "code", "core_up_pf", "coarse")))
    curves = plots.model_ranges(table)
    assert curves[1][1][10] == pytest.approx(unit_freq(1, 10), abs=1e-5)


@pytest.mark.parametrize("text, says", [
    (model_table(skip=(2, 40)), "range 2 lacks codes \\[40\\]"),
    (model_table().replace("\n2,7,", "\n2,8,", 1), "appears twice"),
    (model_table().replace("\n1,", "\n3,"), "without a gap"),
    (model_table(order=("coarse", "code", "core_up_pf", "core_down_pf")), "no column freq_mhz"),
    ("coarse,code,freq_mhz\n", "no rows"),
    ("coarse,code,freq_mhz\n0,0,five\n", "'freq_mhz' missing or not a number"),
    ("coarse,code,freq_mhz\n0,0.5,5.0\n", "not a whole number"),
    ("coarse,code,freq_mhz\n0,0,nan\n", "not finite"),
])
def test_garbled_model_fails(tmp_path, text, says):
    table = tmp_path / "model.csv"
    table.write_text(text)
    with pytest.raises(plots.PlotError, match=says):
        plots.model_ranges(table)


def test_transistor_points(tmp_path):
    table = tmp_path / "transistors.csv"
    table.write_text("coarse,code,model_mhz,transistor_mhz,error_pct\n"
                     "0,0,6.317015,6.321996,-0.0788\n2,63,3.524498,3.526623,-0.0603\n")
    assert plots.transistor_points(table) == [(0, 0, 6.321996), (2, 63, 3.526623)]
    table.write_text("coarse,code,model_mhz,error_pct\n0,0,6.317015,-0.0788\n")
    with pytest.raises(plots.PlotError, match="no column transistor_mhz"):
        plots.transistor_points(table)


# ---------------------------------------------------------------------------
# Drift and supply at the trimmed code
# ---------------------------------------------------------------------------

def test_trimmed_known_answer():
    kept, temps, vdds = plots.trimmed_points(CASES / "trimmed_range2.csv")
    assert kept == (2, 20)
    assert [temp for temp, _ in temps] == [-40, 0, 27, 85, 125]
    assert [value for _, value in temps] == pytest.approx([1.0, 0.5, 0.0, -0.5, -1.5], abs=1e-9)
    assert vdds == [(1.62, pytest.approx(-0.7)), (1.8, 0.0), (1.98, pytest.approx(0.2))]


def test_trimmed_row_order_does_not_matter(tmp_path):
    lines = (CASES / "trimmed_range2.csv").read_text().splitlines()
    table = tmp_path / "trimmed.csv"
    table.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    assert plots.trimmed_points(table) == plots.trimmed_points(CASES / "trimmed_range2.csv")


@pytest.mark.parametrize("name, says", [
    ("trimmed_two_codes.csv",    "runs at 2 codes"),
    ("trimmed_no_reference.csv", "no 27 C, 1.8 V run at range 2 code 20"),
    ("trimmed_garbled.csv",      "'freq_hz' missing or not a number"),
    ("trimmed_none.csv",         "no such file"),
])
def test_garbled_trimmed_fails(name, says):
    with pytest.raises(plots.PlotError, match=says):
        plots.trimmed_points(CASES / name)


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def test_startup_known_answer(tmp_path):
    path = tmp_path / "startup_fast.txt"
    square_wave(path, freq=4.0e6)
    edges, freqs, _, supply = plots.startup_points(path)
    # each point sits at the end of its period, the first at the second edge
    assert len(edges) == 10
    assert edges[0] == pytest.approx(497.5e-9, abs=1e-12)
    assert freqs == pytest.approx(np.full(len(freqs), 4.0), rel=1e-6)
    assert supply[-1] == 1.8


@pytest.mark.parametrize("name, says", [
    ("wrdata_text.txt", "non-numeric"),
    ("wrdata_empty.txt", "empty"),
    ("wrdata_none.txt", "no such file"),
])
def test_garbled_startup_fails(name, says):
    with pytest.raises(plots.PlotError, match=says):
        plots.startup_points(ROOT / "tests" / "cases" / name)


def test_startup_without_edges_fails(tmp_path):
    path = tmp_path / "startup_slow.txt"
    square_wave(path, freq=4.0e6, stop=400e-9)
    with pytest.raises(plots.PlotError, match="fewer than 3 clock edges"):
        plots.startup_points(path)


# ---------------------------------------------------------------------------
# Whole run
# ---------------------------------------------------------------------------

def fake_run(run):
    for corner in plots.CORNERS:
        model = run / "model" / corner
        model.mkdir(parents=True)
        (model / "model.csv").write_text(model_table())
        (model / "spread_levels.csv").write_text(levels_table())
        (model / "transistors.csv").write_text(
            "coarse,code,model_mhz,transistor_mhz,error_pct\n"
            + "".join(f"{coarse},{code},{unit_freq(coarse, code):.6f},{unit_freq(coarse, code):.6f},0\n"
                      for coarse in range(3) for code in (0, 31, 32, 63)))
        trimmed = run / "trimmed" / f"{corner}_temp_27_vdd_1.8"
        trimmed.mkdir(parents=True)
        (trimmed / "trimmed.csv").write_text((CASES / "trimmed_range2.csv").read_text())
    startup = run / "startup" / "tt"
    startup.mkdir(parents=True)
    for name in ("startup_fast.txt", "startup_slow.txt"):
        square_wave(startup / name)


def test_whole_run_draws_four_plots(tmp_path):
    fake_run(tmp_path / "spec")
    plots.main(["--run", str(tmp_path / "spec"), "--out", str(tmp_path / "doc")])
    for name in ("frequency_code.png", "drift_supply.png", "startup.png", "spread_spectrum.png"):
        assert (tmp_path / "doc" / name).stat().st_size > 5000


def test_missing_run_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such folder"):
        plots.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path)])


def test_missing_corner_fails(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="0 folders for corner ss_cold"):
        plots.corner_folder(tmp_path, "model", "ss_cold")


def test_missing_transistor_table_fails(tmp_path):
    fake_run(tmp_path / "spec")
    (tmp_path / "spec" / "model" / "ff_hot" / "transistors.csv").unlink()
    with pytest.raises(plots.PlotError, match="transistors.csv: no such file"):
        plots.main(["--run", str(tmp_path / "spec"), "--out", str(tmp_path / "doc")])


# ---------------------------------------------------------------------------
# Spread levels
# ---------------------------------------------------------------------------

def levels_table(skip=None, twice=False, die=(0, 52, 7, 15)):
    lines = ["coarse,code,amplitude,dwell,level,period_ns"]
    for level in range(32):
        if level == skip:
            continue
        lines.append(",".join(str(value) for value in die) + f",{level},{250 * (1 + 0.005 * (level - 16)):.6f}")
    if twice:
        lines.append(lines[-1])
    return "\n".join(lines) + "\n"


def test_levels_known_answer(tmp_path):
    path = tmp_path / "spread_levels.csv"
    path.write_text(levels_table())
    die, periods = plots.level_points(path)
    assert die == (0, 52, 7, 15)
    assert periods[16] == pytest.approx(250e-9)
    assert periods[10] == pytest.approx(242.5e-9)
    assert periods[22] == pytest.approx(257.5e-9)


@pytest.mark.parametrize("text, says", [(levels_table(skip=5), "gaps"), (levels_table(twice=True), "twice"),
                                        (levels_table().replace("0,52,7,15,31", "0,53,7,15,31"), "2 dies"),
                                        (levels_table().replace(",250.000000", ",-250"), "not positive"),
                                        ("coarse,code,level\n0,1,2\n", "no column")])
def test_garbled_levels_fail(tmp_path, text, says):
    path = tmp_path / "spread_levels.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=says):
        plots.level_points(path)
