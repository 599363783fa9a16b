import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import corner_fit  # noqa: E402
import loop_noise  # noqa: E402
import measure  # noqa: E402
import oscillator_noise  # noqa: E402
import spice  # noqa: E402
import zdomain  # noqa: E402
from plant import FitError  # noqa: E402
from spice import BenchError  # noqa: E402

# The loop model's noise module has this file's name, and the imports above put this folder
# first again, so the model's folder goes first just before the import.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

FLICKER_FACTOR = loop_noise.FLICKER_FACTOR
PHASE_NOISE_TARGET = 4.0e9
PHASE_NOISE_OFFSET = 1e6
SOURCES = ("ring", "bias", "pump", "filter", "reference")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# SPECTRA

def oscillator_run(run, point, folder, offsets):
    return oscillator_noise.oscillator_noise(run, point["band"], point["vtune"], folder, offsets)


def flicker_raised(offsets, density, factor):
    white, flicker = noise.flicker_fit(offsets, density)
    return noise.flicker_scaled(offsets, density, factor, white, flicker)


def reference_sigmas(edge, refbuf_sigma):
    """Edge jitter of each reference-side source: refbuf, the detector's two inputs, the divider."""
    nodes = edge.get("nodes")
    if nodes is None:
        raise BenchError("the detector's and the divider's edge jitter are missing")
    missing = [key for key in ("detector_reference_s", "detector_feedback_s", "divider_s") if key not in nodes]
    if missing:
        raise BenchError("the node edge jitter lacks " + ", ".join(missing))
    return {"refbuf": refbuf_sigma, "pfd_reference": nodes["detector_reference_s"],
            "pfd_feedback": nodes["detector_feedback_s"], "divider": nodes["divider_s"]}


def point_spectra(fit, run, point, offsets, oscillator, pump_noise, edge, factor=1.0):
    """Each source's output PSD at one lock point, with every flicker term raised by factor (1 or FLICKER_FACTOR).

    The reference side is refbuf's edge from .noise, the detector's edge on each of its two
    inputs and the divider's edge, each once a reference cycle. The detector and the divider
    have no static switching point for .noise (the detector's transfer snaps through its
    keeper, and the divider has no operating point with its input at mid-rail), so theirs is
    the kT/C estimate, which is white and stays the same with the flicker raised.
    """
    params = zdomain.LoopParams(
        icp=point["icp"], kvco=point["kvco"], n=16, fref=point["fref"], reset_s=fit["reset_s"],
        delay_s=fit["divider_delay_s"], **fit["filter"])
    missing = [key for key in ("ring_white", "ring_flicker", "bias_white", "bias_flicker", "offsets_hz")
               if key not in oscillator]
    if missing:
        raise BenchError("the oscillator noise lacks " + ", ".join(missing))
    grid = np.asarray(oscillator["offsets_hz"], dtype=float)
    if grid.shape != np.shape(offsets) or not np.allclose(grid, offsets, rtol=1e-9):
        raise BenchError("the oscillator noise is on another offset grid")
    free = {key: np.asarray(oscillator[key], dtype=float) for key in ("ring_white", "bias_white")}
    for key in ("ring_flicker", "bias_flicker"):
        free[key] = factor * np.asarray(oscillator[key], dtype=float)
    pump_states = pump_noise[point["label"]]
    on, off = pump_states["on"], pump_states["off"]
    sigma = edge["sigma_s"]
    if factor not in (1.0, FLICKER_FACTOR):
        raise BenchError(f"the receiver's edge jitter is known with its flicker raised by {FLICKER_FACTOR:g} only")
    if factor != 1.0:
        on, off = flicker_raised(offsets, on, factor), flicker_raised(offsets, off, factor)
        sigma = edge["sigma_raised_s"]
    return noise.lock_point_spectra(params, offsets, free, on, off, reference_sigmas(edge, sigma), run["temp"])


def free_running_dbc(oscillator, offset, keys=("ring_white", "ring_flicker", "bias_white", "bias_flicker")):
    """L(offset) = S_phi / 2 of the free-running oscillator, in dBc/Hz, log-log between grid points."""
    grid = noise.offsets(oscillator["offsets_hz"])
    total = sum(noise.spectrum(oscillator[key], key, grid.size) for key in keys)
    if not grid[0] <= offset <= grid[-1] or np.any(total <= 0):
        raise BenchError("the free-running noise does not reach the offset")
    density = np.exp(np.interp(np.log(offset), np.log(grid), np.log(total)))
    return float(10 * np.log10(density / 2))


# FIGURES

def noise_figures(fit, run, points, offsets, oscillators, pump_noise, edge, spurs):
    """Jitter, its parts at the worst target, the tenfold-flicker jitter and the worst spur."""
    figures = {}
    spectra = {}
    jitters = {}
    raised = {}
    for point in points:
        label = point["label"]
        spectra[label] = point_spectra(fit, run, point, offsets, oscillators[label], pump_noise, edge)
        total = sum(spectra[label].values())
        jitters[label] = noise.jitter_s(offsets, total, point["target"]) * 1e12
        flicker = point_spectra(fit, run, point, offsets, oscillators[label], pump_noise, edge, FLICKER_FACTOR)
        raised[label] = noise.jitter_s(offsets, sum(flicker.values()), point["target"]) * 1e12
        figures[f"jitter_{label}_ps"] = jitters[label]
    worst_label, figures["jitter_ps"] = noise.worst(jitters)
    _, figures["jitter_flicker10_ps"] = noise.worst(raised)
    worst_point = next(point for point in points if point["label"] == worst_label)
    figures["jitter_worst_ghz"] = worst_point["target"] / 1e9
    for source in SOURCES:
        part = noise.jitter_s(offsets, spectra[worst_label][source], worst_point["target"])
        figures[f"jitter_{source}_ps"] = part * 1e12
    missing = [point["label"] for point in points if point["label"] not in spurs]
    if missing:
        raise BenchError("no spur run at " + ", ".join(missing))
    for point in points:
        figures[f"spur_{point['label']}_dbc"] = spurs[point["label"]]["spur_dbc"]
    spur_label, figures["spur_dbc"] = noise.worst({label: spur["spur_dbc"] for label, spur in spurs.items()})
    figures["spur_step_ps"] = spurs[spur_label]["step_s"] * 1e12
    reference = next(point for point in points if point["target"] == PHASE_NOISE_TARGET)
    figures["l_1mhz_dbc"] = free_running_dbc(oscillators[reference["label"]], PHASE_NOISE_OFFSET)
    figures["l_1mhz_ring_dbc"] = free_running_dbc(oscillators[reference["label"]], PHASE_NOISE_OFFSET,
                                                  ("ring_white", "ring_flicker"))
    figures["refbuf_edge_fs"] = edge["sigma_s"] * 1e15
    figures["refbuf_node_edge_fs"] = edge["nodes"]["receiver_s"] * 1e15
    figures["pfd_edge_fs"] = edge["nodes"]["detector_s"] * 1e15
    figures["divider_edge_fs"] = edge["nodes"]["divider_s"] * 1e15
    figures["pump_noise_check_error_pct"] = pump_noise["check_error"] * 100
    return figures, spectra


def point_figures(points, oscillators, spurs):
    """Band, trim and vtune of each lock point, and the steps its ring and spur runs were made at."""
    figures = {}
    for point in points:
        label = point["label"]
        figures[f"band_{label}"] = point["band"]
        figures[f"trim_{label}"] = point["trim"]
        figures[f"vtune_{label}_v"] = point["vtune"]
        figures[f"kick_step_{label}_ps"] = oscillators[label]["kick_step_s"] * 1e12
        figures[f"spur_step_{label}_ps"] = spurs[label]["step_s"] * 1e12
    return figures


def write_spectra(path, points, offsets, spectra):
    with Path(path).open("w") as handle:
        handle.write("target_ghz,offset_hz," + ",".join(SOURCES) + ",total\n")
        for point in points:
            parts = spectra[point["label"]]
            total = sum(parts.values())
            for k, offset in enumerate(offsets):
                cells = [f"{point['target'] / 1e9:.2f}", f"{offset:.6e}"]
                cells += [f"{parts[source][k]:.6e}" for source in SOURCES] + [f"{total[k]:.6e}"]
                handle.write(",".join(cells) + "\n")


# MAIN

def main():
    corner_fit.with_pool(bench)


def bench(pool):
    started = time.process_time()
    run = spice.corner()
    folder = run["dir"]

    # oscillator: fitted bands beside the detector, divider and reference-side runs
    parts = corner_fit.filter_parts(run)
    fitting = corner_fit.start_fit_bands(pool, run, folder / "bands")
    resetting = pool.submit(corner_fit.reset_pulse, run)
    dividing = pool.submit(corner_fit.divider_delay, run)
    receiving = pool.submit(loop_noise.refbuf_edge, run, folder / "refbuf_noise")
    switching = pool.submit(loop_noise.node_edges, run, folder / "node_edges")
    oscillator = corner_fit.oscillator_table(pool, run, folder / "bands", fitting)
    fit = {
        "vdd": run["vdd"], "filter": parts, "vco_vtune": oscillator["vtunes"], "vco_hz": oscillator["table"].tolist(),
        "vco_measured_bands": oscillator["measured"],
    }

    # pump at calibration's codes, beside the ring noise at each lock point
    points = corner_fit.calibration_points(fit)
    codes = sorted({point["trim"] for point in points})
    offsets = loop_noise.grid()
    pumping = corner_fit.pump_jobs(pool, run, codes, folder / "pump")
    gaining = corner_fit.gain_jobs(pool, run, points, folder / "pump_gain")
    rings = {point["label"]: pool.submit(oscillator_run, run, point, folder / f"oscillator_{point['label']}", offsets)
             for point in points}
    levels, up, down = corner_fit.merged_pump_tables(pumping)
    reset = resetting.result()
    fit.update(pump_vtune=levels, pump_codes=codes, pump_up_a=up, pump_down_a=down,
               reset_s=reset, divider_delay_s=dividing.result(), pump_gain=corner_fit.pulsed_gains(gaining))

    # pump noise and spur at the same points
    points = corner_fit.with_pump(fit, points)
    spurring = {point["label"]: pool.submit(
        loop_noise.spur, run, point, loop_noise.lock_offset(point["up"], point["down"], reset),
        folder / f"spur_{point['label']}") for point in points}
    pump_noise = pool.submit(loop_noise.pump_noise, run, points, folder / "pump_noise")
    oscillators = {label: job.result() for label, job in rings.items()}
    spurs = {label: job.result() for label, job in spurring.items()}
    edge = {**receiving.result(), "nodes": switching.result()}
    figures, spectra = noise_figures(fit, run, points, offsets, oscillators, pump_noise.result(), edge, spurs)
    write_spectra(folder / "noise_spectra.csv", points, offsets, spectra)
    figures.update(point_figures(points, oscillators, spurs))
    for point in points:
        figures[f"pump_gain_ratio_{point['label']}"] = point["pump_gain_ratio"]
    figures.update(oscillator["figures"])
    figures["reset_ps"] = reset * 1e12
    figures["divider_delay_ps"] = fit["divider_delay_s"] * 1e12
    figures["cpu_minutes"] = spice.cpu_minutes(time.process_time() - started)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, FitError, ValueError) as error:
        fail(str(error))
