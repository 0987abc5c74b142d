import math
import sys
from pathlib import Path

from aalna import AalnaError
from aalna import decks
from aalna import extract
from aalna import hbt
from aalna import kit
from aalna import passives
from aalna import post
from aalna import sizes as checked
from aalna import spice
from aalna import stage1
from aalna import views

sys.path.insert(0, str(kit.ROOT / "layout"))
import coils  # noqa: E402

# the corners of the search: typical, and the two that pull the match apart
CORNERS = {
    "tt": {"hbt": "hbt_typ", "res": "res_typ", "temp": 27},
    "fast_cold": {"hbt": "hbt_bcs", "res": "res_bcs", "temp": -20},
    "slow_hot": {"hbt": "hbt_wcs", "res": "res_wcs", "temp": 85},
}
FEED_OHM = 1990.0
Q2_AREA_RATIO = 3
BAND_STEP_GHZ = 0.25
LB_SPACING_UM = 2.1
# the pass on the drawn unit: Le under Lb, its emitter lead on the left, on stage 1 as layout/lna_stage1.py draws it
UNIT_TIN = {"placement": "under", "le_leads": "down", "le_emit_lead": "left"}


def stage1_lines(point, corner):
    """Lumped stage 1: Lb and Le as the project's coil model with leads and a K line, the cascode of the core."""
    nx, count = hbt.emitter_split(point["emitters"])
    q2 = [f"xq2_{i} c cas mid 0 npn13G2 Nx={nx}" for i in range(count * Q2_AREA_RATIO)]
    return [
        f".lib cornerHBT.lib {CORNERS[corner]['hbt']}",
        f".options temp={CORNERS[corner]['temp']}",
        f".include {kit.ROOT / 'models' / 'inductors.spice'}",
        f"vcc vcc 0 {point['vdd_v']}",
        "vbias bias 0 0.85",
        f"rfeed bias in {FEED_OHM}",
        f"xlb rfin in 0 inductor w={point['lb_w_um']}e-6 s={point['lb_s_um']}e-6 d={point['lb_d_um']}e-6 "
        f"nr_r={point['lb_turns']} lead={point['lb_lead_h']!r}",
        f"xle e 0 0 inductor w={point['le_w_um']}e-6 s=2.1e-6 d={point['le_d_um']}e-6 nr_r=1 "
        f"lead={point['le_lead_h']!r}",
        f"klb_le l.xlb.l1 l.xle.l1 {point['k']:.5f}",
        hbt.devices("q1", "mid", "in", "e", point["emitters"]),
        *q2,
        f"vcas cas 0 {point['cascode_base_v']}",
        "vmeas vcc cc 0",
        "lc cc c 10n",
    ]


def band_sweep(band):
    count = round((band["high_ghz"] - band["low_ghz"]) / BAND_STEP_GHZ) + 1
    return f"lin {count} {band['low_ghz']}e9 {band['high_ghz']}e9"


def sp_deck(point, corner, band):
    return "\n".join([
        f"lumped stage 1 sp at {corner}, written by aalna/input_match.py",
        *stage1_lines(point, corner),
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50",
        "cblock1 p1 rfin 10p",
        "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50",
        "cblock2 p2 c 10p",
        ".control",
        "set num_threads=1",
        hbt.bias_lines(point["ic_ma"] * 1e-3),
        f"sp {band_sweep(band)}",
        "write stage1_sp.raw s_1_1 s_2_1 s_1_2 s_2_2",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(point, corner, band):
    return "\n".join([
        f"lumped stage 1 noise at {corner}, written by aalna/input_match.py",
        *stage1_lines(point, corner),
        "vin src 0 dc 0 ac 1",
        f"rsrc src srcb {post.SOURCE_OHM} noisy=0",
        "cblock1 srcb rfin 10p",
        "cblock2 c load 10p",
        "rload load 0 50 noisy=0",
        ".control",
        "set num_threads=1",
        hbt.bias_lines(point["ic_ma"] * 1e-3),
        f"noise v(load) vin {band_sweep(band)}",
        "setplot noise1",
        "write stage1_noise.raw inoise_spectrum onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


def corner_figures(point, corner, band, folder):
    folder = Path(folder)
    figures = {}
    for name, deck in (("sp", sp_deck), ("noise", noise_deck)):
        run = spice.run_deck(deck(point, corner, band), folder / name, name=f"stage1_{name}", expect=["ic_a"])
        if abs(run["ic_a"] - point["ic_ma"] * 1e-3) > 0.01 * point["ic_ma"] * 1e-3:
            raise AalnaError(f"{folder}: the bias reached {run['ic_a']:.4g} A, not {point['ic_ma']:.4g} mA")
    figures.update(post.sp_figures(folder / "sp" / "stage1_sp.raw", band))
    figures.update(post.noise_figures(folder / "noise" / "stage1_noise.raw", band))
    return figures


def evaluate(point, band, folder, workers=1, corners=tuple(CORNERS)):
    jobs = [(corner_figures, (point, corner, band, Path(folder) / corner)) for corner in corners]
    results = hbt.run_points(jobs, workers, "stage 1", quiet=True)
    return dict(zip(corners, results))


# search
SEED = 20261222
TRIALS = 300
SHORT_TRIALS = 6
EMITTER_COUNTS = (8, 10, 12, 14, 16, 18, 20, 24, 30)
S11_AIM_DB = -12.0
NF_AIM_DB = 2.6
# on the drawn unit, 1.5 dB of margin on the stage-1 S11 row (-10 dB) for the top's wiring, and 0.3 dB on the NF
# row (3.0 dB)
UNIT_S11_AIM_DB = -11.5
UNIT_NF_AIM_DB = 2.95
TRIAL_COLUMNS = ["trial", "cost", "emitters", "lb_turns", "lb_w_um", "lb_d_um", "le_w_um", "le_d_um", "placement",
                 "le_swap", "lb_ph", "le_ph", "lead_b_ph", "lead_e_ph", "k_model", "k_geometric", "s11_max_db",
                 "nf_max_db", "s21_min_db", "worst_s11_corner", "worst_nf_corner"]


def cost(figures, s11_aim_db=S11_AIM_DB, nf_aim_db=NF_AIM_DB):
    """Worst S11 over its aim, twice the worst NF over its aim, and a little NF, over the search corners."""
    s11 = max(values["s11_max_db"] for values in figures.values())
    nf = max(values["nf_max_db"] for values in figures.values())
    return max(s11 - s11_aim_db, 0.0) + 2 * max(nf - nf_aim_db, 0.0) + 0.1 * nf


def worst_corner(figures, key):
    return max(figures, key=lambda corner: (figures[corner][key], corner))


def least_d_um(w_um, s_um, turns):
    """Least d that both the coil model and the drawing take, on a 0.5 um grid."""
    need = max(passives.minimum_diameter_um(w_um, s_um, turns), coils.least_diameter_um(w_um, s_um, turns))
    return math.ceil(need * 2 - 1e-9) / 2


def candidate(parameters):
    """lna_tin sizes from a point of the search space, Le under Lb as lna_stage1 draws it."""
    turns, lb_w, le_w = parameters["lb_turns"], parameters["lb_w_um"], parameters["le_w_um"]
    return {
        "step": "aalna sweep lna input-match",
        "lb_turns": turns,
        "lb_d_um": least_d_um(lb_w, LB_SPACING_UM, turns) + parameters["lb_d_extra_um"],
        "lb_w_um": lb_w,
        "lb_s_um": LB_SPACING_UM,
        "le_d_um": least_d_um(le_w, coils.LEAD_GAP_UM, 1) + parameters["le_d_extra_um"],
        "le_w_um": le_w,
        **UNIT_TIN,
        "le_gap_um": parameters["le_gap_um"],
    }


def lumped_point(tin, emitters, ic_ma, spec, sizes):
    """The lumped stage 1's point, with the leads and K of the unit drawn round the core; sizes gives the match
    table that the unit draws too."""
    sizes = {**sizes, "lna_tin": tin}
    k, lb, le, figures = views.tin_coupling(sizes, "candidate")
    return {
        "emitters": emitters, "ic_ma": ic_ma, "vdd_v": spec["supply"]["vdd_v"],
        "cascode_base_v": spec["sizing"]["cascode_base_v"],
        "lb_turns": tin["lb_turns"], "lb_d_um": tin["lb_d_um"], "lb_w_um": tin["lb_w_um"], "lb_s_um": tin["lb_s_um"],
        "le_d_um": tin["le_d_um"], "le_w_um": tin["le_w_um"],
        "lb_lead_h": figures["lead_b"], "le_lead_h": figures["lead_e"], "k": k,
        "lb_h": lb, "le_h": le, "k_geometric": figures["geometric"],
    }


def suggest_unit(trial, emitters):
    """A point of the drawn unit's space: Lb and Le sizes and the gap between them, Le under Lb."""
    return {
        "emitters": emitters,
        "lb_turns": trial.suggest_int("lb_turns", 1, checked.MAX_TURNS),
        "lb_w_um": trial.suggest_float("lb_w_um", 3.0, 10.0, step=0.5),
        "lb_d_extra_um": trial.suggest_float("lb_d_extra_um", 0.0, 150.0, step=0.5),
        "le_w_um": trial.suggest_float("le_w_um", 3.0, 10.0, step=0.5),
        "le_d_extra_um": trial.suggest_float("le_d_extra_um", 0.0, 60.0, step=0.5),
        "le_gap_um": trial.suggest_float("le_gap_um", checked.BESIDE_GAP_UM, 30.0, step=0.5),
        "placement": UNIT_TIN["placement"],
        "le_emit_lead": UNIT_TIN["le_emit_lead"],
    }


# the first trial of the pass on drawn feeds: the transformer that the separate cells lna_tin and lna_q1core held
# before stage 1 was drawn as one unit. It stays fixed, because a first trial taken from the committed sizes would
# move with every run that commits its choice, and the same command would then choose another trial.
UNIT_START = {"lb_turns": 1, "lb_d_um": 191.0, "lb_w_um": 5.0, "le_d_um": 22.0, "le_w_um": 3.0, "le_gap_um": 3.0}


def unit_seed(tin):
    """A transformer as a point of the unit search, for its first trial."""
    return {"lb_turns": int(tin["lb_turns"]), "lb_w_um": tin["lb_w_um"],
            "lb_d_extra_um": tin["lb_d_um"] - least_d_um(tin["lb_w_um"], LB_SPACING_UM, tin["lb_turns"]),
            "le_w_um": tin["le_w_um"], "le_d_extra_um": tin["le_d_um"] - least_d_um(tin["le_w_um"], coils.LEAD_GAP_UM, 1),
            "le_gap_um": tin["le_gap_um"]}


def suggest(trial, emitters=None):
    """A point of the lumped search: Q1's emitter count and the unit's transformer."""
    return suggest_unit(trial, emitters or trial.suggest_categorical("emitters", EMITTER_COUNTS))


def seed_parameters(n_over_k, k_guess=0.45, le_turn_d_extra_um=0.0):
    """A first trial from the flow's n/k: Le a small single turn under Lb at the least gap, Lb of n^2 its
    inductance."""
    le_w = 5.0
    le_d = least_d_um(le_w, coils.LEAD_GAP_UM, 1) + le_turn_d_extra_um
    target = (n_over_k * k_guess) ** 2 * passives.wheeler_inductance_h(le_d, le_w, coils.LEAD_GAP_UM, 1)
    least = least_d_um(5.0, LB_SPACING_UM, 2)
    extra = min((step * 0.5 for step in range(301)),
                key=lambda extra: abs(passives.wheeler_inductance_h(least + extra, 5.0, LB_SPACING_UM, 2) - target))
    return {"emitters": 14, "lb_turns": 2, "lb_w_um": 5.0, "lb_d_extra_um": extra, "le_w_um": le_w,
            "le_d_extra_um": le_turn_d_extra_um, "le_gap_um": checked.BESIDE_GAP_UM}


class LeastTrial:
    """Stands in for an optuna trial and takes the least value of every range: a candidate that is drawn only
    for the inputs that every candidate reads."""

    def suggest_int(self, name, low, high):
        return low

    def suggest_float(self, name, low, high, step=None):
        return low

    def suggest_categorical(self, name, choices):
        return choices[0]


def check_inputs(spec, sizes, source="design/lna.sizes.toml", core_netlist=None):
    """Refuse what would fail every trial alike: the kit, the sizes that each candidate reads, a candidate unit
    drawn round the core's GDS and, on drawn feeds, the extracted core against its schematic."""
    kit.check_ngspice()
    checked.number(checked.table(sizes, "transformer_nk", source), "transformer_nk", "n_over_k", source)
    core = checked.core(sizes, source)
    match = checked.match(sizes, source)
    if core_netlist:
        stage1.check_extracted(core_netlist, stage1.CORE_SCHEMATIC, stage1.CORE, "extracted lna_q1core")
    unit = candidate(suggest_unit(LeastTrial(), core["q1_nx"] * core["q1_instances"]))
    if core_netlist:
        views.bench_context({**sizes, "lna_tin": unit}, spec, source)
        schematic_text(unit, match)
    else:
        views.tin_coupling({**sizes, "lna_tin": unit}, source)


def run_search(spec, sizes, out_dir, trials, workers=1, short=False, core_netlist=None,
               source="design/lna.sizes.toml"):
    """The TPE search over drawable input transformers; returns its rows and the best row.

    With core_netlist, every trial draws its lna_stage1 (Le under Lb) round the drawn core and runs the stage-1
    benches on the unit's composed extraction with that extracted lna_q1core, whose emitter count then stays as
    the sizes give it; its first trial is UNIT_START, and its aims hold margin on both rows.
    """
    import optuna

    out_dir = Path(out_dir)
    name = ("input_match_short" if short else "input_match") + ("_extracted" if core_netlist else "")
    check_inputs(spec, sizes, source, core_netlist)
    out_dir.mkdir(parents=True, exist_ok=True)
    database = out_dir / f"{name}.db"
    database.unlink(missing_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=name, storage=f"sqlite:///{database}", direction="minimize",
                                sampler=optuna.samplers.TPESampler(seed=SEED))
    n_over_k = sizes["transformer_nk"]["n_over_k"]
    study.enqueue_trial(unit_seed(UNIT_START) if core_netlist else seed_parameters(n_over_k))
    ic_ma = sizes["lna_q1core"]["ic_ma"]
    core = sizes["lna_q1core"]
    fixed_emitters = core["q1_nx"] * core["q1_instances"] if core_netlist else None
    band = spec["band"]
    rows, failed, stopped = [], [], []

    def own_failure():
        # a failed trial whose inputs no longer pass would be followed by every later trial, so the search
        # stops on the inputs' refusal instead of counting the trial
        try:
            check_inputs(spec, sizes, source, core_netlist)
        except AalnaError as error:
            stopped.append(error)
            study.stop()
            return False
        return True

    def objective(trial):
        parameters = suggest_unit(trial, fixed_emitters) if core_netlist else suggest(trial, fixed_emitters)
        try:
            tin = candidate(parameters)
            checked.tin({"lna_tin": tin}, "candidate")
            point = lumped_point(tin, parameters["emitters"], ic_ma, spec, sizes)
        except (AalnaError, ValueError) as error:
            if own_failure():
                trial.set_user_attr("refused", str(error))
            raise optuna.TrialPruned()
        try:
            folder = out_dir / "runs" / name / f"trial_{trial.number:03d}"
            if core_netlist:
                figures = evaluate_extracted(tin, sizes, spec, core_netlist, folder, workers)
            else:
                figures = evaluate(point, band, folder, workers)
        except AalnaError as error:
            if not own_failure():
                raise optuna.TrialPruned()
            # a point that ngspice cannot bias is dropped from the search and counted, never scored
            failed.append(trial.number)
            trial.set_user_attr("failed", str(error))
            print(f"input-match: trial {trial.number + 1}/{trials} dropped: {error}", file=sys.stderr, flush=True)
            raise optuna.TrialPruned()
        value = cost(figures, UNIT_S11_AIM_DB, UNIT_NF_AIM_DB) if core_netlist else cost(figures)
        row = {"trial": trial.number, "cost": value, **{key: tin[key] for key in
               ("lb_turns", "lb_w_um", "lb_d_um", "le_w_um", "le_d_um", "placement")},
               "emitters": parameters["emitters"], "le_swap": tin["le_emit_lead"] == "right",
               "lb_ph": point["lb_h"] * 1e12, "le_ph": point["le_h"] * 1e12, "lead_b_ph": point["lb_lead_h"] * 1e12,
               "lead_e_ph": point["le_lead_h"] * 1e12, "k_model": point["k"], "k_geometric": point["k_geometric"],
               "s11_max_db": max(values["s11_max_db"] for values in figures.values()),
               "nf_max_db": max(values["nf_max_db"] for values in figures.values()),
               "s21_min_db": min(values["s21_min_db"] for values in figures.values()),
               "worst_s11_corner": worst_corner(figures, "s11_max_db"),
               "worst_nf_corner": worst_corner(figures, "nf_max_db"), "tin": tin, "figures": figures}
        rows.append(row)
        print(f"input-match: trial {trial.number + 1}/{trials}, cost {value:.3f}, S11 {row['s11_max_db']:.2f} dB, "
              f"NF {row['nf_max_db']:.2f} dB", file=sys.stderr, flush=True)
        return value

    study.optimize(objective, n_trials=trials, n_jobs=1)
    if stopped:
        raise stopped[0]
    if not rows:
        raise AalnaError(f"none of the {trials} trials of the input-match search could be drawn")
    if failed:
        print(f"input-match: {len(failed)} of {trials} trials dropped because ngspice failed on them: "
              f"{', '.join(map(str, failed))}", file=sys.stderr, flush=True)
    best = min(rows, key=lambda row: (row["cost"], row["trial"]))
    best["failed"] = len(failed)
    command = f"aalna sweep lna input-match{' --short' if short else ''}" + \
        (f" --extracted-core {core_netlist}" if core_netlist else "")
    hbt.write_csv(rows, out_dir / f"{name}.csv", f"{command} (TPE, seed {SEED}, {trials} trials)", TRIAL_COLUMNS)
    return rows, best, n_over_k


# the pass on drawn feeds: the stage-1 benches on the composed extraction of each candidate lna_stage1, drawn round
# the committed core, with signoff's RC extraction of that core
def schematic_text(tin, match):
    """The unit's schematic as the own extraction reads it: its coils, CIN and RIN, and the core's instance."""
    return "\n".join([
        f".subckt {stage1.CELL} in out1 vcas vbias gnd",
        f"XCIN in rfin cap_cmim w={match['cin_um']}e-6 l={match['cin_um']}e-6 m=1",
        f"XRIN in gnd gnd rppd w={match['pad_w_um']}e-6 l={match['pad_l_um']}e-6 m=1 b=0",
        f"XLB rfin base gnd inductor w={tin['lb_w_um']}e-6 s={tin['lb_s_um']}e-6 d={tin['lb_d_um']}e-6 "
        f"nr_r={tin['lb_turns']} m=1",
        f"XLE emit gnd gnd inductor w={tin['le_w_um']}e-6 s=2.1e-6 d={tin['le_d_um']}e-6 nr_r=1 m=1",
        f"xcore1 base emit out1 vcas vbias gnd {stage1.CORE}",
        ".ends",
        "",
    ])


def extracted_unit(sizes, core_netlist, folder):
    """The composed extraction of the candidate unit: drawn, extracted without its core, and joined to the core."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, _, _ = stage1.draw(sizes, "candidate")
    layout.write(str(folder / f"{stage1.CELL}.gds"))
    schematic = folder / f"{stage1.CELL}.schematic.spice"
    schematic.write_text(schematic_text(checked.tin(sizes, "candidate"), checked.match(sizes, "candidate")))
    own = folder / f"{stage1.CELL}.own.spice"
    extract.write(own, stage1.CELL, folder / f"{stage1.CELL}.gds", schematic, drop=(stage1.CORE,),
                  absent=stage1.CORE_ONLY_PORTS)
    return stage1.compose(own, core_netlist, folder / f"{stage1.CELL}.spice")


def extracted_corner_figures(context, netlists, corner, band, folder):
    folder = Path(folder)
    figures = post.sp_figures(decks.bench_corner("stage1_sp.sp.j2", "stage1_sp.raw", context, netlists, corner,
                                           folder / "sp"), band)
    figures.update(post.noise_figures(decks.bench_corner("stage1_noise.sp.j2", "stage1_noise.raw", context, netlists,
                                                   corner, folder / "noise"), band))
    return figures


def evaluate_extracted(tin, sizes, spec, core_netlist, folder, workers=1, corners=tuple(CORNERS)):
    candidate_sizes = {**sizes, "lna_tin": tin}
    context = views.bench_context(candidate_sizes, spec, "candidate")
    netlists = [extracted_unit(candidate_sizes, kit.input_file(core_netlist, "extracted lna_q1core"),
                               Path(folder) / "unit")]
    jobs = [(extracted_corner_figures, (context, netlists, corner, spec["band"], Path(folder) / corner))
            for corner in corners]
    return dict(zip(corners, hbt.run_points(jobs, workers, "stage 1", quiet=True)))
