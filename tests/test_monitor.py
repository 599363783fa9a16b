import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import monitor  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7


def decisions_for(threshold, codes):
    """Corrected decisions of a perfect comparator against a threshold in codes."""
    return {code: int(threshold > code) for code in codes}


def results_for(threshold, offset=0.0):
    """Both swap states' search results for a threshold and a comparator offset, in codes."""
    return [max(0, min(31, int(np.floor(threshold + sign * offset)))) for sign in (1, -1)]


# SEARCH

def test_search_result_finds_the_change():
    assert monitor.search_result({14: 1, 15: 0}) == 14
    assert monitor.search_result(decisions_for(17.3, range(12, 22))) == 17


def test_search_result_ends_of_the_window():
    assert monitor.search_result({31: 1}) == 31
    assert monitor.search_result({0: 0}) == 0
    assert monitor.search_result({30: 1, 31: 1}) == 31


def test_search_result_open_bracket_is_none():
    assert monitor.search_result({14: 1}) is None
    assert monitor.search_result({14: 0, 15: 0}) is None


def test_search_result_rejects_non_monotonic_and_garbled():
    with pytest.raises(BenchError):
        monitor.search_result({14: 0, 15: 1})
    with pytest.raises(BenchError):
        monitor.search_result({32: 1})
    with pytest.raises(BenchError):
        monitor.search_result({14: 2})
    with pytest.raises(BenchError):
        monitor.search_result({})


def test_next_code_steps_towards_the_change():
    assert monitor.next_code({}, 16) == 16
    assert monitor.next_code({16: 1}, 16) == 17
    assert monitor.next_code({16: 0}, 16) == 15
    assert monitor.next_code({16: 0, 15: 0}, 16) == 14
    assert monitor.next_code({16: 1, 17: 0}, 16) is None


def test_stepping_reaches_the_controllers_result():
    for threshold in (0.4, 7.5, 16.2, 30.9, 33.0, -2.0):
        above = {}
        while (code := monitor.next_code(above, 16)) is not None:
            above[code] = int(threshold > code)
        assert monitor.search_result(above) == max(0, min(31, int(np.floor(threshold))))


# CONTROLLER ARITHMETIC

def test_half_codes_and_mirror():
    assert monitor.half_codes(14, 15) == 30
    assert monitor.contribution(30, 0) == 30
    assert monitor.contribution(30, 1) == 34
    with pytest.raises(BenchError):
        monitor.half_codes(-1, 3)


def test_monitor_code_rounds_up_and_saturates():
    assert monitor.monitor_code([32, 32, 32, 32]) == 64
    assert monitor.monitor_code([32, 32, 32, 33]) == 65
    assert monitor.monitor_code([32, 32, 32, 31]) == 64
    assert monitor.monitor_code([63, 63, 63, 63]) == 126
    assert monitor.monitor_code([64, 64, 64, 64]) == 127
    with pytest.raises(BenchError):
        monitor.monitor_code([32, 32, 32])


def test_reading_deg_steps():
    assert monitor.reading_deg(64) == pytest.approx(90.0)
    assert monitor.reading_deg(65) == pytest.approx(90.3125)
    assert monitor.reading_deg(32) == pytest.approx(80.0)


@pytest.mark.parametrize("phase, expected", [(81.3, 81.875), (90.2, 90.625), (93.1, 93.125), (99.4, 99.375)])
def test_whole_reading_of_a_known_phase(phase, expected):
    """A perfect XOR and comparator read the phase to the controller's half-code rounding."""
    thresholds = [(180.0 - phase if chop1 else phase) / 180.0 * 144 - 56 for _, chop1 in monitor.STATES]
    contributions = [monitor.contribution(monitor.half_codes(*results_for(t)), chop1)
                     for t, (_, chop1) in zip(thresholds, monitor.STATES)]
    assert monitor.reading_deg(monitor.monitor_code(contributions)) == pytest.approx(expected)
    assert monitor.average_reading_deg(thresholds) == pytest.approx(phase, abs=1e-9)


def test_offset_cancels_between_swap_states():
    base = [monitor.half_codes(*results_for(18.48, 0.0))]
    shifted = [monitor.half_codes(*results_for(18.48, 1.3))]
    assert base == shifted == [37]


def test_chop_spread():
    assert monitor.chop_spread([30, 31, 30, 32]) == 2
    assert monitor.chop_spread([40, 31, 30, 32]) == 10
    with pytest.raises(BenchError):
        monitor.chop_spread([30, 31])


# CHOP SPREAD STATISTIC

def test_spread_statistic_of_known_spreads():
    statistic = monitor.spread_statistic([4, 8, 6, 10])
    assert statistic["mean"] == pytest.approx(7.0)
    assert statistic["sigma"] == pytest.approx((20 / 3) ** 0.5)
    assert statistic["mean_3sigma"] == pytest.approx(7.0 + 3 * (20 / 3) ** 0.5)
    assert statistic["max"] == 10


@pytest.mark.parametrize("spreads", [[2, 16, 5], [16, 5, 2], [5, 2, 16]])
def test_spread_statistic_takes_the_largest_in_any_order(spreads):
    statistic = monitor.spread_statistic(spreads)
    assert statistic["max"] == 16
    assert statistic["mean"] == pytest.approx(23 / 3)


@pytest.mark.parametrize("garbled", [[], [6], [6, float("nan")], [6, -2], [6, 7.5], [6, "x"], None, [[6, 7]]])
def test_spread_statistic_refuses_garbled_spreads(garbled):
    with pytest.raises(BenchError):
        monitor.spread_statistic(garbled)


def test_limit_margin_against_mean_three_sigma():
    assert monitor.limit_margin(20, {"mean_3sigma": 17.5}) == pytest.approx(2.5)
    assert monitor.limit_margin(16, {"mean_3sigma": 17.5}) == pytest.approx(-1.5)
    for statistic in ({}, {"mean_3sigma": float("nan")}, None):
        with pytest.raises(BenchError):
            monitor.limit_margin(20, statistic)
    with pytest.raises(BenchError):
        monitor.limit_margin(None, {"mean_3sigma": 17.5})


def test_reading_faults_at_the_limit_and_just_above():
    results = [15, 16] * 4
    low = 32 - monitor.SPREAD_LIMIT // 2
    at_limit = [low, low + monitor.SPREAD_LIMIT, 32, 32]
    assert monitor.reading_faults(results, at_limit) == 0
    assert monitor.reading_faults(results, at_limit[::-1]) == 0
    above = [low, low + monitor.SPREAD_LIMIT + 1, 32, 32]
    assert monitor.reading_faults(results, above) == monitor.AGREEMENT
    assert monitor.reading_faults(results, above[::-1]) == monitor.AGREEMENT
    assert monitor.reading_faults([0] + results[1:], at_limit) == monitor.WINDOW
    with pytest.raises(BenchError):
        monitor.reading_faults(results[:6], at_limit)


def test_limit_is_the_controllers():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl_self_test.sv").read_text()
    found = re.findall(r"localparam\s+logic\s*\[6:0\]\s*AGREEMENT_SPAN\s*=\s*7'd(\d+)\s*;", text)
    assert len(found) == 1
    assert int(found[0]) == monitor.SPREAD_LIMIT


@pytest.mark.parametrize("threshold, expected", [(13.5, 13), (0.5, 0), (-3.0, 0), (31.5, 31), (40.0, 31), (16.0, 15)])
def test_controller_search_finds_the_highest_code_below(threshold, expected):
    codes = []

    def above(code):
        codes.append(code)
        return int(code < threshold)
    assert monitor.controller_search(above) == expected
    assert len(codes) == 5 and codes[0] == 16


def test_controller_search_refuses_a_garbled_decision():
    with pytest.raises(BenchError):
        monitor.controller_search(lambda code: None)
    with pytest.raises(BenchError):
        monitor.controller_search(lambda code: 2)


# SELF-TEST

def healthy_inputs():
    ends = {(0, 0): 1, (0, 1): 1, (31, 0): 0, (31, 1): 0}
    inputs = {(chop, swap): 0 for chop in (0, 1, 3) for swap in (0, 1)}
    return ends, inputs, [15, 16, 15, 15, 16, 16, 16, 15], [32, 30, 32, 31]


def test_self_test_passes_a_healthy_monitor():
    assert monitor.self_test_code(*healthy_inputs()) == 0


@pytest.mark.parametrize("fault, bit", [("end", 1), ("inputs", 2), ("window", 4), ("agreement", 8)])
def test_self_test_sets_each_bit(fault, bit):
    ends, inputs, results, contributions = healthy_inputs()
    if fault == "end":
        ends[(31, 1)] = 1
    elif fault == "inputs":
        inputs[(0, 1)] = 1
    elif fault == "window":
        results[3] = 31
    else:
        contributions[0] = 30 + monitor.SPREAD_LIMIT + 1
    assert monitor.self_test_code(ends, inputs, results, contributions) == bit


def test_self_test_window_edges_and_agreement_limit():
    ends, inputs, results, _ = healthy_inputs()
    assert monitor.self_test_code(ends, inputs, [1, 30] * 4, [20, 44, 30, 32]) == 0
    assert monitor.self_test_code(ends, inputs, [0, 30] * 4, [20, 45, 30, 32]) == 4 | 8


@pytest.mark.parametrize("state", [(0, 0), (0, 1), (1, 0), (1, 1), (3, 0), (3, 1)])
def test_any_mon_test_decision_above_sets_xor_inputs_alone(state):
    ends, inputs, results, contributions = healthy_inputs()
    inputs[state] = 1
    assert monitor.self_test_code(ends, inputs, results, contributions) == monitor.XOR_INPUTS == 2


def test_an_open_qp_switch_reads_90_deg_in_its_chop_state_and_is_caught_by_the_qp_state():
    ends, inputs, results, _ = healthy_inputs()
    # at 90 deg the floating port's chop state agrees with the others
    assert monitor.self_test_code(ends, inputs, results, [31, 31, 32, 33]) == 0
    inputs[(1, 0)] = inputs[(1, 1)] = 1
    assert monitor.self_test_code(ends, inputs, results, [31, 31, 32, 33]) == 2


def test_self_test_rejects_missing_decisions():
    ends, inputs, results, contributions = healthy_inputs()
    del ends[(0, 1)]
    with pytest.raises(BenchError):
        monitor.self_test_code(ends, inputs, results, contributions)
    with pytest.raises(BenchError):
        monitor.self_test_code(healthy_inputs()[0], inputs, results[:6], contributions)


@pytest.mark.parametrize("missing", [(0, 0), (1, 1), (3, 0)])
def test_self_test_rejects_a_missing_mon_test_state(missing):
    ends, inputs, results, contributions = healthy_inputs()
    del inputs[missing]
    with pytest.raises(BenchError):
        monitor.self_test_code(ends, inputs, results, contributions)


@pytest.mark.parametrize("inputs", [{0: 0, 1: 0}, {(chop, swap): 0 for chop in (0, 1, 2) for swap in (0, 1)},
                                    {(chop, swap): 0 for chop in range(4) for swap in (0, 1)}])
def test_self_test_rejects_other_mon_test_states(inputs):
    ends, _, results, contributions = healthy_inputs()
    with pytest.raises(BenchError):
        monitor.self_test_code(ends, inputs, results, contributions)


@pytest.mark.parametrize("where", ["ends", "inputs"])
@pytest.mark.parametrize("garbled", [None, 2, 0.5])
def test_self_test_rejects_a_garbled_decision(where, garbled):
    ends, inputs, results, contributions = healthy_inputs()
    (ends if where == "ends" else inputs)[(0, 1)] = garbled
    with pytest.raises(BenchError):
        monitor.self_test_code(ends, inputs, results, contributions)


def test_ends_and_inputs_takes_each_mon_test_state_in_both_swap_states():
    """I, qp and qn on both XOR inputs are mon_chop 0, 1 and 3: mon_chop0 then mon_chop1, each settled first."""
    sample = object.__new__(monitor.Sample)
    settled, decided = [], []

    def settle(chop0, chop1, test, guess):
        settled.append((chop0, chop1, test, guess))
        return f"tag{chop0}{chop1}", None, 0.01 * len(settled), 0.02 * len(settled)

    def decide(chop0, chop1, test, code, swap, preset, target, tag):
        decided.append((chop0, chop1, test, code, swap, preset, target, tag))
        return int(test and chop0 and not chop1 and swap), 0.0, 0.0

    sample.settled, sample.decide = settle, decide
    ends, inputs = sample.ends_and_inputs({"preset": 0.3, "average": 0.31})
    assert settled == [(0, 0, 1, 0.0), (1, 0, 1, 0.0), (1, 1, 1, 0.0)]
    assert [entry[:5] for entry in decided[4:]] == [(0, 0, 1, 0, 0), (0, 0, 1, 0, 1), (1, 0, 1, 0, 0),
                                                    (1, 0, 1, 0, 1), (1, 1, 1, 0, 0), (1, 1, 1, 0, 1)]
    # each state decides on its own settled average and preset
    assert [entry[5:] for entry in decided[4::2]] == [(0.02, 0.01, "tag00"), (0.04, 0.02, "tag10"),
                                                      (0.06, 0.03, "tag11")]
    assert set(ends) == {(0, 0), (0, 1), (31, 0), (31, 1)}
    assert inputs == {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1, (3, 0): 0, (3, 1): 0}


# PRESETS

def test_settled_average_is_the_fixed_point():
    settled, slope, preset = 0.35, 0.03, 0.362
    mean = settled + slope * (preset - settled)
    assert monitor.settled_average(preset, mean, slope) == pytest.approx(settled, abs=1e-12)


def test_sensitivities_from_two_runs():
    runs = [{"mean": 0.3500, "reached": 0.3401}, {"mean": 0.3506, "reached": 0.3597}]
    xor, kept = monitor.sensitivities((0.34, 0.36), runs)
    assert xor == pytest.approx(0.03)
    assert kept == pytest.approx(0.98)
    with pytest.raises(BenchError):
        monitor.sensitivities((0.34, 0.34), runs)
    with pytest.raises(BenchError):
        monitor.sensitivities((0.34, 0.36), [{"mean": 0.30, "reached": 0.34}, {"mean": 0.32, "reached": 0.36}])


def test_decision_preset_moves_by_the_kept_share():
    assert monitor.decision_preset(0.35, 0.349, 0.352, 0.98) == pytest.approx(0.35 + 0.003 / 0.98)
    with pytest.raises(BenchError):
        monitor.decision_preset(0.35, 0.349, 0.352, 0.2)


def test_ideal_average_mirrors_with_q_inverted():
    assert monitor.ideal_average(10, 0, VDD) == pytest.approx(100 / 180 * VDD)
    assert monitor.ideal_average(10, 1, VDD) == pytest.approx(80 / 180 * VDD)


# WAVEFORMS

def test_window_mean_of_a_pulse_train():
    time = np.linspace(0, 1e-9, 4001)
    signal = np.where((time % 250e-12) < 75e-12, VDD, 0.0)
    assert monitor.window_mean(time, signal, 250e-12, 750e-12) == pytest.approx(0.3 * VDD, rel=2e-3)


def test_window_mean_interpolates_the_ends():
    time = np.array([0.0, 1.0, 2.0])
    signal = np.array([0.0, 1.0, 2.0])
    assert monitor.window_mean(time, signal, 0.5, 1.5) == pytest.approx(1.0)
    assert monitor.value_at(time, signal, 0.25) == pytest.approx(0.25)


def test_window_outside_the_waveform_fails():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(BenchError):
        monitor.window_mean(time, time, 1.0, 3.0)
    with pytest.raises(BenchError):
        monitor.value_at(time, time, -1.0)
    with pytest.raises(BenchError):
        monitor.window_mean(time, np.array([0.0, np.nan, 1.0]), 0.0, 1.0)


# STATISTICS

def test_worst_skew_in_both_orders():
    assert monitor.worst_skew({-10: 0.9, 10: 0.4}) == (-10, 0.9)
    assert monitor.worst_skew({-10: 0.4, 10: 0.9}) == (10, 0.9)
    with pytest.raises(BenchError):
        monitor.worst_skew({})
    with pytest.raises(BenchError):
        monitor.worst_skew({0: float("nan")})


def test_gain_error_sign_and_size():
    applied = np.array([80.0, 85.0, 90.0, 95.0, 100.0])
    assert monitor.gain_error_pct(applied, 90 + 1.05 * (applied - 90) + 0.3) == pytest.approx(5.0)
    assert monitor.gain_error_pct(applied, 90 + 0.95 * (applied - 90)) == pytest.approx(-5.0)
    with pytest.raises(BenchError):
        monitor.gain_error_pct([90.0, 90.0], [90.0, 91.0])


# DECKS

def test_periodic_edge_is_periodic_from_time_zero():
    early = monitor.periodic_edge(50e-12, VDD)
    late = monitor.periodic_edge(50e-12 + 125e-12, VDD)
    assert early.startswith("PULSE(0.7 0 5e-11 ")
    assert late.startswith("PULSE(0 0.7 5e-11 ")
    assert monitor.periodic_edge(300e-12, VDD) == early


def test_seeded_puts_the_seed_ahead_of_everything():
    text = monitor.seeded("title\n.include header\n.end\n", 7)
    assert text.splitlines()[:2] == ["title", ".option seed=7"]


def fault_library(tmp_path, monkeypatch):
    spice_dir = tmp_path / "spice"
    spice_dir.mkdir()
    (spice_dir / "monitor.sp").write_text(
        ".subckt monitor a b\n"
        "Xchop ip in qp qn mon_chop0 mon_chop1 mon_test port_a port_b vdd vss mon_chop\n"
        "Xxor port_a port_b mon_en xor_out vdd vss iq_xor\n"
        "Xcmp average vref_mon mon_swap mon_clk mon_en mon_out vdd vss mon_comparator\n"
        ".ends monitor\n")
    (spice_dir / "mon_comparator.sp").write_text(
        ".subckt mon_comparator inp inn\nNin1 x gate_p tail vss nmos_lvt l=21n nfin=32\n"
        "Nin2 y gate_n tail vss nmos_lvt l=21n nfin=32\n.ends mon_comparator\n")
    (spice_dir / "mon_chop.sp").write_text(
        ".subckt mon_chop ip in\nNsa_qp_n qp a_qp port_a vss nmos_slvt l=21n nfin=4\n"
        "Nsa_qp_p qp a_qp_b port_a vdd pmos_slvt l=21n nfin=4\n"
        "Nsa_qn_n qn a_qn port_a vss nmos_slvt l=21n nfin=4\n.ends mon_chop\n")
    monkeypatch.setattr(monitor.spice, "SPICE", spice_dir)
    return spice_dir


def test_stuck_fault_ties_port_a(tmp_path, monkeypatch):
    fault_library(tmp_path, monkeypatch)
    text = Path(monitor.faulted_level(tmp_path / "run", "stuck") + ".sp").read_text()
    assert "Xxor vss port_b mon_en xor_out vdd vss iq_xor" in text
    assert "port_a port_b mon_en" not in text


def test_comparator_fault_holds_one_input_device_off(tmp_path, monkeypatch):
    fault_library(tmp_path, monkeypatch)
    text = Path(monitor.faulted_level(tmp_path / "run", "comparator_stuck") + ".sp").read_text()
    assert "mon_out vdd vss mon_comparator_comparator_stuck\n" in text
    assert ".subckt mon_comparator_comparator_stuck inp inn" in text
    assert "Nin1 x vdd tail vss" in text and "Nin2 y gate_n tail vss" in text


def test_switch_fault_holds_both_devices_of_one_gate_off(tmp_path, monkeypatch):
    fault_library(tmp_path, monkeypatch)
    text = Path(monitor.faulted_level(tmp_path / "run", "switch_open") + ".sp").read_text()
    assert "port_a port_b vdd vss mon_chop_switch_open\n" in text
    assert "Nsa_qp_n qp vss port_a vss" in text and "Nsa_qp_p qp vdd port_a vdd" in text
    assert "Nsa_qn_n qn a_qn port_a vss" in text


def test_a_fault_that_finds_no_device_or_instance_fails(tmp_path, monkeypatch):
    spice_dir = fault_library(tmp_path, monkeypatch)
    (spice_dir / "mon_chop.sp").write_text(".subckt mon_chop ip in\nNsa_qn_n qn a_qn port_a vss nmos_slvt\n.ends mon_chop\n")
    with pytest.raises(BenchError):
        monitor.faulted_level(tmp_path / "run", "switch_open")
    (spice_dir / "monitor.sp").write_text("Xxor a b mon_en xor_out vdd vss iq_xor\n")
    with pytest.raises(BenchError):
        monitor.faulted_level(tmp_path / "again", "stuck")


# DECISIONS

def test_latched_reads_the_fallen_output_and_the_latch():
    assert monitor.latched(0.69, 0.01, 0.69, VDD) == 1
    assert monitor.latched(0.01, 0.69, 0.01, VDD) == 0


def test_latched_leaves_open_outputs_open():
    assert monitor.latched(0.69, 0.69, 0.69, VDD) is None
    assert monitor.latched(0.30, 0.05, 0.69, VDD) is None
    assert monitor.latched(0.05, 0.05, 0.01, VDD) is None
    assert monitor.latched(0.69, 0.01, 0.35, VDD) is None
    assert monitor.latched(0.69, 0.01, 0.01, VDD) is None
    assert monitor.latched(0.01, 0.69, 0.69, VDD) is None
    with pytest.raises(BenchError):
        monitor.latched(float("nan"), 0.01, 0.69, VDD)
    with pytest.raises(BenchError):
        monitor.latched(0.69, 0.01, float("nan"), VDD)


# OPERATING POINTS

DISPLAY = """Here are the vectors currently active:

Title: monitor decision nodes
Name: op1 (Operating Point)

    code0               : voltage, real, 1 long
    n.xbias.na1#di      : voltage, real, 1 long
    vdd#branch          : current, real, 1 long
    xmon.average        : voltage, real, 1 long [default scale]
    xmon.xcmp.swap_b    : voltage, real, 1 long
"""


def test_node_names_keep_node_voltages_only():
    assert monitor.node_names(DISPLAY) == ["code0", "xmon.average", "xmon.xcmp.swap_b"]
    with pytest.raises(BenchError):
        monitor.node_names("Here are the vectors currently active:\n")


def test_start_values_known_answer_and_missing_node():
    text = "v(code0)[0] = 7.0e-01\nv(xmon.average)[0] = -3.125e-01\n"
    assert monitor.start_values(text, ["code0", "xmon.average"]) == {"code0": 0.7, "xmon.average": -0.3125}
    with pytest.raises(BenchError):
        monitor.start_values(text, ["code0", "xmon.average", "vref_mon"])
    with pytest.raises(BenchError):
        monitor.start_values("v(code0)[0] = garbled\n", ["code0"])


def test_logic_levels_follow_the_code_and_the_swap():
    pins = {**monitor.monitor_schedules(0, 1, 0, swap=1), **monitor.ladder_schedules([(0.0, 9)])}
    levels = monitor.logic_levels(pins, VDD)
    assert levels["code0"] == levels["code3"] == VDD
    assert levels["code1"] == levels["code2"] == levels["code4"] == 0.0
    assert levels["drive_code0"] == levels["source_code0"] == 0.0
    assert levels["drive_code1"] == VDD
    assert levels["xladder.code0b"] == 0.0 and levels["xladder.code1b"] == VDD
    assert levels["mon_swap"] == VDD and levels["xmon.xcmp.swap_b"] == 0.0
    assert levels["mon_chop1"] == VDD and levels["mon_chop0"] == 0.0
    pins["mon_test"] = [(0.0, 2)]
    with pytest.raises(BenchError):
        monitor.logic_levels(pins, VDD)


def test_nodeset_moves_logic_and_leaves_the_preset():
    start = {"code0": 0.0, "vref_mon": 0.3111, "xmon.average": 0.35, "xmon.average_mid": 0.35}
    text = monitor.nodeset(start, {"code0": VDD})
    assert text.splitlines() == [".nodeset v(code0)=0.7", "+ v(vref_mon)=0.3111"]
    with pytest.raises(BenchError):
        monitor.nodeset(start, {"code5": VDD})


def test_clock_misses_in_codes_with_sign():
    code = VDD / monitor.STRING_UNITS
    time = np.array([0.0, monitor.CLOCK, 2 * monitor.CLOCK])
    average = np.array([0.35, 0.35 + 0.05 * code, 0.30])
    vref = np.array([0.31, 0.31 - 0.08 * code, 0.33])
    miss, drift = monitor.clock_misses(time, average, vref, 0.35, VDD)
    assert miss == pytest.approx(0.05)
    assert drift == pytest.approx(-0.08)


@pytest.mark.parametrize("average_off, vref_off", [(0.15, 0.0), (-0.15, 0.0), (0.0, 0.15), (0.0, -0.15)])
def test_clock_misses_fail_off_the_settled_inputs(average_off, vref_off):
    code = VDD / monitor.STRING_UNITS
    time = np.array([0.0, monitor.CLOCK, 2 * monitor.CLOCK])
    average = np.full(3, 0.35) + np.array([0.0, average_off * code, 0.0])
    vref = np.full(3, 0.31) + np.array([0.0, vref_off * code, 0.0])
    with pytest.raises(BenchError):
        monitor.clock_misses(time, average, vref, 0.35, VDD)
    with pytest.raises(BenchError):
        monitor.clock_misses(time[:1], average[:1], vref[:1], 0.35, VDD)
