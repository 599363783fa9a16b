import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from spice import BenchError, cpu_minutes, fail  # noqa: E402

FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "pll_ctrl.sdc"
DESIGN = "pll_ctrl"
PLATFORM = "asap7"
# Four threads: the detailed router takes most of the flow's time and shares its work well.
THREADS = 4
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DONE = "flow timing done"


# FLOW

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BenchError("FLOW_HOME does not hold the stock flow's Makefile")
    return Path(home)


def make_command(work, *targets):
    return [
        "make", "-f", str(flow_home() / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", *targets,
    ]


def flow_environment():
    # Yosys's abc can hang under a long TMPDIR. OpenROAD's idle threads spin by default, and
    # on a loaded machine the spinning starves the threads at work: global placement took
    # eight times as long on four threads as on one. Passive threads sleep instead.
    return dict(os.environ, TMPDIR="/tmp", OMP_WAIT_POLICY="passive")


def report_target(work):
    """The final report's log: make stops there, short of the GDS merge that nothing reads."""
    return work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"


def run_flow(work):
    """Synthesis to the final report in work; returns the wall time in seconds."""
    # A folder left by an earlier run would let make skip steps on results of other sources.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as output:
        result = subprocess.run(
            make_command(work, str(report_target(work))), cwd=work, env=flow_environment(),
            stdout=output, stderr=subprocess.STDOUT,
        )
    wall = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise BenchError(f"the flow stopped with exit {result.returncode}; see {log}:\n" + "\n".join(tail))
    return wall


def flow_variable(work, name):
    """A variable as the flow's makefiles set it, split into words."""
    result = subprocess.run(
        make_command(work, f"print-{name}"), cwd=work, env=flow_environment(), capture_output=True, text=True,
    )
    if result.returncode != 0:
        raise BenchError(f"make print-{name} failed: {result.stderr.strip()}")
    return parse_variable(result.stdout, name)


def parse_variable(text, name):
    lines = [line for line in text.splitlines() if line.startswith(f"{name}: ")]
    if len(lines) != 1:
        raise BenchError(f"the flow printed no single value of {name}")
    words = lines[0][len(name) + 2:].split()
    if not words:
        raise BenchError(f"{name} is empty")
    return words


def flow_paths(work):
    """The flow's outputs that the bench reads; each must exist."""
    tail = Path(PLATFORM) / DESIGN / "base"
    paths = {
        "netlist": work / "results" / tail / "6_final.v",
        "spef": work / "results" / tail / "6_final.spef",
        "odb": work / "results" / tail / "6_final.odb",
        "route_drc": work / "reports" / tail / "5_route_drc.rpt",
        "route_metrics": work / "logs" / tail / "5_2_route.json",
        "final_report": work / "reports" / tail / "6_finish.rpt",
    }
    for name, path in paths.items():
        if not path.is_file():
            raise BenchError(f"the flow left no {path.name} ({name}); it did not finish")
    return paths


# REPORTS

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"{path} can't be read as metrics: {error}")
    if not isinstance(metrics, dict):
        raise BenchError(f"{path} holds no metrics table")
    return metrics


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise BenchError(f"metric {key} is missing")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"metric {key} is not a number: {value!r}")
    if kind is int and value != int(value):
        raise BenchError(f"metric {key} is not a count: {value!r}")
    return kind(value)


def drc_report_count(text):
    """Violations listed in the detailed router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    patterns = (r"\s*violation type: \S.*", r"\s*srcs:.*", rf"\s*bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+")
    if len(lines) % 3:
        raise BenchError(f"the DRC report has {len(lines)} lines, not whole entries of three")
    for number, line in enumerate(lines):
        if not re.fullmatch(patterns[number % 3], line):
            raise BenchError(f"the DRC report's line '{line.strip()}' does not parse")
    return len(lines) // 3


def routing_violations(metrics, report_text):
    """DRC violations after detailed routing plus antenna violations, where the two DRC counts agree."""
    drc = metric(metrics, "detailedroute__route__drc_errors", int)
    listed = drc_report_count(report_text)
    if drc != listed:
        raise BenchError(f"the router counts {drc} DRC violations and its report lists {listed}")
    antenna = metric(metrics, "detailedroute__antenna__violating__nets", int)
    if drc < 0 or antenna < 0:
        raise BenchError("a violation count is negative")
    return {"drc": drc, "antenna": antenna}


def section(text, title):
    """The body of one section of the flow's report, between its rule lines."""
    marker = re.search(rf"^{re.escape(title)}\n-+\n", text, flags=re.MULTILINE)
    if not marker:
        raise BenchError(f"the report has no section '{title}'")
    rest = text[marker.end():]
    end = re.search(r"^=+$", rest, flags=re.MULTILINE)
    return rest[:end.start()] if end else rest


def corner_power_w(text, corner):
    """Total power in W of one corner in the flow's final report_power section."""
    body = section(text, "finish report_power")
    parts = re.split(r"^Corner: (\S+)\n", body, flags=re.MULTILINE)
    tables = dict(zip(parts[1::2], parts[2::2]))
    if corner not in tables:
        raise BenchError(f"the power report has no corner {corner}")
    if "(Watts)" not in tables[corner]:
        raise BenchError(f"the power report of corner {corner} is not in W")
    rows = re.findall(rf"^Total((?:\s+{NUMBER})+)\s+{NUMBER}%\s*$", tables[corner], flags=re.MULTILINE)
    if len(rows) != 1:
        raise BenchError(f"the power report of corner {corner} has no single Total row")
    values = rows[0].split()
    if len(values) != 4:
        raise BenchError(f"the Total row of corner {corner} has {len(values)} numbers, not 4")
    return float(values[3])


# TIMING

def timing_script(libraries, paths, sdc=SDC):
    reads = "\n".join(f"read_liberty {library}" for library in libraries)
    return f"""set sta_recovery_removal_checks_enabled 1
{reads}
read_verilog {paths['netlist']}
link_design {DESIGN}
read_spef {paths['spef']}
# The port delays count from the mean clock arrival of the built tree.
set ::clock_tree_built 1
read_sdc {sdc}
# A load set in the SDC after the first SPEF is timed wrongly until the SPEF is read again.
read_spef {paths['spef']}
report_units
set cell_count 0
set cell_area 0.0
foreach cell [get_cells *] {{
    incr cell_count
    set cell_area [expr {{$cell_area + [get_property [get_lib_cells -of_objects $cell] area]}}]
}}
puts [format "design cells %d area %.3f" $cell_count $cell_area]
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "{DONE}"
"""


def lookup_misses(text):
    """SDC lines of the timing log that named nothing."""
    return [line for line in text.splitlines() if re.search(r"'[^']*' not found\.|no valid objects", line)]


def parse_timing(text):
    """Worst setup and hold slack in ns from the bench's timing log."""
    if DONE not in text:
        raise BenchError("the timing run did not finish")
    misses = lookup_misses(text)
    if misses:
        raise BenchError("the SDC names what the netlist lacks: " + misses[0].strip())
    units = re.findall(r"^\s*time 1(\S+)\s*$", text, flags=re.MULTILINE)
    if units != ["ps"]:
        raise BenchError(f"the timing unit is {units or 'missing'}, not ps")
    slacks = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the timing log has no single worst {side} slack")
        if not re.fullmatch(NUMBER, found[0]):
            raise BenchError(f"the worst {side} slack reads '{found[0]}'")
        slacks[name] = float(found[0]) * 1e-3
    return slacks


def parse_design(text):
    """Cells and their area in um2 of the routed netlist, from the bench's timing log."""
    found = re.findall(rf"^design cells (\d+) area ({NUMBER})\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError("the timing log has no single cell count")
    cells, area = int(found[0][0]), float(found[0][1])
    if cells <= 0 or area <= 0:
        raise BenchError(f"the routed netlist has {cells} cells of {area} um2")
    return cells, area


def worst(slacks):
    return min(slacks["setup"], slacks["hold"])


def time_corner(work, corner, libraries, paths):
    folder = work / "timing"
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / f"{corner}.tcl"
    script.write_text(timing_script(libraries, paths))
    log = folder / f"{corner}.log"
    with log.open("w") as output:
        result = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"sta stopped with exit {result.returncode} at the {corner} corner; see {log}")
    text = log.read_text(errors="replace")
    try:
        return parse_timing(text), parse_design(text)
    except BenchError as error:
        raise BenchError(f"{corner} corner: {error}; see {log}")


# MAIN

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "flow" / "bench"


def bench():
    work = work_folder().resolve() / "orfs"
    wall = run_flow(work)
    flow_cpu = cpu_minutes()
    paths = flow_paths(work)
    route = routing_violations(read_metrics(paths["route_metrics"]), paths["route_drc"].read_text())
    figures = {
        "violations": route["drc"] + route["antenna"],
        "drc_violations": route["drc"],
        "antenna_violations": route["antenna"],
    }
    for corner, variable in CORNERS.items():
        slacks, design = time_corner(work, corner, flow_variable(work, variable), paths)
        figures[f"setup_{corner}_ns"] = slacks["setup"]
        figures[f"hold_{corner}_ns"] = slacks["hold"]
        figures[f"slack_{corner}_ns"] = worst(slacks)
    figures["cells"], figures["area_um2"] = design
    figures["power_mw"] = corner_power_w(paths["final_report"].read_text(), "slow") * 1e3
    figures["flow_wall_minutes"] = wall / 60
    figures["flow_cpu_minutes"] = flow_cpu
    return figures


def main():
    try:
        figures = bench()
    except BenchError as error:
        fail(str(error))
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
