import os
import tomllib
from pathlib import Path

from aalna import AalnaError

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parent.parent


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


def load_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise AalnaError(f"{path}: file not found") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AalnaError(f"{path}: cannot read ({error})") from None
