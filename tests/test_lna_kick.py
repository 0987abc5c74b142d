import importlib.util

import pytest

from aalna import AalnaError
from aalna import kit
from aalna import lna_cells
from aalna import views

SPEC = importlib.util.spec_from_file_location("kick_strap", kit.ROOT / "study" / "lna" / "kick_strap.py")
kick_strap = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(kick_strap)

SIZES = kit.ROOT / "design" / "lna.sizes.toml"
PULSE = "pulse(0 100u 20p 2p 2p 5p 10)"


def schematic():
    return (kit.ROOT / "build" / "netlist" / "lna.spice").read_text()


def core_nets(text):
    """Nets that stage 1 (the unit, on its out1 and vcas pins) and core 2 take in the lna subcircuit, keyed by the
    core each holds and by the core's pin names."""
    _, body = lna_cells.subckt(text, "lna", "lna netlist")
    pins, _ = lna_cells.subckt(text, "lna_stage1", "lna netlist")
    lines = [line.split() for line in body if line.split()[-1] == "lna_stage1"]
    assert len(lines) == 1, f"{len(lines)} instances of lna_stage1 in lna"
    unit = dict(zip(pins, lines[0][1:-1]))
    nets = {"lna_q1core": {"out": unit["out1"], "vcas": unit["vcas"]}}
    for cell in ("lna_q2core",):
        pins, _ = lna_cells.subckt(text, cell, "lna netlist")
        lines = [line.split() for line in body if line.split()[-1] == cell]
        assert len(lines) == 1, f"{len(lines)} instances of {cell} in lna"
        nets[cell] = dict(zip(pins, lines[0][1:-1]))
    return nets


def kicks(deck):
    """Node of each current kick of a deck, in order."""
    found = []
    for line in deck.splitlines():
        words = line.split()
        if words[:1] and words[0].lower().startswith("ikick"):
            assert words[1] == "0" and " ".join(words[3:]) == PULSE, line
            found.append(words[2])
    return found


def test_deck_kicks_the_interstage_and_every_cascode_base(tmp_path):
    nets = core_nets(schematic())
    views.write_views("lna", SIZES, tmp_path)
    deck = (tmp_path / "benches" / "lna_kick.sp").read_text()
    cascode = {nets["lna_q1core"]["vcas"], nets["lna_q2core"]["vcas"]}
    expected = [f"xdut.{nets['lna_q1core']['out']}", *[f"xdut.{net}" for net in sorted(cascode)]]
    assert kicks(deck) == expected
    assert f"abs(v(xdut.{nets['lna_q2core']['out']}) - v(xdut.{nets['lna_q2core']['out']})[0])" in deck
    assert "xdut p1 p2 vdd 0 lna\n" in deck
    if len(cascode) == 1:
        assert "which both cores share, so it is kicked once" in deck


def test_separate_cascode_bases_are_kicked_each(tmp_path, monkeypatch):
    blocks = [(cell, name, pins, tuple("vcas2" if net == "vcas" and name == "xcore2" else net for net in nets))
              for cell, name, pins, nets in views.BLOCKS]
    monkeypatch.setattr(views, "BLOCKS", blocks)
    views.write_views("lna", SIZES, tmp_path)
    deck = (tmp_path / "benches" / "lna_kick.sp").read_text()
    assert kicks(deck) == ["xdut.out1", "xdut.vcas", "xdut.vcas2"]
    assert "kicked once" not in deck
    assert "vcas, vcas2, one kick each" in deck


def lines_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}


def test_strap_moves_the_returns_of_each_stage():
    lines = lines_of(kick_strap.with_strap(schematic(), 20, 40, "test"))
    # stage 1 is the unit, whose one gnd pin is port 1's reference at Le's cold end
    assert lines["xstage1"][5] == "gnd_stage1"
    for name in ("XCDEC", "XL3", "XC3", "XLT", "XCT"):
        assert lines[name][2] == "gnd_stage2"
    assert lines["xcore2"][6] == "gnd_stage2"
    # the output port's rppd and the bias cell stay on the pin
    assert lines["XROUT"][2:4] == ["gnd", "gnd"]
    assert lines["xbias"][2] == "gnd"
    assert lines["lstrap_shared"] == ["lstrap_shared", "gnd", "gnd_stage1", "20e-12"]
    assert lines["lstrap_onward"] == ["lstrap_onward", "gnd_stage1", "gnd_stage2", "40e-12"]


def test_strap_in_the_cells_view_moves_each_cell_to_its_stage():
    text = lna_cells.compose(schematic(), lna_cells.read_cells())
    lines = lines_of(kick_strap.with_strap(text, 20, 40, "test"))
    # each coil's lead on gnd in lna_itx has a resistor of its own
    itx_gnd = [words for name, words in lines.items() if name.startswith("Rw_gnd_") and name.endswith("_lna_itx")]
    assert itx_gnd and all(words[1] == "gnd_stage2" for words in itx_gnd)
    assert lines["xstage1"][5] == "gnd_stage1"
    assert "gnd" not in [node for name, words in lines.items() if name.endswith("_lna_itx") for node in words[1:3]]


@pytest.mark.parametrize("shared, onward", [(0, 40), (20, 0), (-20, 40)])
def test_strap_refuses_a_part_of_zero_or_less(shared, onward):
    with pytest.raises(AalnaError, match="both parts must be above zero"):
        kick_strap.with_strap(schematic(), shared, onward, "test")


def test_strap_just_above_zero_is_written():
    assert "lstrap_shared gnd gnd_stage1 0.001e-12" in kick_strap.with_strap(schematic(), 0.001, 40, "test")


def test_strap_refuses_a_missing_or_doubled_return():
    text = schematic()
    line = next(line for line in text.splitlines() if line.startswith("XCT "))
    with pytest.raises(AalnaError, match="0 lines of XCT"):
        kick_strap.with_strap(text.replace(line + "\n", ""), 20, 40, "test")
    with pytest.raises(AalnaError, match="2 lines of XCT"):
        kick_strap.with_strap(text.replace(line, f"{line}\n{line}"), 20, 40, "test")


def test_strap_refuses_a_netlist_without_lna_or_its_ground():
    with pytest.raises(AalnaError, match="0 definitions of subcircuit lna"):
        kick_strap.with_strap(schematic().replace(".subckt lna ", ".subckt lna_top "), 20, 40, "test")
    with pytest.raises(AalnaError, match="has no pin gnd"):
        kick_strap.with_strap(schematic().replace(".subckt lna in out vdd gnd", ".subckt lna in out vdd vss"), 20,
                              40, "test")


def test_run_refuses_a_missing_netlist(tmp_path):
    with pytest.raises(AalnaError, match="none.spice: lna schematic netlist"):
        kick_strap.run(tmp_path, 1, ("tt",), schematic=tmp_path / "none.spice")
