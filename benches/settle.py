import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import calibration  # noqa: E402
import charge_gain  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
import zdomain  # noqa: E402
from spice import BenchError  # noqa: E402

FREF = 250e6
DIVIDE = 16
TARGET = DIVIDE * FREF
PHASE_ERROR = 250e-12
JUDGED_CYCLES = 20
# 520 ns: with the run judged about its static offset, cutting it by TRUNCATED_CYCLES moves the
# settling figure by well under 1% at every corner, where a final value of the last 20 cycles
# alone moved it by a quarter at ss (the R1*C1 tail is about 170 ns there).
SETTLE_TIME = 520e-9
MODEL_CYCLES = 600
TRUNCATED_CYCLES = 15
CURVE_POINTS = 5
# The first reference edge comes late enough for the detector's hold to be released
# a nanosecond before it.
FIRST_EDGE = 2e-9
RELEASE_LEAD = 1e-9
SOURCE_EDGE = 50e-12
# Behavioural fb_clk edge, 10 to 90%, near the divider's 4-fin output inverter into its load.
FEEDBACK_EDGE = 15e-12
# A long step across a switching edge can give a Newton iterate at which a PMOS's BSIM-CMG
# evaluation divides by a term that is exactly zero. The NaN stays in the iterate, so every
# shorter retry of that step fails too, and ngspice names the first node of its matrix,
# ref_in. The step is therefore held at SETTLE_STEP in windows around the reference edges,
# the feedback edges and the hold release, and may grow to QUIET_STEP between them.
# At ff a 5 ps window step still stalls at the hold release. A stalled run is repeated
# once at RETRY_STEP.
SETTLE_STEP = {"ff": 3e-12}
SETTLE_STEP_DEFAULT = 5e-12
RETRY_STEP = 2e-12
QUIET_STEP = 100e-12
# A window opens more than one quiet step ahead of its edge and stays open past the slowest
# event that the edge starts: ref_late's delay cell after a reference edge, and the detector's
# reset and fb_late's delay cell after a feedback edge. At ss with the wire loads doubled the
# reset chain still switched 510 ps after a feedback edge and the quiet step stalled there, so
# the retry also widens the feedback window.
WINDOW_LEAD = 150e-12
WINDOW_AFTER_REFERENCE = 400e-12
WINDOW_AFTER_FEEDBACK = 450e-12
WINDOW_AFTER_FEEDBACK_RETRY = 700e-12
WINDOW_MARGIN = 50e-12
KEPT_BLOCKS = ["refbuf", "pfd", "lock_delay", "bias", "cp", "lpf", "ladder"]
CONTROLLER_PINS = ["ref_clk", "fb_clk", "up", "dn", "ref_late", "fb_late"]
# The fb_clk edge goes back through the divider's ripple to the ring edge that caused it;
# each stage toggles on the rising edge of the one before, and fb_clk inverts div16.
CHAIN = [("ring", "rise"), ("itap_p", "rise"), ("div2", "rise"), ("div4", "rise"),
         ("div8", "rise"), ("div16", "fall"), ("fb_clk", "rise")]
OSCILLATOR_PROBES = ["a0p", "a0n", "itap_p", "xdiv16.div2", "xdiv16.div4", "xdiv16.div8", "xdiv16.div16", "fb_clk"]


# OSCILLATOR FIT

def oscillator_deck(run, band, vtunes, waves, window, step):
    """The oscillator bench's deck, with the ring, the divider's stages and fb_clk written too."""
    stop = np.ceil((vco.schedule(len(vtunes), window)[-1][1] + vco.TAIL) / step - 1e-6) * step
    body = vco.oscillator_body(run, band, vtunes, window, step, stop, waves)
    written = f"wrdata {waves} v(ip) v(in) v(qp) v(qn) i(Vosc)"
    if written not in body:
        raise BenchError("the oscillator deck no longer writes its waveforms as expected")
    body = body.replace(written, written + " " + " ".join(f"v({probe})" for probe in OSCILLATOR_PROBES))
    body += "\n" + (ROOT / "benches" / "lane_load.sp").read_text()
    return spice.deck_text(f"oscillator band {band}", body, run, levels=["qvco"])


def chain_delays(edges):
    """Delay from the first list's edge to each edge of the last, walking back one list at a time.

    Each edge is traced to the latest edge of the list before it that does not come after it.
    """
    if len(edges) < 2:
        raise BenchError("a delay chain needs two lists of edges")
    delays = []
    for effect in np.asarray(edges[-1], dtype=float):
        cause = effect
        for earlier in reversed(edges[:-1]):
            earlier = np.asarray(earlier, dtype=float)
            before = earlier[earlier <= cause]
            if before.size == 0:
                cause = None
                break
            cause = before[-1]
        if cause is not None:
            delays.append(effect - cause)
    if not delays:
        raise BenchError("no fb_clk edge could be traced back to a ring edge")
    return np.asarray(delays)


# The oscillator decks start at the coarsest step that runs at the corner: the first deck
# stalled at 4 ps at tt, and at 4 and 3 ps at ff, in every run.
OSCILLATOR_STEPS = {"tt": vco.STEPS[1:], "ff": vco.STEPS[-1:]}


def oscillator_ladder(run):
    """A step ladder of its own for one thread's oscillator decks, so that no other thread's stall moves its step."""
    return spice.StepLadder(OSCILLATOR_STEPS.get(run.get("name"), vco.STEPS))


def oscillator_run(run, band, vtunes, folder, name, window=vco.WINDOW, ladder=None):
    """Frequency at each vtune of one band, the ring-to-fb_clk delays and the fb_clk rising edges.

    A band slower than the window allows (the low bands that the band search visits at ss) runs
    again with a window of WINDOW_PERIODS of its measured frequency. The decks run on ladder,
    or on a ladder of their own.
    """
    ladder = ladder or oscillator_ladder(run)
    try:
        return oscillator_window_run(run, band, vtunes, folder, name, window, ladder)
    except SlowBand as slow:
        longer = vco.window_for(slow.frequency)
        if longer <= window:
            raise BenchError(str(slow))
        return oscillator_window_run(run, band, vtunes, folder, f"{name}_long", longer, ladder)


class SlowBand(BenchError):
    def __init__(self, message, frequency):
        super().__init__(message)
        self.frequency = frequency


def oscillator_window_run(run, band, vtunes, folder, name, window, ladder):
    folder = Path(folder)
    ladder.run(name, folder, lambda step: spice.run_deck(
        name, oscillator_deck(run, band, vtunes, f"{name}.dat", window, step), folder))
    columns = ["ip", "in", "qp", "qn", "supply"] + [probe.split(".")[-1] for probe in OSCILLATOR_PROBES]
    time, wave = spice.read_wrdata(folder / f"{name}.dat", columns)
    windows = vco.schedule(len(vtunes), window)
    if time[-1] < windows[-1][1] * 0.999:
        raise BenchError(f"{name} stopped at {time[-1]:.3g} s")
    vdd = run["vdd"]
    try:
        frequencies = [vco.window_figures(time, wave, span, vdd)["frequency"] for span in windows]
    except BenchError as error:
        begin = windows[0][0]
        edges = measure.crossings(time[time >= begin], (wave["ip"] - wave["in"])[time >= begin], 0.0, "rise")
        if edges.size < 2:
            raise
        raise SlowBand(str(error), 1.0 / float(np.max(np.diff(edges))))
    signals = dict(wave, ring=wave["a0p"] - wave["a0n"] + vdd / 2)
    edges = [measure.crossings(time, signals[node], vdd / 2, edge) for node, edge in CHAIN]
    return {"frequencies": frequencies, "delays": chain_delays(edges), "feedback": edges[-1]}


def curve_vtunes(vdd):
    return [float(v) for v in np.linspace(calibration.tap_voltage(1, vdd), calibration.tap_voltage(2, vdd), CURVE_POINTS)]


class Oscillator:
    """Transistor oscillator measurements, run as calibration asks for them.

    A band asked for at a trim tap gets its whole curve between the taps in one run;
    any other point runs alone.
    """

    def __init__(self, run, folder, ladder=None):
        self.run = run
        self.folder = Path(folder)
        self.ladder = ladder or oscillator_ladder(run)
        self.curves = {}
        self.delays = {}
        self.points = {}

    def curve(self, band):
        if band not in self.curves:
            vtunes = curve_vtunes(self.run["vdd"])
            result = oscillator_run(self.run, band, vtunes, self.folder, f"curve{band:02d}", ladder=self.ladder)
            self.curves[band] = (vtunes, result["frequencies"])
            self.delays[band] = result["delays"]
        return self.curves[band]

    def frequency(self, band, vtune):
        vdd = self.run["vdd"]
        taps = [calibration.tap_voltage(1, vdd), calibration.tap_voltage(2, vdd)]
        if band in self.curves or any(abs(vtune - tap) < 1e-9 for tap in taps):
            vtunes, frequencies = self.curve(band)
            for v, f in zip(vtunes, frequencies):
                if abs(v - vtune) < 1e-9:
                    return f
        key = (band, round(vtune, 9))
        if key not in self.points:
            result = oscillator_run(self.run, band, [vtune], self.folder, f"point{band:02d}", ladder=self.ladder)
            self.points[key] = result["frequencies"][0]
        return self.points[key]


def fit_curve(vtunes, frequencies, target):
    """Cubic through the curve's points, its vtune for target between the end points, and the slope there."""
    v = np.asarray(vtunes, dtype=float)
    f = np.asarray(frequencies, dtype=float)
    if v.size < 4 or v.shape != f.shape or np.any(np.diff(v) <= 0):
        raise BenchError("the fit needs four or more points in rising vtune")
    if np.any(np.diff(f) <= 0):
        raise BenchError("frequency does not rise with vtune")
    if not f[0] <= target <= f[-1]:
        raise BenchError(f"{target / 1e9:.4g} GHz lies outside {f[0] / 1e9:.4g} to {f[-1] / 1e9:.4g} GHz")
    polynomial = np.polynomial.Polynomial.fit(v, f, 3).convert()
    roots = [r.real for r in (polynomial - target).roots() if abs(r.imag) < 1e-12 and v[0] <= r.real <= v[-1]]
    if len(roots) != 1:
        raise BenchError(f"the fitted curve meets {target / 1e9:.4g} GHz {len(roots)} times between the taps")
    lock = roots[0]
    shifted = polynomial(np.polynomial.Polynomial([lock, 1.0]))
    coefficients = list(shifted.coef) + [0.0] * (4 - len(shifted.coef))
    return {"vtune": float(lock), "kvco": float(coefficients[1]), "coefficients": [float(c) for c in coefficients]}


def oscillator_fit(run, folder, ladder=None):
    """Band and trim as calibration chooses them, the fitted curve and the ring-to-fb_clk delay."""
    oscillator = Oscillator(run, folder, ladder)
    result = calibration.calibrate(oscillator.frequency, FREF, run["vdd"])
    if result["error"]:
        raise BenchError(f"calibration fails with CAL_ERROR {result['error']:#04x}")
    band = result["band"]
    vtunes, frequencies = oscillator.curve(band)
    fit = fit_curve(vtunes, frequencies, TARGET)
    fit.update(band=band, trim=result["trim"], d=result["d"], vtunes=vtunes, frequencies=frequencies,
               delay=float(np.median(oscillator.delays[band])))
    return fit


# PUMP CURRENT

def pump_current(run, code, vcp):
    """Mean of the up and down currents at the trim code, with vcp held at the lock point."""
    ports = subckt_ports("cp.sp", "cp")
    pumps = []
    for name, steering in (("up", ("high", "0", "0", "high")), ("down", ("0", "high", "high", "0"))):
        connections = dict(zip(("up", "upb", "dn", "dnb"), steering))
        connections.update(trim_levels(code, ports))
        connections.update(cp_en="high", ibias=f"ibias_{name}", ncomp=f"ncomp_{name}", vcp=f"vcp_{name}",
                           vdd="vdd", vss="0")
        pumps += [
            f"xbias_{name} ibias_{name} ncomp_{name} vdd 0 bias",
            instance(f"xcp_{name}", ports, connections, "cp"),
            f"vsense_{name} vcp_{name} vcp 0",
        ]
    pump_lines = "\n".join(pumps)
    body = f"""
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vhold vcp 0 {vcp:.6f}
{pump_lines}
.control
op
let pump_up = i(vsense_up)
let pump_down = -i(vsense_down)
print pump_up pump_down
.endc
"""
    output = spice.run_deck("pump", spice.deck_text("pump current at the trim code", body, run), run["dir"] / "pump")
    values = spice.measures(output, ["pump_up", "pump_down"])
    if not (values["pump_up"] > 0 and values["pump_down"] > 0):
        raise BenchError(f"pump currents {values} are not both positive")
    return 0.5 * (values["pump_up"] + values["pump_down"])


# TOP LEVEL

def subckt_lines(text):
    """Lines of a netlist with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def reduced_top(name, kept, extra):
    """pll.sp with only the kept blocks, the extra instance lines and the wire loads of the nets left."""
    lines = subckt_lines((spice.SPICE / "pll.sp").read_text())
    header = [line for line in lines if line.lower().startswith(".subckt pll ")]
    if len(header) != 1:
        raise BenchError("pll.sp has no single .subckt pll line")
    ports = header[0].split()[2:]
    instances = [line for line in lines if line[:1].lower() == "x" and line.split()[-1] in kept]
    missing = set(kept) - {line.split()[-1] for line in instances}
    if missing:
        raise BenchError("pll.sp lacks " + ", ".join(sorted(missing)))
    instances += extra
    nets = {net for line in instances for net in [token for token in line.split()[1:] if "=" not in token][:-1]}
    wires = [line for line in lines if line[:1].lower() == "c" and line.split()[1] in nets]
    used = [port for port in ports if port in nets]
    body = [f".subckt {name} " + " ".join(used)] + instances + wires + [f".ends {name}"]
    return "\n".join(body), used


def subckt_ports(file_name, name):
    lines = [line for line in subckt_lines((spice.SPICE / file_name).read_text())
             if line.lower().startswith(f".subckt {name} ")]
    if len(lines) != 1:
        raise BenchError(f"{file_name} has no single .subckt {name} line")
    return [token for token in lines[0].split()[2:] if "=" not in token]


def pll_ports():
    return subckt_ports("pll.sp", "pll")


def trim_levels(code, ports):
    """trim0, trim1 and so on as levels, for as many trim ports as the block has."""
    width = len([port for port in ports if re.fullmatch(r"trim\d", port)])
    if not 0 <= code < 2**width:
        raise BenchError(f"trim code {code} does not fit {width} trim bits")
    return {f"trim{k}": "high" if (code >> k) & 1 else "0" for k in range(width)}


def instance(name, ports, connections, subckt):
    """An instance line from a port list and a port-to-net map; every port must be connected."""
    missing = [port for port in ports if port not in connections]
    if missing:
        raise BenchError(f"{name} leaves " + ", ".join(missing) + " unconnected")
    return f"{name} " + " ".join(connections[port] for port in ports) + f" {subckt}"


def wired_in_pll(net):
    return re.search(rf"^cw_{re.escape(net)}\s", (spice.SPICE / "pll.sp").read_text(), re.MULTILINE) is not None


def pin_loads(nets):
    """Each net into a 2-fin inverter at the controller; the net's wire load is pll.sp's own.

    The inverter drives the controller's next cell, taken as 0.85 fF of input. Left without it,
    the inverter's output was the lightest node of the settling deck, and its PMOS stalled the
    solver at feedback edges even at 3 ps steps (see SETTLE_STEP).
    """
    lines = ["* CONTROLLER PINS"]
    for net in nets:
        if not wired_in_pll(net):
            raise BenchError(f"pll.sp carries no wire load on {net}")
        lines += [
            f"Npin_{net}_p pin_{net} {net} high high pmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}",
            f"Npin_{net}_n pin_{net} {net} 0 0 nmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}",
            f"cw_pin_{net} pin_{net} 0 {{0.15f*cap_scale*wire_scale}}",
            f"cnext_{net} pin_{net} 0 {{0.85f*cap_scale}}",
        ]
    return "\n".join(lines)


def controls(trim, hold):
    """Controller outputs as levels: the trim code, pump on, forcing off, code 16, no tap."""
    level = {0: "0", 1: "high"}
    nets = trim_levels(trim, pll_ports())
    nets.update({f"code{k}": level[(calibration.CODE_MID >> k) & 1] for k in range(5)})
    nets.update(cp_en="high", force="0", tap0="0", tap1="0", pfd_hold=hold)
    return nets


def hold_source(release):
    return f"vhold pfd_hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)"


def reference_source(first_edge, period=1 / FREF):
    """The reference from a 0 to VDD pulse with 50 ps edges behind 50 ohm; first_edge is its 50% point."""
    delay = first_edge - SOURCE_EDGE / 2
    return f"""* REFERENCE BEHIND 50 OHM
vsource ref_source 0 pulse(0 {{vdd}} {delay:.6e} {SOURCE_EDGE:.3e} {SOURCE_EDGE:.3e} {period / 2 - SOURCE_EDGE:.6e} {period:.6e})
rsource ref_source ref_in 50"""


# SETTLING DECK

def feedback_phase(first_feedback):
    """Phase in output cycles that puts fb_clk's first rising edge at first_feedback.

    fb_clk rises where f_nominal*time + phase is a multiple of 16 output cycles.
    """
    return (-TARGET * first_feedback) % DIVIDE


def oscillator_instance(fit, first_feedback):
    """The fitted oscillator and divider, with fb_clk's first rising edge at first_feedback."""
    a0, a1, a2, a3 = fit["coefficients"]
    phase = feedback_phase(first_feedback)
    sharpness = 2 * np.arctanh(0.8) / (FEEDBACK_EDGE * 2 * np.pi * FREF)
    return (f"xoscillator vtune fb_clk vdd vss oscillator_fit v_lock={fit['vtune']:.6f} f_lock={a0:.6e} "
            f"k1={a1:.6e} k2={a2:.6e} k3={a3:.6e} f_nominal={TARGET:.6e} delay={fit['delay']:.4e} "
            f"phase={phase:.9f} sharpness={sharpness:.4f}")


def window_expression(phase, lead, after, half_period):
    """1 where phase, counted in half periods from an edge, lies from lead before an edge to after it."""
    fraction = f"(({phase}) - floor({phase}))"
    return f"(({fraction} < {after / half_period:.6g}) + ({fraction} > {1 - lead / half_period:.6g}))"


def feedback_window(step):
    """Time the pacing window stays open after a feedback edge, longer at the retry step."""
    return WINDOW_AFTER_FEEDBACK_RETRY if step <= RETRY_STEP else WINDOW_AFTER_FEEDBACK


def pacing(fit, release, source_edge, first_feedback, step):
    """Step pacing: a square wave that sets a breakpoint every step inside the windows and idles outside.

    ngspice has no maximum step that changes with time, so the square source's breakpoints
    stand in for one. Its node joins nothing else.
    """
    half = 0.5 / FREF
    reference = f"(time - {source_edge:.6e})/{half:.6e}"
    feedback = (f"({TARGET:.6e}*time + v(xpll.xoscillator.drift) - {fit['delay']:.4e}*1e9*v(xpll.xoscillator.excess)"
                f" + {feedback_phase(first_feedback):.9f})/{DIVIDE // 2}")
    windows = [
        window_expression(reference, WINDOW_LEAD, WINDOW_AFTER_REFERENCE, half),
        window_expression(feedback, WINDOW_LEAD, feedback_window(step), half),
        f"((time > {release - WINDOW_LEAD:.6e})*(time < {release + 20e-12 + WINDOW_AFTER_REFERENCE:.6e}))",
    ]
    return f"""* STEP PACING
bwindow pace_window 0 v = min(1, {" + ".join(windows)})
apace pace_window pace pacer
.model pacer square(cntl_array=[0 1] freq_array=[1e6 {1 / (4 * step):.6e}] out_low=0 out_high=1
+ duty_cycle=0.5 rise_time={step:.3e} fall_time={step:.3e})"""


def pacing_windows(release, source_edge, feedback_edges, stop, after_feedback=WINDOW_AFTER_FEEDBACK):
    """The windows of the pacing source as (start, end) pairs, the feedback ones from the measured edges."""
    half = 0.5 / FREF
    count = int(np.ceil((stop - source_edge) / half)) + 1
    centres = source_edge + half * np.arange(-int(np.ceil(source_edge / half)), count)
    windows = [(centre - WINDOW_LEAD, centre + WINDOW_AFTER_REFERENCE) for centre in centres]
    windows += [(edge - WINDOW_LEAD, edge + after_feedback) for edge in feedback_edges]
    windows.append((release - WINDOW_LEAD, release + 20e-12 + WINDOW_AFTER_REFERENCE))
    return windows


def window_clearance(events, windows):
    """Least time from an event to the nearer end of the window that clears it best.

    An event outside every window is an error: the solver may have crossed it at a long step.
    """
    events = np.asarray(events, dtype=float)
    if events.size == 0:
        raise BenchError("no events to check against the pacing windows")
    starts = np.array([start for start, _ in windows])
    ends = np.array([end for _, end in windows])
    clearances = []
    for event in events:
        inside = (starts <= event) & (event <= ends)
        if not inside.any():
            raise BenchError(f"an edge at {event * 1e9:.4f} ns lies outside every pacing window")
        clearances.append(np.max(np.minimum(event - starts[inside], ends[inside] - event)))
    return float(np.min(clearances))


def settle_deck(run, fit, release, source_edge, first_feedback, stop, step, solver=""):
    top, ports = reduced_top("pll_settle", KEPT_BLOCKS, [oscillator_instance(fit, first_feedback)])
    connections = {port: port for port in ports}
    connections.update(controls(fit["trim"], "pfd_hold"))
    connections.update(vdd="vdd", vss="0")
    v0 = fit["vtune"]
    body = f"""
{top}
{(ROOT / "benches" / "behavioural.sp").read_text()}

* SUPPLIES
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}

{reference_source(source_edge)}

* CONTROLLER STAND-INS
{hold_source(release)}
{instance("xpll", ports, connections, "pll_settle")}
{pin_loads([net for net in CONTROLLER_PINS if net in ports])}

{pacing(fit, release, source_edge, first_feedback, step)}

* PRESET
.ic v(xpll.vcp)={v0:.5f} v(xpll.vtune)={v0:.5f} v(xpll.xlpf.c1top)={v0:.5f}

.options method=trap abstol=1e-9 {solver}
.save v(ref_clk) v(fb_clk) v(up) v(dn) v(xpll.vtune) v(xpll.xoscillator.drift) i(vsupply) v(ref_late) v(fb_late)
.tran {step:.3e} {stop:.6e} 0 {QUIET_STEP:.3e}
.control
run
wrdata settle.dat v(ref_clk) v(fb_clk) v(up) v(dn) v(xpll.vtune) v(xpll.xoscillator.drift) i(vsupply) v(ref_late) v(fb_late)
.endc
"""
    return spice.deck_text("settling run", body, run)


SETTLE_COLUMNS = ["ref_clk", "fb_clk", "up", "dn", "vtune", "drift", "supply", "ref_late", "fb_late"]


def simulate_settle(run, name, fit, release, source_edge, first_feedback, stop, solver=""):
    """The run's time axis and waveforms, and the least clearance of its edges inside the pacing windows."""
    folder = run["dir"] / name
    ladder = spice.StepLadder((SETTLE_STEP.get(run["name"], SETTLE_STEP_DEFAULT), RETRY_STEP))
    ladder.run(name, folder, lambda step: spice.run_deck(
        name, settle_deck(run, fit, release, source_edge, first_feedback, stop, step, solver=solver), folder))
    for stall in ladder.stalls:
        print(f"stalled: {stall}; repeated at {RETRY_STEP * 1e12:.0f} ps", file=sys.stderr)
    time, wave = distinct_times(*spice.read_wrdata(folder / "settle.dat", SETTLE_COLUMNS))
    if time[-1] < stop * 0.999:
        raise BenchError(f"{name} stopped at {time[-1]:.4g} s of {stop:.4g} s")
    clearance = pacing_clearance(run, (time, wave), release, source_edge, stop, feedback_window(ladder.last))
    if clearance < WINDOW_MARGIN:
        raise BenchError(f"{name} has an edge {clearance * 1e12:.0f} ps from an end of its pacing window")
    return time, wave, clearance


def pacing_clearance(run, waves, release, source_edge, stop, after_feedback=WINDOW_AFTER_FEEDBACK):
    """Least clearance of the run's edges (ref_clk, fb_clk, up, dn, ref_late, fb_late) inside the pacing windows."""
    time, wave = waves
    level = run["vdd"] / 2
    feedback = np.sort(np.concatenate([measure.crossings(time, wave["fb_clk"], level, edge) for edge in ("rise", "fall")]))
    events = [measure.crossings(time, wave[node], level, edge)
              for node in ("ref_clk", "fb_clk", "up", "dn", "ref_late", "fb_late") for edge in ("rise", "fall")]
    return window_clearance(np.concatenate(events), pacing_windows(release, source_edge, feedback, stop, after_feedback))


def distinct_times(time, wave):
    """Drop points that repeat the time before them.

    Where the solver cuts its step near a breakpoint, several points print at the same time.
    A time that goes back is garbled output and an error.
    """
    steps = np.diff(time)
    if np.any(steps < 0):
        raise BenchError("the waveform's time goes back")
    keep = np.concatenate([[True], steps > 0])
    return time[keep], {name: values[keep] for name, values in wave.items()}


def reference_delay(run, fit, folder_name="reference", solver=""):
    """Source 50% point to ref_clk rising edge, in the settling deck with the detector held."""
    period = 1 / FREF
    stop = FIRST_EDGE + 2 * period + 0.5e-9
    time, wave, _ = simulate_settle(run, folder_name, fit, stop + 1e-9, FIRST_EDGE, FIRST_EDGE + period / 2, stop,
                                    solver=solver)
    edges = measure.crossings(time, wave["ref_clk"], run["vdd"] / 2, "rise")
    source = FIRST_EDGE + period * np.arange(3)
    if edges.size != 3:
        raise BenchError(f"{edges.size} ref_clk edges in the reference run, 3 expected")
    delay = float(np.mean(edges - source))
    if not 0 < delay < period / 4:
        raise BenchError(f"reference buffer delay {delay:.3g} s is implausible")
    return delay


# FIGURES

def overlap_widths(time, up, down, vdd, start):
    """Time in each reference cycle during which up and dn are both high: the detector's reset pulse."""
    both = np.minimum(up, down)
    rises = measure.crossings(time, both, vdd / 2, "rise")
    falls = measure.crossings(time, both, vdd / 2, "fall")
    widths = []
    for rise in rises[rises >= start]:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    if not widths:
        raise BenchError("up and dn are never both high")
    return np.asarray(widths)


def output_frequency(time, drift, begin, end):
    """Mean output frequency from begin to end, from the phase integrator's drift in output cycles."""
    time, drift = measure.waveform(time, drift)
    if not time[0] <= begin < end <= time[-1]:
        raise BenchError("the frequency window lies outside the run")
    cycles = np.interp(end, time, drift) - np.interp(begin, time, drift)
    return TARGET + cycles / (end - begin)


def settle_figures(run, waves, release):
    """Edge offsets from the first reference edge after release, and the settled figures of the last cycles."""
    time, wave = waves
    vdd = run["vdd"]
    edges, offsets = measure.run_pairs(time, wave["ref_clk"], wave["fb_clk"], vdd / 2, release, 1 / FREF)
    settled, mean = measure.settled_phase(offsets, JUDGED_CYCLES)
    tail_start = edges[-(JUDGED_CYCLES + 1)]
    f_out = output_frequency(time, wave["drift"], tail_start, edges[-1])
    f_ref = measure.frequency(edges, count=JUDGED_CYCLES)
    reset = overlap_widths(time, wave["up"], wave["dn"], vdd, tail_start)
    return {
        "times": edges - edges[0],
        "offsets": offsets,
        "grid_offsets": measure.grid_offsets(edges, offsets, 1 / FREF),
        "phase_settled_ps": settled * 1e12,
        "static_offset_ps": abs(mean) * 1e12,
        "mean_offset_ps": mean * 1e12,
        "frequency_error_ppm": abs(f_out / (DIVIDE * f_ref) - 1) * 1e6,
        "reset_s": float(np.mean(reset)),
    }


def relative_error_pct(model, transistors):
    if not transistors > 0:
        raise BenchError(f"transistor figure {transistors} is not positive, so no relative error")
    return abs(model - transistors) / transistors * 100.0


def loop_params(run, kvco, icp, reset_s, delay_s):
    values = spice.filter_values(run["netlist"].read_text(), run["res_scale"], run["cap_scale"])
    return zdomain.LoopParams(icp=icp, kvco=kvco, n=DIVIDE, fref=FREF, reset_s=reset_s, delay_s=delay_s, **values)


def static_offset(offsets, model_offsets, cycles=JUDGED_CYCLES):
    """The transistor run's final value: its mean over the last cycles less the model's there.

    The model settles about zero, so its mean over the same cycles is the part of the
    transistor run's mean that is still the R1*C1 tail rather than static offset.
    """
    offsets = np.asarray(offsets, dtype=float)
    model_offsets = np.asarray(model_offsets, dtype=float)
    if offsets.size < cycles or model_offsets.size < offsets.size:
        raise BenchError(f"the static offset needs {cycles} cycles or more, with the model's response over each")
    return float(offsets[-cycles:].mean() - model_offsets[offsets.size - cycles:offsets.size].mean())


def model_comparison(params, times, offsets, step):
    """Overshoot and 5% settling of the transistor run and of the model on the same step.

    The model runs MODEL_CYCLES, long after its tail has died out, and is judged about zero.
    The transistor run is judged about its static offset. The same comparison with the run
    TRUNCATED_CYCLES shorter shows how far the run's length still moves the figure.
    """
    try:
        model_times, model_offsets = zdomain.step_response(params, step, max(len(times), MODEL_CYCLES))
        model = zdomain.step_metrics(model_times, model_offsets, step, final_s=0.0)
        final = static_offset(offsets, model_offsets)
        measured = zdomain.step_metrics(times, offsets, step, final_s=final)
        cut = len(times) - TRUNCATED_CYCLES
        shorter = zdomain.step_metrics(times[:cut], offsets[:cut], step,
                                       final_s=static_offset(offsets[:cut], model_offsets))
    except ValueError as error:
        raise BenchError(f"step metrics: {error}")
    return {
        "overshoot_error_pct": relative_error_pct(model["overshoot_pct"], measured["overshoot_pct"]),
        "settling_error_pct": relative_error_pct(model["settling_ns"], measured["settling_ns"]),
        "overshoot_pct": measured["overshoot_pct"],
        "model_overshoot_pct": model["overshoot_pct"],
        "settling_ns": measured["settling_ns"],
        "model_settling_ns": model["settling_ns"],
        "settling_shorter_run_ns": shorter["settling_ns"],
        "settling_length_change_pct": relative_error_pct(shorter["settling_ns"], measured["settling_ns"]),
        "judged_offset_ps": final * 1e12,
        "model_tail_offset_ps": float(np.mean(model_offsets[len(times) - JUDGED_CYCLES:len(times)])) * 1e12,
    }


# MAIN

def main():
    argparse.ArgumentParser(description="Settling run: transistor detector, pump and filter around a fitted oscillator.").parse_args()
    run = spice.corner()
    period = 1 / FREF
    fit = oscillator_fit(run, run["dir"] / "oscillator")
    gain = charge_gain.pulsed_gain(run, run["dir"] / "pump_gain", fit["trim"], fit["vtune"])
    icp = gain["slope_a"]

    # The reference edge after release leads the feedback edge by the phase error.
    buffer_delay = reference_delay(run, fit)
    first_reference = FIRST_EDGE + buffer_delay
    release = FIRST_EDGE - RELEASE_LEAD
    stop = first_reference + SETTLE_TIME
    time, wave, clearance = simulate_settle(run, "settle", fit, release, FIRST_EDGE, first_reference + PHASE_ERROR, stop)
    waves = (time, wave)
    result = settle_figures(run, waves, release)
    step = float(result["offsets"][0])
    if abs(step - PHASE_ERROR) > 10e-12:
        raise BenchError(f"the run starts {step * 1e12:.1f} ps from the feedback edge, not {PHASE_ERROR * 1e12:.0f} ps")

    params = loop_params(run, fit["kvco"], icp, result["reset_s"], fit["delay"])
    (run["dir"] / "loop_params.json").write_text(json.dumps(params.__dict__, indent=2) + "\n")
    # The buffered reference edge wanders up to 1 ps a cycle with the solver's steps (ss), which
    # moved the settling figure by 1% between runs one cycle apart, so the comparison times the
    # feedback edges against the reference source's grid.
    grid = result["grid_offsets"]
    comparison = model_comparison(params, result["times"], grid, float(grid[0]))
    figures = {name: result[name] for name in ("phase_settled_ps", "static_offset_ps", "frequency_error_ppm", "mean_offset_ps")}
    figures.update(comparison)
    figures.update({
        "step_ps": step * 1e12,
        "preset_band": fit["band"],
        "preset_vtune_v": fit["vtune"],
        "preset_trim": fit["trim"],
        "trim_difference": fit["d"],
        "kvco_ghz_per_v": fit["kvco"] / 1e9,
        "icp_ua": icp * 1e6,
        "icp_dc_ua": gain["dc_a"] * 1e6,
        "pump_gain_ratio": gain["ratio"],
        "divider_delay_ps": fit["delay"] * 1e12,
        "pfd_reset_ps": result["reset_s"] * 1e12,
        "window_clearance_ps": clearance * 1e12,
        "cpu_minutes": spice.cpu_minutes(),
    })
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
