import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402
import starts  # noqa: E402
from spice import BenchError  # noqa: E402

FORCING_CELLS = "\n".join([
    ".subckt bias ibias ncomp vdd vss",
    ".ends bias",
    ".subckt cp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 cp_en ibias",
    "+ ncomp vcp vdd vss",
    ".ends cp",
    ".subckt lpf vcp vtune vforce force vdd vss r1=3.9k c1=30p",
    ".ends lpf",
    ".subckt ladder code0 code1 code2 code3 code4 tap0 tap1 force ncomp vref_mon vforce vdd vss",
    ".ends ladder",
]) + "\n"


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
    netlist.write_text(FORCING_CELLS)
    text = starts.reset_controls({"netlist": netlist, "vdd": 0.7})
    lines = {line.split()[0]: line for line in text.splitlines() if line and line[0] in "VX"}
    assert lines["Vcode4"].endswith(" 0.7")
    assert all(lines[f"Vcode{k}"].endswith(" 0") for k in range(4))
    assert lines["Vband3"].endswith(" 0.7")
    assert all(lines[f"Vband{k}"].endswith(" 0") for k in range(3))
    assert lines["Vtrim4"].endswith(" 0.7")
    assert all(lines[f"Vtrim{k}"].endswith(" 0") for k in (0, 1, 2, 3, 5))
    assert lines["Vforce"].endswith(" 0.7")
    assert "PWL(0 0 1e-10 0 1.2e-10 0.7)" in lines["Ven"]
    assert "Vtune" not in lines
    assert lines["Xcp"] == "Xcp up upb dn dnb trim0 trim1 trim2 trim3 trim4 trim5 cp_en ibias ncomp vcp vdd_osc 0 cp"
    assert lines["Xlpf"] == "Xlpf vcp vtune vforce force vdd_osc 0 lpf"


def test_reset_controls_fail_without_the_pump(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias ibias ncomp vdd vss\n.ends bias\n")
    with pytest.raises(BenchError):
        starts.reset_controls({"netlist": netlist, "vdd": 0.7})


# RING DECK

def ring_run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FORCING_CELLS)
    return {"name": "tt", "header": tmp_path / "header.spice", "netlist": netlist, "vdd": 0.7}


def elements(text):
    return [line.split() for line in text.splitlines() if line.strip() and line.strip()[0] not in "*.+"]


def test_the_ring_deck_holds_the_ring_with_buffer_stand_ins_on_stage_0_alone(tmp_path):
    run = ring_run(tmp_path)
    ring = ["ring_sample", "vco_bias", "qvco"]
    forcing = ["bias", "cp", "lpf", "ladder"]
    for controls, blocks in ((starts.held_controls(0.7, 9, 0.38), ring), (starts.reset_controls(run), ring + forcing)):
        text = starts.ring_deck(run, "ring", controls, 1.3e-9, "ring.dat", starts.random_start(1, 0.7))
        cells = [words[-1].lower() for words in elements(text) if words[0][0] in "Xx"]
        assert sorted(cells) == sorted(blocks)
        for absent in ("outbuf", "div16", "mon_chop", "iq_xor", "mon_comparator", "monitor", "lane_load"):
            assert absent not in cells
            assert not re.search(rf"\b{absent}\b", text, re.IGNORECASE)
        includes = [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]
        assert [Path(name).name for name in includes[2:]] == ["cells.spice", "qvco.sp"]

        body = text[text.index(".subckt ring_sample"):text.index(".ends ring_sample")]
        capacitors = {words[1]: words[3] for words in elements(body) if words[0][0] in "Cc"}
        dummies = {words[3] for words in elements((starts.spice.SPICE / "qvco.sp").read_text())
                   if words[0].lower().startswith("cdummy")}
        assert len(dummies) == 1
        stand_ins = {node for node, value in capacitors.items() if value in dummies}
        assert stand_ins == {"a0p", "a0n", "b0p", "b0n"}
        assert len([words for words in elements(body) if words[0][0] in "Cc"]) == 7
        assert capacitors["vtune"] == "{2f*cap_scale*wire_scale}"
        assert capacitors["nbias"] == capacitors["pbias"] == "{1f*cap_scale*wire_scale}"


def test_the_ring_deck_starts_every_ring_node_and_probes_stage_0(tmp_path):
    start = starts.random_start(2, 0.7)
    text = starts.ring_deck(ring_run(tmp_path), "ring", starts.held_controls(0.7, 9, 0.38), 1.3e-9, "ring.dat", start)
    condition = next(line for line in text.splitlines() if line.startswith(".ic"))
    values = dict(re.findall(r"v\(xsample\.(\w+)\)=(\S+)", condition))
    assert set(values) == set(starts.RING_NODES)
    assert all(abs(float(values[node]) - start[node]) < 1e-3 for node in start)
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata")).split()
    assert wrdata[2:] == ["v(xsample.a0p)", "v(xsample.a0n)", "v(xsample.b0p)", "v(xsample.b0n)"]
    assert ".tran 5e-12 1.3e-09 0 5e-12" in text
    finer = starts.ring_deck(ring_run(tmp_path), "ring", "", 1.3e-9, "ring.dat", start, step=3e-12)
    assert ".tran 3e-12 1.3e-09 0 3e-12" in finer


def test_stop_times_fall_on_whole_steps_past_the_end():
    for step in starts.STEPS:
        assert starts.stop_time(1.0e-9) / step == pytest.approx(round(starts.stop_time(1.0e-9) / step))
    assert starts.stop_time(1.0e-9) == pytest.approx(1.05e-9, rel=1e-9)
    assert starts.stop_time(1.01e-9) == pytest.approx(1.08e-9, rel=1e-9)


def fake_ngspice(lag_deg, frequency=4e9, stop_share=1.0):
    """A stand-in for run_deck that writes ring waveforms with ring B lagging ring A by lag_deg."""
    def run_deck(name, text, folder):
        stop = float(re.search(r"^\.tran \S+ (\S+)", text, re.MULTILINE).group(1))
        wrdata = next(line for line in text.splitlines() if line.startswith("wrdata"))
        nodes = re.findall(r"v\(xsample\.(\w+)\)", wrdata)
        time = np.arange(0.0, stop * stop_share, 0.5e-12)
        angle = 2 * np.pi * frequency * time
        lag = np.radians(lag_deg)
        signals = {
            "a0p": 0.35 * (1 + np.sin(angle)), "a0n": 0.35 * (1 - np.sin(angle)),
            "b0p": 0.35 * (1 + np.sin(angle - lag)), "b0n": 0.35 * (1 - np.sin(angle - lag)),
        }
        columns = [column for node in nodes for column in (time, signals[node])]
        np.savetxt(Path(folder) / wrdata.split()[1], np.column_stack(columns))
        return ""
    return run_deck


def test_ring_runs_read_ring_a_as_i_and_ring_b_as_q(tmp_path, monkeypatch):
    run = ring_run(tmp_path)
    controls = starts.held_controls(0.7, 9, 0.38)
    for lag, verdict in ((90.0, "lead"), (-90.0, "lag")):
        monkeypatch.setattr(spice, "run_deck", fake_ngspice(lag))
        time, wave = starts.run_ring(run, "ring", tmp_path / "runs", controls, 1.5e-9, starts.random_start(1, 0.7),
                                     spice.StepLadder(starts.STEPS))
        lags = starts.tail_lags(time, wave, 2)
        assert np.allclose(lags, lag, atol=0.05)
        assert starts.judge(lags) == verdict


def test_ring_runs_fail_when_stopped_early_or_without_waveforms(tmp_path, monkeypatch):
    run = ring_run(tmp_path)
    controls = starts.held_controls(0.7, 9, 0.38)
    monkeypatch.setattr(spice, "run_deck", fake_ngspice(90.0, stop_share=0.8))
    with pytest.raises(BenchError):
        starts.run_ring(run, "short", tmp_path / "runs", controls, 1.5e-9, starts.random_start(1, 0.7),
                        spice.StepLadder(starts.STEPS))
    monkeypatch.setattr(spice, "run_deck", lambda name, text, folder: "")
    with pytest.raises(BenchError):
        starts.run_ring(run, "silent", tmp_path / "runs", controls, 1.5e-9, starts.random_start(1, 0.7),
                        spice.StepLadder(starts.STEPS))


# OPERATING POINT GUESS

OPERATING_POINT = """vtune = 3.4966821033e-01
xsample.pbias = 5.4006231880e-01
xsample.a0p = 3.5000000000e-01
vco_en = 0.0000000000e+00
vdd_osc = 7.0000000000e-01
n.xsample.xbias.nntune#di = 1.0000000000e-02
vosc#branch = -5.0000000000e-03
xladder.tap_mid = -1.5e-3
"""


def test_the_guess_keeps_free_nodes_and_drops_seeded_driven_and_internal_ones(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(OPERATING_POINT)
    guess = starts.read_guess(path, "Ven vco_en 0 PWL(0 0 1e-10 0 1.2e-10 0.7)\nVband0 band0 0 0")
    assert guess == {"vtune": 0.34966821033, "xsample.pbias": 0.5400623188, "vdd_osc": 0.7, "xladder.tap_mid": -1.5e-3}


def test_the_guess_fails_on_a_missing_garbled_or_incomplete_file(tmp_path):
    path = tmp_path / "op.txt"
    with pytest.raises(BenchError):
        starts.read_guess(path, "")
    path.write_text(OPERATING_POINT + "xcp.dump = nan\n")
    with pytest.raises(BenchError):
        starts.read_guess(path, "")
    path.write_text(OPERATING_POINT.replace("vtune =", "vtune_other ="))
    with pytest.raises(BenchError):
        starts.read_guess(path, "")


def test_the_guess_goes_in_as_a_nodeset_beside_the_seeded_start(tmp_path):
    guess = {f"xladder.node{k}": 0.01 * k for k in range(20)}
    guess["vtune"] = 0.35
    text = starts.ring_deck(ring_run(tmp_path), "ring", "", 1.3e-9, "ring.dat", starts.random_start(1, 0.7), guess)
    joined = re.sub(r"\n\+", " ", text)
    nodeset = next(line for line in joined.splitlines() if line.startswith(".nodeset"))
    values = dict(re.findall(r"v\(([\w.]+)\)=(\S+)", nodeset))
    assert {node: float(value) for node, value in values.items()} == pytest.approx(guess)
    assert ".ic " in text
    plain = starts.ring_deck(ring_run(tmp_path), "ring", "", 1.3e-9, "ring.dat", starts.random_start(1, 0.7))
    assert ".nodeset" not in plain


def test_a_guess_on_held_controls_drops_the_driven_vtune_and_keeps_the_bias(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(OPERATING_POINT)
    controls = starts.held_controls(0.7, 9, 0.38)
    guess = starts.read_guess(path, controls)
    assert "vtune" not in guess and guess["xsample.pbias"] == pytest.approx(0.5400623188)
    path.write_text(OPERATING_POINT.replace("xsample.pbias =", "xsample.other ="))
    with pytest.raises(BenchError):
        starts.read_guess(path, controls)


# SOLVER

def test_the_ring_deck_solves_with_the_bench_solver(tmp_path):
    text = starts.ring_deck(ring_run(tmp_path), "ring", starts.held_controls(0.7, 9, 0.38), 1.3e-9, "ring.dat",
                            starts.random_start(1, 0.7))
    assert f".options method=trap {starts.SOLVER}\n" in text


def test_solver_fails_without_one_options_line():
    assert starts.solved(".options method=trap\n.tran 5e-12 1e-9\n") == f".options method=trap {starts.SOLVER}\n.tran 5e-12 1e-9\n"
    with pytest.raises(BenchError):
        starts.solved(".tran 5e-12 1e-9\n")
    with pytest.raises(BenchError):
        starts.solved(".options method=trap\n.options method=trap\n")


# FREQUENCY PLAN

def test_a_band_moves_one_step_toward_a_target_outside_its_points():
    assert starts.moved_band(3.5e9, 8, [3.6e9, 4.0e9, 4.4e9]) == 7
    assert starts.moved_band(4.5e9, 8, [3.6e9, 4.0e9, 4.4e9]) == 9
    assert starts.moved_band(4.0e9, 8, [3.6e9, 4.0e9, 4.4e9]) == 8
    assert starts.moved_band(3.5e9, 0, [3.6e9, 4.0e9, 4.4e9]) == 0
    assert starts.moved_band(4.5e9, 15, [3.6e9, 4.0e9, 4.4e9]) == 15


def plan_frequency(band, vtune, shift=0.0):
    """A made-up oscillator, 0.25 GHz a band and 2 GHz/V; shift lifts bands 6 and over."""
    return 3.0e9 + 0.25e9 * band + 2.0e9 * (vtune - 0.35) + (shift if band >= 6 else 0.0)


def fake_plan_runs(monkeypatch, shift=0.0):
    """sample_frequencies on the made-up oscillator; the curves see bands 6 and over shifted, the search does not."""
    runs = []

    def sample_frequencies(run, name, folder, points, settles, windows, ladder):
        runs.append((name, [band for band, _ in points], ladder))
        return [plan_frequency(band, vtune, 0.0 if name == "search" else shift) for band, vtune in points]

    monkeypatch.setattr(starts, "sample_frequencies", sample_frequencies)
    return runs


def test_plan_reruns_only_the_targets_whose_band_moved(monkeypatch, tmp_path):
    # 4.5 GHz lands in band 6 by the search, below band 6's points once it is shifted, and in band 5
    runs = fake_plan_runs(monkeypatch, shift=0.35e9)
    ladder = spice.StepLadder((3e-12, 2e-12))
    plan = starts.frequency_plan({"vdd": 0.7}, tmp_path, ladder)
    assert [(name, bands) for name, bands, _ in runs] == [
        ("search", list(starts.iq.SEARCH_BANDS)),
        ("curves", [2, 2, 2, 4, 4, 4, 6, 6, 6]),
        ("curves_moved", [5, 5, 5]),
    ]
    assert [point["band"] for point in plan] == [2, 4, 5]
    for point in plan:
        assert plan_frequency(point["band"], point["vtune"], 0.35e9) == pytest.approx(point["target"], rel=1e-3)
    assert all(each is ladder for _, _, each in runs)


def test_plan_without_a_move_runs_the_curves_once(monkeypatch, tmp_path):
    runs = fake_plan_runs(monkeypatch)
    plan = starts.frequency_plan({"vdd": 0.7}, tmp_path, spice.StepLadder((3e-12, 2e-12)))
    assert [name for name, _, _ in runs] == ["search", "curves"]
    assert [point["band"] for point in plan] == [2, 4, 6]
    assert [point["vtune"] for point in plan] == pytest.approx([0.35, 0.35, 0.35], abs=1e-3)


def test_plan_fails_on_a_target_outside_its_moved_band(monkeypatch, tmp_path):
    fake_plan_runs(monkeypatch)
    monkeypatch.setattr(starts.iq, "TARGETS", (3.5e9, 4.0e9, 20e9))
    with pytest.raises(BenchError):
        starts.frequency_plan({"vdd": 0.7}, tmp_path, spice.StepLadder((3e-12, 2e-12)))


# STEP LADDERS

def test_a_stall_in_one_set_leaves_another_set_on_its_step(tmp_path, monkeypatch):
    run = ring_run(tmp_path)
    controls = starts.held_controls(0.7, 9, 0.38)
    good = fake_ngspice(90.0)

    def stalls_at_the_first_step(name, text, folder):
        if name.startswith("stalling") and f".tran {starts.STEPS[0]:.4g} " in text:
            Path(folder).mkdir(parents=True, exist_ok=True)
            (Path(folder) / f"{name}.log").write_text("Timestep too small\n")
            raise BenchError("ngspice exited 1")
        return good(name, text, folder)

    monkeypatch.setattr(spice, "run_deck", stalls_at_the_first_step)
    first, second = spice.StepLadder(starts.STEPS), spice.StepLadder(starts.STEPS)
    starts.run_ring(run, "stalling", tmp_path / "a", controls, 1.5e-9, starts.random_start(1, 0.7), first)
    starts.run_ring(run, "steady", tmp_path / "b", controls, 1.5e-9, starts.random_start(1, 0.7), second)
    assert first.step == starts.STEPS[1] and second.step == starts.STEPS[0]
    assert first.last == starts.STEPS[1] and second.last == starts.STEPS[0]


def test_plan_run_ends_fall_on_whole_steps_of_every_plan_ladder():
    for steps in list(starts.PLAN_STEPS.values()) + [starts.PLAN_STEPS_DEFAULT]:
        assert list(steps) == sorted(steps, reverse=True)
        for step in steps:
            assert starts.PLAN_GRID / step == pytest.approx(round(starts.PLAN_GRID / step))
    assert starts.PLAN_STEPS_DEFAULT[0] == 3e-12
