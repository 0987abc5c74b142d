import argparse
import sys
from pathlib import Path

from aalna import AalnaError
from aalna import input_match
from aalna import interstage
from aalna import kit
from aalna import lna
from aalna import lna_cells
from aalna import output_match
from aalna import spec as specification
from aalna import views

SWEEPS = ("nfmin-jc", "zopt-length", "y21-nk", "input-match", "interstage", "output-match", "output-load")


# flags that only some steps take
STEP_FLAGS = {"extracted_core": ("--extracted-core", ("input-match",)),
              "trials": ("--trials", ("input-match", "interstage")),
              "extracted_core2": ("--extracted-core2", ("interstage",)),
              "extracted_stage1": ("--extracted-stage1", ("interstage",)),
              "refine": ("--refine", ("interstage",)),
              "one_notch": ("--one-notch", ("interstage",))}


def sweep(arguments):
    for attribute, (flag, steps) in STEP_FLAGS.items():
        if getattr(arguments, attribute) not in (None, False) and arguments.step not in steps:
            raise AalnaError(f"{flag} belongs to {' and '.join(steps)}, not to {arguments.step}")
    if arguments.trials is not None and arguments.trials < 1:
        raise AalnaError(f"--trials {arguments.trials} must be at least 1")
    spec = specification.load(arguments.spec)
    sizes_path = None if arguments.short else arguments.sizes
    out = Path(arguments.out)
    if out.exists() and not out.is_dir():
        raise AalnaError(f"--out {out} is a file, not a folder")
    if arguments.step == "nfmin-jc":
        # the step starts a sizes file, but one that exists must read before the runs
        if sizes_path and Path(sizes_path).exists():
            kit.load_toml(sizes_path)
        rows, pick = lna.sweep_nfmin_jc(spec, out, sizes_path, arguments.short, arguments.workers)
        print(f"least NFmin {pick['nfmin_db']:.3f} dB at {pick['ie_ma']:g} mA per emitter "
              f"({pick['jc_ma_per_um2']:.3f} mA/um2), {len(rows)} points")
        return
    sizes = kit.load_toml(arguments.sizes)
    stage1 = (Path(arguments.extracted_stage1).absolute(),) if arguments.extracted_stage1 else \
        interstage.STAGE1_NETLISTS
    lna.step_inputs(arguments.step, sizes, spec, arguments.sizes, arguments.extracted_core, arguments.extracted_core2,
                    arguments.refine, not arguments.one_notch, stage1)
    if arguments.step == "zopt-length":
        ie_ma = lna.chosen(sizes, "nfmin_vs_jc", "ie_ma", arguments.sizes)
        rows, pick = lna.sweep_zopt_length(spec, out, ie_ma, sizes_path, arguments.short, arguments.workers)
        print(f"{pick['emitters']:.0f} emitters ({pick['length_um']:.1f} um) at {pick['ic_ma']:.3g} mA, "
              f"Zopt {pick['zopt_re_ohm']:.1f}{pick['zopt_im_ohm']:+.1f}j ohm, {len(rows)} points")
        return
    if arguments.step == "input-match":
        trials = arguments.trials
        if trials is None:
            trials = input_match.SHORT_TRIALS if arguments.short else input_match.TRIALS
        best = lna.sweep_input_match(spec, out, sizes, sizes_path, arguments.short, trials, arguments.workers,
                                     arguments.extracted_core)
        print(f"trial {best['trial']}: S11 {best['s11_max_db']:.2f} dB ({best['worst_s11_corner']}), NF "
              f"{best['nf_max_db']:.2f} dB ({best['worst_nf_corner']}), n/k {best['n_over_k']:.2f} against the "
              f"flow's first pass of {sizes['transformer_nk']['n_over_k']:.2f}")
        return
    if arguments.step == "interstage":
        trials = arguments.trials
        if trials is None:
            trials = interstage.SHORT_TRIALS if arguments.short else interstage.TRIALS
        first, best = lna.sweep_interstage(spec, out, sizes, sizes_path, arguments.short, trials, arguments.workers,
                                           not arguments.one_notch, arguments.extracted_core2, arguments.refine,
                                           stage1)
        print(f"first pass: L1 {first['l1'] * 1e12:.0f} pH, L2 {first['l2'] * 1e12:.0f} pH at k12 {first['k12']:.3f}, "
              f"k13 {first['k13']:.3f}; reference design L1 {interstage.REFERENCE['l1_first_ph']:.0f} pH, "
              f"L2 {interstage.REFERENCE['l2_first_ph']:.0f} pH")
        print(f"trial {best['trial']}: S21 {best['s21_min_db']:.2f} dB ({best['worst_s21_corner']}), rejection "
              f"{best['rejection_db']:.2f} dB ({best['worst_rejection_corner']}), notch {best['notch_ghz_low']:.2f} to "
              f"{best['notch_ghz_high']:.2f} GHz")
        return
    if arguments.step == "output-match":
        rows, pick, table = output_match.run(sizes, spec, out, arguments.workers)
        if sizes_path:
            chosen_sizes = lna.read_sizes(sizes_path)
            chosen_sizes["lna_match"] = table
            lna.write_sizes(sizes_path, chosen_sizes)
        print(f"coil d {pick['d_um']:g} um w {pick['w_um']:g} um, cap {pick['c_um']:g} um square: S21 "
              f"{pick['s21_min_db']:.2f} dB, rejection {pick['rejection_db']:.2f} dB, S22 {pick['s22_max_db']:.2f} dB "
              f"over {len(rows)} points")
        return
    if arguments.step == "output-load":
        points, pick = lna_cells.load_sweep(out / "lna_cells", arguments.workers)
        if sizes_path:
            chosen_sizes = lna.read_sizes(sizes_path)
            chosen_sizes["lna_load"] = lna_cells.load_table(points, pick)
            lna.write_sizes(sizes_path, chosen_sizes)
        for point in points:
            print(f"{point['ohm']:g} ohm: margin {point['margin_cells_db']:.2f} dB in the cells view, mu "
                  f"{point['mu_cells']:.4f} there and {point['mu_schematic']:.4f} on the schematic")
        print(f"chosen: {pick['ohm']:g} ohm, rppd w {pick['w_um']:g} um l {pick['l_um']:g} um")
        return
    ie_ma = lna.chosen(sizes, "nfmin_vs_jc", "ie_ma", arguments.sizes)
    emitters = lna.chosen_emitters(sizes, "zopt_vs_emitter", "emitters", arguments.sizes)
    row = lna.sweep_y21_nk(spec, out, emitters, ie_ma, sizes_path, arguments.short)
    print(f"gm {row['y21_re_ms']:.1f} mS, n/k {row['n_over_k']:.3f}")


def parser():
    top = argparse.ArgumentParser(prog="aalna", description="IHP SG13G2 LNA and register-file sizer")
    commands = top.add_subparsers(dest="command", required=True)
    workers_help = "ngspice runs at once (default: the cores this process may use)"

    view = commands.add_parser("views", help="write schematics and benches from the committed sizes")
    view.add_argument("block", choices=sorted(views.VIEWS))
    view.add_argument("--sizes", default="design/lna.sizes.toml")
    view.add_argument("--out", default="build/views")
    view.add_argument("--spec", default="specs/lna.toml")

    sizing = commands.add_parser("size", help="run every step of the sizing flow and write the sizes")
    sizing.add_argument("block", choices=["lna"])
    sizing.add_argument("--spec", default="specs/lna.toml")
    sizing.add_argument("--sizes", default="design/lna.sizes.toml")
    sizing.add_argument("--out", default=str(lna.STUDY))
    sizing.add_argument("--workers", type=int, default=kit.usable_cores(), help=workers_help)

    step = commands.add_parser("sweep", help="run one step of the sizing flow")
    step.add_argument("block", choices=["lna"])
    step.add_argument("step", choices=SWEEPS)
    step.add_argument("--spec", default="specs/lna.toml")
    step.add_argument("--sizes", default="design/lna.sizes.toml")
    step.add_argument("--out", default=str(lna.STUDY))
    step.add_argument("--short", action="store_true", help="a few points, written beside the full tables, sizes untouched")
    step.add_argument("--workers", type=int, default=kit.usable_cores(), help=workers_help)
    step.add_argument("--extracted-core", metavar="NETLIST",
                      help="input-match: draw each trial's lna_stage1 round the drawn core and run the stage-1 "
                           "benches on its composed extraction with this signoff extraction of lna_q1core, keeping "
                           "the core's emitter count")
    step.add_argument("--trials", type=int,
                      help="trials of the search (input-match: 300, or 6 with --short; interstage: 300, or 4)")
    step.add_argument("--extracted-core2", metavar="NETLIST",
                      help="interstage: run each trial on the own extraction of its lna_itx and this extracted "
                           "lna_q2core, starting from the committed interstage")
    step.add_argument("--extracted-stage1", metavar="NETLIST",
                      help="interstage: the extracted stage 1 that the first pass and every trial run on (default: "
                           f"{interstage.STAGE1_NETLISTS[0]}, of the last signoff run)")
    step.add_argument("--refine", action="store_true",
                      help="interstage: with --extracted-core2, search a box round the committed interstage")
    step.add_argument("--one-notch", action="store_true",
                      help="interstage: the transformer notch alone, with the stage-2 emitter grounded")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        kit.check_pdk_setting()
        if arguments.command == "views":
            for path in views.write_views(arguments.block, arguments.sizes, arguments.out, arguments.spec):
                print(f"wrote {path}")
            return 0
        if arguments.workers < 1:
            raise AalnaError(f"--workers {arguments.workers} must be at least 1")
        if arguments.command == "size":
            changed = lna.size(arguments.spec, arguments.sizes, Path(arguments.out), arguments.workers)
            print(f"{'wrote' if changed else 'unchanged:'} {arguments.sizes}")
        elif arguments.command == "sweep":
            sweep(arguments)
    except AalnaError as error:
        print(f"aalna: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
