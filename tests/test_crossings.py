import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import crossings  # noqa: E402
from crossings import Figure  # noqa: E402
from wire_loads import CROSSINGS, WireLoadError  # noqa: E402

CORNERS = {
    "ss": {"temp": 110.0, "vdd": 0.665, "res_scale": 1.2, "cap_scale": 1.2},
    "ff": {"temp": 0.0, "vdd": 0.735, "res_scale": 0.8, "cap_scale": 0.8},
}
BOUNDS = {"lock_time": [("max", 12.0)], "bandwidth_low": [("min", 5.5)]}
FIGURES = (
    Figure("model", "lock_us", "lock time", "us", row="lock_time"),
    Figure("model", "bandwidth_min_mhz", "least bandwidth", "MHz", row="bandwidth_low"),
)


def folder_name(crossing):
    settings = {**crossing.settings}
    return "_".join([crossing.corner] + [f"{key}_{float(value)}" for key, value in sorted(settings.items())])


def write_run(runs, bench, crossing, figures, error=None, settings=None):
    values = {**CORNERS[crossing.corner], **(settings if settings is not None else crossing.settings)}
    folder = Path(runs) / f"{bench}_{crossing.name}" / "spec" / bench / folder_name(crossing)
    folder.mkdir(parents=True)
    header = [f".temp {values['temp']}"] + [f".param {key}={values[key]}" for key in ("vdd", "res_scale", "cap_scale")]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    lines = [f"{name} = {value}" for name, value in figures.items()] + ([error] if error else [])
    (folder / "command.log").write_text("\n".join(lines) + "\n")
    (Path(runs) / f"{bench}_{crossing.name}.commit").write_text("abc1234\n")
    return folder


def table(runs):
    notes = crossings.Notes()
    text, _ = crossings.results_table(runs, BOUNDS, CORNERS, notes, FIGURES)
    rows = {line.split(" | ")[1]: line.split(" | ") for line in text.splitlines()[2:]}
    return rows, notes


def test_every_crossing_met(tmp_path):
    for crossing in CROSSINGS:
        write_run(tmp_path, "model", crossing, {"lock_us": 9.1, "bandwidth_min_mhz": 7.2})
    rows, notes = table(tmp_path)
    assert rows["lock time (us)"][2:6] == ["9.1"] * 4
    assert rows["lock time (us)"][-1].rstrip(" |") == "met"
    assert notes.lines == []


def test_max_and_min_bounds_miss_on_their_own_side(tmp_path):
    # lock time over its max at the first crossing, bandwidth under its min at the last
    values = [(13.0, 7.0), (9.0, 7.0), (9.0, 7.0), (9.0, 2.75)]
    for crossing, (lock, bandwidth) in zip(CROSSINGS, values):
        write_run(tmp_path, "model", crossing, {"lock_us": lock, "bandwidth_min_mhz": bandwidth})
    rows, _ = table(tmp_path)
    assert rows["lock time (us)"][2] == "13 (missed)"
    assert rows["lock time (us)"][-1].rstrip(" |") == f"missed at {CROSSINGS[0].label}"
    assert rows["least bandwidth (MHz)"][5] == "2.75 (missed)"
    assert rows["least bandwidth (MHz)"][-1].rstrip(" |") == f"missed at {CROSSINGS[3].label}"


def test_half_and_double_of_a_limit(tmp_path):
    # 6 us is half the 12 us limit and met; 24 us is twice and missed
    for crossing, lock in zip(CROSSINGS, (6.0, 24.0, 6.0, 6.0)):
        write_run(tmp_path, "model", crossing, {"lock_us": lock, "bandwidth_min_mhz": 7.0})
    rows, _ = table(tmp_path)
    assert rows["lock time (us)"][2:6] == ["6", "24 (missed)", "6", "6"]


def test_failed_run_is_a_note_not_a_figure(tmp_path):
    for crossing in CROSSINGS[:3]:
        write_run(tmp_path, "model", crossing, {"lock_us": 9.0, "bandwidth_min_mhz": 7.0})
    write_run(tmp_path, "model", CROSSINGS[3], {}, error="error: calibration fails for 1 of 3 targets")
    rows, notes = table(tmp_path)
    assert rows["lock time (us)"][5] == "failed [1]"
    assert rows["lock time (us)"][-1].rstrip(" |") == f"not known at {CROSSINGS[3].label}"
    assert notes.lines == [f"model at {CROSSINGS[3].label}: error: calibration fails for 1 of 3 targets"]


def test_crossing_not_run(tmp_path):
    for crossing in CROSSINGS[1:]:
        write_run(tmp_path, "model", crossing, {"lock_us": 9.0, "bandwidth_min_mhz": 7.0})
    rows, _ = table(tmp_path)
    assert rows["lock time (us)"][2] == "not run"


def test_missing_figure_without_error_fails(tmp_path):
    for crossing in CROSSINGS:
        write_run(tmp_path, "model", crossing, {"lock_us": 9.0})
    with pytest.raises(WireLoadError, match="printed no bandwidth_min_mhz"):
        table(tmp_path)


def test_garbled_figure_fails(tmp_path):
    for crossing in CROSSINGS:
        write_run(tmp_path, "model", crossing, {"lock_us": "9.0us", "bandwidth_min_mhz": 7.0})
    with pytest.raises(WireLoadError, match="not a number"):
        table(tmp_path)


def test_run_at_the_wrong_conditions_fails(tmp_path):
    write_run(tmp_path, "model", CROSSINGS[0], {"lock_us": 9.0, "bandwidth_min_mhz": 7.0}, settings={"temp": 110.0})
    with pytest.raises(WireLoadError, match="temp"):
        table(tmp_path)


def test_missing_commit_fails(tmp_path):
    write_run(tmp_path, "model", CROSSINGS[0], {"lock_us": 9.0, "bandwidth_min_mhz": 7.0})
    (tmp_path / f"model_{CROSSINGS[0].name}.commit").unlink()
    with pytest.raises(WireLoadError, match="commit is missing"):
        table(tmp_path)


def test_unknown_row_fails(tmp_path):
    write_run(tmp_path, "model", CROSSINGS[0], {"lock_us": 9.0})
    notes = crossings.Notes()
    with pytest.raises(WireLoadError, match="no row lock_time"):
        crossings.results_table(tmp_path, {}, CORNERS, notes, FIGURES[:1])


def test_bounds_from_both_files(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "lock_time"\nfigure = "model.lock_us"\nmax = 12\n')
    config = tmp_path / "config.toml"
    config.write_text('[[spec]]\nname = "lock_window_least"\nfigure = "lock_window.window_least_ps"\nmin = 50\n')
    assert crossings.read_bounds([limits, config]) == {"lock_time": [("max", 12.0)],
                                                       "lock_window_least": [("min", 50.0)]}
    config.write_text('[[spec]]\nname = "loose"\nfigure = "x.y"\n')
    with pytest.raises(WireLoadError, match="neither min nor max"):
        crossings.read_bounds([config])


def test_every_figure_has_a_known_bound():
    bounds = crossings.read_bounds([crossings.wire_loads.LIMITS, crossings.wire_loads.CONFIG])
    missing = [figure.row for figure in crossings.FIGURES if figure.row and figure.row not in bounds]
    assert missing == []


def test_readme_table_holds_the_bounded_figures_alone(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "FIGURES", FIGURES + (Figure("model", "lock_us", "shown only", "us"),))
    for crossing in CROSSINGS:
        write_run(tmp_path, "model", crossing, {"lock_us": 9.1, "bandwidth_min_mhz": 7.2})
    text = crossings.bounded_table(tmp_path, BOUNDS, CORNERS)
    assert "lock time (us)" in text and "least bandwidth (MHz)" in text
    assert "shown only" not in text


def test_readme_markers(tmp_path):
    text = f"a\n{crossings.README_BEGIN}\nold\n{crossings.README_END}\nb\n"
    assert crossings.replace_between(text, crossings.README_BEGIN, crossings.README_END, "new\n") == \
        f"a\n{crossings.README_BEGIN}\nnew\n{crossings.README_END}\nb\n"
    with pytest.raises(WireLoadError):
        crossings.replace_between("a\n", crossings.README_BEGIN, crossings.README_END, "new\n")
