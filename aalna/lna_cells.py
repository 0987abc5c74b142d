"""The whole LNA with every cell extracted (the cells view), beside its schematic.

The lna schematic places stage 1 as the unit lna_stage1 and the coils and caps of lna_itx flat. Until the LNA is
laid out whole, this study replaces those flat devices by the project's own extraction of lna_itx, keeps the
schematic's coil instance names (so the K lines of the benches still find them), and takes stage 1 from its
composed extraction (aalna/stage1.py), and core 2 and the bias cell from signoff's RC extraction. The wires between the cells are the schematic's, with no parasitics. The benches' lines
of capacitance between coils stand in for it on the schematic only, because each cell's extraction holds its own.
It runs the committed decks at every corner on both views and prints each row of both and their difference.
"""
import argparse
import re
import sys
from pathlib import Path

from aalna import AalnaError
from aalna import decks
from aalna import hbt
from aalna import kit
from aalna import post
from aalna import rf
from aalna import spec as specification
from aalna import spice
from aalna import views

OUT = Path("build/study/lna_cells")
SCHEMATIC = Path("build/netlist/lna.spice")
COIL_CELLS = ("lna_itx",)
# the cells that the lna schematic places as blocks, from the netlists of the last signoff run: the composed
# extraction of lna_stage1 and signoff's RC extraction of the others
BLOCK_NETLISTS = ("build/signoff/lna/netlists/lna_stage1.spice", "build/signoff/lna/netlists/lna_q2core.spice",
                  "build/signoff/lna/netlists/lna_bias.spice")
CORNERS = ("tt", "typ_cold", "typ_hot", "fast_cold", "fast_hot", "slow_cold", "slow_hot")
# the models that end an instance's node list in these netlists
MODELS = ("inductor", "cap_cmim", "rppd")
# the stage-2 collector's shunt rppd to vdd, beside LOUT: its width and the values tried
LOAD_W_UM = 2.0
LOAD_OHM = (500.0, 700.0, 1000.0, 1400.0, 2000.0)
LOAD_NAME = "XRL"
ROWS = {"s21_min_db": ("min", 20.0), "rejection_db": ("min", 20.0), "s11_max_db": ("max", -10.0)}
MU_LEAST = 1.001
COLUMNS = ["corner", "s21_min_db", "s11_max_db", "rejection_db", "mu_min", "mu_prime_min", "pdc_mw",
           "s22_max_db", "slope_max_db_per_ghz", "s21_stop_max_ghz", "mu_min_ghz", "mu_prime_min_ghz", "notch_ghz",
           "notch_db"]
VIEWS = ("schematic", "cells")
# the schematic's notch must lie this close to the cells view's, as a fraction
NOTCH_AGREEMENT = 0.03
# the benches' capacitance between coils, which the cells' extractions hold already
WINDING_PREFIX = "cwind_"
NOTCH_CAP = "XC3"


def subckt(text, name, source):
    """Ports and body lines of one .subckt of a netlist, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise AalnaError(f"{source}: {len(starts)} definitions of subcircuit {name}, not one")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].split()[:1] in ([".ends"], [".ENDS"])]
    if not ends:
        raise AalnaError(f"{source}: subcircuit {name} has no .ends")
    body = [line for line in lines[start + 1:ends[0]] if line.strip() and not line.startswith("*")]
    return lines[start].split()[2:], body


def nodes_of(line, source):
    """Name, nodes and the rest of one element line (an X instance of a model above, or a two-node element)."""
    words = line.split()
    if words[0][0] in "xX":
        found = [i for i, word in enumerate(words) if word in MODELS]
        if not found:
            raise AalnaError(f"{source}: '{line}' names no model of {', '.join(MODELS)}")
        return words[0], words[1:found[0]], words[found[0]:]
    if words[0][0] in "rRcClL" and len(words) >= 4:
        return words[0], words[1:3], words[3:]
    raise AalnaError(f"{source}: '{line}' is no element that the cells view can place")


def compose(schematic_text, cells, source=str(SCHEMATIC)):
    """The lna subcircuit with the flat devices of each coil cell replaced by that cell's extraction.

    cells maps a cell name to (its schematic text, its extracted text). Each device of the cell's schematic must
    stand in the lna schematic under the same instance name; their nodes give the map from the cell's nets to
    the top's. An extracted net that the schematic does not name gets the cell's name as a suffix."""
    ports, body = subckt(schematic_text, "lna", source)
    placed = {nodes_of(line, source)[0].upper(): line for line in body if line.split()[0][0] in "xX"
              and any(model in line.split() for model in MODELS)}
    kept = list(body)
    inlined = []
    for cell, (cell_schematic, cell_extracted) in cells.items():
        cell_ports, cell_body = subckt(cell_schematic, cell, f"{cell} schematic")
        net_map = {}
        for line in cell_body:
            name, cell_nodes, _ = nodes_of(line, f"{cell} schematic")
            if name.upper() not in placed:
                raise AalnaError(f"{source}: the lna schematic has no {name} of {cell}")
            _, top_nodes, _ = nodes_of(placed[name.upper()], source)
            if len(top_nodes) != len(cell_nodes):
                raise AalnaError(f"{source}: {name} has {len(top_nodes)} nodes, and in {cell} {len(cell_nodes)}")
            for cell_node, top_node in zip(cell_nodes, top_nodes):
                if net_map.setdefault(cell_node, top_node) != top_node:
                    raise AalnaError(f"{source}: net {cell_node} of {cell} meets both {net_map[cell_node]} and "
                                     f"{top_node} in the lna schematic")
            kept.remove(placed[name.upper()])
        missing = [port for port in cell_ports if port not in net_map]
        if missing:
            raise AalnaError(f"{cell}: ports {', '.join(missing)} reach no device of the cell")
        extracted_ports, extracted_body = subckt(cell_extracted, cell, f"{cell} extraction")
        if extracted_ports != cell_ports:
            raise AalnaError(f"{cell}: the extraction's ports {' '.join(extracted_ports)} are not the schematic's "
                             f"{' '.join(cell_ports)}")
        for line in extracted_body:
            name, nodes, rest = nodes_of(line, f"{cell} extraction")
            top = [net_map.get(node, f"{node}_{cell}") for node in nodes]
            # coils keep their names for the K lines; every other element is made unique by its cell
            element = name if name.upper() in placed else f"{name}_{cell}"
            inlined.append(" ".join([element, *top, *rest]))
    lines = [f"* the cells view of lna, written by python -m aalna.lna_cells from {source} and the extraction "
             f"of {', '.join(cells)}", f".subckt lna {' '.join(ports)}", *kept, *inlined, ".ends lna", ""]
    return "\n".join(lines)


def coupled_coils(deck_text):
    """Instance names (upper case) of the coils that a deck's K lines name under xdut."""
    return {match.upper() for match in re.findall(r"l\.xdut\.(x\w+)\.l1", deck_text, flags=re.IGNORECASE)}


def check_coils(netlist_text, deck_text, source):
    names = {line.split()[0].upper() for line in netlist_text.splitlines()
             if line.strip() and line.split()[0][0] in "xX"}
    missing = sorted(coupled_coils(deck_text) - names)
    if missing:
        raise AalnaError(f"{source}: the K lines name {', '.join(missing)}, which the cells view does not hold")


def for_view(deck_text, view):
    """A bench's text for one view: the cells view drops the lines of capacitance between coils."""
    if view not in VIEWS:
        raise AalnaError(f"no view {view!r} (known: {', '.join(VIEWS)})")
    if view == "schematic":
        return deck_text
    return "\n".join(line for line in deck_text.splitlines()
                     if not line.lower().startswith(WINDING_PREFIX)) + "\n"


def without_notch_cap(netlist_text, source):
    """The lna subcircuit of a netlist without its notch capacitor XC3."""
    lines = netlist_text.splitlines()
    kept = [line for line in lines if line.split()[:1] != [NOTCH_CAP] and line.split()[:1] != [NOTCH_CAP.lower()]]
    if len(kept) != len(lines) - 1:
        raise AalnaError(f"{source}: {len(lines) - len(kept)} lines of {NOTCH_CAP}, not one, so the notch cannot be "
                         "taken apart from the roll-off")
    return "\n".join(kept) + "\n"


def run_sp(text, corner, netlists, folder):
    # ngspice can exit 0 with an sp analysis left unwritten, so raw files of an earlier run must not stay behind
    for name in (post.LNA_LOW_RAW, post.RAW["lna-sp"]):
        (folder / name).unlink(missing_ok=True)
    spice.run_deck(decks.corner_deck(text, corner, netlists), folder, name="lna_sp")
    return post.lna_traces(folder)


def run_corner(corner, netlists, folder, view="cells", benches=kit.ROOT / "benches"):
    """The sp and op rows of one view at one corner, and the notch: the deepest dip above the band of S21 over
    S21 with XC3 taken out, so that the roll-off of the second stage does not hide it."""
    folder = Path(folder)
    spec = specification.load(kit.ROOT / "specs" / "lna.toml")
    sp_text = for_view(kit.input_file(Path(benches) / "lna_sp.sp", "sp bench").read_text(), view)
    op_text = for_view(kit.input_file(Path(benches) / "lna_op.sp", "op bench").read_text(), view)
    traces, source = run_sp(sp_text, corner, netlists, folder / "sp")
    figures = rf.lna_sp_figures(traces, spec["band"], spec["stop_band"], source)
    (folder / "no_c3").mkdir(parents=True, exist_ok=True)
    opened = folder / "no_c3" / Path(netlists[-1]).name
    opened.write_text(without_notch_cap(Path(netlists[-1]).read_text(), str(netlists[-1])))
    open_traces, _ = run_sp(sp_text, corner, [*netlists[:-1], opened], folder / "no_c3")
    figures["notch_db"], figures["notch_ghz"] = rf.notch_ratio(traces, open_traces, spec["band"], source)
    figures.update(spice.run_deck(decks.corner_deck(op_text, corner, netlists), folder / "op", name="lna_op",
                                  expect=("pdc_mw",)))
    return {"corner": corner, **figures}


def with_load(netlist_text, w_um, l_um, source=str(SCHEMATIC)):
    """The lna subcircuit of a netlist with its shunt load rppd (XRL, vdd to out2) set to w and l."""
    lines = netlist_text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", "lna"]]
    if len(starts) != 1:
        raise AalnaError(f"{source}: {len(starts)} definitions of subcircuit lna, not one")
    body = [line for line in lines if line.split()[:1] != [LOAD_NAME]]
    start = [i for i, line in enumerate(body) if line.split()[:2] == [".subckt", "lna"]][0]
    body.insert(start + 1 + (body[start + 1].startswith("*.PININFO")),
                f"{LOAD_NAME} vdd out2 gnd rppd w={w_um:g}e-6 l={l_um:g}e-6 m=1 b=0")
    return "\n".join(body) + "\n"


def margin(rows):
    """Least margin of the gain, rejection and input-match rows over the rows of one view (dB)."""
    least = []
    for name, (sense, limit) in ROWS.items():
        values = [row[name] for row in rows]
        least.append(min(values) - limit if sense == "min" else limit - max(values))
    return min(least)


def least_mu(rows):
    return min(min(row["mu_min"], row["mu_prime_min"]) for row in rows)


def load_choice(points):
    """Of the values whose mu and mu' hold in both views at every corner, the one of most margin in the cells
    view; of equal margins, the larger resistance, which gives up less gain."""
    stable = [point for point in points if point["mu_cells"] >= MU_LEAST and point["mu_schematic"] >= MU_LEAST]
    if not stable:
        tried = ", ".join(f"{point['ohm']:g}" for point in points)
        raise AalnaError(f"no load of {tried} ohm keeps mu and mu' "
                         f"at {MU_LEAST} or more in both views")
    return max(stable, key=lambda point: (round(point["margin_cells_db"], 6), point["ohm"]))


def check_inputs(blocks=BLOCK_NETLISTS, benches=kit.ROOT / "benches"):
    """Refuse what would fail every run alike: the kit, the specification, the benches, an lna schematic that
    the coil cells' extractions do not fit, and a block netlist that is not a subcircuit of its cell (the file's
    name) on the pins that the lna schematic gives that cell."""
    kit.check_ngspice()
    specification.load(kit.ROOT / "specs" / "lna.toml")
    for bench in ("lna_sp.sp", "lna_op.sp"):
        kit.input_file(Path(benches) / bench, "bench")
    schematic = kit.input_file(kit.ROOT / SCHEMATIC, "lna schematic netlist (make netlist)").read_text()
    compose(with_load(schematic, LOAD_W_UM, round(views.rppd_length_um(LOAD_W_UM, LOAD_OHM[0]), 2)), read_cells())
    pins = {cell: cell_pins for cell, _, cell_pins, _ in views.BLOCKS}
    for path in blocks:
        netlist = kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)")
        if netlist.stem not in pins:
            raise AalnaError(f"{netlist}: no cell of that name is a block of the lna schematic ({', '.join(pins)})")
        ports, _ = subckt(netlist.read_text(), netlist.stem, str(netlist))
        if ports != list(pins[netlist.stem]):
            raise AalnaError(f"{netlist}: the ports of {netlist.stem} are {' '.join(ports)}, not "
                             f"{' '.join(pins[netlist.stem])}")


def load_sweep(out_dir=OUT, workers=1, values=LOAD_OHM, corners=CORNERS, blocks=BLOCK_NETLISTS):
    """Each shunt load at every corner, on the cells view and on the schematic; returns the points and the
    choice."""
    check_inputs(blocks)
    out_dir = Path(out_dir) / "load"
    schematic = kit.input_file(kit.ROOT / SCHEMATIC, "lna schematic netlist (make netlist)").read_text()
    cells = read_cells()
    block_netlists = [kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)") for path in blocks]
    jobs, points = [], []
    for ohm in values:
        l_um = round(views.rppd_length_um(LOAD_W_UM, ohm), 2)
        folder = out_dir / f"r{ohm:g}"
        folder.mkdir(parents=True, exist_ok=True)
        loaded = with_load(schematic, LOAD_W_UM, l_um)
        (folder / "lna_schematic.spice").write_text(loaded)
        (folder / "lna_cells.spice").write_text(compose(loaded, cells))
        points.append({"ohm": ohm, "w_um": LOAD_W_UM, "l_um": l_um})
        for corner in corners:
            jobs.append((run_corner, (corner, [*block_netlists, folder / "lna_cells.spice"], folder / "cells" / corner,
                                      "cells")))
            jobs.append((run_corner, (corner, [folder / "lna_schematic.spice"], folder / "schematic" / corner,
                                      "schematic")))
    results = hbt.run_points(jobs, workers, "output load")
    step = 2 * len(corners)
    for index, point in enumerate(points):
        mine = results[index * step:(index + 1) * step]
        cells_rows, schematic_rows = mine[0::2], mine[1::2]
        point.update({"margin_cells_db": margin(cells_rows), "mu_cells": least_mu(cells_rows),
                      "mu_schematic": least_mu(schematic_rows),
                      **{f"{name}_cells": (min if sense == "min" else max)(row[name] for row in cells_rows)
                         for name, (sense, _) in ROWS.items()}})
    hbt.write_csv(points, Path(out_dir) / "load.csv", "aalna sweep lna output-load", LOAD_COLUMNS)
    return points, load_choice(points)


LOAD_COLUMNS = ["ohm", "w_um", "l_um", "margin_cells_db", "mu_cells", "mu_schematic", "s21_min_db_cells",
                "rejection_db_cells", "s11_max_db_cells"]


def load_table(points, pick):
    return {
        "step": f"aalna sweep lna output-load: of {len(points)} shunt rppd loads from vdd to the stage-2 collector, "
                f"the one of most margin of the S21, rejection and S11 rows in the cells view at "
                f"{len(CORNERS)} corners, with mu and mu' at {MU_LEAST} or more there and on the schematic",
        "w_um": pick["w_um"], "l_um": pick["l_um"], "ohm": round(pick["ohm"], 1),
        "margin_cells_db": round(pick["margin_cells_db"], 3), "mu_cells": round(pick["mu_cells"], 4),
        "mu_schematic": round(pick["mu_schematic"], 4),
    }


def read_cells():
    return {cell: (kit.input_file(kit.ROOT / "build" / "netlist" / f"{cell}.spice", f"{cell} schematic (make netlist)")
                   .read_text(),
                   kit.input_file(kit.ROOT / "build" / "extracted" / f"{cell}.spice", f"{cell} extraction (make extract)")
                   .read_text())
            for cell in COIL_CELLS}


def run(out_dir=OUT, workers=1, corners=CORNERS, blocks=BLOCK_NETLISTS):
    """Rows of both views at every corner: {view: [row of each corner]}."""
    out_dir = Path(out_dir)
    cells = read_cells()
    schematic_path = kit.input_file(kit.ROOT / SCHEMATIC, "lna schematic netlist (make netlist)")
    text = compose(schematic_path.read_text(), cells)
    check_coils(text, (kit.ROOT / "benches" / "lna_sp.sp").read_text(), "benches/lna_sp.sp")
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "lna_cells.spice").write_text(text)
    netlists = {"cells": [*(kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)")
                            for path in blocks), out_dir / "lna_cells.spice"],
                "schematic": [schematic_path]}
    jobs = [(run_corner, (corner, netlists[view], out_dir / (corner if view == "cells" else f"schematic/{corner}"),
                          view))
            for corner in corners for view in VIEWS]
    results = hbt.run_points(jobs, workers, "lna schematic and cells view")
    rows = {view: results[index::len(VIEWS)] for index, view in enumerate(VIEWS)}
    hbt.write_csv(rows["cells"], out_dir / "rows.csv", "python -m aalna.lna_cells", COLUMNS)
    hbt.write_csv(rows["schematic"], out_dir / "schematic" / "rows.csv", "python -m aalna.lna_cells", COLUMNS)
    return rows


def notch_apart(schematic_row, cells_row):
    """How far the schematic's notch lies from the cells view's, as a fraction of the latter."""
    for name, row in (("schematic", schematic_row), ("cells view", cells_row)):
        if not row.get("notch_ghz", 0) > 0:
            raise AalnaError(f"the {name} row at {row.get('corner', '?')} holds no notch frequency")
    return schematic_row["notch_ghz"] / cells_row["notch_ghz"] - 1


def side_by_side(rows, columns=COLUMNS):
    """Lines of every row of both views at each corner, with the difference, and the notch agreement."""
    lines = []
    for schematic_row, cells_row in zip(rows["schematic"], rows["cells"]):
        if schematic_row["corner"] != cells_row["corner"]:
            raise AalnaError(f"the views' rows are of {schematic_row['corner']} and {cells_row['corner']}")
        lines.append(f"corner {cells_row['corner']}: row, schematic, cells view, schematic less cells view")
        for name in columns[1:]:
            first, second = schematic_row[name], cells_row[name]
            lines.append(f"  {name} {first:.4g} {second:.4g} {first - second:+.4g}")
        apart = notch_apart(schematic_row, cells_row)
        verdict = "within" if abs(apart) <= NOTCH_AGREEMENT else "outside"
        lines.append(f"  notch of the schematic {apart * 100:+.2f} % from the cells view's, {verdict} "
                     f"{NOTCH_AGREEMENT * 100:g} %")
    return lines


PLOT_CORNERS = ("tt", "fast_cold", "slow_hot")


def plot(path, cells_dir=OUT, schematic_dir=OUT / "schematic", corners=PLOT_CORNERS):
    """S21, S11, S22, mu and mu' of both views at three corners, from this study's runs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    import numpy as np

    from aalna import rf

    spec = kit.load_toml(kit.ROOT / "specs" / "lna.toml")
    figure, axes = plt.subplots(2, 2, figsize=(11, 8.4))
    colours = dict(zip(corners, ("tab:blue", "tab:red", "tab:green")))
    for view, folder, style in (("schematic", Path(schematic_dir), "--"), ("cells view", Path(cells_dir), "-")):
        for corner in corners:
            traces, _ = post.lna_traces(folder / corner / "sp")
            net = rf.network(traces)
            ghz = net.f / 1e9
            mu, mu_prime = rf.edwards_sinsky(net.s)
            label = f"{view}, {corner}"
            axes[0][0].plot(ghz, net.s_db[:, 1, 0], style, color=colours[corner], label=label)
            axes[0][1].plot(ghz, net.s_db[:, 0, 0], style, color=colours[corner], label=label)
            axes[1][0].plot(ghz, net.s_db[:, 1, 1], style, color=colours[corner], label=label)
            axes[1][1].plot(ghz, np.minimum(mu, mu_prime), style, color=colours[corner], label=label)
    band, stop = spec["band"], spec["stop_band"]
    for axis, title, limit in ((axes[0][0], "S21 (dB)", ROWS["s21_min_db"][1]),
                               (axes[0][1], "S11 (dB)", ROWS["s11_max_db"][1]), (axes[1][0], "S22 (dB)", -10.0),
                               (axes[1][1], "least of mu and mu'", MU_LEAST)):
        axis.axvspan(band["low_ghz"], band["high_ghz"], color="green", alpha=0.12)
        axis.axvspan(stop["low_ghz"], stop["high_ghz"], color="red", alpha=0.12)
        if limit is not None:
            axis.axhline(limit, color="gray", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel("GHz")
        axis.grid(True)
    axes[0][0].set_xlim(5, 45)
    axes[0][0].set_ylim(-30, 45)
    for axis in (axes[0][1], axes[1][0]):
        axis.set_xlim(5, 45)
        axis.set_ylim(-30, 2)
    # a log axis shows the sweep below 1 GHz, where mu and mu' are least
    axes[1][1].set_xscale("log")
    axes[1][1].xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes[1][1].set_xlim(0.1, 60)
    axes[1][1].set_ylim(0.9, 1.5)
    axes[0][0].legend(fontsize=7)
    figure.suptitle("lna: the schematic (dashed) and the cells view (solid), python -m aalna.lna_cells")
    figure.text(0.5, 0.005, f"green: the band of specs/lna.toml ({band['low_ghz']:g} to {band['high_ghz']:g} GHz), "
                f"red: its stop band ({stop['low_ghz']:g} to {stop['high_ghz']:g} GHz), gray: the limit of each "
                f"row", ha="center", va="bottom", fontsize=9)
    figure.tight_layout(rect=(0, 0.025, 1, 1))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def plot_path(path):
    """A plot file that matplotlib can write, in a folder that exists."""
    from matplotlib.figure import Figure

    path = Path(path)
    kinds = Figure().canvas.get_supported_filetypes()
    if path.suffix.lstrip(".").lower() not in kinds:
        raise AalnaError(f"--plot {path}: '{path.suffix or 'no suffix'}' is no plot format; give one of "
                         f"{', '.join('.' + kind for kind in sorted(kinds))}")
    if path.is_dir():
        raise AalnaError(f"--plot {path} is a folder; give the file to write")
    if not path.parent.is_dir():
        raise AalnaError(f"--plot {path}: the folder {path.parent} does not exist")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m aalna.lna_cells",
                                     description="the whole LNA with every cell extracted, at every corner")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--workers", type=int, default=kit.usable_cores())
    parser.add_argument("--plot", metavar="PNG", help="also plot both views at tt, fast_cold and slow_hot")
    arguments = parser.parse_args(argv)
    try:
        kit.check_pdk_setting()
        if arguments.workers < 1:
            raise AalnaError(f"--workers {arguments.workers} must be at least 1")
        if Path(arguments.out).exists() and not Path(arguments.out).is_dir():
            raise AalnaError(f"--out {arguments.out} is a file, not a folder")
        if arguments.plot:
            plot_path(arguments.plot)
        rows = run(arguments.out, arguments.workers)
        lines = side_by_side(rows)
        if arguments.plot:
            print(f"wrote {plot(arguments.plot, arguments.out, Path(arguments.out) / 'schematic')}")
    except AalnaError as error:
        print(f"lna_cells: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
