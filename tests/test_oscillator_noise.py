import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import oscillator_noise as noise  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 250e-12
F0 = 1 / PERIOD


# SYNTHETIC EDGE TRAINS

def edge_train(count, kicks, delays, holdoff_bump=0.0, drift=0.0, start=1e-9):
    """Common edges of both kinds with known delays after each kick, a slow quadratic drift
    and a bump on the edges that fall inside the hold-off."""
    edges = {}
    for kind, offset in (("rise", 0.0), ("fall", PERIOD / 2)):
        first = start + offset + PERIOD * np.arange(count)
        first = first + drift * ((first - start) / (count * PERIOD)) ** 2
        for (begin, end), delay in zip(kicks, delays):
            first = first + delay * (first > end)
            inside = (first > end) & (first <= end + 2 * PERIOD)
            first = first + holdoff_bump * inside
        second = first + PERIOD / 4
        edges[kind] = (first, second, first + PERIOD / 8)
    return edges


def kick_pulses(times):
    return [(t - 4e-12, t + 4e-12) for t in times]


KICK_TIMES = 1e-9 + PERIOD * (4.3 + 4 * np.arange(5))
DELAYS = np.array([0.3e-12, -0.5e-12, 0.1e-12, 0.0, -0.2e-12])


# EDGES

def test_shifts_are_recovered_with_their_sign():
    edges = edge_train(30, kick_pulses(KICK_TIMES), DELAYS)
    fit = noise.fit_shifts(edges, kick_pulses(KICK_TIMES), PERIOD, 0.0, noise.KICK_HOLDOFF)
    assert fit["delays"] == pytest.approx(DELAYS, abs=1e-16)
    assert fit["slope"] == pytest.approx(PERIOD, rel=1e-9)
    assert fit["residual"] < 1e-17


def test_swapped_sign_and_doubled_shifts_are_seen():
    pulses = kick_pulses(KICK_TIMES)
    swapped = noise.fit_shifts(edge_train(30, pulses, -DELAYS), pulses, PERIOD, 0.0, noise.KICK_HOLDOFF)
    doubled = noise.fit_shifts(edge_train(30, pulses, 2 * DELAYS), pulses, PERIOD, 0.0, noise.KICK_HOLDOFF)
    assert swapped["delays"] == pytest.approx(-DELAYS, abs=1e-16)
    assert doubled["delays"] == pytest.approx(2 * DELAYS, abs=1e-16)


def test_hold_off_edges_stay_out_of_the_fit():
    pulses = kick_pulses(KICK_TIMES)
    edges = edge_train(30, pulses, DELAYS, holdoff_bump=1e-12)
    fit = noise.fit_shifts(edges, pulses, PERIOD, 0.0, noise.KICK_HOLDOFF)
    assert fit["delays"] == pytest.approx(DELAYS, abs=1e-16)


def test_period_fit_follows_a_slow_drift():
    edges = edge_train(60, [], [], drift=5e-12)
    plain = noise.fit_shifts(edges, [], PERIOD, 0.0, 0.0)
    drifting = noise.fit_shifts(edges, [], PERIOD, 0.0, 0.0, drift_order=3)
    assert drifting["residual"] < 1e-17 < plain["residual"]


def test_garbled_edges_fail():
    pulses = kick_pulses(KICK_TIMES)
    edges = edge_train(30, pulses, DELAYS)
    first, second, value = edges["rise"]
    value = value.copy()
    value[7] = np.nan
    with pytest.raises(BenchError):
        noise.fit_shifts({**edges, "rise": (first, second, value)}, pulses, PERIOD, 0.0, 2.0)
    skipped = tuple(np.delete(part, 10) for part in edges["rise"])
    with pytest.raises(BenchError):
        noise.fit_shifts({**edges, "rise": skipped}, pulses, PERIOD, 0.0, 2.0)
    with pytest.raises(BenchError):
        noise.fit_shifts(edges, pulses[::-1], PERIOD, 0.0, 2.0)


def test_differences_pair_edge_for_edge():
    twin = edge_train(20, [], [])
    kicked = {kind: tuple(part + 1e-13 for part in parts) for kind, parts in twin.items()}
    difference = noise.edge_differences(kicked, twin)
    assert difference["rise"][2] == pytest.approx(np.full(20, 1e-13), abs=1e-20)
    short = {kind: tuple(part[:-1] for part in parts) for kind, parts in kicked.items()}
    with pytest.raises(BenchError):
        noise.edge_differences(short, twin)


def quadrature_wave(lag_deg=90.0, stop=3e-9, step=1e-12):
    time = np.arange(0, stop, step)
    angle = 2 * np.pi * F0 * time
    lag = np.radians(lag_deg)
    return time, {
        "a0p": 0.35 + 0.3 * np.sin(angle), "a0n": 0.35 - 0.3 * np.sin(angle),
        "b0p": 0.35 + 0.3 * np.sin(angle - lag), "b0n": 0.35 - 0.3 * np.sin(angle - lag),
    }


def test_common_edges_average_i_and_q():
    time, wave = quadrature_wave()
    edges = noise.common_edges(time, wave)
    first, second, mean = edges["rise"]
    assert second - first == pytest.approx(np.full(first.size, PERIOD / 4), abs=1e-15)
    assert mean == pytest.approx(first + PERIOD / 8, abs=1e-15)
    assert np.mod(edges["fall"][0][0] - edges["rise"][0][0], PERIOD) == pytest.approx(PERIOD / 2, abs=1e-15)


def test_common_edges_need_every_stage_zero_node():
    time, wave = quadrature_wave()
    del wave["b0n"]
    with pytest.raises(BenchError):
        noise.common_edges(time, wave)
    time, wave = quadrature_wave()
    wave["a0p"][100] = np.nan
    with pytest.raises(BenchError):
        noise.common_edges(time, wave)


def test_own_phase_counts_from_the_last_rise():
    rises = 1e-9 + PERIOD * np.arange(4)
    phase = noise.own_phase(rises, [1e-9 + 1.25 * PERIOD, 1e-9 + 2.9 * PERIOD], PERIOD)
    assert phase == pytest.approx([np.pi / 2, 0.9 * 2 * np.pi])
    with pytest.raises(BenchError):
        noise.own_phase(rises, [0.5e-9], PERIOD)
    with pytest.raises(BenchError):
        noise.own_phase(rises[:1], [1e-9 + 2.5 * PERIOD], PERIOD)


# ISF

def known_isf(theta):
    return 0.02 + 0.3 * np.cos(theta) - 0.1 * np.sin(theta) + 0.05 * np.sin(2 * theta)


def test_fourier_fit_recovers_a_known_isf_from_shuffled_samples():
    theta = (np.arange(36) + 0.5) / 36 * 2 * np.pi
    order = np.random.default_rng(3).permutation(theta.size)
    coefficients = noise.fourier_fit(theta[order] + 4 * np.pi, known_isf(theta[order]))
    grid = np.linspace(0, 2 * np.pi, 50)
    assert noise.fourier_value(coefficients, grid) == pytest.approx(known_isf(grid), abs=1e-12)
    summary = noise.isf_summary(coefficients, theta, known_isf(theta), 2.0)
    expected_rms = np.sqrt(0.02 ** 2 + (0.3 ** 2 + 0.1 ** 2 + 0.05 ** 2) / 2)
    assert summary["isf_rms"] == pytest.approx(2 * expected_rms, rel=1e-6)
    assert summary["isf_dc"] == pytest.approx(0.04, rel=1e-9)
    assert summary["isf_fit_residual"] < 1e-10


def test_fit_residual_shows_scatter():
    theta = (np.arange(36) + 0.5) / 36 * 2 * np.pi
    values = known_isf(theta) + 0.01 * np.where(np.arange(36) % 2, 1.0, -1.0)
    coefficients = noise.fourier_fit(theta, values)
    summary = noise.isf_summary(coefficients, theta, values, 1.0)
    assert 0.01 < summary["isf_fit_residual"] < 0.04


def test_fourier_fit_refuses_a_gap_and_garbage():
    theta = np.linspace(0, np.pi, 36)
    with pytest.raises(BenchError):
        noise.fourier_fit(theta, known_isf(theta))
    theta = (np.arange(36) + 0.5) / 36 * 2 * np.pi
    values = known_isf(theta)
    values[4] = np.nan
    with pytest.raises(BenchError):
        noise.fourier_fit(theta, values)
    with pytest.raises(BenchError):
        noise.fourier_fit(theta[:8], known_isf(theta[:8]))


# PHASE NOISE

def test_white_phase_noise_matches_the_stationary_formula():
    # Stationary noise: L = Gamma_rms^2 S / (8 pi^2 q_max^2 f^2) a node
    q_max, gamma, psd, nodes = 65e-15, 0.3, 2e-23, 12
    theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    h = gamma * np.sqrt(2) * np.cos(theta) / (2 * np.pi * F0 * q_max)
    isf = np.tile(h, (nodes, 1))
    offsets = np.array([1e5, 1e6])
    spectrum = noise.white_phase_noise(F0, offsets, isf, np.full_like(isf, psd))
    expected = 2 * nodes * gamma ** 2 * psd / (8 * np.pi ** 2 * q_max ** 2 * offsets ** 2)
    assert spectrum == pytest.approx(expected, rel=1e-9)
    doubled = noise.white_phase_noise(F0, offsets, isf, np.full_like(isf, 2 * psd))
    assert doubled == pytest.approx(2 * expected, rel=1e-9)


def test_white_phase_noise_weights_the_noise_where_the_isf_is():
    theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
    isf = np.where(theta < np.pi, 1.0, 0.0)[None, :]
    early = noise.white_phase_noise(F0, [1e6], isf, np.where(theta < np.pi, 1.0, 0.0)[None, :])
    late = noise.white_phase_noise(F0, [1e6], isf, np.where(theta < np.pi, 0.0, 1.0)[None, :])
    assert early[0] == pytest.approx((F0 / 1e6) ** 2 / 2)
    assert late[0] == 0.0


def test_flicker_sees_only_the_dc_part():
    theta = np.linspace(0, 2 * np.pi, 48, endpoint=False)
    offsets = np.array([1e4, 1e6])
    coefficient = np.full(theta.size, 4e-15)
    odd = noise.flicker_phase_noise(F0, offsets, np.cos(theta), coefficient, 12)
    even = noise.flicker_phase_noise(F0, offsets, 1 + np.cos(theta), coefficient, 12)
    assert np.all(odd < 1e-20 * even)
    biased = noise.flicker_phase_noise(F0, offsets, 0.5 + np.cos(theta), coefficient, 12)
    assert biased == pytest.approx((F0 / offsets) ** 2 * 12 * 0.25 * 4e-15 / offsets, rel=1e-9)
    # Noise gated to the half where the ISF is positive does not cancel
    gated = noise.flicker_phase_noise(F0, offsets, np.cos(theta), coefficient * (np.cos(theta) > 0), 1)
    assert gated == pytest.approx((F0 / offsets) ** 2 * (np.sqrt(4e-15) / np.pi) ** 2 / offsets, rel=5e-3)


def test_tuning_phase_noise():
    offsets = np.array([1e5, 1e7])
    spectrum = noise.tuning_phase_noise(3.5e9, offsets, np.array([1e-16, 4e-16]))
    assert spectrum == pytest.approx([3.5e9 ** 2 * 1e-16 / 1e10, 3.5e9 ** 2 * 4e-16 / 1e14])
    with pytest.raises(BenchError):
        noise.tuning_phase_noise(3.5e9, offsets, np.array([1e-16]))
    with pytest.raises(BenchError):
        noise.tuning_phase_noise(3.5e9, -offsets, np.array([1e-16, 1e-16]))


def test_local_gain_cancels_a_linear_creep():
    creep = 2e6
    middle, up, down = 4e9, 4e9 + 3.6e7 - creep, 4e9 - 3.6e7 - 2 * creep
    assert noise.local_gain(middle, up, down, 0.01) == pytest.approx(3.6e9, rel=1e-9)
    assert noise.local_gain(middle, down, up, 0.01) < 0


def test_log_interpolation_is_exact_for_a_power_law():
    frequency = np.logspace(3, 9, 13)
    psd = 1e-10 / frequency
    assert noise.log_interpolate(frequency, psd, [2e4, 3.3e7]) == pytest.approx([5e-15, 1e-10 / 3.3e7], rel=1e-9)
    with pytest.raises(BenchError):
        noise.log_interpolate(frequency, psd, [1e2])


# RAW FILES AND DEVICES

RAW = """Title: ring_noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_n.xsample.xqvco.xa1.ncore_pn\tvoltage-density
\t2\tonoise_n.xsample.xqvco.xa1.ncore_pn_1overf\tvoltage-density
\t3\tonoise_n.xsample.xqvco.xa1.ncore_pn_id\tvoltage-density
\t4\tonoise_n.xsample.xqvco.xa1.ncore_pn_id\tvoltage-density
\t5\tonoise_rcheck\tvoltage-density
Values:
 0\t1.0e6
\t3e-11
\t2.9e-11
\t0
\t1e-12
\t4e-13
 1\t4.0e9
\t1e-11
\t1e-12
\t0
\t1e-11
\t4e-13
"""


def test_raw_file_and_devices(tmp_path):
    path = tmp_path / "noise0.raw"
    path.write_text(RAW)
    vectors = noise.read_raw(path)
    assert vectors["frequency"][0] == pytest.approx([1e6, 4e9])
    devices = noise.device_noise(vectors)
    assert set(devices) == {"n.xsample.xqvco.xa1.ncore_pn", "rcheck"}
    core = devices["n.xsample.xqvco.xa1.ncore_pn"]
    assert core["total"] == pytest.approx([9e-22, 1e-22])
    assert core["flicker"] == pytest.approx([8.41e-22, 1e-24])
    assert noise.device_place("n.xsample.xqvco.xa1.ncore_pn") == ("a1n", "ncore_p")


def test_garbled_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(BenchError):
        noise.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    path.write_text(RAW.rsplit("\t", 2)[0])
    with pytest.raises(BenchError):
        noise.read_raw(path)
    path.write_text(RAW.replace("2.9e-11", "garbage"))
    with pytest.raises(BenchError):
        noise.read_raw(path)


def test_device_places():
    assert noise.device_place("n.xsample.xqvco.xb2.nlatch_np") == ("b2p", "nlatch_n")
    assert noise.device_place("n.xsample.xqvco.xa0.nswitch3") == ("a0p", "nswitch3")
    assert noise.device_place("r.xsample.xqvco.xb0.rband1_n") == ("b0p", "rband1_n")
    assert noise.device_place("n.xsample.xqvco.nstarve_pa") is None
    assert noise.device_place("n.xsample.xbias.ntune") is None


def test_check_resistor():
    run = {"temp": 25.0, "res_scale": 1.2}
    expected = 4 * noise.BOLTZMANN * 298.15 / (noise.CHECK_RESISTOR * 1.2)
    noise.check_noise({"total": np.array([expected, expected * 1.01])}, run, "deck")
    with pytest.raises(BenchError):
        noise.check_noise({"total": np.array([expected, 2 * expected])}, run, "deck")
    with pytest.raises(BenchError):
        noise.check_noise(None, run, "deck")


# KICK PLAN

def test_kicks_cover_the_cycle_and_every_node():
    slots, nodes = 36, 12
    step = np.radians(18.0)
    node_offsets = 2 * np.pi * np.arange(nodes) / nodes
    phases = (np.arange(slots)[:, None] * step + 0.1 - node_offsets[None, :]) % (2 * np.pi)
    chosen = noise.choose_nodes(phases)
    theta = np.sort(phases[np.arange(slots), chosen])
    gaps = np.diff(np.concatenate([theta, [theta[0] + 2 * np.pi]]))
    assert np.degrees(gaps.max()) < 20
    assert np.bincount(chosen, minlength=nodes).min() >= 2


def test_kick_sources_carry_the_charge_only_where_chosen():
    centres = np.array([1e-9, 2e-9])
    text = noise.kick_sources(centres, np.array([0, 3]), 2e-15)
    lines = text.splitlines()
    assert len(lines) == 12 and lines[0].startswith("Ikick_a0p 0 xsample.a0p")
    peak = f"{2e-15 / noise.KICK_RAMP:.6g}"
    assert lines[0].count(peak) == 1 and lines[3].count(peak) == 1 and lines[1].count(peak) == 0
    idle = noise.kick_sources(centres, np.array([-1, -1]), 0.0)
    assert peak not in idle
    assert [breakpoints(line) for line in idle.splitlines()] == [breakpoints(line) for line in lines]


def breakpoints(line):
    return line.split("PWL(")[1].rstrip(")").split()[0::2]


def test_slot_phases_follow_each_node():
    time = np.arange(0, 4e-9, 1e-12)
    offsets = 2 * np.pi * np.arange(12) / 12
    wave = {node: 0.35 + 0.3 * np.sin(2 * np.pi * F0 * time - offset)
            for node, offset in zip(noise.RING_NODES, offsets)}
    centres = np.array([2.1e-9, 3.3e-9])
    phases = noise.slot_phases(time, wave, centres, PERIOD, 0.5e-9)
    expected = np.mod(2 * np.pi * F0 * centres[:, None] - offsets[None, :], 2 * np.pi)
    assert phases == pytest.approx(expected, abs=1e-3)
    with pytest.raises(BenchError):
        noise.slot_phases(time, wave, np.array([0.6e-9]), PERIOD, 0.5e-9)


# RING NOISE READ-BACK

def raw_text(vectors):
    names = list(vectors)
    lines = ["Title: ring_noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 2", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point in range(2):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


def fake_ring_noise(tmp_path, monkeypatch, check_scale=1.0, silent=None, stray=0.0):
    run = {"vdd": 0.7, "temp": 25.0, "res_scale": 1.0, "header": tmp_path / "h", "netlist": tmp_path / "n"}
    levels = {name: np.full(noise.INSTANTS, 0.3) for name in noise.RING_NODES + noise.RAILS}
    plan = {"frequency": F0, "levels": levels}
    check = np.sqrt(4 * noise.BOLTZMANN * 298.15 / noise.CHECK_RESISTOR) * check_scale
    vectors = {"frequency": [1e6, F0]}
    for node in noise.RING_NODES:
        for kind in noise.NODE_DEVICES:
            name = f"n.xsample.xqvco.x{node[:2]}.{kind}{node[2]}"
            level = 0.0 if name == silent else 1e-11
            vectors[f"onoise_{name}"] = [3 * level, level]
            vectors[f"onoise_{name}_1overf"] = [2 * level, 0.1 * level]
            vectors[f"onoise_{name}_id"] = [level, level]
    vectors["onoise_rcheck"] = [check, check]
    vectors["onoise_n.xsample.xbias.npdiode"] = [stray, stray]
    vectors["onoise_spectrum"] = [1e-10, 1e-10]

    def run_deck(name, text, folder):
        for m in range(noise.INSTANTS):
            (Path(folder) / f"noise{m}.raw").write_text(raw_text(vectors))
        return "\n".join(f"i(vhold_a0p) = 1e-4,{-2 * np.pi * F0 * 90e-15:.6e}" for _ in range(noise.INSTANTS))

    monkeypatch.setattr(noise.spice, "run_deck", run_deck)
    return noise.ring_noise(run, 9, 0.377, plan, tmp_path)


def test_ring_noise_reads_every_device(tmp_path, monkeypatch):
    samples, capacitance = fake_ring_noise(tmp_path, monkeypatch)
    assert capacitance == pytest.approx(90e-15, rel=1e-5)
    assert len(samples) == 72
    entry = samples["n.xsample.xqvco.xb1.nlatch_nn"]
    assert entry["place"] == ("b1n", "nlatch_n")
    assert entry["white"] == pytest.approx(np.full(noise.INSTANTS, 0.99e-22))
    assert entry["flicker"] == pytest.approx(np.full(noise.INSTANTS, 4e-22 * 1e6))


def test_ring_noise_refuses_a_wrong_check_a_silent_device_and_strays(tmp_path, monkeypatch):
    with pytest.raises(BenchError):
        fake_ring_noise(tmp_path, monkeypatch, check_scale=1.5)
    with pytest.raises(BenchError):
        fake_ring_noise(tmp_path, monkeypatch, silent="n.xsample.xqvco.xa2.ncore_pp")
    with pytest.raises(BenchError):
        fake_ring_noise(tmp_path, monkeypatch, stray=1e-10)


# STEP LADDERS

def fake_ring_runs(monkeypatch, stalling):
    """spice.run_deck for ring transients: a stall at the first step in the folders named stalling,
    else flat waves of every ring node and rail up to the stop time."""
    steps = []

    def run_deck(name, text, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        match = re.search(r"^\.tran (\S+) (\S+)", text, re.MULTILINE)
        step, stop = float(match.group(1)), float(match.group(2))
        steps.append((folder.name, step))
        if folder.name in stalling and step == noise.STEPS[0]:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise BenchError("ngspice reported a stall")
        time_axis = np.linspace(0, stop, 50)
        columns = [column for _ in noise.RING_NODES + noise.RAILS for column in (time_axis, np.full(50, 0.35))]
        np.savetxt(folder / f"{name}.dat", np.column_stack(columns))
        (folder / f"{name}.log").write_text("ok\n")
        return "ok"

    monkeypatch.setattr(noise.spice, "run_deck", run_deck)
    return steps


def test_ring_runs_each_on_a_ladder_of_their_own(tmp_path, monkeypatch):
    run = {"vdd": 0.7, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    controls = noise.dc_controls(0.7, 9, 0.38)
    for order in (["a", "b"], ["b", "a"]):
        steps = fake_ring_runs(monkeypatch, stalling={"a"})
        ladders = {name: noise.spice.StepLadder(noise.STEPS) for name in order}
        for name in order:
            noise.transient_run(run, "twin", tmp_path / order[0] / name, controls, "", 2e-9, ladders[name])
        assert ladders["a"].last == noise.STEPS[1] and ladders["b"].last == noise.STEPS[0]
        assert [step for folder, step in steps if folder == "b"] == [noise.STEPS[0]]
        # a later deck of the stalled point starts at its own lower step
        noise.transient_run(run, "kicked", tmp_path / order[0] / "a", controls, "", 2e-9, ladders["a"])
        assert steps[-1] == ("a", noise.STEPS[1])
