"""Free-running phase noise of the quadrature ring from its impulse sensitivity function and .noise.

ngspice devices are silent in transient, so the phase noise is an estimate in three steps.

1. Charge kicks give the impulse sensitivity function h(theta): the advance of the common
   I/Q edge per coulomb injected into a ring node at the node's own phase theta (zero at its
   rising mid-swing crossing). The kicked run is compared edge for edge with a twin that
   carries the same sources at zero charge, so the slow creep of the free-running frequency
   and the breakpoints cancel. Hajimiri's normalised form is Gamma = 2 pi f0 q_max h, with
   q_max = C_node VDD and C_node the node's small-signal capacitance over the cycle.
2. .noise at instants over one settled cycle, with every ring node and the four starved rails
   held at their instantaneous voltages, gives each device's noise current into its ring node.
3. dphi/dt = 2 pi f0 h(theta(t)) i(t) for a current i into a node. White noise of
   single-sided PSD S(theta) gives

       S_phi(f) = (f0 / f)^2 sum_n mean_theta[h(theta_n)^2 S_n(theta_n)],

   and flicker S(theta, f) = K(theta) / f, which reaches low offsets only through the DC part
   of h sqrt(K), gives for each device d

       S_phi(f) = (f0 / f)^2 sum_d mean_theta[h(theta_d) sqrt(K_d(theta_d))]^2 / f.

   Devices are uncorrelated, so the flicker terms add per device and not per node. vco_bias
   and the four starving devices are referred to vtune by .noise with the rails held, and
   S_phi(f) = Kvco^2 S_v(f) / f^2.

The kicks are 2% of q_max. At tt and 4 GHz (band 9) kicks of 4% moved Gamma_rms by 0.03%
and the fitted ISF by at most 1.8% of its peak, so the kicks are in the linear range.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import iq  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import starts  # noqa: E402
from spice import BenchError  # noqa: E402

# The ring alone runs at 5 ps like the starts; a deck that stalls drops to the next step. Each
# lock point runs on a ladder of its own, so its step does not depend on the other points' runs.
STEPS = (5e-12, 3e-12, 2e-12)
RING_NODES = starts.RING_NODES
RAILS = ("rail_pa", "rail_na", "rail_pb", "rail_nb")
RAIL_SIGNS = {"rail_pa": 1.0, "rail_pb": 1.0, "rail_na": -1.0, "rail_nb": -1.0}

# PLAN RUN
# Settle from iq's ring start, a window for the kick plan and the noise instants, then
# vtune stepped up and down for the local oscillator gain, in equally spaced windows.
SETTLE = 2.5e-9
WINDOW = 1.0e-9
TUNE_STEP = 0.01
TUNE_SETTLE = 0.5e-9

# KICKS
# A kick is a triangle of KICK_FRACTION of q_max over two KICK_RAMPs. The common phase has
# settled two periods after a kick at tt (within 0.003 ps of its final shift), so kicks
# follow each other every KICK_SPACING periods and the edges of KICK_HOLDOFF periods after
# each kick stay out of the fit.
KICK_FRACTION = 0.02
KICK_RAMP = 4e-12
KICKS_PER_NODE = 3
KICK_SPACING = 4
# Slots step 18 degrees on the cycle, so their offsets inside a twelfth of it spread out
KICK_STAGGER = 0.05
KICK_HOLDOFF = 2.0
LEAD_IN = 4
DRIFT_ORDER = 3
FOURIER_ORDER = 5

# NOISE
# Sixteen instants against the nodes' twelve phases put the samples on a 7.5 degree grid.
INSTANTS = 16
FLICKER_FREQUENCY = 1e6
BIAS_POINTS_PER_DECADE = 5
STRAY_LIMIT = 0.01
# A resistor on a held node, whose 4kT/R shows that .noise reaches the output at all
CHECK_RESISTOR = 100e3
CHECK_TOLERANCE = 0.02
BOLTZMANN = 1.380649e-23

# Stage devices that join one ring node to a rail, by name less the side letter
NODE_DEVICES = ("ncore_n", "ncore_p", "ncouple_n", "ncouple_p", "nlatch_n", "nlatch_p")
# The band switch network sits between the two nodes of a stage
BAND_DEVICE = re.compile(r"(nswitch\d|rband\d_[pn])$")


# EDGES

def common_edges(time, wave):
    """Mean of each stage-0 I crossing and the Q crossing of the same kind that follows it.

    Returns {edge: (I times, Q times, mean times)} for rise and fall.
    """
    missing = [pin for pin in ("a0p", "a0n", "b0p", "b0n") if pin not in wave]
    if missing:
        raise BenchError("waveform lacks " + ", ".join(missing))
    result = {}
    for edge in ("rise", "fall"):
        in_phase = iq.differential_edges(time, wave["a0p"], wave["a0n"], edge)
        quadrature = iq.differential_edges(time, wave["b0p"], wave["b0n"], edge)
        if in_phase.size < 3 or quadrature.size < 3:
            raise BenchError(f"fewer than 3 {edge} edges on I or Q")
        period = float(np.median(np.diff(in_phase)))
        index = np.searchsorted(quadrature, in_phase)
        keep = index < quadrature.size
        first, second = in_phase[keep], quadrature[index[keep]]
        keep = second - first < period / 2
        if np.count_nonzero(keep) < 3:
            raise BenchError(f"Q does not follow I within half a period on {edge} edges")
        first, second = first[keep], second[keep]
        result[edge] = (first, second, (first + second) / 2)
    return result


def fit_shifts(edges, kicks, period, begin, holdoff, drift_order=0):
    """Slope, edge delay of each kick and residual rms from one joint fit over every common edge.

    edges maps an edge kind to (I times, Q times, values), kicks is a list of (start, end) of
    the kick pulses, and period is a guess that only numbers the cycles. Each value is
    modelled as

        y_j = y0(kind) + n_j s + sum_p b_p u_j^p + sum_k delay_k [edge j settled after kick k],

    with n_j the cycle count from the first edge, u the time normalised to the span and the
    drift in p = 2..drift_order. With the mean edge times as values and no kicks, s is the
    period. Edges from begin on enter, less those whose Q edge falls after a kick starts and
    whose I edge comes within holdoff periods of its end. A positive delay is a later edge.
    """
    kicks = [(float(a), float(b)) for a, b in kicks]
    if any(b <= a for a, b in kicks) or any(b[0] < a[1] for a, b in zip(kicks, kicks[1:])):
        raise BenchError("kicks must be ordered, non-overlapping pulses")
    if not period > 0:
        raise BenchError("the period guess must be positive")
    kinds = sorted(edges)
    rows, values, times = [], [], []
    for kind_index, kind in enumerate(kinds):
        first, second, value = (np.asarray(part, dtype=float) for part in edges[kind])
        if not (first.shape == second.shape == value.shape) or first.ndim != 1:
            raise BenchError(f"{kind} edges are garbled")
        if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second)) and np.all(np.isfinite(value))):
            raise BenchError(f"{kind} edges hold non-finite times")
        use = first >= begin
        first, second, value = first[use], second[use], value[use]
        if first.size < 2:
            raise BenchError(f"no {kind} edges after {begin:.3g} s")
        count = np.round((first - first[0]) / period)
        if np.any(np.diff(count) != 1):
            raise BenchError(f"{kind} edges skip or repeat a cycle")
        for j in range(first.size):
            settled = []
            for start, end in kicks:
                if second[j] < start:
                    settled.append(0.0)
                elif first[j] > end + holdoff * period:
                    settled.append(1.0)
                else:
                    break
            else:
                offsets = [1.0 if k == kind_index else 0.0 for k in range(len(kinds))]
                rows.append(offsets + [count[j]] + settled)
                values.append(value[j])
                times.append(first[j])
    if not rows:
        raise BenchError("no settled edges")
    rows, values, times = np.asarray(rows), np.asarray(values), np.asarray(times)
    middle, half = (times.max() + times.min()) / 2, (times.max() - times.min()) / 2
    if half <= 0:
        raise BenchError("the edges span no time")
    u = (times - middle) / half
    drift = np.column_stack([u ** p for p in range(2, drift_order + 1)] or [np.zeros((len(u), 0))])
    matrix = np.column_stack([rows[:, :len(kinds) + 1], drift, rows[:, len(kinds) + 1:]])
    if matrix.shape[0] <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise BenchError("too few settled edges to fit every kick")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    residual = values - matrix @ solution
    return {
        "slope": float(solution[len(kinds)]),
        "delays": solution[matrix.shape[1] - len(kicks):].copy(),
        "residual": float(np.sqrt(np.mean(residual ** 2))),
        "edges": int(values.size),
    }


def edge_differences(kicked, twin):
    """Common edges of the kicked run less those of its twin, on the twin's I and Q times."""
    if set(kicked) != set(twin):
        raise BenchError("the kicked run and its twin hold different edge kinds")
    result = {}
    for kind in twin:
        first, second, mean = twin[kind]
        other = kicked[kind][2]
        period = float(np.median(np.diff(first)))
        if other.size != mean.size or np.any(np.abs(other - mean) > period / 4):
            raise BenchError(f"the kicked run's {kind} edges do not pair with its twin's")
        result[kind] = (first, second, other - mean)
    return result


def node_crossings(time, signal, level=None):
    """Rising crossings of a single-ended node at level, by default its own mid-swing."""
    time, signal = measure.waveform(time, signal)
    if level is None:
        level = (np.max(signal) + np.min(signal)) / 2
    return measure.crossings(time, signal, level, "rise")


def own_phase(rises, instants, period):
    """Phase in radians of each instant after the last rising crossing before it."""
    rises = np.asarray(rises, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    index = np.searchsorted(rises, instants) - 1
    if rises.size == 0 or np.any(index < 0):
        raise BenchError("an instant has no rising crossing before it")
    phase = 2 * np.pi * (instants - rises[index]) / period
    if np.any(phase >= 2 * np.pi * 1.05):
        raise BenchError("a node missed a crossing before an instant")
    return np.mod(phase, 2 * np.pi)


# ISF

def fourier_matrix(theta, order):
    theta = np.asarray(theta, dtype=float)
    columns = [np.ones_like(theta)]
    for k in range(1, order + 1):
        columns += [np.cos(k * theta), np.sin(k * theta)]
    return np.column_stack(columns)


def fourier_fit(theta, values, order=FOURIER_ORDER):
    """Coefficients (c0, a1, b1, a2, b2, ...) of a short Fourier series through folded samples."""
    theta = np.mod(np.asarray(theta, dtype=float), 2 * np.pi)
    values = np.asarray(values, dtype=float)
    if theta.shape != values.shape or theta.ndim != 1 or not np.all(np.isfinite(values)):
        raise BenchError("ISF samples are garbled")
    if theta.size < 2 * order + 3:
        raise BenchError(f"{theta.size} ISF samples are too few for order {order}")
    # Every harmonic needs samples spread over the cycle, or the fit invents it.
    gaps = np.diff(np.sort(np.concatenate([theta, [theta.min() + 2 * np.pi]])))
    if np.max(gaps) > np.pi / order:
        raise BenchError(f"the ISF samples leave a gap of {np.degrees(np.max(gaps)):.0f} deg")
    coefficients, *_ = np.linalg.lstsq(fourier_matrix(theta, order), values, rcond=None)
    return coefficients


def fourier_value(coefficients, theta):
    order = (len(coefficients) - 1) // 2
    return fourier_matrix(np.atleast_1d(theta), order) @ coefficients


def isf_summary(coefficients, theta, values, scale):
    """rms and dc of Gamma = scale h, and the rms scatter of the samples about the fit as a share of its peak."""
    grid = np.linspace(0, 2 * np.pi, 720, endpoint=False)
    curve = fourier_value(coefficients, grid)
    peak = float(np.max(np.abs(curve)))
    if peak <= 0:
        raise BenchError("the ISF fit is zero")
    scatter = np.asarray(values) - fourier_value(coefficients, theta)
    return {
        "isf_rms": float(scale * np.sqrt(np.mean(curve ** 2))),
        "isf_dc": float(scale * coefficients[0]),
        "isf_fit_residual": float(np.sqrt(np.mean(scatter ** 2)) / peak),
    }


# PHASE NOISE

def check_offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(offsets > 0) or not np.all(np.isfinite(offsets)):
        raise BenchError("offsets must be positive frequencies")
    return offsets


def white_phase_noise(f0, offsets, isf, psd):
    """(f0/f)^2 sum over samples of h^2 S, with isf and psd as (node, instant) arrays, the mean over instants."""
    isf, psd = np.asarray(isf, dtype=float), np.asarray(psd, dtype=float)
    if isf.shape != psd.shape or isf.ndim != 2 or np.any(psd < 0):
        raise BenchError("white noise samples are garbled")
    coefficient = float(np.sum(np.mean(isf ** 2 * psd, axis=1)))
    return (f0 / check_offsets(offsets)) ** 2 * coefficient


def flicker_phase_noise(f0, offsets, isf, coefficients, copies):
    """(f0/f)^2 copies mean[h sqrt(K)]^2 / f for flicker S = K/f of one device kind folded over its copies."""
    isf, coefficients = np.asarray(isf, dtype=float), np.asarray(coefficients, dtype=float)
    if isf.shape != coefficients.shape or isf.size == 0 or np.any(coefficients < 0) or copies < 1:
        raise BenchError("flicker samples are garbled")
    effective = float(np.mean(isf * np.sqrt(coefficients)))
    offsets = check_offsets(offsets)
    return (f0 / offsets) ** 2 * copies * effective ** 2 / offsets


def tuning_phase_noise(kvco, offsets, psd):
    """Kvco^2 S_v / f^2 for an input-referred vtune noise S_v given on the offsets."""
    offsets = check_offsets(offsets)
    psd = np.asarray(psd, dtype=float)
    if psd.shape != offsets.shape or np.any(psd < 0) or not np.isfinite(kvco):
        raise BenchError("tuning noise samples are garbled")
    return kvco ** 2 * psd / offsets ** 2


def log_interpolate(frequency, psd, offsets):
    """A PSD swept on a log grid, read at the offsets; the sweep must reach every offset."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    offsets = check_offsets(offsets)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(psd <= 0):
        raise BenchError("the noise sweep is garbled")
    if offsets.min() < frequency[0] * 0.999 or offsets.max() > frequency[-1] * 1.001:
        raise BenchError("the noise sweep does not reach every offset")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(psd)))


# RAW FILES

def read_raw(path):
    """Real vectors of an ASCII raw file, by lower-case name; a repeated name keeps every copy."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path} is not an ASCII raw file")
    names = [line.split()[1].lower() for line in lines[start:start + count]]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise BenchError(f"{path} holds '{line.strip()}'")
    if len(numbers) != count * points or points < 1:
        raise BenchError(f"{path} holds {len(numbers)} values, {count * points} expected")
    table = np.asarray(numbers).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds non-finite values")
    vectors = {}
    for k, name in enumerate(names):
        vectors.setdefault(name, []).append(table[:, k])
    return vectors


def device_noise(vectors):
    """Total and flicker output PSD (V^2/Hz) of each device in a noise1 plot, by device name."""
    devices = {}
    for name, copies in vectors.items():
        match = re.fullmatch(r"onoise_(.+?)(_1overf)?", name)
        if not match or name == "onoise_spectrum" or len(copies) != 1:
            continue
        entry = devices.setdefault(match.group(1), {})
        entry["flicker" if match.group(2) else "total"] = copies[0] ** 2
    # A generator vector of another device (name_id, name_rd) also matches as a device of its
    # own, so a name whose stem before an underscore is a device is dropped.
    names = {name for name, entry in devices.items() if "total" in entry}
    result = {}
    for name in names:
        stems = [name[:k] for k, letter in enumerate(name) if letter == "_"]
        if any(stem in names for stem in stems):
            continue
        entry = devices[name]
        result[name] = {"total": entry["total"], "flicker": entry.get("flicker", np.zeros_like(entry["total"]))}
    if not result:
        raise BenchError("the noise plot holds no device contributions")
    return result


def device_place(name):
    """(ring node, device kind) of a qvco stage device, or None for any other device."""
    match = re.search(r"x(qvco)\.x([ab][012])\.(\w+)$", name)
    if not match:
        return None
    stage, element = match.group(2), match.group(3)
    if element[:-1] in NODE_DEVICES and element[-1] in "pn":
        return f"{stage}{element[-1]}", element[:-1]
    if BAND_DEVICE.match(element):
        return f"{stage}p", element
    return None


# DECKS

def probes():
    nodes = [f"v(xsample.{node})" for node in RING_NODES]
    return " ".join(nodes + [f"v(xsample.xqvco.{rail})" for rail in RAILS])


def start_condition(vdd):
    return ".ic " + " ".join(f"v(xsample.{node})={level:.4g}" for node, level in iq.ring_start(vdd).items())


def dc_controls(vdd, band, vtune, input_source=False):
    """DC band bits, vco_en high and vtune, with an AC unit on vtune when it is the noise input."""
    lines = [f"Vtune vtune 0 {vtune:.6g}" + (" ac 1" if input_source else ""), f"Ven vco_en 0 {vdd}"]
    lines += [f"Vband{k} band{k} 0 {vdd if (band >> k) & 1 else 0}" for k in range(4)]
    return "\n".join(lines)


def transient_run(run, name, folder, controls, extra, stop, ladder, first=None):
    """One ring transient from iq's start and the 12 ring nodes and 4 rails it wrote, from step first when given."""
    folder = Path(folder)
    columns = list(RING_NODES) + list(RAILS)

    def attempt(step):
        body = f"""{starts.ring_body(run, controls)}
{extra}
{start_condition(run["vdd"])}

{spice.transient(step, stop, name + ".dat", probes())}
"""
        spice.run_deck(name, spice.deck_text(name, body, run, levels=["qvco"]), folder)
        time, wave = spice.read_wrdata(folder / (name + ".dat"), columns)
        if time[-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {time[-1]:.3g} s of {stop:.3g} s")
        return time, wave

    return ladder.run(name, folder, attempt, first)


def plan_segments(vtune):
    points = [vtune, vtune + TUNE_STEP, vtune - TUNE_STEP]
    settles = [SETTLE, TUNE_SETTLE, TUNE_SETTLE]
    windows = [WINDOW] * 3
    starts_at = np.cumsum([0.0] + [s + w for s, w in zip(settles, windows)])
    spans = [(a + s, a + s + w) for a, s, w in zip(starts_at, settles, windows)]
    return list(zip(starts_at[:-1], points)), spans, float(starts_at[-1])


def window(time, wave, span):
    inside = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(inside) < 20:
        raise BenchError(f"window {span[0]:.3g} to {span[1]:.3g} s holds too few points")
    return time[inside], {name: values[inside] for name, values in wave.items()}


def common_frequency(time, wave):
    edges = common_edges(time, wave)["rise"][2]
    return measure.frequency(edges)


def local_gain(middle, up, down, step):
    """df/dvtune from equally spaced windows at vtune, vtune + step and vtune - step, in that order.

    The ring's frequency still creeps after the settle (about 0.01% a nanosecond at tt), and
    (2 up - middle - down) / 3 step cancels a linear creep across the three windows, where the
    centred difference alone would carry it as a few percent of Kvco.
    """
    return (2 * up - middle - down) / (3 * step)


def plan_run(run, band, vtune, folder, ladder):
    """Frequency, node crossings and instants of the settled cycle, and Kvco from vtune +- TUNE_STEP."""
    vdd = run["vdd"]
    segments, spans, end = plan_segments(vtune)
    controls = iq.stepped_controls(vdd, [(start, band, value) for start, value in segments])
    time, wave = transient_run(run, "plan", folder, controls, "", starts.stop_time(end), ladder)
    plan_time, plan_wave = window(time, wave, spans[0])
    frequency = common_frequency(plan_time, plan_wave)
    up = common_frequency(*window(time, wave, spans[1]))
    down = common_frequency(*window(time, wave, spans[2]))
    period = 1 / frequency
    rises = {node: node_crossings(plan_time, plan_wave[node]) for node in RING_NODES}
    first = spans[0][1] - 1.5 * period
    instants = first + period * np.arange(INSTANTS) / INSTANTS
    levels = {name: np.interp(instants, plan_time, plan_wave[name]) for name in list(RING_NODES) + list(RAILS)}
    last = plan_time >= spans[0][1] - 2 * period
    span = plan_time[last][-1] - plan_time[last][0]
    rail_means = {rail: float(np.trapezoid(plan_wave[rail][last], plan_time[last]) / span) for rail in RAILS}
    phases = {node: own_phase(rises[node], instants, period) for node in RING_NODES}
    return {
        "frequency": frequency, "kvco": local_gain(frequency, up, down, TUNE_STEP), "rises": rises,
        "instants": instants, "levels": levels, "phases": phases, "rail_means": rail_means,
    }


def kick_centres(period, count):
    """Kick slots KICK_SPACING + KICK_STAGGER periods apart after SETTLE."""
    first = SETTLE + KICK_RAMP + period / 2
    return first + np.arange(count) * (KICK_SPACING + KICK_STAGGER) * period


def choose_nodes(phases):
    """For each slot, the node to kick, given the own phase of every node at every slot.

    phases is (slot, node) in radians. The nodes sit a twelfth of a cycle apart, so a slot can
    reach each twelfth of the cycle (a sector) through one node. The slots are sorted by their
    offset inside a sector and dealt out in three groups of twelve, each of which takes every
    sector once, so the kicks fall near 36 evenly spaced phases. Inside a group each slot
    takes the free sector whose node has been kicked least.
    """
    phases = np.mod(np.asarray(phases, dtype=float), 2 * np.pi)
    slots, nodes = phases.shape
    sectors = nodes
    if slots % sectors:
        raise BenchError(f"{slots} kicks do not share out over {sectors} sectors")
    width = 2 * np.pi / sectors
    sector = np.floor(phases / width).astype(int)
    offset = np.mod(phases[:, 0], width)
    order = np.argsort(offset, kind="stable")
    uses = np.zeros(nodes, dtype=int)
    chosen = np.full(slots, -1)
    for group in range(slots // sectors):
        free = set(range(sectors))
        for slot in sorted(order[group * sectors:(group + 1) * sectors]):
            options = [(uses[n], k, n) for k in sorted(free) for n in np.nonzero(sector[slot] == k)[0]]
            if not options:
                raise BenchError(f"kick slot {slot} reaches no free sector")
            _, k, n = min(options)
            free.discard(k)
            uses[n] += 1
            chosen[slot] = n
    return chosen


def kick_sources(centres, chosen, charge):
    """One PWL source a ring node with a triangle at every slot, of charge where the slot is the node's, else zero.

    The twin run carries the same sources at zero charge, so both runs share every breakpoint.
    A breakpoint alone moves the phase by about 0.01 ps at a 5 ps step, a few percent of a kick.
    """
    lines = []
    for n, node in enumerate(RING_NODES):
        points = ["0 0"]
        for centre, owner in zip(centres, chosen):
            peak = charge / KICK_RAMP if owner == n else 0.0
            points.append(f"{centre - KICK_RAMP:.12g} 0 {centre:.12g} {peak:.6g} {centre + KICK_RAMP:.12g} 0")
        # Current from ground into the node, so a positive charge lifts it
        lines.append(f"Ikick_{node} 0 xsample.{node} PWL({' '.join(points)})")
    return "\n".join(lines)


def slot_phases(time, wave, centres, period, begin):
    """Own phase of every ring node at each slot centre, from its crossings at its quiet mid-swing."""
    quiet = (time >= begin) & (time < centres[0] - KICK_RAMP)
    if np.count_nonzero(quiet) < 20:
        raise BenchError("no quiet cycles before the first kick")
    phases = np.zeros((len(centres), len(RING_NODES)))
    for n, node in enumerate(RING_NODES):
        signal = wave[node]
        level = (np.max(signal[quiet]) + np.min(signal[quiet])) / 2
        rises = node_crossings(time, signal, level)
        rises = rises[rises >= begin]
        for i, centre in enumerate(centres):
            before = rises[rises < centre - KICK_RAMP]
            phases[i, n] = own_phase(before, [centre], period)[0]
    return phases


def kicked_runs(run, band, vtune, folder, plan, charge, ladder):
    """ISF samples (own phase, seconds of advance per coulomb) from a kicked run against its zero-charge twin."""
    period = 1 / plan["frequency"]
    count = KICKS_PER_NODE * len(RING_NODES)
    centres = kick_centres(period, count)
    stop = starts.stop_time(centres[-1] + KICK_SPACING * period)
    controls = dc_controls(run["vdd"], band, vtune)
    begin = SETTLE - LEAD_IN * period

    idle = kick_sources(centres, np.full(count, -1), 0.0)
    time, wave = transient_run(run, "twin", folder, controls, idle, stop, ladder)
    twin_step = ladder.last
    twin = common_edges(time, wave)
    timing = fit_shifts({kind: (a, b, m) for kind, (a, b, m) in twin.items()}, [], period, begin, 0.0, DRIFT_ORDER)
    chosen = choose_nodes(slot_phases(time, wave, centres, timing["slope"], begin))

    # Both runs must share their step, or the step's own phase error enters the differences.
    time, wave = transient_run(run, "kicked", folder, controls, kick_sources(centres, chosen, charge), stop, ladder,
                               twin_step)
    if ladder.last != twin_step:
        twin = common_edges(*transient_run(run, "twin", folder, controls, idle, stop, ladder, ladder.last))
    pulses = [(centre - KICK_RAMP, centre + KICK_RAMP) for centre in centres]
    fit = fit_shifts(edge_differences(common_edges(time, wave), twin), pulses, period, begin, KICK_HOLDOFF)
    phases = slot_phases(time, wave, centres, timing["slope"], begin)
    return {
        "theta": phases[np.arange(count), chosen],
        "isf": -fit["delays"] / charge,
        "frequency": 1 / timing["slope"],
        "fit": fit,
        "nodes": [RING_NODES[n] for n in chosen],
    }


def holding_sources(levels, instant, noise_input):
    """DC sources that hold every ring node and rail at one instant; noise_input carries the AC unit."""
    lines = []
    for node in RING_NODES:
        unit = " ac 1" if node == noise_input else ""
        lines.append(f"Vhold_{node} xsample.{node} 0 dc {levels[node][instant]:.6g}{unit}")
    lines += [f"Vhold_{rail} xsample.xqvco.{rail} 0 dc {levels[rail][instant]:.6g}" for rail in RAILS]
    return "\n".join(lines)


def current_sum(sources, signs):
    """A chain of CCVS whose last node carries the signed sum of the sources' currents, 1 V per A."""
    lines, previous = [], "0"
    for k, (source, sign) in enumerate(zip(sources, signs)):
        lines.append(f"Hsum{k} sum{k} {previous} {source} {sign:g}")
        previous = f"sum{k}"
    return "\n".join(lines), previous


def ring_noise_deck(run, band, vtune, plan):
    """Every ring node and rail held at each instant in turn, .noise into the summed node currents and the node admittance.

    The p-side currents count positive and the n-side negative. A device that joins one ring
    node to a rail reaches the sum whole either way. The band switch network drives both
    nodes of a stage in opposite senses, so it reaches the sum as the difference, and it is
    counted at the p node; that holds while h of the n node is minus h of the p node.
    """
    f0 = plan["frequency"]
    signs = [1.0 if node.endswith("p") else -1.0 for node in RING_NODES]
    summing, output = current_sum([f"Vhold_{node}" for node in RING_NODES], signs)
    lines = [".control", "set filetype=ascii"]
    for m in range(INSTANTS):
        if m:
            lines += [f"alter vhold_{name} dc={plan['levels'][name][m]:.6g}" for name in list(RING_NODES) + list(RAILS)]
        lines += [
            f"noise v({output}) Vhold_a0p lin 2 {FLICKER_FREQUENCY:.6g} {f0:.6g} 1",
            f"write noise{m}.raw noise{2 * m + 1}.all",
            f"ac lin 1 {f0:.6g} {f0:.6g}",
            "print i(vhold_a0p)",
        ]
    lines.append(".endc")
    body = f"""{starts.ring_body(run, dc_controls(run["vdd"], band, vtune))}
* HELD NODES
{holding_sources(plan["levels"], 0, "a0p")}
Rcheck xsample.a0p 0 {{{CHECK_RESISTOR:g}*res_scale}}
{summing}
{chr(10).join(lines)}
"""
    return spice.deck_text("ring_noise", body, run, levels=["qvco"])


def check_noise(entry, run, label):
    """The check resistor's output PSD against 4kT/R at the corner's temperature and res_scale."""
    if entry is None:
        raise BenchError(f"{label} lacks the check resistor")
    resistance = CHECK_RESISTOR * run["res_scale"]
    expected = 4 * BOLTZMANN * (run["temp"] + 273.15) / resistance
    found = np.asarray(entry["total"], dtype=float)
    if np.any(np.abs(found / expected - 1) > CHECK_TOLERANCE):
        raise BenchError(f"{label}: the check resistor gives {found.max():.4g} V^2/Hz, 4kT/R is {expected:.4g}")


def ring_noise(run, band, vtune, plan, folder):
    """White PSD and flicker coefficient of each device at each instant, and the mean node capacitance."""
    folder = Path(folder)
    output = spice.run_deck("ring_noise", ring_noise_deck(run, band, vtune, plan), folder)
    admittance = re.findall(rf"^i\(vhold_a0p\)\s*=\s*({spice.NUMBER}),({spice.NUMBER})", output, re.MULTILINE)
    if len(admittance) != INSTANTS:
        raise BenchError(f"ring_noise printed {len(admittance)} node admittances, {INSTANTS} expected")
    omega = 2 * np.pi * plan["frequency"]
    capacitance = float(np.mean([-float(imaginary) / omega for _, imaginary in admittance]))
    if not capacitance > 0:
        raise BenchError("the ring node capacitance is not positive")

    samples = {}
    for m in range(INSTANTS):
        vectors = read_raw(folder / f"noise{m}.raw")
        if "frequency" not in vectors or vectors["frequency"][0].size != 2:
            raise BenchError(f"noise{m}.raw lacks its two frequencies")
        devices = device_noise(vectors)
        check_noise(devices.pop("rcheck", None), run, f"noise{m}.raw")
        total = float(np.sum([entry["total"][1] for entry in devices.values()]))
        stray = 0.0
        for name, entry in devices.items():
            place = device_place(name)
            if place is None:
                stray += entry["total"][1]
                continue
            white = max(entry["total"][1] - entry["flicker"][1], 0.0)
            flicker = entry["flicker"][0] * FLICKER_FREQUENCY
            samples.setdefault(name, {"place": place, "white": np.zeros(INSTANTS), "flicker": np.zeros(INSTANTS)})
            samples[name]["white"][m] = white
            samples[name]["flicker"][m] = flicker
        if not total > 0 or stray > STRAY_LIMIT * total:
            raise BenchError(f"noise{m}.raw: {stray:.3g} of {total:.3g} V^2/Hz from devices outside the ring stages")
    silent = [name for name, entry in samples.items()
              if entry["place"][1] in NODE_DEVICES and not np.all(entry["white"] > 0)]
    if silent or len(samples) < len(RING_NODES) * len(NODE_DEVICES):
        raise BenchError(f"{len(silent)} ring transistors without noise, {len(samples)} devices in all")
    return samples, capacitance


def rails_subcircuit():
    """qvco less its ring stages: the starving devices, the enable device and the loads, as qvco_rails."""
    text = (spice.SPICE / "qvco.sp").read_text()
    kept = [line for line in text.splitlines() if not line.strip().lower().startswith("x")]
    text = "\n".join(kept)
    text, count = re.subn(r"^\.subckt\s+qvco\s", ".subckt qvco_rails ", text, flags=re.MULTILINE | re.IGNORECASE)
    text, ends = re.subn(r"^\.ends\s+qvco\s*$", ".ends qvco_rails", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1 or ends != 1:
        raise BenchError("qvco.sp has no single qvco subcircuit")
    return text


def bias_noise_deck(run, band, vtune, plan, start, stop):
    """vco_bias and the starving devices with the rails held at their cycle means, vtune as the noise input."""
    ring = starts.ring_subcircuit()
    ring, count = re.subn(r"vdd_osc 0 qvco$", "vdd_osc 0 qvco_rails", ring, flags=re.MULTILINE)
    if count != 1:
        raise BenchError("the ring subcircuit has no single qvco instance")
    holds = "\n".join(f"Vhold_{rail} xsample.xqvco.{rail} 0 {plan['rail_means'][rail]:.6g}" for rail in RAILS)
    summing, output = current_sum([f"Vhold_{rail}" for rail in RAILS], [RAIL_SIGNS[rail] for rail in RAILS])
    decades = np.log10(stop / start)
    points = int(np.ceil(decades * BIAS_POINTS_PER_DECADE))
    body = f"""
* SUPPLY
Vosc vdd_osc 0 {run["vdd"]}

* CONTROLS
{dc_controls(run["vdd"], band, vtune, input_source=True)}

* BIAS AND STARVING DEVICES
{rails_subcircuit()}
{ring}
Xsample {starts.RING_PORTS} ring_sample

* HELD RAILS
{holds}
{summing}
.control
set filetype=ascii
noise v({output}) Vtune dec {BIAS_POINTS_PER_DECADE} {start:.6g} {start * 10 ** (points / BIAS_POINTS_PER_DECADE):.6g} 1
write bias_noise.raw noise1.all
.endc
"""
    return spice.deck_text("bias_noise", body, run, levels=["qvco"])


def bias_noise(run, band, vtune, plan, folder, offsets):
    """Input-referred vtune noise of the bias path on the offsets, white and flicker parts."""
    folder = Path(folder)
    start, stop = offsets.min() / 2, offsets.max() * 2
    spice.run_deck("bias_noise", bias_noise_deck(run, band, vtune, plan, start, stop), folder)
    vectors = read_raw(folder / "bias_noise.raw")
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"bias_noise.raw lacks {name}")
    frequency = vectors["frequency"][0]
    gain = vectors["onoise_spectrum"][0] ** 2 / vectors["inoise_spectrum"][0] ** 2
    devices = device_noise(vectors)
    flicker = np.sum([entry["flicker"] for entry in devices.values()], axis=0) / gain
    white = np.sum([entry["total"] - entry["flicker"] for entry in devices.values()], axis=0) / gain
    return log_interpolate(frequency, white, offsets), log_interpolate(frequency, flicker, offsets)


# ENTRY

def oscillator_noise(run, band, vtune, folder, offsets_hz):
    """Free-running phase noise of the ring alone at one band and vtune, as single-sided S_phi in rad^2/Hz.

    Ring-node noise is counted at the ring node of the device that carries it. A stage device
    joins a ring node to a starved rail, and its share through the rail's own sensitivity
    (the cross term) is left out. The rails' sensitivity enters only through the bias path,
    referred to vtune. The ASAP7 model cards carry no noise parameters, so every flicker
    figure comes from BSIM-CMG's default flicker parameters.
    """
    offsets = check_offsets(offsets_hz)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu_before = spice.cpu_minutes()

    ladder = spice.StepLadder(STEPS)
    plan = plan_run(run, band, vtune, folder, ladder)
    samples, capacitance = ring_noise(run, band, vtune, plan, folder)
    charge = KICK_FRACTION * capacitance * run["vdd"]
    kicked = kicked_runs(run, band, vtune, folder, plan, charge, ladder)
    coefficients = fourier_fit(kicked["theta"], kicked["isf"])
    f0 = kicked["frequency"]
    summary = isf_summary(coefficients, kicked["theta"], kicked["isf"], 2 * np.pi * f0 * capacitance * run["vdd"])

    # Devices folded by kind on their node's own phase, so each kind's flicker sees 48 phases
    isf_rows, white_rows, kinds = [], [], {}
    for entry in samples.values():
        node, kind = entry["place"]
        h = fourier_value(coefficients, plan["phases"][node])
        isf_rows.append(h)
        white_rows.append(entry["white"])
        kinds.setdefault(kind, {"isf": [], "flicker": [], "copies": 0})
        kinds[kind]["isf"].append(h)
        kinds[kind]["flicker"].append(entry["flicker"])
        kinds[kind]["copies"] += 1
    ring_white = white_phase_noise(f0, offsets, np.asarray(isf_rows), np.asarray(white_rows))
    ring_flicker = np.zeros_like(offsets)
    for kind in kinds.values():
        ring_flicker += flicker_phase_noise(f0, offsets, np.asarray(kind["isf"]), np.asarray(kind["flicker"]),
                                            kind["copies"])

    white_v, flicker_v = bias_noise(run, band, vtune, plan, folder, offsets)
    return {
        "f0_hz": f0,
        "offsets_hz": offsets,
        "ring_white": ring_white,
        "ring_flicker": ring_flicker,
        "bias_white": tuning_phase_noise(plan["kvco"], offsets, white_v),
        "bias_flicker": tuning_phase_noise(plan["kvco"], offsets, flicker_v),
        **summary,
        "kicks": int(kicked["isf"].size),
        "cpu_minutes": spice.cpu_minutes() - cpu_before,
        # Beyond the interface, for reports and checks
        "kvco_hz_per_v": plan["kvco"],
        "node_capacitance": capacitance,
        "isf_coefficients": coefficients,
        "shift_fit_residual_s": kicked["fit"]["residual"],
        "kick_step_s": ladder.last,
    }
