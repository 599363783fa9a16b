import argparse
import json
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl"
TOP = "logic_top"
FREF = 250e6
# The scenarios share nothing, so the whole list runs as this many simulations side by side,
# each with its own build and a share of the scenarios taken in turn.
SHARES = 4

# The simulator's Python takes its module path from this process.
sys.path[:0] = [str(BENCH), str(ROOT / "model"), str(ROOT / "benches")]

from spice import BenchError, cpu_minutes, fail, filter_values  # noqa: E402


# FILTER

def corner_filter():
    """The filter as signoff's netlist builds it, or None outside signoff."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        return None
    path = Path(netlist)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    scales = [float(os.environ.get(name, "1")) for name in ("SIGNOFF_RES_SCALE", "SIGNOFF_CAP_SCALE")]
    return filter_values(path.read_text(), *scales)


# BUILD

def rtl_sources(folder=RTL):
    top = folder / "pll_ctrl.sv"
    if not top.is_file():
        raise BenchError(f"{top} is missing")
    return sorted(path for path in folder.glob("*.sv"))


def build(sources, folder, dut="pll_ctrl"):
    """Compile the sources under the bench top into folder; returns the runner."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog or vvp is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    log = folder / "build.log"
    try:
        runner.build(
            sources=[*map(str, sources), str(BENCH / "logic_top.sv")],
            hdl_toplevel=TOP,
            defines={"DUT": dut},
            build_dir=str(folder),
            timescale=("1ns", "1fs"),
            always=True,
            log_file=str(log),
        )
    except (RuntimeError, SystemExit, ValueError) as error:
        raise BenchError(f"compile failed ({error}); see {log}")
    return runner


def simulate(runner, folder, module, name, environment):
    """Run one cocotb test module; returns the records it wrote, one JSON object a line."""
    folder = Path(folder).resolve()
    results = folder / f"{name}.jsonl"
    results.unlink(missing_ok=True)
    log = folder / f"{name}.log"
    env = {"LOGIC_RESULTS": str(results), **environment}
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOP,
            build_dir=str(folder),
            test_dir=str(folder),
            results_xml=str(folder / f"{name}.xml"),
            extra_env=env,
            seed=1,
            log_file=str(log),
        )
    except (RuntimeError, SystemExit) as error:
        raise BenchError(f"simulation {name} failed ({error}); see {log}")
    if not results.is_file():
        raise BenchError(f"simulation {name} wrote no results; see {log}")
    records = []
    for number, line in enumerate(results.read_text().splitlines(), start=1):
        try:
            records.append(json.loads(line))
        except json.JSONDecodeError:
            raise BenchError(f"{results} line {number} is garbled")
    return records


# RESULTS

def scenario_summary(records):
    """failures and scenarios from the scenario records; a plan that did not finish is an error."""
    errors = [record for record in records if record.get("kind") == "error"]
    if errors:
        raise BenchError(errors[0]["detail"])
    plans = [record for record in records if record.get("kind") == "plan"]
    outcomes = [record for record in records if record.get("kind") == "scenario"]
    if len(plans) != 1:
        raise BenchError("the scenario run wrote no plan")
    planned = plans[0]["names"]
    crashed = [record for record in outcomes if record.get("crash")]
    if crashed:
        raise BenchError(f"scenario {crashed[0]['name']} crashed: {crashed[0]['detail']}")
    seen = [record["name"] for record in outcomes]
    if seen != planned:
        missing = [name for name in planned if name not in seen]
        raise BenchError("scenarios did not finish: " + ", ".join(missing[:5]))
    failed = [record for record in outcomes if not record["passed"]]
    return {"failures": len(failed), "scenarios": len(outcomes), "failed": failed, "records": outcomes}


def write_table(records, path):
    """Scenario, its pass condition and its result, as a Markdown table in the run folder."""
    lines = ["| Scenario | Pass condition | Result |", "|---|---|---|"]
    for record in records:
        result = "pass" if record["passed"] else "miss: " + record["detail"]
        lines.append(f"| {record['name']} | {record['condition']} | {result.replace('|', '/')} |")
    path.write_text("\n".join(lines) + "\n")


def unknown_summary(records):
    """Outputs seen X or Z after reset was applied, over every reset run."""
    runs = [record for record in records if record.get("kind") == "reset"]
    if not runs:
        raise BenchError("the reset test wrote no result")
    outputs = set()
    for run in runs:
        if run["samples_taken"] <= 0:
            raise BenchError(f"reset run {run['name']} took no samples")
        outputs.update(run["unknown"])
    return sorted(outputs)


# MAIN

def work_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / "logic"


def lock_time(fit, fref):
    fit = Path(fit).resolve()
    if not fit.is_file():
        raise BenchError(f"{fit} is missing")
    folder = work_folder() / f"lock_time_{fref / 1e6:g}"
    runner = build(rtl_sources(), folder / "sim")
    environment = {"LOGIC_SCENARIOS": "lock_time_from_reset", "LOGIC_FIT": str(fit), "LOGIC_FREF": repr(fref)}
    records = simulate(runner, folder / "sim", "scenarios", "lock_time", environment)
    scenario_summary(records)
    record = next(record for record in records if record.get("kind") == "scenario")
    # A lock slower than the limit is still a time for the model bench to judge; an unsettled one is not.
    if record.get("lock_us") is None:
        raise BenchError(f"no lock: {record['detail']}")
    if not record.get("settled"):
        raise BenchError(f"edge offset {record.get('offset_ps')} ps when lock rose: not settled")
    return record["lock_us"]


def scenario_names():
    """Every scenario of the logic bench, in the order that it lists them."""
    try:
        import scenarios
    except ImportError as error:
        raise BenchError(f"the scenario list can't be read: {error}")
    names = [name for name, _, _ in scenarios.SCENARIOS]
    if not names or len(set(names)) != len(names):
        raise BenchError("the scenario list is empty or names a scenario twice")
    return names


def shares(names, count):
    """names dealt in turn into count lists, none empty."""
    if not names or count < 1:
        raise BenchError("nothing to share")
    return [share for share in (names[k::count] for k in range(count)) if share]


def merged(summaries, names):
    """One summary from the shares' summaries, in the order of names; each name exactly once."""
    records = {}
    for summary in summaries:
        for record in summary["records"]:
            if record["name"] in records:
                raise BenchError(f"scenario {record['name']} ran twice")
            records[record["name"]] = record
    missing = [name for name in names if name not in records]
    if missing or len(records) != len(names):
        raise BenchError("scenarios did not run: " + ", ".join(missing[:5]))
    ordered = [records[name] for name in names]
    failed = [record for record in ordered if not record["passed"]]
    return {"failures": len(failed), "scenarios": len(ordered), "failed": failed, "records": ordered}


def run_share(folder, share, shared):
    """The share's build and the summary of its scenarios."""
    runner = build(rtl_sources(), folder)
    environment = {**shared, "LOGIC_SCENARIOS": ",".join(share)}
    return runner, scenario_summary(simulate(runner, folder, "scenarios", "scenarios", environment))


def bench(names=()):
    folder = work_folder()
    filter_parts = corner_filter()
    shared = {"LOGIC_FILTER": json.dumps(filter_parts)} if filter_parts else {}
    chosen = list(names) or scenario_names()
    groups = shares(chosen, 1 if names else SHARES)
    with ThreadPoolExecutor(len(groups)) as pool:
        futures = [pool.submit(run_share, folder / f"sim{k}", group, shared) for k, group in enumerate(groups)]
    runs = [future.result() for future in futures]
    scenarios = merged([summary for _, summary in runs], chosen)
    for record in scenarios["failed"]:
        print(f"failed: {record['name']}: {record['detail']}", file=sys.stderr)
    write_table(scenarios["records"], folder / "scenarios.md")
    figures = {"failures": scenarios["failures"], "scenarios": scenarios["scenarios"]}
    if names:
        return figures
    # The reset test runs on the first share's build.
    runner = runs[0][0]
    resets = []
    for feedback in ("running", "stopped"):
        environment = {**shared, "LOGIC_FEEDBACK": feedback}
        resets += simulate(runner, folder / "sim0", "reset_test", f"reset_{feedback}", environment)
    unknown = unknown_summary(resets)
    for name in unknown:
        print(f"unknown after reset: {name}", file=sys.stderr)
    figures["unknown_outputs"] = len(unknown)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Controller scenarios around the loop model, and the reset test.")
    parser.add_argument("--lock-time", metavar="FIT", help="run lock from reset around Plant(FIT) and print lock_us")
    parser.add_argument("--fref", type=float, default=FREF, help="reference for --lock-time, Hz")
    parser.add_argument("--scenario", action="append", default=[], help="run only this scenario, no reset test")
    args = parser.parse_args()
    try:
        if args.lock_time:
            print(f"lock_us = {lock_time(args.lock_time, args.fref):.6g}")
            return
        figures = bench(args.scenario)
    except BenchError as error:
        fail(str(error))
    figures["cpu_minutes"] = cpu_minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
