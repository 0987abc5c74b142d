"""The interstage refinement, then its leading candidates on the whole LNA: the schematic and the cells view at every
corner.

The refinement (aalna sweep lna interstage --refine) ranks candidates by the two-stage rows of lna_itx. This study
takes every candidate that meets them, puts its lna_itx into the lna schematic (the coil lines as aalna views
writes them, with the drawn leads) and into the cells view (its own extraction, with stage 1 the composed
extraction of the unit lna_stage1 from the last signoff run), renders the sp and op testbenches with its K lines
and coupling lines, and runs both views at the seven corners. It prints the least margin of the two-stage rows
and of the whole LNA's S21, rejection and S11 rows in each view. Run from the project's root after make signoff,
outside CI:

    .venv/bin/python study/lna/interstage_whole.py --trials 150 --out build/study/interstage_whole
    .venv/bin/python study/lna/interstage_whole.py --wide --trials 300 --out build/study/interstage_whole_wide
"""
import argparse
import copy
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from aalna import AalnaError  # noqa: E402
from aalna import hbt  # noqa: E402
from aalna import interstage  # noqa: E402
from aalna import kit  # noqa: E402
from aalna import lna  # noqa: E402
from aalna import lna_cells  # noqa: E402
from aalna import spec as specification  # noqa: E402
from aalna import views  # noqa: E402

CORE2 = "build/signoff/lna/netlists/lna_q2core.spice"
ROWS = {"s21_min_db": ("min", 20.0), "rejection_db": ("min", 20.0), "s11_max_db": ("max", -10.0)}
# the coils and caps of lna_itx as the lna schematic places them: instance, nodes, and the context keys
ITX_DEVICES = (("XL1", "out1 vdd gnd", "l1"), ("XL2", "base2 cold gnd", "l2"), ("XL3", "n3 gnd gnd", "l3"),
               ("XLT", "emit2 gnd gnd", "lt"))
ITX_CAPS = (("XC3", "n3 gnd", "c3"), ("XCDEC", "cold gnd", "cdec"), ("XCT", "emit2 gnd", "ct"))


def coil_line(name, nodes, key, context, spacing="2.1e-6", turns=1):
    """A coil of the lna schematic as aalna views writes it, from the context keys of its short name."""
    return (f"{name} {nodes} inductor w={context[key + '_w']} s={spacing} d={context[key + '_d']} nr_r={turns} "
            f"lead={context[key + '_lead']} rlead={context[key + '_rlead']} clead_p={context[key + '_clead_p']} "
            f"clead_m={context[key + '_clead_m']} m=1")


def swap_lines(text, lines, source):
    """A netlist with each named instance's line replaced; each must stand in it exactly once."""
    joined = re.sub(r"\n\+", "", text)
    for name, line in lines:
        joined, count = re.subn(rf"^{name} .*$", line, joined, flags=re.MULTILINE)
        if count != 1:
            raise SystemExit(f"{source}: {count} lines of {name} in the lna schematic, not one")
    return joined


def schematic_with(text, context):
    """The lna schematic netlist with every device of lna_itx replaced by the candidate's."""
    spacing = {"l1": context["l1_s"], "l2": context["l2_s"]}
    lines = [(name, coil_line(name, nodes, key, context, spacing.get(key, "2.1e-6"),
                              context["l2_turns"] if key == "l2" else 1)) for name, nodes, key in ITX_DEVICES]
    lines += [(name, f"{name} {nodes} cap_cmim w={context[key + '_w']} l={context[key + '_l']} m=1")
              for name, nodes, key in ITX_CAPS]
    return swap_lines(text, lines, "interstage_whole")


def margin(rows, view_rows=ROWS):
    least = math.inf
    for name, (sense, limit) in view_rows.items():
        values = [row[name] for row in rows]
        least = min(least, min(values) - limit if sense == "min" else limit - max(values))
    return least


def on_whole(picked, sizes, spec, schematic, blocks, out, workers):
    """Each picked row's lna_itx on the whole LNA, in the schematic and in the cells view with the signoff blocks,
    at every corner; prints and returns a line of margins for each."""
    environment = views.templates()
    jobs = []
    for row in picked:
        folder = out / "whole" / f"trial_{row['trial']:03d}"
        (folder / "benches").mkdir(parents=True, exist_ok=True)
        candidate = copy.deepcopy(sizes)
        candidate["lna_itx"] = {**row["itx"], "step": "candidate"}
        context = views.views_context(candidate, spec, "candidate")
        for template, target in (("lna_sp.sp.j2", "lna_sp.sp"), ("lna_op.sp.j2", "lna_op.sp")):
            (folder / "benches" / target).write_text(environment.get_template(template).render(**context))
        text = schematic_with(schematic, context)
        (folder / "lna_schematic.spice").write_text(text)
        extracted = interstage.extracted_itx(row["itx"], folder / "itx")
        composed = lna_cells.compose(text, {"lna_itx": (interstage.itx_schematic_text(row["itx"]),
                                                        extracted.read_text())})
        (folder / "lna_cells.spice").write_text(composed)
        for corner in lna_cells.CORNERS:
            jobs.append((lna_cells.run_corner, (corner, [folder / "lna_schematic.spice"], folder / "sch" / corner,
                                                "schematic", folder / "benches")))
            jobs.append((lna_cells.run_corner, (corner, [*blocks, folder / "lna_cells.spice"], folder / "cells" / corner,
                                                "cells", folder / "benches")))
    results = hbt.run_points(jobs, workers, "interstage on the whole LNA")
    step = 2 * len(lna_cells.CORNERS)
    table = []
    for index, row in enumerate(picked):
        mine = results[index * step:(index + 1) * step]
        schematic_rows, cells_rows = mine[0::2], mine[1::2]
        folder = out / "whole" / f"trial_{row['trial']:03d}"
        for view, view_rows in (("sch", schematic_rows), ("cells", cells_rows)):
            hbt.write_csv(view_rows, folder / view / "rows.csv", "study/lna/interstage_whole.py", lna_cells.COLUMNS)
        two_stage = min(row["s21_min_db"], row["rejection_db"]) - 20.0
        entry = {"trial": row["trial"], "two_stage_margin_db": two_stage,
                 "schematic_margin_db": margin(schematic_rows),
                 "schematic_margin_without_s11_db": margin(schematic_rows, {k: v for k, v in ROWS.items()
                                                                           if k != "s11_max_db"}),
                 "cells_margin_db": margin(cells_rows),
                 **{f"{name}_{view}": (min if ROWS[name][0] == "min" else max)(r[name] for r in view_rows)
                    for name in ROWS for view, view_rows in (("schematic", schematic_rows), ("cells", cells_rows))},
                 **{key: row["itx"][key] for key in ("l1_d_um", "l1_w_um", "l2_w_um", "l3_w_um", "gap_um", "c3_w_um",
                                                     "lt_d_um", "lt_w_um", "ct_w_um")}}
        table.append(entry)
        print(f"trial {row['trial']}: two-stage margin {two_stage:.2f} dB; schematic {entry['schematic_margin_db']:.2f} "
              f"dB ({entry['schematic_margin_without_s11_db']:.2f} without S11); cells view "
              f"{entry['cells_margin_db']:.2f} dB")
    return table



def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sizes", default="design/lna.sizes.toml")
    parser.add_argument("--out", default="build/study/interstage_whole")
    parser.add_argument("--trials", type=int, default=150)
    parser.add_argument("--keep", type=int, default=12, help="candidates to run on the whole LNA")
    parser.add_argument("--wide", action="store_true", help="search the whole space, not the box round the "
                        "committed interstage")
    parser.add_argument("--workers", type=int, default=kit.usable_cores())
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    spec_path = kit.ROOT / "specs" / "lna.toml"
    try:
        kit.check_ngspice()
        spec = specification.load(spec_path)
        sizes = lna.read_sizes(kit.ROOT / arguments.sizes)
        schematic = kit.input_file(kit.ROOT / lna_cells.SCHEMATIC, "lna schematic netlist (make netlist)").read_text()
        blocks = [kit.input_file(kit.ROOT / path, "extracted cell (run make signoff first)")
                  for path in lna_cells.BLOCK_NETLISTS]
    except AalnaError as error:
        print(f"interstage_whole: error: {error}", file=sys.stderr)
        return 1
    try:
        around = None if arguments.wide else interstage.seed_parameters(sizes)
        rows, _ = interstage.run_search(spec, sizes, out, arguments.trials, arguments.workers,
                                        core2_netlist=kit.ROOT / CORE2, around=around, source=arguments.sizes)
    except AalnaError as error:
        print(f"interstage_whole: error: {error}", file=sys.stderr)
        return 1
    met = [row for row in rows if row["s21_min_db"] >= 20.0 and row["rejection_db"] >= 20.0]
    met.sort(key=lambda row: (row["cost"], row["trial"]))
    picked = met[:arguments.keep]
    print(f"{len(met)} of {len(rows)} trials meet the two-stage rows; {len(picked)} run on the whole LNA")
    table = on_whole(picked, sizes, spec, schematic, blocks, out, arguments.workers)
    hbt.write_csv(table, out / "whole.csv", "study/lna/interstage_whole.py", list(table[0]) if table else ["trial"])
    if table:
        best = max(table, key=lambda entry: (min(entry["two_stage_margin_db"], entry["schematic_margin_without_s11_db"],
                                                 entry["cells_margin_db"]), -entry["trial"]))
        print(f"best of all three without the schematic's S11: trial {best['trial']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
