"""Controller power from OpenSTA on the routed netlist, with activity from an Icarus run of eight frames"""

import argparse
import re
import subprocess
from pathlib import Path

from . import records
from .flow_bench import LIBERTY, RESULTS, ROOT, SDC, check_fresh, need_file

CELL_MODELS = LIBERTY.parent / "verilog"
TYPICAL = LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib"
TESTBENCH = ROOT / "flow" / "sar_ctrl_power_tb.sv"
# the ideal array that the testbench includes
TESTBENCH_INCLUDE = ROOT / "rtl" / "tb"
SCOPE = "sar_ctrl_power_tb/dut"
INPUTS = [0.875, -0.125, 0.375, -0.625, 0.625, -0.375, 0.125, -0.875]
VREF = 1.0
LSB = 2 * VREF / 1024
BUDGET_UW = 60.0
MINUTES = 5

GROUPS = {
    "control_flops": "step counter and control flops",
    "decision_register": "decision register",
    "code_register": "code register",
    "decode_logic": "decode logic",
    "port_buffers": "port buffers",
    "hold_buffers": "hold repair cells",
    "clock_gates": "clock-gate cells",
    "clock_tree": "clock tree buffers",
}
SEQUENTIAL = re.compile(r"^sg13g2_(s?df|dl[hl])")
CLOCK_TREE = re.compile(r"^(clkbuf_|clkload|delaybuf_)")
PORT_BUFFER = re.compile(r"^(input|output)\d+$")
HOLD_BUFFER = re.compile(r"^hold\d+$")
CODE_LINE = re.compile(r"^code (\d+) (\d+)$")
CELL_LINE = re.compile(r"^cell (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
TOTAL_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")
ANNOTATION_LINE = re.compile(r"^unannotated\s+(\d+)$")
GATE_LINE = re.compile(r"^cmp_clk_cell (\S+)$")
DONE = "== done"

# Power of every cell at typical, and the comparator's clock gate with its port buffer
SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design sar_ctrl
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
read_vcd -scope {scope} {vcd}
puts "== annotation"
report_activity_annotation
puts "== total"
report_power -digits 8
puts "== cells"
foreach inst [get_cells *] {{
  puts "cell [get_property $inst ref_name] [join [sta::instance_power $inst [sta::cmd_scene]]] [get_full_name $inst]"
}}
puts "== cmp_clk"
foreach pin [get_pins -of_objects [get_nets cmp_clk]] {{
  if {{[get_property $pin direction] ne "output"}} continue
  set buffer [get_cells -of_objects $pin]
  puts "cmp_clk_cell [get_full_name $buffer]"
  foreach input [get_pins -of_objects $buffer -filter "direction==input"] {{
    foreach driver [get_pins -of_objects [get_nets -of_objects $input] -filter "direction==output"] {{
      puts "cmp_clk_cell [get_full_name [get_cells -of_objects $driver]]"
    }}
  }}
}}
puts "{done}"
"""

TOKEN = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\])*"|[{}]', re.DOTALL)
HEADER = re.compile(r"(\w+)\s*\(([^()]*)\)\s*$")


def children(text, start, end):
    """The groups directly inside text[start:end], as (name, argument, start, body start, end)."""
    depth = 0
    last = start
    head = None
    for match in TOKEN.finditer(text, start, end):
        token = match.group()
        if token != "{" and token != "}":
            continue
        if token == "{":
            if depth == 0:
                header = HEADER.search(text, last, match.start())
                if not header:
                    raise records.RecordError(f"unreadable Liberty group at offset {match.start()}")
                head = (header[1], header[2].strip().strip('"'), header.start(), match.end())
            depth += 1
        else:
            depth -= 1
            if depth < 0:
                raise records.RecordError(f"unbalanced Liberty braces at offset {match.start()}")
            if depth == 0:
                yield (*head, match.end())
        if depth == 0:
            last = match.end()
    if depth:
        raise records.RecordError("the Liberty text ends inside a group")


def own_text(text, body, end):
    """A group's own attributes, its subgroups left out."""
    pieces = []
    position = body
    for _, _, child_start, _, child_end in children(text, body, end - 1):
        pieces.append(text[position:child_start])
        position = child_end
    pieces.append(text[position:end - 1])
    return "".join(pieces)


def strip_clock_power(text):
    """Liberty text without the unconditioned internal_power groups on the clock pin of every flip-flop, and the
    names of the cells that lost one."""
    libraries = list(children(text, 0, len(text)))
    if len(libraries) != 1 or libraries[0][0] != "library":
        raise records.RecordError("the Liberty text holds no single library group")
    _, _, _, library_body, library_end = libraries[0]
    cuts = []
    stripped = []
    for name, cell, _, body, end in children(text, library_body, library_end - 1):
        if name != "cell":
            continue
        groups = list(children(text, body, end - 1))
        if not any(group[0] == "ff" for group in groups):
            continue
        for group, _, _, pin_body, pin_end in groups:
            if group != "pin" or not re.search(r"\bclock\s*:\s*true\b", own_text(text, pin_body, pin_end)):
                continue
            for power, _, power_start, power_body, power_end in children(text, pin_body, pin_end - 1):
                if power == "internal_power" and not re.search(r"\bwhen\s*:", own_text(text, power_body, power_end)):
                    cuts.append((power_start, power_end))
                    stripped.append(cell)
    for start, end in reversed(cuts):
        text = text[:start] + text[end:]
    return text, stripped


def classify(master, name, clock_gate_cells):
    """The power group of one cell."""
    if master.startswith("sg13g2_lgcp") or name in clock_gate_cells:
        return "clock_gates"
    if CLOCK_TREE.match(name):
        return "clock_tree"
    if SEQUENTIAL.match(master):
        if name.startswith("code["):
            return "code_register"
        if name.startswith(("first_decisions[", "last_decisions[")):
            return "decision_register"
        return "control_flops"
    if PORT_BUFFER.match(name):
        return "port_buffers"
    if HOLD_BUFFER.match(name):
        return "hold_buffers"
    return "decode_logic"


def parse_power(text):
    """Total and per-cell power (W) of one OpenSTA report, and the cells of the comparator's clock gate."""
    lines = text.splitlines()
    if DONE not in lines:
        raise records.RecordError("the power run stopped before its end")
    total = None
    unannotated = None
    cells = {}
    gate_cells = set()
    for line in lines:
        line = line.strip()
        if match := TOTAL_LINE.match(line):
            if total is not None:
                raise records.RecordError("two total lines in one power report")
            total = float(match[4])
        elif match := ANNOTATION_LINE.match(line):
            unannotated = int(match[1])
        elif match := CELL_LINE.match(line):
            try:
                values = [float(match[index]) for index in range(2, 6)]
                cells[match[6]] = (match[1], values[-1])
            except ValueError:
                raise records.RecordError(f"unreadable cell power line {line!r}") from None
        elif line.startswith("cell "):
            raise records.RecordError(f"unreadable cell power line {line!r}")
        elif match := GATE_LINE.match(line):
            gate_cells.add(match[1])
    if total is None:
        raise records.RecordError("the power report has no total")
    if unannotated is None:
        raise records.RecordError("the power report has no activity annotation")
    if unannotated:
        raise records.RecordError(f"{unannotated} pins have no activity from the VCD")
    if not cells:
        raise records.RecordError("the power report lists no cells")
    if len(gate_cells) < 2:
        raise records.RecordError("the comparator's clock gate was not found behind cmp_clk")
    return total, cells, gate_cells


def group_power(total, cells, gate_cells):
    """Power (uW) by group; the groups must add up to the report's total."""
    groups = dict.fromkeys(GROUPS, 0.0)
    for name, (master, power) in cells.items():
        groups[classify(master, name, gate_cells)] += power * 1e6
    if abs(sum(groups.values()) - total * 1e6) > 1e-3 * max(total * 1e6, 1.0):
        raise records.RecordError(f"the groups add up to {sum(groups.values()):.4g} uW, not {total * 1e6:.4g} uW")
    return groups


def check_codes(text):
    """The codes of the eight frames, each within one code of the ideal quantiser."""
    codes = {}
    for line in text.splitlines():
        if match := CODE_LINE.match(line.strip()):
            codes[int(match[1])] = int(match[2])
    if sorted(codes) != list(range(len(INPUTS))):
        raise records.RecordError(f"the testbench gave codes for frames {sorted(codes)}")
    for frame, value in enumerate(INPUTS):
        ideal = (value + VREF) / LSB
        if abs(codes[frame] - ideal) > 1:
            raise records.RecordError(f"frame {frame} converted {value} V to {codes[frame]}, not {ideal:.1f}")
    return [codes[frame] for frame in range(len(INPUTS))]


def run(command, log, what, minutes=MINUTES, **options):
    """Run a tool, keep its output in log and return its standard output; a tool that hangs past minutes fails,
    and minutes of None waits for it."""
    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                timeout=None if minutes is None else minutes * 60, **options)
    except FileNotFoundError:
        raise records.RecordError(f"{command[0]} is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise records.RecordError(f"{what} took over {minutes} minutes") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise records.RecordError(f"{what} stopped with code {result.returncode}; see {log}")
    return result.stdout


def simulate(folder, netlist):
    """Run the eight frames on the routed netlist in Icarus and return the VCD and the codes."""
    program = folder / "sar_ctrl_power.vvp"
    vcd = folder / "sar_ctrl_power.vcd"
    run(["iverilog", "-g2012", "-I", str(TESTBENCH_INCLUDE), "-o", str(program), str(need_file(TESTBENCH)),
         str(netlist), str(need_file(CELL_MODELS / "sg13g2_stdcell.v")), str(need_file(CELL_MODELS / "sg13g2_udp.v"))],
        folder / "iverilog.log", "iverilog")
    output = run(["vvp", "-n", str(program), f"+vcd={vcd}"], folder / "vvp.log", "the Icarus run")
    return need_file(vcd), check_codes(output)


def read_power(folder, label, liberty, netlist, spef, vcd):
    script = folder / f"power_{label}.tcl"
    script.write_text(SCRIPT.format(liberty=liberty, netlist=netlist, sdc=need_file(SDC), spef=spef, scope=SCOPE,
                                    vcd=vcd, done=DONE))
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder / f"power_{label}.log",
                 f"OpenSTA's {label} power run")
    total, cells, gate_cells = parse_power(output)
    return total * 1e6, group_power(total, cells, gate_cells)


def controller_power(folder):
    """The controller's power at typical in both readings, by group, from eight frames of the routed netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = need_file(RESULTS / "6_final.v")
    spef = need_file(RESULTS / "6_final.spef")
    check_fresh(need_file(RESULTS / "6_final.odb"))
    vcd, codes = simulate(folder, netlist)

    # the Liberty as shipped, then a run-time copy without the flip-flops' unconditioned clock-pin groups
    shipped, groups = read_power(folder, "shipped", need_file(TYPICAL), netlist, spef, vcd)
    text, stripped = strip_clock_power(TYPICAL.read_text())
    if "sg13g2_dfrbpq_1" not in stripped:
        raise records.RecordError("no unconditioned clock-pin group was found on sg13g2_dfrbpq_1")
    conditioned_lib = folder / "sg13g2_stdcell_typ_1p20V_25C_conditioned.lib"
    conditioned_lib.write_text(f"/* Generated by sar_analysis.controller_power from {TYPICAL.name}: the "
                               f"unconditioned internal_power groups of the flip-flops' clock pins are removed. */\n"
                               + text)
    conditioned, conditioned_groups = read_power(folder, "conditioned", conditioned_lib, netlist, spef, vcd)
    return {"codes": codes, "shipped_uw": shipped, "conditioned_uw": conditioned, "groups": groups,
            "conditioned_groups": conditioned_groups, "row_uw": max(shipped, conditioned),
            "stripped_cells": sorted(set(stripped))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "power", help="run folder")
    arguments = parser.parse_args()
    print("simulating eight frames of the routed controller and reading its power at typical", flush=True)
    power = controller_power(arguments.out)
    print(f"codes = {' '.join(str(code) for code in power['codes'])}")
    for key, title in GROUPS.items():
        print(f"{key}_uw = {power['groups'][key]:.4f}  ({title})")
    print(f"controller_uw = {power['shipped_uw']:.4f}")
    for key in GROUPS:
        print(f"{key}_conditioned_uw = {power['conditioned_groups'][key]:.4f}")
    print(f"controller_conditioned_uw = {power['conditioned_uw']:.4f}")
    print(f"controller_row_uw = {power['row_uw']:.4f}")
    print(f"controller_budget_uw = {BUDGET_UW:.4g}")


if __name__ == "__main__":
    records.run(main)
