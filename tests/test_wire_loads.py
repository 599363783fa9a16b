import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import wire_loads  # noqa: E402
from wire_loads import WireLoadError  # noqa: E402

LIMITS = """
[[spec]]
name = "coverage_low"
figure = "vco.fmin_ghz"
max = 3.5
unit = "GHz"

[[spec]]
name = "coverage_high"
figure = "vco.fmax_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "lock_count"
figure = "loop.count_error_cycles"
max = 0
unit = "cycles"

[[spec]]
name = "reference_spur"
figure = "vco.spur_dbc"
max = -35
unit = "dBc"
stretch = true

[[spec]]
name = "monitor_error"
figure = "monitor.error_deg"
max = 2
unit = "deg"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]
"""

CONFIG = """
[[bench]]
name = "vco"

[[bench]]
name = "loop"

[[bench]]
name = "logic"
no_corners = "no process corner"
"""

PENDING = "agoquadringpll:spec:monitor_error        not built yet\nwire_load_doubling  not built yet\n"

BASE = """row,where,value,unit,netlist
coverage_low,tt,2.0,GHz,schematic
coverage_low,ss,1.3,GHz,schematic
coverage_low,ff,3.2,GHz,schematic
coverage_high,tt,7.6,GHz,schematic
coverage_high,ss,4.842,GHz,schematic
coverage_high,ff,11.6,GHz,schematic
lock_count,tt,0.0,cycles,schematic
lock_count,ss,0.0,cycles,schematic
lock_count,ff,0.0,cycles,schematic
logic_bench,tt,0.0,cases,schematic
"""

VCO = """row,where,value,unit,netlist
coverage_low,tt wire_scale=2.0,1.9,GHz,schematic
coverage_low,ss wire_scale=2.0,1.25,GHz,schematic
coverage_low,ff wire_scale=2.0,3.6,GHz,schematic
coverage_high,tt wire_scale=2.0,7.2,GHz,schematic
coverage_high,ss wire_scale=2.0,4.6,GHz,schematic
coverage_high,ff wire_scale=2.0,11.0,GHz,schematic
"""

LOOP = """row,where,value,unit,netlist
lock_count,tt wire_scale=2.0,0.0,cycles,schematic
lock_count,ff wire_scale=2.0,1.0,cycles,schematic
"""

LOOP_ERROR = "error: ngspice exited 1 on loop_plus.sp; see loop_plus.log"


def row(minimum=None, maximum=None, unit="ps"):
    return {"name": "r", "min": minimum, "max": maximum, "unit": unit}


def corner_run(folder, bench, corner, log):
    path = folder / bench / "spec" / bench / f"{corner}_wire_scale_2.0"
    path.mkdir(parents=True)
    (path / "command.log").write_text(log)


@pytest.fixture
def tree(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(PENDING)
    (tmp_path / "base").mkdir()
    (tmp_path / "base" / "values.csv").write_text(BASE)
    wireload = tmp_path / "wireload"
    for bench, values in (("vco", VCO), ("loop", LOOP)):
        (wireload / bench / "spec").mkdir(parents=True)
        (wireload / bench / "spec" / "values.csv").write_text(values)
        (wireload / f"{bench}.commit").write_text("52d8ade\n")
    for corner in ("tt", "ss", "ff"):
        corner_run(wireload, "vco", corner, "band 0: 1.9 GHz\ncpu_minutes = 6.31\n")
    corner_run(wireload, "loop", "tt", "count_error_cycles = 0\ncpu_minutes = 9.5\n")
    corner_run(wireload, "loop", "ss", "run plus\n" + LOOP_ERROR + "\n")
    corner_run(wireload, "loop", "ff", "count_error_cycles = 1\ncpu_minutes = 12\n")
    return tmp_path


def rows_of(tree):
    return wire_loads.read_rows(tree / "limits.toml", tree / "config.toml", tree / "pending")


def results_of(tree):
    rows = rows_of(tree)
    return rows, wire_loads.collect(rows, wire_loads.read_values(tree / "base" / "values.csv"), tree / "wireload")


# MARGINS

@pytest.mark.parametrize("figure, expected", [(2.0, 20.0), (3.0, -20.0), (2.5, 0.0)])
def test_margin_to_a_max_limit_is_headroom_below_it(figure, expected):
    assert wire_loads.margin(figure, row(maximum=2.5)) == (pytest.approx(expected), "%")


@pytest.mark.parametrize("figure, expected", [(4.842, 7.6), (4.0, -100 / 9), (9.0, 100.0)])
def test_margin_to_a_min_limit_is_excess_above_it(figure, expected):
    assert wire_loads.margin(figure, row(minimum=4.5)) == (pytest.approx(expected), "%")


def test_margin_to_a_negative_limit_divides_by_its_size():
    assert wire_loads.margin(-40.0, row(maximum=-35.0))[0] == pytest.approx(100 * 5 / 35)
    assert wire_loads.margin(-30.0, row(maximum=-35.0))[0] == pytest.approx(-100 * 5 / 35)


@pytest.mark.parametrize("limits, figure, expected", [
    ({"maximum": 0}, 0.0, 0.0), ({"maximum": 0}, 2.0, -2.0), ({"minimum": 0}, 0.25, 0.25), ({"minimum": 0}, -0.5, -0.5),
])
def test_a_zero_limit_gives_headroom_in_the_unit(limits, figure, expected):
    assert wire_loads.margin(figure, row(**limits)) == (pytest.approx(expected), "unit")


@pytest.mark.parametrize("figure, expected", [(1.5, 50.0), (2.8, 44.0)])
def test_a_row_with_both_limits_takes_the_nearer(figure, expected):
    assert wire_loads.margin(figure, row(minimum=1.0, maximum=5.0))[0] == pytest.approx(expected)


@pytest.mark.parametrize("margins, corner", [
    ({"tt": (12.0, "%"), "ss": (3.0, "%"), "ff": (8.0, "%")}, "ss"),
    ({"tt": (3.0, "%"), "ss": (12.0, "%"), "ff": (8.0, "%")}, "tt"),
    ({"tt": (8.0, "%"), "ss": (12.0, "%"), "ff": (-1.0, "%")}, "ff"),
    ({"tt": (-1.0, "%"), "ss": (12.0, "%"), "ff": (8.0, "%")}, "tt"),
])
def test_the_least_margin_is_found_in_either_order(margins, corner):
    assert wire_loads.least_at(margins)[0] == corner


def test_headroom_and_percent_are_not_ranked_together():
    with pytest.raises(WireLoadError):
        wire_loads.least([(1.0, "%"), (0.0, "unit")])


@pytest.mark.parametrize("margins, expected", [
    ({"tt": ((12.0, "%"), (9.0, "%")), "ss": ((5.0, "%"), (20.0, "%"))}, "tt ×2, ss ×1"),
    ({"tt": ((9.0, "%"), (12.0, "%")), "ss": ((20.0, "%"), (5.0, "%"))}, "tt ×1, ss ×2"),
    ({"tt": ((0.0, "unit"), (0.0, "unit"))}, ""),
])
def test_thin_margins_name_corner_and_scale(margins, expected):
    assert wire_loads.thin(margins) == expected


# VALUES

def test_values_take_the_corner_from_the_first_word(tree):
    values = wire_loads.read_values(tree / "wireload" / "vco" / "spec" / "values.csv")
    assert values[("coverage_low", "ff")] == 3.6
    assert values[("coverage_high", "ss")] == 4.6


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(WireLoadError, match="missing"):
        wire_loads.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text", [
    "",
    "name,corner,figure\ncoverage_low,tt,2.0\n",
    "row,where,value,unit,netlist\ncoverage_low,tt,2.0.1,GHz,schematic\n",
    "row,where,value,unit,netlist\ncoverage_low,tt,,GHz,schematic\n",
    "row,where,value,unit,netlist\ncoverage_low,xx,2.0,GHz,schematic\n",
    "row,where,value,unit,netlist\ncoverage_low\n",
    "row,where,value,unit,netlist\ncoverage_low,tt,2.0,GHz,schematic\ncoverage_low,tt wire_scale=2.0,2.1,GHz,schematic\n",
])
def test_a_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(WireLoadError):
        wire_loads.read_values(path)


# COLLECTION

def test_rows_take_bench_corners_and_state(tree):
    rows = {row["name"]: row for row in rows_of(tree)}
    assert rows["coverage_low"]["bench"] == "vco" and rows["coverage_low"]["corners"] == ("tt", "ss", "ff")
    assert rows["logic_bench"]["corners"] == ("tt",) and not wire_loads.scaled(rows["logic_bench"])
    assert rows["monitor_error"]["pending"] and not rows["coverage_low"]["pending"]
    assert rows["reference_spur"]["stretch"]


def test_figures_pair_up_and_a_failure_carries_its_error_line(tree):
    _, results = results_of(tree)
    assert results["coverage_low"]["ff"] == (3.2, 3.6)
    assert results["coverage_high"]["ss"] == (4.842, 4.6)
    failed = results["lock_count"]["ss"][1]
    assert isinstance(failed, wire_loads.Failure) and failed.line == LOOP_ERROR and failed.corner == "ss"
    assert results["logic_bench"] == {"tt": (0.0, "not run")}
    assert results["monitor_error"]["tt"] == ("not built", "not built")
    assert results["reference_spur"]["tt"] == ("not built", "not built")


def test_a_row_missing_without_an_error_fails(tree):
    corner = tree / "wireload" / "loop" / "spec" / "loop" / "ss_wire_scale_2.0" / "command.log"
    corner.write_text("run plus\ncpu_minutes = 9\n")
    with pytest.raises(WireLoadError, match="lock_count is missing at ss"):
        results_of(tree)


def test_a_bench_that_was_not_run_fails(tree):
    (tree / "wireload" / "vco" / "spec" / "values.csv").unlink()
    with pytest.raises(WireLoadError, match="missing"):
        results_of(tree)


def test_a_row_missing_from_the_wire_scale_1_run_fails(tree):
    base = tree / "base" / "values.csv"
    base.write_text("\n".join(line for line in BASE.splitlines() if not line.startswith("coverage_high,ss")) + "\n")
    with pytest.raises(WireLoadError, match="coverage_high is missing at ss"):
        results_of(tree)


def test_a_python_exception_counts_as_the_failure(tree):
    corner = tree / "wireload" / "loop" / "spec" / "loop" / "ss_wire_scale_2.0" / "command.log"
    corner.write_text("Traceback (most recent call last):\n  File x\nValueError: no edges in window\n")
    _, results = results_of(tree)
    assert results["lock_count"]["ss"][1].line == "ValueError: no edges in window"


# TABLES

def test_tables_show_figures_changes_margins_and_failures(tree):
    rows, results = results_of(tree)
    notes = wire_loads.Notes()
    figures = wire_loads.figure_table(rows, results, notes)
    margins = wire_loads.margin_table(rows, results, notes)
    line = next(text for text in figures.splitlines() if text.startswith("| coverage_low "))
    assert "| 3.2 | 3.6 | +0.4 |" in line
    line = next(text for text in margins.splitlines() if text.startswith("| coverage_high "))
    assert "| 7.6% | 2.2% |" in line and line.endswith("| 2.2% at ss | ss ×1, ss ×2 |")
    line = next(text for text in margins.splitlines() if text.startswith("| lock_count "))
    assert "| 0 cycles | failed [1] |" in line and line.endswith("| failed at ss |  |")
    assert notes.lines == [f"loop at ss: {LOOP_ERROR}"]
    assert any(text.startswith("| reference_spur (stretch) ") for text in margins.splitlines())
    line = next(text for text in margins.splitlines() if text.startswith("| logic_bench "))
    assert "| 0 cases | not run | — | — | — | — |" in line


def test_the_binding_table_leaves_out_stretch_rows(tree):
    rows, results = results_of(tree)
    table = wire_loads.margin_table(rows, results, wire_loads.Notes(), binding_only=True)
    assert "reference_spur" not in table and "coverage_low" in table


def test_cpu_minutes_show_failed_corners(tree):
    table = wire_loads.cpu_table(tree / "wireload", ["vco", "loop"])
    assert "| vco | 6.3 | 6.3 | 6.3 |" in table
    assert "| loop | 9.5 | failed | 12.0 |" in table


def test_the_document_names_its_sources(tree):
    rows, results = results_of(tree)
    text = wire_loads.document(rows, results, tree / "base" / "values.csv", "a436ae0", tree / "wireload",
                               ["vco", "loop"])
    first = text.splitlines()[0]
    assert first.startswith("Generated by doc/wire_loads.py") and "a436ae0" in first and "52d8ade (vco)" in first


def test_the_base_commit_comes_from_a_ci_folder_or_must_be_given(tmp_path):
    folder = tmp_path / "ci_a436ae0"
    folder.mkdir()
    assert wire_loads.base_commit(folder / "values.csv", None) == "a436ae0"
    assert wire_loads.base_commit(tmp_path / "values.csv", "3c5cb21") == "3c5cb21"
    with pytest.raises(WireLoadError):
        wire_loads.base_commit(tmp_path / "values.csv", None)


def test_a_missing_commit_record_fails(tree):
    (tree / "wireload" / "loop.commit").unlink()
    with pytest.raises(WireLoadError, match="loop.commit"):
        wire_loads.wireload_commits(tree / "wireload", ["vco", "loop"])


def test_the_project_rows_read():
    rows = {row["name"]: row for row in wire_loads.read_rows()}
    assert rows["iq_phase_error"]["max"] == 2.5 and rows["i_leads_q"]["min"] == 20
    assert {row["bench"] for row in rows.values() if wire_loads.scaled(row)} == {
        "vco", "iq", "starts", "monitor", "model", "noise", "settle", "loop"}


def test_a_row_built_since_the_wire_scale_1_run_shows_its_new_figures(tree):
    path = tree / "wireload" / "vco" / "spec" / "values.csv"
    path.write_text(VCO + "".join(f"reference_spur,{corner} wire_scale=2.0,-40.0,dBc,schematic\n" for corner in ("tt", "ss", "ff")))
    rows, results = results_of(tree)
    assert results["reference_spur"]["ss"] == ("not in run", -40.0)
    margins = wire_loads.margin_table(rows, results, wire_loads.Notes())
    line = next(text for text in margins.splitlines() if text.startswith("| reference_spur "))
    assert "| not in run | 14.3% |" in line


def test_a_row_left_out_of_values_takes_the_figure_its_run_printed(tree):
    (tree / "wireload" / "loop" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    _, results = results_of(tree)
    assert results["lock_count"]["tt"] == (0.0, 0.0)
    assert results["lock_count"]["ff"] == (0.0, 1.0)
    assert isinstance(results["lock_count"]["ss"][1], wire_loads.Failure)


def test_a_garbled_printed_figure_fails(tree):
    (tree / "wireload" / "loop" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    log = tree / "wireload" / "loop" / "spec" / "loop" / "ff_wire_scale_2.0" / "command.log"
    log.write_text("count_error_cycles = one\n")
    with pytest.raises(WireLoadError, match="not a number"):
        results_of(tree)


def test_a_new_row_printed_but_left_out_of_values_still_shows(tree):
    for corner in ("tt", "ss", "ff"):
        log = tree / "wireload" / "vco" / "spec" / "vco" / f"{corner}_wire_scale_2.0" / "command.log"
        log.write_text("spur_dbc = -50\ncpu_minutes = 6.31\n")
    _, results = results_of(tree)
    assert results["reference_spur"]["tt"] == ("not in run", -50.0)


def test_a_new_row_printed_at_one_corner_alone_fails(tree):
    log = tree / "wireload" / "vco" / "spec" / "vco" / "tt_wire_scale_2.0" / "command.log"
    log.write_text("spur_dbc = -50\ncpu_minutes = 6.31\n")
    with pytest.raises(WireLoadError, match="reference_spur is missing at ss"):
        results_of(tree)
