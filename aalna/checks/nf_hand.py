import argparse
import math
import sys
from pathlib import Path

from aalna import AalnaError
from aalna import hbt
from aalna import noise
from aalna import spice

NF_HAND_TOLERANCE_DB = 0.3
FREQUENCY_HZ = 1e9
SOURCE_OHM = 50.0
NX = 2
IC_A = 1e-3
VCC_V = 1.0
T_AMBIENT_K = 300.15
TNOM_K = 300.15

OP_NAMES = ("ic_a", "gm", "ib", "ic", "gx", "cbe", "gpi", "dt", "re", "rbx", "rbp", "xre", "xrbx", "xrbp",
            "inoise_0")


def deck():
    model = "@xq:npn13g2_nx_vbic"
    return "\n".join([
        f"single npn13G2 common-emitter stage, Nx={NX}, {IC_A * 1e3:g} mA, for the NF hand check",
        ".lib cornerHBT.lib hbt_typ",
        f"vcc vcc 0 {VCC_V}",
        "vbias bias 0 0.85",
        "lchoke bias in 1",
        noise.source_lines(FREQUENCY_HZ, node="in"),
        f"xq c in 0 0 npn13G2 Nx={NX}",
        "vmeas vcc cc 0",
        "lc cc c 1",
        "cout c out 1u",
        "rload out 0 50 noisy=0",
        ".control",
        "set num_threads=1",
        hbt.bias_lines(IC_A),
        *[f"let {name} = @q.xq.qnpn13g2[{name}]" for name in ("gm", "ib", "ic", "gx", "cbe", "gpi")],
        "let dt = v(xq.t)",
        *[f"let {name} = {model}[{name}]" for name in ("re", "rbx", "rbp", "xre", "xrbx", "xrbp")],
        *[f"print {name}" for name in OP_NAMES[1:-1]],
        noise.noise_commands(FREQUENCY_HZ, impedances=(complex(SOURCE_OHM),)),
        ".endc",
        ".end",
        "",
    ])


def hand_noise_factor(op, source_ohm=SOURCE_OHM, frequency_hz=FREQUENCY_HZ, ambient_k=T_AMBIENT_K):
    """Noise factor of a CE stage from its operating point, by the hybrid-pi sums.

    Returns F and its terms. Thermal noise is taken at the circuit temperature, as ngspice evaluates it,
    and the resistances at the device temperature that self-heating gives. The thermal noise of RBP is
    counted across RE, where ngspice 45 places it.
    """
    k, q, t0 = noise.K_BOLTZMANN, noise.Q_ELECTRON, noise.T0_K
    device_k = ambient_k + op["dt"]
    re = op["re"] * (device_k / TNOM_K) ** op["xre"]
    rbx = op["rbx"] * (device_k / TNOM_K) ** op["xrbx"]
    rbp = op["rbp"] * (device_k / TNOM_K) ** op["xrbp"]
    rb = rbx + 1 / op["gx"]
    z_pi = 1 / complex(op["gpi"], 2 * math.pi * frequency_hz * op["cbe"])
    loop = source_ohm + rb + re
    reference = 4 * k * t0 * source_ohm
    terms = {
        "base_and_emitter_resistance": ambient_k / t0 * (rb + re) / source_ohm,
        "rbp_across_re": ambient_k / t0 * re * re / rbp / source_ohm,
        "base_shot": loop ** 2 * 2 * q * op["ib"] / reference,
        "collector_shot": abs(loop / (op["gm"] * z_pi) + 1 / op["gm"]) ** 2 * 2 * q * op["ic"] / reference,
    }
    return 1 + sum(terms.values()), terms, {"rb_ohm": rb, "re_ohm": re, "rbp_ohm": rbp,
                                            "beta": op["ic"] / op["ib"], "device_k": device_k}


def run(folder):
    op = spice.run_deck(deck(), folder, name="nf_hand", expect=OP_NAMES)
    if abs(op["ic_a"] - IC_A) > 0.01 * IC_A:
        raise AalnaError(f"{folder}: the bias reached {op['ic_a']:.4g} A, not {IC_A:.4g} A")
    script_db = noise.db(noise.noise_factor(op["inoise_0"], SOURCE_OHM))
    hand, terms, values = hand_noise_factor(op)
    return script_db, noise.db(hand), terms, values, op


def verdict(script_db, hand_db):
    return abs(script_db - hand_db) <= NF_HAND_TOLERANCE_DB


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nf_hand", description="NF script against a hand-worked CE stage at 1 GHz")
    parser.add_argument("--out", default="build/study/nf_hand")
    arguments = parser.parse_args(argv)
    try:
        script_db, hand_db, terms, values, op = run(Path(arguments.out))
    except AalnaError as error:
        print(f"nf_hand_1ghz: ERROR {error}")
        return 2
    difference = script_db - hand_db
    for name, value in {**values, "gm_s": op["gm"], "ic_a": op["ic"], "ib_a": op["ib"]}.items():
        print(f"{name} = {value:.6g}")
    for name, value in terms.items():
        print(f"term_{name} = {value:.6g}")
    result = "pass" if verdict(script_db, hand_db) else "FAIL"
    print(f"nf_hand_1ghz: {result} (script {script_db:.3f} dB, hand {hand_db:.3f} dB, "
          f"difference {difference:+.3f} dB, limit {NF_HAND_TOLERANCE_DB} dB)")
    return 0 if result == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
