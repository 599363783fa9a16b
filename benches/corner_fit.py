import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import calibration  # noqa: E402
import charge_gain  # noqa: E402
import divider  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from plant import Curve  # noqa: E402
from spice import BenchError  # noqa: E402

# Lock frequencies and their references, as the bandwidth rows name them.
TARGETS = ((3.5e9, 218.75e6), (4.0e9, 250e6), (4.5e9, 281.25e6))
OUTPUT_RANGE = calibration.OUTPUT_RANGE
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
# Independent simulations run side by side, one single-threaded ngspice each.
WORKERS = 3


def with_pool(bench):
    """Run bench(pool) on a pool of WORKERS threads."""
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        bench(pool)
    finally:
        # A failure drops the queued runs; those already started finish before the exit.
        pool.shutdown(wait=False, cancel_futures=True)


# POINTS

def vtune_points(vdd):
    """Window edges, the trim taps, mid-window and the two points halfway to it."""
    return [0.2, vdd / 3, 5 * vdd / 12, vdd / 2, 7 * vdd / 12, 2 * vdd / 3, vdd - 0.2]


def pump_points(vdd):
    """vcp levels from rail to rail, dense where the pump leaves compliance."""
    return [0.0, 0.05, 0.1, 0.15, 0.2, vdd / 3, vdd / 2, 2 * vdd / 3, vdd - 0.2, vdd - 0.15, vdd - 0.1, vdd - 0.05, vdd]


def tag(target):
    return f"{target / 1e9:.1f}".replace(".", "p") + "ghz"


# FILTER

def filter_parts(run):
    """R1, C1, C2, R3 and C3 at the corner, with the wire loads of vcp and vtune on C2 and C3."""
    parts = spice.filter_values(run["netlist"].read_text(), run["res_scale"], run["cap_scale"])
    parts["c2"] += VCP_WIRE * run["cap_scale"] * run["wire_scale"]
    parts["c3"] += VTUNE_WIRE * run["cap_scale"] * run["wire_scale"]
    return parts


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


def measure_bands(run, bands, vtunes, folder, ladder, expected=None):
    """Frequencies of each band at vtunes, fastest band first, on the job's own step ladder.

    Each window spans a few periods of the band's expected lowest frequency, or of the band
    measured before it shrunk by WINDOW_SHRINK.
    """
    results = {}
    hint = None
    for band in sorted(bands, reverse=True):
        if expected is not None:
            hint = 0.8 * min(expected[band])
        window = vco.window_for(hint) if hint else vco.WINDOW
        points = ladder.run(f"band{band:02d}", folder,
                            lambda step: vco.measure_band(run, band, vtunes, folder, window, step))
        results[band] = [point["frequency"] for point in points]
        if np.any(np.diff(results[band]) <= 0):
            raise BenchError(f"band {band} does not rise with vtune: {results[band]}")
        hint = WINDOW_SHRINK * min(results[band])
        print(f"band {band:2d}: " + " ".join(f"{f / 1e9:7.4f}" for f in results[band]) + " GHz", file=sys.stderr)
    return results


def inherited_ladder(ladders):
    """A fresh ladder that starts at the finest step any finished ladder reached.

    The steps are handed on only between rounds, after every job of a round has finished, so
    the step a band is measured at does not depend on which thread ran first.
    """
    finest = min(ladder.step for ladder in ladders)
    return spice.StepLadder([step for step in vco.STEPS if step <= finest])


def start_fit_bands(pool, run, folder):
    """The fit bands as one job on a ladder of its own: (future, ladder)."""
    ladder = spice.StepLadder(vco.STEPS)
    job = pool.submit(measure_bands, run, FIT_BANDS, vtune_points(run["vdd"]), folder, ladder)
    return job, ladder


def bands_wanted(table, vtunes, vdd):
    """Bands whose tap counts decide calibration for each target over the table, and their
    neighbours where it fails there.

    The band fit can misplace a band by a few percent, enough to open a gap between two
    bands that their measured curves close, or to move the band that the nearer-band rule
    takes, so the bench measures these bands and asks again.
    """
    curves = [Curve(np.asarray(vtunes), row) for row in np.asarray(table)]
    wanted = set()
    for target, fref in TARGETS:
        result = calibration.calibrate(lambda band, v: curves[band](v), fref, vdd,
                                       calibration.trim_target_for(fref), calibration.BAND_GUARD_RESET)
        tried = {band for band, _, cycles, _ in result["counts"] if cycles == calibration.BAND_CYCLES}
        if not result["error"] & ~calibration.TRIM_OUT_OF_RANGE:
            wanted |= tried | {result["band"]}
            continue
        wanted |= {band + step for band in tried for step in (-1, 0, 1) if 0 <= band + step <= 15}
    return wanted


def oscillator_table(pool, run, folder, fitting):
    """The 16-band table: the fit bands' fit, with every band whose tap counts decide calibration measured directly.

    fitting is start_fit_bands' job and ladder. Returns the table, the vtune points, the bands
    measured directly (the fit bands among them) and the fit's errors against the bands
    measured beside it. A band that calibration still lands on after MEASURE_ROUNDS keeps its
    fitted row here, and lock_points refuses it.
    """
    vdd = run["vdd"]
    vtunes = vtune_points(vdd)
    job, ladder = fitting
    measured = job.result()
    fitted_table = band_fit(measured, vtunes)
    # The fit bands keep their own measurement: the fit misses them by a few percent too, and a
    # lock point on a fit band is judged as measured.
    table = fitted_table.copy()
    for band, row in measured.items():
        table[band] = row
    ladders = [ladder]
    direct = {}
    for _ in range(MEASURE_ROUNDS):
        wanted = sorted(bands_wanted(table, vtunes, vdd) - set(measured) - set(direct))
        if not wanted:
            break
        checks = []
        for band in wanted:
            own = inherited_ladder(ladders)
            checks.append((own, pool.submit(measure_bands, run, [band], vtunes, folder, own, fitted_table)))
        for own, check in checks:
            direct.update(check.result())
        ladders += [own for own, _ in checks]
        for band, row in direct.items():
            table[band] = row
    if not direct:
        band = min(set(range(16)) - set(FIT_BANDS), key=lambda band: abs(band - 8))
        direct = measure_bands(run, [band], vtunes, folder, inherited_ladder(ladders), fitted_table)
        table[band] = direct[band]
    checked = sorted(direct)
    errors = [fit_errors(fitted_table[band], direct[band], vtunes, vdd) for band in checked]
    worst = max(range(len(errors)), key=lambda k: abs(errors[k][0]))
    figures = {
        "vco_fit_error_pct": errors[worst][0],
        "vco_fit_kvco_error_pct": max((error[1] for error in errors), key=abs),
        "vco_fit_check_band": checked[worst],
        "vco_measured_bands": len(measured) + len(direct),
    }
    return {"vtunes": vtunes, "table": table, "measured": sorted({**measured, **direct}), "figures": figures}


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


def pump_lookup(fit, key):
    codes = list(fit["pump_codes"])
    levels = fit["pump_vtune"]

    def lookup(code, vtune):
        if code not in codes:
            raise BenchError(f"pump code {code} was not measured")
        return float(np.interp(vtune, levels, fit[key][codes.index(code)]))
    return lookup


# DETECTOR AND DIVIDER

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
    return tap_to_output_delay(time_axis, wave["i_tap"], wave["fb_clk"], run["vdd"] / 2)


def tap_to_output_delay(time_axis, tap, output, level):
    """Mean delay from each fb_clk rising edge back to the last tap rising edge before it.

    The first output period is left for the divider to settle from its power-up state.
    """
    inputs = measure.crossings(time_axis, tap, level, "rise")
    outputs = measure.crossings(time_axis, output, level, "rise")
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


# LOCK POINTS

def invert(curve, frequency, vdd):
    low, high = 0.0, vdd
    for _ in range(60):
        middle = (low + high) / 2
        if curve(middle) < frequency:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def lock_points(fit, target, fref, guard=calibration.BAND_GUARD_RESET):
    """Calibration for target, then the lock points across the span that calibration may settle in that band.

    The span is cut to the specification's output range. Each point carries its reference
    (lock/16), the trim from the counts at that reference with TRIM_TARGET written for it,
    and the trim again with D one count either way, for the count phase the hardware may see.
    The accepted band must be one of fit["vco_measured_bands"]: a fitted row can be a few
    percent off in frequency and more in slope, so a lock point on one fails the bench.
    """
    vdd = fit["vdd"]
    rows = np.asarray(fit["vco_hz"])
    vtunes = np.asarray(fit["vco_vtune"])
    if "vco_measured_bands" not in fit:
        raise BenchError("the fit does not say which bands were measured directly")
    curves = [Curve(vtunes, row) for row in rows]
    frequency = lambda band, v: curves[band](v)  # noqa: E731
    result = calibration.calibrate(frequency, fref, vdd, calibration.trim_target_for(fref), guard)
    # A trim out of range still leaves a band and a clamped code, so the loop there is worked out
    # and the failure is counted; without a band there is no loop to work out.
    if result["error"] & ~calibration.TRIM_OUT_OF_RANGE:
        raise BenchError(f"calibration fails for {target / 1e9:g} GHz at {fref / 1e6:g} MHz: CAL_ERROR {result['error']:#x}")
    band = result["band"]
    if band not in set(int(measured) for measured in fit["vco_measured_bands"]):
        raise BenchError(f"calibration lands on band {band} for {target / 1e9:g} GHz, which was fitted and "
                         f"not measured directly after {MEASURE_ROUNDS} rounds")
    curve = curves[band]
    low, high = calibration.accepted_span_hz([c(vdd / 3) for c in curves], [c(2 * vdd / 3) for c in curves], band, guard)
    low, high = max(low, OUTPUT_RANGE[0]), min(high, OUTPUT_RANGE[1])
    if not low <= target <= high:
        raise BenchError(f"band {band} accepted for {target / 1e9:g} GHz does not hold it inside its accepted span")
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


def calibration_points(fit):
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


def gain_jobs(pool, run, points, folder):
    """The detector and pump's charge per cycle against offset at each lock point's code and vtune."""
    return {point["label"]: pool.submit(charge_gain.pulsed_gain, run, Path(folder) / point["label"],
                                        point["trim"], point["vtune"])
            for point in points}


def pulsed_gains(jobs):
    """Each lock point's pulsed gain as the fit keeps it: code, vtune, slope, DC current and their ratio."""
    gains = {}
    for label, job in jobs.items():
        gain = job.result()
        if not (gain["slope_a"] > 0 and gain["dc_a"] > 0):
            raise BenchError(f"the pump's pulsed gain at {label} is {gain['slope_a']:.4g} A against "
                             f"{gain['dc_a']:.4g} A of DC current")
        gains[label] = {key: float(gain[key]) for key in ("code", "vcp", "slope_a", "dc_a", "ratio")}
    return gains


def with_pump(fit, points):
    """The lock points with the pump's up and down currents there, and Icp.

    Icp is the pulsed gain where fit["pump_gain"] holds one for the point's label, and the mean
    of up and down otherwise.
    """
    pump_up = pump_lookup(fit, "pump_up_a")
    pump_down = pump_lookup(fit, "pump_down_a")
    result = []
    for point in points:
        up, down = pump_up(point["trim"], point["vtune"]), pump_down(point["trim"], point["vtune"])
        point = {**point, "up": up, "down": down, "icp": 0.5 * (up + down)}
        gain = fit.get("pump_gain", {}).get(point.get("label"))
        if gain is not None:
            # The loop sees the charge per cycle, not the DC current.
            if gain["code"] != point["trim"] or abs(gain["vcp"] - point["vtune"]) > 1e-6:
                raise BenchError(f"the pulsed gain of {point['label']} was measured at another code or vtune")
            point.update(icp=gain["slope_a"], icp_dc=0.5 * (up + down), pump_gain_ratio=gain["ratio"])
        result.append(point)
    return result
