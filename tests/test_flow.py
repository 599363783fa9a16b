import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
FAULT = ROOT / "tests" / "faults" / "feedback_period_in_ns.patch"


def case(name):
    return (CASES / name).read_text()


def with_slacks(text, setup, hold):
    """The real timing log with its two worst-slack lines replaced."""
    text = text.replace("worst slack max 461.240", f"worst slack max {setup}")
    return text.replace("worst slack min 44.792", f"worst slack min {hold}")


# TIMING LOG

def test_slacks_of_the_real_log_in_ns():
    slacks = flow.parse_timing(case("timing_slow.log"))
    assert slacks["setup"] == pytest.approx(0.46124)
    assert slacks["hold"] == pytest.approx(0.044792)


@pytest.mark.parametrize("setup, hold, expected", [("120.000", "45.000", 0.045), ("45.000", "120.000", 0.045)])
def test_the_worse_of_setup_and_hold_is_taken_in_either_order(setup, hold, expected):
    slacks = flow.parse_timing(with_slacks(case("timing_slow.log"), setup, hold))
    assert flow.worst(slacks) == pytest.approx(expected)
    assert slacks["setup"] != slacks["hold"]


def test_a_negative_slack_stays_negative():
    slacks = flow.parse_timing(with_slacks(case("timing_slow.log"), "-12.500", "30.000"))
    assert slacks["setup"] == pytest.approx(-0.0125)
    assert flow.worst(slacks) == pytest.approx(-0.0125)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("worst slack min 44.792\n", ""),
    lambda text: text.replace("worst slack max 461.240", "worst slack max INF"),
    lambda text: text.replace("worst slack max 461.240", "worst slack max 4x1.2"),
    lambda text: text + "worst slack min 50.000\n",
    lambda text: text.replace(flow.DONE, ""),
    lambda text: text.replace(" time 1ps", " time 1ns"),
    lambda text: text.replace(" time 1ps\n", ""),
    lambda text: "Warning 349: pll_ctrl.sdc line 1, instance 'watchdog.fired*' not found.\n" + text,
    lambda text: "",
], ids=["no hold", "infinite", "garbled", "twice", "unfinished", "ns", "no unit", "name missed", "empty"])
def test_a_broken_timing_log_fails(broken):
    with pytest.raises(BenchError):
        flow.parse_timing(broken(case("timing_slow.log")))


def test_cells_and_area_of_the_real_log():
    assert flow.parse_design(case("timing_slow.log")) == (2925, pytest.approx(359.178))


@pytest.mark.parametrize("text", ["", "design cells 0 area 0.000\n", "design cells 12 area many\n",
                                  "design cells 2925 area 359.178\ndesign cells 2925 area 359.178\n"])
def test_a_missing_or_garbled_cell_count_fails(text):
    with pytest.raises(BenchError):
        flow.parse_design(text)


# ROUTING

def test_a_clean_route_counts_zero():
    metrics = json.loads(case("route_metrics.json"))
    assert flow.routing_violations(metrics, "") == {"drc": 0, "antenna": 0}


def test_router_violations_are_counted_where_the_report_agrees():
    metrics = json.loads(case("route_metrics.json"))
    report = case("route_drc.rpt")
    listed = flow.drc_report_count(report)
    assert listed == 3
    metrics["detailedroute__route__drc_errors"] = listed
    metrics["detailedroute__antenna__violating__nets"] = 2
    assert flow.routing_violations(metrics, report) == {"drc": 3, "antenna": 2}


def test_a_report_that_disagrees_with_the_metric_fails():
    metrics = json.loads(case("route_metrics.json"))
    with pytest.raises(BenchError):
        flow.routing_violations(metrics, case("route_drc.rpt"))


@pytest.mark.parametrize("broken", [
    lambda text: "detailed routing stopped\n",
    lambda text: "\n".join(text.splitlines()[:-1]) + "\n",
    lambda text: text.replace("on Layer M3", "on M3"),
    lambda text: text.replace("\tsrcs: net:_0237_ net:_1473_\n", "\tbbox = (0, 0) - (1, 1) on Layer M1\n"),
], ids=["words", "entry cut short", "no layer", "lines swapped"])
def test_a_garbled_drc_report_fails(broken):
    with pytest.raises(BenchError):
        flow.drc_report_count(broken(case("route_drc.rpt")))


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
@pytest.mark.parametrize("value", [None, "0", True, 1.5])
def test_a_missing_or_garbled_metric_fails(key, value):
    metrics = json.loads(case("route_metrics.json"))
    if value is None:
        del metrics[key]
    else:
        metrics[key] = value
    with pytest.raises(BenchError):
        flow.routing_violations(metrics, "")


def test_unreadable_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(BenchError):
        flow.read_metrics(path)
    with pytest.raises(BenchError):
        flow.read_metrics(tmp_path / "missing.json")


# POWER

def test_power_of_each_corner_from_the_real_report():
    text = case("finish_power.rpt")
    assert flow.corner_power_w(text, "slow") == pytest.approx(2.86e-4)
    assert flow.corner_power_w(text, "fast") == pytest.approx(4.51e-4)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("Corner: slow\n", ""),
    lambda text: text.replace("finish report_power", "finish report_area"),
    lambda text: text.replace("Total                  1.67e-04   1.14e-04   4.17e-06   2.86e-04 100.0%",
                              "Total                  1.67e-04   1.14e-04   4.17e-06   --- 100.0%"),
    lambda text: text.replace("Power (Watts)", "Power (mW)"),
    lambda text: "",
], ids=["no corner", "no section", "garbled total", "unit", "empty"])
def test_a_broken_power_report_fails(broken):
    with pytest.raises(BenchError):
        flow.corner_power_w(broken(case("finish_power.rpt")), "slow")


# FLOW VARIABLES AND OUTPUTS

def test_a_printed_variable_splits_into_words():
    text = "make: nothing\nSLOW_LIB_FILES: /a/one.lib.gz /a/two.lib\n"
    assert flow.parse_variable(text, "SLOW_LIB_FILES") == ["/a/one.lib.gz", "/a/two.lib"]


@pytest.mark.parametrize("text", ["", "SLOW_LIB_FILES: \n", "FAST_LIB_FILES: /a/one.lib\n"])
def test_a_missing_variable_fails(text):
    with pytest.raises(BenchError):
        flow.parse_variable(text, "SLOW_LIB_FILES")


def test_make_stops_at_the_final_report_beside_the_logs_the_bench_reads(tmp_path, monkeypatch):
    tail = Path("asap7") / "pll_ctrl" / "base"
    for folder, name in [("results", "6_final.v"), ("results", "6_final.spef"), ("results", "6_final.odb"),
                         ("reports", "5_route_drc.rpt"), ("logs", "5_2_route.json"), ("reports", "6_finish.rpt")]:
        (tmp_path / folder / tail).mkdir(parents=True, exist_ok=True)
        (tmp_path / folder / tail / name).write_text("")
    target = flow.report_target(tmp_path)
    assert target.name == "6_report.log"
    assert target.parent == flow.flow_paths(tmp_path)["route_metrics"].parent
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    (tmp_path / "Makefile").write_text("")
    command = flow.make_command(tmp_path, str(target))
    assert command[-1] == str(target) and "finish" not in command
    assert f"NUM_CORES={flow.THREADS}" in command and flow.THREADS <= 4


def test_flow_threads_sleep_while_idle_and_abc_gets_a_short_tmpdir():
    environment = flow.flow_environment()
    assert environment["OMP_WAIT_POLICY"] == "passive"
    assert environment["TMPDIR"] == "/tmp"


def test_an_unfinished_flow_fails(tmp_path):
    with pytest.raises(BenchError):
        flow.flow_paths(tmp_path)


def test_the_timing_script_reads_the_netlist_parasitics_and_sdc():
    paths = {"netlist": Path("/w/6_final.v"), "spef": Path("/w/6_final.spef")}
    script = flow.timing_script(["/l/a.lib", "/l/b.lib.gz"], paths)
    lines = script.splitlines()
    assert lines.count("read_spef /w/6_final.spef") == 2
    assert lines.index(f"read_sdc {flow.SDC}") < len(lines) - lines[::-1].index("read_spef /w/6_final.spef") - 1
    assert "read_liberty /l/b.lib.gz" in lines and lines[-1] == f'puts "{flow.DONE}"'


def test_the_flow_takes_every_rtl_file_at_run_time():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert "$(wildcard $(PROJECT_DIR)/rtl/*.sv)" in config
    named = [path.name for path in (ROOT / "rtl").glob("*.sv") if path.name in config]
    assert not named, f"config.mk names {named}"


# LAYOUT FAULT

def test_the_fault_describes_itself_and_writes_the_period_in_ns(tmp_path):
    text = FAULT.read_text()
    assert text.lower().startswith("a deliberate test bug")
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "flow", tree / "flow")
    patch = shutil.which("patch")
    assert patch, "patch is not installed on this machine"
    result = subprocess.run([patch, "-p1", "--batch", "-i", str(FAULT)], cwd=tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    sdc = (tree / "flow" / "pll_ctrl.sdc").read_text()
    assert "set feedback_period 1.25\n" in sdc
    assert "set feedback_period 1250\n" in (ROOT / "flow" / "pll_ctrl.sdc").read_text()
