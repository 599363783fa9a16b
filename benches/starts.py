"""Quadrature mode from seeded starts: how many of 20 starts end with I leading Q, in every start set."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import iq  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

SEEDS = tuple(range(1, 21))
RING_NODES = tuple(f"{ring}{stage}{side}" for ring in "ab" for stage in "012" for side in "pn")
# The controller's first search band, ladder code 16, which forces vtune to VDD/2, and its
# reset pump trim
RESET_BAND = 8
RESET_CODE = 16
RESET_TRIM = 9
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


# RUNS

def probe_frequencies(run, folder):
    """Frequency of bands 0 and 15 at vtune 0 V and of the reset band at VDD/2, from one stepped run."""
    vdd = run["vdd"]
    points = [(LOW_BIAS_BANDS[0], 0.0), (LOW_BIAS_BANDS[1], 0.0), (RESET_BAND, vdd / 2)]
    settles = [PROBE_SETTLE] * len(points)
    segments, end = iq.stepped_segments(points, settles, PROBE_WINDOWS)
    controls = iq.stepped_controls(vdd, segments)
    time, wave = iq.run_sample(run, "probe", folder, controls, iq.stop_time(end), iq.ring_start(vdd))
    spans = iq.windows_after(segments, settles, PROBE_WINDOWS)
    return [iq.window_frequency(time, wave, span) for span in spans]


def run_set(run, name, controls, frequency, delay, folder):
    """Judge every seeded start of one set and return the number in which I leads."""
    leads = 0
    for seed in SEEDS:
        start = random_start(seed, run["vdd"])
        stop = iq.stop_time(delay + (SETTLE_PERIODS + JUDGE_PERIODS) / frequency)
        for _ in range(2):
            time, wave = iq.run_sample(run, f"{name}_{seed:02d}", folder, controls, stop, start)
            verdict = judge(tail_lags(time, wave, JUDGE_PERIODS))
            if verdict != "unsettled":
                break
            stop = iq.stop_time(RETRY_FACTOR * stop)
        print(f"{name} start {seed:2d}: {verdict}", file=sys.stderr)
        leads += verdict == "lead"
    return leads


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    run = spice.corner()
    vdd = run["vdd"]
    folder = run["dir"]
    plan = iq.frequency_plan(run, folder / "plan")
    low_band, high_band, reset = probe_frequencies(run, folder / "plan")

    sets = [(f"i_leads_q_{iq.label(point['target'])}", held_controls(vdd, point["band"], point["vtune"]),
             point["target"], 0.0) for point in plan]
    sets += [
        ("i_leads_q_reset", reset_controls(run), reset, ENABLE_AT),
        (f"i_leads_q_band{LOW_BIAS_BANDS[0]}", held_controls(vdd, LOW_BIAS_BANDS[0], 0.0), low_band, 0.0),
        (f"i_leads_q_band{LOW_BIAS_BANDS[1]}", held_controls(vdd, LOW_BIAS_BANDS[1], 0.0), high_band, 0.0),
    ]
    counts = {}
    for name, controls, frequency, delay in sets:
        counts[name] = run_set(run, name, controls, frequency, delay, folder / name)
    worst_set, figure = least(counts)
    print(f"least: {worst_set}", file=sys.stderr)
    spice.report({
        "i_leads_q": figure,
        **counts,
        "band0_low_bias_ghz": low_band / 1e9,
        "band15_low_bias_ghz": high_band / 1e9,
        "reset_ghz": reset / 1e9,
        "cpu_minutes": spice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
