import subprocess

from aalna import kit


def test_make_all_runs_no_signoff():
    # make all may take signoff's RC extraction of the core that lna_stage1 composes (signoff extract), and
    # runs no check of signoff's
    result = subprocess.run(["make", "-n", "-B", "all"], cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    calls = sorted(line.strip() for line in result.stdout.splitlines() if "signoff " in line and not line.startswith("#"))
    assert calls == ["signoff extract signoff/lna.toml lna_q1core"]
    assert "signoff run" not in result.stdout


def test_make_signoff_runs_each_configuration():
    result = subprocess.run(["make", "-n", "signoff"], cwd=kit.ROOT, capture_output=True, text=True)
    assert "signoff run $config" in result.stdout
    assert "signoff/lna.toml" in result.stdout
