"""DC current of the shunt load RL (rppd from vdd to out2) on the lna schematic or the cells view, at every corner.

RL stands beside the output coil LOUT, whose model keeps its 20 GHz series resistance at DC, so RL takes a share
of the stage-2 collector current. A 0 V source in series with each of the two measures it.
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalna import AalnaError  # noqa: E402
from aalna import decks  # noqa: E402
from aalna import hbt  # noqa: E402
from aalna import kit  # noqa: E402
from aalna import lna_cells  # noqa: E402
from aalna import passives  # noqa: E402
from aalna import spice  # noqa: E402
from aalna import views  # noqa: E402

OUT = Path("build/study/lna_rl_current")
SENSED = {"XRL": "vrl", "XLOUT": "vlout"}
PRINTS = ["let rl_ua = i(v.xdut.vrl) * 1e6", "let lout_ma = i(v.xdut.vlout) * 1e3",
          "let rl_mv = (v(supply) - v(xdut.out2)) * 1e3", "print rl_ua", "print lout_ma", "print rl_mv"]


def element(text, name, source):
    """Line, first two nodes and numeric parameters (in SI units) of the one line of an instance."""
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise AalnaError(f"{source}: {len(lines)} lines of {name}, not one")
    words = lines[0].split()
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            try:
                parameters[key] = float(value)
            except ValueError:
                raise AalnaError(f"{source}: {name} has {word}, not a number") from None
    return lines[0], words[1:3], parameters


def with_sense(text, source):
    """The netlist with a 0 V source between out2 and each of RL and LOUT."""
    for name, sense in SENSED.items():
        line, nodes, _ = element(text, name, source)
        if nodes != ["vdd", "out2"]:
            raise AalnaError(f"{source}: {name} runs from {nodes[0]} to {nodes[1]}, not from vdd to out2")
        node = f"{sense}_node"
        text = text.replace(line, f"{line.replace(' out2 ', f' {node} ', 1)}\n{sense} {node} out2 0")
    return text


def with_prints(deck_text, source):
    lines = deck_text.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        raise AalnaError(f"{source}: {len(ends)} .endc lines, not one")
    return "\n".join([*lines[:ends[0]], *PRINTS, *lines[ends[0]:]]) + "\n"


def hand_share(text, source):
    """RL's part of the collector current from the coil model's R and the rppd fit, both at their nominal."""
    _, _, coil = element(text, "XLOUT", source)
    _, _, load = element(text, "XRL", source)
    try:
        inductance = passives.wheeler_inductance_h(coil["d"] * 1e6, coil["w"] * 1e6, coil["s"] * 1e6,
                                                   int(coil["nr_r"]))
        load_ohm = views.rppd_ohm(load["w"] * 1e6, load["l"] * 1e6)
    except KeyError as missing:
        raise AalnaError(f"{source}: XLOUT or XRL has no {missing.args[0]}") from None
    coil_ohm = passives.series_resistance_ohm(inductance)
    return {"lout_ohm": coil_ohm, "rl_ohm": load_ohm, "hand_share": coil_ohm / (coil_ohm + load_ohm)}


def run_corner(corner, netlists, folder, deck_text):
    figures = spice.run_deck(decks.corner_deck(deck_text, corner, netlists), folder, name="lna_op_rl",
                             expect=("rl_ua", "lout_ma", "rl_mv"))
    total_ua = figures["rl_ua"] + 1e3 * figures["lout_ma"]
    return {"corner": corner, "rl_ua": figures["rl_ua"], "rl_mv": figures["rl_mv"], "ic2_ma": total_ua / 1e3,
            "share": figures["rl_ua"] / total_ua}


def run(out_dir=OUT, workers=1, corners=lna_cells.CORNERS, schematic=lna_cells.SCHEMATIC, cells=False):
    out_dir = Path(out_dir)
    source = kit.input_file(kit.ROOT / schematic, "lna schematic netlist (make netlist)")
    text = source.read_text()
    bench = kit.input_file(kit.ROOT / "benches" / "lna_op.sp", "op bench")
    deck_text = with_prints(bench.read_text(), str(bench))
    blocks = []
    if cells:
        text = lna_cells.compose(text, lna_cells.read_cells(), str(source))
        blocks = [kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)")
                  for path in lna_cells.BLOCK_NETLISTS]
    out_dir.mkdir(parents=True, exist_ok=True)
    netlist = out_dir / "lna_sensed.spice"
    netlist.write_text(with_sense(text, str(source)))
    hand = hand_share(text, str(source))
    jobs = [(run_corner, (corner, [*blocks, netlist], out_dir / corner, deck_text)) for corner in corners]
    return hand, hbt.run_points(jobs, workers, "rl current")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, default=kit.usable_cores())
    parser.add_argument("--corners", nargs="+", default=lna_cells.CORNERS)
    parser.add_argument("--cells", action="store_true", help="the cells view instead of the schematic")
    arguments = parser.parse_args(argv)
    try:
        kit.check_pdk_setting()
        hand, rows = run(arguments.out, arguments.workers, arguments.corners, cells=arguments.cells)
    except AalnaError as error:
        print(f"rl_current: error: {error}", file=sys.stderr)
        return 1
    for key, value in hand.items():
        print(f"{key} = {value:.5g}")
    for row in rows:
        for key in ("rl_ua", "rl_mv", "ic2_ma", "share"):
            print(f"{key}_{row['corner']} = {row[key]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
