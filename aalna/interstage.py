import math
import sys
from pathlib import Path

import numpy as np

from aalna import AalnaError
from aalna import decks
from aalna import hbt
from aalna import kit
from aalna import passives
from aalna import post
from aalna import rf
from aalna import spice

sys.path.insert(0, str(kit.ROOT / "layout"))
import coils  # noqa: E402

# the reference design's interstage (17-21 GHz Low-Noise Amplifier with Embedded Interference Rejection, tables
# 4.1 and 4.2), in its own process, printed beside ours and never used as a pass mark
REFERENCE = {
    "leq_ph": 240.0, "l12p_minus_m_ph": 225.0, "r1_ohm": 5.0, "m_ph": 360.0, "l2_minus_m_ph": 1100.0,
    "l1_ph": 907.0, "l2_ph": 1700.0, "l3_ph": 692.0, "c3_ff": 55.0, "k12": 0.49, "k13": 0.36,
    "l1_first_ph": 670.0, "l2_first_ph": 1460.0, "k12_first": 0.34, "notch_ghz": 25.0,
    "zout1_ohm": complex(5.0, -100.0), "zs2_ohm": complex(4.0, 4.0),
}

# cap_cmim of the kit: area and perimeter capacitance at the typical corner
CMIM_AREA_F_UM2 = 1.5e-15
CMIM_FRINGE_F_UM = 40e-18
CMIM_MIN_UM = 5.0
GRID_UM = 0.005
Q_COIL = passives.Q_AT_20GHZ


def cmim_f(w_um, l_um):
    return CMIM_AREA_F_UM2 * w_um * l_um + CMIM_FRINGE_F_UM * 2 * (w_um + l_um)


def cmim_square_um(c_f):
    """Side of the square cap_cmim of a capacitance, on the layout grid."""
    if not c_f > 0:
        raise AalnaError(f"a cap_cmim of {c_f!r} F cannot be drawn")
    a, b = CMIM_AREA_F_UM2, 4 * CMIM_FRINGE_F_UM
    side = (-b + math.sqrt(b * b + 4 * a * c_f)) / (2 * a)
    side = round(side / GRID_UM) * GRID_UM
    if side < CMIM_MIN_UM:
        raise AalnaError(f"a cap_cmim of {c_f * 1e15:.1f} fF is {side:.2f} um square, under the {CMIM_MIN_UM} um "
                         "that is drawn")
    return round(side, 3)


# equivalent circuit of the three-coil transformer (reference design, equations 2.7 to 2.11, 4.6 and 4.7)
def equivalent_circuit(l1_h, l2_h, k12, k13, notch_hz, f_hz):
    l14 = k13 ** 2 * l1_h
    l12p = (1 - k13 ** 2) * l1_h
    k12pp = k12 / (1 - k13 ** 2)
    ratio = (f_hz / notch_hz) ** 2
    if ratio >= 1:
        raise AalnaError(f"the notch at {notch_hz / 1e9:.2f} GHz must lie above {f_hz / 1e9:.2f} GHz, where the "
                         "tank is taken as an inductance")
    mutual = k12pp * math.sqrt(l12p * l2_h)
    return {"l14": l14, "l12p": l12p, "k12pp": k12pp, "leq": l14 / (1 - ratio), "m": mutual,
            "l12p_minus_m": l12p - mutual, "l2_minus_m": l2_h - mutual}


def source_impedance(zout1, l1_h, l2_h, k12, k13, notch_hz, f_hz, q=Q_COIL):
    """Impedance that stage 2 sees at its base: L2 - M in series, M in shunt, then the primary's branch."""
    omega = 2 * math.pi * f_hz
    parts = equivalent_circuit(l1_h, l2_h, k12, k13, notch_hz, f_hz)
    primary = zout1 + 1j * omega * (parts["leq"] + parts["l12p_minus_m"]) + omega * l1_h / q
    shunt = 1j * omega * parts["m"]
    return 1j * omega * parts["l2_minus_m"] + omega * l2_h / q + shunt * primary / (shunt + primary)


def solve_coils(zout1, zs2, k12, k13, notch_hz, f_hz, q=Q_COIL):
    """L1 and L2 that give stage 2 the source impedance zs2, the root of least L1."""
    from scipy.optimize import fsolve

    def error(x):
        z = source_impedance(zout1, math.exp(x[0]), math.exp(x[1]), k12, k13, notch_hz, f_hz, q) - zs2
        return [z.real / 50.0, z.imag / 50.0]

    roots = []
    for l1_guess in (100e-12, 200e-12, 400e-12, 800e-12):
        for l2_guess in (200e-12, 500e-12, 1e-9, 2e-9):
            x, _, found, _ = fsolve(error, [math.log(l1_guess), math.log(l2_guess)], full_output=True)
            if found == 1 and max(abs(v) for v in error(x)) < 1e-6 and math.exp(x[0]) < 20e-9:
                roots.append((math.exp(x[0]), math.exp(x[1])))
    if not roots:
        raise AalnaError(f"no L1 and L2 give stage 2 a source of {zs2:.1f} ohm from {zout1:.1f} ohm at k12 {k12}, "
                         f"k13 {k13}")
    return min(roots)


# notch of the tertiary loop
def notch_hz(l3_h, c3_f, m12_h, m13_h, m23_h):
    """Zero of the transfer from the primary current to the secondary voltage, with every coupling counted."""
    effective = l3_h - m13_h * m23_h / m12_h
    if effective <= 0:
        raise AalnaError("the couplings leave L3 no inductance, so the loop has no notch")
    return 1 / (2 * math.pi * math.sqrt(effective * c3_f))


def c3_for_notch_f(frequency_hz, l3_h, m12_h, m13_h, m23_h):
    effective = l3_h - m13_h * m23_h / m12_h
    if effective <= 0:
        raise AalnaError("the couplings leave L3 no inductance, so the loop has no notch")
    return 1 / ((2 * math.pi * frequency_hz) ** 2 * effective)


def single_coupling_notch_hz(l3_h, c3_f):
    return 1 / (2 * math.pi * math.sqrt(l3_h * c3_f))


def notch_factor(k12, k13, k23):
    """How far the third coupling raises the notch over 1/sqrt(L3 C3)."""
    return 1 / math.sqrt(1 - k13 * k23 / k12)


def passive_notch_deck(l1_h, l2_h, l3_h, c3_f, k12, k13, k23, sweep, q=None):
    """A current into L1 from a source of 850 ohm and 127 fF (stage 1 as built), L2 open, L3 closed by C3.

    The zero of v(sec) is the notch. Without k23 the current that the source drives into L1 falls to zero at
    1/sqrt(L3 C3); with it the zero moves to where the mutuals of L1 and L3 on L2 cancel.
    """
    def series(name, l_h):
        return f"{l_h * 2 * math.pi * 20e9 / q!r}" if q else "1e-6"

    return "\n".join([
        "three-coil notch, written by aalna/interstage.py",
        "iin 0 pri dc 0 ac 1",
        "rsrc pri 0 850",
        "csrc pri 0 127f",
        f"l1 pri p1 {l1_h!r}", f"r1 p1 0 {series('1', l1_h)}",
        f"l2 sec s2 {l2_h!r}", f"r2 s2 0 {series('2', l2_h)}",
        f"l3 ter t3 {l3_h!r}", f"r3 t3 0 {series('3', l3_h)}",
        f"c3 ter 0 {c3_f!r}",
        f"k12 l1 l2 {k12!r}", f"k13 l1 l3 {k13!r}", f"k23 l2 l3 {k23!r}",
        ".control",
        f"ac lin {sweep[2]} {sweep[0]!r} {sweep[1]!r}",
        "let gain = mag(v(sec))",
        "meas ac notch_hz min_at gain",
        "print notch_hz",
        ".endc",
        ".end",
        "",
    ])


def simulated_notch_hz(l1_h, l2_h, l3_h, c3_f, k12, k13, k23, folder, sweep=(10e9, 60e9, 5001), q=None):
    run = spice.run_deck(passive_notch_deck(l1_h, l2_h, l3_h, c3_f, k12, k13, k23, sweep, q), folder, "notch",
                         expect=["notch_hz"])
    return run["notch_hz"]


# geometry of lna_itx, as layout/lna_itx.py draws it
L2_SPACING_UM = 2.1
COILS = ("l1", "l2", "l3", "lt")
PAIRS = [(a, b) for i, a in enumerate(COILS) for b in COILS[i + 1:]]
# a provisional cap side, for the drawing that gives the leads before C3 and CT are known
FIRST_CAP_UM = 10.0


def coil_figures(itx):
    """Wheeler L, extracted leads, filament mutuals, model K and the capacitance between coils of the four coils
    of a candidate lna_itx."""
    from aalna import extract
    from aalna import sizes as checked
    from aalna import views
    import lna_itx

    sizes = {"lna_itx": itx}
    size = checked.itx(sizes, "candidate")
    k, figures = views.itx_coupling(sizes, "candidate")
    layout, cell = lna_itx.draw(size)
    coils_by_nets = {frozenset(nets): name[1:].lower() for name, nets in views.ITX_COILS.items()}
    winding = [(coils_by_nets[a], coils_by_nets[b], value, ends)
               for (a, b), (value, ends) in extract.winding_capacitances(layout, cell, "candidate lna_itx").items()]
    parasitics = extract.lead_parasitics(layout, cell, "candidate lna_itx")
    leads = {coils_by_nets[nets]: figures for nets, figures in parasitics.items()}
    widths = {"l1": size["l1_w_um"], "l2": size["l2_w_um"], "l3": size["l3_w_um"], "lt": size["lt_w_um"]}
    key = {name: f"X{name.upper()}" for name in COILS}
    return {
        "l": {name: figures["wheeler"][key[name]] for name in COILS},
        "lead": {name: figures["leads"][key[name]] for name in COILS},
        "m": {(a, b): figures["mutual"][(key[a], key[b])] for a, b in PAIRS},
        "k": {(a, b): k[(key[a], key[b])] for a, b in PAIRS},
        "winding": winding,
        "rlead": {name: leads[name]["r"] for name in COILS},
        "clead": {name: tuple(leads[name]["c"][net] for net in views.ITX_COILS[key[name]]) for name in COILS},
        "d": {"l1": size["l1_d_um"], "l2": size["l2_d_um"], "l3": size["l3_d_um"], "lt": size["lt_d_um"]},
        "w": widths,
        "turns": {"l1": 1, "l2": size["l2_turns"], "l3": 1, "lt": 1},
        "s": {"l1": size["l1_lead_gap_um"], "l2": size["l2_s_um"], "l3": coils.LEAD_GAP_UM, "lt": coils.LEAD_GAP_UM},
    }


def loop_mutuals(figures):
    """L3 with its lead, and the mutuals of L1, L2 and L3, as the notch formula takes them."""
    total = {name: figures["l"][name] + figures["lead"][name] for name in COILS}
    m = {pair: figures["k"][pair] * math.sqrt(total[pair[0]] * total[pair[1]]) for pair in PAIRS}
    return total["l3"], m[("l1", "l2")], m[("l1", "l3")], m[("l2", "l3")]


def itx_schematic_text(itx):
    """lna_itx as xschem netlists it, for the extraction of a candidate cell."""
    from aalna import sizes as checked

    size = checked.itx({"lna_itx": itx}, "candidate")
    return "\n".join([
        ".subckt lna_itx out1 vdd base2 emit2 gnd",
        f"XL1 out1 vdd gnd inductor w={size['l1_w_um']}e-6 s={size['l1_lead_gap_um']}e-6 d={size['l1_d_um']}e-6 "
        "nr_r=1 m=1",
        f"XL2 base2 cold gnd inductor w={size['l2_w_um']}e-6 s={size['l2_s_um']}e-6 d={size['l2_d_um']}e-6 "
        f"nr_r={size['l2_turns']} m=1",
        f"XCDEC cold gnd cap_cmim w={size['cdec_w_um']}e-6 l={size['cdec_l_um']}e-6 m=1",
        f"XL3 n3 gnd gnd inductor w={size['l3_w_um']}e-6 s={coils.LEAD_GAP_UM}e-6 d={size['l3_d_um']}e-6 nr_r=1 m=1",
        f"XC3 n3 gnd cap_cmim w={size['c3_w_um']}e-6 l={size['c3_l_um']}e-6 m=1",
        f"XLT emit2 gnd gnd inductor w={size['lt_w_um']}e-6 s={coils.LEAD_GAP_UM}e-6 d={size['lt_d_um']}e-6 nr_r=1 m=1",
        f"XCT emit2 gnd cap_cmim w={size['ct_w_um']}e-6 l={size['ct_l_um']}e-6 m=1",
        ".ends",
        "",
    ])


def extracted_itx(itx, folder):
    """The own extraction of a candidate lna_itx, drawn by its layout script."""
    from aalna import extract
    from aalna import sizes as checked
    import lna_itx

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout, _ = lna_itx.draw(checked.itx({"lna_itx": itx}, "candidate"))
    layout.write(str(folder / "lna_itx.gds"))
    (folder / "lna_itx.schematic.spice").write_text(itx_schematic_text(itx))
    extract.write(folder / "lna_itx.spice", "lna_itx", folder / "lna_itx.gds", folder / "lna_itx.schematic.spice")
    return folder / "lna_itx.spice"


def k_lines(figures, prefix="xitx", tank=True):
    return [f"k_{a}_{b} l.{prefix}.x{a}.l1 l.{prefix}.x{b}.l1 {figures['k'][(a, b)]:.4f}" for a, b in PAIRS
            if tank or "lt" not in (a, b)]


def lumped_itx_text(itx, figures, tank=True):
    """lna_itx as the sizer simulates it before layout, as its schematic and the benches' lines of capacitance
    between coils would: the coil model with the leads of the candidate as drawn, and the kit cap_cmim."""
    lines = [".subckt lna_itx out1 vdd base2 emit2 gnd"]
    pins = {"l1": ("out1", "vdd"), "l2": ("base2", "cold"), "l3": ("n3", "gnd"), "lt": ("emit2", "gnd")}
    for name in COILS:
        if name == "lt" and not tank:
            continue
        a, b = pins[name]
        lines.append(f"x{name} {a} {b} gnd inductor w={figures['w'][name]}e-6 s={figures['s'][name]}e-6 "
                     f"d={figures['d'][name]:.4f}e-6 nr_r={figures['turns'][name]} lead={figures['lead'][name]!r} "
                     f"rlead={figures['rlead'][name]!r} clead_p={figures['clead'][name][0]!r} "
                     f"clead_m={figures['clead'][name][1]!r}")
    for first, second, value, ends in figures["winding"]:
        if not tank and "lt" in (first, second):
            continue
        lines += [f"cwind_{first}_{second}_{end} {net_a} {net_b} {value / 2!r}" for end, (net_a, net_b) in enumerate(ends)]
    lines += [f"xc3 n3 gnd cap_cmim w={itx['c3_w_um']}e-6 l={itx['c3_l_um']}e-6",
              f"xcdec cold gnd cap_cmim w={itx['cdec_w_um']}e-6 l={itx['cdec_l_um']}e-6"]
    if tank:
        lines.append(f"xct emit2 gnd cap_cmim w={itx['ct_w_um']}e-6 l={itx['ct_l_um']}e-6")
    else:
        # one notch only: the stage-2 emitter is grounded through a via stack
        lines.append("rtie emit2 gnd 0.05")
    lines += [".ends lna_itx", ""]
    return "\n".join(lines)


# two-stage lumped evaluation
CORNERS = ("tt", "typ_cold", "typ_hot", "fast_cold", "fast_hot", "slow_cold", "slow_hot", "cap_fast", "cap_slow")
# stage 1 is the unit lna_stage1, whose composed extraction holds its core
STAGE1_NETLISTS = ("build/signoff/lna/netlists/lna_stage1.spice",)


def core_text(name, core):
    """A cascode core as its schematic netlists it, for a search that runs before the cell is drawn."""
    lines = [f".subckt {name} in emit out vcas vbias gnd"]
    lines += [f"xq1_{i} mid in emit gnd npn13G2 Nx={core['q1_nx']}" for i in range(core["q1_instances"])]
    lines += [f"xq2_{i} out vcas mid gnd npn13G2 Nx={core['q2_nx']}" for i in range(core["q2_instances"])]
    lines += [f"xrb in vbias gnd rppd w={core['rb_w_um']}e-6 l={core['rb_l_um']}e-6 b=0 m=1",
              f"xccas vcas gnd cap_cmim w={core['ccas_w_um']}e-6 l={core['ccas_l_um']}e-6 m=1",
              f".ends {name}", ""]
    return "\n".join(lines)


def bench_context(sizes, spec):
    """What the two-stage templates take, as aalna views renders them, less the interstage's K lines."""
    from aalna import views

    return {**views.bench_context(sizes, spec), **views.twostage_context(sizes), "spec": spec}


def render(template, context):
    from aalna import views

    return views.templates().get_template(template).render(**context)


def run_twostage(context, netlists, corner, folder):
    raw = decks.bench_corner("twostage_sp.sp.j2", "twostage_sp.raw", context, netlists, corner, folder)
    return post.twostage_figures(raw, context["spec"])


def evaluate(context, netlists, folder, workers=1, corners=CORNERS):
    jobs = [(run_twostage, (context, netlists, corner, Path(folder) / corner)) for corner in corners]
    return dict(zip(corners, hbt.run_points(jobs, workers, "two stages", quiet=True)))


# search over drawable interstages
SEED = 20261222
TRIALS = 300
SHORT_TRIALS = 4
GAP_LEAST_UM = 7.0
TANK_GAP_UM = 20.0
LEAD_SIDES = ("left", "right")
# the side of L3's capacitor lead that faces the supply lead of L1, for each side of L1's out1 lead
FACING = {"left": "right", "right": "left"}
MARGIN_DB = 3.0
CDEC_UM = 35.0


def least_single_d_um(w_um):
    """Least d of one turn with its leads that both the coil model and the drawing take, on a 0.5 um grid."""
    need = max(passives.minimum_diameter_um(w_um, coils.LEAD_GAP_UM, 1),
               coils.least_diameter_um(w_um, coils.LEAD_GAP_UM, 1))
    return math.ceil(need * 2 - 1e-9) / 2


def candidate(parameters, tank=True):
    """lna_itx sizes from a point of the search, C3 and CT from the notch and tank frequencies with every lead
    of the drawn cell counted."""
    itx = {
        "step": "aalna sweep lna interstage",
        "l1_d_um": parameters["l1_d_um"], "l1_w_um": parameters["l1_w_um"],
        "l1_out_lead": parameters.get("l1_out_lead", "left"), "l2_turns": parameters["l2_turns"],
        "l2_w_um": parameters["l2_w_um"], "l2_s_um": L2_SPACING_UM,
        "l2_base_lead": parameters.get("l2_base_lead", "left"), "l3_w_um": parameters["l3_w_um"],
        "l3_cap_lead": parameters.get("l3_cap_lead", FACING[parameters.get("l1_out_lead", "left")]),
        "gap_um": parameters["gap_um"], "c3_w_um": FIRST_CAP_UM, "c3_l_um": FIRST_CAP_UM, "cdec_w_um": CDEC_UM,
        "cdec_l_um": CDEC_UM, "lt_d_um": parameters.get("lt_d_um", 30.0), "lt_w_um": parameters.get("lt_w_um", 5.0),
        "lt_emit_lead": "left", "ct_w_um": FIRST_CAP_UM, "ct_l_um": FIRST_CAP_UM,
        "tank_gap_um": parameters.get("tank_gap_um", TANK_GAP_UM),
    }
    figures = coil_figures(itx)
    l3, m12, m13, m23 = loop_mutuals(figures)
    side = cmim_square_um(c3_for_notch_f(parameters["notch_ghz"] * 1e9, l3, m12, m13, m23))
    itx["c3_w_um"] = itx["c3_l_um"] = side
    if tank:
        lt = figures["l"]["lt"] + figures["lead"]["lt"]
        side = cmim_square_um(1 / ((2 * math.pi * parameters["tank_ghz"] * 1e9) ** 2 * lt))
        itx["ct_w_um"] = itx["ct_l_um"] = side
    # the caps' own sizes move the drawing, so the final cell is checked and drawn once more
    return itx, coil_figures(itx)


# half widths of the box that a refining search draws round the committed interstage
REFINE = {"l1_d_um": 12.0, "l1_w_um": 1.5, "l3_w_um": 1.5, "l2_w_um": 1.5, "gap_um": 3.0, "notch_ghz": 8.0,
          "lt_w_um": 1.5, "lt_d_extra_um": 10.0, "tank_ghz": 2.0}
RANGES = {"l1_d_um": (70.0, 160.0, 0.5), "l1_w_um": (3.0, 8.0, 0.5), "l3_w_um": (3.0, 8.0, 0.5),
          "l2_w_um": (3.0, 8.0, 0.5), "gap_um": (GAP_LEAST_UM, 15.0, 0.5), "notch_ghz": (26.0, 42.0, 0.05),
          "lt_w_um": (2.5, 10.0, 0.5), "lt_d_extra_um": (0.0, 60.0, 0.5), "tank_ghz": (26.0, 34.0, 0.05)}


def suggest(trial, tank=True, around=None):
    """A point of the search space, or with around, of a box round that point with its discrete parts kept."""
    def number(name):
        low, high, step = RANGES[name]
        if around is not None:
            low = max(low, round(round((around[name] - REFINE[name]) / step) * step, 6))
            high = min(high, round(round((around[name] + REFINE[name]) / step) * step, 6))
        return trial.suggest_float(name, low, high, step=step)

    parameters = {name: number(name) for name in ("l1_d_um", "l1_w_um", "l3_w_um", "l2_w_um", "gap_um",
                                                    "notch_ghz")}
    if around is None:
        parameters["l2_turns"] = trial.suggest_int("l2_turns", 1, 3)
        # the winding capacitance joins the leads that face each other, so the sides decide whether a hot end
        # of one coil faces a hot end of another; C3's end of L3 always faces the supply end of L1
        parameters["l1_out_lead"] = trial.suggest_categorical("l1_out_lead", LEAD_SIDES)
        parameters["l2_base_lead"] = trial.suggest_categorical("l2_base_lead", LEAD_SIDES)
    else:
        parameters.update({name: around[name] for name in ("l2_turns", "l1_out_lead", "l2_base_lead")})
    if tank:
        # LT starts at the least coil that holds its leads, because its lead and the in-band gain it costs
        # both grow with it
        lt_w = number("lt_w_um")
        parameters.update({"lt_w_um": lt_w, "lt_d_um": least_single_d_um(lt_w) + number("lt_d_extra_um"),
                           "tank_ghz": number("tank_ghz")})
    return parameters


def cost(figures):
    """Least margin of in-band S21 and of rejection over their rows, at the worst corner, as a loss."""
    worst = min(min(values["s21_min_db"] - 20.0, values["rejection_db"] - 20.0) for values in figures.values())
    return -min(worst, MARGIN_DB)


def summary(figures):
    return {
        "s21_min_db": min(values["s21_min_db"] for values in figures.values()),
        "rejection_db": min(values["rejection_db"] for values in figures.values()),
        "worst_s21_corner": min(figures, key=lambda corner: (figures[corner]["s21_min_db"], corner)),
        "worst_rejection_corner": min(figures, key=lambda corner: (figures[corner]["rejection_db"], corner)),
        "notch_ghz_low": min(values["notch_ghz"] for values in figures.values()),
        "notch_ghz_high": max(values["notch_ghz"] for values in figures.values()),
    }


TRIAL_COLUMNS = ["trial", "cost", "l1_d_um", "l1_w_um", "l2_turns", "l2_w_um", "l3_w_um", "gap_um", "l1_out_lead",
                 "l2_base_lead", "l3_cap_lead", "notch_ghz", "c3_um", "lt_d_um", "lt_w_um", "tank_ghz", "ct_um",
                 "l1_ph", "l2_ph", "l3_ph", "lt_ph", "k12", "k13", "k23", "kick_max", "s21_min_db", "rejection_db",
                 "worst_s21_corner", "worst_rejection_corner", "notch_ghz_low", "notch_ghz_high"]


def chosen_table(sizes, source="sizes"):
    """Name of the search table that chose the committed lna_itx, as its step gives it."""
    step = sizes["lna_itx"].get("step", "")
    for name in ("interstage_refined", "interstage_extracted", "interstage"):
        if f"[{name}]" in step and name in sizes:
            return name
    raise AalnaError(f"{source}: [lna_itx] step = {step!r} names no interstage search table of the file")


def seed_parameters(sizes):
    """The search point of the committed interstage."""
    itx, chosen = sizes["lna_itx"], sizes[chosen_table(sizes)]
    return {"l1_d_um": itx["l1_d_um"], "l1_w_um": itx["l1_w_um"], "l3_w_um": itx["l3_w_um"],
            "l2_turns": itx["l2_turns"], "l2_w_um": itx["l2_w_um"], "gap_um": itx["gap_um"],
            "notch_ghz": chosen["notch_ghz"], "lt_d_um": itx["lt_d_um"], "lt_w_um": itx["lt_w_um"],
            "lt_d_extra_um": itx["lt_d_um"] - least_single_d_um(itx["lt_w_um"]), "tank_ghz": chosen["tank_ghz"],
            "l1_out_lead": itx["l1_out_lead"], "l2_base_lead": itx["l2_base_lead"]}


def refine_centre(sizes, source="sizes"):
    """Centre of the --refine box: the point that the recorded refinement searched round, where [interstage_refined]
    holds it, else the committed interstage. The recorded point keeps a rerun on its own committed choice the
    same run; the discrete parts are the committed interstage's, which a refinement never changes."""
    centre = seed_parameters(sizes)
    recorded = sizes.get("interstage_refined", {})
    keys = [f"around_{name}" for name in REFINE]
    if not any(key in recorded for key in keys):
        return centre, "the committed lna_itx"
    missing = [key for key in keys if key not in recorded]
    if missing:
        raise AalnaError(f"{source}: [interstage_refined] has no '{missing[0]}', so the recorded box cannot be "
                         "searched again")
    for name in REFINE:
        value = recorded[f"around_{name}"]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise AalnaError(f"{source}: [interstage_refined] around_{name} = {value!r} must be a number")
        centre[name] = value
    centre["lt_d_um"] = least_single_d_um(centre["lt_w_um"]) + centre["lt_d_extra_um"]
    return centre, "the point recorded in [interstage_refined]"


def search_context(sizes, spec, figures, tank=True):
    return {**bench_context(sizes, spec), "itx_k_lines": k_lines(figures, tank=tank)}


CORE2_SCHEMATIC = "build/netlist/lna_q2core.spice"


def check_inputs(spec, sizes, source="design/lna.sizes.toml", stage1=STAGE1_NETLISTS, core2_netlist=None,
                 refine=False):
    """Refuse what would fail every trial alike: the kit, the extracted stage 1, the extracted lna_q2core against
    its schematic, and the sizes that every trial's benches read; with refine, those of the box's centre too."""
    from aalna import sizes as checked
    from aalna import stage1 as unit
    from aalna import views

    kit.check_ngspice()
    ports = {cell: pins for cell, _, pins, _ in views.BLOCKS}
    for path in stage1:
        netlist = kit.ROOT / path
        unit.devices(unit.subckt_lines(netlist, unit.CELL, ports[unit.CELL],
                                       "extracted stage-1 netlist (run make signoff first)"), netlist)
    if core2_netlist:
        unit.check_extracted(core2_netlist, kit.ROOT / CORE2_SCHEMATIC, "lna_q2core", "extracted lna_q2core")
    views.bench_context(sizes, spec, source)
    views.twostage_context(sizes, source)
    if refine:
        checked.itx(sizes, source)
        table = chosen_table(sizes, source)
        for key in ("notch_ghz", "tank_ghz"):
            checked.number(checked.table(sizes, table, source), table, key, source)


def run_search(spec, sizes, out_dir, trials, workers=1, tank=True, short=False, stage1=STAGE1_NETLISTS,
               core2_netlist=None, corners=CORNERS, around=None, source="design/lna.sizes.toml"):
    """The TPE search of the interstage on the lumped lna_itx and lna_q2core, with stage 1 as last extracted.

    With core2_netlist, every trial runs on the own extraction of its lna_itx and on that extracted lna_q2core.
    The search starts from its seed alone, so that it repeats from a clean tree.
    """
    import optuna

    out_dir = Path(out_dir)
    name = "interstage" + ("_tank" if tank else "_one_notch") + ("_short" if short else "") + \
        ("_extracted" if core2_netlist else "") + ("_refined" if around else "")
    check_inputs(spec, sizes, source, stage1, core2_netlist)
    folder = out_dir / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    stage1 = [kit.input_file(kit.ROOT / path, "extracted stage-1 netlist (run make signoff first)")
              for path in stage1]
    if core2_netlist:
        core2 = kit.input_file(core2_netlist, "extracted lna_q2core")
    else:
        core2 = folder / "lna_q2core.spice"
        core2.write_text(core_text("lna_q2core", sizes["lna_q2core"]))
    database = out_dir / f"{name}.db"
    database.unlink(missing_ok=True)
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(study_name=name, storage=f"sqlite:///{database}", direction="minimize",
                                sampler=optuna.samplers.TPESampler(seed=SEED))
    if around:
        study.enqueue_trial({name: around[name] for name in REFINE})
    rows, failed, stopped = [], [], []
    state = {"best": math.inf}

    def own_failure():
        # a failed trial whose inputs no longer pass would be followed by every later trial, so the search
        # stops on the inputs' refusal instead of counting the trial
        try:
            check_inputs(spec, sizes, source, stage1, core2_netlist)
        except AalnaError as error:
            stopped.append(error)
            study.stop()
            return False
        return True

    def objective(trial):
        parameters = suggest(trial, tank, around)
        try:
            itx, figures = candidate(parameters, tank)
        except (AalnaError, ValueError) as error:
            if own_failure():
                trial.set_user_attr("refused", str(error))
            raise optuna.TrialPruned()
        run = folder / f"trial_{trial.number:03d}"
        run.mkdir(parents=True, exist_ok=True)
        try:
            if core2_netlist:
                itx_netlist = extracted_itx(itx, run / "itx")
            else:
                itx_netlist = run / "lna_itx.spice"
                itx_netlist.write_text(lumped_itx_text(itx, figures, tank))
            context = search_context(sizes, spec, figures, tank)
            netlists = [*stage1, itx_netlist, core2]
            results = evaluate(context, netlists, run, workers, corners)
        except AalnaError as error:
            if not own_failure():
                raise optuna.TrialPruned()
            failed.append(trial.number)
            trial.set_user_attr("failed", str(error))
            print(f"interstage: trial {trial.number + 1}/{trials} dropped: {error}", file=sys.stderr, flush=True)
            raise optuna.TrialPruned()
        value = cost(results)
        # only a trial that would lead the search is kicked, and a ringing one is put behind every stable one
        ringing = ""
        if value < state["best"]:
            try:
                decays = kick(context, netlists, run, workers, KICK_CORNERS if corners == CORNERS else corners)
            except AalnaError as error:
                if not own_failure():
                    raise optuna.TrialPruned()
                failed.append(trial.number)
                trial.set_user_attr("failed", str(error))
                raise optuna.TrialPruned()
            ringing = max(decays.values())
            if ringing > KICK_LIMIT:
                value = KICK_PENALTY + max(value, 0.0) + min(ringing, 10.0)
            else:
                state["best"] = value
        k = figures["k"]
        row = {"trial": trial.number, "cost": value, **{key: itx[key] for key in
               ("l1_d_um", "l1_w_um", "l2_turns", "l2_w_um", "l3_w_um", "gap_um", "l1_out_lead", "l2_base_lead",
                "l3_cap_lead")},
               "notch_ghz": parameters["notch_ghz"], "c3_um": itx["c3_w_um"],
               "lt_d_um": itx["lt_d_um"] if tank else "", "lt_w_um": itx["lt_w_um"] if tank else "",
               "tank_ghz": parameters.get("tank_ghz", ""), "ct_um": itx["ct_w_um"] if tank else "",
               **{f"{coil}_ph": figures["l"][coil] * 1e12 for coil in COILS},
               "k12": k[("l1", "l2")], "k13": k[("l1", "l3")], "k23": k[("l2", "l3")], "kick_max": ringing,
               **summary(results), "itx": itx, "figures": results, "parameters": parameters}
        rows.append(row)
        print(f"interstage: trial {trial.number + 1}/{trials}, cost {value:.2f}, S21 {row['s21_min_db']:.2f} dB, "
              f"rejection {row['rejection_db']:.2f} dB", file=sys.stderr, flush=True)
        return value

    study.optimize(objective, n_trials=trials, n_jobs=1)
    if stopped:
        raise stopped[0]
    if not rows:
        raise AalnaError(f"none of the {trials} trials of the interstage search could be drawn")
    best = min(rows, key=lambda row: (row["cost"], row["trial"]))
    best["failed"] = len(failed)
    command = "aalna sweep lna interstage" + ("" if tank else " --one-notch") + \
        (f" --extracted-core2 {core2_netlist}" if core2_netlist else "") + (" --refine" if around else "")
    hbt.write_csv(rows, out_dir / f"{name}.csv", f"{command} (TPE, seed {SEED}, {trials} trials)", TRIAL_COLUMNS)
    return rows, best


# step 5, first pass: the impedances on both sides of the interstage and the coils that join them
STAGE2_EMITTER_COUNTS = (2, 3, 4, 6, 8)
STAGE2_GAIN_WINDOW_DB = 1.0
CHOKE_H = 10e-9
FIRST_PASS_GEOMETRY = {"l1_d_um": 110.0, "l1_w_um": 5.0, "l3_w_um": 5.0, "l2_turns": 2, "l2_w_um": 5.0,
                       "gap_um": GAP_LEAST_UM, "notch_ghz": 28.5, "lt_d_um": 30.0, "lt_w_um": 5.0, "tank_ghz": 28.5}


def stage2_deck(emitters, ic_ma, spec, frequency_hz):
    nx, count = hbt.emitter_split(emitters)
    core = {"q1_nx": nx, "q1_instances": count, "q2_nx": nx, "q2_instances": 3 * count, "rb_w_um": 0.5,
            "rb_l_um": 3.6, "ccas_w_um": 35.0, "ccas_l_um": 35.0}
    return "\n".join([
        f"stage-2 core at {emitters} emitters and {ic_ma:g} mA, written by aalna/interstage.py",
        ".lib cornerHBT.lib hbt_typ", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
        core_text("core", core),
        f"vcc vcc 0 {spec['supply']['vdd_v']}",
        "vbias bias 0 0.85",
        f"vcas cas 0 {spec['sizing']['cascode_base_v']}",
        "vmeas vcc cc 0",
        f"lc cc c {CHOKE_H!r}",
        "xcore in 0 c cas bias 0 core",
        "vp1 p1 0 dc 0 ac 1 portnum 1 z0 50", "cb1 p1 in 10p",
        "vp2 p2 0 dc 0 ac 1 portnum 2 z0 50", "cb2 p2 c 10p",
        ".control", "set num_threads=1",
        hbt.bias_lines(ic_ma * 1e-3),
        f"sp lin 1 {frequency_hz!r} {frequency_hz!r}",
        "let gp_db = 10 * log10(mag(s_2_1)^2 / (1 - mag(s_1_1)^2))",
        "let zin = 50 * (1 + s_1_1) / (1 - s_1_1)",
        "let zin_re_ohm = real(zin)", "let zin_im_ohm = imag(zin)",
        "print gp_db", "print zin_re_ohm", "print zin_im_ohm",
        ".endc", ".end", ""])


def stage2_point(emitters, ic_ma, spec, folder):
    frequency = spec["sizing"]["frequency_ghz"] * 1e9
    run = spice.run_deck(stage2_deck(emitters, ic_ma, spec, frequency), folder, "stage2",
                         expect=["gp_db", "zin_re_ohm", "zin_im_ohm", "ic_a"])
    return {"emitters": emitters, "ic_ma": run["ic_a"] * 1e3, "gp_db": run["gp_db"], "zin_re_ohm": run["zin_re_ohm"],
            "zin_im_ohm": run["zin_im_ohm"]}


def stage2_sweep(spec, ic_ma, out_dir, workers=1, counts=STAGE2_EMITTER_COUNTS):
    jobs = [(stage2_point, (n, ic_ma, spec, Path(out_dir) / f"stage2_{n:02d}")) for n in counts]
    return hbt.run_points(jobs, workers, "stage2-emitters")


def stage2_choice(rows):
    """The shortest emitter whose gain lies within the window of the best; a short emitter has least Cmu."""
    best = max(row["gp_db"] for row in rows)
    return min((row for row in rows if row["gp_db"] >= best - STAGE2_GAIN_WINDOW_DB), key=lambda row: row["emitters"])


def stage1_output_admittance(traces, frequency_hz, choke_h=CHOKE_H):
    """Admittance of the stage-1 collector with its input on 50 ohm, less the bench's choke."""
    index = int(np.argmin(abs(traces["frequency"] - frequency_hz)))
    if abs(traces["frequency"][index] - frequency_hz) > 1e6:
        raise AalnaError(f"the stage-1 sweep holds no point at {frequency_hz / 1e9:g} GHz")
    s22 = traces["s_2_2"][index]
    omega = 2 * math.pi * frequency_hz
    return (1 - s22) / (50.0 * (1 + s22)) - 1 / (1j * omega * choke_h)


def stage1_zout(sizes, spec, folder, stage1=STAGE1_NETLISTS):
    from aalna import views

    context = views.bench_context(sizes, spec)
    netlists = [kit.input_file(kit.ROOT / path, "extracted stage-1 netlist (run make signoff first)")
                for path in stage1]
    raw = decks.bench_corner("stage1_sp.sp.j2", "stage1_sp.raw", context, netlists, "tt", folder)
    traces = rf.read_raw(raw, ["s_2_2"])
    return 1 / stage1_output_admittance(traces, spec["sizing"]["frequency_ghz"] * 1e9)


def first_pass(sizes, spec, out_dir, workers=1, stage1=STAGE1_NETLISTS):
    """Stage 2 sized, both impedances found, and L1 and L2 solved at the couplings of a first geometry."""
    ic2 = sizes["lna_q2core"]["ic_ma"]
    rows = stage2_sweep(spec, ic2, Path(out_dir) / "stage2", workers)
    pick = stage2_choice(rows)
    zout1 = stage1_zout(sizes, spec, Path(out_dir) / "zout1", stage1)
    zs2 = complex(pick["zin_re_ohm"], -pick["zin_im_ohm"])
    _, figures = candidate(FIRST_PASS_GEOMETRY)
    k12, k13, k23 = (abs(figures["k"][pair]) for pair in (("l1", "l2"), ("l1", "l3"), ("l2", "l3")))
    frequency = spec["sizing"]["frequency_ghz"] * 1e9
    notch = FIRST_PASS_GEOMETRY["notch_ghz"] * 1e9
    l1, l2 = solve_coils(zout1, zs2, k12, k13, notch, frequency)
    parts = equivalent_circuit(l1, l2, k12, k13, notch, frequency)
    return {"rows": rows, "pick": pick, "zout1": zout1, "zs2": zs2, "k12": k12, "k13": k13, "k23": k23,
            "l1": l1, "l2": l2, "parts": parts, "factor": notch_factor(k12, k13, k23)}


# notch of lna_itx on its own, for the schematic, the sizer's estimate and the extraction alike
def itx_notch_deck(netlist, k_text, sweep=(20e9, 40e9, 2001)):
    """lna_itx between stage 1 as a current source of 850 ohm and 127 fF, and stage 2 as 47 ohm and 37 fF in
    series, the input of lna_q2core at 20 GHz; the tank's emitter end is left open."""
    lines, _ = decks.corner_lines("tt")
    return "\n".join([
        "lna_itx notch, written by aalna/interstage.py",
        *lines,
        f".include {kit.ROOT / 'models' / 'inductors.spice'}",
        f".include {Path(netlist).resolve()}",
        "xitx out1 vdd base2 emit2 0 lna_itx",
        "vsupply vdd 0 0",
        "iin 0 out1 dc 0 ac 1",
        "rsrc out1 0 850",
        "csrc out1 0 127f",
        "rbase base2 bload 47",
        "cbase bload 0 37f",
        k_text,
        ".control",
        f"ac lin {sweep[2]} {sweep[0]!r} {sweep[1]!r}",
        "write itx_notch.raw v(base2)",
        ".endc",
        ".end",
        "",
    ])


def itx_transfer(netlist, k_text, folder):
    spice.run_deck(itx_notch_deck(netlist, k_text), folder, "itx_notch")
    traces = rf.read_raw(Path(folder) / "itx_notch.raw", ["v(base2)"])
    return traces["frequency"], abs(traces["v(base2)"])


def itx_notch_hz(netlist, k_text, folder):
    """Frequency of the deepest dip of the transfer into the stage-2 base over the same transfer with C3 taken
    out, so that the roll-off of the secondary does not hide the notch; no dip is an error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = kit.input_file(netlist, "lna_itx netlist").read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith("xc3 ")]
    if len(kept) != len(lines) - 1:
        raise AalnaError(f"{netlist}: no single XC3 line, so the notch cannot be taken apart from the roll-off")
    (folder / "without_c3.spice").write_text("\n".join(kept) + "\n")
    frequency, with_c3 = itx_transfer(netlist, k_text, folder / "with")
    _, without_c3 = itx_transfer(folder / "without_c3.spice", k_text, folder / "without")
    ratio = with_c3 / without_c3
    inner = np.arange(1, len(ratio) - 1)
    dips = inner[(ratio[inner] < ratio[inner - 1]) & (ratio[inner] < ratio[inner + 1])]
    if dips.size == 0:
        raise AalnaError(f"{netlist}: the transfer of lna_itx has no dip from 20 to 40 GHz")
    return float(frequency[dips[np.argmin(ratio[dips])]])


# ringing after a kick, which .sp cannot show
KICK_LIMIT = 0.1
KICK_PENALTY = 10.0
KICK_CORNERS = ("tt", "fast_hot", "slow_cold")


def run_kick(context, netlists, corner, folder):
    return decks.bench_run("twostage_kick.sp.j2", "twostage_kick", context, netlists, corner, folder,
                                 expect=["kick_decay_ratio"])["kick_decay_ratio"]


def kick(context, netlists, folder, workers=1, corners=KICK_CORNERS):
    jobs = [(run_kick, (context, netlists, corner, Path(folder) / f"kick_{corner}")) for corner in corners]
    return dict(zip(corners, hbt.run_points(jobs, workers, "kick", quiet=True)))
