#!/usr/bin/env python3
# ============================================================================
# seq2spice.py   Kit-cell SPICE netlist of wv_seq
# ============================================================================

import argparse
import json
import os
import re
import sys

PORT_ORDER = ["CLK", "RST_N", "BURST", "DET", "DEEP", "PUMP_EN", "HOLD", "WEAK", "STRONG", "READY", "VDD", "GND"]
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "GND", "VNB": "GND"}

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICE = f"{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

FLOP_PREFIX = "sky130_fd_sc_hd__df"


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input files
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None


def load_module(json_path):
    try:
        design = json.loads(read_text(json_path))
    except json.JSONDecodeError as error:
        raise NetlistError(f"{json_path} is not valid JSON: {error}") from None
    module = design.get("modules", {}).get("wv_seq")
    if module is None:
        raise NetlistError(f"{json_path} holds no module wv_seq")
    ports = sorted(module.get("ports", {}))
    if ports != sorted(PORT_ORDER[:-2]):
        raise NetlistError(f"wv_seq ports are {ports}, expected {PORT_ORDER[:-2]}")
    return module


def kit_subckts(spice_path):
    """Return {cell: (port list, definition text)} from the kit netlist."""
    lines = []
    for line in read_text(spice_path).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)

    cells = {}
    name = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            body = [line]
            ports = words[2:]
        elif name is not None:
            body.append(line)
            if keyword == ".ends":
                cells[name] = (ports, "\n".join(body))
                name = None
    return cells


# ----------------------------------------------------------------------------
# Net and instance names
# ----------------------------------------------------------------------------

def spice_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name or "net"


def net_names(module):
    """Map every signal bit to one SPICE node name."""
    names = {}
    for port in PORT_ORDER[:-2]:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide")
        if bits[0] in names:
            raise NetlistError(
                f"ports {names[bits[0]]} and {port} share one net; insert a buffer (insbuf)")
        names[bits[0]] = port

    taken = {name.lower() for name in names.values()} | {"vdd", "gnd", "0"}
    for netname in sorted(module["netnames"]):
        entry = module["netnames"][netname]
        if entry.get("hide_name"):
            continue
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            base = spice_name(netname if len(bits) == 1 else f"{netname}_{index}")
            name = base
            suffix = 1
            while name.lower() in taken:
                name = f"{base}_{suffix}"
                suffix += 1
            names[bit] = name
            taken.add(name.lower())
    return names


def node(names, bit, cell, pin):
    if bit in ("0", "1"):
        raise NetlistError(f"{cell} pin {pin} is tied to constant {bit}; map constants to conb cells")
    if not isinstance(bit, int):
        raise NetlistError(f"{cell} pin {pin} is unconnected ('{bit}')")
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def is_flop(cell_type):
    return cell_type.startswith(FLOP_PREFIX)


def instances(module):
    """Name every cell in a stable order and return them with the net names."""
    names = net_names(module)
    cells = module["cells"]
    result = []
    gate = 0
    for cell_name in sorted(cells):
        cell = cells[cell_name]
        if is_flop(cell["type"]):
            q_bits = cell["connections"].get("Q", [])
            if len(q_bits) != 1:
                raise NetlistError(f"flop {cell_name} has no single Q connection")
            instance = "xreg_" + node(names, q_bits[0], cell_name, "Q").lower()
        else:
            gate += 1
            instance = f"xg{gate}"
        result.append((instance, cell_name, cell))
    return result, names


# ----------------------------------------------------------------------------
# SPICE netlist
# ----------------------------------------------------------------------------

def write_netlist(json_path, out_dir):
    module = load_module(json_path)
    kit = kit_subckts(KIT_SPICE)
    placed, names = instances(module)

    lines = []
    used = []
    for instance, cell_name, cell in placed:
        cell_type = cell["type"]
        if cell_type not in kit:
            raise NetlistError(f"cell {cell_type} ({cell_name}) is not in {KIT_SPICE}")
        kit_ports, _ = kit[cell_type]
        connections = cell["connections"]
        unknown = sorted(set(connections) - set(kit_ports))
        if unknown:
            raise NetlistError(f"{cell_name} pins {unknown} are not ports of {cell_type}")

        # Pins are matched by name onto the kit's own port order. Yosys
        # write_spice connects them by position, which is wrong for these cells.
        nodes = []
        for pin in kit_ports:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"{cell_name} pin {pin} has {len(bits)} bits")
                nodes.append(node(names, bits[0], cell_name, pin))
            else:
                raise NetlistError(f"{cell_name} ({cell_type}) pin {pin} is unconnected")
        lines.append(f"{instance} {' '.join(nodes)} {cell_type}")
        if cell_type not in used:
            used.append(cell_type)

    os.makedirs(out_dir, exist_ok=True)
    cells_path = os.path.join(out_dir, "wv_seq_cells.spice")
    with open(cells_path, "w", encoding="utf-8") as handle:
        handle.write("* wv_seq_cells.spice   Kit cells used by wv_seq\n\n")
        for cell_type in sorted(used):
            handle.write(kit[cell_type][1] + "\n\n")

    netlist_path = os.path.join(out_dir, "wv_seq.spice")
    with open(netlist_path, "w", encoding="utf-8") as handle:
        handle.write("* wv_seq.spice   Gate netlist of the start-up sequencer\n\n")
        handle.write(".include wv_seq_cells.spice\n\n")
        handle.write(f".subckt wv_seq {' '.join(PORT_ORDER)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(".ends wv_seq\n")
    print(f"wrote {netlist_path} ({len(lines)} cells) and {cells_path} ({len(used)} types)")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Kit-cell SPICE netlist of wv_seq")
    parser.add_argument("json", nargs="?", default="build/seq/wv_seq.json",
                        help="Yosys JSON gate netlist")
    parser.add_argument("out_dir", nargs="?", default="build/seq",
                        help="folder for wv_seq.spice and wv_seq_cells.spice")
    arguments = parser.parse_args()
    try:
        write_netlist(arguments.json, arguments.out_dir)
    except NetlistError as error:
        print(f"seq2spice: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
