import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "agoquadringpll.limits.toml"
PENDING = ROOT / "signoff" / "pending"
CONTROLLER = ROOT / "doc" / "controller.md"
SPEC = ROOT / "build" / "signoff" / "agoquadringpll" / "spec"
OUTPUT = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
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
    "settle": "schematic, settling run",
    "loop": "schematic",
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
STATUS_PATTERN = re.compile(r"^(met|missed|not measured)\b")


class DatasheetError(Exception):
    pass


# INPUTS

def read_rows(text):
    """The specification's rows in their order, from the locked limits."""
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"the limits do not parse: {error}")
    rows = []
    for spec in limits.get("spec", []):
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


def section_table(markdown, heading):
    """The first table under a heading of doc/controller.md."""
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", markdown, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"the controller's document has no section {heading}")
    table = []
    for line in match.group(1).splitlines():
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError(f"the controller's section {heading} has no table")
    return "\n".join(table)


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
        name = row["name"] + (" (stretch)" if row["stretch"] else "")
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

def datasheet(rows, corners, values, statuses, pending, registers, run):
    return f"""# agoquadringpll datasheet

Generated by `doc/datasheet.py` from sign-off's `spec/table.md` and `spec/values.csv` of {run}. Do not edit; run the generator again.

## Function

agoquadringpll is an integer-N charge-pump PLL on ASAP7 at 0.7 V that multiplies a 218.75 to 281.25 MHz reference by 16 and delivers 3.5 to 4.5 GHz as differential I and Q, each into four lane buffers of a receiver. Two three-stage differential rings, coupled as in the Rofougaran QVCO, give I leading Q by 90°. A controller on the reference clock calibrates the band and the loop gain by counting, flags lock and loss of lock, and reads the I/Q phase error through an XOR monitor and a 5-bit ladder. It is a pre-layout design: the analog blocks are schematics simulated in ngspice, and only the controller goes through a place-and-route flow.

## Pins

| Pin | Dir | Function |
|---|---|---|
| ref_in | in | reference, 218.75 to 281.25 MHz, from a 50 Ω source |
| ip, in, qp, qn | out | I and Q, differential, 3.5 to 4.5 GHz, each into 50 fF of wire and four lane-buffer inputs |
| rst_n | in | asynchronous reset, active low; calibration starts two reference cycles after release |
| reg_we, reg_addr[3:0], reg_wdata[7:0] | in | register write, taken on the rising reference edge |
| reg_rdata[7:0] | out | read data of reg_addr |
| lock, loss_of_lock | out | lock flag, and a loss of lock since the last qualification |
| vdd, vss | supply | 0.7 V |

## Registers

{registers}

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

The plots are made by `doc/plots.py` from the runs named in the README.

## Open items

{open_items(pending)}
"""


def replace_block(text, block):
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1:
        raise DatasheetError("the README needs one results block between its markers")
    head, rest = text.split(README_BEGIN)
    _, tail = rest.split(README_END)
    return f"{head}{README_BEGIN}\n{block}\n{README_END}{tail}"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.md and the README's results from a sign-off run.")
    parser.add_argument("spec", nargs="?", default=str(SPEC), help="sign-off's spec folder")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the datasheet names it")
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--readme", help="README whose results block is rewritten")
    args = parser.parse_args(argv)
    try:
        rows, corners = read_rows(read(LIMITS))
        values = read_values(read(Path(args.spec) / "values.csv"), rows)
        statuses = read_statuses(read(Path(args.spec) / "table.md"), rows)
        pending = read_pending(read(PENDING))
        registers = section_table(read(CONTROLLER), "Registers")
        Path(args.output).write_text(datasheet(rows, corners, values, statuses, pending, registers, args.run))
        if args.readme:
            readme = Path(args.readme)
            readme.write_text(replace_block(read(readme), results_table(rows, values, statuses, pending)))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
