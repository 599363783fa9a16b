import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import register_tables  # noqa: E402
from register_tables import TableError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "register_tables"
TOP = CASE / "pll_ctrl.sv"
REGISTERS = CASE / "pll_ctrl_registers.sv"


def case_rtl(folder, registers=None, top=None):
    """The case's RTL in a folder of its own, with either file replaced."""
    folder.mkdir(exist_ok=True)
    (folder / "pll_ctrl.sv").write_text(top if top is not None else TOP.read_text())
    (folder / "pll_ctrl_registers.sv").write_text(registers if registers is not None else REGISTERS.read_text())
    return folder


def case_blocks(folder):
    return register_tables.blocks(register_tables.read_design(folder), register_tables.PLL.read_text())


def check_case(blocks):
    for document, names in register_tables.DOCUMENT_TABLES.items():
        text = (CASE / f"{document}.md").read_text()
        for name in names:
            register_tables.check(text, name, blocks[name], f"{document}.md")


def edited(text, *pairs):
    for old, new in pairs:
        assert old in text, old
        text = text.replace(old, new)
    return text


# KNOWN TABLES

def test_the_case_gives_its_known_tables():
    check_case(case_blocks(CASE))


def test_the_case_registers_read_as_written():
    design = register_tables.read_design(CASE)
    found = {register.name: register for register in design.registers}
    assert [register.name for register in design.registers] == ["CONTROL", "TRIM_SET", "STATUS", "TRIM"]
    assert [(found[name].access, found[name].reset) for name in found] == [("rw", 0), ("rw", 16), ("ro", 2), ("ro", 20)]
    assert [(field.name, field.high, field.low) for field in found["STATUS"].fields] == [
        ("lock", 0, 0), ("loss_of_lock", 1, 1)]
    assert [field.strobe for field in found["CONTROL"].fields] == [True, False]
    assert design.output_resets == {"reg_rdata": None, "cp_trim": 20, "lock": 0, "loss_of_lock": 1}


def test_the_project_documents_hold_the_tables_of_the_rtl():
    assert register_tables.main(["--check"]) == 0


def test_the_project_trim_is_six_bits_from_sixteen():
    design = register_tables.read_design()
    found = {register.name: register for register in design.registers}
    assert [(field.high, field.low) for field in found["TRIM_SET"].fields] == [(5, 0)]
    assert found["TRIM_SET"].reset == 16 and found["TRIM"].reset == 16 and found["TRIM_TARGET"].reset == 212
    assert next(port.width for port in design.ports if port.name == "cp_trim") == 6


# CHANGES CAUGHT

NARROW_TRIM = (("output logic [5:0] trim_set", "output logic [4:0] trim_set"), ("6'd16", "5'd16"),
               ("reg_wdata[5:0]", "reg_wdata[4:0]"), ("{2'b0, trim_set}", "{3'b0, trim_set}"))


def test_a_narrower_register_is_caught(tmp_path):
    top = edited(TOP.read_text(), ("    logic [5:0] trim_set;", "    logic [4:0] trim_set;"))
    folder = case_rtl(tmp_path, registers=edited(REGISTERS.read_text(), *NARROW_TRIM), top=top)
    with pytest.raises(TableError, match=r"(?s)reads\n  \| 0x1 \| TRIM_SET .*\[5:0\].*gives\n  .*\[4:0\]"):
        check_case(case_blocks(folder))


def test_a_register_file_narrower_than_its_connection_fails(tmp_path):
    folder = case_rtl(tmp_path, registers=edited(REGISTERS.read_text(), *NARROW_TRIM))
    with pytest.raises(TableError, match="does not match its width"):
        case_blocks(folder)


def test_a_narrower_port_is_caught(tmp_path):
    top = edited(TOP.read_text(), ("output logic [5:0] cp_trim", "output logic [6:0] cp_trim"),
                 ("6'd20", "7'd20"), ("cp_trim <= trim_set", "cp_trim <= {1'b0, trim_set}"),
                 (".cp_trim     (cp_trim)", ".cp_trim     (cp_trim[5:0])"))
    blocks = case_blocks(case_rtl(tmp_path, top=top))
    assert "| cp_trim | out | 7 | 20 |" in blocks["ports"]
    with pytest.raises(TableError, match=r"(?s)reads\n  \| cp_trim \| out \| 6 .*gives\n  \| cp_trim \| out \| 7 "):
        register_tables.check((CASE / "controller.md").read_text(), "ports", blocks["ports"], "controller.md")
    with pytest.raises(TableError):
        check_case(blocks)


@pytest.mark.parametrize("registers, top, row", [
    ((("6'd16", "6'd9"),), (), "| 0x1 | TRIM_SET | rw | 0x09 |"),
    ((), (("cp_trim      <= 6'd20", "cp_trim      <= 6'd21"),), "| 0x3 | TRIM | ro | 0x15 (21) |"),
    ((), (("loss_of_lock <= 1'b1;\n        end else", "loss_of_lock <= 1'b0;\n        end else"),),
     "| 0x2 | STATUS | ro | 0x00 |"),
])
def test_a_changed_reset_is_caught(tmp_path, registers, top, row):
    folder = case_rtl(tmp_path, registers=edited(REGISTERS.read_text(), *registers), top=edited(TOP.read_text(), *top))
    blocks = case_blocks(folder)
    assert row in blocks["registers"]
    with pytest.raises(TableError, match=f"(?s)registers table.*gives\n  {re.escape(row)}"):
        register_tables.check((CASE / "controller.md").read_text(), "registers", blocks["registers"], "controller.md")
    with pytest.raises(TableError):
        check_case(blocks)


def test_swapped_status_bits_are_caught(tmp_path):
    top = edited(TOP.read_text(), ("{loss_of_lock, lock}", "{lock, loss_of_lock}"))
    blocks = case_blocks(case_rtl(tmp_path, top=top))
    assert "| 0x2 | STATUS | ro | 0x01 | [0] loss_of_lock; [1] lock |" in blocks["registers"]
    with pytest.raises(TableError, match="STATUS"):
        check_case(blocks)


def test_the_older_datasheet_row_fails_against_the_rtl():
    text = (CASE / "datasheet.md").read_text().replace(
        "| 0x1 | TRIM_SET | rw | 0x10 (16) | [5:0] pump trim", "| 0x1 | TRIM_SET | rw | 0x09 | [4:0] pump trim")
    with pytest.raises(TableError, match=r"(?s)reads\n  \| 0x1 \| TRIM_SET \| rw \| 0x09 .*gives\n  \| 0x1 \| TRIM_SET"):
        register_tables.check(text, "registers", case_blocks(CASE)["registers"], "datasheet.md")


# MISSING OR GARBLED REGISTER BLOCKS

ADDRESSES = """    localparam logic [1:0] CONTROL  = 2'h0;
    localparam logic [1:0] TRIM_SET = 2'h1;
    localparam logic [1:0] STATUS   = 2'h2;
    localparam logic [1:0] TRIM     = 2'h3;
"""

READ_BACK = """    always @* begin
        case (reg_addr)
            CONTROL: reg_rdata = 8'h00;
            default: reg_rdata = 8'h00;
        endcase
    end
"""


@pytest.mark.parametrize("pairs, words", [
    (((ADDRESSES, ""),), "no register addresses|no address"),
    ((("TRIM     = 2'h3", "TRIM     = 2'h2"),), "shares address"),
    ((("TRIM     = 2'h3", "TRIM     = 3'h4"),), "beyond reg_addr"),
    ((("            TRIM:     reg_rdata = {2'b0, cp_trim};\n", ""),), "no item for TRIM"),
    ((("reg_rdata = {2'b0, cp_trim}", "reg_rdata = {cp_trim}"),), "6 bits, not 8"),
    ((("reg_rdata = {2'b0, cp_trim}", "reg_rdata = {2'b0, cp_trims}"),), "not declared"),
    ((("reg_rdata = {2'b0, cp_trim}", "reg_rdata = {2'b1, cp_trim}"),), "not zero"),
    ((("TRIM:     reg_rdata", "TRIMS:    reg_rdata"),), "no address"),
    ((("{2'b0, trim_set}", "{2'b0, trim_set[4:0], 1'b0}"),), "does not read it back"),
    ((("{5'b0, trim_manual, 2'b0}", "{6'b0, trim_manual, 1'b0}"),), "does not read it back"),
    ((("{5'b0, trim_manual, 2'b0}", "{5'b0, trim_manual, 1'b0, trim_manual}"),), "strobe start"),
    ((("case (reg_addr)\n            CONTROL:  reg_rdata", "case (reg_we)\n            CONTROL:  reg_rdata"),),
     "one read-back case"),
    ((("    // READ-BACK\n", "    // READ-BACK\n" + READ_BACK),), "one read-back case on reg_addr, not 2"),
    ((("module pll_ctrl_registers (", "module pll_ctrl_registers"),), "no module header"),
    ((("output logic [5:0] trim_set,", "output logic [5:0] trim_set;"),), "can't be read"),
])
def test_a_garbled_register_block_fails(tmp_path, pairs, words):
    folder = case_rtl(tmp_path, registers=edited(REGISTERS.read_text(), *pairs))
    with pytest.raises(TableError, match=words):
        blocks = case_blocks(folder)
        check_case(blocks)


@pytest.mark.parametrize("old, new, words", [
    (".status      ({loss_of_lock, lock}),\n", "", "does not connect status"),
    (".status      ({loss_of_lock, lock})", ".status      ({lock})", "does not match its width"),
    ("pll_ctrl_registers registers (", "pll_ctrl_register_file registers (", "no instance"),
])
def test_a_top_level_that_loses_the_register_file_fails(tmp_path, old, new, words):
    with pytest.raises(TableError, match=words):
        case_blocks(case_rtl(tmp_path, top=edited(TOP.read_text(), (old, new))))


def test_a_missing_register_file_fails(tmp_path):
    folder = case_rtl(tmp_path)
    (folder / "pll_ctrl_registers.sv").unlink()
    with pytest.raises(TableError, match="missing"):
        register_tables.read_design(folder)


def test_an_output_left_unreset_fails(tmp_path):
    top = edited(TOP.read_text(), ("            lock         <= 1'b0;\n", ""))
    with pytest.raises(TableError, match="lock reads x in reset"):
        register_tables.read_design(case_rtl(tmp_path, top=top))


def test_rtl_that_does_not_compile_fails(tmp_path):
    top = edited(TOP.read_text(), ("cp_trim <= trim_set;", "cp_trim <= trim_set"))
    with pytest.raises(TableError, match="does not compile"):
        register_tables.read_design(case_rtl(tmp_path, top=top))


def test_a_field_without_a_description_fails(tmp_path):
    top = edited(TOP.read_text(), ("{loss_of_lock, lock}", "{loss_of_lock, locked}"),
                 ("    logic       start;", "    logic       start;\n    logic       locked;\n    assign locked = lock;"))
    with pytest.raises(TableError, match="locked has no description"):
        case_blocks(case_rtl(tmp_path, top=top))


# TEXT

def test_a_slice_of_a_wider_signal_names_its_bits():
    field = register_tables.Field("count_low", 3, 2, 9, 8, False)
    assert register_tables.field_text(field) == "[3:2] N_low[9:8]"
    whole = register_tables.Field("trim_set", 5, 0, 5, 0, True)
    assert register_tables.field_text(whole).startswith("[5:0] pump trim for trim_manual")


@pytest.mark.parametrize("value, text", [(0, "0x00"), (9, "0x09"), (16, "0x10 (16)"), (212, "0xD4 (212)")])
def test_reset_values_read_in_hex_and_decimal(value, text):
    assert register_tables.reset_text(value, 8) == text


def test_an_analog_pin_missing_from_the_subcircuit_fails(tmp_path):
    design = register_tables.read_design(CASE)
    text = register_tables.PLL.read_text().replace(" ref_in ", " ref_input ", 1)
    with pytest.raises(TableError, match="no pin ref_in"):
        register_tables.pin_table(design, text)


# DOCUMENTS

@pytest.mark.parametrize("mutation", [
    lambda text: text.replace("<!-- registers table end -->\n", ""),
    lambda text: text.replace("<!-- registers table begin", "<!-- register table begin"),
    lambda text: text + "<!-- registers table end -->\n",
])
def test_a_document_without_its_markers_fails(mutation):
    text = mutation((CASE / "controller.md").read_text())
    block = case_blocks(CASE)["registers"]
    with pytest.raises(TableError, match="registers table"):
        register_tables.check(text, "registers", block, "controller.md")
    with pytest.raises(TableError, match="registers table"):
        register_tables.replace(text, "registers", block, "controller.md")


def documents(tmp_path, placeholder):
    paths = {}
    for document, names in register_tables.DOCUMENT_TABLES.items():
        text = (CASE / f"{document}.md").read_text()
        for name in names:
            text = register_tables.replace(text, name, placeholder, document)
        paths[document] = tmp_path / f"{document}.md"
        paths[document].write_text(text)
    return paths


def test_main_writes_both_documents(tmp_path):
    paths = documents(tmp_path, "old table")
    options = ["--rtl", str(CASE), "--datasheet", str(paths["datasheet"]), "--controller", str(paths["controller"])]
    assert register_tables.main(options + ["--check"]) == 1
    assert register_tables.main(options) == 0
    for document, path in paths.items():
        assert path.read_text() == (CASE / f"{document}.md").read_text()
    assert register_tables.main(options + ["--check"]) == 0


def test_main_writes_nothing_when_the_rtl_fails(tmp_path):
    paths = documents(tmp_path, "old table")
    folder = case_rtl(tmp_path / "rtl", registers=edited(REGISTERS.read_text(), (ADDRESSES, "")))
    before = {path: path.read_text() for path in paths.values()}
    assert register_tables.main(["--rtl", str(folder), "--datasheet", str(paths["datasheet"]),
                                 "--controller", str(paths["controller"])]) == 1
    assert {path: path.read_text() for path in paths.values()} == before


def test_main_writes_nothing_when_a_document_lacks_its_markers(tmp_path):
    paths = documents(tmp_path, "old table")
    paths["controller"].write_text(paths["controller"].read_text().replace("<!-- ports table end -->", ""))
    before = paths["datasheet"].read_text()
    assert register_tables.main(["--rtl", str(CASE), "--datasheet", str(paths["datasheet"]),
                                 "--controller", str(paths["controller"])]) == 1
    assert paths["datasheet"].read_text() == before


def test_the_icarus_tools_must_be_installed(monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(TableError, match="iverilog is not installed"):
        register_tables.read_design(CASE)
