import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402
import wire_loads  # noqa: E402
from wire_loads import (  # noqa: E402
    CROSSINGS, Point, WireLoadError, check_conditions, corner_folder, failure_line, number, printed, read_corners,
    read_toml, table_line,
)

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "crossings"
OUTPUT = ROOT / "doc" / "crossings.md"
README_BEGIN = "<!-- crossings table begin: written by doc/crossings.py, do not edit -->"
README_END = "<!-- crossings table end -->"


class Figure:
    """One printed figure of a bench, with the bound it is held to, if any.

    A bound names a row of the limits or of the project's configuration, or carries the
    bench's own check as (kind, value, source).
    """

    def __init__(self, bench, name, label, unit, row=None, check=None):
        self.bench, self.name, self.label, self.unit, self.row, self.check = bench, name, label, unit, row, check


# FIGURES
# Each block's shortest bench, then the loop model. The pump's bounds are the pump bench's own.
FIGURES = (
    Figure("vco", "fmin_ghz", "lowest frequency, band 0", "GHz", row="coverage_low"),
    Figure("vco", "fmax_ghz", "highest frequency, band 15", "GHz", row="coverage_high"),
    Figure("vco", "overlap_pct", "least band overlap", "%", row="band_overlap"),
    Figure("vco", "kvco_mid_ghz_per_v", "Kvco at mid-window", "GHz/V"),
    Figure("vco", "calibration_gap_mhz", "output range where calibration can fail", "MHz", row="calibration_gap"),
    Figure("vco", "tap_overlap_least_pct", "least overlap of adjacent bands between the taps", "%"),
    Figure("starts", "i_leads_q", "starts with I leading", "of 20", row="i_leads_q"),
    Figure("outbuf", "swing_min_v", "least output swing", "V"),
    Figure("outbuf", "duty_worst_pct", "worst output duty", "%"),
    Figure("divider", "ratio_13000mhz", "input edges a period at 13 GHz", ""),
    Figure("divider", "start_states_dividing", "start states that divide", ""),
    Figure("pump", "pfd_reset_width_ps", "PFD reset pulse", "ps", check=("min", pump.MIN_RESET_PS, "pump bench")),
    Figure("pump", "reset_overlap_least_3sigma_ps", "reset overlap, least mean - 3 sigma", "ps",
           check=("min", pump.MIN_RESET_PS, "pump bench")),
    Figure("pump", "charge_gain_error_worst_pct", "charge per cycle against Icp times offset, worst", "%",
           check=("max", pump.MAX_GAIN_ERROR_PCT, "pump bench")),
    Figure("pump", "gain_ratio_near_zero", "detector gain at 5 ps over 20 ps", ""),
    Figure("pump", "icp_drift_worst_pct", "up current drift over the window", "%",
           check=("max", pump.MAX_DRIFT_PCT, "pump bench")),
    Figure("pump", "icp_mismatch_worst_pct", "up/down mismatch", "%",
           check=("max", pump.MAX_MISMATCH_PCT, "pump bench")),
    Figure("ladder", "settle_vref_mon_full_step_ns", "vref_mon full step", "ns"),
    Figure("ladder", "vcp_leak_worst_na", "vcp leakage", "nA"),
    Figure("lock_window", "window_least_ps", "phase window, least side at 3 sigma", "ps", row="lock_window_least"),
    Figure("lock_window", "window_widest_ps", "phase window, widest side at 3 sigma", "ps",
           row="lock_window_widest"),
    Figure("monitor_dc", "error_max_deg", "XOR error over -10 to +10 deg", "deg"),
    Figure("monitor_dc", "decision_errors", "wrong comparator decisions", ""),
    Figure("model", "trim_code_needed_min", "trim code needed, least", ""),
    Figure("model", "trim_code_needed_max", "trim code needed, most", ""),
    Figure("model", "bandwidth_min_mhz", "least bandwidth", "MHz", row="bandwidth_low"),
    Figure("model", "bandwidth_max_mhz", "greatest bandwidth", "MHz", row="bandwidth_high"),
    Figure("model", "phase_margin_deg", "least phase margin", "deg", row="phase_margin"),
    Figure("model", "lock_us", "lock time", "us", row="lock_time"),
)


# BOUNDS

def read_bounds(paths):
    """{row: (kind, value)} for every min and max of the [[spec]] rows in the given TOML files."""
    bounds = {}
    for path in paths:
        for spec in read_toml(path).get("spec", []):
            found = [(kind, float(spec[kind])) for kind in ("min", "max") if kind in spec]
            if not found:
                raise WireLoadError(f"{path}: row {spec.get('name')} has neither min nor max")
            bounds.setdefault(spec["name"], []).extend(found)
    return bounds


def bounds_of(figure, bounds):
    """[(kind, value, source)] that a figure is held to."""
    if figure.row is not None:
        if figure.row not in bounds:
            raise WireLoadError(f"no row {figure.row} for {figure.bench}.{figure.name}")
        return [(kind, value, figure.row) for kind, value in bounds[figure.row]]
    return [figure.check] if figure.check else []


def holds(value, bound):
    kind, limit, _ = bound
    return value >= limit if kind == "min" else value <= limit


def bound_text(bound, unit):
    kind, limit, source = bound
    return f"{'at least' if kind == 'min' else 'at most'} {number(limit)}{' ' + unit if unit else ''} ({source})"


# RUNS

class Outcome:
    """A bench's run at one crossing: its folder, the error that ended it, and its commit."""

    def __init__(self, folder, failure, commit):
        self.folder, self.failure, self.commit = folder, failure, commit


def run_name(bench, crossing):
    return f"{bench}_{crossing.name}"


def outcome(runs, bench, crossing, corners):
    """The run of a bench at a crossing, or None where make crossings did not run it."""
    run = Path(runs) / run_name(bench, crossing)
    if not run.is_dir():
        return None
    folder = corner_folder(run, bench, crossing.corner)
    log = Path(runs) / f"{run_name(bench, crossing)}.log"
    if folder is None:
        text = log.read_text(errors="replace").strip().splitlines() if log.is_file() else []
        return Outcome(None, text[-1] if text else "no run folder and no log", read_commit(runs, bench, crossing))
    check_conditions(folder, Point(crossing.label, run, crossing.corner,
                                   {**corners[crossing.corner], **crossing.settings}))
    return Outcome(folder, failure_line(folder), read_commit(runs, bench, crossing))


def read_commit(runs, bench, crossing):
    path = Path(runs) / f"{run_name(bench, crossing)}.commit"
    if not path.is_file():
        raise WireLoadError(f"{path} is missing")
    text = path.read_text().strip()
    if not text:
        raise WireLoadError(f"{path} is empty")
    return text


# TABLES

class Notes:
    def __init__(self):
        self.lines = []

    def mark(self, text):
        if text not in self.lines:
            self.lines.append(text)
        return f"[{self.lines.index(text) + 1}]"

    def listed(self):
        return [f"- [{index}] {line}" for index, line in enumerate(self.lines, start=1)]


def figure_cell(figure, found, bounds, notes, crossing):
    """The text of one figure at one crossing, and whether it misses a bound (None where not known)."""
    if found is None:
        return "not run", None
    value = printed(found.folder, figure.name) if found.folder else None
    if value is None:
        if found.failure:
            return f"failed {notes.mark(f'{figure.bench} at {crossing.label}: {found.failure}')}", None
        raise WireLoadError(f"{figure.bench} at {crossing.label} printed no {figure.name} and records no error")
    missed = [bound for bound in bounds if not holds(value, bound)]
    text = number(value) + (" (missed)" if missed else "")
    if found.failure:
        text += f" {notes.mark(f'{figure.bench} at {crossing.label}: {found.failure}')}"
    return text, bool(missed)


def results_table(runs, bounds, corners, notes, figures=FIGURES):
    head = ["Bench", "Figure"] + [crossing.label for crossing in CROSSINGS] + ["Bound", "Verdict"]
    lines = [table_line(head), table_line(["---"] * len(head))]
    outcomes = {}
    for figure in figures:
        for crossing in CROSSINGS:
            key = (figure.bench, crossing.name)
            if key not in outcomes:
                outcomes[key] = outcome(runs, figure.bench, crossing, corners)
        held = bounds_of(figure, bounds)
        cells, verdicts = [], []
        for crossing in CROSSINGS:
            text, missed = figure_cell(figure, outcomes[(figure.bench, crossing.name)], held, notes, crossing)
            cells.append(text)
            verdicts.append(missed)
        if not held:
            verdict = "shown"
        elif any(missed for missed in verdicts):
            verdict = "missed at " + ", ".join(c.label for c, m in zip(CROSSINGS, verdicts) if m)
        elif any(missed is None for missed in verdicts):
            verdict = "not known at " + ", ".join(c.label for c, m in zip(CROSSINGS, verdicts) if m is None)
        else:
            verdict = "met"
        label = f"{figure.label} ({figure.unit})" if figure.unit else figure.label
        bound = "; ".join(bound_text(item, figure.unit) for item in held)
        lines.append(table_line([f"`{figure.bench}`", label] + cells + [bound, verdict]))
    return "\n".join(lines), outcomes


def exits_table(outcomes, notes):
    """Each bench run's end: passed its own checks, or the error that stopped it, with its commit."""
    benches = list(dict.fromkeys(bench for bench, _ in outcomes))
    head = ["Bench"] + [crossing.label for crossing in CROSSINGS]
    lines = [table_line(head), table_line(["---"] * len(head))]
    for bench in benches:
        line = [f"`{bench}`"]
        for crossing in CROSSINGS:
            found = outcomes[(bench, crossing.name)]
            if found is None:
                line.append("not run")
                continue
            minutes = printed(found.folder, "cpu_minutes") if found.folder else None
            state = f"failed {notes.mark(f'{bench} at {crossing.label}: {found.failure}')}" if found.failure else "ran"
            line.append(f"{state}, {found.commit}" + (f", {minutes:.1f} CPU min" if minutes is not None else ""))
        lines.append(table_line(line))
    return "\n".join(lines)


def conditions_table(corners):
    head = ["Crossing", "Process", "VDD", "Temperature", "res_scale", "cap_scale"]
    lines = [table_line(head), table_line(["---"] * len(head))]
    for crossing in CROSSINGS:
        values = {**corners[crossing.corner], **crossing.settings}
        lines.append(table_line([crossing.label, crossing.corner, f"{values['vdd']:g} V", f"{values['temp']:g} °C",
                                 f"{values['res_scale']:g}", f"{values['cap_scale']:g}"]))
    return "\n".join(lines)


def render(runs, bounds, corners):
    notes = Notes()
    results, outcomes = results_table(runs, bounds, corners, notes)
    exits = exits_table(outcomes, notes)
    parts = [
        "Generated by doc/crossings.py from the runs of `make crossings` under build/crossings; do not edit.",
        "",
        conditions_table(corners),
        "",
        results,
        "",
        "Each run's end (its own checks), commit and CPU time:",
        "",
        exits,
    ]
    if notes.lines:
        parts += ["", *notes.listed()]
    return "\n".join(parts) + "\n"


def bounded_table(runs, bounds, corners):
    """The figures that a row or a bench's own check holds, for the README."""
    notes = Notes()
    text, _ = results_table(runs, bounds, corners, notes, [f for f in FIGURES if f.row or f.check])
    if notes.lines:
        text += "\n\n" + "\n".join(notes.listed())
    return text + "\n"


def replace_between(text, begin, end, body):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise WireLoadError("the README needs one crossings begin marker before one end marker")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}{end}{tail}"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the crossing runs of make crossings")
    parser.add_argument("runs", nargs="?", default=str(RUNS))
    parser.add_argument("--out", default=str(OUTPUT))
    parser.add_argument("--readme", help="also write the bounded figures into this README between its markers")
    parser.add_argument("--limits", default=str(wire_loads.LIMITS))
    parser.add_argument("--config", default=str(wire_loads.CONFIG))
    args = parser.parse_args(argv)
    try:
        if not Path(args.runs).is_dir():
            raise WireLoadError(f"{args.runs} is missing; run make crossings first")
        bounds, corners = read_bounds([args.limits, args.config]), read_corners(args.limits)
        Path(args.out).write_text(render(args.runs, bounds, corners))
        if args.readme:
            table = bounded_table(args.runs, bounds, corners)
            readme = Path(args.readme)
            readme.write_text(replace_between(readme.read_text(), README_BEGIN, README_END, table))
    except (WireLoadError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
