import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
FAULT = ROOT / "tests" / "faults" / "lock_phase_window.patch"
TOP = "pll_ctrl"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed on this machine"
    return path


def sources(folder=RTL):
    files = sorted(folder.glob("*.sv"))
    assert files, f"no SystemVerilog sources in {folder}"
    return files


def run(command, cwd):
    environment = dict(os.environ, TMPDIR="/tmp")
    return subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True, timeout=600)


def compile_icarus(folder, output):
    result = run([tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(output), *map(str, sources(folder))], folder)
    assert result.returncode == 0, result.stdout + result.stderr
    assert output.is_file()
    return result


def synthesise(folder, workdir):
    script = f"read_slang {' '.join(map(str, sources(folder)))} --top {TOP}; synth -top {TOP}; stat"
    result = run([tool("yosys"), "-p", script], workdir)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    return result.stdout


def cell_counts(log):
    """Cell types and counts of the last statistics block of a Yosys log."""
    block = log[log.rindex("Printing statistics"):]
    counts = {}
    for count, name in re.findall(r"^\s+(\d+)\s+(\$\S+)\s*$", block, flags=re.MULTILINE):
        counts[name] = int(count)
    assert counts, "no cell statistics in the Yosys log"
    return counts


# ICARUS

def test_icarus_compiles_the_controller(tmp_path):
    result = compile_icarus(RTL, tmp_path / "pll_ctrl.vvp")
    assert "error" not in (result.stdout + result.stderr).lower()


def test_every_rtl_file_holds_one_module():
    for path in sources():
        modules = re.findall(r"^\s*module\s+(\w+)", path.read_text(), flags=re.MULTILINE)
        assert modules == [path.stem], f"{path.name} declares {modules}"


def test_design_has_no_initial_block():
    for path in sources():
        assert not re.search(r"^\s*initial\b", path.read_text(), flags=re.MULTILINE), path.name


# YOSYS

def test_yosys_synthesis_has_no_latch_and_only_reset_flops(tmp_path):
    log = synthesise(RTL, tmp_path)
    counts = cell_counts(log)
    assert not any("LATCH" in name.upper() for name in counts), counts
    flops = {name: count for name, count in counts.items() if "DFF" in name}
    assert flops, counts
    # A flop with an asynchronous reset maps to $_DFF_PN0_, $_DFFE_PN1P_ and the like.
    unreset = [name for name in flops if not re.fullmatch(r"\$_DFFE?_[PN][PN][01]P?_", name)]
    assert not unreset, f"flops without an asynchronous reset: {unreset}"
    assert "Latch inferred" not in log


def test_cell_statistics_parser_reads_a_known_block():
    log = "3. Printing statistics.\n\n     12 cells\n      7   $_AND_\n      5   $_DFF_PN0_\n"
    assert cell_counts(log) == {"$_AND_": 7, "$_DFF_PN0_": 5}


def test_cell_statistics_parser_rejects_a_log_without_statistics():
    with pytest.raises(ValueError):
        cell_counts("ERROR: nothing synthesised\n")


# PHASE SAMPLER
# A reference period of 4000 ps, both lock_delay cells at 250 ps and a PFD reset pulse of
# 100 ps leave a window of 150 ps on each side.
PERIOD = 4000
DELAY = 250
RESET = 100
SAMPLER_BENCH = ROOT / "tests" / "cases" / "phase_sampler_bench.sv"
REF_CLK, REF_LATE, FB_LATE, RST_N, PFD_UP, PFD_DN = range(6)


def pfd_changes(reference, feedback):
    """pfd_up and pfd_dn changes of a tri-state PFD from its edge times, in ps."""
    edges = sorted([(t, PFD_UP) for t in reference] + [(t, PFD_DN) for t in feedback])
    state = {PFD_UP: 0, PFD_DN: 0}
    clear = None
    changes = []
    for t, signal in edges:
        if clear is not None and clear <= t:
            changes += [(clear, PFD_UP, 0), (clear, PFD_DN, 0)]
            state = {PFD_UP: 0, PFD_DN: 0}
            clear = None
        if not state[signal]:
            state[signal] = 1
            changes.append((t, signal, 1))
        if state[PFD_UP] and state[PFD_DN] and clear is None:
            clear = t + RESET
    if clear is not None:
        changes += [(clear, PFD_UP, 0), (clear, PFD_DN, 0)]
    return changes


def sampler_misses(tmp_path, offsets):
    """phase_miss after each reference edge, with the feedback edge offsets[k] ps behind reference edge k.

    A positive offset lags, a negative one leads, None is a missing feedback edge.
    """
    reference = [PERIOD * (k + 1) for k in range(len(offsets))]
    feedback = [t + offset for t, offset in zip(reference, offsets) if offset is not None]
    changes = [(PERIOD // 4, RST_N, 1), *pfd_changes(reference, feedback)]
    for t in reference:
        changes += [(t, REF_CLK, 1), (t + PERIOD // 2, REF_CLK, 0), (t + DELAY, REF_LATE, 1),
                    (t + PERIOD // 2 + DELAY, REF_LATE, 0)]
    for t in feedback:
        changes += [(t + DELAY, FB_LATE, 1), (t + PERIOD // 2 + DELAY, FB_LATE, 0)]
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{t} {signal} {level}\n" for t, signal, level in sorted(changes)))
    binary = tmp_path / "sampler.vvp"
    files = [RTL / "pll_ctrl_phase_sampler.sv", RTL / "pll_ctrl_synchroniser.sv", SAMPLER_BENCH]
    built = run([tool("iverilog"), "-g2012", "-s", "phase_sampler_bench", "-o", str(binary), *map(str, files)], tmp_path)
    assert built.returncode == 0, built.stdout + built.stderr
    result = run([tool("vvp"), "-n", str(binary), f"+stimulus={stimulus}"], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    misses = [int(level) for level in re.findall(r"^edge \d+ phase_miss ([01])$", result.stdout, flags=re.MULTILINE)]
    assert len(misses) == len(offsets), result.stdout
    return misses


@pytest.mark.parametrize("offset, missed", [
    (0, False), (140, False), (-140, False), (160, True), (-160, True),
    # a quarter-cycle lead, which a sample on ref_late alone never sees
    (-PERIOD // 4, True),
    (None, True),
])
def test_phase_window_is_symmetric(tmp_path, offset, missed):
    misses = sampler_misses(tmp_path, [offset] * 16)
    # The first two edges' samples are still in the synchroniser.
    assert misses[2:] == [int(missed)] * 14, misses


@pytest.mark.parametrize("offset, edges", [(200, [12]), (-200, [12]), (-300, [11, 12])])
def test_a_single_miss_arrives_two_edges_later(tmp_path, offset, edges):
    offsets = [0] * 16
    offsets[10] = offset
    misses = sampler_misses(tmp_path, offsets)
    assert [k for k, miss in enumerate(misses) if miss] == edges, misses


# PLANTED FAULT

def test_fault_patch_says_it_is_a_deliberate_bug():
    lines = FAULT.read_text().splitlines()
    first_diff = next(i for i, line in enumerate(lines) if line.startswith(("diff", "---")))
    header = " ".join(lines[:first_diff]).lower()
    assert first_diff > 0 and "deliberate test bug" in header


def test_fault_patch_applies_to_a_copy_and_compiles(tmp_path):
    copy = tmp_path / "tree"
    shutil.copytree(RTL, copy / "rtl")
    patch = tool("patch")
    dry = run([patch, "-p1", "--dry-run", "-i", str(FAULT)], copy)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    applied = run([patch, "-p1", "-i", str(FAULT)], copy)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    original = (RTL / "pll_ctrl_lock_detector.sv").read_text()
    patched = (copy / "rtl" / "pll_ctrl_lock_detector.sv").read_text()
    assert "phase_ok             = !phase_miss;" in original
    assert "phase_ok             = !phase_miss;" not in patched
    compile_icarus(copy / "rtl", tmp_path / "faulty.vvp")
