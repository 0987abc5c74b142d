import pytest

from aalna import AalnaError
from aalna import decks
from aalna import kit
from aalna import lna_cells
from aalna import spice


def netlist(path):
    return (kit.ROOT / path).read_text()


def cells():
    return {cell: (netlist(f"build/netlist/{cell}.spice"), netlist(f"build/extracted/{cell}.spice"))
            for cell in lna_cells.COIL_CELLS}


def body(text):
    return lna_cells.subckt(text, "lna", "test")[1]


def test_compose_replaces_every_flat_device_of_the_coil_cells():
    schematic = netlist("build/netlist/lna.spice")
    composed = body(lna_cells.compose(schematic, cells()))
    names = [line.split()[0] for line in composed]
    # the coils keep the schematic's names, so the K lines find them; each appears once
    for coil in ("XL1", "XL2", "XL3", "XLT"):
        assert names.count(coil) == 1
    # the output match, the output port's path and the blocks stay as drawn; stage 1 is the unit's block
    for kept in ("XLOUT", "XCOUT", "XROUT", "XRL", "xstage1", "xcore2", "xbias"):
        assert names.count(kept) == 1
    lines = {line.split()[0]: line.split() for line in composed}
    # a coil now hangs on the extraction's lead node, which its wire resistance joins to the schematic's net
    assert lines["XL1"][1:3] == ["out1__coil_lna_itx", "vdd__coil_lna_itx"]
    assert lines["Rw_out1_lna_itx"][1:3] == ["out1", "out1__coil_lna_itx"]
    # a net that the lna schematic does not name keeps the cell's own name, with the cell's as a suffix
    assert lines["XL3"][1:3] == ["n3__coil_lna_itx", "gnd__XL3_lna_itx"]
    extracted = sum(len(lna_cells.subckt(netlist(f"build/extracted/{cell}.spice"), cell, cell)[1])
                    for cell in lna_cells.COIL_CELLS)
    # lna_itx places seven devices
    assert len(composed) == len(body(schematic)) - 7 + extracted


def test_compose_names_a_missing_device():
    schematic = "\n".join(line for line in netlist("build/netlist/lna.spice").splitlines()
                          if not line.startswith("XL3 "))
    with pytest.raises(AalnaError, match="no XL3 of lna_itx"):
        lna_cells.compose(schematic, cells())


def test_compose_refuses_a_cell_net_on_two_top_nets():
    schematic = netlist("build/netlist/lna.spice").replace("XC3 n3 gnd", "XC3 n4 gnd")
    with pytest.raises(AalnaError, match="net n3 of lna_itx meets both n3 and n4"):
        lna_cells.compose(schematic, cells())


def test_compose_refuses_an_extraction_with_other_ports():
    found = cells()
    schematic_text, extracted = found["lna_itx"]
    found["lna_itx"] = (schematic_text, extracted.replace(".subckt lna_itx out1 vdd", ".subckt lna_itx vdd out1"))
    with pytest.raises(AalnaError, match="ports"):
        lna_cells.compose(netlist("build/netlist/lna.spice"), found)


def test_compose_refuses_a_garbled_line():
    found = cells()
    schematic_text, extracted = found["lna_itx"]
    line = next(line for line in extracted.splitlines() if line.startswith("XLT "))
    found["lna_itx"] = (schematic_text, extracted.replace(line, line.replace(" inductor ", " rubbish_model ")))
    with pytest.raises(AalnaError, match="names no model"):
        lna_cells.compose(netlist("build/netlist/lna.spice"), found)


def test_subckt_without_ends_fails():
    with pytest.raises(AalnaError, match="no .ends"):
        lna_cells.subckt(".subckt lna in out\nR1 in out 50\n", "lna", "cut")
    with pytest.raises(AalnaError, match="0 definitions"):
        lna_cells.subckt("* empty\n", "lna", "empty")


def test_k_lines_must_find_their_coils():
    composed = lna_cells.compose(netlist("build/netlist/lna.spice"), cells())
    deck = netlist("benches/lna_sp.sp")
    lna_cells.check_coils(composed, deck, "lna_sp")
    with pytest.raises(AalnaError, match="XL9"):
        lna_cells.check_coils(composed, deck + "\nk_x l.xdut.xl9.l1 l.xdut.xl1.l1 0.1\n", "lna_sp")


def test_with_load_sets_one_load():
    schematic = netlist("build/netlist/lna.spice")
    loaded = lna_cells.with_load(schematic, 1.0, 3.0)
    lines = [line for line in body(loaded) if line.startswith("XRL ")]
    assert lines == ["XRL vdd out2 gnd rppd w=1e-6 l=3e-6 m=1 b=0"]
    assert lna_cells.with_load(loaded, 1.0, 3.0) == loaded
    with pytest.raises(AalnaError, match="0 definitions of subcircuit lna"):
        lna_cells.with_load("* nothing\n", 1.0, 3.0)


def row(s21=25.0, rejection=25.0, s11=-12.0, mu=1.02, mu_prime=1.05):
    return {"s21_min_db": s21, "rejection_db": rejection, "s11_max_db": s11, "mu_min": mu, "mu_prime_min": mu_prime}


def test_margin_takes_the_worst_row_in_both_orders():
    assert lna_cells.margin([row(s21=21.0), row(rejection=20.5)]) == pytest.approx(0.5)
    assert lna_cells.margin([row(rejection=20.5), row(s21=21.0)]) == pytest.approx(0.5)
    assert lna_cells.margin([row(s11=-10.2), row(s11=-9.9)]) == pytest.approx(-0.1)
    assert lna_cells.margin([row(s11=-9.9), row(s11=-10.2)]) == pytest.approx(-0.1)
    assert lna_cells.least_mu([row(mu=1.01), row(mu_prime=1.005)]) == pytest.approx(1.005)
    assert lna_cells.least_mu([row(mu_prime=1.005), row(mu=1.01)]) == pytest.approx(1.005)


def point(ohm, margin, mu_cells=1.02, mu_schematic=1.02):
    return {"ohm": ohm, "margin_cells_db": margin, "mu_cells": mu_cells, "mu_schematic": mu_schematic}


def test_load_choice_takes_the_most_margin_in_both_orders():
    assert lna_cells.load_choice([point(500, 0.4), point(1000, 0.8)])["ohm"] == 1000
    assert lna_cells.load_choice([point(1000, 0.8), point(500, 0.4)])["ohm"] == 1000
    assert lna_cells.load_choice([point(500, 0.8), point(1000, 0.4)])["ohm"] == 500


def test_load_choice_refuses_mu_just_under_its_limit():
    # 2000 ohm has more margin, but mu' on the schematic is 1.0009, under the 1.001 that the row holds
    assert lna_cells.load_choice([point(2000, 1.5, mu_schematic=1.0009), point(1000, 0.8)])["ohm"] == 1000
    assert lna_cells.load_choice([point(2000, 1.5, mu_cells=1.001), point(1000, 0.8)])["ohm"] == 2000
    with pytest.raises(AalnaError, match="no load of 2000 ohm"):
        lna_cells.load_choice([point(2000, 1.5, mu_cells=1.0009)])


def test_load_choice_breaks_a_tie_with_the_larger_resistance():
    assert lna_cells.load_choice([point(1000, 0.8), point(1400, 0.8)])["ohm"] == 1400


PDC_MISS_ROW = "open:lna:check/pdc_branch_sum"


def test_pdc_equals_the_sum_of_the_branch_currents(tmp_path):
    """Second computation of pdc_mw: the supply's power from benches/lna_op.sp against 1.8 V times the bias
    cell's, stage 1's and stage 2's currents from benches/lna_bias_op.sp, at tt on the schematic.

    lna_bias_op grounds both emitters, and in the LNA they reach ground through LE and LT, whose model R
    (Q 12 at 20 GHz) also stands at DC: a run of lna_op at tt that printed v(xdut.emit) and v(xdut.emit2) read
    2.25 and 2.71 mV, which lower the stage currents by about 5 % (4.69 and 2.59 mA in the LNA, stage 2's through LOUT and RL together). The LNA's
    power therefore lies below the sum, by less than 6 %.

    Since stage 1 is the unit lna_stage1, Le's lead holds the via stack on Q1's emitter strap, and the LNA's
    power lies 7.7 % below the sum (13.89 against 15.05 mW at tt), past the 6 %: a listed miss on its pending
    row, which this test asserts, so that the row goes the day the miss does."""
    schematic = kit.ROOT / "build" / "netlist" / "lna.spice"
    op = spice.run_deck(decks.corner_deck(netlist("benches/lna_op.sp"), "tt", [schematic]), tmp_path / "op",
                        name="lna_op", expect=("pdc_mw",))
    bias = spice.run_deck(decks.corner_deck(netlist("benches/lna_bias_op.sp"), "tt", [schematic]), tmp_path / "bias",
                          name="bias_op", expect=("ibias_ma", "ic1_ma", "ic2_ma"))
    hand_mw = 1.8 * (bias["ibias_ma"] + bias["ic1_ma"] + bias["ic2_ma"])
    print(f"pdc {op['pdc_mw']:.3f} mW against the branch sum {hand_mw:.3f} mW "
          f"({(1 - op['pdc_mw'] / hand_mw) * 100:.1f} % below it)")
    assert op["pdc_mw"] < hand_mw
    within = 0.94 * hand_mw < op["pdc_mw"]
    listed = any(line.split()[:1] == [PDC_MISS_ROW] for line in netlist("signoff/pending").splitlines())
    assert within != listed, ("the sum holds within 6 %, so remove " if within else
                              "the sum misses 6 %, and signoff/pending lacks ") + PDC_MISS_ROW
    # and the sum is not that of one stage alone, nor twice it
    assert abs(op["pdc_mw"] - 1.8 * bias["ic1_ma"]) > 0.2 * op["pdc_mw"]


def test_output_load_sizes_are_checked():
    from aalna import sizes as checked
    table = {"lna_load": {"step": "a test", "w_um": 2.0, "l_um": 7.45, "ohm": 1000.0}}
    assert checked.output_load(table, "test")["l_um"] == 7.45
    table["lna_load"]["w_um"] = 0.5
    assert checked.output_load(table, "test")["w_um"] == 0.5
    table["lna_load"]["w_um"] = 0.49
    with pytest.raises(AalnaError, match="under the kit's least rppd"):
        checked.output_load(table, "test")
    table["lna_load"]["w_um"] = "wide"
    with pytest.raises(AalnaError, match="must be a number"):
        checked.output_load(table, "test")
    with pytest.raises(AalnaError, match=r"no \[lna_load\] table"):
        checked.output_load({}, "test")


def test_run_corner_reads_no_raw_file_of_an_earlier_run(tmp_path, monkeypatch):
    # a run that writes nothing, as ngspice does with exit 0 when an sp analysis fails
    monkeypatch.setattr(spice, "run_deck", lambda *arguments, **options: {"pdc_mw": 15.0})
    (tmp_path / "sp").mkdir()
    for name in ("lna_sp_low.raw", "lna_sp.raw"):
        (tmp_path / "sp" / name).write_text("left from an earlier run\n")
    with pytest.raises(AalnaError, match="lna_sp_low.raw: raw file not found"):
        lna_cells.run_corner("tt", [], tmp_path)
    assert not (tmp_path / "sp" / "lna_sp.raw").exists()


def test_plot_reads_both_raw_files_of_each_view(tmp_path):
    import post_cases

    deck = post_cases.lna_sp_deck()
    for corner in lna_cells.PLOT_CORNERS:
        spice.run_deck(deck, tmp_path / "schematic" / corner / "sp", name="case")
        spice.run_deck(deck, tmp_path / "cells" / corner / "sp", name="case")
    png = tmp_path / "lna_sp.png"
    lna_cells.plot(png, tmp_path / "cells", tmp_path / "schematic")
    assert png.read_bytes().startswith(b"\x89PNG")
    missing = tmp_path / "cells" / "slow_hot" / "sp" / "lna_sp_low.raw"
    missing.unlink()
    with pytest.raises(AalnaError, match=f"{missing}: raw file not found"):
        lna_cells.plot(png, tmp_path / "cells", tmp_path / "schematic")
