import subprocess
import sys

import pytest

from aalna import AalnaError
from aalna import kit
from aalna import views

SIZES = kit.ROOT / "design" / "lna.sizes.toml"
CASE = kit.ROOT / "tests" / "cases" / "lna_sizes_case.toml"


def test_views_equal_committed(tmp_path):
    for path in views.write_views("lna", SIZES, tmp_path):
        committed = kit.ROOT / path.relative_to(tmp_path)
        assert path.read_text() == committed.read_text(), f"{committed} is stale; run make views"


def test_generator_named_in_first_lines(tmp_path):
    for path in views.write_views("lna", SIZES, tmp_path):
        assert "written by aalna" in "".join(path.read_text().splitlines(True)[:2])


def test_no_multiplier_on_own_cells(tmp_path):
    views.write_views("lna", CASE, tmp_path)
    schematic = (tmp_path / "xschem" / "lna_q1core.sch").read_text()
    assert schematic.count("sg13g2_pr/npn13G2.sym") == 4
    assert " m=2" not in schematic
    core = kit.load_toml(SIZES)["lna_q1core"]
    views.write_views("lna", SIZES, tmp_path / "design")
    schematic = (tmp_path / "design" / "xschem" / "lna_q1core.sch").read_text()
    assert schematic.count("sg13g2_pr/npn13G2.sym") == core["q1_instances"] + core["q2_instances"]


def test_rppd_formula():
    assert views.rppd_ohm(0.5, 3.6) == pytest.approx(1989.802, abs=0.5)
    assert views.rppd_length_um(0.5, views.rppd_ohm(0.5, 3.6)) == pytest.approx(3.6)
    with pytest.raises(AalnaError, match="shorter than the kit minimum"):
        views.rppd_length_um(0.5, 150.0)


def write_sizes(tmp_path, text):
    path = tmp_path / "sizes.toml"
    path.write_text(text)
    return path


GOOD = CASE.read_text()


@pytest.mark.parametrize("old, new, message", [
    ("q1_nx = 8", "q1_nx = 11", "from 1 to 10"),
    ("q1_nx = 8", "q1_nx = 0", "must be a positive number"),
    ("rb_l_um = 3.6", "rb_l_um = -3.6", "must be a positive number"),
    ("q2_instances = 3", "q2_instances = 2.5", "must be a whole number"),
    ("ic_ma = 5.0", "ic_ma = \"five\"", "must be a number"),
    ("ic_ma = 5.0\n", "", "has no 'ic_ma'"),
])
def test_bad_sizes_fail(tmp_path, old, new, message):
    assert old in GOOD
    path = write_sizes(tmp_path, GOOD.replace(old, new))
    with pytest.raises(AalnaError, match=message):
        views.write_views("lna", path, tmp_path / "out")


def test_nx_at_limit_passes(tmp_path):
    path = write_sizes(tmp_path, GOOD.replace("q1_nx = 8", "q1_nx = 10"))
    # two model files and one symbol for every block of the lna schematic come with the views
    assert len(views.write_views("lna", path, tmp_path / "out")) == len(views.VIEWS["lna"]) + 2 + len(views.SYMBOLS)


def test_cli_names_unreadable_file(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "aalna", "views", "lna", "--sizes", str(tmp_path / "absent.toml"),
         "--out", str(tmp_path)], cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "absent.toml: file not found" in result.stderr


def test_stage1_sweep_follows_specification_band(tmp_path):
    spec = tmp_path / "lna.toml"
    spec.write_text((kit.ROOT / "specs" / "lna.toml").read_text().replace("low_ghz = 17.7", "low_ghz = 18.05"))
    views.write_views("lna", SIZES, tmp_path / "out", spec)
    assert "sp lin 33 18.05e9 21.2e9" in (tmp_path / "out" / "benches" / "stage1_sp.sp").read_text()
    assert "noise v(load) vin lin 33 18.05e9 21.2e9" in (tmp_path / "out" / "benches" / "stage1_noise.sp").read_text()


def test_stage2_views_follow_own_table(tmp_path):
    views.write_views("lna", CASE, tmp_path)
    schematic = (tmp_path / "xschem" / "lna_q2core.sch").read_text()
    assert "T {lna_q2core: stage-2 cascode core, fixed case of stage 2 sizes}" in schematic
    assert schematic.count("sg13g2_pr/npn13G2.sym") == 8
    assert "Nx=8" not in schematic and " m=2" not in schematic
    for bench in ("op", "sp", "kick"):
        text = (tmp_path / "benches" / f"lna_q2core_{bench}.sp").read_text()
        assert text.startswith(f"lna_q2core {bench} bench, written by aalna views")
        assert "xdut in emit out vcas vbias 0 lna_q2core\n" in text
        # 2.5 mA over eight emitters
        assert "iref vdd ref 0.3125m\n" in text
    assert "stage-2 mirror" in (tmp_path / "benches" / "lna_q2core_op.sp").read_text()


@pytest.mark.parametrize("old, new, message", [
    ("q1_nx = 4", "q1_nx = 11", r"\[lna_q2core\] q1_nx = 11 must be a whole number from 1 to 10"),
    ("q2_instances = 6", "q2_instances = 0", r"\[lna_q2core\] q2_instances = 0 must be a positive number"),
    ("ic_ma = 2.5\n", "", r"\[lna_q2core\] has no 'ic_ma'"),
    ("[lna_q2core]", "[lna_q2core_old]", r"no \[lna_q2core\] table"),
])
def test_bad_stage2_sizes_fail(tmp_path, old, new, message):
    assert GOOD.count(old) == 1
    path = write_sizes(tmp_path, GOOD.replace(old, new))
    with pytest.raises(AalnaError, match=message):
        views.write_views("lna", path, tmp_path / "out")
