import math
import re
import shutil
import subprocess
from pathlib import Path

from aalna import AalnaError
from aalna import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, source="ngspice output"):
    """name = number lines of a bench; a malformed number is an error, never a default."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise AalnaError(f"{source}: '{line.strip()}' does not hold a number") from None
        if math.isnan(number) or math.isinf(number):
            raise AalnaError(f"{source}: '{line.strip()}' is not finite")
        figures[name] = number
    return figures


def run_deck(deck_text, folder, name="bench", expect=()):
    """Write a deck with the kit .spiceinit beside it, run ngspice once with one thread, return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.out"
    if shutil.which("ngspice") is None:
        raise AalnaError("ngspice is not on PATH")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=folder, env=kit.environment(),
        capture_output=True, text=True,
    )
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise AalnaError(f"{deck}: ngspice exited {result.returncode}, see {log}")
    figures = parse_figures(result.stdout, source=str(log))
    missing = [key for key in expect if key not in figures]
    if missing:
        raise AalnaError(f"{log}: no line for {', '.join(missing)}")
    return figures
