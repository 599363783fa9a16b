import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lock_window  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7
PERIOD = 1 / lock_window.FREF
STEP = 0.5e-12
RAMP = 10e-12


def pulses(time, spans):
    """0 to VDD pulses whose 50% points are the given (rise, fall) pairs, with RAMP edges."""
    wave = np.zeros_like(time)
    for rise, fall in spans:
        up = np.clip((time - rise) / RAMP + 0.5, 0.0, 1.0)
        down = np.clip((fall - time) / RAMP + 0.5, 0.0, 1.0)
        wave = np.maximum(wave, np.minimum(up, down))
    return VDD * wave


def detector_waves(sides=lock_window.SIDES, late=250e-12, fb_late=270e-12, up_end=150e-12, dn_end=160e-12):
    """Clocks, detector outputs and the two delayed clocks, each pulse ending a fixed time after the later edge."""
    reference, feedback = lock_window.source_edges(sides)
    time = np.arange(0.0, lock_window.stop_time(sides), STEP)
    later = np.maximum(reference, feedback)
    wave = {
        "ref_clk": pulses(time, [(r, r + PERIOD / 2) for r in reference]),
        "fb_clk": pulses(time, [(f, f + PERIOD / 2) for f in feedback]),
        "up": pulses(time, [(r + 15e-12, t + up_end) for r, t in zip(reference, later)]),
        "dn": pulses(time, [(f + 15e-12, t + dn_end) for f, t in zip(feedback, later)]),
        "ref_late": pulses(time, [(r + late, r + late + PERIOD / 2) for r in reference]),
        "fb_late": pulses(time, [(f + fb_late, f + fb_late + PERIOD / 2) for f in feedback]),
    }
    return time, wave


# SCHEDULE

def test_a_lag_puts_the_feedback_edge_late_and_a_lead_early():
    reference, feedback = lock_window.source_edges(("lag", "lead"), offset=40e-12, period=4e-9, first=1e-9)
    assert reference == pytest.approx([1e-9, 5e-9])
    assert feedback - reference == pytest.approx([40e-12, -40e-12])
    with pytest.raises(BenchError):
        lock_window.source_edges(("lag", "late"))
    with pytest.raises(BenchError):
        lock_window.source_edges(())


def test_clock_corners_run_forward_through_the_rising_midpoints():
    text = lock_window.pwl_clock([1e-9, 5e-9], 4e-9, 50e-12)
    points = text[len("pwl("):-1].split()
    times = [float(value) for value in points[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert times[1:3] == pytest.approx([0.975e-9, 1.025e-9])
    assert times[3] == pytest.approx(2.975e-9)


def test_the_run_outlasts_the_last_sampling_edge():
    reference, _ = lock_window.source_edges()
    assert lock_window.stop_time() > reference[-1] + 400e-12


# WINDOWS

def test_known_windows_on_each_side():
    time, wave = detector_waves()
    cycles = lock_window.cycle_windows(time, wave, VDD / 2, PERIOD)
    assert [side for side, _ in cycles] == list(lock_window.SIDES)
    # Lag: ref_late 250 ps after the reference edge, the pulse ending 160 ps after the
    # feedback edge 40 ps later, so 50 ps to spare and 90 ps of window.
    # Lead: fb_late 270 ps after the feedback edge, the pulse ending 160 ps after the
    # reference edge 40 ps later: 110 ps.
    for side, window in cycles:
        assert window == pytest.approx({"lag": 90e-12, "lead": 110e-12}[side], abs=0.2e-12)


def test_the_pulse_ends_where_the_later_of_up_and_dn_falls():
    time, wave = detector_waves(up_end=175e-12, dn_end=150e-12)
    windows = dict(lock_window.cycle_windows(time, wave, VDD / 2, PERIOD))
    assert windows["lag"] == pytest.approx(75e-12, abs=0.2e-12)
    assert windows["lead"] == pytest.approx(95e-12, abs=0.2e-12)


def test_a_window_closed_before_the_pulse_ends_is_negative():
    time, wave = detector_waves(late=180e-12, dn_end=200e-12, up_end=100e-12)
    windows = dict(lock_window.cycle_windows(time, wave, VDD / 2, PERIOD))
    assert windows["lag"] == pytest.approx(-20e-12, abs=0.2e-12)


def test_missing_or_garbled_waveforms_fail():
    time, wave = detector_waves()
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, {name: values for name, values in wave.items() if name != "fb_late"},
                                  VDD / 2, PERIOD)
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, dict(wave, up=wave["up"][:-1]), VDD / 2, PERIOD)
    garbled = wave["dn"].copy()
    garbled[100] = np.nan
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, dict(wave, dn=garbled), VDD / 2, PERIOD)
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, dict(wave, fb_clk=np.zeros_like(time)), VDD / 2, PERIOD)
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, dict(wave, fb_late=np.zeros_like(time)), VDD / 2, PERIOD)
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, dict(wave, up=np.full_like(time, VDD)), VDD / 2, PERIOD)
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, dict(wave, ref_clk=np.zeros_like(time)), VDD / 2, PERIOD)


def test_coinciding_edges_read_no_side():
    time, wave = detector_waves()
    with pytest.raises(BenchError):
        lock_window.cycle_windows(time, dict(wave, fb_clk=wave["ref_clk"]), VDD / 2, PERIOD)


# ONE DIE

def test_die_windows_average_each_side():
    cycles = [("lag", 60e-12), ("lag", 60.4e-12), ("lead", 70e-12), ("lead", 70.2e-12)]
    die = lock_window.die_windows(cycles)
    assert die["lag"] == pytest.approx(60.2e-12)
    assert die["lead"] == pytest.approx(70.1e-12)


def test_die_windows_fail_off_the_schedule_or_apart():
    with pytest.raises(BenchError):
        lock_window.die_windows([("lead", 60e-12), ("lead", 60e-12), ("lag", 70e-12), ("lag", 70e-12)])
    with pytest.raises(BenchError):
        lock_window.die_windows([("lag", 60e-12), ("lag", 60e-12), ("lead", 70e-12)])
    with pytest.raises(BenchError):
        lock_window.die_windows([("lag", 60e-12), ("lag", 62e-12), ("lead", 70e-12), ("lead", 70e-12)])


# OVER THE SEEDS

def test_side_statistics_of_a_known_set():
    result = lock_window.side_statistics([1.0, 2.0, 3.0, 4.0, 5.0])
    sigma = np.sqrt(2.5)
    assert result["mean"] == pytest.approx(3.0)
    assert result["sigma"] == pytest.approx(sigma)
    assert result["low"] == pytest.approx(3.0 - 3 * sigma)
    assert result["high"] == pytest.approx(3.0 + 3 * sigma)


def test_side_statistics_refuse_too_few_or_non_finite_values():
    with pytest.raises(BenchError):
        lock_window.side_statistics([1.0])
    with pytest.raises(BenchError):
        lock_window.side_statistics([1.0, np.nan, 2.0])


def test_rows_pick_the_worst_side_in_either_order():
    narrow = {"mean": 60.0, "sigma": 5.0, "low": 45.0, "high": 75.0}
    wide = {"mean": 90.0, "sigma": 2.0, "low": 84.0, "high": 96.0}
    for lag, lead in ((narrow, wide), (wide, narrow)):
        rows = lock_window.row_figures({"lag": lag, "lead": lead})
        assert rows == {"least": 45.0, "widest": 96.0}


def test_rows_take_each_bound_from_its_own_side():
    # The narrower mean carries the larger sigma, so the widest bound comes from it.
    spread = {"mean": 70.0, "sigma": 10.0, "low": 40.0, "high": 100.0}
    steady = {"mean": 80.0, "sigma": 1.0, "low": 77.0, "high": 83.0}
    for lag, lead in ((spread, steady), (steady, spread)):
        assert lock_window.row_figures({"lag": lag, "lead": lead}) == {"least": 40.0, "widest": 100.0}


def test_rows_need_both_sides():
    with pytest.raises(BenchError):
        lock_window.row_figures({"lag": {"mean": 1.0, "sigma": 0.1, "low": 0.7, "high": 1.3}})


# DECK

def test_deck_seeds_ahead_of_the_header_and_carries_mismatch():
    body = lock_window.deck_body({"vdd": VDD}, "seed07.dat")
    text = lock_window.seeded("lock window\n.include globals.sp\n.include header.spice\n" + body, 7)
    lines = text.splitlines()
    assert lines[1] == ".option seed=7"
    assert ".param mismatch=1" in body
    assert "xlock_delay ref_clk ref_late vdd 0 lock_delay" in body
    assert "xfb_delay fb_clk fb_late vdd 0 lock_delay" in body
    for net in lock_window.COLUMNS:
        assert f"Npin_{net}_n pin_{net} {net} 0 0 nmos_lvt" in body
        assert f"cw_{net} {net} 0 " in body
    assert f"chgtol={lock_window.CHARGE_TOLERANCE:.3g}" in body


def test_deck_connects_every_port_of_the_pump():
    body = lock_window.deck_body({"vdd": VDD}, "seed01.dat")
    ports = lock_window.settle.subckt_ports("cp.sp", "cp")
    line = next(line for line in body.splitlines() if line.startswith("xcp "))
    assert len(line.split()) == len(ports) + 2
    assert line.split()[1:5] == ["up", "upb", "dn", "dnb"] and line.endswith(" vcp vdd 0 cp")
