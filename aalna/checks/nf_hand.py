import argparse
import math
import re
import sys
from pathlib import Path

from aalna import AalnaError
from aalna import hbt
from aalna import kit
from aalna import noise
from aalna import sizes
from aalna import spec as specification
from aalna import spice

NF_HAND_TOLERANCE_DB = 0.3
RBP_TOLERANCE = 0.01
PENDING = kit.ROOT / "signoff" / "pending"
TEXTBOOK_ROW = "open:lna:check/nf_hand_textbook"
TEXTBOOK_FIGURES = re.compile(r"\(([0-9]+\.[0-9]+) against ([0-9]+\.[0-9]+) dB\)")
FREQUENCY_HZ = 1e9
SOURCE_OHM = 50.0
NX = 2
IC_A = 1e-3
VCC_V = 1.0
T_AMBIENT_K = 300.15
TNOM_K = 300.15

OP_NAMES = ("ic_a", "gm", "ib", "ic", "gx", "cbe", "gpi", "dt", "re", "rbx", "rbp", "xre", "xrbx", "xrbp")
NOISE_NAMES = ("inoise_0", "onoise_0", "onoise_0_0")


def deck(generator=hbt.rbp_generator("xq")):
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
        *[f"print {name}" for name in OP_NAMES[1:]],
        noise.noise_commands(FREQUENCY_HZ, impedances=(complex(SOURCE_OHM),), generators=(generator,)),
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


def run(folder, generator=hbt.rbp_generator("xq")):
    op = spice.run_deck(deck(generator), folder, name="nf_hand", expect=OP_NAMES + NOISE_NAMES)
    if abs(op["ic_a"] - IC_A) > 0.01 * IC_A:
        raise AalnaError(f"{folder}: the bias reached {op['ic_a']:.4g} A, not {IC_A:.4g} A")
    hand, terms, values = hand_noise_factor(op)
    return {
        "script_db": noise.db(noise.noise_factor(op["inoise_0"], SOURCE_OHM)),
        "mirrored_db": noise.db(hand),
        "textbook_db": noise.db(hand - terms["rbp_across_re"]),
        "rbp_share": noise.input_share(op["inoise_0"], op["onoise_0"], op["onoise_0_0"], SOURCE_OHM),
        "terms": terms,
        "values": values,
        "op": op,
    }


def verdict(script_db, hand_db):
    return abs(script_db - hand_db) <= NF_HAND_TOLERANCE_DB


def rbp_agrees(hand_term, simulator_share):
    """The hand term of RBP across RE against ngspice's own share of that source, relative."""
    if not hand_term > 0 or not simulator_share > 0:
        raise AalnaError(f"RBP terms of {hand_term} (hand) and {simulator_share} (ngspice) must both be positive")
    return abs(simulator_share / hand_term - 1) <= RBP_TOLERANCE


def pending_figures(path=PENDING, row=TEXTBOOK_ROW):
    """The textbook and script NF of the pending row, from its '(X against Y dB)'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError):
        raise AalnaError(f"{path}: file not found") from None
    found = [line for line in lines if line.split()[:1] == [row]]
    if len(found) != 1:
        raise AalnaError(f"{path}: {len(found)} rows {row}, not one")
    match = TEXTBOOK_FIGURES.search(found[0])
    if not match:
        raise AalnaError(f"{path}: row {row} holds no '(X against Y dB)' figure")
    return float(match.group(1)), float(match.group(2))


def stage1_rbp_term(folder, spec_path=kit.ROOT / "specs" / "lna.toml",
                    sizes_path=kit.ROOT / "design" / "lna.sizes.toml"):
    """The RBP term at the sizing frequency, for the cascode pair of the flow at the size and bias of Q1."""
    spec = specification.load(spec_path)
    core = sizes.core(sizes.load(sizes_path), str(sizes_path))
    emitters = core["q1_nx"] * core["q1_instances"]
    return hbt.rbp_term(emitters, core["ic_ma"] * 1e-3, spec, folder)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nf_hand", description="NF script against a hand-worked CE stage at 1 GHz")
    parser.add_argument("--out", default="build/study/nf_hand")
    parser.add_argument("--rbp-20g", action="store_true",
                        help="instead, the NF of the stage-1 core at 20 GHz with and without RBP across RE")
    arguments = parser.parse_args(argv)
    try:
        kit.check_ngspice()
    except AalnaError as error:
        print(f"nf_hand: ERROR {error}")
        return 2
    if arguments.rbp_20g:
        return main_rbp_20g(Path(arguments.out) / "rbp_20g")
    try:
        result = run(Path(arguments.out))
    except AalnaError as error:
        print(f"nf_hand_1ghz: ERROR {error}")
        return 2
    script_db, mirrored_db, textbook_db = result["script_db"], result["mirrored_db"], result["textbook_db"]
    op = result["op"]
    for name, value in {**result["values"], "gm_s": op["gm"], "ic_a": op["ic"], "ib_a": op["ib"]}.items():
        print(f"{name} = {value:.6g}")
    for name, value in result["terms"].items():
        print(f"term_{name} = {value:.6g}")
    print(f"rbp_share_ngspice = {result['rbp_share']:.6g}")
    print(f"rbp_share_ratio = {result['rbp_share'] / result['terms']['rbp_across_re']:.6g}")
    print(f"nf_script_db = {script_db:.3f}")
    print(f"nf_hand_mirrored_db = {mirrored_db:.3f}")
    print(f"nf_hand_textbook_db = {textbook_db:.3f}")

    passed = verdict(script_db, mirrored_db)
    print(f"nf_hand_1ghz: {'pass' if passed else 'FAIL'} (script {script_db:.3f} dB, hand {mirrored_db:.3f} dB, "
          f"difference {script_db - mirrored_db:+.3f} dB, limit {NF_HAND_TOLERANCE_DB} dB)")
    textbook = (f"(script {script_db:.3f} dB, textbook {textbook_db:.3f} dB, "
                f"difference {script_db - textbook_db:+.3f} dB, limit {NF_HAND_TOLERANCE_DB} dB)")
    if verdict(script_db, textbook_db):
        print(f"nf_hand_textbook: within the limit now, so drop the pending row {TEXTBOOK_ROW} {textbook}")
    else:
        print(f"nf_hand_textbook: listed miss, not a pass, pending row {TEXTBOOK_ROW} {textbook}")
    return 0 if passed else 1


def main_rbp_20g(folder):
    try:
        result = stage1_rbp_term(folder)
    except AalnaError as error:
        print(f"rbp_20g: ERROR {error}")
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
