"""Oscillator coverage: 16 bands by five vtune points, Kvco, I/Q phase and power near 4 GHz."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import calibration  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

BANDS = range(16)
TARGET = 4.0e9
EDGE_MARGIN = 0.20
# Decks run at the coarsest step the solver allows, and drop to the next for the rest of the
# run after a stall.
STEP = 2e-12
STEPS = (4e-12, 3e-12, STEP)
# The sweep's first deck, band 15, stalls near 0.1 ns at pbias at 4 ps at tt, and at 4 and
# 3 ps at ff, so at those corners the sweep starts on the step that runs.
SWEEP_STEPS = {"tt": 3e-12, "ff": STEP}
START = 0.5e-9
SETTLE = 0.35e-9
WINDOW = 1.0e-9
WINDOW_PERIODS = 3.0
RAMP = 20e-12
TAIL = 50e-12
TARGET_STEP = 0.5e6
MIN_PERIODS = 2
TAP_WIRE = "1f"
# Cells behind the taps, instantiated whether or not the bench lists them as cells.
TAP_CELLS = ["div16", "mon_chop", "iq_xor"]
# The divider's dynamic nodes need a starting state, or the operating point fails.
DIVIDER_STATE = {
    "hold1": 0, "eval1": 1, "hold2": 0, "eval2": 1, "hold3": 0, "eval3": 1, "hold4": 1, "eval4": 1,
    "div2": 0, "div4": 0, "div8": 0, "div16": 1, "dummy_hold": 0, "dummy_eval": 1, "dummy": 1,
}


# POINTS

def vtune_points(vdd):
    """Low window edge, VDD/3, VDD/2, 2 VDD/3 and high window edge."""
    return [EDGE_MARGIN, vdd / 3, vdd / 2, 2 * vdd / 3, vdd - EDGE_MARGIN]


def changes(count, window=WINDOW):
    """Times at which each of count vtune points begins; window is one length for every point, or one a point."""
    if np.ndim(window) == 0:
        return [START + k * (SETTLE + window) for k in range(count)]
    windows = [float(length) for length in window]
    if len(windows) != count or not all(length > 0 for length in windows):
        raise BenchError(f"{count} points need {count} positive windows")
    return list(START + np.concatenate([[0.0], np.cumsum(np.add(windows, SETTLE))[:-1]]))


def schedule(count, window=WINDOW):
    """Start and end of each measuring window in a run that steps vtune count times."""
    lengths = [window] * count if np.ndim(window) == 0 else list(window)
    return [(change + SETTLE, change + SETTLE + length) for change, length in zip(changes(count, window), lengths)]


def periods_window(frequency):
    """WINDOW_PERIODS periods at frequency, as a whole number of 10 ps, so that every breakpoint
    falls on the grid of the 2 ps step."""
    if not frequency > 0:
        raise BenchError("a window needs a positive frequency")
    return float(np.ceil(WINDOW_PERIODS / frequency / 10e-12 - 1e-6) * 10e-12)


def window_for(frequency):
    """A measuring window of WINDOW_PERIODS periods at the lowest expected frequency, and at least WINDOW."""
    return max(WINDOW, np.ceil(WINDOW_PERIODS / frequency / 10e-12) * 10e-12)


def vtune_source(vtunes, window=WINDOW):
    points = [(0.0, vtunes[0])]
    for k, change in enumerate(changes(len(vtunes), window)[1:], start=1):
        points += [(change, vtunes[k - 1]), (change + RAMP, vtunes[k])]
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


# DECK

def has_cell(run, cell):
    return f".subckt {cell} " in run["netlist"].read_text().lower()


def tap_levels(run):
    """Files of the tap loads that the netlist lacks, to be included as levels."""
    return [cell for cell in TAP_CELLS if not has_cell(run, cell)]


def tap_loads(run):
    """The divider on the I and Q taps, and the monitor's chopper and XOR on all four, as at the top level.

    The XOR runs (mon_en high) and drives the monitor's two-pole average, so that its inputs
    load the taps as they do while the monitor reads.
    """
    return "\n".join([
        "Xdiv16 itap_p qtap_p fb_clk vdd_load 0 div16",
        f"Cfb_clk fb_clk 0 {{{TAP_WIRE}*cap_scale*wire_scale}}",
        ".ic " + " ".join(f"v(xdiv16.{node})={level * run['vdd']:.4g}" for node, level in DIVIDER_STATE.items()),
        "Vchop0 mon_chop0 0 0",
        "Vchop1 mon_chop1 0 0",
        "Vtest mon_test 0 0",
        f"Vmon_en mon_en 0 {run['vdd']}",
        "Xchop itap_p itap_n qtap_p qtap_n mon_chop0 mon_chop1 mon_test port_a port_b vdd_load 0 mon_chop",
        "Xxor port_a port_b mon_en xor_out vdd_load 0 iq_xor",
        "Raverage1 xor_out average_mid {80k*res_scale}",
        "Caverage1 average_mid 0 {12.5f*cap_scale}",
        "Raverage2 average_mid average {20k*res_scale}",
        "Caverage2 average 0 {100f*cap_scale}",
    ])


def oscillator_body(run, band, vtunes, window, step, stop, waves):
    """vco_bias, qvco and the two output buffers into lane loads, with the real tap loads."""
    vdd = run["vdd"]
    bits = "\n".join(f"Vband{k} band{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(4))
    wires = "\n".join(
        f"Cwire_{net} {net} 0 {{{load}*cap_scale*wire_scale}}"
        for net, load in [("vtune", "2f"), ("nbias", "1f"), ("pbias", "1f")]
        + [(tap, TAP_WIRE) for tap in ("itap_p", "itap_n", "qtap_p", "qtap_n")]
    )
    lanes = "\n".join(f"Xlane_{pin} {pin} vdd_load 0 lane_load" for pin in ("ip", "in", "qp", "qn"))
    half = vdd / 2
    return f"""
* SUPPLIES
* vdd_osc feeds only qvco, vco_bias and the output buffers, so its current is their power.
Vosc vdd_osc 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROLS
Vtune vtune 0 {vtune_source(vtunes, window)}
Ven vco_en 0 {vdd}
{bits}

* OSCILLATOR
Xbias vtune nbias pbias vdd_osc 0 vco_bias
Xqvco nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd_osc 0 qvco
Xout_i a0p a0n ip in itap_p itap_n vdd_osc 0 outbuf
Xout_q b0p b0n qp qn qtap_p qtap_n vdd_osc 0 outbuf

* LOADS
{lanes}
{tap_loads(run)}
{wires}

* START
* Ring A starts from a full swing and ring B from the middle, a quarter period behind,
* so the ring skips most of its start-up.
.ic v(a0p)=0 v(a0n)={vdd} v(a1p)={vdd} v(a1n)=0 v(b0p)={half} v(b0n)={half} v(b1p)={vdd} v(b1n)=0

.options method=trap
.tran {step:.4g} {stop:.9g} 0 {step:.4g}
.control
run
wrdata {waves} v(ip) v(in) v(qp) v(qn) i(Vosc)
.endc
"""


def band_deck(run, band, vtunes, waves, window, step):
    # The run ends a little past the last window, on a whole step, because the solver
    # stalls on a last step that is a sliver of the others.
    stop = np.ceil((schedule(len(vtunes), window)[-1][1] + TAIL) / step - 1e-6) * step
    body = oscillator_body(run, band, vtunes, window, step, stop, waves)
    body += "\n" + (spice.ROOT / "benches" / "lane_load.sp").read_text()
    return spice.deck_text(f"oscillator band {band}", body, run, levels=tap_levels(run) + ["qvco"])


# MEASUREMENT

integrate = getattr(np, "trapezoid", None) or getattr(np, "trapz")


def window_figures(time, wave, window, vdd):
    """Frequency, I-to-Q phase (positive when I leads) and oscillator power in one window."""
    begin, end = window
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"window {begin:.3g} to {end:.3g} s holds too few points")
    t = time[inside]
    in_phase = measure.crossings(t, wave["ip"][inside] - wave["in"][inside], 0.0, "rise")
    quadrature = measure.crossings(t, wave["qp"][inside] - wave["qn"][inside], 0.0, "rise")
    if in_phase.size < MIN_PERIODS + 1 or quadrature.size < MIN_PERIODS + 1:
        raise BenchError(f"fewer than {MIN_PERIODS + 1} output edges between {begin:.3g} and {end:.3g} s")
    frequency = measure.frequency(in_phase)
    phase = measure.phase_lag_deg(in_phase, quadrature, 1.0 / frequency)
    span = (t >= in_phase[0]) & (t <= in_phase[-1])
    power = -integrate(wave["supply"][inside][span], t[span]) / (in_phase[-1] - in_phase[0]) * vdd
    return {"frequency": frequency, "phase": phase, "power": power}


def measure_band(run, band, vtunes, folder, window=WINDOW, step=STEP):
    """Frequency, phase and power at each vtune of one band, from one transient that steps vtune."""
    folder = Path(folder)
    name = f"band{band:02d}"
    spice.run_deck(name, band_deck(run, band, vtunes, f"{name}.dat", window, step), folder)
    time, wave = spice.read_wrdata(folder / f"{name}.dat", ["ip", "in", "qp", "qn", "supply"])
    windows = schedule(len(vtunes), window)
    if time[-1] < windows[-1][1] * 0.999:
        raise BenchError(f"{name} stopped at {time[-1]:.3g} s")
    try:
        return [window_figures(time, wave, span, run["vdd"]) for span in windows]
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}")


def frequency_at(run, band, vtune, folder):
    """Output frequency in Hz at one band and vtune."""
    return measure_band(run, band, [vtune], folder)[0]["frequency"]


def overlap_pct(low_edges, high_edges):
    """Least overlap of adjacent bands, as a percentage of the smaller band's range."""
    low = np.asarray(low_edges, dtype=float)
    high = np.asarray(high_edges, dtype=float)
    if low.shape != high.shape or low.size < 2:
        raise BenchError("band edges must be two equal lists of two bands or more")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise BenchError("band edges hold non-finite values")
    spans = high - low
    if np.any(spans <= 0):
        raise BenchError("a band does not rise with vtune")
    shares = [
        (high[k] - low[k + 1]) / min(spans[k], spans[k + 1]) * 100.0
        for k in range(low.size - 1)
    ]
    return float(min(shares))


def tuning_band(vtunes, curves, target, vdd):
    """The band whose vtune for target lies nearest mid-window, and that vtune."""
    best = None
    for band, frequencies in curves.items():
        frequencies = np.asarray(frequencies, dtype=float)
        if np.any(np.diff(frequencies) <= 0):
            raise BenchError(f"band {band} does not rise with vtune")
        if not frequencies[0] <= target <= frequencies[-1]:
            continue
        vtune = float(np.interp(target, frequencies, vtunes))
        if best is None or abs(vtune - vdd / 2) < abs(best[1] - vdd / 2):
            best = (band, vtune)
    if best is None:
        raise BenchError(f"no band holds {target / 1e9:.3g} GHz inside the window")
    return best


def segment_ratios(vtunes, frequencies):
    """Slopes of the four segments between the five vtune points, each against the secant between the trim taps.

    vtunes are the five points of vtune_points, in order.
    """
    v = np.asarray(vtunes, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if v.size != 5 or f.size != 5 or np.any(np.diff(v) <= 0):
        raise BenchError("Kvco needs the five vtune points in rising order")
    if not np.all(np.isfinite(f)):
        raise BenchError("a frequency is not finite")
    secant = (f[3] - f[1]) / (v[3] - v[1])
    if secant <= 0:
        raise BenchError("frequency does not rise with vtune between the trim taps")
    return secant, np.diff(f) / np.diff(v) / secant


def furthest_from_one(ratios):
    """The ratio furthest from 1."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0 or not np.all(np.isfinite(ratios)):
        raise BenchError("no finite ratios to choose from")
    return float(ratios[np.argmax(np.abs(ratios - 1.0))])


def kvco_figures(vtunes, frequencies):
    """Secant from VDD/3 to 2 VDD/3, the two half-window slopes and their worst ratio to the secant,
    and the two segments between the taps against the secant.
    """
    mid, segments = segment_ratios(vtunes, frequencies)
    v = np.asarray(vtunes, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    low = (f[2] - f[0]) / (v[2] - v[0])
    high = (f[4] - f[2]) / (v[4] - v[2])
    return {
        "mid": mid,
        "low": low,
        "high": high,
        "flatness": furthest_from_one([low / mid, high / mid]),
        "inner_low": segments[1],
        "inner_high": segments[2],
        "inner_flatness": furthest_from_one(segments[1:3]),
    }


# CALIBRATION

def calibration_points(frequencies):
    """frequency(band, point) for calibration, from the table's VDD/3, VDD/2 and 2 VDD/3 columns.

    Ladder code 16 is VDD/2, so the table holds every point that calibration counts at.
    """
    if sorted(frequencies) != list(BANDS):
        raise BenchError("calibration needs the table of all 16 bands")
    columns = {calibration.LOW_TAP: 1, calibration.MIDDLE: 2, calibration.HIGH_TAP: 3}
    table = {}
    for band, row in frequencies.items():
        row = np.asarray(row, dtype=float)
        if row.size != 5 or not np.all(np.isfinite(row)) or np.any(row <= 0):
            raise BenchError(f"band {band} needs five positive frequencies")
        table[band] = row
    return lambda band, point: float(table[band][columns[point]])


def calibration_gap_mhz(frequencies, step=TARGET_STEP):
    """Width of 3.5 to 4.5 GHz, on a grid of step, at which calibration on the table may end in CAL_ERROR,
    and the failing targets.
    """
    frequency = calibration_points(frequencies)
    low, high = calibration.OUTPUT_RANGE
    targets = np.linspace(low, high, int(round((high - low) / step)) + 1)
    failing = calibration.failing_targets(frequency, targets)
    return len(failing) * step / 1e6, failing


def tap_overlap_least_pct(frequencies):
    """Least overlap of adjacent bands between their trim taps, f_b(2 VDD/3) over f_b+1(VDD/3) less 1,
    over the pairs whose hand-over lies in 3.5 to 4.5 GHz.
    """
    frequency = calibration_points(frequencies)
    low, high = calibration.OUTPUT_RANGE
    shares = []
    for band in list(BANDS)[:-1]:
        top, bottom = frequency(band, calibration.HIGH_TAP), frequency(band + 1, calibration.LOW_TAP)
        if min(top, bottom) <= high and max(top, bottom) >= low:
            shares.append((top / bottom - 1) * 100)
    if not shares:
        raise BenchError("no pair of adjacent bands hands over inside the output range")
    return float(min(shares))


def gap_spans(failing, step=TARGET_STEP):
    """Failing targets joined into spans of the grid, as (first, last) in Hz."""
    spans = []
    for target in failing:
        if spans and target - spans[-1][1] <= 1.5 * step:
            spans[-1][1] = target
        else:
            spans.append([target, target])
    return [tuple(span) for span in spans]


# PRESET

def preset(run, target):
    """Band, vtune and Kvco for target, from a binary band search and a three-point curve."""
    vdd = run["vdd"]
    folder = run["dir"] / "vco_preset"
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency_at(run, band + bit, vdd / 2, folder) <= target:
            band += bit
    vtunes = [vdd / 3, vdd / 2, 2 * vdd / 3]
    curves = {}
    for candidate in sorted({band, min(band + 1, 15)}):
        curves[candidate] = [point["frequency"] for point in measure_band(run, candidate, vtunes, folder)]
    chosen, vtune = tuning_band(vtunes, curves, target, vdd)
    kvco = (curves[chosen][2] - curves[chosen][0]) / (vtunes[2] - vtunes[0])
    return {"band": chosen, "vtune": vtune, "kvco": kvco}


# MAIN

def sweep_ladder(run):
    """The band sweep's step ladder, from the corner's first step that runs."""
    ladder = spice.StepLadder(STEPS)
    ladder.level = STEPS.index(SWEEP_STEPS.get(run["name"], STEPS[0]))
    return ladder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bands", default=None, help="comma-separated bands, for a partial run while designing")
    arguments = parser.parse_args()
    run = spice.corner()
    vdd = run["vdd"]
    vtunes = vtune_points(vdd)
    bands = list(BANDS) if arguments.bands is None else [int(b) for b in arguments.bands.split(",")]

    # Bands run from the fastest down. The first band's points get WINDOW each, and each point
    # of a later band a few periods at 0.8 of the band above's frequency at the same vtune, so
    # every band sees whole periods and a fast band no longer waits out a window of many.
    table = {}
    window = WINDOW
    ladder = sweep_ladder(run)
    folder = run["dir"] / "bands"
    for band in sorted(bands, reverse=True):
        table[band] = ladder.run(
            f"band{band:02d}", folder, lambda step: measure_band(run, band, vtunes, folder, window, step)
        )
        window = [periods_window(0.8 * point["frequency"]) for point in table[band]]
        cells = " ".join(f"{point['frequency'] / 1e9:7.4f}" for point in table[band])
        print(f"band {band:2d}: {cells} GHz, {ladder.last * 1e12:.3g} ps", file=sys.stderr)
    for stall in ladder.stalls:
        print(f"stalled: {stall}", file=sys.stderr)
    if bands != list(BANDS):
        raise BenchError("a partial run prints no figures")

    frequencies = {band: [point["frequency"] for point in table[band]] for band in BANDS}
    with (run["dir"] / "tuning.csv").open("w") as handle:
        handle.write("band,vtune_v,frequency_ghz\n")
        for band in BANDS:
            for vtune, frequency in zip(vtunes, frequencies[band]):
                handle.write(f"{band},{vtune:.4f},{frequency / 1e9:.5f}\n")
    low_edges = [frequencies[band][0] for band in BANDS]
    high_edges = [frequencies[band][-1] for band in BANDS]
    chosen, _ = tuning_band(vtunes, frequencies, TARGET, vdd)
    kvco = kvco_figures(vtunes, frequencies[chosen])
    point = table[chosen][2]
    gap_mhz, failing = calibration_gap_mhz(frequencies)
    for first, last in gap_spans(failing):
        print(f"calibration may fail from {first / 1e9:.4f} to {last / 1e9:.4f} GHz", file=sys.stderr)
    # Segment slopes against each band's own tap secant, every band
    segments = np.array([segment_ratios(vtunes, frequencies[band])[1] for band in BANDS])

    spice.report({
        "fmin_ghz": low_edges[0] / 1e9,
        "fmax_ghz": high_edges[-1] / 1e9,
        "overlap_pct": overlap_pct(low_edges, high_edges),
        "kvco_mid_ghz_per_v": kvco["mid"] / 1e9,
        "kvco_low_tap": kvco["low"] / 1e9,
        "kvco_high_tap": kvco["high"] / 1e9,
        "flatness": kvco["flatness"],
        "kvco_inner_low": kvco["inner_low"],
        "kvco_inner_high": kvco["inner_high"],
        "inner_flatness": kvco["inner_flatness"],
        "segment_low_min": segments[:, 1].min(),
        "segment_low_max": segments[:, 1].max(),
        "segment_high_min": segments[:, 2].min(),
        "segment_high_max": segments[:, 2].max(),
        "strip_low_min": segments[:, 0].min(),
        "strip_high_min": segments[:, 3].min(),
        "calibration_gap_mhz": gap_mhz,
        "tap_overlap_least_pct": tap_overlap_least_pct(frequencies),
        "tuning_band": chosen,
        "iq_phase_deg": point["phase"],
        "phase_point_ghz": point["frequency"] / 1e9,
        "supply_mw": point["power"] * 1e3,
        "coarse_decks": ladder.runs[STEPS[0]],
        "stalled_decks": len(ladder.stalls),
        "cpu_minutes": spice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
