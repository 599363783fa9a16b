import argparse
import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "agoquadringpll.limits.toml"
CONFIG = ROOT / "signoff" / "agoquadringpll.toml"
PENDING = ROOT / "signoff" / "pending"
BASE = ROOT / "build" / "signoff" / "agoquadringpll" / "spec" / "values.csv"
WIRELOAD = ROOT / "build" / "wireload"
OUTPUT = ROOT / "doc" / "wire_loads.md"
DESIGN = "agoquadringpll"
CORNERS = ("tt", "ss", "ff")
SCALE = 2.0
THIN_PCT = 10.0
COVERAGE_BENCH = "vco"
# Coverage rows with their heading and the least margin in % that each keeps at every corner and
# crossing with the wire doubled
COVERAGE = (("coverage_low", "fmin", THIN_PCT), ("coverage_high", "fmax", THIN_PCT),
            ("band_overlap", "least overlap", 0.0))


class WireLoadError(Exception):
    pass


class Crossing:
    def __init__(self, name, corner, settings, label):
        self.name, self.corner, self.settings, self.label = name, corner, settings, label


# The crossings that the specification's ranges allow; make wireload runs the same list.
CROSSINGS = (
    Crossing("ss_cold", "ss", {"temp": 0.0}, "ss 0 °C"),
    Crossing("ff_hot_low", "ff", {"temp": 110.0, "vdd": 0.665}, "ff 110 °C 0.665 V"),
    Crossing("ss_passives_low", "ss", {"res_scale": 0.8, "cap_scale": 0.8}, "ss passives 0.8"),
    Crossing("ff_passives_high", "ff", {"res_scale": 1.2, "cap_scale": 1.2}, "ff passives 1.2"),
)


# ROWS

def read_rows(limits_path=None, config_path=None, pending_path=None):
    """Every row of the limits with its bench, corners and whether the wire-load sweep runs it."""
    limits_path = limits_path or LIMITS
    limits = read_toml(limits_path)
    config = read_toml(config_path or CONFIG)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    pending = read_pending(pending_path or PENDING)
    rows = []
    for spec in limits.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if "min" not in spec and "max" not in spec:
            raise WireLoadError(f"row {spec['name']} has neither min nor max")
        rows.append({
            "name": spec["name"],
            "bench": bench,
            "figure": figure,
            "unit": spec.get("unit", ""),
            "min": spec.get("min"),
            "max": spec.get("max"),
            "stretch": bool(spec.get("stretch", False)),
            "corners": tuple(spec.get("corners", CORNERS)),
            "pending": spec["name"] in pending,
            "defined": bench in benches,
            "no_corners": benches.get(bench, {}).get("no_corners"),
        })
    if not rows:
        raise WireLoadError(f"{limits_path} has no rows")
    return rows


def read_toml(path):
    try:
        with Path(path).open("rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise WireLoadError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise WireLoadError(f"{path} can't be read: {error}") from None


def read_pending(path):
    prefix = f"{DESIGN}:spec:"
    names = set()
    if not Path(path).is_file():
        raise WireLoadError(f"{path} is missing")
    for line in Path(path).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith(prefix):
            names.add(key[len(prefix):])
    return names


def scaled(row):
    """True for a row that the sweep runs at wire_scale 2."""
    return row["defined"] and not row["no_corners"]


# VALUES

def read_values(path):
    """Figures of a values.csv as {(row, corner): value}; the corner is the first word of 'where'."""
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise WireLoadError(f"{path} has no row, where and value columns")
        values = {}
        for number, line in enumerate(reader, start=2):
            words = (line["where"] or "").split()
            if not line["row"] or not words or words[0] not in CORNERS:
                raise WireLoadError(f"{path} line {number}: no row or no corner in {line}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise WireLoadError(f"{path} line {number}: value {line['value']!r} is not a number") from None
            key = (line["row"], words[0])
            if key in values:
                raise WireLoadError(f"{path} line {number}: {key[0]} at {key[1]} appears twice")
            values[key] = value
    return values


def corner_folder(run, bench, corner):
    """The run folder of one corner under a signoff sim --out folder, or None if there is none."""
    folder = Path(run) / "spec" / bench
    matches = sorted(path for path in folder.glob(f"{corner}*")
                     if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
    if len(matches) > 1:
        raise WireLoadError(f"{run} holds more than one run folder of {bench} at {corner}: {matches}")
    return matches[0] if matches else None


def failure_line(folder):
    """The error that ended a run, from its command.log, or None if the log shows none."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None
    lines = [line.strip() for line in log.read_text(errors="replace").splitlines() if line.strip()]
    # A figure's name may start with "error" too (error_max_deg = 0.15), so the word must end there.
    errors = [line for line in lines if re.match(r"^error\b", line, re.IGNORECASE)]
    if errors:
        return errors[-1]
    if lines and re.match(r"^\w+(Error|Exception)\b", lines[-1]):
        return lines[-1]
    return None


def printed(folder, figure):
    """The last value that a run printed for a figure in its command.log, or None."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        return None
    found = re.findall(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        raise WireLoadError(f"{log}: {figure} = {found[-1]!r} is not a number") from None


def cpu_minutes(folder):
    return printed(folder, "cpu_minutes")


class Failure:
    def __init__(self, bench, corner, line):
        self.bench, self.corner, self.line = bench, corner, line


def collect(rows, base, wireload):
    """Each row's figure at each of its corners at wire_scale 1 and 2.

    A figure is a number, a Failure at wire_scale 2, or a word for a row that is not built or
    not run. A row missing without a recorded failure stops the generator.
    """
    results = {}
    cached = {}

    def scaled_values(bench):
        if bench not in cached:
            run = Path(wireload) / bench
            cached[bench] = (run, read_values(run / "spec" / "values.csv"))
        return cached[bench]

    def scaled_figure(row, corner):
        run, values = scaled_values(row["bench"])
        folder = corner_folder(run, row["bench"], corner)
        return (row["name"], corner) in values or (folder is not None and printed(folder, row["figure"]) is not None)

    for row in rows:
        name = row["name"]
        at_one = {corner: base.get((name, corner)) for corner in row["corners"]}
        if all(value is None for value in at_one.values()) and (row["pending"] or row["stretch"] or not row["defined"]):
            # A row built since the wire_scale 1 run shows its wire_scale 2 figures alone.
            if not scaled(row) or not any(scaled_figure(row, corner) for corner in row["corners"]):
                results[name] = {corner: ("not built", "not built") for corner in row["corners"]}
                continue
            at_one = {corner: "not in run" for corner in row["corners"]}
        missing = [corner for corner, value in at_one.items() if value is None]
        if missing:
            raise WireLoadError(f"row {name} is missing at {', '.join(missing)} in the wire_scale 1 values")
        if not scaled(row):
            results[name] = {corner: (at_one[corner], "not run") for corner in row["corners"]}
            continue
        run, values = scaled_values(row["bench"])
        bench = row["bench"]
        results[name] = {}
        for corner in row["corners"]:
            value = values.get((name, corner))
            if value is None:
                # signoff leaves a row out of values.csv when a run at any corner failed, so the
                # figures of the runs that passed come from their own logs.
                folder = corner_folder(run, bench, corner)
                line = failure_line(folder) if folder else None
                value = Failure(bench, corner, line) if line else printed(folder, row["figure"]) if folder else None
                if value is None:
                    raise WireLoadError(f"row {name} is missing at {corner} in {run}/spec/values.csv "
                                        "and its command.log records neither the figure nor an error")
            results[name][corner] = (at_one[corner], value)
    return results


# MARGINS

def margin(value, row):
    """Margin to the row's limit: % of |limit|, or headroom in the row's unit where the limit is 0.

    Returns (number, kind) with kind "%" or "unit"; positive means met.
    """
    found = []
    if row["max"] is not None:
        found.append(relative(row["max"] - value, row["max"]))
    if row["min"] is not None:
        found.append(relative(value - row["min"], row["min"]))
    return least(found)


def relative(headroom, limit):
    if limit == 0:
        return (headroom, "unit")
    return (headroom / abs(limit) * 100.0, "%")


def least(margins):
    """The smallest of (number, kind) margins; mixed kinds can't be ranked."""
    margins = [item for item in margins if item is not None]
    if not margins:
        return None
    if len({kind for _, kind in margins}) > 1:
        raise WireLoadError(f"margins {margins} mix % and headroom")
    return min(margins, key=lambda item: item[0])


def least_at(margins_by_corner):
    """(corner, margin) of the least margin over corners, or None if there is no number."""
    numbers = [(corner, item) for corner, item in margins_by_corner.items() if item is not None]
    if not numbers:
        return None
    worst = least([item for _, item in numbers])
    return next((corner, item) for corner, item in numbers if item == worst)


# TABLES

def number(value):
    return f"{value:.5g}"


def limit_text(row):
    parts = []
    if row["max"] is not None:
        parts.append(f"at most {number(row['max'])}")
    if row["min"] is not None:
        parts.append(f"at least {number(row['min'])}")
    return ", ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def row_label(row):
    return row["name"] + (" (stretch)" if row["stretch"] else "")


def margin_text(item, row):
    if item is None:
        return ""
    value, kind = item
    if kind == "%":
        return f"{value:.1f}%"
    return f"{value:.3g} {row['unit']}"


class Notes:
    """Numbered failure lines for the tables."""

    def __init__(self):
        self.lines = []

    def mark(self, failure):
        text = f"{failure.bench} at {failure.corner}: {failure.line}"
        if text not in self.lines:
            self.lines.append(text)
        return f"failed [{self.lines.index(text) + 1}]"

    def markdown(self):
        return "\n".join(f"- [{index}] {line}" for index, line in enumerate(self.lines, start=1))


def cell(value, notes):
    if isinstance(value, Failure):
        return notes.mark(value)
    if isinstance(value, str):
        return value
    return number(value)


def figure_table(rows, results, notes):
    head = ["Row", "Limit"]
    for corner in CORNERS:
        head += [f"{corner} ×1", f"{corner} ×2", f"{corner} change"]
    lines = [table_line(head), table_line(["---"] * len(head))]
    for row in rows:
        line = [row_label(row), limit_text(row)]
        for corner in CORNERS:
            if corner not in row["corners"]:
                line += ["—", "—", "—"]
                continue
            one, two = results[row["name"]][corner]
            change = change_text(two - one) if is_number(one) and is_number(two) else ""
            line += [cell(one, notes), cell(two, notes), change]
        lines.append(table_line(line))
    return "\n".join(lines)


def change_text(value):
    return f"{value:+.3g}"


def is_number(value):
    return isinstance(value, float)


def margin_rows(rows, results):
    """Per row: its margins {corner: (at 1, at 2)} as (number, kind), Failure, word or None."""
    table = []
    for row in rows:
        margins = {}
        for corner in row["corners"]:
            one, two = results[row["name"]][corner]
            margins[corner] = tuple(margin(value, row) if is_number(value) else value for value in (one, two))
        table.append((row, margins))
    return table


def margin_table(rows, results, notes, binding_only=False):
    head = ["Row", "Limit"]
    for corner in CORNERS:
        head += [f"{corner} ×1", f"{corner} ×2"]
    head += ["Least at ×2", f"Under {THIN_PCT:g}%"]
    lines = [table_line(head), table_line(["---"] * len(head))]
    for row, margins in margin_rows(rows, results):
        if binding_only and row["stretch"]:
            continue
        line = [row_label(row), limit_text(row)]
        for corner in CORNERS:
            if corner not in margins:
                line += ["—", "—"]
                continue
            line += [margin_cell(item, row, notes) for item in margins[corner]]
        failed = [corner for corner, pair in margins.items() if isinstance(pair[1], Failure)]
        worst = least_at({corner: pair[1] for corner, pair in margins.items() if isinstance(pair[1], tuple)})
        if failed:
            line.append("failed at " + ", ".join(failed))
        else:
            line.append(f"{margin_text(worst[1], row)} at {worst[0]}" if worst else "")
        line.append(thin(margins))
        lines.append(table_line(line))
    return "\n".join(lines)


def margin_cell(item, row, notes):
    if isinstance(item, tuple):
        return margin_text(item, row)
    return cell(item, notes)


def thin(margins):
    """Where a % margin falls under THIN_PCT, as 'tt ×2, ss ×1'; headroom in units is not judged."""
    found = []
    for corner in CORNERS:
        for scale, item in zip(("×1", "×2"), margins.get(corner, ())):
            if isinstance(item, tuple) and item[1] == "%" and item[0] < THIN_PCT:
                found.append(f"{corner} {scale}")
    return ", ".join(found)


def table_line(cells):
    return "| " + " | ".join(text.replace("|", "\\|") for text in cells) + " |"


def cpu_table(wireload, benches):
    head = ["Bench"] + list(CORNERS)
    lines = [table_line(head), table_line(["---"] * len(head))]
    for bench in benches:
        line = [bench]
        for corner in CORNERS:
            folder = corner_folder(Path(wireload) / bench, bench, corner)
            minutes = cpu_minutes(folder) if folder else None
            line.append(f"{minutes:.1f}" if minutes is not None else "failed" if folder else "not run")
        lines.append(table_line(line))
    return "\n".join(lines)


# COVERAGE
# The vco rows at wire_scale 2 at the three corners and at each crossing, from one run folder a point.

class Point:
    """One run of the coverage table and the conditions that its run must show."""

    def __init__(self, label, run, corner, conditions):
        self.label, self.run, self.corner, self.conditions = label, Path(run), corner, conditions


def read_corners(limits_path=None):
    """{corner: {temp, vdd and each param}} of the limits' corners."""
    limits_path = limits_path or LIMITS
    corners = {}
    for corner in read_toml(limits_path).get("corner", []):
        try:
            corners[corner["name"]] = {"temp": float(corner["temp"]), "vdd": float(corner["vdd"]),
                                       **{name: float(value) for name, value in corner.get("params", {}).items()}}
        except (KeyError, TypeError, ValueError) as error:
            raise WireLoadError(f"{limits_path}: corner {corner.get('name')} can't be read: {error!r}") from None
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise WireLoadError(f"{limits_path} has no corner {', '.join(missing)}")
    return corners


def crossing_run(wireload, crossing):
    return Path(wireload) / f"{COVERAGE_BENCH}_{crossing.name}"


def coverage_points(wireload, corners):
    points = [Point(corner, Path(wireload) / COVERAGE_BENCH, corner, {**corners[corner], "wire_scale": SCALE})
              for corner in CORNERS]
    for crossing in CROSSINGS:
        unknown = set(crossing.settings) - set(corners[crossing.corner])
        if unknown:
            raise WireLoadError(f"{crossing.label} sets {', '.join(sorted(unknown))}, which no corner has")
        points.append(Point(crossing.label, crossing_run(wireload, crossing), crossing.corner,
                            {**corners[crossing.corner], **crossing.settings, "wire_scale": SCALE}))
    return points


def coverage_rows(rows):
    found = {row["name"]: row for row in rows}
    missing = [name for name, _, _ in COVERAGE if name not in found]
    if missing:
        raise WireLoadError(f"the limits have no row {', '.join(missing)}")
    elsewhere = [name for name, _, _ in COVERAGE if found[name]["bench"] != COVERAGE_BENCH]
    if elsewhere:
        raise WireLoadError(f"{', '.join(elsewhere)} no longer come from the {COVERAGE_BENCH} bench")
    return [({**found[name], "heading": heading}, floor) for name, heading, floor in COVERAGE]


def conditions(folder):
    """Temperature and parameters of a run, from the .temp and .param lines of its header.spice."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise WireLoadError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\.(temp)\s+(\S+)\s*$", line) or re.match(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise WireLoadError(f"{path}: {line.strip()!r} is not a number") from None
    return found


def check_conditions(folder, point):
    found = conditions(folder)
    for name, value in point.conditions.items():
        if name not in found or abs(found[name] - value) > 1e-9 * max(1.0, abs(value)):
            raise WireLoadError(f"{folder} ran at {name} = {found.get(name)}, not {value:g} as {point.label} needs")


def point_figures(rows, point):
    """Each row's figure at one point: a number, a Failure, "not run" or "missing"."""
    folder = corner_folder(point.run, COVERAGE_BENCH, point.corner) if point.run.is_dir() else None
    if folder is None:
        return {row["name"]: "not run" for row in rows}
    check_conditions(folder, point)
    values_path = point.run / "spec" / "values.csv"
    values = read_values(values_path) if values_path.is_file() else {}
    line = failure_line(folder)
    figures = {}
    for row in rows:
        value = values.get((row["name"], point.corner))
        if value is None:
            value = Failure(COVERAGE_BENCH, point.label, line) if line else printed(folder, row["figure"])
        figures[row["name"]] = "missing" if value is None else value
    return figures


def collect_coverage(rows, corners, wireload):
    """[(point, {row: figure})] over the three corners and the crossings."""
    chosen = [row for row, _ in coverage_rows(rows)]
    return [(point, point_figures(chosen, point)) for point in coverage_points(wireload, corners)]


def coverage_flags(items, rows, notes):
    """Margins under their floor, and figures not known, from {row: margin or figure}."""
    unknown = {cell(items[row["name"]], notes) for row, _ in rows if not isinstance(items[row["name"]], tuple)}
    if len(unknown) == 1 and all(not isinstance(items[row["name"]], tuple) for row, _ in rows):
        return unknown.pop()
    flags = []
    for row, floor in rows:
        item = items[row["name"]]
        if not isinstance(item, tuple):
            flags.append(f"{row['name']} {cell(item, notes)}")
        elif item[0] < floor:
            flags.append(f"{row['name']} {margin_text(item, row)}" if floor > 0 else
                         f"{row['name']} under {limit_text(row).removeprefix('at least ')}")
    return ", ".join(flags)


def coverage_margins(figures, rows):
    return {row["name"]: margin(figures[row["name"]], row) if is_number(figures[row["name"]])
            else figures[row["name"]] for row, _ in rows}


def least_coverage(margins_by_point, row, notes):
    """The least margin of a row over every point as (text, margin), or the points where it is not known."""
    unknown = [(label, items[row["name"]]) for label, items in margins_by_point
               if not isinstance(items[row["name"]], tuple)]
    if unknown:
        return "; ".join(f"{cell(value, notes)} at {label}" for label, value in unknown), None
    label, item = least_at(dict((label, items[row["name"]]) for label, items in margins_by_point))
    return f"{margin_text(item, row)} at {label}", item


def coverage_table(rows, points, notes):
    chosen = coverage_rows(rows)
    head = ["Point"] + [f"{row['heading']} ({row['unit']})" for row, _ in chosen]
    head += [f"{row['name']} margin" for row, _ in chosen] + [f"Under {THIN_PCT:g}% or under the limit"]
    lines = [table_line(head), table_line(["---"] * len(head))]
    margins_by_point = []
    for point, figures in points:
        items = coverage_margins(figures, chosen)
        margins_by_point.append((point.label, items))
        line = [point.label] + [cell(figures[row["name"]], notes) for row, _ in chosen]
        line += [margin_cell(items[row["name"]], row, notes) for row, _ in chosen]
        line.append(coverage_flags(items, chosen, notes))
        lines.append(table_line(line))
    least = {row["name"]: least_coverage(margins_by_point, row, notes) for row, _ in chosen}
    flags = coverage_flags({name: item if item else "not known" for name, (_, item) in least.items()}, chosen, notes)
    lines.append(table_line(["Least"] + [""] * len(chosen) + [text for text, _ in least.values()] + [flags]))
    return "\n".join(lines)


# SOURCES

def stamp(path):
    when = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


def base_commit(path, given):
    if given:
        return given
    match = re.fullmatch(r"ci_([0-9a-f]{7,40})", Path(path).resolve().parent.name)
    if match:
        return match.group(1)
    raise WireLoadError(f"no commit is known for {path}; name it with --base-commit")


def wireload_commits(wireload, benches):
    commits = []
    for bench in benches:
        path = Path(wireload) / f"{bench}.commit"
        if not path.is_file():
            raise WireLoadError(f"{path} is missing; make wireload writes it with each run")
        commits.append(f"{path.read_text().strip()} ({bench})")
    return commits


def crossing_commits(wireload):
    """Commit of each crossing run that exists; a run without its record fails."""
    commits = []
    for crossing in CROSSINGS:
        run = crossing_run(wireload, crossing)
        path = run.with_name(run.name + ".commit")
        if path.is_file():
            commits.append(f"{path.read_text().strip()} ({crossing.label})")
        elif run.exists():
            raise WireLoadError(f"{path} is missing; make wireload writes it with each run")
    return commits


def relative_path(path):
    """A run's path as its repository names it: relative to this tree, or to the clone that holds it.

    A sweep may run in a clone of its own, so that the tree does not change under it; a path in no
    repository goes by its name alone, and the commits name the runs.
    """
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT)
    clone = next((folder for folder in path.parents if (folder / ".git").exists()), None)
    return path.relative_to(clone) if clone else Path(path.name)


def setting_text(settings):
    return " and ".join(f"{name} {value:g}" for name, value in settings.items())


def document(rows, results, coverage, base_path, commit, wireload, benches):
    notes = Notes()
    figures = figure_table(rows, results, notes)
    margins = margin_table(rows, results, notes)
    crossings = coverage_table(rows, coverage, notes)
    runs = [Path(wireload) / bench / "spec" / "values.csv" for bench in benches]
    runs += [run for run in (crossing_run(wireload, crossing) for crossing in CROSSINGS) if run.exists()]
    stamps = sorted(stamp(path) for path in runs)
    commits = wireload_commits(wireload, benches) + crossing_commits(wireload)
    header = (f"Generated by doc/wire_loads.py from the wire_scale 1 figures in {relative_path(base_path)} "
              f"(commit {commit}, written {stamp(base_path)}) and the wire_scale 2 runs under "
              f"{relative_path(wireload)} (commits {', '.join(commits)}, written {stamps[0]} to {stamps[-1]}).")
    crossing_list = "; ".join(f"{crossing.corner} with {setting_text(crossing.settings)}" for crossing in CROSSINGS)
    parts = [
        header,
        "",
        "# Wire loads doubled",
        "",
        "Every wire capacitor in the cells and benches is `WIRE*cap_scale*wire_scale`. We run every row bench "
        "at every corner with `signoff sim --at wire_scale=2` and set its figures beside the wire_scale 1 run. "
        "The change is the wire_scale 2 figure less the wire_scale 1 figure, in the row's unit. A dash marks a "
        "corner at which the row is not judged.",
        "",
        "The logic rows come from the controller RTL, which has no corner and no wire load, so the sweep does "
        "not run them. Rows whose bench is not built yet stand as not built.",
        "",
        "## Figures",
        "",
        figures,
        "",
        "## Margins",
        "",
        "The margin to a max limit is (limit − figure)/|limit| and to a min limit (figure − limit)/|limit|. "
        f"Where the limit is 0 we give the headroom in the row's unit instead, and those rows are not judged "
        f"against {THIN_PCT:g}%. The least margin at wire_scale 2 gives way to the corners whose run failed.",
        "",
        margins,
        "",
        "## Coverage at the crossings",
        "",
        f"coverage_low and coverage_high must keep {THIN_PCT:g}% of margin, and band_overlap must hold, at every "
        "corner and at every crossing with the wire loads doubled. The corners come from the vco run above and "
        f"each crossing from a vco run of its own at wire_scale 2: {crossing_list}. The last column names a "
        f"coverage margin under {THIN_PCT:g}% and an overlap under its limit, and the last row gives each "
        "margin's least over all points, or the points where it is not known.",
        "",
        crossings,
        "",
    ]
    if notes.lines:
        parts += ["## Failures at wire_scale 2", "", notes.markdown(), ""]
    parts += ["## CPU minutes at wire_scale 2", "", cpu_table(wireload, benches), ""]
    return "\n".join(parts)


# BENCH NOTE
# The binding margins and the coverage table of the bench methods note, between markers of their own,
# each with its sources.

def table_markers(name):
    return (f"<!-- {name} table begin: written by doc/wire_loads.py, do not edit -->",
            f"<!-- {name} table end -->")


def replace_table(text, name, block, where="the note"):
    begin, end = table_markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise WireLoadError(f"{where} needs one {name} table between its markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def with_notes(sentence, table, notes):
    parts = [sentence, "", table]
    if notes.lines:
        parts += ["", notes.markdown()]
    return "\n".join(parts)


def note_tables(rows, results, coverage, base_path, commit, wireload, benches):
    """{marker name: block} of the bench methods note's tables."""
    notes = Notes()
    margins = margin_table(rows, results, notes, binding_only=True)
    margins_sentence = (f"Margins at wire_scale 1 ({relative_path(base_path)}, commit {commit}) and 2 "
                        f"(`make wireload` under {relative_path(wireload)}, commits "
                        f"{', '.join(wireload_commits(wireload, benches))}).")
    coverage_notes = Notes()
    crossings = coverage_table(rows, coverage, coverage_notes)
    commits = wireload_commits(wireload, [COVERAGE_BENCH]) + crossing_commits(wireload)
    coverage_sentence = (f"Coverage at wire_scale 2 from the vco runs of `make wireload` under "
                         f"{relative_path(wireload)}, at the corners and at each crossing (commits "
                         f"{', '.join(commits)}).")
    return {"margins": with_notes(margins_sentence, margins, notes),
            "coverage": with_notes(coverage_sentence, crossings, coverage_notes)}


def read_note(path):
    path = Path(path)
    if not path.is_file():
        raise WireLoadError(f"{path} is missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures and margins at wire_scale 1 and 2.")
    parser.add_argument("values", nargs="?", default=BASE, type=Path,
                        help="values.csv of the wire_scale 1 signoff run")
    parser.add_argument("--wireload", default=WIRELOAD, type=Path, help="folder of the wire_scale 2 runs")
    parser.add_argument("--base-commit", help="commit of the wire_scale 1 run")
    parser.add_argument("--output", default=OUTPUT, type=Path)
    parser.add_argument("--margins", action="store_true",
                        help="print the binding rows' margin table instead of writing the document")
    parser.add_argument("--benches", type=Path,
                        help="bench methods note (doc/benches.md) whose margins and coverage tables are rewritten "
                             "as well as the document")
    arguments = parser.parse_args(argv)
    try:
        rows = read_rows()
        results = collect(rows, read_values(arguments.values), arguments.wireload)
        if arguments.margins:
            notes = Notes()
            print(margin_table(rows, results, notes, binding_only=True))
            if notes.lines:
                print()
                print(notes.markdown())
            return 0
        coverage = collect_coverage(rows, read_corners(), arguments.wireload)
        benches = sorted({row["bench"] for row in rows if scaled(row)}, key=bench_order(rows))
        commit = base_commit(arguments.values, arguments.base_commit)
        text = document(rows, results, coverage, arguments.values, commit, arguments.wireload, benches)
        if arguments.benches:
            note = read_note(arguments.benches)
            for name, block in note_tables(rows, results, coverage, arguments.values, commit,
                                           arguments.wireload, benches).items():
                note = replace_table(note, name, block, arguments.benches.name)
    except WireLoadError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")
    if arguments.benches:
        arguments.benches.write_text(note)
        print(f"wrote the margins and coverage tables in {arguments.benches}")
    return 0


def bench_order(rows):
    order = [row["bench"] for row in rows]
    return order.index


if __name__ == "__main__":
    sys.exit(main())
