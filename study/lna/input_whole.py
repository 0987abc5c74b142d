"""Lb and Le of stage 1 on the whole LNA: the schematic and the cells view at every corner.

The input-match search ranks each candidate lna_stage1 on the stage-1 testbenches, whose load is a choke. On the
whole LNA the match is centred above the band and S11 is highest at its lower edge. This study puts a grid of Lb
and Le diameters into the lna schematic (the coil lines as aalna views writes them, with the leads of the unit
drawn round the core's GDS) and into the cells view (the composed extraction of each candidate unit, joined to
signoff's RC extraction of lna_q1core, in place of the committed unit), renders the sp and op testbenches with
each candidate's K lines and coupling lines, and prints the least margin of the S21, rejection and S11 rows in
each view. Run from the project's root after make signoff, outside CI:

    .venv/bin/python study/lna/input_whole.py --lb 180 183.5 187 --le 20 --out build/study/input_whole
"""
import argparse
import copy
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalna import AalnaError  # noqa: E402
from aalna import hbt  # noqa: E402
from aalna import input_match  # noqa: E402
from aalna import kit  # noqa: E402
from aalna import lna  # noqa: E402
from aalna import lna_cells  # noqa: E402
from aalna import sizes as checked  # noqa: E402
from aalna import spec as specification  # noqa: E402
from aalna import stage1  # noqa: E402
from aalna import views  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from interstage_whole import ROWS, coil_line, margin, swap_lines  # noqa: E402

CORE = "build/signoff/lna/netlists/lna_q1core.spice"


def schematic_with(text, context):
    """The lna schematic netlist with Lb and Le of lna_stage1 replaced by the candidate's."""
    return swap_lines(text, [("XLB", coil_line("XLB", "rfin base gnd", "lb", context, context["lb_s"],
                                               context["lb_turns"])),
                             ("XLE", coil_line("XLE", "emit gnd gnd", "le", context))], "input_whole")


def other_blocks():
    """The block netlists of the last signoff run other than stage 1, which each candidate brings."""
    blocks = [kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)")
              for path in lna_cells.BLOCK_NETLISTS if Path(path).stem != stage1.CELL]
    if len(blocks) != len(lna_cells.BLOCK_NETLISTS) - 1:
        raise AalnaError(f"lna_cells.BLOCK_NETLISTS holds no netlist of {stage1.CELL}")
    return blocks


def prepare(sizes, lb, le, spec, schematic, cells, core, environment, folder):
    """A candidate's benches, schematic and cells view; returns the netlists of both views."""
    candidate = copy.deepcopy(sizes)
    candidate["lna_tin"].update({"lb_d_um": lb, "le_d_um": le})
    checked.tin(candidate, "candidate")
    context = views.views_context(candidate, spec, "candidate")
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    for template, target in (("lna_sp.sp.j2", "lna_sp.sp"), ("lna_op.sp.j2", "lna_op.sp")):
        (folder / "benches" / target).write_text(environment.get_template(template).render(**context))
    text = schematic_with(schematic, context)
    (folder / "lna_schematic.spice").write_text(text)
    unit = input_match.extracted_unit(candidate, core, folder / "stage1")
    (folder / "lna_cells.spice").write_text(lna_cells.compose(text, {"lna_itx": cells["lna_itx"]}))
    return [folder / "lna_schematic.spice"], [unit, *other_blocks(), folder / "lna_cells.spice"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default="design/lna.sizes.toml")
    parser.add_argument("--out", default="build/study/input_whole")
    parser.add_argument("--lb", type=float, nargs="+", required=True, help="inner diameters of Lb (um)")
    parser.add_argument("--le", type=float, nargs="+", required=True, help="inner diameters of Le (um)")
    parser.add_argument("--workers", type=int, default=kit.usable_cores())
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        kit.check_ngspice()
        spec = specification.load(kit.ROOT / "specs" / "lna.toml")
        sizes = lna.read_sizes(kit.ROOT / arguments.sizes)
        schematic = kit.input_file(kit.ROOT / lna_cells.SCHEMATIC, "lna schematic netlist (make netlist)").read_text()
        cells = lna_cells.read_cells()
        core = kit.input_file(kit.ROOT / CORE, "extracted lna_q1core (run make signoff first)")
        other_blocks()
    except AalnaError as error:
        print(f"input_whole: error: {error}", file=sys.stderr)
        return 1
    environment = views.templates()

    points, jobs = [], []
    for lb in arguments.lb:
        for le in arguments.le:
            folder = out / f"lb_{lb:g}_le_{le:g}"
            try:
                schematic_netlists, cells_netlists = prepare(sizes, lb, le, spec, schematic, cells, core,
                                                             environment, folder)
            except AalnaError as error:
                print(f"Lb {lb:g} um, Le {le:g} um: not drawn, {error}")
                continue
            points.append({"lb_d_um": lb, "le_d_um": le})
            for corner in lna_cells.CORNERS:
                jobs.append((lna_cells.run_corner, (corner, schematic_netlists, folder / "sch" / corner,
                                                    "schematic", folder / "benches")))
                jobs.append((lna_cells.run_corner, (corner, cells_netlists, folder / "cells" / corner, "cells",
                                                    folder / "benches")))
    if not points:
        print("input_whole: error: no candidate of the grid could be drawn", file=sys.stderr)
        return 1

    try:
        results = hbt.run_points(jobs, arguments.workers, "lna_stage1 on the whole LNA")
    except AalnaError as error:
        print(f"input_whole: error: {error}", file=sys.stderr)
        return 1
    step = 2 * len(lna_cells.CORNERS)
    for index, point in enumerate(points):
        mine = results[index * step:(index + 1) * step]
        schematic_rows, cells_rows = mine[0::2], mine[1::2]
        folder = out / f"lb_{point['lb_d_um']:g}_le_{point['le_d_um']:g}"
        for view, view_rows in (("sch", schematic_rows), ("cells", cells_rows)):
            hbt.write_csv(view_rows, folder / view / "rows.csv", "study/lna/input_whole.py", lna_cells.COLUMNS)
        point.update({"schematic_margin_db": margin(schematic_rows), "cells_margin_db": margin(cells_rows),
                      **{f"{name}_{view}": (min if ROWS[name][0] == "min" else max)(r[name] for r in view_rows)
                         for name in ROWS for view, view_rows in (("schematic", schematic_rows), ("cells", cells_rows))}})
        print(f"Lb {point['lb_d_um']:g} um, Le {point['le_d_um']:g} um: schematic margin "
              f"{point['schematic_margin_db']:.2f} dB (S11 {point['s11_max_db_schematic']:.2f}, S21 "
              f"{point['s21_min_db_schematic']:.2f}, rejection {point['rejection_db_schematic']:.2f}); cells view "
              f"{point['cells_margin_db']:.2f} dB (S11 {point['s11_max_db_cells']:.2f}, S21 {point['s21_min_db_cells']:.2f}, "
              f"rejection {point['rejection_db_cells']:.2f})")
    hbt.write_csv(points, out / "grid.csv", "study/lna/input_whole.py", list(points[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
