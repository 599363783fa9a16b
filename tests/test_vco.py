import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vco  # noqa: E402
from spice import BenchError  # noqa: E402


def quadrature_waves(frequency, lag_deg, stop, step=1e-12, vdd=0.7, supply=-5e-3):
    """Differential I and Q sine pairs, Q lagging I by lag_deg, and a constant supply current."""
    time = np.arange(0.0, stop, step)
    angle = 2 * np.pi * frequency * time
    lag = np.radians(lag_deg)
    wave = {
        "ip": vdd / 2 * (1 + np.sin(angle)),
        "in": vdd / 2 * (1 - np.sin(angle)),
        "qp": vdd / 2 * (1 + np.sin(angle - lag)),
        "qn": vdd / 2 * (1 - np.sin(angle - lag)),
        "supply": np.full_like(time, supply),
    }
    return time, wave


# WINDOW FIGURES

def test_window_figures_read_frequency_phase_and_power():
    time, wave = quadrature_waves(4e9, 90.0, 3e-9)
    figures = vco.window_figures(time, wave, (0.5e-9, 2.9e-9), 0.7)
    assert figures["frequency"] == pytest.approx(4e9, rel=1e-4)
    assert figures["phase"] == pytest.approx(90.0, abs=0.2)
    assert figures["power"] == pytest.approx(3.5e-3, rel=1e-3)


def test_window_figures_give_negative_phase_when_q_leads():
    time, wave = quadrature_waves(4e9, -90.0, 3e-9)
    assert vco.window_figures(time, wave, (0.5e-9, 2.9e-9), 0.7)["phase"] == pytest.approx(-90.0, abs=0.2)


def test_window_figures_fail_without_enough_edges():
    time, wave = quadrature_waves(1e9, 90.0, 3e-9)
    with pytest.raises(BenchError):
        vco.window_figures(time, wave, (0.5e-9, 1.6e-9), 0.7)


def test_window_figures_fail_on_a_stopped_ring():
    time, wave = quadrature_waves(4e9, 90.0, 3e-9)
    wave["ip"] = np.full_like(time, 0.35)
    wave["in"] = np.full_like(time, 0.35)
    with pytest.raises(BenchError):
        vco.window_figures(time, wave, (0.5e-9, 2.9e-9), 0.7)


# SCHEDULE

def test_vtune_source_holds_each_point_through_its_window():
    vtunes = [0.2, 0.3, 0.4]
    points = vco.vtune_source(vtunes)[4:-1].split()
    times = np.array(points[0::2], dtype=float)
    values = np.array(points[1::2], dtype=float)
    for (begin, end), expected in zip(vco.schedule(3), vtunes):
        assert np.interp(begin, times, values) == pytest.approx(expected)
        assert np.interp(end, times, values) == pytest.approx(expected)


# OVERLAP

def test_overlap_takes_the_smaller_range_of_the_pair():
    low = [3.0, 3.5]
    high = [4.0, 4.1]
    # Overlap 0.5 against ranges 1.0 and 0.6.
    assert vco.overlap_pct(low, high) == pytest.approx(0.5 / 0.6 * 100)


def test_overlap_picks_the_least_pair_in_either_order():
    low = [3.0, 3.4, 3.9]
    high = [3.6, 4.0, 4.5]
    first = vco.overlap_pct(low, high)
    assert first == pytest.approx(0.1 / 0.6 * 100)
    low = [3.0, 3.5, 3.9]
    high = [3.6, 4.1, 4.5]
    assert vco.overlap_pct(low, high) == pytest.approx(0.1 / 0.6 * 100)
    low = [3.0, 3.55, 3.9]
    high = [3.6, 4.0, 4.5]
    assert vco.overlap_pct(low, high) == pytest.approx(0.05 / 0.45 * 100)


def test_overlap_is_negative_for_a_gap():
    assert vco.overlap_pct([3.0, 3.7], [3.5, 4.2]) == pytest.approx(-0.2 / 0.5 * 100)


def test_overlap_rejects_garbled_edges():
    with pytest.raises(BenchError):
        vco.overlap_pct([3.0, 3.5], [4.0])
    with pytest.raises(BenchError):
        vco.overlap_pct([3.0, np.nan], [4.0, 4.5])
    with pytest.raises(BenchError):
        vco.overlap_pct([3.0, 4.6], [4.0, 4.5])


# KVCO

def test_kvco_of_a_straight_line_is_flat():
    vtunes = vco.vtune_points(0.7)
    frequencies = [3.5e9 + 2e9 * (v - 0.2) for v in vtunes]
    figures = vco.kvco_figures(vtunes, frequencies)
    assert figures["mid"] == pytest.approx(2e9)
    assert figures["low"] == pytest.approx(2e9)
    assert figures["high"] == pytest.approx(2e9)
    assert figures["flatness"] == pytest.approx(1.0)


def test_kvco_flatness_reports_the_tap_furthest_from_the_secant():
    vtunes = vco.vtune_points(0.7)
    compressive = [3.5e9 + 4e9 * (v - 0.2) - 4e9 * (v - 0.2) ** 2 for v in vtunes]
    figures = vco.kvco_figures(vtunes, compressive)
    assert figures["low"] > figures["mid"] > figures["high"]
    assert figures["flatness"] == pytest.approx(figures["high"] / figures["mid"])
    expansive = [3.5e9 + 1e9 * (v - 0.2) + 10e9 * (v - 0.2) ** 2 for v in vtunes]
    figures = vco.kvco_figures(vtunes, expansive)
    assert figures["flatness"] == pytest.approx(figures["high"] / figures["mid"])
    assert figures["flatness"] > 1


def test_kvco_rejects_a_falling_curve_and_missing_points():
    vtunes = vco.vtune_points(0.7)
    with pytest.raises(BenchError):
        vco.kvco_figures(vtunes, [4.5e9 - 1e9 * v for v in vtunes])
    with pytest.raises(BenchError):
        vco.kvco_figures(vtunes[:4], [3.6e9, 3.8e9, 4.0e9, 4.2e9])


# TUNING BAND

def test_tuning_band_picks_the_lock_point_nearest_mid_window():
    vtunes = [0.2, 0.35, 0.5]
    curves = {3: [3.5e9, 3.8e9, 4.1e9], 4: [3.8e9, 4.1e9, 4.4e9]}
    band, vtune = vco.tuning_band(vtunes, curves, 4.0e9, 0.7)
    assert band == 4
    assert vtune == pytest.approx(0.3)
    curves = {3: [3.7e9, 4.0e9, 4.3e9], 4: [3.95e9, 4.25e9, 4.55e9]}
    assert vco.tuning_band(vtunes, curves, 4.0e9, 0.7) == (3, pytest.approx(0.35))


def test_tuning_band_fails_when_no_band_holds_the_target():
    with pytest.raises(BenchError):
        vco.tuning_band([0.2, 0.5], {0: [3.0e9, 3.5e9], 1: [4.2e9, 4.6e9]}, 4.0e9, 0.7)



# WINDOW

def test_window_spans_whole_periods_at_low_frequency():
    assert vco.window_for(10e9) == pytest.approx(vco.WINDOW)
    assert vco.window_for(1e9) == pytest.approx(vco.WINDOW_PERIODS * 1e-9)


# SEGMENTS

def test_segment_ratios_of_a_straight_line_are_one():
    vtunes = vco.vtune_points(0.7)
    secant, ratios = vco.segment_ratios(vtunes, [3.5e9 + 3e9 * (v - 0.2) for v in vtunes])
    assert secant == pytest.approx(3e9)
    assert ratios == pytest.approx([1.0, 1.0, 1.0, 1.0])


def test_segment_ratios_of_a_compressive_curve_fall_with_vtune():
    vtunes = vco.vtune_points(0.7)
    # f = 4 GHz/V * x - 4 GHz/V^2 * x^2 with x = v - 0.2: the tap secant is the slope at x = 0.15.
    frequencies = [3.5e9 + 4e9 * (v - 0.2) - 4e9 * (v - 0.2) ** 2 for v in vtunes]
    secant, ratios = vco.segment_ratios(vtunes, frequencies)
    assert secant == pytest.approx(4e9 * (1 - 2 * 0.15))
    slopes = [4e9 * (1 - (a + b - 0.4)) for a, b in zip(vtunes[:-1], vtunes[1:])]
    assert ratios == pytest.approx([s / secant for s in slopes])
    assert list(ratios) == sorted(ratios, reverse=True)


def test_kvco_inner_figures_name_the_segments_between_the_taps():
    vtunes = vco.vtune_points(0.7)
    frequencies = [3.5e9 + 4e9 * (v - 0.2) - 4e9 * (v - 0.2) ** 2 for v in vtunes]
    figures = vco.kvco_figures(vtunes, frequencies)
    _, ratios = vco.segment_ratios(vtunes, frequencies)
    assert figures["inner_low"] == pytest.approx(ratios[1])
    assert figures["inner_high"] == pytest.approx(ratios[2])
    assert figures["inner_low"] > 1 > figures["inner_high"]


def test_furthest_from_one_in_either_order():
    assert vco.furthest_from_one([1.08, 0.90]) == pytest.approx(0.90)
    assert vco.furthest_from_one([0.90, 1.08]) == pytest.approx(0.90)
    assert vco.furthest_from_one([0.95, 1.12]) == pytest.approx(1.12)
    with pytest.raises(BenchError):
        vco.furthest_from_one([])
    with pytest.raises(BenchError):
        vco.furthest_from_one([1.0, np.nan])


def test_segment_ratios_reject_a_flat_span_between_the_taps():
    vtunes = vco.vtune_points(0.7)
    with pytest.raises(BenchError):
        vco.segment_ratios(vtunes, [3.5e9, 3.6e9, 3.6e9, 3.6e9, 3.7e9])
    with pytest.raises(BenchError):
        vco.segment_ratios(vtunes, [3.5e9, 3.6e9, np.nan, 3.8e9, 3.9e9])


# SWEEP WINDOWS

def test_schedule_gives_each_point_its_own_window():
    windows = vco.schedule(3, [1.0e-9, 0.5e-9, 2.0e-9])
    begins = [vco.START + vco.SETTLE, vco.START + 2 * vco.SETTLE + 1.0e-9, vco.START + 3 * vco.SETTLE + 1.5e-9]
    for (begin, end), expected, length in zip(windows, begins, [1.0e-9, 0.5e-9, 2.0e-9]):
        assert begin == pytest.approx(expected)
        assert end - begin == pytest.approx(length)
    same = vco.schedule(3, [vco.WINDOW] * 3)
    assert np.allclose(same, vco.schedule(3), rtol=0, atol=1e-18)


def test_vtune_source_steps_after_each_points_own_window():
    text = vco.vtune_source([0.2, 0.35, 0.5], [1.0e-9, 0.5e-9, 2.0e-9])
    values = [float(word) for word in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    first = vco.START + vco.SETTLE + 1.0e-9
    second = first + vco.SETTLE + 0.5e-9
    assert times[1:] == pytest.approx([first, first + vco.RAMP, second, second + vco.RAMP])
    assert levels == pytest.approx([0.2, 0.2, 0.35, 0.35, 0.5])


def test_windows_must_match_the_points():
    with pytest.raises(BenchError):
        vco.schedule(3, [1e-9, 1e-9])
    with pytest.raises(BenchError):
        vco.vtune_source([0.2, 0.35, 0.5], [1e-9, 0.0, 1e-9])


def test_periods_window_spans_whole_periods_on_the_grid():
    assert vco.periods_window(1e9) == pytest.approx(vco.WINDOW_PERIODS * 1e-9)
    assert vco.periods_window(2e9) == pytest.approx(vco.WINDOW_PERIODS * 0.5e-9)
    window = vco.periods_window(0.8 * 6.5285e9)
    assert window >= vco.WINDOW_PERIODS / (0.8 * 6.5285e9)
    assert window / 10e-12 == pytest.approx(round(window / 10e-12))
    assert window < vco.WINDOW
    for frequency in (0.0, -1e9, float("nan")):
        with pytest.raises(BenchError):
            vco.periods_window(frequency)


def test_sweep_starts_on_the_corners_first_step_that_runs():
    assert vco.sweep_ladder({"name": "tt"}).step == 3e-12
    assert vco.sweep_ladder({"name": "ff"}).step == vco.STEP
    assert vco.sweep_ladder({"name": "ss"}).step == vco.STEPS[0]
    assert vco.sweep_ladder({"name": "ss"}).steps == vco.STEPS



# CALIBRATION OVER THE OUTPUT RANGE

def tap_table(taps):
    """A tuning table from (VDD/3, 2 VDD/3) frequencies in GHz a band, mid-window between them."""
    return {
        band: [value * 1e9 for value in (low * 0.98, low, (low + high) / 2, high, high * 1.02)]
        for band, (low, high) in enumerate(taps)
    }


def gapped_taps():
    """Bands 5 and 6 share 3.5 to 4.5 GHz with a real gap from 4.00 to 4.05 GHz between their taps;
    the others step by 1.2 away from them.
    """
    below = [(3.4 / 1.2**k, 4.0 / 1.2**k) for k in range(5, 0, -1)]
    above = [(4.05 * 1.2**k, 4.6 * 1.2**k) for k in range(1, 10)]
    return below + [(3.4, 4.0), (4.05, 4.6)] + above


def test_calibration_gap_of_a_real_gap():
    # Band 5's count may read 256 or less once 256 * 4.0 GHz / f < 257, and band 6's 256 or more
    # up to 256 * 4.05 GHz / f = 255.
    gap, failing = vco.calibration_gap_mhz(tap_table(gapped_taps()))
    assert gap == pytest.approx((4.05 * 256 / 255 - 4.0 * 256 / 257) * 1e3, abs=1.0)
    assert vco.gap_spans(failing) == [(pytest.approx(3.9845e9), pytest.approx(4.0655e9))]


def test_calibration_gap_is_zero_where_bands_overlap_by_less_than_the_guards():
    taps = gapped_taps()
    taps[6] = (3.95, 4.6)
    gap, failing = vco.calibration_gap_mhz(tap_table(taps))
    assert gap == 0 and failing == []


def test_calibration_gap_is_zero_with_ample_overlap():
    taps = [(2.0 * 1.06**k, 2.3 * 1.06**k) for k in range(16)]
    gap, failing = vco.calibration_gap_mhz(tap_table(taps))
    assert gap == 0 and failing == []


def test_tap_overlap_picks_the_least_pair_in_either_order():
    assert vco.tap_overlap_least_pct(tap_table(gapped_taps())) == pytest.approx((4.0 / 4.05 - 1) * 100)
    narrow_low = [(3.0, 3.62), (3.55, 4.2), (4.0, 4.8), (4.7, 5.5)] + [(5.5 * 1.1**k, 6.4 * 1.1**k) for k in range(12)]
    narrow_high = [(3.0, 3.62), (3.4, 4.2), (4.1, 4.8), (4.7, 5.5)] + [(5.5 * 1.1**k, 6.4 * 1.1**k) for k in range(12)]
    assert vco.tap_overlap_least_pct(tap_table(narrow_low)) == pytest.approx((3.62 / 3.55 - 1) * 100)
    assert vco.tap_overlap_least_pct(tap_table(narrow_high)) == pytest.approx((4.2 / 4.1 - 1) * 100)


def test_calibration_figures_reject_a_missing_or_garbled_table():
    table = tap_table(gapped_taps())
    del table[7]
    with pytest.raises(BenchError):
        vco.calibration_gap_mhz(table)
    table = tap_table(gapped_taps())
    table[3][2] = float("nan")
    with pytest.raises(BenchError):
        vco.tap_overlap_least_pct(table)
    table = tap_table(gapped_taps())
    table[4] = table[4][:4]
    with pytest.raises(BenchError):
        vco.calibration_gap_mhz(table)
