import importlib.util

import pytest

from aalna import AalnaError
from aalna import kit

SPEC = importlib.util.spec_from_file_location("rl_current", kit.ROOT / "study" / "lna" / "rl_current.py")
rl_current = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rl_current)


def schematic():
    return (kit.ROOT / "build" / "netlist" / "lna.spice").read_text()


def test_rl_share_follows_the_current_divider(tmp_path):
    # LOUT's model R (Q 12 at 20 GHz, about 5.6 ohm) against RL's rppd of about 1 kohm: under 1 % of stage 2
    hand, rows = rl_current.run(tmp_path, 1, ("tt",))
    row = rows[0]
    assert hand["lout_ohm"] == pytest.approx(5.65, abs=0.05)
    assert hand["rl_ohm"] == pytest.approx(1000.0, rel=0.01)
    assert row["share"] == pytest.approx(hand["hand_share"], rel=0.05)
    assert row["rl_ua"] == pytest.approx(1e3 * row["ic2_ma"] * hand["hand_share"], rel=0.05)
    # the voltage across RL over its resistance is a second reading of the same current
    assert row["rl_ua"] == pytest.approx(1e3 * row["rl_mv"] / hand["rl_ohm"], rel=0.05)
    assert 2.0 < row["ic2_ma"] < 3.0


def test_sense_sources_stand_between_out2_and_each_branch():
    text = rl_current.with_sense(schematic(), "test")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.strip()}
    assert lines["XRL"][1:3] == ["vdd", "vrl_node"]
    assert lines["vrl"] == ["vrl", "vrl_node", "out2", "0"]
    assert lines["XLOUT"][1:3] == ["vdd", "vlout_node"]
    assert lines["vlout"] == ["vlout", "vlout_node", "out2", "0"]


def test_sense_refuses_a_missing_or_doubled_load():
    text = schematic()
    missing = "\n".join(line for line in text.splitlines() if not line.startswith("XRL "))
    with pytest.raises(AalnaError, match="0 lines of XRL"):
        rl_current.with_sense(missing, "test")
    line = next(line for line in text.splitlines() if line.startswith("XRL "))
    with pytest.raises(AalnaError, match="2 lines of XRL"):
        rl_current.with_sense(text.replace(line, f"{line}\n{line}"), "test")


def test_sense_refuses_a_load_on_other_nodes():
    with pytest.raises(AalnaError, match="XRL runs from vdd to out1"):
        rl_current.with_sense(schematic().replace("XRL vdd out2", "XRL vdd out1"), "test")


def test_hand_share_refuses_a_garbled_or_missing_size():
    text = schematic()
    with pytest.raises(AalnaError, match="w=wide, not a number"):
        rl_current.hand_share(text.replace("XRL vdd out2 gnd rppd w=", "XRL vdd out2 gnd rppd w=wide l="), "test")
    with pytest.raises(AalnaError, match="has no d"):
        rl_current.hand_share(text.replace("d=200.0e-6", ""), "test")


def test_prints_need_one_endc():
    deck = (kit.ROOT / "benches" / "lna_op.sp").read_text()
    assert "print rl_ua" in rl_current.with_prints(deck, "test")
    with pytest.raises(AalnaError, match="0 .endc lines"):
        rl_current.with_prints(deck.replace(".endc", ""), "test")


def test_run_names_a_missing_netlist(tmp_path):
    with pytest.raises(AalnaError, match="none.spice: lna schematic netlist"):
        rl_current.run(tmp_path, 1, ("tt",), schematic=tmp_path / "none.spice")
