import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import plant  # noqa: E402
import zdomain  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7


# BAND FIT

def test_band_fit_reproduces_an_exact_capacitance_law():
    vtunes = model.vtune_points(VDD)
    # 1/f = (C0 + units C) / g(v), units = 15 - band
    gain = np.array([2.0, 2.3, 2.6, 2.8, 3.0, 3.1, 3.15]) * 1e21
    law = lambda band: gain / (120e-15 + (15 - band) * 10e-15) / 1e9  # noqa: E731
    measured = {band: list(law(band)) for band in model.FIT_BANDS}
    table = model.band_fit(measured, vtunes)
    for band in range(16):
        assert table[band] == pytest.approx(law(band), rel=1e-9)
    errors = model.fit_errors(table[9], law(9), vtunes, VDD)
    assert errors == pytest.approx((0.0, 0.0), abs=1e-9)


def test_fit_errors_of_a_known_deviation():
    vtunes = model.vtune_points(VDD)
    measured = np.linspace(3.4e9, 4.4e9, 7)
    fitted = measured.copy()
    fitted[5] *= 1.02
    frequency, secant = model.fit_errors(fitted, measured, vtunes, VDD)
    assert frequency == pytest.approx(2.0)
    assert secant == pytest.approx((fitted[5] - fitted[1]) / (measured[5] - measured[1]) * 100 - 100)


def test_band_fit_needs_two_bands():
    with pytest.raises(BenchError):
        model.band_fit({9: [1e9] * 7}, model.vtune_points(VDD))


# LOCK POINTS

def straight_fit(slope=3.56e9, ratio=1.09, unit=1.6e-6, shift=1.0):
    """Bands 9% apart with a straight 3.56 GHz/V curve, and a flat pump of (16 + code) x unit."""
    fit = plant.typical_fit()
    fit["vco_hz"] = [[4.0e9 * shift * ratio ** (band - 9) * (1 + slope / 4.0e9 * (v - 0.36)) for v in fit["vco_vtune"]]
                     for band in range(16)]
    fit["pump_codes"] = list(range(32))
    fit["pump_up_a"] = [[(16 + code) * unit] * len(fit["pump_vtune"]) for code in range(32)]
    fit["pump_down_a"] = [[(16 + code) * unit] * len(fit["pump_vtune"]) for code in range(32)]
    return fit


def test_lock_points_stay_inside_the_guarded_span_and_the_output_range():
    fit = straight_fit()
    for target, fref in model.TARGETS:
        result, points = model.lock_points(fit, target, fref)
        curve = plant.Curve(fit["vco_vtune"], fit["vco_hz"][result["band"]])
        for point in points:
            assert model.OUTPUT_RANGE[0] - 1 <= point["lock_hz"] <= model.OUTPUT_RANGE[1] + 1
            assert curve(VDD / 3) * 256 / 252 <= point["lock_hz"] * (1 + 1e-9)
            assert point["lock_hz"] <= curve(2 * VDD / 3) * 256 / 260 * (1 + 1e-9)
            assert curve(point["vtune"]) == pytest.approx(point["lock_hz"], rel=1e-9)
        assert {point["d"] for point in points} >= {points[0]["d"] - 1, points[0]["d"] + 1}


def test_straight_curve_holds_the_gain_within_the_trim_resolution():
    # With a straight curve and a flat pump only the trim step and the counts move the gain.
    figures, rows = model.analyse(straight_fit())
    for row in rows:
        assert row["gain"] == pytest.approx(row["icp"] * row["kvco"] / (40e-6 * 3.56e9))
        assert row["slope_part"] == pytest.approx(1, abs=0.01)
        assert row["pump_part"] == pytest.approx(1, abs=1e-9)
        assert row["gain"] == pytest.approx(1, abs=0.08)
        params = zdomain.LoopParams(icp=row["icp"], kvco=row["kvco"], n=16, fref=row["fref"],
                                    reset_s=0.1e-9, delay_s=60e-12, **plant.typical_fit()["filter"])
        assert row["bandwidth"] == pytest.approx(zdomain.bandwidth_hz(params), rel=1e-6)
    assert figures["bandwidth_min_mhz"] < figures["bandwidth_max_mhz"]
    assert figures["phase_margin_deg"] == pytest.approx(min(row["margin"] for row in rows))


def test_doubled_pump_doubles_the_gain():
    base = model.analyse(straight_fit())[0]
    double = model.analyse(straight_fit(unit=3.2e-6))[0]
    assert double["gain_ratio_min"] == pytest.approx(2 * base["gain_ratio_min"], rel=1e-6)
    assert double["bandwidth_min_mhz"] > 1.6 * base["bandwidth_min_mhz"]


def test_unmeasured_pump_code_fails():
    fit = straight_fit()
    fit["pump_codes"] = [0, 31]
    fit["pump_up_a"] = [fit["pump_up_a"][0], fit["pump_up_a"][31]]
    fit["pump_down_a"] = [fit["pump_down_a"][0], fit["pump_down_a"][31]]
    with pytest.raises(BenchError):
        model.analyse(fit)


def test_calibration_failure_fails_the_bench():
    # bands 50% apart put 4 GHz in the gap between band 8's top and band 9's bottom
    fit = straight_fit(ratio=1.5, shift=1.22)
    with pytest.raises(BenchError):
        model.lock_points(fit, 4.0e9, 250e6)


# LOCK TIME

@pytest.mark.parametrize("printed, expected", [
    ("lock_us = 8.25\n", 8.25),
    ("scenario passed\nlock_us = 10.5\ncpu_minutes = 1\n", 10.5),
    ("lock_us = nan\n", None),
    ("locked\n", None),
    ("lock_us = 8\nlock_us = 9\n", None),
])
def test_lock_time_reads_one_figure(tmp_path, monkeypatch, printed, expected):
    script = tmp_path / "logic.py"
    script.write_text(f"import sys\nprint({printed!r}, end='')\n")
    monkeypatch.setattr(model, "LOGIC", script)
    fit_path = tmp_path / "fit.json"
    fit_path.write_text(json.dumps(plant.typical_fit()))
    if expected is None:
        with pytest.raises(BenchError):
            model.lock_time(fit_path)
    else:
        assert model.lock_time(fit_path) == pytest.approx(expected)


def test_lock_time_fails_when_the_run_fails(tmp_path, monkeypatch):
    script = tmp_path / "logic.py"
    script.write_text("import sys\nprint('lock_us = 8.0')\nsys.exit(1)\n")
    monkeypatch.setattr(model, "LOGIC", script)
    with pytest.raises(BenchError):
        model.lock_time(tmp_path / "fit.json")
    monkeypatch.setattr(model, "LOGIC", tmp_path / "missing.py")
    with pytest.raises(BenchError):
        model.lock_time(tmp_path / "fit.json")
