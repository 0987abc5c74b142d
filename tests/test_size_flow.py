import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from aalna import AalnaError
from aalna import cli
from aalna import kit
from aalna import lna

CASES = kit.ROOT / "tests" / "cases"
with open(CASES / "spec_cases.toml", "rb") as handle:
    NO_EMITTER_FITS = tomllib.load(handle)["no_emitter_fits"]


@pytest.fixture
def short_flow(monkeypatch):
    # the short point lists keep the whole flow to a few runs
    monkeypatch.setattr(lna, "FULL_CURRENTS_PER_EMITTER_MA", lna.SHORT_CURRENTS_PER_EMITTER_MA)
    monkeypatch.setattr(lna, "FULL_EMITTER_COUNTS", lna.SHORT_EMITTER_COUNTS)


def test_failing_flow_leaves_sizes_alone(tmp_path, short_flow):
    sizes = tmp_path / "lna.sizes.toml"
    shutil.copy(kit.ROOT / "design" / "lna.sizes.toml", sizes)
    before = sizes.read_bytes()
    spec = tmp_path / "lna.toml"
    base = (kit.ROOT / "specs" / "lna.toml").read_text()
    spec.write_text(base.replace(NO_EMITTER_FITS["old"], NO_EMITTER_FITS["new"]))
    with pytest.raises(AalnaError, match=r"\[budget\] total_ma = 4 leaves 0.2 mA for stage 1"):
        lna.size(spec, sizes, tmp_path / "study", workers=2)
    assert sizes.read_bytes() == before
    assert [path.name for path in tmp_path.iterdir() if path.name.endswith(".tmp")] == []


def test_unchanged_flow_keeps_file_time(tmp_path, short_flow):
    sizes = tmp_path / "lna.sizes.toml"
    shutil.copy(kit.ROOT / "design" / "lna.sizes.toml", sizes)
    spec = kit.ROOT / "specs" / "lna.toml"
    assert lna.size(spec, sizes, tmp_path / "study", workers=2) is True
    os.utime(sizes, (1_000_000_000, 1_000_000_000))
    assert lna.size(spec, sizes, tmp_path / "study", workers=2) is False
    assert sizes.stat().st_mtime == 1_000_000_000
    written = tomllib.loads(sizes.read_text())
    assert written["lna_tin"] == kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")["lna_tin"]


def test_write_sizes_replaces_changed_text(tmp_path):
    path = tmp_path / "sizes.toml"
    assert lna.write_sizes(path, {"nfmin_vs_jc": {"ie_ma": 0.35}}) is True
    assert lna.write_sizes(path, {"nfmin_vs_jc": {"ie_ma": 0.35}}) is False
    assert lna.write_sizes(path, {"nfmin_vs_jc": {"ie_ma": 0.3}}) is True
    assert kit.load_toml(path) == {"nfmin_vs_jc": {"ie_ma": 0.3}}


def one_core():
    os.sched_setaffinity(0, {min(os.sched_getaffinity(0))})


def test_default_workers_follow_affinity():
    probe = "from aalna import cli; print(cli.parser().parse_args(['size', 'lna']).workers, " \
            "cli.parser().parse_args(['sweep', 'lna', 'nfmin-jc']).workers)"
    result = subprocess.run([sys.executable, "-c", probe], cwd=kit.ROOT, capture_output=True, text=True,
                            preexec_fn=one_core)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["1", "1"]
    assert cli.parser().parse_args(["size", "lna"]).workers == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("target", ["size", "lna"])
def test_make_passes_workers(target):
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["make", "-n", target, "WORKERS=3"], cwd=kit.ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    assert "aalna size lna --spec specs/lna.toml --sizes design/lna.sizes.toml --workers 3" in result.stdout
    result = subprocess.run(["make", "-n", target], cwd=kit.ROOT, env=env, capture_output=True, text=True)
    assert "--workers" not in result.stdout


def test_cli_refuses_other_kit(tmp_path):
    env = {**os.environ, "PDK": "nokit"}
    result = subprocess.run([sys.executable, "-m", "aalna", "views", "lna", "--out", str(tmp_path)], cwd=kit.ROOT,
                            env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip() == ("aalna: error: PDK=nokit is not supported; aalna-sizer is drawn on ihp-sg13g2 "
                                     "only, so set PDK=ihp-sg13g2 or leave it unset")


def test_zero_workers_refused():
    assert cli.main(["size", "lna", "--workers", "0"]) == 1


def test_make_interstage_passes_workers():
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run(["make", "-n", "interstage", "WORKERS=3"], cwd=kit.ROOT, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    commands = [line for line in result.stdout.replace("\\\n", "").splitlines() if "aalna sweep lna interstage" in line]
    assert len(commands) == 2
    assert "--one-notch --trials 200 " in commands[0] and "--one-notch" not in commands[1]
    for command in commands:
        assert "--sizes design/lna.sizes.toml" in command and command.endswith(" --workers 3"), command
