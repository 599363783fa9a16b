import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import loop_noise  # noqa: E402
import noise  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7
RUN = {"vdd": VDD, "temp": 25.0, "res_scale": 1.2, "cap_scale": 1.0}


# GRID AND FILES

def test_grid_spans_the_band_at_twenty_points_a_decade():
    grid = loop_noise.grid()
    assert grid[0] == pytest.approx(1e4) and grid[-1] == pytest.approx(1e8)
    assert grid.size == 81 and 1e6 in np.round(grid, 6)


def test_on_grid_keeps_a_power_law_and_refuses_a_short_sweep():
    frequency = np.logspace(3, 9, 31)
    density = 1e-20 * (1e6 / frequency)
    moved = loop_noise.on_grid(frequency, density, loop_noise.grid())
    assert moved == pytest.approx(1e-20 * 1e6 / loop_noise.grid(), rel=1e-9)
    with pytest.raises(BenchError):
        loop_noise.on_grid(frequency[6:], density[6:], loop_noise.grid())


def test_spectrum_file_is_squared_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "check.dat"
    path.write_text("1e4 2e-12\n1e5 2e-12\n")
    frequency, density = loop_noise.read_spectrum(path)
    assert density == pytest.approx([4e-24, 4e-24])
    path.write_text("1e4 2e-12\n1e5 garbled\n")
    with pytest.raises(BenchError):
        loop_noise.read_spectrum(path)
    with pytest.raises(BenchError):
        loop_noise.read_spectrum(tmp_path / "missing.dat")


# PUMP

def test_resistor_check_holds_4kt_over_r_at_the_scaled_resistor():
    resistance = loop_noise.CHECK_RESISTOR * RUN["res_scale"]
    expected = noise.thermal(resistance, RUN["temp"]) / resistance**2
    assert loop_noise.resistor_check(RUN, np.array([1e4, 1e5]), np.full(2, expected)) < 1e-12
    with pytest.raises(BenchError):
        loop_noise.resistor_check(RUN, np.array([1e4, 1e5]), np.full(2, 2 * expected))


def test_pump_deck_reads_each_state_through_its_own_meter():
    points = [{"label": "4p0ghz", "trim": 7, "vtune": 0.38}, {"label": "4p5ghz", "trim": 4, "vtune": 0.41}]
    body, cases = loop_noise.pump_noise_deck(RUN, points)
    assert cases == ["4p0ghz_on", "4p0ghz_off", "4p5ghz_on", "4p5ghz_off", "check"]
    for k, name in enumerate(cases):
        assert f"noise v(meter_{name}) vhold_{name} dec" in body
        assert f"setplot noise{2 * k + 1}\nwrdata {name}.dat" in body
        assert f"hmeter_{name} meter_{name} 0 vsense_{name} 1" in body
    assert "xcp_4p0ghz_on high 0 high 0 " in body and "xcp_4p0ghz_off 0 high 0 high " in body
    assert "vhold_4p5ghz_on hold_4p5ghz_on 0 dc 0.410000 ac 1" in body
    assert "klu" not in body.lower()


# EDGE JITTER

def test_trip_level_interpolates_an_inverting_transfer():
    levels = np.linspace(0, VDD, 71)
    outputs = np.clip(VDD - 10 * (levels - 0.33), 0, VDD)
    assert loop_noise.trip_level(levels, outputs, VDD) == pytest.approx(0.365, abs=1e-9)


def test_trip_level_with_two_crossings_or_none_fails():
    levels = np.linspace(0, VDD, 71)
    with pytest.raises(BenchError):
        loop_noise.trip_level(levels, VDD * np.abs(np.sin(8 * levels)), VDD)
    with pytest.raises(BenchError):
        loop_noise.trip_level(levels, np.full(71, VDD), VDD)
    with pytest.raises(BenchError):
        loop_noise.trip_level(levels[:-1], np.full(71, VDD), VDD)


def test_edge_slope_of_a_ramp_and_the_wrong_edge():
    time_axis = np.linspace(0, 100e-12, 101)
    wave = np.clip((time_axis - 20e-12) * 0.7 / 10e-12, 0, VDD)
    assert loop_noise.edge_slope(time_axis, wave, VDD / 2, "rise") == pytest.approx(0.07e12, rel=1e-6)
    with pytest.raises(BenchError):
        loop_noise.edge_slope(time_axis, wave, VDD / 2, "fall")


def pole_density(frequency, level=1e-16, pole=1e10):
    return level / (1 + (frequency / pole) ** 2)


def test_edge_sigma_of_a_single_pole_node():
    frequency = np.logspace(4, 12, 161)
    density = pole_density(frequency)
    variance = 1e-16 * 1e10 * (np.arctan(100) - np.arctan(1e-6))
    sigma = loop_noise.edge_sigma(frequency, density, 0.1e12)
    assert sigma == pytest.approx(np.sqrt(variance) / 0.1e12, rel=2e-3)
    assert loop_noise.edge_sigma(frequency, density, 0.2e12) == pytest.approx(sigma / 2, rel=1e-12)
    assert loop_noise.edge_sigma(frequency, 2 * density, 0.1e12) == pytest.approx(sigma * np.sqrt(2), rel=1e-12)


def test_edge_sigma_fails_before_the_node_rolls_off():
    frequency = np.logspace(4, 12, 161)
    with pytest.raises(BenchError):
        loop_noise.edge_sigma(frequency, pole_density(frequency, pole=1e12), 0.1e12)


def test_edge_sigma_raises_only_the_flicker_share():
    frequency = np.logspace(4, 12, 161)
    white = pole_density(frequency)
    flicker = 1e-16 * 1e6 / frequency / (1 + (frequency / 1e10) ** 2)
    plain = loop_noise.edge_sigma(frequency, white, 0.1e12)
    assert loop_noise.edge_sigma(frequency, white, 0.1e12, 10.0) == pytest.approx(plain, rel=1e-6)
    both = loop_noise.edge_sigma(frequency, white + flicker, 0.1e12)
    raised = loop_noise.edge_sigma(frequency, white + flicker, 0.1e12, 10.0)
    flicker_variance = 1e-16 * 1e6 * np.log(1e10 / 1e4)
    assert raised**2 - both**2 == pytest.approx(9 * flicker_variance / 0.1e12**2, rel=0.05)


# SPUR

def ripple(amplitude, drift=2e3, fref=250e6, cycles=10):
    time_axis = np.linspace(0, cycles / fref, cycles * 400 + 1)
    wave = 0.38 + drift * time_axis + amplitude * np.cos(2 * np.pi * fref * time_axis + 0.4) \
        + 0.3 * amplitude * np.cos(4 * np.pi * fref * time_axis)
    return time_axis, wave


def test_ripple_amplitude_of_a_known_tone_on_a_ramp():
    time_axis, wave = ripple(20e-6)
    amplitude, drift = loop_noise.ripple_amplitude(time_axis, wave, 2 / 250e6, 1 / 250e6, 6)
    assert amplitude == pytest.approx(20e-6, rel=0.01)
    assert drift == pytest.approx(2e3, rel=0.01)
    double, _ = loop_noise.ripple_amplitude(*ripple(40e-6), 2 / 250e6, 1 / 250e6, 6)
    assert double == pytest.approx(2 * amplitude, rel=0.01)


def test_ripple_window_past_the_run_or_nan_fails():
    time_axis, wave = ripple(20e-6)
    with pytest.raises(BenchError):
        loop_noise.ripple_amplitude(time_axis, wave, 6 / 250e6, 1 / 250e6, 6)
    wave[100] = np.nan
    with pytest.raises(BenchError):
        loop_noise.ripple_amplitude(time_axis, wave, 2 / 250e6, 1 / 250e6, 6)


def test_spur_of_narrow_band_fm():
    # 3 GHz/V x 10 uV / (2 x 250 MHz) = 6e-5, -84.4 dBc
    assert loop_noise.spur_dbc(3e9, 10e-6, 250e6) == pytest.approx(20 * np.log10(6e-5), abs=1e-9)
    assert loop_noise.spur_dbc(3e9, 20e-6, 250e6) - loop_noise.spur_dbc(3e9, 10e-6, 250e6) \
        == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(BenchError):
        loop_noise.spur_dbc(3e9, 0.0, 250e6)


def test_lock_offset_has_feedback_lead_a_stronger_up_current():
    assert loop_noise.lock_offset(41e-6, 40e-6, 140e-12) < 0
    assert loop_noise.lock_offset(40e-6, 41e-6, 140e-12) == pytest.approx(1e-6 * 140e-12 / 40.5e-6)
    with pytest.raises(BenchError):
        loop_noise.lock_offset(0.0, 40e-6, 140e-12)
