import re
from pathlib import Path

from model import ngspice

MIM = "sky130_fd_pr__cap_mim_m3_1"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CellError(ValueError):
    pass


def subcircuits(text):
    """Element lines of every subcircuit, continuation lines joined, by lower-case name."""
    cells, current = {}, None
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    return cells


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnum])?\w*", text.lower())
    if not match:
        raise CellError(f"not a value: {text}")
    scale = 1e6 if match.group(2) == "meg" else SUFFIX.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def mims(cell):
    """(plate node, other node, w, l, copies) of each MIM of a subcircuit."""
    found = []
    for words in cell:
        if words[0][0].lower() != "x" or MIM not in [w.lower() for w in words]:
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        try:
            copies = number(params.get("m", "1")) * number(params.get("mult", "1"))
            found.append((words[1].lower(), words[2].lower(), number(params["w"]), number(params["l"]), copies))
        except KeyError as missing:
            raise CellError(f"MIM without {missing}: {' '.join(words)}") from None
    return found


def capacitors(cell):
    """(node, node, farad) of each plain capacitor of a subcircuit."""
    return [(w[1].lower(), w[2].lower(), number(w[3])) for w in cell if w[0][0].lower() == "c"]


def plate(folder, width, length):
    """One MIM's capacitance at the corner, from a ramp on the kit's model."""
    name = f"mim_{width:g}x{length:g}".replace(".", "p")
    figures, _ = ngspice.run(Path(__file__).parent / "decks" / "mim.sp", Path(folder) / name,
                             {"w": width, "l": length})
    (farad,) = ngspice.need(figures, ["plate_f"], name)
    return farad


def on_nodes(found, nodes):
    return [m for m in found if {m[0], m[1]} & nodes]


def macro_capacitors(netlist, folder):
    """Cp, pump stages, CS with its node parasitics, and CINT, read from the cells under test."""
    cells = subcircuits(Path(netlist).read_text())
    for name in ("truss_pump", "truss_switch"):
        if name not in cells:
            raise CellError(f"{name} is not in {netlist}")
    pump, switch = cells["truss_pump"], cells["truss_switch"]
    sizes = {}

    def value(m):
        key = (m[2], m[3])
        if key not in sizes:
            sizes[key] = plate(folder, *key)
        return sizes[key] * m[4]

    # A plate drawn as several units extracts as several MIMs on one flying node, so stages and Cp
    # are counted by node.
    flying = on_nodes(mims(pump), {"ck2", "ckb2"})
    nodes = {m[1] if m[0] in ("ck2", "ckb2") else m[0] for m in flying}
    if not nodes or len(nodes) % 2:
        raise CellError(f"{len(nodes)} flying nodes on CK2 and CKB2, not two a stage")
    storage = [m for m in mims(pump) if {m[0], m[1]} == {"vcp", "vss"}]
    tank = [m for m in mims(switch) if {m[0], m[1]} == {"vint", "vss"}]
    if not storage or not tank:
        raise CellError("no CS on VCP or no CINT on VINT")
    cp = sum(value(m) for m in flying) / len(nodes)
    return {
        "cp_f": cp,
        "stages": len(nodes) // 2,
        "cs_f": sum(value(m) for m in storage),
        "vcp_wiring_f": sum(c for a, b, c in capacitors(pump) if "vcp" in (a, b)),
        "cint_f": sum(value(m) for m in tank) + sum(c for a, b, c in capacitors(switch) if "vint" in (a, b)),
    }
