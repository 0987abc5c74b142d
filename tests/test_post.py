import math
import subprocess
import sys

import numpy as np
import pytest

from aalna import AalnaError
from aalna import kit
from aalna import noise
from aalna import post
from aalna import rf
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


def lna_figures(folder):
    return post.figures("lna-sp", folder, kit.ROOT / "specs" / "lna.toml")


def hand_mu(shunt_ohm):
    # with S21 near zero mu' is 1/|S11| (and mu 1/|S22|) of the port's shunt against 50 ohm
    return abs((shunt_ohm + 50) / (shunt_ohm - 50))


@pytest.mark.parametrize("node, dipped, flat", [("p1", "mu_prime", "mu"), ("p2", "mu", "mu_prime")])
def test_narrow_dip_below_1_ghz_is_found(tmp_path, node, dipped, flat):
    # 5 ohm across 100 ohm at resonance
    deck = post_cases.lna_sp_deck(post_cases.resonator(node, "dip"))
    figures = lna_figures(run(tmp_path / "dense", deck))
    assert figures[f"{dipped}_min"] == pytest.approx(hand_mu(1 / (1 / 100 + 1 / 5)), rel=1e-4)
    assert figures[f"{dipped}_min_ghz"] == pytest.approx(post_cases.DIP_GHZ, rel=1e-6)
    assert figures[f"{flat}_min"] == pytest.approx(hand_mu(100.0), rel=1e-4)
    # the same network on 0.1 GHz steps alone sees nothing of the dip
    coarse = run(tmp_path / "coarse", post_cases.lna_sp_deck(post_cases.resonator(node, "dip"), low="",
                                                              high="lin 600 0.1e9 60e9"))
    mu, mu_prime = rf.edwards_sinsky(rf.network(rf.read_raw(coarse / "lna_sp.raw", post.S_TRACES)).s)
    assert min(mu_prime if dipped == "mu_prime" else mu) > 2.5


def test_lna_sweep_joins_at_1_ghz(tmp_path):
    figures = lna_figures(run(tmp_path, post_cases.lna_sp_deck()))
    assert figures["mu_min"] == pytest.approx(hand_mu(100.0), rel=1e-4)
    traces, _ = post.lna_traces(tmp_path)
    ghz = traces["frequency"] / 1e9
    # 50 points below 1 GHz, 1 GHz once, and 590 above
    assert ghz.size == 50 + 1 + 590
    assert np.count_nonzero(np.abs(ghz - 1.0) < 1e-6) == 1
    assert np.all(np.diff(ghz) > 0)


@pytest.mark.parametrize("low, message", [
    ("dec 49 0.1e9 1e9", "49 points a decade, and mu needs 50 a decade up to 1 GHz"),
    ("lin 10 0.1e9 1e9", "points a decade, and mu needs 50"),
    ("dec 50 0.1e9 1.2e9", "past the start of .*lna_sp.raw at 1 GHz, so the sweeps overlap"),
    ("dec 50 0.1e9 0.9e9", "short of the start of .*lna_sp.raw at 1 GHz, so the sweeps leave a gap"),
])
def test_low_sweep_coarse_or_apart_from_the_other_fails(tmp_path, low, message):
    with pytest.raises(AalnaError, match=message):
        lna_figures(run(tmp_path, post_cases.lna_sp_deck(low=low)))


def test_missing_low_raw_fails(tmp_path):
    run(tmp_path, post_cases.lna_sp_deck(low=""))
    result = subprocess.run([sys.executable, "-m", "aalna.post", "lna-sp", "--dir", str(tmp_path)], cwd=kit.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.strip() == f"post: error: {tmp_path / post.LNA_LOW_RAW}: raw file not found"
    assert result.stdout == ""


def test_missing_raw_beside_the_low_one_fails(tmp_path):
    run(tmp_path, post_cases.lna_sp_deck())
    (tmp_path / "lna_sp.raw").unlink()
    with pytest.raises(AalnaError, match=f"{tmp_path / 'lna_sp.raw'}: raw file not found"):
        lna_figures(tmp_path)


def test_garbled_low_raw_fails(tmp_path):
    run(tmp_path, post_cases.lna_sp_deck())
    whole = (tmp_path / "lna_sp_low.raw").read_bytes()
    (tmp_path / "lna_sp_low.raw").write_bytes(whole[:len(whole) - 100])
    result = subprocess.run([sys.executable, "-m", "aalna.post", "lna-sp", "--dir", str(tmp_path)], cwd=kit.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith(f"post: error: {tmp_path / 'lna_sp_low.raw'}: cannot read the raw file")


def test_low_raw_without_trace_fails(tmp_path):
    with pytest.raises(AalnaError, match="lna_sp_low.raw: no trace s_2_1, s_1_2, s_2_2"):
        lna_figures(run(tmp_path, post_cases.lna_sp_deck(low_traces="s_1_1")))


def test_committed_lna_sweeps_land_on_every_edge(tmp_path):
    sweeps = [line.split(None, 1)[1] for line in (kit.ROOT / "benches" / "lna_sp.sp").read_text().splitlines()[1:]
              if line.startswith("sp ")]
    assert len(sweeps) == 2 and sweeps[0].startswith("dec 50 ")
    lna_figures(run(tmp_path, post_cases.lna_sp_deck(low=sweeps[0], high=sweeps[1])))
    ghz = rf.read_raw(tmp_path / "lna_sp.raw", post.S_TRACES)["frequency"] / 1e9
    spec = kit.load_toml(kit.ROOT / "specs" / "lna.toml")
    for edge in (spec["band"]["low_ghz"], spec["band"]["high_ghz"], spec["stop_band"]["low_ghz"],
                 spec["stop_band"]["high_ghz"]):
        assert np.min(np.abs(ghz - edge)) <= rf.EDGE_TOLERANCE_GHZ
