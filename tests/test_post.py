import math
import subprocess
import sys

import numpy as np
import pytest

from aalna import AalnaError
from aalna import kit
from aalna import noise
from aalna import post
from aalna import spice

import post_cases

T_CIRCUIT_K = 300.15


def run(tmp_path, deck):
    spice.run_deck(deck, tmp_path, name="case")
    return tmp_path


def s11_db(z_ohm):
    return 20 * math.log10(abs((z_ohm - 50) / (z_ohm + 50)))


@pytest.mark.parametrize("network, impedance, worst_ghz", [
    ("r1 p1 x 50\nl1 x 0 0.5n", lambda w: 50 + 1j * w * 0.5e-9, 21.2),
    ("r1 p1 x 50\nc1 x 0 0.5p", lambda w: 50 + 1 / (1j * w * 0.5e-12), 17.7),
])
def test_s11_worst_by_hand(tmp_path, network, impedance, worst_ghz):
    figures = post.figures("stage1-sp", run(tmp_path, post_cases.sp_deck(network)), kit.ROOT / "specs" / "lna.toml")
    assert figures["s11_max_ghz"] == pytest.approx(worst_ghz)
    assert figures["s11_max_db"] == pytest.approx(s11_db(impedance(2 * math.pi * worst_ghz * 1e9)), abs=1e-4)


def test_s11_just_short_of_match(tmp_path):
    # 100 ohm gives |S11| = 1/3, -9.54 dB, just past the -10 dB row
    figures = post.figures("stage1-sp", run(tmp_path, post_cases.sp_deck("r1 p1 0 100")),
                           kit.ROOT / "specs" / "lna.toml")
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-4)
    assert figures["s11_max_db"] > -10


@pytest.mark.parametrize("sweep, message", [
    ("lin 15 17.7e9 21.2e9", None),
    ("lin 14 17.7e9 21.2e9", "more than 0.25 GHz"),
    ("lin 36 17.8e9 21.2e9", "does not cover 17.7 to 21.2 GHz"),
    ("lin 36 17.7e9 21.19e9", "does not cover 17.7 to 21.2 GHz"),
])
def test_sweep_must_cover_band(tmp_path, sweep, message):
    folder = run(tmp_path, post_cases.sp_deck("r1 p1 0 100", sweep=sweep))
    if message is None:
        post.figures("stage1-sp", folder, kit.ROOT / "specs" / "lna.toml")
        return
    with pytest.raises(AalnaError, match=message):
        post.figures("stage1-sp", folder, kit.ROOT / "specs" / "lna.toml")


def test_series_resistor_noise_by_hand(tmp_path):
    # 50 ohm in series with a 50 ohm source at 300.15 K: F = 1 + (50/50)(300.15/290)
    figures = post.figures("stage1-noise", run(tmp_path, post_cases.series_resistor_deck(50.0)),
                           kit.ROOT / "specs" / "lna.toml")
    assert figures["nf_max_db"] == pytest.approx(10 * math.log10(1 + T_CIRCUIT_K / noise.T0_K), abs=1e-3)


@pytest.mark.parametrize("inoise, worst", [([1e-9, 2e-9, 1.5e-9], 1), ([2e-9, 1e-9, 1.5e-9], 0)])
def test_noise_worst_in_both_orders(inoise, worst):
    frequency = np.array([17.7e9, 19.0e9, 21.2e9])
    figures = noise.band_noise_figures(frequency, np.array(inoise), np.arange(3))
    assert figures["nf_max_ghz"] == pytest.approx(frequency[worst] / 1e9)
    assert figures["nf_max_db"] == pytest.approx(noise.db(noise.noise_factor(max(inoise), 50.0)))


@pytest.mark.parametrize("bench", ["stage1-sp", "stage1-noise"])
def test_missing_raw_fails(tmp_path, bench):
    result = subprocess.run([sys.executable, "-m", "aalna.post", bench, "--dir", str(tmp_path)], cwd=kit.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip() == f"post: error: {tmp_path / post.RAW[bench]}: raw file not found"
    assert result.stdout == ""


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "stage1_sp.raw").write_bytes(b"Title: nothing\nNo. Points: 4\n" + bytes(range(256)))
    with pytest.raises(AalnaError, match="stage1_sp.raw"):
        post.figures("stage1-sp", tmp_path, kit.ROOT / "specs" / "lna.toml")


def test_raw_without_trace_fails(tmp_path):
    deck = post_cases.sp_deck("r1 p1 0 100").replace("write stage1_sp.raw s_1_1 s_2_1 s_1_2 s_2_2",
                                                      "write stage1_sp.raw s_1_1")
    with pytest.raises(AalnaError, match="no trace s_2_1"):
        post.figures("stage1-sp", run(tmp_path, deck), kit.ROOT / "specs" / "lna.toml")
