from pathlib import Path

import klayout.db as db

from phenix_tiles import build

ROOT = Path(__file__).parent.parent


def build_cells(folder: Path, *designs: Path) -> Path:
    assert build.main([str(path) for path in designs] + ["--out", str(folder)]) == 0
    return folder


def read_top(path: Path) -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def port_labels(path: Path) -> set[str]:
    layout, top = read_top(path)
    return {shape.text_string for index in layout.layer_indexes() if layout.get_info(index).datatype == 25
            for shape in top.shapes(index).each() if shape.is_text()}


def instance_names(path: Path) -> list[str]:
    _, top = read_top(path)
    return sorted(instance.cell.basic_name() for instance in top.each_inst())
