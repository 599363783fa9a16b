import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import starts  # noqa: E402
from spice import BenchError  # noqa: E402


def pins(frequency, lag_deg, stop, step=0.5e-12, vdd=0.7):
    """Differential I and Q sine pairs with Q lagging I by lag_deg, from a ring that starts with no lag."""
    time = np.arange(0.0, stop, step)
    angle = 2 * np.pi * frequency * time
    lag = np.radians(lag_deg) * np.clip(time / (0.5 * stop), 0.0, 1.0)
    return time, {
        "ip": vdd / 2 * (1 + np.sin(angle)),
        "in": vdd / 2 * (1 - np.sin(angle)),
        "qp": vdd / 2 * (1 + np.sin(angle - lag)),
        "qn": vdd / 2 * (1 - np.sin(angle - lag)),
    }


# JUDGEMENT

def test_tail_lags_read_the_settled_lag():
    time, wave = pins(4e9, 90.0, 3e-9)
    lags = starts.tail_lags(time, wave, 2)
    assert lags.size == 2
    assert np.allclose(lags, 90.0, atol=0.05)


def test_a_start_with_i_leading_is_judged_lead():
    time, wave = pins(3.5e9, 90.0, 3e-9)
    assert starts.judge(starts.tail_lags(time, wave, 2)) == "lead"


def test_a_swapped_pair_is_judged_lag():
    time, wave = pins(4.5e9, 90.0, 3e-9)
    wave["ip"], wave["qp"] = wave["qp"], wave["ip"]
    wave["in"], wave["qn"] = wave["qn"], wave["in"]
    assert starts.judge(starts.tail_lags(time, wave, 2)) == "lag"


def test_a_phase_far_from_quadrature_is_not_judged():
    for lag in (45.0, 180.0, 0.0):
        time, wave = pins(4e9, lag, 3e-9)
        assert starts.judge(starts.tail_lags(time, wave, 2)) == "unsettled"


def test_a_phase_still_moving_is_not_judged():
    assert starts.judge([86.0, 89.0]) == "unsettled"
    assert starts.judge([-89.0, -90.5]) == "lag"
    assert starts.judge([91.0, 89.5]) == "lead"


def test_judgement_fails_on_missing_or_garbled_input():
    time, wave = pins(4e9, 90.0, 3e-9)
    with pytest.raises(BenchError):
        starts.judge([90.0])
    with pytest.raises(BenchError):
        starts.judge([90.0, np.nan])
    short = dict(wave)
    del short["ip"]
    with pytest.raises(BenchError):
        starts.tail_lags(time, short, 2)
    stopped = dict(wave)
    stopped["qp"] = np.full_like(time, 0.35)
    stopped["qn"] = np.full_like(time, 0.35)
    with pytest.raises(BenchError):
        starts.tail_lags(time, stopped, 2)
    with pytest.raises(BenchError):
        starts.tail_lags(time[:400], {pin: value[:400] for pin, value in wave.items()}, 2)


# COUNTS

def test_least_picks_the_smallest_count_in_either_order():
    assert starts.least({"i_leads_q_reset": 20, "i_leads_q_band0": 19}) == ("i_leads_q_band0", 19)
    assert starts.least({"i_leads_q_band0": 19, "i_leads_q_reset": 20}) == ("i_leads_q_band0", 19)


def test_least_fails_on_missing_or_impossible_counts():
    with pytest.raises(BenchError):
        starts.least({})
    with pytest.raises(BenchError):
        starts.least({"i_leads_q_4p0": None})
    with pytest.raises(BenchError):
        starts.least({"i_leads_q_4p0": 21})


# STARTS AND CONTROLS

def test_random_starts_repeat_for_a_seed_and_differ_between_seeds():
    first = starts.random_start(3, 0.7)
    assert first == starts.random_start(3, 0.7)
    assert first != starts.random_start(4, 0.7)
    assert set(first) == set(starts.RING_NODES) and len(first) == 12
    assert all(0.0 <= value <= 0.7 for value in first.values())


def test_reset_controls_force_code_16_in_band_8_and_raise_vco_en_late(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt bias ibias ncomp vdd vss",
        ".ends bias",
        ".subckt cp up upb dn dnb trim0 trim1 trim2 trim3 trim4 cp_en ibias",
        "+ ncomp vcp vdd vss",
        ".ends cp",
        ".subckt lpf vcp vtune vforce force vdd vss r1=3.9k c1=30p",
        ".ends lpf",
        ".subckt ladder code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd vss",
        ".ends ladder",
    ]) + "\n")
    text = starts.reset_controls({"netlist": netlist, "vdd": 0.7})
    lines = {line.split()[0]: line for line in text.splitlines() if line and line[0] in "VX"}
    assert lines["Vcode4"].endswith(" 0.7")
    assert all(lines[f"Vcode{k}"].endswith(" 0") for k in range(4))
    assert lines["Vband3"].endswith(" 0.7")
    assert all(lines[f"Vband{k}"].endswith(" 0") for k in range(3))
    assert lines["Vtrim0"].endswith(" 0.7") and lines["Vtrim3"].endswith(" 0.7") and lines["Vtrim1"].endswith(" 0")
    assert lines["Vforce"].endswith(" 0.7")
    assert "PWL(0 0 1e-10 0 1.2e-10 0.7)" in lines["Ven"]
    assert "Vtune" not in lines
    assert lines["Xcp"] == "Xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 cp_en ibias ncomp vcp vdd_osc 0 cp"
    assert lines["Xlpf"] == "Xlpf vcp vtune vforce force vdd_osc 0 lpf"


def test_reset_controls_fail_without_the_pump(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias ibias ncomp vdd vss\n.ends bias\n")
    with pytest.raises(BenchError):
        starts.reset_controls({"netlist": netlist, "vdd": 0.7})
