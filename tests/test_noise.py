import math
import re

import pytest

from aalna import AalnaError
from aalna import hbt
from aalna import kit
from aalna import noise
from aalna.checks import nf_hand

F_MIN, Y_OPT, R_N = 1.25, complex(0.012, -0.004), 18.0


def factors_for(impedances):
    return [noise.noise_factor_at(zs, F_MIN, Y_OPT, R_N) for zs in impedances]


def test_parameters_recovered():
    f_min, y_opt, rn = noise.noise_parameters(noise.SOURCE_IMPEDANCES, factors_for(noise.SOURCE_IMPEDANCES))
    assert f_min == pytest.approx(F_MIN)
    assert y_opt == pytest.approx(Y_OPT)
    assert rn == pytest.approx(R_N)


def test_parameters_recovered_in_other_order():
    impedances = list(reversed(noise.SOURCE_IMPEDANCES))
    f_min, y_opt, rn = noise.noise_parameters(impedances, factors_for(impedances))
    assert (f_min, rn) == pytest.approx((F_MIN, R_N))
    assert y_opt == pytest.approx(Y_OPT)


def test_four_points_needed():
    with pytest.raises(AalnaError, match="exactly four"):
        noise.noise_parameters(noise.SOURCE_IMPEDANCES[:3], factors_for(noise.SOURCE_IMPEDANCES[:3]))


def test_repeated_impedance_fails():
    impedances = [50, 50, 25 + 25j, 25 - 25j]
    with pytest.raises(AalnaError, match="do not determine"):
        noise.noise_parameters(impedances, factors_for(impedances))


def test_unphysical_factors_fail():
    with pytest.raises(AalnaError, match="not physical"):
        noise.noise_parameters(noise.SOURCE_IMPEDANCES, [2.0, 1.5, 1.2, 3.0])


@pytest.mark.parametrize("zs", [0, -50, 25j])
def test_source_without_resistance_fails(zs):
    with pytest.raises(AalnaError, match="no positive real part"):
        noise.noise_factor(1e-9, zs)


@pytest.mark.parametrize("value", [float("nan"), -1e-9, float("inf")])
def test_garbled_noise_fails(value):
    with pytest.raises(AalnaError, match="not a finite positive"):
        noise.noise_factor(value, 50)


def test_noise_factor_reference():
    # a noiseless source resistor's own 4kT0R would double F: inoise of sqrt(4kT0R) gives F = 2
    assert noise.noise_factor(math.sqrt(4 * noise.K_BOLTZMANN * 290 * 50), 50) == pytest.approx(2.0)


def test_source_elements():
    r, l, c = noise.source_element_values(25 + 25j, 20e9)
    assert r == 25 and l == pytest.approx(25 / (2 * math.pi * 20e9)) and c == 1e-6
    r, l, c = noise.source_element_values(25 - 25j, 20e9)
    assert c == pytest.approx(1 / (2 * math.pi * 20e9 * 25)) and l == 1e-15


def test_nf_at_zopt_and_away(tmp_path):
    # second simulation: NF with the source at Zopt must equal NFmin, and at 2 Zopt the predicted value
    spec = kit.load_toml(kit.ROOT / "specs" / "lna.toml")
    point = hbt.noise_point(8, 8 * 0.35e-3, spec, tmp_path / "params")
    z_opt = complex(point["zopt_re_ohm"], point["zopt_im_ohm"])
    f_min = 10 ** (point["nfmin_db"] / 10)
    checks = [z_opt, 2 * z_opt]
    deck = hbt.cascode_noise_deck(8, 8 * 0.35e-3, spec, impedances=checks)
    figures = hbt.spice.run_deck(deck, tmp_path / "check", expect=["inoise_0", "inoise_1"])
    at_opt = noise.db(noise.noise_factor(figures["inoise_0"], z_opt))
    at_double = noise.db(noise.noise_factor(figures["inoise_1"], 2 * z_opt))
    predicted = noise.db(noise.noise_factor_at(2 * z_opt, f_min, 1 / z_opt, point["rn_ohm"]))
    assert at_opt == pytest.approx(point["nfmin_db"], abs=0.1)
    assert at_double == pytest.approx(predicted, abs=0.1)
    assert at_double > at_opt + 0.2


def test_inoise_without_by_hand():
    # a source with a quarter of the output noise power takes a quarter of the input noise power along
    assert noise.inoise_without(2.0, 4.0, [2.0]) == pytest.approx(2.0 * math.sqrt(0.75))
    assert noise.inoise_without(2.0, 4.0, [1.0, 1.0]) == pytest.approx(2.0 * math.sqrt(0.875))


@pytest.mark.parametrize("parts, removable", [([3.9999], True), ([4.0], False), ([2.0, 3.4641], True),
                                              ([2.0, 3.4642], False)])
def test_inoise_without_limit(parts, removable):
    if removable:
        assert noise.inoise_without(2.0, 4.0, parts) > 0
    else:
        with pytest.raises(AalnaError, match="not less than all"):
            noise.inoise_without(2.0, 4.0, parts)


@pytest.mark.parametrize("onoise, parts", [(0.0, [1.0]), (math.nan, [1.0]), (4.0, [math.nan]), (4.0, [-1.0])])
def test_inoise_without_garbled_fails(onoise, parts):
    with pytest.raises(AalnaError, match="not a finite positive"):
        noise.inoise_without(2.0, onoise, parts)


@pytest.mark.parametrize("inoise, onoise, part, zs, message", [
    (1e-9, 1e-9, 1.0001e-9, 50, "does not fit"), (1e-9, 0.0, 0.0, 50, "does not fit"),
    (math.nan, 1e-9, 1e-10, 50, "not a finite positive"), (1e-9, 1e-9, -1e-10, 50, "not a finite positive"),
    (1e-9, 1e-9, 1e-10, 25j, "no positive real part")])
def test_input_share_garbled_fails(inoise, onoise, part, zs, message):
    with pytest.raises(AalnaError, match=message):
        noise.input_share(inoise, onoise, part, zs)


def test_rbp_term_at_20ghz(tmp_path):
    # with every RBP source counted the figures are the flow's own, from a second run of noise_point
    result = nf_hand.stage1_rbp_term(tmp_path / "term")
    spec = kit.load_toml(kit.ROOT / "specs" / "lna.toml")
    point = hbt.noise_point(result["emitters"], result["ic_ma"] * 1e-3, spec, tmp_path / "flow")
    core = kit.load_toml(kit.ROOT / "design" / "lna.sizes.toml")["lna_q1core"]
    assert result["emitters"] == core["q1_nx"] * core["q1_instances"]
    assert result["devices"] == 2 * core["q1_instances"]
    assert result["nfmin_db"] == pytest.approx(point["nfmin_db"], abs=0.001)
    assert result["nf50_db"] == pytest.approx(point["nf50_db"], abs=0.001)
    assert 0 < result["nfmin_rbp_term_db"] < result["nf50_rbp_term_db"]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[lna_q1core]", "[lna_q1core_old]"), "no \\[lna_q1core\\] table"),
    (lambda text: re.sub(r"q1_nx = \d+", 'q1_nx = "seven"', text), "q1_nx = 'seven' must be a number"),
    (lambda text: re.sub(r"q1_nx = \d+", "q1_nx = 7.5", text), "must be a whole number")])
def test_rbp_term_garbled_sizes_fail(tmp_path, edit, message):
    sizes = tmp_path / "lna.sizes.toml"
    sizes.write_text(edit((kit.ROOT / "design" / "lna.sizes.toml").read_text()))
    with pytest.raises(AalnaError, match=message):
        nf_hand.stage1_rbp_term(tmp_path / "term", sizes_path=sizes)


def test_rbp_term_missing_sizes_fail(tmp_path):
    with pytest.raises(AalnaError, match="file not found"):
        nf_hand.stage1_rbp_term(tmp_path / "term", sizes_path=tmp_path / "lna.sizes.toml")


def test_rbp_term_report(tmp_path, capsys):
    assert nf_hand.main(["--rbp-20g", "--out", str(tmp_path)]) == 0
    figures = hbt.spice.parse_figures(capsys.readouterr().out)
    assert {"nfmin_db", "nfmin_without_rbp_db", "nfmin_rbp_term_db", "nf50_rbp_term_db"} <= figures.keys()
