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


# NOISE AND SPUR

GRID = np.logspace(4, 8, 81)


def oscillator_stub(white=1e-13, flicker=1e-13):
    """Free-running S_phi of a ring, white falling as 1/f^2 and flicker as 1/f^3, given at 1 MHz."""
    return {"offsets_hz": GRID, "ring_white": white * (1e6 / GRID) ** 2, "ring_flicker": flicker * (1e6 / GRID) ** 3,
            "bias_white": 0.1 * white * (1e6 / GRID) ** 2, "bias_flicker": np.zeros(GRID.size)}


def noise_inputs(fit):
    points = model.with_pump(fit, model.noise_points(fit))
    oscillators = {point["label"]: oscillator_stub() for point in points}
    pump_noise = {"offsets_hz": GRID, "check_error": 1e-6}
    for point in points:
        pump_noise[point["label"]] = {"on": np.full(GRID.size, 1e-22), "off": np.full(GRID.size, 1e-30)}
    nodes = {"detector_reference_s": 80e-15, "detector_feedback_s": 90e-15, "detector_s": np.hypot(80e-15, 90e-15),
             "divider_s": 170e-15, "receiver_s": 50e-15}
    edge = {"sigma_s": 200e-15, "sigma_raised_s": 210e-15, "nodes": nodes}
    spurs = {point["label"]: {"spur_dbc": -80.0 + k} for k, point in enumerate(points)}
    return points, oscillators, pump_noise, edge, spurs


def test_noise_points_are_calibration_lock_points():
    fit = straight_fit()
    points = model.with_pump(fit, model.noise_points(fit))
    assert [point["label"] for point in points] == ["3p5ghz", "4p0ghz", "4p5ghz"]
    for point, (target, fref) in zip(points, model.TARGETS):
        result, _ = model.lock_points(fit, target, fref)
        curve = plant.Curve(fit["vco_vtune"], fit["vco_hz"][point["band"]])
        assert (point["band"], point["trim"], point["fref"]) == (result["band"], result["trim"], fref)
        assert curve(point["vtune"]) == pytest.approx(target, rel=1e-9)
        assert point["icp"] == pytest.approx((16 + point["trim"]) * 1.6e-6)


def test_noise_figures_take_the_worst_target_and_its_sources():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    run = {"temp": 25.0}
    figures, spectra = model.noise_figures(fit, run, points, GRID, oscillators, pump_noise, edge, spurs)
    per_target = {point["label"]: figures[f"jitter_{point['label']}_ps"] for point in points}
    assert figures["jitter_ps"] == max(per_target.values())
    worst = max(per_target, key=per_target.get)
    parts = [figures[f"jitter_{source}_ps"] ** 2 for source in model.SOURCES]
    assert figures["jitter_ps"] ** 2 == pytest.approx(sum(parts), rel=1e-3)
    assert figures["jitter_worst_ghz"] == pytest.approx(float(worst[:3].replace("p", ".")))
    assert figures["jitter_flicker10_ps"] > figures["jitter_ps"]
    assert figures["spur_dbc"] == -78.0
    # 1 MHz: ring 1e-13 + flicker 1e-13 + bias 1e-14 rad^2/Hz, halved
    assert figures["l_1mhz_dbc"] == pytest.approx(10 * np.log10(2.1e-13 / 2), abs=1e-6)
    assert figures["l_1mhz_ring_dbc"] == pytest.approx(10 * np.log10(2e-13 / 2), abs=1e-6)


def test_reference_jitter_adds_the_detector_and_divider_edges():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    run = {"temp": 25.0}
    figures, _ = model.noise_figures(fit, run, points, GRID, oscillators, pump_noise, edge, spurs)
    assert figures["pfd_edge_fs"] == pytest.approx(np.hypot(80, 90))
    assert figures["divider_edge_fs"] == pytest.approx(170)
    assert figures["refbuf_edge_fs"] == pytest.approx(200) and figures["refbuf_node_edge_fs"] == pytest.approx(50)
    quiet = {**edge, "nodes": {**edge["nodes"], "detector_reference_s": 0.0, "detector_feedback_s": 0.0,
                               "divider_s": 0.0}}
    alone, _ = model.noise_figures(fit, run, points, GRID, oscillators, pump_noise, quiet, spurs)
    # Every reference-side edge takes the same path to the output, so the jitter scales as the RSS of the edges.
    ratio = np.sqrt(200**2 + 80**2 + 90**2 + 170**2) / 200
    assert figures["jitter_reference_ps"] == pytest.approx(alone["jitter_reference_ps"] * ratio, rel=1e-9)
    louder = {**edge, "nodes": {**edge["nodes"], "divider_s": 340e-15}}
    raised, _ = model.noise_figures(fit, run, points, GRID, oscillators, pump_noise, louder, spurs)
    assert raised["jitter_reference_ps"] > figures["jitter_reference_ps"] * 1.3


@pytest.mark.parametrize("key", [None, "detector_feedback_s", "divider_s"])
def test_missing_detector_or_divider_edge_fails(key):
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    if key is None:
        edge = {key: value for key, value in edge.items() if key != "nodes"}
    else:
        edge = {**edge, "nodes": {name: value for name, value in edge["nodes"].items() if name != key}}
    with pytest.raises(BenchError):
        model.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, spurs)


def test_noise_figures_worst_in_either_order():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    run = {"temp": 25.0}
    for loud in ("3p5ghz", "4p5ghz"):
        louder = dict(oscillators)
        louder[loud] = oscillator_stub(white=1e-8)
        figures, _ = model.noise_figures(fit, run, points, GRID, louder, pump_noise, edge, spurs)
        assert figures["jitter_ps"] == figures[f"jitter_{loud}_ps"]
        assert figures["jitter_worst_ghz"] == pytest.approx(float(loud[:3].replace("p", ".")))


def test_doubled_oscillator_noise_raises_its_jitter_by_root_two():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    run = {"temp": 25.0}
    base, _ = model.noise_figures(fit, run, points, GRID, oscillators, pump_noise, edge, spurs)
    doubled = {label: {key: 2 * value if key != "offsets_hz" else value for key, value in entry.items()}
               for label, entry in oscillators.items()}
    more, _ = model.noise_figures(fit, run, points, GRID, doubled, pump_noise, edge, spurs)
    assert more["jitter_ring_ps"] == pytest.approx(np.sqrt(2) * base["jitter_ring_ps"], rel=1e-9)
    assert more["jitter_pump_ps"] == pytest.approx(base["jitter_pump_ps"], rel=1e-9)


@pytest.mark.parametrize("damage", ["drop", "grid", "nan"])
def test_broken_oscillator_noise_fails(damage):
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    broken = dict(oscillators["4p0ghz"])
    if damage == "drop":
        del broken["bias_white"]
    elif damage == "grid":
        broken["offsets_hz"] = GRID * 1.1
    else:
        broken["ring_white"] = broken["ring_white"].copy()
        broken["ring_white"][3] = np.nan
    oscillators["4p0ghz"] = broken
    with pytest.raises((BenchError, ValueError)):
        model.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, spurs)


def test_spectra_file_holds_every_source_at_every_target(tmp_path):
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    _, spectra = model.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, spurs)
    path = tmp_path / "noise_spectra.csv"
    model.write_spectra(path, points, GRID, spectra)
    lines = path.read_text().splitlines()
    assert lines[0] == "target_ghz,offset_hz,ring,bias,pump,filter,reference,total"
    assert len(lines) == 1 + 3 * GRID.size
    cells = [float(cell) for cell in lines[1].split(",")]
    assert cells[-1] == pytest.approx(sum(cells[2:-1]), rel=1e-5)


def test_pump_table_parts_join_in_code_order(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    levels = model.pump_points(VDD)

    def table(run, codes, folder):
        return levels, [[code * 1e-6] * len(levels) for code in codes], [[code * 2e-6] * len(levels) for code in codes]

    monkeypatch.setattr(model, "pump_tables", table)
    codes = [0, 3, 7, 9, 12, 31]
    with ThreadPoolExecutor(max_workers=3) as pool:
        joined_levels, up, down = model.merged_pump_tables(model.pump_jobs(pool, {}, codes, tmp_path))
    assert joined_levels == levels
    assert [row[0] for row in up] == pytest.approx([code * 1e-6 for code in codes])
    assert [row[0] for row in down] == pytest.approx([code * 2e-6 for code in codes])


def test_pump_table_parts_on_different_levels_fail(monkeypatch, tmp_path):
    from concurrent.futures import ThreadPoolExecutor

    def table(run, codes, folder):
        levels = model.pump_points(VDD) if codes[0] == 0 else model.pump_points(0.65)
        return levels, [[1e-6] * 13 for _ in codes], [[1e-6] * 13 for _ in codes]

    monkeypatch.setattr(model, "pump_tables", table)
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = model.pump_jobs(pool, {}, [0, 9, 31], tmp_path)
        with pytest.raises(BenchError):
            model.merged_pump_tables(jobs)


# BANDS TO MEASURE

def band_table(vtunes, shift=None):
    """Sixteen bands 9% apart that tune 25% over the window, band shift scaled by its factor."""
    v = np.asarray(vtunes)
    table = np.array([1.5e9 * 1.09 ** band * (1 + 0.25 * (v - v[0]) / (v[-1] - v[0])) for band in range(16)])
    if shift:
        band, factor = shift
        table[band] *= factor
    return table


def test_bands_wanted_are_those_calibration_lands_on():
    vtunes = model.vtune_points(0.7)
    table = band_table(vtunes)
    wanted = model.bands_wanted(table, vtunes, 0.7)
    for target, fref in model.TARGETS:
        curves = [model.Curve(np.asarray(vtunes), row) for row in table]
        result = model.calibration.calibrate(lambda band, v: curves[band](v), fref, 0.7)
        assert result["band"] in wanted
    assert len(wanted) <= 3


def test_a_gap_in_the_table_asks_for_the_bands_around_it():
    vtunes = model.vtune_points(0.7)
    table = band_table(vtunes)
    curves = [model.Curve(np.asarray(vtunes), row) for row in table]
    target, fref = model.TARGETS[1]
    band = model.calibration.calibrate(lambda b, v: curves[b](v), fref, 0.7)["band"]
    low, high = model.calibration.accepted_span_hz(curves[band](0.7 / 3), curves[band](1.4 / 3), fref)
    # Pull the band down until the target lies above its span and below the next band's.
    gapped = band_table(vtunes, (band, 0.97 * target / high))
    wanted = model.bands_wanted(gapped, vtunes, 0.7)
    assert {band - 1, band, band + 1} <= wanted
