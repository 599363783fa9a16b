import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import linear_loop as loop  # noqa: E402


def test_second_order_loop_matches_its_closed_form():
    # With C2 and the R3 C3 pole removed and no delay, the loop is a textbook type-II loop.
    plain = loop.Loop(icp=40e-6, kvco=2e9, r1=6e3, c1=34e-12, c2=1e-21, r3=1e-3, c3=1e-21, fref=1e15)
    k = plain.icp * plain.kvco / plain.n
    wn = np.sqrt(k / plain.c1)
    zeta = wn * plain.r1 * plain.c1 / 2
    b = 1 + 2 * zeta**2
    bandwidth = wn * np.sqrt(b + np.sqrt(b**2 + 1)) / (2 * np.pi)
    assert loop.bandwidth(plain) == pytest.approx(bandwidth, rel=0.01)


def test_review_case_gives_a_slow_loop():
    # The review's example: 40 uA, 1.5 kOhm, 70 pF at 2 GHz/V closes at about 2.4 MHz with 42 degrees.
    case = loop.Loop(r1=1.5e3, c1=70e-12, c2=70e-12 / 30)
    _, margin = loop.crossover(case)
    assert loop.bandwidth(case) == pytest.approx(2.4e6, rel=0.05)
    assert margin == pytest.approx(42, abs=2)


def test_sizing_hits_the_target_bandwidth_for_either_gain():
    for kvco in (2e9, 3.56e9):
        sized = loop.size_filter(kvco)
        assert loop.bandwidth(sized) == pytest.approx(7.5e6, rel=0.01)
        assert sized.r1 * sized.kvco == pytest.approx(loop.size_filter(2e9).r1 * 2e9, rel=0.05)


def test_delay_costs_margin():
    base = loop.Loop()
    slow_reference = loop.Loop(fref=50e6)
    assert loop.crossover(slow_reference)[1] < loop.crossover(base)[1] - 5
