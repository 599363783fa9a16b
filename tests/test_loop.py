import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import measure  # noqa: E402
import settle  # noqa: E402

VDD = 0.7
PERIOD = 4e-9
RUN = {"vdd": VDD, "res_scale": 1.0, "cap_scale": 1.0, "netlist": ROOT / "spice" / "lpf.sp"}


def clock(time, period, edges_at, edge=3e-12):
    wave = np.zeros_like(time)
    for k in range(int(time[-1] / period) + 2):
        rise = edges_at(k)
        wave += VDD * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - period / 2) / edge, 0, 1))
    return np.clip(wave, 0, VDD)


def ten_cycle_waves(offset_of_cycle, output_ppm=0.0, current=-8e-3, stop=46e-9, output_phase=0.3):
    """Reference from 4 ns, feedback at the given offset, output at 16x with an optional error."""
    time = np.arange(0.0, stop, 0.5e-12)
    reference = lambda k: 4e-9 + k * PERIOD  # noqa: E731
    output_period = PERIOD / 16 / (1 + output_ppm * 1e-6)
    both = time > 3.9e-9
    wave = {
        "ref_clk": clock(time, PERIOD, reference),
        "fb_clk": clock(time, PERIOD, lambda k: reference(k) + offset_of_cycle(k)),
        "ip": clock(time, output_period, lambda k: (k + output_phase) * output_period),
        "up": VDD * both * ((time % PERIOD) < 0.15e-9),
        "dn": VDD * both * ((time % PERIOD) < 0.12e-9),
        "vtune": np.full_like(time, 0.36),
        "supply": np.full_like(time, current),
    }
    return time, wave


# COUNT

def test_locked_output_counts_160():
    time, wave = ten_cycle_waves(lambda k: 0.0)
    result = loop.run_figures(time, wave, VDD, 1e-9)
    assert result["count"] == 160


def test_count_does_not_depend_on_where_output_edges_fall():
    for phase in (0.0, 0.01, 0.5, 0.99):
        time, wave = ten_cycle_waves(lambda k: 0.0, output_phase=phase)
        assert loop.run_figures(time, wave, VDD, 1e-9)["count"] == 160


def test_one_percent_fast_output_counts_two_more():
    time, wave = ten_cycle_waves(lambda k: 0.0, output_ppm=1e4)
    assert loop.run_figures(time, wave, VDD, 1e-9)["count"] == 162


def test_count_error_picks_the_worst_run_either_order():
    assert loop.count_error([160, 162]) == 2
    assert loop.count_error([162, 160]) == 2
    assert loop.count_error([159, 160]) == 1
    assert loop.count_error([160, 160]) == 0


def test_output_stopping_early_fails():
    time, wave = ten_cycle_waves(lambda k: 0.0)
    wave["ip"][time > 30e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        loop.run_figures(time, wave, VDD, 1e-9)


# OFFSETS, POWER AND RESET

def test_run_figures_of_a_locked_pair():
    time, wave = ten_cycle_waves(lambda k: 60e-12 * 0.8**k)
    result = loop.run_figures(time, wave, VDD, 1e-9)
    assert result["offsets"].size == 11
    assert result["offsets"][0] == pytest.approx(60e-12, abs=0.05e-12)
    assert result["offsets"][10] == pytest.approx(60e-12 * 0.8**10, abs=0.05e-12)
    assert result["power"] == pytest.approx(8e-3 * VDD, rel=1e-6)
    assert np.mean(result["reset"]) == pytest.approx(0.12e-9, abs=1e-12)


def test_too_short_a_run_fails():
    time, wave = ten_cycle_waves(lambda k: 0.0, stop=40e-9)
    with pytest.raises(measure.MeasureError):
        loop.run_figures(time, wave, VDD, 1e-9)


def test_missing_feedback_fails():
    time, wave = ten_cycle_waves(lambda k: 0.0)
    wave["fb_clk"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        loop.run_figures(time, wave, VDD, 1e-9)


def test_garbled_waveform_fails():
    time, wave = ten_cycle_waves(lambda k: 0.0)
    wave["ip"][10] = np.inf
    with pytest.raises(measure.MeasureError):
        loop.run_figures(time, wave, VDD, 1e-9)


# CORRECTION

def pair(theta, ratio, centre=0.0):
    k = np.arange(11)
    return centre + theta * ratio**k, centre - theta * ratio**k


def test_correction_of_a_locked_pair():
    plus, minus = pair(60e-12, 0.9)
    theta, corrected = loop.correction(plus, minus)
    assert theta == pytest.approx(60e-12)
    assert corrected == pytest.approx(60e-12 * (1 - 0.9**10))


def test_correction_does_not_depend_on_the_centre():
    plus, minus = pair(60e-12, 0.9, centre=-26e-12)
    assert loop.correction(plus, minus)[1] == pytest.approx(60e-12 * (1 - 0.9**10))


def test_correction_doubles_with_theta():
    assert loop.correction(*pair(120e-12, 0.9))[1] == pytest.approx(2 * loop.correction(*pair(60e-12, 0.9))[1])


def test_wrong_sign_correction_is_negative():
    plus, minus = pair(60e-12, 1.05)
    assert loop.correction(plus, minus)[1] < 0


def test_swapped_runs_fail():
    plus, minus = pair(60e-12, 0.9)
    with pytest.raises(measure.MeasureError):
        loop.correction(minus, plus)


def test_short_offsets_fail():
    plus, minus = pair(60e-12, 0.9)
    with pytest.raises(measure.MeasureError):
        loop.correction(plus[:5], minus)


def test_model_corrects_with_the_right_sign_and_less_than_theta():
    params = settle.loop_params(RUN, 3.56e9, 40e-6, 70e-12, 90e-12)
    predicted = loop.model_correction(params, 60e-12)
    assert 0 < predicted < 60e-12
    assert loop.model_correction(params, 120e-12) == pytest.approx(2 * predicted, rel=0.02)


# ANCHOR

def test_divider_presets_count_to_their_first_feedback_edge():
    assert loop.edges_to_feedback(loop.vco.DIVIDER_STATE) == 1
    assert loop.edges_to_feedback(loop.DIVIDER_STATE) == 8
    assert loop.edges_to_feedback({"div2": 0, "div4": 0, "div8": 0, "div16": 0}) == 9
    assert loop.edges_to_feedback({"div2": 1, "div4": 0, "div8": 1, "div16": 1}) == 6


def test_garbled_divider_state_fails():
    with pytest.raises(measure.MeasureError):
        loop.edges_to_feedback({"div2": 1, "div4": 1, "div16": 1})
    with pytest.raises(measure.MeasureError):
        loop.edges_to_feedback({"div2": 0.7, "div4": 1, "div8": 1, "div16": 1})


def test_anchor_is_nine_ring_periods_before_the_second_edge_run_edge():
    frequency = 4e9
    feedback = np.array([0.095e-9, 0.095e-9 + 16 / frequency])
    anchor = loop.anchor_time(feedback, frequency, 2e-9, loop.vco.DIVIDER_STATE, loop.DIVIDER_STATE)
    assert anchor == pytest.approx(feedback[1] - 9 / frequency, abs=1e-15)


def test_anchor_scales_with_the_ring_period():
    feedback = np.array([0.1e-9, 4.1e-9])
    fast = loop.anchor_time(feedback, 4e9, 2e-9, loop.vco.DIVIDER_STATE, loop.DIVIDER_STATE)
    slow = loop.anchor_time(feedback, 2e9, 2e-9, loop.vco.DIVIDER_STATE, loop.DIVIDER_STATE)
    assert feedback[1] - slow == pytest.approx(2 * (feedback[1] - fast))


def test_anchor_with_the_same_preset_is_the_first_edge_run_edge():
    feedback = np.array([0.1e-9, 0.1e-9 + 16 / 4e9])
    assert loop.anchor_time(feedback, 4e9, 2e-9, loop.DIVIDER_STATE, loop.DIVIDER_STATE) == pytest.approx(0.1e-9)


def test_anchor_without_a_late_edge_fails():
    with pytest.raises(measure.MeasureError):
        loop.anchor_time(np.array([0.1e-9]), 4e9, 2e-9, loop.vco.DIVIDER_STATE, loop.DIVIDER_STATE)


def test_anchor_after_the_edge_fails():
    # The edge run's divider would rise first on ring edge 1, the deck's on edge 8: no lead left.
    with pytest.raises(measure.MeasureError):
        loop.anchor_time(np.array([4.1e-9]), 4e9, 2e-9, loop.vco.DIVIDER_STATE, loop.DIVIDER_STATE)


def test_anchor_with_no_frequency_fails():
    with pytest.raises(measure.MeasureError):
        loop.anchor_time(np.array([0.1e-9, 4.1e-9]), 0.0, 2e-9, loop.vco.DIVIDER_STATE, loop.DIVIDER_STATE)


# DECK

def test_stop_rounds_up_to_a_whole_step():
    assert loop.spice_stop(42.66317e-9, 2.5e-12) == pytest.approx(42.665e-9, rel=1e-12)
    assert loop.spice_stop(43e-9, 5e-12) == pytest.approx(43e-9, rel=1e-12)
    assert loop.spice_stop(43.0001e-9, 5e-12) == pytest.approx(43.005e-9, rel=1e-12)


def test_deck_ends_on_a_whole_step_and_solves_with_klu(monkeypatch):
    monkeypatch.setattr(loop.spice, "deck_text", lambda title, body, run, levels=(): body)
    fit = {"vtune": 0.36, "band": 9, "trim": 8}
    deck = loop.pll_deck({"vdd": VDD}, fit, 0.8e-9, 1.7e-9, 42.66317e-9, 2.5e-12)
    assert ".tran 2.500e-12 4.266500e-08 0 2.500e-12" in deck
    assert loop.SOLVER == "klu" and f".options method=trap abstol=1e-9 {loop.SOLVER}" in deck


def test_each_corner_starts_below_the_step_that_stalls_there():
    assert loop.STEPS["tt"][0] < 5e-12
    assert loop.STEPS["ff"][0] < 3e-12
    assert loop.STEPS_DEFAULT[0] == 5e-12
    for steps in list(loop.STEPS.values()) + [loop.STEPS_DEFAULT]:
        assert len(steps) >= 2 and list(steps) == sorted(steps, reverse=True)


def test_deck_loads_every_output_with_its_lanes_and_starts_the_divider_seven_counts_down(monkeypatch):
    monkeypatch.setattr(loop.spice, "deck_text", lambda title, body, run, levels=(): body)
    fit = {"vtune": 0.36, "band": 9, "trim": 8}
    deck = loop.pll_deck({"vdd": VDD}, fit, 0.8e-9, 1.7e-9, 43e-9, 5e-12)
    for pin in ("ip", "in", "qp", "qn"):
        assert f"xlane_{pin} {pin} vdd_lanes 0 lane_load" in deck
    assert deck.count("Cnext lane vss") == 1
    assert "v(xpll.xdiv16.div8)=0.7" in deck and "v(xpll.xdiv16.div16)=0.7" in deck
    assert ".tran 5.000e-12 4.300000e-08 0 5.000e-12" in deck


def test_deck_loads_every_controller_pin(monkeypatch):
    monkeypatch.setattr(loop.spice, "deck_text", lambda title, body, run, levels=(): body)
    deck = loop.pll_deck({"vdd": VDD}, {"vtune": 0.36, "band": 9, "trim": 8}, 0.8e-9, 1.7e-9, 43e-9, 5e-12)
    for net in ("ref_clk", "fb_clk", "up", "dn", "ref_late", "fb_late"):
        assert f"Npin_{net}_n pin_{net} {net} 0 0 nmos_lvt" in deck
    instance = next(line for line in deck.splitlines() if line.startswith("xpll "))
    assert " ref_late fb_late vdd 0 pll" in instance
