# decks with S-parameters and noise known by hand, for tests/test_post.py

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
