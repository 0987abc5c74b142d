"""The kick bench of the whole LNA with a shared ground strap (design review L2), at fast_cold or given corners.

The strap is an ideal inductance from the gnd pin of lna to the returns of stage 1, and a second one from there
on to the returns of stage 2, so the return current of stage 2 also flows through the first. The pads' rppd, the
bias cell and the open coil substrate stay on the pin. Each strap is written as a copy of the lna netlist under
build/ and runs through the committed benches/lna_kick.sp beside the unmodified netlist. The design is not
changed. With --cells the straps go into the cells view (python -m aalna.lna_cells), which needs the extracted
cells of make signoff. Run from the project's root:

    .venv/bin/python study/lna/kick_strap.py --cells --workers 3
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
from aalna import spice  # noqa: E402

OUT = Path("build/study/lna_kick_strap")
CORNERS = ("fast_cold",)
# shared and onward inductance (pH); the first is the case of design review L2
STRAPS_PH = ((20.0, 40.0), (40.0, 40.0), (50.0, 40.0), (60.0, 40.0), (100.0, 40.0))
GROUND = "gnd"
# return nodes of each stage, with the schematic's devices that return there and the coil cell that the cells
# view inlines in their place
STAGES = {
    "gnd_stage1": (("XSTAGE1",), "lna_stage1"),
    "gnd_stage2": (("XCDEC", "XL3", "XC3", "XLT", "XCT", "XCORE2"), "lna_itx"),
}
FIGURES = ("kick_peak_mv", "kick_decay_ratio")


def node_count(words, source):
    """Number of nodes of an element line of the lna subcircuit."""
    if words[0][0] in "xX":
        plain = [i for i, word in enumerate(words) if "=" not in word]
        if plain[-1] < 2:
            raise AalnaError(f"{source}: '{' '.join(words)}' has no nodes")
        return plain[-1] - 1
    if words[0][0] in "rRcClL" and len(words) >= 4:
        return 2
    raise AalnaError(f"{source}: '{' '.join(words)}' is no element whose returns the strap can move")


def stage_of(name):
    for node, (devices, cell) in STAGES.items():
        if name.upper() in devices or name.lower().endswith(f"_{cell}"):
            return node
    return None


def with_strap(text, shared_ph, onward_ph, source):
    """The netlist with the returns of stage 1 and stage 2 moved off gnd onto a strap of two inductors."""
    for value in (shared_ph, onward_ph):
        if not value > 0:
            raise AalnaError(f"{source}: a strap of {value} pH; both parts must be above zero")
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "lna"]]
    if len(starts) != 1:
        raise AalnaError(f"{source}: {len(starts)} definitions of subcircuit lna, not one")
    ends = [i for i in range(starts[0], len(lines)) if lines[i].split()[:1] in ([".ends"], [".ENDS"])]
    if not ends:
        raise AalnaError(f"{source}: subcircuit lna has no .ends")
    if GROUND not in lines[starts[0]].split()[2:]:
        raise AalnaError(f"{source}: subcircuit lna has no pin {GROUND}")
    found = {}
    moved = {node: 0 for node in STAGES}
    for index in range(starts[0] + 1, ends[0]):
        words = lines[index].split()
        if not words or words[0][0] in "*.":
            continue
        node = stage_of(words[0])
        if node is None:
            continue
        found[words[0].upper()] = found.get(words[0].upper(), 0) + 1
        count = node_count(words, source)
        for position in range(1, count + 1):
            if words[position] == GROUND:
                words[position] = node
                moved[node] += 1
        lines[index] = " ".join(words)
    for node, (devices, _) in STAGES.items():
        for device in devices:
            if found.get(device, 0) != 1:
                raise AalnaError(f"{source}: {found.get(device, 0)} lines of {device} in subcircuit lna, not one")
        if not moved[node]:
            raise AalnaError(f"{source}: no return of {', '.join(devices)} lies on {GROUND}")
    strap = [f"lstrap_shared {GROUND} gnd_stage1 {shared_ph:g}e-12",
             f"lstrap_onward gnd_stage1 gnd_stage2 {onward_ph:g}e-12"]
    return "\n".join([*lines[:ends[0]], *strap, *lines[ends[0]:]]) + "\n"


def tag(strap):
    return "unmodified" if strap is None else f"strap_{strap[0]:g}_{strap[1]:g}"


def run_one(deck_text, corner, netlists, folder):
    return spice.run_deck(decks.corner_deck(deck_text, corner, netlists), folder, name="lna_kick", expect=FIGURES)


def run(out_dir=OUT, workers=1, corners=CORNERS, straps=STRAPS_PH, cells=False, schematic=lna_cells.SCHEMATIC):
    """Kick figures of the unmodified LNA and of each strap, in that order, at each corner."""
    out_dir = Path(out_dir)
    source = kit.input_file(kit.ROOT / schematic, "lna schematic netlist (make netlist)")
    text = source.read_text()
    deck_text = kit.input_file(kit.ROOT / "benches" / "lna_kick.sp", "kick bench (make views)").read_text()
    blocks = []
    if cells:
        text = lna_cells.compose(text, lna_cells.read_cells(), str(source))
        blocks = [kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)")
                  for path in lna_cells.BLOCK_NETLISTS]
    netlists = {None: text}
    netlists.update({tuple(strap): with_strap(text, *strap, str(source)) for strap in straps})
    jobs, rows = [], []
    for strap, netlist_text in netlists.items():
        folder = out_dir / tag(strap)
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "lna.spice"
        netlist.write_text(netlist_text)
        for corner in corners:
            jobs.append((run_one, (deck_text, corner, [*blocks, netlist], folder / corner)))
            rows.append({"tag": tag(strap), "corner": corner})
    results = hbt.run_points(jobs, workers, "kick strap")
    return [{**row, **figures} for row, figures in zip(rows, results)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, default=kit.usable_cores())
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--strap", type=float, nargs=2, action="append", metavar=("SHARED_PH", "ONWARD_PH"),
                        help="shared and onward inductance in pH, repeatable")
    parser.add_argument("--cells", action="store_true", help="the cells view instead of the schematic")
    arguments = parser.parse_args(argv)
    try:
        kit.check_pdk_setting()
        rows = run(arguments.out, arguments.workers, arguments.corners, arguments.strap or STRAPS_PH,
                   arguments.cells)
    except AalnaError as error:
        print(f"kick_strap: error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        for name in FIGURES:
            print(f"{name}_{row['tag']}_{row['corner']} = {row[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
