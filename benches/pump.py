"""Detector, pump, bias and filter at one corner: reset width, pump currents, charge per cycle and power."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import spice  # noqa: E402

FREF = 250e6
FREF_MAX = 281.25e6
TRIM_NOMINAL = 16
TRIM_BITS = 6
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


# DRIVERS

def has_refbuf(run):
    return ".subckt refbuf" in run["netlist"].read_text().lower()


def clock_drivers(run, period, offset):
    """ref_clk and fb_clk from PULSE sources behind 50 ohm, through refbuf or a kit inverter."""
    edge = 30e-12
    high = period / 2 - edge
    lines = ["* CLOCKS BEHIND 50 OHM"]
    if has_refbuf(run):
        for name, delay in (("ref", period / 2), ("fb", period / 2 + offset)):
            lines += [
                f"v{name}_source {name}_source 0 pulse(0 {{vdd}} {delay:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e})",
                f"r{name}_source {name}_source {name}_in 50",
                f"c{name}_in {name}_in 0 {{5f*cap_scale*wire_scale}}",
                f"x{name}_buffer {name}_in {name}_clk vdd 0 refbuf",
            ]
    else:
        # The inverter turns the source's falling edge into the clock's rising edge.
        for name, delay in (("ref", period / 2), ("fb", period / 2 + offset)):
            lines += [
                f"v{name}_source {name}_source 0 pulse({{vdd}} 0 {delay:.6e} {edge:.3e} {edge:.3e} {high:.6e} {period:.6e})",
                f"r{name}_source {name}_source {name}_in 50",
                f"c{name}_in {name}_in 0 {{5f*cap_scale*wire_scale}}",
                f"N{name}_p {name}_clk {name}_in vdd vdd pmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}",
                f"N{name}_n {name}_clk {name}_in 0 0 nmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}",
            ]
    return "\n".join(lines)


def trim_levels(code):
    if not 0 <= code < 1 << TRIM_BITS:
        raise spice.BenchError(f"trim code {code} is outside 0..{(1 << TRIM_BITS) - 1}")
    return " ".join("high" if (code >> k) & 1 else "0" for k in range(TRIM_BITS))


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

def detector_wire_loads(vcp_node="vcp"):
    """Wire loads of the detector, pump and filter nets, with the pump's output on vcp_node."""
    loads = [("ref_clk", "ref_clk", "1f"), ("fb_clk", "fb_clk", "1f"), ("pfd_hold", "pfd_hold", "1f"),
             ("up", "up", "1f"), ("upb", "upb", "1f"), ("dn", "dn", "1f"), ("dnb", "dnb", "1f"),
             ("ibias", "ibias", "1f"), ("ncomp", "ncomp", "1f"), ("vcp", vcp_node, "1f"),
             ("vtune", "vtune", "2f"), ("vforce", "vforce", "1f")]
    return "\n".join(f"cw_{name} {node} 0 {{{load}*cap_scale*wire_scale}}" for name, node, load in loads)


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

    figures["stalled_decks"] = len(LADDER.stalls)
    figures["cpu_minutes"] = spice.cpu_minutes()
    spice.report(figures)
    failures = []
    if figures["pfd_reset_width_ps"] < MIN_RESET_PS:
        failures.append(f"reset width {figures['pfd_reset_width_ps']:.1f} ps is under {MIN_RESET_PS} ps")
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
