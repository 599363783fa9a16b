import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import calibration  # noqa: E402

VDD = 0.7


# COUNTS

def test_count_divides_by_sixteen_and_floors():
    assert calibration.count(4.0e9, 250e6, 256) == 256
    assert calibration.count(4.0e9 * 1.0009, 250e6, 256) == 256
    assert calibration.count(3.99e9, 250e6, 256) == 255
    assert calibration.count(4.0e9, 250e6, 64) == 64
    assert calibration.count(3.99e9, 250e6, 256, phase=0.7) == 256


@pytest.mark.parametrize("arguments", [(-1.0, 250e6, 256), (4e9, 0.0, 256), (4e9, 250e6, 0), (4e9, 250e6, 256, 1.0)])
def test_count_refuses_bad_input(arguments):
    with pytest.raises(ValueError):
        calibration.count(*arguments)


def test_trim_target_scales_with_the_reference():
    assert calibration.trim_target_for(250e6) == 212
    assert calibration.trim_target_for(218.75e6) == 242
    assert calibration.trim_target_for(281.25e6) == 188


def test_ladder_voltages():
    assert calibration.ladder_voltage(16, VDD) == pytest.approx(VDD / 2)
    assert calibration.ladder_voltage(0, VDD) == pytest.approx(56 / 144 * VDD)
    assert calibration.tap_voltage(1, VDD) == pytest.approx(VDD / 3)
    assert calibration.tap_voltage(2, VDD) == pytest.approx(2 * VDD / 3)
    with pytest.raises(ValueError):
        calibration.ladder_voltage(32, VDD)
    with pytest.raises(ValueError):
        calibration.tap_voltage(3, VDD)


# TRIM RULE

@pytest.mark.parametrize("d_count, target, expected", [
    # 16 * 212 = 3392 = 32 * 106, the nominal code
    (106, 212, (16, True)),
    # 16 * 212 = 3392; 31 * 109 = 3379 against 32 * 109 = 3488
    (109, 212, (15, True)),
    # tie: 18 * 32 = 576 and 19 * 32 = 608 stand 16 either side of 592, the lower code wins
    (32, 37, (2, True)),
    # tie of codes 0 and 1 at 16 * 66 = 1056, then one count either side of it
    (64, 66, (0, True)),
    (65, 66, (0, True)),
    (63, 66, (1, True)),
    # tie between 63 and 64 at 159 D = 32 T is in range
    (32, 159, (63, True)),
    (31, 159, (63, False)),
    # code 31 to 32 is the sixth leg alone
    (64, 188, (31, True)),
    (64, 192, (32, True)),
    # tie between -1 and 0 at 31 D = 32 T is in range
    (32, 31, (0, True)),
    (33, 31, (0, False)),
    # far out of range, clamped
    (240, 212, (0, False)),
    (30, 212, (63, False)),
    (0, 212, (0, False)),
    (-5, 212, (0, False)),
])
def test_trim_rule_hand_worked(d_count, target, expected):
    assert calibration.trim_code(d_count, target) == expected


def test_trim_holds_the_product_near_the_target():
    for d_count in range(43, 219):
        code, in_range = calibration.trim_code(d_count, 212)
        assert in_range
        assert abs((16 + code) * d_count - 16 * 212) <= d_count / 2
    assert not calibration.trim_code(42, 212)[1]
    assert not calibration.trim_code(219, 212)[1]


def test_trim_step_is_at_most_a_sixteenth():
    steps = [(17 + code) / (16 + code) - 1 for code in calibration.TRIM_CODES[:-1]]
    assert max(steps) == pytest.approx(1 / 16)
    assert len(calibration.TRIM_CODES) == 64


# BAND ACCEPTANCE

def test_band_acceptance_guard_on_each_side():
    assert calibration.accept_band(252, 260)
    assert not calibration.accept_band(253, 260)
    assert not calibration.accept_band(252, 259)
    assert calibration.accept_band(248, 264, guard=8)
    assert not calibration.accept_band(249, 264, guard=8)


def test_nearer_band_takes_the_count_further_from_the_target():
    assert calibration.nearer_band(9, 258, 255) == 9
    assert calibration.nearer_band(9, 257, 254) == 10
    assert calibration.nearer_band(9, 257, 255) == 9
    assert calibration.nearer_band(9, 256, 255) == 10
    assert calibration.nearer_band(9, 256, 256) is None
    assert calibration.nearer_band(9, 250, 262) is None


def test_accepted_span_stands_off_the_taps_where_the_neighbours_reach():
    lows, highs = [3.0e9, 3.6e9, 4.2e9], [3.9e9, 4.4e9, 5.0e9]
    low, high = calibration.accepted_span_hz(lows, highs, 1)
    assert low == pytest.approx(3.6e9 * 256 / 252)
    assert high == pytest.approx(4.4e9 * 256 / 260)


def test_accepted_span_hands_over_halfway_across_a_narrow_overlap():
    # Band 0 reaches 3.63 GHz and band 2 starts at 4.36 GHz, inside band 1's guarded span on
    # neither side.
    lows, highs = [3.0e9, 3.6e9, 4.36e9], [3.63e9, 4.4e9, 5.0e9]
    low, high = calibration.accepted_span_hz(lows, highs, 1)
    assert low == pytest.approx((3.63e9 + 3.6e9) / 2)
    assert high == pytest.approx((4.4e9 + 4.36e9) / 2)


def test_accepted_span_ends_on_the_taps_at_a_real_gap():
    lows, highs = [3.0e9, 3.6e9, 4.5e9], [3.5e9, 4.4e9, 5.0e9]
    low, high = calibration.accepted_span_hz(lows, highs, 1)
    assert low == pytest.approx(3.6e9)
    assert high == pytest.approx(4.4e9)


# SEQUENCE

def linear_bands(f_zero, ratio, kvco):
    """Bands spaced by ratio at mid-window, each with a constant slope."""
    def frequency(band, vtune):
        return f_zero * ratio**band + kvco * (vtune - VDD / 2) * ratio**band
    return frequency


def test_sequence_finds_the_band_and_trims():
    frequency = linear_bands(2.0e9, 1.09, 1.75e9)
    result = calibration.calibrate(frequency, 250e6, VDD)
    assert result["error"] == 0
    band = result["band"]
    assert frequency(band, VDD / 3) < 4.0e9 < frequency(band, 2 * VDD / 3)
    d = result["n_high"] - result["n_low"]
    assert d == result["d"]
    assert result["trim"] == calibration.trim_code(d, 212)[0]
    # 512 cycles of fb_clk at 250 MHz per VDD/3 of vtune
    expected = 1.75e9 * 1.09**band * VDD / 3 / 16 / 250e6 * 512
    assert d == pytest.approx(expected, abs=2)


def test_sequence_takes_the_upper_neighbour_when_the_high_side_fails():
    # bands of ratio 1.2 tuning +-12%: 4 GHz sits just above band b's 2*VDD/3 count
    frequency = linear_bands(4.0e9 / 1.2**5 / 1.07, 1.2, 0)
    def tuned(band, vtune):
        return frequency(band, VDD / 2) * (1 + 0.72 * (vtune - VDD / 2) / VDD)
    result = calibration.calibrate(tuned, 250e6, VDD)
    assert result["error"] == 0
    assert result["band"] == 5
    assert tuned(5, VDD / 3) < 4.0e9 < tuned(5, 2 * VDD / 3)


def narrow_bands(top_of_band_5):
    """Bands 10% apart whose taps overlap by 2%: f_b(2 VDD/3) = 1.02 f_b+1(VDD/3), band 5 reaching top_of_band_5."""
    half_span = 0.122 / 2.122

    def frequency(band, vtune):
        middle = top_of_band_5 / (1 + half_span) * 1.1 ** (band - 5)
        return middle * (1 + half_span * (vtune - VDD / 2) / (VDD / 6))
    return frequency


@pytest.mark.parametrize("top, band, n_high, n_low_next", [(4.05e9, 5, 259, 254), (4.034e9, 6, 258, 253)])
def test_sequence_takes_the_nearer_band_where_neither_meets_the_guard(top, band, n_high, n_low_next):
    result = calibration.calibrate(narrow_bands(top), 250e6, VDD)
    assert result["error"] == 0
    assert result["band"] == band
    band_counts = [entry for entry in result["counts"] if entry[2] == calibration.BAND_CYCLES]
    assert [(entry[0], entry[3]) for entry in band_counts] == [(5, n_high), (6, n_low_next)]


def test_sequence_errors():
    above = calibration.calibrate(linear_bands(0.5e9, 1.09, 1e9), 250e6, VDD)
    below = calibration.calibrate(linear_bands(8.0e9, 1.09, 1e9), 250e6, VDD)
    assert above["error"] == calibration.TARGET_ABOVE_BAND_15
    assert below["error"] == calibration.TARGET_BELOW_BAND_0

    # bands of ratio 1.5 tuning +-7% between the taps, 4 GHz in the gap of bands 3 and 4
    def gapped(band, vtune):
        return 0.970e9 * 1.5**band * (1 + 0.3 * (vtune - VDD / 2))
    gap = calibration.calibrate(gapped, 250e6, VDD)
    assert gap["error"] == calibration.TARGET_BETWEEN_BANDS
    assert [entry[0] for entry in gap["counts"][-2:]] == [3, 4]

    # an oscillator that stops tuning after the band step, so both trim counts agree
    sloped = linear_bands(2.0e9, 1.09, 1.75e9)
    band_step = len(calibration.calibrate(sloped, 250e6, VDD)["counts"]) - 2
    calls = []
    def stalling(band, vtune):
        calls.append(band)
        return sloped(band, vtune) if len(calls) <= band_step else 4.1e9
    flat = calibration.calibrate(stalling, 250e6, VDD)
    assert flat["d"] == 0
    assert flat["error"] == calibration.TRIM_DIFFERENCE_NOT_POSITIVE

    steep = calibration.calibrate(linear_bands(2.0e9, 1.09, 9e9), 250e6, VDD)
    assert steep["error"] == calibration.TRIM_OUT_OF_RANGE
    assert steep["trim"] == 0


# EVERY OUTCOME

def bands(ratio=1.1, slope=0.25, base=2.0e9):
    """Bands a factor ratio apart, each tuning slope of its frequency across the taps."""
    points = {calibration.LOW_TAP: -slope / 2, calibration.MIDDLE: 0.0, calibration.HIGH_TAP: slope / 2}
    return lambda band, point: base * ratio**band * (1 + points[point])


def test_target_between_middles_lands_in_the_lower_band():
    frequency = bands()
    target = 16 * 250e6
    expected = max(b for b in range(16) if frequency(b, calibration.MIDDLE) <= target)
    assert {band for band, _, _ in calibration.outcomes(frequency, 250e6)} == {expected}


def test_count_on_the_search_threshold_allows_both_bands():
    frequency = bands(base=4.0e9 / 1.1**9)
    assert {band for band, _, _ in calibration.outcomes(frequency, 250e6)} == {8, 9}


@pytest.mark.parametrize("base, error", [(0.5e9, calibration.TARGET_ABOVE_BAND_15), (8.0e9, calibration.TARGET_BELOW_BAND_0)])
def test_target_outside_every_band_is_an_error(base, error):
    assert calibration.outcomes(bands(base=base), 250e6) == {(None, None, error)}


def test_guard_wider_than_a_band_takes_the_nearer_band():
    # Band 7's taps run 3.41 to 4.39 GHz and band 8's 3.75 to 4.82 GHz around 4 GHz.
    assert calibration.outcomes(bands(), 250e6, guard=60) == {(7, 11, 0)}


def test_target_between_the_taps_of_both_bands_is_an_error():
    # Band 7 reaches 3.995 GHz at its upper tap and band 8 starts at 4.18 GHz.
    assert calibration.outcomes(bands(slope=0.05), 250e6) == {(None, None, calibration.TARGET_BETWEEN_BANDS)}


def test_trim_follows_the_rule_both_ways():
    assert calibration.trim_outcome(107, 212) == (16, 0)
    assert calibration.trim_outcome(106, 242) == (21, 0)
    assert calibration.trim_outcome(0, 212) == (0, calibration.TRIM_DIFFERENCE_NOT_POSITIVE)
    assert calibration.trim_outcome(-5, 212) == (0, calibration.TRIM_DIFFERENCE_NOT_POSITIVE)
    assert calibration.trim_outcome(78, 255) == (36, 0)
    assert calibration.trim_outcome(45, 255) == (63, calibration.TRIM_OUT_OF_RANGE)
    assert calibration.trim_outcome(107, 30) == (0, calibration.TRIM_OUT_OF_RANGE)


def test_manual_band_skips_the_search():
    assert {band for band, _, _ in calibration.outcomes(bands(), 250e6, band=3)} == {3}
