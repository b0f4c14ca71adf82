# =============================================================================
# extract_core.py   core netlists with wiring capacitance and isolbox
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

CELL      = sys.argv[1] if len(sys.argv) == 2 else sys.exit("usage: extract_core.py CELL")
PDK       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC   = PDK / "libs.tech/magic/ihp-sg13g2.magicrc"
KLAYOUT   = PDK / "libs.tech/klayout/tech/lvs/run_lvs.py"
GDS       = Path(f"build/layout/{CELL}.gds")
SCHEMATIC = Path(f"build/xschem/{CELL}.spice")
WORK      = Path(f"build/layout/extract/{CELL}").resolve()
OUTPUT    = Path(f"build/layout/{CELL}.extracted.spice")


def run(command, log):
    with open(WORK / log, "w") as stream:
        if subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode:
            sys.exit(f"{command[0]} failed, see {WORK / log}")


def ports():
    for line in SCHEMATIC.read_text().splitlines():
        if line.lower().startswith(f".subckt {CELL} "):
            return line.split()[2:]
    sys.exit(f"{SCHEMATIC}: no .subckt {CELL}")


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


# -----------------------------------------------------------------------------
# Flat copy for Magic
# -----------------------------------------------------------------------------

# Magic's GDS reader closes the p-well around each diffusion cell by cell, so
# the isolated well would split between M2 and its tap unless it is flat.
WORK.mkdir(parents=True, exist_ok=True)
layout = db.Layout()
layout.read(str(GDS))
top = layout.cell(CELL)
for cell in layout.each_cell():
    if cell.cell_index() != top.cell_index():
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)
top.flatten(True)
flat = WORK / f"{CELL}.gds"
layout.write(str(flat))
wells = db.Region(top.begin_shapes_rec(layout.layer(32, 0))).merged()
if wells.count() > 1:
    sys.exit(f"{GDS}: expected at most one nBuLay, found {wells.count()}")
isolated = wells.count() == 1

# -----------------------------------------------------------------------------
# Isolbox from the kit's KLayout LVS deck
# -----------------------------------------------------------------------------

if isolated:
    well = wells.bbox().to_dtype(layout.dbu)
    run([sys.executable, str(KLAYOUT), f"--layout={GDS.resolve()}", f"--topcell={CELL}",
         f"--run_dir={WORK / 'klayout'}", "--run_mode=deep", "--net_only"], "klayout.log")
    text = (WORK / "klayout" / f"{CELL}_extracted.cir").read_text()
    found = re.findall(r"^D\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+isolbox\s+a=(\S+)\s+p=(\S+)", text, re.M | re.I)
    if len(found) != 1:
        sys.exit(f"KLayout found {len(found)} isolbox devices in {CELL}")
    well_net, buried_net, substrate_net, area, perimeter = found[0]
    scale = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "m": 1e-3}
    area = float(area[:-1]) * scale[area[-1]] if area[-1] in scale else float(area)
    perimeter = float(perimeter[:-1]) * scale[perimeter[-1]] if perimeter[-1] in scale else float(perimeter)
    half = perimeter / 2.0
    length = (half + math.sqrt(half * half - 4.0 * area)) / 2.0
    width = area / length

# -----------------------------------------------------------------------------
# Devices and capacitance from Magic
# -----------------------------------------------------------------------------

# The kit's deck leaves nBuLay apart from its NWell ring, so the ring's net
# is read from Magic, which joins them.
probe = ""
if isolated:
    ring_x = well.left + 0.1
    ring_y = well.center().y
    probe = (f"box {ring_x - 0.05:.3f} {ring_y:.3f} {ring_x + 0.05:.3f} {ring_y + 0.1:.3f}\n"
             f"select area nwell\nputs \"RING [getnode]\"\nselect clear\n")
script = WORK / "extract.tcl"
script.write_text(f"""gds read {flat}
cd {WORK}
load {CELL}
{probe}extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice -o {CELL}.magic.spice
quit -noprompt
""")
run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)], "magic.log")
if isolated:
    ring = re.findall(r"^RING (\S+)", (WORK / "magic.log").read_text(), re.M)
    if not ring:
        sys.exit("Magic found no net on the isolbox ring")
    if buried_net.startswith("$") or buried_net.startswith("\\$"):
        buried_net = ring[0]

# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

body = []
for line in (WORK / f"{CELL}.magic.spice").read_text().splitlines():
    if not line or line[0] in "*." :
        continue
    fields = line.split()
    if line[0] == "+":
        body.append(line)
        continue
    if fields[0][0] == "X":
        model = next(i for i, f in enumerate(fields) if "=" not in f and i > 0 and
                     f.startswith(("sg13", "cap_", "rppd")))
        fields[1:model] = [node(f) for f in fields[1:model]]
    elif fields[0][0] == "C":
        fields[1:3] = [node(f) for f in fields[1:3]]
        fields = fields[:4]
    body.append(" ".join(fields))

# Magic gives each rppd body a node of its own that only capacitors reach,
# which leaves ngspice's operating point singular, so those are dropped.
terminals = set()
for line in body:
    fields = line.split()
    if fields[0][0] == "X":
        terminals.update(f for f in fields[1:] if "=" not in f)
body = [line for line in body if line[0] != "C" or set(line.split()[1:3]) <= terminals]

# Magic writes one device a finger with its own areas, which the kit's PSP
# model reads as that many single-finger devices with about a third more gate
# capacitance than the multi-finger device it describes, so the fingers of
# each device are joined into one with ng, as the kit's own LVS extracts them.
fingers = {}
merged = []
for line in body:
    fields = line.split()
    if fields[0][0] == "X" and len(fields) > 5 and fields[5].startswith("sg13_"):
        drain, gate, source, bulk, model = fields[1:6]
        values = dict(field.split("=") for field in fields[6:])
        key = (model, values["l"], values["w"], gate, bulk, tuple(sorted((drain, source))))
        fingers.setdefault(key, []).append(fields[0])
    else:
        merged.append(line)
for (model, gate_length, finger, gate, bulk, (drain, source)), members in sorted(fingers.items()):
    count = len(members)
    total = float(finger.rstrip("u")) * count
    merged.append(f"{members[0]} {drain} {gate} {source} {bulk} {model} "
                  f"w={total:.3f}u l={gate_length} ng={count}")
body = merged

names = ports()
nets = {node(n) for line in body for n in line.split()[1:3]}
missing = [n for n in names if n not in nets]
if missing:
    sys.exit(f"Magic's netlist lacks the ports {missing}")
isolbox = ""
if isolated:
    isolbox = (f"XD1 {node(well_net)} {node(buried_net)} {node(substrate_net)} isolbox "
               f"l={length * 1e6:.3f}u w={width * 1e6:.3f}u\n")
OUTPUT.write_text(
    f"* {CELL}: Magic devices and capacitance"
    + (", isolbox from the kit's KLayout deck" if isolated else "") + "\n"
    f".subckt {CELL} {' '.join(names)}\n"
    + "\n".join(body) + "\n" + isolbox + ".ends\n")
print(f"{OUTPUT}: {len(body)} devices and capacitors" + (f", isolbox l={length * 1e6:.3f}u "
      f"w={width * 1e6:.3f}u on {well_net} {buried_net} {substrate_net}" if isolated else ""))
