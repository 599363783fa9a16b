import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import register_tables  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def inputs():
    rows, corners = datasheet.read_rows((CASES / "limits.toml").read_text())
    values = datasheet.read_values((CASES / "values.csv").read_text(), rows)
    statuses = datasheet.read_statuses((CASES / "table.md").read_text(), rows)
    pending = datasheet.read_pending((CASES / "pending").read_text())
    return rows, corners, values, statuses, pending


def table_line(table, name):
    lines = [line for line in table.splitlines() if line.startswith(f"| {name} ")]
    assert len(lines) == 1
    return [cell.strip() for cell in lines[0].split("|")[1:-1]]


# READING

def test_rows_keep_their_order_bound_and_source():
    rows, corners, *_ = inputs()
    assert [row["name"] for row in rows] == ["coverage_low", "phase_margin", "power", "monitor_error"]
    assert rows[0]["bound"] == ("max", 3.5) and rows[1]["bound"] == ("min", 55)
    assert rows[0]["source"] == "schematic" and rows[1]["source"] == "model"
    assert rows[2]["corners"] == ("tt",)
    assert [corner["name"] for corner in corners] == ["tt", "ss", "ff"]


OWN = """
include = "signoff/agoquadringpll.limits.toml"

[[spec]]
name = "lock_window_least"
figure = "lock_window.window_least_ps"
min = 50
unit = "ps"
about = "phase window left on the narrower side"
"""


def test_own_rows_follow_the_limits_and_say_so():
    rows, _ = datasheet.read_rows((CASES / "limits.toml").read_text(), OWN)
    assert [row["name"] for row in rows][-2:] == ["monitor_error", "lock_window_least"]
    assert [row["own"] for row in rows] == [False] * 4 + [True]
    assert rows[-1]["bound"] == ("min", 50) and rows[-1]["source"] == "schematic"
    values = {("lock_window_least", corner): (value, "schematic") for corner, value in
              zip(datasheet.CORNERS, (112.85, 136.4, 103.27))}
    statuses = ["met"] * len(rows)
    line = table_line(datasheet.results_table(rows, values, statuses, {}), "lock_window_least (own)")
    assert line[2:5] == ["113", "136", "103"]


def test_own_rows_that_do_not_parse_fail():
    with pytest.raises(datasheet.DatasheetError, match="do not parse"):
        datasheet.read_rows((CASES / "limits.toml").read_text(), "[[spec]\nname = ")


def test_values_land_at_their_corner():
    _, _, values, _, _ = inputs()
    assert values[("coverage_low", "ss")][0] == pytest.approx(1.2133)
    assert values[("coverage_low", "ff")][0] == pytest.approx(2.97228)
    assert ("power", "ss") not in values


@pytest.mark.parametrize("line, words", [
    ("coverage_low,tt,fast,GHz,schematic", "value"),
    ("coverage_low,tt,nan,GHz,schematic", "not finite"),
    ("coverage_low,xx,1.0,GHz,schematic", "no corner"),
    ("coverage_low,tt,1.0,MHz,schematic", "MHz"),
    ("lock_time,tt,1.0,us,schematic", "do not hold"),
    ("coverage_low,tt,1.9,GHz,schematic", "twice"),
])
def test_a_garbled_values_line_fails(line, words):
    rows, *_ = inputs()
    text = (CASES / "values.csv").read_text() + line + "\n"
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_values(text, rows)


def test_values_with_other_columns_fail():
    rows, *_ = inputs()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values("row,corner,value\ncoverage_low,tt,1\n", rows)


def test_statuses_follow_the_rows():
    *_, statuses, _ = inputs()
    assert statuses == ["met on the schematic"] * 3 + ["not measured"]


def test_a_table_that_lost_a_line_or_swapped_two_fails():
    rows, *_ = inputs()
    lines = (CASES / "table.md").read_text().splitlines()
    with pytest.raises(datasheet.DatasheetError, match="rows"):
        datasheet.read_statuses("\n".join(lines[:-1]), rows)
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    with pytest.raises(datasheet.DatasheetError, match="reads"):
        datasheet.read_statuses("\n".join(swapped), rows)


def test_a_table_with_an_unknown_status_fails():
    rows, *_ = inputs()
    text = (CASES / "table.md").read_text().replace("not measured", "skipped")
    with pytest.raises(datasheet.DatasheetError, match="status"):
        datasheet.read_statuses(text, rows)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read(tmp_path / "values.csv")
    assert datasheet.main([str(tmp_path), "--run", "no run", "--output", str(tmp_path / "out.md")]) == 1
    assert not (tmp_path / "out.md").exists()


def test_a_pending_line_without_a_reason_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending("datasheet\n")


# WRITING

def test_results_put_each_figure_in_its_corner_column():
    rows, _, values, statuses, pending = inputs()
    table = datasheet.results_table(rows, values, statuses, pending)
    assert table_line(table, "coverage_low")[2:5] == ["1.84", "1.21", "2.97"]
    assert table_line(table, "phase_margin")[2:5] == ["66.3", "64.9", "63.1"]
    assert table_line(table, "phase_margin")[5] == "model, `model`"
    assert table_line(table, "power")[2:5] == ["8.13", "", ""]


def test_an_unmeasured_row_says_so_with_its_pending_reason():
    rows, _, values, statuses, pending = inputs()
    cells = table_line(datasheet.results_table(rows, values, statuses, pending), "monitor_error")
    assert cells[2:5] == ["no figure"] * 3
    assert cells[6] == "not measured, pending: the monitor bench is not built yet"


def test_numbers_keep_three_figures_and_a_true_minus():
    assert datasheet.number(1.83805) == "1.84"
    assert datasheet.number(12.344) == "12.3"
    assert datasheet.number(-72.349) == "−72.3"
    assert datasheet.number(0.55304) == "0.553"
    assert datasheet.number(0) == "0"
    assert datasheet.number(20.0) == "20"
    assert datasheet.number(-3.0) == "−3"


def test_the_readme_block_is_replaced_between_its_markers():
    text = f"head\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\ntail\n"
    assert datasheet.replace_block(text, "new") == f"head\n{datasheet.README_BEGIN}\nnew\n{datasheet.README_END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers\n", "new")
    swapped = f"head\n{datasheet.README_END}\nold\n{datasheet.README_BEGIN}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block(swapped, "new")


TABLES = {"pins": "pins note\n\n| Pin |\n|---|\n| ref_in |", "registers": "registers note\n\n| Addr |\n|---|\n| 0x2 |"}


def test_the_datasheet_names_its_run_and_every_row():
    rows, corners, values, statuses, pending = inputs()
    text = datasheet.datasheet(rows, corners, values, statuses, pending, TABLES, "CI run on abc1234")
    assert "CI run on abc1234" in text
    for row in rows:
        assert f"| {row['name']} " in text
    assert "| ss | SS | 0.665 V | 110 °C | 1.2 | 1.2 |" in text


def test_the_datasheet_carries_the_rtl_tables_between_markers_and_the_trim_form():
    rows, corners, values, statuses, pending = inputs()
    text = datasheet.datasheet(rows, corners, values, statuses, pending, TABLES, "CI run on abc1234")
    for name, block in TABLES.items():
        assert register_tables.marked(name, block) in text
    registers = text.split("## Registers\n", 1)[1].split("\n## ", 1)[0]
    assert datasheet.TRIM_FORM in registers
    assert "4-bit current trim" in datasheet.TRIM_FORM and "(16 + code) × 1.25 µA at tt" in datasheet.TRIM_FORM
    assert "codes 0 to 63" in datasheet.TRIM_FORM and "3.5" in datasheet.TRIM_FORM and "2.94" in datasheet.TRIM_FORM


def test_the_project_datasheet_states_the_trim_form():
    assert datasheet.TRIM_FORM in (ROOT / "doc" / "datasheet.md").read_text()


# RUN TABLES

OSCILLATOR = {
    "fmin_ghz": 1.83818, "fmax_ghz": 8.15114, "overlap_pct": 54.1506, "tuning_band": 9,
    "kvco_mid_ghz_per_v": 3.82148, "kvco_inner_low": 0.981492, "kvco_inner_high": 1.01851,
    "iq_phase_deg": 90.1277, "supply_mw": 7.55598, "cpu_minutes": 4.1612,
}


def write_log(spec, bench, corner, figures, extra=""):
    folder = spec / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["band  9:  3.3140  3.4103 GHz, 3 ps"] + [f"{name} = {value}" for name, value in figures.items()]
    (folder / "command.log").write_text("\n".join(lines) + "\n" + extra)


def test_bench_figures_read_only_figure_lines():
    figures = datasheet.read_figures("running band 9\nfmin_ghz = 1.838\nnote: x = y z\ncpu_minutes = 4\n", "log")
    assert figures == {"fmin_ghz": 1.838, "cpu_minutes": 4.0}


@pytest.mark.parametrize("text, words", [
    ("fmin_ghz = fast\n", "value"),
    ("fmin_ghz = nan\n", "not finite"),
    ("running\n", "no figures"),
])
def test_a_garbled_or_empty_bench_log_fails(text, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_figures(text, "log")


def test_each_corner_row_carries_its_own_figures(tmp_path):
    for corner, scale in (("tt", 1.0), ("ss", 0.5), ("ff", 2.0)):
        write_log(tmp_path, "vco", corner, {**OSCILLATOR, "fmax_ghz": OSCILLATOR["fmax_ghz"] * scale})
    table = datasheet.run_table("oscillator", tmp_path)
    cells = {line.split("|")[1].strip(): [c.strip() for c in line.split("|")[2:-1]] for line in table.splitlines()[2:]}
    assert cells["tt"][:4] == ["1.838 GHz", "8.151 GHz", "54.2%", "9"]
    assert cells["ss"][1] == "4.076 GHz" and cells["ff"][1] == "16.302 GHz"
    assert cells["tt"][5] == "0.98 / 1.02"
    assert cells["tt"][6] == "+90.13°"


def test_spans_keep_low_before_high(tmp_path):
    figures = {"bandwidth_min_mhz": 7.03, "bandwidth_max_mhz": 8.92}
    assert datasheet.span("model", "bandwidth_min_mhz", "bandwidth_max_mhz", datasheet.fixed(2), " MHz")(
        {"model": figures}) == "7.03 to 8.92 MHz"
    assert datasheet.signed(2, "°")(-0.5) == "−0.50°"


def test_a_missing_log_or_figure_fails(tmp_path):
    write_log(tmp_path, "vco", "tt", OSCILLATOR)
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.run_table("oscillator", tmp_path)
    short = dict(OSCILLATOR)
    del short["supply_mw"]
    for corner in ("tt", "ss", "ff"):
        write_log(tmp_path, "vco", corner, short)
    with pytest.raises(datasheet.DatasheetError, match="supply_mw"):
        datasheet.run_table("oscillator", tmp_path)


def test_cpu_minutes_land_at_their_corner_and_a_missing_bench_fails(tmp_path):
    write_log(tmp_path, "vco", "tt", {"cpu_minutes": 4.16})
    write_log(tmp_path, "vco", "ff", {"cpu_minutes": 12.04})
    write_log(tmp_path, "flow", "tt", {"cpu_minutes": 12.6})
    table = datasheet.cpu_table(tmp_path, ("vco", "flow"))
    assert "| vco | 4.2 |  | 12.0 |" in table
    assert "| flow | 12.6 |  |  |" in table
    assert table.splitlines()[-1] == "| all benches | 28.8 | | |"
    with pytest.raises(datasheet.DatasheetError, match="iq"):
        datasheet.cpu_table(tmp_path, ("vco", "iq"))


def test_a_run_table_is_replaced_between_its_own_markers():
    begin, end = datasheet.table_markers("oscillator")
    other_begin, other_end = datasheet.table_markers("monitor")
    text = f"a\n{begin}\nold\n{end}\nb\n{other_begin}\nkept\n{other_end}\n"
    result = datasheet.replace_table(text, "oscillator", "new")
    assert f"{begin}\nnew\n{end}" in result and "kept" in result and "old" not in result
    with pytest.raises(datasheet.DatasheetError, match="benches.md needs one calibration table"):
        datasheet.replace_table(text, "calibration", "new", "benches.md")


# MAIN

@pytest.fixture
def run(tmp_path, monkeypatch):
    """A spec folder of the case's run, the case's limits, and a README and two notes with their markers."""
    spec = tmp_path / "spec"
    spec.mkdir()
    for name in ("values.csv", "table.md"):
        (spec / name).write_text((CASES / name).read_text())
    (tmp_path / "config.toml").write_text("")
    monkeypatch.setattr(datasheet, "LIMITS", CASES / "limits.toml")
    monkeypatch.setattr(datasheet, "CONFIG", tmp_path / "config.toml")
    monkeypatch.setattr(datasheet, "PENDING", CASES / "pending")
    (tmp_path / "README.md").write_text(f"intro\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\nrest\n")
    (tmp_path / "benches.md").write_text("\n".join(
        "\n".join(datasheet.table_markers(name)) for name in datasheet.RUN_TABLES) + "\n")
    (tmp_path / "ci_history.md").write_text("\n".join(datasheet.table_markers("cpu")) + "\n")
    return tmp_path


def test_main_writes_the_datasheet_and_the_readme_results(run):
    assert datasheet.main([str(run / "spec"), "--run", "CI run on abc1234", "--output", str(run / "datasheet.md"),
                           "--readme", str(run / "README.md")]) == 0
    readme = (run / "README.md").read_text()
    assert readme.startswith("intro\n") and readme.endswith("rest\n") and "| coverage_low |" in readme
    text = (run / "datasheet.md").read_text()
    assert "| 0x2 | TRIM_SET | rw | 0x10 (16) | [5:0] pump trim" in text
    assert "| 0xE | TRIM | ro | 0x10 (16) | [5:0] cp_trim output |" in text


def test_main_writes_nothing_when_a_note_cannot_be_filled(run):
    before = {name: (run / name).read_text() for name in ("README.md", "benches.md", "ci_history.md")}
    assert datasheet.main([str(run / "spec"), "--run", "CI run on abc1234", "--output", str(run / "datasheet.md"),
                           "--readme", str(run / "README.md"), "--benches", str(run / "benches.md"),
                           "--history", str(run / "ci_history.md")]) == 1
    assert not (run / "datasheet.md").exists()
    assert {name: (run / name).read_text() for name in before} == before
