import json
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import calibration  # noqa: E402
import divider  # noqa: E402
import lock_delay  # noqa: E402
import loop_noise  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import oscillator_noise  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
import zdomain  # noqa: E402
from plant import Curve, FitError, check_fit  # noqa: E402
from spice import BenchError  # noqa: E402

# Lock frequencies and their references, as the bandwidth rows name them. The gain ratio is
# Icp R1 Kvco at a lock point against 40 uA x R1 x 3.56 GHz/V with R1 unscaled.
TARGETS = ((3.5e9, 218.75e6), (4.0e9, 250e6), (4.5e9, 281.25e6))
OUTPUT_RANGE = (3.5e9, 4.5e9)
DESIGN_ICP = 40e-6
DESIGN_KVCO = 3.56e9
LOCK_FREF = 250e6
FIT_BANDS = (15, 10, 5, 0)
# Rounds of measuring the bands that calibration lands on over the partly measured table
MEASURE_ROUNDS = 3
SWEEP_POINTS = 9
WINDOW_SHRINK = 0.55
DIVIDER_INPUT = 1.5e9
# Wire loads of the loop nets that the filter cell does not carry
VTUNE_WIRE = 2e-15
VCP_WIRE = 1e-15
FORCE_PROBE = 20e-6
FORCE_STEP_AT = 2e-9
FORCE_STOP = 80e-9
LOGIC = spice.ROOT / "benches" / "logic.py"
# Independent simulations run side by side, one single-threaded ngspice each.
WORKERS = 3
FLICKER_FACTOR = loop_noise.FLICKER_FACTOR
PHASE_NOISE_TARGET = 4.0e9
PHASE_NOISE_OFFSET = 1e6
SOURCES = ("ring", "bias", "pump", "filter", "reference")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# POINTS

def vtune_points(vdd):
    """Window edges, the trim taps, mid-window and the two points halfway to it."""
    return [0.2, vdd / 3, 5 * vdd / 12, vdd / 2, 7 * vdd / 12, 2 * vdd / 3, vdd - 0.2]


def pump_points(vdd):
    """vcp levels from rail to rail, dense where the pump leaves compliance."""
    return [0.0, 0.05, 0.1, 0.15, 0.2, vdd / 3, vdd / 2, 2 * vdd / 3, vdd - 0.2, vdd - 0.15, vdd - 0.1, vdd - 0.05, vdd]


# OSCILLATOR

def band_fit(measured, vtunes):
    """Rows for all 16 bands, with 1/f linear in the switched capacitance at each vtune.

    A band bit of 0 switches its capacitor in, so band b carries 15 - b units.
    """
    bands = sorted(measured)
    if len(bands) < 2:
        raise BenchError("the band fit needs two measured bands or more")
    units = np.array([15 - band for band in bands], dtype=float)
    table = np.empty((16, len(vtunes)))
    for j in range(len(vtunes)):
        inverse = np.array([1 / measured[band][j] for band in bands])
        slope, offset = np.polyfit(units, inverse, 1)
        table[:, j] = 1 / (offset + slope * (15 - np.arange(16)))
    if np.any(~np.isfinite(table)) or np.any(table <= 0):
        raise BenchError("the band fit gives a non-positive frequency")
    return table


def fit_errors(fitted, measured, vtunes, vdd):
    """Worst frequency error of a fitted row over the points, and its tap secant's error, in %."""
    fitted = np.asarray(fitted, dtype=float)
    measured = np.asarray(measured, dtype=float)
    low = vtunes.index(vdd / 3)
    high = vtunes.index(2 * vdd / 3)
    frequency = float(np.max(np.abs(fitted / measured - 1)) * 100)
    secant_fit = fitted[high] - fitted[low]
    secant = measured[high] - measured[low]
    return frequency, float((secant_fit / secant - 1) * 100)


LADDER = spice.StepLadder(vco.STEPS)


def measure_bands(run, bands, vtunes, folder, expected=None):
    """Frequencies of each band at vtunes, fastest band first.

    Each window spans a few periods of the band's expected lowest frequency, or of the band
    measured before it shrunk by WINDOW_SHRINK.
    """
    results = {}
    hint = None
    for band in sorted(bands, reverse=True):
        if expected is not None:
            hint = 0.8 * min(expected[band])
        window = vco.window_for(hint) if hint else vco.WINDOW
        points = LADDER.run(f"band{band:02d}", folder,
                            lambda step: vco.measure_band(run, band, vtunes, folder, window, step))
        results[band] = [point["frequency"] for point in points]
        if np.any(np.diff(results[band]) <= 0):
            raise BenchError(f"band {band} does not rise with vtune: {results[band]}")
        hint = WINDOW_SHRINK * min(results[band])
        print(f"band {band:2d}: " + " ".join(f"{f / 1e9:7.4f}" for f in results[band]) + " GHz", file=sys.stderr)
    return results


# PUMP

def pump_deck(run, codes, levels):
    """Up and down currents of the pump at each trim code with vcp held at each level."""
    cases = []
    for code in codes:
        cases += [(f"up{code}", "high 0 0 high", code), (f"dn{code}", "0 high high 0", code)]
    body = ["vsupply vdd 0 {vdd}", "vcontrol high 0 {vdd}", "vhold vcp 0 {vdd/2}"]
    for name, steering, code in cases:
        body += [
            f"xbias_{name} ibias_{name} ncomp_{name} vdd 0 bias",
            f"xcp_{name} {steering} {pump.trim_levels(code)} high ibias_{name} ncomp_{name} vcp_{name} vdd 0 cp",
            f"vsense_{name} vcp_{name} vcp 0",
        ]
    control = [".control"]
    for point, level in enumerate(levels):
        control += [f"alter vhold dc = {level:.6f}", "destroy all", "op"]
        for name, _, _ in cases:
            control += [f"let {name}_p{point} = i(vsense_{name})", f"print {name}_p{point}"]
    control.append(".endc")
    names = [f"{name}_p{point}" for name, _, _ in cases for point in range(len(levels))]
    return "\n".join(body + control), names


def pump_tables(run, codes, folder):
    levels = pump_points(run["vdd"])
    body, names = pump_deck(run, codes, levels)
    output = spice.run_deck("pump", spice.deck_text("* pump currents against vcp", body, run), folder)
    values = spice.measures(output, names)
    # vsense carries current from the pump into vcp; a reverse current at a rail reads as none.
    up = [[max(values[f"up{code}_p{k}"], 0.0) for k in range(len(levels))] for code in codes]
    down = [[max(-values[f"dn{code}_p{k}"], 0.0) for k in range(len(levels))] for code in codes]
    return levels, up, down


def pump_jobs(pool, run, codes, folder, parts=WORKERS):
    """pump_tables over runs of neighbouring codes side by side.

    Every instance has its own bias, so the parts share nothing.
    """
    groups = [[int(code) for code in group] for group in np.array_split(codes, min(parts, len(codes)))]
    return [pool.submit(pump_tables, run, group, Path(folder) / f"part{k}") for k, group in enumerate(groups) if group]


def merged_pump_tables(jobs):
    """The parts' tables joined in code order; every part must sweep the same vcp levels."""
    levels, up, down = None, [], []
    for job in jobs:
        part_levels, part_up, part_down = job.result()
        if levels is not None and list(part_levels) != list(levels):
            raise BenchError("the pump table parts sweep different vcp levels")
        levels = part_levels
        up += part_up
        down += part_down
    return levels, up, down


# DETECTOR, DIVIDER, FORCING

def reset_pulse(run):
    """Both-on time of the PFD with the edges together, from the pump bench's detector run."""
    values = pump.run_transient(run, "reset", 1 / LOCK_FREF, 0.0)
    width = min(values["up_fall"], values["dn_fall"]) - max(values["up_rise"], values["dn_rise"])
    if not 0 < width < 1e-9:
        raise BenchError(f"PFD reset pulse of {width * 1e12:.3g} ps")
    return width


def divider_delay(run):
    """i_tap rising edge to fb_clk rising edge, the mean over the run's output edges."""
    name = "divider_delay"
    divider.count_run(run, name, DIVIDER_INPUT, 1, 1)
    time_axis, wave = spice.read_wrdata(run["dir"] / name / "divider.dat", ["i_tap", "fb_clk", "i_gate", "q_gate", "q_tap"])
    level = run["vdd"] / 2
    inputs = measure.crossings(time_axis, wave["i_tap"], level, "rise")
    outputs = measure.crossings(time_axis, wave["fb_clk"], level, "rise")
    outputs = outputs[outputs > inputs[divider.DIVIDE]] if inputs.size > divider.DIVIDE else outputs[:0]
    if outputs.size == 0:
        raise BenchError("no fb_clk edge after the divider settled")
    delays = []
    for edge in outputs:
        before = inputs[inputs < edge]
        if before.size == 0:
            raise BenchError("fb_clk edge with no input edge before it")
        delays.append(edge - before[-1])
    delay = float(np.mean(delays))
    if not 0 < delay < 0.9 / DIVIDER_INPUT:
        raise BenchError(f"divider delay of {delay * 1e12:.3g} ps is ambiguous at {DIVIDER_INPUT / 1e9:g} GHz")
    return delay


def forcing_circuit(force_level):
    return f"""
vsupply vdd 0 {{vdd}}
vcode4 code4 0 {{vdd}}
vcode_low code_low 0 0
vforce_on force 0 {{vdd}}
vtap1 tap1 0 0
vtap0 tap0 0 {force_level}
xbias ibias ncomp vdd 0 bias
xladder code_low code_low code_low code_low code4 tap0 tap1 force ncomp vref_mon vforce vdd 0 ladder
xlpf vcp vtune vforce force vdd 0 lpf
cw_vforce vforce 0 {{1f*cap_scale*wire_scale}}
cw_vcp vcp 0 {{1f*cap_scale*wire_scale}}
cw_vtune vtune 0 {{2f*cap_scale*wire_scale}}
cw_ncomp ncomp 0 {{1f*cap_scale*wire_scale}}
"""


def forcing_resistances(run, folder, parts):
    """Force path resistance from a current drawn at vcp, and the shunt across R1 from a tap step.

    The shunt is what makes the top of C1 follow a tap step at the measured rate, with the
    force path in series: tau = (force + shunt) C1.
    """
    vdd = run["vdd"]
    body = forcing_circuit(0) + f"""
itest vcp 0 dc 0
.control
op
let vcp_open = v(vcp)
print vcp_open
alter itest dc = {FORCE_PROBE:.6e}
op
let vcp_loaded = v(vcp)
print vcp_loaded
.endc
"""
    output = spice.run_deck("force_dc", spice.deck_text("* force path resistance", body, run), folder)
    values = spice.measures(output, ["vcp_open", "vcp_loaded"])
    force = (values["vcp_open"] - values["vcp_loaded"]) / FORCE_PROBE
    if not 1 < force < 5e3:
        raise BenchError(f"force path of {force:.3g} ohm")

    step = f"pwl(0 0 {FORCE_STEP_AT:.4e} 0 {FORCE_STEP_AT + 20e-12:.4e} {vdd})"
    body = forcing_circuit(step) + f"""
.ic v(vcp)={vdd / 2:.4f} v(xlpf.c1top)={vdd / 2:.4f} v(vtune)={vdd / 2:.4f}
.options method=trap
.tran 10p {FORCE_STOP:.4e}
.control
run
wrdata force_step.dat v(xlpf.c1top) v(vcp)
.endc
"""
    spice.run_deck("force_step", spice.deck_text("* force step", body, run), folder)
    time_axis, wave = spice.read_wrdata(folder / "force_step.dat", ["c1top", "vcp"])
    top = wave["c1top"]
    before = top[time_axis < FORCE_STEP_AT][-1]
    after = top[-1]
    if abs(after - before) < 0.1 * vdd:
        raise BenchError("the tap step did not move the top of C1")
    share = (top - before) / (after - before)
    crossing = measure.crossings(time_axis, share, 1 - np.exp(-1), "rise")
    crossing = crossing[crossing > FORCE_STEP_AT]
    if crossing.size == 0:
        raise BenchError("the top of C1 did not settle after the tap step")
    tau = crossing[0] - FORCE_STEP_AT
    shunt = tau / parts["c1"] - force
    if shunt <= 0:
        raise BenchError(f"C1 follows the tap step in {tau * 1e9:.3g} ns, faster than the force path allows")
    return force, shunt, tau


# LOOP AT THE LOCK POINTS

def lock_points(fit, target, fref, guard=calibration.BAND_GUARD_RESET):
    """Calibration for target, then the lock points across the accepted band's guarded span.

    The span is cut to the specification's output range. Each point carries its reference
    (lock/16), the trim from the counts at that reference with TRIM_TARGET written for it,
    and the trim again with D one count either way, for the count phase the hardware may see.
    """
    vdd = fit["vdd"]
    rows = np.asarray(fit["vco_hz"])
    vtunes = np.asarray(fit["vco_vtune"])
    curves = [Curve(vtunes, row) for row in rows]
    frequency = lambda band, v: curves[band](v)  # noqa: E731
    result = calibration.calibrate(frequency, fref, vdd, calibration.trim_target_for(fref), guard)
    # A trim out of range still leaves a band and a clamped code, so the loop there is worked out
    # and the failure is counted; without a band there is no loop to work out.
    if result["error"] & ~calibration.TRIM_OUT_OF_RANGE:
        raise BenchError(f"calibration fails for {target / 1e9:g} GHz at {fref / 1e6:g} MHz: CAL_ERROR {result['error']:#x}")
    band = result["band"]
    curve = curves[band]
    low, high = calibration.accepted_span_hz(curve(vdd / 3), curve(2 * vdd / 3), fref, guard)
    low, high = max(low, OUTPUT_RANGE[0]), min(high, OUTPUT_RANGE[1])
    if not low <= target <= high:
        raise BenchError(f"band {band} accepted for {target / 1e9:g} GHz does not hold it inside its guarded span")
    secant = (curve(2 * vdd / 3) - curve(vdd / 3)) / (vdd / 3)
    points = []
    for lock in np.linspace(low, high, SWEEP_POINTS):
        reference = lock / 16
        trim_target = calibration.trim_target_for(reference)
        n_low = calibration.count(curve(vdd / 3), reference, calibration.TRIM_CYCLES)
        n_high = calibration.count(curve(2 * vdd / 3), reference, calibration.TRIM_CYCLES)
        vtune = invert(curve, lock, vdd)
        for change in (-1, 0, 1):
            d = n_high - n_low + change
            code, in_range = calibration.trim_code(d, trim_target)
            points.append({
                "target": target, "band": band, "lock_hz": lock, "fref": reference, "vtune": vtune,
                "d": d, "trim": code, "in_range": in_range, "kvco": curve.slope(vtune),
                "secant": secant, "trim_target": trim_target,
            })
    return result, points


def bands_wanted(table, vtunes, vdd):
    """Bands that calibration lands on for each target over the table, and their neighbours
    where it fails there.

    The band fit can misplace a band by a few percent, enough to open a gap between two
    bands that their measured curves close, so the bench measures these bands and asks again.
    """
    curves = [Curve(np.asarray(vtunes), row) for row in np.asarray(table)]
    wanted = set()
    for target, fref in TARGETS:
        result = calibration.calibrate(lambda band, v: curves[band](v), fref, vdd,
                                       calibration.trim_target_for(fref), calibration.BAND_GUARD_RESET)
        if not result["error"] & ~calibration.TRIM_OUT_OF_RANGE:
            wanted.add(result["band"])
            continue
        tried = {band for band, _, cycles, _ in result["counts"] if cycles == calibration.BAND_CYCLES}
        wanted |= {band + step for band in tried for step in (-1, 0, 1) if 0 <= band + step <= 15}
    return wanted


def invert(curve, frequency, vdd):
    low, high = 0.0, vdd
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def loop_figures(fit, point, pump_up, pump_down):
    """Bandwidth and margin at one lock point, with Icp the mean of up and down there."""
    icp = 0.5 * (pump_up(point["trim"], point["vtune"]) + pump_down(point["trim"], point["vtune"]))
    parts = fit["filter"]
    params = zdomain.LoopParams(
        icp=icp, kvco=point["kvco"], n=16, fref=point["fref"], reset_s=fit["reset_s"],
        delay_s=fit["divider_delay_s"], **parts)
    return icp, zdomain.bandwidth_hz(params), zdomain.phase_margin_deg(params)


def pump_lookup(fit, key):
    codes = list(fit["pump_codes"])
    levels = fit["pump_vtune"]

    def lookup(code, vtune):
        if code not in codes:
            raise BenchError(f"pump code {code} was not measured")
        return float(np.interp(vtune, levels, fit[key][codes.index(code)]))
    return lookup


# LOCK TIME

def lock_time(fit_path):
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing, so lock_us can't be measured")
    command = [sys.executable, str(LOGIC), "--lock-time", str(fit_path)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=spice.ROOT)
    (fit_path.parent / "lock_time.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the lock-time run exited {result.returncode}; see {fit_path.parent / 'lock_time.log'}")
    found = re.findall(rf"^lock_us\s*=\s*({spice.NUMBER})\s*$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the lock-time run printed no single lock_us line")
    return float(found[0])


# FIGURES

def codes_needed(fit):
    """Trim codes of every lock point, with both ends of the trim as anchors."""
    codes = {0, max(calibration.TRIM_CODES)}
    for target, fref in TARGETS:
        result, points = lock_points(fit, target, fref)
        codes |= {point["trim"] for point in points} | {result["trim"]}
    return sorted(codes)


def analyse(fit):
    """Bandwidth and margin at every lock point; the figures and the rows for lock_points.csv."""
    vdd = fit["vdd"]
    pump_up = pump_lookup(fit, "pump_up_a")
    pump_down = pump_lookup(fit, "pump_down_a")
    figures = {}
    rows = []
    for target, fref in TARGETS:
        result, points = lock_points(fit, target, fref)
        for point in points:
            icp, bandwidth, margin = loop_figures(fit, point, pump_up, pump_down)
            # The trim holds Icp times the tap secant; these are the parts of the gain's error.
            middle = 0.5 * (pump_up(point["trim"], vdd / 2) + pump_down(point["trim"], vdd / 2))
            point.update(
                icp=icp, bandwidth=bandwidth, margin=margin,
                gain=icp * point["kvco"] * fit["res_scale"] / (DESIGN_ICP * DESIGN_KVCO),
                slope_part=point["kvco"] / point["secant"],
                pump_part=icp / middle,
                trim_part=(16 + point["trim"]) * point["d"] / (16 * point["trim_target"]),
                target_part=point["trim_target"] * point["fref"]
                / (calibration.TRIM_TARGET_RESET * calibration.TRIM_TARGET_FREF),
                code_needed=16 * point["trim_target"] / point["d"] - 16,
            )
            rows.append(point)
        tag = f"{target / 1e9:.1f}".replace(".", "p")
        figures[f"band_{tag}ghz"] = result["band"]
        figures[f"trim_{tag}ghz"] = result["trim"]
        figures[f"d_count_{tag}ghz"] = result["d"]
    figures["cal_errors"] = sum(1 for target, fref in TARGETS if lock_points(fit, target, fref)[0]["error"])
    figures["trim_out_of_range_points"] = sum(1 for row in rows if not row["in_range"])
    figures["trim_code_needed_max"] = max(row["code_needed"] for row in rows)
    figures["trim_code_needed_min"] = min(row["code_needed"] for row in rows)

    band = lock_points(fit, 4.0e9, 250e6)[0]["band"]
    curve = Curve(fit["vco_vtune"], fit["vco_hz"][band])
    figures["kvco_low_tap_ghz_per_v"] = curve.slope(vdd / 3) / 1e9
    figures["kvco_high_tap_ghz_per_v"] = curve.slope(2 * vdd / 3) / 1e9
    figures["kvco_secant_ghz_per_v"] = (curve(2 * vdd / 3) - curve(vdd / 3)) / (vdd / 3) / 1e9
    for code in fit["pump_codes"]:
        figures[f"icp_up_code{code}_ua"] = pump_up(code, vdd / 2) * 1e6
        figures[f"icp_down_code{code}_ua"] = pump_down(code, vdd / 2) * 1e6
    figures["gain_ratio_min"] = min(row["gain"] for row in rows)
    figures["gain_ratio_max"] = max(row["gain"] for row in rows)
    figures["bandwidth_min_mhz"] = min(row["bandwidth"] for row in rows) / 1e6
    figures["bandwidth_max_mhz"] = max(row["bandwidth"] for row in rows) / 1e6
    figures["phase_margin_deg"] = min(row["margin"] for row in rows)
    return figures, rows


def write_rows(path, rows):
    columns = [
        ("target_ghz", lambda row: f"{row['target'] / 1e9:.2f}"), ("band", lambda row: row["band"]),
        ("lock_ghz", lambda row: f"{row['lock_hz'] / 1e9:.5f}"), ("fref_mhz", lambda row: f"{row['fref'] / 1e6:.4f}"),
        ("vtune_v", lambda row: f"{row['vtune']:.4f}"), ("d", lambda row: row["d"]), ("trim", lambda row: row["trim"]),
        ("in_range", lambda row: int(row["in_range"])), ("kvco_ghz_per_v", lambda row: f"{row['kvco'] / 1e9:.4f}"),
        ("icp_ua", lambda row: f"{row['icp'] * 1e6:.3f}"), ("gain_ratio", lambda row: f"{row['gain']:.4f}"),
        ("slope_part", lambda row: f"{row['slope_part']:.4f}"), ("pump_part", lambda row: f"{row['pump_part']:.4f}"),
        ("trim_part", lambda row: f"{row['trim_part']:.4f}"), ("target_part", lambda row: f"{row['target_part']:.4f}"),
        ("code_needed", lambda row: f"{row['code_needed']:.2f}"),
        ("bandwidth_mhz", lambda row: f"{row['bandwidth'] / 1e6:.4f}"), ("margin_deg", lambda row: f"{row['margin']:.3f}"),
    ]
    with Path(path).open("w") as handle:
        handle.write(",".join(name for name, _ in columns) + "\n")
        for row in rows:
            handle.write(",".join(str(cell(row)) for _, cell in columns) + "\n")


# NOISE AND SPUR

def tag(target):
    return f"{target / 1e9:.1f}".replace(".", "p") + "ghz"


def noise_points(fit):
    """The lock point that calibration chooses for each target at its reference.

    The band and trim are calibration's, and vtune is where that band gives the target.
    """
    vdd = fit["vdd"]
    points = []
    for target, fref in TARGETS:
        result, _ = lock_points(fit, target, fref)
        curve = Curve(fit["vco_vtune"], fit["vco_hz"][result["band"]])
        vtune = invert(curve, target, vdd)
        points.append({
            "label": tag(target), "target": target, "fref": fref, "band": result["band"], "trim": result["trim"],
            "vtune": vtune, "kvco": curve.slope(vtune),
        })
    return points


def with_pump(fit, points):
    """The lock points with the pump's up and down currents there, and Icp their mean."""
    pump_up = pump_lookup(fit, "pump_up_a")
    pump_down = pump_lookup(fit, "pump_down_a")
    result = []
    for point in points:
        up, down = pump_up(point["trim"], point["vtune"]), pump_down(point["trim"], point["vtune"])
        result.append({**point, "up": up, "down": down, "icp": 0.5 * (up + down)})
    return result


def oscillator_run(run, point, folder, offsets):
    return oscillator_noise.oscillator_noise(run, point["band"], point["vtune"], folder, offsets)


def flicker_raised(offsets, density, factor):
    white, flicker = noise.flicker_fit(offsets, density)
    return noise.flicker_scaled(offsets, density, factor, white, flicker)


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


def free_running_dbc(oscillator, offset, keys=("ring_white", "ring_flicker", "bias_white", "bias_flicker")):
    """L(offset) = S_phi / 2 of the free-running oscillator, in dBc/Hz, log-log between grid points."""
    grid = noise.offsets(oscillator["offsets_hz"])
    total = sum(noise.spectrum(oscillator[key], key, grid.size) for key in keys)
    if not grid[0] <= offset <= grid[-1] or np.any(total <= 0):
        raise BenchError("the free-running noise does not reach the offset")
    density = np.exp(np.interp(np.log(offset), np.log(grid), np.log(total)))
    return float(10 * np.log10(density / 2))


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
    for point in points:
        figures[f"spur_{point['label']}_dbc"] = spurs[point["label"]]["spur_dbc"]
    _, figures["spur_dbc"] = noise.worst({label: spur["spur_dbc"] for label, spur in spurs.items()})
    figures["spur_step_ps"] = loop_noise.SPUR_LADDER.step * 1e12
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
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        bench(pool)
    finally:
        # A failure drops the queued runs; those already started finish before the exit.
        pool.shutdown(wait=False, cancel_futures=True)


def bench(pool):
    started = time.process_time()
    run = spice.corner()
    vdd = run["vdd"]
    folder = run["dir"]
    figures = {}

    # oscillator: fitted bands beside the forcing, detector, divider and receiver runs
    vtunes = vtune_points(vdd)
    parts = spice.filter_values(run["netlist"].read_text(), run["res_scale"], run["cap_scale"])
    parts["c2"] += VCP_WIRE * run["cap_scale"] * run["wire_scale"]
    parts["c3"] += VTUNE_WIRE * run["cap_scale"] * run["wire_scale"]
    fitted = pool.submit(measure_bands, run, FIT_BANDS, vtunes, folder / "bands")
    forcing = pool.submit(forcing_resistances, run, folder / "forcing", parts)
    resetting = pool.submit(reset_pulse, run)
    dividing = pool.submit(divider_delay, run)
    sampling = pool.submit(lock_delay.measure_delays, run, folder / "lock_delay")
    receiving = pool.submit(loop_noise.refbuf_edge, run, folder / "refbuf_noise")
    switching = pool.submit(loop_noise.node_edges, run, folder / "node_edges")
    measured = fitted.result()
    table = band_fit(measured, vtunes)

    # the bands calibration uses, measured directly
    fitted_table = table.copy()
    direct = {}
    for _ in range(MEASURE_ROUNDS):
        wanted = sorted(bands_wanted(table, vtunes, vdd) - set(measured) - set(direct))
        if not wanted:
            break
        checks = [pool.submit(measure_bands, run, [band], vtunes, folder / "bands", fitted_table) for band in wanted]
        for job in checks:
            direct.update(job.result())
        for band, row in direct.items():
            table[band] = row
    if not direct:
        band = min(set(range(16)) - set(FIT_BANDS), key=lambda band: abs(band - 8))
        direct = measure_bands(run, [band], vtunes, folder / "bands", fitted_table)
        table[band] = direct[band]
    checked = sorted(direct)
    errors = [fit_errors(fitted_table[band], direct[band], vtunes, vdd) for band in checked]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k][0]))
    figures["vco_fit_error_pct"] = errors[worst][0]
    figures["vco_fit_kvco_error_pct"] = max((error[1] for error in errors), key=abs)
    figures["vco_fit_check_band"] = checked[worst]
    figures["vco_measured_bands"] = len(measured) + len(direct)

    force, shunt, _ = forcing.result()
    reset = resetting.result()
    delay = dividing.result()
    late = sampling.result()["rise"]
    fit = {
        "corner": run["name"], "vdd": vdd, "res_scale": run["res_scale"], "cap_scale": run["cap_scale"],
        "filter": parts, "force_ohm": force, "shunt_ohm": shunt,
        "vco_vtune": vtunes, "vco_hz": table.tolist(), "vco_measured_bands": sorted({**measured, **direct}),
        "reset_s": reset, "divider_delay_s": delay, "lock_delay_s": late,
    }

    # pump at the codes the lock points need, beside the oscillator noise at each lock point
    codes = codes_needed(fit)
    offsets = loop_noise.grid()
    points = noise_points(fit)
    pumping = pump_jobs(pool, run, codes, folder / "pump")
    rings = {point["label"]: pool.submit(oscillator_run, run, point, folder / f"oscillator_{point['label']}", offsets)
             for point in points}
    levels, up, down = merged_pump_tables(pumping)
    fit.update(pump_vtune=levels, pump_codes=codes, pump_up_a=up, pump_down_a=down)
    try:
        check_fit(fit)
    except FitError as error:
        raise BenchError(f"the fit is not usable: {error}")
    fit_path = folder / "fit.json"
    fit_path.write_text(json.dumps(fit, indent=1))

    loop, rows = analyse(fit)
    write_rows(folder / "lock_points.csv", rows)
    figures.update(loop)
    figures["reset_ps"] = reset * 1e12
    figures["divider_delay_ps"] = delay * 1e12
    figures["lock_delay_ps"] = late * 1e12
    figures["force_ohm"] = force
    figures["force_shunt_ohm"] = shunt
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=sys.stderr)

    if figures["cal_errors"] or figures["trim_out_of_range_points"]:
        print(f"cpu_minutes = {spice.cpu_minutes(time.process_time() - started):.6g}", file=sys.stderr)
        raise BenchError(f"calibration fails for {figures['cal_errors']} of {len(TARGETS)} targets and "
                         f"{figures['trim_out_of_range_points']} lock points need a trim code outside 0..31 "
                         f"(up to {figures['trim_code_needed_max']:.1f}); see lock_points.csv")

    # lock time, pump noise and spur at the lock points calibration chooses
    points = with_pump(fit, points)
    spurring = {point["label"]: pool.submit(
        loop_noise.spur, run, point, loop_noise.lock_offset(point["up"], point["down"], reset),
        folder / f"spur_{point['label']}") for point in points}
    pump_noise = pool.submit(loop_noise.pump_noise, run, points, folder / "pump_noise")
    locking = pool.submit(lock_time, fit_path)
    figures["lock_us"] = locking.result()
    oscillators = {label: job.result() for label, job in rings.items()}
    spurs = {label: job.result() for label, job in spurring.items()}
    edge = {**receiving.result(), "nodes": switching.result()}
    noise_part, spectra = noise_figures(fit, run, points, offsets, oscillators, pump_noise.result(), edge, spurs)
    write_spectra(folder / "noise_spectra.csv", points, offsets, spectra)
    figures.update(noise_part)
    figures["cpu_minutes"] = spice.cpu_minutes(time.process_time() - started)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, FitError, ValueError) as error:
        fail(str(error))
