import pytest

from aalna.checks import nf_hand


def test_script_matches_hand_calculation(tmp_path):
    script_db, hand_db, terms, values, op = nf_hand.run(tmp_path)
    assert nf_hand.verdict(script_db, hand_db), f"script {script_db:.3f} dB, hand {hand_db:.3f} dB"
    assert values["beta"] > 100
    assert terms["collector_shot"] > terms["base_shot"]


@pytest.mark.parametrize("script_db, hand_db, passed", [
    (4.000, 3.701, True), (4.000, 3.699, False), (3.701, 4.000, True), (3.699, 4.000, False)])
def test_limit(script_db, hand_db, passed):
    assert nf_hand.verdict(script_db, hand_db) is passed


def test_hand_terms_by_hand():
    # op values of a 1 mA Nx=2 point, worked once on paper
    op = {"dt": 0.0, "re": 14.0, "rbx": 14.0, "rbp": 11.0, "xre": 0.0, "xrbx": 0.0, "xrbp": 0.0,
          "gx": 1 / 30.0, "gpi": 5e-5, "cbe": 0.0, "gm": 0.0386, "ib": 1e-6, "ic": 1e-3}
    factor, terms, values = nf_hand.hand_noise_factor(op, source_ohm=50, frequency_hz=1e9, ambient_k=290.0)
    assert values["rb_ohm"] == pytest.approx(44.0)
    assert terms["base_and_emitter_resistance"] == pytest.approx(58.0 / 50)
    assert terms["rbp_across_re"] == pytest.approx(14.0 * 14.0 / 11.0 / 50)
    # collector term: |(108/(0.0386 * 20000)) + 1/0.0386|^2 * 2q * 1e-3 / (4 k 290 * 50)
    expected = (108 * 5e-5 / 0.0386 + 1 / 0.0386) ** 2 * 2 * 1.602176634e-22 / (4 * 1.380649e-23 * 290 * 50)
    assert terms["collector_shot"] == pytest.approx(expected)
