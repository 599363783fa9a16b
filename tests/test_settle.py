import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import settle  # noqa: E402
import zdomain  # noqa: E402

VDD = 0.7
RUN = {"vdd": VDD, "res_scale": 1.0, "cap_scale": 1.0, "netlist": ROOT / "spice" / "lpf.sp"}
PERIOD = 4e-9


def clock(time, period, edges_at):
    """Square wave with 5 ps linear edges, rising at edges_at(k) for cycle k."""
    wave = np.zeros_like(time)
    for k in range(int(time[-1] / period) + 2):
        rise = edges_at(k)
        wave += VDD * (np.clip((time - rise) / 5e-12, 0, 1) - np.clip((time - rise - period / 2) / 5e-12, 0, 1))
    return np.clip(wave, 0, VDD)


def pulse(time, starts, width):
    wave = np.zeros_like(time)
    for start in starts:
        wave += VDD * (np.clip((time - start) / 2e-12, 0, 1) - np.clip((time - start - width) / 2e-12, 0, 1))
    return wave


def settling_waves(offset_of_cycle, ppm=0.0, stop=200e-9, reset=70e-12):
    """Reference at 250 MHz from 2 ns, feedback at the given offset, drift for an output ppm off."""
    time = np.arange(0.0, stop, 1e-12)
    first = 2e-9
    reference = lambda k: first + k * PERIOD  # noqa: E731
    wave = {
        "ref_clk": clock(time, PERIOD, reference),
        "fb_clk": clock(time, PERIOD, lambda k: reference(k) + offset_of_cycle(k)),
        "up": pulse(time, [first + k * PERIOD for k in range(60)], reset + 20e-12),
        "dn": pulse(time, [first + k * PERIOD + 20e-12 for k in range(60)], reset),
        "vtune": np.full_like(time, 0.35),
        "drift": settle.TARGET * ppm * 1e-6 * time,
        "supply": np.full_like(time, -1e-3),
    }
    return time, wave


# DELAY CHAIN

def test_chain_delay_adds_the_stages():
    ring = np.arange(20) * 250e-12
    tap = ring + 12e-12
    stage = tap[::2] + 15e-12
    output = stage[::4] + 60e-12
    delays = settle.chain_delays([ring, tap, stage, output])
    assert delays == pytest.approx([87e-12] * output.size, abs=1e-15)


def test_chain_delay_skips_an_edge_without_a_cause():
    ring = np.array([1e-9, 2e-9])
    output = np.array([0.5e-9, 1.1e-9])
    assert settle.chain_delays([ring, output]) == pytest.approx([0.1e-9])


def test_chain_delay_without_any_cause_fails():
    with pytest.raises(measure.MeasureError):
        settle.chain_delays([np.array([2e-9]), np.array([1e-9])])


# CURVE FIT

def test_fit_finds_the_lock_point_and_its_slope():
    vtunes = np.linspace(0.7 / 3, 1.4 / 3, 5)
    frequencies = 4e9 + 3.5e9 * (vtunes - 0.36) - 2e9 * (vtunes - 0.36) ** 2
    fit = settle.fit_curve(vtunes, frequencies, 4e9)
    assert fit["vtune"] == pytest.approx(0.36, abs=1e-9)
    assert fit["kvco"] == pytest.approx(3.5e9, rel=1e-9)
    assert fit["coefficients"][0] == pytest.approx(4e9, rel=1e-12)
    assert fit["coefficients"][2] == pytest.approx(-2e9, rel=1e-6)


def test_fit_of_a_target_outside_the_curve_fails():
    vtunes = np.linspace(0.23, 0.47, 5)
    with pytest.raises(measure.MeasureError):
        settle.fit_curve(vtunes, 3.0e9 + 1e9 * vtunes, 4e9)


def test_fit_of_a_falling_curve_fails():
    vtunes = np.linspace(0.23, 0.47, 5)
    with pytest.raises(measure.MeasureError):
        settle.fit_curve(vtunes, 4.5e9 - 1e9 * vtunes, 4.2e9)


# SETTLING FIGURES

def test_settled_loop_figures():
    waves = settling_waves(lambda k: 250e-12 * np.exp(-k / 2) + 6e-12, ppm=40)
    result = settle.settle_figures(RUN, waves, 1e-9)
    assert result["offsets"][0] == pytest.approx(256e-12, abs=0.1e-12)
    assert result["times"][0] == 0.0
    assert result["times"][1] == pytest.approx(PERIOD, rel=1e-6)
    assert result["static_offset_ps"] == pytest.approx(6.0, abs=0.1)
    assert result["phase_settled_ps"] < 0.1
    assert result["frequency_error_ppm"] == pytest.approx(40, abs=0.5)
    assert result["reset_s"] == pytest.approx(70e-12, abs=1e-12)
    assert result["grid_offsets"] == pytest.approx(result["offsets"], abs=0.05e-12)


def test_static_offset_either_sign_and_frequency_either_way():
    late = settle.settle_figures(RUN, settling_waves(lambda k: 9e-12, ppm=-80), 1e-9)
    early = settle.settle_figures(RUN, settling_waves(lambda k: -9e-12, ppm=80), 1e-9)
    assert late["static_offset_ps"] == pytest.approx(9.0, abs=0.1)
    assert early["static_offset_ps"] == pytest.approx(9.0, abs=0.1)
    assert late["mean_offset_ps"] == pytest.approx(9.0, abs=0.1)
    assert early["mean_offset_ps"] == pytest.approx(-9.0, abs=0.1)
    assert late["frequency_error_ppm"] == pytest.approx(80, abs=0.5)
    assert early["frequency_error_ppm"] == pytest.approx(80, abs=0.5)


def test_reference_edge_at_the_end_of_the_run_is_left_out():
    # The run stops 5 ps after a reference edge, before that edge's late feedback edge.
    stop = 2e-9 + 49 * PERIOD + 5e-12
    late = settle.settle_figures(RUN, settling_waves(lambda k: 9e-12, stop=stop), 1e-9)
    assert late["mean_offset_ps"] == pytest.approx(9.0, abs=0.1)
    assert late["times"][-1] == pytest.approx(48 * PERIOD, rel=1e-6)


def test_drifting_phase_shows_in_settled_phase():
    # 0.4 ps a cycle over 20 cycles is 4 ps from the mean.
    result = settle.settle_figures(RUN, settling_waves(lambda k: 0.4e-12 * k), 1e-9)
    assert result["phase_settled_ps"] == pytest.approx(4.0, rel=0.05)


def test_missing_feedback_fails():
    time, wave = settling_waves(lambda k: 0.0)
    wave["fb_clk"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        settle.settle_figures(RUN, (time, wave), 1e-9)


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError):
        settle.settle_figures(RUN, settling_waves(lambda k: 0.0, stop=60e-9), 1e-9)


def test_garbled_waveform_fails():
    time, wave = settling_waves(lambda k: 0.0)
    wave["ref_clk"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        settle.settle_figures(RUN, (time, wave), 1e-9)


def test_detector_never_resetting_fails():
    time, wave = settling_waves(lambda k: 0.0)
    wave["dn"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        settle.settle_figures(RUN, (time, wave), 1e-9)


# MODEL AGAINST TRANSISTORS

def test_relative_error_both_ways():
    assert settle.relative_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert settle.relative_error_pct(90.0, 100.0) == pytest.approx(10.0)
    assert settle.relative_error_pct(200.0, 100.0) == pytest.approx(100.0)
    assert settle.relative_error_pct(100.0, 200.0) == pytest.approx(50.0)
    with pytest.raises(measure.MeasureError):
        settle.relative_error_pct(1.0, 0.0)


def params():
    return settle.loop_params(RUN, 3.56e9, 40e-6, 70e-12, 90e-12)


def test_model_against_its_own_response_agrees():
    times, offsets = zdomain.step_response(params(), 250e-12, 105)
    result = settle.model_comparison(params(), times, offsets, 250e-12)
    assert result["overshoot_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["settling_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["settling_ns"] > 0
    assert result["model_tail_offset_ps"] == pytest.approx(np.mean(offsets[-20:]) * 1e12)
    assert result["judged_offset_ps"] == pytest.approx(0.0, abs=1e-9)


def test_static_offset_is_the_mean_less_the_model_tail():
    model = np.r_[np.linspace(5e-12, 1e-12, 40), np.zeros(60)]
    assert settle.static_offset(model[:40] + 7e-12, model) == pytest.approx(7e-12)
    assert settle.static_offset(model[:40] - 3e-12, model) == pytest.approx(-3e-12)
    assert settle.static_offset(-model[:40], -model) == pytest.approx(0, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        settle.static_offset(model[:10], model)
    with pytest.raises(measure.MeasureError):
        settle.static_offset(model[:40], model[:30])


def test_settling_is_judged_about_the_static_offset():
    # The run ends while the tail still moves; its static offset of 7 ps must not move the figure.
    times, offsets = zdomain.step_response(params(), 250e-12, 130)
    result = settle.model_comparison(params(), times, offsets + 7e-12, 250e-12)
    assert result["judged_offset_ps"] == pytest.approx(7.0, abs=1e-6)
    assert result["settling_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert result["settling_length_change_pct"] == pytest.approx(0.0, abs=1e-6)
    # judged about the mean of its last 20 cycles instead, the same run settles visibly earlier
    last_twenty = zdomain.step_metrics(times, offsets, 250e-12)
    assert last_twenty["settling_ns"] < 0.97 * result["model_settling_ns"]


def test_a_loop_with_less_gain_shows_in_settling_and_not_in_the_length_check():
    weak = settle.loop_params(RUN, 3.56e9, 0.9 * 40e-6, 70e-12, 90e-12)
    times, offsets = zdomain.step_response(weak, 250e-12, 130)
    result = settle.model_comparison(params(), times, offsets, 250e-12)
    assert result["settling_error_pct"] > 2
    assert result["settling_length_change_pct"] < 2


def test_a_loop_twice_as_slow_shows_in_settling():
    # 400 cycles, so that the slow filter tail has settled in both runs.
    times, offsets = zdomain.step_response(params(), 250e-12, 400)
    slow_times = np.arange(2 * times.size) * PERIOD
    slow_offsets = np.interp(slow_times / 2, times, offsets)
    result = settle.model_comparison(params(), slow_times, slow_offsets, 250e-12)
    assert result["settling_error_pct"] == pytest.approx(50.0, abs=3.0)


def test_loop_params_scale_the_filter():
    scaled = settle.loop_params(dict(RUN, res_scale=1.2, cap_scale=0.8), 3e9, 40e-6, 0, 0)
    values = settle.spice.filter_values(RUN["netlist"].read_text())
    assert scaled.r1 == pytest.approx(values["r1"] * 1.2)
    assert scaled.c1 == pytest.approx(values["c1"] * 0.8)
    assert scaled.r3 == pytest.approx(values["r3"] * 1.2)


# DECKS

def test_reduced_top_keeps_only_the_named_blocks_and_their_wires():
    text, ports = settle.reduced_top("pll_settle", settle.KEPT_BLOCKS, ["xosc vtune fb_clk vdd vss oscillator_fit k1=1"])
    assert " qvco\n" not in text and " div16\n" not in text and " monitor\n" not in text
    assert "cw_itap_p" not in text and "cw_vtune" in text
    assert "up" in ports and "ref_late" in ports and "fb_late" in ports and "ip" not in ports and "band0" not in ports
    assert "cw_fb_late" in text and text.count(" lock_delay\n") == 2


def test_each_pin_inverter_drives_a_next_stage():
    lines = settle.pin_loads(["fb_clk", "ref_late", "fb_late"]).splitlines()
    for net in ("fb_clk", "ref_late", "fb_late"):
        loads = [line for line in lines if line.split()[1:3] == [f"pin_{net}", "0"] and line[0] == "c"]
        assert len(loads) == 2
        assert any(line.startswith(f"Npin_{net}_p pin_{net} {net} ") for line in lines)


def test_pin_loads_refuse_a_net_without_its_wire_in_pll():
    with pytest.raises(measure.MeasureError):
        settle.pin_loads(["fb_clk", "no_such_net"])


def test_every_port_of_pll_carries_its_wire_load():
    lanes = {"ip", "in", "qp", "qn"}
    supplies = {"vdd", "vss"}
    bare = [port for port in settle.pll_ports() if port not in lanes | supplies and not settle.wired_in_pll(port)]
    assert bare == []
    assert "cw_fb_clk" in settle.reduced_top("pll_settle", settle.KEPT_BLOCKS,
                                             ["xosc vtune fb_clk vdd vss oscillator_fit k1=1"])[0]


def test_instance_refuses_an_open_port():
    with pytest.raises(measure.MeasureError):
        settle.instance("x1", ["a", "b"], {"a": "n1"}, "cell")


def test_oscillator_phase_puts_the_first_feedback_edge_where_asked():
    line = settle.oscillator_instance({"coefficients": [4e9, 3.5e9, 0, 0], "vtune": 0.35, "delay": 0}, 2.3e-9)
    phase = float(line.split("phase=")[1].split()[0])
    cycles = (settle.TARGET * 2.3e-9 + phase) / 16
    assert abs((cycles + 0.5) % 1 - 0.5) < 1e-6


# SOLVER STALL

def test_repeated_times_are_dropped():
    time = np.array([0.0, 1.0, 2.0, 2.0, 2.0, 3.0])
    kept, wave = settle.distinct_times(time, {"v": np.array([0.0, 1.0, 2.0, 2.1, 2.2, 3.0])})
    assert list(kept) == [0.0, 1.0, 2.0, 3.0]
    assert list(wave["v"]) == [0.0, 1.0, 2.0, 3.0]


def test_time_going_back_fails():
    with pytest.raises(measure.MeasureError):
        settle.distinct_times(np.array([0.0, 2.0, 1.0]), {"v": np.zeros(3)})


def stalling_runs(monkeypatch, tmp_path, first_log, clearance=100e-12):
    steps = []

    def run_deck(name, text, folder):
        steps.append(float(text.split(".tran ")[1].split()[0]))
        Path(folder).mkdir(parents=True, exist_ok=True)
        if first_log and len(steps) == 1:
            (Path(folder) / f"{name}.log").write_text(first_log)
            raise measure.MeasureError("ngspice exited 1")
        return ""

    time = np.linspace(0, 10e-9, 11)
    monkeypatch.setattr(settle.spice, "run_deck", run_deck)
    monkeypatch.setattr(settle.spice, "read_wrdata", lambda path, columns: (time, {"v": time}))
    monkeypatch.setattr(settle, "settle_deck", lambda *args, **options: f".tran {args[-1]:.3e} 10e-9")
    monkeypatch.setattr(settle, "pacing_clearance", lambda *args: clearance)
    run = {"name": "ff", "dir": tmp_path}
    return steps, lambda: settle.simulate_settle(run, "settle", {}, 1e-9, 2e-9, 2.25e-9, 10e-9)


def test_a_stalled_run_is_repeated_at_the_smaller_step(monkeypatch, tmp_path):
    steps, simulate = stalling_runs(monkeypatch, tmp_path, "doAnalyses: TRAN:  Timestep too small")
    simulate()
    assert steps == [settle.SETTLE_STEP["ff"], settle.RETRY_STEP]


def test_the_retry_widens_the_feedback_window():
    assert settle.feedback_window(settle.SETTLE_STEP_DEFAULT) == settle.WINDOW_AFTER_FEEDBACK
    assert settle.feedback_window(settle.SETTLE_STEP["ff"]) == settle.WINDOW_AFTER_FEEDBACK
    assert settle.feedback_window(settle.RETRY_STEP) == settle.WINDOW_AFTER_FEEDBACK_RETRY
    assert settle.WINDOW_AFTER_FEEDBACK_RETRY > settle.WINDOW_AFTER_FEEDBACK
    fit = {"delay": 90e-12}
    narrow = settle.pacing(fit, 0.6e-9, 2e-9, 3e-9, settle.SETTLE_STEP_DEFAULT)
    wide = settle.pacing(fit, 0.6e-9, 2e-9, 3e-9, settle.RETRY_STEP)
    expression = lambda text: next(line for line in text.splitlines() if line.startswith("bwindow")).split(" v = ", 1)[1]
    # 3 ns feedback edge: 600 ps after it only the retry's window is open
    assert window_at(expression(narrow), 3.6e-9) == 0
    assert window_at(expression(wide), 3.6e-9) == 1
    windows = settle.pacing_windows(1e-9, 2e-9, np.array([3e-9]), 10e-9, settle.WINDOW_AFTER_FEEDBACK_RETRY)
    assert any(end == pytest.approx(3e-9 + settle.WINDOW_AFTER_FEEDBACK_RETRY) for _, end in windows)


def test_any_other_failure_is_not_repeated(monkeypatch, tmp_path):
    steps, simulate = stalling_runs(monkeypatch, tmp_path, "Error: unknown subckt")
    with pytest.raises(measure.MeasureError):
        simulate()
    assert steps == [settle.SETTLE_STEP["ff"]]


def test_an_edge_near_the_end_of_its_window_fails_the_run(monkeypatch, tmp_path):
    steps, simulate = stalling_runs(monkeypatch, tmp_path, "", clearance=settle.WINDOW_MARGIN / 2)
    with pytest.raises(measure.MeasureError):
        simulate()
    assert steps == [settle.SETTLE_STEP["ff"]]


# STEP PACING

def window_at(expression, time, drift=0.0):
    """The pacing source's window expression evaluated as ngspice would, with the integrator at drift cycles."""
    text = expression.replace("v(xpll.xoscillator.drift)", repr(drift)).replace("v(xpll.xoscillator.excess)", "0.0")
    return eval(text, {"floor": math.floor, "min": min, "time": time})


def pacing_expression(first_feedback=3e-9, release=0.6e-9):
    fit = {"delay": 90e-12}
    text = settle.pacing(fit, release, 2e-9, first_feedback, 5e-12)
    line = next(line for line in text.splitlines() if line.startswith("bwindow"))
    return line.split(" v = ", 1)[1]


def test_windows_open_ahead_of_each_edge_and_close_after_it():
    expression = pacing_expression()
    lead, after_ref, after_fb = settle.WINDOW_LEAD, settle.WINDOW_AFTER_REFERENCE, settle.WINDOW_AFTER_FEEDBACK
    # reference edges at 2 and 4 ns, feedback edges at 3 and 5 ns
    for edge, after in ((4e-9, after_ref), (3e-9, after_fb), (5e-9, after_fb)):
        assert window_at(expression, edge - lead + 10e-12) == 1
        assert window_at(expression, edge - lead - 10e-12) == 0
        assert window_at(expression, edge + after - 10e-12) == 1
        assert window_at(expression, edge + after + 10e-12) == 0


def test_hold_release_has_a_window():
    expression = pacing_expression(release=0.6e-9)
    assert window_at(expression, 0.5e-9) == 1
    assert window_at(expression, 0.6e-9 + 20e-12 + settle.WINDOW_AFTER_REFERENCE - 10e-12) == 1
    assert window_at(expression, 0.42e-9) == 0


def test_feedback_windows_follow_the_phase_integrator():
    expression = pacing_expression()
    # one output cycle of drift brings the feedback edge 250 ps earlier
    assert window_at(expression, 2.65e-9, drift=0.0) == 0
    assert window_at(expression, 2.65e-9, drift=1.0) == 1


def test_pacing_steps_at_the_window_step():
    text = settle.pacing({"delay": 0}, 1e-9, 2e-9, 2.25e-9, 3e-12)
    assert "rise_time=3.000e-12" in text and "fall_time=3.000e-12" in text
    assert f"{1 / 12e-12:.6e}" in text


def test_clearance_is_the_least_over_events_and_the_best_over_windows():
    windows = [(0.0, 10.0), (5.0, 20.0)]
    assert settle.window_clearance([6.0, 15.0], windows) == pytest.approx(4.0)
    assert settle.window_clearance([15.0, 6.0], windows[::-1]) == pytest.approx(4.0)
    assert settle.window_clearance([19.0, 6.0], windows) == pytest.approx(1.0)


def test_an_edge_outside_every_window_fails():
    with pytest.raises(measure.MeasureError):
        settle.window_clearance([6.0, 25.0], [(0.0, 10.0), (5.0, 20.0)])
    with pytest.raises(measure.MeasureError):
        settle.window_clearance([], [(0.0, 10.0)])


def test_windows_cover_the_reference_grid_the_feedback_edges_and_the_release():
    windows = settle.pacing_windows(1e-9, 2e-9, np.array([2.25e-9, 4.25e-9]), 10e-9)
    starts = {round(start * 1e12) for start, _ in windows}
    ends = {round(end * 1e12) for _, end in windows}
    lead = round(settle.WINDOW_LEAD * 1e12)
    for centre in (0, 2000, 4000, 6000, 8000, 10000):
        assert centre - lead in starts
    assert 2250 + round(settle.WINDOW_AFTER_FEEDBACK * 1e12) in ends
    assert 1000 + 20 + round(settle.WINDOW_AFTER_REFERENCE * 1e12) in ends


def test_settling_run_clears_its_windows():
    waves = settling_waves(lambda k: 250e-12 * np.exp(-k / 2))
    time, wave = waves
    wave["ref_late"] = np.interp(time - 380e-12, time, wave["ref_clk"])
    wave["fb_late"] = np.interp(time - 360e-12, time, wave["fb_clk"])
    clearance = settle.pacing_clearance({"vdd": VDD}, waves, 1e-9, 2e-9, 200e-9)
    # Once fb_clk has settled onto ref_clk, ref_late 380 ps later is cleared best by the
    # feedback window, which runs longer than the reference one.
    assert clearance == pytest.approx(settle.WINDOW_AFTER_FEEDBACK - 380e-12, abs=2e-12)


def test_fb_late_is_paced_like_ref_late():
    waves = settling_waves(lambda k: 250e-12 * np.exp(-k / 2))
    time, wave = waves
    wave["ref_late"] = np.interp(time - 300e-12, time, wave["ref_clk"])
    wave["fb_late"] = np.interp(time - 420e-12, time, wave["fb_clk"])
    clearance = settle.pacing_clearance({"vdd": VDD}, waves, 1e-9, 2e-9, 200e-9)
    assert clearance == pytest.approx(settle.WINDOW_AFTER_FEEDBACK - 420e-12, abs=2e-12)
    wave["fb_late"] = np.interp(time - 520e-12, time, wave["fb_clk"])
    with pytest.raises(measure.MeasureError):
        settle.pacing_clearance({"vdd": VDD}, waves, 1e-9, 2e-9, 200e-9)


# CALIBRATION ON THE TRANSISTOR OSCILLATOR

def band_frequency(band, vtune):
    return 2.0e9 * 1.08**band * (1 + 0.8 * (vtune - 0.35))


def fake_runs(monkeypatch):
    runs = []

    def oscillator_run(run, band, vtunes, folder, name, window=None, ladder=None):
        runs.append((band, len(vtunes), ladder))
        return {"frequencies": [band_frequency(band, v) for v in vtunes], "delays": np.array([90e-12]),
                "feedback": np.array([4e-9])}

    monkeypatch.setattr(settle, "oscillator_run", oscillator_run)
    return runs


def test_fit_follows_calibration_and_runs_each_band_once(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch)
    fit = settle.oscillator_fit({"vdd": VDD}, tmp_path)
    expected = settle.calibration.calibrate(band_frequency, settle.FREF, VDD)
    assert (fit["band"], fit["trim"], fit["d"]) == (expected["band"], expected["trim"], expected["d"])
    assert band_frequency(fit["band"], fit["vtune"]) == pytest.approx(4e9, rel=1e-9)
    assert fit["kvco"] == pytest.approx(band_frequency(fit["band"], 0.35) * 0.8, rel=1e-6)
    assert fit["delay"] == pytest.approx(90e-12)
    curves = [band for band, points, _ in runs if points == settle.CURVE_POINTS]
    assert len(curves) == len(set(curves))
    assert all(points in (1, settle.CURVE_POINTS) for _, points, _ in runs)


def test_calibration_error_fails_the_fit(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    monkeypatch.setattr(settle, "TARGET", 40e9)
    monkeypatch.setattr(settle, "FREF", 2.5e9)
    with pytest.raises(measure.MeasureError):
        settle.oscillator_fit({"vdd": VDD}, tmp_path)


def test_a_slow_band_runs_again_with_a_window_for_its_frequency(monkeypatch, tmp_path):
    windows = []

    def window_run(run, band, vtunes, folder, name, window, ladder):
        windows.append((name, window, ladder))
        if len(windows) == 1:
            raise settle.SlowBand("fewer than 3 output edges", 1.2e9)
        return {"frequencies": [1.2e9]}

    monkeypatch.setattr(settle, "oscillator_window_run", window_run)
    ladder = settle.spice.StepLadder(settle.vco.STEPS)
    result = settle.oscillator_run({}, 3, [0.35], tmp_path, "point03", ladder=ladder)
    assert result["frequencies"] == [1.2e9]
    assert windows[0] == ("point03", settle.vco.WINDOW, ladder)
    assert windows[1][0] == "point03_long" and windows[1][2] is ladder
    assert windows[1][1] == pytest.approx(settle.vco.WINDOW_PERIODS / 1.2e9, abs=10e-12)


def test_a_band_too_slow_for_the_longest_window_fails(monkeypatch, tmp_path):
    def window_run(run, band, vtunes, folder, name, window, ladder):
        raise settle.SlowBand("fewer than 3 output edges", 5e9)

    monkeypatch.setattr(settle, "oscillator_window_run", window_run)
    with pytest.raises(settle.BenchError):
        settle.oscillator_run({}, 3, [0.35], tmp_path, "point03")


# OSCILLATOR STEP LADDERS

def test_fit_runs_every_deck_on_the_ladder_it_is_given(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch)
    ladder = settle.spice.StepLadder(settle.vco.STEPS)
    settle.oscillator_fit({"vdd": VDD}, tmp_path, ladder)
    assert runs and all(each is ladder for _, _, each in runs)


def test_fit_without_a_ladder_makes_one_for_all_its_decks(monkeypatch, tmp_path):
    runs = fake_runs(monkeypatch)
    settle.oscillator_fit({"vdd": VDD, "name": "ss"}, tmp_path)
    ladders = {id(each) for _, _, each in runs}
    assert len(ladders) == 1 and runs[0][2].steps == settle.vco.STEPS


def test_oscillator_ladder_starts_below_the_steps_that_stall_at_tt_and_ff():
    assert settle.oscillator_ladder({"name": "ff"}).steps == (2e-12,)
    assert settle.oscillator_ladder({"name": "tt"}).steps == (3e-12, 2e-12)
    assert settle.oscillator_ladder({"name": "ss"}).steps == settle.vco.STEPS


def test_each_oscillator_ladder_is_its_own(tmp_path):
    first, second = settle.oscillator_ladder({"name": "ss"}), settle.oscillator_ladder({"name": "ss"})
    (tmp_path / "deck.log").write_text("Timestep too small\n")

    def stall_once(step):
        if step == settle.vco.STEPS[0]:
            raise settle.BenchError("stalled")
        return step

    assert first.run("deck", tmp_path, stall_once) == settle.vco.STEPS[1]
    assert first.step == settle.vco.STEPS[1] and second.step == settle.vco.STEPS[0]


# SOLVER

def test_reference_run_solves_with_sparse_here_and_with_the_solver_asked_for(monkeypatch):
    solvers = []

    def simulate_settle(run, name, fit, release, source_edge, first_feedback, stop, solver=""):
        solvers.append(solver)
        period = 1 / settle.FREF
        time = np.arange(0.0, stop, 1e-12)
        edges = settle.FIRST_EDGE + 20e-12 + period * np.arange(3)
        wave = VDD * np.any([(time >= edge) & (time < edge + period / 2) for edge in edges], axis=0)
        return time, {"ref_clk": wave.astype(float)}, 100e-12

    monkeypatch.setattr(settle, "simulate_settle", simulate_settle)
    assert settle.reference_delay({"vdd": VDD}, {}) == pytest.approx(20e-12, abs=1.5e-12)
    settle.reference_delay({"vdd": VDD}, {}, solver="klu")
    assert solvers == ["", "klu"]


def test_settling_deck_sets_the_solver_it_is_given(monkeypatch):
    fit = {"vtune": 0.38, "trim": 7, "delay": 90e-12, "coefficients": [4e9, 4e9, 0.0, 0.0]}
    run = {"vdd": VDD}
    monkeypatch.setattr(settle.spice, "deck_text", lambda title, body, run, levels=(): body)
    assert ".options method=trap abstol=1e-9 \n" in settle.settle_deck(run, fit, 1e-9, 2e-9, 2.25e-9, 10e-9, 5e-12)
    assert ".options method=trap abstol=1e-9 klu\n" in settle.settle_deck(
        run, fit, 1e-9, 2e-9, 2.25e-9, 10e-9, 5e-12, solver="klu")
