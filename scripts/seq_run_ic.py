#!/usr/bin/env python3
# ============================================================================
# seq_run_ic.py   Initial conditions that start wv_seq in RUN
# ============================================================================

import argparse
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

# Latch storage nodes of the kit flip-flops
# Each node holds Q, its complement, or the complement of D. The names come
# from the kit netlist of sky130_fd_sc_hd__dfrtp, which is the same for every
# drive strength.
FLOP_NODES = {
    "sky130_fd_sc_hd__dfrtp": {
        "a_761_289#": "q",
        "a_543_47#":  "not_q",
        "a_1108_47#": "q",
        "a_1283_21#": "not_q",
        "a_448_47#":  "not_d",
    },
}


def flop_family(cell_type):
    for family in FLOP_NODES:
        if cell_type.startswith(family + "_"):
            return family
    raise NetlistError(f"no storage node table for flop {cell_type}")


# ----------------------------------------------------------------------------
# Liberty functions
# ----------------------------------------------------------------------------

def liberty_functions(liberty_path, cell_types):
    """Return {cell: {output pin: function}} for the combinational cells."""
    text = read_text(liberty_path)
    starts = [(match.start(), match.group(1))
              for match in re.finditer(r'cell\s*\(\s*"?([\w]+)"?\s*\)', text)]
    functions = {}
    for position, (start, name) in enumerate(starts):
        if name not in cell_types:
            continue
        end = starts[position + 1][0] if position + 1 < len(starts) else len(text)
        body = text[start:end]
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
    return functions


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
# Run-state initial conditions
# ----------------------------------------------------------------------------

def register_value(module, bit):
    found = set()
    for netname, entry in module["netnames"].items():
        if entry.get("hide_name") or netname not in RUN_REGISTERS:
            continue
        for index, candidate in enumerate(entry["bits"]):
            if candidate == bit:
                found.add((RUN_REGISTERS[netname] >> index) & 1)
    if len(found) != 1:
        return None
    return found.pop()


def write_run_ic(json_path, prefix, out_path, vdd):
    module = load_module(json_path)
    kit = kit_subckts(KIT_SPICE)
    placed, names = instances(module)

    levels = {module["ports"]["RST_N"]["bits"][0]: True,
              module["ports"]["CLK"]["bits"][0]: False}
    flops = []
    gates = []
    for instance, cell_name, cell in placed:
        if is_flop(cell["type"]):
            q_bit = cell["connections"]["Q"][0]
            value = register_value(module, q_bit)
            if value is None:
                raise NetlistError(f"no RUN value for flop {cell_name} (Q net {names[q_bit]})")
            levels[q_bit] = bool(value)
            flops.append((instance, cell_name, cell))
        else:
            gates.append((instance, cell_name, cell))

    functions = liberty_functions(KIT_LIBERTY, {cell["type"] for _, _, cell in gates})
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

    port_bits = {module["ports"][port]["bits"][0] for port in PORT_ORDER[:-2]}
    lines = []
    for instance, cell_name, cell in flops:
        connections = cell["connections"]
        q_value = levels[connections["Q"][0]]
        d_value = levels[connections["D"][0]]
        if d_value != q_value:
            raise NetlistError(
                f"flop {instance} has D={int(d_value)} Q={int(q_value)}, RUN values are not a steady state")
        family = flop_family(cell["type"])
        if cell["type"] not in kit:
            raise NetlistError(f"cell {cell['type']} ({cell_name}) is not in {KIT_SPICE}")
        definition = kit[cell["type"]][1]
        for storage, meaning in FLOP_NODES[family].items():
            if storage not in definition:
                raise NetlistError(f"node {storage} not found in {cell['type']}")
            level = {"q": q_value, "not_q": not q_value, "not_d": not d_value}[meaning]
            lines.append((f"{prefix}.{instance}.{storage}", level))

    # Internal gate nets are set as well, so that no D input starts at 0 V and
    # is captured by an early clock edge before its gate has settled.
    for bit in sorted(bit for bit in levels if isinstance(bit, int)):
        if bit in port_bits:
            continue
        lines.append((f"{prefix}.{names.get(bit, f'n{bit}')}", levels[bit]))

    with open(out_path, "w", encoding="utf-8") as handle:
        handle.write(f"* {os.path.basename(out_path)}   wv_seq held in RUN under {prefix}\n")
        for node_path, level in lines:
            handle.write(f".ic v({node_path.lower()})={vdd if level else '0'}\n")
    print(f"wrote {out_path} ({len(lines)} nodes)")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Initial conditions that start wv_seq in RUN")
    parser.add_argument("build_dir", nargs="?", default="build/seq",
                        help="folder holding wv_seq.json, receives wv_seq_run.ic")
    parser.add_argument("prefix", nargs="?", default="xdut.xseq",
                        help="instance path of the sequencer in the bench")
    parser.add_argument("--vdd", default="{vdd}", help="high level, a number or {param}")
    arguments = parser.parse_args()
    try:
        write_run_ic(os.path.join(arguments.build_dir, "wv_seq.json"), arguments.prefix,
                     os.path.join(arguments.build_dir, "wv_seq_run.ic"), arguments.vdd)
    except NetlistError as error:
        print(f"seq_run_ic: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
