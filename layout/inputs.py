# checked sizes and kit PCells for the klayout.db scripts; a bad input stops KLayout with one line
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from aalna import AalnaError  # noqa: E402
from aalna import sizes  # noqa: E402


def stop(message):
    print(f"layout: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def read(path, part):
    """One cell's sizes from the sizes file, through the checks that aalna views uses."""
    try:
        return getattr(sizes, part)(sizes.load(path), str(path))
    except AalnaError as error:
        stop(str(error))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        stop(f"no SG13_dev PCell '{name}': KLAYOUT_PATH={os.environ.get('KLAYOUT_PATH', '')} must be the klayout "
             "folder of the ihp-sg13g2 kit under PDK_ROOT")
    return cell
