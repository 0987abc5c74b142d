"""The noise bench of the whole LNA (benches/lna_noise.sp) and its post script (python -m aalna.post lna-noise).

Hand-known networks stand in for the LNA in the committed deck's own text, and raw files made by hand feed the
post script cases that ngspice would not write. The last tests run the schematic LNA at tt once with a noisy
source at 290 K against the bench's method.
"""
import math
import re
import subprocess
import sys

import numpy as np
import pytest

from aalna import AalnaError
from aalna import decks
from aalna import kit
from aalna import noise
from aalna import post
from aalna import rf
from aalna import spice

import noise_cases

SPEC = kit.ROOT / "specs" / "lna.toml"
BENCH = kit.ROOT / "benches" / "lna_noise.sp"
LNA_NETLIST = kit.ROOT / "build" / "netlist" / "lna.spice"
T_290_C = 16.85
T_27_K = 300.15
BAND_GHZ = (17.7, 21.2)
RBP = [f"onoise_q.xdut.xstage1.xcore1.{name}.qnpn13g2_rbp" for name in noise_cases.Q1_INSTANCES]


def bench_text():
    return BENCH.read_text()


def run_stand_in(folder, network, temp_c=T_290_C, text=None):
    spice.run_deck(noise_cases.deck(text or bench_text(), network, temp_c), folder, name="lna_noise")
    return folder


def figures(folder):
    return post.figures("lna-noise", folder, SPEC)


def run_post(folder):
    return subprocess.run([sys.executable, "-m", "aalna.post", "lna-noise", "--dir", str(folder)], cwd=kit.ROOT,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def pad(tmp_path_factory):
    """The 3 dB pad in the committed deck at 290 K: its folder and raw file."""
    return run_stand_in(tmp_path_factory.mktemp("pad"), noise_cases.pad_lines())


def test_bench_sweeps_the_band_with_both_edges():
    line = next(line for line in bench_text().splitlines() if line.startswith("noise v("))
    match = re.fullmatch(r"noise v\(out\) vin lin (\d+) (\S+) (\S+) 1", line)
    assert match, line
    count, low, high = int(match.group(1)), float(match.group(2)), float(match.group(3))
    assert (low / 1e9, high / 1e9) == BAND_GHZ
    assert (high - low) / (count - 1) <= 0.1e9 * (1 + 1e-9)
    assert "rsrc src in 50 noisy=0" in bench_text() and "rload out 0 50 noisy=0" in bench_text()


def test_matched_3_db_pad_reads_3_db(pad):
    # a matched pad of loss L at T0 has F = L
    values = figures(pad)
    assert values["nf_max_db"] == pytest.approx(noise_cases.PAD_DB, abs=0.01)
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(noise_cases.PAD_K ** 2), abs=1e-4)
    assert values["nf_rbp_share"] == 0.0
    printed = run_post(pad)
    assert printed.returncode == 0, printed.stderr
    assert spice.parse_figures(printed.stdout).keys() == {"nf_max_db", "nf_max_ghz", "nf_rbp_share"}


def test_pad_at_27_c_by_hand(tmp_path):
    # the pad's resistors at 300.15 K: F = 1 + (L - 1) T / T0, 3.075 dB, so the script's T0 is 290 K and not
    # the circuit's temperature
    values = figures(run_stand_in(tmp_path, noise_cases.pad_lines(), temp_c=27))
    loss = noise_cases.PAD_K ** 2
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(1 + (loss - 1) * T_27_K / noise.T0_K), abs=1e-4)


@pytest.mark.parametrize("element, worst_ghz", [("l", BAND_GHZ[1]), ("c", BAND_GHZ[0])])
def test_worst_point_in_both_orders_by_hand(tmp_path, element, worst_ghz):
    # a series coil makes NF rise over the band (highest last), a series capacitor makes it fall (highest first)
    values = figures(run_stand_in(tmp_path, noise_cases.series_lines(element)))
    assert values["nf_max_ghz"] == pytest.approx(worst_ghz)
    hand = 10 * math.log10(noise_cases.series_noise_factor(element, worst_ghz * 1e9, noise.T0_K))
    assert values["nf_max_db"] == pytest.approx(hand, abs=1e-4)
    other = 10 * math.log10(noise_cases.series_noise_factor(element, sum(BAND_GHZ) * 1e9 - worst_ghz * 1e9,
                                                              noise.T0_K))
    assert hand - other > 0.2


@pytest.mark.parametrize("sweep", ["lin 35 17.8e9 21.2e9", "lin 35 17.7e9 21.1e9", "lin 36 17.71e9 21.2e9",
                                   "lin 36 17.7e9 21.19e9"])
def test_band_missing_an_edge_is_refused(tmp_path, sweep):
    text = bench_text().replace("lin 36 17.7e9 21.2e9 1", f"{sweep} 1")
    assert text != bench_text()
    folder = run_stand_in(tmp_path, noise_cases.pad_lines(), text=text)
    with pytest.raises(AalnaError, match=r"lna_noise.raw: the sweep does not cover 17.7 to 21.2 GHz"):
        figures(folder)
    printed = run_post(folder)
    assert (printed.returncode, printed.stdout) == (1, "")


def test_missing_raw_fails(tmp_path):
    printed = run_post(tmp_path)
    assert printed.returncode == 1
    assert printed.stderr.strip() == f"post: error: {tmp_path / 'lna_noise.raw'}: raw file not found"
    assert printed.stdout == ""


def cut(raw, where):
    data = raw.read_bytes()
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    return {"in the header": data[:120], "at the data": data[:start], "in the data": data[:start + 700],
            "by one byte": data[:-1]}[where]


@pytest.mark.parametrize("where, message", [
    ("in the header", "holds no trace"), ("at the data", "0 bytes of data, where 36 points of 5 variables take 1440"),
    ("in the data", "700 bytes of data"), ("by one byte", "1439 bytes of data")])
def test_short_raw_fails(tmp_path, pad, where, message):
    (tmp_path / "lna_noise.raw").write_bytes(cut(pad / "lna_noise.raw", where))
    printed = run_post(tmp_path)
    assert printed.returncode == 1
    assert printed.stdout == ""
    assert printed.stderr.startswith(f"post: error: {tmp_path / 'lna_noise.raw'}: ")
    assert message in printed.stderr


@pytest.mark.parametrize("old, new, message", [
    (b"No. Points: 36", b"No. Points: 3x", "no whole No. Variables and No. Points"),
    (b"No. Points: 36", b"No. Points: 35", "1440 bytes of data, where 35 points"),
    (b"No. Points: 36", b"No. Points: 37", "1440 bytes of data, where 37 points"),
    (b"No. Variables: 5", b"No. Variables: 9", "counts 9 variables and lists 5"),
    (b"Flags: real", b"Flags: complex", "where 36 points of 5 variables take 2880"),
    (b"inoise_spectrum", b"inoise_spectrux", "no trace inoise_spectrum"),
    # one of the two RBP traces renamed: a lone xq1_0, or xq1_1 without xq1_0
    (b"xq1_1.qnpn13g2_rbp", b"xq1_1.qnpn13g2_rbx", "RBP traces of stage 1's Q1 are onoise_q.xdut.xstage1.xcore1.xq1_0"),
    (b"xq1_0.qnpn13g2_rbp", b"xq1_0.qnpn13g2_rbx", "RBP traces of stage 1's Q1 are onoise_q.xdut.xstage1.xcore1.xq1_1"),
])
def test_garbled_raw_fails(tmp_path, pad, old, new, message):
    data = (pad / "lna_noise.raw").read_bytes()
    assert data.count(old) == 1
    (tmp_path / "lna_noise.raw").write_bytes(data.replace(old, new))
    printed = run_post(tmp_path)
    assert (printed.returncode, printed.stdout) == (1, "")
    assert message in printed.stderr


@pytest.mark.parametrize("instances, good", [
    (["xq1"], True), (["xq1_0", "xq1_1"], True), (["xq1_1", "xq1_0", "xq1_2"], True), (["xq1_0"], False),
    (["xq1_1"], False), (["xq1_0", "xq1_2"], False), (["xq1", "xq1_0"], False), (["xq1", "xq1_0", "xq1_1"], False),
    ([], False)])
def test_q1_rbp_traces_follow_the_schematic_names(instances, good):
    names = ["frequency", "inoise_spectrum", "onoise_q.xdut.xcore2.xq1.qnpn13g2_rbp",
             *[f"onoise_q.xdut.xstage1.xcore1.{name}.qnpn13g2_rbp" for name in instances]]
    if good:
        assert len(post.q1_rbp_traces(names)) == len(instances)
        return
    with pytest.raises(AalnaError, match="not xq1 alone or xq1_0 to xq1_N"):
        post.q1_rbp_traces(names)


def test_garbled_bytes_fail(tmp_path):
    (tmp_path / "lna_noise.raw").write_bytes(bytes(range(256)) * 8)
    printed = run_post(tmp_path)
    assert (printed.returncode, printed.stdout) == (1, "")
    assert "cannot read the raw file" in printed.stderr


def test_raw_without_rbp_traces_fails(tmp_path, pad):
    data = (pad / "lna_noise.raw").read_bytes()
    for name in noise_cases.Q1_INSTANCES:
        data = data.replace(f"{name}.qnpn13g2_rbp".encode(), f"{name}.qnpn13g2_rbx".encode())
    (tmp_path / "lna_noise.raw").write_bytes(data)
    with pytest.raises(AalnaError, match=r"no trace matches onoise_q\\\.xdut"):
        figures(tmp_path)


def test_not_finite_noise_fails(tmp_path):
    frequency = np.linspace(17.7e9, 21.2e9, 36)
    inoise = np.full(36, 1e-9)
    inoise[7] = np.nan
    noise_cases.write_raw(tmp_path / "lna_noise.raw", frequency,
                          {"inoise_spectrum": inoise, "onoise_spectrum": np.full(36, 1e-8),
                           RBP[0]: np.full(36, 1e-9), RBP[1]: np.full(36, 1e-9)})
    with pytest.raises(AalnaError, match="trace inoise_spectrum is empty or not finite"):
        figures(tmp_path)


def hand_raw(folder, worst_index):
    """36 points over the band; inoise is 1 nV/rtHz but 2 nV/rtHz at worst_index, and the RBP traces differ at
    every point, so that the share at any other point is not the share at the worst."""
    frequency = np.linspace(17.7e9, 21.2e9, 36)
    inoise = np.full(36, 1e-9)
    inoise[worst_index] = 2e-9
    onoise = np.full(36, 20e-9)
    first = np.linspace(1e-9, 8e-9, 36)
    second = np.linspace(3e-9, 0.5e-9, 36)
    first[worst_index], second[worst_index] = 10e-9, 5e-9
    noise_cases.write_raw(folder / "lna_noise.raw", frequency,
                          {"inoise_spectrum": inoise, "onoise_spectrum": onoise, RBP[0]: first, RBP[1]: second})
    return frequency[worst_index] / 1e9


@pytest.mark.parametrize("worst_index", [0, 35, 12])
def test_rbp_share_at_the_worst_point_by_hand(tmp_path, worst_index):
    worst_ghz = hand_raw(tmp_path, worst_index)
    values = figures(tmp_path)
    # F = 1 + (2 nV)^2 / (4 k 290 K 50 ohm)
    hand_factor = 1 + (2e-9) ** 2 / (4 * 1.380649e-23 * 290.0 * 50.0)
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(hand_factor), abs=1e-9)
    assert values["nf_max_ghz"] == pytest.approx(worst_ghz)
    # (10^2 + 5^2) / 20^2: both instances, each squared; one instance alone gives 0.25, no squares 0.75
    assert values["nf_rbp_share"] == pytest.approx(0.3125, abs=1e-12)


def test_rbp_share_past_the_total_fails(tmp_path):
    frequency = np.linspace(17.7e9, 21.2e9, 36)
    noise_cases.write_raw(tmp_path / "lna_noise.raw", frequency,
                          {"inoise_spectrum": np.full(36, 1e-9), "onoise_spectrum": np.full(36, 10e-9),
                           RBP[0]: np.full(36, 8e-9), RBP[1]: np.full(36, 8e-9)})
    with pytest.raises(AalnaError, match="lna_noise.raw: the generators hold 1.28 of the output noise power"):
        figures(tmp_path)


@pytest.mark.parametrize("onoise, parts, message", [
    (0.0, [1.0], "output noise 0.0"), (math.nan, [1.0], "output noise nan"), (1.0, [], "no noise generator"),
    (1.0, [-0.1], "not a finite positive number"), (1.0, [math.inf], "not a finite positive number")])
def test_output_share_without_value_fails(onoise, parts, message):
    with pytest.raises(AalnaError, match=message):
        noise.output_share(onoise, parts)


# ngspice 45's noise temperature of a 50 ohm resistor: the circuit temperature holds, and an instance temp= is
# taken as 300.15 K more than given at every circuit temperature (design review W4); dtemp shifts it
@pytest.mark.parametrize("options, instance, kelvin", [
    ("", "", 300.15), (".options temp=16.85", "", 290.0), (".temp 16.85", "", 290.0),
    ("", " temp=16.85", 317.0), (".options temp=16.85", " temp=16.85", 317.0),
    (".options temp=-20", " temp=16.85", 317.0), ("", " dtemp=-10.15", 290.0)])
def test_ngspice_resistor_noise_temperature(tmp_path, options, instance, kelvin):
    deck = "\n".join(["noise temperature of one resistor", "vin src 0 dc 0 ac 1", f"rsrc src a 50{instance}",
                      "rload a 0 50 noisy=0", options, ".control", "noise v(a) vin lin 2 1e9 2e9", "setplot noise1",
                      "let onoise_a = onoise_spectrum[0]", "print onoise_a", ".endc", ".end", ""])
    onoise = spice.run_deck(deck, tmp_path, name="temperature", expect=["onoise_a"])["onoise_a"]
    # half of the EMF reaches the 50 ohm load: onoise^2 = k T 50
    assert onoise ** 2 / (noise.K_BOLTZMANN * 50) == pytest.approx(kelvin, abs=0.01)


@pytest.fixture(scope="module")
def lna_tt(tmp_path_factory):
    """The committed deck on the schematic LNA at tt: as signoff runs it, and with the source made noisy."""
    if not LNA_NETLIST.is_file():
        pytest.fail(f"{LNA_NETLIST} is missing; run make netlist")
    text = decks.corner_deck(bench_text(), "tt", [LNA_NETLIST])
    noiseless = "rsrc src in 50 noisy=0"
    assert text.count(noiseless) == 1 and text.count(".options temp=27\n") == 1
    variants = {
        "bench": text,
        # the whole circuit at 16.85 C, so the source is a 290 K resistor and the LNA is 10.15 K cooler than tt
        "noisy_cool": text.replace(noiseless, "rsrc src in 50").replace(".options temp=27", ".options temp=16.85"),
        "bench_cool": text.replace(".options temp=27", ".options temp=16.85"),
        # the LNA at tt's 27 C, and the source alone 10.15 K below it
        "noisy_dtemp": text.replace(noiseless, "rsrc src in 50 dtemp=-10.15"),
    }
    root = tmp_path_factory.mktemp("lna_tt")
    results = {}
    for name, deck in variants.items():
        spice.run_deck(deck, root / name, name="lna_noise")
        results[name] = root / name / "lna_noise.raw"
    return results


def noisy_source_nf_max_db(path):
    """Highest NF over the band with a noisy 290 K source: ngspice's input-referred noise holds the source's own,
    so F = inoise^2 / (4 k T0 50) with nothing added."""
    traces = rf.read_raw(path, ["inoise_spectrum"])
    points = rf.band_points(traces["frequency"], *BAND_GHZ, str(path))
    inoise = np.abs(traces["inoise_spectrum"][points])
    return float(np.max(10 * np.log10(inoise ** 2 / (4 * noise.K_BOLTZMANN * noise.T0_K * 50))))


def test_noisy_source_agrees_with_the_bench_at_tt(lna_tt):
    bench = post.lna_noise_figures(lna_tt["bench"], {"low_ghz": BAND_GHZ[0], "high_ghz": BAND_GHZ[1]})
    assert bench["nf_max_db"] < 3.5
    assert noisy_source_nf_max_db(lna_tt["noisy_dtemp"]) == pytest.approx(bench["nf_max_db"], abs=0.05)


def test_noisy_source_agrees_with_the_bench_at_16_85_c(lna_tt):
    band = {"low_ghz": BAND_GHZ[0], "high_ghz": BAND_GHZ[1]}
    cool = post.lna_noise_figures(lna_tt["bench_cool"], band)["nf_max_db"]
    assert noisy_source_nf_max_db(lna_tt["noisy_cool"]) == pytest.approx(cool, abs=0.05)
    # the LNA itself runs cooler there, so neither is the bench's figure at tt
    assert cool < post.lna_noise_figures(lna_tt["bench"], band)["nf_max_db"]
