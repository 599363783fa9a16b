"""Detector, pump, bias and filter at one corner: reset overlap, pump currents, charge per cycle and power."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import charge_gain  # noqa: E402
import spice  # noqa: E402
from charge_gain import TRIM_BITS, clock_drivers, detector_wire_loads, has_refbuf, trim_levels  # noqa: E402,F401
from spice import seeded  # noqa: E402

FREF = 250e6
FREF_MAX = 281.25e6
TRIM_NOMINAL = 16
# code 32 is the sixth leg alone, against 31 with the other five
TRIM_CODES = (0, 16, 31, 32, 63)
# Design law at tt: (16 + code) x 1.25 uA, scaling with VDD / (0.7 V x res_scale)
UNIT_CURRENT = 1.25e-6
BASE_UNITS = 16
DESIGN_VDD = 0.7
WINDOW_POINTS = 7
WINDOW_MARGIN = 0.20
OFFSETS_PS = (-20, -5, 0, 5, 20)
# The hold run lets up stay high for most of a reference half-period at the highest reference.
HOLD_OFFSET = 1.6e-9
EDGE = 4
MIN_RESET_PS = 60
MAX_MISMATCH_PCT = 10
# loop-gain budget line for the pump current across the control window
MAX_DRIFT_PCT = 3
# Forcing must settle the filter within 2 mV in 16 reference cycles.
FORCE_TIME = 64e-9
MAX_FORCE_ERROR_MV = 2
# At ff with passives at 1.2 the feedback edge of the -5 ps run stalls trap at 2 ps.
LADDER = spice.StepLadder((2e-12, 1e-12))

# CHARGE GAIN
# The trim taps as shares of VDD, and the ends of the codes that calibration chose in the model
# bench over the corners and crossings (3.3 to 48.5).
GAIN_TAPS = {"low": 1 / 3, "high": 2 / 3}
GAIN_CODES = (3, 49)
GAIN_SPANS_PS = (5, 20, 100)
GAIN_CYCLES = 24
MAX_GAIN_ERROR_PCT = 3
GAIN_LADDER = charge_gain.ladder_of(charge_gain.MAX_STEP)

# RESET OVERLAP OVER MISMATCH
# Four cycles from the hold's release: the overlap of the fourth read within 0.01 ps of the
# twenty-fourth at tt and ff (code 49, 2*VDD/3).
OVERLAP_CYCLES = 4
# The seeds run at the tap and code of least nominal overlap only. Their sigma barely moves
# with tap and code: 2.71 ps at code 49, 2*VDD/3 and 2.51 ps at code 3, VDD/3 at tt, 2.36 and
# 2.18 ps at ff.
OVERLAP_SEEDS = tuple(range(1, 21))
OVERLAP_LADDER = charge_gain.ladder_of(charge_gain.MAX_STEP)


# PUMP CURRENTS

def window_levels(vdd):
    """vcp levels spread evenly over the control window."""
    return list(np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, WINDOW_POINTS))


def window_drift(currents):
    """Spread of a current over the window, max less min, in % of its value at mid-window."""
    values = np.asarray(currents, dtype=float)
    if values.size < 3 or values.size % 2 == 0:
        raise spice.BenchError("drift needs an odd number of window points, three or more")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise spice.BenchError("pump currents must be finite and positive")
    return float((values.max() - values.min()) / values[values.size // 2] * 100)


def trim_step(codes, currents):
    """Least-squares current step per trim code and the worst deviation from that line, in steps."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size != currents.size or codes.size < 2 or np.unique(codes).size != codes.size:
        raise spice.BenchError("the trim law needs two distinct codes or more, one current each")
    if not np.all(np.isfinite(currents)):
        raise spice.BenchError("a trim current is not finite")
    step, offset = np.polyfit(codes, currents, 1)
    if step <= 0:
        raise spice.BenchError("the pump current does not rise with the trim code")
    residual = float(np.max(np.abs(currents - (offset + step * codes))) / step)
    return float(step), residual


def law_error(codes, currents, vdd, res_scale):
    """Worst relative error of the pump current against the design law at this corner, in %."""
    codes = np.asarray(codes, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if codes.size != currents.size or codes.size == 0:
        raise spice.BenchError("the trim law needs one current for each code")
    if not (vdd > 0 and res_scale > 0) or not np.all(np.isfinite(currents)):
        raise spice.BenchError("the supply, the resistor scale and the currents must be finite and positive")
    design = (BASE_UNITS + codes) * UNIT_CURRENT * vdd / (DESIGN_VDD * res_scale)
    errors = (currents / design - 1) * 100
    return float(errors[np.argmax(np.abs(errors))])


def current_deck(run):
    """Pump currents held at each window level, up and down for every trim code, and with the pump off."""
    cases = []
    for code in TRIM_CODES:
        cases += [(f"up{code}", "high 0 0 high", code, "high"), (f"dn{code}", "0 high high 0", code, "high")]
    cases.append(("off", "high 0 high 0", TRIM_NOMINAL, "0"))
    body = ["vsupply vdd 0 {vdd}", "vcontrol high 0 {vdd}", "vhold vcp 0 {vdd/2}"]
    for name, steering, code, enable in cases:
        body += [
            f"xbias_{name} ibias_{name} ncomp_{name} vdd 0 bias",
            f"xcp_{name} {steering} {trim_levels(code)} {enable} ibias_{name} ncomp_{name} vcp_{name} vdd 0 cp",
            f"vsense_{name} vcp_{name} vcp 0",
        ]
    control = [".control"]
    for point, level in enumerate(window_levels(run["vdd"])):
        control += [f"alter vhold dc = {level:.5f}", "destroy all", "op"]
        for name, _, _, _ in cases:
            # vsense carries current out of the pump into vcp.
            control += [f"let {name}_p{point} = i(vsense_{name})", f"print {name}_p{point}"]
    control.append(".endc")
    names = [f"{name}_p{point}" for name, _, _, _ in cases for point in range(WINDOW_POINTS)]
    return "\n".join(body + control), names


def current_figures(run, current):
    """Trim law, window drift and up/down matching from the held-current table."""
    figures = {}
    levels = window_levels(run["vdd"])
    mid = WINDOW_POINTS // 2
    table = {}
    for code in TRIM_CODES:
        table[("up", code)] = [current[f"up{code}_p{point}"] for point in range(WINDOW_POINTS)]
        table[("down", code)] = [-current[f"dn{code}_p{point}"] for point in range(WINDOW_POINTS)]
    with (run["dir"] / "pump_window.csv").open("w") as handle:
        handle.write("direction,code," + ",".join(f"{level:.4f}" for level in levels) + "\n")
        for (direction, code), values in table.items():
            handle.write(f"{direction},{code}," + ",".join(f"{value * 1e6:.4f}" for value in values) + "\n")

    for code in TRIM_CODES:
        figures[f"icp_code{code}_ua"] = table[("up", code)][mid] * 1e6
        figures[f"icp_code{code}_down_ua"] = table[("down", code)][mid] * 1e6
    step, residual = trim_step(TRIM_CODES, [table[("up", code)][mid] for code in TRIM_CODES])
    figures["icp_step_ua"] = step * 1e6
    figures["icp_law_residual_steps"] = residual
    figures["icp_law_error_pct"] = law_error(
        TRIM_CODES, [table[("up", code)][mid] for code in TRIM_CODES], run["vdd"], run["res_scale"]
    )
    for label, point in (("low", 0), ("mid", mid), ("high", WINDOW_POINTS - 1)):
        figures[f"icp_up_{label}_ua"] = table[("up", TRIM_NOMINAL)][point] * 1e6
        figures[f"icp_down_{label}_ua"] = table[("down", TRIM_NOMINAL)][point] * 1e6
    figures["icp_up_drift_pct"] = window_drift(table[("up", TRIM_NOMINAL)])
    figures["icp_down_drift_pct"] = window_drift(table[("down", TRIM_NOMINAL)])
    figures["icp_drift_worst_pct"] = max(window_drift(values) for values in table.values())
    mismatch = [
        abs(up - down) / (0.5 * (up + down)) * 100
        for code in TRIM_CODES
        for up, down in zip(table[("up", code)], table[("down", code)])
    ]
    figures["icp_mismatch_worst_pct"] = max(mismatch)
    figures["icp_disabled_na"] = max(abs(current[f"off_p{point}"]) for point in range(WINDOW_POINTS)) * 1e9
    return figures


# CHARGE PER CYCLE

def transient_deck(run, period, offset, step=2e-12):
    """One detector, pump and bias into the filter started at VDD/2, with the feedback edge offset.

    The filter is left free: a charge of a few fC moves its 36 pF by well under a millivolt.
    """
    start = (EDGE - 1.75) * period
    stop = (EDGE + 0.25) * period
    body = f"""
* SUPPLIES, ONE A BLOCK FOR POWER
vsupply vdd 0 {{vdd}}
vsupply_pfd vdd_pfd 0 {{vdd}}
vsupply_cp vdd_cp 0 {{vdd}}
vsupply_bias vdd_bias 0 {{vdd}}
vcontrol high 0 {{vdd}}
vforce vforce 0 {{vdd/2}}

{clock_drivers(run, period, offset)}

* BLOCKS
* The hold sets the detector's state before the first edge; without it the
* operating point has more than one solution and fails at ff.
vhold pfd_hold 0 pwl(0 {{vdd}} 0.8n {{vdd}} 0.85n 0)
xpfd ref_clk fb_clk pfd_hold up upb dn dnb vdd_pfd 0 pfd
xbias ibias ncomp vdd_bias 0 bias
xcp up upb dn dnb {trim_levels(TRIM_NOMINAL)} high ibias ncomp vcp_pump vdd_cp 0 cp
vsense vcp_pump vcp 0
xlpf vcp vtune vforce 0 vdd 0 lpf
.ic v(vcp)={{vdd/2}} v(xlpf.c1top)={{vdd/2}} v(vtune)={{vdd/2}}

* WIRE LOADS
{detector_wire_loads("vcp_pump")}

* With source edges 5 ps apart, ngspice takes steps so short that gate charge
* noise in the supply currents fails the default 1 pA abstol. 1 nA over a
* cycle is a few aC, against charges of a fC.
.options method=trap abstol=1e-9
.tran {step:.3g} {stop + 0.25 * period:.6e} 0 {step:.3g}
.meas tran charge integ i(vsense) from={start:.6e} to={stop:.6e}
.meas tran ref_rise when v(ref_clk)={{vdd/2}} rise={EDGE}
.meas tran fb_rise when v(fb_clk)={{vdd/2}} rise={EDGE}
.meas tran up_rise when v(up)={{vdd/2}} rise={EDGE}
.meas tran up_fall when v(up)={{vdd/2}} fall={EDGE}
.meas tran dn_rise when v(dn)={{vdd/2}} rise={EDGE}
.meas tran dn_fall when v(dn)={{vdd/2}} fall={EDGE}
.meas tran i_pfd avg i(vsupply_pfd) from={start:.6e} to={stop:.6e}
.meas tran i_cp avg i(vsupply_cp) from={start:.6e} to={stop:.6e}
.meas tran i_bias avg i(vsupply_bias) from={start:.6e} to={stop:.6e}
"""
    names = ["charge", "ref_rise", "fb_rise", "up_rise", "up_fall", "dn_rise", "dn_fall", "i_pfd", "i_cp", "i_bias"]
    return body, names


def run_transient(run, label, period, offset):
    def attempt(step):
        body, names = transient_deck(run, period, offset, step)
        text = spice.deck_text(f"* pump {label}", body, run)
        return spice.measures(spice.run_deck(label, text, run["dir"] / label), names)

    values = LADDER.run(label, run["dir"] / label, attempt)
    values["charge"] /= 2
    values["offset"] = values["fb_rise"] - values["ref_rise"]
    return values


# CHARGE GAIN FIGURES

def span_gain(set_offsets_s, offsets_s, charges_c, span_s):
    """Charge per cycle between the runs set at -span and +span over their measured offset difference, in A."""
    set_offsets = np.asarray(set_offsets_s, dtype=float)
    offsets = np.asarray(offsets_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if not (set_offsets.ndim == 1 and set_offsets.shape == offsets.shape == charges.shape):
        raise spice.BenchError("the gain needs one measured offset and one charge for each set offset")
    high = np.flatnonzero(np.isclose(set_offsets, span_s, rtol=1e-6, atol=0))
    low = np.flatnonzero(np.isclose(set_offsets, -span_s, rtol=1e-6, atol=0))
    if not span_s > 0 or high.size != 1 or low.size != 1:
        raise spice.BenchError(f"the runs hold no single pair at +-{span_s * 1e12:.4g} ps")
    pair = [high[0], low[0]]
    if not (np.all(np.isfinite(offsets[pair])) and np.all(np.isfinite(charges[pair]))):
        raise spice.BenchError(f"an offset or a charge at +-{span_s * 1e12:.4g} ps is not finite")
    spread = offsets[high[0]] - offsets[low[0]]
    if not spread > 0:
        raise spice.BenchError(f"the measured offsets at +-{span_s * 1e12:.4g} ps do not follow the set ones")
    return float((charges[high[0]] - charges[low[0]]) / spread)


def worst_gain_error(ratios):
    """The case whose gain ratio lies furthest from 1, and that distance in %."""
    if not ratios:
        raise spice.BenchError("no charge gain to judge")
    values = {name: float(ratio) for name, ratio in ratios.items()}
    if not all(np.isfinite(value) and value > 0 for value in values.values()):
        raise spice.BenchError("a charge gain ratio is not finite and positive")
    name = max(values, key=lambda key: abs(values[key] - 1))
    return name, abs(values[name] - 1) * 100


# RESET OVERLAP

def run_overlap(run, name, folder, code, vcp, seed=None):
    """Both-on time of the outputs with the edges together, held vcp, optionally on one mismatch seed."""
    def attempt(step):
        body, names = charge_gain.pulsed_deck(run, code, vcp, 0.0, OVERLAP_CYCLES, step)
        if seed is not None:
            body = ".param mismatch=1\n" + body
        text = spice.deck_text(f"* reset overlap, code {code}, vcp {vcp:.4f} V, seed {seed}", body, run)
        if seed is not None:
            text = seeded(text, seed)
        return spice.measures(spice.run_deck(name, text, folder), names)

    values = OVERLAP_LADDER.run(name, folder, attempt)
    width = charge_gain.overlap(values)
    if not 0 < width < 1e-9:
        raise spice.BenchError(f"reset overlap of {width * 1e12:.4g} ps in {name}")
    return width


def overlap_floor(nominals, seeded_point, values):
    """Least mean - 3 sigma over the points, with sigma and the mean's shift from the seeds at one point.

    nominals maps each point to its overlap without mismatch, values holds the overlaps of the
    seeds at seeded_point. Each point's mean is its nominal moved by the seeds' mean less the
    seeded point's nominal.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise spice.BenchError("the overlap needs two finite seeds or more")
    if seeded_point not in nominals:
        raise spice.BenchError(f"no nominal overlap at the seeded point {seeded_point}")
    if not all(np.isfinite(value) for value in nominals.values()):
        raise spice.BenchError("a nominal overlap is not finite")
    sigma = float(np.std(values, ddof=1))
    shift = float(np.mean(values)) - nominals[seeded_point]
    floors = {point: nominal + shift - 3 * sigma for point, nominal in nominals.items()}
    point = min(floors, key=floors.get)
    return {"least": floors[point], "point": point, "sigma": sigma, "mean": float(np.mean(values))}


# FILTER FORCING

def forcing_deck(run):
    """The filter forced from 0.2 V to VDD - 0.2 V through 150 ohm, the force buffer's full allowance."""
    body = f"""
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vbuffer buffer 0 pwl(0 0.2 10p {{vdd-0.2}})
rbuffer buffer vforce 150
xlpf vcp vtune vforce high vdd 0 lpf
.ic v(vcp)=0.2 v(xlpf.c1top)=0.2 v(vtune)=0.2
.options method=trap
.tran 20p {FORCE_TIME + 1e-9:.6e}
.meas tran vcp_end find v(vcp) at={FORCE_TIME + 10e-12:.6e}
.meas tran c1top_end find v(xlpf.c1top) at={FORCE_TIME + 10e-12:.6e}
.meas tran vtune_end find v(vtune) at={FORCE_TIME + 10e-12:.6e}
"""
    return body, ["vcp_end", "c1top_end", "vtune_end"]


def leakage_deck(run):
    """Current through the open forcing switch with vforce and vcp at opposite ends of the window."""
    vdd = run["vdd"]
    body = [
        "vsupply vdd 0 {vdd}",
        "vforce vforce 0 0.2",
        "vhold hold 0 {vdd-0.2}",
        "vsense hold vcp 0",
        "xlpf vcp vtune vforce 0 vdd 0 lpf",
        ".control",
        "op",
        "let leak_high = i(vsense)",
        "print leak_high",
        f"alter vforce dc = {vdd - 0.2:.5f}",
        "alter vhold dc = 0.2",
        "op",
        "let leak_low = i(vsense)",
        "print leak_low",
        ".endc",
    ]
    return "\n".join(body), ["leak_high", "leak_low"]


# FIGURES

def gain_figures(run):
    """Charge gain against Icp at each trim tap, end code and span, and the worst error."""
    figures = {}
    spans = [span * 1e-12 for span in GAIN_SPANS_PS]
    offsets = sorted([-span for span in spans] + spans)
    ratios = {}
    for tap, share in GAIN_TAPS.items():
        for code in GAIN_CODES:
            case = f"{tap}_code{code}"
            gain = charge_gain.pulsed_gain(run, run["dir"] / f"gain_{case}", code, share * run["vdd"], offsets,
                                           GAIN_CYCLES, GAIN_LADDER)
            figures[f"icp_{case}_ua"] = gain["dc_a"] * 1e6
            for span, span_ps in zip(spans, GAIN_SPANS_PS):
                slope = span_gain(gain["set_offsets_s"], gain["offsets_s"], gain["charges_c"], span)
                ratios[f"{case}_{span_ps}ps"] = slope / gain["dc_a"]
                figures[f"charge_gain_{case}_{span_ps}ps"] = slope / gain["dc_a"]
                if span_ps == min(GAIN_SPANS_PS):
                    figures[f"gain_near_zero_{case}_ua"] = slope * 1e6
    worst_case, worst = worst_gain_error(ratios)
    figures["charge_gain_error_worst_pct"] = worst
    print(f"charge gain furthest from Icp at {worst_case}: {ratios[worst_case]:.4f}", file=sys.stderr)
    return figures


def overlap_figures(run):
    """Reset overlap at each trim tap and end code, and its least mean - 3 sigma over the seeds."""
    figures = {}
    folder = run["dir"] / "overlap"
    nominals = {}
    for tap, share in GAIN_TAPS.items():
        for code in GAIN_CODES:
            case = f"{tap}_code{code}"
            nominals[case] = run_overlap(run, f"overlap_{case}", folder, code, share * run["vdd"])
            figures[f"reset_overlap_{case}_ps"] = nominals[case] * 1e12
    least = min(nominals, key=nominals.get)
    tap, code = least.split("_code")
    seeds = [run_overlap(run, f"overlap_seed{seed:02d}", folder, int(code), GAIN_TAPS[tap] * run["vdd"], seed)
             for seed in OVERLAP_SEEDS]
    print(f"reset overlap seeds at {least}: " + " ".join(f"{value * 1e12:.2f}" for value in seeds), file=sys.stderr)
    floor = overlap_floor(nominals, least, seeds)
    figures["reset_overlap_seed_mean_ps"] = floor["mean"] * 1e12
    figures["reset_overlap_sigma_ps"] = floor["sigma"] * 1e12
    figures["reset_overlap_least_3sigma_ps"] = floor["least"] * 1e12
    return figures


def main():
    run = spice.corner()
    vdd = run["vdd"]
    figures = {}

    body, names = current_deck(run)
    output = spice.run_deck("currents", spice.deck_text("* pump currents", body, run), run["dir"] / "currents")
    current = spice.measures(output, names)
    figures.update(current_figures(run, current))

    period = 1 / FREF
    charges = {}
    for offset_ps in OFFSETS_PS:
        label = f"offset_{'m' if offset_ps < 0 else 'p'}{abs(offset_ps)}"
        values = run_transient(run, label, period, offset_ps * 1e-12)
        charges[offset_ps] = values
        tag = f"{'minus' if offset_ps < 0 else 'plus'}{abs(offset_ps)}"
        figures[f"offset_{tag}_ps"] = values["offset"] * 1e12
        figures[f"charge_{tag}_fc"] = values["charge"] * 1e15
        if offset_ps == 0:
            figures["pfd_reset_width_ps"] = (
                min(values["up_fall"], values["dn_fall"]) - max(values["up_rise"], values["dn_rise"])
            ) * 1e12
            figures["power_pfd_uw"] = -values["i_pfd"] * vdd * 1e6
            figures["power_cp_uw"] = -values["i_cp"] * vdd * 1e6
            figures["power_bias_uw"] = -values["i_bias"] * vdd * 1e6
    figures["power_total_uw"] = figures["power_pfd_uw"] + figures["power_cp_uw"] + figures["power_bias_uw"]

    # Detector gain as a pump current, near zero and at +-20 ps; equal values mean no dead zone.
    # Four cycles after the hold the dump buffer has not settled, and these read about 7% under
    # the charge gain of the 24-cycle runs of gain_figures at tt.
    for span in (5, 20):
        high, low = charges[span], charges[-span]
        figures[f"gain_{span}ps_ua"] = (high["charge"] - low["charge"]) / (high["offset"] - low["offset"]) * 1e6
    figures["gain_ratio_near_zero"] = figures["gain_5ps_ua"] / figures["gain_20ps_ua"]

    # Hold: up stays high for 1.6 ns of the 1.78 ns half-period, so its dynamic node floats that long.
    hold = run_transient(run, "hold", 1 / FREF_MAX, HOLD_OFFSET)
    figures["hold_offset_ps"] = hold["offset"] * 1e12
    up_mid = current[f"up{TRIM_NOMINAL}_p{WINDOW_POINTS // 2}"]
    figures["hold_charge_ratio"] = hold["charge"] / (up_mid * hold["offset"])

    body, names = forcing_deck(run)
    output = spice.run_deck("forcing", spice.deck_text("* pump forcing", body, run), run["dir"] / "forcing")
    forced = spice.measures(output, names)
    figures["force_error_mv"] = max(abs(vdd - 0.2 - value) for value in forced.values()) * 1e3
    body, names = leakage_deck(run)
    output = spice.run_deck("leakage", spice.deck_text("* pump leakage", body, run), run["dir"] / "leakage")
    leak = spice.measures(output, names)
    figures["force_switch_leak_na"] = max(abs(value) for value in leak.values()) * 1e9

    figures.update(gain_figures(run))
    figures.update(overlap_figures(run))

    figures["stalled_decks"] = len(LADDER.stalls) + len(GAIN_LADDER.stalls) + len(OVERLAP_LADDER.stalls)
    figures["cpu_minutes"] = spice.cpu_minutes()
    spice.report(figures)
    failures = []
    if figures["pfd_reset_width_ps"] < MIN_RESET_PS:
        failures.append(f"reset width {figures['pfd_reset_width_ps']:.1f} ps is under {MIN_RESET_PS} ps")
    if figures["reset_overlap_least_3sigma_ps"] < MIN_RESET_PS:
        failures.append(f"reset overlap at mean - 3 sigma {figures['reset_overlap_least_3sigma_ps']:.1f} ps "
                        f"is under {MIN_RESET_PS} ps")
    if figures["charge_gain_error_worst_pct"] > MAX_GAIN_ERROR_PCT:
        failures.append(f"charge per cycle {figures['charge_gain_error_worst_pct']:.2f}% off Icp times the offset")
    if figures["icp_mismatch_worst_pct"] > MAX_MISMATCH_PCT:
        failures.append(f"up/down mismatch {figures['icp_mismatch_worst_pct']:.1f}% is over {MAX_MISMATCH_PCT}%")
    if figures["icp_drift_worst_pct"] > MAX_DRIFT_PCT:
        failures.append(f"pump current drifts {figures['icp_drift_worst_pct']:.2f}% over the window")
    if not (figures["charge_plus20_fc"] > 0 > figures["charge_minus20_fc"]):
        failures.append("charge does not follow the sign of the phase offset")
    if figures["force_error_mv"] > MAX_FORCE_ERROR_MV:
        failures.append(f"forcing leaves {figures['force_error_mv']:.2f} mV after {FORCE_TIME * 1e9:.0f} ns")
    for failure in failures:
        print(f"check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.BenchError as error:
        spice.fail(str(error))
