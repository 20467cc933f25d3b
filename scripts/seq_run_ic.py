#!/usr/bin/env python3
# ============================================================================
# seq_run_ic.py   Initial conditions that start wv_seq in RUN
# ============================================================================

import argparse
import itertools
import os
import re
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from seq2spice import (KIT_SPICE, PDK_ROOT, PORT_ORDER, NetlistError,  # noqa: E402
                       instances, is_flop, kit_subckts, load_module, read_text)

KIT_LIBERTY = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# Register values held in RUN (RST_N high, counter stopped)
RUN_REGISTERS = {
    "state":        0b110,
    "count":        16,
    "release_sync": 0b11,
    "released":     1,
}

# Steady states in RUN, with the inputs that hold each one
STEADY_STATES = [
    {
        "file":      "wv_seq_run.ic",
        "title":     "wv_seq in RUN, pumping on every clock",
        "registers": {"burst_sync": 0b00, "burst_on": 0, "PUMP_EN": 1},
        "inputs":    {"BURST": 0, "DET": 1, "DEEP": 0},
    },
    {
        "file":      "wv_seq_burst.ic",
        "title":     "wv_seq in RUN, burst mode, pump parked",
        "registers": {"burst_sync": 0b11, "burst_on": 1, "PUMP_EN": 0},
        "inputs":    {"BURST": 1, "DET": 0, "DEEP": 0},
    },
]


# ----------------------------------------------------------------------------
# Flop internal nodes
# ----------------------------------------------------------------------------
# Node levels inside each flop are solved at switch level from the kit
# netlist of that exact cell. The node names differ between families and
# between drive strengths (dfxtp_1 and dfxtp_4), so no table of names is kept.

SUPPORTED_FLOPS = r"sky130_fd_sc_hd__df(rt|rb|st|sb|xt|xb|bb)[pn]_\d+"
SUPPLY_LEVELS = {"VPWR": True, "VPB": True, "VGND": False, "VNB": False}
FLOP_OUTPUTS = ("Q", "Q_N")


def check_flop_type(cell_type, cell_name):
    if not re.fullmatch(SUPPORTED_FLOPS, cell_type):
        raise NetlistError(f"cannot set the state of {cell_type} ({cell_name}): only edge-triggered "
                           f"flops with D and Q (sky130_fd_sc_hd__df*) are handled")


def cell_devices(cell_type, definition):
    """Return (drain, gate, source, conducting gate level) for every MOSFET."""
    devices = []
    for line in definition.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        if len(words) < 6:
            raise NetlistError(f"cannot read device line of {cell_type}: {line}")
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        if "nfet" in model:
            devices.append((drain, gate, source, True))
        elif "pfet" in model:
            devices.append((drain, gate, source, False))
        else:
            raise NetlistError(f"{cell_type} holds a device of model {model}, not a MOSFET")
    return devices


def solve_flop(cell_type, kit_cell, pin_levels, output_levels):
    """Return {internal node: level} of the one static state that fits the pins."""
    kit_ports, definition = kit_cell
    devices = cell_devices(cell_type, definition)
    fixed = {pin: level for pin, level in SUPPLY_LEVELS.items() if pin in kit_ports}
    fixed.update(pin_levels)
    nodes = sorted({node for device in devices for node in (device[0], device[1], device[2])})
    gates = sorted({device[1] for device in devices} - set(fixed))

    solutions = []
    for guess in itertools.product((False, True), repeat=len(gates)):
        levels = dict(fixed)
        levels.update(zip(gates, guess))

        # Nodes joined by conducting devices
        parent = {node: node for node in nodes}

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for drain, gate, source, on_level in devices:
            if levels[gate] == on_level:
                parent[root(drain)] = root(source)

        # Level each group is driven to, None where it floats
        driven = {}
        fight = False
        for node, level in fixed.items():
            if node not in parent:
                continue
            group = root(node)
            if driven.get(group, level) != level:
                fight = True
            driven[group] = level
        if fight:
            continue

        def level_of(node):
            return driven.get(root(node))

        if any(level_of(gate) != levels[gate] for gate in gates):
            continue
        if any(level_of(pin) != level for pin, level in output_levels.items()):
            continue
        solutions.append({node: level_of(node) for node in nodes
                          if node not in kit_ports and level_of(node) is not None})

    if len(solutions) != 1:
        state = ", ".join(f"{pin}={int(level)}" for pin, level in
                          sorted({**pin_levels, **output_levels}.items()))
        raise NetlistError(f"{cell_type} has {len(solutions)} static states with {state}, "
                           f"expected exactly one")
    return solutions[0]


# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------

def liberty_functions(liberty_path, cell_types):
    """Return {cell: {output pin: function}} and the set of sequential cells."""
    text = read_text(liberty_path)
    starts = [(match.start(), match.group(1))
              for match in re.finditer(r'cell\s*\(\s*"?([\w]+)"?\s*\)', text)]
    functions = {}
    sequential = set()
    for position, (start, name) in enumerate(starts):
        if name not in cell_types:
            continue
        end = starts[position + 1][0] if position + 1 < len(starts) else len(text)
        body = text[start:end]
        if re.search(r'\b(ff|ff_bank|latch|latch_bank|statetable)\s*\(', body):
            sequential.add(name)
        pins = {}
        pin_marks = list(re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)', body))
        for index, mark in enumerate(pin_marks):
            stop = pin_marks[index + 1].start() if index + 1 < len(pin_marks) else len(body)
            pin_body = body[mark.end():stop]
            if re.search(r'direction\s*:\s*"?output', pin_body):
                function = re.search(r'\bfunction\s*:\s*"([^"]*)"', pin_body)
                if function:
                    pins[mark.group(1)] = function.group(1)
        functions[name] = pins
    return functions, sequential


def evaluate(expression, values):
    """Evaluate a Liberty boolean function (! ' & * space | + ^)."""
    tokens = re.findall(r"[A-Za-z_]\w*|[01]|[!'&*|+^()]", expression)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take()
        if token == "!":
            return not primary()
        if token == "(":
            value = parse_or()
            if take() != ")":
                raise NetlistError(f"unbalanced function '{expression}'")
        elif token in ("0", "1"):
            value = token == "1"
        else:
            if token not in values:
                raise NetlistError(f"function '{expression}' reads unknown pin {token}")
            value = values[token]
        while peek() == "'":
            take()
            value = not value
        return value

    def parse_and():
        value = primary()
        while peek() in ("&", "*") or (peek() not in (None, "|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value = primary() and value
        return value

    def parse_xor():
        value = parse_and()
        while peek() == "^":
            take()
            value = value != parse_and()
        return value

    def parse_or():
        value = parse_xor()
        while peek() in ("|", "+"):
            take()
            value = parse_xor() or value
        return value

    result = parse_or()
    if peek() is not None:
        raise NetlistError(f"cannot parse function '{expression}'")
    return result


# ----------------------------------------------------------------------------
# Steady-state initial conditions
# ----------------------------------------------------------------------------

def register_value(module, bit, registers):
    found = set()
    for netname, entry in module["netnames"].items():
        if entry.get("hide_name") or netname not in registers:
            continue
        for index, candidate in enumerate(entry["bits"]):
            if candidate == bit:
                found.add((registers[netname] >> index) & 1)
    if len(found) != 1:
        return None
    return found.pop()


def settle_gates(gates, functions, levels):
    """Evaluate the combinational cells in order until every net has a level."""
    pending = list(gates)
    while pending:
        progress = []
        for entry in pending:
            _, cell_name, cell = entry
            outputs = functions.get(cell["type"])
            if not outputs:
                raise NetlistError(f"no Liberty function for {cell['type']} ({cell_name})")
            unconnected = sorted(set(cell["port_directions"]) - set(cell["connections"]))
            if unconnected:
                raise NetlistError(f"{cell_name} ({cell['type']}) pins {unconnected} are unconnected")
            inputs = {pin: bits[0] for pin, bits in cell["connections"].items()
                      if cell["port_directions"][pin] == "input"}
            if not all(bit in levels for bit in inputs.values()):
                continue
            values = {pin: levels[bit] for pin, bit in inputs.items()}
            for pin, function in outputs.items():
                if pin in cell["connections"]:
                    levels[cell["connections"][pin][0]] = evaluate(function, values)
            progress.append(entry)
        if not progress:
            raise NetlistError("combinational loop or undriven net in the gate netlist")
        pending = [entry for entry in pending if entry not in progress]


def steady_state_lines(module, kit, placed, names, functions, sequential, steady, prefix):
    registers = dict(RUN_REGISTERS, **steady["registers"])
    port = {name: module["ports"][name]["bits"][0] for name in PORT_ORDER[:-2]}
    levels = {port["RST_N"]: True, port["CLK"]: False}
    for name, level in steady["inputs"].items():
        levels[port[name]] = bool(level)

    # Flop outputs from the register values
    flops = []
    gates = []
    for instance, cell_name, cell in placed:
        if not (is_flop(cell["type"]) or cell["type"] in sequential):
            gates.append((instance, cell_name, cell))
            continue
        check_flop_type(cell["type"], cell_name)
        connections = cell["connections"]
        for pin in ("D", "Q"):
            if len(connections.get(pin, [])) != 1:
                raise NetlistError(f"flop {cell_name} ({cell['type']}) has no single {pin} connection")
        q_bit = connections["Q"][0]
        value = register_value(module, q_bit, registers)
        if value is None:
            raise NetlistError(f"no value for flop {cell_name} (Q net {names[q_bit]}) "
                               f"in {steady['file']}")
        levels[q_bit] = bool(value)
        if "Q_N" in connections:
            levels[connections["Q_N"][0]] = not value
        flops.append((instance, cell_name, cell))

    settle_gates(gates, functions, levels)

    # Internal nodes of every flop
    lines = []
    for instance, cell_name, cell in flops:
        connections = cell["connections"]
        q_value = levels[connections["Q"][0]]
        d_value = levels[connections["D"][0]]
        if d_value != q_value:
            raise NetlistError(f"flop {instance} has D={int(d_value)} Q={int(q_value)}, "
                               f"{steady['file']} is not a steady state")
        if cell["type"] not in kit:
            raise NetlistError(f"cell {cell['type']} ({cell_name}) is not in {KIT_SPICE}")
        inputs = {}
        outputs = {}
        for pin, bits in connections.items():
            if bits[0] not in levels:
                raise NetlistError(f"flop {cell_name} pin {pin} has no level in {steady['file']}")
            (outputs if pin in FLOP_OUTPUTS else inputs)[pin] = levels[bits[0]]
        try:
            solved = solve_flop(cell["type"], kit[cell["type"]], inputs, outputs)
        except NetlistError as error:
            raise NetlistError(f"flop {cell_name} in {steady['file']}: {error}") from None
        for storage, level in sorted(solved.items()):
            lines.append((f"{prefix}.{instance}.{storage}", level))

    # Internal gate nets are set as well, so that no D input starts at 0 V and
    # is captured by an early clock edge before its gate has settled.
    port_bits = set(port.values())
    for bit in sorted(bit for bit in levels if isinstance(bit, int)):
        if bit in port_bits:
            continue
        lines.append((f"{prefix}.{names.get(bit, f'n{bit}')}", levels[bit]))
    return lines


def write_steady_states(json_path, prefix, out_dir, vdd):
    module = load_module(json_path)
    kit = kit_subckts(KIT_SPICE)
    placed, names = instances(module)
    functions, sequential = liberty_functions(KIT_LIBERTY, {cell["type"] for _, _, cell in placed})

    for steady in STEADY_STATES:
        lines = steady_state_lines(module, kit, placed, names, functions, sequential, steady, prefix)
        out_path = os.path.join(out_dir, steady["file"])
        inputs = ", ".join(f"{name} {level}" for name, level in steady["inputs"].items())
        with open(out_path, "w", encoding="utf-8") as handle:
            handle.write(f"* {steady['file']}   {steady['title']}\n")
            handle.write(f"* instance {prefix}, inputs driven as RST_N 1, CLK 0, {inputs}\n")
            for node_path, level in lines:
                handle.write(f".ic v({node_path.lower()})={vdd if level else '0'}\n")
        print(f"wrote {out_path} ({len(lines)} nodes)")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Initial conditions that start wv_seq in RUN")
    parser.add_argument("build_dir", nargs="?", default="build/seq",
                        help="folder holding wv_seq.json, receives the .ic files")
    parser.add_argument("prefix", nargs="?", default="xdut.xseq",
                        help="instance path of the sequencer in the bench")
    parser.add_argument("--vdd", default="{vdd}", help="high level, a number or {param}")
    arguments = parser.parse_args()
    try:
        write_steady_states(os.path.join(arguments.build_dir, "wv_seq.json"), arguments.prefix,
                            arguments.build_dir, arguments.vdd)
    except NetlistError as error:
        print(f"seq_run_ic: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
