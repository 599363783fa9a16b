import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import zdomain  # noqa: E402

DESIGN = zdomain.LoopParams(icp=40e-6, kvco=3.56e9, n=16, fref=250e6,
                            r1=3.9e3, c1=30e-12, c2=0.37e-12, r3=1.2e3, c3=0.9e-12)


def second_order(icp=40e-6, kvco=2e9, r1=6e3, c1=34e-12, fref=1e12):
    # C2 and the R3 C3 pole pushed far out, and a reference fast enough that sampling costs nothing.
    # Pushing them further makes the state matrix too stiff for double precision.
    return zdomain.LoopParams(icp=icp, kvco=kvco, n=16, fref=fref, r1=r1, c1=c1, c2=1e-16, r3=1.0, c3=1e-16)


def closed_form(p):
    """Type-II loop Icp Kvco (R1 + 1/sC1) / (N s): natural frequency, damping, bandwidth, margin."""
    k = p.icp * p.kvco / (p.n * p.c1)
    tau = p.r1 * p.c1
    wn = np.sqrt(k)
    zeta = wn * tau / 2
    b = 1 + 2 * zeta**2
    bandwidth = wn * np.sqrt(b + np.sqrt(b**2 + 1)) / (2 * np.pi)
    wc = np.sqrt((k**2 * tau**2 + np.sqrt(k**4 * tau**4 + 4 * k**2)) / 2)
    margin = np.degrees(np.arctan(wc * tau))
    return wn, zeta, bandwidth, margin


# FREQUENCY RESPONSE

def test_second_order_bandwidth_and_margin_match_closed_form():
    for loop in (second_order(), second_order(icp=20e-6), second_order(r1=3e3)):
        _, _, bandwidth, margin = closed_form(loop)
        assert zdomain.bandwidth_hz(loop) == pytest.approx(bandwidth, rel=0.002)
        assert zdomain.phase_margin_deg(loop) == pytest.approx(margin, abs=0.05)


def test_crossover_is_icp_r1_kvco_over_n_for_a_strong_zero():
    loop = second_order(r1=20e3)
    assert 2 * np.pi * zdomain.crossover_hz(loop) == pytest.approx(loop.icp * loop.r1 * loop.kvco / loop.n, rel=0.02)


def test_design_point_sits_inside_the_rows():
    # 40 uA at 3.56 GHz/V with the filter of 3.9 kOhm, 30 pF and 0.37 pF: 8.0 MHz and 64 deg
    assert zdomain.bandwidth_hz(DESIGN) == pytest.approx(8.0e6, rel=0.01)
    assert zdomain.phase_margin_deg(DESIGN) == pytest.approx(64.4, abs=0.3)


def test_delay_costs_margin():
    # One reference period of divider delay at the crossover costs 2 pi fc T, about 7 deg here.
    late = replace(DESIGN, delay_s=DESIGN.period)
    lost = zdomain.phase_margin_deg(DESIGN) - zdomain.phase_margin_deg(late)
    expected = 360 * zdomain.crossover_hz(late) * DESIGN.period
    assert lost == pytest.approx(expected, rel=0.15)


def test_open_loop_matches_the_impulse_sum_with_a_delay_over_one_period():
    loop = replace(DESIGN, delay_s=5.3e-9)
    a, b = zdomain.loop_matrices(loop)
    period = loop.period
    z = 1.002 * np.exp(2j * np.pi * 3e6 * period)
    whole, rest = divmod(loop.delay_s, period)
    discrete = zdomain.expm(a * period)
    state = zdomain.expm(a * (period - rest)) @ b
    total = 0
    for k in range(int(whole) + 1, 40000):
        total += state[3] * z ** (-k)
        state = discrete @ state
    a_inverse = np.linalg.solve(z * np.eye(4) - discrete, zdomain.expm(a * (period - rest)) @ b)[3]
    assert loop.icp * total == pytest.approx(loop.icp * a_inverse * z ** (-whole), rel=1e-9)


def test_expm_matches_a_known_rotation_and_decay():
    angle = 1.3
    rotation = zdomain.expm(np.array([[0, -angle], [angle, 0]]))
    assert rotation == pytest.approx(np.array([[np.cos(angle), -np.sin(angle)], [np.sin(angle), np.cos(angle)]]), abs=1e-12)
    assert zdomain.expm(np.array([[-40.0]]))[0, 0] == pytest.approx(np.exp(-40.0), rel=1e-9)


# STEP RESPONSE

def test_step_response_overshoot_matches_the_second_order_closed_form():
    loop = second_order(icp=10e-6, r1=5.1e3, c1=31e-12, kvco=2e9, fref=250e6)
    wn, zeta, _, _ = closed_form(loop)
    step = 10e-12
    times, offsets = zdomain.step_response(loop, step, 800)
    assert offsets[0] == pytest.approx(step, rel=1e-6)
    # E/R = s^2 / (s^2 + 2 zeta wn s + wn^2) for a step of R
    t = np.linspace(0, times[-1], 200001)
    wd = wn * np.sqrt(1 - zeta**2)
    error = step * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / np.sqrt(1 - zeta**2) * np.sin(wd * t))
    expected = -error.min() / step * 100
    metrics = zdomain.step_metrics(times, offsets, step)
    assert 10 < expected < 40
    assert metrics["overshoot_pct"] == pytest.approx(expected, abs=1.5)


def test_step_response_sign_follows_the_step():
    up = zdomain.step_response(DESIGN, 100e-12, 200)[1]
    down = zdomain.step_response(DESIGN, -100e-12, 200)[1]
    assert up[0] > 0 > down[0]
    assert up[:50] == pytest.approx(-down[:50], rel=0.02, abs=0.1e-12)
    assert abs(up[-1]) < 2e-12


def test_step_beyond_half_a_period_is_refused():
    with pytest.raises(ValueError):
        zdomain.step_response(DESIGN, 2.1e-9, 10)


# METRICS

def test_metrics_of_an_exponential():
    period = 4e-9
    tau = 100e-9
    times = np.arange(400) * period
    step = 50e-12
    offsets = step * np.exp(-times / tau)
    metrics = zdomain.step_metrics(times, offsets, step)
    assert metrics["overshoot_pct"] == pytest.approx(0, abs=1e-3)
    assert metrics["settling_ns"] == pytest.approx(tau * np.log(20) * 1e9, rel=0.02)


def test_metrics_ignore_a_static_offset_and_the_step_sign():
    period = 4e-9
    times = np.arange(300) * period
    step = 100e-12
    offsets = step * np.exp(-times / 60e-9) * np.cos(2 * np.pi * times / 240e-9)
    base = zdomain.step_metrics(times, offsets, step)
    shifted = zdomain.step_metrics(times, offsets + 7e-12, step)
    mirrored = zdomain.step_metrics(times, -offsets, -step)
    assert base["overshoot_pct"] > 10
    assert shifted == pytest.approx(base)
    assert mirrored == pytest.approx(base)


def test_metrics_about_a_given_final_value():
    times = np.arange(30) * 1e-9
    offsets = np.full(30, 0.2e-12)
    offsets[:4] = [1.0e-12, 0.5e-12, -0.25e-12, 0.3e-12]
    about_tail = zdomain.step_metrics(times, offsets, 1e-12)
    given = zdomain.step_metrics(times, offsets, 1e-12, final_s=0.2e-12)
    assert given == pytest.approx(about_tail)
    assert given["overshoot_pct"] == pytest.approx(45)
    # 0.3 leaves the band about 0.2 at edge 3 and crosses back at 3 + 0.05 / 0.1 edges
    assert given["settling_ns"] == pytest.approx(3.5)
    # about 0.16 ps the overshoot is 41%, and 0.3 comes back inside the band at 3 + 0.09 / 0.1 edges
    lower = zdomain.step_metrics(times, offsets, 1e-12, final_s=0.16e-12)
    assert lower["overshoot_pct"] == pytest.approx(41)
    assert lower["settling_ns"] == pytest.approx(3.9)
    # about zero the 0.2 ps tail never comes back inside the band
    with pytest.raises(ValueError):
        zdomain.step_metrics(times, offsets, 1e-12, final_s=0.0)
    with pytest.raises(ValueError):
        zdomain.step_metrics(times, offsets, 1e-12, final_s=float("nan"))


def test_metrics_of_a_hand_worked_sequence():
    times = np.arange(30) * 1e-9
    offsets = np.zeros(30)
    offsets[:4] = [1.0, 0.5, -0.25, 0.1]
    metrics = zdomain.step_metrics(times, offsets * 1e-12, 1e-12)
    assert metrics["overshoot_pct"] == pytest.approx(25)
    # 0.1 leaves the 5% band at edge 3 and crosses back at 3 + 0.05 / 0.1 edges
    assert metrics["settling_ns"] == pytest.approx(3.5)


@pytest.mark.parametrize("times, offsets", [
    (np.arange(10) * 1e-9, np.zeros(10)),
    (np.arange(30) * 1e-9, np.r_[np.zeros(29), np.nan]),
    (np.r_[np.arange(29), 5] * 1e-9, np.zeros(30)),
    (np.arange(30) * 1e-9, np.zeros(29)),
])
def test_metrics_refuse_garbled_input(times, offsets):
    with pytest.raises(ValueError):
        zdomain.step_metrics(times, offsets, 1e-12)


# COMMAND LINE

def test_command_line_prints_the_figures(tmp_path, capsys):
    params = tmp_path / "loop.json"
    params.write_text(json.dumps({field: getattr(DESIGN, field) for field in DESIGN.__dataclass_fields__}))
    assert zdomain.main([str(params), "--step-ps", "100", "--cycles", "400"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert set(lines) == {"bandwidth_mhz", "phase_margin_deg", "overshoot_pct", "settling_ns"}
    assert float(lines["bandwidth_mhz"]) == pytest.approx(zdomain.bandwidth_hz(DESIGN) / 1e6, rel=1e-4)


@pytest.mark.parametrize("text", ['{"icp": 40e-6}', "{not json", '{"icp": 40e-6, "kvco": 3.56e9, "n": 16, '
                                  '"fref": 250e6, "r1": 3900, "c1": 30e-12, "c2": 0.37e-12, "r3": 1200, '
                                  '"c3": 0.9e-12, "gain": 2}'])
def test_command_line_fails_on_a_bad_file(tmp_path, text):
    params = tmp_path / "loop.json"
    params.write_text(text)
    assert zdomain.main([str(params)]) != 0
    assert zdomain.main([str(tmp_path / "missing.json")]) != 0


# SIZING

def test_sizing_hits_the_bandwidth_and_reproduces_the_filter():
    sized = zdomain.size_filter(3.56e9, 40e-6, 250e6, zdomain.bandwidth_hz(DESIGN))
    assert zdomain.bandwidth_hz(sized) == pytest.approx(zdomain.bandwidth_hz(DESIGN), rel=1e-3)
    assert sized.r1 == pytest.approx(DESIGN.r1, rel=0.01)
    assert sized.c1 == pytest.approx(DESIGN.c1, rel=0.02)
    # half the oscillator gain needs about twice R1 for the same bandwidth
    slow = zdomain.size_filter(1.78e9, 40e-6, 250e6, zdomain.bandwidth_hz(DESIGN))
    assert slow.r1 == pytest.approx(2 * sized.r1, rel=0.05)
