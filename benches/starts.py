"""Quadrature mode from seeded starts: how many of 20 starts end with I leading Q, in every start set.

The starts run on the ring alone, vco_bias and qvco, with 13 fF on each stage-0 node in place
of the output buffers' first stages, and I and Q are judged on the differential ring nodes
a0p-a0n and b0p-b0n. Nothing behind a stage-0 node (output buffer, tap or lane load) reaches
back into the ring except through the buffer's input charge, so the ring alone decides which
mode grows. Band and vtune for 3.5, 4.0 and 4.5 GHz come from the whole output sample,
so each start runs where the loaded oscillator sits at its target.
"""

import argparse
import re
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import iq  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from spice import BenchError  # noqa: E402

SEEDS = tuple(range(1, 21))
# The ring alone runs at 5 ps at every corner; a deck that stalls drops to the next step for
# the rest of its thread's run. Run ends lie on a grid that is a whole number of every step.
STEPS = (5e-12, 3e-12, 2e-12)
# Sets run side by side, each one ngspice at a time, with a ladder of its own so that a
# stall in one set never changes the step of another and the figures do not hang on timing.
PARALLEL_SETS = 2
GRID = 30e-12
# The ring and sample transients solve with KLU, which took a tenth less CPU than ngspice's
# default Sparse solver on the ring decks and left the printed lags as they were.
SOLVER = "klu"
# The frequency plan's decks of the whole output sample start on the coarsest step that runs
# through: 4 ps at ss, where the oscillator decks run at that step, 3 ps at tt as in the iq
# bench, and 2 ps at ff, where the search stalls at 3 ps near 0.27 ns with either solver.
# Their run ends lie on a grid of every step.
PLAN_STEPS = {"ss": (4e-12, 3e-12, 2e-12), "ff": (2e-12,)}
PLAN_STEPS_DEFAULT = (3e-12, 2e-12)
PLAN_GRID = 12e-12
RING_NODES = tuple(f"{ring}{stage}{side}" for ring in "ab" for stage in "012" for side in "pn")
# The controller's first search band, ladder code 16, which forces vtune to VDD/2, and its
# reset pump trim
RESET_BAND = 8
RESET_CODE = 16
RESET_TRIM = 16
LOW_BIAS_BANDS = (0, 15)
ENABLE_AT = 0.1e-9
# A start runs SETTLE_PERIODS, then its sign is judged over JUDGE_PERIODS. A start whose
# phase has not settled by then runs again for RETRY_FACTOR times as long.
SETTLE_PERIODS = 3
JUDGE_PERIODS = 2
RETRY_FACTOR = 3
SPREAD_LIMIT = 2.0
QUADRATURE_LIMIT = 10.0
# Frequency of the low-bias and reset points, from one run; each window holds three periods at ss
PROBE_SETTLE = 0.35e-9
PROBE_WINDOWS = (4.0e-9, 1.6e-9, 1.6e-9)
# I and Q from the stage-0 ring nodes, read under the output pins' names so that the iq
# bench's measurements apply
PROBES = {"ip": "a0p", "in": "a0n", "qp": "b0p", "qn": "b0n"}
# An output buffer's first stage draws 13 fF of charge over a swing, as qvco's dummies on
# stages 1 and 2 assume
BUFFER_STAND_IN = "13f"
RING_PORTS = "vtune band0 band1 band2 band3 vco_en vdd_osc"


# JUDGEMENT

def tail_lags(time, wave, count):
    """Phase by which Q follows I (positive when I leads) at each of the last count rising I edges."""
    missing = [pin for pin in iq.PINS if pin not in wave]
    if missing:
        raise BenchError("waveform lacks " + ", ".join(missing))
    in_phase = iq.differential_edges(time, wave["ip"], wave["in"], "rise")
    quadrature = iq.differential_edges(time, wave["qp"], wave["qn"], "rise")
    if in_phase.size < count + 1 or quadrature.size < count:
        raise BenchError(f"{in_phase.size} I edges and {quadrature.size} Q edges, {count + 1} needed")
    last = in_phase[-(count + 1):]
    period = float(np.mean(np.diff(last)))
    try:
        return np.asarray([measure.phase_lag_deg([edge], quadrature, period) for edge in last[1:]])
    except measure.MeasureError as error:
        raise BenchError(str(error))


def judge(lags):
    """'lead' or 'lag' once the phase sits within QUADRATURE_LIMIT of +90 or -90 and moves less than SPREAD_LIMIT."""
    lags = np.asarray(lags, dtype=float)
    if lags.ndim != 1 or lags.size < 2 or not np.all(np.isfinite(lags)):
        raise BenchError("judging a start needs two finite lags or more")
    mean = float(np.mean(lags))
    if np.ptp(lags) > SPREAD_LIMIT or abs(abs(mean) - 90.0) > QUADRATURE_LIMIT:
        return "unsettled"
    return "lead" if mean > 0 else "lag"


def least(counts):
    """Name and count of the set with the fewest starts in which I leads."""
    if not counts:
        raise BenchError("no start sets")
    for name, count in counts.items():
        if count is None or not 0 <= count <= len(SEEDS):
            raise BenchError(f"set {name} has no valid count")
    name = min(counts, key=lambda key: counts[key])
    return name, counts[name]


def random_start(seed, vdd):
    """Ring node voltages drawn uniformly between the rails from seed."""
    values = np.random.default_rng(seed).uniform(0.0, vdd, len(RING_NODES))
    return dict(zip(RING_NODES, values))


# CONTROLS

def held_controls(vdd, band, vtune):
    return iq.stepped_controls(vdd, [(0.0, band, vtune)])


def code_sources(name, value, width, vdd):
    return "\n".join(f"V{name}{k} {name}{k} 0 {vdd if (value >> k) & 1 else 0}" for k in range(width))


def subcircuit_ports(run, cell):
    """Port names of one cell in the netlist, continuation lines included."""
    text = re.sub(r"\n\+", " ", run["netlist"].read_text())
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"the netlist lacks {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def instance(run, cell):
    """One instance of cell whose ports join nets of the same name, on the oscillator supply."""
    nets = {"vdd": "vdd_osc", "vss": "0"}
    ports = [nets.get(port, port) for port in subcircuit_ports(run, cell)]
    return f"X{cell} {' '.join(ports)} {cell}"


def reset_controls(run):
    """Forcing through the ladder's force buffer and the filter at code 16, with vco_en rising at ENABLE_AT.

    The operating point before the edge is the settled bias with the ring off. The pump is
    disabled and the detector held, so the trim code only sets the pump's idle bias.
    """
    vdd = run["vdd"]
    trims = [port for port in subcircuit_ports(run, "cp") if re.fullmatch(r"trim\d+", port)]
    enable = iq.pwl([(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + iq.RAMP, vdd)])
    wires = "\n".join(
        f"Cwire_{net} {net} 0 {{1f*cap_scale*wire_scale}}" for net in ("ibias", "ncomp", "vcp", "vforce", "vref_mon")
    )
    blocks = "\n".join(instance(run, cell) for cell in ("bias", "cp", "lpf", "ladder"))
    return f"""{code_sources("band", RESET_BAND, 4, vdd)}
{code_sources("code", RESET_CODE, 5, vdd)}
{code_sources("trim", RESET_TRIM, len(trims), vdd)}
Vtap0 tap0 0 0
Vtap1 tap1 0 0
Vforce force 0 {vdd}
Vcp_en cp_en 0 0
* detector held in reset
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Ven vco_en 0 {enable}

* FORCING
{blocks}
{wires}"""


# RING

def ring_subcircuit():
    """vco_bias and qvco with the buffer stand-ins on the stage-0 nodes and the wire loads of the bias nets."""
    # Only the buffers' input charge reaches back into the ring, so the stand-ins keep its mode
    stand_ins = "\n".join(f"Cbuffer_{node} {node} 0 {{{BUFFER_STAND_IN}*cap_scale}}" for node in PROBES.values())
    wires = "\n".join(
        f"Cwire_{net} {net} 0 {{{load}*cap_scale*wire_scale}}"
        for net, load in [("vtune", "2f"), ("nbias", "1f"), ("pbias", "1f")]
    )
    return f"""
.subckt ring_sample {RING_PORTS}
Xbias vtune nbias pbias vdd_osc 0 vco_bias
Xqvco nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd_osc 0 qvco
* OUTPUT BUFFER STAND-INS
{stand_ins}
{wires}
.ends ring_sample
"""


def ring_body(run, controls):
    """Supply, controls and the ring instance of a ring deck."""
    return f"""
* SUPPLY
Vosc vdd_osc 0 {run["vdd"]}

* CONTROLS
{controls}

* RING
{ring_subcircuit()}
Xsample {RING_PORTS} ring_sample
"""


def solved(text):
    """Deck text with the transient's options set to the bench's solver."""
    options = ".options method=trap\n"
    if text.count(options) != 1:
        raise BenchError("the deck does not set its transient options on one line as expected")
    return text.replace(options, f".options method=trap {SOLVER}\n")


def ring_deck(run, title, controls, stop, waves, start, guess=None, step=5e-12):
    """The ring on the given controls from the given initial ring node voltages, with guess as a nodeset."""
    condition = ".ic " + " ".join(f"v(xsample.{node})={level:.4g}" for node, level in start.items())
    if guess:
        entries = [f"v({node})={level:.6g}" for node, level in guess.items()]
        condition += "\n.nodeset " + "\n+ ".join(" ".join(entries[k:k + 8]) for k in range(0, len(entries), 8))
    probes = " ".join(f"v(xsample.{node})" for node in PROBES.values())
    body = f"""{ring_body(run, controls)}
* START
{condition}

{spice.transient(step, stop, waves, probes)}
"""
    return solved(spice.deck_text(title, body, run, levels=["qvco"]))


def guess_deck(run, title, controls, values):
    """The ring on the given controls at its operating point, every node voltage printed to values."""
    body = f"""{ring_body(run, controls)}
.control
op
print all > {values}
.endc
"""
    return spice.deck_text(title, body, run, levels=["qvco"])


def read_guess(path, controls):
    """Node voltages from 'print all', less the seeded ring nodes and the nets that controls drive."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    driven = {line.split()[1].lower() for line in controls.splitlines() if line[:1] in "Vv" and len(line.split()) > 2}
    seeded = {f"xsample.{node}" for node in RING_NODES}
    guess = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({spice.NUMBER})\s*", line)
        if not match:
            if line.strip():
                raise BenchError(f"{path} holds '{line.strip()}'")
            continue
        node = match.group(1).lower()
        if "#" not in node and node not in seeded and node not in driven:
            guess[node] = float(match.group(2))
    free_vtune = "vtune" not in driven
    if (free_vtune and "vtune" not in guess) or "xsample.pbias" not in guess:
        raise BenchError(f"{path} lacks vtune or the ring's bias")
    return guess


def operating_point(run, name, folder, controls):
    """Node voltages at the operating point on controls, with the ring nodes free."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = f"{name}.txt"
    spice.run_deck(name, guess_deck(run, name, controls, values), folder)
    return read_guess(folder / values, controls)


def run_ring(run, name, folder, controls, stop, start, ladder, guess=None):
    """Run one ring deck and return the time axis and the stage-0 waveforms under the pin names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = f"{name}.dat"

    def attempt(step):
        spice.run_deck(name, ring_deck(run, name, controls, stop, waves, start, guess, step), folder)
        time, wave = spice.read_wrdata(folder / waves, list(PROBES))
        if time[-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {time[-1]:.3g} s of {stop:.3g} s")
        return time, wave

    return ladder.run(name, folder, attempt)


def stop_time(end):
    """A run end a little past end on the grid of every step of the ladder."""
    return iq.stop_time(end, GRID)


# FREQUENCY PLAN

def run_sample(run, name, folder, controls, stop, ladder):
    """One run of the iq bench's whole output sample, without mismatch, and its four pin waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    waves = f"{name}.dat"

    def attempt(step):
        text = iq.sample_deck(run, name, controls, stop, waves, iq.ring_start(run["vdd"]), step=step)
        spice.run_deck(name, solved(text), folder)
        time, wave = spice.read_wrdata(folder / waves, list(iq.PINS))
        if time[-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {time[-1]:.3g} s of {stop:.3g} s")
        return time, wave

    return ladder.run(name, folder, attempt)


def sample_frequencies(run, name, folder, points, settles, windows, ladder):
    """Frequency at each (band, vtune) point of one run that steps through them."""
    segments, end = iq.stepped_segments(points, settles, windows)
    controls = iq.stepped_controls(run["vdd"], segments)
    time, wave = run_sample(run, name, folder, controls, iq.stop_time(end, PLAN_GRID), ladder)
    return [iq.window_frequency(time, wave, span) for span in iq.windows_after(segments, settles, windows)]


def moved_band(target, band, frequencies):
    """The band next to band when target lies outside its three points, else band itself."""
    if target < frequencies[0] and band > 0:
        return band - 1
    if target > frequencies[-1] and band < 15:
        return band + 1
    return band


def frequency_plan(run, folder, ladder):
    """Band and vtune for each target of the iq bench, planned as that bench plans them.

    A search run at mid-window picks each target's band, one run takes three vtune points in
    each, and a target outside its band's points moves one band. Only the targets that moved
    run again; the iq bench runs every target again.
    """
    vdd = run["vdd"]
    points = [(band, vdd / 2) for band in iq.SEARCH_BANDS]
    search = sample_frequencies(run, "search", folder, points, [iq.SEARCH_SETTLE] * len(points), iq.SEARCH_WINDOWS,
                                ladder)
    bands = [iq.band_for(target, iq.SEARCH_BANDS, search) for target in iq.TARGETS]
    vtunes = [vco.EDGE_MARGIN, vdd / 2, vdd - vco.EDGE_MARGIN]

    def curves(name, chosen):
        points = [(band, vtune) for band in chosen for vtune in vtunes]
        count = len(points)
        frequencies = sample_frequencies(run, name, folder, points, [iq.SEARCH_SETTLE] * count,
                                         [iq.CURVE_WINDOW] * count, ladder)
        return [frequencies[3 * k:3 * k + 3] for k in range(len(chosen))]

    curve = curves("curves", bands)
    moves = {k: moved_band(target, bands[k], curve[k]) for k, target in enumerate(iq.TARGETS)}
    moved = [k for k, band in moves.items() if band != bands[k]]
    if moved:
        for k, frequencies in zip(moved, curves("curves_moved", [moves[k] for k in moved])):
            bands[k], curve[k] = moves[k], frequencies
    return [{"target": target, "band": band, "vtune": iq.vtune_for(target, vtunes, frequencies)}
            for target, band, frequencies in zip(iq.TARGETS, bands, curve)]


# RUNS

def probe_frequencies(run, folder, ladder):
    """Ring frequency of bands 0 and 15 at vtune 0 V and of the reset band at VDD/2, from one stepped run."""
    vdd = run["vdd"]
    points = [(LOW_BIAS_BANDS[0], 0.0), (LOW_BIAS_BANDS[1], 0.0), (RESET_BAND, vdd / 2)]
    settles = [PROBE_SETTLE] * len(points)
    segments, end = iq.stepped_segments(points, settles, PROBE_WINDOWS)
    controls = iq.stepped_controls(vdd, segments)
    time, wave = run_ring(run, "probe", folder, controls, stop_time(end), iq.ring_start(vdd), ladder)
    spans = iq.windows_after(segments, settles, PROBE_WINDOWS)
    return [iq.window_frequency(time, wave, span) for span in spans]


def run_set(run, name, controls, frequency, delay, folder, ladder, guess=None):
    """Judge every seeded start of one set and return the number in which I leads."""
    leads = 0
    for seed in SEEDS:
        start = random_start(seed, run["vdd"])
        stop = stop_time(delay + (SETTLE_PERIODS + JUDGE_PERIODS) / frequency)
        for attempt in range(2):
            if attempt:
                stop = stop_time(RETRY_FACTOR * stop)
            time, wave = run_ring(run, f"{name}_{seed:02d}", folder, controls, stop, start, ladder, guess)
            lags = tail_lags(time, wave, JUDGE_PERIODS)
            verdict = judge(lags)
            if verdict != "unsettled":
                break
        print(f"{name} start {seed:2d}: {verdict} ({np.mean(lags):+.3f} deg at {stop * 1e9:.3f} ns)", file=sys.stderr)
        leads += verdict == "lead"
    return leads


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    run = spice.corner()
    vdd = run["vdd"]
    folder = run["dir"]
    # The plan and the probe run on ladders of the main thread's own.
    ladder = spice.StepLadder(PLAN_STEPS.get(run["name"], PLAN_STEPS_DEFAULT))
    plan = frequency_plan(run, folder / "plan", ladder)
    ring_ladder = spice.StepLadder(STEPS)
    low_band, high_band, reset = probe_frequencies(run, folder / "plan", ring_ladder)

    # The forcing blocks reach their operating point only through gmin stepping, about 4 s of
    # CPU a deck. Their operating point with the ring free is found once and given to each
    # start as a nodeset, which moves where the solver begins and not where it ends.
    forcing = reset_controls(run)
    reset_guess = operating_point(run, "reset_op", folder / "i_leads_q_reset", forcing)

    # The held sets get the bias nodes' operating point as a nodeset too: with the doubled ring,
    # seed 16 at 4 GHz (tt) found no initial point at any step without one.
    held = [(f"i_leads_q_{iq.label(point['target'])}", held_controls(vdd, point["band"], point["vtune"]),
             point["target"]) for point in plan]
    held += [
        (f"i_leads_q_band{LOW_BIAS_BANDS[0]}", held_controls(vdd, LOW_BIAS_BANDS[0], 0.0), low_band),
        (f"i_leads_q_band{LOW_BIAS_BANDS[1]}", held_controls(vdd, LOW_BIAS_BANDS[1], 0.0), high_band),
    ]
    sets = [(name, controls, frequency, 0.0, operating_point(run, f"{name}_op", folder / name, controls))
            for name, controls, frequency in held]
    sets.insert(len(plan), ("i_leads_q_reset", forcing, reset, ENABLE_AT, reset_guess))
    ladders = [spice.StepLadder(ring_ladder.steps[ring_ladder.level:]) for _ in sets]
    with ThreadPoolExecutor(PARALLEL_SETS) as pool:
        jobs = [pool.submit(run_set, run, name, controls, frequency, delay, folder / name, set_ladder, guess)
                for (name, controls, frequency, delay, guess), set_ladder in zip(sets, ladders)]
        counts = {name: job.result() for (name, *_), job in zip(sets, jobs)}
    worst_set, figure = least(counts)
    print(f"least: {worst_set}", file=sys.stderr)
    stalls = ladder.stalls + ring_ladder.stalls + [stall for each in ladders for stall in each.stalls]
    for stall in stalls:
        print(f"stalled: {stall}", file=sys.stderr)
    spice.report({
        "i_leads_q": figure,
        **counts,
        "band0_low_bias_ghz": low_band / 1e9,
        "band15_low_bias_ghz": high_band / 1e9,
        "reset_ghz": reset / 1e9,
        "stalled_decks": len(stalls),
        "cpu_minutes": spice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
