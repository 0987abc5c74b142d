import os
import subprocess

import klayout.db as db
import pytest

from aalna import AalnaError
from aalna import decks
from aalna import kit
from aalna import sizes
from aalna import spice
from aalna import views

SIZES = kit.ROOT / "design" / "lna.sizes.toml"
BENCH = kit.ROOT / "benches" / "lna_bias_op.sp"
NETLISTS = [kit.ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("lna_bias", "lna_q1core", "lna_q2core")]
PORTS = ("vdd", "gnd", "vbias1", "vbias2", "vcas")


def bias_table():
    return dict(kit.load_toml(SIZES)["lna_bias"])


def check(**edits):
    table = bias_table()
    for key, value in edits.items():
        if value is None:
            del table[key]
        else:
            table[key] = value
    return sizes.bias({"lna_bias": table}, "case.toml")


@pytest.mark.parametrize("edits, message", [
    ({"finger_w_um": 0.295}, "finger_w_um = 0.295 must be at least 0.3 um, the least sg13_hv pmos width"),
    ({"mirror_l_um": 0.395}, "mirror_l_um = 0.395 must be at least 0.4 um, the least sg13_hv pmos length"),
    ({"ref_w_um": 0.495}, "ref_w_um = 0.495 must be at least 0.5 um, the least rppd width"),
    ({"ref_l_um": 0.495}, "ref_l_um = 0.495 must be at least 0.5 um, the least rppd length"),
    ({"feed_w_um": 0.495}, "feed_w_um = 0.495 must be at least 0.5 um, the least rppd width"),
    ({"feed1_l_um": 0.495}, "feed1_l_um = 0.495 must be at least 0.5 um"),
    ({"feed2_l_um": 0.495}, "feed2_l_um = 0.495 must be at least 0.5 um"),
    ({"feed1_l_um": 65.102}, "feed1_l_um = 65.102 must be a multiple of 0.005 um"),
    ({"cap_w_um": 2.495}, "cap_w_um = 2.495 must be at least 2.5 um"),
    ({"cap_w_um": 75.005, "cap_l_um": 75.0}, "cap_w_um x cap_l_um = 5625.38 um2 is more than the 5625 um2 of one MIM"),
    ({"bias2_fingers": 0}, "bias2_fingers = 0 must be a whole number of at least 1"),
    ({"cas_fingers": 1.5}, "cas_fingers = 1.5 must be a whole number of at least 1"),
    ({"feed1_segments": 3}, "feed1_segments = 3 must be an even number"),
    ({"ref_segments": 0}, "ref_segments = 0 must be a whole number of at least 1"),
    ({"stack_nx": 11}, "stack_nx = 11 must be a whole number from 1 to 10"),
    ({"step": ""}, "step = '' must be a text"),
    ({"bias1_fingers": None}, "has no 'bias1_fingers'"),
])
def test_sizes_past_a_limit_are_refused(edits, message):
    with pytest.raises(AalnaError, match=rf"case\.toml: \[lna_bias\] {message}"):
        check(**edits)


def test_sizes_at_the_limits_pass():
    checked = check(finger_w_um=0.3, mirror_l_um=0.4, ref_w_um=0.5, ref_l_um=0.5, feed_w_um=0.5, feed1_l_um=0.5,
                    feed2_l_um=0.5, cap_w_um=75.0, cap_l_um=75.0, stack_nx=10, ref_segments=2)
    assert checked["cap_w_um"] * checked["cap_l_um"] == pytest.approx(5625.0)


def test_no_table_is_refused():
    with pytest.raises(AalnaError, match=r"case\.toml: no \[lna_bias\] table"):
        sizes.bias({}, "case.toml")


def draw_layout(tmp_path, sizes_path):
    env = {**os.environ, "PDK": "ihp-sg13g2",
           "KLAYOUT_PATH": str(kit.pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout")}
    gds = tmp_path / "lna_bias.gds"
    result = subprocess.run(["klayout", "-zz", "-r", "layout/lna_bias.py", "-rd", f"sizes={sizes_path}",
                             "-rd", f"gds={gds}"], cwd=kit.ROOT, env=env, capture_output=True, text=True)
    return result, gds


def test_layout_draws_with_labelled_ports(tmp_path):
    result, gds = draw_layout(tmp_path, SIZES)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    assert top.name == "lna_bias"
    labels = set()
    for layer in (layout.find_layer(8, 25), layout.find_layer(30, 25)):
        if layer is not None:
            labels |= {shape.text_string for shape in top.shapes(layer).each() if shape.is_text()}
    assert labels == set(PORTS)


def test_layout_names_a_trunk_that_cannot_land(tmp_path):
    # 10 um caps leave only x 7.2 to 9 um shared by the vcas cap and the drains of its mirror, too little for a trunk
    text = SIZES.read_text().replace("cap_w_um = 30.0\ncap_l_um = 30.0", "cap_w_um = 10.0\ncap_l_um = 10.0")
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    result, gds = draw_layout(tmp_path, path)
    assert result.returncode != 0
    errors = [line for line in result.stderr.splitlines() if line.startswith("layout: error:")]
    assert len(errors) == 1 and "[lna_bias] the vcas trunk finds no straight path" in errors[0], result.stderr
    assert not gds.exists()


def run_bench(tmp_path, extra=""):
    # the committed bench on the schematic netlists at tt, as signoff would assemble it
    title, body = BENCH.read_text().split("\n", 1)
    lines, vdd = decks.corner_lines("tt")
    cells = "".join(path.read_text() for path in NETLISTS)
    body = body.replace(".endc", f"{extra}.endc")
    return spice.run_deck("\n".join([title, *lines, f".param vdd={vdd}", cells, body]), tmp_path,
                          expect=["ibias_ma", "ic1_ma", "ic2_ma", "vbc1_q1_v", "vbc2_q1_v", "vcas_v"])


def test_bench_prints_its_figures():
    printed = [line.split()[1] for line in BENCH.read_text().splitlines() if line.startswith("print ")]
    assert printed == ["ibias_ma", "ic1_ma", "ic2_ma", "vbc1_q1_v", "vbc2_q1_v", "vcas_v"]
    assert "xcore1 in1 emit1 out1 vcas vbias1 0 lna_q1core" in BENCH.read_text()
    assert "xcore2 in2 emit2 out2 vcas vbias2 0 lna_q2core" in BENCH.read_text()


def test_bias_current_by_hand(tmp_path):
    # make test builds the netlists first
    figures = run_bench(tmp_path, "let vref_v = v(xdut.ref)\nprint vref_v\n")
    size = sizes.bias(kit.load_toml(SIZES), str(SIZES))

    # the reference rppd runs from ref to gnd, so the diode's current is v(ref) over the chain
    ref_ohm = size["ref_segments"] * views.rppd_ohm(size["ref_w_um"], size["ref_l_um"])
    iref_ma = figures["vref_v"] / ref_ohm * 1e3
    assert 0.4 < figures["vref_v"] < 1.0

    # the diode and the replica mirrors carry their finger ratio, and the stack's fingers, out of saturation, add up
    # to their own count
    unit = iref_ma / size["ref_fingers"]
    mirrored = unit * (size["ref_fingers"] + size["bias1_fingers"] + size["bias2_fingers"])
    assert mirrored * 0.97 < figures["ibias_ma"] < (mirrored + unit * size["cas_fingers"]) * 1.03
    assert 4.0 < figures["ic1_ma"] < 6.0 and 2.0 < figures["ic2_ma"] < 3.0
