# decks with S-parameters and noise known by hand, for tests/test_post.py

import math

BAND = {"low_ghz": 17.7, "high_ghz": 21.2}


def sp_deck(port1, sweep="lin 36 17.7e9 21.2e9", raw="stage1_sp.raw"):
    """Port 1 into the network port1 (nodes p1 and 0), and port 2 reached through 1 Gohm, so that S21 is small but not zero."""
    return "\n".join([
        "hand-known two-port for the sp post script",
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        port1,
        "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        "rthrough p1 p2 1e9",
        ".control",
        "set num_threads=1",
        f"sp {sweep}",
        f"write {raw} s_1_1 s_2_1 s_1_2 s_2_2",
        ".endc",
        ".end",
        "",
    ])


def series_resistor_deck(series_ohm):
    """A resistor at 27 C in series between a noiseless 50 ohm source and a noiseless 50 ohm load."""
    return "\n".join([
        "series resistor for the noise post script",
        "vin src 0 dc 0 ac 1",
        "rsrc src a 50 noisy=0",
        f"r1 a b {series_ohm}",
        "rload b 0 50 noisy=0",
        ".control",
        "set num_threads=1",
        "noise v(b) vin lin 36 17.7e9 21.2e9",
        "setplot noise1",
        "write stage1_noise.raw inoise_spectrum onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


LNA_LOW_SWEEP = "dec 50 0.1e9 1e9"
LNA_HIGH_SWEEP = "lin 591 1e9 60e9"
# one point of the dec 50 grid, 0.15136 GHz
DIP_GHZ = 0.1 * 10 ** (9 / 50)
DIP_L_H = 2e-6
DIP_SERIES_OHM = 5.0


def resonator(node, name):
    """A series RLC from node to ground, resonant at DIP_GHZ. With the 100 ohm shunt and the 50 ohm port its loop
    holds 38.3 ohm, so the dip is 3 MHz wide."""
    capacitance = 1 / ((2 * math.pi * DIP_GHZ * 1e9) ** 2 * DIP_L_H)
    return "\n".join([f"r{name} {node} {name}a {DIP_SERIES_OHM:g}", f"l{name} {name}a {name}b {DIP_L_H:g}",
                      f"c{name} {name}b 0 {capacitance:.12e}"])


def lna_sp_deck(extra="", low=LNA_LOW_SWEEP, high=LNA_HIGH_SWEEP, low_traces="s_1_1 s_2_1 s_1_2 s_2_2"):
    """100 ohm at both ports and 1 Gohm between them, so that mu' is 1/|S11| and mu is 1/|S22|, 3 at every
    frequency unless extra loads a port. Both sweeps go to the raw files of the whole-LNA sp bench; an empty low
    sweep writes only lna_sp.raw."""
    lines = ["hand-known two-port for the whole-LNA sp post script",
             "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "r1 p1 0 100",
             "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50", "r2 p2 0 100",
             "rthrough p1 p2 1e9", extra, ".control", "set num_threads=1"]
    if low:
        lines += [f"sp {low}", f"write lna_sp_low.raw {low_traces}"]
    lines += [f"sp {high}", "write lna_sp.raw s_1_1 s_2_1 s_1_2 s_2_2", ".endc", ".end", ""]
    return "\n".join(lines)
