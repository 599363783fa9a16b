import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import spice  # noqa: E402

FREF = 250e6
TRIM_BITS = 6
MIN_CYCLES = 20
# The step shrinks at every edge only with a charge tolerance under the charge on the
# detector's nodes and a tight truncation-error factor. A 10 ps maximum then reads the charge
# within 0.2% of a 1 ps maximum, and the gain over +-5 ps at code 3 within 0.6%, in a fifth
# of the time. A 20 ps maximum or a 1e-16 C tolerance put that gain 1.2 to 1.4% high.
MAX_STEP = 10e-12
STEP_OPTIONS = "chgtol=1e-17 trtol=1"
# A measured offset further than this from the set one means a clock did not arrive as set.
OFFSET_TOLERANCE = 1e-12
OFFSET_TOLERANCE_SHARE = 0.05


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


def detector_wire_loads(vcp_node="vcp", filter_nets=True):
    """Wire loads of the detector, pump and filter nets, with the pump's output on vcp_node."""
    loads = [("ref_clk", "ref_clk", "1f"), ("fb_clk", "fb_clk", "1f"), ("pfd_hold", "pfd_hold", "1f"),
             ("up", "up", "1f"), ("upb", "upb", "1f"), ("dn", "dn", "1f"), ("dnb", "dnb", "1f"),
             ("ibias", "ibias", "1f"), ("ncomp", "ncomp", "1f"), ("vcp", vcp_node, "1f")]
    if filter_nets:
        loads += [("vtune", "vtune", "2f"), ("vforce", "vforce", "1f")]
    return "\n".join(f"cw_{name} {node} 0 {{{load}*cap_scale*wire_scale}}" for name, node, load in loads)


# FIGURES

def gain_slope(offsets_s, charges_c):
    """Least-squares slope of the charge per cycle against the offset, in A."""
    offsets = np.asarray(offsets_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise spice.BenchError("the gain needs one charge for each offset")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise spice.BenchError("an offset or a charge is not finite")
    if np.unique(offsets).size < 2:
        raise spice.BenchError("the gain needs two distinct offsets or more")
    centred = offsets - offsets.mean()
    return float(np.sum(centred * (charges - charges.mean())) / np.sum(centred * centred))


def check_offset(set_offset, measured):
    """The measured edge offset must lie near the set one, sign included."""
    if not np.isfinite(measured):
        raise spice.BenchError("the measured edge offset is not finite")
    if abs(measured - set_offset) > OFFSET_TOLERANCE + OFFSET_TOLERANCE_SHARE * abs(set_offset):
        raise spice.BenchError(f"the feedback edge came {measured * 1e12:.4g} ps after the reference edge, "
                               f"against {set_offset * 1e12:.4g} ps set")


def overlap(values):
    """Time both outputs are high: the earlier fall less the later rise."""
    return min(values["up_fall"], values["dn_fall"]) - max(values["up_rise"], values["dn_rise"])


# DECKS

# Edges of the last cycle, each timed from its reference edge: a trig-targ measure prints the
# difference to a few femtoseconds, where a time point prints to 0.1 ps.
EDGES = (("offset", "fb_clk", "rise"), ("up_rise", "up", "rise"), ("up_fall", "up", "fall"),
         ("dn_rise", "dn", "rise"), ("dn_fall", "dn", "fall"))


def edge_measures(cycles):
    return "\n".join(f".meas tran {name} trig v(ref_clk) val={{vdd/2}} rise={cycles} "
                     f"targ v({node}) val={{vdd/2}} {edge}={cycles}" for name, node, edge in EDGES)


def label(offset):
    return f"{'m' if offset < 0 else 'p'}{abs(offset) * 1e12:.4g}ps".replace(".", "p")


def pulsed_deck(run, code, vcp, offset, cycles, step):
    """Detector, bias and pump at one code with vcp held, the feedback edge at offset for cycles cycles.

    The charge through the sense source is taken over the last reference cycle, from a quarter
    cycle before its edge, so the whole of that edge's pulse lies inside it.
    """
    if cycles < 1:
        raise spice.BenchError("the deck needs one reference cycle or more")
    period = 1 / FREF
    if not abs(offset) < period / 4:
        raise spice.BenchError(f"an offset of {offset * 1e12:.4g} ps leaves the charge window")
    if not 0 < vcp < run["vdd"]:
        raise spice.BenchError(f"vcp of {vcp} V is outside the supply")
    last = period / 2 + (cycles - 1) * period
    start = last - period / 4
    stop = start + period
    body = f"""
* SUPPLIES
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vhold_cp vcp 0 {vcp:.6f}

{clock_drivers(run, period, offset)}

* BLOCKS
* The hold sets the detector's state before the first edge.
vhold pfd_hold 0 pwl(0 {{vdd}} 0.8n {{vdd}} 0.85n 0)
xpfd ref_clk fb_clk pfd_hold up upb dn dnb vdd 0 pfd
xbias ibias ncomp vdd 0 bias
xcp up upb dn dnb {trim_levels(code)} high ibias ncomp vcp_pump vdd 0 cp
vsense vcp_pump vcp 0

* WIRE LOADS
{detector_wire_loads("vcp_pump", filter_nets=False)}

* With source edges 5 ps apart, ngspice takes steps so short that gate charge noise in the
* supply currents fails the default 1 pA abstol.
.options method=trap abstol=1e-9 {STEP_OPTIONS}
.tran {step:.3g} {stop:.6e} 0 {step:.3g}
.meas tran charge integ i(vsense) from={start:.6e} to={stop:.6e}
{edge_measures(cycles)}
"""
    return body, ["charge"] + [name for name, _, _ in EDGES]


def held_deck(code, vcp):
    """Up and down currents at one code, each steered to vcp held at its level."""
    body = [
        "vsupply vdd 0 {vdd}",
        "vcontrol high 0 {vdd}",
        f"vhold_cp vcp 0 {vcp:.6f}",
    ]
    for name, steering in (("up", "high 0 0 high"), ("dn", "0 high high 0")):
        body += [
            f"xbias_{name} ibias_{name} ncomp_{name} vdd 0 bias",
            f"xcp_{name} {steering} {trim_levels(code)} high ibias_{name} ncomp_{name} vcp_{name} vdd 0 cp",
            f"vsense_{name} vcp_{name} vcp 0",
        ]
    body += [".control", "op", "let held_up = i(vsense_up)", "let held_dn = i(vsense_dn)",
             "print held_up", "print held_dn", ".endc"]
    return "\n".join(body), ["held_up", "held_dn"]


# RUNS

def ladder_of(step):
    """step itself when it is a ladder, else a ladder of step, half of it and a fifth."""
    if isinstance(step, spice.StepLadder):
        return step
    return spice.StepLadder((step, step / 2, step / 5))


def pulsed_charge(run, folder, code, vcp, offset, cycles, ladder):
    name = f"charge_{label(offset)}"

    def attempt(step):
        body, names = pulsed_deck(run, code, vcp, offset, cycles, step)
        title = f"* charge per cycle, code {code}, vcp {vcp:.4f} V, offset {offset * 1e12:.4g} ps"
        return spice.measures(spice.run_deck(name, spice.deck_text(title, body, run), folder), names)

    values = ladder.run(name, folder, attempt)
    check_offset(offset, values["offset"])
    values["overlap"] = overlap(values)
    return values


def held_currents(run, folder, code, vcp):
    body, names = held_deck(code, vcp)
    text = spice.deck_text(f"* held pump currents, code {code}, vcp {vcp:.4f} V", body, run)
    values = spice.measures(spice.run_deck("held", text, folder), names)
    # vsense carries current out of the pump into vcp.
    up, down = values["held_up"], -values["held_dn"]
    if not (up > 0 and down > 0):
        raise spice.BenchError(f"held pump currents of {up:.4g} A up and {down:.4g} A down at code {code}")
    return up, down


def pulsed_gain(run, folder, code, vcp, offsets_s=(-20e-12, 20e-12), cycles=24, step=MAX_STEP):
    """Charge per reference cycle against the measured edge offset, and its slope against the DC current.

    run is spice.corner()'s dict, folder the Path for the decks, code the pump's trim code and vcp
    the level held on the pump's output. Each offset runs as a deck of its own, one after another.
    step is the first maximum step, with a half and a fifth of it for stalls, or a spice.StepLadder
    to share between calls.
    """
    if cycles < MIN_CYCLES:
        raise spice.BenchError(f"{cycles} cycles is fewer than {MIN_CYCLES}")
    offsets_s = tuple(float(offset) for offset in offsets_s)
    if len(set(offsets_s)) < 2:
        raise spice.BenchError("the gain needs two distinct offsets or more")
    folder = Path(folder)
    ladder = ladder_of(step)
    up, down = held_currents(run, folder, code, vcp)
    runs = [pulsed_charge(run, folder, code, vcp, offset, cycles, ladder) for offset in offsets_s]
    measured = [values["offset"] for values in runs]
    charges = [values["charge"] for values in runs]
    slope = gain_slope(measured, charges)
    dc = 0.5 * (up + down)
    return {
        "code": code,
        "vcp": vcp,
        "slope_a": slope,
        "set_offsets_s": list(offsets_s),
        "offsets_s": measured,
        "charges_c": charges,
        "overlaps_s": [values["overlap"] for values in runs],
        "up_a": up,
        "down_a": down,
        "dc_a": dc,
        "ratio": slope / dc,
        "step_s": ladder.last,
        "stalls": list(ladder.stalls),
    }
