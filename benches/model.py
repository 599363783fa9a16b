import json
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import calibration  # noqa: E402
import corner_fit  # noqa: E402
import lock_delay  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import zdomain  # noqa: E402
from corner_fit import TARGETS, lock_points, pump_lookup  # noqa: E402
from plant import Curve, FitError, check_fit  # noqa: E402
from spice import BenchError  # noqa: E402

# The gain ratio is Icp R1 Kvco at a lock point against 40 uA x R1 x 3.56 GHz/V with R1 unscaled.
DESIGN_ICP = 40e-6
DESIGN_KVCO = 3.56e9
FORCE_PROBE = 20e-6
FORCE_STEP_AT = 2e-9
FORCE_STOP = 80e-9
LOGIC = spice.ROOT / "benches" / "logic.py"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


# FORCING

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

def loop_figures(fit, point, pump_up, pump_down):
    """Bandwidth and margin at one lock point.

    Icp is the mean of up and down there, times the ratio of the charge per cycle to the DC
    current that the bench measured at its target's calibration lock point.
    """
    label = corner_fit.tag(point["target"])
    gain = fit.get("pump_gain", {}).get(label)
    if gain is None:
        raise BenchError(f"no pulsed pump gain was measured for {label}")
    icp = gain["ratio"] * 0.5 * (pump_up(point["trim"], point["vtune"]) + pump_down(point["trim"], point["vtune"]))
    parts = fit["filter"]
    params = zdomain.LoopParams(
        icp=icp, kvco=point["kvco"], n=16, fref=point["fref"], reset_s=fit["reset_s"],
        delay_s=fit["divider_delay_s"], **parts)
    return icp, zdomain.bandwidth_hz(params), zdomain.phase_margin_deg(params)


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
        label = corner_fit.tag(target)
        figures[f"band_{label}"] = result["band"]
        figures[f"trim_{label}"] = result["trim"]
        figures[f"d_count_{label}"] = result["d"]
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
    for label, gain in fit["pump_gain"].items():
        figures[f"pump_gain_ratio_{label}"] = gain["ratio"]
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


# MAIN

def main():
    corner_fit.with_pool(bench)


def bench(pool):
    started = time.process_time()
    run = spice.corner()
    folder = run["dir"]
    figures = {}

    # oscillator: fitted bands beside the forcing, detector, divider and lock-window runs
    parts = corner_fit.filter_parts(run)
    fitting = corner_fit.start_fit_bands(pool, run, folder / "bands")
    forcing = pool.submit(forcing_resistances, run, folder / "forcing", parts)
    resetting = pool.submit(corner_fit.reset_pulse, run)
    dividing = pool.submit(corner_fit.divider_delay, run)
    sampling = pool.submit(lock_delay.measure_delays, run, folder / "lock_delay")
    oscillator = corner_fit.oscillator_table(pool, run, folder / "bands", fitting)
    figures.update(oscillator["figures"])

    force, shunt, _ = forcing.result()
    reset = resetting.result()
    delay = dividing.result()
    late = sampling.result()["rise"]
    fit = {
        "corner": run["name"], "vdd": run["vdd"], "res_scale": run["res_scale"], "cap_scale": run["cap_scale"],
        "filter": parts, "force_ohm": force, "shunt_ohm": shunt,
        "vco_vtune": oscillator["vtunes"], "vco_hz": oscillator["table"].tolist(),
        "vco_measured_bands": oscillator["measured"],
        "reset_s": reset, "divider_delay_s": delay, "lock_delay_s": late,
    }

    # pump at the codes the lock points need
    codes = codes_needed(fit)
    pumping = corner_fit.pump_jobs(pool, run, codes, folder / "pump")
    gaining = corner_fit.gain_jobs(pool, run, corner_fit.calibration_points(fit), folder / "pump_gain")
    levels, up, down = corner_fit.merged_pump_tables(pumping)
    fit.update(pump_vtune=levels, pump_codes=codes, pump_up_a=up, pump_down_a=down,
               pump_gain=corner_fit.pulsed_gains(gaining))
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
                         f"{figures['trim_out_of_range_points']} lock points need a trim code outside 0..{max(calibration.TRIM_CODES)} "
                         f"(up to {figures['trim_code_needed_max']:.1f}); see lock_points.csv")

    figures["lock_us"] = lock_time(fit_path)
    figures["cpu_minutes"] = spice.cpu_minutes(time.process_time() - started)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, FitError, ValueError) as error:
        fail(str(error))
