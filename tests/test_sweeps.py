import pytest

from aalna import hbt
from aalna import kit

import sweep_cases

CASES = kit.ROOT / "tests" / "cases"


def same_rows(new, committed):
    assert len(new) == len(committed)
    for fresh, old in zip(new, committed):
        for key, value in old.items():
            assert fresh[key] == pytest.approx(value, rel=2e-3, abs=2e-3), key


def test_short_sweeps_match_cases(tmp_path):
    jc_rows, length_rows, nk_row = sweep_cases.short_sweeps(tmp_path)
    same_rows(jc_rows, hbt.read_csv(CASES / "nfmin_vs_jc_short.csv"))
    same_rows(length_rows, hbt.read_csv(CASES / "zopt_vs_emitter_short.csv"))
    same_rows([nk_row], hbt.read_csv(CASES / "transformer_nk_short.csv"))
    for name in ("nfmin_vs_jc_short", "zopt_vs_emitter_short", "transformer_nk_short"):
        assert (tmp_path / f"{name}.png").stat().st_size > 0


def test_committed_sizes_follow_the_flow():
    sizes = kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")
    core = sizes["lna_q1core"]
    emitters = sizes["input_match"]["emitters"]
    assert core["q1_nx"] * core["q1_instances"] == emitters
    assert core["q2_nx"] * core["q2_instances"] == 3 * emitters
    assert core["ic_ma"] == pytest.approx(sizes["zopt_vs_emitter"]["emitters"] * sizes["nfmin_vs_jc"]["ie_ma"])
    assert sizes["zopt_vs_emitter"]["ic_ma"] <= sizes["zopt_vs_emitter"]["current_cap_ma"]
