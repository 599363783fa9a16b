import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import settle  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
import zdomain  # noqa: E402
from spice import BenchError  # noqa: E402

FREF = settle.FREF
DIVIDE = settle.DIVIDE
THETA = 60e-12
THETA_MIN = 50e-12
CYCLES = 10
# Maximum steps, the coarsest first. A run that stalls is repeated at the next step. Each
# corner starts on the coarsest step that runs through. At tt the runs stalled at 5 ps at
# 45 ps (and at 0.7 ns with the start paced finer) and at 4 ps at 2.4 ns; at ff at 3 ps on the
# hold release (and at 1.4 and 3.2 ns with it paced finer) and at 2.75 ps at 2.4 ns. 5 ps runs
# through at ss.
STEPS = {"tt": (3e-12, 2e-12), "ff": (2.5e-12, 2e-12)}
STEPS_DEFAULT = (5e-12, 3e-12)
# The reference run and the ten-cycle runs use KLU, whose operating point through gmin stepping
# takes about 4 s of CPU less than with ngspice's default Sparse solver; ref_clk edges move by
# under 0.01 ps. The settle bench keeps Sparse: KLU saved its settling run nothing, and its
# slightly different time points moved the settled phase at ff by 0.2 ps.
SOLVER = "klu"
# The edge run holds vtune at the lock point long enough for the ring to settle and fb_clk to rise.
EDGE_WINDOW = 4.5e-9
ANCHOR_AFTER = 2e-9
# The ten-cycle decks start the divider seven counts down, so fb_clk first rises on the eighth
# ring edge (near 1.8 ns) and not on the seventeenth as in the edge run, which takes about
# 2.2 ns off each run. Each stage is a TSPC toggle with its output high and hold low.
DIVIDER_STATE = dict(vco.DIVIDER_STATE, hold1=0, eval1=0, hold2=0, eval2=0, hold3=0, eval3=0, hold4=0, eval4=0,
                     div2=1, div4=1, div8=1, div16=1)
RELEASE_LEAD = 1e-9
TAIL = 0.8e-9
WAVES = ["ref_clk", "fb_clk", "ip", "up", "dn", "vtune", "supply"]


# DECK

def spice_stop(stop, step):
    """stop rounded up to a whole number of steps, as a last sliver of a step stalls the solver."""
    return float(np.ceil(stop / step - 1e-6) * step)


def pll_deck(run, fit, release, source_edge, stop, step):
    """The whole pll on transistors, started in lock: ring, divider and filter preset at the lock point."""
    vdd = run["vdd"]
    ports = settle.pll_ports()
    level = {0: "0", 1: "high"}
    connections = {port: port for port in ports}
    connections.update(settle.controls(fit["trim"], "pfd_hold"))
    connections.update({f"band{k}": level[(fit["band"] >> k) & 1] for k in range(4)})
    connections.update(vco_en="high", mon_en="high", mon_chop0="0", mon_chop1="0", mon_test="0", mon_swap="0", vdd="vdd", vss="0")
    v0 = fit["vtune"]
    divider = " ".join(f"v(xpll.xdiv16.{node})={state * vdd:.4g}" for node, state in DIVIDER_STATE.items())
    period = 1 / FREF
    body = f"""
{(ROOT / "benches" / "lane_load.sp").read_text()}

* SUPPLIES
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vlanes vdd_lanes 0 {{vdd}}

{settle.reference_source(source_edge)}

* CONTROLLER STAND-INS
{settle.hold_source(release)}
vmon_clk mon_source 0 pulse(0 {{vdd}} 1n 30p 30p {8 * period / 2 - 30e-12:.6e} {8 * period:.6e})
rmon_clk mon_source mon_clk 50
{settle.instance("xpll", ports, connections, "pll")}
{settle.pin_loads(settle.CONTROLLER_PINS)}

* LANE LOADS
xlane_ip ip vdd_lanes 0 lane_load
xlane_in in vdd_lanes 0 lane_load
xlane_qp qp vdd_lanes 0 lane_load
xlane_qn qn vdd_lanes 0 lane_load

* PRESET
* The ring starts as in the edge run and the divider further on in its count, so fb_clk
* rises a known number of ring periods before that run's anchor edge.
.ic v(xpll.vcp)={v0:.5f} v(xpll.vtune)={v0:.5f} v(xpll.xlpf.c1top)={v0:.5f}
.ic v(xpll.a0p)=0 v(xpll.a0n)={vdd:.4g} v(xpll.a1p)={vdd:.4g} v(xpll.a1n)=0
.ic v(xpll.b0p)={vdd / 2:.4g} v(xpll.b0n)={vdd / 2:.4g} v(xpll.b1p)={vdd:.4g} v(xpll.b1n)=0
.ic {divider}

.options method=trap abstol=1e-9 {SOLVER}
.save v(ref_clk) v(fb_clk) v(ip) v(up) v(dn) v(xpll.vtune) i(vsupply)
.tran {step:.3e} {spice_stop(stop, step):.6e} 0 {step:.3e}
.control
run
wrdata loop.dat v(ref_clk) v(fb_clk) v(ip) v(up) v(dn) v(xpll.vtune) i(vsupply)
.endc
"""
    return spice.deck_text("ten cycles in lock", body, run, levels=["qvco", "monitor", "pll"])


def simulate(run, name, fit, release, source_edge, stop, ladder):
    folder = run["dir"] / name

    def attempt(step):
        spice.run_deck(name, pll_deck(run, fit, release, source_edge, stop, step), folder)
        time, wave = settle.distinct_times(*spice.read_wrdata(folder / "loop.dat", WAVES))
        if time[-1] < stop * 0.999:
            raise BenchError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
        return time, wave

    return ladder.run(name, folder, attempt)


# ANCHOR

def edges_to_feedback(state):
    """Rising ring edges from a divider state until fb_clk first rises.

    The four stages ripple down: each toggles on the rising edge of the one before, and
    fb_clk, the inverse of div16, rises when div16 falls.
    """
    try:
        count = state["div2"] + 2 * state["div4"] + 4 * state["div8"]
        div16 = state["div16"]
    except KeyError as error:
        raise BenchError(f"divider state lacks {error}")
    if any(level not in (0, 1) for level in (state["div2"], state["div4"], state["div8"], div16)):
        raise BenchError("divider outputs must be 0 or 1")
    return count + 1 if div16 else count + 1 + DIVIDE // 2


def anchor_time(feedback, frequency, after, edge_state, deck_state):
    """First fb_clk rise of the deck, from the edge run's first fb_clk rise after a given time.

    The edge run's k-th fb_clk edge (from 0) comes on ring edge edges_to_feedback(edge_state) + 16 k,
    the deck's first on edges_to_feedback(deck_state); the ring runs alike in both.
    """
    feedback = np.asarray(feedback, dtype=float)
    if not frequency > 0:
        raise BenchError(f"ring frequency {frequency} is not positive")
    later = np.nonzero(feedback >= after)[0]
    if later.size == 0:
        raise BenchError(f"no fb_clk edge after {after * 1e9:.1f} ns in the edge run")
    index = int(later[0])
    lead = edges_to_feedback(edge_state) + DIVIDE * index - edges_to_feedback(deck_state)
    if lead < 0:
        raise BenchError("the deck's divider would rise after the anchor edge")
    return float(feedback[index] - lead / frequency)


# FIGURES

def count_cycles(reference, output, cycles=CYCLES):
    """Output rising edges in a window of cycles reference periods.

    The window opens midway between the first two output edges after the first reference edge,
    so a drift of under half an output period leaves the count whole.
    """
    reference = np.asarray(reference, dtype=float)
    output = np.asarray(output, dtype=float)
    if reference.size < cycles + 1:
        raise BenchError(f"{reference.size} reference edges, {cycles + 1} needed")
    after = output[output > reference[0]]
    if after.size < 2:
        raise BenchError("fewer than two output edges after the first reference edge")
    begin = 0.5 * (after[0] + after[1])
    end = begin + reference[cycles] - reference[0]
    if output[-1] < end:
        raise BenchError("the output edges stop before the count window closes")
    return int(np.count_nonzero((output >= begin) & (output < end)))


def run_figures(time, wave, vdd, release, cycles=CYCLES):
    """Edge offsets at the first cycles + 1 reference edges after release, the output count and the power."""
    reference = measure.crossings(time, wave["ref_clk"], vdd / 2, "rise")
    reference = reference[reference >= release][: cycles + 1]
    if reference.size < cycles + 1:
        raise BenchError(f"{reference.size} reference edges after release, {cycles + 1} needed")
    feedback = measure.crossings(time, wave["fb_clk"], vdd / 2, "rise")
    edges, offsets = measure.edge_pairs(reference, feedback)
    if edges.size != reference.size:
        raise BenchError(f"{reference.size - edges.size} reference edges have no feedback edge within half a period")
    output = measure.crossings(time, wave["ip"], vdd / 2, "rise")
    span = (time >= reference[0]) & (time <= reference[-1])
    power = -vdd * np.trapezoid(wave["supply"][span], time[span]) / (time[span][-1] - time[span][0])
    return {
        "offsets": offsets,
        "count": count_cycles(reference, output, cycles),
        "power": float(power),
        "reset": settle.overlap_widths(time, wave["up"], wave["dn"], vdd, reference[0]),
    }


def correction(plus, minus, cycles=CYCLES):
    """theta from the two runs' first offsets, and theta less half their difference after cycles.

    plus starts with the feedback edge theta late (offset +theta), minus with it theta early.
    """
    plus = np.asarray(plus, dtype=float)
    minus = np.asarray(minus, dtype=float)
    if plus.size < cycles + 1 or minus.size < cycles + 1:
        raise BenchError(f"each run needs {cycles + 1} edge offsets")
    theta = 0.5 * (plus[0] - minus[0])
    if not theta > 0:
        raise BenchError(f"the runs start {theta * 1e12:.1f} ps apart in the wrong order")
    return float(theta), float(theta - 0.5 * (plus[cycles] - minus[cycles]))


def count_error(counts, cycles=CYCLES):
    """Largest |count - 16 cycles| over the runs."""
    if not counts:
        raise BenchError("no counts")
    return max(abs(int(count) - DIVIDE * cycles) for count in counts)


def model_correction(params, theta, cycles=CYCLES):
    """The model's prediction of the same correction, from its response to +theta and -theta."""
    try:
        _, plus = zdomain.step_response(params, theta, cycles + 1)
        _, minus = zdomain.step_response(params, -theta, cycles + 1)
    except ValueError as error:
        raise BenchError(f"model step response: {error}")
    return correction(plus, minus, cycles)[1]


# MAIN

def main():
    argparse.ArgumentParser(description="Ten reference cycles in lock on transistors, at +theta and -theta.").parse_args()
    run = spice.corner()
    vdd = run["vdd"]
    period = 1 / FREF
    steps = STEPS.get(run["name"], STEPS_DEFAULT)
    oscillator_ladder = settle.oscillator_ladder(run)
    fit = settle.oscillator_fit(run, run["dir"] / "oscillator", oscillator_ladder)
    icp = settle.pump_current(run, fit["trim"], fit["vtune"])

    # Edge run: the oscillator alone at the lock point, its ring started as in the decks.
    edges = settle.oscillator_run(run, fit["band"], [fit["vtune"]], run["dir"] / "edges", "edges", window=EDGE_WINDOW,
                                  ladder=oscillator_ladder)
    fit_error_ppm = (edges["frequencies"][0] / settle.TARGET - 1) * 1e6
    anchor = anchor_time(edges["feedback"], edges["frequencies"][0], ANCHOR_AFTER, vco.DIVIDER_STATE, DIVIDER_STATE)
    buffer_delay = settle.reference_delay(run, fit, solver=SOLVER)

    release = anchor - THETA - RELEASE_LEAD
    if release <= 0:
        raise BenchError(f"the detector would be released at {release * 1e9:.2f} ns, before the run starts")
    stop = anchor + THETA + CYCLES * period + TAIL
    # The two runs share nothing, so they run side by side, one single-threaded ngspice each,
    # each on its own step ladder.
    offsets = {"plus": THETA, "minus": -THETA}
    ladders = {name: spice.StepLadder(steps) for name in offsets}
    with ThreadPoolExecutor(len(offsets)) as pool:
        futures = {name: pool.submit(simulate, run, name, fit, release, anchor - offset - buffer_delay, stop, ladders[name])
                   for name, offset in offsets.items()}
    runs = {name: run_figures(*future.result(), vdd, release) for name, future in futures.items()}

    theta, corrected = correction(runs["plus"]["offsets"], runs["minus"]["offsets"])
    if theta < THETA_MIN:
        raise BenchError(f"the runs start {theta * 1e12:.1f} ps either side, under {THETA_MIN * 1e12:.0f} ps")
    reset = float(np.mean(np.concatenate([runs[name]["reset"] for name in runs])))
    params = settle.loop_params(run, fit["kvco"], icp, reset, float(np.median(edges["delays"])))
    stalls = [stall for ladder in ladders.values() for stall in ladder.stalls]
    for stall in stalls:
        print(f"stalled: {stall}", file=sys.stderr)
    spice.report({
        "count_error_cycles": count_error([runs[name]["count"] for name in runs]),
        "correction_ps": corrected * 1e12,
        "model_correction_ps": model_correction(params, theta) * 1e12,
        "theta_ps": theta * 1e12,
        "supply_mw": float(np.mean([runs[name]["power"] for name in runs])) * 1e3,
        "start_offset_ps": 0.5 * (runs["plus"]["offsets"][0] + runs["minus"]["offsets"][0]) * 1e12,
        "preset_band": fit["band"],
        "preset_vtune_v": fit["vtune"],
        "preset_trim": fit["trim"],
        "fit_error_ppm": fit_error_ppm,
        "step_ps": max(ladder.last for ladder in ladders.values()) * 1e12,
        "stalls": len(stalls),
        "cpu_minutes": spice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
