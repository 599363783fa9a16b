import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import corner_fit  # noqa: E402
from spice import BenchError  # noqa: E402
from test_corner_fit import straight_fit  # noqa: E402

# benches/noise.py shares its module name with the loop model's noise, so it loads under another.
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# NOISE FIGURES

GRID = np.logspace(4, 8, 81)


def oscillator_stub(white=1e-13, flicker=1e-13):
    """Free-running S_phi of a ring, white falling as 1/f^2 and flicker as 1/f^3, given at 1 MHz."""
    return {"offsets_hz": GRID, "ring_white": white * (1e6 / GRID) ** 2, "ring_flicker": flicker * (1e6 / GRID) ** 3,
            "bias_white": 0.1 * white * (1e6 / GRID) ** 2, "bias_flicker": np.zeros(GRID.size)}


def noise_inputs(fit):
    points = corner_fit.with_pump(fit, corner_fit.calibration_points(fit))
    oscillators = {point["label"]: oscillator_stub() for point in points}
    pump_noise = {"offsets_hz": GRID, "check_error": 1e-6}
    for point in points:
        pump_noise[point["label"]] = {"on": np.full(GRID.size, 1e-22), "off": np.full(GRID.size, 1e-30)}
    nodes = {"detector_reference_s": 80e-15, "detector_feedback_s": 90e-15, "detector_s": np.hypot(80e-15, 90e-15),
             "divider_s": 170e-15, "receiver_s": 50e-15}
    edge = {"sigma_s": 200e-15, "sigma_raised_s": 210e-15, "nodes": nodes}
    spurs = {point["label"]: {"spur_dbc": -80.0 + k, "step_s": 4e-12} for k, point in enumerate(points)}
    return points, oscillators, pump_noise, edge, spurs


def test_noise_figures_take_the_worst_target_and_its_sources():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    run = {"temp": 25.0}
    figures, spectra = bench.noise_figures(fit, run, points, GRID, oscillators, pump_noise, edge, spurs)
    per_target = {point["label"]: figures[f"jitter_{point['label']}_ps"] for point in points}
    assert figures["jitter_ps"] == max(per_target.values())
    worst = max(per_target, key=per_target.get)
    parts = [figures[f"jitter_{source}_ps"] ** 2 for source in bench.SOURCES]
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
    figures, _ = bench.noise_figures(fit, run, points, GRID, oscillators, pump_noise, edge, spurs)
    assert figures["pfd_edge_fs"] == pytest.approx(np.hypot(80, 90))
    assert figures["divider_edge_fs"] == pytest.approx(170)
    assert figures["refbuf_edge_fs"] == pytest.approx(200) and figures["refbuf_node_edge_fs"] == pytest.approx(50)
    quiet = {**edge, "nodes": {**edge["nodes"], "detector_reference_s": 0.0, "detector_feedback_s": 0.0,
                               "divider_s": 0.0}}
    alone, _ = bench.noise_figures(fit, run, points, GRID, oscillators, pump_noise, quiet, spurs)
    # Every reference-side edge takes the same path to the output, so the jitter scales as the RSS of the edges.
    ratio = np.sqrt(200**2 + 80**2 + 90**2 + 170**2) / 200
    assert figures["jitter_reference_ps"] == pytest.approx(alone["jitter_reference_ps"] * ratio, rel=1e-9)
    louder = {**edge, "nodes": {**edge["nodes"], "divider_s": 340e-15}}
    raised, _ = bench.noise_figures(fit, run, points, GRID, oscillators, pump_noise, louder, spurs)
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
        bench.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, spurs)


def test_noise_figures_worst_in_either_order():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    run = {"temp": 25.0}
    for loud in ("3p5ghz", "4p5ghz"):
        louder = dict(oscillators)
        louder[loud] = oscillator_stub(white=1e-8)
        figures, _ = bench.noise_figures(fit, run, points, GRID, louder, pump_noise, edge, spurs)
        assert figures["jitter_ps"] == figures[f"jitter_{loud}_ps"]
        assert figures["jitter_worst_ghz"] == pytest.approx(float(loud[:3].replace("p", ".")))


def test_doubled_oscillator_noise_raises_its_jitter_by_root_two():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    run = {"temp": 25.0}
    base, _ = bench.noise_figures(fit, run, points, GRID, oscillators, pump_noise, edge, spurs)
    doubled = {label: {key: 2 * value if key != "offsets_hz" else value for key, value in entry.items()}
               for label, entry in oscillators.items()}
    more, _ = bench.noise_figures(fit, run, points, GRID, doubled, pump_noise, edge, spurs)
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
        bench.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, spurs)


def test_spectra_file_holds_every_source_at_every_target(tmp_path):
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    _, spectra = bench.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, spurs)
    path = tmp_path / "noise_spectra.csv"
    bench.write_spectra(path, points, GRID, spectra)
    lines = path.read_text().splitlines()
    assert lines[0] == "target_ghz,offset_hz,ring,bias,pump,filter,reference,total"
    assert len(lines) == 1 + 3 * GRID.size
    cells = [float(cell) for cell in lines[1].split(",")]
    assert cells[-1] == pytest.approx(sum(cells[2:-1]), rel=1e-5)


@pytest.mark.parametrize("worst", ["3p5ghz", "4p5ghz"])
def test_spur_and_its_step_come_from_the_worst_point(worst):
    fit = straight_fit()
    points, oscillators, pump_noise, edge, _ = noise_inputs(fit)
    spurs = {point["label"]: {"spur_dbc": -80.0, "step_s": 4e-12} for point in points}
    spurs[worst] = {"spur_dbc": -70.0, "step_s": 2e-12}
    figures, _ = bench.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, spurs)
    assert figures["spur_dbc"] == -70.0 and figures[f"spur_{worst}_dbc"] == -70.0
    assert figures["spur_step_ps"] == pytest.approx(2.0)


def test_missing_or_garbled_spur_fails():
    fit = straight_fit()
    points, oscillators, pump_noise, edge, spurs = noise_inputs(fit)
    short = {label: spur for label, spur in spurs.items() if label != "4p0ghz"}
    with pytest.raises(BenchError):
        bench.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, short)
    garbled = {**spurs, "4p0ghz": {"spur_dbc": float("nan"), "step_s": 4e-12}}
    with pytest.raises((BenchError, ValueError)):
        bench.noise_figures(fit, {"temp": 25.0}, points, GRID, oscillators, pump_noise, edge, garbled)


def test_point_figures_name_each_lock_point_and_its_steps():
    fit = straight_fit()
    points, _, _, _, _ = noise_inputs(fit)
    oscillators = {point["label"]: {"kick_step_s": step} for point, step in zip(points, (5e-12, 3e-12, 5e-12))}
    spurs = {point["label"]: {"step_s": step} for point, step in zip(points, (4e-12, 4e-12, 2e-12))}
    figures = bench.point_figures(points, oscillators, spurs)
    assert figures["kick_step_4p0ghz_ps"] == pytest.approx(3.0)
    assert figures["spur_step_4p5ghz_ps"] == pytest.approx(2.0)
    for point in points:
        assert figures[f"band_{point['label']}"] == point["band"]
        assert figures[f"vtune_{point['label']}_v"] == point["vtune"]


def test_the_bench_sees_the_loop_models_noise_module():
    assert bench.noise.__file__ == str(ROOT / "model" / "noise.py")
    assert hasattr(bench.noise, "lock_point_spectra")
