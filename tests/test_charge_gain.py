import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import charge_gain  # noqa: E402
from spice import BenchError  # noqa: E402

OFFSETS = np.array([-100, -20, -5, 5, 20, 100]) * 1e-12
ICP = 40e-6


@pytest.fixture
def run(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt refbuf ref_in ref_clk vdd vss\n.ends refbuf\n")
    return {"netlist": netlist, "vdd": 0.7}


# SLOPE

def test_slope_of_an_ideal_pump_is_its_current():
    charges = ICP * OFFSETS - 0.13e-15
    assert charge_gain.gain_slope(OFFSETS, charges) == pytest.approx(ICP, rel=1e-12)
    assert charge_gain.gain_slope(OFFSETS[::-1], charges[::-1]) == pytest.approx(ICP, rel=1e-12)


def test_slope_catches_a_doubled_current_and_a_swapped_sign():
    assert charge_gain.gain_slope(OFFSETS, 2 * ICP * OFFSETS) == pytest.approx(2 * ICP, rel=1e-12)
    assert charge_gain.gain_slope(OFFSETS, -ICP * OFFSETS) == pytest.approx(-ICP, rel=1e-12)


def test_slope_of_two_offsets_is_their_difference_quotient():
    assert charge_gain.gain_slope([-20e-12, 20e-12], [-0.9e-15, 0.7e-15]) == pytest.approx(1.6e-15 / 40e-12)


def test_slope_rejects_garbled_input():
    with pytest.raises(BenchError):
        charge_gain.gain_slope([5e-12, 5e-12], [0.1e-15, 0.2e-15])
    with pytest.raises(BenchError):
        charge_gain.gain_slope([5e-12], [0.1e-15])
    with pytest.raises(BenchError):
        charge_gain.gain_slope(OFFSETS, np.append(ICP * OFFSETS[:-1], np.nan))
    with pytest.raises(BenchError):
        charge_gain.gain_slope(OFFSETS, ICP * OFFSETS[:-1])
    with pytest.raises(BenchError):
        charge_gain.gain_slope([], [])


# EDGES

def test_offset_check_passes_the_set_offset_and_catches_a_swapped_edge():
    charge_gain.check_offset(20e-12, 20.015e-12)
    charge_gain.check_offset(-5e-12, -5.3e-12)
    with pytest.raises(BenchError):
        charge_gain.check_offset(20e-12, -20e-12)
    with pytest.raises(BenchError):
        charge_gain.check_offset(5e-12, 10e-12)
    with pytest.raises(BenchError):
        charge_gain.check_offset(5e-12, np.nan)


def test_overlap_runs_from_the_later_rise_to_the_earlier_fall():
    values = {"up_rise": 49e-12, "dn_rise": 37e-12, "up_fall": 150e-12, "dn_fall": 146e-12}
    assert charge_gain.overlap(values) == pytest.approx(97e-12)
    values = {"up_rise": 49e-12, "dn_rise": 132e-12, "up_fall": 240e-12, "dn_fall": 236e-12}
    assert charge_gain.overlap(values) == pytest.approx(104e-12)


def test_labels_name_the_sign_and_size_of_the_offset():
    assert charge_gain.label(-20e-12) == "m20ps"
    assert charge_gain.label(5e-12) == "p5ps"
    assert charge_gain.label(2.5e-12) == "p2p5ps"


# DECKS

def test_deck_holds_vcp_and_sets_the_offset_for_every_cycle(run):
    body, names = charge_gain.pulsed_deck(run, 49, 0.7 * 2 / 3, -20e-12, 24, 10e-12)
    assert "vhold_cp vcp 0 0.466667" in body
    assert "vsense vcp_pump vcp 0" in body
    assert re.search(r"^xcp up upb dn dnb high 0 0 0 high high high ibias ncomp vcp_pump vdd 0 cp$", body, re.M)
    period = 4e-9
    reference = re.search(r"^vref_source .*pulse\(0 \{vdd\} (\S+) .* (\S+)\)$", body, re.M)
    feedback = re.search(r"^vfb_source .*pulse\(0 \{vdd\} (\S+) .* (\S+)\)$", body, re.M)
    assert float(reference.group(1)) == pytest.approx(period / 2)
    assert float(feedback.group(1)) - float(reference.group(1)) == pytest.approx(-20e-12)
    assert float(reference.group(2)) == float(feedback.group(2)) == pytest.approx(period)
    assert "xref_buffer ref_in ref_clk vdd 0 refbuf" in body


def test_deck_takes_the_charge_over_the_last_cycle_only(run):
    body, names = charge_gain.pulsed_deck(run, 3, 0.35, 5e-12, 24, 10e-12)
    window = re.search(r"^\.meas tran charge integ i\(vsense\) from=(\S+) to=(\S+)$", body, re.M)
    start, stop = float(window.group(1)), float(window.group(2))
    last_edge = 2e-9 + 23 * 4e-9
    assert stop - start == pytest.approx(4e-9)
    assert start < last_edge < stop
    assert start > last_edge - 4e-9 / 2
    assert re.search(rf"^\.tran \S+ {stop:.6e} ", body, re.M)
    for name in ("offset", "up_rise", "up_fall", "dn_rise", "dn_fall"):
        assert re.search(rf"^\.meas tran {name} trig v\(ref_clk\) val=\{{vdd/2\}} rise=24 targ ", body, re.M)
    assert names == ["charge", "offset", "up_rise", "up_fall", "dn_rise", "dn_fall"]


def test_deck_rejects_an_offset_outside_the_window_and_vcp_outside_the_supply(run):
    with pytest.raises(BenchError):
        charge_gain.pulsed_deck(run, 16, 0.35, 1.1e-9, 24, 10e-12)
    with pytest.raises(BenchError):
        charge_gain.pulsed_deck(run, 16, 0.75, 5e-12, 24, 10e-12)
    with pytest.raises(BenchError):
        charge_gain.pulsed_deck(run, 64, 0.35, 5e-12, 24, 10e-12)


def test_held_deck_steers_each_current_to_vcp_at_the_code(run):
    body, names = charge_gain.held_deck(3, 0.35)
    assert "vhold_cp vcp 0 0.350000" in body
    assert "xcp_up high 0 0 high high high 0 0 0 0 high ibias_up ncomp_up vcp_up vdd 0 cp" in body
    assert "xcp_dn 0 high high 0 high high 0 0 0 0 high ibias_dn ncomp_dn vcp_dn vdd 0 cp" in body
    assert names == ["held_up", "held_dn"]


def test_gain_needs_twenty_cycles_and_two_offsets_before_any_run(run, tmp_path):
    with pytest.raises(BenchError):
        charge_gain.pulsed_gain(run, tmp_path, 16, 0.35, cycles=19)
    with pytest.raises(BenchError):
        charge_gain.pulsed_gain(run, tmp_path, 16, 0.35, offsets_s=(5e-12, 5e-12))
    assert not list(tmp_path.glob("*.sp"))


def test_wire_loads_leave_out_the_filter_when_asked():
    with_filter = charge_gain.detector_wire_loads("vcp_pump")
    without = charge_gain.detector_wire_loads("vcp_pump", filter_nets=False)
    assert "cw_vcp vcp_pump 0 {1f*cap_scale*wire_scale}" in without
    assert "vtune" in with_filter and "vtune" not in without and "vforce" not in without
