import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import register_tables

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "agoquadringpll.limits.toml"
CONFIG = ROOT / "signoff" / "agoquadringpll.toml"
PENDING = ROOT / "signoff" / "pending"
SPEC = ROOT / "build" / "signoff" / "agoquadringpll" / "spec"
OUTPUT = ROOT / "doc" / "datasheet.md"
DESIGN = "agoquadringpll"
CORNERS = ("tt", "ss", "ff")
README_BEGIN = "<!-- results begin: written by doc/datasheet.py, do not edit -->"
README_END = "<!-- results end -->"

# Where each bench's figures come from. The settle bench's settling run has the detector, pump,
# filter and ladder as transistors and a fitted behavioural oscillator and divider.
SOURCES = {
    "vco": "schematic",
    "iq": "schematic",
    "starts": "schematic",
    "monitor": "schematic",
    "model": "model",
    "noise": "model, noise estimate",
    "settle": "schematic, settling run",
    "loop": "schematic",
    "lock_window": "schematic",
    "logic": "RTL",
    "flow": "routed netlist",
}
ROW_SOURCES = {
    "lock_time": "model, with the controller RTL",
    "jitter": "model, noise estimate",
    "jitter_stretch": "model, noise estimate",
    "reference_spur": "model, with the detector and pump on the schematic",
    "model_overshoot": "model against the settling run",
    "model_settling": "model against the settling run",
}
CPU_BENCHES = ("vco", "iq", "starts", "monitor", "model", "noise", "settle", "loop", "lock_window", "logic", "flow")
STATUS_PATTERN = re.compile(r"^(met|missed|not measured)\b")


class DatasheetError(Exception):
    pass


# INPUTS

def read_rows(text, own_text=""):
    """The specification's rows in their order, from the locked limits, then the project's own rows.

    own_text is the project's configuration, whose [[spec]] rows sign-off judges after the limits'.
    """
    try:
        limits = tomllib.loads(text)
        own = tomllib.loads(own_text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the limits or the configuration do not parse: {error}")
    rows = []
    for spec, is_own in [(spec, False) for spec in limits.get("spec", [])] + [(spec, True) for spec in own.get("spec", [])]:
        for key in ("name", "figure", "unit", "about"):
            if key not in spec:
                raise DatasheetError(f"a row has no {key}: {spec}")
        if ("min" in spec) == ("max" in spec):
            raise DatasheetError(f"row {spec['name']} needs exactly one of min and max")
        bench = spec["figure"].partition(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {spec['name']} comes from bench {bench}, which has no source")
        rows.append({
            "name": spec["name"],
            "bench": bench,
            "unit": spec["unit"],
            "bound": ("max", spec["max"]) if "max" in spec else ("min", spec["min"]),
            "about": spec["about"],
            "stretch": bool(spec.get("stretch", False)),
            "own": is_own,
            "corners": tuple(spec.get("corners", CORNERS)),
            "source": ROW_SOURCES.get(spec["name"], SOURCES[bench]),
        })
    corners = [corner for corner in limits.get("corner", [])]
    if not rows:
        raise DatasheetError("the limits hold no rows")
    if [corner.get("name") for corner in corners] != list(CORNERS):
        raise DatasheetError(f"the limits' corners are not {', '.join(CORNERS)}")
    return rows, corners


def read_values(text, rows):
    """Figures by row and corner from sign-off's values.csv."""
    names = {row["name"] for row in rows}
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"values.csv has the columns {reader.fieldnames}")
    units = {row["name"]: row["unit"] for row in rows}
    values = {}
    for line in reader:
        name, where = line["row"], line["where"]
        if name not in names:
            raise DatasheetError(f"values.csv names a row {name} that the limits do not hold")
        if where not in CORNERS:
            raise DatasheetError(f"values.csv gives row {name} at {where}, which is no corner")
        if line["unit"] != units[name]:
            raise DatasheetError(f"values.csv gives row {name} in {line['unit']}, the limits in {units[name]}")
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"values.csv gives row {name} at {where} the value {line['value']!r}")
        if not math.isfinite(value):
            raise DatasheetError(f"values.csv gives row {name} at {where} a value that is not finite")
        if (name, where) in values:
            raise DatasheetError(f"values.csv gives row {name} at {where} twice")
        values[(name, where)] = (value, line["netlist"])
    return values


def read_statuses(text, rows):
    """Sign-off's status of each row, from table.md, whose lines follow the rows' order."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 2 or not lines[0].startswith("| Row | Limit |"):
        raise DatasheetError("table.md has no row table")
    body = lines[2:]
    if len(body) != len(rows):
        raise DatasheetError(f"table.md has {len(body)} rows and the limits {len(rows)}")
    statuses = []
    for row, line in zip(rows, body):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise DatasheetError(f"table.md line does not have eight cells: {line}")
        kind, bound = row["bound"]
        limit = f"{'at most' if kind == 'max' else 'at least'} {bound:g}"
        if cells[1] != limit or cells[3] != row["unit"]:
            raise DatasheetError(f"table.md line for {row['name']} reads {cells[1]} {cells[3]}, not {limit} {row['unit']}")
        if not STATUS_PATTERN.match(cells[7]):
            raise DatasheetError(f"table.md gives {row['name']} the status {cells[7]!r}")
        statuses.append(cells[7])
    return statuses


def read_pending(text):
    """Pending rows and own keys with their reasons."""
    pending = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"pending line has no reason: {line}")
        pending[parts[0]] = parts[1].strip()
    return pending


# FORMATTING

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value)).replace("-", "−")
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    text = f"{value:.{min(digits, 3)}f}"
    return text.replace("-", "−")


def limit_text(row):
    kind, bound = row["bound"]
    return f"{'at most' if kind == 'max' else 'at least'} {bound:g} {row['unit']}".replace("-", "−")


def short_status(status, pending_reason):
    status = status.replace(" on the schematic", "")
    if pending_reason and not status.startswith("met"):
        return f"{status}, pending: {pending_reason}"
    return status


def results_table(rows, values, statuses, pending):
    lines = ["| Row | Limit | tt | ss | ff | Source | Status |", "|---|---|---|---|---|---|---|"]
    for row, status in zip(rows, statuses):
        cells = []
        for corner in CORNERS:
            if corner not in row["corners"]:
                cells.append("")
            elif (row["name"], corner) in values:
                cells.append(number(values[(row["name"], corner)][0]))
            else:
                cells.append("no figure")
        name = row["name"] + (" (stretch)" if row["stretch"] else "") + (" (own)" if row["own"] else "")
        reason = pending.get(f"{DESIGN}:spec:{row['name']}")
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {row['source']}, `{row['bench']}` | {short_status(status, reason)} |")
    return "\n".join(lines)


def conditions_table(corners):
    lines = ["| Corner | Process | VDD | Temperature | res_scale | cap_scale |", "|---|---|---|---|---|---|"]
    for corner in corners:
        params = corner.get("params", {})
        lines.append(f"| {corner['name']} | {corner['process'].upper()} | {corner['vdd']:.3f} V | {corner['temp']} °C"
                     f" | {params.get('res_scale', 1.0)} | {params.get('cap_scale', 1.0)} |")
    return "\n".join(lines)


def open_items(pending):
    if not pending:
        return "Nothing is pending."
    lines = ["| Item | Reason |", "|---|---|"]
    for key, reason in pending.items():
        lines.append(f"| {key.removeprefix(DESIGN + ':')} | {reason} |")
    return "\n".join(lines)


# DOCUMENT

TRIM_FORM = ("The specification names a 4-bit current trim. The pump trim is 6 bits, (16 + code) × 1.25 µA at tt for "
             "codes 0 to 63, because the loop gain that it must restore spans a ratio of about 3.5 over the three "
             "corners and the four crossings, against 2.94 for (16 + code) with codes 0 to 31 (agoquadringpll "
             "architecture, \"Loop dynamics\").")


def datasheet(rows, corners, values, statuses, pending, tables, run):
    """The whole datasheet; tables holds the pin and register blocks that doc/register_tables.py writes."""
    return f"""# agoquadringpll datasheet

Generated by `doc/datasheet.py` from sign-off's `spec/table.md` and `spec/values.csv` of {run}, with the pin and register tables from the RTL by `doc/register_tables.py`. Do not edit; run the generators again.

## Function

agoquadringpll is an integer-N charge-pump PLL on ASAP7 at 0.7 V that multiplies a 218.75 to 281.25 MHz reference by 16 and delivers 3.5 to 4.5 GHz as differential I and Q, each into four lane buffers of a receiver. Two three-stage differential rings, coupled as in the Rofougaran QVCO, give I leading Q by 90°. A controller on the reference clock calibrates the band and the loop gain by counting, flags lock and loss of lock, and reads the I/Q phase error through an XOR monitor and a 5-bit ladder. It is a pre-layout design: the analog blocks are schematics simulated in ngspice, and only the controller goes through a place-and-route flow.

## Pins

{register_tables.marked("pins", tables["pins"])}

## Registers

The registers are written on the rising reference edge. Bits not listed read 0.

{register_tables.marked("registers", tables["registers"])}

{TRIM_FORM}

## Operating conditions

{conditions_table(corners)}

Every resistor and capacitor, wire loads included, scales by res_scale or cap_scale. Mismatch is drawn from fixed seeds in the mismatch benches.

## Results

The source column says where a figure comes from: the schematic (transistor benches), the loop model fitted at the corner to the block benches, the controller's RTL, or its routed netlist, with the bench that made it. A blank cell is a corner at which the specification does not judge the row.

{results_table(rows, values, statuses, pending)}

## Plots

![Tuning curves](tuning_curves.png)

![Lock transient](lock_transient.png)

![Phase noise by source](phase_noise.png)

The plots are made by `doc/plots.py` from the runs that the bench methods note names.

## Open items

{open_items(pending)}
"""


def replace_block(text, block):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 or text.index(README_BEGIN) > text.index(README_END):
        raise DatasheetError("the README needs one results block between its markers")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    return f"{head}{README_BEGIN}\n{block}\n{README_END}{tail}"


# RUN TABLES
# The section tables of the bench methods note and the CPU table of the CI history note, each between
# markers of its own, from the bench logs of the same run.

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def read_figures(text, where):
    """name = number lines of one bench log; a figure line whose value is no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{where} gives {name} the value {value!r}")
        if not math.isfinite(figures[name]):
            raise DatasheetError(f"{where} gives {name} a value that is not finite")
    if not figures:
        raise DatasheetError(f"{where} holds no figures")
    return figures


def bench_figures(spec, bench, corner):
    path = Path(spec) / bench / corner / "command.log"
    return read_figures(read(path), f"the {bench} log at {corner}")


def figure(figures, bench, name):
    if name not in figures[bench]:
        raise DatasheetError(f"the {bench} log has no {name}")
    return figures[bench][name]


def fixed(digits, unit=""):
    return lambda value: f"{value:.{digits}f}{unit}".replace("-", "−")


def signed(digits, unit=""):
    return lambda value: f"{value:+.{digits}f}{unit}".replace("-", "−")


def whole(value):
    return str(int(round(value))).replace("-", "−")


def cell(bench, name, form):
    return lambda figures: form(figure(figures, bench, name))


def span(bench, low, high, form, unit=""):
    return lambda figures: f"{form(figure(figures, bench, low))} to {form(figure(figures, bench, high))}{unit}"


def joined(bench, names, form, separator=" / "):
    return lambda figures: separator.join(form(figure(figures, bench, name)) for name in names)


TARGET_TAGS = ("3p5ghz", "4p0ghz", "4p5ghz")
SKEW_LABELS = ("m10", "m5", "0", "p5", "p10")

# Table name, the benches it reads, then its columns as (heading, cell of the corner's figures).
RUN_TABLES = {
    "oscillator": (("vco",), [
        ("fmin (band 0)", cell("vco", "fmin_ghz", fixed(3, " GHz"))),
        ("fmax (band 15)", cell("vco", "fmax_ghz", fixed(3, " GHz"))),
        ("least overlap", cell("vco", "overlap_pct", fixed(1, "%"))),
        ("band for 4 GHz", cell("vco", "tuning_band", whole)),
        ("Kvco between the taps", cell("vco", "kvco_mid_ghz_per_v", fixed(2, " GHz/V"))),
        ("inner segments against the secant", joined("vco", ("kvco_inner_low", "kvco_inner_high"), fixed(2))),
        ("I to Q", lambda f: signed(2, "°")(figure(f, "vco", "iq_phase_deg"))),
        ("qvco, bias and buffers", cell("vco", "supply_mw", fixed(2, " mW"))),
    ]),
    "calibration": (("model",), [
        ("bands at 3.5 / 4.0 / 4.5 GHz", joined("model", [f"band_{tag}" for tag in TARGET_TAGS], whole)),
        ("trim codes", joined("model", [f"trim_{tag}" for tag in TARGET_TAGS], whole)),
        ("codes needed over the sweep", span("model", "trim_code_needed_min", "trim_code_needed_max", fixed(1))),
        ("loop gain against design", span("model", "gain_ratio_min", "gain_ratio_max", fixed(2))),
        ("bandwidth", span("model", "bandwidth_min_mhz", "bandwidth_max_mhz", fixed(2), " MHz")),
        ("margin", cell("model", "phase_margin_deg", fixed(1, "°"))),
        ("lock", cell("model", "lock_us", fixed(2, " µs"))),
    ]),
    "noise": (("noise",), [
        ("worst of 3.5 / 4.0 / 4.5 GHz", lambda f: fixed(2, " ps")(figure(f, "noise", "jitter_ps")) + " ("
         + joined("noise", [f"jitter_{tag}_ps" for tag in TARGET_TAGS], fixed(2))(f) + ")"),
        ("ring nodes", cell("noise", "jitter_ring_ps", fixed(2, " ps"))),
        ("vco_bias and starving", cell("noise", "jitter_bias_ps", fixed(2, " ps"))),
        ("pump", cell("noise", "jitter_pump_ps", fixed(2, " ps"))),
        ("filter", cell("noise", "jitter_filter_ps", fixed(2, " ps"))),
        ("reference side", cell("noise", "jitter_reference_ps", fixed(2, " ps"))),
        ("flicker raised tenfold", cell("noise", "jitter_flicker10_ps", fixed(2, " ps"))),
        ("spur", cell("noise", "spur_dbc", fixed(1, " dBc"))),
        ("L(1 MHz), free-running at 4 GHz", cell("noise", "l_1mhz_dbc", fixed(1, " dBc/Hz"))),
    ]),
    "closed_loop": (("settle", "loop"), [
        ("band, vtune, trim", lambda f: f"{whole(figure(f, 'settle', 'preset_band'))}, "
         f"{figure(f, 'settle', 'preset_vtune_v'):.3f} V, {whole(figure(f, 'settle', 'preset_trim'))}"),
        ("settled phase", cell("settle", "phase_settled_ps", fixed(2, " ps"))),
        ("static offset", cell("settle", "static_offset_ps", fixed(2, " ps"))),
        ("frequency error", cell("settle", "frequency_error_ppm", fixed(1, " ppm"))),
        ("overshoot, settling (transistors)", lambda f: f"{figure(f, 'settle', 'overshoot_pct'):.1f}%, "
         f"{figure(f, 'settle', 'settling_ns'):.0f} ns"),
        ("overshoot, settling (model)", lambda f: f"{figure(f, 'settle', 'model_overshoot_pct'):.1f}%, "
         f"{figure(f, 'settle', 'model_settling_ns'):.0f} ns"),
        ("count error", cell("loop", "count_error_cycles", whole)),
        ("correction (model)", lambda f: f"{figure(f, 'loop', 'correction_ps'):.1f} ps "
         f"({figure(f, 'loop', 'model_correction_ps'):.1f})"),
        ("power", cell("loop", "supply_mw", fixed(2, " mW"))),
    ]),
    "monitor": (("monitor",), [
        ("error_deg, worst skew", lambda f: f"{figure(f, 'monitor', 'error_deg'):.2f}° at "
         f"{signed(0, '°')(figure(f, 'monitor', 'error_worst_skew_deg'))}"),
        ("per skew −10 / −5 / 0 / +5 / +10°", joined("monitor", [f"error_deg_{label}" for label in SKEW_LABELS],
                                                    fixed(2))),
        ("XOR duty gain error", cell("monitor", "xor_gain_error_pct", fixed(2, "%"))),
        ("largest chop spread", cell("monitor", "chop_spread_half_codes", lambda v: f"{whole(v)} half codes")),
        ("vref_mon full-window step", cell("monitor", "vref_settling_ns", fixed(1, " ns"))),
        ("self-test healthy / stuck", lambda f: " / ".join(
            f"code {whole(figure(f, 'monitor', f'self_test_{kind}_code'))}, "
            + ("pass" if figure(f, "monitor", f"self_test_{kind}_pass") else "fail") for kind in ("healthy", "stuck"))),
        ("CPU minutes", cell("monitor", "cpu_minutes", fixed(1))),
    ]),
}


def run_table(name, spec, corners=CORNERS):
    benches, columns = RUN_TABLES[name]
    lines = ["| Corner | " + " | ".join(heading for heading, _ in columns) + " |",
             "|---" * (len(columns) + 1) + "|"]
    for corner in corners:
        figures = {bench: bench_figures(spec, bench, corner) for bench in benches}
        lines.append(f"| {corner} | " + " | ".join(form(figures) for _, form in columns) + " |")
    return "\n".join(lines)


def cpu_table(spec, benches):
    """CPU minutes a corner of each bench, as the benches print them."""
    lines = ["| Bench | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    total = 0.0
    for bench in benches:
        cells = []
        for corner in CORNERS:
            path = Path(spec) / bench / corner / "command.log"
            if path.parent.is_dir():
                minutes = figure({bench: bench_figures(spec, bench, corner)}, bench, "cpu_minutes")
                total += minutes
                cells.append(fixed(1)(minutes))
            else:
                cells.append("")
        if not any(cells):
            raise DatasheetError(f"the run has no {bench} log at any corner")
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    lines.append(f"| all benches | {total:.1f} |" + " |" * (len(CORNERS) - 1))
    return "\n".join(lines)


def table_markers(name):
    return (f"<!-- {name} table begin: written by doc/datasheet.py, do not edit -->",
            f"<!-- {name} table end -->")


def replace_table(text, name, table, where="the note"):
    begin, end = table_markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{where} needs one {name} table between its markers")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{table}\n{end}{tail}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md, the README's results and the notes' run "
                                                 "tables from a sign-off run.")
    parser.add_argument("spec", nargs="?", default=str(SPEC), help="sign-off's spec folder")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--readme", help="README whose results block is rewritten")
    parser.add_argument("--benches", help="bench methods note whose section tables are rewritten (doc/benches.md)")
    parser.add_argument("--history", help="CI history note whose CPU table is rewritten (doc/ci_history.md)")
    args = parser.parse_args(argv)
    try:
        rows, corners = read_rows(read(LIMITS), read(CONFIG))
        values = read_values(read(Path(args.spec) / "values.csv"), rows)
        statuses = read_statuses(read(Path(args.spec) / "table.md"), rows)
        pending = read_pending(read(PENDING))
        tables = register_tables.blocks(register_tables.read_design(), read(register_tables.PLL))
        written = {Path(args.output): datasheet(rows, corners, values, statuses, pending, tables, args.run)}
        if args.readme:
            written[Path(args.readme)] = replace_block(read(args.readme), results_table(rows, values, statuses, pending))
        if args.benches:
            text = read(args.benches)
            for name in RUN_TABLES:
                text = replace_table(text, name, run_table(name, args.spec), Path(args.benches).name)
            written[Path(args.benches)] = text
        if args.history:
            written[Path(args.history)] = replace_table(read(args.history), "cpu", cpu_table(args.spec, CPU_BENCHES),
                                                        Path(args.history).name)
    except (DatasheetError, register_tables.TableError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path, text in written.items():
        path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
