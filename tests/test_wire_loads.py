import shutil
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
    add_coverage(tree)
    rows, results = results_of(tree)
    _, coverage = coverage_of(tree)
    text = wire_loads.document(rows, results, coverage, tree / "base" / "values.csv", "a436ae0", tree / "wireload",
                               ["vco", "loop"])
    first = text.splitlines()[0]
    assert first.startswith("Generated by doc/wire_loads.py") and "a436ae0" in first and "52d8ade (vco)" in first
    assert "61e0f3c (ss 0 °C)" in first and "61e0f3c (ff passives 1.2)" in first


def test_the_base_commit_comes_from_a_ci_folder_or_must_be_given(tmp_path):
    folder = tmp_path / "ci_a436ae0"
    folder.mkdir()
    assert wire_loads.base_commit(folder / "values.csv", None) == "a436ae0"
    assert wire_loads.base_commit(tmp_path / "values.csv", "3c5cb21") == "3c5cb21"
    with pytest.raises(WireLoadError):
        wire_loads.base_commit(tmp_path / "values.csv", None)


def test_a_run_folder_is_named_relative_to_its_repository(tmp_path):
    clone = tmp_path / "sweep"
    (clone / ".git").mkdir(parents=True)
    (clone / "build" / "wireload").mkdir(parents=True)
    assert wire_loads.relative_path(clone / "build" / "wireload") == Path("build/wireload")
    assert wire_loads.relative_path(ROOT / "build" / "ci_34bcf8c" / "values.csv") == Path("build/ci_34bcf8c/values.csv")
    assert wire_loads.relative_path(tmp_path / "wireload") == Path("wireload")


def test_the_document_and_note_tables_name_no_folder_of_the_machine(tree):
    add_coverage(tree)
    (tree / ".git").mkdir()
    rows, results = results_of(tree)
    _, coverage = coverage_of(tree)
    arguments = (rows, results, coverage, tree / "base" / "values.csv", "a436ae0", tree / "wireload", ["vco", "loop"])
    text = wire_loads.document(*arguments)
    assert "figures in base/values.csv (commit a436ae0" in text.splitlines()[0]
    assert "runs under wireload (commits 52d8ade (vco)" in text.splitlines()[0]
    blocks = wire_loads.note_tables(*arguments)
    assert "(base/values.csv, commit a436ae0) and 2 (`make wireload` under wireload, commits" in blocks["margins"]
    assert "`make wireload` under wireload, at the corners" in blocks["coverage"]
    for found in (text, *blocks.values()):
        assert str(tree) not in found and str(tree.parent) not in found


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


# COVERAGE

COVERAGE_LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {res_scale = 1.0, cap_scale = 1.0}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 110
params = {res_scale = 1.2, cap_scale = 1.2}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = 0
params = {res_scale = 0.8, cap_scale = 0.8}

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
name = "band_overlap"
figure = "vco.overlap_pct"
min = 15
unit = "%"
"""

# fmin, fmax and least overlap at each point, by run folder name
COVERAGE_FIGURES = {
    "tt": (2.0, 7.0, 40.0),
    "ss": (1.3, 5.0, 30.0),
    "ff": (3.0, 11.0, 50.0),
    "ss_cold": (1.2, 4.9, 14.0),
    "ff_hot_low": (2.8, 9.0, 35.0),
    "ss_passives_low": (1.9, 7.0, 16.5),
    "ff_passives_high": (1.7, 8.8, 60.0),
}

CORNER_CONDITIONS = {
    "tt": {"temp": 25.0, "vdd": 0.7, "res_scale": 1.0, "cap_scale": 1.0},
    "ss": {"temp": 110.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2},
    "ff": {"temp": 0.0, "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8},
}

VCO_ERROR = "error: no oscillation in band 15 at vtune 0.50 V"
COVERAGE_ROWS = ("coverage_low", "coverage_high", "band_overlap")
PRINTED = ("fmin_ghz", "fmax_ghz", "overlap_pct")


def header(corner, conditions):
    lines = [f"* {corner}", ".include /opt/pdk/asap7/models/ngspice/7nm_SS.pm", ".option seed=1 ",
             f".temp {conditions['temp']:g}"]
    lines += [f".param {name}={value:g}" for name, value in conditions.items() if name != "temp"]
    return "\n".join(lines) + "\n"


def coverage_run(run, corner, conditions, figures):
    """One corner folder as signoff sim names it; returns the values.csv lines of its figures."""
    settings = {name: value for name, value in conditions.items() if CORNER_CONDITIONS[corner].get(name) != value}
    folder = run / "spec" / "vco" / "_".join([corner] + [f"{name}_{value}" for name, value in sorted(settings.items())])
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header(corner, conditions))
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in zip(PRINTED, figures))
                                        + "cpu_minutes = 4.2\n")
    where = " ".join([corner] + [f"{name}={value}" for name, value in sorted(settings.items())])
    return [f"{row},{where},{value},GHz,schematic" for row, value in zip(COVERAGE_ROWS, figures)]


def write_values(run, lines):
    (run / "spec" / "values.csv").write_text("\n".join(["row,where,value,unit,netlist"] + lines) + "\n")


def crossing_conditions(crossing):
    return {**CORNER_CONDITIONS[crossing.corner], **crossing.settings, "wire_scale": 2.0}


def build_coverage(root):
    (root / "limits.toml").write_text(COVERAGE_LIMITS)
    (root / "config.toml").write_text('[[bench]]\nname = "vco"\n')
    (root / "pending").write_text("")
    wireload = root / "wireload"
    vco = wireload / "vco"
    lines = []
    for corner in wire_loads.CORNERS:
        lines += coverage_run(vco, corner, {**CORNER_CONDITIONS[corner], "wire_scale": 2.0}, COVERAGE_FIGURES[corner])
    write_values(vco, lines)
    (wireload / "vco.commit").write_text("52d8ade\n")
    for crossing in wire_loads.CROSSINGS:
        run = wireload / f"vco_{crossing.name}"
        write_values(run, coverage_run(run, crossing.corner, crossing_conditions(crossing),
                                       COVERAGE_FIGURES[crossing.name]))
        (wireload / f"vco_{crossing.name}.commit").write_text("61e0f3c\n")
    return root


@pytest.fixture
def coverage_tree(tmp_path):
    return build_coverage(tmp_path)


def coverage_of(tree):
    rows = wire_loads.read_rows(tree / "limits.toml", tree / "config.toml", tree / "pending")
    corners = wire_loads.read_corners(tree / "limits.toml")
    return rows, wire_loads.collect_coverage(rows, corners, tree / "wireload")


def table_of(tree):
    rows, points = coverage_of(tree)
    notes = wire_loads.Notes()
    return wire_loads.coverage_table(rows, points, notes), notes


def table_row(table, label):
    return next(line for line in table.splitlines() if line.startswith(f"| {label} |"))


def crossing_folder(tree, name):
    return next((tree / "wireload" / f"vco_{name}" / "spec" / "vco").iterdir())


def test_the_makefile_runs_the_crossings_that_the_document_reads():
    text = (ROOT / "Makefile").read_text().replace("\\\n", " ")
    line = next(line for line in text.splitlines() if line.startswith("CROSSING_POINTS :="))
    found = []
    for word in line.split(":=", 1)[1].split():
        name, corner, settings = word.split(":")
        found.append((name, corner, {key: float(value) for key, value in
                                     (setting.split("=") for setting in settings.split(","))}))
    assert found == [(crossing.name, crossing.corner, crossing.settings) for crossing in wire_loads.CROSSINGS]


def test_the_makefile_runs_each_crossing_with_the_wire_doubled_into_its_own_folder():
    text = (ROOT / "Makefile").read_text()
    assert "--at $${settings//,/ --at } --at wire_scale=2 --out $$run" in text
    assert "run=$(WIRELOAD)/vco_$$name;" in text and "> $$run.commit;" in text


def test_the_crossings_are_the_four_of_the_specification():
    settings = {crossing.name: (crossing.corner, crossing.settings) for crossing in wire_loads.CROSSINGS}
    assert settings == {
        "ss_cold": ("ss", {"temp": 0.0}),
        "ff_hot_low": ("ff", {"temp": 110.0, "vdd": 0.665}),
        "ss_passives_low": ("ss", {"res_scale": 0.8, "cap_scale": 0.8}),
        "ff_passives_high": ("ff", {"res_scale": 1.2, "cap_scale": 1.2}),
    }


def test_the_project_corners_read():
    corners = wire_loads.read_corners()
    assert corners["ss"] == {"temp": 110.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2}
    assert corners["ff"]["temp"] == 0.0 and corners["tt"]["vdd"] == 0.7


@pytest.mark.parametrize("text", [
    COVERAGE_LIMITS.replace('name = "ff"', 'name = "fs"'),
    COVERAGE_LIMITS.replace("vdd = 0.665", 'vdd = "low"'),
    COVERAGE_LIMITS.replace("temp = 25\n", ""),
    "[[corner\n",
])
def test_a_missing_or_garbled_corner_fails(tmp_path, text):
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(WireLoadError):
        wire_loads.read_corners(tmp_path / "limits.toml")


def test_each_point_must_run_at_its_corner_and_crossing_with_the_wire_doubled(tmp_path):
    points = {point.label: point for point in wire_loads.coverage_points(tmp_path, CORNER_CONDITIONS)}
    assert [point.label for point in points.values()][:3] == ["tt", "ss", "ff"]
    assert points["ss"].conditions == {**CORNER_CONDITIONS["ss"], "wire_scale": 2.0}
    assert points["ss 0 °C"].conditions == {"temp": 0.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2,
                                           "wire_scale": 2.0}
    assert points["ff 110 °C 0.665 V"].conditions == {"temp": 110.0, "vdd": 0.665, "res_scale": 0.8,
                                                      "cap_scale": 0.8, "wire_scale": 2.0}
    assert points["ss passives 0.8"].run == tmp_path / "vco_ss_passives_low"
    assert points["ss passives 0.8"].corner == "ss"


def test_a_crossing_that_sets_an_unknown_parameter_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wire_loads, "CROSSINGS", (wire_loads.Crossing("ss_wide", "ss", {"width": 2.0}, "ss wide"),))
    with pytest.raises(WireLoadError, match="width"):
        wire_loads.coverage_points(tmp_path, CORNER_CONDITIONS)


def test_run_conditions_come_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text(header("ss", {"temp": 0.0, "vdd": 0.665, "res_scale": 0.8,
                                                         "cap_scale": 0.8, "wire_scale": 2.0}))
    assert wire_loads.conditions(tmp_path) == {"temp": 0.0, "vdd": 0.665, "res_scale": 0.8, "cap_scale": 0.8,
                                               "wire_scale": 2.0}


def test_a_missing_or_garbled_header_fails(tmp_path):
    with pytest.raises(WireLoadError, match="missing"):
        wire_loads.conditions(tmp_path)
    (tmp_path / "header.spice").write_text(".temp cold\n")
    with pytest.raises(WireLoadError, match="not a number"):
        wire_loads.conditions(tmp_path)


def test_coverage_reads_every_point(coverage_tree):
    _, points = coverage_of(coverage_tree)
    figures = {point.label: figures for point, figures in points}
    assert list(figures) == ["tt", "ss", "ff", "ss 0 °C", "ff 110 °C 0.665 V", "ss passives 0.8", "ff passives 1.2"]
    assert figures["ss"] == {"coverage_low": 1.3, "coverage_high": 5.0, "band_overlap": 30.0}
    assert figures["ff 110 °C 0.665 V"] == {"coverage_low": 2.8, "coverage_high": 9.0, "band_overlap": 35.0}


def test_a_missing_crossing_run_shows_as_not_run(coverage_tree):
    shutil.rmtree(coverage_tree / "wireload" / "vco_ff_hot_low")
    _, points = coverage_of(coverage_tree)
    figures = {point.label: figures for point, figures in points}
    assert set(figures["ff 110 °C 0.665 V"].values()) == {"not run"}
    table, _ = table_of(coverage_tree)
    assert table_row(table, "ff 110 °C 0.665 V") == (
        "| ff 110 °C 0.665 V | not run | not run | not run | not run | not run | not run | not run |")
    assert "| not run at ff 110 °C 0.665 V | not run at ff 110 °C 0.665 V | not run at ff 110 °C 0.665 V |" in \
        table_row(table, "Least")


def test_a_failed_crossing_run_carries_its_error_line(coverage_tree):
    folder = crossing_folder(coverage_tree, "ss_passives_low")
    (folder / "command.log").write_text("band 14\n" + VCO_ERROR + "\n")
    (folder.parent.parent / "values.csv").write_text("row,where,value,unit,netlist\n")
    table, notes = table_of(coverage_tree)
    assert notes.lines == [f"vco at ss passives 0.8: {VCO_ERROR}"]
    assert table_row(table, "ss passives 0.8").endswith("| failed [1] | failed [1] | failed [1] | failed [1] |")
    assert "failed [1] at ss passives 0.8" in table_row(table, "Least")


def test_a_failed_run_without_values_still_shows_its_error(coverage_tree):
    folder = crossing_folder(coverage_tree, "ss_cold")
    (folder / "command.log").write_text("Traceback (most recent call last):\nRuntimeError: ngspice stalled\n")
    (folder.parent.parent / "values.csv").unlink()
    _, points = coverage_of(coverage_tree)
    failed = {point.label: figures for point, figures in points}["ss 0 °C"]["coverage_high"]
    assert isinstance(failed, wire_loads.Failure) and failed.line == "RuntimeError: ngspice stalled"
    assert failed.corner == "ss 0 °C"


def test_a_figure_missing_from_values_and_log_shows_as_missing(coverage_tree):
    folder = crossing_folder(coverage_tree, "ff_passives_high")
    (folder / "command.log").write_text("fmin_ghz = 1.7\nfmax_ghz = 8.8\n")
    (folder.parent.parent / "values.csv").write_text("row,where,value,unit,netlist\n")
    table, _ = table_of(coverage_tree)
    line = table_row(table, "ff passives 1.2")
    assert line.startswith("| ff passives 1.2 | 1.7 | 8.8 | missing | 51.4% | 95.6% | missing |")
    assert line.endswith("| band_overlap missing |")
    assert table_row(table, "Least").endswith(
        "| missing at ff passives 1.2 | coverage_high 8.9%, band_overlap not known |")


def test_a_figure_left_out_of_values_comes_from_its_log(coverage_tree):
    folder = crossing_folder(coverage_tree, "ss_cold")
    (folder.parent.parent / "values.csv").write_text("row,where,value,unit,netlist\n")
    _, points = coverage_of(coverage_tree)
    assert {point.label: figures for point, figures in points}["ss 0 °C"] == {
        "coverage_low": 1.2, "coverage_high": 4.9, "band_overlap": 14.0}


@pytest.mark.parametrize("log, values", [
    ("fmin_ghz = 1.2\nfmax_ghz = 4.9\noverlap_pct = fourteen\n", "row,where,value,unit,netlist\n"),
    ("fmin_ghz = 1.2\n", "row,where,value,unit,netlist\ncoverage_low,ss temp=0.0,1.2.1,GHz,schematic\n"),
    ("fmin_ghz = 1.2\n", "fmin\n1.2\n"),
])
def test_a_garbled_crossing_figure_fails(coverage_tree, log, values):
    folder = crossing_folder(coverage_tree, "ss_cold")
    (folder / "command.log").write_text(log)
    (folder.parent.parent / "values.csv").write_text(values)
    with pytest.raises(WireLoadError):
        coverage_of(coverage_tree)


@pytest.mark.parametrize("name, conditions", [
    ("ss_cold", {**CORNER_CONDITIONS["ss"], "wire_scale": 2.0}),
    ("ss_cold", {**CORNER_CONDITIONS["ss"], "temp": 0.0}),
    ("ff_hot_low", {**CORNER_CONDITIONS["ff"], "temp": 110.0, "wire_scale": 2.0}),
    ("ff_passives_high", {**CORNER_CONDITIONS["ff"], "res_scale": 1.2, "cap_scale": 0.8, "wire_scale": 2.0}),
])
def test_a_run_at_the_wrong_conditions_fails(coverage_tree, name, conditions):
    (crossing_folder(coverage_tree, name) / "header.spice").write_text(header("ss", conditions))
    with pytest.raises(WireLoadError, match="ran at"):
        coverage_of(coverage_tree)


def test_a_corner_run_without_the_wire_doubled_fails(coverage_tree):
    folder = coverage_tree / "wireload" / "vco" / "spec" / "vco" / "tt_wire_scale_2.0"
    (folder / "header.spice").write_text(header("tt", CORNER_CONDITIONS["tt"]))
    with pytest.raises(WireLoadError, match="wire_scale"):
        coverage_of(coverage_tree)


def test_the_coverage_table_gives_figures_margins_and_flags(coverage_tree):
    table, notes = table_of(coverage_tree)
    assert table.splitlines()[0] == ("| Point | fmin (GHz) | fmax (GHz) | least overlap (%) | coverage_low margin | "
                                     "coverage_high margin | band_overlap margin | Under 10% or under the limit |")
    assert table_row(table, "ss") == "| ss | 1.3 | 5 | 30 | 62.9% | 11.1% | 100.0% |  |"
    assert table_row(table, "ss 0 °C") == ("| ss 0 °C | 1.2 | 4.9 | 14 | 65.7% | 8.9% | -6.7% | "
                                           "coverage_high 8.9%, band_overlap under 15 % |")
    assert table_row(table, "ff") == "| ff | 3 | 11 | 50 | 14.3% | 144.4% | 233.3% |  |"
    assert table_row(table, "Least") == ("| Least |  |  |  | 14.3% at ff | 8.9% at ss 0 °C | -6.7% at ss 0 °C | "
                                         "coverage_high 8.9%, band_overlap under 15 % |")
    assert notes.lines == []


def test_an_overlap_margin_under_ten_percent_but_above_its_limit_is_not_flagged(coverage_tree):
    folder = crossing_folder(coverage_tree, "ss_cold")
    values = folder.parent.parent / "values.csv"
    values.write_text(values.read_text().replace(",4.9,", ",4.96,").replace(",14.0,", ",16.0,"))
    table, _ = table_of(coverage_tree)
    assert table_row(table, "ss 0 °C") == "| ss 0 °C | 1.2 | 4.96 | 16 | 65.7% | 10.2% | 6.7% |  |"


@pytest.mark.parametrize("at_corner, at_crossing, least", [
    (3.2, 3.3, "5.7% at ff 110 °C 0.665 V"), (3.3, 3.2, "5.7% at ff"),
])
def test_the_least_coverage_margin_is_found_in_either_order(coverage_tree, at_corner, at_crossing, least):
    corner = coverage_tree / "wireload" / "vco" / "spec" / "values.csv"
    corner.write_text(corner.read_text().replace("coverage_low,ff wire_scale=2.0,3.0,",
                                                 f"coverage_low,ff wire_scale=2.0,{at_corner},"))
    crossing = crossing_folder(coverage_tree, "ff_hot_low").parent.parent / "values.csv"
    crossing.write_text(crossing.read_text().replace(",2.8,", f",{at_crossing},"))
    table, _ = table_of(coverage_tree)
    assert table_row(table, "Least").split(" | ")[4] == least


@pytest.mark.parametrize("margin_pct, flagged", [(9.9, True), (10.1, False)])
def test_a_coverage_margin_is_judged_against_ten_percent(margin_pct, flagged):
    row = {"name": "coverage_high", "min": 4.5, "max": None, "unit": "GHz"}
    overlap = {"name": "band_overlap", "min": 15.0, "max": None, "unit": "%"}
    items = {"coverage_high": (margin_pct, "%"), "band_overlap": (1.0, "%")}
    text = wire_loads.coverage_flags(items, [(row, 10.0), (overlap, 0.0)], wire_loads.Notes())
    assert text == (f"coverage_high {margin_pct:.1f}%" if flagged else "")


@pytest.mark.parametrize("old, new, match", [
    ('name = "band_overlap"', 'name = "overlap"', "no row band_overlap"),
    ('figure = "vco.fmax_ghz"', 'figure = "starts.fmax_ghz"', "coverage_high no longer"),
])
def test_coverage_needs_its_three_rows_from_the_vco_bench(tmp_path, old, new, match):
    (tmp_path / "limits.toml").write_text(COVERAGE_LIMITS.replace(old, new))
    (tmp_path / "config.toml").write_text('[[bench]]\nname = "vco"\n')
    (tmp_path / "pending").write_text("")
    rows = wire_loads.read_rows(tmp_path / "limits.toml", tmp_path / "config.toml", tmp_path / "pending")
    with pytest.raises(WireLoadError, match=match):
        wire_loads.coverage_rows(rows)


def test_crossing_commits_name_each_run(coverage_tree):
    wireload = coverage_tree / "wireload"
    (wireload / "vco_ss_cold.commit").write_text("7489aba\n")
    commits = wire_loads.crossing_commits(wireload)
    assert commits[0] == "7489aba (ss 0 °C)" and commits[1] == "61e0f3c (ff 110 °C 0.665 V)" and len(commits) == 4


def test_a_crossing_run_without_its_commit_record_fails(coverage_tree):
    (coverage_tree / "wireload" / "vco_ff_passives_high.commit").unlink()
    with pytest.raises(WireLoadError, match="vco_ff_passives_high.commit"):
        wire_loads.crossing_commits(coverage_tree / "wireload")


# BENCH NOTE

NOTE = """# Design

Text before.

<!-- margins table begin: written by doc/wire_loads.py, do not edit -->
old margins
<!-- margins table end -->

Between.

<!-- coverage table begin: written by doc/wire_loads.py, do not edit -->
old coverage
<!-- coverage table end -->

Text after.
"""


def test_a_table_is_written_between_its_markers():
    text = wire_loads.replace_table(NOTE, "coverage", "new line 1\nnew line 2")
    assert "old coverage" not in text and "old margins" in text
    assert ("<!-- coverage table begin: written by doc/wire_loads.py, do not edit -->\nnew line 1\nnew line 2\n"
            "<!-- coverage table end -->\n\nText after.\n") in text
    assert text.startswith("# Design\n\nText before.\n")
    assert wire_loads.replace_table(text, "coverage", "new line 1\nnew line 2") == text


BEGIN = "<!-- coverage table begin: written by doc/wire_loads.py, do not edit -->"
SWAPPED = (NOTE.replace("<!-- coverage table end -->", "<!-- end -->").replace(BEGIN, "<!-- coverage table end -->")
           .replace("<!-- end -->", BEGIN))


@pytest.mark.parametrize("text", [
    NOTE.replace(BEGIN + "\n", ""),
    NOTE.replace("<!-- coverage table end -->\n", ""),
    NOTE + "<!-- coverage table end -->\n",
    NOTE + BEGIN + "\n",
    SWAPPED,
    NOTE.replace("written by doc/wire_loads.py", "written by doc/datasheet.py"),
])
def test_a_missing_doubled_or_swapped_marker_fails(text):
    with pytest.raises(WireLoadError, match="coverage table"):
        wire_loads.replace_table(text, "coverage", "table")


# DOCUMENT

def add_coverage(tree):
    """The tree's sweep with band_overlap, the corners and the four crossing runs added."""
    (tree / "limits.toml").write_text(COVERAGE_LIMITS.split("[[spec]]")[0] + LIMITS + COVERAGE_LIMITS[
        COVERAGE_LIMITS.index('[[spec]]\nname = "band_overlap"'):])
    with (tree / "base" / "values.csv").open("a") as base:
        base.writelines(f"band_overlap,{corner},40.0,%,schematic\n" for corner in wire_loads.CORNERS)
    vco = tree / "wireload" / "vco"
    with (vco / "spec" / "values.csv").open("a") as values:
        values.writelines(f"band_overlap,{corner} wire_scale=2.0,{COVERAGE_FIGURES[corner][2]},%,schematic\n"
                          for corner in wire_loads.CORNERS)
    for corner in wire_loads.CORNERS:
        (vco / "spec" / "vco" / f"{corner}_wire_scale_2.0" / "header.spice").write_text(
            header(corner, {**CORNER_CONDITIONS[corner], "wire_scale": 2.0}))
    for crossing in wire_loads.CROSSINGS:
        run = tree / "wireload" / f"vco_{crossing.name}"
        write_values(run, coverage_run(run, crossing.corner, crossing_conditions(crossing),
                                       COVERAGE_FIGURES[crossing.name]))
        (tree / "wireload" / f"vco_{crossing.name}.commit").write_text("61e0f3c\n")
    return tree


def test_the_document_has_the_coverage_section_and_its_failures(tree):
    add_coverage(tree)
    folder = crossing_folder(tree, "ss_cold")
    (folder / "command.log").write_text(VCO_ERROR + "\n")
    (folder.parent.parent / "values.csv").write_text("row,where,value,unit,netlist\n")
    rows, results = results_of(tree)
    _, coverage = coverage_of(tree)
    text = wire_loads.document(rows, results, coverage, tree / "base" / "values.csv", "a436ae0", tree / "wireload",
                               ["vco", "loop"])
    section = text.split("## Coverage at the crossings\n", 1)[1].split("\n## ", 1)[0]
    assert "ss with temp 0; ff with temp 110 and vdd 0.665;" in section
    assert table_row(section, "ss 0 °C").startswith("| ss 0 °C | failed [2] | failed [2] | failed [2] |")
    assert table_row(section, "ff 110 °C 0.665 V") == (
        "| ff 110 °C 0.665 V | 2.8 | 9 | 35 | 20.0% | 100.0% | 133.3% |  |")
    failures = text.split("## Failures at wire_scale 2\n", 1)[1]
    assert f"- [1] loop at ss: {LOOP_ERROR}" in failures and f"- [2] vco at ss 0 °C: {VCO_ERROR}" in failures


# MAIN

@pytest.fixture
def project(tree, monkeypatch):
    add_coverage(tree)
    monkeypatch.setattr(wire_loads, "LIMITS", tree / "limits.toml")
    monkeypatch.setattr(wire_loads, "CONFIG", tree / "config.toml")
    monkeypatch.setattr(wire_loads, "PENDING", tree / "pending")
    (tree / "benches.md").write_text(NOTE)
    return tree


def run_main(project, *options):
    return wire_loads.main([str(project / "base" / "values.csv"), "--wireload", str(project / "wireload"),
                            "--base-commit", "a436ae0", "--output", str(project / "wire_loads.md"), *options])


def test_the_benches_option_writes_both_tables_with_their_sources(project):
    assert run_main(project, "--benches", str(project / "benches.md")) == 0
    text = (project / "benches.md").read_text()
    assert "old margins" not in text and "old coverage" not in text and text.endswith("Text after.\n")
    margins = text.split("<!-- margins table begin: written by doc/wire_loads.py, do not edit -->\n", 1)[1]
    margins = margins.split("<!-- margins table end -->", 1)[0]
    assert margins.startswith("Margins at wire_scale 1 (") and "commit a436ae0) and 2 (`make wireload` under" in margins
    assert "commits 52d8ade (vco), 52d8ade (loop))." in margins.splitlines()[0]
    assert table_row(margins, "coverage_high").endswith("| 2.2% at ss | ss ×1, ss ×2 |")
    assert "reference_spur" not in margins and margins.rstrip().endswith(f"- [1] loop at ss: {LOOP_ERROR}")
    coverage = text.split("<!-- coverage table begin: written by doc/wire_loads.py, do not edit -->\n", 1)[1]
    coverage = coverage.split("<!-- coverage table end -->", 1)[0]
    first = coverage.splitlines()[0]
    assert first.startswith("Coverage at wire_scale 2 from the vco runs of `make wireload` under")
    assert "52d8ade (vco), 61e0f3c (ss 0 °C)" in first and "61e0f3c (ff passives 1.2))." in first
    assert table_row(coverage, "ss 0 °C").endswith("| coverage_high 8.9%, band_overlap under 15 % |")
    assert (project / "wire_loads.md").read_text() == wire_loads.document(
        *results_of(project), coverage_of(project)[1], project / "base" / "values.csv", "a436ae0",
        project / "wireload", ["vco", "loop"])


@pytest.mark.parametrize("marker", [
    "<!-- margins table end -->\n", "<!-- coverage table begin: written by doc/wire_loads.py, do not edit -->\n",
])
def test_the_benches_option_writes_nothing_when_a_marker_is_missing(project, marker):
    (project / "benches.md").write_text(NOTE.replace(marker, ""))
    assert run_main(project, "--benches", str(project / "benches.md")) == 1
    assert (project / "benches.md").read_text() == NOTE.replace(marker, "")
    assert not (project / "wire_loads.md").exists()


def test_the_benches_option_fails_on_a_missing_note(project):
    assert run_main(project, "--benches", str(project / "notes.md")) == 1
    assert not (project / "wire_loads.md").exists()


def test_without_the_benches_option_the_note_is_left_alone(project):
    assert run_main(project) == 0
    assert (project / "benches.md").read_text() == NOTE
    assert "## Coverage at the crossings" in (project / "wire_loads.md").read_text()


def test_a_missing_vco_run_at_a_crossing_still_writes_the_document(project):
    shutil.rmtree(project / "wireload" / "vco_ff_passives_high")
    (project / "wireload" / "vco_ff_passives_high.commit").unlink()
    assert run_main(project) == 0
    text = (project / "wire_loads.md").read_text()
    assert table_row(text, "ff passives 1.2").endswith("| not run | not run | not run | not run |")
    assert "ff passives 1.2" not in text.splitlines()[0]


def test_failure_line_is_an_error_and_not_a_figure_named_error(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("error_max_deg = 0.147784\ndecision_errors = 0\n")
    assert wire_loads.failure_line(tmp_path) is None
    log.write_text("error_max_deg = 0.147784\nerror: calibration fails for 1 of 3 targets\n")
    assert wire_loads.failure_line(tmp_path) == "error: calibration fails for 1 of 3 targets"
    log.write_text("Error: no band\n")
    assert wire_loads.failure_line(tmp_path) == "Error: no band"
