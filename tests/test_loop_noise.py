import re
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


def test_pump_decks_read_each_state_through_its_own_meter():
    points = [{"label": "4p0ghz", "trim": 7, "vtune": 0.38}, {"label": "4p5ghz", "trim": 4, "vtune": 0.41}]
    decks = loop_noise.pump_noise_decks(RUN, points)
    assert list(decks) == ["4p0ghz_on", "4p0ghz_off", "4p5ghz_on", "4p5ghz_off", "check"]
    for name, body in decks.items():
        assert f"noise v(meter_{name}) vhold_{name} dec" in body
        assert f"setplot noise1\nwrdata {name}.dat" in body
        assert f"hmeter_{name} meter_{name} 0 vsense_{name} 1" in body
        assert body.count("hmeter_") == 1
    assert "xcp_4p0ghz_on high 0 high 0 " in decks["4p0ghz_on"]
    assert "xcp_4p0ghz_off 0 high 0 high " in decks["4p0ghz_off"]
    assert "vhold_4p5ghz_on hold_4p5ghz_on 0 dc 0.410000 ac 1" in decks["4p5ghz_on"]
    assert all("klu" not in body.lower() for body in decks.values())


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


# NODE CAPACITANCE

CELLS = """
.subckt inv a y vdd vss
* one stage
Np y a vdd vdd pmos_lvt l=21n nfin=3 delvtrand={dvt(3)}
Nn y a vss vss nmos_lvt
+ l=21n nfin=2 delvtrand={dvt(2)}
Cw_y y vss {0.15f*cap_scale*wire_scale}
.ends inv
.subckt chain a z vdd vss
xone a mid vdd vss inv
xtwo mid z vdd vss inv
.ends chain
"""
TOP = """
xchain in out vdd 0 chain
cw_out out 0 {1f*cap_scale*wire_scale}
Nload q out vdd vdd pmos_lvt l=21n nfin=4 delvtrand={dvt(4)}
.control
run
.endc
"""
PARAMETERS = {"cap_scale": 1.0, "wire_scale": 2.0}
PER_FIN = {("pmos_lvt", 21e-9): {"gate": 40e-18, "drain": 10e-18},
           ("nmos_lvt", 21e-9): {"gate": 30e-18, "drain": 12e-18}}


def chain_load(node, parameters=PARAMETERS):
    transistors, capacitors = loop_noise.circuit(TOP, CELLS)
    return loop_noise.node_load(transistors, capacitors, node, parameters)


def test_parser_counts_fins_and_capacitors_on_an_inner_node():
    fins, fixed = chain_load("xchain.mid")
    assert dict(fins) == {("pmos_lvt", 21e-9, "drain"): 3, ("nmos_lvt", 21e-9, "drain"): 2,
                          ("pmos_lvt", 21e-9, "gate"): 3, ("nmos_lvt", 21e-9, "gate"): 2}
    assert fixed == pytest.approx(0.3e-15)
    _, single = chain_load("xchain.mid", {"cap_scale": 1.0, "wire_scale": 1.0})
    assert single == pytest.approx(0.15e-15)


def test_parser_follows_a_port_to_the_top_level_node():
    fins, fixed = chain_load("out")
    assert fins[("pmos_lvt", 21e-9, "gate")] == 4
    assert fins[("pmos_lvt", 21e-9, "drain")] == 3
    assert fins[("nmos_lvt", 21e-9, "drain")] == 2
    assert fixed == pytest.approx(2.3e-15)
    expected = 2.3e-15 + 4 * 40e-18 + 3 * 10e-18 + 2 * 12e-18
    assert loop_noise.node_capacitance((fins, fixed), PER_FIN) == pytest.approx(expected)
    doubled = {flavour: {terminal: 2 * value for terminal, value in values.items()}
               for flavour, values in PER_FIN.items()}
    assert loop_noise.node_capacitance((fins, fixed), doubled) == pytest.approx(expected + 214e-18)


@pytest.mark.parametrize("cells", [
    "",
    CELLS.replace(".ends chain", ""),
    CELLS.replace("xtwo mid z vdd vss inv", "xtwo mid z vdd vss buffer"),
    CELLS.replace("xtwo mid z vdd vss inv", "xtwo mid z vss inv"),
    CELLS.replace("nfin=3 delvtrand", "delvtrand"),
    CELLS.replace("Nn y a vss vss nmos_lvt", "+ Nn y a vss vss nmos_lvt").replace(".subckt inv a y vdd vss\n", ""),
])
def test_missing_or_garbled_netlist_fails(cells):
    with pytest.raises(BenchError):
        transistors, capacitors = loop_noise.circuit(TOP, cells)
        loop_noise.node_load(transistors, capacitors, "out", PARAMETERS)


def test_node_without_a_transistor_or_with_an_unknown_value_fails():
    with pytest.raises(BenchError):
        chain_load("nowhere")
    with pytest.raises(BenchError):
        chain_load("out", {"cap_scale": 1.0})
    load = chain_load("out")
    with pytest.raises(BenchError):
        loop_noise.node_capacitance(load, {})


def test_capacitance_deck_drives_one_terminal_of_each_device():
    body, names = loop_noise.capacitance_deck([("nmos_lvt", 21e-9), ("pmos_rvt", 42e-9)])
    assert names == ["c_check", "c_gate_0", "c_drain_0", "c_gate_1", "c_drain_1"]
    assert ("ngate_0 gate_drain_0 gate_0 0 0 nmos_lvt l=21n nfin=1 asej={junction_area(1)} adej={junction_area(1)} "
            "psej={2*fin_pitch} pdej={2*fin_pitch} delvtrand={dvt(1)}") in body
    assert "ndrain_1 drain_1 drain_gate_1 vdd vdd pmos_rvt l=42n nfin=1" in body
    assert body.count("ac 1") == 5
    assert "let c_drain_1 = -imag(i(vdrain_1))" in body
    with pytest.raises(BenchError):
        loop_noise.capacitance_deck([("resistor", 21e-9)])


# EDGE JITTER BY NODE CAPACITANCE

def test_sampled_sigma_of_a_known_node():
    # sqrt(k x 298.15 K / 1 fF) = 2.029 mV, over 50 V/ns
    sigma = loop_noise.sampled_sigma(1e-15, 50e9, 25.0)
    assert sigma == pytest.approx(2.0289e-3 / 50e9, rel=1e-4)
    assert loop_noise.sampled_sigma(2e-15, 50e9, 25.0) == pytest.approx(sigma / np.sqrt(2), rel=1e-12)
    assert loop_noise.sampled_sigma(1e-15, 100e9, 25.0) == pytest.approx(sigma / 2, rel=1e-12)
    for capacitance, slope in ((0.0, 50e9), (1e-15, 0.0), (-1e-15, 50e9)):
        with pytest.raises(BenchError):
            loop_noise.sampled_sigma(capacitance, slope, 25.0)


def test_root_sum_square_over_a_path():
    assert loop_noise.root_sum_square([30e-15, 40e-15]) == pytest.approx(50e-15)
    assert loop_noise.root_sum_square([40e-15, 30e-15, 0.0]) == pytest.approx(50e-15)
    for values in ([], [np.nan], [-1e-15]):
        with pytest.raises(BenchError):
            loop_noise.root_sum_square(values)


def ramps():
    """first falls at 20 V/ns through 0.35 V at 100 ps, second rises at 35 V/ns through it at 130 ps."""
    time_axis = np.linspace(0, 200e-12, 401)
    first = np.clip(VDD / 2 - 20e9 * (time_axis - 100e-12), 0, VDD)
    second = np.clip(VDD / 2 + 35e9 * (time_axis - 130e-12), 0, VDD)
    return time_axis, {"first": first, "second": second}


def test_path_slopes_read_each_node_at_its_crossing():
    time_axis, waves = ramps()
    rows = loop_noise.path_slopes(time_axis, waves, (("first", "fall"), ("second", "rise")), 130e-12, VDD / 2)
    assert [row[0] for row in rows] == ["first", "second"]
    assert rows[0][2] == pytest.approx(100e-12) and rows[1][2] == pytest.approx(130e-12)
    assert rows[0][3] == pytest.approx(20e9, rel=1e-6) and rows[1][3] == pytest.approx(35e9, rel=1e-6)


def test_path_slopes_with_a_swapped_edge_or_order_fail():
    time_axis, waves = ramps()
    with pytest.raises(BenchError):
        loop_noise.path_slopes(time_axis, waves, (("first", "rise"), ("second", "rise")), 130e-12, VDD / 2)
    with pytest.raises(BenchError):
        loop_noise.path_slopes(time_axis, waves, (("second", "rise"), ("first", "fall")), 130e-12, VDD / 2)
    with pytest.raises(BenchError):
        loop_noise.path_slopes(time_axis, waves, (("first", "fall"), ("second", "rise")), 90e-12, VDD / 2)


def test_path_jitter_adds_the_nodes_in_quadrature(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    header = tmp_path / "header.spice"
    header.write_text(".param cap_scale=1.0\n.param wire_scale=2\n")
    run = {**RUN, "netlist": netlist, "header": header}
    body = "xone a first vdd 0 inv\nxtwo first second vdd 0 inv\nNload q second vdd vdd pmos_lvt l=21n nfin=4\n"
    time_axis, waves = ramps()
    total, rows = loop_noise.path_jitter(run, body, (("first", "fall"), ("second", "rise")), waves, time_axis,
                                         130e-12, PER_FIN)
    first = 0.3e-15 + 3 * 10e-18 + 2 * 12e-18 + 3 * 40e-18 + 2 * 30e-18
    second = 0.3e-15 + 3 * 10e-18 + 2 * 12e-18 + 4 * 40e-18
    assert rows[0]["capacitance_f"] == pytest.approx(first) and rows[1]["capacitance_f"] == pytest.approx(second)
    expected = np.hypot(loop_noise.sampled_sigma(first, 20e9, RUN["temp"]),
                        loop_noise.sampled_sigma(second, 35e9, RUN["temp"]))
    assert total == pytest.approx(expected, rel=1e-5)


def test_divider_deck_saves_every_stage_on_the_path():
    body, probes = loop_noise.divider_deck(RUN)
    assert probes[0] == "i_tap" and probes[-1] == "fb_clk" and len(probes) == 9
    assert ".save v(i_tap) v(xdiv16.eval1)" in body
    assert "wrdata divider_edges.dat v(i_tap) v(xdiv16.eval1)" in body
    assert f".tran {loop_noise.EDGE_STEP:.3e}" in body


def test_spur_deck_runs_at_the_step_given(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt refbuf ref_in ref_clk vdd vss\n.ends refbuf\n")
    point = {"fref": 250e6, "vtune": 0.38, "trim": 9, "label": "4p0ghz"}
    body = loop_noise.spur_deck({**RUN, "netlist": netlist}, point, 0.0, 4e-12)
    assert ".tran 4e-12 " in body and " 0 4e-12\n" in body
    assert loop_noise.SPUR_STEPS[0] == 4e-12 and loop_noise.SPUR_STEPS[-1] == 2e-12


def fake_spur_runs(monkeypatch, stalling, amplitude=10e-6, fref=250e6):
    """spice.run_deck for the spur deck: a stall at the first step in the folders named stalling,
    else a ref_clk square wave and a vtune ripple of amplitude at fref."""
    steps = []

    def run_deck(name, text, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        step = float(re.search(r"^\.tran (\S+)", text, re.MULTILINE).group(1))
        steps.append((folder.name, step))
        if folder.name in stalling and step == loop_noise.SPUR_STEPS[0]:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise BenchError("ngspice reported a stall")
        time_axis = np.linspace(0, 10 / fref, 4001)
        clock = VDD * (np.mod(time_axis * fref + 0.75, 1) < 0.5)
        vtune = 0.38 + amplitude * np.cos(2 * np.pi * fref * time_axis)
        rows = np.column_stack([time_axis, vtune, time_axis, clock])
        np.savetxt(folder / "spur.dat", rows)
        (folder / f"{name}.log").write_text("ok\n")
        return "ok"

    monkeypatch.setattr(loop_noise.spice, "run_deck", run_deck)
    return steps


def test_spur_runs_each_on_a_ladder_of_their_own(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt refbuf ref_in ref_clk vdd vss\n.ends refbuf\n")
    run = {**RUN, "netlist": netlist, "header": tmp_path / "header.spice"}
    point = {"fref": 250e6, "vtune": 0.38, "trim": 9, "label": "4p0ghz", "kvco": 3e9}
    for order in (["a", "b"], ["b", "a"]):
        steps = fake_spur_runs(monkeypatch, stalling={"a"})
        results = {name: loop_noise.spur(run, point, 0.0, tmp_path / order[0] / name) for name in order}
        assert results["a"]["step_s"] == loop_noise.SPUR_STEPS[1]
        assert results["b"]["step_s"] == loop_noise.SPUR_STEPS[0]
        assert [step for folder, step in steps if folder == "b"] == [loop_noise.SPUR_STEPS[0]]
        # 3 GHz/V x 10 uV / (2 x 250 MHz)
        assert results["b"]["spur_dbc"] == pytest.approx(20 * np.log10(6e-5), abs=0.05)
