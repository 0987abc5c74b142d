import math

import numpy as np
import pytest

from aalna import AalnaError
from aalna import interstage
from aalna import post
from aalna import rf
from aalna import spice

BAND = {"low_ghz": 17.7, "high_ghz": 21.2}
STOP = {"low_ghz": 27.0, "high_ghz": 30.0}

# three coils as the first pass draws them: L3 inside L1, L2 round both
L1, L2, L3 = 280e-12, 1.2e-9, 237e-12
K12, K13, K23 = -0.507, 0.516, -0.346


def mutuals(k12=K12, k13=K13, k23=K23):
    return k12 * math.sqrt(L1 * L2), k13 * math.sqrt(L1 * L3), k23 * math.sqrt(L2 * L3)


def test_notch_formula_against_simulated_zero(tmp_path):
    c3 = interstage.c3_for_notch_f(28.5e9, L3, *mutuals())
    formula = interstage.notch_hz(L3, c3, *mutuals())
    simulated = interstage.simulated_notch_hz(L1, L2, L3, c3, K12, K13, K23, tmp_path)
    assert formula == pytest.approx(28.5e9)
    assert simulated == pytest.approx(formula, rel=0.02)


def test_one_coupling_formula_and_the_factor(tmp_path):
    c3 = interstage.c3_for_notch_f(28.5e9, L3, *mutuals())
    single = interstage.simulated_notch_hz(L1, L2, L3, c3, K12, K13, 0.0, tmp_path / "k23_zero")
    whole = interstage.simulated_notch_hz(L1, L2, L3, c3, K12, K13, K23, tmp_path / "k23")
    assert single == pytest.approx(interstage.single_coupling_notch_hz(L3, c3), rel=0.02)
    assert whole / single == pytest.approx(interstage.notch_factor(K12, K13, K23), rel=0.02)
    # 1.24 here, so the one-coupling formula would have put the notch 19 % low
    assert interstage.notch_factor(K12, K13, K23) == pytest.approx(1.242, abs=0.001)


def test_notch_rises_whatever_the_winding_senses():
    # reversing any one coil flips two of the three signs, and k13 k23 / k12 keeps its sign
    for signs in ((1, 1, 1), (-1, -1, 1), (-1, 1, -1), (1, -1, -1)):
        k12, k13, k23 = (s * abs(k) for s, k in zip(signs, (K12, K13, K23)))
        assert interstage.notch_factor(k12, k13, k23) > 1


def test_notch_with_q_of_twelve(tmp_path):
    # coils of Q 12 leave the zero within 2 % of the lossless formula
    c3 = interstage.c3_for_notch_f(28.5e9, L3, *mutuals())
    lossy = interstage.simulated_notch_hz(L1, L2, L3, c3, K12, K13, K23, tmp_path, q=12)
    assert lossy == pytest.approx(28.5e9, rel=0.02)


def test_couplings_that_leave_l3_nothing_are_refused():
    m12, m13, m23 = mutuals()
    with pytest.raises(AalnaError, match="no inductance"):
        interstage.notch_hz(L3, 100e-15, m12, m13 * 3, m23 * 3)


def test_equivalent_circuit_gives_the_reference_table():
    # the reference design's first values (L1 670 pH, L2 1.46 nH, k12 0.34, k13 0.36, notch 25 GHz at 20 GHz)
    # must give its trajectory: Leq 240 pH, L'12 - M 225 pH, M 360 pH, L2 - M 1100 pH
    parts = interstage.equivalent_circuit(670e-12, 1.46e-9, 0.34, 0.36, 25e9, 20e9)
    assert parts["leq"] == pytest.approx(240e-12, rel=0.02)
    assert parts["m"] == pytest.approx(360e-12, rel=0.02)
    assert parts["l12p_minus_m"] == pytest.approx(225e-12, rel=0.02)
    assert parts["l2_minus_m"] == pytest.approx(1100e-12, rel=0.02)


def test_equivalent_circuit_refuses_a_notch_below_the_signal():
    with pytest.raises(AalnaError, match="must lie above"):
        interstage.equivalent_circuit(670e-12, 1.46e-9, 0.34, 0.36, 19e9, 20e9)


def test_solved_coils_give_the_wanted_source():
    zout1, zs2 = complex(4.58, -62.29), complex(46.6, 217.1)
    l1, l2 = interstage.solve_coils(zout1, zs2, 0.409, 0.391, 28.5e9, 20e9)
    found = interstage.source_impedance(zout1, l1, l2, 0.409, 0.391, 28.5e9, 20e9)
    assert abs(found - zs2) < 1e-3
    # by hand: L2 - M in series with M shunting the primary, with the primary branch from Zout1
    omega = 2 * math.pi * 20e9
    parts = interstage.equivalent_circuit(l1, l2, 0.409, 0.391, 28.5e9, 20e9)
    primary = zout1 + 1j * omega * (parts["leq"] + parts["l12p_minus_m"]) + omega * l1 / 12
    shunt = 1j * omega * parts["m"]
    by_hand = 1j * omega * parts["l2_minus_m"] + omega * l2 / 12 + 1 / (1 / shunt + 1 / primary)
    assert found == pytest.approx(by_hand)


def test_a_source_no_coils_reach_is_refused():
    with pytest.raises(AalnaError, match="no L1 and L2"):
        interstage.solve_coils(complex(4.58, -62.29), complex(-10, 5), 0.409, 0.391, 28.5e9, 20e9)


@pytest.mark.parametrize("side_um", [5.0, 11.585, 40.0])
def test_cmim_size_by_hand(side_um):
    # 1.5 fF/um2 and 40 aF/um of edge at the typical corner
    capacitance = 1.5e-15 * side_um ** 2 + 40e-18 * 4 * side_um
    assert interstage.cmim_square_um(capacitance) == pytest.approx(side_um, abs=0.005)


@pytest.mark.parametrize("capacitance", [0.0, -1e-15, 30e-15])
def test_cmim_too_small_is_refused(capacitance):
    with pytest.raises(AalnaError):
        interstage.cmim_square_um(capacitance)


# two-stage figures
def traces(s21_db_of_ghz, low=10.0, high=40.0, step=0.1):
    ghz = np.round(np.arange(low, high + step / 2, step), 6)
    s21 = 10 ** (np.array([s21_db_of_ghz(f) for f in ghz]) / 20)
    return {"frequency": ghz * 1e9, "s_1_1": np.full(ghz.size, 0.1 + 0j), "s_2_1": s21.astype(complex),
            "s_1_2": np.full(ghz.size, 1e-3 + 0j), "s_2_2": np.full(ghz.size, 0.2 + 0j)}


def shape(band_low_db, band_at_ghz, stop_high_db, stop_at_ghz, notch_at_ghz=33.0):
    def s21(ghz):
        if abs(ghz - band_at_ghz) < 1e-6:
            return band_low_db
        if abs(ghz - stop_at_ghz) < 1e-6:
            return stop_high_db
        if abs(ghz - notch_at_ghz) < 1e-6:
            return -40.0
        if 17.7 - 1e-6 <= ghz <= 21.2 + 1e-6:
            return 25.0
        if 27.0 - 1e-6 <= ghz <= 30.0 + 1e-6:
            return -5.0
        return 0.0
    return s21


@pytest.mark.parametrize("band_at, stop_at", [(17.7, 30.0), (21.2, 27.0), (19.0, 28.5)])
def test_rejection_by_hand(band_at, stop_at):
    figures = rf.twostage_sp_figures(traces(shape(21.0, band_at, 1.05, stop_at)), BAND, STOP)
    assert figures["s21_min_db"] == pytest.approx(21.0)
    assert figures["s21_min_ghz"] == pytest.approx(band_at)
    assert figures["s21_stop_max_ghz"] == pytest.approx(stop_at)
    # 21.0 - 1.05 = 19.95 dB, just short of the 20 dB row
    assert figures["rejection_db"] == pytest.approx(19.95)
    assert figures["notch_ghz"] == pytest.approx(33.0)


def test_rejection_picks_the_least_band_and_the_highest_stop():
    # two dips in the band and two peaks in the stop band, unequal, in both orders
    def s21(ghz):
        values = {18.0: 22.0, 20.0: 21.5, 27.5: 2.0, 29.5: 1.0}
        for at, value in values.items():
            if abs(ghz - at) < 1e-6:
                return value
        return 25.0 if ghz < 24 else -5.0 - abs(ghz - 33.0)
    figures = rf.twostage_sp_figures(traces(s21), BAND, STOP)
    assert (figures["s21_min_ghz"], figures["s21_stop_max_ghz"]) == (pytest.approx(20.0), pytest.approx(27.5))

    def mirrored(ghz):
        values = {18.0: 21.5, 20.0: 22.0, 27.5: 1.0, 29.5: 2.0}
        for at, value in values.items():
            if abs(ghz - at) < 1e-6:
                return value
        return 25.0 if ghz < 24 else -5.0 - abs(ghz - 33.0)
    figures = rf.twostage_sp_figures(traces(mirrored), BAND, STOP)
    assert (figures["s21_min_ghz"], figures["s21_stop_max_ghz"]) == (pytest.approx(18.0), pytest.approx(29.5))
    assert figures["rejection_db"] == pytest.approx(19.5)


@pytest.mark.parametrize("low, high, message", [
    (10.0, 29.0, "does not cover 27.0 to 30.0 GHz"),
    (18.0, 40.0, "does not cover 17.7 to 21.2 GHz"),
    (10.0, 21.2, "does not cover 27.0 to 30.0 GHz"),
])
def test_sweep_must_cover_both_bands(low, high, message):
    with pytest.raises(AalnaError, match=message):
        rf.twostage_sp_figures(traces(lambda ghz: -abs(ghz - 25.0), low, high), BAND, STOP)


def test_no_dip_means_no_notch():
    with pytest.raises(AalnaError, match="no dip above the band"):
        rf.twostage_sp_figures(traces(lambda ghz: 30.0 - ghz), BAND, STOP)


def test_output_match_takes_a_response_without_a_dip():
    # S21 falls 1 dB a GHz, so the least in-band S21 is at 21.2 GHz and the most in the stop band at 27 GHz
    figures = rf.twostage_sp_figures(traces(lambda ghz: 30.0 - ghz), BAND, STOP, with_notch=False)
    assert "notch_ghz" not in figures
    assert figures["s21_min_db"] == pytest.approx(30.0 - BAND["high_ghz"], abs=0.11)
    assert figures["rejection_db"] == pytest.approx(STOP["low_ghz"] - BAND["high_ghz"], abs=0.21)


def test_coarse_stop_band_is_refused():
    fine, coarse = traces(lambda ghz: 0.0, 10.0, 24.9), traces(lambda ghz: 0.0, 25.0, 40.0, 0.5)
    joined = {name: np.concatenate([fine[name], coarse[name]]) for name in fine}
    with pytest.raises(AalnaError, match="more than 0.25 GHz"):
        rf.twostage_sp_figures(joined, BAND, STOP)


def test_missing_and_garbled_raw_fail(tmp_path):
    spec = {"band": BAND, "stop_band": STOP}
    with pytest.raises(AalnaError, match="not found"):
        post.twostage_figures(tmp_path / "twostage_sp.raw", spec)
    (tmp_path / "twostage_sp.raw").write_text("Title: nothing\nNo. Variables: x\n")
    with pytest.raises(AalnaError, match="cannot read|no trace"):
        post.twostage_figures(tmp_path / "twostage_sp.raw", spec)


def test_series_lc_notch_by_simulation(tmp_path):
    # a series L and C from the line to ground between the ports nulls S21 at 1/(2 pi sqrt(LC))
    deck = "\n".join([
        "shunt notch", "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        "r1 p1 mid 1m", "r2 mid p2 1m", "l1 mid n 1n", "c1 n 0 31.0f", "rs 0 n2 1m",
        ".control", "sp lin 301 10e9 40e9", "write twostage_sp.raw s_1_1 s_2_1 s_1_2 s_2_2", ".endc", ".end", ""])
    spice.run_deck(deck, tmp_path, name="notch")
    figures = post.twostage_figures(tmp_path / "twostage_sp.raw", {"band": BAND, "stop_band": STOP})
    assert figures["notch_ghz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 31e-15)) / 1e9, abs=0.1)


def committed_itx():
    from aalna import kit, lna

    return lna.read_sizes(kit.ROOT / "design" / "lna.sizes.toml")


def test_extracted_notch_against_the_sizer(tmp_path):
    # design review R10: the sizer's lumped cell (coil model with the track's own capacitance, the drawn leads'
    # L, R and C, and the capacitance between coils) and the own extraction of the drawn cell put the
    # transformer's notch within 3 % of each other
    from aalna import kit, views

    sizes = committed_itx()
    itx = sizes["lna_itx"]
    figures = interstage.coil_figures(itx)
    lumped = tmp_path / "lumped.spice"
    lumped.write_text(interstage.lumped_itx_text(itx, figures))
    k_text = "\n".join(views.itx_coupling_lines(sizes, "xitx"))
    lumped_hz = interstage.itx_notch_hz(lumped, k_text, tmp_path / "lumped")
    extracted = kit.input_file(kit.ROOT / "build" / "extracted" / "lna_itx.spice", "extracted lna_itx (make extract)")
    extracted_hz = interstage.itx_notch_hz(extracted, k_text, tmp_path / "extracted")
    print(f"notch: sizer {lumped_hz / 1e9:.2f} GHz, extraction {extracted_hz / 1e9:.2f} GHz")
    assert abs(lumped_hz / extracted_hz - 1) <= 0.03
    pending = (kit.ROOT / "signoff" / "pending").read_text()
    assert "R10 is a listed miss" not in pending


def test_schematic_notch_against_the_extracted(tmp_path):
    # the schematic of lna_itx with the benches' capacitance between its coils, against its own extraction
    from aalna import extract, kit, views
    from aalna import sizes as checked
    import lna_itx

    sizes = committed_itx()
    layout, cell = lna_itx.draw(checked.itx(sizes, "sizes"))
    coils = {frozenset(nets): name for name, nets in views.ITX_COILS.items()}
    # the notch deck places lna_itx as xitx with its ports on nodes of the same names, and gnd on 0
    ports = {"out1": "out1", "vdd": "vdd", "base2": "base2", "emit2": "emit2", "gnd": "0"}
    winding = views.winding_lines(extract.winding_capacitances(layout, cell, "lna_itx"), coils, {}, prefix="xitx",
                                  ports=ports)
    k_text = "\n".join(views.itx_coupling_lines(sizes, "xitx") + winding)
    schematic = interstage.itx_notch_hz(kit.ROOT / "build" / "netlist" / "lna_itx.spice", k_text, tmp_path / "s")
    extracted = interstage.itx_notch_hz(kit.ROOT / "build" / "extracted" / "lna_itx.spice",
                                        "\n".join(views.itx_coupling_lines(sizes, "xitx")), tmp_path / "e")
    print(f"notch: schematic {schematic / 1e9:.2f} GHz, extraction {extracted / 1e9:.2f} GHz")
    assert abs(schematic / extracted - 1) <= 0.03


def test_notch_finder_refuses_a_transfer_without_a_dip(tmp_path):
    # a C3 that no coil couples to leaves the transfer unchanged, which must not read as a notch
    netlist = tmp_path / "plain.spice"
    netlist.write_text(".subckt lna_itx out1 vdd base2 emit2 gnd\nl1 out1 vdd 300p\nr2 out1 base2 5\n"
                       "r3 emit2 gnd 1\nxc3 n3 gnd cap_cmim w=8e-6 l=8e-6\nl3 n3 gnd 200p\n.ends\n")
    with pytest.raises(AalnaError, match="no dip"):
        interstage.itx_notch_hz(netlist, "", tmp_path / "plain")


def test_notch_finder_needs_c3(tmp_path):
    netlist = tmp_path / "no_c3.spice"
    netlist.write_text(".subckt lna_itx out1 vdd base2 emit2 gnd\nl1 out1 vdd 300p\nr2 out1 base2 5\n"
                       "r3 emit2 gnd 1\n.ends\n")
    with pytest.raises(AalnaError, match="no single XC3 line"):
        interstage.itx_notch_hz(netlist, "", tmp_path / "no_c3")


def test_short_search_runs_and_records(tmp_path):
    # stage 1 as make all leaves it (the composed extraction of lna_stage1), at tt only
    from aalna import kit
    from aalna import spec as specification

    stage1 = (kit.ROOT / "build" / "extracted" / "lna_stage1.spice",)
    spec = specification.load(kit.ROOT / "specs" / "lna.toml")
    sizes = committed_itx()
    rows, best = interstage.run_search(spec, sizes, tmp_path, 2, workers=2, short=True, stage1=stage1,
                                       corners=("tt",))
    lines = (tmp_path / "interstage_tank_short.csv").read_text().splitlines()
    assert lines[0] == "# written by aalna sweep lna interstage (TPE, seed 20261222, 2 trials)"
    assert len(lines) == 2 + len(rows)
    assert set(best["figures"]) == {"tt"}
    assert best["cost"] == min(row["cost"] for row in rows)


def test_committed_interstage_follows_the_search():
    # the committed lna_itx is the candidate that its search table names; C3 and CT come from the formulas, or
    # from the grid of study/lna/schematic_notch.py, which its step must then name
    sizes = committed_itx()
    itx, _ = interstage.candidate(interstage.seed_parameters(sizes))
    committed = sizes["lna_itx"]
    caps = ("c3_w_um", "c3_l_um", "ct_w_um", "ct_l_um")
    for key, value in committed.items():
        if key == "step" or key in caps:
            continue
        assert itx[key] == (pytest.approx(value) if isinstance(value, float) else value), key
    if any(itx[key] != pytest.approx(committed[key]) for key in caps):
        assert "study/lna/schematic_notch.py" in committed["step"]


def test_committed_stage2_follows_its_sweep():
    sizes = committed_itx()
    core = sizes["lna_q2core"]
    assert core["q1_nx"] * core["q1_instances"] == sizes["stage2_emitters"]["emitters"]
    assert core["q2_nx"] * core["q2_instances"] == 3 * sizes["stage2_emitters"]["emitters"]
    assert core["ic_ma"] <= sizes["stage2_emitters"]["ic_ma"] + 1e-3
