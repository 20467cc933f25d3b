#------------------------------------------------------------
# netlists.py   Block decks and whole-circuit deck of the model
#------------------------------------------------------------
"""Write the ngspice decks from which the model takes its parameters.

The blocks are cut from netlist/wilvane.spice, so that the decks follow
the top level as it is instantiated there. Every deck includes the
corner header and the cells netlist that signoff hands to the command.
"""
import re
from pathlib import Path

from model.measure import MeasureError, spice_number

CELLS = ("wv_core", "wv_ls", "wv_cfly", "wv_cout", "wv_det")
OUT_OF_SLICE = ("wv_seq", "wv_cfly", "wv_cout")

# test currents, in the direction that each switch carries in its phase
SWITCH_TEST = 100e-6
BULK_TEST = 40e-6

STATIC_STOP = 240e-9
RAMP = (40e-9, 120e-9)


#------------------------------------------------------------
# Project files
#------------------------------------------------------------
def _lines(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no file {path}")
    return path.read_text().splitlines()


def _absolute_include(line, folder):
    match = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
    if not match:
        return line
    target = Path(match[1])
    if not target.is_absolute():
        target = (Path(folder) / target).resolve()
    return f".include {target}"


def top_subckt(root):
    """Ports and body lines of the wilvane subcircuit."""
    lines = _lines(Path(root) / "netlist/wilvane.spice")
    start = next((n for n, line in enumerate(lines)
                  if line.lower().startswith(".subckt wilvane ")), None)
    stop = next((n for n, line in enumerate(lines)
                 if line.lower().startswith(".ends")), None)
    if start is None or stop is None or stop < start:
        raise MeasureError("netlist/wilvane.spice holds no wilvane subcircuit")
    return lines[start].split()[2:], lines[start + 1:stop]


def instances(body, subckt):
    """Instance lines of one subcircuit type, as token lists."""
    found = []
    for line in body:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            continue
        names = [token for token in tokens if "=" not in token]
        if names[-1] == subckt:
            found.append(tokens)
    return found


def top_copy(root):
    """netlist/wilvane.spice without the cells' own includes, other paths absolute."""
    folder = Path(root) / "netlist"
    kept = []
    for line in _lines(folder / "wilvane.spice"):
        match = re.match(r"^\.include\s+(\S+)", line.strip(), re.IGNORECASE)
        if match and Path(match[1]).stem in CELLS:
            continue
        kept.append(_absolute_include(line, folder))
    return "\n".join(kept) + "\n"


def load_deck(root, header, cells, top):
    """benches/load.sp, its top-level include replaced by the corner's files."""
    folder = Path(root) / "benches"
    out, replaced = [], False
    for line in _lines(folder / "load.sp"):
        if re.match(r"^\.include\s+\S*wilvane\.spice\s*$", line.strip(), re.IGNORECASE):
            out += [f".include {header}", f".include {cells}", f".include {top}"]
            replaced = True
        else:
            out.append(_absolute_include(line, folder))
    if not replaced:
        raise MeasureError("benches/load.sp does not include wilvane.spice")
    return "\n".join(out) + "\n"


def clock_pulse(lines, deck):
    """Delay, rise, fall, width and period of a deck's vclk pulse."""
    clock = next((line for line in lines if line.lower().startswith("vclk")), None)
    if clock is None:
        raise MeasureError(f"benches/{deck} has no vclk line")
    match = re.search(r"pulse\s*\(([^)]*)\)", clock, re.IGNORECASE)
    if not match:
        raise MeasureError(f"the clock of benches/{deck} is not a pulse")
    fields = match[1].split()
    if len(fields) != 7:
        raise MeasureError(f"the clock pulse of benches/{deck} needs seven fields")
    return tuple(spice_number(field) for field in fields[2:])


def burst_conditions(root):
    """Start ratio, period taken and clock of benches/burst.sp.

    The model takes CLK's edges at the middle of each transition, and its
    falling edges half a period after its rising ones. Periods are counted
    from 1, from the first pump_en rise.
    """
    lines = _lines(Path(root) / "benches/burst.sp")
    delay, rise, fall, width, period = clock_pulse(lines, "burst.sp")
    if abs(rise + width + fall / 2 - rise / 2 - period / 2) > 0.01 * period:
        raise MeasureError("the clock of benches/burst.sp is not high for half its period")
    values = {}
    for line in lines:
        match = re.match(r"^\.param\s+(kstart|nperiod)\s*=\s*(\S+)\s*$", line.strip(),
                         re.IGNORECASE)
        if match:
            values[match[1].lower()] = spice_number(match[2])
    for name in ("kstart", "nperiod"):
        if name not in values:
            raise MeasureError(f"benches/burst.sp has no .param {name}")
    count = values["nperiod"]
    if count != int(count) or count < 1:
        raise MeasureError(f"benches/burst.sp takes period {count:g}, not a whole number from 1")
    return {"kstart": values["kstart"], "nperiod": int(count), "first_rise": delay + rise / 2,
            "period": period}


def load_conditions(root):
    """Clock and well load of benches/load.sp: period, edges and diode area."""
    folder = Path(root) / "benches"
    lines = _lines(folder / "load.sp")
    delay, rise, fall, width, period = clock_pulse(lines, "load.sp")
    load = next((line for line in lines if line.lower().startswith("xload")), None)
    if load is None:
        raise MeasureError("benches/load.sp has no xload line")
    area = re.search(r"\barea=(\S+)", load)
    if not area:
        raise MeasureError("the well load of benches/load.sp has no area")
    current = re.search(r"\biload=(\S+)", load)
    if not current:
        default = next((line for line in _lines(folder / "load.inc")
                        if line.lower().startswith(".subckt wv_load")), "")
        current = re.search(r"\biload=(\S+)", default)
    if not current:
        raise MeasureError("neither benches/load.sp nor benches/load.inc sets iload")
    return {"delay": delay, "rise": rise, "fall": fall, "width": width, "period": period,
            "load_area": spice_number(area[1]), "iload": spice_number(current[1])}


#------------------------------------------------------------
# Common parts
#------------------------------------------------------------
def preamble(title, root, header, cells):
    root = Path(root).resolve()
    return "\n".join([
        f"* {title}",
        f".include {header}",
        f".include {cells}",
        f".include {root}/netlist/wireloads.spice",
        f".include {root}/netlist/pwells.spice",
        f".include {root}/benches/load.inc",
        "",
    ])


def slice_subckt(root):
    """The top level without the sequencer and the MIM arrays.

    Its ports are the nets that the sequencer and the arrays would reach.
    """
    ports, body = top_subckt(root)
    kept = [line for line in body
            if line.split() and not line.startswith("*") and line.split()[-1] not in OUT_OF_SLICE]
    text = "\n".join(kept)
    for net in ("pump_en", "hold", "weak", "strong", "vneg", "cfp", "cfm"):
        if not re.search(rf"\b{net}\b", text):
            raise MeasureError(f"net {net} is not in the wilvane subcircuit")
    for port in ("VDD", "GND", "CLK", "VOUT"):
        if port not in ports:
            raise MeasureError(f"port {port} is not on the wilvane subcircuit")
    return "\n".join([
        "* wilvane without its sequencer and MIM arrays",
        ".subckt model_slice VDD GND CLK pump_en hold weak strong VOUT vneg cfp cfm",
        text,
        ".ends model_slice",
        "",
    ])


#------------------------------------------------------------
# Copies
#------------------------------------------------------------
# Sources are stepped through the grid with alter, since a reset would
# parse the kit's devices again, which costs more than the analysis.
def supply(name, vdd, vneg, alters):
    alters += [f"alter vsup_{name} dc = {{vdd:.4g}}", f"alter vneg_{name} dc = {{vneg:.4g}}"]
    return "\n".join([
        f"vsup_{name} vs_{name} 0 {vdd:.4g}",
        f"rsup_{name} vs_{name} vd_{name} 1",
        f"cdec_{name} vd_{name} 0 10n",
        f"vneg_{name} vn_{name} 0 {vneg:.4g}",
    ])


def run_levels(name):
    """The sequencer's RUN levels through 1 kohm: hold low, weak and strong high."""
    return "\n".join([
        f"ren_{name} vd_{name} en_{name} 1k",
        f"rhd_{name} 0 hd_{name} 1k",
        f"rwk_{name} vd_{name} wk_{name} 1k",
        f"rst_{name} vd_{name} st_{name} 1k",
    ])


def slice_instance(name):
    return (f"x_{name} vd_{name} 0 ck_{name} en_{name} hd_{name} wk_{name} st_{name} "
            f"vo_{name} vn_{name} cfp_{name} cfm_{name} model_slice")


def held_clock(name, phase, vdd, alters):
    if phase == "b":
        alters.append(f"alter vclk_{name} dc = {{vdd:.4g}}")
    return "\n".join([f"vclk_{name} cks_{name} 0 {0 if phase == 'a' else vdd:.4g}",
                      f"rclk_{name} cks_{name} ck_{name} 1k"])


def well_load(name, area):
    return f"xload_{name} vo_{name} vd_{name} 0 wv_load area={area:g} iload=0"


def gate_vectors(name, instance="x_{name}.xcore"):
    path = instance.format(name=name)
    return [f"v({path}.{gate})" for gate in ("g1n", "g2", "g3", "g4")]


def grid_control(analysis, grid, alters, table, vectors):
    """One run of the analysis at each (supply, VNEG) point, one table each."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(vectors)]
    for index, (vdd, vneg) in enumerate(grid):
        lines += [alter.format(vdd=vdd, vneg=vneg) for alter in alters]
        lines += [analysis, f"wrdata {table.format(index=index)} " + " ".join(vectors),
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


#------------------------------------------------------------
# Static deck
#------------------------------------------------------------
def static_deck(root, header, cells, grid, table):
    """Switch resistances, leakage into VNEG and the CFM parasitic.

    Each copy is settled by an operating point and a short transient with
    CLK held, so that one phase conducts and the non-overlap latches hold.
    The CFM copy holds S3 and S4 off and ramps CFM from 0 V to VNEG.
    """
    conditions = load_conditions(root)
    _, body = top_subckt(root)
    cfm_wire = next((tokens for tokens in instances(body, "wv_wire") if "cfm" in tokens[1:3]), None)
    if cfm_wire is None:
        raise MeasureError("no wire on cfm in the wilvane subcircuit")
    wire_params = " ".join(token for token in cfm_wire if "=" in token)
    vdd, vneg = grid[0]
    alters = []
    parts = [preamble("Model parameters: switches, leakage, CFM parasitic", root, header, cells),
             ".option klu", slice_subckt(root)]
    vectors = []

    # switches, with test currents in each phase's direction
    for phase in ("a", "b"):
        name = f"s{phase}"
        tests = ([f"is1_{name} cfp_{name} 0 {SWITCH_TEST:g}",
                  f"is3_{name} vd_{name} cfm_{name} {SWITCH_TEST:g}"] if phase == "a" else
                 [f"is2_{name} vd_{name} cfp_{name} {SWITCH_TEST:g}",
                  f"is4_{name} cfm_{name} 0 {SWITCH_TEST:g}"])
        parts += [f"* switches, phase {phase.upper()}", supply(name, vdd, vneg, alters),
                  held_clock(name, phase, vdd, alters), run_levels(name), slice_instance(name),
                  *tests, f"isb_{name} 0 vo_{name} {BULK_TEST:g}", ""]
        vectors += [f"v(vd_{name})", f"v(cfp_{name})", f"v(cfm_{name})", f"v(vo_{name})",
                    f"v(vn_{name})"] + gate_vectors(name)

    # leakage, with the well load and no test current
    for phase in ("a", "b"):
        name = f"l{phase}"
        parts += [f"* leakage, phase {phase.upper()}", supply(name, vdd, vneg, alters),
                  held_clock(name, phase, vdd, alters), run_levels(name), slice_instance(name),
                  well_load(name, conditions["load_area"]), ""]
        vectors += [f"i(vneg_{name})", f"i(vsup_{name})"]

    # CFM parasitic
    name = "c"
    ramp = f"0 0 {RAMP[0]:g} 0 {RAMP[1]:g}"
    alters.append(f"alter @vcfm_{name}[pwl] = [ {ramp} {{vneg:.4g}} ]")
    parts += ["* CFM parasitic, S3 and S4 held off by their driver's inputs",
              supply(name, vdd, vneg, alters),
              f"rck_{name} 0 ck_{name} 1k",
              f"ren_{name} vd_{name} en_{name} 1k",
              f"rina_{name} vn_{name} ina_{name} 1k",
              f"rinb_{name} vn_{name} inb_{name} 1k",
              f"rhd_{name} vn_{name} hd_{name} 1k",
              f"rwk_{name} vd_{name} wk_{name} 1k",
              f"rst_{name} vd_{name} st_{name} 1k",
              f"xcore_{name} ck_{name} en_{name} pa_{name} pb_{name} ina_{name} inb_{name} "
              f"hd_{name} wk_{name} st_{name} cfpc_{name} cfmc_{name} vn_{name} vo_{name} "
              f"vd_{name} 0 wv_core",
              f"xwfm_{name} cfmc_{name} cfm_{name} 0 wv_wire {wire_params}",
              f"vcfm_{name} cfm_{name} 0 pwl({ramp} {vneg:.4g})", ""]
    vectors += [f"i(vcfm_{name})", f"v(vn_{name})"] + gate_vectors(name, "xcore_{name}")

    parts.append(grid_control(f"tran 1n {STATIC_STOP:g}", grid, alters, table, vectors))
    return "\n".join(parts), conditions


#------------------------------------------------------------
# Clocked deck
#------------------------------------------------------------
def clocked_deck(root, header, cells, grid, table):
    """Drivers and shifters switching at the bench clock into a held VNEG.

    The MIM arrays are left out, so the supply current is the drivers' and
    shifters' own and the VNEG current is all that the pump must return.
    The clock starts at once, and the second period is measured.
    """
    c = load_conditions(root)
    stop = 2 * c["period"]
    timing = f"0 {c['rise']:g} {c['fall']:g} {c['width']:g} {c['period']:g}"
    vdd, vneg = grid[0]
    name = "k"
    alters = [f"alter @vclk_{name}[pulse] = [ 0 {{vdd:.4g}} {timing} ]"]
    parts = [preamble("Model parameters: drivers and shifters switching", root, header, cells),
             ".option klu", slice_subckt(root),
             "* drivers and shifters at the bench clock", supply(name, vdd, vneg, alters),
             f"vclk_{name} cks_{name} 0 pulse(0 {vdd:.4g} {timing})",
             f"rclk_{name} cks_{name} ck_{name} 1k",
             run_levels(name), slice_instance(name), well_load(name, c["load_area"]), ""]
    vectors = [f"i(vneg_{name})", f"i(vsup_{name})"] + gate_vectors(name)
    parts.append(grid_control(f"tran 0.5n {stop:g}", grid, alters, table, vectors))
    return "\n".join(parts), c


#------------------------------------------------------------
# Capacitance deck
#------------------------------------------------------------
def capacitance_deck(root, header, cells, vdd, biases, table, frequency):
    """MIM arrays and the wells' junctions, by .ac at the bench clock.

    The flying array sits at VDD, and each set of wells at one reverse bias.
    """
    conditions = load_conditions(root)
    _, body = top_subckt(root)
    wells = instances(body, "wv_pwell")
    if not wells:
        raise MeasureError("no p-well in the wilvane subcircuit")
    parts = [preamble("Model parameters: capacitances", root, header, cells),
             f"vfp cfp 0 dc {vdd:.4g} ac 1",
             "vfm cfm 0 dc 0",
             "xcfly cfp cfm 0 wv_cfly",
             f"vout vneg 0 dc {-vdd:.4g} ac 1",
             "xcout vneg 0 wv_cout", ""]
    lets = [f"let c_fly = real(abs(imag(i(vfm)))) / (2 * pi * {frequency:g})",
            f"let c_fly_all = real(abs(imag(i(vfp)))) / (2 * pi * {frequency:g})",
            f"let c_out = real(abs(imag(i(vout)))) / (2 * pi * {frequency:g})"]
    for k, bias in enumerate(biases):
        parts.append(f"* wells at {bias:g} V reverse")
        parts.append(f"vw{k} w{k} 0 dc {-bias:.4g} ac 1")
        for tokens in wells:
            params = " ".join(token for token in tokens if "=" in token)
            parts.append(f"{tokens[0]}_{k} w{k} 0 wv_pwell {params}")
        parts.append(f"xload_{k} w{k} 0 0 wv_load area={conditions['load_area']:g} iload=0")
        lets.append(f"let c_well{k} = real(abs(imag(i(vw{k})))) / (2 * pi * {frequency:g})")
    names = [let.split()[1] for let in lets]
    parts += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"ac lin 1 {frequency:g} {frequency:g}", *lets,
              f"wrdata {table} " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(parts), conditions


#------------------------------------------------------------
# Subcircuit ports
#------------------------------------------------------------
def subckt_ports(path, name):
    """Ports of one .subckt in a netlist file, continuation lines joined."""
    lines = _lines(path)
    for number, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) < 2 or tokens[0].lower() != ".subckt" or tokens[1] != name:
            continue
        ports = tokens[2:]
        for follow in lines[number + 1:]:
            if not follow.startswith("+"):
                break
            ports += follow[1:].split()
        return [port for port in ports if "=" not in port]
    raise MeasureError(f"no .subckt {name} in {path}")


def pin_nets(tokens, ports, subckt):
    """Net on each port of one instance line, by position."""
    nets = [token for token in tokens[1:-1] if "=" not in token]
    if len(nets) != len(ports):
        raise MeasureError(f"instance {tokens[0]} has {len(nets)} nets and {subckt} "
                           f"has {len(ports)} ports ({' '.join(ports)})")
    return dict(zip(ports, nets))


#------------------------------------------------------------
# Bench decks on the corner's cells
#------------------------------------------------------------
def bench_copy(root, bench, header, cells, top=None, params=None):
    """A deck of benches/, its cell includes replaced by the corner's files.

    An include of wilvane.spice becomes the header, the cells and the top
    copy. Includes of a listed cell become the header and the cells. Every
    name in params must have its own .param line, which is replaced.
    """
    folder = Path(root) / "benches"
    params = dict(params or {})
    out, replaced = [], False
    for line in _lines(folder / bench):
        match = re.match(r"^\.include\s+(\S+)\s*$", line.strip(), re.IGNORECASE)
        stem = Path(match[1]).stem if match else None
        param = re.match(r"^\.param\s+(\w+)\s*=", line.strip(), re.IGNORECASE)
        if stem == "wilvane" and top is not None:
            out += [f".include {header}", f".include {cells}", f".include {top}"]
            replaced = True
        elif stem in CELLS:
            if not replaced:
                out += [f".include {header}", f".include {cells}"]
            replaced = True
        elif param and param[1] in params:
            out.append(f".param {param[1]} = {params.pop(param[1])}")
        else:
            out.append(_absolute_include(line, folder))
    if not replaced:
        raise MeasureError(f"benches/{bench} includes none of the cells")
    if params:
        raise MeasureError(f"benches/{bench} has no .param " + ", ".join(params))
    return "\n".join(out) + "\n"


#------------------------------------------------------------
# Parked deck
#------------------------------------------------------------
DET_INPUTS = ("VOUT", "VDD", "GND")
TOP_NETS = {"VDD": "vdd", "GND": "0", "CLK": "clk", "RST_N": "rst_n", "BURST": "burst",
            "READY": "ready", "VOUT": "vout"}
PARK_SETTLE = 3e-6
PARK_PERIODS = 4


def parked_subckt(root, cells):
    """The top level without its detector, whose outputs become ports.

    The detector's ports are read from the cells netlist, and every port
    other than its input and supplies is taken as an output.
    """
    ports, body = top_subckt(root)
    det_ports = subckt_ports(cells, "wv_det")
    missing = [port for port in DET_INPUTS if port not in det_ports]
    if missing:
        raise MeasureError("wv_det has no port " + ", ".join(missing))
    found = instances(body, "wv_det")
    if len(found) != 1:
        raise MeasureError(f"the wilvane subcircuit holds {len(found)} wv_det instances, not one")
    nets = pin_nets(found[0], det_ports, "wv_det")
    outputs = [nets[port] for port in det_ports if port not in DET_INPUTS]
    if not outputs:
        raise MeasureError("wv_det has no output port")
    kept = [line for line in body if line.split()[:1] != found[0][:1]]
    text = "\n".join([
        "* wilvane without its detector, whose outputs are ports",
        f".subckt model_parked {' '.join(ports + outputs)}",
        *kept,
        ".ends model_parked",
        "",
    ])
    return text, ports, outputs


def parked_deck(root, header, cells, vpark):
    """Sequencer, drivers and core parked in RUN with CLK running.

    BURST is high and every detector output is held low, so pump_en stays
    low. VOUT is held at vpark through vhold, whose current is the leakage
    into VOUT and VNEG, and the load's well diode is sensed on its own.
    """
    root = Path(root).resolve()
    conditions = load_conditions(root)
    subckt, ports, outputs = parked_subckt(root, cells)
    unknown = [port for port in ports if port not in TOP_NETS]
    if unknown:
        raise MeasureError("ports of wilvane unknown to the parked deck: " + ", ".join(unknown))
    state = root / "build/seq/wv_seq_burst.ic"
    if not state.is_file():
        raise MeasureError(f"no file {state}")
    includes = [_absolute_include(line, root / "netlist") for line in _lines(root / "netlist/wilvane.spice")
                if re.match(r"^\.include\s", line.strip(), re.IGNORECASE)
                and Path(line.split()[1]).stem not in CELLS]
    timing = (f"{conditions['delay']:g} {conditions['rise']:g} {conditions['fall']:g} "
              f"{conditions['width']:g} {conditions['period']:g}")
    start = PARK_SETTLE
    stop = start + PARK_PERIODS * conditions["period"]
    middle = start + PARK_PERIODS // 2 * conditions["period"]
    held = [f"rdo{index} {net}_h 0 1k" for index, net in enumerate(outputs)]
    instance = " ".join([TOP_NETS[port] for port in ports] + [f"{net}_h" for net in outputs])
    vneg = f"{vpark:.6g}"
    deck = [
        "* Model parameters: logic and drivers parked, CLK running",
        f".include {header}",
        f".include {cells}",
        *includes,
        f".include {root}/benches/load.inc",
        f".include {state}",
        "",
        subckt,
        "vsup   vsrc  0     {vdd}",
        "rsup   vsrc  vdd   1",
        "cdec   vdd   0     10n",
        f"vclk   clk_s 0     pulse(0 {{vdd}} {timing})",
        "rclk   clk_s clk   1k",
        "vrst   rst_s 0     {vdd}",
        "rrst   rst_s rst_n 1k",
        "vbst   bst_s 0     {vdd}",
        "rbst   bst_s burst 1k",
        *held,
        f"xdut   {instance}  model_parked",
        f"vhold  vout  0     {vneg}",
        "vwell  vout  vwl   0",
        f"xload  vwl   vdd   0  wv_load area={conditions['load_area']:g} iload=0",
        "",
        "* Cfly held at VDD and VNEG at VOUT, as in a park",
        f".ic v(xdut.vneg)={vneg} v(xdut.vneg_c)={vneg}",
        ".ic v(xdut.cfp)={vdd} v(xdut.cfp_c)={vdd} v(xdut.cfm)=0 v(xdut.cfm_c)=0",
        "",
        "* Tight tolerances, as in the whole-circuit benches: with the defaults",
        "* the kit flip-flops can latch the wrong level on a clock edge.",
        ".option reltol=3e-4 chgtol=1e-16",
        "",
        ".control",
        "set num_threads=1",
        "save i(vsup) i(vhold) i(vwell) v(xdut.pump_en) v(vsrc)",
        f"tran 2n {stop:g} 0 10n",
        f"meas tran isup avg i(vsup) from={start:g} to={stop:g}",
        f"meas tran isup1 avg i(vsup) from={start:g} to={middle:g}",
        f"meas tran isup2 avg i(vsup) from={middle:g} to={stop:g}",
        f"meas tran ihold avg i(vhold) from={start:g} to={stop:g}",
        f"meas tran iwell avg i(vwell) from={start:g} to={stop:g}",
        "meas tran en_max max v(xdut.pump_en)",
        "meas tran supply avg v(vsrc)",
        "let parked_na = -isup * 1e9",
        "let parked_first_na = -isup1 * 1e9",
        "let parked_last_na = -isup2 * 1e9",
        "let leak_na = ihold * 1e9",
        "let well_na = -iwell * 1e9",
        "let pump_en_max = en_max / supply",
        'echo "parked_na = $&parked_na"',
        'echo "parked_first_na = $&parked_first_na"',
        'echo "parked_last_na = $&parked_last_na"',
        'echo "leak_na = $&leak_na"',
        'echo "well_na = $&well_na"',
        'echo "pump_en_max = $&pump_en_max"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(deck)


#------------------------------------------------------------
# Detector delay deck
#------------------------------------------------------------
# VOUT steps past each threshold, overdrives in volts of VOUT
DELAY_OVERDRIVES = (1e-3, 2e-3, 4e-3, 8e-3, 16e-3, 32e-3)
DELAY_MARGIN = 10e-3
DELAY_RESET = 60e-3
DELAY_MOVE = 1e-6
DELAY_RESET_HOLD = 3e-6
DELAY_SETTLE = 6e-6
DELAY_EDGE = 50e-9
DELAY_HOLD = 10e-6

# slow ramp through the restart threshold, as in a park
RAMP_LEAD = 3e-6
RAMP_AFTER = 6e-6
RAMP_HOLD = 1e-6

# windows of the supply current's static levels
QUIET = 1e-6


def delay_steps(stop, start, overdrives=DELAY_OVERDRIVES, slope=None):
    """PWL points of VOUT and one record a step, thresholds as levels of VOUT.

    Each step is set up from the far side of the other threshold, so that
    DET starts in the state that the step ends, and then waits at the
    margin before the threshold that it crosses. With a slope, in V/s, a
    ramp through the restart threshold follows the steps. Each record
    holds the windows in which the supply current is static before and
    after DET's edge, and the time from which the edge's charge is taken.
    """
    points = [(0.0, start + DELAY_RESET)]
    steps = []
    time = 0.0

    def reset(level, before):
        nonlocal time
        time += DELAY_MOVE
        points.append((time, level))
        time += DELAY_RESET_HOLD
        points.append((time, level))
        time += DELAY_MOVE
        points.append((time, before))
        time += DELAY_SETTLE
        points.append((time, before))

    for edge, threshold, level, sense in (("fall", stop, start + DELAY_RESET, -1),
                                          ("rise", start, stop - DELAY_RESET, 1)):
        for overdrive in overdrives:
            reset(level, threshold - sense * DELAY_MARGIN)
            end = time + DELAY_EDGE + DELAY_HOLD
            steps.append({"edge": edge, "threshold": threshold, "overdrive": overdrive,
                          "from": time, "to": end, "before": (time - QUIET, time),
                          "charge_from": time + DELAY_EDGE, "after": (end - QUIET, end)})
            time += DELAY_EDGE
            points.append((time, threshold + sense * overdrive))
            time += DELAY_HOLD
            points.append((time, threshold + sense * overdrive))

    # the ramp's own current through the detector's capacitors is in both windows
    if slope is not None:
        if not slope > 0:
            raise MeasureError(f"a ramp of VOUT needs a positive slope, not {slope:g} V/s")
        reset(stop - DELAY_RESET, start - slope * RAMP_LEAD)
        crossing = time + RAMP_LEAD
        end = crossing + RAMP_AFTER
        steps.append({"edge": "rise", "threshold": start, "slope": slope,
                      "from": time, "to": end,
                      "before": (crossing - 2 * QUIET, crossing - QUIET),
                      "charge_from": crossing - QUIET, "after": (end - QUIET, end)})
        time = end
        points.append((time, start + slope * RAMP_AFTER))
        time += RAMP_HOLD
        points.append((time, start + slope * RAMP_AFTER))
    return points, steps


def detector_circuit(root):
    """The detector and its output loads, as benches/det.sp holds them."""
    lines = _lines(Path(root) / "benches/det.sp")
    first = next((n for n, line in enumerate(lines) if line.lower().startswith("xdut")), None)
    last = next((n for n, line in enumerate(lines) if line.lower().startswith(".control")), None)
    if first is None or last is None or last < first:
        raise MeasureError("benches/det.sp has no xdut line ahead of its control block")
    return lines[first:last]


def delay_deck(root, header, cells, stop, start, table, slope=None):
    """wv_det alone, VOUT stepped in 50 ns to each overdrive past each threshold.

    With a slope, VOUT then ramps through the restart threshold at it.
    """
    points, steps = delay_steps(stop, start, slope=slope)
    pwl = "\n".join(f"+ {time:.6g} {level:.6g}" for time, level in points)
    deck = [
        "* Model parameters: detector delay and supply charge against overdrive",
        f".include {header}",
        f".include {cells}",
        f".include {Path(root).resolve()}/netlist/wireloads.spice",
        "",
        "vsup   vsrc   0      {vdd}",
        "rsup   vsrc   vdd    1",
        "cdec   vdd    0      10n",
        "vstep  vout   0      pwl(",
        pwl,
        "+ )",
        "",
        *detector_circuit(root),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(vout) v(det) v(vdd) i(vsup)",
        f"tran 5n {points[-1][0]:.6g} 0 20n",
        f"wrdata {table} v(vout) v(det) v(vdd) i(vsup)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(deck), steps
