import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402
from spice import BenchError  # noqa: E402


# WINDOW DRIFT

def test_drift_is_the_spread_against_the_mid_window_value():
    currents = [40.4e-6, 40.2e-6, 40.0e-6, 39.6e-6, 39.2e-6]
    assert pump.window_drift(currents) == pytest.approx(1.2 / 40.0 * 100)


def test_drift_reads_a_peak_inside_the_window_in_either_direction():
    currents = [40.0e-6, 40.5e-6, 40.8e-6, 41.0e-6, 40.6e-6]
    assert pump.window_drift(currents) == pytest.approx(1.0 / 40.8 * 100)
    assert pump.window_drift(currents[::-1]) == pytest.approx(1.0 / 40.8 * 100)


def test_drift_rejects_garbled_tables():
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, 39e-6])
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, 39e-6, 38e-6, 37e-6])
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, np.nan, 38e-6])
    with pytest.raises(BenchError):
        pump.window_drift([40e-6, -39e-6, 38e-6])


def test_window_levels_span_the_control_window():
    levels = pump.window_levels(0.665)
    assert levels[0] == pytest.approx(0.20)
    assert levels[-1] == pytest.approx(0.465)
    assert levels[len(levels) // 2] == pytest.approx(0.665 / 2)


# TRIM LAW

def test_trim_levels_drive_six_bits_least_first():
    assert pump.trim_levels(9) == "high 0 0 high 0 0"
    assert pump.trim_levels(16) == "0 0 0 0 high 0"
    assert pump.trim_levels(32) == "0 0 0 0 0 high"
    assert pump.trim_levels(63) == "high high high high high high"
    with pytest.raises(BenchError):
        pump.trim_levels(64)
    with pytest.raises(BenchError):
        pump.trim_levels(-1)


def test_trim_width_matches_the_pump_and_the_top_level():
    spice_dir = Path(__file__).resolve().parent.parent / "spice"
    header = next(line for line in (spice_dir / "cp.sp").read_text().splitlines() if line.startswith(".subckt cp "))
    assert [port for port in header.split() if port.startswith("trim")] == [f"trim{k}" for k in range(pump.TRIM_BITS)]
    top = (spice_dir / "pll.sp").read_text()
    instance = next(line for line in top.splitlines() if line.startswith("xcp "))
    assert [net for net in instance.split() if net.startswith("trim")] == [f"trim{k}" for k in range(pump.TRIM_BITS)]
    for k in range(pump.TRIM_BITS):
        assert f"cw_trim{k} trim{k} vss" in top


def test_behavioural_pump_has_the_pump_ports_and_law():
    benches_dir = Path(__file__).resolve().parent.parent / "benches"
    spice_dir = benches_dir.parent / "spice"
    header = next(line for line in (spice_dir / "cp.sp").read_text().splitlines() if line.startswith(".subckt cp "))
    text = (benches_dir / "behavioural.sp").read_text()
    model = next(line for line in text.splitlines() if line.startswith(".subckt cp_behavioural "))
    assert model.split()[2:] == header.split()[2:]
    assert "{1.25e-6/(0.7*res_scale)}" in text and "32*(v(trim5) > 0.5*v(vdd))" in text


def test_bench_codes_cover_both_ends_the_nominal_and_the_sixth_leg():
    assert {0, pump.TRIM_NOMINAL, 31, 32, 63} <= set(pump.TRIM_CODES)
    assert (16 + pump.TRIM_NOMINAL) * pump.UNIT_CURRENT == pytest.approx(40e-6)


def test_trim_step_of_the_design_law():
    codes = [0, 16, 31, 32, 63]
    currents = [(16 + code) * 1.25e-6 for code in codes]
    step, residual = pump.trim_step(codes, currents)
    assert step == pytest.approx(1.25e-6)
    assert residual == pytest.approx(0.0, abs=1e-9)


def test_trim_step_reports_a_bent_law_in_steps():
    codes = [0, 9, 16, 31]
    currents = [(16 + code) * 1.6e-6 for code in codes]
    currents[-1] -= 0.8e-6
    step, residual = pump.trim_step(codes, currents)
    # Half a step off at code 31 pulls the fitted step to 1.574 uA and leaves 0.16 steps.
    assert step == pytest.approx(1.5735e-6, rel=1e-4)
    assert residual == pytest.approx(0.1607, abs=1e-3)


def test_trim_step_rejects_a_falling_or_short_law():
    with pytest.raises(BenchError):
        pump.trim_step([0, 31], [75.2e-6, 25.6e-6])
    with pytest.raises(BenchError):
        pump.trim_step([9], [40e-6])
    with pytest.raises(BenchError):
        pump.trim_step([0, 9, 9], [25.6e-6, 40e-6, 40e-6])


def test_law_error_is_zero_on_the_design_law_at_any_corner():
    codes = [0, 16, 31, 32, 63]
    currents = [(16 + code) * 1.25e-6 * 0.665 / (0.7 * 0.8) for code in codes]
    assert pump.law_error(codes, currents, 0.665, 0.8) == pytest.approx(0.0, abs=1e-9)
    currents = [(16 + code) * 1.25e-6 * 0.665 / (0.7 * 1.2) for code in codes]
    assert pump.law_error(codes, currents, 0.665, 1.2) == pytest.approx(0.0, abs=1e-9)


def test_law_error_keeps_the_sign_of_the_worst_code_in_either_order():
    codes = [0, 63]
    assert pump.law_error(codes, [20.1e-6, 97.5e-6], 0.7, 1.0) == pytest.approx((97.5 / 98.75 - 1) * 100)
    assert pump.law_error(codes[::-1], [97.5e-6, 20.1e-6], 0.7, 1.0) == pytest.approx((97.5 / 98.75 - 1) * 100)
    assert pump.law_error(codes, [20.5e-6, 98.5e-6], 0.7, 1.0) == pytest.approx((20.5 / 20.0 - 1) * 100)


def test_law_error_catches_the_five_bit_unit():
    codes = [0, 16, 31, 63]
    currents = [(16 + code) * 1.6e-6 for code in codes]
    assert pump.law_error(codes, currents, 0.7, 1.0) == pytest.approx(28.0)
    with pytest.raises(BenchError):
        pump.law_error(codes, currents[:3], 0.7, 1.0)


# CHARGE GAIN

SET = np.array([-100, -20, -5, 5, 20, 100]) * 1e-12


def test_span_gain_of_an_ideal_pump_is_its_current_at_every_span():
    measured = SET * 1.001
    charges = 40e-6 * measured - 0.13e-15
    for span in (5e-12, 20e-12, 100e-12):
        assert pump.span_gain(SET, measured, charges, span) == pytest.approx(40e-6, rel=1e-9)


def test_span_gain_reads_only_its_own_pair():
    charges = 40e-6 * SET
    charges[2] -= 0.02e-15
    assert pump.span_gain(SET, SET, charges, 5e-12) == pytest.approx(42e-6)
    assert pump.span_gain(SET, SET, charges, 20e-12) == pytest.approx(40e-6)


def test_span_gain_catches_a_doubled_current_and_a_swapped_sign():
    assert pump.span_gain(SET, SET, 80e-6 * SET, 20e-12) == pytest.approx(80e-6)
    assert pump.span_gain(SET, SET, -40e-6 * SET, 20e-12) == pytest.approx(-40e-6)


def test_span_gain_rejects_a_missing_span_swapped_edges_and_garbled_runs():
    charges = 40e-6 * SET
    with pytest.raises(BenchError):
        pump.span_gain(SET, SET, charges, 50e-12)
    with pytest.raises(BenchError):
        pump.span_gain(SET, -SET, charges, 20e-12)
    with pytest.raises(BenchError):
        pump.span_gain(SET, SET, charges[:-1], 20e-12)
    with pytest.raises(BenchError):
        pump.span_gain(SET, SET, np.where(SET == 20e-12, np.nan, charges), 20e-12)
    with pytest.raises(BenchError):
        pump.span_gain(np.append(SET, 20e-12), np.append(SET, 20e-12), np.append(charges, 0.8e-15), 20e-12)


def test_worst_gain_error_picks_the_ratio_furthest_from_one_in_either_order():
    assert pump.worst_gain_error({"low": 0.97, "high": 1.02}) == ("low", pytest.approx(3.0))
    assert pump.worst_gain_error({"high": 1.02, "low": 0.97}) == ("low", pytest.approx(3.0))
    assert pump.worst_gain_error({"low": 0.98, "high": 1.04}) == ("high", pytest.approx(4.0))
    assert pump.worst_gain_error({"high": 1.04, "low": 0.98}) == ("high", pytest.approx(4.0))


def test_worst_gain_error_rejects_no_ratio_and_garbled_ratios():
    with pytest.raises(BenchError):
        pump.worst_gain_error({})
    with pytest.raises(BenchError):
        pump.worst_gain_error({"low": np.nan, "high": 1.0})
    with pytest.raises(BenchError):
        pump.worst_gain_error({"low": -1.0})


def test_gain_cases_cover_the_taps_the_end_codes_and_three_spans():
    assert sorted(pump.GAIN_TAPS.values()) == pytest.approx([1 / 3, 2 / 3])
    assert set(pump.GAIN_CODES) == {3, 49}
    assert set(pump.GAIN_SPANS_PS) == {5, 20, 100}
    assert pump.GAIN_CYCLES >= 20
    assert pump.MAX_GAIN_ERROR_PCT == 3


# RESET OVERLAP

def test_overlap_floor_moves_each_nominal_by_the_seeds_shift():
    nominals = {"low_code3": 90e-12, "high_code49": 80e-12}
    seeds = [77e-12, 79e-12, 81e-12]
    floor = pump.overlap_floor(nominals, "high_code49", seeds)
    assert floor["sigma"] == pytest.approx(2e-12)
    assert floor["mean"] == pytest.approx(79e-12)
    assert floor["point"] == "high_code49"
    assert floor["least"] == pytest.approx(79e-12 - 6e-12)


def test_overlap_floor_finds_the_least_point_in_either_order():
    seeds = [88e-12, 90e-12, 92e-12]
    for nominals in ({"low_code3": 90e-12, "high_code49": 80e-12}, {"high_code49": 80e-12, "low_code3": 90e-12}):
        floor = pump.overlap_floor(nominals, "low_code3", seeds)
        assert floor["point"] == "high_code49"
        assert floor["least"] == pytest.approx(80e-12 - 6e-12)


def test_overlap_floor_rejects_too_few_seeds_and_garbled_input():
    nominals = {"low_code3": 90e-12}
    with pytest.raises(BenchError):
        pump.overlap_floor(nominals, "low_code3", [90e-12])
    with pytest.raises(BenchError):
        pump.overlap_floor(nominals, "low_code3", [90e-12, np.nan])
    with pytest.raises(BenchError):
        pump.overlap_floor(nominals, "high_code49", [90e-12, 91e-12])
    with pytest.raises(BenchError):
        pump.overlap_floor({"low_code3": np.nan}, "low_code3", [90e-12, 91e-12])


def test_overlap_runs_enough_fixed_seeds():
    assert len(pump.OVERLAP_SEEDS) >= 20
    assert len(set(pump.OVERLAP_SEEDS)) == len(pump.OVERLAP_SEEDS)
    assert pump.MIN_RESET_PS == 60
