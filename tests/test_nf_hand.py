import math

import pytest

from aalna import AalnaError
from aalna import noise
from aalna import spice
from aalna.checks import nf_hand


@pytest.fixture(scope="module")
def check(tmp_path_factory):
    return nf_hand.run(tmp_path_factory.mktemp("nf_hand"))


def test_script_matches_hand_calculation(check):
    script_db, hand_db = check["script_db"], check["mirrored_db"]
    assert nf_hand.verdict(script_db, hand_db), f"script {script_db:.3f} dB, hand {hand_db:.3f} dB"
    assert check["values"]["beta"] > 100
    assert check["terms"]["collector_shot"] > check["terms"]["base_shot"]


def test_textbook_miss_is_listed(check):
    # fails once the miss is gone or the figures move, so that the pending row is dropped or renewed
    script_db, textbook_db = check["script_db"], check["textbook_db"]
    assert not nf_hand.verdict(script_db, textbook_db), \
        f"the textbook value {textbook_db:.3f} dB is now within the limit of {script_db:.3f} dB: drop {nf_hand.TEXTBOOK_ROW}"
    listed = nf_hand.pending_figures()
    assert listed == (round(textbook_db, 2), round(script_db, 2)), \
        f"{nf_hand.TEXTBOOK_ROW} lists {listed[0]} against {listed[1]} dB, the run gives {textbook_db:.2f} against {script_db:.2f} dB"


def test_rbp_term_matches_ngspice_breakdown(check):
    hand, simulator = check["terms"]["rbp_across_re"], check["rbp_share"]
    assert nf_hand.rbp_agrees(hand, simulator), f"hand {hand:.5g}, ngspice {simulator:.5g}"


def test_rbp_generator_missing_fails(tmp_path):
    with pytest.raises(AalnaError, match="no line for onoise_0_0"):
        nf_hand.run(tmp_path, generator="q.xq.qnpn13g2_rbpx")


def test_report_prints_both_values(tmp_path, capsys):
    code = nf_hand.main(["--out", str(tmp_path)])
    printed = capsys.readouterr().out
    figures = spice.parse_figures(printed)
    assert {"nf_script_db", "nf_hand_mirrored_db", "nf_hand_textbook_db", "rbp_share_ngspice"} <= figures.keys()
    # the exit code follows the mirrored comparison alone
    assert code == (0 if "nf_hand_1ghz: pass" in printed else 1)
    assert f"nf_hand_textbook: listed miss, not a pass, pending row {nf_hand.TEXTBOOK_ROW}" in printed


def test_report_without_ngspice_output_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(nf_hand, "deck", lambda generator: "empty deck\n.end\n")
    assert nf_hand.main(["--out", str(tmp_path)]) == 2
    assert "nf_hand_1ghz: ERROR" in capsys.readouterr().out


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


@pytest.mark.parametrize("hand, simulator, agrees", [
    (1.0, 1.0099, True), (1.0, 1.0101, False), (1.0, 0.9901, True), (1.0, 0.9899, False)])
def test_rbp_limit(hand, simulator, agrees):
    assert nf_hand.rbp_agrees(hand, simulator) is agrees


@pytest.mark.parametrize("hand, simulator", [(0.0, 0.3), (0.3, 0.0), (math.nan, 0.3), (0.3, -0.3)])
def test_rbp_terms_without_value_fail(hand, simulator):
    with pytest.raises(AalnaError, match="must both be positive"):
        nf_hand.rbp_agrees(hand, simulator)


def test_input_share_by_hand():
    # output noise of 2 units of which 1 from one source, input noise of sqrt(4kT0 50): a quarter of F - 1
    inoise = math.sqrt(4 * noise.K_BOLTZMANN * noise.T0_K * 50)
    assert noise.input_share(inoise, 2.0, 1.0, 50) == pytest.approx(0.25)


def test_pending_row_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"# lna\n{nf_hand.TEXTBOOK_ROW}  text (4.17 against 4.75 dB), more text\n")
    assert nf_hand.pending_figures(pending) == (4.17, 4.75)


@pytest.mark.parametrize("text, message", [
    ("open:lna:datasheet  no datasheet\n", "0 rows"),
    ("{row}  text (4.17 against 4.75 dB)\n{row}  again (4.17 against 4.75 dB)\n", "2 rows"),
    ("{row}  text (4.17 against dB)\n", "no '\\(X against Y dB\\)'"),
    ("{row}  text (4,17 against 4,75 dB)\n", "no '\\(X against Y dB\\)'"),
    ("{row}x  text (4.17 against 4.75 dB)\n", "0 rows"),
])
def test_pending_row_garbled_fails(tmp_path, text, message):
    pending = tmp_path / "pending"
    pending.write_text(text.format(row=nf_hand.TEXTBOOK_ROW))
    with pytest.raises(AalnaError, match=message):
        nf_hand.pending_figures(pending)


def test_pending_file_missing_fails(tmp_path):
    with pytest.raises(AalnaError, match="file not found"):
        nf_hand.pending_figures(tmp_path / "pending")
