import importlib.util
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches" / "logic"), str(ROOT / "model")]

from expectation import (AGREEMENT, AGREEMENT_SPAN, ENDS, TEST_CHOPS, WINDOW, XOR_INPUT, counts_agree,  # noqa: E402
                         ladder_search, self_test)
from unknowns import OUTPUTS, UnknownCount, unknown_bits  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

try:
    import cocotb  # noqa: F401
    from closed_loop import Comparator, edge_offset
except ImportError:
    Comparator = edge_offset = None

needs_cocotb = pytest.mark.skipif(Comparator is None, reason="cocotb is not installed")


# UNKNOWN OUTPUTS

def test_unknown_bits_counts_x_and_z_only():
    assert unknown_bits("01011") == 0
    assert unknown_bits("01X1") == 1
    assert unknown_bits("ZxZ0") == 3


@pytest.mark.parametrize("garbled", ["", None, 7])
def test_unknown_bits_refuses_a_missing_sample(garbled):
    with pytest.raises(ValueError):
        unknown_bits(garbled)


def test_unknown_count_names_the_output_and_its_first_sample():
    count = UnknownCount(("lock", "band"))
    count.sample({"lock": "0", "band": "1001"}, 1)
    count.sample({"lock": "x", "band": "1001"}, 2)
    count.sample({"lock": "1", "band": "10z1"}, 3)
    assert count.outputs == ["band", "lock"]
    assert count.first == {"lock": 2, "band": 3}
    assert count.taken == 3


def test_unknown_count_refuses_a_sample_without_every_output():
    count = UnknownCount(("lock", "band"))
    with pytest.raises(ValueError):
        count.sample({"lock": "0"}, 1)


def test_every_port_output_is_counted():
    assert len(OUTPUTS) == 16 and {"force", "reg_rdata", "mon_test"} <= set(OUTPUTS)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_reset_test_counts_an_undriven_output(tmp_path):
    runner = bench.build([ROOT / "tests" / "cases" / "undriven_output.sv"], tmp_path, dut="undriven_output")
    records = bench.simulate(runner, tmp_path, "reset_test", "undriven",
                             {"LOGIC_FEEDBACK": "running", "LOGIC_RESET_CYCLES": "24"})
    assert bench.unknown_summary(records) == ["mon_swap"]
    assert records[0]["samples"]["mon_swap"] == records[0]["samples_taken"]


# RESULTS

def plan(*names):
    return {"kind": "plan", "names": list(names)}


def outcome(name, passed, crash=False):
    return {"kind": "scenario", "name": name, "passed": passed, "detail": "" if passed else "missed", "crash": crash}


def test_summary_counts_failed_scenarios():
    records = [plan("a", "b", "c"), outcome("a", True), outcome("b", False), outcome("c", False)]
    summary = bench.scenario_summary(records)
    assert summary["failures"] == 2 and summary["scenarios"] == 3
    assert [record["name"] for record in summary["failed"]] == ["b", "c"]


@pytest.mark.parametrize("records", [
    [plan("a", "b"), outcome("a", True)],
    [outcome("a", True)],
    [plan("a"), outcome("a", False, crash=True)],
    [plan("a"), plan("a"), outcome("a", True)],
])
def test_summary_refuses_an_unfinished_or_crashed_run(records):
    with pytest.raises(bench.BenchError):
        bench.scenario_summary(records)


# SHARES

def test_shares_deal_the_scenarios_in_turn():
    assert bench.shares(list("abcdefg"), 3) == [["a", "d", "g"], ["b", "e"], ["c", "f"]]
    assert bench.shares(["a", "b"], 4) == [["a"], ["b"]]
    assert bench.shares(["a", "b"], 1) == [["a", "b"]]
    with pytest.raises(bench.BenchError):
        bench.shares([], 4)


def test_merged_shares_keep_the_list_order_whichever_share_ends_first():
    first = bench.scenario_summary([plan("a", "c"), outcome("a", True), outcome("c", False)])
    second = bench.scenario_summary([plan("b"), outcome("b", False)])
    for summaries in ([first, second], [second, first]):
        summary = bench.merged(summaries, ["a", "b", "c"])
        assert summary["failures"] == 2 and summary["scenarios"] == 3
        assert [record["name"] for record in summary["records"]] == ["a", "b", "c"]
        assert [record["name"] for record in summary["failed"]] == ["b", "c"]


def test_merged_shares_refuse_a_missing_or_repeated_scenario():
    first = bench.scenario_summary([plan("a"), outcome("a", True)])
    second = bench.scenario_summary([plan("b"), outcome("b", True)])
    with pytest.raises(bench.BenchError):
        bench.merged([first], ["a", "b"])
    with pytest.raises(bench.BenchError):
        bench.merged([first, first, second], ["a", "b"])


def test_the_scenario_list_is_read_whole():
    names = bench.scenario_names()
    assert len(names) >= 60 and len(set(names)) == len(names)
    assert "drift_out_of_range" in names


def test_unknown_summary_joins_both_reset_runs():
    runs = [{"kind": "reset", "name": "running", "samples_taken": 10, "unknown": ["lock"]},
            {"kind": "reset", "name": "stopped", "samples_taken": 10, "unknown": ["band", "lock"]}]
    assert bench.unknown_summary(runs) == ["band", "lock"]


@pytest.mark.parametrize("records", [[], [{"kind": "reset", "name": "running", "samples_taken": 0, "unknown": []}]])
def test_unknown_summary_refuses_a_run_without_samples(records):
    with pytest.raises(bench.BenchError):
        bench.unknown_summary(records)


def test_simulate_refuses_a_garbled_results_line(tmp_path):
    class Runner:
        def test(self, **arguments):
            (tmp_path / "garbled.jsonl").write_text('{"kind": "plan"\n')

    with pytest.raises(bench.BenchError):
        bench.simulate(Runner(), tmp_path, "scenarios", "garbled", {})


# COUNT REGISTERS

def test_count_register_takes_floor_or_one_more():
    assert counts_agree(512, 4.0e9, 250e6, 512)
    assert counts_agree(513, 4.0e9, 250e6, 512)
    assert not counts_agree(511, 4.0e9, 250e6, 512)
    assert not counts_agree(1024, 4.0e9, 250e6, 512)


# EDGES AND COMPARATOR

@needs_cocotb
def test_edge_offset_takes_the_nearest_edge_with_its_sign():
    period = 4e-9
    assert edge_offset([0.1e-9], period) == pytest.approx(0.1e-9)
    assert edge_offset([3.9e-9], period) == pytest.approx(-0.1e-9)
    assert edge_offset([1.0e-9, 3.95e-9], period) == pytest.approx(-0.05e-9)
    assert edge_offset([3.95e-9, 1.0e-9], period) == pytest.approx(-0.05e-9)
    assert edge_offset([], period) is None


@needs_cocotb
@pytest.mark.parametrize("phase, reading", [(90.0, 64.0), (80.0, 32.0), (100.0, 96.0), (90.3125, 65.0)])
def test_expected_reading_is_64_at_90_deg_and_0_3125_deg_a_step(phase, reading):
    assert Comparator.expected_reading(phase) == pytest.approx(reading)


@needs_cocotb
def test_xor_average_mirrors_with_q_inverted():
    comparator = Comparator(phase_deg=95.0)
    assert comparator.target(0) == pytest.approx(16 + 5 / 1.25)
    assert comparator.target(2) == pytest.approx(16 - 5 / 1.25)
    assert comparator.target(0) + comparator.target(2) == pytest.approx(32)


@needs_cocotb
def test_port_skew_reverses_with_the_port_swap():
    comparator = Comparator(phase_deg=90.0, port_skew_deg=1.25)
    assert comparator.target(1) - comparator.target(0) == pytest.approx(2.0)


@needs_cocotb
@pytest.mark.parametrize("offset", [2.6, -4.1])
def test_swap_thresholds_straddle_the_average(offset):
    comparator = Comparator(phase_deg=93.0, offset_codes=offset, settle_cycles=1e-3)
    comparator.advance(True, 0)
    flips = []
    for swap in (0, 1):
        decisions = [comparator.decide(True, code, swap) for code in range(32)]
        flips.append(next(code for code in range(1, 32) if decisions[code] != decisions[code - 1]))
    assert math.isclose(sum(flips) / 2, comparator.average, abs_tol=1.0)
    assert abs(flips[0] - flips[1]) == pytest.approx(abs(2 * offset), abs=1.0)


@needs_cocotb
def test_comparator_is_silent_when_disabled():
    comparator = Comparator(phase_deg=120.0, offset_codes=5.0)
    assert comparator.decide(False, 0, 0) == 0
    assert comparator.decide(False, 31, 1) == 0



@needs_cocotb
def test_mon_test_pulls_a_healthy_xor_below_the_ladder_and_a_stuck_one_to_the_middle():
    healthy = Comparator(phase_deg=97.0)
    stuck = Comparator(phase_deg=97.0, xor_input_stuck=True)
    for chop in (0, 1, 3):
        assert healthy.target(chop, test=1) == pytest.approx(16 - 72)
        assert stuck.target(chop, test=1) == pytest.approx(16)
    for chop in range(4):
        assert stuck.target(chop) == pytest.approx(healthy.target(chop))


@needs_cocotb
@pytest.mark.parametrize("tap, state", [("qp", 1), ("qn", 3)])
def test_open_q_switch_floats_port_a_in_its_chop_state_alone(tap, state):
    healthy = Comparator(phase_deg=97.0)
    broken = Comparator(phase_deg=97.0, open_switch=tap)
    for chop in range(4):
        for test in (0, 1):
            expected = 16.0 if chop == state else healthy.target(chop, test)
            assert broken.target(chop, test) == pytest.approx(expected)


@needs_cocotb
@pytest.mark.parametrize("garbled", ["ip", 1, "q"])
def test_comparator_refuses_an_open_switch_other_than_a_q_tap(garbled):
    with pytest.raises(ValueError):
        Comparator(open_switch=garbled)


@needs_cocotb
@pytest.mark.parametrize("level", [0, 1])
def test_stuck_comparator_output_ignores_the_average(level):
    comparator = Comparator(phase_deg=90.0, output_stuck=level)
    assert {comparator.decide(enabled, code, swap) for enabled in (0, 1) for code in (0, 31) for swap in (0, 1)} == {level}
    assert comparator.corrected(0, 0, 0, 1) == 1 - level


@needs_cocotb
def test_comparator_refuses_a_stuck_level_other_than_0_or_1():
    with pytest.raises(ValueError):
        Comparator(output_stuck=2)


# SELF-TEST RULE

def levels(*averages, test_average=-56.0, test_averages=None):
    """Corrected decisions of an offset-free comparator whose average in chop state k is averages[k].

    Under mon_test the average is test_averages[chop] where given, else test_average.
    """
    def decision(chop, test, code, swap):
        if test:
            return int((test_averages or {}).get(chop, test_average) > code)
        return int(averages[chop] > code)
    return decision


def test_ladder_search_finds_the_highest_code_below_the_average():
    assert ladder_search(lambda code: code < 13.5) == 13
    assert ladder_search(lambda code: code < 40) == 31
    assert ladder_search(lambda code: False) == 0


def test_healthy_monitor_at_quadrature_passes():
    result = self_test(levels(16.5, 16.5, 15.5, 15.5))
    assert result["code"] == 0
    assert result["thresholds"] == [33, 33, 33, 33] and result["reading"] == 66


def test_xor_resting_at_mid_supply_under_mon_test_sets_bit_1_alone():
    assert self_test(levels(16.5, 16.5, 15.5, 15.5, test_average=16.0))["code"] == XOR_INPUT


@pytest.mark.parametrize("chop", [0, 1, 3])
def test_each_test_state_above_sets_bit_1_alone(chop):
    assert self_test(levels(16.5, 16.5, 15.5, 15.5, test_averages={chop: 16.0}))["code"] == XOR_INPUT
    assert self_test(levels(16.5, 16.5, 15.5, 15.5, test_averages={chop: -0.5}))["code"] == 0


@pytest.mark.parametrize("swap", [0, 1])
def test_a_qp_decision_above_in_one_swap_state_sets_bit_1(swap):
    healthy = levels(16.5, 16.5, 15.5, 15.5)

    def decision(chop, test, code, state):
        return int(test and chop == 1 and state == swap) or healthy(chop, test, code, state)
    assert self_test(decision)["code"] == XOR_INPUT


def test_the_rule_asks_every_test_state_in_both_swap_states():
    asked = set()
    healthy = levels(16.5, 16.5, 15.5, 15.5)

    def decision(chop, test, code, swap):
        if test:
            asked.add((chop, code, swap))
        return healthy(chop, test, code, swap)
    self_test(decision)
    assert asked == {(chop, 0, swap) for chop in TEST_CHOPS for swap in (0, 1)}
    assert TEST_CHOPS == (0, 1, 3)


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_comparator_sets_the_ends_xor_and_window_bits(level):
    result = self_test(lambda chop, test, code, swap: level ^ swap)
    assert result["code"] == ENDS | XOR_INPUT | WINDOW
    assert result["thresholds"] == [32, 32, 32, 32]


@pytest.mark.parametrize("averages", [(31.5, 31.5, 1.5, 1.5), (0.5, 0.5, 30.5, 30.5)])
def test_search_on_a_ladder_end_sets_the_window_bit(averages):
    assert self_test(levels(*averages))["code"] & WINDOW


@pytest.mark.parametrize("averages, faults", [
    ((16.5, 28.5, 15.5, 15.5), 0),
    ((16.5, 29.5, 15.5, 15.5), AGREEMENT),
    ((16.5, 16.5, 15.5, 2.5), AGREEMENT),
    ((4.5, 16.5, 15.5, 15.5), 0),
    ((28.5, 16.5, 15.5, 15.5), 0),
    ((16.5, 16.5, 27.5, 15.5), 0),
    ((16.5, 16.5, 28.5, 15.5), AGREEMENT),
])
def test_agreement_holds_at_24_half_codes_whichever_chop_state_is_apart(averages, faults):
    assert self_test(levels(*averages))["code"] == faults


def test_agreement_span_is_the_controllers():
    text = (ROOT / "rtl" / "pll_ctrl_self_test.sv").read_text()
    found = re.findall(r"localparam\s+logic\s*\[6:0\]\s*AGREEMENT_SPAN\s*=\s*7'd(\d+)\s*;", text)
    assert len(found) == 1 and int(found[0]) == AGREEMENT_SPAN


@pytest.mark.parametrize("garbled", [None, 2, "1"])
def test_self_test_rule_refuses_a_decision_that_is_not_a_bit(garbled):
    with pytest.raises(ValueError):
        self_test(lambda chop, test, code, swap: garbled)


# FILTER FROM THE NETLIST
