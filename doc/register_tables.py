import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOP_FILE = "pll_ctrl.sv"
REGISTERS_FILE = "pll_ctrl_registers.sv"
PLL = ROOT / "spice" / "pll.sp"
DATASHEET = ROOT / "doc" / "datasheet.md"
CONTROLLER = ROOT / "doc" / "controller.md"
RESET_PORT = "rst_n"
ADDRESS_PORT = "reg_addr"
WRITE_PORT = "reg_wdata"
READ_PORT = "reg_rdata"
WRITE_ENABLE = "reg_we"
SOURCE_NOTE = ("Written by `doc/register_tables.py` from `rtl/pll_ctrl.sv` and `rtl/pll_ctrl_registers.sv`, "
               "with each reset value read from Icarus with rst_n held low.")

# The controller's ports in the controller description
PORTS = {
    "ref_clk": "reference from refbuf, 218.75 to 281.25 MHz",
    "fb_clk": "divider output, equal to fref in lock",
    "rst_n": "asynchronous reset, active low, released through a synchroniser in each clock domain",
    "reg_we": "register write strobe, taken on the rising ref_clk edge",
    "reg_addr": "register address",
    "reg_wdata": "write data",
    "reg_rdata": "read data of reg_addr, combinational from the registers",
    "pfd_up": "PFD up output, sampled on the rising edges of ref_late and fb_late",
    "pfd_dn": "PFD down output, sampled on the rising edges of ref_late and fb_late",
    "ref_late": "ref_clk delayed by about 1/16 of a cycle (lock_delay)",
    "fb_late": "fb_clk delayed by a second lock_delay cell, matched to ref_late's",
    "mon_out": "monitor comparator decision, 1 when the XOR average is above vref_mon with mon_swap = 0",
    "band": "oscillator band, 0 slowest",
    "cp_trim": "pump current trim, (16 + code) × 1.25 µA at tt",
    "cp_en": "pump enable",
    "pfd_hold": "holds both PFD flops reset",
    "force": "filter driven from the force buffer",
    "ladder_code": "fine window code, 16 at VDD/2, VDD/144 a step",
    "trim_tap": "01 selects the VDD/3 tap, 10 the 2·VDD/3 tap, 00 the fine window",
    "vco_en": "oscillator enable",
    "mon_en": "monitor enable, high only during a reading or a self-test",
    "mon_chop": "bit 0 swaps the XOR ports, bit 1 inverts Q",
    "mon_test": "puts one tap on both XOR inputs, I with mon_chop[0] low and Q with it high, high only in the self-test's XOR-input steps",
    "mon_swap": "comparator input swap, which inverts the decision",
    "mon_clk": "comparator clock, ref_clk / 8 from a counter",
    "lock": "lock flag",
    "loss_of_lock": "set by a loss of lock, cleared when lock qualifies again or calibration restarts",
}

# The macro's pins in the datasheet: the analog ones as in spice/pll.sp, then the controller's own
ANALOG_PINS = (
    (("ref_in",), "in", "1", "reference, 218.75 to 281.25 MHz, from a 50 Ω source"),
    (("ip", "in", "qp", "qn"), "out", "1 each",
     "I and Q, differential, 3.5 to 4.5 GHz, each into 50 fF of wire and four lane-buffer inputs"),
    (("vdd", "vss"), "supply", "", "0.7 V"),
)
CONTROLLER_PINS = {
    "rst_n": "asynchronous reset, active low; calibration starts two reference cycles after release",
    "reg_we": "register write, taken on the rising reference edge",
    "reg_addr": "register address",
    "reg_wdata": "write data",
    "reg_rdata": "read data of reg_addr",
    "lock": "lock flag",
    "loss_of_lock": "a loss of lock since the last qualification",
}

# Register fields by the controller's signal names. A slice of a wider signal is shown after the
# first word, as N_low[9:8].
FIELDS = {
    "start": "start, a write of 1 restarts calibration",
    "band_manual": "band_manual, use BAND_SET and skip the search",
    "trim_manual": "trim_manual, use TRIM_SET and skip the trim",
    "code_manual": "code_manual, hold forcing at CODE_SET with the loop open",
    "monitor_start": "monitor_start, a write of 1 starts a reading",
    "self_test_start": "self_test_start, a write of 1 starts a self-test",
    "band_set": "band for band_manual",
    "trim_set": "pump trim for trim_manual, (16 + code) × 1.25 µA at tt",
    "code_set": "ladder code for code_manual",
    "trim_target": "loop-gain target / 16 of the trim rule",
    "band_guard": "band acceptance guard in counts of a 256-cycle count",
    "lock": "lock",
    "loss_of_lock": "loss_of_lock",
    "cal_done": "cal_done",
    "cal_error": "cal_error",
    "monitor_valid": "monitor_valid",
    "monitor_busy": "monitor_busy",
    "error_cause": "cause of cal_error, one bit set (controller description, \"Calibration errors\")",
    "band": "band output",
    "count_low": "N_low",
    "count_high": "N_high",
    "monitor_reading": "last monitor reading, 64 at 90°, 0.3125° a step",
    "ladder_code": "ladder_code output",
    "cp_trim": "cp_trim output",
    "fault_code": "fault code of the last self-test (controller description, \"Monitor self-test\")",
    "self_test_done": "done",
    "self_test_passed": "pass",
    "monitor_testing": "busy",
}


class TableError(Exception):
    pass


class Port:
    def __init__(self, name, direction, width):
        self.name, self.direction, self.width = name, direction, width


class Field:
    """Register bits [high:low] holding bits [top_high:top_low] of a controller signal."""

    def __init__(self, name, high, low, top_high, top_low, whole, strobe=False):
        self.name, self.high, self.low = name, high, low
        self.top_high, self.top_low, self.whole, self.strobe = top_high, top_low, whole, strobe


class Register:
    def __init__(self, name, address, access, fields):
        self.name, self.address, self.access, self.fields = name, address, access, fields
        self.reset = None


class Design:
    def __init__(self, ports, registers, width, output_resets):
        self.ports, self.registers, self.width, self.output_resets = ports, registers, width, output_resets


# PARSING

def strip_comments(text):
    return re.sub(r"//[^\n]*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL))


def module_header(text, where):
    match = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;", text, re.DOTALL)
    if not match:
        raise TableError(f"{where} holds no module header")
    ports = []
    for entry in (part.strip() for part in match.group(2).split(",")):
        port = re.fullmatch(r"(input|output)\s+(?:logic\s*)?(?:\[(\d+):(\d+)\]\s*)?(\\\S+|\w+)", entry)
        if not port:
            raise TableError(f"{where}: port {entry!r} can't be read")
        direction, high, low, name = port.groups()
        width = int(high) - int(low) + 1 if high is not None else 1
        if high is not None and int(low) != 0:
            raise TableError(f"{where}: port {name} does not start at bit 0")
        ports.append(Port(name.lstrip("\\"), direction, width))
    if len({port.name for port in ports}) != len(ports):
        raise TableError(f"{where} declares a port twice")
    return match.group(1), ports, text[match.end():]


def declared_widths(ports, body):
    widths = {port.name: port.width for port in ports}
    for high, low, name in re.findall(r"\blogic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*;", body):
        widths[name] = int(high) - int(low) + 1 if high else 1
    return widths


def number(text, where):
    match = re.fullmatch(r"(?:(\d+)')?([bdh])?([0-9a-fA-F_]+)", text.strip())
    if not match:
        raise TableError(f"{where}: {text!r} is not a number")
    width, base, digits = match.groups()
    value = int(digits.replace("_", ""), {"b": 2, "d": 10, "h": 16, None: 10}[base])
    return value, int(width) if width else None


def case_blocks(body):
    return [match.group(1) for match in
            re.finditer(rf"\bcase\s*\(\s*{ADDRESS_PORT}\s*\)(.*?)\bendcase\b", body, re.DOTALL)]


def case_items(block):
    """(label, statement) of each item of a case block; a statement is begin ... end or ends at ;."""
    items = []
    position = 0
    pattern = re.compile(r"\s*(\w+)\s*:\s*(begin\b.*?\bend\b|[^;]*;)", re.DOTALL)
    while block[position:].strip():
        match = pattern.match(block, position)
        if not match:
            raise TableError(f"a case item can't be read at {block[position:].strip()[:40]!r}")
        items.append((match.group(1), match.group(2)))
        position = match.end()
    return items


def terms(expression, widths, where):
    """(signal or None for a constant, high, low, width) of each term, most significant first."""
    expression = expression.strip()
    if expression.startswith("{"):
        if not expression.endswith("}"):
            raise TableError(f"{where}: {expression!r} is no concatenation")
        parts = expression[1:-1].split(",")
    else:
        parts = [expression]
    found = []
    for part in (part.strip() for part in parts):
        constant = re.fullmatch(r"(\d+)'[bdh][0-9a-fA-F_]+", part)
        sliced = re.fullmatch(r"(\w+)\s*\[(\d+)(?::(\d+))?\]", part)
        if constant:
            value, width = number(part, where)
            if value:
                raise TableError(f"{where}: the constant {part} is not zero")
            found.append((None, width - 1, 0, width))
        elif sliced:
            name, high, low = sliced.group(1), int(sliced.group(2)), int(sliced.group(3) or sliced.group(2))
            if name not in widths or high >= widths[name] or low > high:
                raise TableError(f"{where}: {part} is not a slice of a declared signal")
            found.append((name, high, low, high - low + 1))
        elif re.fullmatch(r"\w+", part):
            if part not in widths:
                raise TableError(f"{where}: {part} is not declared")
            found.append((part, widths[part] - 1, 0, widths[part]))
        else:
            raise TableError(f"{where}: {part!r} can't be read")
    return found


def register_map(text, top_text):
    """Registers of the register file, each field named by the signal that the top level connects to it."""
    text, top_text = strip_comments(text), strip_comments(top_text)
    module, ports, body = module_header(text, REGISTERS_FILE)
    widths = declared_widths(ports, body)
    for name in (ADDRESS_PORT, WRITE_PORT, READ_PORT, WRITE_ENABLE):
        if name not in widths:
            raise TableError(f"the register file has no port {name}")
    width = widths[READ_PORT]
    if widths[WRITE_PORT] != width:
        raise TableError(f"{WRITE_PORT} and {READ_PORT} differ in width")

    addresses = {}
    for name, value in re.findall(r"\blocalparam\s+(?:logic\s*\[\d+:\d+\]\s*)?(\w+)\s*=\s*([^;]+);", body):
        address, _ = number(value, f"address {name}")
        if address >= 2 ** widths[ADDRESS_PORT]:
            raise TableError(f"register {name} lies at 0x{address:X}, beyond {ADDRESS_PORT}")
        if address in addresses.values():
            raise TableError(f"register {name} shares address 0x{address:X} with another")
        addresses[name] = address
    if not addresses:
        raise TableError("the register file names no register addresses")

    reads, writes = read_back(body, addresses, widths, width), {}
    for block in case_blocks(body):
        for label, statement in case_items(block):
            for target, source in re.findall(rf"(\w+)\s*<=\s*{WRITE_PORT}\s*(\[[\d:]+\])?\s*;", statement):
                if label not in addresses:
                    raise TableError(f"a write names {label}, which has no address")
                high, low = slice_bits(source, width)
                writes.setdefault(label, []).append((target, high, low))
    strobes = {}
    pattern = (rf"(\w+)\s*<=\s*{WRITE_ENABLE}\s*&&\s*{ADDRESS_PORT}\s*==\s*(\w+)\s*&&\s*"
               rf"{WRITE_PORT}\s*\[(\d+)\]\s*;")
    for target, label, bit in re.findall(pattern, body):
        if label not in addresses:
            raise TableError(f"strobe {target} names {label}, which has no address")
        strobes.setdefault(label, []).append((target, int(bit)))

    connections = instance_connections(top_text, module)
    top_widths = declared_widths(*module_header(top_text, TOP_FILE)[1:])
    registers = []
    for name, address in sorted(addresses.items(), key=lambda item: item[1]):
        fields = []
        for signal, high, low, at in reads[name]:
            fields += top_fields(signal, high, low, at, connections, top_widths, widths)
        for target, high, low in writes.get(name, []):
            held = [(at + bits_high - bits_low, at) for signal, bits_high, bits_low, at in reads[name]
                    if signal == target and bits_high - bits_low + 1 == widths[target]]
            if (high, low) not in held:
                raise TableError(f"{name} writes {target} from bits [{high}:{low}] but does not read it back there")
        for target, bit in strobes.get(name, []):
            if any(field.low <= bit <= field.high for field in fields):
                raise TableError(f"{name} bit {bit} is the strobe {target} and also reads back a field")
            fields += [Field(field.name, bit, bit, 0, 0, True, strobe=True)
                       for field in top_fields(target, 0, 0, bit, connections, top_widths, widths)]
        access = "rw" if name in writes else "wo" if name in strobes else "ro"
        registers.append(Register(name, address, access, sorted(fields, key=lambda field: field.low)))
    return registers, width


def slice_bits(text, width):
    if not text:
        return width - 1, 0
    parts = [int(part) for part in text.strip("[]").split(":")]
    return parts[0], parts[-1]


def read_back(body, addresses, widths, width):
    """{register: [(signal, high, low, register bit of low)]} from the read-back case."""
    found = []
    for block in case_blocks(body):
        items = case_items(block)
        if any(re.match(rf"\s*{READ_PORT}\s*=", statement) for _, statement in items):
            found.append(items)
    if len(found) != 1:
        raise TableError(f"the register file needs one read-back case on {ADDRESS_PORT}, not {len(found)}")
    reads = {}
    for label, statement in found[0]:
        match = re.fullmatch(rf"\s*{READ_PORT}\s*=\s*(.+?)\s*;", statement, re.DOTALL)
        if not match:
            raise TableError(f"read-back item {label} does not set {READ_PORT}")
        if label == "default":
            continue
        if label not in addresses:
            raise TableError(f"the read-back names {label}, which has no address")
        if label in reads:
            raise TableError(f"the read-back reads {label} twice")
        parts = terms(match.group(1), widths, f"read-back of {label}")
        if sum(part[3] for part in parts) != width:
            raise TableError(f"the read-back of {label} is {sum(part[3] for part in parts)} bits, not {width}")
        bit, reads[label] = width, []
        for signal, high, low, bits in parts:
            bit -= bits
            if signal is not None:
                reads[label].append((signal, high, low, bit))
    missing = sorted(set(addresses) - set(reads), key=addresses.get)
    if missing:
        raise TableError(f"the read-back has no item for {', '.join(missing)}")
    return reads


def instance_connections(top_text, module):
    match = re.search(rf"\b{module}\s+\w+\s*\((.*?)\)\s*;", top_text, re.DOTALL)
    if not match:
        raise TableError(f"{TOP_FILE} holds no instance of {module}")
    return {name: expression.strip() for name, expression in re.findall(r"\.(\w+)\s*\(([^()]*)\)", match.group(1))}


def top_fields(signal, high, low, register_low, connections, top_widths, widths):
    """Fields of the top level's signals behind bits [high:low] of a register file signal."""
    if signal not in connections:
        raise TableError(f"{TOP_FILE} does not connect {signal} of the register file")
    parts = terms(connections[signal], top_widths, f"{TOP_FILE} connection of {signal}")
    if any(name is None for name, *_ in parts) or sum(part[3] for part in parts) != widths[signal]:
        raise TableError(f"{TOP_FILE} connects {signal} to {connections[signal]}, which does not match its width")
    bits = []
    for name, part_high, part_low, _ in parts:
        bits += [(name, bit) for bit in range(part_high, part_low - 1, -1)]
    bits.reverse()
    fields = []
    for offset, bit in enumerate(range(low, high + 1)):
        name, top_bit = bits[bit]
        last = fields[-1] if fields else None
        if last and last.name == name and last.top_high == top_bit - 1:
            last.high, last.top_high = register_low + offset, top_bit
        else:
            fields.append(Field(name, register_low + offset, register_low + offset, top_bit, top_bit, False))
    for field in fields:
        field.whole = field.top_low == 0 and field.top_high == top_widths[field.name] - 1
    return fields


# RESET VALUES

def tool(name):
    path = shutil.which(name)
    if not path:
        raise TableError(f"{name} is not installed, so the reset values can't be read")
    return path


def reset_values(sources, top, ports, address_count):
    """Read data at every address and each output with rst_n held low and every other input at 0.

    Returns ({address: value}, {output: value, or None where it follows reg_addr}).
    """
    names = {port.name for port in ports}
    for name in (RESET_PORT, ADDRESS_PORT, READ_PORT):
        if name not in names:
            raise TableError(f"the controller has no port {name}")
    outputs = [port for port in ports if port.direction == "output"]
    lines = ["module register_tables_bench;"]
    for port in ports:
        kind = "logic" if port.direction == "input" else "wire"
        lines.append(f"    {kind} [{port.width - 1}:0] port_{port.name};")
    lines.append("    integer address;")
    connections = ", ".join(f".\\{port.name} (port_{port.name})" for port in ports)
    lines.append(f"    {top} dut ({connections});")
    lines.append("    initial begin")
    for port in ports:
        if port.direction == "input":
            lines.append(f"        port_{port.name} = {1 if port.name == RESET_PORT else 0};")
    lines += ["        #1;", f"        port_{RESET_PORT} = 0;", "        #1;",
              f"        for (address = 0; address < {address_count}; address = address + 1) begin",
              f"            port_{ADDRESS_PORT} = address;", "            #1;",
              f'            $display("address %0d %b", address, port_{READ_PORT});']
    lines += [f'            $display("output {port.name} %b", port_{port.name});' for port in outputs]
    lines += ["        end", "        $finish;", "    end", "endmodule", ""]
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "register_tables_bench.sv"
        bench.write_text("\n".join(lines))
        binary = Path(folder) / "bench.vvp"
        built = subprocess.run([tool("iverilog"), "-g2012", "-s", "register_tables_bench", "-o", str(binary),
                                *map(str, sources), str(bench)], capture_output=True, text=True, timeout=300)
        if built.returncode != 0:
            raise TableError(f"Icarus does not compile the controller: {(built.stdout + built.stderr).strip()[-600:]}")
        ran = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=300)
    if ran.returncode != 0:
        raise TableError(f"the reset run failed: {(ran.stdout + ran.stderr).strip()[-600:]}")
    registers, seen = {}, {}
    for kind, name, value in re.findall(r"^(address|output) (\S+) (\S+)$", ran.stdout, re.MULTILINE):
        if re.search(r"[xXzZ]", value):
            raise TableError(f"{'address ' + name if kind == 'address' else name} reads {value} in reset")
        if kind == "address":
            registers[int(name)] = int(value, 2)
        else:
            seen.setdefault(name, set()).add(int(value, 2))
    if len(registers) != address_count or any(port.name not in seen for port in outputs):
        raise TableError("the reset run did not print every address and output")
    return registers, {name: values.pop() if len(values) == 1 else None for name, values in seen.items()}


def read_design(rtl=RTL):
    """Ports, registers and reset values of the controller in an RTL folder."""
    rtl = Path(rtl)
    top_path, registers_path = rtl / TOP_FILE, rtl / REGISTERS_FILE
    for path in (top_path, registers_path):
        if not path.is_file():
            raise TableError(f"{path.name} is missing from the RTL")
    top_text = top_path.read_text()
    top, ports, _ = module_header(strip_comments(top_text), TOP_FILE)
    registers, width = register_map(registers_path.read_text(), top_text)
    address_width = next(port.width for port in ports if port.name == ADDRESS_PORT)
    by_address, outputs = reset_values(sorted(rtl.glob("*.sv")), top, ports, 2 ** address_width)
    for register in registers:
        register.reset = by_address[register.address]
        for field in register.fields:
            if field.strobe and register.reset >> field.low & 1:
                raise TableError(f"{register.name} reads its strobe bit {field.low} as 1 in reset")
    return Design(ports, registers, width, outputs)


# TABLES

DIRECTIONS = {"input": "in", "output": "out"}


def bits_text(high, low):
    return f"[{high}]" if high == low else f"[{high}:{low}]"


def field_text(field):
    if field.name not in FIELDS:
        raise TableError(f"register field {field.name} has no description in FIELDS")
    text = FIELDS[field.name]
    if not field.whole:
        head, _, rest = text.partition(" ")
        text = head + bits_text(field.top_high, field.top_low) + (f" {rest}" if rest else "")
    if field.strobe:
        text += " and reads back 0"
    return f"{bits_text(field.high, field.low)} {text}"


def reset_text(value, width):
    text = f"0x{value:0{(width + 3) // 4}X}"
    return text + (f" ({value})" if value > 9 else "")


def register_table(design):
    lines = ["| Addr | Name | Access | Reset | Contents |", "|---|---|---|---|---|"]
    for register in design.registers:
        contents = "; ".join(field_text(field) for field in register.fields)
        lines.append(f"| 0x{register.address:X} | {register.name} | {register.access} | "
                     f"{reset_text(register.reset, design.width)} | {contents} |")
    return "\n".join(lines)


def port_reset(design, port):
    if port.direction == "input" or design.output_resets.get(port.name) is None:
        return ""
    return str(design.output_resets[port.name])


def port_table(design):
    lines = ["| Port | Dir | Width | Reset | Function |", "|---|---|---|---|---|"]
    for port in design.ports:
        if port.name not in PORTS:
            raise TableError(f"port {port.name} has no description in PORTS")
        lines.append(f"| {port.name} | {DIRECTIONS[port.direction]} | {port.width} | {port_reset(design, port)} | "
                     f"{PORTS[port.name]} |")
    return "\n".join(lines)


def macro_pins(pll_text):
    """Pin names of the pll subcircuit, continuation lines included."""
    match = re.search(r"^\.subckt\s+pll\s+(.*?)(?=^[^+])", pll_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise TableError("spice/pll.sp holds no pll subcircuit")
    return set(re.sub(r"^\+", " ", match.group(1), flags=re.MULTILINE).split())


def pin_table(design, pll_text):
    lines = ["| Pin | Dir | Width | Reset | Function |", "|---|---|---|---|---|"]
    names = macro_pins(pll_text)
    for pins, direction, width, text in ANALOG_PINS:
        missing = [pin for pin in pins if pin not in names]
        if missing:
            raise TableError(f"the pll subcircuit has no pin {', '.join(missing)}")
        lines.append(f"| {', '.join(pins)} | {direction} | {width} |  | {text} |")
    ports = {port.name: port for port in design.ports}
    for name, text in CONTROLLER_PINS.items():
        if name not in ports:
            raise TableError(f"the controller has no port {name}")
        port = ports[name]
        lines.append(f"| {name} | {DIRECTIONS[port.direction]} | {port.width} | {port_reset(design, port)} | {text} |")
    return "\n".join(lines)


# DOCUMENTS

NOTES = {
    "pins": ("Written by `doc/register_tables.py`: the controller's pins from `rtl/pll_ctrl.sv`, with the "
             "reset values that Icarus reads with rst_n held low, and the analog pins as `spice/pll.sp` names them."),
    "ports": ("Written by `doc/register_tables.py` from `rtl/pll_ctrl.sv`, with the reset values that Icarus "
              "reads with rst_n held low."),
    "registers": ("Written by `doc/register_tables.py` from `rtl/pll_ctrl_registers.sv` and its connections in "
                  "`rtl/pll_ctrl.sv`, with the reset values that Icarus reads with rst_n held low."),
}
DOCUMENT_TABLES = {"datasheet": ("pins", "registers"), "controller": ("ports", "registers")}


def markers(name):
    return (f"<!-- {name} table begin: written by doc/register_tables.py, do not edit -->",
            f"<!-- {name} table end -->")


def blocks(design, pll_text):
    """{table name: the text between its markers}."""
    tables = {"pins": pin_table(design, pll_text), "ports": port_table(design), "registers": register_table(design)}
    return {name: f"{NOTES[name]}\n\n{table}" for name, table in tables.items()}


def marked(name, block):
    begin, end = markers(name)
    return f"{begin}\n{block}\n{end}"


def between(text, name, where):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"{where} needs one {name} table between its markers")
    head, rest = text.split(begin)
    inside, tail = rest.split(end)
    return head, inside.strip("\n"), tail


def replace(text, name, block, where):
    head, _, tail = between(text, name, where)
    return head + marked(name, block) + tail


def check(text, name, block, where):
    """Fails with the first line where a document's table differs from the RTL's."""
    _, inside, _ = between(text, name, where)
    if inside == block:
        return
    found, expected = inside.splitlines(), block.splitlines()
    for index in range(max(len(found), len(expected))):
        line = found[index] if index < len(found) else "(no line)"
        wanted = expected[index] if index < len(expected) else "(no line)"
        if line != wanted:
            raise TableError(f"the {name} table of {where} reads\n  {line}\nwhere the RTL gives\n  {wanted}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the controller's pin and register tables from the RTL.")
    parser.add_argument("--rtl", default=RTL, type=Path, help="folder of the controller's SystemVerilog")
    parser.add_argument("--datasheet", default=DATASHEET, type=Path)
    parser.add_argument("--controller", default=CONTROLLER, type=Path)
    parser.add_argument("--check", action="store_true", help="compare the documents' tables with the RTL, write nothing")
    arguments = parser.parse_args(argv)
    documents = {"datasheet": arguments.datasheet, "controller": arguments.controller}
    try:
        found = blocks(read_design(arguments.rtl), PLL.read_text())
        written = {}
        for document, path in documents.items():
            if not path.is_file():
                raise TableError(f"{path.name} is missing")
            text = path.read_text()
            for name in DOCUMENT_TABLES[document]:
                if arguments.check:
                    check(text, name, found[name], path.name)
                else:
                    text = replace(text, name, found[name], path.name)
            written[path] = text
    except TableError as error:
        print(f"register tables: {error}", file=sys.stderr)
        return 1
    if not arguments.check:
        for path, text in written.items():
            path.write_text(text)
            print(f"wrote the tables of {path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
