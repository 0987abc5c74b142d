import os
import re
import subprocess
import tomllib

import pytest

from aalna import kit

CASES = kit.ROOT / "tests" / "cases"
BASE = (CASES / "lna_sizes_case.toml").read_text()
with open(CASES / "layout_sizes_cases.toml", "rb") as handle:
    EDITS = tomllib.load(handle)


# tables whose cell is drawn under another name
DRAWN_AS = {"lna_tin": "lna_stage1"}


def cell_of(case):
    table = re.search(r"\[(\w+)\]", case["says"]).group(1)
    return DRAWN_AS.get(table, table)


def edited(tmp_path, case):
    assert BASE.count(case["old"]) == 1, case["old"]
    path = tmp_path / "sizes.toml"
    path.write_text(BASE.replace(case["old"], case["new"]))
    return path


def make_layout(tmp_path, sizes, cells=None, **settings):
    """make layout, or with cells only those cells' GDS targets, which go through the same rule."""
    env = {**os.environ, "PDK": "ihp-sg13g2", **settings}
    targets = [str(tmp_path / "gds" / f"{cell}.gds") for cell in cells] if cells else ["layout"]
    return subprocess.run(["make", "-s", *targets, f"SIZES={sizes}", f"GDS_DIR={tmp_path / 'gds'}"],
                          cwd=kit.ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("case", EDITS["refused"], ids=lambda case: f"{cell_of(case)}: {case['new'] or 'missing'}")
def test_bad_sizes_stop_layout(tmp_path, case):
    sizes = edited(tmp_path, case)
    result = make_layout(tmp_path, sizes, [cell_of(case)])
    assert result.returncode != 0
    errors = [line for line in result.stderr.splitlines() if line.startswith("layout: error:")]
    assert len(errors) == 1 and errors[0].startswith(f"layout: error: {sizes}: {case['says']}"), result.stderr
    assert "Traceback" not in result.stderr + result.stdout
    assert not (tmp_path / "gds" / f"{cell_of(case)}.gds").exists()


@pytest.mark.parametrize("case", EDITS["drawn"], ids=lambda case: case["old"])
def test_sizes_at_limit_are_drawn(tmp_path, case):
    result = make_layout(tmp_path, edited(tmp_path, case), ["lna_q1core", "lna_q2core"])
    assert result.returncode == 0, result.stderr
    for cell in ("lna_q1core", "lna_q2core"):
        assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0


def test_unknown_kit_refused(tmp_path):
    result = make_layout(tmp_path, kit.ROOT / "design" / "lna.sizes.toml", PDK="nokit")
    assert result.returncode != 0
    assert "PDK=nokit is not supported" in result.stderr


def test_pdk_root_without_kit(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    result = make_layout(tmp_path, kit.ROOT / "design" / "lna.sizes.toml", PDK_ROOT=str(empty))
    assert result.returncode != 0
    assert f"PDK_ROOT={empty} holds no ihp-sg13g2 kit" in result.stderr
    assert "Traceback" not in result.stderr


def test_klayout_path_without_pcells(tmp_path):
    # past the Makefile's guard, the script itself names the setting when the PCell library is missing
    env = {**os.environ, "KLAYOUT_PATH": str(tmp_path)}
    result = subprocess.run(["klayout", "-zz", "-r", "layout/lna_q1core.py", "-rd", "sizes=design/lna.sizes.toml",
                             "-rd", f"gds={tmp_path / 'core.gds'}"], cwd=kit.ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"layout: error: no SG13_dev PCell 'npn13G2': KLAYOUT_PATH={tmp_path}" in result.stderr
    assert not (tmp_path / "core.gds").exists()
