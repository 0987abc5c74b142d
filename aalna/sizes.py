import math
import sys

from aalna import AalnaError
from aalna import kit

# KLayout's own Python imports this module too, so it needs nothing beyond the standard library

MAX_NX = 10
CORE_NUMBERS = ("ic_ma", "q1_nx", "q1_instances", "q2_nx", "q2_instances", "rb_w_um", "rb_l_um", "ccas_w_um",
                "ccas_l_um")
TIN_NUMBERS = ("lb_d_um", "lb_w_um", "lb_s_um", "le_d_um", "le_w_um")
MAX_TURNS = 3
LEAD_DIRECTIONS = ("up", "down")
# under: Le below Lb's bottom flat, beside Lb's base lead, as lna_stage1 draws it against the core
PLACEMENT = "under"
LEAD_SIDES = ("left", "right")
# least le_gap_um, from Le's outer edge to Lb's
BESIDE_GAP_UM = 2.0


def load(path):
    return kit.load_toml(path)


def table(sizes, name, source):
    if name not in sizes:
        raise AalnaError(f"{source}: no [{name}] table")
    if not isinstance(sizes[name], dict):
        raise AalnaError(f"{source}: {name} must be a table")
    return sizes[name]


def value(section, name, key, source):
    if key not in section:
        raise AalnaError(f"{source}: [{name}] has no '{key}'")
    return section[key]


def number(section, name, key, source, positive=True):
    entry = value(section, name, key, source)
    if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry):
        raise AalnaError(f"{source}: [{name}] {key} = {entry!r} must be a number")
    if positive and entry <= 0:
        raise AalnaError(f"{source}: [{name}] {key} = {entry!r} must be a positive number")
    return entry


def whole(section, name, key, source, low, high=None):
    entry = number(section, name, key, source, positive=False)
    if int(entry) != entry or entry < low or (high is not None and entry > high):
        span = f"from {low} to {high}" if high is not None else f"of at least {low}"
        raise AalnaError(f"{source}: [{name}] {key} = {entry!r} must be a whole number {span}")
    return int(entry)


def text(section, name, key, source):
    entry = value(section, name, key, source)
    if not isinstance(entry, str) or not entry.strip():
        raise AalnaError(f"{source}: [{name}] {key} = {entry!r} must be a text")
    return entry


def core(sizes, source, name="lna_q1core"):
    """A cascode core's sizes from its own table, every one checked."""
    section = table(sizes, name, source)
    checked = {key: number(section, name, key, source) for key in CORE_NUMBERS}
    for key in ("q1_nx", "q2_nx"):
        checked[key] = whole(section, name, key, source, 1, MAX_NX)
    for key in ("q1_instances", "q2_instances"):
        checked[key] = whole(section, name, key, source, 1)
    checked["step"] = text(section, name, "step", source)
    return checked


def q2core(sizes, source):
    return core(sizes, source, "lna_q2core")


def choice(section, name, key, source, allowed):
    entry = value(section, name, key, source)
    if entry not in allowed:
        raise AalnaError(f"{source}: [{name}] {key} = {entry!r} must be one of {', '.join(map(repr, allowed))}")
    return entry


def tin(sizes, source):
    """The input transformer's sizes, every one checked, with the fit of Le against Lb."""
    section = table(sizes, "lna_tin", source)
    checked = {key: number(section, "lna_tin", key, source) for key in TIN_NUMBERS}
    checked["lb_turns"] = whole(section, "lna_tin", "lb_turns", source, 1, MAX_TURNS)
    checked["placement"] = value(section, "lna_tin", "placement", source)
    if checked["placement"] != PLACEMENT:
        raise AalnaError(f"{source}: [lna_tin] placement = {checked['placement']!r} cannot be drawn; lna_stage1 "
                         f"draws Le under Lb only (placement = {PLACEMENT!r})")
    checked["le_leads"] = choice(section, "lna_tin", "le_leads", source, LEAD_DIRECTIONS)
    checked["le_emit_lead"] = choice(section, "lna_tin", "le_emit_lead", source, LEAD_SIDES)
    checked["step"] = text(section, "lna_tin", "step", source)

    coils = layout_geometry()
    for coil, keys, spacing, turns in (("Lb", ("lb_d_um", "lb_w_um", "lb_s_um", "lb_turns"), checked["lb_s_um"],
                                        checked["lb_turns"]),
                                       ("Le", ("le_d_um", "le_w_um"), coils.LEAD_GAP_UM, 1)):
        drawn = ", ".join(f"{key} = {checked[key]!r}" for key in keys)
        d_um, w_um = checked[keys[0]], checked[keys[1]]
        try:
            coils.check_spiral(d_um, w_um, spacing, turns)
        except ValueError as error:
            raise AalnaError(f"{source}: [lna_tin] {coil} ({drawn}) cannot be drawn: {error}") from None
        kit_least = coils.kit_least_diameter_um(w_um, spacing, turns)
        if d_um < kit_least - 1e-6:
            raise AalnaError(f"{source}: [lna_tin] {keys[0]} = {d_um!r} is below {kit_least:.2f} um, the least d of "
                             f"the kit inductor with {drawn}")

    checked["le_gap_um"] = number(section, "lna_tin", "le_gap_um", source)
    if checked["le_gap_um"] < BESIDE_GAP_UM:
        raise AalnaError(f"{source}: [lna_tin] le_gap_um = {checked['le_gap_um']} must be at least "
                         f"{BESIDE_GAP_UM} um")
    return checked


ITX_NUMBERS = ("l1_d_um", "l1_w_um", "l2_w_um", "l2_s_um", "l3_w_um", "gap_um", "c3_w_um", "c3_l_um", "cdec_w_um",
               "cdec_l_um", "lt_d_um", "lt_w_um", "ct_w_um", "ct_l_um", "tank_gap_um")
ITX_SIDES = ("l1_out_lead", "l2_base_lead", "l3_cap_lead", "lt_emit_lead")
ITX_TRACKS = ("l1_w_um", "l2_w_um", "l2_s_um", "l3_w_um", "lt_w_um")
ITX_CAPS = (("c3_w_um", "c3_l_um"), ("cdec_w_um", "cdec_l_um"), ("ct_w_um", "ct_l_um"))
# a MIM side must hold two Vmim columns, so that its top plate lands a TopVia2 with its enclosure; MIM.g
# bounds the area
MIM_LEAST_UM = 2.5
MIM_MOST_UM2 = 5625.0
# a TopMetal2 track wider than the 30 um of Slt.c needs slits, and a 45 degree side can come out up to 4 nm
# wider on the grid
TRACK_MOST_UM = 29.99


def layout_geometry():
    """layout/coils.py, plain Python like this module, from the layout folder."""
    folder = str(kit.ROOT / "layout")
    if folder not in sys.path:
        sys.path.insert(0, folder)
    import coils
    return coils


def itx(sizes, source):
    """The interstage transformer's sizes, every one checked, with the fit of the coils into one another."""
    coils = layout_geometry()
    name = "lna_itx"
    section = table(sizes, name, source)
    checked = {key: number(section, name, key, source) for key in ITX_NUMBERS}
    checked["l2_turns"] = whole(section, name, "l2_turns", source, 1, MAX_TURNS)
    for key in ITX_SIDES:
        checked[key] = choice(section, name, key, source, LEAD_SIDES)
    checked["step"] = text(section, name, "step", source)

    # coils are drawn about their centres, so their half sizes and every cap side lie on the 5 nm grid; no
    # track is narrower than TM2.a allows on a 45 degree side
    sides = {key for pair in ITX_CAPS for key in pair}
    for key in ITX_NUMBERS:
        step = 0.005 if key in sides else 0.01
        if abs(checked[key] / step - round(checked[key] / step)) > 1e-6:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be a multiple of {step} um")
    for key in ITX_TRACKS:
        if checked[key] < coils.TOPMETAL2_MIN_UM - 1e-9:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be at least "
                             f"{coils.TOPMETAL2_MIN_UM} um")
        if key.endswith("_w_um") and checked[key] > TRACK_MOST_UM + 1e-9:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be at most {TRACK_MOST_UM} um, "
                             "the widest TopMetal2 without slits")
    for key, least, reason in (("gap_um", coils.ITX_LEAST_GAP_UM, "a lead and its via stack down to Metal5"),
                               ("tank_gap_um", coils.ITX_LEAST_TANK_GAP_UM, "the TopMetal2 space")):
        if checked[key] < least - 1e-9:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be at least {least} um, the room "
                             f"for {reason}")
    for width, length in ITX_CAPS:
        for key in (width, length):
            if checked[key] < MIM_LEAST_UM - 1e-9:
                raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be at least {MIM_LEAST_UM} um")
        if checked[width] * checked[length] > MIM_MOST_UM2 + 1e-6:
            raise AalnaError(f"{source}: [{name}] {width} x {length} = {checked[width] * checked[length]:.2f} um2 "
                             f"is more than the {MIM_MOST_UM2:g} um2 of one MIM")

    # L3 sits gap_um inside L1 and L2 gap_um outside it; L1's leads stand apart for L3's Metal5 leads
    turns, w2, s2, gap = checked["l2_turns"], checked["l2_w_um"], checked["l2_s_um"], checked["gap_um"]
    w3 = checked["l3_w_um"]
    lead_gap = coils.itx_l1_lead_gap_um(w3, coils.LEAD_GAP_UM)
    d3 = round(checked["l1_d_um"] - 2 * gap - 2 * w3, 2)
    d2 = round(checked["l1_d_um"] + 2 * checked["l1_w_um"] + 2 * gap, 2)
    least = coils.least_diameter_um(w2, s2, turns)
    if d2 < least - 1e-6:
        raise AalnaError(f"{source}: [{name}] L2 of {turns} turn(s) (l2_w_um = {w2}, l2_s_um = {s2}) round L1 "
                         f"(l1_d_um = {checked['l1_d_um']}, gap_um = {gap}) would have an inner diameter of "
                         f"{d2:.2f} um, below the least of {least:.2f} um")
    for key, diameter, width, spacing in (("l1_d_um", checked["l1_d_um"], "l1_w_um", lead_gap),
                                          ("lt_d_um", checked["lt_d_um"], "lt_w_um", coils.LEAD_GAP_UM),
                                          ("l1_d_um", d3, "l3_w_um", coils.LEAD_GAP_UM)):
        least = coils.least_diameter_um(checked[width], spacing, 1)
        if diameter < least - 1e-6:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} leaves a coil of {diameter:.2f} um, below "
                             f"{least:.2f} um, the least that one turn of {width} = {checked[width]} with leads "
                             f"{spacing:.2f} um apart holds")
    for coil, diameter, width, spacing, turns in (("L1", checked["l1_d_um"], "l1_w_um", lead_gap, 1),
                                                 ("L2", d2, "l2_w_um", s2, turns),
                                                 ("L3", d3, "l3_w_um", coils.LEAD_GAP_UM, 1),
                                                 ("LT", checked["lt_d_um"], "lt_w_um", coils.LEAD_GAP_UM, 1)):
        kit_least = coils.kit_least_diameter_um(checked[width], spacing, turns)
        if diameter < kit_least - 1e-6:
            raise AalnaError(f"{source}: [{name}] {coil} would have d = {diameter:.2f} um, below {kit_least:.2f} um, "
                             f"the least d of the kit inductor with {width} = {checked[width]}")
    checked.update({"l1_lead_gap_um": lead_gap, "l2_d_um": d2, "l3_d_um": d3})
    return checked


MATCH_NUMBERS = ("lout_d_um", "lout_w_um", "cout_um", "cin_um", "pad_w_um", "pad_l_um")


def match(sizes, source):
    """The output match, the input's DC block and the rppd paths at both pads, every one checked."""
    section = table(sizes, "lna_match", source)
    checked = {key: number(section, "lna_match", key, source) for key in MATCH_NUMBERS}
    checked["step"] = text(section, "lna_match", "step", source)
    return checked


def output_load(sizes, source):
    """The stage-2 collector's shunt rppd, no narrower or shorter than the kit's least rppd."""
    name = "lna_load"
    section = table(sizes, name, source)
    checked = {key: number(section, name, key, source) for key in ("w_um", "l_um")}
    for key in ("w_um", "l_um"):
        if checked[key] < 0.5:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]} is under the kit's least rppd of 0.5 um")
    checked["step"] = text(section, name, "step", source)
    return checked


BIAS_NUMBERS = ("finger_w_um", "mirror_l_um", "ref_w_um", "ref_l_um", "feed_w_um", "feed1_l_um", "feed2_l_um",
                "cap_w_um", "cap_l_um")
BIAS_COUNTS = ("ref_fingers", "bias1_fingers", "bias2_fingers", "cas_fingers", "ref_segments", "feed1_segments",
               "feed2_segments")
# least sizes of the kit's sg13_hv pmos and rppd PCells
BIAS_LEAST_UM = {"finger_w_um": (0.3, "sg13_hv pmos width"), "mirror_l_um": (0.4, "sg13_hv pmos length"),
                 "ref_w_um": (0.5, "rppd width"), "ref_l_um": (0.5, "rppd length"), "feed_w_um": (0.5, "rppd width"),
                 "feed1_l_um": (0.5, "rppd length"), "feed2_l_um": (0.5, "rppd length")}
DRAWING_GRID_UM = 0.005


def bias(sizes, source):
    """The bias cell's sizes, every one checked against the kit's least devices and the drawing grid."""
    name = "lna_bias"
    section = table(sizes, name, source)
    checked = {key: number(section, name, key, source) for key in BIAS_NUMBERS}
    for key in BIAS_COUNTS:
        checked[key] = whole(section, name, key, source, 1)
    checked["stack_nx"] = whole(section, name, "stack_nx", source, 1, MAX_NX)
    checked["step"] = text(section, name, "step", source)

    # a chain of an even count is entered and left on the same side of the layout
    for key in BIAS_COUNTS:
        if key.endswith("_segments") and checked[key] % 2:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be an even number")

    for key in BIAS_NUMBERS:
        if abs(checked[key] / DRAWING_GRID_UM - round(checked[key] / DRAWING_GRID_UM)) > 1e-6:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be a multiple of {DRAWING_GRID_UM} um")
    for key, (least, what) in BIAS_LEAST_UM.items():
        if checked[key] < least - 1e-9:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be at least {least} um, the least "
                             f"{what} of the kit")
    for key in ("cap_w_um", "cap_l_um"):
        if checked[key] < MIM_LEAST_UM - 1e-9:
            raise AalnaError(f"{source}: [{name}] {key} = {checked[key]!r} must be at least {MIM_LEAST_UM} um")
    if checked["cap_w_um"] * checked["cap_l_um"] > MIM_MOST_UM2 + 1e-6:
        raise AalnaError(f"{source}: [{name}] cap_w_um x cap_l_um = {checked['cap_w_um'] * checked['cap_l_um']:.2f} "
                         f"um2 is more than the {MIM_MOST_UM2:g} um2 of one MIM")
    return checked
