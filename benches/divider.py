"""Divider and reference receiver: divide ratio across the tuning range, start-up, power and edges."""

import random
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402

FREF = 250e6
DIVIDE = 16
FREQUENCIES = {
    "1500mhz": 1.5e9, "4000mhz": 4.0e9, "9000mhz": 9.0e9, "12500mhz": 12.5e9, "13000mhz": 13.0e9,
}
POWER_AT = "4000mhz"
COUNTED_PERIODS = 3
START_PERIODS = 2
START_SEEDS = range(101, 107)
REFERENCE_EDGE = 50e-12
TAP_EDGE = 10e-12
MAX_STEP = 2e-12
POINTS_A_PERIOD = 50
INPUT_SPACING = 0.25
STATE_NODES = [f"{node}{stage}" for stage in (1, 2, 3, 4) for node in ("hold", "eval")] + [
    "div2", "div4", "div8", "div16", "dummy_hold", "dummy_eval", "dummy",
]


# MEASUREMENT

def division_counts(input_edges, output_edges):
    """Input edges in each whole output period, counted in the half-open window (edge k, edge k+1]."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.ndim != 1 or output_edges.ndim != 1:
        raise measure.MeasureError("edge lists must be one-dimensional")
    if not (np.all(np.isfinite(input_edges)) and np.all(np.isfinite(output_edges))):
        raise measure.MeasureError("edge lists hold non-finite times")
    if output_edges.size < 2:
        raise measure.MeasureError(f"{output_edges.size} output edges, so no whole output period")
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise measure.MeasureError("edge times are not strictly increasing")
    if input_edges.size == 0 or input_edges[0] > output_edges[0]:
        raise measure.MeasureError("no input edge comes before the first output edge")
    after_start = np.searchsorted(input_edges, output_edges, side="right")
    return np.diff(after_start)


def worst_ratio(counts, target):
    """The count farthest from target; the earlier one on a tie."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise measure.MeasureError("no output period was counted")
    return int(counts[np.argmax(np.abs(counts - target))])


def check_input_edges(edges, period, since, stop):
    """i_tap's rising edges after since: one a source period, from since to stop, none missing."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > since]
    if edges.size < 2:
        raise measure.MeasureError(f"{edges.size} input edges after {since * 1e12:.1f} ps")
    spacing = np.diff(edges) / period
    if np.any(np.abs(spacing - 1) > INPUT_SPACING):
        worst = spacing[np.argmax(np.abs(spacing - 1))]
        raise measure.MeasureError(f"input edges {worst:.2f} source periods apart")
    if edges[0] - since > (1 + INPUT_SPACING) * period or stop - edges[-1] > (1 + INPUT_SPACING) * period:
        raise measure.MeasureError("input edges stop short of the run")
    return edges


def count_periods(time, input_wave, output_wave, period, stop, level, periods):
    """Input edges in each of the first periods whole output periods after the first one."""
    # i_tap starts at 0 V and first rises at once, so its edges are judged from one period on.
    inputs = check_input_edges(measure.crossings(time, input_wave, level, "rise"), period, period, stop)
    outputs = measure.crossings(time, output_wave, level, "rise")
    # The first output period is allowed for settling from the power-up state.
    if inputs.size <= DIVIDE:
        raise measure.MeasureError(f"{inputs.size} input edges")
    outputs = outputs[outputs > inputs[DIVIDE]]
    if outputs.size < periods + 1:
        raise measure.MeasureError(
            f"{outputs.size} output edges after the first period, {periods + 1} needed")
    return division_counts(inputs, outputs[: periods + 1])


def wrong_ratios(ratios, target):
    """Names of the runs whose worst count is not target, in their order."""
    return [name for name, ratio in ratios.items() if ratio != target]


def tap_delay(time, gate, tap, level, since):
    """Mean delay of a tap driver over both edges, from the edges after since."""
    delays = []
    for into, out in (("rise", "fall"), ("fall", "rise")):
        gate_edges = measure.crossings(time, gate, level, into)
        tap_edges = measure.crossings(time, tap, level, out)
        delays.append(measure.edge_offsets(gate_edges[gate_edges > since], tap_edges[tap_edges > since]))
    return float(np.mean(np.concatenate(delays)))


# DECK

def random_state(seed, vdd):
    """Node voltages for one power-up state: each node at a rail or anywhere between."""
    draw = random.Random(seed)
    state = {}
    for node in STATE_NODES:
        kind = draw.randrange(3)
        state[node] = 0.0 if kind == 0 else vdd if kind == 1 else draw.uniform(0.0, vdd)
    return state


def divider_body(frequency, stop, step, state, measures):
    period = 1 / frequency
    reference_period = 1 / FREF
    edge = min(TAP_EDGE, period / 10)
    initial = " ".join(f"v(xdiv16.{node})={value:.4f}" for node, value in state.items())
    return f"""
* SUPPLIES
* The divider and the receiver have supplies of their own so that their power can be read.
vsupply vdd 0 {{vdd}}
vdivider vdd_divider 0 {{vdd}}
vreceiver vdd_receiver 0 {{vdd}}

* TAPS BEHIND 50 OHM
* A 4-fin inverter stands in for each output buffer's tap; Q lags I by a quarter period.
vi_source i_source 0 pulse(0 {{vdd}} 0 {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})
ri_source i_source i_gate 50
vq_source q_source 0 pulse(0 {{vdd}} {period / 4:.6e} {edge:.4e} {edge:.4e} {period / 2 - edge:.6e} {period:.6e})
rq_source q_source q_gate 50
Ni_tap_p i_tap i_gate vdd vdd pmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
Ni_tap_n i_tap i_gate 0 0 nmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
Nq_tap_p q_tap q_gate vdd vdd pmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
Nq_tap_n q_tap q_gate 0 0 nmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
cw_i_tap i_tap 0 {{1f*cap_scale*wire_scale}}
cw_q_tap q_tap 0 {{1f*cap_scale*wire_scale}}

* DIVIDER
xdiv16 i_tap q_tap fb_clk vdd_divider 0 div16
cw_fb_clk fb_clk 0 {{1f*cap_scale*wire_scale}}

* REFERENCE BEHIND 50 OHM
vref_source ref_source 0 pulse(0 {{vdd}} 0 {REFERENCE_EDGE:.4e} {REFERENCE_EDGE:.4e} {reference_period / 2 - REFERENCE_EDGE:.6e} {reference_period:.6e})
rref_source ref_source ref_in 50
cw_ref_in ref_in 0 {{5f*cap_scale*wire_scale}}
xrefbuf ref_in ref_clk vdd_receiver 0 refbuf
cw_ref_clk ref_clk 0 {{1f*cap_scale*wire_scale}}

* DETECTOR
* The detector runs with its hold low; its outputs carry the wire to the pump.
xpfd ref_clk fb_clk 0 up upb dn dnb vdd 0 pfd
cw_up up 0 {{1f*cap_scale*wire_scale}}
cw_upb upb 0 {{1f*cap_scale*wire_scale}}
cw_dn dn 0 {{1f*cap_scale*wire_scale}}
cw_dnb dnb 0 {{1f*cap_scale*wire_scale}}

* CONTROLLER CLOCK PINS
* Each pin is 1 fF plus a 2-fin inverter input.
cpin_ref ref_clk 0 {{1f*cap_scale}}
Npin_ref_p pin_ref ref_clk vdd vdd pmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}
Npin_ref_n pin_ref ref_clk 0 0 nmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}
cw_pin_ref pin_ref 0 {{0.15f*cap_scale*wire_scale}}
cpin_fb fb_clk 0 {{1f*cap_scale}}
Npin_fb_p pin_fb fb_clk vdd vdd pmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}
Npin_fb_n pin_fb fb_clk 0 0 nmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}
cw_pin_fb pin_fb 0 {{0.15f*cap_scale*wire_scale}}

* POWER-UP STATE
* The run starts from these voltages with no operating point (uic), every other node at 0 V.
* An operating point held at such states often fails to converge.
.ic {initial}

.options method=trap
.save v(i_tap) v(fb_clk) v(i_gate) v(q_gate) v(q_tap) v(ref_in) v(ref_clk) i(vdivider) i(vreceiver)
.tran {step:.3e} {stop:.6e} 0 {step:.3e} uic
.control
run
{measures}
wrdata divider.dat v(i_tap) v(fb_clk) v(i_gate) v(q_gate) v(q_tap)
.endc
"""


def power_measures(run, frequency, stop):
    """Supply currents over two output periods, and the refbuf's delays and edges."""
    vdd = run["vdd"]
    period = 1 / frequency
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    window = f"from={stop - 2 * DIVIDE * period:.6e} to={stop:.6e}"
    rise_window = (int(stop * FREF) - 1.25) / FREF
    fall_window = rise_window + 0.5 / FREF
    return "\n".join([
        f"meas tran divider_current avg i(vdivider) {window}",
        f"meas tran receiver_current avg i(vreceiver) {window}",
        f"meas tran refbuf_delay_rise trig v(ref_in) val={half} rise=1 td={rise_window:.6e}"
        f" targ v(ref_clk) val={half} rise=1 td={rise_window:.6e}",
        f"meas tran refbuf_delay_fall trig v(ref_in) val={half} fall=1 td={fall_window:.6e}"
        f" targ v(ref_clk) val={half} fall=1 td={fall_window:.6e}",
        f"meas tran refbuf_rise trig v(ref_clk) val={low} rise=1 td={rise_window:.6e}"
        f" targ v(ref_clk) val={high} rise=1 td={rise_window:.6e}",
        f"meas tran refbuf_fall trig v(ref_clk) val={high} fall=1 td={fall_window:.6e}"
        f" targ v(ref_clk) val={low} fall=1 td={fall_window:.6e}",
    ])


POWER_NAMES = [
    "divider_current", "receiver_current", "refbuf_delay_rise", "refbuf_delay_fall",
    "refbuf_rise", "refbuf_fall",
]


def count_run(run, name, frequency, periods, seed, with_power=False):
    """One run from a seeded power-up state; the counts of its whole output periods and its measures."""
    period = 1 / frequency
    stop = (periods + 2.25) * DIVIDE * period
    state = random_state(seed, run["vdd"])
    # At most 2 ps even at 1.5 GHz: the 50 ohm node at each tap driver's gate stalls trap
    # at 13 ps, and the edges set the run time anyway. 50 points a period above 10 GHz.
    step = min(MAX_STEP, period / POINTS_A_PERIOD)
    extra = power_measures(run, frequency, stop) if with_power else ""
    body = divider_body(frequency, stop, step, state, extra)
    folder = run["dir"] / name
    output = spice.run_deck(name, spice.deck_text(f"divider {name}", body, run), folder)
    values = spice.measures(output, POWER_NAMES) if with_power else {}
    time, wave = spice.read_wrdata(folder / "divider.dat", ["i_tap", "fb_clk", "i_gate", "q_gate", "q_tap"])
    level = run["vdd"] / 2
    if with_power:
        since = stop - 2 * DIVIDE * period
        values["tap_skew"] = tap_delay(time, wave["i_gate"], wave["i_tap"], level, since) - tap_delay(
            time, wave["q_gate"], wave["q_tap"], level, since)
    try:
        counts = count_periods(time, wave["i_tap"], wave["fb_clk"], period, stop, level, periods)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{name}: {error}") from None
    return counts, values


# FIGURES

def main():
    figures = {}
    failures = []
    try:
        run = spice.corner()
        # Every frequency runs even after one fails, so that the log holds each one's figure.
        for seed, name in enumerate(FREQUENCIES, start=1):
            try:
                counts, values = count_run(run, f"ratio_{name}", FREQUENCIES[name], COUNTED_PERIODS, seed,
                                           with_power=name == POWER_AT)
            except measure.MeasureError as error:
                failures.append(str(error))
                continue
            figures[f"ratio_{name}"] = worst_ratio(counts, DIVIDE)
            if values:
                vdd = run["vdd"]
                figures["divider_power_uw"] = -values["divider_current"] * vdd * 1e6
                figures["refbuf_power_uw"] = -values["receiver_current"] * vdd * 1e6
                figures["refbuf_delay_rise_ps"] = values["refbuf_delay_rise"] * 1e12
                figures["refbuf_delay_fall_ps"] = values["refbuf_delay_fall"] * 1e12
                figures["refbuf_rise_ps"] = values["refbuf_rise"] * 1e12
                figures["refbuf_fall_ps"] = values["refbuf_fall"] * 1e12
                figures["tap_skew_fs"] = values["tap_skew"] * 1e15

        dividing = 0
        for seed in START_SEEDS:
            counts, _ = count_run(run, f"start_{seed}", FREQUENCIES[POWER_AT], START_PERIODS, seed)
            dividing += int(np.all(counts == DIVIDE))
        figures["start_states_dividing"] = dividing
        spice.report(figures)
        ratios = {name: figures[f"ratio_{name}"] for name in FREQUENCIES if f"ratio_{name}" in figures}
        failures += [f"ratio_{name}: a counted period holds {ratios[name]} input edges, not {DIVIDE}"
                     for name in wrong_ratios(ratios, DIVIDE)]
        if dividing < len(START_SEEDS):
            failures.append(
                f"{len(START_SEEDS) - dividing} of {len(START_SEEDS)} start states do not divide by {DIVIDE}")
    except (spice.BenchError, measure.MeasureError) as error:
        spice.fail(str(error))
    if failures:
        spice.fail("; ".join(failures))


if __name__ == "__main__":
    main()
