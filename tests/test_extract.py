import math
import subprocess
import sys

import pytest

from aalna import AalnaError
from aalna import extract
from aalna import kit

import coil_cases

TAN = math.tan(math.pi / 8)


def ring_capacitance_f(d_um, w_um):
    # TopMetal2 octagon ring by hand: area 8 a^2 tan(22.5) and perimeter 16 a tan(22.5) for apothem a
    outer, inner = d_um / 2 + w_um, d_um / 2
    area = 8 * TAN * (outer ** 2 - inner ** 2)
    perimeter = 16 * TAN * (outer + inner)
    return (3.233 * area + 31.175 * perimeter) * 1e-18


def elements(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "RC":
            values[words[0]] = float(words[3])
    return values


def test_lone_coil_against_hand(tmp_path):
    netlist = coil_cases.write_coils(tmp_path / "coils.gds", pair=False)
    out = extract.write(tmp_path / "coils_extracted.spice", "coils", tmp_path / "coils.gds", netlist)
    text = out.read_text()
    assert "XLA a_p__coil a_m__coil 0 inductor w=5e-6 s=2.1e-6 d=60e-6 nr_r=1" in text
    # the model holds the ring less the 2.1 um slot of the leads, whose two cut ends add fringe
    substrate, ends = extract.coil_capacitance_f(60, 5, 2.1, 1)
    slot = (2.1 * (5 * 3.233 + 2 * 31.175) - 2 * 5 * 31.175) * 1e-18
    assert substrate == pytest.approx(ring_capacitance_f(60, 5) - slot, rel=1e-6)
    assert ends == 0
    # the extraction puts on the leads what the drawn track holds beyond the model, so the two add up to it
    values = elements(out)
    leads = values["Cw_XLA_lead_a"] + values["Cw_XLA_lead_b"]
    assert 0 < leads < 0.02 * substrate
    assert substrate + leads == pytest.approx(ring_capacitance_f(60, 5), rel=0.15)


def winding(values):
    if "Cw_XLA_XLB_0" in values:
        return values["Cw_XLA_XLB_0"] + values["Cw_XLA_XLB_1"]
    return values.get("Cw_XLB_XLA_0", 0.0) + values.get("Cw_XLB_XLA_1", 0.0)


def sidewall_af(gap_um, run_um):
    return 227.323 / (gap_um + 1.893) * run_um


def test_coupled_pair_against_hand(tmp_path):
    netlist = coil_cases.write_coils(tmp_path / "pair.gds", pair=True)
    out = extract.write(tmp_path / "pair_extracted.spice", "coils", tmp_path / "pair.gds", netlist)
    values = elements(out)
    # gap 15 um all round, over the outer edge of the inner ring less the outer coil's 2.1 um slot and the
    # 12.1 um where the inner coil's leads leave
    run = 16 * TAN * 35 - 2.1 - 12.1
    assert winding(values) == pytest.approx(sidewall_af(15, run) * 1e-18, rel=0.02)
    assert "lead=" in out.read_text()
    # the inner coil's leads cross under the outer coil on Metal5, so they carry more resistance
    assert values["Rw_b_p"] > values["Rw_a_p"]


def test_winding_from_local_gaps(tmp_path):
    # inner ring of outer apothem 45 um, 2.5 um below the centre of the outer ring of inner apothem 50 um
    netlist = coil_cases.write_coils(tmp_path / "pair.gds", pair=True, inner_d=80, inner_y=-2.5)
    out = extract.write(tmp_path / "pair_extracted.spice", "coils", tmp_path / "pair.gds", netlist)
    side = 2 * 45 * TAN
    drop = 2.5 / math.sqrt(2)
    hand = (sidewall_af(2.5, side - 2.1) + sidewall_af(7.5, side - 12.1) + 2 * sidewall_af(5, side)
            + 2 * sidewall_af(5 - drop, side) + 2 * sidewall_af(5 + drop, side))
    assert winding(elements(out)) == pytest.approx(hand * 1e-18, rel=0.02)
    # the least gap over the whole run is what the extraction took before
    assert winding(elements(out)) < 0.75 * sidewall_af(2.5, side * 8 - 14.2) * 1e-18


@pytest.mark.parametrize("inner_d, coupled", [(50.2, True), (49.8, False)])
def test_winding_reach(tmp_path, inner_d, coupled):
    # gaps of 19.9 and 20.1 um, either side of the 20 um reach
    assert (50 - inner_d / 2 - 5 < extract.WINDING_REACH_UM) == coupled
    netlist = coil_cases.write_coils(tmp_path / "pair.gds", pair=True, inner_d=inner_d)
    out = extract.write(tmp_path / "pair_extracted.spice", "coils", tmp_path / "pair.gds", netlist)
    gap = 50 - inner_d / 2 - 5
    expected = sidewall_af(gap, 16 * TAN * (inner_d / 2 + 5) - 14.2) * 1e-18 if coupled else 0.0
    assert winding(elements(out)) == pytest.approx(expected, rel=0.02)


def test_leads_under_a_coil(tmp_path):
    # each 2.2 um Metal5 lead of the inner coil crosses the 5 um track of the outer coil
    netlist = coil_cases.write_coils(tmp_path / "pair.gds", pair=True)
    out = extract.write(tmp_path / "pair_extracted.spice", "coils", tmp_path / "pair.gds", netlist)
    values = elements(out)
    for net in ("b_p", "b_m"):
        under = values[f"Cw_XLA_{net}_0"] + values[f"Cw_XLA_{net}_1"]
        assert under == pytest.approx(6.425 * 2.2 * 5 * 1e-18, rel=0.01)
    lone = coil_cases.write_coils(tmp_path / "lone.gds", pair=False)
    text = extract.write(tmp_path / "lone.spice", "coils", tmp_path / "lone.gds", lone).read_text()
    assert not [line for line in text.splitlines() if line.startswith("Cw_XLA_a_")]


def bars_layout(pitch_um, layer_b=67):
    # two 20 um bars, 2.2 um wide, pitch_um apart, on nets a (Metal5) and b
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("bars")
    for x, layer, name in ((0.0, 67, "a"), (pitch_um, layer_b, "b")):
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x - 1.1, 0, x + 1.1, 20))
        cell.shapes(layout.layer(layer, 25)).insert(db.DText(name, db.DTrans(db.DVector(x, 10))))
    l2n, wires, _ = extract.connect_stack(layout, cell)
    nets = {net.name: net for net in l2n.netlist().top_circuit().each_net()}
    return l2n, [nets["a"], nets["b"]], wires, layout.dbu


def test_opposite_bars_by_hand():
    l2n, nets, wires, um = bars_layout(7.1)
    figures = extract.lead_figures(l2n, nets, wires, um)
    own = 2e-7 * 20e-6 * (math.log(40 / 2.69) + 0.50049 + 2.69 / 60)
    assert figures["own"] == pytest.approx([own, own])
    # Grover's parallel filaments 20 um long, 7.1 um apart, against the bars at their geometric mean distance
    ratio = 7.1 / 20
    grover = 2e-7 * 20e-6 * (math.asinh(1 / ratio) - math.sqrt(1 + ratio ** 2) + ratio)
    assert figures["mutual"] == pytest.approx(grover, rel=0.02)
    assert figures["lead"] == pytest.approx(2 * own - 2 * figures["mutual"])


def test_stacked_bars_get_no_mutual():
    # b on Metal4 right under a, and b just beside a on Metal4
    l2n, nets, wires, um = bars_layout(0.0, layer_b=50)
    assert extract.lead_figures(l2n, nets, wires, um)["mutual"] == 0
    l2n, nets, wires, um = bars_layout(2.2, layer_b=50)
    assert extract.lead_figures(l2n, nets, wires, um)["mutual"] > 0


def test_capacitance_sum(tmp_path):
    netlist = tmp_path / "x.spice"
    netlist.write_text("* C1 a b 5\n.subckt x a b\nC1 a b 1.5e-15\nCw2 a 0 0.5e-15\nR1 a b 2\n.ends\n")
    assert extract.capacitance_f(netlist) == pytest.approx(2e-15)
    netlist.write_text(".subckt x a b\nC1 a b 1.5f\n.ends\n")
    with pytest.raises(AalnaError, match="does not end in a number"):
        extract.capacitance_f(netlist)
    netlist.write_text(".subckt x a b\nC1 a b\n.ends\n")
    with pytest.raises(AalnaError, match="does not end in a number"):
        extract.capacitance_f(netlist)
    with pytest.raises(AalnaError, match="extracted netlist not found"):
        extract.capacitance_f(tmp_path / "absent.spice")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(AalnaError, match="absent.gds: GDS file not found"):
        extract.write(tmp_path / "x.spice", "coils", tmp_path / "absent.gds", tmp_path / "absent.spice")


@pytest.mark.parametrize("schematic, message", [("absent.spice", "schematic netlist not found"),
                                                (".", "is a folder, not a schematic netlist")])
def test_cli_names_bad_schematic(tmp_path, schematic, message):
    gds = tmp_path / "coils.gds"
    coil_cases.write_coils(gds, pair=False)
    path = tmp_path / schematic
    result = subprocess.run([sys.executable, "-m", "aalna.extract", str(gds), "--cell", "coils", "--schematic",
                             str(path), "--out", str(tmp_path / "x.spice")], cwd=kit.ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [f"extract: error: {path}: {message}"]
    assert not (tmp_path / "x.spice").exists()


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(AalnaError, match="garbled.gds"):
        extract.write(tmp_path / "x.spice", "coils", garbled, tmp_path / "absent.spice")


def test_missing_marker_text_fails(tmp_path):
    netlist = coil_cases.write_coils(tmp_path / "coils.gds", pair=False, marker_text=False)
    with pytest.raises(AalnaError, match="carries no inductor2 text"):
        extract.write(tmp_path / "x.spice", "coils", tmp_path / "coils.gds", netlist)


def test_missing_label_fails(tmp_path):
    netlist = coil_cases.write_coils(tmp_path / "coils.gds", pair=False, label_m=False)
    with pytest.raises(AalnaError, match="no label for port a_m"):
        extract.write(tmp_path / "x.spice", "coils", tmp_path / "coils.gds", netlist)


def test_device_count_mismatch_fails(tmp_path):
    netlist = coil_cases.write_coils(tmp_path / "coils.gds", pair=False)
    netlist.write_text(netlist.read_text().replace(".ends", "XLB a_p a_m sub inductor w=5e-6 s=2.1e-6 d=40e-6 nr_r=1\n.ends"))
    with pytest.raises(AalnaError, match="1 coils in the layout, 2 in"):
        extract.write(tmp_path / "x.spice", "coils", tmp_path / "coils.gds", netlist)


def test_magic_summary_garbled_fails(tmp_path):
    netlist = tmp_path / "magic.spice"
    netlist.write_text(".subckt x a b\nCw0 a b 1.5e-15\nRw0 a b twelve\n.ends\n")
    with pytest.raises(AalnaError, match="does not end in a number"):
        extract.magic_summary(netlist)
    netlist.write_text(".subckt x a b\nCw0 a b 1.5e-15\nCw1 a__x gnd 0.5e-15\nRw0 a a__x 2\n.ends\n")
    capacitance, resistance = extract.magic_summary(netlist)
    assert capacitance["a"] == pytest.approx(2.0)
    assert resistance["a"] == pytest.approx(2.0)


def extracted_unit(folder):
    """lna_stage1 of the fixed case, drawn round the core's GDS and extracted without the core, with the nets of Lb
    and Le as ports so that a deck reaches Le."""
    from aalna import stage1

    case = kit.load_toml(kit.ROOT / "tests" / "cases" / "lna_sizes_case.toml")
    tin, match = case["lna_tin"], case["lna_match"]
    folder.mkdir(parents=True, exist_ok=True)
    layout, _, _ = stage1.draw(case, "case")
    layout.write(str(folder / "lna_stage1.gds"))
    (folder / "lna_stage1.schematic.spice").write_text("\n".join([
        ".subckt lna_stage1 in rfin base emit gnd",
        f"XCIN in rfin cap_cmim w={match['cin_um']}e-6 l={match['cin_um']}e-6 m=1",
        f"XRIN in gnd gnd rppd w={match['pad_w_um']}e-6 l={match['pad_l_um']}e-6 m=1 b=0",
        f"XLB rfin base gnd inductor w={tin['lb_w_um']}e-6 s={tin['lb_s_um']}e-6 d={tin['lb_d_um']}e-6 "
        f"nr_r={tin['lb_turns']} m=1",
        f"XLE emit gnd gnd inductor w={tin['le_w_um']}e-6 s=2.1e-6 d={tin['le_d_um']}e-6 nr_r=1 m=1",
        ".ends", ""]))
    extract.write(folder / "lna_stage1.spice", "lna_stage1", folder / "lna_stage1.gds",
                  folder / "lna_stage1.schematic.spice", drop=(stage1.CORE,))
    return folder / "lna_stage1.spice", tin


def test_extracted_coil_cell_simulates(tmp_path):
    # Le of the fixed case's unit (30 um, under Lb of 99 um); Le seen from its ports is the model L plus its lead
    from aalna import passives, spice

    extracted, tin = extracted_unit(tmp_path / "unit")
    lead = float(re_search(r"^XLE .* lead=(\S+)", extracted.read_text()))
    deck = "\n".join([
        "Le of the extracted lna_stage1 at 20 GHz",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ",
        f".include {kit.ROOT / 'models' / 'inductors.spice'}",
        f".include {extracted}",
        "xdut in rfin base emit 0 lna_stage1",
        "rin in 0 50",
        "rbase base 0 50",
        "iin 0 emit dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 20e9 20e9",
        "let l_ph = imag(v(emit)) / (2 * 3.141592653589793 * 20e9) * 1e12",
        "print l_ph",
        ".endc",
        ".end",
        "",
    ])
    figures = spice.run_deck(deck, tmp_path / "run", expect=["l_ph"])
    inductance = passives.wheeler_inductance_h(tin["le_d_um"], tin["le_w_um"], 2.1, 1) + lead
    # by hand: the capacitance on the emit side (port, coil end, lead, half of the coil model's own and the
    # winding capacitance to Lb, whose ends are near ground through 50 ohm) raises the apparent L by
    # 1 / (1 - w^2 L C)
    emit_side = {"emit", "emit__coil"}
    lines = [line.split() for line in extracted.read_text().splitlines() if line.startswith("C")]
    drawn = sum(float(words[3]) for words in lines if len(emit_side & set(words[1:3])) == 1)
    assert drawn > 0
    capacitance = drawn + extract.coil_capacitance_f(tin["le_d_um"], tin["le_w_um"], 2.1, 1)[0] / 2
    omega = 2 * math.pi * 20e9
    expected = inductance / (1 - omega ** 2 * inductance * capacitance) * 1e12
    print(f"Le {inductance * 1e12:.1f} pH with its lead, {capacitance * 1e15:.2f} fF on the emit side: "
          f"ngspice {figures['l_ph']:.1f} pH, by hand {expected:.1f} pH")
    assert figures["l_ph"] == pytest.approx(expected, rel=0.03)
    assert figures["l_ph"] > inductance * 1e12


def re_search(pattern, text):
    import re
    match = re.search(pattern, text, re.MULTILINE)
    assert match, pattern
    return match.group(1)


def test_coupling_between_nets_by_hand(tmp_path):
    # two 20 um Metal2 wires 1 um apart, and a 10 x 10 um Metal3 plate over Metal1, each pair on two nets
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pair")

    def draw(layer, x1, y1, x2, y2, name=None):
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(x1, y1, x2, y2))
        if name:
            cell.shapes(layout.layer(layer, 25)).insert(db.DText(name, db.DTrans(db.DVector(x1 + 0.1, y1 + 0.1))))

    draw(10, 0, 0, 20, 0.5, "a")
    draw(10, 0, 1.5, 20, 2.0, "b")
    draw(30, 50, 0, 60, 10, "c")
    draw(8, 50, 0, 60, 10, "d")
    gds = tmp_path / "pair.gds"
    layout.write(str(gds))
    summary = extract.net_summary(gds, "pair")
    sidewall = 40.981 / (1.0 - 0.033) * 20 * 1e-3
    overlap = 23.122 * 100 * 1e-3
    substrate_a = (18.180 * 20 * 0.5 + 34.798 * 41) * 1e-3
    assert summary["a"][0] == pytest.approx(substrate_a + sidewall, rel=0.01)
    assert summary["b"][0] - summary["a"][0] == pytest.approx(0, abs=1e-9)
    substrate_c = (11.994 * 100 + 31.352 * 40) * 1e-3
    assert summary["c"][0] == pytest.approx(substrate_c + overlap, rel=0.01)


def test_each_coil_on_a_shared_net_has_its_own_lead():
    # gnd of lna_itx holds the leads of L3 and LT; each runs from the port to its own coil, with the resistance
    # of its own lead, as the schematic's rlead takes it
    from aalna import sizes as checked
    from aalna import views
    import lna_itx

    sizes = kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")
    layout, cell = lna_itx.draw(checked.itx(sizes, "sizes"))
    leads = extract.lead_parasitics(layout, cell, "lna_itx")
    values = elements(kit.input_file(kit.ROOT / "build" / "extracted" / "lna_itx.spice", "lna_itx (make extract)"))
    assert "Rw_gnd" not in values
    own = {}
    for name, nets in views.ITX_COILS.items():
        if "gnd" in nets:
            own[name] = values[f"Rw_gnd_{name}"]
    assert set(own) == {"XL3", "XLT"}
    # the gnd lead alone of each coil: its two leads in series less the lead on its other net
    assert own["XL3"] == pytest.approx(leads[frozenset(("n3", "gnd"))]["r"] - values["Rw_n3"], rel=1e-3)
    assert own["XLT"] == pytest.approx(leads[frozenset(("emit2", "gnd"))]["r"] - values["Rw_emit2"], rel=1e-3)
    assert own["XL3"] > 2 * own["XLT"]


def one_net(tmp_path, boxes, layer=30):
    """A cell of boxes on one metal with one label, its l2n, the labelled net and the wires."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wire")
    for box in boxes:
        cell.shapes(layout.layer(layer, 0)).insert(db.DBox(*box))
    x1, y1 = boxes[0][:2]
    cell.shapes(layout.layer(layer, 25)).insert(db.DText("w", db.DTrans(db.DVector(x1 + 0.1, y1 + 0.1))))
    l2n, wires, cuts = extract.connect_stack(layout, cell)
    net = next(net for net in l2n.netlist().top_circuit().each_net() if net.name == "w")
    return layout, l2n, net, wires, cuts


@pytest.mark.parametrize("height, counted", [(4.4, False), (4.6, True)])
def test_a_pad_within_its_aspect_adds_no_squares(tmp_path, height, counted):
    # a 3 um wide Metal3 box, 1.467 or 1.533 times as tall as wide, about the 1.5 of a via stack's pad
    layout, l2n, net, wires, cuts = one_net(tmp_path, [(0, 0, 3, height)])
    lead = {name: list(l2n.shapes_of_net(net, wires[name], True).merged().each()) for name in extract.STACK}
    resistance = extract.lead_resistance(l2n, net, cuts, [lead])
    # by hand: (P/2)^2 / A - 2 squares of 0.088 ohm for a bar that carries its current along its length
    squares = (3 + height) ** 2 / (3 * height) - 2
    assert resistance == (pytest.approx(0.088 * squares, rel=1e-6) if counted else 0.0)


def test_a_bent_wire_is_two_bars(tmp_path):
    # an L of TopMetal2: a foot 60 by 4 um and a leg 5 by 40 um above its left end
    layout, l2n, net, wires, _ = one_net(tmp_path, [(0, 0, 60, 4), (0, 4, 5, 44)], layer=134)
    bars = extract.net_bars(l2n, net, wires, layout.dbu)
    # the corner square goes to one of the two, so the leg is 40 or 44 um and the foot 60 or 55 um
    (leg, leg_w), (foot, foot_w) = sorted((bar.end_um - bar.start_um, bar.w_um) for bar in bars)
    assert len(bars) == 2 and (leg_w, foot_w) == (pytest.approx(5.0), pytest.approx(4.0))
    assert (round(leg, 3), round(foot, 3)) in ((40.0, 60.0), (44.0, 55.0))
