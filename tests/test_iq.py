import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import iq  # noqa: E402
from spice import BenchError  # noqa: E402


def pins(frequency, lag_deg, stop, step=0.5e-12, vdd=0.7, duty_shift_deg=0.0, drift_deg_per_ns=0.0):
    """Differential I and Q sine pairs, Q lagging I by lag_deg.

    duty_shift_deg offsets Q's differential signal so that its rising crossings come late and its
    falling crossings early by that phase; drift_deg_per_ns moves the lag along the run.
    """
    time = np.arange(0.0, stop, step)
    angle = 2 * np.pi * frequency * time
    lag = np.radians(lag_deg + drift_deg_per_ns * time * 1e9)
    offset = np.sin(np.radians(duty_shift_deg))
    quadrature = np.sin(angle - lag) - offset
    return time, {
        "ip": vdd / 2 * (1 + np.sin(angle)),
        "in": vdd / 2 * (1 - np.sin(angle)),
        "qp": vdd / 2 * (1 + quadrature / 2),
        "qn": vdd / 2 * (1 - quadrature / 2),
    }


# PHASE

def test_settled_phase_reads_a_known_lag_and_frequency():
    time, wave = pins(4e9, 90.0, 3e-9)
    result = iq.settled_phase(time, wave, (0.5e-9, 2.9e-9))
    assert result["frequency"] == pytest.approx(4e9, rel=1e-4)
    assert result["phase"] == pytest.approx(90.0, abs=0.05)
    assert abs(result["drift"]) < 0.05


def test_settled_phase_tells_a_small_lag_from_its_double():
    time, wave = pins(3.5e9, 44.0, 3e-9)
    assert iq.settled_phase(time, wave, (0.5e-9, 2.9e-9))["phase"] == pytest.approx(44.0, abs=0.05)


def test_settled_phase_is_negative_for_a_swapped_pair():
    time, wave = pins(4.5e9, 90.0, 3e-9)
    wave["ip"], wave["qp"] = wave["qp"], wave["ip"]
    wave["in"], wave["qn"] = wave["qn"], wave["in"]
    assert iq.settled_phase(time, wave, (0.5e-9, 2.9e-9))["phase"] == pytest.approx(-90.0, abs=0.05)


def test_rising_and_falling_crossings_see_a_duty_error_with_opposite_signs():
    time, wave = pins(4e9, 90.0, 3e-9, duty_shift_deg=1.0)
    rise = iq.settled_phase(time, wave, (0.5e-9, 2.9e-9), "rise")["phase"]
    fall = iq.settled_phase(time, wave, (0.5e-9, 2.9e-9), "fall")["phase"]
    assert rise == pytest.approx(91.0, abs=0.05)
    assert fall == pytest.approx(89.0, abs=0.05)


def test_drift_shows_a_phase_that_is_still_moving():
    time, wave = pins(4e9, 90.0, 3e-9, drift_deg_per_ns=1.0)
    drift = iq.settled_phase(time, wave, (0.5e-9, 2.9e-9))["drift"]
    assert drift == pytest.approx(1.25, abs=0.2)


def test_phase_fails_on_missing_or_garbled_waveforms():
    time, wave = pins(4e9, 90.0, 3e-9)
    short = dict(wave)
    del short["qn"]
    with pytest.raises(BenchError):
        iq.settled_phase(time, short, (0.5e-9, 2.9e-9))
    broken = dict(wave)
    broken["ip"] = wave["ip"].copy()
    broken["ip"][100] = np.nan
    with pytest.raises(BenchError):
        iq.settled_phase(time, broken, (0.0, 2.9e-9))
    stopped = dict(wave)
    stopped["ip"] = np.full_like(time, 0.35)
    stopped["in"] = np.full_like(time, 0.35)
    with pytest.raises(BenchError):
        iq.settled_phase(time, stopped, (0.5e-9, 2.9e-9))
    with pytest.raises(BenchError):
        iq.settled_phase(time, wave, (3.5e-9, 4.0e-9))


def test_window_frequency_needs_three_edges():
    time, wave = pins(1.2e9, 90.0, 3e-9)
    assert iq.window_frequency(time, wave, (0.1e-9, 2.9e-9)) == pytest.approx(1.2e9, rel=1e-4)
    with pytest.raises(BenchError):
        iq.window_frequency(time, wave, (0.1e-9, 2.0e-9))


# STATISTICS

def test_statistic_of_known_samples():
    result = iq.mismatch_statistic([89.0, 91.0, 90.0, 92.0])
    sigma = np.std([-1.0, 1.0, 0.0, 2.0], ddof=1)
    assert result["mean"] == pytest.approx(0.5)
    assert result["sigma"] == pytest.approx(sigma)
    assert result["figure"] == pytest.approx(0.5 + 3 * sigma)


def test_statistic_takes_the_magnitude_of_a_negative_mean():
    result = iq.mismatch_statistic([88.0, 88.5, 87.5])
    assert result["mean"] == pytest.approx(-2.0)
    assert result["figure"] == pytest.approx(2.0 + 3 * 0.5)


def test_statistic_fails_on_too_few_or_garbled_samples():
    for values in ([], [90.0], [90.0, np.nan], [[90.0, 91.0], [90.0, 89.0]]):
        with pytest.raises(BenchError):
            iq.mismatch_statistic(values)


def test_worst_picks_the_largest_in_either_order():
    assert iq.worst({"3p5_rise": 1.2, "4p5_fall": 1.9}) == ("4p5_fall", 1.9)
    assert iq.worst({"4p5_fall": 1.9, "3p5_rise": 1.2}) == ("4p5_fall", 1.9)
    with pytest.raises(BenchError):
        iq.worst({})
    with pytest.raises(BenchError):
        iq.worst({"3p5_rise": 1.2, "4p0_rise": float("nan")})


# FREQUENCY PLAN

def test_band_for_picks_the_band_nearest_the_target():
    bands = [15, 10, 5, 0]
    periods = [200e-12 + 20e-12 * (15 - band) for band in bands]
    frequencies = [1 / period for period in periods]
    assert iq.band_for(1 / 280e-12, bands, frequencies) == 11
    assert iq.band_for(1 / 281e-12, bands[::-1], frequencies[::-1]) == 11
    assert iq.band_for(1e12, bands, frequencies) == 15
    with pytest.raises(BenchError):
        iq.band_for(4e9, [5], [4e9])


def test_vtune_for_inverts_a_quadratic_curve():
    vtunes = [0.2, 0.35, 0.5]
    curve = lambda v: 3e9 + 4e9 * v - 2e9 * v * v  # noqa: E731
    target = curve(0.3)
    assert iq.vtune_for(target, vtunes, [curve(v) for v in vtunes]) == pytest.approx(0.3, abs=1e-3)


def test_vtune_for_refuses_a_target_outside_the_points():
    with pytest.raises(BenchError):
        iq.vtune_for(5e9, [0.2, 0.35, 0.5], [3.6e9, 4.0e9, 4.3e9])
    with pytest.raises(BenchError):
        iq.vtune_for(4e9, [0.2, 0.35, 0.5], [4.3e9, 4.0e9, 3.6e9])


# SCHEDULE AND DECK

def test_segments_and_windows_follow_each_other():
    segments, end = iq.stepped_segments([(7, 0.38), (9, 0.36)], [1.5e-9, 1.0e-9], [1.2e-9, 1.2e-9])
    assert segments == [(0.0, 7, 0.38), (2.7e-9, 9, 0.36)]
    assert end == pytest.approx(4.9e-9)
    spans = iq.windows_after(segments, [1.5e-9, 1.0e-9], [1.2e-9, 1.2e-9])
    assert spans[0] == pytest.approx((1.5e-9, 2.7e-9))
    assert spans[1] == pytest.approx((3.7e-9, 4.9e-9))


def test_stepped_controls_switch_band_bits_and_vtune():
    text = iq.stepped_controls(0.7, [(0.0, 7, 0.38), (2.7e-9, 9, 0.36)])
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert "0 0.38 2.7e-09 0.38 2.72e-09 0.36" in lines["Vtune"]
    assert "0 0.7 2.7e-09 0.7 2.72e-09 0.7" in lines["Vband0"]
    assert "0 0.7 2.7e-09 0.7 2.72e-09 0)" in lines["Vband1"]
    assert "0 0 2.7e-09 0 2.72e-09 0.7" in lines["Vband3"]
    assert lines["Ven"].endswith("0.7")


def bare_run(tmp_path, header_text="* header\n"):
    """A run whose header holds header_text and whose netlist holds no cells."""
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return {"header": header, "netlist": netlist, "vdd": 0.7}


def test_deck_puts_its_seed_before_the_header(tmp_path):
    run = bare_run(tmp_path, ".option seed=1\n")
    header = run["header"]
    text = iq.sample_deck(run, "sample", "Vtune vtune 0 0.35", 1e-9, "w.dat", iq.ring_start(0.7), 17, True)
    lines = text.splitlines()
    assert lines[1] == ".option seed=17"
    assert lines.index(".option seed=17") < next(k for k, line in enumerate(lines) if str(header) in line)
    assert ".param mismatch=1" in lines
    start = " ".join(line for line in lines if line.startswith(".ic"))
    assert "v(xsample.a0n)=0.7" in start and "v(xsample.b0p)=0.35" in start
    nominal = iq.sample_deck(run, "sample", "Vtune vtune 0 0.35", 1e-9, "w.dat", iq.ring_start(0.7))
    assert ".param mismatch=0" in nominal and "seed=" not in nominal


def test_offsets_stay_only_in_the_chosen_cells():
    text = "\n".join([
        ".subckt outbuf a b vdd vss",
        "Nfirst b a vss vss nmos_lvt l=21n nfin=50 delvtrand={dvt(50)}",
        ".ends outbuf",
        ".subckt qvco_stage a b vdd vss",
        "Ncore b a vss vss nmos_lvt l=21n nfin=96 delvtrand={dvt(96)}",
        ".ends qvco_stage",
    ])
    ring = iq.offsets_only_in(text, iq.PARTS["ring"])
    assert "delvtrand={0*dvt(50)}" in ring and "delvtrand={dvt(96)}" in ring
    buffer = iq.offsets_only_in(text, iq.PARTS["buffer"])
    assert "delvtrand={dvt(50)}" in buffer and "delvtrand={0*dvt(96)}" in buffer


# SEEDS IN NGSPICE

def offsets_drawn(folder, seed):
    """Three dvt() draws through resistors, from a deck that carries the signoff header's own seed after ours."""
    folder.mkdir(exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".option seed=1\n")
    deck = folder / "draws.sp"
    deck.write_text("\n".join([
        "draws",
        f".option seed={seed}",
        f".include {iq.spice.SPICE / 'globals.sp'}",
        f".include {header}",
        ".param mismatch=1",
        ".subckt leg top",
        "R1 top 0 {1k*(1+dvt(1))}",
        ".ends leg",
        "Va a 0 1",
        "Vb b 0 1",
        "Vc c 0 1",
        "Xa a leg",
        "Xb b leg",
        "Xc c leg",
        ".control",
        "op",
        "print i(va) i(vb) i(vc)",
        ".endc",
        ".end",
    ]) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    values = re.findall(r"^i\(v[abc]\)\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert len(values) == 3, result.stdout + result.stderr
    return [float(value) for value in values]


def test_a_deck_seed_repeats_its_draws_and_another_seed_changes_them(tmp_path):
    first = offsets_drawn(tmp_path / "first", 7)
    again = offsets_drawn(tmp_path / "again", 7)
    other = offsets_drawn(tmp_path / "other", 8)
    header_only = offsets_drawn(tmp_path / "header", 1)
    assert first == again
    assert len(set(first)) == 3
    assert all(abs(a - b) > 1e-9 for a, b in zip(first, other))
    assert first != header_only


def test_one_part_swaps_in_netlists_with_the_other_offsets_removed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        ".subckt outbuf a b vdd vss",
        "Nfirst b a vss vss nmos_lvt l=21n nfin=50 delvtrand={dvt(50)}",
        ".ends outbuf",
        ".subckt div16 a b c vdd vss",
        "Np1a b a vdd vdd pmos_lvt l=21n nfin=2 delvtrand={dvt(2)}",
        ".ends div16",
    ]) + "\n")
    run = {"header": header, "netlist": netlist, "vdd": 0.7}
    text = iq.sample_deck(run, "sample", "Vtune vtune 0 0.35", 1e-9, "w.dat", iq.ring_start(0.7), 3, True)
    swapped = iq.one_part(run, text, "ring", tmp_path)
    assert f".include {netlist}\n" not in swapped
    assert "{0*dvt(50)}" in (tmp_path / "cells_ring.spice").read_text()
    assert "{0*dvt(16)}" in swapped
    assert "{dvt(1400)}" in (tmp_path / "qvco_ring.sp").read_text()
    with pytest.raises(BenchError):
        iq.one_part(run, text.replace(f".include {netlist}\n", ""), "ring", tmp_path)


# STEPS

def test_run_ends_lie_on_both_steps_of_the_ladder():
    stop = iq.stop_time(7.1e-9, iq.GRID)
    assert stop == pytest.approx(7.152e-9)
    for step in iq.LADDER.steps:
        assert stop / step == pytest.approx(round(stop / step), abs=1e-6)
    assert iq.stop_time(7.1e-9) == pytest.approx(7.15e-9)


def test_deck_runs_at_the_step_it_is_given(tmp_path):
    run = bare_run(tmp_path)
    coarse = iq.sample_deck(run, "sample", "Vtune vtune 0 0.35", 1e-9, "w.dat", iq.ring_start(0.7), step=3e-12)
    assert ".tran 3e-12 1e-09 0 3e-12" in coarse.splitlines()
    fine = iq.sample_deck(run, "sample", "Vtune vtune 0 0.35", 1e-9, "w.dat", iq.ring_start(0.7))
    assert ".tran 2e-12 1e-09 0 2e-12" in fine.splitlines()


def test_a_stalled_sample_runs_again_at_the_finer_step(tmp_path, monkeypatch):
    run = bare_run(tmp_path)
    steps = []

    def fake_run_deck(name, text, folder):
        tran = next(line for line in text.splitlines() if line.startswith(".tran"))
        step = float(tran.split()[1])
        steps.append(step)
        log = folder / f"{name}.log"
        if step > 2.5e-12:
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 3.4e-10\n")
            raise BenchError("ngspice exited 1")
        log.write_text("done\n")
        time, wave = pins(4e9, 90.0, 1.2e-9, step=step)
        columns = [np.column_stack([time, wave[pin]]) for pin in iq.PINS]
        np.savetxt(folder / f"{name}.dat", np.hstack(columns))
        return ""

    monkeypatch.setattr(iq.spice, "run_deck", fake_run_deck)
    monkeypatch.setattr(iq, "LADDER", iq.spice.StepLadder((3e-12, 2e-12)))
    time, wave = iq.run_sample(run, "sample", tmp_path, "Vtune vtune 0 0.35", 1.2e-9 - 2e-12, iq.ring_start(0.7))
    assert steps == [3e-12, 2e-12]
    assert (tmp_path / "sample.stalled.log").is_file()
    assert np.diff(time)[0] == pytest.approx(2e-12)
    assert set(wave) == set(iq.PINS)
    iq.run_sample(run, "again", tmp_path, "Vtune vtune 0 0.35", 1.2e-9 - 2e-12, iq.ring_start(0.7))
    assert steps == [3e-12, 2e-12, 2e-12]


def test_settling_takes_the_largest_difference_from_the_long_run_in_either_order():
    reference = {(3.5e9, "rise"): {"phase": 90.0}, (3.5e9, "fall"): {"phase": 90.5}}
    sample = {(3.5e9, "rise"): {"phase": 90.1}, (3.5e9, "fall"): {"phase": 90.2}}
    assert iq.settling_from(reference, sample) == pytest.approx(0.3)
    assert iq.settling_from(sample, reference) == pytest.approx(0.3)
    with pytest.raises(BenchError):
        iq.settling_from(reference, {(3.5e9, "rise"): {"phase": 90.1}})
    with pytest.raises(BenchError):
        iq.settling_from({}, {})


# START STATES

def rawfile(names, rows):
    """An ASCII rawfile as ngspice writes it, with names and one row of values a point."""
    lines = ["Title: state", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, row in enumerate(rows):
        lines.append(f" {k}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


STATE_NAMES = (["time", "v(vtune)", "i(vosc)", "v(n.xsample.xbias.ntune#di)", "v(xsample.xqvco.rail_pa)"]
               + [f"v(xsample.{node})" for node in iq.RING_NODES + iq.PINS])


def state_rows(stop=4.05e-9):
    inner = [0.1 * (k + 1) for k in range(len(iq.RING_NODES + iq.PINS))]
    first = [stop - 3e-12, 0.3, -5e-3, 0.11, 0.6] + [0.0] * len(inner)
    last = [stop, 0.31, -6e-3, 0.12, 0.61] + inner
    return [first, last]


def test_state_holds_the_inner_nodes_at_the_last_point(tmp_path):
    path = tmp_path / "state.raw"
    path.write_text(rawfile(STATE_NAMES, state_rows()))
    state = iq.read_state(path, 4.05e-9)
    assert state["xqvco.rail_pa"] == pytest.approx(0.61)
    assert state["a0p"] == pytest.approx(0.1)
    assert state["qn"] == pytest.approx(0.1 * len(iq.RING_NODES + iq.PINS))
    assert "vtune" not in state and not any("#" in node or "vosc" in node for node in state)
    assert len(state) == 1 + len(iq.RING_NODES + iq.PINS)


def test_state_fails_on_a_missing_garbled_or_short_rawfile(tmp_path):
    path = tmp_path / "state.raw"
    with pytest.raises(BenchError):
        iq.read_state(path, 4.05e-9)
    text = rawfile(STATE_NAMES, state_rows())
    path.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(BenchError):
        iq.read_state(path, 4.05e-9)
    path.write_text(text.replace("\t6.100000000000000e-01", "\tgarbled"))
    with pytest.raises(BenchError):
        iq.read_state(path, 4.05e-9)
    path.write_text(text)
    with pytest.raises(BenchError):
        iq.read_state(path, 8.1e-9)
    keep = [k for k, name in enumerate(STATE_NAMES) if name != "v(xsample.b2n)"]
    path.write_text(rawfile([STATE_NAMES[k] for k in keep], [[row[k] for k in keep] for row in state_rows()]))
    with pytest.raises(BenchError):
        iq.read_state(path, 4.05e-9)
    rows = state_rows()
    rows[-1][-1] = float("nan")
    path.write_text(rawfile(STATE_NAMES, rows))
    with pytest.raises(BenchError):
        iq.read_state(path, 4.05e-9)


def test_state_deck_writes_the_rawfile_from_its_begin(tmp_path):
    run = bare_run(tmp_path)
    text = iq.sample_deck(run, "state", "Vtune vtune 0 0.35", 4.05e-9, "w.dat", iq.ring_start(0.7), step=3e-12,
                          begin=2.8e-9, state="state.raw")
    lines = text.splitlines()
    assert ".tran 3e-12 4.05e-09 2.8e-09 3e-12" in lines
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[1] == "run" and "set filetype=ascii" in control and control[-1] == "write state.raw"
    plain = iq.sample_deck(run, "seed", "Vtune vtune 0 0.35", 1.5e-9, "w.dat", iq.ring_start(0.7), step=3e-12)
    assert iq.spice.transient(3e-12, 1.5e-9, "w.dat", " ".join(f"v(xsample.{pin})" for pin in iq.PINS)) in plain
    assert not any(line.startswith("write") for line in plain.splitlines())


def test_a_full_state_starts_every_inner_node(tmp_path):
    run = bare_run(tmp_path)
    state = {node: 0.01 * k for k, node in enumerate(iq.RING_NODES + ("xqvco.rail_pa", "xout_i.mid_n"))}
    text = iq.sample_deck(run, "seed", "Vtune vtune 0 0.35", 1.5e-9, "w.dat", state, 4, True, 3e-12)
    lines = [line for line in text.splitlines() if line.startswith(".ic")]
    assert all(len(line.split()) <= 1 + iq.IC_PER_LINE for line in lines)
    conditions = " ".join(lines).split()
    assert "v(xsample.xqvco.rail_pa)=0.12" in conditions and "v(xsample.a0n)=0.01" in conditions
    assert "v(xsample.xdiv16.div16)=0.7" in conditions
    assert len([word for word in conditions if word != ".ic"]) == len(state) + len(iq.vco.DIVIDER_STATE)


def test_the_points_of_a_seed_share_their_offsets(tmp_path):
    run = bare_run(tmp_path)
    state = {node: 0.35 for node in iq.RING_NODES}
    low = iq.sample_deck(run, "seed", iq.stepped_controls(0.7, [(0.0, 8, 0.34)]), 1.5e-9, "w.dat", state, 9, True)
    high = iq.sample_deck(run, "seed", iq.stepped_controls(0.7, [(0.0, 11, 0.31)]), 1.5e-9, "w.dat",
                          {node: 0.3 for node in state}, 9, True)
    differ = [(a, b) for a, b in zip(low.splitlines(), high.splitlines()) if a != b]
    assert len(low.splitlines()) == len(high.splitlines())
    assert differ and all(a.split()[0] in ("Vtune", "Vband0", "Vband1", "Vband2", "Vband3", ".ic") for a, _ in differ)


def fake_deck(lag_deg, stop_of, steps=None, stall_above=None, drift_deg_per_ns=0.0):
    """A run_deck that writes I and Q pins with Q lagging by lag_deg, and a rawfile when the deck asks for one.

    Decks whose names do not end in _long drift by drift_deg_per_ns.
    """
    def run_deck(name, text, folder):
        tran = next(line for line in text.splitlines() if line.startswith(".tran"))
        step, stop, begin = float(tran.split()[1]), float(tran.split()[2]), float(tran.split()[3])
        if steps is not None:
            steps.append((name, step))
        log = folder / f"{name}.log"
        if stall_above is not None and step > stall_above:
            log.write_text("doAnalyses: TRAN:  Timestep too small; time = 3.4e-10\n")
            raise BenchError("ngspice exited 1")
        log.write_text("done\n")
        drift = 0.0 if name.endswith("_long") else drift_deg_per_ns
        time, wave = pins(4.5e9, lag_deg, stop + step / 2, step=step, drift_deg_per_ns=drift)
        keep = time >= begin
        columns = [np.column_stack([time[keep], wave[pin][keep]]) for pin in iq.PINS]
        np.savetxt(folder / f"{name}.dat", np.hstack(columns))
        if any(line.startswith("write ") for line in text.splitlines()):
            (folder / f"{name}.raw").write_text(rawfile(STATE_NAMES, state_rows(time[-1])))
        stop_of[name] = stop
        return ""
    return run_deck


def test_point_state_reads_the_nominal_phase_and_the_end_state(tmp_path, monkeypatch):
    stops = {}
    monkeypatch.setattr(iq.spice, "run_deck", fake_deck(91.0, stops))
    run = bare_run(tmp_path)
    ladder = iq.spice.StepLadder((3e-12, 2e-12))
    point = {"target": 4.5e9, "band": 11, "vtune": 0.31}
    entry = iq.point_state(run, point, tmp_path, ladder)
    assert entry["phases"]["rise"]["phase"] == pytest.approx(91.0, abs=0.05)
    assert entry["phases"]["rise"]["frequency"] == pytest.approx(4.5e9, rel=1e-4)
    assert entry["state"]["a0p"] == pytest.approx(0.1)
    assert entry["step"] == 3e-12
    assert stops["state_4p5"] == pytest.approx(iq.stop_time(iq.STATE_SETTLE, iq.GRID))


def test_measure_point_reads_its_window_after_the_settle(tmp_path, monkeypatch):
    stops = {}
    monkeypatch.setattr(iq.spice, "run_deck", fake_deck(-88.0, stops))
    run = bare_run(tmp_path)
    ladder = iq.spice.StepLadder((3e-12, 2e-12))
    point = {"target": 4.5e9, "band": 11, "vtune": 0.31}
    result, step, wait = iq.measure_point(run, 5, point, {"a0p": 0.0}, tmp_path, 0.3e-9, ladder, retry=1e-9)
    assert set(result) == {(4.5e9, "rise"), (4.5e9, "fall")}
    assert result[(4.5e9, "fall")]["phase"] == pytest.approx(-88.0, abs=0.05)
    assert step == 3e-12 and wait == 0.3e-9
    assert stops["seed5_4p5"] == pytest.approx(iq.stop_time(0.3e-9 + iq.WINDOW, iq.GRID))
    assert "seed5_4p5_long" not in stops


def test_a_drifting_point_runs_again_with_the_longer_wait(tmp_path, monkeypatch):
    stops = {}
    monkeypatch.setattr(iq.spice, "run_deck", fake_deck(90.0, stops, drift_deg_per_ns=0.2))
    run = bare_run(tmp_path)
    ladder = iq.spice.StepLadder((3e-12, 2e-12))
    point = {"target": 4.5e9, "band": 11, "vtune": 0.31}
    result, _, wait = iq.measure_point(run, 5, point, {}, tmp_path, 0.3e-9, ladder, retry=1e-9)
    assert wait == 1e-9
    assert stops["seed5_4p5_long"] == pytest.approx(iq.stop_time(1e-9 + iq.WINDOW, iq.GRID))
    assert abs(result[(4.5e9, "rise")]["drift"]) < 0.05
    assert result[(4.5e9, "rise")]["phase"] == pytest.approx(90.0, abs=0.05)
    kept, _, wait = iq.measure_point(run, 6, point, {}, tmp_path, 0.3e-9, ladder)
    assert wait == 0.3e-9 and kept[(4.5e9, "rise")]["drift"] == pytest.approx(0.12, abs=0.03)
    assert "seed6_4p5_long" not in stops


# THREADS

def test_jobs_run_in_fixed_threads_and_return_in_order():
    ladders = [iq.spice.StepLadder((3e-12, 2e-12)) for _ in range(2)]
    seen = []
    results = iq.run_jobs([lambda ladder, k=k: (seen.append((k, ladder)), k * k)[1] for k in range(7)], ladders)
    assert results == [k * k for k in range(7)]
    assert all(ladder is ladders[k % 2] for k, ladder in seen)


def test_a_stall_moves_only_its_own_threads_ladder(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(iq.spice, "run_deck", fake_deck(90.0, {}, steps, stall_above=2.5e-12))
    run = bare_run(tmp_path)
    ladders = [iq.spice.StepLadder((3e-12, 2e-12)) for _ in range(2)]
    ladders[1].level = 1
    point = {"target": 4.5e9, "band": 11, "vtune": 0.31}
    jobs = [lambda ladder, seed=seed: iq.measure_point(run, seed, point, {}, tmp_path, 0.3e-9, ladder)
            for seed in (1, 2, 3, 4)]
    results = iq.run_jobs(jobs, ladders)
    assert [step for _, step, _ in results] == [2e-12] * 4
    assert len(ladders[0].stalls) == 1 and not ladders[1].stalls
    assert sorted(steps) == sorted([("seed1_4p5", 3e-12), ("seed1_4p5", 2e-12), ("seed2_4p5", 2e-12),
                                    ("seed3_4p5", 2e-12), ("seed4_4p5", 2e-12)])


def test_a_failed_job_stops_its_thread_and_raises_after_both_threads_stop():
    ladders = [iq.spice.StepLadder((3e-12,)) for _ in range(2)]
    ran = []

    def job(k):
        def call(ladder):
            ran.append(k)
            if k == 1:
                raise BenchError(f"job {k}")
            return k
        return call

    with pytest.raises(BenchError, match="job 1"):
        iq.run_jobs([job(k) for k in range(6)], ladders)
    assert 1 in ran and 3 not in ran and 5 not in ran
