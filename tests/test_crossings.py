# ---------------------------------------------------------------------------
# test_crossings.py        run list and result lines of the crossing runs
# ---------------------------------------------------------------------------
import sys
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings  # noqa: E402
import pairing_run  # noqa: E402

TEN = {"tt_high", "tt_low", "ss_high", "ss_low", "ff_high", "ff_low",
       "sf_high", "sf_low", "fs_high", "fs_low"}

TRIMMED_OUT = (ROOT / "tests" / "cases" / "trimmed" / "bench_output.txt").read_text()


def pairings_of(found, bench):
    return [crossings.pairing_label(run.process, run.passives) for run in found if run.bench == bench]


# ---------------------------------------------------------------------------
# Run list
# ---------------------------------------------------------------------------

def test_ten_pairings():
    assert {crossings.pairing_label(*pairing) for pairing in crossings.PAIRINGS} == TEN
    assert len(crossings.PAIRINGS) == 10


def test_default_run_list():
    found = crossings.runs()
    count = Counter(run.bench for run in found)
    assert count["trimmed"] == 10 and count["range"] == 10 and count["overlap"] == 10
    assert count["trimmed_mismatch"] == 40
    assert count["heads"] == 3
    # 6 crossings and 30 pairings less the two crossings at 27 C and 1.8 V
    assert count["cmp_delay"] == 34
    for bench in ("bias_op", "loop", "trip", "osc"):
        assert count[bench] == 6
    assert len(found) == len(set(found))


def test_trimmed_range_and_overlap_at_the_ten_pairings():
    found = crossings.runs()
    for bench in ("trimmed", "range", "overlap"):
        assert set(pairings_of(found, bench)) == TEN
        assert {(run.temp, run.vdd) for run in found if run.bench == bench} == {(27, 1.8)}


def test_cmp_delay_at_each_pairing_and_three_temperatures():
    found = [run for run in crossings.runs(["cmp_delay"], crossings=[]) if run.bench == "cmp_delay"]
    assert len(found) == 30
    assert {(crossings.pairing_label(run.process, run.passives), run.temp, run.vdd) for run in found} == \
        {(pairing, temp, 1.8) for pairing in TEN for temp in (-40, 27, 125)}


def test_mismatch_seeds_at_the_five_default_pairings():
    found = crossings.runs(["trimmed_mismatch"])
    assert [(crossings.pairing_label(run.process, run.passives), run.seed) for run in found] == \
        [(pairing, seed) for pairing in ("tt_nom", "fs_high", "sf_low", "sf_high", "ss_high") for seed in range(1, 9)]
    assert {(run.temp, run.vdd) for run in found} == {(27, 1.8)}


def test_mismatch_samples_and_pairings_are_chosen():
    found = crossings.runs(["trimmed_mismatch"], mismatch=["ss_low"], samples=3)
    assert [(run.process, run.passives, run.seed) for run in found] == \
        [("ss", "low", 1), ("ss", "low", 2), ("ss", "low", 3)]


def test_nominal_runs_carry_no_seed():
    assert all(run.seed is None for run in crossings.runs()
               if run.bench not in ("trimmed_mismatch", "delay_mismatch"))


def test_loop_delay_samples_at_the_chosen_pairing():
    found = crossings.runs(["delay_mismatch"])
    assert [run.seed for run in found] == list(range(1, 9))
    assert {(run.process, run.passives) for run in found} == {("sf", "high")}
    found = crossings.runs(["delay_mismatch"], samples=3, loop_pairing="sf_low")
    assert [(run.process, run.passives, run.seed) for run in found] == [("sf", "low", seed) for seed in (1, 2, 3)]


def test_loop_line_reads_both_figures():
    output = "fs_high_code0_27c_loop_delay_ns = 37.1\ndelay_temp_ns = -1.25\ndelay_supply_ns = 0.4\n"
    assert crossings.loop_line(output) == "delay_temp_ns=-1.2500, delay_supply_ns=+0.4000"


@pytest.mark.parametrize("output", ["delay_temp_ns = 1\n",
                                    "delay_temp_ns = 1\ndelay_supply_ns = x\n",
                                    "delay_temp_ns = 1\ndelay_temp_ns = 2\ndelay_supply_ns = 0\n"])
def test_loop_line_fails_on_a_missing_or_garbled_figure(output):
    with pytest.raises(crossings.CrossingError):
        crossings.loop_line(output)


TRIMMED_LINE = ("range 0 code 15, freq_mhz=4.00100, freq_error_pct=+0.0250, half_step_pct=0.2000, "
                "plate_error_pct={plate:.4f}, drift_pct {drift}, supply_dev_pct {supply}")


def trimmed_text(drift, supply, plate=0.2):
    return TRIMMED_LINE.format(
        plate=plate,
        drift=", ".join(f"{value:+.3f} at {temp} C" for temp, value in zip((-40, 0, 85, 125), drift)),
        supply=", ".join(f"{value:+.3f} at {vdd} V" for vdd, value in zip((1.62, 1.98), supply)))


@pytest.mark.parametrize("drift, expected", [((-2.5, 0.1, -0.4, 1.0), (-2.5, "-40")),
                                             ((1.0, 0.1, -0.4, -2.5), (-2.5, "125"))])
def test_worst_drift_in_both_orders(drift, expected):
    assert crossings.worst_of(trimmed_text(drift, (0.1, 0.2)), crossings.DRIFT, "drift") == expected


def test_goal_lines_count_the_misses():
    runs = [crossings.Run("trimmed", "tt", "high", 27, 1.8),
            crossings.Run("trimmed", "fs", "high", 27, 1.8),
            crossings.Run("trimmed_mismatch", "fs", "high", 27, 1.8, seed=1),
            crossings.Run("trimmed_mismatch", "fs", "high", 27, 1.8, seed=2)]
    results = [(trimmed_text((-0.5, 0, -0.3, -1.0), (-0.4, 0.3)), None),
               (trimmed_text((-0.5, 0, -0.3, -2.4), (-0.4, 0.3)), None),
               (trimmed_text((-0.5, 0, -0.3, -3.2), (-1.2, 0.3)), None),
               (None, "ngspice failed")]
    lines = crossings.goal_lines(runs, results)
    assert lines[0].startswith("goal drift of the nominal die within +-2.25 % (own goal): missed by 1 of 2, worst -2.400")
    assert "drift of every mismatch sample within +-3 %: missed by 1 of 1, worst -3.200" in lines[1]
    assert "supply movement of every mismatch sample within +-1 %: missed by 1 of 1, worst -1.200" in lines[2]
    assert lines[3].startswith("goal trimmed error with the plates' charge of the nominal die within 0.5 % "
                               "(own row): met, worst +0.200")
    assert len(lines) == 4


@pytest.mark.parametrize("plates, expected", [((0.55, 0.2), ("missed by 1 of 2", "+0.550")),
                                              ((0.2, 0.55), ("missed by 1 of 2", "+0.550"))])
def test_plate_goal_takes_the_worst_run_in_both_orders(plates, expected):
    runs = [crossings.Run("trimmed", "tt", "high", 27, 1.8),
            crossings.Run("trimmed", "fs", "high", 27, 1.8)]
    results = [(trimmed_text((-0.5, 0, -0.3, -1.0), (-0.4, 0.3), plate), None) for plate in plates]
    line = [line for line in crossings.goal_lines(runs, results) if "plates' charge" in line][0]
    assert expected[0] in line and f"worst {expected[1]}" in line


def test_plate_of_a_line_without_it_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.plate_of("range 0 code 15, freq_mhz=4.00100, half_step_pct=0.2000")


def test_goal_lines_fail_on_a_line_without_drift():
    runs = [crossings.Run("trimmed", "tt", "high", 27, 1.8)]
    with pytest.raises(crossings.CrossingError):
        crossings.goal_lines(runs, [("range 0 code 15, freq_mhz=4.0", None)])


def test_heads_run_three_variants_at_the_chosen_pairing():
    found = crossings.runs(["heads"])
    assert [run.variant for run in found] == ["kit", "body", "commented"]
    assert {(run.process, run.passives) for run in found} == {("sf", "high")}
    found = crossings.runs(["heads"], heads_pairing="tt_nom")
    assert {(run.process, run.passives) for run in found} == {("tt", "nom")}


def test_longest_runs_start_first():
    found = crossings.runs()
    lengths = [crossings.LENGTH[run.bench] for run in found]
    assert lengths == sorted(lengths, reverse=True)
    assert {run.bench for run in found[:53]} == {"trimmed", "trimmed_mismatch", "heads"}
    assert found[-1].bench == "loop"


def test_pairings_and_crossings_narrow_the_list():
    found = crossings.runs(["cmp_delay", "range"], pairings=["fs_high"], crossings=[])
    assert [(run.bench, run.temp) for run in found] == [("range", 27), ("cmp_delay", -40),
                                                        ("cmp_delay", 27), ("cmp_delay", 125)]
    found = crossings.runs(["osc"], crossings=["ff_high_125c_1.62v"])
    assert found == [crossings.Run("osc", "ff", "high", 125, 1.62)]


def test_unknown_pairing_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.runs(["heads"], heads_pairing="nokit_high")
    with pytest.raises(crossings.CrossingError):
        crossings.runs(["trimmed_mismatch"], mismatch=["tt_typical"])


def test_crossing_labels():
    assert [crossings.crossing_label(*corner) for corner in crossings.CROSSINGS] == \
        ["ss_nom_m40c_1.62v", "ff_nom_125c_1.62v", "ss_low_27c_1.8v", "ff_high_27c_1.8v",
         "ss_low_m40c_1.62v", "ff_high_125c_1.62v"]


def test_run_names_and_folders_differ_by_seed_and_variant():
    found = crossings.runs()
    assert len({crossings.name_of(run) for run in found}) == len(found)
    assert len({crossings.folder_of(run) for run in found}) == len(found)
    sample = crossings.Run("trimmed_mismatch", "fs", "high", 27, 1.8, seed=3)
    assert crossings.name_of(sample) == "trimmed_mismatch fs res/cap high 27 C 1.8 V seed 3"
    assert crossings.folder_of(sample).name == "fs_high_seed3"


# ---------------------------------------------------------------------------
# Options
# ---------------------------------------------------------------------------

def test_options_default_and_mismatch_alone():
    options = crossings.arguments([])
    assert options.samples == 8 and options.mismatch == ["tt_nom", "fs_high", "sf_low", "sf_high", "ss_high"]
    assert options.heads == "sf_high" and options.crossings is None
    options = crossings.arguments(["--only", "trimmed_mismatch", "--crossings"])
    assert options.only == ["trimmed_mismatch"] and options.crossings == []


@pytest.mark.parametrize("argv", [["--samples", "0"], ["--jobs", "0"], ["--pairings", "tt_nom"],
                                  ["--only", "nokit"], ["--heads", "xx_high"]])
def test_bad_options_fail(argv):
    with pytest.raises(SystemExit):
        crossings.arguments(argv)


def test_no_run_left_fails(capsys):
    assert crossings.main(["--only", "bias_op", "--crossings"]) != 0
    assert "no run" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Result lines
# ---------------------------------------------------------------------------

def test_trimmed_line_gives_every_figure():
    line = crossings.trimmed_line(pairing_run.figures(TRIMMED_OUT))
    assert line == ("range 1 code 12, probe0_mhz=4.61220, probe1_mhz=3.80017, freq_mhz=3.99811, "
                    "freq_error_pct=-0.0473, half_step_pct=0.1612, plate_error_pct=0.1623, "
                    "drift_pct -0.412 at -40 C, -0.205 at 0 C, +0.338 at 85 C, -1.210 at 125 C, "
                    "supply_dev_pct -0.314 at 1.62 V, +0.188 at 1.98 V")


@pytest.mark.parametrize("cut", ["freq_mhz = 3.99811\n", "drift_pct = 0.3377\n", "code = 12\n",
                                 "plate_error_pct = 0.1623\n"])
def test_trimmed_line_missing_a_figure_fails(cut):
    with pytest.raises((crossings.CrossingError, pairing_run.PairingError)):
        crossings.trimmed_line(pairing_run.figures(TRIMMED_OUT.replace(cut, "")))


def test_heads_line_ends_with_the_drift_figures():
    line = crossings.heads_line("commented", pairing_run.figures(TRIMMED_OUT))
    assert line.endswith("commented_drift_pct_m40c=-0.4120, commented_drift_pct_0c=-0.2051, "
                         "commented_drift_pct_85c=+0.3377, commented_drift_pct_125c=-1.2102, "
                         "commented_drift_pct=-1.2102")


def test_failed_run_prints_failed_and_exits_non_zero(monkeypatch, capsys):
    def fake(run):
        if run.temp == -40:
            raise pairing_run.PairingError("ngspice failed")
        return "td_sum_ns=15"
    monkeypatch.setattr(crossings, "one", fake)
    status = crossings.main(["--only", "cmp_delay", "--pairings", "fs_high", "--crossings", "--jobs", "1"])
    out = capsys.readouterr().out.splitlines()
    assert status != 0
    assert out == ["cmp_delay fs res/cap high -40 C 1.8 V: FAILED, ngspice failed",
                   "cmp_delay fs res/cap high 27 C 1.8 V: td_sum_ns=15",
                   "cmp_delay fs res/cap high 125 C 1.8 V: td_sum_ns=15",
                   "2 runs, 1 failed"]


def test_crash_in_one_run_fails_that_run(monkeypatch, capsys):
    monkeypatch.setattr(crossings, "one", lambda run: 1 / 0)
    assert crossings.main(["--only", "loop", "--crossings", "ss_nom_m40c_1.62v"]) != 0
    assert "FAILED, ZeroDivisionError" in capsys.readouterr().out


def test_trimmed_line_of_a_sample_without_plate_runs():
    text = "".join(line + "\n" for line in TRIMMED_OUT.splitlines() if not line.startswith(("plate", "charge")))
    line = crossings.trimmed_line(pairing_run.figures(text), plates=0)
    assert "plate_error_pct" not in line and line.endswith("+0.188 at 1.98 V")
    with pytest.raises(crossings.CrossingError):
        crossings.trimmed_line(pairing_run.figures(TRIMMED_OUT), plates=0)
