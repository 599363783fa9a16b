import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model  # noqa: E402
import plant  # noqa: E402
import zdomain  # noqa: E402
from spice import BenchError  # noqa: E402
from test_corner_fit import straight_fit  # noqa: E402

VDD = 0.7


# LOOP AT THE LOCK POINTS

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
    double = model.analyse(straight_fit(unit=2.5e-6))[0]
    assert double["gain_ratio_min"] == pytest.approx(2 * base["gain_ratio_min"], rel=1e-6)
    assert double["bandwidth_min_mhz"] > 1.6 * base["bandwidth_min_mhz"]


def test_pulsed_gain_scales_the_loop_gain():
    # a pump that delivers half its DC current per unit of offset halves the gain
    from test_corner_fit import pulsed_gain_of
    base = model.analyse(straight_fit())[0]
    fit = straight_fit()
    fit["pump_gain"] = pulsed_gain_of(fit, 0.5)
    half = model.analyse(fit)[0]
    assert half["gain_ratio_min"] == pytest.approx(0.5 * base["gain_ratio_min"], rel=1e-6)
    assert half["pump_gain_ratio_4p0ghz"] == pytest.approx(0.5)
    assert half["bandwidth_max_mhz"] < 0.7 * base["bandwidth_max_mhz"]
    del fit["pump_gain"]["3p5ghz"]
    with pytest.raises(BenchError):
        model.analyse(fit)


def test_unmeasured_pump_code_fails():
    fit = straight_fit()
    fit["pump_codes"] = [0, 63]
    fit["pump_up_a"] = [fit["pump_up_a"][0], fit["pump_up_a"][63]]
    fit["pump_down_a"] = [fit["pump_down_a"][0], fit["pump_down_a"][63]]
    with pytest.raises(BenchError):
        model.analyse(fit)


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


def test_lock_band_left_fitted_fails_the_analysis():
    fit = straight_fit()
    band = model.lock_points(fit, 4.0e9, 250e6)[0]["band"]
    fit["vco_measured_bands"] = [b for b in range(16) if b != band]
    with pytest.raises(BenchError, match="not measured directly"):
        model.analyse(fit)
    with pytest.raises(BenchError, match="not measured directly"):
        model.codes_needed(fit)


def test_codes_needed_hold_every_lock_point_and_both_ends():
    fit = straight_fit()
    codes = model.codes_needed(fit)
    assert codes[0] == 0 and codes[-1] == 63 and codes == sorted(set(codes))
    for target, fref in model.TARGETS:
        result, points = model.lock_points(fit, target, fref)
        assert {point["trim"] for point in points} | {result["trim"]} <= set(codes)
