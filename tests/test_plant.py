import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import calibration  # noqa: E402
import plant  # noqa: E402
import zdomain  # noqa: E402

FREF = 250e6
VDD = 0.7
IDLE = dict(band=9, trim=16, cp_en=0, pfd_hold=1, force=1, code=16, tap=0, vco_en=1)


def linear_fit(slope=3.5e9, at_middle=4.0e9, up_share=1.0):
    """Every band the same straight line, pump flat at (16 + code) x 1.25 uA inside 0.1 V of the rails."""
    fit = plant.typical_fit()
    fit["vco_hz"] = [[at_middle + slope * (v - VDD / 2) for v in fit["vco_vtune"]] for _ in range(16)]
    rails = [0.0 if v in (0.0, VDD) else 1.0 for v in fit["pump_vtune"]]
    fit["pump_up_a"] = [[(16 + c) * 1.25e-6 * up_share * r for r in rails] for c in fit["pump_codes"]]
    fit["pump_down_a"] = [[(16 + c) * 1.25e-6 * r for r in rails] for c in fit["pump_codes"]]
    return fit


def run(model, controls, cycles):
    edges = []
    for _ in range(cycles):
        edges += model.cycle(controls)
    return edges


def locked(fit, cycles=1500, **changes):
    model = plant.Plant(fit, FREF)
    run(model, IDLE, 40)
    run(model, dict(IDLE, cp_en=1), 32)
    run(model, dict(IDLE, cp_en=1, force=0, pfd_hold=0, **changes), cycles)
    return model


# OPEN LOOP

def test_forced_frequency_and_count_follow_the_curve():
    fit = plant.typical_fit()
    model = plant.Plant(fit, FREF)
    for tap, vtune in ((1, VDD / 3), (2, 2 * VDD / 3)):
        run(model, dict(IDLE, tap=tap), 32)
        assert model.vtune == pytest.approx(vtune, abs=0.5e-3)
        expected = float(np.interp(vtune, fit["vco_vtune"], fit["vco_hz"][9]))
        # the curve is a monotone cubic through the points, so it sits near the straight line
        assert model.frequency_hz == pytest.approx(expected, rel=0.01)
        count = len(run(model, dict(IDLE, tap=tap), 512))
        assert abs(count - calibration.count(model.frequency_hz, FREF, 512)) <= 1


def test_count_of_a_known_line_is_exact_and_slips_are_counted():
    # 4.0 GHz + 3.5 GHz/V (v - VDD/2) at VDD/3 is 3.7958 GHz, 0.94896 of the target
    model = plant.Plant(linear_fit(), FREF)
    run(model, dict(IDLE, tap=1), 32)
    rate = (4.0e9 - 3.5e9 * VDD / 6) / 16 / FREF
    edges = run(model, dict(IDLE, tap=1), 1000)
    assert abs(len(edges) - 1000 * rate) <= 1
    assert np.all((np.array(edges) >= 0) & (np.array(edges) < 1 / FREF))

    fast = plant.Plant(linear_fit(at_middle=5.48e9), FREF)
    run(fast, dict(IDLE, tap=2), 32)
    edges = run(fast, dict(IDLE, tap=2), 1000)
    expected = 1000 * (5.48e9 + 3.5e9 * VDD / 6) / 16 / FREF
    assert abs(len(edges) - expected) <= 1


def test_oscillator_off_gives_no_edges_and_scale_moves_the_count():
    model = plant.Plant(linear_fit(), FREF)
    assert run(model, dict(IDLE, vco_en=0), 100) == []
    assert model.frequency_hz == 0
    run(model, IDLE, 32)
    model.frequency_scale = 0.5
    assert abs(len(run(model, IDLE, 400)) - 200) <= 1


# CLOSED LOOP

def test_lock_from_mid_window_settles_phase_and_frequency():
    model = locked(plant.typical_fit())
    assert model.frequency_hz == pytest.approx(16 * FREF, rel=1e-6)
    assert abs(model.offset_s) < 1e-12
    assert VDD / 3 < model.vtune < 2 * VDD / 3


def test_acquisition_across_a_large_error():
    # mid-window 12% above the target: the loop must pull vtune down by about 0.14 V
    model = locked(linear_fit(at_middle=4.48e9), cycles=2500)
    assert model.frequency_hz == pytest.approx(16 * FREF, rel=1e-6)
    assert model.vtune == pytest.approx(VDD / 2 - 0.48e9 / 3.5e9, abs=2e-3)


def test_pump_mismatch_gives_the_static_offset_of_the_reset_pulse():
    # Equal charge each cycle. fb_clk early: Iup t_reset = Idn (t_reset - offset).
    # fb_clk late: Iup (offset + t_reset) = Idn t_reset.
    fit = linear_fit(up_share=1.1)
    model = locked(fit, cycles=2500)
    assert model.offset_s == pytest.approx(fit["reset_s"] * (1 - 1.1), rel=0.02)
    fit = linear_fit(up_share=0.9)
    model = locked(fit, cycles=2500)
    assert model.offset_s == pytest.approx(fit["reset_s"] * (1 / 0.9 - 1), rel=0.02)


def test_small_step_follows_the_sampled_linear_model():
    fit = linear_fit()
    model = locked(fit, cycles=1500)
    run_controls = dict(IDLE, cp_en=1, force=0, pfd_hold=0)
    step = 30e-12
    # Retarding the divider's phase delays every later fb_clk edge, as a reference step would.
    # The edge already on its way through the divider delay comes first, so it is dropped.
    model.phase -= step * model.frequency_hz
    model.cycle(run_controls)
    offsets = []
    for _ in range(300):
        model.cycle(run_controls)
        offsets.append(model.offset_s)
    parts = fit["filter"]
    loop = zdomain.LoopParams(icp=40e-6, kvco=3.5e9, n=16, fref=FREF, reset_s=fit["reset_s"],
                              delay_s=fit["divider_delay_s"], **parts)
    _, expected = zdomain.step_response(loop, step, 300)
    assert np.max(np.abs(np.array(offsets) - expected)) < 0.05 * step


def test_held_pfd_and_stopped_reference():
    model = locked(plant.typical_fit(), cycles=800)
    vtune = model.vtune
    run(model, dict(IDLE, cp_en=1, force=0, pfd_hold=1), 50)
    assert model.vtune == pytest.approx(vtune, abs=1e-4)

    model = locked(plant.typical_fit(), cycles=800)
    controls = dict(IDLE, cp_en=1, force=0, pfd_hold=0)
    for _ in range(20):
        model.cycle(controls, reference_edge=False)
    # only down pulses run, so vtune falls and the pulses fill the periods
    assert model.vtune < vtune - 0.05
    assert model.pulses["up"] == []
    assert model.pulses["down"][0] == (0.0, pytest.approx(1 / FREF))


def test_pump_clips_near_the_rail():
    model = plant.Plant(plant.typical_fit(), FREF)
    run(model, IDLE, 40)
    run(model, dict(IDLE, cp_en=1, force=0, pfd_hold=0, vco_en=0), 3000)
    assert VDD - 0.1 < model.vtune <= VDD


# FIT CHECK

def broken(change):
    fit = copy.deepcopy(plant.typical_fit())
    change(fit)
    return fit


@pytest.mark.parametrize("fit", [
    broken(lambda fit: fit.pop("reset_s")),
    broken(lambda fit: fit.pop("vco_hz")),
    broken(lambda fit: fit["filter"].pop("c1")),
    broken(lambda fit: fit["vco_hz"].pop()),
    broken(lambda fit: fit["vco_hz"][3].reverse()),
    broken(lambda fit: fit["vco_hz"][3].__setitem__(2, float("nan"))),
    broken(lambda fit: fit["pump_up_a"][0].__setitem__(4, -1e-6)),
    broken(lambda fit: fit.__setitem__("pump_vtune", fit["pump_vtune"][1:])),
    broken(lambda fit: fit.__setitem__("divider_delay_s", "late")),
    broken(lambda fit: fit.__setitem__("lock_delay_s", "late")),
    broken(lambda fit: fit.__setitem__("lock_delay_s", -1e-12)),
    broken(lambda fit: fit.__setitem__("pump_codes", [0, 16, 64])),
    broken(lambda fit: fit.__setitem__("pump_codes", [0, 16, 9])),
    "not a fit",
])
def test_missing_or_garbled_fit_fails(fit):
    with pytest.raises(plant.FitError):
        plant.Plant(fit, FREF)


def test_missing_control_fails():
    model = plant.Plant(plant.typical_fit(), FREF)
    controls = dict(IDLE)
    controls.pop("tap")
    with pytest.raises(KeyError):
        model.cycle(controls)
    with pytest.raises(ValueError):
        model.cycle(dict(IDLE, band=16))
    with pytest.raises(ValueError):
        model.cycle(dict(IDLE, trim=64))
    model.cycle(dict(IDLE, trim=63))


def test_a_measured_lock_delay_is_carried_and_an_absent_one_left_out():
    fit = plant.typical_fit()
    assert "lock_delay_s" not in plant.check_fit(fit)
    fit["lock_delay_s"] = 281e-12
    assert plant.check_fit(fit)["lock_delay_s"] == pytest.approx(281e-12)
