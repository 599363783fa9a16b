"""Output buffers driven by the ring: swing, edges and duty cycle at the pins, and buffer power."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402
from spice import BenchError  # noqa: E402

BAND = 9
STOP = 4.0e-9
SETTLED = 2.0e-9
STEP = 2e-12
PINS = ["ip", "in", "qp", "qn"]
TAPS = ["itap_p", "itap_n", "qtap_p", "qtap_n"]
LOW = 0.2
HIGH = 0.8


# MEASUREMENT

def transition_times(time, wave, low, high, edge):
    """Durations of each whole rising or falling transition between the levels low and high."""
    if not low < high:
        raise BenchError("the low level must lie below the high level")
    try:
        if edge == "rise":
            starts = measure.crossings(time, wave, low, "rise")
            ends = measure.crossings(time, wave, high, "rise")
        elif edge == "fall":
            starts = measure.crossings(time, wave, high, "fall")
            ends = measure.crossings(time, wave, low, "fall")
        else:
            raise BenchError(f"unknown edge '{edge}'")
    except measure.MeasureError as error:
        raise BenchError(str(error))
    durations = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            durations.append(end - before[-1])
    if len(durations) < 2:
        raise BenchError(f"fewer than two whole {edge} transitions")
    return np.asarray(durations)


def duty_cycle(time, wave, level):
    """Share of each whole period spent above level, averaged over the whole periods."""
    try:
        rises = measure.crossings(time, wave, level, "rise")
        falls = measure.crossings(time, wave, level, "fall")
    except measure.MeasureError as error:
        raise BenchError(str(error))
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise BenchError("a period holds other than one falling edge")
        shares.append((inside[0] - first) / (second - first))
    if len(shares) < 2:
        raise BenchError("fewer than two whole periods")
    return float(np.mean(shares))


def worst_from(values, centre):
    """The value furthest from centre."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values - centre))])


# DECK

def buffer_body(run):
    vdd = run["vdd"]
    bits = "\n".join(f"Vband{k} band{k} 0 {vdd if (BAND >> k) & 1 else 0}" for k in range(4))
    lanes = "\n".join(f"Xlane_{pin} {pin} vdd_load 0 lane_load" for pin in PINS)
    wires = "\n".join(
        f"Cwire_{net} {net} 0 {{{load}*cap_scale*wire_scale}}"
        for net, load in [("vtune", "2f"), ("nbias", "1f"), ("pbias", "1f")] + [(tap, vco.TAP_WIRE) for tap in TAPS]
    )
    half = vdd / 2
    saved = " ".join(f"v({node})" for node in PINS + TAPS)
    return f"""
* SUPPLIES
* The buffers have a supply of their own so that their power can be read.
Vosc vdd_osc 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}
Vload vdd_load 0 {vdd}

* CONTROLS
Vtune vtune 0 {vdd / 2}
Ven vco_en 0 {vdd}
{bits}

* OSCILLATOR AND BUFFERS
Xbias vtune nbias pbias vdd_osc 0 vco_bias
Xqvco nbias pbias band0 band1 band2 band3 vco_en a0p a0n a1p a1n a2p a2n b0p b0n b1p b1n b2p b2n vdd_osc 0 qvco
Xout_i a0p a0n ip in itap_p itap_n vdd_buffer 0 outbuf
Xout_q b0p b0n qp qn qtap_p qtap_n vdd_buffer 0 outbuf

* LOADS
{lanes}
{vco.tap_loads(run)}
{wires}

* START
.ic v(a0p)=0 v(a0n)={vdd} v(a1p)={vdd} v(a1n)=0 v(b0p)={half} v(b0n)={half} v(b1p)={vdd} v(b1n)=0

.options method=trap
.tran {STEP:.3g} {STOP:.4g} 0 {STEP:.3g}
.control
run
wrdata outbuf.dat {saved} i(Vbuffer)
.endc
"""


def buffer_deck(run):
    body = buffer_body(run) + "\n" + (spice.ROOT / "benches" / "lane_load.sp").read_text()
    # The ring is not among this bench's cells, so its files come in as levels.
    levels = [cell for cell in ("vco_bias", "qvco_stage") if not vco.has_cell(run, cell)] + vco.tap_levels(run) + ["qvco"]
    return spice.deck_text("output buffers on the ring", body, run, levels=levels)


# MAIN

def main():
    run = spice.corner()
    vdd = run["vdd"]
    folder = run["dir"] / "outbuf"
    spice.run_deck("outbuf", buffer_deck(run), folder)
    time, wave = spice.read_wrdata(folder / "outbuf.dat", PINS + TAPS + ["supply"])
    if time[-1] < STOP * 0.999:
        raise BenchError(f"the run stopped at {time[-1]:.3g} s")
    settled = time >= SETTLED
    t = time[settled]

    swings, rises, falls, duties, tap_rises = [], [], [], [], []
    for pin in PINS:
        v = wave[pin][settled]
        swings.append(v.max() - v.min())
        rises.append(transition_times(t, v, LOW * vdd, HIGH * vdd, "rise").mean())
        falls.append(transition_times(t, v, LOW * vdd, HIGH * vdd, "fall").mean())
        duties.append(duty_cycle(t, v, vdd / 2))
    for tap in TAPS:
        tap_rises.append(transition_times(t, wave[tap][settled], LOW * vdd, HIGH * vdd, "rise").mean())

    try:
        edges = measure.crossings(t, wave["ip"][settled], vdd / 2, "rise")
        frequency = measure.frequency(edges)
    except measure.MeasureError as error:
        raise BenchError(str(error))
    span = (t >= edges[0]) & (t <= edges[-1])
    power = -vco.integrate(wave["supply"][settled][span], t[span]) / (edges[-1] - edges[0]) * vdd

    spice.report({
        "frequency_ghz": frequency / 1e9,
        "swing_min_v": min(swings),
        "rise_max_ps": max(rises) * 1e12,
        "fall_max_ps": max(falls) * 1e12,
        "duty_worst_pct": worst_from(duties, 0.5) * 100,
        "tap_rise_max_ps": max(tap_rises) * 1e12,
        "supply_mw": power * 1e3,
        "cpu_minutes": spice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        spice.fail(str(error))
