# ============================================================================
# design.py   the drawn point read from the netlists
# ============================================================================

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ANALOG_TOP = ROOT / "spice" / "ridspa_analog.spice"
LEAVES = ROOT / "build" / "xschem"
EXTRACTED = ROOT / "build" / "layout" / "ridspa_stack.extracted.spice"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DesignError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise DesignError(f"not a number: '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every .subckt of a netlist: ports, parameters and element lines."""
    cells = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = {"ports": ports, "params": params, "elements": []}
            cells[words[1]] = current
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["elements"].append(element(words))
    return cells


def element(words):
    nodes = [w for w in words[1:] if "=" not in w]
    params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
    name = words[0]
    if name[0].lower() in "xm":
        return {"name": name, "nodes": nodes[:-1], "model": nodes[-1], "params": params}
    value = nodes[2] if len(nodes) > 2 else params.get(name[0].lower())
    return {"name": name, "nodes": nodes[:2], "model": name[0].lower(), "params": params, "value": value}


def read_cell(path, name):
    if not path.exists():
        raise DesignError(f"{path.relative_to(ROOT)} missing, run make netlists")
    cells = subcircuits(path.read_text())
    if name not in cells:
        raise DesignError(f"{path.relative_to(ROOT)} holds no subcircuit {name}")
    return cells[name]


def find(cell, model, nodes, what):
    """The one element of a model across a node pair, in either order."""
    hits = [e for e in cell["elements"] if e["model"] == model and set(e["nodes"][:2]) == set(nodes)]
    if len(hits) != 1:
        raise DesignError(f"expected one {model} for {what} between {nodes[0]} and {nodes[1]}, found {len(hits)}")
    return hits[0]


def device(cell, drain, source, what):
    hits = [e for e in cell["elements"] if e["model"].startswith("sg13_lv_nmos")
            and e["nodes"][0] == drain and e["nodes"][2] == source]
    if len(hits) != 1:
        raise DesignError(f"expected one sg13_lv_nmos for {what} from {drain} to {source}, found {len(hits)}")
    return hits[0]


def geometry(item, *keys):
    return [number(item["params"][key]) * 1e6 for key in keys]


# ----------------------------------------------------------------------------
# The drawn point
# ----------------------------------------------------------------------------

def read_design(top=ANALOG_TOP, leaves=LEAVES, extracted=EXTRACTED):
    """Stack, driver coils and G2 divider as the netlists hold them."""
    if not Path(top).exists():
        raise DesignError(f"{top} missing")
    cells = subcircuits(Path(top).read_text())
    if "ridspa_analog" not in cells:
        raise DesignError(f"{Path(top).name} holds no subcircuit ridspa_analog")
    coils = {key: number(value) for key, value in cells["ridspa_analog"]["params"].items()}
    for key in ("l_in", "l_pre", "l_drv", "l_feed", "l_out"):
        if key not in coils:
            raise DesignError(f"ridspa_analog has no parameter {key}")

    stack = read_cell(Path(leaves) / "ridspa_stack.spice", "ridspa_stack")
    m1 = device(stack, "MID", "VSS", "M1")
    m2 = device(stack, "D", "MID", "M2")
    g1, g2 = m1["nodes"][1], m2["nodes"][1]
    driver = read_cell(Path(leaves) / "ridspa_driver.spice", "ridspa_driver")
    divider = read_cell(Path(leaves) / "ridspa_g2bias.spice", "ridspa_g2bias")

    design = {
        "w1_um": number(m1["params"]["w"]) * 1e6,
        "w2_um": number(m2["params"]["w"]) * 1e6,
        "c2_wl_um": geometry(find(stack, "cap_cmim", (g2, "VSS"), "C2"), "w", "l"),
        "cc_wl_um": geometry(find(stack, "cap_cmim", ("DRV", g1), "Cc"), "w", "l"),
        "c0_wl_um": geometry(find(stack, "cap_cmim", ("D", "OUT"), "C0"), "w", "l"),
        "rg1_wl_um": geometry(find(stack, "rppd", ("VG1", g1), "the G1 feed"), "w", "l"),
        "rg2_wl_um": geometry(find(stack, "rppd", ("VG2", g2), "the G2 feed"), "w", "l"),
        "divider_top_wl_um": geometry(find(divider, "rppd", ("VSW", "VG2"), "the G2 divider"), "w", "l"),
        "divider_bottom_wl_um": geometry(find(divider, "rppd", ("VG2", "VSS"), "the G2 divider"), "w", "l"),
        "w_driver_um": number(device(driver, "DRV", driver_source(driver), "MD")["params"]["w"]) * 1e6,
        "l_in": coils["l_in"], "l_pre": coils["l_pre"], "l_drive": coils["l_drv"],
        "l_feed": coils["l_feed"], "l_out": coils["l_out"],
        "wires": {}, "wires_from": "none",
    }
    if Path(extracted).exists():
        design["wires"] = extracted_wires(Path(extracted))
        design["wires_from"] = Path(extracted).name
    return design


def driver_source(cell):
    hits = [e for e in cell["elements"] if e["model"].startswith("sg13_lv_nmos") and e["nodes"][0] == "DRV"]
    if len(hits) != 1:
        raise DesignError(f"expected one driver device on DRV, found {len(hits)}")
    return hits[0]["nodes"][2]


def extracted_wires(path):
    """Wire capacitance of the extracted stack between the model's nodes."""
    cell = read_cell(path, "ridspa_stack")
    m1 = device(cell, "MID", "VSS", "M1")
    m2 = device(cell, "D", "MID", "M2")
    names = {"MID": "MID", "D": "D", "DRV": "DRV", m1["nodes"][1]: "G1", m2["nodes"][1]: "G2",
             "VSS": "0", "VG1": "0", "VG2": "0"}
    wires = {}
    for item in cell["elements"]:
        if item["model"] != "c":
            continue
        a, b = (names.get(node) for node in item["nodes"])
        if a is None or b is None or a == b:
            continue
        key = "-".join(sorted((a, b)))
        wires[key] = wires.get(key, 0.0) + number(item["value"])
    return wires
