"""Closed loop at one corner: preset, a 250 ps reference phase error, settle, and judge lock."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import settle  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
import zdomain  # noqa: E402

FREF = 250e6
DIVIDE = 16
PHASE_ERROR = 250e-12
JUDGED_CYCLES = 20
# (16 + 16) x 1.25 uA is the design pump current for the behavioural oscillator's design gain.
TRIM_NOMINAL = 16
# At ff the solver stalls on the ring's bias with steps over 2.5 ps.
STEP = {"ff": 2e-12}
STEP_DEFAULT = 3e-12
BLOCKS = ["refbuf", "pfd", "cp", "bias", "lpf", "ladder", "vco_bias", "qvco", "outbuf", "div16", "monitor"]


# TOP LEVEL

def top_level(behavioural):
    """pll.sp with the named blocks swapped for their behavioural twins."""
    text = (spice.SPICE / "pll.sp").read_text()
    for block in behavioural:
        text = re.sub(rf"^(x\S+ .* ){block}$", rf"\g<1>{block}_behavioural", text, flags=re.MULTILINE)
    return text


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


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
.ic v(xpll.vcp)={v0:.5f} v(xpll.vtune)={v0:.5f} v(xpll.xlpf.c1top)={v0:.5f}
.ic v(xpll.a0p)=0 v(xpll.a0n)={vdd:.4g} v(xpll.a1p)={vdd:.4g} v(xpll.a1n)=0
.ic v(xpll.b0p)={vdd / 2:.4g} v(xpll.b0n)={vdd / 2:.4g} v(xpll.b1p)={vdd:.4g} v(xpll.b1n)=0
{divider_state}

{settle.pin_loads(settle.CONTROLLER_PINS)}

.options method=trap abstol=1e-9
.save v(ref_clk) v(fb_clk) v(ip) v(qp) v(xpll.vtune) i(vsupply)
.tran {step:.3e} {stop:.6e}
.control
run
wrdata loop.dat v(ref_clk) v(fb_clk) v(ip) v(qp) v(xpll.vtune) i(vsupply)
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
    return spice.read_wrdata(folder / "loop.dat", ["ref_clk", "fb_clk", "ip", "qp", "vtune", "supply"])


def rising(time, wave, vdd):
    return measure.crossings(time, wave, vdd / 2, "rise")


# PRESET

def preset_point(run, behavioural):
    """Band and trim as calibration chooses them for 4.0 GHz, and the fitted lock vtune."""
    if "qvco" in behavioural:
        return {"band": 8, "vtune": 0.35, "trim": TRIM_NOMINAL}
    return settle.oscillator_fit(run, run["dir"] / "oscillator")


# FIGURES

def figures(run, waves, start):
    time, wave = waves
    vdd = run["vdd"]
    reference = rising(time, wave["ref_clk"], vdd)
    feedback = rising(time, wave["fb_clk"], vdd)
    edges, offsets = measure.edge_pairs(reference[reference >= start], feedback)
    settled, mean = measure.settled_phase(offsets, JUDGED_CYCLES)
    try:
        response = zdomain.step_metrics(edges - edges[0], offsets, PHASE_ERROR)
    except ValueError as error:
        raise measure.MeasureError(f"step metrics: {error}")

    tail_start = reference[-(JUDGED_CYCLES + 1)]
    output = rising(time, wave["ip"], vdd)
    output = output[output >= tail_start]
    quadrature = rising(time, wave["qp"], vdd)
    f_out = measure.frequency(output)
    f_ref = measure.frequency(reference, count=JUDGED_CYCLES)
    tail = time >= tail_start
    power = -vdd * np.trapezoid(wave["supply"][tail], time[tail]) / (time[tail][-1] - time[tail][0])
    return {
        "phase_settled_ps": settled * 1e12,
        "static_offset_ps": abs(mean) * 1e12,
        "frequency_error_ppm": abs(f_out / (DIVIDE * f_ref) - 1) * 1e6,
        "overshoot_pct": response["overshoot_pct"],
        "settling_ns": response["settling_ns"],
        "output_ghz": f_out / 1e9,
        "iq_phase_deg": measure.phase_lag_deg(output, quadrature[quadrature >= tail_start], 1 / f_out),
        "vtune_v": float(np.mean(wave["vtune"][tail])),
        "supply_mw": power * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", default="", help="comma-separated blocks to swap, or 'all'")
    parser.add_argument("--stop", type=float, default=420e-9, help="settling run after release, s")
    parser.add_argument("--step", type=float, default=None, help="largest time step, s")
    parser.add_argument("--preset", default=None, help="band,vtune to skip the oscillator measurement while designing")
    args = parser.parse_args()
    behavioural = BLOCKS if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    unknown = set(behavioural) - set(BLOCKS)
    if unknown:
        spice.fail("unknown blocks: " + ", ".join(sorted(unknown)))

    try:
        run = spice.corner()
        step = args.step or STEP.get(run["name"], STEP_DEFAULT)
        if args.preset:
            band, vtune = args.preset.split(",")
            preset = {"band": int(band), "vtune": float(vtune), "trim": TRIM_NOMINAL}
        else:
            preset = preset_point(run, behavioural)
        period = 1 / FREF

        # Free-running start with the detector held, to find the feedback edges.
        probe_stop = 16e-9
        t, wave = simulate(run, "start", behavioural, preset, None, 1e-9, probe_stop, step)
        feedback = rising(t, wave["fb_clk"], run["vdd"])
        reference = rising(t, wave["ref_clk"], run["vdd"])
        late = feedback[feedback > 8e-9]
        if late.size == 0:
            raise measure.MeasureError("no feedback edge after 8 ns in the start run")
        source_edges = 1e-9 + 25e-12 + period * np.arange(8)
        buffer_delay = float(np.median(measure.edge_offsets(source_edges, reference)))

        # The reference edge that the released detector sees first leads that feedback edge by 250 ps.
        target = late[0] - PHASE_ERROR
        delay = (target - buffer_delay - 25e-12) % period
        release = target - 1.5e-9
        stop = late[0] + args.stop
        waves = simulate(run, "settle", behavioural, preset, release, delay, stop, step)
        result = figures(run, waves, release)
    except spice.BenchError as error:
        spice.fail(str(error))

    result["preset_band"] = preset["band"]
    result["preset_vtune_v"] = preset["vtune"]
    result["preset_trim"] = preset["trim"]
    result["cpu_minutes"] = spice.cpu_minutes()
    spice.report(result)


if __name__ == "__main__":
    main()
