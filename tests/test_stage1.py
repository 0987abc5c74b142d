"""lna_stage1: its feeds as drawn, and the composed extraction (make test builds the layout and the extraction)."""
import math
import re

import pytest

from aalna import AalnaError
from aalna import decks
from aalna import kit
from aalna import spice
from aalna import stage1

SIZES = kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")
COMPOSED = kit.ROOT / "build" / "extracted" / "lna_stage1.spice"
SCHEMATIC = kit.ROOT / "build" / "netlist" / "lna_stage1.spice"
CORE = kit.ROOT / "build" / "extracted" / "lna_q1core.spice"


def test_committed_feeds_are_within_the_limit():
    _, _, drawn = stage1.draw(SIZES)
    figures = stage1.feed_figures(drawn["feeds"])
    print("\n".join(stage1.feed_lines(figures)))
    assert set(figures) == {"base", "emit", "gnd", "rfin"}
    assert stage1.long_feeds(figures) == []
    assert all(0 < item["length_um"] <= stage1.FEED_LIMIT_UM for item in figures.values())


def test_a_feed_just_past_the_limit_is_named():
    figures = {"base": {"coil": "XLB", "length_um": 20.0}, "emit": {"coil": "XLE", "length_um": 20.01}}
    assert stage1.long_feeds(figures) == ["feed emit of XLE is 20.01 um long, over 20 um"]
    figures = {"emit": {"coil": "XLE", "length_um": 20.01}, "base": {"coil": "XLB", "length_um": 20.0}}
    assert stage1.long_feeds(figures) == ["feed emit of XLE is 20.01 um long, over 20 um"]


def kit_table():
    """Metal1's sheet resistance (ohm/sq), area (aF/um2) and perimeter (aF/um) capacitance, and each via's cut
    resistance (ohm), as the first (typical) entries of the kit's Magic extraction rules give them."""
    path = kit.input_file(kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech",
                          "the kit's Magic extraction rules")
    text = path.read_text()

    def first(pattern):
        match = re.search(pattern, text, re.MULTILINE)
        assert match, pattern
        return float(match.group(1))

    table = {"sheet": first(r"^\s*resist \(allm1\)/metal1\s+(\S+)") / 1000,
             "area": first(r"^\s*defaultareacap\s+allm1 metal1\s+(\S+)"),
             "fringe": first(r"^\s*defaultperimeter\s+allm1 metal1\s+(\S+)")}
    for index, name in enumerate(("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"), start=1):
        table[name] = first(rf"^\s*contact via{index}\s+(\S+)") / 1000
    return table


def bar_ph(length_um, width_um, thickness_um):
    # the Rosa formula of a straight bar, L = 2 l (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l)) nH with l in cm
    l_cm = length_um * 1e-4
    return 2 * l_cm * (math.log(2 * l_cm / ((width_um + thickness_um) * 1e-4)) + 0.5
                       + (width_um + thickness_um) * 1e-4 / (3 * l_cm)) * 1e3


def cuts(side_um, cut, space, enclosure):
    return int((side_um - 2 * enclosure + space) / (cut + space) + 1e-9)


def test_gnd_feed_agrees_with_a_hand_calculation():
    """The Metal1 strap from Le's substrate tie to Q1's guard ring, and the tie's stack, by hand from the kit's
    table: R of the strap's squares and of each cut level, C by area and perimeter, L by the bar formula."""
    _, _, drawn = stage1.draw(SIZES)
    feed = drawn["feeds"]["gnd"]
    [(metal, (x1, y1, x2, y2), axis)] = feed["pieces"]
    assert metal == "Metal1" and axis == "x"
    length, width = x2 - x1, y2 - y1
    table = kit_table()
    tie = feed["vias"][0][1]
    side = tie[2] - tie[0]
    counts = {name: cuts(side, 0.19, 0.29, 0.3) ** 2 for name in ("Via1", "Via2", "Via3", "Via4")}
    counts["TopVia1"] = cuts(side, 0.42, 0.42, 0.42) ** 2
    counts["TopVia2"] = cuts(side, 0.9, 1.06, 0.5) ** 2
    r_hand = table["sheet"] * length / width + sum(table[name] / count for name, count in counts.items())
    c_hand_ff = (table["area"] * length * width + table["fringe"] * 2 * (length + width)) / 1000
    l_hand_ph = bar_ph(length, width, 0.42)
    figures = stage1.feed_figures({"gnd": feed})["gnd"]
    print(f"gnd feed {length:.2f} x {width:.2f} um of Metal1 and the tie's stack: R {figures['r_ohm']:.4f} ohm "
          f"(hand {r_hand:.4f}), C {figures['c_f'] * 1e15:.3f} fF (hand {c_hand_ff:.3f}), L {figures['l_h'] * 1e12:.3f} "
          f"pH (hand {l_hand_ph:.3f})")
    assert figures["r_ohm"] == pytest.approx(r_hand, rel=0.05)
    assert figures["c_f"] * 1e15 == pytest.approx(c_hand_ff, rel=0.05)
    assert figures["l_h"] * 1e12 == pytest.approx(l_hand_ph, rel=0.05)


def composed_lines():
    _, lines = stage1.subckt_body(COMPOSED, stage1.CELL)
    return lines


def test_composed_extraction_matches_the_schematic():
    lines = composed_lines()
    assert stage1.compare(stage1.schematic_devices(SCHEMATIC), stage1.devices(lines, "composed"), "composed") == 14
    # the core's elements are there under the instance name, its ports on the unit's nets
    assert any(line.startswith("Xxcore1_") and " base emit gnd npn13g2" in line.lower() for line in lines)


def test_a_dropped_device_is_refused():
    lines = [line for line in composed_lines() if not line.startswith("XRIN ")]
    with pytest.raises(AalnaError, match="missing rppd on gnd in gnd"):
        stage1.compare(stage1.schematic_devices(SCHEMATIC), stage1.devices(lines, "cut"), "cut")
    core = next(line for line in composed_lines() if line.startswith("Xxcore1_") and "npn13g2" in line.lower())
    lines = [line for line in composed_lines() if line != core]
    with pytest.raises(AalnaError, match="missing npn13g2"):
        stage1.compare(stage1.schematic_devices(SCHEMATIC), stage1.devices(lines, "cut"), "cut")


def test_two_joined_nets_are_refused():
    lines = composed_lines() + ["Rjoin emit gnd 0.01"]
    with pytest.raises(AalnaError, match="does not match the schematic"):
        stage1.compare(stage1.schematic_devices(SCHEMATIC), stage1.devices(lines, "joined"), "joined")


def test_a_size_just_past_one_percent_is_refused():
    rin = next(line for line in composed_lines() if line.startswith("XRIN "))
    written = re.search(r" l=(\S+)", rin).group(1)
    length = float(written)
    for scale, fails in ((1.009, False), (1.011, True)):
        lines = [line.replace(f" l={written}", f" l={length * scale:.6g}") if line == rin else line
                 for line in composed_lines()]
        if fails:
            with pytest.raises(AalnaError, match="has the schematic's l"):
                stage1.compare(stage1.schematic_devices(SCHEMATIC), stage1.devices(lines, "sized"), "sized")
        else:
            stage1.compare(stage1.schematic_devices(SCHEMATIC), stage1.devices(lines, "sized"), "sized")


def test_a_garbled_or_missing_netlist_is_refused(tmp_path):
    with pytest.raises(AalnaError, match="no kit device"):
        stage1.devices(composed_lines() + ["Xbad a b c mystery"], "garbled")
    with pytest.raises(AalnaError, match="not a two-node element"):
        stage1.devices(composed_lines() + ["Rw_half a"], "garbled")
    cut = tmp_path / "cut.spice"
    cut.write_text(COMPOSED.read_text().replace(".ends lna_stage1", ""))
    with pytest.raises(AalnaError, match="no complete .subckt"):
        stage1.subckt_body(cut, stage1.CELL)
    with pytest.raises(AalnaError, match="not found"):
        stage1.subckt_body(tmp_path / "absent.spice", stage1.CELL)


def test_composed_core_alone_agrees_with_signoff_in_gain(tmp_path):
    """The composer on a unit that holds the core alone, against signoff's RC extraction of the core that it
    takes, in the core's operating power gain at 20 GHz at tt (benches/lna_q1core_sp.sp)."""
    own = tmp_path / "own.spice"
    own.write_text(".subckt lna_q1core base emit out1 vcas vbias gnd\n.ends lna_q1core\n")
    composed = stage1.compose(own, CORE, tmp_path / "lna_q1core.spice", cell="lna_q1core")
    text = (kit.ROOT / "benches" / "lna_q1core_sp.sp").read_text()
    gains = {}
    for name, netlist in (("signoff", CORE), ("composed", composed)):
        gains[name] = spice.run_deck(decks.corner_deck(text, "tt", [netlist]), tmp_path / name, name="core_sp",
                                     expect=("gp_20g_db",))["gp_20g_db"]
    print(f"core gain at 20 GHz: signoff's extraction {gains['signoff']:.3f} dB, composed {gains['composed']:.3f} dB")
    assert gains["composed"] == pytest.approx(gains["signoff"], abs=0.1)
    assert gains["signoff"] > 10


def rppd_cell(heads=True):
    """An rppd of 0.5 by 11 um as layout/lna_stage1.py draws RIN, its heads labelled a and b on Metal1."""
    import klayout.db as db
    import lna_stage1
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("r")
    bottom, top = lna_stage1.rppd(cell, 0.0, 0.0, 11.0)
    for name, head in (("a", bottom), ("b", top)):
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, db.DTrans(db.DVector((head[0] + head[2]) / 2,
                                                                                    (head[1] + head[3]) / 2))))
    if not heads:
        poly = layout.layer(5, 0)
        first = next(iter(cell.shapes(poly).each()))
        cell.shapes(poly).erase(first)
    return layout, cell


def test_rppd_is_found_with_its_size_and_nets():
    from aalna import extract
    layout, cell = rppd_cell()
    l2n, wires, _ = extract.connect_stack(layout, cell)
    [found] = extract.find_resistors(layout, cell, l2n, wires, "r")
    assert (found["w"], found["l"]) == (pytest.approx(0.5), pytest.approx(11.0))
    assert [net.name for net in found["terminals"]] == ["a", "b"]


def test_rppd_without_a_head_is_refused():
    from aalna import extract
    layout, cell = rppd_cell(heads=False)
    l2n, wires, _ = extract.connect_stack(layout, cell)
    with pytest.raises(AalnaError, match="has 1 heads, not 2"):
        extract.find_resistors(layout, cell, l2n, wires, "r")
