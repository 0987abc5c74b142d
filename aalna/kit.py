import os
import tomllib
from pathlib import Path

from aalna import AalnaError

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent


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
