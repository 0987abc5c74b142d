import subprocess

from aalna import kit


def test_make_all_runs_no_signoff():
    # make all may take signoff's RC extraction of the cells without coils (signoff extract), and runs no check
    # of signoff's
    result = subprocess.run(["make", "-n", "-B", "all"], cwd=kit.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    calls = sorted(line.strip() for line in result.stdout.splitlines() if "signoff " in line and not line.startswith("#"))
    assert calls == [f"signoff extract signoff/lna.toml {cell}" for cell in ("lna_bias", "lna_q1core", "lna_q2core")]
    assert "signoff run" not in result.stdout


def test_make_signoff_runs_each_configuration():
    result = subprocess.run(["make", "-n", "signoff"], cwd=kit.ROOT, capture_output=True, text=True)
    assert "signoff run $config" in result.stdout
    assert "signoff/lna.toml" in result.stdout
