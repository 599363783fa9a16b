"""Loop noise by .noise at operating points and by node capacitance on the edge paths, and the reference spur in lock."""

import re
import sys
from collections import Counter
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import divider  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

# The noise bench's script in this folder has the loop model's module name, and the imports above
# put this folder first again, so the model's folder goes first just before the import.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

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
# At tt the ripple reads 0.2 to 0.8 dB higher at 4 ps than at 2 ps, and 1.4 dB higher at 5 ps.
# Each lock point's run has a ladder of its own.
SPUR_STEPS = (4e-12, 2e-12)
CAPACITANCE_FREQUENCY = 2e9
CAPACITANCE_CHECK = 1e-15
DETECTOR_FREF = 250e6
DIVIDER_TAP = 4e9
DIVIDER_PERIODS = 2
DIVIDER_SEED = 1
EDGE_STEP = 1e-12
# Nodes from each input to the output the pump or the detector sees, with the edge each takes.
DETECTOR_PATHS = {
    "reference": (("xpfd.rb", "fall"), ("up", "rise")),
    "feedback": (("xpfd.fb", "fall"), ("dn", "rise")),
}
DIVIDER_PATH = (
    ("xdiv16.eval1", "fall"), ("xdiv16.div2", "rise"), ("xdiv16.eval2", "fall"), ("xdiv16.div4", "rise"),
    ("xdiv16.eval3", "fall"), ("xdiv16.div8", "rise"), ("xdiv16.div16", "fall"), ("fb_clk", "rise"),
)
RECEIVER_PATH = (("xrefbuf.ref_inb", "fall"), ("ref_clk", "rise"))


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

def pump_noise_decks(run, points):
    """One deck a case: the pump with its bias into vcp held at a lock point's vtune, both currents
    on or both off, and one deck of the check resistor.

    A CCVS reads the holding source's current, so the noise voltage of meter_NAME is the noise
    current into vcp in A/sqrt(Hz). A resistor to a held node checks the reading against 4kT/R.
    Each case has a deck of its own because six pumps in one deck left ngspice without an
    operating point (tt, the doubled ring's lock points), though each one alone converges.
    """
    steering = {"on": "high 0 high 0", "off": "0 high 0 high"}
    decks = {}
    for point in points:
        for state, levels in steering.items():
            name = f"{point['label']}_{state}"
            decks[name] = [
                "vsupply vdd 0 {vdd}",
                "vcontrol high 0 {vdd}",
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
    decks["check"] = [
        "vhold_check hold_check 0 dc 0.3 ac 1",
        "vsense_check hold_check check 0",
        f"rcheck check 0 {{{CHECK_RESISTOR:g}*res_scale}}",
        "hmeter_check meter_check 0 vsense_check 1",
    ]
    for name, body in decks.items():
        body += [
            ".control",
            f"noise v(meter_{name}) vhold_{name} dec {POINTS_PER_DECADE} {BAND[0]:.6g} {BAND[1]:.6g}",
            "setplot noise1",
            f"wrdata {name}.dat onoise_spectrum",
            ".endc",
        ]
        decks[name] = "\n".join(body)
    return decks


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
    for name, body in pump_noise_decks(run, points).items():
        spice.run_deck(f"pump_noise_{name}", spice.deck_text("* pump noise current into vcp", body, run), folder)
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


# NODE CAPACITANCE

def netlist_cards(text):
    """Element and dot cards of a netlist, lower case, continuations joined; comments and .control blocks dropped."""
    cards = []
    inside_control = False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            inside_control = True
            continue
        if line.startswith(".endc"):
            inside_control = False
            continue
        if inside_control:
            continue
        if line.startswith("+"):
            if not cards:
                raise BenchError("the netlist starts with a continuation line")
            cards[-1] += " " + line[1:].strip()
            continue
        cards.append(line)
    return cards


def subcircuits(cards):
    """Ports and cards of every .subckt; a subcircuit left open fails."""
    cells = {}
    name = None
    for card in cards:
        tokens = card.split()
        if tokens[0] == ".subckt":
            if name is not None or len(tokens) < 2:
                raise BenchError(f"a nested or unnamed subcircuit at '{card}'")
            name = tokens[1]
            cells[name] = ([token for token in tokens[2:] if "=" not in token], [])
        elif tokens[0] == ".ends":
            if name is None:
                raise BenchError("an .ends with no .subckt")
            name = None
        elif name is not None:
            cells[name][1].append(card)
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return cells


def flatten(cards, cells, prefix="", nodes=None, depth=0):
    """Transistors and capacitors of cards, each node named as ngspice names it from the top.

    A transistor is (name, drain, gate, source, model, l, nfin); a capacitor (name, a, b, value text).
    """
    if depth > 8:
        raise BenchError("the subcircuits nest deeper than 8 levels")
    nodes = nodes or {}

    def node(local):
        if local == "0":
            return "0"
        return nodes.get(local, prefix + local)

    transistors, capacitors = [], []
    for card in cards:
        tokens = card.split()
        kind = tokens[0][0]
        if kind == "n":
            parameters = dict(token.split("=", 1) for token in tokens[5:] if "=" in token)
            if len(tokens) < 6 or "nfin" not in parameters or "l" not in parameters:
                raise BenchError(f"transistor card without four nodes, a model, l and nfin: '{card}'")
            nfin = spice.spice_number(parameters["nfin"])
            if nfin <= 0 or nfin != int(nfin):
                raise BenchError(f"nfin of {parameters['nfin']} on '{card}'")
            transistors.append((prefix + tokens[0], node(tokens[1]), node(tokens[2]), node(tokens[3]),
                                tokens[5], round(spice.spice_number(parameters["l"]), 12), int(nfin)))
        elif kind == "c":
            if len(tokens) < 4:
                raise BenchError(f"capacitor card without two nodes and a value: '{card}'")
            capacitors.append((prefix + tokens[0], node(tokens[1]), node(tokens[2]), tokens[3]))
        elif kind == "x":
            connections = [token for token in tokens[1:] if "=" not in token]
            if not connections or connections[-1] not in cells:
                raise BenchError(f"instance of an unknown subcircuit: '{card}'")
            ports, body = cells[connections[-1]]
            if len(connections) - 1 != len(ports):
                raise BenchError(f"{tokens[0]} connects {len(connections) - 1} nodes to {len(ports)} ports")
            inner = {port: node(outer) for port, outer in zip(ports, connections[:-1])}
            more_transistors, more_capacitors = flatten(body, cells, prefix + tokens[0] + ".", inner, depth + 1)
            transistors += more_transistors
            capacitors += more_capacitors
    return transistors, capacitors


def circuit(body, netlist_text):
    """The flattened bench body over the cells of the netlist."""
    cells = subcircuits(netlist_cards(netlist_text))
    if not cells:
        raise BenchError("the netlist holds no subcircuit")
    top = [card for card in netlist_cards(body) if not card.startswith(".")]
    return flatten(top, cells)


def deck_parameters(run):
    """Numeric .param values of the globals and the corner's header, the header's winning."""
    values = {}
    for path in (spice.SPICE / "globals.sp", run["header"]):
        for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", Path(path).read_text(), re.M | re.I):
            try:
                values[name.lower()] = spice.spice_number(value)
            except BenchError:
                continue
    missing = [name for name in ("cap_scale", "wire_scale") if name not in values]
    if missing:
        raise BenchError("the deck does not set " + ", ".join(missing))
    return values


def capacitor_value(text, parameters):
    """A capacitor's value: a product of numbers and deck parameters, in braces or bare."""
    product = 1.0
    for factor in text.strip().strip("{}").split("*"):
        factor = factor.strip()
        if factor in parameters:
            product *= parameters[factor]
        else:
            product *= spice.spice_number(factor)
    if not product > 0:
        raise BenchError(f"capacitor value {text} is not positive")
    return product


def node_load(transistors, capacitors, node, parameters):
    """Fins on node by (model, l, terminal), drains and sources alike, and the capacitance of its capacitors."""
    fins = Counter()
    for _, drain, gate, source, model, length, nfin in transistors:
        if gate == node:
            fins[(model, length, "gate")] += nfin
        for terminal in (drain, source):
            if terminal == node:
                fins[(model, length, "drain")] += nfin
    fixed = sum(capacitor_value(value, parameters) for _, a, b, value in capacitors
                if node in (a, b) and a != b)
    if not fins:
        raise BenchError(f"no transistor on node {node}")
    return fins, fixed


def node_capacitance(load, capacitances):
    fins, fixed = load
    total = fixed
    for (model, length, terminal), count in fins.items():
        if (model, length) not in capacitances:
            raise BenchError(f"no capacitance measured for {model} at l={length * 1e9:.3g} nm")
        total += count * capacitances[(model, length)][terminal]
    return total


def capacitance_deck(flavours):
    """Gate and drain capacitance of a 1-fin device of each flavour, gate and drain at VDD/2.

    The device carries one fin's share of the junctions, without the two region ends that a
    whole device adds once, so a node's capacitance errs low and its jitter high.

    A 1 V AC source drives the measured terminal and C = -Im(i) / (2 pi f). A 1 fF capacitor
    read the same way checks the sign and the scale.
    """
    omega = 2 * np.pi * CAPACITANCE_FREQUENCY
    body = ["vsupply vdd 0 {vdd}", "vcheck check 0 dc 0 ac 1", f"ccheck check 0 {CAPACITANCE_CHECK:g}"]
    names = ["c_check"]
    lets = [f"let c_check = -imag(i(vcheck)) / {omega:.9e}", "print c_check"]
    for k, (model, length) in enumerate(flavours):
        if model.startswith("pmos"):
            rail = "vdd"
        elif model.startswith("nmos"):
            rail = "0"
        else:
            raise BenchError(f"model {model} is neither nmos nor pmos")
        size = (f"{model} l={length * 1e9:.4g}n nfin=1 asej={{junction_area(1)}} adej={{junction_area(1)}} "
                "psej={2*fin_pitch} pdej={2*fin_pitch} delvtrand={dvt(1)}")
        body += [
            f"ngate_{k} gate_drain_{k} gate_{k} {rail} {rail} {size}",
            f"vgate_{k} gate_{k} 0 dc {{vdd/2}} ac 1",
            f"vgate_drain_{k} gate_drain_{k} 0 dc {{vdd/2}}",
            f"ndrain_{k} drain_{k} drain_gate_{k} {rail} {rail} {size}",
            f"vdrain_{k} drain_{k} 0 dc {{vdd/2}} ac 1",
            f"vdrain_gate_{k} drain_gate_{k} 0 dc {{vdd/2}}",
        ]
        for terminal in ("gate", "drain"):
            names.append(f"c_{terminal}_{k}")
            lets += [f"let c_{terminal}_{k} = -imag(i(v{terminal}_{k})) / {omega:.9e}", f"print c_{terminal}_{k}"]
    control = [".control", f"ac lin 1 {CAPACITANCE_FREQUENCY:.6g} {CAPACITANCE_FREQUENCY:.6g}"] + lets + [".endc"]
    return "\n".join(body + control), names


def fin_capacitances(run, flavours, folder):
    """{(model, l): {"gate": F, "drain": F}} for one fin of each flavour at the corner."""
    flavours = sorted(set(flavours))
    body, names = capacitance_deck(flavours)
    output = spice.run_deck("fin_capacitance", spice.deck_text("* capacitance per fin", body, run), folder)
    values = spice.measures(output, names)
    if abs(values["c_check"] / CAPACITANCE_CHECK - 1) > CHECK_TOLERANCE:
        raise BenchError(f"the capacitance deck reads the 1 fF check as {values['c_check'] * 1e15:.4g} fF")
    result = {}
    for k, flavour in enumerate(flavours):
        result[flavour] = {terminal: values[f"c_{terminal}_{k}"] for terminal in ("gate", "drain")}
        if not all(value > 0 for value in result[flavour].values()):
            raise BenchError(f"non-positive capacitance for {flavour}: {result[flavour]}")
    return result


# EDGE JITTER BY NODE CAPACITANCE

def sampled_sigma(capacitance, slope, temperature_c):
    """sigma_t = sqrt(kT / C) / |dV/dt|."""
    if not capacitance > 0:
        raise BenchError(f"node capacitance of {capacitance} F")
    if not slope > 0:
        raise BenchError(f"edge slope of {slope} V/s")
    return float(np.sqrt(noise.BOLTZMANN * (temperature_c + noise.KELVIN) / capacitance) / slope)


def root_sum_square(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BenchError("a root sum of squares needs finite, non-negative values")
    return float(np.sqrt(np.sum(values**2)))


def crossing_slope(time_axis, wave, crossing):
    """dV/dt from the two points either side of a crossing time."""
    k = int(np.searchsorted(time_axis, crossing))
    k = min(max(k, 1), time_axis.size - 1)
    return float((wave[k] - wave[k - 1]) / (time_axis[k] - time_axis[k - 1]))


def path_slopes(time_axis, waves, path, output_edge, level):
    """Crossing time and |dV/dt| of each node on path, the last edge of its kind up to output_edge.

    The crossings must come in path order, so a node that took the other edge or a garbled
    wave fails rather than picking an edge of another cycle.
    """
    result = []
    for node, edge in path:
        crossings = measure.crossings(time_axis, waves[node], level, edge)
        crossings = crossings[crossings <= output_edge * (1 + 1e-12)]
        if crossings.size == 0:
            raise BenchError(f"no {edge} edge on {node} before the output edge")
        slope = crossing_slope(time_axis, waves[node], crossings[-1])
        if (edge == "rise") != (slope > 0):
            raise BenchError(f"the {edge} edge on {node} runs the wrong way")
        result.append((node, edge, float(crossings[-1]), abs(slope)))
    times = [row[2] for row in result]
    if np.any(np.diff(times) <= 0):
        order = ", ".join(f"{row[0]} at {row[2]:.4e} s" for row in result)
        raise BenchError(f"the path's crossings are out of order: {order}")
    return result


def path_jitter(run, body, path, waves, time_axis, output_edge, capacitances):
    """Each node's kT/C edge jitter on path and their root sum of squares."""
    parameters = deck_parameters(run)
    transistors, capacitors = circuit(body, run["netlist"].read_text())
    rows = []
    for node, edge, crossing, slope in path_slopes(time_axis, waves, path, output_edge, run["vdd"] / 2):
        capacitance = node_capacitance(node_load(transistors, capacitors, node, parameters), capacitances)
        rows.append({"node": node, "edge": edge, "time_s": crossing, "capacitance_f": capacitance,
                     "slope_v_per_s": slope, "sigma_s": sampled_sigma(capacitance, slope, run["temp"])})
    return root_sum_square(row["sigma_s"] for row in rows), rows


def flavours_on(run, bodies, paths):
    """(model, l) of every transistor on the paths' nodes."""
    netlist = run["netlist"].read_text()
    found = set()
    for body, path in zip(bodies, paths):
        transistors, _ = circuit(body, netlist)
        nodes = {node for node, _ in path}
        found |= {(model, length) for _, drain, gate, source, model, length, _ in transistors
                  if nodes & {drain, gate, source}}
    return found


def wave_probes(path):
    return [node for node, _ in path]


def vectors(probes):
    return " ".join(f"v({probe})" for probe in probes)


def detector_deck(run):
    """The pump bench's detector run, writing the flops' and the outputs' waves."""
    body, _ = pump.transient_deck(run, 1 / DETECTOR_FREF, 0.0)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".meas"))
    probes = wave_probes(DETECTOR_PATHS["reference"]) + wave_probes(DETECTOR_PATHS["feedback"])
    return body + f"\n.control\nrun\nwrdata detector_edges.dat {vectors(probes)}\n.endc\n", probes


def divider_deck(run):
    """The divider bench's run at the 4 GHz band's tap frequency, writing every stage's wave."""
    stop = (DIVIDER_PERIODS + 2.25) * divider.DIVIDE / DIVIDER_TAP
    probes = ["i_tap"] + wave_probes(DIVIDER_PATH)
    state = divider.random_state(DIVIDER_SEED, run["vdd"])
    body = divider.divider_body(DIVIDER_TAP, stop, EDGE_STEP, state, f"wrdata divider_edges.dat {vectors(probes)}")
    # The divider bench saves only its own probes; a second .save adds the stages'.
    return body + f"\n.save {vectors(probes)}\n", probes


def receiver_deck():
    edge = f"pulse(0 {{vdd}} 0.2n {REFERENCE_EDGE:.4e} {REFERENCE_EDGE:.4e} 2n 4n)"
    probes = wave_probes(RECEIVER_PATH)
    return refbuf_circuit(edge) + spice.transient(EDGE_STEP, SLOPE_STOP, "receiver_edges.dat", vectors(probes)), probes


def node_edges(run, folder):
    """Edge jitter of the detector, the divider and refbuf by the usual kT/C estimate.

    Each switching node on an edge's path holds about kT/C of thermal noise, so its edge moves
    by sqrt(kT/C) / |dV/dt| at its crossing, and a block's jitter is the root sum of squares over
    its path. C is the node's wire and other capacitors from the netlist plus, for every
    transistor on it, its fins times the gate or drain capacitance of one fin at mid-rail. The
    estimate leaves out the noise bandwidth factor of each node (the sample is taken as the
    node's full kT/C), correlated supply and substrate noise, flicker noise, and the Miller
    multiplication of the gate-drain overlap. For refbuf it is printed beside the .noise figure,
    which the loop uses.
    """
    folder = Path(folder)
    vdd = run["vdd"]
    level = vdd / 2
    detector_body, detector_probes = detector_deck(run)
    divider_body, divider_probes = divider_deck(run)
    receiver_body, receiver_probes = receiver_deck()
    paths = [DETECTOR_PATHS["reference"] + DETECTOR_PATHS["feedback"], DIVIDER_PATH, RECEIVER_PATH]
    flavours = flavours_on(run, [detector_body, divider_body, receiver_body], paths)
    capacitances = fin_capacitances(run, flavours, folder / "capacitance")

    spice.run_deck("detector_edges", spice.deck_text("* detector edges", detector_body, run), folder / "detector")
    time_axis, waves = spice.read_wrdata(folder / "detector" / "detector_edges.dat", detector_probes)
    results = {"capacitances": capacitances, "rows": []}
    for name, path in DETECTOR_PATHS.items():
        output = path[-1][0]
        edges = measure.crossings(time_axis, waves[output], level, "rise")
        if edges.size < 2:
            raise BenchError(f"{edges.size} rising edges on {output} in the detector run")
        sigma, rows = path_jitter(run, detector_body, path, waves, time_axis, edges[-1], capacitances)
        results[f"detector_{name}_s"] = sigma
        results["rows"] += rows
    results["detector_s"] = root_sum_square([results["detector_reference_s"], results["detector_feedback_s"]])

    spice.run_deck("divider_edges", spice.deck_text("* divider edges", divider_body, run), folder / "divider")
    time_axis, waves = spice.read_wrdata(folder / "divider" / "divider_edges.dat", divider_probes)
    inputs = measure.crossings(time_axis, waves["i_tap"], level, "rise")
    outputs = measure.crossings(time_axis, waves["fb_clk"], level, "rise")
    if inputs.size <= divider.DIVIDE:
        raise BenchError(f"{inputs.size} tap edges in the divider run")
    # The first output period is allowed for settling from the power-up state.
    outputs = outputs[outputs > inputs[divider.DIVIDE]]
    if outputs.size == 0:
        raise BenchError("no fb_clk edge after the divider settled")
    results["divider_s"], rows = path_jitter(run, divider_body, DIVIDER_PATH, waves, time_axis, outputs[-1],
                                             capacitances)
    results["rows"] += rows

    spice.run_deck("receiver_edges", spice.deck_text("* refbuf edges", receiver_body, run), folder / "receiver")
    time_axis, waves = spice.read_wrdata(folder / "receiver" / "receiver_edges.dat", receiver_probes)
    edges = measure.crossings(time_axis, waves["ref_clk"], level, "rise")
    if edges.size == 0:
        raise BenchError("no rising edge on ref_clk in the refbuf run")
    results["receiver_s"], rows = path_jitter(run, receiver_body, RECEIVER_PATH, waves, time_axis, edges[0],
                                              capacitances)
    results["rows"] += rows
    write_node_edges(folder / "node_edges.csv", results["rows"])
    return results


def write_node_edges(path, rows):
    with Path(path).open("w") as handle:
        handle.write("node,edge,time_ps,capacitance_ff,slope_v_per_ns,sigma_fs\n")
        for row in rows:
            handle.write(f"{row['node']},{row['edge']},{row['time_s'] * 1e12:.3f},{row['capacitance_f'] * 1e15:.4f},"
                         f"{row['slope_v_per_s'] * 1e-9:.4f},{row['sigma_s'] * 1e15:.3f}\n")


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


def spur_deck(run, point, offset, step):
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
{pump.detector_wire_loads()}

* The same abstol as the pump bench's detector run, for the same gate-charge noise.
.options abstol=1e-9
{spice.transient(step, stop, "spur.dat", "v(vtune) v(ref_clk)")}
"""
    return body


def spur(run, point, offset, folder):
    """Ripple on vtune at fref with the edges at the lock offset, and its spur at the lock point's Kvco."""
    period = 1 / point["fref"]
    title = f"* reference spur {point['label']}"
    ladder = spice.StepLadder(SPUR_STEPS)
    ladder.run("spur", folder, lambda step: spice.run_deck(
        "spur", spice.deck_text(title, spur_deck(run, point, offset, step), run), folder))
    time_axis, wave = spice.read_wrdata(Path(folder) / "spur.dat", ["vtune", "ref_clk"])
    edges = measure.crossings(time_axis, wave["ref_clk"], run["vdd"] / 2, "rise")
    if edges.size < SPUR_SETTLE_CYCLES + SPUR_CYCLES:
        raise BenchError(f"{edges.size} reference edges in the spur run")
    # The window starts half a cycle before an edge, so the edge's charge sits inside it.
    start = edges[SPUR_SETTLE_CYCLES - 1] - period / 2
    amplitude, drift = ripple_amplitude(time_axis, wave["vtune"], start, period, SPUR_CYCLES)
    return {"ripple_v": amplitude, "drift_v_per_s": drift, "step_s": ladder.last,
            "spur_dbc": spur_dbc(point["kvco"], amplitude, point["fref"])}


def lock_offset(up, down, reset_s):
    """Edge offset that cancels the pump's mismatch charge in the reset pulse: (down - up) reset / mean."""
    if not (up > 0 and down > 0):
        raise BenchError("pump currents must be positive")
    return (down - up) * reset_s / (0.5 * (up + down))
