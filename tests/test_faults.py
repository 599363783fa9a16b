import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
COUPLING = FAULTS / "coupling_crossed.patch"
TRIM = FAULTS / "trim_legs_reversed.patch"
PROJECT = ROOT / "signoff" / "agoquadringpll.toml"


def header(path):
    """Text ahead of the first file header of a patch."""
    lines = path.read_text().splitlines()
    first = next((i for i, line in enumerate(lines) if line.startswith(("diff", "---"))), None)
    if not first:
        raise ValueError(f"{path.name} has no description ahead of its diff")
    return " ".join(lines[:first]).lower()


def apply(patch_file, tree, dry_run=False):
    """patch -p1 in tree; the completed process."""
    patch = shutil.which("patch")
    assert patch, "patch is not installed on this machine"
    command = [patch, "-p1", "--batch", "-i", str(patch_file)] + (["--dry-run"] if dry_run else [])
    return subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=60)


def patched_copy(patch_file, tmp_path):
    """A copy of spice/ with the patch applied, after a clean dry run."""
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "spice", tree / "spice")
    dry = apply(patch_file, tree, dry_run=True)
    assert dry.returncode == 0, dry.stdout + dry.stderr
    applied = apply(patch_file, tree)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return tree / "spice"


def instance_nodes(text, name):
    """Nodes of one instance line, the subcircuit or model name left off."""
    lines = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise ValueError(f"{name} appears {len(lines)} times")
    return lines[0][1:-1]


def coupling_taps(text, ring):
    """Coupling input pair of each stage of one ring, stage 0 first."""
    return [tuple(instance_nodes(text, f"X{ring}{stage}")[2:4]) for stage in range(3)]


def crossing(taps, other):
    """'direct' or 'crossed' when every stage takes the other ring's tap that way."""
    direct = [(f"{other}{(stage - 1) % 3}p", f"{other}{(stage - 1) % 3}n") for stage in range(3)]
    if taps == direct:
        return "direct"
    if taps == [(n, p) for p, n in direct]:
        return "crossed"
    raise ValueError(f"coupling taps {taps} are neither direct nor crossed")


def fins(text, name):
    """nfin of one transistor instance, checked against its junction areas and delvtrand."""
    fields = [line.split() for line in text.splitlines() if line.split()[:1] == [name]]
    if len(fields) != 1:
        raise ValueError(f"{name} appears {len(fields)} times")
    values = dict(field.split("=", 1) for field in fields[0] if "=" in field)
    count = int(values["nfin"])
    if values.get("delvtrand") != f"{{dvt({count})}}":
        raise ValueError(f"{name} carries delvtrand {values.get('delvtrand')} for {count} fins")
    for key, function in (("asej", "junction_area"), ("adej", "junction_area"),
                          ("psej", "junction_perimeter"), ("pdej", "junction_perimeter")):
        if values.get(key) != f"{{{function}({count})}}":
            raise ValueError(f"{name} carries {key} {values.get(key)} for {count} fins")
    return count


def trim_legs(text):
    """Fins of each trim leg, bit 0 first, with both halves of the split leg equal."""
    legs = []
    for bit in range(6):
        bottom, top = fins(text, f"Nt{bit}"), fins(text, f"Nt{bit}_top")
        if bottom != top:
            raise ValueError(f"trim leg {bit} is split {bottom} under {top}")
        legs.append(bottom)
    return legs


def trim_units(legs, code):
    """Units that the trim legs add at one code."""
    return sum(weight for bit, weight in enumerate(legs) if code >> bit & 1)


# HEADERS

@pytest.mark.parametrize("patch_file", [COUPLING, TRIM], ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch_file):
    assert patch_file.read_text().splitlines()[0].lower().startswith("a deliberate test bug")
    assert "deliberate test bug" in header(patch_file)


def test_header_without_description_fails(tmp_path):
    bare = tmp_path / "bare.patch"
    bare.write_text("\n".join(COUPLING.read_text().splitlines()[5:]) + "\n")
    with pytest.raises(ValueError):
        header(bare)


# COUPLING CROSSING

def test_clean_rings_couple_a_direct_and_b_crossed():
    text = (ROOT / "spice" / "qvco.sp").read_text()
    assert crossing(coupling_taps(text, "a"), "b") == "direct"
    assert crossing(coupling_taps(text, "b"), "a") == "crossed"


def test_coupling_patch_moves_the_crossing_to_ring_a(tmp_path):
    clean = (ROOT / "spice" / "qvco.sp").read_text()
    text = (patched_copy(COUPLING, tmp_path) / "qvco.sp").read_text()
    assert crossing(coupling_taps(text, "a"), "b") == "crossed"
    assert crossing(coupling_taps(text, "b"), "a") == "direct"
    clean_b = [tuple(tap.replace("a", "b", 1) for tap in pair) for pair in coupling_taps(clean, "b")]
    assert coupling_taps(text, "a") == clean_b
    for ring in "ab":
        for stage in range(3):
            name = f"X{ring}{stage}"
            nodes, clean_nodes = instance_nodes(text, name), instance_nodes(clean, name)
            assert nodes[:2] + nodes[4:] == clean_nodes[:2] + clean_nodes[4:]


def test_crossing_rejects_mixed_taps():
    with pytest.raises(ValueError):
        crossing([("b2p", "b2n"), ("b0n", "b0p"), ("b1p", "b1n")], "b")


def test_missing_stage_fails():
    text = (ROOT / "spice" / "qvco.sp").read_text()
    damaged = "\n".join(line for line in text.splitlines() if not line.startswith("Xa1 "))
    with pytest.raises(ValueError):
        coupling_taps(damaged, "a")


# TRIM LEGS

def test_clean_trim_legs_are_binary_from_bit_0():
    legs = trim_legs((ROOT / "spice" / "cp.sp").read_text())
    assert legs == [1, 2, 4, 8, 16, 32]
    assert [trim_units(legs, code) for code in (0, 9, 16, 63)] == [0, 9, 16, 63]


def test_trim_patch_reverses_the_leg_weights(tmp_path):
    text = (patched_copy(TRIM, tmp_path) / "cp.sp").read_text()
    legs = trim_legs(text)
    assert legs == [32, 16, 8, 4, 2, 1]
    assert [fins(text, f"Ns{bit}") for bit in range(6)] == [32, 16, 8, 4, 2, 2]
    # the nominal code 16 gives 2 units and code 17 gives 34
    assert [trim_units(legs, code) for code in (4, 9, 16, 17, 40, 63)] == [8, 36, 2, 34, 5, 63]


def test_trim_patch_leaves_the_rest_of_the_pump(tmp_path):
    clean = (ROOT / "spice" / "cp.sp").read_text().splitlines()
    text = (patched_copy(TRIM, tmp_path) / "cp.sp").read_text().splitlines()
    changed = {line.split()[0] for line in set(clean) ^ set(text)}
    assert changed == {f"Nt{bit}" for bit in range(6)} | {f"Nt{bit}_top" for bit in range(6)} \
        | {f"Ns{bit}" for bit in range(6)}


def test_split_leg_with_unequal_halves_fails():
    text = (ROOT / "spice" / "cp.sp").read_text().replace(
        "Nt2_top t2 ncomp trim_mid2 vss nmos_slvt l=21n nfin=4 asej={junction_area(4)} adej={junction_area(4)} "
        "psej={junction_perimeter(4)} pdej={junction_perimeter(4)} delvtrand={dvt(4)}",
        "Nt2_top t2 ncomp trim_mid2 vss nmos_slvt l=21n nfin=8 asej={junction_area(8)} adej={junction_area(8)} "
        "psej={junction_perimeter(8)} pdej={junction_perimeter(8)} delvtrand={dvt(8)}")
    with pytest.raises(ValueError):
        trim_legs(text)


def test_fins_without_matching_mismatch_fails():
    with pytest.raises(ValueError):
        fins("Nt0 trim_mid0 ncomp vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(2)} "
             "psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(1)}\n", "Nt0")


def test_fins_without_matching_junctions_fails():
    with pytest.raises(ValueError):
        fins("Nt0 trim_mid0 ncomp vss vss nmos_lvt l=21n nfin=2 asej={junction_area(2)} adej={junction_area(1)} "
             "psej={junction_perimeter(2)} pdej={junction_perimeter(2)} delvtrand={dvt(2)}\n", "Nt0")
    with pytest.raises(ValueError):
        fins("Nt0 trim_mid0 ncomp vss vss nmos_lvt l=21n nfin=2 delvtrand={dvt(2)}\n", "Nt0")


# APPLYING

def test_garbled_patch_does_not_apply(tmp_path):
    tree = tmp_path / "tree"
    shutil.copytree(ROOT / "spice", tree / "spice")
    garbled = tmp_path / "garbled.patch"
    garbled.write_text(TRIM.read_text().replace("-Nt0 trim_mid0 ncomp vss vss nmos_lvt l=21n nfin=1",
                                                "-Nt0 trim_mid0 ncomp vss vss nmos_lvt l=21n nfin=3"))
    assert apply(garbled, tree, dry_run=True).returncode != 0


# PROJECT ENTRIES

def test_project_lists_both_circuit_faults():
    entries = tomllib.loads(PROJECT.read_text())["fault"]
    listed = {entry.get("patch"): entry.get("fails") for entry in entries}
    assert listed["tests/faults/coupling_crossed.patch"] == "spec:i_leads_q"
    assert listed["tests/faults/trim_legs_reversed.patch"] == "spec:bandwidth_high"
    for patch_file in listed:
        if patch_file:
            assert (ROOT / patch_file).is_file()
