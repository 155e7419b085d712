# ---------------------------------------------------------------------------
# test_jitter.py             known-answer tests of tools/jitter.py
# ---------------------------------------------------------------------------

import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import jitter                                       # noqa: E402

CASES = ROOT / "tests" / "cases" / "jitter"

FREQUENCY = np.logspace(3, 9, 121)
QUIET     = 1e-30

VL, VH    = 0.4, 0.8
CURRENT   = 10e-6
CAP_FAST  = 2e-12
CAP_SLOW  = 4e-12
SLOPE     = CURRENT / CAP_FAST                      # 5 mV/ns at code 0

FAST, SLOW = "fastest code 0", "slowest code 63"


# ---------------------------------------------------------------------------
# Synthetic run folders
# ---------------------------------------------------------------------------

def lorentzian(level, pole):
    """Density of white noise behind one pole."""
    return level / np.sqrt(1 + (FREQUENCY / pole) ** 2)


def band_power(level, pole):
    """Exact power of lorentzian(level, pole) over the band."""
    return level ** 2 * pole * (math.atan(jitter.F_HIGH / pole) - math.atan(jitter.F_LOW / pole))


def write_columns(path, *signals):
    rows = ["".join(f" {f:.10e} {value:.10e}" for value in values)
            for f, *values in zip(FREQUENCY, *[np.broadcast_to(signal, FREQUENCY.shape) for signal in signals])]
    path.write_text("\n".join(rows) + "\n")


def write_case(folder, cap_code0=CAP_FAST, cap_code63=CAP_SLOW, i_discharge=CURRENT, **densities):
    """A run folder with every part quiet but those given.

    A comparator takes (output, input-referred); a transfer (low, high,
    charge, discharge) takes complex values.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text("Using SPARSE 1.3 as Direct Linear Solver\n" * 3)
    point = dict(vl_static=VL, vh_static=VH, i_charge=CURRENT, i_discharge=i_discharge,
                 cap_code0=cap_code0, cap_code63=cap_code63)
    (folder / "jitter_op.txt").write_text("".join(f"{name} = {value:.10e}\n" for name, value in point.items()))

    for name, (file, count) in jitter.SPECTRA.items():
        given = densities.get(name, (QUIET,) * count if count > 1 else QUIET)
        write_columns(folder / file, *(given if count > 1 else (given,)))
    for name, file in jitter.FREE.items():
        write_columns(folder / file, densities.get(name, QUIET))

    transfer = densities.get("transfer", {})
    columns = []
    for name in ("low", "high", "charge"):
        value = transfer.get(name, 0)
        columns += [np.real(value), np.imag(value)]
    write_columns(folder / "bias_transfer.txt", *columns)
    value = transfer.get("discharge", 0)
    write_columns(folder / "bias_transfer_discharge.txt", np.real(value), np.imag(value))
    return folder


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, rest = line.split(" = ", 1)
            values[name] = float(rest.split()[0])
    return values


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_white_ramp_noise_is_charge_over_current(tmp_path):
    level = 1e-12
    results = jitter.estimate(write_case(tmp_path, ramp_charge=level))

    for code, cap in ((FAST, CAP_FAST), (SLOW, CAP_SLOW)):
        window = cap * (VH - VL) / CURRENT
        expected = math.sqrt(level ** 2 * window / 2) / CURRENT
        assert results[code, "rising"]["ramp"] == pytest.approx(expected, rel=0.01)
        assert results[code, "falling"]["ramp"] == pytest.approx(expected, rel=0.01)


def test_unequal_ramps_keep_their_own_current_and_slope(tmp_path):
    ramp_level, threshold_level, pole = 1e-12, 1e-7, 200e6
    discharge = 3 * CURRENT
    results = jitter.estimate(write_case(tmp_path, i_discharge=discharge, ramp_discharge=ramp_level,
                                         threshold_high=lorentzian(threshold_level, pole)))

    window = CAP_FAST * (VH - VL) / discharge
    assert results[FAST, "rising"]["ramp"] == pytest.approx(math.sqrt(ramp_level ** 2 * window / 2) / discharge,
                                                            rel=0.01)
    sigma = math.sqrt(band_power(threshold_level, pole))
    crossed_once = sigma * (CAP_FAST / CURRENT + CAP_FAST / discharge)
    crossed_twice = sigma * math.hypot(CAP_FAST / CURRENT, CAP_FAST / discharge)
    assert results[FAST, "rising"]["threshold"] == pytest.approx(crossed_once, rel=0.02)
    assert results[FAST, "falling"]["threshold"] == pytest.approx(crossed_twice, rel=0.02)


def test_fast_threshold_noise_counts_once_at_each_crossing(tmp_path):
    level, pole = 1e-7, 200e6
    results = jitter.estimate(write_case(tmp_path, threshold_low=lorentzian(level, pole)))
    sigma = math.sqrt(band_power(level, pole))

    # reference of the rising edges: two independent samples, 1/s each
    assert results[FAST, "rising"]["threshold"] == pytest.approx(math.sqrt(2) * sigma / SLOPE, rel=0.02)
    # between the falling edges: one sample, 1/s_c + 1/s_d
    assert results[FAST, "falling"]["threshold"] == pytest.approx(2 * sigma / SLOPE, rel=0.02)


def test_slow_threshold_noise_adds_at_both_ends(tmp_path):
    level, pole = 1e-6, 10e3
    results = jitter.estimate(write_case(tmp_path, threshold_low=lorentzian(level, pole)))
    sigma = math.sqrt(band_power(level, pole))

    # a slow VL shift shortens the discharge before and the charge after
    assert results[FAST, "rising"]["threshold"] == pytest.approx(2 * sigma / SLOPE, rel=0.02)


def test_comparator_noise_over_its_own_bandwidth(tmp_path):
    referred, gain, pole = 1e-8, 10.0, 20e6
    output = gain * lorentzian(referred, pole)
    results = jitter.estimate(write_case(tmp_path, comparator_high=(output, np.full_like(output, referred))))
    sigma = math.sqrt(band_power(referred, pole))

    assert results[FAST, "rising"]["comparator"] == pytest.approx(2 * sigma / SLOPE, rel=0.02)
    assert results[FAST, "falling"]["comparator"] == pytest.approx(math.sqrt(2) * sigma / SLOPE, rel=0.02)


def test_bias_noise_through_one_path(tmp_path):
    level, pole, relative = 1e-6, 2e3, -5.0
    case = write_case(tmp_path, bias=lorentzian(level, pole), transfer={"high": relative * VH})
    results = jitter.estimate(case)
    expected = abs(relative) * VH * 2 / SLOPE * math.sqrt(band_power(level, pole))

    assert results[FAST, "rising"]["bias"] == pytest.approx(expected, rel=0.02)
    assert results[FAST, "falling"]["bias"] == pytest.approx(expected, rel=0.02)


def test_bias_noise_cancels_when_every_copy_moves_alike(tmp_path):
    # two poles, so that no tail reaches the frequencies where the sampled
    # thresholds and the integrated currents part
    level, pole, relative = 1e-6, 2e3, -5.0
    slow = level / (1 + (FREQUENCY / pole) ** 2)
    alike = {"low": relative * VL, "high": relative * VH,
             "charge": relative * CURRENT, "discharge": relative * CURRENT}
    cancelled = jitter.estimate(write_case(tmp_path / "alike", bias=slow, transfer=alike))
    one_path = jitter.estimate(write_case(tmp_path / "one", bias=slow, transfer={"high": relative * VH}))

    for key in cancelled:
        assert cancelled[key]["bias"] < 0.02 * one_path[key]["bias"]


def test_parts_add_as_squares(tmp_path):
    ramp_level, threshold_level, pole = 1e-12, 1e-7, 200e6
    results = jitter.estimate(write_case(tmp_path, ramp_charge=ramp_level,
                                         threshold_high=lorentzian(threshold_level, pole)))
    for values in results.values():
        assert values["period"] == pytest.approx(math.hypot(values["ramp"], values["threshold"]), rel=1e-6)


@pytest.mark.parametrize("cap_code0, cap_code63, worse", [(CAP_FAST, CAP_SLOW, SLOW), (CAP_SLOW, CAP_FAST, FAST)])
def test_report_takes_the_worse_code(tmp_path, cap_code0, cap_code63, worse):
    level = 1e-12
    text = jitter.report(jitter.estimate(write_case(tmp_path, cap_code0, cap_code63, ramp_charge=level)))
    window = CAP_SLOW * (VH - VL) / CURRENT
    expected = math.sqrt(level ** 2 * window / 2) / CURRENT * 1e12

    values = figures(text)
    assert values["period_jitter_ps"] == pytest.approx(expected, rel=0.01)
    assert values["ramp_jitter_ps"] == pytest.approx(expected, rel=0.01)
    assert max(values["jitter_code0_ps"], values["jitter_code63_ps"]) == values["period_jitter_ps"]
    period_line = next(line for line in text.splitlines() if line.startswith("period_jitter_ps"))
    assert worse in period_line
    assert all("estimate from .noise" in line for line in text.splitlines())


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case, target", [
    ("operating_point_unit.txt",  "jitter_op.txt"),
    ("operating_point_short.txt", "jitter_op.txt"),
    ("spectrum_narrow.txt",       "threshold_high.txt"),
    ("spectrum_text.txt",         "ramp_discharge.txt"),
    ("spectrum_zero.txt",         "bias.txt"),
    ("transfer_columns.txt",      "bias_transfer.txt"),
    ("run_klu.log",               "run.log"),
    ("run_no_solver.log",         "run.log"),
])
def test_bad_input_fails(tmp_path, capsys, case, target):
    folder = write_case(tmp_path)
    shutil.copy(CASES / case, folder / target)

    assert jitter.main([str(folder)]) == 1
    assert target in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["comparator_low.txt", "threshold_low_free.txt", "jitter_op.txt", "run.log"])
def test_missing_input_fails(tmp_path, capsys, missing):
    folder = write_case(tmp_path)
    (folder / missing).unlink()

    assert jitter.main([str(folder)]) == 1
    assert missing in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert jitter.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err
