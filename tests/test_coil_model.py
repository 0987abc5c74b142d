import math

import numpy as np
import pytest

from aalna import AalnaError
from aalna import extract
from aalna import kit
from aalna import passives
from aalna import spice

import coil_cases

# a one-turn and a two-turn coil whose self-resonance lies well above 28.5 GHz, because near it a fraction of
# a percent of capacitance moves the impedance by far more
COILS = [(120.0, 5.0, 2.1, 1), (60.0, 4.5, 2.1, 2)]
FREQUENCIES_HZ = (20e9, 28.5e9)
AGREEMENT = 0.03


def admittance_deck(model, instance, node, frequency_hz):
    return "\n".join([
        "admittance of one model coil",
        f".include {model}",
        f"vin {node} 0 dc 0 ac 1",
        instance,
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency_hz!r} {frequency_hz!r}",
        "let y_re = real(-i(vin))",
        "let y_im = imag(-i(vin))",
        "print y_re y_im",
        ".endc",
        ".end",
        "",
    ])


@pytest.mark.parametrize("d_um, w_um, s_um, turns", COILS)
def test_model_capacitance_is_the_formula(tmp_path, d_um, w_um, s_um, turns):
    # ends shorted together: csub alone to b; m and b grounded: csub/2 and cends at p, beside the known L and R
    model = tmp_path / "inductors.spice"
    model.write_text(passives.model_text())
    size = f"w={w_um}e-6 s={s_um}e-6 d={d_um}e-6 nr_r={turns}"
    substrate, ends = extract.coil_capacitance_f(d_um, w_um, s_um, turns)
    omega = 2 * math.pi * 20e9

    shorted = spice.run_deck(admittance_deck(model, f"xl a a 0 inductor {size}", "a", 20e9), tmp_path / "shorted",
                             expect=["y_im"])
    assert shorted["y_im"] / omega == pytest.approx(substrate, rel=1e-3)

    driven = spice.run_deck(admittance_deck(model, f"xl a 0 0 inductor {size}", "a", 20e9), tmp_path / "driven",
                            expect=["y_re", "y_im"])
    inductance = passives.wheeler_inductance_h(d_um, w_um, s_um, turns)
    coil = 1 / complex(passives.series_resistance_ohm(inductance), omega * inductance)
    capacitance = (complex(driven["y_re"], driven["y_im"]) - coil).imag / omega
    assert capacitance == pytest.approx(substrate / 2 + ends, rel=1e-3)
    if turns == 1:
        assert ends == 0
    else:
        # 36.6 fF of sidewall between the turns of the 2-turn coil, a quarter of it between the ends
        facing = 16 * math.tan(math.pi / 8) * (d_um / 2 + w_um / 2 + (w_um + s_um) / 2) \
            - 2 * (s_um * (math.sqrt(2) - 0.5) + w_um / math.sqrt(2))
        assert ends == pytest.approx(227.323e-18 * facing / (s_um + 1.893) / 4, rel=1e-6)


def input_impedance(model_text, netlist_lines, frequency_hz, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "inductors.spice").write_text(model_text)
    deck = "\n".join([
        "input impedance of one coil, far end grounded",
        ".include inductors.spice",
        *netlist_lines,
        "xdut p 0 coil",
        "iin 0 p dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {frequency_hz!r} {frequency_hz!r}",
        "let z_re = real(v(p))",
        "let z_im = imag(v(p))",
        "print z_re z_im",
        ".endc",
        ".end",
        "",
    ])
    figures = spice.run_deck(deck, folder, expect=["z_re", "z_im"])
    return complex(figures["z_re"], figures["z_im"])


def schematic_lines(layout, cell, d_um, w_um, s_um, turns):
    """The coil as the schematic places it: the model with the drawn leads' L, R and C."""
    leads = extract.lead_parasitics(layout, cell, "the lone coil")[frozenset(("p", "gnd"))]
    return [".subckt coil p gnd",
            f"xl p gnd gnd inductor w={w_um}e-6 s={s_um}e-6 d={d_um}e-6 nr_r={turns} lead={leads['lead']!r} "
            f"rlead={leads['r']!r} clead_p={leads['c']['p']!r} clead_m={leads['c']['gnd']!r}",
            ".ends coil"]


@pytest.mark.parametrize("d_um, w_um, s_um, turns", COILS)
def test_model_against_the_extraction_of_the_coil_alone(tmp_path, d_um, w_um, s_um, turns):
    layout, cell, netlist = coil_cases.write_lone_coil(tmp_path / "coil.gds", d_um, w_um, s_um, turns)
    extracted = extract.write(tmp_path / "coil_extracted.spice", "coil", tmp_path / "coil.gds", netlist)
    text = passives.model_text()
    for frequency in FREQUENCIES_HZ:
        model = input_impedance(text, schematic_lines(layout, cell, d_um, w_um, s_um, turns), frequency,
                                tmp_path / f"model_{frequency:g}")
        drawn = input_impedance(text, [f".include {extracted}"], frequency, tmp_path / f"drawn_{frequency:g}")
        print(f"d {d_um} um, {turns} turn(s), {frequency / 1e9:g} GHz: model {model:.3f} ohm, extraction "
              f"{drawn:.3f} ohm")
        assert abs(model - drawn) / abs(drawn) < AGREEMENT


def test_a_coil_just_past_a_drawable_limit_is_refused(tmp_path):
    from coils import least_diameter_um

    least = least_diameter_um(5.0, 2.1, 2)
    coil_cases.write_lone_coil(tmp_path / "least.gds", math.ceil(least * 100) / 100, 5.0, 2.1, 2)
    with pytest.raises(ValueError, match="coil diameter"):
        coil_cases.write_lone_coil(tmp_path / "under.gds", math.ceil(least * 100) / 100 - 0.01, 5.0, 2.1, 2)
    with pytest.raises(ValueError, match="must both be at least 2.01"):
        coil_cases.write_lone_coil(tmp_path / "narrow.gds", 100.0, 2.0, 2.1, 2)


def test_a_garbled_model_line_fails(tmp_path):
    text = passives.model_text()
    garbled = text.replace("csub_p p b {csub/2+clead_p}", "csub_p p b {csub/2+}")
    assert garbled != text
    lines = [".subckt coil p gnd", "xl p gnd gnd inductor w=5e-6 s=2.1e-6 d=120e-6 nr_r=1", ".ends coil"]
    input_impedance(text, lines, 20e9, tmp_path / "whole")
    with pytest.raises(AalnaError):
        input_impedance(garbled, lines, 20e9, tmp_path / "garbled")
    with pytest.raises(AalnaError):
        input_impedance(text.replace(".ends inductor\n", "", 1), lines, 20e9, tmp_path / "no_ends")
