"""Edge, frequency and phase measurements on simulated waveforms."""

import numpy as np


class MeasureError(RuntimeError):
    pass


def waveform(time, signal):
    """time and signal as arrays, or an error for a garbled waveform."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds non-finite points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times where signal crosses level, linearly interpolated, for edge 'rise' or 'fall'."""
    time, signal = waveform(time, signal)
    above = signal >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge '{edge}'")
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, count=None):
    """Mean frequency from rising-edge times, over the last count periods when given."""
    edges = np.asarray(edges, dtype=float)
    if count is not None:
        if edges.size < count + 1:
            raise MeasureError(f"{edges.size} edges, {count + 1} needed")
        edges = edges[-(count + 1):]
    if edges.size < 2:
        raise MeasureError("fewer than two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_pairs(reference, feedback):
    """Reference edges that have a feedback edge within half a period, and feedback minus reference.

    Positive means the feedback edge comes late. A missing edge shows as a gap.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges to pair")
    half = 0.5 * np.median(np.diff(reference))
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - reference[:, None]), axis=1)]
    delta = nearest - reference
    keep = np.abs(delta) < half
    if not np.any(keep):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return reference[keep], delta[keep]


def run_pairs(time, reference_clock, feedback_clock, level, start, period):
    """Every rising reference edge from start on, with its feedback edge's offset; fails on a gap.

    A reference edge within half a period of the run's end is left out, because its feedback
    edge may come after the end.
    """
    time = np.asarray(time, dtype=float)
    if not period > 0 or time.size < 2:
        raise MeasureError("the run needs a positive period and two time points or more")
    reference = crossings(time, reference_clock, level, "rise")
    reference = reference[(reference >= start) & (reference <= time[-1] - period / 2)]
    edges, offsets = edge_pairs(reference, crossings(time, feedback_clock, level, "rise"))
    if edges.size != reference.size:
        raise MeasureError(f"{reference.size - edges.size} reference edges have no feedback edge within half a period")
    return edges, offsets


def grid_offsets(reference, offsets, period, tolerance=5e-12):
    """Feedback edges against the reference source's grid: the reference edges' mean place on a grid of period.

    reference holds consecutive reference edges and offsets each one's feedback edge less it.
    A buffered reference edge wanders with the solver's steps while its source is periodic, so
    the grid takes that wander out of the offsets. An edge further than tolerance from the
    grid means a source of another period, and fails.
    """
    reference = np.asarray(reference, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if reference.ndim != 1 or reference.shape != offsets.shape or reference.size < 2:
        raise MeasureError("the grid needs two reference edges or more, with one offset an edge")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(offsets))):
        raise MeasureError("a reference edge or an offset is not finite")
    if not period > 0:
        raise MeasureError("the grid needs a positive period")
    cycles = np.round((reference - reference[0]) / period)
    if np.any(np.diff(cycles) != 1):
        raise MeasureError("the reference edges are not one period apart")
    places = reference - cycles * period
    base = places.mean()
    if np.max(np.abs(places - base)) > tolerance:
        raise MeasureError(f"a reference edge lies {np.max(np.abs(places - base)) * 1e12:.3g} ps off the grid")
    return reference + offsets - (base + cycles * period)


def edge_offsets(reference, feedback):
    """Feedback edge minus the nearest reference edge, for every reference edge that has one."""
    return edge_pairs(reference, feedback)[1]


def settled_phase(offsets, cycles):
    """Largest deviation from the mean, and the mean, of the last cycles offsets."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles:
        raise MeasureError(f"{offsets.size} paired edges, {cycles} needed")
    tail = offsets[-cycles:]
    mean = float(np.mean(tail))
    return float(np.max(np.abs(tail - mean))), mean


def phase_lag_deg(leading, lagging, period):
    """Mean phase by which lagging's edges follow leading's, in degrees, wrapped to [-180, 180)."""
    leading = np.asarray(leading, dtype=float)
    lagging = np.asarray(lagging, dtype=float)
    if leading.size < 1 or lagging.size < 1:
        raise MeasureError("no edges")
    if not period > 0:
        raise MeasureError("period must be positive")
    lags = []
    for edge in leading:
        k = np.argmin(np.abs(lagging - edge))
        lags.append((lagging[k] - edge) / period * 360.0)
    lags = (np.asarray(lags) + 180.0) % 360.0 - 180.0
    # Average about the circular mean, so that lags either side of 180 do not cancel.
    centre = np.degrees(np.angle(np.mean(np.exp(1j * np.radians(lags)))))
    spread = (lags - centre + 180.0) % 360.0 - 180.0
    return float((centre + np.mean(spread) + 180.0) % 360.0 - 180.0)


def mean_three_sigma(values):
    """Mean, sample sigma and |mean| + 3 sigma of a set of errors."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasureError("the statistic needs two values or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value of the statistic is not finite")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "figure": abs(mean) + 3.0 * sigma}

