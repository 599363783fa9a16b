import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import noise  # noqa: E402
import zdomain  # noqa: E402

GRID = np.logspace(4, 8, 81)
PARAMS = zdomain.LoopParams(icp=40e-6, kvco=3.56e9, n=16, fref=250e6, r1=3.9e3, c1=30e-12, c2=0.37e-12,
                            r3=1.2e3, c3=0.9e-12, reset_s=140e-12, delay_s=80e-12)


# INTEGRATION

def test_white_source_through_unity_integrates_to_its_closed_form():
    level = 1e-14
    sigma = noise.jitter_s(GRID, np.full(GRID.size, level), 4e9)
    assert sigma == pytest.approx(np.sqrt(level * (1e8 - 1e4)) / (2 * np.pi * 4e9), rel=1e-9)


def test_flicker_and_second_order_slopes_integrate_exactly():
    assert noise.integrate(GRID, 1e-6 / GRID) == pytest.approx(1e-6 * np.log(1e4), rel=1e-9)
    assert noise.integrate(GRID, 1.0 / GRID**2) == pytest.approx(1 / 1e4 - 1 / 1e8, rel=1e-9)


def test_double_psd_gives_root_two_jitter():
    density = 1e-10 / GRID + 1e-15
    single = noise.jitter_s(GRID, density, 4e9)
    assert noise.jitter_s(GRID, 2 * density, 4e9) / single == pytest.approx(np.sqrt(2), rel=1e-12)


def test_band_edges_inside_the_grid_cut_the_integral():
    assert noise.integrate(GRID, np.ones(GRID.size), 1e5, 1e6) == pytest.approx(9e5, rel=1e-9)


def test_grid_short_of_the_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.logspace(5, 8, 31), np.ones(31))


@pytest.mark.parametrize("density", [None, [1e-15] * 80, [np.nan] + [1e-15] * 80, [-1e-15] + [1e-15] * 80])
def test_missing_short_or_non_finite_psd_fails(density):
    with pytest.raises(noise.NoiseError):
        noise.jitter_s(GRID, density, 4e9)


# WORST OF THREE

@pytest.mark.parametrize("order", [(1.1, 2.3, 1.7), (2.3, 1.7, 1.1), (1.7, 1.1, 2.3)])
def test_worst_picks_the_largest_in_any_order(order):
    values = dict(zip(("3.5", "4.0", "4.5"), order))
    key, value = noise.worst(values)
    assert value == 2.3 and values[key] == 2.3


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(noise.NoiseError):
        noise.worst({})
    with pytest.raises(noise.NoiseError):
        noise.worst({"4.0": 1.0, "4.5": float("nan")})


# LOOP SHAPING

def test_oscillator_noise_is_high_passed_and_reference_noise_low_passed():
    closed = noise.closed_loop(PARAMS, GRID)
    free = np.full(GRID.size, 1e-12)
    output = noise.oscillator_output(free, closed)
    assert output[0] < 1e-3 * free[0]
    assert output[-1] == pytest.approx(free[-1], rel=0.1)
    reference = noise.input_output(np.full(GRID.size, 1e-15), closed, 16)
    assert reference[0] == pytest.approx(256e-15, rel=1e-3)
    assert reference[-1] < 0.05 * reference[0]


def test_offsets_past_half_the_reference_fail():
    with pytest.raises(noise.NoiseError):
        noise.closed_loop(PARAMS, np.logspace(4, np.log10(130e6), 10))


def test_reference_input_of_white_edge_jitter():
    # 100 fs per edge at 250 MHz: (2 pi 250e6)^2 x 2 x 1e-26 / 250e6
    assert noise.reference_input(100e-15, 250e6) == pytest.approx(4 * np.pi**2 * 250e6 * 2e-26, rel=1e-12)


def test_pump_noise_is_weighted_by_the_reset_duty_and_referred_by_icp():
    on = np.full(GRID.size, 4e-24)
    off = np.full(GRID.size, 1e-26)
    referred = noise.pump_input(on, off, 0.035, 40e-6)
    expected = (2 * np.pi / 40e-6) ** 2 * (0.035 * 4e-24 + 0.965 * 1e-26)
    assert referred == pytest.approx(np.full(GRID.size, expected), rel=1e-12)
    doubled = noise.pump_input(on, off, 0.035, 80e-6)
    assert doubled[0] == pytest.approx(referred[0] / 4, rel=1e-12)


def test_swapped_pump_states_are_caught():
    on = np.full(GRID.size, 4e-24)
    off = np.full(GRID.size, 1e-26)
    assert noise.pump_input(off, on, 0.035, 40e-6)[0] > 10 * noise.pump_input(on, off, 0.035, 40e-6)[0]


# FILTER

def nodal_transfers(frequency, r1, c1, c2, r3, c3):
    """vtune per volt of a source in series with R1, then with R3, from the node equations."""
    s = 2j * np.pi * frequency
    results = []
    for source_in in ("r1", "r3"):
        # nodes: c1top, vcp, vtune; the source sits between the resistor and the vcp side
        matrix = np.array([
            [1 / r1 + s * c1, -1 / r1, 0],
            [-1 / r1, 1 / r1 + s * c2 + 1 / r3, -1 / r3],
            [0, -1 / r3, 1 / r3 + s * c3],
        ], dtype=complex)
        # a series source e in a branch between nodes a and b drives a current e/R into a, out of b
        current = np.zeros(3, dtype=complex)
        if source_in == "r1":
            current[0], current[1] = 1 / r1, -1 / r1
        else:
            current[2], current[1] = 1 / r3, -1 / r3
        results.append(np.linalg.solve(matrix, current)[2])
    return results


@pytest.mark.parametrize("frequency", [1e4, 3e5, 8e6, 9e7])
def test_filter_transfers_match_the_node_equations(frequency):
    parts = (3.9e3, 30e-12, 0.37e-12, 1.2e3, 0.9e-12)
    r1_transfer, r3_transfer = noise.filter_transfers([frequency, 2 * frequency], *parts)
    expected_r1, expected_r3 = nodal_transfers(frequency, *parts)
    assert abs(r1_transfer[0]) == pytest.approx(abs(expected_r1), rel=1e-9)
    assert abs(r3_transfer[0]) == pytest.approx(abs(expected_r3), rel=1e-9)


def test_filter_transfers_are_not_swapped():
    # At low offsets the capacitors share the charge: R1's noise reaches vtune by C1 over the total,
    # R3's by C1 + C2 over the total.
    parts = (3.9e3, 30e-12, 0.37e-12, 1.2e3, 0.9e-12)
    total = 30e-12 + 0.37e-12 + 0.9e-12
    r1_transfer, r3_transfer = noise.filter_transfers([1e2, 1e3], *parts)
    assert abs(r1_transfer[0]) == pytest.approx(30e-12 / total, rel=1e-4)
    assert abs(r3_transfer[0]) == pytest.approx(30.37e-12 / total, rel=1e-4)


def test_thermal_noise_of_one_kilohm_at_room_temperature():
    assert noise.thermal(1e3, 25.0) == pytest.approx(1.6464e-17, rel=1e-3)


def test_vtune_noise_falls_as_kvco_over_f():
    closed = np.zeros(GRID.size)
    output = noise.vtune_output(1e-18, np.ones(GRID.size), 3.56e9, GRID, closed)
    assert output[0] == pytest.approx(1e-18 * (3.56e9 / 1e4) ** 2, rel=1e-12)
    assert output[0] / output[-1] == pytest.approx(1e8, rel=1e-9)


# FLICKER

def test_flicker_fit_recovers_white_and_corner():
    density = 1e-20 + 1e-14 / GRID
    white, flicker = noise.flicker_fit(GRID, density)
    assert white == pytest.approx(1e-20, rel=1e-6)
    assert flicker == pytest.approx(1e-14, rel=1e-6)
    scaled = noise.flicker_scaled(GRID, density, 10.0, white, flicker)
    assert scaled == pytest.approx(1e-20 + 1e-13 / GRID, rel=1e-6)


def test_white_only_stays_under_a_tenfold_flicker():
    density = np.full(GRID.size, 3e-20)
    white, flicker = noise.flicker_fit(GRID, density)
    assert noise.flicker_scaled(GRID, density, 10.0, white, flicker) == pytest.approx(density, rel=1e-6)


# ONE LOCK POINT

def oscillator(level=1e-12):
    zero = np.zeros(GRID.size)
    return {"ring_white": np.full(GRID.size, level), "ring_flicker": zero,
            "bias_white": np.full(GRID.size, level / 4), "bias_flicker": zero}


def test_lock_point_spectra_carry_every_source():
    pump = np.full(GRID.size, 1e-24)
    spectra = noise.lock_point_spectra(PARAMS, GRID, oscillator(), pump, pump / 100, {"refbuf": 50e-15}, 25.0)
    assert set(spectra) == {"ring", "bias", "pump", "filter", "reference"}
    assert spectra["bias"] == pytest.approx(spectra["ring"] / 4, rel=1e-12)
    assert all(np.all(np.isfinite(value)) and np.all(value >= 0) for value in spectra.values())


def test_lock_point_with_a_missing_source_fails():
    broken = oscillator()
    del broken["bias_flicker"]
    pump = np.full(GRID.size, 1e-24)
    with pytest.raises(noise.NoiseError):
        noise.lock_point_spectra(PARAMS, GRID, broken, pump, pump, {"refbuf": 50e-15}, 25.0)
