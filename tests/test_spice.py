import pytest

from aalna import AalnaError
from aalna import spice

DECK = """probe of one rppd between a 1 V source and ground
.lib cornerRES.lib res_typ
v1 a 0 1
xr a 0 0 rppd w=0.5e-6 l=3.6e-6 b=0 m=1
.control
set num_threads=1
op
let r_ohm = -1 / i(v1)
print r_ohm
.endc
.end
"""


def test_figures_parsed():
    text = "Circuit: x\nic_ma = 5.0611\n vbc_q1_v = -1.4e-02\nnoise line = here\n"
    assert spice.parse_figures(text) == {"ic_ma": 5.0611, "vbc_q1_v": -0.014}


@pytest.mark.parametrize("line", ["ic_ma = 5.06.1", "ic_ma = nan", "ic_ma = inf", "ic_ma = five"])
def test_garbled_figure_fails(line):
    with pytest.raises(AalnaError, match="run.log"):
        spice.parse_figures(line + "\n", source="run.log")


def test_rppd_against_kit_pcell(tmp_path):
    # the kit PCell labels this resistor r=1989.802 ohm; ngspice on the kit model must agree
    figures = spice.run_deck(DECK, tmp_path, expect=["r_ohm"])
    assert (tmp_path / ".spiceinit").is_file()
    assert figures["r_ohm"] == pytest.approx(1989.802, rel=0.02)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(AalnaError, match="no line for gain_db"):
        spice.run_deck(DECK, tmp_path, expect=["r_ohm", "gain_db"])


def test_broken_deck_fails(tmp_path):
    broken = DECK.replace("xr a 0 0 rppd", "xr a 0 0 nomodel")
    with pytest.raises(AalnaError, match="bench.sp"):
        spice.run_deck(broken, tmp_path, expect=["r_ohm"])
