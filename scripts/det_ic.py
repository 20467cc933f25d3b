#!/usr/bin/env python3
#------------------------------------------------------------
# det_ic.py   wv_det operating points as initial conditions
#------------------------------------------------------------
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from kit_cards import SPICEINIT, corner_parameter, header, passive  # noqa: E402

CELL = "wv_det"
CASE = "wv_det_case"

# Starting output of each whole-circuit deck that starts with uic, and the
# DET level it holds. Each file compares the deck's vstart with its own, so
# a deck whose start has moved stops instead of starting from a wrong point.
# Starts that share a file are told apart by vstart, for a deck whose cases
# start at different levels.
STARTS = [
    {"name": "startup", "vout": lambda vdd: 0.0,             "spice": "0",              "det": 1},
    {"name": "noload",  "vout": lambda vdd: -0.96 * vdd,     "spice": "-0.96 * vdd",    "det": 0},
    {"name": "load",    "vout": lambda vdd: -(vdd - 0.22),   "spice": "-(vdd - 0.22)",  "det": 1},
    {"name": "burst",   "vout": lambda vdd: -0.9165 * vdd,   "spice": "-0.9165 * vdd",  "det": 1},
    {"name": "fall",    "vout": lambda vdd: -0.987 * vdd,    "spice": "-0.987 * vdd",   "det": 0,
     "deep": 0, "file": "fall"},
    {"name": "fall_edge", "vout": lambda vdd: -0.95 * vdd,   "spice": "-0.95 * vdd",    "det": 0,
     "deep": 0, "file": "fall"},
]

# kit parameters that tell the corners apart inside a deck
PROCESS_KEY = "sw_tox_lv_corner"
RES_KEY = "sw_sky130_fd_pr__res_high_po_rs"

OP_FAILED = re.compile(r"failed|transient op|error|singular|no convergence", re.IGNORECASE)
VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class DetIcError(Exception):
    pass


#------------------------------------------------------------
# Corners and supplies
#------------------------------------------------------------
def read_config(path):
    """A signoff configuration merged with the files that it includes."""
    path = Path(path)
    if not path.is_file():
        raise DetIcError(f"no configuration {path}")
    config = tomllib.loads(path.read_text())
    merged = {"corner": [], "spec": []}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        part = read_config(ROOT / name)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def corners_and_supplies(config):
    """Every corner, and every supply that a corner or a row can set."""
    corners = []
    for corner in config["corner"]:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise DetIcError(f"corner {corner.get('name', '?')} has no {', '.join(missing)}")
        corners.append({"name": corner["name"], "process": corner["process"],
                        "temp": corner["temp"], "vdd": float(corner["vdd"]),
                        "res": passive(corner.get("res")), "cap": passive(corner.get("cap"))})
    if not corners:
        raise DetIcError("the configuration holds no corner")
    supplies = {corner["vdd"] for corner in corners}
    for row in config["spec"]:
        value = row.get("at", {}).get("vdd")
        if value is not None:
            supplies |= {float(one) for one in (value if isinstance(value, list) else [value])}
    return corners, sorted(supplies)


def corner_keys(corners):
    """Kit values of the key parameters at each corner, distinct for every corner."""
    keys = {}
    for corner in corners:
        try:
            keys[corner["name"]] = (
                corner_parameter(f"parameters_fet_{corner['process']}.spice", PROCESS_KEY),
                corner_parameter(f"parameters_res_{corner['res']}.spice", RES_KEY))
        except (OSError, ValueError) as error:
            raise DetIcError(f"corner {corner['name']}: {error}") from None
    seen = {}
    for name, key in keys.items():
        if key in seen:
            raise DetIcError(f"corners {seen[key]} and {name} have the same {PROCESS_KEY} and "
                             f"{RES_KEY}, so a deck cannot tell them apart")
        seen[key] = name
    return keys


#------------------------------------------------------------
# Netlists
#------------------------------------------------------------
def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def bare_words(line):
    """Words of a line without quoted or braced expressions and without parameters."""
    line = re.sub(r"\s*=\s*", "=", re.sub(r"'[^']*'|\{[^}]*\}", "", line))
    return [word for word in line.split() if "=" not in word]


def element_nodes(line):
    """Nodes of one element line, lower case."""
    words = bare_words(line)
    kind = words[0][0].lower()
    if kind == "x":
        return [word.lower() for word in words[1:-1]]
    counts = {"m": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4,
              "f": 2, "h": 2}
    if kind not in counts or len(words) < counts[kind] + 1:
        raise DetIcError(f"cannot read the nodes of element line: {line}")
    return [word.lower() for word in words[1:1 + counts[kind]]]


def subckt_lines(text, name):
    """Ports of one subcircuit and the logical lines of its body."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [word.lower() for word in bare_words(line)[2:]]
            inside = True
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside:
            body.append(line)
    if ports is None:
        raise DetIcError(f"no .subckt {name}")
    return ports, body


def subckt_nodes(text, name):
    """Ports and inner nodes of one subcircuit."""
    ports, body = subckt_lines(text, name)
    nodes = set()
    for line in body:
        if not line.startswith("."):
            nodes.update(element_nodes(line))
    return ports, sorted(nodes - set(ports) - {"0"})


def instance_nets(text, top, cell):
    """Instance name of the cell in the top subcircuit, its nets by port, and the top's ports."""
    top_ports, body = subckt_lines(text, top)
    found = []
    for line in body:
        if line[0].lower() == "x":
            names = bare_words(line)
            if names[-1].lower() == cell:
                found.append((names[0].lower(), [net.lower() for net in names[1:-1]]))
    if len(found) != 1:
        raise DetIcError(f"{top} holds {len(found)} instances of {cell}, expected exactly one")
    return found[0][0], found[0][1], top_ports


def port_roles(ports, nets, top_ports):
    """Net of each port in the op deck, and the bench node that an .ic sets, or None."""
    if len(ports) != len(nets):
        raise DetIcError(f"{CELL} has {len(ports)} ports and its instance {len(nets)} nets")
    roles = {}
    for port, net in zip(ports, nets):
        if net in ("gnd", "0"):
            roles[port] = ("0", None)
        elif net == "vdd":
            roles[port] = ("vdd", None)
        elif net == "vout":
            roles[port] = ("vout", None)
        elif net in top_ports:
            raise DetIcError(f"cannot map port {port} of {CELL}: it is on pin {net} of the top level")
        else:
            roles[port] = (f"net_{port}", net)
    for needed in ("vdd", "vout"):
        if needed not in [role[0] for role in roles.values()]:
            raise DetIcError(f"no port of {CELL} is on {needed}")
    return roles


#------------------------------------------------------------
# Operating points
#------------------------------------------------------------
def op_deck(corner, vdd, netlist, instance, roles):
    pins = " ".join(roles[port][0] for port in roles)
    lines = [f"* {CELL} operating points at {corner['name']}, {vdd} V",
             header(corner["process"], corner["temp"], vdd, corner["res"], corner["cap"]).rstrip(),
             f".include {netlist}",
             "vsup   vdd   0  {vdd}",
             "vvout  vout  0  0",
             f"{instance}   {pins}  {CELL}",
             ".control"]
    for start in STARTS:
        lines += [f"alter vvout dc = {start['vout'](vdd):.6g}",
                  "op",
                  f"echo \"start {start['name']}\"",
                  "print all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_op(text):
    """Node voltages of each start, {start: {name: volts}}, from print all listings."""
    found, current = {}, None
    for line in text.splitlines():
        if OP_FAILED.search(line):
            raise DetIcError(f"the operating point failed: {line.strip()}")
        if line.startswith("start "):
            current = line.split()[1]
            found[current] = {}
        elif current and (match := VALUE.match(line)):
            try:
                found[current][match[1].lower()] = float(match[2])
            except ValueError:
                raise DetIcError(f"cannot read op line: {line.strip()}") from None
    return found


def node_values(listing, instance, nodes, roles, prefix):
    """Bench node and voltage of every detector node in one op listing."""
    values = {}
    for node in nodes:
        if f"{instance}.{node}" not in listing:
            raise DetIcError(f"node {node} of {CELL} is missing from the operating point")
    # The MOSFETs' inner body nodes (NAME#body) are left out, because .ic
    # cannot name them. They start at their terminals' levels.
    for name, volts in listing.items():
        if name.startswith(f"{instance}."):
            values[f"{prefix}.{name}"] = volts
    for port, (net, bench) in roles.items():
        if bench is None:
            continue
        if net not in listing:
            raise DetIcError(f"port {port} of {CELL} ({net}) is missing from the operating point")
        values[f"{prefix}.{bench}"] = listing[net]
    return values


def check_det(listing, roles, start, vdd):
    for port in ("det", "deep"):
        if port not in start:
            continue
        net = next((net for name, (net, bench) in roles.items() if name == port), None)
        if net is None or net not in listing:
            raise DetIcError(f"no {port.upper()} level in the operating point of start {start['name']}")
        level = 1 if listing[net] > vdd / 2 else 0
        if level != start[port]:
            raise DetIcError(f"{port.upper()} is {level} at start {start['name']} and {vdd} V, where "
                             f"the deck expects {start[port]}")


#------------------------------------------------------------
# Output files
#------------------------------------------------------------
def render(start, cases, keys):
    """One .ic file: cases is a list of (corner name, vdd, {bench node: volts})."""
    return render_group(start["name"], [start], {start["name"]: cases}, keys)


def render_group(file, starts, cases, keys):
    """One .ic file for one or more starts: cases maps each start's name to its cases."""
    name = f"{CELL}_{file}.ic"
    first = cases[starts[0]["name"]]
    corners = list(dict.fromkeys(corner for corner, _, _ in first))
    supplies = sorted({vdd for _, vdd, _ in first})
    nodes = sorted(first[0][2])
    numbered = {}
    for index, start in enumerate(starts):
        if len(cases[start["name"]]) != len(corners) * len(supplies):
            raise DetIcError(f"{name} needs every supply at every corner")
        for corner, vdd, values in cases[start["name"]]:
            if corner not in corners or vdd not in supplies:
                raise DetIcError(f"{name}: start {start['name']} has a case at {corner}, {vdd} V "
                                 f"that the other starts lack")
            if sorted(values) != nodes:
                missing = sorted(set(nodes) ^ set(values))
                raise DetIcError(f"nodes {', '.join(missing)} are not set at {corner}, {vdd} V")
            number = (corners.index(corner) * len(supplies) + supplies.index(vdd)) * len(starts) + index + 1
            numbered[number] = values

    corner_choices = " : ".join(
        f"abs({PROCESS_KEY} - {keys[corner][0]:.6g}) < 1e-12 && abs({RES_KEY} - {keys[corner][1]:.6g}) "
        f"< 1e-6 ? {number}" for number, corner in enumerate(corners, 1))
    supply_choices = " : ".join(f"abs(vdd - {vdd:.6g}) < 1e-6 ? {number}"
                                for number, vdd in enumerate(supplies, 1))
    start_choices = " : ".join(f"abs(vstart - ({start['spice']})) < 1e-6 ? {number}"
                               for number, start in enumerate(starts, 1))
    corner_list = (", corners " + ", ".join(f"{number} {corner}" for number, corner in enumerate(corners, 1))
                   + ", supplies " + ", ".join(f"{number} {vdd:g} V" for number, vdd in enumerate(supplies, 1)))
    if len(starts) == 1:
        start = starts[0]
        title = [f"* {name}   {CELL} at its operating point, {start['name']} start",
                 f"* VOUT = {start['spice']}, DET {start['det']}" + corner_list]
        case = f"({CASE}_corner - 1) * {len(supplies)} + {CASE}_supply"
    else:
        title = [f"* {name}   {CELL} at its operating point, {file} starts",
                 "* starts " + ", ".join(f"{number} {start['name']} (VOUT = {start['spice']}, DET "
                                         f"{start['det']})" for number, start in enumerate(starts, 1))
                 + corner_list]
        case = f"(({CASE}_corner - 1) * {len(supplies)} + {CASE}_supply - 1) * {len(starts)} + {CASE}_start"
    lines = title + [
             f".param {CASE}_corner = {{{corner_choices} : 0}}",
             f".param {CASE}_supply = {{{supply_choices} : 0}}",
             f".param {CASE}_start = {{{start_choices} : 0}}",
             f".param {CASE} = {{{CASE}_corner * {CASE}_supply * {CASE}_start > 0 ? {case} : 0}}",
             f".csparam {CASE} = {{{CASE}}}",
             ".control",
             f"if {CASE} = 0",
             f"  echo \"error: {name} has no operating point for this corner, supply and vstart\"",
             "  quit 1",
             "end",
             ".endc"]
    for node in nodes:
        choices = " : ".join(f"{CASE} == {number} ? {numbered[number][node]:.6g}"
                             for number in sorted(numbered))
        lines.append(f".ic v({node})={{{choices} : 0}}")
    return name, "\n".join(lines) + "\n"


#------------------------------------------------------------
# Runs
#------------------------------------------------------------
def run_op(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    try:
        done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DetIcError(f"ngspice in {folder}: {error}") from None
    log = done.stdout + done.stderr
    (folder / "op.log").write_text(log)
    if done.returncode:
        raise DetIcError(f"ngspice exit status {done.returncode} in {folder} (see op.log)")
    return log


def generate(config, netlist, top_netlist, out, prefix):
    corners, supplies = corners_and_supplies(read_config(config))
    keys = corner_keys(corners)
    ports, nodes = subckt_nodes(Path(netlist).read_text(), CELL)
    instance, nets, top_ports = instance_nets(Path(top_netlist).read_text(), "wilvane", CELL)
    roles = port_roles(ports, nets, top_ports)

    cases = {start["name"]: [] for start in STARTS}
    for corner in corners:
        for vdd in supplies:
            folder = Path(out) / "op" / f"{corner['name']}_{vdd:g}"
            listings = parse_op(run_op(op_deck(corner, vdd, Path(netlist).resolve(), instance, roles), folder))
            for start in STARTS:
                if start["name"] not in listings:
                    raise DetIcError(f"no operating point of start {start['name']} in {folder}")
                listing = listings[start["name"]]
                check_det(listing, roles, start, vdd)
                cases[start["name"]].append((corner["name"], vdd, node_values(listing, instance, nodes, roles, prefix)))

    files = {}
    for start in STARTS:
        files.setdefault(start.get("file", start["name"]), []).append(start)
    for file, starts in files.items():
        name, text = render_group(file, starts, cases, keys)
        (Path(out) / name).write_text(text)
        print(f"wrote {Path(out) / name} ({sum(len(cases[start['name']]) for start in starts)} cases, "
              f"{text.count('.ic ')} nodes)")


def main():
    parser = argparse.ArgumentParser(description=f"{CELL} operating points as initial conditions")
    parser.add_argument("--config", default="signoff/wilvane.toml")
    parser.add_argument("--netlist", default=f"build/xschem/{CELL}.spice")
    parser.add_argument("--top", default="netlist/wilvane.spice")
    parser.add_argument("--out", default="build/det")
    parser.add_argument("--prefix", default="xdut", help="instance of wilvane in the benches")
    arguments = parser.parse_args()
    try:
        generate(arguments.config, arguments.netlist, arguments.top, arguments.out, arguments.prefix)
    except (DetIcError, OSError, ValueError) as error:
        print(f"det_ic: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
