import re

import pytest

from aalna import kit
from aalna import views

SIZES = kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")


def test_flipped_coil_reverses_coupling():
    k, _, _ = views.tin_coupling(SIZES)
    flipped = {**SIZES, "lna_tin": {**SIZES["lna_tin"], "le_leads": "down"}}
    k_flipped, _, _ = views.tin_coupling(flipped)
    assert k_flipped == pytest.approx(-k, rel=0.05)
    assert abs(k) > 0.3


def test_coupling_line_follows_the_drawing():
    k, _, _ = views.tin_coupling(SIZES)
    line = [line for line in views.coupling_text(SIZES).splitlines() if line.startswith("k")][0]
    assert float(line.split()[-1]) == pytest.approx(k, abs=1e-4)


def coil_names(path):
    return {line.split()[0].lower() for line in path.read_text().splitlines()
            if line[:1] in "xX" and " inductor " in line}


def test_every_coupled_coil_exists_in_both_netlists():
    # make test builds the layout and netlists first; the coupling file names coils as l.xdut.<instance>.l1
    coupled = set()
    for line in (kit.ROOT / "models" / "lna_coupling.spice").read_text().splitlines():
        if line.lower().startswith("k"):
            coupled |= {re.match(r"l\.xdut\.(\w+)\.l1", word).group(1) for word in line.lower().split()[1:3]}
    assert coupled == {"xlb", "xle"}
    assert coupled <= coil_names(kit.ROOT / "build" / "netlist" / "lna_tin.spice")
    assert coupled <= coil_names(kit.ROOT / "build" / "extracted" / "lna_tin.spice")
