import math
import re

import pytest

from aalna import AalnaError
from aalna import kit
from aalna import passives
from aalna import spice
from aalna import views

SIZES = kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")
COUPLING = kit.ROOT / "models" / "lna_coupling.spice"


@pytest.mark.parametrize("flip", [{"le_leads": "up"}, {"le_emit_lead": "right"}])
def test_flipped_coil_cannot_be_drawn(flip):
    # lna_stage1 draws Le one way only, so the sign of K follows that drawing
    flipped = {**SIZES, "lna_tin": {**SIZES["lna_tin"], **flip}}
    with pytest.raises(AalnaError, match="lna_stage1 draws Le under Lb with its leads down and its emitter lead"):
        views.tin_coupling(flipped)


def test_k_holds_the_leads():
    k, lb, le, figures = views.tin_coupling(SIZES)
    total = math.sqrt((lb + figures["lead_b"]) * (le + figures["lead_e"]))
    assert k * total == pytest.approx(figures["mutual"], rel=1e-9)
    assert abs(k) < abs(figures["mutual"]) / math.sqrt(lb * le)
    geometric = figures["mutual"] / math.sqrt(figures["self_b"] * figures["self_e"])
    assert figures["geometric"] == pytest.approx(geometric)


def test_coupling_file_follows_the_drawing():
    k, _, _, figures = views.tin_coupling(SIZES)
    text = views.coupling_text(SIZES)
    lines = views.read_coupling_text(text)
    assert [line[0] for line in lines] == ["klb_le", "k_l1_l2", "k_l1_l3", "k_l1_lt", "k_l2_l3", "k_l2_lt", "k_l3_lt"]
    assert lines[0][3] == pytest.approx(k, abs=1e-4)
    assert float(re_search(r"\* geometric k (\S+) ", text)) == pytest.approx(figures["geometric"], abs=1e-4)
    assert float(re_search(r"\* model K (\S+) ", text)) == pytest.approx(k, abs=1e-4)


def test_leads_equal_the_extraction():
    # make test builds build/extracted/lna_stage1.spice from the GDS that make layout draws
    _, _, _, figures = views.tin_coupling(SIZES)
    text = (kit.ROOT / "build" / "extracted" / "lna_stage1.spice").read_text()
    for name, lead in (("XLB", figures["lead_b"]), ("XLE", figures["lead_e"])):
        assert float(re_search(rf"^{name} .* lead=(\S+)", text)) == pytest.approx(lead, rel=1e-3)


def coils_deck(lead_b, lead_e, coupling_file):
    tin = SIZES["lna_tin"]
    return "\n".join([
        "Lb and Le of lna_tin with their leads and the committed K line, mutual from the open-circuit voltage at",
        "* 1 GHz, where the coils' own capacitance takes a negligible part",
        ".include inductors.spice",
        ".subckt tin in base emit gnd",
        f"xlb in base 0 inductor w={tin['lb_w_um']}e-6 s={tin['lb_s_um']}e-6 d={tin['lb_d_um']}e-6 "
        f"nr_r={tin['lb_turns']} lead={lead_b:.6g}",
        f"xle emit gnd 0 inductor w={tin['le_w_um']}e-6 s=2.1e-6 d={tin['le_d_um']}e-6 nr_r=1 lead={lead_e:.6g}",
        ".ends tin",
        "xdut in 0 emit 0 tin",
        f".include {coupling_file}",
        "iin 0 in dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1e9 1e9",
        "let m_h = imag(v(emit)) / (2 * pi * 1e9)",
        "print m_h",
        ".endc",
        ".end",
        "",
    ])


def test_committed_k_simulates_the_mutual(tmp_path):
    # the deck holds Lb and Le alone, so it takes the one K line of the file that couples them
    views.read_coupling(COUPLING)
    (tmp_path / "inductors.spice").write_text((kit.ROOT / "models" / "inductors.spice").read_text())
    tin_line = [line for line in COUPLING.read_text().splitlines() if line.startswith("klb_le ")]
    assert len(tin_line) == 1
    # the file names Lb and Le inside lna_stage1, which this deck's xdut stands for
    (tmp_path / "coupling.spice").write_text(tin_line[0].replace("l.xdut.xstage1.", "l.xdut.") + "\n")
    _, _, _, figures = views.tin_coupling(SIZES)
    deck = coils_deck(figures["lead_b"], figures["lead_e"], tmp_path / "coupling.spice")
    simulated = spice.run_deck(deck, tmp_path, expect=["m_h"])["m_h"]
    print(f"simulated mutual {simulated * 1e12:.2f} pH, filament mutual {figures['mutual'] * 1e12:.2f} pH")
    assert simulated == pytest.approx(figures["mutual"], rel=0.01)


def test_missing_coupling_file_fails_the_deck(tmp_path):
    (tmp_path / "inductors.spice").write_text(passives.model_text())
    with pytest.raises(AalnaError, match="ngspice exited"):
        spice.run_deck(coils_deck(3e-12, 20e-12, tmp_path / "absent.spice"), tmp_path, expect=["m_h"])
    with pytest.raises(AalnaError, match="coupling file not found"):
        views.read_coupling(tmp_path / "absent.spice")


@pytest.mark.parametrize("line, message", [
    ("klb_le l.xdut.xlb.l1 l.xdut.xle.l1 abc", "is not a K line"),
    ("klb_le l.xdut.xlb.l1 l.xdut.xle.l1", "is not a K line"),
    ("klb_le l.xdut.xlb.l1 l.xdut.xle.l1 -0.4 0.1", "is not a K line"),
    ("klb_le l.xdut.xlb.l1 l.xdut.xle.l1 -1.0", "magnitude 1 or more"),
    ("klb_le l.xdut.xlb.l1 l.xdut.xle.l1 nan", "magnitude 1 or more"),
    ("* no K line", "no K line"),
])
def test_garbled_coupling_fails(tmp_path, line, message):
    path = tmp_path / "coupling.spice"
    path.write_text(f"* coupling\n{line}\n")
    with pytest.raises(AalnaError, match=message):
        views.read_coupling(path)


def test_coupling_just_inside_one(tmp_path):
    path = tmp_path / "coupling.spice"
    path.write_text("klb_le l.xdut.xlb.l1 l.xdut.xle.l1 -0.9999\n")
    assert views.read_coupling(path) == [("klb_le", "l.xdut.xlb.l1", "l.xdut.xle.l1", -0.9999)]


def coil_names(path):
    return {line.split()[0].lower() for line in path.read_text().splitlines()
            if line[:1] in "xX" and " inductor " in line}


def test_every_coupled_coil_exists_in_both_netlists():
    # make test builds the layout and netlists first; the coupling file names coils as l.xdut.<instance>.l1
    coupled = set()
    for _, first, second, _ in views.read_coupling(COUPLING):
        coupled |= {re.match(r"l\.xdut\.(?:xstage1\.)?(\w+)\.l1", word.lower()).group(1) for word in (first, second)}
    assert coupled == {"xlb", "xle", "xl1", "xl2", "xl3", "xlt"}
    schematic = coil_names(kit.ROOT / "build" / "netlist" / "lna.spice")
    extracted = coil_names(kit.ROOT / "build" / "extracted" / "lna_stage1.spice") | \
        coil_names(kit.ROOT / "build" / "extracted" / "lna_itx.spice")
    assert coupled <= schematic
    assert coupled <= extracted


def re_search(pattern, text):
    match = re.search(pattern, text, re.MULTILINE)
    assert match, pattern
    return match.group(1)
