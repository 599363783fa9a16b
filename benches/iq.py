"""I/Q phase error at the output pins over mismatch seeds, at 3.5, 4.0 and 4.5 GHz, untrimmed."""

import argparse
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from spice import BenchError  # noqa: E402

TARGETS = (3.5e9, 4.0e9, 4.5e9)
# One sample a deck: side by side in one deck, five samples cost eight times one.
SEEDS = tuple(range(1, 31))
# Quarter-rate samplers use both crossings, so each edge has its own statistic.
EDGES = ("rise", "fall")
NOMINAL = 90.0
STEP = 2e-12
# Decks run at 3 ps where the solver allows it and fall back to STEP for the rest of the thread
# after a stall (see StepLadder in benches/spice.py). Run ends lie on a grid that is a
# whole number of either step.
GRID = 6e-12
RAMP = 20e-12
TAIL = 50e-12
# Each point of a sample runs in a deck of its own, from the state that the sample without
# mismatch reaches STATE_SETTLE after the quadrature start. The rails and tap loads then start
# settled and the offsets move the phase only a little; from the quadrature start a band and
# vtune step took 1 ns, and at ss a tail of several ns followed. The first seed also runs for
# REFERENCE_SETTLE from the same states, and its phases and the drift within every window must
# stay inside SETTLING_LIMIT, below the 13% uncertainty of 3 sigma from 30 seeds. The seeds
# wait SHORT_SETTLE where the first seed then lies within half of SETTLING_LIMIT of its long
# run, and SETTLE otherwise. Bias offsets that move a seed's frequency by 2% take its rails
# about 1 ns to follow, so a point that drifts by more than half of SETTLING_LIMIT after
# SHORT_SETTLE runs again with SETTLE, and that run counts.
STATE_SETTLE = 4.0e-9
SHORT_SETTLE = 0.3e-9
SETTLE = 1.0e-9
WINDOW = 1.2e-9
REFERENCE_SETTLE = 4.0e-9
SETTLING_LIMIT = 0.2
MIN_EDGES = 4
# Frequency search at mid-window over these bands, then three vtunes in each chosen band.
# Each window holds at least three periods of the band's frequency at ss and at the
# ss 0 C crossing, where band 5 ran at 1.83 GHz.
SEARCH_BANDS = (15, 10, 5, 0)
SEARCH_WINDOWS = (1.0e-9, 1.2e-9, 2.0e-9, 2.4e-9)
SEARCH_SETTLE = 0.35e-9
CURVE_WINDOW = 1.2e-9
FREQUENCY_TOLERANCE = 0.03
PINS = ("ip", "in", "qp", "qn")
TAPS = ("itap_p", "itap_n", "qtap_p", "qtap_n")
RING_NODES = ("a0p", "a0n", "a1p", "a1n", "a2p", "a2n", "b0p", "b0n", "b1p", "b1n", "b2p", "b2n")
SAMPLE_PORTS = "vtune band0 band1 band2 band3 vco_en vdd_osc vdd_load"
SAMPLE = "xsample"
# Blocks that keep their offsets when a run seeds one part alone
PARTS = {"ring": ("qvco_stage", "qvco", "vco_bias"), "buffer": ("outbuf",)}
# Two threads, each with a step ladder of its own, so that the step of a deck does not hang
# on the other thread's timing
THREADS = 2
IC_PER_LINE = 8


# SAMPLE

def ring_start(vdd):
    """Ring A from a full swing and ring B from the middle, a quarter period behind."""
    half = vdd / 2
    return {"a0p": 0, "a0n": vdd, "a1p": vdd, "a1n": 0, "b0p": half, "b0n": half, "b1p": vdd, "b1n": 0}


def sample_subcircuit(run):
    """vco_bias, qvco and both output buffers into lane loads and the real tap loads, as one subcircuit.

    Returns the subcircuit text and the initial conditions of its inner nodes, which the deck
    places on the instance.
    """
    inner, states = [], {}
    for line in vco.tap_loads(run).splitlines():
        if line.lower().startswith(".ic"):
            states.update(dict(re.findall(r"v\(([^)\s]+)\)\s*=\s*(\S+)", line, re.IGNORECASE)))
        else:
            inner.append(line)
    lanes = "\n".join(f"Xlane_{pin} {pin} vdd_load 0 lane_load" for pin in PINS)
    wires = "\n".join(
        f"Cwire_{net} {net} 0 {{{load}*cap_scale*wire_scale}}"
        for net, load in [("vtune", "2f"), ("nbias", "1f"), ("pbias", "1f")]
        + [(tap, vco.TAP_WIRE) for tap in TAPS]
    )
    taps = "\n".join(inner)
    text = f"""
.subckt iq_sample {SAMPLE_PORTS}
Xbias vtune nbias pbias vdd_osc 0 vco_bias
Xqvco nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd_osc 0 qvco
Xout_i a0p a0n ip in itap_p itap_n vdd_osc 0 outbuf
Xout_q b0p b0n qp qn qtap_p qtap_n vdd_osc 0 outbuf
{lanes}
{taps}
{wires}
.ends iq_sample
"""
    return text, states


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def stepped_controls(vdd, segments):
    """vtune and band bits that step through segments of (start time, band, vtune) with real edges, vco_en high."""
    vtune = [(0.0, segments[0][2])]
    bits = [[(0.0, vdd * ((segments[0][1] >> k) & 1))] for k in range(4)]
    for (start, band, value), (_, last_band, last_value) in zip(segments[1:], segments[:-1]):
        vtune += [(start, last_value), (start + RAMP, value)]
        for k in range(4):
            bits[k] += [(start, vdd * ((last_band >> k) & 1)), (start + RAMP, vdd * ((band >> k) & 1))]
    lines = [f"Vtune vtune 0 {pwl(vtune)}", f"Ven vco_en 0 {vdd}"]
    lines += [f"Vband{k} band{k} 0 {pwl(bits[k])}" for k in range(4)]
    return "\n".join(lines)


def initial_conditions(values):
    """.ic lines for the sample's inner nodes, a few to a line."""
    items = [f"v({SAMPLE}.{node})={value}" for node, value in values.items()]
    lines = [".ic " + " ".join(items[k:k + IC_PER_LINE]) for k in range(0, len(items), IC_PER_LINE)]
    return "\n".join(lines)


def transient(step, stop, waves, probes, begin=0.0, state=None):
    """Transient lines; with state, every saved vector from begin on also goes to that ASCII rawfile."""
    if not begin and state is None:
        return spice.transient(step, stop, waves, probes)
    control = ["run", f"wrdata {waves} {probes}"]
    if state is not None:
        control += ["set filetype=ascii", f"write {state}"]
    lines = [".options method=trap", f".tran {step:.4g} {stop:.9g} {begin:.9g} {step:.4g}", ".control"]
    return "\n".join(lines + control + [".endc"])


def sample_deck(run, title, controls, stop, waves, start, seed=None, mismatch=False, step=STEP, begin=0.0, state=None):
    """One sample on the given controls, from the given initial inner node voltages.

    The deck seed must come before the header, because ngspice keeps the first seed option it reads.
    """
    vdd = run["vdd"]
    subcircuit, states = sample_subcircuit(run)
    values = {**states, **{node: f"{level:.6g}" for node, level in start.items()}}
    probes = " ".join(f"v({SAMPLE}.{pin})" for pin in PINS)
    body = f"""
* SUPPLIES
Vosc vdd_osc 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROLS
{controls}

* SAMPLE
{subcircuit}
Xsample {SAMPLE_PORTS} iq_sample
{(spice.ROOT / "benches" / "lane_load.sp").read_text()}
.param mismatch={1 if mismatch else 0}

* START
{initial_conditions(values)}

{transient(step, stop, waves, probes, begin, state)}
"""
    text = spice.deck_text(title, body, run, levels=vco.tap_levels(run) + ["qvco"])
    if seed is not None:
        first, rest = text.split("\n", 1)
        text = f"{first}\n.option seed={int(seed)}\n{rest}"
    return text


def offsets_only_in(text, cells):
    """Netlist text with the threshold offsets of every subcircuit outside cells set to zero."""
    lines, inside = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words and words[0].lower() == ".ends":
            inside = None
        if inside is not None and inside not in cells:
            line = line.replace("{dvt(", "{0*dvt(")
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_once(path, text):
    """Write text to path unless it already holds it, through a file of the thread's own.

    Both threads write the same copies, and an ngspice of the other thread may be reading them.
    """
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return
    staged = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    staged.write_text(text)
    os.replace(staged, path)


def one_part(run, text, part, folder):
    """Deck text whose offsets stay only in one part, with its own copies of the netlist and the qvco level."""
    cells = PARTS[part]
    netlist = folder / f"cells_{part}.spice"
    write_once(netlist, offsets_only_in(run["netlist"].read_text(), cells))
    level = folder / f"qvco_{part}.sp"
    write_once(level, offsets_only_in((spice.SPICE / "qvco.sp").read_text(), cells))
    for original, copy in ((run["netlist"], netlist), (spice.SPICE / "qvco.sp", level)):
        if f".include {original}\n" not in text:
            raise BenchError(f"the deck does not include {original}")
        text = text.replace(f".include {original}\n", f".include {copy}\n")
    return offsets_only_in(text, cells)


def run_sample(run, name, folder, controls, stop, start, seed=None, mismatch=False, part=None, step=None,
               ladder=None, begin=0.0, state=False):
    """Run one deck and return the time axis and the four pin waveforms, and with state the inner
    node voltages at its end.

    The deck runs on the given step ladder (the module's when none), from step when given.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ladder = LADDER if ladder is None else ladder
    waves = f"{name}.dat"
    raw = f"{name}.raw" if state else None

    def attempt(size):
        text = sample_deck(run, name, controls, stop, waves, start, seed, mismatch, size, begin, raw)
        if part is not None:
            text = one_part(run, text, part, folder)
        spice.run_deck(name, text, folder)
        time, wave = spice.read_wrdata(folder / waves, list(PINS))
        if time[-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {time[-1]:.3g} s of {stop:.3g} s")
        if not state:
            return time, wave
        return time, wave, read_state(folder / raw, stop)

    return ladder.run(name, folder, attempt, first=step)


LADDER = spice.StepLadder((3e-12, STEP))
# At ff a 3 ps grid adds up to 0.23 deg of drift within a window at 4.5 GHz, from edge-time
# error, over SETTLING_LIMIT, and the plan's search stalls at 3 ps near 0.3 ns, so every
# deck there goes at STEP from the start.
FINE_CORNERS = ("ff",)


def stop_time(end, step=STEP):
    """A whole number of steps a little past end, because the solver stalls on a last sliver of a step."""
    return float(np.ceil((end + TAIL) / step - 1e-6) * step)


def windows_after(segments, settles, windows):
    """Measuring window (begin, end) of each segment: settle, then window, before the next segment."""
    spans = []
    for (start, _, _), settle, window in zip(segments, settles, windows):
        spans.append((start + settle, start + settle + window))
    return spans


def stepped_segments(points, settles, windows):
    """Segments (start, band, vtune) that follow each other after settle plus window."""
    segments, start = [], 0.0
    for (band, vtune), settle, window in zip(points, settles, windows):
        segments.append((start, band, vtune))
        start += settle + window
    return segments, start


# MEASUREMENT

def differential_edges(time, positive, negative, edge):
    """Crossings of a differential pair, for edge 'rise' or 'fall' of positive minus negative."""
    try:
        time, positive = measure.waveform(time, positive)
        _, negative = measure.waveform(time, negative)
        return measure.crossings(time, positive - negative, 0.0, edge)
    except measure.MeasureError as error:
        raise BenchError(str(error))


def quadrature_lags(time, wave, window, edge="rise"):
    """Frequency and, for each I edge in one window, the phase by which Q follows it (positive when I leads)."""
    begin, end = window
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"window {begin:.3g} to {end:.3g} s holds too few points")
    missing = [pin for pin in PINS if pin not in wave]
    if missing:
        raise BenchError("waveform lacks " + ", ".join(missing))
    t = time[inside]
    in_phase = differential_edges(t, wave["ip"][inside], wave["in"][inside], edge)
    quadrature = differential_edges(t, wave["qp"][inside], wave["qn"][inside], edge)
    if in_phase.size < MIN_EDGES or quadrature.size < MIN_EDGES:
        raise BenchError(f"fewer than {MIN_EDGES} output edges between {begin:.3g} and {end:.3g} s")
    try:
        frequency = measure.frequency(in_phase)
        lags = [measure.phase_lag_deg([each], quadrature, 1.0 / frequency) for each in in_phase]
    except measure.MeasureError as error:
        raise BenchError(str(error))
    return frequency, np.asarray(lags)


def window_frequency(time, wave, window):
    """Frequency of I from its rising edges in one window."""
    begin, end = window
    time = np.asarray(time, dtype=float)
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 10 or "ip" not in wave or "in" not in wave:
        raise BenchError(f"no I waveform between {begin:.3g} and {end:.3g} s")
    edges = differential_edges(time[inside], wave["ip"][inside], wave["in"][inside], "rise")
    if edges.size < 3:
        raise BenchError(f"fewer than 3 I edges between {begin:.3g} and {end:.3g} s")
    return measure.frequency(edges)


def settled_phase(time, wave, window, edge="rise"):
    """Frequency and mean phase over one window, and the drift of the phase from its first half to its second."""
    frequency, lags = quadrature_lags(time, wave, window, edge)
    half = lags.size // 2
    drift = float(np.mean(lags[-half:]) - np.mean(lags[:half]))
    return {"frequency": frequency, "phase": float(np.mean(lags)), "drift": drift}


def settling_from(reference, sample):
    """Largest phase difference over every target and edge between a sample and its long run."""
    if not reference or set(reference) != set(sample):
        raise BenchError("the sample and its long run hold different points")
    return max(abs(reference[key]["phase"] - sample[key]["phase"]) for key in reference)


def mismatch_statistic(phases, nominal=NOMINAL):
    """Mean and sample sigma of the phase error about nominal, and |mean| + 3 sigma."""
    values = np.asarray(phases, dtype=float)
    if values.ndim != 1:
        raise BenchError("the statistic needs a list of phases")
    return measure.mean_three_sigma(values - nominal)


def worst(figures):
    """Key and value of the largest figure."""
    if not figures:
        raise BenchError("no figures to choose from")
    for key, value in figures.items():
        if value is None or not np.isfinite(value):
            raise BenchError(f"figure {key} has no value")
    key = max(figures, key=lambda name: figures[name])
    return key, figures[key]


# FREQUENCY PLAN

def band_for(target, bands, frequencies):
    """Band whose mid-window frequency lies nearest target, from 1/f interpolated over the band code."""
    bands = np.asarray(bands, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if bands.size < 2 or bands.shape != frequencies.shape or not np.all(frequencies > 0):
        raise BenchError("band search needs two bands or more with positive frequencies")
    order = np.argsort(bands)
    codes = np.arange(int(bands.min()), int(bands.max()) + 1)
    periods = np.interp(codes, bands[order], 1.0 / frequencies[order])
    return int(codes[np.argmin(np.abs(np.log(periods * target)))])


def vtune_for(target, vtunes, frequencies):
    """vtune for target from a quadratic through the measured points; the point must lie inside them."""
    v = np.asarray(vtunes, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if v.size != 3 or f.size != 3 or np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise BenchError("vtune search needs three points that rise with vtune")
    if not f[0] <= target <= f[-1]:
        raise BenchError(f"{target / 1e9:.3g} GHz lies outside {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz")
    grid = np.linspace(v[0], v[-1], 2001)
    curve = np.polyval(np.polyfit(v, f, 2), grid)
    return float(grid[np.argmin(np.abs(curve - target))])


def frequency_plan(run, folder):
    """Band and vtune for each target from two short runs without mismatch."""
    vdd = run["vdd"]
    start = ring_start(vdd)

    points = [(band, vdd / 2) for band in SEARCH_BANDS]
    settles = [SEARCH_SETTLE] * len(points)
    segments, end = stepped_segments(points, settles, SEARCH_WINDOWS)
    time, wave = run_sample(run, "search", folder, stepped_controls(vdd, segments), stop_time(end, GRID), start)
    spans = windows_after(segments, settles, SEARCH_WINDOWS)
    search = [window_frequency(time, wave, span) for span in spans]
    bands = [band_for(target, SEARCH_BANDS, search) for target in TARGETS]

    vtunes = [vco.EDGE_MARGIN, vdd / 2, vdd - vco.EDGE_MARGIN]

    def curves(name):
        points = [(band, vtune) for band in bands for vtune in vtunes]
        count = len(points)
        segments, end = stepped_segments(points, [SEARCH_SETTLE] * count, [CURVE_WINDOW] * count)
        time, wave = run_sample(run, name, folder, stepped_controls(vdd, segments), stop_time(end, GRID), start)
        spans = windows_after(segments, [SEARCH_SETTLE] * count, [CURVE_WINDOW] * count)
        return [window_frequency(time, wave, span) for span in spans]

    curve = curves("curves")
    moved = False
    for k, target in enumerate(TARGETS):
        if target < curve[3 * k] and bands[k] > 0:
            bands[k] -= 1
            moved = True
        elif target > curve[3 * k + 2] and bands[k] < 15:
            bands[k] += 1
            moved = True
    if moved:
        curve = curves("curves_moved")

    plan = []
    for k, (target, band) in enumerate(zip(TARGETS, bands)):
        frequencies = curve[3 * k:3 * k + 3]
        plan.append({"target": target, "band": band, "vtune": vtune_for(target, vtunes, frequencies)})
    return plan


# START STATES

def read_state(path, stop):
    """Voltages of the sample's inner nodes at the last point of an ASCII rawfile, which must lie at stop.

    Device-internal nodes (named with '#') and currents are left out. The ring and pin nodes must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":", 1)[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":", 1)[1])
        first = lines.index("Variables:") + 1
        rows = [lines[first + k].split() for k in range(count)]
        names = [row[1] for row in rows]
        values = [float(word) for word in " ".join(lines[lines.index("Values:") + 1:]).split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path} is garbled: {error}")
    if count < 2 or points < 1 or names[0] != "time" or [row[0] for row in rows] != [str(k) for k in range(count)]:
        raise BenchError(f"{path} has a garbled header")
    if len(values) != points * (count + 1) or values[-count - 1] != points - 1:
        raise BenchError(f"{path} holds {len(values)} values, {points * (count + 1)} expected")
    last = values[-count:]
    if not np.all(np.isfinite(last)):
        raise BenchError(f"{path} ends in non-finite values")
    if abs(last[0] - stop) > 1e-3 * stop:
        raise BenchError(f"{path} ends at {last[0]:.4g} s, not at {stop:.4g} s")
    state = {}
    for name, value in zip(names, last):
        match = re.fullmatch(rf"v\({SAMPLE}\.([^()#]+)\)", name, re.IGNORECASE)
        if match:
            state[match.group(1).lower()] = value
    missing = [node for node in RING_NODES + PINS if node not in state]
    if missing:
        raise BenchError(f"{path} lacks " + ", ".join(missing))
    return state


def point_state(run, point, folder, ladder):
    """The sample without mismatch at one point, STATE_SETTLE after the quadrature start.

    Returns its inner node voltages at the end, the phase of each edge over the last window,
    and the step it ran at.
    """
    controls = stepped_controls(run["vdd"], [(0.0, point["band"], point["vtune"])])
    span = (STATE_SETTLE - WINDOW, STATE_SETTLE)
    name = f"state_{label(point['target'])}"
    time, wave, state = run_sample(
        run, name, folder, controls, stop_time(STATE_SETTLE, GRID), ring_start(run["vdd"]),
        ladder=ladder, begin=span[0] - GRID, state=True,
    )
    try:
        phases = {edge: settled_phase(time, wave, span, edge) for edge in EDGES}
    except BenchError as error:
        raise BenchError(f"{name}: {error}")
    return {"state": state, "phases": phases, "step": ladder.last}


# THREADS

def run_jobs(jobs, ladders):
    """Call every job with a ladder in one thread a ladder, and return the results in job order.

    Job k runs in thread k mod the number of ladders, and each thread takes its jobs in order,
    so the step of a deck hangs only on the decks before it in its own thread. After a failure
    no thread takes another job, and the first failed job's error is raised once every thread
    has stopped.
    """
    results, errors = [None] * len(jobs), {}

    def work(index):
        for k in range(index, len(jobs), len(ladders)):
            if errors:
                return
            try:
                results[k] = jobs[k](ladders[index])
            except Exception as error:  # noqa: BLE001 - raised again in the main thread
                errors[k] = error
                return

    threads = [threading.Thread(target=work, args=(index,)) for index in range(len(ladders))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[min(errors)]
    return results


# MAIN

def measure_point(run, seed, point, state, folder, settle, ladder, part=None, step=None, retry=None):
    """Rising- and falling-edge phase of one sample at one point, from the point's start state.

    With retry, a longer wait, a point that drifts by more than half of SETTLING_LIMIT runs
    again with it. Returns the phases, the time step the deck ran at and the wait that counts.
    """
    target = point["target"]
    controls = stepped_controls(run["vdd"], [(0.0, point["band"], point["vtune"])])
    name = f"seed{seed}_{label(target)}"
    for wait in [settle] + ([] if retry is None else [retry]):
        span = (wait, wait + WINDOW)
        deck = name if wait == settle else f"{name}_long"
        time, wave = run_sample(
            run, deck, folder, controls, stop_time(span[1], GRID), state, seed, True, part, step, ladder
        )
        result = {}
        for edge in EDGES:
            try:
                result[(target, edge)] = settled_phase(time, wave, span, edge)
            except BenchError as error:
                raise BenchError(f"seed {seed}, {target / 1e9:.3g} GHz: {error}")
        if max(abs(value["drift"]) for value in result.values()) <= SETTLING_LIMIT / 2:
            break
    return result, ladder.last, wait


def measure_seeds(run, seeds, plan, states, folder, settle, ladders, part=None, steps=None, retry=None):
    """Phases of each seed at every point, one deck a seed and point (two where a point runs again).

    steps, one for each point, start the decks there. Each seed comes with the steps of its
    decks and the wait that counts at each point.
    """
    jobs = [
        lambda ladder, seed=seed, k=k: measure_point(
            run, seed, plan[k], states[k], folder, settle, ladder, part, None if steps is None else steps[k], retry
        )
        for seed in seeds for k in range(len(plan))
    ]
    results = run_jobs(jobs, ladders)
    samples = []
    for index in range(len(seeds)):
        points = results[index * len(plan):(index + 1) * len(plan)]
        sample = {key: value for phases, _, _ in points for key, value in phases.items()}
        samples.append((sample, [step for _, step, _ in points], [wait for _, _, wait in points]))
    return samples


def label(target):
    return f"{target / 1e9:.1f}".replace(".", "p")


def steps_text(steps):
    return "/".join(f"{step * 1e12:.3g}" for step in steps) + " ps"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--part", choices=sorted(PARTS), help="seed the offsets of one part alone, while designing")
    arguments = parser.parse_args()
    run = spice.corner()
    folder = run["dir"]
    if run["name"] in FINE_CORNERS:
        LADDER.level = len(LADDER.steps) - 1
    plan = frequency_plan(run, folder / "plan")
    for point in plan:
        print(f"{point['target'] / 1e9:.1f} GHz: band {point['band']}, vtune {point['vtune']:.4f} V", file=sys.stderr)
    ladders = [spice.StepLadder(LADDER.steps) for _ in range(THREADS)]
    for ladder in ladders:
        ladder.level = LADDER.level

    # Start states
    jobs = [lambda ladder, point=point: point_state(run, point, folder / "states", ladder) for point in plan]
    nominal = run_jobs(jobs, ladders)
    states = [entry["state"] for entry in nominal]
    for point, entry in zip(plan, nominal):
        phases = ", ".join(f"{entry['phases'][edge]['phase']:.3f} {edge}" for edge in EDGES)
        frequency = entry["phases"]["rise"]["frequency"]
        print(f"{point['target'] / 1e9:.1f} GHz without mismatch: {frequency / 1e9:.4f} GHz, {phases} deg, "
              f"{entry['step'] * 1e12:.3g} ps", file=sys.stderr)

    # Settling
    # The long run comes first, and the first seed runs at its steps, so that the two differ only
    # in their settling.
    part = arguments.part
    [(reference, steps, _)] = measure_seeds(run, SEEDS[:1], plan, states, folder / "reference", REFERENCE_SETTLE,
                                            ladders, part)
    for name, settle, retry in (("short", SHORT_SETTLE, SETTLE), ("seeds", SETTLE, None)):
        [(first, _, waits)] = measure_seeds(run, SEEDS[:1], plan, states, folder / name, settle, ladders, part, steps,
                                            retry)
        settling = settling_from(reference, first)
        print(f"wait of {settle * 1e9:.2g} ns: {settling:.3f} deg from the long run, {steps_text(steps)}",
              file=sys.stderr)
        if settling <= SETTLING_LIMIT / 2:
            break

    rest = measure_seeds(run, SEEDS[1:], plan, states, folder / name, settle, ladders, part, retry=retry)
    samples, longer = [], 0
    for seed, (sample, used, waits) in zip(SEEDS, [(first, steps, waits)] + rest):
        samples.append(sample)
        longer += sum(wait != settle for wait in waits)
        cells = " ".join(f"{value['phase']:8.3f}" for value in sample.values())
        again = ", ".join(f"{point['target'] / 1e9:.1f} GHz after {wait * 1e9:.2g} ns"
                          for point, wait in zip(plan, waits) if wait != settle)
        print(f"seed {seed:2d}: {cells}  ({steps_text(used)}{', ' + again if again else ''})", file=sys.stderr)
    everything = [LADDER] + ladders
    for ladder in everything:
        for stall in ladder.stalls:
            print(f"stalled: {stall}", file=sys.stderr)
    drift = max(abs(value["drift"]) for sample in samples for value in sample.values())
    if settling > SETTLING_LIMIT or drift > SETTLING_LIMIT:
        raise BenchError(f"the phase had not settled: {settling:.3g} deg from the long run, {drift:.3g} deg of drift")

    # Statistics
    figures, per_target = {}, {}
    for point in plan:
        target = point["target"]
        frequency = np.mean([sample[(target, "rise")]["frequency"] for sample in samples])
        if abs(frequency / target - 1) > FREQUENCY_TOLERANCE:
            raise BenchError(f"the {target / 1e9:.1f} GHz point ran at {frequency / 1e9:.4g} GHz")
        for edge in EDGES:
            statistic = mismatch_statistic([sample[(target, edge)]["phase"] for sample in samples])
            name = f"{label(target)}_{edge}"
            per_target[name] = statistic["figure"]
            figures[f"mean_{name}_deg"] = statistic["mean"]
            figures[f"sigma_{name}_deg"] = statistic["sigma"]
        figures[f"frequency_{label(target)}_ghz"] = frequency / 1e9
        figures[f"band_{label(target)}"] = point["band"]
        figures[f"vtune_{label(target)}_v"] = point["vtune"]
    worst_case, figure = worst(per_target)
    print(f"worst: {worst_case}", file=sys.stderr)
    spice.report({
        "phase_error_deg": figure,
        **figures,
        "samples": len(samples),
        "settling_deg": settling,
        "drift_deg": drift,
        "settle_ns": settle * 1e9,
        "longer_points": longer,
        "coarse_decks": sum(ladder.runs[ladder.steps[0]] for ladder in everything),
        "stalled_decks": sum(len(ladder.stalls) for ladder in everything),
        "cpu_minutes": spice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
