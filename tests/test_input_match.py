import os
import subprocess
import sys

import pytest

from aalna import AalnaError
from aalna import input_match
from aalna import kit
from aalna import sizes
from aalna import spec as specification

BASE = {"lb_turns": 2, "lb_w_um": 5.0, "lb_d_extra_um": 20.0, "le_w_um": 5.0, "le_d_extra_um": 0.0,
        "le_gap_um": 10.0}
SIZES = kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")


def corner_figures(s11, nf):
    return {"s11_max_db": s11, "nf_max_db": nf, "s21_min_db": 12.0}


def test_cost_at_and_past_the_aims():
    at_aims = {"tt": corner_figures(input_match.S11_AIM_DB, input_match.NF_AIM_DB)}
    assert input_match.cost(at_aims) == pytest.approx(0.1 * input_match.NF_AIM_DB)
    past = {"tt": corner_figures(input_match.S11_AIM_DB + 0.5, input_match.NF_AIM_DB + 0.25)}
    assert input_match.cost(past) == pytest.approx(0.5 + 2 * 0.25 + 0.1 * (input_match.NF_AIM_DB + 0.25))


@pytest.mark.parametrize("first, second", [((-8.0, 2.0), (-11.0, 2.9)), ((-11.0, 2.9), (-8.0, 2.0))])
def test_worst_corner_in_both_orders(first, second):
    figures = {"tt": corner_figures(*first), "slow_hot": corner_figures(*second)}
    assert input_match.worst_corner(figures, "s11_max_db") == ("tt" if first[0] > second[0] else "slow_hot")
    assert input_match.worst_corner(figures, "nf_max_db") == ("tt" if first[1] > second[1] else "slow_hot")
    assert input_match.cost(figures) == pytest.approx(4.0 + 2 * 0.3 + 0.29)


def test_candidate_is_drawn_as_the_unit():
    tin = sizes.tin({"lna_tin": input_match.candidate(BASE)}, "candidate")
    assert (tin["placement"], tin["le_leads"], tin["le_emit_lead"], tin["le_gap_um"]) == ("under", "down", "left", 10.0)
    point = input_match.lumped_point(tin, 14, 5.0, specification.load(kit.ROOT / "specs" / "lna.toml"), SIZES)
    assert point["lb_lead_h"] > 0 and point["le_lead_h"] > 0
    assert 0 < abs(point["k"]) < 1


@pytest.mark.parametrize("placement", ["inside", "beside"])
def test_old_placements_refused(placement):
    tin = {**input_match.candidate(BASE), "placement": placement}
    with pytest.raises(AalnaError) as error:
        sizes.tin({"lna_tin": tin}, "candidate")
    assert str(error.value) == (f"candidate: [lna_tin] placement = '{placement}' cannot be drawn; lna_stage1 draws "
                                "Le under Lb only (placement = 'under')")


@pytest.mark.parametrize("gap, refused", [(2.0, False), (1.99, True)])
def test_gap_limit(gap, refused):
    tin = input_match.candidate({**BASE, "le_gap_um": gap})
    if refused:
        with pytest.raises(AalnaError, match="le_gap_um = 1.99 must be at least 2.0"):
            sizes.tin({"lna_tin": tin}, "candidate")
    else:
        assert sizes.tin({"lna_tin": tin}, "candidate")["le_gap_um"] == gap


def test_seed_follows_the_first_pass_ratio():
    small, large = input_match.seed_parameters(5.0), input_match.seed_parameters(8.0)
    assert small["lb_d_extra_um"] < large["lb_d_extra_um"]


def test_short_search_leaves_sizes_alone(tmp_path):
    committed = (kit.ROOT / "design" / "lna.sizes.toml").read_bytes()
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run([sys.executable, "-m", "aalna", "sweep", "lna", "input-match", "--short", "--trials", "3",
                             "--workers", "2", "--out", str(tmp_path)], cwd=kit.ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert "against the flow's first pass of 6.99" in result.stdout
    rows = (tmp_path / "input_match_short.csv").read_text().splitlines()
    assert rows[0].startswith("# written by aalna sweep lna input-match --short (TPE, seed 20261222, 3 trials)")
    assert len(rows) >= 3
    assert (tmp_path / "input_match_short.png").stat().st_size > 0
    assert (tmp_path / "input_match_short.db").stat().st_size > 0
    assert (kit.ROOT / "design" / "lna.sizes.toml").read_bytes() == committed


def test_zero_trials_refused():
    result = subprocess.run([sys.executable, "-m", "aalna", "sweep", "lna", "input-match", "--short", "--trials", "0"],
                            cwd=kit.ROOT, env={**os.environ, "PDK": "ihp-sg13g2"}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "--trials 0 must be at least 1" in result.stderr
