import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
import plant  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7


# BAND FIT

def test_band_fit_reproduces_an_exact_capacitance_law():
    vtunes = corner_fit.vtune_points(VDD)
    # 1/f = (C0 + units C) / g(v), units = 15 - band
    gain = np.array([2.0, 2.3, 2.6, 2.8, 3.0, 3.1, 3.15]) * 1e21
    law = lambda band: gain / (120e-15 + (15 - band) * 10e-15) / 1e9  # noqa: E731
    measured = {band: list(law(band)) for band in corner_fit.FIT_BANDS}
    table = corner_fit.band_fit(measured, vtunes)
    for band in range(16):
        assert table[band] == pytest.approx(law(band), rel=1e-9)
    errors = corner_fit.fit_errors(table[9], law(9), vtunes, VDD)
    assert errors == pytest.approx((0.0, 0.0), abs=1e-9)


def test_fit_errors_of_a_known_deviation():
    vtunes = corner_fit.vtune_points(VDD)
    measured = np.linspace(3.4e9, 4.4e9, 7)
    fitted = measured.copy()
    fitted[5] *= 1.02
    frequency, secant = corner_fit.fit_errors(fitted, measured, vtunes, VDD)
    assert frequency == pytest.approx(2.0)
    assert secant == pytest.approx((fitted[5] - fitted[1]) / (measured[5] - measured[1]) * 100 - 100)


def test_band_fit_needs_two_bands():
    with pytest.raises(BenchError):
        corner_fit.band_fit({9: [1e9] * 7}, corner_fit.vtune_points(VDD))


# LOCK POINTS

def straight_fit(slope=3.56e9, ratio=1.09, unit=1.25e-6, shift=1.0):
    """Bands 9% apart with a straight 3.56 GHz/V curve, every band measured, and a flat pump of (16 + code) x unit."""
    fit = plant.typical_fit()
    fit["vco_hz"] = [[4.0e9 * shift * ratio ** (band - 9) * (1 + slope / 4.0e9 * (v - 0.36)) for v in fit["vco_vtune"]]
                     for band in range(16)]
    fit["vco_measured_bands"] = list(range(16))
    fit["pump_codes"] = list(range(64))
    fit["pump_up_a"] = [[(16 + code) * unit] * len(fit["pump_vtune"]) for code in range(64)]
    fit["pump_down_a"] = [[(16 + code) * unit] * len(fit["pump_vtune"]) for code in range(64)]
    # A fit on which calibration fails has no lock point to measure a pulsed gain at.
    try:
        fit["pump_gain"] = pulsed_gain_of(fit, 1.0)
    except BenchError:
        pass
    return fit


def pulsed_gain_of(fit, ratio):
    """An ideal pump's pulsed gain at each calibration lock point: ratio times its DC current."""
    gains = {}
    for point in corner_fit.with_pump({k: v for k, v in fit.items() if k != "pump_gain"},
                                      corner_fit.calibration_points(fit)):
        gains[point["label"]] = {"code": point["trim"], "vcp": point["vtune"], "slope_a": ratio * point["icp"],
                                 "dc_a": point["icp"], "ratio": ratio}
    return gains


def test_lock_points_stay_inside_the_guarded_span_and_the_output_range():
    fit = straight_fit()
    for target, fref in corner_fit.TARGETS:
        result, points = corner_fit.lock_points(fit, target, fref)
        curve = plant.Curve(fit["vco_vtune"], fit["vco_hz"][result["band"]])
        for point in points:
            assert corner_fit.OUTPUT_RANGE[0] - 1 <= point["lock_hz"] <= corner_fit.OUTPUT_RANGE[1] + 1
            assert curve(VDD / 3) * 256 / 252 <= point["lock_hz"] * (1 + 1e-9)
            assert point["lock_hz"] <= curve(2 * VDD / 3) * 256 / 260 * (1 + 1e-9)
            assert curve(point["vtune"]) == pytest.approx(point["lock_hz"], rel=1e-9)
        assert {point["d"] for point in points} >= {points[0]["d"] - 1, points[0]["d"] + 1}


def test_calibration_failure_fails_the_bench():
    # bands 50% apart put 4 GHz in the gap between band 8's top and band 9's bottom
    fit = straight_fit(ratio=1.5, shift=1.22)
    with pytest.raises(BenchError):
        corner_fit.lock_points(fit, 4.0e9, 250e6)


def test_lock_point_on_a_fitted_band_fails():
    fit = straight_fit()
    band = corner_fit.lock_points(fit, 4.0e9, 250e6)[0]["band"]
    for measured in ([b for b in range(16) if b != band], [band - 1, band + 1], corner_fit.FIT_BANDS):
        fit["vco_measured_bands"] = list(measured)
        with pytest.raises(BenchError, match=f"band {band} "):
            corner_fit.lock_points(fit, 4.0e9, 250e6)
    fit["vco_measured_bands"] = [band]
    assert corner_fit.lock_points(fit, 4.0e9, 250e6)[0]["band"] == band


def test_fit_without_its_measured_bands_fails():
    fit = straight_fit()
    del fit["vco_measured_bands"]
    with pytest.raises(BenchError):
        corner_fit.lock_points(fit, 4.0e9, 250e6)
    with pytest.raises(BenchError):
        corner_fit.calibration_points(fit)


def test_calibration_points_are_calibration_lock_points():
    fit = straight_fit()
    points = corner_fit.with_pump(fit, corner_fit.calibration_points(fit))
    assert [point["label"] for point in points] == ["3p5ghz", "4p0ghz", "4p5ghz"]
    for point, (target, fref) in zip(points, corner_fit.TARGETS):
        result, _ = corner_fit.lock_points(fit, target, fref)
        curve = plant.Curve(fit["vco_vtune"], fit["vco_hz"][point["band"]])
        assert (point["band"], point["trim"], point["fref"]) == (result["band"], result["trim"], fref)
        assert curve(point["vtune"]) == pytest.approx(target, rel=1e-9)
        assert point["kvco"] == pytest.approx(curve.slope(point["vtune"]))
        assert point["icp"] == pytest.approx((16 + point["trim"]) * 1.25e-6)


def test_pump_lookup_refuses_an_unmeasured_code():
    fit = straight_fit()
    fit["pump_codes"] = [0, 63]
    fit["pump_up_a"] = [fit["pump_up_a"][0], fit["pump_up_a"][63]]
    lookup = corner_fit.pump_lookup(fit, "pump_up_a")
    assert lookup(63, 0.35) == pytest.approx(79 * 1.25e-6)
    with pytest.raises(BenchError):
        lookup(9, 0.35)


# PUMP TABLES

def test_pump_table_parts_join_in_code_order(monkeypatch, tmp_path):
    levels = corner_fit.pump_points(VDD)

    def table(run, codes, folder):
        return levels, [[code * 1e-6] * len(levels) for code in codes], [[code * 2e-6] * len(levels) for code in codes]

    monkeypatch.setattr(corner_fit, "pump_tables", table)
    codes = [0, 3, 7, 9, 12, 31]
    with ThreadPoolExecutor(max_workers=3) as pool:
        joined_levels, up, down = corner_fit.merged_pump_tables(corner_fit.pump_jobs(pool, {}, codes, tmp_path))
    assert joined_levels == levels
    assert [row[0] for row in up] == pytest.approx([code * 1e-6 for code in codes])
    assert [row[0] for row in down] == pytest.approx([code * 2e-6 for code in codes])


def test_pump_table_parts_on_different_levels_fail(monkeypatch, tmp_path):
    def table(run, codes, folder):
        levels = corner_fit.pump_points(VDD) if codes[0] == 0 else corner_fit.pump_points(0.65)
        return levels, [[1e-6] * 13 for _ in codes], [[1e-6] * 13 for _ in codes]

    monkeypatch.setattr(corner_fit, "pump_tables", table)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = corner_fit.pump_jobs(pool, {}, [0, 9, 31], tmp_path)
        with pytest.raises(BenchError):
            corner_fit.merged_pump_tables(jobs)


# DIVIDER DELAY

def divider_waves(delay, tap=1.5e9, periods=3):
    """A tap clock and fb_clk rising delay after every sixteenth tap edge, from the second output period."""
    time_axis = np.arange(0, periods * 16 / tap + 2 / tap, 1e-12)
    tap_wave = 0.7 * (np.mod(time_axis * tap, 1) < 0.5)
    edges = np.arange(16, periods * 16, 16) / tap + delay
    output = np.zeros_like(time_axis)
    for k, edge in enumerate(edges):
        output[(time_axis >= edge) & (time_axis < edge + 8 / tap)] = 0.7
    return time_axis, tap_wave, output


def test_divider_delay_of_a_known_shift():
    time_axis, tap, output = divider_waves(80e-12)
    assert corner_fit.tap_to_output_delay(time_axis, tap, output, 0.35) == pytest.approx(80e-12, abs=1.5e-12)
    time_axis, tap, output = divider_waves(160e-12)
    assert corner_fit.tap_to_output_delay(time_axis, tap, output, 0.35) == pytest.approx(160e-12, abs=1.5e-12)


def test_divider_delay_without_a_settled_output_fails():
    time_axis, tap, output = divider_waves(80e-12)
    with pytest.raises(BenchError):
        corner_fit.tap_to_output_delay(time_axis, tap, np.zeros_like(output), 0.35)
    # An output edge past nine tenths of a tap period is ambiguous.
    time_axis, tap, output = divider_waves(0.95 / 1.5e9)
    with pytest.raises(BenchError):
        corner_fit.tap_to_output_delay(time_axis, tap, output, 0.35)


# BANDS TO MEASURE

def band_table(vtunes, *shifts):
    """Sixteen bands 9% apart that tune 25% over the window, each band of shifts scaled by its factor."""
    v = np.asarray(vtunes)
    table = np.array([1.5e9 * 1.09 ** band * (1 + 0.25 * (v - v[0]) / (v[-1] - v[0])) for band in range(16)])
    for band, factor in shifts:
        table[band] *= factor
    return table


def test_bands_wanted_are_those_calibration_lands_on():
    vtunes = corner_fit.vtune_points(0.7)
    table = band_table(vtunes)
    wanted = corner_fit.bands_wanted(table, vtunes, 0.7)
    for target, fref in corner_fit.TARGETS:
        curves = [plant.Curve(np.asarray(vtunes), row) for row in table]
        result = corner_fit.calibration.calibrate(lambda band, v: curves[band](v), fref, 0.7)
        assert result["band"] in wanted
    assert len(wanted) <= 3


def test_bands_wanted_hold_both_bands_of_the_nearest_band_step():
    vtunes = corner_fit.vtune_points(0.7)
    curves = [plant.Curve(np.asarray(vtunes), row) for row in band_table(vtunes)]
    target, fref = corner_fit.TARGETS[1]
    band = corner_fit.calibration.calibrate(lambda b, v: curves[b](v), fref, 0.7)["band"]
    # Band b's 2*VDD/3 count two short of its guard and band b + 1's VDD/3 count eight inside
    # its own, so that b + 1 is taken on its guard after b has been counted.
    table = band_table(vtunes, (band, target * 258 / 256 / curves[band](1.4 / 3)),
                       (band + 1, target * 248 / 256 / curves[band + 1](0.7 / 3)))
    shifted = [plant.Curve(np.asarray(vtunes), row) for row in table]
    result = corner_fit.calibration.calibrate(lambda b, v: shifted[b](v), fref, 0.7)
    assert result["band"] == band + 1
    assert [entry[0] for entry in result["counts"] if entry[2] == corner_fit.calibration.BAND_CYCLES] == [band, band + 1]
    assert {band, band + 1} <= corner_fit.bands_wanted(table, vtunes, 0.7)


def test_a_gap_in_the_table_asks_for_the_bands_around_it():
    vtunes = corner_fit.vtune_points(0.7)
    table = band_table(vtunes)
    curves = [plant.Curve(np.asarray(vtunes), row) for row in table]
    target, fref = corner_fit.TARGETS[1]
    band = corner_fit.calibration.calibrate(lambda b, v: curves[b](v), fref, 0.7)["band"]
    # Pull the band down and push the next one up until the target lies between their taps.
    gapped = band_table(vtunes, (band, 0.97 * target / curves[band](1.4 / 3)),
                        (band + 1, 1.03 * target / curves[band + 1](0.7 / 3)))
    wanted = corner_fit.bands_wanted(gapped, vtunes, 0.7)
    assert {band - 1, band, band + 1} <= wanted


# STEP LADDERS

def test_inherited_ladder_starts_at_the_finest_step_in_either_order():
    coarse = spice.StepLadder(corner_fit.vco.STEPS)
    fine = spice.StepLadder(corner_fit.vco.STEPS)
    fine.level = 1
    for ladders in ([coarse, fine], [fine, coarse]):
        ladder = corner_fit.inherited_ladder(ladders)
        assert ladder.step == corner_fit.vco.STEPS[1]
        assert ladder not in ladders
    assert corner_fit.inherited_ladder([coarse]).steps == corner_fit.vco.STEPS


def fake_bands(monkeypatch, law, stalls=()):
    """measure_bands on a frequency law; a band in stalls moves its job's ladder one step down."""
    calls = []

    def measure_bands(run, bands, vtunes, folder, ladder, expected=None):
        calls.append((tuple(bands), ladder, ladder.step))
        if set(bands) & set(stalls):
            ladder.level = min(ladder.level + 1, len(ladder.steps) - 1)
        return {band: list(law(band, np.asarray(vtunes))) for band in bands}

    monkeypatch.setattr(corner_fit, "measure_bands", measure_bands)
    return calls


def band_law(band, v):
    """1/f linear in the switched units, so that the fit of bands 0, 5, 10 and 15 is exact."""
    return 7e9 * (1 + 0.4 * (v - 0.2) / 0.3) / (1 + 0.193 * (15 - band))


def test_oscillator_table_measures_the_lock_bands_each_on_its_own_ladder(monkeypatch, tmp_path):
    calls = fake_bands(monkeypatch, band_law, stalls=[15])
    run = {"vdd": VDD}
    with ThreadPoolExecutor(max_workers=3) as pool:
        result = corner_fit.oscillator_table(pool, run, tmp_path, corner_fit.start_fit_bands(pool, run, tmp_path))
    fit = {"vdd": VDD, "vco_vtune": result["vtunes"], "vco_hz": result["table"].tolist(),
           "vco_measured_bands": result["measured"]}
    bands = {point["band"] for point in corner_fit.calibration_points(fit)}
    assert bands <= set(result["measured"]) and set(corner_fit.FIT_BANDS) <= set(result["measured"])
    direct = [call for call in calls if call[0] != corner_fit.FIT_BANDS]
    assert {call[0][0] for call in direct} == bands - set(corner_fit.FIT_BANDS)
    # every direct job has a ladder of its own, starting where the fit job's stall left it
    ladders = [call[1] for call in calls]
    assert len({id(ladder) for ladder in ladders}) == len(ladders)
    assert all(call[2] == corner_fit.vco.STEPS[1] for call in direct)
    assert result["figures"]["vco_measured_bands"] == len(result["measured"])
    assert result["figures"]["vco_fit_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_fit_bands_keep_their_measured_rows_in_the_table(monkeypatch, tmp_path):
    # The fit bands read 3% above a law whose fit is exact, so their fitted rows differ from the
    # measured ones and the table must carry the measurement.
    def law(band, v):
        return band_law(band, v) * (1.03 if band == 15 else 1.0)

    fake_bands(monkeypatch, law)
    run = {"vdd": VDD}
    with ThreadPoolExecutor(max_workers=3) as pool:
        result = corner_fit.oscillator_table(pool, run, tmp_path, corner_fit.start_fit_bands(pool, run, tmp_path))
    vtunes = np.asarray(result["vtunes"])
    for band in corner_fit.FIT_BANDS:
        assert result["table"][band] == pytest.approx(law(band, vtunes), rel=1e-12)


def test_a_lock_band_left_fitted_after_the_rounds_fails(monkeypatch, tmp_path):
    # Every directly measured band reads 12% below the fit, so each round moves the lock point
    # to a band not yet measured, until the rounds run out.
    def law(band, v):
        return band_law(band, v) * (1.0 if band in corner_fit.FIT_BANDS else 0.88)

    fake_bands(monkeypatch, law)
    monkeypatch.setattr(corner_fit, "MEASURE_ROUNDS", 1)
    run = {"vdd": VDD}
    with ThreadPoolExecutor(max_workers=3) as pool:
        result = corner_fit.oscillator_table(pool, run, tmp_path, corner_fit.start_fit_bands(pool, run, tmp_path))
    fit = {"vdd": VDD, "vco_vtune": result["vtunes"], "vco_hz": result["table"].tolist(),
           "vco_measured_bands": result["measured"]}
    with pytest.raises(BenchError, match="not measured directly"):
        corner_fit.calibration_points(fit)


def test_with_pool_hands_the_bench_a_pool_and_passes_its_failure_on():
    seen = []
    corner_fit.with_pool(lambda pool: seen.append(pool.submit(lambda: 7).result()))
    assert seen == [7]

    def failing(pool):
        seen.append(pool)
        raise corner_fit.BenchError("bench failed")

    with pytest.raises(corner_fit.BenchError, match="bench failed"):
        corner_fit.with_pool(failing)
    with pytest.raises(RuntimeError):
        seen[-1].submit(lambda: 0)


# PULSED GAIN

class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


def test_lock_points_take_the_pulsed_gain():
    fit = straight_fit()
    fit["pump_gain"] = pulsed_gain_of(fit, 0.9)
    for point in corner_fit.with_pump(fit, corner_fit.calibration_points(fit)):
        assert point["icp"] == pytest.approx(0.9 * point["icp_dc"])
        assert point["pump_gain_ratio"] == pytest.approx(0.9)
    gain = fit["pump_gain"]["4p0ghz"]
    gain["code"] += 1
    with pytest.raises(BenchError):
        corner_fit.with_pump(fit, corner_fit.calibration_points(fit))


def test_pulsed_gains_refuse_a_charge_of_the_wrong_sign():
    good = {"code": 20, "vcp": 0.35, "slope_a": 38e-6, "dc_a": 40e-6, "ratio": 0.95}
    assert corner_fit.pulsed_gains({"4p0ghz": Done(good)})["4p0ghz"]["ratio"] == pytest.approx(0.95)
    with pytest.raises(BenchError):
        corner_fit.pulsed_gains({"4p0ghz": Done(dict(good, slope_a=-38e-6, ratio=-0.95))})
