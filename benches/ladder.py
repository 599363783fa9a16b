"""Ladder bench: fine-window accuracy, force buffer offset and settling, idle leakage into vcp, supply power."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

STRING_UNITS = 144
WINDOW_START = 56
FORCE_TOLERANCE = 2e-3
CODE_TOLERANCE = 0.25
INPUTS = ["code0", "code1", "code2", "code3", "code4", "tap0", "tap1", "force"]

# TRANSIENT SCHEDULE
# The windows leave room for a forcing path several times slower than its 150 ohm target,
# so that a slow filter still gives a settling time rather than no figure.
TAP0_STEP = 20e-9
TAP1_STEP = 320e-9
CODE_STEP = 720e-9
FULL_STEP = 780e-9
STOP = 940e-9
FLAT_WINDOW = 10e-9
EDGE = 20e-12


# MEASUREMENTS

def ideal_fine(code, vdd):
    """Ideal fine-window tap for a 5-bit code."""
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} is outside the 5-bit window")
    return (WINDOW_START + code) / STRING_UNITS * vdd


def worst_code_error(measured, ideal, lsb):
    """Largest |measured - ideal| over the codes, in codes, and the code where it occurs."""
    if not measured or set(measured) != set(ideal):
        raise BenchError("measured and ideal values must cover the same codes")
    if not lsb > 0:
        raise BenchError("the code step must be positive")
    errors = {code: abs(measured[code] - ideal[code]) / lsb for code in measured}
    if not all(np.isfinite(value) for value in errors.values()):
        raise BenchError("a measured or ideal value is not finite")
    code = max(errors, key=errors.get)
    return errors[code], code


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


def settling_time(time, signal, start, stop, tolerance):
    """Time from start until signal stays within tolerance of its value at stop.

    The value at stop is the mean of the last FLAT_WINDOW, and the signal must stay
    within a quarter of the tolerance over that window, or the step has not settled.
    """
    time, signal = measure.waveform(time, signal)
    if not (time[0] <= start < stop - FLAT_WINDOW and stop <= time[-1]):
        raise BenchError(f"window {start:.3g} to {stop:.3g} s is not inside the waveform")
    tail = (time >= stop - FLAT_WINDOW) & (time <= stop)
    if np.count_nonzero(tail) < 3:
        raise BenchError("too few points at the end of the window")
    final = float(np.mean(signal[tail]))
    if np.max(np.abs(signal[tail] - final)) > tolerance / 4:
        raise BenchError(f"signal still moves at {stop:.3g} s, so the step has not settled")
    window = (time >= start) & (time <= stop)
    outside = np.nonzero(window & (np.abs(signal - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    # Interpolate where the last excursion re-enters the band.
    k = outside[-1]
    error0 = abs(signal[k] - final) - tolerance
    error1 = abs(signal[k + 1] - final) - tolerance
    crossing = time[k] + (time[k + 1] - time[k]) * error0 / (error0 - error1)
    return float(crossing - start)


# DECKS

def logic_levels(code, tap0=0, tap1=0, force=1):
    """Logic value of every ladder input for one state."""
    bits = {f"code{b}": (code >> b) & 1 for b in range(5)}
    bits.update(tap0=tap0, tap1=tap1, force=force)
    return bits


def drivers(sources):
    """Every input through 50 ohm and a kit inverter, so each source holds the complement."""
    lines = []
    for name in INPUTS:
        lines += [
            f"vsource_{name} source_{name} vss {sources[name]}",
            f"rsource_{name} source_{name} drive_{name} 50",
            f"Nn_drive_{name} {name} drive_{name} vss vss nmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}",
            f"Np_drive_{name} {name} drive_{name} vdd vdd pmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}",
            f"cw_{name} {name} vss {{1f*cap_scale*wire_scale}}",
        ]
    return lines


def circuit(sources, held_vcp=False):
    """Ladder with the real bias and filter, the loads of their next stages and the input drivers.

    With held_vcp a source holds vcp through a sense source, which reads the current into vcp.
    """
    lines = [
        "* SUPPLIES",
        "* The ladder has its own source so that its power is read alone.",
        "vsupply vdd 0 {vdd}",
        "vladder vdd_ladder 0 {vdd}",
        "vground vss 0 0",
        "",
        "* BLOCKS",
        "xladder code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd_ladder vss ladder",
        "xbias ibias ncomp vdd vss bias",
        "xlpf vcp vtune vforce force vdd vss lpf",
        "",
        "* NEXT STAGES",
        "* pump reference diode on ibias, comparator input device and the monitor's hold",
        "* capacitor on vref_mon, vco_bias input on vtune",
        "Nload_ibias ibias ibias vdd vdd pmos_lvt l=42n nfin=36 asej={junction_area(36)} adej={junction_area(36)} psej={junction_perimeter(36)} pdej={junction_perimeter(36)} delvtrand={dvt(36)}",
        "Nload_vref_mon vss vref_mon vss vss nmos_lvt l=21n nfin=32 asej={junction_area(32)} adej={junction_area(32)} psej={junction_perimeter(32)} pdej={junction_perimeter(32)} delvtrand={dvt(32)}",
        "Cload_vref_mon vref_mon vss {100f*cap_scale}",
        "Nload_vtune vss vtune vss vss nmos_lvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}",
        "",
        "* WIRE LOADS",
        "cw_ncomp ncomp vss {1f*cap_scale*wire_scale}",
        "cw_ibias ibias vss {1f*cap_scale*wire_scale}",
        "cw_vref_mon vref_mon vss {1f*cap_scale*wire_scale}",
        "cw_vforce vforce vss {1f*cap_scale*wire_scale}",
        "cw_vcp vcp vss {1f*cap_scale*wire_scale}",
        "cw_vtune vtune vss {2f*cap_scale*wire_scale}",
        "",
        "* INPUT DRIVERS",
    ]
    if held_vcp:
        lines[-1:-1] = ["* VCP HOLD", "vhold hold vss {vdd/2}", "vsense vcp hold 0", ""]
    return "\n".join(lines + drivers(sources))


def dc_body(vdd):
    """Operating points of the states read by the bench, one after another."""
    states = {
        "code0": logic_levels(0),
        "code16": logic_levels(16),
        "code31": logic_levels(31),
        "tap0": logic_levels(16, tap0=1),
        "tap1": logic_levels(16, tap1=1),
        "off": logic_levels(16, force=0),
    }
    first = states["code0"]
    body = [circuit({name: f"dc {vdd * (1 - first[name]):.6g}" for name in INPUTS}), ".control"]
    for state, levels in states.items():
        for name in INPUTS:
            body.append(f"alter vsource_{name} dc = {vdd * (1 - levels[name]):.6g}")
        # A failed op must leave no vector behind for the next read.
        body += [
            "destroy all",
            "op",
            f"let {state}_vref_mon = v(vref_mon)",
            f"let {state}_vforce = v(vforce)",
            f"let {state}_supply = -i(vladder)",
            f"print {state}_vref_mon {state}_vforce {state}_supply",
        ]
    body += [".endc"]
    return "\n".join(body), list(states)


def leak_body(vdd):
    """Current into a held vcp with forcing off, at the window edges and mid-window."""
    levels = logic_levels(16, force=0)
    body = [circuit({name: f"dc {vdd * (1 - levels[name]):.6g}" for name in INPUTS}, held_vcp=True), ".control"]
    names = []
    for label, level in leak_levels(vdd).items():
        body += [
            f"alter vhold dc = {level:.6g}",
            "destroy all",
            "op",
            # vsense carries current from the filter's vcp into the holding source.
            f"let leak_{label} = i(vsense)",
            f"let vforce_{label} = v(vforce)",
            f"print leak_{label} vforce_{label}",
        ]
        names += [f"leak_{label}", f"vforce_{label}"]
    body.append(".endc")
    return "\n".join(body), names


def leak_levels(vdd):
    return {"low": 0.20, "mid": vdd / 2, "high": vdd - 0.20}


def pwl(points, vdd):
    """PWL source for a logic schedule [(time, value)], inverted for the driver."""
    values = [(0.0, points[0][1])]
    for time, value in points[1:]:
        values += [(time, values[-1][1]), (time + EDGE, value)]
    return "pwl(" + " ".join(f"{t:.6g} {vdd * (1 - v):.6g}" for t, v in values) + ")"


def transient_body(vdd, output):
    """Code 16, then tap0, then tap1, then code steps from 16 to 15 and 15 to 31 with tap1 held."""
    schedule = {name: [(0.0, level)] for name, level in logic_levels(16).items()}
    schedule["tap0"] += [(TAP0_STEP, 1), (TAP1_STEP, 0)]
    schedule["tap1"] += [(TAP1_STEP, 1)]
    for b, level in logic_levels(15).items():
        if b.startswith("code"):
            schedule[b] += [(CODE_STEP, level)]
    for b, level in logic_levels(31).items():
        if b.startswith("code"):
            schedule[b] += [(FULL_STEP, level)]
    sources = {name: pwl(points, vdd) for name, points in schedule.items()}
    body = [
        circuit(sources),
        ".options method=trap",
        ".control",
        f"tran 10p {STOP:.6g} 0 50p",
        f"wrdata {output} v(vtune) v(xlpf.c1top) v(vforce) v(vref_mon)",
        ".endc",
    ]
    return "\n".join(body)


# BENCH

def main():
    run = spice.corner()
    vdd = run["vdd"]
    lsb = vdd / STRING_UNITS
    folder = run["dir"] / "ladder"

    body, states = dc_body(vdd)
    output = spice.run_deck("ladder_dc", spice.deck_text("ladder dc", body, run), folder)
    names = [f"{state}_{quantity}" for state in states for quantity in ("vref_mon", "vforce", "supply")]
    dc = spice.measures(output, names)

    wave = folder / "ladder_tran.txt"
    if wave.exists():
        wave.unlink()
    text = spice.deck_text("ladder transient", transient_body(vdd, wave.name), run)
    spice.run_deck("ladder_tran", text, folder)
    time, signals = spice.read_wrdata(wave, ["vtune", "c1top", "vforce", "vref_mon"])

    measured = {code: dc[f"code{code}_vref_mon"] for code in (0, 16, 31)}
    ideal = {code: ideal_fine(code, vdd) for code in measured}
    worst, _ = worst_code_error(measured, ideal, lsb)

    figures = {}
    for code in measured:
        figures[f"vref_mon_code{code}_v"] = measured[code]
        figures[f"vref_mon_code{code}_ideal_v"] = ideal[code]
    figures["vref_mon_worst_error_codes"] = worst
    for tap, fraction in (("tap0", 1 / 3), ("tap1", 2 / 3)):
        figures[f"vforce_{tap}_v"] = dc[f"{tap}_vforce"]
        figures[f"buffer_offset_{tap}_mv"] = (dc[f"{tap}_vforce"] - fraction * vdd) * 1e3
    figures["buffer_offset_code16_mv"] = (dc["code16_vforce"] - vdd / 2) * 1e3

    steps = (("tap0", TAP0_STEP, TAP1_STEP - 5e-9), ("tap1", TAP1_STEP, CODE_STEP - 5e-9))
    for tap, start, stop in steps:
        for node in ("vtune", "c1top"):
            settle = settling_time(time, signals[node], start, stop, FORCE_TOLERANCE)
            figures[f"settle_{node}_{tap}_ns"] = settle * 1e9
    code_settle = settling_time(time, signals["vref_mon"], CODE_STEP, FULL_STEP - 5e-9, CODE_TOLERANCE * lsb)
    figures["settle_vref_mon_code_step_ns"] = code_settle * 1e9
    full_settle = settling_time(time, signals["vref_mon"], FULL_STEP, STOP, CODE_TOLERANCE * lsb)
    figures["settle_vref_mon_full_step_ns"] = full_settle * 1e9

    body, names = leak_body(vdd)
    output = spice.run_deck("ladder_leak", spice.deck_text("ladder idle leakage", body, run), folder)
    leak = spice.measures(output, names)
    currents = {}
    for label, level in leak_levels(vdd).items():
        currents[label] = leak[f"leak_{label}"]
        figures[f"vcp_leak_{label}_na"] = currents[label] * 1e9
        figures[f"vforce_idle_{label}_mv"] = (leak[f"vforce_{label}"] - level) * 1e3
    figures["vcp_leak_worst_na"] = largest_magnitude(list(currents.values())) * 1e9

    forced = max(dc[f"{state}_supply"] for state in ("code16", "tap0", "tap1"))
    figures["power_force_on_uw"] = forced * vdd * 1e6
    figures["power_force_off_uw"] = dc["off_supply"] * vdd * 1e6
    figures["cpu_minutes"] = spice.cpu_minutes()
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
