#------------------------------------------------------------
# kit_cards.py   Model cards of one kit corner
#------------------------------------------------------------
import os
import re
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def passive(corner):
    """File name part of a resistor or capacitor corner, nom when unset."""
    return corner or "nom"


def header(process, temp, vdd, res, cap):
    """Model cards of one crossing, as the kit's .lib sections load them."""
    res, cap = passive(res), passive(cap)
    rescap = {"nom": "typical"}.get(res, res), {"nom": "typical"}.get(cap, cap)
    if (res == "nom") != (cap == "nom"):
        raise ValueError(f"the kit has no passive corner res {res} with cap {cap}")
    pieces = [f"continuous/parameters_fet_{process}.spice",
              f"continuous/parameters_res_{res}.spice",
              f"continuous/parameters_cap_{cap}.spice"]
    pieces += [f"continuous/models_{part}.spice"
               for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    pieces += [f"corners/{process}.spice",
               f"corners/{process}/specialized_cells.spice",
               f"rescap/res_{rescap[0]}__cap_{rescap[1]}.spice",
               f"rescap/res_{rescap[0]}__cap_{rescap[1]}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for piece in pieces:
        path = KIT / piece
        if not path.is_file():
            raise FileNotFoundError(f"kit file {path} is missing")
        lines.append(f".include {path}")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def corner_parameter(piece, name):
    """Value of a kit corner parameter with corner_factor = 1 and no Monte Carlo term."""
    path = KIT / "continuous" / piece
    if not path.is_file():
        raise FileNotFoundError(f"kit file {path} is missing")
    pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\{{\s*([^}}+]+?)\s*\+\s*corner_factor"
                         rf"\s*\*\s*([^}}\s]+)\s*\}}", re.IGNORECASE)
    for line in path.read_text().splitlines():
        if match := pattern.match(line):
            return float(match[1]) + float(match[2])
    raise ValueError(f"kit file {path} sets no {name}")
