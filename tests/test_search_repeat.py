import csv
import os
import re
import subprocess
import sys

import pytest

from aalna import kit

SIZES = kit.ROOT / "design" / "lna.sizes.toml"
RECORD = kit.ROOT / "design" / "input_match_extracted.csv"
CORE = kit.ROOT / "build" / "extracted" / "lna_q1core.spice"
TIN_KEYS = ("lb_turns", "lb_w_um", "lb_d_um", "le_w_um", "le_d_um")


def record_rows(path):
    lines = path.read_text().splitlines()
    return lines[0], list(csv.DictReader(lines[1:]))


def chosen(rows):
    """The row that the search keeps: least cost, the earlier trial on a tie."""
    return min(rows, key=lambda row: (float(row["cost"]), int(row["trial"])))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_chosen_row_in_both_orders(order):
    rows = [{"trial": "4", "cost": "0.30"}, {"trial": "9", "cost": "0.29"}]
    assert chosen([rows[i] for i in order])["trial"] == "9"
    tied = [{"trial": "9", "cost": "0.29"}, {"trial": "4", "cost": "0.29"}]
    assert chosen(tied)["trial"] == "4" and chosen(tied[::-1])["trial"] == "4"


def test_committed_transformer_is_the_recorded_choice():
    sizes = kit.load_toml(SIZES)
    header, rows = record_rows(RECORD)
    assert header.startswith("# written by aalna sweep lna input-match --extracted-core ")
    assert f"seed {sizes['input_match']['seed']}, {sizes['input_match']['trials']} trials" in header
    assert len(rows) == sizes["input_match"]["trials"] - sizes["input_match"]["dropped"]
    best = chosen(rows)
    assert int(best["trial"]) == sizes["input_match"]["trial"]
    assert float(best["cost"]) == pytest.approx(sizes["input_match"]["cost"], abs=1e-4)
    for key in TIN_KEYS:
        assert float(best[key]) == sizes["lna_tin"][key], key
    assert best["placement"] == sizes["lna_tin"]["placement"]


def search(sizes, out):
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    result = subprocess.run([sys.executable, "-m", "aalna", "sweep", "lna", "input-match", "--trials", "4",
                             "--extracted-core", str(CORE), "--workers", "2", "--sizes", str(sizes), "--out", str(out)],
                            cwd=kit.ROOT, env=env, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    return kit.load_toml(sizes), (out / "input_match_extracted.csv").read_text()


def test_search_on_drawn_feeds_repeats_on_its_own_choice(tmp_path):
    """A second run on the sizes that the first run wrote chooses the same trial and sizes, so the first trial
    must not follow the committed transformer; the copy starts from a transformer that the search would not keep."""
    text = SIZES.read_text()
    text = re.sub(r"(?m)^lb_d_um = .*$", "lb_d_um = 120.0", text, count=1)
    sizes = tmp_path / "lna.sizes.toml"
    sizes.write_text(text)

    first_sizes, first_rows = search(sizes, tmp_path / "first")
    second_sizes, second_rows = search(sizes, tmp_path / "second")

    assert first_rows == second_rows
    assert first_sizes["input_match"] == second_sizes["input_match"]
    assert first_sizes["lna_tin"] == second_sizes["lna_tin"]
    assert (tmp_path / "input_match_extracted.csv").read_text() == second_rows


def test_refine_box_centres_on_the_recorded_point():
    from aalna import interstage

    sizes = kit.load_toml(SIZES)
    centre, said = interstage.refine_centre(sizes)
    recorded = sizes["interstage_refined"]
    assert said == "the point recorded in [interstage_refined]"
    for name in interstage.REFINE:
        assert centre[name] == recorded[f"around_{name}"], name
    # the committed interstage is the refinement's choice, away from the box's centre
    assert centre["l1_d_um"] != sizes["lna_itx"]["l1_d_um"]
    assert centre["l2_turns"] == sizes["lna_itx"]["l2_turns"]


def test_refine_box_without_a_record_centres_on_the_committed_interstage():
    from aalna import interstage

    sizes = kit.load_toml(SIZES)
    sizes["interstage_refined"] = {key: value for key, value in sizes["interstage_refined"].items()
                                   if not key.startswith("around_")}
    centre, said = interstage.refine_centre(sizes)
    assert said == "the committed lna_itx"
    assert centre["l1_d_um"] == sizes["lna_itx"]["l1_d_um"]


@pytest.mark.parametrize("edit, says", [
    ({"around_gap_um": None}, "[interstage_refined] has no 'around_gap_um'"),
    ({"around_gap_um": "wide"}, "[interstage_refined] around_gap_um = 'wide' must be a number"),
])
def test_refine_box_with_a_broken_record_is_refused(edit, says):
    from aalna import AalnaError
    from aalna import interstage

    sizes = kit.load_toml(SIZES)
    for key, value in edit.items():
        if value is None:
            del sizes["interstage_refined"][key]
        else:
            sizes["interstage_refined"][key] = value
    with pytest.raises(AalnaError) as error:
        interstage.refine_centre(sizes, "copy.toml")
    assert str(error.value) == f"copy.toml: {says}" + ("" if "must" in says else ", so the recorded box cannot be "
                                                        "searched again")


# reruns on this tree of the searches whose inputs (cells, coil models) changed after they chose the committed
# sizes; each is a listed miss until a search on today's inputs chooses what is committed
RERUNS = kit.ROOT / "doc" / "reruns"
PENDING = kit.ROOT / "signoff" / "pending"


def pending_row(key):
    rows = [line for line in PENDING.read_text().splitlines() if line.split() and line.split()[0] == key]
    assert len(rows) == 1, key
    return rows[0]


def numeric_rows(path):
    from aalna import hbt

    return hbt.read_csv(path)


def test_lumped_input_match_rerun_is_a_listed_miss():
    sizes = kit.load_toml(SIZES)
    header, rows = record_rows(RERUNS / "input_match.csv")
    assert header.startswith("# written by aalna sweep lna input-match (TPE, seed 20261222, 300 trials)")
    best = chosen(rows)
    committed = sizes["lna_q1core"]["q1_nx"] * sizes["lna_q1core"]["q1_instances"]
    assert int(best["emitters"]) != committed
    row = pending_row("open:lna:check/rerun_input_match")
    assert f"trial {best['trial']} with {best['emitters']} emitters" in row and f"has {committed}" in row


def test_refined_interstage_rerun_is_a_listed_miss():
    sizes = kit.load_toml(SIZES)
    header, rows = record_rows(RERUNS / "interstage_tank_extracted_refined.csv")
    assert "--refine (TPE, seed 20261222, 150 trials)" in header
    best = chosen(rows)
    assert int(best["trial"]) != sizes["interstage_refined"]["trial"]
    assert float(best["l1_d_um"]) != sizes["lna_itx"]["l1_d_um"] or float(best["gap_um"]) != sizes["lna_itx"]["gap_um"]
    row = pending_row("open:lna:check/rerun_interstage_refined")
    assert f"trial {best['trial']} " in row and f"trial {sizes['interstage_refined']['trial']} " in row


def test_output_match_rerun_is_a_listed_miss():
    from aalna import output_match

    sizes = kit.load_toml(SIZES)
    pick = output_match.choice(numeric_rows(RERUNS / "output_match.csv"))
    match = sizes["lna_match"]
    assert (pick["d_um"], pick["w_um"], pick["c_um"]) != (match["lout_d_um"], match["lout_w_um"], match["cout_um"])
    row = pending_row("open:lna:check/rerun_output_match")
    assert f"w {pick['w_um']:g} um, cap {pick['c_um']:g} um" in row


def test_output_load_rerun_is_a_listed_miss():
    from aalna import lna_cells

    sizes = kit.load_toml(SIZES)
    pick = lna_cells.load_choice(numeric_rows(RERUNS / "output_load.csv"))
    assert pick["ohm"] != sizes["lna_load"]["ohm"]
    row = pending_row("open:lna:check/rerun_output_load")
    assert f"chooses {pick['ohm']:g} ohm" in row and f"committed {sizes['lna_load']['ohm']:g} ohm" in row
