# stand-ins for the LNA in the committed noise bench, and raw files made by hand, for tests/test_lna_noise.py

import math

import numpy as np

# a 3 dB matched T pad between 50 ohm ports: series arms Z0 (K - 1)/(K + 1), shunt arm 2 Z0 K / (K^2 - 1), with
# K the voltage ratio
PAD_DB = 3.0
PAD_K = 10 ** (PAD_DB / 20)
PAD_SERIES_OHM = 50 * (PAD_K - 1) / (PAD_K + 1)
PAD_SHUNT_OHM = 2 * 50 * PAD_K / (PAD_K ** 2 - 1)

# the instances that the committed deck reaches inside xdut: the coils of its K lines and stage 1's Q1
COILS = ("xlb", "xle", "xl1", "xl2", "xl3", "xlt")
STAGE1_COILS = ("xlb", "xle")
Q1_INSTANCES = ("xq1_0", "xq1_1")

# a series element then a shunt resistor: F = 1 + (T/T0) |50 + jX|^2 / (R 50), rising with a coil in series and
# falling with a capacitor in series
SHUNT_OHM = 100.0
SERIES_L_H = 0.5e-9
SERIES_C_F = 0.2e-12


def pad_lines():
    return [f"r1 in mid {PAD_SERIES_OHM!r}", f"r2 mid gnd {PAD_SHUNT_OHM!r}", f"r3 mid out {PAD_SERIES_OHM!r}"]


def series_lines(element):
    """A coil ('l') or a capacitor ('c') in series from in to out, and SHUNT_OHM from out to gnd."""
    value = SERIES_L_H if element == "l" else SERIES_C_F
    return [f"{element}1 in out {value!r}", f"r2 out gnd {SHUNT_OHM!r}"]


def series_reactance(element, frequency_hz):
    omega = 2 * math.pi * frequency_hz
    return omega * SERIES_L_H if element == "l" else -1 / (omega * SERIES_C_F)


def series_noise_factor(element, frequency_hz, temperature_k, t0_k=290.0):
    """F of the series element and shunt resistor from a 50 ohm source, worked by hand: the shunt resistor's
    noise current 4kT/R at its node, referred to the source EMF, is that current times 50 + jX."""
    return 1 + temperature_k / t0_k * abs(complex(50, series_reactance(element, frequency_hz))) ** 2 / (SHUNT_OHM * 50)


def stand_in(network_lines, nets=()):
    """A subcircuit lna that holds the network between in and out, and, tied to gnd where no signal and no noise
    reaches in or out, the six coils that the deck's K lines name, the two kit HBTs of stage 1's Q1 and the nets
    that the deck's lines of capacitance between coils reach, so that the committed deck runs on it unchanged
    (its RBP traces are then zero)."""
    # stage 1 is the unit xstage1, which holds Lb, Le and core 1; the other coils lie flat in lna
    unit_nets = [net.split(".", 1)[1] for net in nets if net.startswith("xstage1.")]
    top_nets = [net for net in nets if "." not in net]
    lines = [".subckt stand_in_coil gnd", "l1 gnd a 1n", "ra a gnd 1 noisy=0", ".ends",
             ".subckt stand_in_core gnd",
             *[f"{name} gnd gnd gnd gnd npn13G2 Nx=1" for name in Q1_INSTANCES], ".ends",
             ".subckt stand_in_stage1 gnd", *[f"{name} gnd stand_in_coil" for name in STAGE1_COILS],
             "xcore1 gnd stand_in_core", *[f"rtie_{net} {net} gnd 1 noisy=0" for net in unit_nets], ".ends",
             ".subckt lna in out vdd gnd", *network_lines,
             *[f"{name} gnd stand_in_coil" for name in COILS if name not in STAGE1_COILS],
             "xstage1 gnd stand_in_stage1",
             *[f"rtie_{net} {net} gnd 1 noisy=0" for net in top_nets], ".ends"]
    return "\n".join(lines)


def winding_nets(bench_text):
    """Nets inside xdut that the deck's lines of capacitance between coils reach."""
    nets = set()
    for line in bench_text.splitlines():
        if line.lower().startswith("cwind_"):
            nets.update(node.split(".", 1)[1] for node in line.split()[1:3] if node.lower().startswith("xdut."))
    return sorted(nets)


def deck(bench_text, network_lines, temp_c, vdd=1.8):
    """The committed bench's text on the stand-in at one circuit temperature, with the kit's typical HBT."""
    title, body = bench_text.replace("{vdd}", str(vdd)).split("\n", 1)
    return "\n".join([title, ".lib cornerHBT.lib hbt_typ", f".options temp={temp_c}",
                      stand_in(network_lines, winding_nets(bench_text)), body])


def write_raw(path, frequency_hz, traces, title="noise raw file made by hand"):
    """An ngspice binary raw file of a noise1 plot, as ngspice 45 writes it: frequency then each trace."""
    names = ["frequency", *traces]
    header = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Command: ngspice-45",
              "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {len(frequency_hz)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(frequency_hz, dtype=float), *[np.asarray(values, dtype=float)
                                                                     for values in traces.values()]])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes())
    return path
