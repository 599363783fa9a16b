import argparse
import re
import shutil
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import ladder  # noqa: E402
import measure  # noqa: E402
import monitor_dc  # noqa: E402
from monitor_dc import value_at, window_mean  # noqa: E402,F401
import spice  # noqa: E402
from spice import BenchError, seeded  # noqa: E402

PERIOD = 250e-12
SEEDS = tuple(range(1, 11))
SKEWS = (-10, -5, 0, 5, 10)
SELF_TEST_SEED = 1
SELF_TEST_SKEWS = (-10, 0, 10)
FAULT_SKEW = 0
THREADS = 3

# Chop states in the controller's order: mon_chop[0] swaps the XOR ports, mon_chop[1] inverts Q.
STATES = ((0, 0), (1, 0), (0, 1), (1, 1))
CODES = 32
STRING_UNITS = 144
WINDOW_START = 56
STEP_DEG = 0.3125
MIDDLE = 64
SATURATION = 127
SETTLE_TOLERANCE = 0.25
REFERENCE_CYCLES = 12
REFERENCE_HIGHEST = 281.25e6

# SHORT RUNS
# A settling run presets both nodes of the average at the chop state's estimate and reads the
# XOR's mean over the second input period, the first being start-up. A decision run repeats the
# same start with the preset moved so that the average reaches its settled value at the clock,
# and takes one decision. One decision a run keeps each decision clear of the last one's kick,
# which the controller's 32 ns slots let decay.
SETTLE_STOP = 0.6e-9
XOR_WINDOW = (0.25e-9, 0.5e-9)
PHASE_FROM = 0.05e-9
PRESET_STEP_V = 0.02
CLOCK = 0.1e-9
# The clock stays high past the last read, as the controller's 14 to 16 ns high time does. At
# 0.2 ns the StrongARM was reset before the last read, and a decision near its threshold at ss
# was still open there.
CLOCK_HIGH = 1.0e-9
# The run stops once the comparator has resolved. A decision still open at its read time runs
# again to the next one, which then holds for the reading's later decisions. The last read is for
# the rare decision near threshold, so it holds for that decision alone.
READ_AFTER = (0.11e-9, 0.15e-9, 0.3e-9, 0.9e-9)
READ_MARGIN = 0.01e-9
SETTLE_STEPS = (2e-12, 1e-12)
DECISION_STEPS = (4e-12, 2e-12)
# Dynamic gmin stepping took about 700 iterations on every deck. Newton from zero failed on every
# deck after 100 iterations, so a deck without a start goes to source stepping at once, which takes
# about 90 iterations at tt and 350 at ss.
OPTIONS = ".options method=trap gminsteps=0 noopiter"
NEWTON_OPTIONS = ".options method=trap gminsteps=0"
SOURCE_STEPPING_FAILED = "source stepping failed"
SOURCE_STEPPING = "Starting source stepping"
PRESET_HOLD = 0.01
MISS_LIMIT = 0.1

# OPERATING POINTS
# A decision run starts Newton from the operating point of the chop state's last decision run, and
# Newton then takes about 10 iterations. The code and swap levels are set first at the controller
# pins, their driver inputs and the ladder's and comparator's complements: left at the old code,
# Newton failed from every neighbouring code tried. The average's nodes stay with the preset.
START = "start.txt"
VECTORS = "vectors.txt"
PRESET_NODES = ("xmon.average", "xmon.average_mid")

# VREF_MON STEPS
# Code steps of the ladder with the monitor idle, each window long enough for the slowest corner.
VREF_STEPS = ((0, 31), (31, 30), (30, 31), (31, 0), (0, 1))
VREF_WINDOW = 150e-9

# SELF-TEST
# The controller's AGREEMENT_SPAN. The bench fails when it does not clear the healthy spread's
# mean + 3 sigma over the seeds and skews.
SPREAD_LIMIT = 24
ENDS, XOR_INPUTS, WINDOW, AGREEMENT = 1, 2, 4, 8
# mon_chop under mon_test, in the controller's order: I, qp and qn on both XOR inputs
TEST_STATES = (0, 1, 3)


# CONTROLLER ARITHMETIC

def search_result(above):
    """Code where the corrected decision changes: the highest code above the threshold.

    above maps codes to corrected decisions (1 = average above vref_mon). A code c with above 1
    and c + 1 with above 0 gives c; above 1 at code 31 gives 31 and above 0 at code 0 gives 0,
    as the controller's search ends there. A decision that is not monotonic in the code fails.
    """
    if not above:
        raise BenchError("no decisions to search")
    codes = sorted(above)
    if codes[0] < 0 or codes[-1] >= CODES or any(value not in (0, 1) for value in above.values()):
        raise BenchError("decisions must be 0 or 1 at codes 0 to 31")
    ones = [code for code in codes if above[code]]
    zeros = [code for code in codes if not above[code]]
    if ones and zeros and max(ones) > min(zeros):
        raise BenchError(f"decision is not monotonic in the code: {above}")
    if ones and (max(ones) + 1 in above or max(ones) == CODES - 1):
        return max(ones)
    if zeros and min(zeros) == 0:
        return 0
    return None


def next_code(above, start):
    """Next code to try for one swap state: start first, then one code on until the change is bracketed."""
    if not above:
        return start
    if search_result(above) is not None:
        return None
    ones = [code for code in above if above[code]]
    return max(ones) + 1 if ones else min(above) - 1


def half_codes(first, second):
    """Chop state threshold in half codes from its two searches, as the controller keeps it."""
    for result in (first, second):
        if not 0 <= result < CODES:
            raise BenchError(f"search result {result} is outside 0 to 31")
    return first + second + 1


def contribution(half, chop1):
    """Q-inverted states read 180 - phi and are mirrored as 64 - h."""
    return MIDDLE - half if chop1 else half


def monitor_code(contributions):
    """MONITOR: the sum of the four contributions, halved and rounded up, saturating at 127."""
    if len(contributions) != len(STATES):
        raise BenchError("a reading needs four chop states")
    total = int(sum(contributions))
    if total < 0:
        raise BenchError("a negative sum of contributions")
    return min((total + 1) >> 1, SATURATION)


def reading_deg(monitor):
    return 90.0 + (monitor - MIDDLE) * STEP_DEG


def average_reading_deg(thresholds):
    """Reading from the four settled averages as fractional codes, without comparator or rounding."""
    if len(thresholds) != len(STATES):
        raise BenchError("a reading needs four chop states")
    mirrored = [MIDDLE - 2 * t if chop1 else 2 * t for t, (_, chop1) in zip(thresholds, STATES)]
    return reading_deg(sum(mirrored) / 2)


def chop_spread(contributions):
    """Span of the four mirrored chop thresholds, in half codes."""
    if len(contributions) != len(STATES):
        raise BenchError("a spread needs four chop states")
    return max(contributions) - min(contributions)


def spread_statistic(spreads):
    """Mean, sample sigma, mean + 3 sigma and largest of a set of chop spreads, in half codes."""
    try:
        values = np.asarray(spreads, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"chop spreads {spreads!r} are not numbers")
    if values.ndim != 1 or values.size < 2:
        raise BenchError("the spread statistic needs two spreads or more")
    if not np.all(np.isfinite(values)) or np.any(values < 0) or np.any(values != np.round(values)):
        raise BenchError("a chop spread is not a whole number of half codes at or above 0")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "mean_3sigma": mean + 3.0 * sigma, "max": float(np.max(values))}


def limit_margin(limit, statistic):
    """Half codes by which the agreement limit clears the healthy spread's mean + 3 sigma."""
    figure = statistic.get("mean_3sigma") if isinstance(statistic, dict) else None
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in (limit, figure)):
        raise BenchError("the limit's margin needs a finite limit and a finite mean + 3 sigma")
    return float(limit - figure)


def reading_faults(results, contributions, limit=SPREAD_LIMIT):
    """Window and agreement bits of the self-test from one reading's search results and thresholds."""
    if len(results) != 2 * len(STATES):
        raise BenchError("the self-test needs eight search results")
    code = 0
    if not all(1 <= result <= CODES - 2 for result in results):
        code |= WINDOW
    if chop_spread(contributions) > limit:
        code |= AGREEMENT
    return code


def controller_search(above):
    """The controller's five-step search from code 16: the highest code whose corrected decision is 1, else 0."""
    result, bit, code = 0, CODES // 2, CODES // 2
    while bit:
        decision = above(code)
        if decision not in (0, 1):
            raise BenchError(f"decision {decision!r} at code {code} is not 0 or 1")
        if decision:
            result = code
        bit >>= 1
        code = result | bit
    return result


# MEASUREMENT

def ideal_average(skew, chop1, vdd):
    """Settled average of a perfect XOR for an I-to-Q phase of 90 + skew."""
    phi = 90.0 + skew
    return (180.0 - phi if chop1 else phi) / 180.0 * vdd


def sensitivities(presets, runs):
    """XOR mean per volt of preset and the share of the preset that the average keeps at the first clock."""
    (p0, p1), (r0, r1) = presets, runs
    values = [p0, p1, r0["mean"], r1["mean"], r0["reached"], r1["reached"]]
    if not np.all(np.isfinite(values)) or p0 == p1:
        raise BenchError("the sensitivities need two distinct finite presets")
    xor = (r1["mean"] - r0["mean"]) / (p1 - p0)
    if not -0.5 < xor < 0.5:
        raise BenchError(f"XOR mean moves {xor:.3g} V/V with the preset, so it is no stiff source")
    return float(xor), float((r1["reached"] - r0["reached"]) / (p1 - p0))


def settled_average(preset, mean, sensitivity):
    """Fixed point of the XOR's mean against the average that loads it.

    The XOR's mean output m follows the average's level p through its output resistance,
    m = V + s (p - V), and the settled average V is the point where the two agree.
    """
    return (mean - sensitivity * preset) / (1.0 - sensitivity)


def decision_preset(preset, reached, target, gain):
    """Preset that brings the average to target at the first clock.

    A settling run from preset reached the level reached at that instant, and the level moves by
    gain volts a volt of preset, as two settling runs measured.
    """
    if not 0.5 < gain <= 1.0:
        raise BenchError(f"the average keeps {gain:.3g} of its preset at the first clock, not near all of it")
    return preset + (target - reached) / gain


def worst_skew(figures):
    """Skew and value of the largest figure."""
    if not figures:
        raise BenchError("no skews to choose from")
    if not all(np.isfinite(value) for value in figures.values()):
        raise BenchError("a skew's figure is not finite")
    skew = max(figures, key=lambda key: figures[key])
    return skew, figures[skew]


def gain_error_pct(applied, readings):
    """Slope of readings against applied phases less one, in percent, by least squares."""
    applied = np.asarray(applied, dtype=float)
    readings = np.asarray(readings, dtype=float)
    if applied.shape != readings.shape or applied.size < 2 or np.ptp(applied) <= 0:
        raise BenchError("the gain needs two or more distinct applied phases")
    slope = np.polyfit(applied, readings, 1)[0]
    return float((slope - 1.0) * 100.0)


def clock_misses(time, average, vref_mon, target, vdd, name="decision"):
    """The average's miss of its settled value and vref_mon's drift from its operating point at the clock, in codes.

    Either beyond MISS_LIMIT fails, as the decision was then not taken on settled inputs.
    """
    code = vdd / STRING_UNITS
    miss = (value_at(time, average, CLOCK) - target) / code
    drift = (value_at(time, vref_mon, CLOCK) - vref_mon[0]) / code
    if abs(miss) > MISS_LIMIT:
        raise BenchError(f"{name} reached the clock {miss:.3g} codes off the settled average")
    if abs(drift) > MISS_LIMIT:
        raise BenchError(f"vref_mon of {name} moved {drift:.3g} codes from its operating point by the clock")
    return miss, drift


def latched(outp, outn, out, vdd):
    """Decision once the StrongARM has resolved and mon_out holds it: 1 when outn has fallen, else None.

    mon_out at a logic level against the StrongARM counts as open, as the latch flips after it.
    """
    if not all(np.isfinite(level) for level in (outp, outn, out)):
        raise BenchError("comparator outputs are not finite")
    low, high = 0.2 * vdd, 0.8 * vdd
    if outn < low and outp > high and out > high:
        return 1
    if outp < low and outn > high and out < low:
        return 0
    return None


def self_test_code(ends, xor_inputs, results, contributions):
    """Fault code of the controller's self-test.

    ends maps (code, swap) to the corrected decision in chop state 0 at codes 0 and 31,
    xor_inputs maps (mon_chop, swap) to the corrected decision with mon_test = 1 at code 0 for
    each of TEST_STATES, results holds the reading's eight search results and contributions its
    four mirrored thresholds.
    """
    if set(ends) != {(0, 0), (0, 1), (31, 0), (31, 1)}:
        raise BenchError("the self-test needs both swap states at each end")
    if set(xor_inputs) != {(chop, swap) for chop in TEST_STATES for swap in (0, 1)}:
        raise BenchError(f"the self-test needs both swap states in each mon_test state {TEST_STATES}")
    if any(value not in (0, 1) for value in [*ends.values(), *xor_inputs.values()]):
        raise BenchError("a self-test decision is not 0 or 1")
    if len(results) != 2 * len(STATES) or len(contributions) != len(STATES):
        raise BenchError("the self-test needs eight search results and four thresholds")
    code = reading_faults(results, contributions)
    if not (ends[(0, 0)] == ends[(0, 1)] == 1 and ends[(31, 0)] == ends[(31, 1)] == 0):
        code |= ENDS
    if any(xor_inputs.values()):
        code |= XOR_INPUTS
    return code


# DECKS

def periodic_edge(rise, vdd):
    """Inverted 50% square at PERIOD whose tap rises at rise, already periodic from time 0."""
    rise = rise % PERIOD
    high, low = (vdd, 0) if rise < PERIOD / 2 else (0, vdd)
    delay = rise if rise < PERIOD / 2 else rise - PERIOD / 2
    return f"PULSE({high} {low} {delay:.6g} 15p 15p {PERIOD / 2 - 15e-12:.6g} {PERIOD:.6g})"


def tap_lines(vdd, skew, static=False):
    """I and Q taps at 4 GHz, each from a real edge through 50 ohm into an outbuf tap driver."""
    q_delay = (90.0 + skew) / 360.0 * PERIOD
    delays = {"ip": 0.0, "in": PERIOD / 2, "qp": q_delay, "qn": q_delay + PERIOD / 2}
    lines = [
        "* TAPS",
        ".subckt tap_driver a y vdd vss",
        "Nn y a vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}",
        "Np y a vdd vdd pmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}",
        ".ends tap_driver",
    ]
    for name, delay in delays.items():
        if static:
            source = f"DC {vdd if name.endswith('n') else 0}"
        else:
            source = periodic_edge(50e-12 + delay, vdd)
        lines += [
            f"Vs{name} s{name} 0 {source}",
            f"Rs{name} s{name} g{name} 50",
            f"Xd{name} g{name} {name} vdd 0 tap_driver",
            f"Cw_{name} {name} 0 {{1f*cap_scale*wire_scale}}",
        ]
    lines += [
        "* divider input stage on the I tap and its dummy on the Q tap, two 2-fin gates of each kind",
        "Ndiv_ipn div_i ip 0 0 nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}",
        "Ndiv_ipp div_i ip vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}",
        "Ndiv_qpn div_q qp 0 0 nmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}",
        "Ndiv_qpp div_q qp vdd vdd pmos_lvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}",
        "Cw_div_i div_i 0 {0.15f*cap_scale*wire_scale}",
        "Cw_div_q div_q 0 {0.15f*cap_scale*wire_scale}",
    ]
    return lines


def pin_lines(schedules, vdd):
    """Controller outputs, each from a 50 ohm source through a 2-fin inverter, as pll_ctrl drives them."""
    lines = []
    for name, points in schedules.items():
        lines += [
            f"Vsource_{name} source_{name} 0 {ladder.pwl(points, vdd)}",
            f"Rsource_{name} source_{name} drive_{name} 50",
            f"Nn_drive_{name} {name} drive_{name} 0 0 nmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}",
            f"Np_drive_{name} {name} drive_{name} vdd vdd pmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}",
            f"Cw_{name} {name} 0 {{1f*cap_scale*wire_scale}}",
        ]
    return lines


def monitor_schedules(chop0, chop1, test, swap=0, clocks=()):
    """mon_* schedules: enabled and static from the start, the clock rising at the given times."""
    clock = [(0.0, 0)]
    for rise in clocks:
        clock += [(rise, 1), (rise + CLOCK_HIGH, 0)]
    return {
        "mon_clk": clock,
        "mon_en": [(0.0, 1)],
        "mon_chop0": [(0.0, chop0)],
        "mon_chop1": [(0.0, chop1)],
        "mon_test": [(0.0, test)],
        "mon_swap": [(0.0, swap)],
    }


def ladder_lines(schedules, vdd):
    """The ladder at the controller's codes with forcing off, its bias and filter, and their loads."""
    return pin_lines(schedules, vdd) + [
        "xladder code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd 0 ladder",
        "xbias ibias ncomp vdd 0 bias",
        "xlpf vcp vtune vforce force vdd 0 lpf",
        "* pump reference diode on ibias, vco_bias input on vtune",
        "Nload_ibias ibias ibias vdd vdd pmos_lvt l=42n nfin=36 asej={junction_area(36)} adej={junction_area(36)} psej={junction_perimeter(36)} pdej={junction_perimeter(36)} delvtrand={dvt(36)}",
        "Nload_vtune vtune_load vtune 0 0 nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}",
        "Rload_vtune vdd vtune_load {100k*res_scale}",
        "cw_ncomp ncomp 0 {1f*cap_scale*wire_scale}",
        "cw_ibias ibias 0 {1f*cap_scale*wire_scale}",
        "cw_vforce vforce 0 {1f*cap_scale*wire_scale}",
        "cw_vcp vcp 0 {1f*cap_scale*wire_scale}",
        "cw_vtune vtune 0 {2f*cap_scale*wire_scale}",
    ]


def ladder_schedules(points):
    """Code pins from [(time, code)], forcing and both trim taps off."""
    schedules = {f"code{bit}": [(t, (code >> bit) & 1) for t, code in points] for bit in range(5)}
    schedules.update(tap0=[(0.0, 0)], tap1=[(0.0, 0)], force=[(0.0, 0)])
    return schedules


def circuit(vdd, skew, monitor_pins, ladder_pins=None, static_taps=False):
    """Taps, controller pins and the monitor, then the ladder or a resistor stand-in for vref_mon.

    Every deck of a seed instantiates the same devices in the same order ahead of the ladder, so
    that the monitor, its taps and its pins draw the same offsets with or without the ladder.
    """
    taps = tap_lines(vdd, skew, static_taps)
    lines = ["Vdd vdd 0 {vdd}", ".param mismatch=1"] + taps + ["* CONTROLLER PINS"]
    lines += pin_lines(monitor_pins, vdd)
    lines += [
        "* synchroniser input on mon_out",
        "Nload_out_n mon_out_b mon_out 0 0 nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}",
        "Nload_out_p mon_out_b mon_out vdd vdd pmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}",
        "Cw_mon_out_b mon_out_b 0 {0.15f*cap_scale*wire_scale}",
        "Cw_mon_out mon_out 0 {1f*cap_scale*wire_scale}",
        "Cw_vref_mon vref_mon 0 {1f*cap_scale*wire_scale}",
        "* MONITOR",
        "Xmon ip in qp qn vref_mon mon_en mon_chop0 mon_chop1 mon_test mon_swap mon_clk mon_out vdd 0 monitor",
    ]
    if ladder_pins is None:
        middle = WINDOW_START + 16
        lines += [
            "* VREF_MON STAND-IN",
            f"Rref_top vdd vref_mon {(STRING_UNITS - middle) * 250}",
            f"Rref_bottom vref_mon 0 {middle * 250}",
        ]
    else:
        lines += ["* LADDER"] + ladder_lines(ladder_pins, vdd)
    return "\n".join(lines)


# OPERATING POINT STARTS

def node_names(text):
    """Node voltages that ngspice's display lists, without device-internal nodes and branch currents."""
    names = [match.group(1) for match in re.finditer(r"^\s*(\S+)\s*:\s*voltage,", text, re.MULTILINE)]
    names = [name for name in names if "#" not in name]
    if not names:
        raise BenchError("the vector list names no node voltages")
    return names


def start_values(text, names):
    """Node voltages at the first time point from lines 'v(node)[0] = value'."""
    found = dict(re.findall(rf"^\s*v\((\S+?)\)\[0\]\s*=\s*({spice.NUMBER})\s*$", text, re.MULTILINE))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no start value for {len(missing)} nodes, {missing[0]} first")
    values = {name: float(found[name]) for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise BenchError("a start value is not finite")
    return values


def logic_levels(pins, vdd):
    """Levels at time 0 of each controller pin, its driver input and source, and the complements inside.

    pins holds the schedules of monitor_schedules and ladder_schedules; the sources are inverted
    because each pin comes through an inverter.
    """
    levels = {}
    for name, points in pins.items():
        level = points[0][1]
        if level not in (0, 1):
            raise BenchError(f"pin {name} starts at {level}, not 0 or 1")
        levels[name] = vdd * level
        levels[f"drive_{name}"] = levels[f"source_{name}"] = vdd * (1 - level)
    for bit in range(5):
        levels[f"xladder.code{bit}b"] = vdd - levels[f"code{bit}"]
    levels["xmon.xcmp.swap_b"] = vdd - levels["mon_swap"]
    return levels


def nodeset(start, levels):
    """.nodeset from a neighbouring operating point with the logic levels of this deck."""
    values = dict(start)
    unknown = [name for name in levels if name not in values]
    if unknown:
        raise BenchError(f"the start holds no node {unknown[0]}")
    values.update(levels)
    pairs = [f"v({name})={value:.10g}" for name, value in values.items() if name not in PRESET_NODES]
    return "\n".join([".nodeset " + pairs[0]] + [f"+ {pair}" for pair in pairs[1:]])


# RUNS

class Sample:
    """One mismatch seed at one skew on one monitor netlist."""

    def __init__(self, run, seed, skew, folder, level="monitor", sensitivity=(0.0, 1.0), nodes=None,
                 controller=False):
        self.run = run
        self.controller = controller
        self.vdd = run["vdd"]
        self.seed = seed
        self.skew = skew
        self.folder = Path(folder)
        self.level = level
        self.xor_sensitivity, self.kept = sensitivity
        self.offsets = {0: 0.0, 1: 0.0}
        self.settle_ladder = spice.StepLadder(SETTLE_STEPS)
        self.decision_ladder = spice.StepLadder(DECISION_STEPS)
        self.nodes = nodes
        self.starts = {}
        self.stepped = 0
        self.read_level = 0

    def deck(self, title, body):
        text = spice.deck_text(title, body, self.run, levels=(self.level,))
        return seeded(text, self.seed)

    def simulate(self, name, body, probes, steps, preset, control=""):
        """Run one deck on a step ladder and return its waveforms, the average held at preset at the start."""
        waves = "waves.dat"
        probes = list(dict.fromkeys(probes + ["xmon.average"]))

        def attempt(step):
            text = self.deck(f"monitor {name}", body.replace("STEP", f"{step:.4g}") + f"""
.control
run
wrdata {waves} {" ".join(f"v({probe})" for probe in probes)}
{control}
.endc
""")
            # A failed source stepping either stops the run or leaves an operating point without
            # the preset that ngspice runs on from, so the deck runs again with gmin stepping.
            folder = self.folder / name
            try:
                output = spice.run_deck(name, text, folder)
            except BenchError:
                log = folder / f"{name}.log"
                if not (log.is_file() and SOURCE_STEPPING_FAILED in log.read_text()):
                    raise
                output = SOURCE_STEPPING_FAILED
            if SOURCE_STEPPING_FAILED in output:
                text = re.sub(r"^(\.options method=\w+).*$", r"\1", text, flags=re.MULTILINE)
                output = spice.run_deck(name, text, folder)
            return output

        output = steps.run(name, self.folder / name, attempt)
        time, waves = spice.read_wrdata(self.folder / name / waves, probes)
        if abs(waves["xmon.average"][0] - preset) > PRESET_HOLD * self.vdd / STRING_UNITS:
            raise BenchError(f"{name} started with the average at {waves['xmon.average'][0]:.4g} V, not at its preset")
        return time, waves, output

    def settle(self, chop0, chop1, test, preset, tag):
        """XOR mean over one period, the average at the first clock and the applied phase."""
        name = f"settle_{tag}"
        body = circuit(self.vdd, self.skew, monitor_schedules(chop0, chop1, test)) + f"""
.ic v(xmon.average_mid)={preset:.7g} v(xmon.average)={preset:.7g}
{OPTIONS}
.tran 1p {SETTLE_STOP:.6g} 0 STEP
"""
        probes = ["ip", "in", "qp", "qn", "xmon.xor_out", "xmon.average"]
        time, waves, _ = self.simulate(name, body, probes, self.settle_ladder, preset)
        keep = time >= PHASE_FROM
        phase = monitor_dc.applied_phase(time[keep], waves["ip"][keep], waves["in"][keep], waves["qp"][keep],
                                         waves["qn"][keep], PERIOD)
        return {
            "preset": preset,
            "mean": window_mean(time, waves["xmon.xor_out"], *XOR_WINDOW),
            "reached": value_at(time, waves["xmon.average"], CLOCK),
            "phase": phase,
        }

    def decide(self, chop0, chop1, test, code, swap, preset, target, tag):
        """Corrected decision at one code in one swap state, and the misses of both inputs at the clock in codes."""
        name = f"decide_{tag}_code{code}_swap{swap}"
        pins = monitor_schedules(chop0, chop1, test, swap, clocks=(CLOCK,))
        ladder_pins = ladder_schedules([(0.0, code)])
        state = (chop0, chop1, test)
        if self.nodes is None:
            raise BenchError("decision runs need the deck's node names")
        start = self.starts.get(state)
        if start is None:
            options = OPTIONS
        else:
            options = nodeset(start, logic_levels({**pins, **ladder_pins}, self.vdd)) + "\n" + NEWTON_OPTIONS
        control = "print " + " ".join(f"v({node})[0]" for node in self.nodes) + f" > {START}"
        probes = ["mon_out", "xmon.average", "vref_mon", "xmon.xcmp.outp", "xmon.xcmp.outn"]
        for level in range(self.read_level, len(READ_AFTER)):
            read = CLOCK + READ_AFTER[level]
            body = circuit(self.vdd, self.skew, pins, ladder_pins) + f"""
.ic v(xmon.average_mid)={preset:.7g} v(xmon.average)={preset:.7g}
{options}
.tran 1p {read + READ_MARGIN:.6g} 0 STEP
"""
            time, waves, output = self.simulate(name, body, probes, self.decision_ladder, preset, control)
            self.stepped += SOURCE_STEPPING in output
            outputs = [value_at(time, waves[probe], read) for probe in ("xmon.xcmp.outp", "xmon.xcmp.outn", "mon_out")]
            decision = latched(*outputs, self.vdd)
            if decision is not None:
                self.read_level = min(level, len(READ_AFTER) - 2)
                break
        else:
            raise BenchError(f"{name}: the comparator had not decided {READ_AFTER[-1] * 1e9:.3g} ns after the clock")
        miss, drift = clock_misses(time, waves["xmon.average"], waves["vref_mon"], target, self.vdd, name)
        path = self.folder / name / START
        if not path.is_file():
            raise BenchError(f"{name} wrote no start values")
        self.starts[state] = start_values(path.read_text(), self.nodes)
        return decision ^ swap, miss, drift

    def settled(self, chop0, chop1, test, guess):
        tag = f"state{chop0 + 2 * chop1}" + ("_test" if test else "")
        first = self.settle(chop0, chop1, test, guess, tag)
        average = settled_average(guess, first["mean"], self.xor_sensitivity)
        preset = decision_preset(guess, first["reached"], average, self.kept)
        return tag, first, average, preset

    def chop_state(self, chop0, chop1, test=0, guess=None):
        """Settled average, applied phase and both searches of one chop state."""
        if guess is None:
            guess = ideal_average(self.skew, chop1, self.vdd)
        tag, first, average, preset = self.settled(chop0, chop1, test, guess)
        threshold = average / self.vdd * STRING_UNITS - WINDOW_START
        above = {0: {}, 1: {}}
        misses, drifts, results = [], [], []

        def decided(code, swap):
            above[swap][code], miss, drift = self.decide(chop0, chop1, test, code, swap, preset, average, tag)
            misses.append(abs(miss))
            drifts.append(abs(drift))
            return above[swap][code]

        for swap in (0, 1):
            # A faulted monitor can put the change anywhere or nowhere, so its search takes the
            # controller's five steps rather than stepping one code at a time.
            if self.controller:
                results.append(controller_search(lambda code: decided(code, swap)))
                continue
            # Each swap state starts where the last chop state put the comparator's offset.
            start = int(np.clip(np.floor(threshold + self.offsets[swap]), 0, CODES - 1))
            while (code := next_code(above[swap], start)) is not None:
                decided(code, swap)
            results.append(search_result(above[swap]))
            if 0 < results[-1] < CODES - 1:
                self.offsets[swap] = results[-1] + 0.5 - threshold
        return {
            "average": average,
            "preset": preset,
            "threshold": threshold,
            "phase": first["phase"],
            "results": results,
            "miss": max(misses),
            "drift": max(drifts),
            "decisions": len(misses),
        }

    def reading(self):
        states = [self.chop_state(chop0, chop1) for chop0, chop1 in STATES]
        contributions = [contribution(half_codes(*state["results"]), chop1)
                         for state, (_, chop1) in zip(states, STATES)]
        monitor = monitor_code(contributions)
        return {
            "states": states,
            "contributions": contributions,
            "monitor": monitor,
            "reading": reading_deg(monitor),
            "average": average_reading_deg([state["threshold"] for state in states]),
            "applied": float(np.mean([state["phase"] for state in states])),
            "results": [result for state in states for result in state["results"]],
        }

    def ends_and_inputs(self, state0):
        """Corrected decisions at codes 0 and 31 in chop state 0, and at code 0 in each mon_test state."""
        ends = {(code, swap): self.decide(0, 0, 0, code, swap, state0["preset"], state0["average"], "state0")[0]
                for code in (0, CODES - 1) for swap in (0, 1)}
        inputs = {}
        for chop in TEST_STATES:
            chop0, chop1 = chop & 1, chop >> 1
            tag, _, average, preset = self.settled(chop0, chop1, 1, 0.0)
            for swap in (0, 1):
                inputs[(chop, swap)] = self.decide(chop0, chop1, 1, 0, swap, preset, average, tag)[0]
        return ends, inputs


def vref_steps(run, folder):
    """vref_mon after each code step, with the monitor idle on static taps."""
    points = [(0.0, VREF_STEPS[0][0])]
    starts = []
    for k, (_, target) in enumerate(VREF_STEPS):
        start = 1e-9 + k * VREF_WINDOW
        points.append((start, target))
        starts.append(start)
    stop = starts[-1] + VREF_WINDOW
    body = circuit(run["vdd"], 0, monitor_schedules(0, 0, 0), ladder_schedules(points), static_taps=True) + f"""
.options method=trap
.control
tran 10p {stop:.6g} 0 50p
wrdata vref.dat v(vref_mon)
.endc
"""
    text = seeded(spice.deck_text("monitor vref_mon steps", body, run, levels=("monitor",)), SELF_TEST_SEED)
    spice.run_deck("vref_steps", text, folder)
    time, waves = spice.read_wrdata(Path(folder) / "vref.dat", ["vref_mon"])
    tolerance = SETTLE_TOLERANCE * run["vdd"] / STRING_UNITS
    return [ladder.settling_time(time, waves["vref_mon"], start, start + VREF_WINDOW - 1e-9, tolerance)
            for start in starts]


def decision_nodes(run, folder):
    """Node names of a decision deck, from an operating point at seed 1, skew 0 and code 16."""
    pins = monitor_schedules(0, 0, 0, 0, clocks=(CLOCK,))
    body = circuit(run["vdd"], 0, pins, ladder_schedules([(0.0, CODES // 2)])) + f"""
{OPTIONS}
.control
op
display > {VECTORS}
.endc
"""
    text = seeded(spice.deck_text("monitor decision nodes", body, run, levels=("monitor",)), SELF_TEST_SEED)
    spice.run_deck("nodes", text, folder)
    path = Path(folder) / VECTORS
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return node_names(path.read_text())


# FAULTS
# Each fault goes into a copy of the monitor level in the bench's own folder, and a broken cell
# into a renamed copy of its schematic there, so that no product netlist carries a fault switch.
# A fault that does not find its instance or device fails the bench.
XOR_INSTANCE = "Xxor port_a port_b mon_en xor_out vdd vss iq_xor"
FAULTS = {
    # XOR's port_a tied to vss: the XOR passes port_b, also under mon_test
    "stuck": {"instance": (XOR_INSTANCE, XOR_INSTANCE.replace("port_a", "vss", 1))},
    # comparator stuck at 1: the input device on gate_p held on, so x always discharges first
    "comparator_stuck": {"cell": ("mon_comparator", {"Nin1": "vdd"})},
    # the switch from qp to port_a stuck open: both devices of its transmission gate held off
    "switch_open": {"cell": ("mon_chop", {"Nsa_qp_n": "vss", "Nsa_qp_p": "vdd"})},
}


def replaced_once(text, old, new):
    if text.count(old) != 1:
        raise BenchError(f"'{old}' is in the netlist {text.count(old)} times, not once")
    return text.replace(old, new)


def subcircuit(text, name):
    """The .subckt to .ends block of one cell."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError(f"no subcircuit {name}")
    return match.group(0)


def with_gates(text, gates):
    """A cell's text with the gate of each named device moved to another net."""
    for device, net in gates.items():
        text, count = re.subn(rf"^({re.escape(device)}\s+\S+\s+)\S+(?=\s)", rf"\g<1>{net}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"device {device} is in the cell {count} times, not once")
    return text


def faulted_level(folder, fault):
    """A copy of the monitor level with one fault, and its path without the suffix, as a level."""
    text = (spice.SPICE / "monitor.sp").read_text()
    recipe = FAULTS[fault]
    if "instance" in recipe:
        text = replaced_once(text, *recipe["instance"])
    else:
        cell, gates = recipe["cell"]
        broken = f"{cell}_{fault}"
        copy = with_gates(subcircuit((spice.SPICE / f"{cell}.sp").read_text(), cell), gates)
        copy = re.sub(rf"^(\.subckt|\.ends)\s+{cell}\b", rf"\1 {broken}", copy, flags=re.MULTILINE)
        lines = [line for line in text.splitlines() if line.split()[-1:] == [cell]]
        if len(lines) != 1:
            raise BenchError(f"the monitor level has {len(lines)} instances of {cell}, not one")
        text = replaced_once(text, lines[0], lines[0][:-len(cell)] + broken) + "\n" + copy + "\n"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"monitor_{fault}.sp"
    path.write_text(text)
    return str(path.with_suffix(""))


# BENCH

def sensitivity_of(run, folder):
    sample = Sample(run, SEEDS[0], 0, folder)
    centre = ideal_average(0, 0, run["vdd"])
    presets = (centre - PRESET_STEP_V / 2, centre + PRESET_STEP_V / 2)
    runs = [sample.settle(0, 0, 0, preset, f"preset{k}") for k, preset in enumerate(presets)]
    return sensitivities(presets, runs)


def label_of(skew):
    return f"{skew:+d}".replace("+", "p").replace("-", "m").replace("p0", "0")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="the first few seeds only, while designing")
    parser.add_argument("--skews", type=int, nargs="+", default=list(SKEWS), help="other skews, while designing")
    arguments = parser.parse_args()
    seeds = SEEDS[:arguments.seeds]
    skews = tuple(arguments.skews)
    started = clock.time()
    run = spice.corner()
    vdd = run["vdd"]
    root = run["dir"] / "monitor"
    if root.exists():
        shutil.rmtree(root)
    figures = {}

    # PRESETS
    sensitivity = sensitivity_of(run, root / "sensitivity")
    figures["xor_preset_sensitivity"] = sensitivity[0]
    figures["preset_kept_at_clock"] = sensitivity[1]

    nodes = decision_nodes(run, root / "nodes")

    # READINGS
    cases = [(seed, skew) for seed in seeds for skew in skews]
    samples = {}

    def read(case, levels=(0, 0)):
        seed, skew = case
        folder = root / f"seed{seed}_skew{label_of(skew)}"
        samples[case] = Sample(run, seed, skew, folder, sensitivity=sensitivity, nodes=nodes)
        samples[case].decision_ladder.level, samples[case].read_level = levels
        return samples[case].reading()

    # The first reading runs alone, and every other one starts its decision runs at the step and
    # read time where the first one ended: at ff the first decision run of nearly every reading
    # stalled at 4 ps, and at ss nearly every decision is still open 0.11 ns after the clock.
    readings = {cases[0]: read(cases[0])}
    levels = (samples[cases[0]].decision_ladder.level, samples[cases[0]].read_level)
    with ThreadPoolExecutor(THREADS) as pool:
        readings.update(zip(cases[1:], pool.map(lambda case: read(case, levels), cases[1:])))
    for (seed, skew), result in readings.items():
        print(f"seed {seed:2d} skew {skew:+3d}: applied {result['applied']:.3f}, reading {result['reading']:.4f}, "
              f"from the averages {result['average']:.3f}, results {result['results']}", file=sys.stderr)

    per_skew = {}
    for skew in skews:
        label = label_of(skew)
        errors = [readings[(seed, skew)]["reading"] - readings[(seed, skew)]["applied"] for seed in seeds]
        averages = [readings[(seed, skew)]["average"] - readings[(seed, skew)]["applied"] for seed in seeds]
        statistic = measure.mean_three_sigma(errors)
        per_skew[skew] = statistic["figure"]
        figures[f"error_deg_{label}"] = statistic["figure"]
        figures[f"error_mean_deg_{label}"] = statistic["mean"]
        figures[f"error_sigma_deg_{label}"] = statistic["sigma"]
        figures[f"average_error_deg_{label}"] = measure.mean_three_sigma(averages)["figure"]
    worst, value = worst_skew(per_skew)
    figures["error_deg"] = value
    figures["error_worst_skew_deg"] = worst
    figures["seeds"] = len(seeds)

    # XOR DUTY GAIN
    # Each chop state's settled average against the applied phase over the skews, mean over seeds.
    gains = []
    for seed in seeds:
        applied = [readings[(seed, skew)]["applied"] for skew in skews]
        for k, (_, chop1) in enumerate(STATES):
            duty = [readings[(seed, skew)]["states"][k]["average"] / vdd * 180.0 for skew in skews]
            gains.append(gain_error_pct(applied, [180.0 - d for d in duty] if chop1 else duty))
    figures["xor_gain_error_pct"] = float(np.mean(gains))
    states = [state for result in readings.values() for state in result["states"]]
    figures["clock_miss_codes"] = max(state["miss"] for state in states)
    figures["vref_clock_drift_codes"] = max(state["drift"] for state in states)
    figures["decision_runs"] = sum(state["decisions"] for state in states)
    figures["decision_runs_source_stepped"] = sum(sample.stepped for sample in samples.values())

    # VREF_MON SETTLING
    settling = vref_steps(run, root / "vref")
    for (first, target), time in zip(VREF_STEPS, settling):
        figures[f"vref_settling_ns_{first}_to_{target}"] = time * 1e9
    figures["vref_settling_ns"] = max(settling) * 1e9
    figures["vref_wait_ns"] = REFERENCE_CYCLES / REFERENCE_HIGHEST * 1e9
    figures["cpu_minutes_row"] = spice.cpu_minutes(clock.process_time())

    # CHOP SPREAD
    # The spreads of every reading, seeds and skews together, set the self-test's agreement limit.
    statistic = spread_statistic([chop_spread(r["contributions"]) for r in readings.values()])
    for key in ("mean", "sigma", "mean_3sigma"):
        figures[f"chop_spread_{key}_half_codes"] = statistic[key]
    figures["chop_spread_half_codes"] = statistic["max"]
    figures["self_test_spread_limit_half_codes"] = SPREAD_LIMIT
    margin = limit_margin(SPREAD_LIMIT, statistic)
    figures["self_test_limit_margin_half_codes"] = margin
    # Window and agreement, judged on every healthy reading
    misses = {case: reading_faults(r["results"], r["contributions"]) for case, r in readings.items()}
    for (seed, skew), code in misses.items():
        if code:
            result = readings[(seed, skew)]
            print(f"self-test miss: seed {seed} skew {skew:+d}, code {code}, thresholds {result['contributions']}, "
                  f"results {result['results']}", file=sys.stderr)
    figures["self_test_healthy_readings_failed"] = sum(1 for code in misses.values() if code)

    # SELF-TEST
    # The healthy monitor at seed 1 over three skews, then each fault in one reading at one skew.
    runs = [("healthy", "monitor", SELF_TEST_SKEWS)] + [(fault, faulted_level(root / "faults", fault), (FAULT_SKEW,))
                                                        for fault in FAULTS]
    for kind, level, test_skews in runs:
        code = 0
        for skew in test_skews:
            folder = root / f"self_test_{kind}" / f"skew{label_of(skew)}"
            sample = Sample(run, SELF_TEST_SEED, skew, folder, level, sensitivity, nodes, kind != "healthy")
            sample.decision_ladder.level, sample.read_level = levels
            known = kind == "healthy" and (SELF_TEST_SEED, skew) in readings
            result = readings[(SELF_TEST_SEED, skew)] if known else sample.reading()
            ends, inputs = sample.ends_and_inputs(result["states"][0])
            found = self_test_code(ends, inputs, result["results"], result["contributions"])
            code |= found
            print(f"self-test {kind} skew {skew:+d}: code {found}, ends {ends}, inputs {inputs}, "
                  f"thresholds {result['contributions']}, results {result['results']}", file=sys.stderr)
        figures[f"self_test_{kind}_code"] = code
        if kind == "healthy":
            figures["self_test_healthy_pass"] = int(code == 0)
        else:
            figures[f"self_test_{kind}_caught"] = int(code != 0)
    figures["self_test_stuck_pass"] = int(figures["self_test_stuck_code"] == 0)

    figures["cpu_minutes"] = spice.cpu_minutes(clock.process_time())
    figures["wall_minutes"] = (clock.time() - started) / 60
    spice.report(figures)
    if margin <= 0:
        raise BenchError(f"the self-test's limit of {SPREAD_LIMIT} half codes does not clear the healthy chop "
                         f"spread's mean + 3 sigma of {statistic['mean_3sigma']:.2f} half codes")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
