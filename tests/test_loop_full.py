import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop_full as loop  # noqa: E402
import measure  # noqa: E402
import zdomain  # noqa: E402

VDD = 0.7
RUN = {"vdd": VDD, "res_scale": 1.0, "cap_scale": 1.0, "netlist": ROOT / "spice" / "lpf.sp"}
PERIOD = 4e-9


def clock(time, frequency, delay):
    """Square wave with 5 ps linear edges."""
    phase = ((time - delay) * frequency) % 1.0
    edge = 5e-12 * frequency
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5) / edge, 0, 1))


def pulses(time, first, width):
    """A pulse of width every reference period from first."""
    phase = (time - first) % PERIOD
    return VDD * ((phase < width) & (time >= first))


def locked_waves(offset, ppm=0.0, current=-10e-3, drift=0.0, stop=120e-9, reset=70e-12):
    """Reference at 250 MHz, feedback offset late (with an optional drift a second), output at 16x.

    up rises at the reference edge and dn at the feedback edge, and both fall reset after the later.
    """
    time = np.arange(0.0, stop, 0.5e-12)
    f_out = 16 * 250e6 * (1 + ppm * 1e-6)
    feedback_delay = offset + drift * time
    later = 0.3e-9 + max(offset, 0.0)
    wave = {
        "ref_clk": clock(time, 250e6, 0.3e-9),
        "fb_clk": clock(time, 250e6, 0.3e-9 + feedback_delay),
        "ip": clock(time, f_out, 0.0),
        "qp": clock(time, f_out, 0.25 / f_out),
        "vtune": np.full_like(time, 0.35),
        "supply": np.full_like(time, current),
        "up": pulses(time, 0.3e-9, later - 0.3e-9 + reset),
        "dn": pulses(time, 0.3e-9 + offset, later - 0.3e-9 - offset + reset),
    }
    return time, wave


# LOCK FIGURES

def test_figures_of_a_locked_loop():
    result = loop.figures(RUN, locked_waves(7e-12), 1e-9)
    assert result["phase_settled_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["static_offset_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["mean_offset_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["frequency_error_ppm"] == pytest.approx(0.0, abs=2)
    assert result["output_ghz"] == pytest.approx(4.0, rel=1e-5)
    assert result["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert result["supply_mw"] == pytest.approx(7.0, rel=1e-6)
    assert result["reset_s"] == pytest.approx(70e-12, abs=1.5e-12)
    assert result["times"][0] == 0.0
    assert np.diff(result["times"]) == pytest.approx(PERIOD, rel=1e-6)


def test_static_offset_is_absolute_either_way():
    late = loop.figures(RUN, locked_waves(12e-12), 1e-9)
    early = loop.figures(RUN, locked_waves(-12e-12), 1e-9)
    assert late["static_offset_ps"] == pytest.approx(12.0, abs=0.05)
    assert early["static_offset_ps"] == pytest.approx(12.0, abs=0.05)
    assert late["mean_offset_ps"] == pytest.approx(12.0, abs=0.05)
    assert early["mean_offset_ps"] == pytest.approx(-12.0, abs=0.05)


def test_reset_pulse_follows_the_overlap():
    short = loop.figures(RUN, locked_waves(0.0, reset=40e-12), 1e-9)
    long = loop.figures(RUN, locked_waves(0.0, reset=90e-12), 1e-9)
    assert short["reset_s"] == pytest.approx(40e-12, abs=1.5e-12)
    assert long["reset_s"] == pytest.approx(90e-12, abs=1.5e-12)


def test_drifting_feedback_shows_in_settled_phase():
    # 100 ppm of drift is 0.4 ps a reference cycle, so 8 ps over 20 cycles and 4 ps from the mean.
    result = loop.figures(RUN, locked_waves(0.0, drift=1e-4), 1e-9)
    assert result["phase_settled_ps"] == pytest.approx(4.0, rel=0.05)


def test_frequency_error_in_both_directions():
    high = loop.figures(RUN, locked_waves(0.0, ppm=300), 1e-9)
    low = loop.figures(RUN, locked_waves(0.0, ppm=-150), 1e-9)
    assert high["frequency_error_ppm"] == pytest.approx(300, abs=5)
    assert low["frequency_error_ppm"] == pytest.approx(150, abs=5)


def test_q_leading_gives_negative_phase():
    time, wave = locked_waves(0.0)
    wave["qp"], wave["ip"] = wave["ip"], wave["qp"]
    assert loop.figures(RUN, (time, wave), 1e-9)["iq_phase_deg"] == pytest.approx(-90.0, abs=0.1)


def test_stopped_feedback_fails():
    time, wave = locked_waves(0.0)
    wave["fb_clk"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        loop.figures(RUN, (time, wave), 1e-9)


def test_a_missing_feedback_edge_fails():
    time, wave = locked_waves(0.0)
    wave["fb_clk"][(time > 51e-9) & (time < 55e-9)] = 0.0
    with pytest.raises(measure.MeasureError, match="no feedback edge"):
        loop.figures(RUN, (time, wave), 1e-9)


def test_detector_never_resetting_fails():
    time, wave = locked_waves(0.0)
    wave["dn"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        loop.figures(RUN, (time, wave), 1e-9)


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError):
        loop.figures(RUN, locked_waves(0.0, stop=60e-9), 1e-9)


def test_the_step_must_be_the_phase_error():
    assert loop.first_step([251e-12, 0.0]) == pytest.approx(251e-12)
    with pytest.raises(measure.MeasureError):
        loop.first_step([265e-12, 0.0])
    with pytest.raises(measure.MeasureError):
        loop.first_step([-250e-12, 0.0])


# PRESET PROBES

def ring(time, frequency):
    return clock(time, frequency, 0.1e-9)


def chirp(time, start_ppm, end_ppm, span):
    """A 4 GHz output whose error moves linearly from start_ppm to end_ppm over span, rising edges at whole phases."""
    error = 1e-6 * (start_ppm + (end_ppm - start_ppm) * time / (2 * span))
    phase = (4e9 * time * (1 + error)) % 1.0
    edge = 5e-12 * 4e9
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5) / edge, 0, 1))


def test_probe_reads_the_output_frequency_either_side():
    time = np.arange(0.0, 16e-9, 0.5e-12)
    for ppm in (-2000.0, 150.0):
        frequency = 4e9 * (1 + ppm * 1e-6)
        measured = loop.output_frequency(time, ring(time, frequency), VDD, 2e-9, 16e-9)
        assert loop.error_ppm(measured) == pytest.approx(ppm, abs=2)


def test_probe_reads_only_its_window():
    time = np.arange(0.0, 16e-9, 0.5e-12)
    wave = np.where(time < 5e-9, ring(time, 3.5e9), ring(time, 4e9))
    assert loop.error_ppm(loop.output_frequency(time, wave, VDD, 6e-9, 16e-9)) == pytest.approx(0, abs=2)
    wave = np.where(time < 11e-9, ring(time, 4e9), ring(time, 3.5e9))
    assert loop.error_ppm(loop.output_frequency(time, wave, VDD, 2e-9, 10e-9)) == pytest.approx(0, abs=2)


def test_probe_with_a_skipped_edge_fails():
    time = np.arange(0.0, 16e-9, 0.5e-12)
    wave = ring(time, 4e9)
    wave[(time > 10.0e-9) & (time < 10.25e-9)] = 0.0
    with pytest.raises(measure.MeasureError, match="skips"):
        loop.output_frequency(time, wave, VDD, 2e-9, 16e-9)


def test_probe_without_output_fails():
    time = np.arange(0.0, 16e-9, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        loop.output_frequency(time, np.zeros_like(time), VDD, 2e-9, 16e-9)


def test_free_run_is_longest_at_tt():
    assert loop.free_run(dict(RUN, name="tt")) == 96e-9
    assert loop.free_run(dict(RUN, name="ss")) == loop.FREE_RUN_DEFAULT
    assert loop.free_run(dict(RUN, name="ff")) == loop.FREE_RUN_DEFAULT
    assert loop.free_run(dict(RUN, name="ss")) < loop.free_run(dict(RUN, name="tt"))


def test_a_settled_ring_reads_its_frequency_and_no_drift():
    time = np.arange(0.0, 40e-9, 0.5e-12)
    frequency, drift = loop.settled_frequency(time, ring(time, 4e9 * (1 - 300e-6)), VDD, 36e-9)
    assert loop.error_ppm(frequency) == pytest.approx(-300, abs=1)
    assert drift == pytest.approx(0, abs=1)


@pytest.mark.parametrize("start, end", [(-1000.0, -1012.0), (-1012.0, -1000.0)])
def test_a_ring_still_settling_fails_either_way(start, end):
    # 12 ppm over 40 ns is 2.4 ppm between the halves of a 16 ns window.
    time = np.arange(0.0, 40e-9, 0.5e-12)
    _, drift = loop.settled_frequency(time, chirp(time, start, end, 40e-9), VDD, 36e-9)
    assert drift == pytest.approx((end - start) * 8 / 40, abs=0.5)
    with pytest.raises(measure.MeasureError, match="still moves"):
        loop.settled_frequency(time, chirp(time, start, start + 5 * (end - start), 40e-9), VDD, 36e-9)


def test_a_probe_shorter_than_its_window_fails():
    time = np.arange(0.0, 30e-9, 0.5e-12)
    with pytest.raises(measure.MeasureError, match="stops"):
        loop.settled_frequency(time, ring(time, 4e9), VDD, 36e-9)


def test_each_probe_runs_past_the_free_run_at_its_own_vtune(monkeypatch):
    asked = []

    def simulate(run, name, behavioural, preset, release, reference_delay, stop, step):
        asked.append((name, preset, release, stop))
        time = np.arange(0.0, stop, 0.5e-12)
        return time, {"ip": ring(time, 4e9 * (1 + (preset["vtune"] - 0.4) * 1e-3))}

    monkeypatch.setattr(loop, "simulate", simulate)
    drifts = []
    run = dict(RUN, name="ss")
    probe = loop.start_probe(run, [], {"band": 9, "trim": 16}, 3e-12, drifts)
    frequency, _ = probe(0.41, 2)
    assert loop.error_ppm(frequency) == pytest.approx(10, abs=1)
    name, preset, release, stop = asked[0]
    assert name == "start2" and release is None
    assert preset == {"band": 9, "trim": 16, "vtune": 0.41}
    assert stop == pytest.approx(loop.FREE_RUN_DEFAULT + loop.FEEDBACK_SPAN)
    assert drifts == [pytest.approx(0, abs=1)]


def test_a_slow_ring_is_corrected_up_and_a_fast_one_down():
    # 1000 ppm is 4 MHz, 1 mV at 4 GHz/V.
    assert loop.corrected_vtune(0.38, 4e9 * (1 - 1e-3), 4e9) == pytest.approx(0.381, abs=1e-9)
    assert loop.corrected_vtune(0.38, 4e9 * (1 + 1e-3), 4e9) == pytest.approx(0.379, abs=1e-9)
    assert loop.corrected_vtune(0.38, 4e9 * (1 + 1e-3), 2e9) == pytest.approx(0.378, abs=1e-9)


@pytest.mark.parametrize("frequency, gain", [(4.004e9, 0.0), (4.004e9, -3e9), (float("nan"), 4e9),
                                             (4.004e9, float("nan")), (4.2e9, 4e9)])
def test_a_garbled_or_implausible_correction_fails(frequency, gain):
    with pytest.raises(measure.MeasureError):
        loop.corrected_vtune(0.38, frequency, gain)


def test_local_gain_is_the_fit_first_and_the_secant_after():
    first = [{"vtune": 0.38, "frequency": 3.99e9}]
    assert loop.local_gain(first, lambda vtune: 4e9 + vtune) == pytest.approx(4e9 + 0.38)
    second = first + [{"vtune": 0.382, "frequency": 3.999e9}]
    assert loop.local_gain(second, None) == pytest.approx(4.5e9)
    with pytest.raises(measure.MeasureError):
        loop.local_gain(first + [{"vtune": 0.38, "frequency": 3.999e9}], None)


def test_probed_gain_spans_the_first_and_last_probe():
    probes = [{"vtune": 0.38, "frequency": 3.99e9}, {"vtune": 0.3822, "frequency": 3.9996e9},
              {"vtune": 0.3825, "frequency": 4.0002e9}]
    assert loop.probed_gain(probes) == pytest.approx(10.2e6 / 2.5e-3)
    with pytest.raises(measure.MeasureError):
        loop.probed_gain(probes[:1])


def linear_ring(lock, gain, calls):
    def probe(vtune, index):
        calls.append((index, vtune))
        return 4e9 + gain * (vtune - lock), f"waves{index}"
    return probe


@pytest.mark.parametrize("fit_vtune", [0.3860, 0.3915])
def test_search_reaches_the_lock_point_from_either_side(fit_vtune):
    # The fit's slope is 10% low, as a fit with stand-in loads may be.
    calls = []
    probes, waves = loop.lock_search(linear_ring(0.3888, 4.2e9, calls), fit_vtune, lambda vtune: 3.8e9)
    assert len(probes) <= loop.PROBES
    assert abs(probes[-1]["error_ppm"]) <= loop.TOLERANCE_PPM
    assert probes[-1]["vtune"] == pytest.approx(0.3888, abs=20e-6 * 4e9 / 4.2e9)
    assert waves == f"waves{len(probes)}"
    assert probes[0]["vtune"] == fit_vtune
    assert np.sign(probes[0]["error_ppm"]) == np.sign(fit_vtune - 0.3888)
    assert [index for index, _ in calls] == list(range(1, len(probes) + 1))


def test_a_ring_already_at_lock_takes_one_probe():
    probes, waves = loop.lock_search(linear_ring(0.3888, 4.2e9, []), 0.38881, lambda vtune: 4.2e9)
    assert len(probes) == 1 and waves == "waves1"


def test_a_ring_out_of_reach_in_the_probes_allowed_fails():
    # A slope 2.8 times low overshoots the lock point on the second probe.
    calls = []
    with pytest.raises(measure.MeasureError, match="after 2 probes"):
        loop.lock_search(linear_ring(0.3888, 4.2e9, calls), 0.3860, lambda vtune: 1.5e9, count=2)
    assert len(calls) == 2


def test_a_ring_that_ignores_vtune_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        loop.lock_search(lambda vtune, index: (3.99e9, None), 0.3860, lambda vtune: 4e9)


def test_a_ring_that_falls_with_vtune_fails():
    with pytest.raises(measure.MeasureError, match="not positive"):
        loop.lock_search(linear_ring(0.3888, -4.2e9, []), 0.3860, lambda vtune: 4e9)


def test_a_garbled_probe_fails():
    with pytest.raises(measure.MeasureError):
        loop.lock_search(lambda vtune, index: (float("nan"), None), 0.3860, lambda vtune: 4e9)


# MODEL

def fit():
    return {"vtune": 0.38, "coefficients": [4e9, 3e9, 2e9, 10e9], "delay": 160e-12}


def test_fit_slope_at_and_away_from_the_fit_point():
    assert loop.fit_slope(fit(), 0.38) == pytest.approx(3e9)
    assert loop.fit_slope(fit(), 0.39) == pytest.approx(3e9 + 2 * 2e9 * 0.01 + 3 * 10e9 * 1e-4)
    assert loop.fit_slope(fit(), 0.37) == pytest.approx(3e9 - 2 * 2e9 * 0.01 + 3 * 10e9 * 1e-4)


def test_model_takes_the_gain_at_the_lock_vtune_and_the_run_s_reset():
    params = loop.model_params(RUN, fit(), 39e-6, 85e-12, 0.39)
    assert params.kvco == pytest.approx(loop.fit_slope(fit(), 0.39))
    assert params.icp == 39e-6
    assert params.reset_s == 85e-12
    assert params.delay_s == 160e-12
    assert params.n == 16 and params.fref == 250e6


def test_model_on_its_own_step_agrees_through_the_bench_s_parameters():
    params = loop.model_params(RUN, fit(), 40e-6, 70e-12, 0.38)
    times, offsets = zdomain.step_response(params, 250e-12, 131)
    # The pump's first pulse already pulls the first feedback edge 8 fs early.
    result = loop.settle.model_comparison(params, times, offsets + 5e-12, loop.first_step(offsets))
    assert result["overshoot_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["settling_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert result["judged_offset_ps"] == pytest.approx(5.0, abs=1e-3)


# DECKS

def test_top_level_swaps_only_the_named_blocks():
    text = loop.top_level(["pfd", "div16"])
    assert " pfd_behavioural\n" in text
    assert " div16_behavioural\n" in text
    assert "vss refbuf\n" in text
    assert "vss cp\n" in text


def test_behavioural_preset_draws_the_design_pump_current():
    preset = loop.oscillator_point(RUN, loop.BLOCKS)
    assert (16 + preset["trim"]) * 1.25e-6 == pytest.approx(40e-6)
    assert loop.fit_slope(preset, preset["vtune"]) == loop.BEHAVIOURAL_GAIN


def test_every_controller_pin_is_loaded():
    stimulus = loop.stimulus({"vdd": VDD}, [], {"band": 9, "vtune": 0.36, "trim": 4}, 10e-9, 1e-9, 20e-9, 3e-12)
    for net in ("ref_clk", "fb_clk", "up", "dn", "ref_late", "fb_late"):
        assert f"Npin_{net}_n pin_{net} {net} 0 0 nmos_lvt" in stimulus


def test_deck_writes_every_wave_the_bench_reads():
    stimulus = loop.stimulus({"vdd": VDD}, [], {"band": 9, "vtune": 0.36, "trim": 4}, None, 1e-9, 16e-9, 3e-12)
    written = next(line for line in stimulus.splitlines() if line.startswith("wrdata loop.dat"))
    assert len(written.split()) - 2 == len(loop.WAVES)
    assert "v(up) v(dn)" in written
    assert "vhold pfd_hold 0 {vdd}" in stimulus


def test_preset_is_written_to_the_microvolt():
    stimulus = loop.stimulus({"vdd": VDD}, [], {"band": 9, "vtune": 0.388812, "trim": 4}, None, 1e-9, 16e-9, 3e-12)
    assert ".ic v(xpll.vcp)=0.388812 v(xpll.vtune)=0.388812 v(xpll.xlpf.c1top)=0.388812" in stimulus
