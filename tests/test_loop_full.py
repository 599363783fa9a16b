import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_full as loop  # noqa: E402
import measure  # noqa: E402

VDD = 0.7
RUN = {"vdd": VDD}


def clock(time, frequency, delay):
    """Square wave with 5 ps linear edges."""
    phase = ((time - delay) * frequency) % 1.0
    edge = 5e-12 * frequency
    return VDD * (np.clip(phase / edge, 0, 1) - np.clip((phase - 0.5) / edge, 0, 1))


def locked_waves(offset, ppm=0.0, current=-10e-3, drift=0.0, stop=120e-9):
    """Reference at 250 MHz, feedback offset late (with an optional drift a second), output at 16x."""
    time = np.arange(0.0, stop, 0.5e-12)
    f_out = 16 * 250e6 * (1 + ppm * 1e-6)
    feedback_delay = offset + drift * time
    wave = {
        "ref_clk": clock(time, 250e6, 0.3e-9),
        "fb_clk": clock(time, 250e6, 0.3e-9 + feedback_delay),
        "ip": clock(time, f_out, 0.0),
        "qp": clock(time, f_out, 0.25 / f_out),
        "vtune": np.full_like(time, 0.35),
        "supply": np.full_like(time, current),
    }
    return time, wave


def test_figures_of_a_locked_loop():
    result = loop.figures(RUN, locked_waves(7e-12), 1e-9)
    assert result["phase_settled_ps"] == pytest.approx(0.0, abs=0.05)
    assert result["static_offset_ps"] == pytest.approx(7.0, abs=0.05)
    assert result["frequency_error_ppm"] == pytest.approx(0.0, abs=2)
    assert result["output_ghz"] == pytest.approx(4.0, rel=1e-5)
    assert result["iq_phase_deg"] == pytest.approx(90.0, abs=0.1)
    assert result["supply_mw"] == pytest.approx(7.0, rel=1e-6)


def test_static_offset_is_absolute_either_way():
    late = loop.figures(RUN, locked_waves(12e-12), 1e-9)
    early = loop.figures(RUN, locked_waves(-12e-12), 1e-9)
    assert late["static_offset_ps"] == pytest.approx(12.0, abs=0.05)
    assert early["static_offset_ps"] == pytest.approx(12.0, abs=0.05)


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


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError):
        loop.figures(RUN, locked_waves(0.0, stop=60e-9), 1e-9)


def test_top_level_swaps_only_the_named_blocks():
    text = loop.top_level(["pfd", "div16"])
    assert " pfd_behavioural\n" in text
    assert " div16_behavioural\n" in text
    assert "vss refbuf\n" in text
    assert "vss cp\n" in text


def test_behavioural_preset_draws_the_design_pump_current():
    preset = loop.preset_point(RUN, loop.BLOCKS)
    assert (16 + preset["trim"]) * 1.25e-6 == pytest.approx(40e-6)


def test_every_controller_pin_is_loaded():
    stimulus = loop.stimulus({"vdd": VDD}, [], {"band": 9, "vtune": 0.36, "trim": 4}, 10e-9, 1e-9, 20e-9, 3e-12)
    for net in ("ref_clk", "fb_clk", "up", "dn", "ref_late", "fb_late"):
        assert f"Npin_{net}_n pin_{net} {net} 0 0 nmos_lvt" in stimulus


def stepped_waves(offset_of, stop=320e-9):
    """Locked waves whose feedback offset follows offset_of(time) from the first reference edge."""
    time, wave = locked_waves(0.0, stop=stop)
    wave["fb_clk"] = clock(time, 250e6, 0.3e-9 + offset_of(np.maximum(time - 0.3e-9, 0.0)))
    return time, wave


def test_a_first_order_decay_settles_at_tau_ln_20_without_overshoot():
    tau = 20e-9
    result = loop.figures(RUN, stepped_waves(lambda t: 250e-12 * np.exp(-t / tau)), 0.2e-9)
    assert result["overshoot_pct"] == pytest.approx(0.0, abs=0.5)
    assert result["settling_ns"] == pytest.approx(tau * np.log(20) * 1e9, abs=4.0)


def test_a_damped_ring_overshoots_by_its_first_trough():
    tau, period = 40e-9, 80e-9
    omega = 2 * np.pi / period
    trough = np.pi / omega - np.arctan(1 / (omega * tau)) / omega
    expected = -100 * np.exp(-trough / tau) * np.cos(omega * trough)
    result = loop.figures(RUN, stepped_waves(lambda t: 250e-12 * np.exp(-t / tau) * np.cos(omega * t)), 0.2e-9)
    assert expected == pytest.approx(38.7, abs=0.1)
    assert result["overshoot_pct"] == pytest.approx(expected, abs=1.0)


def test_a_loop_that_has_not_settled_fails():
    with pytest.raises(measure.MeasureError, match="step metrics"):
        loop.figures(RUN, stepped_waves(lambda t: 50e-12 * np.cos(2 * np.pi * t / 24e-9)), 0.2e-9)
