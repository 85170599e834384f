import os
import shutil
import sys
import tempfile
import types

import klayout.db as db
import klayout.tl as tl

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def kit_root(kit: str = KIT) -> str:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set to the folder that holds {kit}")
    path = os.path.join(root, kit)
    if not os.path.isdir(path):
        raise KitError(f"kit {kit} not found under {root}")
    return path


def spiceinit(kit: str = KIT) -> str:
    """The kit's ngspice start-up file, which every deck of ours gets a copy of beside it."""
    path = os.path.join(kit_root(kit), "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise KitError(f"kit {kit} has no ngspice .spiceinit")
    return path


_loaded = False


def load_pcells(kit: str = KIT) -> None:
    """Register the kit's SG13_dev PCell library in the plain klayout module."""
    global _loaded
    if _loaded:
        return
    python = os.path.join(kit_root(kit), "libs.tech", "klayout", "python")
    api = os.path.join(python, "pycell4klayout-api", "source", "python")
    for path in (python, api):
        if not os.path.isdir(path):
            raise KitError(f"kit python folder missing: {path}")
        if path not in sys.path:
            sys.path.insert(0, path)

    # The kit's PCell code imports pya, the application's module, which holds both the
    # database and the utility classes (it logs through pya.Logger when psutil is missing).
    if "pya" not in sys.modules:
        pya = types.ModuleType("pya")
        pya.__dict__.update({k: v for k, v in tl.__dict__.items() if not k.startswith("__")})
        pya.__dict__.update({k: v for k, v in db.__dict__.items() if not k.startswith("__")})
        sys.modules["pya"] = pya

    # The kit's library writes preprocessed modules under fixed names into the temporary
    # folder and deletes them after import, so two builds at once collide. Each process
    # gets a folder of its own for the import.
    private = tempfile.mkdtemp(prefix="phenix-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"PCell library {LIBRARY} did not register")
    _loaded = True


def new_layout() -> db.Layout:
    load_pcells()
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def device(layout: db.Layout, name: str, **params) -> db.Cell:
    """Instantiate one kit PCell with string parameters such as w='1u'."""
    load_pcells()
    cell = layout.create_cell(name, LIBRARY, {k: v for k, v in params.items()})
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {name}")
    return cell
