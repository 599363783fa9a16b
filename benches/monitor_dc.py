import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure
import spice

PERIOD = 250e-12
SKEWS = (-10, 0, 10)
STATES = ((0, 0), (1, 0), (0, 1), (1, 1))
CODES = 144
WINDOW_BOTTOM = 56
LADDER_UNIT = 50.0
TAU_SLOW_NS = 10.0
MEANS = "means.dat"


# MEASUREMENT

def phase_from_duty(duty_deg, chop1):
    """Phase reading of one chop state; with Q inverted the XOR reads 180 - phi."""
    if not 0.0 <= duty_deg <= 180.0:
        raise measure.MeasureError(f"duty of {duty_deg} deg is outside 0 to 180")
    return 180.0 - duty_deg if chop1 else duty_deg


def code_of(voltage, vdd):
    """Fractional ladder code of a voltage, (56 + code)/144 of VDD."""
    if not vdd > 0:
        raise measure.MeasureError("VDD must be positive")
    return voltage / vdd * CODES - WINDOW_BOTTOM


def applied_phase(time, ip, in_, qp, qn, period):
    """I-to-Q phase at the taps from the differential crossings, rising and falling edges averaged."""
    time = np.asarray(time, dtype=float)
    i_diff = np.asarray(ip, dtype=float) - np.asarray(in_, dtype=float)
    q_diff = np.asarray(qp, dtype=float) - np.asarray(qn, dtype=float)
    lags = []
    for edge in ("rise", "fall"):
        i_edges = measure.crossings(time, i_diff, 0.0, edge)
        q_edges = measure.crossings(time, q_diff, 0.0, edge)
        if i_edges.size < 2 or q_edges.size < 2:
            raise measure.MeasureError(f"fewer than two {edge} edges at the taps")
        lags.append(measure.phase_lag_deg(i_edges, q_edges, period))
    return float(np.mean(lags))


def window_mean(time, signal, start, stop):
    """Mean of a waveform over [start, stop] by the trapezoid rule, the ends interpolated."""
    time, signal = measure.waveform(time, signal)
    if not (time[0] <= start < stop <= time[-1]):
        raise measure.MeasureError(f"window {start:.3g} to {stop:.3g} s is not inside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))


def value_at(time, signal, instant):
    time, signal = measure.waveform(time, signal)
    if not time[0] <= instant <= time[-1]:
        raise measure.MeasureError(f"{instant:.3g} s is outside the waveform")
    return float(np.interp(instant, time, signal))


def settling_time(time, signal, final, tolerance, start):
    """Time from start until signal stays within tolerance of final."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise measure.MeasureError("time and signal must be equal arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise measure.MeasureError("waveform holds non-finite points")
    if not tolerance > 0:
        raise measure.MeasureError("tolerance must be positive")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise measure.MeasureError("no waveform after the start")
    outside = np.nonzero(after & (np.abs(signal - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last >= time.size - 1 or time[-1] - time[last] < 0.1 * (time[-1] - start):
        raise measure.MeasureError("signal has not settled by the end of the run")
    return float(time[last + 1] - start)


# DECKS

def deck_body(vdd, skew, chop0, chop1, swap, preset, stop_ns, code=16, enable_ns=None,
              enabled=True, clock_ns=None, waves=None):
    """Monitor with tap drivers, a stand-in ladder divider and the controller's clock and enable."""
    clock_at = f"{clock_ns}n" if clock_ns is not None else f"{2 * stop_ns + 10}n"
    if enable_ns is not None:
        enable_source = f"Ven enable_drive 0 PULSE({vdd} 0 {enable_ns}n 20p 20p 1u 2u)"
    else:
        enable_source = f"Ven enable_drive 0 {0 if enabled else vdd}"
    level = lambda bit: vdd if bit else 0
    q_delay = (90.0 + skew) / 360.0 * PERIOD
    lines = f"""
* TAP STAND-INS
.subckt tap_driver a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=8 asej={{junction_area(8)}} adej={{junction_area(8)}} psej={{junction_perimeter(8)}} pdej={{junction_perimeter(8)}} delvtrand={{dvt(8)}}
Np y a vdd vdd pmos_lvt l=21n nfin=8 asej={{junction_area(8)}} adej={{junction_area(8)}} psej={{junction_perimeter(8)}} pdej={{junction_perimeter(8)}} delvtrand={{dvt(8)}}
.ends tap_driver
.subckt logic_driver a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}
Np y a vdd vdd pmos_lvt l=21n nfin=2 asej={{junction_area(2)}} adej={{junction_area(2)}} psej={{junction_perimeter(2)}} pdej={{junction_perimeter(2)}} delvtrand={{dvt(2)}}
.ends logic_driver
Vdd vdd 0 {vdd}
Vmon vmon 0 {vdd}
Vsip sip 0 PULSE({vdd} 0 50p 15p 15p {PERIOD / 2 - 15e-12} {PERIOD})
Vsin sin 0 PULSE({vdd} 0 {50e-12 + PERIOD / 2} 15p 15p {PERIOD / 2 - 15e-12} {PERIOD})
Vsqp sqp 0 PULSE({vdd} 0 {50e-12 + q_delay} 15p 15p {PERIOD / 2 - 15e-12} {PERIOD})
Vsqn sqn 0 PULSE({vdd} 0 {50e-12 + q_delay + PERIOD / 2} 15p 15p {PERIOD / 2 - 15e-12} {PERIOD})
Rsip sip gip 50
Rsin sin gin 50
Rsqp sqp gqp 50
Rsqn sqn gqn 50
Xdip gip ip vdd 0 tap_driver
Xdin gin in vdd 0 tap_driver
Xdqp gqp qp vdd 0 tap_driver
Xdqn gqn qn vdd 0 tap_driver
* divider input stage on the I tap and its dummy on the Q tap
Ndiv_ipn div_i ip 0 0 nmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
Ndiv_ipp div_i ip vdd vdd pmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
Ndiv_qpn div_q qp 0 0 nmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
Ndiv_qpp div_q qp vdd vdd pmos_lvt l=21n nfin=4 asej={{junction_area(4)}} adej={{junction_area(4)}} psej={{junction_perimeter(4)}} pdej={{junction_perimeter(4)}} delvtrand={{dvt(4)}}
Cw_div_i div_i 0 {{0.15f*cap_scale*wire_scale}}
Cw_div_q div_q 0 {{0.15f*cap_scale*wire_scale}}

* CONTROLLER STAND-INS
Vclk clock_drive 0 PULSE({vdd} 0 {clock_at} 20p 20p 16n 32n)
Rclk clock_drive clock_gate 50
Xclk clock_gate mon_clk vdd 0 logic_driver
{enable_source}
Ren enable_drive enable_gate 50
Xen enable_gate mon_en vdd 0 logic_driver
Vc0 chop0_drive 0 {level(chop0)}
Rc0 chop0_drive mon_chop0 50
Vc1 chop1_drive 0 {level(chop1)}
Rc1 chop1_drive mon_chop1 50
Vtest test_drive 0 0
Rtest test_drive mon_test 50
Vsw swap_drive 0 {level(swap)}
Rsw swap_drive mon_swap 50
Xload mon_out mon_out_b vdd 0 logic_driver

* LADDER STAND-IN
Vladder ladder_top 0 {vdd}
Rtop ladder_top vref_mon {(CODES - WINDOW_BOTTOM - code) * LADDER_UNIT}
Rbottom vref_mon 0 {(WINDOW_BOTTOM + code) * LADDER_UNIT}

* WIRE LOAD
Cw_ip ip 0 {{1f*cap_scale*wire_scale}}
Cw_in in 0 {{1f*cap_scale*wire_scale}}
Cw_qp qp 0 {{1f*cap_scale*wire_scale}}
Cw_qn qn 0 {{1f*cap_scale*wire_scale}}
Cw_vref vref_mon 0 {{1f*cap_scale*wire_scale}}
Cw_clk mon_clk 0 {{1f*cap_scale*wire_scale}}
Cw_en mon_en 0 {{1f*cap_scale*wire_scale}}
Cw_out mon_out 0 {{1f*cap_scale*wire_scale}}

* MONITOR
Xmon ip in qp qn vref_mon mon_en mon_chop0 mon_chop1 mon_test mon_swap mon_clk mon_out vmon 0 monitor
.ic v(xmon.average_mid)={preset} v(xmon.average)={preset}

* ANALYSIS
.options method=trap
.tran 1p {stop_ns}n 0 2p uic
.meas tran decision find v(mon_out) at={stop_ns - 0.2}n
.control
run
wrdata {MEANS} v(xmon.xor_out) i(vmon)
"""
    if waves:
        lines += "wrdata " + waves[0] + " " + " ".join(f"v({name})" for name in waves[1]) + "\n"
    return lines + ".endc\n"


def simulate(run, name, body, measure_from_ns=1.0):
    """Run one deck; the XOR and supply means come from its waveforms over the measuring window.

    ngspice's avg measure read up to 3 mV off the waveform's own mean over short windows, so
    the means are taken by the trapezoid rule here.
    """
    text = spice.deck_text(f"monitor_dc {name}", body, run, levels=("monitor",))
    output = spice.run_deck(name, text, run["dir"] / name)
    values = spice.measures(output, ["decision"])
    time, waves = spice.read_wrdata(run["dir"] / name / MEANS, ["xor_out", "supply"])
    values["xor_mean"] = window_mean(time, waves["xor_out"], measure_from_ns * 1e-9, time[-1])
    values["supply"] = window_mean(time, waves["supply"], measure_from_ns * 1e-9, time[-1])
    return output, values


# RUNS

def chop_state(run, skew, chop0, chop1):
    """Mean XOR voltage of one chop state with the average preset, in two passes."""
    vdd = run["vdd"]
    phi = 90.0 + skew
    ideal = (180.0 - phi if chop1 else phi) / 180.0 * vdd
    tag = f"chop{chop0}{chop1}_skew{skew:+d}".replace("+", "p").replace("-", "m")

    # The XOR output mean moves with the preset through its output resistance,
    # so a second pass starts from the first pass's mean.
    _, first = simulate(run, tag + "_pass1", deck_body(vdd, skew, chop0, chop1, 0, ideal, 3.0))
    waves_file = run["dir"] / (tag + "_pass2") / "taps.dat"
    body = deck_body(vdd, skew, chop0, chop1, 0, first["xor_mean"], 5.0,
                     waves=(str(waves_file), ["ip", "in", "qp", "qn"]))
    _, second = simulate(run, tag + "_pass2", body)
    time, taps = spice.read_wrdata(waves_file, ["ip", "in", "qp", "qn"])
    keep = time >= 1e-9
    phase = applied_phase(time[keep], taps["ip"][keep], taps["in"][keep], taps["qp"][keep], taps["qn"][keep], PERIOD)
    return second["xor_mean"], phase, -second["supply"] * vdd


def decision(run, preset, code, swap):
    _, values = simulate(run, f"decision_code{code}_swap{swap}",
                         deck_body(run["vdd"], 0, 0, 0, swap, preset, 5.0, code=code, clock_ns=2.0))
    return 1 if values["decision"] > run["vdd"] / 2 else 0


def settling(run, final):
    scale = run["res_scale"] * run["cap_scale"]
    stop_ns = round(1.0 + 8 * TAU_SLOW_NS * scale, 1)
    waves_file = run["dir"] / "settling" / "average.dat"
    simulate(run, "settling", deck_body(run["vdd"], 0, 0, 0, 0, 0.0, stop_ns, enable_ns=1.0,
                                        waves=(str(waves_file), ["xmon.average"])))
    time, waves = spice.read_wrdata(waves_file, ["xmon.average"])
    tolerance = run["vdd"] / CODES / 4
    return settling_time(time, waves["xmon.average"], final, tolerance, 1e-9)


def disabled_power(run):
    # The window starts after the clock edge, whose gate charge is the clock driver's.
    _, values = simulate(run, "disabled", deck_body(run["vdd"], 0, 0, 0, 0, 0.0, 5.0, enabled=False,
                                                    clock_ns=2.0), measure_from_ns=3.0)
    return -values["supply"] * run["vdd"]


def main():
    run = spice.corner()
    vdd = run["vdd"]
    figures = {}
    errors = []
    means = {}

    # CHOP STATES
    for skew in SKEWS:
        label = f"{skew:+d}".replace("+", "p").replace("-", "m").replace("p0", "0")
        readings, phases = [], []
        for chop0, chop1 in STATES:
            mean, phase, power = chop_state(run, skew, chop0, chop1)
            means[(skew, chop0, chop1)] = mean
            duty = mean / vdd * 180.0
            figures[f"duty_deg_{label}_s{chop0}{chop1}"] = duty
            readings.append(phase_from_duty(duty, chop1))
            phases.append(phase)
            if skew == 0 and (chop0, chop1) == (0, 0):
                figures["power_enabled_uw"] = power * 1e6
        figures[f"phase_applied_deg_{label}"] = float(np.mean(phases))
        figures[f"reading_deg_{label}"] = float(np.mean(readings))
        figures[f"error_deg_{label}"] = float(np.mean(readings) - np.mean(phases))
        errors.append(abs(figures[f"error_deg_{label}"]))
    figures["error_max_deg"] = max(errors)

    # COMPARATOR DECISIONS
    average = means[(0, 0, 0)]
    threshold = code_of(average, vdd)
    below, above = int(round(threshold)) - 1, int(round(threshold)) + 1
    figures["code_threshold"] = threshold
    figures["code_below"] = below
    figures["code_above"] = above
    wrong = 0
    for swap in (0, 1):
        for name, code, expected in (("below", below, 1), ("above", above, 0)):
            value = decision(run, average, code, swap)
            figures[f"decision_swap{swap}_{name}"] = value
            wrong += value != (expected ^ swap)
    figures["decision_errors"] = wrong

    # SETTLING AND POWER
    figures["settling_ns"] = settling(run, average) * 1e9
    figures["power_disabled_uw"] = disabled_power(run) * 1e6

    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError) as error:
        spice.fail(str(error))
