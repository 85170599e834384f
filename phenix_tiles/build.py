import argparse
import json
import sys
from pathlib import Path

import jinja2

from . import design as design_file
from . import hbt_array, kit, mim_array, mirror, rppd_bias, spiral
from .router import RouteError

GENERATORS = {"hbt_array": hbt_array, "mim_array": mim_array, "mirror": mirror, "rppd_bias": rppd_bias,
              "spiral": spiral}
TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def schematic(design: dict, report: dict) -> str:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True)
    template = environment.get_template(f"{design['generator']}.spice.j2")
    values = {key: value for key, value in design.items() if key not in ("path", "currents")}
    return template.render(design=values, report=report, source=design["path"].as_posix())


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m phenix_tiles.build")
    parser.add_argument("designs", nargs="+", help="design files")
    parser.add_argument("--out", default="build", help="build folder")
    args = parser.parse_args(argv)
    out = Path(args.out)

    # Every design is generated in memory first, so a bad file writes nothing.
    built = []
    for path in args.designs:
        try:
            design = design_file.load(path)
            print(f"build: building {design['cell']}", flush=True)
            layout, cell, report = GENERATORS[design["generator"]].build(design)
        except (design_file.DesignError, RouteError, kit.KitError) as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
        box = cell.dbbox()
        report.update(width_um=round(box.width(), 2), height_um=round(box.height(), 2))
        built.append((design, layout, cell, report, schematic(design, report)))

    for design, layout, cell, report, netlist in built:
        for folder in ("gds", "schematic", "report"):
            (out / folder).mkdir(parents=True, exist_ok=True)
        layout.write(str(out / "gds" / f"{design['cell']}.gds"))
        (out / "schematic" / f"{design['cell']}.spice").write_text(netlist)
        (out / "report" / f"{design['cell']}.json").write_text(json.dumps(report, indent=1) + "\n")
        print(f"build: {design['cell']} {report['width_um']} x {report['height_um']} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
