# Kit PCells

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

LIBRARY = "SG13_dev"
KIT = "ihp-sg13g2"
TECH_FILE = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"


class KitError(Exception):
    pass


def kit_root(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set, so the kit's PCells and technology parameters cannot be read")
    return Path(pdk_root) / KIT


def tech_file(pdk_root=None):
    return kit_root(pdk_root) / TECH_FILE


def load(pdk_root=None):
    """Register the kit's PCell library with the klayout module, once a process."""
    if db.Library.library_by_name(LIBRARY) is not None:
        return LIBRARY
    python = kit_root(pdk_root) / "libs.tech" / "klayout" / "python"
    if not (python / "sg13g2_pycell_lib").is_dir():
        raise KitError(f"the kit's PCell library is not under {python}")
    for path in (python, python / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # The loader writes fixed file names into TMPDIR, so each process gets its own folder.
    scratch = tempfile.mkdtemp(prefix="tamdac-pcells-")
    atexit.register(shutil.rmtree, scratch, ignore_errors=True)
    os.environ["TMPDIR"] = scratch
    tempfile.tempdir = None

    # Drop the loader's warnings about psutil, which KLayout's logger writes straight to file 1
    said = tempfile.TemporaryFile(mode="w+")
    sys.stdout.flush()
    sys.stderr.flush()
    saved = [os.dup(1), os.dup(2)]
    os.dup2(said.fileno(), 1)
    os.dup2(said.fileno(), 2)
    try:
        import sg13g2_pycell_lib  # noqa: F401
    except Exception as error:
        raise KitError(f"the kit's PCell library did not load: {error}") from None
    finally:
        sys.stdout.flush()
        sys.stderr.flush()
        for number, copy in zip((1, 2), saved):
            os.dup2(copy, number)
            os.close(copy)
    said.seek(0)
    for line in said.read().splitlines():
        if line.strip() and "psutil" not in line:
            print(line, file=sys.stderr)
    said.close()
    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"the kit's PCell library did not register {LIBRARY}")
    return LIBRARY


def device(layout, name, **parameters):
    """A kit PCell drawn into layout; every size goes in as a string of um ('0.345u')."""
    load()
    values = {key: (f"{value:g}u" if isinstance(value, float) else value) for key, value in parameters.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None or cell.bbox().empty():
        raise KitError(f"the kit's PCell library {LIBRARY} did not draw {name} with {values}")
    return cell
