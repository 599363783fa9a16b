"""Loop noise from .noise at the blocks' operating points, and the reference spur of the detector and pump in lock."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import measure  # noqa: E402
import noise  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

POINTS_PER_DECADE = 20
FLICKER_FACTOR = 10.0
BAND = noise.BAND_HZ
# The receiver's output node rolls off in the tens of GHz, so its noise is integrated to 1 THz.
EDGE_NOISE_TOP = 1e12
EDGE_NOISE_POINTS = 10
EDGE_NOISE_ROLLOFF = 0.01
CHECK_RESISTOR = 10e3
CHECK_TOLERANCE = 0.02
TRIP_STEPS = 280
REFERENCE_EDGE = 50e-12
SLOPE_STOP = 1.2e-9
SPUR_SETTLE_CYCLES = 4
SPUR_CYCLES = 4
SPUR_STEP = 2e-12


def grid():
    decades = int(round(np.log10(BAND[1] / BAND[0])))
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), decades * POINTS_PER_DECADE + 1)


def read_spectrum(path):
    """A wrdata file of onoise_spectrum as frequencies and PSD (V^2/Hz)."""
    frequency, columns = spice.read_wrdata(path, ["noise"])
    if np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise BenchError(f"{path} has no rising frequency axis")
    return frequency, columns["noise"] ** 2


def on_grid(frequency, density, offsets):
    """A PSD moved onto the offset grid, log-log between its points; the grid must lie inside."""
    if offsets[0] < frequency[0] * (1 - 1e-6) or offsets[-1] > frequency[-1] * (1 + 1e-6):
        raise BenchError("the .noise sweep does not cover the offset grid")
    if np.any(density <= 0):
        raise BenchError("a .noise density is zero or negative")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(density)))


# PUMP

def pump_noise_deck(run, points):
    """The pump with its bias into vcp held at each lock point's vtune, both currents on and both off.

    A CCVS reads the holding source's current, so the noise voltage of meter_NAME is the noise
    current into vcp in A/sqrt(Hz). A resistor to a held node checks the reading against 4kT/R.
    """
    steering = {"on": "high 0 high 0", "off": "0 high 0 high"}
    body = ["vsupply vdd 0 {vdd}", "vcontrol high 0 {vdd}"]
    cases = []
    for point in points:
        for state, levels in steering.items():
            name = f"{point['label']}_{state}"
            cases.append(name)
            body += [
                f"xbias_{name} ibias_{name} ncomp_{name} vdd 0 bias",
                f"xcp_{name} {levels} {pump.trim_levels(point['trim'])} high ibias_{name} ncomp_{name} pump_{name} "
                "vdd 0 cp",
                f"cw_ibias_{name} ibias_{name} 0 {{1f*cap_scale*wire_scale}}",
                f"cw_ncomp_{name} ncomp_{name} 0 {{1f*cap_scale*wire_scale}}",
                f"cw_pump_{name} pump_{name} 0 {{1f*cap_scale*wire_scale}}",
                f"vsense_{name} pump_{name} hold_{name} 0",
                f"vhold_{name} hold_{name} 0 dc {point['vtune']:.6f} ac 1",
                f"hmeter_{name} meter_{name} 0 vsense_{name} 1",
            ]
    body += [
        "vhold_check hold_check 0 dc 0.3 ac 1",
        "vsense_check hold_check check 0",
        f"rcheck check 0 {{{CHECK_RESISTOR:g}*res_scale}}",
        "hmeter_check meter_check 0 vsense_check 1",
    ]
    cases.append("check")
    control = [".control"]
    for k, name in enumerate(cases):
        control += [
            f"noise v(meter_{name}) vhold_{name} dec {POINTS_PER_DECADE} {BAND[0]:.6g} {BAND[1]:.6g}",
            f"setplot noise{2 * k + 1}",
            f"wrdata {name}.dat onoise_spectrum",
        ]
    control.append(".endc")
    return "\n".join(body + control), cases


def resistor_check(run, frequency, density):
    """The check resistor's current noise against 4kT/R at the corner's temperature and res_scale."""
    resistance = CHECK_RESISTOR * run["res_scale"]
    expected = noise.thermal(resistance, run["temp"]) / resistance**2
    error = float(np.max(np.abs(density / expected - 1)))
    if error > CHECK_TOLERANCE:
        raise BenchError(f".noise reads the check resistor {error * 100:.3g}% off 4kT/R")
    return error


def pump_noise(run, points, folder):
    """Noise current into vcp (A^2/Hz on the offset grid) at each lock point, both on and both off."""
    body, cases = pump_noise_deck(run, points)
    spice.run_deck("pump_noise", spice.deck_text("* pump noise current into vcp", body, run), folder)
    offsets = grid()
    frequency, density = read_spectrum(Path(folder) / "check.dat")
    check = resistor_check(run, frequency, density)
    results = {"offsets_hz": offsets, "check_error": check}
    for point in points:
        results[point["label"]] = {
            state: on_grid(*read_spectrum(Path(folder) / f"{point['label']}_{state}.dat"), offsets)
            for state in ("on", "off")
        }
    return results


# REFERENCE RECEIVER EDGE

def refbuf_circuit(source):
    """refbuf behind 50 ohm, loaded by the detector's reference input held in reset and its wire."""
    return f"""
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vlow low 0 0
vref_source ref_source 0 {source}
rref_source ref_source ref_in 50
cw_ref_in ref_in 0 {{5f*cap_scale*wire_scale}}
xrefbuf ref_in ref_clk vdd 0 refbuf
cw_ref_clk ref_clk 0 {{1f*cap_scale*wire_scale}}
xpfd ref_clk low high up upb dn dnb vdd 0 pfd
cw_up up 0 {{1f*cap_scale*wire_scale}}
cw_upb upb 0 {{1f*cap_scale*wire_scale}}
cw_dn dn 0 {{1f*cap_scale*wire_scale}}
cw_dnb dnb 0 {{1f*cap_scale*wire_scale}}
"""


def trip_level(levels, outputs, vdd):
    """Input level where the output crosses VDD/2, interpolated; the output must cross once."""
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.size < 2 or levels.shape != outputs.shape or not np.all(np.isfinite(outputs)):
        raise BenchError("the transfer sweep is short or garbled")
    above = outputs > vdd / 2
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size != 1:
        raise BenchError(f"the output crosses VDD/2 {changes.size} times over the sweep")
    k = changes[0]
    share = (vdd / 2 - outputs[k]) / (outputs[k + 1] - outputs[k])
    return float(levels[k] + share * (levels[k + 1] - levels[k]))


def edge_slope(time_axis, wave, level, edge="rise"):
    """dV/dt at the first crossing of level, from the points either side."""
    crossings = measure.crossings(time_axis, wave, level, edge)
    if crossings.size == 0:
        raise BenchError(f"no {edge} edge through {level:.3g} V")
    k = int(np.searchsorted(time_axis, crossings[0]))
    k = min(max(k, 1), time_axis.size - 1)
    slope = (wave[k] - wave[k - 1]) / (time_axis[k] - time_axis[k - 1])
    if (edge == "rise") != (slope > 0):
        raise BenchError(f"the {edge} edge runs the wrong way")
    return abs(float(slope))


def edge_sigma(density_frequency, density, slope, factor=1.0):
    """sigma_t = sqrt(integral of the output noise) / slope, the flicker share scaled by factor."""
    if not slope > 0:
        raise BenchError(f"edge slope of {slope} V/s")
    if density[-1] > EDGE_NOISE_ROLLOFF * np.max(density):
        raise BenchError("the output noise has not rolled off at the top of the sweep")
    white, flicker = noise.flicker_fit(density_frequency, density)
    scaled = noise.flicker_scaled(density_frequency, density, factor, white, flicker)
    variance = noise.integrate(density_frequency, scaled, BAND[0], density_frequency[-1])
    return float(np.sqrt(variance) / slope)


def refbuf_edge(run, folder):
    """refbuf's rising-edge jitter by the usual estimate: output noise at the trip point over the edge slope.

    With the input held at the trip point both inverters sit at their highest gain, so the
    first stage's noise counts at the second's small-signal gain for the whole band and the
    estimate reads high.
    """
    vdd = run["vdd"]
    folder = Path(folder)
    sweep = refbuf_circuit("dc 0") + f"""
.control
dc vref_source 0 {vdd:.6f} {vdd / TRIP_STEPS:.6e}
wrdata transfer.dat v(ref_clk)
.endc
"""
    spice.run_deck("refbuf_transfer", spice.deck_text("* refbuf transfer", sweep, run), folder)
    levels, wave = spice.read_wrdata(folder / "transfer.dat", ["ref_clk"])
    trip = trip_level(levels, wave["ref_clk"], vdd)

    deck = refbuf_circuit(f"dc {trip:.6f} ac 1") + f"""
.control
noise v(ref_clk) vref_source dec {EDGE_NOISE_POINTS} {BAND[0]:.6g} {EDGE_NOISE_TOP:.6g}
setplot noise1
wrdata refbuf_noise.dat onoise_spectrum
.endc
"""
    spice.run_deck("refbuf_noise", spice.deck_text("* refbuf noise at its trip point", deck, run), folder)
    frequency, density = read_spectrum(folder / "refbuf_noise.dat")

    edge = f"pulse(0 {{vdd}} 0.2n {REFERENCE_EDGE:.4e} {REFERENCE_EDGE:.4e} 2n 4n)"
    transient = refbuf_circuit(edge) + spice.transient(1e-12, SLOPE_STOP, "refbuf_edge.dat", "v(ref_clk)")
    spice.run_deck("refbuf_edge", spice.deck_text("* refbuf edge", transient, run), folder)
    time_axis, wave = spice.read_wrdata(folder / "refbuf_edge.dat", ["ref_clk"])
    slope = edge_slope(time_axis, wave["ref_clk"], vdd / 2, "rise")
    return {
        "trip_v": trip, "slope_v_per_s": slope,
        "sigma_s": edge_sigma(frequency, density, slope),
        "sigma_raised_s": edge_sigma(frequency, density, slope, FLICKER_FACTOR),
    }


# SPUR

def ripple_amplitude(time_axis, wave, start, period, cycles):
    """Fundamental at 1/period of wave over whole cycles from start, with a straight-line drift removed."""
    time_axis = np.asarray(time_axis, dtype=float)
    wave = np.asarray(wave, dtype=float)
    stop = start + cycles * period
    if time_axis.size < 2 or time_axis[0] > start or time_axis[-1] < stop * (1 - 1e-9):
        raise BenchError("the run does not span the ripple window")
    if not np.all(np.isfinite(wave)):
        raise BenchError("the ripple waveform is not finite")
    grid_points = min(max(64 * cycles, 8 * int(np.ceil((stop - start) / np.min(np.diff(time_axis))))), 200000)
    uniform = np.linspace(start, stop, grid_points, endpoint=False)
    values = np.interp(uniform, time_axis, wave)
    # The drift and the fundamental are fitted together, because over whole cycles a ramp and a sine are not orthogonal.
    phase = 2 * np.pi * (uniform - start) / period
    basis = np.column_stack([np.ones_like(uniform), uniform - start, np.cos(phase), np.sin(phase)])
    (_, slope, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(cosine, sine)), float(slope)


def spur_dbc(kvco, amplitude, fref):
    """One narrow-band FM sideband: 20 log10(Kvco A1 / (2 fref))."""
    if not (kvco > 0 and amplitude > 0 and fref > 0):
        raise BenchError(f"spur of Kvco {kvco}, ripple {amplitude} V at {fref} Hz")
    return float(20 * np.log10(kvco * amplitude / (2 * fref)))


def spur_deck(run, point, offset):
    period = 1 / point["fref"]
    stop = (SPUR_SETTLE_CYCLES + SPUR_CYCLES + 1) * period
    vtune = point["vtune"]
    body = f"""
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}

{pump.clock_drivers(run, period, offset)}

* BLOCKS
* The hold sets the detector's state before the first edge.
vhold pfd_hold 0 pwl(0 {{vdd}} 0.8n {{vdd}} 0.85n 0)
xpfd ref_clk fb_clk pfd_hold up upb dn dnb vdd 0 pfd
xbias ibias ncomp vdd 0 bias
xcp up upb dn dnb {pump.trim_levels(point['trim'])} high ibias ncomp vcp vdd 0 cp
xlpf vcp vtune vforce 0 vdd 0 lpf
.ic v(vcp)={vtune:.6f} v(xlpf.c1top)={vtune:.6f} v(vtune)={vtune:.6f}

* WIRE LOADS
cw_ref_clk ref_clk 0 {{1f*cap_scale*wire_scale}}
cw_fb_clk fb_clk 0 {{1f*cap_scale*wire_scale}}
cw_pfd_hold pfd_hold 0 {{1f*cap_scale*wire_scale}}
cw_up up 0 {{1f*cap_scale*wire_scale}}
cw_upb upb 0 {{1f*cap_scale*wire_scale}}
cw_dn dn 0 {{1f*cap_scale*wire_scale}}
cw_dnb dnb 0 {{1f*cap_scale*wire_scale}}
cw_ibias ibias 0 {{1f*cap_scale*wire_scale}}
cw_ncomp ncomp 0 {{1f*cap_scale*wire_scale}}
cw_vcp vcp 0 {{1f*cap_scale*wire_scale}}
cw_vtune vtune 0 {{2f*cap_scale*wire_scale}}
cw_vforce vforce 0 {{1f*cap_scale*wire_scale}}

* The same abstol as the pump bench's detector run, for the same gate-charge noise.
.options abstol=1e-9
{spice.transient(SPUR_STEP, stop, "spur.dat", "v(vtune) v(ref_clk)")}
"""
    return body


def spur(run, point, offset, folder):
    """Ripple on vtune at fref with the edges at the lock offset, and its spur at the lock point's Kvco."""
    period = 1 / point["fref"]
    body = spur_deck(run, point, offset)
    spice.run_deck("spur", spice.deck_text(f"* reference spur {point['label']}", body, run), folder)
    time_axis, wave = spice.read_wrdata(Path(folder) / "spur.dat", ["vtune", "ref_clk"])
    edges = measure.crossings(time_axis, wave["ref_clk"], run["vdd"] / 2, "rise")
    if edges.size < SPUR_SETTLE_CYCLES + SPUR_CYCLES:
        raise BenchError(f"{edges.size} reference edges in the spur run")
    # The window starts half a cycle before an edge, so the edge's charge sits inside it.
    start = edges[SPUR_SETTLE_CYCLES - 1] - period / 2
    amplitude, drift = ripple_amplitude(time_axis, wave["vtune"], start, period, SPUR_CYCLES)
    return {"ripple_v": amplitude, "drift_v_per_s": drift,
            "spur_dbc": spur_dbc(point["kvco"], amplitude, point["fref"])}


def lock_offset(up, down, reset_s):
    """Edge offset that cancels the pump's mismatch charge in the reset pulse: (down - up) reset / mean."""
    if not (up > 0 and down > 0):
        raise BenchError("pump currents must be positive")
    return (down - up) * reset_s / (0.5 * (up + down))
