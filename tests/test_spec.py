import subprocess
import sys
import tomllib

import pytest

from aalna import AalnaError
from aalna import kit
from aalna import spec

CASES = kit.ROOT / "tests" / "cases"
BASE = (kit.ROOT / "specs" / "lna.toml").read_text()
with open(CASES / "spec_cases.toml", "rb") as handle:
    EDITS = tomllib.load(handle)


def edited(tmp_path, case):
    assert BASE.count(case["old"]) == 1, case["old"]
    path = tmp_path / "lna.toml"
    path.write_text(BASE.replace(case["old"], case["new"]))
    return path


def test_committed_spec_reads():
    checked = spec.load(kit.ROOT / "specs" / "lna.toml")
    assert checked["band"] == {"low_ghz": 17.7, "high_ghz": 21.2}
    assert checked["stop_band"] == {"low_ghz": 27.0, "high_ghz": 30.0}
    assert spec.stage1_current_cap_ma(checked) == pytest.approx(5.4)


@pytest.mark.parametrize("case", EDITS["refused"], ids=lambda case: case["new"] or "missing")
def test_bad_spec_refused(tmp_path, case):
    path = edited(tmp_path, case)
    with pytest.raises(AalnaError) as error:
        spec.load(path)
    assert str(error.value).startswith(f"{path}: {case['says']}")


@pytest.mark.parametrize("case", EDITS["accepted"], ids=lambda case: case["new"])
def test_spec_inside_limits_reads(tmp_path, case):
    spec.load(edited(tmp_path, case))


def test_cli_names_file_and_key(tmp_path):
    path = edited(tmp_path, EDITS["refused"][0])
    result = subprocess.run([sys.executable, "-m", "aalna", "sweep", "lna", "nfmin-jc", "--short", "--spec", str(path),
                             "--out", str(tmp_path / "study")], cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip().splitlines() == [f"aalna: error: {path}: {EDITS['refused'][0]['says']}"]
