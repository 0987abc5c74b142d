import subprocess

from aalna import kit


def test_make_all_runs_no_signoff():
    result = subprocess.run(["make", "-n", "all"], cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "signoff" not in result.stdout


def test_make_signoff_runs_each_configuration():
    result = subprocess.run(["make", "-n", "signoff"], cwd=kit.ROOT, capture_output=True, text=True)
    assert "signoff run $config" in result.stdout
    assert "signoff/lna.toml" in result.stdout
