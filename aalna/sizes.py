import math

from aalna import AalnaError
from aalna import kit

# KLayout's own Python imports this module too, so it needs nothing beyond the standard library

MAX_NX = 10
CORE_NUMBERS = ("ic_ma", "q1_nx", "q1_instances", "q2_nx", "q2_instances", "rb_w_um", "rb_l_um", "ccas_w_um",
                "ccas_l_um")
TIN_NUMBERS = ("lb_d_um", "lb_w_um", "lb_s_um", "le_d_um", "le_w_um")
MAX_TURNS = 3
LEAD_DIRECTIONS = ("up", "down")
PLACEMENTS = ("inside", "beside")
LEAD_SIDES = ("left", "right")
# Le inside Lb: TopMetal2 space below it, and room above it for its leads and their via stack to Metal5
INSIDE_BOTTOM_UM = 2.0
INSIDE_TOP_UM = 7.0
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


def core(sizes, source):
    """The stage-1 core's sizes, every one checked."""
    section = table(sizes, "lna_q1core", source)
    checked = {key: number(section, "lna_q1core", key, source) for key in CORE_NUMBERS}
    for key in ("q1_nx", "q2_nx"):
        checked[key] = whole(section, "lna_q1core", key, source, 1, MAX_NX)
    for key in ("q1_instances", "q2_instances"):
        checked[key] = whole(section, "lna_q1core", key, source, 1)
    checked["step"] = text(section, "lna_q1core", "step", source)
    return checked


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
    checked["placement"] = choice(section, "lna_tin", "placement", source, PLACEMENTS)
    checked["le_leads"] = choice(section, "lna_tin", "le_leads", source, LEAD_DIRECTIONS)
    checked["le_emit_lead"] = choice(section, "lna_tin", "le_emit_lead", source, LEAD_SIDES)
    checked["step"] = text(section, "lna_tin", "step", source)

    le_outer = checked["le_d_um"] / 2 + checked["le_w_um"]
    if checked["placement"] == "inside":
        offset = checked["le_offset_um"] = number(section, "lna_tin", "le_offset_um", source, positive=False)
        inner = checked["lb_d_um"] / 2
        below, above = inner - le_outer + offset, inner - le_outer - offset
        if below < INSIDE_BOTTOM_UM - 1e-6 or above < INSIDE_TOP_UM - 1e-6:
            raise AalnaError(f"{source}: [lna_tin] Le (le_d_um = {checked['le_d_um']}, le_w_um = {checked['le_w_um']}, "
                             f"le_offset_um = {offset}) does not fit inside Lb (lb_d_um = {checked['lb_d_um']}): "
                             f"{below:.2f} um below and {above:.2f} um above, against {INSIDE_BOTTOM_UM} and "
                             f"{INSIDE_TOP_UM} um")
    else:
        checked["le_gap_um"] = number(section, "lna_tin", "le_gap_um", source)
        if checked["le_gap_um"] < BESIDE_GAP_UM:
            raise AalnaError(f"{source}: [lna_tin] le_gap_um = {checked['le_gap_um']} must be at least "
                             f"{BESIDE_GAP_UM} um")
    return checked
