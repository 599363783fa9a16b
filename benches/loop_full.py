import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import charge_gain  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from spice import BenchError  # noqa: E402

FREF = 250e6
DIVIDE = 16
TARGET = DIVIDE * FREF
PHASE_ERROR = 250e-12
JUDGED_CYCLES = 20
STEP_TOLERANCE = 10e-12
# (16 + 16) x 1.25 uA is the design pump current for the behavioural oscillator's design gain.
TRIM_NOMINAL = 16
# qvco_behavioural's k_vco, the first correction's slope when the ring is behavioural.
BEHAVIOURAL_GAIN = 3.56e9
# At ff the solver stalls on the ring's bias with steps over 2.5 ps; 2.5 ps runs through the free
# run, the release and the first 30 ns after it.
STEP = {"ff": 2.5e-12}
STEP_DEFAULT = 3e-12
BLOCKS = ["refbuf", "pfd", "cp", "bias", "lpf", "ladder", "vco_bias", "qvco", "outbuf", "div16", "monitor"]
# The blocks whose transistor measurements give the model its parameters.
MODEL_BLOCKS = ["refbuf", "pfd", "cp", "bias", "lpf", "vco_bias", "qvco", "outbuf", "div16"]

# PRESET PROBES
# The band capacitors' switch nodes start at VDD, are pumped below it by the ring's first swings
# and settle back through 100 kohm (18.4 ns for the 184 fF capacitor at tt). Meanwhile the ring's
# frequency falls 0.25 to 0.44%, so the loop runs free with the detector held for FREE_RUN before
# release. The output frequency is read over the PROBE_WINDOW before that, whose two halves may
# differ by DRIFT_LIMIT_PPM at most. At 80 ns they differ by 5 to 7 ppm at tt (band 9, where the
# 184 fF capacitor is off) and by under 3 ppm at ss and ff.
FREE_RUN = {"tt": 96e-9}
FREE_RUN_DEFAULT = 80e-9
PROBE_WINDOW = 16e-9
DRIFT_LIMIT_PPM = 5.0
PROBES = 3
# 20 ppm at release is a frequency step that moves the model's overshoot by 0.15 and 0.18 points
# (of 14.0 and 11.8%) and its settling by 0.9 and 2.3 ns (of 242 and 266 ns) with this bench's
# parameters at tt and ss: at most 1.5% and 0.9% relative, under a tenth of the model rows' 20%
# and 10%.
TOLERANCE_PPM = 20.0
# The fit misses the settled lock point by 1 to 2 mV, so a correction of 10 mV or more means a
# broken probe rather than a fit error.
LARGEST_CORRECTION = 10e-3
# The probe runs past FREE_RUN long enough to hold a feedback edge after it.
FEEDBACK_SPAN = 5e-9
# A period outside this share of the median is a skipped or doubled output edge.
PERIOD_SPREAD = 0.2


# TOP LEVEL

def top_level(behavioural):
    """pll.sp with the named blocks swapped for their behavioural twins."""
    text = (spice.SPICE / "pll.sp").read_text()
    for block in behavioural:
        text = re.sub(rf"^(x\S+ .* ){block}$", rf"\g<1>{block}_behavioural", text, flags=re.MULTILINE)
    return text


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


WAVES = ["ref_clk", "fb_clk", "ip", "qp", "vtune", "supply", "up", "dn"]


def stimulus(run, behavioural, preset, release, reference_delay, stop, step):
    """Supply, reference, controller stand-ins and the lane loads around the pll."""
    vdd = run["vdd"]
    period = 1 / FREF
    level = {0: "0", 1: "high"}
    ports = settle.pll_ports()
    connections = {port: port for port in ports}
    connections.update(settle.controls(preset["trim"], "pfd_hold"))
    connections.update({f"band{k}": level[b] for k, b in enumerate(bits(preset["band"], 4))})
    connections.update(vco_en="high", mon_en="high", mon_chop0="0", mon_chop1="0", mon_test="0", mon_swap="0", vdd="vdd", vss="0")
    if release is None:
        hold = "vhold pfd_hold 0 {vdd}"
    else:
        hold = f"vhold pfd_hold 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)"
    v0 = preset["vtune"]
    divider_state = ""
    if "div16" not in behavioural:
        divider_state = ".ic " + " ".join(
            f"v(xpll.xdiv16.{node})={level * vdd:.4g}" for node, level in vco.DIVIDER_STATE.items())
    written = "v(ref_clk) v(fb_clk) v(ip) v(qp) v(xpll.vtune) i(vsupply) v(up) v(dn)"
    return f"""
* SUPPLIES
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vlanes vdd_lanes 0 {{vdd}}

* REFERENCE BEHIND 50 OHM
vsource ref_source 0 pulse(0 {{vdd}} {reference_delay:.6e} 50p 50p {period / 2 - 50e-12:.6e} {period:.6e})
rsource ref_source ref_in 50

* CONTROLLER STAND-INS
{hold}
vmon_clk mon_source 0 pulse(0 {{vdd}} 1n 30p 30p {8 * period / 2 - 30e-12:.6e} {8 * period:.6e})
rmon_clk mon_source mon_clk 50

{settle.instance("xpll", ports, connections, "pll")}

* LANE LOADS
xlane_ip ip vdd_lanes 0 lane_load
xlane_in in vdd_lanes 0 lane_load
xlane_qp qp vdd_lanes 0 lane_load
xlane_qn qn vdd_lanes 0 lane_load

* PRESET
.ic v(xpll.vcp)={v0:.6f} v(xpll.vtune)={v0:.6f} v(xpll.xlpf.c1top)={v0:.6f}
.ic v(xpll.a0p)=0 v(xpll.a0n)={vdd:.4g} v(xpll.a1p)={vdd:.4g} v(xpll.a1n)=0
.ic v(xpll.b0p)={vdd / 2:.4g} v(xpll.b0n)={vdd / 2:.4g} v(xpll.b1p)={vdd:.4g} v(xpll.b1n)=0
{divider_state}

{settle.pin_loads(settle.CONTROLLER_PINS)}

.options method=trap abstol=1e-9
.save {written}
.tran {step:.3e} {stop:.6e}
.control
run
wrdata loop.dat {written}
.endc
"""


# DECKS

def loop_deck(run, behavioural, preset, release, reference_delay, stop, step):
    body = top_level(behavioural)
    body += "\n" + (spice.ROOT / "benches" / "lane_load.sp").read_text()
    if behavioural:
        body += "\n" + (spice.ROOT / "benches" / "behavioural.sp").read_text()
    body += stimulus(run, behavioural, preset, release, reference_delay, stop, step)
    levels = [level for level in ("qvco", "monitor") if level not in behavioural]
    return spice.deck_text("closed loop", body, run, levels=levels)


def simulate(run, name, behavioural, preset, release, reference_delay, stop, step):
    folder = run["dir"] / name
    spice.run_deck(name, loop_deck(run, behavioural, preset, release, reference_delay, stop, step), folder)
    return spice.read_wrdata(folder / "loop.dat", WAVES)


def rising(time, wave, vdd):
    return measure.crossings(time, wave, vdd / 2, "rise")


# OSCILLATOR FIT

def oscillator_point(run, behavioural):
    """Band and trim as calibration chooses them, and the fitted curve about the fitted lock vtune."""
    if "qvco" in behavioural:
        return {"band": 8, "vtune": 0.35, "trim": TRIM_NOMINAL, "kvco": BEHAVIOURAL_GAIN,
                "coefficients": [TARGET, BEHAVIOURAL_GAIN, 0.0, 0.0], "delay": 0.0}
    return settle.oscillator_fit(run, run["dir"] / "oscillator")


def fit_slope(fit, vtune):
    """Slope of the fitted cubic at vtune, in Hz/V; the coefficients are about the fit's lock vtune."""
    _, k1, k2, k3 = fit["coefficients"]
    shift = vtune - fit["vtune"]
    return k1 + 2 * k2 * shift + 3 * k3 * shift**2


# PRESET PROBES

def error_ppm(frequency):
    return (frequency / TARGET - 1) * 1e6


def output_frequency(time, wave, vdd, begin, end):
    """Output frequency from the least-squares slope of the rising edge times from begin to end."""
    edges = rising(time, wave, vdd)
    edges = edges[(edges >= begin) & (edges <= end)]
    if edges.size < 8:
        raise BenchError(f"{edges.size} output edges from {begin * 1e9:.4g} to {end * 1e9:.4g} ns, 8 or more needed")
    periods = np.diff(edges)
    median = np.median(periods)
    if np.any(np.abs(periods / median - 1) > PERIOD_SPREAD):
        raise BenchError("the output skips or doubles an edge in the probe window")
    return 1.0 / np.polyfit(np.arange(edges.size), edges, 1)[0]


def free_run(run):
    return FREE_RUN.get(run["name"], FREE_RUN_DEFAULT)


def settled_frequency(time, wave, vdd, end):
    """Output frequency over the PROBE_WINDOW before end, and the drift from its first half to its second in ppm.

    A ring still settling by more than DRIFT_LIMIT_PPM fails.
    """
    begin = end - PROBE_WINDOW
    middle = end - PROBE_WINDOW / 2
    if time[-1] < end:
        raise BenchError(f"the probe stops at {time[-1] * 1e9:.4g} ns, before its window ends at {end * 1e9:.4g} ns")
    drift = (error_ppm(output_frequency(time, wave, vdd, middle, end))
             - error_ppm(output_frequency(time, wave, vdd, begin, middle)))
    if abs(drift) > DRIFT_LIMIT_PPM:
        raise BenchError(f"the free-running output still moves {drift:+.1f} ppm from one half of the probe window "
                         f"to the other, {DRIFT_LIMIT_PPM:.0f} ppm allowed")
    return output_frequency(time, wave, vdd, begin, end), drift


def corrected_vtune(vtune, frequency, gain):
    """vtune moved by the frequency error over the local gain, toward TARGET."""
    if not (np.isfinite(vtune) and np.isfinite(frequency) and frequency > 0):
        raise BenchError(f"a probe at {vtune} V gave {frequency} Hz")
    if not (np.isfinite(gain) and gain > 0):
        raise BenchError(f"the oscillator's gain of {gain:.4g} Hz/V near {vtune:.5f} V is not positive")
    change = (TARGET - frequency) / gain
    if abs(change) >= LARGEST_CORRECTION:
        raise BenchError(f"a correction of {change * 1e3:+.2f} mV from {vtune:.5f} V is implausibly large")
    return vtune + change


def local_gain(probes, fit_gain):
    """The gain for the next correction: the secant of the last two probes, or the fit's slope after one."""
    if len(probes) < 2:
        return fit_gain(probes[-1]["vtune"])
    before, last = probes[-2], probes[-1]
    if last["vtune"] == before["vtune"]:
        raise BenchError("two probes at the same vtune give no gain")
    return (last["frequency"] - before["frequency"]) / (last["vtune"] - before["vtune"])


def probed_gain(probes):
    """Secant of the first and the last probe, in Hz/V."""
    if len(probes) < 2 or probes[-1]["vtune"] == probes[0]["vtune"]:
        raise BenchError("the probed gain needs two probes at different vtunes")
    return (probes[-1]["frequency"] - probes[0]["frequency"]) / (probes[-1]["vtune"] - probes[0]["vtune"])


def lock_search(probe, vtune, fit_gain, count=PROBES, tolerance_ppm=TOLERANCE_PPM):
    """Probe the free-running ring until its output lies within tolerance_ppm of TARGET.

    probe(vtune, index) returns the output frequency at that preset and the probe's waveforms.
    Returns every probe as a dict and the waveforms of the last, which is the accepted one.
    """
    probes = []
    for index in range(1, count + 1):
        frequency, waves = probe(vtune, index)
        probes.append({"vtune": float(vtune), "frequency": float(frequency), "error_ppm": float(error_ppm(frequency))})
        if abs(probes[-1]["error_ppm"]) <= tolerance_ppm:
            return probes, waves
        if index < count:
            vtune = corrected_vtune(vtune, frequency, local_gain(probes, fit_gain))
    raise BenchError(f"the output is {probes[-1]['error_ppm']:+.1f} ppm from {TARGET / 1e9:.4g} GHz "
                     f"after {count} probes, {tolerance_ppm:.0f} ppm allowed")


def start_probe(run, behavioural, fit, step, drifts):
    """A free-running start with the detector held, at a given preset vtune; each probe's drift goes on drifts."""
    end = free_run(run)

    def probe(vtune, index):
        preset = {"band": fit["band"], "trim": fit["trim"], "vtune": vtune}
        time, wave = simulate(run, f"start{index}", behavioural, preset, None, 1e-9, end + FEEDBACK_SPAN, step)
        frequency, drift = settled_frequency(time, wave["ip"], run["vdd"], end)
        drifts.append(drift)
        return frequency, (time, wave)
    return probe


# FIGURES

def figures(run, waves, start):
    """Edge offsets from the first reference edge after start, and the settled figures of the last cycles."""
    time, wave = waves
    vdd = run["vdd"]
    edges, offsets = measure.run_pairs(time, wave["ref_clk"], wave["fb_clk"], vdd / 2, start, 1 / FREF)
    settled, mean = measure.settled_phase(offsets, JUDGED_CYCLES)

    tail_start = edges[-(JUDGED_CYCLES + 1)]
    output = rising(time, wave["ip"], vdd)
    output = output[output >= tail_start]
    quadrature = rising(time, wave["qp"], vdd)
    f_out = measure.frequency(output)
    f_ref = measure.frequency(edges, count=JUDGED_CYCLES)
    tail = time >= tail_start
    power = -vdd * np.trapezoid(wave["supply"][tail], time[tail]) / (time[tail][-1] - time[tail][0])
    reset = settle.overlap_widths(time, wave["up"], wave["dn"], vdd, tail_start)
    return {
        "times": edges - edges[0],
        "offsets": offsets,
        "phase_settled_ps": settled * 1e12,
        "static_offset_ps": abs(mean) * 1e12,
        "mean_offset_ps": mean * 1e12,
        "frequency_error_ppm": abs(f_out / (DIVIDE * f_ref) - 1) * 1e6,
        "output_ghz": f_out / 1e9,
        "iq_phase_deg": measure.phase_lag_deg(output, quadrature[quadrature >= tail_start], 1 / f_out),
        "vtune_v": float(np.mean(wave["vtune"][tail])),
        "supply_mw": power * 1e3,
        "reset_s": float(np.mean(reset)),
    }


def first_step(offsets):
    """The step the run starts with, which must be PHASE_ERROR within STEP_TOLERANCE."""
    step = float(offsets[0])
    if abs(step - PHASE_ERROR) > STEP_TOLERANCE:
        raise BenchError(f"the run starts {step * 1e12:.1f} ps from the feedback edge, not {PHASE_ERROR * 1e12:.0f} ps")
    return step


def model_params(run, fit, icp, reset_s, lock_vtune):
    """The model's loop: the fit's slope at the lock vtune, the pulsed pump gain, this run's reset
    pulse and the fit's divider delay."""
    return settle.loop_params(run, fit_slope(fit, lock_vtune), icp, reset_s, fit["delay"])


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Closed loop at one corner: preset at the probed lock vtune, "
                                     "a 250 ps reference phase step, settling, and the model on the same step.")
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to swap, or 'all'; "
                        "with any of the model's blocks swapped the model comparison is left out")
    parser.add_argument("--stop", type=float, default=settle.SETTLE_TIME,
                        help="settling run after the first reference edge, s")
    parser.add_argument("--step", type=float, default=None, help="largest time step, s")
    args = parser.parse_args()
    behavioural = BLOCKS if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        spice.fail("unknown blocks: " + ", ".join(sorted(unknown)))
    swapped = [block for block in MODEL_BLOCKS if block in behavioural]

    try:
        run = spice.corner()
        step = args.step or STEP.get(run["name"], STEP_DEFAULT)
        period = 1 / FREF
        fit = oscillator_point(run, behavioural)

        # Free-running starts with the detector held, until the preset is the lock vtune.
        drifts = []
        probes, (t, wave) = lock_search(start_probe(run, behavioural, fit, step, drifts), fit["vtune"],
                                        lambda vtune: fit_slope(fit, vtune))
        for probe, drift in zip(probes, drifts):
            probe["drift_ppm"] = drift
        (run["dir"] / "probes.json").write_text(json.dumps(probes, indent=2) + "\n")
        lock = {"band": fit["band"], "trim": fit["trim"], "vtune": probes[-1]["vtune"]}
        gain = None
        if not swapped:
            gain = charge_gain.pulsed_gain(run, run["dir"] / "pump_gain", lock["trim"], lock["vtune"])

        # The reference edge that the released detector sees first leads the accepted probe's
        # first feedback edge after the free run by 250 ps.
        feedback = rising(t, wave["fb_clk"], run["vdd"])
        reference = rising(t, wave["ref_clk"], run["vdd"])
        late = feedback[feedback > free_run(run)]
        if late.size == 0:
            raise BenchError("no feedback edge after the free run in the start run")
        source_edges = 1e-9 + 25e-12 + period * np.arange(8)
        buffer_delay = float(np.median(measure.edge_offsets(source_edges, reference)))
        target = late[0] - PHASE_ERROR
        delay = (target - buffer_delay - 25e-12) % period
        release = target - 1.5e-9
        waves = simulate(run, "settle", behavioural, lock, release, delay, target + args.stop, step)
        result = figures(run, waves, release)
        step_s = first_step(result["offsets"])

        report = {name: value for name, value in result.items() if name not in ("times", "offsets", "reset_s")}
        if swapped:
            print("model comparison left out: " + ", ".join(swapped) + " behavioural", file=sys.stderr)
        else:
            params = model_params(run, fit, gain["slope_a"], result["reset_s"], lock["vtune"])
            (run["dir"] / "loop_params.json").write_text(json.dumps(params.__dict__, indent=2) + "\n")
            report.update(settle.model_comparison(params, result["times"], result["offsets"], step_s))
            report.update({
                "kvco_ghz_per_v": params.kvco / 1e9,
                "icp_ua": params.icp * 1e6,
                "icp_dc_ua": gain["dc_a"] * 1e6,
                "pump_gain_ratio": gain["ratio"],
                "divider_delay_ps": params.delay_s * 1e12,
            })
        if len(probes) > 1:
            report["kvco_probed_ghz_per_v"] = probed_gain(probes) / 1e9
        report.update({
            "step_ps": step_s * 1e12,
            "pfd_reset_ps": result["reset_s"] * 1e12,
            "preset_band": fit["band"],
            "preset_trim": fit["trim"],
            "preset_vtune_v": fit["vtune"],
            "lock_vtune_v": lock["vtune"],
            "preset_error_ppm": probes[0]["error_ppm"],
            "lock_error_ppm": probes[-1]["error_ppm"],
            "lock_drift_ppm": probes[-1]["drift_ppm"],
            "probes": len(probes),
            "cpu_minutes": spice.cpu_minutes(),
        })
        spice.report(report)
    except BenchError as error:
        spice.fail(str(error))


if __name__ == "__main__":
    main()
