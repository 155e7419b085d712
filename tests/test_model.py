# ---------------------------------------------------------------------------
# test_model.py            known-answer tests of the period model
# ---------------------------------------------------------------------------
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402
import period_model  # noqa: E402


def blocks(charge=10e-6, discharge=10e-6, delay_high=1e-12, delay_low=1e-12, load=0.0,
           resistance=1e3, bit_cap=None, kick_high=0.0, kick_low=0.0, spread_resistance=1e-3):
    voltage = np.linspace(0.2, 1.0, 81)
    return period_model.Blocks(
        v_low=0.35, v_high=0.75, ramp_voltage=voltage,
        charge_current=np.full_like(voltage, charge),
        discharge_current=np.full_like(voltage, discharge),
        load_charge=load, load_discharge=load,
        delay_cap=np.array([1e-12, 4e-12]),
        delay_high=np.array([delay_high, delay_high]),
        delay_low=np.array([delay_low, delay_low]),
        kick_high=np.array([kick_high, kick_high]),
        kick_low=np.array([kick_low, kick_low]),
        bit_cap=np.full(8, 15e-15) if bit_cap is None else bit_cap,
        switch_resistance=np.full(8, resistance),
        spread_cap=15e-15 * 2.0 ** np.arange(5),
        spread_resistance=spread_resistance / 2.0 ** np.arange(5))


# ---------------------------------------------------------------------------
# Equation
# ---------------------------------------------------------------------------

def test_ramp_alone_gives_two_c_dv_over_i():
    period = period_model.period(blocks(delay_high=0.0, delay_low=0.0), 2e-12, 2e-12, 0, 0)
    assert period == pytest.approx(2 * 2e-12 * 0.4 / 10e-6, rel=1e-9)


def test_unequal_currents_add_their_half_periods():
    period = period_model.period(blocks(charge=10e-6, discharge=20e-6, delay_high=0.0, delay_low=0.0),
                                 2e-12, 2e-12, 0, 0)
    assert period == pytest.approx(2e-12 * 0.4 / 10e-6 + 2e-12 * 0.4 / 20e-6, rel=1e-9)


def test_spread_switch_lag_shortens_the_period():
    # bit 4 alone on at the centre code, 240 fF through 62.5 Ohm on 2 pF
    fast = period_model.period(blocks(delay_high=0.0, delay_low=0.0, spread_resistance=1e3),
                               2e-12, 2e-12, 0, 0, level=0)
    centre = period_model.period(blocks(delay_high=0.0, delay_low=0.0, spread_resistance=1e3),
                                 2e-12, 2e-12, 0, 0, level=16)
    assert fast - centre == pytest.approx(4 * 62.5 * (240e-15) ** 2 / 2e-12, rel=1e-6)


def test_delay_carries_on_beyond_its_runs():
    assert period_model.extended(0.5, [1.0, 2.0, 4.0], [10.0, 12.0, 13.0]) == pytest.approx(9.0)
    assert period_model.extended(5.0, [1.0, 2.0, 4.0], [10.0, 12.0, 13.0]) == pytest.approx(13.5)
    assert period_model.extended(3.0, [1.0, 2.0, 4.0], [10.0, 12.0, 13.0]) == pytest.approx(12.5)


def test_depths_of_a_period_linear_in_the_level():
    periods = {16 + offset: 250e-9 * (1 + 0.005 * offset) for offset in range(-6, 7)}
    fast, slow = model.depths(periods, 6)
    assert fast == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-9)
    assert slow == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-9)
    fast, slow = model.depths(periods, 3)
    assert fast == pytest.approx(100 * (1 / 0.985 - 1), rel=1e-9)


def test_spread_code_outside_its_bits_fails():
    with pytest.raises(period_model.ModelError, match="spread code"):
        period_model.period(blocks(), 2e-12, 2e-12, 0, 0, level=32)


def test_load_time_adds_to_each_half():
    base = period_model.period(blocks(), 2e-12, 2e-12, 0, 0)
    period = period_model.period(blocks(load=3e-9), 2e-12, 2e-12, 0, 0)
    assert period - base == pytest.approx(6e-9, rel=1e-9)


def test_load_time_of_a_linear_load_in_both_directions():
    # 0.5 pF of load on a ramp at 5 V/us, ramp cell at 10 uA either way
    sweep = np.linspace(0.2, 1.0, 81)
    time = np.linspace(0, 160e-9, 16001)
    rising = 0.3 + 5e6 * time
    charge = period_model.load_time(time, rising, np.full_like(time, 10e-6 - 0.5e-12 * 5e6),
                                    sweep, np.full_like(sweep, 10e-6), 0.35, 0.75)
    assert charge == pytest.approx(0.5e-12 * 0.4 / 10e-6, rel=1e-3)
    falling = 0.9 - 5e6 * time
    discharge = period_model.load_time(time, falling, np.full_like(time, -10e-6 + 0.5e-12 * 5e6),
                                       sweep, np.full_like(sweep, -10e-6), 0.35, 0.75)
    assert discharge == pytest.approx(0.5e-12 * 0.4 / 10e-6, rel=1e-3)


def test_load_time_fails_outside_the_thresholds():
    sweep = np.linspace(0.2, 1.0, 81)
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(period_model.ModelError, match="too few points"):
        period_model.load_time(time, np.full_like(time, 0.9), np.zeros_like(time),
                               sweep, np.full_like(sweep, 10e-6), 0.35, 0.75)


def test_each_delay_counts_twice_at_equal_currents():
    base = period_model.period(blocks(), 2e-12, 2e-12, 0, 0)
    high = period_model.period(blocks(delay_high=5e-9 + 1e-12), 2e-12, 2e-12, 0, 0)
    low = period_model.period(blocks(delay_low=3e-9 + 1e-12), 2e-12, 2e-12, 0, 0)
    assert high - base == pytest.approx(10e-9, rel=1e-9)
    assert low - base == pytest.approx(6e-9, rel=1e-9)


def test_overshoot_scales_with_the_current_ratio():
    base = period_model.period(blocks(charge=10e-6, discharge=20e-6), 2e-12, 2e-12, 0, 0)
    high = period_model.period(blocks(charge=10e-6, discharge=20e-6, delay_high=4e-9 + 1e-12),
                               2e-12, 2e-12, 0, 0)
    assert high - base == pytest.approx(4e-9 * 1.5, rel=1e-9)


def test_kicks_shorten_the_high_and_lengthen_the_low_excursion():
    base = period_model.period(blocks(charge=10e-6, discharge=20e-6), 2e-12, 2e-12, 0, 0)
    high = period_model.period(blocks(charge=10e-6, discharge=20e-6, kick_high=4e-15), 2e-12, 2e-12, 0, 0)
    low = period_model.period(blocks(charge=10e-6, discharge=20e-6, kick_low=4e-15), 2e-12, 2e-12, 0, 0)
    assert high - base == pytest.approx(-4e-15 / 20e-6, rel=1e-9)
    assert low - base == pytest.approx(4e-15 / 10e-6, rel=1e-9)


def test_excursion_moves_the_capacitor_as_asked():
    corners = period_model.excursion(0.35, 0.75, 2e-12, 10e-6, 20e-6)
    time = np.linspace(0, corners[-1][0], 200001)
    current = np.interp(time, [c[0] for c in corners], [c[1] for c in corners])
    volts = 0.25 + np.concatenate(([0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time)))) / 2e-12
    assert volts.max() == pytest.approx(0.90, abs=2e-3)
    assert volts.min() == pytest.approx(0.20, abs=2e-3)
    assert volts[-1] == pytest.approx(0.45, abs=2e-3)
    assert period_model.delivered(corners, 0, corners[1][0]) == pytest.approx(10e-6 * corners[1][0])


def test_on_switch_shortens_the_period():
    caps = np.array([15e-15 * 2 ** bit for bit in range(6)] + [900e-15, 600e-15])
    off = period_model.period(blocks(bit_cap=caps), 2e-12, 2e-12, 0, 0)
    on = period_model.period(blocks(bit_cap=caps), 2e-12, 2e-12, 32, 0)
    assert off - on == pytest.approx(4 * 1e3 * caps[5] ** 2 / 2e-12, rel=1e-9)
    middle = period_model.period(blocks(bit_cap=caps), 2e-12, 2e-12, 0, 1)
    assert off - middle == pytest.approx(4 * 1e3 * caps[6] ** 2 / 2e-12, rel=1e-9)
    slow = period_model.period(blocks(bit_cap=caps), 2e-12, 2e-12, 0, 2)
    assert off - slow == pytest.approx(4 * 1e3 * (caps[6] ** 2 + caps[7] ** 2) / 2e-12, rel=1e-9)


def test_range_select_is_a_thermometer_code():
    assert list(period_model.on_switches(0, 0)) == [False] * 8
    assert list(period_model.on_switches(1, 1)) == [True] + [False] * 5 + [True, False]
    assert list(period_model.on_switches(32, 2)) == [False] * 5 + [True, True, True]
    with pytest.raises(period_model.ModelError, match="range"):
        period_model.on_switches(0, 3)


def test_rising_and_falling_core_each_set_their_half():
    quick = blocks(charge=10e-6, discharge=20e-6, delay_high=0.0, delay_low=0.0)
    period = period_model.period(quick, 2e-12, 3e-12, 0, 0)
    assert period == pytest.approx(2e-12 * 0.4 / 10e-6 + 3e-12 * 0.4 / 20e-6, rel=1e-9)
    period = period_model.period(quick, 3e-12, 2e-12, 0, 0)
    assert period == pytest.approx(3e-12 * 0.4 / 10e-6 + 2e-12 * 0.4 / 20e-6, rel=1e-9)


def test_swing_windows_cross_the_thresholds():
    corners, rise, fall = period_model.swing(0.35, 0.75, 5e6)
    time = [corner[0] for corner in corners]
    volts = [corner[1] for corner in corners]
    assert volts[0] == pytest.approx(0.2)
    assert np.interp(rise, time, volts) == pytest.approx([0.35, 0.75])
    assert np.interp(fall, time, volts) == pytest.approx([0.75, 0.35])
    assert rise[1] - rise[0] == pytest.approx(0.4 / 5e6)
    assert time[3] < rise[0] < rise[1] < time[4] < fall[0] < fall[1] < time[5]
    with pytest.raises(period_model.ModelError):
        period_model.swing(0.75, 0.35, 5e6)


def test_code_outside_the_bank_fails():
    with pytest.raises(period_model.ModelError):
        period_model.period(blocks(), 2e-12, 2e-12, 64, 0)
    with pytest.raises(period_model.ModelError):
        period_model.period(blocks(), 2e-12, 2e-12, 0, -1)


def test_check_rejects_garbled_blocks():
    late = blocks()
    late.kick_low = late.kick_low[:1]
    with pytest.raises(period_model.ModelError, match="kick_low"):
        late.check()
    broken = blocks(discharge=-10e-6)
    with pytest.raises(period_model.ModelError, match="discharge_current"):
        broken.check()
    swapped = blocks()
    swapped.v_low, swapped.v_high = swapped.v_high, swapped.v_low
    with pytest.raises(period_model.ModelError, match="out of order"):
        swapped.check()
    short = blocks()
    short.switch_resistance = short.switch_resistance[:7]
    with pytest.raises(period_model.ModelError, match="both coarse"):
        short.check()
    single = blocks()
    single.bit_cap = single.bit_cap[:7]
    with pytest.raises(period_model.ModelError, match="both coarse"):
        single.check()


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_monotonic_sees_a_rise_in_any_range():
    falling = np.linspace(5e6, 4e6, 64)
    rising = falling.copy()
    rising[40] = rising[39] * 1.001
    level = falling.copy()
    level[16] = level[15]
    assert period_model.monotonic(falling, falling, falling) == 1
    assert period_model.monotonic(rising, falling, falling) == 0
    assert period_model.monotonic(falling, rising, falling) == 0
    assert period_model.monotonic(falling, falling, rising) == 0
    assert period_model.monotonic(falling, level, falling) == 0


def test_max_step_picks_the_larger_range_in_every_order():
    small = 4e6 * 0.999 ** np.arange(64)
    large = small.copy()
    large[21:] *= 0.99
    worst = 100 * (1 / (0.999 * 0.99) - 1)
    assert period_model.max_step_pct(small, small, large) == pytest.approx(worst, rel=1e-6)
    assert period_model.max_step_pct(small, large, small) == pytest.approx(worst, rel=1e-6)
    assert period_model.max_step_pct(large, small, small) == pytest.approx(worst, rel=1e-6)
    assert period_model.max_step_pct(small, small, small) == pytest.approx(100 * (1 / 0.999 - 1), rel=1e-6)


def test_bit_caps_from_the_bank():
    fast = 1.9e-12 + 14e-15 * np.arange(64)
    caps = period_model.bit_caps([fast, fast + 0.8e-12, fast + 1.5e-12])
    assert len(caps) == 8
    assert caps[0] == pytest.approx(14e-15)
    assert caps[5] == pytest.approx(32 * 14e-15)
    assert caps[6] == pytest.approx(0.8e-12)
    assert caps[7] == pytest.approx(0.7e-12)
    with pytest.raises(period_model.ModelError, match="ranges"):
        period_model.bit_caps([fast, fast + 0.8e-12])
    with pytest.raises(period_model.ModelError, match="64"):
        period_model.bit_caps([fast, fast, fast[:63]])


def test_reversal_of_a_step_is_the_step():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 37e-9, 10e-6, -8e-6)
    assert period_model.reversal_time(time, current, 5e-9, 90e-9) == pytest.approx(37e-9, abs=0.1e-9)


def test_reversal_of_a_slow_turn_counts_its_charge():
    time = np.linspace(0, 100e-9, 2001)
    # linear from +10 uA at 30 ns to -10 uA at 50 ns, then a late tail
    current = np.interp(time, [0, 30e-9, 50e-9, 100e-9], [10e-6, 10e-6, -10e-6, -10e-6])
    assert period_model.reversal_time(time, current, 10e-9, 90e-9) == pytest.approx(40e-9, abs=1e-12)
    current = np.interp(time, [0, 30e-9, 50e-9, 100e-9], [-10e-6, -10e-6, 10e-6, 10e-6])
    assert period_model.reversal_time(time, current, 10e-9, 90e-9) == pytest.approx(40e-9, abs=1e-12)


def test_reversal_without_a_turn_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(period_model.ModelError, match="does not turn"):
        period_model.reversal_time(time, np.full_like(time, 1e-6), 10e-9, 90e-9)
    with pytest.raises(period_model.ModelError, match="outside"):
        period_model.reversal_time(time, np.full_like(time, 1e-6), 10e-9, 200e-9)


def test_loop_delays_from_a_synthetic_run():
    corners = [(0, 10e-6), (100e-9, 10e-6), (100.1e-9, -10e-6), (220e-9, -10e-6), (220.1e-9, 10e-6),
               (300e-9, 10e-6)]
    time = np.linspace(0, 300e-9, 30001)
    ramp = np.interp(time, [0, 100e-9, 220e-9, 300e-9], [0.25, 0.85, 0.25, 0.65])
    cross_high = (0.75 - 0.25) / 0.6 * 100e-9
    cross_low = 100e-9 + (0.85 - 0.35) / 0.6 * 120e-9
    current = np.where(time < cross_high + 6e-9, 10e-6, -10e-6)
    current = np.where(time > cross_low + 4e-9, 10e-6, current)
    high, low, kick_high, kick_low = model.loop_delays(time, ramp, current, corners, 0.35, 0.75)
    assert high == pytest.approx(6e-9, abs=0.02e-9)
    assert low == pytest.approx(4e-9, abs=0.02e-9)
    # the source delivers 10 uA for 100 ns - cross_high, then sinks until the ramp is back at VH
    back_high = 100e-9 + (0.85 - 0.75) / 0.6 * 120e-9
    assert kick_high == pytest.approx(10e-6 * (100e-9 - cross_high) - 10e-6 * (back_high - 100.1e-9),
                                      abs=1e-17)
    back_low = 220e-9 + (0.35 - 0.25) / 0.4 * 80e-9
    assert kick_low == pytest.approx(-10e-6 * (220e-9 - cross_low) + 10e-6 * (back_low - 220.1e-9),
                                     abs=1e-17)


def test_loop_delays_fail_without_the_second_crossing():
    corners = [(0, 10e-6), (100e-9, 10e-6)]
    time = np.linspace(0, 100e-9, 1001)
    ramp = np.interp(time, [0, 100e-9], [0.25, 0.85])
    with pytest.raises(model.BenchError, match="does not cross"):
        model.loop_delays(time, ramp, np.full_like(time, 10e-6), corners, 0.35, 0.75)


# ---------------------------------------------------------------------------
# Block results
# ---------------------------------------------------------------------------

def test_values_parse_and_fail_when_garbled():
    log = "model_dc: v_vl = 0.35\nmodel_dc: v_vh = 7.5e-01\nother: v_vl = 9\n"
    assert model.parse_values(log, "model_dc:", ["v_vl", "v_vh"]) == {"v_vl": 0.35, "v_vh": 0.75}
    with pytest.raises(model.BenchError, match="lacks v_b0"):
        model.parse_values(log, "model_dc:", ["v_vl", "v_b0"])
    with pytest.raises(model.BenchError, match="not a number"):
        model.parse_values("model_dc: v_vl = 0.3.5\n", "model_dc:", ["v_vl"])
    with pytest.raises(model.BenchError, match="twice"):
        model.parse_values(log + "model_dc: v_vl = 0.36\n", "model_dc:", ["v_vl"])


def test_wire_loads_map_the_top_cell_nets(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt top VDD VSS RAMP\ncw_ramp  RAMP  VSS 10f\ncw_pb PB VDD 5f\n.ends top\n")
    assert model.wire_loads(top) == ["cw_ramp ramp 0 10f", "cw_pb pb vdd 5f"]
    top.write_text(".subckt top VDD VSS RAMP\n.ends top\n")
    with pytest.raises(model.BenchError, match="no estimated wire loads"):
        model.wire_loads(top)


# ---------------------------------------------------------------------------
# Whole-circuit records
# ---------------------------------------------------------------------------

def test_each_record_holds_its_periods():
    model_freqs = [np.full(64, 5e6), np.full(64, 4e6), np.linspace(3.2e6, 2.5e6, 64)]
    stops = model.records(SimpleNamespace(start=0.5e-6, periods=8), model_freqs)
    assert len(stops) == 12
    assert stops[0, 0] == pytest.approx(0.5e-6 + 9 * 200e-9 * 1.05)
    assert stops[2, 63] == pytest.approx(0.5e-6 + 9 * 400e-9 * 1.05)
    assert max(stops, key=stops.get) == (2, 63)


def test_whole_periods_in_a_window():
    assert model.whole_periods(4e6, 1e-6, 3.5e-6) == 9
    assert model.whole_periods(2e6, 1e-6, 3.5e-6) == 4
    assert model.whole_periods(4e6, 1e-6, 1.2e-6) == -1


def test_window_with_too_few_periods_fails():
    stops = {(0, 0): 0.5e-6 + 9 * 200e-9 * 1.05, (2, 63): 0.5e-6 + 9 * 400e-9 * 1.05}
    model.check_windows({(0, 0): 5e6, (2, 63): 2.5e6}, stops, 0.5e-6, 8)
    with pytest.raises(model.BenchError, match="range 2 code 63"):
        model.check_windows({(0, 0): 5e6, (2, 63): 1.25e6}, stops, 0.5e-6, 8)
    with pytest.raises(model.BenchError, match="range 0 code 0"):
        model.check_windows({(0, 0): 2.5e6, (2, 63): 2.5e6}, stops, 0.5e-6, 8)
