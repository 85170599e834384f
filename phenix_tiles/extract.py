import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from . import kit, tech
from .spiral import WINDING_LAYERS

MAGIC_TIMEOUT = 600  # s, for one cell
SUBSTRATE = "sub!"


class ExtractError(RuntimeError):
    pass


def _layer(layout: db.Layout, name: str) -> int:
    return layout.layer(*tech.LAYERS[name])


# SPIRALS

def spirals(layout: db.Layout, cell: db.Cell) -> list[dict]:
    """Each IND marker of the flattened cell with its LA and LB pin boxes."""
    markers = db.Region(cell.begin_shapes_rec(_layer(layout, "IND")))
    markers.merge()
    pins = db.Region(cell.begin_shapes_rec(_layer(layout, "IND.pin")))
    texts = db.Texts(cell.begin_shapes_rec(_layer(layout, "IND.text")))
    found = []
    for marker in markers.each():
        inside = pins & db.Region(marker)
        ends = {}
        for name in ("LA", "LB"):
            named = [text for text in texts.each() if text.string.upper() == name and marker.inside(text.position())]
            if len(named) != 1:
                raise ExtractError(f"IND marker at {marker.bbox().center()} holds {len(named)} {name} texts, not one")
            boxes = [box for box in inside.each() if box.bbox().contains(named[0].position())]
            if len(boxes) != 1:
                raise ExtractError(f"{name} text of the IND marker at {marker.bbox().center()} is on no IndPin")
            ends[name] = boxes[0].bbox()
        found.append({"marker": marker, "LA": ends["LA"], "LB": ends["LB"]})
    return found


def cut_windings(layout: db.Layout, cell: db.Cell, found: list[dict]) -> None:
    """Remove the winding metal inside each marker and keep the pins."""
    keep = db.Region()
    cut = db.Region()
    for spiral in found:
        cut.insert(spiral["marker"])
        keep.insert(spiral["LA"])
        keep.insert(spiral["LB"])
    removed = cut - keep
    for name in WINDING_LAYERS:
        index = _layer(layout, name)
        shapes = db.Region(cell.shapes(index))
        cell.shapes(index).clear()
        cell.shapes(index).insert(shapes - removed)


def label_pins(layout: db.Layout, cell: db.Cell, found: list[dict], ports: list[dict]) -> list[dict]:
    """Name each pin's net: its port where it has one, else a label of ours that Magic keeps."""
    nets = []
    for number, (spiral, named) in enumerate(zip(found, ports), start=1):
        ends = {}
        for end in ("LA", "LB"):
            port, metal = named[end]
            ends[end] = port
            if port is None:
                ends[end] = f"ind{number}_{end.lower()}"
                centre = spiral[end].center()
                text = _layer(layout, f"{metal}.text")
                cell.shapes(text).insert(db.Text(ends[end], db.Trans(db.Vector(centre.x, centre.y))))
        nets.append(ends)
    return nets


# MAGIC

def run_magic(gds: Path, cell: str, folder: Path) -> Path:
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic is not on PATH")
    rc = Path(kit.kit_root()) / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise ExtractError(f"no Magic set-up for the kit at {rc}")
    script = folder / "extract.tcl"
    script.write_text(f"""crashbackups stop
drc off
gds readonly true
gds read {gds.name}
load {cell}
select top cell
expand
extract all
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {cell}.magic.spice
puts "EXTRACTION FINISHED"
quit -noprompt
""")
    log = folder / "magic.log"
    with log.open("w") as stream:
        try:
            run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), script.name], cwd=folder,
                                 stdout=stream, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ExtractError(f"Magic did not finish {cell} in {MAGIC_TIMEOUT} s, see {log}") from None
    netlist = folder / f"{cell}.magic.spice"
    if run.returncode != 0 or "EXTRACTION FINISHED" not in log.read_text() or not netlist.is_file():
        raise ExtractError(f"Magic failed on {cell}, see {log}")
    return netlist


# NETLIST

def _lines(text: str) -> list[str]:
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def assemble(magic_netlist: str, cell: str, ports: list[str], instances: list[str],
             capacitors: list[tuple[str, str, float]]) -> str:
    """Magic's netlist with its ports in the schematic's order, and the spirals and winding capacitance added."""
    lines = _lines(magic_netlist)
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1 or header[0].split()[1] != cell:
        raise ExtractError(f"Magic's netlist does not hold one subcircuit {cell}")
    # Magic lists as ports only labels on a pin layer, so a port is looked for among all the nets.
    found = set(header[0].split()[2:]) | {token for line in lines for token in line.split()[1:]}
    missing = [port for port in ports if port not in found]
    if missing:
        raise ExtractError(f"Magic's netlist of {cell} has no net {', '.join(missing)}")

    body = []
    for line in lines:
        lowered = line.lower()
        if lowered.startswith((".subckt", ".ends", ".end")):
            continue
        if not re.match(r"^[CRXDQM]\S*\s", line, re.IGNORECASE):
            raise ExtractError(f"unexpected line in Magic's netlist of {cell}: {line[:80]}")
        # Magic marks a capacitor to an untied substrate with a trailing **FLOATING note.
        line = line.split("**")[0].rstrip()
        body.append(re.sub(r"(?<=\s)sub(?=\s|$)", SUBSTRATE, line))

    out = [f"* {cell}: generated by phenix_tiles.extract from Magic's netlist of the layout with its windings cut",
           f".subckt {cell} {' '.join(ports)}"]
    out += body
    out += instances
    for number, (a, b, farad) in enumerate(capacitors):
        out.append(f"Cwind{number} {a} {b} {farad:.6g}")
    out.append(f".ends {cell}")
    return "\n".join(out) + "\n"


def net_of(magic_netlist: str, label: str) -> str:
    """The net Magic gave a pin label, which keeps the label's name unless a port shares the net."""
    lines = _lines(magic_netlist)
    names = {token for line in lines for token in line.split()[1:]}
    if label in names:
        return label
    raise ExtractError(f"Magic's netlist has no net named {label}; its pin may be joined to a port")


# PIN NETS

def pin_ports(layout: db.Layout, cell: db.Cell, found: list[dict]) -> list[dict]:
    """The label already on the net of each LA and LB pin, or None where it has none, and the pin's metal."""
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = []
    for name in tech.METALS:
        metal = netlist.make_layer(_layer(layout, name), name)
        number = tech.LAYERS[name][0]
        text = netlist.make_text_layer(layout.layer(number, 25), f"{name}.text")
        netlist.connect(metal)
        netlist.connect(metal, text)
        metals.append(metal)
    for index, name in enumerate(tech.VIAS):
        via = netlist.make_layer(_layer(layout, name), name)
        netlist.connect(via)
        netlist.connect(metals[index], via)
        netlist.connect(via, metals[index + 1])
    netlist.extract_netlist()

    # A multi-turn spiral brings a lead to its pin on TopMetal1, so both top metals are probed.
    tops = {name: metals[tech.METALS.index(name)] for name in ("TopMetal2", "TopMetal1")}
    named = []
    for spiral in found:
        ends = {}
        for end in ("LA", "LB"):
            centre = spiral[end].center()
            point = db.DPoint(centre.x * layout.dbu, centre.y * layout.dbu)
            nets = [(netlist.probe_net(layer, point), name) for name, layer in tops.items()]
            nets = [(net, name) for net, name in nets if net is not None]
            if not nets:
                raise ExtractError(f"no top metal at the {end} pin at {point}")
            net, metal = nets[0]
            ends[end] = (net.name or None, metal)
        named.append(ends)
    return named


# EXTRACTION

def extract(gds: Path, cell_name: str, ports: list[str], folder: Path) -> str:
    """The cell's netlist with Magic's wiring and one inductor2 with its winding capacitance for each spiral."""
    from . import inductor_model, spiral

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ExtractError(f"cannot read {gds}: {str(error).splitlines()[0]}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractError(f"{gds} has no cell {cell_name}")
    cell.flatten(True)
    found = spirals(layout, cell)
    if not found:
        raise ExtractError(f"{cell_name} holds no IND marker, so Magic's own extraction serves it")
    try:
        parameters = [spiral.marker_parameters(layout, cell, item["marker"]) for item in found]
    except ValueError as error:
        raise ExtractError(str(error)) from None

    cut_windings(layout, cell, found)
    nets = label_pins(layout, cell, found, pin_ports(layout, cell, found))
    folder.mkdir(parents=True, exist_ok=True)
    cut = folder / f"{cell_name}.cut.gds"
    layout.write(str(cut))
    magic_netlist = run_magic(cut, cell_name, folder).read_text()

    instances, capacitors = [], []
    for number, (ends, values) in enumerate(zip(nets, parameters), start=1):
        la, lb = (net_of(magic_netlist, ends[end]) for end in ("LA", "LB"))
        w, s, d, turns = values["w"], values["s"], values["d"], values["nr_r"]
        instances.append(f"XL{number} {la} {lb} {SUBSTRATE} inductor2 w={w:g}u s={s:g}u d={d:g}u nr_r={turns} shunt=0")
        oxide = inductor_model.model(w * 1e-6, s * 1e-6, d * 1e-6, turns).oxide_capacitance
        capacitors += [(la, SUBSTRATE, oxide), (lb, SUBSTRATE, oxide)]
    return assemble(magic_netlist, cell_name, ports, instances, capacitors)


def schematic_ports(path: Path, cell: str) -> list[str]:
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ExtractError(f"{path} has no subcircuit {cell}")


# COMMAND LINE

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m phenix_tiles.extract")
    parser.add_argument("cells", nargs="+", help="cells built into the build folder")
    parser.add_argument("--build", default="build", help="build folder")
    args = parser.parse_args(argv)
    build = Path(args.build)

    status = 0
    for cell in args.cells:
        try:
            ports = schematic_ports(build / "schematic" / f"{cell}.spice", cell)
            netlist = extract(build / "gds" / f"{cell}.gds", cell, ports, build / "extract" / cell)
        except (ExtractError, kit.KitError, ValueError, OSError) as error:
            print(f"extract: {cell}: {error}", file=sys.stderr)
            status = 1
            continue
        out = build / "extracted" / f"{cell}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(netlist)
        print(f"extract: {cell} -> {out}")
    return status


if __name__ == "__main__":
    sys.exit(main())
