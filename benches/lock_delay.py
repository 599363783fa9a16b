"""Lock-window delay: ref_late against ref_clk behind refbuf, and the window it leaves after the detector's reset."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

FREF = 250e6
FREF_MIN = 218.75e6
FREF_MAX = 281.25e6
EDGE = 50e-12
CYCLES = 6
# The detector is held for the first cycle, as the controller holds it, and the edges are read after it.
HOLD_RELEASE = 1.5e-9
FIRST_READ = 2.5e-9
STEP = 1e-12


# MEASUREMENT

def edge_delay(time, reference, delayed, level, edge, start, delayed_edge=None):
    """Mean delay from each edge of reference to the nearest edge of delayed, after start.

    delayed_edge is the direction of delayed's edges, the same as reference's unless given.
    """
    try:
        first = measure.crossings(time, reference, level, edge)
        second = measure.crossings(time, delayed, level, delayed_edge or edge)
    except measure.MeasureError as error:
        raise BenchError(str(error))
    first = first[first >= start]
    second = second[second >= start]
    if first.size < 2 or second.size < 2:
        raise BenchError(f"fewer than two {edge} edges after {start:.3g} s")
    try:
        offsets = measure.edge_offsets(first, second)
    except measure.MeasureError as error:
        raise BenchError(str(error))
    if offsets.size < 2:
        raise BenchError(f"fewer than two paired {edge} edges")
    return float(np.mean(offsets))


def period_shares(delay):
    """The delay as a share of the reference period at the two ends of the reference range."""
    if not delay > 0:
        raise BenchError("the delay must be positive")
    return delay * FREF_MIN, delay * FREF_MAX


# DECK

def deck_body(run, waves):
    period = 1 / FREF
    high = period / 2 - EDGE
    stop = CYCLES * period
    return f"""
* SUPPLIES
vsupply vdd 0 {{vdd}}
vcontrol high 0 {{vdd}}
vhold pfd_hold 0 pwl(0 {{vdd}} {HOLD_RELEASE:.4g} {{vdd}} {HOLD_RELEASE + 50e-12:.4g} 0)
vpump vcp_hold 0 {{vdd/2}}

* CLOCKS BEHIND 50 OHM
* The feedback edge coincides with the reference edge, so the detector gives its
* shortest up and down pulses, one reset width long.
vref_source ref_source 0 pulse(0 {{vdd}} {period / 2:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})
rref_source ref_source ref_in 50
xref_buffer ref_in ref_clk vdd 0 refbuf
vfb_source fb_source 0 pulse(0 {{vdd}} {period / 2:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})
rfb_source fb_source fb_in 50
xfb_buffer fb_in fb_clk vdd 0 refbuf

* BLOCKS
xlock_delay ref_clk ref_late vdd 0 lock_delay
xpfd ref_clk fb_clk pfd_hold up upb dn dnb vdd 0 pfd
xbias ibias ncomp vdd 0 bias
xcp up upb dn dnb {pump.trim_levels(pump.TRIM_NOMINAL)} high ibias ncomp vcp vdd 0 cp
vsense vcp vcp_hold 0

* NEXT STAGE OF REF_LATE
* a 2-fin controller input
Nin_n late_in ref_late 0 0 nmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}
Nin_p late_in ref_late vdd vdd pmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}

* WIRE LOADS
cw_ref_in ref_in 0 {{5f*cap_scale*wire_scale}}
cw_fb_in fb_in 0 {{5f*cap_scale*wire_scale}}
cw_ref_clk ref_clk 0 {{1f*cap_scale*wire_scale}}
cw_fb_clk fb_clk 0 {{1f*cap_scale*wire_scale}}
cw_ref_late ref_late 0 {{1f*cap_scale*wire_scale}}
cw_late_in late_in 0 {{0.15f*cap_scale*wire_scale}}
cw_pfd_hold pfd_hold 0 {{1f*cap_scale*wire_scale}}
cw_up up 0 {{1f*cap_scale*wire_scale}}
cw_upb upb 0 {{1f*cap_scale*wire_scale}}
cw_dn dn 0 {{1f*cap_scale*wire_scale}}
cw_dnb dnb 0 {{1f*cap_scale*wire_scale}}
cw_ibias ibias 0 {{1f*cap_scale*wire_scale}}
cw_ncomp ncomp 0 {{1f*cap_scale*wire_scale}}
cw_vcp vcp 0 {{1f*cap_scale*wire_scale}}

.options method=trap abstol=1e-9
.control
tran {STEP:.3g} {stop:.6e} 0 {STEP:.3g}
wrdata {waves} v(ref_clk) v(ref_late) v(up) v(dn)
.endc
"""


# MAIN

def measure_delays(run, folder):
    """ref_clk to ref_late on both edges, and ref_clk to the end of the detector's pulses, in s."""
    folder = Path(folder)
    waves = folder / "lock_delay.dat"
    if waves.exists():
        waves.unlink()
    spice.run_deck("lock_delay", spice.deck_text("lock-window delay", deck_body(run, waves.name), run), folder)
    time, wave = spice.read_wrdata(waves, ["ref_clk", "ref_late", "up", "dn"])
    if time[-1] < CYCLES / FREF * 0.999:
        raise BenchError(f"the run stopped at {time[-1]:.3g} s")
    level = run["vdd"] / 2
    # The window is what is left between the end of the detector's pulses and the sampling edge.
    up_end = edge_delay(time, wave["ref_clk"], wave["up"], level, "rise", FIRST_READ, "fall")
    dn_end = edge_delay(time, wave["ref_clk"], wave["dn"], level, "rise", FIRST_READ, "fall")
    return {
        "rise": edge_delay(time, wave["ref_clk"], wave["ref_late"], level, "rise", FIRST_READ),
        "fall": edge_delay(time, wave["ref_clk"], wave["ref_late"], level, "fall", FIRST_READ),
        "pulse_end": max(up_end, dn_end),
    }


def main():
    run = spice.corner()
    delays = measure_delays(run, run["dir"] / "lock_delay")
    share_low, share_high = period_shares(delays["rise"])
    spice.report({
        "delay_ps": delays["rise"] * 1e12,
        "delay_fall_ps": delays["fall"] * 1e12,
        "period_share_at_fref_min": share_low,
        "period_share_at_fref_max": share_high,
        "pulse_end_ps": delays["pulse_end"] * 1e12,
        "window_ps": (delays["rise"] - delays["pulse_end"]) * 1e12,
        "cpu_minutes": spice.cpu_minutes(),
    })


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        spice.fail(str(error))
