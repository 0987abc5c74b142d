import math
import os
import re
import subprocess
import tomllib

import pytest

from aalna import AalnaError
from aalna import extract
from aalna import kit
from aalna import sizes as checked
from aalna import views

import lna_itx

CASES = kit.ROOT / "tests" / "cases"
BASE = (CASES / "lna_sizes_case.toml").read_text()
with open(CASES / "itx_sizes_cases.toml", "rb") as handle:
    EDITS = tomllib.load(handle)
CASE = tomllib.loads(BASE)
SIZES = kit.ROOT / "design" / "lna.sizes.toml"
EXTRACTED = kit.ROOT / "build" / "extracted" / "lna_itx.spice"
SCHEMATIC = kit.ROOT / "build" / "netlist" / "lna_itx.spice"
SIDES = {"XL1": "l1_out_lead", "XL2": "l2_base_lead", "XL3": "l3_cap_lead", "XLT": "lt_emit_lead"}


def edited(case):
    text = BASE
    for old, new in case["edits"]:
        assert text.count(old + "\n") == 1, old
        text = text.replace(old + "\n", new + "\n")
    return text


def name_of(case):
    return " ".join(new or f"no {old.split()[0]}" for old, new in case["edits"])


@pytest.mark.parametrize("case", EDITS["refused"], ids=name_of)
def test_bad_sizes_refused(case):
    with pytest.raises(AalnaError) as error:
        checked.itx(tomllib.loads(edited(case)), "case")
    assert str(error.value).startswith(f"case: {case['says']}")


@pytest.mark.parametrize("case", EDITS["drawn"], ids=name_of)
def test_sizes_at_limit_are_drawn(case):
    size = checked.itx(tomllib.loads(edited(case)), "case")
    _, cell = lna_itx.draw(size)
    assert not cell.bbox().empty()


def test_layout_script_names_the_refused_size(tmp_path):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text(BASE.replace("gap_um = 7.0\n", "gap_um = 6.89\n"))
    env = {**os.environ, "KLAYOUT_PATH": str(kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout")}
    result = subprocess.run(["klayout", "-zz", "-r", "layout/lna_itx.py", "-rd", f"sizes={sizes}", "-rd",
                             f"gds={tmp_path / 'itx.gds'}"], cwd=kit.ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.strip().splitlines() == [f"layout: error: {sizes}: [lna_itx] gap_um = 6.89 must be at least "
                                                  "6.9 um, the room for a lead and its via stack down to Metal5"]
    assert not (tmp_path / "itx.gds").exists()


def test_parts_kept_clear():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    marker = db.Region(db.Box(0, 0, 10000, 10000))
    lna_itx.check_clear(layout, {"C3": [(13.0, 0, 20.0, 10.0)], "CT": [(23.0, 0, 30.0, 10.0)]}, marker)
    with pytest.raises(AalnaError, match="C3 comes within 3.0 um of a coil"):
        lna_itx.check_clear(layout, {"C3": [(12.99, 0, 20.0, 10.0)]}, marker)
    with pytest.raises(AalnaError, match="C3 and CT come within 3.0 um of each other"):
        lna_itx.check_clear(layout, {"C3": [(13.0, 0, 20.0, 10.0)], "CT": [(22.99, 0, 30.0, 10.0)]}, marker)


def test_own_cmim_equals_the_kit_pcell(tmp_path):
    # the cell is drawn in the sizer's own Python too, where the kit's PCells are not loaded
    script = tmp_path / "compare.py"
    script.write_text("\n".join([
        "import sys",
        f"sys.path[:0] = [{str(kit.ROOT / 'layout')!r}, {str(kit.ROOT)!r}]",
        "import klayout.db as db",
        "import lna_itx",
        "layout = db.Layout()",
        "layout.dbu = 0.001",
        "for w, l in ((2.5, 2.5), (9.195, 9.195), (12.17, 5.0), (35.0, 35.0), (40.005, 75.0)):",
        "    kit = layout.create_cell('cmim', 'SG13_dev', {'w': f'{w}u', 'l': f'{l}u'})",
        "    own = layout.create_cell('own')",
        "    lna_itx.draw_cmim(own, 0.0, 0.0, w, l)",
        "    for layer in ((36, 0), (129, 0), (67, 0), (126, 0)):",
        "        a, b = (db.Region(c.begin_shapes_rec(layout.layer(*layer))) for c in (kit, own))",
        "        print(w, l, layer, a.count(), (a ^ b).is_empty())",
    ]))
    env = {**os.environ, "KLAYOUT_PATH": str(kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout")}
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert result.returncode == 0 and len(lines) == 20, result.stderr
    assert all(line.endswith(" True") and not line.split()[-2] == "0" for line in lines), result.stdout


def devices(path):
    return {words[0]: words for words in (line.split() for line in path.read_text().splitlines())
            if words and words[0][0] in "xX"}


def test_extraction_names_devices_as_the_schematic():
    # make test builds both netlists from design/lna.sizes.toml
    drawn, wanted = devices(EXTRACTED), devices(SCHEMATIC)
    assert sorted(drawn) == sorted(wanted) == ["XC3", "XCDEC", "XCT", "XL1", "XL2", "XL3", "XLT"]
    assert sorted(name for name, words in drawn.items() if words[4:5] == ["inductor"]) == ["XL1", "XL2", "XL3", "XLT"]
    for name in ("XC3", "XCDEC", "XCT"):
        assert drawn[name][1:4] == wanted[name][1:4]
        for key in ("w", "l"):
            value = {word.split("=")[0]: float(word.split("=")[1]) for word in drawn[name][4:]}[key]
            assert value == pytest.approx(float(re.search(rf" {key}=(\S+)", " ".join(wanted[name])).group(1)))
    for name in ("XL1", "XL2", "XL3", "XLT"):
        assert [node.split("__")[0] for node in drawn[name][1:3]] == wanted[name][1:3]


def extract_with(tmp_path, schematic_edit):
    size = checked.itx(CASE, "case")
    layout, _ = lna_itx.draw(size)
    gds = tmp_path / "lna_itx.gds"
    layout.write(str(gds))
    schematic = tmp_path / "lna_itx.schematic.spice"
    schematic.write_text(schematic_edit("\n".join([
        ".subckt lna_itx out1 vdd base2 emit2 gnd",
        "XL1 out1 vdd sub inductor w=5e-6 s=10.3e-6 d=130e-6 nr_r=1",
        "XL2 base2 cold sub inductor w=4e-6 s=2.1e-6 d=95.8e-6 nr_r=2",
        "XCDEC cold gnd cap_cmim w=35e-6 l=35e-6 m=1",
        "XL3 n3 gnd sub inductor w=5e-6 s=2.1e-6 d=154e-6 nr_r=1",
        "XC3 n3 gnd cap_cmim w=9.3e-6 l=9.3e-6 m=1",
        "XLT emit2 gnd sub inductor w=5e-6 s=2.1e-6 d=40e-6 nr_r=1",
        "XCT emit2 gnd cap_cmim w=18e-6 l=18e-6 m=1",
        ".ends",
        "",
    ])))
    return extract.write(tmp_path / "lna_itx.spice", "lna_itx", gds, schematic)


def test_extracted_case(tmp_path):
    text = extract_with(tmp_path, lambda text: text).read_text()
    assert "XC3 n3 gnd cap_cmim w=9.3e-6 l=9.3e-6" in text
    assert "XCDEC cold gnd cap_cmim w=35e-6 l=35e-6" in text
    # CDEC's top plate faces its own bottom plate, 49 fF that the wire capacitance must leave to the device
    coupling = re.search(r"^Cw_cold_gnd \S+ \S+ (\S+)", text, re.MULTILINE)
    assert coupling is None or float(coupling.group(1)) < 1e-15


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XC3 n3 gnd", "XC3 gnd n3"), "the top plate of XC3 .* is on n3"),
    (lambda text: text.replace("XCT emit2 gnd cap_cmim w=18e-6 l=18e-6 m=1\n", ""), "3 cap_cmim in the layout, 2 in"),
    (lambda text: text.replace("XCT emit2 gnd", "XCT base2 gnd"), "3 cap_cmim in the layout, 3 in .* 2 matched"),
])
def test_extraction_refuses_a_wrong_cap(tmp_path, edit, message):
    with pytest.raises(AalnaError, match=message):
        extract_with(tmp_path, edit)


def test_mim_without_vmim_fails():
    layout, cell = lna_itx.draw(checked.itx(CASE, "case"))
    cell.shapes(layout.layer(*lna_itx.VMIM)).clear()
    l2n, _, wires, _ = extract.find_coils(layout, cell, "case")
    with pytest.raises(AalnaError, match="has no Vmim, so its top plate is open"):
        extract.find_caps(layout, cell, l2n, wires, "case")


def test_centre_lines_start_at_the_first_pin():
    size = checked.itx(CASE, "case")
    layout, cell = lna_itx.draw(size)
    _, found, _, _ = extract.find_coils(layout, cell, "case")
    for name, path in lna_itx.centre_lines(size).items():
        for item in found:
            nets = [net.name for net in item["terminals"]]
            if set(nets) != set(views.ITX_COILS[name]):
                continue
            distance = [math.dist(path[0], (point.x, point.y)) for _, point in item["starts"]]
            assert nets[distance.index(min(distance))] == views.ITX_COILS[name][0], name
            assert min(distance) < 2.0


@pytest.mark.parametrize("coil", list(SIDES))
def test_flipped_coil_reverses_its_couplings(coil):
    k, _ = views.itx_coupling(CASE)
    side = CASE["lna_itx"][SIDES[coil]]
    flipped = {**CASE, "lna_itx": {**CASE["lna_itx"], SIDES[coil]: "right" if side == "left" else "left"}}
    k_flipped, _ = views.itx_coupling(flipped)
    assert len(k) == 6
    for pair, value in k.items():
        if coil in pair:
            assert k_flipped[pair] * value < 0, pair
            assert abs(k_flipped[pair]) == pytest.approx(abs(value), rel=0.05)
        else:
            assert k_flipped[pair] == pytest.approx(value, rel=1e-9), pair


def test_k_holds_the_leads():
    k, figures = views.itx_coupling(CASE)
    for (first, second), value in k.items():
        total = math.sqrt((figures["wheeler"][first] + figures["leads"][first])
                          * (figures["wheeler"][second] + figures["leads"][second]))
        assert value * total == pytest.approx(figures["mutual"][(first, second)], rel=1e-9)
    # concentric turns couple strongly, the tank beside them weakly
    assert abs(k[("XL1", "XL2")]) > 0.3 and abs(k[("XL1", "XL3")]) > 0.3
    assert max(abs(k[pair]) for pair in k if "XLT" in pair) < 0.05


def test_leads_equal_the_extraction():
    leads = views.itx_leads(kit.load_toml(SIZES))
    text = EXTRACTED.read_text()
    for name, lead in leads.items():
        assert float(re.search(rf"^{name} .* lead=(\S+)", text, re.MULTILINE).group(1)) == pytest.approx(lead, rel=1e-3)


def test_coupling_lines():
    k, _ = views.itx_coupling(CASE)
    lines = views.itx_coupling_lines(CASE, "xdut")
    assert lines[0] == f"k_l1_l2 l.xdut.xl1.l1 l.xdut.xl2.l1 {k[('XL1', 'XL2')]:.4f}"
    parsed = views.read_coupling_text("\n".join(lines))
    assert [name for name, _, _, _ in parsed] == ["k_l1_l2", "k_l1_l3", "k_l1_lt", "k_l2_l3", "k_l2_lt", "k_l3_lt"]
