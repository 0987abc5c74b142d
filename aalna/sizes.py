import math

from aalna import AalnaError
from aalna import kit

# KLayout's own Python imports this module too, so it needs nothing beyond the standard library

MAX_NX = 10
CORE_NUMBERS = ("ic_ma", "q1_nx", "q1_instances", "q2_nx", "q2_instances", "rb_w_um", "rb_l_um", "ccas_w_um",
                "ccas_l_um")
TIN_NUMBERS = ("lb_d_um", "le_d_um", "w_um")
LEAD_DIRECTIONS = ("up", "down")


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


def tin(sizes, source):
    """The input transformer's sizes, every one checked."""
    section = table(sizes, "lna_tin", source)
    checked = {key: number(section, "lna_tin", key, source) for key in TIN_NUMBERS}
    checked["le_offset_um"] = number(section, "lna_tin", "le_offset_um", source, positive=False)
    leads = value(section, "lna_tin", "le_leads", source)
    if leads not in LEAD_DIRECTIONS:
        raise AalnaError(f"{source}: [lna_tin] le_leads = {leads!r} must be \"up\" or \"down\"")
    checked["le_leads"] = leads
    checked["step"] = text(section, "lna_tin", "step", source)
    return checked
