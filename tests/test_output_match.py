import pytest

from aalna import AalnaError
from aalna import kit
from aalna import lna
from aalna import output_match
from aalna import spec as specification


def row(d, w, c, s21, rejection):
    return {"d_um": d, "w_um": w, "c_um": c, "s21_min_db": s21, "rejection_db": rejection, "s22_max_db": -2.0}


def test_choice_takes_the_most_margin_in_both_orders():
    # margins are the lesser of the two rows: 21.0 for the first point, 21.5 for the second
    first, second = row(200, 4, 6, 21.0, 24.0), row(240, 6, 8, 23.0, 21.5)
    assert output_match.choice([first, second]) is second
    assert output_match.choice([second, first]) is second


def test_choice_breaks_a_tie_with_the_smaller_coil():
    small, large = row(200, 4, 6, 22.0, 22.0), row(240, 4, 6, 22.0, 23.0)
    assert output_match.choice([large, small]) is small
    assert output_match.choice([small, large]) is small


def test_choice_of_nothing_fails():
    with pytest.raises(AalnaError, match="no point"):
        output_match.choice([])


def test_pad_path_and_block_by_hand():
    # rppd of 0.5 x 11 um: 70 / 0.5 + 260 x 11 / 0.506 = 5792 ohm; 6 um of cap_cmim is 54 fF of area and 0.96 fF of edge
    assert output_match.pad_ohm() == pytest.approx(140 + 260 * 11 / 0.506, rel=1e-6)
    assert output_match.reactance_ohm(6.0) == pytest.approx(1 / (2 * 3.141592653589793 * 20e9 * 54.96e-15),
                                                            rel=1e-6)


def test_one_point_replaces_choke_and_block(tmp_path, monkeypatch):
    # stage 1 and stage 2 as make all leaves them, one grid point at tt
    monkeypatch.setattr(output_match, "D_UM", (320.0,))
    monkeypatch.setattr(output_match, "W_UM", (4.0,))
    monkeypatch.setattr(output_match, "C_UM", (6.0,))
    monkeypatch.setattr(output_match, "CORNERS", ("tt",))
    netlists = [kit.ROOT / "build" / "extracted" / "lna_stage1.spice", kit.ROOT / "build" / "extracted" / "lna_itx.spice",
                kit.ROOT / "build" / "netlist" / "lna_q2core.spice"]
    sizes = lna.read_sizes(kit.ROOT / "design" / "lna.sizes.toml")
    spec = specification.load(kit.ROOT / "specs" / "lna.toml")
    rows = output_match.sweep(sizes, spec, netlists, tmp_path)
    assert len(rows) == 1
    deck = (tmp_path / "d320_w4_c6" / "tt" / "twostage_sp.sp").read_text()
    assert "lchoke" not in deck and "cblock2" not in deck
    assert "xcout out2 pad cap_cmim w=6.0e-6 l=6.0e-6" in deck
    assert rows[0]["s21_min_db"] > 15
