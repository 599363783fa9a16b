import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lock_delay  # noqa: E402
from spice import BenchError  # noqa: E402


def clock(period, delay, stop, high_share=0.5, edge=20e-12, step=1e-12, vdd=0.7):
    """Trapezoidal clock whose rising edges start at delay + k * period."""
    time = np.arange(0.0, stop, step)
    phase = (time - delay) % period
    high = high_share * period
    wave = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0.0, 1.0)
    return time, vdd * wave


# DELAY

def test_edge_delay_reads_a_known_shift():
    time, reference = clock(4e-9, 0.5e-9, 24e-9)
    _, delayed = clock(4e-9, 0.75e-9, 24e-9)
    assert lock_delay.edge_delay(time, reference, delayed, 0.35, "rise", 2e-9) == pytest.approx(250e-12, abs=0.5e-12)
    assert lock_delay.edge_delay(time, reference, delayed, 0.35, "fall", 2e-9) == pytest.approx(250e-12, abs=0.5e-12)


def test_edge_delay_is_negative_when_the_order_is_swapped():
    time, reference = clock(4e-9, 0.5e-9, 24e-9)
    _, delayed = clock(4e-9, 0.75e-9, 24e-9)
    assert lock_delay.edge_delay(time, delayed, reference, 0.35, "rise", 2e-9) == pytest.approx(-250e-12, abs=0.5e-12)


def test_edge_delay_pairs_a_rising_edge_with_a_falling_one():
    time, reference = clock(4e-9, 0.5e-9, 24e-9)
    # A 170 ps pulse that starts 20 ps after each reference edge ends 190 ps after it.
    _, pulse = clock(4e-9, 0.52e-9, 24e-9, high_share=0.17e-9 / 4e-9)
    end = lock_delay.edge_delay(time, reference, pulse, 0.35, "rise", 2e-9, "fall")
    assert end == pytest.approx(190e-12, abs=1e-12)


def test_edge_delay_fails_without_edges():
    time, reference = clock(4e-9, 0.5e-9, 24e-9)
    with pytest.raises(BenchError):
        lock_delay.edge_delay(time, reference, np.full_like(time, 0.7), 0.35, "rise", 2e-9)
    with pytest.raises(BenchError):
        lock_delay.edge_delay(time, reference, reference[:-1], 0.35, "rise", 2e-9)


# PERIOD SHARE

def test_period_shares_at_the_reference_ends():
    low, high = lock_delay.period_shares(250e-12)
    assert low == pytest.approx(250e-12 * 218.75e6)
    assert high == pytest.approx(250e-12 * 281.25e6)
    with pytest.raises(BenchError):
        lock_delay.period_shares(-1e-12)


def test_deck_drives_every_trim_pin_of_the_pump_at_the_nominal_code():
    body = lock_delay.deck_body({"vdd": 0.7}, "wrdata waves v(ref_clk)")
    instance = next(line for line in body.splitlines() if line.startswith("xcp "))
    header = next(line for line in (Path(__file__).resolve().parent.parent / "spice" / "cp.sp").read_text().splitlines()
                  if line.startswith(".subckt cp "))
    assert len(instance.split()) == len(header.split())
    assert instance.split()[5:11] == ["0", "0", "0", "0", "high", "0"]
