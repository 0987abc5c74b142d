import contextlib
import math
import os
import shutil
import tempfile
import tomllib
from pathlib import Path

from aalna import AalnaError

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent

# sheet resistance (ohm/sq), area capacitance (aF/um2), perimeter capacitance (aF/um) to substrate and
# thickness (um), typical values of the kit's Magic extraction rules
METALS = {
    "Metal1": {"layer": (8, 0), "label": (8, 25), "sheet": 0.110, "area": 35.015, "fringe": 39.585, "t": 0.42},
    "Metal2": {"layer": (10, 0), "label": (10, 25), "sheet": 0.088, "area": 18.180, "fringe": 34.798, "t": 0.49},
    "Metal3": {"layer": (30, 0), "label": (30, 25), "sheet": 0.088, "area": 11.994, "fringe": 31.352, "t": 0.49},
    "Metal4": {"layer": (50, 0), "label": (50, 25), "sheet": 0.088, "area": 8.948, "fringe": 29.083, "t": 0.49},
    "Metal5": {"layer": (67, 0), "label": (67, 25), "sheet": 0.088, "area": 7.136, "fringe": 27.527, "t": 0.49},
    "TopMetal1": {"layer": (126, 0), "label": (126, 25), "sheet": 0.018, "area": 5.649, "fringe": 37.383, "t": 2.0},
    "TopMetal2": {"layer": (134, 0), "label": (134, 25), "sheet": 0.011, "area": 3.233, "fringe": 31.175, "t": 3.0},
}
# cut layers between the metals above, with the resistance of one cut (ohm)
VIAS = [("Via1", (19, 0), 9.0), ("Via2", (29, 0), 9.0), ("Via3", (49, 0), 9.0), ("Via4", (66, 0), 9.0),
        ("TopVia1", (125, 0), 2.2), ("TopVia2", (133, 0), 1.1)]
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# sidewall coupling between nets on one metal, aF per um of parallel run: c / (gap + offset)
SIDEWALL = {"Metal1": (28.735, -0.057), "Metal2": (40.981, -0.033), "Metal3": (37.679, -0.045),
            "Metal4": (49.526, 0.004), "Metal5": (53.129, 0.021), "TopMetal1": (162.172, 0.343),
            "TopMetal2": (227.323, 1.893)}
# half of a crossing window of layout/coils.py, crossing_reach_um, is s (sqrt(2) - 1/2) + w / sqrt(2)
CROSSING_S, CROSSING_W = math.sqrt(2) - 0.5, 1 / math.sqrt(2)
# a coil's track runs this many apothems a turn; its own capacitance follows from it, in the extraction and
# in the coil model alike
TRACK_PER_APOTHEM = 16 * math.tan(math.pi / 8)


def check_pdk_setting():
    """Refuse a PDK setting that names another kit instead of replacing it."""
    value = os.environ.get("PDK", "")
    if value and value != KIT:
        raise AalnaError(f"PDK={value} is not supported; aalna-sizer is drawn on {KIT} only, so set PDK={KIT} "
                         "or leave it unset")


def usable_cores():
    """The cores this process may run on (its CPU affinity), never simply every core of the machine."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return os.cpu_count() or 1


def pdk_root():
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise AalnaError("PDK_ROOT is not set; it must name the folder that holds the process kits")
    path = Path(value)
    if not path.is_dir():
        raise AalnaError(f"PDK_ROOT={value} is not a folder")
    return path


def kit_dir(kit=KIT):
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise AalnaError(f"kit '{kit}' not found under PDK_ROOT ({path} has no libs.tech)")
    return path


def spiceinit(kit=KIT):
    path = kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise AalnaError(f"{path} is missing")
    return path


def check_ngspice(kit=KIT):
    """What every bench run takes from the machine: the PDK setting, the kit's .spiceinit under PDK_ROOT and
    ngspice on PATH."""
    check_pdk_setting()
    path = spiceinit(kit)
    if shutil.which("ngspice") is None:
        raise AalnaError("ngspice is not on PATH")
    return path


def xschemrc(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "xschem" / "xschemrc"


def klayout_path(kit=KIT):
    return kit_dir(kit) / "libs.tech" / "klayout"


def environment(kit=KIT):
    # the kit's .spiceinit reads PDK, and this machine's default PDK is another kit
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = kit
    env["KLAYOUT_PATH"] = str(klayout_path(kit))
    return env


def input_file(path, what="file"):
    """A path that must name a readable file; anything else stops with one line naming it."""
    path = Path(path)
    if path.is_dir():
        raise AalnaError(f"{path}: is a folder, not a {what}")
    if not path.is_file():
        raise AalnaError(f"{path}: {what} not found")
    if not os.access(path, os.R_OK):
        raise AalnaError(f"{path}: {what} cannot be read")
    return path


def load_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise AalnaError(f"{path}: file not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AalnaError(f"{path}: cannot read ({error})") from None


@contextlib.contextmanager
def staged(*paths):
    """Temporary files beside the given paths, moved onto them together when the block ends without an error and
    deleted otherwise, so that a refused run leaves the earlier files as they were."""
    paths = [Path(path) for path in paths]
    mask = os.umask(0)
    os.umask(mask)
    temporaries = []
    try:
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
            handle, name = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
            os.close(handle)
            # mkstemp makes the file private; a build product gets the usual mode
            os.chmod(name, 0o666 & ~mask)
            temporaries.append(Path(name))
        yield temporaries
        for temporary, path in zip(temporaries, paths):
            os.replace(temporary, path)
    finally:
        for temporary in temporaries:
            temporary.unlink(missing_ok=True)
