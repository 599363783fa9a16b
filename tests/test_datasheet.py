import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402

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


def test_the_controller_register_table_is_taken_whole():
    text = "## Ports\n\n| a | b |\n|---|---|\n| 1 | 2 |\n\n## Registers\n\nIntro.\n\n| Addr | Name |\n|---|---|\n| 0x0 | CONTROL |\n\nAfter.\n"
    assert datasheet.section_table(text, "Registers") == "| Addr | Name |\n|---|---|\n| 0x0 | CONTROL |"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.section_table(text, "Clocks")


def test_the_readme_block_is_replaced_between_its_markers():
    text = f"head\n{datasheet.README_BEGIN}\nold\n{datasheet.README_END}\ntail\n"
    assert datasheet.replace_block(text, "new") == f"head\n{datasheet.README_BEGIN}\nnew\n{datasheet.README_END}\ntail\n"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace_block("no markers\n", "new")


def test_the_datasheet_names_its_run_and_every_row():
    rows, corners, values, statuses, pending = inputs()
    text = datasheet.datasheet(rows, corners, values, statuses, pending, "| a |\n|---|\n| b |", "CI run on abc1234")
    assert "CI run on abc1234" in text
    for row in rows:
        assert f"| {row['name']} " in text
    assert "| ss | SS | 0.665 V | 110 °C | 1.2 | 1.2 |" in text
