import sys
import threading
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice  # noqa: E402


def test_measures_read_values_and_reject_missing_or_failed():
    output = "delay               =  1.500000e-11 targ= 2e-11\nwidth = failed\n"
    assert spice.measures(output, ["delay"]) == {"delay": 1.5e-11}
    with pytest.raises(spice.BenchError):
        spice.measures(output, ["width"])
    with pytest.raises(spice.BenchError):
        spice.measures(output, ["period"])


def test_seeded_deck_takes_its_seed_ahead_of_the_header():
    text = spice.seeded("* title\n.include header\n.option seed=1\n", 7)
    assert text.splitlines()[:3] == ["* title", ".option seed=7", ".include header"]


def test_read_wrdata_splits_columns(tmp_path):
    path = tmp_path / "wave.dat"
    np.savetxt(path, [[0.0, 1.0, 0.0, 2.0], [1e-12, 3.0, 1e-12, 4.0]])
    time, wave = spice.read_wrdata(path, ["a", "b"])
    assert np.allclose(time, [0.0, 1e-12])
    assert np.allclose(wave["a"], [1.0, 3.0])
    assert np.allclose(wave["b"], [2.0, 4.0])


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 x\n1 2 1 2\n", "0 nan 0 1\n1 2 1 2\n"])
def test_read_wrdata_rejects_empty_or_garbled(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(path, ["a", "b"])


def test_read_wrdata_rejects_a_missing_file(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.read_wrdata(tmp_path / "none.dat", ["a"])


def test_corner_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.BenchError):
        spice.corner()


def test_run_deck_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.run_deck("broken", "broken deck\nr1 a 0 1k\n.tran 1p 1n\n.include nowhere.sp\n.end\n", tmp_path)


@pytest.mark.parametrize("header, scale", [("", 1.0), (".param wire_scale=2.0\n", 2.0), (".param wire_scale=0.5\n", 0.5)])
def test_a_wire_scale_in_the_header_overrides_the_default(tmp_path, header, scale):
    (tmp_path / "header.spice").write_text(".param res_scale=1\n.param cap_scale=1\n" + header)
    (tmp_path / "cells.spice").write_text("* no cells\n")
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    body = "v1 a 0 1\nr1 a 0 {1k*wire_scale}\n.control\nop\nlet load = -1/i(v1)\nprint load\n.endc"
    output = spice.run_deck("scale", spice.deck_text("* wire scale", body, run), tmp_path / "run")
    assert spice.measures(output, ["load"])["load"] == pytest.approx(1e3 * scale, rel=1e-6)


# FILTER VALUES

LPF = """* lpf
.subckt lpf vcp vtune vforce force vdd vss r1=3.5k c1=51p c2=0.64p r3=1.2k c3=0.9p
R1 vcp c1top {r1*res_scale}
.ends lpf
"""


def test_filter_parts_come_from_the_subckt_line_at_the_corner_scales():
    parts = spice.filter_values(LPF, res_scale=1.2, cap_scale=0.8)
    assert parts == pytest.approx({"r1": 4.2e3, "c1": 40.8e-12, "c2": 0.512e-12, "r3": 1.44e3, "c3": 0.72e-12})


@pytest.mark.parametrize("text, value", [("3.5k", 3.5e3), ("51p", 51e-12), ("2meg", 2e6), ("4m", 4e-3), ("1e-9", 1e-9),
                                         ("10pF", 10e-12)])
def test_spice_numbers_take_their_suffix(text, value):
    assert spice.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", [LPF.replace(" c3=0.9p", ""), LPF.replace("lpf", "filter"), LPF.replace("3.5k", "k3")])
def test_a_netlist_without_the_filter_parts_fails(text):
    with pytest.raises(spice.BenchError):
        spice.filter_values(text)


def test_the_filter_cell_parses():
    parts = spice.filter_values((spice.SPICE / "lpf.sp").read_text())
    assert set(parts) == set(spice.FILTER_PARTS)
    assert all(value > 0 for value in parts.values())


# STEP LADDER

def stall_at(steps, folder, name="deck", message="doAnalyses: TRAN:  Timestep too small; time = 1.2e-09"):
    """An attempt that writes the deck's log, stalls at the given steps and returns the step otherwise."""
    calls = []

    def attempt(step):
        calls.append(step)
        log = folder / f"{name}.log"
        if step in steps:
            log.write_text(message + "\n")
            raise spice.BenchError(f"ngspice exited 1 on {name}.sp; see {log}")
        log.write_text("run finished\n")
        return step

    return attempt, calls


def test_ladder_runs_at_the_coarse_step_when_the_solver_allows(tmp_path):
    ladder = spice.StepLadder((3e-12, 2e-12))
    attempt, calls = stall_at(set(), tmp_path)
    assert ladder.run("deck", tmp_path, attempt) == 3e-12
    assert calls == [3e-12]
    assert ladder.last == 3e-12 and ladder.runs == {3e-12: 1, 2e-12: 0} and not ladder.stalls


def test_ladder_repeats_a_stalled_deck_finer_and_keeps_the_finer_step(tmp_path):
    ladder = spice.StepLadder((3e-12, 2e-12))
    attempt, calls = stall_at({3e-12}, tmp_path)
    assert ladder.run("deck", tmp_path, attempt) == 2e-12
    assert calls == [3e-12, 2e-12]
    assert "Timestep too small" in (tmp_path / "deck.stalled.log").read_text()
    assert ladder.stalls == ["deck at 3 ps"] and ladder.step == 2e-12
    attempt, calls = stall_at(set(), tmp_path)
    assert ladder.run("deck", tmp_path, attempt) == 2e-12
    assert calls == [2e-12]
    assert ladder.runs == {3e-12: 0, 2e-12: 2}


def test_ladder_tries_a_given_first_step_after_it_has_fallen(tmp_path):
    ladder = spice.StepLadder((3e-12, 2e-12))
    ladder.run("deck", tmp_path, stall_at({3e-12}, tmp_path)[0])
    attempt, calls = stall_at(set(), tmp_path)
    assert ladder.run("deck", tmp_path, attempt, first=3e-12) == 3e-12
    assert calls == [3e-12]
    with pytest.raises(spice.BenchError):
        ladder.run("deck", tmp_path, attempt, first=2.5e-12)


def test_ladder_raises_a_failure_that_is_not_a_stall(tmp_path):
    ladder = spice.StepLadder((3e-12, 2e-12))
    attempt, calls = stall_at({3e-12}, tmp_path, message="Error: unknown subckt: qvco")
    with pytest.raises(spice.BenchError):
        ladder.run("deck", tmp_path, attempt)
    assert calls == [3e-12] and ladder.step == 3e-12


def test_ladder_raises_when_the_log_is_missing(tmp_path):
    ladder = spice.StepLadder((3e-12, 2e-12))

    def attempt(step):
        raise spice.BenchError("ngspice is not on PATH")

    with pytest.raises(spice.BenchError):
        ladder.run("deck", tmp_path, attempt)
    assert not ladder.stalls


def test_ladder_raises_a_stall_at_its_finest_step(tmp_path):
    ladder = spice.StepLadder((3e-12, 2e-12))
    attempt, calls = stall_at({3e-12, 2e-12}, tmp_path)
    with pytest.raises(spice.BenchError):
        ladder.run("deck", tmp_path, attempt)
    assert calls == [3e-12, 2e-12]


def test_ladder_needs_falling_positive_steps():
    for steps in [(), (2e-12, 3e-12), (3e-12, 3e-12), (3e-12, 0.0)]:
        with pytest.raises(spice.BenchError):
            spice.StepLadder(steps)


def test_spiceinit_is_whole_while_threads_rewrite_it(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "osdi_path", lambda: "/models/bsimcmg.osdi")
    target = spice.write_spiceinit(tmp_path)
    expected = target.read_text()
    assert expected.endswith("osdi /models/bsimcmg.osdi\n")
    seen = set()

    def rewrite():
        for _ in range(200):
            target.unlink(missing_ok=True)
            spice.write_spiceinit(tmp_path)

    def read():
        for _ in range(2000):
            try:
                seen.add(target.read_text())
            except FileNotFoundError:
                pass

    threads = [threading.Thread(target=rewrite) for _ in range(3)] + [threading.Thread(target=read)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert seen <= {expected}
    assert [path.name for path in tmp_path.iterdir()] == [".spiceinit"]
