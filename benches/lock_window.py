import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import pump  # noqa: E402
import settle  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, seeded  # noqa: E402

# The shortest reference cycle, against which the widest window is judged; every node of the
# cells is quiet well within it.
FREF = 281.25e6
EDGE = 50e-12
OFFSET = 40e-12
# Two cycles on each side, all read. The first cycle after the hold release read within
# 0.01 ps of the later ones, at tt on seed 1.
SIDES = ("lag", "lag", "lead", "lead")
HOLD_RELEASE = 0.5e-9
FIRST_EDGE = 1.0e-9
TAIL = 0.6e-9
# Two cycles of one side on one die differ only by the solver's time points.
CYCLE_SPREAD = 1e-12
# The charge tolerance of the step control, by default 1e-14 C, is above the charge on any
# node of these cells, so the step never shrinks at an edge and runs at its maximum throughout.
# At 1e-17 C it shrinks at the edges. Against 0.5 ps steps at tt on seeds 1 and 2, a 5 ps
# maximum moved the windows by up to 0.6 ps with the default and by under 0.11 ps with
# 1e-17 C, at a seventh of the CPU time.
MAX_STEP = 5e-12
CHARGE_TOLERANCE = 1e-17
# The operating point goes straight to gmin stepping. Plain Newton failed on every seed at
# every corner, after its whole iteration count, which took a third of each run's CPU time.
OPERATING_POINT = "noopiter"
# 30 seeds hold sigma to about 13% (one standard error), as for the I/Q row.
SEEDS = tuple(range(1, 31))
COLUMNS = ["ref_clk", "fb_clk", "up", "dn", "ref_late", "fb_late"]


# SCHEDULE

def source_edges(sides=SIDES, offset=OFFSET, period=1 / FREF, first=FIRST_EDGE):
    """Rising 50% points of the reference and feedback sources; a lag puts the feedback edge offset late."""
    sign = {"lag": 1.0, "lead": -1.0}
    unknown = [side for side in sides if side not in sign]
    if unknown or not sides:
        raise BenchError("the schedule needs lag and lead cycles only, not " + " ".join(map(str, unknown)))
    reference = first + period * np.arange(len(sides))
    return reference, reference + offset * np.array([sign[side] for side in sides])


def pwl_clock(rising, period, edge):
    """A 0 to VDD clock through its rising 50% points, high for half a period, as a pwl."""
    points = ["0 0"]
    for time in rising:
        start = time - edge / 2
        fall = time + period / 2 - edge / 2
        points += [f"{start:.6e} 0", f"{start + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def stop_time(sides=SIDES):
    """TAIL after the last reference edge: the sampling edges come about 320 ps after theirs at ss."""
    _, feedback = source_edges(sides)
    return feedback[-1] + OFFSET + TAIL


# MEASUREMENT

def first_after(edges, time, within):
    """The first of edges after time and no later than within after it, or None."""
    later = edges[(edges > time) & (edges <= time + within)]
    return float(later[0]) if later.size else None


def cycle_windows(time, wave, level, period):
    """The side and the window left in each reference cycle.

    A lagging feedback edge must find the detector quiet at ref_late and a leading one at
    fb_late. The window is the time from the end of the detector's pulse (up or dn, whichever
    falls last) to that sampling edge, plus the offset at the detector's inputs: the largest
    offset that still passes.
    """
    missing = [name for name in COLUMNS if name not in wave]
    if missing:
        raise BenchError("the waveforms lack " + ", ".join(missing))
    try:
        edges = {name: measure.crossings(time, wave[name], level, "rise") for name in COLUMNS}
        pulse_ends = measure.crossings(time, np.maximum(wave["up"], wave["dn"]), level, "fall")
    except measure.MeasureError as error:
        raise BenchError(str(error))
    half = period / 2
    cycles = []
    for reference in edges["ref_clk"]:
        feedback = first_after(edges["fb_clk"], reference - half, period)
        if feedback is None:
            raise BenchError(f"no feedback edge within half a period of the reference edge at {reference * 1e9:.4f} ns")
        offset = feedback - reference
        if abs(offset) < 1e-12:
            raise BenchError(f"the edges at {reference * 1e9:.4f} ns coincide, so neither side is read")
        side, earlier, clock = ("lag", reference, "ref_late") if offset > 0 else ("lead", feedback, "fb_late")
        sample = first_after(edges[clock], earlier, half)
        end = first_after(pulse_ends, max(reference, feedback), half)
        if sample is None or end is None:
            raise BenchError(f"no {clock} edge or pulse end within half a period of the edge at {earlier * 1e9:.4f} ns")
        cycles.append((side, sample - end + abs(offset)))
    if not cycles:
        raise BenchError("no reference edge")
    return cycles


def die_windows(cycles, sides=SIDES):
    """Mean window of each side on one die; the cycles must follow the schedule and agree."""
    read = [side for side, _ in cycles]
    if read != list(sides):
        raise BenchError("the cycles read " + " ".join(read) + ", not " + " ".join(sides))
    result = {}
    for side in ("lag", "lead"):
        values = np.array([window for name, window in cycles if name == side])
        if values.size == 0:
            raise BenchError(f"no {side} cycle")
        if np.ptp(values) > CYCLE_SPREAD:
            raise BenchError(f"the {side} cycles differ by {np.ptp(values) * 1e12:.2f} ps on one die")
        result[side] = float(np.mean(values))
    return result


def side_statistics(values):
    """Mean, sample sigma and mean -/+ 3 sigma of one side's windows over the seeds."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("a side needs two finite windows or more")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def row_figures(statistics):
    """The lower of the two sides' mean - 3 sigma and the higher of their mean + 3 sigma."""
    if set(statistics) != {"lag", "lead"}:
        raise BenchError("the rows need the lagging and the leading side")
    return {
        "least": min(statistics[side]["low"] for side in ("lag", "lead")),
        "widest": max(statistics[side]["high"] for side in ("lag", "lead")),
    }


# DECK

# Every pin that the controller takes from these cells meets its 2-fin input, as in the
# closed-loop benches.
def deck_body(run, waves):
    period = 1 / FREF
    reference, feedback = source_edges()
    ports = settle.subckt_ports("cp.sp", "cp")
    connections = {port: port for port in ports}
    connections.update(settle.trim_levels(pump.TRIM_NOMINAL, ports))
    connections.update(cp_en="high", vcp="vcp", vdd="vdd", vss="0")
    return f"""
.param mismatch=1

* SUPPLIES
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vhold pfd_hold 0 pwl(0 {{vdd}} {HOLD_RELEASE:.4g} {{vdd}} {HOLD_RELEASE + 50e-12:.4g} 0)
vpump vcp_hold 0 {{vdd/2}}

* CLOCKS BEHIND 50 OHM
vref_source ref_source 0 {pwl_clock(reference, period, EDGE)}
rref_source ref_source ref_in 50
xref_buffer ref_in ref_clk vdd 0 refbuf
vfb_source fb_source 0 {pwl_clock(feedback, period, EDGE)}
rfb_source fb_source fb_in 50
xfb_buffer fb_in fb_clk vdd 0 refbuf

* BLOCKS
xlock_delay ref_clk ref_late vdd 0 lock_delay
xfb_delay fb_clk fb_late vdd 0 lock_delay
xpfd ref_clk fb_clk pfd_hold up upb dn dnb vdd 0 pfd
xbias ibias ncomp vdd 0 bias
{settle.instance("xcp", ports, connections, "cp")}
vsense vcp vcp_hold 0

{settle.pin_loads(settle.CONTROLLER_PINS)}

* WIRE LOADS
cw_ref_in ref_in 0 {{5f*cap_scale*wire_scale}}
cw_fb_in fb_in 0 {{5f*cap_scale*wire_scale}}
cw_ref_clk ref_clk 0 {{1f*cap_scale*wire_scale}}
cw_fb_clk fb_clk 0 {{1f*cap_scale*wire_scale}}
cw_ref_late ref_late 0 {{1f*cap_scale*wire_scale}}
cw_fb_late fb_late 0 {{1f*cap_scale*wire_scale}}
cw_pfd_hold pfd_hold 0 {{1f*cap_scale*wire_scale}}
cw_up up 0 {{1f*cap_scale*wire_scale}}
cw_upb upb 0 {{1f*cap_scale*wire_scale}}
cw_dn dn 0 {{1f*cap_scale*wire_scale}}
cw_dnb dnb 0 {{1f*cap_scale*wire_scale}}
cw_ibias ibias 0 {{1f*cap_scale*wire_scale}}
cw_ncomp ncomp 0 {{1f*cap_scale*wire_scale}}
cw_vcp vcp 0 {{1f*cap_scale*wire_scale}}

.options method=trap abstol=1e-9 chgtol={CHARGE_TOLERANCE:.3g} {OPERATING_POINT}
.control
tran {MAX_STEP:.3g} {stop_time():.6e} 0 {MAX_STEP:.3g}
wrdata {waves} {" ".join(f"v({name})" for name in COLUMNS)}
.endc
"""


# MAIN

def measure_seed(run, seed, folder):
    """Each side's window on one die."""
    name = f"seed{seed:02d}"
    waves = Path(folder) / f"{name}.dat"
    if waves.exists():
        waves.unlink()
    text = seeded(spice.deck_text(f"lock window, seed {seed}", deck_body(run, waves.name), run), seed)
    spice.run_deck(name, text, folder)
    time, wave = settle.distinct_times(*spice.read_wrdata(waves, COLUMNS))
    if time[-1] < stop_time() * 0.999:
        raise BenchError(f"seed {seed} stopped at {time[-1]:.3g} s")
    return die_windows(cycle_windows(time, wave, run["vdd"] / 2, 1 / FREF))


def main():
    run = spice.corner()
    folder = run["dir"] / "lock_window"
    dies = []
    for seed in SEEDS:
        die = measure_seed(run, seed, folder)
        print(f"seed {seed:2d}: lag {die['lag'] * 1e12:.2f} ps, lead {die['lead'] * 1e12:.2f} ps", file=sys.stderr)
        dies.append(die)
    statistics = {side: side_statistics([die[side] for die in dies]) for side in ("lag", "lead")}
    rows = row_figures(statistics)
    names = {"mean": "mean", "sigma": "sigma", "low": "mean_less_3sigma", "high": "mean_plus_3sigma"}
    figures = {f"{side}_{names[key]}_ps": value * 1e12
               for side in ("lag", "lead") for key, value in statistics[side].items()}
    figures.update({
        "window_least_ps": rows["least"] * 1e12,
        "window_widest_ps": rows["widest"] * 1e12,
        "cpu_minutes": spice.cpu_minutes(),
    })
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
