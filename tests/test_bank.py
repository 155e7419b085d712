# ---------------------------------------------------------------------------
# test_bank.py             known-answer tests of the bank sweep
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = ROOT / "benches" / "bank_sweep.inc"

# Inverting sources and level-1 switches without junctions stand in for the
# kit inverters and nfet switches of the bench, so that a case's
# capacitances give the figures exactly. ngspice's own switch element keeps
# its initial off state through an operating point, so it can't serve here.
HARNESS = """bank harness: plain switches around a synthetic core
.include {core}
vbench vddb 0 1.8
vtin0  tin0  0 0
vtin1  tin1  0 0
vtin2  tin2  0 0
vtin3  tin3  0 0
vtin4  tin4  0 0
vtin5  tin5  0 0
vtinc0 tinc0 0 0
vtinc1 tinc1 0 0
vtsp0  tsp0  0 1.8
vtsp1  tsp1  0 1.8
vtsp2  tsp2  0 1.8
vtsp3  tsp3  0 1.8
vtsp4  tsp4  0 0
e0  g0  0 vddb tin0  1
e1  g1  0 vddb tin1  1
e2  g2  0 vddb tin2  1
e3  g3  0 vddb tin3  1
e4  g4  0 vddb tin4  1
e5  g5  0 vddb tin5  1
ec0 gc0 0 vddb tinc0 1
ec1 gc1 0 vddb tinc1 1
es0 gs0 0 vddb tsp0  1
es1 gs1 0 vddb tsp1  1
es2 gs2 0 vddb tsp2  1
es3 gs3 0 vddb tsp3  1
es4 gs4 0 vddb tsp4  1
.model switch nmos level=1 vto=0.5 kp=1e-4
m0  b0  g0  0 0 switch w=1000u l=1u
m1  b1  g1  0 0 switch w=1000u l=1u
m2  b2  g2  0 0 switch w=1000u l=1u
m3  b3  g3  0 0 switch w=1000u l=1u
m4  b4  g4  0 0 switch w=1000u l=1u
m5  b5  g5  0 0 switch w=1000u l=1u
mc0 bc0 gc0 0 0 switch w=1000u l=1u
mc1 bc1 gc1 0 0 switch w=1000u l=1u
ms0 s0  gs0 0 0 switch w=1000u l=1u
ms1 s1  gs1 0 0 switch w=1000u l=1u
ms2 s2  gs2 0 0 switch w=1000u l=1u
ms3 s3  gs3 0 0 switch w=1000u l=1u
ms4 s4  gs4 0 0 switch w=1000u l=1u
.param t_half = {{0.55 / 3.5e6}}
.param t_stop = {{20n + 3 * t_half}}
.csparam t_from = {{20n + 2 * t_half + 0.05 / 3.5e6}}
.csparam t_to   = {{20n + 2 * t_half + 0.50 / 3.5e6}}
.csparam t_stop = {{t_stop}}
.csparam v_from = 0.60
.csparam v_to   = 1.05
xcore   ramp 0 b0 b1 b2 b3 b4 b5 bc0 bc1 s0 s1 s2 s3 s4 core
vramp   ramp 0 pwl(0 0.55 20n 0.55 {{20n + t_half}} 1.10 {{20n + 2 * t_half}} 0.55 {{t_stop}} 1.10)
xtiming timing 0 timing timing timing timing timing timing timing timing
+       timing timing timing timing timing core
vtiming timing 0 pwl(0 0.55 20n 0.55 {{20n + t_half}} 1.10 {{20n + 2 * t_half}} 0.55 {{t_stop}} 1.10)
.include {sweep}
.end
"""

RANGES = (0, 1, 2)
FIGURES = (["monotonic", "c_range0_code0_pf", "c_range2_code63_pf", "c_timing_pf",
            "overlap_01_pct", "overlap_12_pct", "overlap_pct"]
           + [f"spread_step_{kind}_{unit}" for kind, unit in (("max", "pct"), ("min", "pct"), ("mean", "ff"),
                                                              ("high", "rel"), ("low", "rel"))]
           + [f"step_{kind}_range{k}_{unit}" for k in RANGES
              for kind, unit in (("max", "pct"), ("min", "pct"), ("mean", "ff"), ("high", "rel"),
                                 ("low", "rel"))])


class SweepError(Exception):
    pass


def sweep(case, folder):
    """Run the bank sweep on a core netlist from tests/cases and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = folder / "bank.sp"
    deck.write_text(HARNESS.format(core=CASES / case, sweep=SWEEP))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                         text=True, timeout=120)
    output = run.stdout + run.stderr
    if run.returncode or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise SweepError(output[-2000:])

    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.MULTILINE):
        figures[name] = float(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise SweepError(f"missing {missing}")
    return figures


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
# The synthetic cores have 1 pF on RAMP at the spread centre (840 fF of
# plate and 160 fF of spread bit 4), so range k of a bank with coarse
# capacitors of 500 fF starts at 1 + 0.5k pF. The spread sweep runs at code
# 32 of range 1, 1.66 pF at spread code 0.

def test_linear_bank(tmp_path):
    figures = sweep("bank_linear.spice", tmp_path)
    assert figures["monotonic"] == 1
    assert figures["c_range0_code0_pf"] == pytest.approx(1.0, rel=1e-3)
    assert figures["c_range2_code63_pf"] == pytest.approx(2.63, rel=1e-3)
    assert figures["c_timing_pf"] == pytest.approx(0.84, rel=1e-3)
    assert figures["spread_step_max_pct"] == pytest.approx(100 * 10 / 1660, rel=1e-3)
    assert figures["spread_step_min_pct"] == pytest.approx(100 * 10 / 1960, rel=1e-3)
    assert figures["spread_step_mean_ff"] == pytest.approx(10, rel=1e-3)
    assert figures["spread_step_high_rel"] == pytest.approx(1, rel=1e-3)
    assert figures["spread_step_low_rel"] == pytest.approx(1, rel=1e-3)
    for k in RANGES:
        start = 1000 + 500 * k
        assert figures[f"step_max_range{k}_pct"] == pytest.approx(100 * 10 / start, rel=1e-3)
        assert figures[f"step_min_range{k}_pct"] == pytest.approx(100 * 10 / (start + 620), rel=1e-3)
        assert figures[f"step_mean_range{k}_ff"] == pytest.approx(10, rel=1e-3)
        assert figures[f"step_high_range{k}_rel"] == pytest.approx(1, rel=1e-3)
        assert figures[f"step_low_range{k}_rel"] == pytest.approx(1, rel=1e-3)
    assert figures["overlap_01_pct"] == pytest.approx(100 * (1630 / 1500 - 1), rel=1e-3)
    assert figures["overlap_12_pct"] == pytest.approx(100 * (2130 / 2000 - 1), rel=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 * (2130 / 2000 - 1), rel=1e-3)


def test_largest_step_late(tmp_path):
    figures = sweep("bank_bit5_heavy.spice", tmp_path)
    mean = 790 / 63
    assert figures["monotonic"] == 1
    for k in RANGES:
        assert figures[f"step_max_range{k}_pct"] == pytest.approx(100 * 170 / (1310 + 500 * k), rel=1e-3)
        assert figures[f"step_mean_range{k}_ff"] == pytest.approx(mean, rel=1e-3)
        assert figures[f"step_high_range{k}_rel"] == pytest.approx(170 / mean, rel=1e-3)
        assert figures[f"step_low_range{k}_rel"] == pytest.approx(10 / mean, rel=1e-3)


def test_smallest_step_early(tmp_path):
    figures = sweep("bank_bit5_light.spice", tmp_path)
    mean = 625 / 63
    assert figures["monotonic"] == 1
    for k in RANGES:
        assert figures[f"step_min_range{k}_pct"] == pytest.approx(100 * 5 / (1310 + 500 * k), rel=1e-3)
        assert figures[f"step_low_range{k}_rel"] == pytest.approx(5 / mean, rel=1e-3)
        assert figures[f"step_high_range{k}_rel"] == pytest.approx(10 / mean, rel=1e-3)


# ---------------------------------------------------------------------------
# Worst overlap, in both orders
# ---------------------------------------------------------------------------

def test_gap_between_ranges_1_and_2(tmp_path):
    figures = sweep("bank_gap_12.spice", tmp_path)
    assert figures["overlap_01_pct"] == pytest.approx(100 * (1630 / 1500 - 1), rel=1e-3)
    assert figures["overlap_12_pct"] == pytest.approx(100 * (2130 / 2200 - 1), rel=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 * (2130 / 2200 - 1), rel=1e-3)


def test_gap_between_ranges_0_and_1(tmp_path):
    figures = sweep("bank_gap_01.spice", tmp_path)
    assert figures["overlap_01_pct"] == pytest.approx(100 * (1630 / 1700 - 1), rel=1e-3)
    assert figures["overlap_12_pct"] == pytest.approx(100 * (2330 / 2200 - 1), rel=1e-3)
    assert figures["overlap_pct"] == pytest.approx(100 * (1630 / 1700 - 1), rel=1e-3)


# ---------------------------------------------------------------------------
# Banks that are not monotonic
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["bank_bit5_short.spice", "bank_bit0_double.spice"])
def test_equal_codes(case, tmp_path):
    figures = sweep(case, tmp_path)
    assert figures["monotonic"] == 0
    for k in RANGES:
        assert figures[f"step_min_range{k}_pct"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("case, dipped", [("bank_fast_dip.spice", 0), ("bank_middle_dip.spice", 1),
                                          ("bank_slow_dip.spice", 2)])
def test_dip_in_one_range(case, dipped, tmp_path):
    figures = sweep(case, tmp_path)
    assert figures["monotonic"] == 0
    for k in RANGES:
        if k == dipped:
            assert figures[f"step_min_range{k}_pct"] < 0
        else:
            assert figures[f"step_min_range{k}_pct"] > 1e-4


def test_spread_dip(tmp_path):
    figures = sweep("bank_spread_dip.spice", tmp_path)
    assert figures["monotonic"] == 0
    assert figures["spread_step_min_pct"] == pytest.approx(-100 * 10 / 1810, rel=1e-3)
    assert figures["spread_step_mean_ff"] == pytest.approx(290 / 31, rel=1e-3)
    for k in RANGES:
        assert figures[f"step_min_range{k}_pct"] > 1e-4


def test_spread_flat(tmp_path):
    figures = sweep("bank_spread_flat.spice", tmp_path)
    assert figures["monotonic"] == 0
    assert figures["spread_step_min_pct"] == pytest.approx(0, abs=1e-4)
    assert figures["spread_step_low_rel"] == pytest.approx(0, abs=1e-3)
    for k in RANGES:
        assert figures[f"step_min_range{k}_pct"] > 1e-4


# ---------------------------------------------------------------------------
# Broken input
# ---------------------------------------------------------------------------

def test_missing_port(tmp_path):
    with pytest.raises(SweepError):
        sweep("bank_missing_port.spice", tmp_path)


def test_missing_core(tmp_path):
    with pytest.raises(SweepError):
        sweep("bank_absent.spice", tmp_path)
