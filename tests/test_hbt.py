import pytest

from aalna import AalnaError
from aalna import hbt
from aalna import kit

SPEC = kit.load_toml(kit.ROOT / "specs" / "lna.toml")


def test_emitter_split():
    assert hbt.emitter_split(8) == (8, 1)
    assert hbt.emitter_split(10) == (10, 1)
    assert hbt.emitter_split(14) == (7, 2)
    assert hbt.emitter_split(30) == (10, 3)
    for bad in (0, 11, 2.5):
        with pytest.raises(AalnaError):
            hbt.emitter_split(bad)


def test_devices_repeat_instances_without_multiplier():
    lines = hbt.devices("q1", "c", "b", "e", 14).splitlines()
    assert lines == ["xq1_0 c b e 0 npn13G2 Nx=7", "xq1_1 c b e 0 npn13G2 Nx=7"]
    assert not any(" m=" in line for line in lines)


def rows(*pairs):
    return [{"ie_ma": ie, "nfmin_db": nf} for ie, nf in pairs]


def test_least_nfmin_both_orders():
    assert hbt.pick_least_nfmin(rows((0.3, 0.81), (0.4, 0.82)))["ie_ma"] == 0.3
    assert hbt.pick_least_nfmin(rows((0.4, 0.82), (0.3, 0.81)))["ie_ma"] == 0.3
    assert hbt.pick_least_nfmin(rows((0.4, 0.80), (0.3, 0.81)))["ie_ma"] == 0.4


def test_least_nfmin_needs_points():
    with pytest.raises(AalnaError, match="no points"):
        hbt.pick_least_nfmin([])


def length_rows(*triples):
    return [{"emitters": n, "ic_ma": ic, "zopt_re_ohm": re} for n, ic, re in triples]


def test_zopt_nearest_both_orders():
    rows_up = length_rows((12, 4.2, 115.0), (14, 4.9, 101.0))
    assert hbt.pick_zopt_nearest(rows_up, 50, 5.4)["emitters"] == 14
    assert hbt.pick_zopt_nearest(list(reversed(rows_up)), 50, 5.4)["emitters"] == 14
    rows_below = length_rows((30, 5.0, 40.0), (24, 5.0, 55.0))
    assert hbt.pick_zopt_nearest(rows_below, 50, 5.4)["emitters"] == 24
    assert hbt.pick_zopt_nearest(list(reversed(rows_below)), 50, 5.4)["emitters"] == 24


def test_zopt_current_cap():
    rows_cap = length_rows((14, 4.9, 101.0), (16, 5.41, 89.0))
    assert hbt.pick_zopt_nearest(rows_cap, 50, 5.4)["emitters"] == 14
    assert hbt.pick_zopt_nearest(rows_cap, 50, 5.41)["emitters"] == 16
    with pytest.raises(AalnaError, match="under 4.8 mA"):
        hbt.pick_zopt_nearest(rows_cap, 50, 4.8)


def test_transformer_ratio_against_reference_design():
    # the reference design's first pass: gm of 0.15 S and Zin of 50 ohm gave n/k of 8.4
    assert hbt.transformer_n_over_k(0.15, 50) == pytest.approx(8.4, abs=0.05)
    ratio = hbt.transformer_n_over_k(0.1223, 50)
    assert ratio * ratio / (ratio + 1) / 0.1223 == pytest.approx(50)
    for gm, zin in ((0, 50), (-0.1, 50), (0.1, 0)):
        with pytest.raises(AalnaError, match="must both be positive"):
            hbt.transformer_n_over_k(gm, zin)


def test_bias_out_of_reach_fails(tmp_path):
    with pytest.raises(AalnaError):
        hbt.noise_point(2, 0.5, SPEC, tmp_path)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "table.csv"
    table.write_text("# written by hand\nie_ma,nfmin_db\n0.3,zero\n")
    with pytest.raises(AalnaError, match="line 2 does not hold numbers"):
        hbt.read_csv(table)
    with pytest.raises(AalnaError, match="file not found"):
        hbt.read_csv(tmp_path / "absent.csv")
