from pathlib import Path

from aalna import AalnaError
from aalna import kit
from aalna import spice
from aalna import views

CORNER_FILES = ("signoff/lna.limits.toml", "signoff/lna_crossings.toml")


def corner_lines(corner):
    """Model lines and supply of a corner of the specification or of the crossings run."""
    entries = kit.load_toml(kit.ROOT / CORNER_FILES[0])["corner"] + kit.load_toml(kit.ROOT / CORNER_FILES[1])["corner"]
    found = [entry for entry in entries if entry["name"] == corner]
    if not found:
        raise AalnaError(f"no corner '{corner}' in {' or '.join(CORNER_FILES)}")
    settings = found[0]
    mos = settings["process"]
    return [f".lib cornerMOSlv.lib mos_{mos}", f".lib cornerMOShv.lib mos_{mos}",
            f".lib cornerRES.lib res_{settings['res']}", f".lib cornerCAP.lib cap_{settings['cap']}",
            f".lib cornerHBT.lib hbt_{settings['hbt']}", f".options temp={settings['temp']}"], settings["vdd"]


def corner_deck(text, corner, netlists):
    """A bench deck's text at one corner on the given netlists, as signoff would run it: the corner's model
    lines and supply, the coil model and the netlists after the title line."""
    lines, vdd = corner_lines(corner)
    title, body = text.replace("{vdd}", str(vdd)).split("\n", 1)
    models = [f".include {kit.ROOT / 'models' / 'inductors.spice'}",
              *[f".include {Path(path).resolve()}" for path in netlists]]
    return "\n".join([title, *lines, *models, body])


def bench_run(deck_template, name, context, netlists, corner, folder, expect=()):
    """A bench template at one corner on the given netlists, as signoff would run it; returns its figures."""
    text = views.templates().get_template(deck_template).render(**context)
    return spice.run_deck(corner_deck(text, corner, netlists), folder, name=name, expect=expect)


def bench_corner(deck_template, raw, context, netlists, corner, folder):
    bench_run(deck_template, Path(raw).stem, context, netlists, corner, folder)
    return Path(folder) / raw
