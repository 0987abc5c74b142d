import math
import sys
from pathlib import Path

import numpy as np

from aalna import AalnaError
from aalna import hbt
from aalna import input_match
from aalna import interstage
from aalna import kit
from aalna import lna_cells
from aalna import output_match
from aalna import rf
from aalna import sizes as checked
from aalna import spec as specification

STUDY = Path("build/study/lna")

FULL_CURRENTS_PER_EMITTER_MA = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0)
SHORT_CURRENTS_PER_EMITTER_MA = (0.2, 0.3, 0.5)
JC_SWEEP_EMITTERS = 8
FULL_EMITTER_COUNTS = (2, 4, 6, 8, 10, 12, 14, 16, 18, 20, 24, 30)
SHORT_EMITTER_COUNTS = (8, 16)
Y21_FREQUENCY_HZ = 0.5e9
Q2_AREA_RATIO = 3
# stage-2 current at tt, under the budget's cap
STAGE2_MA = 2.9

JC_COLUMNS = ["ie_ma", "jc_ma_per_um2", "emitters", "ic_ma", "nfmin_db", "nf50_db", "zopt_re_ohm", "zopt_im_ohm",
              "rn_ohm"]
LENGTH_COLUMNS = ["emitters", "length_um", "ic_ma", "nfmin_db", "nf50_db", "zopt_re_ohm", "zopt_im_ohm", "rn_ohm"]
NK_COLUMNS = ["emitters", "ic_ma", "y21_re_ms", "y21_im_ms", "zin_target_ohm", "n_over_k"]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}" if "e" in f"{value:.6g}" or "." in f"{value:.6g}" else f"{value:.6g}.0"
    text = str(value)
    if "\n" in text:
        return '"""\n' + text.strip("\n") + '\n"""'
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def sizes_text(sizes):
    lines = ["# written by aalna size lna and aalna sweep lna from specs/lna.toml; each table names the step that",
             "# chose it"]
    order = ["nfmin_vs_jc", "zopt_vs_emitter", "transformer_nk", "input_match", "lna_q1core", "lna_tin",
             "stage2_emitters", "lna_q2core", "interstage_first_pass", "interstage_one_notch", "interstage",
             "interstage_extracted", "interstage_refined", "lna_itx", "lna_match"]
    for section in sorted(sizes, key=lambda name: order.index(name) if name in order else len(order)):
        values = sizes[section]
        lines += ["", f"[{section}]"]
        lines += [f"{key} = {toml_value(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def write_sizes(path, sizes, beside=None):
    """Replace the sizes file in one step, and leave it alone when its text would not change; beside maps further
    files to their bytes, written in the same step."""
    path = Path(path)
    text = sizes_text(sizes)
    files = {Path(target): data for target, data in (beside or {}).items()}
    changed = not (path.is_file() and path.read_text() == text)
    if changed:
        files[path] = text.encode()
    with kit.staged(*files) as temporaries:
        for temporary, data in zip(temporaries, files.values()):
            temporary.write_bytes(data)
    return changed


def read_sizes(path):
    return kit.load_toml(path) if Path(path).exists() else {}


def update_sizes(path, section, values):
    sizes = read_sizes(path)
    sizes[section] = values
    write_sizes(path, sizes)


def chosen(sizes, section, key, path):
    """A positive number that an earlier step of the flow wrote."""
    if not isinstance(sizes.get(section), dict) or key not in sizes[section]:
        raise AalnaError(f"{path}: no [{section}] {key}; run the earlier sizing step first")
    return checked.number(sizes[section], section, key, str(path))


def chosen_emitters(sizes, section, key, path):
    """An emitter count that an earlier step wrote, one that whole npn13G2 devices can hold."""
    chosen(sizes, section, key, path)
    emitters = checked.whole(sizes[section], section, key, str(path), 1)
    try:
        hbt.emitter_split(emitters)
    except AalnaError as error:
        raise AalnaError(f"{path}: [{section}] {key} = {emitters}: {error}") from None
    return emitters


def step_inputs(step, sizes, spec, path, extracted_core=None, extracted_core2=None, refine=False, tank=True,
                stage1=interstage.STAGE1_NETLISTS):
    """Every number and file that a step reads, checked before its first run."""
    source = str(path)
    if step in ("zopt-length", "y21-nk"):
        chosen(sizes, "nfmin_vs_jc", "ie_ma", source)
    if step == "y21-nk":
        chosen_emitters(sizes, "zopt_vs_emitter", "emitters", source)
    # the searches check their own inputs, and only the flags' files are named here
    if step == "input-match":
        if extracted_core:
            kit.input_file(extracted_core, "--extracted-core netlist")
        input_match.check_inputs(spec, sizes, source, extracted_core)
    if step == "interstage":
        if refine and not extracted_core2:
            raise AalnaError("--refine searches round the committed interstage on its extraction, so it needs "
                             "--extracted-core2")
        if extracted_core2 and not tank:
            raise AalnaError("--extracted-core2 runs with the stage-2 emitter tank, so it cannot go with --one-notch")
        if extracted_core2:
            kit.input_file(extracted_core2, "--extracted-core2 netlist")
        interstage.check_inputs(spec, sizes, source, stage1, extracted_core2, refine)
        if refine:
            interstage.refine_centre(sizes, source)
    if step == "output-match":
        output_match.check_inputs(spec, sizes, source)
    if step == "output-load":
        lna_cells.check_inputs()


def plot_nfmin(rows, pick, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 4))
    jc = [row["jc_ma_per_um2"] for row in rows]
    axis.plot(jc, [row["nfmin_db"] for row in rows], "o-", label="NFmin")
    axis.plot(jc, [row["nf50_db"] for row in rows], "s--", label="NF, 50 ohm source")
    axis.plot([pick["jc_ma_per_um2"]], [pick["nfmin_db"]], "r*", markersize=14, label="chosen")
    axis.set_xlabel("collector current density (mA/um2)")
    axis.set_ylabel("noise figure at 20 GHz (dB)")
    axis.set_title(f"npn13G2 cascode pair, {rows[0]['emitters']:.0f} emitters, 100 pH degeneration")
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_zopt(rows, pick, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf
    figure, axis = plt.subplots(figsize=(7, 7))
    skrf.plotting.smith(ax=axis, chart_type="z", ref_imm=50.0, draw_labels=True)
    ordered = sorted(rows, key=lambda row: row["length_um"])
    gammas = [(complex(row["zopt_re_ohm"], row["zopt_im_ohm"]) - 50) / (complex(row["zopt_re_ohm"], row["zopt_im_ohm"]) + 50)
              for row in ordered]
    axis.plot([g.real for g in gammas], [g.imag for g in gammas], "-", color="tab:blue", linewidth=0.8)
    # neighbouring lengths lie close on the chart, so their labels alternate above and below the trace
    for index, (row, gamma) in enumerate(zip(ordered, gammas)):
        chosen = row["emitters"] == pick["emitters"]
        axis.plot(gamma.real, gamma.imag, "r*" if chosen else "bo", markersize=14 if chosen else 5, zorder=3)
        offset = (0, 18 + 10 * (index % 4 == 1)) if index % 2 else (0, -22 - 10 * (index % 4 == 2))
        axis.annotate(f"{row['length_um']:.1f}", (gamma.real, gamma.imag), xytext=offset, textcoords="offset points",
                      ha="center", fontsize=8, color="red" if chosen else "black",
                      arrowprops={"arrowstyle": "-", "color": "gray", "linewidth": 0.5})
    axis.set_title("Zopt at 20 GHz against emitter length (um), chosen in red")
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def plot_nk(gm_s, zin_ohm, n_over_k, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(6, 4))
    ratios = [0.5 + 0.05 * i for i in range(300)]
    axis.plot(ratios, [r * r / (r + 1) / gm_s for r in ratios], label=f"Zin, gm = {gm_s * 1e3:.1f} mS")
    axis.axhline(zin_ohm, color="gray", linestyle="--", label=f"{zin_ohm:g} ohm")
    axis.plot([n_over_k], [zin_ohm], "r*", markersize=14, label=f"n/k = {n_over_k:.2f}")
    axis.set_xlabel("n/k")
    axis.set_ylabel("Zin (ohm)")
    axis.grid(True)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def sweep_nfmin_jc(spec, out_dir, sizes_path=None, short=False, workers=1):
    currents = SHORT_CURRENTS_PER_EMITTER_MA if short else FULL_CURRENTS_PER_EMITTER_MA
    rows = hbt.nfmin_vs_jc(spec, JC_SWEEP_EMITTERS, currents, Path(out_dir) / "runs" / "nfmin_jc", workers)
    pick = hbt.pick_least_nfmin(rows)
    name = "nfmin_vs_jc_short" if short else "nfmin_vs_jc"
    hbt.write_csv(rows, Path(out_dir) / f"{name}.csv", f"aalna sweep lna nfmin-jc{' --short' if short else ''}",
                  JC_COLUMNS)
    plot_nfmin(rows, pick, Path(out_dir) / f"{name}.png")
    if sizes_path:
        update_sizes(sizes_path, "nfmin_vs_jc", nfmin_choice(rows, pick))
    return rows, pick


def nfmin_choice(rows, pick):
    return {
        "step": "aalna sweep lna nfmin-jc: least NFmin at 20 GHz",
        "ie_ma": pick["ie_ma"],
        "jc_ma_per_um2": round(pick["jc_ma_per_um2"], 4),
        "nfmin_db": round(pick["nfmin_db"], 4),
        "points": len(rows),
    }


def sweep_zopt_length(spec, out_dir, ie_ma, sizes_path=None, short=False, workers=1):
    counts = SHORT_EMITTER_COUNTS if short else FULL_EMITTER_COUNTS
    cap = specification.stage1_current_cap_ma(spec)
    least = min(counts) * ie_ma
    if least > cap + specification.CURRENT_TOLERANCE_MA:
        raise AalnaError(f"{spec['source']}: {specification.budget_text(spec, f'{cap:.4g} mA')}, and the fewest "
                         f"emitters of the sweep ({min(counts)} at {ie_ma:g} mA each) draw {least:.4g} mA")
    rows = hbt.zopt_vs_emitters(spec, counts, ie_ma, Path(out_dir) / "runs" / "zopt_length", workers)
    pick = hbt.pick_zopt_nearest(rows, spec["sizing"]["source_ohm"], cap)
    name = "zopt_vs_emitter_short" if short else "zopt_vs_emitter"
    hbt.write_csv(rows, Path(out_dir) / f"{name}.csv", f"aalna sweep lna zopt-length{' --short' if short else ''}",
                  LENGTH_COLUMNS)
    plot_zopt(rows, pick, Path(out_dir) / f"{name}.png")
    if sizes_path:
        update_sizes(sizes_path, "zopt_vs_emitter", zopt_choice(rows, pick, cap))
    return rows, pick


def zopt_choice(rows, pick, cap):
    return {
        "step": "aalna sweep lna zopt-length: Re(Zopt) nearest 50 ohm under the stage-1 current cap",
        "emitters": int(pick["emitters"]),
        "length_um": round(pick["length_um"], 4),
        "ic_ma": round(pick["ic_ma"], 4),
        "current_cap_ma": round(cap, 4),
        "zopt_re_ohm": round(pick["zopt_re_ohm"], 3),
        "zopt_im_ohm": round(pick["zopt_im_ohm"], 3),
        "nfmin_db": round(pick["nfmin_db"], 4),
        "points": len(rows),
    }


def sweep_y21_nk(spec, out_dir, emitters, ie_ma, sizes_path=None, short=False):
    ic_a = emitters * ie_ma * 1e-3
    y21 = hbt.y21_point(int(emitters), ic_a, spec, Path(out_dir) / "runs" / "y21_nk")
    gm = y21.real
    zin = spec["sizing"]["source_ohm"]
    n_over_k = hbt.transformer_n_over_k(gm, zin)
    row = {"emitters": emitters, "ic_ma": ic_a * 1e3, "y21_re_ms": y21.real * 1e3, "y21_im_ms": y21.imag * 1e3,
           "zin_target_ohm": zin, "n_over_k": n_over_k}
    name = "transformer_nk_short" if short else "transformer_nk"
    hbt.write_csv([row], Path(out_dir) / f"{name}.csv", f"aalna sweep lna y21-nk{' --short' if short else ''}",
                  NK_COLUMNS)
    plot_nk(gm, zin, n_over_k, Path(out_dir) / f"{name}.png")
    if sizes_path:
        update_sizes(sizes_path, "transformer_nk", nk_choice(row))
    return row


def nk_choice(row):
    return {
        "step": f"aalna sweep lna y21-nk: gm = Re(Y21) at {Y21_FREQUENCY_HZ / 1e9:g} GHz, "
                "Zin = (1/gm)(n/k)^2/((n/k)+1) = 50 ohm",
        "gm_ms": round(row["y21_re_ms"], 3),
        "n_over_k": round(row["n_over_k"], 4),
    }


def core_sizes(emitters, ie_ma):
    q1_nx, q1_instances = hbt.emitter_split(int(emitters))
    q2_instances = q1_instances * Q2_AREA_RATIO
    return {
        "step": "aalna size lna: Q1 from zopt_vs_emitter at the density of nfmin_vs_jc, Q2 three times its area",
        "ic_ma": round(emitters * ie_ma, 4),
        "q1_nx": q1_nx,
        "q1_instances": q1_instances,
        "q2_nx": q1_nx,
        "q2_instances": q2_instances,
        "rb_w_um": 0.5,
        "rb_l_um": 3.6,
        "ccas_w_um": 35.0,
        "ccas_l_um": 35.0,
        "reason": (
            "Q1 has the emitter count whose Re(Zopt) at 20 GHz is nearest 50 ohm without taking stage 1 over its\n"
            "current cap, at the current density of least NFmin. Q2 has three times the emitter area of Q1 so that\n"
            "its VBE is about 28 mV lower and the headroom deficit at slow_cold falls on Q2 (design review B3).\n"
            "The base feed rppd of 0.5 x 3.6 um (1990 ohm) adds about 50/2000 of the source noise power, near\n"
            "0.1 dB of NF. The cascode base decoupling of 35 x 35 um cap_cmim (1.84 pF) is 4.3 ohm at 20 GHz."
        ),
    }


def matched_core(ic_ma, emitters):
    return {**core_sizes(emitters, ic_ma / emitters),
            "step": "aalna sweep lna input-match: Q1's emitter count from the input match, at the current of the "
                    "zopt_vs_emitter step, Q2 three times its area"}


def size(spec_path, sizes_path, out_dir=STUDY, workers=1):
    """Every step in order; the sizes file is replaced only once all of them have succeeded."""
    spec = specification.load(spec_path)
    sizes = read_sizes(sizes_path)
    if "input_match" in sizes:
        chosen_emitters(sizes, "input_match", "emitters", sizes_path)
    cap = specification.stage1_current_cap_ma(spec)
    least = min(FULL_EMITTER_COUNTS) * min(FULL_CURRENTS_PER_EMITTER_MA)
    if least > cap + specification.CURRENT_TOLERANCE_MA:
        raise AalnaError(f"{spec['source']}: {specification.budget_text(spec, f'{cap:.4g} mA')}, under the "
                         f"{least:.4g} mA of the least point of the sweeps")
    jc_rows, jc_pick = sweep_nfmin_jc(spec, out_dir, workers=workers)
    length_rows, length_pick = sweep_zopt_length(spec, out_dir, jc_pick["ie_ma"], workers=workers)
    nk_row = sweep_y21_nk(spec, out_dir, length_pick["emitters"], jc_pick["ie_ma"])
    sizes["nfmin_vs_jc"] = nfmin_choice(jc_rows, jc_pick)
    sizes["zopt_vs_emitter"] = zopt_choice(length_rows, length_pick, specification.stage1_current_cap_ma(spec))
    sizes["transformer_nk"] = nk_choice(nk_row)
    sizes["lna_q1core"] = core_sizes(length_pick["emitters"], jc_pick["ie_ma"])
    stage2_ma = min(STAGE2_MA, spec["budget"]["stage2_ma_max"])
    stage2_rows = interstage.stage2_sweep(spec, stage2_ma, Path(out_dir) / "stage2", workers)
    stage2_pick = interstage.stage2_choice(stage2_rows)
    sizes["stage2_emitters"] = stage2_choice_table(stage2_rows, stage2_pick)
    sizes["lna_q2core"] = stage2_sizes(stage2_pick, stage2_ma)
    # the input-match search, run on its own, owns Q1's emitter count once it has chosen one
    if "input_match" in sizes:
        emitters = chosen_emitters(sizes, "input_match", "emitters", sizes_path)
        sizes["lna_q1core"] = matched_core(sizes["lna_q1core"]["ic_ma"], emitters)
    return write_sizes(sizes_path, sizes)


def plot_input_match(rows, best, folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import skrf

    figure, (history, chart) = plt.subplots(1, 2, figsize=(11, 5))
    history.plot([row["trial"] for row in rows], [row["s11_max_db"] for row in rows], ".", label="worst S11")
    history.plot([row["trial"] for row in rows], [row["nf_max_db"] for row in rows], ".", label="worst NF")
    history.axhline(-10, color="gray", linestyle="--")
    history.set_xlabel("trial")
    history.set_ylabel("dB over the band and the search corners")
    history.grid(True)
    history.legend()
    skrf.plotting.smith(ax=chart, chart_type="z", ref_imm=50.0, draw_labels=True)
    for corner in input_match.CORNERS:
        traces = rf.read_raw(Path(folder) / corner / "sp" / "stage1_sp.raw", ["s_1_1"])
        chart.plot(traces["s_1_1"].real, traces["s_1_1"].imag, label=corner)
    # the chart's reactance labels stand above the circle, so the title is lifted over them
    chart.set_title(f"S11 of trial {best['trial']} over the band", pad=24)
    chart.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, dpi=120, bbox_inches="tight")
    plt.close(figure)


def input_match_choice(best, trials, n_over_k, extracted):
    figures = {f"{corner}_{key}": round(values[key], 3) for corner, values in best["figures"].items()
               for key in ("s11_max_db", "nf_max_db", "s21_min_db")}
    bench = ("the stage-1 benches on the composed extraction of each candidate lna_stage1, drawn with its feeds "
             "round the committed core" if extracted
             else "the lumped stage 1")
    return {
        "step": f"aalna sweep lna input-match: least cost of worst S11 and NF over the band at tt, fast_cold and "
                f"slow_hot, on {bench}",
        "sampler": "TPE",
        "seed": input_match.SEED,
        "trials": trials,
        "dropped": best["failed"],
        "trial": best["trial"],
        "cost": round(best["cost"], 4),
        "emitters": best["emitters"],
        "k_model": round(best["k_model"], 4),
        "k_geometric": round(best["k_geometric"], 4),
        "n_over_k": round(best["n_over_k"], 3),
        "n_over_k_first_pass": round(n_over_k, 3),
        **figures,
    }


def sweep_input_match(spec, out_dir, sizes, sizes_path=None, short=False, trials=input_match.TRIALS, workers=1,
                      core_netlist=None):
    if trials < 1:
        raise AalnaError(f"--trials {trials} must be at least 1")
    rows, best, n_over_k = input_match.run_search(spec, sizes, out_dir, trials, workers, short, core_netlist)
    best["n_over_k"] = math.sqrt(best["lb_ph"] / best["le_ph"]) / abs(best["k_model"]) if best["k_model"] else math.inf
    name = ("input_match_short" if short else "input_match") + ("_extracted" if core_netlist else "")
    plot_input_match(rows, best, Path(out_dir) / "runs" / name / f"trial_{best['trial']:03d}",
                     Path(out_dir) / f"{name}.png")
    if sizes_path:
        chosen_sizes = read_sizes(sizes_path)
        chosen_sizes["input_match"] = input_match_choice(best, trials, n_over_k, bool(core_netlist))
        chosen_sizes["lna_tin"] = {**best["tin"], "step": "aalna sweep lna input-match (see [input_match])"}
        chosen_sizes["lna_q1core"] = matched_core(chosen_sizes["lna_q1core"]["ic_ma"], best["emitters"])
        # the trials go beside the sizes, so that the committed choice can be checked against its run
        record = Path(sizes_path).parent / f"{name}.csv"
        write_sizes(sizes_path, chosen_sizes, {record: (Path(out_dir) / f"{name}.csv").read_bytes()})
    return best


def stage2_choice_table(rows, pick):
    return {
        "step": f"aalna size lna: operating power gain at 20 GHz of the stage-2 cascode at its current; the shortest "
                f"emitter within {interstage.STAGE2_GAIN_WINDOW_DB:g} dB of the best",
        "emitters": pick["emitters"],
        "ic_ma": round(pick["ic_ma"], 4),
        "gp_20g_db": round(pick["gp_db"], 3),
        "best_gp_20g_db": round(max(row["gp_db"] for row in rows), 3),
        "zin_re_ohm": round(pick["zin_re_ohm"], 3),
        "zin_im_ohm": round(pick["zin_im_ohm"], 3),
        "points": len(rows),
    }


def stage2_sizes(pick, ic_ma):
    nx, instances = hbt.emitter_split(pick["emitters"])
    return {
        "step": "aalna size lna: stage-2 Q1 from stage2_emitters at the stage-2 current, Q2 three times its area",
        "ic_ma": ic_ma, "q1_nx": nx, "q1_instances": instances, "q2_nx": nx, "q2_instances": instances * Q2_AREA_RATIO,
        "rb_w_um": 0.5, "rb_l_um": 3.6, "ccas_w_um": 35.0, "ccas_l_um": 35.0,
        "reason": (
            "Stage 2 takes the shortest emitter whose operating power gain at 20 GHz lies within 1 dB of the best\n"
            "of the stage2_emitters sweep, because a short emitter has the least Cmu, which bounds the gain left at a\n"
            "notch. Q2 has three times the emitter area of Q1, as in stage 1 (design review B3)."),
    }


def first_pass_table(result):
    parts = result["parts"]
    reference = interstage.REFERENCE
    return {
        "step": "aalna sweep lna interstage: Zout1 from the extracted stage 1 at tt, Zs2 the conjugate of the stage-2 "
                "input, L1 and L2 from the equivalent circuit at the couplings of the first geometry",
        "zout1_re_ohm": round(result["zout1"].real, 3), "zout1_im_ohm": round(result["zout1"].imag, 3),
        "zs2_re_ohm": round(result["zs2"].real, 3), "zs2_im_ohm": round(result["zs2"].imag, 3),
        "k12": round(result["k12"], 4), "k13": round(result["k13"], 4), "k23": round(result["k23"], 4),
        "notch_factor": round(result["factor"], 4),
        "l1_ph": round(result["l1"] * 1e12, 1), "l2_ph": round(result["l2"] * 1e12, 1),
        "leq_ph": round(parts["leq"] * 1e12, 1), "l12p_minus_m_ph": round(parts["l12p_minus_m"] * 1e12, 1),
        "m_ph": round(parts["m"] * 1e12, 1), "l2_minus_m_ph": round(parts["l2_minus_m"] * 1e12, 1),
        "reference_l1_ph": reference["l1_first_ph"], "reference_l2_ph": reference["l2_first_ph"],
        "reference_leq_ph": reference["leq_ph"], "reference_l12p_minus_m_ph": reference["l12p_minus_m_ph"],
        "reference_m_ph": reference["m_ph"], "reference_l2_minus_m_ph": reference["l2_minus_m_ph"],
    }


def interstage_table(best, trials, tank, extracted=False):
    figures = {f"{corner}_{key}": round(values[key], 3) for corner, values in best["figures"].items()
               for key in ("s21_min_db", "rejection_db", "notch_ghz")}
    return {
        "step": "aalna sweep lna interstage: most margin of the two-stage S21 and rejection rows at the worst of "
                f"{len(interstage.CORNERS)} corners, on "
                + ("the own extraction of lna_itx with the stage-2 emitter tank, the extracted lna_q2core"
                   if extracted else
                   f"the lumped lna_itx{' with the stage-2 emitter tank' if tank else ''}, the lumped stage 2")
                + " and the extracted stage 1",
        "sampler": "TPE", "seed": interstage.SEED, "trials": trials, "dropped": best["failed"], "trial": best["trial"],
        "cost": round(best["cost"], 4), "notch_ghz": best["notch_ghz"],
        **({"tank_ghz": best["tank_ghz"]} if tank else {}),
        "k12": round(best["k12"], 4), "k13": round(best["k13"], 4), "k23": round(best["k23"], 4),
        "s21_min_db": round(best["s21_min_db"], 3), "rejection_db": round(best["rejection_db"], 3),
        **figures,
    }


def plot_interstage(best, folder, path, spec):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(8, 5))
    for corner in best["figures"]:
        traces = rf.read_raw(Path(folder) / corner / "twostage_sp.raw", ["s_2_1"])
        axis.plot(traces["frequency"] / 1e9, 20 * np.log10(abs(traces["s_2_1"])), label=corner)
    for name, colour in (("band", "green"), ("stop_band", "red")):
        axis.axvspan(spec[name]["low_ghz"], spec[name]["high_ghz"], color=colour, alpha=0.1)
    axis.axhline(20, color="gray", linestyle="--")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S21 (dB)")
    axis.set_title(f"two stages, trial {best['trial']} of the interstage search")
    axis.grid(True)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def sweep_interstage(spec, out_dir, sizes, sizes_path=None, short=False, trials=interstage.TRIALS, workers=1,
                     tank=True, core2_netlist=None, refine=False, stage1=interstage.STAGE1_NETLISTS):
    if trials < 1:
        raise AalnaError(f"--trials {trials} must be at least 1")
    if core2_netlist and not tank:
        raise AalnaError("the search on the extraction runs with the stage-2 emitter tank only")
    if refine and not core2_netlist:
        raise AalnaError("--refine runs on the extraction, so it needs --extracted-core2")
    around = None
    if refine:
        around, centre = interstage.refine_centre(sizes, str(sizes_path or "sizes"))
        print(f"interstage: --refine searches round {centre}", file=sys.stderr, flush=True)
    first = interstage.first_pass(sizes, spec, out_dir, workers, stage1)
    rows, best = interstage.run_search(spec, sizes, out_dir, trials, workers, tank, short, stage1,
                                       core2_netlist=core2_netlist, around=around)
    name = "interstage" + ("_tank" if tank else "_one_notch") + ("_short" if short else "") + \
        ("_extracted" if core2_netlist else "") + ("_refined" if refine else "")
    plot_interstage(best, Path(out_dir) / "runs" / name / f"trial_{best['trial']:03d}", Path(out_dir) / f"{name}.png",
                    spec)
    if sizes_path:
        chosen_sizes = read_sizes(sizes_path)
        chosen_sizes["interstage_first_pass"] = first_pass_table(first)
        table = "interstage_refined" if refine else "interstage_extracted" if core2_netlist else \
            "interstage" if tank else "interstage_one_notch"
        chosen_sizes[table] = interstage_table(best, trials, tank, bool(core2_netlist))
        if refine:
            chosen_sizes[table]["step"] += (", in a box round the point that the around keys give, the lna_itx "
                                            "committed before the first refinement")
            chosen_sizes[table].update({f"around_{name}": around[name] for name in interstage.REFINE})
        if tank:
            chosen_sizes["lna_itx"] = {**best["itx"], "step": f"aalna sweep lna interstage (see [{table}])"}
        write_sizes(sizes_path, chosen_sizes)
    return first, best
